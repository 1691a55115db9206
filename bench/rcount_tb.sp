rcount testbench: counts at 2.4 and 1.2 GHz held 1 us, gating edges across a CKR period, supply current

* One counter runs the whole sequence without a reset between windows; each window's count is the
* difference of the readings before and after it, modulo 4096, as the logic reads it.
*   A  2.4 GHz, GATE open 150 CKR cycles; read after the close, again 1 us later (CKR stopped)
*   B  1.2 GHz, GATE open 100 cycles; read, and again 1 us later
*   C  2.4 GHz, 46 windows of 6 or 7 edges: GATE rising (23) or falling (23) at 23 phases across one
*      CKR period: 2 and 5 ps either side of the CKR rise, 2 ps inside each CKR fall, and 10 ps apart
*      over the first 100 ps after the rise, where a rising GATE is sampled at every corner (a falling
*      one 5 to 104 ps before the rise, between the phases -t1/4, -t1/8, -5 ps and -2 ps)
*   D  1 GHz, GATE open 40 cycles: supply current counting and with the gate closed, CKR input charge
*   E  2.4 GHz at 40 % and at 60 % CKR duty, GATE open 50 cycles each (the ring's CKR duty lies
*      within 43 to 55 % at ss, ring bench)
*   F  RST clears the count
* The ring reaches 2.25 GHz at ff with VCTRL at VDD, 1.48 GHz at tt and 1.01 GHz at ss (ring bench):
* 2.4 GHz lies above it at every corner.
.param t1 = {1/2.4e9}
.param t2 = {1/1.2e9}
.param t3 = {1/1.0e9}
.param tr = 30p
.param tgr = 50p
.param tA = 1n
.param tB = 1100n
.param tC = 2220n
.param tD = 2540n
.param tE1 = 2630n
.param tE2 = 2665n
* 50 % points of the rising CKR edges of each segment
.func rA(i) {tA + tr/2 + i*t1}
.func rB(i) {tB + tr/2 + i*t2}
.func rC(i) {tC + tr/2 + i*t1}
.func rD(i) {tD + tr/2 + i*t3}
.func rE1(i) {tE1 + tr/2 + i*t1}
.func rE2(i) {tE2 + tr/2 + i*t1}
* one GATE pulse with its 50 % points at a and b
.func gs(a) {a - tgr/2}
.func gw(a, b) {b - a - tgr}

* SUPPLY, RESET AND CKR: the segments' clocks in series, each a counted burst, 30 ps edges
VDD VDD 0 {vdd}
VRST rst 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 2700n 0 2700.05n {vdd} 2704n {vdd} 2704.05n 0)
VCKA ckr ca PULSE(0 {vdd} {tA} {tr} {tr} {t1/2-tr} {t1} 200)
VCKB ca cb PULSE(0 {vdd} {tB} {tr} {tr} {t2/2-tr} {t2} 130)
VCKC cb cc PULSE(0 {vdd} {tC} {tr} {tr} {t1/2-tr} {t1} 750)
VCKD cc cd PULSE(0 {vdd} {tD} {tr} {tr} {t3/2-tr} {t3} 80)
VCKE1 cd ce PULSE(0 {vdd} {tE1} {tr} {tr} {0.4*t1-tr} {t1} 60)
VCKE2 ce 0 PULSE(0 {vdd} {tE2} {tr} {tr} {0.6*t1-tr} {t1} 60)

* GATE: one pulse a window, 50 ps edges, in series. A window's fixed edge sits on a CKR fall (half a
* period from the rising edges), so only the swept edge's own CKR edge is in doubt.
* A: 150 edges, rA(11) to rA(160)
VGA gate g1 PULSE(0 {vdd} {gs(rA(10)+t1/2)} {tgr} {tgr} {gw(rA(10)+t1/2, rA(160)+t1/2)} 1 1)
* B: 100 edges, rB(11) to rB(110)
VGB g1 g2 PULSE(0 {vdd} {gs(rB(10)+t2/2)} {tgr} {tgr} {gw(rB(10)+t2/2, rB(110)+t2/2)} 1 1)
* C, GATE rising at rC(b) + phase, falling at rC(b+6) + t1/2: 7 edges if the rising edge at rC(b)
* is counted, else 6; b = 4 + 16 j
VGC0 g2 g3 PULSE(0 {vdd} {gs(rC(4)-t1/2+2p)} {tgr} {tgr} {gw(rC(4)-t1/2+2p, rC(10)+t1/2)} 1 1) $ 2 ps after the CKR fall
VGC1 g3 g4 PULSE(0 {vdd} {gs(rC(20)-3*t1/8)} {tgr} {tgr} {gw(rC(20)-3*t1/8, rC(26)+t1/2)} 1 1)
VGC2 g4 g5 PULSE(0 {vdd} {gs(rC(36)-t1/4)} {tgr} {tgr} {gw(rC(36)-t1/4, rC(42)+t1/2)} 1 1)
VGC3 g5 g6 PULSE(0 {vdd} {gs(rC(52)-t1/8)} {tgr} {tgr} {gw(rC(52)-t1/8, rC(58)+t1/2)} 1 1)
VGC4 g6 g7 PULSE(0 {vdd} {gs(rC(68)-5p)} {tgr} {tgr} {gw(rC(68)-5p, rC(74)+t1/2)} 1 1) $ 5 ps before the CKR rise
VGC5 g7 g8 PULSE(0 {vdd} {gs(rC(84)-2p)} {tgr} {tgr} {gw(rC(84)-2p, rC(90)+t1/2)} 1 1)
VGC6 g8 g9 PULSE(0 {vdd} {gs(rC(100))} {tgr} {tgr} {gw(rC(100), rC(106)+t1/2)} 1 1) $ on the CKR rise
VGC7 g9 g10 PULSE(0 {vdd} {gs(rC(116)+2p)} {tgr} {tgr} {gw(rC(116)+2p, rC(122)+t1/2)} 1 1)
VGC8 g10 g11 PULSE(0 {vdd} {gs(rC(132)+5p)} {tgr} {tgr} {gw(rC(132)+5p, rC(138)+t1/2)} 1 1)
VGC9 g11 g12 PULSE(0 {vdd} {gs(rC(148)+10p)} {tgr} {tgr} {gw(rC(148)+10p, rC(154)+t1/2)} 1 1) $ then 10 ps apart, where the cell samples
VGC10 g12 g13 PULSE(0 {vdd} {gs(rC(164)+20p)} {tgr} {tgr} {gw(rC(164)+20p, rC(170)+t1/2)} 1 1)
VGC11 g13 g14 PULSE(0 {vdd} {gs(rC(180)+30p)} {tgr} {tgr} {gw(rC(180)+30p, rC(186)+t1/2)} 1 1)
VGC12 g14 g15 PULSE(0 {vdd} {gs(rC(196)+40p)} {tgr} {tgr} {gw(rC(196)+40p, rC(202)+t1/2)} 1 1)
VGC13 g15 g16 PULSE(0 {vdd} {gs(rC(212)+50p)} {tgr} {tgr} {gw(rC(212)+50p, rC(218)+t1/2)} 1 1)
VGC14 g16 g17 PULSE(0 {vdd} {gs(rC(228)+60p)} {tgr} {tgr} {gw(rC(228)+60p, rC(234)+t1/2)} 1 1)
VGC15 g17 g18 PULSE(0 {vdd} {gs(rC(244)+70p)} {tgr} {tgr} {gw(rC(244)+70p, rC(250)+t1/2)} 1 1)
VGC16 g18 g19 PULSE(0 {vdd} {gs(rC(260)+80p)} {tgr} {tgr} {gw(rC(260)+80p, rC(266)+t1/2)} 1 1)
VGC17 g19 g20 PULSE(0 {vdd} {gs(rC(276)+90p)} {tgr} {tgr} {gw(rC(276)+90p, rC(282)+t1/2)} 1 1)
VGC18 g20 g21 PULSE(0 {vdd} {gs(rC(292)+100p)} {tgr} {tgr} {gw(rC(292)+100p, rC(298)+t1/2)} 1 1)
VGC19 g21 g22 PULSE(0 {vdd} {gs(rC(308)+115p)} {tgr} {tgr} {gw(rC(308)+115p, rC(314)+t1/2)} 1 1)
VGC20 g22 g23 PULSE(0 {vdd} {gs(rC(324)+130p)} {tgr} {tgr} {gw(rC(324)+130p, rC(330)+t1/2)} 1 1)
VGC21 g23 g24 PULSE(0 {vdd} {gs(rC(340)+3*t1/8)} {tgr} {tgr} {gw(rC(340)+3*t1/8, rC(346)+t1/2)} 1 1)
VGC22 g24 g25 PULSE(0 {vdd} {gs(rC(356)+t1/2-2p)} {tgr} {tgr} {gw(rC(356)+t1/2-2p, rC(362)+t1/2)} 1 1) $ 2 ps before the CKR fall
* C, GATE rising at rC(b) - t1/2, falling at rC(b+6) + phase: 7 edges if the edge at rC(b+6) is
* counted, else 6; b = 372 + 16 j, the same phases
VGC23 g25 g26 PULSE(0 {vdd} {gs(rC(372)-t1/2)} {tgr} {tgr} {gw(rC(372)-t1/2, rC(378)-t1/2+2p)} 1 1)
VGC24 g26 g27 PULSE(0 {vdd} {gs(rC(388)-t1/2)} {tgr} {tgr} {gw(rC(388)-t1/2, rC(394)-3*t1/8)} 1 1)
VGC25 g27 g28 PULSE(0 {vdd} {gs(rC(404)-t1/2)} {tgr} {tgr} {gw(rC(404)-t1/2, rC(410)-t1/4)} 1 1)
VGC26 g28 g29 PULSE(0 {vdd} {gs(rC(420)-t1/2)} {tgr} {tgr} {gw(rC(420)-t1/2, rC(426)-t1/8)} 1 1)
VGC27 g29 g30 PULSE(0 {vdd} {gs(rC(436)-t1/2)} {tgr} {tgr} {gw(rC(436)-t1/2, rC(442)-5p)} 1 1)
VGC28 g30 g31 PULSE(0 {vdd} {gs(rC(452)-t1/2)} {tgr} {tgr} {gw(rC(452)-t1/2, rC(458)-2p)} 1 1)
VGC29 g31 g32 PULSE(0 {vdd} {gs(rC(468)-t1/2)} {tgr} {tgr} {gw(rC(468)-t1/2, rC(474))} 1 1)
VGC30 g32 g33 PULSE(0 {vdd} {gs(rC(484)-t1/2)} {tgr} {tgr} {gw(rC(484)-t1/2, rC(490)+2p)} 1 1)
VGC31 g33 g34 PULSE(0 {vdd} {gs(rC(500)-t1/2)} {tgr} {tgr} {gw(rC(500)-t1/2, rC(506)+5p)} 1 1)
VGC32 g34 g35 PULSE(0 {vdd} {gs(rC(516)-t1/2)} {tgr} {tgr} {gw(rC(516)-t1/2, rC(522)+10p)} 1 1)
VGC33 g35 g36 PULSE(0 {vdd} {gs(rC(532)-t1/2)} {tgr} {tgr} {gw(rC(532)-t1/2, rC(538)+20p)} 1 1)
VGC34 g36 g37 PULSE(0 {vdd} {gs(rC(548)-t1/2)} {tgr} {tgr} {gw(rC(548)-t1/2, rC(554)+30p)} 1 1)
VGC35 g37 g38 PULSE(0 {vdd} {gs(rC(564)-t1/2)} {tgr} {tgr} {gw(rC(564)-t1/2, rC(570)+40p)} 1 1)
VGC36 g38 g39 PULSE(0 {vdd} {gs(rC(580)-t1/2)} {tgr} {tgr} {gw(rC(580)-t1/2, rC(586)+50p)} 1 1)
VGC37 g39 g40 PULSE(0 {vdd} {gs(rC(596)-t1/2)} {tgr} {tgr} {gw(rC(596)-t1/2, rC(602)+60p)} 1 1)
VGC38 g40 g41 PULSE(0 {vdd} {gs(rC(612)-t1/2)} {tgr} {tgr} {gw(rC(612)-t1/2, rC(618)+70p)} 1 1)
VGC39 g41 g42 PULSE(0 {vdd} {gs(rC(628)-t1/2)} {tgr} {tgr} {gw(rC(628)-t1/2, rC(634)+80p)} 1 1)
VGC40 g42 g43 PULSE(0 {vdd} {gs(rC(644)-t1/2)} {tgr} {tgr} {gw(rC(644)-t1/2, rC(650)+90p)} 1 1)
VGC41 g43 g44 PULSE(0 {vdd} {gs(rC(660)-t1/2)} {tgr} {tgr} {gw(rC(660)-t1/2, rC(666)+100p)} 1 1)
VGC42 g44 g45 PULSE(0 {vdd} {gs(rC(676)-t1/2)} {tgr} {tgr} {gw(rC(676)-t1/2, rC(682)+115p)} 1 1)
VGC43 g45 g46 PULSE(0 {vdd} {gs(rC(692)-t1/2)} {tgr} {tgr} {gw(rC(692)-t1/2, rC(698)+130p)} 1 1)
VGC44 g46 g47 PULSE(0 {vdd} {gs(rC(708)-t1/2)} {tgr} {tgr} {gw(rC(708)-t1/2, rC(714)+3*t1/8)} 1 1)
VGC45 g47 g48 PULSE(0 {vdd} {gs(rC(724)-t1/2)} {tgr} {tgr} {gw(rC(724)-t1/2, rC(730)+t1/2-2p)} 1 1)
* D: 40 edges at 1 GHz, rD(6) to rD(45)
VGD g48 g49 PULSE(0 {vdd} {gs(rD(5)+t3/2)} {tgr} {tgr} {gw(rD(5)+t3/2, rD(45)+t3/2)} 1 1)
* E: 50 edges each at 40 % and 60 % duty, the GATE edges on CKR's falls, rE(6) to rE(55)
VGE1 g49 g50 PULSE(0 {vdd} {gs(rE1(5)+0.4*t1)} {tgr} {tgr} {gw(rE1(5)+0.4*t1, rE1(55)+0.4*t1)} 1 1)
VGE2 g50 0 PULSE(0 {vdd} {gs(rE2(5)+0.6*t1)} {tgr} {tgr} {gw(rE2(5)+0.6*t1, rE2(55)+0.6*t1)} 1 1)

* DEVICE UNDER TEST: each Q also drives a logic flop's D input, about 2 fF (the wire is in the cell)
XD ckr gate rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 VDD 0 rcount
CL0 q0 0 2f
CL1 q1 0 2f
CL2 q2 0 2f
CL3 q3 0 2f
CL4 q4 0 2f
CL5 q5 0 2f
CL6 q6 0 2f
CL7 q7 0 2f
CL8 q8 0 2f
CL9 q9 0 2f
CL10 q10 0 2f
CL11 q11 0 2f

.options method=trap klu trtol=1
.save v(vdd) i(vdd) i(vcka) v(ckr) v(gate) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(xd.gck) v(xd.en2) v(xd.xb0.s) v(xd.xb1.s) v(xd.xb2.s) v(xd.xb3.s)

.control
set num_threads=1
* steps up to 1 ns, so the 1 us holds cost little; trtol = 1 holds the edges: the gating windows
* fall as with 20 ps steps at tt (6 or 7 at every phase alike), in 60 % of the time
tran 20p 2710n 0 1n
let vv = v(vdd)[0]
let vh = vv/2
let t1 = 1/2.4e9

* ---- readings: the count at each time; a bit within 30 % of VDD of mid-rail is unsettled ----
* 0: after RST; 1, 2: A and 1 us later; 3, 4: B and 1 us later; 5 to 50: before C's windows,
* 3 CKR cycles before GATE rises; 51: after C; 52: after D; 53, 54: after E's two windows;
* 55: after the second RST
let tread = vector(56)
let tread[0] = 2.5n
let tread[1] = 90n
let tread[2] = 1090n
let tread[3] = 1212n
let tread[4] = 2212n
let j = 0
while j < 46
  let rk = j + 3
  let tg = -1
  meas tran tg when v(gate)=$&vh rise=$&rk
  if tg lt 0
    echo "ERROR: GATE rise $&rk not found"
  end
  let tread[j+5] = tg - 3*t1
  let j = j + 1
end
let tread[51] = 2536n
let tread[52] = 2624n
let tread[53] = 2659n
let tread[54] = 2694n
let tread[55] = 2707n
let cnt = vector(56)
let uns = vector(56)
let i = 0
while i < 56
  let tnow = tread[i]
  let c = 0
  let u = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    let vq = -1
    meas tran vq find v(q$k) at=$&tnow
    let c = c + (vq gt vh)*2^$k
    * a reading that was not made (vq left at -1 V) counts as unsettled, so it fails the rows
    if (vq lt -0.5) | (abs(vq - vh) lt 0.2*vv)
      let u = u + 1
      echo "unsettled: reading $&i bit $k at $&vq V"
    end
  end
  let cnt[i] = c
  let uns[i] = u
  let i = i + 1
end
let unsettled = 0
let i = 0
while i < 56
  let unsettled = unsettled + uns[i]
  let i = i + 1
end

* ---- window counts, modulo 4096 ----
let dA = cnt[1] - cnt[0]
let dA = dA - 4096*floor(dA/4096)
let dB = cnt[3] - cnt[2]
let dB = dB - 4096*floor(dB/4096)
let dD = cnt[52] - cnt[51]
let dD = dD - 4096*floor(dD/4096)
echo "count_2g4 = $&dA"
echo "count_1g2 = $&dB"
echo "count_1g0 = $&dD"
let dE1 = cnt[53] - cnt[52]
let dE1 = dE1 - 4096*floor(dE1/4096)
let dE2 = cnt[54] - cnt[53]
let dE2 = dE2 - 4096*floor(dE2/4096)
echo "count_2g4_duty40 = $&dE1"
echo "count_2g4_duty60 = $&dE2"
let wrong_2g4 = (dA ne 150) + (dE1 ne 50) + (dE2 ne 50) + (cnt[0] ne 0)
let wrong_1g2 = dB ne 100
let wrong_1g0 = dD ne 40
let wrong_rst = cnt[55] ne 0
* held: bits that differ 1 us after the reading
let held = uns[2] + uns[4]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let b1 = floor(cnt[1]/2^$k) - 2*floor(cnt[1]/2^($k+1))
  let b2 = floor(cnt[2]/2^$k) - 2*floor(cnt[2]/2^($k+1))
  let b3 = floor(cnt[3]/2^$k) - 2*floor(cnt[3]/2^($k+1))
  let b4 = floor(cnt[4]/2^$k) - 2*floor(cnt[4]/2^($k+1))
  let held = held + (b1 ne b2) + (b3 ne b4)
end
* C: 6 or 7 edges a window; nothing counted between B and C while the gate is closed
let gmiss = (cnt[5] ne cnt[4])
let j = 0
while j < 46
  let dc = cnt[j+6] - cnt[j+5]
  let dc = dc - 4096*floor(dc/4096)
  echo "gating window $&j: $&dc edges"
  if (dc lt 6) | (dc gt 7)
    let gmiss = gmiss + 1
    echo "gating window $&j out of 6 to 7"
  end
  let j = j + 1
end
let csweep = cnt[51] - cnt[5]
echo "sweep_edges = $&csweep"

* ---- no runt: up to the second RST the gated clock rises as often at 20, 50 and 80 % of VDD as
* the count has grown, bits 0 to 3 step floor(count / 2^k) times, and en2 changes twice a window ----
let ntot = cnt[54]
let tt = time
let n = floor(mean(tt lt 2698n)*length(tt) + 0.5)
let runt = 0
foreach th 0.2 0.5 0.8
  let x = (v(xd.gck) gt $th*vv)
  let dx = x[1,n-1] - x[0,n-2]
  let nr = floor(mean(dx gt 0)*length(dx) + 0.5)
  echo "gck_rises_$th = $&nr"
  let runt = runt + (nr ne ntot)
end
foreach th 0.2 0.8
  let x = (v(xd.en2) gt $th*vv)
  let dx = x[1,n-1] - x[0,n-2]
  let nr = floor(mean(abs(dx))*length(dx) + 0.5)
  echo "en2_steps_$th = $&nr"
  let runt = runt + (nr ne 102)
  let bk = 0
  foreach nd xd.xb0.s xd.xb1.s xd.xb2.s xd.xb3.s
    let x = (v($nd) gt $th*vv)
    let dx = x[1,n-1] - x[0,n-2]
    let nr = floor(mean(abs(dx))*length(dx) + 0.5)
    echo "bit $&bk steps at $th of VDD: $&nr"
    let runt = runt + (nr ne floor(ntot/2^bk))
    let bk = bk + 1
  end
end
echo "runt_n = $&runt"
let gate_miss = gmiss + runt + unsettled
echo "wrong_2g4 = $&wrong_2g4"
echo "wrong_1g2 = $&wrong_1g2"
echo "wrong_1g0 = $&wrong_1g0"
echo "rst_wrong = $&wrong_rst"
echo "gate_miss = $&gate_miss"
echo "held_wrong_bits = $&held"

* ---- supply current at 1 GHz: 25 cycles counting, 20 with the gate closed; CKR input charge ----
let td = 2540n + 15p
let ta = td + 15n
let tb = td + 40n
let tc = td + 55n
let tz = td + 75n
let ion = 1
let ioff = 1
meas tran ion avg i(vdd) from=$&ta to=$&tb
meas tran ioff avg i(vdd) from=$&tc to=$&tz
if (ion lt 0) & (ioff lt 0)
  let ion_ua = -ion*1e6
  let ioff_ua = -ioff*1e6
  echo "i_count_1g0_ua = $&ion_ua"
  echo "i_closed_1g0_ua = $&ioff_ua"
else
  echo "ERROR: supply current not measured"
end
* charge into CKR over one rising half period, gate closed, as a capacitance to a full swing
let ta = td + 60n - 15p
let tb = td + 60.5n - 15p
* the charge as the difference of the running trapezoid integral: trap's step-to-step ringing of
* an ideal source's current is not cancelled by meas integ's Simpson weighting of equal steps
let qck = integ(i(vcka))
meas tran qa find qck at=$&ta
meas tran qb find qck at=$&tb
let q = qb - qa
let cin = -q/vv*1e15
echo "ckr_cin_ff = $&cin"
rusage time
.endc
.end
