# Crossings of the specification's ranges

Each block's shortest bench is run once at the corners where the specification's ranges cross: the slow process at 0 C and the fast process at 70 C, each at 1.08 V and at 1.32 V. The sense-path bench (trim) holds every periphery block with two full columns, the retention deck holds the bitcell in two fixed-seed mismatch samples, and the standby deck holds the whole macro. VDDH is VDD + 0.3 V throughout.

Every figure is from a schematic simulation through `signoff sim` (`make crossings`). A result names the rows that the specification sets at that process corner, judged by signoff, and a run that stopped or printed no figures counts as a failure. These runs are not part of CI.

## Results

| Bench | Process | VDD (V) | Temp (C) | Figures | Minutes | Result |
|---|---|---|---|---|---|---|
| trim | slow | 1.08 | 0 | trim_code 2, margin_after_mv 472.1, read1_margin_mv 472.1, read0_margin_mv 472.2, latch_errors 0 | 3.8 | pass |
| trim | slow | 1.32 | 0 | trim_code 2, margin_after_mv 479, read1_margin_mv 679.3, read0_margin_mv 479, latch_errors 0 | 3.8 | pass |
| trim | fast | 1.08 | 70 | trim_code 1, margin_after_mv 467.8, read1_margin_mv 585.4, read0_margin_mv 467.8, latch_errors 0 | 2.9 | pass |
| trim | fast | 1.32 | 70 | trim_code 1, margin_after_mv 510.1, read1_margin_mv 723, read0_margin_mv 510.1, latch_errors 0 | 2.9 | pass |
| retention | slow | 1.08 | 0 | drv_v 0.25 | 1.5 | pass |
| retention | slow | 1.32 | 0 | drv_v 0.25 | 1.5 | pass |
| retention | fast | 1.08 | 70 | drv_v 0.15 | 0.1 | pass |
| retention | fast | 1.32 | 70 | drv_v 0.15 | 0.1 | pass |
| standby | slow | 1.08 | 0 | standby_na 0.0016023, standby_drift_pct 0.9657 | 6.4 | no row at this corner |
| standby | slow | 1.32 | 0 | standby_na 0.0019168, standby_drift_pct -0.061812 | 1.3 | no row at this corner |
| standby | fast | 1.08 | 70 | standby_na 3.0844, standby_drift_pct -0.0087848 | 0.6 | pass |
| standby | fast | 1.32 | 70 | standby_na 3.3485, standby_drift_pct -0.012887 | 0.5 | pass |
