* ----------------------------------------------------------------------
* clkout_replay.cir   Clkout bench, pb_clkout on a replayed cycle
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* ----------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------

VDD     vdd     0   {vdd}
VSS     low     0   0
XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout
CSPINE  clk low 250f

* Ideal 800 MHz phases and an open gate for a run by hand. The bench drops
* them, drives ph0 and ph4 through copies of the ring's phase buffers from one
* ring cycle of its ring run, and clk_en and REFLOST by ramps.
VPH0    ph0     0   PULSE(0 {vdd} 0 100p 100p 525p 1.25n)
VPH4    ph4     0   PULSE({vdd} 0 0 100p 100p 525p 1.25n)
VCLKEN  clk_en  0   PWL(0 0 5n 0 5.2n {vdd})
VLOST   reflost 0   0

.tran 25p 20n 0 25p
.control
set num_threads=1
run
wrdata clkout_replay_hand.dat v(clk) v(ph0)
.endc
.end
