# ----------------------------------------------------------------------
# pentaband_logic.sdc   Constraints of the Pentaband logic
# ----------------------------------------------------------------------

# ======================================================================
# Clocks
# ======================================================================

set refclk_period 10.0
set pclk_period   20.0
set fb_period      5.0

# REFCLK at its highest reference, and the register port at 50 MHz, a usual
# APB clock, since the architecture gives none
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name pclk   -period $pclk_period   [get_ports pclk]

# FB is the ring over 8. The search counts it in any band, so it is timed at
# 200 MHz, above the fastest ring measured at any corner (1.37 GHz at ff).
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# On-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ======================================================================
# Ports
# ======================================================================

set apb_inputs  [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set analog_inputs [get_ports {vc[*] reflost slip}]
set ref_outputs [get_ports {measure detect_rst_n ring_en band[*] icp[*] preset div_rst pfd_en clk_en lock}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -max [expr 0.3 * $pclk_period] -clock pclk $apb_inputs
set_input_delay  -min 0.0                       -clock pclk $apb_inputs
set_output_delay -max [expr 0.3 * $pclk_period] -clock pclk $apb_outputs
set_output_delay -min 0.0                       -clock pclk $apb_outputs
set_output_delay -max [expr 0.2 * $pclk_period] -clock pclk [get_ports en]
set_output_delay -min 0.0                       -clock pclk [get_ports en]
set_output_delay -max [expr 0.2 * $refclk_period] -clock refclk $ref_outputs
set_output_delay -min 0.0                         -clock refclk $ref_outputs

# The detector's code, slip and REFLOST change at any time. They are given
# REFCLK as a reference, and every one of their paths ends at a
# synchroniser's first stage or is excepted below.
set_input_delay 0.0 -clock refclk $analog_inputs

# ======================================================================
# Crossings
# ======================================================================

# First stages of every two-flop synchroniser and Gray crossing. A bound of
# the faster clock's period, without latency, keeps a Gray word's bits within
# one source cycle of each other, and hold is not checked.
set first_stages [get_pins {ctrl.control_sync.meta*/D ctrl.analog_sync.meta*/D status_sync.meta*/D
                             band_cross.sync.meta*/D count_cross.sync.meta*/D}]
set fb_stages    [get_pins {ctrl.fb_sync.meta*/D}]
set_max_delay -ignore_clock_latency $refclk_period -to $first_stages
set_max_delay -ignore_clock_latency $fb_period     -to $fb_stages
set_false_path -hold -to $first_stages
set_false_path -hold -to $fb_stages

# Reset synchronisers on REFCLK and FB: both stages clear at once, and the
# release reaches only the first stage's data, which is high.
set reset_stages [get_pins {ctrl.ref_reset.*/RESET_B ctrl.fb_reset.*/RESET_B}]
set_false_path -to $reset_stages

# REFLOST sets the loss flag, and through it clears LOCK, clk_en and pfd_en,
# and raises preset, whatever REFCLK does. When REFLOST falls the flag's data
# is high, because the sequencer clears it only two cycles later, or reset
# masks the flag.
set_false_path -from [get_ports reflost] -to [get_pins {ctrl.lost_raw*/SET_B}]
set_false_path -from [get_ports reflost] -through [get_pins {ctrl.lost_raw*/Q}]
set_false_path -from [get_ports reflost] -to [get_ports preset]
