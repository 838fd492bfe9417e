Pentaband C bring-up through the register master, logic alone
* ----------------------------------------------------------------------
* bringup_digital.sp   C bring-up against the logic alone
* ----------------------------------------------------------------------

* Runs in a folder holding pentaband_cosim.so and pentaband_master.so.
* FB runs at exactly REFCLK and slip stays low, so every band locks.

.param vdd  = 1.8
.param band = 4

* Clocks: REFCLK 50 MHz, PCLK 25 MHz, FB at exactly REFCLK. REFCLK edges
* are kept off PCLK edges: with both at the same instant, d_cosim left a
* PRDATA bit of the logic stale from then on.
araw 0 draw osc50
afb  0 dfb  osc50
apck 0 dpclk osc25
.model osc50 d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] init_phase=45 rise_delay=10p fall_delay=10p
.model osc25 d_osc cntl_array=[-1 1] freq_array=[25e6 25e6] init_phase=90 rise_delay=10p fall_delay=10p

* VC = 0111, slip low, override band from the parameter
vhi hi 0 {vdd}
vlo lo 0 0
vb2 b2 0 {vdd * floor(band / 4)}
vb1 b1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb0 b0 0 {vdd * (band - 2 * floor(band / 2))}
abridge [lo hi hi hi lo b2 b1 b0] [dvc3 dvc2 dvc1 dvc0 dslip dov2 dov1 dov0] bridge
.model bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Master and logic
amaster [dpclk dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready dov2 dov1 dov0]
+       [dpresetn dpsel dpenable dpwrite da4 da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dwatch ddone dfail]
+       master
alogic  [dref dpclk dpresetn dpsel dpenable dpwrite da4 da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+        dvc3 dvc2 dvc1 dvc0 dlost dslip dfb]
+       [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready den dmeasure ddetrst dring db3 db2 db1 db0 di2 di1 di0
+        dpreset ddivrst dpfden dclken dlock]
+       logic
.model master d_cosim simulation="./pentaband_master.so" irreversible=1
.model logic  d_cosim simulation="./pentaband_cosim.so" irreversible=2

* REFCLK stops 0.2 us after the watch mark for 2 us, REFLOST 20 ns after
await  dwatch dlate  waitstart
aend   dwatch dover  waitend
aovern dover  dovern inverter
areq   [dlate dovern] dstop both
anot   dstop  dgate  inverter
aref   [draw dgate] dref both
alost  dstop  dlost  lostdelay
.model waitstart d_buffer rise_delay=0.2u fall_delay=10p
.model waitend   d_buffer rise_delay=2.2u fall_delay=10p
.model inverter  d_inverter rise_delay=10p fall_delay=10p
.model both      d_and rise_delay=10p fall_delay=10p
.model lostdelay d_buffer rise_delay=20n fall_delay=10n

adac [ddone dfail dlock dclken] [v_done v_fail v_lock v_clken] dac
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 1n 80u
.endc
.end
