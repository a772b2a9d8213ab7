# Model

wenkeep/model.py holds the equations, and the model bench (wenkeep/model_bench.py) fits them to block simulations at each corner and compares them with the transistors. Every figure here is a schematic simulation in ngspice with the kit's PSP models, or the model fitted to such simulations, as each table says.

## Standby current

The standby current, VDD plus VDDH with the clock stopped, is the sum of the block leakages:

I = n1 I(bitcell holding 1) + n0 I(bitcell holding 0) + sum over blocks of count x I(block)

| Block | Count |
|---|---|
| Bitcell, by the data it holds (checkerboard: 128 and 128) | 256 |
| Row driver, replica row included | 17 |
| Row decoder, control, replica column, trimmed delay | 1 each |
| Sense cell, detector included | 17 |
| Write driver | 16 |
| Precharge device | 17 |

Each block is simulated alone with its inputs at their standby levels and a supply pair of its own. Inputs that sit at VDD or VDDH in standby (the bitlines of a cell, RBL of a sense cell) are tied to the block's own supply, so that the current drawn through them is counted with the block. The current is the average over 45 ms to 50 ms of a 50 ms transient, as the standby deck takes it. Against temperature each block's current is fitted as I(0 C) exp(T / T_e) through block simulations at 0, 27 and 70 C.

## Read access

Read access of a settled held 1, clock to Q, follows the self-timed path:

t_RWL = max(t_acc + t_dec + t_LS + t_RWL,selh , t_reh + t_RWL,reh)

t_data = t_RWL + C_RBL (VDD - V_trip) / I_read + t_sense

t_SAE = t_RWLR + C_RBLR (VDD - V_trip) / I_replica + t_det + t_delay(code 3)

t_access = max(t_data, t_SAE) + t_latch

t_acc and t_reh run from CLK to acc and reh in the control, t_dec from acc to the row select, t_LS is the row driver's level shifter (sel to selh), and t_RWL,selh and t_RWL,reh are its read gate and break-before-make pair from whichever input arrives last. The replica row (t_RWLR) has the same terms from selr. I_read is the read stack's current with its data gate at the settled level of a held 1, and I_replica that of the replica's discharging port with its gate at VDD. Both are taken as the swing over the integral of dV / I from the trip to VDD (nine points of a DC sweep), which makes C dV / I exact for a constant C. C_RBL and C_RBLR come from the charge that a 20 ns ramp from VDD to the trip draws from the column (16 idle cells, precharge, sense cell and extracted wiring) and from the replica column. V_trip is the DC trip of the sense inverter. t_sense and t_det run from the trip to the sense output with the bitline ramped at I / C, and t_delay from det to SAE at trim code 3. t_latch runs from SAE to Q with the sense output resolved beforehand and 20 fF on Q. Each block is loaded by its next stage, and each input edge has the 10 % to 90 % time measured at the previous block's output.

The transistor reference is the sense path of the trim bench (control, decoder, row 0, the replica path and two full columns with the array's extracted wiring as capacitors) reading a settled held 1 at trim code 3, so that no trim search is needed. Its figure is the later of the two columns' clock-to-Q.

## Read-margin errors

The error rate of one read is the normal tail of its margin below 0 mV, P = Q(mean / sigma), and that of a 256-bit die is 1 - (1 - P)^256.

## Held 1 over a sleep

A held 1 stays readable for ever when it settles at least 100 mV above the sense trip. The decay is fitted as q(t) = q_final + (q_start - q_final) exp(-(t - t0) / tau) through the levels at 2, 6 and 10 s of a one-cell standby run (both write bitlines and RBL at VDD). Otherwise the readable time is where that curve crosses the trip plus 100 mV. Three samples that speed up instead of levelling off have no final level, and the last two are then extrapolated as a straight line. Samples that move by less than 1 mV in all count as settled.

## Parameters and results per corner

Model bench, `signoff sim signoff/wenkeep.toml model --corner CORNER --samples 0` at commit f6f83d0, schematic. Seconds are elapsed time of one core, with up to seven simulations on the machine.

| Parameter | typical | fast | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|
| CLK to acc, CLK to reh (ns) | 3.55, 5.43 | 2.54, 4.00 | 4.72, 6.87 | 4.34, 6.69 |
| acc to sel, acc to selr (ns) | 1.77, 1.92 | 1.29, 1.41 | 2.52, 2.74 | 2.46, 2.63 |
| Level shifter, RWL from selh, RWL from reh (ns) | 0.60, 2.30, 2.38 | 0.42, 1.80, 1.85 | 0.74, 2.59, 2.67 | 0.81, 2.75, 2.86 |
| C_RBL, C_RBLR (fF) | 22.7, 22.8 | 23.2, 23.3 | 22.6, 22.7 | 22.5, 22.6 |
| Held 1 (V), I_read, I_replica (uA) | 0.848, 1.68, 8.58 | 1.224, 11.1, 13.2 | 0.821, 0.83, 5.04 | 0.819, 1.61, 6.88 |
| Sense trip (V) | 0.630 | 0.723 | 0.593 | 0.541 |
| t_sense, t_det, t_delay, t_latch (ns) | 2.86, 1.36, 22.8, 4.43 | 0.66, 0.90, 16.3, 2.73 | 6.52, 2.09, 29.4, 5.86 | 4.01, 1.79, 33.0, 7.18 |
| Data at the trip, SAE (ns, model) | 18.8, 34.2 | 8.0, 24.6 | 30.4, 44.6 | 21.9, 47.2 |
| SAE (ns, transistors) | 35.3 | 25.1 | 46.4 | 49.0 |
| Read access (ns, model) | 38.6 | 27.3 | 50.5 | 54.4 |
| Read access (ns, transistors) | 39.9 | 27.8 | 52.3 | 56.2 |
| Error (%, limit 15) | 3.1 | 2.0 | 3.5 | 3.3 |
| Standby (nA, model) | 0.02516 | 3.372 | 0.00512 | 0.00447 |
| Standby (nA, whole macro on transistors) | 0.02517 | 3.349 | 0.00510 | 0.00439 |
| Bench time (s) | 213 | 135 | 586 | 213 |

The slow corner did not finish at f6f83d0. Its whole-macro standby transient at 0 C was still in its operating point after 22 minutes, and the run was stopped. At slow_n_fast_p that transient took 7 of the bench's 10 minutes. The bench now runs the whole-macro standby transient only at typical and fast, the corners of the specification's standby rows, and prints the model's standby alone at the three cold corners, where no row holds the whole macro's standby. With that change the slow corner ran in 55 s on an otherwise quiet machine (`signoff sim signoff/wenkeep.toml model --corner slow --samples 0` at the commit that adds this sentence, schematic): read access 71.63 ns in the model against 74.00 ns on the transistors, 3.21 %, SAE 61.62 ns against 63.91 ns, and a model standby of 0.001625 nA.

At every corner the data bitline reaches the trip well before SAE, so read access is set by the replica path and the trimmed delay.

## Figures of the model alone

`make model-record` at commit 23f82e2, the cell with 0.7 um pull-down devices, outside CI. The block simulations are run by that target. The low-GMIN rows use the kit's PSP rebuilt at a channel GMIN of 1e-21 S by tools/low_gmin_psp.sh, loaded alone.

### Held 1 over a sleep

| Corner | Kit's PSP, 0 C | Kit's PSP, 70 C | Low-GMIN PSP, 0 C | Low-GMIN PSP, 70 C |
|---|---|---|---|---|
| typical | for ever (0.906 V) | for ever (1.041 V) | 17.3 s (run: 19.3 s) | 7,870 s |
| slow | for ever (0.817 V) | for ever (0.925 V) | 17.3 s (run: 16.3 s) | for ever (0.927 V) |
| fast | for ever (1.003 V) | for ever (1.276 V) | 34.9 s (run: 21.3 s) | for ever (1.277 V) |
| slow_n_fast_p | for ever (0.819 V) | for ever (1.015 V) | 20.0 s (run: 17.3 s) | for ever (1.019 V) |
| fast_n_slow_p | for ever (0.810 V) | 15,700 s | 20.3 s (run: 18.3 s) | for ever (0.877 V) |

Figures in seconds are the model's. Where the one-cell run crossed the trip plus 100 mV within its 100 s, its own time follows. The two finite times at 70 C come from the straight-line extrapolation of a level still drifting by a few millivolts between 2 and 10 s, while both runs stayed above the trip plus 100 mV through 100 s (0.880 V and 1.041 V at 100 s), so they are lower bounds of the model and not losses. With the low-GMIN build a held 1 of the present cell stops being readable within about 17 s to 35 s at 0 C at every corner.

### Read errors of a die

From the mean and sigma of the 200-copy record of the read-spread bench (commit eb09b1e), model:

| Corner, 1.08 V, 0 C | Read 1, one read | Read 1, 256-bit die | Read 0, one read | Read 0, 256-bit die |
|---|---|---|---|---|
| slow | 3.8e-14 | 9.6e-12 | 6.3e-30 | 1.6e-27 |
| slow_n_fast_p | 3.1e-10 | 7.9e-8 | below 1e-300 | below 1e-300 |
| fast_n_slow_p | below 1e-300 | below 1e-300 | 1.4e-8 | 3.6e-6 |

### Standby against temperature

Typical, 1.2 V. The block sums are 0.00366, 0.02516 and 0.573 nA at 0, 27 and 70 C. The precharge device draws under 1e-6 nA at every temperature and is counted as 0.

| Temperature (C) | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 |
|---|---|---|---|---|---|---|---|---|
| Standby (nA, model) | 0.0036 | 0.0074 | 0.0152 | 0.0313 | 0.0647 | 0.134 | 0.277 | 0.574 |

## Planted fault

The fault of the model_standby row (the read-enable level shifter's keeper with its gate on its own drain, in the control) gave 5041 nA both in the model and on the whole macro at typical, against the limit of 2 nA, in `signoff sim signoff/wenkeep.toml model --corner typical --samples 0` on a patched copy of commit cc6d7fa. Its read access was 46.5 ns in the model and 47.2 ns on the transistors (1.7 %), because reh then rises 8 ns later.
