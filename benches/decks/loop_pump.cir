* Pentaband pump, UP alone and DN alone into vctrl, each with its own pb_bias
* ----------------------------------------------------------------------
* loop_pump.cir   Pump current of one code at one vctrl
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

.param pump  = 2
* Start values are quoted, so that ngspice reads them as written.
.param vctrl = "0.91853"

VDD    vdd   0 {vdd}
VCODE0 code0 0 {pump%2 ? vdd : 0}
VCODE1 code1 0 {floor(pump/2)%2 ? vdd : 0}
VCODE2 code2 0 {floor(pump/4)%2 ? vdd : 0}

* UP alone
XBIASUP vdd vmidup ibiasup ipwfdup vbnup vdd 0 pb_bias
XLOADUP ipwfdup ipwfdup 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
XCPUP   vdd 0 0 vdd code0 code1 code2 ibiasup outup vdd 0 pb_cp
VOUTUP  outup 0 {vctrl}

* DN alone
XBIASDN vdd vmiddn ibiasdn ipwfddn vbndn vdd 0 pb_bias
XLOADDN ipwfddn ipwfddn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
XCPDN   0 vdd vdd 0 code0 code1 code2 ibiasdn outdn vdd 0 pb_cp
VOUTDN  outdn 0 {vctrl}

VSWEEP sweep 0 0

.op
.control
run
print i(voutup) i(voutdn)
.endc
.end
