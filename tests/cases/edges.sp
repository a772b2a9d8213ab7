* wenkeep measure check: pwl edges at known instants
* trig crosses 0.6 V rising at 12.5 ns, target falling at 40 ns,
* wl and wlb are both above 0.6 V from 10.5 ns to 13.5 ns

vtrig trig 0 pwl(0 0 10n 0 15n 1.2 60n 1.2)
vtarget target 0 pwl(0 1.2 35n 1.2 45n 0 60n 0)
vwl wl 0 pwl(0 0 10n 0 11n 1.2 60n 1.2)
vwlb wlb 0 pwl(0 1.2 13n 1.2 14n 0 60n 0)

rtrig trig 0 1k
rtarget target 0 1k
rwl wl 0 1k
rwlb wlb 0 1k

.tran 0.1n 60n
.end
