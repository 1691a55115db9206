## The cuts in the CI run of abe61e5, and the figures they touch

Against the CI run of e4fc712 on the same slower machine (118 min 3 s, 878.8 CPU min; that
commit's CI run on another machine was stopped at 120 minutes): 121 min 24 s and 838.6 CPU min,
exit 0, the same rows, corners, samples and faults (75 of 82 spec items passed in both, every miss
pending, faults 3 of 3; pfd_pre SIGNOFF PASS, pump SIGNOFF OPEN on pump_pulse_slope). Per-deck CPU
on this machine is 1.6 to 2.1 times that of the CI run of 3aeb74d on a faster machine (the tables
above against that run's, which this file replaced), and side-by-side runs of the same deck moved by 30 % with the load,
so each cut's own share is its side-by-side figure. During the first 30 minutes a loop bench at
tt ran beside this CI run (signoff sim, two ngspice), so its CPU and wall are somewhat high. The
wall time did not fall: the loop bench at ff waited for a model bench to end (it started 45
minutes in, ran 71.6 and ended last; Makefile, make signoff). The figures below are this run's
against the CI run of 3aeb74d, the last whose figures the README gives; every other figure of the
README's tables is the same to its printed digits.

| cut | CPU, side by side before and after | figures it touches (tt / ss / ff) | reason for a move |
|---|---|---|---|
| ring decks: a band's points after its first two chained in one transient, VCTRL stepped after each point's last edge and the periods read 5 ns after the step (bench/ringchar.py, T_SEG); the ring bench's and the model fit's band decks and the drift curves | ring bench at tt 23.1 → 18.6 CPU min, its band decks 15.0 → 11.3 (signoff sim, 2026-12-27, both versions side by side) | band_overlap 50.4 → 50.3 % at ss, 53.3 → 53.1 at ff; band_edge_margin 5.49 / 7.55 → 5.53 / 7.53 % at ss / ff; ring_slope_linearity 62.0 / 66.2 / 40.9 → 62.3 / 66.5 / 41.0 %; ring_inner_tuning 7.97 / 6.40 / 8.70 → 7.99 / 6.42 / 8.69 %; ring_band_step 10.6 → 10.7 % at ss; ring_drift 332.7 / 422.9 / 729.6 → 332.9 / 423.4 / 729.7 %; through the model's fit: bandwidth_min 1.06 / 1.20 → 1.02 / 1.24 MHz at ss / ff, bandwidth_max 1.26 → 1.27 at ss, phase_margin 57.5 / 59.2 / 54.2 → 57.4 / 59.0 / 54.6 deg, bandwidth_3x 2.14 / 2.07 / 2.35 → 2.12 / 2.06 / 2.34 MHz, jitter 8.04 / 8.17 → 8.03 / 8.18 ps at ss / ff, cold_lock 14.1 → 14.0 us at ff, relock 0.929 → 0.931 us at ss, rate_change 2.72 → 2.70 us at ff, gear_speedup 1.30 / 1.25 → 1.31 / 1.26 at tt / ss | each chained point's period is read from a ring that was already running, not 15 ns after EN: within 0.009 % of its own run (band 5 at ss over 1.4 to 0.4 V); slopes from 50 mV differences move by up to 0.4 % of themselves. The model's figures move through the trim: its counts are whole ring cycles, so a frequency 0.01 % off can move a count and the code by one LSB; bandwidth_min at ss, 1.02 against 1.0, is the nearest to its limit |
| behavioural settling run and step deck at a 200 ps step limit against 100 (bench/loop_bench.py, B_MAX_STEP) | at ss: settling run 32.8 → 23.8, step deck 26.6 → 18.4 CPU min (the decks of one loop bench run against the same decks alone beside it) | model_match_peak 1.62 / 2.33 / 2.32 → 0.916 / 1.58 / 2.06 %; model_match_40 2.42 / 2.33 / 2.14 → 1.65 / 1.58 / 1.05 %; model_match_settled 0.000625 / 0.0214 / 0.0192 → 0.000181 / 0.0158 / 0.00086 ps a cycle; model_match_residual 0.0477 / 0.18 / 0.129 → 0.0253 / 0.0955 / 0.0596 ps; static_phase_error 25.6 → 25.7 ps at tt; loop_lock_window_margin 51.3 / 48.5 → 51.5 / 48.6 % at tt / ff; loop.settled_pp_ps 1.9 / 25.2 / 1.7 → 1.39 / 25.0 / 1.66; loop.step_start_ps 24.4 / 18.2 → 24.3 / 18.3 at ss / ff; loop.model_drift_ps 1.41e-16 → 2.1e-17 at ff; loop_relock_match 11.765 % the same | every error of the settling run within 0.54 ps and of the step deck within 0.39 ps at ss; the undershoot 43.20 → 42.78 ps there |
| the loop bench's ten-cycle runs and pfd_tri charge deck go to whichever of its two chains is free first (bench/loop_bench.py) | none: the same decks; at tt the chain with the settling run and its relock no longer also runs a ten-cycle run and the charge deck | none | |
| pump deck: a mismatch sample stops after the two code-35 sweeps that pump_mismatch reads; VDD's level read from its source, not an operating point (bench/pump_tb.sp; also bench/pump_pulse_tb.sp) | a sample's analysis 95.3 → 15.1 and 19.1 s at tt (samples 1 and 2) | none: every printed figure the same to its last digit | |
