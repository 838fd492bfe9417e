* noise_receiver.cir   REFCLK receiver and two flop stages
* ----------------------------------------------------------------------

* REFCLK reaches two clkbuf_4 as in pb_core through 50 ohm, then two
* inv_1 of a flop. The noise run holds the input at the receiver's trip
* point.

.include "header.spice"
.include "cells.spice"

* The kit cell library is included for a run by hand. A bench run takes
* only the kit cells that cells.spice lacks.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* Input level, at the receiver's trip point for the noise run
.param level = 0.8209142213

VDD vdd 0 {vdd}
VIN src 0 {level} ac 1
RIN src refclk 50
XRX1 refclk 0 0 vdd vdd refbuf sky130_fd_sc_hd__clkbuf_4
XRX2 refbuf 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
CW_refclk refclk 0 21f
CW_refbuf refbuf 0 3f
CW_ref ref 0 41f
XI0 ref 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
CW_s0 s0 0 2f
XI1 s0 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
CW_s1 s1 0 2f

.control
option sparse
noise v(ref) VIN dec 5 1k 100g 1
.endc
.end
