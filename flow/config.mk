# Wake sequencer on sg13g2_stdcell

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/wake_sequencer.sv
export SDC_FILE = flow/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the core wider than the stock grid's TopMetal straps need (about
# 54 um), or pdngen stops with PDN-0185.
export DIE_AREA = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.6

# Limit the clock tree's leaves to Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells. The fill is placed after detailed routing,
# and a decap's Metal1 reaches well inside the cell, where routes may run.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
