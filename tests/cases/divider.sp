* wenkeep measure check: a divider whose middle sits at exactly 0.3 V
vsupply top 0 1.2
rupper top middle 3k
rlower middle 0 1k
.op
.end
