wenkeep standby current, clock stopped
.include cells/wk_array.spice
.include cells/wk_array_load.spice
.include cells/wk_macro.spice
.include build/states/standby_state.spice
.option klu method=gear reltol=1e-3 abstol=1e-15

vdd vdd 0 {vdd}
vddh vddh 0 {vdd + vddh_offset}

* host asleep: clock, enable and every other pin low behind 1 kOhm
vhost host 0 0
rclk clk host 1k
ren en host 1k
rwe we host 1k
ra0 a0 host 1k
ra1 a1 host 1k
ra2 a2 host 1k
ra3 a3 host 1k
rd0 d0 host 1k
rd1 d1 host 1k
rd2 d2 host 1k
rd3 d3 host 1k
rd4 d4 host 1k
rd5 d5 host 1k
rd6 d6 host 1k
rd7 d7 host 1k
rd8 d8 host 1k
rd9 d9 host 1k
rd10 d10 host 1k
rd11 d11 host 1k
rd12 d12 host 1k
rd13 d13 host 1k
rd14 d14 host 1k
rd15 d15 host 1k
rtrim0 trim0 host 1k
rtrim1 trim1 host 1k
rtrim2 trim2 host 1k

xmacro clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vddh 0 wk_macro

cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* The cell stack nodes keep moving at leakage speed for about a second, which hardly moves the
* supply current. The current is taken over the last 5 ms of 50 ms, and standby_drift_pct
* compares it with a window 25 ms earlier.
.save i(vdd) i(vddh)
.tran 1m 50m 0 2m
.meas tran vdd_early avg i(vdd) from=20m to=25m
.meas tran vddh_early avg i(vddh) from=20m to=25m
.meas tran vdd_late avg i(vdd) from=45m to=50m
.meas tran vddh_late avg i(vddh) from=45m to=50m
.meas tran standby_na param='-(vdd_late + vddh_late) * 1e9'
.meas tran standby_drift_pct param='100 * (vdd_late + vddh_late - vdd_early - vddh_early) / (vdd_late + vddh_late)'
.end
