# ----------------------------------------------------------------------
# clkout.py   Output gate on the ring, swept in phase
# ----------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, ring, search, sim  # noqa: E402

TARGET_HZ = 800e6
REFERENCE_HZ = 100e6
WINDOW_LOW = 0.40
WINDOW_MARGIN = 0.45
VMID_SHARE = 0.47
TOLERANCE = 0.01
TUNE_STEPS = 6
GAIN_SHARE = 0.55
STEPS_PER_PERIOD = 50
POWER_UP_S = 1e-9
EDGE_S = 200e-12
SOURCE_OHMS = 50

# Settling after a band or vctrl change and the periods that measure the ring, in periods.
# The V-to-I takes some nanoseconds to settle, far longer than the band switches.
SETTLE = 1.5
SETTLE_VCTRL = 4
COUNTED = 2

# The ring creeps on after the last vctrl step, by 0.3% in mismatch samples that ended 1.15%
# above 800 MHz, so the cycle that the sweeps replay is held to a looser tolerance than the tuning.
CYCLE_TOLERANCE = 0.02

# Gate events, in periods from the start of the sequence. Pairs of an open and a close are
# 5.75 periods apart, so the opens and the closes each step by three quarters of a period.
# At 800 MHz four pairs by clk_en and four by REFLOST put each kind of event in every quarter
# of the ring cycle. At the top of band 4 two pairs of each put the closes and the opens,
# whichever signal makes them, in every quarter.
PAIRS = 8
PAIRS_TOP = 4
PAIR = 5.75
OPEN_FOR = 3.25
DUTY_PERIODS = 6

# The phase sweeps run on one ring cycle of the transistor run, repeated, which costs a sixth
# of the transistor deck per time point. They start LEAD periods into the replay. The replay
# repeats the ring nodes that feed ph0 and ph4, so the phases come from copies of the ring's
# own buffers with their extracted wiring and meet pb_clkout and pb_div8's clock load as on the
# ring.
LEAD = 3

# Critical window search: bisection steps for REFLOST then clk_en from the bracket that the
# sweep's closes give, a quarter period, so about 0.6 and 1.2 ps at 800 MHz; the widest span
# of close offsets before a ph0 rise, the length of a try and its reopen, in periods. CLK
# pulses narrow from 49% to none within about 2 ps of the edge, so coarser steps can miss a runt.
WINDOW_STEPS = (9, 8)
WINDOW_SPAN = (0.02, 0.98)
WINDOW_TRY = 4
REOPEN = 0.8

# The gate falls on a clkp edge, so the ph0 rise that a close precedes always makes its pulse
# and the close is decided at the rise LAST_RISE periods later.
LAST_RISE = 1

# REFLOST closes on the transistor ring. Each frequency takes up to RING_TRIES, stepping first
# by RING_STEP_S from the replay's critical offset and ending on a bracket of RING_RESOLUTION_S.
# The steps double, because in a mismatch sample the replay's buffer copies draw other
# deviations than the ring's own buffers.
# The gate opens GATE_SETTLE periods before the first close, which aims at a rise RING_LEAD
# periods ahead. The rise is foretold again RING_AHEAD periods before REFLOST starts to rise,
# from four periods that agree within STEADY_SHARE.
RING_TRIES = 12
RING_STEP_S = 1e-12
RING_RESOLUTION_S = 1.5e-12
GATE_SETTLE = 3
RING_LEAD = 2
RING_AHEAD = 0.2
STEADY_SHARE = 0.05

# The gate opens no sooner than two clkp edges after the open command. After a close, the
# synchroniser's second flop can sample the reset first flop one edge late, so the two
# following rises may both make whole pulses; at the top of band 4 at ss the last ends 2.4
# periods after the close. CLK must stay low from CLOSED_AFTER periods past a close until
# OPENED_AFTER periods past the next open.
CLOSED_AFTER = 3.25
OPENED_AFTER = 1.5
LOW_SHARE = 0.1

VECTORS = ["v(clk)", "v(ph0)", "v(ph4)", "v(vmid)"]
PHASES = (0, 4)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------

@dataclass
class Sequence:
    """Levels (0 or 1) of clk_en, reflost, ring_en and the band flip against x in periods, the
    closed-gate intervals as (close, open) and the steady window for the duty cycle."""
    clk_en: list = field(default_factory=list)
    reflost: list = field(default_factory=list)
    ring_en: list = field(default_factory=list)
    flip: list = field(default_factory=list)
    closed: list = field(default_factory=list)
    steady: tuple = None
    end: float = 0.0


def _steps(events, edge):
    """Points of a 0/1 waveform that starts low and switches at each event time, with edges of
    `edge` periods."""
    points, level = [(0.0, 0)], 0
    for time in events:
        points += [(time, level), (time + edge, 1 - level)]
        level = 1 - level
    return points + [(1e6, level)]


def sequence(pairs, edge, steady=False, band_change=False, stop=False):
    """The gate sequence of one case: `pairs` pairs of an open and a close swept in phase, the first
    half by clk_en and the rest by REFLOST, then clk_en open. steady holds it open for the duty
    cycle, then clk_en clears. band_change moves the band and back while it is clear, and stop
    stops the ring and restarts it. Band moves and the stop come two periods or more after
    clk_en clears, as the logic must order them."""
    opens = [PAIR * pair for pair in range(pairs + 1)]
    closes = [open_at + OPEN_FOR for open_at in opens[:pairs]]
    half = (pairs + 1) // 2

    # clk_en pairs, then clk_en held on while REFLOST pulses
    enable = []
    for pair in range(half):
        enable += [opens[pair], closes[pair]]
    enable.append(opens[half])
    lost = []
    for pair in range(half, pairs):
        lost += [closes[pair], opens[pair + 1]]
    closed = [(-np.inf, opens[0])] + [(closes[pair], opens[pair + 1]) for pair in range(pairs)]
    time = opens[pairs]

    window = None
    if steady:
        window = (time + 3, time + 3 + DUTY_PERIODS + 0.25)
        close = window[1]
    else:
        close = time + OPEN_FOR
    # The band moves and returns in one closed interval, and the ring stops after it, so the
    # next case's first open is the reopen after a band change.
    flips = [close + 2, close + 3.5] if band_change else []
    quiet = close + (5.5 if band_change else 2)
    stops = [quiet, quiet + 1] if stop else []
    if stop:
        end = quiet + 2
    elif band_change:
        end = quiet + OPENED_AFTER
    else:
        end = close + CLOSED_AFTER + 1
    enable.append(close)
    closed.append((close, end - OPENED_AFTER))
    ring_en = [(x, 1 - level) for x, level in _steps(stops, edge)]
    return Sequence(clk_en=_steps(enable, edge), reflost=_steps(lost, edge), ring_en=ring_en,
                    flip=_steps(flips, edge), closed=closed,
                    steady=window, end=end)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# the case that the ring deck runs on its sequence clock 1
CASE = sequence(0, EDGE_S * TARGET_HZ, band_change=True, stop=True)


def deck(where, band, vctrl):
    """Ring, divider, output gate and spine of the ring deck, which runs CASE, in band and at vctrl."""
    bits = {f"bit{bit}": level for bit, level in enumerate(ring.band_bits(band))}
    return sim.deck("clkout", where, vctrl=float(f"{vctrl:.6g}"), arm=0, **bits)


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

class Run:
    """One ngspice run in pipe mode, stepped and altered from here."""

    def __init__(self, where, folder, band, vctrl, vectors=VECTORS):
        self.where, self.band, self.vctrl = where, band, vctrl
        self.period = 1 / TARGET_HZ
        step = self.period / STEPS_PER_PERIOD
        self.run = sim.Stepped(deck(where, band, vctrl), folder, "clkout", vectors,
                               f".tran {step:.4g} 1e-5 0 {step:.4g}", save=vectors)
        self.waves = {vector: [] for vector in ["time"] + vectors}
        self.now = 0.0

    def advance(self, until):
        part = self.run.advance(until)
        for vector, values in part.items():
            self.waves[vector].append(values)
        self.now = part["time"][-1]

    def wave(self, vector):
        return np.concatenate(self.waves[vector])

    def edges(self, after):
        t = self.wave("time")
        found = measure.crossings(t, self.wave("v(ph0)"), self.where.vdd / 2, "rise")
        return found[found > after]

    def period_now(self, settle=SETTLE, counted=COUNTED):
        """Ring period over `counted` periods, after `settle` periods from now."""
        start = self.now + settle * self.period

        # run to just past the edge that should complete the count, reckoned from the last edge
        seen = self.edges(0.0)
        first = start + self.period
        if len(seen):
            first = seen[-1] + self.period * max(1.0, np.ceil((start - seen[-1]) / self.period))
        self.advance(first + (counted + 0.1) * self.period)
        for _ in range(20):
            edges = self.edges(start)
            if len(edges) >= counted + 1:
                self.period = float(np.mean(np.diff(edges[-(counted + 1):])))
                return self.period
            self.advance(self.now + self.period)
        raise BenchError(f"ring gave {len(edges)} rising edges after {start:.4g} s")

    def set_band(self, band):
        for bit, level in enumerate(ring.band_bits(band)):
            self.run.alter(f"vband{bit}", self.where.vdd * level)
        self.band = band

    def set_vctrl(self, vctrl):
        self.run.alter("vctrl", vctrl)
        self.vctrl = vctrl

    def play(self, number, plan):
        """Arm sequence `number` now, on the last measured period, and run it to its end."""
        start = self.now
        self.run.alter(f"vperiod{number}", self.period * 1e9)
        self.run.alter(f"varm{number}", 1)
        self.advance(start + plan.end * self.period)
        return start

    def close_try(self, offset):
        """Close by REFLOST `offset` seconds before the first ph0 rise RING_LEAD periods or more
        ahead, reopen REOPEN periods after the rise LAST_RISE later and run a period past that.
        Returns the rise and the offset as it came, from the 50% point of REFLOST at its source."""
        # The ring still settles from its restart by up to a picosecond a period, so the rise is
        # foretold again just before the close.
        target = next_rise(self.rises(), self.now + RING_LEAD * self.period)
        self.advance(target - offset - EDGE_S / 2 - RING_AHEAD * self.period)
        target = next_rise(self.rises(), target - self.period / 2)
        period = self.period
        close, judged = target - offset, target + LAST_RISE * period
        self.move("reflost", close - EDGE_S / 2, judged + REOPEN * period - EDGE_S / 2)
        self.advance(judged + period)
        rises = self.rises()
        rise = float(rises[rises > close][0])
        return rise, rise - close

    def rises(self):
        return fine_crossings(self.wave("time"), self.wave("v(ph0)"), self.where.vdd / 2)

    def move(self, name, up=None, down=None):
        """Start the ramp up or down of a control at new times in seconds. A ramp is moved only
        where the control does not jump: both from the past, or one from far ahead."""
        for kind, at in (("up", up), ("down", down)):
            if at is not None:
                self.run.alter(f"v{name}_{kind}0", at * 1e9)


def fine_crossings(t, v, level):
    """Rising crossings of level, each from a cubic through the two points either side of it. On
    the ring's 25 ps steps a straight line between two points is up to a picosecond or two off."""
    times = []
    above = v >= level
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        if index < 1 or index + 2 >= len(t):
            continue
        near = slice(index - 1, index + 3)
        origin, step = t[index], t[index + 1] - t[index]
        curve = np.polyfit((t[near] - origin) / step, v[near] - level, 3)
        # A point that lies on the level ends the step, so its root is 1 to within rounding.
        roots = [min(max(root.real, 0.0), 1.0) for root in np.roots(curve)
                 if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if len(roots) != 1:
            raise BenchError(f"no single crossing of {level:.3g} V between {t[index]:.6g} and {t[index + 1]:.6g} s")
        times.append(origin + roots[0] * step)
    return np.array(times)


def next_rise(rises, after):
    """The first ph0 rise after `after`, foretold from the last five. Each period is taken from
    the one two before it, because pb_div8 loads ph0 unequally on alternate cycles, plus the
    drift over two periods."""
    periods = list(np.diff(rises[-5:]))
    if len(periods) < 4 or np.ptp(periods) > STEADY_SHARE * np.median(periods):
        raise BenchError(f"ph0 periods {np.round(np.array(periods) * 1e12, 1)} ps do not foretell the next rise")
    drift = (periods[-1] + periods[-2] - periods[-3] - periods[-4]) / 4
    time = float(rises[-1])
    while time <= after:
        periods.append(periods[-2] + 2 * drift)
        time += periods[-1]
    return time


def started(run, after=0.0):
    """Run on until the ring has made three rising edges after `after`."""
    run.advance(max(run.now, POWER_UP_S) + 3 * run.period)
    for _ in range(200):
        if len(run.edges(after)) >= 3:
            return
        run.advance(run.now + run.period)
    raise BenchError("ring did not start")


def tune(run, window):
    """Band that the search keeps for 800 MHz from counts at vmid, then vctrl for 800 MHz in it."""
    vmid = float(run.wave("v(vmid)")[-1])
    low, high = window
    run.set_vctrl(vmid)
    measured = {}

    class Counts(dict):
        def __missing__(self, band):
            run.set_band(band)
            measured[band] = 1 / run.period_now()
            self[band] = search.count(measured[band], REFERENCE_HZ)
            return self[band]

    # A band left for its neighbour is set again without a new count, and the first vctrl step
    # gives it time to settle. A band already within tolerance keeps the period of its count,
    # because the phase sweeps are timed on a cycle from the steady window instead.
    band = search.search(nearest_expected(run.where, vmid), Counts())
    level, frequency = vmid, measured[band]
    if run.band != band:
        run.set_band(band)
        run.period = 1 / frequency
    # Newton steps on a fixed gain of 0.55 f per volt, near the measured 277 to 482 MHz/V at
    # 800 MHz, converge for any true gain below twice that. A secant on the last two points
    # wandered off on periods that had not settled.
    for _ in range(TUNE_STEPS):
        if abs(frequency / TARGET_HZ - 1) < TOLERANCE:
            return band, level, frequency
        step = float(np.clip(level + (TARGET_HZ - frequency) / (GAIN_SHARE * frequency), low, high))
        if step == level:
            raise BenchError(f"band {band} does not reach 800 MHz inside the control window "
                             f"({frequency / 1e6:.1f} MHz at {level:.3f} V)")
        level = step
        run.set_vctrl(level)
        frequency = 1 / run.period_now(settle=SETTLE_VCTRL)
    if abs(frequency / TARGET_HZ - 1) >= TOLERANCE:
        raise BenchError(f"ring at {frequency / 1e6:.1f} MHz after {TUNE_STEPS} steps of vctrl")
    return band, level, frequency


def nearest_expected(where, vmid):
    """Band whose rough frequency at vmid is nearest 800 MHz, where the search starts. The counts
    rise with the band, so the search keeps the same band from any start."""
    guesses = [ring.expected(where, band, vmid) for band in range(ring.BANDS)]
    if None in guesses:
        return ring.BANDS - 1
    return int(np.argmin([abs(guess - TARGET_HZ) for guess in guesses]))


# ----------------------------------------------------------------------
# Replayed ring
# ----------------------------------------------------------------------

@dataclass
class Cycle:
    """One ring cycle of several nodes, times from 0 to the period."""
    times: np.ndarray
    waves: dict
    period: float


def cycle(t, ph0, waves, vdd, begin, end):
    """One cycle of the named waves from the last whole ring cycle between begin and end. It
    starts a quarter period after a ph0 fall, where ph0 is low and ph4 high as in a parked ring,
    and both ends take the mean of the two end values so that it repeats."""
    falls = measure.crossings(t, ph0, vdd / 2, "fall")
    falls = falls[(falls >= begin) & (falls <= end)]
    if len(falls) < 3:
        raise BenchError(f"{len(falls)} ph0 falls between {begin:.4g} and {end:.4g} s, 3 needed")
    period = float(falls[-1] - falls[-2])
    first = float(falls[-3] + period / 4)
    last = first + period
    # A point within a fifth of a step of an end would add a breakpoint pair that the replay
    # resolves with steps of femtoseconds.
    margin = period / STEPS_PER_PERIOD / 5
    inside = (t > first + margin) & (t < last - margin)
    times = np.concatenate([[0.0], t[inside] - first, [period]])
    folded = {}
    for name, wave in waves.items():
        ends = (np.interp(first, t, wave) + np.interp(last, t, wave)) / 2
        folded[name] = np.concatenate([[ends], wave[inside], [ends]])
    return Cycle(times, folded, period)


def cell_body(netlist, cell):
    """Lines of a subcircuit as lists of words, continuations joined and comments dropped."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist)
    if not found:
        raise BenchError(f"the netlist holds no {cell}")
    text = re.sub(r"\n\+", " ", found[0])
    body = [line.split("$")[0].split() for line in text.splitlines()[1:-1]]
    return [words for words in body if words and not words[0].startswith("*")]


def is_transistor(words):
    return words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5].lower()


def phase_buffers(netlist, phases=PHASES):
    """Copies of pb_ring's buffers on the given phases, devices and wiring as in the netlist,
    each driven from a net ring_<node> of the ring node that feeds it. Returns those ring nodes
    by phase and the deck lines. Wiring to any net outside the copies goes to ground."""
    body = cell_body(netlist, "pb_ring")
    transistors = [words for words in body if is_transistor(words)]
    inputs, nets = {}, {"vdd": "vdd", "vss": "low"}
    chosen, copied = [], set()
    for phase in phases:
        middle, output = f"bph{phase}", f"ph{phase}"
        first = [words for words in transistors if middle in (words[1], words[3]) and words[2] != middle]
        second = [words for words in transistors if words[2] == middle and output in (words[1], words[3])]
        gates = {words[2] for words in first}
        kinds = [{kind for words in stage for kind in ("nfet", "pfet") if kind in words[5].lower()}
                 for stage in (first, second)]
        if kinds != [{"nfet", "pfet"}] * 2 or len(gates) != 1:
            raise BenchError(f"no two-stage buffer on {output} in pb_ring (inputs {sorted(gates)})")
        inputs[phase] = gates.pop()
        nets |= {inputs[phase]: f"ring_{inputs[phase]}", middle: middle, output: output}
        copied |= {middle, output}
        chosen += first + second

    lines = []
    for words in chosen:
        lines.append(" ".join([f"XBUF{words[0][1:]}"] + [nets.get(net, "low") for net in words[1:5]]
                              + words[5:]))
    for words in body:
        if words[0][0] in "Cc" and len(words) > 3 and {words[1], words[2]} & copied:
            lines.append(f"CBUF{words[0][1:]} {nets.get(words[1], 'low')} {nets.get(words[2], 'low')} {words[3]}")
    return inputs, lines


def transistor_copy(netlist, cell, ports, prefix):
    """The transistors of a cell and the wiring on their nets, ports renamed by `ports` and every
    other net given the prefix. Instances of other cells and wiring on their own nets are left out."""
    body = cell_body(netlist, cell)
    transistors = [words for words in body if is_transistor(words)]
    if not transistors:
        raise BenchError(f"{cell} holds no transistor")
    used = {net for words in transistors for net in words[1:5]} | set(ports)

    def renamed(net):
        return ports.get(net, f"{prefix}{net}")

    lines = [" ".join([f"X{prefix.upper()}{words[0][1:]}"] + [renamed(net) for net in words[1:5]] + words[5:])
             for words in transistors]
    lines += [f"C{prefix.upper()}{words[0][1:]} {renamed(words[1])} {renamed(words[2])} {words[3]}"
              for words in body if words[0][0] in "Cc" and len(words) > 3 and {words[1], words[2]} <= used]
    return lines


def buffer_delays(t, pairs, vdd, begin, end):
    """Mean delay from each rising and each falling crossing of a buffer's input to the same
    crossing of its output between begin and end, for each (input, output) pair, in seconds."""
    delays = []
    inside = (t >= begin) & (t <= end)
    for source, target in pairs:
        for kind in ("rise", "fall"):
            starts = measure.crossings(t[inside], source[inside], vdd / 2, kind)
            ends = measure.crossings(t[inside], target[inside], vdd / 2, kind)
            paired = [stop - starts[starts < stop][-1] for stop in ends if np.any(starts < stop)]
            if not paired:
                raise BenchError(f"no {kind} of a phase buffer between {begin:.4g} and {end:.4g} s")
            delays.append(float(np.mean(paired)))
    return np.array(delays)


def switches(points):
    """Times at which a 0/1 waveform of the sequence starts to rise and to fall."""
    ups, downs = [], []
    for (x, level), (_, following) in zip(points[:-1], points[1:]):
        if following > level:
            ups.append(x)
        elif following < level:
            downs.append(x)
    return ups, downs


def _ramp(node):
    return f"min(max((time*1e9 - v({node}))/{EDGE_S * 1e9:.4g}, 0), 1)"


def ramps(name, times, spare):
    """DC sources that hold the start of each rise and fall of a control in ns, with `spare` more
    of each kind waiting at 1 ms, and the sum of their ramps, from 0 to 1. Every ramp adds a term
    that the B-source evaluates at each step, so the spares are moved and taken again."""
    lines, terms = [], []
    for kind, sign, planned in zip(("up", "down"), ("+", "-"), times):
        for index, value in enumerate(list(planned) + [1e6] * spare):
            node = f"{name}_{kind}{index}"
            lines.append(f"V{node.upper()} {node} 0 DC {value:.9g}")
            terms.append(f"{sign}{_ramp(node)}")
    return lines, f"(0{''.join(terms)})"


def replay_deck(where, ring_cycle, plan, buffers, spare=0):
    """pb_clkout of the replay deck, whose phases and controls for a run by hand are dropped, and
    the divider's load on the ring cycle repeated from time 0 through copies of the ring's phase
    buffers, the sequence LEAD periods in, every control through 50 ohms. The
    buffers' lines carry the copies and the load. Each switch of a
    control is a 200 ps ramp that starts at the value of its own DC source in ns, and `spare`
    more of each kind wait at 1 ms to be set later. Under mismatch the copies draw their own
    deviations, so their delay differs from that of the ring's buffers by what the bench prints."""
    period = ring_cycle.period
    inputs, copies = buffers
    text, count = re.subn(r"(?im)^(VPH0|VPH4|VCLKEN|VLOST)[ \t].*\n", "", sim.deck("clkout_replay", where))
    if count != 4:
        raise BenchError(f"the replay deck holds {count} of the 4 sources for a run by hand")
    lines = [text.rstrip("\n")]

    # ring nodes from pwl() of the time folded into one cycle, in ns, because a PWL source puts
    # a breakpoint at every point, and ngspice starts each one with a step of picoseconds
    folded = f"(time*1e9 - {period * 1e9:.9g}*floor(time*1e9/{period * 1e9:.9g}))"
    for node in inputs.values():
        points = ", ".join(f"{x * 1e9:.6g},{v:.6g}" for x, v in zip(ring_cycle.times, ring_cycle.waves[node]))
        lines.append(f"BRING_{node.upper()} ring_{node} 0 V = pwl({folded}, {points})")
    lines += copies

    # controls
    for name, points in (("clk_en", plan.clk_en), ("reflost", plan.reflost)):
        times = [[(LEAD + x) * period * 1e9 for x in planned] for planned in switches(points)]
        control, total = ramps(name, times, spare)
        lines += control + [f"B{name.upper()} {name}_s 0 V = {where.vdd}*{total}",
                            f"R{name.upper()} {name}_s {name} {SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def replay(where, folder, name, ring_cycle, plan, buffers):
    """CLK of pb_clkout on a replayed ring cycle through one sequence, and the sequence start. The
    step is that of the transistor run, a fiftieth of the 800 MHz period."""
    period = ring_cycle.period
    step = 1 / TARGET_HZ / STEPS_PER_PERIOD
    waves = sim.run(replay_deck(where, ring_cycle, plan, buffers), folder, name, ["v(clk)"],
                    f".tran {step:.4g} {(LEAD + plan.end) * period:.6g} 0 {step:.4g}", save=["v(clk)"])
    return waves["time"], waves["v(clk)"], LEAD * period


# ----------------------------------------------------------------------
# Critical window
# ----------------------------------------------------------------------

class Window:
    """The 800 MHz phase sweep on the replayed ring, then a search by bisection for the close
    offset before a ph0 rise at which the rise LAST_RISE periods later just stops making a CLK
    pulse. There the close meets the gate's synchroniser as it samples, and a gate that changed
    there would reach the dlclkp latch as it closes. Where the gate fell asynchronously the
    window was about 12 ps wide at tt, far finer than the sweep's quarter periods.

    The search closes the gate at `offset` periods before a ph0 rise, looks for a CLK rise within
    the period after the rise LAST_RISE periods later, and reopens at REOPEN periods after that
    rise. Each signal is searched from the bracket that its closes in the sweep give."""

    def __init__(self, where, folder, ring_cycle, plan, buffers):
        self.vdd = where.vdd
        self.period = ring_cycle.period
        self.plan = plan
        step = 1 / TARGET_HZ / STEPS_PER_PERIOD
        self.vectors = ["v(clk)", "v(ph0)", "v(ph4)"] + [f"v(ring_{node})" for node in buffers[0].values()]
        self.run = sim.Stepped(replay_deck(where, ring_cycle, plan, buffers, spare=2), folder, "sweep",
                               self.vectors, f".tran {step:.4g} 1e-5 0 {step:.4g}", save=self.vectors)
        self.parts, self.records = [], []
        self.spare = {(name, kind): len(switches(points)[index])
                      for name, points in (("clk_en", plan.clk_en), ("reflost", plan.reflost))
                      for index, kind in enumerate(("up", "down"))}
        self.first_rise = float(measure.crossings(ring_cycle.times, ring_cycle.waves["ph0"], self.vdd / 2, "rise")[0])
        self.tries = []

    def advance(self, until):
        part = self.run.advance(until)
        self.parts.append((part["time"], part["v(clk)"]))
        self.records.append(part)

    def wave(self):
        return (np.concatenate([part[0] for part in self.parts]),
                np.concatenate([part[1] for part in self.parts]))

    def record(self, vector):
        return np.concatenate([part[vector] for part in self.records])

    def switch(self, name, kind, at):
        """Start the second spare ramp of a control, which opens the gate after the sweep or
        closes it at the end."""
        self.run.alter(f"v{name}_{kind}{self.spare[(name, kind)] + 1}", at * 1e9)

    def move(self, name, up, down):
        """Start the first spare ramps of a control, which every try of the search takes again.
        Both lie in the past or both ahead when moved, so the control does not jump."""
        for kind, at in (("up", up), ("down", down)):
            self.run.alter(f"v{name}_{kind}{self.spare[(name, kind)]}", at * 1e9)

    def pulse_after(self, name, rise, offset):
        """Close by `name` at offset periods before the ph0 rise at `rise` and say whether the
        rise LAST_RISE periods later still made a CLK pulse."""
        judged = rise + LAST_RISE * self.period
        close, reopen = rise - offset * self.period, judged + REOPEN * self.period
        if name == "reflost":
            self.move(name, close, reopen)
        else:
            self.move(name, reopen, close)
        self.advance(judged + self.period)
        made = self.made_at(judged)
        self.tries.append((name, offset, made, judged))
        return made

    def made_at(self, rise):
        t, clk = self.wave()
        inside = (t > rise - self.period) & (t < rise + 1.5 * self.period)
        rises = measure.crossings(t[inside], clk[inside], self.vdd / 2, "rise")
        return bool(np.any((rises > rise) & (rises < rise + self.period)))

    def align(self):
        """Time the tries on the replayed ph0, which pb_clkout sees, and not on the ring's, from
        which it differs by the buffer copies' own mismatch in a sample."""
        rises = fine_crossings(self.record("time"), self.record("v(ph0)"), self.vdd / 2)
        if len(rises) < 2:
            raise BenchError(f"{len(rises)} rises of the replayed ph0")
        self.first_rise = float(rises[-1])

    def next_rise(self, after):
        return self.first_rise + self.period * np.ceil((after - self.first_rise) / self.period)

    def bracket(self, name):
        """Offsets that bracket the edge from the closes of the sweep by `name`, or the whole span
        where they do not."""
        points = self.plan.reflost if name == "reflost" else self.plan.clk_en
        closes = switches(points)[0 if name == "reflost" else 1]
        made, missed = [WINDOW_SPAN[0]], [WINDOW_SPAN[1]]
        for x in closes:
            close = (LEAD + x) * self.period
            rise = self.next_rise(close)
            offset = (rise - close) / self.period
            if WINDOW_SPAN[0] < offset < WINDOW_SPAN[1]:
                (made if self.made_at(rise + LAST_RISE * self.period) else missed).append(offset)
        low, high = max(made), min(missed)
        return (low, high) if low < high else WINDOW_SPAN

    def bisect(self, name, low, high, steps, rise):
        """Offsets in periods that bracket the edge between a pulse (low) and none (high)."""
        for _ in range(steps):
            middle = (low + high) / 2
            if self.pulse_after(name, rise, middle):
                low = middle
            else:
                high = middle
            rise += WINDOW_TRY * self.period
        return low, high, rise

    def search(self):
        """Run the sweep, then the search. Returns the brackets of REFLOST and clk_en."""
        end = (LEAD + self.plan.end) * self.period
        self.advance(end)

        # open, then the first rise at which the gate has been open for three periods
        self.align()
        self.switch("clk_en", "up", end)
        rise = self.next_rise(end + 3 * self.period)
        lost = self.bisect("reflost", *self.bracket("reflost"), WINDOW_STEPS[0], rise)
        enable = self.bisect("clk_en", *self.bracket("clk_en"), WINDOW_STEPS[1], lost[2])

        # The ends of the whole span are assumed, not seen, so a bracket still on one has missed.
        for name, (low, high, _) in (("REFLOST", lost), ("clk_en", enable)):
            if low == WINDOW_SPAN[0] or high == WINDOW_SPAN[1]:
                raise BenchError(f"no edge between a pulse and none for {name} closes from {WINDOW_SPAN[0]} "
                                 f"to {WINDOW_SPAN[1]} periods before a ph0 rise, so the search missed the "
                                 f"critical window")

        # close and let the last pulse out
        self.switch("clk_en", "down", enable[2])
        self.advance(enable[2] + 2 * self.period)
        return lost[:2], enable[:2]

    def close(self):
        return self.run.close()

    def kill(self):
        self.run.kill()


# ----------------------------------------------------------------------
# REFLOST on the ring
# ----------------------------------------------------------------------

@dataclass
class RingCloses:
    """REFLOST closes on the transistor ring: each as (offset, pulse), the offsets in seconds that
    bracket the edge between a pulse and none, runts, gated faults, the narrowest pulse that a
    decided rise made, as a share of the period (None where none made one), and the span from
    the open to the first close."""
    tries: list
    bracket: tuple
    runts: int
    faults: int
    narrowest: float
    opened: tuple


def try_outcome(t, ph0, clk, vdd, close):
    """Of a REFLOST close at `close`: whether the first ph0 rise after it made a CLK pulse, as it
    must where the gate was open, whether the rise LAST_RISE later made one, and whether the next
    two rises made any, which a closed gate must not (None while the record ends short)."""
    level = vdd / 2
    rises = measure.crossings(t, ph0, level, "rise")
    after = rises[rises >= close]
    if len(after) < LAST_RISE + 1:
        raise BenchError(f"too few ph0 rises after the REFLOST close at {close:.4g} s")

    # The period comes from the rises around the close, because one run holds both frequencies.
    period = float(np.median(np.diff(rises[rises >= close - 2 * (after[1] - after[0])][:LAST_RISE + 6])))
    clk_rises = measure.crossings(t, clk, level, "rise")

    def pulse(rise):
        return bool(np.any((clk_rises > rise) & (clk_rises < rise + period)))

    late = None
    if len(after) > LAST_RISE + 3:
        late = pulse(after[LAST_RISE + 1]) or pulse(after[LAST_RISE + 2])
    return pulse(after[0]), pulse(after[LAST_RISE]), late


def edge_search(attempt, offset, span):
    """Offsets (pulse, none) that bracket the edge, from closes by attempt(offset), which gives
    the offset as it came and whether the rise LAST_RISE on made a pulse. The first steps move
    away by RING_STEP_S, doubled each time, until the answer changes, then the bracket is halved
    to RING_RESOLUTION_S, or as far as RING_TRIES allow. Offsets stay inside span. Each asks for
    its offset less the amount by which the last came out high, because a ring that still settles
    comes out one way. A pulse at a larger offset than a miss comes back as it is, with the pulse
    first."""
    made, missed, step, tried, error = [], [], RING_STEP_S, [], 0.0
    for _ in range(RING_TRIES):
        asked = float(np.clip(offset - error, *span))
        actual, pulse = attempt(asked)
        error = actual - asked
        (made if pulse else missed).append(actual)
        tried.append(f"{1e12 * actual:.1f}{'' if pulse else ' (none)'}")
        if made and missed:
            low, high = max(made), min(missed)
            if high - low <= RING_RESOLUTION_S:
                return low, high
            offset = (low + high) / 2
        else:
            offset = actual + step if pulse else actual - step
            step *= 2
    if made and missed:
        return max(made), min(missed)
    raise BenchError(f"REFLOST closes on the ring at {', '.join(tried)} ps before a ph0 rise found no edge between "
                     f"a pulse and none")


def ring_closes(run, offset):
    """Open the gate by clk_en, search for the REFLOST edge on the ring from `offset` seconds
    before a ph0 rise, then close by clk_en. Every pulse counts as a runt or not, and CLK must be
    low until OPENED_AFTER periods past the open and from a period past the last close. A close
    that met a gate that had not reopened fails."""
    vdd, begin = run.where.vdd, run.now
    opened = begin + run.period / 2
    run.move("clk_en", opened, 1e-3)
    run.advance(begin + (GATE_SETTLE + 0.5) * run.period)
    for _ in range(GATE_SETTLE):
        periods = np.diff(run.rises()[-5:])
        if len(periods) == 4 and np.ptp(periods) <= STEADY_SHARE * np.median(periods):
            break
        run.advance(run.now + run.period)
    closes, tries = [], []

    def attempt(wanted):
        rise, actual = run.close_try(wanted)
        closes.append(rise - actual)
        made = try_outcome(run.wave("time"), run.wave("v(ph0)"), run.wave("v(clk)"), vdd, closes[-1])[1]
        tries.append((actual, made))
        return actual, made

    bracket = edge_search(attempt, offset, (WINDOW_SPAN[0] * run.period, WINDOW_SPAN[1] * run.period))

    # clk_en closes as the last close reopens, so the gate stays shut from there
    shut = run.now
    run.move("clk_en", down=shut)
    run.advance(closes[-1] + 5 * run.period)

    t, ph0, clk = run.wave("time"), run.wave("v(ph0)"), run.wave("v(clk)")
    span = t > begin
    runts = measure.runts(t[span], clk[span], vdd / 2, run.period)
    faults = 0
    for close in closes:
        was_open, _, late = try_outcome(t, ph0, clk, vdd, close)
        if not was_open or late is None:
            raise BenchError(f"the REFLOST close on the ring at {close:.4g} s met a closed gate or ran short")
        faults += int(late)
    faults += int(clk[span & (t < opened + OPENED_AFTER * run.period)].max() > LOW_SHARE * vdd)
    faults += int(clk[t >= shut + run.period].max() > LOW_SHARE * vdd)

    rises = measure.crossings(t, ph0, vdd / 2, "rise")
    decided = [rises[rises >= close][LAST_RISE] for close in closes]
    widths = [width for start, width, high in measure.pulses(t[span], clk[span], vdd / 2)
              if high and any(rise < start < rise + run.period for rise in decided)]
    narrowest = min(widths) / run.period if widths else None
    return RingCloses(tries, bracket, runts, faults, narrowest, (opened, closes[0]))


def report(case, closes, offset):
    tried = ", ".join(f"{1e12 * actual:.1f}{'' if made else ' (none)'}" for actual, made in closes.tries)
    low, high = (1e12 * edge for edge in closes.bracket)
    narrowest = "none" if closes.narrowest is None else f"{100 * closes.narrowest:.1f}% of the period"
    if low <= high:
        edge = f"makes no pulse once REFLOST rises {low:.1f} to {high:.1f} ps before a rise"
    else:
        edge = f"made a pulse with REFLOST {low:.1f} ps and none with it {high:.1f} ps before a rise"
    print(f"REFLOST closes on the ring, {case}: from {1e12 * offset:.1f} ps before a ph0 rise, tried {tried} ps; "
          f"the rise {LAST_RISE} period(s) on {edge}; narrowest pulse after a close {narrowest}; "
          f"runts {closes.runts}, gated faults {closes.faults}")


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(t, clk, vdd, period, start, plan):
    """runts, gated faults and duty cycle (None without a steady window) of one case. A gated
    fault is a closed-gate interval in which CLK rose above a tenth of vdd, power-up included."""
    level = vdd / 2
    if not (period > 0 and len(t) > 2):
        raise BenchError("no ring period or no waveform")
    runts = measure.runts(t, clk, level, period)
    faults = 0
    for close, open_at in plan.closed:
        begin = t[0] if close == -np.inf else start + (close + CLOSED_AFTER) * period
        end = start + (open_at + OPENED_AFTER) * period
        inside = (t >= begin) & (t <= end)
        if not inside.any():
            raise BenchError(f"closed interval {begin:.4g} to {end:.4g} s holds no point")
        faults += int(clk[inside].max() > LOW_SHARE * vdd)
    opened = len(plan.closed) - 1
    rises = measure.crossings(t, clk, level, "rise")
    if len(rises) < opened:
        raise BenchError(f"CLK rose {len(rises)} times over {opened} openings of the gate, so the gate never ran")
    if plan.steady is None:
        return runts, faults, None
    begin, end = (start + x * period for x in plan.steady)
    steady = (t >= begin) & (t <= end)
    whole = len(measure.crossings(t[steady], clk[steady], level, "rise")) - 1
    if whole < DUTY_PERIODS - 1:
        raise BenchError(f"{whole} whole CLK periods in the steady window, {DUTY_PERIODS - 1} needed")
    duty = 100 * measure.duty(t[steady], clk[steady], level, last=DUTY_PERIODS - 1)
    return runts, faults, duty


def window_figures(where, folder, window, lost, enable):
    """Runts, gated faults and duty cycle of the replayed 800 MHz sweep, with the runts of the
    critical window search after it, and the brackets printed."""
    t, clk = window.wave()
    period, plan = window.period, window.plan
    lead = LEAD * period
    swept = t <= lead + plan.end * period
    runts, faults, duty = figures(t[swept], clk[swept], where.vdd, period, lead, plan)
    print(f"800 MHz sweep, replayed: runts {runts}, gated faults {faults}, duty {duty:.2f}%")

    # Every pulse of the search counts as a runt or not. Its closed intervals are too short to
    # judge, and the offsets are printed from the 50% point of the control at its source.
    searched = ~swept
    np.savetxt(Path(folder) / "sweep_clk.dat", np.column_stack([t, clk]), header="time v(clk)", comments="")
    search_runts = measure.runts(t[searched], clk[searched], where.vdd / 2, period)
    highs = [(start, width) for start, width, high in measure.pulses(t[searched], clk[searched], where.vdd / 2) if high]
    for name, edges, verb in (("reflost", lost, "rises"), ("clk_en", enable, "falls")):
        rises = [rise for who, _, _, rise in window.tries if who == name]
        widths = [width for start, width in highs if any(rise < start < rise + period for rise in rises)]
        low, high = ((edge * period - EDGE_S / 2) * 1e12 for edge in edges)
        narrowest = f"{100 * min(widths) / period:.1f}% of the period" if widths else "none"
        print(f"critical window, replayed: the ph0 rise {LAST_RISE} period(s) on makes no pulse once {name} "
              f"{verb} {low:.1f} to {high:.1f} ps before a rise; narrowest pulse after a try {narrowest}")
    print(f"critical window search, replayed: runts {search_runts}")
    return runts + search_runts, faults, duty


def main():
    where = sim.corner()
    folder = sim.workdir()
    window = (WINDOW_LOW, where.vdd - WINDOW_MARGIN)
    # The replay's divider is pb_div8's TSPC stage alone, whose gates are all that ph0 drives
    # in it. The whole divider took a third of the replay's CPU.
    text = where.netlist.read_text()
    inputs, copies = phase_buffers(text)
    divider = transistor_copy(text, "pb_div8", {"clk": "ph0", "rst": "low", "vdd": "vdd", "vss": "low"}, "div_")
    buffers = (inputs, copies + divider)
    nodes = [inputs[phase] for phase in PHASES]
    vectors = VECTORS + [f"v(xring.{node})" for node in nodes]

    # The time step is a fiftieth of the 800 MHz period for both cases, about 26 steps a period
    # at the top of band 4 at ff, which is enough for pulse widths.
    run = Run(where, folder, ring.BANDS - 1, VMID_SHARE * where.vdd, vectors)
    search = None
    try:
        # 800 MHz in the band that the search keeps
        started(run)
        band, vctrl, frequency = tune(run, window)
        print(f"800 MHz case on the ring: band {band}, vctrl {vctrl:.4f} V, ring {frequency / 1e6:.1f} MHz")
        run.run.alter(f"vflip{band - 1 if band > 0 else 0}", 1)
        period = run.period
        start = run.play(1, CASE)
        split = run.now

        # The replayed sweep and window search run while the ring's run waits, on the last ring
        # cycle while the case's gate is open. The duty cycle on the replayed 800 MHz ring came
        # within 0.12% of that on the transistor ring at tt, ss and ff, so the transistor run
        # holds no steady window.
        t = run.wave("time")
        named = {"ph0": run.wave("v(ph0)"), "ph4": run.wave("v(ph4)")}
        named |= {node: run.wave(f"v(xring.{node})") for node in nodes}
        opened = (start, start + OPEN_FOR * period)
        ring_cycle = cycle(t, named["ph0"], named, where.vdd, *opened)
        if abs(1 / ring_cycle.period / TARGET_HZ - 1) >= CYCLE_TOLERANCE:
            raise BenchError(f"ring at {1e-6 / ring_cycle.period:.1f} MHz with the gate open")
        pairs = [(named[node], named[f"ph{phase}"]) for phase, node in zip(PHASES, nodes)]
        ring_delays = buffer_delays(t, pairs, where.vdd, *opened)
        plan = sequence(PAIRS, EDGE_S / ring_cycle.period, steady=True)
        search = Window(where, folder, ring_cycle, plan, buffers)
        lost, enable = search.search()
        search_cpu = search.close()
        replayed = [search.record(vector) for vector in ["time", "v(ph0)", "v(ph4)"] + [f"v(ring_{node})" for node in nodes]]
        lead = LEAD * ring_cycle.period
        pairs = [(replayed[3 + index], replayed[1 + index]) for index in range(len(PHASES))]
        replay_delays = buffer_delays(replayed[0], pairs, where.vdd, lead, lead + OPEN_FOR * ring_cycle.period)
        error = 1e12 * np.max(np.abs(replay_delays - ring_delays))
        print(f"replayed phases: buffer delays {', '.join(f'{1e12 * x:.1f}' for x in replay_delays)} ps against "
              f"{', '.join(f'{1e12 * x:.1f}' for x in ring_delays)} ps on the ring (ph0 and ph4 rise and fall), "
              f"{error:.2f} ps apart at most")

        # REFLOST on the ring from the replay's critical offset
        offset = float(np.mean(lost)) * ring_cycle.period - EDGE_S / 2
        closes = ring_closes(run, offset)
        report("800 MHz", closes, offset)
        top_split = run.now

        # band 4 at the top of the control window, the fastest ring
        run.set_band(ring.BANDS - 1)
        run.set_vctrl(window[1])
        started(run, top_split)
        top_period = run.period_now()
        print(f"top case on the ring: band 4, vctrl {window[1]:.4f} V, ring {1e-6 / top_period:.1f} MHz")
        top_closes = ring_closes(run, float(np.mean(closes.bracket)))
        report("top", top_closes, float(np.mean(closes.bracket)))
    except BaseException:
        run.run.kill()
        if search is not None:
            search.kill()
        raise
    cpu = run.run.close()

    t, clk = run.wave("time"), run.wave("v(clk)")
    ph0, ph4 = run.wave("v(ph0)"), run.wave("v(ph4)")
    np.savetxt(Path(folder) / "clkout.dat", np.column_stack([t, clk, ph0, ph4]),
               header="time v(clk) v(ph0) v(ph4)", comments="")
    first = t <= split
    runts, faults, _ = figures(t[first], clk[first], where.vdd, period, start, CASE)
    rise, fall = measure.transition_times(t[first], clk[first], where.vdd)
    print(f"800 MHz case on the ring from {start * 1e9:.2f} ns: runts {runts}, gated faults {faults}")
    print(f"ngspice CPU {cpu:.1f} s on the ring, {search_cpu:.1f} s replayed at 800 MHz")

    # replayed top sweep on the last ring cycle while the top case's gate is open
    top_cycle = cycle(t, ph0, {"ph0": ph0, "ph4": ph4} | {node: run.wave(f"v(xring.{node})") for node in nodes},
                      where.vdd, *top_closes.opened)
    top_plan = sequence(PAIRS_TOP, EDGE_S / top_cycle.period)
    top_t, top_clk, top_lead = replay(where, folder, "sweep_top", top_cycle, top_plan, buffers)
    sweep_top = figures(top_t, top_clk, where.vdd, top_cycle.period, top_lead, top_plan)
    print(f"top sweep, replayed on a {1e-6 / top_cycle.period:.1f} MHz ring cycle: runts {sweep_top[0]}, "
          f"gated faults {sweep_top[1]}")
    sweep = window_figures(where, folder, search, lost, enable)

    sim.figure("runts", runts + closes.runts + top_closes.runts + sweep[0] + sweep_top[0])
    sim.figure("gated_faults", faults + closes.faults + top_closes.faults + sweep[1] + sweep_top[1])
    sim.figure("duty_pct", sweep[2])
    # 10-90% at the spine load on the ring at 800 MHz, from a run whose step is at most 25 ps
    sim.figure("clk_rise_ps", rise * 1e12)
    sim.figure("clk_fall_ps", fall * 1e12)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"clkout: {error}", file=sys.stderr)
        sys.exit(1)
