* pfdcp_spur.cir   vctrl ripple at the reference on the loop filter
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* kit cells that cells.spice lacks, the receiver's clkbuf_4; cells.spice keeps its own copies
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* Device bypass took the run from 29 to 17 s at tt and from 79 to 35 s at ff with pb_lockdet on
* the PFD's nets, and moved the spur by under 1 dB at both.
.options bypass=1 klu

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------

VREF0  refsrc0 vss PWL(0 0
+ 5e-09 0 5.2e-09 {vdd} 9.8e-09 {vdd} 1e-08 0
+ 1.5e-08 0 1.52e-08 {vdd} 1.98e-08 {vdd} 2e-08 0
+ 2.5e-08 0 2.52e-08 {vdd} 2.98e-08 {vdd} 3e-08 0
+ 3.5e-08 0 3.52e-08 {vdd} 3.98e-08 {vdd} 4e-08 0
+ 4.5e-08 0 4.52e-08 {vdd} 4.98e-08 {vdd} 5e-08 0
+ 5.5e-08 0 5.52e-08 {vdd} 5.98e-08 {vdd} 6e-08 0
+ 6.5e-08 0 6.52e-08 {vdd} 6.98e-08 {vdd} 7e-08 0
+ 7.5e-08 0 7.52e-08 {vdd} 7.98e-08 {vdd} 8e-08 0
+ 8.5e-08 0 8.52e-08 {vdd} 8.98e-08 {vdd} 9e-08 0
+ 9.5e-08 0 9.52e-08 {vdd} 9.98e-08 {vdd} 1e-07 0
+ 1.05e-07 0 1.052e-07 {vdd} 1.098e-07 {vdd} 1.1e-07 0
+ 1.15e-07 0 1.152e-07 {vdd} 1.198e-07 {vdd} 1.2e-07 0
+ 1.25e-07 0 1.252e-07 {vdd} 1.298e-07 {vdd} 1.3e-07 0
+ 1.35e-07 0 1.352e-07 {vdd} 1.398e-07 {vdd} 1.4e-07 0
+ 1.45e-07 0 1.452e-07 {vdd} 1.498e-07 {vdd} 1.5e-07 0
+ 1.55e-07 0 1.552e-07 {vdd} 1.598e-07 {vdd} 1.6e-07 0
+ 1.65e-07 0 1.652e-07 {vdd} 1.698e-07 {vdd} 1.7e-07 0
+ 1.75e-07 0 1.752e-07 {vdd} 1.798e-07 {vdd} 1.8e-07 0
+ 1.85e-07 0 1.852e-07 {vdd} 1.898e-07 {vdd} 1.9e-07 0
+ 1.95e-07 0 1.952e-07 {vdd} 1.998e-07 {vdd} 2e-07 0)
RREF0  refsrc0 refin0 50
XRB1_0 refin0 vss vss vdd vdd refmid0 sky130_fd_sc_hd__clkbuf_4
XRB2_0 refmid0 vss vss vdd vdd ref0 sky130_fd_sc_hd__clkbuf_4
* fb clock at the locked offset and the .ic of vctrl at the locked level, written by the bench
.include "pfdcp_spur_clock.spice"
RQC0   qcsrc0 qclk0 50
VRST0  rstsrc0 vss PWL(0 0 2.5e-09 0 2.7e-09 {vdd})
RRST0  rstsrc0 rstn0 50
XQ3_0  qclk0 fbb0 rstn0 vss vss vdd vdd fb0 fbb0 sky130_fd_sc_hd__dfrbp_1
CWFB0  fb0 vss 9f
CWREF0 ref0 vss 9f
XPFD0  ref0 fb0 vdd vss up0 upb0 dn0 dnb0 vdd vss pb_pfd
* pump on the searched band's code, one instance line that the bench writes into the run folder
.include "pfdcp_spur_pump.spice"
XBIAS0 vdd vmid0 ibias0 ipwfd0 vbnring0 vdd vss pb_bias
XPWFD0 ipwfd0 ipwfd0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLOCK0 ref0 fb0 up0 dn0 vdd slip0 vdd vss pb_lockdet

* ----------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------

XLPF vctrl vss vmid0 vdd vss pb_lpf

.tran 0.2n 205n 0 0.2n
.end
