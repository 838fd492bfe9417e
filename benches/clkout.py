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

# Gate events, in periods from the start of the sequence. Pairs of an open and a close are
# 4.75 periods apart, so the opens and the closes each step by three quarters of a period.
# At 800 MHz four pairs by clk_en and four by REFLOST put each kind of event in every quarter
# of the ring cycle. At the top of band 4 two pairs of each put the closes and the opens,
# whichever signal makes them, in every quarter.
PAIRS = 8
PAIRS_TOP = 4
PAIR = 4.75
OPEN_FOR = 3.25
DUTY_PERIODS = 6

# The gate opens no sooner than two clkp edges after the open command. After a close, the
# reset of its synchroniser can lose the race with the next clkp edge, so one more whole
# pulse may follow; at the top of band 4 it ends 1.7 periods after the close. CLK must stay
# low from CLOSED_AFTER periods past a close until OPENED_AFTER periods past the next open.
CLOSED_AFTER = 2.25
OPENED_AFTER = 1.5
LOW_SHARE = 0.1

VECTORS = ["v(clk)", "v(ph0)", "v(vmid)"]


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


def sequence(full, edge):
    """The gate sequence of one case. full adds two band changes and a stop of the ring, each with
    clk_en cleared first, and a steady run for the duty cycle to the phase sweep of enable,
    disable and REFLOST."""
    pairs = PAIRS if full else PAIRS_TOP
    opens = [PAIR * pair for pair in range(pairs + 1)]
    closes = [open_at + OPEN_FOR for open_at in opens[:pairs]]
    half = pairs // 2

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
    flips, stops = [], []

    # Band changes with clk_en cleared two periods before the band moves, then the steady run,
    # then the ring stopped two periods after clk_en clears, as the logic must order them. The
    # ring restarts at once and the second case reopens the gate on it.
    steady_start = None
    if full:
        for wait in (OPEN_FOR, OPEN_FOR + 1):
            close, open_at = time + wait, time + wait + 3.5
            enable += [close, open_at]
            flips.append(close + 2)
            closed.append((close, open_at))
            time = open_at
        steady_start = time + 3
        steady_end = steady_start + DUTY_PERIODS + 0.25
        stops += [steady_end + 2, steady_end + 3]
        end = steady_end + 4
    else:
        steady_end = time + OPEN_FOR
        end = steady_end + CLOSED_AFTER + 1
    enable.append(steady_end)
    closed.append((steady_end, end - OPENED_AFTER))
    ring_en = [(x, 1 - level) for x, level in _steps(stops, edge)]
    return Sequence(clk_en=_steps(enable, edge), reflost=_steps(lost, edge), ring_en=ring_en,
                    flip=_steps(flips, edge), closed=closed, steady=(steady_start, steady_end) if full else None,
                    end=end)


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
        "XRING   vctrl vbn_ring ring_en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd low pb_ring",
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
        self.advance(start + (counted + 0.2) * self.period)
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
    for _ in range(100):
        if len(run.edges(after)) >= 3:
            return
        run.advance(run.now + 2 * run.period)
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
    # gives it time to settle; the play arms on the period measured last, so a band already
    # within tolerance is measured again.
    band = search.search(nearest_expected(run.where, vmid), Counts())
    level, frequency = vmid, measured[band]
    if run.band != band:
        run.set_band(band)
        if abs(frequency / TARGET_HZ - 1) < TOLERANCE:
            frequency = 1 / run.period_now()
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


def main():
    where = sim.corner()
    folder = sim.workdir()
    window = (WINDOW_LOW, where.vdd - WINDOW_MARGIN)
    guess = ring.expected(where, ring.BANDS - 1, window[1]) or ring.FASTEST_HZ
    plans = [sequence(True, EDGE_S * TARGET_HZ), sequence(False, EDGE_S * guess)]

    # The time step is a fiftieth of the 800 MHz period for both cases, about 26 steps a period
    # at the top of band 4 at ff, which is enough for pulse widths; only the 800 MHz case gives
    # a duty cycle.
    run = Run(where, folder, plans, ring.BANDS - 1, VMID_SHARE * where.vdd)
    try:
        # 800 MHz in the band that the search keeps
        started(run)
        band, vctrl, frequency = tune(run, window)
        print(f"800 MHz case: band {band}, vctrl {vctrl:.4f} V, ring {frequency / 1e6:.1f} MHz")
        if len(plans[0].flip) > 2:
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
    np.savetxt(Path(folder) / "clkout.dat", np.column_stack([t, clk, run.wave("v(ph0)")]),
               header="time v(clk) v(ph0)", comments="")
    first = t <= split
    runts, faults, duty = figures(t[first], clk[first], where.vdd, period, start, plans[0])
    print(f"800 MHz case from {start * 1e9:.2f} ns: runts {runts}, gated faults {faults}, duty {duty:.2f}%")
    top_runts, top_faults, _ = figures(t[~first], clk[~first], where.vdd, top_period, top_start, plans[1])
    print(f"top case from {top_start * 1e9:.2f} ns: runts {top_runts}, gated faults {top_faults}")
    print(f"ngspice CPU {cpu:.1f} s")

    sim.figure("runts", runts + top_runts)
    sim.figure("gated_faults", faults + top_faults)
    sim.figure("duty_pct", duty)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"clkout: {error}", file=sys.stderr)
        sys.exit(1)
