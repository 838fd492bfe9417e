* ----------------------------------------------------------------------
* pb_cp.spice   Current-steering charge pump with replica matching
* ----------------------------------------------------------------------

.subckt pb_cp up upb dn dnb icp0 icp1 icp2 ibias_cp vctrl vdd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------

XMNR   ibias_cp ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 2 uA unit, long for matching and 1/f
XMNP   vbp    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ feeds the corrected pmos diode
XMPD   vbp    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ pmos unit as diode
XMNF   vbpf   ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ fixed pmos bias for the tails
XMPF   vbpf   vbpf    vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------

XMPI0  icp0b  icp0    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNI0  icp0b  icp0    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPI1  icp1b  icp1    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNI1  icp1b  icp1    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPI2  icp2b  icp2    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNI2  icp2b  icp2    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* UP sources, 2 uA per unit
* ----------------------------------------------------------------------

XMPS0  pu0    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ always on
XMPS1  pu1    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ icp0
XMPS2  pu2    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2  $ icp1
XMPS3  pu3    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4  $ icp2
XMPB0  pu0    vss     nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ narrow, small drain area on nu
XMPB1  pu1    icp0b   nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPB2  pu2    icp1b   nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMPB3  pu3    icp2b   nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4

* ----------------------------------------------------------------------
* DN sinks, 2 uA per unit
* ----------------------------------------------------------------------

XMNS0  pd0    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ always on
XMNS1  pd1    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ icp0
XMNS2  pd2    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2  $ icp1
XMNS3  pd3    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4  $ icp2
XMNB0  pd0    vdd     nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ narrow, small drain area on nd
XMNB1  pd1    icp0    nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNB2  pd2    icp1    nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMNB3  pd3    icp2    nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=4

* ----------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------

XMPU1  vctrl  upb     nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ short for low charge injection
XMPU2  dum    up      nu    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMND1  vctrl  dn      nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMND2  dum    dnb     nd    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Replica branch
* ----------------------------------------------------------------------

XMPSR  pur    vbp     vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2  $ two units, averages its own mismatch
XMPBR  pur    vss     nur   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.5    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMPUR  rep    vss     nur   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDR  rep    vdd     ndr   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNBR  pdr    vdd     ndr   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XMNSR  pdr    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=2
XCR    rep    vss     sky130_fd_pr__cap_mim_m3_1 W=45 L=45 m=1  $ 4 pF, dominant pole of the matching loop

* ----------------------------------------------------------------------
* Matching amplifier, rep against vctrl
* ----------------------------------------------------------------------

XMCN1  cna    rep     cnt   vss  sky130_fd_pr__nfet_01v8 L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ low gm, 0.25 uA tails keep the loop stable
XMCN2  vbp    vctrl   cnt   vss  sky130_fd_pr__nfet_01v8 L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCNT  cnt    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCP3  cna    cna     vdd   vdd  sky130_fd_pr__pfet_01v8 L=2    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCP4  vbp    cna     vdd   vdd  sky130_fd_pr__pfet_01v8 L=2    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCP1  cpa    rep     cpt   vdd  sky130_fd_pr__pfet_01v8 L=1    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ covers the bottom of the window
XMCP2  vbp    vctrl   cpt   vdd  sky130_fd_pr__pfet_01v8 L=1    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCPT  cpt    vbpf    vdd   vdd  sky130_fd_pr__pfet_01v8 L=8    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCN3  cpa    cpa     vss   vss  sky130_fd_pr__nfet_01v8 L=2    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMCN4  vbp    cpa     vss   vss  sky130_fd_pr__nfet_01v8 L=2    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* ----------------------------------------------------------------------
* Dummy buffer, dum follows vctrl
* ----------------------------------------------------------------------

XMBN1  fa     vctrl   bnt   vss  sky130_fd_pr__nfet_01v8 L=1    W=10   nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ folded so the pair works up to the window top
XMBN2  fb     dum     bnt   vss  sky130_fd_pr__nfet_01v8 L=1    W=10   nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBNT  bnt    ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6
XMBF1  fa     vbpf    vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6  $ 12 uA, covers the whole tail
XMBF2  fb     vbpf    vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6
XMBC1  fm     vcas    fa    vdd  sky130_fd_pr__pfet_01v8 L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBC2  dum    vcas    fb    vdd  sky130_fd_pr__pfet_01v8 L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBM1  fm     fm      vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ long, low offset at the window bottom
XMBM2  dum    fm      vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=6    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBQ   vcas   vcas    vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ weak diode, fold nodes sit 0.2-0.3 V below vdd
XMBQN  vcas   ibias_cp vss   vss  sky130_fd_pr__nfet_01v8 L=4    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 2 uA cascode bias
XMBP1  bpa    vctrl   bpt   vdd  sky130_fd_pr__pfet_01v8 L=1    W=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBP2  dum    dum     bpt   vdd  sky130_fd_pr__pfet_01v8 L=1    W=20   nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBPT  bpt    vbpf    vdd   vdd  sky130_fd_pr__pfet_01v8 L=4    W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=6
XMBN3  bpa    bpa     vss   vss  sky130_fd_pr__nfet_01v8 L=2    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMBN4  dum    bpa     vss   vss  sky130_fd_pr__nfet_01v8 L=2    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XCD    dum    vss     sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 m=1  $ 1 pF, absorbs single-sided pulses

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_vbp   vbp   vss 13f  $ 60 um
CW_vbpf  vbpf  vss 9f  $ 40 um
CW_nu    nu    vss 5f  $ 20 um
CW_nd    nd    vss 5f  $ 20 um
CW_dum   dum   vss 9f  $ 40 um
CW_rep   rep   vss 5f  $ 20 um
CW_pur   pur   vss 2f  $ 5 um
CW_nur   nur   vss 2f  $ 5 um
CW_pdr   pdr   vss 2f  $ 5 um
CW_ndr   ndr   vss 2f  $ 5 um
CW_cna   cna   vss 2f  $ 5 um
CW_cnt   cnt   vss 2f  $ 5 um
CW_cpa   cpa   vss 2f  $ 5 um
CW_cpt   cpt   vss 2f  $ 5 um
CW_fa    fa    vss 2f  $ 5 um
CW_fb    fb    vss 2f  $ 5 um
CW_fm    fm    vss 2f  $ 5 um
CW_vcas  vcas  vss 3f  $ 10 um
CW_bnt   bnt   vss 2f  $ 5 um
CW_bpa   bpa   vss 2f  $ 5 um
CW_bpt   bpt   vss 2f  $ 5 um
CW_pu0   pu0   vss 3f  $ 10 um
CW_pu1   pu1   vss 3f  $ 10 um
CW_pu2   pu2   vss 3f  $ 10 um
CW_pu3   pu3   vss 3f  $ 10 um
CW_pd0   pd0   vss 3f  $ 10 um
CW_pd1   pd1   vss 3f  $ 10 um
CW_pd2   pd2   vss 3f  $ 10 um
CW_pd3   pd3   vss 3f  $ 10 um
CW_icp0b icp0b vss 3f  $ 10 um
CW_icp1b icp1b vss 3f  $ 10 um
CW_icp2b icp2b vss 3f  $ 10 um

.ends pb_cp
