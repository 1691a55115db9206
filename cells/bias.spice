* bias: dangearclock bias block (first cut)
* Ports: EN -> IBN_PUMP IBN_RING VP_LO VP_MID VP_HI, VDD VSS
*  IBN_PUMP : 10 uA (tt) sourced into the pump's diode NMOS; I = (VDD/2)/R_b, R_b = 9 units of the
*             filter's R (res_high_po w=1.41 l=42.2), so Icp*R tracks the filter (design-review R6).
*  IBN_RING : 20 uA (tt) sourced into the ring's diode NMOS; beta multiplier whose resistor is an
*             NMOS in triode with its gate at 0.35*VDD (a ratio of equal poly units: no absolute
*             res_high_po value sets this current, R2). Falling mobility with temperature is offset
*             by the falling threshold of the triode device: 20.3 uA tt, 22.7 ss, 22.2 ff (-0/+12 %).
*  VP_LO/MID/HI : passive res_high_po ladder, taps 5/18, 9/18, 13/18 of VDD, 2.5 kOhm total so the
*             worst tap is about 0.63 kOhm: the filter's 56 pF then settles to 0.5 % in < 0.3 us at ss.
*             This costs 1.42 mW (tt; 1.86 ff), above the plan's 0.4 mW: chosen, see doc (the 1.5 kOhm tap
*             of the plan cannot settle 56 pF to 0.5 % in 0.3 us: 4.7*1.5k*56p = 0.40 us).
*  EN low   : ladder, dividers, reference and both mirrors off; taps fall to VSS; no port current.
.subckt bias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD VSS

.subckt bias_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ drives header gates (~0.3 pF) in a few ns
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ half of P for a mid-rail threshold
.ends bias_inv

* ---- enable buffering ----
XI1 EN ENB VDD VSS bias_inv
XI2 ENB ENI VDD VSS bias_inv

* ---- tap ladder: 18 equal units (w=5.73 l=8.53, 4 parallel = 139 Ohm), header PMOS on top ----
XPL VDD ENB LT VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 $ 80 um: ~20 Ohm on, compensated in the top unit
XL01 LT L1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.63 m=4 $ top unit short by the header's on-resistance (~26 Ohm)
XL02 L1 L2 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit 139 Ohm: 18 units = 2.5 kOhm
XL03 L2 L3 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL04 L3 L4 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL05 L4 VP_HI VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit; 5 units above VP_HI
XL06 VP_HI L6 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL07 L6 L7 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL08 L7 L8 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL09 L8 VP_MID VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit; 9 units above VP_MID
XL10 VP_MID L10 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL11 L10 L11 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL12 L11 L12 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL13 L12 VP_LO VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit; 5 units below VP_LO
XL14 VP_LO L14 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL15 L14 L15 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL16 L15 L16 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL17 L16 L17 VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit
XL18 L17 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=8.53 m=4 $ unit

* ---- reference divider: 20 units of the filter's R (10 kOhm each), taps 0.5 and 0.35 of VDD ----
XPD VDD ENB DT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ header ~0.4 kOhm; matched by the footer below
XND DB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 $ footer ~0.4 kOhm so VHALF stays at VDD/2
XD01 DT D1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ filter-R unit (10 kOhm), 9 uA divider
XD02 D1 D2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD03 D2 D3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD04 D3 D4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD05 D4 D5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD06 D5 D6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD07 D6 D7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD08 D7 D8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD09 D8 D9 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD10 D9 VHALF VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit; 10 of 20 above VHALF
XD11 VHALF D11 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD12 D11 D12 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD13 D12 VRG VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit; VRG = 7/20 = 0.35 VDD
XD14 VRG D14 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD15 D14 D15 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD16 D15 D16 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD17 D16 D17 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD18 D17 D18 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD19 D18 D19 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XD20 D19 DB VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XCH VHALF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: filters VHALF (100 kOhm source, 3 MHz)

* ---- ring reference: beta multiplier, MOS-only current-setting ----
XB1 G PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ 1:1 mirror, long L for ro; ~5 uA
XB2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ diode side of the mirror
XB3 G G VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 $ M1, beta scaled x8.75 from the 0.57 uA probe to ~5 uA
XB4 PG G BS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 m=4 $ M2 = 4 x M1 (K = 4)
XB5 BS VRG VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=2 $ triode "resistor", gate 0.35 VDD: Vth(T) offsets mobility(T)
* start-up: SU high while G is low pulls PG down; off once G passes ~0.4 V
XS1 SU G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 $ sense: sinks >> XS2 at the operating G (~0.6 V)
XS2 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 $ weak pull-up, ~1 uA, off with EN low; l=20 falls in a bin whose ss model is fatal (Pclm < 0 at 125 C)
XS3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ kick: pulls PG low until the loop conducts
XS4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ holds SU low while disabled
XS5 PG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ EN low: mirror gate to VDD (off)
XS6 G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ EN low: G to VSS
XBO IBN_RING PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.92 l=2 m=4 $ x3.46 of the ~5.8 uA branch: 20 uA out

* ---- pump reference: I = VHALF / R_b through a PMOS, OTA holds VS = VHALF ----
XT1 TL G VSS VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 $ OTA tail, 1:1 of M1 (~5 uA)
XA1 AD VS TL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ (+) input (VS): lvt for tail headroom at ss
XA2 AO VHALF TL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 $ (-) input (VHALF)
XA3 AD AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ mirror load
XA4 AO AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 $ mirror load, output
XMP VS AO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ pass device, 10 uA at Vsd ~0.9 V like the output
XPO IBN_PUMP AO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 $ 1:1 copy to the pump
XCC AO VS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF Miller: GBW ~ gm/Cc ~ 5 MHz
XRB1 VS B1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ R_b = 9 filter-R units = 90 kOhm
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB6 B5 B6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB7 B6 B7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB8 B7 B8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XRB9 B8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ unit
XAS AO ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ EN low: pass and output PMOS off

* ---- wire loads on nets leaving the block ----
* wire load estimate
CW1 IBN_PUMP VSS 5f $ wire load estimate
* wire load estimate
CW2 IBN_RING VSS 5f $ wire load estimate
* wire load estimate
CW3 VP_LO VSS 5f $ wire load estimate
* wire load estimate
CW4 VP_MID VSS 5f $ wire load estimate
* wire load estimate
CW5 VP_HI VSS 5f $ wire load estimate
.ends bias
