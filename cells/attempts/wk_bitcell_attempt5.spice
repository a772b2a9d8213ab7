* fifth recorded cell attempt (design failures, a held 1 lost without the model's channel
* conductance), not yet drawn; the macro runs cells/wk_bitcell.spice
.subckt wk_bitcell wwl rwl rwlb wbl wblb rbl vdd vss

* dls inverter driving q
* long header and pull-down: gate charge on the held node that does not leak
xhq vdd q hq vss sg13_hv_nmos w=0.3u l=2u
* wide, with p+ drain and source drawn 10 um by 2 um in the vdd well to feed a held 1
xpq q qb hq vdd sg13_hv_pmos w=10u l=0.4u as=20p ad=20p ps=24u pd=24u
xnq q qb fq vss sg13_hv_nmos w=0.3u l=2u
* footer in its own n-well tied to its source, wide to hold a 0 with both builds
xfq vss q fq fq sg13_hv_pmos w=4u l=0.4u

* dls inverter driving qb
xhqb vdd qb hqb vss sg13_hv_nmos w=0.3u l=2u
xpqb qb q hqb vdd sg13_hv_pmos w=10u l=0.4u as=20p ad=20p ps=24u pd=24u
xnqb qb q fqb vss sg13_hv_nmos w=0.3u l=2u
xfqb vss qb fqb fqb sg13_hv_pmos w=4u l=0.4u

* write access, cut off by wwl at vddh
* 2 um only, its drain drawn 10 um by 2 um carries the p+ feed without more wwl gate
xaq q wwl wbl vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=20p ps=4.68u pd=24u
xaqb qb wwl wblb vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=20p ps=4.68u pd=24u

* read port
* large data device: 2.3 mV of threshold sigma and little lift from the word lines
xrwl rbl rwl x vss sg13_hv_nmos w=0.3u l=0.45u
xdata x q vss vss sg13_hv_nmos w=3u l=3u
xeq x rwlb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_bitcell
