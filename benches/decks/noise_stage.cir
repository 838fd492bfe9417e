* noise_stage.cir   One flop stage at its trip point
* ----------------------------------------------------------------------

* One inv_1 driven straight from the source and loaded by another, as a
* stage inside a flop, held at its trip point.

.include "header.spice"
.include "cells.spice"

* Input level, at the stage's trip point for the noise run
.param level = 0.792411765905

VDD vdd 0 {vdd}
VIN s0 0 {level} ac 1
XI1 s0 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
CW_s1 s1 0 2f
XI2 s1 0 0 vdd vdd s2 sky130_fd_sc_hd__inv_1
CW_s2 s2 0 2f

.control
option sparse
noise v(s1) VIN dec 5 1k 100g 1
.endc
.end
