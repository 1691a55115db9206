* edgeshape: two identical rising-edge one-shots (design review R1).
* REFP rises with REF's rising edge and stays high W (about 5 ns); FBP likewise from FB.
* Each one-shot: a timing node D is precharged to VDD while the input is low and
* discharged through a res_high_po resistor into a MOS gate capacitor once the input is high;
* the output is IN AND (D above the sensing inverter's threshold), so W = RC*ln(VDD/Vth) + gates.
* D is reset within about 0.2 ns of the input's fall, so W is the same for any input duty whose
* high time exceeds W (REF 9 to 11 ns, FB 8.9 ns at N = 9): the shaper is duty independent.
* RC takes the R and C corners (res_high_po +14/-15 %, gate oxide), not the transistor corner.
.subckt edgeshape REF FB REFP FBP VDD VSS
XOSR REF REFP VDD VSS edgeshape_os $ reference one-shot
XOSF FB FBP VDD VSS edgeshape_os $ feedback one-shot, the same cell so delay and width match
CWR REFP VSS 3f $ wire load estimate
CWF FBP VSS 3f $ wire load estimate

.subckt edgeshape_os IN OUT VDD VSS
* input buffer: a small load on REF and FB, and a clean edge for the timing switch
XN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum input load
XP1 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x n width for balanced edges
XN2 INI INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ drives the two timing switches
XP2 INI INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2x n width for balanced edges
* timing node
XPRE D INI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ resets D to VDD in about 0.1 ns after IN falls
XSW N1 INI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ switch: its 2 kohm on-resistance is small beside R
XR D N1 VSS sky130_fd_pr__res_high_po w=0.35 l=52 $ about 52 kohm: R*C sets W; res_high_po so W follows R, not the fets
XC VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=3 $ about 100 fF gate capacitor, in inversion while D is above Vth
* sense and gate
XN3 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 $ sensing inverter; 2x L lowers crowbar current on the slow ramp
XP3 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 $ threshold near VDD/2
* P = NOR(INB, DB) = IN AND NOT DB
XN4 P INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down
XN5 P DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ NOR pull-down
XP4 P1 INB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ series pfets 4x n width for a balanced rise
XP5 P DB P1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ series pfet
* output buffer for about 20 fF (pfd_pre, seqdet, wire)
XN6 PN P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ fanout about 3
XP6 PN P VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2x n width
XN7 OUT PN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 $ drives about 20 fF with 50 ps edges
XP7 OUT PN VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 $ 2x n width
.ends edgeshape_os

.ends edgeshape
