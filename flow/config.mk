# Slice logic on ASAP7
export PLATFORM        = asap7
export DESIGN_NAME     = slice_logic
export DESIGN_NICKNAME = slice_logic

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/slice_pkg.sv \
                            $(filter-out %/slice_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# Synthesis
# Leave adders to ABC instead of the platform's full-adder cells. Those chain into ripple carries, and the
# error counters' popcount and sum then miss the word clock by about 150 ps at the slow corner.
export ADDER_MAP_FILE =

# Corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Repair margins
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Routing
# Let global routing end with overflow, so that the detailed router counts what does not fit instead of the
# flow stopping ahead of it.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
# Stop the detailed router after its iteration 3 (four passes), where the working floorplan is clean, so that
# a congested floorplan ends its run with its violations counted instead of spending hours on them. The
# router takes the access points that global routing found instead of finding them again, which took about
# two minutes of four threads and gave the same violation count after each pass. These arguments replace the
# flow's own, which on this platform add only a report of the violations at iteration 5, after the last pass.
export DETAILED_ROUTE_ARGS = -droute_end_iter 3 -verbose 1 -no_pin_access

# Antennas
# The platform has no diode cell, so the antenna repair passes can't change anything and only rerun the
# routers. The routed design is still checked for antennas.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
