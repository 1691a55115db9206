pump testbench: 1x pulse charge against pulse width, and the steering gates' swing

* The pump alone, 1x at code 35, VCTRL held by VC at 0.5, 0.9 and 1.3 V. UP1 and DN1 pulse together
* and end together, as pfd_pre's outputs do: one is held at pfd_pre's shortest pulse at the corner
* (the corner's parameter pfd_min_ps), the other runs 1, 1.5, 2 and 3 times it. The charge per pulse
* pair against the varied width has slope I (the leg's DC current at that VCTRL); bench/pump_pulse.py
* takes the worst secant between neighbouring widths, UP and DN, as |slope / I - 1|, and the gates'
* shortfall from their rails in the shortest pulse.
* Last, with no pulses, VR under VC ramps VCTRL from 0.4 to 1.4 V in 1 us and back in 0.5 us;
* dum_lag_mv is the worst |V(VCTRL) - V(DUM)| after the first 100 ns, rising or falling: how
* closely the idle node's buffer makes DUM follow VCTRL while it moves.

* SUPPLY, BIAS AND OUTPUT (VC holds VCTRL; its current is the pump's, positive into the filter;
* VR, in series under it, is 0 V but in the last run's ramp)
VDD VDD 0 {vdd}
IB VDD IBN_PUMP 10u
VC VCTRL VCR DC 0.9
VR VCR 0 DC 0 PWL(0 0 1 0)
VWM WMIN 0 {pfd_min_ps}

* LOGIC INPUTS: the pulse pairs come from PULSE sources re-timed in the control block
VUP1 UP1 0 DC 0 PULSE(0 {vdd} 2n 20p 20p 100p 1)
VDN1 DN1 0 DC 0 PULSE(0 {vdd} 2n 20p 20p 100p 1)
VUP UP 0 DC 0
VDN DN 0 DC 0
VG0 GEAR0 0 DC {vdd}
VG1 GEAR1 0 DC 0
VG2 GEAR2 0 DC 0
VT0 TRIM0 0 DC {vdd}
VT1 TRIM1 0 DC {vdd}
VT2 TRIM2 0 DC 0
VT3 TRIM3 0 DC 0
VT4 TRIM4 0 DC 0
VT5 TRIM5 0 DC {vdd}

* DEVICE UNDER TEST
XDUT UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump

* Each op, and each tran's own operating point, fails Newton from a cold start and is found by
* gmin stepping, which starts from zero: noopiter skips the cold try and moves no point.
.options method=trap klu noopiter
* Each window's charge is read off the running trapezoid integral of i(vc), trap's own charge
* balance (qc after each tran; the window's charge is qc at 8 ns less qc at 1.5 ns). After each
* pulse VC's current rings point to point under trap, and meas integ weighs runs of equal steps by
* Simpson's rules, which do not cancel it. On the extraction (this deck with both readouts on the
* same runs, 2026-12-26), at 5 ps steps meas integ was off the trapezoid by up to 0.13 fC and a
* secant by 3.2 % of I at tt (UP, 1.3 V, first secant: 0.986 against 1.018), and by 0.36 fC and
* 12.9 % at ff (UP, 0.9 V, first secant: 0.876 against 1.006; the figure 12.37 against 10.92 %);
* at 2.5 ps steps the trapezoid moved 0.005 fC and 0.06 % (tt), 0.016 fC and 0.31 % (ff), meas
* integ 0.14 fC and 3.3 % (tt), 0.34 fC and 11.7 % (ff).
.control
set num_threads=1
* VDD's level and pfd_min_ps from their sources, not from an operating point: the op that read
* them cost 409 of 115394 iterations at tt, 288 of 115127 at ss and 744 of 127613 at ff (tt 300.9
* and 308.0 CPU s, within the loaded machine's spread); the same 131 printed figures at each (this
* deck with and without it on the folders of signoff sim signoff/pump.toml pump_pulse --corner tt,
* ss_125C_1v71 and ff_m40C_1v89, 2026-12-27 11:47 to 12:13 UTC)
let hiv = @vdd[dc]
set hi = "$&hiv"
let wmv = @vwm[dc]
set wm = "$&wmv"
echo "pulse_min_ps = $wm"
foreach vc 0.5 0.9 1.3
  alter VC dc = $vc
  if $vc eq 0.5
    set vl = "0v5"
  end
  if $vc eq 0.9
    set vl = "0v9"
  end
  if $vc eq 1.3
    set vl = "1v3"
  end
  * DC currents of the 1x leg at this VCTRL, UP on and DN on
  alter VUP1 dc = $hi
  op
  echo "i_up_{$vl}_a = $&i(vc)"
  alter VUP1 dc = 0
  alter VDN1 dc = $hi
  op
  echo "i_dn_{$vl}_a = $&i(vc)"
  alter VDN1 dc = 0
  * no pulse: the baseline charge over the window
  alter @VUP1[pulse] = [ 0 0 2n 20p 20p 100p 1 ]
  alter @VDN1[pulse] = [ 0 0 2n 20p 20p 100p 1 ]
  tran 5p 8n 0 5p
  let qc = integ(i(vc))
  meas tran q0a find qc at=1.5n
  meas tran q0b find qc at=8n
  let q0 = q0b - q0a
  echo "q_base_{$vl}_c = $&q0"
  * UP varied (DN1 at the shortest pulse), then DN varied; both end at 2.9 ns; m counts half shortest pulses
  foreach side 1 2
    if $side eq 1
      set sd = "up"
    else
      set sd = "dn"
    end
    foreach m 2 3 4 6
      let wv = $m * $wm / 2
      let td = 2.9e-9 - wv * 1e-12
      let tf = 2.9e-9 - $wm * 1e-12
      set tdv = "$&td"
      set tfv = "$&tf"
      set w = "$&wv"
      if $side eq 1
        alter @VUP1[pulse] = [ 0 $hi $tdv 20p 20p {$w}p 1 ]
        alter @VDN1[pulse] = [ 0 $hi $tfv 20p 20p {$wm}p 1 ]
      else
        alter @VDN1[pulse] = [ 0 $hi $tdv 20p 20p {$w}p 1 ]
        alter @VUP1[pulse] = [ 0 $hi $tfv 20p 20p {$wm}p 1 ]
      end
      tran 5p 8n 0 5p
      let qc = integ(i(vc))
      meas tran qqa find qc at=1.5n
      meas tran qqb find qc at=8n
      let qq = qqb - qqa
      echo "q_{$sd}_{$vl}_x{$m}_c = $&qq"
      * both switch gates of each side, in the varied pulse
      meas tran ul_min min v(xdut.u1l) from=1.5n to=4n
      meas tran uh_max max v(xdut.u1h) from=1.5n to=4n
      meas tran dl_min min v(xdut.d1l) from=1.5n to=4n
      meas tran dh_max max v(xdut.d1h) from=1.5n to=4n
      echo "u1l_min_{$sd}_{$vl}_x{$m}_v = $&ul_min"
      echo "u1h_max_{$sd}_{$vl}_x{$m}_v = $&uh_max"
      echo "d1l_min_{$sd}_{$vl}_x{$m}_v = $&dl_min"
      echo "d1h_max_{$sd}_{$vl}_x{$m}_v = $&dh_max"
    end
  end
end
* DUM against a VCTRL ramp, no pulses: 0.4 V to 1.4 V over 0.1 to 1.1 us, back to 0.4 V by 1.6 us
alter @VUP1[pulse] = [ 0 0 2n 20p 20p 100p 1 ]
alter @VDN1[pulse] = [ 0 0 2n 20p 20p 100p 1 ]
alter VC dc = 0.4
alter @VR[pwl] = [ 0 0 100n 0 1.1u 1 1.6u 0 2.2u 0 ]
tran 1n 2.2u
let dlag = v(vctrl) - v(xdut.dum)
meas tran lag_rise max dlag from=100n to=1.1u
meas tran lag_fall min dlag from=1.1u to=2.2u
let dlmv = 1000 * abs(lag_rise)
if abs(lag_fall) > abs(lag_rise)
  let dlmv = 1000 * abs(lag_fall)
end
echo "dum_lag_mv = $&dlmv"
rusage time
.endc
.end
