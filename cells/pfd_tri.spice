.subckt pfd_tri REF FB RST HOLD UP DN VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; nodes inside series stacks are shared diffusion and carry none.

* inverter, minimum size; pfet 2x for rise/fall balance
.subckt pfd_tri_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet width: pfet mobility about half
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: light internal load
.ends pfd_tri_inv

* inverter, twice the minimum: fast internal nodes with a fan-out of about 3
.subckt pfd_tri_inv2 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x nfet width for balance
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x minimum: drives the output driver's 7.5 um of gate
.ends pfd_tri_inv2

* output driver: 10 fF of pump gate and 10 fF of wire
.subckt pfd_tri_invo A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sized with the reset loop: a slow output edge lengthens the reset pulse
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends pfd_tri_invo

* two-input NAND
.subckt pfd_tri_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, as the inverter's pfet
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack: twice the inverter's nfet
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pfd_tri_nand2

* two-input NAND with mirrored pull-down stacks: both inputs see the same stack position, so the
* reset does not depend on which output rose last (a one-order stack gave a 0.5 ps offset)
.subckt pfd_tri_nand2s A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel pull-up into the reset NAND's 3.4 um input
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMPA
XMN1 Y A NS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack 1, A on top
XMN2 NS1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack 1, B at the bottom
XMN3 Y B NS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack 2, B on top (mirror)
XMN4 NS2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack 2, A at the bottom
.ends pfd_tri_nand2s

* two-input NAND, twice the size: drives the reset net (two NOR inputs and an inverter in each flip-flop)
.subckt pfd_tri_nand2x2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset rise into about 12 um of gate; w sets the reset pulse inside 150-300 ps over corners
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMPA (external RST path)
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-stack: ends the reset
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-stack, as XMNA
.ends pfd_tri_nand2x2

* two-input NOR
.subckt pfd_tri_nor2 A B Y VDD VSS
XMPA PS A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2-stack pfet: Q rise into the 2x QB inverter
XMPB Y B PS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, 2x minimum: the clock edge's fall of N2 meets the 2x QB inverter
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ reset pull-down, 4x minimum: Q falls fast on reset (inside the reset loop)
.ends pfd_tri_nor2

* transmission gate, on when G high (GB low)
.subckt pfd_tri_tg A Y G GB VDD VSS
XMN A G Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the low level; minimum size
XMP A GB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the high level; minimum size
.ends pfd_tri_tg

* resettable positive-edge D flip-flop with D = VDD; RS high resets (RSB is its complement).
* Master (transparent while CK low): N1 <- VDD, MB = NAND(N1, RSB), feedback N1 <- INV(MB) while CK high.
* Slave (transparent while CK high): N2 <- MB, Q = NOR(N2, RS), feedback N2 <- INV(Q) = QB while CK low.
.subckt pfd_tri_dff CKIN RS RSB QB VDD VSS
XCB CKIN CKB VDD VSS pfd_tri_inv $ local clock complement; one small gate loads the REF/FB pin
XCK CKB CK VDD VSS pfd_tri_inv $ local true clock
XTM1 VDD N1 CKB CK VDD VSS pfd_tri_tg $ master input: loads D = 1 while CK low
XMM N1 RSB MB VDD VSS pfd_tri_nand2 $ master gate; RSB low forces MB = 1 (stored 0)
XMF MB MF VDD VSS pfd_tri_inv $ master feedback inverter
XTM2 MF N1 CK CKB VDD VSS pfd_tri_tg $ master feedback closes while CK high (hold)
XTS1 MB N2 CK CKB VDD VSS pfd_tri_tg $ slave input: passes MB while CK high
XSQ N2 RS Q VDD VSS pfd_tri_nor2 $ slave gate; RS high forces Q = 0 at once
XSB Q QB VDD VSS pfd_tri_inv2 $ slave feedback inverter, also the first output stage
XTS2 QB N2 CKB CK VDD VSS pfd_tri_tg $ slave feedback closes while CK low (hold)
CWCB CKB VSS 1.5f $ 15 um to the four gates
CWCK CK VSS 1.5f $ 15 um
CWN1 N1 VSS 0.5f $ 5 um, local
CWMB MB VSS 1f $ 10 um, local
CWMF MF VSS 0.5f $ 5 um
CWN2 N2 VSS 0.5f $ 5 um
CWQ Q VSS 1f $ 10 um
.ends pfd_tri_dff

* ---- the detector ----
XFU REF RSI RSIB QBU VDD VSS pfd_tri_dff $ UP flip-flop on REF rising edges
XFD FB RSI RSIB QBD VDD VSS pfd_tri_dff $ DN flip-flop on FB rising edges
XOU QBU UP VDD VSS pfd_tri_invo $ UP driver into the 2x/3x pump legs
XOD QBD DN VDD VSS pfd_tri_invo $ DN driver, the same as UP's for symmetry
* reset: AND(UP, DN), ORed with the external RST and with HOLD (GEAR0: the 1x gear takes pfd_pre,
* and UP/DN toggling past the idle 2x/3x drivers moved the loop's lock point by about 100 ps,
* doc/failures.md); the gates' own delay makes the reset pulse
XRA UP DN NA VDD VSS pfd_tri_nand2s $ AND of the outputs (low when both are high), symmetric in UP and DN
XRX RST HOLD RSTB VDD VSS pfd_tri_nor2 $ external reset or hold, complemented; a static level outside the reset loop
XRS NA RSTB RSI VDD VSS pfd_tri_nand2x2 $ RSI = AND(UP, DN) OR RST OR HOLD; the loop's gates set the 150-300 ps overlap
XRB RSI RSIB VDD VSS pfd_tri_inv $ complement for the masters' NAND gates
* ---- wire loads ----
CWU UP VSS 10f $ 100 um to the pump
CWD DN VSS 10f $ 100 um
CWR REF VSS 2f $ 20 um branch into this block
CWF FB VSS 2f $ 20 um
CWQU QBU VSS 1f $ 10 um
CWQD QBD VSS 1f $ 10 um
CWNA NA VSS 1f $ 10 um
CWRT RSTB VSS 1f $ 10 um
CWRS RSI VSS 3f $ 30 um to both flip-flops
CWRB RSIB VSS 3f $ 30 um
.ends pfd_tri
