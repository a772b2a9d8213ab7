.subckt wk_replica rwlr rwlbr rblr vdd vss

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


* fifteen more read-port gates on each replica word line, so the replica row driver
* switches with the load of a real row
xgr1 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr2 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr3 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr4 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr5 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr6 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr7 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr8 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr9 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr10 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr11 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr12 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr13 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr14 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgr15 vss rwlr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb1 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb2 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb3 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb4 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb5 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb6 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb7 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb8 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb9 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb10 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb11 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb12 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb13 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb14 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u
xgb15 vss rwlbr vss vss sg13_hv_nmos w=0.3u l=0.45u

* estimated wire loads, the same as a column's read bitline and a row's word lines
cw_rblr rblr vss 16f
cw_rwlr rwlr vss 19.2f
cw_rwlbr rwlbr vss 19.2f

.ends wk_replica
