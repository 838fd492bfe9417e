# ----------------------------------------------------------------------
# config.mk   Stock flow settings for pentaband_logic on sky130hd
# ----------------------------------------------------------------------

# PROJECT is set by flow.sh to the project's root
export DESIGN_NAME     = pentaband_logic
export DESIGN_NICKNAME = pentaband_logic
export PLATFORM        = sky130hd

# Sources, package first
export VERILOG_FILES      = $(addprefix $(PROJECT)/rtl/pentaband_, pkg.sv sync.sv reset.sv gray.sv search.sv ctrl.sv regs.sv logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/pentaband_logic.sdc

# Synthesis for speed at FB's period, since the SDC's period is a variable
export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both corners
LIBERTY            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# The router reuses the access points that global routing found, because
# pin access takes most of the flow's CPU on this design.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5
