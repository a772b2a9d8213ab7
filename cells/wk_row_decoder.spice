.subckt wk_row_decoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selr vdd vss

* predecoder a1 a0
xlo0n0 lo0b acc lo0s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo0n1 lo0s1 agb0 lo0s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo0n2 lo0s2 agb1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo0p0 lo0b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo0p1 lo0b agb0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo0p2 lo0b agb1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo1n0 lo1b acc lo1s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo1n1 lo1s1 ag0 lo1s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo1n2 lo1s2 agb1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo1p0 lo1b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo1p1 lo1b ag0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo1p2 lo1b agb1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo2n0 lo2b acc lo2s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo2n1 lo2s1 agb0 lo2s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo2n2 lo2s2 ag1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo2p0 lo2b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo2p1 lo2b agb0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo2p2 lo2b ag1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo3n0 lo3b acc lo3s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo3n1 lo3s1 ag0 lo3s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo3n2 lo3s2 ag1 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xlo3p0 lo3b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo3p1 lo3b ag0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xlo3p2 lo3b ag1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* predecoder a3 a2
xhi0n0 hi0b acc hi0s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi0n1 hi0s1 agb2 hi0s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi0n2 hi0s2 agb3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi0p0 hi0b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi0p1 hi0b agb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi0p2 hi0b agb3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi1n0 hi1b acc hi1s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi1n1 hi1s1 ag2 hi1s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi1n2 hi1s2 agb3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi1p0 hi1b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi1p1 hi1b ag2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi1p2 hi1b agb3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi2n0 hi2b acc hi2s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi2n1 hi2s1 agb2 hi2s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi2n2 hi2s2 ag3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi2p0 hi2b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi2p1 hi2b agb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi2p2 hi2b ag3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi3n0 hi3b acc hi3s1 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi3n1 hi3s1 ag2 hi3s2 vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi3n2 hi3s2 ag3 vss vss sg13_hv_nmos w=0.6u l=0.45u $ series stack, four nor2 loads plus wire
xhi3p0 hi3b acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi3p1 hi3b ag2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage
xhi3p2 hi3b ag3 vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ minimum, leakage

* row selects
xrow0n0 sel0 hi0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow0n1 sel0 lo0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow0p0 row0x hi0b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow0p1 sel0 lo0b row0x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow1n0 sel1 hi0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow1n1 sel1 lo1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow1p0 row1x hi0b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow1p1 sel1 lo1b row1x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow2n0 sel2 hi0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow2n1 sel2 lo2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow2p0 row2x hi0b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow2p1 sel2 lo2b row2x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow3n0 sel3 hi0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow3n1 sel3 lo3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow3p0 row3x hi0b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow3p1 sel3 lo3b row3x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow4n0 sel4 hi1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow4n1 sel4 lo0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow4p0 row4x hi1b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow4p1 sel4 lo0b row4x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow5n0 sel5 hi1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow5n1 sel5 lo1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow5p0 row5x hi1b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow5p1 sel5 lo1b row5x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow6n0 sel6 hi1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow6n1 sel6 lo2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow6p0 row6x hi1b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow6p1 sel6 lo2b row6x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow7n0 sel7 hi1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow7n1 sel7 lo3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow7p0 row7x hi1b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow7p1 sel7 lo3b row7x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow8n0 sel8 hi2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow8n1 sel8 lo0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow8p0 row8x hi2b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow8p1 sel8 lo0b row8x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow9n0 sel9 hi2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow9n1 sel9 lo1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow9p0 row9x hi2b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow9p1 sel9 lo1b row9x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow10n0 sel10 hi2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow10n1 sel10 lo2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow10p0 row10x hi2b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow10p1 sel10 lo2b row10x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow11n0 sel11 hi2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow11n1 sel11 lo3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow11p0 row11x hi2b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow11p1 sel11 lo3b row11x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow12n0 sel12 hi3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow12n1 sel12 lo0b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow12p0 row12x hi3b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow12p1 sel12 lo0b row12x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow13n0 sel13 hi3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow13n1 sel13 lo1b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow13p0 row13x hi3b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow13p1 sel13 lo1b row13x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow14n0 sel14 hi3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow14n1 sel14 lo2b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow14p0 row14x hi3b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow14p1 sel14 lo2b row14x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow15n0 sel15 hi3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow15n1 sel15 lo3b vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrow15p0 row15x hi3b vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrow15p1 sel15 lo3b row15x vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter

* replica row
* Copies of a selected row's gates with the address inputs tied high, so selr follows acc
* with the same delay as any selected row.
xreplon0 replob acc replos1 vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xreplon1 replos1 vdd replos2 vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xreplon2 replos2 vdd vss vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xreplop0 replob acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xreplop1 replob vdd vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xreplop2 replob vdd vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xrephin0 rephib acc rephis1 vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xrephin1 rephis1 vdd rephis2 vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xrephin2 rephis2 vdd vss vss sg13_hv_nmos w=0.6u l=0.45u $ matches the predecoder
xrephip0 rephib acc vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xrephip1 rephib vdd vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xrephip2 rephib vdd vdd vdd sg13_hv_pmos w=0.3u l=0.4u $ matches the predecoder
xrepn0 selr rephib vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrepn1 selr replob vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, leakage
xrepp0 repx rephib vdd vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter
xrepp1 selr replob repx vdd sg13_hv_pmos w=1u l=0.4u $ series pair, drives level shifter

* replica fanout
* Three nor2-input loads on each replica predecoder line, so selr sees the fanout of a real
* predecoder line. Each is an inverter driving its own idle node, because a device with drain
* and source on one rail stopped the simulator with a timestep too small.
xloadlo0n loadlo0 replob vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadlo0p loadlo0 replob vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input
xloadlo1n loadlo1 replob vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadlo1p loadlo1 replob vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input
xloadlo2n loadlo2 replob vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadlo2p loadlo2 replob vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input
xloadhi0n loadhi0 rephib vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadhi0p loadhi0 rephib vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input
xloadhi1n loadhi1 rephib vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadhi1p loadhi1 rephib vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input
xloadhi2n loadhi2 rephib vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches a nor2 input
xloadhi2p loadhi2 rephib vdd vdd sg13_hv_pmos w=1u l=0.4u $ matches a nor2 input

.ends wk_row_decoder
