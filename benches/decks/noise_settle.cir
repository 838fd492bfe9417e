* noise_settle.cir   Ring settling run ahead of the ISF kicks
* ----------------------------------------------------------------------

* One ring on its bias and phase loads runs from en until its bias and
* period have settled, 50 cycles.

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.928798

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VEN en_src 0 PWL(0 0 2e-09 0 2.2e-09 {vdd})
REN en_src en 50
VOFF low 0 0
VC vc 0 {vctrl}
XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Ring and phase loads
* ----------------------------------------------------------------------

* The bench sets the band on XKICK's band0 to band3.
XKICK vc en vdd vdd vdd low ph0k ph1k ph2k ph3k ph4k ph5k ph6k ph7k vdd low pb_ring
XLKICK_0 ph0k low low vdd vdd load0k sky130_fd_sc_hd__inv_2
XLKICK_1 ph1k low low vdd vdd load1k sky130_fd_sc_hd__inv_2
XLKICK_2 ph2k low low vdd vdd load2k sky130_fd_sc_hd__inv_2
XLKICK_3 ph3k low low vdd vdd load3k sky130_fd_sc_hd__inv_2
XLKICK_4 ph4k low low vdd vdd load4k sky130_fd_sc_hd__inv_2
XLKICK_5 ph5k low low vdd vdd load5k sky130_fd_sc_hd__inv_2
XLKICK_6 ph6k low low vdd vdd load6k sky130_fd_sc_hd__inv_2
XLKICK_7 ph7k low low vdd vdd load7k sky130_fd_sc_hd__inv_2

* KLU: the budget matched the default solver's within 0.001 ps at tt
* and ss, with a fifth less CPU.
.options klu

.tran 6.25e-12 5.95e-08 4.95e-08 6.25e-12
.end
