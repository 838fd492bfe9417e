* blocks_delays.cir   Delays of pb_div8 and pb_pfd into pb_cp
* ----------------------------------------------------------------------

* An 800 MHz clock drives pb_div8 and a 100 MHz REFCLK meets FB at
* pb_pfd, whose switches drive pb_cp into a held vctrl.

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.846

* ----------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------

* An 800 MHz clock and a 100 MHz REFCLK. FB rises on the second clock
* edge after reset, 1.3 ns ahead of REFCLK at tt.
VDD  vdd 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} 6.25e-10 5e-11 5e-11 5.75e-10 1.25e-09)
VRST rst 0 PWL(0 {vdd} 3.125e-10 {vdd} 3.625e-10 0)

* ----------------------------------------------------------------------
* Divider, PFD and pump
* ----------------------------------------------------------------------

XDIV clk rst fb vdd vss pb_div8
VREF ref 0 PULSE(0 {vdd} 3.75e-09 5e-11 5e-11 4.95e-09 1e-08)
XPFD ref fb vdd vss up upb dn dnb vdd vss pb_pfd
XBIAS vdd vmid ibias ipwfd vbnring vdd vss pb_bias
XPWFD ipwfd ipwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XCP up upb dn dnb vdd vss vss ibias vctrl vdd vss pb_cp
VCTRL vctrl 0 {vctrl}

.tran 1.25e-11 3e-08 0 1.25e-11
.end
