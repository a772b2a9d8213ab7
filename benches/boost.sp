wenkeep minimum vddh boost, a held 1 and a held 0 facing bitlines at vdd
* the options of every leakage-speed run (LEAKAGE_OPTIONS of the command benches)
.option klu method=gear reltol=1e-3 abstol=1e-14 vntol=1e-3

* each step lowers vddh to vdd plus the offset for 10 s, restores the full boost and checks
* every cell
vdd vdd 0 {vdd}
vddh vddh 0 pwl(0 {vdd+vddh_offset}
+ 0.010 {vdd+vddh_offset} 0.011 {vdd+0.300} 10.011 {vdd+0.300} 10.012 {vdd+vddh_offset}
+ 10.050 {vdd+vddh_offset} 10.051 {vdd+0.275} 20.051 {vdd+0.275} 20.052 {vdd+vddh_offset}
+ 20.090 {vdd+vddh_offset} 20.091 {vdd+0.250} 30.091 {vdd+0.250} 30.092 {vdd+vddh_offset}
+ 30.130 {vdd+vddh_offset} 30.131 {vdd+0.225} 40.131 {vdd+0.225} 40.132 {vdd+vddh_offset}
+ 40.170 {vdd+vddh_offset} 40.171 {vdd+0.200} 50.171 {vdd+0.200} 50.172 {vdd+vddh_offset}
+ 50.210 {vdd+vddh_offset} 50.211 {vdd+0.175} 60.211 {vdd+0.175} 60.212 {vdd+vddh_offset}
+ 60.250 {vdd+vddh_offset} 60.251 {vdd+0.150} 70.251 {vdd+0.150} 70.252 {vdd+vddh_offset}
+ 70.290 {vdd+vddh_offset} 70.291 {vdd+0.125} 80.291 {vdd+0.125} 80.292 {vdd+vddh_offset}
+ 80.330 {vdd+vddh_offset} 80.331 {vdd+0.100} 90.331 {vdd+0.100} 90.332 {vdd+vddh_offset}
+ 90.370 {vdd+vddh_offset} 90.371 {vdd+0.075} 100.371 {vdd+0.075} 100.372 {vdd+vddh_offset}
+ 100.410 {vdd+vddh_offset} 100.411 {vdd+0.050} 110.411 {vdd+0.050} 110.412 {vdd+vddh_offset}
+ 110.450 {vdd+vddh_offset} 110.451 {vdd+0.025} 120.451 {vdd+0.025} 120.452 {vdd+vddh_offset}
+ 120.490 {vdd+vddh_offset} 120.491 {vdd} 130.491 {vdd} 130.492 {vdd+vddh_offset})

* standby bias: word lines off, both write bitlines and the read bitline at vdd
x1 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x2 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x3 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x4 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x5 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x6 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x7 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x8 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell

* cells 1 to 4 hold 1 and cells 5 to 8 hold 0
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.hq)={vdd} v(x1.fqb)=0 v(x1.fq)={vdd*0.35} v(x1.hqb)={vdd*0.47} v(x1.x)=0
.ic v(x2.q)={vdd} v(x2.qb)=0 v(x2.hq)={vdd} v(x2.fqb)=0 v(x2.fq)={vdd*0.35} v(x2.hqb)={vdd*0.47} v(x2.x)=0
.ic v(x3.q)={vdd} v(x3.qb)=0 v(x3.hq)={vdd} v(x3.fqb)=0 v(x3.fq)={vdd*0.35} v(x3.hqb)={vdd*0.47} v(x3.x)=0
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x4.hq)={vdd} v(x4.fqb)=0 v(x4.fq)={vdd*0.35} v(x4.hqb)={vdd*0.47} v(x4.x)=0
.ic v(x5.qb)={vdd} v(x5.q)=0 v(x5.hqb)={vdd} v(x5.fq)=0 v(x5.fqb)={vdd*0.35} v(x5.hq)={vdd*0.47} v(x5.x)=0
.ic v(x6.qb)={vdd} v(x6.q)=0 v(x6.hqb)={vdd} v(x6.fq)=0 v(x6.fqb)={vdd*0.35} v(x6.hq)={vdd*0.47} v(x6.x)=0
.ic v(x7.qb)={vdd} v(x7.q)=0 v(x7.hqb)={vdd} v(x7.fq)=0 v(x7.fqb)={vdd*0.35} v(x7.hq)={vdd*0.47} v(x7.x)=0
.ic v(x8.qb)={vdd} v(x8.q)=0 v(x8.hqb)={vdd} v(x8.fq)=0 v(x8.fqb)={vdd*0.35} v(x8.hq)={vdd*0.47} v(x8.x)=0

.control
save v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(vdd) v(vddh)
tran 10m 130.530 0 50m

* a cell keeps its data while its high node leads the other by 0.3 vdd
let supply = v(vdd)[0]
let lowest = 0.325
let failed = 0
let step = 0
foreach offset 0.300 0.275 0.250 0.225 0.200 0.175 0.150 0.125 0.100 0.075 0.050 0.025 0.000
  let check = 0.010 + (step + 1) * 10.040 - 1e-3
  let lost = 0
  foreach cell 1 2 3 4
    meas tran high find v(x{$cell}.q) at=$&check
    meas tran low find v(x{$cell}.qb) at=$&check
    let lost = lost + ((high - low) lt (0.3 * supply))
  end
  foreach cell 5 6 7 8
    meas tran high find v(x{$cell}.qb) at=$&check
    meas tran low find v(x{$cell}.q) at=$&check
    let lost = lost + ((high - low) lt (0.3 * supply))
  end
  if failed eq 0
    if lost eq 0
      let lowest = $offset
    else
      let failed = 1
    end
  end
  let step = step + 1
end

echo "min_offset_v = $&lowest"
.endc
.end
