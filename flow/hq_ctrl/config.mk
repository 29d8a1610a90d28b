# hq_ctrl on ihp-sg13g2

HQ_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = hq_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HQ_CTRL_DIR)/../../rtl/hq_ctrl.sv
export SDC_FILE = $(HQ_CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty, repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The stock power ring needs a core of about 100 um, far more than the few cells need
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break M1.b in the kit's DRC, so fill with fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
