* Pentaband C bring-up through the register master, behavioural loop
* ----------------------------------------------------------------------
* bringup.cir   C bring-up through the register master, behavioural loop
* ----------------------------------------------------------------------

* Runs by hand in a signoff run folder that also holds behavioural.spice,
* pb_vco.osdi, pentaband_cosim.so and pentaband_master.so, as the bringup
* bench leaves it. The values below are those of a model bench run at tt
* and 100 MHz; the bringup bench sets them from its own block runs.

.include "header.spice"
.include "cells.spice"
.include "behavioural.spice"

* ----------------------------------------------------------------------
* Fitted at the corner
* ----------------------------------------------------------------------

* Reference, detector code and REFLOST delay after the last edge
.param fref     = 100e6
.param vc3      = 0
.param vc2      = 0
.param vc1      = 0
.param vc0      = 1
.param treflost = 19.27e-9

* PFD, pump unit at the lock point and divider
.param tclock = 454.3e-12
.param treset = 284.2e-12
.param iunit  = 2.003e-6
.param tdiv   = 605.6e-12

* Ring: each band's frequency at vmid and its slope
.param fmid0 = 315.3e6
.param fmid1 = 431.3e6
.param fmid2 = 580.0e6
.param fmid3 = 766.2e6
.param fmid4 = 981.9e6
.param kv0   = 172.1e6
.param kv1   = 228.4e6
.param kv2   = 292.4e6
.param kv3   = 338.3e6
.param kv4   = 423.4e6

* ----------------------------------------------------------------------
* Test
* ----------------------------------------------------------------------

* Band that the C program overrides to, and the REFCLK stop that follows
* its watch mark
.param over2  = 1
.param over1  = 0
.param over0  = 0
.param tfirst = 202.5e-9
.param tlate  = 0.2e-6
.param tstop  = 2e-6

.param vmid    = {0.47 * vdd}
.param period  = {1 / fref}
.param twindow = {1n + tclock + treset}
.param fbase   = 600e6
.param kbase   = 1e9

* ----------------------------------------------------------------------
* Supplies and REFCLK
* ----------------------------------------------------------------------

VDD  vdd    0 {vdd}
VSS  vss    0 0
VMID vmid   0 {vmid}
VREF refraw 0 PULSE(0 {vdd} {tfirst} 50p 50p {period / 2 - 50p} {period})
BREF ref    0 v = v(refraw) * v(gate)

* ----------------------------------------------------------------------
* Digital inputs
* ----------------------------------------------------------------------

BSRAW sraw 0 v = v(refraw, vss) / v(vdd, vss)
BSREF sref 0 v = v(ref, vss) / v(vdd, vss)
BSUP  sup  0 v = v(up, vss) / v(vdd, vss)
BSDN  sdn  0 v = v(dn, vss) / v(vdd, vss)
VVC3  svc3 0 {vc3}
VVC2  svc2 0 {vc2}
VVC1  svc1 0 {vc1}
VVC0  svc0 0 {vc0}
VOV2  sov2 0 {over2}
VOV1  sov1 0 {over1}
VOV0  sov0 0 {over0}
ASENSE [sraw sref sup sdn svc3 svc2 svc1 svc0 sov2 sov1 sov0]
+      [draw dref dup ddn dvc3 dvc2 dvc1 dvc0 dov2 dov1 dov0] sense
APCLK  0 dpclk pclkosc

.model sense   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model pclkosc d_osc(cntl_array=[-1 1] freq_array=[25e6 25e6] init_phase=90 rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------
* Register master with the C bring-up, and the logic
* ----------------------------------------------------------------------

AMASTER [dpclk dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready dov2 dov1 dov0]
+       [dpresetn dpsel dpenable dpwrite da4 da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwatch ddone dfail]
+       master
ALOGIC  [dref dpclk dpresetn dpsel dpenable dpwrite da4 da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+        dvc3 dvc2 dvc1 dvc0 dlost dslip dfb]
+       [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready den dmeasure ddetrst dring db3 db2 db1 db0 di2 di1 di0
+        dpreset ddivrst dpfden dclken dlock]
+       logic

* Each d_cosim instance needs its own irreversible number: with both at 1,
* ngspice crashed before the first time point.
.model master d_cosim(simulation="./pentaband_master.so" irreversible=1)
.model logic  d_cosim(simulation="./pentaband_cosim.so" irreversible=2)

* Slip once UP or DN outlasts a zero-error pulse by the lock window
AREFW  dref dreflate window
AFBW   dfb  dfblate  window
ASLIPU dup  dreflate NULL NULL dslipu dslipub slipflop
ASLIPD ddn  dfblate  NULL NULL dslipd dslipdb slipflop
ASLIP  [dslipu dslipd] dslip slipor

.model window   d_buffer(rise_delay={twindow} fall_delay={twindow})
.model slipflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model slipor   d_or(rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------
* REFCLK stop and REFLOST
* ----------------------------------------------------------------------

* The stop is taken on a falling REFCLK edge and acts a quarter period
* later, inside the low half, so neither end leaves a runt. REFLOST rises
* treflost after the last edge and falls on the first edge back.
AWAIT  dwatch dlate  waitstart
AEND   dwatch dover  waitend
AOVERN dover  dovern inverter
AREQ   [dlate dovern] drequest both
ARAWN  draw   drawn  inverter
ASTOP  drequest drawn NULL NULL dstop dstopn stopflop
ALOST  dstop  dlost  lostdelay

.model waitstart d_buffer(rise_delay={tlate} fall_delay=10p)
.model waitend   d_buffer(rise_delay={tlate + tstop} fall_delay=10p)
.model inverter  d_inverter(rise_delay=10p fall_delay=10p)
.model both      d_and(rise_delay=10p fall_delay=10p)
.model stopflop  d_dff(clk_delay={period / 4} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model lostdelay d_buffer(rise_delay={treflost - period / 4} fall_delay={period / 4})

* ----------------------------------------------------------------------
* Digital outputs as voltages
* ----------------------------------------------------------------------

AGATE  [dstopn] [gate] gatedrive
ALGOUT [den dring db3 db2 db1 db0 di2 di1 di0 dpreset ddivrst dpfden dclken dlock dlost dwatch ddone dfail]
+      [en ringen band3 band2 band1 band0 icp2 icp1 icp0 preset divrst pfden clken lock reflost watch done fail]
+      drive

.model gatedrive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model drive     dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------

* The oscillator runs at fbase + kbase * tune, and tune carries the line of
* the band that band[3:0] selects, as in pb_ring.
BTUNE tune 0 v = (v(band3, vss) > {vdd / 2} ? ({fmid4 - fbase} + {kv4} * (v(vctrl, vss) - {vmid})) :
+                 (v(band2, vss) > {vdd / 2} ? ({fmid3 - fbase} + {kv3} * (v(vctrl, vss) - {vmid})) :
+                 (v(band1, vss) > {vdd / 2} ? ({fmid2 - fbase} + {kv2} * (v(vctrl, vss) - {vmid})) :
+                 (v(band0, vss) > {vdd / 2} ? ({fmid1 - fbase} + {kv1} * (v(vctrl, vss) - {vmid})) :
+                                               ({fmid0 - fbase} + {kv0} * (v(vctrl, vss) - {vmid})))))) / {kbase}
NVCO tune ringen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div4 vdd vss ringvco

.model ringvco pb_vco f0={fbase} v0=0 kv={kbase} tdiv={tdiv} phase0=0.75 tfine=2p land=2

* Last divider stage on div4
BSD4    sd4  0 v = v(div4, vss) / v(vdd, vss)
BSRST   srst 0 v = v(divrst, vss) / v(vdd, vss)
ADSENSE [sd4 srst] [dd4 drst] fbsense
ATOGGLE dfbb dd4 NULL drst dfb dfbb fbflop
ADRIVE  [dfb] [afb] fbdrive
BFB     fb vss v = v(afb) * v(vdd, vss)

.model fbsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model fbflop  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model fbdrive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)

XPFD ref fb pfden reflost up upb dn dnb vdd vss bhv_pfd tclock={tclock} treset={treset}
XCP  up upb dn dnb icp0 icp1 icp2 ibias vctrl vdd vss bhv_cp iunit={iunit}
XLPF vctrl preset vmid vdd vss pb_lpf

.tran 625p 30u 0 625p

.control
pre_osdi pb_vco.osdi
set num_threads=1
run
plot v(vctrl) v(lock) v(clken) v(reflost) v(watch)
.endc

.end
