.subckt obuf CKO CLK_ADC VDD VSS
* Junction areas, single finger: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
* Wire loads at 0.1 fF per um of met1.
XP1 a1 CKO VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stage 1: ~3 fF load on CKO (outdiv's output gate)
XN1 a1 CKO VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ stage 1 nfet: half the pfet, balanced edges
XP2 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ stage 2: taper ~3
XN2 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stage 2 nfet: half the pfet
XP3 a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stage 3: taper ~3; wider pfet evens the rise
XN3 a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stage 3 nfet: ~0.4 of the pfet, tuned for duty
XP4 CLK_ADC a3 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ last stage pfet, 3x nfet: 67 ps 10-90 % rise into 150 fF and its own drains at tt
XN4 CLK_ADC a3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ last stage nfet: 62 ps fall at tt
CWCK CLK_ADC VSS 5f $ 50 um of wide met2 to the ADC's clock pin
CWA1 a1 VSS 1f $ 10 um, local
CWA2 a2 VSS 2f $ 20 um to stage 3
CWA3 a3 VSS 4f $ 40 um along the last stage's fingers
.ends obuf
