# Pentaband

Pentaband is a 400 to 800 MHz integer-N charge-pump PLL for the DDR PHY of a memory controller on SKY130. It multiplies
a 50 to 100 MHz reference by 8 with a four-stage differential current-starved ring of five bands. A pulse-width
frequency detector times the reference against res_high_po RC timers and presets the ring band before the loop closes,
so the band search starts at most two bands from its result. Every analog block is hand-written SPICE on the PDK's
devices and standard cells.

```
                       +---------+ VC[3:0], REFLOST
REFCLK --[refin]---+-->|  pwfd   |---------------------+
                   |   +---------+                     v
                   |                           +----------------+  APB (PCLK)
                   +------------------------+->| pentaband_ctrl |<-------->
                   |                        |  |   (REFCLK)     |
                   |   +-----+ UP +----+    |  +----------------+
                   +-->| pfd |--->| cp |--+ |   band[3:0] icp[2:0] preset
                       |     | DN |    |  | |   pfd_en div_rst clk_en
                   +-->|     |--->|    |  v |
                   |   +-----+    +----+ +-----+ vctrl +------+    +--------+
                   |                     | lpf |------>| ring |-+->| clkout |--> CLK
                   |                     +-----+       +------+ |  +--------+
                   |          FB        +------+                |
                   +--------------------| div8 |<---------------+
                                        +------+
                        pb_bias feeds cp and pwfd, and vmid to lpf
```

The logic (pentaband_ctrl, with its APB register block) is SystemVerilog in rtl/, taken through the stock OpenROAD
flow on sky130hd by flow/flow.sh, and the C bring-up in sw/ drives its register port from a Verilator register master
in simulation. The behavioural model with its noise budget runs in the model bench, and the linear loop in the loopgain
bench. The ring core is drawn (layout/pb_ring.py, a klayout.db script), and every bench simulates its extracted
netlist. doc/datasheet.rst is the datasheet. The re-centring trim, the pump current held over temperature and the
crossing corners are not built yet, and signoff/pending lists them with every row that is not met.

## 1. Results

The tables below give each figure of the specification that is measured today. The ring core is its extracted
layout (Magic, capacitance only) in every bench, and every other block is its schematic with junction areas and
estimated wire loads. Model figures come from the model fitted to those runs. Every figure was made by the `signoff run` of a clean-clone
`.ci/run` of commit 854e0b0 in a fresh Python virtual environment with the shared folder beside it and an empty
HOME, mismatch samples left out unless the row says so. That run passed in 73.2 minutes on 8 cores: SIGNOFF PASS for
pb_ring and SIGNOFF OPEN for pentaband, 40 of its 43 spec items met, every failure on signoff/pending, and every
planted fault caught. The commits after it add a retry of a ring point that stops on "timestep too small" and take
the power-down run out of the loop bench (below). A clean-clone `.ci/run` of 64867e3, which has both, passed in 63.1
minutes with the same verdicts, and each of its 45 judged figures equals that of 854e0b0. In it pfdcp mismatch sample 9
stopped on the same ring point and ran through on half the step, but signoff counts a run that printed an ngspice
failure as giving no value, so static_phase_error_mismatch again reads "not measured" (listed). The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and
ff (1.89 V, −40 C, resistors and capacitors low).

The block benches give the rows below. The ring rows come from the extracted ring, and every other block is its
schematic with the extracted ring beside it.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz, extracted ring | ≤ 400 MHz | 234 | 179.6 | 317.2 |
| range_high | ring.fmax_mhz, extracted ring | ≥ 800 MHz | 1088 | 867.6 | 1363 |
| band_overlap | ring.overlap_min_pct, extracted ring | ≥ 5 % | 22.55 | 20.13 | 23.6 |
| ring_startup (own) | ring.startup_failures | 0 bands | 0 | 0 | 0 |
| plate_excursion (own) | ring.plate_excursion_v, extracted ring | ≤ 0.2 V | 1.037 | 0.8693 | 1.141 |
| divider_at_top (own) | ring.divider_miscount, at ring.divider_mhz | 0 edges | 0 at 1089 MHz | 0 at 867.7 MHz | 0 at 1364 MHz |
| preset | detector.band_error_max | ≤ 2 bands | 1 | 1 | 1 |
| preset_mismatch | detector.band_error_max, 5 samples at tt | ≤ 2 bands | 1 in every sample | | |
| reflost_detect | detector.reflost_periods | ≤ 4 periods | 1.93 | 2.64 | 1.46 |
| reflost_false | detector.false_reflost | 0 events | 0 | 0 | 0 |
| static_phase_error | pfdcp.static_phase_error_ps | ≤ 100 ps | 27.7 | 57.12 | 19.81 |
| static_phase_error_mismatch | pfdcp.static_phase_error_ps, 10 samples at tt | ≤ 100 ps | 22.53 to 100.8 over nine samples (100.8 in sample 3; sample 9 stopped on a ring point, listed) | | |
| reference_spur | pfdcp.spur_dbc | ≤ −35 dBc | -86.31 | -88.89 | -89.43 |
| lock_window_late, lock_window_early (own) | pfdcp.window_late_ns, window_early_ns | 0.5 to 1.5 ns | 0.9193, 0.8914 | 1.244, 1.256 | 0.6964, 0.7067 |
| lock_window_decisions (own) | pfdcp.slip_errors | 0 cycles | 0 | 0 | 0 |
| runt_pulses | clkout.runts, 800 MHz and top of band 4 | 0 pulses | 0 | 0 | 0 |
| runt_pulses_mismatch (own) | clkout.runts, 10 samples at tt | 0 pulses | 0 in every sample | | |
| gated_low, gated_low_mismatch (own) | clkout.gated_faults, nominal and 10 samples at tt | 0 intervals | 0 | 0 | 0 |
| duty_cycle (stretch) | clkout.duty_pct, nominal | 48 to 52 % | 49.69 | 50.07 | 48.58 |
| duty_cycle (stretch) | clkout.duty_pct, 10 samples at tt | 48 to 52 % | 48.28 to 51.31 | | |

The plate row is not met: a removed band unit's plate is held at VDD while its MIM couples the node's swing, so it
rises above VDD until the keeper's drain junction clamps it (listed). Keepers to each unit's own node held every
plate within 0.134 V of the rails, but they sped up the upper bands so far that at ss the search kept bands whose
window top lies under the target, so that ring was set aside (design notes, section 4). The pfdcp bench takes its band
from the search on simulated counts at 100 MHz, as the loop bench does (bands 3, 4
and 2 with pump codes 2, 1 and 2 from the
logic's table at tt, ss and ff), and pb_lockdet loads the PFD's outputs in every stage as in pb_core. Its UP and DN
charge over the pulses differs by 2.928, 2.552 and 3.122% at tt,
ss and ff, within the 5% of the architecture, and by up to 5.24% over the samples. With pb_lockdet's load the
static error at ss is over the architecture's 50 ps nominal budget, and one of the ten samples is over the
specification's 100 ps (listed). The detector bench brackets each code threshold to 2% at 40, 50 and 60% duty. The
clkout bench runs its phase sweeps and the bisection for the offset at which a close by clk_en or REFLOST just stops
the next pulse on a replayed ring cycle, which drives pb_clkout through copies of the ring's phase buffers with their
extracted wiring. REFLOST then closes on the extracted ring itself at 800 MHz and at the top of band 4, from the
replayed offset, until the ring's own edge is bracketed. Any pulse shorter than 40% of the period counts as a runt.

The ring core is drawn in layout/pb_ring.py (doc/pb_ring_layout.png) and passes the kit's KLayout DRC deck, Magic's
full rules, netgen LVS and extraction in `signoff run signoff/pb_ring.toml`, whose planted layout slip (the band
units drawn in stage order, not the folded order) LVS catches. The core is 16,304 µm² (pb_ring.area_um2), four times
the architecture's first estimate of 4,000 µm², which the architecture now budgets as drawn, with 1433 fF of extracted wiring. Every bench simulates
Magic's extraction (capacitance only) with its parallel fingers written once each. ring_alone runs the extracted ring
alone in band 4 at the top of the window with pb_div8, pb_clkout and kit inverters on its phases.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| drawn_range_high | ring_alone.fmax_mhz, extracted ring | ≥ 800 MHz | 1092 | 870.8 | 1366 |

The table below gives how far extraction moved the ring, from the ring bench on the bare schematic (the same sizes
without wire loads, `signoff sim --schematic`, run outside CI at a509c51) to the ring bench on the extracted ring. A
band's gain is its frequency span over the control window (0.40 V to VDD − 0.45 V).

| Corner | Range, schematic | Range, extracted | Band 4 gain, schematic to extracted | Band 0 gain, schematic to extracted |
|---|---|---|---|---|
| tt | 272.8 to 1650 MHz | 234.0 to 1088 MHz (−14%, −34%) | 560 to 389 MHz/V (−31%) | 199 to 169 MHz/V (−15%) |
| ss | 209.8 to 1316 MHz | 179.6 to 867.6 MHz (−14%, −34%) | 473 to 330 MHz/V (−30%) | 169 to 139 MHz/V (−18%) |
| ff | 387.8 to 2195 MHz | 317.2 to 1363 MHz (−18%, −38%) | 703 to 448 MHz/V (−36%) | 258 to 207 MHz/V (−20%) |

The loopgain bench measures the ring's tuning in every band, the pump current of every code, pb_lpf's R and C and
the divider's and PFD's delays at the corner, and runs the linear loop at both ends and the middle of every band's
lock span with its pump code. Its figures are from the linear loop fitted to those runs. The pump-code fault reruns
this bench alone.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| bandwidth_low | loopgain.bandwidth_min_mhz | ≥ 0.3 MHz | 0.9214 | 0.6969 | 0.9932 |
| bandwidth_high | loopgain.bandwidth_max_mhz | ≤ 3 MHz | 2.274 | 2.272 | 2.373 |
| phase_margin | loopgain.phase_margin_min_deg | ≥ 50° | 55.58 | 53.54 | 54.11 |
| (crossover) | loopgain.crossover_min_mhz to crossover_max_mhz | | 0.5995 to 1.301 | 0.4507 to 1.308 | 0.6426 to 1.403 |
| (PFD overlap) | loopgain.pfd_overlap_ps | | 284.2 | 397.1 | 216.6 |

The model bench measures the same blocks and also the detector's code at 50 and 100 MHz and the REFLOST delay on
pb_pwfd, runs the behavioural loop with the logic through d_cosim (Verilator) from EN to LOCK and through a 2 µs
reference stop, a phase step against the linear loop, and the noise budget, shaped with the pump current measured at
the lock point. Its figures are from the model. The jitter is an estimate from simulated sensitivity and device noise
(32 charge kicks into the ring at evenly spread phases of its own cycle and .noise at 16 points of it), because
ngspice devices are silent in transient.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_time | model.lock_us, from EN, worst case | ≤ 20 µs | 5.695 | 6.535 | 4.475 |
| relock_time | model.relock_us, worst case | ≤ 10 µs | 3.276 | 7.369 | 2.856 |
| model_step_agreement (own) | model.step_error_pct, behavioural against linear loop | ≤ 20 % | 2.667 | 2.694 | 3.03 |
| jitter | model.jitter_ps, 100 MHz reference, 800 MHz | ≤ 10 ps | 7.849 | 9.029 | 7.632 |
| jitter_stretch (stretch) | model.jitter_ps | ≤ 7 ps | 7.849 | 9.029 | 7.632 |
| (detector) | model.vc_50mhz, vc_100mhz (VC as an integer) | | 7, 1 | 3, 0 | 15, 3 |
| (REFLOST) | model.reflost_ns | | 19.27 | 25.98 | 14.62 |
| (pump at the lock point) | model.pump_lock_ua | | 6.008 | 4.126 | 6.087 |

The relock figure at ss is the case of the second design review (100 MHz, band 4, lock point 5% below the top of the
window). At ss the 400 MHz lock point lies at the top of band 1, where crossover falls under the architecture's
0.6 MHz with a bandwidth within the specification's 0.3 MHz (listed). `make plots` draws the figures in doc/ from the
model bench: the ring's tuning per band (model_tuning.png), the lock transient from EN (model_lock.png), the
behavioural against the linear step response (model_step.png) and the phase noise by source at each corner
(phase_noise_tt.png, phase_noise_ss.png, phase_noise_ff.png), all from the model fitted to the extracted ring and the
other blocks' schematics of the CI run of 854e0b0 (`make plots` on that run's model bench).

The loop bench runs three transistor runs at each corner. In the settling run the logic drives every input of pb_core
from reset through its d_cosim bridges, with its band written over the register port to skip the search, and every
block but the oscillator and divider is on transistors, pb_lockdet included, which gives the logic its slip. The
oscillator is behavioural, fitted to the ring at the corner, and its divided clock drives pb_div8's own last
flip-flop. The preset holds vctrl at vmid until the logic's step 5; the bench then charges the filter to 50 mV under
the lock voltage by a test current in the 30 ns before the PFD enable, with the pump still off, and delays REFCLK once
so that FB's first compared edge comes 1 ns early, and it checks both at the logic's PFD enable. The run stops once
the mean phase error of the last 20 reference cycles is within 5 ps of that of the 20 before, held over 20 cycles,
and locked needs LOCK over those cycles too. pb_clkout runs on transistors in its own run, clocked by the settling
run's oscillator on the recorded vctrl and gated by the recorded clk_en and REFLOST, for early_pulses. pb_pwfd stands
in by its input gates and bias load with measure low, and a short run of the bench shows how far that moves REFCLK's
edge at the PFD. The ten-cycle run has every block on transistors and starts in lock. The behavioural loop runs from
the same start, with the divider's and PFD's delays and overlap measured at the corner, for model_error_pct.

| Run | Figure | tt | ss | ff |
|---|---|---|---|---|
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 |
| power | loop.power_mw, pb_core in the ten-cycle run plus the logic from the flow (limit 14 mW at tt) | 9.56 | 8.408 | 11.07 |
| (pb_core, logic) | loop.core_power_mw, logic_power_mw | 6.5, 3.061 | 5.348, 3.061 | 8.014, 3.061 |
| model_agreement | loop.model_error_pct (limit 20 %) | 8.477 | 170.4 | 52.18 |
| gated_until_lock | loop.early_pulses (limit 0), CLK pulses in the 60 ns after LOCK | 0, 46 | 0, 46 | 0, 46 |
| settling | LOCK from the logic after the PFD enable | 1.57 µs | 1.98 µs | 1.47 µs |
| settling | settled after the PFD enable, cycles | 3.49 µs, 349 | 4.88 µs, 488 | 2.81 µs, 281 |
| settling | mean FB error, last 20 and 20 before | 28.85, 31.33 ps | 40.2, 42.53 ps | 20.34, 19.73 ps |
| pwfd run | REFCLK edge shift, pb_pwfd's current | 0.32 ps, 68.0 µA | 0.28 ps, 57.6 µA | 0.13 ps, 80.0 µA |
| CPU | ten-cycle, settling, clkout, whole bench (s) | 322, 1703, 252, 2598 | 295, 2121, 170, 2855 | 520, 1411, 272, 2711 |

The loop figures above come from the loop bench in the CI run of 854e0b0. At tt the settling run peaked one
reference cycle later than in the loop bench's runs before and after its decks moved into files (0.2992 against
0.2892 µs), which took model_error_pct from 12.02 to 8.477. Those runs fitted the oscillator to ring points run two to
a deck, and the merged ring bench runs one to a deck, which moves the fitted tuning in its low digits; no run here has
confirmed this cause. The same run printed loop.powerdown_ua from a power-down operating point. pb_core has no
single power-down state, so the loop bench no longer gives that figure (listed as powerdown_state): at ff the operating
point at VDD and at 99% of VDD drew 183.7 and 238.3 µA, with pb_pwfd's sampling latches at their metastable point in
the second and ring stage 0 half parked in both (loop bench at ff on 5fdce38, and scratch operating points on its
corner files).

model_error_pct misses at ss and ff because pb_cp is not settled when the logic closes the loop 0.6 µs after EN:
its dummy node needs about 1.5 µs and its replica node about 3 µs from EN, so the first DN pulses move vctrl far more
than a settled pump's and at ss the run slips two cycles before it pulls in (listed, with the choice between a faster
pump start-up and a longer bias step). pb_lockdet on transistors is not the cause: the same ff run with a 1 ns window
in its place peaked within 1% of it. It roughly doubles the settling run's CPU by its device count.

The logic bench (Icarus, 31 self-checking cases around a SystemVerilog model of the analog blocks, a
Yosys latch check and a reset test) gives logic.failures 0, logic.cases 31 and
logic.reset_unknowns 0. Its cases include a ring 40% slow at 100 MHz (CAL_FAIL, no CLK),
references of 40 and 120 MHz (lock), a steady 3 ns error (no LOCK) and a loss in every state ending on either REFCLK
level.

The flow bench takes pentaband_logic through the stock OpenROAD flow on sky130hd (flow/flow.sh), repairing timing at
the kit's slow (ss 1.60 V 100 C) and fast (ff 1.95 V −40 C) libraries, and times the routed design in OpenSTA one
corner at a time with its own extraction, REFCLK at 100 MHz, PCLK at 50 MHz and a 5% derate. The bringup bench runs
the C bring-up of sw/ in a Verilator register master that ngspice drives through d_cosim beside the logic and the
behavioural loop fitted at tt, at 50 and 100 MHz, each with a band override and a 2 µs REFCLK stop. Both have no
corners and are judged at tt.

| Row | Figure | Limit | Value |
|---|---|---|---|
| flow_violations | flow.route_drc | 0 | 0 |
| flow_setup_slow, flow_hold_slow | flow.setup_slack_slow_ns, hold_slack_slow_ns | ≥ 0 ns | 0.595, 0.498 |
| flow_setup_fast, flow_hold_fast | flow.setup_slack_fast_ns, hold_slack_fast_ns | ≥ 0 ns | 2.122, 0.115 |
| flow_derate | flow.derate_pct | ≥ 5 % | 5 |
| (logic) | flow.area_um2, cells, core_area_um2, power_mw at tt | | 13,674 µm², 1283 cells, 32,619 µm² at 42%, 3.06 mW |
| bringup | bringup.failures | 0 | 0 |
| bringup_cases (own) | bringup.cases | ≥ 2 | 2 |

The clkout bench also gives CLK's 10-90% rise and fall at the 250 fF spine load on the ring at 800 MHz (time step at
most 25 ps): 232.4 and 152.3 ps at tt, 269.9 and 202.1 ps at ss, 195.3 and 108.7 ps at ff.

Four faults are planted in copies by signoff and each must be caught: the band search keeping the higher band on a
tie (logic bench), the pump code decoded in reverse in pb_cp (bandwidth_high, on the loopgain bench), the ring's band
decode fed its bits in reverse order in the schematic and the layout alike (band_overlap, on the extracted ring), and
the ring's band units drawn in stage order rather than the folded order (LVS, in signoff/pb_ring.toml). The CI run of 854e0b0 caught
all four: the three of signoff/pentaband.toml in 422 s of reruns and the layout fault of signoff/pb_ring.toml.

`make crossings` ran outside CI on the extracted ring at commit fff969f, before the changes of this landing to the
model's inputs, the noise budget, the loop and pfdcp benches, and has not been run again. The ring bench met its rows
at every crossing and the clkout bench gave no runt. The other results are below, and every failure is listed in
signoff/pending.

| Crossing | Bench | Result |
|---|---|---|
| ss −40 C 1.71 V | model | at 100 MHz the loop locks in band 4 at 1.148 V, 11.86 µs after EN, and relocks 11.09 µs after REFCLK returns, over the 10 µs of relock_time; the bench then stops on its step run, which has not settled to 2% by its last edge |
| ff 125 C 1.71 V | model | at 100 MHz the logic locks in band 2, not in band 3 to which the bench fitted its oscillator, and the bench stops |
| ff −40 C 1.71 V | model | the bench stops in the noise budget, whose kicked ring shows one crossing more than the quiet one (the lone last crossing is now dropped) |
| ss 125 C against −40 C | drift check | searched hot and held cold, band 1 at 51 MHz misses by 47.6% of its span; searched cold and held hot, band 3 at 60 MHz keeps 6.0% of the window |
| ff 125 C against −40 C, 1.71 V | drift check | searched hot and held cold, band 0 at 59 MHz misses by 25.2% of its span; searched cold and held hot, band 1 at 54 MHz keeps 8.4% |
| ss −40 C, ff 125 C 1.71 V | detector, pfdcp | band error 1 and 1, static error 57.0 and 30.4 ps |
| ss low passives, ff high passives | detector, pfdcp | the detector bench stops without bracketing its thresholds at both, the pfdcp bench (then on its band table) finds no band that reaches 800 MHz at ff, and at ss the static error is 80.0 ps |

Every bench prints its CPU, and `make test` prints the table below from the CI run of 64867e3 (its first 20 minutes
shared the machine with other work), with the faults' reruns apart.

| Bench | Runs | CPU minutes, CI run of 64867e3 | Largest run |
|---|---|---|---|
| ring | 3 | 6.9 | 2.9 (ff) |
| ring_alone (pb_ring) | 3 | 2.6 | 1.2 (ff) |
| detector | 8 | 17.9 | 2.8 (ff) |
| pfdcp | 13 | 67.6 | 6.7 (ff) |
| clkout | 13 | 24.7 | 2.8 (ff) |
| loopgain | 3 | 7.4 | 2.8 (ff) |
| model | 3 | 24.2 | 8.3 (ss) |
| loop | 3 | 119.2 | 43.5 (ss) |
| logic | 1 | 0.2 | |
| bringup | 1 | 4.4 | |
| flow | 1 | 8.6 | |
| benches | 52 | 283.8 | |
| faults' reruns: logic, loopgain, ring | 7 | 15.2 | |
| total | 59 | 299.0 | budget 200 |

The loop, pfdcp, clkout, detector, model and bringup benches are over the budget of the architecture, and with the
faults' reruns the benches take 299.0 CPU-minutes against 200 (356.6 in the run of 854e0b0 on a loaded machine), so CI
would not end within 120 minutes on a 2-core machine, and it took 63.1 minutes on 8 cores against 30 (listed as
cpu_budget).

## 2. Blocks

Each leaf cell is one file in spice/. pb_core.spice wires them with the REFCLK receiver and is not a listed cell.

| Cell | Content |
|---|---|
| pb_bias | Beta multiplier with res_high_po, start-up, power-down, vmid = 0.47·VDD |
| pb_pwfd | Two opposite-phase full-period RC timers, StrongARM latches, thermometer register, HYST, REFLOST timeout; the timers, latches and register stand still while measure is low |
| pb_ring | Four pseudo-differential current-starved stages, graded switched MIM loads (the drawn nodes' wiring is the fixed load), phase buffers, degenerated V-to-I at 1.5 times the stage current whose fixed current comes half from a resistor; drawn |
| pb_div8 | TSPC divide-by-2, then two kit flip-flops |
| pb_pfd | Two kit reset flip-flops, reset delay, cross-coupled NOR and NAND switch drivers, held in reset by en low or REFLOST |
| pb_cp | Current-steering pump, 2 µA·(icp + 1), buffered dummy branch, replica matching loop |
| pb_lpf | 27 kΩ res_high_po, 24 pF and 1.6 pF cap_mim_m3_1, preset switches to vmid |
| pb_clkout | Two-flop synchroniser that closes the gate on the ring clock, a late reset for a stopped ring, kit dlclkp gate with a stateless reset side, duty set by both ring phases, spine driver |
| pb_lockdet | Lock window: kit flip-flops sample UP and DN through a replica of the PFD's clock-to-Q and reset path and three kit delay cells |

The logic in rtl/ holds the sequencer pentaband_ctrl on REFCLK, its band search, the register block on PCLK with
its two-flop synchronisers and Gray-coded counts, and a wrapper with one input and one output vector for d_cosim.

## 3. Use

The project needs these tools on PATH: ngspice, OpenVAF (openvaf), Icarus Verilog (iverilog, vvp), Verilator, Yosys
with read_slang, OpenROAD with the stock OpenROAD flow scripts under $FLOW_HOME, a C and C++ compiler for the
bring-up and ngspice's vlnggen, Magic and Netgen (which signoff runs for the drawn ring), the
klayout Python module (in $PYTHON_EXE, or installed by `.ci/run` from PyPI), and `signoff`, the sign-off command
installed on the machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything
that failed is on signoff/pending. d_cosim runs the logic through Verilator, because its Icarus interface loads but
runs no Verilog on this machine.

Two commands do all the work, set-up included, on a machine that has the tools above and Python 3 with pip:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages of requirements.txt, builds the behavioural oscillator, the logic library and the drawn ring, and runs the closed loop at the typical corner (100 MHz reference, 800 MHz output), printing its figures |
| `make test` | Installs the same packages, builds everything from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the CPU of every bench run and of the faults' reruns, and signoff/pending |

Both depend on `make requirements`, which installs requirements.txt (numpy, matplotlib, pytest and klayout) into
the environment of `python3`, a virtual environment included. `.ci/run` installs make, rsync and g++ where they are
missing, calls `make requirements`, checks for the tools and calls `make test`. `make plots` redraws the figures in
doc/ from the model bench of the last sign-off, and `make crossings` runs the crossing corners outside CI.
`make layout-png` redraws doc/pb_ring_layout.png from the ring's GDS. signoff/pb_ring.toml holds the drawn ring
core's DRC, LVS, extraction, its own row and its layout fault. `make flow` runs the logic through the stock flow into build/flow
(the flow bench and the loop bench run it themselves when its results are older than rtl/ or flow/), and `make
area` prints the area estimate of every schematic cell.

The benches keep their circuits in plain ngspice decks in benches/decks/, and Python keeps the sweeps, the
measurements and the figures. A deck includes header.spice and cells.spice, which signoff writes into every run
folder (build/signoff/NAME/spec/BENCH/CORNER), so `ngspice DECK.cir` run there simulates it by hand with the deck's
own analysis.

## 4. Documents

doc/design_review.rst holds the faults found in the plan and the runs that cover them. doc/design_notes.rst holds
each design failure met so far, with its cause, fix and run.
