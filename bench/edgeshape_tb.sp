edgeshape testbench: W of both one-shots, their match, independence of the input duty (R1)
VDD VDD 0 {vdd}
VSS VSS 0 0
* Three pairs, edges aligned at 2 ns + k*20 ns (50 MHz):
*   A: REF 50 %,  FB high 8.89 ns (N = 9: 4 of 9 ring cycles)
*   B: REF 45 %,  FB high 9.33 ns (N = 15: 7 of 15)
*   C: REF 55 %,  FB 50 %
* Each output carries 15 fF (pfd_pre and seqdet inputs). Figures from the 4th cycle (62 ns).
VRA RA 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
VFA FA 0 PULSE(0 {vdd} 2n 50p 50p 8.84n 20n)
VRB RB 0 PULSE(0 {vdd} 2n 50p 50p 8.95n 20n)
VFB FB 0 PULSE(0 {vdd} 2n 50p 50p 9.28n 20n)
VRC RC 0 PULSE(0 {vdd} 2n 50p 50p 10.95n 20n)
VFC FC 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XA RA FA RPA FPA VDD VSS edgeshape
XB RB FB RPB FPB VDD VSS edgeshape
XC RC FC RPC FPC VDD VSS edgeshape
CRA RPA 0 15f
CFA FPA 0 15f
CRB RPB 0 15f
CFB FPB 0 15f
CRC RPC 0 15f
CFC FPC 0 15f
.options method=trap klu
.tran 5p 82n
.control
set num_threads=1
run
let vsup = vecmax(v(vdd))
let vh = vsup/2
set vhs = $&vh
* a failed meas keeps its old value: start every figure at -1 and check it later
foreach m dr_a df_a wr_a wf_a dr_b df_b wr_b wf_b dr_c df_c wr_c wf_c
  let $m = -1
end
* rising delay input -> output and width of each output, cycle starting at 62 ns
foreach p a b c
  meas tran dr_$p trig v(r$p) val=$vhs rise=1 from=61n targ v(rp$p) val=$vhs rise=1 from=61n
  meas tran df_$p trig v(f$p) val=$vhs rise=1 from=61n targ v(fp$p) val=$vhs rise=1 from=61n
  meas tran wr_$p trig v(rp$p) val=$vhs rise=1 from=61n targ v(rp$p) val=$vhs fall=1 from=61n
  meas tran wf_$p trig v(fp$p) val=$vhs rise=1 from=61n targ v(fp$p) val=$vhs fall=1 from=61n
end
* a failed meas leaves no vector or a stale one; check each
let nfail = 0
foreach m dr_a df_a wr_a wf_a dr_b df_b wr_b wf_b dr_c df_c wr_c wf_c
  if $m < 0
    let nfail = nfail + 1
  end
end
meas tran iavg avg i(VDD) from=42n to=82n
if nfail > 0
  echo "edgeshape_tb: $&nfail measures failed"
  echo "meas_failed = 1"
else
  let wr = (wr_a + wr_b + wr_c)/3
  let wfb = (wf_a + wf_b + wf_c)/3
  let m1 = abs(wr_a - wf_a)
  let m2 = abs(wr_b - wf_b)
  let m3 = abs(wr_c - wf_c)
  compose wmmv values $&m1 $&m2 $&m3
  let m1 = abs(dr_a - df_a)
  let m2 = abs(dr_b - df_b)
  let m3 = abs(dr_c - df_c)
  compose dmmv values $&m1 $&m2 $&m3
  compose wallv values $&wr_a $&wr_b $&wr_c $&wf_a $&wf_b $&wf_c
  let wmm = vecmax(wmmv)
  let dmm = vecmax(dmmv)
  let wspread = vecmax(wallv) - vecmin(wallv)
  let pw = -iavg*vsup/3
  let o1 = wr*1e9
  let o2 = wfb*1e9
  let o3 = wmm*1e12
  let o4 = dmm*1e12
  let o5 = wspread*1e12
  let o6 = dr_a*1e12
  let o7 = pw*1e6
  echo "w_ref_ns = $&o1"
  echo "w_fb_ns = $&o2"
  echo "width_mismatch_ps = $&o3"
  echo "delay_mismatch_ps = $&o4"
  echo "width_duty_spread_ps = $&o5"
  echo "delay_ref_ps = $&o6"
  echo "power_uw = $&o7"
end
rusage time
.endc
.end
