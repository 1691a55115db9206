* pump_tb: DC currents, up/down mismatch, trim, leakage, power and 200 ps charge of the charge pump
* VCTRL is held by VC; its current is the pump's output (positive = into the filter).
* Figures: mismatch_1x_pct, i1x_ua, i2x_ua, i3x_ua, i1x_code63_ua, leak_na, power_mw,
*          power_max_mw, iup_1v4_drop_pct, idn_0v4_drop_pct, charge_mismatch_200ps_pct (VCTRL 0.9 V,
*          unsigned), and signed (up - down) charge mismatch at VCTRL 0.5 and 1.3 V for the model.
VDD VDD 0 {vdd}
IB VDD IBN_PUMP 10u
VC VCTRL 0 DC 0.9
* logic inputs: DC levels are altered in .control; UP1 and DN1 carry the 200 ps pulses for .tran
VUP1 UP1 0 DC 0 PULSE(0 {vdd} 3n 20p 20p 180p 1)
VDN1 DN1 0 DC 0 PULSE(0 {vdd} 13n 20p 20p 180p 1)
VUP UP 0 DC 0
VDN DN 0 DC 0
VG0 GEAR0 0 DC 0
VG1 GEAR1 0 DC 0
VG2 GEAR2 0 DC 0
VT0 TRIM0 0 DC 0
VT1 TRIM1 0 DC 0
VT2 TRIM2 0 DC 0
VT3 TRIM3 0 DC 0
VT4 TRIM4 0 DC 0
VT5 TRIM5 0 DC 0
XDUT UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump
.options method=trap

.control
set num_threads=1
op
let hiv = v(vdd)
set hi = "$&hiv"
* ---- reset code 35 = 100011, gear 1x ----
alter VT0 dc = $hi
alter VT1 dc = $hi
alter VT5 dc = $hi
alter VG0 dc = $hi
* 1x up and down over VCTRL 0.4..1.4 V
alter VUP1 dc = $hi
dc VC 0.4 1.4 0.1
let iup1 = i(vc)
alter VUP1 dc = 0
alter VDN1 dc = $hi
dc VC 0.4 1.4 0.1
let idn1 = -i(vc)
alter VDN1 dc = 0
let iu = dc1.iup1
let id = dc2.idn1
let mmv = abs(iu - id) / ((iu + id) / 2) * 100
let mismatch_1x_pct = vecmax(mmv)
let i1x_ua = (iu[5] + id[5]) / 2 * 1e6
let i1x_up_1v4_ua = iu[10] * 1e6
let i1x_dn_0v4_ua = id[0] * 1e6
let iup_1v4_drop_pct = (1 - iu[10] / iu[5]) * 100
let idn_0v4_drop_pct = (1 - id[0] / id[5]) * 100
print mmv
echo "mismatch_1x_pct = $&mismatch_1x_pct"
echo "i1x_ua = $&i1x_ua"
echo "i1x_up_1v4_ua = $&i1x_up_1v4_ua"
echo "i1x_dn_0v4_ua = $&i1x_dn_0v4_ua"
echo "iup_1v4_drop_pct = $&iup_1v4_drop_pct"
echo "idn_0v4_drop_pct = $&idn_0v4_drop_pct"
set i1x = "$&i1x_ua"
* leakage, all steering off, 1x gear on
dc VC 0.4 1.4 0.1
let leak_g0 = vecmax(abs(i(vc)))
* leakage, all gears on
alter VG1 dc = $hi
alter VG2 dc = $hi
dc VC 0.4 1.4 0.1
let leak_g7 = vecmax(abs(i(vc)))
* leakage, all gears off
alter VG0 dc = 0
alter VG1 dc = 0
alter VG2 dc = 0
dc VC 0.4 1.4 0.1
let leak_g00 = vecmax(abs(i(vc)))
let lkv = vector(3)
let lkv[0] = dc3.leak_g0
let lkv[1] = dc4.leak_g7
let lkv[2] = leak_g00
let leak_na = vecmax(lkv) * 1e9
echo "leak_na = $&leak_na"
* ---- 2x leg alone at 0.9 V ----
alter VC dc = 0.9
alter VG1 dc = $hi
alter VUP dc = $hi
op
let tmp = i(vc)
set u2 = "$&tmp"
alter VUP dc = 0
alter VDN dc = $hi
op
let tmp = -i(vc)
set d2 = "$&tmp"
alter VDN dc = 0
alter VG1 dc = 0
let i2x_ua = ($u2 + $d2) / 2 * 1e6
echo "i2x_ua = $&i2x_ua"
* ---- 3x leg alone at 0.9 V ----
alter VG2 dc = $hi
alter VUP dc = $hi
op
let tmp = i(vc)
set u3 = "$&tmp"
alter VUP dc = 0
alter VDN dc = $hi
op
let tmp = -i(vc)
set d3 = "$&tmp"
alter VDN dc = 0
alter VG2 dc = 0
let i3x_ua = ($u3 + $d3) / 2 * 1e6
echo "i3x_ua = $&i3x_ua"
* ---- power: 1x gear, code 35, idle, VCTRL 0.9 V (includes the 10 uA bias input) ----
alter VG0 dc = $hi
op
let power_mw = -i(vdd) * $hi * 1e3
echo "power_mw = $&power_mw"
* ---- code 63, 1x at 0.9 V ----
alter VT2 dc = $hi
alter VT3 dc = $hi
alter VT4 dc = $hi
alter VUP1 dc = $hi
op
let tmp = i(vc)
set u63 = "$&tmp"
alter VUP1 dc = 0
alter VDN1 dc = $hi
op
let tmp = -i(vc)
set d63 = "$&tmp"
alter VDN1 dc = 0
let i1x_code63_ua = ($u63 + $d63) / 2 * 1e6
echo "i1x_code63_ua = $&i1x_code63_ua"
* ---- largest power: 3x gear, code 63, idle ----
alter VG0 dc = 0
alter VG2 dc = $hi
op
let power_max_mw = -i(vdd) * $hi * 1e3
echo "power_max_mw = $&power_max_mw"
* ---- 200 ps pulses of UP1 (at 3 ns) and DN1 (at 13 ns), 1x, code 35, VCTRL 0.9 V ----
alter VG2 dc = 0
alter VG0 dc = $hi
alter VT2 dc = 0
alter VT3 dc = 0
alter VT4 dc = 0
tran 2p 23n
meas tran ibase avg i(vc) from=1n to=2.8n
meas tran qupraw integ i(vc) from=2.8n to=12.8n
meas tran qdnraw integ i(vc) from=12.8n to=22.8n
let qup = qupraw - ibase * 10e-9
let qdn = -(qdnraw - ibase * 10e-9)
let q_up_fc = qup * 1e15
let q_dn_fc = qdn * 1e15
let q_ideal_fc = $i1x * 1e-6 * 200e-12 * 1e15
let charge_mismatch_200ps_pct = abs(qup - qdn) / ((qup + qdn) / 2) * 100
echo "q_up_200ps_fc = $&q_up_fc"
echo "q_dn_200ps_fc = $&q_dn_fc"
echo "q_ideal_200ps_fc = $&q_ideal_fc"
echo "charge_mismatch_200ps_pct = $&charge_mismatch_200ps_pct"
* ---- the same pulses at VCTRL 0.5 V and 1.3 V (edge charge against VCTRL, for the model) ----
alter VC dc = 0.5
tran 2p 23n
meas tran ib_0v5 avg i(vc) from=1n to=2.8n
meas tran qu_0v5 integ i(vc) from=2.8n to=12.8n
meas tran qd_0v5 integ i(vc) from=12.8n to=22.8n
let qa = qu_0v5 - ib_0v5 * 10e-9
let qb = -(qd_0v5 - ib_0v5 * 10e-9)
let charge_mismatch_200ps_0v5_pct = (qa - qb) / ((qa + qb) / 2) * 100
echo "charge_mismatch_200ps_0v5_pct = $&charge_mismatch_200ps_0v5_pct"
alter VC dc = 1.3
tran 2p 23n
meas tran ib_1v3 avg i(vc) from=1n to=2.8n
meas tran qu_1v3 integ i(vc) from=2.8n to=12.8n
meas tran qd_1v3 integ i(vc) from=12.8n to=22.8n
let qa = qu_1v3 - ib_1v3 * 10e-9
let qb = -(qd_1v3 - ib_1v3 * 10e-9)
let charge_mismatch_200ps_1v3_pct = (qa - qb) / ((qa + qb) / 2) * 100
echo "charge_mismatch_200ps_1v3_pct = $&charge_mismatch_200ps_1v3_pct"
.endc
.end
