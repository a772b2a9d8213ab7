.subckt wk_write_driver d en wbe wbl wblb vdd vss

* input gate, en at the bottom of the stack
xgp1 n d vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgp2 n en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgn1 n d mid vss sg13_hv_nmos w=0.3u l=0.45u
xgn2 mid en vss vss sg13_hv_nmos w=0.3u l=0.45u

xbp nb n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xbn nb n vss vss sg13_hv_nmos w=0.3u l=0.45u

* bitline drivers
* Both bitlines rest at vdd while wbe is low, so a held 1 never faces 0 V through its access
* device. The series pull-downs are twice minimum width to match a minimum inverter.
xwp1 wbl n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwp2 wbl wbe vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwn1 wbl n wblx vss sg13_hv_nmos w=0.6u l=0.45u
xwn2 wblx wbe vss vss sg13_hv_nmos w=0.6u l=0.45u
xwbp1 wblb nb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwbp2 wblb wbe vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwbn1 wblb nb wblbx vss sg13_hv_nmos w=0.6u l=0.45u
xwbn2 wblbx wbe vss vss sg13_hv_nmos w=0.6u l=0.45u

.ends wk_write_driver
