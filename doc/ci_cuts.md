## The cuts in the CI run of 3aeb74d, and the figures they touch

Against the CI run of e23beae (94 min 3 s, 646.2 CPU min): 71 min 38 s and 516.8 CPU min, exit
0, the same rows, corners, samples and faults (75 of 82 spec items passed in both, every miss
pending, faults 3 of 3). Decks that did not change took 10 to 20 % less CPU in this run than in
that one (the loop's step deck 44.5 against 55.4, its settling run 62.1 against 75.2): the
machine was less crowded, so a cut's own share is the side-by-side figure given with it. Every
other figure of the README's two tables is the same to its last printed digit in both runs.

| cut | CPU, CI run of e23beae → 3aeb74d | figures it touches, e23beae → 3aeb74d (tt / ss / ff) | reason for a move |
|---|---|---|---|
| cal bench: count windows of 12 / 16 / 20 REF cycles after the tap ladder's tail, 88 cycles a run against 151 (bench/cal_bench.py) | cal 74.5 → 36.3 | cal_vctrl_clamp 0.538 / 0.464 / 0.584 → 0.556 / 0.451 / 0.613 mV; cal_x_clamp 0.0764 / 0.34 / 0.0432 → 0.0792 / 0.341 / 0.0464; cal_tap_model 0.236 / 1.68 / 0.0991 → 0.219 / 1.67 / 0.0982 | each tap step now falls at another REF/FB phase, which moves a single window's figure by up to 0.06 mV; every row within 0.03 mV (doc/failures.md) |
| pump deck: noopiter, code 22 at its two read points (bench/pump_tb.sp) | pump deck's analysis time 55.2 → 39.2 wall min (32 runs at tt, 2 at ss and ff) | none: pump_mismatch, pump_mismatch_corners, pump_up_headroom, pump_leg_ratio the same | |
| pump_pulse deck: noopiter (bench/pump_pulse_tb.sp) | 26.4 → 27.3 wall min (its transients' iterations unchanged; 3 % fewer in all) | none | |
| model's pump deck: noopiter (model/fit.py) | model fit_pump 9.6 → 8.1, loop fit_pump 2.4 → 1.7 | none | |
| charge decks: VC's current saved alone (model/fit.py) | model fit_pfd decks 52.6 → 51.6, loop fit_pfd and fit_pfd_tri 35.7 → 27.5 (the same decks side by side: -9 % and +3 %) | none | |
| ring decks: each run ends at the last edge it reads; the start-up deck's step from its band's period (bench/ringchar.py, bench/ring_bench.py) | ring 57.5 → 48.9 | ring_startup_bfast_step 0.00547 / 0.00365 / 0.00984 → 0.00553 / 0.00367 / 0.00998 | the start-up deck's step (a 50th of the period of a ring 1.15 times its band's speed, against a fixed 1.2 GHz guess) and its EN ramp written at 6 digits (at 4 the ramp was a step) |
| loop bench's lock-window sigma from the jitter decks' detector mode (bench/jitter.py, bench/edgenoise.py) | loop sigma 14.9 → 5.0 | loop_lock_window_margin 51.4 / 57 / 48.2 → 51.3 / 57.1 / 48.5 % | sigma within 0.07 % of the full decks at each corner (bench/jitter.py, DET_KICKS); the rest is the settled error's move below |
| rcount's clock stopped with RGATE low, bits 2 to 11 at 2x (cells/rcount.spice) | none measurable (loop lead 24.2 → 21.3, lag 23.8 → 22.3, align 7.0 → 6.0, as the unchanged decks fell) | power 6.81 → 6.73 mW; reference_spur -64.8 / -67.7 / -54.7 → -64.4 / -67.9 / -55.9 dBc; loop_model_deviation 3.27 / 6.11 / 3.91 → 2.88 / 6.09 / 5.95 %; loop.ten_start_lead_ps 149.0 / 149.5 / 149.5 → 148.5 / 149.5 / 147.6, loop.ten_start_lag_ps -149.2 / -150.0 / -148.1 → -149.7 / -150.0 / -152.3; static_phase_error 25.4 / 39.3 / 15.1 → 25.6 / 39.2 / 15.1 ps; loop.settled_pp_ps 1.81 / 25.3 / 1.77 → 1.9 / 25.2 / 1.7; model_match_peak 1.16 / 1.69 / 3.42 → 1.62 / 2.33 / 2.32 %; model_match_40 2.38 / 1.69 / 3.54 → 2.42 / 2.33 / 2.14 %; model_match_settled 0.000548 / 0.018 / 0.00907 → 0.000625 / 0.0214 / 0.0192 ps a cycle; model_match_residual 0.099 / 0.158 / 0.0999 → 0.0477 / 0.18 / 0.129 ps; loop.step_start_ps 24.3 → 24.4 at ss, 18.3 → 18.2 at ff; loop.model_drift_ps 6.59e-11 / 2.62e-07 / 5.2e-17 → 1.09e-16 / 2.62e-07 / 1.41e-16 | rcount no longer switches with CKR in the whole-loop decks (47 uA less at 800 MHz) and loads CKR with 2.2 fF against 2.6: the ten-cycle runs start at other phases of the ring (the align run's first FB edge), and the lock-voltage fit, which holds rcount on the ring's side, gives the behavioural ring of the settling run and the step deck a curve a little apart, so the step deck starts from another lock point. Every row stays met, the nearest loop_model_deviation at ff, 5.95 against 10 |
| configurations run outside CI in once/, `make configs` (review K5) | none | none | |
