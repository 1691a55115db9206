* pfd_pre: precharge (dynamic) phase-frequency detector for the 1x pump leg of dangearclock.
* Acts on the rising edges of the shaped pulses REFP and FBP (about 5 ns high of 20 ns).
* Each half is a precharged domino stage: node B (kept high by a weak keeper) discharges on the
* input's rising edge while the reset is armed (RB2 high); UP1 = NOT B (DN1 likewise from FBP).
* RB is the precharged reset node: precharged high while REFP, FBP are both low (and EN is high),
* discharged when UP1 and DN1 are both high; two inverters buffer it to RB2. RB2 low pulls both B
* nodes high (outputs fall) and cuts both evaluate paths until the inputs have fallen, so one edge
* gives one pulse. The loop UP1/DN1 -> RB -> RBN -> RB2 -> B -> UP1/DN1 sets the overlapping minimum
* pulse (about 145 ps at tt, 110 to 195 ps over corners): no dead zone, the later output reaches the rail well before the reset
* ends it, and the light RB node kicks the outputs little, so the net charge is linear through zero.
* The RB pull-down is two series pairs in opposite order, so UP1 and DN1 see the same stack position
* and the same Miller kick whichever comes last (a one-order stack gave a 1.2 ps offset and a
* -6/+3 ps bend over +-300 ps).
* EN low holds RB low: UP1 = DN1 = 0.
* Ports: REFP FBP EN -> UP1 DN1, VDD VSS.
.subckt pfd_pre REFP FBP EN UP1 DN1 VDD VSS

* ---- nested cells (names start with pfd_pre_, flattened by signoff) ----
.subckt pfd_pre_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x nfet width: pfet mobility about half
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum width: static or keeper use only
.ends pfd_pre_inv

* one precharged half: IN rising (RB high) sets OUT; RB low clears it and blocks IN until RB re-arms
.subckt pfd_pre_half IN RB OUT VDD VSS
XP3 B RB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 $ reset pulls B up fast: the common falling edge of both outputs, inside the minimum-pulse loop
XN2 B IN NB VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 $ evaluate: wide 2-stack so B falls fast and the output completes its rise inside the minimum pulse
XN3 NB RB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 $ evaluate enabled while RB is high (armed)
XPK B OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 $ weak keeper: holds B high up to 20 ns at 125 C; long L so the evaluate wins at once
XON OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 $ output pull-down: 10 fF pump gate + 3 fF wire + RB stack
XOP OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 $ output pull-up, skewed strong: fast rise, so a late output still reaches the rail
.ends pfd_pre_half

* ---- the detector ----
XHU REFP RB2 UP1 VDD VSS pfd_pre_half $ UP1 on REFP rising edges
XHD FBP RB2 DN1 VDD VSS pfd_pre_half $ DN1 on FBP rising edges, identical for symmetry
XEI EN ENB VDD VSS pfd_pre_inv $ enable complement (static)
* RB precharge: only while both inputs are low and EN is high
XQ1 Q1 REFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ precharge path, off while REFP is high (15 ns to re-arm: small)
XQ2 Q2 FBP Q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ precharge path, off while FBP is high
XQ3 RB ENB Q2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ precharge path, off while EN is low
* RB discharge: both outputs high (two pairs in opposite order for symmetry), or EN low
XD1 RB UP1 DS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 $ UP1 on top; w sets the RB fall: minimum pulse ~145 ps at tt (110-195 over corners), and a small kick into UP1
XD2 DS DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 $ DN1 at the bottom
XD4 RB DN1 DT VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 $ mirror pair: DN1 on top
XD5 DT UP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 $ mirror pair: UP1 at the bottom
XD3 RB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ EN low holds RB low (static, speed irrelevant)
XKI RB RK VDD VSS pfd_pre_inv $ keeper sense for RB
* RB buffer: RB stays a light node (small Miller kick back into UP1/DN1); RB2 drives the halves' ~15 um of gate.
* Both stages are skewed for the timed edge (RB falling); re-arming has 15 ns.
XB1N RBN RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ buffer stage 1, skewed: its fall only re-arms (not timed), so minimum width keeps RB light
XB1P RBN RB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ buffer stage 1, skewed: RBN rises fast when RB falls (the timed edge)
XB2N RB2 RBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 $ buffer stage 2, skewed: RB2 falls fast into ~15 um of gate (both B pull-ups and evaluate cut-offs)
XB2P RB2 RBN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 $ buffer stage 2 re-arm pull-up: not timed (15 ns to re-arm)
XKP RB RK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 $ weak keeper holds RB high while an input is high; long L so the discharge wins
* wire loads
CWU UP1 VSS 3f $ wire load estimate: UP1 route to the pump (about 100 um)
CWD DN1 VSS 3f $ wire load estimate: DN1 route to the pump (about 100 um)
CWR REFP VSS 2f $ wire load estimate: REFP branch from edgeshape
CWF FBP VSS 2f $ wire load estimate: FBP branch from edgeshape
.ends pfd_pre
