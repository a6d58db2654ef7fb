# lna_ctrl on the kit's stock OpenROAD-flow-scripts (ORFS), platform ihp-sg13g2.
# Read by ORFS's Makefile through DESIGN_CONFIG; flow/run.sh sets FLOW_DIR (this folder) and
# WORK_HOME (the run folder), so that nothing is written under ORFS itself.
export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/lna_ctrl.sdc

# The flow repairs at both corners, not only the typical one: slow 1.08 V 125 C and fast
# 1.32 V -40 C, the kit's two Liberty sets.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 100 ps beyond zero: covers the 5 % derate of the sign-off timing on the
# shift register's short flop-to-flop paths.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 70 cells: a small square core, the platform's ring margin kept.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too (sck has 13 sinks, csb 6 and a gate).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells without decaps (signoff help closing: the stock flow on ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
