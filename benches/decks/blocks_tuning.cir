* blocks_tuning.cir   Ring tuning staircase of one band with its phase loads
* ----------------------------------------------------------------------

* vctrl holds each tuning level for a few ring periods, so one run gives
* the band's frequency at every level. The values are those of band 2
* at tt.

.include "header.spice"
.include "cells.spice"

* ----------------------------------------------------------------------
* Staircase, band 2 at tt
* ----------------------------------------------------------------------

.param level0 = 0.4
.param level1 = 0.71667
.param level2 = 1.0333
.param level3 = 1.35
.param end0   = 3.20183e-08
.param start1 = 3.21183e-08
.param end1   = 4.51699e-08
.param start2 = 4.52699e-08
.param end2   = 5.6282e-08
.param start3 = 5.6382e-08
.param end3   = 6.59058e-08

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------

VDD   vdd     0   {vdd}
VEN   en_src  0   PWL(0 0 2e-09 0 2.2e-09 {vdd})
REN   en_src  en  50
VOFF  low     0   0
XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Ring and phase loads
* ----------------------------------------------------------------------

* The bench sets the band on XRING0's band0 to band3. pb_div8 and
* pb_clkout load ph0 and ph4 about as much as one more inverter each:
* at tt in band 2 the frequencies agreed within 0.1% at every level with
* half the CPU.
VCTRL0 vc0 0 PWL(0 {level0} {end0} {level0} {start1} {level1} {end1} {level1} {start2} {level2} {end2} {level2} {start3} {level3} {end3} {level3})
XRING0 vc0 en vdd vdd low low ph0_0 ph1_0 ph2_0 ph3_0 ph4_0 ph5_0 ph6_0 ph7_0 vdd low pb_ring
XDIV0 ph0_0 low low vdd vdd load0_0 sky130_fd_sc_hd__inv_2
XOUT0 ph4_0 low low vdd vdd load0_4 sky130_fd_sc_hd__inv_2
XDUM0_1 ph1_0 low low vdd vdd dum0_1 sky130_fd_sc_hd__inv_2
XDUM0_2 ph2_0 low low vdd vdd dum0_2 sky130_fd_sc_hd__inv_2
XDUM0_3 ph3_0 low low vdd vdd dum0_3 sky130_fd_sc_hd__inv_2
XDUM0_5 ph5_0 low low vdd vdd dum0_5 sky130_fd_sc_hd__inv_2
XDUM0_6 ph6_0 low low vdd vdd dum0_6 sky130_fd_sc_hd__inv_2
XDUM0_7 ph7_0 low low vdd vdd dum0_7 sky130_fd_sc_hd__inv_2

.tran 2.177e-11 6.60058e-08 0 2.177e-11
.end
