# ----------------------------------------------------------------------
# clkout.py   Output gate on the ring, swept in phase
# ----------------------------------------------------------------------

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
SPINE_F = 250e-15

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
# of the transistor deck per time point. They start LEAD periods into the replay.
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

# The gate opens no sooner than two clkp edges after the open command. After a close, the
# synchroniser's second flop can sample the reset first flop one edge late, so the two
# following rises may both make whole pulses; at the top of band 4 at ss the last ends 2.4
# periods after the close. CLK must stay low from CLOSED_AFTER periods past a close until
# OPENED_AFTER periods past the next open.
CLOSED_AFTER = 3.25
OPENED_AFTER = 1.5
LOW_SHARE = 0.1

VECTORS = ["v(clk)", "v(ph0)", "v(ph4)", "v(vmid)"]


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


def pwl(points, variable="x"):
    """A B-source pwl() of a 0/1 waveform, scaled to vdd."""
    kept = [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]
    pairs = ", ".join(f"{x:.6g},{level}" for x, level in kept)
    return f"vdd_level*pwl({variable}, {pairs})"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(where, plans, band, vctrl):
    """Ring, divider, output gate and spine, with every control from a B-source through 50 ohms.

    Sequence k runs on x, the periods of v(period{k}) ns since v(arm{k}) rose. CCLOCK{k}
    integrates 1 mA from then, so v(clock{k}) is that time in ns. Altering a start time in
    mid-run, so that the argument of pwl() jumps by many periods even where the waveform is
    flat, makes ngspice give up on its time step, so a sequence is armed by a 1 V step instead.
    Only the first sequence stops the ring or changes the band."""
    bits = ring.band_bits(band)
    power_up = f"pwl(time*1e9, 0,0, {POWER_UP_S * 1e9:.4g},0, {(POWER_UP_S + EDGE_S) * 1e9:.4g},1)"
    lines = [
        sim.preamble(where),
        f".param vdd_level={where.vdd}",
        f"VDD     vdd     0   {where.vdd}",
        "VSS     low     0   0",
        f"VCTRL   vctrl   0   DC {vctrl:.6g}",
        "XBIAS   vdd vmid ibias_cp ibias_pwfd vbn_ring vdd low pb_bias",
        "XMCP    ibias_cp   ibias_cp   low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        "XMPW    ibias_pwfd ibias_pwfd low low sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        "XRING   vctrl ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low pb_ring",
        "XDIV    ph0 low fb vdd low pb_div8",
        "XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout",
        f"CSPINE  clk low {SPINE_F:.4g}",
    ]

    # The spare phases carry the input of the kit inv_2 that pb_core hangs on them, drawn as its
    # two gates with drain and source tied off, so that their edges do not set the time step.
    for k in (1, 2, 3, 5, 6, 7):
        lines += [
            f"XSPN{k} low ph{k} low low sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
            f"XSPP{k} vdd ph{k} vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        ]

    # sequence clocks
    phases = []
    for number in range(1, len(plans) + 1):
        lines += [
            f"VPERIOD{number} period{number} 0 DC {1e9 / TARGET_HZ:.6g}",
            f"VARM{number}    arm{number}    0 DC 0",
            f"BCLOCK{number}  0 clock{number} I = 1e-3*v(arm{number})",
            f"CCLOCK{number}  clock{number}  0 1p",
            f"RCLOCK{number}  clock{number}  0 1e12",
        ]
        phases.append(f"(v(clock{number}) / v(period{number}))")

    # controls
    first = plans[0]
    enable = ", ".join(pwl(plan.clk_en, phase) for plan, phase in zip(plans, phases))
    lost = ", ".join(pwl(plan.reflost, phase) for plan, phase in zip(plans, phases))
    lines += [
        f"BRINGEN ring_en_s 0 V = min(vdd_level*{power_up}, {pwl(first.ring_en, phases[0])})",
        f"BCLKEN  clk_en_s  0 V = max({enable})",
        f"BLOST   reflost_s 0 V = max({lost})",
    ]
    for bit in range(4):
        lines += [
            f"VBAND{bit}  band{bit}_set  0 DC {where.vdd * bits[bit]:.4g}",
            f"VFLIP{bit}  flip{bit}      0 DC 0",
            f"BBAND{bit}  band{bit}_s    0 V = abs(v(band{bit}_set) - v(flip{bit})*{pwl(first.flip, phases[0])})",
        ]
    for net in ["ring_en", "clk_en", "reflost"] + [f"band{bit}" for bit in range(4)]:
        lines.append(f"R{net.upper()} {net}_s {net} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

class Run:
    """One ngspice run in pipe mode, stepped and altered from here."""

    def __init__(self, where, folder, plans, band, vctrl):
        self.where, self.band, self.vctrl = where, band, vctrl
        self.period = 1 / TARGET_HZ
        step = self.period / STEPS_PER_PERIOD
        self.run = sim.Stepped(deck(where, plans, band, vctrl), folder, "clkout", VECTORS,
                               f".tran {step:.4g} 1e-5 0 {step:.4g}", save=VECTORS)
        self.waves = {vector: [] for vector in ["time"] + VECTORS}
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

def cycle(t, ph0, ph4, vdd, begin, end):
    """One ring cycle of ph0 and ph4 from the last whole one between begin and end, as times from 0
    to the period. It starts a quarter period after a ph0 fall, where ph0 is low and ph4 high as
    in a parked ring, and both ends take the mean of the two end values so that it repeats."""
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
    waves = []
    for wave in (ph0, ph4):
        ends = (np.interp(first, t, wave) + np.interp(last, t, wave)) / 2
        waves.append(np.concatenate([[ends], wave[inside], [ends]]))
    return times, waves[0], waves[1], period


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


def replay_deck(where, ring_cycle, plan, spare=0):
    """pb_clkout on the ring cycle repeated from time 0, the sequence LEAD periods in, every
    control through 50 ohms. Each switch of a control is a 200 ps ramp that starts at the value
    of its own DC source in ns, and `spare` more of each kind wait at 1 ms to be set later."""
    times, ph0, ph4, period = ring_cycle
    lines = [
        sim.preamble(where),
        f"VDD     vdd     0   {where.vdd}",
        "VSS     low     0   0",
        "XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout",
        f"CSPINE  clk low {SPINE_F:.4g}",
    ]

    # ring phases from pwl() of the time folded into one cycle, in ns, because a PWL source puts
    # a breakpoint at every point, and ngspice starts each one with a step of picoseconds
    folded = f"(time*1e9 - {period * 1e9:.9g}*floor(time*1e9/{period * 1e9:.9g}))"
    for name, wave in (("ph0", ph0), ("ph4", ph4)):
        points = ", ".join(f"{x * 1e9:.6g},{v:.6g}" for x, v in zip(times, wave))
        lines.append(f"B{name.upper()} {name} 0 V = pwl({folded}, {points})")

    # controls
    for name, points in (("clk_en", plan.clk_en), ("reflost", plan.reflost)):
        terms = []
        for kind, sign, planned in zip(("up", "down"), ("+", "-"), switches(points)):
            for index, value in enumerate([(LEAD + x) * period * 1e9 for x in planned] + [1e6] * spare):
                node = f"{name}_{kind}{index}"
                lines.append(f"V{node.upper()} {node} 0 DC {value:.9g}")
                terms.append(f"{sign}{_ramp(node)}")
        lines += [f"B{name.upper()} {name}_s 0 V = {where.vdd}*(0{''.join(terms)})",
                  f"R{name.upper()} {name}_s {name} {SOURCE_OHMS}"]
    return "\n".join(lines) + "\n"


def replay(where, folder, name, ring_cycle, plan):
    """CLK of pb_clkout on a replayed ring cycle through one sequence, and the sequence start. The
    step is that of the transistor run, a fiftieth of the 800 MHz period."""
    period = ring_cycle[3]
    step = 1 / TARGET_HZ / STEPS_PER_PERIOD
    waves = sim.run(replay_deck(where, ring_cycle, plan), folder, name, ["v(clk)"],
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

    def __init__(self, where, folder, ring_cycle, plan):
        self.vdd = where.vdd
        self.period = ring_cycle[3]
        self.plan = plan
        step = 1 / TARGET_HZ / STEPS_PER_PERIOD
        tries = sum(WINDOW_STEPS)
        self.run = sim.Stepped(replay_deck(where, ring_cycle, plan, spare=tries + 1), folder, "sweep",
                               ["v(clk)"], f".tran {step:.4g} 1e-5 0 {step:.4g}", save=["v(clk)"])
        self.parts = []
        self.used = {(name, kind): len(switches(points)[index])
                     for name, points in (("clk_en", plan.clk_en), ("reflost", plan.reflost))
                     for index, kind in enumerate(("up", "down"))}
        times, ph0 = ring_cycle[0], ring_cycle[1]
        self.first_rise = float(measure.crossings(times, ph0, self.vdd / 2, "rise")[0])
        self.tries = []

    def advance(self, until):
        part = self.run.advance(until)
        self.parts.append((part["time"], part["v(clk)"]))

    def wave(self):
        return (np.concatenate([part[0] for part in self.parts]),
                np.concatenate([part[1] for part in self.parts]))

    def switch(self, name, kind, at):
        index = self.used[(name, kind)]
        self.used[(name, kind)] += 1
        self.run.alter(f"v{name}_{kind}{index}", at * 1e9)

    def pulse_after(self, name, rise, offset):
        """Close by `name` at offset periods before the ph0 rise at `rise` and say whether the
        rise LAST_RISE periods later still made a CLK pulse."""
        judged = rise + LAST_RISE * self.period
        close, reopen = rise - offset * self.period, judged + REOPEN * self.period
        if name == "reflost":
            self.switch(name, "up", close)
            self.switch(name, "down", reopen)
        else:
            self.switch(name, "down", close)
            self.switch(name, "up", reopen)
        self.advance(judged + self.period)
        made = self.made_at(judged)
        self.tries.append((name, offset, made, judged))
        return made

    def made_at(self, rise):
        t, clk = self.wave()
        inside = (t > rise - self.period) & (t < rise + 1.5 * self.period)
        rises = measure.crossings(t[inside], clk[inside], self.vdd / 2, "rise")
        return bool(np.any((rises > rise) & (rises < rise + self.period)))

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


def sweeps(where, folder, cycles):
    """Runts, gated faults and duty cycle of the phase sweeps on the replayed 800 MHz and top
    cycles, with the critical window search after the 800 MHz sweep."""
    plans = [sequence(PAIRS, EDGE_S / cycles[0][3], steady=True), sequence(PAIRS_TOP, EDGE_S / cycles[1][3])]
    window = Window(where, folder, cycles[0], plans[0])
    try:
        lost, enable = window.search()
    except BaseException:
        window.kill()
        raise
    window.close()
    t, clk = window.wave()
    period = cycles[0][3]
    lead = LEAD * period
    swept = t <= lead + plans[0].end * period
    results = [figures(t[swept], clk[swept], where.vdd, period, lead, plans[0])]
    top_t, top_clk, top_lead = replay(where, folder, "sweep_top", cycles[1], plans[1])
    results.append(figures(top_t, top_clk, where.vdd, cycles[1][3], top_lead, plans[1]))
    for name, ring_cycle, (runts, faults, duty) in zip(("800 MHz sweep", "top sweep"), cycles, results):
        text = f", duty {duty:.2f}%" if duty is not None else ""
        print(f"{name} on a {1e-6 / ring_cycle[3]:.1f} MHz ring cycle: runts {runts}, gated faults {faults}{text}")

    # Every pulse of the search counts as a runt or not. Its closed intervals are too short to
    # judge, and the offsets are printed from the 50% point of the control at its source.
    searched = ~swept
    np.savetxt(Path(folder) / "sweep_clk.dat", np.column_stack([t, clk]), header="time v(clk)", comments="")
    runts = measure.runts(t[searched], clk[searched], where.vdd / 2, period)
    highs = [(start, width) for start, width, high in measure.pulses(t[searched], clk[searched], where.vdd / 2) if high]
    for name, edges, verb in (("reflost", lost, "rises"), ("clk_en", enable, "falls")):
        rises = [rise for who, _, _, rise in window.tries if who == name]
        widths = [width for start, width in highs if any(rise < start < rise + period for rise in rises)]
        low, high = ((edge * period - EDGE_S / 2) * 1e12 for edge in edges)
        narrowest = f"{100 * min(widths) / period:.1f}% of the period" if widths else "none"
        print(f"critical window: the ph0 rise {LAST_RISE} period(s) on makes no pulse once {name} {verb} "
              f"{low:.1f} to {high:.1f} ps before a rise; narrowest pulse after a try {narrowest}")
    print(f"critical window search: runts {runts}")
    return results[0][0] + results[1][0] + runts, results[0][1] + results[1][1], results[0][2]


def main():
    where = sim.corner()
    folder = sim.workdir()
    window = (WINDOW_LOW, where.vdd - WINDOW_MARGIN)
    guess = ring.expected(where, ring.BANDS - 1, window[1]) or ring.FASTEST_HZ
    plans = [sequence(0, EDGE_S * TARGET_HZ, band_change=True, stop=True), sequence(0, EDGE_S * guess)]

    # The time step is a fiftieth of the 800 MHz period for both cases, about 26 steps a period
    # at the top of band 4 at ff, which is enough for pulse widths.
    run = Run(where, folder, plans, ring.BANDS - 1, VMID_SHARE * where.vdd)
    try:
        # 800 MHz in the band that the search keeps
        started(run)
        band, vctrl, frequency = tune(run, window)
        print(f"800 MHz case: band {band}, vctrl {vctrl:.4f} V, ring {frequency / 1e6:.1f} MHz")
        run.run.alter(f"vflip{band - 1 if band > 0 else 0}", 1)
        period = run.period
        start = run.play(1, plans[0])
        split = run.now

        # band 4 at the top of the control window, the fastest ring
        run.set_band(ring.BANDS - 1)
        run.set_vctrl(window[1])
        started(run, split)
        top_period = run.period_now()
        print(f"top case: band 4, vctrl {window[1]:.4f} V, ring {1e-6 / top_period:.1f} MHz")
        top_start = run.play(2, plans[1])
    except BaseException:
        run.run.kill()
        raise
    cpu = run.run.close()

    t, clk = run.wave("time"), run.wave("v(clk)")
    ph0, ph4 = run.wave("v(ph0)"), run.wave("v(ph4)")
    np.savetxt(Path(folder) / "clkout.dat", np.column_stack([t, clk, ph0, ph4]),
               header="time v(clk) v(ph0) v(ph4)", comments="")
    first = t <= split
    runts, faults, _ = figures(t[first], clk[first], where.vdd, period, start, plans[0])
    print(f"800 MHz case from {start * 1e9:.2f} ns: runts {runts}, gated faults {faults}")
    top_runts, top_faults, _ = figures(t[~first], clk[~first], where.vdd, top_period, top_start, plans[1])
    print(f"top case from {top_start * 1e9:.2f} ns: runts {top_runts}, gated faults {top_faults}")
    print(f"ngspice CPU {cpu:.1f} s")

    # Phase sweeps and the duty cycle on the last ring cycles while each case's gate is open.
    # The duty cycle on the replayed 800 MHz ring came within 0.12% of that on the transistor
    # ring at tt, ss and ff, so the transistor run holds no steady window.
    cycles = [cycle(t, ph0, ph4, where.vdd, start, start + OPEN_FOR * period),
              cycle(t, ph0, ph4, where.vdd, top_start, top_start + OPEN_FOR * top_period)]
    if abs(1 / cycles[0][3] / TARGET_HZ - 1) >= CYCLE_TOLERANCE:
        raise BenchError(f"ring at {1e-6 / cycles[0][3]:.1f} MHz with the gate open")
    more_runts, more_faults, duty = sweeps(where, folder, cycles)

    sim.figure("runts", runts + top_runts + more_runts)
    sim.figure("gated_faults", faults + top_faults + more_faults)
    sim.figure("duty_pct", duty)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"clkout: {error}", file=sys.stderr)
        sys.exit(1)
