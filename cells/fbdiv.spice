.subckt fbdiv CKR N0 N1 N2 N3 N4 RST FB VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; nodes inside series stacks are shared diffusion and carry none.

.subckt fbdiv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos width: pfet mobility ~1/2, balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: internal node, few fF of load
.ends fbdiv_inv

.subckt fbdiv_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter pfet
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack: 2x width for inverter-like pull-down
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fbdiv_nand2

.subckt fbdiv_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-stack pull-up, 1.5x: not on the fast path
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fbdiv_nor2

.subckt fbdiv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, inverter-like
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack, ~2.4x: borrow is on the critical path
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fbdiv_nand3

.subckt fbdiv_nor3 A B C Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3-stack pull-up, 2x: borrow on the critical path
XPB n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC Y C n2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends fbdiv_nor3

* Y = ~(A*B + C*D): the xor of the decrement and the load multiplexer
.subckt fbdiv_aoi22 A B C D Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-stack pull-up, 2x inverter pfet: critical path
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC Y C n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPD Y D n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, 2x minimum
XNB n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC Y C n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fbdiv_aoi22

* Y = ~(A*B*C*D + E): terminal-count detect (Q == 2) or reset
.subckt fbdiv_aoi41 A B C D E Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with E's pfet: 2x inverter pfet
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC n1 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPD n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPE Y E n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ reset input: series with the four above
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 4-stack: 3x minimum keeps TC detect one gate delay
XNB n2 B n3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC n3 C n4 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XND n4 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNE Y E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-down: static, minimum
.ends fbdiv_aoi41

* positive-edge TSPC flip-flop (Yuan and Svensson), QN = ~D at CK's rise
.subckt fbdiv_tspc D CK QN VDD VSS
XP1 x1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 pull-up stack (D, CK): 2x nfet for equal x edges
XP2 X CK x1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 clocked pfet: opens on CK high
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 pull-down, near minimum
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 precharge while CK low
XN2 Y X y1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 evaluate stack: fast Y fall bounds the QN dip
XN3 y1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 clocked foot
XP4 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage 3 pull-up: the QN rising (FB rising) edge
XN4 QN CK q1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ stage 3 pull-down stack, narrow: shallow output dip
XN5 q1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
CWX X VSS 0.5f $ 5 um inside the flop
CWY Y VSS 0.5f $ 5 um
.ends fbdiv_tspc

* ---- clock buffer: sharp local edges, one load on the ring's buffer ----
XCK1 CKR ckb VDD VSS fbdiv_inv $ first buffer stage: small input load on CKR
XCK2a ckb ck VDD VSS fbdiv_inv $ second stage, 3 in parallel: drives 6 flops (24 clocked gates)
XCK2b ckb ck VDD VSS fbdiv_inv
XCK2c ckb ck VDD VSS fbdiv_inv

* ---- reset and counter complements ----
XRI RST rstb VDD VSS fbdiv_inv $ RST complement for the FB decode and output gate
XQI0 q0 qb0 VDD VSS fbdiv_inv $ complement of count bit 0
XQI1 q1 qb1 VDD VSS fbdiv_inv $ complement of count bit 1
XQI2 q2 qb2 VDD VSS fbdiv_inv $ complement of count bit 2
XQI3 q3 qb3 VDD VSS fbdiv_inv $ complement of count bit 3
XTI tc tcb VDD VSS fbdiv_inv $ complement of the registered terminal count

* ---- 4-bit down counter: Q <= TC ? N[3:0] : Q - 1, TC <= (Q == 2) | RST, so N cycles from N to 1;
* N = 16 loads 0 (N4 only tells 16 from 0) ----
* decrement
XD1 q1 qb0 qb1 q0 dec1 VDD VSS fbdiv_aoi22 $ dec1 = xnor(q1, q0)
XB2 q1 q0 b2 VDD VSS fbdiv_nor2 $ borrow into bit 2
XB2N qb1 qb0 b2n VDD VSS fbdiv_nand2 $ its complement, in parallel (no extra stage)
XD2 q2 b2 qb2 b2n dec2 VDD VSS fbdiv_aoi22 $ dec2 = q2 xor b2
XB3 q2 q1 q0 b3 VDD VSS fbdiv_nor3 $ borrow into bit 3
XB3N qb2 qb1 qb0 b3n VDD VSS fbdiv_nand3 $ its complement, in parallel
XD3 q3 b3 qb3 b3n dec3 VDD VSS fbdiv_aoi22 $ dec3 = q3 xor b3

* ---- load multiplexer: dn = ~(TC ? N : dec); the flop inverts it back ----
XM0 tc N0 tcb qb0 dn0 VDD VSS fbdiv_aoi22 $ bit 0 (dec0 = ~q0)
XM1 tc N1 tcb dec1 dn1 VDD VSS fbdiv_aoi22 $ bit 1
XM2 tc N2 tcb dec2 dn2 VDD VSS fbdiv_aoi22 $ bit 2
XM3 tc N3 tcb dec3 dn3 VDD VSS fbdiv_aoi22 $ bit 3

* ---- terminal count and FB decode: FB high while 2 <= Q <= 7, 6 ring cycles, longer than the shaper's W
* and never holding the loaded value, so no runt after RST ----
XTC qb3 qb2 q1 qb0 RST tcn VDD VSS fbdiv_aoi41 $ tcn = ~((Q == 2) | RST)
XFX qb2 qb1 x21 VDD VSS fbdiv_nand2 $ x21 = q2 | q1: with Q3 = 0 this is Q in 2..7 (6 cycles high, > W at N = 16)
XFD qb3 x21 rstb fbn VDD VSS fbdiv_nand3 $ fbn = ~((2 <= Q <= 7) & ~RST)

* ---- flip-flops (all on the buffered CKR) ----
XF0 dn0 ck q0 VDD VSS fbdiv_tspc $ count bit 0
XF1 dn1 ck q1 VDD VSS fbdiv_tspc $ count bit 1
XF2 dn2 ck q2 VDD VSS fbdiv_tspc $ count bit 2
XF3 dn3 ck q3 VDD VSS fbdiv_tspc $ count bit 3
XFT tcn ck tc VDD VSS fbdiv_tspc $ registered terminal count
XFF fbn ck fbr VDD VSS fbdiv_tspc $ FB retiming flop: FB's edges come from this one flop

* ---- output: FB = fbr & ~RST, drives the PFDs and edgeshape (~20 fF) ----
XO1 fbr rstb fbo VDD VSS fbdiv_nand2 $ RST forces FB low at once
XOP FB fbo VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver: ~25 fF in ~40 ps rising at tt
XON FB fbo VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ driver: half the pfet, balanced edges

* ---- wire loads ----
CWFB FB VSS 20f $ 200 um to edgeshape, pfd_tri and the logic's counters
CWCK CK VSS 6f $ 60 um to six flops
CWCB CKB VSS 1f $ 10 um to the three clock drivers
CWRB RSTB VSS 2f $ 20 um to the decode and output gate
CWTC TC VSS 3f $ 30 um to four multiplexers
CWTB TCB VSS 3f $ 30 um
* count bits and complements reach the decrement, multiplexers and decode: 20 um each
CWQ0 Q0 VSS 2f $ 20 um
CWQ1 Q1 VSS 2f $ 20 um
CWQ2 Q2 VSS 2f $ 20 um
CWQ3 Q3 VSS 2f $ 20 um
CWQB0 QB0 VSS 2f $ 20 um
CWQB1 QB1 VSS 2f $ 20 um
CWQB2 QB2 VSS 2f $ 20 um
CWQB3 QB3 VSS 2f $ 20 um
* the other nets: 10 um each between neighbouring gates
CWD1 DEC1 VSS 1f $ 10 um
CWB2 B2 VSS 1f $ 10 um
CWB2N B2N VSS 1f $ 10 um
CWD2 DEC2 VSS 1f $ 10 um
CWB3 B3 VSS 1f $ 10 um
CWB3N B3N VSS 1f $ 10 um
CWD3 DEC3 VSS 1f $ 10 um
CWDN0 DN0 VSS 1f $ 10 um
CWDN1 DN1 VSS 1f $ 10 um
CWDN2 DN2 VSS 1f $ 10 um
CWDN3 DN3 VSS 1f $ 10 um
CWTCN TCN VSS 1f $ 10 um
CWX21 X21 VSS 1f $ 10 um
CWFBN FBN VSS 1f $ 10 um
CWFBR FBR VSS 1f $ 10 um
CWFBO FBO VSS 1f $ 10 um
.ends fbdiv
