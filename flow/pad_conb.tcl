# Sourced before every legalisation (ORFS hooks PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL,
# PRE_GLOBAL_ROUTE_TCL, and flow/post_cts.tcl). The tie cell sky130_fd_sc_hd__conb_1 abutting some
# cells breaks the kit's npc.2 rule: one free site on each side of it. A master's padding outlasts
# the flow's global padding, which each step sets again; it lives only in the session, hence each hook.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
