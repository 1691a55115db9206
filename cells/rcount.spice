.subckt rcount CKR GATE RST Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 VDD VSS
* 12-bit ripple counter of CKR's rising edges while GATE is high; Q11..Q0 the count modulo 4096,
* settled a few ns after the gate closes. GATE is sampled at each rise of the gate's clock ck and
* gates the next rise (en flop, then a latch open while ck is low, then an AND), so the gated clock
* gck has no runt pulse.
* Clock stop: ck is CKR through the input gate, ckb = ~(CKR & run), and one inverter, with
* run = GATE | en | en2 (en the flop's output, en2 the latch's). With GATE low and the gate closed
* run is low, ckb stays high and ck low, and nothing in the cell switches with CKR: CKR only charges
* the input gate. In the loop RGATE is low nearly all the time. The en flop's master is open while
* ck is low, so it follows GATE while the clock is stopped.
* Start, GATE rising while CKR is low: ck's first rise is CKR's next rise, a whole edge, and the
* flop samples GATE on it as before.
* Start, GATE rising while CKR is high: run rises about 90 ps after GATE and ck at once, mid-phase.
* The master's node follows GATE 70 ps after it, through gateb and the master's input gate, and ck
* rises 100 ps or more after run, so the master closes on a settled GATE and en rises; the latch is
* shut while ck is high and passes en only after CKR falls, so gck's first rise is CKR's next whole
* rise (tt; three GATE edges at 2.4 GHz, 2026-12-26). Nearer CKR's fall the first ck pulse is short
* or absent (the ck inverter swallows a short dip of ckb): the flop then takes GATE at CKR's next
* rise, or its slave is left partly set with the master's input settled and resolves while CKR is
* low; en2 changes only while ck is low, so either way gck first rises on a whole CKR rise, the next
* or the one after. GATE rising at 84 phases 5 ps apart across a 2.4 GHz period read 6 or 7 edges
* with no runt of gck or en2 (a deck of such windows at tt and at ss, 2026-12-26).
* The split between 6 and 7 edges in the rcount bench's 46 windows moves with the forced edge:
* GATE rising -52 to +40 ps from a CKR rise reads 6 where the free-running flop read 7 at ss,
* +10 to +40 ps at tt, and +40 to +50 ps reads 7 where it read 6 at ff (signoff sim
* signoff/dangearclock.toml rcount at the three corners, 2026-12-26 18:45 to 18:55 UTC); every
* window reads 6 or 7.
* Stop: en2 falls after a CKR fall (the latch) and run with it, so ck stops low after gck's last
* whole pulse; a late run only adds a ck pulse that samples GATE low again, with en2 already low.
* RST clears en and en2: gck stops at once, and ck too while GATE is low.
* Load on CKR: the input gate's pfet 0.84 um and nfet 0.46 um at L = 0.15, with 10 um of wire:
* 2.2 fF with the gate closed and ckb still (charge over a rising half period at 1 GHz, rcount bench
* at tt, 2026-12-26 18:51 UTC; 2.6 fF with the input inverter, 0.84 and 0.42 um, that switched
* before); counting, with ckb switching as the inverter's output did, an estimated 2.7 fF. The
* ring's CKR load estimate grows by this.
* Every flop is static (transmission-gate master-slave with clocked keepers), so the count holds
* with the clock stopped; RST clears every bit and closes the gate at once.
* 380 devices (190 nfet, 190 pfet); about 530 um^2 drawn at the kit's standard-cell density
* (a bit of 26 devices at twice the drive near one sky130_fd_sc_hd dfrtp_4, 29 um^2).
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
* k scales the forward path: 2 for every bit and the en flop. The keepers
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
XCKP ckb CKR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the input inverter's pfet before
XCKN ckb CKR ckn1 VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ 0.46 um in series with 2.52 um: ck's high phase as with the inverter's 0.42 um alone, 150 ps at 40 % CKR duty, 2.4 GHz, ss; with 0.42 um it lost 18 ps and the en flop missed GATE's fall (the bench's 40 and 60 % windows alone, 2026-12-26)
XCKS ckn1 run VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ clock stop in series: 6x minimum, a small share of the stack's resistance
XCKH ckb run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ckb high while stopped: minimum
XR1 RST rstb VDD VSS rcount_inv $ RST buffer: one small load on the PLL's RST net
XR2a rstb rsti VDD VSS rcount_inv $ drives the 13 master clear inputs, 3 in parallel
XR2b rstb rsti VDD VSS rcount_inv
XR2c rstb rsti VDD VSS rcount_inv
XR3a rsti rstn VDD VSS rcount_inv $ drives the 13 slave clear inputs, 3 in parallel
XR3b rsti rstn VDD VSS rcount_inv
XR3c rsti rstn VDD VSS rcount_inv

* ---- clock stop: ckb = ~(CKR & run), run = ~(gateb & enb & l) = GATE | en | en2 ----
XRA run gateb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the start: 4x, run's rise into 3 um of gates and 5 um of wire within about 30 ps
XRB run enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold run high while counting: minimum, little load on the en flop and the latch
XRC run l VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD run l rn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the stop: inputs in the order they rise, the last (l) at run; minimum on the en flop's and the latch's nodes
XRE rn1 enb rn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRF rn2 gateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- clock gate: GATE sampled at ck's rise (en flop), passed on while ck is low (latch), so en2
* changes only while ck is low and each of the two has half a CKR period; gck = ck & en2 ----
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
XB2 c2 rsti rstn Q2 c3 VDD VSS rcount_bit k=2 $ bits 2 to 11 at 2x too: at 1x a carry into bit 9 reached Q9 2.52 ns after its gck edge at ss (255 ps a bit), later than the rcount bench reads a gating window, 2.0 ns after its last edge; 2.02 ns at 2x, 190 ps a bit (a 512-edge burst at 2.4 GHz, ss, 2026-12-26)
XB3 c3 rsti rstn Q3 c4 VDD VSS rcount_bit k=2
XB4 c4 rsti rstn Q4 c5 VDD VSS rcount_bit k=2
XB5 c5 rsti rstn Q5 c6 VDD VSS rcount_bit k=2
XB6 c6 rsti rstn Q6 c7 VDD VSS rcount_bit k=2
XB7 c7 rsti rstn Q7 c8 VDD VSS rcount_bit k=2
XB8 c8 rsti rstn Q8 c9 VDD VSS rcount_bit k=2
XB9 c9 rsti rstn Q9 c10 VDD VSS rcount_bit k=2
XB10 c10 rsti rstn Q10 c11 VDD VSS rcount_bit k=2
XB11 c11 rsti rstn Q11 c12 VDD VSS rcount_bit k=2

* ---- wire loads ----
CWCKR CKR VSS 1f $ 10 um from the ring's CKR line to the input gate
CWCKB ckb VSS 0.5f $ 5 um
CWRUN run VSS 0.5f $ 5 um to the input gate
CWCK ck VSS 2f $ 20 um to the clock gate, the en flop and the latch
CWCKF ckf VSS 0.5f $ 5 um to the latch
CWGCB gckb VSS 0.5f $ 5 um
CWGCK gck VSS 1f $ 10 um to bit 0
CWGB gateb VSS 0.8f $ 8 um to the en flop and the run gate
CWEN en VSS 0.3f $ 3 um: unused beyond the flop
CWENB enb VSS 0.8f $ 8 um to the latch and the run gate
CWL l VSS 0.5f $ 5 um: the latch and the run gate
CWEN2 en2 VSS 0.5f $ 5 um
CWG GATE VSS 1f $ 10 um inside the cell (the logic's wire is its own)
CWR RST VSS 1f $ 10 um inside the cell
CWRB rstb VSS 1f $ 10 um
CWRI rsti VSS 12f $ 120 um along the twelve bits and the en flop
CWRN rstn VSS 12f $ 120 um
CWC12 c12 VSS 0.3f $ 3 um: the last bit's complement, unused
.ends rcount
