* ----------------------------------------------------------------------
* pb_div8.spice   Divide-by-8 feedback divider, TSPC first stage
* ----------------------------------------------------------------------

.subckt pb_div8 clk rst fb vdd vss

* ----------------------------------------------------------------------
* TSPC divide-by-2
* ----------------------------------------------------------------------

* input latch, n1 = not half while clk is low
XMP1  s1   half vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair, 2x nfet
XMP2  n1   clk  s1   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ small clk load
XMN1  n1   half vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ minimum

* precharge stage, evaluates n2 while clk is high
XMPR  s2   rst  vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.5  nf=1 ad=0.435  as=0.435  pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ wide, in series with the precharge
XMP3  n2   clk  s2   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ precharge in half a period at ss
XMN2  n2   n1   s3   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fast evaluate
XMN3  s3   clk  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fast evaluate
XMNR  n2   rst  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ no fight, precharge is cut

* output stage, half is held high by reset
XMP4  half n2   vdd  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives flop clock
XMN4  half clk  s4   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair
XMN5  s4   n2   vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ series pair

* ----------------------------------------------------------------------
* Ripple stages
* ----------------------------------------------------------------------

XRSTN rst   vss vss vdd vdd rst_n               sky130_fd_sc_hd__inv_1
XQ2   half  q2b rst_n vss vss vdd vdd q2 q2b    sky130_fd_sc_hd__dfrbp_1
XQ3   q2    fbb rst_n vss vss vdd vdd fb fbb    sky130_fd_sc_hd__dfrbp_1

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_s1    s1    vss 1f    $ 0 um, shared diffusion
CW_n1    n1    vss 1.6f  $ 3 um
CW_s2    s2    vss 1f    $ 0 um, shared diffusion
CW_n2    n2    vss 2f    $ 5 um
CW_s3    s3    vss 1f    $ 0 um, shared diffusion
CW_s4    s4    vss 1f    $ 0 um, shared diffusion
CW_half  half  vss 2.4f  $ 7 um
CW_rst_n rst_n vss 2.6f  $ 8 um
CW_q2    q2    vss 2f    $ 5 um
CW_q2b   q2b   vss 1.4f  $ 2 um
CW_fbb   fbb   vss 1.4f  $ 2 um
CW_fb    fb    vss 9f    $ 40 um, to pb_pfd

.ends pb_div8
