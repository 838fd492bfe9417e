* blocks_filter.cir   Impedance of pb_lpf at vctrl, preset off
* ----------------------------------------------------------------------

* A 1 A AC current into vctrl gives the impedance in ohms. RHOLD only
* sets the DC level.

.include "header.spice"
.include "cells.spice"

.param vmid = 0.846

VDD  vdd    0 {vdd}
VMID vmid   0 {vmid}
VPRE preset 0 0
RHOLD vctrl vmid 1e12
IAC  0 vctrl DC 0 AC 1
XLPF vctrl preset vmid vdd 0 pb_lpf

.ac dec 6 10k 100meg
.end
