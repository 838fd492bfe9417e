* model_step.cir   Behavioural loop, phase step against the linear loop
* ----------------------------------------------------------------------

* The loop starts with vctrl 50 mV above lock and FB 1 ns late at the
* first compared edge of a 100 MHz REFCLK. Runs by hand in a signoff
* run folder that also holds behavioural.spice and pb_vco.osdi.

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

* Start: the oscillator's phase puts div4's first rising edge at 2 ns
.param phase0  = 2.86088
.param start   = 0.978798

* Pump code 2
.param icp0    = 0
.param icp1    = {vdd}
.param icp2    = 0

* ----------------------------------------------------------------------
* Supplies and sequence
* ----------------------------------------------------------------------

* The bench gives REFCLK's edges up to the end of its run and the
* sequencer's outputs as PWL sources in place of these.
VDD vdd 0 {vdd}
VSS vss 0 0
VMID vmid 0 {vmid}
VREF ref 0 PULSE(0 {vdd} 1.07928895e-08 50p 50p 4.95e-09 1e-08)
VPRESET preset 0 PWL(0 0)
VPFDEN pfden 0 PWL(0 0 8.7928895e-09 0 8.8428895e-09 {vdd})
VREFLOST reflost 0 PWL(0 0)
VRINGEN ringen 0 PWL(0 {vdd})
VDIVRST divrst 0 PWL(0 0)
VBAND0 band0 0 PWL(0 {vdd})
VBAND1 band1 0 PWL(0 {vdd})
VBAND2 band2 0 PWL(0 {vdd})
VBAND3 band3 0 PWL(0 0)
VICP0 icp0 0 {icp0}
VICP1 icp1 0 {icp1}
VICP2 icp2 0 {icp2}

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

.ic v(vctrl)={start} v(xlpf.nz)={start}

.tran 6.25e-10 4e-06 0 6.25e-10
.control
pre_osdi pb_vco.osdi
run
.endc
.end
