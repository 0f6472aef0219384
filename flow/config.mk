export DESIGN_NAME = volrin_bist
export DESIGN_NICKNAME = volrin_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(VOLRIN_ROOT)/rtl/volrin_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VOLRIN_ROOT)/flow/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CORNERS
# The slow library matches the macro's slow and cold corner (1.60 V, -40 C). The
# fast one is the fastest that the kit ships, so it bounds hold at 1.98 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the clock tree exists, so that the port budgets
# count from the propagated clock. ORFS has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VOLRIN_ROOT)/flow/post_cts.tcl
export VOLRIN_SDC = $(VOLRIN_ROOT)/flow/constraint.sdc
