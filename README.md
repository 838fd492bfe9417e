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

The logic (pentaband_ctrl), the behavioural model with its noise budget, the flow, the C bring-up and the layout are
not built yet. signoff/pending lists them with every row that is not met.

## 1. Results

The table below gives each figure of the specification that is measured today. Every figure comes from the
schematic (junction areas and estimated wire loads, no extraction) and was made by the `signoff run` of a clean-clone
`.ci/run` (45 minutes on 8 cores; a second clean-clone run of the same circuits took 47 minutes and gave the same
figures), mismatch samples left out unless the row says so. The corners are tt (1.8 V, 27 C),
ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, −40 C, resistors and capacitors low).

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | ≤ 400 MHz | 251 | 190.1 | 353 |
| range_high | ring.fmax_mhz | ≥ 800 MHz | 1132 | 884 | 1528 |
| band_overlap | ring.overlap_min_pct | ≥ 5 % | 23.3 | 23.0 | 24.4 |
| ring_startup (own) | ring.startup_failures | 0 bands | 0 | 0 | 0 |
| preset | detector.band_error_max | ≤ 2 bands | 1 | 1 | 1 |
| preset_mismatch | detector.band_error_max, 5 samples at tt | ≤ 2 bands | 1 in every sample | | |
| reflost_detect | detector.reflost_periods | ≤ 4 periods | 2.0 | 2.67 | 1.51 |
| reflost_false | detector.false_reflost | 0 events | 0 | 0 | 0 |
| static_phase_error | pfdcp.static_phase_error_ps | ≤ 100 ps | 29.6 | 51.7 | 33.9 |
| static_phase_error_mismatch | pfdcp.static_phase_error_ps, 10 samples at tt | ≤ 100 ps | 42.6 to 216.6, 7 samples over (unmet) | | |
| reference_spur | pfdcp.spur_dbc | ≤ −35 dBc | −89.6 | −92.2 | −83.4 |
| runt_pulses | clkout.runts | 0 pulses | 0 | 0 | 0 |
| duty_cycle (stretch) | clkout.duty_pct, nominal | 48 to 52 % | 49.6 | 49.3 | 50.7 |
| duty_cycle (stretch) | clkout.duty_pct, 10 samples at tt | 48 to 52 % | 43.9 to 53.0, sample 6 unmeasured (unmet) | | |
| power | loop.power_mw, pb_core in the ten-cycle run | ≤ 14 mW | 5.90 | 4.95 | 7.02 |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | 1 |

The detector bench brackets each code threshold with probe segments at 50% duty. The largest shift of a threshold
with duty is 0.018, 0.044 and 0.057 band at tt, ss and ff, taken from the timers' own measured change between 40, 50
and 60% duty rather than from separate probes at those duties.

The loop bench's two runs give these figures. The settling run has the transistor PFD, pump, filter, bias and REFCLK
receiver around a behavioural oscillator fitted to the ring bench at the corner. The oscillator makes the divider's
200 MHz clock, which drives pb_div8's own last flip-flop, so FB reaches the PFD through the same edge as on
transistors. The run starts 50 mV off lock with FB 1 ns late and stops once the mean phase error of the last 20
reference cycles is within 5 ps of that of the 20 before, held over 20 cycles, at most 600 cycles. The ten-cycle run
has every block on transistors and starts in lock with FB 300 ps late.

| Run | Figure | tt | ss | ff |
|---|---|---|---|---|
| both | detector code, preset band, band used | 0001, 3, 3 | 0000, 4, 4 | 0011, 2, 2 |
| both | lock voltage, Kv at 800 MHz | 0.839 V, 466 MHz/V | 0.883 V, 284 MHz/V | 0.750 V, 459 MHz/V |
| settling | settled at, cycles | 3.46 µs, 344 | 4.08 µs, 406 | 2.81 µs, 279 |
| settling | mean FB error, last 20 and 20 before | 41.2, 38.2 ps | 25.8, 22.1 ps | 31.1, 30.6 ps |
| settling | largest FB error in the last 20 cycles | 42.7 ps | 27.5 ps | 31.4 ps |
| settling | largest FB period error in the last 20 cycles | 16 ppm | 19 ppm | 5 ppm |
| settling | peak error, at, 2% settling | −3132 ps, 0.27 µs, 1.98 µs | −3426 ps, 0.48 µs, 2.62 µs | −2682 ps, 0.25 µs, 1.53 µs |
| ten-cycle | ring cycles per FB period, mean error, filter charge | 8, +141 ps, +0.27 mV | 8, +352 ps, +0.50 mV | 8, −148 ps, −0.61 mV |
| both | CPU of the ten-cycle run, settling run, whole bench | 340, 764, 1731 s | 317, 823, 1758 s | 361, 541, 1721 s |

The pfdcp bench's static error at the lock voltage, interpolated between its five levels of the same run, is 27.1,
4.9 and 21.9 ps at tt, ss and ff. The settling run settles 14.1, 20.9 and 9.2 ps later than that, so the 15 ps agreement
that the architecture asks for holds at tt and ff and not at ss, which is open. A 50 ns ring run near
800 MHz takes 49.8, 51.9 and 47.3 steps per ring period at tt, ss and ff, which set the step limit of one fiftieth of
the 800 MHz period.

Every bench prints its CPU, and `make test` prints the table below from the same run. The machine was fully loaded,
so the figures are about a third above those of a bench run alone. The loop, pfdcp, detector and ring benches are
over the budget of the architecture, which is listed in signoff/pending. A two-core machine would need about
2.4 hours for the whole run.

| Bench | Runs | CPU minutes | Largest run |
|---|---|---|---|
| ring | 3 | 23.3 | 9.1 (ff) |
| detector | 8 | 47.3 | 7.9 (ff) |
| pfdcp | 13 | 101.6 | 10.7 (ff) |
| clkout | 13 (one sample stopped by its check) | 23.1 | 3.5 (ff) |
| loop | 3 | 86.8 | 29.3 (ss) |
| Total | 40 | 282.1 | |

The rows of the model, the logic, the flow and the bring-up have no figure yet.

## 2. Blocks

Each leaf cell is one file in spice/. pb_core.spice wires them with the REFCLK receiver and is not a listed cell.

| Cell | Content |
|---|---|
| pb_bias | Beta multiplier with res_high_po, start-up, power-down, vmid = 0.47·VDD |
| pb_pwfd | Two opposite-phase full-period RC timers, StrongARM latches, thermometer register, HYST, REFLOST timeout |
| pb_ring | Four pseudo-differential current-starved stages, fixed and graded switched MIM loads, phase buffers |
| pb_div8 | TSPC divide-by-2, then two kit flip-flops |
| pb_pfd | Two kit reset flip-flops, reset delay, skewed output splitters so a switch of each pump pair is always on, held in reset by en low or REFLOST |
| pb_cp | Current-steering pump, 2 µA·(icp + 1), buffered dummy branch, replica matching loop |
| pb_lpf | 27 kΩ res_high_po, 24 pF and 1.6 pF cap_mim_m3_1, preset switches to vmid |
| pb_clkout | Two-flop synchroniser, kit dlclkp gate, duty set by both ring phases, spine driver |

## 3. Use

The project needs these tools on PATH: ngspice, OpenVAF (openvaf), and `signoff`, the sign-off command installed on
the machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

Two commands do all the work:

| Command | What it does |
|---|---|
| `make sim` | Builds the behavioural oscillator and runs the closed loop at the typical corner (100 MHz reference, 800 MHz output), printing its figures |
| `make test` | Builds everything from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints the CPU of every bench run and signoff/pending |

`.ci/run` installs what these need (pytest and numpy from PyPI) and calls `make test`. signoff/pb_ring.toml holds the
drawn ring core's own row, which stays open until the ring is drawn.

## 4. Documents

doc/design_review.rst holds the faults found in the plan and the runs that cover them. doc/design_notes.rst holds
each design failure met so far, with its cause, fix and run.
