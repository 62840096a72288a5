# ----------------------------------------------------------------------------
# config.mk   ctrl on sky130hd in OpenROAD-flow-scripts
# ----------------------------------------------------------------------------
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

# ---- sources ----
export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The encoder is mapped to plain gates. Its full-adder cells saved 180 um2 but
# added about a CPU-minute to the run, most of it in the router's pin access.
export ADDER_MAP_FILE :=

# ---- corners ----
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan and placement ----
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50
# The placer otherwise buffers the ports with clock delay cells.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---- clock tree ----
# The stock arguments and -no_insertion_delay. With insertion delay on, the
# builder counts the clock gates as macro sinks and balances the en
# synchroniser against them with delay buffers on clk, which toggle asleep.
# The gated trees drive about twenty flops at 1 MHz, so they are built from
# clkbuf_1 and clkbuf_2: the builder's own choice, clkbuf_16, charged about
# 2.4 pC more in a conversion with the cells' junction and wiring capacitance.
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                     -root_buf sky130_fd_sc_hd__clkbuf_2 \
                     -buf_list "sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2"
export PRE_CTS_TCL = $(DESIGN_DIR)/pre_cts.tcl

# ---- timing repair ----
# dlygate4sd3_1 draws about 70 nA at ss and 0 C in the kit's ngspice models
# (its 0.42 by 0.5 um HVT pfets), ten thousand times a buf_2, so the hold
# buffers come from the other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# The tree's own repair is skipped. post_cts.tcl reads the SDC again with the
# tree built, so that the port budgets follow it, and repairs then.
export HOLD_SLACK_MARGIN      = 0.35
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export CTRL_SDC               = $(DESIGN_DIR)/constraint.sdc

export NUM_CORES = 2
