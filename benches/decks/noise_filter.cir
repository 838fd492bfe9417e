* noise_filter.cir   Filter noise at vctrl, preset off
* ----------------------------------------------------------------------

* vctrl is held only by a noiseless 1 Tohm at its lock voltage, so the
* output noise is that of pb_lpf's resistor.

.include "header.spice"
.include "cells.spice"

.param vctrl = 0.928798

VDD vdd 0 {vdd}
VOFF low 0 0
VLOCK lock 0 {vctrl} ac 1
VMID vmid 0 {vctrl}
RHOLD lock vctrl 1e12 noisy=0
XLPF vctrl low vmid vdd low pb_lpf

.control
option sparse
noise v(vctrl) VLOCK dec 5 1k 100meg 1
.endc
.end
