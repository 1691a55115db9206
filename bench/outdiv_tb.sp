outdiv testbench: ratios, runt-free start and stop, D changes at 800 MHz (R5)

.param f = 800e6
.param tr = 30p

VDD VDD 0 {vdd}
VCK ckr 0 PULSE(0 {vdd} 1n {tr} {tr} {0.5/f-tr} {1/f})
* One instance on an ideal 800 MHz CKR (50 % duty, 30 ps edges), CKO loaded by obuf's input
* (a real obuf instance) and the cell's own wire load. OE and D are PWL inputs, placed at
* unrelated phases of CKR (CKR rises at 1.015 ns + k * 1.25 ns):
*   window  OE high (ns)          ratio   what it tests
*   W1      10.3 - 20.45          ÷1      start/stop; D 0 -> 3 at 15.2 while running (ignored)
*   W2      30.6 - 75.1           ÷8      D = 3 loaded while stopped; D 3 -> 1 at 50.33 running
*   W3      91.15 - 110.9         ÷2      D = 1 loaded while stopped; D 1 -> 2 at 100.4 running
*   W4      118.8 - 150.2         ÷4      D = 2 loaded; D 2 -> 0 at 130.0 running
*   W5      162.4 - 164.0         ÷1      OE pulse of 1.6 ns (one or two CKR edges)
*   W6      171.7 - 185.3         ÷1      OE low for 0.55 ns at 175.55; D 0 -> 3 at 177 running
*   W7      192.9 - 198.6         ÷8      OE pulse of 5.7 ns: the count passes 4, so one whole
*                                           ÷8 high pulse must follow, then a stop
* Every CKO edge from 8 ns on is found from the waveform (linear interpolation on a 5 ps grid).
* Each pulse, high or low, is taken against the period of the window in which it starts
* (window i spans OE rising to OE falling + (R_i + 4) CKR periods); an edge outside every
* window is a spurious pulse (its pulse counts as 0 %).
* outdiv_min_pulse_pct: the shortest pulse as % of its window's period (>= 45).
* outdiv_wrong_d: windows W1-W4 and W6 whose consecutive CKO rising edges are not R_i CKR
*   periods apart (within 0.1 CKR period), or that have fewer than two such periods, plus
*   spurious edges, plus windows after which CKO is not low.
* outdiv_power_mw: outdiv's supply plus the CKR source's power into it, at ÷1 over 4 whole
*   CKR cycles (14.765-19.765 ns); obuf has its own supply and is not in it.
* Before 8 ns OE is low and the cell settles from its power-up state (not judged).
VOE oe 0 PWL(0 0 10.275n 0 10.325n {vdd} 20.425n {vdd} 20.475n 0 30.575n 0 30.625n {vdd} 75.075n {vdd} 75.125n 0 91.125n 0 91.175n {vdd} 110.875n {vdd} 110.925n 0 118.775n 0 118.825n {vdd} 150.175n {vdd} 150.225n 0 162.375n 0 162.425n {vdd} 163.975n {vdd} 164.025n 0 171.675n 0 171.725n {vdd} 175.525n {vdd} 175.575n 0 176.075n 0 176.125n {vdd} 185.275n {vdd} 185.325n 0 192.875n 0 192.925n {vdd} 198.575n {vdd} 198.625n 0)
VD0 d0 0 PWL(0 0 15.175n 0 15.225n {vdd} 100.375n {vdd} 100.425n 0 176.975n 0 177.025n {vdd})
VD1 d1 0 PWL(0 0 15.175n 0 15.225n {vdd} 50.305n {vdd} 50.355n 0 100.375n 0 100.425n {vdd} 129.975n {vdd} 130.025n 0 176.975n 0 177.025n {vdd})
XDUT ckr d0 d1 oe cko VDD 0 outdiv
VDDB vddb 0 {vdd}
XBUF cko clk_adc vddb 0 obuf
CADC clk_adc 0 150f

.options method=trap klu
.tran 5p 216n

.control
set num_threads=1
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = vd/2
let pin = -i(vdd)*v(vdd) - i(vck)*v(ckr)
let pw = -1
meas tran pw avg pin from=14.765n to=19.765n
let pmw = pw*1e3
set pmw_s = "$&pmw"
set vh_s = "$&vh"
linearize v(cko)
let vh = $vh_s
let pmw = $pmw_s
let tt = time
let vv = v(cko)
let n = length(tt)
let rts = vector(400)*0
let fts = vector(400)*0
let nr = 0
let nf = 0
let i = 1
while tt[i] < 8n
  let i = i + 1
end
let cko_low_at_8n = 1
if vv[i] > vh
  let cko_low_at_8n = 0
end
while i < n
  let a0 = vv[i-1]
  let b0 = vv[i]
  if a0 < vh
    if b0 >= vh
      let rts[nr] = tt[i-1] + (vh - a0)/(b0 - a0)*(tt[i]-tt[i-1])
      let nr = nr + 1
    end
  else
    if b0 < vh
      let fts[nf] = tt[i-1] + (vh - a0)/(b0 - a0)*(tt[i]-tt[i-1])
      let nf = nf + 1
    end
  end
  let i = i + 1
end
let tck = 1.25n

compose wst values 10.3n 30.6n 91.15n 118.8n 162.4n 171.7n 192.9n
compose wen values 26.700n 90.100n 118.400n 160.200n 170.250n 191.550n 213.600n
compose wr values 1 8 2 4 1 1 8
compose wlong values 1 1 1 1 0 1 0
let nw = 7
let wrong = 0
let minpct = 1000
* a window index for an edge time: -1 if outside every window
* high pulses: rise k to the first fall after it; low pulses: fall k to the first rise after it
let k = 0
while k < nr
  let t0 = rts[k]
  let w = -1
  let j = 0
  while j < nw
    if (t0 >= wst[j]) & (t0 <= wen[j])
      let w = j
    end
    let j = j + 1
  end
  let m = 0
  let t1 = -1
  while m < nf
    if (fts[m] > t0) & (t1 < 0)
      let t1 = fts[m]
    end
    let m = m + 1
  end
  if w < 0
    let wrong = wrong + 1
    let pct = 0
  else
    if t1 < 0
      let pct = 1000
    else
      let pct = (t1 - t0)/(wr[w]*tck)*100
    end
  end
  if pct < minpct
    let minpct = pct
  end
  let k = k + 1
end
let k = 0
while k < nf
  let t0 = fts[k]
  let w = -1
  let j = 0
  while j < nw
    if (t0 >= wst[j]) & (t0 <= wen[j])
      let w = j
    end
    let j = j + 1
  end
  let m = 0
  let t1 = -1
  while m < nr
    if (rts[m] > t0) & (t1 < 0)
      let t1 = rts[m]
    end
    let m = m + 1
  end
  if w < 0
    let wrong = wrong + 1
    let pct = 0
  else
    if t1 < 0
      let pct = 1000
    else
      let pct = (t1 - t0)/(wr[w]*tck)*100
    end
  end
  if pct < minpct
    let minpct = pct
  end
  let k = k + 1
end
* ratio check per long window; CKO low at each window's end
let j = 0
while j < nw
  let np = 0
  let bad = 0
  let k = 1
  while k < nr
    if (rts[k-1] >= wst[j]) & (rts[k] <= wen[j])
      let np = np + 1
      if abs(rts[k] - rts[k-1] - wr[j]*tck) > 0.1*tck
        let bad = 1
      end
    end
    let k = k + 1
  end
  if (wlong[j] = 1) & ((bad = 1) | (np < 2))
    let wrong = wrong + 1
  end
  let ie = floor((wen[j] - tt[0])/(tt[1] - tt[0]))
  if vv[ie] > vh
    let wrong = wrong + 1
  end
  let jj = j + 1
  let rj = wr[j]
  echo window $&jj ratio $&rj : $&np periods checked, bad = $&bad
  let j = j + 1
end
if cko_low_at_8n = 0
  let wrong = wrong + 1
end
echo cko rising edges $&nr falling edges $&nf
echo outdiv_min_pulse_pct = $&minpct
echo outdiv_wrong_d = $&wrong
if pmw > 0
  echo outdiv_power_mw = $&pmw
else
  echo outdiv_power_mw measure failed
end
rusage time
.endc
.end
