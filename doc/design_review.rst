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
       passes. The logic bench cases at 50 and 100 MHz with the ring
       shifted by 20% and at 40 and 120 MHz are *planned*.
   * - R2
     - high
     - The PDK moves R·C by 1.33 to 1.40 at ss and 0.73 to 0.76 at ff, so
       the detector's set times move that much while a ring without
       tracking does not.
     - pb_ring takes its current through a res_high_po degenerated V-to-I
       and carries a fixed MIM share in every band, so its band centres
       follow the detector's R·C.
     - ring bench at tt, ss and ff: fmin 251, 190 and 353 MHz, fmax 1132,
       884 and 1528 MHz (met). detector bench at tt, ss and ff: band
       error 1 at each (met). Crossings with passives against transistors
       are *planned*.
   * - R3
     - high
     - Equal MIM units give unequal band steps and 2.7% overlap over the
       ss window.
     - Graded MIM units (about 0.23, 0.29, 0.35 and 0.44 of the band-4
       node) and at least 1.40 tuning per band over the ss window.
     - ring bench band_overlap at tt, ss and ff: 23.3, 23.0 and 24.4%
       (met).
   * - R4
     - high
     - clk_en and pfd_en are REFCLK flops, so on a reference loss CLK runs
       on with LOCK low, and a reference absent at enable never raises
       REFLOST.
     - REFLOST resets pb_pfd and the synchroniser of pb_clkout directly.
       EN powers the REFLOST timer directly, so it runs whatever REFCLK
       does.
     - clkout bench, four REFLOST pulses in several ring phases: no runt
       at tt, ss and ff. detector bench, REFCLK stopped high and low:
       REFLOST after 2.0, 2.68 and 1.5 periods. The transistor loop with
       REFCLK stopped and restarted and the logic bench cases are
       *planned*.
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
     - Behavioural loop at tt: 0.91 MHz crossover, 61.8° (60.1° with the
       sampling delay). The model bench over every band and corner is
       *planned*.
   * - R8
     - medium
     - The kit flip-flop's reset path at ss with 200 ps of added delay and
       10% pump mismatch gives 100 ps of static phase error.
     - About 50 ps of added reset delay and pump matching within 5% over
       the control window at every corner.
     - pfdcp bench: 29.6, 51.7 and 33.9 ps at tt, ss and ff (met
       against 100 ps, and at ss 1.7 ps over the 50 ps budget). Over the
       ten mismatch samples at tt the figures run from 42.6 to 216.6 ps
       with seven over 100 ps (unmet, listed). The breakdown of the
       first cut's 67 ps is in the design notes. The UP and DN currents
       over the pulses differ by 3.8, 2.9 and 5.3% at tt, ss and ff, so
       the 5% matching is missed at ff (listed). All from the CI run.
   * - R9
     - medium
     - A ring at −95 dBc/Hz at 1 MHz gives 8 ps of integrated jitter.
     - The ring must reach −100 dBc/Hz at 1 MHz, flicker included, at ss.
     - Model bench jitter with the phase noise by source is *planned*.
   * - R10
     - medium
     - 6 µs of the transistor loop needs 0.5 to 0.8 million steps.
     - The transistor run lasts 4 µs, and steps per ring period are
       measured first.
     - ring bench: 49.8, 51.9 and 47.3 steps per ring period on a 50 ns
       run at tt, ss and ff. The whole pb_core took 508 s for 200 ns at
       tt, so the loop bench uses the specification's two runs, and
       each prints its CPU. The settling run stops once it has settled,
       at most 600 cycles (finding L7).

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
     - Open. The ring's tuning per band over the ss window is now 1.66
       to 1.85 (0.40 to 1.26 V, scratch sweep), above the planned 1.40,
       which leaves room for the budget. The case that searches at one
       temperature extreme and holds lock at the other needs the model
       and the logic, and is listed in signoff/pending.
   * - 2
     - Clearing EN stops the ring while the CLK gate is open, so CLK can
       end in a runt or stop high, and the gate's synchroniser keeps its
       state with no clock.
     - yes
     - Fixed in pb_clkout: the synchroniser is held in reset while en is
       low or REFLOST is high, the dlclkp latch keeps that glitch-free,
       and a pfet holds CLK low while the gate is closed. The ring holds
       ph0 low when stopped. The clkout bench now stops and restarts the
       ring with clk_en cleared first (runts = 0 at tt). The order (clk_en
       at least two ring periods before the ring's en) is a rule for the
       logic, which is not built yet.
   * - 3
     - After a one-second reference loss the held vctrl leaks to a rail
       and relock overruns the 600-cycle time-out.
     - yes
     - Open, for the logic: drive vctrl to vmid while REFLOST is high
       (pb_lpf now presets both capacitor nodes, so this takes well under
       a microsecond) and make the time-out at least 10 µs. Listed.
   * - 4
     - If REFCLK stops high, the sequencer samples REFLOST low on the
       first rising edge after the return and never repeats steps 5
       to 7.
     - yes
     - Open, for the logic: REFLOST sets a loss flag asynchronously,
       cleared only after the restart. pb_pwfd raises REFLOST whether
       REFCLK stops high or low (detector bench, 2.0 periods at tt).
       Listed.
   * - 5
     - No block reports the phase error that LOCK depends on, so a
       frequency count would assert LOCK at a steady 3 ns error.
     - yes
     - Open: a transistor lock-window block (phase error within 1 ns in
       either direction) and vctrl edge comparators with ports to the
       logic. Listed, with the rule that LOCK stays low at a steady
       3 ns error.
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
covers it now. Findings on parts not built yet have not been run.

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
     - The PFD's last splitter stages are skewed so that a switch of
       each pump pair is always on, the static deck resolves the gate
       edges, and the settling run's FB passes through pb_div8's own
       last flip-flop.
     - pfdcp bench 29.6, 51.7 and 33.9 ps at tt, ss and ff. Loop bench
       settled 41.2, 25.8 and 31.1 ps late at tt, ss and ff (locked at
       each), within 15 ps of the pfdcp figure at the lock voltage at
       tt and ff but 20.9 ps from it at ss. The mismatch row, the 50 ps
       budget at ss and the agreement at ss are unmet and listed. All
       from the CI run.
   * - L2
     - high
     - CLK made an edge while gated in one clkout mismatch sample.
     - Not yet diagnosed.
     - Listed.
   * - L3
     - high
     - CI took 68 minutes on 8 cores.
     - Every bench prints its CPU and ``make test`` prints a table of
       it. The detector bench runs segments with resets in two runs
       and brackets each threshold (219 s at tt against 942 s). The
       loop bench runs its independent transients side by side.
     - The CPU table of the CI run. The loop, pfdcp and detector benches
       are still over budget (listed).
   * - L4
     - medium
     - pb_pwfd and pb_clkout are left out of the settling run.
     - pb_pwfd's measure input is not built yet.
     - Listed.
   * - L5
     - medium
     - An extracted ring can lose more than the 10% that the schematic
       has over 800 MHz at ss.
     - The ring is not drawn yet.
     - Listed (drawn ring configuration).
   * - L6
     - medium
     - The ring's signal devices are at L = 0.15 µm, so its flicker noise
       is above plan.
     - The noise budget is not built yet.
     - Listed (model).
   * - L7
     - high
     - The settling run stopped at a fixed 4 µs while still drifting.
     - The run stops once the mean error of the last 20 cycles is within
       5 ps of the 20 before, held over 20 cycles, at most 600 cycles,
       and locked is judged there.
     - Loop bench in the CI run: settled at 3.46, 4.08 and 2.81 µs at
       tt, ss and ff, with the last two means within 3.8 ps of each
       other.
   * - L8
     - medium
     - The first pump codes put ff band 2 over 3 MHz of bandwidth.
     - The model bench is not built yet.
     - Listed (model).
