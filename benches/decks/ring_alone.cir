* ring_alone.cir   Drawn ring alone in band 4 with its phase loads
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* The whole kit cell library serves a run by hand, where the first definition of a cell,
* that of cells.spice, is kept. The bench puts in only the kit cells that cells.spice lacks.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Schematics of the two loads, which the bench copies into its run folder
.include "pb_div8.spice"
.include "pb_clkout.spice"

.param enable = 2e-09
.param vctrl  = 1.35

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

* The netlist holds pb_ring alone, so there is no pb_bias.
VDD    vdd        0           {vdd}
VEN    en_src     0           PWL(0 0 {enable} 0 {enable + 200p} {vdd})
REN    en_src     en          50
VOFF   low        0           0

* ----------------------------------------------------------------------
* Ring in band 4 with pb_div8, pb_clkout, the spine and phase loads
* ----------------------------------------------------------------------

VCTRL0 vc0 0 {vctrl}
XRING0 vc0 en vdd vdd vdd vdd ph0_0 ph1_0 ph2_0 ph3_0 ph4_0 ph5_0 ph6_0 ph7_0 vdd low pb_ring
XDIV0 ph0_0 low fb0 vdd low pb_div8
XOUT0 ph0_0 ph4_0 low low clk0 vdd low pb_clkout
CSPINE0 clk0 low 250f
XDUM0_1 ph1_0 low low vdd vdd dum0_1 sky130_fd_sc_hd__inv_2
XDUM0_2 ph2_0 low low vdd vdd dum0_2 sky130_fd_sc_hd__inv_2
XDUM0_3 ph3_0 low low vdd vdd dum0_3 sky130_fd_sc_hd__inv_2
XDUM0_5 ph5_0 low low vdd vdd dum0_5 sky130_fd_sc_hd__inv_2
XDUM0_6 ph6_0 low low vdd vdd dum0_6 sky130_fd_sc_hd__inv_2
XDUM0_7 ph7_0 low low vdd vdd dum0_7 sky130_fd_sc_hd__inv_2

.tran 12p 45n 0 12p
.end
