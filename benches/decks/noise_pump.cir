* noise_pump.cir   Pump noise with UP and DN both on
* ----------------------------------------------------------------------

* vctrl is held at its lock voltage and HOUT gives the pump's noise
* current as v(sum).

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.928798

VDD vdd 0 {vdd}
VOFF low 0 0
XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* The bench sets the pump code on XCP's icp0 to icp2 (code 2 here).
VCT vctrl 0 {vctrl} ac 1
XCP vdd low vdd low low vdd low ibias_cp vctrl vdd low pb_cp
HOUT sum 0 VCT 1

.control
option sparse
noise v(sum) VCT dec 5 1k 100meg 1
.endc
.end
