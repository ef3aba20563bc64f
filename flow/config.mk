# nowla_cal through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Read by flow/run_flow.py, which sets NOWLA_ROOT to the project's root.
export DESIGN_NAME     = nowla_cal
export DESIGN_NICKNAME = nowla_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(NOWLA_ROOT)/rtl/nowla_cal.sv
export SDC_FILE      = $(NOWLA_ROOT)/flow/nowla_cal.sdc

# 31 registers and some 150 gates need only a few hundred um2; the power ring wants a
# core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Time and repair at both ends of the library: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The library's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1

# Keep to two threads: the flow shares its machine with simulations.
export NUM_CORES = 2
