# Rinwin control on ASAP7

export PLATFORM         = asap7
export DESIGN_NAME      = rinwin_control
export DESIGN_NICKNAME  = rinwin_control

# Sources, copied into the run folder by run.sh
export VERILOG_FILES      = $(sort $(wildcard $(CURDIR)/src/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CURDIR)/rinwin_control.sdc

# Map once, in ABC against the Liberty
#   The generic ABC pass inside synth took four of the five and a half minutes of synthesis
#   and gained no slack.
export SYNTH_ARGS = -noabc

# Leave adders to ABC's delay mapping
#   The platform's full-adder map builds ripple chains, which put about 5 ns into the gain
#   divider's four steps at the slow corner.
export ADDER_MAP_FILE =

# Synthesise at the slow corner, repair at both
#   The platform's default corner is the fast one.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
#   At 35 % and a density of 0.45 the first detailed-routing pass took 11 minutes on two
#   cores against 9 here, so the sparser floorplan saves no routing time.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# Repair hold with a margin beyond the derate
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
