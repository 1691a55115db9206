# dangearclock

dangearclock is a sampling-clock PLL for a multi-rate ADC on SKY130 at 1.8 V (±5 %, -40 to 125 °C).
It takes a 50 MHz reference and delivers 50 to 800 MHz into the ADC's 150 fF clock pin. A precharge
PFD drives a 1x charge-pump leg once locked; a tri-state PFD drives the 2x leg (small error) and the
3x leg (large error) during acquisition and rests in reset in the 1x gear; a state-sequence detector
with a REF/2 toggle tells large error, small error and lock apart. The ring is a three-stage
current-starved oscillator with a 4-bit MIM band bank; a TSPC divider (N = 8..16) closes the loop
at 400 to 800 MHz and an output divider (1, 2, 4, 8) gives 50 to 800 MHz.

Status: every analog block is a transistor subcircuit on the kit's devices with junction areas;
pfd_pre and the pump are drawn and every bench simulates their extractions, the other blocks carry
estimated wire loads; the logic (`rtl/`: start-up, band search, trim, gear, counters, registers)
closes around a sampled model fitted at each corner (`model/`); the loop settles from a 1 ns error
with the RTL's gear in the loop. The sign-off ends SIGNOFF OPEN: the locked bandwidth after trim
leaves 1.0 to 1.6 MHz (the ring's tuning slope is far from straight), the drawn pump's pulse charge bends
for its shortest pulses, the jitter estimate and the logic's flow are not built, and
`signoff/pending` lists each open row with its reason.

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
          | |                              |  rtl/pll_ctrl      |    N D CAL PSEL OE |
          | |                              +--------------------+                    |
          +-+------------------------ FB <------ [fbdiv  TSPC, N = 8..16] <----------+
```

One block a file in `cells/` (`bias`, `edgeshape`, `pfd_pre`, `pfd_tri`, `seqdet`, `pump`, `lpf`,
`ring`, `fbdiv`, `outdiv`, `obuf`); `cells/pll.spice` connects them.

## Results

Each figure names the run that made it. The two drawn blocks, pfd_pre and the pump, are simulated
from their extractions (Layout, below) in every bench of the models configuration since commit
8f09783; every other block from its schematic, with junction areas and wire estimates. Tables of
earlier runs say so.
Runs:

- **CI run of 713b967**: the same on a clean clone (2026-12-24, from 03:25 UTC), after the review's
  comment and pending changes: exit 0, 99 minutes 18 s and 706.0 CPU minutes, the same verdicts and
  figures as the run below; bench wall times ring 31 to 40 of 60, model 49 to 55 of 90, loop 63 to
  75 of 150 minutes (every ring and model bench over half its minutes).
- **CI run of 4838875**: `.ci/run` on a clean clone (2026-12-24, from 01:56 UTC, 8 cores), on the
  pump with N1 shielded, DUM's second capacitor and the DN driver's 3/1.5 front: **exit 0**, 84
  minutes 28 s and 602.2 CPU minutes. signoff/pfd_pre.toml SIGNOFF PASS, signoff/pump.toml SIGNOFF
  OPEN (the pulse-charge row, 8.12 / 6.63 / 16.48 %), signoff/dangearclock.toml SIGNOFF OPEN (every
  failing row on the pending list; both faults caught). Its loop and model figures are below.
  Bench wall times: loop 64, 62 and 55 of 150 minutes (tt, ss, ff), model 43, 42 and 46 of 90, ring
  28, 25 and 33 of 60: the model bench at ff and the ring bench at ff ran over half their minutes.
- **pump run of 2026-12-24**: `signoff run signoff/pump.toml` (01:45 UTC) on the same drawing:
  the same figures as the CI run.
- **loop run of 2026-12-24**: `signoff sim signoff/dangearclock.toml loop --corner tt` (01:03 to
  01:47 UTC, 44.2 minutes, on the drawing of 40f21a0), the first with the charge curve fitted at
  the bench's lock voltage (0.834 V): model match peak 4.98 % and at 40 cycles 4.88 % (9.84 and
  12.19 % with the 0.9 V curve in the CI run of 40f21a0), deviation 1.04 %, static phase +31.2 ps,
  spur -64.8 dBc, power 5.06 mW.
- **CI run of 18d3e69**: `.ci/run` on a clean clone: passed, 85.6 minutes; its figures were not
  kept.
- **CI run of 40f21a0**: `.ci/run` on a clean clone (2026-12-23, from 21:21 UTC, 8 cores), the
  first with both drawn blocks extracted in every bench: 91 minutes 52 s and 622.0 CPU minutes.
  signoff/pfd_pre.toml SIGNOFF PASS, signoff/pump.toml SIGNOFF OPEN (the pulse-charge row),
  signoff/dangearclock.toml SIGNOFF FAIL on one item only: the leg fault's patched layout script
  did not draw (its narrower sources broke the fixed track table; the fault now lengthens them,
  and its patched layout draws and matches; the CI run of 4838875 catches it). Every failing row is on the
  pending list.
- **CI run of 76568da**: `.ci/run` on a clean clone (2026-12-23, from 10:45 UTC, 8 cores, no other
  simulation running), `signoff run` at tt, ss_125C_1v71 and ff_m40C_1v89: **SIGNOFF OPEN**, 67.7
  minutes of wall time and 455.0 CPU minutes. Every bench took under half its minutes: loop 54.8,
  53.0 and 45.5 of 120 (tt, ss, ff), model 21.4, 19.8 and 24.9 of 60, ring 21.1, 18.8 and 24.9 of
  60. The loop, model, logic and ring figures below are this run's (the loop's and the ring's equal
  those of the earlier runs, which ran the same decks).
- **CI run of 24459a5**: the same on a clean clone (2026-12-23, from 06:55 UTC): 100 minutes and
  707.7 CPU minutes, **SIGNOFF FAIL**: the ring bench timed out at its then 40 minutes at tt and ff,
  with every deck taking about twice its CPU time of the run above (cause not found; not
  signoff's own load, doc/failures.md).
- **CI run of 011e62f**: the same (2026-12-22, from 23:36 UTC): SIGNOFF OPEN, 83.5 minutes. The
  pump and block figures below are this run's and the block benches'.
- **block benches**: `signoff sim ... BENCH --corner X`, one corner at a time, on the committed
  cells (2026-12-22, 19:00 to 20:45 UTC).
- **logic run**: `signoff sim signoff/dangearclock.toml logic` on the committed fits (the CI run
  gives the same).

**Closed loop at 800 MHz (N = 16, D = 1), loop bench, CI run of 4838875 (pfd_pre and the pump extracted)**

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| band; trim code of the ten-cycle runs; lock voltage (V) | 5; 39; 0.834 | 2; 48; 1.039 | 9; 36; 0.977 |  |
| ring gain over N at lock (MHz/V) | 12.09 | 6.49 | 12.48 |  |
| settling run: locked | 1 | 1 | 1 | 1 |
| settling run: start error (ps) | 1052.8 | 1055.5 | 1052.0 | ≥ 1000 (1 ns) |
| settling run: LOCK held from / error within 10 ps from (µs) | 1.50 / 1.60 | 2.00 / 2.46 | 1.52 / 1.84 |  |
| static phase, last 32 cycles, reset code (ps) | +64.3 | +78.7 | +47.4 | ±150 |
| output frequency error, last 32 cycles (ppm) | +4.7 | -39.5 | -1.0 | ±100 |
| step: undershoot loop / model (ps) | 47.1 / 42.9 | 56.7 / 55.3 | 52.8 / 48.2 |  |
| model match: peak / 40 cycles (%) | 8.89 / 11.01 | 2.54 / 1.03 | 8.74 / 17.14 | ≤ 20 / ≤ 20 |
| ten cycles on transistors: counts right; correction (of start) | 1; 0.22 | 1; 0.47 | 1; 0.16 | 1; < 0.5 |
| ten cycles: deviation from the model (%) | 2.28 | 1.39 | 4.77 | ≤ 10 (F10) |
| reference spur (dBc) | -64.1 | -67.4 | -57.4 | ≤ -32 (stretch -40) |
| power (mW) | 5.06 | 4.20 | 6.56 | ≤ 20 at tt |
| CPU / wall in CI (min) | 71.6 / 64.5 | 67.0 / 62.4 | 75.8 / 55.5 | wall ≤ 75 (half its 150) |

On the extractions the static phase moved from +8.2 / +11.5 / -0.0 ps (schematics, CI run of
76568da) to +31.2 / +48.4 / +13.0 ps (first redrawing, CI run of 40f21a0) and now +64.3 / +78.7 /
+47.4 ps: the drawn pump's UP side loses more of each pulse than its DN side, and with U1H no
longer coupling into N1 the shortest pulse pairs give −2.2 to −3.8 fC (doc/failures.md); the model
bench puts the lock point of pfd_pre and the pump at 53 to 56 ps (20 to 22 before). The match at
40 cycles at ff, 17.1 %, and the correction at ss, 0.47 of the start, are close to their limits
(20 % and 0.5).

On the compact pump (CI run of bb2a0da) the static phase read +130.0 ps at tt and +92.4 ps at ff,
and at ss the settling run never came within 10 ps of its lock point in its 150 cycles (its last 32
read +156.6 ps): pfd_tri, toggling past the idle 2x and 3x drivers in the 1x gear, moved the lock
point by about 100 ps (doc/failures.md). pfd_tri now rests in reset in the 1x gear (its HOLD input
on GEAR0). The loop bench at ss on it (signoff sim, 2026-12-24, 16:33 to 17:11 UTC): locked,
static phase +39.9 ps, within 10 ps from 2.46 µs, model match 2.81 / 2.15 %, correction 0.446 of
the start, spur -67.9 dBc, 4.20 mW, 70.6 CPU and 37.7 wall minutes.

In the CI run of 011e62f the settling run started 0.1 and 3.3 ps short of its 1 ns at tt and ff,
and the ten-cycle runs, then at the pump's reset code, corrected to only 0.59 of their start at ss.
The bench now aims the start at 1.05 ns and runs the ten-cycle runs at the code that the RTL's
trim sets (table above).

The settling run has the ring and both dividers as one behavioural oscillator fitted at the corner
(its band, lock voltage, local tuning curve, fbdiv's delay and the ring's VCTRL input capacitance,
all fitted by the bench in the whole deck), every other block on transistors and the gear from
`rtl/gear.sv` through ngspice's d_cosim on Icarus; it starts from the fitted lock voltage with a
1 ns phase error (aimed at 1.05 ns) and runs a fixed 150 reference cycles, the pump at its reset
code 35 (static phase is taken before any trim). The step deck is the same loop started in lock,
gear held at 1x, 64 cycles, a 200 ps step, 48 cycles, against the sampled model from the same
start. The ten-cycle runs are the whole transistor loop (`cells/pll.spice`), started in lock at
the pump code that the RTL's trim sets in the chosen band, with REF leading and lagging 150 ps;
spur and power come from them. The sampled model that the step deck and the ten-cycle runs are
compared with takes the pfd_pre + 1x charge curve that the bench fits with VCTRL at its own lock
voltage (the table's CI run fitted it at 0.9 V).

![lock transient at tt](doc/loop_lock_tt.png)

**Step check (`make stepcheck`, once, outside CI; 2026-12-23, 20:36 to 21:15 UTC, beside a CI run)**

The whole transistor loop at tt (every block transistors, pfd_pre and the pump from their
extractions), started in lock at the trim's code 39 in band 5, gear held at 1x: 16 reference
cycles, REF delayed 200 ps, 41 cycles, against the sampled model started the same way
(bench/stepcheck.py; the mean is taken over the 16 cycles before the step). The ring and fbdiv are
the transistors' here, so this run sees what the step deck's shared fitted ring cannot (G5).

| figure | loop | model | match | limit of the step deck's rows |
|---|---|---|---|---|
| undershoot past zero (ps) | 64.1 | 60.5 | 5.67 % | ≤ 20 % |
| error after 40 cycles (ps) | 57.6 | 52.9 | 8.25 % | ≤ 20 % |

It took 52.2 CPU minutes and 38.6 minutes of wall time. On the compact pump with the 1:4 idle
buffer (`make stepcheck`, 2026-12-24, 08:36 to 09:14 UTC) the match was 47.7 and 49.6 %: started
at 2 ps, the loop climbed towards its lock point of +130 ps, which pfd_tri's toggling in the 1x
gear had set (doc/failures.md). With pfd_tri held in reset in that gear (`make stepcheck`,
2026-12-24, 17:14 to 17:55 UTC, 54.5 CPU and 41.1 wall minutes): start 1.26 ps, mean before the
step -8.11 ps, undershoot 48.2 ps loop and 53.8 ps model (match 11.6 %), error after 40 cycles
36.4 and 42.3 ps (match 16.3 %).

**Loop dynamics after trim (model bench, CI run of 4838875, pfd_pre and the pump extracted; N = 8..16
with the RTL's trim codes, swept over ΔC ±2 and trim ±1 LSB)**

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| 1x bandwidth, least / greatest (MHz) | 0.973 / 1.446 | 0.847 / 1.668 | 1.069 / 1.318 | 1.0 to 1.6 (missed at tt and ss) |
| phase margin, least (°) | 57.8 | 59.8 | 54.3 | ≥ 50 |
| 3x bandwidth, greatest (MHz) | 2.86 | 2.97 | 2.86 | ≤ 5 |
| cold start to LOCK, worst N (µs) | 13.66 | 13.94 | 14.06 | ≤ 20 |
| relock after a 1 % step, worst N (µs) | 1.52 | 2.30 | 1.11 | ≤ 4 |
| acquisition from ±10 %, gears / 1x alone (µs) | 2.06 / 3.06 | 2.42 / 3.48 | 2.26 / 2.74 | |
| gear speed-up | 1.26 | 1.24 | 1.20 | ≥ 1.2 (F11) |
| worst lock-point slope against the counted secant (%) | 22.6 | 31.4 | 18.0 | plan ±8 |
| pfd_pre + 1x charge: slope at its lock point (of I) / offset (ps), 0.9 V | 0.922 / 56.4 | 1.024 / 54.2 | 0.690 / 53.3 | |
| I1x at code 35 (µA) / τw (ps) / W (ns) | 44.06 / 195 / 5.54 | 35.03 / 280 / 5.94 | 55.33 / 150 / 4.92 | |
| CPU (min) | 41.7 | 41.2 | 47.0 | |

The model takes the pfd_pre + 1x charge curve fitted at 0.5, 0.9 and 1.3 V, at its own VCTRL. On
the schematics (CI run of 76568da) the detector's small-signal gain was 1.10 to 1.20 times I and
the trimmed loop reached 1.84 to 1.93 MHz; on the first redrawing's extraction it was 0.99 to
1.12 times I (CI run of 40f21a0), on the present one 0.69 to 1.02, and the bandwidth leaves 1.0 to
1.6 MHz at tt (0.97 MHz for one N) and ss (0.85 and 1.67 MHz), not at ff.
The trim counts the 0.5 to 1.3 V secant, while the loop sees the local slope at its lock point, up
to 31 % away from it with the present ring (G3). The jitter estimate is not built.

**Logic (logic bench, logic run; cocotb on Icarus around the model at each committed fit)**

61 cases a fit: every N from 8 to 16 at D = 1 and each D; rates 1, 2 and 5 % beyond both ends of the
range; rates across every band boundary; 1 % reference steps at N = 8 and 16; a -15 % tuning shift
after lock; a loss of lock not regained in 8 µs; reset and writes of N and D mid-sequence; refused
register values; OE checked against LOCK every half cycle. On the fits of the CI run of 76568da: locked_n 9,
band_fail_flagged 1, gear_1x_held 1, failures 1: on the ss fit the watchdog case at N = 16 moves to
the neighbour band on the slow side, which cannot hold 800 MHz, and ends in BAND_FAIL where the case
expects LOCK (a known miss, pending). 1.9 CPU minutes. Cold start 13.7 to 14.1 µs (model bench).

**Ring (ring bench, CI run of 76568da)**

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| N from 8 to 16 in no band | 0 | 0 | 0 | 0 |
| least overlap of adjacent bands (%) | 57.9 | 50.1 | 52.3 | ≥ 10 |
| edge margin of the worst N (%) | 6.7 | 5.3 | 7.3 | ≥ 5 (stretch) |
| N not inside f(0.55 V)..f(1.25 V) of a band | 0 | 0 | 0 | 0 |
| least band tuning over 0.55 to 1.25 V (%) | 7.9 | 6.4 | 8.6 | ≥ 12 (missed) |
| largest band step (%) | 11.05 | 10.66 | 11.50 | ≤ 11 (missed at tt, ff) |
| local slope against the 0.5/1.3 V secant (%) | 62.3 | 66.0 | 39.3 | ≤ 8 (missed) |
| fixed band's drift, -40 °C 1.89 V to 125 °C 1.71 V, share of the range left (%) | 332 | 416 | 724 | ≤ 100 (missed) |
| band 0 at 1.4 V / ring at VCTRL = VDD (MHz) | 1461 / 1475 | 1001 / 1010 | 2213 / 2248 | |
| 800 MHz: band, VCTRL (V), Kvco (%/V) | 5, 0.840, 24.4 | 1, 0.590, 29.6 | 9, 1.012, 24.9 | |
| power at 800 MHz (mW) | 1.75 | 1.18 | 2.56 | plan ≤ 5 |
| CPU (min) | 22.7 | 20.2 | 27.4 | |

**Pump (pump bench, block benches; 30 mismatch samples at tt)**

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|
| 1x up/down mismatch, 0.4 to 1.4 V (%) | 0.014 | 0.193 | 0.024 | ≤ 3; 30 samples: worst 1.31 |
| UP current drop 0.9 → 1.4 V, codes 22/35/63 (%) | 0.65 | 0.49 | 1.09 | ≤ 3 (F5) |
| leg ratio error (%) | 0.009 | 0.139 | 0.001 | ≤ 2 |
| I1x at code 35 / 63 (µA) | 44.15 / 79.47 | 44.09 / 79.35 | 44.22 / 79.58 | |
| 200 ps charge mismatch at 0.9 / 0.5 / 1.3 V (%) | 1.34 / 2.15 / 1.87 | 0.31 / 0.27 / 5.22 | 0.41 / 2.53 / 1.68 | |

**Other blocks (block benches)**

| block | figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit |
|---|---|---|---|---|---|
| seqdet | R1 cycles without LOCK (N = 9, 15, 16; REF 45, 50, 55 %) | 0 | 0 | 0 | 0 |
| seqdet | τw (ps) | 197.5 | 287.5 | 152.5 | 120 to 300 |
| edgeshape | W (ns) / width mismatch (ps) | 5.54 / 0.05 | 5.94 / 0.08 | 4.92 / 0.03 | 4 to 7 / ≤ 30 |
| pfd_pre | dead zone (ps) / slope error (%) | 0 / 1.61 | 0 / 0.86 | 0 / 1.87 | 0 / ≤ 5 |
| pfd_tri | reset pulse (ps) | 205 | 272 | 158 | 150 to 300 |
| fbdiv | wrong counts at 800 MHz and 1.6 GHz | 0 | 4 | 0 | 0 (missed at ss) |
| fbdiv | FB delay (ps) | 371 | 486 | 295 | |
| outdiv | shortest CKO pulse (% of period) | 49.1 | 47.9 | 49.4 | ≥ 45 |
| obuf | rise / fall into 150 fF (ps) | 66.7 / 61.5 | 80.9 / 81.1 | 54.1 / 44.6 | ≤ 80 at tt |
| lpf | 1x R (kΩ); zero / pole (MHz) | 10.00; 0.298 / 4.92 | 11.93; 0.223 / 3.67 | 8.37; 0.403 / 6.64 | 0.3 / 5 |
| lpf | R ratio 1x/2x, 1x/3x (CI run) | 1.429, 1.756 | 1.418, 1.736 | 1.435, 1.767 | √2, √3 ± 3 % |
| lpf | calibration settling to 0.5 % (µs) | 0.18 | 0.24 | 0.13 | ≤ 0.3 |
| bias | IBN_PUMP / IBN_RING (µA); power (mW) | 9.98 / 20.3; 1.41 | 7.93 / 22.7; 1.09 | 12.5 / 22.2; 1.86 | plan ≤ 0.4 mW (pending) |

Each block bench takes at most 4.3 CPU minutes a corner (block benches).

**Crossing corners (`make -j4 crossings`, once, outside CI; doc/crossings.md)**

Each block bench once, nominal devices, at ss, -40 °C, 1.71 V with R and C low, and at ff, 125 °C,
1.71 V with R and C high. pfd, edgeshape, seqdet, outdiv, obuf and lpf hold every row judged there
(lpf after its gear switches moved to low-threshold devices: R ratios 1.39 and 1.70 at ss, -40 °C).
Missed, and pending as `crossing_*`: the ring bench fails at ff-hot (band 4 stops at VCTRL 0.4 V);
the pump's 1x mismatch 5.9 % and leg ratio 2.15 % at ff-hot; fbdiv gives no FB at 1.6 GHz at
ss-cold; the bias's ring current 11.1 µA (ss-cold) and 31.5 µA (ff-hot) against 18 to 23 µA, with
start-up 7.0 and 1.6 µs against 1 µs.

## Layout

Two blocks are drawn, each by a short klayout.db script that holds its own table of devices
(`layout/pfd_pre.py`, `layout/pump.py`; `make layout` writes build/gds/). Each has a configuration
of its own, kind analog, at the three corners: DRC (the kit's KLayout deck and Magic), LVS (Magic
and netgen) and capacitance extraction, and its rows on the block alone. Both run in `make test`,
beside the models configuration, which simulates both extractions in every bench (their layout
keys, capacitance only; the schematics carry no wire estimates). Figures from `signoff run
signoff/pump.toml` (2026-12-24, 08:27 to 08:45 UTC, on the compact drawing with the idle buffer's
1:4 mirrors) and `signoff run
signoff/pfd_pre.toml` (2026-12-23, 20:36 UTC):

| block | area (µm², reported, not binding) | wiring (fF) | DRC | LVS | rows on the extraction, tt / ss / ff |
|---|---|---|---|---|---|
| pfd_pre | 286 | 46.3 | 0 errors | 29 devices, 7 ports match | dead zone 0 / 0 / 0 ps (0) |
| pump | 56 249 | 5 268 | 0 errors | 527 devices, 17 ports match | 1x mismatch 0.016 / 0.025 / 0.024 % (≤ 3); pulse-charge slope 8.00 / 7.03 / 12.37 % (≤ 5, missed; 8.12 / 6.63 / 16.48 % before the array, 23.3 / 15.6 / 37.7 % on the first redrawing); DUM's lag behind a VCTRL ramp 66.0 / 87.9 / 51.5 mV (no row) |

The pump's devices stand in nine slabs between met1 rails, each net on a met2 track in the channel
between two rows and met3 spines between channels, the MIM capacitors in two columns at the right
(the second holds DUM's 40 x 110 µm capacitor). Its current sources and sinks are one
common-centroid array beside VCTRL: every source (the six leg units and both replicas' pfets) two
30/4 fingers, every sink two 20/4 fingers, one row of each in the first leg slab (2a 2b R 1 A 3a
3c 3b) and the same rows mirrored about the array's centre in the last, so every device shares one
centroid within 0.25 µm; the 1x fingers stand innermost beside the replicas, with a dummy at each
row end (LVS merges the fingers into the schematic's single devices). The middle leg slab holds
the switches: the 1x leg's beside the centre, the 2x units' at the array's left end, the 3x
units' at its right. A unit's UP drivers stand in the slab below its switches and its DN drivers
in the slab above, each driver's output stages under or over the switches it drives. Total
wiring 5 268 fF. The 3x steering nets fell to U3L / U3H 75.3 / 72.6 fF (108.7 / 97.9 before),
but the mirror puts each 2x and 3x unit's second finger across the array from its switches, so
the leg nodes are now the largest switching nets, P3 142.5, P2 115.5 and N3 93.4 fF (pending
`layout_pump_compact`: both fingers side by side in one slab is the next step). The 1x leg
carries U1L / U1H 20.7 / 15.9 fF, D1L / D1H 9.7 / 15.5 fF and P1 / N1 43.4 / 24.8 fF of wiring.
The idle node's buffer (pump_otab) has 1:4 output mirrors, so DUM, with its 10.6 pF, follows a
1 V/µs VCTRL ramp within 33 mV and a 2 V/µs return within 66 mV at tt (81 and 193 mV with 1:1;
pending `pump_dum_slew` until the transistor loop's acquisition is simulated).
Two faults are planted on the layout: a missing gate contact in the 1x DN switch
(tests/faults/pump_dn_gate_contact.patch, caught by LVS) and the 2x leg's source units at twice
their length in both the schematic and the script's table (tests/faults/pump_leg2x_half.patch,
caught by `pump_leg_ratio`).

The drawn pump's steering drivers were sized for their drawn loads (doc/failures.md): with the first
drawing's 2/1 µm chain, UP pulses under about 250 ps never turned the UP switch on at ss, and the
pfd_pre + 1x charge grew 2.8 to 3.3 times faster than I·e. Every steering gate now swings rail to
rail at every corner within pfd_pre's shortest pulse (pump_pulse bench, gate shortfall 0 %). Copies
of the extraction, each changed in one way, showed what still bent the charge (doc/failures.md):
U1H's coupling into N1, DUM's droop while a pulse takes a source or sink away (the AB pair's input
charge follows it into VCTRL, about 5 % of I), and the DN driver's 2/1 front, which shortened the
shortest DN pulses by 15 ps more than the rest. The shield, DUM's second capacitor and a 3/1.5 DN
front took the row from 23.3 / 15.6 / 37.7 % to 8.12 / 6.63 / 16.48 %, the compact drawing to
7.97 / 7.13 / 12.43 % and, with the idle buffer's 1:4 mirrors, 8.00 / 7.03 / 12.37 %; make-before-break steering was tried and not taken. The row stays pending
(`pump:spec:pump_pulse_slope`, four attempts): a pulse still in flight in its driver when its
trailing edge enters bends the first secant, most at ff, where pfd_pre's shortest pulse is 167
ps; on copies of the compact drawing's extraction the 1x driver's front wiring moved it most.

![pfd_pre](doc/pfd_pre_layout.png)
![pump](doc/pump_layout.png)

## Sign-off

The project's sign-off is the machine's `signoff` command, a required tool: `signoff run
signoff/dangearclock.toml` runs every bench at every corner and judges every row of the
specification (the locked `signoff/dangearclock.limits.toml`) and the project's own rows. Its last
line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list `signoff/pending`, which CI prints.

## Commands

Each does its own set-up (Python packages from `requirements.txt` into `build/venv`; ngspice, Icarus,
signoff and the SKY130 kit under `$PDK_ROOT` are on the machine):

    make layout  # the two drawn blocks' GDS (build/gds/)
    make loop    # the loop bench at tt, and the lock plot doc/loop_lock_tt.png
    make logic   # the logic bench (cocotb on Icarus around the model, every committed fit)
    make -j4 crossings  # every block bench at the crossing corners, once (doc/crossings.md)
    make test    # the tests: pytest, the pending list, then the whole sign-off (signoff run of
                 # signoff/dangearclock.toml, signoff/pfd_pre.toml and signoff/pump.toml)
    make stepcheck  # once, outside CI: the whole transistor loop's 200 ps step against the model (G5)

`.ci/run` runs `make test`. While designing, one bench at one corner:
`signoff sim signoff/dangearclock.toml BENCH --corner tt` (benches: ring, pump, pfd, edgeshape,
seqdet, fbdiv, outdiv, obuf, bias, lpf, model, loop, logic). `.ci/run` prints its wall time and
CPU minutes at its end. The committed fits `model/fits/*.toml` are copies of the model bench's
fits at each corner (their first lines name the run). `make behavioural` runs the behavioural loop
(`bench/loop_behavioural.sp`: ideal blocks with the plan's numbers, which lock from 2.5 % low in
about 3.2 µs), the reference kept while transistor blocks replace behavioural ones.

## Documents

- `doc/review.md`: the design review's findings and the guard of each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: design failures met on the way (symptom, cause, fix).
