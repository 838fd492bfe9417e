* ----------------------------------------------------------------------
* pb_clkout.spice   Glitch-free gated clock output with duty restore
* ----------------------------------------------------------------------

.subckt pb_clkout clkp clkn en reflost clk vdd vss

* ----------------------------------------------------------------------
* Reset and synchroniser
* ----------------------------------------------------------------------

* rst_n = en & !reflost
XRST   reflost en      vss vss vdd vdd rst_n   sky130_fd_sc_hd__nor2b_1

* While the ring runs the gate falls through XSYNC2 just after a clkp
* rise, with the dlclkp latch opaque. Only XSYNC1 is reset at once. An
* asynchronous fall of the gate could meet the latch as it closes and
* cut gclkp short.
XSYNC1 clkp vdd  rst_n  vss vss vdd vdd meta   sky130_fd_sc_hd__dfrtp_1
XSYNC2 clkp meta late_n vss vss vdd vdd gate   sky130_fd_sc_hd__dfrtp_1

* Dummy on clkn for the clock pins of the two flops and the part of the
* dlclkp clock pin that the and2 lacks, to keep the ring phases equally loaded.
XMP16 dummy clkn  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=2.14  nf=1 ad=0.6206  as=0.6206  pd=4.86   ps=4.86   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ flop clocks and dlclkp less and2
XMN16 dummy clkn  vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=1.26  nf=1 ad=0.3654  as=0.3654  pd=3.1    ps=3.1    nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ flop clocks and dlclkp less and2

* ----------------------------------------------------------------------
* Clock gates
* ----------------------------------------------------------------------

XGATEP clkp gate vss vss vdd vdd gclkp         sky130_fd_sc_hd__dlclkp_1

* The reset side has no latch. A dlclkp here would power up holding 0
* while the stopped ring parks clkn high, and then x is left to the keeper
* and CLK can come up high while gated. The and2 matches the dlclkp arc
* (clock on the lower nfet of a 0.42 um stack, then a 0.65/1.0 inverter).
XGATEN vdd  clkn vss vss vdd vdd gclkn         sky130_fd_sc_hd__and2_1

* ----------------------------------------------------------------------
* Edge delays
* ----------------------------------------------------------------------

* set window, two stages after gclkp rise
XMP1  sd1   gclkp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=1.68  nf=1 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ set edge, twice the first cut for matching
XMN1  sd1   gclkp vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ set edge, twice the first cut for matching
XMP2  sd2   sd1   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=1.68  nf=1 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ set edge, twice the first cut for matching
XMN2  sd2   sd1   vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ set edge, twice the first cut for matching
XMP3  sd3   sd2   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN3  sd3   sd2   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMP4  sd4   sd3   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN4  sd4   sd3   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMP5  sd5   sd4   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN5  sd5   sd4   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window

* reset window, one stage after gclkn rise
XMP6  rd1   gclkn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=1.68  nf=1 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ reset edge, twice the first cut for matching
XMN6  rd1   gclkn vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ reset edge, twice the first cut for matching
XMP7  rd2   rd1   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN7  rd2   rd1   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMP8  rd3   rd2   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN8  rd3   rd2   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMP9  rd4   rd3   vdd vdd sky130_fd_pr__pfet_01v8 L=0.3   W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window
XMN9  rd4   rd3   vss vss sky130_fd_pr__nfet_01v8 L=0.3   W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ stretches window

* ----------------------------------------------------------------------
* Set and reset stage
* ----------------------------------------------------------------------

* x falls on the set window and rises on the reset window, so each CLK
* edge is timed by the rising edge of its own ring phase.
XMN10 x     sd2   sx  vss sky130_fd_pr__nfet_01v8 L=0.15  W=3.2   nf=1 ad=0.928   as=0.928   pd=6.98   ps=6.98   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ overpowers keeper, sized against the reset stack for 50% duty
XMN11 sx    sd5   vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=3.2   nf=1 ad=0.928   as=0.928   pd=6.98   ps=6.98   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ overpowers keeper, sized against the reset stack for 50% duty
XMP10 x     rd1   rx  vdd sky130_fd_pr__pfet_01v8 L=0.15  W=3.2   nf=1 ad=0.928   as=0.928   pd=6.98   ps=6.98   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ sized against the set stack for 50% duty
XMP11 rx    rd4   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=3.2   nf=1 ad=0.928   as=0.928   pd=6.98   ps=6.98   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ sized against the set stack for 50% duty

* While the gate is closed x is also pulled high through XMP10 for the
* whole of each gclkn high phase, and all the time while the stopped ring
* parks clkn high, so CLK is low from power-up on.
XMP17 rx    gate  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=0.84  nf=1 ad=0.2436  as=0.2436  pd=2.26   ps=2.26   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ static hold only

* keeper
XMP12 x     xb    vdd vdd sky130_fd_pr__pfet_01v8 L=1     W=0.42  nf=1 ad=0.122   as=0.122   pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak, long channel
XMN12 x     xb    vss vss sky130_fd_pr__nfet_01v8 L=1     W=0.42  nf=1 ad=0.122   as=0.122   pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak, long channel

* ----------------------------------------------------------------------
* Spine driver
* ----------------------------------------------------------------------

XMP13 xb    x     vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=3.36  nf=1 ad=0.9744  as=0.9744  pd=7.3    ps=7.3    nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 4x of first cut, duty spread under mismatch
XMN13 xb    x     vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=1.68  nf=1 ad=0.4872  as=0.4872  pd=3.94   ps=3.94   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 4x of first cut, duty spread under mismatch
XMP14 clkd  xb    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=4.8   nf=1 ad=1.392   as=1.392   pd=10.18  ps=10.18  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 4x of first cut, duty spread under mismatch
XMN14 clkd  xb    vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=2.4   nf=1 ad=0.696   as=0.696   pd=5.38   ps=5.38   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 4x of first cut, duty spread under mismatch
XMP15 clk   clkd  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15  W=12    nf=1 ad=3.48    as=3.48    pd=24.58  ps=24.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 250 fF spine
XMN15 clk   clkd  vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=6     nf=1 ad=1.74    as=1.74    pd=12.58  ps=12.58  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 250 fF spine

* ----------------------------------------------------------------------
* Late reset
* ----------------------------------------------------------------------

* XSYNC2 is reset here for power-up and a stopped ring. It asserts once
* rst_n has been low for 5 to 11 ns (ff to ss), longer than two periods
* at 400 MHz, so a running ring has already cleared the gate. It releases
* 0.2 to 0.35 ns after rst_n rises, before meta can rise.
XMP18 slow  rst_n vdd vdd sky130_fd_pr__pfet_01v8 L=4     W=0.42  nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak charge sets the delay
XMN18 slow  rst_n vss vss sky130_fd_pr__nfet_01v8 L=0.15  W=1.26  nf=1 ad=0.3654  as=0.3654  pd=3.1    ps=3.1    nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fast clear on release
XMC18 vss   slow  vss vss sky130_fd_pr__nfet_01v8 L=2     W=1.8   nf=1 ad=0.522   as=0.522   pd=4.18   ps=4.18   nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ 30 fF timing cap
XLATE  slow vss vss vdd vdd late_n             sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_rst_n  rst_n  vss 3f   $ 10 um
CW_meta   meta   vss 2f   $ 5 um
CW_slow   slow   vss 1f   $ 0 um
CW_late_n late_n vss 2f   $ 5 um
CW_gate   gate   vss 3f   $ 10 um
CW_dummy  dummy  vss 1f   $ 0 um
CW_gclkp  gclkp  vss 3f   $ 10 um
CW_gclkn  gclkn  vss 3f   $ 10 um
CW_sd1    sd1    vss 1.4f $ 2 um
CW_sd2    sd2    vss 2f   $ 5 um
CW_sd3    sd3    vss 1.4f $ 2 um
CW_sd4    sd4    vss 1.4f $ 2 um
CW_sd5    sd5    vss 2f   $ 5 um
CW_rd1    rd1    vss 2f   $ 5 um
CW_rd2    rd2    vss 1.4f $ 2 um
CW_rd3    rd3    vss 1.4f $ 2 um
CW_rd4    rd4    vss 2f   $ 5 um
CW_sx     sx     vss 1f   $ 0 um
CW_rx     rx     vss 1f   $ 0 um
CW_x      x      vss 2f   $ 5 um
CW_xb     xb     vss 2f   $ 5 um
CW_clkd   clkd   vss 3f   $ 10 um
CW_clk    clk    vss 5f   $ 20 um

.ends pb_clkout
