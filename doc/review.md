# Review table

One row for each finding of the design review of the plan (R1 to R8), of the review of the
first loop (F1 to F11), of the review of the drawn blocks (G1 to G5) and of the review of the
gear-held loop (H1 to H4) and of the review of the built specification (J1 to J4), all in *dangearclock: design review of the architecture*, and for each
case of the second review of the plan (S1, S2; `doc/design_review.rst`). Each names the test or run
that guards it and its state. "Built" means the guard exists and runs in CI (`signoff run
signoff/dangearclock.toml`, or pytest); a guard or a figure still open is also a row of
`signoff/pending`. Figures are those of the clean-clone CI run named in README.md unless a row says
otherwise.

| finding | guard | state |
|---|---|---|
| R1 level-reading detector never sees lock at odd N | `seqdet` bench: edgeshape + seqdet with fbdiv's FB high time at N = 9, 15, 16 and REF duty 45, 50, 55 % (`seqdet_lock_every_cycle`); `edgeshape` bench for W and its mismatch; logic-bench cases at every N 8..16 | built, met at tt, ss and ff |
| R2 800 MHz in no band at ss | `ring` bench at every corner (coverage, overlap, inner coverage, f at VCTRL = VDD); `fbdiv` bench at 800 MHz and 1.6 GHz, and at 2.0 GHz at ff (`fbdiv_counts_2g0`) | built; coverage and overlap met; fbdiv miscounts at 1.6 GHz at ss (above the ring's ss maximum) and the ring's ff maximum (2.25 GHz) is above the 2.0 GHz checked: pending `fbdiv_counts`, `fbdiv_ring_ff_max` |
| R3 gear left 1x while flagged locked | logic bench: 1 % reference steps up and down at N = 8 and 16 on every fitted corner, GEAR = 1x whenever LOCK = 1, LOL set, relock under 4 µs (`logic_gear_held`); fault `gear_leaves_1x_on_small` | built, met |
| R4 band search at a band edge, unbudgeted retry | logic bench: rates across every band boundary, 1, 2 and 5 % beyond both ends of the range (BAND_FAIL, no LOCK, within 1250 REF cycles), -15 % tuning shift after lock at N = 12 and 16 | built, met on the three fits |
| R5 ADC clocked during search; runt pulses on a D write | `outdiv` bench toggling OE and D at many CKR phases (`outdiv_no_runt`); logic bench: OE = 0 whenever LOCK is low, checked every half cycle of every case | built, met |
| R6 bandwidth trim does not close over R and C corners | model bench: N 8..16 × corner × ΔC ±2 × trim ±1 LSB with the RTL's codes; pytest of the count error (`tests/test_model.py`) | built; bw_min, margin and 3x met, bw_max missed at every corner (pending `bandwidth_max`, F2) |
| R7 transistor loop runs would not fit CI | replaced by F1's two runs; every bench logs its CPU time per corner, CI prints its wall time and CPU minutes | built |
| R8 40-cycle match would compare static offset | pytest of the comparison on the model against itself (+10 % gain, +20 ps offset) and of the loop bench's comparison (`tests/test_model.py`, `tests/test_loopmeas.py`) | built, pass |
| S1 a PFD dead zone removes loop gain at lock | `pfd` bench (`pfd_pre_dead_zone`, `pfd_pre_slope`); the model takes the pfd_pre + pump charge curve with its slope at the lock point, for the bandwidth and for the jitter row's shaping (the pump's gain I times that slope at the RTL's code at N = 16) | built; judged by the bandwidth rows and the jitter row |
| S2 drift after lock, no new search after a loss | ring bench `ring_drift` (a fixed band from -40 °C at 1.89 V to 125 °C at 1.71 V against the control range left); logic bench `lostlock` case: a new search 8 µs after a loss not regained | built; the logic half met, the drift missed (416 % of the range left at ss, pending `ring_drift`) |
| F1 loop run starts in lock and does not fit CI | loop bench: the settling run (behavioural ring and dividers, RTL gear through d_cosim) and the ten-cycle runs on transistors alone; rows `loop_locks`, `loop_locks_tt`, `loop_transistor_count`, `loop_transistor_correction`; CI's time printed | built; locks at tt, ss and ff; the ten-cycle runs hold the code that the RTL's trim sets (0.46 of the start at ss); CI 67.7 minutes against its 45 aimed at, every bench under half its minutes (CI run of 76568da; pending `ci_time`) |
| F2 the trim measures a secant the loop never sees | ring bench `ring_slope_linearity`; the model bench prints the slope error at every N and corner and judges bandwidth after the RTL's trim | built; missed (pending `ring_slope_linearity`, `bandwidth_max`) |
| F3 no junction areas, no internal wire loads | ad, as, pd, ps on every device and an estimated wire load on every internal net of every block; ring coverage at ss with margin (band 0 at 1.4 V: 1001 MHz at ss) | built |
| F4 CI depends on the machine's Python | .ci/run and the Makefile install into a virtual environment of their own (build/venv); CI run with an empty HOME | built |
| F5 pump UP source leaves saturation at the top | pump rows `pump_up_headroom` (codes 22, 35, 63 at 0.9 and 1.4 V) at every corner | built, met (0.49 % at ss) |
| F6 ring noise and control range set by small devices | the V-to-I's headroom at ss; the jitter row's common-mode sources (the bias lines' and V-to-I chain's .noise through the ring's df/dV of each line, model bench) | built; the bias lines and V-to-I chain give 18.8 / 15.1 / 17.2 ps of the jitter row's 23.6 / 20.1 / 21.1 (CI run of e089fbf); three attempts on the chain in doc/failures.md, none taken; pending with the jitter row |
| F7 a narrower tap pair does not rescue the trim | the trim keeps the 0.5/1.3 V pair; ring slope row at every corner | built; slope missed (as F2) |
| F8 a settling run that stops at LOCK + 32 fails a correct loop | settling run of a fixed 150 REF cycles from a 1 ns error; `loop_locks` and `static_phase_error` at every corner | built, met at tt, ss and ff (CI run of 4838875); missed at ss in the CI run of bb2a0da, where pfd_tri toggling in the 1x gear moved the lock point (doc/failures.md); met at ss with pfd_tri held in that gear (loop bench, signoff sim, 2026-12-24 16:33 UTC: +39.9 ps, within 10 ps from 2.46 µs) |
| F9 correction row failed loops with a static offset | `loop_transistor_correction` on half the difference of the lead and lag runs; pytest of the difference in both orders, a sign error and a dead path | built |
| F10 empty peak match; ten cycles cannot see the gain | `model_match_peak` on the undershoot; project row `loop_model_deviation` (ten-cycle response against the model, ≤ 10 % of the start) | built |
| F11 gears slower than 1x alone | lpf R follows the gear (`lpf_gear_ratio_2x`, `_3x`); 2x → 1x after 4 LOCK verdicts in rtl/gear.sv; model bench `gear_speedup` ≥ 1.2 | built |
| G1 the drawn pump's 1x charge slope triples on its extraction | `pump_pulse` bench in signoff/pump.toml on the extraction at every corner: pulse-charge slope within I ± 5 % from pfd_pre's shortest pulse to three times it, at 0.5, 0.9 and 1.3 V (`pump_pulse_slope`), with the steering gates' swing; the model fits pfd_pre + 1x charge at 0.5, 0.9 and 1.3 V and takes it at its VCTRL; the loop bench fits it at its own lock voltage | built; the gates swing fully at every corner; the slope row missed: 8.00 / 7.03 / 12.37 % on the compact drawing with the idle buffer's 1:4 mirrors (tt / ss / ff; `signoff run signoff/pump.toml`, 2026-12-24 08:27 UTC; 7.97 / 7.13 / 12.43 % before the buffer, 8.12 / 6.63 / 16.48 % on the drawing before, 15.6 to 37.7 % on the first redrawing); pulses still in flight in their steering drivers bend the first secant; pending `pump:spec:pump_pulse_slope`, four attempts |
| G2 rows judged on schematics that the specification judges on extractions | layout keys of pfd_pre and the pump in signoff/dangearclock.toml (capacitance), schematics without wire estimates; signoff/pfd_pre.toml and signoff/pump.toml (DRC, LVS, extraction, rows) and the layout fault in `make test` | built; every row of the models configuration is read on both extractions (CI runs of 40f21a0 and 4838875); pfd_pre SIGNOFF PASS, pump SIGNOFF OPEN; the rows that miss on them are pending under their own keys (on the compact pump with the 1:4 idle buffer: bandwidth_min at ss, bandwidth_max at every corner; model bench, 2026-12-24 08:27 UTC) |
| G3 no single trim constant holds the bandwidth while the trim counts the secant | rtl/bw_trim.sv counts the ring's own cycles (cells/rcount.spice, N times finer than FB's edges) over 64 REF cycles at the 0.5, 0.9 and 1.3 V taps and sets the code from the local slope of the quadratic through them at its own lock point (model/pllmodel.py's `trim_quad`, bit for bit); model bench `bandwidth_min`, `bandwidth_max` after the RTL's trim at every N and corner, each count ±1 and the code ±1 LSB; `rcount` bench at every corner; pytest tests/test_model.py and cocotb tests/logic/test_trim.py with known answers | built; figures per corner from the CI run named in README.md |
| G4 a fixed band cannot hold lock over temperature | ring bench `ring_drift`; logic bench's lost-lock case | guard built, fix not built (pending `review_G4_drift`, `ring_drift`) |
| G5 the step match compares two loops that share the fitted ring | `make stepcheck`, outside CI: the whole transistor loop at tt with both extractions, in lock, 16 cycles, a 200 ps step, 41 cycles, against the model (bench/stepcheck.py) | built; `make stepcheck` (2026-12-23, 20:36 to 21:15 UTC, beside a CI run): match peak 5.67 %, match at 40 cycles 8.25 % (undershoot 64.1 ps loop, 60.5 ps model; error after 40 cycles 57.6 and 52.9 ps); on the compact pump 47.7 and 49.6 % (2026-12-24, 08:36 UTC; pfd_tri toggling in the 1x gear, doc/failures.md), and with pfd_tri held in that gear 11.6 and 16.3 % (2026-12-24, 17:14 to 17:55 UTC: undershoot 48.2 ps loop, 53.8 ps model; after 40 cycles 36.4 and 42.3 ps), 54.5 CPU minutes |
| H1 the 3x leg pumps against the calibration clamp | rtl/gear.sv: no gear bit while the loop is open (run low), and rtl/pll_ctrl.sv moves CAL on REF's falling edge with the gear, so CAL and a leg never overlap; logic bench `logic_cal_no_leg` (REF cycles with a gear bit set while CAL is high, every case of every fit); fault `gear_3x_under_cal`; `cal` bench on transistors (bias taps, edgeshape, both detectors, seqdet, the pump's extraction, the filter; FB 10 % fast and slow; each tap for its park and count window): `cal_vctrl_clamp`, `cal_x_clamp`, `cal_tap_model` (≤ 5 mV) | built; figures in README.md's table |
| H2 the lock window and the pump's lock point are designed apart | loop bench: seqdet's LOCK window on each side (edgeshape + seqdet, the model's ramp deck) and row `loop_lock_window_margin`: the settled loop's |static phase| plus its peak-to-peak over the settling run's last 32 cycles, from the window's edge on its side, at least 40 % of that side's τw; the lock points of pfd_pre + 1x and of pfd_tri + 2x at the lock voltage, and row `gear_jump_2x_1x` (their difference, at most 20 ps) | built; CI run of cc6a1a1, tt / ss / ff: static phase 25.9 / 39.1 / 15.2 ps, peak-to-peak 2.0 / 24.9 / 1.6 ps, τw on the loop's (late) side 195 / 285 / 145 ps, margin 85.7 / 77.5 / 88.5 % (met); lock points +28.1 / +22.9 / +18.7 ps (1x) and -20.9 / -33.3 / -13.6 ps (2x), jump 49.0 / 56.2 / 32.3 ps, missed (pending) |
| H3 the step match is taken on a loop that has not settled | loop bench: the step deck starts at the lock point of its own model fit (error, VCTRL, X) and runs 32 cycles before the 64 of the step's mean, the model steps from its own settled loop; row `model_match_settled` (the drift over the 64 cycles, at most 0.2 ps a cycle; over it the match figures are not given); `make stepcheck` starts the same way | built; CI run of 813a389, tt / ss / ff: drift 0.0005 / 0.018 / 0.009 ps a cycle (met), match 1.16 / 1.69 / 3.42 % at the undershoot and 2.38 / 1.69 / 3.54 % at 40 cycles, with VCTRL's load apart from the filter (the pump's port, 0.88 pF) in the model's C2 and the charge decks read by the trapezoid integral (doc/failures.md); CI run of cc6a1a1: start 27.9 / 24.1 / 19.4 ps, drift 0.002 / 0.011 / 0.014 ps a cycle, match 9.14 / 5.94 / 13.4 % at the undershoot and 6.82 / 5.94 / 19.9 % at 40 cycles (7.35 / 2.81 / 10.8 and 5.4 / 2.15 / 16.3 % from the unsettled start, CI run of 585c6ab); `make stepcheck` ran only in its test mode on the new start (STEPCHECK_TEST=1 at tt, 2026-12-25 08:36 to 08:48 UTC: the whole loop's first error 28.98 ps), not in full |
| H4 charge kicks on the stage nodes cannot see the ring's common-mode noise | the jitter row with each source's share (model bench, `jitter_ps`, `jitter_<source>_ps`, `jitter_share_<source>_pct`): the stage-local sources through the ISF of 48 kicks a node and .noise at 16 bias points, the lines and IBN_RING through df/dV from stepped runs and .noise at the operating point, the pump weighted by its conduction share, each through the trimmed loop at N = 16; `make jittercheck`, the free-running ring with seeded noise against the ISF's prediction (outside CI, doc/jittercheck.md) | built; the jitter row missed at every corner, 23.6 / 20.1 / 21.1 ps at tt / ss / ff (CI run of e089fbf), 90 % of it the ring's common-mode sources; the cross-check agrees with the ISF within 9 % (doc/jittercheck.md); pending `dangearclock:spec:jitter` |
| J1 the lock-window margin leaves out the loop's random error | loop bench: row `loop_lock_window_margin` is (τw − \|static\| − peak-to-peak − kσ) / τw on the loop's side, at least 40 %; σ is the rms REF-to-FB error at the detector from the jitter decks (bench/jitter.py, bench/edgenoise.py) run in the loop bench at N = 16 on its band, lock voltage and trim code through its own model fit's sampled L: the ring, its lines, IBN_RING and the filter resistor through 1/(1+L), folded at FB's edges; the reference, edgeshape and fbdiv through 1/(1+L); pfd_pre and the pump through L/(1+L); outdiv and obuf left out; integrated from 10 kHz to f_ref/2; k from one false LOL a day with four SMALL verdicts in a row (model/noise.py `lol_k`); `lock_sigma_ps` and `lock_k` printed beside the margin; pytest tests/test_loop_sigma.py, tests/test_noise.py | built; figures per corner from the CI run named in README.md |
| J2 the flow's DRC count checks metal only | flow bench: the routed GDS through the sky130A kit's KLayout deck sky130A_mr.drc with its front-end, back-end, off-grid and floating-metal rules on (flow/run.sh), its marker count the row `flow_drc` (the bench fails on a missing, unparsed or partial report: a rule group switched on but absent from it); the detailed router's own count, row `route_drc_errors` (at most 0) | built; figures from the CI run named in README.md |
| J3 the settled-step row tests the slope alone | loop bench: `step_resid_ps`, the rms of the step deck's error about its least-squares line over the 64 cycles before the step (bench/loopmeas.py `line_residual`), row `model_match_residual` at most 0.3 ps, set between the settled decks' 0.07 to 0.14 ps and the same decks' 0.70 to 1.12 ps while still ringing from their start (CI run of 229cf56's records); pytest tests/test_loopmeas.py (a line plus a known ring, a pure line, a ringing model loop that passes the slope and fails the residual) | built; figures per corner from the CI run named in README.md |
| J4 the jitter budget has no supply term | model bench (bench/jitter.py's supply decks): df/dVDD at the 800 MHz lock point of the trimmed band at N = 16, stepped ±5 mV, one ring fed by the bias cell and one by an ideal 20 µA, each run from its own operating point; an .ac of the ring's filtered IBN_RING line against VDD for the bias path's shape; the jitter of 1 mV rms of white supply noise from 10 kHz to 25 MHz through the trimmed loop's 1/(1+L); figures `supply_pushing_mhz_per_v`, `supply_pushing_ideal_ibn_mhz_per_v`, `jitter_supply_1mv_ps`, in the datasheet's jitter section; pytest tests/test_supply.py | built; figures per corner in the datasheet from the CI run named in README.md |
| K1 a write or restart during the band search or the trim is not taken | aborts of band_search and bw_trim from the sequencer; logic-bench cases stepped through S_SEARCH, S_TRIM and S_REPARK on every fit; an assertion on a start that meets a busy block | not built (pending `review_K1_abort`) |
| K2 one missing REF edge costs a full search | the FB domain's missing-edge detector and a quick return; the REF-stop cases at 20 ns to 10 us, N = 8, 12, 16, every fit | not built (pending `review_K2_ref_gap`) |
| K3 the planned 1.5 V supply cannot carry the ring's tuning chain at ss | the ring bench on the regulated supply at every corner and the crossing corners, the chain's saturation margins at VCTRL 1.4 V | not built (pending `review_K3_supply`) |
| K4 the regulator's rejection targets do not reach its own 2 ps | the supply rows (pushing by frequency, jitter per mV rms) at every corner | not built (pending `review_K4_rejection`) |
| K5 two configurations sit in signoff/ that CI does not run | `make configs`, which `make signoff` (and so CI) runs first: every file in signoff/*.toml is run by `make signoff` or included by one it runs, else the target fails; the crossings and the step check moved to once/ (once/crossings.toml, once/stepcheck.toml), run by `make crossings` and `make stepcheck` | built |
| K6 the watchdog's neighbour band keeps the first band's trim (minor) | the watchdog's neighbour case checks the trimmed bandwidth of the band it ends in | not built (pending `review_K6_neighbour_trim`) |
| K7 the transistor loop's step and relock run at the reset code, not the trimmed one | one loop-bench run at the reset code, then the RTL's trimmed code, its 200 ps step with the gear held at 1x and (tt, ss) the 1 % relock, the model from the run's state at each event; `model_match_peak`, `model_match_40` at the trimmed code, `loop_relock_match` at tt and ss | not built (pending `review_K7_trimmed_code`; an attempt in doc/failures.md) |
