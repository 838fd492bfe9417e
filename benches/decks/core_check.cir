* Pentaband core on transistors, held as the sequencer holds it in step 6
* ----------------------------------------------------------------------
* core_check.cir   The ten-cycle run, every block on transistors
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../../spice/pb_core.spice"

* ----------------------------------------------------------------------
* Band, start and enables
* ----------------------------------------------------------------------

.param band    = 3
.param pump    = 2
* Start values are quoted, so that ngspice reads them as written.
.param vlock   = "0.91853"
.param pfd_on  = "48n"
.param pfd_end = "48.1n"

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------

* At ff the operating point of the whole core failed gmin and source stepping, and the transient
* operating point that followed dropped the .ic. Source stepping converges with 10 GOhm shunts
* (about 100 pA a node, 0.4 uV on the filter over the run).
.options klu
.options rshunt=1e10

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
VCLK_EN       clk_en       0 {vdd}
VDET          pwfd_en      0 PWL(0 0 1.5n 0 1.6n {vdd})
VRING         ring_en      0 PWL(0 0 1n 0 1.1n {vdd})
VDIV          div_rst      0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VPFD          pfd_en       0 PWL(0 0 {pfd_on} 0 {pfd_end} {vdd})

XCORE refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pwfd_measure slip pb_core
CSPINE clk 0 250f
.ic v(vctrl)={vlock} v(xcore.xlpf.nz)={vlock}

.tran 12.5p 175n 0 25p
.control
run
plot v(ref) v(fb)+2 v(vctrl)
.endc
.end
