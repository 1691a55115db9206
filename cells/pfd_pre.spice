.subckt pfd_pre REFP FBP EN UP1 DN1 VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wiring: from the layout's extraction (layout/pfd_pre.py); the schematic carries none. The routes to the
* pump and from edgeshape are the top level's (cells/pll.spice).

.subckt pfd_pre_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet width: pfet mobility about half
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: static or keeper use only
.ends pfd_pre_inv

* one precharged half: IN rising (RB high) sets OUT; RB low clears it and blocks IN until RB re-arms
.subckt pfd_pre_half IN RB OUT VDD VSS
XP3 B RB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reset pulls B up fast: the common falling edge of both outputs, inside the minimum-pulse loop
XN2 B IN NB VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ evaluate: wide 2-stack so B falls fast and the output completes its rise inside the minimum pulse
XN3 NB RB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ evaluate enabled while RB is high (armed)
XPK B OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: holds B high up to 20 ns at 125 C; long L so the evaluate wins at once
XON OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ output pull-down: 10 fF pump gate + 3 fF wire + RB stack
XOP OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output pull-up, skewed strong: fast rise, so a late output still reaches the rail
.ends pfd_pre_half

* ---- the detector: each half's B falls on its input's rise while RB2 is high; RB, precharged while both
* inputs are low, falls when UP1 and DN1 are both high, and RB2 low clears both halves until the inputs fall.
* The loop UP1/DN1 -> RB -> RBN -> RB2 -> B sets the overlap (minimum pulse), so there is no dead zone ----
XHU REFP RB2 UP1 VDD VSS pfd_pre_half $ UP1 on REFP rising edges
XHD FBP RB2 DN1 VDD VSS pfd_pre_half $ DN1 on FBP rising edges, identical for symmetry
XEI EN ENB VDD VSS pfd_pre_inv $ enable complement (static)
* RB precharge: only while both inputs are low and EN is high
XQ1 Q1 REFP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge path, off while REFP is high (15 ns to re-arm: small)
XQ2 Q2 FBP Q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge path, off while FBP is high
XQ3 RB ENB Q2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge path, off while EN is low
* RB discharge: both outputs high (two pairs in opposite order for symmetry), or EN low
XD1 RB UP1 DS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ UP1 on top; w sets the RB fall: minimum pulse 227 ps at tt, 167 to 305 over corners (pfd bench on the extraction), and a small kick into UP1
XD2 DS DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ DN1 at the bottom
XD4 RB DN1 DT VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ mirror pair: DN1 on top
XD5 DT UP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ mirror pair: UP1 at the bottom
XD3 RB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN low holds RB low (static, speed irrelevant)
XKI RB RK VDD VSS pfd_pre_inv $ keeper sense for RB
* RB buffer: RB stays a light node (small Miller kick back into UP1/DN1); RB2 drives the halves' ~15 um of gate.
* Both stages are skewed for the timed edge (RB falling); re-arming has 15 ns.
XB1N RBN RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer stage 1, skewed: its fall only re-arms (not timed), so minimum width keeps RB light
XB1P RBN RB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ buffer stage 1, skewed: RBN rises fast when RB falls (the timed edge)
XB2N RB2 RBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ buffer stage 2, skewed: RB2 falls fast into ~15 um of gate (both B pull-ups and evaluate cut-offs)
XB2P RB2 RBN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ buffer stage 2 re-arm pull-up: not timed (15 ns to re-arm)
XKP RB RK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds RB high while an input is high; long L so the discharge wins
.ends pfd_pre
