# ----------------------------------------------------------------------
# blocks.py   Block runs that the loop models are fitted to
# ----------------------------------------------------------------------

import re

import numpy as np

from pentaband import measure, ring, search, sim
from pentaband import model as linear

LOCK_LOW_HZ  = 400e6
LOCK_HIGH_HZ = 800e6
VMID_SHARE   = 0.47
WINDOW_LOW   = 0.40
WINDOW_TOP   = 0.45
CODES        = range(8)
PUMP_LEVELS  = 3
EDGE         = 50e-12

# Tuning staircase, in ring periods at each level
TUNING_LEVELS = 4
START_S       = 14e-9
FIRST_HOLD    = 7
LEVEL_HOLD    = 7
LEVEL_MEASURE = 3
GUESS_SPREAD  = 1.25

BLOCK_RUNS = ("tuning", "pump", "filter", "delays")

SPENT = {}


def simulate(deck, folder, name, vectors, analysis, save=None, osdi=()):
    """sim.run that keeps the run's own CPU seconds in SPENT, since runs share the bench's time."""
    data, SPENT[name] = sim.finish(sim.start(deck, folder, name, vectors, analysis, save, osdi))
    return data


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_TOP


def code_nets(code):
    return " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(3))


# ----------------------------------------------------------------------
# Ring tuning
# ----------------------------------------------------------------------

def tuning_levels(vdd):
    low, high = window(vdd)
    return np.linspace(low, high, TUNING_LEVELS)


def staircase(levels, holds):
    """PWL of vctrl that holds each level for its time, with 100 ps steps between."""
    points, time = [], 0.0
    for level, hold in zip(levels, holds):
        points += [(time, level), (time + hold, level)]
        time += hold + 100e-12
    return "PWL(" + " ".join(f"{t:.6g} {v:.5g}" for t, v in points) + ")", time


def step_values(levels, holds):
    """The staircase as the tuning deck's .param values, and the time that the last level ends."""
    values, time = {}, 0.0
    for index, (level, hold) in enumerate(zip(levels, holds)):
        values[f"level{index}"] = f"{level:.5g}"
        if index:
            values[f"start{index}"] = f"{time:.6g}"
        values[f"end{index}"] = f"{time + hold:.6g}"
        time += hold + 100e-12
    return values, time


def bench_deck(name, where, **params):
    """sim.deck with every {name} of a .param, and {vdd}, written out as the value's own text.

    ngspice's parameter expansion hands a value on as a 16-digit number, which it then reads a
    rounding step away from the value's own text: 1.71 V at ss and the tuning staircase's times at tt
    moved the model bench's relock and step figures by a reference cycle. Written out, each element
    line is the one that the bench gave before its decks, and a run by hand still takes the .param
    values."""
    text = sim.deck(name, where, **params)
    values = {match[1]: match[2] for match in re.finditer(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text)}
    values["vdd"] = f"{where.vdd}"

    def value(match):
        if match[1] not in values:
            raise sim.SimError(f"{name}: no value for {{{match[1]}}}")
        found = values[match[1]]
        return value(re.fullmatch(r"\{(\w+)\}", found)) if re.fullmatch(r"\{\w+\}", found) else found

    lines = [line if line.lower().startswith(".param") else re.sub(r"\{(\w+)\}", value, line)
             for line in text.split("\n")]
    return "\n".join(lines)


def replaced(deck, name, line):
    """Deck with its one element line of the given name replaced, for a net or a source that a run
    sets in the circuit that the deck holds for a run by hand."""
    pattern = re.compile(rf"(?im)^{re.escape(name)}\s.*$(?:\n\+.*$)*")
    if len(pattern.findall(deck)) != 1:
        raise sim.SimError(f"the deck holds no single line for {name}")
    return pattern.sub(lambda _: line, deck)


def band_nets(band):
    return " ".join("vdd" if bit else "low" for bit in ring.band_bits(band))


def band_tuning(where, folder, band):
    """Ring frequency of one band at every tuning level, from one run whose vctrl steps up through the
    levels. A step costs a few ring periods of settling, against a whole start-up for each point run
    alone."""
    levels = tuning_levels(where.vdd)
    guesses = [ring.expected(where, band, level) or 600e6 for level in levels]
    periods = [1 / guess for guess in guesses]
    holds = [ring.ENABLE_S + START_S + FIRST_HOLD * periods[0]] + [LEVEL_HOLD * period for period in periods[1:]]
    steps, stop = step_values(levels, holds)
    deck = bench_deck("blocks_tuning", where, **steps)
    phases = " ".join(f"ph{k}_0" for k in range(8))
    deck = replaced(deck, "XRING0", f"XRING0 vc0 en {band_nets(band)} {phases} vdd low pb_ring")
    deck += sim.kit_cells(where, [ring.DUMMY])
    step = 1 / (GUESS_SPREAD * guesses[-1]) / ring.STEPS_PER_CYCLE
    waves = simulate(deck, folder, f"tuning{band}", ["v(ph0_0)"], f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     save=["v(ph0_0)"])
    # The ring takes about 10 ns from en to its first full cycles, whatever the band.
    frequencies, ends = [], np.cumsum([hold + 100e-12 for hold in holds]) - 100e-12
    for end, guess in zip(ends, guesses):
        found = level_frequency(waves["time"], waves["v(ph0_0)"], where.vdd, end)
        if found is None or not 0.5 * guess < found < 2 * guess:
            raise sim.SimError(f"band {band}: ring frequency {found} at a tuning level, expected about {guess:.4g} Hz")
        frequencies.append(found)
    return levels, np.array(frequencies)


def level_frequency(t, v, vdd, end, periods=LEVEL_MEASURE):
    """Frequency over the last whole periods before `end`, or None without full swing there."""
    t = np.asarray(t)
    v = np.asarray(v)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges <= end]
    if len(edges) < periods + 1:
        return None
    tail = (t >= edges[-(periods + 1)]) & (t <= edges[-1])
    if v[tail].max() < 0.9 * vdd or v[tail].min() > 0.1 * vdd:
        return None
    return periods / (edges[-1] - edges[-(periods + 1)])


class Tuning:
    """One band's tuning curve, piecewise quadratic through each three neighbouring levels."""

    def __init__(self, levels, frequencies):
        self.levels = np.asarray(levels, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if len(self.levels) < 3 or self.levels.shape != self.frequencies.shape:
            raise measure.MeasureError("a tuning curve needs three levels or more")
        if np.any(np.diff(self.frequencies) <= 0) or np.any(np.diff(self.levels) <= 0):
            raise measure.MeasureError(f"tuning curve does not rise: {self.frequencies}")

    def _piece(self, voltage):
        index = int(np.clip(np.searchsorted(self.levels, voltage) - 1, 0, len(self.levels) - 3))
        index = min(index, len(self.levels) - 3)
        return np.polyfit(self.levels[index:index + 3], self.frequencies[index:index + 3], 2)

    def frequency(self, voltage):
        return float(np.polyval(self._piece(voltage), voltage))

    def gain(self, voltage):
        return float(np.polyval(np.polyder(self._piece(voltage)), voltage))

    def voltage(self, target):
        """Control voltage for a frequency inside the measured range, by bisection."""
        low, high = self.levels[0], self.levels[-1]
        if not self.frequencies[0] <= target <= self.frequencies[-1]:
            raise measure.MeasureError(f"{target / 1e6:.1f} MHz outside {self.frequencies[0] / 1e6:.1f} "
                                       f"to {self.frequencies[-1] / 1e6:.1f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def lock_spans(centres, low=LOCK_LOW_HZ, high=LOCK_HIGH_HZ):
    """Lock frequencies that the search gives each band, from every band's frequency at vmid.

    The search keeps the band whose count is nearer the target, so band b takes the lock frequencies
    between the midpoints of its centre and its neighbours'. Bands with no share of low to high are
    left out."""
    centres = list(centres)
    if len(centres) != search.BANDS or np.any(np.diff(centres) <= 0):
        raise measure.MeasureError(f"band centres {centres} do not rise")
    spans = {}
    for band, centre in enumerate(centres):
        bottom = low if band == 0 else max(low, 0.5 * (centres[band - 1] + centre))
        top = high if band == search.BANDS - 1 else min(high, 0.5 * (centre + centres[band + 1]))
        if bottom < top:
            spans[band] = (bottom, top)
    return spans


# ----------------------------------------------------------------------
# Pump, filter and delays
# ----------------------------------------------------------------------

def pump_deck(where):
    """Every code with UP on and with DN on, vctrl swept by a follower."""
    return bench_deck("blocks_pump", where)


def pump_currents(where, folder):
    """Pump current magnitude in A for every code, as (levels, {code: (up, dn)}) over the window."""
    low, high = window(where.vdd)
    step = (high - low) / (PUMP_LEVELS - 1)
    vectors = [f"i(vsense{way}{code})" for code in CODES for way in ("up", "dn")]
    data = simulate(pump_deck(where), folder, "pump", vectors, f".dc VSWEEP {low:.4g} {high + step / 2:.4g} {step:.4g}")
    levels = next(value for name, value in data.items() if name not in vectors)
    table = {}
    for code in CODES:
        up = data[f"i(vsenseup{code})"]
        down = -data[f"i(vsensedn{code})"]
        if np.any(up <= 0) or np.any(down <= 0):
            raise measure.MeasureError(f"pump code {code} gives UP {up} and DN {down} A")
        table[code] = (up, down)
    return np.asarray(levels), table


def pump_current(levels, table, code, voltage):
    """Mean of UP and DN at a control voltage, the current that sets the loop gain."""
    up, down = table[code]
    return float(np.interp(voltage, levels, 0.5 * (up + down)))


def filter_fit(where, folder):
    """R, C1 and C2 of pb_lpf at the corner, fitted to its impedance at vctrl with the preset off."""
    deck = bench_deck("blocks_filter", where, vmid=f"{VMID_SHARE * where.vdd:.5g}")
    vectors = ["real(v(vctrl))", "imag(v(vctrl))"]
    data = simulate(deck, folder, "filter", vectors, f".ac dec 6 10k 100meg")
    frequency = next(value for name, value in data.items() if name not in vectors)
    return linear.fit_filter(frequency, data[vectors[0]] + 1j * data[vectors[1]])


def delays(where, folder):
    """Delay of pb_div8 from a clock edge to FB, of pb_pfd from its input to the pump switch, and
    pb_pfd's overlap, with pb_cp as the PFD's load."""
    vdd = where.vdd
    period = 1 / 800e6
    reference = 10e-9
    deck = bench_deck("blocks_delays", where, vctrl=f"{VMID_SHARE * vdd:.5g}")
    step = period / 100
    vectors = ["v(clk)", "v(fb)", "v(ref)", "v(up)", "v(dn)"]
    data = simulate(deck, folder, "delays", vectors, f".tran {step:.4g} {3 * reference:.4g} 0 {step:.4g}", save=vectors)
    return delays_from(data, vdd)


def pulses(t, wave, vdd):
    """(rise, fall) of every whole high pulse of a wave."""
    rises = measure.crossings(t, wave, vdd / 2, "rise")
    falls = measure.crossings(t, wave, vdd / 2, "fall")
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def delays_from(data, vdd):
    """Divider delay, PFD delay from input edge to switch and the PFD's overlap, in seconds. The
    overlap is how long the later switch of each UP and DN pair stays on before the reset clears it,
    whichever of REFCLK and FB leads."""
    t = data["time"]
    clocks = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    feedbacks = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    references = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ups = measure.crossings(t, data["v(up)"], vdd / 2, "rise")
    downs = measure.crossings(t, data["v(dn)"], vdd / 2, "rise")
    if len(feedbacks) < 2 or not len(references) or not len(ups) or not len(downs):
        raise measure.MeasureError(f"{len(feedbacks)} FB, {len(references)} REFCLK, {len(ups)} UP and "
                                   f"{len(downs)} DN edges")
    divider = np.median([edge - clocks[clocks < edge][-1] for edge in feedbacks])
    up = np.median([rise - references[references < rise][-1] for rise in ups if np.any(references < rise)])
    down = np.median([rise - feedbacks[feedbacks < rise][-1] for rise in downs if np.any(feedbacks < rise)])
    widths = [(up_fall if up_rise >= down_rise else down_fall) - max(up_rise, down_rise)
              for up_rise, up_fall in pulses(t, data["v(up)"], vdd)
              for down_rise, down_fall in pulses(t, data["v(dn)"], vdd)
              if down_rise < up_fall and up_rise < down_fall]
    if not widths:
        raise measure.MeasureError("UP and DN are never on together")
    overlap = np.median(widths)
    if not (0 < divider < 2e-9 and 0 < up < 2e-9 and 0 < down < 2e-9 and 0 < overlap < 2e-9):
        raise measure.MeasureError(f"delays of {divider}, {up} and {down} s, overlap {overlap} s")
    return float(divider), float(0.5 * (up + down)), float(overlap)


# ----------------------------------------------------------------------
# Runs of a bench
# ----------------------------------------------------------------------

def submit(pool, where, folder):
    """Tuning of every band, the pump and the filter, queued in that order: {band: future}, and the
    futures of the pump and the filter."""
    tunings = {band: pool.submit(band_tuning, where, folder, band) for band in range(search.BANDS)}
    return tunings, pool.submit(pump_currents, where, folder), pool.submit(filter_fit, where, folder)


def curves_of(tunings):
    return {band: Tuning(*run.result()) for band, run in tunings.items()}


def tuning_record(curves):
    return {band: {"levels": list(curve.levels), "frequencies": list(curve.frequencies)}
            for band, curve in curves.items()}


def pump_record(levels, pumps):
    return {"levels": list(levels), "up": {code: list(pumps[code][0]) for code in CODES},
            "dn": {code: list(pumps[code][1]) for code in CODES}}


def block_cpu():
    """CPU seconds of the block runs so far, by kind, printed as a comment line."""
    spent = {name: sum(cpu for run, cpu in SPENT.items() if run.startswith(name)) for name in BLOCK_RUNS}
    print("# CPU of the block runs, s: " + ", ".join(f"{name} {value:.0f}" for name, value in spent.items()))
    return sum(spent.values())


def searched_band(curves, vmid, reference_hz):
    """Band that the search keeps for a reference, from every band's count at vmid."""
    counts = {band: search.count(curve.frequency(vmid), reference_hz) for band, curve in curves.items()}
    nearest = min(counts, key=lambda band: abs(counts[band] - search.COUNT_CYCLES))
    return search.search(nearest, counts)
