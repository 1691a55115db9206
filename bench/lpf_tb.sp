lpf testbench: R, C1, C2, zero and pole in each gear; calibration settling; leakage

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XB EN IP IR VP_LO VP_MID VP_HI VDD 0 bias
VLP IP 0 0.6
VLR IR 0 0.6

* small-signal fit at VCTRL 0.9 V, CAL low; the gear code is altered between runs
VAC VA 0 DC 0.9 AC 1
VG0 G0 0 {vdd}
VG1 G1 0 0
VG2 G2 0 0
XA VA 0 VDD 0 G0 G1 G2 VP_LO VP_MID VP_HI VDD 0 lpf

* calibration from 0.4 V on both plates: CAL rises at 0.5 us, PSEL = 1 (VP_MID)
VCAL CALT 0 PWL(0 0 0.5u 0 0.502u {vdd})
XT VT CALT VDD 0 VDD 0 0 VP_LO VP_MID VP_HI VDD 0 lpf
* the same from a 1.5 kOhm Thevenin source at VDD/2, the plan's tap (information)
RTH1 VDD THM 3k
RTH2 THM 0 3k
XH VH CALT VDD 0 VDD 0 0 THM THM THM VDD 0 lpf
.ic v(VT)=0.4 v(XT.X)=0.4 v(XT.M1)=0.4 v(XT.M2)=0.4 v(VH)=0.4 v(XH.X)=0.4 v(XH.M1)=0.4 v(XH.M2)=0.4

* leakage with CAL low, VCTRL swept 0.4 to 1.4 V
VLK VL 0 0.9
XL VL 0 VDD 0 VDD 0 0 VP_LO VP_MID VP_HI VDD 0 lpf

.options method=trap klu
.control
set num_threads=1
op
let vsup = v(VDD)
set vddv = "$&vsup"
* ---- small-signal fit, one gear at a time (gear g is GEAR(g-1) high) ----
foreach g 1 2 3
  alter VG0 dc=0
  alter VG1 dc=0
  alter VG2 dc=0
  if $g = 1
    alter VG0 dc=$vddv
  end
  if $g = 2
    alter VG1 dc=$vddv
  end
  if $g = 3
    alter VG2 dc=$vddv
  end
  ac lin 1 1k 1k
  let y = -i(VAC)
  let ct = imag(y)/(2*pi*1e3)
  set ctv = "$&ct"
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let y = -i(VAC)
  let h = v(XA.X)/v(VA)
  let ct = $ctv
  let tz = imag(1/h - 1)/w
  let c2c = (y - j(w)*ct*h)/(j(w)*(1 - h))
  let c2 = real(c2c)
  let c1 = ct - c2
  let r = tz/c1
  let r_kohm = r/1e3
  let c1_pf = c1*1e12
  let c2_pf = c2*1e12
  let fz_mhz = 1/(2*pi*r*c1)/1e6
  let fp_mhz = 1/(2*pi*r*c1*c2/(c1+c2))/1e6
  if (r_kohm gt 0) & (c1_pf gt 0) & (c2_pf gt 0)
    echo "r_kohm_g$g = $&r_kohm"
    echo "c1_pf_g$g = $&c1_pf"
    echo "c2_pf_g$g = $&c2_pf"
    echo "fz_mhz_g$g = $&fz_mhz"
    echo "fp_mhz_g$g = $&fp_mhz"
    set rv$g = "$&r"
    set c1v = "$&c1"
  else
    echo "ERROR: fit failed in gear $g"
    set rv$g = "-1"
  end
end
let r1 = $rv1
let r2 = $rv2
let r3 = $rv3
if (r1 gt 0) & (r2 gt 0) & (r3 gt 0)
  let ratio_2x = r1/r2
  let ratio_3x = r1/r3
  echo "r_ratio_2x = $&ratio_2x"
  echo "r_ratio_3x = $&ratio_3x"
end
* ---- R in 3x at the ends of the control range, where one half of each switch carries it ----
alter VAC dc=0.5
ac lin 1 1meg 1meg
let h = v(XA.X)/v(VA)
let rv = imag(1/h - 1)/(2*pi*1e6)/$c1v/1e3
echo "r_kohm_g3_at_0v5 = $&rv"
alter VAC dc=1.3
ac lin 1 1meg 1meg
let h = v(XA.X)/v(VA)
let rv = imag(1/h - 1)/(2*pi*1e6)/$c1v/1e3
echo "r_kohm_g3_at_1v3 = $&rv"
alter VAC dc=0.9
* ---- calibration settling ----
tran 1n 1.5u
meas tran vf find v(VP_MID) at=1.49u
meas tran vfh find v(THM) at=1.49u
let e1 = abs(v(VT) - vf)
let e2 = abs(v(XT.X) - vf)
let e = (e1 + e2 + abs(e1 - e2))/2
let tol = 0.005*vf
let tset = -1
meas tran tset when e=tol cross=last
meas tran tcal when v(CALT)=0.9 cross=1
let eh1 = abs(v(VH) - vfh)
let eh2 = abs(v(XH.X) - vfh)
let eh = (eh1 + eh2 + abs(eh1 - eh2))/2
let tolh = 0.005*vfh
let tseth = -1
meas tran tseth when eh=tolh cross=last
if tset gt tcal
  let cal_settle_us = (tset - tcal)*1e6
  echo "cal_settle_us = $&cal_settle_us"
else
  echo "ERROR: calibration settling not measured"
end
if tseth gt tcal
  let cal_settle_1k5_us = (tseth - tcal)*1e6
  echo "cal_settle_1k5_us = $&cal_settle_1k5_us"
end
* ---- leakage with CAL low ----
dc VLK 0.4 1.4 0.05
let il = abs(i(VLK))
let leak_na = vecmax(il)*1e9
echo "leak_na = $&leak_na"
rusage time
.endc
.end
