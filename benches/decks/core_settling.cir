* Pentaband core with the fitted oscillator, driven by the logic from reset
* ----------------------------------------------------------------------
* core_settling.cir   The settling run, pb_core under the logic
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Fit, band and start
* ----------------------------------------------------------------------

* Start values are quoted, so that ngspice reads them as written.
.param band   = 3
.param code   = 1
.param f0     = 8e+08
.param v0     = 0.91853
.param kv     = 3.21934e+08
.param tdiv   = 3.342e-10
.param vstart = "0.846"

.include "core_fitted.cir"

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------

* KLU moved FB edges by under 6 ps in 0.3 us of the settling run and cut its CPU by a sixth.
* Bypass is used only with reltol = 1e-4, because at the default tolerance it moved the error by 165 ps.
.options klu
.options reltol=1e-4 bypass=1

VDD  vdd    0 {vdd}
VREF refsrc 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
RREF refsrc refclk 50
.include "core_logic.cir"

* Filter test current into C2 (vctrl) and C1 (the zero), set by the bench between steps
IFILLV 0 vctrl PWL(0 0)
IFILLZ 0 xcore.xlpf.nz PWL(0 0)

XCORE refclk en en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pwfd_measure slip pb_core_fitted
CSPINE clk 0 250f
.ic v(vctrl)={vstart} v(xcore.xlpf.nz)={vstart}

.tran 50p 2u 0 100p
.control
pre_osdi ../../build/model/pb_vco.osdi
set xtrtol=7
run
plot v(vctrl) v(xcore.xlpf.nz)
.endc
.end
