# ==============================================================================
# config.mk  stock asap7 flow settings of tx_logic
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = tx_logic
export PLATFORM           = asap7

# Routing takes most of the run and scales with threads. Six threads route
# the planted fault's copy in about half the time of three while the other
# faults' simulations hold two cores. Beside the sign-off's simulations the
# machine is busy either way, so the flow's CPU time is what counts there. A
# fixed count gives the same placement and routing on every machine.

export NUM_CORES          = 6
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# CORNER picks the Liberty that synthesis maps against. Every later step times
# and repairs both library corners at once.

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The kit's adder map builds every sum as a ripple chain of full-adder cells.
# Without it yosys builds Kogge-Stone carry trees. On the rebuilt logic the
# trees cost 21% more cells (28,885 against 23,796) and leave the FFE 178 ps
# of slack at slow before placement against 65 ps, so the map is cleared.

export ADDER_MAP_FILE =

# ABC maps each kept module against its own worst path, so the word clock's
# FFE does not set the depth of the load clock's sequencer.

export SYNTH_HIERARCHICAL = 1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 20

# Repair and routing stop after a fixed number of passes, so a run that
# cannot close ends with its figures instead of running on. Detailed routing
# stops after at most eight optimisation passes (the logic of 6f76901 needed
# five). The antenna repair after it would route again, so it is left out.
# The antenna check after routing still runs into the route log and found
# no violation on 6f76901.

export TNS_END_PERCENT              = 10
export MAX_REPAIR_TIMING_ITER       = 200
export DETAILED_ROUTE_END_ITERATION = 8
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
