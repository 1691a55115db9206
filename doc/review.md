# Review table

One row for each finding of the design review of the plan (R1 to R8, in *dangearclock: design
review of the architecture*) and for each case of the second review (issue 4, S1 and S2), naming the
test or run that guards it and its state. "Built" means the guard exists and runs in CI through
`signoff run signoff/dangearclock.toml`; a guard not built yet is also a row of `signoff/pending`.

| finding | guard | state |
|---|---|---|
| R1 level-reading detector never sees lock at odd N | `seqdet` bench (`bench/seqdet_tb.sp`): edgeshape + seqdet, FB duty of N = 9 and 15, REF duty 45 and 55 %, LOCK every cycle after 4 (`seqdet.lock_miss`); `edgeshape` bench for W and its mismatch | built at tt, ss and ff (project rows `seqdet_lock_every_cycle`, `edgeshape_*`); logic-bench cases at odd N not built yet |
| R2 800 MHz in no band at ss | `ring` bench at every corner: coverage, overlap, inner coverage f(0.55 V)..f(1.25 V), f at VCTRL = VDD; `fbdiv` bench dividing at 1.6 GHz | built (rows `band_coverage`, `band_overlap`, project rows `ring_*`, `fbdiv_*`) |
| R3 gear left 1x while flagged locked | logic-bench case, 1 % step at N = 8 and 16 on every fitted corner | not built yet (logic is the next issue) |
| R4 band search at a band edge, unbudgeted retry | logic bench with rates across every band boundary on the ss and ff fits, 1, 2, 5 % beyond the range, -15 % tuning shift after lock | not built yet |
| R5 ADC clocked during search; runt pulses on a D write | `outdiv` bench toggling OE and D at many CKR phases (`outdiv.outdiv_min_pulse_pct` ≥ 45); logic bench OE = 0 until LOCK | outdiv bench built; logic part not built yet |
| R6 bandwidth trim does not close over R and C corners | model bench sweeping N × corner × ΔC ±2 × trim ±1 LSB; pytest of the count error | not built yet |
| R7 transistor loop runs would not fit CI | the loop bench records simulated µs per minute (`loop.sim_us_per_min`) at every corner it runs | built: see the datasheet table in README.md |
| R8 40-cycle match would compare static offset | pytest of the comparison on the model against itself (+10 % gain, +20 ps offset) | not built yet |
| S1 (issue 4, case 1) a PFD dead zone removes loop gain at lock | `pfd` bench: pfd_pre charge against error through zero, `pfd.pre_dead_zone_ps` and `pfd.pre_slope_err_pct` (project rows); model computing bandwidth and jitter from the fitted slope | PFD rows built; model part not built yet |
| S2 (issue 4, case 2) no allowance for drift after lock, no new search after a loss | ring drift in a fixed band over temperature and supply against the control range left; logic restarting the search when LOCK is not regained within 8 µs of any loss | not built yet |
