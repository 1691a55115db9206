# dangearclock

dangearclock is a sampling-clock PLL for a multi-rate ADC on SKY130 at 1.8 V (±5 %, -40 to 125 °C).
It takes a 50 MHz reference and delivers 50 to 800 MHz into the ADC's 150 fF clock pin. A precharge
PFD drives a 1x charge-pump leg once locked; a tri-state PFD drives the 2x leg (small error) and the
3x leg (large error) during acquisition; a state-sequence detector with a REF/2 toggle tells large
error, small error and lock apart. The ring is a three-stage current-starved oscillator with a
4-bit MIM band bank; a TSPC divider (N = 8..16) closes the loop at 400 to 800 MHz and an output
divider (1, 2, 4, 8) gives 50 to 800 MHz.

Status: every analog block exists as a first-cut transistor subcircuit on the kit's devices, and the
whole transistor loop locks at the typical corner. The logic (start-up, band search, trim, gear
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

RESULTS_TABLE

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
(`bench/loop_behavioural.sp`), the reference the transistor loop was compared against.

## Documents

- `doc/review.md`: the design review's findings and the guard of each.
- `doc/design_review.rst`: cases of the second review of the plan.
- `doc/failures.md`: design failures met on the way (symptom, cause, fix).
