.subckt outdiv CKR D0 D1 OE CKO VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; nodes inside series stacks are shared diffusion and carry none.

.subckt outdiv_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nmos width: pfet mobility ~1/2, balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: internal node, few fF of load
.ends outdiv_inv

.subckt outdiv_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter pfet
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack: 2x width for inverter-like pull-down
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends outdiv_nand2

.subckt outdiv_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2-stack pull-up, 1.5x: timing has slack at 800 MHz
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends outdiv_nor2

.subckt outdiv_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, inverter-like
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3-stack, ~2.4x minimum
XNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends outdiv_nand3

.subckt outdiv_nor3 A B C Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3-stack pull-up, 2x: on the run path
XPB n2 B n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC Y C n2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends outdiv_nor3

* Y = ~(A*B + C*D): xor of the count and the D-register load multiplexer
.subckt outdiv_aoi22 A B C D Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-stack pull-up, 2x inverter pfet
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC Y C n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPD Y D n1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack pull-down, 2x minimum
XNB n2 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC Y C n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends outdiv_aoi22

* Y = ~(A*B + C*D + E*F): the count-bit selector
.subckt outdiv_aoi222 A B C D E F Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 3-stack pull-up, 3x inverter pfet: CKO's divided edges
XPB n1 B VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPC n2 C n1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPD n2 D n1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPE Y E n2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPF Y F n2 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNA Y A n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB n3 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC Y C n4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND n4 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNE Y E n5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF n5 F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends outdiv_aoi222

* positive-edge TSPC flip-flop (Yuan and Svensson), QN = ~D at CK's rise
.subckt outdiv_tspc D CK QN VDD VSS
XP1 x1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 pull-up stack (D, CK): 2x nfet for equal x edges
XP2 X CK x1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 clocked pfet: opens on CK high
XN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 1 pull-down, near minimum
XP3 Y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 precharge while CK low
XN2 Y X y1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 evaluate stack: fast Y fall bounds the QN dip
XN3 y1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 2 clocked foot
XP4 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stage 3 pull-up
XN4 QN CK q1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ stage 3 pull-down stack, narrow: shallow output dip
XN5 q1 Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
CWX X VSS 0.5f $ 5 um inside the flop
CWY Y VSS 0.5f $ 5 um
.ends outdiv_tspc

* Static latch, transparent while CK is low (CKB high): transmission gate plus a clocked keeper.
.subckt outdiv_latchlo D CK CKB Q VDD VSS
XTN D CKB m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input pass gate nfet, on while CK low
XTP D CK m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input pass gate pfet, on while CK low
XI1P qn m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ storage inverter
XI1N qn m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P fb qn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, weak (min width)
XI2N fb qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN fb CK m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass gate nfet, on while CK high
XKP fb CKB m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pass gate pfet, on while CK high
XOP Q qn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter (Q = D)
XON Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWM M VSS 0.5f $ 5 um inside the latch
CWQN QN VSS 0.5f $ 5 um
CWFB FB VSS 0.5f $ 5 um
.ends outdiv_latchlo

* ---- clock buffer ----
XCK1 CKR ckb0 VDD VSS outdiv_inv $ first stage: small load on CKR
XCK2a ckb0 ck VDD VSS outdiv_inv $ second stage, 3 in parallel: 8 flops plus the output gate
XCK2b ckb0 ck VDD VSS outdiv_inv
XCK2c ckb0 ck VDD VSS outdiv_inv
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

* ---- run, stop and load: run = en | G | selected bit, so CKO stops only while low; D is loaded only
* after a stopped cycle with en low, so a new D never selects a bit that is high (R5) ----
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
XOPA CKO on1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output NAND pull-up: ~10 fF in ~40 ps
XOPB CKO cseln VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XONA CKO on1 no1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output NAND pull-down stack, ~2x the pfet's drive/um
XONB no1 cseln VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- wire loads ----
CWCKO CKO VSS 5f $ 50 um to obuf
CWCK CK VSS 8f $ 80 um to eight flops and the output gate
CWCB CKB0 VSS 1f $ 10 um to the three clock drivers
CWEN EN VSS 2f $ 20 um to run and the clock gate
CWC0 C0 VSS 2f $ 20 um, counter bits to the xor, selector and complement
CWC1 C1 VSS 2f $ 20 um
CWC2 C2 VSS 2f $ 20 um
* the other nets: 10 um each between neighbouring gates
CWCKL1 CKL1 VSS 1f $ 10 um
CWCKL CKL VSS 1f $ 10 um
CWCKLB CKLB VSS 1f $ 10 um
CWOEN1 OEN1 VSS 1f $ 10 um
CWDN0 DN0 VSS 1f $ 10 um
CWDR0 DR0 VSS 1f $ 10 um
CWDN1 DN1 VSS 1f $ 10 um
CWDR1 DR1 VSS 1f $ 10 um
CWLD LD VSS 1f $ 10 um
CWLDB LDB VSS 1f $ 10 um
CWDRB0 DRB0 VSS 1f $ 10 um
CWDRB1 DRB1 VSS 1f $ 10 um
CWS1 S1 VSS 1f $ 10 um
CWS2 S2 VSS 1f $ 10 um
CWS3 S3 VSS 1f $ 10 um
CWDIV1 DIV1 VSS 1f $ 10 um
CWG G VSS 1f $ 10 um
CWCSEL CSEL VSS 1f $ 10 um
CWRUNB RUNB VSS 1f $ 10 um
CWRUN RUN VSS 1f $ 10 um
CWRN RN VSS 1f $ 10 um
CWSTOP STOP VSS 1f $ 10 um
CWLDN LDN VSS 1f $ 10 um
CWCN0 CN0 VSS 1f $ 10 um
CWCN1 CN1 VSS 1f $ 10 um
CWCN2 CN2 VSS 1f $ 10 um
CWCB0 CB0 VSS 1f $ 10 um
CWCB1 CB1 VSS 1f $ 10 um
CWCB2 CB2 VSS 1f $ 10 um
CWX1 X1 VSS 1f $ 10 um
CWA10 A10 VSS 1f $ 10 um
CWA10N A10N VSS 1f $ 10 um
CWX2 X2 VSS 1f $ 10 um
CWS1B S1B VSS 1f $ 10 um
CWCSELN CSELN VSS 1f $ 10 um
CWGAN GAN VSS 1f $ 10 um
CWGD GD VSS 1f $ 10 um
CWON1 ON1 VSS 1f $ 10 um
.ends outdiv
