* ----------------------------------------------------------------------
* pb_pwfd.spice   Pulse-width frequency detector and REFLOST timeout
* ----------------------------------------------------------------------

.subckt pb_pwfd ref en measure rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss

* ----------------------------------------------------------------------
* Measuring clock and timer restart pulses
* ----------------------------------------------------------------------

* With measure low the timers, latches and register get no clock edge at all, so they add
* nothing to a long run once the band is preset.
XREFG  ref      en       measure vss vss vdd vdd refg sky130_fd_sc_hd__and3_2
XREFB  ref      en       measure vss vss vdd vdd refb sky130_fd_sc_hd__nand3_2
XIDLE  en       measure  vss vss vdd vdd idle     sky130_fd_sc_hd__nand2_2   $ drives two W=16 headers
XLATE1 refg              vss vss vdd vdd early    sky130_fd_sc_hd__clkdlybuf4s50_1  $ restart pulse about 0.8 ns
XLATE2 early             vss vss vdd vdd late     sky130_fd_sc_hd__clkdlybuf4s50_1
XLATEN late              vss vss vdd vdd laten    sky130_fd_sc_hd__clkinv_1
XRISE  refg     laten    vss vss vdd vdd rise     sky130_fd_sc_hd__and2_2
XFALL  refg     laten    vss vss vdd vdd fall     sky130_fd_sc_hd__nor2_2
XENB   en                vss vss vdd vdd enb      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------
* REFLOST restart pulses
* ----------------------------------------------------------------------

XLREF  ref      en       vss vss vdd vdd lref     sky130_fd_sc_hd__and2_2
XLLAT1 lref              vss vss vdd vdd learly   sky130_fd_sc_hd__clkdlybuf4s50_1  $ same 0.8 ns pulse as the timers
XLLAT2 learly            vss vss vdd vdd llate    sky130_fd_sc_hd__clkdlybuf4s50_1
XLLATN llate             vss vss vdd vdd llaten   sky130_fd_sc_hd__clkinv_1
XLRISE lref     llaten   vss vss vdd vdd lrise    sky130_fd_sc_hd__and2_2
XLFALL lref     llaten   vss vss vdd vdd lfall    sky130_fd_sc_hd__nor2_2

* ----------------------------------------------------------------------
* Threshold divider with HYST segment
* ----------------------------------------------------------------------

XRTOP  vdd      vref     vss sky130_fd_pr__res_high_po W=0.69 L=105    $ 50 kOhm, settles in 10 ns after en
XRBOT  vref     hystop   vss sky130_fd_pr__res_high_po W=0.69 L=105    $ vref = VDD/2 gives set time = RC ln2
XRHYS  hystop   divlow   vss sky130_fd_pr__res_high_po W=0.69 L=7.8    $ 4.2 kOhm lengthens every set time by 4%
XMHYS  hystop     hystb      divlow     vss        sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ shorts the segment until HYST
XMDIV  divlow     en         vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ no divider current while disabled
XCREF  vref     vss      sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1    $ 0.1 pF against latch kickback

* ----------------------------------------------------------------------
* Rising-edge timer and sampling latch
* ----------------------------------------------------------------------

* The latch samples on the same edge that restarts its timer, so the restart pulse is
* delayed by the and2 gate until the decision has been made.
XRa3  atop     atap3  vss sky130_fd_pr__res_high_po W=0.69 L=34.8   $ step 3, 20.8 ns
XRa2  atap3  atap2  vss sky130_fd_pr__res_high_po W=0.69 L=26.0   $ step 2, 15.9 ns
XRa1  atap2  atap1  vss sky130_fd_pr__res_high_po W=0.69 L=20.2   $ step 1, 12.2 ns
XRa0  atap1  timera  vss sky130_fd_pr__res_high_po W=0.69 L=55.8   $ step 0, 9.3 ns
XMa1   atap1      vc0        atop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ one switch in series at any code
XMa2   atap2      vc1        atop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa3   atap3      vc2        atop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa0   atop       idle       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ opens the chain while idle, about 0.5% of the step 0 set time
XMa16  timera     idle       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ holds the timer discharged while idle
XCa   timera  vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1   $ 0.40 pF
XMa4   timera     rise       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ discharges 0.4 pF in under 0.1 ns

XMa5   atail      refg       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa6   aleft      timera     atail      vss        sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ about 5 mV offset sigma
XMa7   aright     vref       atail      vss        sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa8   seta       reseta     aleft      vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa9   reseta     seta       aright     vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa10  seta       reseta     vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa11  reseta     seta       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa12  seta       refg       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa13  reseta     refg       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa14  aleft      refg       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMa15  aright     refg       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

XLA1   seta     passab   vss vss vdd vdd passa    sky130_fd_sc_hd__nand2_1
XLA2   reseta   passa    vss vss vdd vdd passab   sky130_fd_sc_hd__nand2_1

* ----------------------------------------------------------------------
* Falling-edge timer and sampling latch
* ----------------------------------------------------------------------

XRb3  btop     btap3  vss sky130_fd_pr__res_high_po W=0.69 L=34.8   $ step 3, 20.8 ns
XRb2  btap3  btap2  vss sky130_fd_pr__res_high_po W=0.69 L=26.0   $ step 2, 15.9 ns
XRb1  btap2  btap1  vss sky130_fd_pr__res_high_po W=0.69 L=20.2   $ step 1, 12.2 ns
XRb0  btap1  timerb  vss sky130_fd_pr__res_high_po W=0.69 L=55.8   $ step 0, 9.3 ns
XMb1   btap1      vc0        btop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb2   btap2      vc1        btop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb3   btap3      vc2        btop       vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb0   btop       idle       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ opens the chain while idle, about 0.5% of the step 0 set time
XMb16  timerb     idle       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ holds the timer discharged while idle
XCb   timerb  vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
XMb4   timerb     fall       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

XMb5   btail      refb       vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb6   bleft      timerb     btail      vss        sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb7   bright     vref       btail      vss        sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb8   setb       resetb     bleft      vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb9   resetb     setb       bright     vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb10  setb       resetb     vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb11  resetb     setb       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb12  setb       refb       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb13  resetb     refb       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb14  bleft      refb       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMb15  bright     refb       vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

XLB1   setb     passbb   vss vss vdd vdd passb    sky130_fd_sc_hd__nand2_1
XLB2   resetb   passb    vss vss vdd vdd passbb   sky130_fd_sc_hd__nand2_1

* ----------------------------------------------------------------------
* Start count and update phase
* ----------------------------------------------------------------------

* Updates come every second rising edge, once both timers have run a whole period on the
* new code. The first two edges after enable or measure are skipped because either may cut a
* high half short. With measure low the start flops are held reset, so VC and HYST only hold.
XSTRN  rst_n    en       measure vss vss vdd vdd startn sky130_fd_sc_hd__and3_1
XS1    refg     vdd      startn vss vss vdd vdd started1 sky130_fd_sc_hd__dfrtp_1
XS2    refg     started1 startn vss vss vdd vdd started2 sky130_fd_sc_hd__dfrtp_1
XPHD   started2 phaseb   vss vss vdd vdd phased   sky130_fd_sc_hd__and2_1
XPH    refg     phased   startn vss vss vdd vdd phase phaseb sky130_fd_sc_hd__dfrbp_1

* ----------------------------------------------------------------------
* Thermometer register and HYST
* ----------------------------------------------------------------------

XGROW  phase    passa    passb  vss vss vdd vdd grow sky130_fd_sc_hd__and3_1
XFAILN passa    passb    vss vss vdd vdd failn    sky130_fd_sc_hd__nand2_1
XD0    vc0      grow     vss vss vdd vdd next0    sky130_fd_sc_hd__or2_1
XD1    grow     vc0      vc1    vss vss vdd vdd next1 sky130_fd_sc_hd__a21o_1
XD2    grow     vc1      vc2    vss vss vdd vdd next2 sky130_fd_sc_hd__a21o_1
XD3    grow     vc2      vc3    vss vss vdd vdd next3 sky130_fd_sc_hd__a21o_1
XDH    phase    failn    hyst   vss vss vdd vdd nexth sky130_fd_sc_hd__a21o_1
XVC0   refg     next0    rst_n  vss vss vdd vdd vc0   sky130_fd_sc_hd__dfrtp_1
XVC1   refg     next1    rst_n  vss vss vdd vdd vc1   sky130_fd_sc_hd__dfrtp_1
XVC2   refg     next2    rst_n  vss vss vdd vdd vc2   sky130_fd_sc_hd__dfrtp_1
XVC3   refg     next3    rst_n  vss vss vdd vdd vc3   sky130_fd_sc_hd__dfrtp_1
XHYST  refg     nexth    rst_n  vss vss vdd vdd hyst  sky130_fd_sc_hd__dfrtp_1
XHYSB  hyst              vss vss vdd vdd hystb    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------
* REFLOST timeout
* ----------------------------------------------------------------------

* Every edge of either polarity restarts the timeout, and en low holds it discharged, so it
* runs whenever the detector is enabled whatever REFCLK does.
XRLOST vdd      lost     vss sky130_fd_pr__res_high_po W=0.69 L=108    $ 51 kOhm, 22 ns with the comparator
XCLOST lost     vss      sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
XML1   lost       lrise      vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XML2   lost       lfall      vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XML3   lost       enb        vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

XMC0   ibias_pwfd ibias_pwfd vss        vss        sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 10 uA from pb_bias
XMC1   losttail   ibias_pwfd vss        vss        sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 10 uA tail
XMC2   lostmir    lost       losttail   vss        sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC3   lostout    vref       losttail   vss        sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC4   lostmir    lostmir    vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC5   lostout    lostmir    vdd        vdd        sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMC6   lostout    enb        vss        vss        sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ holds REFLOST low while disabled
XLOSTI lostout           vss vss vdd vdd lostb    sky130_fd_sc_hd__inv_1
XLOSTO lostb             vss vss vdd vdd reflost  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_refg     refg     vss 13f        $ 60 um
CW_refb     refb     vss 9f         $ 40 um
CW_early    early    vss 2f         $ 5 um
CW_late     late     vss 2f         $ 5 um
CW_laten    laten    vss 3f         $ 10 um
CW_rise     rise     vss 9f         $ 40 um
CW_fall     fall     vss 9f         $ 40 um
CW_enb      enb      vss 9f         $ 40 um
CW_idle     idle     vss 9f         $ 40 um
CW_lref     lref     vss 3f         $ 10 um
CW_learly   learly   vss 2f         $ 5 um
CW_llate    llate    vss 2f         $ 5 um
CW_llaten   llaten   vss 3f         $ 10 um
CW_lrise    lrise    vss 5f         $ 20 um
CW_lfall    lfall    vss 5f         $ 20 um
CW_atop     atop     vss 2f         $ 5 um
CW_btop     btop     vss 2f         $ 5 um
CW_vref     vref     vss 17f        $ 80 um
CW_hystop   hystop   vss 2f         $ 5 um
CW_divlow   divlow   vss 2f         $ 5 um
CW_hystb    hystb    vss 9f         $ 40 um
CW_atap1    atap1    vss 2f         $ 5 um
CW_atap2    atap2    vss 2f         $ 5 um
CW_atap3    atap3    vss 2f         $ 5 um
CW_timera   timera   vss 3f         $ 10 um
CW_atail    atail    vss 1.6f       $ 3 um
CW_aleft    aleft    vss 1.6f       $ 3 um
CW_aright   aright   vss 1.6f       $ 3 um
CW_seta     seta     vss 2f         $ 5 um
CW_reseta   reseta   vss 2f         $ 5 um
CW_passa    passa    vss 7f         $ 30 um
CW_passab   passab   vss 2f         $ 5 um
CW_btap1    btap1    vss 2f         $ 5 um
CW_btap2    btap2    vss 2f         $ 5 um
CW_btap3    btap3    vss 2f         $ 5 um
CW_timerb   timerb   vss 3f         $ 10 um
CW_btail    btail    vss 1.6f       $ 3 um
CW_bleft    bleft    vss 1.6f       $ 3 um
CW_bright   bright   vss 1.6f       $ 3 um
CW_setb     setb     vss 2f         $ 5 um
CW_resetb   resetb   vss 2f         $ 5 um
CW_passb    passb    vss 7f         $ 30 um
CW_passbb   passbb   vss 2f         $ 5 um
CW_startn   startn   vss 7f         $ 30 um
CW_started1 started1 vss 2f         $ 5 um
CW_started2 started2 vss 2f         $ 5 um
CW_phased   phased   vss 2f         $ 5 um
CW_phase    phase    vss 5f         $ 20 um
CW_phaseb   phaseb   vss 2f         $ 5 um
CW_grow     grow     vss 7f         $ 30 um
CW_failn    failn    vss 3f         $ 10 um
CW_next0    next0    vss 2f         $ 5 um
CW_next1    next1    vss 2f         $ 5 um
CW_next2    next2    vss 2f         $ 5 um
CW_next3    next3    vss 2f         $ 5 um
CW_nexth    nexth    vss 2f         $ 5 um
CW_vc0      vc0      vss 21f        $ 100 um
CW_vc1      vc1      vss 21f        $ 100 um
CW_vc2      vc2      vss 21f        $ 100 um
CW_vc3      vc3      vss 17f        $ 80 um
CW_hyst     hyst     vss 3f         $ 10 um
CW_lost     lost     vss 3f         $ 10 um
CW_losttail losttail vss 1.6f       $ 3 um
CW_lostmir  lostmir  vss 1.6f       $ 3 um
CW_lostout  lostout  vss 2f         $ 5 um
CW_lostb    lostb    vss 2f         $ 5 um
CW_reflost  reflost  vss 21f        $ 100 um

.ends pb_pwfd
