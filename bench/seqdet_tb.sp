* seqdet bench, the guard of design review R1: the real edgeshape feeding seqdet
* 50 MHz REF, rising edges at 2 ns + 20 ns*n; cycle n is the window from REFP rise n to n+1,
* its verdict is registered at REFP rise n+1 and read 4 ns later. 16 cycles, RST low from 0.5 ns.
* Four edgeshape+seqdet pairs; the control section runs three transients and sets the sources
* of each case before it (one transient of eleven pairs took 4.7 min, three of four take 2).
* run 1, lock cases, edges aligned (LOCK expected in cycles 4..15):
*   k9  REF 50 %, FB high 8.89 ns (N = 9)     k15 REF 50 %, FB high 9.33 ns (N = 15)
*   r45 REF 45 %, FB 50 %                      r55 REF 55 %, FB 50 %
* run 2: sp FB 1 ns late, sn FB 1 ns early (SMALL expected in cycles 4..15, FB as N = 9);
*   lg FB 7 ns late, fs FB 10 % slow (22 ns) (LARGE where it must appear)
* run 3: ff FB 10 % fast (18.18 ns) (LARGE where it must appear); tp FB late by 100 ps + 15 ps*n,
*   tn FB early by the same (tau_w is the error of the first SMALL cycle less half a step);
*   kx REF 45 % with FB of N = 9 (LOCK expected, printed apart as lock_miss_r45_n9).
* A cycle must be LARGE when REFP n meets no FB pulse (no FB edge within W + 0.5 ns of REF
* edge n), or when an FB pulse that meets no REFP (same margin) is checked in it (as it falls,
* W + about 0.8 ns after its edge; not counted within 1 ns of the window's edges).
* Cycles within 0.5 ns of the W boundary are not counted (large_cycles says how many were).
* At 330 ns RST is raised again: every output must be low (rst_fail).
VDD VDD 0 {vdd}
VSS VSS 0 0
* seqdet's own supply (same voltage) for its power
VDDS VDDS 0 {vdd}
VRST RST 0 PWL(0 {vdd} 0.4n {vdd} 0.5n 0 330n 0 330.1n {vdd})
* four pairs; the control section runs three transients, setting the sources of each case
* (run 1: k9 k15 r45 r55; run 2: sp sn lg fs; run 3: ff tp tn kx, kx = REF 45 % with FB of N = 9)
VR1 R1 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
VR2 R2 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
VR3 R3 0 PULSE(0 {vdd} 2n 50p 50p 8.95n 20n)
VR4 R4 0 PULSE(0 {vdd} 2n 50p 50p 10.95n 20n)
VF1 F1 0 PULSE(0 {vdd} 2n 50p 50p 8.84n 20n)
VF2 F2 0 PULSE(0 {vdd} 2n 50p 50p 9.28n 20n)
VF3 F3 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
VF4 F4 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XE1 R1 F1 RP1 FP1 VDD VSS edgeshape
XD1 RP1 FP1 RST LG1 SM1 LK1 VDDS VSS seqdet
XE2 R2 F2 RP2 FP2 VDD VSS edgeshape
XD2 RP2 FP2 RST LG2 SM2 LK2 VDDS VSS seqdet
XE3 R3 F3 RP3 FP3 VDD VSS edgeshape
XD3 RP3 FP3 RST LG3 SM3 LK3 VDDS VSS seqdet
XE4 R4 F4 RP4 FP4 VDD VSS edgeshape
XD4 RP4 FP4 RST LG4 SM4 LK4 VDDS VSS seqdet
* pfd_pre's inputs beside seqdet's on each shaped edge
CPR1 RP1 0 8f
CPF1 FP1 0 8f
CPR2 RP2 0 8f
CPF2 FP2 0 8f
CPR3 RP3 0 8f
CPF3 FP3 0 8f
CPR4 RP4 0 8f
CPF4 FP4 0 8f
.options method=trap
.save v(vdd) i(vdds) v(rp1) v(lk1) v(sm1) v(lg1) v(lk2) v(sm2) v(lg2) v(lk3) v(sm3) v(lg3) v(lk4) v(sm4) v(lg4)
* 50 ps largest step; the edges are placed by the truncation-error control
.tran 50p 340n
.control
set num_threads=1
* counters live in shell variables: each transient makes its own plot
set lock_miss = 0
set lock_miss_kx = 0
set small_miss = 0
set large_miss = 0
set large_cycles = 0
set onehot_miss = 0
set rst_fail = 0
set nfail = 0
set tau_p = -1
set tau_n = -1
set wref = -1
set pseq = -1
foreach r 1 2 3
  if $r eq 2
    alter @vf1[pulse] = [ 0 $vds 3n 50p 50p 8.84n 20n ]
    alter @vf2[pulse] = [ 0 $vds 1n 50p 50p 8.84n 20n ]
    alter @vf3[pulse] = [ 0 $vds 9n 50p 50p 9.95n 20n ]
    alter @vf4[pulse] = [ 0 $vds 2n 50p 50p 10.95n 22n ]
    alter @vr3[pulse] = [ 0 $vds 2n 50p 50p 9.95n 20n ]
    alter @vr4[pulse] = [ 0 $vds 2n 50p 50p 9.95n 20n ]
  end
  if $r eq 3
    alter @vf1[pulse] = [ 0 $vds 2n 50p 50p 9.04n 18.181818n ]
    alter @vf2[pulse] = [ 0 $vds 2.1n 50p 50p 8.84n 20.015n ]
    alter @vf3[pulse] = [ 0 $vds 1.9n 50p 50p 8.84n 19.985n ]
    alter @vf4[pulse] = [ 0 $vds 2n 50p 50p 8.84n 20n ]
    alter @vr4[pulse] = [ 0 $vds 2n 50p 50p 8.95n 20n ]
  end
  tran 50p 340n
  let vsup = vecmax(v(vdd))
  set vds = "$&vsup"
  let vh = vsup/2
  set vhs = "$&vh"
  * case type: 1 lock, 2 small, 3 large, 4 tau_w ramp late, 5 tau_w ramp early, 6 extra lock (kx)
  * f0, tf: first FB edge and FB period (large cases)
  if $r eq 1
    compose ty values 1 1 1 1
    compose f0 values 0 0 0 0
    compose tf values 1 1 1 1
    * W of REFP (4th pulse of case k9), for the LARGE margin
    let wr = -1
    meas tran wr trig v(rp1) val=$vhs rise=4 targ v(rp1) val=$vhs fall=4
    set wref = "$&wr"
    * power of one seqdet, lock cases, cycles 4..15
    let ids = 1
    meas tran ids avg i(vdds) from=82n to=322n
    let pw = -ids*vsup/4
    set pseq = "$&pw"
  end
  if $r eq 2
    compose ty values 2 2 3 3
    compose f0 values 0 0 9e-9 2e-9
    compose tf values 1 1 20e-9 22e-9
  end
  if $r eq 3
    compose ty values 3 4 5 6
    compose f0 values 2e-9 0 0 0
    compose tf values 18.181818e-9 1 1 1
  end
  let wref = $wref
  if wref lt 0
    set nfail = 99
    let wref = 5e-9
  end
  let wm = wref + 0.5e-9
  foreach i 1 2 3 4
    let ity = ty[$i - 1]
    let if0 = f0[$i - 1]
    let itf = tf[$i - 1]
    set vlist = ""
    let n = 0
    while n lt 16
      let ts = 2e-9 + 20e-9*(n+1) + 4e-9
      set tss = "$&ts"
      let qk = -1
      let qs = -1
      let ql = -1
      meas tran qk find v(lk$i) at=$tss
      meas tran qs find v(sm$i) at=$tss
      meas tran ql find v(lg$i) at=$tss
      if (qk lt -0.5) | (qs lt -0.5) | (ql lt -0.5)
        set nfail = 99
      end
      let bk = qk gt vh
      let bs = qs gt vh
      let bl = ql gt vh
      let one = bk + bs + bl
      let code = (one eq 1)*(bk + 2*bs + 3*bl)
      if (n gt 3) & (one ne 1)
        let t = $onehot_miss + 1
        set onehot_miss = "$&t"
      end
      if (n gt 3) & (code ne 1) & (ity eq 1)
        let t = $lock_miss + 1
        set lock_miss = "$&t"
      end
      if (n gt 3) & (code ne 1) & (ity eq 6)
        let t = $lock_miss_kx + 1
        set lock_miss_kx = "$&t"
      end
      if (n gt 3) & (code ne 2) & (ity eq 2)
        let t = $small_miss + 1
        set small_miss = "$&t"
      end
      * tau_w ramps: error of the first SMALL cycle less half a step (0 if SMALL at once)
      if (code eq 2) & ($tau_p lt 0) & (ity eq 4)
        let t = (n gt 0)*(100e-12 + 15e-12*n - 7.5e-12)
        set tau_p = "$&t"
      end
      if (code eq 2) & ($tau_n lt 0) & (ity eq 5)
        let t = (n gt 0)*(100e-12 + 15e-12*n - 7.5e-12)
        set tau_n = "$&t"
      end
      * large cases: must this cycle be LARGE?
      if (n gt 3) & (ity eq 3)
        let tn0 = 2e-9 + 20e-9*n
        let must = 0
        let near = 0
        let k = 0
        while k lt 22
          let tfk = if0 + itf*k
          * REFP n meets FB pulse k
          if abs(tfk - tn0) lt wm
            let near = 1
          end
          * FB pulse k meets no REFP, and its check (as it falls) lands in window n
          let dmin = 1
          let j = 0
          while j lt 18
            let trj = 2e-9 + 20e-9*j
            if abs(tfk - trj) lt dmin
              let dmin = abs(tfk - trj)
            end
            let j = j + 1
          end
          * the check comes W + about 0.8 ns (shaper, state delay, gates) after the FB edge;
          * within 1 ns of a window's edge either window may take it, so neither must
          let tend = tfk + wref + 0.8e-9
          if (dmin gt wm) & (tend ge tn0 + 1e-9) & (tend lt tn0 + 19e-9)
            let must = 1
          end
          let k = k + 1
        end
        if near eq 0
          let must = 1
        end
        if must gt 0
          let t = $large_cycles + 1
          set large_cycles = "$&t"
          if code ne 3
            let t = $large_miss + 1
            set large_miss = "$&t"
          end
        end
      end
      set vlist = "$vlist $&code"
      let n = n + 1
    end
    echo "verdicts run $r pair $i (1 LOCK 2 SMALL 3 LARGE): $vlist"
    * RST raised at 330 ns: every output low
    let qk = -1
    let qs = -1
    let ql = -1
    meas tran qk find v(lk$i) at=335n
    meas tran qs find v(sm$i) at=335n
    meas tran ql find v(lg$i) at=335n
    if (qk lt -0.5) | (qs lt -0.5) | (ql lt -0.5)
      set nfail = 99
    end
    let t = $rst_fail + (qk gt vh) + (qs gt vh) + (ql gt vh)
    set rst_fail = "$&t"
  end
end
if $nfail gt 0
  echo "seqdet_tb: a measure failed"
  echo "meas_failed = 1"
else
  let o = $wref*1e9
  echo "w_ref_ns = $&o"
  let o = $pseq*1e6
  if o gt 0
    echo "seqdet_power_uw = $&o"
  else
    echo "seqdet_power_failed = 1"
  end
  echo "lock_miss = $lock_miss"
  echo "lock_miss_r45_n9 = $lock_miss_kx"
  echo "small_miss = $small_miss"
  echo "large_miss = $large_miss"
  echo "large_cycles = $large_cycles"
  echo "onehot_miss = $onehot_miss"
  echo "rst_fail = $rst_fail"
  if ($tau_p gt 0) & ($tau_n gt 0)
    let o = ($tau_p + $tau_n)/2*1e12
    echo "tau_w_ps = $&o"
    let o = $tau_p*1e12
    echo "tau_w_late_ps = $&o"
    let o = $tau_n*1e12
    echo "tau_w_early_ps = $&o"
  else
    echo "seqdet_tb: tau_w not inside the ramp (100 to 325 ps): late $tau_p early $tau_n"
    echo "tau_w_found = 0"
  end
end
.endc
.end
