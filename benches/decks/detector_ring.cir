* ----------------------------------------------------------------------
* detector_ring.cir   Detector bench, ring at vmid band by band
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* The kit's cells add the phase loads' inv_2 where the netlist lacks it.
* ngspice keeps the first definition of a subcircuit, so the netlist's own
* cells stand.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* Enable, vctrl at vmid (0.47 VDD) and the bits of band 4, the first band.
* The bench alters VBAND0 to VBAND3 for each band after it.
.param enable=0.2n
.param vctrl=0.846
.param bit0=1
.param bit1=1
.param bit2=1
.param bit3=1

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

VDD   vdd     0   {vdd}
VEN   en_src  0   PWL(0 0 {enable} 0 {enable+200p} {vdd})
REN   en_src  en  50
VOFF  low     0   0
XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
VCTRL0 vc0 0 {vctrl}
VBAND0 band0 0 {vdd*bit0}
VBAND1 band1 0 {vdd*bit1}
VBAND2 band2 0 {vdd*bit2}
VBAND3 band3 0 {vdd*bit3}

* ----------------------------------------------------------------------
* Ring with its loads
* ----------------------------------------------------------------------

XRING0 vc0 en band0 band1 band2 band3 ph0_0 ph1_0 ph2_0 ph3_0 ph4_0 ph5_0 ph6_0 ph7_0 vdd low pb_ring
XDIV0 ph0_0 low fb0 vdd low pb_div8
XOUT0 ph0_0 ph4_0 low low clk0 vdd low pb_clkout
CSPINE0 clk0 low 250f
XDUM0_1 ph1_0 low low vdd vdd dum0_1 sky130_fd_sc_hd__inv_2
XDUM0_2 ph2_0 low low vdd vdd dum0_2 sky130_fd_sc_hd__inv_2
XDUM0_3 ph3_0 low low vdd vdd dum0_3 sky130_fd_sc_hd__inv_2
XDUM0_5 ph5_0 low low vdd vdd dum0_5 sky130_fd_sc_hd__inv_2
XDUM0_6 ph6_0 low low vdd vdd dum0_6 sky130_fd_sc_hd__inv_2
XDUM0_7 ph7_0 low low vdd vdd dum0_7 sky130_fd_sc_hd__inv_2

* Device bypass is left out, because it raised the bands by 0.4%.
.option klu
.tran 10p 60n 0 10p
.control
set num_threads=1
run
wrdata detector_ring_hand.dat v(ph0_0)
.endc
.end
