fbdiv testbench: count at N = 8, 9, 15, 16 at 800 MHz, 1.6 GHz and 2.0 GHz; power; CKR to FB delay

* 800 MHz is the loop's top rate; with its control at VDD the ring reaches 1.01 GHz at ss, 1.48 GHz
* at tt and 2.25 GHz at ff (ring bench), so 2.0 GHz falls short of the ff maximum (pending)
.param fa = 800e6
.param fb = 1.6e9
.param fc = 2.0e9
.param tr = 20p

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}
VCKA cka 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fa-tr} {1/fa})
VCKB ckb 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fb-tr} {1/fb})
VCKC ckc 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fc-tr} {1/fc})
VCKP ckp 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/fa-tr} {1/fa})
VRST rst 0 PWL(0 {vdd} 5n {vdd} 5.05n 0)

* each FB drives 20 fF: edgeshape, pfd_tri and the logic's counters
X8a cka 0 0 0 VDD 0 rst fb8a VDD 0 fbdiv
X9a cka VDD 0 0 VDD 0 rst fb9a VDD 0 fbdiv
X15a cka VDD VDD VDD VDD 0 rst fb15a VDD 0 fbdiv
X16a cka 0 0 0 0 VDD rst fb16a VDD 0 fbdiv
X8b ckb 0 0 0 VDD 0 rst fb8b VDD 0 fbdiv
X9b ckb VDD 0 0 VDD 0 rst fb9b VDD 0 fbdiv
X15b ckb VDD VDD VDD VDD 0 rst fb15b VDD 0 fbdiv
X16b ckb 0 0 0 0 VDD rst fb16b VDD 0 fbdiv
X8c ckc 0 0 0 VDD 0 rst fb8c VDD 0 fbdiv
X9c ckc VDD 0 0 VDD 0 rst fb9c VDD 0 fbdiv
X15c ckc VDD VDD VDD VDD 0 rst fb15c VDD 0 fbdiv
X16c ckc 0 0 0 0 VDD rst fb16c VDD 0 fbdiv
CL8a fb8a 0 20f
CL9a fb9a 0 20f
CL15a fb15a 0 20f
CL16a fb16a 0 20f
CL8b fb8b 0 20f
CL9b fb9b 0 20f
CL15b fb15b 0 20f
CL16b fb16b 0 20f
CL8c fb8c 0 20f
CL9c fb9c 0 20f
CL15c fb15c 0 20f
CL16c fb16c 0 20f
* power at 800 MHz, N = 16, on its own supply; the clock source's power into CKR is counted
XP ckp 0 0 0 0 VDD rst fbp VDDP 0 fbdiv
CLP fbp 0 20f

.options method=trap klu
.save v(vdd) v(vddp) i(vddp) i(vckp) v(ckp) v(fb8a) v(fb9a) v(fb15a) v(fb16a) v(fb8b) v(fb9b) v(fb15b) v(fb16b) v(fb8c) v(fb9c) v(fb15c) v(fb16c)

.control
set num_threads=1
tran 20p 66n
let vh = v(vdd)[length(v(vdd))-1]/2
* two FB periods after reset (rising edges 1 to 3), each N CKR periods within a quarter period;
* a missing edge leaves -1 and counts as wrong
set wa = 0
set wb = 0
set wc = 0
foreach k 1 2 3
  if $k = 1
    set s = a
    let tck = 1/800e6
  end
  if $k = 2
    set s = b
    let tck = 1/1.6e9
  end
  if $k = 3
    set s = c
    let tck = 1/2.0e9
  end
  foreach n 8 9 15 16
    let r1 = -1
    let r2 = -1
    let r3 = -1
    meas tran r1 when v(fb$n$s)=$&vh rise=1
    meas tran r2 when v(fb$n$s)=$&vh rise=2
    meas tran r3 when v(fb$n$s)=$&vh rise=3
    let bad = (r1 lt 0) | (abs(r2 - r1 - $n*tck) gt 0.25*tck) | (abs(r3 - r2 - $n*tck) gt 0.25*tck)
    let per = (r3 - r1)/(2*tck)
    echo "periods_in_ckr_n$n$s = $&per"
    if bad gt 0
      echo "wrong count: N = $n, set $s"
      if $k = 1
        let t = $wa + 1
        set wa = "$&t"
      end
      if $k = 2
        let t = $wb + 1
        set wb = "$&t"
      end
      if $k = 3
        let t = $wc + 1
        set wc = "$&t"
      end
    end
  end
end
let nwrong = $wa + $wb
echo "fbdiv_wrong_n = $&nwrong"
echo "fbdiv_wrong_n_2g0 = $wc"
* power over two FB periods (40 ns) after the first FB edge
let pin = -i(vddp)*v(vddp) - i(vckp)*v(ckp)
let pw = -1
meas tran pw avg pin from=24n to=64n
if pw gt 0
  let pmw = pw*1e3
  echo "fbdiv_power_mw = $&pmw"
else
  echo "ERROR: fbdiv power not measured"
end
* CKR (50 %) to FB (50 %) at 800 MHz, N = 16, second FB edge
let r2 = -1
meas tran r2 when v(fb16a)=$&vh rise=2
if r2 gt 0
  let t1 = 1/800e6
  let tck = 1n + 0.5*20p + floor((r2 - 1n - 0.5*20p)/t1)*t1
  let dly = (r2 - tck)*1e12
  echo "fb_delay_ps = $&dly"
else
  echo "ERROR: fb_delay_ps not measured"
end
rusage time
.endc
.end
