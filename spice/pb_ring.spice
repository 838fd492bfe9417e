* ----------------------------------------------------------------------
* pb_ring.spice   Five-band current-starved ring oscillator
* ----------------------------------------------------------------------
.subckt pb_ring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* ----------------------------------------------------------------------
* Enable and band decode
* ----------------------------------------------------------------------
XMENN      en_n   en       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ logic inverter
XMENP      en_n   en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ logic inverter
XMD0N      bandb0 band0    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD0P      bandb0 band0    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD1N      bandb1 band1    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD1P      bandb1 band1    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD2N      bandb2 band2    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD2P      bandb2 band2    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD3N      bandb3 band3    vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates
XMD3P      bandb3 band3    vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives eight switch gates

* ----------------------------------------------------------------------
* V-to-I
* ----------------------------------------------------------------------
* The nfet branch adds current above about 0.65 V and the pfet branch takes it away below about
* 0.75 V, so vctrl keeps its gain down to 0.40 V although neither device conducts over the whole window.
* The window bottom is XMFM, switched in its sources so that fx waits at vdd while disabled, and
* XRFB from vbp, a resistor that adds no flicker. XMFM follows vdd less an nfet Vgs and XRFB follows
* vbp, both over R, and their sum holds the tuning curves at every corner. XRFB also takes about 8%
* of every change of the diode current, so the tuning devices are sized up by that much. The whole
* V-to-I runs at 1.5 times the current that the stages need, which cuts its noise at the stages
* by that ratio in power, while the mirror ratio keeps the stage current and Kv. The ring
* takes no bias from pb_bias, because the mirror of its vbn_ring was the noisiest source of the
* window bottom.
XMVN       vbp    vctrl    sn     vss  sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=1 ad=10.44 as=10.44 pd=72.87 ps=72.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ tuning, upper window, sized with the reference current and XRFB's share
XRVN1      sn     vss      vss  sky130_fd_pr__res_high_po_0p35 L=7.1 mult=1 $ three in parallel, keeps the onset near 0.65 V
XRVN2      sn     vss      vss  sky130_fd_pr__res_high_po_0p35 L=7.1 mult=1 $ tracks R
XRVN3      sn     vss      vss  sky130_fd_pr__res_high_po_0p35 L=7.1 mult=1 $ tracks R
XMVP       vbp    vctrl    sp     sp   sky130_fd_pr__pfet_01v8 L=0.5 W=72 nf=1 ad=20.88 as=20.88 pd=144.9 ps=144.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ tuning, lower window, scaled as XMVN
XRVP1      vdden  sp       vss  sky130_fd_pr__res_high_po_0p35 L=6.6 mult=1 $ three in parallel, keeps the onset near 0.75 V
XRVP2      vdden  sp       vss  sky130_fd_pr__res_high_po_0p35 L=6.6 mult=1 $ tracks R
XRVP3      vdden  sp       vss  sky130_fd_pr__res_high_po_0p35 L=6.6 mult=1 $ tracks R
XMVE       vdden  en_n     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.87 ps=24.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ enable, sized for the XMVP current
XRFX       vdd    fx       vss  sky130_fd_pr__res_high_po_0p35 L=10.2 mult=1 $ fixed current, sets fx
XMFD       fx     fx       sfd    vss  sky130_fd_pr__nfet_01v8 L=2.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.87 ps=30.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fixed current diode, 37 um2 of gate for flicker
XRFXD      sfd    sfde     vss  sky130_fd_pr__res_high_po_0p35 L=2.87 mult=1 $ 0.2 V of degeneration
XMFDE      sfde   en       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.87 ps=12.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ enable, under 4% of the degeneration
XMFM       vbp    fx       sfm    vss  sky130_fd_pr__nfet_01v8 L=2.5 W=45 nf=1 ad=13.05 as=13.05 pd=90.87 ps=90.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ fixed current, three times XMFD
XRFXM1     sfm    sfme     vss  sky130_fd_pr__res_high_po_0p35 L=2.87 mult=1 $ units of XRFXD
XRFXM2     sfm    sfme     vss  sky130_fd_pr__res_high_po_0p35 L=2.87 mult=1 $ units of XRFXD
XRFXM3     sfm    sfme     vss  sky130_fd_pr__res_high_po_0p35 L=2.87 mult=1 $ units of XRFXD
XMFME      sfme   en       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.87 ps=12.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=3 $ enable, units of XMFDE; one wide bin gives a non-finite noise at ff
XRFB1      vbp    sfb      vss  sky130_fd_pr__res_high_po_0p35 L=11 mult=1 $ fixed current with XMFM, three in parallel, 0.68 V at ss
XRFB2      vbp    sfb      vss  sky130_fd_pr__res_high_po_0p35 L=11 mult=1 $ fixed current
XRFB3      vbp    sfb      vss  sky130_fd_pr__res_high_po_0p35 L=11 mult=1 $ fixed current
XMFBE      sfb    en       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=3 $ enable, three units; a wide bin gives a non-finite noise at ff
XMREF      vbp    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=54 nf=1 ad=15.66 as=15.66 pd=108.9 ps=108.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ reference diode, ratio 2.4 to the stages, so its current is large for flicker and thermal noise
XMOFP      vbp    en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving off while disabled
XMMIR      vbn    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=27 nf=1 ad=7.83 as=7.83 pd=54.87 ps=54.87 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ copy for the nfet rail, half of XMREF
XMDIO1     vbn    vbn      di1    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode, six in series for flicker, width for XMMIR's current
XMDIO2     di1    vbn      di2    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode
XMDIO3     di2    vbn      di3    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode
XMDIO4     di3    vbn      di4    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode
XMDIO5     di4    vbn      di5    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode
XMDIO6     di5    vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=63.9 nf=1 ad=18.53 as=18.53 pd=128.4 ps=128.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ nfet rail diode
XCKN       en     vbn      sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1 m=1 $ kicks vbn at en, the stacked XMDIO charges slowly from XMMIR
XMOFN      vbn    en_n     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving off while disabled

* ----------------------------------------------------------------------
* Ring stages
* ----------------------------------------------------------------------
* Stage 0 takes stage 3 crossed, the one differential inversion of the ring.
* stage 0
XMS0P      tp0    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=128 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMS0N      tn0    vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMA0P      n0     n3       tp0    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMA0N      n0     n3       tn0    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMB0P      p0     p3       tp0    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XMB0N      p0     p3       tn0    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XML0P      n0     p0       tp0    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XML0N      n0     p0       tn0    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK0P      p0     n0       tp0    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK0N      p0     n0       tn0    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
* stage 1
XMS1P      tp1    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=128 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMS1N      tn1    vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMA1P      n1     p0       tp1    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMA1N      n1     p0       tn1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMB1P      p1     n0       tp1    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XMB1N      p1     n0       tn1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XML1P      n1     p1       tp1    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XML1N      n1     p1       tn1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK1P      p1     n1       tp1    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK1N      p1     n1       tn1    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
* stage 2
XMS2P      tp2    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=128 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMS2N      tn2    vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMA2P      n2     p1       tp2    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMA2N      n2     p1       tn2    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMB2P      p2     n1       tp2    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XMB2N      p2     n1       tn2    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XML2P      n2     p2       tp2    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XML2N      n2     p2       tn2    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK2P      p2     n2       tp2    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK2N      p2     n2       tn2    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
* stage 3
XMS3P      tp3    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=128 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMS3N      tn3    vbn      vss    vss  sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ starving, L=0.3 for flicker
XMA3P      n3     p2       tp3    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMA3N      n3     p2       tn3    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main, L=0.15 for band 4 at ss
XMB3P      p3     n2       tp3    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XMB3N      p3     n2       tn3    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ main
XML3P      n3     p3       tp3    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XML3N      n3     p3       tn3    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK3P      p3     n3       tp3    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
XMK3N      p3     n3       tn3    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ latch, half of main, breaks the common-mode state
* stop
* Every stage is parked with p low and n high, so the ring leaves en as one wavefront
* from stage 0. The half-size latch pulls a stage out of the state with both nodes equal.
XMST0N     p0     en_n     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds p low while disabled
XMST0P     n0     en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds n high while disabled
XMST1N     p1     en_n     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds p low while disabled
XMST1P     n1     en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds n high while disabled
XMST2N     p2     en_n     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds p low while disabled
XMST2P     n2     en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds n high while disabled
XMST3N     p3     en_n     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds p low while disabled
XMST3P     n3     en       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ holds n high while disabled

* ----------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------
* A removed unit keeps its plate near vdd through a long weak pfet, so the plate swings
* between the rails and no junction is forward biased. The nodes have no fixed MIM share: the
* drawn ring's wiring, about 23 fF a node, took its place, and band 4 keeps 800 MHz at ss.
XCU0p0     p0     c0p0     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0p0    c0p0   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0p0    c0p0   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1p0     p0     c1p0     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1p0    c1p0   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1p0    c1p0   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2p0     p0     c2p0     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2p0    c2p0   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2p0    c2p0   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3p0     p0     c3p0     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3p0    c3p0   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3p0    c3p0   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0p1     p1     c0p1     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0p1    c0p1   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0p1    c0p1   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1p1     p1     c1p1     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1p1    c1p1   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1p1    c1p1   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2p1     p1     c2p1     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2p1    c2p1   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2p1    c2p1   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3p1     p1     c3p1     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3p1    c3p1   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3p1    c3p1   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0p2     p2     c0p2     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0p2    c0p2   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0p2    c0p2   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1p2     p2     c1p2     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1p2    c1p2   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1p2    c1p2   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2p2     p2     c2p2     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2p2    c2p2   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2p2    c2p2   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3p2     p2     c3p2     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3p2    c3p2   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3p2    c3p2   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0p3     p3     c0p3     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0p3    c0p3   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0p3    c0p3   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1p3     p3     c1p3     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1p3    c1p3   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1p3    c1p3   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2p3     p3     c2p3     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2p3    c2p3   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2p3    c2p3   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3p3     p3     c3p3     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3p3    c3p3   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3p3    c3p3   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0n0     n0     c0n0     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0n0    c0n0   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0n0    c0n0   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1n0     n0     c1n0     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1n0    c1n0   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1n0    c1n0   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2n0     n0     c2n0     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2n0    c2n0   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2n0    c2n0   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3n0     n0     c3n0     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3n0    c3n0   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3n0    c3n0   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0n1     n1     c0n1     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0n1    c0n1   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0n1    c0n1   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1n1     n1     c1n1     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1n1    c1n1   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1n1    c1n1   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2n1     n1     c2n1     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2n1    c2n1   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2n1    c2n1   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3n1     n1     c3n1     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3n1    c3n1   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3n1    c3n1   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0n2     n2     c0n2     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0n2    c0n2   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0n2    c0n2   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1n2     n2     c1n2     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1n2    c1n2   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1n2    c1n2   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2n2     n2     c2n2     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2n2    c2n2   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2n2    c2n2   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3n2     n2     c3n2     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3n2    c3n2   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3n2    c3n2   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU0n3     n3     c0n3     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
XMSW0n3    c0n3   bandb0   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE0n3    c0n3   bandb0   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU1n3     n3     c1n3     sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1 m=1 $ unit 1
XMSW1n3    c1n3   bandb1   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE1n3    c1n3   bandb1   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU2n3     n3     c2n3     sky130_fd_pr__cap_mim_m3_1 W=4.2 L=4.2 mult=1 m=1 $ unit 2
XMSW2n3    c2n3   bandb2   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE2n3    c2n3   bandb2   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper
XCU3n3     n3     c3n3     sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 mult=1 m=1 $ unit 3
XMSW3n3    c3n3   bandb3   vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ unit switch, small drain
XMKE3n3    c3n3   bandb3   vdd    vdd  sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ plate keeper

* ----------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------
XM1Nph0    bph0   p0       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph0    bph0   p0       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph0    ph0    bph0     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph0    ph0    bph0     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph1    bph1   p1       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph1    bph1   p1       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph1    ph1    bph1     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph1    ph1    bph1     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph2    bph2   p2       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph2    bph2   p2       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph2    ph2    bph2     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph2    ph2    bph2     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph3    bph3   p3       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph3    bph3   p3       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph3    ph3    bph3     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph3    ph3    bph3     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph4    bph4   n0       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph4    bph4   n0       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph4    ph4    bph4     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph4    ph4    bph4     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph5    bph5   n1       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph5    bph5   n1       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph5    ph5    bph5     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph5    ph5    bph5     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph6    bph6   n2       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph6    bph6   n2       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph6    ph6    bph6     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph6    ph6    bph6     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM1Nph7    bph7   n3       vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM1Pph7    bph7   n3       vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ light load on the ring
XM2Nph7    ph7    bph7     vss    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout
XM2Pph7    ph7    bph7     vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1 $ drives div8 and clkout

.ends pb_ring
