# invar-twin controller on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = invar_twin_ctrl
export DESIGN_NICKNAME = invar_twin_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(REPO_DIR)/rtl/invar_twin_phase.sv \
                       $(REPO_DIR)/rtl/invar_twin_sar.sv \
                       $(REPO_DIR)/rtl/invar_twin_delay_decode.sv \
                       $(REPO_DIR)/rtl/invar_twin_skew_lms.sv \
                       $(REPO_DIR)/rtl/invar_twin_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis
# Full-adder cells made the skew estimator's accumulators a ripple chain of 11 ns at the slow
# corner, so the kit's adder map is left out and Yosys maps adders to Kogge-Stone carry trees.
# Operators kept for OpenROAD to swap went through abc_new, which built the estimator's adders
# and subtractors as ripple chains of maj3 cells (about 1 ns each at the slow corner).
# Synthesis maps with the slow Liberty, where the setup paths are tightest, so ABC sees their
# real delays. The platform sets the typical Liberty, so the setting overrides it. ABC's period
# leaves room for the clock tree's latency and the registers' setup.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS = 4500
override export LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# Cells left out
# Wide ORs, majority gates and the cells of strength 0 are slow at the slow corner, where an
# or4_4 took 1.6 ns, each maj3 about 0.8 ns of a subtractor's ripple chain and an o21ai_0
# 0.8 ns into two registers.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
                         sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
                         sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__maj3_* \
                         sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a21boi_0 sky130_fd_sc_hd__and2_0 \
                         sky130_fd_sc_hd__einvn_0 sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o311ai_0 \
                         sky130_fd_sc_hd__or2_0

# Both timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repair aims 0.1 ns past zero, because routing took up to 0.06 ns of a 0.05 ns margin.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# Outputs leave straight from their registers, because a port buffer costs 0.25 ns at the slow
# corner out of a clock-to-output budget of 1.5 ns.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export DONT_BUFFER_PORTS = 1
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Clock tree
# The port registers take four clkbuf_8 straight from clk (pre_cts.tcl), and the tree is built
# for the other registers. Small leaf buffers under one strong root gave the shortest insertion
# delay of the balanced trees tried.
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export CTS_ARGS = -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_8 -root_buf sky130_fd_sc_hd__clkbuf_16

# Timing repair after the tree
# The SDC is sourced again once the tree is built, so SDC_FILE is passed under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc
