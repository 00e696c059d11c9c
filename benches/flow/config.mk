# DESIGN
export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# No adder cells: the kit's half adder has a timing arc from its CON output to its SN output,
# which the hold repair takes for a load and stops on (ODB-1200)
export ADDER_MAP_FILE =

# CONSTRAINTS
# Synthesis reads the beat clock alone; the whole SDC is read once the word clock's gate is in.
export SDC_FILE = $(FLOW_RUN)/synth.sdc
export FLOW_SDC = $(FLOW_RUN)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500
export POST_SYNTH_TCL = $(PROJECT_ROOT)/benches/flow/word_gate.tcl

# CORNERS
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# The two-corner session repairs hold to this margin, and hold read with one corner's
# libraries loaded comes out 4 to 8 ps lower, so 40 leaves about 30 ps
export HOLD_SLACK_MARGIN = 40

# Timing repair after the tree, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/benches/flow/post_cts.tcl

# FLOORPLAN AND PLACEMENT
# At 45% and 0.60 the detailed router met 2,743 violations in its first pass and took 30
# CPU-minutes in CI's run of 60b0359; at 40% and 0.50, 2,579 and 27 to 28 CPU-minutes in two
# runs on a quieter machine, with setup slack within 6 ps, so the router's load is mostly
# the kit's pin access on M2; the lower density is kept for its room for the hold buffers
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Synthesis buffers are removed at the floorplan, and timing is repaired once placed
export REMOVE_ABC_BUFFERS = 1

# Setup and hold are repaired again on the global routes' parasitics, because hold repaired
# on placement estimates alone came back at +11 to +36 ps from the same files; with setup met
# after the tree this repair no longer churns
export SKIP_INCREMENTAL_REPAIR = 0
