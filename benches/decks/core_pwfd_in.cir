* Pentaband core with the fitted oscillator and pb_pwfd on transistors, measure low
* ----------------------------------------------------------------------
* core_pwfd_in.cir   pb_pwfd's load on REFCLK and the supply, with pb_pwfd
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Fit, band and start
* ----------------------------------------------------------------------

* Start values are quoted, so that ngspice reads them as written.
.param band  = 3
.param pump  = 2
.param f0    = 8e+08
.param v0    = 0.91853
.param kv    = 3.21934e+08
.param tdiv  = 3.342e-10
.param vlock = "0.91853"

.include "core_fitted.cir"

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------

.options klu
.options reltol=1e-4 bypass=1

VDD  vdd    0 {vdd}
VREF refsrc 0 PULSE(0 {vdd} 0 200p 200p 4.8n 10n)
RREF refsrc refclk 50

VBAND0        band0        0 {band > 0 ? vdd : 0}
VBAND1        band1        0 {band > 1 ? vdd : 0}
VBAND2        band2        0 {band > 2 ? vdd : 0}
VBAND3        band3        0 {band > 3 ? vdd : 0}
VICP0         icp0         0 {pump%2 ? vdd : 0}
VICP1         icp1         0 {floor(pump/2)%2 ? vdd : 0}
VICP2         icp2         0 {floor(pump/4)%2 ? vdd : 0}
VEN           en           0 {vdd}
VPWFD_RST_N   pwfd_rst_n   0 {vdd}
VPWFD_MEASURE pwfd_measure 0 0
VPRESET       preset       0 0
VCLK_EN       clk_en       0 0
VDET          pwfd_en      0 PWL(0 0 1.5n 0 1.6n {vdd})
VRING         ring_en      0 PWL(0 0 1n 0 1.1n {vdd})
VDIV          div_rst      0 PWL(0 {vdd} 30n {vdd} 30.1n 0)
VPFD          pfd_en       0 0

XCORE refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pwfd_measure slip pb_core_fitted_pwfd
CSPINE clk 0 250f
.ic v(vctrl)={vlock} v(xcore.xlpf.nz)={vlock}

.tran 50p 40n 0 100p
.control
pre_osdi ../../build/model/pb_vco.osdi
run
plot v(ref) i(vdd)
.endc
.end
