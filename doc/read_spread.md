# Read spread of one column

Each corner is one run of the read-spread bench with 200 copies of one column on one die, each copy its own instances of the cell under test, its read bitline with the other cells' load, precharge, sense inverter and output latch, so that every copy draws its own mismatch. The kit's mismatch sections are loaded with seed 1 for the sense path that times SAE, which is trimmed at 27 C and 1.2 V by the search of the trim bench and then run once at the corner. Its word lines, write bitlines, SAE and precharge, recorded within 1 mV, drive the copies, which run in groups of 30 with seeds 1000, 1001 and so on. The copies read a held 1 started where it settles in standby at the corner, are written 0, and read that 0 one cycle later. A margin is taken against each copy's own DC sense trip, and a read whose latch took the wrong value counts as 0 mV. The first 30 copies are the cells that the CI run of the same bench reads.

Schematic simulations with the kit's PSP models at 1.08 V and 0 C, made by `make read-spread` (200 copies a corner) at commit eb09b1e. Wall time in minutes, one core a run: 20.3 (slow), 20.4 (slow_n_fast_p), 16.3 (fast_n_slow_p). These runs are not part of CI.

## Margins

| Corner | Read 1 mean (mV) | Read 1 sigma (mV) | Read 1 mean - 3 sigma (mV) | Read 1 worst (mV) | Read 1 latch errors | Read 0 mean (mV) | Read 0 sigma (mV) | Read 0 mean - 3 sigma (mV) | Read 0 worst (mV) | Read 0 latch errors |
|---|---|---|---|---|---|---|---|---|---|---|
| slow | 520.5 | 69.6 | 311.8 | 260.4 | 0 | 453.3 | 40.1 | 332.9 | 167.6 | 0 |
| slow_n_fast_p | 503.6 | 81.4 | 259.6 | 255.6 | 0 | 479.7 | 8 | 455.5 | 433.1 | 0 |
| fast_n_slow_p | 535.1 | 12 | 499.2 | 483.4 | 0 | 389.9 | 70.2 | 179.4 | 7.8 | 0 |

## Trim and sense trip

| Corner | Trim code | Held 1 (V) | Trip mean (V) | Trip sigma (mV) |
|---|---|---|---|---|
| slow | 3 | 0.823 | 0.5677 | 7.13 |
| slow_n_fast_p | 2 | 0.828 | 0.5932 | 7.06 |
| fast_n_slow_p | 1 | 0.824 | 0.5417 | 7.1 |
