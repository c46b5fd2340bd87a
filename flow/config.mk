# PROJECT_ROOT is given on the make command line by flow/run.py

export DESIGN_NAME = trim_register
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_register.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, so that setup and hold are repaired at both ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# decap cells break the M1.b rule of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export HOLD_SLACK_MARGIN = 0.1
# the kit's Liberty limits fanout to 8, clock tree leaves included
export CTS_CLUSTER_SIZE = 8
export OR_SEED = 1
export NUM_CORES = 2
