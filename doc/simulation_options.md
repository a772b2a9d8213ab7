# Simulation options

The active benches (macro, trim, array pattern, power and the limit benches) run at one set of options, with no shunt conductance and no repeat at another tolerance:

```
.option klu method=trap reltol=1e-3 abstol=1e-12 chgtol=1e-16
.tran 1n STOP 0 20n
```

Leakage-speed runs (the sleep of the macro bench and the settled-level run of the trim bench) use `method=gear reltol=1e-3 abstol=1e-16` with a maximum step of 200 ms and 1 s, and the standby and retention decks keep their own leakage tolerances.

## Cause of the timestep-too-small stops

Three settings together stopped runs near the rising edge of SAE and at the flip of an output latch. Each stop began with one accepted step that spanned a regenerative event, a latch or a chain of gates switching after a slow ramp, and the run could not recover from the state at its end.

The first is the charge tolerance of the truncation-error control. ngspice bounds the local error of each charge by the larger of reltol times the charge and chgtol, 1e-14 C by default. A minimum-size node of this macro swings 1 fF to 5 fF by about 1.2 V, 1e-15 C to 6e-15 C, so the default is larger than the whole swing and the step control cannot see such a node switch. Steps then grow towards the maximum step while a slow node ramps, and one step can span a whole switching cascade. In a stopped run at the typical corner, one accepted step of 4.4 ns, 331 ns to 335 ns after a read began, took the last stage of the trimmed delay, SAEB, SAE and both output latches through their transitions. chgtol at 1e-16 C, a tenth of the smallest swing, lets every switching node limit the step.

The second is the absolute current tolerance of the Newton iteration. The first cut ran at abstol 1e-14 A. Once a step fails and is cut, each capacitance adds C/h to its node, so at a step of 1e-19 s a 20 fF node carries 2e5 S, and rounding of the node voltage alone (about 1e-16 V) gives 2e-11 A of current noise, far above 1e-14 A. The test can then never be met, every cut makes it worse, and ngspice stops with a timestep too small. Every such stop named the CLK pin as the node in trouble, although CLK was static at the time. abstol at the ngspice default of 1e-12 A removes that spiral. The smallest currents that an active bench measures are the subthreshold discharge of a read-0 bitline, nanoamperes, which 1e-12 A still resolves.

The third is the maximum step. The trip ramp of the trim bench (a read bitline forced from 0.40 VDD to 0.65 VDD over 2 us) stopped at fast_n_slow_p, 0 C, 1.08 V even with the two changes above: the steps doubled from 2 ns to 91 ns while the sense inverter's output fell slowly, and the last of them carried it from 0.86 V to 0.56 V, into the flip of the output latch. A maximum step of 20 ns keeps such a ramp sampled finely enough for the error estimate to see it turn. trtol at 1 or 2 instead of its default of 7 cured the same deck at about twice the points of the sense path, and the smaller maximum step at a tenth more.

No change alone was enough. With abstol 1e-12 and the default chgtol, the sense path stopped at both corners below. With chgtol 1e-16 and abstol 1e-14, it went through the reads but the trip ramp stopped. Every input pin also carries 20 fF of routed wire, as a real pin does, but that did not remove the stop on its own.

## Comparison

Sense path (wenkeep/trim.py) at trim code 3: a read of a settled held 1, a write of 0 and a read of that fresh 0. The read-0 margin is taken against a fixed trip of 0.55 VDD for this comparison, so it differs from the bench's own figure. Schematic simulations, run side by side with other work on the same machine, so the seconds are only a guide.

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
