# Crossings of the specification's ranges

Each block's shortest bench is run once at the corners where the specification's ranges cross: the slow process at 0 C and the fast process at 70 C, each at 1.08 V and at 1.32 V. The sense-path bench (trim) holds every periphery block with two full columns, the retention deck holds the bitcell in two fixed-seed mismatch samples, and the standby deck holds the whole macro. VDDH is VDD + 0.3 V throughout.

Every figure is from a schematic simulation through `signoff sim` (`make crossings`). A result names the rows that the specification sets at that process corner, judged by signoff, and a run that stopped or printed no figures counts as a failure. These runs are not part of CI.

## Results

| Bench | Process | VDD (V) | Temp (C) | Figures | Minutes | Result |
|---|---|---|---|---|---|---|
| trim | slow | 1.08 | 0 | trim_code 2, margin_after_mv 470.9, read1_margin_mv 470.9, read0_margin_mv 471.8, latch_errors 0 | 3.6 | pass |
| trim | slow | 1.32 | 0 | trim_code 2, margin_after_mv 476.7, read1_margin_mv 679.3, read0_margin_mv 476.7, latch_errors 0 | 3.4 | pass |
| trim | fast | 1.08 | 70 | trim_code 1, margin_after_mv 467.4, read1_margin_mv 585.4, read0_margin_mv 467.4, latch_errors 0 | 2.8 | pass |
| trim | fast | 1.32 | 70 | trim_code 1, margin_after_mv 510, read1_margin_mv 723, read0_margin_mv 510, latch_errors 0 | 2.7 | pass |
| retention | slow | 1.08 | 0 | drv_v 0.25 | 2.0 | pass |
| retention | slow | 1.32 | 0 | drv_v 0.3 | 2.0 | pass |
| retention | fast | 1.08 | 70 | drv_v 0.15..0.2 | 0.1 | pass |
| retention | fast | 1.32 | 70 | drv_v 0.15..0.2 | 0.1 | pass |
| standby | slow | 1.08 | 0 | standby_na 0.0016001, standby_drift_pct 0.65986 | 7.2 | no row at this corner |
| standby | slow | 1.32 | 0 | standby_na 0.0019194, standby_drift_pct 1.0629 | 1.1 | no row at this corner |
| standby | fast | 1.08 | 70 | standby_na 3.0844, standby_drift_pct -0.0091945 | 0.5 | pass |
| standby | fast | 1.32 | 70 | standby_na 3.3486, standby_drift_pct -0.013528 | 0.5 | pass |
