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

The logic (pentaband_ctrl, with its APB register block) is SystemVerilog in rtl/, and the behavioural model with its
noise budget runs in the model bench. The ring core is drawn (layout/pb_ring.py, a klayout.db script), and every
bench simulates its extracted netlist. The flow, the C bring-up and the datasheet are not built yet.
signoff/pending lists them with every row that is not met.

## 1. Results

The tables below give each figure of the specification that is measured today. The ring core is its extracted
layout (Magic, capacitance only) in every bench, and every other block is its schematic with junction areas and
estimated wire loads. Model figures come from the model fitted to those runs. Every figure was made by the
`signoff run` of a clean-clone `.ci/run` of commit a509c51 with the shared folder beside it and an empty HOME
(42.2 minutes on 8 cores), mismatch samples left out unless the row says so. It ended in SIGNOFF PASS for
pb_ring and SIGNOFF OPEN for pentaband, whose spec check passed 32 of 40 items with every failure on
signoff/pending. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
−40 C, resistors and capacitors low).

The block benches give the rows below. The ring rows come from the extracted ring, and every other block is its
schematic with the extracted ring beside it.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz, extracted ring | ≤ 400 MHz | 234.0 | 179.6 | 317.2 |
| range_high | ring.fmax_mhz, extracted ring | ≥ 800 MHz | 1088 | 867.6 | 1363 |
| band_overlap | ring.overlap_min_pct, extracted ring | ≥ 5 % | 22.55 | 20.13 | 23.60 |
| ring_startup (own) | ring.startup_failures | 0 bands | 0 | 0 | 0 |
| preset | detector.band_error_max | ≤ 2 bands | 1 | 1 | 1 |
| preset_mismatch | detector.band_error_max, 5 samples at tt | ≤ 2 bands | 1 in every sample | | |
| reflost_detect | detector.reflost_periods | ≤ 4 periods | 1.93 | 2.64 | 1.46 |
| reflost_false | detector.false_reflost | 0 events | 0 | 0 | 0 |
| static_phase_error | pfdcp.static_phase_error_ps | ≤ 100 ps | 18.95 | 46.98 | 15.89 |
| static_phase_error_mismatch | pfdcp.static_phase_error_ps, 10 samples at tt | ≤ 100 ps | 18.17 to 97.7 | | |
| reference_spur | pfdcp.spur_dbc | ≤ −35 dBc | −81.52 | −96.64 | −83.64 |
| lock_window_late, lock_window_early (own) | pfdcp.window_late_ns, window_early_ns | 0.5 to 1.5 ns | 0.919, 0.891 | 1.244, 1.256 | 0.696, 0.707 |
| lock_window_decisions (own) | pfdcp.slip_errors | 0 cycles | 0 | 0 | 0 |
| runt_pulses | clkout.runts, 800 MHz and top of band 4 | 0 pulses | 0 | 0 | 0 |
| runt_pulses_mismatch (own) | clkout.runts, 10 samples at tt | 0 pulses | 0 in every sample | | |
| gated_low, gated_low_mismatch (own) | clkout.gated_faults, nominal and 10 samples at tt | 0 intervals | 0 | 0 | 0 |
| duty_cycle (stretch) | clkout.duty_pct, nominal | 48 to 52 % | 49.66 | 50.00 | 48.80 |
| duty_cycle (stretch) | clkout.duty_pct, 10 samples at tt | 48 to 52 % | 48.98 to 50.90 | | |

The pfdcp bench sweeps one circuit over the control window in each mismatch sample. Its UP and DN charge over the
pulses differs by 3.0, 2.6 and 3.4% at tt, ss and ff, within the 5% of the architecture. The detector bench brackets
each code threshold to 2% at 40, 50 and 60% duty. The largest shift with duty is 0.072 band at ss (one bracket) and
none at tt and ff. The clkout bench finds the offset at which a close by clk_en or REFLOST just stops the next pulse
by bisection, to about 1 ps, and counts any pulse there shorter than 40% of the period.

The ring core is drawn in layout/pb_ring.py (doc/pb_ring_layout.png) and passes the kit's KLayout DRC deck, Magic's
full rules, netgen LVS and extraction in `signoff run signoff/pb_ring.toml`, whose planted layout slip (the band
units drawn in stage order, not the folded order) LVS catches. The core is 16,304 µm² (pb_ring.area_um2), four times
the architecture's 4,000 µm² (listed), with 1433 fF of extracted wiring. Every bench simulates Magic's extraction
(capacitance only) with its parallel fingers written once each, which gave the same ring_alone frequency as the
unmerged netlist in 57% of its CPU. ring_alone runs the extracted ring alone in band 4 at the top of the window with
pb_div8, pb_clkout and kit inverters on its phases.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| drawn_range_high | ring_alone.fmax_mhz, extracted ring | ≥ 800 MHz | 1092 | 870.8 | 1366 |

The table below gives how far extraction moved the ring, from the ring bench on the bare schematic (the same sizes
without wire loads, `signoff sim --schematic`, run outside CI) to the ring bench on the extracted ring. A band's
gain is its frequency span over the control window (0.40 V to VDD − 0.45 V).

| Corner | Range, schematic | Range, extracted | Band 4 gain, schematic to extracted | Band 0 gain, schematic to extracted |
|---|---|---|---|---|
| tt | 272.8 to 1650 MHz | 234.0 to 1088 MHz (−14%, −34%) | 560 to 389 MHz/V (−31%) | 199 to 169 MHz/V (−15%) |
| ss | 209.8 to 1316 MHz | 179.6 to 867.6 MHz (−14%, −34%) | 473 to 330 MHz/V (−30%) | 169 to 139 MHz/V (−18%) |
| ff | 387.8 to 2195 MHz | 317.2 to 1363 MHz (−18%, −38%) | 703 to 448 MHz/V (−36%) | 258 to 207 MHz/V (−20%) |

The fixed MIM share that each node carried on the schematic with estimated wire loads was removed once the drawn
nodes' wiring (21 to 25 fF each) had taken its place. The model and loop benches take Kv, and with it the bandwidth
of each pump code, and the oscillator fit from the extracted ring's own tuning runs.

The model bench measures the blocks at the corner, fits the linear loop over every band with its pump code, runs the
behavioural loop with the logic through d_cosim (Verilator) from EN to LOCK and through a 2 µs reference stop, and
builds the noise budget. Its figures are from the model. The jitter is an estimate from simulated sensitivity and
device noise (32 charge kicks into the ring at evenly spread phases of its own cycle and .noise at 16 points of it),
because ngspice devices are silent in transient.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| bandwidth_low | model.bandwidth_min_mhz | ≥ 0.3 MHz | 0.921 | 0.697 | 0.993 |
| bandwidth_high | model.bandwidth_max_mhz | ≤ 3 MHz | 2.274 | 2.272 | 2.373 |
| phase_margin | model.phase_margin_min_deg | ≥ 50° | 55.6 | 53.5 | 54.1 |
| lock_time | model.lock_us, from EN, worst case | ≤ 20 µs | 6.28 | 7.62 | 4.66 |
| relock_time | model.relock_us, worst case | ≤ 10 µs | 3.88 | 7.56 | 2.94 |
| model_step_agreement (own) | model.step_error_pct, behavioural against linear loop | ≤ 20 % | 2.27 | 2.69 | 3.03 |
| jitter | model.jitter_ps, 100 MHz reference, 800 MHz | ≤ 10 ps | 7.83 | 9.16 | 7.68 |
| jitter_stretch (stretch) | model.jitter_ps | ≤ 7 ps | 7.83 | 9.16 | 7.68 |

The relock figure at ss is the case of the second design review (100 MHz, band 4, lock point 5% below the top of the
window). Of the jitter, the ring gives 7.46, 8.68 and 7.42 ps at tt, ss and ff, the pump 1.58, 1.80 and 1.27 ps and
the filter 1.74, 2.30 and 1.52 ps. The ring's V-to-I runs at 1.5 times the current that the stages need, which took
the jitter at ss on the extracted ring from 9.97 to 9.16 ps. The jitter row holds at ss with 0.84 ps to spare. At
800 MHz the loop locks in band 3, 4 and 2 at tt, ss and ff, at 0.929, 0.913 and 0.950 V with Kv of 338, 301 and
333 MHz/V. The pump code of each band is 4, 4, 2, 2 and 1 (10, 10, 6, 6 and 4 µA for bands 0 to 4). At ss the 400 MHz
lock point lies at the top of band 1 (1.23 V, Kv 68.9 MHz/V), where crossover falls to 0.45 MHz, under the
architecture's 0.6 to 1.5 MHz, with a bandwidth of 0.70 MHz against the specification's 0.3 MHz (listed).

`make plots` draws the figures in doc/ from the model bench of the same run: the ring's tuning per band
(model_tuning.png), the lock transient from EN (model_lock.png), the behavioural against the linear step response
(model_step.png) and the phase noise by source at each corner (phase_noise_tt.png, phase_noise_ss.png,
phase_noise_ff.png), all from the model fitted to the extracted ring and the other blocks' schematics.

The loop bench runs two transistor runs at each corner. The settling run has the transistor PFD, pump, filter,
bias and REFCLK receiver around a behavioural oscillator fitted to the ring at the corner, whose divided clock drives
pb_div8's own last flip-flop. The logic runs beside the core through d_cosim from reset, with its band written over
the register port, and its LOCK counts slip from a 1 ns window on the PFD's inputs, which stands in for pb_lockdet.
The run starts 50 mV off lock with FB 1 ns late and stops once the mean phase error of the last 20 reference cycles is
within 5 ps of that of the 20 before, held over 20 cycles, and locked needs LOCK over those cycles too. The ten-cycle
run has every block on transistors and starts in lock. The behavioural loop runs from the same start for
model_error_pct.

| Run | Figure | tt | ss | ff |
|---|---|---|---|---|
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 |
| power | loop.power_mw, pb_core in the ten-cycle run (limit 14 mW at tt) | 6.50 | 5.35 | 7.99 |
| model_agreement | loop.model_error_pct (limit 20 %) | 2.34 | 2.56 | 3.61 |
| both | detector code, preset band, band used | 0001, 3, 3 | 0000, 4, 4 | 0011, 2, 2 |
| both | lock voltage, Kv at 800 MHz | 0.919 V, 322 MHz/V | 0.906 V, 315 MHz/V | 0.939 V, 304 MHz/V |
| settling | LOCK from the logic after the PFD enable | 1.63 µs | 2.04 µs | 1.59 µs |
| settling | settled at, cycles | 3.34 µs, 332 | 4.35 µs, 433 | 3.03 µs, 301 |
| settling | mean FB error, last 20 and 20 before | 10.5, 7.7 ps | 13.2, 10.4 ps | 16.2, 19.1 ps |
| settling | largest FB error in the last 20 cycles | 12.4 ps | 16.8 ps | 18.5 ps |
| settling | largest FB period error in the last 20 cycles | 259 ppm | 390 ppm | 352 ppm |
| settling, model | peak error, at | −2845, −2778 ps at 0.334, 0.334 µs | −3527, −3436 ps at 0.414, 0.414 µs | −2919, −2866 ps at 0.364, 0.374 µs |
| settling, model | 2% settling | 2.10, 2.11 µs | 2.82, 2.88 µs | 1.38, 1.43 µs |
| ten-cycle | mean FB error | +240 ps | +333 ps | +273 ps |
| both | CPU of the ten-cycle run, settling run, whole bench | 370, 645, 1271 s | 331, 729, 1273 s | 581, 591, 1468 s |

The settled error lies 5.1, 7.7 and 8.2 ps from the pfdcp bench's static error at the lock voltage (interpolated
between its four levels of the same run), within the 15 ps of the architecture. pb_pwfd and pb_clkout stand in by
their pin loads in the settling run, because they would more than double its CPU, and run on transistors in the
ten-cycle run with pb_lockdet. So the settling run has no CLK, and gated_until_lock (early_pulses) has no figure.

The logic bench (Icarus, 31 self-checking cases around a SystemVerilog model of the analog blocks, a Yosys latch
check and a reset test) gives logic.failures 0, logic.cases 31 and logic.reset_unknowns 0. Its cases include a ring
40% slow at 100 MHz (CAL_FAIL, no CLK), references of 40 and 120 MHz (lock), a steady 3 ns error (no LOCK) and a
loss in every state ending on either REFCLK level.

Four faults are planted in copies by signoff and each must be caught: the band search keeping the higher band on a
tie (logic bench), the pump code decoded in reverse in pb_cp (bandwidth_high), the ring's band decode fed its bits in
reverse order in the schematic and the layout alike (band_overlap, on the extracted ring), and the ring's band units
drawn in stage order rather than the folded order (LVS, in signoff/pb_ring.toml). The CI run caught all four (faults,
3 of 3 in 813 s for pentaband and 1 of 1 for pb_ring).

`make crossings` ran outside CI on the extracted ring at commit fff969f. The ring bench meets its rows at ss −40 C
1.71 V (166.1 to 824.6 MHz, overlap 8.0%), ff 125 C 1.71 V (301.4 to 1149 MHz, 20.5%), ss with low passives (270.9
to 936.8 MHz, 10.1%) and ff with high passives (204.1 to 1207 MHz, 28.3%), and the clkout bench gives no runt at any
crossing. The other results are below, and every failure is listed in signoff/pending.

| Crossing | Bench | Result |
|---|---|---|
| ss −40 C 1.71 V | model | at 100 MHz the loop locks in band 4 at 1.148 V, 11.86 µs after EN, and relocks 11.09 µs after REFCLK returns, over the 10 µs of relock_time; the bench then stops on its step run, which has not settled to 2% by its last edge |
| ff 125 C 1.71 V | model | at 100 MHz the logic locks in band 2, not in band 3 to which the bench fitted its oscillator, and the bench stops |
| ff −40 C 1.71 V | model | the bench stops in the noise budget, whose kicked ring shows one crossing more than the quiet one |
| ss 125 C against −40 C | drift check | searched hot and held cold, band 1 at 51 MHz misses by 47.6% of its span; searched cold and held hot, band 3 at 60 MHz keeps 6.0% of the window |
| ff 125 C against −40 C, 1.71 V | drift check | searched hot and held cold, band 0 at 59 MHz misses by 25.2% of its span; searched cold and held hot, band 1 at 54 MHz keeps 8.4% |
| ss −40 C, ff 125 C 1.71 V | detector, pfdcp | band error 1 and 1, static error 57.0 and 30.4 ps |
| ss low passives, ff high passives | detector, pfdcp | the detector bench stops without bracketing its thresholds at both, the pfdcp bench finds no band that reaches 800 MHz in its table at ff, and at ss the static error is 80.0 ps |

Every bench prints its CPU, and `make test` prints the table below from the same run, on a fully loaded machine.

| Bench | Runs | CPU minutes | Largest run |
|---|---|---|---|
| ring | 3 | 6.8 | 2.7 (ff) |
| ring_alone (pb_ring.toml) | 3 | 3.2 | 1.4 (ff) |
| detector | 8 | 20.0 | 3.2 (ff) |
| pfdcp | 13 | 19.0 | 3.4 (ff) |
| clkout | 13 | 22.6 | 2.5 (ff) |
| model | 3 | 37.8 | 12.9 (ff) |
| loop | 3 | 66.9 | 24.5 (ff) |
| logic | 1 | 0.2 | 0.2 |
| Total | 47 | 176.3 | |

The faults' reruns (the model bench and the ring bench with its extraction at three corners, the logic bench once)
come on top and took 813 s of wall time after the spec check's 1629 s, and the drawn ring's configuration ran beside
them (DRC, LVS and extraction in under 30 s). The model bench runs two ngspice runs at a time and the loop bench its
settling and ten-cycle runs side by side. The loop bench (21.2 to 24.5 minutes a corner against 15), the model bench
(12.2 to 12.9 minutes against 10) and the clkout bench (1.7 minutes a run on average against 1) are over the budget of
the architecture on this loaded machine, and CI took 42.2 minutes against 30, which is listed in signoff/pending.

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
with read_slang, a C++ compiler for ngspice's vlnggen, Magic and Netgen (which signoff runs for the drawn ring), the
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
core's DRC, LVS, extraction, its own row and its layout fault.

## 4. Documents

doc/design_review.rst holds the faults found in the plan and the runs that cover them. doc/design_notes.rst holds
each design failure met so far, with its cause, fix and run.
