# dangearclock

dangearclock is a sampling-clock PLL for a multi-rate ADC on SKY130 at 1.8 V (±5 %, -40 to 125 °C).
It takes a 50 MHz reference and delivers 50 to 800 MHz into the ADC's 150 fF clock pin. A precharge
PFD drives a 1x charge-pump leg once locked; a tri-state PFD drives the 2x leg (small error) and the
3x leg (large error) during acquisition; a state-sequence detector with a REF/2 toggle tells large
error, small error and lock apart. The ring is a three-stage current-starved oscillator with a
4-bit MIM band bank; a TSPC divider (N = 8..16) closes the loop at 400 to 800 MHz and an output
divider (1, 2, 4, 8) gives 50 to 800 MHz.

Status: every analog block exists as a first-cut transistor subcircuit on the kit's devices, and the
whole transistor loop locks at tt, ss and ff in the CI run (SIGNOFF OPEN). The logic (start-up, band search, trim, gear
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

Each figure names the run that made it. "CI run" is `.ci/run` on a clean clone of commit 757a4e3
(this machine's ngspice, 2026-12-22), whose `signoff run` ran every bench at tt, ss_125C_1v71 and
ff_m40C_1v89 and the pump's 30 mismatch samples (SIGNOFF OPEN, exit 0, 94 minutes). Ring figures come from the ring bench
(`signoff sim ... ring`, one corner at a time, same commit). All blocks are simulated from their
schematics (no layout is extracted yet). Figures marked "block bench" come from that block's own
`signoff sim` run at each corner (first session), where the CI run prints no row for them.

**Transistor loop, N = 16, D = 1, trim at reset code 35** (loop bench, CI run; 1.0 µs per corner)

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| locked (lock held 32 cycles, output within 100 ppm) | 1 | 1 | 1 | 1 (row loop_locks, met) |
| lock time after RST falls (µs) | 0.033 | 0.033 | 0.033 | |
| output frequency error, last 32 cycles (ppm) | +60.3 | +81.4 | +86.3 | ±100 |
| mean REF-to-FB offset, last 32 cycles (ps) | +23.8 | +61.0 | +22.8 | ±150 (row static_phase_error, met) |
| first REF-to-FB error after the aligned release (ps) | -22.1 | -21.8 | -25.1 | |
| supply power (mW) | 4.17 | 3.43 | 5.26 | ≤ 20 at tt (row power, met) |
| band chosen for 800 MHz | 3 | 0 | 7 | |
| lock voltage fitted in the loop's context (V) / C1 at the end (V) | 0.7983 / 0.7996 | 0.6982 / 0.7000 | 0.7786 / 0.7805 | |
| Kvco/N at that point (MHz/V) | 16.4 | 11.3 | 20.0 | plan 12.5 |
| loop current I1x (pump bench, code 35, µA; block bench) | 44.2 | 44.0 | 44.6 | plan 43.75 |
| simulation speed (simulated µs per minute, three corners at once) | 0.0143 | 0.0169 | 0.0135 | (R7) |

The loop starts as the plan's R7 has it. The bench picks the band whose frequency at the middle
tap lies nearest 800 MHz (the ring alone, one deck), fits that band's 800 MHz lock voltage in the
loop's own context (bias, idle pump, ring, dividers and buffer of the same netlist, VCTRL forced,
read after the ring's start-up) and starts both filter plates there. RST is released in phase
with REF: the ring starts from a set state, a short run of the same deck finds the first FB edge,
and the reference is delayed so that one of its edges meets it (the first error is printed as
start_error_ps). Until the logic exists, a few ideal gates in the deck set the gear from the
detector's flags (3x on LARGE or before any verdict, 2x on SMALL, 1x on LOCK); with the aligned
start the detector flags LARGE once, at its first edge pair, and LOCK from the next cycle on, so
the gear goes 3x -> 1x and the 2x leg does not act in this run (the pfd and pump benches exercise
pfd_tri and all three legs). What is left
of the start is the type-2 loop's slow tail (τz = R·C1, 0.53 µs at tt and 0.72 µs at ss) from the
fit's remaining error of 1 to 3 mV on C1. Simulation speed: the previous CI run stopped the 2.0 µs
bench at its 110-minute time-out; this machine's ngspice ran that deck at tt alone in 96 minutes
(0.021 simulated µs per minute), so the run is now 1.0 µs.

![lock transient at tt](doc/loop_lock_tt.png)

**Blocks** (block benches; where the limit names a row, the CI run measured the same figure through that row; bias figures and the lpf zero and pole come from their block benches only)

| block | figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|---|
| ring | N from 8 to 16 in no band | 0 | 0 | 0 | 0 (band_coverage) |
| ring | least overlap of adjacent bands (%) | 76.6 | 67.7 | 82.5 | ≥ 10 (band_overlap) |
| ring | edge margin of the worst N (%) | 12.4 | 8.0 | 16.8 | ≥ 5 (stretch) |
| ring | band 0 at VCTRL = VDD (MHz) | 1201 | 893 | 1659 | |
| ring | power at 800 MHz (mW) | 1.23 | 0.99 | 1.64 | plan ≤ 5 |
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
