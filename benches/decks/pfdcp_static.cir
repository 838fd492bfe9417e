* pfdcp_static.cir   PFD and pump charge per cycle, vctrl held
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* kit cells that cells.spice lacks, the receiver's clkbuf_4; cells.spice keeps its own copies
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* The default relative tolerance lets the pump gate edges pass in 80 ps steps, which moved the
* zero of the charge by up to 30 ps at one level against a 10 ps step run. With reltol = 1e-4
* alone the zeros still sat up to 5 ps from a reltol = 1e-6 run at tt, and with trtol = 1 as well
* they agree within 0.4 ps. KLU takes about a third less CPU than the default solver and moved no
* zero by more than 0.3 ps. Device bypass is not used: in the runs that follow the first after an
* alter it left about 5 uA flowing into vctrl at every offset at ff.
.options reltol=1e-4 trtol=1 klu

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
+ 6.5e-08 0 6.52e-08 {vdd} 6.98e-08 {vdd} 7e-08 0)
RREF0  refsrc0 refin0 50
XRB1_0 refin0 vss vss vdd vdd refmid0 sky130_fd_sc_hd__clkbuf_4
XRB2_0 refmid0 vss vss vdd vdd ref0 sky130_fd_sc_hd__clkbuf_4
* fb clock, one line a cycle, at fb offsets of -100 ps (the lead cycle), -100, 50, -250, 200,
* -1400 and 1200 ps before the receiver and flop delays
VQC0   qcsrc0 vss PWL(0 0
+ 4.9e-09 0 5.1e-09 {vdd} 7.2e-09 {vdd} 7.4e-09 0 9.9e-09 0 1.01e-08 {vdd} 1.22e-08 {vdd} 1.24e-08 0
+ 1.49e-08 0 1.51e-08 {vdd} 1.72e-08 {vdd} 1.74e-08 0 1.99e-08 0 2.01e-08 {vdd} 2.22e-08 {vdd} 2.24e-08 0
+ 2.505e-08 0 2.525e-08 {vdd} 2.735e-08 {vdd} 2.755e-08 0 3.005e-08 0 3.025e-08 {vdd} 3.235e-08 {vdd} 3.255e-08 0
+ 3.475e-08 0 3.495e-08 {vdd} 3.705e-08 {vdd} 3.725e-08 0 3.975e-08 0 3.995e-08 {vdd} 4.205e-08 {vdd} 4.225e-08 0
+ 4.52e-08 0 4.54e-08 {vdd} 4.75e-08 {vdd} 4.77e-08 0 5.02e-08 0 5.04e-08 {vdd} 5.25e-08 {vdd} 5.27e-08 0
+ 5.36e-08 0 5.38e-08 {vdd} 5.59e-08 {vdd} 5.61e-08 0 5.86e-08 0 5.88e-08 {vdd} 6.09e-08 {vdd} 6.11e-08 0
+ 6.62e-08 0 6.64e-08 {vdd} 6.85e-08 {vdd} 6.87e-08 0 7.12e-08 0 7.14e-08 {vdd} 7.35e-08 {vdd} 7.37e-08 0)
RQC0   qcsrc0 qclk0 50
VRST0  rstsrc0 vss PWL(0 0 2.5e-09 0 2.7e-09 {vdd})
RRST0  rstsrc0 rstn0 50
XQ3_0  qclk0 fbb0 rstn0 vss vss vdd vdd fb0 fbb0 sky130_fd_sc_hd__dfrbp_1
CWFB0  fb0 vss 9f
CWREF0 ref0 vss 9f
XPFD0  ref0 fb0 vdd vss up0 upb0 dn0 dnb0 vdd vss pb_pfd
* pump on the searched band's code, one instance line that the bench writes into the run folder
.include "pfdcp_static_pump.spice"
XBIAS0 vdd vmid0 ibias0 ipwfd0 vbnring0 vdd vss pb_bias
XPWFD0 ipwfd0 ipwfd0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLOCK0 ref0 fb0 up0 dn0 vdd slip0 vdd vss pb_lockdet

* low end of the control window; the bench alters it to each level
VHOLD0 vctrl0 vss 0.4

.tran 0.2n 71n 0 0.2n
.end
