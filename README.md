# dangearclock

dangearclock is a sampling-clock PLL for a multi-rate ADC on SKY130 at 1.8 V (±5 %, -40 to 125 °C).
It takes a 50 MHz reference and delivers 50 to 800 MHz into the ADC's 150 fF clock pin. A precharge
PFD drives a 1x charge-pump leg once locked; a tri-state PFD drives the 2x leg (small error) and the
3x leg (large error) during acquisition; a state-sequence detector with a REF/2 toggle tells large
error, small error and lock apart. The ring is a three-stage current-starved oscillator with a
4-bit MIM band bank; a TSPC divider (N = 8..16) closes the loop at 400 to 800 MHz and an output
divider (1, 2, 4, 8) gives 50 to 800 MHz.

Status: every analog block exists as a first-cut transistor subcircuit on the kit's devices, and the
whole transistor loop locks at tt, ss and ff (loop bench); its static phase error at ss is still
over its limit. The logic (start-up, band search, trim, gear
policy), the z-domain model, the layouts and the jitter, spur and model-match rows are not built
yet: `signoff/pending` lists each with its reason.

## Block diagram

```
                +-----------+ REFP,FBP   +---------+ UP1,DN1
REF --+-------->| edgeshape |--+-------->| pfd_pre |----------+
      |   +---->|           |  |         +---------+          v
      |   |     +-----------+  |         +---------+    +-----------+
      |   |                    +-------->| seqdet  |    | pump      |
      |   |     +---------+ UP,DN        | + REF/2 |    | 1x 2x 3x  |--VCTRL--+--[lpf]
      +---|---->| pfd_tri |------------+ +----+----+    | TRIM GEAR |         |
          | +-->|         |            |      |         +-----------+         v
          | |   +---------+            +------|--------------^           +--------+ CKR
          | |                                 | LARGE SMALL LOCK         | ring   |--+--> [outdiv] -> [obuf] -> CLK_ADC
          | |             [bias] IBN_PUMP,    v                          | 4b bank|  |      (D, OE)    150 fF
          | |             IBN_RING, taps   +--------------------+        +--------+  |
          | |                              | logic (REF domain) |--> BAND TRIM GEAR |
          | |                              |  (not built yet)   |    N D CAL PSEL OE |
          | |                              +--------------------+                    |
          +-+------------------------ FB <------ [fbdiv  TSPC, N = 8..16] <----------+
```

One block a file in `cells/` (`bias`, `edgeshape`, `pfd_pre`, `pfd_tri`, `seqdet`, `pump`, `lpf`,
`ring`, `fbdiv`, `outdiv`, `obuf`); `cells/pll.spice` connects them.

## Results

Each figure names the run that made it. "CI run" is `.ci/run` on a clean clone of this commit's
code (session ngspice, 2026-12-21, SIGNOFF OPEN), whose `signoff run` ran every bench at tt,
ss_125C_1v71 and ff_m40C_1v89 and the pump's 30 mismatch samples; its table is
`build/signoff/dangearclock/spec/table.md`. All blocks are simulated from their schematics (no
layout is extracted yet). Figures marked "block bench" come from that block's own
`signoff sim` run at each corner, where the CI run prints no row for them.

**Transistor loop, N = 16, D = 1, trim at reset code 35** (loop bench, CI run; 2.0 µs per corner)

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| locked (lock held 32 cycles, output within 100 ppm) | 1 | 1 | 1 | 1 (row loop_locks, met) |
| lock time after RST falls (µs) | 0.25 | 0.33 | 0.11 | |
| output frequency error, last 32 cycles (ppm) | -7.5 | +1.1 | -9.4 | ±100 |
| mean REF-to-FB offset, last 32 cycles (ps) | -55.6 | **-195.0** | -14.6 | ±150 (row static_phase_error; ss pending) |
| supply power (mW) | 4.21 | 3.44 | 5.32 | ≤ 20 at tt (row power, met) |
| band chosen for 800 MHz | 4 | 1 | 8 | |
| lock voltage fitted in the loop's context (V) | 0.916 | 0.760 | 0.926 | |
| Kvco/N at that point (MHz/V) | 15.1 | 10.7 | 18.3 | plan 12.5 |
| loop current I1x (pump bench, code 35, µA; block bench) | 44.2 | 44.0 | 44.6 | plan 43.75 |
| simulation speed (simulated µs per minute, all benches at once) | 0.19 | 0.23 | 0.16 | (R7) |

The loop starts as the plan's R7 has it: the bench fits the 800 MHz lock voltage of the chosen
band in the loop's own context (bias, idle pump, ring, dividers and buffer of the same netlist,
VCTRL forced), starts both filter plates there, and releases RST in phase with REF; until the
logic exists, a few ideal gates in the deck set the gear from the detector's flags (3x on LARGE,
2x on SMALL, 1x on LOCK). The ss offset of -195 ps is the type-2 loop's slow tail (τz = R·C1 =
0.72 µs at ss) excited by the first cycles' 0.65 ns error, not a static offset: a 5.5 µs ss run
of the earlier deck (VCTRL parked on the 0.9 V tap; session, outside CI) read -53 ps at 5.3 µs and
still falling. CI's stock ngspice
reached 0.44 µs of the tt loop deck in about 16 minutes where the session's build ran 0.6 µs in
3.8 minutes (machine loaded), about 5.7 times slower; so each corner of the loop bench takes about
an hour in CI (the CI run above, on the session's build, took 11 to 13 minutes a corner); the
corners run side by side.

![lock transient at tt](doc/loop_lock_tt.png)

**Blocks** (block benches; where the limit names a row, the CI run measured the same figure through that row; bias figures and the lpf zero and pole come from their block benches only)

| block | figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|---|
| ring | N from 8 to 16 in no band | 0 | 0 | 0 | 0 (band_coverage) |
| ring | least overlap of adjacent bands (%) | 72.7 | 59.6 | 81.2 | ≥ 10 (band_overlap) |
| ring | edge margin of the worst N (%) | 11.9 | 6.9 | 16.7 | ≥ 5 (stretch) |
| ring | band 0 at VCTRL = VDD (MHz) | 1330 | 982 | 1867 | |
| ring | power at 800 MHz (mW) | 1.26 | 1.00 | 1.60 | plan ≤ 5 |
| pump | 1x up/down mismatch, 0.4 to 1.4 V (%) | 0.011 | 0.184 | 0.019 | ≤ 3; 30 samples at tt: worst 1.32 |
| pfd_pre | dead zone (ps) / minimum pulse (ps) | 0 / 145 | 0 / 193 | 0 / 108 | no dead zone (project row) |
| pfd_pre | slope error over ±50 ps (%) | 1.5 | 1.0 | 2.2 | ≤ 5 (project row) |
| pfd_tri | reset pulse (ps) | 210 | 277 | 166 | 150 to 300 |
| edgeshape | W (ns) / width mismatch (ps) | 5.28 / 0.02 | 5.64 / 0.03 | 4.72 / 0.01 | 4 to 7 / ≤ 30 |
| seqdet | R1 cycles without LOCK (N = 9, 15; REF 45, 55 %) | 0 | 0 | 0 | 0 |
| seqdet | τw (ps) | 205 | 273 | 160 | 120 to 300 |
| fbdiv | wrong counts at 800 MHz and 1.6 GHz | 0 | 0 | 0 | 0 |
| outdiv | shortest CKO pulse (% of period) | 49.3 | 48.2 | 49.5 | ≥ 45 |
| obuf | rise / fall into 150 fF (ps) | 62 / 57 | 74 / 74 | 50 / 41 | ≤ 80 at tt |
| bias | IBN_PUMP / IBN_RING (µA) | 9.98 / 20.3 | 7.93 / 22.7 | 12.5 / 22.2 | |
| bias | power (mW) | 1.42 | 1.09 | 1.86 | plan ≤ 0.4 (pending) |
| lpf | zero / pole (MHz) | 0.300 / 4.98 | 0.223 / 3.71 | 0.406 / 6.74 | 0.3 / 5 |
| lpf | calibration settling to 0.5 % (µs) | 0.18 | 0.24 | 0.13 | ≤ 0.3 |

Not built yet, so not measured: the logic, the model (bandwidth, phase margin, lock and relock
times, jitter), the reference spur, the model match and the layouts (`signoff/pending`).

## Sign-off

The project's sign-off is the machine's `signoff` command, a required tool: `signoff run
signoff/dangearclock.toml` runs every bench at every corner and judges every row of the
specification (the locked `signoff/dangearclock.limits.toml`) and the project's own rows. Its last
line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list `signoff/pending`, which CI prints.

## Commands

Both do their own set-up (Python packages from `requirements.txt`; ngspice, signoff and the SKY130
kit under `$PDK_ROOT` are on the machine):

    make loop    # the transistor loop at tt (signoff's loop bench), and the lock plot doc/loop_lock_tt.png
    make test    # the tests: pytest, the pending list, then the whole sign-off (signoff run)

`.ci/run` runs `make test`. While designing, one bench at one corner:
`signoff sim signoff/dangearclock.toml BENCH --corner tt` (benches: ring, pump, pfd, edgeshape,
seqdet, fbdiv, outdiv, obuf, bias, lpf, loop). `make behavioural` runs the behavioural loop
(`bench/loop_behavioural.sp`: ideal blocks with the plan's numbers, which lock from 2.5 % low in
about 3.2 µs), the reference kept while transistor blocks replace behavioural ones.

## Documents

- `doc/review.md`: the design review's findings and the guard of each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: design failures met on the way (symptom, cause, fix).
