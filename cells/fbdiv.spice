* fbdiv: TSPC programmable feedback divider, N = 8..16, FB retimed by one CKR flop.
*
* Architecture: synchronous 4-bit down counter with load, built from single-phase (TSPC)
* flip-flops and static gates between them.
*   L = N[3:0] (N = 16 loads 0, which the counter passes through as 0,15,14..1: 16 states;
*   N4 only tells 16 from 0, which is outside the range, so N4 is not used inside).
*   TC  <= (Q == 2) | RST          registered terminal count, one cycle early
*   Q   <= TC ? L : Q - 1          states L, L-1, .. 1: exactly N cycles per period
*   FBr <= (2 <= Q <= 7) & ~RST     high 6 cycles of N (7.5 ns at N = 16, longer than the edge
*                                   shaper's W of 4 to 7 ns, so FBP is as wide as REFP); the
*                                   window never holds L (8..15, or 0) or 0, so no runt after RST
*   FB   = FBr & ~RST               buffered; RST also forces FB low at once
* Every FB rising edge is the output of the FBr flop, on the CKR edge after the one that brings
* Q to 7, so FB's edge jitter is that of one flop plus its two-gate driver.
* RST is sampled synchronously (CKR must run for 2 cycles while RST is high); while RST is
* high TC = 1, so Q is reloaded with L each cycle. Counting starts on the first CKR edge after
* RST falls, and the first FB rising edge comes on the (N - 3)th CKR edge after RST falls.
* Critical path: count flop -> INV -> NAND3 -> AOI22 (xor) -> AOI22 (mux) -> flop: 4 gates.
*
* Measured (fbdiv_tb, N = 8, 9, 15, 16 at 800 MHz and 1.6 GHz; 20 fF on FB): counts right at
* tt, ss_125C_1v71 and ff_m40C_1v89; 0.23 / 0.21 / 0.25 mW at 800 MHz, N = 16; CKR to FB
* 272 / 356 / 216 ps. Also right at 300 MHz and 1.6 GHz at ss (a one-off run). The TSPC
* output dip on FBr is down to 1.24 V (ss, tt and ff alike); FB, behind two gates, shows
* none (above 1.79 V at tt).
*
* Ports: CKR N0 N1 N2 N3 N4 RST -> FB ; VDD VSS
.subckt fbdiv CKR N0 N1 N2 N3 N4 RST FB VDD VSS

* ---- leaf gates (nested, prefixed fbdiv_) ----
.subckt fbdiv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x nmos width: pfet mobility ~1/2, balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum width: internal node, few fF of load
.ends fbdiv_inv

.subckt fbdiv_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, same as inverter pfet
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, same as inverter pfet
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: 2x width for inverter-like pull-down
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: 2x width for inverter-like pull-down
.ends fbdiv_nand2

.subckt fbdiv_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ 2-stack pull-up, 1.5x: not on the fast path
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ 2-stack pull-up, 1.5x: not on the fast path
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
.ends fbdiv_nor2

.subckt fbdiv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x: borrow is on the critical path
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x: borrow is on the critical path
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x: borrow is on the critical path
.ends fbdiv_nand3

.subckt fbdiv_nor3 A B C Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: borrow on the critical path
XPB n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: borrow on the critical path
XPC Y C n2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: borrow on the critical path
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
.ends fbdiv_nor3

* Y = ~(A*B + C*D): the xor of the decrement and the load multiplexer
.subckt fbdiv_aoi22 A B C D Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet: critical path
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet: critical path
XPC Y C n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet: critical path
XPD Y D n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet: critical path
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNB n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNC Y C n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
.ends fbdiv_aoi22

* Y = ~(A*B*C*D + E): terminal-count detect (Q == 2) or reset
.subckt fbdiv_aoi41 A B C D E Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ in series with E's pfet: 2x inverter pfet
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ in series with E's pfet: 2x inverter pfet
XPC n1 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ in series with E's pfet: 2x inverter pfet
XPD n1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ in series with E's pfet: 2x inverter pfet
XPE Y E n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ reset input: series with the four above
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ 4-stack: 3x minimum keeps TC detect one gate delay
XNB n2 B n3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ 4-stack: 3x minimum keeps TC detect one gate delay
XNC n3 C n4 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ 4-stack: 3x minimum keeps TC detect one gate delay
XND n4 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ 4-stack: 3x minimum keeps TC detect one gate delay
XNE Y E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ reset pull-down: static, minimum
.ends fbdiv_aoi41

* Positive-edge TSPC flip-flop (Yuan-Svensson, 9 devices); QN = ~D at CK's rising edge.
* Stage 3's nfets are narrow: while QN stays high, the precharged Y pulls QN down
* briefly at CK's rise (the known TSPC output dip); weak nfets keep that dip shallow.
.subckt fbdiv_tspc D CK QN VDD VSS
XP1 x1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ stage 1 pull-up stack (D, CK): 2x nfet for equal x edges
XP2 X CK x1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ stage 1 clocked pfet: opens on CK high
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ stage 1 pull-down, near minimum
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ stage 2 precharge while CK low
XN2 Y X y1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ stage 2 evaluate stack: fast Y fall bounds the QN dip
XN3 y1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ stage 2 clocked foot
XP4 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ stage 3 pull-up: the QN rising (FB rising) edge
XN4 QN CK q1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 $ stage 3 pull-down stack, narrow: shallow output dip
XN5 q1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 $ stage 3 pull-down stack, narrow: shallow output dip
.ends fbdiv_tspc

* ---- clock buffer: sharp local edges, one load on the ring's buffer ----
XCK1 CKR ckb VDD VSS fbdiv_inv $ first buffer stage: small input load on CKR
XCK2a ckb ck VDD VSS fbdiv_inv $ second stage, 3 in parallel: drives 6 flops (24 clocked gates)
XCK2b ckb ck VDD VSS fbdiv_inv $ second stage, 3 in parallel: drives 6 flops (24 clocked gates)
XCK2c ckb ck VDD VSS fbdiv_inv $ second stage, 3 in parallel: drives 6 flops (24 clocked gates)

* ---- reset and counter complements ----
XRI RST rstb VDD VSS fbdiv_inv $ RST complement for the FB decode and output gate
XQI0 q0 qb0 VDD VSS fbdiv_inv $ complement of count bit 0
XQI1 q1 qb1 VDD VSS fbdiv_inv $ complement of count bit 1
XQI2 q2 qb2 VDD VSS fbdiv_inv $ complement of count bit 2
XQI3 q3 qb3 VDD VSS fbdiv_inv $ complement of count bit 3
XTI tc tcb VDD VSS fbdiv_inv $ complement of the registered terminal count

* ---- decrement: dec = Q - 1 ----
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

* ---- terminal count and FB decode ----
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
XOP FB fbo VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 $ driver: ~25 fF in ~40 ps rising at tt
XON FB fbo VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ driver: half the pfet, balanced edges

* wire load estimate: FB route to edgeshape, pfd_tri and the logic's counters
CWFB FB VSS 5f $ wire load estimate
.ends fbdiv
