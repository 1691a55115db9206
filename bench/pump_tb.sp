pump testbench: leg currents against VCTRL, trim, leakage and power, at DC

* SUPPLY, BIAS AND OUTPUT (VC holds VCTRL; its current is the pump's, positive into the filter)
VDD VDD 0 {vdd}
IB VDD IBN_PUMP 10u
VC VCTRL 0 DC 0.9

* LOGIC INPUTS (levels set in .control)
VUP1 UP1 0 DC 0
VDN1 DN1 0 DC 0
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

* THE KIT'S MISMATCH SWITCH, read in .control (1 in a mismatch sample)
VMM MMSW 0 {MC_MM_SWITCH}

* DEVICE UNDER TEST
XDUT UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD 0 pump

* Under ngbehavior=hsa (the start-up file signoff sim writes for sky130) ngspice solves each point
* of a dc sweep as a fresh operating point, never from its neighbour; each fails Newton from a cold
* start and is found by dynamic gmin stepping, which starts from zero. noopiter skips the cold try,
* 100 iterations a point: 65838 to 52203 iterations, every printed figure the same (ngspice on the
* tt nominal deck that signoff sim writes, with and without it, 2026-12-26 17:34 and 18:03 UTC).
* The figures hang on that path: found by source stepping instead (gminsteps=0), the 1x up current
* moved by up to 1.2e-5 of itself, 7 % of the up/down difference that mismatch_1x_pct reads,
* and from nodesets at a solution its neighbours moved by 1e-9 to 1e-8 (tt nominal, 2026-12-27)
.options method=trap klu noopiter
.control
set num_threads=1
* VDD's level from its source, not from an operating point: the op that read it cost 330 of 48460
* iterations at tt nominal (ss 304 of 38610, ff 263 of 92446), 86.8 to 85.0 CPU s at tt; every
* printed figure the same at tt nominal and samples 1 to 3 and at ss and ff nominal (the decks of
* signoff sim ... pump --corner tt --samples 3, ss_125C_1v71 and ff_m40C_1v89, with and without it,
* 2026-12-27 11:20 to 12:00 UTC)
let hiv = @vdd[dc]
set hi = "$&hiv"

* CODE 35 (the reset code, 100011), 1x: up and down over VCTRL 0.4 to 1.4 V (index 5 is 0.9 V)
alter VT0 dc = $hi
alter VT1 dc = $hi
alter VT5 dc = $hi
alter VG0 dc = $hi
alter VUP1 dc = $hi
dc VC 0.4 1.4 0.1
let iup1 = i(vc)
alter VUP1 dc = 0
alter VDN1 dc = $hi
dc VC 0.4 1.4 0.1
let idn1 = -i(vc)
alter VDN1 dc = 0
alter VG0 dc = 0
let iu1 = dc1.iup1
let id1 = dc2.idn1
let mmv = abs(iu1 - id1) / ((iu1 + id1) / 2) * 100
let mismatch_1x_pct = vecmax(mmv)
let i1x_ua = (iu1[5] + id1[5]) / 2 * 1e6
let i1x_up_1v4_ua = iu1[10] * 1e6
let i1x_dn_0v4_ua = id1[0] * 1e6
let iup_1v4_drop_35_pct = (1 - iu1[10] / iu1[5]) * 100
let idn_0v4_drop_pct = (1 - id1[0] / id1[5]) * 100
echo "mismatch_1x_pct = $&mismatch_1x_pct"
echo "i1x_ua = $&i1x_ua"
echo "i1x_up_1v4_ua = $&i1x_up_1v4_ua"
echo "i1x_dn_0v4_ua = $&i1x_dn_0v4_ua"
echo "iup_1v4_drop_35_pct = $&iup_1v4_drop_35_pct"
echo "idn_0v4_drop_pct = $&idn_0v4_drop_pct"
set i1x = "$&i1x_ua"

* A mismatch sample (the kit's MC_MM_SWITCH at 1) ends here: the sampled row, pump_mismatch, reads
* mismatch_1x_pct alone, and every figure below is read at each corner's nominal run. The two sweeps
* above are 22 of the deck's 125 operating points.
let mmsw = @vmm[dc]
if mmsw > 0.5
  rusage time
  quit
end

* LEG RATIO: 2x and 3x legs alone, up and down over 0.4 to 1.4 V, against the 1x leg's
alter VG1 dc = $hi
alter VUP dc = $hi
dc VC 0.4 1.4 0.1
let iup2 = i(vc)
alter VUP dc = 0
alter VDN dc = $hi
dc VC 0.4 1.4 0.1
let idn2 = -i(vc)
alter VDN dc = 0
alter VG1 dc = 0
alter VG2 dc = $hi
alter VUP dc = $hi
dc VC 0.4 1.4 0.1
let iup3 = i(vc)
alter VUP dc = 0
alter VDN dc = $hi
dc VC 0.4 1.4 0.1
let idn3 = -i(vc)
alter VDN dc = 0
alter VG2 dc = 0
let iu2 = dc3.iup2
let id2 = dc4.idn2
let iu3 = dc5.iup3
let id3 = dc6.idn3
let rv = vector(4)
let rv[0] = vecmax(abs(iu2 / (2 * dc2.iu1) - 1))
let rv[1] = vecmax(abs(id2 / (2 * dc2.id1) - 1))
let rv[2] = vecmax(abs(iu3 / (3 * dc2.iu1) - 1))
let rv[3] = vecmax(abs(id3 / (3 * dc2.id1) - 1))
let leg_ratio_err_pct = vecmax(rv) * 100
let i2x_ua = (iu2[5] + id2[5]) / 2 * 1e6
let i3x_ua = (iu3[5] + id3[5]) / 2 * 1e6
let ratio_2x = i2x_ua / dc2.i1x_ua
let ratio_3x = i3x_ua / dc2.i1x_ua
echo "i2x_ua = $&i2x_ua"
echo "i3x_ua = $&i3x_ua"
echo "ratio_2x = $&ratio_2x"
echo "ratio_3x = $&ratio_3x"
echo "leg_ratio_err_pct = $&leg_ratio_err_pct"

* LEAKAGE: steering off with the 1x gear on, with every gear on, and with every gear off
alter VG0 dc = $hi
dc VC 0.4 1.4 0.1
let lk0 = vecmax(abs(i(vc)))
alter VG1 dc = $hi
alter VG2 dc = $hi
dc VC 0.4 1.4 0.1
let lk7 = vecmax(abs(i(vc)))
alter VG0 dc = 0
alter VG1 dc = 0
alter VG2 dc = 0
dc VC 0.4 1.4 0.1
let lkv = vector(3)
let lkv[0] = dc7.lk0
let lkv[1] = dc8.lk7
let lkv[2] = vecmax(abs(i(vc)))
let leak_na = vecmax(lkv) * 1e9
echo "leak_na = $&leak_na"

* POWER: 1x, code 35, idle at 0.9 V, with the 10 uA bias input
alter VC dc = 0.9
alter VG0 dc = $hi
op
let power_mw = -i(vdd) * $hi * 1e3
echo "power_mw = $&power_mw"

* CODE 22 (010110) and CODE 63: the 1x up current's drop from 0.9 to 1.4 V, and code 63's mismatch;
* code 22 is read at those two points alone (index 0 is 0.9 V, 1 is 1.4 V)
alter VT0 dc = 0
alter VT1 dc = $hi
alter VT2 dc = $hi
alter VT4 dc = $hi
alter VT5 dc = 0
alter VUP1 dc = $hi
dc VC 0.9 1.4 0.5
let iup22 = i(vc)
alter VT0 dc = $hi
alter VT3 dc = $hi
alter VT5 dc = $hi
dc VC 0.4 1.4 0.1
let iup63 = i(vc)
alter VUP1 dc = 0
alter VDN1 dc = $hi
dc VC 0.4 1.4 0.1
let idn63 = -i(vc)
alter VDN1 dc = 0
let iu22 = dc10.iup22
let iu63 = dc11.iup63
let id63 = dc12.idn63
let i1x_code22_ua = iu22[0] * 1e6
let i1x_code63_ua = (iu63[5] + id63[5]) / 2 * 1e6
let iup_1v4_drop_22_pct = (1 - iu22[1] / iu22[0]) * 100
let iup_1v4_drop_63_pct = (1 - iu63[10] / iu63[5]) * 100
let mismatch_1x_code63_pct = vecmax(abs(iu63 - id63) / ((iu63 + id63) / 2) * 100)
let dv = vector(3)
let dv[0] = abs(iup_1v4_drop_22_pct)
let dv[1] = abs(dc2.iup_1v4_drop_35_pct)
let dv[2] = abs(iup_1v4_drop_63_pct)
let iup_1v4_drop_pct = vecmax(dv)
echo "i1x_code22_ua = $&i1x_code22_ua"
echo "i1x_code63_ua = $&i1x_code63_ua"
echo "iup_1v4_drop_22_pct = $&iup_1v4_drop_22_pct"
echo "iup_1v4_drop_63_pct = $&iup_1v4_drop_63_pct"
echo "iup_1v4_drop_pct = $&iup_1v4_drop_pct"
echo "mismatch_1x_code63_pct = $&mismatch_1x_code63_pct"

* LARGEST POWER: 3x, code 63, idle
alter VG0 dc = 0
alter VG2 dc = $hi
op
let power_max_mw = -i(vdd) * $hi * 1e3
echo "power_max_mw = $&power_max_mw"

* No pulse is run here: the 1x leg's charge against pulse width is the pump_pulse bench's
* (signoff/pump.toml), and the 200 ps pulses this deck once ran (no row read them) took half of
* each of its 30 mismatch samples' CPU (26.5 of 52.7 s beside a CI run, 2026-12-25)
rusage time
.endc
.end
