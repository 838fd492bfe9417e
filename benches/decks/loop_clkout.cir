* Pentaband output gate on the settling run's oscillator, clk_en and REFLOST
* ----------------------------------------------------------------------
* loop_clkout.cir   pb_clkout on transistors after the settling run
* ----------------------------------------------------------------------

* The oscillator is the settling run's fitted model, run again on the recorded
* vctrl and ring enable, so its phases follow the settling run's. The recorded
* waves come from clkout_waves.spice, which the bench writes into the run
* folder as pwl() of time, because a PWL source would put a breakpoint at
* every point.

.include "header.spice"
.include "cells.spice"
.include "../../model/behavioural.spice"

.param f0   = 8e+08
.param v0   = 0.91853
.param kv   = 3.21934e+08
.param tdiv = 3.342e-10

VDD vdd 0 {vdd}
.include "clkout_waves.spice"
XRING vctrl ring_en vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 div4 bhv_ring
+     f0={f0} v0={v0} kv={kv} tdiv={tdiv} land=0
XOUT  ph0 ph4 clk_en reflost clk vdd 0 pb_clkout
CSPINE clk 0 250f

.tran 12.5p 2u 0 25p
.control
pre_osdi ../../build/model/pb_vco.osdi
run
plot v(clk) v(clk_en)+2
.endc
.end
