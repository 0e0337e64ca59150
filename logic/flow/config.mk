# ------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the controller
# ------------------------------------------------------------------
GASTACK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GASTACK_ROOT := $(abspath $(GASTACK_FLOW)/../..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gastack_ctrl
export DESIGN_NICKNAME = gastack_ctrl
export PLATFORM        = sky130hd

# The netlist of `make logic` is placed as it stands, so the flow times the
# same cells that the co-simulated decks run.
export SYNTH_NETLIST_FILES = $(GASTACK_ROOT)/build/logic/gastack_ctrl.v
export SDC_FILE            = $(GASTACK_FLOW)/gastack_ctrl.sdc
export GASTACK_SDC         = $(SDC_FILE)

# Corners
# ss at 1.60 V and 100 C lies past the slowest operating point (1.62 V,
# 85 C). ff at 1.95 V and -40 C, the kit's fastest view, stands for 1.98 V
# and -20 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GASTACK_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(GASTACK_FLOW)/report.tcl
