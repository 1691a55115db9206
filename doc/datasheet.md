# dangearclock: datasheet

dangearclock is a sampling-clock PLL for a multi-rate ADC on SKY130 at 1.8 V. It takes a 50 MHz
reference and delivers 50 to 800 MHz into the ADC's 150 fF clock pin: a three-stage
current-starved ring with a 4-bit MIM band bank runs at 400 to 800 MHz, a TSPC divider
(N = 8..16) closes the loop, and an output divider (D = 1, 2, 4, 8) and an inverter-chain buffer
drive the pin. The loop's technique is multi-phase frequency detection with gear shifting, after
*A Study on the Optimum Design of Charge Pump PLL for High Speed and Fast Acquisition* (Woo and
Sung, in Korean): in lock a precharge PFD drives the pump's 1x leg; during acquisition a
tri-state PFD drives the 2x leg (small error) or the 3x leg (large error), and a state-sequence
detector with a REF/2 toggle tells large error, small error and lock apart. A second-order passive filter (zero 0.3 MHz, pole
5 MHz) whose R follows the gear holds the loop's damping in each. The logic, in the reference
domain, brings the loop up (bias, band search by counting, bandwidth trim), picks the gear from
the detector, raises the lock and loss-of-lock flags and holds a small register block.

The IP is two parts: an analog macro, `pll` in `cells/pll.spice` (hand-written SPICE on the kit's
devices; pfd_pre and the pump drawn, the other blocks schematics with estimated wire loads), and
the logic, `pll_ctrl` in `rtl/` (SystemVerilog, routed on sky130hd by the flow bench).

Every figure below names the run that made it and what it was taken on:

- **model**: the sampled model (`model/`) fitted in that run from the block benches, with the
  RTL's codes; pfd_pre and the pump from their extraction, the other blocks from their schematics.
- **schematic**: a block bench on the block's schematic with its estimated wire loads.
- **extraction**: a bench on the Magic extraction of a drawn block (pfd_pre, pump).
- **transistor loop**: the loop bench on `cells/pll.spice` with both extractions; its settling
  and step runs replace the ring and the two dividers with one behavioural oscillator from the
  fitted tuning curve, its ten-cycle runs are transistors alone.

The sign-off ends SIGNOFF OPEN (CI runs of cc6a1a1 and of e089fbf; the CI run of 7ca103b failed
on gear_speedup at ff alone, pending since): what is not met is listed at the end, with its reason
on `signoff/pending`. The figures below name cc6a1a1 unless they name a later run; the jitter, the
ring and the supply figures name the CI run of 7ca103b (README.md's table).

## Ports

### Analog macro: `pll` (cells/pll.spice)

| name | direction | width | meaning |
|---|---|---|---|
| REF | in | 1 | 50 MHz reference; rising edges are used |
| EN | in | 1 | enables the bias, pfd_pre and the ring |
| BFAST | in | 1 | the ring's reference-filter bypass: shorts the 264 kΩ of IBN_RING's 28 kHz low-pass (21.2 pF) while the bias starts, so the line settles in about 60 ns in place of 5.6 µs; high 60 REF cycles (1.2 µs) from EN, then open until EN next rises |
| RST | in | 1 | resets fbdiv, pfd_tri and seqdet, active high |
| CAL | in | 1 | calibration: shorts the filter's R and drives both plates from the PSEL tap |
| PSEL0, PSEL1 | in | 2 | calibration tap: 0 = 0.5 V, 1 = 0.9 V, 2 = 1.3 V (from the bias cell's ladder) |
| BAND0..BAND3 | in | 4 | ring band, 0 fastest, 15 slowest |
| N0..N4 | in | 5 | fbdiv's N, 8 to 16 |
| D0, D1 | in | 2 | outdiv's log2 D (divide by 1, 2, 4, 8); taken only while the output is stopped |
| OE | in | 1 | output enable, synchronised to the ring; CLK_ADC starts and stops low |
| GEAR0..GEAR2 | in | 3 | one-hot gear: 1x (pfd_pre, and pfd_tri held in reset), 2x, 3x (pfd_tri); also sets the filter's R |
| TRIM0..TRIM5 | in | 6 | pump DAC code; I1x = 44.1 µA at code 35 at tt, 35.0 at ss, 55.3 at ff (committed fits, model/fits/*.toml) |
| CLK_ADC | out | 1 | the sampling clock into the ADC's 150 fF pin |
| LARGE, SMALL, LOCK | out | 3 | seqdet's verdict of each REF cycle, raw (the logic samples them through two flops) |
| RGATE | in | 1 | rcount's gate: the ring's rising edges are counted while it is high (the trim's three windows and the watchdog's count) |
| RC0..RC11 | out | 12 | rcount's count of the ring's rising edges, modulo 4096, held while RGATE is low; cleared by RST |
| VDD, VSS | supply | 2 | 1.8 V ±5 %, ground |

FB, fbdiv's output, is a net inside `pll`: cells/pll.spice gives it no port, while the logic's
`fb` input counts it (the benches reach it inside the subckt, as `xpll.fb`).

### Logic: `pll_ctrl` (rtl/pll_ctrl.sv), on REF, with REF's watchdog on FB

| name | direction | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | REF, 50 MHz |
| rst_n | in | 1 | reset, active low; asserted at once, released on REF through two flops |
| fb | in | 1 | fbdiv's FB; both edges counted by free-running Gray counters; it also clocks REF's watchdog (rtl/ref_watch.sv) |
| rc | in | 12 | the macro's RC11..RC0; read through two flops on REF, three cycles after rgate falls |
| large_v, small_v, lock_v | in | 3 | the macro's LARGE, SMALL, LOCK |
| addr | in | 4 | register address |
| wdata | in | 16 | register write data |
| we | in | 1 | write enable, sampled at REF's rising edge |
| rdata | out | 16 | the addressed register, one REF cycle later |
| en | out | 1 | to EN |
| bfast | out | 1 | to BFAST; rises with en and falls 10 cycles into the park after the bias (60 REF cycles, 1.2 µs, from en), 14 before the band search's first count window reads FB (74 from en, through fcount's two synchroniser flops); a restart, a loss of lock or a write of N or D never raises it again, only a new enable (CTRL.enable or rst_n); a restart or disable in the park drops it at once |
| rgate | out | 1 | to RGATE: high for exactly 64 REF cycles at each of the trim's three taps, and 32 for the watchdog's count |
| rst_loop | out | 1 | to RST; high through the bias, and through every park that ends in closing the loop (the re-park, the park on the table's codes), falling at the closing's REF edge so that FB's first edge comes N ring cycles later, one REF period off by the ring's frequency error |
| cal | out | 1 | to CAL; moves on REF's falling edge with the gear, so no leg pumps against the clamp |
| psel | out | 2 | to PSEL |
| band | out | 4 | to BAND: the search's band, the table's for N after a write of N or D, or the register's in manual |
| trim | out | 6 | to TRIM: the trim's code, the table's for N, or the register's in manual |
| gear | out | 3 | to GEAR; changes on REF's falling edge; 000 while the loop is open or REF_LOST is high |
| n | out | 5 | to N; loaded only while OE is low |
| d | out | 2 | to D (log2 D); loaded only while OE is low |
| oe | out | 1 | to OE; rises only after lock, falls first on any restart, band failure, new search or REF_LOST, and on a loss of lock unless CTRL.oe_hold is set |
| lock | out | 1 | lock flag: set after 32 LOCK verdicts in 1x; low while REF_LOST is high |
| lol | out | 1 | lock lost and not yet regained (STATUS holds a sticky copy) |
| ref_lost | out | 1 | REF_LOST, from FB's domain: no REF edge for 16 FB cycles, so at most 19 FB cycles after REF's last edge (0.38 µs at 50 MHz); OE, LOCK and every pump leg are off while it is high; it clears once REF runs again and the REF domain has seen it |
| band_fail | out | 1 | no band holds the rate: the quadratic through the trim's three counts puts its lock point more than 1.2 tap steps below or 1.25 above the 0.9 V tap (about 0.4 to 1.4 V), or after the watchdog there is no neighbour band or no lock in it; the loop is parked |

The IP's own pins are REF, CLK_ADC, VDD and VSS of the macro and rst_n, addr, wdata, we, rdata,
lock, lol, band_fail and ref_lost of the logic; every other port joins the two.

## Registers

Synchronous to REF (rtl/regs.sv). A write takes effect at the REF edge that samples WE; RDATA
shows the addressed register one cycle later; addresses 10 to 15 read 0. A write of N or D that is
accepted, or CTRL.restart, takes OE low and restarts the sequence from the park: on the table's
band and code for that N where the table holds them (a rate change), else with a band search and
trim. CTRL.restart also clears the table. A value outside its set is refused, leaves the register
as it was and sets STATUS.REFUSED.

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] manual, [3] oe_hold | enable 1, manual 0, oe_hold 0 | enable: the sequencer runs (low clears the table); restart: write 1 to restart with a fresh search (reads 0); manual: BAND, TRIM and GEAR come from their registers, with no search, trim, table or watchdog; oe_hold: 1 keeps OE high through a loss of lock while the loop relocks in its band (the ADC's clock runs, up to the relock's frequency error, and STATUS.LOL tells the ADC); OE still falls for a restart, a new search, a band failure or REF_LOST. Reset 0, so out of reset the ADC is never clocked off its rate without a request: a converter that needs its clock running through a relock sets the bit |
| 1 | N | [4:0] | 16 | feedback divider, 8 to 16 |
| 2 | D | [3:0] | 1 | output divider, 1, 2, 4 or 8 (reads back the ratio) |
| 3 | BW_K | [11:0] | 765 | the trim's constant: code = round(K N / (2 S2)), S2 twice the local slope of the ring, in ring cycles over 64 REF cycles a 0.4 V tap step, at the lock point of the quadratic through the three counts |
| 4 | BAND | [3:0] | 8 | reads the band in use; a write sets the manual band (reset 8) |
| 5 | TRIM | [5:0] | 35 | reads the pump code in use; a write sets the manual code (reset 35) |
| 6 | GEAR | [2:0] | 0 | reads the gear in use, one-hot, 0 while the loop is open; a write sets the manual gear, 1, 2 or 4 (reset 1) |
| 7 | STATUS | [0] LOCK, [1] LOL, [2] BAND_FAIL, [3] OE, [6:4] GEAR, [7] REFUSED, [11:8] sequencer state, [12] REF_LOST | 0 | read only; LOL, REFUSED and REF_LOST are sticky and cleared by a read of STATUS (an event in that cycle sets them again); REF_LOST is set once REF has returned after a stop (the register port runs on REF; the pin ref_lost is live); state 0 off, 1 bias, 2 park, 3 search, 4 trim, 5 re-park, 6 run, 7 neighbour band after the watchdog, 8 fail, 9 quiet |
| 8 | COUNT | [11:0] | 0 | read only: the last count window: both FB edges over 32 cycles in the search, the ring's cycles over 64 in the trim and over 32 in the watchdog's count |
| 9 | DC | [11:0] | 0 | read only: the trim's S2 |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V (1.8 V ±5 %), one supply |
| temperature | -40 to 125 °C |
| reference | 50 MHz; REF duty 45 to 55 % covered by the seqdet bench |
| output | 50 · N / D MHz: N = 8..16, D = 1, 2, 4, 8, so 400 to 800, 200 to 400, 100 to 200 and 50 to 100 MHz in steps of 50 / D MHz |
| load | 150 fF, the ADC's clock pin |
| control range | VCTRL 0.4 to 1.4 V |
| corners judged | tt (27 °C, 1.8 V); ss_125C_1v71 (ss, 125 °C, 1.71 V, R and C high); ff_m40C_1v89 (ff, -40 °C, 1.89 V, R and C low) |
| logic's corners | sky130hd ss 100 °C 1.60 V and ff -40 °C 1.95 V (flow bench) |

The two crossing corners (ss at -40 °C, 1.71 V, R and C low; ff at 125 °C, 1.71 V, R and C
high) were run once outside CI (`make crossings`, 2026-12-22, doc/crossings.md); the blocks that
miss there are on `signoff/pending` under `crossing_*`. At ss, -40 °C, 1.71 V and at ff, 125 °C,
1.89 V the bias cell oscillates and does not settle (`crossing_bias`): at the first the beta
multiplier and its start-up device, so the bias bench's 6.96 µs there is the last 1 % crossing
before its run ends and no start-up time; at the second, which no crossing run covers, the pump
reference's OTA loop.

## Output clock

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | from, run |
|---|---|---|---|---|---|
| CLK_ADC 10-90 % rise into 150 fF | 66.7 ps | | | ≤ 80 ps | obuf bench, schematic, CI run of cc6a1a1 |
| CLK_ADC 90-10 % fall | 61.5 ps | | | ≤ 80 ps | obuf bench, schematic, CI run of cc6a1a1 |
| CLK_ADC duty at 800 MHz, D = 1 | 50.5 % | 50 % | 51.3 % | 45 to 55 % | obuf bench, schematic, CI run of cc6a1a1 |
| shortest CKO pulse with OE and D toggled, share of its period | 49.1 % | 47.9 % | 49.4 % | ≥ 45 % | outdiv bench, schematic, CI run of cc6a1a1 |

## Range by band and corner

The ring's tuning curves are those of the committed fits, `model/fits/tt.toml`,
`model/fits/ss_125C_1v71.toml` and `model/fits/ff_m40C_1v89.toml`, copied from the model bench's
run at each corner (signoff sim signoff/dangearclock.toml model, 2026-12-24, 08:27 to 08:50 UTC,
commit 3f39666). The model bench measured them on the ring's schematic (the ring is not drawn).
Each band's frequency at the ends of the control range, in MHz rounded inward, and the N whose
50 N MHz lies between them (the tables as `doc/tuning_plot.py` prints them):

| band | tt: MHz at 0.4 to 1.4 V | N | ss_125C_1v71: MHz at 0.4 to 1.4 V | N | ff_m40C_1v89: MHz at 0.4 to 1.4 V | N |
|---|---|---|---|---|---|---|
| 0 | 1145 to 1460 | none | 818 to 1001 | none | 1669 to 2213 | none |
| 1 | 1039 to 1322 | none | 747 to 911 | 15, 16 | 1531 to 1996 | none |
| 2 | 942 to 1194 | none | 679 to 826 | 14, 15, 16 | 1402 to 1794 | none |
| 3 | 853 to 1077 | none | 616 to 749 | 13, 14 | 1282 to 1613 | none |
| 4 | 773 to 972 | 16 | 559 to 677 | 12, 13 | 1167 to 1449 | none |
| 5 | 701 to 878 | 15, 16 | 507 to 613 | 11, 12 | 1058 to 1304 | none |
| 6 | 635 to 793 | 13, 14, 15 | 460 to 555 | 10, 11 | 955 to 1175 | none |
| 7 | 575 to 717 | 12, 13, 14 | 417 to 503 | 9, 10 | 859 to 1059 | none |
| 8 | 521 to 649 | 11, 12 | 378 to 455 | 8, 9 | 771 to 956 | 16 |
| 9 | 471 to 588 | 10, 11 | 343 to 413 | 8 | 692 to 864 | 14, 15, 16 |
| 10 | 427 to 533 | 9, 10 | 311 to 374 | none | 621 to 782 | 13, 14, 15 |
| 11 | 386 to 484 | 8, 9 | 281 to 339 | none | 557 to 708 | 12, 13, 14 |
| 12 | 349 to 439 | 8 | 255 to 308 | none | 500 to 642 | 10, 11, 12 |
| 13 | 316 to 399 | none | 231 to 280 | none | 450 to 582 | 9, 10, 11 |
| 14 | 286 to 363 | none | 209 to 254 | none | 404 to 529 | 9, 10 |
| 15 | 258 to 330 | none | 189 to 231 | none | 363 to 480 | 8, 9 |

| N | 50 N MHz | bands at tt | bands at ss_125C_1v71 | bands at ff_m40C_1v89 |
|---|---|---|---|---|
| 8 | 400 | 11, 12 | 8, 9 | 15 |
| 9 | 450 | 10, 11 | 7, 8 | 13, 14, 15 |
| 10 | 500 | 9, 10 | 6, 7 | 12, 13, 14 |
| 11 | 550 | 8, 9 | 5, 6 | 12, 13 |
| 12 | 600 | 7, 8 | 4, 5 | 11, 12 |
| 13 | 650 | 6, 7 | 3, 4 | 10, 11 |
| 14 | 700 | 6, 7 | 2, 3 | 9, 10, 11 |
| 15 | 750 | 5, 6 | 1, 2 | 9, 10 |
| 16 | 800 | 4, 5 | 1, 2 | 8, 9 |

Every N lies in some band at every corner; at ff, N = 8 lies in band 15 alone. The ring bench's
rows on the same schematic (CI run of cc6a1a1):

| row | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | state |
|---|---|---|---|---|---|
| band_coverage: N in no band over 0.4 to 1.4 V | 0 | 0 | 0 | ≤ 0 | met |
| band_overlap: least overlap of adjacent bands, share of the narrower | 57.8 % | 49.9 % | 52.2 % | ≥ 10 % | met |
| band_edge_margin: worst N's distance to its best band's nearer edge | 6.66 % | 5.24 % | 7.3 % | ≥ 5 % (stretch) | met |
| ring_inner_coverage: N not within f(0.55 V)..f(1.25 V) of some band | 0 | 0 | 0 | ≤ 0 | met |
| ring_inner_tuning: least band tuning over 0.55 to 1.25 V | 7.92 % | 6.35 % | 8.58 % | ≥ 12 % | missed, below |
| ring_band_step: largest step between adjacent bands | 11.1 % | 10.7 % | 11.5 % | ≤ 11 % | missed at tt and ff, below |
| ring_slope_linearity: local slope against the 0.5 to 1.3 V secant | 62.1 % | 66 % | 39.4 % | ≤ 8 % | missed, below |
| ring_drift: a fixed band from -40 °C, 1.89 V to 125 °C, 1.71 V, share of the control range left | 332.2 % | 416.4 % | 724.5 % | ≤ 100 % | missed, below |

![tuning curves](tuning_curves.png)

## Lock and relock

Start-up (rtl/seq.sv): bias 1 µs with BFAST high (the ring's filtered reference line bypassed);
park at 0.9 V 0.3 µs, BFAST opening 0.2 µs into it (1.2 µs from EN) and staying open through every
later park, search and relock until EN next rises; band search by successive approximation,
each step a 0.2 µs settle and a 32-cycle count, then the neighbour band once; the trim's three
64-cycle counts of the ring's own cycles (rcount) at 0.9, 0.5 and 1.3 V (the last two after 0.3 µs
of settling); re-park 0.8 µs while the trim's arithmetic (the quadratic's slope at its lock point,
a square root and a division, 40 REF cycles) runs, with RST held so that FB starts with the
closing's REF edge; the loop closes in 3x and shifts down to 2x after 4 cycles without LARGE and
to 1x after 4 LOCK verdicts; LOCK after 32 LOCK verdicts in 1x, and only then OE. The first LOCK
keeps the band and code in the table under that N.

Relock (rtl/gear.sv). In lock the gear stays at 1x. Four SMALL verdicts in a row, or two LARGE
within four cycles, drop LOCK and set LOL, and the gear goes to 3x at the falling edge of the
same cycle; in the relock, 3x is left after 16 LOCK verdicts in a row, 2x after 8 more, and LOCK
returns after 32 in 1x. The filter's resistor follows the gear (R/√k), so the damping is that of
the locked loop and only the bandwidth widens, for the relock alone. A loss with LARGE after the
loop had locked (a jump that slips cycles) starts a new search instead, as does a relock without
LOCK within 8 µs. With no LOCK 8 µs after a search's loop closes the ring's cycles are counted over
32 REF cycles with the loop closed: off N x 32 by more than one, the loop moves one band towards
the rate; on it (the loop holds the rate, the detector never says LOCK), one band towards the
middle of the control range, the faster one if the trim's lock point lay above 0.9 V. That band is
tried once, then BAND_FAIL.

Rate change (rtl/ntable.sv). Each N's band and code are kept from its first LOCK, at the
temperature of that lock (the table fills on first use: a cold start costs nothing more, and the
first write of each other N searches and trims as a cold start does, less the bias). A write of N
or D takes OE low for 2 cycles, loads N and D, parks 0.3 µs at 0.9 V on the table's band and code
for the new N with RST held, and closes in 3x as a start-up does. Without LOCK 4 µs after that
closing the entry is dropped and the logic searches (a tuning curve that has moved since, as with
temperature: review G4).

Lost reference (rtl/ref_watch.sv). A 3-bit Gray count of REF's edges is read on FB; 16 FB cycles
without a new count raise REF_LOST (the pin, at most 19 FB cycles after REF's last edge): OE,
LOCK and every pump leg go off at once, so VCTRL holds but for its leakage and for what the
detector pumped in those cycles. When REF returns the REF domain sees the flag, sets STATUS's
REF_LOST, and relocks in the gears as after a loss; with no LOCK within 4 µs it searches.

Gear sequence of each, REF cycles: acquisition 3x (4 without LARGE), 2x (4 LOCK), 1x (32 LOCK to
the flag); relock and the return of REF 3x (16 LOCK in a row), 2x (8), 1x (32 to the flag); a
rate change parks 15 cycles, then the acquisition's sequence.

The gap in CLK_ADC (OE low) for each value of CTRL.oe_hold: a restart, a write of N or D, a new
search, a band failure and REF_LOST stop the clock whatever the bit; after a loss of lock that
the gears relock, the clock stops from the loss to LOCK's return with the bit at 0, and runs
throughout with the bit at 1 (the relock's frequency error, up to the reference's step, reaches
the ADC, which reads LOL in STATUS).

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | from, run |
|---|---|---|---|---|---|
| relock in the gears after a 1 % step up and down, worst N = 8..16, to under 100 ps (relock_gears) | 0.713 µs | 0.929 µs | 0.931 µs | ≤ 1 µs | model bench (the RTL's cases step1pct and step1pct_down), CI run of e23beae |
| the same with 1x alone, worst N = 8..16 (model/sweep.py's relock, gears=False) | 1.41 µs | 1.94 µs | 1.74 µs | | model bench, CI run of e23beae |
| relock speed-up, least ratio of 1x alone to the gears over N and step (relock_speedup) | 1.80 | 1.82 | 1.17 | | model bench, CI run of e23beae; at ff N = 10 and 15 up, where 1x alone relocks in 1.09 µs |
| LOCK flag back after the 1 % step, gears, worst | 1.84 µs | 1.92 µs | 1.76 µs | | model bench, CI run of e23beae |
| rate change, write of N to LOCK on the table's codes, worst ordered pair of N = 8..16 (rate_change) | 2.18 µs (16 → 14) | 2.50 µs (8 → 12) | 2.72 µs (16 → 11) | ≤ 3 µs | model bench (the RTL's case ratepairs, 72 pairs), CI run of e23beae |
| first use of an N: write to LOCK through a search and trim (the table's fill), worst N; its cost on the cold start: none | 12.5 µs | 12.8 µs | 13.1 µs | | model bench (case ratepairs), CI run of e23beae |
| write of N whose entry no longer holds the rate (curve 15 % slower): to LOCK after the 4 µs watch and a search | 16.8 µs | 16.6 µs | 17.1 µs | | logic bench case stale_entry (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |
| REF stopped 10 µs in lock: REF_LOST after | 19 FB cycles | 19 FB cycles | 19 FB cycles | | logic bench case refstop (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |
| VCTRL moved while REF was stopped (the detector's pumping before REF_LOST) | -0.26 V | -0.39 V | -0.36 V | | logic bench case refstop (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |
| REF's return to LOCK, relocked in the gears, no search | 2.46 µs | 2.30 µs | 2.34 µs | | logic bench case refstop (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |
| one relock on transistors at N = 16 (the pump's extraction, the behavioural ring, the RTL's gear through d_cosim), 1 % step after the settling run, to under 100 ps; the model on the bench's own fit (loop_relock_match) | 0.752 µs; model 0.673 µs (11.8 %) | | | ≤ 20 % apart | loop bench, signoff sim signoff/dangearclock.toml loop --corner tt, 2026-12-26 08:00 to 08:47 UTC: the error peaks at 1.38 ns at cycle 11, 3x from cycle 9 to 52, 2x to 60, then 1x (the model 3x to 50, 2x to 58); RLOCK not back within the run's 80 cycles (cycle 92 in a 100-cycle run of the deck alone) |
| CLK_ADC gap after the 1 % step, oe_hold 0 / 1 | 1.66 µs / 0 | 1.72 µs / 0 | 1.56 µs / 0 | | logic bench cases oehold_0, oehold_1 (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |
| write of D to LOCK (OE low throughout, the table's codes) | 1.88 µs | 2.38 µs | 2.28 µs | | logic bench cases oehold_0, oehold_1 (bench/logic_run.py --cases all on the committed fits, 2026-12-26 07:35 UTC; the logic bench runs the same cases) |

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | from, run |
|---|---|---|---|---|---|
| cold start to the lock flag, worst N (cold_lock) | 13.6 µs | 13.9 µs | 14.1 µs | ≤ 20 µs | model, CI run of e23beae |
| relock after a 1 % reference step to under 100 ps, worst N and step up or down (relock; relock_gears ≤ 1 µs) | 0.713 µs | 0.929 µs | 0.931 µs | ≤ 4 µs | model, the RTL's relock in the gears, CI run of e23beae |
| locked bandwidth, least over N = 8..16, after trim, each count ±1 and the code ±1 LSB (bandwidth_min) | 1.14 MHz | 1.06 MHz | 1.20 MHz | ≥ 1 MHz | model, CI run of e23beae |
| locked bandwidth, greatest (bandwidth_max) | 1.32 MHz | 1.26 MHz | 1.48 MHz | ≤ 1.6 MHz | model, CI run of e23beae |
| phase margin, least, 1x (phase_margin) | 57.5° | 59.2° | 54.2° | ≥ 50° | model, CI run of e23beae |
| 3x gear bandwidth, greatest (bandwidth_3x) | 2.14 MHz | 2.07 MHz | 2.35 MHz | ≤ 5 MHz | model, CI run of e23beae |
| time to lock with 1x alone over time with the gears, least (gear_speedup) | 1.30 | 1.25 | 1.14 | ≥ 1.2 | model, CI run of e23beae (1.16 at ff in the CI run of 7ca103b; pending) |
| trim codes (band, S2, code) at N = 8 / 12 / 16 | 12, 101, 30 / 8, 136, 34 / 5, 200, 31 | 9, 51, 60 / 4, 149, 31 / 2, 98, 62 | 15, 148, 21 / 12, 151, 30 / 9, 199, 31 | | model, CI run of e23beae, the RTL's cold starts |
| filter R in 1x over R in 2x, 3x (lpf_gear_ratio_2x, _3x) | 1.43, 1.76 | 1.42, 1.74 | 1.43, 1.77 | √2, √3 within 3 % | lpf bench, schematic, CI run of cc6a1a1 |
| settling run from a 1 ns error ends locked, RTL gear in the loop (loop_locks) | 1 | 1 | 1 | 1 | transistor loop, CI run of cc6a1a1 |
| lock point jump at the 2x to 1x change (gear_jump_2x_1x) | 49 ps | 56.2 ps | 32.3 ps | -20 to 20 ps | transistor loop (charge decks), CI run of cc6a1a1; missed, below |
| model against the transistor loop, 200 ps step: peak (model_match_peak) | 9.14 % | 5.94 % | 13.4 % | ≤ 20 % | transistor loop and model, CI run of cc6a1a1 |
| the same, 40 cycles after the step (model_match_40) | 6.82 % | 5.94 % | 19.9 % | ≤ 20 % | transistor loop and model, CI run of cc6a1a1 |

The locked bandwidth and phase margin hold after a trim at the same supply and temperature. A
change of temperature after the trim moves both while the loop stays locked, and from 27 to 125 °C
at tt takes the bandwidth below 1.0 MHz (no bench here measures it). The logic trims only in a
band search: at a start or CTRL.restart, at the first use of an N, after a park on the table's
codes or REF's return without LOCK in 4 µs, and after a loss of lock with LARGE or not regained in
8 µs; CTRL.restart trims again. A write of N or D that parks on the table's codes carries the trim
of that N's first lock, so the same holds there.

The logic bench (cocotb on Icarus, the RTL around the model on every committed fit, CI run of
e23beae) locks every N from 8 to 16 (logic_locks_every_n 9), raises BAND_FAIL and no LOCK for a
rate outside every band (logic_band_fail_flag 1), holds the gear at 1x through every locked
stretch (logic_gear_held 1) and sets no gear bit while CAL is high (logic_cal_no_leg 0); no case
fails (logic_failures 0) among its 68 a fit, the rate changes 8 → 16, 16 → 8 and 12 → 13 on the
table's codes, the stale entry, both values of oe_hold and REF's 10 µs stop among them. Its own
guards hold in every case: OE high only with LOCK (or with oe_hold in the closed loop), N and D
moving only with OE low, and OE, LOCK and every leg off while REF_LOST is high.

The cold start is the model's figure, as the specification asks. A cold start of the whole
transistor loop over its 20 µs would cost about 19 CPU hours at the measured 3.4 CPU s a
simulated ns, so it is not run, and it is not on `signoff/pending`: this is the reason, not a
figure met.

![lock transient at tt](loop_lock_tt.png)

## Jitter budget

Integrated jitter from 10 kHz to 25 MHz at 800 MHz (N = 16, D = 1), at each corner: an
estimate by the model bench (`bench/model_bench.py` with `bench/jitter.py`,
`bench/edgenoise.py` and `model/noise.py`) from simulated sensitivities and device noise, not a
measurement of a noisy transistor loop. It is taken on the loop that the RTL's trim sets at N = 16
at that corner (its band and pump code in the model bench's run), not on the design point. Each
source's output spectrum is:

- the ring's stage-local devices: the impulse sensitivity function of each stage node from 48
  charge kicks of ±1 fC in one transient (trap, 200 steps a cycle; the ± halves agree within
  1.4, 1.2 and 2.6 % at tt, ss and ff in the CI run of e089fbf), and the noise current of each stage's pull-up path, pull-down path and the rest
  of its node from .noise at 16 bias points of the cycle (every node forced there), split into
  white and flicker parts; the white part through the ISF's rms, the flicker part through the
  mean of the ISF times the noise's modulation (Hajimiri and Lee, *A General Theory of Phase
  Noise in Electrical Oscillators*, the sections on cyclostationary noise and on the
  up-conversion of 1/f noise);
- the ring's common-mode sources (review H4): .noise of K_nbn v(nbn) + K_dsum v(dsum) at the
  operating point, the lines' df/dV from stepped runs of the ring with each line moved at the
  stages' gates; once with an ideal IBN_RING (the V-to-I chain and the lines' own devices) and
  once with the bias cell (the difference is IBN_RING's source);
- the filter resistor, 4kTR on VCTRL through C1 / (C1 + C2 + jωRC1C2), times the ring's local
  tuning slope;
- the pump, its trim DAC and their bias: .noise of the net current into VCTRL at the lock
  voltage with the 1x leg's up and down switches on, weighted by the share of each cycle in
  which they conduct (pfd_pre's pulse width at zero error over 20 ns): the spectrum times d² plus
  its far-out white level times d − d², as a charge over the loop's gain;
- edgeshape's REF and FB edges, pfd_pre's UP1 and DN1 edges and fbdiv's FB edge: kT/C of each
  switching node over its slew, C measured by the slew's change with a known added capacitance;
  white, as timing at the detector;
- the reference: a stated profile typical of a 50 MHz crystal oscillator, −130 dBc/Hz at 1 kHz,
  −140 at 10 kHz and −150 from 100 kHz on (such oscillators quote −125 to −135 dBc/Hz at 1 kHz
  and −145 to −155 far out);
- outdiv and obuf into 150 fF, outside the loop, as fbdiv's edges.

The ring's sources and the filter's reach the output through 1 / (1 + L), the timing sources at
the detector through L / (1 + L), with L(z) the sampled model's loop at the trimmed code (the
pump's gain I times pfd_pre's charge slope at the lock point). Flicker of the edge paths is not
included, nor is the supply's noise: the supply is given apart below (its pushing and the jitter
of a stated supply noise). The table between these markers is written by
doc/jitter_table.py from the run it names; `doc/phase_noise.png` shows the worst corner.

<!-- jitter-table: begin -->
<!-- generated by doc/jitter_table.py from `CI run of e23beae`; do not edit by hand -->

rms jitter of each source alone through the trimmed loop at N = 16 (ps), and its share of the total power (%), 10 kHz to 25 MHz at 800 MHz; model bench of CI run of e23beae: an estimate from simulated sensitivities (the ring's ISF from charge kicks, the lines' df/dV from stepped runs) and device noise (.noise), shaped by the sampled model's loop on the fit of the same run.

| source | tt | ss_125C_1v71 | ff_m40C_1v89 |
|---|---|---|---|
| ring: bias lines and V-to-I chain (common mode, df/dV of each line) | 7.548 (63.3 %) | 4.644 (33.3 %) | 6.737 (68.0 %) |
| ring: stage-local devices, flicker (ISF mean) | 4.980 (27.6 %) | 5.708 (50.4 %) | 4.051 (24.6 %) |
| ring: stage-local devices, white (ISF rms) | 2.606 (7.5 %) | 3.114 (15.0 %) | 1.872 (5.3 %) |
| ring: IBN_RING from the bias cell (common mode) | 0.871 (0.8 %) | 0.702 (0.8 %) | 1.002 (1.5 %) |
| filter resistor (4kTR on VCTRL) | 0.692 (0.5 %) | 0.463 (0.3 %) | 0.541 (0.4 %) |
| pump, trim DAC and their bias, weighted by the 1x leg's conduction | 0.361 (0.1 %) | 0.305 (0.1 %) | 0.251 (0.1 %) |
| reference (stated 50 MHz crystal oscillator profile) | 0.198 (0.0 %) | 0.191 (0.1 %) | 0.215 (0.1 %) |
| outdiv and obuf into 150 fF, outside the loop | 0.018 (0.0 %) | 0.030 (0.0 %) | 0.013 (0.0 %) |
| fbdiv, FB edge (noise over slew) | 0.018 (0.0 %) | 0.028 (0.0 %) | 0.013 (0.0 %) |
| edgeshape, FB edge (noise over slew) | 0.016 (0.0 %) | 0.025 (0.0 %) | 0.012 (0.0 %) |
| edgeshape, REF edge (noise over slew) | 0.016 (0.0 %) | 0.025 (0.0 %) | 0.012 (0.0 %) |
| pfd_pre (noise over slew) | 0.007 (0.0 %) | 0.011 (0.0 %) | 0.006 (0.0 %) |
| **total (rss)** | **9.49** | **8.04** | **8.17** |
| loop: band, pump code, -3 dB bandwidth | 5, 31, 1.22 MHz | 2, 62, 1.19 MHz | 9, 31, 1.40 MHz |

Worst corner tt: 9.49 ps against 12 (met; stretch 8, missed).
<!-- jitter-table: end -->

The cross-check, `make jittercheck` (outside CI; its run of 2026-12-25 at tt, band 5, VCTRL 0.80 V,
793.5 MHz, doc/jittercheck.md): the free-running ring alone with seeded white noise currents on
each stage's pull-up and pull-down sides, sized from the same .noise, following it over the
cycle and scaled up 16 and 64 times in power, in two transients of 1500 cycles. The accumulated
jitter over 1 to 64 cycles grows as the number of cycles, and against the ISF's prediction the
transients read 1.016 ± 0.078 (×16) and 1.132 ± 0.062 (×64) of it, 1.087 ± 0.048 pooled: they
agree within 9 %. It checks the white, stage-local part of the estimate alone (the ISF from
kicks and its rms); the flicker part, the common-mode sources and the loop are not in it.

### Supply pushing and supply noise

The ring's supply pushing is df/dVDD at the 800 MHz lock point of the same band and VCTRL as the
estimate (N = 16, the RTL's band), from stepped runs of the model bench's supply deck
(`bench/jitter.py`, `deck_supply`): two rings in one transient, one fed by the bias cell on the
same VDD as on the chip and one by an ideal 20 µA into IBN_RING, at VDD and VDD ± 5 mV, each run
from its own operating point (so the 28 kHz line from IBN_RING starts settled), 22 ring cycles
read after 40 ns. With the ideal 20 µA it is the ring's own path (its stages' swing, its mirrors'
and its follower's drains); the bias cell adds its IBN_RING's change with VDD, which reaches the
stages only through the ring's 28 kHz line. An .ac of that line against VDD (`deck_supply_ac`)
gives the second path's shape, and the ring's pushing at frequency f is the ideal 20 µA's plus the
bias cell's difference times that shape. The jitter is that of 1 mV rms of white supply noise,
spread evenly from 10 kHz to 25 MHz, as frequency noise through this pushing, to the output
through the trimmed loop's 1 / (1 + L) (as the ring's other sources), integrated from 10 kHz to
25 MHz. It grows in proportion to the supply noise's rms. Only the ring's pushing is in it: the
supply's path through the pump, the bias cell's pump current, edgeshape, pfd_pre, the dividers and
obuf is not, and the figure is not added to the total above.

| corner | band, VCTRL | pushing with the bias cell (MHz/V) | pushing with an ideal 20 µA (MHz/V) | jitter of 1 mV rms (ps) | run |
|---|---|---|---|---|---|
| tt | 5, 0.843 V | 787.5 | 397.5 | 23.13 | CI run of 7ca103b |
| ss_125C_1v71 | 2, 1.103 V | 782.9 | 583.9 | 41.54 | CI run of 7ca103b |
| ff_m40C_1v89 | 9, 1.015 V | 652.0 | 213.8 | 11.77 | CI run of 7ca103b |

In the CI run of 7ca103b the ring's line from the bias cell's IBN_RING moved 322 / 301 / 338 mV per
volt of VDD at DC at tt / ss / ff (the stepped runs and the .ac agree), and its .ac fell 3 dB at
25.2 / 19.2 / 33.0 kHz, so above the loop's corner nearly all of the bias cell's pushing is
filtered off: the same noise gives 23.18 / 41.58 / 11.80 ps with the ideal 20 µA's pushing alone,
and 45.93 / 55.74 / 35.99 ps if the DC pushing with the bias cell held at every frequency. The two
decks took 52 to 59 s CPU a corner. 1 mV rms of white supply noise on the ring's VDD is worth more
than the whole jitter budget: the ring's supply wants its own filter or regulator, sized from this
table (0.5 mV rms adds half these figures). The bias cell's IBN_RING following VDD is a pending row
(`ring_reference_supply`).

## Spur

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | from, run |
|---|---|---|---|---|---|
| largest reference spur at 800 MHz (reference_spur) | -64.4 dBc | -67.9 dBc | -55.9 dBc | ≤ -32 dBc (stretch -40) | transistor loop, ten-cycle runs, CI run of 3aeb74d |
| leakage into VCTRL with CAL low, 0.4 to 1.4 V (lpf_leakage) | 0.0106 nA | 1.74 nA | 0.0125 nA | ≤ 10 nA | lpf bench, schematic, CI run of cc6a1a1 |

The spur is taken from CLK_ADC's edge times over nine whole reference periods of the two
ten-cycle runs (REF leading and lagging 150 ps, averaged), on transistors alone at N = 16, D = 1;
both limits, binding and stretch, are met.

## Static phase error and the lock detector's window

| figure | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | from, run |
|---|---|---|---|---|---|
| static phase error, trim at its reset code (static_phase_error) | 25.9 ps | 39.1 ps | 15.2 ps | -150 to 150 ps | transistor loop, settling run, CI run of cc6a1a1 |
| peak-to-peak over the settling run's last 32 cycles (loop.settled_pp_ps) | 2.01 ps | 24.9 ps | 1.59 ps | | transistor loop, CI run of cc6a1a1 |
| zero of pfd_pre + 1x charge (loop.lock_point_1x_ps) | 28.1 ps | 22.9 ps | 18.7 ps | | transistor loop (charge deck), CI run of cc6a1a1 |
| 1x up/down mismatch over 0.4 to 1.4 V, 30 mismatch samples (pump_mismatch) | 0.99 % | | | ≤ 3 % | pump bench, extraction, CI run of cc6a1a1 |
| the same without mismatch (pump_mismatch_corners) | 0.0164 % | 0.0245 % | 0.0238 % | ≤ 3 % | pump bench, extraction, CI run of cc6a1a1 |
| lock window τw, the error at which LOCK turns to SMALL (seqdet_tau_w) | 197.5 ps | 287.5 ps | 152.5 ps | 120 to 300 ps | seqdet bench, schematic, CI run of cc6a1a1 |
| τw in the loop, FB late / early (loop.tau_w_late_ps, loop.tau_w_early_ps) | 195 / 195 ps | 285 / 275 ps | 145 / 155 ps | | transistor loop (edgeshape + seqdet), CI run of cc6a1a1 |
| margin of the settled error to the window's edge (loop_lock_window_margin) | 85.7 % | 77.5 % | 88.5 % | ≥ 40 % | transistor loop, CI run of cc6a1a1 |
| one-shot width W, the SMALL to LARGE boundary (edgeshape_width) | 5.54 ns | 5.94 ns | 4.92 ns | 4 to 7 ns | edgeshape bench, schematic, CI run of cc6a1a1 |

## Power at 800 MHz

| part | power | from, run |
|---|---|---|
| the analog macro, every block, locked at 800 MHz, D = 1, 150 fF (power) | 6.73 mW at tt (limit 20 mW); 5.93 mW at ss, 8.96 mW at ff (6.81 / 6.01 / 9.05 before rcount's clock stop, CI run of e23beae) | transistor loop, ten-cycle runs, CI run of 3aeb74d (the row is judged at tt alone) |
| the routed logic in lock, FB at 50 MHz | 3.10 mW (sky130hd slow), 4.51 mW (fast) | flow bench, CI run of e23beae |
| rcount, counting at 1 GHz / gate closed, CKR running at 1 GHz | 0.406 mW / 0.26 µW at tt (225.5 / 0.144 µA); its clock stops with the gate closed (0.105 mW, 58 µA, before the clock stop); it counts only in the trim's three windows and the watchdog's count | rcount bench, schematic, signoff sim signoff/dangearclock.toml rcount at tt, 2026-12-26 18:48 to 18:51 UTC |
| pump, 1x leg at code 35, idle at 0.9 V (DC) | 0.421 mW at tt | pump bench, extraction, signoff run signoff/pump.toml, 2026-12-24 08:27 UTC |
| bias | 1.41 mW at tt (plan 0.4 mW) | bias bench, schematic, as `signoff/pending` gives it (bias_power); that line names no run |

The macro and the logic together draw about 9.8 to 11.2 mW, the macro at tt and the logic at its
own slow and fast corners. The ring, fbdiv, outdiv, obuf, edgeshape, both PFDs, seqdet and the
filter are not given by block: the ring, fbdiv, outdiv, obuf, edgeshape and seqdet benches print
a power figure, but no row judges it and no named run's figure is recorded; the pfd and lpf
benches measure none. The plan's budgets for them (ring 5 mW, fbdiv 1.5 mW, outdiv 1 mW, obuf
1.5 mW) are budgets, not measurements.

## Area

| block | area | from |
|---|---|---|
| pfd_pre, drawn | 286 µm² (16.8 × 17.0 µm) | the cell's box in layout/pfd_pre.py (x = -8.4 to 8.4 µm, y = 0 to 17.025 µm) |
| pump, drawn | 56 249 µm² (450.5 × 124.9 µm) | layout/pump.py; the signoff run of signoff/pump.toml, 2026-12-24 08:27 UTC |
| pll_ctrl, routed | 95 129 µm² die, 51 220 µm² of standard cells (6 526 cells) | flow bench, CI run of e23beae |
| lpf | about 37 000 µm² | estimated; 27 908 µm² of MIM plates (C1 and C2) |
| bias | about 14 000 µm² | estimated; 5 178 µm² of res_high_po |
| ring | about 19 400 µm² | estimated; 11 319 µm² of MIM plate (IBN_RING's filter) |
| seqdet | about 1 700 µm² | estimated |
| outdiv | about 1 100 µm² | estimated |
| fbdiv | about 910 µm² | estimated |
| rcount | about 2 000 µm² | estimated |
| edgeshape | about 470 µm² | estimated |
| pfd_tri | about 410 µm² | estimated |
| obuf | about 370 µm² | estimated |
| total | about 0.21 mm² | the drawn and routed blocks, the estimates, no top-level wiring |

The undrawn blocks are estimated from their device areas in cells/*.spice by
`doc/area_estimate.py`, which prints the rows above; no layout stands behind them: each device's MIM plate times 1.2, res_high_po body times 2, and MOS gate plus junction area
(ad + as) times 7. The factor 7 is the one the two drawn blocks show: pfd_pre draws 286 µm² on
42 µm² of MOS area, the pump 56 249 µm² on 6 622 µm² of MOS area and 7 800 µm² of MIM plate
(56 249 less 1.2 × 7 800, over 6 622, is 7.1). The factors 1.2 and 2 are allowances for plate
and resistor spacing, not measured. The estimates sum to about 78 000 µm². Area is reported but
not binding.

## Plots

- `tuning_curves.png`: the ring's tuning curves of every band at the three corners, from the
  committed fits (`doc/tuning_plot.py`).
- `loop_lock_tt.png`: the settling run from 1 ns and the 200 ps step against the model at tt
  (`bench/loop_plot.py`, from the loop bench in the CI run of cc6a1a1).
- `pfd_pre_layout.png`, `pump_layout.png`: the two drawn blocks (`layout/pfd_pre.py --png`,
  `layout/pump.py --png`).
- `flow_pll_ctrl.png`: the routed logic (`flow/plot.py`, from the flow bench in the CI run of
  e23beae).
- `phase_noise.png`: phase noise by source.

![pfd_pre](pfd_pre_layout.png)
![pump](pump_layout.png)
![pll_ctrl routed](flow_pll_ctrl.png)
![phase noise by source](phase_noise.png)

## What is not met

Every row missed in the CI run of e23beae, with its reason in one line; each is on
`signoff/pending` under its name (jitter_stretch, a stretch row, is printed as a note), with the
runs that measured it and the attempts made.

| row | tt | ss_125C_1v71 | ff_m40C_1v89 | limit | reason |
|---|---|---|---|---|---|
| jitter_stretch (specification, stretch) | 9.49 ps | 8.04 ps | 8.17 ps | ≤ 8 ps (jitter ≤ 12 ps met) | model bench: the ring's own sources through the trimmed loop at N = 16 (1.2 to 1.5 MHz); the stages' flicker and the ring's bias lines are the largest parts (the table above) |
| gear_speedup | 1.30 | 1.25 | 1.14 | ≥ 1.2 | model bench: at ff, N = 15 from 10 % above, beyond its band and started at 1.4 V, the gears take 2.36 us against 1x's 2.70: VCTRL undershoots the lock point by 0.09 V in 2x; every other start gives 1.28 or more |
| pump_pulse_slope (signoff/pump.toml, extraction) | 7.98 % | 7.04 % | 10.9 % | ≤ 5 % | the DN leg's first secant at every corner: a pulse is still in flight in its steering driver when its trailing edge enters |
| gear_jump_2x_1x | 46.6 ps | 56.7 ps | 34.5 ps | -20 to 20 ps | at zero error pfd_tri and the 2x leg leave about +2.7 fC a cycle at tt; pfd_tri's reset and the 2x drivers were not measured apart |
| ring_slope_linearity | 62 % | 66.2 % | 40.9 % | ≤ 8 % | the starved stack stops answering to current near its own speed limit, and the curves fold below 0.55 V (the trim now takes the local slope at the lock point, so the bandwidth rows no longer rest on it) |
| ring_inner_tuning | 7.97 % | 6.4 % | 8.7 % | ≥ 12 % | the same cause as the slope |
| ring_band_step | 11.1 % | 10.6 % | 11.5 % | ≤ 11 % | the bank is graded on the band frequencies at tt and 0.9 V (cells/ring.spice); over 0.4 to 1.4 V the largest step exceeds 11 % at tt and ff |
| ring_drift | 332.7 % | 422.9 % | 729.6 % | ≤ 100 % | a fixed band cannot hold lock from -40 to 125 °C; no temperature-compensated ring bias is built; the logic searches again only after a loss of lock, and a band that keeps lock keeps its trim, so its bandwidth and phase margin then drift with temperature (review G4) |
| fbdiv_counts | 0 | 4 | 0 | ≤ 0 | at ss, with junction and wire capacitance, fbdiv miscounts at 1.6 GHz; it counts right at 1.2 GHz, above the ring's 1.01 GHz at ss |

`signoff/pending` also lists the blocks missed at the crossing corners (`crossing_*`), the
plan's budgets missed (among them `bias_power`, `fbdiv_ring_ff_max`) and CI's time (`ci_time`).
