export DESIGN_NAME = sorrel_cal
export DESIGN_NICKNAME = sorrel_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sorrel_cal.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# repair at both corners that sign-off times
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
