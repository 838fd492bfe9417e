# ----------------------------------------------------------------------
# ring.py   Ring oscillator frequency runs with real loads
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from pentaband import measure, sim

BANDS = 5
FASTEST_HZ = 2.0e9
SLOWEST_HZ = 150e6
SETTLE_CYCLES = 6
MEASURE_CYCLES = 6
STEPS_PER_CYCLE = 50
ENABLE_S = 2e-9

DUMMY = "sky130_fd_sc_hd__inv_2"

# Band edges at 0.40 V and 1.35 V at tt, and each corner's rough speed against tt, from the scratch
# sweep of the ring. They size the runs, where a point that lands outside its run's window is run
# again on the slow settings.
TT_EDGES_MHZ = [(240, 415), (328, 560), (437, 735), (567, 929), (704, 1114)]
PROCESS_SCALE = {"tt": 1.0, "ss": 0.72, "ff": 1.4}
WINDOW = (0.6, 1.5)


def band_bits(band):
    """band[3:0] for a band, thermometer: band0 is the first to be set."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band}")
    return [1 if bit < band else 0 for bit in range(4)]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

KIT_LIBRARY = '.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"'
RING_LINE = re.compile(r"(?m)^(XRING0\s+vc0\s+en)((?:\s+\S+){4})(\s+ph0_0\s.*)$")


def with_kit_cells(text, where, names):
    """Deck text with its include of the kit's whole cell library, there for a run by hand, replaced by
    the named kit cells that the corner's netlist lacks."""
    if text.count(KIT_LIBRARY) != 1:
        raise sim.SimError("the deck holds no single include of the kit cell library")
    return text.replace(KIT_LIBRARY, sim.kit_cells(where, names).strip())


def with_band(text, band_nets):
    """Deck text with band0 to band3 of XRING0 on the given nets."""
    if len(band_nets.split()) != 4:
        raise ValueError(f"band nets {band_nets!r}")
    text, count = RING_LINE.subn(lambda match: f"{match[1]} {band_nets}{match[3]}", text)
    if count != 1:
        raise sim.SimError("the deck holds no single XRING0 line")
    return text


def _split(text):
    """(supplies and bias, ring point) of ring_point's text, cut at VCTRL0."""
    lines = text.strip().split("\n")
    starts = [number for number, line in enumerate(lines) if line.startswith("VCTRL0 ")]
    if len(starts) != 1:
        raise sim.SimError("the ring point deck holds no single VCTRL0 line")
    return lines[:starts[0]], lines[starts[0]:]


def deck(where, points):
    """The ring point deck for one (band, vctrl) point: pb_ring with pb_div8, pb_clkout and dummy phase
    loads on pb_bias, en rising at ENABLE_S."""
    if len(points) != 1:
        raise ValueError(f"{len(points)} points, where a deck holds one")
    (band, vctrl), = points
    if not 0 < vctrl < where.vdd:
        raise ValueError(f"vctrl {vctrl} outside the supply")
    text = sim.deck("ring_point", where, enable=ENABLE_S, vctrl=f"{vctrl:.5g}")
    return with_band(with_kit_cells(text, where, [DUMMY]), _ties(band))


def _ties(band):
    return " ".join("vdd" if bit else "low" for bit in band_bits(band))


def _supplies(where, enable=ENABLE_S):
    """Lines of the ring point deck ahead of its point: includes, kit cells, supplies and bias."""
    text = with_kit_cells(sim.deck("ring_point", where, enable=enable), where, [DUMMY])
    return _split(text)[0]


def _instance(index, band_nets):
    """Lines of the ring point deck's point after VCTRL0, band0 to band3 of XRING0 on `band_nets`."""
    if index != 0:
        raise ValueError(f"point {index}, where the ring point deck holds point 0 alone")
    text = with_band((sim.DECKS / "ring_point.cir").read_text(), band_nets)
    point = _split(text)[1][1:]
    return [line for line in point if line.strip() and not line.startswith(("*", "."))]


def analysis(cycles, slowest=SLOWEST_HZ, fastest=FASTEST_HZ):
    """Transient long enough for the slowest ring to settle and show `cycles` periods."""
    stop = ENABLE_S + (SETTLE_CYCLES + cycles) / slowest
    step = 1 / fastest / STEPS_PER_CYCLE
    return f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"


def expected(where, band, vctrl):
    """Rough frequency of a point from the table above; None for a process with no estimate."""
    scale = PROCESS_SCALE.get(where.process)
    if scale is None:
        return None
    return scale * _typical(band, vctrl)


def _typical(band, vctrl):
    low, high = TT_EDGES_MHZ[band]
    share = (vctrl - 0.40) / 0.95
    return 1e6 * (low + share * (high - low))


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def oscillation(t, v, vdd, cycles, start, stop=None, settle=0):
    """Frequency of a full-swing phase over its last `cycles` periods between `start` and `stop`, or
    None when the phase does not swing rail to rail there or shows fewer than `settle` rising edges
    ahead of those periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (len(t) == len(v) and len(t) > 1):
        raise measure.MeasureError("waveform is empty or garbled")
    late = (t >= start) & (t <= (t[-1] if stop is None else stop))
    if late.sum() < 2:
        raise measure.MeasureError(f"waveform from {t[0]:.4g} to {t[-1]:.4g} s misses {start:.4g} to {stop} s")
    window_t, window_v = t[late], v[late]
    edges = measure.crossings(window_t, window_v, vdd / 2, "rise")
    if len(edges) < settle + cycles + 1:
        return None
    tail = window_t >= edges[-(cycles + 1)]
    if window_v[tail].max() < 0.9 * vdd or window_v[tail].min() > 0.1 * vdd:
        return None
    return measure.frequency(window_t, window_v, vdd / 2, last=cycles)


def settled(t, v, vdd, cycles, start, settle, tolerance):
    """Frequency over the last `cycles` periods after `start`, once it agrees within `tolerance` with the
    `cycles` periods before them, or None while it does not or the phase does not swing rail to rail.
    The first `settle` rising edges after `start` are never used."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (len(t) == len(v) and len(t) > 1):
        raise measure.MeasureError("waveform is empty or garbled")
    if not (cycles > 0 and cycles % 2 == 0 and 0 < tolerance < 0.1):
        raise measure.MeasureError(f"{cycles} cycles to a tolerance of {tolerance}")
    late = t >= start
    if late.sum() < 2:
        raise measure.MeasureError(f"waveform ends at {t[-1]:.4g} s, before {start:.4g} s")
    window_t, window_v = t[late], v[late]
    edges = measure.crossings(window_t, window_v, vdd / 2, "rise")
    if len(edges) < settle + 2 * cycles + 1:
        return None
    tail = window_t >= edges[-(2 * cycles + 1)]
    if window_v[tail].max() < 0.9 * vdd or window_v[tail].min() > 0.1 * vdd:
        return None
    before = cycles / (edges[-(cycles + 1)] - edges[-(2 * cycles + 1)])
    last = cycles / (edges[-1] - edges[-(cycles + 1)])
    if abs(last - before) > tolerance * last:
        return None
    return float(last)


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

    Each point runs in its own deck on a time step and length from its estimate, and again on the
    slow settings where it lands outside that window.
    """
    guesses = [expected(where, band, vctrl) for band, vctrl in points]
    order = sorted(range(len(points)), key=lambda index: guesses[index] or 0)
    found = {}
    for number, index in enumerate(order):
        slowest, fastest = SLOWEST_HZ, FASTEST_HZ
        if guesses[index]:
            slowest = WINDOW[0] * guesses[index]
            fastest = min(FASTEST_HZ, WINDOW[1] * guesses[index])
        found[index] = _measure(where, folder, f"{name}{number}", points[index], cycles, slowest, fastest)
        if found[index] is None or not slowest <= found[index] <= fastest:
            found[index] = _measure(where, folder, f"{name}{number}_{index}", points[index], cycles,
                                    SLOWEST_HZ, FASTEST_HZ)
    result = [found[index] for index in range(len(points))]
    for value in result:
        if value is not None and value > FASTEST_HZ:
            raise sim.SimError(f"ring at {value / 1e6:.0f} MHz is above the {FASTEST_HZ / 1e6:.0f} MHz that sets the time step")
    return result


def point_run(where, folder, name, point, vectors, cycles, slowest, fastest):
    """One point's deck run on the time step and length of its window.

    In one CI run a ring point of a mismatch sample stopped on "timestep too small" at its run's
    very last time point, and the same deck ran through when run again by hand, on its own step limit
    and on half of it. A run that stops so is therefore made once more on half the step.
    """
    try:
        return sim.run(deck(where, [point]), folder, name, vectors, analysis(cycles, slowest, fastest),
                       save=vectors)
    except sim.SimError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"# {name}: {error}; run again on half the step limit")
        return sim.run(deck(where, [point]), folder, f"{name}_fine", vectors,
                       analysis(cycles, slowest, 2 * fastest), save=vectors)


def _measure(where, folder, name, point, cycles, slowest, fastest):
    waves = point_run(where, folder, name, point, ["v(ph0_0)"], cycles, slowest, fastest)
    start = ENABLE_S + SETTLE_CYCLES / slowest
    return oscillation(waves["time"], waves["v(ph0_0)"], where.vdd, cycles, start)


def frequencies(where, folder, points):
    """Ring frequency in Hz at each (band, vctrl) point, at the corner `where`."""
    result = run(where, folder, list(points))
    for (band, vctrl), value in zip(points, result):
        if value is None:
            raise sim.SimError(f"ring does not oscillate in band {band} at {vctrl} V")
    return result


# ----------------------------------------------------------------------
# Band sweep
# ----------------------------------------------------------------------

SWEEP_CYCLES = 2
SETTLED = 1.5e-3
START_SETTLE = 1
STEP_SETTLE = 1
START_S = 20e-9
SWEEP_ENABLE_S = 0.2e-9
# Step margins over the estimate of a band's top: for band 0 from the corner's rough speed, and
# for the bands above from the band below, whose ratio to the typical table has differed from the
# next band's by under 2% at tt, ss and ff.
FIRST_MARGIN = 1.2
BAND_MARGIN = 1.03
SWEEP_CLEAR = 1.1
ALONE_CYCLES = 6
DIVIDE = 8
DIVIDER_PERIODS = 2


def sweep(where, folder, low, high, name="sweep"):
    """(frequency at low, frequency at high) in Hz for every band, None where the ring did not oscillate,
    with the Sweep record of plate excursions and the divider's count at the top of band 4.

    One ngspice runs the bands one after another, each in its own transient from the operating point
    with en low. The ring starts through en at `low`, and once two successive groups of SWEEP_CYCLES
    periods agree within SETTLED, vctrl steps to `high` in the same transient and the ring runs until
    the same holds there. The ring's bias settles over several nanoseconds after en and after a step
    of vctrl, so the fast bands take more cycles than the slow ones.
    """
    if not 0 < low < high < where.vdd:
        raise ValueError(f"levels {low} and {high} V")
    scale = [PROCESS_SCALE.get(where.process, 1.0)] * 2
    margin = FIRST_MARGIN
    result = []
    session = _Session(where, folder, name)
    try:
        for band in range(BANDS):
            typical = [_typical(band, low), _typical(band, high)]
            fastest = margin * scale[1] * typical[1]
            top = band == BANDS - 1
            found, outran = session.band(band, (low, high), scale[0] * typical[0], fastest, top)
            if outran:
                # The low end showed the band too fast for its step, so it is run again on a step
                # from the low end's figure, which wastes only the low end's coarse steps.
                fastest = BAND_MARGIN * outran
                found, _ = session.band(band, (low, high), found[0], fastest, top)
            if found[1] is not None and found[1] > fastest:
                # The time step is one fiftieth of the fastest period, so a ring faster than its
                # estimate is run again on a step sized from its own figure.
                fastest = BAND_MARGIN * found[1]
                found, _ = session.band(band, (low, high), found[0], fastest, top)
                if found[1] is not None and found[1] > fastest:
                    raise sim.SimError(f"band {band} at {found[1] / 1e6:.0f} MHz outruns its time step")
            # The estimates only rise, so that a band that runs slow, as under a fault in the band
            # switches, cannot push the next band past its step and into a rerun.
            for level in (0, 1):
                if found[level] is not None:
                    scale[level] = max(scale[level], found[level] / typical[level])
            margin = BAND_MARGIN
            result.append(found)
    except BaseException:
        session.kill()
        raise
    session.close()
    return result, session.record


class _Session:
    """One ring instance in ngspice's pipe mode, run on by chunks of cycles."""

    def __init__(self, where, folder, name):
        self.where = where
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.chunks = 0
        self.data = self.folder / f"{name}.dat"
        text = with_kit_cells(sim.deck("ring_sweep", where, enable=SWEEP_ENABLE_S), where, [DUMMY])
        self.stressed = [f"v(xring0.{node})" for node in stress_nodes()]
        self.record = Sweep()
        lines = [f"* {name}", text.strip(), ".save v(ph0_0) v(fb0) " + " ".join(self.stressed), ".control",
                 "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "option klu",
                 ".endc", ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)

    def band(self, band, levels, bottom, fastest, divider=False):
        """Frequencies at both levels of one band from a fresh transient, with `bottom` the estimate at
        the low level, and the top that the low level's figure points to where that is clearly above
        `fastest`, in which case the high level is not run. Every transient adds its band's plate
        excursion to the record, and with `divider` the ring runs on at the settled high level until
        pb_div8 has made DIVIDER_PERIODS periods there, whose count goes to the record."""
        vdd = self.where.vdd
        step = 1 / fastest / STEPS_PER_CYCLE
        spread = _typical(band, levels[1]) / _typical(band, levels[0])
        guess = [bottom, min(bottom * spread, fastest)]
        scale = guess[0] / _typical(band, levels[0])
        room = [(START_SETTLE + 2 * SWEEP_CYCLES + 1) / guess[0],
                (STEP_SETTLE + 2 * SWEEP_CYCLES + 1) / guess[1]]
        limits = [SWEEP_ENABLE_S + 3 * START_S / scale + 3 * room[0]]
        limits.append(limits[0] + 4 * room[1] + 3 * START_S / scale)
        commands = [f"alter VBAND{bit} dc={vdd if on else 0}" for bit, on in enumerate(band_bits(band))]
        commands.append(f"alter VCTRL0 dc={levels[0]:.5g}")
        start = f"tran {step:.4g} {limits[1]:.4g} 0 {step:.4g}"
        waves = self._advance(commands, start, SWEEP_ENABLE_S + START_S / scale + room[0])

        # start-up from rest at the low level
        found = [None, None]
        while True:
            found[0] = settled(waves["time"], waves["v(ph0_0)"], vdd, SWEEP_CYCLES, SWEEP_ENABLE_S,
                               START_SETTLE, SETTLED)
            if found[0] is not None or waves["time"][-1] >= limits[0]:
                break
            waves = self._advance([], "resume", waves["time"][-1] + 1 / guess[0])
        if found[0] is None:
            self._stress(band)
            self._unsettled(band, waves, SWEEP_ENABLE_S, levels[0])
            return found, None
        if found[0] * spread > SWEEP_CLEAR * fastest:
            self._stress(band)
            return found, found[0] * spread

        # step to the high level
        switch = waves["time"][-1]
        waves = self._advance([f"alter VCTRL0 dc={levels[1]:.5g}"], "resume", switch + room[1])
        while True:
            found[1] = settled(waves["time"], waves["v(ph0_0)"], vdd, SWEEP_CYCLES, switch,
                               STEP_SETTLE, SETTLED)
            if found[1] is not None or waves["time"][-1] >= limits[1] - step:
                break
            waves = self._advance([], "resume", min(waves["time"][-1] + 1 / guess[1], limits[1] - step))
        if found[1] is None:
            self._stress(band)
            self._unsettled(band, waves, switch, levels[1])
            return found, None

        # pb_div8 at the settled high level
        if divider:
            settle = waves["time"][-1]
            self._advance([], "resume", settle + (DIVIDE * DIVIDER_PERIODS + 2) / found[1])
            self._stress(band, settle)
        else:
            self._stress(band)
        return found, None

    def _stress(self, band, divider_from=None):
        """Add the band's plate excursion over its whole transient to the record, and with
        `divider_from` pb_div8's count from then on."""
        data = self.folder / f"{self.name}.stress.dat"
        marker = self.folder / f"{self.name}.stress{band}.done"
        data.unlink(missing_ok=True)
        vectors = ["v(ph0_0)", "v(fb0)"] + self.stressed
        self._send([f"wrdata {data}.tmp " + " ".join(vectors), f"shell mv {data}.tmp {data}", f"shell touch {marker}"])
        while not marker.exists():
            if self.process.poll() is not None:
                raise sim.SimError(f"{self.name}: ngspice ended writing band {band}'s plates; see {self.log.name}")
            time.sleep(0.02)
        marker.unlink()
        waves = sim.read(data, vectors)
        volts, node = excursion({name: waves[name] for name in self.stressed}, self.where.vdd)
        self.record.add_excursion(band, volts, node)
        if divider_from is not None:
            t, clock, divided = waves["time"], waves["v(ph0_0)"], waves["v(fb0)"]
            late = t >= divider_from
            self.record.divider = (miscount(t, clock, divided, self.where.vdd / 2, divider_from),
                                   measure.frequency(t[late], clock[late], self.where.vdd / 2))

    def _unsettled(self, band, waves, start, level):
        """A ring that swings but never settles is no pass and no start-up failure."""
        if oscillation(waves["time"], waves["v(ph0_0)"], self.where.vdd, SWEEP_CYCLES, start) is not None:
            raise sim.SimError(f"band {band} at {level:.3g} V did not settle to {SETTLED:.1%} by "
                               f"{waves['time'][-1]:.4g} s")

    def _advance(self, commands, go, until):
        self.chunks += 1
        marker = self.folder / f"{self.name}.chunk{self.chunks}.done"
        self.data.unlink(missing_ok=True)
        self._send(commands + [
            "delete all",
            f"stop when time > {until:.12g}",
            go,
            f"wrdata {self.data}.tmp v(ph0_0)",
            f"shell mv {self.data}.tmp {self.data}",
            f"shell touch {marker}",
        ])
        while not marker.exists():
            if self.process.poll() is not None:
                raise sim.SimError(f"{self.name}: ngspice ended in chunk {self.chunks}; see {self.log.name}")
            time.sleep(0.02)
        marker.unlink()
        waves = sim.read(self.data, ["v(ph0_0)"])
        if np.any(np.diff(waves["time"]) <= 0):
            raise sim.SimError(f"{self.name}: chunk {self.chunks} holds times out of order")
        if waves["time"][-1] <= until:
            raise sim.SimError(f"{self.name}: chunk {self.chunks} ended at {waves['time'][-1]:.6g} s, "
                               f"short of {until:.6g} s")
        return waves

    def _send(self, lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise sim.SimError(f"{self.name}: ngspice left the pipe; see {self.log.name}") from None

    def close(self):
        """End ngspice and check its log."""
        try:
            self._send(["quit"])
            self.process.stdin.close()
        except (sim.SimError, OSError):
            pass
        code = self.process.wait()
        self.log.close()
        text = Path(self.log.name).read_text(errors="replace")
        error = sim.ERROR.search(text)
        if code != 0 or error:
            cause = error[0].strip() if error else f"exit {code}"
            raise sim.SimError(f"{self.name}: ngspice failed ({cause}); see {self.log.name}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


# ----------------------------------------------------------------------
# Band units and divider
# ----------------------------------------------------------------------

def stress_nodes():
    """Every unit's plate (its switch's and keeper's drain) and every ring node, named as in pb_ring's
    schematic and extraction."""
    plates = [f"c{unit}{side}{stage}" for unit in range(4) for side in "pn" for stage in range(4)]
    return plates + [f"{side}{stage}" for side in "pn" for stage in range(4)]


def excursion(waves, vdd):
    """(volts, name): the largest excursion of any waveform above vdd or below 0, 0 V when every
    waveform stays between the rails."""
    if not waves:
        raise measure.MeasureError("no waveform to judge")
    beyond = {}
    for name, v in waves.items():
        v = np.asarray(v, dtype=float)
        if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)):
            raise measure.MeasureError(f"{name} is empty or garbled")
        beyond[name] = max(v.max() - vdd, -v.min())
    worst = max(beyond, key=beyond.get)
    return max(beyond[worst], 0.0), worst


def miscount(t, clock, divided, level, start, ratio=DIVIDE, periods=DIVIDER_PERIODS):
    """Largest difference from `ratio` in the count of clock rising edges between successive rising
    edges of the divided clock after `start`. Clock edges after the last divided edge, or after
    `start` where the divided clock never rises, count too, beyond `ratio`. The clock must show
    `periods` divided periods after `start`."""
    clocks = measure.crossings(t, clock, level, "rise")
    clocks = clocks[clocks > start]
    if len(clocks) < ratio * periods:
        raise measure.MeasureError(f"{len(clocks)} clock edges after {start:.4g} s, under {ratio * periods}")
    edges = measure.crossings(t, divided, level, "rise")
    edges = edges[edges > start]
    bounds = np.concatenate(([start], edges, [np.asarray(t, dtype=float)[-1]]))
    counts = np.histogram(clocks, bounds)[0]
    inner = [abs(count - ratio) for count in counts[1:-1]]
    outer = [max(0, count - ratio) for count in (counts[0], counts[-1])]
    return int(max(inner + outer))


class Sweep:
    """What the band sweep found besides the band edges: each band's plate excursion (V) with the
    node that made it, and pb_div8's miscount with the clock frequency (Hz) it was judged at."""

    def __init__(self):
        self.excursions = {}
        self.divider = None

    def add_excursion(self, band, volts, node):
        if band not in self.excursions or volts > self.excursions[band][0]:
            self.excursions[band] = (volts, node)

    def worst_excursion(self):
        if len(self.excursions) < BANDS:
            raise measure.MeasureError(f"plates judged in bands {sorted(self.excursions)} only")
        return max(volts for volts, _ in self.excursions.values())


# ----------------------------------------------------------------------
# Ring alone
# ----------------------------------------------------------------------

def alone_deck(where, vctrl, root=sim.ROOT):
    """The ring alone deck at vctrl: the ring in band 4 with its phase loads, pb_div8 and pb_clkout read
    from their schematics in the run folder, for a netlist that holds pb_ring alone."""
    if not 0 < vctrl < where.vdd:
        raise ValueError(f"vctrl {vctrl} outside the supply")
    kit = sorted({name for path in _loads(root) for name in re.findall(r"sky130_fd_sc_hd__\w+", path.read_text())})
    text = sim.deck("ring_alone", where, enable=ENABLE_S, vctrl=f"{vctrl:.5g}")
    return with_kit_cells(text, where, kit + [DUMMY])


def _loads(root):
    return [Path(root) / "spice" / f"{cell}.spice" for cell in ("pb_div8", "pb_clkout")]


def alone(where, folder, vctrl, name="alone"):
    """Settled frequency in Hz of the ring alone in band 4 at vctrl (alone_deck)."""
    guess = expected(where, BANDS - 1, vctrl) or _typical(BANDS - 1, vctrl)
    slowest, fastest = WINDOW[0] * guess, min(FASTEST_HZ, WINDOW[1] * guess)
    stop = ENABLE_S + START_S * guess / _typical(BANDS - 1, vctrl) + (START_SETTLE + 2 * ALONE_CYCLES + 2) / slowest
    step = 1 / fastest / STEPS_PER_CYCLE
    Path(folder).mkdir(parents=True, exist_ok=True)
    for path in _loads(sim.ROOT):
        shutil.copyfile(path, Path(folder) / path.name)
    waves = sim.run(alone_deck(where, vctrl), folder, name, ["v(ph0_0)"],
                    f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", save=["v(ph0_0)"])
    found = settled(waves["time"], waves["v(ph0_0)"], where.vdd, ALONE_CYCLES, ENABLE_S, START_SETTLE, SETTLED)
    if found is None:
        raise sim.SimError(f"ring alone at {vctrl:.3g} V did not settle to {SETTLED:.1%} by {stop:.4g} s")
    if not slowest <= found <= fastest:
        raise sim.SimError(f"ring alone at {found / 1e6:.0f} MHz is outside its run's window "
                           f"{slowest / 1e6:.0f} to {fastest / 1e6:.0f} MHz")
    return found
