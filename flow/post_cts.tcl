# ORFS POST_CTS_TCL. The stock repair after the tree is left out (SKIP_CTS_REPAIR_TIMING = 1):
# it would keep the port budgets on REF's edge at the port. Once the tree is built the constraints
# are read again, so that the budgets count from the registers' mean clock arrival (the SDC's
# at_mean_arrival), and timing is repaired against those, at both corners, then legalised.
set ::clock_tree_built 1
source $::env(PLL_SDC)
source $::env(PLL_FLOW_DIR)/pad_conb.tcl
log_cmd estimate_parasitics -placement
repair_timing_helper
log_cmd detailed_placement
check_placement -verbose
log_cmd estimate_parasitics -placement
