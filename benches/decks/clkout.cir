* ----------------------------------------------------------------------
* clkout.cir   Clkout bench, pb_clkout on the ring
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* vctrl and the bits of band 4. The case is armed from time 0 for a run by
* hand, and the bench arms it once the ring is tuned.
.param vctrl=0.846
.param bit0=1
.param bit1=1
.param bit2=1
.param bit3=1
.param arm=1
.param vdd_level={vdd}

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------

* pb_clkout comes first, as in the replay, because mismatch draws follow the
* order of the devices, so a sample gives both decks the same pb_clkout.
VDD     vdd     0   {vdd}
VSS     low     0   0
VCTRL   vctrl   0   DC {vctrl}
XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout
XBIAS   vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias
XMCP    ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPW    ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRING   vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low pb_ring
XDIV    ph0 low fb vdd low pb_div8
CSPINE  clk low 250f

* The spare phases carry the gates of the kit inv_2 that pb_core hangs on
* each, with drain and source tied off so that their edges do not set the
* time step.
XSPN1 low ph1 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP1 vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPN2 low ph2 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP2 vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPN3 low ph3 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP3 vdd ph3 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPN5 low ph5 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP5 vdd ph5 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPN6 low ph6 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP6 vdd ph6 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPN7 low ph7 low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XSPP7 vdd ph7 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Case sequence
* ----------------------------------------------------------------------

* The case runs on v(clock1)/v(period1), the ring periods since v(arm1) rose,
* because CCLOCK1 integrates 1 mA from then. A start time altered in mid-run
* makes ngspice give up on its time step, so the case is armed by a 1 V step.
VPERIOD1 period1 0 DC 1.25
VARM1    arm1    0 DC {arm}
BCLOCK1  0 clock1 I = 1e-3*v(arm1)
CCLOCK1  clock1  0 1p
RCLOCK1  clock1  0 1e12

* Spare ramps of clk_en and REFLOST, each starting at its source's value in
* ns. The bench moves them for the closes on the ring after the case.
VCLK_EN_UP0 clk_en_up0 0 DC 1000000
VCLK_EN_DOWN0 clk_en_down0 0 DC 1000000
VREFLOST_UP0 reflost_up0 0 DC 1000000
VREFLOST_DOWN0 reflost_down0 0 DC 1000000

* ring enable, clk_en, REFLOST and the band flip of the case
BRINGEN ring_en_s 0 V = min(vdd_level*pwl(time*1e9, 0,0, 1,0, 1.2,1), vdd_level*pwl((v(clock1) / v(period1)), 0,1, 8.75,1, 8.91,0, 9.75,0, 9.91,1, 1e+06,1))
BCLKEN  clk_en_s  0 V = max(vdd_level*pwl((v(clock1) / v(period1)), 0,0, 0.16,1, 3.25,1, 3.41,0, 1e+06,0), vdd_level*(0+min(max((time*1e9 - v(clk_en_up0))/0.2, 0), 1)-min(max((time*1e9 - v(clk_en_down0))/0.2, 0), 1)))
BLOST   reflost_s 0 V = max(vdd_level*pwl((v(clock1) / v(period1)), 0,0, 1e+06,0), vdd_level*(0+min(max((time*1e9 - v(reflost_up0))/0.2, 0), 1)-min(max((time*1e9 - v(reflost_down0))/0.2, 0), 1)))
VBAND0  band0_set  0 DC {vdd*bit0}
VFLIP0  flip0      0 DC 0
BBAND0  band0_s    0 V = abs(v(band0_set) - v(flip0)*vdd_level*pwl((v(clock1) / v(period1)), 0,0, 5.25,0, 5.41,1, 6.75,1, 6.91,0, 1e+06,0))
VBAND1  band1_set  0 DC {vdd*bit1}
VFLIP1  flip1      0 DC 0
BBAND1  band1_s    0 V = abs(v(band1_set) - v(flip1)*vdd_level*pwl((v(clock1) / v(period1)), 0,0, 5.25,0, 5.41,1, 6.75,1, 6.91,0, 1e+06,0))
VBAND2  band2_set  0 DC {vdd*bit2}
VFLIP2  flip2      0 DC 0
BBAND2  band2_s    0 V = abs(v(band2_set) - v(flip2)*vdd_level*pwl((v(clock1) / v(period1)), 0,0, 5.25,0, 5.41,1, 6.75,1, 6.91,0, 1e+06,0))
VBAND3  band3_set  0 DC {vdd*bit3}
VFLIP3  flip3      0 DC 0
BBAND3  band3_s    0 V = abs(v(band3_set) - v(flip3)*vdd_level*pwl((v(clock1) / v(period1)), 0,0, 5.25,0, 5.41,1, 6.75,1, 6.91,0, 1e+06,0))

* every control through 50 ohm
RRING_EN ring_en_s ring_en 50
RCLK_EN clk_en_s clk_en 50
RREFLOST reflost_s reflost 50
RBAND0 band0_s band0 50
RBAND1 band1_s band1 50
RBAND2 band2_s band2 50
RBAND3 band3_s band3 50

.tran 25p 30n 0 25p
.control
set num_threads=1
run
wrdata clkout_hand.dat v(clk) v(ph0)
.endc
.end
