* ----------------------------------------------------------------------
* detector.cir   Detector bench, pb_pwfd climbing from reset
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
* Supplies and enables
* ----------------------------------------------------------------------

VDD   vdd      0  {vdd}
VSS   vss      0  0
VEN   en       0  PWL(0 0 1n 0 1.2n {vdd})
VDEN  det_en   0  PWL(0 0 {t_bias-5n} 0 {t_bias-4.8n} {vdd})
VMEAS measure  0  PWL(0 0 {t_bias-5n} 0 {t_bias-4.8n} {vdd})

* Reset and a 50 MHz REFCLK for a run by hand. The bench replaces both with
* its own climbs, and pulses rst_n between them.
VRST  rst_n    0  PWL(0 0 2n 0 2.2n {vdd})
Vd    pad_d    0  PULSE(0 {vdd} {t_bias} 200p 200p 9.8n 20n)

* ----------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------

* REFCLK through 50 ohm and the receiver
RSd    pad_d  pin_d  50
XRAd   pin_d  vss vss vdd vdd mid_d sky130_fd_sc_hd__clkbuf_4
XRBd   mid_d  vss vss vdd vdd ref_d sky130_fd_sc_hd__clkbuf_4

* own bias, the pump's mirror as its load
XBIASd en vmid_d icp_d ipwfd_d vbn_d vdd vss pb_bias
XMCPd  icp_d icp_d vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
CVBNd  vbn_d  vss 20f
CVMIDd vmid_d vss 11f

XDUTd  ref_d det_en measure rst_n ipwfd_d vc0_d vc1_d vc2_d vc3_d lost_d vdd vss pb_pwfd

* VC and REFLOST loads
XLV0d  vc0_d  vss vss vdd vdd nvc0_d   sky130_fd_sc_hd__inv_1
XLV1d  vc1_d  vss vss vdd vdd nvc1_d   sky130_fd_sc_hd__inv_1
XLV2d  vc2_d  vss vss vdd vdd nvc2_d   sky130_fd_sc_hd__inv_1
XLV3d  vc3_d  vss vss vdd vdd nvc3_d   sky130_fd_sc_hd__inv_1
XLL0d  lost_d vss vss vdd vdd nlost0_d sky130_fd_sc_hd__inv_1
XLL1d  lost_d vss vss vdd vdd nlost1_d sky130_fd_sc_hd__inv_1
XLL2d  lost_d vss vss vdd vdd nlost2_d sky130_fd_sc_hd__inv_1

* KLU took the same time points as the default solver on a tt run, with less
* CPU in the solve. Device bypass kept every code, the REFLOST delays within
* 0.001 period and the set times within 0.004% there, for 23% less CPU in the
* devices.
.option klu bypass=1

.tran 1n 400n 0 1n
.control
set num_threads=1
run
wrdata detector_hand.dat v(pin_d) v(vc0_d) v(vc1_d) v(vc2_d) v(vc3_d) v(lost_d)
.endc
.end
