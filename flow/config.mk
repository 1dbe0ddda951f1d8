export DESIGN_NAME = hipstrobe_logic
export DESIGN_NICKNAME = hipstrobe_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/run_control.sv \
                       $(PROJECT_ROOT)/rtl/tdc_encoder.sv \
                       $(PROJECT_ROOT)/rtl/hipstrobe_logic.sv
export SYNTH_HDL_FRONTEND = slang
# Run control and the encoder stay separate modules, so that their cells keep the
# instance's name and the encoder's power can be told from run control's.
export SYNTH_HIERARCHICAL = 1
export SDC_FILE = $(PROJECT_ROOT)/flow/hipstrobe_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

# CORNERS
# The nearest views that cover the project's corners: ss at 1.60 V and -40 C for slow,
# ff at 1.95 V and -40 C, where the kit's cells are fastest, for fast.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# CLOCK TREE
# The gated clocks run at 40 MHz with at most a few hundred sinks. Small buffers and
# no dummy loads keep the encoder's clock energy a hit down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# TIMING REPAIR
# Timing is repaired after the tree in post_cts.tcl, once the SDC has been read
# again with the clocks propagated through the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
