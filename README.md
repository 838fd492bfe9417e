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
schematic (junction areas and estimated wire loads, no extraction). The block rows were made by
`signoff sim signoff/pentaband.toml BENCH --corner C` for each bench and corner, mismatch samples left out unless the
row says so, and the loop rows by the `signoff run` of CI. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C,
resistors and capacitors high) and ff (1.89 V, −40 C, resistors and capacitors low).

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| range_low | ring.fmin_mhz | ≤ 400 MHz | 251 | 190.1 | 353 |
| range_high | ring.fmax_mhz | ≥ 800 MHz | 1132 | 884 | 1528 |
| band_overlap | ring.overlap_min_pct | ≥ 5 % | 23.3 | 23.0 | 24.4 |
| ring_startup (own) | ring.startup_failures | 0 bands | 0 | 0 | 0 |
| preset | detector.band_error_max | ≤ 2 bands | 1 | 1 | 1 |
| preset_mismatch | detector.band_error_max, 5 samples at tt (CI run) | ≤ 2 bands | 1 in every sample | | |
| reflost_detect | detector.reflost_periods | ≤ 4 periods | 2.0 | 2.68 | 1.5 |
| reflost_false | detector.false_reflost | 0 events | 0 | 0 | 0 |
| static_phase_error | pfdcp.static_phase_error_ps | ≤ 100 ps | 67.2 | 88.8 | 57.3 |
| static_phase_error_mismatch | pfdcp.static_phase_error_ps, 10 samples at tt (CI run) | ≤ 100 ps | 189 worst, one sample unmeasured (unmet) | | |
| reference_spur | pfdcp.spur_dbc | ≤ −35 dBc | −88.8 | −87.3 | −79.3 |
| runt_pulses | clkout.runts | 0 pulses | 0 | 0 | 0 |
| duty_cycle (stretch) | clkout.duty_pct, nominal | 48 to 52 % | 49.6 | 49.3 | 50.7 |
| duty_cycle (stretch) | clkout.duty_pct, 10 samples at tt (CI run) | 48 to 52 % | 43.9 to 53.0, one sample unmeasured (unmet) | | |
| power | loop.power_mw, pb_core in the ten-cycle run | ≤ 14 mW | 5.90 | 4.95 | 7.02 |
| lock_typical, lock_corners | loop.locked | 1 | 0 | 1 | 1 |
| (settling run) | FB error, last 20 cycles | ≤ 100 ps | 107.6 | 98.7 | 95.7 |
| (settling run) | peak error, at | | −3053 ps, 0.274 µs | −3290 ps, 0.484 µs | −2608 ps, 0.244 µs |
| (ten-cycle run) | ring cycles per FB period, filter charge | 8, sign of the mean error | 8, +0.24 mV | 8, +0.49 mV | 8, −0.71 mV |
| (loop bench) | detector code, preset band, band used | | 0001, 3, 3 | 0000, 4, 4 | 0011, 2, 2 |
| (loop bench) | CPU of the ten-cycle and settling runs | | 234 s, 1232 s | 196 s, 1173 s | 293 s, 1370 s |

Other figures of the same runs: VC at 100 MHz is 0001 at tt, 0000 at ss and 0011 at ff. A 50 ns ring run near
800 MHz takes 49.8, 51.9 and 47.3 steps per ring period at tt, ss and ff (29.9, 27.2 and 55.4 s of CPU), which set the
loop bench's step limit of one fiftieth of the 800 MHz period. In one clkout mismatch sample CLK made an edge in the
gated interval after power-up, which is open. The rows of the model, the logic, the flow and the bring-up have no
figure yet.

The loop rows come from the `signoff run` of CI. The ten-cycle run at ff started with FB 294 ps late, drifted to FB
early and ended with the filter charge falling, with a mean error of −133 ps. The CI run judged that check by the first
error and printed locked = 0 at ff; the bench now judges it by the mean error, which gives 1 from the same waveforms
(read again offline). tt misses lock by its static offset, which is listed as open. The whole `.ci/run` took
68 minutes on 8 cores, 4080 s of it in the spec check.

The loop bench uses the two runs that the specification allows where the whole transistor loop would take over 30
minutes a corner (about 2.8 hours at tt, from 508 s of CPU for 200 ns of pb_core). The ten-cycle run has every block on
transistors, starts in lock with FB 300 ps late, and must show eight ring cycles in every FB period and a change of the
loop filter's charge with the sign of the mean phase error.
The settling run has the transistor PFD, pump, filter and bias with the ring and divider replaced by behavioural models
fitted at the corner, starts 50 mV off lock with a 1 ns phase error and runs 4 µs. It leaves the detector and the output
buffer out, which signoff/pending records.

## 2. Blocks

Each leaf cell is one file in spice/. pb_core.spice wires them with the REFCLK receiver and is not a listed cell.

| Cell | Content |
|---|---|
| pb_bias | Beta multiplier with res_high_po, start-up, power-down, vmid = 0.47·VDD |
| pb_pwfd | Two opposite-phase full-period RC timers, StrongARM latches, thermometer register, HYST, REFLOST timeout |
| pb_ring | Four pseudo-differential current-starved stages, fixed and graded switched MIM loads, phase buffers |
| pb_div8 | TSPC divide-by-2, then two kit flip-flops |
| pb_pfd | Two kit reset flip-flops, reset delay, held in reset by en low or REFLOST |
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
| `make test` | Builds everything from source, runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what these need (pytest and numpy from PyPI) and calls `make test`.

## 4. Documents

doc/design_review.rst holds the faults found in the plan and the runs that cover them. doc/design_notes.rst holds
each design failure met so far, with its cause, fix and run.
