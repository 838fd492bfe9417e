* Pentaband loop on behavioural blocks, from the settling run's start
* ----------------------------------------------------------------------
* loop_model.cir   The behavioural loop of the comparison
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"
.include "../../model/behavioural.spice"

* ----------------------------------------------------------------------
* Fit, delays and start
* ----------------------------------------------------------------------

* Oscillator fit and pump code of the band
.param f0     = 8e+08
.param v0     = 0.91853
.param kv     = 3.21934e+08
.param pump   = 2
.param iunit  = 2.004e-06
.param vmid   = "0.846"

* Divider, PFD switching and PFD reset overlap as the model bench measures them
.param tstage = 1.939e-10
.param tedge  = 4e-11
.param tclock = 4.543e-10
.param treset = 2.842e-10

* REFCLK delay, PFD enable and the filter's two nodes at the start, quoted so that ngspice reads
* them as written
.param delay   = "1.6e-09"
.param pfd_on  = "38n"
.param pfd_end = "38.1n"
.param vstart  = "0.867"
.param zstart  = "0.8682"

* ----------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------

VDD   vdd     0 {vdd}
VMID  vmid    0 {vmid}
VPRE  preset  0 0
VREF  ref     0 PULSE(0 {vdd} {delay} 200p 200p 4.8n 10n)
VICP0 icp0    0 {pump%2 ? vdd : 0}
VICP1 icp1    0 {floor(pump/2)%2 ? vdd : 0}
VICP2 icp2    0 {floor(pump/4)%2 ? vdd : 0}
VRING ring_en 0 PWL(0 0 1n 0 1.1n {vdd})
VDIV  div_rst 0 PWL(0 {vdd} 30n {vdd} 30.1n 0)
VPFD  pfd_en  0 PWL(0 0 {pfd_on} 0 {pfd_end} {vdd})

XRING vctrl ring_en vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 div4
+     bhv_ring f0={f0} v0={v0} kv={kv} land=1
XDIV  ph0 div_rst fb vdd 0 bhv_div8 tstage={tstage} tedge={tedge}
XPFD  ref fb pfd_en 0 up upb dn dnb vdd 0 bhv_pfd tclock={tclock} treset={treset}
XCP   up upb dn dnb icp0 icp1 icp2 ibias vctrl vdd 0 bhv_cp iunit={iunit}
XLPF  vctrl preset vmid vdd 0 pb_lpf
.ic v(vctrl)={vstart} v(xlpf.nz)={zstart}

.tran 12.5p 60n 0 25p
.control
pre_osdi ../../build/model/pb_vco.osdi
run
plot v(ref) v(fb)+2
.endc
.end
