* noise_isf.cir   Kicked and quiet rings for the ring's ISF
* ----------------------------------------------------------------------

* Both rings start alike and the kicks go into the kicked ring's n0,
* so the difference of their edges gives the phase shift of each kick.

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.928798
.param kick  = 4.698829e-09
.param width = 1.2423e-11
.param peak  = 8.049899e-05

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

* The ring takes no bias here, because the bench starts both rings from
* the state of the settling run's ring.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VOFF low 0 0
VC vc 0 {vctrl}

* ----------------------------------------------------------------------
* Rings and phase loads
* ----------------------------------------------------------------------

* The bench sets the band on XKICK's and XQUIET's band0 to band3.
XKICK vc en vdd vdd vdd low ph0k ph1k ph2k ph3k ph4k ph5k ph6k ph7k vdd low pb_ring
XLKICK_0 ph0k low low vdd vdd load0k sky130_fd_sc_hd__inv_2
XLKICK_1 ph1k low low vdd vdd load1k sky130_fd_sc_hd__inv_2
XLKICK_2 ph2k low low vdd vdd load2k sky130_fd_sc_hd__inv_2
XLKICK_3 ph3k low low vdd vdd load3k sky130_fd_sc_hd__inv_2
XLKICK_4 ph4k low low vdd vdd load4k sky130_fd_sc_hd__inv_2
XLKICK_5 ph5k low low vdd vdd load5k sky130_fd_sc_hd__inv_2
XLKICK_6 ph6k low low vdd vdd load6k sky130_fd_sc_hd__inv_2
XLKICK_7 ph7k low low vdd vdd load7k sky130_fd_sc_hd__inv_2
XQUIET vc en vdd vdd vdd low ph0q ph1q ph2q ph3q ph4q ph5q ph6q ph7q vdd low pb_ring
XLQUIET_0 ph0q low low vdd vdd load0q sky130_fd_sc_hd__inv_2
XLQUIET_1 ph1q low low vdd vdd load1q sky130_fd_sc_hd__inv_2
XLQUIET_2 ph2q low low vdd vdd load2q sky130_fd_sc_hd__inv_2
XLQUIET_3 ph3q low low vdd vdd load3q sky130_fd_sc_hd__inv_2
XLQUIET_4 ph4q low low vdd vdd load4q sky130_fd_sc_hd__inv_2
XLQUIET_5 ph5q low low vdd vdd load5q sky130_fd_sc_hd__inv_2
XLQUIET_6 ph6q low low vdd vdd load6q sky130_fd_sc_hd__inv_2
XLQUIET_7 ph7q low low vdd vdd load7q sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Kick
* ----------------------------------------------------------------------

* One kick of 1 fC here; the bench gives a train of kicks spread over
* the cycle, and the settled state as .ic lines.
IKICK 0 xkick.n0 PWL(0 0 {kick - width} 0 {kick} {peak} {kick + width} 0)

* KLU as in the settling run
.options klu

.tran 6.25e-12 3e-08 0 6.25e-12
.end
