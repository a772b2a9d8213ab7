* third recorded cell attempt (design failures, a held 1 lost without the model's channel
* conductance), kept for the held-level record; the macro runs cells/wk_bitcell.spice
.subckt wk_bitcell wwl rwl rwlb wbl wblb rbl vdd vss

* dls inverter driving q
* long header and pull-down: gate charge on the held node that does not leak
xhq vdd q hq vss sg13_hv_nmos w=0.3u l=2u
* wide pMOS: its p+ drain in the vdd well feeds the held node
xpq q qb hq vdd sg13_hv_pmos w=10u l=0.4u
xnq q qb fq vss sg13_hv_nmos w=0.3u l=2u
xfq vss q fq fq sg13_hv_pmos w=4u l=0.4u

* dls inverter driving qb
xhqb vdd qb hqb vss sg13_hv_nmos w=0.3u l=2u
xpqb qb q hqb vdd sg13_hv_pmos w=10u l=0.4u
xnqb qb q fqb vss sg13_hv_nmos w=0.3u l=2u
xfqb vss qb fqb fqb sg13_hv_pmos w=4u l=0.4u

* write access, wide for its p+ drain on the held node
xaq q wwl wbl vdd sg13_hv_pmos w=10u l=0.4u
xaqb qb wwl wblb vdd sg13_hv_pmos w=10u l=0.4u

* read port
* large data device: 2.3 mV of threshold sigma and little lift from the word lines
xrwl rbl rwl x vss sg13_hv_nmos w=0.3u l=0.45u
xdata x q vss vss sg13_hv_nmos w=3u l=3u
xeq x rwlb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_bitcell
