* lpf: dangearclock loop filter with calibration switches (first cut)
* Ports: VCTRL CAL PSEL0 PSEL1 VP_LO VP_MID VP_HI, VDD VSS
*  VCTRL -- R (10 kOhm res_high_po) -- X -- C1 (53 pF) -- VSS ;  C2 (3.4 pF) VCTRL -- VSS
*  zero 1/(2 pi R C1) = 0.30 MHz, pole 1/(2 pi R C1 C2/(C1+C2)) = 5.0 MHz.
*  CAL high: the tap selected by PSEL (0 LO, 1 MID, 2 HI, 3 MID) drives both plates through one
*  transmission gate each (X through a large gate, VCTRL through a small one), which also shorts R.
*  CAL low: every gate off; gates see |Vgs| >= 0.3 V of reverse drive over 0.4..1.4 V: pA leakage.
.subckt lpf VCTRL CAL PSEL0 PSEL1 VP_LO VP_MID VP_HI VDD VSS

.subckt lpf_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ drives up to ~0.4 pF of TG gates in < 1 ns
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ half of P for a mid-rail threshold
.ends lpf_inv
.subckt lpf_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ logic, drives one inverter
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ logic
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ series pair, 2x unit
XN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ series pair
.ends lpf_nand2
.subckt lpf_nand3 A B C Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ logic, drives one inverter
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ logic
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ logic
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ series triple, 3x unit
XN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ series triple
XN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ series triple
.ends lpf_nand3

* ---- passives ----
XR VCTRL X VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm; same unit as the bias's R_b
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.15 m=30 $ 30 x 1.767 pF = 53 pF (2 fF/um2, 30 um max side)
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.89 m=2 $ 2 x 1.67 pF + ~0.06 pF of switch/R parasitics = 3.4 pF

* ---- decoder: LO = CAL.!P1.!P0, MID = CAL.P0, HI = CAL.P1.!P0 (code 3 -> MID) ----
XI0 PSEL0 P0B VDD VSS lpf_inv
XI1 PSEL1 P1B VDD VSS lpf_inv
XGL CAL P1B P0B NLO VDD VSS lpf_nand3
XGM CAL PSEL0 NMID VDD VSS lpf_nand2
XGH CAL PSEL1 P0B NHI VDD VSS lpf_nand3
XIL NLO SLO VDD VSS lpf_inv
XIM NMID SMID VDD VSS lpf_inv
XIH NHI SHI VDD VSS lpf_inv

* ---- switches onto X (53 pF): sized for ~100 Ohm at ss (Ron*W: n 2.5k at 0.5 V, n||p 14k at 0.9 V, p 8k at 1.3 V) ----
XNXL X SLO VP_LO VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 $ 0.5 V: NMOS carries it, 100 Ohm at ss
XPXL X NLO VP_LO VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 $ token PMOS (off near 0.5 V)
XNXM X SMID VP_MID VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 $ 0.9 V: both halves, ~120 Ohm at ss
XPXM X NMID VP_MID VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 $ both halves
XNXH X SHI VP_HI VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ token NMOS (off near 1.3 V)
XPXH X NHI VP_HI VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 $ 1.3 V: PMOS carries it, 130 Ohm at ss
* ---- switches onto VCTRL (3.4 pF): 1/10 of the X gates, ~1.2 kOhm -> 4 ns ----
XNVL VCTRL SLO VP_LO VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 $ 1/10 of the X gate
XPVL VCTRL NLO VP_LO VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 $ 1/10
XNVM VCTRL SMID VP_MID VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ 1/10
XPVM VCTRL NMID VP_MID VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ 1/10
XNVH VCTRL SHI VP_HI VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ 1/10
XPVH VCTRL NHI VP_HI VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ 1/10

* ---- wire loads on nets leaving the block ----
* wire load estimate
CW1 VCTRL VSS 5f $ wire load estimate (pump, ring)
.ends lpf
