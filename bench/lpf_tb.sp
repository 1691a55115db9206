* lpf_tb: loop filter bench (R, C1, C2 fitted from small-signal; calibration settling; leakage)
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XB EN IP IR VP_LO VP_MID VP_HI VDD 0 bias
VLP IP 0 0.6
VLR IR 0 0.6
* instance A: small-signal fit, VCTRL driven at 0.9 V, CAL low
VAC VA 0 DC 0.9 AC 1
XA VA 0 VDD 0 VP_LO VP_MID VP_HI VDD 0 lpf
* instance T: calibration transient, CAL rises at 0.5 us, PSEL = 1 (VP_MID), plates start at 0.4 V
VCAL CALT 0 PWL(0 0 0.5u 0 0.502u {vdd})
XT VT CALT VDD 0 VP_LO VP_MID VP_HI VDD 0 lpf
* instance H: the same from a 1.5 kOhm Thevenin source at VDD/2 (information)
RTH1 VDD THM 3k
RTH2 THM 0 3k
XH VH CALT VDD 0 THM THM THM VDD 0 lpf
.ic v(VT)=0.4 v(XT.X)=0.4 v(VH)=0.4 v(XH.X)=0.4
* instance L: leakage, CAL low, VCTRL swept 0.4..1.4 V
VLK VL 0 0.9
XL VL 0 VDD 0 VP_LO VP_MID VP_HI VDD 0 lpf
.options method=trap
.control
set num_threads=1
* ---- small-signal fit ----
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
if (r_kohm > 0) & (c1_pf > 0) & (c2_pf > 0)
  echo "r_kohm = $&r_kohm"
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "fz_mhz = $&fz_mhz"
  echo "fp_mhz = $&fp_mhz"
else
  echo "r_kohm, c1_pf, c2_pf: fit failed"
end
* ---- calibration settling ----
tran 1n 1.5u
meas tran vf find v(VP_MID) at=1.49u
meas tran vfh find v(THM) at=1.49u
let e1 = abs(v(VT) - vf)
let e2 = abs(v(XT.X) - vf)
let e = (e1 + e2 + abs(e1 - e2))/2
let tol = 0.005*vf
meas tran tset when e=tol cross=last
meas tran tcal when v(CALT)=0.9 cross=1
let eh1 = abs(v(VH) - vfh)
let eh2 = abs(v(XH.X) - vfh)
let eh = (eh1 + eh2 + abs(eh1 - eh2))/2
let tolh = 0.005*vfh
meas tran tseth when eh=tolh cross=last
if tset > tcal
  let cal_settle_us = (tset - tcal)*1e6
  echo "cal_settle_us = $&cal_settle_us"
else
  echo "cal_settle_us: measurement failed"
end
if tseth > tcal
  let cal_settle_1k5_us = (tseth - tcal)*1e6
  echo "cal_settle_1k5_us = $&cal_settle_1k5_us"
end
* ---- leakage with CAL low ----
dc VLK 0.4 1.4 0.05
let il = abs(i(VLK))
let leak_na = vecmax(il)*1e9
echo "leak_na = $&leak_na"
.endc
.end
