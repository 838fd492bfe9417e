.. ----------------------------------------------------------------------
.. design_notes.rst   Design failures met while building Pentaband
.. ----------------------------------------------------------------------

============
Design notes
============

Each note gives the symptom, its cause, the fix and the run that showed
it. Runs named *scratch* are plain ngspice decks on the schematic with
junction areas and estimated wire loads, outside signoff. Figures are
from the schematic unless a note says otherwise.

1. Order of the first closed loop
=================================

The loop was first closed on behavioural blocks (the OpenVAF ring model,
XSPICE PFD and divider, a behavioural pump) around the transistor
pb_lpf, at tt with a 100 MHz reference. It locked from vctrl 50 mV high
and FB 1 ns late with a peak error of −2732 ps at 0.353 µs and 2%
settling at 2.21 µs, in 67.5 s of CPU (a hand deck of that loop, which
the model bench's step deck benches/decks/model_step.cir has replaced).
Blocks were then moved onto transistors one at a time, the loop being
run again after each swap (scratch decks derived from the same deck).

.. list-table:: Swaps at tt, 4 µs from the same start
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Result
     - CPU
   * - 1
     - pb_lpf
     - locked, peak −2732 ps, settled 2.21 µs
     - 68 s
   * - 2
     - pb_lpf, pb_cp, pb_bias
     - locked, peak −2801 ps, settled 2.05 µs, final +1.9 ps
     - 465 s
   * - 3
     - as 2, with pb_pfd and the REFCLK receiver
     - locked, peak −2696 ps, final +79 ps
     - 1690 s
   * - 4
     - every block (pb_core)
     - see section 2
     -

2. Loop bench
=============

Run time
--------

*Symptom.* The whole pb_core on transistors ran 200 ns in 508 s at tt,
so the 4 µs run of the loop bench would take about 2.8 hours a corner.

*Cause.* A run of 60 ns with blocks taken out one at a time gave 149 s
for the whole core, 46 s without pb_pwfd, 103 s without pb_clkout and
17 s without either. The step count barely changes, so the detector's
cost is in Newton iterations per step, about five times that of the
ring per device.

*Fix.* The loop bench uses the two runs that the specification allows
where a corner would take over 30 minutes: ten reference cycles on
transistors alone, started in lock, and the 4 µs settling run with the
ring and divider replaced by behavioural models fitted at the corner.
The settling run leaves pb_pwfd and pb_clkout out, and this is listed
as open in signoff/pending.

*Run.* Scratch profile decks at tt, 60 ns each, with pb_core less one
block.

Correction sign
---------------

*Symptom.* In the ten-cycle transistor run at ff, started with FB
294 ps late, the error fell through zero to −467 ps in ten cycles and
the filter's charge fell, so the check read a correction of the wrong
sign.

*Cause.* The ring in pb_core runs about 1% faster than the ring bench's
curve at the same vctrl, because the bench holds pb_clkout's gate
closed while the core runs it. Over ten cycles that drift outweighs the
pump's correction of a 300 ps start.

*Fix.* The check now compares the sign of the filter's charge with the
mean error over the ten cycles, which is what the pump integrates.

*Run.* ``check.dat`` of the loop bench at ff in the CI run, read again
offline.

Settling rule
-------------

*Symptom.* At a fixed 4 µs the settling run at tt was still drifting by
about 14 ps per 0.5 µs, and the ss run read locked = 1 with 98.7 ps only
because it ended while the error was still climbing.

*Cause.* The loop's slow tail, set by the filter zero at 245 kHz, is
longer than 4 µs from a 1 ns start.

*Fix.* The settling run is driven one reference cycle at a time through
ngspice's pipe mode and stops once the mean phase error of the last 20
cycles differs by under 5 ps from that of the 20 before, at most 600
cycles. The two windows of the first scratch try straddled the −3.08 ns
peak of the first swing and agreed (−2596.0 and −2595.5 ps) at 0.51 µs,
so the agreement must now also have held at each of the last 20 cycles.
locked is judged on the last 20 cycles.

*Run.* Scratch settling run capped at 70 cycles, then
``signoff sim signoff/pentaband.toml loop --corner tt``: settled at
3.424 µs (340 cycles) with means of 66.4 and 63.5 ps, before the pump
was mended.

Feedback edge of the settling run
---------------------------------

*Symptom.* With the XSPICE divider the settling run at tt ended 107.6 ps
late, against 67 ps of static error in the pfdcp bench.

*Cause.* The PFD's delay depends on the shape of its input edges, and the
XSPICE divider's ramp is not that of pb_div8's kit flip-flop.

*Fix.* The behavioural oscillator now makes the divider's 200 MHz clock
itself, in place of the TSPC stage and the first flip-flop, and that
clock drives pb_div8's own last stage (the kit dfrbp_1 with its reset
inverter and wire loads), so FB reaches the PFD through the same edge
as in the transistor loop. The clock's delay is fitted from the
transistor start run (341.5 ps at tt). The settled error at tt then
agreed with the pfdcp bench within 1 ps (66.4 against 67.2 ps).

*Run.* ``signoff sim signoff/pentaband.toml loop --corner tt``, before the
pump was mended.

Settling run step
-----------------

*Symptom.* With the step limit at 1/50 of the 200 MHz clock (100 ps) the
settled mean at tt was 36.0 ps. Scratch runs from the same start gave
51.6 ps with a 50 ps limit and 72.1 ps with 25 ps.

*Cause.* The pump's charge over the short UP and DN overlap is not
resolved by the long steps. The PFD pulses, not the divider clock, are
the fastest signals of the run.

*Fix.* The limit stays at 25 ps, 1/50 of the 800 MHz period. Placing time
points on every ph0 edge cost about 25 extra steps a cycle, because
ngspice rejects a step that ends too close to a bounded edge, so the
model no longer bounds steps on ph0 when it makes the divider's clock.

*Run.* Loop bench at tt with each limit, ``build/scratch`` step
comparison decks.

Those runs were at ngspice's default tolerance and had not converged.
With reltol = 1e-4, as in the pfdcp bench's static deck, the settled
mean no longer depends on the step limit, and the run now takes steps of
100 ps with reltol = 1e-4, device bypass and KLU. Bypass at the default
tolerance moved the error by 165 ps within 1 µs, because its test is
scaled by reltol, so the two go together. At tt the settled mean is now
47.8 ps, 20.7 ps above the pfdcp figure at the lock voltage, so the
15 ps agreement stayed open (loop bench at tt, ss and ff, and scratch
settling decks at tt). With the mended pump and PFD the settled error
lies 8.4, 7.1 and 6.5 ps from the pfdcp figure at the lock voltage at
tt, ss and ff (loop and pfdcp benches in the CI run).

Loop bench run time, second cut
-------------------------------

*Symptom.* The loop bench took 1721 to 2069 s a corner in CI, against
900 s.

*Cause.* Ten ring points ran in pairs, and a pair costs three single
decks (261 s at tt). A separate 70 ns start run on the whole core took
129 s, 44 s of it parsing. The settling run took about 410 points and
1.3 s of CPU a reference cycle. Stepping through pipe mode costs
nothing measurable (38.8 s stepped against 41.0 s in batch for 0.3 µs).

*Fix.* The ring points run one a deck, only those the search and the
tuning use. The start run ends 15 ns after the divider's release, with
pb_pwfd's stand-in. The settling run uses the steps above. The bench
then took 861, 771 and 937 s at tt, ss and ff, the ss figure with the
machine quiet and 966 s with it loaded.

*Run.* Loop bench at tt, ss and ff.

LOCK from the logic
-------------------

*Symptom.* With the logic beside pb_core and slip from a stand-in that
sampled UP and DN 1 ns after REFCLK and FB, the settling run at ss
settled at 12.2 ps of mean error but LOCK never rose, while tt and ff
locked.

*Cause.* At ss the PFD's own UP pulse at zero error (clock-to-Q plus the
reset overlap) is longer than 1 ns, so the sampler read UP high in every
cycle. pb_lockdet avoids this with replicas of the PFD's reset path
(R11), which the stand-in lacked.

*Fix.* The stand-in now compares the PFD's input edges: FB still low
1 ns after REFCLK, or REFCLK still low 1 ns after FB, raises slip. At ss
LOCK then rose 2.03 µs after the PFD was enabled and held over the last
20 cycles, and locked = 1 (loop bench at ss). The logic runs from reset
with its band written over the register port, so it skips the search
and reaches step 6 after about 70 REFCLK cycles. The core's start moves
by whole REFCLK periods so that the bench enables the PFD within half a
period of the logic's own pfd_en (4.7 to 4.8 ns at tt, ss and ff).
ngspice lowers trtol to 1 for the whole deck once XSPICE devices are
present, so the run sets xtrtol to keep the tolerance under which the
settling run was compared. The first run with the logic was stopped
when that message appeared.

*Run.* ``signoff sim signoff/pentaband.toml loop`` at tt, ss and ff
(build/try_lock_tt, build/try_lock_ssff, build/try_lock_ss): LOCK 2.60,
2.03 and 1.81 µs after the PFD enable, settled means 9.7, 13.6 and
16.4 ps, settling CPU 612, 657 and 611 s against 521, 590 and 400 s
before.

Loop bench run time, third cut
------------------------------

*Symptom.* The loop bench took 1049 to 1140 s of CPU and 14 to 16
minutes a corner in CI, and it ends the spec phase.

*Cause.* A separate 45 ns start run of the whole core (61 s at tt, 98 s
at ff, much of it parsing) only found the first FB edge and the divider
clock delay, and the settling run waited for it. The detector run and
the ring points ran one after another.

*Fix.* The ten-cycle run aligns itself. It is stepped to 3 ns past its
first FB edge, and REFCLK's PULSE and the PFD enable are then altered
between steps for the next FB edge, only where the pad is flat. The
divider clock delay comes from the ring-point runs, so the ten-cycle
run starts beside the settling run once tuning ends. The likely band's
first ring point runs beside the detector run. A model run stepped
behind the settling run gave 2.914 and 2.924 µs of 2% settling in two
runs of the same code at ss, because its stops followed the machine's
timing, so it stays one batch run after the settling run. Looser
settling tolerances were tried and dropped: reltol = 3e-4 moved the
settled mean from 10.8 to 18.5 ps, and chgtol of 1e-12 to 3e-14 moved
the mean to −49 ps or the 2% settling time by −8 to +6%.

*Run.* Loop bench at tt, ss and ff before the logic joined the settling
run: 906, 876 and 1002 s and 10.0, 9.2 and 9.2 minutes, against 958 s
and 13.7 minutes at tt with the earlier code at the same load.

CI run time with the extracted ring
-----------------------------------

*Symptom.* With the extracted ring the faults' reruns took 952 s
against 539 s, and CI 44.1 minutes against 36.5 (CI run of 6261cbf).

*Cause.* The ring fault now rebuilds the extraction before its ring
runs, and the model bench's runs cost more with the extracted ring's
coupling capacitors: 38.4 CPU-minutes for three corners against 27.3 on
the schematic, 427 to 448 s a corner of it in the noise budget. Listing
the loop and model benches first in the configuration did not change
the order in which signoff starts runs: the detector and ring runs
started first in both orders.

*Fix.* The two configurations run at once in ``make test``, and the
benches simulate the extraction with its parallel fingers merged. CI is
still over 30 minutes (listed).

*Run.* CI runs of 8ccbee4, 6261cbf and a509c51 (42.2 minutes, the
faults' reruns 813 s).

Model comparison
----------------

- The behavioural loop from the same start read model_error_pct 26.4%
  at tt on the 2% settling time, because that band was taken around
  zero and the transistor loop's static error of +47 ps sits inside the
  ±61 ps band. The band is now taken around each run's final value,
  which gives 2.2 to 4.7% (loop bench at tt, ss and ff).
- With land = 0 the behavioural loop's final error moved from −17 to
  −107 ps with 14 ps of scatter, because the adc_bridge sees ph0 only at
  time points, so the comparison keeps land = 1 (scratch at ss).
- pb_pwfd with measure low in the settling run had used 202 s of CPU
  for the first microsecond, against 90 s without it, so it stays out
  of that run (scratch settling run at tt).

Detector bench run time
-----------------------

*Symptom.* The detector bench took 942 s of CPU at tt in 22 sequential
runs, against 4 minutes a corner.

*Cause.* Each run paid for the bias start and the detector's settling,
and the sweep points missed every code threshold, so more points would
have been needed to see a threshold move.

*Fix.* One run at 50 MHz and one at 100 MHz each pass through 40, 50 and
60% duty, with rst_n pulsed low between segments while REFCLK and the
REFLOST timer run on, and REFCLK stops high and low at the end of two
segments. Each code threshold is first estimated from the time at which
its timer crosses the reference against the sampling edge, then
bracketed to about 1% by probe segments at 50% duty. The thresholds at
40 and 60% duty are the 50% ones moved by the timers' own measured
change with duty, and are not probed separately. The bench took 219 s
at tt, 180 s at ss and 350 s at ff, which is over budget.

*Run.* ``signoff sim signoff/pentaband.toml detector`` at tt, ss and ff,
and two mismatch samples at tt (223 and 303 s).

The thresholds at 40 and 60% duty were then probed in their own right.
Each climb from reset tests each code step at its own frequency for two
periods, so the range ends and the pairs about each threshold share
climbs, and the stops ride on the first climbs. The step limit is a
tenth of the fastest period. The cost lies in the edges of every
reference period (50 to 100 time points a period) and in the five ring
runs at vmid (71 to 110 s), and a step limit of 0.2 to 1 ns changes it
by a third at most. A trtol of 25 saved 40% more at tt but moved the
thresholds at ss and ff by one bracket, so it was not kept. The bench
takes 229, 254 and 391 s at tt, ss and ff and 186 to 273 s a mismatch
sample, still over at ss and ff (detector bench at each corner and five
samples at tt).

Every ngspice load costs 7 to 10 s in subcircuit expansion, which grows
faster than the device count, and each of the five ring runs spent most
of its points in the ring's 12 ns start-up. One sequence run now holds
the climbs of all three duties, with KLU and device bypass, which kept
every code and delay. The ring at vmid is one stepped run that starts in
band 4 and steps the band sources down to band 0, with two measured
cycles a band (within 0.15% of the five separate runs at tt, 0.5% in
band 4 at ff). Device bypass stays out of the ring run, where it raised
every band by 0.4%. The bench took 175, 152 and 198 s at tt, ss and ff
and 156 and 174 s in two ss mismatch samples, at a lighter load than CI
(detector bench at each corner).

Detector thresholds
-------------------

*Symptom.* 62 and 64 MHz read the same code at tt, as did 81 and 84 MHz.

*Cause.* The thresholds fall about 2.5% below the band plan, at 79.6 to
81.2 MHz and 60.6 to 61.8 MHz at tt, so both points of each pair lay on
the same side. The latch decides 2.5 to 3% lower in frequency than the
timer crosses the reference, about 15 mV of offset. Kickback onto the
0.1 pF reference node is suspected and not shown. Mismatch moves it by
about 2%.

*Fix.* None in the circuit, because the preset error stays at 1 band at
every corner and no count boundary falls near a threshold. The bench
now brackets each threshold.

*Run.* Scratch probe deck at tt (61 to 63, 79 to 82 and 104 to 108 MHz),
then the detector bench's probes.

With every threshold bracketed to 2% at 40, 50 and 60% duty, step 1
lies at 79.20 to 80.80 MHz and step 2 at 60.62 to 61.85 MHz at tt at
every duty, as in four of five mismatch samples (sample 2 puts step 1
at 80.80 to 82.41 MHz). At ss step 1 moves one bracket up at 60% duty,
0.075 band, so the 0.05 band budget for duty is neither shown nor ruled
out at this bracket width (detector bench at tt, ss and ff).

3. Blocks
=========

pb_bias
-------

- An output pfet of W = 0.42 µm and L = 20 µm stopped the ss operating
  point with "Fatal: Pclm is not positive" from the kit's model check,
  because that bin is invalid at ss. Two W = 0.42 µm, L = 8 µm devices
  in series replaced it (scratch operating point at ss).
- A strong start-up kick drove ibias_pwfd to 80 µA for about 100 ns at
  tt. A weak kick (W = 0.42 µm, L = 4 µm) leaves a peak of 1.9 times
  the final value at tt and 2.9 times at ff (scratch start-up runs).
- PMOS units of W = 6 µm, L = 4 µm put 2.9 pF on the mirror gate and
  settled in 700 ns, longer than the 320 ns of the bias step at
  100 MHz. W = 3 µm, L = 2 µm units settle in 245 to 289 ns.
- vmid came out at 0.4667·VDD because the 143 Ω of the divider's
  switch adds to its upper string. A shorter ninth upper unit restores
  0.470·VDD at every corner.
- The filter preset through the 27 kΩ of pb_lpf took 1.5 to 2.1 µs to
  settle to 1%, whatever the divider. pb_lpf now presets its C1 node
  directly as well as vctrl.

pb_ring
-------

- The first cut ran at 130 to 260 MHz in every band at tt. The main
  inverters at L = 0.30 µm, not the starving devices, limited it, and
  their own gate load was about 85 fF a node. The inverters went to
  L = 0.15 µm (scratch sweep).
- With equal unit sizes the band spread from band 0 to band 4 was only
  1.74, because device capacitance dominated the node. Larger graded
  units fixed it (scratch sweep).
- The first cut reached only 674 MHz in band 4 at ss. Wider starving
  devices gained 10%, since the stages ran out of headroom. The second
  cut doubles the main inverters, halves the latch against them and
  shrinks the band switches, which gives 859 MHz at ss (scratch sweep,
  10 fF on each phase).
- A latch of a quarter or less of the main inverter keeps the state
  with both nodes of each stage equal as a stable point (forced with
  ``.ic`` at ss and tt), and started into it from en in ss bands 0 and
  1 at 0.40 V. With the latch at half of the main inverter the ring left
  the forced common-mode state at tt, ss and ff (scratch sweep with
  ``.ic``).
- The ring bench at ff gave fmin_mhz = 409.7, over the specification's
  400 MHz, because the fixed current of the V-to-I (16 µm of
  res_high_po) and the floor current from pb_bias set the bottom of the
  window there. A 20 µm fixed resistor lowers the fixed current by a
  fifth and keeps band 0 oscillating at 0.40 V at ss (scratch sweep at
  ff and ss, then ``signoff sim signoff/pentaband.toml ring`` at each
  corner).
- Ten rings in one deck took 885 s for 92 ns, because every ring shares
  the smallest time step. pentaband.ring now runs two rings a deck, keeps
  pb_bias on from the operating point and holds pb_clkout's gate closed
  in the load instance, whose input load is unchanged.
- Two rings a deck still cost 296 s at tt against the 180 s budget. The
  ring bench now runs one ring in one ngspice, one transient a band,
  each started from rest through en at 0.40 V and then stepped to
  VDD − 0.45 V in the same transient (90 to 168 s a corner).
- In band 4 at tt the frequency falls from 749 to about 735 MHz over the
  25 ns after start-up and rises to 1127 MHz over about 8 ns after the
  step to the top of the window. The old bench's fixed windows read
  0.4 to 0.7% high, and 884 MHz at ss where the settled figure is
  878 MHz. Part of the ring's bias settles with a time constant of about
  5 ns, which is many periods in the fast bands. The bench now runs by
  chunks until two successive pairs of periods agree within 0.15%.
- The divide-by-two stage of pb_div8 loads ph0 differently on alternate
  cycles, so the period alternates by about 0.3%. Frequencies are taken
  over whole pairs of periods.
- The crossing at ss −40 C 1.71 V gives 189.2 to 841.5 MHz, with bands 0
  and 1 overlapping by 5.47% (limit 5%), because each band tunes only by
  1.36 to 1.46 over the window there (make crossings, ring bench alone).

- The noise budget gave 60.1 ps of jitter at ss with the ring at
  −79.4 dBc/Hz at 1 MHz. The V-to-I's fixed-current mirror had 1 and
  2 µm² of gate, its nfet-rail diode (0.9 µm²) was amplified 16 times
  into the starving nfets, and pb_bias's flicker came in through XMFL.
  The fixed mirror now has 25 and 50 µm² with 0.2 V of res_high_po
  degeneration, the diode is a stack of six L = 0.3 µm units, and XMFL's
  gate is filtered at 48 kHz (1 MΩ and 3.3 pF, preset while the ring is
  disabled). The budget then gave 16.2, 11.9 and 10.1 ps at ss, tt and
  ff (noise bench, model estimate, ss with 50 settling cycles). Seven
  attempts were made, each run at ss.
- Three-unit stacks for the pfet reference diodes cut another 2.4 ps at
  ss but moved Kv by 10 to 19%, because a stack of L = 0.3 µm units does
  not follow the current law of the single starving pfets. The
  reference diode stays single, and the nfet diode stack keeps a
  0.6 µm longer degeneration resistor to take back the 3 to 7% of gain
  that it adds.
- The 75 µm² gate of the fixed mirror delayed start-up, because it
  charged from 0 V at enable, and the noise budget stopped with the
  ring's period drifting 2.07% over its kicks. The fixed current is now
  switched in its sources, so the gate waits at vdd, and a 0.2 pF MIM
  from en steps vbn at enable. The first edge came 10.6 ns after en
  against 16.0 ns (scratch, ss, band 4).
- A W = 8 µm, L = 0.15 µm nfet_01v8 switch, fully on, gave a non-finite
  noise density at ff, −40 C. It is two W = 4 µm units.
- With 12 cycles of settling before the kicks the noise budget read
  9.0 ps at ss for the same circuit that gave 16.2 ps with 50, because
  the ring's bias was still creeping, which changed the shape of the
  measured sensitivity. The budget now settles 50 cycles.

- After the V-to-I devices were enlarged the jitter was still 14.32 ps
  at ss, and 9.7 ps of the ring's 14.0 ps was white noise. The reference
  carried only 107 µA at a ratio of 8 to the stages, 81% of it from the
  fixed mirror and pb_bias's floor mirror. A mirror's relative white
  noise falls only with its current, and the kit's flicker model gives
  little for extra length at the same current (a diode at XMREF's bias
  lost 35% of its noise power for 3.3 times the length). The reference
  and the nfet rail now run at 2.25 times the current (ratio 3.6), part
  of the fixed current comes from a resistor on vbp, and the floor
  mirror is gone. The jitter became 9.69, 8.27 and 8.60 ps at ss, tt and
  ff for 0.32 to 0.42 mW more at 800 MHz (model bench at each corner).
- A resistor alone on vbp gave a reference 8% low at tt and 11% low at
  ff when matched at ss, because vbp/R follows the corners less than a
  mirrored current. The fixed current is half resistor and half a 1.5
  times larger XMFM, which matches the old current within 2% at every
  corner and moves Kv at the lock point by −2.6 to −1.1%.
- Starving pfets split into two L = 0.3 µm devices in series ran the
  ring 12 to 14% faster at the same vctrl, because the stack's inner
  node feeds the stage in switching. They stay single (scratch
  transients at each corner).
- ngspice gives the kit's res_xhigh_po body no thermal noise, so the
  1 MΩ floor filter added nothing to the budget. A plain resistor in
  its place added 3.75 ps at ss (scratch). The filter went with the
  floor mirror.

pb_ring layout
--------------

Figures in this part are from the extracted ring (Magic, capacitance
only) unless a note says otherwise. ring_alone is the drawn ring's
bench: band 4 at the top of the window with pb_div8, pb_clkout and kit
inverters on the phases.

- The first drawing reached 595 MHz at ss in ring_alone, against
  874.8 MHz for the schematic with estimated wire loads (ring_alone on
  the schematic). Each ring node carried about 33 fF of wiring against
  the 7 fF estimated: full-width node tracks, a strap to the middle
  channel for every drain finger, and input straps between output
  straps. The tracks under the unit plates also loaded the removed
  units. The layout went through the folded stage order 0, 3, 1, 2,
  phase buffers off the stage rows, the drains of a diffusion joined on
  one bar with one strap, gate contacts beyond the diffusions, units
  above their switch rows clear of every track, arrays beside the stage
  rows and narrower tracks. These gave 641, 667, 673, 694 and 696 MHz
  at ss (ring_alone after each step), with 21 to 25 fF of wiring a node.
- A track under a unit's plate added about 0.7 fF to the plate's ground,
  and a removed unit loads its node with about that ground capacitance.
  Units above their switch rows cut it from 2.9 to 4.7 fF to 2.3 to
  3.2 fF (ring_alone at ss, 664.9 to 672.6 MHz).
- With every wiring capacitor on the eight nodes deleted, the extracted
  ring still reached only 846 MHz at ss (scratch run of ring_alone's
  deck), so no wiring change could give 800 MHz with margin. Scratch
  runs on the extracted netlist at ss compared the fixes: starving
  devices 1.5 and 2 times wider gave 706 and 767 MHz (from 595 on the
  first drawing), and removing the fixed 3 × 3 µm MIM share of every
  node gave 709 MHz. On the final drawing, removing the fixed share gave
  860 MHz with the same current, and 949 MHz with the starving devices
  1.25 times wider. The fixed share went, since the nodes' wiring now
  takes its place, and the current stays: ring_alone gives 1095, 874.7
  and 1362 MHz at tt, ss and ff, and the ring bench 232.6 to 1091,
  181.5 to 872.2 and 310 to 1359 MHz with a smallest band overlap of
  23.4, 19.5 and 25.5%.
- With the extracted ring the model's jitter at ss rose from 9.88 to
  9.97 ps, 0.03 ps under the specification's 10 ps (model bench at ss,
  ring share 9.53 ps), and to 8.65 ps at tt. The V-to-I (reference
  diode, nfet rail, tuning devices and fixed current) gave about two
  thirds of the ring's noise power at ss in the by-device breakdown of
  its last redesign on the schematic. It now runs at 1.5 times the
  current that the stages need, with its devices 1.5 times wider and
  its resistors a third lower, and the mirror ratio of 2.4 keeps the
  stage current and Kv. The jitter at ss became 9.16 ps (ring 8.68 ps),
  Kv at 800 MHz 301 against 306 MHz/V, and band 4 tops at 867.6 against
  872.2 MHz (model and ring benches at ss on the extracted ring).
- Magic writes every finger as its own device, 485 against the
  schematic's 224, and ring_alone at ss took 111.6 s against 63.6 s
  with the parallel fingers written once each with m and mult set to
  their count, for the same 875.3 MHz. The kit's mismatch scales with
  mult, so samples keep their spread. Every bench simulates the merged
  netlist (pentaband/parallel.py on Magic's extraction), which signoff
  checks against the schematic and Magic's capacitance.
- The first DRC run had 24 items. The keeper wells were 0.78 µm wide
  (nwell.1), adjacent channels had touching tracks (via2.2), resistor
  heads lacked met1 (m1.4, m1.5), met3 pads were small (m3.6), via3 had
  no met4 patch (m4.3), unit plate vias sat inside capm (Magic capm.8),
  tap contacts were too near the tap ends (licon.7), and rows lacked
  taps within 15 µm (LU.2, LU.3). klayout.db's Region.sized(dx, dy)
  took the second number as its mode, which made the 0.78 µm wells.
  Gate contacts beyond the diffusions widened a stage slot past its
  11.2 µm, so the next slot's tap overlapped the stop device; slots are
  12 µm (``signoff run signoff/pb_ring.toml --only drc`` after each
  change).
- The loop bench at ff gave locked = 0 on the extracted ring with a
  settled, locked settling run: the ten-cycle run's ring ran at 450 to
  520 MHz. The operating point of the whole core failed gmin and source
  stepping there, and ngspice's transient operating point that followed
  dropped the .ic, so vctrl started at 0.22 V and not at 0.939 V (CI run
  of 6261cbf; the same deck under signoff's spinit failed again, and
  passed with a 1 TΩ shunt on every node). The ten-cycle run now has
  the shunts, about 2 pA a node, and fails if vctrl does not start
  within 5 mV of the lock voltage.
- The circuit fault of the ring bench patched the schematic alone, which
  no bench simulates once the ring is drawn. It now reverses the band
  decode in the schematic and the layout alike.

pb_pwfd
-------

- The first restart pulse was 0.3 ns long, too short to discharge the
  timers. Two kit clkdlybuf4s50_1 now give 0.66 to 0.79 ns at tt.
- sky130_fd_sc_hd__dlygate4sd3_1 stops ngspice at ss with "Fatal: Dsub
  is negative" in one pfet_01v8_hvt bin at 125 C, so no cell with that
  device is used.
- A slow falling-edge delay left the fall pulse at 0.85 V, so timer B
  never restarted and REFLOST rose 11 ns after a falling edge at ff.
- The threshold divider settled with a 30 ns time constant after en, so
  the first comparisons at 100 MHz used a high threshold. A 50 kΩ
  divider with 0.1 pF settles in 10 ns.
- Device names XMB0 to XMB6 collided with XMb6 of timer B, because
  ngspice names are not case sensitive.
- 31 detector instances in one deck took 5.5 GB a process. The bench
  runs one instance a deck.
- With measure low the timers, latches and register see no clock edge,
  the timers are held at 0 V with their chains opened by W = 16 µm
  headers, and the REFLOST timeout runs from its own pulse chain on en.
  At tt with a 50 MHz reference pb_pwfd drew 118.5 µA while measuring
  and 55.8 µA with measure low, and VC held (scratch deck at tt).
- Standing still does not make pb_pwfd cheap to simulate. At a 25 ps
  step it cost 0.53 s of CPU per simulated ns while measuring and 0.51 s
  with measure low, against 0.027 s for the same deck without it,
  because ngspice evaluates every device at every time point (scratch
  decks at tt).
- The REFLOST timeout resistor (51 kΩ) draws about 35 µA while en is
  low, because a switch holds its node at 0 V through it. It is not yet
  mended.

pb_pfd
------

- The up/upb and dn/dnb pairs came from an inverter on one side and an
  always-on pass gate on the other, and their skew changed sign between
  ss and ff (14 ps worst). It is open (section 4).
- With fb from a kit inverter the UP pulse was 15 to 34 ps wider than DN
  at zero error. With fb through the same receiver as ref the
  difference was −3.9 ps, so the offset comes from the fb edge and the
  benches drive fb from pb_div8 or a kit flip-flop.

- With up/upb and dn/dnb crossing at mid-supply all four pump switches
  were off together near 0.9 V, and the charge left on the pump's
  source nodes went to vctrl or to the dummy by the edge shapes, 46 ps
  at tt in a scratch deck. The last splitter stages are now skewed so
  that up/upb cross low and dn/dnb cross high, and a switch of each
  pair is always on. The pfdcp bench at tt went from 59.5 to 29.6 ps
  and at ss to 51.7 ps (same bench, reltol = 1e-4).
- Stronger splitter drivers without the skew (two to four times)
  raised the middle level to 55 to 77 ps, and weakening the cross pairs
  gave 0.6 to 1.5 fC of extra UP charge at 0.40 V (110 to 250 ps).
  Neither was kept (scratch decks at tt).
- In one scratch mismatch seed upb fell 64 ps before up rose (9 ps
  nominal), which made the upb low pulse 94 ps wider than the dn high
  pulse, about −118 ps of error with every pump variant tried. The
  cause lies in the splitter's cross pair against its drivers or in the
  flip-flops and is not yet mended.

pb_cp
-----

- Plain L = 4 µm mirrors moved UP and DN apart by about 5% across the
  control window at tt. A replica branch with a low-gain amplifier that
  trims the pfet bias so that UP equals DN at vctrl brings the DC
  mismatch to 0.10% (tt), 0.24% (ss) and 0.05% (ff) (scratch DC sweep).

- The first pfdcp run at tt stopped with "no zero of the charge": at
  1.35 V about 2.5 fC a cycle more was sunk than sourced at every
  offset, which put the zero near +700 ps. The nfet half of the dummy
  buffer had a diode pfet load, so its input device went into triode
  above about 1.2 V and the dummy node sat 76 mV below vctrl. Each UP
  turn-on then recharged about 37 fF from vctrl. The nfet half is now a
  folded cascode, which holds the dummy node within 4.2 mV of vctrl over
  the window at every corner, and the bench's offsets now bracket errors
  up to about 1.2 ns (``signoff sim signoff/pentaband.toml pfdcp`` at
  tt, before and after).

- The static phase error at tt was split with scratch decks at
  0.638 V, where the first cut gave 67 ps. Replaying the recorded gate
  waveforms into the pump alone reproduced the bench's charge (−0.459
  against −0.453 fC). Replacing upb by the exact complement of up moved
  the zero by about +32 ps, the same for dnb by about +2 ps. At zero
  input offset the UP gate pulse was 20 ps wider than DN, because the
  fb edge from the kit dfrbp_1 takes 182 ps (10 to 90%) against 60 ps
  for ref, about −20 ps in all. The pump alone with ideal complementary
  edges gave 14.5 ps with 50 ps edges and 34 ps with 100 ps edges. The
  current mismatch during the overlap counts for about 3 ps (0.02 fC
  between 100 and 400 ps of overlap) and switch charge injection and
  feedthrough for 5 to 15 ps. The rest, about +47 ps, comes from the
  slow gate edges of the vctrl-side switches (100 to 120 ps), because
  each side's pulse is measured at that switch's own threshold, which
  moves with vctrl (UP's grows from 296 to 366 ps between 0.40 and
  1.35 V against a 385 ps gate pulse).
- The pfdcp bench's transient UP/DN figure of 6 to 22% was mostly
  numerical. With ngspice's default tolerance the gate edges passed in
  80 ps steps, which read 2.5 ps at 0.40 V where runs with
  reltol = 1e-4 or a 10 ps step give about 33 ps. The static deck now
  sets reltol = 1e-4, and the figure fell from 14.0 to 3.7% at tt
  (scratch runs, then the bench at tt).
- In a scratch DC sweep vbp moved 3 mV across the window and rep sat
  140 mV below vctrl at the top, so the replica loop does nothing and
  the DC matching (0.2% nominal, 1% in one mismatch sample) comes from
  the L = 4 µm mirrors alone. It is not yet mended.
- Steering switches of W = 4 and 2 µm at L = 0.30 µm cut two scratch
  mismatch seeds from 103 and 69 ps to 46 and 45 ps, because near the
  gate crossing both switches of a pair run in weak inversion and split
  the current by their threshold difference. They also added UP charge
  at 0.40 V and gave 106.4 ps at ss in the pfdcp bench, so they were
  taken back.

- The skewed splitter of the first cut still crossed up and upb 43 to
  53 ps apart at turn-on, and the pump's source nodes followed whichever
  gate was lower, so each crossing spilled charge that hung on the
  crossing level. Mismatch sample 1 at tt gave −22 to −138 ps over the
  window. The switch pairs are now driven from cross-coupled NOR gates
  (UP) and NAND gates (DN), so the switch that turns on always leads
  its partner, and a weak pull-down on the upb NOR (W = 0.7 µm) trims
  the UP start. At W = 0.42 µm the trim overshot to +41 to +80 ps at tt.
  The pfdcp bench then gave 14.9, 42.0 and 18.0 ps at tt, ss and ff.
- With mismatch switched off block by block (MC_MM_SWITCH on one
  subcircuit, scratch decks) the pump, not the PFD, set most of the
  spread. Where a steering pair runs in triode its source node follows
  the drain, so every switch-over moves it by the dummy buffer's offset
  (about 3 mV sigma over 32 pumps), and that charge lands on vctrl. The
  code switches, most of the capacitance on those nodes, are narrowed to
  0.5 and 0.42 µm and the buffer's current is doubled. Over the ten
  samples at tt the error then ran from 31.4 to 137.0 ps, with two
  samples over 100 ps, both at 1.35 V, against 42.6 to 216.6 ps before,
  when each level was its own draw. With one circuit a sample swept
  over the window it runs from 18.2 to 97.7 ps (pfdcp bench in the CI
  run).
- The replica amplifier still loses regulation above 1.15 V, because
  its nmos half's output sits at its own input source level and the
  pmos half's tail needs vctrl + 0.7 V (scratch DC sweep at tt). The
  mirrors alone match UP and DN within 0.05% below 1.15 V.

pb_lockdet
----------

- The first cut, an inverter and two clkdlybuf4s50_1, gave a 0.538 and
  0.513 ns window at tt, close to the 0.5 ns floor, because the
  splitter's delay and the sampler's setup take about 0.3 ns of the
  cells' 0.76 ns. A third clkdlybuf4s50_1 gives 0.919 and 0.892 ns at
  tt, 1.244 and 1.256 ns at ss and 0.798 and 0.706 ns at ff (pfdcp
  bench).

pfdcp bench
-----------

- The dummy node drifted 13 mV in the long offset segments and took
  about four cycles to recover, which moved the measured zero by 10 to
  24 ps. The near offsets now come first, after three lead cycles, and
  one and two cycles a segment then agree within 0.4 ps (scratch, tt).
- At ss the corner took 379 s, 220 s of it in five ring instances. The
  band now comes from the ring's tabulated curve and a mismatch sample
  runs the static deck alone, which gives 256 to 310 s a corner and 107
  to 136 s a sample.

- Four vctrl levels in one static deck cost 128 s against 12 s for one
  level at tt, because the shared time step follows every stage. Each
  level now has its own transient in one ngspice. With reltol = 1e-4
  alone the zeros sat up to 5 ps from a reltol = 1e-6 run, and with
  trtol = 1 they agree within 0.4 ps at tt and ss, so the static error
  now reads 18.95, 46.98 and 15.89 ps at tt, ss and ff. A mismatch
  sample is now one circuit swept over the window, where each level was
  its own draw before, so ten samples see ten circuits (pfdcp bench).
- The spur figure follows the pump's residual charge per cycle, which
  the spur deck resolves to a few ps of offset, so it moved by up to
  12 dB for sub-ps changes of its start (−85.1 and −97.3 dBc at ss). It
  stays at least 38 dB inside its limit.

pb_div8
-------

- No circuit failure was met. The first scratch bench took the wrong
  clk edge as the cause of the first fb edge at ss, where the clk to fb
  delay (870 ps) is longer than a clk period.

pb_clkout
---------

- The first cut gave 58.6% duty at tt, because the reset path had one
  more inverter and a weaker stack than the set path. The set window
  now starts two inverters after the gate.
- After that the duty was 47.5% at ff and 51.6% at ss, because the last
  driver stage dominated. The second stage was given the same fanout.
- CLK came up high at power-up while gated, because the keeper latch had
  no static state. A pfet now holds the internal node while the gate
  is closed.
- In mismatch sample 6 at tt CLK stood high at the operating point and
  fell at 10.24 ns, inside the gated interval after power-up. The reset
  side of the gate was a dlclkp with GATE tied high, there only to match
  delay, clocked by clkn, which the stopped ring parks high. Its latch
  was opaque at the operating point and held whatever state the solver
  left, so x was held by its keeper alone. The reset side is now a kit
  and2_1, which has no state and the same output stage, and a dummy on
  clkn makes up the input load that it lacks. The clkout bench then
  gave gated_faults 0 at tt, ss and ff and in all ten samples at tt.
- Under mismatch the duty cycle spanned 43.9 to 53.0% at tt. In sample 4
  the set path was 34 ps slower and the reset path 20 ps faster than
  nominal, because the inverters on the slow x node were near minimum
  size. The edge stages are two to four times wider and the set and
  reset stacks equal (3.2 µm), which gives 48.7 to 51.1% over the ten
  samples (clkout bench at 800 MHz).

- The clkout bench now finds the close offset that just stops the next
  pulse by bisection, to about 1 ps. There a close by REFLOST or clk_en
  gave CLK pulses of 35.3% and 38.7% of the period at ss (two runts),
  35.1% in ss mismatch sample 2 and 39.9% in tt mismatch sample 2,
  which the old quarter-period sweep never reached. rst_n reset both
  synchroniser flops at once, so the gate could reach the dlclkp latch
  just as clkp rose and cut gclkp short. Only the first flop is now
  reset at once. The second samples it on the next clkp rise, so the
  gate falls while the latch is opaque, and its own reset asserts only
  after rst_n has been low for 5 to 11 ns (ff to ss), longer than two
  periods at 400 MHz, and releases within 0.35 ns, to close the gate at
  power-up and on a stopped ring. A close now lets out one more whole
  pulse. The bench gives 0 runts and at least 47.8% of the period at tt,
  ss and ff, in two samples at ss and in ten at tt.
- The clkout bench replays one measured ring cycle to drive pb_clkout
  alone for the phase sweeps, at about a sixth of the cost per time
  point. The duty from the replayed ring came within 0.12% of the
  transistor ring at tt, ss and ff.
- Mismatch draws follow the order of the devices in a netlist, so the
  added devices go after the others and each sample stays the same
  instance.

Logic
-----

- Yosys read_slang refused pentaband_ctrl ("multiple asynchronous loads
  unsupported"), because the loss flag had an asynchronous reset and an
  asynchronous set by REFLOST. The flag's only asynchronous control is
  now the set, reset clears it on REFCLK and the synchronised reset
  masks it until then.
- With REFCLK absent at enable the REFCLK side stays in reset, so the
  masked flag left the preset low and vctrl free (logic bench cases
  loss_enable_low and loss_enable_high). REFLOST now drives the preset
  directly as well as through the flag.

Model and noise budget
----------------------

- With the first pump codes (14, 10, 8, 6 and 4 µA) the linear loop gave
  3.06 MHz of bandwidth at ff in band 0 at 400 MHz and 50.2° at ss in
  band 2 (model bench). Kv is highest at the bottom of the window and
  falls by up to 3.4 times across a band's lock span, so the codes were
  chosen over both ends and the middle of every band's lock span at the
  three corners: 10, 10, 6, 6 and 4 µA.
- One code per band cannot hold crossover within 0.6 to 1.5 MHz in
  bands 1 and 2 (0.581 and 1.546 MHz at worst), because the ring's
  tuning flattens at the top of the window. Bandwidth and margin still
  meet the specification in every band and corner.
- In the behavioural deck the logic's pwdata bit 4 and the divider's
  divide-by-4 net had the same name, so FB never toggled and the search
  walked to band 4. The nets were renamed.
- The noise budget gives 44 to 60 ps of jitter, against 10 ps, because
  the ring's V-to-I devices and pb_bias set every starving current
  together. Their weighted transfer keeps one sign over the whole cycle,
  so all of their flicker becomes frequency noise. The L = 0.15 µm signal
  devices give only 4.5 ps of flicker at ss (noise budget at ss, band 4,
  0.883 V, schematic).
- The first noise run at ss gave 49.3 ps with the kicked ring read at
  746 MHz, because the ring's period creeps from 1235 to 1253 ps over
  the 60 cycles after start-up as the bias settles. The period is now
  taken from the quiet ring over the kicks and must drift by under 2%,
  and the noise instants come from a late cycle.
- Pump and filter give 2.9 ps together at ss, over the 1.5 ps share of
  the jitter budget. The filter's part is R's thermal noise, and R is
  32 kΩ at ss.
- Sixteen copies of ring and bias in one .noise deck took 5.5 CPU
  minutes against 38 s for sixteen separate decks, so the budget runs
  one deck per instant.

- The model bench ran 557 to 615 s a corner in CI and set the fault
  phase's length. Its runs now go two at a time, one ring with pb_bias
  settles alone and both rings of the kicked run start from its state,
  and the pump's DC sweep skips Newton's first try. It took 389 to
  457 s and 260 to 343 s of wall time a corner, with every figure but
  jitter unchanged to the printed digit (model bench at each corner).
- The 32 kicks were spaced by the nominal 1.25 ns, but the ring runs at
  812 MHz at tt, so they landed at only 16 distinct phases of a sharply
  peaked sensitivity, and a shift of the ring's phase at the first kick
  moved the jitter by up to 0.5 ps. The kicks are now spaced by the
  settled ring's own period, with the creep of its last settling cycles
  added, so they land at 32 distinct phases and the widest gap is 0.031
  to 0.036 of a cycle. The bench fails if a gap exceeds 1.5/32 of a
  cycle. The ring share moved by +0.20, +0.07 and −0.29 ps at ss, tt and
  ff, and the jitter reads 9.88, 8.34 and 8.32 ps (model bench at each
  corner).

Behavioural model
-----------------

- ngspice does not report the operating point to analysis("static")
  in an OSDI model, so the phase node had no DC solution. The frequency
  drive is switched on after time zero and a 1 pS pull sets the
  starting phase.
- The divider's adc_bridge sees an edge only at the next time point,
  which put ±12.5 ps of error on FB periods. The oscillator bounds the
  step just after each ph0 edge.
- A ``<`` inside a ``let`` line of the control language is a
  redirection. The deck uses ``lt``.

4. Repairs after the review of the drawn ring
=============================================

Set-up
------

- In a fresh virtual environment ``make sim`` stopped in the loop bench
  on a missing numpy, and on a machine without matplotlib two noise
  tests failed, because the packages came from .ci/run alone and
  matplotlib from nowhere. requirements.txt now lists every package
  that the benches, tests, plots and layout script import, and
  ``make requirements`` installs it ahead of ``make sim``,
  ``make test``, ``make unit`` and ``make plots``. A clean clone in a
  fresh virtual environment with an empty HOME then built everything
  and ran the loop bench at tt to its figures (``make sim`` at
  e47d598). The command still exited 1, because early_pulses had no
  figure yet.

pb_ring removed plates
----------------------

Figures here are from the ring bench on the extracted ring unless a
note says otherwise.

- A removed unit's plate is held at VDD while its MIM couples about 0.9
  of the node's swing, so the plate swings above VDD until the keeper's
  drain junction clamps it. At ff the plate rose 1.14 V above VDD at
  start-up and about 0.5 V on every cycle (plate excursion row run on
  the ring of 0f02238). This stands unmended on the pending list.
- The first fix kept each removed plate at its own ring node through a
  minimum keeper (W 0.42 µm, L 0.15 µm), an nfet on the p nodes, which
  rest low, and a pfet on the n nodes, which rest high, with each switch
  two fingers about a shared plate drain. Every plate then stayed
  within 0.134 V of the rails (0.103, 0.134 and 0.084 V at tt, ss and
  ff, 36c1a82), and the core grew from 16,304 to 17,031 µm².
- The old L = 4 µm keepers rewired to the node loaded it through their
  channel (about 14 fF of gate), so ring_alone fell to 724 MHz at ss,
  and a pfet on a p node could not pass its low level. Minimum keepers
  and nfets on the p nodes mended both.
- Without the clamp, which had put the whole MIM on the node for part
  of each cycle, the upper bands ran faster and the band steps grew
  (overlap at ss from 20.1 to 13.9%). Each band's frequency at vmid then
  lay nearer its top at ss. In the CI run of 45eac6b the loopgain bench
  at ss found band 2's lock span reaching 528.8 MHz, the midpoint of
  the band 2 and band 3 centres, against 525.0 MHz at the window top,
  and the model bench's logic kept band 1 at 50 MHz (a near tie of the
  counts), whose window top is 388.8 MHz. The search would then lock
  outside the control window or not at all, so the ring with keepers to
  the node was set aside and the drawn ring of 8301d49 restored, until
  the bands are placed again for the faster upper bands.
- A unit removed while that ring ran left its plate at VSS with the MIM
  still charged, and an n node's plate dipped up to 0.77 V below VSS for
  about 1 ns at ff (scratch transient on the extracted ring). A pass
  gate on every plate cut the dip to 0.21 V but took band 4's top at ss
  from 904 to 847 MHz.

Loop model inputs
-----------------

- The PFD overlap was first taken as DN's pulse width in the delays
  run. There FB leads REFCLK by about 1.3 ns, so DN's pulse held that
  lead (1.69 ns at tt), more than the 1 ns lock window, and the
  behavioural loop at 50 MHz never raised LOCK (model bench at tt,
  0f02238). The overlap is now the width of the later switch's pulse,
  whichever input leads: 284, 397 and 217 ps at tt, ss and ff
  (loopgain bench, 2cfc43b).
- With the measured delay and overlap the behavioural loop still missed
  LOCK at ss, because its lock window was timed from the REFCLK and FB
  edges, and the PFD's 619 ps delay and 397 ps overlap outlast 1 ns.
  pb_lockdet times its window from replicas of the PFD's reset path,
  from where a pulse ends at zero error, and the behavioural window now
  starts there too (model bench, 3f1a08d, LOCK at every corner).
- relock_us at 50 MHz depends on the phase at which REFCLK returns.
  Before the window was mended, moving REFLOST by 80 ps moved relock at
  tt from 6.42 to 4.12 µs (model bench, 2cfc43b), so the figure is one
  sample of a spread of about 2 µs.
- One detector deck with four pb_pwfd instances cost 181 s of CPU at tt,
  because each instance is solved at every edge of the others. Two
  single-instance runs of the detector bench's sequence deck give the
  same codes, with REFLOST delays within 2%, for 35 to 59 s.
- KLU in the noise budget's settling and ISF transients took them from
  149 to 118 s at tt with the same jitter at ss. 100 steps a ring
  period would save another third but moved the ss jitter from 9.029 to
  9.135 ps, so 200 remain.
- On the mended ring the noise budget stopped at tt because the kicked
  ring had 138 crossings and the quiet one 137 (model bench at tt,
  after the merge of 36c1a82): the kicked ring ends shifted, so one ring
  can cross just before the run's end where the other crosses just
  after it. The lone last crossing is now dropped, and any other
  difference in count still fails. The same failure had stopped the
  noise budget at ff −40 C 1.71 V in make crossings. The model bench at
  tt then gave every figure (jitter 7.73 ps, step agreement 2.26%).
- The logic's step 5 leaves FB early and vctrl under lock, so the loop
  bench's start is now 50 mV under lock with FB 1 ns early. The model
  bench's step, which repeats that start against the linear loop, now
  takes the same signs (peak 2792 ps at 0.330 µs against 2809 ps at
  0.330 µs in the linear loop at tt).

pfdcp bench on the searched band
--------------------------------

- The bench held its own pump table, the first cut's codes (6, 4, 3, 2
  and 1), while the logic runs 4, 4, 2, 2 and 1 from pentaband_pkg. At
  ff, where the search keeps band 2, it measured the PFD and pump at
  8 µA while the chip pumps 6 µA. The bench now takes each band's code
  from the search module's PUMP_CODE, and the search tests compare that
  table with pump_code() compiled from pentaband_pkg by Icarus.
- The band now comes from the search on simulated counts through the
  loop bench's own runs: the detector's code at 100 MHz sets the
  preset, the ring runs at vmid in each band that the search visits,
  and tuning points in the kept band bracket the lock voltage. The
  search keeps bands 3, 4 and 2 at tt, ss and ff, at 0.919, 0.906 and
  0.939 V, the loop bench's own lock points (pfdcp bench, b043f05).
- With pb_lockdet on ref, fb, up and dn in the static and spur stages,
  as pb_core connects it, the zero of the pump's charge moved by −7.0
  to −11.2 ps at tt. The static error now reads 27.7, 57.1 and 19.8 ps
  at tt, ss and ff, so ss is over the architecture's 50 ps nominal
  budget. In mismatch sample 3 at tt the same draw gives 91.4 ps without
  pb_lockdet and 100.8 ps with it, over the specification's 100 ps
  (pfdcp bench, b043f05, ten samples at tt). Both are listed.
- pb_lockdet took the static sweep from 48 to 127 s at tt. Device bypass
  cut that by about a fifth, but at ff every held level after the
  first, run in the same ngspice through alter, then had about 5 µA
  flowing into vctrl at every offset, so the bench stopped. The static
  sweep runs without bypass, and the spur run, a single transient,
  keeps it with the spur moved by under 1 dB.

Loop bench with the logic in control
------------------------------------

Figures here are from the loop bench on b2d5b05, the settling run's
oscillator fitted to the extracted ring of 0f02238, every other block
on its schematic.

- The logic now drives every input of pb_core from reset. With it the
  divider is released on REFCLK's falling edge, so FB's first edge can
  land up to half a period early but only about 0.3 ns late, and the
  start became 50 mV under lock with FB 1 ns early. The preset holds
  vctrl at vmid until step 5, so the bench makes the 50 mV in the 30 ns
  between the preset's release and the PFD enable, with the pump still
  off, by a test current into vctrl and the filter's zero in up to
  three measured 3 ns pulses. REFCLK is delayed once (0.75 to 4.70 ns)
  where the pad is flat, to put FB's first edge 1 ns ahead of the
  first compared REFCLK edge. The bench fails unless vctrl and the zero
  are within 5 mV of the target and the first error within 50 ps of
  −1 ns at the logic's PFD enable.
- With the logic in control, model_error_pct read 12.02% at tt but
  52.19% at ff and 170.4% at ss, where the run slips two cycles before
  it pulls in. At ff the first DN pulse drops vctrl by 22 mV within
  200 ps, against 0.6 mV with EN held high from the operating point. A
  scratch run of pb_bias and pb_cp with EN rising shows the cause: at
  step 5, 0.6 µs after EN, pb_cp's dummy node stands at 0.02 to 0.42 V
  against a settled vctrl of about 0.87 V, and vbp at 0.68 to 1.14 V
  against about 0.6 V. The dummy node needs about 1.5 µs and the 4 pF
  replica node about 3 µs. The same ff run with the 1 ns window in
  pb_lockdet's place peaks at 4576 ps, so pb_lockdet is not the cause.
  A faster pump start-up or a longer bias step is still to be chosen
  (listed).
- pb_lockdet on transistors moves FB at the PFD by about 7 ps (its
  replica's clock pin on pb_div8's output), DN by 6 ps and UP by up to
  3 ps, and against the window stand-in at ff the peak moved from 4576
  to 4528 ps and LOCK from 1.40 to 1.47 µs. It costs CPU by its device
  count, not by the time step: a PFD, pump and bias deck over 400 ns at
  ff took 14.5 s without it and 45.7 s with it (39.4 s with its inputs
  held still), with 9,500 and 12,698 time points, so the settling run
  takes 1265 to 1671 s against 591 to 729 s before.
- early_pulses comes from pb_clkout on transistors in a run of its own,
  clocked by the settling run's oscillator on the recorded vctrl and
  ring enable and gated by the recorded clk_en and REFLOST: no pulse
  before LOCK and 46 in the 60 ns after it at every corner. Landing
  time points on the oscillator's edges was not needed, which took that
  run from 187 to 133 s.
- pb_pwfd's stand-in carried no load on ref, which moved REFCLK's edge
  at the PFD by 10.1 ps at ff. It now carries pb_pwfd's three input
  gates with their wire loads, and the bench's own pwfd run shows the
  edge within 0.32, 0.72 and 0.98 ps of pb_pwfd on transistors with
  measure low at tt, ff and ss, which draws 68, 80 and 58 µA.
- On the ring with its plates kept at their nodes the ten-cycle run at
  ff failed again to find its operating point with 1 TΩ shunts: gmin
  and source stepping failed, ngspice's transient operating point
  dropped the .ic, and vctrl started at 0.237 V against 1.001 V (loop
  bench at tt, ss and ff on 76f1fd7). With 10 GΩ shunts source
  stepping converges at ff and gmin stepping at tt and ss, with vctrl
  at its lock voltage (scratch operating points of the same decks).
- The behavioural loop now takes the divider's and PFD's delays and the
  overlap measured at the corner. On each corner's recorded start,
  model_error_pct moved by at most 0.24 points against the default
  delays.

Clkout bench on the ring
------------------------

- The clkout bench drove pb_clkout from a replayed ring cycle through
  ideal sources, and REFLOST never closed the gate on the transistor
  ring. The replay now repeats the ring nodes behind ph0 and ph4
  through copies of the ring's own phase buffers with their extracted
  wiring, loaded by pb_clkout and pb_div8's TSPC stage, and its buffer
  delays came within 0.48 ps of the extracted ring's at tt, ss and ff.
  After the replayed search, REFLOST closes on the extracted ring at
  800 MHz and at the top of band 4, from the replayed critical offset,
  until the ring's own edge is bracketed. No close made a runt or let a
  pulse out after the gate had closed, the narrowest pulse was 47.7% of
  the period, and the ring's edge lay within 2.6 ps of the replay's
  (clkout bench at tt, ss and ff, 41685ef).
- Under mismatch the replay's pb_clkout was another instance than the
  ring deck's, because draws follow the order of the devices and the
  ring deck placed the bias, ring and divider ahead of the gate. In tt
  sample 1 the ring's REFLOST edge lay 41 ps below the replay's.
  pb_clkout now comes first in both decks, and the replay times its
  tries on its own ph0, because the buffer copies still draw their own
  deviations (up to 14 ps of buffer delay in sample 1). The two edges
  then agreed within 2 ps in both samples run. The samples are new
  draws and are not the instances of earlier runs.
- A first cut took one period for the pulse windows of the whole run,
  which mixes 800 MHz and the top of band 4, and read 5 false gated
  faults at ff. Each close now takes the period at its own time, and a
  unit test plants the mixed case.
- A B-source max() with one argument raised no ngspice error but broke
  REFLOST and clk_en, so every close on the ring missed at ff. The
  bench nests two-argument max() only.
- The closes on the ring add about 50 ns of the transistor deck a
  corner, 1.7 to 2.1 times its time points, and the bench now takes
  1.3 to 2.5 CPU-minutes a run against 1 (listed).

Detector bench run time
-----------------------

- The detector bench took 3.2 CPU-minutes at ff against 2.5 a corner.
  Its sequence run already tests each threshold with the fewest climbs
  (nine at every corner), each reference period costs about 95 time
  points set by the error control after each REFCLK edge in pb_pwfd,
  and model expansion adds about 14 s to every ngspice run. The ring run
  at vmid now waits one settling edge after a band change and advances
  by half cycles, which gives 11 to 16% fewer ring points with every
  band within 0.05%. The ff run still takes 185 to 195 CPU-seconds on a
  loaded machine (detector bench, b473002). A trtol of 10 or a 2 ns step
  limit moved the REFLOST delay by 2.6 to 4%, so neither was kept.

5. Logic flow and bring-up
==========================

Search path at the slow corner
  The first flow run, with the stock synthesis settings, missed setup at
  the slow library by 1.677 ns on the path from the FB count's
  synchroniser through the Gray decode, the count subtraction and the
  search's distance compare to the search's band register (12.0 ns
  against 10.3 ns). The SDC gives its periods through Tcl variables, so
  the stock flow found no clock period for ABC and mapped without a
  delay target, and its adder map built the subtractions as ripple
  chains of full-adder cells. The flow now clears the adder map and
  gives ABC FB's 5 ns period, and the path has 1.337 ns of slack at slow
  (make flow, 85a3da3).

Router CPU
  The first run took 906 CPU-seconds by its logs against the
  architecture's 10 minutes. Pin access took 250 to 270 s in both global
  and detailed routing, and detailed routing made five passes from 517
  to 828 first-pass violations, mostly met1 shorts. Detailed routing now
  reuses the access points of global routing, and the core is set at
  35% utilisation with a placement density of 0.5. The router then
  reaches no violation after four passes, and the flow takes 565 to
  650 CPU-seconds with the machine's load (make flow, 85a3da3, and the
  flow bench on the merged RTL).

Two d_cosim instances
  With the register master and the logic both at d_cosim's default
  irreversible = 1, ngspice warned of a duplicate value in
  cm_irreversible() and crashed before the first time point (scratch
  run of the bringup deck). Each instance now has its own number
  (master 1, logic 2).

Register master library
  d_cosim loads every library with RTLD_GLOBAL, and vlnggen gives every
  model the same class names. Linked with every symbol exported, the
  master beside the logic printed no report line in the logic-alone
  deck (tests/cases/bringup_digital.sp, scratch run). The master is now
  linked with a version script that exports only Cosim_setup, so it
  keeps its own copy of the model and of the Verilator runtime, and a
  test checks the exports.

Simultaneous clock edges
  In the logic-alone deck REFCLK and PCLK came from d_osc sources whose
  edges fell at the same instants, and after the first write of BAND
  with OVERRIDE set PRDATA[7] stayed high on every later read while
  LOCK had fallen. The same Verilated library read correctly when its
  d_cosim interface was driven directly from C++, as did Verilator and
  Icarus on the RTL. With REFCLK moved off the PCLK edges the deck reads
  correctly, and in the bringup bench REFCLK comes through an
  adc_bridge from a PULSE source offset from PCLK.

Band change at 50 MHz
  At tt only band 1 reaches 400 MHz (band 0 tops out at 377.3 MHz and
  band 2 starts at 427.0 MHz, model bench, CI run of 08a4db3), so the
  50 MHz case writes band 1 itself through the override. It checks that
  the gate is closed first and that the override is taken, but it does
  not relock in a new band. The relock after a real band change is
  checked at 100 MHz, from band 3 to band 4.

6. Benches in plain decks
=========================

Every bench's circuit now stands in a plain ngspice deck under
benches/decks/, which runs by hand in a signoff run folder, and Python
keeps the sweep, the measurement and the figures. Each bench was run at
tt before and after the move, and a throwaway script compared the
element lines that ngspice expands from every deck, old code against
new, at tt, ss and ff. The tables give the figures at tt, before on
9697863 and after on the commit that moved the bench.

Ring benches
  No figure moved (ring bench and ring_alone at tt, 9697863 and
  91b2756), and the sweep's output files were byte for byte the same.
  The ring point deck holds one point, because a subcircuit for several
  points would rename every node below it that the loop and model benches
  save or edit. The ring bench took 184.7 and 168.7 CPU-seconds before
  and after, and ring_alone 78.7 and 67.0, with the machine's load.

  ===================  ===============  ===============
  Figure               Before           After
  ===================  ===============  ===============
  fmin_mhz, fmax_mhz   234, 1088        234, 1088
  overlap_min_pct      22.55            22.55
  plate_excursion_v    1.037            1.037
  divider_miscount     0 at 1089 MHz    0 at 1089 MHz
  ring_alone fmax_mhz  1092             1092
  ===================  ===============  ===============

Loopgain and model benches
  A value handed to ngspice through .param comes back a rounding step
  away from its text, because the expansion passes it on as a 16-digit
  number. At tt the tuning staircase's times moved the ring tuning by
  about 1e-10 and step_error_pct from 2.667 to 2.273, and at ss vdd read
  back off 1.71 V moved relock_us from 7.369 to 7.379 (model bench, runs
  before the fix). These two figures count whole reference cycles, so a
  tiny change can move them by a cycle. The benches now write each
  .param value into the element lines as its own text, and every output
  file of both benches at tt, and of the model bench at ss, is bit for
  bit the same as before (7ddae7f).

  ======================  =========================  =========================
  Figure                  Before                     After
  ======================  =========================  =========================
  bandwidth, MHz          0.9214 to 2.274            0.9214 to 2.274
  phase_margin_min_deg    55.58                      55.58
  lock_us, relock_us      5.695, 3.276               5.695, 3.276
  step_error_pct          2.667                      2.667
  jitter_ps               7.849                      7.849
  model bench CPU, s      633                        571
  ======================  =========================  =========================

Detector and clkout benches
  No printed figure moved at tt (9697863 and 0c47848), and the clkout
  bench's data files were bit for bit the same. Two mismatch samples of
  each bench at tt printed the same lines from the old code and the
  new. The detector's bias time now goes through an expression, which
  lands one rounding step off the old literal and moves the time points
  slightly, with every figure the same. The deck's REFCLK and reset for
  a run by hand are replaced by name in a bench run, because an .if
  block in a deck that includes the kit's model files stops ngspice on
  undefined model parameters.

  =========================  ============  ============
  Figure                     Before        After
  =========================  ============  ============
  band_error_max             1             1
  reflost_periods            1.93          1.93
  false_reflost              0             0
  runts, gated_faults        0, 0          0, 0
  duty_pct                   49.69         49.69
  detector CPU, s            198.7         146.2 to 219.8
  clkout CPU, s              149.9         156.5 to 163.5
  =========================  ============  ============

pfdcp bench
  With the clocks' edge times given through .param, mismatch_pct moved
  from 2.928 to 2.920 and spur_dbc from −86.31 to −86.09 dBc at tt, and
  with vdd through an expression at ss mismatch_pct moved from 2.552 to
  2.553 (uncommitted runs). The decks now hold the clock times as
  literals in the bench's six digits, and the bench writes the pump's
  instance, the spur's FB clock and the corner's vdd in its own digits,
  so every figure at tt, ss and ff is unchanged (d67544e). The spur run's
  FB edges rounded to six digits step the FB offset by up to 0.5 ps from
  the tenth cycle on, and the same deck with unrounded edges gives
  −85.69 dBc at tt, so about 0.6 dB of spur_dbc comes from the number
  format, far inside the specification's −35 dBc.

  =========================  ============  ============
  Figure                     Before        After
  =========================  ============  ============
  static_phase_error_ps      27.7          27.7
  mismatch_pct               2.928         2.928
  spur_dbc                   −86.31        −86.31
  window late, early, ns     0.919, 0.891  0.919, 0.891
  slip_errors                0             0
  CPU, s                     484.4         367.9
  =========================  ============  ============

Loop bench
  When the loop bench's start values first went into its decks as
  numeric .param values, the tt run moved pwfd_ref_shift_ps from 0.3232
  to 0.1544 ps, pwfd_supply_ua from 68.03 to 68.01 µA and model_2pct_us
  from 2.234 to 2.224 µs, while every other figure held. The start
  values are now quoted .param strings, which ngspice puts in as
  written, and the next tt run gave every figure unchanged (165bfa6).
  The pwfd shift moving by half on a 1e-16 V change shows that the
  figure is solver noise below about 0.5 ps. Values taken from the
  header's vdd still reach ngspice a rounding step off at ss and ff,
  which no run here has compared.

  =========================  ============  ============
  Figure                     Before        After
  =========================  ============  ============
  locked                     1             1
  model_error_pct            12.02         12.02
  early_pulses               0             0
  power_mw (pb_core)         6.50          6.50
  settle_mean_last_ps        28.5          28.5
  settling run CPU, s        1911          1597
  bench CPU, s               2733          2336
  =========================  ============  ============

Merged benches in CI
  In the CI run of 854e0b0, with every bench's decks merged, every
  figure of the ring, detector, pfdcp, clkout, loopgain and model
  benches equalled the runs before, but the loop bench's settling run at
  tt peaked one reference cycle later (0.2992 against 0.2892 µs), so
  model_error_pct read 8.477 against 12.02 (ff 52.18 against 52.19).
  The loop bench's own runs before and after its decks fitted the
  oscillator to ring points run two to a deck, where the merged ring
  code runs one point a deck, which moves the fitted tuning in its low
  digits. That cause is likely but no run has confirmed it.

  In the same run pfdcp mismatch sample 9 gave no figure: one of its
  ring points stopped on "timestep too small" at its run's last time
  point (0.99526 V in band 3). The same deck ran through twice by hand
  on the same machine, with and without an empty HOME, and through on
  half the step limit and with gear integration. A ring point that stops
  so now runs once more on half the step limit (a25626a). In the CI run
  of 6a31505 the same point of sample 9 stopped again and ran through on
  half the step, and the sample read 34.87 ps, so the stop comes with
  the CI's environment, which no run by hand has reproduced. In the CI
  run of 64867e3 the same happened, and signoff counted the sample as
  giving no value, because the bench printed the first run's ngspice
  failure before the retry.

  The loop bench's power-down operating point had no shunts, and at ff
  it failed gmin and source stepping and settled on a solution in which
  VDD took 1.47 mA in, while 99% of VDD drew 330 µA out. With the ten-
  cycle run's 10 GΩ shunts the bench was made to fail unless both sweep
  points draw current of the same sign within a fifth of each other.
  In the loop bench at ff on 5fdce38 it then failed: 183.7 µA at VDD
  and 238.3 µA at 99% of VDD. Operating points on that run's corner
  files showed why. In the second solution pb_pwfd's sampling latches
  (passa, passab) sit at their metastable point near 0.81 V, and in
  both ring stage 0 is half parked (n0 1.16 V, p0 0.23 V). A transient
  from a 1 µs supply ramp drifted from 228 to 241 µA over the next 2 µs.
  pb_core has no single power-down state, so the figure depends on
  which one the solver finds, and the failed check stopped the whole
  loop bench at ff, so that none of its rows had a figure there. The
  power-down run is out of the loop bench until every node is parked
  (listed as powerdown_state).

7. Open items found here
========================

- The searched band does not hold its lock point from one temperature
  end to the other. Searched at ss 125 C and kept at ss −40 C (1.71 V),
  band 1 at 52 MHz misses by 44% of its span, because band 1 tops at
  363 MHz cold against 433 MHz hot. Searched at ff 125 C and kept at ff
  −40 C (1.71 V), band 0 at 63 MHz misses by 13% (make crossings, model
  bench tuning and drift check, schematic). On the extracted ring the
  misses are 47.6% (band 1 at 51 MHz) and 25.2% (band 0 at 59 MHz).
- pb_bias's beta multiplier follows the mobility, so the pump unit runs
  at 1.29 µA at ss −40 C and 3.3 µA at ff 125 C against 2 µA. At ss
  −40 C the behavioural loop at 100 MHz gives no LOCK within the
  time-out, and at ff 125 C 1.71 V bandwidth reaches 4.41 MHz with
  47.9° of margin (make crossings, model bench, schematic). On the
  extracted ring the loop at ss −40 C relocks in 11.09 µs against
  10 µs, and the model bench stops at the three crossings that it runs
  before giving every figure (README, crossing table).
- With the passives against the transistors the detector bench stopped
  without bracketing its thresholds, and the pfdcp bench, which then
  took its band from a table, found none reaching 800 MHz at ff with
  high passives (make crossings, before the changes of section 4).
- The pump's replica amplifier still loses regulation above 1.15 V, and
  the UP switches run in triode at the top of the window. With
  pb_lockdet on the PFD's nets the static error under mismatch spans
  22.5 to 100.8 ps over the ten samples at tt (pfdcp bench, b043f05).
  Scratch decks of the pfdcp bench's static stage split sample 3 at
  1.033 V, with mismatch switched off device by device through copies
  of the kit's nfet and pfet subcircuits that keep every draw in its
  order (they reproduced −100.75 ps). The steering switches give
  −79 ps, the sources and mirrors −9 ps and the dummy buffer −5 ps.
  Above about 0.9 V the DN pair runs saturated, so nd sits a threshold
  below its gate and each hand-over moves nd by the pair's threshold
  difference. At 0.40 V dum stood 4.8, 8.0 and 3.9 mV above vctrl at
  tt, ss and ff, because the buffer's nmos pair is off there and both
  of its mirrors drive dum far below their diodes, and each millivolt
  moves the static error by about 5 ps. pb_lockdet's inputs move the
  charge zero by −5.6 ps (dn), −3.0 ps (fb), −1.9 ps (up) and +1.1 ps
  (ref).
  A DN pair of W = 1.2 µm, L = 0.6 µm, a 6 µA fold and a pmos-half
  mirror of W = 40 µm, L = 4 µm gave 16.3, 20.7 and 11.7 ps at tt, ss
  and ff and 20.4 to 67.4 ps over the ten samples (pfdcp bench on that
  circuit, outside CI). The loop bench at tt on it read a
  model_error_pct of 156.3 with a settling peak of −4975 ps, and the
  same change with the 12 µA fold read 150.7. At the PFD enable the
  dummy node was still near 0 V, so vctrl fell by 47 mV within 20 ns.
  In a scratch start-up deck of the present pump, vbp stands at 1.2 V
  0.4 µs after EN against 0.58 V settled, so the UP sources are off
  while the DN sinks pull dum to about 0 V between 0.4 and 0.75 µs.
  The change waits for the pump's start-up to be mended.
- pb_cp is not settled when the logic closes the loop 0.6 µs after EN
  at 100 MHz, which costs the loop bench its model agreement at ss and
  ff (section 4). A first attempt tied the replica and dummy nodes to
  vctrl through t-gates (W = 0.42 µm) while the filter is preset, so
  that both would start settled at step 5. In the loop bench at ss and
  ff on it, the settling run's start failed its own check, with vctrl
  10.9 and 11.4 mV under the filter's zero at the PFD enable. A scratch
  run of pb_bias, pb_cp and pb_lpf at ff showed the cause. The dummy
  buffer and the replica amplifier, not yet biased, drive against the
  t-gates, so 190 ns into the preset vctrl, the zero and vmid stood 65,
  16 and 29 mV under their settled 0.889 V, against 10, 18 and 8 mV
  over it without the t-gates. The t-gates were not kept. The pump's
  own bias nodes must start faster before its outputs can be held.
- A removed band unit's plate still rises above VDD (section 4).
- pb_bias's vmid divider draws 0.20 mW against a budget of about
  0.12 mW, because a Thevenin resistance of 5 kΩ must also hold at ss.
- With every control low and REFCLK stopped, pb_core has no single
  operating point (section 6), so its power-down current is not given.
  A zero-volt source in each block's supply of one such operating point
  at tt (scratch run on 9697863, outside CI) split it: pb_ring took
  109 µA and pb_pwfd 49 µA, the rest under 2 µA.
  The disabled ring leaves a stage node near 1.2 V, so a phase buffer
  conducts, and pb_pwfd's REFLOST timeout resistor and latch tails stay
  biased while en is low. A power-down of a few microamperes needs the
  ring's nodes parked at a rail and pb_pwfd's resistor switched off.
- pb_bias still makes vbn_ring (10 µA), although the ring's V-to-I no
  longer uses that port.
- The loop bench takes 31 to 40 CPU-minutes a corner with pb_lockdet on
  transistors in its settling run, and the pfdcp bench 5 to 7 a corner
  and 4 to 6 a sample, against the architecture's 16, 2 and 1.5.
