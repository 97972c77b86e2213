# Calibration logic on the stock flow
export DESIGN_NAME = gemsift_cal
export DESIGN_NICKNAME = gemsift_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GEMSIFT_ROOT)/rtl/gemsift_cal.sv
export SDC_FILE = $(GEMSIFT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the leaves of the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export NUM_CORES = 2
