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

# Every failing endpoint is repaired. At 10 % the repair after the tree took
# 40 s and left the worst setup path at -0.48 ns.
export TNS_END_PERCENT    = 100
export SKIP_LAST_GASP     = 1

# The floorplan's setup repair would work on the unbuffered netlist, where the
# reset nets alone fail by over 100 ns, so it is skipped for buffer removal.
export REMOVE_ABC_BUFFERS = 1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
# Utilisation at 30 % took the detailed route's first pass from 37 to about
# 20 minutes against 45 %.
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY_LB_ADDON = 0.15

# Timing-driven global placement is off because it took 8 minutes of the
# flow's run on this design.
export GPL_TIMING_DRIVEN  = 0

# The port buffers are named, because the placer's own choice was the delay
# cell clkdlybuf4s15_1, which put 0.77 ns on every input and output at the
# slow corner.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_4

# ---------------------------------------------------------------------------
# Clock tree and routing
# ---------------------------------------------------------------------------
# Port delays count from the registers' mean clock arrival, so the SDC is read
# again once the tree is built and the timing repair runs after that.
export FOYER_SDC_FILE         = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FOYER_FLOW)/post_cts.tcl

# Repair on global-route parasitics took 6 minutes of global routing and
# added 5 hold buffers, so the repair after the tree is the last one.
export SKIP_INCREMENTAL_REPAIR = 1

# Antennas are repaired with margin after global routing. The repair after
# detailed routing routed the whole design twice more, so it is skipped and
# the flow script prints the violations that remain.
export POST_GLOBAL_ROUTE_TCL        = $(FOYER_FLOW)/antenna_margin.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# The flow script times the routed design on its own, so the stock metrics
# reports at every stage are skipped.
export SKIP_REPORT_METRICS = 1
