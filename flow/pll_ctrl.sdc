# pll_ctrl's constraints, for the ORFS flow (flow/config.mk) at its slow and fast corners.
# Read at floorplan, and again once the clock tree is built (flow/post_cts.tcl), when the port
# budgets move to the registers' mean clock arrival (signoff's at_mean_arrival).
source /opt/signoff/sdc.tcl

# REF, 50 MHz. Both edges clock registers: the gear register and the manual gear flops move on the
# falling edge (the pump is idle there). The falling edge sits at 45 % of the period, the shortest
# high phase the detector is checked at (seqdet bench, REF duty 45 and 55 %); the longest high phase,
# 55 %, leaves 9 ns from a falling edge to the next rising one: those transfers alone get 2 ns more
# setup uncertainty (2.2 ns, in place of the 0.2 ns below, which an inter-clock value replaces).
create_clock -name ref -period 20.0 -waveform {0 9.0} [get_ports clk_ref]
set_clock_uncertainty -setup 2.2 -fall_from [get_clocks ref] -rise_to [get_clocks ref]

# FB, fbdiv's output, counted on both edges in fcount (one counter on each edge, no path between
# them). Its fastest rate in any band and corner: the ring's 2248 MHz at ff with VCTRL at VDD
# (ring bench) over N = 8, 3.559 ns, rounded down. fbdiv holds FB high 6 ring cycles, so at N = 8
# it is high 2.669 ns and low 0.890 ns.
create_clock -name fb -period 3.55 -waveform {0 2.66} [get_ports fb]

# Margins on every transfer beyond the 5 % derate below: the tree's spread between corners that
# one corner at a time does not see, and the reference's own jitter (a few ps).
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# FB and REF are unrelated in phase: the Gray samplers in fcount (sr1/sf1 on REF, two flops each)
# are the only paths from FB to REF, and fcount's FB counters take REF's synchronised reset
# (their release is while fbdiv is held in reset, RST high from the sequencer).
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fb]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. The inputs come from the detector's flag registers (seqdet) and the register
# port, minimum-size transistor flops: a 2x buffer's drive. REF and FB come from buffered clock
# lines (edgeshape's input buffer, fbdiv's output stage): a 4x buffer's. Each output runs up to
# about 200 um of wire to an analog block's switch gates (ring band bank, pump legs, filter
# switches, dividers): 50 fF.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk_ref fb}]
set_load 0.05 $outputs

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port budgets on REF, from the registers' mean clock arrival (before the tree: REF's edge).
# Inputs: seqdet's flags, the register port and RST_N change after REF's rising edge, by the
# outside flop's clock-to-output and up to 200 um of wire, about 1 ns at ss; 2 ns (10 % of REF) is
# allowed. They may change at the edge itself: no hold credit is taken (min 0). RST_N's assertion is
# asynchronous; its release is timed like any input (recovery at rst_s1 and rst_s2). rcount's count
# RC moves only while RGATE is high and is read three REF cycles after RGATE falls, through two
# flops; the same budget on it is met with room.
# Outputs: the analog blocks take BAND, TRIM, GEAR, CAL, PSEL, EN, BFAST, RGATE, RST, N, D and OE as
# levels, to settle before the next rising edge; 4 ns (20 %) of the period is left to them and their
# switches.
# No receiver samples on REF's edge, so the hold side only keeps changes after it (min 0).
set outside [at_mean_arrival ref]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
