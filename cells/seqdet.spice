.subckt seqdet REFP FBP RST LARGE SMALL LOCK VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; nodes inside series stacks are shared diffusion and carry none.
* ---- input buffers: the state gates see REFP and FBP through equal paths and equal loads, delayed past
* the toggle's clock-to-output so the bank has switched before a new cycle's first state arrives ----
XDLR REFP RDL VDD VSS seqdet_dly $ state path of REFP: later than the REF/2 toggle's flip
XIR0 RDL RB0 VDD VSS seqdet_inv $ state path of REFP
XIRC REFP RBC VDD VSS seqdet_inv $ clock path of REFP, kept off the state path
XIR1 RBC R1 VDD VSS seqdet_inv4 $ R1 clocks four flops and the clear gates
XDLF FBP FDL VDD VSS seqdet_dly $ state path of FBP, as REFP's
XIF0 FDL FB0 VDD VSS seqdet_inv $ state path of FBP, as XIR0
XIFC FBP FBC VDD VSS seqdet_inv $ dummy: FBP carries the same load as REFP
XIR2 RB0 RS VDD VSS seqdet_inv $ REF for S4
XIR3 RB0 RDM VDD VSS seqdet_inv $ dummy: RB0 loaded as FB0
XIF2 FB0 FS VDD VSS seqdet_inv $ FB for S4, as XIR2
XIF1 FB0 F1 VDD VSS seqdet_inv $ FB for the lonely-FBP check
* ---- states ----
XS2 RB0 FB0 S2 VDD VSS seqdet_nor2s $ S2 = R & F; mirrored stacks, so S1 and S3 are timed alike
XS2B S2 S2B VDD VSS seqdet_inv $ S2 inverse for the set gates
XS4 RS FS S4 VDD VSS seqdet_nor2s $ S4 = !R & !F
XX S2 S4 X VDD VSS seqdet_nor2x2 $ X = S1 | S3, 2x drive so X keeps the width of S1 and S3
* ---- tau_w discriminator: Z falls through RW into CZ only while X is high; reset fast when X low
XZP Z X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets Z within about 30 ps once X falls
XZN NZ X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, 4 kohm on, small beside RW
XRW Z NZ VSS sky130_fd_pr__res_high_po w=0.35 l=1 $ about 1.6 kOhm; with CZ it adds a little R*C to the gates' delay: tau_w 200 ps at tt
XCZ VSS Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 3 fF gate capacitor on Z
XZI Z ZB VDD VSS seqdet_inv $ ZB rises when X has lasted about 0.7 RW*CZ
XLG X ZB LGB VDD VSS seqdet_nand2 $ LGB low while S1 or S3 is longer than tau_w
* ---- lonely FBP: G remembers S2 during the FBP pulse; checked as FBP falls ----
XD1 F1 FD1 VDD VSS seqdet_invs $ delay chain, about 40 ps a stage
XD2 FD1 FD2 VDD VSS seqdet_invs $ delay chain
XD3 FD2 FD3 VDD VSS seqdet_invs $ FD3 = F1 inverted and delayed about 120 ps
XD4 FD3 FD4 VDD VSS seqdet_invs
XD5 FD4 FD5 VDD VSS seqdet_invs
XD6 FD5 FD6 VDD VSS seqdet_invs
XD7 FD6 FD7 VDD VSS seqdet_invs
XD8 FD7 FD8 VDD VSS seqdet_invs
XD9 FD8 FD9 VDD VSS seqdet_invs $ FD9 = F1 inverted, about 360 ps
XD10 FD9 FD10 VDD VSS seqdet_invs $ FD10 = F1 delayed about 400 ps
XGR F1 FD10 GR VDD VSS seqdet_nor2 $ G reset: FBP low for 400 ps, after the check
XG S2 GR G VDD VSS seqdet_srl $ G: S2 seen during this FBP pulse
XLF F1 FD3 G LFE VDD VSS seqdet_nor3 $ LFE: 120 ps pulse as FBP falls without S2
XLFB LFE LFEB VDD VSS seqdet_inv $ LFE inverse for the set gates
* ---- REF/2 toggle: two banks of flag latches, A gathers while T = 0 and B while T = 1; at REFP rise n+1
* the verdict flops take the bank that has just closed, which is cleared later while REFP is low ----
XTF TD R1 RST TQ VDD VSS seqdet_dffr $ T flips at each REFP rise
XTI TQ TD VDD VSS seqdet_inv4 $ T inverse: toggle input and bank B gates, fanout 9
* ---- bank A (T = 0) and bank B (T = 1) ----
XSAO S2B TQ SAO VDD VSS seqdet_nor2 $ set A.OV: S2 while T = 0
XSAG LGB TQ SAG VDD VSS seqdet_nor2 $ set A.LG
XSAF LFEB TQ SAF VDD VSS seqdet_nor2 $ set A.LF
XSBO S2B TD SBO VDD VSS seqdet_nor2 $ set B.OV: S2 while T = 1
XSBG LGB TD SBG VDD VSS seqdet_nor2 $ set B.LG
XSBF LFEB TD SBF VDD VSS seqdet_nor2 $ set B.LF
XCA0 TD R1 CA0 VDD VSS seqdet_nor2 $ A idle (T = 1) and REFP low
XCA1 CA0 RST CAB VDD VSS seqdet_nor2 $ clear A inverse
XCA2 CAB CLRA VDD VSS seqdet_inv $ clear A = RST | (T & !REFP)
XCB0 TQ R1 CB0 VDD VSS seqdet_nor2 $ B idle (T = 0) and REFP low
XCB1 CB0 RST CBB VDD VSS seqdet_nor2 $ clear B inverse
XCB2 CBB CLRB VDD VSS seqdet_inv $ clear B = RST | (!T & !REFP)
XLAO SAO CLRA AOV VDD VSS seqdet_srl $ A.OV
XLAG SAG CLRA ALG VDD VSS seqdet_srl $ A.LG
XLAF SAF CLRA ALF VDD VSS seqdet_srl $ A.LF
XLBO SBO CLRB BOV VDD VSS seqdet_srl $ B.OV
XLBG SBG CLRB BLG VDD VSS seqdet_srl $ B.LG
XLBF SBF CLRB BLF VDD VSS seqdet_srl $ B.LF
* ---- select the bank that closes at this REFP rise (T before it flips) ----
XMO1 AOV TD MO1 VDD VSS seqdet_nand2 $ A when T = 0
XMO2 BOV TQ MO2 VDD VSS seqdet_nand2 $ B when T = 1
XMO3 MO1 MO2 MOV VDD VSS seqdet_nand2 $ selected OV
XMG1 ALG TD MG1 VDD VSS seqdet_nand2
XMG2 BLG TQ MG2 VDD VSS seqdet_nand2
XMG3 MG1 MG2 MLG VDD VSS seqdet_nand2 $ selected LG
XMF1 ALF TD MF1 VDD VSS seqdet_nand2
XMF2 BLF TQ MF2 VDD VSS seqdet_nand2
XMF3 MF1 MF2 MLF VDD VSS seqdet_nand2 $ selected LF
* ---- verdict ----
XVF MLF MLFB VDD VSS seqdet_inv $ LF inverse
XVL MOV MLFB LD VDD VSS seqdet_nand2 $ LARGE = !OV | LF
XVG MLG MLGB VDD VSS seqdet_inv $ LG inverse
XVS LD MLGB SD VDD VSS seqdet_nor2 $ SMALL = !LARGE & LG
XVK LD MLG KD VDD VSS seqdet_nor2 $ LOCK = !LARGE & !LG
XQL LD R1 RST LARGE VDD VSS seqdet_dffr $ registered at REFP rise n+1
XQS SD R1 RST SMALL VDD VSS seqdet_dffr
XQK KD R1 RST LOCK VDD VSS seqdet_dffr
CWL LARGE VSS 5f $ 50 um to the logic
CWS SMALL VSS 5f $ 50 um
CWK LOCK VSS 5f $ 50 um

* ---- wire loads ----
CWR1 R1 VSS 5f $ 50 um to four flops and the clear gates
CWTD TD VSS 4f $ 40 um, fan-out 9
CWTQ TQ VSS 4f $ 40 um
CWCLRA CLRA VSS 2f $ 20 um to three latches
CWCLRB CLRB VSS 2f $ 20 um
CWS2B S2B VSS 2f $ 20 um to two set gates
CWLGB LGB VSS 2f $ 20 um
CWLFEB LFEB VSS 2f $ 20 um
CWZ Z VSS 0.5f $ 5 um, discriminator node
CWNZ NZ VSS 0.5f $ 5 um, switch to resistor
* the other nets: 10 um each between neighbouring gates
CWRDL RDL VSS 1f $ 10 um
CWRB0 RB0 VSS 1f $ 10 um
CWRBC RBC VSS 1f $ 10 um
CWFDL FDL VSS 1f $ 10 um
CWFB0 FB0 VSS 1f $ 10 um
CWFBC FBC VSS 1f $ 10 um
CWRS RS VSS 1f $ 10 um
CWRDM RDM VSS 1f $ 10 um
CWFS FS VSS 1f $ 10 um
CWF1 F1 VSS 1f $ 10 um
CWS2 S2 VSS 1f $ 10 um
CWS4 S4 VSS 1f $ 10 um
CWX X VSS 1f $ 10 um
CWZB ZB VSS 1f $ 10 um
CWFD1 FD1 VSS 1f $ 10 um
CWFD2 FD2 VSS 1f $ 10 um
CWFD3 FD3 VSS 1f $ 10 um
CWFD4 FD4 VSS 1f $ 10 um
CWFD5 FD5 VSS 1f $ 10 um
CWFD6 FD6 VSS 1f $ 10 um
CWFD7 FD7 VSS 1f $ 10 um
CWFD8 FD8 VSS 1f $ 10 um
CWFD9 FD9 VSS 1f $ 10 um
CWFD10 FD10 VSS 1f $ 10 um
CWGR GR VSS 1f $ 10 um
CWG G VSS 1f $ 10 um
CWLFE LFE VSS 1f $ 10 um
CWSAO SAO VSS 1f $ 10 um
CWSAG SAG VSS 1f $ 10 um
CWSAF SAF VSS 1f $ 10 um
CWSBO SBO VSS 1f $ 10 um
CWSBG SBG VSS 1f $ 10 um
CWSBF SBF VSS 1f $ 10 um
CWCA0 CA0 VSS 1f $ 10 um
CWCAB CAB VSS 1f $ 10 um
CWCB0 CB0 VSS 1f $ 10 um
CWCBB CBB VSS 1f $ 10 um
CWAOV AOV VSS 1f $ 10 um
CWALG ALG VSS 1f $ 10 um
CWALF ALF VSS 1f $ 10 um
CWBOV BOV VSS 1f $ 10 um
CWBLG BLG VSS 1f $ 10 um
CWBLF BLF VSS 1f $ 10 um
CWMO1 MO1 VSS 1f $ 10 um
CWMO2 MO2 VSS 1f $ 10 um
CWMOV MOV VSS 1f $ 10 um
CWMG1 MG1 VSS 1f $ 10 um
CWMG2 MG2 VSS 1f $ 10 um
CWMLG MLG VSS 1f $ 10 um
CWMF1 MF1 VSS 1f $ 10 um
CWMF2 MF2 VSS 1f $ 10 um
CWMLF MLF VSS 1f $ 10 um
CWMLFB MLFB VSS 1f $ 10 um
CWLD LD VSS 1f $ 10 um
CWMLGB MLGB VSS 1f $ 10 um
CWSD SD VSS 1f $ 10 um
CWKD KD VSS 1f $ 10 um

* ---- gates ----
.subckt seqdet_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n width for balanced edges
.ends seqdet_inv

.subckt seqdet_inv4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x: drives the clock of four flops
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends seqdet_inv4

.subckt seqdet_invs A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2x L: delay stage, fewer stages for 400 ps
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends seqdet_invs

.subckt seqdet_nand2 A B Y VDD VSS
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair 2x for a balanced fall
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends seqdet_nand2

.subckt seqdet_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair 4x n for a balanced rise
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends seqdet_nor2

.subckt seqdet_nor3 A B C Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series triple, wide for the 120 ps pulse
XP2 P2 B P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series triple
XP3 Y C P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends seqdet_nor3

.subckt seqdet_nor2s A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two stacks in opposite order: the later input sees the same stack position
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 P2 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 Y A P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends seqdet_nor2s

.subckt seqdet_nor2x2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, 2x
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends seqdet_nor2x2

* delay of 12 inverters, non-inverting, about 0.5 ns at tt; tracks the toggle flop's clock-to-output
.subckt seqdet_dly A Y VDD VSS
X1 A Y1 VDD VSS seqdet_inv $ stage
X2 Y1 Y2 VDD VSS seqdet_inv
X3 Y2 Y3 VDD VSS seqdet_inv
X4 Y3 Y4 VDD VSS seqdet_inv
X5 Y4 Y5 VDD VSS seqdet_inv
X6 Y5 Y6 VDD VSS seqdet_inv
X7 Y6 Y7 VDD VSS seqdet_invs $ stage, 2x L
X8 Y7 Y8 VDD VSS seqdet_invs
X9 Y8 Y9 VDD VSS seqdet_invs
X10 Y9 Y10 VDD VSS seqdet_invs
X11 Y10 Y11 VDD VSS seqdet_invs
X12 Y11 Y VDD VSS seqdet_inv $ stage, restores the edge
* abutted stages, 5 um each
CWY1 Y1 VSS 0.5f $ 5 um
CWY2 Y2 VSS 0.5f $ 5 um
CWY3 Y3 VSS 0.5f $ 5 um
CWY4 Y4 VSS 0.5f $ 5 um
CWY5 Y5 VSS 0.5f $ 5 um
CWY6 Y6 VSS 0.5f $ 5 um
CWY7 Y7 VSS 0.5f $ 5 um
CWY8 Y8 VSS 0.5f $ 5 um
CWY9 Y9 VSS 0.5f $ 5 um
CWY10 Y10 VSS 0.5f $ 5 um
CWY11 Y11 VSS 0.5f $ 5 um
.ends seqdet_dly

* SR latch of two NOR gates: Q set by S, cleared by R (S and R are never high together)
.subckt seqdet_srl S R Q VDD VSS
XA R QB Q VDD VSS seqdet_nor2 $ Q = !(R | QB)
XB S Q QB VDD VSS seqdet_nor2 $ QB = !(S | Q)
CWQB QB VSS 1f $ 10 um cross-coupling
.ends seqdet_srl

* transmission gate, on when EN is high
.subckt seqdet_tg A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass nfet
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pfet 2x for a symmetric pass
.ends seqdet_tg

* positive-edge D flip-flop, asynchronous reset (RST high: Q low), static master-slave
.subckt seqdet_dffr D CK RST Q VDD VSS
XC1 CK CKB VDD VSS seqdet_inv $ local clock inverse
XC2 CKB CKI VDD VSS seqdet_inv $ local clock
XR1 RST RSTB VDD VSS seqdet_inv $ reset inverse for the master
XT1 D M1 CKB CKI VDD VSS seqdet_tg $ master samples while CK low
XM2 M1 RSTB M2 VDD VSS seqdet_nand2 $ M2 = !D; reset stores D = 0
XM3 M2 M3 VDD VSS seqdet_inv $ master feedback
XT2 M3 M1 CKI CKB VDD VSS seqdet_tg $ master holds while CK high
XT3 M2 S1 CKI CKB VDD VSS seqdet_tg $ slave passes while CK high
XS2 S1 RST S2 VDD VSS seqdet_nor2 $ S2 = D; reset forces 0
XS3 S2 S3 VDD VSS seqdet_inv $ slave feedback
XT4 S3 S1 CKB CKI VDD VSS seqdet_tg $ slave holds while CK low
XQN Q S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output buffer for the logic's input and wire
XQP Q S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n width
* 5 to 10 um each inside the flip-flop
CWCB CKB VSS 1f $ 10 um
CWCI CKI VSS 1f $ 10 um
CWRB RSTB VSS 0.5f $ 5 um
CWM1 M1 VSS 0.5f $ 5 um
CWM2 M2 VSS 1f $ 10 um
CWM3 M3 VSS 0.5f $ 5 um
CWS1 S1 VSS 0.5f $ 5 um
CWS2 S2 VSS 1f $ 10 um
CWS3 S3 VSS 1f $ 10 um
.ends seqdet_dffr

.ends seqdet
