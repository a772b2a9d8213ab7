# Crossings of the specification's ranges

Each block's shortest bench is run once at the corners where the specification's ranges cross: the slow process at 0 C and the fast process at 70 C, each at 1.08 V and at 1.32 V. The sense-path bench (trim) holds every periphery block with two full columns, the retention deck holds the bitcell in two fixed-seed mismatch samples, and the standby deck holds the whole macro. VDDH is VDD + 0.3 V throughout.

Every figure is from a schematic simulation through `signoff sim` (`make crossings`). A result names the rows that the specification sets at that process corner, judged by signoff, and a run that stopped or printed no figures counts as a failure. These runs are not part of CI.

## Results

| Bench | Process | VDD (V) | Temp (C) | Figures | Minutes | Result |
|---|---|---|---|---|---|---|
| trim | slow | 1.08 | 0 | trim_code 2, margin_after_mv 362.2, read1_margin_mv 587, read0_margin_mv 362.2, latch_errors 0 | 5.1 | pass |
| trim | slow | 1.32 | 0 | trim_code 2, margin_after_mv 431.5, read1_margin_mv 714.6, read0_margin_mv 431.5, latch_errors 0 | 5.3 | pass |
| trim | fast | 1.08 | 70 | trim_code 1, margin_after_mv 449.4, read1_margin_mv 601.6, read0_margin_mv 449.4, latch_errors 0 | 4.4 | pass |
| trim | fast | 1.32 | 70 | trim_code 1, margin_after_mv 497.9, read1_margin_mv 731.9, read0_margin_mv 497.9, latch_errors 0 | 4.1 | pass |
| retention | slow | 1.08 | 0 | drv_v 0.2..0.25 | 2.1 | pass |
| retention | slow | 1.32 | 0 | drv_v 0.2..0.25 | 2.1 | pass |
| retention | fast | 1.08 | 70 | drv_v 0.55 | 0.2 | pass |
| retention | fast | 1.32 | 70 | drv_v 0.55 | 0.2 | pass |
| standby | slow | 1.08 | 0 | standby_na 0.0016043, standby_drift_pct 1.2153 | 9.2 | no row at this corner |
| standby | slow | 1.32 | 0 | standby_na 0.0019478, standby_drift_pct 1.9855 | 1.5 | no row at this corner |
| standby | fast | 1.08 | 70 | standby_na 3.0851, standby_drift_pct 0.0087372 | 0.8 | pass |
| standby | fast | 1.32 | 70 | standby_na 3.349, standby_drift_pct -0.003604 | 0.5 | pass |
