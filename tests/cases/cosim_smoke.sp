Pentaband logic through d_cosim, EN to LOCK
* ----------------------------------------------------------------------
* cosim_smoke.sp   Logic through d_cosim from EN to LOCK
* ----------------------------------------------------------------------

* Runs in the folder holding pentaband_cosim.so (make cosim).

.param vdd=1.8

* Clocks: REFCLK 50 MHz, PCLK 25 MHz, FB at exactly REFCLK
aref 0 refclk osc50
afb  0 fb     osc50
apck 0 pclk   osc25
.model osc50 d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] init_phase=0 rise_delay=10p fall_delay=10p
.model osc25 d_osc cntl_array=[-1 1] freq_array=[25e6 25e6] init_phase=90 rise_delay=10p fall_delay=10p

* APB held on a write of CTRL = EN, CLK_EN, SEARCH_EN; reset for 100 ns
vrst nrst 0 pwl(0 0 100n 0 101n {vdd})
vhi  hi   0 {vdd}
vlo  lo   0 0
abridge [nrst hi hi hi lo lo lo lo lo lo lo lo lo lo hi hi hi lo hi hi hi lo lo]
+ [presetn psel penable pwrite a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 vc3 vc2 vc1 vc0 reflost slip] bridge
.model bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* The logic
alogic [refclk pclk presetn psel penable pwrite a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 vc3 vc2 vc1 vc0 reflost slip fb]
+ [r7 r6 r5 r4 r3 r2 r1 r0 pready en measure detect_rst_n ring_en b3 b2 b1 b0 i2 i1 i0 preset div_rst pfd_en clk_en lock]
+ logic
.model logic d_cosim simulation="./pentaband_cosim.so"

* Outputs as voltages
adac [en measure ring_en b3 b2 b1 b0 preset pfd_en clk_en lock] [v_en v_measure v_ring v_b3 v_b2 v_b1 v_b0 v_preset v_pfd v_clk_en v_lock] dac
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 1n 5u
meas tran t_measure when v(v_measure)=0.9 rise=1
meas tran t_lock when v(v_lock)=0.9 rise=1
meas tran b0 find v(v_b0) at=4.9u
meas tran b1 find v(v_b1) at=4.9u
meas tran clk_en find v(v_clk_en) at=4.9u
.endc
.end
