obuf testbench: edges and duty into the ADC's 150 fF at 800 MHz

.param f = 800e6
.param tr = 50p

VDD VDD 0 {vdd}
* Input: an ideal 800 MHz edge, 50 % duty, 50 ps 0-100 % edges (about what outdiv's output
* gate gives at ÷1), so the duty printed is the buffer's own distortion.
* Load: 150 fF (the ADC's clock pin) plus the cell's own wire-load estimate.
* rise_ps, fall_ps: 10-90 % at CLK_ADC, averaged over 8 edges each after 4 settling cycles.
* duty_pct: CLK_ADC high time at VDD/2 over the period, averaged over 8 cycles.
* obuf_power_mw: the buffer's supply over 8 whole cycles (10 ns); the load's C V^2 f is in it.
VIN cko 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/f-tr} {1/f})
XB cko clk_adc VDD 0 obuf
CADC clk_adc 0 150f

.options method=trap klu
.tran 1p 17n 0 2p

.control
set num_threads=1
run
let vd = v(vdd)[length(v(vdd))-1]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let tp = 1/800e6
let ok = 1
let tr10 = -1
let tr90 = -1
let tf90 = -1
let tf10 = -1
let tra = -1
let trb = -1
let tfa = -1
let pw = -1
meas tran tr10 when v(clk_adc)=$&v10 rise=5
meas tran tr90 when v(clk_adc)=$&v90 rise=5
meas tran tf90 when v(clk_adc)=$&v90 fall=5
meas tran tf10 when v(clk_adc)=$&v10 fall=5
meas tran tra when v(clk_adc)=$&v50 rise=5
meas tran trb when v(clk_adc)=$&v50 rise=13
meas tran tfa when v(clk_adc)=$&v50 fall=5
* averaged edges: 10-90 of 8 consecutive rises and falls
let rsum = 0
let fsum = 0
let k = 5
while k < 13
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  meas tran a when v(clk_adc)=$&v10 rise=$&k
  meas tran b when v(clk_adc)=$&v90 rise=$&k
  meas tran c when v(clk_adc)=$&v90 fall=$&k
  meas tran d when v(clk_adc)=$&v10 fall=$&k
  if (a < 0) | (b < 0) | (c < 0) | (d < 0)
    let ok = 0
  end
  let rsum = rsum + (b - a)
  let fsum = fsum + (d - c)
  let k = k + 1
end
* high time: falls 5..12 minus rises 5..12 over 8 periods
let hsum = 0
let k = 5
while k < 13
  let a = -1
  let c = -1
  meas tran a when v(clk_adc)=$&v50 rise=$&k
  meas tran c when v(clk_adc)=$&v50 fall=$&k
  if (a < 0) | (c < 0)
    let ok = 0
  end
  if c < a
    let ok = 0
  end
  let hsum = hsum + (c - a)
  let k = k + 1
end
let pin = -i(vdd)*v(vdd)
meas tran pw avg pin from=5n to=15n
if (tra < 0) | (trb < 0) | (pw < 0)
  let ok = 0
end
let per = (trb - tra)/8
if abs(per - tp) > 0.02*tp
  let ok = 0
end
if ok = 1
  let risep = rsum/8*1e12
  let fallp = fsum/8*1e12
  let duty = hsum/8/per*100
  let pmw = pw*1e3
  echo rise_ps = $&risep
  echo fall_ps = $&fallp
  echo duty_pct = $&duty
  echo obuf_power_mw = $&pmw
else
  echo obuf measure failed: no figures printed
end
rusage time
.endc
.end
