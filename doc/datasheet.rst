====================
Pentaband datasheet
====================

400 to 800 MHz integer-N charge-pump PLL with a five-band ring, SKY130, 1.8 V.

1. Description
==============

Pentaband multiplies a 50 to 100 MHz reference by 8 for the clock spine of a DDR PHY. The
oscillator is a four-stage pseudo-differential current-starved ring whose five bands are set by
switched cap_mim_m3_1 loads. Before the loop closes, a pulse-width frequency detector times the
reference against res_high_po RC timers and presets the band, and the logic confirms the band by
a frequency count of the divided output against the reference. The loop is third order with a
passive filter and a current-steering pump whose code is set per band. CLK stays gated until
LOCK, and a reference loss raises REFLOST, holds the codes and relocks when the reference
returns. Every analog block is hand-written SPICE on the PDK's devices and standard cells, the
ring core is drawn, and the logic with its APB register block is synthesisable SystemVerilog.

The block diagram below shows the signal path.

::

                         +---------+ VC[3:0], REFLOST
  REFCLK --[refin]---+-->|  pwfd   |---------------------+
                     |   +---------+                     v
                     |                           +-----------------+  APB (PCLK)
                     +------------------------+->| pentaband_logic |<-------->
                     |                        |  |   (REFCLK)      |
                     |   +-----+ UP +----+    |  +-----------------+
                     +-->| pfd |--->| cp |--+ |   band, icp, preset, pfd_en,
                         |     | DN |    |  | |   div_rst, clk_en; slip, LOCK
                     +-->|     |--->|    |  v |
                     |   +-----+    +----+ +-----+ vctrl +------+    +--------+
                     |                     | lpf |------>| ring |-+->| clkout |--> CLK
                     |                     +-----+       +------+ |  +--------+
                     |          FB        +------+                |
                     +--------------------| div8 |<---------------+
                                          +------+
        pb_bias feeds cp and pwfd, and vmid to lpf; pb_lockdet watches UP and DN

The blocks are listed below with their cells.

============  ==============================================================================
Cell          Content
============  ==============================================================================
pb_bias       Beta multiplier with res_high_po, start-up, power-down, vmid = 0.47·VDD
pb_pwfd       Two opposite-phase full-period RC timers, StrongARM latches, thermometer
              register, hysteresis segment, REFLOST timeout
pb_ring       Four current-starved stages, graded switched MIM units, phase buffers,
              degenerated V-to-I (drawn)
pb_div8       TSPC divide-by-2, then two kit flip-flops
pb_pfd        Two kit reset flip-flops with a short added reset delay, switch drivers
pb_cp         Current-steering pump, 2 µA·(icp + 1), buffered dummy branch, replica loop
pb_lpf        27 kΩ res_high_po, 24 pF and 1.6 pF cap_mim_m3_1, preset switches to vmid
pb_clkout     Ring-clock synchroniser, kit dlclkp gate, spine driver
pb_lockdet    Lock window of kit flip-flops behind a replica of the PFD's delays
logic         Sequencer and band search on REFCLK, APB register block on PCLK
============  ==============================================================================

2. Pins
=======

The IP has the pins below.

==============================================  =========  =====================================
Pin                                             Direction  Use
==============================================  =========  =====================================
VDD, VSS                                        supply     1.8 V ± 5%
REFCLK                                          in         reference, 50 to 100 MHz
CLK                                             out        8 × REFCLK, low while gated
LOCK, REFLOST, VC[3:0]                          out        status
PCLK, PRESETn                                   in         register clock and reset
PSEL, PENABLE, PWRITE, PADDR[4:0], PWDATA[7:0]  in         APB requester side
PRDATA[7:0], PREADY                             out        APB completer side (PREADY tied high)
==============================================  =========  =====================================

3. Registers
============

The register map is 8-bit at word addresses on PCLK, so status can be read while REFCLK is
stopped. Reset values are given in parentheses, and read-only fields ignore writes. The table
sw/pentaband_regs.txt is the one description of the map: sw/regmap.py generates from it the C
header sw/pentaband_regs.h and the addresses and field positions that the register block
(rtl/pentaband_regs.sv) takes, so the two cannot drift apart.

=======  ======  ===============================================================================
Address  Name    Fields
=======  ======  ===============================================================================
0x00     CTRL    EN [0] (0), CLK_EN [1] (1), SEARCH_EN [2] (1), RESTART [3] (write 1 to restart)
0x04     BAND    OVERRIDE [7] (0), BAND [2:0] (0)
0x08     PUMP    OVERRIDE [7] (0), ICP [2:0] (0)
0x0C     STATUS  LOCK [7], REFLOST [6], CAL_FAIL [5], BAND [2:0] (read-only)
0x10     CODE    VC [3:0] (read-only)
0x14     COUNT   last FB count of the band search (read-only)
=======  ======  ===============================================================================

EN powers the bias and the detector's REFLOST timer and releases the sequencer. CLK_EN lets the
gate open once LOCK is asserted. A band override clears the gate first and restarts from the
count of the written band. The TRIM and TRACK registers of the re-centring loop are not built yet
(section 10).

4. Operating conditions
=======================

The IP is specified over the conditions below, and the benches run at the three corners that
pair them.

======================  ==========================================================
Condition               Range
======================  ==========================================================
Supply                  1.71 to 1.89 V
Temperature             −40 to 125 C
Reference               50 to 100 MHz, 40 to 60% duty, 200 ps edges through 50 Ω
Output                  400 to 800 MHz, N = 8, 250 fF clock-spine load
Corners of the benches  tt 1.8 V 27 C; ss 1.71 V 125 C, R and C high;
                        ff 1.89 V −40 C, R and C low
======================  ==========================================================

5. Characteristics
==================

Every row of the specification and the IP's own rows are given below with the figure at each
corner. The ring's figures come from its extracted layout (Magic, capacitance only), every other
block is its schematic with the extracted ring beside it, and model figures come from the
behavioural loop fitted at the corner to block runs of the same bench. Unless a row says
otherwise, every figure was made by the `signoff run` of the clean-clone CI run of commit 854e0b0.

5.1 Frequency and preset
------------------------

The ring and detector benches give the rows below.

=======================  =============================  ==========  ======  ======  ======
Row                      Figure                         Limit       tt      ss      ff
=======================  =============================  ==========  ======  ======  ======
range_low                ring.fmin_mhz                  ≤ 400 MHz   234     179.6   317.2
range_high               ring.fmax_mhz                  ≥ 800 MHz   1088    867.6   1363
band_overlap             ring.overlap_min_pct           ≥ 5 %       22.55   20.13   23.6
drawn_range_high         ring_alone.fmax_mhz            ≥ 800 MHz   1092    870.8   1366
preset                   detector.band_error_max        ≤ 2 bands   1       1       1
preset_mismatch          same, 5 samples at tt          ≤ 2 bands   1
reflost_detect           detector.reflost_periods       ≤ 4         1.93    2.64    1.46
reflost_false            detector.false_reflost         0           0       0       0
plate_excursion (own)    ring.plate_excursion_v         ≤ 0.2 V     1.037   0.8693  1.141
divider_at_top (own)     ring.divider_miscount          0           0       0       0
=======================  =============================  ==========  ======  ======  ======

5.2 Loop
--------

The loopgain bench runs the linear loop over every band with its pump code, and the pfdcp bench
measures the PFD and pump on transistors over the control window.

===========================  ===============================  ==========  ==============  ======  ======
Row                          Figure                           Limit       tt              ss      ff
===========================  ===============================  ==========  ==============  ======  ======
bandwidth_low                loopgain.bandwidth_min_mhz       ≥ 0.3 MHz   0.9214          0.6969  0.9932
bandwidth_high               loopgain.bandwidth_max_mhz       ≤ 3 MHz     2.274           2.272   2.373
phase_margin                 loopgain.phase_margin_min_deg    ≥ 50°       55.58           53.54   54.11
static_phase_error           pfdcp.static_phase_error_ps      ≤ 100 ps    27.7            57.12   19.81
static_phase_error_mismatch  same, 9 of 10 samples at tt      ≤ 100 ps    22.53 to 100.8
reference_spur               pfdcp.spur_dbc                   ≤ −35 dBc   −86.31          −88.89  −89.43
lock_window_late (own)       pfdcp.window_late_ns             0.5–1.5 ns  0.9193          1.244   0.6964
lock_window_early (own)      pfdcp.window_early_ns            0.5–1.5 ns  0.8914          1.256   0.7067
===========================  ===============================  ==========  ==============  ======  ======

5.3 Lock, relock and jitter
---------------------------

The model bench runs the behavioural loop with the logic from EN to LOCK and through a 2 µs
reference stop at 50 and 100 MHz, and the noise budget at a 100 MHz reference. Lock time is
counted from EN, so it is also the IP's start-up time.

======================  ========================  ==========  ======  ======  ======
Row                     Figure                    Limit       tt      ss      ff
======================  ========================  ==========  ======  ======  ======
lock_time               model.lock_us             ≤ 20 µs     5.695   6.535   4.475
relock_time             model.relock_us           ≤ 10 µs     3.276   7.369   2.856
jitter                  model.jitter_ps           ≤ 10 ps     7.849   9.029   7.632
jitter_stretch          model.jitter_ps           ≤ 7 ps      7.849   9.029   7.632
model_step (own)        model.step_error_pct      ≤ 20 %      2.667   2.694   3.03
======================  ========================  ==========  ======  ======  ======

5.4 Closed loop on transistors
------------------------------

In the loop bench's settling run the ring and the divider's first stages are the behavioural
oscillator fitted to the extracted ring at the corner, pb_pwfd and pb_clkout stand in by their
loads, and every other block is on transistors, pb_lockdet included. The logic drives it through
d_cosim from reset, with the band that the search picks written over the register port. It
starts 50 mV off the lock voltage with 1 ns of phase error. The ten-cycle run has every block on
transistors, the extracted ring included, and starts in lock. The clkout run drives pb_clkout on
transistors from the settling run's recorded oscillator, clk_en and REFLOST, and the model run
is the behavioural loop from the settling run's start.

======================  ======================  ===================  ==========  ======  ======  ======
Row                     Figure                  Run                  Limit       tt      ss      ff
======================  ======================  ===================  ==========  ======  ======  ======
lock_typical, corners   loop.locked             settling, ten-cycle  1           1       1       1
model_agreement         loop.model_error_pct    settling, model      ≤ 20 %      8.477   170.4   52.18
gated_until_lock        loop.early_pulses       clkout               0           0       0       0
power                   loop.power_mw           ten-cycle, flow      ≤ 14 mW     9.56    8.408   11.07
======================  ======================  ===================  ==========  ======  ======  ======

loop.locked is 1 where both runs pass: the settling run settles, with FB within 100 ps of
REFCLK, FB's period within 0.1% and LOCK high at each of its last 20 reference cycles, and the
ten-cycle run counts at least ten FB edges with eight ring edges in each FB cycle, the filter's
charge moving with the mean phase error and REFLOST low. No run of the bench starts the whole
transistor loop away from lock. LOCK rose 1.57, 1.98 and 1.47 µs after the PFD enable at tt, ss
and ff in the settling run. model_agreement misses at ss and ff because pb_cp's replica and
dummy nodes are not settled when the logic closes the loop 0.6 µs after EN (section 10).
power_mw holds pb_core in the ten-cycle run and the logic from the flow (section 6), and the
power row is judged at tt.

5.5 Output
----------

The clkout bench drives pb_clkout from the ring at 800 MHz and at the top of band 4, and closes
the gate by clk_en and REFLOST at every phase.

======================  ========================  ==========  ==============  ======  ======
Row                     Figure                    Limit       tt              ss      ff
======================  ========================  ==========  ==============  ======  ======
runt_pulses             clkout.runts              0           0               0       0
runt_pulses_mismatch    same, 10 samples at tt    0           0
gated_low (own)         clkout.gated_faults       0           0               0       0
duty_cycle (stretch)    clkout.duty_pct           48 to 52 %  49.69           50.07   48.58
duty_cycle, mismatch    same, 10 samples at tt    48 to 52 %  48.28 to 51.31
======================  ========================  ==========  ==============  ======  ======

The same bench gives CLK's 10-90% edges at the 250 fF spine load on the ring at 800 MHz, from a
run whose time step is at most 25 ps. The rise is the slower edge at every corner.

======================  ========================  ======  ======  ======
Figure                  Unit                      tt      ss      ff
======================  ========================  ======  ======  ======
clkout.clk_rise_ps      ps, 10 to 90%             232.4   269.9   195.3
clkout.clk_fall_ps      ps, 90 to 10%             152.3   202.1   108.7
======================  ========================  ======  ======  ======

5.6 Logic
---------

The logic bench runs the logic in Icarus around a SystemVerilog model of the analog blocks, and
the flow bench times the routed logic. The flow (flow/flow.sh) takes pentaband_logic through the
stock OpenROAD flow on sky130hd, repairing timing at the kit's slow (ss 1.60 V 100 C) and fast
(ff 1.95 V −40 C) libraries. REFCLK is timed at 100 MHz, PCLK at 50 MHz and the FB count at
200 MHz, with a 5% derate on early and late cell and net delays. The first stage of every
synchroniser and Gray crossing is bounded by the faster clock's period and is not checked for
hold, and the reset synchronisers' clears and REFLOST's asynchronous paths are false paths. The
routed design is timed in OpenSTA one corner at a time with its own extraction (max RC at slow,
min RC at fast). The flow's figures are the same in its bench's run of 3f69a90 and in the CI run.

======================  ==========================  ==========  =======
Row                     Figure                      Limit       Value
======================  ==========================  ==========  =======
logic_bench             logic.failures              0           0
logic_cases             logic.cases                 ≥ 7         31
logic_reset             logic.reset_unknowns        0           0
bringup                 bringup.failures            0           0
flow_violations         flow.route_drc              0           0
flow_setup_slow         flow.setup_slack_slow_ns    ≥ 0         0.595
flow_hold_slow          flow.hold_slack_slow_ns     ≥ 0         0.498
flow_setup_fast         flow.setup_slack_fast_ns    ≥ 0         2.122
flow_hold_fast          flow.hold_slack_fast_ns     ≥ 0         0.115
flow_derate             flow.derate_pct             ≥ 5 %       5
======================  ==========================  ==========  =======

6. Power
========

The whole IP draws pb_core's power from the loop bench's ten-cycle run, locked at 800 MHz, plus
the logic's power from the flow at the typical library. The table splits pb_core by block from
one extra run of the loop bench's ten-cycle deck at tt with a zero-volt source in each block's
supply (mean over the last 50 ns, schematic with the extracted ring, run outside CI on 9697863),
whose total of 6.37 mW lies 2% under the bench's own 6.50 mW. The logic's power assumes REFCLK
and FB at 100 MHz, PCLK at 50 MHz and every data input toggling once in ten clock cycles; with
the data inputs idle it is 1.62 mW, nearly all in the clocking of its 235 flip-flops.

==========================  ============  ==============================================
Block                       Power, mW     Source
==========================  ============  ==============================================
pb_ring                     4.63          block split, tt
pb_clkout, 250 fF spine     1.17          block split, tt
pb_bias                     0.26          block split, tt
pb_pwfd                     0.13          block split, tt
pb_cp                       0.07          block split, tt
pb_div8                     0.06          block split, tt
REFCLK receiver, spares     0.05          block split, tt
pb_pfd, pb_lockdet, pb_lpf  0.01          block split, tt
pb_core                     6.50          loop.core_power_mw, CI run of 854e0b0
logic                       3.06          loop.logic_power_mw from the flow, same run
IP                          9.56          loop.power_mw, against the specification's 14 mW
==========================  ============  ==============================================

The power-down supply current is not given. With EN low, REFCLK stopped and every control low,
pb_core has more than one operating point: at ff the supply drew 183.7 µA at VDD and 238.3 µA at
99% of VDD, because pb_pwfd's sampling latches sat at their metastable point in the second, and
ring stage 0 was half parked in both (loop bench at ff on 5fdce38 and scratch operating points on
its corner files, schematic with the extracted ring). In one operating point at tt a scratch split
gave pb_ring 109 µA and pb_pwfd 49 µA. This is an open item (section 10).

7. Area
=======

The drawn ring's area comes from its layout and the logic's from the flow. Every other cell is an
estimate from its schematic's devices (make area): transistor gate and diffusion area times 4,
MIM plate area times 1.3, resistor body area times 2 and standard cells times 1.2. The drawn ring
came out at 2.2 times its own estimate, so the estimates are floors. The flow's figures come from
the flow bench of the CI run of 854e0b0.

================  ===========  ===========================================================
Block             Area, µm²    Source
================  ===========  ===========================================================
pb_ring core      16,304       drawn (pb_ring.area_um2 of signoff/pb_ring.toml)
pb_lpf            16,900       estimate, 25.6 pF of MIM
pb_cp             10,284       estimate, 5 pF of MIM in its replica and dummy nodes
pb_pwfd           2,511        estimate
pb_bias           1,225        estimate
pb_clkout         301          estimate
pb_lockdet        246          estimate
pb_pfd            180          estimate
pb_div8           98           estimate
logic             13,674       flow: cell area with taps, in a 32,619 µm² core at 42%
================  ===========  ===========================================================

The blocks total about 61,700 µm² of cells before the top level's wiring and spacing, with the
logic's core at 32,619 µm² in place of its cell area about 80,700 µm².

8. Start-up and relock
======================

After EN the logic runs the steps below on REFCLK. LOCK asserts after 64 consecutive cycles
without a slip from pb_lockdet, and only then does CLK_EN open the gate. If LOCK has not risen
1200 cycles after the loop closes, CAL_FAIL is set and CLK stays gated.

====  ===============================================================  ==================
Step  Action                                                           Cycles at 50 MHz
====  ===============================================================  ==================
1     Bias on                                                          32
2     Detector on, VC settles                                          16
3     Preset band = 4 − ones(VC), pump code from the band, vctrl to    8
      vmid, ring on
4     Count FB over 32 cycles, step the band until the target is       ≤ 4 × 40
      bracketed, keep the nearer band
5     Release the preset, align the divider, enable PFD and pump       4
6     Pull-in and settle                                               ≤ 300
7     LOCK after 64 cycles without a slip, gate opens                  64
====  ===============================================================  ==================

When REFLOST rises, the PFD is held in reset, LOCK and the gate clear at once, the codes are held
and the preset switch holds vctrl at vmid. When the reference returns, a loss before step 5
restarts at step 2, and a later one repeats steps 5 to 7 from vmid.

The C bring-up in sw/ is C99 with no dynamic memory and no operating system. It reaches the
register block through three functions that each platform provides: pentaband_read8 and
pentaband_write8 at the header's word addresses, and pentaband_idle, which lets a number of PCLK
cycles pass. Every wait is a poll of STATUS limited by a count of PCLK cycles in struct
pentaband_limits, and each function returns error bits for a lock time-out, CAL_FAIL, REFLOST, a
gate that did not close, a wrong band and a loss that was not seen. The calls are listed below.

=======================  ======================================================================
Call                     Sequence
=======================  ======================================================================
pentaband_enable         write CTRL with EN, CLK_EN and SEARCH_EN, poll STATUS until LOCK or
                         CAL_FAIL, then read CODE (VC) and COUNT (the search's last FB count)
pentaband_set_band       clear CTRL.CLK_EN and read it back, write BAND with OVERRIDE, wait for
                         STATUS.BAND and LOCK, set CLK_EN again
pentaband_await_loss     wait for STATUS.REFLOST, then for LOCK once REFCLK has returned
=======================  ======================================================================

The bringup bench links this C into a Verilator register master that drives the APB port, and
ngspice runs the master and the logic through d_cosim around the behavioural loop fitted at tt.
The table gives its run of cdbb139 (model at tt). PCLK is 25 MHz there, so a poll takes 0.44 µs.

=========  ====  ==================  =====  =======================  =============================
REFCLK     VC    Band, LOCK from EN  COUNT  Band override            2 µs REFCLK stop
=========  ====  ==================  =====  =======================  =============================
50 MHz     0111  1, 5.84 µs          27     band 1 written           REFLOST read, then LOCK again
100 MHz    0001  3, 3.64 µs          38     band 4, LOCK in 5.96 µs  REFLOST read, then LOCK again
=========  ====  ==================  =====  =======================  =============================

At 50 MHz only band 1 reaches 400 MHz at tt, so that case writes the band it already holds and
checks the closed gate and the override, and the relock in a new band is checked at 100 MHz.

9. Plots
========

The model bench's runs of the CI run of 854e0b0 drew the plots below (model fitted to the extracted
ring and the other blocks' schematics): the ring's tuning per band, the lock transient from EN
through a reference stop, the phase noise by source at ss, and the drawn ring.

.. image:: model_tuning.png
.. image:: model_lock.png
.. image:: phase_noise_ss.png
.. image:: pb_ring_layout.png

10. Open items
==============

Every figure that is not met, and every part not built, stands in signoff/pending with its
reason. The open items are listed below.

- A removed band unit's plate rises 0.87 to 1.14 V above VDD, because its keeper holds it at VDD
  while its MIM couples the node's swing.
- One mismatch sample of ten reads 100.8 ps of static phase error, and in the CI runs of 854e0b0
  and 64867e3 one sample stopped on a ring point, so signoff took no figure from it.
- The model agrees with the settling run at tt but not at ss and ff, because pb_cp is not
  settled when the loop closes 0.6 µs after EN.
- The power-down current is not given, because the disabled ring and detector have no single
  state: ring stage 0 is half parked and pb_pwfd's latches can sit at their metastable point, and
  either draws current from the supply.
- The benches and the faults' reruns take 299.0 CPU-minutes against 200, and CI 63 minutes on 8
  cores against 30 (CI run of 64867e3).
- The re-centring trim with pb_vmon, the pump current held over temperature and the crossing
  corners are not built yet, so a band searched at one temperature end does not yet hold lock at
  the other.
