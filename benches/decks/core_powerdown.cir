* ----------------------------------------------------------------------
* core_powerdown.cir   pb_core's supply current with every control low
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../../spice/pb_core.spice"

* ----------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------

* The disabled ring and detector leave nodes with no DC path, and at ff the operating point
* then failed gmin and source stepping and settled on a solution in which VDD took current in.
* 10 GOhm shunts give each node a path (about 100 pA a node), as in the ten-cycle run.
.options rshunt=1e10

* EN low, REFCLK stopped low and every logic output low, as after reset
VDD     vdd     0   {vdd}
VLOW    low     0   0
RREF    low     refclk  50

XCORE refclk low low low low low low low low low low low low low
+ low low clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 low slip pb_core
CSPINE  clk     0   250f

.op
.end
