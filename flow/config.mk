# PLL control logic in the kit's OpenROAD flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pll_control.sv sequencer.sv registers.sv lock_detect.sv divider_domain.sv mash.sv modulus.sv)
export SDC_FILE      = $(FLOW_DIR)/pll_control.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair both corners, with some hold margin over sign-off's derate
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform takes ABC's period from a literal in the SDC, which names its
# periods by variables, so fb's period, the shorter one, is given here
export ABC_CLOCK_PERIOD_IN_PS = 5000
