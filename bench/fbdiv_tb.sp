fbdiv_tb: feedback divider count at N = 8, 9, 15, 16 at 800 MHz and at the fast corner rate
* Ideal CKR square waves: ck1 at 800 MHz (the loop's top rate), ck2 at fhi = 1.6 GHz, the ring's
* fastest rate (ff, control at VDD). 1.6 GHz is held at every corner, above the 1.1 GHz that the
* slow corner requires.
* Each FB drives 20 fF (edgeshape, pfd_tri and the logic's counters) plus the cell's own wire load.
* RST is high for the first 5 ns, then the dividers count. For each instance two FB periods
* (rising edges 1 to 3 after reset) must each be N CKR periods within a quarter CKR period.
* A missing edge leaves its time at -1 and makes that instance wrong.
* Power: a separate instance at 800 MHz, N = 16, with its own supply and own CKR source, over
* two whole FB periods (40 ns, from 24 ns); the CKR source's power into the cell's clock input is included.
* fb_delay_ps: CKR rising (50 %) to FB rising (50 %) at 800 MHz, N = 16.

.param fck1 = 800e6
.param fhi = 1.6e9
.param tr1 = 30p
.param tr2 = 20p

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VCK1 ck1 0 PULSE(0 {vdd} 1n {tr1} {tr1} {0.5/fck1-tr1} {1/fck1})
VCK2 ck2 0 PULSE(0 {vdd} 1n {tr2} {tr2} {0.5/fhi-tr2} {1/fhi})
VCKP ckp 0 PULSE(0 {vdd} 1n {tr1} {tr1} {0.5/fck1-tr1} {1/fck1})
VRST rst 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)

X8a ck1 0 0 0 VDD 0 rst fb8a VDD 0 fbdiv
CL8a fb8a 0 20f
X9a ck1 VDD 0 0 VDD 0 rst fb9a VDD 0 fbdiv
CL9a fb9a 0 20f
X15a ck1 VDD VDD VDD VDD 0 rst fb15a VDD 0 fbdiv
CL15a fb15a 0 20f
X16a ck1 0 0 0 0 VDD rst fb16a VDD 0 fbdiv
CL16a fb16a 0 20f
X8b ck2 0 0 0 VDD 0 rst fb8b VDD 0 fbdiv
CL8b fb8b 0 20f
X9b ck2 VDD 0 0 VDD 0 rst fb9b VDD 0 fbdiv
CL9b fb9b 0 20f
X15b ck2 VDD VDD VDD VDD 0 rst fb15b VDD 0 fbdiv
CL15b fb15b 0 20f
X16b ck2 0 0 0 0 VDD rst fb16b VDD 0 fbdiv
CL16b fb16b 0 20f
XP ckp 0 0 0 0 VDD rst fbp VDDP 0 fbdiv
CLP fbp 0 20f

.options method=trap
.tran 5p 66n

.control
set num_threads=1
run
let vh = v(vdd)[length(v(vdd))-1]/2
let fck1 = 800e6
let t1 = 1/fck1
let fhi = 1.6e9
let t2 = 1/fhi
let nwrong = 0
let nwrong_hi = 0

let r1_8a = -1
meas tran r1_8a when v(fb8a)=$&vh rise=1
let r2_8a = -1
meas tran r2_8a when v(fb8a)=$&vh rise=2
let r3_8a = -1
meas tran r3_8a when v(fb8a)=$&vh rise=3
let bad_8a = 0
if abs(r2_8a - r1_8a - 8*t1) > 0.25*t1
  let bad_8a = 1
end
if abs(r3_8a - r2_8a - 8*t1) > 0.25*t1
  let bad_8a = 1
end
if r1_8a < 0
  let bad_8a = 1
end
let per_8a = (r3_8a - r1_8a)/(2*t1)
echo fbdiv_N8_800M_periods_in_ckr = $&per_8a
let nwrong = nwrong + bad_8a
let r1_9a = -1
meas tran r1_9a when v(fb9a)=$&vh rise=1
let r2_9a = -1
meas tran r2_9a when v(fb9a)=$&vh rise=2
let r3_9a = -1
meas tran r3_9a when v(fb9a)=$&vh rise=3
let bad_9a = 0
if abs(r2_9a - r1_9a - 9*t1) > 0.25*t1
  let bad_9a = 1
end
if abs(r3_9a - r2_9a - 9*t1) > 0.25*t1
  let bad_9a = 1
end
if r1_9a < 0
  let bad_9a = 1
end
let per_9a = (r3_9a - r1_9a)/(2*t1)
echo fbdiv_N9_800M_periods_in_ckr = $&per_9a
let nwrong = nwrong + bad_9a
let r1_15a = -1
meas tran r1_15a when v(fb15a)=$&vh rise=1
let r2_15a = -1
meas tran r2_15a when v(fb15a)=$&vh rise=2
let r3_15a = -1
meas tran r3_15a when v(fb15a)=$&vh rise=3
let bad_15a = 0
if abs(r2_15a - r1_15a - 15*t1) > 0.25*t1
  let bad_15a = 1
end
if abs(r3_15a - r2_15a - 15*t1) > 0.25*t1
  let bad_15a = 1
end
if r1_15a < 0
  let bad_15a = 1
end
let per_15a = (r3_15a - r1_15a)/(2*t1)
echo fbdiv_N15_800M_periods_in_ckr = $&per_15a
let nwrong = nwrong + bad_15a
let r1_16a = -1
meas tran r1_16a when v(fb16a)=$&vh rise=1
let r2_16a = -1
meas tran r2_16a when v(fb16a)=$&vh rise=2
let r3_16a = -1
meas tran r3_16a when v(fb16a)=$&vh rise=3
let bad_16a = 0
if abs(r2_16a - r1_16a - 16*t1) > 0.25*t1
  let bad_16a = 1
end
if abs(r3_16a - r2_16a - 16*t1) > 0.25*t1
  let bad_16a = 1
end
if r1_16a < 0
  let bad_16a = 1
end
let per_16a = (r3_16a - r1_16a)/(2*t1)
echo fbdiv_N16_800M_periods_in_ckr = $&per_16a
let nwrong = nwrong + bad_16a
let r1_8b = -1
meas tran r1_8b when v(fb8b)=$&vh rise=1
let r2_8b = -1
meas tran r2_8b when v(fb8b)=$&vh rise=2
let r3_8b = -1
meas tran r3_8b when v(fb8b)=$&vh rise=3
let bad_8b = 0
if abs(r2_8b - r1_8b - 8*t2) > 0.25*t2
  let bad_8b = 1
end
if abs(r3_8b - r2_8b - 8*t2) > 0.25*t2
  let bad_8b = 1
end
if r1_8b < 0
  let bad_8b = 1
end
let per_8b = (r3_8b - r1_8b)/(2*t2)
echo fbdiv_N8_fhi_periods_in_ckr = $&per_8b
let nwrong = nwrong + bad_8b
let nwrong_hi = nwrong_hi + bad_8b
let r1_9b = -1
meas tran r1_9b when v(fb9b)=$&vh rise=1
let r2_9b = -1
meas tran r2_9b when v(fb9b)=$&vh rise=2
let r3_9b = -1
meas tran r3_9b when v(fb9b)=$&vh rise=3
let bad_9b = 0
if abs(r2_9b - r1_9b - 9*t2) > 0.25*t2
  let bad_9b = 1
end
if abs(r3_9b - r2_9b - 9*t2) > 0.25*t2
  let bad_9b = 1
end
if r1_9b < 0
  let bad_9b = 1
end
let per_9b = (r3_9b - r1_9b)/(2*t2)
echo fbdiv_N9_fhi_periods_in_ckr = $&per_9b
let nwrong = nwrong + bad_9b
let nwrong_hi = nwrong_hi + bad_9b
let r1_15b = -1
meas tran r1_15b when v(fb15b)=$&vh rise=1
let r2_15b = -1
meas tran r2_15b when v(fb15b)=$&vh rise=2
let r3_15b = -1
meas tran r3_15b when v(fb15b)=$&vh rise=3
let bad_15b = 0
if abs(r2_15b - r1_15b - 15*t2) > 0.25*t2
  let bad_15b = 1
end
if abs(r3_15b - r2_15b - 15*t2) > 0.25*t2
  let bad_15b = 1
end
if r1_15b < 0
  let bad_15b = 1
end
let per_15b = (r3_15b - r1_15b)/(2*t2)
echo fbdiv_N15_fhi_periods_in_ckr = $&per_15b
let nwrong = nwrong + bad_15b
let nwrong_hi = nwrong_hi + bad_15b
let r1_16b = -1
meas tran r1_16b when v(fb16b)=$&vh rise=1
let r2_16b = -1
meas tran r2_16b when v(fb16b)=$&vh rise=2
let r3_16b = -1
meas tran r3_16b when v(fb16b)=$&vh rise=3
let bad_16b = 0
if abs(r2_16b - r1_16b - 16*t2) > 0.25*t2
  let bad_16b = 1
end
if abs(r3_16b - r2_16b - 16*t2) > 0.25*t2
  let bad_16b = 1
end
if r1_16b < 0
  let bad_16b = 1
end
let per_16b = (r3_16b - r1_16b)/(2*t2)
echo fbdiv_N16_fhi_periods_in_ckr = $&per_16b
let nwrong = nwrong + bad_16b
let nwrong_hi = nwrong_hi + bad_16b

* power, 800 MHz, N = 16: 40 ns = two FB periods, after the first FB edge
let pin = -i(vddp)*v(vddp) - i(vckp)*v(ckp)
let pw = -1
meas tran pw avg pin from=24n to=64n
* CKR to FB delay at 800 MHz (instance 16a, its second FB edge)
let tfb = r2_16a
let tck = 1n + 0.5*30p + floor((tfb - 1n - 0.5*30p)/t1)*t1
let dly = (tfb - tck)*1e12
let fmaxok = 0
if nwrong_hi = 0
  let fmaxok = 1
end
let fhig = fhi/1e9
let pmw = pw*1e3
echo fbdiv_fhi_ghz = $&fhig
echo fbdiv_wrong_n = $&nwrong
echo fbdiv_fmax_ok = $&fmaxok
if pw > 0
  echo fbdiv_power_mw = $&pmw
else
  echo fbdiv_power_mw measure failed
end
if tfb > 0
  echo fb_delay_ps = $&dly
else
  echo fb_delay_ps measure failed
end
.endc
.end
