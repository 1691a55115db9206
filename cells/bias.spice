.subckt bias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1; joints between adjacent resistor stripes 3 um (0.3 fF).

.subckt bias_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives header gates (~0.3 pF) in a few ns
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of P for a mid-rail threshold
.ends bias_inv

* ---- enable buffering ----
XI1 EN ENB VDD VSS bias_inv
XI2 ENB ENI VDD VSS bias_inv

* ---- tap ladder, taps 5/18, 9/18, 13/18 of VDD: 18 units of 139 Ohm, 2.5 kOhm so the worst tap (0.63 kOhm)
* settles the filter's 56 pF to 0.5 % in 0.3 us at ss; a 1.5 kOhm tap would take 0.40 us ----
XPL VDD ENB LT VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 Ohm on, taken out of the top unit
XL01 LT L1 VSS sky130_fd_pr__res_high_po w=22.92 l=5.63 $ short by the header's on-resistance
XL02 L1 L2 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53 $ unit, 139 Ohm
XL03 L2 L3 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL04 L3 L4 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL05 L4 VP_HI VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL06 VP_HI L6 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL07 L6 L7 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL08 L7 L8 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL09 L8 VP_MID VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL10 VP_MID L10 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL11 L10 L11 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL12 L11 L12 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL13 L12 VP_LO VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL14 VP_LO L14 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL15 L14 L15 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL16 L15 L16 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL17 L16 L17 VSS sky130_fd_pr__res_high_po w=22.92 l=8.53
XL18 L17 VSS VSS sky130_fd_pr__res_high_po w=22.92 l=8.53

* ---- reference divider: 20 units of the filter's R, VHALF = VDD/2 and VRG = 0.35 VDD ----
XPD VDD ENB DT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ header ~0.4 kOhm; matched by the footer below
XND DB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ footer ~0.4 kOhm so VHALF stays at VDD/2
XD01 DT D1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ the filter's R unit (10 kOhm), 9 uA divider
XD02 D1 D2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD03 D2 D3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD04 D3 D4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD05 D4 D5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD06 D5 D6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD07 D6 D7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD08 D7 D8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD09 D8 D9 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD10 D9 VHALF VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD11 VHALF D11 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD12 D11 D12 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD13 D12 VRG VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD14 VRG D14 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD15 D14 D15 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD16 D15 D16 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD17 D16 D17 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD18 D17 D18 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD19 D18 D19 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XD20 D19 DB VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XCH VHALF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: filters VHALF (100 kOhm source, 3 MHz)

* ---- ring reference: beta multiplier, MOS-only current-setting ----
XB1 G PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 mirror, long L for ro; ~5 uA
XB2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode side of the mirror
XB3 G G VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ M1, beta scaled x8.75 from the 0.57 uA probe to ~5 uA
XB4A PG G BS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ M2 = 4 x M1 (K = 4)
XB4B PG G BS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
XB4C PG G BS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
XB4D PG G BS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
XB5 BS VRG VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=2 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ triode "resistor", gate 0.35 VDD: Vth(T) offsets mobility(T)
* start-up: SU high while G is low pulls PG down; off once G passes ~0.4 V
XS1 SU G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense: sinks >> XS2 at the operating G (~0.6 V)
XS2 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, ~1 uA, off with EN low; l=20 falls in a bin whose ss model is fatal (Pclm < 0 at 125 C)
XS3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick: pulls PG low until the loop conducts
XS4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds SU low while disabled
XS5 PG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN low: mirror gate to VDD (off)
XS6 G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN low: G to VSS
XBOA IBN_RING PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.92 l=2 ad=2.0068 as=2.0068 pd=14.42 ps=14.42 $ 3.46 times the 5.8 uA branch: 20 uA out
XBOB IBN_RING PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.92 l=2 ad=2.0068 as=2.0068 pd=14.42 ps=14.42
XBOC IBN_RING PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.92 l=2 ad=2.0068 as=2.0068 pd=14.42 ps=14.42
XBOD IBN_RING PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.92 l=2 ad=2.0068 as=2.0068 pd=14.42 ps=14.42

* ---- pump reference: I = VHALF / R_b through a PMOS, OTA holds VS = VHALF ----
XT1 TL G VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ OTA tail, 1:1 of M1 (~5 uA)
XA1 AD VS TL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ (+) input (VS): lvt for tail headroom at ss
XA2 AO VHALF TL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ (-) input (VHALF)
XA3 AD AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XA4 AO AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, output
XMP VS AO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pass device, 10 uA at Vsd ~0.9 V like the output
XPO IBN_PUMP AO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy to the pump
XCC AO VS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF Miller: GBW ~ gm/Cc ~ 5 MHz
XRB1 VS B1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ R_b = 9 filter-R units = 90 kOhm
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB6 B5 B6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB7 B6 B7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB8 B7 B8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XRB9 B8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XAS AO ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN low: pass and output PMOS off

* ---- wire loads ----
CWIP IBN_PUMP VSS 20f $ 200 um to the pump
CWIR IBN_RING VSS 20f $ 200 um to the ring
CWLO VP_LO VSS 20f $ 200 um to the filter's switches
CWMI VP_MID VSS 20f $ 200 um
CWHI VP_HI VSS 20f $ 200 um
CWENB ENB VSS 8f $ 80 um to the headers and start-up
CWENI ENI VSS 8f $ 80 um to the footer and mirror gates
CWLT LT VSS 3f $ header to the ladder's top
CWDT DT VSS 2f $ header to the divider's top
CWDB DB VSS 2f $ footer to the divider's bottom
CWVH VHALF VSS 5f $ 50 um to the OTA
CWVR VRG VSS 5f $ 50 um to the triode device
CWG G VSS 4f $ 40 um, beta multiplier and OTA tail
CWPG PG VSS 4f $ 40 um, mirror gates
CWBS BS VSS 1f $ 10 um, local
CWSU SU VSS 1f $ 10 um
CWTL TL VSS 1f $ 10 um
CWAD AD VSS 1f $ 10 um
CWAO AO VSS 3f $ 30 um to the pass and output gates
CWVS VS VSS 2f $ 20 um to R_b
CJL1 L1 VSS 0.3f $ stripe joint
CJL2 L2 VSS 0.3f $ 3 um
CJL3 L3 VSS 0.3f $ 3 um
CJL4 L4 VSS 0.3f $ 3 um
CJL6 L6 VSS 0.3f $ 3 um
CJL7 L7 VSS 0.3f $ 3 um
CJL8 L8 VSS 0.3f $ 3 um
CJL10 L10 VSS 0.3f $ 3 um
CJL11 L11 VSS 0.3f $ 3 um
CJL12 L12 VSS 0.3f $ 3 um
CJL14 L14 VSS 0.3f $ 3 um
CJL15 L15 VSS 0.3f $ 3 um
CJL16 L16 VSS 0.3f $ 3 um
CJL17 L17 VSS 0.3f $ 3 um
CJD1 D1 VSS 0.3f $ 3 um
CJD2 D2 VSS 0.3f $ 3 um
CJD3 D3 VSS 0.3f $ 3 um
CJD4 D4 VSS 0.3f $ 3 um
CJD5 D5 VSS 0.3f $ 3 um
CJD6 D6 VSS 0.3f $ 3 um
CJD7 D7 VSS 0.3f $ 3 um
CJD8 D8 VSS 0.3f $ 3 um
CJD9 D9 VSS 0.3f $ 3 um
CJD11 D11 VSS 0.3f $ 3 um
CJD12 D12 VSS 0.3f $ 3 um
CJD14 D14 VSS 0.3f $ 3 um
CJD15 D15 VSS 0.3f $ 3 um
CJD16 D16 VSS 0.3f $ 3 um
CJD17 D17 VSS 0.3f $ 3 um
CJD18 D18 VSS 0.3f $ 3 um
CJD19 D19 VSS 0.3f $ 3 um
CJB1 B1 VSS 0.3f $ 3 um
CJB2 B2 VSS 0.3f $ 3 um
CJB3 B3 VSS 0.3f $ 3 um
CJB4 B4 VSS 0.3f $ 3 um
CJB5 B5 VSS 0.3f $ 3 um
CJB6 B6 VSS 0.3f $ 3 um
CJB7 B7 VSS 0.3f $ 3 um
CJB8 B8 VSS 0.3f $ 3 um
.ends bias
