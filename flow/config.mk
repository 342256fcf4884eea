# Sequencer through the stock OpenROAD-flow-scripts flow on IHP SG13G2
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs timing at one corner unless it is given both. We take the kit's own
# Liberty (libs.ref, revision 0.1.4) rather than the flow's older platform copy, so that the
# flow repairs against the same views that run.sh reads the slack from.
SEQ_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold is repaired to 100 ps because the flow's last estimate and the one-corner timing
# on the final extraction can differ by a few tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30

# Clock tree
# The kit's Liberty limits every pin to a fanout of 8, clock pins too, so the leaves take
# 8 sinks at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
