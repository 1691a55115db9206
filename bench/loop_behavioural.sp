dangearclock behavioural loop: ideal blocks with the plan's numbers, N = 16, D = 1, 50 MHz reference
.param vdd=1.8 fref=50e6 nfb=16 i1x=43.75u
.param f0=800e6 kv=200e6 v0=0.9
.options method=trap klu
.ic v(vctrl)=0.8 v(nz)=0.8 v(ph)=0

* VCTRL starts parked at 0.8 V (780 MHz, 2.5 % low), as the calibration switches leave it
* reference, 50 % duty, 50 ps edges
VREF ref 0 PULSE(0 {vdd} 5n 50p 50p {0.5/fref-50p} {1/fref})

* ideal VCO, 800 MHz at 0.9 V and 200 MHz/V (Kvco/N = 12.5 MHz/V): phase in cycles integrated on a 1 F capacitor; ring output and ideal divide-by-N
BPH 0 ph I = {f0} + {kv}*(v(vctrl)-{v0})
CPH ph 0 1
BCKR ckr 0 V = {vdd/2} + {vdd/2}*tanh(10*sin(2*pi*v(ph)))
BFB fb 0 V = {vdd/2} + {vdd/2}*tanh(10*sin(2*pi*v(ph)/{nfb}))

* tri-state PFD: two D flip-flops, AND reset with 150 ps delay (XSPICE delays all set)
AREF [ref fb] [dref dfb] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
AHI hi pullup
.model pullup d_pullup(load=1e-15)
AUP hi dref nset rst up upb dff
ADN hi dfb nset rst dn dnb dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
ALO nset pulldown
.model pulldown d_pulldown(load=1e-15)
ARST [up dn] rst and2
.model and2 d_and(rise_delay=150p fall_delay=20p input_load=1e-15)
AOUT [up dn] [upa dna] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* gear as the deck drives it in the transistor loop: 3x to 1.0 us, 2x to 2.0 us, then 1x
VGEAR gear 0 PWL(0 3 1.0u 3 1.001u 2 2.0u 2 2.001u 1)
* pump: I1x = 43.75 uA (code 35) times the gear
BCP 0 vctrl I = {i1x}*v(gear)*(v(upa)-v(dna))/{vdd}

* second-order passive filter of the plan; R follows the gear, 10 kOhm/sqrt(gear) (F11)
BRZ vctrl nz I = (v(vctrl)-v(nz))*sqrt(v(gear))/10k
C1 nz 0 53p
C2 vctrl 0 3.4p

.tran 20p 6u 0 20p
.control
set num_threads=1
run
write loop_behavioural.raw v(ref) v(fb) v(vctrl) v(gear) v(upa) v(dna)
meas tran vc_end AVG v(vctrl) FROM=5.5u TO=6u
meas tran vc_pp PP v(vctrl) FROM=5.5u TO=6u
print vc_end vc_pp
rusage time
.endc
.end
