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
closes around a sampled model fitted at each corner (`model/`) and goes through the stock OpenROAD
flow on sky130hd (`flow/`); the loop settles from a 1 ns error with the RTL's gear in the loop, and
no pump leg moves the filter while it is clamped for calibration. The sign-off ends SIGNOFF OPEN:
the table below marks each row that is missed or not built, and `signoff/pending` gives the reason
of each.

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

One row for every row of the specification (`signoff/dangearclock.limits.toml`) and of the
project's own sign-off configurations (`signoff/dangearclock.toml`, `signoff/pump.toml`,
`signoff/pfd_pre.toml`), with its figure at tt, ss_125C_1v71 and ff_m40C_1v89 (the worst over the
mismatch samples where a row has them; one figure where a row is judged once), its limit, and
whether it is met, missed or not built. The table is written by `doc/results_table.py` from the
run it names; the reason for every miss is on the pending list, and the design failures behind
them are in `doc/failures.md`.

<!-- results-table: begin -->
<!-- results-table: end -->

Runs outside CI, recorded where they are: `make stepcheck` (the whole transistor loop's 200 ps
step against the model, G5; doc/review.md) and `make -j4 crossings` (every block bench at the
crossing corners; doc/crossings.md).

![lock transient at tt](doc/loop_lock_tt.png)

## Layout

Two analog blocks are drawn, each by a short klayout.db script that holds its own table of devices
(`layout/pfd_pre.py`, `layout/pump.py`; `make layout` writes build/gds/). Each has a configuration
of its own, kind analog, at the three corners: DRC (the kit's KLayout deck and Magic), LVS (Magic
and netgen) and capacitance extraction, and its rows on the block alone (in the table above). The
models configuration simulates both extractions in every bench. The pump's sources and sinks are
one common-centroid array beside VCTRL, its drivers beside their switches and its MIM capacitors
in two columns at its right; its layout notes and the faults planted on it are in doc/review.md
and doc/failures.md.

The logic, `rtl/pll_ctrl.sv`, goes through the stock ORFS flow on sky130hd (`flow/run.sh`,
`flow/config.mk`, `flow/pll_ctrl.sdc`): read by Yosys's built-in SystemVerilog front end as it is
simulated, timed at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) corners with a 5 %
derate, REF at 50 MHz on both edges and FB at 281 MHz (the ring's fastest, 2248 MHz at ff, over
N = 8), the two clocks asynchronous; then KLayout's DRC of the routed GDS. The flow bench reads its
slacks, DRC and antenna counts (rows `flow_*` above), its area and its power in lock.

![pfd_pre](doc/pfd_pre_layout.png)
![pump](doc/pump_layout.png)
![pll_ctrl routed](doc/flow_pll_ctrl.png)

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
    make flow    # the logic through the ORFS flow (the flow bench), and doc/flow_pll_ctrl.png
    make -j4 crossings  # every block bench at the crossing corners, once (doc/crossings.md)
    make test    # the tests: pytest, the pending list, then the whole sign-off (signoff run of
                 # signoff/dangearclock.toml, signoff/pfd_pre.toml and signoff/pump.toml)
    make stepcheck  # once, outside CI: the whole transistor loop's 200 ps step against the model (G5)

`.ci/run` runs `make test`. While designing, one bench at one corner:
`signoff sim signoff/dangearclock.toml BENCH --corner tt` (benches: ring, pump, pfd, edgeshape,
seqdet, fbdiv, outdiv, obuf, bias, lpf, cal, model, loop, and logic and flow, which take no
corner). `.ci/run` prints its wall time and CPU minutes at its end. The committed fits
`model/fits/*.toml` are copies of the model bench's fits at each corner (their first lines name
the run). `make behavioural` runs the behavioural loop (`bench/loop_behavioural.sp`: ideal blocks
with the plan's numbers, which lock from 2.5 % low in about 3.2 µs), the reference kept while
transistor blocks replace behavioural ones.

## Documents

- `doc/review.md`: the design review's findings and the guard of each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: design failures met on the way (symptom, cause, fix).
