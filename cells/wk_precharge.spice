.subckt wk_precharge pchb rbl vdd
* minimum device restores rbl well inside the precharge window
xp rbl pchb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
.ends wk_precharge
