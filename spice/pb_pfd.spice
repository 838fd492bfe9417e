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
* Output drivers
* ----------------------------------------------------------------------

* Each pump switch pair is driven by a cross-coupled pair of gates, NOR on
* the UP side and NAND on the DN side, so the switch that turns on always
* does so before its partner turns off. The pump's source nodes then hold
* their level through every edge. Crossings near mid-supply let them swing
* by several hundred millivolts and spill charge set by device mismatch.

* up side, upb = NOR(up_q, up), up = NOR(up_qb, upb)
XMUPI1  up_qb  up_q   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ input inverter
XMUPI2  up_qb  up_q   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMUNA1  upb    up_q   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ weak, delays the UP start to trim the static error
XMUNA2  upb    up     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMUPA1  up_sA  up_q   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pull-up, three times the nfet
XMUPA2  upb    up     up_sA  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMUNB1  up     up_qb  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nor pull-down
XMUNB2  up     upb    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMUPB1  up_sB  up_qb  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pull-up, three times the nfet
XMUPB2  up     upb    up_sB  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* dn side, dn = NAND(dn_qb, dnb), dnb = NAND(dn_qd, dn)
XMDNI1  dn_qb  dn_q   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ input inverter
XMDNI2  dn_qb  dn_q   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDNI3  dn_qi  dn_q   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ two inverters, so dnb falls as late as up rises
XMDNI4  dn_qi  dn_q   vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDNI5  dn_qd  dn_qi  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDNI6  dn_qd  dn_qi  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDPA1  dn     dn_qb  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nand pull-up
XMDPA2  dn     dnb    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDNA1  dn_sA  dn_qb  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pull-down
XMDNA2  dn     dnb    dn_sA  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDPB1  dnb    dn_qd  vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nand pull-up
XMDPB2  dnb    dn     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMDNB1  dn_sB  dn_qd  vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pull-down
XMDNB2  dnb    dn     dn_sB  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_up_q     up_q     vss  3f    $ 10 um
CW_dn_q     dn_q     vss  3f    $ 10 um
CW_hold     hold     vss  2f    $ 5 um
CW_clear_n  clear_n  vss  1.6f  $ 3 um
CW_clear    clear    vss  1.6f  $ 3 um
CW_rst_n    rst_n    vss  4f    $ 15 um
CW_up_qb    up_qb    vss  1.6f  $ 3 um
CW_dn_qb    dn_qb    vss  1.6f  $ 3 um
CW_dn_qi    dn_qi    vss  1.6f  $ 3 um
CW_dn_qd    dn_qd    vss  1.6f  $ 3 um
CW_up       up       vss  7f    $ 30 um
CW_upb      upb      vss  7f    $ 30 um
CW_dn       dn       vss  7f    $ 30 um
CW_dnb      dnb      vss  7f    $ 30 um

.ends pb_pfd
