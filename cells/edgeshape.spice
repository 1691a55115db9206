.subckt edgeshape REF FB REFP FBP VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1.
XOSR REF REFP VDD VSS edgeshape_os $ reference one-shot
XOSF FB FBP VDD VSS edgeshape_os $ feedback one-shot, the same cell so delay and width match
CWR REFP VSS 3f $ 30 um to pfd_pre and seqdet
CWF FBP VSS 3f $ 30 um

.subckt edgeshape_os IN OUT VDD VSS
* input buffer: a small load on REF and FB, and a clean edge for the timing switch
XN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
XP1 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n width for balanced edges
XN2 INI INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two timing switches
XP2 INI INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* timing node D: precharged while IN is low, discharged through R into C once IN is high;
* W = R*C*ln(VDD/Vth) plus the gates, so W takes the R and C corners, not the transistors'
XPRE D INI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets D to VDD in about 0.1 ns after IN falls
XSW N1 INI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch: its 2 kohm on-resistance is small beside R
XR D N1 VSS sky130_fd_pr__res_high_po w=0.35 l=52 $ about 52 kohm: R*C sets W; res_high_po so W follows R, not the fets
XC VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF gate capacitor, in inversion while D is above Vth
* sense and gate
XN3 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sensing inverter; 2x L lowers crowbar current on the slow ramp
XP3 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold near VDD/2
* P = NOR(INB, DB) = IN AND NOT DB
XN4 P INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
XN5 P DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 P1 INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pfets 4x n width for a balanced rise
XP5 P DB P1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pfet
* output buffer for about 20 fF (pfd_pre, seqdet, wire)
XN6 PN P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout about 3
XP6 PN P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n width
XN7 OUT PN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives about 20 fF with 50 ps edges
XP7 OUT PN VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
CWINB INB VSS 1f $ 10 um, local
CWINI INI VSS 1.5f $ 15 um to both timing switches and the NOR
CWD D VSS 1f $ 10 um; R*C with C about 100 fF
CWN1 N1 VSS 0.5f $ 5 um, resistor to switch
CWDB DB VSS 1f $ 10 um
CWP P VSS 1f $ 10 um
CWPN PN VSS 1f $ 10 um
.ends edgeshape_os

.ends edgeshape
