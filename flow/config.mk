export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# the ring and the TopMetal stripes of the platform's grid need about 17 um around the core
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
