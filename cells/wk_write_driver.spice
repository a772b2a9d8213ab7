.subckt wk_write_driver d en wbl wblb vdd vss

* input gate, en at the bottom of the stack
xgp1 n d vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgp2 n en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xgn1 n d mid vss sg13_hv_nmos w=0.3u l=0.45u
xgn2 mid en vss vss sg13_hv_nmos w=0.3u l=0.45u

xbp nb n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xbn nb n vss vss sg13_hv_nmos w=0.3u l=0.45u

* bitline drivers
* minimum size settles 16 access drains and the wire well inside the write window
xwp wbl n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwn wbl n vss vss sg13_hv_nmos w=0.3u l=0.45u
xwbp wblb nb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xwbn wblb nb vss vss sg13_hv_nmos w=0.3u l=0.45u

.ends wk_write_driver
