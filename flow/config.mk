# pll_ctrl on sky130hd: the stock ORFS flow's design configuration, read by flow/run.sh.
# The RTL is read from rtl/ at run time by Yosys's built-in SystemVerilog front end (slang), as it
# is simulated; everything the flow writes goes under WORK_HOME (build/...), never into the tree.
export PLL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PLL_RTL := $(abspath $(PLL_FLOW_DIR)/../rtl)

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PLL_RTL)/,pll_ctrl.sv seq.sv gear.sv band_search.sv bw_trim.sv fcount.sv ref_watch.sv ntable.sv regs.sv)
export SDC_FILE = $(PLL_FLOW_DIR)/pll_ctrl.sdc
# SDC_FILE is erased before clock tree synthesis; the re-read after the tree takes it from here
export PLL_SDC = $(SDC_FILE)

# Both corners that signoff's sky130hd block judges: slow ss 100 C 1.60 V and fast ff -40 C 1.95 V,
# each outside the PLL's 1.71..1.89 V supply; the tree and every repair see both.
PLL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PLL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis: ABC maps for FB's 3.55 ns, the tightest clock (the SDC's first period is REF's).
# The kit's adder map would build every sum, count and product as a ripple of fa/ha cells that
# ABC cannot restructure: the band search's count-multiply-compare path took 25.8 ns at the slow
# corner (against REF's 20) and FB's 12-bit counters 4.8 ns (against 3.55). Without it, ABC maps
# them as logic, Kogge-Stone carries included.
export ABC_CLOCK_PERIOD_IN_PS = 3550
export ADDER_MAP_FILE :=

# Floorplan: about 2,300 cells and 24,000 um2 after synthesis; a square core at half utilisation
# leaves room for the hold buffers and the router.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Timing repair: the stock repair after the tree is replaced by flow/post_cts.tcl, which reads the
# constraints again against the built tree; hold is repaired with 100 ps to spare, which the
# routed parasitics eat into.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PLL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export PRE_DETAIL_PLACE_TCL = $(PLL_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(PLL_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLL_FLOW_DIR)/pad_conb.tcl

export POST_FINAL_REPORT_TCL = $(PLL_FLOW_DIR)/power_50mhz.tcl
