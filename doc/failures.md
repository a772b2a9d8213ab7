# Design failures

Each note gives what failed, its cause and the fix. Runs are schematic simulations in ngspice with the kit's PSP models.

## Minimum-size DLS cell lost its data in standby

A first cell of minimum devices, held with the write bitline at 0 V, flipped within 1 s of simulated standby at the typical corner, and the two nodes of every cell drifted towards each other.
The header nMOS and footer pMOS of a DLS inverter hold their node with subthreshold current at zero gate drive, and both suffer body effect (a header measured 0.6 fA per um of width at 27 C and 0.27 fA at 0 C). The device model puts 1e-15 S across every channel, so the access device towards a bitline at 0 V and the off stack each drain about 1 fA, which is more than the holding current.
Each footer now sits in its own n-well tied to its source, 2 um wide, and the headers are 0.5 um wide. A held 0 now stays within a millivolt of ground at typical, and a held 1 sags to about 0.85 V after 1 s, where the header's falling body effect balances the model's conductance. The header cannot carry ten times that conductance's current at 0 C at any practical width, so the retention and standby figures also need the low-GMIN rerun that is still pending.

## Trip sweep refused its measures

The sense-trip deck printed no trip. ngspice does not evaluate `.meas` in batch mode when a raw file is written. Decks that only measure now run without a raw file, and their results are read from the log.

## Operating point of the whole macro took over ten minutes

The standby deck held every cell node with `.ic` and a current tolerance of 1e-16 A, and its operating point had not finished after 12 minutes of CPU time. With `.ic` on the cells alone, the operating point of the whole macro did not finish in 8 minutes at any tolerance tried. Giving the cell states as `.nodeset` instead let it finish in about 2.5 minutes, but every cell then came out with both nodes low, a state that the DLS inverters also hold, so 128 cells did not start from the pattern.
The cells are now held by `.ic`, and the periphery starts from `.nodeset` levels taken from an operating point of the same circuit with the array's cells left out, which takes about 10 s. The operating point of the whole macro then converges directly. The macro bench makes that periphery operating point itself, the standby and power decks include levels that tools/gen_state.py made at the typical corner, and the macro bench checks at time zero that every cell holds the intended starting word.

## Timestep too small about 31 ns into a read at trim code 3

The sense-path run and the power deck, both at trim code 3 and the typical corner, stopped with a timestep too small about 31 ns after a read began (at 1.331 us and 1.3308 us), blaming a pin node behind its 1 kOhm source. It happened at a relative tolerance of 1e-3 with either integration method and with or without KLU. Saving every node of a run that went through showed no contention or unusually fast edge there, only the slow nodes inside the trimmed delay and the mid nodes of off stacks, which float on leakage.
The power deck went through with any of these: a relative tolerance of 3e-4 or 1e-4, a time step of 1 ns, trtol=1, or rshunt=1e15. The command benches and the power deck now run with rshunt=1e15, which puts 1 fS from every node to ground (about 3 pA over the whole macro at 1.2 V). The standby and retention decks keep no shunt, because their figures are leakage.

## Timestep too small at the sense-enable edge of the whole macro

The 4-cycle run of the whole macro at the typical corner stopped with a timestep too small 10 ns into its first read, just before SAE rose, and rshunt=1e15 did not help there. The same deck went through once the 48 gate-only dummy devices (drain, source and bulk on one rail) of the delay line, the decoder's replica row and the replica column were replaced by capacitors. Those dummy loads are now inverters that drive idle nodes of their own, which keeps their gate load, and the 4-cycle run goes through with no error. No device of the macro has its drain on its source any more.

## Standby run did not end in 20 minutes

The standby deck ran a 2 s transient with a current tolerance of 1e-16 A and had not finished after 20 minutes. The run is now 50 ms long with a tolerance of 1e-15 A and takes about 2 minutes. Its current moved by 0.05 % between the windows at 20 ms and 45 ms, while the held 1 of a cell keeps sagging for about a second (see the first note), which does not show in the supply current.

## Timestep too small at the sense-enable edge, again

With the dummy devices gone, a sense-path run at the typical corner still stopped with a timestep too small 18 ns into a read, near the rising edge of SAE, at a relative tolerance of 1e-3. The same deck went through at 3e-4 and at 1e-4, and also with trtol=1 or chgtol=1e-16 added. The command benches and the power deck now run at 3e-4, and a command-bench run that still stops this way is repeated once at 1e-4 with a note in its log. The cause inside the model or the circuit was not found.

## Held 1 lost at 0.6 V at the fast corner and 70 C

In the retention bench at the fast corner and 70 C, every one of the 10 mismatch samples lost cells at the first step (0.6 V held for 1 s). The cells that held 1 against a write bitline at 0 V ended with both nodes within 3 mV of ground. The same bench without mismatch had passed down to 0.55 V. At 70 C the body-effected header cannot hold the 1 node against the leakage of the access device and of the off stack, and the cell falls into the state with both nodes low, which the DLS inverters also hold. Both write bitlines now rest at VDD (Write bitlines at 0 V drained held ones), after which the same samples gave 0.55 V to 0.60 V, and the next section removes the margin that was still missing.

## A second set of mismatched cells lost data at 0.6 V at fast, 70 C

The retention row's ten samples at fast, 1.32 V, 70 C gave 0.55 V to 0.60 V, but samples 11 to 20 of the same deck lost a cell at 0.6 V: cell x20 of sample 17 flipped its held 0. The deck also counted a cell as kept whenever its high node was above its low node, so a cell in the both-low state passed while its nodes sat in the right order, as one cell each of samples 2, 4, 12 and 20 did at 0.55 V. The row was met only by the set of seeds that it ran.

The cause is the pull-down nMOS of each DLS inverter. At a 0.6 V supply a held 1 is fed by its header and its access device, about 7 fA and 8 fA at fast, 70 C, and drained by the off 0.3/0.45 um pull-down, about 15 fA (one cell without mismatch, kit's build), so a sample whose devices tilt that balance loses its 1.

The deck now counts a cell as kept only when, 19 ms after the supplies return, its high node stands at least half of the held level above its low node. Half of VDD at that time failed every sample at slow and fast, 0 C, where a kept 1 takes seconds to climb back, and a 5 s wait before the check made a run at fast, 0 C four times longer. The project row retention_fast_hot holds samples 1 to 20 at fast, 70 C to 0.6 V.

Fix: the pull-down devices are 0.3/0.7 um. Against the first cut, over samples 1 to 20 (signoff sim at 242e3a1, schematic, the pass test above): fast, 70 C went from 1.32 V to 0.45 V, with sample 20 alone above 0.20 V, slow, 70 C from 0.60 V to 0.45 V, slow, 0 C stayed at 0.30 V and fast, 0 C went from 0.50 V to 0.15 V, the lowest step. A first fix at 0.3/1 um gave 0.20 V at fast, 70 C, but a weak reader of the slow die then read a held 1 as 0 (next note); 0.6 um left four samples at 0.45 V there and 0.8 um none above 0.20 V (on a copy with the line loads of the 1 um cell). A pull-down of 2 um gave 0.55 V at slow, 70 C under a check at half of VDD, and a 1 um header, alone or with the long pull-down, widens the n+ source that drains a held 1 without the model's channel conductance, so neither was taken. The drawn cell is 0.5 um wider than the first cut.

## Slow-die sample 4 lost its read 1 after the longer pull-down

The clean-clone CI run of commit 7bacc6d (94.2 minutes, 703 core-minutes) ended SIGNOFF PASS for the array's configuration and SIGNOFF FAIL for the macro's, on trim_mismatch alone. Slow-die sample 4, trimmed at 27 C and 1.2 V to code 4, latched 0 for the settled held 1 of column 0 at 1.08 V and 0 C, although its read bitline stood 0.24 V below the sense trip at SAE (0.329 V against 0.567 V). The other 19 samples gave 302.0 mV or more, and every other row was met. With the 0.45 um pull-down the same sample was the worst of the 20 at 276.9 mV with code 4 (`signoff sim`, samples 1 to 4, commit 88edc13).

Cause: column 0 of that sample holds a weak reader, and SAE does not follow it over temperature and supply (design review M3). From RWL to its sense output at VDD/2, its read of the settled held 1 took 28.9 ns at 27 C, 1.2 V and 57.1 ns at 0 C, 1.08 V, twice as long, where column 1 of the same die took 18.8 ns and 31.0 ns, 1.65 times (the trim bench's decks of sample 4, rerun with the sense nodes saved). A data device that runs nearer its threshold slows more in the cold: at the slow corner without mismatch, the read stack of a held 1 carries 0.89 uA at 27 C, 1.2 V and 0.56 uA at 0 C, 1.08 V, 1.59 times less, but 0.49 uA and 0.25 uA, 1.96 times less, with its gate 50 mV lower (DC operating points). The replica's port, with its gate at VDD, keeps the same ratio to the nominal cell in both conditions (7.48 and 7.55), and the replica, detector and delay line stretch about 1.45 times together, so with the one guard step above the first passing code, about 7 ns at 27 C, SAE rose only 1.5 ns after the sense output had crossed VDD/2, before the latch's master had followed it. With the 0.45 um pull-down put back into that read, the output crossed 1.5 ns earlier, which is how the longer pull-down lost the race.

Five attempts, each a `signoff sim` of the trim bench at the slow corner with samples 1 to 20 unless named (schematic):

1. The replica's wire loads set to the extracted array's: RWL 27.7 fF, RWLB 24.0 fF and RBL 13.8 fF, from 20, 24.6 and 14.2 fF. Sample 4 still latched 0 at code 4. The RWL load alone moved SAE 0.4 ns later and sample 4 then read right at 240.1 mV, a race won by a fraction of a nanosecond, so it was not taken.
2. A faster sense inverter, pMOS 1.4/0.4 um and nMOS 0.4/0.6 um instead of 2.5/0.7 um and 0.3/1.1 um, which also takes 1.3 um2 of gate off each read bitline. In sample 4 the sense output followed the trip crossing by about 14.5 ns at 0 C instead of 19.4 ns, but by 3.4 ns instead of 7.9 ns at 27 C, so the search passed one code earlier and sample 4 latched 0 at code 3. The DC trip of such an inverter alone, without mismatch, spans about 50.5 % to 56.5 % of VDD over the corners at 1.08 V, 0 C, against 50.1 % to 54.9 %.
3. Delay units at l = 2 um instead of 1.6 um, a guard step 1.48 times longer (11.92 ns against 8.05 ns at fast_n_slow_p). The later SAE left read0_spread at fast_n_slow_p at 52.3 mV (read-spread bench, 30 copies), against 119.0 mV.
4. The replica's data device at 0.3/4 um, which carries about 1.5 times the current of a held 1's read stack at the slow corner instead of 7.5 times, so that the detector sees a bitline nearly as slow as a column's. From RWL to det the replica path still stretched only 1.47 times (17.2 ns at 27 C, 25.2 ns at 0 C), sample 4 latched 0 at code 2 (samples 1 to 4), and the search at fast_n_slow_p and a read of sample 3 stopped with a timestep too small.
5. A data device with less mismatch, at 0.45/0.9 um (the same W/L) or 0.6/0.6 um, in the cell and the replica. Every read 1 of the 20 samples then kept 496 mV or more, but the read of a fresh 0 lost its margin: read0_spread at fast_n_slow_p fell to 53.6 mV with 0.45/0.9 um, and with 0.6/0.6 um no code passed the search at that corner.

Fixed by the shorter pull-down of 0.3/0.7 um, which still keeps the retention rows (previous note). Over the 20 samples the trim bench at the slow corner then gave 295.8 mV to 470.7 mV after trim with codes 2 to 4 and no latch error (signoff sim at 242e3a1, schematic). Sample 4 read its held 1 with 304.6 mV at code 4, its sense output crossing VDD/2 8.0 ns before SAE at 0 C, 1.08 V, against 1.5 ns at 1 um. The 1 um gate on the held node had cost that read about 1.4 ns against 0.45 um (the sample's read at 1 um rerun with 0.45 um pull-downs from the same levels), and most of the gain is the level where the sample's settle deck puts the held 1, 0.824 V against 0.817 V at 1 um; those levels spread from 0.817 V to 0.827 V over the 20 samples. SAE still does not follow a weak reader over temperature and supply, and the row rests on the one guard step (replica_tracking in signoff/pending).

## Read-spread sense path lost its operating point at slow_n_fast_p

With the 0.7 um pull-down, the read-spread bench at slow_n_fast_p stopped before its copies ran: the operating point of the die's sense path at 0 C, 1.08 V failed gmin and source stepping, and the transient operating point that replaced it does not hold the cells' initial conditions, so the bench refused the run. The trim bench's reads of the same path start the periphery from `.nodeset` levels of an operating point without the cells, because without them the row driver's level shifter failed this operating point at slow_n_fast_p, 0 C and ngspice's fallback dropped the held 1, but the read-spread bench built its sense-path run without them. It now uses the same levels. The three corners then ran through (signoff sim on the cell of 242e3a1, schematic), and the read-0 margin at fast_n_slow_p moved from 114.8 mV to 107.6 mV with the other starting point.

## Power deck stopped at 5.3 us

In the CI run the power deck stopped with a timestep too small at 5.33 us, near a sense-enable edge, at a relative tolerance of 3e-4. A plain deck has no repeat at a tighter tolerance, so the run is void and its later reads were measured against stale values. Not fixed yet.

## Trip sweep lost its operating point in two mismatch samples

In two of the 20 mismatch samples of the slow corner, the DC sweep that finds each sense inverter's trip stopped with "Transient op failed, timestep too small" at its first point (at 1.08 V and 0 C in one sample, at 27 C and 1.2 V in the other). That sweep starts with no state in the bitcells, so their floating nodes have to be found by the operating point. Not fixed yet. The other 18 samples gave margins of 421 mV or more after trim.

## Repeated runs voided by the sign-off

In the CI run, three macro runs (slow_n_fast_p pattern 1, fast_n_slow_p patterns 0 and 1) and one mismatch sample of the trim bench stopped with a timestep too small at a relative tolerance of 3e-4. Each was repeated at 1e-4 and then ran through, the macro runs with 0 bit errors. The note of the repeat in the bench's log carries ngspice's message, and the sign-off voids every run whose log shows it, so those runs gave no value and the repeat only cost time (up to 40 minutes a run). The stops have to be removed at their cause, or the tolerance of the first run tightened for every run. Until then the rows stay open.

## Timestep too small at the sense-enable edge: cause found

The stops near the rising edge of SAE came from two tolerances, not from the circuit. The default charge tolerance of the step control (chgtol, 1e-14 C) is larger than the whole swing of a minimum-size node (1e-15 C to 6e-15 C), so steps could grow across a switching cascade, and in one stopped run a single 4.4 ns step spanned the last delay stage, SAE and both output latches. The first failed step then could not recover, because at abstol 1e-14 A the current test sits below the rounding noise that C/h adds at small steps, so every cut made convergence harder until the step fell to 1e-19 s. A slow ramp that ends in a latch flip also let the steps double to 91 ns across the flip, in the trip ramp of the trim bench. The active benches now run at trap, reltol 1e-3, abstol 1e-12 and chgtol 1e-16 with a maximum step of 20 ns, and the shunt conductance and the repeat at a tighter tolerance are gone. Each change alone still stopped a run. doc/simulation_options.md has the comparison against a reference run.

## Write bitlines at 0 V drained held ones

With the first write drivers, a column's WBL sat at 0 V whenever no write was under way, so every held 1 of that column faced 0 V through its access device. At slow, 1.08 V, 0 C a held 1 fell to 0.39 V within 20 s and read back as 0. The write drivers are now NAND gates enabled by wbe, so both bitlines rest at VDD, and wbe is released only once the far end of a dummy write word line, loaded like a row, has risen past VDD - |Vtp| with margin.

## A held 1 lost without the model's channel conductance, three cell attempts

With a build of the kit's PSP whose fixed channel conductance is 1e-21 S instead of 1e-15 S, loaded alone, the first-cut cell loses a held 1 into the both-low state within about a minute at typical, slow and slow_n_fast_p, 0 C (design review, C6). The held node is drained by its two n+ diffusions, the header's source and the pull-down nMOS's drain (about 40 aA each at 0.7 V), and fed by the p+ diffusions of the access and DLS pMOS in the VDD well (about 4 aA per um of width at 0.37 V of reverse bias). The header's channel carries under 2 aA at zero gate drive. The n+ side is already at minimum width, so the levers are more p+ width on the held node and a long pull-down nMOS. Three attempts were simulated on one schematic cell with both builds (standby bias with both bitlines at VDD, gear, reltol 1e-3). Levels are at slow, fast_n_slow_p and slow_n_fast_p, 0 C, and the gap is the low-GMIN level after 10,000 s minus a fresh 0 one microsecond after a 300 ns write.

| Attempt | Sizes (W/L um) | Sum of W*L | Low-GMIN at 10 s (V) | Low-GMIN at 10,000 s (V) | Fresh 0 (V) | Gap (mV) | Highest held 0 |
|---|---|---|---|---|---|---|---|
| 1 | DLS pMOS 10/0.4, access 3/0.4, header 0.3/0.45, footer 2/0.4, data 0.3/0.6 | 13.0 um2 | 1.054 / 1.055 / 1.056 | 0.743 / 0.712 / 0.772 | 0.711 / 0.697 / 0.640 | 32 / 15 / 132 | 89 mV |
| 2 | as 1, access 10/0.4 | 18.6 um2 | 1.058 / 1.057 / 1.060 | 0.806 / 0.800 / 0.889 | 0.770 / 0.761 / 0.700 | 36 / 39 / 189 | 104 mV |
| 3 | as 2, header and DLS nMOS 0.3/2, footer 4/0.4, data 3/3 | 30.9 um2 | 1.066 / 1.067 / 1.068 | 0.813 / 0.829 / 0.901 | 0.709 / 0.687 / 0.639 | 104 / 142 / 262 | 21 mV |

The first cut's sum of W*L is 3.25 um2. Attempt 1 ends at the level of a fresh 0, below four sigma of the data device (66 mV). In attempt 2 the rising WWL lifts a fresh 0 by 0.13 V through the wide access device's overlap, and the held 0 reaches 104 mV with the kit's build. Attempt 3 puts gate capacitance on the held node that does not leak (a 3/3 um data device and long header and pull-down devices), which cuts the lift to about 0.05 V and the data device's sigma of VT to 2.3 mV. Its held 1 stays at 1.021 V or more after 10 s at every corner with both builds, and a 500 ns write through minimum inverters still flips it at slow_n_fast_p and fast_n_slow_p, 1.08 V, 0 C.

Attempt 3 is not yet in the macro. It carries 128 um2 of access gate on each WWL (3.8 um2 in the first cut), which closes 73 ns after its input edge through a minimum inverter, 16 access drains of 10 um on each bitline, and a read stack whose current at Q = 0.75 V is a fifth of that at Q = VDD at fast_n_slow_p, 0 C (4.7 times less, where the read asks for ten times and the first cut gives 7.1). The row drivers, write drivers, replica, array layout and every bench have to follow it. Until then the macro runs the first-cut cell, and the low-GMIN cross-check prints how that cell fails.

## Held 1 through a 10,000 s sleep, attempts 4 and 5

The held levels are now recorded by `make cell-hold` (wenkeep/cell_hold.py, one record a cell in doc/cell_hold/). Each value is held by one cell in its own deck at standby bias, with both PSP builds, at the five corners at 0 C and 70 C, and judged at the end of a 10,000 s sleep. A held 1 of the isolated-header cell and a held 0 in one deck collapsed the time step at slow, 0 C, so each value runs alone. Every cell moved by less than 1 mV a second within 1 s to 100 s, including cells that then fell by another 100 mV or more, so that rule is printed but not used. The fresh 0 is q 1 us after a 300 ns write with 2 ns word-line edges from ideal sources, and the read-port current is taken at both levels with RWL open and RBL at VDD. Figures below are at slow, slow_n_fast_p and fast_n_slow_p, 0 C, with the low-GMIN build unless the kit's build is named (schematic cells, records at commit 94fae14).

| Cell | Held 1 at 10,000 s (V) | Fresh 0 (V) | Gap (mV) | Gap (sigma of the data device) | Held 1, p+ on the held nodes halved (V) | Read current, held 1 / fresh 0, slow |
|---|---|---|---|---|---|---|
| first cut | 0.004 / 0.003 / 0.391 | 0.664 / 0.572 / 0.637 | lost / lost / -246 | | 0.003 / 0.002 / 0.392 | 0.3 fA / 13 nA |
| attempt 3 | 0.813 / 0.926 / 0.846 | 0.713 / 0.644 / 0.691 | 100 / 282 / 155 | 43 / 121 / 66 | 0.763 / 0.870 / 0.758 | 1.31 uA / 392 nA |
| attempt 4 | 1.080 / 1.080 / 1.080 | 0.653 / 0.565 / 0.627 | 427 / 515 / 453 | 26 / 31 / 28 | 1.080 / 1.080 / 1.080 | 2.85 uA / 9.4 nA |
| attempt 5 | 0.931 / 0.948 / 0.930 | 0.707 / 0.634 / 0.682 | 223 / 314 / 248 | 96 / 135 / 106 | 0.863 / 0.886 / 0.861 | 2.84 uA / 357 nA |
| attempt 5, kit's build | 0.870 / 0.873 / 0.874 | 0.707 / 0.634 / 0.682 | 163 / 239 / 192 | 70 / 102 / 82 | 0.859 / 0.858 / 0.859 | 2.09 uA / 357 nA |

Attempt 3 ends 100 mV above a fresh 0 at slow, and its read port passes only 3.3 times as much current for that held 1 as for a fresh 0, because its fresh 0 sits near the 3/3 um data device's threshold.

Attempt 4 keeps the first cut's small devices, with each header (1/0.45 um) in its own isolated p-well whose body is its source, the kit's isolbox (the smallest, 3.6 um square, isolation at VDD) on each of those wells and footers of 4/0.4 um. The header then has no n+ source junction to drain a held 1, and its channel, free of body effect, and the isolation junction feed it. Its held 1 stays at VDD at every corner and temperature with both builds, and the read-port ratio is about 300 at slow. It was not taken: the kit's isolbox model draws 4.8 pA from the isolation into the substrate at typical, 1.2 V, 27 C (4.3 pA at slow, 0 C and 5.5 pA at fast, 70 C, from an operating point of one box with its well and isolation at VDD), so the 512 boxes of the array alone would draw 2.46 nA, over the standby limit of 2 nA. The cell's record shows 8.6 pA to 14.6 pA a cell at the end of the sleep.

Attempt 5 is attempt 3 with 2/0.4 um access devices and drawn p+: the drains of the access devices and the drains and sources of the DLS pMOS are 10 um by 2 um (20 um2, 24 um of perimeter), which feeds a held 1 through junction area without gate on the word line. A WWL carries 25.6 um2 of access gate (128 um2 in attempt 3, 3.8 um2 in the first cut), and the cell 24.5 um2 of gate in all. It meets the gap of at least 4 sigma at the three cold corners with both builds, and with the held node's p+ junctions halved it still keeps 152 mV or more above a fresh 0 with either build. Every write flipped it, and one cell draws at most 7.6 fA at 0 C and 3.8 pA at fast, 70 C. Its read port passes 8.0 times as much current for the held 1 as for a fresh 0 at slow (5.9 times with the kit's build), against 33 times for the first cut with the kit's build, so the sense path must be trimmed again for it. Attempt 5 is the cell that the macro is to move to. It is not in the macro yet: the row drivers, write drivers, replica, array layout and the extracted held-level check must follow it.

## Power-up from a settled start stopped the solver

The power-up bench first started from the operating point with every supply at 0 V. At slow_n_fast_p it stopped with a timestep too small on the EN pin as VDD passed 0.85 V, where every node of the macro leaves 0 V at once from a state that no device holds. The bench now starts with `uic`, every node at 0 V as on a real power-up, and its supplies rise as staircases of 10 ns points, and it runs through at typical and slow_n_fast_p.

## Trip ramp too narrow for one mismatch sample

In the recorded CI run, mismatch sample 20 of the slow die gave no trim figure. The sense inverter of its column 0 trips above 0.65 VDD at 1.08 V, 0 C (its output had fallen only to 0.61 V when the forced read bitline reached 0.70 V at the end of the ramp), so the trip measure found no crossing and the run was void. The other 19 samples and the five corners trip inside the ramp. The ramp now runs from 0.30 VDD to 0.85 VDD at the same slope (0.25 VDD in 360 ns, from 400 ns to 1,192 ns), and CLK, and so SAE, stays high until 1,300 ns in the trip deck alone, so the output latch's master stays closed over the whole ramp. Rerun of sample 20 alone at the slow corner (schematic, trim bench): trips of 0.706 V and 0.675 V at 1.08 V, 0 C (0.653 VDD and 0.625 VDD), trim code 2, and a margin after trim of 338 mV. The slow corner without mismatch gave the same code and 362 mV, with its trips at 0.626 VDD.

## Word-line coupling lifted a fresh 0 in the extracted cell at fast_n_slow_p

In the extracted-array pattern at fast_n_slow_p, no trim code passed the search at 27 C and 1.2 V, and every read returned ones. The cell had in fact flipped. In a deck of the extracted bitcell alone with the macro's write edges, the access device left q at 0.63 V, as in the schematic cell (0.62 V). Wiring that the schematic does not have then lifted it. The closing edge of WWL raised it to 0.71 V (schematic 0.65 V), and the rising edge of RWL raised it to 0.78 V during the read (schematic 0.67 V). The data device then drew 1.30 uA from RBL, against 0.34 uA in the schematic cell and 3.3 uA for a settled 1.

The extraction gave 0.16 fF from q and 0.23 fF from qb to WWL, mostly from the access gate's contact and vias beside the q column, and 0.25 fF from q to RWL, from the RWL track 0.3 um beside the q track and the RWL gate beside the data gate. With these couplings moved to ground the read current fell to 0.29 uA. The smaller shared p+ drains changed it by 3 %.

The drawing now contacts the access gate below the write-bitline column and runs RWL below the footer wells, with its gate reached on metal2. The equaliser sits between the RWL and data gates. The couplings are now 0.10 fF (q to WWL), 0.17 fF (qb to WWL) and 0.06 fF (q to RWL). The fresh 0 reads at 0.71 V with 0.60 uA at 27 C and 0.31 uA at 0 C, 1.08 V (0.86 uA before, 0.16 uA in the schematic). In single-corner runs of the array configuration's pattern bench (extracted array, no mismatch), it gives 0 bit errors at fast_n_slow_p (trim code 2), typical (code 3) and slow (code 5, read access 91.8 ns). RWL wiring grew from 20.0 fF to 26.4 fF a row, and the estimated line loads of the macro configuration follow the new extraction.

## CI over its budget, three attempts

The recorded CI run spent about 930 core-minutes against a budget of 220, and each macro run took more than the 20 minutes allowed to one run. Matrix loading, the kit's PSP evaluation of about 3,900 devices, takes about 93 % of a whole-macro transient at 28 ms to 32 ms an iteration, and a cycle costs about 1,730 iterations at typical and 1,800 at fast_n_slow_p, 50 s to 55 s of one core. The locked rows ask for 320 whole-macro cycles (five corners, two patterns of 32 cycles) and 80 cycles of the extracted array, which alone come to about 400 core-minutes at that cost, so the budget is out of reach with the kit's PSP and these rows. Three attempts were recorded.

Attempt 1, chgtol 3e-16 C. On a 4-cycle deck of the whole macro it kept read access within 0.1 % and the read-0 margin within 2 mV of a tight reference at typical and fast_n_slow_p with 15 % fewer iterations (doc/simulation_options.md, Whole macro), but the full macro bench at fast_n_slow_p, pattern 1, then stopped with a timestep too small 21 ns into the first read after the sleep, where the bitlines of settled held ones fall slowly through the sense trip and one step carried the sense outputs from 0.1 V to 0.53 V.

Attempt 2, chgtol 1e-15 C. The full macro bench at fast_n_slow_p, pattern 1 (`signoff sim signoff/wenkeep.toml macro --corner fast_n_slow_p --samples 0 --at pattern=1`, schematic, chgtol changed in a copy of the project) ran through with 0 bit errors and trim code 1. Its reads-after-sleep deck was then run twice side by side on the same machine, at chgtol 1e-16 and 1e-15: 41,146 and 28,998 Newton iterations (7,837 and 4,552 accepted points), 1,994 s and 1,445 s, read access 39.40 ns and 39.97 ns (1.5 % apart), and no bit error in either. That is a 30 % saving, which would leave the run near 700 core-minutes, and it sits at the swing of the smallest nodes (doc/simulation_options.md), so it stays out of the benches until every bench has run at every corner and sample with it. Two later CI runs with it stopped two whole-macro runs each where the sense outputs resolve, the second with 2 fF of wire on each sense output, so it stays out of the benches (CI over its 120 minutes, below).

Attempt 3, cheaper decks around the whole macro. The trim search, which every macro, host-sleep, extracted-array, trim and read-spread run repeats for itself, now takes each sense trip from a DC sweep of the sense inverters alone, 11 s to 20 s on a loaded machine against 18 s to 29 s for the 1.2 us ramp, and the read-spread copies run in their own deck driven by the recorded sense path. This saves about 10 s a search, a few core-minutes a run of CI.

Not fixed: the row ci_budget stays open with the figures of the latest CI run in the README.

## Search at code 0 decided by a race at the typical corner

At the typical corner the first read at trim code 0 has its read bitline at about 0.41 V at SAE, 18 ns after CLK, well below the trip, but the sense output is still rising when SAE closes the latch. With chgtol 3e-16 and a 100 ns maximum step the latch captured 0 and the search returned code 2; with the bench's options and with the reference (gear, reltol 1e-4, 1 ns maximum step) it captured 1 and the search returned code 1. The margin at SAE is taken on the bitline, so it does not show this race, while the latch check does. Not fixed yet: it belongs with the re-centring of the trimmed delay and a replica that tracks a settled held 1 (row replica_tracking).

## Ramp trip of the trim bench above the DC trip

The read-spread bench finds each sense inverter's trip with a DC sweep, and at slow, 0 C, without mismatch, that gives 0.567 V (52.5 % of VDD), while the forced ramp of the trim bench gives 0.676 V and a faster ramp 0.658 V. Near its trip both devices of the sense inverter are in subthreshold, so its output moves at nanoamperes into femtofarads and lags the ramp. The trim bench's read-1 margins are therefore overstated and its read-0 margins understated by about 0.1 V, and sample 20 of the slow die, whose trip left the first ramp, was this lag together with mismatch. The margins of the trim bench stay above the 100 mV limit with either trip (362 mV at slow, its worst read a read 0), but the two benches measure against different trips. Fixed: both benches now take their trips from one DC deck, which keeps the sense inverters alone and puts an idle device in place of every other device, in the same order with the same sizes, so that each draws the same mismatch as in the reads. The CLK high phase that held the latch closed over the ramp is gone with it. Single-corner trim runs (schematic, no mismatch) gave the same codes as before (2, 2, 1, 2 and 1 at typical, slow, fast, slow_n_fast_p and fast_n_slow_p), trips of 50.1 % to 54.9 % of VDD and margins after trim of 477.9, 470.4, 507.3, 480.9 and 390.6 mV, the worst read a read 0 at every corner. In the 20 mismatch samples of the slow die the codes were 2 to 4 (2 in eight samples, 3 in ten and 4 in two) and the margin after trim 280.2 mV to 449.5 mV, against 187.4 mV at worst with the ramp. In sample 20, the column whose ramp trip was the higher (0.706 V against 0.675 V) also has the higher DC trip (0.582 V against 0.569 V), as it should when both decks draw the same mismatch.

## Held 1 not latched at 0 C without the guard step

In the read-spread bench at slow, on the seed-1 die, 3 of 30 copies latched 0 for a settled held 1 at trim code 2, the first passing code of the search. Their bitlines had crossed the DC trip 10 ns to 14 ns before SAE and were 178 mV to 252 mV below it at SAE, while a copy that latched right had crossed 24 ns before SAE. At code 3, the code that the search returns with its guard step, none of the 30 failed. The guard step is what covers the weak held 1 at 0 C (design review, M3).

## Read-spread record of 200 copies did not finish

One run of the read-spread bench with 200 column copies in the deck of the sense path had not finished its transient after 55 minutes at slow and slow_n_fast_p. The sense path now runs once at the trimmed code, and its word lines, write bitlines, SAE and precharge, recorded as PWL sources within 1 mV, drive the copies in groups of 30, each group with a seed of its own. The recording keeps only the points that its tolerance needs, because every PWL point is a breakpoint: the full recording took a group of 30 copies to 5,818 time points and 285 s, the reduced one to 2,191 points and 128 s, with every margin within 3.3 mV of the full recording (slow, schematic). The 200-copy record (doc/read_spread.md) then took 16 to 20 minutes a corner.

## Trim search refused the periphery's inline comments

The first CI run with the DC trip deck voided every run of the extracted-array pattern: the deck's reader of the netlist took `leakage` from the inline comment `$ minimum, leakage` of a control gate as the name of a subcircuit. In the macro's configuration signoff hands over the periphery without its comments, but the array's configuration includes it from cells/ as written. The reader now drops everything after `$` or `;`, and at typical, 27 C, 1.2 V the array configuration's netlist gives the same trips as the macro's (0.6296 V in both columns).

## CI over its 120 minutes

The CI run of commit f133bf4 was stopped at CI's limit of 120 minutes, before the sign-off had finished. The Makefile ran the array's configuration niced beside the macro's, so its five extracted-array runs got a core only when the macro's runs left one idle, and at chgtol 1e-16 C the macro's configuration kept every core busy for too long. Three changes were run in clean clones of this stop:

- 2857e2c: both configurations at one priority and chgtol 1e-15 C. The array's configuration ended SIGNOFF PASS after 62 minutes, but about 14 simulations shared the 8 cores for the first hour, the macro's eight-run pool was held by eight whole-macro runs for over an hour, and two of them stopped with a timestep too small (doc/simulation_options.md, chgtol 1e-15 C through whole CI runs). The run was stopped by hand after 85 minutes.
- 6a2f978: 2 fF of wire on each sense output, chgtol 1e-15 C, and the macro's configuration with twice as many runs as cores, so that all ten whole-macro runs started at once. With about 21 simulations on 8 cores every run slowed by more than the extra runs account for: after 52 minutes the whole-macro runs of pattern 0 had reached 10 us to 17 us of their 32 us, and the extracted-array runs had not finished their searches. The run was stopped by hand, because it would not have ended within 120 minutes, and no run had failed by then.
- 3111e54: the array's configuration niced again and the macro's with one run a core, with the sense wire and chgtol 1e-15 C. Two whole-macro runs stopped with a timestep too small in their reads after sleep, so chgtol 1e-15 C was given up.

Not fixed: the benches, the cells and the options are back as they were at f133bf4, with the array's configuration niced, and at that charge tolerance a clean-clone run of the whole sign-off is not expected to end within 120 minutes on this machine. The low-GMIN cross-check now runs its simulations on every core instead of two.

The machine was measured again before the schedule was changed. The first 1.5 us of the reads-after-sleep deck of fast_n_slow_p, pattern 1 (schematic), alone on the idle machine, took 37.2 ms of matrix loading for each Newton iteration, against 28 ms to 32 ms measured a day earlier. The first 0.6 us of the same deck run as eight copies at once took 39 ms to 42 ms an iteration in each copy, and as sixteen copies at once 2.3 times as long as with eight, so sharing the 8 cores among twice as many runs loses about an eighth of their throughput. signoff starts the runs of a configuration in the order of its rows, and the rows put the ten whole-macro runs first and the host-sleep and power-up runs, 24 and 10 minutes each, last. With a pool of one run a core, two whole-macro runs started only when the first eight ended, the host-sleep runs after them, and the niced extracted-array runs after everything, which leaves a critical path of about twice a whole-macro run plus an extracted-array run. The Makefile now starts both configurations at one priority, with five runs for the array's and three runs a core for the macro's, so that every run starts within the first minutes and the cores are shared until the end. At the speed measured then, the runs of one CI add up to roughly 900 core-minutes, 112 minutes on 8 cores even if they were packed without a gap, so the schedule alone cannot bring the run within 120 minutes with margin on this machine. The README gives the run time of the CI run with this schedule.

## Trim search not re-centred at the typical corner

The trim search at typical, 27 C, 1.2 V fails code 0 and passes code 1, so the code it returns is 2 of 0 to 7 (design review, C3). Two changes of the sense path were simulated at typical on the sense-path deck of the trim bench (schematic, chgtol 1e-15 C, the settled held 1 at 0.848 V), reading SAE 50 % after CLK 50 % and the latch after the first read:

| Sense path | SAE at code 0 (ns) | code 1 (ns) | code 2 (ns) | First passing code |
|---|---|---|---|---|
| as built: one discharging replica port, delay unit of inverters at l = 1.6 um | 18.25 | 24.36 | 29.48 | 1 |
| four discharging replica ports | 16.01 | 22.09 | | 1 |
| delay unit at l = 0.8 um | 18.25 | 19.79 | 21.22 | 1 |

Four times the replica's discharge current moves SAE at code 0 only 2.2 ns earlier, because the replica row's word line already takes 7.9 ns from CLK and the delay's selection gates add their own; the shorter unit shrinks the step from about 6 ns to about 1.5 ns but code 1 still passes. The read that the search waits for needs SAE between 18.3 ns and 19.8 ns, 0 ns to 1.6 ns after SAE at code 0. To stop the search near the middle, code 3 or 4 at typical, the step would have to be under about 1 ns even with the faster replica, and then the eight codes span about 7 ns, while the 20 mismatch samples of the slow die put their first passing codes at 1 to 3, a spread of two steps of the unit as built, 12 ns or more at 27 C (codes 2 to 4 returned). The three trim bits of the specification cannot cover both. Not fixed: the row replica_tracking stays pending with these figures; the sense path is unchanged.


## Whole-macro standby of the model bench at slow

The model bench first ran its whole-macro standby transient at every corner. At slow, 0 C, that deck was still in its operating point after 22 minutes and the run was stopped; at slow_n_fast_p it took 7 of the bench's 10 minutes. Only the typical and fast corners carry standby rows, so the bench now runs that transient there alone and prints the model's standby by itself at the cold corners. The slow corner then ran in 55 s with 3.21 % access error (doc/model.md). Why the operating point at slow takes so long has not been found.

## CI over 120 minutes at trtol 10

With trtol 10, the host-sleep bench reading two words and one simulation a core between the two configurations (the macro's with six runs, the array's with two), a clean-clone run of .ci/run at commit 453a39b was stopped by hand after 32 minutes, at 22:48, because its rate showed that it could not end within CI's 120 minutes. Its runs, all on 8 cores with nothing else running after the first 9 minutes, had reached these points:

| Run | Search | Operating point | Transient reached | Rate |
|---|---|---|---|---|
| macro, pattern 0, fast | 2.1 min | 1.9 min | 22.3 us of 32 us after 23.1 min | 62 s a cycle |
| macro, pattern 0, typical | 3.6 min | 1.8 min | 19.3 us after 21.5 min | 67 s a cycle |
| macro, pattern 0, slow | 4.6 min | 2.9 min | 18.3 us after 19.6 min | 64 s a cycle |
| macro, pattern 1, fast | 1.9 min | | 16 writes in 14.5 min, sleep in 2.2 min, 3.3 us of the 16 reads after 6.2 min | 54 s a write, 112 s a read after the sleep |
| macro, pattern 1, typical | 3.3 min | | 16 writes in 16.1 min, sleep in 2.1 min, 1.8 us of the reads after 3.5 min | 60 s a write |
| macro, pattern 1, slow | 3.4 min | | 16 writes in 19.5 min, sleep in 2.5 min | 73 s a write |
| extracted array, slow | 6.5 min (codes 0 to 3) | 2.6 min | 9.8 us of 16 us after 16.5 min | 101 s a cycle |
| extracted array, typical | 4.8 min | 1.7 min | 13.3 us after 19.7 min | 89 s a cycle |

At these rates a pattern-0 run takes about 40 minutes, a pattern-1 run 50 to 65 minutes (its 16 reads after the sleep alone about 30 minutes, because the bitlines of settled held ones fall slowly through the sense trip) and an extracted-array run about 40 minutes, so the ten whole-macro runs and five extracted-array runs come to about 670 core-minutes, and the whole CI to roughly 900, over 110 minutes on 8 cores before any gap. A cycle cost 62 s to 73 s of one core here against the 50 s to 55 s recorded for the CI run of a55c32a: the options comparison of this stop measured about 37 ms of device loading an iteration, against 28 ms to 32 ms then. trtol 10 took 17 % to 20 % of the iterations off, and the host-sleep bench went from 24 minutes to 13 minutes (typical, on a machine shared with the CI run), but neither closes the gap.

The whole CI of commit 4c035f8 then ran to its end in a clean clone, on the same 8 cores after a restart of the machine, with the macro's configuration at one run a core and the array's at three runs, and took 70 minutes. Its runs add up to 652 minutes of elapsed time (tools/run_times.py), more than 8 cores give in the 68 minutes from the first run to the last, because up to eleven runs shared the cores while the whole-macro and extracted-array runs were under way, so the elapsed sum overstates the core time. The whole-macro runs took 24.6 to 43.1 minutes each and the extracted-array runs 16.6 to 29.0 minutes. The macro's configuration ended SIGNOFF FAIL, because two runs stopped with a timestep too small (Trapezoidal ringing stopped two runs, below) and the read-0 spread at fast_n_slow_p missed its row (Read-0 spread at fast_n_slow_p at its limit, below), and the array's configuration ended SIGNOFF PASS.

Not fixed. The wall time is within 75 minutes, but the runs' elapsed time is above 540 core-minutes and every whole-macro run is above the 30 minutes allowed to one run. The cost is the kit's PSP evaluation of every device at every Newton iteration (ngspice evaluates every OSDI instance in each iteration, with no bypass of idle devices) times the iterations that the switching bursts of each cycle need, and a read cycle costs about twice a write cycle. The operating point of each whole-macro deck adds about a minute, because ngspice clears the row of every node with an initial condition in every iteration (doc/simulation_options.md, Fixed cost of a whole-macro deck). The next cuts are at those causes: a trimmed delay line that resets all its stages at once instead of one after the other (about 60 of the 390 accepted points of a read cycle at trtol 10, typical), fewer constrained nodes in the operating points, and a search that reuses one sense-path netlist for its codes. The row ci_budget stays open.

## Trapezoidal ringing stopped two runs

The CI run of commit 4c035f8 voided the macro bench at typical, pattern 1, whose reads after the sleep stopped with a timestep too small 26 ns into the read of word 5, and mismatch sample 20 of the trim bench at slow, whose search stopped at the last clock fall of its read at code 0. Both stops repeated alone. In the saved nodes of the reads deck the master latch nodes of the columns that read 1 alternated up and down by up to 20 mV at every step while their bitlines fell smoothly, the ringing of the undamped trapezoidal rule on nodes whose time constants are far below the step. The active benches now run with xmu 0.45, which damps it, both decks ran through, and a `signoff sim` of the trim bench at slow with its 20 samples gave a figure for every sample (worst 275.0 mV, codes 2 to 4). Against the reference it moved read access by at most 0.7 % and the margins by at most 2.6 mV (doc/simulation_options.md, Damped trapezoidal rule).

## Read-0 spread at fast_n_slow_p at its limit

In the CI run of commit 4c035f8 the read-spread bench at fast_n_slow_p gave a read-0 margin of 91.7 mV, mean minus three sigma over its 30 copies, below the row's 100 mV. The mean was 375.3 mV and the sigma 94.6 mV, set by one copy whose fresh 0 stood 2.7 mV on the wrong side of its DC sense trip at SAE, although its latch still captured 0. The same deck run alone gave 102.1 mV with the reference options (gear, reltol 1e-4, 1 ns maximum step), 100.6 mV with the options before trtol 10 and 99.8 mV with trtol 10 and xmu 0.45, and a worst copy of 9.5 mV, 7.8 mV and 6.9 mV, the same copy as the worst of the 200-copy record (doc/read_spread.md). The 245.4 mV recorded earlier from the CI run of commit dd6bd59 was not reproduced, and that commit is not in the project's history, so what differed was not traced. The fresh 0 of the first-cut cell sits close to the sense trip at fast_n_slow_p, 0 C, where the word line's rise lifts it (Word-line coupling lifted a fresh 0 in the extracted cell at fast_n_slow_p), so the row sits within about 2 mV of its limit, closer than the options are held to (doc/simulation_options.md), and the options decide on which side. Not fixed at its cause, which belongs to the cell that keeps its data. In the CI run of commit faab2b5 (xmu 0.45) the row gave 99.8 mV and was again not met. At gear with reltol 2e-3 and trtol 10 (next section) a `signoff sim` of the bench at fast_n_slow_p gave 111.8 mV, and the reference options 102.1 mV, so the row is met at both, with 2.1 mV to spare at the reference, and it has left signoff/pending. The worst copy's fresh 0 still sits within a few millivolts of its trip.

## A read stopped at a delay-line edge under the damped trapezoidal rule

The clean-clone CI run of commit faab2b5 (trtol 10, xmu 0.45; beside a copy of the shared folder, empty HOME, 8 cores) took 72.7 minutes (4,362 s), and its CPU time, measured by /usr/bin/time around `bash .ci/run`, was 32,112 s of user and 99 s of system time, 536.9 core-minutes. Its runs added up to 681.1 elapsed minutes (tools/run_times.py), the whole-macro runs up to 46.2 minutes and the extracted-array runs up to 30.2. The array's configuration ended SIGNOFF PASS. The macro's ended SIGNOFF FAIL: the reads after the sleep at slow, pattern 1, stopped with a timestep too small at 8.345 us, 42 ns into the read of word 8, naming CLK, which voided bit_errors and read_access, and read0_spread gave 99.8 mV at fast_n_slow_p. Every other row was met, trim_mismatch with 20 figures (worst 275.0 mV).

The stopped deck, rerun alone with every node saved, stopped at the same instant, after one accepted step of 2.34 ns that carried the first multiplexer stage of the trimmed delay line through its edge. Nothing rang there. The next time point failed at every step size down to 2.5e-20 s, about 100 Newton iterations at each, and gear at reltol 2e-3 and trtol 20 stopped the same way on the same stage at fast_n_slow_p. In ngspice's public source the OSDI glue restarts a failed Newton solve from its last iterate rather than from the last accepted point, so a failure after a step that spans a switching burst is not recovered, and the looser the step control, the more such steps (doc/simulation_options.md, Gear at reltol 2e-3). Fix: the active benches run at gear, reltol 2e-3, trtol 10, whose steps across a burst match those of the settings that never stopped, for 16 % more iterations than xmu 0.45 on the comparison's deck. The stopped reads deck and the typical reads deck that stopped in the CI run of 4c035f8 ran through at these options with 0 bit errors. Whether no run stops at any corner or sample is shown only by a whole CI run.

## Failed operating point of the sense path at slow_n_fast_p

In the clean-clone CI run of commit 13af496, the first at gear, reltol 2e-3 and trtol 10, the trim bench at slow_n_fast_p gave a read-bitline margin of -483.2 mV with two latch errors at 1.08 V and 0 C: the read bitline of the settled held 1 stayed at 1.076 V while RWL was open. The operating point of both corner reads (codes 2 and 3) had failed: direct Newton, gmin stepping (a singular matrix at an inner node of the row driver's level shifter) and source stepping, after which ngspice ran its transient operating point, which does not hold the deck's initial conditions, and the held 1 started at 0.37 V with its qb at 0.24 V. The same deck at the trapezoidal set's reltol of 1e-3 converged after gmin stepping. The bench took the figure as a margin, because nothing checked the start.

Fix: each read of the trim bench first takes the operating point of the sense path with its bitcells taken out and passes it on as nodesets, as the macro bench does for its periphery, and a deck with initial conditions now fails when ngspice falls back to its transient operating point, so that a start from other states than the stored ones is an error rather than a figure. The read-spread bench, which builds its decks on the same sense path, gets the check but not the guess. The bench at slow_n_fast_p then gave code 2, a margin of 481.1 mV after trim and 479.9 mV at code 3 and no latch error, and at typical 480.0 mV, as in the CI run (`signoff sim`, schematic).

## Model bench sweep ended just below VDD

In the same CI run the model bench at slow_n_fast_p failed: its DC sweep of the read stack current ran from the sense trip to half a step past VDD, with start and step rounded to six digits, and at that corner its point next to VDD came out at 1.0799998 V, so the measure at 1.08 V fell outside the sweep. The sweep now runs one and a half steps past VDD. The bench at slow_n_fast_p then gave 3.45 % read-access error (`signoff sim`, schematic).

## Reads after sleep stopped at gear, reltol 3e-3

The CI run of commit b8fb6f9 passed, but it took 76.4 minutes and 568.8 core-minutes, its whole-macro runs up to 46.9 minutes and its extracted-array runs up to 31.5 (README, Run time). The options comparison had left gear at reltol 3e-3 and trtol 10 within its limits on one write and one read, with about a fifth fewer iterations than reltol 2e-3. On the first three reads after the sleep at slow, pattern 1 (that run's deck cut to 3.1 us, schematic), it stopped with a timestep too small at 2.345 us, at the last multiplexer stage of the trimmed delay line, where reltol 2e-3 ran through. So the options stay as they are.

The same deck showed where a read cycle spends its time: about 470 accepted points, of which about 110 fell between 815 ns and 900 ns, while the trimmed delay line reset one long-channel unit after the other for about 70 ns after the detector fell. Tried: a buffered copy of the detector output reset the first inverter of every unit but the first at once, through a reset pMOS and a short series nMOS in wk_se_delay. On the deck, a read cycle took 419 to 432 points and the deck 7,235 Newton iterations instead of 7,943. `signoff sim` at fast_n_slow_p and slow (schematic) gave trim codes 1 and 2, margins after trim of 395.5 mV and 471.9 mV and trim steps of 8.22 ns and 10.1 ns, against 396.4 mV, 472.6 mV, 8.03 ns and 9.8 ns in the CI run of b8fb6f9, and the model bench at slow 2.97 % read-access error.

The read-0 spread at fast_n_slow_p moved with changes that do not touch the path of code 1 at that corner. `signoff sim` of the bench gave 106.7 mV with the delay line of b8fb6f9 and the periphery's operating point passed to the drive deck as nodesets, 104.2 mV with the parallel reset as well, and 100.4 mV with its series devices twice as wide, against 111.8 mV in the CI run of b8fb6f9 and 102.1 mV at the reference options. The row's figure therefore carries about 10 mV of numerical spread, as much as its distance from the limit (Read-0 spread at fast_n_slow_p at its limit).

The clean-clone CI run of commit b002f59, which carried the parallel reset and the nodesets, ended SIGNOFF FAIL for the macro's configuration: the power-up bench at typical stopped with a timestep too small at 1.694 us, while VDD ramped up through about 0.83 V, so its three rows had no value at typical. Every other row was met, read0_spread at fast_n_slow_p with 104.2 mV, and the array's configuration ended SIGNOFF PASS. It took 77.1 minutes (4,628 s) and 562.9 core-minutes of CPU time, against 76.4 minutes and 568.8 core-minutes for b8fb6f9, with whole-macro runs up to 48.6 minutes and extracted-array runs up to 32.9, so the saving of points in each read did not show in the whole run beyond the spread between runs, and read access at slow grew from 62.35 ns to 63.31 ns. Not taken: the delay line and the read-spread bench stay as they are at b8fb6f9.
