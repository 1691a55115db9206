* seqdet: state-sequence detector of the shaped pair (REFP, FBP), with a REF/2 toggle.
* States: S1 = (1,0), S2 = (1,1), S3 = (0,1), S4 = (0,0). Both pulses are W (about 5 ns) long,
* so with an edge error e the states of one cycle run S4 S1 S2 S3 S4 (REF leads, S1 and S3 last |e|)
* or S4 S3 S2 S1 S4 (FB leads). Any other order holds a lonely pulse (S4 S1 S4 or S4 S3 S4).
* Three flags are gathered in the window from REFP rise n to REFP rise n+1:
*   OV  S2 was seen                  (no S2: |e| > W, or two REFP with no FBP between)
*   LF  an FBP pulse ended unseen by REFP (two FBP with no REFP between)
*   LG  S1 or S3 lasted longer than tau_w (an RC discriminator, about 200 ps at tt)
* Verdict: LARGE = !OV | LF ; SMALL = OV & !LF & LG ; LOCK = OV & !LF & !LG (exactly one).
* The REF/2 toggle T (flips at each REFP rise) tells consecutive cycles apart: two banks of flag
* latches, A gathers while T = 0 and B while T = 1. At REFP rise n+1 the verdict flops take the
* bank that has just closed (selected by T before it flips); that bank is cleared later in
* the cycle while REFP is low, and is idle when T returns. So the verdict of cycle n is registered
* at REFP's rising edge n+1 and held as levels through cycle n+1. RST clears T, banks and outputs.
* The state gates see REFP and FBP through a 12-inverter delay (about 0.6 ns at tt), longer than
* the toggle's clock-to-output (about 0.4 ns): the bank has switched before the first state of a
* new cycle (S1 or S2 at REFP's rise) reaches the set gates, at every corner, as both are gates.
.subckt seqdet REFP FBP RST LARGE SMALL LOCK VDD VSS
* ---- input buffers: the state gates see REFP and FBP through equal paths and equal loads ----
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
XS2 RB0 FB0 S2 VDD VSS seqdet_nor2 $ S2 = R & F
XS2B S2 S2B VDD VSS seqdet_inv $ S2 inverse for the set gates
XS4 RS FS S4 VDD VSS seqdet_nor2 $ S4 = !R & !F
XX S2 S4 X VDD VSS seqdet_nor2x2 $ X = S1 | S3, 2x drive so X keeps the width of S1 and S3
* ---- tau_w discriminator: Z falls through RW into CZ only while X is high; reset fast when X low
XZP Z X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ resets Z within about 30 ps once X falls
XZN NZ X VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ switch, 4 kohm on, small beside RW
XRW Z NZ VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ about 8 kohm: RW*CZ adds about 60 ps to the gates' 140 ps, tau_w 200 ps at tt
XCZ VSS Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 $ about 9 fF gate capacitor on Z
XZI Z ZB VDD VSS seqdet_inv $ ZB rises when X has lasted about 0.7 RW*CZ
XLG X ZB LGB VDD VSS seqdet_nand2 $ LGB low while S1 or S3 is longer than tau_w
* ---- lonely FBP: G remembers S2 during the FBP pulse; checked as FBP falls ----
XD1 F1 FD1 VDD VSS seqdet_invs $ delay chain, about 40 ps a stage
XD2 FD1 FD2 VDD VSS seqdet_invs $ delay chain
XD3 FD2 FD3 VDD VSS seqdet_invs $ FD3 = F1 inverted and delayed about 120 ps
XD4 FD3 FD4 VDD VSS seqdet_invs $ delay chain
XD5 FD4 FD5 VDD VSS seqdet_invs $ delay chain
XD6 FD5 FD6 VDD VSS seqdet_invs $ delay chain
XD7 FD6 FD7 VDD VSS seqdet_invs $ delay chain
XD8 FD7 FD8 VDD VSS seqdet_invs $ delay chain
XD9 FD8 FD9 VDD VSS seqdet_invs $ FD9 = F1 inverted, about 360 ps
XD10 FD9 FD10 VDD VSS seqdet_invs $ FD10 = F1 delayed about 400 ps
XGR F1 FD10 GR VDD VSS seqdet_nor2 $ G reset: FBP low for 400 ps, after the check
XG S2 GR G VDD VSS seqdet_srl $ G: S2 seen during this FBP pulse
XLF F1 FD3 G LFE VDD VSS seqdet_nor3 $ LFE: 120 ps pulse as FBP falls without S2
XLFB LFE LFEB VDD VSS seqdet_inv $ LFE inverse for the set gates
* ---- REF/2 toggle ----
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
XMG1 ALG TD MG1 VDD VSS seqdet_nand2 $ A when T = 0
XMG2 BLG TQ MG2 VDD VSS seqdet_nand2 $ B when T = 1
XMG3 MG1 MG2 MLG VDD VSS seqdet_nand2 $ selected LG
XMF1 ALF TD MF1 VDD VSS seqdet_nand2 $ A when T = 0
XMF2 BLF TQ MF2 VDD VSS seqdet_nand2 $ B when T = 1
XMF3 MF1 MF2 MLF VDD VSS seqdet_nand2 $ selected LF
* ---- verdict ----
XVF MLF MLFB VDD VSS seqdet_inv $ LF inverse
XVL MOV MLFB LD VDD VSS seqdet_nand2 $ LARGE = !OV | LF
XVG MLG MLGB VDD VSS seqdet_inv $ LG inverse
XVS LD MLGB SD VDD VSS seqdet_nor2 $ SMALL = !LARGE & LG
XVK LD MLG KD VDD VSS seqdet_nor2 $ LOCK = !LARGE & !LG
XQL LD R1 RST LARGE VDD VSS seqdet_dffr $ registered at REFP rise n+1
XQS SD R1 RST SMALL VDD VSS seqdet_dffr $ registered at REFP rise n+1
XQK KD R1 RST LOCK VDD VSS seqdet_dffr $ registered at REFP rise n+1
CWL LARGE VSS 3f $ wire load estimate
CWS SMALL VSS 3f $ wire load estimate
CWK LOCK VSS 3f $ wire load estimate

* ---- gates ----
.subckt seqdet_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum gate
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x n width for balanced edges
.ends seqdet_inv

.subckt seqdet_inv4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ 3x: drives the clock of four flops
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 $ 2x n width for balanced edges
.ends seqdet_inv4

.subckt seqdet_invs A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 $ 2x L: delay stage, fewer stages for 400 ps
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 $ 2x n width for balanced edges
.ends seqdet_invs

.subckt seqdet_nand2 A B Y VDD VSS
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ series pair 2x for a balanced fall
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ series pair
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up
.ends seqdet_nand2

.subckt seqdet_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ series pair 4x n for a balanced rise
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ series pair
.ends seqdet_nor2

.subckt seqdet_nor3 A B C Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down
XN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-down
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ series triple, wide for the 120 ps pulse
XP2 P2 B P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ series triple
XP3 Y C P2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ series triple
.ends seqdet_nor3

.subckt seqdet_nor2x2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ parallel pull-down, 2x
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ parallel pull-down, 2x
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 $ series pair 4x n for a balanced rise
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 $ series pair
.ends seqdet_nor2x2

* delay of 12 inverters, non-inverting, about 0.5 ns at tt; tracks the toggle flop's clock-to-output
.subckt seqdet_dly A Y VDD VSS
X1 A Y1 VDD VSS seqdet_inv $ stage
X2 Y1 Y2 VDD VSS seqdet_inv $ stage
X3 Y2 Y3 VDD VSS seqdet_inv $ stage
X4 Y3 Y4 VDD VSS seqdet_inv $ stage
X5 Y4 Y5 VDD VSS seqdet_inv $ stage
X6 Y5 Y6 VDD VSS seqdet_inv $ stage
X7 Y6 Y7 VDD VSS seqdet_invs $ stage, 2x L
X8 Y7 Y8 VDD VSS seqdet_invs $ stage, 2x L
X9 Y8 Y9 VDD VSS seqdet_invs $ stage, 2x L
X10 Y9 Y10 VDD VSS seqdet_invs $ stage, 2x L
X11 Y10 Y11 VDD VSS seqdet_invs $ stage, 2x L
X12 Y11 Y VDD VSS seqdet_inv $ stage, restores the edge
.ends seqdet_dly

* SR latch of two NOR gates: Q set by S, cleared by R (S and R are never high together)
.subckt seqdet_srl S R Q VDD VSS
XA R QB Q VDD VSS seqdet_nor2 $ Q = !(R | QB)
XB S Q QB VDD VSS seqdet_nor2 $ QB = !(S | Q)
.ends seqdet_srl

* transmission gate, on when EN is high
.subckt seqdet_tg A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum pass nfet
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ pfet 2x for a symmetric pass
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
XQN Q S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ output buffer for the logic's input and wire
XQP Q S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2x n width
.ends seqdet_dffr

.ends seqdet
