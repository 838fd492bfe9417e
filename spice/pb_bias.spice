* ----------------------------------------------------------------------
* pb_bias.spice   Beta-multiplier bias, start-up and vmid divider
* ----------------------------------------------------------------------

.subckt pb_bias en vmid ibias_cp ibias_pwfd vbn_ring vdd vss

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------

XMN1   vbn        vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=4    W=2     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ W/L 0.5, strong inversion so I ~ 1/(mu R^2)
XMN2   vbp        vbn      nr     vss  sky130_fd_pr__nfet_01v8 L=4    W=2     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4  $ K = 4
XRB    nr         vss      vss  sky130_fd_pr__res_high_po W=1 L=83  $ 27 kOhm, 4 uA a branch
XMP1   vbn        vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=2    W=3     nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2  $ 2 uA unit, L=2 for matching and 1/f with 0.7 pF on vbp
XMP2   vbp        vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=2    W=3     nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2  $ 2 uA unit

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------

* XMS1 and XMS5 draw about 0.7 uA whenever en is high, so that the
* zero-current state cannot hold at any corner or supply ramp.

XMS1   nst        enb      nst1   vdd  sky130_fd_pr__pfet_01v8 L=8    W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ two long devices in series, 0.7 uA
XMS5   nst1       enb      vdd    vdd  sky130_fd_pr__pfet_01v8 L=8    W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ L=20 fails the kit's ss bin check
XMS2   nst        vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ clears the kick once vbn is up
XMS3   vbp        nst      vss    vss  sky130_fd_pr__nfet_01v8 L=4    W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ weak kick, overshoot under 3x at ff
XMS4   nst        enb      vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum

* ----------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------

XMP3   ibias_cp   vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=2    W=3     nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 2 uA
XMP4   ibias_pwfd vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=2    W=3     nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=5  $ 10 uA
XMP5   vbn_ring   vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=2    W=3     nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=5  $ 10 uA
XMN3   vbn_ring   vbn_ring vss    vss  sky130_fd_pr__nfet_01v8 L=1    W=2     nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ the ring's reference device

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------

XMI1   enb        en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum, switching only
XMI2   enb        en       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5   nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum, switching only
XMD1   vbp        en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum, switching only
XMD2   vbn        enb      vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum, switching only
XMD3   vbn_ring   enb      vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1     nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ minimum, switching only

* ----------------------------------------------------------------------
* vmid divider
* ----------------------------------------------------------------------

* The string is sized for 4.8 kOhm at ss and draws 0.2 mW at tt. A smaller
* current would leave the loop filter preset too slow at ss.

XMV1   ntop       enb      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=20    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 140 Ohm, 1% of the string
XRV1   ntop       nd1      vss  sky130_fd_pr__res_high_po W=2 L=4.6  $ 9 over 8 units, 930 Ohm each
XRV2   nd1        nd2      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV3   nd2        nd3      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV4   nd3        nd4      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV5   nd4        nd5      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV6   nd5        nd6      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV7   nd6        nd7      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV8   nd7        nd8      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV9   nd8        vmid     vss  sky130_fd_pr__res_high_po W=2 L=3.8  $ trim, absorbs XMV1
XRV10  vmid       nd9      vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV11  nd9        nd10     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV12  nd10       nd11     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV13  nd11       nd12     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV14  nd12       nd13     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV15  nd13       nd14     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV16  nd14       nd15     vss  sky130_fd_pr__res_high_po W=2 L=4.6
XRV17  nd15       vss      vss  sky130_fd_pr__res_high_po W=2 L=4.6

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_vbn        vbn        vss 5f   $ 40 um
CW_vbp        vbp        vss 7f   $ 60 um
CW_nr         nr         vss 3f   $ 10 um
CW_nst        nst        vss 2f   $ 5 um
CW_nst1       nst1       vss 2f   $ 5 um
CW_enb        enb        vss 5f   $ 20 um
CW_ntop       ntop       vss 3f   $ 10 um
CW_nd1        nd1        vss 2f   $ 5 um
CW_nd2        nd2        vss 2f   $ 5 um
CW_nd3        nd3        vss 2f   $ 5 um
CW_nd4        nd4        vss 2f   $ 5 um
CW_nd5        nd5        vss 2f   $ 5 um
CW_nd6        nd6        vss 2f   $ 5 um
CW_nd7        nd7        vss 2f   $ 5 um
CW_nd8        nd8        vss 2f   $ 5 um
CW_nd9        nd9        vss 2f   $ 5 um
CW_nd10       nd10       vss 2f   $ 5 um
CW_nd11       nd11       vss 2f   $ 5 um
CW_nd12       nd12       vss 2f   $ 5 um
CW_nd13       nd13       vss 2f   $ 5 um
CW_nd14       nd14       vss 2f   $ 5 um
CW_nd15       nd15       vss 2f   $ 5 um
CW_vmid       vmid       vss 11f  $ 50 um
CW_ibias_cp   ibias_cp   vss 41f  $ 200 um
CW_ibias_pwfd ibias_pwfd vss 31f  $ 150 um
CW_vbn_ring   vbn_ring   vss 31f  $ 150 um

.ends pb_bias
