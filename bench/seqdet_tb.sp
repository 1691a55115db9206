seqdet testbench: edgeshape and seqdet at odd N and REF duty 45 and 55 % (R1), SMALL, LARGE, tau_w

VDD VDD 0 {vdd}
VSS VSS 0 0
* seqdet's own supply, for its power
VDDS VDDS 0 {vdd}
VRST RST 0 PWL(0 {vdd} 0.4n {vdd} 0.5n 0 330n 0 330.1n {vdd})
* REF rises at 2 ns + 20 ns*n; each case alters both sources
VR1 R1 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
VF1 F1 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XE1 R1 F1 RP1 FP1 VDD VSS edgeshape
XD1 RP1 FP1 RST LG1 SM1 LK1 VDDS VSS seqdet
* pfd_pre's inputs beside seqdet's
CPR1 RP1 0 8f
CPF1 FP1 0 8f
.options method=trap klu
.save v(vdd) i(vdds) v(rp1) v(lk1) v(sm1) v(lg1)

.control
set num_threads=1
* One pair, one transient a case: pairs sharing a transient are solved at each other's edges
* (four pairs took 150 CPU s a transient, one pair 21 s).
* Cycle n runs from REFP rise n to n+1; its verdict is registered at REFP rise n+1 and read 4 ns later.
* Case types: 1 LOCK expected in cycles 4..9; 2 SMALL expected in cycles 4..9; 3 LARGE where it must
* appear; 4 and 5 tau_w ramps, FB late and early by 100 ps + 15 ps*n (16 cycles, RST raised at 330 ns).
* FB high 6 ring cycles of N (fbdiv): N = 9 13.33 ns, N = 15 8.0 ns, N = 16 7.5 ns.
*               L1     L2     L3     L4     L5     L6     L7     S+     S-     G7     Gslow  Gfast        T+       T-
compose ty values 1     1      1      1      1      1      1      2      2      3      3      3           4        5
compose rh values 9.95n 9.95n  8.95n  8.95n  10.95n 10.95n 8.95n  9.95n  9.95n  9.95n  9.95n  9.95n       9.95n    9.95n
compose fs values 2n    2n     2n     2n     2n     2n     2n     3n     1n     9n     2n     2n          2.1n     1.9n
compose fh values 13.28n 7.95n 13.28n 7.95n  13.28n 7.95n  7.45n  13.28n 13.28n 9.95n  10.95n 9.04n       9.95n    9.95n
compose fp values 20n   20n    20n    20n    20n    20n    20n    20n    20n    20n    22n    18.181818n  20.015n  19.985n
set lock_miss = 0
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
let nc = length(ty)
let c = 0
op
let vsup = v(vdd)
set vds = "$&vsup"
let vh = vsup/2
set vhs = "$&vh"
while c lt nc
  let ity = ty[c]
  let x = rh[c]
  set s1 = "$&x"
  let x = fs[c]
  set s2 = "$&x"
  let x = fh[c]
  set s3 = "$&x"
  let x = fp[c]
  set s4 = "$&x"
  let if0 = fs[c] - 2e-9
  let itf = fp[c]
  set cty = "$&ity"
  set cif0 = "$&if0"
  set citf = "$&itf"
  alter @vr1[pulse] = [ 0 $vds 2n 50p 50p $s1 20n ]
  alter @vf1[pulse] = [ 0 $vds $s2 50p 50p $s3 $s4 ]
  if ity lt 4
    tran 50p 208n
    let ncyc = 10
  else
    tran 50p 340n
    let ncyc = 16
  end
  let vh = $vhs
  let ity = $cty
  let if0 = $cif0
  let itf = $citf
  if c eq 0
    * W of REFP (4th pulse), for the LARGE margin, and one seqdet's power over cycles 4..9
    let wr = -1
    meas tran wr trig v(rp1) val=$vhs rise=4 targ v(rp1) val=$vhs fall=4
    set wref = "$&wr"
    let ids = 1
    meas tran ids avg i(vdds) from=82n to=202n
    let pw = -ids*$vds
    set pseq = "$&pw"
  end
  let wref = $wref
  if wref lt 0
    set nfail = 99
    let wref = 5e-9
  end
  let wm = wref + 0.5e-9
  set vlist = ""
  let n = 0
  while n lt ncyc
    let ts = 2e-9 + 20e-9*(n+1) + 4e-9
    set tss = "$&ts"
    let qk = -1
    let qs = -1
    let ql = -1
    meas tran qk find v(lk1) at=$tss
    meas tran qs find v(sm1) at=$tss
    meas tran ql find v(lg1) at=$tss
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
    * LARGE is due when REFP n meets no FB pulse (no FB edge within W + 0.5 ns), or when an FB pulse
    * that meets no REFP is checked in this cycle (as it falls, W + 0.8 ns after its edge); not
    * counted within 1 ns of the window's edges, where either cycle may take it
    if (n gt 3) & (ity eq 3)
      let tn0 = 2e-9 + 20e-9*n
      let must = 0
      let near = 0
      let k = 0
      while k lt 14
        let tfk = 2e-9 + if0 + itf*k
        if abs(tfk - tn0) lt wm
          let near = 1
        end
        let dmin = 1
        let j = 0
        while j lt 12
          let trj = 2e-9 + 20e-9*j
          if abs(tfk - trj) lt dmin
            let dmin = abs(tfk - trj)
          end
          let j = j + 1
        end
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
  echo "verdicts case $&c type $&ity (1 LOCK 2 SMALL 3 LARGE): $vlist"
  if ity gt 3
    * RST raised at 330 ns: every output low
    let qk = -1
    let qs = -1
    let ql = -1
    meas tran qk find v(lk1) at=335n
    meas tran qs find v(sm1) at=335n
    meas tran ql find v(lg1) at=335n
    if (qk lt -0.5) | (qs lt -0.5) | (ql lt -0.5)
      set nfail = 99
    end
    let t = $rst_fail + (qk gt vh) + (qs gt vh) + (ql gt vh)
    set rst_fail = "$&t"
  end
  let c = c + 1
end
if $nfail gt 0
  echo "ERROR: a measure failed"
  echo "meas_failed = 1"
else
  let o = $wref*1e9
  echo "w_ref_ns = $&o"
  let o = $pseq*1e6
  if o gt 0
    echo "seqdet_power_uw = $&o"
  else
    echo "ERROR: seqdet power not measured"
  end
  echo "lock_miss = $lock_miss"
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
    echo "ERROR: tau_w not inside the ramp (100 to 325 ps): late $tau_p early $tau_n"
  end
end
rusage time
.endc
.end
