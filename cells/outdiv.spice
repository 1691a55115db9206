* outdiv: output divider ÷1, ÷2, ÷4, ÷8 (D = 0, 1, 2, 3) with a runt-free enable.
*
*   en    = OE through two CKR flops (OE comes from the REF domain, asynchronous to CKR)
*   run   = en | hold,  hold = CKO's source is high (G in ÷1, the selected count bit else)
*   r     = run & ~div1
*   c     <= r ? c + 1 : 0        3-bit synchronous counter; ÷2, ÷4, ÷8 take c0, c1, c2;
*                                  bits above the selected one are held at 0, so all activity
*                                  repeats with CKO's own period (no sub-harmonic pattern)
*   stop  <= ~run                  registered: the counter is already 0 while stop is high
*   Dreg  <= (stop & ~run) ? D : Dreg
*   G     = latch(en & div1), transparent while CKR is low (a clock gate): whole CKR pulses
*   CKO   = (CKR & G) | c[sel]
* So: CKO stops only while low (run stays high until the selected bit or G has fallen), the
* counter restarts from 0 (CKO low), every high and low pulse is whole, and D is taken only
* when the counter has been 0 for a cycle with en low, so a new D can select no bit that is
* high. In ÷1 the counter is held at 0 (r = 0) and only the gate runs.
* Latencies: CKO's first rising edge follows the 3rd CKR edge after OE rises at ÷1 and ÷2, the
* 4th at ÷4, the 6th at ÷8; CKR to CKO is about 230 ps at ÷1 and 350 ps divided (tt).
* The gate latch runs on a copy of the clock delayed by two inverters, so after CKR falls the
* NAND with CKR is closed before G can move; it closes again before en (a flop output) moves.
* Measured (outdiv_tb, 800 MHz ideal CKR, OE and D moved at many phases, obuf as load):
* shortest CKO pulse 49.3 / 48.2 / 49.5 % of its period at tt / ss_125C_1v71 / ff_m40C_1v89
* (the ÷1 pulses are CKR's own high and low phases, so ÷1 duty follows CKR's duty); every
* ratio right; 0.17 / 0.16 / 0.19 mW at ÷1. Before OE is ever seen the power-up state of the
* flops may run for a few CKR cycles (the bench judges from 8 ns on).
*
* Ports: CKR D0 D1 OE -> CKO ; VDD VSS
.subckt outdiv CKR D0 D1 OE CKO VDD VSS

* ---- leaf gates (nested, prefixed outdiv_) ----
.subckt outdiv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x nmos width: pfet mobility ~1/2, balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum width: internal node, few fF of load
.ends outdiv_inv

.subckt outdiv_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, same as inverter pfet
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, same as inverter pfet
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: 2x width for inverter-like pull-down
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: 2x width for inverter-like pull-down
.ends outdiv_nand2

.subckt outdiv_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ 2-stack pull-up, 1.5x: timing has slack at 800 MHz
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ 2-stack pull-up, 1.5x: timing has slack at 800 MHz
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
.ends outdiv_nor2

.subckt outdiv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, inverter-like
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x minimum
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x minimum
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ 3-stack, ~2.4x minimum
.ends outdiv_nand3

.subckt outdiv_nor3 A B C Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: on the run path
XPB n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: on the run path
XPC Y C n2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 3-stack pull-up, 2x: on the run path
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down, minimum
.ends outdiv_nor3

* Y = ~(A*B + C*D): xor of the count and the D-register load multiplexer
.subckt outdiv_aoi22 A B C D Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet
XPC Y C n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet
XPD Y D n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pull-up, 2x inverter pfet
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNB n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNC Y C n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
.ends outdiv_aoi22

* Y = ~(A*B + C*D + E*F): the count-bit selector
.subckt outdiv_aoi222 A B C D E F Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPC n2 C n1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPD n2 D n1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPE Y E n2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPF Y F n2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XNA Y A n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNB n3 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNC Y C n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XND n4 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNE Y E n5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
XNF n5 F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack pull-down, 2x minimum
.ends outdiv_aoi222

* Positive-edge TSPC flip-flop (Yuan-Svensson, 9 devices); QN = ~D at CK's rising edge.
.subckt outdiv_tspc D CK QN VDD VSS
XP1 x1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ stage 1 pull-up stack (D, CK): 2x nfet for equal x edges
XP2 X CK x1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ stage 1 clocked pfet: opens on CK high
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ stage 1 pull-down, near minimum
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ stage 2 precharge while CK low
XN2 Y X y1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ stage 2 evaluate stack: fast Y fall bounds the QN dip
XN3 y1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ stage 2 clocked foot
XP4 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ stage 3 pull-up
XN4 QN CK q1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 $ stage 3 pull-down stack, narrow: shallow output dip
XN5 q1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 $ stage 3 pull-down stack, narrow: shallow output dip
.ends outdiv_tspc

* Static latch, transparent while CK is low (CKB high): transmission gate plus a clocked keeper.
.subckt outdiv_latchlo D CK CKB Q VDD VSS
XTN D CKB m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ input pass gate nfet, on while CK low
XTP D CK m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ input pass gate pfet, on while CK low
XI1P qn m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ storage inverter
XI1N qn m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ storage inverter
XI2P fb qn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper inverter, weak (min width)
XI2N fb qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper inverter, weak (min width)
XKN fb CK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper pass gate nfet, on while CK high
XKP fb CKB m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper pass gate pfet, on while CK high
XOP Q qn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ output inverter (Q = D)
XON Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ output inverter (Q = D)
.ends outdiv_latchlo

* ---- clock buffer ----
XCK1 CKR ckb0 VDD VSS outdiv_inv $ first stage: small load on CKR
XCK2a ckb0 ck VDD VSS outdiv_inv $ second stage, 3 in parallel: 8 flops plus the output gate
XCK2b ckb0 ck VDD VSS outdiv_inv $ second stage, 3 in parallel: 8 flops plus the output gate
XCK2c ckb0 ck VDD VSS outdiv_inv $ second stage, 3 in parallel: 8 flops plus the output gate
* the gate latch's clocks: two and three inverters after ck (delayed against the output NAND)
XCL1 ck ckl1 VDD VSS outdiv_inv $ latch clock delay, first inverter
XCL2 ckl1 ckl VDD VSS outdiv_inv $ latch clock (ck delayed by two inverters)
XCL3 ckl cklb VDD VSS outdiv_inv $ latch clock complement

* ---- OE synchroniser: two flops on CKR ----
XS1 OE ck oen1 VDD VSS outdiv_tspc $ first synchroniser flop (may go metastable)
XS2 oen1 ck en VDD VSS outdiv_tspc $ second synchroniser flop: en = OE two edges later

* ---- D register, loaded only while stopped ----
XDR0 dn0 ck dr0 VDD VSS outdiv_tspc $ D register bit 0
XDR1 dn1 ck dr1 VDD VSS outdiv_tspc $ D register bit 1
XLM0 ld D0 ldb dr0 dn0 VDD VSS outdiv_aoi22 $ dn0 = ~(ld ? D0 : dr0)
XLM1 ld D1 ldb dr1 dn1 VDD VSS outdiv_aoi22 $ dn1 = ~(ld ? D1 : dr1)
XDI0 dr0 drb0 VDD VSS outdiv_inv $ complement of D register bit 0
XDI1 dr1 drb1 VDD VSS outdiv_inv $ complement of D register bit 1
XSE1 drb0 dr1 s1 VDD VSS outdiv_nor2 $ s1 = D is 1 (÷2): dr0 & ~dr1
XSE2 dr0 drb1 s2 VDD VSS outdiv_nor2 $ s2 = D is 2 (÷4): ~dr0 & dr1
XSE3 drb0 drb1 s3 VDD VSS outdiv_nor2 $ s3 = D is 3 (÷8): dr0 & dr1
XSE0 dr0 dr1 div1 VDD VSS outdiv_nor2 $ div1 = D is 0 (÷1)

* ---- run, stop and load ----
XRN en g csel runb VDD VSS outdiv_nor3 $ runb = ~(en | G | csel)
XRI runb run VDD VSS outdiv_inv $ run
XRR runb div1 rn VDD VSS outdiv_nor2 $ rn = r = run & ~div1 = nor(runb, div1)
XST run ck stop VDD VSS outdiv_tspc $ stop <= ~run (the flop inverts)
XLD stop runb ldn VDD VSS outdiv_nand2 $ ldn = ~(stop & ~run)
XLI ldn ld VDD VSS outdiv_inv $ ld
XLB ld ldb VDD VSS outdiv_inv $ ldb

* ---- 3-bit counter, cleared while not running ----
XC0 cn0 ck c0 VDD VSS outdiv_tspc $ count bit 0 (÷2 output)
XC1 cn1 ck c1 VDD VSS outdiv_tspc $ count bit 1 (÷4 output)
XC2 cn2 ck c2 VDD VSS outdiv_tspc $ count bit 2 (÷8 output)
XCI0 c0 cb0 VDD VSS outdiv_inv $ complement of count bit 0
XCI1 c1 cb1 VDD VSS outdiv_inv $ complement of count bit 1
XCI2 c2 cb2 VDD VSS outdiv_inv $ complement of count bit 2
XX1 c1 c0 cb1 cb0 x1 VDD VSS outdiv_aoi22 $ x1 = c1 xor c0
XA10 cb1 cb0 a10 VDD VSS outdiv_nor2 $ a10 = c1 & c0
XA10N c1 c0 a10n VDD VSS outdiv_nand2 $ a10n = ~(c1 & c0), in parallel
XX2 c2 a10 cb2 a10n x2 VDD VSS outdiv_aoi22 $ x2 = c2 xor (c1 & c0)
XN0 rn cb0 cn0 VDD VSS outdiv_nand2 $ cn0 = ~(r & ~c0)
XSB1 s1 s1b VDD VSS outdiv_inv $ s1b: not ÷2, so c1 may count
XN1 rn s1b x1 cn1 VDD VSS outdiv_nand3 $ cn1 = ~(r & ~s1 & x1): c1 idle at ÷2
XN2 rn s3 x2 cn2 VDD VSS outdiv_nand3 $ cn2 = ~(r & s3 & x2): c2 counts only at ÷8

* ---- selected count bit ----
XSEL s1 c0 s2 c1 s3 c2 cseln VDD VSS outdiv_aoi222 $ cseln = ~c[sel]
XSI cseln csel VDD VSS outdiv_inv $ csel, for run only

* ---- ÷1 clock gate ----
XGA en div1 gan VDD VSS outdiv_nand2 $ gan = ~(en & div1)
XGI gan gd VDD VSS outdiv_inv $ gd = en & div1
XGL gd ckl cklb g VDD VSS outdiv_latchlo $ G: changes only while CKR is low

* ---- output: CKO = (ck & G) | csel; drives obuf (~4 fF) and its route ----
XO1 ck g on1 VDD VSS outdiv_nand2 $ gated clock, inverted
XOPA CKO on1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ output NAND pull-up: ~10 fF in ~40 ps
XOPB CKO cseln VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ output NAND pull-up: ~10 fF in ~40 ps
XONA CKO on1 no1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ output NAND pull-down stack, ~2x the pfet's drive/um
XONB no1 cseln VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ output NAND pull-down stack, ~2x the pfet's drive/um

* wire load estimate: CKO route from the divider to obuf
CWCKO CKO VSS 5f $ wire load estimate
.ends outdiv
