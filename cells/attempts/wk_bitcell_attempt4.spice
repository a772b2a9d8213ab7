* fourth recorded cell attempt (design failures, a held 1 lost without the model's channel
* conductance), not yet drawn; the macro runs cells/wk_bitcell.spice
.subckt wk_bitcell wwl rwl rwlb wbl wblb rbl vdd vss

* dls inverter driving q
* header in its own isolated p-well with its body on its source: no n+ source junction drains
* a held 1, and its channel, free of body effect, feeds it; 1 um for more feed at slow, 0 c
xhq vdd q hq hq sg13_hv_nmos w=1u l=0.45u
* isolation of the header's p-well, tied to vdd, smallest box of the kit
xisoq hq vdd vss isolbox w=3.6u l=3.6u
xpq q qb hq vdd sg13_hv_pmos w=0.3u l=0.4u
* its n+ drain is what drains a held 1, so minimum
xnq q qb fq vss sg13_hv_nmos w=0.3u l=0.45u
* footer in its own n-well tied to its source, wide to hold a 0 against the stronger header
xfq vss q fq fq sg13_hv_pmos w=4u l=0.4u

* dls inverter driving qb
xhqb vdd qb hqb hqb sg13_hv_nmos w=1u l=0.45u
xisoqb hqb vdd vss isolbox w=3.6u l=3.6u
xpqb qb q hqb vdd sg13_hv_pmos w=0.3u l=0.4u
xnqb qb q fqb vss sg13_hv_nmos w=0.3u l=0.45u
xfqb vss qb fqb fqb sg13_hv_pmos w=4u l=0.4u

* write access, cut off by wwl at vddh
* minimum size: light wwl and a small lift of a fresh 0
xaq q wwl wbl vdd sg13_hv_pmos w=0.3u l=0.4u
xaqb qb wwl wblb vdd sg13_hv_pmos w=0.3u l=0.4u

* read port
* data device at l=0.6u, where its current ratio between q = vdd and a fresh 0 near 0.75 v peaks
xrwl rbl rwl x vss sg13_hv_nmos w=0.3u l=0.45u
xdata x q vss vss sg13_hv_nmos w=0.3u l=0.6u
* x is held at vss while idle, so every unselected cell leaks the same into rbl
xeq x rwlb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_bitcell
