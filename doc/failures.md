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

In the retention bench at the fast corner and 70 C, every one of the 10 mismatch samples lost cells at the first step (0.6 V held for 1 s). The cells that held 1 against a write bitline at 0 V ended with both nodes within 3 mV of ground. The same bench without mismatch had passed down to 0.55 V. At 70 C the body-effected header cannot hold the 1 node against the leakage of the access device and of the off stack, and the cell falls into the state with both nodes low, which the DLS inverters also hold. Not fixed yet. The row stays open with its figure.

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

## Power-up from a settled start stopped the solver

The power-up bench first started from the operating point with every supply at 0 V. At slow_n_fast_p it stopped with a timestep too small on the EN pin as VDD passed 0.85 V, where every node of the macro leaves 0 V at once from a state that no device holds. The bench now starts with `uic`, every node at 0 V as on a real power-up, and its supplies rise as staircases of 10 ns points, and it runs through at typical and slow_n_fast_p.

## Trip ramp too narrow for one mismatch sample

In the recorded CI run, mismatch sample 20 of the slow die gave no trim figure. The sense inverter of its column 0 trips above 0.65 VDD at 1.08 V, 0 C (its output had fallen only to 0.61 V when the forced read bitline reached 0.70 V at the end of the ramp), so the trip measure found no crossing and the run was void. The other 19 samples and the five corners trip inside the ramp. Not fixed yet: the ramp has to cover a wider range, and to stay slow against the sense inverter it needs a longer high phase of CLK, during which the output latch stays closed.

## Extracted cell not written 0 at fast_n_slow_p

In the extracted-array pattern at fast_n_slow_p, no trim code passed the search at 27 C and 1.2 V, and every one of the 16 reads returned all ones. In the search's read of a cell just written 0, the read bitline fell from 1.2 V to 0.04 V within 60 ns, as for a held 1, so the write of 0 had not flipped the extracted cell. The schematic cell writes and reads correctly at the same corner in every macro run. The corner pairs slow pMOS access devices, which pass a weak 0, with fast DLS devices, and the extracted cell adds about 3 fF of wiring on each storage node and has smaller shared p+ drains than the schematic assumes. Not fixed yet: the write at fast_n_slow_p has to be checked on the extracted cell alone, and the access devices or the write time sized for it.
