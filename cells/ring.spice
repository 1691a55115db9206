.subckt ring VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD VSS
* Junction areas, every device one finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um; m = 8 is eight
* such fingers, each with its own areas (ngspice multiplies them with the device).
* Wire loads are estimates for an undrawn block, at about 0.1 fF per um of met1 or met2.

.subckt ring_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decoder logic: speed irrelevant
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ring_inv
.subckt ring_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stack node m is shared diffusion, no wire
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ring_nand2
.subckt ring_nor2 A B Y VDD VSS
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ring_nor2
.subckt ring_and2 A B Y VDD VSS
X1 A B n VDD VSS ring_nand2
X2 n Y VDD VSS ring_inv
Cn n VSS 0.3f $ wire, 3 um of li1 inside the gate
.ends ring_and2
.subckt ring_or2 A B Y VDD VSS
X1 A B n VDD VSS ring_nor2
X2 n Y VDD VSS ring_inv
Cn n VSS 0.3f $ wire, 3 um of li1 inside the gate
.ends ring_or2
.subckt ring_binv A Y VDD VSS wp=2 wn=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ lvt: the standard PMOS needs |Vgs| near 1.1 V at 1.71 V
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ring_binv

.subckt ring_seg N T VDD VSS wc=3 ws=1.5
XS N T p VSS sky130_fd_pr__nfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)} $ series switch, W = C/16 fF: only its drain junction loads N while off
XC p VSS sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc} $ 2 fF/um^2 on (wc + 0.15)^2; an off plate sits near 0 V and does not couple to N
Cp p VSS 0.3f $ wire, 3 um of met2 and vias to the met3 plate, about 0.3 fF
.ends ring_seg

.subckt ring_stage IN OUT EN PB NB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS
XPS a PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ pull-up starve, 2.25 times dsum's diode (18 in the first design)
XP OUT IN a VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt switch at its minimum L
XN OUT IN e VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ switch, in triode behind the starve device: minimum L
XNE e EN b VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ EN series device, in every stage so the stages match; twice wide, little speed lost
XPE OUT EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN low holds OUT high; minimum size
XNS b NB VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ pull-down starve, 2.25 times nbn's diode
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ fixed 19.8 fF: keeps band 0 starved enough to tune
Ca a VSS 0.5f $ wire, 5 um of met1 from the starve device to the switch
Ce e VSS 0.3f $ wire, 3 um of li1
Cb b VSS 0.5f $ wire, 5 um of met1
* bank: segment k brings the node's total capacitance (devices, junctions, wire) up 10 % over band k-1,
* graded on the measured band frequencies at tt, VCTRL 0.9 V
XB1 OUT T1 VDD VSS ring_seg wc=3.18 ws=1.39
XB2 OUT T2 VDD VSS ring_seg wc=3.3 ws=1.48
XB3 OUT T3 VDD VSS ring_seg wc=3.4 ws=1.58
XB4 OUT T4 VDD VSS ring_seg wc=3.54 ws=1.7
XB5 OUT T5 VDD VSS ring_seg wc=3.66 ws=1.81
XB6 OUT T6 VDD VSS ring_seg wc=3.79 ws=1.94
XB7 OUT T7 VDD VSS ring_seg wc=3.94 ws=2.09
XB8 OUT T8 VDD VSS ring_seg wc=4.09 ws=2.24
XB9 OUT T9 VDD VSS ring_seg wc=4.25 ws=2.42
XB10 OUT T10 VDD VSS ring_seg wc=4.41 ws=2.6
XB11 OUT T11 VDD VSS ring_seg wc=4.59 ws=2.81
XB12 OUT T12 VDD VSS ring_seg wc=4.76 ws=3.02
XB13 OUT T13 VDD VSS ring_seg wc=4.95 ws=3.25
XB14 OUT T14 VDD VSS ring_seg wc=5.15 ws=3.52
XB15 OUT T15 VDD VSS ring_seg wc=5.36 ws=3.79
.ends ring_stage

* bias: the starve current is 36 x (Ipre + sv/R) = 4.5 x M x (Ipre + sv/R) at M = 8: the tuning
* chain is 8 copies of the first design's in parallel (m = 8 of each device as it was, the R as 8
* stripes), so its relative current noise falls 8 times in power; the devices keep their own
* geometry, so their thresholds, and with them the tuning range, stay (one device 8 times as wide
* moved band 8's bottom 1.7 % up at ss: doc/failures.md, the quiet tuning path)
XMD IBN_RING IBN_RING VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA reference diode; L = 1 for flicker and matching
* IBN_RING's line to the mirrors is low-passed at 28 kHz (264 kOhm, 21.2 pF): IBN_RING and XMD
* carry no tuning signal, so their noise and the bias cell's supply ripple stop here; BFAST shorts
* the resistor while the bias starts, so the line settles with C / gm(XMD), about 60 ns
XRF1 IBN_RING rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5 $ 8 units of XRVI's stripe in series, 264 kOhm
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRF8 rf7 nbf VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XCF1 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 $ 12 plates of 1.77 pF, 21.2 pF in all; MIM: no bias dependence, above the devices
XCF2 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF3 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF4 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF5 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF6 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF7 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF8 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF9 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF10 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF11 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XCF12 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XSWF IBN_RING BFAST nbf VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 2 kOhm at 1.71 V; small, so it leaves little charge on 21 pF when it opens
XMPRE sv nbf VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=8 $ 64 uA pre-bias: keeps the V-to-I device on and the ring running at 0.4 V, 125 C
XMFB pfb nbf VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=8 $ 16 uA for the level-shift follower
XMFD pfb pfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
XMFS vx pfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 $ follower source with low Vdsat: vx reaches 1.57 V at VCTRL 1.4 V at ss
XMLS VSS VCTRL vx vx sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ PMOS follower lifts VCTRL by |Vgs|: sv stays above 0.1 V at 0.4 V
XMVI dvi vx sv VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ V-to-I device: sv follows VCTRL 0.2 to 0.3 V below it, drain in saturation to 1.4 V at ss
XRVI1 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5 $ degeneration R, 8 stripes of about 33 kOhm in parallel: Ipre*R sets the tuning range
XRVI2 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI3 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI4 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI5 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI6 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI7 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XRVI8 sv VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35.5
XMDV dvi dvi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ wide lvt diode: low |Vgs| is the V-to-I's drain headroom
XMPN nbn dvi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ copies the V-to-I current twice to the NMOS diode
XMPN2 nbn dvi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
XMND nbn nbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ NMOS bias diode, 8 x 4 um^2 and mirror ratio 2.25: its flicker is shared by all stages
XMNP dsum nbn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ copies nbn's current to the PMOS diode
XMPD dsum dsum VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 $ PMOS bias diode, 8 x 8 um^2, mirror ratio 2.25
Cnbf nbf VSS 2f $ wire, the filtered line to XMPRE and XMFB, 20 um of met1
Crf rf4 VSS 1f $ wire, the resistor's joints, about 1 fF in all (lumped at its middle)
Cvx vx VSS 3f $ wire, 30 um of met1 along the wider follower
Cpfb pfb VSS 2f $ wire, 20 um of met1
Csv sv VSS 3f $ wire, 30 um of met1 along the eight stripes
Cdvi dvi VSS 3f $ wire, 30 um of met1 along the wider diode and mirrors
Cnbn nbn VSS 6f $ wire, bias line along the three stages, 60 um of met1
Cdsum dsum VSS 6f $ wire, bias line along the three stages, 60 um of met1

* decoder: binary BAND[3:0] -> thermometer T1..T15 (Tk = BAND >= k); h1..h7 is the 3-bit set
* (SPICE names are case-blind: never t1..t7)
XU1 BAND1 BAND0 u1 VDD VSS ring_or2
XU3 BAND1 BAND0 u3 VDD VSS ring_and2
XT1 BAND2 u1 h1 VDD VSS ring_or2
XT2 BAND2 BAND1 h2 VDD VSS ring_or2
XT3 BAND2 u3 h3 VDD VSS ring_or2
XT5 BAND2 u1 h5 VDD VSS ring_and2
XT6 BAND2 BAND1 h6 VDD VSS ring_and2
XT7 BAND2 u3 h7 VDD VSS ring_and2
XTH1 BAND3 h1 T1 VDD VSS ring_or2
XTH2 BAND3 h2 T2 VDD VSS ring_or2
XTH3 BAND3 h3 T3 VDD VSS ring_or2
XTH4 BAND3 BAND2 T4 VDD VSS ring_or2
XTH5 BAND3 h5 T5 VDD VSS ring_or2
XTH6 BAND3 h6 T6 VDD VSS ring_or2
XTH7 BAND3 h7 T7 VDD VSS ring_or2
XBUF8 BAND3 b3n VDD VSS ring_inv
XBUF8B b3n T8 VDD VSS ring_inv
XTH9 BAND3 h1 T9 VDD VSS ring_and2
XTH10 BAND3 h2 T10 VDD VSS ring_and2
XTH11 BAND3 h3 T11 VDD VSS ring_and2
XTH12 BAND3 BAND2 T12 VDD VSS ring_and2
XTH13 BAND3 h5 T13 VDD VSS ring_and2
XTH14 BAND3 h6 T14 VDD VSS ring_and2
XTH15 BAND3 h7 T15 VDD VSS ring_and2
Cu1 u1 VSS 1f $ decoder nets: wire, 10 um of met1 each
Cu3 u3 VSS 1f
Ch1 h1 VSS 1f
Ch2 h2 VSS 1f
Ch3 h3 VSS 1f
Ch5 h5 VSS 1f
Ch6 h6 VSS 1f
Ch7 h7 VSS 1f
Cb3n b3n VSS 1f
CT1 T1 VSS 5f $ thermometer lines: wire, 50 um of met1 to the three stages each
CT2 T2 VSS 5f
CT3 T3 VSS 5f
CT4 T4 VSS 5f
CT5 T5 VSS 5f
CT6 T6 VSS 5f
CT7 T7 VSS 5f
CT8 T8 VSS 5f
CT9 T9 VSS 5f
CT10 T10 VSS 5f
CT11 T11 VSS 5f
CT12 T12 VSS 5f
CT13 T13 VSS 5f
CT14 T14 VSS 5f
CT15 T15 VSS 5f

* ring: stage i drives n{i}; n3 closes the loop into stage 1, which EN gates
XS1 n3 n1 EN dsum nbn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS ring_stage
XS2 n1 n2 VDD dsum nbn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS ring_stage
XS3 n2 n3 VDD dsum nbn T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS ring_stage
Cn1 n1 VSS 4f $ wire, 40 um of met2 along the bank and on to the next stage
Cn2 n2 VSS 4f
Cn3 n3 VSS 4f

* output: buffered from n2 (low when stopped); equal dummy loads on n1 and n3
XB1 n2 ck1 VDD VSS ring_binv wp=2 wn=1 $ small first buffer: little load on n2
XB2 ck1 CKR VDD VSS ring_binv wp=8 wn=4 $ drives the two dividers and rcount, about 22.5 fF
XD1 n1 dk1 VDD VSS ring_binv wp=2 wn=1 $ dummy: equal stage loads
XD3 n3 dk3 VDD VSS ring_binv wp=2 wn=1
Cck1 ck1 VSS 1f $ wire, 10 um of met1, about 1 fF
Cdk1 dk1 VSS 1f
Cdk3 dk3 VSS 1f
Cckr CKR VSS 5f $ wire, CKR to fbdiv and outdiv, 50 um of met2, about 5 fF (rcount, beside fbdiv, carries its own 10 um)
Cvc VCTRL VSS 3f $ wire, VCTRL from the filter, 30 um of met2, about 3 fF
Cib IBN_RING VSS 3f $ wire, IBN_RING from the bias block, 30 um of met1, about 3 fF
.ends ring
