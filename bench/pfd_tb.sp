pfd testbench: pfd_pre and pfd_tri charge against phase error, dead zone, slope, reset pulse

VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}
VENL ENL 0 0
VRL RSTL 0 0
VRH RSTH 0 {vdd}
* The phase error e = FB edge - REF edge (e > 0: FB late, UP wider) steps once per reference cycle
* through -300, -200, -100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100, 200, 300 ps after 1 cycle at zero; one cycle per error is
* enough because both detectors end every cycle reset. pfd_pre gets 5 ns pulses (REFP, FBP), pfd_tri
* 50 % square waves (REF, FB), all with 50 ps edges. The net charge of a cycle is the integral of
* v(UP) - v(DN) over its window, divided by vdd: the UP - DN width difference d(e) in ps.
* Held-off instances (EN low; RST high; HOLD high) and a 45 / 55 MHz FB (40 % high) for the cycle slips.
* Figures (pre_ for pfd_pre, tri_ for pfd_tri):
*   *_dead_zone_ps   span of errors whose response (d(e)-d(0))/e is under half the +-200 ps secant; 0 if none
*   *_slope_err_pct  worst |local slope / secant - 1| over adjacent sweep points within +-50 ps
*   *_gain_err_pct   worst |(d(e)-d(0))/e / secant - 1| over 0 < |e| <= 50 ps
*   *_offset_ps      error at which d = 0 (from d(0) and the +-2 ps slope); pre_tri_offset_ps = |pre - tri|
*   *_gain           the +-200 ps secant (ps of width difference per ps of error)
*   pre_min_pulse_ps UP1 and DN1 widths at zero error (50 % of vdd), printed once each
*   tri_reset_ps     UP and DN widths at zero error (the reset pulse), printed once each
*   pre_en_off_ok / tri_rst_off_ok  1 when EN low / RST high keeps both outputs under 10 % of vdd
*   tri_hold_off_ok  1 when HOLD high (RST low) keeps pfd_tri's outputs under 10 % of vdd
*   tri_freq_ok      1 when UP's charge exceeds DN's 3x with FB 10 % slow, and DN's exceeds UP's 3x with FB 10 % fast
* A failed measure prints an ERROR line and no figure.
VREFP REFP 0 PULSE(0 {vdd} 5.0n 50p 50p 4.95n 20.0n)
VREF REF 0 PULSE(0 {vdd} 5.0n 50p 50p 9.95n 20.0n)
VFBP FBP 0 PWL(0 0 
+ 5000p 0 5050p {vdd} 9950p {vdd} 10000p 0 
+ 24700p 0 24750p {vdd} 29650p {vdd} 29700p 0 
+ 44800p 0 44850p {vdd} 49750p {vdd} 49800p 0 
+ 64900p 0 64950p {vdd} 69850p {vdd} 69900p 0 
+ 84950p 0 85000p {vdd} 89900p {vdd} 89950p 0 
+ 104980p 0 105030p {vdd} 109930p {vdd} 109980p 0 
+ 124990p 0 125040p {vdd} 129940p {vdd} 129990p 0 
+ 144995p 0 145045p {vdd} 149945p {vdd} 149995p 0 
+ 164998p 0 165048p {vdd} 169948p {vdd} 169998p 0 
+ 185000p 0 185050p {vdd} 189950p {vdd} 190000p 0 
+ 205002p 0 205052p {vdd} 209952p {vdd} 210002p 0 
+ 225005p 0 225055p {vdd} 229955p {vdd} 230005p 0 
+ 245010p 0 245060p {vdd} 249960p {vdd} 250010p 0 
+ 265020p 0 265070p {vdd} 269970p {vdd} 270020p 0 
+ 285050p 0 285100p {vdd} 290000p {vdd} 290050p 0 
+ 305100p 0 305150p {vdd} 310050p {vdd} 310100p 0 
+ 325200p 0 325250p {vdd} 330150p {vdd} 330200p 0 
+ 345300p 0 345350p {vdd} 350250p {vdd} 350300p 0)
VFB FB 0 PWL(0 0 
+ 5000p 0 5050p {vdd} 14950p {vdd} 15000p 0 
+ 24700p 0 24750p {vdd} 34650p {vdd} 34700p 0 
+ 44800p 0 44850p {vdd} 54750p {vdd} 54800p 0 
+ 64900p 0 64950p {vdd} 74850p {vdd} 74900p 0 
+ 84950p 0 85000p {vdd} 94900p {vdd} 94950p 0 
+ 104980p 0 105030p {vdd} 114930p {vdd} 114980p 0 
+ 124990p 0 125040p {vdd} 134940p {vdd} 134990p 0 
+ 144995p 0 145045p {vdd} 154945p {vdd} 154995p 0 
+ 164998p 0 165048p {vdd} 174948p {vdd} 174998p 0 
+ 185000p 0 185050p {vdd} 194950p {vdd} 195000p 0 
+ 205002p 0 205052p {vdd} 214952p {vdd} 215002p 0 
+ 225005p 0 225055p {vdd} 234955p {vdd} 235005p 0 
+ 245010p 0 245060p {vdd} 254960p {vdd} 255010p 0 
+ 265020p 0 265070p {vdd} 274970p {vdd} 275020p 0 
+ 285050p 0 285100p {vdd} 295000p {vdd} 295050p 0 
+ 305100p 0 305150p {vdd} 315050p {vdd} 315100p 0 
+ 325200p 0 325250p {vdd} 335150p {vdd} 335200p 0 
+ 345300p 0 345350p {vdd} 355250p {vdd} 355300p 0)
XPRE REFP FBP EN UP1 DN1 VDD VSS pfd_pre
XTRI REF FB RSTL RSTL UP DN VDD VSS pfd_tri
* 10 fF: the pump leg's switch gates
CL_UP1 UP1 0 10f
CL_DN1 DN1 0 10f
* 10 fF: the top level's route to the pump (cells/pll.spice); the drawn pfd_pre's own wiring is extracted
CW_UP1 UP1 0 10f
CW_DN1 DN1 0 10f
CW_REFP REFP 0 2f
CW_FBP FBP 0 2f
CL_UP UP 0 10f
CL_DN DN 0 10f
* held off: EN low (pfd_pre), RST high (pfd_tri), on the swept inputs
XPREOFF REFP FBP ENL UP1_off DN1_off VDD VSS pfd_pre
XTRIOFF REF FB RSTH RSTL UP_off DN_off VDD VSS pfd_tri
* held by HOLD (GEAR0 in the loop), RST low
XTRIHOLD REF FB RSTL RSTH UP_hold DN_hold VDD VSS pfd_tri
CL_UP_hold UP_hold 0 10f
CL_DN_hold DN_hold 0 10f
CL_UP1_off UP1_off 0 10f
CL_DN1_off DN1_off 0 10f
CW_UP1_off UP1_off 0 10f
CW_DN1_off DN1_off 0 10f
CL_UP_off UP_off 0 10f
CL_DN_off DN_off 0 10f
* frequency error: FB at 45 MHz (slow) and 55 MHz (fast), 40 % high, first edge with REF's
VFBS FB_slow 0 PULSE(0 {vdd} 5.0n 50p 50p 8.84n 22.222n)
VFBF FB_fast 0 PULSE(0 {vdd} 5.0n 50p 50p 7.22n 18.182n)
XTRIS REF FB_slow RSTL RSTL UP_slow DN_slow VDD VSS pfd_tri
XTRIF REF FB_fast RSTL RSTL UP_fast DN_fast VDD VSS pfd_tri
CL_UP_slow UP_slow 0 10f
CL_DN_slow DN_slow 0 10f
CL_UP_fast UP_fast 0 10f
CL_DN_fast DN_fast 0 10f

.options method=trap klu reltol=1e-4 trtol=1
.control
set num_threads=1
tran 20p 366n
let vs = v(VDD)[0]
let vh = vs/2
let xpre = v(UP1)-v(DN1)
let xtri = v(UP)-v(DN)
let qpre_m300 = -1e9
meas tran qpre_m300 integ xpre from=24n to=29n
let dpre_m300 = qpre_m300/vs*1e12
let qtri_m300 = -1e9
meas tran qtri_m300 integ xtri from=24n to=29n
let dtri_m300 = qtri_m300/vs*1e12
let qpre_m200 = -1e9
meas tran qpre_m200 integ xpre from=44n to=49n
let dpre_m200 = qpre_m200/vs*1e12
let qtri_m200 = -1e9
meas tran qtri_m200 integ xtri from=44n to=49n
let dtri_m200 = qtri_m200/vs*1e12
let qpre_m100 = -1e9
meas tran qpre_m100 integ xpre from=64n to=69n
let dpre_m100 = qpre_m100/vs*1e12
let qtri_m100 = -1e9
meas tran qtri_m100 integ xtri from=64n to=69n
let dtri_m100 = qtri_m100/vs*1e12
let qpre_m50 = -1e9
meas tran qpre_m50 integ xpre from=84n to=89n
let dpre_m50 = qpre_m50/vs*1e12
let qtri_m50 = -1e9
meas tran qtri_m50 integ xtri from=84n to=89n
let dtri_m50 = qtri_m50/vs*1e12
let qpre_m20 = -1e9
meas tran qpre_m20 integ xpre from=104n to=109n
let dpre_m20 = qpre_m20/vs*1e12
let qtri_m20 = -1e9
meas tran qtri_m20 integ xtri from=104n to=109n
let dtri_m20 = qtri_m20/vs*1e12
let qpre_m10 = -1e9
meas tran qpre_m10 integ xpre from=124n to=129n
let dpre_m10 = qpre_m10/vs*1e12
let qtri_m10 = -1e9
meas tran qtri_m10 integ xtri from=124n to=129n
let dtri_m10 = qtri_m10/vs*1e12
let qpre_m5 = -1e9
meas tran qpre_m5 integ xpre from=144n to=149n
let dpre_m5 = qpre_m5/vs*1e12
let qtri_m5 = -1e9
meas tran qtri_m5 integ xtri from=144n to=149n
let dtri_m5 = qtri_m5/vs*1e12
let qpre_m2 = -1e9
meas tran qpre_m2 integ xpre from=164n to=169n
let dpre_m2 = qpre_m2/vs*1e12
let qtri_m2 = -1e9
meas tran qtri_m2 integ xtri from=164n to=169n
let dtri_m2 = qtri_m2/vs*1e12
let qpre_p0 = -1e9
meas tran qpre_p0 integ xpre from=184n to=189n
let dpre_p0 = qpre_p0/vs*1e12
let qtri_p0 = -1e9
meas tran qtri_p0 integ xtri from=184n to=189n
let dtri_p0 = qtri_p0/vs*1e12
let qpre_p2 = -1e9
meas tran qpre_p2 integ xpre from=204n to=209n
let dpre_p2 = qpre_p2/vs*1e12
let qtri_p2 = -1e9
meas tran qtri_p2 integ xtri from=204n to=209n
let dtri_p2 = qtri_p2/vs*1e12
let qpre_p5 = -1e9
meas tran qpre_p5 integ xpre from=224n to=229n
let dpre_p5 = qpre_p5/vs*1e12
let qtri_p5 = -1e9
meas tran qtri_p5 integ xtri from=224n to=229n
let dtri_p5 = qtri_p5/vs*1e12
let qpre_p10 = -1e9
meas tran qpre_p10 integ xpre from=244n to=249n
let dpre_p10 = qpre_p10/vs*1e12
let qtri_p10 = -1e9
meas tran qtri_p10 integ xtri from=244n to=249n
let dtri_p10 = qtri_p10/vs*1e12
let qpre_p20 = -1e9
meas tran qpre_p20 integ xpre from=264n to=269n
let dpre_p20 = qpre_p20/vs*1e12
let qtri_p20 = -1e9
meas tran qtri_p20 integ xtri from=264n to=269n
let dtri_p20 = qtri_p20/vs*1e12
let qpre_p50 = -1e9
meas tran qpre_p50 integ xpre from=284n to=289n
let dpre_p50 = qpre_p50/vs*1e12
let qtri_p50 = -1e9
meas tran qtri_p50 integ xtri from=284n to=289n
let dtri_p50 = qtri_p50/vs*1e12
let qpre_p100 = -1e9
meas tran qpre_p100 integ xpre from=304n to=309n
let dpre_p100 = qpre_p100/vs*1e12
let qtri_p100 = -1e9
meas tran qtri_p100 integ xtri from=304n to=309n
let dtri_p100 = qtri_p100/vs*1e12
let qpre_p200 = -1e9
meas tran qpre_p200 integ xpre from=324n to=329n
let dpre_p200 = qpre_p200/vs*1e12
let qtri_p200 = -1e9
meas tran qtri_p200 integ xtri from=324n to=329n
let dtri_p200 = qtri_p200/vs*1e12
let qpre_p300 = -1e9
meas tran qpre_p300 integ xpre from=344n to=349n
let dpre_p300 = qpre_p300/vs*1e12
let qtri_p300 = -1e9
meas tran qtri_p300 integ xtri from=344n to=349n
let dtri_p300 = qtri_p300/vs*1e12
let wpreu = -1
meas tran wpreu trig v(UP1) val=$&vh rise=1 td=184n targ v(UP1) val=$&vh fall=1 td=184n
let wpred = -1
meas tran wpred trig v(DN1) val=$&vh rise=1 td=184n targ v(DN1) val=$&vh fall=1 td=184n
let wtriu = -1
meas tran wtriu trig v(UP) val=$&vh rise=1 td=184n targ v(UP) val=$&vh fall=1 td=184n
let wtrid = -1
meas tran wtrid trig v(DN) val=$&vh rise=1 td=184n targ v(DN) val=$&vh fall=1 td=184n
* ---- figures ----
let pre_sec = (dpre_p200-dpre_m200)/400
let pre_s0 = (dpre_p2-dpre_m2)/4
let pre_off = -dpre_p0/pre_s0
let pre_serr = 0
let tmp = abs((dpre_m20-dpre_m50)/30/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_m10-dpre_m20)/10/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_m5-dpre_m10)/5/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_m2-dpre_m5)/3/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p0-dpre_m2)/2/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p2-dpre_p0)/2/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p5-dpre_p2)/3/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p10-dpre_p5)/5/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p20-dpre_p10)/10/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let tmp = abs((dpre_p50-dpre_p20)/30/pre_sec - 1)*100
if tmp > pre_serr
let pre_serr = tmp
end
let pre_gerr = 0
let tmp = abs((dpre_m50-dpre_p0)/-50/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_m20-dpre_p0)/-20/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_m10-dpre_p0)/-10/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_m5-dpre_p0)/-5/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_m2-dpre_p0)/-2/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_p2-dpre_p0)/2/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_p5-dpre_p0)/5/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_p10-dpre_p0)/10/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_p20-dpre_p0)/20/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let tmp = abs((dpre_p50-dpre_p0)/50/pre_sec - 1)*100
if tmp > pre_gerr
let pre_gerr = tmp
end
let pre_dzp = 0
let pre_dzn = 0
let tmp = (dpre_m300-dpre_p0)/-300/pre_sec
if tmp < 0.5
if 300 > pre_dzn
let pre_dzn = 300
end
end
let tmp = (dpre_m200-dpre_p0)/-200/pre_sec
if tmp < 0.5
if 200 > pre_dzn
let pre_dzn = 200
end
end
let tmp = (dpre_m100-dpre_p0)/-100/pre_sec
if tmp < 0.5
if 100 > pre_dzn
let pre_dzn = 100
end
end
let tmp = (dpre_m50-dpre_p0)/-50/pre_sec
if tmp < 0.5
if 50 > pre_dzn
let pre_dzn = 50
end
end
let tmp = (dpre_m20-dpre_p0)/-20/pre_sec
if tmp < 0.5
if 20 > pre_dzn
let pre_dzn = 20
end
end
let tmp = (dpre_m10-dpre_p0)/-10/pre_sec
if tmp < 0.5
if 10 > pre_dzn
let pre_dzn = 10
end
end
let tmp = (dpre_m5-dpre_p0)/-5/pre_sec
if tmp < 0.5
if 5 > pre_dzn
let pre_dzn = 5
end
end
let tmp = (dpre_m2-dpre_p0)/-2/pre_sec
if tmp < 0.5
if 2 > pre_dzn
let pre_dzn = 2
end
end
let tmp = (dpre_p2-dpre_p0)/2/pre_sec
if tmp < 0.5
if 2 > pre_dzp
let pre_dzp = 2
end
end
let tmp = (dpre_p5-dpre_p0)/5/pre_sec
if tmp < 0.5
if 5 > pre_dzp
let pre_dzp = 5
end
end
let tmp = (dpre_p10-dpre_p0)/10/pre_sec
if tmp < 0.5
if 10 > pre_dzp
let pre_dzp = 10
end
end
let tmp = (dpre_p20-dpre_p0)/20/pre_sec
if tmp < 0.5
if 20 > pre_dzp
let pre_dzp = 20
end
end
let tmp = (dpre_p50-dpre_p0)/50/pre_sec
if tmp < 0.5
if 50 > pre_dzp
let pre_dzp = 50
end
end
let tmp = (dpre_p100-dpre_p0)/100/pre_sec
if tmp < 0.5
if 100 > pre_dzp
let pre_dzp = 100
end
end
let tmp = (dpre_p200-dpre_p0)/200/pre_sec
if tmp < 0.5
if 200 > pre_dzp
let pre_dzp = 200
end
end
let tmp = (dpre_p300-dpre_p0)/300/pre_sec
if tmp < 0.5
if 300 > pre_dzp
let pre_dzp = 300
end
end
let pre_dz = pre_dzp + pre_dzn
let tri_sec = (dtri_p200-dtri_m200)/400
let tri_s0 = (dtri_p2-dtri_m2)/4
let tri_off = -dtri_p0/tri_s0
let tri_serr = 0
let tmp = abs((dtri_m20-dtri_m50)/30/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_m10-dtri_m20)/10/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_m5-dtri_m10)/5/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_m2-dtri_m5)/3/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p0-dtri_m2)/2/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p2-dtri_p0)/2/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p5-dtri_p2)/3/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p10-dtri_p5)/5/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p20-dtri_p10)/10/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tmp = abs((dtri_p50-dtri_p20)/30/tri_sec - 1)*100
if tmp > tri_serr
let tri_serr = tmp
end
let tri_gerr = 0
let tmp = abs((dtri_m50-dtri_p0)/-50/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_m20-dtri_p0)/-20/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_m10-dtri_p0)/-10/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_m5-dtri_p0)/-5/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_m2-dtri_p0)/-2/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_p2-dtri_p0)/2/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_p5-dtri_p0)/5/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_p10-dtri_p0)/10/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_p20-dtri_p0)/20/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tmp = abs((dtri_p50-dtri_p0)/50/tri_sec - 1)*100
if tmp > tri_gerr
let tri_gerr = tmp
end
let tri_dzp = 0
let tri_dzn = 0
let tmp = (dtri_m300-dtri_p0)/-300/tri_sec
if tmp < 0.5
if 300 > tri_dzn
let tri_dzn = 300
end
end
let tmp = (dtri_m200-dtri_p0)/-200/tri_sec
if tmp < 0.5
if 200 > tri_dzn
let tri_dzn = 200
end
end
let tmp = (dtri_m100-dtri_p0)/-100/tri_sec
if tmp < 0.5
if 100 > tri_dzn
let tri_dzn = 100
end
end
let tmp = (dtri_m50-dtri_p0)/-50/tri_sec
if tmp < 0.5
if 50 > tri_dzn
let tri_dzn = 50
end
end
let tmp = (dtri_m20-dtri_p0)/-20/tri_sec
if tmp < 0.5
if 20 > tri_dzn
let tri_dzn = 20
end
end
let tmp = (dtri_m10-dtri_p0)/-10/tri_sec
if tmp < 0.5
if 10 > tri_dzn
let tri_dzn = 10
end
end
let tmp = (dtri_m5-dtri_p0)/-5/tri_sec
if tmp < 0.5
if 5 > tri_dzn
let tri_dzn = 5
end
end
let tmp = (dtri_m2-dtri_p0)/-2/tri_sec
if tmp < 0.5
if 2 > tri_dzn
let tri_dzn = 2
end
end
let tmp = (dtri_p2-dtri_p0)/2/tri_sec
if tmp < 0.5
if 2 > tri_dzp
let tri_dzp = 2
end
end
let tmp = (dtri_p5-dtri_p0)/5/tri_sec
if tmp < 0.5
if 5 > tri_dzp
let tri_dzp = 5
end
end
let tmp = (dtri_p10-dtri_p0)/10/tri_sec
if tmp < 0.5
if 10 > tri_dzp
let tri_dzp = 10
end
end
let tmp = (dtri_p20-dtri_p0)/20/tri_sec
if tmp < 0.5
if 20 > tri_dzp
let tri_dzp = 20
end
end
let tmp = (dtri_p50-dtri_p0)/50/tri_sec
if tmp < 0.5
if 50 > tri_dzp
let tri_dzp = 50
end
end
let tmp = (dtri_p100-dtri_p0)/100/tri_sec
if tmp < 0.5
if 100 > tri_dzp
let tri_dzp = 100
end
end
let tmp = (dtri_p200-dtri_p0)/200/tri_sec
if tmp < 0.5
if 200 > tri_dzp
let tri_dzp = 200
end
end
let tmp = (dtri_p300-dtri_p0)/300/tri_sec
if tmp < 0.5
if 300 > tri_dzp
let tri_dzp = 300
end
end
let tri_dz = tri_dzp + tri_dzn
let pre_tri_off = abs(pre_off - tri_off)
let mx_UP1_off = -1
meas tran mx_UP1_off max v(UP1_off) from=2n to=366n
let mx_DN1_off = -1
meas tran mx_DN1_off max v(DN1_off) from=2n to=366n
let mx_UP_off = -1
meas tran mx_UP_off max v(UP_off) from=2n to=366n
let mx_DN_off = -1
meas tran mx_DN_off max v(DN_off) from=2n to=366n
let pre_en_ok = 0
if (mx_UP1_off < 0.1*v(VDD)[0]) & (mx_DN1_off < 0.1*v(VDD)[0]) & (mx_UP1_off > -0.5)
let pre_en_ok = 1
end
let mx_UP_hold = -1
meas tran mx_UP_hold max v(UP_hold) from=2n to=366n
let mx_DN_hold = -1
meas tran mx_DN_hold max v(DN_hold) from=2n to=366n
let tri_hold_ok = 0
if (mx_UP_hold < 0.1*v(VDD)[0]) & (mx_DN_hold < 0.1*v(VDD)[0]) & (mx_UP_hold > -0.5)
let tri_hold_ok = 1
end
let tri_rst_ok = 0
if (mx_UP_off < 0.1*v(VDD)[0]) & (mx_DN_off < 0.1*v(VDD)[0]) & (mx_UP_off > -0.5)
let tri_rst_ok = 1
end
let i_UP_slow = -1
meas tran i_UP_slow integ v(UP_slow) from=5n to=365n
let i_DN_slow = -1
meas tran i_DN_slow integ v(DN_slow) from=5n to=365n
let i_UP_fast = -1
meas tran i_UP_fast integ v(UP_fast) from=5n to=365n
let i_DN_fast = -1
meas tran i_DN_fast integ v(DN_fast) from=5n to=365n
let tri_freq_ok = 0
if (i_UP_slow > 3*i_DN_slow) & (i_DN_fast > 3*i_UP_fast) & (i_DN_slow > 0) & (i_UP_fast > 0)
let tri_freq_ok = 1
end
let slow_up_pct = i_UP_slow/v(VDD)[0]/360e-9*100
let fast_dn_pct = i_DN_fast/v(VDD)[0]/360e-9*100
echo
echo "error_ps  pre_d_ps  tri_d_ps"
echo "-300 $&dpre_m300 $&dtri_m300"
echo "-200 $&dpre_m200 $&dtri_m200"
echo "-100 $&dpre_m100 $&dtri_m100"
echo "-50 $&dpre_m50 $&dtri_m50"
echo "-20 $&dpre_m20 $&dtri_m20"
echo "-10 $&dpre_m10 $&dtri_m10"
echo "-5 $&dpre_m5 $&dtri_m5"
echo "-2 $&dpre_m2 $&dtri_m2"
echo "0 $&dpre_p0 $&dtri_p0"
echo "2 $&dpre_p2 $&dtri_p2"
echo "5 $&dpre_p5 $&dtri_p5"
echo "10 $&dpre_p10 $&dtri_p10"
echo "20 $&dpre_p20 $&dtri_p20"
echo "50 $&dpre_p50 $&dtri_p50"
echo "100 $&dpre_p100 $&dtri_p100"
echo "200 $&dpre_p200 $&dtri_p200"
echo "300 $&dpre_p300 $&dtri_p300"
if wpreu > 0
let wpreups = wpreu*1e12
echo "pre_min_pulse_ps = $&wpreups"
else
echo "ERROR: pre_min_pulse_ps (UP) not measured: no pulse at zero error"
end
if wpred > 0
let wpredps = wpred*1e12
echo "pre_min_pulse_ps = $&wpredps"
else
echo "ERROR: pre_min_pulse_ps (DN) not measured: no pulse at zero error"
end
if wtriu > 0
let wtriups = wtriu*1e12
echo "tri_reset_ps = $&wtriups"
else
echo "ERROR: tri_reset_ps (UP) not measured: no pulse at zero error"
end
if wtrid > 0
let wtridps = wtrid*1e12
echo "tri_reset_ps = $&wtridps"
else
echo "ERROR: tri_reset_ps (DN) not measured: no pulse at zero error"
end
echo "pre_dead_zone_ps = $&pre_dz"
echo "pre_slope_err_pct = $&pre_serr"
echo "pre_gain_err_pct = $&pre_gerr"
let pre_offps = pre_off
echo "pre_offset_ps = $&pre_offps"
let pre_secx = pre_sec
echo "pre_gain = $&pre_secx"
echo "tri_dead_zone_ps = $&tri_dz"
echo "tri_slope_err_pct = $&tri_serr"
echo "tri_gain_err_pct = $&tri_gerr"
let tri_offps = tri_off
echo "tri_offset_ps = $&tri_offps"
let tri_secx = tri_sec
echo "tri_gain = $&tri_secx"
echo "pre_tri_offset_ps = $&pre_tri_off"
echo "pre_en_off_ok = $&pre_en_ok"
echo "tri_rst_off_ok = $&tri_rst_ok"
echo "tri_hold_off_ok = $&tri_hold_ok"
echo "tri_freq_ok = $&tri_freq_ok"
echo "tri_slow_up_pct = $&slow_up_pct"
echo "tri_fast_dn_pct = $&fast_dn_pct"
rusage time
.endc
.end
