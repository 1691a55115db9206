.subckt pll REF EN BFAST RST CAL PSEL0 PSEL1 BAND0 BAND1 BAND2 BAND3 N0 N1 N2 N3 N4 D0 D1 OE
+ GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_ADC LARGE SMALL LOCK
+ RGATE RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 VDD VSS
* the leaf blocks connected; the logic (rtl/pll_ctrl.sv) drives the codes, the loop bench drives them here
* bias: pump current tracks the filter's res_high_po; ring current does not
Xbias EN IBN_PUMP IBN_RING VP_LO VP_MID VP_HI VDD VSS bias
* matched rising-edge one-shots for the precharge PFD and the sequence detector (R1)
Xes REF FB REFP FBP VDD VSS edgeshape
* 1x leg: precharge PFD on the shaped pair
Xpre REFP FBP EN UP1 DN1 VDD VSS pfd_pre
CWUP1 UP1 VSS 10f $ wire, 100 um of met2 from pfd_pre to the pump (undrawn top level)
CWDN1 DN1 VSS 10f
CWREFP REFP VSS 2f $ wire, 20 um branch from edgeshape
CWFBP FBP VSS 2f
* 2x and 3x legs: tri-state PFD on the raw pair
Xtri REF FB RST GEAR0 UP DN VDD VSS pfd_tri $ held in reset in the 1x gear, where pfd_pre drives the pump
* state-sequence detector with its REF/2 toggle
Xsd REFP FBP RST LARGE SMALL LOCK VDD VSS seqdet
* three-leg current-steering pump, 6-bit trim
Xcp UP1 DN1 UP DN GEAR0 GEAR1 GEAR2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN_PUMP VCTRL VDD VSS pump
* second-order passive filter with calibration switches
Xlpf VCTRL CAL PSEL0 PSEL1 GEAR0 GEAR1 GEAR2 VP_LO VP_MID VP_HI VDD VSS lpf
* band-switched current-starved ring
Xring VCTRL BAND0 BAND1 BAND2 BAND3 EN BFAST IBN_RING CKR VDD VSS ring
* TSPC feedback divider, N = 8..16
Xfb CKR N0 N1 N2 N3 N4 RST FB VDD VSS fbdiv
* the ring's own cycles while RGATE is high, for the trim's counts (static, read by the logic on REF)
Xrc CKR RGATE RST RC0 RC1 RC2 RC3 RC4 RC5 RC6 RC7 RC8 RC9 RC10 RC11 VDD VSS rcount
* output divider (1, 2, 4, 8) with synchronised OE, and the buffer into the ADC's clock pin
Xod CKR D0 D1 OE CKO VDD VSS outdiv
Xob CKO CLK_ADC VDD VSS obuf
.ends pll
