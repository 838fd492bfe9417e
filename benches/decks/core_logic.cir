* ----------------------------------------------------------------------
* core_logic.cir   pentaband_logic through d_cosim, for logic decks
* ----------------------------------------------------------------------

* The logic runs from reset on REFCLK (refclk), FB, slip and REFLOST, with VC
* held at .param code and the band set over the register port, so the sequence
* skips the search. Its outputs drive the core's inputs of the same names, and
* LOCK is logic_lock. d_cosim opens pentaband_cosim.so in the working folder,
* where the bench links build/cosim/pentaband_cosim.so.

* ----------------------------------------------------------------------
* Reset and register writes
* ----------------------------------------------------------------------

* apb0 to apb15 are psel, penable, pwrite, paddr[4:0] and pwdata[7:0]. BAND
* (0x04) is written with 0x80 | band until 120 ns, then CTRL (0x00) with EN,
* CLK_EN and SEARCH_EN, one write on every PCLK edge.
VPRESETN presetn 0 PWL(0 0 20n 0 21n 1)
VAPB0 apb0 0 PWL(0 1 120n 1 121n 1)
VAPB1 apb1 0 PWL(0 1 120n 1 121n 1)
VAPB2 apb2 0 PWL(0 1 120n 1 121n 1)
VAPB3 apb3 0 PWL(0 0 120n 0 121n 0)
VAPB4 apb4 0 PWL(0 0 120n 0 121n 0)
VAPB5 apb5 0 PWL(0 1 120n 1 121n 0)
VAPB6 apb6 0 PWL(0 0 120n 0 121n 0)
VAPB7 apb7 0 PWL(0 0 120n 0 121n 0)
VAPB8 apb8 0 PWL(0 1 120n 1 121n 0)
VAPB9 apb9 0 PWL(0 0 120n 0 121n 0)
VAPB10 apb10 0 PWL(0 0 120n 0 121n 0)
VAPB11 apb11 0 PWL(0 0 120n 0 121n 0)
VAPB12 apb12 0 PWL(0 0 120n 0 121n 0)
VAPB13 apb13 0 PWL(0 {floor(band/4)%2} 120n {floor(band/4)%2} 121n 1)
VAPB14 apb14 0 PWL(0 {floor(band/2)%2} 120n {floor(band/2)%2} 121n 1)
VAPB15 apb15 0 PWL(0 {band%2} 120n {band%2} 121n 1)

* ----------------------------------------------------------------------
* Detector code
* ----------------------------------------------------------------------

VVCBIT3 vcbit3 0 {floor(code/8)%2}
VVCBIT2 vcbit2 0 {floor(code/4)%2}
VVCBIT1 vcbit1 0 {floor(code/2)%2}
VVCBIT0 vcbit0 0 {code%2}

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------

ALGUNIT [presetn apb0 apb1 apb2 apb3 apb4 apb5 apb6 apb7 apb8 apb9 apb10 apb11 apb12 apb13 apb14 apb15
+ vcbit3 vcbit2 vcbit1 vcbit0] [dpresetn dapb0 dapb1 dapb2 dapb3 dapb4 dapb5 dapb6 dapb7 dapb8 dapb9 dapb10
+ dapb11 dapb12 dapb13 dapb14 dapb15 dvcbit3 dvcbit2 dvcbit1 dvcbit0] unitsense
ALGCORE [refclk reflost slip fb] [dlgref dlglost dlgslip dlgfb] coresense
APCLK 0 dpclk pclkosc
ALOGIC [dlgref dpclk dpresetn dapb0 dapb1 dapb2 dapb3 dapb4 dapb5 dapb6 dapb7 dapb8 dapb9 dapb10 dapb11
+ dapb12 dapb13 dapb14 dapb15 dvcbit3 dvcbit2 dvcbit1 dvcbit0 dlglost dlgslip dlgfb]
+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready dlgen dlgmeasure dlgdetrst dlgring dlgb3 dlgb2 dlgb1 dlgb0
+ dlgi2 dlgi1 dlgi0 dlgpreset dlgdivrst dlgpfden dlgclken dlglock] logic
ALGOUT [dlgen dlgmeasure dlgdetrst dlgring dlgb3 dlgb2 dlgb1 dlgb0 dlgi2 dlgi1 dlgi0 dlgpreset dlgdivrst
+ dlgpfden dlgclken dlglock] [en pwfd_measure pwfd_rst_n ring_en band3 band2 band1 band0 icp2 icp1 icp0
+ preset div_rst pfd_en clk_en logic_lock] logicdrive

.model unitsense  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model coresense  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model pclkosc    d_osc(cntl_array=[-1 1] freq_array=[2.5e+07 2.5e+07] init_phase=90 rise_delay=10p fall_delay=10p)
.model logic      d_cosim(simulation="./pentaband_cosim.so")
.model logicdrive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
