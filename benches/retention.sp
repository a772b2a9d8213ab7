wenkeep data retention voltage, 20 bitcells with VDD and VDDH stepped down
* abstol 1e-15 gave the same figure at over fifty times the run time
.option klu method=gear reltol=1e-3 abstol=1e-14

* each step ramps both supplies down, holds them for 10 s, restores them and checks every cell
vdd vdd 0 pwl(0 {vdd}
+ 0.010 {vdd} 0.011 {0.6} 10.011 {0.6} 10.012 {vdd}
+ 10.042 {vdd} 10.043 {0.55} 20.043 {0.55} 20.044 {vdd}
+ 20.074 {vdd} 20.075 {0.5} 30.075 {0.5} 30.076 {vdd}
+ 30.106 {vdd} 30.107 {0.45} 40.107 {0.45} 40.108 {vdd}
+ 40.138 {vdd} 40.139 {0.4} 50.139 {0.4} 50.140 {vdd}
+ 50.170 {vdd} 50.171 {0.35} 60.171 {0.35} 60.172 {vdd}
+ 60.202 {vdd} 60.203 {0.3} 70.203 {0.3} 70.204 {vdd}
+ 70.234 {vdd} 70.235 {0.25} 80.235 {0.25} 80.236 {vdd}
+ 80.266 {vdd} 80.267 {0.2} 90.267 {0.2} 90.268 {vdd}
+ 90.298 {vdd} 90.299 {0.15} 100.299 {0.15} 100.300 {vdd})
vddh vddh 0 pwl(0 {vdd+vddh_offset}
+ 0.010 {vdd+vddh_offset} 0.011 {0.6+vddh_offset} 10.011 {0.6+vddh_offset} 10.012 {vdd+vddh_offset}
+ 10.042 {vdd+vddh_offset} 10.043 {0.55+vddh_offset} 20.043 {0.55+vddh_offset} 20.044 {vdd+vddh_offset}
+ 20.074 {vdd+vddh_offset} 20.075 {0.5+vddh_offset} 30.075 {0.5+vddh_offset} 30.076 {vdd+vddh_offset}
+ 30.106 {vdd+vddh_offset} 30.107 {0.45+vddh_offset} 40.107 {0.45+vddh_offset} 40.108 {vdd+vddh_offset}
+ 40.138 {vdd+vddh_offset} 40.139 {0.4+vddh_offset} 50.139 {0.4+vddh_offset} 50.140 {vdd+vddh_offset}
+ 50.170 {vdd+vddh_offset} 50.171 {0.35+vddh_offset} 60.171 {0.35+vddh_offset} 60.172 {vdd+vddh_offset}
+ 60.202 {vdd+vddh_offset} 60.203 {0.3+vddh_offset} 70.203 {0.3+vddh_offset} 70.204 {vdd+vddh_offset}
+ 70.234 {vdd+vddh_offset} 70.235 {0.25+vddh_offset} 80.235 {0.25+vddh_offset} 80.236 {vdd+vddh_offset}
+ 80.266 {vdd+vddh_offset} 80.267 {0.2+vddh_offset} 90.267 {0.2+vddh_offset} 90.268 {vdd+vddh_offset}
+ 90.298 {vdd+vddh_offset} 90.299 {0.15+vddh_offset} 100.299 {0.15+vddh_offset} 100.300 {vdd+vddh_offset})

* standby bias: word lines off at vddh, both write bitlines at rest at vdd, read bitline precharged
x1 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x2 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x3 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x4 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x5 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x6 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x7 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x8 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x9 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x10 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x11 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x12 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x13 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x14 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x15 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x16 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x17 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x18 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x19 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell
x20 vddh 0 vddh vdd vdd vdd vdd 0 wk_bitcell

* cells 1 to 10 hold 1 and cells 11 to 20 hold 0, each its own instance with its own mismatch
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.hq)={vdd} v(x1.fqb)=0 v(x1.fq)={vdd*0.35} v(x1.hqb)={vdd*0.47} v(x1.x)=0
.ic v(x2.q)={vdd} v(x2.qb)=0 v(x2.hq)={vdd} v(x2.fqb)=0 v(x2.fq)={vdd*0.35} v(x2.hqb)={vdd*0.47} v(x2.x)=0
.ic v(x3.q)={vdd} v(x3.qb)=0 v(x3.hq)={vdd} v(x3.fqb)=0 v(x3.fq)={vdd*0.35} v(x3.hqb)={vdd*0.47} v(x3.x)=0
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x4.hq)={vdd} v(x4.fqb)=0 v(x4.fq)={vdd*0.35} v(x4.hqb)={vdd*0.47} v(x4.x)=0
.ic v(x5.q)={vdd} v(x5.qb)=0 v(x5.hq)={vdd} v(x5.fqb)=0 v(x5.fq)={vdd*0.35} v(x5.hqb)={vdd*0.47} v(x5.x)=0
.ic v(x6.q)={vdd} v(x6.qb)=0 v(x6.hq)={vdd} v(x6.fqb)=0 v(x6.fq)={vdd*0.35} v(x6.hqb)={vdd*0.47} v(x6.x)=0
.ic v(x7.q)={vdd} v(x7.qb)=0 v(x7.hq)={vdd} v(x7.fqb)=0 v(x7.fq)={vdd*0.35} v(x7.hqb)={vdd*0.47} v(x7.x)=0
.ic v(x8.q)={vdd} v(x8.qb)=0 v(x8.hq)={vdd} v(x8.fqb)=0 v(x8.fq)={vdd*0.35} v(x8.hqb)={vdd*0.47} v(x8.x)=0
.ic v(x9.q)={vdd} v(x9.qb)=0 v(x9.hq)={vdd} v(x9.fqb)=0 v(x9.fq)={vdd*0.35} v(x9.hqb)={vdd*0.47} v(x9.x)=0
.ic v(x10.q)={vdd} v(x10.qb)=0 v(x10.hq)={vdd} v(x10.fqb)=0 v(x10.fq)={vdd*0.35} v(x10.hqb)={vdd*0.47} v(x10.x)=0
.ic v(x11.qb)={vdd} v(x11.q)=0 v(x11.hqb)={vdd} v(x11.fq)=0 v(x11.fqb)={vdd*0.35} v(x11.hq)={vdd*0.47} v(x11.x)=0
.ic v(x12.qb)={vdd} v(x12.q)=0 v(x12.hqb)={vdd} v(x12.fq)=0 v(x12.fqb)={vdd*0.35} v(x12.hq)={vdd*0.47} v(x12.x)=0
.ic v(x13.qb)={vdd} v(x13.q)=0 v(x13.hqb)={vdd} v(x13.fq)=0 v(x13.fqb)={vdd*0.35} v(x13.hq)={vdd*0.47} v(x13.x)=0
.ic v(x14.qb)={vdd} v(x14.q)=0 v(x14.hqb)={vdd} v(x14.fq)=0 v(x14.fqb)={vdd*0.35} v(x14.hq)={vdd*0.47} v(x14.x)=0
.ic v(x15.qb)={vdd} v(x15.q)=0 v(x15.hqb)={vdd} v(x15.fq)=0 v(x15.fqb)={vdd*0.35} v(x15.hq)={vdd*0.47} v(x15.x)=0
.ic v(x16.qb)={vdd} v(x16.q)=0 v(x16.hqb)={vdd} v(x16.fq)=0 v(x16.fqb)={vdd*0.35} v(x16.hq)={vdd*0.47} v(x16.x)=0
.ic v(x17.qb)={vdd} v(x17.q)=0 v(x17.hqb)={vdd} v(x17.fq)=0 v(x17.fqb)={vdd*0.35} v(x17.hq)={vdd*0.47} v(x17.x)=0
.ic v(x18.qb)={vdd} v(x18.q)=0 v(x18.hqb)={vdd} v(x18.fq)=0 v(x18.fqb)={vdd*0.35} v(x18.hq)={vdd*0.47} v(x18.x)=0
.ic v(x19.qb)={vdd} v(x19.q)=0 v(x19.hqb)={vdd} v(x19.fq)=0 v(x19.fqb)={vdd*0.35} v(x19.hq)={vdd*0.47} v(x19.x)=0
.ic v(x20.qb)={vdd} v(x20.q)=0 v(x20.hqb)={vdd} v(x20.fq)=0 v(x20.fqb)={vdd*0.35} v(x20.hq)={vdd*0.47} v(x20.x)=0

.control
save v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb) v(x16.q) v(x16.qb) v(x17.q) v(x17.qb) v(x18.q) v(x18.qb) v(x19.q) v(x19.qb) v(x20.q) v(x20.qb) v(vdd)
tran 50m 100.34 0 200m

* a step passes when, 19 ms after the supplies return, every cell's high node stands half of the
* held level above its low node, which fails a cell in the both-low state. at 0 c a kept 1 takes
* seconds to climb back, so the threshold follows the held level rather than vdd
let drv = v(vdd)[0]
let failed = 0
let step = 0
foreach level 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15
  let check = (step + 1) * 10.032 - 1e-3
  let wrong = 0
  foreach cell 1 2 3 4 5 6 7 8 9 10
    meas tran high find v(x{$cell}.q) at=$&check
    meas tran low find v(x{$cell}.qb) at=$&check
    let wrong = wrong + (high - low lt $level / 2)
  end
  foreach cell 11 12 13 14 15 16 17 18 19 20
    meas tran high find v(x{$cell}.qb) at=$&check
    meas tran low find v(x{$cell}.q) at=$&check
    let wrong = wrong + (high - low lt $level / 2)
  end
  if failed eq 0
    if wrong eq 0
      let drv = $level
    else
      let failed = 1
    end
  end
  let step = step + 1
end

echo "drv_v = $&drv"
.endc
.end
