.subckt wk_macro clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vddh vss

* control and input gating
xcontrol clk en we a0 a1 a2 a3 sae rwlr wwlr ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc weh reh pchb wbe vdd vddh vss wk_control

* row decoder
xdecoder ag0 ag1 ag2 ag3 agb0 agb1 agb2 agb3 acc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selr vdd vss wk_row_decoder

* row drivers
xdriver0 sel0 weh reh wwl0 rwl0 rwlb0 vdd vddh vss wk_row_driver
xdriver1 sel1 weh reh wwl1 rwl1 rwlb1 vdd vddh vss wk_row_driver
xdriver2 sel2 weh reh wwl2 rwl2 rwlb2 vdd vddh vss wk_row_driver
xdriver3 sel3 weh reh wwl3 rwl3 rwlb3 vdd vddh vss wk_row_driver
xdriver4 sel4 weh reh wwl4 rwl4 rwlb4 vdd vddh vss wk_row_driver
xdriver5 sel5 weh reh wwl5 rwl5 rwlb5 vdd vddh vss wk_row_driver
xdriver6 sel6 weh reh wwl6 rwl6 rwlb6 vdd vddh vss wk_row_driver
xdriver7 sel7 weh reh wwl7 rwl7 rwlb7 vdd vddh vss wk_row_driver
xdriver8 sel8 weh reh wwl8 rwl8 rwlb8 vdd vddh vss wk_row_driver
xdriver9 sel9 weh reh wwl9 rwl9 rwlb9 vdd vddh vss wk_row_driver
xdriver10 sel10 weh reh wwl10 rwl10 rwlb10 vdd vddh vss wk_row_driver
xdriver11 sel11 weh reh wwl11 rwl11 rwlb11 vdd vddh vss wk_row_driver
xdriver12 sel12 weh reh wwl12 rwl12 rwlb12 vdd vddh vss wk_row_driver
xdriver13 sel13 weh reh wwl13 rwl13 rwlb13 vdd vddh vss wk_row_driver
xdriver14 sel14 weh reh wwl14 rwl14 rwlb14 vdd vddh vss wk_row_driver
xdriver15 sel15 weh reh wwl15 rwl15 rwlb15 vdd vddh vss wk_row_driver

* array
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vss wk_array

* wiring of the array lines, empty where the array is extracted
xarrayload wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vss wk_array_load

* columns
xprecharge0 pchb rbl0 vdd wk_precharge
xsense0 rbl0 sae so0 q0 vdd vss wk_sense
xwrite0 d0 en wbe wbl0 wblb0 vdd vss wk_write_driver
xprecharge1 pchb rbl1 vdd wk_precharge
xsense1 rbl1 sae so1 q1 vdd vss wk_sense
xwrite1 d1 en wbe wbl1 wblb1 vdd vss wk_write_driver
xprecharge2 pchb rbl2 vdd wk_precharge
xsense2 rbl2 sae so2 q2 vdd vss wk_sense
xwrite2 d2 en wbe wbl2 wblb2 vdd vss wk_write_driver
xprecharge3 pchb rbl3 vdd wk_precharge
xsense3 rbl3 sae so3 q3 vdd vss wk_sense
xwrite3 d3 en wbe wbl3 wblb3 vdd vss wk_write_driver
xprecharge4 pchb rbl4 vdd wk_precharge
xsense4 rbl4 sae so4 q4 vdd vss wk_sense
xwrite4 d4 en wbe wbl4 wblb4 vdd vss wk_write_driver
xprecharge5 pchb rbl5 vdd wk_precharge
xsense5 rbl5 sae so5 q5 vdd vss wk_sense
xwrite5 d5 en wbe wbl5 wblb5 vdd vss wk_write_driver
xprecharge6 pchb rbl6 vdd wk_precharge
xsense6 rbl6 sae so6 q6 vdd vss wk_sense
xwrite6 d6 en wbe wbl6 wblb6 vdd vss wk_write_driver
xprecharge7 pchb rbl7 vdd wk_precharge
xsense7 rbl7 sae so7 q7 vdd vss wk_sense
xwrite7 d7 en wbe wbl7 wblb7 vdd vss wk_write_driver
xprecharge8 pchb rbl8 vdd wk_precharge
xsense8 rbl8 sae so8 q8 vdd vss wk_sense
xwrite8 d8 en wbe wbl8 wblb8 vdd vss wk_write_driver
xprecharge9 pchb rbl9 vdd wk_precharge
xsense9 rbl9 sae so9 q9 vdd vss wk_sense
xwrite9 d9 en wbe wbl9 wblb9 vdd vss wk_write_driver
xprecharge10 pchb rbl10 vdd wk_precharge
xsense10 rbl10 sae so10 q10 vdd vss wk_sense
xwrite10 d10 en wbe wbl10 wblb10 vdd vss wk_write_driver
xprecharge11 pchb rbl11 vdd wk_precharge
xsense11 rbl11 sae so11 q11 vdd vss wk_sense
xwrite11 d11 en wbe wbl11 wblb11 vdd vss wk_write_driver
xprecharge12 pchb rbl12 vdd wk_precharge
xsense12 rbl12 sae so12 q12 vdd vss wk_sense
xwrite12 d12 en wbe wbl12 wblb12 vdd vss wk_write_driver
xprecharge13 pchb rbl13 vdd wk_precharge
xsense13 rbl13 sae so13 q13 vdd vss wk_sense
xwrite13 d13 en wbe wbl13 wblb13 vdd vss wk_write_driver
xprecharge14 pchb rbl14 vdd wk_precharge
xsense14 rbl14 sae so14 q14 vdd vss wk_sense
xwrite14 d14 en wbe wbl14 wblb14 vdd vss wk_write_driver
xprecharge15 pchb rbl15 vdd wk_precharge
xsense15 rbl15 sae so15 q15 vdd vss wk_sense
xwrite15 d15 en wbe wbl15 wblb15 vdd vss wk_write_driver

* replica column, its detector is a column sense cell with the latch left open
xdriverr selr weh reh wwlr rwlr rwlbr vdd vddh vss wk_row_driver
xreplica wwlr rwlr rwlbr rblr vdd vss wk_replica
xprechargeR pchb rblr vdd wk_precharge
xdetector rblr vss det detq vdd vss wk_sense
xdelay det en trim0 trim1 trim2 sae vdd vss wk_se_delay

* estimated wire loads of the long periphery lines
* predecode and enables run the height of the array, about 100 um at 0.2 fF/um
cw_ag0 ag0 vss 20f
cw_ag1 ag1 vss 20f
cw_ag2 ag2 vss 20f
cw_ag3 ag3 vss 20f
cw_agb0 agb0 vss 20f
cw_agb1 agb1 vss 20f
cw_agb2 agb2 vss 20f
cw_agb3 agb3 vss 20f
cw_acc acc vss 20f
* global word-line enables and the sense and precharge lines, about 120 um each
cw_weh weh vss 25f
cw_reh reh vss 25f
cw_pchb pchb vss 25f
cw_sae sae vss 25f
* write bitline enable, along the 16 write drivers
cw_wbe wbe vss 25f

.ends wk_macro
