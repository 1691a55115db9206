# Design failures

Each design failure met on the way: symptom, cause, fix. Newest last.

## Behavioural loop ran away to 5 V (bench/loop_behavioural.sp)
- Symptom: VCTRL climbed past the supply; FB edges came in bursts, then stopped.
- Cause: the ideal VCO's phase node is a 1 F capacitor fed by a current source; the operating point
  took the capacitor as open and put the phase node at about 8e20 V, so sin() of it was noise.
- Fix: `.ic v(ph)=0` with the filter's initial conditions; the loop then locks in about 3.2 µs
  from 780 MHz (2.5 % low) with the gear 3x → 2x → 1x.

## Bias: resistor-free self-cascode reference had no defined current (cells/bias.spice)
- Symptom: the ring's bias current came out at 0.5 nA or 20 to 30 µA with small W/L changes.
- Cause: in weak and strong inversion alike, the degenerated pair and the triode device set the same
  condition, so the current was poorly determined.
- Fix: a beta multiplier whose "resistor" is an NMOS in triode with its gate at a VDD fraction.

## Bias: triode-MOS beta multiplier spread -30/+51 % over corners
- Symptom: IBN_RING moved -30/+51 % across tt, ss and ff with the triode gate at VDD.
- Cause: the current goes as mobility, which dominates over temperature.
- Fix: the triode gate at 0.35·VDD, so the falling threshold offsets the falling mobility: -0/+12 %.

## Bias bench: startup and currents misread
- Symptom: startup_us read the end of the run; transient currents differed from the operating point by 5 to 10 %.
- Cause: voltage-source branch currents ring under trap, and a 100 Ω meter's 2 mV drop sat below the
  default relative tolerance.
- Fix: resistor meters read from node voltages, reltol=1e-5 vntol=1e-8 in the bias bench.

## Bias bench: vector name clash
- Symptom: garbled figures. Cause: `let ip = ...` shadowed the node vector of node IP.
- Fix: renamed the nodes and vectors.

## Bias: ladder taps 1.4 % low
- Symptom: taps 1.4 % under their VDD fractions. Cause: the header's on-resistance compensation
  was worked out per resistor without the m=4. Fix: top unit shortened to l=5.63; taps within 0.05 %.

## Ring: bands 2 to 7 read like band 1 (cells/ring.spice)
- Symptom: some bands gave band 1's frequency at some control voltages.
- Cause: the 3-bit decoder nets t1..t7 had the same names as the thermometer nets T1..T7; SPICE
  ignores case, so two gate outputs were shorted and fought (T2 at 0.47 V).
- Fix: decoder nets renamed h1..h7, with a comment saying why.

## Ring: 9 %/V tuning at 2.4 GHz
- Symptom: far too fast, far too little tuning.
- Cause: starve devices of W 80 with a big drain-node reservoir made the ring limited by its
  inverters, not by the starve current.
- Fix: smaller starve width per current, 30 fF fixed MIM per stage, no fixed current added.

## Ring: V-to-I curved at low VCTRL; pre-bias sink out of saturation
- Symptom: tuning curve bent below 0.7 V at ff. Cause: the lvt NMOS needs Vgs ≈ 0.48 V at ff, -40 °C,
  leaving its source at 0.08 V with VCTRL at 0.55 V.
- Fix: a PMOS follower lifts VCTRL by its |Vgs| before the NMOS V-to-I; linear within ±3 %.

## Ring: V-to-I flattened above about 1.1 V
- Cause: its drain sat on a small PMOS diode (|Vgs| ≈ 0.8 V), pushing the device into triode.
- Fix: a separate wide lvt diode (W 20, L 0.5) with 1:1 copies to the starve diodes.

## Ring: standard PMOS too weak at 1.71 V
- Cause: pfet_01v8 needs |Vgs| ≈ 1.07 V at 1 µA/µm. Fix: lvt PMOS throughout the ring (L ≥ 0.35).

## Ring bench: "measure out of interval" on a slow ring
- Cause: the first run's window was sized from too fast a frequency guess.
- Fix: the first window covers a ring five times slower than the guess; later runs size theirs
  from the last period measured.

## PFD bench took 16 minutes (bench/pfd_tb.sp)
- Symptom: one corner of the PFD bench ran 16 minutes.
- Cause: one instance per phase error (38 instances, about 3000 MOSFETs) and tstep 1 ps, which caps ngspice's step.
- Fix: one instance per detector stepping the error once per cycle, tstep 20 ps, trtol=1: 20 s, ps accuracy kept.

## PFD pulses too long (cells/pfd_pre.spice, cells/pfd_tri.spice)
- Symptom: pfd_pre 265 ps, pfd_tri 298 ps at tt, 335 ps at ss (limit 300 ps).
- Cause: two-inverter delay chains on top of loops of 5 to 7 gates; ss is about 1.7 times ff.
- Fix: chains removed; the reset path's own gates set the pulse, one gate trimmed per detector.

## pfd_pre slope error 17 to 20 %
- Cause: the reset came from the dynamic nodes through an OAI gate; its rising output kicked the
  later, still-falling node through gate-drain capacitance, shortening the later pulse by 8 to 10 ps.
- Fix: reset taken from the stiff outputs.

## PFD offsets of 1.2 ps (pfd_pre) and 0.5 ps (pfd_tri)
- Cause: a one-order series stack gives its top and bottom inputs different delays.
- Fix: mirrored pairs of stacks.

## pfd_pre slope error 4 to 10 % at minimum pulses under 140 ps
- Cause: the later output did not reach the rail before the reset; the heavy reset node kicked the outputs.
- Fix: a light reset node with a skewed two-inverter buffer and a strong output pull-up.

## outdiv divided periods wobbled (cells/outdiv.spice)
- Symptom: at ÷2 and ÷4 the CKO periods repeated a ±13 ps pattern every 8 cycles; shortest pulse 48.7 %.
- Cause: unused upper counter bits kept toggling, so the delay depended on their state.
- Fix: bits above the selected one held at 0, so all activity repeats with CKO's period (49.3 %).

## obuf rise too slow (cells/obuf.spice)
- Symptom: 119 ps 10-90 % rise at tt. Cause: pfet sized at twice the nfet, where the kit's pfet
  gives about a third of the nfet's current per µm at these widths.
- Fix: last stage pfet 36 / nfet 12 µm, stage 3 pfet 12 µm: 62 ps.

## fbdiv runt after reset (cells/fbdiv.spice; found reading the netlist before simulation)
- Cause: decoding FB as Q < 6 put the value loaded during reset inside the FB window: a 2-cycle pulse after RST at N = 16.
- Fix: FB decoded as 2 ≤ Q ≤ 5, which never holds the loaded value or 0.

## outdiv bench lost its figures (bench/outdiv_tb.sp)
- Symptom: "measure failed", no windows checked. Cause: `linearize` starts a new plot, dropping
  vectors made before it. Fix: carry those values in shell variables.

## outdiv bench: wrong expectation
- Symptom: a 2.2 ns OE pulse at ÷8 gave no CKO pulse. Cause: the counter stops before its top bit
  rises, which is correct and runt-free; the bench's expectation was wrong.
- Fix: the case uses a 5.7 ns OE pulse, which must give one whole ÷8 high pulse and then stop.

## seqdet: slow REF/2 toggle lost events (cells/seqdet.spice)
- Symptom: at ss the REF-leads verdict was not monotonic near τw (SMALL at 295 ps, LOCK at 310 ps,
  SMALL at 325 ps), and τw depended on which side led.
- Cause: the toggle's clock-to-output (0.35 to 0.47 ns at tt) was longer than τw, so the S1 at a
  cycle's start went to the bank that had already closed, or was split between banks.
- Fix: a 12-inverter delay (0.62 ns) in the state path and a 4x driver for the toggle's inverse.

## seqdet: unequal input paths skewed τw
- Symptom: τw 152 ps with FB leading, 197 ps with REF leading, at tt.
- Cause: REFP's state-gate inverter also drove the loaded clock buffer; FBP's did not.
- Fix: separate clock and state inputs, dummy inverters so both inputs carry equal loads.

## seqdet bench too slow (bench/seqdet_tb.sp)
- Symptom: eleven edgeshape + seqdet pairs in one transient: 4.7 minutes, 1.3 GB.
- Cause: every pair is solved at every other pair's edges.
- Fix: four pairs a transient, three transients with `alter` of the sources, `.save` of outputs only: 2 to 2.7 minutes.

## seqdet bench: ngspice control pitfalls
- Symptom: "ambiguous output redirect", rejected `$&{expr}`, a correct run flagged as a failed measure.
- Cause: `>` and `<` in `if`/`let` read as redirects; meas needs a plain string; logic lows sit at
  -1e-5 V, so a "< 0" failure sentinel fired.
- Fix: `gt`/`lt`; values passed through `set`; the sentinel is -1, checked below -0.5.

## seqdet bench expected LARGE in the wrong cycle
- Symptom: large_miss = 1 at ff in the 10 %-fast case.
- Cause: the bench placed a lone FB pulse's check about 0.8 ns early (shaper and state delay), across
  a cycle edge; the circuit flagged LARGE in the next cycle, as required.
- Fix: the bench's check time includes the 0.8 ns; checks within 1 ns of a cycle edge are not counted.

## Pump: 200 ps up and down charge 12.5 % apart (cells/pump.spice)
- Cause: the on-switch was driven from the NAND and the idle switch one inverter later; the UP pair
  overlapped at one edge and the DN pair floated at the other.
- Fix: both switches of a pair from one driver with two delay-matched complementary outputs and a
  weak cross-coupled pair between them.

## Pump: charge mismatch -10 to -14 % at VCTRL 1.3 V
- Cause: in the pass-gate branch the pass gate fed the final driver directly; turning off a
  strongly-on switch at high VCTRL was 30 ps slower on that side only, so the pair overlapped.
- Fix: an inverter between the pass gate and the final driver: within about 2.7 % at 0.5, 0.9 and
  1.3 V at all corners.

## Pump: ngspice "Mismatch: 0 formal but 1 actual params"
- Cause: `m=2` on an instance of a nested subcircuit is handed on as a parameter to the subcircuits inside it.
- Fix: parallel instances instead of `m=`.

## Pump: switch driver stuck
- Symptom: 0 fC, or 400 fC, from a 200 ps pulse. Cause: the cross-coupled pair was as strong as the
  drivers and held its state. Fix: a weak pair (0.84/0.42 µm).

## Pump: pulse charge spread of -5.7 to +1.1 % over 10 mismatch seeds
- Cause: the idle-node buffer's random offset shifts how current splits between the output and idle
  switches during edges.
- Fix (partial): larger input pairs (32 and 48 µm²): worst of 30 samples 5.0 %. Open: a buffer with
  less offset (see signoff/pending).

## Pump bench: figures lost after the next analysis (bench/pump_tb.sp)
- Cause: `let` vectors belong to the current analysis and vanish with the next.
- Fix: each figure echoed right after it is computed; single values carried in `set` variables.

## Transistor loop never flagged LOCK at tt and ss (fbdiv FB shorter than the shaper's W)
- Symptom: the first transistor loop runs at tt phase-locked (error -20 to -45 ps, output within
  60 ppm), yet the detector said SMALL every cycle; at ff the same netlist flagged LOCK.
- Cause: fbdiv's FB was high 4 ring cycles, 5.0 ns at N = 16, shorter than the one-shot width W
  (5.28 ns at tt, 5.64 ns at ss, 4.72 ns at ff). The one-shot is the input AND a timing node, so FBP
  ended with FB while REFP ran its full W: a 280 ps S1 at the falling edges every cycle, above τw.
  The seqdet bench had not seen it: its FB waveforms (the review's N = 9 and 15 duties) were all
  longer than W. This is design-review finding R1 again, through the divider's duty.
- Fix: fbdiv decodes FB as 2 ≤ Q ≤ 7, high 6 ring cycles (7.5 ns at N = 16, more at lower N),
  above W's 7 ns ceiling; the loop then flags LOCK at every corner. Open: the shaper itself should
  not depend on its input's width (signoff/pending, edgeshape_short_input).

## Loop deck failed at ss: BSIM4 "Pclm is not positive" (cells/bias.spice)
- Symptom: the whole loop at ss stopped in parameter checking on the bias's start-up pull-up.
- Cause: pfet_01v8 w=0.42 l=20 falls in a model bin whose ss parameters are fatal at 125 °C.
- Fix: l=15 (same role, about 1.3 µA).

## Transistor loop took 20 minutes per corner for 5 µs, and would take hours in CI
- Symptom: 0.14 to 0.26 simulated µs per minute with the first design runs' ngspice; CI's stock ngspice reached
  0.44 µs of the same tt deck in about 16 minutes (about 0.03 µs per minute, 5.7 times slower than
  that build, machine loaded), so a 3.5 µs run per corner would not fit CI's 120 minutes.
- Cause: about 1500 transistors stepped at 25 ps or less (about 52,000 steps a µs), and most of the
  run was spent recovering from the start: RST released at an arbitrary phase put the first FB edge
  6 to 8 ns after REF, the 3x pump kicked VCTRL to 1.3 V, and the type-2 loop took 1 to 2 µs to
  settle from there.
- Fix: the operating point at t = 0 already has the bias on and VCTRL on the calibration tap, so
  the loop closes at 92 ns; RST falls 13 ns before a REF edge, the divider's measured start delay,
  so the first FB edge meets REF (a phase-aligned start); the gear follows the detector's flags
  (3x on LARGE, 2x on SMALL, 1x on LOCK); the run stops at 1.6 µs.

## Loop output at 100 MHz instead of 800 MHz (loop bench)
- Symptom: a loop run locked (FB at 50 MHz), but CLK_ADC ran at one eighth of 800 MHz (-874,967 ppm).
- Cause: the deck held OE high from the operating point; outdiv loads D only while stopped (R5),
  so it never loaded D = 0 and kept the divide-by-8 of its power-up state. The bench, not the
  block, was wrong: the logic raises OE only after the loop runs.
- Fix: OE starts low and rises at 0.2 µs in the loop deck (at 5 ns in the fit deck).

## Loop still settling when the run ended (frequency 250 to 420 ppm off at 1.3 µs)
- Symptom: with both plates parked on the 0.9 V tap, or even at a lock voltage fitted from the
  ring bench, the loop flagged LOCK but its output was still 100 to 900 ppm off at the end.
- Cause: the type-2 loop's slow tail decays with τz = R·C1 (0.53 µs at tt, 0.72 µs at ss); its
  size is set by how far C1 starts from its lock voltage and by the first cycles' phase error. The
  ring bench's fit (ideal 20 µA bias, 20 fF load) put the lock voltage 60 to 80 mV off, because
  the bias cell gives the ring 1 to 14 % more current than the ideal source and the real dividers
  load CKR more; an arbitrary RST release added a 6 to 8 ns first error.
- Fix: the loop bench fits the lock voltage in the loop's own context (bias, idle pump, ring,
  fbdiv, outdiv and obuf of the same netlist, VCTRL forced; within about 6 mV of the closed loop's)
  and starts both plates there (the plan's R7 start), measures fbdiv's start delay in the same fit
  and releases RST that long before a REF edge, and runs 2.0 µs.

## Static phase error at ss over its limit in the loop run
- Symptom: the mean REF-to-FB offset over the last 32 cycles read -184 ps (3.5 µs run, tap start)
  and -192.5 ps (2.0 µs run, fitted start) at ss, against ±150 ps; tt and ff read -56 and -15 ps.
- Cause: not a static offset but the type-2 loop's slow tail (τz = R·C1 = 0.72 µs at ss), set off
  by a first-cycle error of 0.65 ns (RST is sampled by CKR) and by C1 starting off its lock
  voltage: the fit read the ring during its start-up and its drift (entries below). With the
  aligned start and the 30 to 50 ns fit, C1 still started 6 mV low at ss and a 0.9 µs run read
  +180 ps.
- Fix: the ring drift fixed, the fit read from 50 to 80 ns (3.2 mV higher at ss), the release
  aligned with REF, a 1.0 µs run: +61.0 ps at ss and +23.8 ps at tt in the CI run of 757a4e3.

## Ring frequency drifted for microseconds after a start (cells/ring.spice)
- Symptom: alone at 0.92 V in band 4 (tt) the ring ran 795.7 MHz at 30 to 50 ns and 796.9 MHz at
  500 ns, still rising; in the loop bench's open-loop fit context 799.4 MHz at 30 ns and 800.1 MHz at
  200 ns. The fit read its lock voltage during that drift, 5 mV below the closed loop's, and the
  loop's VCTRL kept moving for the whole 2 µs run.
- Cause: an off segment's lower plate floated. It followed its stage node below VSS, and its
  switch's drain junction pumped it up against the switch's leakage: 0.32 V at the operating point,
  0.45 V after 500 ns. The stage's load changed with it.
- Fix: a minimum PMOS keeper across each segment's MIM, gate on Tk. It is on while the segment is
  off, so the plate follows its node with no DC offset (swing 0.11 to 1.72 V, inside the rails),
  and off while the segment is on. The frequency now stays within 0.01 MHz from 30 ns to 500 ns.
  A keeper from the plate to VDD (tried first, pfet w=0.42 l=4, about 146 kOhm) let the plate's
  upper swing clamp on its junction, and the ring ran 16 % slower.

## Ring bench measured during the ring's start-up (bench/ringchar.py)
- Symptom: after EN the ring settles with a time constant of about 8 ns (811 MHz in the first
  period, 797 MHz at 4.5 ns, 763 MHz from 30 ns). The bench averaged periods 4 to 12, about 3 % fast.
- Cause: the start-up was skipped by counting edges (3), not by time.
- Fix: edges before EN + 30 ns are left out. At tt the ring bench's 800 MHz control voltage moved
  from 0.730 V to 0.815 V.

## Loop bench ran past its 110-minute time-out in CI (bench/loop_bench.py)
- Symptom: CI's spec check ran 6603 s and the loop bench printed no figures (loop_locks,
  static_phase_error and power unmeasured, SIGNOFF FAIL). The same bench at tt alone, with this
  machine's ngspice, took 96 minutes for its 2.0 µs run (0.021 simulated µs per minute) after 80
  ring runs and five fit runs. The ngspice of the earlier design runs had run it in 11 to 13 minutes.
- Cause: 2.0 µs of a 1,587-transistor loop at a mean step of 13 ps (outdiv and obuf edges once OE
  is high). The run had to be that long because the loop started off its lock point: the fit read
  the lock voltage 5 mV low during the ring's drift (entry above), the first FB edge met REF 141 ps
  off, and the type-2 tail (τz = 0.53 µs at tt) took over a microsecond to fade.
- Fix: the ring drift is fixed; the fit reads the ring after its start-up, in rounds of two points
  that close in on 800 MHz; the band is picked in one deck of 16 short runs; the ring in the loop
  deck starts from a set state, so its phase no longer depends on the run's length (with the
  balanced operating point, a 0.3 µs and a 2.0 µs run of one deck put the first FB edge 400 ps
  apart); a short alignment run of the same deck finds the first FB edge and REF is delayed to meet
  it; the run is 0.9 µs.

