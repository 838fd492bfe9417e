* clkout bench: gated output buffer on the ring at 800 MHz
* ----------------------------------------------------------------------
* clkout.sp   Output gate on the ring, swept in phase
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Supply, bias and ring
* ----------------------------------------------------------------------

VDD     vdd      0  {vdd}
VSS     low      0  0
VCTRL   vctrl    0  1.05

XBIAS   vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP    ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW    ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

XRING   vctrl vbn_ring ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low pb_ring
XDIV    ph0 low fb vdd low pb_div8

* unused phases
.subckt phase_load in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends phase_load
XLOAD1  ph1 vdd low phase_load
XLOAD2  ph2 vdd low phase_load
XLOAD3  ph3 vdd low phase_load
XLOAD5  ph5 vdd low phase_load
XLOAD6  ph6 vdd low phase_load
XLOAD7  ph7 vdd low phase_load

* ----------------------------------------------------------------------
* Output buffer and spine
* ----------------------------------------------------------------------

XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout
CSPINE  clk low 250f

* ----------------------------------------------------------------------
* Control sequence
* ----------------------------------------------------------------------

* Events are 6.5625 ns apart (5.25 periods at 800 MHz), so each one falls
* a quarter period later in the ring cycle than the one before.
*   12.0 to 38.3 ns    clk_en on and off
*   44.8 to 67.8 ns    four reflost pulses
*   71.1 to 90.8 ns    two band changes, clk_en cleared first
*   97.3 to 117.3 ns   clk_en off, ring stopped and restarted, clk_en on
*   117.3 to 135 ns    steady running for the duty cycle
VRINGEN ring_en_s 0 PWL(0 0 1n 0 1.2n {vdd} 99.5n {vdd} 99.7n 0 104n 0 104.2n {vdd})
VCLKEN  clk_en_s  0 PWL(0 0 12n 0 12.2n {vdd} 18.5625n {vdd} 18.7625n 0 25.125n 0 25.325n {vdd}
+                       31.6875n {vdd} 31.8875n 0 38.25n 0 38.45n {vdd}
+                       71.0625n {vdd} 71.2625n 0 77.625n 0 77.825n {vdd}
+                       84.1875n {vdd} 84.3875n 0 90.75n 0 90.95n {vdd}
+                       97.3125n {vdd} 97.5125n 0 117.3125n 0 117.5125n {vdd})
VLOST   reflost_s 0 PWL(0 0 44.8125n 0 45.0125n {vdd} 48.0938n {vdd} 48.2938n 0
+                       51.375n 0 51.575n {vdd} 54.6563n {vdd} 54.8563n 0
+                       57.9375n 0 58.1375n {vdd} 61.2188n {vdd} 61.4188n 0
+                       64.5n 0 64.7n {vdd} 67.7813n {vdd} 67.9813n 0)
VBAND2  band2_s   0 PWL(0 {vdd} 74.3n {vdd} 74.5n 0 87.5n 0 87.7n {vdd})

RRINGEN ring_en_s ring_en 50
RCLKEN  clk_en_s  clk_en  50
RLOST   reflost_s reflost 50
RBAND2  band2_s   band2   50
RBAND0  vdd       band0   50
RBAND1  vdd       band1   50
RBAND3  low       band3   50

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

.tran 25p 135n 0 25p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata clkout.dat v(clk) v(ph0) v(ph4) v(clk_en) v(reflost) v(ring_en) v(band2)
rusage
.endc

.end
