.subckt pump UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD VSS
* Junctions: single finger, ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wiring: from the layout's extraction (layout/pump.py); the schematic carries none.

* NESTED GATES (flattened by signoff)
.subckt pump_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet: the gear bit's inverter, static
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_inv

.subckt pump_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/3: drives the 3/1.5 first stage; its 6 um input is the 10 fF that pfd_pre's bench loads UP1 with
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2-stack
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pump_nand2

.subckt pump_winv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84/0.42, under a third of the smallest stage (3/1.5): aligns the two crossings of a pair, cannot hold a state
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pump_winv

* Complementary switch drive from B (active low): inverter, then INV-INV-INV (L) against TG-INV-INV (H),
* every switch gate from an inverter fed by an inverter, so its edges do not depend on VCTRL;
* weak cross-coupled pairs make both gates of a switch pair cross together. Each stage up to three
* times the last into its drawn load, so every switch gate swings rail to rail within 250 ps at ss
* (pfd_pre's shortest pulse there is 305 ps): a 2/1 um chain swallowed UP pulses under 250 ps on the
* drawn pump, and a 2/1 front shortened the shortest DN pulses (doc/failures.md).
* pump_drvu drives the UP switches (an lvt pfet 8/0.35 each), pump_drvd the DN switches (an nfet 4/0.15):
* the UP gate load is about 3.5 times the DN one; both drivers start with 3/1.5 stages, and the UP
* output stage is twice the DN one (12/6 against 6/3).
.subckt pump_drvu B L H VDD VSS
XPI0 C B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/1.5: its B is the NAND output, its C also carries B0 through the TG
XNI0 C B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA1 A1 C VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA1 A1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/3 into the 12/6 output stage and about 9 fF of wire
XNA2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPIL L A2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12/6: an 8/0.35 lvt switch gate, a 2/0.15 nfet gate and about 24 fF of wire, about 60 fF
XNIL L A2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNTB C VDD B0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pass gate sized with I0, so B0 follows C within one inverter delay
XPTB C VSS B0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB1 B1 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB1 B1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPIH H B1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNIH H B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKA A2 B1 VDD VSS pump_winv
XKB B1 A2 VDD VSS pump_winv
XKC L H VDD VSS pump_winv
XKD H L VDD VSS pump_winv
.ends pump_drvu

.subckt pump_drvd B L H VDD VSS
XPI0 C B VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/1.5 as in pump_drvu: at 2/1 on their drawn wiring the first stages were slow enough that a pulse's two edges met in the chain, and the shortest DN pulses came out 15 ps shorter than the rest
XNI0 C B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA1 A1 C VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA1 A1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA2 A2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/2 into the 6/3 output stage and about 11 fF of drawn wire
XNA2 A2 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIL L A2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/3: a 4/0.15 nfet switch gate and 9.5 to 10.6 fF of drawn wire (D1L, D1H)
XNIL L A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNTB C VDD B0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPTB C VSS B0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB1 B1 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB1 B1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIH H B1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNIH H B1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKA A2 B1 VDD VSS pump_winv
XKB B1 A2 VDD VSS pump_winv
XKC L H VDD VSS pump_winv
XKD H L VDD VSS pump_winv
.ends pump_drvd

* Single-stage OTA with complementary input pairs, both summed into OUT by 1:1 mirrors, so its gain
* holds over 0.4 to 1.4 V of common mode; TN and TP are its tail nodes, fed from outside.
.subckt pump_ota INP INN OUT TN TP VDD VSS
XN1 A1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt N pair, 32 um2 for a low offset; works down to about 0.6 V
XN2 A2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA1 A1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt diode keeps A1 near VDD - 0.7 V, N pair saturated at 1.4 V; L = 3 for low offset
XPA2 A2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO1 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPC2 C2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC2 C2 C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1 B1 INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt P pair, 48 um2; works up to about 0.9 V
XP2 B2 INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB1 B1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt diode keeps the P pair saturated at 0.4 V
XNB2 B2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO1 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC1 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO2 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pump_ota

* The idle node's buffer: pump_ota with each output device repeated four times, so its output mirrors
* are 1:4 and a pair's whole tail gives 40 uA into DUM's 10.6 pF (3.8 V/us, where pump_ota's 1:1 gave
* 0.9). Alone with ideal 10 uA tails into 10.9 pF, its unity-gain loop crosses at 6.1 to 9.2 MHz with
* 54 to 65 degrees of phase margin (ss, tt and ff corners, 0.4 to 1.4 V; pump_ota 2.3 MHz, 84 degrees).
.subckt pump_otab INP INN OUT TN TP VDD VSS
XN1 A1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pairs and diodes as in pump_ota, so its offset: systematic +2.5 to -4.2 mV over 0.4 to 1.4 V at tt, random 2.1 mV sigma (30 samples; pump_ota 2.2)
XN2 A2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA1 A1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPA2 A2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO1_0 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:4 as four copies of the diode: a single 24/3 gave 6 mV more offset, its current not four times the 6/3's
XPO1_1 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO1_2 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO1_3 OUT A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPC2 C2 A2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 into the N mirror: the ratio is taken once, at the output
XNC2 C2 C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2_0 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:4, four copies of NC2
XNO2_1 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2_2 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2_3 OUT C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1 B1 INP TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2 B2 INN TP VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB1 B1 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB2 B2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO1_0 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:4, four copies of NB1
XNO1_1 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO1_2 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO1_3 OUT B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNC1 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPD2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO2_0 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:4, four copies of PD2
XPO2_1 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO2_2 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPO2_3 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pump_otab

* BIAS: 1.25 uA units mirrored from IBN_PUMP (10 uA from the bias cell)
XMB0_0 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode of 8 units; L = 4 for DAC matching
XMB0_1 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_2 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_3 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_4 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_5 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_6 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0_7 IBN_PUMP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP_0 VBP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA into the PMOS bias diode
XMBP_1 VBP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNR_0 TNR IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ AR tails 2.5 uA: with CC they set the sink loop's bandwidth
XTNR_1 TNR IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPR_0 TPR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNP_0 TNP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ AP tails 2.5 uA: with CCP they set the source loop's bandwidth
XTNP_1 TNP IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPP_0 TPP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTNB_0 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ AB tails 10 uA: the idle node buffer's drive
XTNB_1 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_2 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_3 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_4 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_5 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_6 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTNB_7 TNB IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTPB_0 TPB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPB_1 TPB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPB_2 TPB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPB_3 TPB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM DAC: code * 1.25 uA drawn from RP, the source loop's replica node
XMD0_0 D0 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0: 1 unit
XMD1_0 D1 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1: 2 units
XMD1_1 D1 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2_0 D2 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2: 4 units
XMD2_1 D2 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2_2 D2 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2_3 D2 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_0 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3: 8 units
XMD3_1 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_2 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_3 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_4 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_5 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_6 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3_7 D3 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_0 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4: 16 units
XMD4_1 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_2 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_3 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_4 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_5 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_6 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_7 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_8 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_9 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_10 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_11 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_12 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_13 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_14 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4_15 D4 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_0 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5: 32 units
XMD5_1 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_2 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_3 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_4 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_5 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_6 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_7 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_8 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_9 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_10 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_11 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_12 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_13 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_14 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_15 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_16 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_17 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_18 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_19 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_20 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_21 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_22 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_23 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_24 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_25 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_26 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_27 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_28 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_29 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_30 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5_31 D5 IBN_PUMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD0 RP TRIM0 D0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit switch, width with the bit's current
XSD1 RP TRIM1 D1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD2 RP TRIM2 D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD3 RP TRIM3 D3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD4 RP TRIM4 D4 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD5 RP TRIM5 D5 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* SOURCE LOOP: AP sets PB so that a replica 1x source, its drain held at VCTRL, gives the DAC's current;
* every leg's source then gives k times it at any VCTRL, also where the source leaves saturation (F5).
XAPG SAP VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ always-on gear switch, as in the legs
XAPS PAP PB SAP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ replica source, as the 1x source
XAPW RP VSS PAP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ always-on UP switch, as in the legs
XAPWN RP VDD PAP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAP RP VCTRL PB TNP TPP VDD VSS pump_ota
XCCP RP PB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller cap across the replica source: AP + source are a two-stage loop

* SINK LOOP: AR sets VNB so that a replica 1x sink takes a replica 1x source's current at VCTRL
XRPG SPR VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRPS PR PB SPR VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRPW RN VSS PR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPWN RN VDD PR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNW RN VDD NR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on DN switch, as in the legs
XRNS NR VNB SNR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica sink, as the 1x sink
XRNG SNR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XAR RN VCTRL VNB TNR TPR VDD VSS pump_ota
XCC RN VNB sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Miller cap across the replica sink: a 0.1 V VCTRL step settles in 200 to 300 ns

* IDLE NODE: DUM follows VCTRL, so a leg's source and sink see the same voltage steered or idle
XAB VCTRL DUM DUM TNB TPB VDD VSS pump_otab $ 1:4 mirrors: on the extraction at tt DUM lags a 1 V/us VCTRL rise by up to 33 mV and a 2 V/us fall by 66 mV (81 and 193 with pump_ota)
XCDUM DUM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ with XCDUMB 10.6 pF: DUM droops 4 mV/ns while a 1x pulse takes its source or sink away
XCDUMB DUM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=110 $ the AB pair's input charge follows DUM's droop into VCTRL: 1.8 pF alone cost the pulsed charge 5 % of I (doc/failures.md)

* GEAR AND STEERING DRIVE: pulse AND gear bit, then one driver pair per unit of the leg
XIG0 GEAR0 G0B VDD VSS pump_inv $ gear bit inverted for the PMOS gear switches
XIG1 GEAR1 G1B VDD VSS pump_inv
XIG2 GEAR2 G2B VDD VSS pump_inv
XNU1 UP1 GEAR0 U1B VDD VSS pump_nand2
XDU1a U1B U1L U1H VDD VSS pump_drvu
XND1 DN1 GEAR0 D1B VDD VSS pump_nand2
XDD1a D1B D1L D1H VDD VSS pump_drvd
XNU2 UP GEAR1 U2B VDD VSS pump_nand2
XDU2a U2B U2L U2H VDD VSS pump_drvu
XDU2b U2B U2L U2H VDD VSS pump_drvu
XND2 DN GEAR1 D2B VDD VSS pump_nand2
XDD2a D2B D2L D2H VDD VSS pump_drvd
XDD2b D2B D2L D2H VDD VSS pump_drvd
XNU3 UP GEAR2 U3B VDD VSS pump_nand2
XDU3a U3B U3L U3H VDD VSS pump_drvu
XDU3b U3B U3L U3H VDD VSS pump_drvu
XDU3c U3B U3L U3H VDD VSS pump_drvu
XND3 DN GEAR2 D3B VDD VSS pump_nand2
XDD3a D3B D3L D3H VDD VSS pump_drvd
XDD3b D3B D3L D3H VDD VSS pump_drvd
XDD3c D3B D3L D3H VDD VSS pump_drvd

* LEG 1x (GEAR0): 1 unit
XG1Pa S1P G0B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gear switch: about 20 mV at 44 uA; a wider one bought little and cost edge matching
XS1Pa P1 PB S1P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ source: 240 um2 for 0.25 % mismatch; L = 4 keeps its drain junction small (a W = 120, L = 2 source doubled the pulse charge error)
XU1a VCTRL U1L P1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ UP switch, lvt: a small drop at VCTRL 1.4 V
XU1Da DUM U1H P1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ idle path to DUM, as the UP switch
XU1Na VCTRL U1H P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet half of the UP switch: the pfet alone leaves P1 0.25 V above a 0.5 V VCTRL at ss
XU1DNa DUM U1L P1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1a VCTRL D1H N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ DN switch: about 10 mV at VCTRL 0.4 V
XD1Da DUM D1L N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ idle path to DUM, as the DN switch
XS1Na N1 VNB S1N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sink: 160 um2 for 0.25 % mismatch
XG1Na S1N GEAR0 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gear switch: under 10 mV at 44 uA
* LEG 2x (GEAR1): 2 units
XG2Pa S2P G1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2Pa P2 PB S2P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XU2a VCTRL U2L P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2Da DUM U2H P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2Na VCTRL U2H P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2DNa DUM U2L P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2a VCTRL D2H N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2Da DUM D2L N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2Na N2 VNB S2N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XG2Na S2N GEAR1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG2Pb S2P G1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2Pb P2 PB S2P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XU2b VCTRL U2L P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2Db DUM U2H P2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2Nb VCTRL U2H P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2DNb DUM U2L P2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2b VCTRL D2H N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2Db DUM D2L N2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2Nb N2 VNB S2N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XG2Nb S2N GEAR1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* LEG 3x (GEAR2): 3 units
XG3Pa S3P G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3Pa P3 PB S3P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XU3a VCTRL U3L P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Da DUM U3H P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Na VCTRL U3H P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3DNa DUM U3L P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3a VCTRL D3H N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3Da DUM D3L N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3Na N3 VNB S3N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XG3Na S3N GEAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3Pb S3P G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3Pb P3 PB S3P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XU3b VCTRL U3L P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Db DUM U3H P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Nb VCTRL U3H P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3DNb DUM U3L P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3b VCTRL D3H N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3Db DUM D3L N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3Nb N3 VNB S3N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XG3Nb S3N GEAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XG3Pc S3P G2B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3Pc P3 PB S3P VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XU3c VCTRL U3L P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Dc DUM U3H P3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3Nc VCTRL U3H P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3DNc DUM U3L P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3c VCTRL D3H N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3Dc DUM D3L N3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3Nc N3 VNB S3N VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XG3Nc S3N GEAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* WIRE LOADS
.ends pump
