* noise_ring.cir   Ring noise at one instant, weighted by the ISF
* ----------------------------------------------------------------------

* Every ring node is held at its voltage of one instant of the cycle.

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.928798
.param level0 = 0.9
.param level1 = 0.0178906
.param level2 = 0.00917841
.param level3 = 0.0734124
.param level4 = 0.888121
.param level5 = 1.78499
.param level6 = 1.75621
.param level7 = 1.59261
.param weight0 = -7.222333e+02
.param weight1 = -8.796288e+01
.param weight2 = -1.246909e+01
.param weight3 = 8.097952e+01
.param weight4 = 3.900279e+02
.param weight5 = 1.893090e+02
.param weight6 = 3.773349e+01
.param weight7 = -3.356392e+01

* ----------------------------------------------------------------------
* Supplies, bias and ring
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VOFF low 0 0
VC vc 0 {vctrl} ac 1
VEN en 0 {vdd}
XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* The bench sets the band on XR's band0 to band3.
XR vc en vdd vdd vdd low ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low pb_ring

* ----------------------------------------------------------------------
* Weighted sum of the node currents
* ----------------------------------------------------------------------

* Each node is held by a source, whose current is the node's
* short-circuit noise, and the chain of H sources sums them into v(sum)
* in seconds of phase per second.
VF0 xr.n0 0 {level0}
HW0 w0 0 VF0 {weight0}
VF1 xr.n1 0 {level1}
HW1 w1 w0 VF1 {weight1}
VF2 xr.n2 0 {level2}
HW2 w2 w1 VF2 {weight2}
VF3 xr.n3 0 {level3}
HW3 w3 w2 VF3 {weight3}
VF4 xr.p0 0 {level4}
HW4 w4 w3 VF4 {weight4}
VF5 xr.p1 0 {level5}
HW5 w5 w4 VF5 {weight5}
VF6 xr.p2 0 {level6}
HW6 w6 w5 VF6 {weight6}
VF7 xr.p3 0 {level7}
HW7 sum w6 VF7 {weight7}

.control
option sparse
noise v(sum) VC dec 5 1k 100meg 1
.endc
.end
