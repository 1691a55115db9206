# ORFS POST_FINAL_REPORT_TCL: power of the routed logic in lock, where FB runs at REF's 50 MHz
# (fout / N = fref); the stock report (6_finish.rpt) has FB at its constrained 281 MHz, the band
# search's worst case. Inputs keep OpenSTA's default activity. Written after every timing report,
# so the clock's new period bears on this report alone.
create_clock -name fb -period 20.0 -waveform {0 10.0} [get_ports fb]
set_propagated_clock [get_clocks fb]
set rpt $::env(REPORTS_DIR)/6_power_50mhz.rpt
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  set f [open $rpt a]
  puts $f "Corner: $corner"
  close $f
  report_power -corner $corner >> $rpt
}
