* ----------------------------------------------------------------------
* pb_core.spice   Pentaband analog core with REFCLK receiver
* ----------------------------------------------------------------------

.subckt pb_core refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd vss pwfd_measure slip

* ----------------------------------------------------------------------
* REFCLK receiver
* ----------------------------------------------------------------------

XRX1 refclk vss vss vdd vdd refbuf sky130_fd_sc_hd__clkbuf_4
XRX2 refbuf vss vss vdd vdd ref    sky130_fd_sc_hd__clkbuf_4
CW_refclk refclk vss 21f  $ 100 um from the pad
CW_refbuf refbuf vss 3f   $ 10 um
CW_ref    ref    vss 41f  $ 200 um to detector, PFD and logic

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------

XBIAS en vmid ibias_cp ibias_pwfd vbn_ring vdd vss pb_bias
XPWFD ref pwfd_en pwfd_measure pwfd_rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss pb_pwfd
XRING vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss pb_ring
XDIV  ph0 div_rst fb vdd vss pb_div8
XPFD  ref fb pfd_en reflost up upb dn dnb vdd vss pb_pfd
XCP   up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss pb_cp
XLPF  vctrl preset vmid vdd vss pb_lpf
XLOCK ref fb up dn pfd_en slip vdd vss pb_lockdet
XOUT  ph0 ph4 clk_en reflost clk vdd vss pb_clkout

* Spare phases carry the load of ph0 and ph4, for equal phase spacing
XPH1 ph1 vss vss vdd vdd spare1 sky130_fd_sc_hd__inv_2
XPH2 ph2 vss vss vdd vdd spare2 sky130_fd_sc_hd__inv_2
XPH3 ph3 vss vss vdd vdd spare3 sky130_fd_sc_hd__inv_2
XPH5 ph5 vss vss vdd vdd spare5 sky130_fd_sc_hd__inv_2
XPH6 ph6 vss vss vdd vdd spare6 sky130_fd_sc_hd__inv_2
XPH7 ph7 vss vss vdd vdd spare7 sky130_fd_sc_hd__inv_2

.ends pb_core
