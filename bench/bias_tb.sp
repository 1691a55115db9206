bias testbench: currents into diode loads, taps, tap impedance, power, off current, start-up

VDD VDD 0 {vdd}
VEN EN 0 PWL(0 0 1u 0 1.002u {vdd})
XB EN NPUMP NRING VP_LO VP_MID VP_HI VDD 0 bias
* consumers: diode-connected NMOS like the pump's and the ring's inputs; 100 Ohm meters (node
* voltages, so trap's ringing of voltage-source branch currents does not enter the figures)
RMP NPUMP IPD 100
XDP IPD IPD 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
RMR NRING IRD 100
XDR IRD IRD 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1
* one unit of the filter's R (10 kOhm of res_high_po) across 1 V: Icp*R tracking
VRU RU 0 1
XRU RU 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
* AC test currents for the taps' source impedance (one at a time)
ILO 0 VP_LO DC 0 AC 0
IMID 0 VP_MID DC 0 AC 0
IHI 0 VP_HI DC 0 AC 0
.options method=trap klu reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
* ---- EN low: everything off ----
alter VEN dc=0
op
let off_ua = -i(VDD)*1e6
let offp = abs(v(NPUMP)-v(IPD))/100*1e6
let offr = abs(v(NRING)-v(IRD))/100*1e6
echo "off_ua = $&off_ua"
echo "off_port_pump_ua = $&offp"
echo "off_port_ring_ua = $&offr"
* ---- EN high: operating point ----
alter VEN dc=$&vdd
op
let ibn_pump_ua = (v(NPUMP)-v(IPD))/100*1e6
let ibn_ring_ua = (v(NRING)-v(IRD))/100*1e6
let vp_lo_v = v(VP_LO)
let vp_mid_v = v(VP_MID)
let vp_hi_v = v(VP_HI)
let power_mw = -i(VDD)*v(VDD)*1e3
let vdiode_pump = v(IPD)
let vdiode_ring = v(IRD)
let frac_lo = v(VP_LO)/v(VDD)
let frac_mid = v(VP_MID)/v(VDD)
let frac_hi = v(VP_HI)/v(VDD)
echo "ibn_pump_ua = $&ibn_pump_ua"
echo "ibn_ring_ua = $&ibn_ring_ua"
* I_pump*R_unit against (VDD/2)/9, the bias's R_b being 9 units: VDD cancels against the taps (R6)
let r_unit = 1/(-i(VRU))
let track_err_pct = (ibn_pump_ua*1e-6*r_unit*9/(v(VDD)/2) - 1)*100
echo "r_unit_ohm = $&r_unit"
echo "pump_track_err_pct = $&track_err_pct"
echo "vp_lo_v = $&vp_lo_v"
echo "vp_mid_v = $&vp_mid_v"
echo "vp_hi_v = $&vp_hi_v"
echo "frac_lo = $&frac_lo"
echo "frac_mid = $&frac_mid"
echo "frac_hi = $&frac_hi"
echo "power_mw = $&power_mw"
echo "vdiode_pump_v = $&vdiode_pump"
echo "vdiode_ring_v = $&vdiode_ring"
* ---- tap source impedance at 10 kHz, one tap at a time ----
alter ILO acmag=1
ac lin 1 10k 10k
let z_lo = mag(v(VP_LO))
set zlo = "$&z_lo"
alter ILO acmag=0
alter IMID acmag=1
ac lin 1 10k 10k
let z_mid = mag(v(VP_MID))
set zmid = "$&z_mid"
alter IMID acmag=0
alter IHI acmag=1
ac lin 1 10k 10k
let z_hi = mag(v(VP_HI))
let z_lo = $zlo
let z_mid = $zmid
let tap_rout_ohm = z_lo
if z_mid > tap_rout_ohm
  let tap_rout_ohm = z_mid
end
if z_hi > tap_rout_ohm
  let tap_rout_ohm = z_hi
end
echo "tap_rout_lo_ohm = $&z_lo"
echo "tap_rout_mid_ohm = $&z_mid"
echo "tap_rout_hi_ohm = $&z_hi"
echo "tap_rout_ohm = $&tap_rout_ohm"
* ---- start-up: EN rises at 1 us; time until both currents stay within 1 % ----
alter VEN dc=0
tran 2n 8u
let cpump = (v(NPUMP)-v(IPD))/100
let cring = (v(NRING)-v(IRD))/100
meas tran ipf find cpump at=7.9u
meas tran irf find cring at=7.9u
let ep = abs(cpump/ipf - 1)
let er = abs(cring/irf - 1)
meas tran tsp when ep=0.01 cross=last
meas tran tsr when er=0.01 cross=last
if (tsp > 1u) & (tsr > 1u)
  let startup_us = (tsp - 1u)*1e6
  if tsr > tsp
    let startup_us = (tsr - 1u)*1e6
  end
  echo "startup_us = $&startup_us"
else
  echo "ERROR: startup_us not measured"
end
rusage time
.endc
.end
