# ----------------------------------------------------------------------
# pfdcp.py   PFD and pump static phase error and spur
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from pentaband import measure, search, sim  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 200e-12
WINDOW_LOW = 0.40
WINDOW_MARGIN = 0.45
LEVELS = 4

# fb clock offsets per segment, before the receiver and flop delays of
# about 100 ps. The outer points reach past 1.2 ns on both sides, so a
# large static error is still bracketed and reported. The points near zero
# come first, after lead cycles at the first, so they are measured in the
# pump's steady state as in lock. After a 1.4 ns segment the dummy node
# and its buffer take several cycles to recover, which moved a zero
# measured after it by 10 to 24 ps. One lead cycle clears whatever state
# the operating point left in the PFD; zeros after none, one and three
# lead cycles agree within 0.8 ps at tt.
SCHEDULE = (-100e-12, 50e-12, -250e-12, 200e-12, -1400e-12, 1200e-12)
SEGMENT_CYCLES = 1
LEAD_CYCLES = 1
# run end after the last charge window, in periods
STATIC_TAIL = 0.1
# Lock window ladder, fb offsets before the receiver and flop delays. Each side climbs in
# steps of WINDOW_STEP from just inside the least window that the architecture allows to
# just outside the largest, so every edge has points just inside and just outside it.
# Zero-error cycles lead and separate the sides.
WINDOW_ZERO = -100e-12
WINDOW_FIRST = 450e-12
WINDOW_LAST = 1550e-12
WINDOW_STEP = 100e-12
WINDOW_LEAD_CYCLES = 1
WINDOW_READ = 0.6
# The window run's decisions are digital, so its step limit is a tenth of the period and
# devices whose bias did not move are not evaluated again. Against a fiftieth, no bypass and
# the default solver, every decision stayed the same at tt and ff, and the edges moved by at
# most 7 ps at ff.
WINDOW_STEPS_PER_PERIOD = 10
SPUR_SETTLE_CYCLES = 4
SPUR_CYCLES = 16
STEPS_PER_PERIOD = 50


class BenchError(RuntimeError):
    pass


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_MARGIN


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def charge(t, current, start, stop):
    """Charge of a current waveform between two times, by the trapezoid rule on the simulator's points."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise measure.MeasureError("current waveform is empty or garbled")
    if not (t[0] <= start < stop <= t[-1]):
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, current)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def edge_near(edges, time, tolerance):
    """The one edge within tolerance of time."""
    near = [edge for edge in edges if abs(edge - time) < tolerance]
    if len(near) != 1:
        raise measure.MeasureError(f"{len(near)} edges within {tolerance:.3g} s of {time:.4g} s")
    return near[0]


def zero_offset(offsets, charges):
    """Offset at which the charge per cycle is zero, by linear interpolation between the two
    measured points that bracket it. The charge must rise with the offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or len(offsets) < 2 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("offsets and charges do not pair up")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise measure.MeasureError("charge per cycle does not rise with the ref-to-fb offset")
    if not charges[0] < 0 < charges[-1]:
        raise measure.MeasureError(f"no zero of the charge between {offsets[0]:.3g} and {offsets[-1]:.3g} s")
    return float(np.interp(0.0, charges, offsets))


def pump_currents(offsets, charges, clear=100e-12):
    """UP and DN currents from the slope of charge against offset, using the two points furthest out
    on each side: fb late gives UP, fb early gives DN."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if len(offsets) < 4 or offsets[1] > -clear or offsets[-2] < clear:
        raise measure.MeasureError("too few offsets well clear of zero on both sides")
    down = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    up = (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"pump currents {up:.3g} A and {down:.3g} A are not both positive")
    return up, down


def mismatch_pct(up, down):
    return 100 * abs(up - down) / ((up + down) / 2)


def worst(values):
    values = [abs(value) for value in values]
    if not values:
        raise measure.MeasureError("nothing to take the worst of")
    return max(values)


def detrended(t, v):
    """v less its least-squares straight line, so that a slow drift adds nothing at the tone."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise measure.MeasureError("waveform is empty or garbled")
    slope, intercept = np.polyfit(t - t[0], v, 1)
    return v - (slope * (t - t[0]) + intercept)


def window_edge(sizes, slips):
    """Edge of the lock window on one side, from error sizes and the slip decision of each cycle.

    The edge is the size that splits the cycles without slip from those with slip with the fewest
    cycles on the wrong side, half-way between its two neighbours. Returns the edge and that count."""
    sizes = np.asarray(sizes, dtype=float)
    slips = np.asarray(slips)
    if sizes.ndim != 1 or sizes.shape != slips.shape or slips.dtype != bool or len(sizes) < 2:
        raise measure.MeasureError("error sizes and slip decisions do not pair up")
    if not np.all(np.isfinite(sizes)) or np.any(sizes < 0):
        raise measure.MeasureError("an error size is negative or not finite")
    if slips.all() or not slips.any():
        raise measure.MeasureError("the window edge is not bracketed: every cycle made the same decision")
    order = np.argsort(sizes, kind="stable")
    sizes, slips = sizes[order], slips[order]
    best = None
    for split in range(1, len(sizes)):
        if sizes[split] == sizes[split - 1]:
            continue
        wrong = int(slips[:split].sum() + (~slips[split:]).sum())
        if best is None or wrong < best[0]:
            best = (wrong, float((sizes[split - 1] + sizes[split]) / 2))
    if best is None:
        raise measure.MeasureError("every error size is the same")
    return best[1], best[0]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def code_nets(code):
    if not 0 <= code <= 7:
        raise ValueError(f"pump code {code}")
    return " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(3))


def pump(folder, deck, code, vctrl):
    """Write the pump instance that a deck includes, on the searched band's code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}_pump.spice").write_text(f"XCP0   up0 upb0 dn0 dnb0 {code_nets(code)} ibias0 {vctrl} vdd vss pb_cp\n")


def corner_deck(name, where):
    """A deck for a run at the corner, with the corner's vdd written in as the bench's figures had it.

    ngspice writes out each value that a .param sets with 16 digits, which can move it by its last
    bit (1.71 V came out one bit high). A run at ss with vdd so moved gave a mismatch of 2.553%
    against 2.552% and a spur of -88.81 against -88.89 dBc, so the bench writes the corner's own
    digits where the deck says {vdd}."""
    text = sim.deck(name, where)
    text = text.replace("VDD vdd 0 {vdd}", f"VDD vdd 0 {where.vdd}").replace("{0.47*vdd}", f"{0.47 * where.vdd:.5g}")
    text = text.replace("{vdd}", f"{where.vdd:.4g}")
    left = re.search(r"\{[^}]*\}", text)
    if left:
        raise BenchError(f"{name}: no corner value for {left[0]}")
    return text


def clock_pwl(rises, high, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def fb_clock(schedule, vdd):
    """The divider's last flop clock, two rises a reference cycle, each cycle at its fb offset."""
    rises = []
    for cycle, offset in enumerate(schedule):
        time = PERIOD / 2 + cycle * PERIOD
        rises += [time + offset, time + offset + PERIOD / 2]
    return clock_pwl(rises, PERIOD / 4 - EDGE, vdd)


def spur_clock(folder, schedule_offset, level, vdd):
    """Write the spur deck's fb clock at the locked offset and its start at the locked level.

    The bench writes these lines itself, in the six digits of its figures' runs, because ngspice
    writes out every value that a .param sets with 16 digits, which moves it by up to its last bit.
    With the clocks' edges so moved, the spur moved from -86.31 to -86.09 dBc at tt."""
    cycles = SPUR_SETTLE_CYCLES + SPUR_CYCLES
    (Path(folder) / "pfdcp_spur_clock.spice").write_text(
        f"VQC0   qcsrc0 vss {fb_clock([schedule_offset] * cycles, vdd)}\n"
        f".ic v(vctrl)={level:.5g} v(xlpf.nz)={level:.5g}\n")


def expand(schedule):
    """Each offset held for a segment, after lead cycles at the first."""
    return [schedule[0]] * LEAD_CYCLES + [offset for offset in schedule for _ in range(SEGMENT_CYCLES)]


def transient(cycles, tail=0.5, steps=STEPS_PER_PERIOD):
    step = PERIOD / steps
    return f".tran {step:.4g} {(cycles + tail) * PERIOD:.4g} 0 {step:.4g}"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

class OneAtATime(loop.RingPoints):
    """The loop bench's ring points, run one after another so that the bench holds one ngspice."""

    def run(self, points):
        for point in dict.fromkeys(points):
            if point not in self.found:
                self.found[point], self.delays[point] = self._one(point)
        return [self.found[point] for point in points]


def searched(where, folder):
    """Band at the target as the logic finds it, its pump code, lock voltage and gain, through the
    loop bench's runs: the detector's code sets the preset, the search counts at vmid the bands
    that it visits, and the band's tuning points bracket the lock voltage."""
    vc = loop.detector_code(where, folder)
    preset = search.preset(vc)
    points = OneAtATime(where, Path(folder) / "rings")
    band, counts = loop.searched_band(where, points, preset)
    code = search.PUMP_CODE[band]
    level, gain = loop.tuning(where, points, band)
    print(f"detector code {vc:04b}, preset band {preset}, counts at vmid "
          + ", ".join(f"band {number} {value}" for number, value in sorted(counts.items())))
    print(f"band {band}, pump code {code}, lock at {level:.3f} V, Kv {gain / 1e6:.1f} MHz/V, "
          f"{len(points.found)} ring runs")
    sim.figure("preset_band", preset)
    sim.figure("band_used", band)
    sim.figure("pump_code", code)
    sim.figure("vlock_v", level)
    sim.figure("kv_mhz_per_v", gain / 1e6)
    sim.figure("ring_runs", len(points.found))
    return band, code, level, gain


def held_runs(deck, folder, name, vectors, analysis, source, levels):
    """Vectors of a transient at each DC value of a source, each from its own operating point.

    The runs share one ngspice, because reading the kit's models and expanding the cells costs about
    4 s a deck. Every run keeps the deck's one mismatch draw, and two mismatch samples gave the same
    zeros to 0.1 ps as one ngspice a level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [folder / f"{name}{index}.dat" for index in range(len(levels))]
    commands = []
    for level, path in zip(levels, files):
        path.unlink(missing_ok=True)
        commands += [f"alter {source} dc = {level:.6g}", "run", f"wrdata {path} " + " ".join(vectors)]
    lines = [f"* {name}", deck.strip(), ".save " + " ".join(vectors), analysis, ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             *commands, ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(lines))
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    found = sim.ERROR.search((folder / f"{name}.log").read_text(errors="replace"))
    if code != 0 or found:
        raise sim.SimError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit ' + str(code)}); "
                           f"see {folder / (name + '.log')}")
    return [sim.read(path, vectors) for path in files]


def static(where, folder, code):
    """Charge per cycle against offset at each held control voltage.

    Each control voltage has its own transient, because four stages in one deck cost ten times one
    stage alone (128 s against 12 s at tt), the shared time step taking every stage's edges."""
    low, high = window(where.vdd)
    levels = np.linspace(low, high, LEVELS)
    schedule = expand(SCHEDULE)
    pump(folder, "pfdcp_static", code, "vctrl0")
    deck = corner_deck("pfdcp_static", where)
    vectors = ["v(ref0)", "v(fb0)", "i(VHOLD0)"]
    runs = held_runs(deck, folder, "static", vectors, transient(len(schedule), STATIC_TAIL), "VHOLD0", levels)
    return [{"vctrl": level, **sweep_point(where, waves)} for level, waves in zip(levels, runs)]


def sweep_point(where, waves):
    """Zero of the charge, pump currents and receiver delay from one held control voltage's run."""
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref0)"], where.vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb0)"], where.vdd / 2, "rise")
    offsets, charges, delays = [], [], []
    for segment, nominal in enumerate(SCHEDULE):
        cycle = LEAD_CYCLES + segment * SEGMENT_CYCLES + SEGMENT_CYCLES - 1
        centre = PERIOD / 2 + cycle * PERIOD
        ref_edge = edge_near(ref_edges, centre, PERIOD / 4)
        fb_edge = edge_near(fb_edges, ref_edge, PERIOD / 3)
        offsets.append(fb_edge - ref_edge)
        delays.append(fb_edge - ref_edge - nominal)
        charges.append(charge(t, waves["i(VHOLD0)"], centre - PERIOD / 2, centre + PERIOD / 2))
    up, down = pump_currents(offsets, charges)
    return {"error": zero_offset(offsets, charges), "up": up, "down": down, "delay": float(np.mean(delays))}


def window_schedule():
    """fb offset of every cycle of the lock window run, and the side each belongs to (0 for zero error,
    +1 late, -1 early)."""
    ladder = np.arange(WINDOW_FIRST, WINDOW_LAST + WINDOW_STEP / 2, WINDOW_STEP)
    offsets = [WINDOW_ZERO] * WINDOW_LEAD_CYCLES + [WINDOW_ZERO + size for size in ladder]
    offsets += [WINDOW_ZERO] * WINDOW_LEAD_CYCLES + [WINDOW_ZERO - size for size in ladder]
    sides = [0] * WINDOW_LEAD_CYCLES + [1] * len(ladder) + [0] * WINDOW_LEAD_CYCLES + [-1] * len(ladder)
    return offsets, sides


def lock_window(where, folder, code):
    """Slip decision of pb_lockdet at each cycle of the window ladder, with vctrl held at vmid.

    Returns the late and early edges and the count of wrong decisions: a slip at zero error, or a
    cycle on the wrong side of its side's edge."""
    schedule, sides = window_schedule()
    pump(folder, "pfdcp_window", code, "vctrl")
    deck = corner_deck("pfdcp_window", where)
    vectors = ["v(ref0)", "v(fb0)", "v(slip0)"]
    waves = sim.run(deck, folder, "window", vectors, transient(len(schedule), steps=WINDOW_STEPS_PER_PERIOD),
                    save=vectors)
    t = waves["time"]
    ref_edges = measure.crossings(t, waves["v(ref0)"], where.vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["v(fb0)"], where.vdd / 2, "rise")
    errors, slips = [], []
    for cycle in range(len(schedule)):
        centre = PERIOD / 2 + cycle * PERIOD
        ref_edge = edge_near(ref_edges, centre, PERIOD / 4)
        errors.append(edge_near(fb_edges, ref_edge, PERIOD / 3) - ref_edge)
        level = float(np.interp(ref_edge + WINDOW_READ * PERIOD, t, waves["v(slip0)"]))
        if 0.2 * where.vdd < level < 0.8 * where.vdd:
            raise measure.MeasureError(f"slip at {level:.3f} V, neither low nor high, in cycle {cycle}")
        slips.append(level > where.vdd / 2)
    return window_decisions(errors, slips, sides)


def window_decisions(errors, slips, sides):
    """Late and early window edges and the count of wrong slip decisions over a ladder run."""
    if not len(errors) == len(slips) == len(sides):
        raise measure.MeasureError("errors, decisions and sides do not pair up")
    errors, slips, sides = np.asarray(errors, dtype=float), np.asarray(slips, dtype=bool), np.asarray(sides)
    for side in (1, -1):
        if np.any(np.sign(errors[sides == side]) != side):
            raise measure.MeasureError("a ladder error has the wrong sign for its side")
    late, late_wrong = window_edge(errors[sides == 1], slips[sides == 1])
    early, early_wrong = window_edge(-errors[sides == -1], slips[sides == -1])
    wrong = late_wrong + early_wrong + int(slips[sides == 0].sum())
    return late, early, wrong


def spur_ripple(where, folder, code, level, schedule_offset):
    """vctrl ripple at the reference on the real filter, started at the locked voltage.

    The ripple follows the pump's residual charge per cycle, which this deck's default tolerance
    leaves uncertain by a few ps of offset, so the figure moves by several dB when the start
    offset moves by less than a picosecond."""
    cycles = SPUR_SETTLE_CYCLES + SPUR_CYCLES
    pump(folder, "pfdcp_spur", code, "vctrl")
    spur_clock(folder, schedule_offset, level, where.vdd)
    deck = corner_deck("pfdcp_spur", where)
    waves = sim.run(deck, folder, "spur", ["v(vctrl)"], transient(cycles), save=["v(vctrl)"])
    t, v = waves["time"], waves["v(vctrl)"]
    start = PERIOD / 2 + SPUR_SETTLE_CYCLES * PERIOD
    stop = start + SPUR_CYCLES * PERIOD
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 3 * SPUR_CYCLES:
        raise measure.MeasureError("too few points in the spur window")
    return measure.tone(t[keep], detrended(t[keep], v[keep]), REFERENCE_HZ)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def mismatch_sample(where):
    """True when the corner's header switches device mismatch on."""
    text = where.header.read_text()
    switch = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text)
    if not switch or switch[1] not in ("0", "1"):
        raise BenchError(f"no MC_MM_SWITCH setting in {where.header}")
    return switch[1] == "1"


def report(results):
    for row in results:
        print(f"vctrl {row['vctrl']:.3f} V  error {row['error'] * 1e12:7.1f} ps  "
              f"up {row['up'] * 1e6:.3f} uA  dn {row['down'] * 1e6:.3f} uA")
    sim.figure("static_phase_error_ps", worst(row["error"] for row in results) * 1e12)
    sim.figure("mismatch_pct", worst(mismatch_pct(row["up"], row["down"]) for row in results))


def main():
    where = sim.corner()
    folder = sim.workdir()

    band, code, lock_level, gain = searched(where, folder)
    print(f"# cpu after band and tuning {sim.cpu_seconds():.0f} s", flush=True)

    # static error over the window and at the lock voltage
    results = static(where, folder, code)
    report(results)
    levels = [row["vctrl"] for row in results]
    locked_error = float(np.interp(lock_level, levels, [row["error"] for row in results]))
    sim.figure("static_error_lock_ps", locked_error * 1e12)
    print(f"# cpu after static {sim.cpu_seconds():.0f} s", flush=True)

    # A mismatch sample is judged on its static error alone, so it skips the spur run and the lock
    # window, which would more than double its CPU.
    if mismatch_sample(where):
        sim.figure("cpu_s", sim.cpu_seconds())
        return

    # spur
    nearest = min(results, key=lambda row: abs(row["vctrl"] - lock_level))
    ripple = spur_ripple(where, folder, code, lock_level, locked_error - nearest["delay"])
    print(f"ripple {ripple * 1e6:.2f} uV at {REFERENCE_HZ / 1e6:.0f} MHz")
    sim.figure("spur_dbc", measure.spur_dbc(ripple, gain, REFERENCE_HZ))
    print(f"# cpu after spur {sim.cpu_seconds():.0f} s", flush=True)

    # lock window
    late, early, wrong = lock_window(where, folder, code)
    sim.figure("window_late_ns", late * 1e9)
    sim.figure("window_early_ns", early * 1e9)
    sim.figure("slip_errors", wrong)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, BenchError, ValueError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
