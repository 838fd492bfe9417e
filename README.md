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
                        pb_bias feeds cp, ring, pwfd, lpf and clkout
```

The logic (pentaband_ctrl, with its APB register block) is SystemVerilog in rtl/, and the behavioural model with its
noise budget runs in the model bench. The flow, the C bring-up, the datasheet and the layout are not built yet.
signoff/pending lists them with every row that is not met.

## 1. Results

The tables below give each figure of the specification that is measured today. Every figure comes from the
schematic (junction areas and estimated wire loads, no extraction) or from the model fitted to it, and was made by the
`signoff run` of a clean-clone `.ci/run` (43 minutes on 8 cores), mismatch samples left out unless the row says
so. That run ended in SIGNOFF FAIL for one reason only: signoff/pending still listed model_agreement, which the run
met at every corner. The row has been removed since. A second clean-clone run of the
commit that removed it gave the same figures, and its spec check ended OPEN; its fault reruns had not finished when
these results were written. The corners are tt (1.8 V, 27 C), ss (1.71 V,
125 C, resistors and capacitors high) and ff (1.89 V, −40 C, resistors and capacitors low).

The block benches give the rows below, all from the schematic.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | ≤ 400 MHz | 246.9 | 186.3 | 348.5 |
| range_high | ring.fmax_mhz | ≥ 800 MHz | 1122 | 874.6 | 1526 |
| band_overlap | ring.overlap_min_pct | ≥ 5 % | 24.19 | 24.46 | 25.08 |
| ring_startup (own) | ring.startup_failures | 0 bands | 0 | 0 | 0 |
| preset | detector.band_error_max | ≤ 2 bands | 1 | 1 | 1 |
| preset_mismatch | detector.band_error_max, 5 samples at tt | ≤ 2 bands | 1 in every sample | | |
| reflost_detect | detector.reflost_periods | ≤ 4 periods | 1.93 | 2.64 | 1.46 |
| reflost_false | detector.false_reflost | 0 events | 0 | 0 | 0 |
| static_phase_error | pfdcp.static_phase_error_ps | ≤ 100 ps | 14.89 | 42.0 | 17.95 |
| static_phase_error_mismatch | pfdcp.static_phase_error_ps, 10 samples at tt | ≤ 100 ps | 31.4 to 137.0, 2 samples over (unmet) | | |
| reference_spur | pfdcp.spur_dbc | ≤ −35 dBc | −77.5 | −88.6 | −78.6 |
| lock_window_late, lock_window_early (own) | pfdcp.window_late_ns, window_early_ns | 0.5 to 1.5 ns | 0.919, 0.892 | 1.244, 1.256 | 0.798, 0.706 |
| lock_window_decisions (own) | pfdcp.slip_errors | 0 cycles | 0 | 0 | 0 |
| runt_pulses | clkout.runts, 800 MHz and top of band 4 | 0 pulses | 0 | 0 | 0 |
| runt_pulses_mismatch (own) | clkout.runts, 10 samples at tt | 0 pulses | 0 in every sample | | |
| gated_low, gated_low_mismatch (own) | clkout.gated_faults, nominal and 10 samples at tt | 0 intervals | 0 | 0 | 0 |
| duty_cycle (stretch) | clkout.duty_pct, nominal | 48 to 52 % | 49.67 | 50.17 | 48.71 |
| duty_cycle (stretch) | clkout.duty_pct, 10 samples at tt | 48 to 52 % | 48.20 to 50.38 | | |

The pfdcp bench's UP and DN charge over the pulses differs by 2.9, 3.2 and 4.4% at tt, ss and ff, within the 5% of
the architecture. The detector bench brackets each code threshold to 2% at 40, 50 and 60% duty. The largest shift with
duty is 0.075 band at ss (one bracket) and none at tt and ff.

The model bench measures the blocks at the corner, fits the linear loop over every band with its pump code, runs the
behavioural loop with the logic through d_cosim (Verilator) from EN to LOCK and through a 2 µs reference stop, and
builds the noise budget. Its figures are from the model. The jitter is an estimate from simulated sensitivity and
device noise (charge kicks into the ring and .noise at 16 points of its cycle), because ngspice devices are silent
in transient.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| bandwidth_low | model.bandwidth_min_mhz | ≥ 0.3 MHz | 0.917 | 0.983 | 1.147 |
| bandwidth_high | model.bandwidth_max_mhz | ≤ 3 MHz | 2.471 | 2.401 | 2.683 |
| phase_margin | model.phase_margin_min_deg | ≥ 50° | 54.7 | 52.6 | 56.1 |
| lock_time | model.lock_us, from EN, worst case | ≤ 20 µs | 6.48 | 7.34 | 5.18 |
| relock_time | model.relock_us, worst case | ≤ 10 µs | 4.00 | 7.79 | 3.68 |
| model_step_agreement (own) | model.step_error_pct, behavioural against linear loop | ≤ 20 % | 3.57 | 2.99 | 3.85 |
| jitter | model.jitter_ps, 100 MHz reference, 800 MHz | ≤ 10 ps | 12.64 | 14.32 | 12.02 |

The relock figure at ss is the case of the second design review (100 MHz, band 4, lock point 5% below the top of the
window). The jitter row is not met: after the ring's V-to-I and bias devices were enlarged and filtered it fell from
44 to 60 ps to the figures above, and the ring's pfet reference diode and the V-to-I's fixed devices still dominate.
The pump code of each band is 4, 4, 2, 2 and 1 (10, 10, 6, 6 and 4 µA for bands 0 to 4).

`make plots` draws the figures in doc/ from the model bench of the same run: the ring's tuning per band
(model_tuning.png), the lock transient from EN (model_lock.png), the behavioural against the linear step response
(model_step.png) and the phase noise by source at each corner (phase_noise_tt.png, phase_noise_ss.png,
phase_noise_ff.png), all from the model fitted to the schematic.

The loop bench runs two transistor runs at each corner. The settling run has the transistor PFD, pump, filter,
bias, lock window and REFCLK receiver around a behavioural oscillator fitted to the ring at the corner, whose divided
clock drives pb_div8's own last flip-flop. It starts 50 mV off lock with FB 1 ns late and stops once the mean phase
error of the last 20 reference cycles is within 5 ps of that of the 20 before, held over 20 cycles. The ten-cycle run
has every block on transistors and starts in lock. The behavioural loop runs from the same start for model_error_pct.

| Run | Figure | tt | ss | ff |
|---|---|---|---|---|
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 |
| power | loop.power_mw, pb_core in the ten-cycle run (limit 14 mW at tt) | 5.91 | 4.97 | 7.07 |
| model_agreement | loop.model_error_pct (limit 20 %) | 3.79 | 2.84 | 3.94 |
| both | detector code, preset band, band used | 0001, 3, 3 | 0000, 4, 4 | 0011, 2, 2 |
| both | lock voltage, Kv at 800 MHz | 0.842 V, 436 MHz/V | 0.904 V, 335 MHz/V | 0.749 V, 507 MHz/V |
| settling | settled at, cycles | 3.44 µs, 342 | 4.36 µs, 434 | 2.72 µs, 270 |
| settling | mean FB error, last 20 and 20 before | 10.8, 7.0 ps | 11.3, 8.6 ps | 16.2, 15.1 ps |
| settling | largest FB error in the last 20 cycles | 14.0 ps | 14.7 ps | 18.4 ps |
| settling | largest FB period error in the last 20 cycles | 283 ppm | 364 ppm | 285 ppm |
| settling, model | peak error, at | −3098, −3006 ps at 0.264, 0.254 µs | −3595, −3493 ps at 0.394, 0.394 µs | −3372, −3267 ps at 0.254, 0.244 µs |
| settling, model | 2% settling | 2.17, 2.19 µs | 2.85, 2.91 µs | 1.58, 1.58 µs |
| ten-cycle | mean FB error | +352 ps | +300 ps | −60 ps |
| both | CPU of the ten-cycle run, settling run, whole bench | 305, 521, 1049 s | 284, 590, 1096 s | 409, 400, 1140 s |

The settled error lies 8.4, 7.1 and 6.5 ps from the pfdcp bench's static error at the lock voltage (interpolated
between its four levels of the same run), within the 15 ps of the architecture. pb_pwfd, pb_clkout and pb_lockdet
stand in by their pin loads in the settling run, because they would more than double its CPU, and run on transistors
in the ten-cycle run. LOCK is not yet taken from the logic in the transistor loop, so gated_until_lock has no
figure.

The logic bench (Icarus, 31 self-checking cases around a SystemVerilog model of the analog blocks, a Yosys latch
check and a reset test) gives logic.failures 0, logic.cases 31 and logic.reset_unknowns 0. Its cases include a ring
40% slow at 100 MHz (CAL_FAIL, no CLK), references of 40 and 120 MHz (lock), a steady 3 ns error (no LOCK) and a
loss in every state ending on either REFCLK level.

Three faults are planted in copies by signoff and each must be caught: the band search keeping the higher band on a
tie (logic bench), the pump code decoded in reverse in pb_cp (bandwidth_high) and the ring's band units switched in
reverse order (band_overlap). The CI run caught all three (faults, 3 of 3).

`make crossings` has run the ring bench alone once, outside CI: at ss −40 C 1.71 V it gives 189.2 to 841.5 MHz with
5.47% overlap, and at ff 125 C 1.71 V 327.7 to 1206 MHz with 18.39%. The other blocks, the passives against
transistors and the band held across temperature have not been run.

Every bench prints its CPU, and `make test` prints the table below from the same run, on a fully loaded machine.
| Bench | Runs | CPU minutes | Largest run |
|---|---|---|---|
| ring | 3 | 8.3 | 3.4 (ff) |
| detector | 8 | 48.9 | 8.4 (ff) |
| pfdcp | 13 | 43.3 | 7.9 (ff) |
| clkout | 13 | 24.7 | 2.7 (ff) |
| model | 3 | 29.5 | 10.3 (ff) |
| loop | 3 | 54.8 | 19.0 (ff) |
| logic | 1 | 0.2 | 0.2 |
| Total | 44 | 209.7 | |

The faults' reruns (the model and ring benches at three corners, the logic bench once) come on top and are not in
the table. The loop, detector, pfdcp, clkout and model benches are over the budget of the architecture on this
loaded machine, and CI took 43 minutes against 30, which is listed in signoff/pending.

## 2. Blocks

Each leaf cell is one file in spice/. pb_core.spice wires them with the REFCLK receiver and is not a listed cell.

| Cell | Content |
|---|---|
| pb_bias | Beta multiplier with res_high_po, start-up, power-down, vmid = 0.47·VDD |
| pb_pwfd | Two opposite-phase full-period RC timers, StrongARM latches, thermometer register, HYST, REFLOST timeout; the timers, latches and register stand still while measure is low |
| pb_ring | Four pseudo-differential current-starved stages, fixed and graded switched MIM loads, phase buffers, degenerated V-to-I with a filtered floor current |
| pb_div8 | TSPC divide-by-2, then two kit flip-flops |
| pb_pfd | Two kit reset flip-flops, reset delay, cross-coupled NOR and NAND switch drivers, held in reset by en low or REFLOST |
| pb_cp | Current-steering pump, 2 µA·(icp + 1), buffered dummy branch, replica matching loop |
| pb_lpf | 27 kΩ res_high_po, 24 pF and 1.6 pF cap_mim_m3_1, preset switches to vmid |
| pb_clkout | Two-flop synchroniser, kit dlclkp gate with a stateless reset side, duty set by both ring phases, spine driver |
| pb_lockdet | Lock window: kit flip-flops sample UP and DN through a replica of the PFD's clock-to-Q and reset path and three kit delay cells |

The logic in rtl/ holds the sequencer pentaband_ctrl on REFCLK, its band search, the register block on PCLK with
its two-flop synchronisers and Gray-coded counts, and a wrapper with one input and one output vector for d_cosim.

## 3. Use

The project needs these tools on PATH: ngspice, OpenVAF (openvaf), Icarus Verilog (iverilog, vvp), Verilator, Yosys
with read_slang, a C++ compiler for ngspice's vlnggen, and `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything
that failed is on signoff/pending. d_cosim runs the logic through Verilator, because its Icarus interface loads but
runs no Verilog on this machine.

Two commands do all the work:

| Command | What it does |
|---|---|
| `make sim` | Builds the behavioural oscillator and the logic library and runs the closed loop at the typical corner (100 MHz reference, 800 MHz output), printing its figures |
| `make test` | Builds everything from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the CPU of every bench run and signoff/pending |

`.ci/run` installs what these need (pytest and numpy from PyPI) and calls `make test`. `make plots` redraws the
figures in doc/ from the model bench of the last sign-off (it needs matplotlib), and `make crossings` runs the
crossing corners outside CI. signoff/pb_ring.toml holds the drawn ring core's own row, which stays open until the
ring is drawn.

## 4. Documents

doc/design_review.rst holds the faults found in the plan and the runs that cover them. doc/design_notes.rst holds
each design failure met so far, with its cause, fix and run.
