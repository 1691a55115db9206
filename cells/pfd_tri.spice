* pfd_tri: tri-state phase-frequency detector for the 2x and 3x pump legs of dangearclock.
* Two static, asynchronously resettable master-slave D flip-flops (D tied high) clocked by the raw
* REF and FB rising edges; the reset is AND(UP, DN) (a NAND with mirrored stacks, then a NAND that
* also takes the external RST). The delay of the reset path (NAND, trimmed NAND, the flip-flop's
* NOR and two output inverters) sets the reset pulse, the UP/DN overlap at zero error, to about
* 210 ps at tt and 150..300 ps over the corners; a separate delay chain would push ss past 300 ps.
* The overlap removes the dead zone. Static storage: any input duty (FB 40..50 % high) and any
* hold time are safe, and a cycle slip keeps the correct sign (the classic PFD state machine).
* RST high holds both flip-flops reset, so UP = DN = 0.
* Ports: REF FB RST -> UP DN, VDD VSS.
.subckt pfd_tri REF FB RST UP DN VDD VSS

* ---- nested gates (names start with pfd_tri_, flattened by signoff) ----
* inverter, minimum size; pfet 2x for rise/fall balance
.subckt pfd_tri_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ 2x nfet width: pfet mobility about half
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum width: light internal load
.ends pfd_tri_inv

* inverter, twice the minimum: fast internal nodes with a fan-out of about 3
.subckt pfd_tri_inv2 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2x nfet width for balance
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2x minimum: drives the output driver's 3 um of gate
.ends pfd_tri_inv2

* output driver: 10 fF pump input plus a few fF of wire at about 30 ps edges
.subckt pfd_tri_invo A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ 15 fF load at ~30 ps rise; 2x the nfet for balance
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ 15 fF load at ~30 ps fall
.ends pfd_tri_invo

* two-input NAND
.subckt pfd_tri_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, as the inverter's pfet
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ parallel pull-up, as the inverter's pfet
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: twice the inverter's nfet
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2-stack: twice the inverter's nfet
.ends pfd_tri_nand2

* two-input NAND with mirrored pull-down stacks: both inputs see the same stack position, so the
* reset does not depend on which output rose last (a one-order stack gave a 0.5 ps offset)
.subckt pfd_tri_nand2s A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ parallel pull-up into the reset NAND's 3.4 um input
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ as XMPA
XMN1 Y A NS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stack 1, A on top; two stacks of 0.84 = one of 1.68
XMN2 NS1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stack 1, B at the bottom
XMN3 Y B NS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stack 2, B on top (mirror)
XMN4 NS2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stack 2, A at the bottom
.ends pfd_tri_nand2s

* two-input NAND, twice the size: drives the reset net (two NOR inputs and an inverter in each flip-flop)
.subckt pfd_tri_nand2x2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 $ reset rise edge into ~9 um of gate; w trims the reset pulse to the middle of 150-300 ps over corners
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 $ as XMPA (external RST path)
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 $ 2-stack: ends the reset
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 $ 2-stack, as XMNA
.ends pfd_tri_nand2x2

* two-input NOR
.subckt pfd_tri_nor2 A B Y VDD VSS
XMPA PS A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pfet: Q rise into the 2x QB inverter
XMPB Y B PS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 $ 2-stack pfet: Q rise into the 2x QB inverter
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ parallel pull-down, 2x minimum: the clock edge's fall of N2 meets the 2x QB inverter
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ reset pull-down, 2x minimum: Q falls fast on reset (part of the 150-300 ps loop)
.ends pfd_tri_nor2

* transmission gate, on when G high (GB low)
.subckt pfd_tri_tg A Y G GB VDD VSS
XMN A G Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ passes the low level; minimum size
XMP A GB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ passes the high level; minimum size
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
.ends pfd_tri_dff

* ---- the detector ----
XFU REF RSI RSIB QBU VDD VSS pfd_tri_dff $ UP flip-flop on REF rising edges
XFD FB RSI RSIB QBD VDD VSS pfd_tri_dff $ DN flip-flop on FB rising edges
XOU QBU UP VDD VSS pfd_tri_invo $ UP driver into the 2x/3x pump legs
XOD QBD DN VDD VSS pfd_tri_invo $ DN driver, the same as UP's for symmetry
* reset: AND(UP, DN), ORed with the external RST; the gates' own delay makes the reset pulse
XRA UP DN NA VDD VSS pfd_tri_nand2s $ AND of the outputs (low when both are high), symmetric in UP and DN
XRX RST RSTB VDD VSS pfd_tri_inv $ external reset complement
XRS NA RSTB RSI VDD VSS pfd_tri_nand2x2 $ RSI = AND(UP, DN) OR RST; the loop's gates set the 150-300 ps overlap
XRB RSI RSIB VDD VSS pfd_tri_inv $ complement for the masters' NAND gates
* wire loads
CWU UP VSS 3f $ wire load estimate: UP route to the pump (about 100 um)
CWD DN VSS 3f $ wire load estimate: DN route to the pump (about 100 um)
CWR REF VSS 2f $ wire load estimate: REF branch into this block
CWF FB VSS 2f $ wire load estimate: FB branch into this block
.ends pfd_tri
