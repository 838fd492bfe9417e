* ----------------------------------------------------------------------
* pb_lpf.spice   Second-order loop filter with vmid preset
* ----------------------------------------------------------------------

.subckt pb_lpf vctrl preset vmid vdd vss

* ----------------------------------------------------------------------
* Zero and pole
* ----------------------------------------------------------------------

XR1  vctrl nz   vss sky130_fd_pr__res_high_po W=0.69 L=56          $ 27 kOhm, wide for 1/f and matching
XC1  nz    vss      sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 m=16  $ 24 pF, zero at 245 kHz
XC2  vctrl vss      sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 m=1   $ 1.6 pF, pole at 3.9 MHz

* ----------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------

XMP1 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ local inverter
XMN1 presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vctrl preset  vmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ 1.5 kOhm on, L=0.5 for low off leakage
XMP2 vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ covers vmid near mid-rail

* C1 is preset directly, because through R1 it takes 0.65 us a time constant
XMN3 nz    preset  vmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ as XMN2
XMP3 nz    presetb vmid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1  $ as XMP2

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

CW_vctrl   vctrl   vss 21f  $ 100 um to pump and ring
CW_nz      nz      vss 13f  $ 60 um across the C1 array
CW_preset  preset  vss 5f   $ 20 um from the logic edge
CW_presetb presetb vss 2f   $ 5 um
CW_vmid    vmid    vss 11f  $ 50 um from the bias

.ends pb_lpf
