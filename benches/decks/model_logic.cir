* model_logic.cir   Behavioural loop with the logic, EN to LOCK
* ----------------------------------------------------------------------

* pentaband_logic runs through d_cosim from reset to LOCK at a 100 MHz
* reference. Runs by hand in a signoff run folder that also holds
* behavioural.spice, pb_vco.osdi and pentaband_cosim.so, which the model
* bench links there.

.include "header.spice"
.include "cells.spice"
.include "behavioural.spice"

* Oscillator lines fitted to the tuning runs, each band as an offset
* from 600 MHz and a slope in Hz/V about vmid, with the divider delay and
* the PFD and pump fitted to the block runs (band 3 at 100 MHz, tt)
.param vmid    = 0.846
.param half    = 0.9
.param offset0 = -2.7256874e+08
.param slope0  = 1.85785e+08
.param offset1 = -1.5238493e+08
.param slope1  = 2.47727e+08
.param offset2 = -2844343.7
.param slope2  = 3.15749e+08
.param offset3 = 1.7198222e+08
.param slope3  = 3.38385e+08
.param offset4 = 3.4499251e+08
.param slope4  = 4.13816e+08
.param tdiv    = 6.056e-10
.param tclock  = 4.543e-10
.param treset  = 2.842e-10
.param unit    = 2.0028e-06

* Free-running start of the oscillator
.param phase0  = 0.75

* Lock window of pb_lockdet's slip, 1 ns of phase error after the PFD's
* own delay and overlap
.param window  = 1.738e-09

* ----------------------------------------------------------------------
* Supplies and REFCLK
* ----------------------------------------------------------------------

* The bench gives REFCLK's edges up to the end of its run in place of
* VREF's, and stops REFCLK through VGATE and raises REFLOST through
* VREFLOST between its steps.
VDD vdd 0 {vdd}
VSS vss 0 0
VMID vmid 0 {vmid}
VREF refraw 0 PULSE(0 {vdd} 2.025e-07 50p 50p 4.95e-09 1e-08)
VGATE gate 0 DC 1
BREF ref 0 v = v(refraw) * v(gate)

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------

* CTRL = EN, CLK_EN, SEARCH_EN is written on every PCLK edge, and VC
* (0001 here, dvc3 to dvc0) is held. The bench sets VC on ALGIN.
VREFLOST reflost 0 0
VHI hi 0 1
VLO lo 0 0
VPRESETN presetn 0 PWL(0 0 100n 0 101n 1)
BSREF sref 0 v = v(ref, vss) / v(vdd, vss)
BSLOST slost 0 v = v(reflost, vss) / v(vdd, vss)
BSUP sup 0 v = v(up, vss) / v(vdd, vss)
BSDN sdn 0 v = v(dn, vss) / v(vdd, vss)
ALGIN [sref slost sup sdn presetn hi hi hi lo lo lo lo lo lo lo lo lo lo hi hi hi
+ lo lo lo hi]
+ [dref dlost dup ddn dpresetn dpsel dpenable dpwrite dpaddr4 dpaddr3 dpaddr2 dpaddr1 dpaddr0
+ dpwdata7 dpwdata6 dpwdata5 dpwdata4 dpwdata3 dpwdata2 dpwdata1 dpwdata0 dvc3 dvc2 dvc1 dvc0] lgsense
APCLK 0 dpclk pclkosc

* Slip: UP still high a lock window after REFCLK, or DN after FB
AREFW dref drefw window
AFBW dfb dfbw window
ASLIPU dup drefw NULL NULL dslipu dslipub slipflop
ASLIPD ddn dfbw NULL NULL dslipd dslipdb slipflop
ASLIP [dslipu dslipd] dslip slipor
ALOGIC [dref dpclk dpresetn dpsel dpenable dpwrite dpaddr4 dpaddr3 dpaddr2 dpaddr1 dpaddr0 dpwdata7 dpwdata6
+ dpwdata5 dpwdata4 dpwdata3 dpwdata2 dpwdata1 dpwdata0 dvc3 dvc2 dvc1 dvc0 dlost dslip dfb]
+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready den dmeasure ddetrst dring db3 db2 db1 db0 di2 di1 di0
+ dpreset ddivrst dpfden dclken dlock] logic
ALGOUT [den dring db3 db2 db1 db0 di2 di1 di0 dpreset ddivrst dpfden dclken dlock]
+ [en ringen band3 band2 band1 band0 icp2 icp1 icp0 preset divrst pfden clken lock] lgdrive
.model lgsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model pclkosc d_osc(cntl_array=[-1 1] freq_array=[25e6 25e6] init_phase=90 rise_delay=10p fall_delay=10p)
.model window d_buffer(rise_delay={window} fall_delay={window})
.model slipflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model slipor d_or(rise_delay=10p fall_delay=10p)
.model logic d_cosim(simulation="./pentaband_cosim.so")
.model lgdrive dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------

* pb_vco runs at 1 GHz a volt about zero, and BTUNE gives it the line of
* the band that band[3:0] selects, so the band switches the frequency
* as in pb_ring.
BTUNE tune 0 v = (v(band3, vss) > {half} ? ({offset4} + {slope4} * (v(vctrl, vss) - {vmid}))
+   : (v(band2, vss) > {half} ? ({offset3} + {slope3} * (v(vctrl, vss) - {vmid}))
+   : (v(band1, vss) > {half} ? ({offset2} + {slope2} * (v(vctrl, vss) - {vmid}))
+   : (v(band0, vss) > {half} ? ({offset1} + {slope1} * (v(vctrl, vss) - {vmid}))
+   : ({offset0} + {slope0} * (v(vctrl, vss) - {vmid})))))) / 1e9
NVCO tune ringen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div4 vdd vss ringvco
.model ringvco pb_vco f0=600e6 v0=0 kv=1e9 tdiv={tdiv} phase0={phase0} tfine=2p land=2

* Last flop of the divider, toggled by div4
BSD4 sd4 0 v = v(div4, vss) / v(vdd, vss)
BSRST srst 0 v = v(divrst, vss) / v(vdd, vss)
ADSENSE [sd4 srst] [dd4 drst] fbsense
ATOGGLE dfbb dd4 NULL drst dfb dfbb fbflop
ADRIVE [dfb] [afb] fbdrive
BFB fb vss v = v(afb) * v(vdd, vss)
.model fbsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model fbflop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model fbdrive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)

* PFD, pump and pb_lpf's kit R and C
XPFD ref fb pfden reflost up upb dn dnb vdd vss bhv_pfd tclock={tclock} treset={treset}
XCP up upb dn dnb icp0 icp1 icp2 ibias vctrl vdd vss bhv_cp iunit={unit}
XLPF vctrl preset vmid vdd vss pb_lpf

.tran 6.25e-10 20u 0 6.25e-10
.control
pre_osdi pb_vco.osdi
run
.endc
.end
