# Stock flow settings of the V_b1 search logic
export DESIGN_NAME = vb1_search
export DESIGN_NICKNAME = vb1_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEARCH_ROOT)/rtl/vb1_search.sv
export VERILOG_INCLUDE_DIRS = $(SEARCH_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEARCH_ROOT)/flow/vb1_search.sdc
export SEARCH_SDC = $(SEARCH_ROOT)/flow/vb1_search.sdc

# skip synth's generic ABC pass; the flow's own ABC script still maps to cells
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# repair both corners, not the typical one alone
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# time the ports against the built tree: the SDC is read again after CTS
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEARCH_ROOT)/flow/post_cts.tcl
