export DESIGN_NAME = gatlog_trim
export DESIGN_NICKNAME = gatlog_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gatlog_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/gatlog_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35

# repair at both corners; the hold margin covers the step from estimated to extracted parasitics
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too; no dummy loads, whose open outputs
# break the Liberty minimum capacitance
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
