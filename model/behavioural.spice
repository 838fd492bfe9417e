* ----------------------------------------------------------------------
* behavioural.spice   Behavioural stand-ins for the loop blocks
* ----------------------------------------------------------------------

* Logic inputs are divided by the local supply before their adc_bridge and
* outputs are scaled back by it, so thresholds and swings follow vdd at
* every corner.

* ----------------------------------------------------------------------
* Ring oscillator
* ----------------------------------------------------------------------

.subckt bhv_ring vctrl en band0 band1 band2 band3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss div4
+ f0=800e6 v0=0.846 kv=300e6 fmin=50e6 tdiv=300p land=1

* Band and floor-current inputs only load their nets, because the fit
* to the ring bench sets f0, v0 and kv for each band and corner.
* div4 is the 200 MHz clock of pb_div8's last flop, tdiv after every
* fourth ph0 rising edge, for a run that replaces the TSPC stage and the
* first flop. Where nothing samples ph0, land=0 lands no time points on
* its edges.
NVCO  vctrl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div4 vdd vss ring_vco
RB0   band0    vss 1e12
RB1   band1    vss 1e12
RB2   band2    vss 1e12
RB3   band3    vss 1e12

.model ring_vco pb_vco f0={f0} v0={v0} kv={kv} fmin={fmin} tdiv={tdiv} land={land}

.ends bhv_ring

* ----------------------------------------------------------------------
* Divide-by-8
* ----------------------------------------------------------------------

.subckt bhv_div8 clk rst fb vdd vss tstage=30p tedge=40p

* Input levels
BCLK  sclk 0 v = v(clk, vss) / v(vdd, vss)
BRST  srst 0 v = v(rst, vss) / v(vdd, vss)
ASENSE [sclk srst] [dclk drst] div_sense

* Ripple counter
ASTAGE0 q0b dclk NULL drst q0 q0b div_flop
ASTAGE1 q1b q0b  NULL drst q1 q1b div_flop
ASTAGE2 q2b q1b  NULL drst q2 q2b div_flop

* Output level
ADRIVE [q2] [afb] div_drive
BFB   fb vss v = v(afb) * v(vdd, vss)

.model div_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model div_flop  d_dff(clk_delay={tstage} set_delay=1p reset_delay={tstage}
+                      rise_delay=1p fall_delay=1p ic=0)
.model div_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

.ends bhv_div8

* ----------------------------------------------------------------------
* Last stage of pb_div8
* ----------------------------------------------------------------------

* pb_div8's own last flop XQ3 (kit dfrbp_1), its reset inverter and wire
* loads, clocked by bhv_ring's div4, so FB reaches the PFD with the edge
* that pb_div8 gives it.
.subckt bhv_div8_last q2 rst fb vdd vss

XRSTN rst vss vss vdd vdd rst_n          sky130_fd_sc_hd__inv_1
XQ3   q2  fbb rst_n vss vss vdd vdd fb fbb sky130_fd_sc_hd__dfrbp_1

CW_rst_n rst_n vss 2.6f  $ 8 um
CW_q2    q2    vss 2f    $ 5 um
CW_fbb   fbb   vss 1.4f  $ 2 um
CW_fb    fb    vss 9f    $ 40 um, to pb_pfd

.ends bhv_div8_last

* ----------------------------------------------------------------------
* Phase-frequency detector
* ----------------------------------------------------------------------

.subckt bhv_pfd ref fb en reflost up upb dn dnb vdd vss tclock=50p treset=150p tedge=40p

* Input levels
BREF  sref  0 v = v(ref, vss) / v(vdd, vss)
BFB   sfb   0 v = v(fb, vss) / v(vdd, vss)
BEN   sen   0 v = v(en, vss) / v(vdd, vss)
BLOST slost 0 v = v(reflost, vss) / v(vdd, vss)
ASENSE [sref sfb sen slost] [dref dfb den dlost] pfd_sense

* Flip-flops
AHIGH high pfd_high
AUP   high dref NULL clear dup dupb pfd_flop
ADN   high dfb  NULL clear ddn ddnb pfd_flop

* Reset path
* treset stands for the kit flip-flop's reset path plus the added delay,
* and sets how long UP and DN overlap at every edge.
ABOTH  [dup ddn] both pfd_both
AOFF   den doff pfd_not
ACLEAR [both doff dlost] clear pfd_clear

* Output levels
ADRIVE [dup dupb ddn ddnb] [aup aupb adn adnb] pfd_drive
BUP   up  vss v = v(aup)  * v(vdd, vss)
BUPB  upb vss v = v(aupb) * v(vdd, vss)
BDN   dn  vss v = v(adn)  * v(vdd, vss)
BDNB  dnb vss v = v(adnb) * v(vdd, vss)

.model pfd_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_high  d_pullup(load=1e-15)
.model pfd_flop  d_dff(clk_delay={tclock} set_delay=1p reset_delay=1p
+                      rise_delay=1p fall_delay=1p ic=0)
.model pfd_both  d_and(rise_delay={treset} fall_delay=1p)
.model pfd_not   d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_clear d_or(rise_delay=1p fall_delay=1p)
.model pfd_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

.ends bhv_pfd

* ----------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------

.subckt bhv_cp up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss iunit=2u vknee=0.1

* Bias input looks like the pump's diode at 0.6 V
RBIAS ibias_cp vss 300k

* Pump current, positive into vctrl
* Each switch is taken from the difference of its pair, and the output
* current falls off within vknee of either rail as the real pump will.
BPUMP vss vctrl i = {iunit} * (1 + (v(icp0, vss) > 0.5 * v(vdd, vss) ? 1 : 0)
+                               + (v(icp1, vss) > 0.5 * v(vdd, vss) ? 2 : 0)
+                               + (v(icp2, vss) > 0.5 * v(vdd, vss) ? 4 : 0))
+   * ( max(0, min(1, 0.5 + 0.5 * v(up, upb) / v(vdd, vss))) * tanh(max(0, v(vdd, vctrl)) / {vknee})
+     - max(0, min(1, 0.5 + 0.5 * v(dn, dnb) / v(vdd, vss))) * tanh(max(0, v(vctrl, vss)) / {vknee}) )

.ends bhv_cp
