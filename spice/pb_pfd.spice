* ----------------------------------------------------------------------
* pb_pfd.spice   Tristate phase-frequency detector
* ----------------------------------------------------------------------

.subckt pb_pfd ref fb en reflost up upb dn dnb vdd vss

* ----------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------

XUPFF  ref  vdd  rst_n  vss vss vdd vdd  up_q  sky130_fd_sc_hd__dfrtp_1
XDNFF  fb   vdd  rst_n  vss vss vdd vdd  dn_q  sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------

* The a21oi clears on UP and DN together or on hold (reflost high or en low),
* so the hold reaches the flops asynchronously through the same delay.
XHOLD  reflost en             vss vss vdd vdd  hold      sky130_fd_sc_hd__nand2b_1
XCLR   up_q    dn_q   hold    vss vss vdd vdd  clear_n   sky130_fd_sc_hd__a21oi_1

* About 50 ps of added delay. It keeps the clear pulse wide enough for both
* flops to reset before the first falling Q releases it.
XDLY1  clear_n                vss vss vdd vdd  clear     sky130_fd_sc_hd__inv_1
XDLY2  clear                  vss vss vdd vdd  rst_n     sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Output splitters
* ----------------------------------------------------------------------

* Both polarities pass two stages, an inverter on one side and an always-on
* pass gate on the other. The cross pair on the outputs pulls the up/upb and
* dn/dnb crossings together because the pump steers its current with them.
* The last stages are skewed so that up/upb cross low and dn/dnb cross high.
* With crossings at mid-supply all four pump switches were off together in
* the middle of the control window, and charge parked on the pump's source
* nodes went to vctrl or the dummy depending on the edge shapes.

* up side
XMUPN1  up_x  up_q  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum width
XMUPP1  up_x  up_q  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ narrow to match pass gate
XMUPN2  up_q  vdd   up_y vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pass gate matches inverter
XMUPP2  up_q  vss   up_y vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pass gate matches inverter
XMUPN3  up    up_x  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ strong fall, pfet pair crosses low
XMUPP3  up    up_x  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.65  nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak rise
XMUPN4  upb   up_y  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ strong fall, pfet pair crosses low
XMUPP4  upb   up_y  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.65  nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak rise
XMUPN5  upb   up    vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMUPP5  upb   up    vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMUPN6  up    upb   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMUPP6  up    upb   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together

* dn side
XMDNN1  dn_x  dn_q  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum width
XMDNP1  dn_x  dn_q  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ narrow to match pass gate
XMDNN2  dn_q  vdd   dn_y vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pass gate matches inverter
XMDNP2  dn_q  vss   dn_y vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ pass gate matches inverter
XMDNN3  dn    dn_x  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak fall
XMDNP3  dn    dn_x  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.6  nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ strong rise, nfet pair crosses high
XMDNN4  dnb   dn_y  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak fall
XMDNP4  dnb   dn_y  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.6  nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ strong rise, nfet pair crosses high
XMDNN5  dnb   dn    vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMDNP5  dnb   dn    vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMDNN6  dn    dnb   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together
XMDNP6  dn    dnb   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ cross pair pulls crossings together

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_up_q     up_q     vss  3f    $ 10 um
CW_dn_q     dn_q     vss  3f    $ 10 um
CW_hold     hold     vss  2f    $ 5 um
CW_clear_n  clear_n  vss  1.6f  $ 3 um
CW_clear    clear    vss  1.6f  $ 3 um
CW_rst_n    rst_n    vss  4f    $ 15 um
CW_up_x     up_x     vss  1.6f  $ 3 um
CW_up_y     up_y     vss  1.6f  $ 3 um
CW_dn_x     dn_x     vss  1.6f  $ 3 um
CW_dn_y     dn_y     vss  1.6f  $ 3 um
CW_up       up       vss  7f    $ 30 um
CW_upb      upb      vss  7f    $ 30 um
CW_dn       dn       vss  7f    $ 30 um
CW_dnb      dnb      vss  7f    $ 30 um

.ends pb_pfd
