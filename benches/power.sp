wenkeep active power, write and read of one word alternating at 1 MHz
.include cells/wk_array.spice
.include cells/wk_array_load.spice
.include cells/wk_macro.spice
.include build/states/power_state.spice
.option klu method=gear reltol=2e-3 abstol=1e-12 chgtol=1e-16 trtol=10

vdd vdd 0 {vdd}
vddh vddh 0 {vdd + vddh_offset}

* clock 300 ns to 800 ns of every cycle, inputs change at the 200 ns hold limit
vclk clk_drive 0 pulse(0 {vdd} 297.5n 5n 5n 495n 1000n)
vwe we_drive 0 pulse({vdd} 0 997.5n 5n 5n 995n 2000n)
vhigh high 0 {vdd}
vlow low 0 0

* data flips on every write: even bits 1 then 0, odd bits the reverse
vdeven deven 0 pulse({vdd} 0 1997.5n 5n 5n 1995n 4000n)
vdodd dodd 0 pulse(0 {vdd} 1997.5n 5n 5n 1995n 4000n)

* address 5, trim code 3
rclk clk_drive clk 1k
ren high en 1k
rwe we_drive we 1k
ra0 high a0 1k
ra1 low a1 1k
ra2 high a2 1k
ra3 low a3 1k
rd0 deven d0 1k
rd1 dodd d1 1k
rd2 deven d2 1k
rd3 dodd d3 1k
rd4 deven d4 1k
rd5 dodd d5 1k
rd6 deven d6 1k
rd7 dodd d7 1k
rd8 deven d8 1k
rd9 dodd d9 1k
rd10 deven d10 1k
rd11 dodd d11 1k
rd12 deven d12 1k
rd13 dodd d13 1k
rd14 deven d14 1k
rd15 dodd d15 1k
rtrim0 high trim0 1k
rtrim1 high trim1 1k
rtrim2 low trim2 1k

* routed wire of each input pin
cw_clk clk 0 20f
cw_en en 0 20f
cw_we we 0 20f
cw_a0 a0 0 20f
cw_a1 a1 0 20f
cw_a2 a2 0 20f
cw_a3 a3 0 20f
cw_d0 d0 0 20f
cw_d1 d1 0 20f
cw_d2 d2 0 20f
cw_d3 d3 0 20f
cw_d4 d4 0 20f
cw_d5 d5 0 20f
cw_d6 d6 0 20f
cw_d7 d7 0 20f
cw_d8 d8 0 20f
cw_d9 d9 0 20f
cw_d10 d10 0 20f
cw_d11 d11 0 20f
cw_d12 d12 0 20f
cw_d13 d13 0 20f
cw_d14 d14 0 20f
cw_d15 d15 0 20f
cw_trim0 trim0 0 20f
cw_trim1 trim1 0 20f
cw_trim2 trim2 0 20f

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

.control
save i(vdd) i(vddh) v(vdd) v(vddh) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 1n 10u 0 20n

* the first write and read pair settles the lines, the next four pairs are averaged
meas tran ivdd avg i(vdd) from=2u to=10u
meas tran ivddh avg i(vddh) from=2u to=10u
let power = -(ivdd * v(vdd)[0] + ivddh * v(vddh)[0]) * 1e6

* reads end at 2 us, 4 us and so on, with 0x5555 written before the first and flipped before each next
let middle = v(vdd)[0] / 2
let errors = 0
let read = 0
foreach at 1.99e-6 3.99e-6 5.99e-6 7.99e-6 9.99e-6
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q$bit) at=$at
    let sum = $bit + read
    let want = 1 - (sum - 2 * floor(sum / 2))
    let got = level gt middle
    let errors = errors + abs(got - want)
  end
  let read = read + 1
end

echo "power_uw = $&power"
echo "read_bit_errors = $&errors"
.endc
.end
