# ---------------------------------------------------------------------------
# config.mk    stock flow settings for foyer_top on sky130hd
# ---------------------------------------------------------------------------
FOYER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FOYER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = foyer_top
export DESIGN_NICKNAME    = foyer_top
export PLATFORM           = sky130hd

# ---------------------------------------------------------------------------
# Sources and constraints
# ---------------------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(FOYER_FLOW)/../rtl/*.sv))
export SDC_FILE           = $(FOYER_FLOW)/foyer_top.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Slow is ss at 1.60 V and 100 C, below the slice's 1.71 V and 105 C corner
# because the kit has no closer view. Fast is ff at 1.95 V and -40 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FOYER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(FOYER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 10
export SKIP_LAST_GASP     = 1

# The floorplan's setup repair would work on the unbuffered netlist, where the
# reset nets alone fail by over 100 ns, so it is skipped for buffer removal.
export REMOVE_ABC_BUFFERS = 1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY_LB_ADDON = 0.15

# Timing-driven global placement is off because it took 8 minutes of the
# flow's run on this design.
export GPL_TIMING_DRIVEN  = 0
