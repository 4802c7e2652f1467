# ----------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of the lane logic
# ----------------------------------------------------------------------------
export PLATFORM         = asap7
export DESIGN_NAME      = lane_logic
export DESIGN_NICKNAME  = lane_logic
export NAIRN_ROOT      ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES    = $(sort $(wildcard $(NAIRN_ROOT)/rtl/*.sv))
export SDC_FILE         = $(NAIRN_ROOT)/flow/lane_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# the fastest threshold flavour; the loop's scans take most of a word clock
export ASAP7_USE_VT     = SLVT

# slow and fast library corners
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan and repair
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 10
export SKIP_LAST_GASP     = 1
export OR_SEED            = 7

# The run is costed in CPU seconds on every landing, so the stages that
# only report or retry are left out: metrics at each stage and the drop
# analysis. The slack is judged afterwards by report.tcl on the extracted
# layout. The repair after global routing stays: without it the slow
# corner's setup slack on the routing guides' parasitics came out between
# -3 and +17 ps from run to run, with the double-buffered DAC registers,
# and a margin of 40 ps at the earlier repairs did not move it; with it
# +22 ps, for 34 CPU s more (design notes, 12.13).
export REMOVE_ABC_BUFFERS      = 1
export SKIP_INCREMENTAL_REPAIR = 0
export SKIP_REPORT_METRICS     = 1
export PWR_NETS_VOLTAGES       =
export GND_NETS_VOLTAGES       =
