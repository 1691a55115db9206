* obuf: tapered inverter chain from the output divider into the ADC's clock pin (150 fF).
* Four stages (non-inverting: CKO low gives CLK_ADC low, so the ADC clock starts and stops low
* with CKO). Taper ~3 per stage from a ~4 fF load on CKO to the last stage, which sets the
* 10-90 % edges: I_avg ~ 0.8 VDD (150 fF + ~50 fF own) / 60 ps ~ 5 mA, i.e. ~12 um of nfet and
* 3x that of pfet (at these widths the kit's pfet gives about a third of the nfet's current
* per um). The pfet/nfet ratio of each stage is set so the rise and fall delays through the chain
* match and the 800 MHz duty stays within 50 +- 1 %.
* Measured (obuf_tb, 800 MHz ideal 50 ps input, 150 fF): tt 62/57 ps rise/fall, 50.5 %,
* 0.73 mW; ss 74/74 ps, 50.2 %; ff 51/41 ps, 51.1 %.
* Ports: CKO -> CLK_ADC ; VDD VSS
.subckt obuf CKO CLK_ADC VDD VSS
XP1 a1 CKO VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 $ stage 1: ~3 fF load on CKO (outdiv's output gate)
XN1 a1 CKO VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 $ stage 1 nfet: half the pfet, balanced edges
XP2 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 $ stage 2: taper ~3
XN2 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 $ stage 2 nfet: half the pfet
XP3 a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 $ stage 3: taper ~3; wider pfet evens the rise
XN3 a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 $ stage 3 nfet: ~0.4 of the pfet, tuned for duty
XP4 CLK_ADC a3 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 $ last stage pfet, 3x nfet: ~60 ps 10-90 % rise into 150 fF at tt
XN4 CLK_ADC a3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 $ last stage nfet: ~57 ps 10-90 % fall into 150 fF at tt
* wire load estimate: CLK_ADC route from the buffer to the ADC's clock pin
CWCK CLK_ADC VSS 5f $ wire load estimate
.ends obuf
