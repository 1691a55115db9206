.subckt rcount CKR GATE RST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 VDD VSS
* 12-bit ripple counter of CKR's rising edges while GATE is high; Q11..Q0 the count modulo 4096,
* settled a few ns after the gate closes. GATE is sampled at each CKR rise and gates the next rise
* (flop, then a latch open while CKR is low, then an AND), so the gated clock has no runt pulse.
* Load on CKR: one inverter, pfet 0.84 um and nfet 0.42 um at L = 0.15, with 10 um of wire: about
* 2.5 fF (charge over a rising half period at 1 GHz with the gate closed, rcount bench); the ring's
* CKR load estimate grows by this.
* Every flop is static (transmission-gate master-slave with clocked keepers), so the count holds
* with the clock stopped; RST clears every bit and closes the gate at once.
* 372 devices (186 nfet, 186 pfet); about 500 um^2 drawn at the kit's standard-cell density
* (a bit of 26 devices near one sky130_fd_sc_hd dfrtp_1, 26 um^2).
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; nodes inside series stacks are shared diffusion and carry none.

.subckt rcount_inv A Y VDD VSS wp=0.84 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ default 2x nfet: pfet mobility ~1/2, balanced edges
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ default minimum
.ends rcount_inv

* Y = ~(A | B): master forward gate with its clear (B = RST)
.subckt rcount_nor2 A B Y VDD VSS wp=1.26 wn=0.42
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 2-stack pull-up
XPB Y B n1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear only: minimum
.ends rcount_nor2

* Y = ~(A & B): slave forward gate with its clear (B = ~RST), and the clock gate
.subckt rcount_nand2 A B Y VDD VSS wp=0.84 wn=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ 2-stack pull-down
XNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rcount_nand2

* clocked inverter: Y = ~A while EN is high (ENB low), else off
.subckt rcount_cinv A EN ENB Y VDD VSS
XPA n1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum, it only holds a node
XPE Y ENB n1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE Y EN n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA n2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rcount_cinv

* transmission gate A to Y while EN is high (ENB low)
.subckt rcount_tg A EN ENB Y VDD VSS w=0.42
XN Y EN A VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ passes the low level
XP Y ENB A VDD sky130_fd_pr__pfet_01v8 w={2*w} l=0.15 ad={0.58*w} as={0.58*w} pd={2*(2*w+0.29)} ps={2*(2*w+0.29)} $ passes the high level: 2x for mobility; at 1x bit 0's slave reached only 1.58 V in a 40 % CKR high phase (2.4 GHz, ss)
.ends rcount_tg

* static positive-edge flip-flop with clear: S = ~D at CK's rise, SB = ~S; RST (RSTN = ~RST) forces S = 0.
* Master transparent while CK is low, slave while CK is high; each holds through a clocked feedback.
* k scales the forward path: 1 for the slow bits, 2 for the two fast ones and the en flop. The keepers
* stay minimum: a wider one holds its node through the clock's edges against the opening gate (the
* en flop with 1.68/0.84 um master keepers never closed the gate at 2.4 GHz, 60 % CKR duty, ss).
.subckt rcount_dff D CK RST RSTN S SB VDD VSS k=1
XCI CK ckn VDD VSS rcount_inv wp={0.84*k} wn={0.42*k} $ local clock complement: its delay is the two latches' overlap, under either race path (a TG and a NOR at CK's fall, three gates at its rise)
XTM D ckn CK m VDD VSS rcount_tg w={0.42*k} $ master input, open while CK is low
XFM m RST mb VDD VSS rcount_nor2 wp={1.26*k} wn={0.42*k} $ master forward gate, mb = 0 on RST
XKM mb CK ckn m VDD VSS rcount_cinv $ master keeper, on while CK is high
XTS mb CK ckn S VDD VSS rcount_tg w={0.42*k} $ slave input, open while CK is high
XFS S RSTN SB VDD VSS rcount_nand2 wp={0.84*k} wn={0.84*k} $ slave forward gate, SB = 1 on RST
XKS SB ckn CK S VDD VSS rcount_cinv $ slave keeper, on while CK is low
CWCN ckn VSS 0.6f $ 6 um inside the flop
CWM m VSS 0.3f $ 3 um
CWMB mb VSS 0.5f $ 5 um
CWS S VSS 0.5f $ 5 um
.ends rcount_dff

* one counter bit: a flip-flop that toggles, D = S through an inverter (two more gate delays on the
* race path); its bit Q buffered to the logic; CKN = SB rises when the bit falls and clocks the next bit
.subckt rcount_bit CK RST RSTN Q CKN VDD VSS k=1
XF d CK RST RSTN s CKN VDD VSS rcount_dff k={k}
XD CKN d VDD VSS rcount_inv wp={0.84*k} wn={0.42*k} $ D = S, so S = ~D toggles
XQ CKN Q VDD VSS rcount_inv $ output buffer: 12 fF of wire and the logic's flop, settled long before the read
CWD d VSS 0.3f $ 3 um
CWSB CKN VSS 1f $ 10 um: the next bit's clock
CWQ Q VSS 10f $ 100 um of met2 to the logic's read flops
.ends rcount_bit

* ---- input and reset buffers ----
XCK CKR ckb VDD VSS rcount_inv $ the only load on CKR
XR1 RST rstb VDD VSS rcount_inv $ RST buffer: one small load on the PLL's RST net
XR2a rstb rsti VDD VSS rcount_inv $ drives the 13 master clear inputs, 3 in parallel
XR2b rstb rsti VDD VSS rcount_inv
XR2c rstb rsti VDD VSS rcount_inv
XR3a rsti rstn VDD VSS rcount_inv $ drives the 13 slave clear inputs, 3 in parallel
XR3b rsti rstn VDD VSS rcount_inv
XR3c rsti rstn VDD VSS rcount_inv

* ---- clock gate: GATE sampled at CKR's rise (en flop, on ck), passed on while CKR is low (latch on
* ck), so en2 changes only while ck is low and each of the two has half a CKR period; gck = ck & en2 ----
XCK2 ckb ck VDD VSS rcount_inv wp=2.52 wn=1.26 $ 3x: drives the clock gate, the en flop and the latch, about 13 fF
XCK3 ck ckf VDD VSS rcount_inv $ ck's complement for the latch
XGI GATE gateb VDD VSS rcount_inv wp=1.68 wn=0.84 $ the flop inverts: D = ~GATE gives en = GATE; 2x: a sharp edge into the en flop
XEN gateb ck rsti rstn en enb VDD VSS rcount_dff k=2 $ en flop: samples GATE at CKR's rise; RST closes the gate
XTL enb ckf ck l VDD VSS rcount_tg w=0.84 $ latch input, open while ck is low, shut as ck rises
XFL l rsti en2 VDD VSS rcount_nor2 wp=2.52 wn=0.84 $ en2 = ~l = en; 0 on RST
XKL en2 ck ckf l VDD VSS rcount_cinv $ latch keeper, on while ck is high
XGC ck en2 gckb VDD VSS rcount_nand2 wp=1.26 wn=1.26 $ gckb = ~(ck & en2)
XGD gckb gck VDD VSS rcount_inv wp=2.52 wn=1.26 $ 3x: drives bit 0's clock, about 8 fF

* ---- ripple counter: bit k is clocked by bit k-1's complement, so it toggles when bit k-1 falls ----
XB0 gck rsti rstn Q0 c1 VDD VSS rcount_bit k=2 $ 2.4 GHz at ss needs twice the drive
XB1 c1 rsti rstn Q1 c2 VDD VSS rcount_bit k=2
XB2 c2 rsti rstn Q2 c3 VDD VSS rcount_bit
XB3 c3 rsti rstn Q3 c4 VDD VSS rcount_bit
XB4 c4 rsti rstn Q4 c5 VDD VSS rcount_bit
XB5 c5 rsti rstn Q5 c6 VDD VSS rcount_bit
XB6 c6 rsti rstn Q6 c7 VDD VSS rcount_bit
XB7 c7 rsti rstn Q7 c8 VDD VSS rcount_bit
XB8 c8 rsti rstn Q8 c9 VDD VSS rcount_bit
XB9 c9 rsti rstn Q9 c10 VDD VSS rcount_bit
XB10 c10 rsti rstn Q10 c11 VDD VSS rcount_bit
XB11 c11 rsti rstn Q11 c12 VDD VSS rcount_bit

* ---- wire loads ----
CWCKR CKR VSS 1f $ 10 um from the ring's CKR line to the input inverter
CWCKB ckb VSS 0.5f $ 5 um
CWCK ck VSS 2f $ 20 um to the clock gate, the en flop and the latch
CWCKF ckf VSS 0.5f $ 5 um to the latch
CWGCB gckb VSS 0.5f $ 5 um
CWGCK gck VSS 1f $ 10 um to bit 0
CWGB gateb VSS 0.5f $ 5 um
CWEN en VSS 0.3f $ 3 um: unused beyond the flop
CWENB enb VSS 0.5f $ 5 um
CWL l VSS 0.3f $ 3 um
CWEN2 en2 VSS 0.5f $ 5 um
CWG GATE VSS 1f $ 10 um inside the cell (the logic's wire is its own)
CWR RST VSS 1f $ 10 um inside the cell
CWRB rstb VSS 1f $ 10 um
CWRI rsti VSS 12f $ 120 um along the twelve bits and the en flop
CWRN rstn VSS 12f $ 120 um
CWC12 c12 VSS 0.3f $ 3 um: the last bit's complement, unused
.ends rcount
