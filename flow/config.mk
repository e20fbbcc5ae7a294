# ------------------------------------------------------------------------------
# config.mk
# OpenROAD-flow-scripts design settings of sf_ctrl
# ------------------------------------------------------------------------------

SF_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SF_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME     = sf_ctrl
export DESIGN_NICKNAME = sf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SF_ROOT)/rtl/sf_ctrl.sv
export SDC_FILE           = $(SF_ROOT)/flow/sf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Slow and fast bracket the vdd18 rail (1.65 to 1.95 V) and the temperature
# range. Synthesis maps at typical.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SF_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SF_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# ---------------------------------------------------------------- clock tree
# Timing repair after the tree stops with ODB-0445 when it undoes a move on
# a net under the tree's non-default rule (met while a path still failed by
# hundreds of ns), so the tree is built without one.
#
# The tree's latency balancing puts seven delay buffers in front of tick's
# branch to the enable gates, which then close 0.73 ns (slow corner) after
# the switch registers have changed on the same edge. It is turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -no_insertion_delay

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
