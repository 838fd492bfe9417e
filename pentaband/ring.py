# ----------------------------------------------------------------------
# ring.py   Ring oscillator frequency runs with real loads
# ----------------------------------------------------------------------

import numpy as np

from pentaband import measure, sim

BANDS = 5
FASTEST_HZ = 2.0e9
SLOWEST_HZ = 150e6
SETTLE_CYCLES = 6
MEASURE_CYCLES = 6
PER_DECK = 2
STEPS_PER_CYCLE = 50
ENABLE_S = 2e-9

DUMMY = "sky130_fd_sc_hd__inv_2"

# Band edges at 0.40 V and 1.35 V at tt, and each corner's rough speed against tt, from the scratch
# sweep of the ring. They size the runs, where a point that lands outside its run's window is run
# again on the slow settings, and pick the pfdcp bench's band, whose sweep there fails if the band
# does not reach the target.
TT_EDGES_MHZ = [(240, 415), (328, 560), (437, 735), (567, 929), (704, 1114)]
CORNER_SCALE = {"tt": 1.0, "ss": 0.72, "ff": 1.4}
WINDOW = (0.6, 1.5)


def band_bits(band):
    """band[3:0] for a band, thermometer: band0 is the first to be set."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band}")
    return [1 if bit < band else 0 for bit in range(4)]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(where, points):
    """All points as instances of pb_ring, each with pb_div8, pb_clkout and dummy phase loads."""
    if not points:
        raise ValueError("no points")
    vdd = where.vdd
    edge = 200e-12
    lines = [
        sim.preamble(where),
        sim.kit_cells(where, [DUMMY]),
        f"VDD   vdd     0   {vdd}",
        f"VEN   en_src  0   PWL(0 0 {ENABLE_S:.4g} 0 {ENABLE_S + edge:.4g} {vdd})",
        "REN   en_src  en  50",
        "VOFF  low     0   0",
        "XBIAS vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias",
        "XMCP  ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        "XMPW  ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
    ]
    for index, (band, vctrl) in enumerate(points):
        if not 0 < vctrl < vdd:
            raise ValueError(f"vctrl {vctrl} outside the supply")
        bits = band_bits(band)
        phases = " ".join(f"ph{k}_{index}" for k in range(8))
        band_nets = " ".join("vdd" if bit else "low" for bit in bits)
        lines += [
            f"VCTRL{index} vc{index} 0 {vctrl:.5g}",
            f"XRING{index} vc{index} vbn_ring en {band_nets} {phases} vdd low pb_ring",
            f"XDIV{index} ph0_{index} low fb{index} vdd low pb_div8",
            f"XOUT{index} ph0_{index} ph4_{index} low low clk{index} vdd low pb_clkout",
            f"CSPINE{index} clk{index} low 250f",
        ]
        for k in (1, 2, 3, 5, 6, 7):
            lines.append(f"XDUM{index}_{k} ph{k}_{index} low low vdd vdd dum{index}_{k} {DUMMY}")
    return "\n".join(lines) + "\n"


def analysis(cycles, slowest=SLOWEST_HZ, fastest=FASTEST_HZ):
    """Transient long enough for the slowest ring to settle and show `cycles` periods."""
    stop = ENABLE_S + (SETTLE_CYCLES + cycles) / slowest
    step = 1 / fastest / STEPS_PER_CYCLE
    return f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"


def expected(where, band, vctrl):
    """Rough frequency of a point from the table above; None at a corner with no estimate."""
    scale = CORNER_SCALE.get(where.name)
    if scale is None:
        return None
    low, high = TT_EDGES_MHZ[band]
    share = (vctrl - 0.40) / 0.95
    return scale * 1e6 * (low + share * (high - low))


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def oscillation(t, v, vdd, cycles, start):
    """Frequency of a full-swing phase over its last `cycles` periods after `start`, or None when
    the phase does not swing rail to rail there."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (len(t) == len(v) and len(t) > 1):
        raise measure.MeasureError("waveform is empty or garbled")
    late = t >= start
    if late.sum() < 2:
        raise measure.MeasureError(f"waveform ends at {t[-1]:.4g} s, before {start:.4g} s")
    window_t, window_v = t[late], v[late]
    edges = measure.crossings(window_t, window_v, vdd / 2, "rise")
    if len(edges) < cycles + 1:
        return None
    tail = window_t >= edges[-(cycles + 1)]
    if window_v[tail].max() < 0.9 * vdd or window_v[tail].min() > 0.1 * vdd:
        return None
    return measure.frequency(window_t, window_v, vdd / 2, last=cycles)


def steps_per_period(t, v, vdd, start):
    """Simulator steps per ring period, over the whole periods after `start`."""
    t = np.asarray(t, dtype=float)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise measure.MeasureError(f"only {len(edges)} rising edges after {start:.4g} s")
    steps = np.count_nonzero((t > edges[0]) & (t <= edges[-1]))
    return steps / (len(edges) - 1)


def gain(f_low, f_high, v_low, v_high):
    """Oscillator gain in Hz/V from two points, which must rise with vctrl."""
    if not (v_high > v_low and f_low > 0 and f_high > 0):
        raise measure.MeasureError(f"gain from {f_low} Hz at {v_low} V and {f_high} Hz at {v_high} V")
    return (f_high - f_low) / (v_high - v_low)


def run(where, folder, points, name="ring", cycles=MEASURE_CYCLES):
    """Frequency in Hz of every point, None where the ring did not oscillate.

    Points go PER_DECK to a deck, because the shared time step makes a deck's cost grow faster
    than its count of rings.
    """
    guesses = [expected(where, band, vctrl) for band, vctrl in points]
    order = sorted(range(len(points)), key=lambda index: guesses[index] or 0)
    groups = [[index] for index in order if guesses[index] is None]
    sized = [index for index in order if guesses[index] is not None]
    groups += [sized[first:first + PER_DECK] for first in range(0, len(sized), PER_DECK)]
    found = {}
    for number, group in enumerate(groups):
        slowest, fastest = SLOWEST_HZ, FASTEST_HZ
        if all(guesses[index] for index in group):
            slowest = WINDOW[0] * min(guesses[index] for index in group)
            fastest = min(FASTEST_HZ, WINDOW[1] * max(guesses[index] for index in group))
        found.update(_measure(where, folder, f"{name}{number}", [points[index] for index in group], group,
                              cycles, slowest, fastest))
        for index in group:
            if found[index] is None or not slowest <= found[index] <= fastest:
                found.update(_measure(where, folder, f"{name}{number}_{index}", [points[index]], [index],
                                      cycles, SLOWEST_HZ, FASTEST_HZ))
    result = [found[index] for index in range(len(points))]
    for value in result:
        if value is not None and value > FASTEST_HZ:
            raise sim.SimError(f"ring at {value / 1e6:.0f} MHz is above the {FASTEST_HZ / 1e6:.0f} MHz that sets the time step")
    return result


def _measure(where, folder, name, points, indices, cycles, slowest, fastest):
    vectors = [f"v(ph0_{index})" for index in range(len(points))]
    waves = sim.run(deck(where, points), folder, name, vectors, analysis(cycles, slowest, fastest), save=vectors)
    start = ENABLE_S + SETTLE_CYCLES / slowest
    return {index: oscillation(waves["time"], waves[vector], where.vdd, cycles, start)
            for index, vector in zip(indices, vectors)}


def frequencies(where, folder, points):
    """Ring frequency in Hz at each (band, vctrl) point, at the corner `where`."""
    result = run(where, folder, list(points))
    for (band, vctrl), value in zip(points, result):
        if value is None:
            raise sim.SimError(f"ring does not oscillate in band {band} at {vctrl} V")
    return result
