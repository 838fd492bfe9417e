* noise_overlap.cir   PFD reset overlap in lock into pb_cp
* ----------------------------------------------------------------------

* REF and FB come from one source through their receivers, so the
* width of UP and DN is the reset overlap of the locked loop.

.include "header.spice"
.include "cells.spice"

* The kit cell library is included for a run by hand. A bench run takes
* only the kit cells that cells.spice lacks.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param vctrl = 0.928798

* ----------------------------------------------------------------------
* REF and FB
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VOFF low 0 0
VIN src 0 PULSE(0 {vdd} 1n 200p 200p 4.8e-09 1e-08)
RA src refclk 50
RB src fbclk 50
XRA refclk 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
XRB fbclk 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4
CW_ref ref 0 41f
CW_fb fb 0 41f

* ----------------------------------------------------------------------
* PFD and pump
* ----------------------------------------------------------------------

XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPFD ref fb vdd low up upb dn dnb vdd low pb_pfd

* The bench sets the pump code on XCP's icp0 to icp2 (code 2 here).
XCP up upb dn dnb low vdd low ibias_cp vctrl vdd low pb_cp
VCT vctrl 0 {vctrl}

.tran 1e-11 2.3e-08 0 1e-11
.end
