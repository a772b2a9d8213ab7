.subckt wk_replica wwlr rwlr rwlbr rblr vdd vss

* every port copies the bitcell read port sizes, so rblr discharges like a column read of a 1

* discharging port, stored 1
xr0 rblr rwlr x0 vss sg13_hv_nmos w=0.3u l=0.45u
xd0 x0 vdd vss vss sg13_hv_nmos w=0.3u l=0.6u
xe0 x0 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u

* idle ports, stored 0
xr1 rblr vss x1 vss sg13_hv_nmos w=0.3u l=0.45u
xd1 x1 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe1 x1 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr2 rblr vss x2 vss sg13_hv_nmos w=0.3u l=0.45u
xd2 x2 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe2 x2 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr3 rblr vss x3 vss sg13_hv_nmos w=0.3u l=0.45u
xd3 x3 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe3 x3 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr4 rblr vss x4 vss sg13_hv_nmos w=0.3u l=0.45u
xd4 x4 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe4 x4 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr5 rblr vss x5 vss sg13_hv_nmos w=0.3u l=0.45u
xd5 x5 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe5 x5 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr6 rblr vss x6 vss sg13_hv_nmos w=0.3u l=0.45u
xd6 x6 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe6 x6 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr7 rblr vss x7 vss sg13_hv_nmos w=0.3u l=0.45u
xd7 x7 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe7 x7 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr8 rblr vss x8 vss sg13_hv_nmos w=0.3u l=0.45u
xd8 x8 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe8 x8 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr9 rblr vss x9 vss sg13_hv_nmos w=0.3u l=0.45u
xd9 x9 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe9 x9 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr10 rblr vss x10 vss sg13_hv_nmos w=0.3u l=0.45u
xd10 x10 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe10 x10 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr11 rblr vss x11 vss sg13_hv_nmos w=0.3u l=0.45u
xd11 x11 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe11 x11 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr12 rblr vss x12 vss sg13_hv_nmos w=0.3u l=0.45u
xd12 x12 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe12 x12 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr13 rblr vss x13 vss sg13_hv_nmos w=0.3u l=0.45u
xd13 x13 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe13 x13 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr14 rblr vss x14 vss sg13_hv_nmos w=0.3u l=0.45u
xd14 x14 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe14 x14 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xr15 rblr vss x15 vss sg13_hv_nmos w=0.3u l=0.45u
xd15 x15 vss vss vss sg13_hv_nmos w=0.3u l=0.6u
xe15 x15 vdd vss vss sg13_hv_nmos w=0.3u l=0.45u


* fifteen more gate loads on each replica word line, so the replica row driver switches with
* the load of a real row. They are inverters on idle nodes, because devices with drain and source
* on one rail stopped the simulator with a timestep too small.
xgr1 loadr1 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp1 loadr1 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr2 loadr2 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp2 loadr2 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr3 loadr3 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp3 loadr3 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr4 loadr4 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp4 loadr4 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr5 loadr5 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp5 loadr5 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr6 loadr6 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp6 loadr6 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr7 loadr7 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp7 loadr7 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr8 loadr8 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp8 loadr8 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr9 loadr9 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp9 loadr9 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr10 loadr10 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp10 loadr10 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr11 loadr11 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp11 loadr11 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr12 loadr12 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp12 loadr12 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr13 loadr13 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp13 loadr13 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr14 loadr14 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp14 loadr14 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgr15 loadr15 rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgrp15 loadr15 rwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb1 loadb1 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp1 loadb1 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb2 loadb2 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp2 loadb2 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb3 loadb3 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp3 loadb3 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb4 loadb4 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp4 loadb4 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb5 loadb5 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp5 loadb5 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb6 loadb6 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp6 loadb6 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb7 loadb7 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp7 loadb7 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb8 loadb8 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp8 loadb8 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb9 loadb9 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp9 loadb9 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb10 loadb10 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp10 loadb10 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb11 loadb11 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp11 loadb11 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb12 loadb12 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp12 loadb12 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb13 loadb13 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp13 loadb13 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb14 loadb14 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp14 loadb14 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgb15 loadb15 rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgbp15 loadb15 rwlbr vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* dummy write word line, loaded like a row: sixteen access gates, each as an inverter on an
* idle node of its own. Its far end tells the control when the bitlines may be released.
xgw0 loadw0 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn0 loadw0 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw1 loadw1 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn1 loadw1 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw2 loadw2 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn2 loadw2 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw3 loadw3 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn3 loadw3 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw4 loadw4 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn4 loadw4 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw5 loadw5 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn5 loadw5 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw6 loadw6 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn6 loadw6 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw7 loadw7 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn7 loadw7 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw8 loadw8 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn8 loadw8 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw9 loadw9 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn9 loadw9 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw10 loadw10 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn10 loadw10 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw11 loadw11 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn11 loadw11 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw12 loadw12 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn12 loadw12 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw13 loadw13 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn13 loadw13 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw14 loadw14 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn14 loadw14 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgw15 loadw15 wwlr vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgwn15 loadw15 wwlr vss vss sg13_hv_nmos w=0.3u l=0.45u

* estimated wire loads, the same as a column's read bitline and a row's word lines
cw_rblr rblr vss 14.2f
cw_rwlr rwlr vss 20f
cw_rwlbr rwlbr vss 24.6f
cw_wwlr wwlr vss 28.5f

.ends wk_replica
