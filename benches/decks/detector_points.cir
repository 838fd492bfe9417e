* ----------------------------------------------------------------------
* detector_points.cir   Detector bench, one pb_pwfd a reference
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* The kit's cells add the receiver's clkbuf_4, which no listed cell holds.
* ngspice keeps the first definition of a subcircuit, so the netlist's own
* cells stand.
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* REFCLK starts at t_bias, after the bias has settled
.param t_bias=30n

* ----------------------------------------------------------------------
* Supplies, enables and reset
* ----------------------------------------------------------------------

VDD   vdd      0  {vdd}
VSS   vss      0  0
VEN   en       0  PWL(0 0 1n 0 1.2n {vdd})
VDEN  det_en   0  PWL(0 0 {t_bias-5n} 0 {t_bias-4.8n} {vdd})
VMEAS measure  0  PWL(0 0 {t_bias-5n} 0 {t_bias-4.8n} {vdd})
VRST  rst_n    0  PWL(0 0 2n 0 2.2n {vdd})

* ----------------------------------------------------------------------
* Detector, REFCLK at pad
* ----------------------------------------------------------------------

.subckt detector_point pad pin vc0 vc1 vc2 vc3 lost en det_en measure rst_n vdd vss

* REFCLK through 50 ohm and the receiver
RS    pad pin 50
XRA   pin vss vss vdd vdd mid sky130_fd_sc_hd__clkbuf_4
XRB   mid vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* own bias, the pump's mirror as its load
XBIAS en vmid icp ipwfd vbn vdd vss pb_bias
XMCP  icp icp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CVBN  vbn  vss 20f
CVMID vmid vss 11f

XDUT  ref det_en measure rst_n ipwfd vc0 vc1 vc2 vc3 lost vdd vss pb_pwfd

* VC and REFLOST loads
XLV0  vc0  vss vss vdd vdd nvc0   sky130_fd_sc_hd__inv_1
XLV1  vc1  vss vss vdd vdd nvc1   sky130_fd_sc_hd__inv_1
XLV2  vc2  vss vss vdd vdd nvc2   sky130_fd_sc_hd__inv_1
XLV3  vc3  vss vss vdd vdd nvc3   sky130_fd_sc_hd__inv_1
XLL0  lost vss vss vdd vdd nlost0 sky130_fd_sc_hd__inv_1
XLL1  lost vss vss vdd vdd nlost1 sky130_fd_sc_hd__inv_1
XLL2  lost vss vss vdd vdd nlost2 sky130_fd_sc_hd__inv_1

.ends

* One detector at 50 MHz for a run by hand. The bench puts one REFCLK and one
* detector_point a reference in its place.
Vd pad_d 0 PULSE(0 {vdd} {t_bias} 200p 200p 9.8n 20n)
Xd pad_d pin_d vc0_d vc1_d vc2_d vc3_d lost_d en det_en measure rst_n vdd vss detector_point

.tran 1n 200n 0 1n
.control
set num_threads=1
run
wrdata detector_points_hand.dat v(pin_d) v(vc0_d) v(vc1_d) v(vc2_d) v(vc3_d) v(lost_d)
.endc
.end
