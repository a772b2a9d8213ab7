.subckt wk_bitcell wwl rwl rwlb wbl wblb rbl vdd vss

* dls inverter driving q
* the header holds a 1 with body-effected subthreshold current only, so it is made wider than minimum
xhq vdd q hq vss sg13_hv_nmos w=0.5u l=0.45u
xpq q qb hq vdd sg13_hv_pmos w=0.3u l=0.4u
* pull-down at l=0.7u: at 0.45u its off current drained the held 1 of mismatched cells at a
* 0.6 v supply and 70 c, and at 1u a weak reader of the slow die read a held 1 as 0 at 0 c
xnq q qb fq vss sg13_hv_nmos w=0.3u l=0.7u
* footer in its own n-well tied to its source: without body effect it holds a 0 against the
* 1e-15 S that the device model puts across every channel
xfq vss q fq fq sg13_hv_pmos w=2u l=0.4u

* dls inverter driving qb
xhqb vdd qb hqb vss sg13_hv_nmos w=0.5u l=0.45u
xpqb qb q hqb vdd sg13_hv_pmos w=0.3u l=0.4u
xnqb qb q fqb vss sg13_hv_nmos w=0.3u l=0.7u
xfqb vss qb fqb fqb sg13_hv_pmos w=2u l=0.4u

* write access, cut off by wwl at vddh
* minimum size: the dls stack only resists with subthreshold current
xaq q wwl wbl vdd sg13_hv_pmos w=0.3u l=0.4u
xaqb qb wwl wblb vdd sg13_hv_pmos w=0.3u l=0.4u

* read port
* data device at l=0.6u, where its current ratio between q = vdd and a fresh 0 near 0.75 v peaks
xrwl rbl rwl x vss sg13_hv_nmos w=0.3u l=0.45u
xdata x q vss vss sg13_hv_nmos w=0.3u l=0.6u
* x is held at vss while idle, so every unselected cell leaks the same into rbl
xeq x rwlb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_bitcell
