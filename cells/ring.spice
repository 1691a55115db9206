* ring: three-stage current-starved ring oscillator with a 4-bit graded MIM band bank
* Ports: VCTRL BAND0 BAND1 BAND2 BAND3 EN IBN_RING CKR VDD VSS
* f ~ I/(3*C*V): the starve current is 30 x (Ipre + VCTRL'/R), a fixed 10 uA pre-bias plus a
* degenerated V-to-I behind a PMOS level shift (linear within 3 % over 0.55..1.25 V at every corner).
* Measured tuning slope ~33 %/V at 800 MHz (tt, ring bench); Kvco scales with f in every band (same C ratio).
* BAND[3:0] binary (0 fastest, 15 slowest) is decoded into a thermometer T1..T15; segment k
* (MIM + NMOS switch to VSS) on every stage node is on when BAND >= k, graded for ~9-10 % steps (segment k = 6.1 fF x 1.105^(k-1)).
* An off segment's MIM is shorted by a minimum PMOS keeper (on while the segment is off): a floating plate was pumped by its
* switch's junction and drifted for microseconds, and the frequency with it.
* EN low forces stage 1 high (NAND stage): the ring stops with CKR low.

.subckt ring VCTRL BAND0 BAND1 BAND2 BAND3 EN IBN_RING CKR VDD VSS

* ---- nested gates (static CMOS, for the band decoder and the output buffer) ----
.subckt ring_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ static decoder logic: speed irrelevant
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ minimum-size pull-down
.ends ring_inv
.subckt ring_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ static decoder logic
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ static decoder logic
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ series stack, static
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ series stack, static
.ends ring_nand2
.subckt ring_nor2 A B Y VDD VSS
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ series stack, static
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ series stack, static
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ static decoder logic
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ static decoder logic
.ends ring_nor2
.subckt ring_and2 A B Y VDD VSS
X1 A B n VDD VSS ring_nand2 $ AND = NAND + inverter
X2 n Y VDD VSS ring_inv $ output inverter
.ends ring_and2
.subckt ring_or2 A B Y VDD VSS
X1 A B n VDD VSS ring_nor2 $ OR = NOR + inverter
X2 n Y VDD VSS ring_inv $ output inverter
.ends ring_or2
* buffer inverter for CKR, sized by parameters
.subckt ring_binv A Y VDD VSS wp=2 wn=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 $ lvt PMOS: 1.7 V supply, |Vt| of the standard PMOS ~1 V
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 $ minimum L for speed
.ends ring_binv

* ---- bias: 20 uA in at IBN_RING ----
XMD IBN_RING IBN_RING VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 $ reference diode, 20 uA; L=1 for matching and flicker; low Vdsat for the mirrors
XMPRE sv IBN_RING VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 $ 10 uA pre-bias of the V-to-I device: keeps its 1/gm small against R at low VCTRL
XMFB pfb IBN_RING VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 $ 1 uA for the level-shift follower
XMFD pfb pfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 $ diode of the 1 uA follower bias
XMFS vx pfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 $ 1 uA source of the follower (0.15 V headroom at ss, VCTRL 1.25 V)
XMLS VSS VCTRL vx vx sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 $ PMOS follower lifts VCTRL by |Vgs| so the V-to-I has headroom at 0.55 V; body at source; 10 um2 gate on VCTRL (~0.1 pF)
XMVI dvi vx sv VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 $ V-to-I device: source follows VCTRL within ~0.1 V at every corner
XRVI sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=107 $ ~100 kOhm degeneration: slope ~9 uA/V, linear within 3 % over 0.55..1.25 V
XMDV dvi dvi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 $ wide diode: low |Vgs| leaves the V-to-I device 0.3 V of drain headroom at VCTRL 1.25 V
XMPN nbn dvi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 $ copies the sum I = Ifix + Ipre + VCTRL/R 1:1 to the NMOS diode
XMND nbn nbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ NMOS diode of the pull-down starve devices
XMNP dsum nbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ copies the sum 1:1 to the PMOS diode
XMPD dsum dsum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 $ PMOS diode of the pull-up starve devices

* ---- band decoder: binary BAND[3:0] -> thermometer T1..T15 (Tk = BAND >= k) ----
* h1..h7: 3-bit thermometer of BAND[2:0]; Tk = BAND3 | hk (k<8), T8 = BAND3, T(8+j) = BAND3 & hj
* (SPICE names are case-blind: the 3-bit set is named h, never t)
XU1 BAND1 BAND0 u1 VDD VSS ring_or2 $ BAND[1:0] >= 1
XU3 BAND1 BAND0 u3 VDD VSS ring_and2 $ BAND[1:0] >= 3
XT1 BAND2 u1 h1 VDD VSS ring_or2 $ BAND[2:0] >= 1
XT2 BAND2 BAND1 h2 VDD VSS ring_or2 $ BAND[2:0] >= 2
XT3 BAND2 u3 h3 VDD VSS ring_or2 $ BAND[2:0] >= 3
XT5 BAND2 u1 h5 VDD VSS ring_and2 $ BAND[2:0] >= 5
XT6 BAND2 BAND1 h6 VDD VSS ring_and2 $ BAND[2:0] >= 6
XT7 BAND2 u3 h7 VDD VSS ring_and2 $ BAND[2:0] >= 7
XTH1 BAND3 h1 T1 VDD VSS ring_or2 $ T1 = BAND >= 1
XTH2 BAND3 h2 T2 VDD VSS ring_or2 $ T2 = BAND >= 2
XTH3 BAND3 h3 T3 VDD VSS ring_or2 $ T3 = BAND >= 3
XTH4 BAND3 BAND2 T4 VDD VSS ring_or2 $ T4 = BAND >= 4
XTH5 BAND3 h5 T5 VDD VSS ring_or2 $ T5 = BAND >= 5
XTH6 BAND3 h6 T6 VDD VSS ring_or2 $ T6 = BAND >= 6
XTH7 BAND3 h7 T7 VDD VSS ring_or2 $ T7 = BAND >= 7
XBUF8 BAND3 b3n VDD VSS ring_inv $ T8 = BAND3, buffered like the others
XBUF8B b3n T8 VDD VSS ring_inv $ T8 = BAND >= 8
XTH9 BAND3 h1 T9 VDD VSS ring_and2 $ T9 = BAND >= 9
XTH10 BAND3 h2 T10 VDD VSS ring_and2 $ T10 = BAND >= 10
XTH11 BAND3 h3 T11 VDD VSS ring_and2 $ T11 = BAND >= 11
XTH12 BAND3 BAND2 T12 VDD VSS ring_and2 $ T12 = BAND >= 12
XTH13 BAND3 h5 T13 VDD VSS ring_and2 $ T13 = BAND >= 13
XTH14 BAND3 h6 T14 VDD VSS ring_and2 $ T14 = BAND >= 14
XTH15 BAND3 h7 T15 VDD VSS ring_and2 $ T15 = BAND >= 15

* ---- ring: stage i drives node n{i}; n3 -> stage 1 ----
XPS1 a1 dsum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 $ pull-up starve, mirror x30 of the summing diode
XP1 n1 n3 a1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ lvt PMOS switch (min L of lvt PMOS 0.35)
XN1 n1 n3 e1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ NMOS switch
XNE1 e1 EN b1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 $ EN series device of the NAND stage, 2x wide so it costs little speed
XPE1 n1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ EN low holds n1 high: ring stopped; minimum size, little load
XNS1 b1 nbn VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 $ pull-down starve, mirror x30
XCF1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ fixed 30 fF: sets band 0 speed
XC1_1 n1 s1_1 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79 $ segment 1: 6.40 fF
XS1_1 s1_1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_1 n1 T1 s1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_2 n1 s1_2 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88 $ segment 2: 7.08 fF
XS1_2 s1_2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_2 n1 T2 s1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_3 n1 s1_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98 $ segment 3: 7.82 fF
XS1_3 s1_3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_3 n1 T3 s1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_4 n1 s1_4 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08 $ segment 4: 8.64 fF
XS1_4 s1_4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_4 n1 T4 s1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_5 n1 s1_5 sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19 $ segment 5: 9.55 fF
XS1_5 s1_5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.19 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_5 n1 T5 s1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_6 n1 s1_6 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ segment 6: 10.55 fF
XS1_6 s1_6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_6 n1 T6 s1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_7 n1 s1_7 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ segment 7: 11.66 fF
XS1_7 s1_7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_7 n1 T7 s1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_8 n1 s1_8 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54 $ segment 8: 12.88 fF
XS1_8 s1_8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_8 n1 T8 s1_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_9 n1 s1_9 sky130_fd_pr__cap_mim_m3_1 w=2.67 l=2.67 $ segment 9: 14.24 fF
XS1_9 s1_9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_9 n1 T9 s1_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_10 n1 s1_10 sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80 $ segment 10: 15.73 fF
XS1_10 s1_10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_10 n1 T10 s1_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_11 n1 s1_11 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 $ segment 11: 17.38 fF
XS1_11 s1_11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=2.17 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_11 n1 T11 s1_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_12 n1 s1_12 sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ segment 12: 19.21 fF
XS1_12 s1_12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_12 n1 T12 s1_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_13 n1 s1_13 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ segment 13: 21.23 fF
XS1_13 s1_13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_13 n1 T13 s1_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_14 n1 s1_14 sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ segment 14: 23.45 fF
XS1_14 s1_14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_14 n1 T14 s1_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC1_15 n1 s1_15 sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60 $ segment 15: 25.92 fF
XS1_15 s1_15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK1_15 n1 T15 s1_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF

XPS2 a2 dsum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 $ pull-up starve, mirror x30 of the summing diode
XP2 n2 n1 a2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ lvt PMOS switch (min L of lvt PMOS 0.35)
XN2 n2 n1 b2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ NMOS switch
XPE2 n2 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ dummy of the EN pull-up (off): equal stage loads
XNS2 b2 nbn VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 $ pull-down starve, mirror x30
XCF2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ fixed 30 fF: sets band 0 speed
XC2_1 n2 s2_1 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79 $ segment 1: 6.40 fF
XS2_1 s2_1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_1 n2 T1 s2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_2 n2 s2_2 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88 $ segment 2: 7.08 fF
XS2_2 s2_2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_2 n2 T2 s2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_3 n2 s2_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98 $ segment 3: 7.82 fF
XS2_3 s2_3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_3 n2 T3 s2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_4 n2 s2_4 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08 $ segment 4: 8.64 fF
XS2_4 s2_4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_4 n2 T4 s2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_5 n2 s2_5 sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19 $ segment 5: 9.55 fF
XS2_5 s2_5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.19 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_5 n2 T5 s2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_6 n2 s2_6 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ segment 6: 10.55 fF
XS2_6 s2_6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_6 n2 T6 s2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_7 n2 s2_7 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ segment 7: 11.66 fF
XS2_7 s2_7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_7 n2 T7 s2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_8 n2 s2_8 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54 $ segment 8: 12.88 fF
XS2_8 s2_8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_8 n2 T8 s2_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_9 n2 s2_9 sky130_fd_pr__cap_mim_m3_1 w=2.67 l=2.67 $ segment 9: 14.24 fF
XS2_9 s2_9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_9 n2 T9 s2_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_10 n2 s2_10 sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80 $ segment 10: 15.73 fF
XS2_10 s2_10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_10 n2 T10 s2_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_11 n2 s2_11 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 $ segment 11: 17.38 fF
XS2_11 s2_11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=2.17 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_11 n2 T11 s2_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_12 n2 s2_12 sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ segment 12: 19.21 fF
XS2_12 s2_12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_12 n2 T12 s2_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_13 n2 s2_13 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ segment 13: 21.23 fF
XS2_13 s2_13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_13 n2 T13 s2_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_14 n2 s2_14 sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ segment 14: 23.45 fF
XS2_14 s2_14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_14 n2 T14 s2_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC2_15 n2 s2_15 sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60 $ segment 15: 25.92 fF
XS2_15 s2_15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK2_15 n2 T15 s2_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF

XPS3 a3 dsum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 $ pull-up starve, mirror x30 of the summing diode
XP3 n3 n2 a3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ lvt PMOS switch (min L of lvt PMOS 0.35)
XN3 n3 n2 b3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ NMOS switch
XPE3 n3 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 $ dummy of the EN pull-up (off): equal stage loads
XNS3 b3 nbn VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 $ pull-down starve, mirror x30
XCF3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 $ fixed 30 fF: sets band 0 speed
XC3_1 n3 s3_1 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79 $ segment 1: 6.40 fF
XS3_1 s3_1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_1 n3 T1 s3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_2 n3 s3_2 sky130_fd_pr__cap_mim_m3_1 w=1.88 l=1.88 $ segment 2: 7.08 fF
XS3_2 s3_2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_2 n3 T2 s3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_3 n3 s3_3 sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98 $ segment 3: 7.82 fF
XS3_3 s3_3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_3 n3 T3 s3_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_4 n3 s3_4 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08 $ segment 4: 8.64 fF
XS3_4 s3_4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_4 n3 T4 s3_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_5 n3 s3_5 sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19 $ segment 5: 9.55 fF
XS3_5 s3_5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.19 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_5 n3 T5 s3_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_6 n3 s3_6 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ segment 6: 10.55 fF
XS3_6 s3_6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_6 n3 T6 s3_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_7 n3 s3_7 sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ segment 7: 11.66 fF
XS3_7 s3_7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_7 n3 T7 s3_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_8 n3 s3_8 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54 $ segment 8: 12.88 fF
XS3_8 s3_8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_8 n3 T8 s3_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_9 n3 s3_9 sky130_fd_pr__cap_mim_m3_1 w=2.67 l=2.67 $ segment 9: 14.24 fF
XS3_9 s3_9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_9 n3 T9 s3_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_10 n3 s3_10 sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.80 $ segment 10: 15.73 fF
XS3_10 s3_10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.97 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_10 n3 T10 s3_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_11 n3 s3_11 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95 $ segment 11: 17.38 fF
XS3_11 s3_11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=2.17 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_11 n3 T11 s3_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_12 n3 s3_12 sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ segment 12: 19.21 fF
XS3_12 s3_12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_12 n3 T12 s3_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_13 n3 s3_13 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26 $ segment 13: 21.23 fF
XS3_13 s3_13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=2.65 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_13 n3 T13 s3_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_14 n3 s3_14 sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ segment 14: 23.45 fF
XS3_14 s3_14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_14 n3 T14 s3_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF
XC3_15 n3 s3_15 sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60 $ segment 15: 25.92 fF
XS3_15 s3_15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 $ switch, W ~ C/8fF: Ron*C ~ 15 ps; small off-state drain cap
XK3_15 n3 T15 s3_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper across the MIM, on while the segment is off: the plate follows its stage node with no DC offset for a junction to pump; minimum size adds ~0.5 fF

* ---- output buffer from n2 (low when stopped), equal dummy loads on n1 and n3 ----
XB1 n2 ck1 VDD VSS ring_binv wp=2 wn=1 $ first buffer: small, so n2's load is small
XB2 ck1 CKR VDD VSS ring_binv wp=8 wn=4 $ drives the two dividers (~20 fF)
XD1 n1 dk1 VDD VSS ring_binv wp=2 wn=1 $ dummy load: equal stage loads
XD3 n3 dk3 VDD VSS ring_binv wp=2 wn=1 $ dummy load: equal stage loads
* wire load estimate
CWCKR CKR VSS 5f $ wire load estimate: CKR to fbdiv and outdiv
* wire load estimate
CWVC VCTRL VSS 3f $ wire load estimate: VCTRL from the filter
* wire load estimate
CWIB IBN_RING VSS 3f $ wire load estimate: IBN_RING from the bias block
.ends ring
