.. ----------------------------------------------------------------------
.. design_review.rst   Faults found in the Pentaband plan
.. ----------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

The plan was read by reviewers who had only the specification and the
plan, and who worked concrete cases through it. The table below gives
each fault they could show, the fix carried by the design, and the run
that covers it. A run marked *planned* belongs to a part that is not
built yet and has not been run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - At ss with a 100 MHz reference band 4 counts 29 of 32 at vmid and
       the search steps past it into a calibration failure. The mirror
       case is ff at 50 MHz in band 0.
     - The search keeps an end band and closes the loop. CAL_FAIL comes
       only from the lock time-out or from vctrl pinned at a window edge
       in an end band. A tie keeps the lower band.
     - ``tests/test_search.py`` (end band kept, tie keeps the lower band)
       and ``tests/test_logic.py`` (the SystemVerilog search gives the
       Python search's band on 409 count tables) pass. Logic bench cases
       end_band_top_slow, end_band_bottom_fast, reference_40 and
       reference_120 lock (CI). The vctrl-pinned CAL_FAIL was dropped
       (R13).
   * - R2
     - high
     - The PDK moves R·C by 1.33 to 1.40 at ss and 0.73 to 0.76 at ff, so
       the detector's set times move that much while a ring without
       tracking does not.
     - pb_ring takes its current through a res_high_po degenerated V-to-I
       and carries a fixed load in every band (its drawn nodes' wiring),
       so its band centres follow the detector's R·C.
     - ring bench on the extracted ring at tt, ss and ff (CI run of
       a509c51): fmin 234.0, 179.6 and 317.2 MHz, fmax 1088, 867.6 and
       1363 MHz (met). detector bench at tt, ss and ff: band error 1 at
       each (met). make crossings on the extracted ring with the passives
       against the transistors: the ring bench meets its rows, the
       detector bench stops without bracketing its thresholds (listed).
   * - R3
     - high
     - Equal MIM units give unequal band steps and 2.7% overlap over the
       ss window.
     - Graded MIM units (about 0.23, 0.29, 0.35 and 0.44 of the band-4
       node) and at least 1.40 tuning per band over the ss window.
     - ring bench band_overlap at tt, ss and ff (CI): 22.3, 21.0 and
       23.0% (met).
   * - R4
     - high
     - clk_en and pfd_en are REFCLK flops, so on a reference loss CLK runs
       on with LOCK low, and a reference absent at enable never raises
       REFLOST.
     - REFLOST resets pb_pfd and the synchroniser of pb_clkout directly.
       EN powers the REFLOST timer directly, so it runs whatever REFCLK
       does.
     - clkout bench at 800 MHz, closes by REFLOST and clk_en swept in
       phase and the critical offset found by bisection: no runt at tt,
       ss and ff or in ten samples at tt (CI). detector bench, REFCLK stopped high and low:
       REFLOST after 1.93, 2.64 and 1.46 periods (CI). Logic bench loss cases in
       every state ending on either REFCLK level pass (CI). The
       transistor loop with REFCLK stopped and restarted has not been
       run.
   * - R5
     - high
     - Loading band = VC put the preset four bands off at both ends.
     - VC counts the steps whose set time is shorter than the measured
       period, and band = 4 − ones(VC). HYST lengthens the failing step.
     - ``tests/test_search.py`` (preset direction) passes. detector bench
       from 50 to 100 MHz: VC at 100 MHz is 0001, 0000 and 0011 at tt, ss
       and ff, band error 1 at each.
   * - R6
     - high
     - Requiring both halves to pass lets a 60% duty reference read 0.87
       band low.
     - Two opposite-phase timers, each restarted on its own REFCLK edge,
       each compare a full period with twice the set time.
     - detector bench at 40, 50 and 60% duty: at tt each frequency gave
       the same code at all three duties. The five mismatch samples run
       in CI.
   * - R7
     - medium
     - At 2 MHz crossover with a 50 MHz reference the sampling delay leaves
       43° of margin and the bandwidth reaches 3.5 MHz.
     - Crossover held to 0.6 to 1.5 MHz by a pump code per band, the
       margin budget includes the sampling delay.
     - Model bench over every band with its pump code at tt, ss and ff
       (CI): bandwidth 0.917 to 2.683 MHz, least margin 52.6° with the
       sampling delay.
   * - R8
     - medium
     - The kit flip-flop's reset path at ss with 200 ps of added delay and
       10% pump mismatch gives 100 ps of static phase error.
     - About 50 ps of added reset delay and pump matching within 5% over
       the control window at every corner.
     - pfdcp bench (CI): 18.95, 46.98 and 15.89 ps at tt, ss and ff, within the 50 ps budget. Over the
       ten mismatch samples at tt, each one circuit swept over the window: 18.2 to 97.7 ps (met). The UP and
       DN charge over the pulses differs by 3.0, 2.6 and 3.4% at tt, ss and ff.
       The breakdown of the first cut's 67 ps is in the design notes.
   * - R9
     - medium
     - A ring at −95 dBc/Hz at 1 MHz gives 8 ps of integrated jitter.
     - The ring must reach −100 dBc/Hz at 1 MHz, flicker included, at ss.
     - Model bench jitter (CI): 8.34, 9.88 and 8.32 ps at tt, ss and ff
       (met), the ring's share 7.96, 9.42 and 8.00 ps.
   * - R10
     - medium
     - 6 µs of the transistor loop needs 0.5 to 0.8 million steps.
     - The transistor run lasts 4 µs, and steps per ring period are
       measured first.
     - ring bench of the first CI run: 49.8, 51.9 and 47.3 steps per
       ring period on a 50 ns run at tt, ss and ff (that run is no
       longer part of the bench). The whole pb_core took 508 s for
       200 ns at tt, so the loop bench uses the specification's two
       runs, and each prints its CPU. The settling run stops once it has
       settled, at most 600 cycles (finding L7).

2. Cases of the second review
=============================

A second reading of the plan and the specification, with nothing
simulated, gave the six cases below. Each was checked against the
design as it stands. The table gives the case, whether it held for the
plan, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 55

   * - No.
     - Case
     - Held
     - Fix, or why it stays open
   * - 1
     - A band kept at −40 C and 1.71 V, with vctrl near the bottom of the
       window, loses lock after the chip heats to 125 C, because no
       drift is budgeted and nothing searches again.
     - yes
     - Open. make crossings searches the band on the model bench's
       tuning curves at one temperature end and holds it at the other,
       at the same process and 1.71 V. Searched at ss 125 C and held at
       ss −40 C, band 1 at 51 MHz misses by 47.6% of its span, and
       searched at ff 125 C and held at ff −40 C, band 0 at 59 MHz misses
       by 25.2% (extracted ring, listed).
   * - 2
     - Clearing EN stops the ring while the CLK gate is open, so CLK can
       end in a runt or stop high, and the gate's synchroniser keeps its
       state with no clock.
     - yes
     - Fixed in pb_clkout: while en is low or REFLOST is high the
       synchroniser's first flop is reset at once and the second passes
       the close on the next clkp rise, so the gate falls while the
       dlclkp latch is opaque. The second flop's own reset follows 5 to
       11 ns later, which closes the gate at power-up and on a stopped
       ring, and a pfet holds CLK low while the gate is closed. The ring holds
       ph0 low when stopped. The clkout bench now stops and restarts the
       ring with clk_en cleared first (runts = 0 at tt). The order (clk_en
       at least two ring periods before the ring's en) is kept by the
       logic, whose bench checks that CLK makes no edge while clk_en is
       low (CI).
   * - 3
     - After a one-second reference loss the held vctrl leaks to a rail
       and relock overruns the 600-cycle time-out.
     - yes
     - Fixed. The logic holds the preset, and so vctrl and C1 at vmid,
       while REFLOST is high, and the time-out is 1200 cycles. Logic
       bench case loss_long (40 µs stop with a 0.2 µA leak) ends with
       vctrl within 10 mV of vmid and relocks in under 10 µs (CI).
   * - 4
     - If REFCLK stops high, the sequencer samples REFLOST low on the
       first rising edge after the return and never repeats steps 5
       to 7.
     - yes
     - Fixed. REFLOST sets a loss flag asynchronously, cleared by the
       sequencer only once the restart has begun. Logic bench loss cases
       ending on a high REFCLK level pass, and a copy with the flag
       sampled on REFCLK failed six of them (scratch copy).
   * - 5
     - No block reports the phase error that LOCK depends on, so a
       frequency count would assert LOCK at a steady 3 ns error.
     - yes
     - pb_lockdet reports slip for an error beyond its window either
       way (pfdcp bench, R11), and the logic bench case phase_error_3ns
       keeps LOCK low (CI). The loop bench's settling run takes LOCK
       from the logic through d_cosim, with a 1 ns window on the PFD's
       inputs in pb_lockdet's place, and locked needs LOCK over its last
       20 cycles (CI).
   * - 6
     - The four-stage pseudo-differential ring can stay in the state
       with both nodes of each stage equal, and no run starts it without
       initial conditions.
     - yes
     - Fixed in pb_ring: while en is low every stage is parked with p low
       and n high, and the latch is half of the main inverter. With the
       common-mode state forced by ``.ic`` the ring left it at tt, ss and
       ff; with a quarter-size latch it stayed (scratch sweeps). The ring
       bench starts every band through en with no initial condition at
       every corner (row ring_startup).

3. Findings of the review of the first loop
===========================================

The first closed loop was read again with its netlists, benches and CI
results. The table gives each finding in the project's terms and what
covers it now. Figures marked CI come from the clean-clone CI run
recorded in the README, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - The settling run at tt ended 107.6 ps late, with 67 ps of static
       error in the pfdcp bench and 189 ps in one mismatch sample.
     - The pump switch pairs are driven from cross-coupled NOR and NAND
       gates so that the switch turning on always leads, a weak
       pull-down trims the UP start, the code switches are narrowed and
       the dummy buffer's current doubled. The settling run's FB passes
       through pb_div8's own last flip-flop.
     - pfdcp bench (CI): 18.95, 46.98 and 15.89 ps at tt, ss and ff. Ten mismatch samples at tt:
       18.2 to 97.7 ps (met). Settling run against the pfdcp figure
       at the lock voltage: 6.1, 7.5 and 7.8 ps at tt, ss and ff (15 ps allowed, met).
   * - L2
     - high
     - CLK made an edge while gated in one clkout mismatch sample.
     - The gate's reset side was a dlclkp whose latch held an arbitrary
       power-up state with the ring parked. It is now a kit and2_1, which
       has no state.
     - clkout bench at 800 MHz and at the top of band 4 (CI): runts and
       gated_faults 0 at tt, ss and ff and in each of the ten samples at
       tt (rows runt_pulses_mismatch, gated_low, gated_low_mismatch),
       with the close's critical offset found by bisection.
   * - L3
     - high
     - CI took 68 minutes on 8 cores.
     - Every bench prints its CPU and ``make test`` prints a table of it.
       The ring bench runs one ring a deck until settled, the pfdcp
       bench takes the band from the ring's tabulated curve and a sample
       runs the static deck alone, the detector bench climbs through the
       thresholds, and the loop bench runs single ring points and a
       shorter start run.
     - The CPU table of the CI run of 854e0b0, with the flow and the
       bring-up: 339.0 CPU-minutes for the benches and 17.6 for the
       faults' reruns against 200, and CI took 73.2 minutes on 8 cores
       against 30 (listed as cpu_budget). The flow bench prints the
       flow's CPU from its logs (8.9 minutes) and the bringup bench its
       own (5.4 minutes against 3).
   * - L4
     - medium
     - pb_pwfd and pb_clkout are left out of the settling run.
     - pb_pwfd has a measure input, and with it low the timers, latches
       and register stand still while REFLOST runs. It still costs as
       much CPU per time point, so both blocks stay out of the settling
       run, and pb_lockdet is replaced there by a window on the PFD's
       inputs that gives the logic its slip.
     - Detector bench with the measure input (CI). A scratch settling run
       with pb_pwfd took 202 s for its first microsecond against 90 s
       without. Listed.
   * - L5
     - medium
     - An extracted ring can lose more than the 10% that the schematic
       has over 800 MHz at ss.
     - The ring is drawn (layout/pb_ring.py) with short node lines over
       their units and the switches under them. The first drawing lost
       32% at ss and the last of six layout changes 20%, so the fixed
       MIM share of every node was removed, its place taken by the
       nodes' wiring.
     - ring_alone on the extracted ring gives 1095, 874.7 and 1362 MHz
       at tt, ss and ff before the V-to-I change and 1092, 870.8 and
       1366 MHz after it (``signoff run signoff/pb_ring.toml`` in the CI
       run of a509c51, SIGNOFF PASS), and the ring bench's range_high on
       the extracted ring is 1088, 867.6 and 1363 MHz (same run).
   * - L6
     - medium
     - The ring's signal devices are at L = 0.15 µm, so its flicker noise
       is above plan.
     - The noise budget shows the ring's share by device. The L = 0.15 µm
       signal devices gave 4.5 ps at ss and the V-to-I and bias devices,
       which set every starving current together, nearly all of the
       60 ps. Those devices were enlarged, degenerated and filtered,
       and the signal devices kept at 0.15 µm.
     - Model bench jitter (CI): 8.34, 9.88 and 8.32 ps at tt, ss and ff against 10 ps
       (met), with the phase noise by source plotted.
   * - L7
     - high
     - The settling run stopped at a fixed 4 µs while still drifting.
     - The run stops once the mean error of the last 20 cycles is within
       5 ps of the 20 before, held over 20 cycles, at most 600 cycles,
       and locked is judged there.
     - Loop bench (CI): settled at 3.41, 4.37 and 2.64 µs at tt, ss and ff, the last two 20-cycle means 11.6 and 10.0, 13.0 and 9.5, 16.7 and 14.4 ps, LOCK from the logic over the last 20 cycles, locked = 1 at each.
   * - L8
     - medium
     - The first pump codes put ff band 2 over 3 MHz of bandwidth.
     - Pump codes of 10, 10, 6, 6 and 4 µA for bands 0 to 4, chosen over
       both ends and the middle of every band's lock span at the three
       corners.
     - Model bench on the extracted ring (CI run of a509c51): bandwidth
       0.697 to 2.373 MHz and least margin 53.5° over every band at tt,
       ss and ff. At ss the 400 MHz lock point lies at the top of band 1
       (1.23 V, Kv 68.9 MHz/V), where crossover falls to 0.451 MHz, under
       the architecture's 0.6 MHz (listed).

4. Findings of the review of the changes
========================================

The changes made after the first loop's review were read with only the
specification, the plan and the README's results. The table gives each
fault shown and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R11
     - high
     - A sampler clocked 1 ns after REF lands inside UP's own pulse at
       ss, so slip is high in lock and LOCK never rises.
     - pb_lockdet passes each sampler's clock through a replica of the
       PFD's clock-to-Q and reset path and then three kit delay cells.
     - pfdcp bench (CI), errors just inside and outside the window, both
       signs: window edges late and early of 0.919 and 0.891 ns at tt, 1.244 and 1.256 ns at ss and 0.696 and 0.707 ns at ff, no wrong slip. The transistor loop's
       settling run takes LOCK from the logic with a window on the PFD's inputs in pb_lockdet's place (CI).
   * - R12
     - high
     - Relock from vmid at 100 MHz at ss in band 4 overruns a 600-cycle
       time-out.
     - Time-out of 1200 reference cycles.
     - Model bench at ss, 100 MHz, band 4 with the lock point 5% below
       the window top (CI): relock 7.82 µs. Logic bench case
       calibration_failure checks the time-out's cycle count.
   * - R13
     - high
     - References of 40 and 120 MHz lock, so the planned calibration
       failure cannot fail.
     - CAL_FAIL comes only from the lock time-out.
     - Logic bench cases calibration_failure (ring 40% slow at 100 MHz:
       CAL_FAIL, no LOCK, no CLK edge), reference_40 and reference_120
       (lock), all passing in the CI run.
   * - R14
     - medium
     - The CPU budget had no margin and the model fault reruns the model
       at every corner.
     - Budget of 240 CPU-minutes with each bench's share, the settling
       run stops once settled, a pfdcp sample measures the static error
       only.
     - The CPU table of the CI run (see L3).
   * - R15
     - medium
     - pb_pwfd and pb_clkout on transistors in the settling run would
       cost as much as the whole transistor loop.
     - pb_pwfd stands still with measure low, and the settling run's CPU
       is printed.
     - Loop bench CPU (CI): settling run 625, 692 and 518 s, whole bench 1162, 1185 and 1235 s at tt, ss and ff against 900 s (listed). pb_pwfd still costs as much per
       time point standing still, so the omission stays listed.

5. Findings of the review of the drawn ring and the corners
===========================================================

The landings of the logic, the model, the corners and the drawn ring
were read with their netlists, benches and waveforms, and CI was run
again on a clean clone on a fresh machine. The table gives each fault
shown and the run that covers it now. Figures name their run; the
whole CI run of the same commits is given in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - On a machine without matplotlib two noise tests fail, and in a
       fresh virtual environment ``make sim`` stops on numpy.
     - requirements.txt and ``make requirements``, on which ``make
       sim``, ``make test`` and .ci/run depend.
     - ``make sim`` on a clean clone in a fresh virtual environment with
       an empty HOME built everything and ran the loop bench at tt to
       its figures (e47d598). The clean-clone .ci/run in a fresh virtual
       environment given in the README.
   * - V2
     - high
     - Band, pump code, preset, PFD enable, divider reset and clk_en of
       the settling run came from the bench, so a slip of the sequencer
       in step 5 or 6 would still give locked = 1.
     - The logic drives every input of pb_core from reset through its
       d_cosim bridges. The bench writes BAND over APB to skip the
       search, and the start (vctrl 50 mV under lock, FB 1 ns early) is
       checked at the logic's own PFD enable.
     - Loop bench at tt, ss and ff (b2d5b05): locked = 1 at every
       corner, LOCK 1.57, 1.98 and 1.47 µs after the PFD enable.
   * - V3
     - high
     - With pb_lockdet on transistors the ff settling run peaked at
       0.33 µs against 0.24 µs in the model, and the stand-in's reason
       named only CPU.
     - pb_lockdet is on transistors in the settling run. It moves FB at
       the PFD by about 7 ps and the response by under 2%, and costs CPU
       by its device count. The ff and ss misses come from pb_cp, whose
       dummy buffer and replica loop are not settled when the logic
       closes the loop 0.6 µs after EN.
     - Loop bench (b2d5b05): model_error_pct 12.02% at tt, 52.19% at
       ff and 170.4% at ss (a two-cycle slip). Listed, with the pump's
       start-up, until a faster start-up or a longer bias step is
       chosen.
   * - V4
     - high
     - The model took the detector's code from the plan's thresholds,
       and the REFLOST delay and the PFD's overlap from constants.
     - The model bench measures VC at 50 and 100 MHz and the REFLOST
       delay on pb_pwfd, and the divider's and PFD's delays and the
       overlap on pb_div8 and pb_pfd, at the corner.
     - Model bench (5a7f401): VC 0111 and 0001 at tt, 0011 and 0000 at
       ss, 1111 and 0011 at ff; REFLOST 19.2 to 26.0 ns; overlap 284,
       397 and 217 ps at tt, ss and ff.
   * - V5
     - medium
     - The noise budget was shaped with 2 µA × (code + 1).
     - The budget takes the pump current measured at the lock point and
       the measured loop delay.
     - Model bench (5a7f401): 6.01, 4.13 and 6.09 µA, jitter 7.85, 9.03
       and 7.63 ps at tt, ss and ff.
   * - V6
     - medium
     - The pfdcp bench used the first cut's pump codes, a band from a
       rough table, and left pb_lockdet off the PFD in its static and
       spur stages.
     - One pump table, search.PUMP_CODE, checked against pump_code()
       of pentaband_pkg compiled by Icarus. The band comes from the
       search on simulated counts, and pb_lockdet sits on the PFD's
       nets in every stage.
     - pfdcp bench at tt, ss and ff (b043f05): bands 3, 4 and 2 with
       codes 2, 1 and 2 at the loop bench's lock points; static error
       27.7, 57.1 and 19.8 ps; 22.5 to 100.8 ps over ten samples at tt,
       over the 100 ps in sample 3 (listed). tests/test_search.py fails
       on a missing, a changed or a garbled case of the table.
   * - V7
     - medium
     - The clkout bench's closes ran on a replayed ring cycle from ideal
       sources, and REFLOST never closed the gate on the ring.
     - REFLOST closes on the extracted ring at the critical offset that
       the replayed bisection finds, and the replay drives pb_clkout
       through copies of the ring's phase buffers.
     - Clkout bench at tt, ss and ff and two samples at tt (41685ef):
       no runt and no gated fault, narrowest pulse after a close 47.7%
       of the period, the ring's REFLOST edge within 2.6 ps of the
       replay's.
   * - V8
     - high
     - A removed unit's plate, held at VDD, rose 0.54 V above it at ff
       and put 2.43 V across an off switch.
     - Not mended yet. Keepers to each unit's own node held every plate
       inside the rails but sped up the upper bands, and at ss the
       search then kept bands whose window top lies under the target,
       so that ring was set aside.
     - Ring bench row plate_excursion on the extracted ring: 1.037,
       0.869 and 1.141 V at tt, ss and ff (listed). With keepers to the
       node it read 0.103, 0.134 and 0.084 V (36c1a82), and the loopgain
       and model benches at ss stopped on the band placement (CI run of
       45eac6b).
   * - V9
     - medium
     - No bench showed pb_div8 dividing at the ring's top.
     - Ring bench row divider_at_top.
     - Ring bench on the extracted ring: no miscount at 1089, 867.7 and
       1364 MHz at tt, ss and ff.

   * - V10
     - high
     - A band searched at one temperature end loses lock at the other:
       searched at ss 125 C and held at −40 C, band 1 at 51 MHz is 47.6%
       of its span short, and at ff band 0 at 59 MHz is 25.2% short.
     - Re-centring of vctrl while locked: pb_trim, pb_vmon and step 8 of
       the sequence (section 6).
     - *planned*: drift bench at every corner. Today make crossings on
       the extracted ring (fff969f) shows the case (listed as
       review_temperature_drift and trim_tracking).
   * - V11
     - high
     - pb_bias's pump unit follows the mobility, 1.55 to 2.51 µA from
       −40 to 125 C at tt and 1.71 V, so the bandwidth reaches 4.41 MHz
       at ff 125 C 1.71 V and relock takes 11.09 µs at ss −40 C.
     - A Vgs/R branch beside the beta multiplier that cancels its
       temperature coefficient.
     - *planned*: a pump row at both temperature ends and make
       crossings. Today make crossings (fff969f) shows both cases
       (listed as pump_temperature and crossings).
   * - V12
     - medium
     - At ss the 400 MHz lock point lies at the top of band 1, where the
       pump's matching amplifier no longer regulates and crossover falls
       to 0.45 MHz.
     - Re-centring keeps the lock point near vmid after tracking.
     - loopgain bench at ss on the extracted ring: crossover 0.4507 MHz
       at the top of band 1, bandwidth 0.6969 MHz within the
       specification (CI run of 08a4db3, listed as crossover_span). The
       trim is *planned*.

6. Findings of the review of the re-centring plan
=================================================

The re-centring plan (trim, pb_vmon, step 8, the pump's temperature
coefficient, the new benches and budgets) was read with only the
specification, the plan and the findings above. None of its parts is
built yet, so every run below is *planned*, and the findings stand on
signoff/pending as trim_tracking.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - Sixteen units of at most 2.5% give +20% only if every unit is
       exactly 2.5% everywhere, and V10's own case needs 1.196 against
       1.200 to 1.218 available.
     - 24 units, at least ±25% about the middle code in every band and
       corner.
     - *planned*: ring bench trim range row at every corner.
   * - C2
     - high
     - The trim code returns to its middle at a new search, but the
       filter takes 40 to 80 µs while the counts come within 4 µs, so
       the search counts a ring still 18% fast and keeps a wrong band.
     - pb_trim's hold shorts the filter resistor while the PFD is
       disabled and while REFLOST is high.
     - *planned*: vmon bench, the trim settled within a count's start
       after hold; logic bench RESTART with the trim at its end.
   * - C3
     - high
     - The budgets were not rebased: CI past 30 minutes, a drift in the
       behavioural loop of 18 to 57 CPU-minutes a corner, and the drawn
       ring's area beside a 4,000 µm² budget.
     - Budgets rebased in the architecture (section 6 and 8). The drift
       sweep lives in the logic bench, and the ring's area budget is
       its drawn 16,304 µm².
     - make test prints each bench's CPU (CI run, listed as cpu_budget
       while over). The area row is met by the drawn ring.
   * - C4
     - medium
     - Trim steps stack faster than the filter: with TRACK = 0 every
       unit goes in within 2.5 µs and the error reaches 2.5 ns.
     - TRACK never under 4096 cycles, and an override moves one unit per
       interval.
     - *planned*: logic bench cases with TRACK written under its floor
       and a trim override of several units.
   * - C5
     - medium
     - After a long loss the die has cooled, the held band and trim can
       no longer reach the target, and steps 5 to 7 time out for good.
     - On a relock time-out steps 2 to 7 run again with the trim at its
       middle before CAL_FAIL.
     - *planned*: logic bench case of a long loss with the ring drifting
       beyond the held trim.
