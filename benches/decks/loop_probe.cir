* Pentaband logic alone from reset, REFCLK at 100 MHz, FB, slip and REFLOST low
* ----------------------------------------------------------------------
* loop_probe.cir   The logic's step 5 with no core
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

.param band = 3
.param code = 1

VREF  refclk  0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
VFB   fb      0 0
VSLIP slip    0 0
VLOST reflost 0 0
.include "core_logic.cir"

.tran 1n 2u 0 1n
.control
run
plot v(preset) v(pfd_en)+2 v(logic_lock)+4
.endc
.end
