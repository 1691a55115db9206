.subckt lpf VCTRL CAL PSEL0 PSEL1 GEAR0 GEAR1 GEAR2 VP_LO VP_MID VP_HI VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1/met2.

.subckt lpf_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives up to 0.4 pF of switch gates in under 1 ns
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of P: mid-rail threshold
.ends lpf_inv
.subckt lpf_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, drives one inverter
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at twice the unit
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lpf_nand2
.subckt lpf_nand3 A B C Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple at three times the unit
XN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends lpf_nand3
.subckt lpf_nor2 A B Y VDD VSS
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, logic
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lpf_nor2
* transmission gate between two nodes near VCTRL (0.4 to 1.4 V), on while G is high
.subckt lpf_tg A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, wide: about 65 Ohm with the pfet at tt, where standard devices at ss and -40 C give 3 kOhm
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt pfet's least L
.ends lpf_tg

* ---- R: 10 kOhm in 1x; S2 shorts RC for 7.1 kOhm in 2x, S3 shorts RB and RC for 5.8 kOhm in 3x ----
* Segments of the bias's R_b width (1.41 um). The lengths centre the 2x and 3x ratios in their
* windows from ss at -40 C (the switches' highest resistance) to ff: 7.0 and 5.7 kOhm at tt.
XRA VCTRL M1 VSS sky130_fd_pr__res_high_po w=1.41 l=23.24 $ 5.63 kOhm
XRB M1 M2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.45 $ 1.30 kOhm
XRC M2 X VSS sky130_fd_pr__res_high_po w=1.41 l=12.1 $ 3.07 kOhm
XS2 M2 X G2 G2B VDD VSS lpf_tg
XS3 M1 X G3 G3B VDD VSS lpf_tg
CWM1 M1 VSS 3f $ 30 um between segments and S3
CWM2 M2 VSS 3f $ 30 um between segments and S2

* ---- C1 (53 pF) from X to VSS: 30 plates of 30 x 29.15 um ----
XC1A X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 $ 1.77 pF a plate, 30 um the largest side
XC1B X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1C X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1D X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1E X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1F X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1G X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1H X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1I X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1J X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1K X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1L X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1M X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1N X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1O X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1P X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1Q X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1R X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1S X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1T X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1U X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1V X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1W X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1X X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1Y X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1Z X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1AA X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1AB X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1AC X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
XC1AD X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15
CWX X VSS 20f $ 200 um of wide met3 strapping the 30 plates
* ---- C2 (3.4 pF) from VCTRL to VSS ----
XC2A VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.89 $ two plates of 1.67 pF; switch and resistor parasitics make up the rest
XC2B VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.89

* ---- gear switch drive: 1x wins, so a glitch of the one-hot code never changes the locked filter ----
XIG0 GEAR0 G0B VDD VSS lpf_inv
XIG1 GEAR1 G1B VDD VSS lpf_inv
XIG2 GEAR2 G2NB VDD VSS lpf_inv
XNG2 G1B GEAR0 G2 VDD VSS lpf_nor2 $ G2 = GEAR1 and not GEAR0
XNG3 G2NB GEAR0 G3 VDD VSS lpf_nor2 $ G3 = GEAR2 and not GEAR0
XIS2 G2 G2B VDD VSS lpf_inv
XIS3 G3 G3B VDD VSS lpf_inv
CWG0 G0B VSS 1f $ 10 um, local
CWG1 G1B VSS 1f $ 10 um
CWG2 G2NB VSS 1f $ 10 um
CWS2 G2 VSS 4f $ 40 um to S2's gates
CWS2B G2B VSS 4f $ 40 um
CWS3 G3 VSS 4f $ 40 um to S3's gates
CWS3B G3B VSS 4f $ 40 um

* ---- calibration decoder: LO = CAL.!P1.!P0, MID = CAL.P0, HI = CAL.P1.!P0 (code 3 gives MID) ----
XI0 PSEL0 P0B VDD VSS lpf_inv
XI1 PSEL1 P1B VDD VSS lpf_inv
XGL CAL P1B P0B NLO VDD VSS lpf_nand3
XGM CAL PSEL0 NMID VDD VSS lpf_nand2
XGH CAL PSEL1 P0B NHI VDD VSS lpf_nand3
XIL NLO SLO VDD VSS lpf_inv
XIM NMID SMID VDD VSS lpf_inv
XIH NHI SHI VDD VSS lpf_inv
CWP0 P0B VSS 2f $ 20 um to two gates
CWP1 P1B VSS 1f $ 10 um
CWNL NLO VSS 5f $ 50 um to the switch gates
CWNM NMID VSS 5f $ 50 um
CWNH NHI VSS 5f $ 50 um
CWSL SLO VSS 5f $ 50 um
CWSM SMID VSS 5f $ 50 um
CWSH SHI VSS 5f $ 50 um

* ---- calibration switches onto X (53 pF): about 100 Ohm at ss (Ron*W: n 2.5k at 0.5 V, n||p 14k at 0.9 V, p 8k at 1.3 V) ----
XNXL X SLO VP_LO VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 0.5 V: the nfet carries it
XPXL X NLO VP_LO VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ token pfet, off near 0.5 V
XNXM X SMID VP_MID VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 0.9 V: both halves
XPXM X NMID VP_MID VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XNXH X SHI VP_HI VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ token nfet, off near 1.3 V
XPXH X NHI VP_HI VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.3 V: the pfet carries it
* ---- onto VCTRL (3.4 pF): a tenth of the X gates, about 1.2 kOhm, 4 ns ----
XNVL VCTRL SLO VP_LO VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPVL VCTRL NLO VP_LO VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNVM VCTRL SMID VP_MID VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPVM VCTRL NMID VP_MID VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNVH VCTRL SHI VP_HI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPVH VCTRL NHI VP_HI VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

CWV VCTRL VSS 5f $ 50 um to the pump and the ring
.ends lpf
