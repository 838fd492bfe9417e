* ----------------------------------------------------------------------
* core_fitted.cir   pb_core with the fitted oscillator, for core decks
* ----------------------------------------------------------------------

* The oscillator (bhv_ring, fitted by .param f0, v0, kv and tdiv) also makes the
* divider's 200 MHz clock div4 in place of pb_div8's TSPC stage and first flop,
* and div4 clocks pb_div8's own last flop (bhv_div8_last), so FB reaches the PFD
* with pb_div8's edge. Its phases are ideal sources, so the spare phase loads of
* pb_core are left out. pb_clkout stands in by its loads, and so does pb_pwfd
* in pb_core_fitted. ngspice's .if is not used to choose, because with it the
* kit's own parameters came out undefined.

.include "../../model/behavioural.spice"

* ----------------------------------------------------------------------
* Stand-ins
* ----------------------------------------------------------------------

* pb_pwfd's loads on ref, en, measure and ibias_pwfd, with REFLOST held low
.subckt pb_pwfd_quiet ref en measure rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss
XTIE ibias_pwfd ibias_pwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XREFG ref en measure vss vss vdd vdd refg sky130_fd_sc_hd__and3_2
XREFB ref en measure vss vss vdd vdd refb sky130_fd_sc_hd__nand3_2
XLREF ref en vss vss vdd vdd lref sky130_fd_sc_hd__and2_2
CW_refg refg vss 13f
CW_refb refb vss 9f
RLOST reflost vss 1k
.ends

* pb_clkout's output held low; its inputs ph0 and ph4 are ideal here
.subckt pb_clkout_quiet clkp clkn en reflost clk vdd vss
RCLK clk vss 1k
.ends

* ----------------------------------------------------------------------
* Cores
* ----------------------------------------------------------------------

* Both stand-ins, for the settling run
.subckt pb_core_fitted refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en
+ pfd_en div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd vss pwfd_measure slip

XRX1 refclk vss vss vdd vdd refbuf sky130_fd_sc_hd__clkbuf_4
XRX2 refbuf vss vss vdd vdd ref    sky130_fd_sc_hd__clkbuf_4
CW_refclk refclk vss 21f
CW_refbuf refbuf vss 3f
CW_ref    ref    vss 41f

XBIAS en vmid ibias_cp ibias_pwfd vbn_ring vdd vss pb_bias
XPWFD ref pwfd_en pwfd_measure pwfd_rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss pb_pwfd_quiet
XRING vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss div4
+     bhv_ring f0={f0} v0={v0} kv={kv} tdiv={tdiv} land=0
XDIV  div4 div_rst fb vdd vss bhv_div8_last
XPFD  ref fb pfd_en reflost up upb dn dnb vdd vss pb_pfd
XCP   up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss pb_cp
XLPF  vctrl preset vmid vdd vss pb_lpf
XLOCK ref fb up dn pfd_en slip vdd vss pb_lockdet
XOUT  ph0 ph4 clk_en reflost clk vdd vss pb_clkout_quiet

.ends pb_core_fitted

* pb_pwfd on transistors, for its check against the stand-in
.subckt pb_core_fitted_pwfd refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en
+ pfd_en div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd vss pwfd_measure slip

XRX1 refclk vss vss vdd vdd refbuf sky130_fd_sc_hd__clkbuf_4
XRX2 refbuf vss vss vdd vdd ref    sky130_fd_sc_hd__clkbuf_4
CW_refclk refclk vss 21f
CW_refbuf refbuf vss 3f
CW_ref    ref    vss 41f

XBIAS en vmid ibias_cp ibias_pwfd vbn_ring vdd vss pb_bias
XPWFD ref pwfd_en pwfd_measure pwfd_rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss pb_pwfd
XRING vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss div4
+     bhv_ring f0={f0} v0={v0} kv={kv} tdiv={tdiv} land=0
XDIV  div4 div_rst fb vdd vss bhv_div8_last
XPFD  ref fb pfd_en reflost up upb dn dnb vdd vss pb_pfd
XCP   up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss pb_cp
XLPF  vctrl preset vmid vdd vss pb_lpf
XLOCK ref fb up dn pfd_en slip vdd vss pb_lockdet
XOUT  ph0 ph4 clk_en reflost clk vdd vss pb_clkout_quiet

.ends pb_core_fitted_pwfd
