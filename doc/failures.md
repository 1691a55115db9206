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


## Pump: UP source out of saturation at the top of the range (cells/pump.spice, F5)
- Symptom: at ss (125 °C, 1.71 V) the 1x UP current fell 12.2 % from VCTRL 0.9 to 1.4 V at code 35
  and 24.6 % at code 63 (pump bench at ss, first cut with junction areas).
- Cause: the 60/4 lvt source needs about 0.34 V of Vdsat at ss and had 0.26 V left after its gear
  and UP switches. A source of the same area at a lower Vdsat (120/2) still lost 4.3 to 6.7 % to
  channel-length modulation (device sweep at ss, codes 35 and 63), over the 3 % we set.
- Fix: a source loop: op-amp AP sets PB so that a replica 1x source, its drain held at VCTRL, gives
  exactly the DAC's current; all legs share PB. Pump bench: |drop| 0.49 % at ss, 0.65 % at tt,
  1.09 % at ff over codes 22, 35 and 63.

## Pump: 200 ps UP pulse lost 19 % of its charge at VCTRL 0.5 V once junctions were added
- Symptom: at ss and VCTRL 0.5 V the UP pulse gave 6.9 fC against 8.3 fC down (pump bench
  transient, source 120/2 with junction areas).
- Cause: the lvt pfet UP switches have only about 0.75 V of gate drive there, so the leg node sat
  0.25 V above VCTRL, and the source's 35 µm² drain junction on that node took the pulse's charge
  and returned it to the idle node.
- Fix: an nfet half on each UP switch (leg node now 55 mV above VCTRL) and the source back to 60/4,
  halving its drain junction: 0.3 % at ss and 0.5 V. A pfet half on the DN switches was tried and
  dropped: it raised the DN shortfall at 1.3 V at ss from 5 to 10 %.

## Pump bench: leg ratio read 300 %
- Symptom: leg_ratio_err_pct = 300 and empty ratio figures at every corner.
- Cause: a `let` in a later ngspice plot does not see the vectors of an earlier one, so the 1x
  currents read as missing.
- Fix: the 1x currents are named with their plot (dc2.iu1, dc2.id1).

## seqdet bench over half its time budget (bench/seqdet_tb.sp)
- Symptom: with this machine's ngspice one transient of four edgeshape + seqdet pairs took about 150 CPU s,
  so the three transients and their measures ran past 11 minutes at tt (15 is half the bench's 30).
- Cause: pairs sharing a transient are each solved at every other pair's edges; one pair alone took 21 s
  for the same 340 ns.
- Fix: one pair, one transient a case (14 cases), and 10 cycles for the lock, SMALL and LARGE cases
  (16 only for the tau_w ramps): 203 / 202 / 254 CPU s at tt / ss / ff. The lock cases now use fbdiv's
  own FB high time (6 ring cycles: N = 9 13.3 ns, N = 15 8.0 ns, N = 16 7.5 ns) with REF 45, 50, 55 %.

## seqdet tau_w out of its window at ss after junction areas and wire loads (cells/seqdet.spice)
- Symptom: tau_w 280 ps at tt and above 325 ps at ss (ramp ended with LOCK), against 120 to 300 ps;
  seqdet bench runs at tt and ss.
- Cause: ad/as/pd/ps and 0.5 to 5 fF of wire on every net slowed the minimum-size gates of the
  discriminator path by about a third.
- Fix, first part: RW 8 kOhm to 1.6 kOhm and CZ 9 fF to 3 fF: 182.5 ps at tt, but 272.5 ps with FB
  early and 302.5 with FB late at ss.
- Cause of the split: S2 and S4 were NORs with a one-order pull-up stack, so S1 (REF first) and S3
  (FB first) ended through different stack positions.
- Fix: S2 and S4 with mirrored pull-up stacks: tau_w 197.5 / 287.5 / 152.5 ps at tt / ss / ff, late and
  early equal.

## pfd_tri reset pulse over 300 ps at ss (cells/pfd_tri.spice)
- Symptom: reset pulse 294 ps at tt (pfd bench), 350 ps at ss with the output driver alone enlarged.
- Cause: 10 fF of wire on UP and DN (100 um to the pump, estimated at 3 fF before) and the new junction
  areas inside the reset loop.
- Fix: output driver 5/2.5 um, QB inverter 3.36/1.68, reset NAND pull-ups 3 um, the flip-flop's reset
  pull-down 1.68 um. With the mirrored AND's stacks also widened the pulse was 150.2 ps at ff, on the
  bound; they were kept at 0.84 um: 205 / 272 / 158 ps at tt / ss / ff.

## fbdiv bench took 7 CPU minutes at tt (bench/fbdiv_tb.sp)
- Cause: a 5 ps step limit over 66 ns for 13 dividers. Fix: 20 ps (the truncation error control still
  places the edges): 182 / 161 / 215 CPU s at tt / ss / ff.

## fbdiv miscounts at 1.6 GHz at ss with junction and wire capacitance (unmet, three attempts)
- Symptom: fbdiv bench at ss_125C_1v71: at 1.6 GHz N = 8, 9, 15, 16 give FB periods of 11, 4, 11 and 4
  CKR cycles; at 800 MHz all right. A reduced deck counts right at 1.2 GHz and fails at 1.4 GHz at ss.
  At ff it counts right at 2.0 GHz (20 % above the ring's 1.66 GHz), at tt right at 1.6 GHz.
- Cause: the counter's loop (TSPC clock-to-output, four gates, set-up) with junction areas and 1 to 6 fF
  of wire per net no longer fits 625 ps at 125 C and 1.71 V.
- Attempt 1: TSPC output stage 2.0/0.84 um and evaluate stack 1.5 um: still 7, 5, 11, 3 cycles.
- Attempt 2: attempt 1 with every critical gate (aoi22, nand3, nor3, inverters) 1.5 times wider: 11 and 4.
- Attempt 3: attempt 2 with twice the clock buffer: 11 and 4 cycles. None was kept in the cell.
- State: the ring reaches 0.89 GHz at ss (ring bench), inside the 1.2 GHz the divider handles there;
  the project row's 1.6 GHz at ss stays unmet and pending. Next: a dual-modulus front stage, so only a
  divide-by-2/3 runs at the ring's rate.

## gear.sv did not compile with the interface's port names (rtl/gear.sv)
- Symptom: Icarus and Verilator stopped at the port list ("unexpected STRENGTH keyword"), then
  Verilator refused the gear output ("Variable has same name as instance").
- Cause: `large` and `small` are Verilog charge-strength keywords; an output named `gear` in
  module `gear` is legal SystemVerilog, but Verilator cannot build it.
- Fix: the flag inputs are `large_v small_v lock_v`, the gear output `gear_oh[2:0]`; the loop
  bench's d_cosim wrapper (bench/gear_cosim.sv) uses these names.

## Logic bench: cold starts at N = 8 to 15 ran at N = 16 (tests/logic/closed_loop.py)
- Symptom: first closed-loop run on a trial fit: every cold start locked, but the N output stayed
  16, and the band-boundary cases locked in bands far from the boundary they aimed at.
- Cause: the bench wrote N one cycle after releasing rst_n; pll_ctrl releases its reset through
  two flops on REF, so the register block was still in reset and the write was lost.
- Fix: the bench waits four REF cycles after the release before any register write.

## Logic bench: refused values read as not flagged
- Symptom: every refused write of N, D and GEAR failed its check, while the flag was set.
- Cause: the bench left the address at STATUS after each write; a cycle with ADDR = STATUS and
  WE = 0 is a read, which cleared the sticky REFUSED bit before the check read it. The cocotb
  register test had the same fault, reading RDATA two cycles after the address instead of one.
- Fix: the bus returns to CTRL (no write) after a write; reads sample RDATA one cycle after the
  address. The register block is unchanged.

## cocotb runner could not find the test module
- Symptom: "No module named test_gear" from the simulator's Python.
- Cause: cocotb 2.1's runner sets the simulator's PYTHONPATH to the caller's sys.path and drops
  an extra_env PYTHONPATH.
- Fix: tests/test_rtl.py and bench/logic_run.py put tests/logic on sys.path before the run.

## A rate below the bank needs a slower reference (bench/logic_run.py)
- Symptom: on a trial fit with a slow bank, rates 1 to 5 % under band 15 reached BAND_FAIL
  after 26 to 27 us, over review R4's 25 us.
- Cause: below 400 MHz at N = 8 the reference itself is under 50 MHz (20 MHz there), and the
  logic counts reference cycles: the same 534-cycle sequence takes 2.5 times longer.
- Fix: R4's "25 us" is held as 1250 REF cycles, 25 us of the 50 MHz reference; the time in us is
  still recorded for each case.

## Tuning shift after lock: the loop relocked past 1.4 V in the same band (rtl/seq.sv)
- Symptom: logic bench, case tuneshift (-15 % tuning curve once locked), tt and ss fits of
  2026-12-22: LOL, then LOCK again within 2.5 us in the old band, at VCTRL 1.445 V (tt, N = 16),
  1.633 V (tt, N = 12) and 1.605 V (ss, N = 12), with no new search, while other bands held the
  shifted rate near 0.9 V.
- Cause: the plan restarts the search only when LOCK stays lost for 8 us. The 3x gear relocks
  first, wherever the ring reaches the rate, and the logic cannot see VCTRL.
- Fix: a loss of lock with the gear in 3x (two LARGE within four cycles, or LARGE during the
  reacquisition) starts a new band search and trim at once. The 1 % step (SMALL, 1x) relocks as
  before (1.33 to 1.84 us). Every fit then locks again in a band that holds the rate, within
  0.4..1.4 V, or flags BAND_FAIL where none does (ss, N = 16).

## A rate 1 and 2 % above the bank locked at the ff fit (rtl/bw_trim.sv)
- Symptom: logic bench on the ff fit: beyond_hi_1pct and beyond_hi_2pct (2.19 and 2.21 GHz,
  band 0 reaching 2.17 GHz at 1.4 V) passed containment and locked past 1.4 V; no BAND_FAIL.
- Cause: the containment check extrapolated the 0.5 to 1.3 V secant to 1.4 V; the tuning curve
  bends over at the top, so the extrapolated count overshot the band's real 1.4 V value.
- Fix: above 1.3 V the check takes half the secant's slope, 16 C(1.3) + dC >= 16 x 256; below
  0.5 V the secant already falls short of the curve. All six rates beyond the bank then flag
  BAND_FAIL at every fit.

## Logic bench: the N = 12 tuning-shift case ran at N = 16
- Symptom: tuneshift at N = 12 gave the N = 16 case's band and VCTRL.
- Cause: the case started without its write of N.
- Fix: it writes N like the other cases.

## Model: fit took 13 minutes of its 20 in two project decks (model/fit.py)
- Symptom: the first fit at tt ran 889 s; seqdet_tb.sp took 527 s and fbdiv_tb.sp 284 s of it
  (machine loaded to 20), for one figure each (tau_w, the CKR-to-FB delay).
- Cause: both decks check every case of their block (eleven seqdet cases, nine divider instances).
- Fix: the fit's own decks: one edgeshape + seqdet pair each side on a 10 ps-a-cycle error ramp
  (124 to 156 s) and one fbdiv at N = 16 (7 s). Run: model/fit.py at tt by hand, then the model bench.

## Model: pump deck read as garbage ("4.Note:")
- Symptom: the first model bench run at tt stopped after its 12-minute fit: a current vector
  would not parse. Cause: ngspice's gmin-stepping notes on stderr were written into the middle of
  an echo line on stdout (one log for both). Fix: stdout and stderr to separate files; both are
  searched for errors. Run: signoff sim ... model --corner tt (first run).

## Model: charge deck at 20 ps steps misread the 1x charge
- Symptom: Q(-100 ps) -5.13 fC against -4.44 fC, Q(0) -0.49 fC against -0.11 fC at 5 ps steps.
- Cause: the charge is an integral of the VC source's current through ps switch edges.
- Fix: 5 ps largest step kept (154 s at tt). Run: model/fit.py pfd deck at tt, by hand.

## Model: small-signal slope of pfd_pre + pump read 1.15 from +-10 ps alone
- Symptom: fit_pfd_slope 1.1465 at tt (model bench, first run), 13 % off the first fit's 1.01.
- Cause: the zero-error cycles repeat only within 0.07 fC (1.6 ps), comparable to the +-10 ps
  charges; the curve is also really steeper near zero (1.12 to 1.16 x I) than at +-200 ps (1.0).
- Fix: a least-squares cubic over |e| <= 50 ps (residual 0.3 ps), slope taken where the charge
  is zero: 1.13 at tt, 1.10 at ss, 1.20 at ff. Run: model bench at tt, ss, ff.

## Model: the loop started "in lock" 19 ns off
- Symptom: the first cycle of start_locked read e = 19.4 ns instead of 0.
- Cause: with the first FB edge due before fbdiv's delay had passed, the phase crossing lay in the
  past and its FB edge was never queued. Fix: that edge is queued at REF + e0.

## Model: gears slower than 1x alone (0.87 to 0.89) on the first fit
- Symptom: gear_speedup 0.87 at tt. Cause: the netlist copied for the first fit had the filter
  without GEAR ports, so R stayed 10 kOhm in 2x and 3x (F11's failing case). Fix: none needed in
  the model: the fit measures R in each gear when lpf has GEAR ports (10.0, 7.1, 5.8 kOhm at tt),
  and the model bench then reads 1.25 at tt (F11's 1.26).

## Model: count-error test saw no error
- Symptom: the R6 test read a count error of 0. Cause: 700 and 900 MHz give whole counts over 128
  cycles. Fix: 713.3 and 901.7 MHz; the error then reaches 1.29 counts, within the plan's +-2.

## Model: lock voltage on a falling stretch of the tuning curve
- Symptom: with the ring of 19:35 the tt curves fall from 0.4 to 0.5 V (band 10: 442 then
  426 MHz), and a sorted interpolation could put a lock point on that stretch.
- Cause: the first vlock treated every curve as monotonic.
- Fix: vlock takes only rising crossings, the one nearest the middle of the range; the model
  bench's tt figures read the same with either (run: model bench at tt, 20:02 UTC).

## Ring: keepers across the bank's MIMs cost 31 % of band 0's speed (cells/ring.spice)
- Symptom: with junction areas on every device and the wire estimates, band 0 at ss reached 674 MHz
  at VCTRL 1.4 V (scratch ring-bench points, ss_125C_1v71 models); the same netlist with each
  keeper replaced by a 1 MOhm resistor reached 999 MHz with smaller devices.
- Cause: an off segment's keeper put two junctions and its channel on the stage node, and turned
  off whenever the node fell below |Vt|, letting the MIM load the node again.
- Fix: the switch moved in series between the stage node and the MIM, whose other plate is VSS;
  an off segment loads the node with one drain junction and its plate does not couple to the node.
  At tt, band 4 at 0.9 V: 862.914 MHz at 30 ns and 862.917 MHz at 480 ns after EN (no drift).

## Ring: the starved stages stop tuning near the ring's own speed limit
- Symptom: at ss, band 0, VCTRL 0.55 to 1.25 V, the frequency moved only 3 to 9 % while the
  V-to-I current moved 50 to 180 % (runs with 10 to 100 kOhm degeneration, bigger and smaller
  switches, starve devices 1.2 to 2 times wider, no fixed MIM). Current injected into the V-to-I
  diode showed f rising as I^0.6 at 500 MHz and I^0.2 above 900 MHz (original ring, ss).
- Cause: switch and starve device in series form a stack whose unstarved speed is about
  1.2 to 1.5 GHz at ss with the bank's off junctions and wires; band 0 must run at 0.9 to 1 GHz
  there, so the starve current controls only part of each edge.
- Fix (partial): a fixed MIM of 19.8 fF per stage kept, degeneration lowered to about 33 kOhm with
  a 4 uA pre-bias, so the current swings 2.7 times over 0.55..1.25 V at ss; band 0 then tunes
  about +-11 % at ss. The slope stays concave (see signoff/pending, ring_slope_linearity).

## Ring: a native V-to-I device gave no headroom at the top
- Symptom: with nfet_03v3_nvt as the V-to-I device (gate on VCTRL), sv stopped following VCTRL
  above 1.25 V at ss (dc sweep, ss_125C_1v71).
- Cause: its threshold is negative (sv 0.16 to 0.3 V above VCTRL at low current), so saturation
  needs the drain above VCTRL, while the lvt PMOS diode holds it near 1.37 V.
- Fix: the lvt PMOS follower and lvt NMOS V-to-I kept; with a 2 uA follower and an 8/1 source
  the follower has 0.14 V at 1.4 V at ss and sv's slope at 1.3..1.4 V is 4 % under mid-range.

## Ring: bias diodes run at high overdrive starved nothing
- Symptom: bias lines at 0.77 to 1.28 V (nbn) with the stage nodes' starve devices in triode;
  adding current moved nothing.
- Cause: diodes too small for their current (4/1 at 100 uA and more).
- Fix: the chain's current held near 2 x (4 + sv/R) uA, mirror ratio 18 from 4 and 8 um^2 diodes.

## Ring: tuning curves fold below 0.55 V, and a drift deck lost the ring at 0.4 V (ring bench, tt)
- Symptom: with a 4 uA pre-bias, bands 4 to 15 ran faster at 0.4 V than at 0.5 V (band 6: 647
  against 629 MHz), so the slope row read 77 % at 0.55 V; the drift deck at 125 C, 1.71 V
  measured no frequency for band 6 at 0.4 V and the bench exited 1 (ring bench, tt, first run).
- Cause: at the bottom of the range the V-to-I device is nearly off and the starve current is the
  pre-bias alone; the ring's behaviour there is no longer set by the current.
- Fix (partial, unverified at tt): pre-bias raised to 8 uA; the drift curves stop at 0.55 V and
  extrapolate below. The fold needs the next design step (signoff/pending).

## Loop bench: the behavioural FB's first edge came 273 ps early (bench/loop_bench.py)
- Symptom: the settling run's first REF-to-FB error read 727 ps, not the 1 ns it was set for
  (tt, development run of the settling deck, 30 cycles).
- Cause: the d_osc oscillator's rise_delay did not show on its edges; the shortfall equalled the
  delay set, fbdiv's measured CKR-to-FB delay (272 ps).
- Fix: d_osc with 1 ps delays, followed by a d_buffer that carries fbdiv's delay: first error
  999 ps in the next development run, 997 ps in the tt bench run.

## Loop bench: the 1x leg would have pumped from the first REF edge to the first FB edge
- Symptom: found reading the ten-cycle deck before its first run. With the gear held at 1x from
  t = 0, REF edges before the aligned one (5, 25 and 45 ns) set pfd_pre's UP1 and hold it until
  the first FB edge at 65 ns: 60 ns of 44 uA into the filter before the run starts.
- Cause: the former deck started in 3x, whose leg pfd_tri leaves idle while RST is high, so the
  early edges did nothing there.
- Fix: REF's first edge is the aligned one.

## Loop bench: both ten-cycle runs drifted 125 ps in ten cycles (ring slower in the whole deck)
- Symptom: tt development run of the ten-cycle decks: the lead and lag offsets both rose by about
  125 ps in ten cycles (about 600 ppm), while their half difference fell to 0.10 of its start.
- Cause: at the same VCTRL the ring ran 799.1 MHz in the whole deck (REF low, VCTRL forced) and
  800.0 MHz in the separate open-loop fit deck (bias, idle pump, ring, dividers and buffer, the
  ring enabled at 0.2 ns). The gear did not move it (799.11 MHz with GEAR0 low or high); the two
  decks start the ring differently (the whole deck from a set state with EN high in the operating
  point), and the difference held from 50 to 110 ns.
- Fix: the lock voltage is fitted in the whole deck itself, REF low and VCTRL forced, started as
  the ten-cycle runs are (0.8015 V at tt against 0.7982 V before).

## Loop bench: the RTL gear never acted in the ss settling run
- Symptom: `signoff sim ... loop --corner ss_125C_1v71` (20:38 UTC): GEAR0..2 and the RTL's lock
  stayed at 0 V for the whole settling run, so no pump leg acted and the error stayed at 1.0 ns
  (locked = 0, static_phase_ps = 1029). ngspice warned "mismatched XSPICE/co-simulator input
  counts: 6/0" and "output counts: 5/0" for the d_cosim instance; the same deck at tt, compiled
  from an earlier rtl/gear.sv, ran the gear 3x -> 2x -> 1x.
- Cause: ngspice lowercases a `.model` line, the quoted sim_args path too, so the absolute path of
  gear.vvp in the folder `ss_125C_1v71` became `ss_125c_1v71` and Icarus could not open it ("Unable
  to open input file" in settle.log; the clean-clone CI run of 328d47c showed the same at ss, and
  ff_m40C_1v89 carries a capital too). The tt folder has none, so tt worked. The small deck that
  reloaded the vvp ran in a lowercase folder.
- Fix: the settling deck runs in the bench's folder and names the vvp relative to it
  (`gear.vvp`); the bench compiles with `-s gear_cosim` and fails the settling run outright when
  ngspice reports the mismatch or cannot open the file.

## Locked bandwidth over 1.6 MHz after the trim (model bench; unmet, three attempts)
- Symptom: model bench, N = 8..16 after the RTL's trim, 1x gear: bw_max 2.04 MHz at tt, 2.02 at
  ss, 2.09 at ff against 1.6 (runs of 2026-12-22, 19:51 to 20:22 UTC, on the ring as it stood at
  19:35); bw_min, phase margin, 3x bandwidth, lock and relock are met. The CI run of 328d47c, on
  the ring with its series-switched bank, reads bw_max 1.84, 1.89 and 1.93 MHz and bw_min 0.92 MHz
  at ss (under 1.0).
- Cause: the trim counts the 0.5-1.3 V secant of the tuning curve, while the loop sees the local
  slope at its lock point, 12 to 36 % above that secant (F2; the plan's budget allows 8 %); the
  pfd_pre + 1x pump small-signal gain is 1.10 to 1.20 times I, a further 10 to 20 %.
- Attempt 1: detector slope from the charge at +-10 ps (1.15 times I): bw_max 1.63 MHz at tt on
  the earlier ring.
- Attempt 2: the slope as a cubic fit over +-50 ps at the zero-charge point (1.13): 1.609 MHz at
  tt on the earlier ring; with the present ring's steeper lock-point slope, 2.04.
- Attempt 3: BW_K swept from 1400 to 1792 on the fits, outside the bench: at 1400 the earlier
  ring's ss fit reads 0.91 to 1.29 MHz while the ff fit still reads 1.31 to 1.67, so no single K
  puts every corner inside.
- Fix still to make: the ring's slope within +-8 % of the counted secant (row
  ring_slope_linearity), then K set again in rtl/regs.sv.

## Ten-cycle correction too slow at ss (loop bench)
- Symptom: loop fix run at ss_125C_1v71 (2026-12-22, 21:52 UTC): half the lead/lag difference of
  the two ten-cycle transistor runs is 0.59 of its 150 ps start after ten reference cycles, not
  under 0.5 (correction_ok = 0); the model started the same way reads the same within 0.9 %, so the
  transistors do what the model says.
- Cause: at ss, 800 MHz locks in band 2 at 1.04 V, where the tuning curve bends over and the ring's
  local gain is 104 MHz/V (200 MHz/V at ff, where the same runs correct to 0.14); the ten-cycle runs hold the pump at its reset code 35, so the loop runs
  near half its tt bandwidth and corrects more slowly. The trim would raise the code, but it counts
  the 0.5-1.3 V secant, not the local slope there (see the bandwidth entry above).
- Fix: the ten-cycle runs start in lock, so they now hold the code that the RTL's trim sets in the
  chosen band at N = 16 (mirrored as the model bench mirrors it: 38 at tt, 48 at ss, 35 at ff);
  the settling run and the step deck keep the reset code, as static phase is taken before any
  trim. At ss the half difference ends at 0.46 of its start, 1.3 % from the model (loop bench at
  ss_125C_1v71, signoff sim, 2026-12-23). The margin is thin while the ring's slope is not
  straight (row ring_slope_linearity).

## Loop bench: the settling run started 0.1 to 3.3 ps short of its 1 ns (bench/loop_bench.py)
- Symptom: CI run of 011e62f: the settling run's first REF-to-FB error read 999.9 ps at tt and
  996.7 ps at ff, where loop_locks asks for a start of at least 1 ns.
- Cause: the bench aimed the behavioural FB's first edge at exactly 1 ns through fbdiv's fitted
  delay, and the first edge lands a few ps either side of the aim.
- Fix: aim at 1.05 ns: 1049.8 ps at tt and 1055.8 ps at ss (loop bench, signoff sim, 2026-12-23).

## Filter: gear R ratios 1.19 and 1.36 at ss and -40 C (cells/lpf.spice)
- Symptom: lpf bench at the crossing corner ss, -40 C, 1.71 V (the crossings configuration, now once/crossings.toml): R in 1x
  over R in 2x 1.19 and over 3x 1.36, against sqrt(2) and sqrt(3) within 3 %; the three signed
  corners read 1.39 to 1.43 and 1.70 to 1.76.
- Cause: the gear switches are transmission gates on nodes near 0.85 V; at ss and -40 C both halves
  of a standard-threshold gate sit near their threshold (gate drive about 0.86 V), so a 40 um gate
  that reads 175 Ohm at tt reads about 3 kOhm, a whole segment's worth.
- Fix: both halves of each gate on low-threshold devices (nfet_01v8_lvt, pfet_01v8_lvt at its least
  L of 0.35 um), same widths: 1.39 and 1.70 at ss -40 C with R and C low, 1.43 and 1.76 at tt;
  leakage into VCTRL at ff, 125 C, 1.71 V 3.8 nA against 10 (lpf bench runs at each corner).

## Blocks missed at the crossing corners (make crossings; not mended)
- Symptom: each block bench once at ss, -40 C, 1.71 V with R and C low and at ff, 125 C, 1.71 V
  with R and C high (doc/crossings.md): the ring bench fails at ff-hot (band 4 stops at 0.4 V);
  the pump's 1x mismatch reads 5.9 % and its leg ratio 2.15 % at ff-hot; fbdiv gives no FB at 1.6
  and 2.0 GHz at ss-cold; the bias's ring current reads 11.1 and 31.5 uA against 18 to 23 and
  its start-up 7.0 and 1.6 us against 1. The filter's gear ratios missed too, and were mended
  (entry above); pfd, edgeshape, seqdet, outdiv and obuf hold every row judged there.
- Cause: the signed corners pair slow transistors with heat and fast with cold, where threshold and
  mobility drifts partly cancel; the crossings add them. The bias's triode "resistor" was set to
  cancel mobility with threshold, and does so only where they move together.
- Fix still to make: a resistor-set ring reference in the bias; the pump's DN sink and leakage at
  ff-hot; the ring's fold below 0.55 V (row ring_slope_linearity). Each stays on signoff/pending
  as crossing_BENCH.

## CI over its 45-minute aim, and its CPU total read as zero (.ci/run; loop bench)
- Symptom: the clean-clone CI run of 011e62f took 83.5 minutes on 8 cores (SIGNOFF OPEN) and
  printed "CPU 0.0 min"; the loop bench took 60 to 71 minutes a corner there (38 to 45 when run
  alone), over half its 120-minute time-out.
- Cause: the trap read `times` through a pipe, in a subshell whose children's time is zero. The
  loop bench runs about 80 CPU minutes a corner (settling run about 25, step deck about 16, fits
  and the ten-cycle runs the rest) beside every other bench at every corner.
- Fix: the trap reads the shell's waited-for descendants' time from /proc. For the loop bench:
  a 100 ps step limit in the two behavioural decks (their ring is a d_osc, whose edges are
  breakpoints), which at tt moved no edge by more than 0.65 ps from a 25 ps run and cut their CPU
  by 36 % (settling run, 2090 to 1341 s) and 42 % (step deck, 1538 to 892 s); the lock-voltage fit
  without its extra wide pair (four decks at tt, not six). Each behavioural deck still costs about
  20 ms a time point, most of it loading some 1200 transistors' models (`rusage all`: load 34 of
  45 s over 100 ns of the step deck).

## CI stopped: the model bench timed out when the loop bench kept two ngspice from its start
- Symptom: clean-clone CI of 203ff7f: the model bench timed out at its 40 minutes at tt and ff
  (39.8 minutes at ss), the loop bench took 83 and 77 minutes at tt and ss (98 and 92 CPU
  minutes, against 72 and 71 on a quieter machine), and the ff loop bench started only 40 minutes
  in; the run was stopped at 90 minutes.
- Cause: the loop bench had moved the model's three block decks (10.7 minutes at tt) from its
  start, where they run one at a time beside the band pick, into its two chains, so that it kept
  two ngspice at work from the start. With eight benches at once and most of them running two
  ngspice, the load stayed near 16 on 8 cores, and every deck's CPU time grew by a third or more.
- Fix: the block decks run one at a time beside the band pick again; the model bench's time-out is
  60 minutes (its half, 30, is still missed under CI's load: pending ci_time).

## CI failed: the ring bench timed out at tt and ff under CI's load (.ci/run; ring bench)
- Symptom: clean-clone CI of 24459a5 (100 minutes, 707.7 CPU minutes, SIGNOFF FAIL): the ring
  bench passed its 40 minutes at tt and ff; at ss it took 37.9 minutes and 40.6 CPU minutes,
  against 20.6 CPU minutes in the CI run of 011e62f. The model bench took 39 to 45 minutes (42 to
  51 CPU minutes against 21 to 27) and the loop bench 59 to 83 minutes.
- Cause: with eight benches at once, most of them running two ngspice, the load stays near 16 on
  8 cores, and in that run each deck's CPU time about doubled (not from that load alone: sixteen
  ring decks at once cost 12 % more each than eight, see the ring-deck entry below); the work of
  the ring, model and loop benches at three corners fills the 8 cores for most of the run.
- Fix made: the ring bench's time-out is 60 minutes; not yet run in CI. Fix still to make: less
  simulation per bench (pending ci_time).

## CI time: three ways to cheaper ring decks measured, none taken (bench/ringchar.py)
- Symptom: the ring's tuning points cost most of the ring bench and a third of the model bench:
  each point starts the ring from EN low, waits T_SETTLE = 30 ns and averages 8 periods, so at ss
  band 0 costs 58 CPU s and band 15 36 CPU s for their 19 points (measured alone, this machine).
- Cause: the ring's frequency settles with a time constant near 6 ns, from the bias lines dsum and
  nbn (the starve devices' gates along three stages, driven by diodes of mirror ratio 18). At ss,
  band 0, against a 60 ns start: 12 ns leaves up to 0.14 % (at 0.4 V), 30 ns at most 0.009 %.
- Attempts, each against the 30 ns decks at ss, bands 0 and 15:
  1. One staircase run a band (VCTRL stepped down, the ring left running): after each 50 mV step
     the frequency settles with the same 6 ns: 3 ns of hold leaves up to 1.41 %, 6 ns 0.82 %.
     Holding 30 ns a step saves nothing.
  2. The ring started from its operating point with EN high and one node set low (`.ic`): the
     period moves from 1.159 to 1.173 ns over 25 ns exactly as from EN low, since the bias
     lines' average moves with the oscillation itself.
  3. Four periods averaged instead of eight: 15 % (band 0) and 27 % (band 15) less CPU, but
     frequencies move by up to 0.025 % and the 50 mV slopes by up to 2.4 %, against a ±8 % row.
- Also measured: sixteen copies of a ring deck at once on the 8 cores took 12 % more CPU time each
  than eight copies, so the doubled CPU times of the CI run of 24459a5 (a pump sample 394 CPU s
  there, 83 alone) did not come from signoff's own load; their cause was not found.
- Kept: the 30 ns start and eight periods. CI's time stays pending (ci_time).

## Pump extraction in the loop: the 1x charge grows three times too fast (cells/pump.spice, layout/pump.py)
- Symptom: with both drawn blocks' extractions in the models configuration (CI run of f9ccfba,
  stopped after the model bench), the model bench's pfd_pre + 1x charge slope was 3.12 / 2.85 /
  3.34 times I (tt / ss / ff; 1.13 on the schematics) with 27 / 32 / 17 ps of offset (−3.4 fC a
  cycle at zero error at ss); the trimmed 1x bandwidth rose to 2.3 to 5.4 MHz and the phase margin
  fell to 49.2° at ss (limit 50).
- Cause, so far: the pump's extraction. The fit deck at ss with pfd_pre's extraction beside the
  schematic pump gives the schematic's curve (±7.0 fC at ±200 ps, 0.04 fC at zero); with both
  extractions (the CI run above) it does not. The deck with the pump's extraction alone was not run
  to its end. The pump's DC figures hold on the extraction (1x mismatch 0.193 % at ss,
  as on the schematic), so the fault is in its switching: 4.18 pF of extracted wiring against the
  estimates' 0.27 pF, on long met2 tracks beside the steering drives, the DUM and VCTRL lines and
  the PB/VNB bias lines, is the first suspect (coupling from the 1.8 V drive edges, charge sharing
  on P1 and N1).
- Fix, at first: none. The extractions left the models configuration, the schematics kept their
  wire estimates, and both blocks' configurations waited outside `make test`.
- Cause, measured (pump_pulse bench on f9ccfba's drawn pump, the pump alone at ss with ideal
  pulses, code 35, 1x; UP1 and DN1 ending together, one at 150 ps, the other 150, 250, 450 and
  900 ps; VCTRL 0.5, 0.9 and 1.3 V): at 150 ps no steering gate moves; at 250 ps the DN gates swing
  rail to rail (D1H to 1.64 to 1.65 V) while the UP gates do not (U1L falls only to 0.59 to 0.69 V,
  U1H rises only to 0.75 to 1.01 V). The charge curve has a kink on the UP side, not a symmetric
  rise: from 250 to 450 ps the UP charge grows 2.08 to 2.25 times I and the DN charge 1.17 to 1.72
  times I; from 450 to 900 ps both grow at 0.98 to 1.05 times I. On the schematic the same deck
  gives full swing at 150 ps. So the UP drive chain swallows short pulses on its drawn load:
  every stage is a 2/1 um inverter, its inner nodes carry 5 to 9 fF of drawn wiring, the pass gate
  hangs the H branch's load on the first stage, and U1L and U1H carry about 28 fF of switch gates
  plus 21 to 24 fF of wiring (D1L and D1H: 6 fF and 10 to 11 fF). Coupling and charge sharing on
  P1 and N1 are not needed to explain it. Copies of the schematic with the drawn wiring added as
  capacitors at ss confirm it: the 2/1 chain misses at 250 ps (U1L to 0.36 V, U1H to 1.25 V).
- Fix: the drivers sized for their drawn loads, each stage about three times the last, the UP
  driver (pump_drvu: 3/1.5, 3/1.5, 6/3, 12/6) about 3.5 times the DN one (pump_drvd: 2/1, 2/1,
  3/1.5, 4/2) as its gate load is, and the gating NAND at 3 um. With the old drawing's wiring as
  capacitors, every gate swings rail to rail within 250 ps at ss (pfd_pre's shortest pulse there is
  305 ps); a 150 ps pulse at ss would have needed drivers twice as large again, so the row takes
  pfd_pre's own shortest pulse at each corner. The pump_pulse bench's row (slope within I ± 5 %
  from that pulse to three times it, 0.5, 0.9 and 1.3 V) guards it on the extraction, in
  signoff/pump.toml. On the schematic it reads 4.58 % (ss) and 4.88 % (ff): the pulsed charge
  grows about 4 % slower than the DC current at every width, which leaves little margin.

## Pump: the pulse charge still bends on the redrawn pump's extraction (cells/pump.spice, layout/pump.py; attempt 1 of the pulse-charge row, not met)
- Symptom: with the drivers of the entry above, redrawn (each driver's output stages over or under
  the switches it drives; U1L/U1H 19.3/17.3 fF and D1L/D1H 7.9/8.8 fF of wiring, 4.76 pF in all),
  every steering gate swings rail to rail at every corner (gate shortfall 0 %), but the pump_pulse
  row reads 23.4 % (tt), 15.5 % (ss) and 33.7 % (ff) against 5 (`signoff run signoff/pump.toml`,
  2026-12-23 20:15 UTC). The first secant, from pfd_pre's shortest pulse to 1.5 times it, is 0.66
  to 0.87 times I with UP varied and 1.06 to 1.23 times I with DN varied; from 2 to 3 times it,
  both lie at 0.94 to 0.97. Two pulses of the shortest width, ending together, give −0.9 to −2.9 fC
  (DN wins): the pump and pfd_pre then lock 20 to 65 ps off zero.
- Cause, measured at tt on that extraction (UP or DN alone, 227 to 1362 ps): each side alone is
  linear (UP 0.945 to 0.963 I, DN 0.967 to 1.03 I), but the UP side delivers I times 157 ps for a
  227 ps pulse and the DN side I times 208 ps, although U1L's pulse at its half swing is 23 ps wider
  than the input and D1H's 1 ps narrower. The switch pairs break before they make: an lvt pfet
  turns on only when its gate falls below about 0.5 V and an nfet only above about 1.3 V, so on both
  edges the source (or sink) is cut from both VCTRL and DUM for a while and charges P1 (N1); what it
  stores at the leading edge reaches VCTRL, what it stores at the trailing edge goes to DUM. P1 is
  the larger node (31.7 fF of wiring and the 60 um source's drain) and its pfets switch further from
  their rail, so UP loses about 50 ps more than DN. With both pulses on together the two losses
  interact by about 1 fC, which bends the first secant.
- Fix still to make: make-before-break steering (the idle switch's gate crossing held back until the
  steered switch conducts, on both edges), and a P1 of a multi-finger source with its drain shared.
  The row stays pending (pump:spec:pump_pulse_slope) with these figures; one attempt is recorded.

## Fault: the 2x leg at half width no longer drew (tests/faults/pump_leg2x_half.patch)
- Symptom: in the CI run of 40f21a0 the fault's build failed ("track overlap" in layout/pump.py),
  which signoff counts as no catch: SIGNOFF FAIL.
- Cause: the script's track and spine tables are fixed for the drawn placement; sources of half the
  width move every device right of them, and two nets met on one track.
- Fix: the fault doubles the 2x sources' length instead (L 4 to 8, in the schematic and in the
  script's table), which leaves every x in place and also halves the leg's current; its patched
  copy draws and matches (signoff extract), and the pump bench at tt on it reads a leg ratio error
  of 50.8 % against 2 (signoff sim on the patched copy); no full signoff run has applied it yet.

## CI stopped: the drawn pump's benches ran past 15 minutes beside the models configuration (signoff/pump.toml)
- Symptom: in the clean-clone CI of 8f09783, signoff/pump.toml ended SIGNOFF ERROR: at every corner
  ngspice had not finished the pump and pump_pulse benches after their 15 minutes, while the models
  configuration ran beside them (load 15 to 24 on 8 cores); the run was stopped by hand after 38
  minutes, since the target would have failed.
- Cause: on the extraction the pump bench takes 3.7 to 4.6 minutes a corner alone and pump_pulse
  9.4 to 11.2 (2 ps steps to 12 ns, 27 transients), three to four times more beside CI.
- Fix: pump_pulse at a 5 ps step to 8 ns (pulse-pair charges move by 0.05 fC and the first secant
  by 0.3 % at tt, 2.7 times faster), and 30 minutes for both pump benches in both configurations.

## Pump: what bends the pulse charge, measured on copies of the extraction (pump_pulse deck, tt)
- Symptom: the entry above; its cause was a reading of waveforms, not a measurement of each part.
- Cause, measured by the pump_pulse deck at tt on copies of the extraction of 2026-12-23 20:00 UTC
  (the drawing of 8f09783; 23.4 % as drawn), each copy changed in one way:
  - the coupling capacitors between the 1x UP gates (U1L, U1H) and the DN side (N1, S1N, D1L, D1H),
    and between the DN gates and the UP side, moved to ground: 11.7 %; the UP first secant goes
    from 0.77–0.82 to 0.96–0.99 I, the DN one stays at 1.10–1.12. U1H ran on the met2 track next
    to N1 (1.07 fF): its edge pushes charge into N1, which goes to VCTRL when the DN switch is
    turning on at that moment and to DUM otherwise, so the charge depends on the two pulses' timing.
  - DUM held at VCTRL by an ideal source: the secants from 2 to 3 times the shortest pulse go from
    0.94–0.95 to 0.98–1.01 I. While a pulse takes the leg's source or sink away from DUM, DUM
    droops or rises at 44 uA into its 1.8 pF (the idle buffer gives about 10 uA), and the AB pair's
    input charge follows DUM into VCTRL, about 5 % of I at every width. DUM's capacitor at 3.8 times
    (100 x 34 um) halves it (0.96–0.99).
  - both of the above: 15.7 %, with the DN first secant at 1.14–1.16. The UP and DN charges taken
    apart (a probe in each switch's VCTRL lead) show it is the DN charge alone: 1.135 I from the
    shortest pulse to 1.5 times it, 1.00 I after. With DN alone, D1H comes out 22 ps shorter than
    DN1 for a 227 ps pulse and 7 ps shorter for 454 ps (at the gates' half swing), 0.66 fC at 44 uA:
    the DN driver's 2/1 first stages, on their 5 to 10 fF of drawn wiring each, take about 300 ps
    from DN1 to D1H, and the shortest pulse's trailing edge enters the chain before its leading
    edge has settled. DN switches twice as wide (4 to 8 um, their output stage doubled) changed
    nothing (14.7 % against 14.2 %).
- Fix: attempts 2 and 3 below.

## Pump: make-before-break steering (attempt 2 of the pulse-charge row; not taken)
- Symptom: the pulse-charge row missed (entries above).
- Tried: each 1x driver rebuilt so that every switch turns on at the pulse's edge and the switch it
  replaces turns off one delay later (UP: the L and H stages as NANDs of the pulse and its copy
  through two inverters of width DW; DN: NORs), the cross-coupled keepers removed, on a copy of
  the extraction with both 1x drivers replaced (estimated 4 to 8 fF per inner node), DUM ideal and
  the cross-side coupling grounded, at tt. DW 1 and 2 um: the idle switches never turn off within
  the shortest pulse (shortfall 90 to 99 %). DW 3, 5 and 8 um: 35.3, 24.3 and 32.7 %; the secants
  from 2 to 3 times the shortest pulse lie at 0.99–1.01 I, but the first ones at 1.12–1.35 I: the
  overlap, during which the current splits between VCTRL and DUM, is a large and uneven share of
  the shortest pulses. With the original drivers the same copy read 15.7 %.
- Fix: not taken; the break-before-make loss is a fixed charge per edge (the offset of the next
  entry's pulse pairs), and the bends come from the timing effects of the entry above.

## Pump: N1 shielded, DUM's capacitor 5.9 times, DN driver front at 3/1.5 (attempt 3 of the pulse-charge row, drawn; not met)
- Symptom: the pulse-charge row missed (entries above).
- Fix made (cells/pump.spice, layout/pump.py): a VSS track between U1H and N1 in the 1x leg's
  channel (U1H to N1 from 1.07 to 0.07 fF); a second MIM capacitor on DUM (40 x 110 um, 10.6 pF in
  all) in a column of its own, its bottom plate bridged to the first one's in met3; pump_drvd's
  stages at 3/1.5, 3/1.5, 4/2 and 6/3 (from 2/1, 2/1, 3/1.5, 4/2). The track and spine tables of
  the driver channels were packed anew for the wider drivers (the 1x leg's channel kept its order).
  Area 56 670 um2 (from 48 706), wiring 5 104 fF.
- Result (`signoff run signoff/pump.toml`, 2026-12-24 01:45 UTC): DRC 0, LVS match, 1x mismatch
  0.014 / 0.193 / 0.024 %, pulse-charge slope 8.12 % (tt), 6.63 % (ss), 16.48 % (ff) against 5,
  from 23.4 / 15.5 / 33.7 %. At tt and ss the worst secant is the DN first one (1.05–1.08 I); at
  ff the shortest pulse is 167 ps, the DN first secant 1.10–1.15 I, and the UP secants at 0.9 and
  1.3 V swing between 0.84 and 1.15 I with the two pulses' relative timing. Upsizing the UP
  driver's front in a copy of the extraction (4/2 or 6/3 instead of 3/1.5) moved those UP secants
  around (15.9 and 23.2 % at ff) without settling them; at ff neither DUM held ideal (16.1 %), nor
  the bias lines' coupling to the 1x switching nets moved to ground (14.0 %), nor the DN driver's
  keepers removed (16.4 %), nor its front at 4/2 (17.3 %) does. With a probe in each switch's VCTRL
  lead at ff: UP alone at 1.3 V gives I times 73.6, 165, 245 and 408 ps for pulses of 167, 250,
  334 and 501 ps, a loss of 85 to 93 ps a pulse that ripples by ±4 ps with width; over the row's
  83.5 ps steps at ff that ripple alone is ±5 % (secants 1.09, 0.96, 0.98 I), and with DN's pulse
  beside it 1.16, 0.88, 0.99 I. The shortest pulse pairs now give −2.2 to
  −3.8 fC (DN wins; −1.2 to −2.4 before), 50 to 86 ps of I, by which the lock point of pfd_pre and
  the pump moves.
- Still to do: the row stays pending with these figures (three attempts recorded). The next step is
  a steering driver whose delay from pulse to switch gate is well under pfd_pre's shortest pulse
  (fewer, larger stages), so no pulse is in flight twice in one chain, and a faster idle buffer.

## Loop: the shielded pump moved the lock point and lowered the detector's gain at ff (CI run of 4838875)
- Symptom: with the pump of attempt 3 above in the models configuration, the static phase rose
  from +31.2 / +48.4 / +13.0 ps to +64.3 / +78.7 / +47.4 ps (tt / ss / ff; limit ±150), the model
  bench's pfd_pre + 1x charge offset from 20 to 22 ps to 53 to 56 ps and its slope at ff from 1.12
  to 0.69 I; the trimmed 1x bandwidth now misses at tt (0.97 MHz for one N) and ss (0.85 and
  1.67 MHz) instead of ss and ff, and the step match at 40 cycles at ff rose from 8.4 to 17.1 %
  (limit 20).
- Cause: U1H's coupling into N1 had pushed charge toward VCTRL whenever both pulses started
  together, which offset part of the DN side's larger share of the shortest pulse pairs; with the
  shield the pairs give −2.2 to −3.8 fC (pump_pulse deck, attempt 3 above). The lower slope at ff
  was not measured apart; the UP charge's ripple against width at ff (entry above) lies in the same
  range of pulse widths.
- Fix: none yet; the rows that miss are pending under their own keys (bandwidth_min,
  bandwidth_max), and the lock-point offset waits for the pulse-charge row's next step.

## CI: the model and ring benches at ff ran over half their minutes (CI run of 4838875)
- Symptom: beside the rest of CI the model bench took 46 of its 90 minutes and the ring bench 33
  of its 60 at ff; every bench still finished, and CI took 84.5 minutes.
- Cause: CI's load (the three configurations side by side; a load of 14 to 20 on 8 cores in the
  samples taken in its first 35 minutes); the same benches took 42 to 43 and 25 to 28 minutes at
  tt and ss in the same run.
- The CI run of 713b967, with the same decks, took 99.3 minutes, and every ring and model bench ran
  over half its minutes (ring 31 to 40 of 60, model 49 to 55 of 90).
- Fix: not made; pending `ci_time`.

## Pump: DUM follows VCTRL five times more slowly with its second capacitor (found in review; mended in part)
- Symptom: on the pump's extraction alone at tt, with VCTRL ramped from 0.4 to 1.4 V in 1 us and
  back in 0.5 us and no pulses, DUM lags VCTRL by up to 81 mV on the rise and 196 mV on the fall;
  with XCDUMB removed from the same netlist the lags are 12 and 46 mV (a transient deck run by
  hand on build/extracted/pump.spice, 2026-12-24 03:25 UTC).
- Cause: the idle buffer (AB) drives about 10 uA either way; into 10.6 pF that is about 0.9 V/us,
  against 5.5 V/us into 1.8 pF. In lock VCTRL stands still, so the rows read in lock do not see it;
  during acquisition each steering edge moves P1 and N1 between two voltages that differ by the
  lag, which the model does not carry.
- Fix (cells/pump.spice, layout/pump.py): the idle buffer is its own subckt, pump_otab, whose
  output mirrors are 1:4 (each output device four copies of its mirror's diode; one 24/3 device
  gave 6 mV more systematic offset), so a pair's whole 10 uA tail gives 40 uA, about 3.8 V/us into
  10.6 pF. Alone with ideal tails into 10.9 pF its loop crosses at 6.1 to 9.2 MHz with 54 to 65
  degrees (pump_ota: 2.3 MHz, 84); offset +2.5 to -4.2 mV systematic, 2.1 mV sigma over 30 samples
  at tt, as before. On the extraction at tt the lag peaks fell to 33 mV rising and 66 mV falling
  (81 and 193 mV with the same deck before; 13 to 21 mV along the 1 V/us rise, 30 to 37 along the
  2 V/us fall, the peaks where the ramp turns). The pump_pulse bench now runs the ramp and prints
  dum_lag_mv: 66.0 / 87.9 / 51.5 mV (tt / ss / ff; signoff run of signoff/pump.toml on the
  drawing, 2026-12-24 08:27 UTC), pulse-charge slope 8.00 / 7.03 / 12.37 % (7.97 / 7.13 / 12.43
  before), 1x mismatch 0.016 / 0.025 / 0.024 %; the pump's power at tt 0.421 mW (0.368 before).
  Area 56 249 um2, wiring 5 268 fF. Still open (pump_dum_slew): the transistor loop's
  acquisition is not simulated by any row (make coldstart, not built).

## CI time: about 25 ngspice at once, and decks dearer than they need be (Makefile, bench/ringchar.py, bench/pump_tb.sp, model/fit.py)
- Symptom: in the CI run of 713b967 every ring and model bench ran over half its minutes and the
  loop bench at tt took 75.9 of its 150; its decks took far longer there than alone: the loop
  bench's pump deck 795 s against 45 s, the model bench's pfd_pre + 1x charge deck 1447 s against
  250 s, its seqdet window deck 799 s against 123 s (each run alone from the CI run's folder).
- Cause: the three configurations ran side by side with eight cores each: the models
  configuration's eight benches with two ngspice each, pump.toml's six and pfd_pre's three, about
  25 ngspice at once on 8 cores. A deck that loads the pump's extraction holds 1.1 GB (16 copies of
  the charge deck held 17 of the machine's 24 GB; there is no swap), so 25 leave little for the
  page cache, and CPU time itself grows with the crowd: copies of the charge deck at 10 ns cycles
  (130 CPU s alone) took 136 to 148 CPU s each with 8 at once and 168 to 180 with 16.
- Fix (Makefile): signoff runs the models configuration on five cores, pump on two and pfd_pre on
  one, at most 13 ngspice at once.
- Fix (less simulation, each measured against the decks it replaces):
  - ring decks (bench/ringchar.py): 15 ns from EN instead of 30, and each run 1.3 times the last
    period's length instead of 1.6. Band 0 at tt took 50 CPU s instead of 89, band 15 34 instead
    of 44; frequencies moved by at most 0.06 % (band 0 at 0.4 V) and 0.03 % (band 15). The ring
    bench at ff took 16.6 CPU minutes and 8.5 minutes beside one pump bench (35.6 and 40.0 in that
    CI run), every figure within 0.3 % of that run's (kvco 199.5 to 200.0 MHz/V, band step 11.499
    to 11.506 %, drift 723.9 to 724.5 %).
  - pump bench (bench/pump_tb.sp): the 200 ps pulse pairs over 6 ns at a 5 ps step instead of
    10 ns at 2 ps, 11 CPU s a pulse pair instead of 30 (UP charge 0.7 % more, DN 0.1 %); no row
    reads them. 90 s of analysis at tt, in each of 30 samples and three corners.
  - model bench (model/fit.py): the seqdet window deck with KLU, as every transient deck (123 to
    107 CPU s alone, the same verdicts).
- Measured and not taken: the charge deck at 10 ns cycles (130 CPU s against 250): its
  zero-error cycles' charge drifts twice as fast from cycle to cycle, the idle node recovering less
  between pulses, and the offset moved by 1.2 ps; the charge deck at a 10 ps step limit: time step
  too small at 45 ns; the loop's settling run at a 200 ps step limit: 746 CPU s alone against more
  than 793 s at 100 ps (that run was stopped), static phase 64.29 against 64.27 ps and lock one
  cycle later, too little gained for a deck proven at 100 ps.

## Pump: the compact drawing, sources and sinks one common-centroid array (attempt 4 of the pulse-charge row, drawn; not met)
- Symptom: the leg units and replicas stood at slab positions as single 60/4 and 40/4 fingers,
  the 3x units 95 um apart (U3L 108.7, P3 100.3, U3H 97.9 fF of wiring), and the pulse-charge
  slope read 8.12 / 6.63 / 16.48 % (tt / ss / ff) against 5.
- Change (layout/pump.py; cells/pump.spice unchanged, LVS merges parallel fingers): every source
  (six units, XAPS, XRPS) two 30/4 fingers and every sink (six units, XRNS) two 20/4 fingers, one
  row of each in the first leg slab in the order 2a 2b R 1 A 3a 3c 3b and the same rows mirrored
  about the array's centre in the last leg slab, so every device shares one centroid (within
  0.25 um); the 1x fingers innermost beside the replicas, a 10/4 dummy at each row end. The 1x
  switches stand beside the centre in the middle slab, the 2x units' at the array's left end and
  the 3x units' at its right, each driver's output stages under or over its switches. The DN
  port's spine no longer runs over the 1x UP driver (6.7 fF on its inner nets before).
- Result (signoff run of signoff/pump.toml on the drawing, 2026-12-24 07:39 to 07:49 UTC): DRC 0,
  LVS 515 devices and 17 ports; area 55 790 um2, wiring 5 204 fF; pulse-charge slope 7.97 / 7.13
  / 12.43 % (tt better, ss 0.50 points worse, ff 4.05 points better); 1x mismatch 0.014 / 0.194 /
  0.024 %. U3L / U3H fell to 75.3 / 72.6 fF and D2L / D2H from 57 / 55 to 28 / 27 fF, but the
  mirrored fingers put each 2x and 3x unit's second finger across the array from its switches:
  P3 142.5, P2 115.5 and N3 93.4 fF are now the largest switching nets; P1 43.4, N1 24.8 fF.
- What sets the first secant now, measured at tt and 0.9 V on copies of this extraction, each
  changed in one way: cutting 40 % of the 1x driver's front nets (NAND output, C, A1, B0) moved
  each side's first secant by -0.05 I (UP 1.109 to 1.058, DN 1.097 to 1.042); the coupling from
  U1H to P1 (2.2 fF) raised UP from 1.053 to 1.108, and 2.7 fF added from U1L to P1 lowered it to
  0.975; D1H to N1 at 1.8 fF moved DN at 1.3 V from 1.083 to 1.051; halving N1's wiring moved DN by
  -0.018. At ff the UP side swings: P1 to U1L trimmed to 2.2 fF gave a first secant of 0.94 and a
  second of 1.07.
- Next: the 1x driver's front drawn tighter (its nets are the strongest lever), and the 2x and 3x
  units' two fingers side by side in one slab (ABBA within the row) so their leg nodes stay short.

## Model: the compact pump raised the detector's gain, and the 1x bandwidth rose over 1.6 MHz at every corner (model bench)
- Symptom: on the fits of the compact drawing with the idle buffer's 1:4 mirrors (signoff sim
  signoff/dangearclock.toml model at three corners, 2026-12-24 08:27 to 08:50 UTC) the 1x
  bandwidth after trim reads 1.074-1.701 / 0.891-1.797 / 1.243-1.819 MHz (tt / ss / ff):
  bandwidth_max now misses at every corner and bandwidth_min only at ss (0.973-1.446 /
  0.847-1.668 / 1.069-1.318 MHz on the drawing before, CI run of 713b967).
- Cause: the pfd_pre + 1x charge slope fitted at 0.9 V rose to 1.04 / 1.08 / 1.17 I (0.92 / 1.02 /
  0.69 before) and its offset fell to 22 / 20 / 25 ps (56 / 54 / 53): the compact drawing's
  steering nets pass the charge of a short pulse more nearly whole (the pump bench's ideal 200 ps
  pulse pair: charge mismatch 13.9 % at tt, 39.8 % on the drawing before). The trim sets the pump
  current from the 0.5-1.3 V secant of the tuning curve and N, without the detector's gain or the
  local slope at the lock point (G3), so a gain nearer 1 lifts every bandwidth with it.
- Fix: none in this drawing; the trim counting the local slope (review_G3_trim) is the mend for
  both rows. The phase margin holds (at least 59.0 / 60.3 / 56.8 degrees).

## Step check: the compact pump's loop settles to +130 ps, and 16 cycles from the aligned start are not in lock (make stepcheck)
- Symptom: `make stepcheck` on the compact pump with the 1:4 idle buffer (2026-12-24, 08:36 to
  09:14 UTC): match 47.7 % at the undershoot and 49.6 % at 40 cycles (5.67 and 8.25 % on the
  drawing of 40f21a0); the loop's error climbs from 2 ps to about 90 ps over the 16 cycles
  before the step, the model's to 29 ps.
- Cause, measured: the loop bench at tt (signoff sim, 2026-12-24, 09:18 to 10:03 UTC) puts the
  settled static phase at +130.0 ps on this pump and +130.6 ps on the compact drawing before the
  buffer grew (+64.3 ps on the drawing before the array), while the pfd_pre + 1x charge deck, with
  VCTRL held by a source, fits an offset of 22 ps. The 108 ps between them were first put down to
  VCTRL's ripple; the charge deck with pfd_tri added (entry below) shows they come from pfd_tri's
  UP toggling in the 1x gear. The loop bench's own step deck starts from 0 ps too but averages 64
  cycles and matches (8.97 and 11.85 %).
- Fix: pfd_tri held in reset in the 1x gear (entry below). `make stepcheck` on it (2026-12-24,
  17:14 to 17:55 UTC): start 1.26 ps, mean before the step -8.11 ps, match 11.6 % at the
  undershoot (48.2 ps loop, 53.8 ps model) and 16.3 % at 40 cycles (36.4 and 42.3 ps).

## Loop: pfd_tri toggling in the 1x gear moved the lock point by about 100 ps, and at ss the settling run never came within 10 ps (cells/pfd_tri.spice, cells/pll.spice)
- Symptom: in the CI run of bb2a0da (a clean clone, 2026-12-24 10:20 to 11:42 UTC) the loop bench
  at ss exited with "not measured: settle_10ps_us": the settling run's error was still rising
  0.2 ps a cycle at its end (171.3 ps), its last 32 cycles read +156.6 ps against ±150, and
  loop_locks, static_phase_error, the ten-cycle rows and the spur at ss had no value (SIGNOFF
  FAIL). tt and ff settled at +130.0 and +92.4 ps (+64.3 and +47.4 ps on the drawing of 40f21a0).
- Cause, measured: the loop bench's pfd_pre + 1x charge deck at tt (VCTRL held at 0.834 V, both
  extractions) with pfd_tri added on REF and FB, as in cells/pll.spice: the net charge at zero
  error is -5.36 fC against -1.27 fC with pfd_tri's UP and DN held low, and the charge's zero
  moves from about 28 to about 126 ps, the loop's +130. With only pfd_tri's UP toggling it is
  -5.34 fC, with only DN -1.44 fC. UP rises at every REF edge and falls with pfd_tri's reset just
  as the 1x pulse begins; on the compact drawing its wire runs past the 3x UP drivers, the gear
  lines and the sink's bias (VNB rose 4 mV while UP was high), and during the 1x pulse about
  40 µA more left VCTRL for some 150 ps. In the 1x gear the pump's NAND gates keep pfd_tri from
  the 2x and 3x drivers, so its toggling there did nothing but this. The slow tail at ss is the
  same as before (2.46 µs to within 10 ps on 40f21a0); with the lock point 100 ps further from
  the start's aim, 150 cycles no longer reached it.
- Fix: pfd_tri has a HOLD input ORed into its reset (XRX a NOR of RST and HOLD, outside the reset
  loop), and cells/pll.spice ties it to GEAR0: in the 1x gear pfd_tri rests reset and UP and DN
  stay low. The loop bench at ss (signoff sim signoff/dangearclock.toml loop, 2026-12-24, 16:33
  to 17:11 UTC): locked, static phase +39.9 ps, within 10 ps from 2.46 µs, model match 2.81 %
  at the undershoot and 2.15 % at 40 cycles (26.1 and 26.0 % before), correction 0.446 of the
  start (0.497), spur -67.9 dBc, 4.20 mW; 70.6 CPU minutes, 37.7 minutes of wall time.

## Calibration: the 3x leg pumped against the filter's clamp while the logic counted (rtl/gear.sv, rtl/pll_ctrl.sv; review H1)
- Symptom: the design review's run of the calibration path at tt, FB 10 % off REF: VCTRL averaged
  0.565 V (peak 0.640) at the 0.5 V tap and 1.193 V (lowest 1.086) at the 1.3 V tap, the taps
  themselves read 0.531 and 1.267 V, so the trim counted the ring over 0.63 V, not 0.80 (at tt,
  N = 16 its code rose from 38 to 47; at ss it reached the DAC's top). The cal bench, given the
  old drive (GEAR2 high, pfd_tri free; 32-cycle windows, 2026-12-25 02:05 to 02:18 UTC), read the
  same: VCTRL 0.568 V at the 0.5 V tap and 1.192 V at the 1.3 V tap, taps 0.532 and 1.267 V,
  largest |VCTRL - tap| 160.9 mV, |X - tap| 8.0 mV.
- Cause: while the loop was open the logic held the 3x gear (run low gave G3, and reset gave
  100), and pfd_tri's HOLD is GEAR0, low in 3x: through park, band search, trim and re-park
  pfd_tri ran free on REF and FB and the 3x leg pushed VCTRL through the clamp's 1.2 kOhm. The
  model sets the pump to zero under CAL, so no bench could see it.
- Fix: the gear register drives 000 (no leg, pfd_tri still free but gated from every leg) while
  run is low and out of reset, and CAL is registered on REF's falling edge with the gear, so it
  rises as the last leg switches off and falls as the 3x leg switches on; acquisition still starts
  in 3x. The logic bench counts REF cycles with a gear bit set under CAL (0 on every case of
  every fit), and the trim codes and bands of the cold starts at N = 8..16 came out the same on
  the three fits as before. The cal bench on the new drive (signoff sim ... cal --corner tt,
  2026-12-25 02:26 to 02:36 UTC): largest |VCTRL - tap| 0.54 mV, |X - tap| 0.08 mV, the tap's
  mean within 0.004 mV of the model's; at ss and ff (signoff sim ... cal, 02:36 to 03:10 UTC)
  0.46 and 0.58 mV, 0.34 and 0.04 mV, means within 0.093 and 0.002 mV. The tap's largest
  deviation from the model's over each window (the row's figure since; signoff sim ... cal at the
  three corners, 05:05 to 05:30 UTC): 0.236 / 1.679 / 0.099 mV at tt / ss / ff.

## Step match: the step deck started at zero error while the loop sits 15 to 39 ps away (bench/loop_bench.py; review H3)
- Symptom: in the CI run of 8102a22 the step deck's error walked from 7.4 ps (its first FB edge,
  aimed at 0) to the 1x loop's lock point over the 64 cycles before the step: 0.171 / 0.218 ps a
  cycle at tt / ss (least squares over those 64 cycles), means 25.0 and 17.3 ps against the
  settled 25.8 and about 21 ps; both match figures carried the walk. The model started from the
  same error walked to its own lock point (28 ps at ss).
- Cause: the deck starts at a guess, not at a lock point, and R·C1 is about 26 reference cycles.
  The behavioural FB path (dac_bridge's 50 ps edge through 300 Ohm into 20 fF) also puts the
  first FB edge 7.4 ps after its aim.
- Fix: the step deck starts at the lock point of the bench's own model fit at the reset code
  (the model run 400 cycles from its charge's zero: FB's error, VCTRL and the C1 plate), aimed
  7.4 ps early for the FB path, and runs 32 cycles before the 64 of the step's mean; the model
  steps from its own settled loop; the drift over the 64 cycles is printed for both and over
  0.2 ps a cycle the match figures are not given (row `model_match_settled`). At tt (signoff sim
  ... loop --corner tt, 2026-12-25 07:43 to 08:25 UTC, before the 7.4 ps aim): start 35.3 ps,
  mean before the step 24.1 ps, drift 0.034 ps a cycle, model 27.9 ps and 0.000; match 10.1 %
  at the undershoot (46.0 ps loop, 41.4 ps model) and 8.3 % at 40 cycles (37.9 and 34.8 ps),
  against 7.35 and 5.4 % from the unsettled start. With the aim (the same, 08:36 to 09:13 UTC):
  start 27.89 ps, mean before the step 24.59 ps, drift 0.002 ps a cycle; match 9.14 % (45.5 ps
  loop) and 6.82 % (37.3 ps loop).
- Tried first: the step inside the settling run, once settled. At ss the settling run is still
  walking at its 150th cycle (2.78 ps a cycle over cycles 86 to 150, peak-to-peak 24.9 ps over
  its last 32; CI run of 8102a22), after its 2x to 1x change: a step there would fail the drift
  bound, and a longer settling run costs what the separate deck does.

## The lock point jumps 49 ps at the 2x to 1x change (cells/pfd_tri.spice, cells/pump.spice; review H2)
- Symptom: the loop bench's two charge decks at the lock voltage and the reset code, on both
  extractions (signoff sim ... loop --corner tt, 2026-12-25 07:43 to 08:25 UTC): pfd_pre + the
  1x leg cross zero at +28.1 ps, pfd_tri + the 2x leg at -20.9 ps; the loop walks 49 ps after
  the change, more than the 20 ps that makes it a row (`gear_jump_2x_1x`, missed).
- Cause, measured in part: at zero error pfd_tri + the 2x leg leave +2.7 fC a cycle on VCTRL
  (UP's share), where pfd_pre + the 1x leg leave -1.0 fC; the 2x charge slope is about 0.13 fC
  a ps. Whether pfd_tri's reset releases UP after DN or the 2x UP driver holds longer was not
  measured apart.
- Fix: not made. At tt the margin row holds meanwhile (85.7 % of tau_w): the walk stays inside
  the LOCK window, where the gear logic holds 1x.

## CI over its budget: 90 minutes and 554 CPU minutes against 60 and 400 (.ci/run; every bench)
- Symptom: the clean-clone CI run of 8102a22 (2026-12-25, 07:02 to 08:32 UTC): 90 min 9 s of
  wall time and 553.7 CPU minutes on 8 cores (doc/ci_time_8102a22.md). The loop bench takes 61 to
  73 CPU minutes a corner (settling run 18 to 21, step deck 13 to 16, the lock-voltage fit 7 to
  9, the ten-cycle runs 12 to 14), the model bench 33 (its three pfd_pre + 1x charge decks about
  half), the cal bench 16 to 35, the ring bench 15 to 19; the pump bench's 30 mismatch samples
  filled one slot for 35 minutes.
- Attempts, measured:
  1. The lock-voltage fit on the ring's side of cells/pll.spice (bias, ring, dividers, obuf, and
     edgeshape and pfd_tri on FB): at tt the same frequency to 0.04 ppm and the same delays, 0.70
     against 2.55 CPU minutes a run; the fit fell from 7.3 to 2.3 CPU minutes (taken).
  2. The ten-cycle runs aligned from the fit's RST-to-FB delay without the align run: their first
     errors came out -747 and -1047 ps where +-150 were aimed (the first FB edge follows the
     ring's phase at RST, by up to a CKR period); the align run stays.
  3. The charge decks (5 ps step limit, 6.75 CPU minutes at tt on the pump's extraction) at 20
     and 50 ps: charges moved by up to 1.3 fC a cycle; at 50 ps with breakpoints every 5 ps
     around each edge, 45 % of the CPU but every charge up to 0.09 fC off (a breakpoint drops
     the integration to first order); not taken.
  4. The behavioural decks at a 500 ps step limit (a 36-cycle step deck at tt): 10 % less CPU,
     errors moved by up to 0.55 ps; not taken (the d_osc samples VCTRL once a half period, so the
     time points come from the edges, not the limit).
  5. The pump bench's 200 ps pulses, which no row reads, out of its deck: half of each of its 30
     samples' CPU (26.5 of 52.7 s; taken). The loop bench's pump deck at the two codes it uses
     (39 against about 150 CPU s; taken). The step deck's 48 cycles after the step cut to the 41
     that the 40-cycle figure needs (taken).
  6. The models configuration on six cores and pump on one (make signoff), to use the cores the
     drawn blocks' sign-offs leave after 15 minutes: in a clean-clone CI of 81a3298 the three
     model and three ring benches started together, the ring benches took 17.3 to 22.7 CPU
     minutes (15.1 to 19.1 before) and the model benches were still in their fits after 30
     minutes, over half their 60; stopped, and back to five, two and one.
  7. The clean-clone CI of cc6a1a1 with cuts 1 and 5 and the H2 and H3 decks: 832.4 CPU
     minutes and 121 min 30 s (doc/ci_time.md), more than before. The loop bench took 107 to 122
     CPU minutes a corner (66.1 alone at tt) and 61 to 68 minutes, the model bench 44 to 54 CPU
     minutes and 30 to 32: the loop's charge decks now run at its chains' start, beside the
     model benches' (each about 1.1 GB), and its pfd_pre + 1x deck took 282 CPU s alone and 609
     to 665 s there (the model benches' own, 521 to 565 s). The loop and model benches' `minutes` stay 150 and 90, so that each runs
     under half of its own.
- Cause: the rows that guard the reviews need runs that add back what the cuts take: the lock
  window's deck and the pfd_tri + 2x charge deck (H2, about 2 and 4 CPU minutes a corner) and 32
  settling cycles in the step deck (H3, about 4). What is left is simulation that the rows read:
  two behavioural runs of 150 and 137 cycles on both extractions at about 7.5 CPU s a cycle, two
  whole-loop runs of ten cycles, the charge decks at 5 ps, the calibration path, the pump's 30
  samples. In the CI run the ring and model benches started first and the ff loop bench, the
  longest, 25 minutes in (signoff picks the order); five benches at a time, two ngspice each at
  most, left cores idle once the two drawn blocks' sign-offs ended 15 minutes in.

## Jitter: the ring's bias chain sets most of it, over 12 ps (cells/ring.spice; review H4, F6)
- Symptom: the first run of the jitter estimate (bench/jitter.py, trial runs at tt on the
  schematic netlist of cells/*.spice, 2026-12-25: band 5 at VCTRL 0.839 V, pump code 35, shaped
  by the loop of the committed tt fit, each driven block's edge set to 100 fs while its own bench
  was written) gave 25.2 ps against 12: the common-mode sources 20.2 ps (the ring's bias lines
  and V-to-I chain) and 14.2 ps (IBN_RING from the bias cell), the stage-local ones 4.5 ps
  (flicker) and 2.4 ps (white); the rest under 0.7 ps.
- Cause: per device at 1 MHz (the common-mode .noise deck with its per-device summary), the
  stages' current follows the nbn diode XMND (27 % of the power, 4 um^2), its copy XMNP (13 %),
  the pre-bias XMPRE (13 %, 6.4 um^2), the bias cell's triode resistor and mirror (22 %), the
  V-to-I diode XMDV (7 %) and the reference diode XMD (7 %): a diode's noise is shared by all
  three stages, and the ISF's cancellation that stage-local sources see does not act on it (H4).
  The mirror ratio does not enter: for a given diode area and overdrive the stages' relative
  current noise is the same. Near the loop's 1.3 MHz the lines' frequency noise flattens (the
  chain's thermal noise, white FM), so more of it lies above the loop than a 1/f^3 slope gives.
- Attempts (each the same trial at tt unless said):
  1. XMND and XMNP 16/4, XMPD 16/2, XMPRE 25.6/4, XMDV, XMPN and XMPN2 40/1 (W/L kept, area 4 to
     16 times), and XMPRE's and XMFB's gates behind 250 kOhm and 2 pF (a 320 kHz pole; IBN_RING
     and XMD reach the stages 4 times smaller at 1.3 MHz): 12.6 ps (lines 10.2, bias 4.8,
     stage-local flicker 4.7 and white 3.0); the ring 2.3 % faster at the same VCTRL.
  2. Further, XMPRE 51.2/8, XMND and XMNP 24/6, XMPD 24/3, XMDV, XMPN and XMPN2 56/1.4: 11.2 ps
     at tt (lines 9.2, stage-local flicker 4.8, bias 3.3, white 2.8), 17.9 ps at ss (band 2 at
     0.844 V, 790 MHz; lines 13.9, flicker 8.3, bias 6.0, white 4.5). The tuning path's pole
     went from about 31 to 14 MHz (an ac run, VCTRL to the lines: 3.7 degrees at 1 MHz against
     1.8), and the ring bench at ss (signoff sim signoff/dangearclock.toml ring, 2026-12-25
     14:08 UTC) failed band_coverage (1 N in no band) and band_overlap (-113.7 %): the longer
     devices' thresholds moved the pre-bias current and the V-to-I's headroom, band 2 tuned 714
     to 841 MHz against 677 to 826. Not taken.
  3. XMPRE's gm lowered (XMD 32/8, XMPRE 12.8/8, XMFB 3.2/8, W/L a quarter): XMPRE then runs in
     triode (its Vdsat about 0.19 V against sv's 0.1 V floor), VCTRL's gain to the lines fell to
     48 MHz/V and the nbn line's step moved the ring the wrong way; not taken.
- Fix: none yet; the ring stays as it was and the jitter row stays pending with the figures of
  the estimate. The levers, in order: the chain's devices grown in area at their own length
  (series-parallel arrays of the present devices, so that thresholds and the tuning range
  stay), the pre-bias with less gm per current where sv's floor allows it, XMPRE's and XMFB's
  gates filtered from IBN_RING once the start-up sequence waits for the filter, and then the
  stages' own flicker (a ring of twice the minimum length, lighter starving).

## Jitter: a quiet tuning path for the ring, the chain eight times and IBN_RING filtered (cells/ring.spice; review H4, J4)
- Symptom: the jitter row read 23.6 / 20.1 / 21.1 ps at tt / ss / ff against 12 (model bench, CI
  run of e089fbf; the trimmed loop at N = 16: band 5 code 39 at 1.45 MHz, band 2 code 50 at 0.96
  MHz, band 9 code 36 at 1.59 MHz). The three largest sources at tt: the ring's bias lines and
  V-to-I chain 18.8 ps, IBN_RING from the bias cell 13.5, the stages' flicker 4.2; at ss 15.1,
  11.2 and 6.5.
- Cause: the chain's diodes and pre-bias move all three stages at once, and their relative noise
  is set by their area and current alone (the entry above); IBN_RING's noise, and the bias cell's
  supply ripple, reached the pre-bias and the follower's mirror with nothing between.
- Attempts (each the model bench's jitter decks of bench/jitter.py and bench/edgenoise.py in a
  trial run on the schematic, 2026-12-25, through the loop of the committed fit at the trimmed
  band and code above; the ring bench at ss by `signoff sim signoff/dangearclock.toml ring
  --corner ss_125C_1v71`):
  1. Every device of the chain eight times as wide at its own length (XMPRE 51.2/1, XMFB 12.8/1,
     XMFD and XMFS 64/1, XMLS, XMVI, XMDV, XMPN and XMPN2 160/0.5, XMND and XMNP 32/1, XMPD 64/1,
     the degeneration R as 8 stripes; the stages' mirror ratio 18 to 2.25), and IBN_RING's line
     to XMPRE and XMFB through 264 kOhm of res_high_po and 21.2 pF of MIM (28 kHz) with BFAST's
     switch across the resistor: 9.16 ps at ss (the stages' flicker 6.44, the lines 5.45, the
     stages' white noise 3.39, IBN_RING 0.91) and 8.28 ps at tt (lines 6.59, flicker 4.27, white
     2.43, IBN_RING 0.72). The ring bench at ss (20:31 UTC): band_edge_margin 4.03 % against 5
     (5.24 % in the CI run of e089fbf): N = 8 sat 4.0 % above band 8's bottom, which had risen
     1.7 % (385.3 against 378.7 MHz at VCTRL 0.4 V in a side-by-side run of both rings). The
     wider devices fall in other bins of the kit's models than the narrow ones they replace
     (the follower's pfb 6.5 mV lower, vx 6.3 mV higher); neither the pre-bias (XMPRE 46 to
     51.2 um) nor the follower's current (XMFB 9.6 to 12.8 um) moved band 8's bottom by 0.1 %.
     Not taken.
  2. The same chain as eight copies of the first design's devices in parallel (m = 8, each
     finger as it was), the same filter and switch: 9.02 ps at ss (flicker 6.48, lines 5.22,
     white 3.32, IBN_RING 0.85) and 8.10 ps at tt (lines 6.45, flicker 4.18, white 2.33, IBN_RING
     0.70). The ring bench at ss (20:48 UTC) holds every row it held: coverage 0, overlap 50.4 %,
     edge margin 5.49 %, inner coverage 0, band step 10.65 %, 2.27 mW at 800 MHz, the fastest
     band 1000.6 MHz at 1.4 V and 1009.9 at VDD; the filtered line within 0.037 % of its final
     value over the band search's first count (ring_startup_line) and BFAST's opening moving the
     ring 0.0057 %, 0.0036 of the count's resolution (ring_startup_bfast_step). Taken.
- Fix: attempt 2. The stages' flicker is now the largest source at ss; a longer stage channel
  was not tried, because the fastest band at ss and 1.4 V is 1.0 GHz with nothing to spare for
  the drawing to come. IBN_RING still follows VDD at DC (the filtered line moves 0.32 V a volt at
  tt), so the ring's supply pushing with the bias cell is twice that with an ideal 20 uA
  (the datasheet's jitter section); a supply-independent reference is the bias cell's next step.

## Loop bench: the ring's lock voltage read 1.28 V at tt with BFAST left floating (bench/loop_bench.py)
- Symptom: the loop bench at tt (signoff sim signoff/dangearclock.toml loop --corner tt,
  2026-12-25 21:31 UTC) fitted band 5's lock voltage at 1.2758 V, where the ring bench and the
  model's fit put 800 MHz near 0.84 V.
- Cause: the whole-loop and ring-side decks (full_deck) set no level on the new BFAST port: the
  switch's gate floated, the operating point failed (gmin and source stepping) and the transient's
  own start left the ring's 21.2 pF line far from its value, with 5.6 us to settle in an 80 ns run.
- Fix: BFAST held low in every whole-loop deck, as the sequencer leaves it after the start-up; the
  operating point then settles the line (0.6665 V on IBN_RING's 0.6665 V, the ring at 792 MHz at
  0.796 V in a rerun of the same fit deck). The run was stopped and not repeated before CI.

## Model: the gears' speed-up at ff fell to 1.16 with the new ring's fit (model bench; review F11)
- Symptom: gear_speedup read 1.158 at ff against 1.2 in the CI run of 7ca103b (1.21 in the CI run
  of e089fbf; tt 1.267, ss 1.25).
- Cause: the least ratio is N = 15 from 10 % above, a start beyond band 10 taken from the end of
  the control range: the gears take 2.28 us, 1x alone 2.64 us. The ff fit of the new ring drifted
  0.57 % from the one before (fit_drift_pct), enough to move a ratio that stood 1 % over its bar;
  at ff the 1x loop is already at 1.86 MHz (bandwidth_max, pending), so the 2x and 3x gears gain
  less there than at tt and ss.
- Fix: none yet; the row is pending. The trim that holds the 1x bandwidth under 1.6 MHz (review G3)
  slows 1x at ff and restores the gears' share; the gear policy was not retuned for one corner.

## Trim: the quadratic's containment let a rate 1 % under the bank lock at ss (rtl/bw_trim.sv; review G3, R4)
- Symptom: with the new trim (three ring counts, the quadratic's slope at its lock point), the
  logic bench's case beyond_lo_1pct on the committed ss fit locked in band 15, where it must end
  in BAND_FAIL (bench/logic_run.py --cases all, 2026-12-26 02:03 UTC; every other case passed).
- Cause: the first containment took the lock point within 1.25 tap steps of the 0.9 V tap, which
  is 0.4 to 1.4 V only at 1.8 V: at 1.71 V the taps are 0.475 / 0.855 / 1.235 V and 1.25 steps
  reach 0.38 V. The tuning curve also folds below 0.55 V, so the quadratic through the taps puts
  0.4 V's rate 1.13 to 1.19 steps below the middle on the three fits, and 1 % under it at 1.22 to
  1.27 steps (model/pllmodel.py's trim_quad on the committed fits).
- Fix: the lower bound is 1.2 steps (10 |E| <= 3 (B + S2)), which takes 0.5 % inside the bank's
  bottom and refuses 1 % under it on every fit; the upper stays 1.25 steps, where the quadratic
  lies under the bending curve (1 % over 1.4 V's rate falls at 1.38 to 2.2 steps). Every case of
  the logic bench passes on the three committed fits.

## Trim: the local slope's code constant BW_K (rtl/regs.sv; review G3)
- Symptom: with BW_K at 780 (the secant trim's 1792 halved, less the local slopes' excess) the
  model's 1x bandwidth after the RTL's trim read 1.06 to 1.28 MHz at ss, 1.13 to 1.32 at tt and
  1.24 to 1.57 at ff on the committed fits, each count +-1 and the code +-1 LSB (the model
  bench's sweep, run alone on the logic runs' codes): inside 1.0 to 1.6 MHz, 1.8 % under the top.
- Cause: the trim now holds Kvco / N at the lock point, so what is left is the pump's gain there
  (pfd_pre + 1x charge slope and the current's shape, 1.04 to 1.16 of I) and the quadratic's own
  error where the curve is not quadratic (up to -11 % at ff), both highest at ff.
- Fix: BW_K = 765 puts the range at 1.05 to 1.53 MHz over the three fits, 4.6 % inside each limit.

## Step match: the model's C2 left out VCTRL's other load, 0.89 pF (bench/loop_bench.py, model/fit.py; review H3)
- Symptom: model_match_40 read 19.94 % at ff against 20 (peak 12.9 %) in the CI run of 229cf56;
  the model's step recovered faster than the transistor loop's at every corner (5.9 / 6.2 % at
  cycle 40 at tt / ss).
- Cause: the model's C2 was the filter deck's alone. VCTRL also carries the pump's port (its
  wiring, switch junctions and the inputs of its replica and idle buffers) and the ring's input.
  Rebuilt from that run's saved decks, the step deck's VCTRL and C1-plate waveforms give R C1
  within 0.7 to 0.9 % of the model's and R C2 1.28 to 1.35 times it: 1.05 to 1.09 pF short. An
  .ac of the pump's port at the lock voltage, 1x, code 35, gives 0.87 to 0.90 pF from 40 MHz to
  1 GHz (0.5 pF below 1 MHz, where its buffers follow VCTRL); the ring's input is 13 to 15 fF.
- Fix: the loop bench measures the pump's port at its lock voltage (pump_vctrl_cap, 100 MHz) and
  adds it and the ring's input to the model fit's C2; the model bench's fit does the same at 0.9 V
  (model/fit.py deck_cvctrl: 874 / 881 / 873 fF and 13.9 / 15.0 / 13.5 fF at tt / ss / ff on the
  netlists of that run), and the fits carry it as lpf.c_vctrl_f. Offline on that run's records the
  match at cycle 40 falls to 1.8 / 2.2 / 17.0 % at tt / ss / ff; ff's rest is the next entry. In
  the model bench's loops the extra C2 costs about 2 degrees of phase margin and adds about 1 %
  of bandwidth (committed fits).

## Charge decks: `meas ... integ` misread the charge into an ideal VCTRL source (model/fit.py; review G1, H3)
- Symptom: with C2 corrected, the model's step at ff still ran ahead of the loop's (match at cycle
  40 17.0 %); the charge deck gave pfd_pre + 1x a slope of 1.30 I at ff at the lock voltage
  (secants 1.26 to 1.52 between -10 and +20 ps), where the loop's waveforms show about 1.1 I, and
  the same deck read 0.05 to 0.14 fC differently from run to run.
- Cause: with VCTRL held by an ideal source the source's current flips sign from one time step to
  the next after each pulse (trap's ringing: about 27 uA at 5 ps steps at ff), and ngspice's
  `meas tran .. integ` weighs runs of equal steps by Simpson's rules, which do not cancel it. The
  trapezoid (the vector function integ) is trap's own charge balance: at ff, -10 ps after +10 ps,
  -2.19 fC by meas integ against -1.82 fC by the trapezoid; at 2.5 ps steps the trapezoid moved
  0.005 fC and meas integ 0.09. Same-sign error sequences, the filter in place of the source, the
  bias's diode and the error grid each moved the charge by 0.04 fC or less.
- Fix: deck_pfd reads each window's charge as the difference of the running trapezoid integral
  at its ends. The slope at ff is 1.14 I at the zero, 1.11 I between 10 and 20 ps; offline on the
  CI run's records the match at cycle 40 is 2.1 / 2.1 / 3.6 % and at the undershoot 1.7 / 2.1 /
  3.0 % at tt / ss / ff. The model bench's fits take the same deck, so their pfd_pre + 1x slope,
  and with it the trimmed bandwidth, move at ff; BW_K is set on the new fits.

## Pump pulse bench: ff's worst secant was the charge readout's (bench/pump_pulse_tb.sp; review G1)
- Symptom: pump_pulse_slope read 12.37 % at ff (UP, 0.9 V, first secant 0.876 I), where tt and ss
  read 8.00 and 7.03 %; halving the deck's 5 ps step moved ff's figure to 10.88 %.
- Cause: the same readout as the charge decks' (above): each pulse pair's charge into the ideal
  VCTRL source was `meas tran .. integ i(vc)`, whose Simpson weighting of equal steps does not
  cancel trap's step-to-step ringing of the source's current. On the same runs, the trapezoid and
  meas integ differed by up to 0.134 fC at tt and 0.360 fC at ff (up to 12.9 % of I on a secant);
  from 5 to 2.5 ps steps the trapezoid moved 0.005 fC (tt) and 0.016 fC (ff), meas integ 0.14 and
  0.34 fC.
- Fix: the deck reads each window's charge as the difference of the running trapezoid integral at
  its ends, circuit, pulses, windows and steps unchanged. signoff run signoff/pump.toml
  (2026-12-26 02:56 to 03:03 UTC): 7.98 / 7.04 / 10.92 % at tt / ss / ff; the worst is now the DN leg's
  first secant at every corner (1.080 I at tt and 1.3 V, 1.070 I at ss and 1.3 V, 1.109 I at ff
  and 0.5 V). The row is still missed and stays pending; the pump's design was not changed.

## Model: the gears' speed-up at ff after the local-slope trim, 1.144 (model bench; review F11, G3)
- Symptom: with the new trim the 1x loop at ff is 1.20 to 1.48 MHz (1.24 to 1.86 before), yet
  gear_speedup at ff read 1.144 against 1.2 (signoff sim at ff, 2026-12-26 03:03 to 03:21 UTC);
  the entry above expected the slower 1x to restore the gears' share.
- Cause: one start sets the figure: N = 15 from 10 % above, beyond band 10, started at the end of
  the control range (1.4 V). The gears take 2.36 us, 1x alone 2.70 us; every other start at ff
  gives 1.28 to 1.40. In the model's trace the 3x gear brings VCTRL from 1.4 to 1.16 V in eight
  cycles and leaves; in 2x VCTRL undershoots the 1.176 V lock point to 1.085 V and 2x spends about
  40 cycles on SMALL verdicts before 1x. The 1x loop alone reaches the lock point without the
  undershoot.
- Fix: none in this change; the row stays pending. Holding 3x until the error's sign turns, or 2x
  with its own R, is the gear policy's next step (rtl/gear.sv and its model, with the logic and
  loop benches).

## CI: the trim's change added about 30 CPU minutes against 10 (.ci/run; review G3)
- Symptom: the clean-clone CI run of 813a389 took 83 min 53 s and 583.1 CPU min on 8 cores
  against 73 min 21 s and 520.1 for 229cf56 (doc/ci_time.md).
- Cause: rcount is in cells/pll.spice, so the loop bench's whole-loop decks (align, lead, lag) and
  its ring-side fit carry it; with RGATE low its gate's sampling flop and latch still switch on
  every CKR edge: lead and lag 7.1 to 9.3 CPU min a corner against 4.7 to 6.5, fit 3.0 to 4.4
  against 1.8 to 2.4 (about 20 CPU min over three corners). The rcount bench adds about 9, and the
  routed logic, 5 660 cells against 3 737 with the trim's serial arithmetic (a shift-and-add
  multiplier, a digit-by-digit square root and a restoring division), took the flow from 10.2 to
  16.1 CPU min. Decks that did not change (cal, the loop's settle and step runs) read 10 to 20 %
  more CPU in the same run, so part of the rest is the machine's.
- Fix: not made in this change (its CI run was the only one that fit). An rcount whose sampling
  flop's clock stops while RGATE and the flop are both low would leave the cell still in lock; the
  logic's arithmetic could share the band search's registers. The ci_time row stays pending.

## Relock: 2x on SMALL with the acquisition's exits relocked in up to 1.54 us (rtl/gear.sv, model)
- Symptom: with the gear leaving 1x for 2x on a loss by SMALL (3x on LARGE) and returning as in
  acquisition (3x after 4 cycles without LARGE, 2x after 4 LOCK verdicts), the 1 % step's relock
  to under 100 ps was 0.89 to 0.91 us at tt, 1.15 to 1.43 at ss and 0.69 to 1.54 at ff (the
  per-cycle model on the committed fits, every N, step up and down; model/sweep.py's mirror),
  against the 1 us aimed at; ff's down steps were slower than 1x alone (0.99 to 1.74).
- Cause: the 1x loop runs 9 cycles after the step before the gear moves (4 SMALL, the flags' two
  flops, the falling edge), so the error peaks at 1.36 to 1.59 ns. 2x widens the loop by only
  √2 (R/√2, 2 I), so ss's tail from that peak takes 50 cycles; and leaving 2x after 4 LOCK
  verdicts (the error inside tau_w, 150 ps at ff) hands 1x a filter whose C1 plate has not reached
  the new lock voltage, so the error overshoots to 169 ps in 1x and decays on the zero's time
  constant. Attempts, worst over the three fits: 2x held for 16 LOCK verdicts, 1.35 us (ff) and
  1.19 (ss); 3x on SMALL too, left at the first LOCK verdict, 1.43 (ff; its overshoot 133 ps in
  2x); the flags sampled on REF's falling edge (one cycle less latency), no gain (1.54 at ff).
- Fix: every loss starts the relock in 3x, which is left after 16 LOCK verdicts in a row and 2x
  after 8 (relock only): 0.71 / 0.91 / 0.89 us at tt / ss / ff, 1x alone 1.41 / 1.94 / 1.74. The
  same exits in acquisition lowered gear_speedup to 1.09 to 1.19 (the flag needs its 32 LOCK
  verdicts in 1x), so acquisition keeps its own exits.

## Rate change: a closing at FB's free-running phase took 3.04 us (rtl/seq.sv)
- Symptom: the first pairs run (logic bench case ratepairs, ff fit) reached LOCK in up to 3.04 us
  from the write of N (13 -> 10), against 3; to the same N the time spread from 2.26 to 3.04 us
  with the N it came from.
- Cause: the park sets VCTRL and the codes but not FB's phase: fbdiv ran on through the park, so
  the loop closed with REF and FB anywhere within a period, and some closings slipped a cycle.
- Fix: RST is held through every park that ends in closing (the table's park and the re-park) and
  falls with the closing's REF edge, so FB's first edge follows one period later, off by the
  ring's frequency error. The model's divider restarts there as well (Loop.divider_reset). Worst
  pair 2.18 / 2.50 / 2.72 us at tt / ss / ff; the cold start also gained (14.0 to 13.6 us at tt).

## REF's return searched at once (rtl/seq.sv)
- Symptom: the refstop case at tt relocked after REF's return only through a new band search
  (12.7 us), though the band still held the rate.
- Cause: REF_LOST reaches the REF domain when REF runs again; the sequencer marked the relock as
  quick (no search on LARGE) and told the gear, through a register, to drop LOCK a cycle later.
  In that cycle LOCK was still high, so the sequencer's S_RUN cleared the mark again, and the
  LARGE verdicts of the random phase then took the slip's new search (R4).
- Fix: ref_back to the gear is combinational from the same registers, so LOCK falls in the cycle
  the sequencer takes REF's return. The relock then takes 2.46 / 2.30 / 2.34 us with no search.

## A restart in lock left LOCK high for half a cycle with no leg (rtl/gear.sv)
- Symptom: the new cases that write N or D in lock failed the harness's guard "1x whenever
  LOCK": for half a REF cycle GEAR read 000 with LOCK high.
- Cause: the sequencer drops run at a rising edge; the gear register follows at the falling edge,
  but the gear's LOCK cleared on !run only at the next rising edge.
- Fix: the gear's LOCK output is its register AND run, so it falls with run.

## CI: the reacquisition's change added about 22 to 26 CPU minutes against 10 (.ci/run)
- Symptom: the clean-clone CI run of e23beae took 94 min 3 s and 646.2 CPU min on 8 cores against
  83 min 53 s and 583.1 for 813a389 (doc/ci_time.md).
- Cause: the transistor relock at tt runs 80 REF cycles past the settling run's 150 (settle 32.1
  CPU min at tt against 17.9; 8.75 with the loop bench alone); the table of N's codes (99 flops
  and their multiplexers) and REF's watchdog took the routed logic from 5 660 to 6 526 cells and
  the flow from 16.1 to 22.6 CPU min (20.6 beside two benches); the model bench's step-down and
  rate-change cases and its relock against 1x alone add about 1.3 CPU min a corner, the logic
  bench's new cases 1.3 in all. Decks that did not change read 10 to 20 % more CPU in the same
  run, so part of the rest is the machine's. The rate changes' 72 pairs were kept out of the logic
  bench (the model bench runs them on its own fit), which saved about 1.5.
- Fix: not made in this change. The relock's run could end once its 16 cycles under 100 ps are in
  (about 60 cycles, 2 CPU min less); the rcount gate's flop, which runs on every CKR edge with
  RGATE low in the loop's whole-loop decks, remains the largest cut (about 20). The ci_time row
  stays pending.

## Cal bench: 12-cycle count windows read the tap ladder's tail at ss (bench/cal_bench.py)
- Symptom: with every count window cut to 12 REF cycles and the middle tap's park dropped (76
  cycles a run), the rows stayed within 0.024 mV of the CI run of e23beae at all three corners,
  but a run at ss with 32-cycle low and high windows read up to 0.034 mV more in a single window.
- Cause: the clamp's switches settle in 4 to 5 ns, but the tail after a tap step is the tap
  ladder's (0.5 to 0.63 kOhm into the plates' 56 pF): about 30 ns at tt and 45 ns at ss, so at
  ss the high tap is still 1.66 mV off at its window's start and needs 7 to 8 cycles to fall under
  0.05 mV. A 12-cycle window then reads the REF/FB pattern's phases only on top of that tail.
- Fix: windows of 12 / 16 / 20 cycles at the middle / low / high taps (the tail at ss, then 12
  cycles: one period of the 10 % offset's phase pattern and one more), settles kept at the logic's
  15 cycles, 88 REF cycles a run against 151. Against the CI run of e23beae every cal row moved by
  0.029 mV or less (signoff sim signoff/dangearclock.toml cal at tt, ss and ff, 2026-12-26 18:32
  to 18:58 UTC); 9.5 / 10.3 / 20.2 CPU minutes a corner, one corner at a time, against 18.2 /
  17.8 / 38.6 in that CI run.

## Pump deck: every DC sweep point was found by gmin stepping (bench/pump_tb.sp, model/fit.py)
- Symptom: a DC-only run of the drawn pump (550 transistors, 2027 extracted capacitors) took 70 to
  110 CPU s a mismatch sample, with 2.5 s of parse and set-up.
- Cause: every point of every sweep fails Newton twice, from its neighbour and from a cold start,
  and is then found by gmin stepping from zero, about 490 iterations a point against 11 for a
  point that converges from its neighbour. It happens on the schematic too; no itl2, tolerance,
  gmin, gshunt or sweep-step setting changed it. Removing the idle buffers, the weak keepers and
  the 2x and 3x legs together still left 5 of 11 points failing; replacing the 1x drivers' pass
  gates with sources cured it. The node that blocks Newton was not found.
- Fix: `noopiter` skips the cold try (the gmin stepping starts from zero, so every point is the
  same), and code 22 is swept at the two points that are read: 65838 to 48460 iterations at tt,
  69.5 to 49.8 CPU s side by side, every printed figure the same to its last digit at tt (nominal
  and samples 1 to 3), ss and ff (signoff sim ... pump, 2026-12-26 18:09 to 18:45 UTC). The
  model's pump deck (fit_pump) takes the same option: 20 % fewer iterations at tt, 12 % at ff,
  its figures the same. itl2=10 on top halved the iterations again but moved pump_leg_ratio in
  its fifth digit; not taken.
- Later finding (2026-12-27): no point is ever tried from its neighbour. Under ngbehavior=hsa, which
  the start-up file that signoff writes for sky130 sets, ngspice solves each point of a dc sweep
  as a fresh operating point (11 separate `op` runs take the same 4399 iterations as the 11-point
  sweep and give the same currents to the last bit). From nodesets at a solution an `op`
  converges in 7 iterations, so the circuit is neither singular nor bistable. The figures hang on
  the path: source stepping moved the 1x up current by 1.2e-5 of itself (7 % of what
  mismatch_1x_pct reads). A mismatch sample now stops after the two sweeps that its row reads.

## Charge decks: no cheaper step holds the charge curve (model/fit.py)
- Symptom: the pfd_pre + 1x charge deck costs 5 to 7 CPU min a corner and runs six times in CI
  (three VCTRLs in the model bench, pfd_pre and pfd_tri at the lock voltage in the loop bench).
- Cause: over 99 % of it is the transient, 75 581 fixed 5 ps steps at about 2 Newton iterations
  each, 69 % of it in the devices. Every edge lies on the 5 ps grid, so the step's error is nearly
  the same in every window (0.3 to 3.7 aC against 2.5 ps steps: the slope 0.08 %, the offset
  0.006 ps). A 20 ps step moved the slope 5.2 %; adaptive steps (chgtol, trtol 0.3 to 7, tmax 20
  to 50 ps) moved it 0.14 to 0.66 % and the offset up to 0.15 ps, or cost more than 5 ps; windows
  15 ns apart would leave up to 15.8 aC of a pulse in the next window; three VCTRLs in one run
  save only 2.7 CPU s of set-up a deck (attempts at tt, 0.9 V, deck alone, 2026-12-26).
- Fix: the step stays; the decks save VC's current alone (1.78 to 0.49 GB, CPU within the
  machine's noise). The model bench at tt gave every figure the same and the committed fit
  (signoff sim signoff/dangearclock.toml model --corner tt, 2026-12-26 18:46 UTC).

## rcount: stopping its clock with RGATE low saves no loop CPU (cells/rcount.spice)
- Symptom: the gate's en flop and its clock buffers switched on every CKR edge while RGATE was
  low, which was taken for about 20 CPU minutes of the loop bench's whole-loop decks. With the
  clock stopped, three pairs of ten-cycle decks at tt, before and after side by side, took 8.07 /
  7.84, 7.24 / 7.57 and 7.28 / 7.30 CPU minutes, 11177 against 11185 time points.
- Cause: the 25 ps step limit of the whole-loop deck sets about 10720 of its time points, and every
  device is evaluated at every point whether it switches or not. rcount alone at 800 MHz with
  RGATE low went from 28.9 to 17.5 CPU s (35177 to 26624 iterations): about 0.2 CPU min a
  ten-cycle deck.
- Fix: the clock stop is kept for the power it saves (about 47 uA of the cell's idle current at
  800 MHz, 85 uW) with its rows held; the CPU cut is not there.
- Attempts on the way: a NOR at the ck stage (6.3 um on ckb against 3.78; at 60 % CKR duty ck
  never fell below 0.24 V at ss, rcount_gating_edges 5); a latch armed only while CKR is low, from
  the master's output or a GATE buffer (210 and 191 ps arming delays against a 167 ps low half:
  count_2g4 149, duty60 49 at tt); the input gate with a 0.42 um CKR nfet (ck's high phase 132 ps
  against 150, duty40 and duty60 51 at ss). The final gate with bits 2 to 11 at 1x failed
  rcount_gating_edges at ss (2): the moved 6/7 split put a 511 to 512 carry on a window's last
  edge, and at 1x that carry reaches Q9 2.52 ns later, after the bench reads the window (2.0 ns);
  bits 2 to 11 at 2x bring it to 2.02 ns. Every row then 0 at tt, ss and ff (signoff sim
  signoff/dangearclock.toml rcount, 2026-12-26 18:45 to 18:55 UTC). The carry's settling sits
  within about 10 ps of the bench's reading point at ss: the logic reads the count a REF edge
  later, so the product has 18 ns to spare, but the bench's margin is thin.

## Loop bench: one settled-loop run at the trimmed code was not landed (bench/loop_bench.py)
- Symptom: the loop bench rebuilt as review K7 asks (the settling run at code 35, then the RTL's
  trimmed code on a REF edge, 48 cycles, the 64 before the step, the 200 ps step with the RTL's
  gear in the loop, and at tt and ss the 1 % relock, its length 1.5 times the bench's own model
  relock plus 16 cycles) met every loop row at tt (signoff sim signoff/dangearclock.toml loop
  --corner tt, 2026-12-26 17:35 UTC: match_peak 0.594 %, match_40 0.803 %, relock_match 8.33 %,
  0.772 against 0.713 us), but the 64 cycles before the step still walked 0.018 ps a cycle with
  a 0.154 ps residual, and the run took 92.9 CPU minutes at tt against 92.6 in the CI run of
  e23beae (the combined run 47.4 against the settling run's and the step deck's 51.6).
- Cause: after the code change the transistors' lock point moves roughly as 1/I (25.6 ps at code
  35, about 29.6 at 31; the model's moves 1.5 ps), and the code's edge kicks VCTRL by 0.5 mV, so
  48 cycles do not settle the step's window; at ss (35 to 61) the move would be about -17 ps.
  With 80 cycles the window settled at tt (0.0006 ps a cycle, 0.066 ps rms; the run's deck alone,
  36.1 CPU min). But with the RTL's gear in the loop through the step, ff's error after the step
  runs about -183, -173 and -160 ps against a 155 ps early window: three SMALL verdicts where four
  raise LOL, and the specification holds the gear at 1x through the step's match.
- Fix: not landed. The next form holds the gear at 1x from the trim's settling through the step's
  41 cycles (the RTL's verdict inputs held at LOCK meanwhile, so its state is that of a loop in
  lock when the relock starts), and runs at ss and ff before it replaces the step deck; the
  pfd_pre + 1x charge deck at the trimmed code would let the model follow the lock point's move.
  K7 stays on the pending list. The same form (80 cycles after the trim) at ff, the loop bench
  alone (signoff sim signoff/dangearclock.toml loop --corner ff_m40C_1v89, 2026-12-26 21:07 to
  21:53 UTC, on the tree before the cuts of 3aeb74d): the gear stayed at 1x through the step, which
  the bench checks, with match_peak 2.84 %, match_40 4.85 %, a walk of 0.00018 ps a cycle and a
  residual of 0.037 ps before the step (static 20.55 ps at code 31 against 14.97 at 35); ss not run.

## CI: the order of the sign-off's runs is the locked rows' (make signoff)
- Symptom: in a clean-clone CI run of e1a4be0 on a second machine of the same kind the
  calibration bench at ff started 96 minutes in and ran 34, the last run to end; a model of the
  sign-off's queue with the CI run of e23beae's own wall times puts its ff run from 72.0 to 91.7
  minutes there (94.1 measured in all).
- Cause: signoff submits each bench's runs in the order of the rows that first name it, the
  specification's rows first: ring, model, loop, the pump's 32 runs, logic and flow, then the
  project's rows (rcount, cal, the deck benches). The project cannot reorder the locked
  rows, and six or seven cores for the models configuration let the model and ring benches
  start together, which ran the model bench past half its time before (a CI run of 81a3298).
- Fix: the runs queued ahead of the cal bench are cheaper (the pump's samples about 30 % less
  CPU each) and its own runs take half their time, so it ends sooner; the cores stay five, two
  and one.

## Bias: the cell oscillates at ss, -40 °C, 1.71 V and at ff, 125 °C, 1.89 V (cells/bias.spice; not mended)
- Symptom: `make crossings` (2026-12-22) gave bias_startup 6.96 µs at ss_m40C_1v71_rclow, read as a
  slow start-up; the currents cross their 1 % band until 40 ns before the bias bench's 8 µs run
  ends. The same condition with R and C high, and ff at 125 °C and 1.89 V (no crossing run covers
  it), were seen failing in runs outside the project's benches, whose logs are not kept.
- Cause: at ss, -40 °C, 1.71 V the beta multiplier and its start-up device oscillate and never
  settle, and the bench reads the start-up as the last 1 % crossing (`cross=last`), so the figure
  is the run's length, not a start-up time. At ff, 125 °C, 1.89 V the pump reference's OTA loop
  oscillates, and IBN_RING, which follows VDD, lies further above 23 µA than at 1.71 V. What in
  either loop sets the oscillation was not measured.
- Fix: none yet. `crossing_bias` and the datasheet's operating conditions say that the cell does
  not settle there, and the crossing table's generator prints it beneath the table. The ring's
  28 kHz reference filter keeps most of it out of the ring; no row of the specification was seen
  lost to either. The resistor-set reference on the pending list is the next step.

## Loop: a trim at 27 °C holds while the die warms, and the bandwidth falls under 1.0 MHz (rtl/seq.sv, rtl/ntable.sv; not mended)
- Symptom: at tt, with the band and code that the logic trims at 27 °C and 1.8 V for N = 8 and
  N = 16 held while the die warms to 125 °C, the loop keeps lock and the bandwidth falls to about
  half of 1.0 MHz with the phase margin under 50° (seen failing in a run outside the project's
  benches; no bench here measures a change of temperature after the trim). The datasheet had
  said that the logic's new search after a loss serves for a fixed band's drift.
- Cause: the trim sets the code from the ring's local slope at the temperature of the trim. VCTRL
  stays inside its band, so no loss is seen and nothing searches or trims again; a write of N or D
  parks on the table's codes, which carry that N's first lock's trim.
- Fix: the words. The datasheet's lock-and-relock section, `ring_drift` and the rate change now
  say that the bandwidth and phase margin hold at the temperature and supply of the trim and that
  CTRL.restart trims again. A trim while locked is not built.

## CI: the run passed 120 minutes on a slower machine of the same kind (.ci/run)
- Symptom: the clean-clone CI run of e4fc712 took 118 min 3 s and 878.8 CPU minutes on 8 cores; the
  same commit's CI run elsewhere was stopped at its 120-minute limit as the models configuration's
  sign-off printed its last checks, before its verdict. The CI run of 3aeb74d on a faster machine took 71 min 38 s and 516.8.
- Cause: the sign-off is bound by CPU: 878.8 CPU minutes over 118 minutes keep 7.4 of the 8 cores
  busy, so the wall time follows the CPU total, and that machine's CPU gave 1.6 to 1.7 times the
  CPU minutes of the faster one for the same decks (the ring bench's 25.3 at tt against 15.6).
  The loop bench, queued behind the ring and model benches, is the last to end.
- Fix: less CPU for the same rows, corners and samples: the ring decks chain a band's points in one
  transient (bench/ringchar.py, T_SEG); the behavioural settling run and step deck take a 200 ps
  step limit against 100 (bench/loop_bench.py, B_MAX_STEP); a mismatch sample of the pump deck
  stops after the sweeps its row reads (bench/pump_tb.sp); the loop bench's ten-cycle runs and
  pfd_tri charge deck go to whichever of its two chains is free first. What each cut measured is
  beside it. The clean-clone CI run of abe61e5 with them, on the same slower machine, took 121 min
  24 s and 838.6 CPU minutes (exit 0, the same verdicts): the CPU fell 4.6 %, and a loop bench run
  beside it for its first 30 minutes, but the wall did not fall, because the loop bench at ff
  waited 45 minutes for a model bench to end and then ended last (doc/ci_time.md). make signoff
  now gives the models configuration six cores and the pump configuration one, so that the three
  loop benches start as the ring benches end (a model of the queue on that run's wall times: 97.7
  minutes of runs against 115.9); no CI run has been made with six. Not taken: the
  analog error control that XSPICE holds at trtol 1 set back to 7 (xtrtol=7), which halved the
  settling run's CPU but moved the step deck's undershoot by 14 %; ngspice's device bypass, which
  took VCTRL 0.2 V off within ten cycles.

