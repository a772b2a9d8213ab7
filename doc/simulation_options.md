# Simulation options

The active benches (macro, trim, array pattern, power and the limit benches) run at one set of options, with no shunt conductance and no repeat at another tolerance:

```
.option klu method=gear reltol=2e-3 abstol=1e-12 chgtol=1e-16 trtol=10
.tran 1n STOP 0 20n
```

gear at reltol 2e-3 and trtol 10 was chosen in Gear at reltol 2e-3, below, after the trapezoidal rule at trtol 10, damped or not, stopped a run in each of two complete CI runs. abstol, chgtol and the 20 ns cap come from the runs at the trapezoidal rule and the default trtol of 7 that the document describes up to Cheaper option sets.

Leakage-speed runs (the sleep of the macro bench and the settled-level run of the trim bench) use `method=gear reltol=1e-3 abstol=1e-16` with a maximum step of 200 ms and 1 s, and the standby and retention decks keep their own leakage tolerances.

## Cause of the timestep-too-small stops

Three settings together stopped runs near the rising edge of SAE and at the flip of an output latch. Each stop began with one accepted step that spanned a regenerative event, a latch or a chain of gates switching after a slow ramp, and the run could not recover from the state at its end.

The first is the charge tolerance of the truncation-error control. ngspice bounds the local error of each charge by the larger of reltol times the charge and chgtol, 1e-14 C by default. A minimum-size node of this macro swings 1 fF to 5 fF by about 1.2 V, 1e-15 C to 6e-15 C, so the default is larger than the whole swing and the step control cannot see such a node switch. Steps then grow towards the maximum step while a slow node ramps, and one step can span a whole switching cascade. In a stopped run at the typical corner, one accepted step of 4.4 ns, 331 ns to 335 ns after a read began, took the last stage of the trimmed delay, SAEB, SAE and both output latches through their transitions. chgtol at 1e-16 C, a tenth of the smallest swing, lets every switching node limit the step. At 3e-16 C the whole macro stopped in the reads after sleep (see Whole macro).

The second is the absolute current tolerance of the Newton iteration. The first cut ran at abstol 1e-14 A. Once a step fails and is cut, each capacitance adds C/h to its node, so at a step of 1e-19 s a 20 fF node carries 2e5 S, and rounding of the node voltage alone (about 1e-16 V) gives 2e-11 A of current noise, far above 1e-14 A. The test can then never be met, every cut makes it worse, and ngspice stops with a timestep too small. Every such stop named the CLK pin as the node in trouble, although CLK was static at the time. abstol at the ngspice default of 1e-12 A removes that spiral. The smallest currents that an active bench measures are the subthreshold discharge of a read-0 bitline, nanoamperes, which 1e-12 A still resolves.

The third is the maximum step. The trip ramp of the trim bench (a read bitline forced from 0.40 VDD to 0.65 VDD over 2 us) stopped at fast_n_slow_p, 0 C, 1.08 V even with the two changes above: the steps doubled from 2 ns to 91 ns while the sense inverter's output fell slowly, and the last of them carried it from 0.86 V to 0.56 V, into the flip of the output latch. A maximum step of 20 ns keeps such a ramp sampled finely enough for the error estimate to see it turn. The trim bench has since replaced that ramp with a DC sweep of the sense inverters, because the inverter's output lagged the ramp by about 0.1 V at slow, 0 C (doc/failures.md), but the supply staircase of the power-up bench and the slowly falling bitlines of settled held ones still ask for the same cap. trtol at 1 or 2 instead of its default of 7 cured the same deck at about twice the points of the sense path, and the smaller maximum step at a tenth more.

No change alone was enough. With abstol 1e-12 and the default chgtol, the sense path stopped at both corners below. With chgtol 1e-16 and abstol 1e-14, it went through the reads but the trip ramp stopped. Every input pin also carries 20 fF of routed wire, as a real pin does, but that did not remove the stop on its own.

## Sense path

Sense path of the trim bench at trim code 3: a read of a settled held 1, a write of 0 and a read of that fresh 0. The read-0 margin is taken against a fixed trip of 0.55 VDD for this comparison, so it differs from the bench's own figure. Schematic simulations, run side by side with other work on the same machine, so the seconds are only a guide.

| Options, maximum step | typical, 27 C, 1.2 V: points | SAE delay (ns) | read-0 margin (mV) | fast_n_slow_p, 0 C, 1.08 V: points | SAE delay (ns) | read-0 margin (mV) |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4, abstol 1e-14, 1 ns (reference) | 3,992 | 35.35, 35.33 | 421.7 | 3,955 | 48.87, 48.76 | 228.9 |
| trap, reltol 1e-3, abstol 1e-12, chgtol 1e-16, 20 ns (chosen) | 1,158 | 35.49, 35.36 | 421.6 | 1,198 | 49.10, 48.97 | 227.3 |
| trap, reltol 1e-3, abstol 1e-12, chgtol 1e-16, 100 ns | 1,056 | 35.29, 35.27 | 422.7 | 1,111 | 48.93, 48.75 | 231.9 |
| trap, reltol 1e-3, abstol 1e-12, chgtol 1e-16, trtol 2, 100 ns | 2,053 | 35.40, 35.38 | 420.1 | 2,153 | 48.86, 48.81 | 223.6 |
| trap, reltol 1e-3, abstol 1e-12, chgtol 1e-16, trtol 1, 100 ns | 2,727 | 35.41, 35.39 | 420.4 | 2,849 | 48.87, 48.82 | 224.3 |
| trap, reltol 1e-3, abstol 1e-14, chgtol 1e-16, 100 ns | 1,063 | 35.26, 35.18 | 420.0 | 1,110 | 48.99, 48.91 | 230.8 |
| trap, reltol 1e-3, abstol 1e-12, chgtol 1e-15, 100 ns | 636 | 35.52, 35.40 | 422.9 | 652 | 48.98, 48.46 | 234.1 |
| trap, reltol 1e-3, abstol 1e-12, default chgtol, 100 ns | stopped | | | stopped | | |

The chosen options keep the SAE delay within 0.5 % and the read-0 margin within 2 mV of the reference, with under a third of its points. On the previous sense path (16 sense cells, first-cut wire estimates) gear at reltol 1e-3 with chgtol 1e-16 moved the read-0 margin by 17 mV at fast_n_slow_p against 3.4 mV for trap, because gear damps the slow discharge of a read-0 bitline, so trap was kept. chgtol 1e-15 is cheaper and passed here, but it sits at the swing of the smallest nodes, the blind spot described above.

## Whole macro

A whole-macro deck spends nearly all of its time evaluating the PSP models of its 3,900 devices. A 4-cycle deck of the macro bench (writes to addresses 0 and 1, then reads of both, every write flipping every cell, trim code 1) at the typical corner and chgtol 1e-16 took 1,422 accepted and 472 rejected time points and 6,925 Newton iterations, and matrix loading took 195 s of its 210 s transient, about 28 ms an iteration with other simulations on the machine. A write cycle took about 240 accepted points and a read about 470.

The points sit in bursts at the switching events, at 30 ps to 200 ps a step. The largest second difference among the saved node voltages of a deck that saved every node names what limits the step in each burst:

| Window after the cycle starts | Points, write | Points, read | Nodes that switch |
|---|---|---|---|
| 0 ns to 20 ns | 12 to 31 | 26 to 28 | input gating, decoder and write drivers after the address and data change |
| 300 ns to 312 ns (CLK rises) | 66 to 67 | 81 to 82 | control gates, the level shifters of the selected and replica row drivers |
| 312 ns to 350 ns | 10 to 11 | 127 to 132 | replica row, detector, trimmed delay, SAE and the 16 output latches |
| 800 ns to 812 ns (CLK falls) | 71 | 65 to 66 | control gates, precharge, row drivers closing |
| 812 ns to 860 ns | 16 | 105 | reset of the trimmed delay line, one long-channel stage after the other |
| the rest of the cycle | 54 to 57 | 53 to 64 | none, held at the maximum step |

Most rejected points are truncation-error rejections after the step has doubled. Only 25 of the 1,420 steps between accepted points were less than a fifth of the step before, as the eightfold cut after a Newton iteration that did not converge leaves them.

The tables give the same deck at both corners against a reference at gear, reltol 1e-4, abstol 1e-12, chgtol 1e-16 and a 1 ns maximum step. Every run is a schematic simulation with abstol 1e-12, and the iterations count both accepted and rejected points. Read access is the slowest clock-to-Q of the bits that change. The SAE delay runs from the CLK edge to SAE at VDD/2 in each read. The read-0 margin is the lowest read bitline of the eight columns that hold 0, taken at SAE against a fixed trip of 0.55 VDD, as in the sense-path table. The read-1 bitlines were fully discharged at SAE in every run, so the read-1 margin was the whole trip voltage (660 mV at typical, 594 mV at fast_n_slow_p) and does not tell the options apart. Seconds are those of a machine shared with up to three other simulations, so the iterations are the better measure of cost.

Typical, 27 C, 1.2 V:

| Options, maximum step | Accepted points (rejected) | Newton iterations | Transient (s) | Read access (ns) | SAE delay (ns) | Read-0 margin (mV) |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4, chgtol 1e-16, 1 ns (reference) | 8,836 (2,124) | 30,662 | 968 | 28.31 | 23.83, 23.83 | 471.4, 471.5 |
| trap, reltol 1e-3, chgtol 1e-16, 20 ns (chosen) | 1,422 (472) | 6,925 | 210 | 28.29 | 23.83, 23.78 | 470.9, 471.4 |
| trap, reltol 1e-3, chgtol 1e-16, 100 ns | 1,293 (474) | 6,672 | 216 | 28.36 | 23.87, 23.80 | 469.4, 470.5 |
| trap, reltol 1e-3, chgtol 1e-16, vntol 1e-4, 100 ns | 1,299 (471) | 6,261 | 211 | 28.28 | 23.81, 23.72 | 469.5, 470.4 |
| trap, reltol 1e-3, chgtol 1e-16, trtol 14, 100 ns | 845 (259) | 4,662 | 153 | 28.94 | 24.28, 23.95 | 468.9, 470.5 |
| trap, reltol 1e-3, chgtol 3e-16, 20 ns | 1,169 (351) | 5,871 | 194 | 28.32 | 23.81, 23.88 | 471.1, 470.9 |
| trap, reltol 1e-3, chgtol 3e-16, 100 ns | 1,021 (358) | 5,467 | 174 | 28.32 | 23.77, 23.83 | 470.4, 471.2 |
| trap, reltol 1e-3, chgtol 5e-16, 100 ns | 909 (343) | 5,183 | 170 | 28.41 | 23.94, 23.70 | 470.7, 472.2 |
| trap, reltol 1e-3, chgtol 1e-15, 100 ns | 764 (248) | 4,515 | 142 | 28.64 | 24.15, 24.01 | 470.1, 470.8 |
| gear, reltol 1e-3, chgtol 1e-16, 100 ns | stopped by hand at 3.33 us | | | | | |

The gear run at reltol 1e-3 had taken 1,436 accepted points in its first three cycles, 1.7 times as many as trap with the same tolerances, when it was stopped.

Fast_n_slow_p, 0 C, 1.08 V:

| Options, maximum step | Accepted points (rejected) | Newton iterations | Transient (s) | Read access (ns) | SAE delay (ns) | Read-0 margin (mV) |
|---|---|---|---|---|---|---|
| gear, reltol 1e-4, chgtol 1e-16, 1 ns (reference) | 8,926 (2,158) | 31,278 | 1,016 | 39.37 | 32.23, 32.23 | 353.7, 353.8 |
| trap, reltol 1e-3, chgtol 1e-16, 20 ns (chosen) | 1,473 (498) | 7,209 | 227 | 39.16 | 32.10, 32.09 | 354.2, 354.2 |
| trap, reltol 1e-3, chgtol 3e-16, 20 ns | 1,174 (391) | 6,134 | 231 | 39.41 | 32.43, 32.28 | 352.0, 352.9 |
| trap, reltol 1e-3, chgtol 3e-16, 100 ns | 1,051 (402) | 5,842 | 181 | 39.28 | 32.49, 32.21 | 353.4, 354.8 |
| trap, reltol 1e-3, chgtol 1e-15, 100 ns | 779 (250) | 4,764 | 170 | 39.61 | 32.71, 32.45 | 351.6, 353.4 |

No run of the 4-cycle deck stopped with a timestep too small, and every run that finished read back every bit with no row-select error. trtol 14 moved the read access by 2.2 % at typical, beyond the 2 % allowed. vntol saved 6 % of the iterations and no points, and xmu 0.49 (chgtol 3e-16, 20 ns, typical) changed nothing (5,879 iterations). The 100 ns maximum step saves about 7 % of the iterations, but the supply staircase of the power-up bench needs 20 ns, and one cap is kept for every active deck.

chgtol 3e-16 C held the read access within 0.1 %, the SAE delay within 0.7 % and the read-0 margin within 2 mV of the reference at both corners on this deck, with 15 % fewer iterations. It then stopped the full macro bench at fast_n_slow_p, pattern 1, in the first read after the sleep: timestep too small at 321.13 ns of the reads deck (21 ns after CLK rose), with ngspice naming the CLK pin. With a held 1 that has settled through the sleep, the read bitlines of the eight columns that hold 1 fall slowly through the sense trip (0.33 V to 0.27 V over the last accepted step), and the steps grew from 0.34 ns to 1.11 ns while the sense outputs (so) started to rise. The last step carried them from 0.1 V to 0.53 V, and the next one never converged. The same deck at chgtol 1e-16 took steps of 0.8 ns to 1.0 ns across the same edge and ran through, and so did chgtol 3e-16 with 2 fF of wire added on each so node, which was a check of the cause and is not in the netlist. The 4-cycle deck reads freshly written cells, whose bitlines fall fast, so it cannot qualify a tolerance alone, and a candidate must also run the reads after sleep at fast_n_slow_p. chgtol stays at 1e-16 C. chgtol 1e-15 C, which needs about a fifth fewer iterations again on the 4-cycle deck, then ran the same macro bench through with 0 bit errors. Its reads deck, run side by side with a copy at 1e-16 C on the same machine, took 28,998 iterations and 4,552 accepted points against 41,146 and 7,837, 1,445 s against 1,994 s, and read access of 39.97 ns against 39.40 ns (1.5 %). It is the next candidate, but it has not yet run every bench at every corner and sample, and a run that stops voids its row, so the benches keep 1e-16 C.

At the chosen options a write cycle takes about 240 accepted points and a read about 470, and a cycle of the 4-cycle deck costs 1,730 Newton iterations on average at typical and 1,800 at fast_n_slow_p. At 28 ms to 32 ms an iteration that is about 50 s to 55 s of one core a cycle. The kit's PSP evaluation sets that cost, so even the 15 % of chgtol 3e-16 would leave the 320 whole-macro cycles of the macro bench (five corners, two patterns of 32 cycles) near 240 core-minutes.

The full macro bench at fast_n_slow_p, pattern 1, with the chosen options (`signoff sim signoff/wenkeep.toml macro --corner fast_n_slow_p --samples 0 --at pattern=1`, schematic) gave 0 bit errors and 39.39 ns read access at trim code 1 in 35.3 minutes on a machine shared with several other simulations: 87 s for the search, 11.3 minutes for the 16 writes, under a minute for the sleep and its operating points and 21.5 minutes for the 16 reads. The same run at chgtol 3e-16 stopped as described above after 15.0 minutes.

## Cost of the other parts of a run

The trim search at 27 C and 1.2 V, which every macro and host-sleep run repeats for itself, took 86 s at the typical corner (chgtol 3e-16, 100 ns maximum step): 0.3 s for the settled level of a held 1, 18 s for the sense trip and 32 s and 35 s for the reads at codes 0 and 1 (1,068 and 1,106 time points of the sense path), giving code 2. With chgtol 3e-16 at a 100 ns maximum step the latch of the first read at code 0 captured 0 although the read bitline was at 0.407 V at SAE (18.0 ns after CLK), so code 0 failed. With the chosen options, in the host-sleep run at typical, the same read captured 1 (0.406 V at 18.1 ns), code 0 passed and the search took 71 s. The reference options (gear, reltol 1e-4, abstol 1e-12, chgtol 1e-16, 1 ns maximum step, typical, first read only) also captured 1, with the bitline at 0.406 V at SAE (18.2 ns), so chgtol 3e-16 at 100 ns got this read wrong. The search's decision at code 0 turns on a race between the sense output and SAE that the tolerances move. The operating point of the periphery takes 5 s to 8 s, and reading and expanding the whole-macro netlist about 15 s for each deck.

In the host-sleep bench the glitch deck's cost follows the number of distinct edge instants, not its length. With 6 toggles on each of the 25 glitching pins between 200 ns and 1 us at chgtol 3e-16 and a 100 ns maximum step (typical), a 10 ns grid took 1,306 time points and 3,447 iterations, and a 40 ns grid, on which about seven pins switch at each instant, took 462 points and 1,248 iterations. Both left every word line closed and every cell holding its word. The float deck took 45 points, and its supply current averaged 0.025 nA at typical. The whole bench at typical with the chosen options (`signoff sim signoff/wenkeep.toml host_sleep --corner typical --samples 0`, schematic) gave 0 bit errors, 0.02493 nA floating and 28.37 ns read access at trim code 1, in 24.0 minutes on a machine shared with several other simulations: 71 s for the search, 77 s for the glitch deck, 40 s for the float deck and 20.8 minutes for the 16 reads, which are most of the bench's cost.

## chgtol 1e-15 C through whole CI runs

chgtol 1e-15 C was put into every active bench for two clean-clone CI runs, because the CI run of f133bf4 had not finished within CI's 120 minutes. In the run of 2857e2c two of the ten whole-macro runs stopped with a timestep too small, both with ngspice naming the CLK pin: slow_n_fast_p, pattern 0, at 18.332 us (32 ns after CLK rose for a read) and typical, pattern 1, at 12.317 us of the reads after sleep (17 ns after CLK rose). Both fall where SAE rises and the sense outputs resolve, the blind spot described above. The other eight runs gave 0 bit errors.

The sense inverter's output carried only its own drains and the latch's input gates, so 2 fF of wire was put on every sense output, as a routed column has. With it the two stopped decks (the same decks from the CI run, cells changed only by the wire) went past the instants of their stops and ran to their ends. In the CI run of 3111e54, with the wire, two other whole-macro runs stopped in the reads after sleep: slow_n_fast_p, pattern 1, at 5.812 us (12 ns after CLK rose) and slow, pattern 1, at 8.346 us (46 ns after CLK rose), again naming CLK. The wire moved the stops and did not remove them, so chgtol 1e-15 C cannot serve the whole macro, and the benches and the sense cell are back as they were at f133bf4.

The saving would have been large. A 2-cycle deck of the reads after sleep at typical (the first two reads of the macro bench's reads deck, every node saved, schematic, without the wire), run side by side at both values on an otherwise idle machine, took 3,494 Newton iterations and 591 accepted points (179 rejected) at 1e-15 C against 5,017 and 976 (354 rejected) at 1e-16 C, 137 s against 203 s of transient. The operating point before the transient took about 60 s in both, almost all of it the first evaluation of the 3,900 PSP instances. The trim bench at typical gave trim code 2 at both values and a margin after trim of 478.5 mV against 477.9 mV.

## Cheaper option sets

Each set below ran one write of the checkerboard into word 0 over its inverse and the read of that word, on the whole macro at trim code 3 (schematic), and the whole trim bench, at slow and at fast_n_slow_p, both 1.08 V and 0 C. The reference is gear, reltol 1e-4, abstol 1e-12, chgtol 1e-16 and a 1 ns maximum step. A set holds when read access is within 2 % of the reference, every margin within 10 mV and no run stops. Read-0 margin of the whole macro is the lowest read bitline of the columns that read 0, taken at SAE against a fixed trip of 0.55 VDD. The runs were made side by side on 8 cores (`tools/compare_options.py`, one call a corner, set and part, from the corner's header of a `signoff sim` of the trim bench), so iterations are the measure of cost and seconds only a guide. Every set other than the reference keeps abstol 1e-12, chgtol 1e-16 and the 20 ns cap unless the table says otherwise.

Whole macro, one write and one read:

| Set | slow: access (ns) | read-0 margin (mV) | iterations (accepted, rejected) | fast_n_slow_p: access (ns) | read-0 margin (mV) | iterations (accepted, rejected) |
|---|---|---|---|---|---|---|
| reference | 70.30 | 435.2 | 16,271 (4,567, 1,170) | 53.27 | 228.9 | 15,830 (4,503, 1,105) |
| trap, reltol 1e-3 (as before) | 69.96 (-0.5 %) | 435.5 | 3,738 (747, 264) | 53.11 (-0.3 %) | 229.5 | 3,664 (731, 273) |
| reltol 2e-3 | 71.94 (+2.3 %) | 433.7 | 2,529 (491, 128) | 55.30 (+3.8 %) | 214.4 | 2,504 (490, 121) |
| reltol 2e-3, vntol 1e-5 | 70.24 (-0.1 %) | 434.8 | 2,482 (495, 132) | 55.08 (+3.4 %) | 216.0 | 2,389 (485, 117) |
| trtol 10 (chosen first) | 71.28 (+1.4 %) | 434.1 | 3,093 (616, 188) | 52.77 (-0.9 %) | 232.0 | 2,944 (602, 166) |
| reltol 2e-3, trtol 10 | 73.75 (+4.9 %) | 431.8 | 2,407 (415, 88) | 53.21 (-0.1 %) | 230.0 | 2,187 (403, 82) |
| trtol 10, 100 ns cap | 70.71 (+0.6 %) | 435.0 | 2,955 (550, 186) | 53.91 (+1.2 %) | 227.6 | 2,873 (545, 169) |
| trtol 10, xmu 0.45 (chosen after the CI run) | 70.25 (-0.1 %) | 434.9 | 3,193 (620, 203) | 52.92 (-0.7 %) | 229.8 | 3,044 (603, 180) |
| trtol 10, xmu 0.4 | 69.72 (-0.8 %) | 435.2 | 3,116 (610, 188) | 52.00 (-2.4 %) | 234.9 | 3,035 (593, 184) |
| gear, reltol 1e-3 | 70.32 (+0.0 %) | 436.5 | 6,104 (1,246, 505) | 53.27 (+0.0 %) | 232.9 | 5,824 (1,191, 474) |
| gear, reltol 1e-3, trtol 10 | 70.25 (-0.1 %) | 436.7 | 5,324 (1,059, 424) | 53.16 (-0.2 %) | 233.8 | 5,084 (1,017, 398) |
| gear, reltol 2e-3 | 70.22 (-0.1 %) | 436.8 | 4,430 (886, 350) | 53.10 (-0.3 %) | 234.9 | 4,271 (860, 326) |
| gear, reltol 2e-3, trtol 10 (chosen after the second CI run) | 70.04 (-0.4 %) | 437.1 | 3,694 (723, 280) | 53.01 (-0.5 %) | 235.6 | 3,546 (705, 255) |
| gear, reltol 2e-3, trtol 20 | 70.17 (-0.2 %) | 436.4 | 2,534 (460, 128) | stopped at 1.344 us | | |
| gear, reltol 3e-3, trtol 10 | 70.32 (+0.0 %) | 436.6 | 2,915 (562, 171) | 53.25 (-0.0 %) | 233.8 | 2,824 (560, 163) |

Trim bench, code found at 27 C and 1.2 V, and margins at the corner (mV):

| Set | slow: code | after trim | at code 3 | read 1 | fast_n_slow_p: code | after trim | at code 3 | read 1 |
|---|---|---|---|---|---|---|---|---|
| reference | 2 | 470.6 | 459.1 | 477.3 | 1 | 391.6 | 281.9 | 538.6 |
| trap, reltol 1e-3 (as before) | 2 | 470.4 | 459.5 | 477.2 | 1 | 390.6 | 283.6 | 538.5 |
| reltol 2e-3 | 2 | 470.1 | 457.2 | 483.2 | 1 | 387.3 | 275.5 | 538.8 |
| reltol 2e-3, vntol 1e-5 | 2 | 468.8 | 458.3 | 489.1 | stopped | | | |
| trtol 10 (chosen first) | 2 | 470.4 | 459.2 | 476.5 | 1 | 388.2 | 277.1 | 538.6 |
| reltol 2e-3, trtol 10 | 2 | 470.3 | 455.7 | 486.6 | 1 | 386.7 | 270.0 | 539.0 |
| trtol 10, 100 ns cap | 2 | 471.0 | 460.5 | 477.6 | 1 | 385.4 | 285.6 | 538.5 |
| trtol 10, xmu 0.45 | 2 | 470.4 | 459.2 | 476.6 | 1 | 392.6 | 284.5 | 538.4 |
| gear, reltol 2e-3, trtol 10 | 2 | 472.8 | 461.9 | 476.5 | 1 | 396.4 | 289.8 | 538.6 |
| gear, reltol 3e-3, trtol 10 | 2 | 472.1 | 461.2 | 478.7 | 1 | 395.9 | 290.2 | 538.7 |

reltol 2e-3 saves about a third of the iterations but moves read access by 2.3 % and 3.8 %, because SAE comes 1.8 ns to 2.1 ns later, and with vntol 1e-5 the trim bench stopped at fast_n_slow_p with a timestep too small in its read at code 3. reltol 2e-3 with trtol 10 held at fast_n_slow_p and missed by 4.9 % at slow. trtol 10 alone held at both corners with 17 % to 20 % fewer iterations than the options before it, so the active benches run at trtol 10. The 100 ns cap took another 3 % to 4 % of the iterations off the whole macro, but the supply staircase of the power-up bench needs 20 ns, and one cap is kept for every active deck. That no bench stops at trtol 10 at any corner or sample was left to the whole CI run, since the sets were compared on these decks only. It did not hold there, as the next section describes.

## Damped trapezoidal rule

The clean-clone CI run of commit 4c035f8, the first whole run at trtol 10, voided two runs with a timestep too small. The reads-after-sleep deck of the macro bench at typical, pattern 1, stopped 26 ns into the read of word 5 (5.326 us), naming the WE pin, and the search of mismatch sample 20 of the trim bench at slow stopped at 2.815 us, at the last falling clock edge of its read at code 0, naming CLK. Both stops repeated when their decks were rerun alone. The reads deck was rerun with the master and slave nodes of every sense cell saved: over its last twelve accepted points the master latch nodes (m, mb) of the eight columns that read 1 alternated up and down at every step by up to 20 mV, the latch clocks by up to 1 mV and the WE pin by 5 nV, while the rest of the circuit moved smoothly (the read bitlines of those columns falling by 30 mV to 50 mV a step). That is the undamped ringing of the trapezoidal rule on nodes whose time constants, tens of picoseconds behind an on device, are far below the nanosecond step, and the step that followed could not converge at any size.

ngspice's xmu option weights the trapezoidal rule towards backward Euler below its default of 0.5. With xmu 0.45 both decks ran through (the reads deck to its end with 0 bit errors, 0 row-select errors and a read access of 34.06 ns, the sample's search deck with 4,852 Newton iterations against 10,916 for the stopped run), and xmu 0.4 carried the reads deck past the stop (to 8.4 us, where it was ended) and ran the search deck through. Against the reference, xmu 0.45 held both parts at both corners, with 3 % more iterations than trtol 10 alone on the whole macro, while xmu 0.4 moved read access by 2.4 % at fast_n_slow_p. The active benches therefore run at trtol 10 with xmu 0.45 (`tools/compare_options.py`, sets trtol_10_xmu_0.45 and trtol_10_xmu_0.4, from the trim runs of that CI run).

## Gear at reltol 2e-3

The clean-clone CI run of commit faab2b5, at trtol 10 with xmu 0.45, voided the macro bench at slow, pattern 1: its reads after the sleep stopped with a timestep too small at 8.345 us, 42 ns into the read of word 8, naming CLK. The deck, rerun alone from that run's folder with every node saved, stopped at the same instant. Its last accepted step, 2.34 ns long, carried the first multiplexer stage of the trimmed delay line through its edge: the dummy inverter on the output of that stage's second unit fell from 1.17 V to 0.07 V and the stage's NAND from 1.05 V to 0.18 V within that one step, while nothing rang. The time point after it took 1,313 Newton iterations, about 100 at each of 13 step sizes down to 2.5e-20 s, and none converged. The one write and one read of the comparison at fast_n_slow_p stopped the same way under gear at reltol 2e-3 and trtol 20 (1.344 us, 44 ns after CLK rose, after a 2.5 ns step across the same stage), and itl4 of 10, 30 and 100 left that run's 5,432 iterations and its stop unchanged. So the stop is not the ringing of the trapezoidal rule alone: a step long enough to span a switching burst whose Newton solve then fails is not recovered.

ngspice's public source (src/osdi/osdiload.c and src/maths/ni/niiter.c of the imr/ngspice repository; the source of the installed ngspice-45 was not read) shows why a failure can stay unrecovered. A Newton solve that reaches its iteration limit returns with its last iterate in place, and the OSDI glue that evaluates the kit's PSP takes its terminal voltages from that iterate, with no prediction from the accepted points, so each retry at a smaller step starts where the failed one ended rather than from the last accepted point. The runs agree: the two complete CI runs at the trapezoidal rule with reltol 1e-3 and the default trtol of 7 recorded in doc/failures.md (2a1cd63 and 81d3637) had no stop, and the four at looser step control (chgtol 1e-15 in 2857e2c and 3111e54, trtol 10 in 4c035f8 and faab2b5) had one or two each. The cure at the cause is a step control that does not stride across the bursts of a read, without the cost of the trapezoidal rule at trtol 7.

gear's second-order error constant (2/9 against 1/12 for the trapezoidal rule) makes its steps across a burst at reltol 2e-3 and trtol 10 about as fine as the trapezoidal rule's at reltol 1e-3 and trtol 7, and its damping removes the ringing of the stiff latch nodes as well. Against the reference it moved read access by -0.4 % at slow and -0.5 % at fast_n_slow_p and the margins by at most 7.9 mV (the trim bench's margin at code 3, fast_n_slow_p), with 16 % more iterations than trtol 10 with xmu 0.45 on the one write and one read and 1 % to 3 % fewer than the trapezoidal rule at trtol 7 (tables in Cheaper option sets). Looser gear sets were cheaper still, reltol 3e-3 at trtol 10 by another fifth, but trtol 20 stopped at fast_n_slow_p, and the active benches run at the set whose steps match the settings that never stopped. The stopped reads deck of that CI run ran through with it (schematic, on 8 cores shared with seven other simulations): 0 bit errors, 0 row-select errors and 62.14 ns read access, in 40,965 Newton iterations (7,563 accepted and 3,134 rejected points) and 1,402 s. The reads deck of the typical, pattern-1 stop of the CI run of 4c035f8 (Damped trapezoidal rule) gave 0 bit errors, 0 row-select errors and 33.62 ns, in 36,986 Newton iterations and 1,273 s, against 34,083 and 1,057 s at xmu 0.45. `signoff sim` of single benches at these options (schematic): read0_spread 111.8 mV at fast_n_slow_p (99.8 mV at xmu 0.45 in that CI run, 102.1 mV at the reference options), host sleep at typical 0 bit errors, 0.02495 nA and 33.65 ns, power-up at slow_n_fast_p 0 open word lines, 0 disturbed bitlines and 0 bit errors, and power at typical 1.835 uW with no read error (1.847 uW in that CI run). The clean-clone CI run of commit 13af496, the first at these options, stopped no run: all ten whole-macro runs and all five extracted-array runs read every bit back, the trim bench gave all 20 samples a figure, and every deck ran to its end. It took 88.7 minutes and 671.4 core-minutes of CPU time, about a quarter more than the run of faab2b5 (README, Run time). At slow_n_fast_p the operating point of the trim bench's corner reads failed at these options where the trapezoidal set's had converged, and ngspice's fallback dropped the held 1; the reads now start from the operating point of the sense path without its cells, and a deck with initial conditions whose operating point falls back fails (doc/failures.md, Failed operating point of the sense path at slow_n_fast_p).

Gear at reltol 3e-3 and trtol 10 was then run on the first three reads after the sleep at slow, pattern 1 (the reads deck of the CI run of b8fb6f9 cut to 3.1 us, schematic, every node of the macro's top level saved). It stopped with a timestep too small at 2.345 us, 45 ns into the third read, where the last multiplexer stage of the trimmed delay line and SAEB switch, after 12,250 Newton iterations. reltol 2e-3 ran the same deck through in 7,943 iterations (1,451 accepted and 605 rejected points), so the benches stay at reltol 2e-3. On that deck a read cycle took 467 to 480 accepted points, 109 to 112 of them from 815 ns to 900 ns, while the trimmed delay line reset one unit after the other. A reset of every unit at once cut those to 59 and the deck to 7,235 iterations, but its CI run was no shorter and stopped the power-up bench, so it was not taken (doc/failures.md, Reads after sleep stopped at gear, reltol 3e-3).

## Fixed cost of a whole-macro deck

In the whole-macro deck of the comparison at fast_n_slow_p (options as before, 37,453 equations), reading and expanding the netlist took 23 s and the operating point 113 s, against 225 s for the transient of two cycles. The operating point took only 11 Newton iterations, but each cost about 10 s of device loading, against 50 ms an iteration in the transient. ngspice clears the matrix row of every node with an initial condition in every iteration of the operating point, and of every node with a nodeset in its first iterations, by looking up that row's entry for every node of the circuit. The deck carries 1,792 initial conditions (seven nodes of each of the 256 cells) and 903 nodesets (the periphery's levels), so each iteration makes about 10^8 look-ups. A deck of 3,000 hv devices behind resistors confirmed it: with an initial condition on each drain its operating point took 22 s for three iterations, without them 0.6 s.

Three cheaper starts were tried on the same deck. Initial conditions on q and qb alone, with the periphery's nodesets, cut the operating point to 80 s in 14 iterations with read access and margin within 0.4 ns and 2 mV. Without the nodesets the operating point took about four minutes. Nodesets in place of the cells' initial conditions had not converged after five minutes. Starting the transient from the initial conditions with uic skipped the operating point but left the models' inner nodes at 0 V, and the read-0 margin fell from 229.5 mV to 184.3 mV. The decks keep every cell node as an initial condition, because the reads after the sleep start from the stack nodes that the sleep left, and the saving of the first start would have been about half a minute a deck.

The trim search, which every macro, host-sleep, extracted-array, trim and read-spread run makes for itself, took 87 s at fast_n_slow_p and 71 s at typical in the runs recorded above: 0.3 s for the settled level, about 18 s for the DC trip deck and 30 s to 60 s for each code read.
