* pump: three-leg current-steering charge pump of dangearclock, with its 6-bit current-trim DAC.
*
* Current path (per leg k = 1, 2, 3; leg k is k parallel copies of the 1x unit, so every leg sits at
* the same current density and the same node voltages as the 1x leg and its replica):
*   VDD -[gear switch]- source PMOS (gate PB) - node Pk -+- UP switch  -> VCTRL
*                                                        +- UP' switch -> DUM (held at VCTRL)
*   VSS -[gear switch]- sink NMOS (gate VNB)  - node Nk -+- DN switch  -> VCTRL
*                                                        +- DN' switch -> DUM
* The source and sink of an enabled leg flow all the time and are only steered, so Pk and Nk stay
* at the same voltage whether a pulse is on or off (no charge-sharing kick). A leg whose gear bit is
* low has both its gear switches open and its steering held to DUM: no current reaches VCTRL.
*
* DAC: IBN_PUMP (10 uA from the bias) feeds a diode of 8 units; 6 binary mirror bits of 1.25 uA units,
* switched by TRIM[5:0], sum code * 1.25 uA into the PMOS diode that sets PB (1:1 to the 1x leg).
* Replica: a 1x unit always switched into node X; op-amp AR drives VNB so that X = VCTRL, so the sinks
* match the sources at the present VCTRL down to the headroom limit (Miller cap CC across the sink).
* Buffer AB (unity gain) holds DUM at VCTRL; CDUM holds it during short pulses (AB drives only
* about +-10 uA: a DC or very long pulse lets DUM run to a rail; it recovers in about 100-200 ns).
* Switch drive: each switch pair has one pump_drv with two delay-matched complementary outputs.
* Both op-amps are single-stage complementary-input OTAs (pump_ota), for the 0.4..1.4 V range.
*
* Ports: UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0..TRIM5 IBN_PUMP -> VCTRL, VDD VSS.
.subckt pump UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD VSS

* ---- nested gates (names start with pump_, flattened by signoff) ----
.subckt pump_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ 2x nfet width: pfet mobility about half; drives switch gates of tens of fF
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ minimum-length nfet; rise and fall of similar speed with the 2 um pfet
.ends pump_inv

.subckt pump_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ parallel pull-up, as the inverter's pfet
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ parallel pull-up, as the inverter's pfet
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ 2-stack: twice the inverter's nfet
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ 2-stack: twice the inverter's nfet
.ends pump_nand2

.subckt pump_tg A Y VDD VSS
XMN A VDD Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ always-on pass gate: delay about one inverter, matching the true path
XMP A VSS Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pfet half of the pass gate, 2x for mobility
.ends pump_tg

* weak inverter: a cross-coupled pair of these ties the two paths' crossing together
.subckt pump_winv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ about 0.4x the driver: aligns the crossing, cannot hold the state
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum nfet
.ends pump_winv

* complementary switch drive from B (active low). B is re-shaped by an inverter (the NAND's edges
* are unequal), then split into two paths of equal delay: INV-INV-INV (L) and TG-INV-INV (H).
* Every switch gate is driven by an inverter whose input comes from an inverter: a TG driving the
* final inverter directly made that side's edges depend on the switch's gate load, i.e. on VCTRL.
* Weak cross-coupled pairs tie the crossings of A2/B1 and of L/H together, so both gates of a
* switch pair cross together on the pulse's start and on its end.
.subckt pump_drv B L H VDD VSS
XI0 B C VDD VSS pump_inv $ delay and drive stage
XA1 C A1 VDD VSS pump_inv $ delay and drive stage
XA2 A1 A2 VDD VSS pump_inv $ delay and drive stage
XIL A2 L VDD VSS pump_inv $ delay and drive stage
XTB C B0 VDD VSS pump_tg $ non-inverting stage of one inverter delay
XB1 B0 B1 VDD VSS pump_inv $ delay and drive stage
XIH B1 H VDD VSS pump_inv $ delay and drive stage
XKA A2 B1 VDD VSS pump_winv $ weak cross-coupled pair: aligns the crossing
XKB B1 A2 VDD VSS pump_winv $ weak cross-coupled pair: aligns the crossing
XKC L H VDD VSS pump_winv $ weak cross-coupled pair: aligns the crossing
XKD H L VDD VSS pump_winv $ weak cross-coupled pair: aligns the crossing
.ends pump_drv

* single-stage OTA with complementary input pairs; both pairs' differential currents are summed into
* OUT by 1:1 mirrors, so the gain holds from 0.4 to 1.4 V of common mode (N pair high, P pair low).
* TN/TP: tail nodes, fed by tail sources outside (their size sets the OTA's current).
.subckt pump_ota INP INN OUT TN TP VDD VSS
XN1 A1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 $ lvt N pair: works down to about 0.6 V common mode; 32 um2: DUM's offset sets the edge charge split
XN2 A2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 $ matched to XN1
XPA1 A1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ lvt diode load: keeps A1 near VDD-0.7 so the N pair stays saturated at 1.4 V input; L=3: low CLM, small systematic offset at the output's extremes
XPA2 A2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ matched to XPA1
XPO1 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ sources I(XN1) into OUT
XPC2 C2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ copies I(XN2) down to the NMOS mirror
XNC2 C2 C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ diode of the cross mirror
XNO2 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ sinks I(XN2) from OUT
XP1 B1 INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 $ lvt P pair: works up to about 0.9 V common mode; 48 um2 for offset
XP2 B2 INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 $ matched to XP1
XNB1 B1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ lvt diode load: B1 low keeps the P pair saturated at 0.4 V input; L=3 as the PMOS mirrors
XNB2 B2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ matched to XNB1
XNO1 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ sinks I(XP1) from OUT
XNC1 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 $ copies I(XP2) up to the PMOS mirror
XPD2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ diode of the cross mirror
XPO2 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 $ sources I(XP2) into OUT
.ends pump_ota

* ---- bias of the op-amps: 1.25 uA units mirrored from IBN_PUMP ----
XMB0 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 $ input diode, 8 units of 1.25 uA; L=4 for DAC matching
XMBP VBP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 $ 2.5 uA into the PMOS bias diode
XMBPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 $ PMOS bias diode for the P tails (2.5 uA)
XTNR TNR IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 $ AR N tail 2.5 uA: low gm sets AR's bandwidth with CC
XTPR TPR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 $ AR P tail 2.5 uA
XTNB TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 $ AB N tail 10 uA: output drive of the DUM buffer
XTPB TPB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 $ AB P tail 10 uA

* ---- trim DAC: code * 1.25 uA into the PMOS diode at PB ----
XMD0 D0 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=1 $ bit 0: 1 unit, 1.25 uA
XMD1 D1 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 $ bit 1: 2 units
XMD2 D2 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 $ bit 2: 4 units
XMD3 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=8 $ bit 3: 8 units
XMD4 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=16 $ bit 4: 16 units
XMD5 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=32 $ bit 5: 32 units
XSD0 PB TRIM0 D0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ bit switch, scaled with the bit's current
XSD1 PB TRIM1 D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 $ bit switch
XSD2 PB TRIM2 D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 $ bit switch
XSD3 PB TRIM3 D3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 $ bit switch
XSD4 PB TRIM4 D4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 $ bit switch
XSD5 PB TRIM5 D5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=32 $ bit switch
XPDG SPD VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ always-on copy of the legs' gear switch, for an exact 1:1 mirror
XPD PB PB SPD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 $ DAC diode, same as a leg unit: lvt keeps PB near 1 V so the DAC mirrors stay saturated

* ---- replica 1x unit and its feedback op-amp AR ----
XRPG SPR VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ always-on gear switch, as in the legs
XRPS PR PB SPR VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 $ replica source, as the 1x source
XRPW X VSS PR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ always-on UP switch, as in the legs
XRNW X VDD NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ always-on DN switch, as in the legs
XRNS NR VNB SNR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 $ replica sink, as the 1x sink
XRNG SNR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ always-on gear switch, as in the legs
XAR X VCTRL VNB TNR TPR VDD VSS pump_ota $ replica op-amp: drives VNB so that X = VCTRL
XCC X VNB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Miller cap across the replica sink (AR + sink = two-stage loop): a 0.1 V VCTRL step settles in about 200-300 ns, no overshoot

* ---- buffer AB: DUM follows VCTRL ----
XAB VCTRL DUM DUM TNB TPB VDD VSS pump_ota $ unity-gain buffer: DUM follows VCTRL
XCDUM DUM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF: DUM moves about 5 mV in a 200 ps pulse of the 1x leg

* ---- gear decode ----
XIG0 GEAR0 G0B VDD VSS pump_inv $ gear bit inverted for the PMOS gear switch
XIG1 GEAR1 G1B VDD VSS pump_inv $ gear bit inverted for the PMOS gear switch
XIG2 GEAR2 G2B VDD VSS pump_inv $ gear bit inverted for the PMOS gear switch

* ---- steering drivers: NAND with the gear bit, then pump_drv (L active low, H active high);
* the 2x and 3x legs have 2 and 3 drivers in parallel for their 2x and 3x switch loads ----
XNU1 UP1 GEAR0 U1B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDU1 U1B U1L U1H VDD VSS pump_drv $ complementary drive of this switch pair
XND1 DN1 GEAR0 D1B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDD1 D1B D1L D1H VDD VSS pump_drv $ complementary drive of this switch pair
XNU2 UP GEAR1 U2B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDU2a U2B U2L U2H VDD VSS pump_drv $ complementary drive of this switch pair
XDU2b U2B U2L U2H VDD VSS pump_drv $ complementary drive of this switch pair
XND2 DN GEAR1 D2B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDD2a D2B D2L D2H VDD VSS pump_drv $ complementary drive of this switch pair
XDD2b D2B D2L D2H VDD VSS pump_drv $ complementary drive of this switch pair
XNU3 UP GEAR2 U3B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDU3a U3B U3L U3H VDD VSS pump_drv $ complementary drive of this switch pair
XDU3b U3B U3L U3H VDD VSS pump_drv $ complementary drive of this switch pair
XDU3c U3B U3L U3H VDD VSS pump_drv $ complementary drive of this switch pair
XND3 DN GEAR2 D3B VDD VSS pump_nand2 $ pulse AND gear enable (active low out)
XDD3a D3B D3L D3H VDD VSS pump_drv $ complementary drive of this switch pair
XDD3b D3B D3L D3H VDD VSS pump_drv $ complementary drive of this switch pair
XDD3c D3B D3L D3H VDD VSS pump_drv $ complementary drive of this switch pair

* ---- leg 1x (GEAR0; UP1/DN1) ----
XG1P S1P G0B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 $ gear switch: about 20 mV drop at 44 uA; a wider one bought little headroom and cost edge matching
XS1P P1 PB S1P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 $ source: L=4 and 240 um2 for about 0.25 % current mismatch; Vov about 0.2 V for headroom at VCTRL 1.4 V
XU1 VCTRL U1L P1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ UP switch: lvt and wide for a small drop at VCTRL 1.4 V
XU1D DUM U1H P1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 $ idle path to DUM, as XU1
XD1 VCTRL D1H N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ DN switch: about 10 mV drop at VCTRL 0.4 V
XD1D DUM D1L N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 $ idle path to DUM, as XD1
XS1N N1 VNB S1N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 $ sink: 160 um2 for 0.25 % mismatch; Vov about 0.2 V
XG1N S1N GEAR0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 $ gear switch: under 10 mV drop at 44 uA

* ---- leg 2x (GEAR1; UP/DN): two 1x units ----
XG2P S2P G1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=2 $ 2 units of the 1x gear switch
XS2P P2 PB S2P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 m=2 $ 2 units of the 1x source
XU2 VCTRL U2L P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 $ 2 units
XU2D DUM U2H P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 $ 2 units
XD2 VCTRL D2H N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 $ 2 units
XD2D DUM D2L N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 $ 2 units
XS2N N2 VNB S2N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 m=2 $ 2 units of the 1x sink
XG2N S2N GEAR1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 $ 2 units

* ---- leg 3x (GEAR2; UP/DN): three 1x units ----
XG3P S3P G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=3 $ 3 units of the 1x gear switch
XS3P P3 PB S3P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 m=3 $ 3 units of the 1x source
XU3 VCTRL U3L P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=3 $ 3 units
XU3D DUM U3H P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=3 $ 3 units
XD3 VCTRL D3H N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 $ 3 units
XD3D DUM D3L N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 $ 3 units
XS3N N3 VNB S3N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 m=3 $ 3 units of the 1x sink
XG3N S3N GEAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 $ 3 units

* ---- wire loads ----
CWV VCTRL VSS 5f $ wire load estimate: VCTRL to the filter
CWI IBN_PUMP VSS 3f $ wire load estimate: IBN_PUMP from the bias
CWU UP1 VSS 2f $ wire load estimate
CWD DN1 VSS 2f $ wire load estimate
CWU2 UP VSS 2f $ wire load estimate
CWD2 DN VSS 2f $ wire load estimate
.ends pump
