* pfdcp_window.cir   pb_lockdet slip decisions over a ladder of errors
* ----------------------------------------------------------------------

.include "header.spice"
.include "cells.spice"

* kit cells that cells.spice lacks, the receiver's clkbuf_4; cells.spice keeps its own copies
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ----------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------

* The decisions are digital, so devices whose bias did not move are not evaluated again. Against
* no bypass and the default solver, every decision stayed the same at tt and ff.
.options bypass=1 klu

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

VDD vdd 0 {vdd}
VSS vss 0 0

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------

VREF0  refsrc0 vss PWL(0 0
+ 5e-09 0 5.2e-09 {vdd} 9.8e-09 {vdd} 1e-08 0
+ 1.5e-08 0 1.52e-08 {vdd} 1.98e-08 {vdd} 2e-08 0
+ 2.5e-08 0 2.52e-08 {vdd} 2.98e-08 {vdd} 3e-08 0
+ 3.5e-08 0 3.52e-08 {vdd} 3.98e-08 {vdd} 4e-08 0
+ 4.5e-08 0 4.52e-08 {vdd} 4.98e-08 {vdd} 5e-08 0
+ 5.5e-08 0 5.52e-08 {vdd} 5.98e-08 {vdd} 6e-08 0
+ 6.5e-08 0 6.52e-08 {vdd} 6.98e-08 {vdd} 7e-08 0
+ 7.5e-08 0 7.52e-08 {vdd} 7.98e-08 {vdd} 8e-08 0
+ 8.5e-08 0 8.52e-08 {vdd} 8.98e-08 {vdd} 9e-08 0
+ 9.5e-08 0 9.52e-08 {vdd} 9.98e-08 {vdd} 1e-07 0
+ 1.05e-07 0 1.052e-07 {vdd} 1.098e-07 {vdd} 1.1e-07 0
+ 1.15e-07 0 1.152e-07 {vdd} 1.198e-07 {vdd} 1.2e-07 0
+ 1.25e-07 0 1.252e-07 {vdd} 1.298e-07 {vdd} 1.3e-07 0
+ 1.35e-07 0 1.352e-07 {vdd} 1.398e-07 {vdd} 1.4e-07 0
+ 1.45e-07 0 1.452e-07 {vdd} 1.498e-07 {vdd} 1.5e-07 0
+ 1.55e-07 0 1.552e-07 {vdd} 1.598e-07 {vdd} 1.6e-07 0
+ 1.65e-07 0 1.652e-07 {vdd} 1.698e-07 {vdd} 1.7e-07 0
+ 1.75e-07 0 1.752e-07 {vdd} 1.798e-07 {vdd} 1.8e-07 0
+ 1.85e-07 0 1.852e-07 {vdd} 1.898e-07 {vdd} 1.9e-07 0
+ 1.95e-07 0 1.952e-07 {vdd} 1.998e-07 {vdd} 2e-07 0
+ 2.05e-07 0 2.052e-07 {vdd} 2.098e-07 {vdd} 2.1e-07 0
+ 2.15e-07 0 2.152e-07 {vdd} 2.198e-07 {vdd} 2.2e-07 0
+ 2.25e-07 0 2.252e-07 {vdd} 2.298e-07 {vdd} 2.3e-07 0
+ 2.35e-07 0 2.352e-07 {vdd} 2.398e-07 {vdd} 2.4e-07 0
+ 2.45e-07 0 2.452e-07 {vdd} 2.498e-07 {vdd} 2.5e-07 0
+ 2.55e-07 0 2.552e-07 {vdd} 2.598e-07 {vdd} 2.6e-07 0)
RREF0  refsrc0 refin0 50
XRB1_0 refin0 vss vss vdd vdd refmid0 sky130_fd_sc_hd__clkbuf_4
XRB2_0 refmid0 vss vss vdd vdd ref0 sky130_fd_sc_hd__clkbuf_4
* fb clock, one line a cycle: zero error (an offset of -100 ps), the late ladder from 350 to
* 1450 ps, zero error, and the early ladder from -550 to -1650 ps, in steps of 100 ps
VQC0   qcsrc0 vss PWL(0 0
+ 4.9e-09 0 5.1e-09 {vdd} 7.2e-09 {vdd} 7.4e-09 0 9.9e-09 0 1.01e-08 {vdd} 1.22e-08 {vdd} 1.24e-08 0
+ 1.535e-08 0 1.555e-08 {vdd} 1.765e-08 {vdd} 1.785e-08 0 2.035e-08 0 2.055e-08 {vdd} 2.265e-08 {vdd} 2.285e-08 0
+ 2.545e-08 0 2.565e-08 {vdd} 2.775e-08 {vdd} 2.795e-08 0 3.045e-08 0 3.065e-08 {vdd} 3.275e-08 {vdd} 3.295e-08 0
+ 3.555e-08 0 3.575e-08 {vdd} 3.785e-08 {vdd} 3.805e-08 0 4.055e-08 0 4.075e-08 {vdd} 4.285e-08 {vdd} 4.305e-08 0
+ 4.565e-08 0 4.585e-08 {vdd} 4.795e-08 {vdd} 4.815e-08 0 5.065e-08 0 5.085e-08 {vdd} 5.295e-08 {vdd} 5.315e-08 0
+ 5.575e-08 0 5.595e-08 {vdd} 5.805e-08 {vdd} 5.825e-08 0 6.075e-08 0 6.095e-08 {vdd} 6.305e-08 {vdd} 6.325e-08 0
+ 6.585e-08 0 6.605e-08 {vdd} 6.815e-08 {vdd} 6.835e-08 0 7.085e-08 0 7.105e-08 {vdd} 7.315e-08 {vdd} 7.335e-08 0
+ 7.595e-08 0 7.615e-08 {vdd} 7.825e-08 {vdd} 7.845e-08 0 8.095e-08 0 8.115e-08 {vdd} 8.325e-08 {vdd} 8.345e-08 0
+ 8.605e-08 0 8.625e-08 {vdd} 8.835e-08 {vdd} 8.855e-08 0 9.105e-08 0 9.125e-08 {vdd} 9.335e-08 {vdd} 9.355e-08 0
+ 9.615e-08 0 9.635e-08 {vdd} 9.845e-08 {vdd} 9.865e-08 0 1.0115e-07 0 1.0135e-07 {vdd} 1.0345e-07 {vdd} 1.0365e-07 0
+ 1.0625e-07 0 1.0645e-07 {vdd} 1.0855e-07 {vdd} 1.0875e-07 0 1.1125e-07 0 1.1145e-07 {vdd} 1.1355e-07 {vdd} 1.1375e-07 0
+ 1.1635e-07 0 1.1655e-07 {vdd} 1.1865e-07 {vdd} 1.1885e-07 0 1.2135e-07 0 1.2155e-07 {vdd} 1.2365e-07 {vdd} 1.2385e-07 0
+ 1.2645e-07 0 1.2665e-07 {vdd} 1.2875e-07 {vdd} 1.2895e-07 0 1.3145e-07 0 1.3165e-07 {vdd} 1.3375e-07 {vdd} 1.3395e-07 0
+ 1.349e-07 0 1.351e-07 {vdd} 1.372e-07 {vdd} 1.374e-07 0 1.399e-07 0 1.401e-07 {vdd} 1.422e-07 {vdd} 1.424e-07 0
+ 1.4445e-07 0 1.4465e-07 {vdd} 1.4675e-07 {vdd} 1.4695e-07 0 1.4945e-07 0 1.4965e-07 {vdd} 1.5175e-07 {vdd} 1.5195e-07 0
+ 1.5435e-07 0 1.5455e-07 {vdd} 1.5665e-07 {vdd} 1.5685e-07 0 1.5935e-07 0 1.5955e-07 {vdd} 1.6165e-07 {vdd} 1.6185e-07 0
+ 1.6425e-07 0 1.6445e-07 {vdd} 1.6655e-07 {vdd} 1.6675e-07 0 1.6925e-07 0 1.6945e-07 {vdd} 1.7155e-07 {vdd} 1.7175e-07 0
+ 1.7415e-07 0 1.7435e-07 {vdd} 1.7645e-07 {vdd} 1.7665e-07 0 1.7915e-07 0 1.7935e-07 {vdd} 1.8145e-07 {vdd} 1.8165e-07 0
+ 1.8405e-07 0 1.8425e-07 {vdd} 1.8635e-07 {vdd} 1.8655e-07 0 1.8905e-07 0 1.8925e-07 {vdd} 1.9135e-07 {vdd} 1.9155e-07 0
+ 1.9395e-07 0 1.9415e-07 {vdd} 1.9625e-07 {vdd} 1.9645e-07 0 1.9895e-07 0 1.9915e-07 {vdd} 2.0125e-07 {vdd} 2.0145e-07 0
+ 2.0385e-07 0 2.0405e-07 {vdd} 2.0615e-07 {vdd} 2.0635e-07 0 2.0885e-07 0 2.0905e-07 {vdd} 2.1115e-07 {vdd} 2.1135e-07 0
+ 2.1375e-07 0 2.1395e-07 {vdd} 2.1605e-07 {vdd} 2.1625e-07 0 2.1875e-07 0 2.1895e-07 {vdd} 2.2105e-07 {vdd} 2.2125e-07 0
+ 2.2365e-07 0 2.2385e-07 {vdd} 2.2595e-07 {vdd} 2.2615e-07 0 2.2865e-07 0 2.2885e-07 {vdd} 2.3095e-07 {vdd} 2.3115e-07 0
+ 2.3355e-07 0 2.3375e-07 {vdd} 2.3585e-07 {vdd} 2.3605e-07 0 2.3855e-07 0 2.3875e-07 {vdd} 2.4085e-07 {vdd} 2.4105e-07 0
+ 2.4345e-07 0 2.4365e-07 {vdd} 2.4575e-07 {vdd} 2.4595e-07 0 2.4845e-07 0 2.4865e-07 {vdd} 2.5075e-07 {vdd} 2.5095e-07 0
+ 2.5335e-07 0 2.5355e-07 {vdd} 2.5565e-07 {vdd} 2.5585e-07 0 2.5835e-07 0 2.5855e-07 {vdd} 2.6065e-07 {vdd} 2.6085e-07 0)
RQC0   qcsrc0 qclk0 50
VRST0  rstsrc0 vss PWL(0 0 2.5e-09 0 2.7e-09 {vdd})
RRST0  rstsrc0 rstn0 50
XQ3_0  qclk0 fbb0 rstn0 vss vss vdd vdd fb0 fbb0 sky130_fd_sc_hd__dfrbp_1
CWFB0  fb0 vss 9f
CWREF0 ref0 vss 9f
XPFD0  ref0 fb0 vdd vss up0 upb0 dn0 dnb0 vdd vss pb_pfd
* pump on the searched band's code, one instance line that the bench writes into the run folder
.include "pfdcp_window_pump.spice"
XBIAS0 vdd vmid0 ibias0 ipwfd0 vbnring0 vdd vss pb_bias
XPWFD0 ipwfd0 ipwfd0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XLOCK0 ref0 fb0 up0 dn0 vdd slip0 vdd vss pb_lockdet

* vctrl at vmid
VHOLD vctrl vss {0.47*vdd}

.tran 1n 265n 0 1n
.end
