#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py   Closed loop at one corner, settling and transistor runs
# ----------------------------------------------------------------------

import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
import model as model_bench  # noqa: E402
from pentaband import flow, measure, response, ring, search, sim  # noqa: E402

REFERENCE_HZ      = 100e6
TARGET_HZ         = 8 * REFERENCE_HZ
SETTLE_MAX_CYCLES = 600
SETTLE_DRIFT_S    = 5e-12
OFFSET_V          = 0.050
PHASE_S           = 1e-9
CHECK_PHASE       = 0.3e-9
CHECK_CYCLES      = 10
START_TOLERANCE_V = 5e-3
REF_EDGE_S        = 200e-12
RELEASE_S         = 30e-9
CHECK_RELEASE_S   = 20e-9
PREDICT_S         = 3e-9
FIRST_EDGE_S      = 15e-9
LAST_CYCLES       = 20
TUNING_SPAN       = 0.06
KV_PER_HZ         = 0.39
PUMP_CODE         = search.PUMP_CODE
OSDI              = sim.ROOT / "build" / "model" / "pb_vco.osdi"
COSIM             = sim.ROOT / "build" / "cosim" / "pentaband_cosim.so"
C1_OVER_C2        = 24.2 / 1.6
LOGIC_PROBE_S     = 2e-6
FILL_PULSES       = 3
FILL_S            = 3e-9
FILL_FARADS       = 25.8e-12
FILL_TOLERANCE_V  = 0.5e-3
PHASE_TOLERANCE_S = 50e-12
DIVIDER_EDGE_S    = 40e-12
CLKOUT_GRID_S     = 1e-9
CLKOUT_AFTER_S    = 60e-9
PWFD_SETTLE_S     = 15e-9
PWFD_CHECK_S      = 25e-9

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def thermometer(band):
    return [int(bit < band) for bit in range(4)]


def side_by_side(*calls):
    """Run two independent simulations at once, one ngspice thread each."""
    if len(calls) > 2:
        raise ValueError("at most two simulations at once")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------
# Logic beside the core
# ----------------------------------------------------------------------

def logic_probe(where, folder, band, code):
    """When the logic releases the preset and raises pfd_en in step 5, from reset with REFCLK
    undelayed as the settling run starts, after checking its band and pump code. Until then the
    logic reads none of FB, slip or the count, so a run of the logic alone gives the settling
    run's times."""
    nets = ["pfd_en", "preset", "logic_lock", *[f"band{bit}" for bit in range(4)], *[f"icp{bit}" for bit in range(3)]]
    vectors = [f"v({net})" for net in nets]
    link_logic(folder)
    data = sim.run(deck("loop_probe", where, band=band, code=code), folder, "logic_probe", vectors,
                   f".tran 1n {LOGIC_PROBE_S:.4g} 0 1n", save=vectors)
    return step_five(data, where.vdd, band)


def step_five(data, vdd, band):
    """Times of the preset's release and the PFD enable from the logic's outputs, checked."""
    time = data["time"]
    rises = measure.crossings(time, data["v(pfd_en)"], vdd / 2, "rise")
    if not len(rises):
        raise sim.SimError(f"the logic raised no pfd_en within {time[-1] * 1e6:g} us")
    releases = measure.crossings(time, data["v(preset)"], vdd / 2, "fall")
    releases = releases[releases < rises[0]]
    if not len(releases) or np.interp(rises[0], time, data["v(preset)"]) > vdd / 2:
        raise sim.SimError("the logic enabled the PFD without releasing the preset")
    levels = {vector: int(np.interp(rises[0], time, data[vector]) > vdd / 2) for vector in data if vector != "time"}
    band_bits = [levels[f"v(band{bit})"] for bit in range(4)]
    pump_bits = [levels[f"v(icp{bit})"] for bit in range(3)]
    if band_bits != thermometer(band) or pump_bits != bits(PUMP_CODE[band], 3):
        raise sim.SimError(f"the logic holds band {band_bits} and pump {pump_bits}, not band {band} "
                           f"with code {PUMP_CODE[band]}")
    if levels["v(logic_lock)"]:
        raise sim.SimError("the logic raised LOCK before it enabled the PFD")
    return {"preset": float(releases[-1]), "pfd_on": float(rises[0])}


def lock_figures(time, lock, references, pfd_on, vdd, window=LAST_CYCLES):
    """Whether LOCK was high at each of the last `window` REFCLK edges and low when the PFD was
    enabled, and the time of its last rise after pfd_on (None if it never rose)."""
    references = np.asarray(references)
    if len(references) < window:
        raise measure.MeasureError(f"{len(references)} reference edges, fewer than {window}")
    early = bool(np.interp(pfd_on, time, lock) > vdd / 2)
    held = bool(np.all(np.interp(references[-window:], time, lock) > vdd / 2))
    rises = measure.crossings(time, lock, vdd / 2, "rise")
    rises = rises[rises > pfd_on]
    return held and not early, (float(rises[-1]) if len(rises) else None)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def deck(name, where, **params):
    """sim.deck of benches/decks/NAME.cir with its own includes made absolute. A deck includes the
    project's files relative to its folder, and the bench writes it into the run folder."""
    def absolute(match):
        path = (sim.DECKS / match[2]).resolve()
        return f'{match[1]}"{path}"' if path.exists() else match[0]
    return re.sub(r'(?im)^(\.include\s+)"([^"/$][^"]*)"', absolute, sim.deck(name, where, **params))


def link_logic(folder):
    """The logic library as pentaband_cosim.so in the run folder, where the logic decks open it."""
    link = Path(folder) / COSIM.name
    Path(folder).mkdir(parents=True, exist_ok=True)
    if not COSIM.exists():
        raise sim.SimError(f"{COSIM} is missing: run make cosim")
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)


def rounded(value, digits=6):
    """A value as the decks take it, to `digits` significant digits."""
    return float(f"{value:.{digits}g}")


def start_value(value, digits=6):
    """A start value to `digits` digits as a quoted .param, which ngspice puts into the deck's
    lines as written. A number given to .param goes in as 16 digits, which ngspice's reader turns
    into a double an ulp away from that of the short number for about a third of the values, and
    an ulp on the .ic of vctrl moved every time step of the pwfd runs."""
    return f'"{value:.{digits}g}"'


def fitted(fit):
    """The oscillator fit as .param values of the decks."""
    return {"f0": rounded(fit["f0"]), "v0": rounded(fit["v0"]), "kv": rounded(fit["kv"]),
            "tdiv": rounded(fit["tdiv"], 4)}


def settling_deck(where, band, code, vstart, fit):
    """pb_core with the fitted oscillator under the logic from reset (core_settling.cir), with
    vctrl and the filter's zero starting at vstart."""
    return deck("core_settling", where, band=band, code=code, vstart=start_value(vstart), **fitted(fit))


def check_deck(where, band, vlock, pfd_on):
    """pb_core on transistors held in step 6 (core_check.cir), from vlock, PFD enabled at pfd_on."""
    return deck("core_check", where, band=band, pump=PUMP_CODE[band], vlock=start_value(vlock),
                pfd_on=start_value(pfd_on), pfd_end=start_value(pfd_on + 100e-12))


def pwfd_deck(where, band, vlock, fit, present):
    """pb_core with the fitted oscillator held in step 6 and measure low, with pb_pwfd on
    transistors (core_pwfd_in.cir) or its stand-in (core_pwfd_out.cir)."""
    return deck("core_pwfd_in" if present else "core_pwfd_out", where, band=band, pump=PUMP_CODE[band],
                vlock=start_value(vlock), **fitted(fit))


FILL_NODES = {"IFILLV": "vctrl", "IFILLZ": "xcore.xlpf.nz"}


def fill_points(pulses, ratio=C1_OVER_C2, edge=100e-12):
    """PWL points of the filter's test current into vctrl (C2) and the filter's zero (C1), each
    pulse (start, width, charge) shared as the capacitors are, so that neither node moves against
    the other across the resistor."""
    points = {source: [0.0, 0.0] for source in FILL_NODES}
    for start, width, charge in sorted(pulses):
        current = charge / width
        for source, share in zip(FILL_NODES, (1 / (ratio + 1), ratio / (ratio + 1))):
            if start <= points[source][-2] or width <= edge:
                raise ValueError(f"fill pulse at {start:.6g} s for {width:.3g} s overlaps or is too short")
            points[source] += [start, 0.0, start + edge, current * share, start + width, current * share,
                               start + width + edge, 0.0]
    return points


def transient(stop):
    """Step limit of one fiftieth of the 800 MHz period, for runs with the transistor ring."""
    step = 1 / TARGET_HZ / 50
    return f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"


def settle_transient(stop):
    """Step limit of one fiftieth of the divider's 200 MHz clock, the fastest clock that transistors
    see in the settling run, whose deck sets reltol = 1e-4.

    With the default tolerance the pump's gate edges pass in long steps, so the settled error moved
    with the step limit (36, 51.6 and 72.1 ps at tt with 100, 50 and 25 ps). With reltol = 1e-4 the
    error track at 100 ps kept within 8 ps of the 25 ps run over the first microsecond, and within
    17 ps with device bypass, against a 3 ns swing."""
    step = 4 / TARGET_HZ / 50
    return f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"


def joined(parts):
    """The steps of a stepped run as one set of waveforms."""
    return {vector: np.concatenate([part[vector] for part in parts]) for vector in parts[0]}


def step_to_first_edge(run, parts, release, vdd):
    """Step `run` a nanosecond at a time from 2 ns after the divider's release at `release` until
    an FB edge has passed or FIRST_EDGE_S have, adding each step to parts. Returns the waveforms so
    far and the FB rising edges after the release."""
    last = release + FIRST_EDGE_S
    until = release + 2e-9
    while True:
        parts.append(run.advance(until))
        data = joined(parts)
        edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        edges = edges[edges > release]
        if len(edges) or until >= last:
            return data, edges
        until = min(until + 1e-9, last)


def divider_delay(time, ring, clock, vdd, after):
    """Delay from a ring rising edge to the rising edge of pb_div8's 200 MHz clock that it makes
    (TSPC stage and first flop), the median over the clock edges after `after`."""
    rings = measure.crossings(time, ring, vdd / 2, "rise")
    clocks = measure.crossings(time, clock, vdd / 2, "rise")
    delays = [edge - rings[rings < edge][-1] for edge in clocks[clocks > after] if np.count_nonzero(rings < edge)]
    if not delays:
        raise measure.MeasureError("no ring edge ahead of a divider clock edge")
    return float(np.median(delays))


def aligned(feedback_s, receiver_s, error_s):
    """REFCLK delay and PFD enable for a first REFCLK edge at the PFD error_s ahead of the first FB edge."""
    period = 1 / REFERENCE_HZ
    edge = feedback_s - error_s
    return (edge - receiver_s) % period, edge - 0.4 * period


def start_error(edges, errors, after):
    """FB minus REFCLK at the PFD inputs at the first reference edge after `after`, from phase_track."""
    later = np.asarray(errors)[np.asarray(edges) > after]
    if not len(later):
        raise measure.MeasureError("no edge pair after the PFD was enabled")
    return float(later[0])


# ----------------------------------------------------------------------
# Band and tuning
# ----------------------------------------------------------------------

def detector_code(where, folder):
    """VC at a 100 MHz reference of 50% duty, through the detector bench's own deck."""
    name = "lock"
    length = detector.BIAS_S + detector.SETTLE_CYCLES / REFERENCE_HZ + detector.MARGIN_S
    vectors = [f"v(vc{bit}_{name})" for bit in range(4)]
    step = 1 / REFERENCE_HZ / 50
    data = sim.run(detector.deck(where, {name: (REFERENCE_HZ, 0.5)}, {}), folder, "loop_detector", vectors,
                   f".tran {step:.4e} {length:.4e} 0 {step:.4e}")
    return detector.code(data["time"], [data[vector] for vector in vectors], data["time"][-1], where.vdd)


class RingPoints:
    """Ring frequencies at (band, vctrl) points, each run once as a deck of its own ring, two at a
    time. A single ring a deck costs about a third of a pair, whose edges interleave, and the points
    run one after another where the next depends on the last, to spend no run on a point unused.
    Each run also gives the delay of pb_div8's 200 MHz clock behind ph0 at its point."""

    def __init__(self, where, folder):
        self.where = where
        self.folder = Path(folder)
        self.found = {}
        self.delays = {}

    def run(self, points):
        wanted = [point for point in dict.fromkeys(points) if point not in self.found]
        for first in range(0, len(wanted), 2):
            group = wanted[first:first + 2]
            calls = [lambda point=point: self._one(point) for point in group]
            for point, (value, delay) in zip(group, side_by_side(*calls)):
                self.found[point] = value
                self.delays[point] = delay
        return [self.found[point] for point in points]

    def delay(self, band, vctrl):
        """Divider clock delay at vctrl, interpolated between the band's points."""
        levels = sorted(level for number, level in self.delays if number == band)
        if not levels:
            raise measure.MeasureError(f"no ring point in band {band}")
        return float(np.interp(vctrl, levels, [self.delays[(band, level)] for level in levels]))

    def _one(self, point):
        band, vctrl = point
        return ring_point(self.where, self.folder / f"band{band}_{vctrl * 1e3:.0f}mv", point)


def ring_point(where, folder, point):
    """Frequency of one (band, vctrl) point on the ring bench's deck and windows, as
    ring.frequencies gives it, and the delay of pb_div8's 200 MHz clock behind ph0 there."""
    band, vctrl = point
    guess = ring.expected(where, band, vctrl)
    windows = [(ring.WINDOW[0] * guess, min(ring.FASTEST_HZ, ring.WINDOW[1] * guess))] if guess else []
    windows.append((ring.SLOWEST_HZ, ring.FASTEST_HZ))
    vectors = ["v(ph0_0)", "v(xdiv0.q2)"]
    for number, (slowest, fastest) in enumerate(windows):
        waves = ring.point_run(where, folder, f"ring{number}", point, vectors, ring.MEASURE_CYCLES, slowest, fastest)
        start = ring.ENABLE_S + ring.SETTLE_CYCLES / slowest
        found = ring.oscillation(waves["time"], waves["v(ph0_0)"], where.vdd, ring.MEASURE_CYCLES, start)
        if found is not None and slowest <= found <= fastest:
            break
    if found is None:
        raise sim.SimError(f"ring does not oscillate in band {band} at {vctrl} V")
    if found > ring.FASTEST_HZ:
        raise sim.SimError(f"ring at {found / 1e6:.0f} MHz is above the {ring.FASTEST_HZ / 1e6:.0f} MHz "
                           f"that sets the time step")
    return found, divider_delay(waves["time"], waves["v(ph0_0)"], waves["v(xdiv0.q2)"], where.vdd, start)


class BandCounts(dict):
    """Counts at vmid, run only for the bands that the search asks for. Beside each band after the
    first runs the first tuning point of the band before it, which the search keeps where the
    step overshoots, so that the second ngspice slot is not left idle."""

    def __init__(self, where, points, vmid):
        super().__init__()
        self.where = where
        self.points = points
        self.vmid = vmid
        self.last = None

    def __missing__(self, band):
        if not 0 <= band < search.BANDS:
            raise KeyError(band)
        spare = [] if self.last is None else [(self.last[0], beyond_level(self.where, self.last[1]))]
        found = self.points.run([(band, self.vmid)] + spare)[0]
        self.last = (band, found)
        self[band] = search.count(found, REFERENCE_HZ)
        return self[band]


def likely_band(where):
    """The band whose frequency at vmid lies nearest 800 MHz on the ring's rough table, or None at
    a process that the table does not cover."""
    vmid = detector.VMID_SHARE * where.vdd
    guesses = [ring.expected(where, band, vmid) for band in range(search.BANDS)]
    if None in guesses:
        return None
    return int(np.argmin([abs(guess - TARGET_HZ) for guess in guesses]))


def searched_band(where, points, preset):
    """The band that the search keeps from the preset, running only the bands that it visits."""
    counts = BandCounts(where, points, detector.VMID_SHARE * where.vdd)
    band = search.search(preset, counts)
    return band, dict(counts)


def beyond_level(where, at_mid):
    """The level TUNING_SPAN past the estimate of the lock voltage from the frequency at vmid,
    within the control window."""
    vmid = detector.VMID_SHARE * where.vdd
    estimate = vmid + (TARGET_HZ - at_mid) / (KV_PER_HZ * at_mid)
    beyond = estimate + TUNING_SPAN if at_mid < TARGET_HZ else estimate - TUNING_SPAN
    return min(max(beyond, 0.40), where.vdd - 0.45)


def tuning(where, points, band):
    """Control voltage for 800 MHz in the band and the ring's gain there. vmid and a point
    TUNING_SPAN past the estimate from vmid bracket the lock voltage, and further points are added
    outwards, within the control window, until they do."""
    low, high = 0.40, where.vdd - 0.45
    vmid = detector.VMID_SHARE * where.vdd
    levels = sorted({vmid, beyond_level(where, points.run([(band, vmid)])[0])})
    frequencies = points.run([(band, level) for level in levels])
    while True:
        below = [level for level, value in zip(levels, frequencies) if value <= TARGET_HZ]
        above = [level for level, value in zip(levels, frequencies) if value >= TARGET_HZ]
        if below and above:
            break
        further = (min(levels) - 2 * TUNING_SPAN) if not below else (max(levels) + 2 * TUNING_SPAN)
        further = min(max(further, low), high)
        if further in levels:
            break
        levels = sorted(levels + [further])
        frequencies = points.run([(band, level) for level in levels])
    return lock_point(np.array(levels), np.array(frequencies))


def lock_point(window, frequencies, target=TARGET_HZ):
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"tuning curve does not rise: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError(f"band spans {frequencies[0] / 1e6:.0f} to {frequencies[-1] / 1e6:.0f} MHz, "
                                   f"not {target / 1e6:.0f} MHz")
    segment = int(np.searchsorted(frequencies, target)) - 1
    segment = min(max(segment, 0), len(window) - 2)
    gain = (frequencies[segment + 1] - frequencies[segment]) / (window[segment + 1] - window[segment])
    return float(np.interp(target, frequencies, window)), float(gain)


# ----------------------------------------------------------------------
# Behavioural loop
# ----------------------------------------------------------------------

def pump_unit(where, folder, band, vctrl):
    """Pump current per unit of code, the mean of UP alone and DN alone into vctrl, each pump with
    its own pb_bias (loop_pump.cir)."""
    code = PUMP_CODE[band]
    vectors = ["i(voutup)", "i(voutdn)"]
    data = sim.run(deck("loop_pump", where, pump=code, vctrl=start_value(vctrl)), folder, "pump", vectors,
                   ".dc VSWEEP 0 1 1")
    # ngspice counts a source's current from its plus node through the source, so UP's current into
    # vctrl reads positive and DN's negative.
    up, down = float(data["i(voutup)"][0]), -float(data["i(voutdn)"][0])
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"pump code {code} gives UP {up:.4g} A and DN {down:.4g} A at {vctrl:.4g} V")
    return 0.5 * (up + down) / (code + 1)


def model_deck(where, band, start, delay, pfd_on, fit, unit, delays):
    """The settling run's start on behavioural blocks (loop_model.cir): the fitted oscillator, the
    XSPICE divider on ph0, the behavioural PFD and pump, and pb_lpf's kit R and C. REFCLK reaches
    the PFD directly. start is (vctrl, the filter's zero), delays (divider, PFD, overlap) as the
    model bench measures them at the corner (model.delays)."""
    divider, switch, overlap = delays
    return deck("loop_model", where, f0=rounded(fit["f0"]), v0=rounded(fit["v0"]), kv=rounded(fit["kv"]),
                pump=PUMP_CODE[band], iunit=rounded(unit), vmid=start_value(detector.VMID_SHARE * where.vdd),
                tstage=rounded(divider_stage(divider), 4), tedge=rounded(DIVIDER_EDGE_S, 4),
                tclock=rounded(switch, 4), treset=rounded(overlap, 4), delay=start_value(delay),
                pfd_on=start_value(pfd_on), pfd_end=start_value(pfd_on + 100e-12),
                vstart=start_value(start[0]), zstart=start_value(start[1]))


def divider_stage(divider, edge=DIVIDER_EDGE_S):
    """bhv_div8's delay a stage for a delay of `divider` from its clock to FB: three ripple stages,
    each adding its flop's 1 ps, the input bridge's 1 ps, and half the output edge."""
    stage = (divider - 0.5 * edge - 1e-12) / 3 - 1e-12
    if stage <= 0:
        raise measure.MeasureError(f"a divider delay of {divider * 1e12:.0f} ps is shorter than bhv_div8's edge")
    return stage


def model_run(where, folder, band, start, fit, unit, delays, cycles):
    """The behavioural loop from the settling run's start (dict with vctrl, zero and error), over
    `cycles` reference cycles after the PFD is enabled. Returns its waveforms, its PFD enable time
    and its CPU seconds.

    A first run with the PFD enable past its end finds FB's first edge, from which REFCLK's delay
    and the PFD enable are set. The run is one batch transient and is not stepped beside the
    settling run, because its 2% settling time moved by a cycle at ss with where the steps fell."""
    vectors = ["v(ref)", "v(fb)"]
    level = (start["vctrl"], start["zero"])
    first = RELEASE_S + FIRST_EDGE_S
    probe, cpu = sim.finish(sim.start(model_deck(where, band, level, 0.0, first + 1 / REFERENCE_HZ, fit, unit, delays),
                                      folder, "model_start", vectors, transient(first), save=vectors, osdi=[OSDI]))
    edges = measure.crossings(probe["time"], probe["v(fb)"], where.vdd / 2, "rise")
    edges = edges[edges > RELEASE_S]
    references = measure.crossings(probe["time"], probe["v(ref)"], where.vdd / 2, "rise")
    if not len(edges) or not len(references):
        raise sim.SimError(f"model_start: {len(edges)} divider edges within {FIRST_EDGE_S * 1e9:g} ns of its "
                           f"release and {len(references)} REFCLK edges")
    delay, pfd_on = aligned(float(edges[0]), float(references[0] % (1 / REFERENCE_HZ)), start["error"])
    stop = pfd_on + (cycles + 1) / REFERENCE_HZ
    data, more = sim.finish(sim.start(model_deck(where, band, level, delay, pfd_on, fit, unit, delays), folder,
                                      "model", vectors, transient(stop), save=vectors, osdi=[OSDI]))
    return data, pfd_on, cpu + more


def step_track(data, vdd, after):
    """Reference edges after `after` that have an FB edge within half a period, and the errors there."""
    references, matched, _ = cycle_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, after)
    paired = ~np.isnan(matched)
    return references[paired], (matched - references)[paired]


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def phase_track(time, reference, feedback, vdd):
    """Reference edge times and FB-minus-reference errors at the PFD inputs."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 2 or len(feedbacks) < 2:
        raise measure.MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges")
    half = 0.5 / REFERENCE_HZ
    pairs = [(edge, feedbacks[np.argmin(np.abs(feedbacks - edge))] - edge) for edge in references]
    pairs = [(edge, error) for edge, error in pairs if abs(error) < half]
    return np.array([edge for edge, _ in pairs]), np.array([error for _, error in pairs]), feedbacks


def cycle_track(time, reference, feedback, vdd, after):
    """REFCLK edges at the PFD after `after`, the FB edge nearest each (NaN where none lies within
    half a reference period) and every FB edge."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    references = references[references > after]
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 1 or len(feedbacks) < 1:
        raise measure.MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges")
    nearest = feedbacks[np.argmin(np.abs(feedbacks[None, :] - references[:, None]), axis=1)]
    matched = np.where(np.abs(nearest - references) < 0.5 / REFERENCE_HZ, nearest, np.nan)
    return references, matched, feedbacks


def settle_means(references, matched, window=LAST_CYCLES):
    """Mean FB-minus-REFCLK error of the last `window` cycles and of the `window` before, or None
    while fewer cycles have passed or one of them has no FB edge."""
    errors = np.asarray(matched) - np.asarray(references)
    if len(errors) < 2 * window:
        return None
    tail = errors[-2 * window:]
    if np.any(np.isnan(tail)):
        return None
    return float(np.mean(tail[window:])), float(np.mean(tail[:window]))


def is_settled(means, drift=SETTLE_DRIFT_S):
    return means is not None and abs(means[0] - means[1]) < drift


def holding_cycles(references, matched, window=LAST_CYCLES, most=LAST_CYCLES):
    """Count of the last cycles, up to `most`, at each of which the mean of the last `window` cycles
    was within the drift limit of the `window` before."""
    count = 0
    while count < most and is_settled(settle_means(references[:len(references) - count],
                                                   matched[:len(matched) - count], window)):
        count += 1
    return count


def window_figures(references, matched, feedbacks, window=LAST_CYCLES):
    """Largest phase error and FB period error over the last `window` reference cycles. A cycle with
    no FB edge counts as half a period of error, and every FB edge in the window counts for the
    periods, so a missing or extra edge shows as a period error."""
    references = np.asarray(references)
    if len(references) < window + 1:
        raise measure.MeasureError(f"{len(references)} reference edges, fewer than {window + 1}")
    period = 1 / REFERENCE_HZ
    errors = np.abs(np.asarray(matched)[-window:] - references[-window:])
    errors = np.where(np.isnan(errors), period / 2, errors)
    inside = feedbacks[(feedbacks > references[-(window + 1)] - period / 2) & (feedbacks < references[-1] + period / 2)]
    if len(inside) < 2:
        raise measure.MeasureError(f"{len(inside)} FB edges in the last {window} cycles")
    return float(np.max(errors)), float(np.max(np.abs(np.diff(inside) / period - 1)))


def correction(time, vctrl, zero, start, stop, ratio=C1_OVER_C2):
    """Change of the filter's charge over the check cycles, as the voltage it would give on C1 and C2 shared.
    The proportional step across R drops out, so the sign follows the pump's net charge: FB late on
    average must raise it."""
    held = (ratio * np.asarray(zero) + np.asarray(vctrl)) / (ratio + 1)
    return float(np.interp(stop, time, held) - np.interp(start, time, held))


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def settle_run(where, folder, band, code, target, fit, times):
    """The settling run with the logic in control from reset, until it has settled or
    SETTLE_MAX_CYCLES cycles have passed. times are the logic's step 5 (logic_probe). Returns its
    waveforms, its start (settle_start) as a dict, whether it settled and its CPU seconds."""
    vdd = where.vdd
    vmid = detector.VMID_SHARE * vdd
    deck = settling_deck(where, band, code, vmid, fit)
    link_logic(folder)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(refclk)", "v(xcore.div4)", "v(pfd_en)",
               "v(preset)", "v(ring_en)", "v(clk_en)", "v(reflost)", "v(logic_lock)"]

    # The transient's own end lies a cycle past the last step, so only the steps end the run.
    # XSPICE devices would lower trtol to 1 for the whole deck; the settling run's tolerances were
    # set and compared without them, and the logic's events set their own breakpoints.
    run = Movable(deck, folder, "settle", vectors, settle_transient((SETTLE_MAX_CYCLES + 1) / REFERENCE_HZ),
                  save=vectors, osdi=[OSDI], commands=["set xtrtol=7"])
    parts = []
    try:
        start = settle_start(run, parts, vdd, target, fit, times)
        settled = until_settled(run, parts, vdd, start["reference"], start["pfd_on"])
        cpu = run.close()
    except BaseException:
        run.kill()
        raise
    data = joined(parts)
    start |= settle_check(data, vdd, start, target)
    return data, start, settled, cpu


def settle_start(run, parts, vdd, target, fit, times):
    """Step the settling run through the logic's step 5 and set its start there.

    The preset holds vctrl at vmid until the logic releases it, so the bench then charges the
    filter to target with a test current, in pulses shared between C1 and C2, while the pump is
    still off, and the current is zero from then on. The divider is released on REFCLK's falling
    edge, so FB's first edge comes up to half a period ahead of the first REFCLK edge that the PFD
    compares and never more than a few hundred picoseconds after it. REFCLK is then delayed
    (pad_moves) so that this first edge comes PHASE_S after FB's, from the ring's 200 MHz clock
    predicted at the fitted frequency. Returns the planned start."""
    period = 1 / REFERENCE_HZ
    parts.append(run.advance(times["preset"] + 0.5e-9))
    pulses = []
    for _ in range(FILL_PULSES):
        data = joined(parts)
        now = float(data["time"][-1])
        held = float(filter_level(data["v(vctrl)"][-1], data["v(xcore.xlpf.nz)"][-1]))
        if abs(target - held) < FILL_TOLERANCE_V:
            break
        pulses.append((now + 0.2e-9, FILL_S, (target - held) * FILL_FARADS))
        run.fill(pulses)
        parts.append(run.advance(now + 0.2e-9 + FILL_S + 0.5e-9))
    data = joined(parts)
    now = float(data["time"][-1])
    if now > times["pfd_on"] - 5e-9:
        raise sim.SimError(f"settle: filter charged at {now * 1e9:.1f} ns, too close to the PFD enable at "
                           f"{times['pfd_on'] * 1e9:.1f} ns")

    # the ring's clock edges at the frequency that vctrl now gives
    time = data["time"]
    pads = measure.crossings(time, data["v(refclk)"], vdd / 2, "rise")
    references = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    clocks = measure.crossings(time, data["v(xcore.div4)"], vdd / 2, "rise")
    feedbacks = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if len(pads) < 2 or not len(references) or len(clocks) < 2 or not len(feedbacks):
        raise sim.SimError(f"settle: {len(pads)} REFCLK edges at the pad, {len(references)} at the PFD, "
                           f"{len(clocks)} divider clock and {len(feedbacks)} FB edges before step 5")
    receiver = float(np.median([edge - pads[pads < edge][-1] for edge in references if np.any(pads < edge)]))
    flop = float(np.median([edge - clocks[clocks < edge][-1] for edge in feedbacks if np.any(clocks < edge)]))
    frequency = fit["f0"] + fit["kv"] * (float(data["v(vctrl)"][-1]) - fit["v0"])
    phase = float(pads[0] % period)
    enabling = phase + np.floor((times["pfd_on"] - phase) / period) * period
    shift, feedback = start_shift(float(clocks[-1]), 4 / frequency, flop, receiver, enabling)
    moves = pad_moves(now, enabling, shift)
    if moves is None:
        raise sim.SimError(f"settle: no time to delay REFCLK by {shift * 1e9:.3f} ns before the PFD enable")
    for moment, delay in moves:
        parts.append(run.advance(moment))
        run.move_reference(delay, vdd)
    return {"pfd_on": times["pfd_on"] + shift, "reference": feedback + PHASE_S, "feedback": feedback,
            "shift": shift, "moves": moves, "fills": len(pulses)}


def start_shift(last_clock, clock_period, flop, receiver, enabling, error=-PHASE_S):
    """Delay of REFCLK from the pad edge `enabling`, at which the logic enables the PFD, that puts
    the next REFCLK edge at the PFD `error` from FB's first edge (FB minus REFCLK), and that FB edge.
    FB's first edge is taken as the first divider clock edge after last_clock that needs no negative
    delay, plus the flop's delay."""
    if not 0 < clock_period < 0.6 / REFERENCE_HZ:
        raise measure.MeasureError(f"a divider clock period of {clock_period * 1e9:.3f} ns")
    wanted = enabling + 1 / REFERENCE_HZ + receiver + error - flop
    count = max(1, int(np.ceil((wanted - last_clock) / clock_period)))
    feedback = last_clock + count * clock_period + flop
    return feedback - error - receiver - (enabling + 1 / REFERENCE_HZ), feedback


def filter_level(vctrl, zero, ratio=C1_OVER_C2):
    """The level that vctrl and the filter's zero share once the charge between them has settled."""
    return (ratio * np.asarray(zero) + np.asarray(vctrl)) / (ratio + 1)


def settle_check(data, vdd, start, target):
    """The settling run's start as it happened: the logic's PFD enable, vctrl and the filter's zero
    there, and FB's first error. Fails where it is not the start that settle_start set."""
    time = data["time"]
    enables = measure.crossings(time, data["v(pfd_en)"], vdd / 2, "rise")
    if not len(enables):
        raise sim.SimError("settle: the logic never enabled the PFD")
    pfd_on = float(enables[0])
    vctrl = float(np.interp(pfd_on, time, data["v(vctrl)"]))
    zero = float(np.interp(pfd_on, time, data["v(xcore.xlpf.nz)"]))
    edges, errors, _ = phase_track(time, data["v(ref)"], data["v(fb)"], vdd)
    error = start_error(edges, errors, pfd_on)
    if abs(pfd_on - start["pfd_on"]) > 1e-9:
        raise sim.SimError(f"settle: the logic enabled the PFD at {pfd_on * 1e9:.2f} ns, not at the "
                           f"{start['pfd_on'] * 1e9:.2f} ns planned")
    if max(abs(vctrl - target), abs(zero - target)) > START_TOLERANCE_V:
        raise sim.SimError(f"settle: vctrl {vctrl:.4g} V and the filter's zero {zero:.4g} V at the PFD enable, "
                           f"not {target:.4g} V")
    if abs(error + PHASE_S) > PHASE_TOLERANCE_S:
        raise sim.SimError(f"settle: FB starts {error * 1e12:.0f} ps from REFCLK, not {-PHASE_S * 1e12:.0f} ps")
    return {"pfd_on": pfd_on, "vctrl": vctrl, "zero": zero, "error": error}


def until_settled(run, parts, vdd, first, pfd_on):
    """Step a loop run one reference cycle at a time, once 2 * LAST_CYCLES cycles have passed since
    the PFD was enabled, until it has settled or SETTLE_MAX_CYCLES cycles have passed from its
    start. first is the time of a REFCLK edge at the PFD. Returns whether it settled."""
    period = 1 / REFERENCE_HZ
    cycle = int(np.ceil((pfd_on - first) / period)) + 2 * LAST_CYCLES - 1
    while first + (cycle + 0.5) * period <= SETTLE_MAX_CYCLES * period:
        parts.append(run.advance(first + (cycle + 0.5) * period))
        data = joined([{vector: part[vector] for vector in ("time", "v(ref)", "v(fb)")} for part in parts])
        references, matched, _ = cycle_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, pfd_on)
        # The two means also agree at the top of the first swing, where the windows straddle the
        # peak, so the agreement must have held at each of the last LAST_CYCLES cycles.
        if holding_cycles(references, matched) >= LAST_CYCLES:
            return True
        cycle += 1
    return False


def block_means(references, matched, window=LAST_CYCLES):
    """Mean error of each whole block of `window` cycles, counted back from the last cycle."""
    errors = np.asarray(matched) - np.asarray(references)
    blocks = len(errors) // window
    tail = errors[len(errors) - blocks * window:]
    return np.nanmean(tail.reshape(blocks, window), axis=1) if blocks else np.array([])


class Movable(sim.Stepped):
    """A stepped core run whose REFCLK phase, PFD enable and filter charge can be set between steps."""

    def move(self, delay, pfd_on, vdd):
        self.move_reference(delay, vdd)
        self._send([f"alter @vpfd[pwl] = [ 0 0 {pfd_on:.12g} 0 {pfd_on + 100e-12:.12g} {vdd} ]"])

    def move_reference(self, delay, vdd):
        period = 1 / REFERENCE_HZ
        self._send([f"alter @vref[pulse] = [ 0 {vdd} {delay:.12g} {REF_EDGE_S:.12g} {REF_EDGE_S:.12g} "
                    f"{period / 2 - REF_EDGE_S:.12g} {period:.12g} ]"])

    def fill(self, pulses):
        """Set the filter's test current to pulses of (start, width, charge), past ones included."""
        for source, points in fill_points(pulses).items():
            self._send([f"alter @{source}[pwl] = [ {' '.join(f'{value:.12g}' for value in points)} ]"])


def realignment(now, first, fb_period, receiver, error=CHECK_PHASE, margin=0.3e-9, grid=50e-12):
    """How to move REFCLK, which runs with no delay, so that its edge at the PFD comes error ahead
    of a later FB edge, predicted from the first FB edge and the FB period. Returns the moves as
    (time, REFCLK delay), the PFD enable and the FB edge (pad_moves)."""
    period = 1 / REFERENCE_HZ
    for count in range(1, 5):
        edge = first + count * fb_period
        delay, pfd_on = aligned(edge, receiver, error)
        moves = pad_moves(now, pfd_on, delay % period, margin, grid)
        if moves is not None:
            return moves, delay, pfd_on, edge
    raise measure.MeasureError(f"no time to move REFCLK within four FB periods of {now * 1e9:.3f} ns")


def pad_moves(now, until, shift, margin=0.3e-9, grid=50e-12):
    """Moves (time, REFCLK delay) between now and until that delay REFCLK, which runs with no
    delay, by shift, or None where they do not fit.

    A move falls where REFCLK at the pad is flat at the same level on its old phase and its new
    one, margin clear of their edges, so the pad sees no step. Each move delays the next edge by
    under 0.4 of a period, so the pad sees periods of 10 to 14.5 ns, as from a reference between
    69 and 100 MHz, inside the detector's range. A larger delay takes several moves."""
    period = 1 / REFERENCE_HZ
    parts = max(1, int(np.ceil(shift / (0.4 * period))))
    times = np.arange(now + margin, until - margin, grid)
    moves, phase = [], 0.0
    for part in range(1, parts + 1):
        new = shift * part / parts
        later = times[times > (moves[-1][0] + margin if moves else 0.0)]
        chosen = next((float(time) for time in later if together(time, phase, new, margin) and
                       spaced(moves + [(float(time), new)], time + 2 * period)), None)
        if chosen is None:
            return None
        moves.append((chosen, new))
        phase = new
    return moves if spaced(moves, until + period) else None


def spaced(moves, until):
    """Whether every period at the pad up to `until` lies between 1 and 1.45 reference periods."""
    gaps = np.diff(pad_rises(moves, until))
    return bool(np.all((gaps > (1 - 1e-6) / REFERENCE_HZ) & (gaps < 1.45 / REFERENCE_HZ)))


def flat(time, delay, margin):
    """REFCLK's level at the pad (1 high, 0 low) where it is flat, margin clear of its edges, else None."""
    position = (time - delay) % (1 / REFERENCE_HZ)
    if REF_EDGE_S + margin <= position <= 0.5 / REFERENCE_HZ - margin:
        return 1
    if 0.5 / REFERENCE_HZ + REF_EDGE_S + margin <= position <= 1 / REFERENCE_HZ - margin:
        return 0
    return None


def together(time, old, new, margin):
    return flat(time, old, margin) is not None and flat(time, old, margin) == flat(time, new, margin)


def pad_rises(moves, until):
    """Rising edges of REFCLK at the pad up to `until`, from no delay through each move."""
    period = 1 / REFERENCE_HZ
    bounds = [0.0] + [time for time, _ in moves] + [until]
    phases = [0.0] + [phase for _, phase in moves]
    rises = []
    for start, end, phase in zip(bounds[:-1], bounds[1:], phases):
        rises += [edge for edge in phase + period * np.arange(np.floor((start - phase) / period), 
                                                               np.ceil((end - phase) / period) + 1)
                  if start <= edge < end]
    return np.array(rises)


def ten_cycles(where, folder, band, vlock, guard):
    """Ten reference cycles on every block's transistors, started in lock with FB late. The run
    starts with REFCLK undelayed and the PFD held, is stepped until the first FB edge after the
    divider's release, and then moves REFCLK and the PFD enable for a later FB edge, predicted from
    the ring's period. Returns that FB edge, the PFD enable, the waveforms and the CPU seconds.
    Once guard["stopped"] is set no step is started, and the run goes into guard["jobs"]."""
    vdd = where.vdd
    period = 1 / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(xcore.ph0)", "v(reflost)", "v(clk)", "i(vdd)"]
    last = CHECK_RELEASE_S + FIRST_EDGE_S
    stop = last + (CHECK_CYCLES + 4) * period
    deck = check_deck(where, band, vlock, stop + period)
    with guard["lock"]:
        if guard["stopped"]:
            raise sim.SimError("check: not started, because the settling run failed")
        run = Movable(deck, folder, "check", vectors, transient(stop), save=vectors)
        guard["jobs"].append(run)
    parts = []
    try:
        data, edges = step_to_first_edge(run, parts, CHECK_RELEASE_S, vdd)
        if abs(data["v(vctrl)"][0] - vlock) > START_TOLERANCE_V:
            raise sim.SimError(f"check: vctrl starts at {data['v(vctrl)'][0]:.4g} V, not at {vlock:.4g} V")
        if not len(edges):
            raise sim.SimError(f"check: no divider edge within {FIRST_EDGE_S * 1e9:g} ns of its release")

        # REFCLK and PFD enable for a later FB edge. The FB period comes from the four ring periods
        # up to PREDICT_S past the first FB edge, because at ss the ring still speeds up by 2% over
        # the eight periods before it.
        parts.append(run.advance(float(edges[0]) + PREDICT_S))
        data = joined(parts)
        references = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        rings = measure.crossings(data["time"], data["v(xcore.ph0)"], vdd / 2, "rise")
        if not len(references) or len(rings) < 5:
            raise sim.SimError(f"check: {len(references)} REFCLK and {len(rings)} ring edges by the first FB edge")
        moves, delay, check_on, predicted = realignment(data["time"][-1], float(edges[0]), 2 * (rings[-1] - rings[-5]),
                                                        float(references[0] % period))
        for time, phase in moves:
            parts.append(run.advance(time))
            run.move(phase, check_on, vdd)
        parts.append(run.advance(predicted + (CHECK_CYCLES + 0.5) * period))
        cpu = run.close()
    except BaseException:
        run.kill()
        raise
    check = joined(parts)
    feedbacks = measure.crossings(check["time"], check["v(fb)"], vdd / 2, "rise")
    feedback = float(feedbacks[np.argmin(np.abs(feedbacks - predicted))])
    return feedback, check_on, check, cpu


def clkout_deck(where, folder, fit, settle, stop):
    """pb_clkout on transistors (loop_clkout.cir), clocked by ph0 and ph4 of the settling run's
    oscillator and gated by the logic's clk_en and REFLOST, as recorded in the settling run up to
    `stop`. The recorded waves go into clkout_waves.spice in the run folder."""
    time = settle["time"]
    grid = np.arange(0.0, stop, CLKOUT_GRID_S)
    lines = []
    for net in ("vctrl", "ring_en", "clk_en", "reflost"):
        values = np.interp(grid, time, settle[f"v({net})"])
        points = ", ".join(f"{x * 1e9:.6g},{value:.6g}" for x, value in zip(grid, values))
        lines.append(f"B{net.upper()} {net} 0 V = pwl(time*1e9, {points})")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "clkout_waves.spice").write_text("\n".join(lines) + "\n")
    return deck("loop_clkout", where, **fitted(fit))


def clkout_run(where, folder, fit, settle, lock_rise):
    """CLK pulses of pb_clkout before LOCK and after it, up to CLKOUT_AFTER_S past LOCK (the end of
    the settling run where LOCK never rose), and the run's CPU seconds."""
    end = lock_rise + CLKOUT_AFTER_S if lock_rise is not None else float(settle["time"][-1])
    data, cpu = sim.finish(sim.start(clkout_deck(where, folder, fit, settle, end), folder, "clkout", ["v(clk)"],
                                     transient(end), save=["v(clk)"], osdi=[OSDI]))
    early, late = pulse_counts(data["time"], data["v(clk)"], where.vdd, lock_rise)
    return early, late, cpu


def pulse_counts(time, clk, vdd, lock_rise):
    """CLK rising edges before lock_rise and after it (None: all before)."""
    if len(time) < 2 or np.any(~np.isfinite(clk)):
        raise measure.MeasureError("no CLK wave")
    rises = measure.crossings(time, clk, vdd / 2, "rise")
    if lock_rise is None:
        return len(rises), 0
    return int(np.count_nonzero(rises < lock_rise)), int(np.count_nonzero(rises >= lock_rise))


def pwfd_check(where, folder, band, vlock, fit):
    """pb_pwfd on transistors with measure low against its stand-in, in the settling run's core
    with the bench's sources: the largest shift of REFCLK's edge at the PFD and the supply current
    that pb_pwfd adds, over PWFD_CHECK_S after PWFD_SETTLE_S. Returns them and the CPU seconds."""
    waves, cpu = {}, 0.0
    for name, present in (("pwfd_in", True), ("pwfd_out", False)):
        waves[name], spent = sim.finish(sim.start(pwfd_deck(where, band, vlock, fit, present), folder / name, "pwfd", ["v(ref)", "i(vdd)"],
                                                  settle_transient(PWFD_SETTLE_S + PWFD_CHECK_S),
                                                  save=["v(ref)", "i(vdd)"], osdi=[OSDI]))
        cpu += spent
    shift, current = pwfd_figures(waves["pwfd_in"], waves["pwfd_out"], where.vdd, PWFD_SETTLE_S)
    return shift, current, cpu


def pwfd_figures(present, absent, vdd, after):
    """Largest shift of REFCLK's rising edge at the PFD after `after` and the mean supply current
    added, from runs with and without pb_pwfd."""
    edges = []
    for data in (present, absent):
        rises = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        edges.append(rises[rises > after])
    if len(edges[0]) < 2 or len(edges[0]) != len(edges[1]):
        raise measure.MeasureError(f"{len(edges[0])} and {len(edges[1])} REFCLK edges with and without pb_pwfd")
    currents = []
    for data in (present, absent):
        kept = data["time"] > after
        time = data["time"][kept]
        currents.append(-np.trapezoid(data["i(vdd)"][kept], time) / (time[-1] - time[0]))
    return float(np.max(np.abs(edges[0] - edges[1]))), float(currents[0] - currents[1])


def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd

    # band and tuning, with the likely band's first point beside the detector run
    points = RingPoints(where, folder / "rings")
    likely = likely_band(where)
    with ThreadPoolExecutor(max_workers=1) as pool:
        ahead = pool.submit(points.run, [] if likely is None else [(likely, detector.VMID_SHARE * vdd)])
        code = detector_code(where, folder)
        ahead.result()
    preset = search.preset(code)
    band, counts = searched_band(where, points, preset)
    vlock, gain = tuning(where, points, band)
    tdiv = points.delay(band, vlock)
    fit = {"f0": TARGET_HZ, "v0": vlock, "kv": gain, "tdiv": tdiv}
    print(f"# cpu after band and tuning {sim.cpu_seconds():.0f} s", flush=True)

    # ten-cycle run, pump, delays and pb_pwfd's check beside the settling run
    guard = {"lock": threading.Lock(), "stopped": False, "jobs": []}
    target = vlock - OFFSET_V
    with ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(lambda: (ten_cycles(where, folder, band, vlock, guard), pump_unit(where, folder, band, vlock),
                                     model_bench.delays(where, folder), pwfd_check(where, folder, band, vlock, fit)))
        try:
            times = logic_probe(where, folder, band, code)
            settle, start, settled, settle_cpu = settle_run(where, folder, band, code, target, fit, times)
        except BaseException:
            with guard["lock"]:
                guard["stopped"] = True
                for job in guard["jobs"]:
                    job.kill()
            raise
        (feedback, check_on, check, check_cpu), unit, delays, (pwfd_shift, pwfd_current, pwfd_cpu) = other.result()
    settle_on = start["pfd_on"]

    # behavioural loop from the same start, over as many cycles, beside pb_clkout on the recorded run
    references, matched, feedbacks = cycle_track(settle["time"], settle["v(ref)"], settle["v(fb)"], vdd, settle_on)
    lock_held, lock_rise = lock_figures(settle["time"], settle["v(logic_lock)"], references, settle_on, vdd)
    with ThreadPoolExecutor(max_workers=1) as pool:
        gate = pool.submit(clkout_run, where, folder, fit, settle, lock_rise)
        model, model_on, model_cpu = model_run(where, folder, band, start, fit, unit, delays,
                                               int(np.ceil((references[-1] - settle_on) * REFERENCE_HZ)))
        early, after_lock, clkout_cpu = gate.result()
    for name, waves in (("settle", settle), ("check", check), ("model", model)):
        np.savez(folder / f"{name}.npz", **{re.sub(r"\W", "", vector): value for vector, value in waves.items()})

    # ten-cycle run
    time = check["time"]
    counted = measure.crossings(time, check["v(fb)"], vdd / 2, "rise")
    counted = counted[counted > feedback - 0.1e-9]
    ring_edges = measure.crossings(time, check["v(xcore.ph0)"], vdd / 2, "rise")
    per_cycle = [np.count_nonzero((ring_edges > a) & (ring_edges <= b)) for a, b in zip(counted[:-1], counted[1:])]
    lift = correction(time, check["v(vctrl)"], check["v(xcore.xlpf.nz)"], check_on, counted[-1] + 2e-9)
    edges, errors, _ = phase_track(time, check["v(ref)"], check["v(fb)"], vdd)
    late = start_error(edges, errors, check_on)
    mean = float(np.mean(errors[edges > check_on]))
    lost = np.max(check["v(reflost)"][time > check_on]) > vdd / 2
    last = time >= time[-1] - 5 / REFERENCE_HZ
    power = -np.trapezoid(check["i(vdd)"][last], time[last]) / (time[last][-1] - time[last][0]) * vdd
    # The ring in pb_core runs up to 1% off the ring bench's curve, so over ten cycles the error can
    # change sign; the pump's net charge must follow the mean error, not the first one.
    check_ok = (len(counted) >= CHECK_CYCLES and all(count == 8 for count in per_cycle)
                and mean * lift > 0 and not lost)

    # settling run, judged on its last cycles
    means = settle_means(references, matched)
    if means is None:
        raise measure.MeasureError(f"settling run ended after {len(references)} cycles with no two whole windows")
    phase_max, period_max = window_figures(references, matched, feedbacks)
    settle_ok = settled and phase_max <= 100e-12 and period_max <= 1e-3 and lock_held

    # comparison with the behavioural loop
    edges, errors = step_track(settle, vdd, settle_on)
    model_edges, model_errors = step_track(model, vdd, model_on)
    ours = response.figures(edges, errors, settle_on)
    theirs = response.figures(model_edges, model_errors, model_on)
    model_error, worst = response.error_pct(ours, theirs)

    if lock_rise is not None and not after_lock:
        raise measure.MeasureError(f"pb_clkout gave no CLK pulse in the {CLKOUT_AFTER_S * 1e9:g} ns after LOCK")

    # The flow bench has built the flow by now in a sign-off; a run alone builds it here.
    flow.build()
    logic_mw = flow.power_mw()

    sim.figure("locked", int(check_ok and settle_ok))
    sim.figure("power_mw", power * 1e3 + logic_mw)
    sim.figure("core_power_mw", power * 1e3)
    sim.figure("logic_power_mw", logic_mw)
    sim.figure("vc_code", code)
    sim.figure("preset_band", preset)
    sim.figure("band_used", band)
    sim.figure("vlock_v", vlock)
    sim.figure("kv_mhz_per_v", gain / 1e6)
    sim.figure("divider_delay_ps", tdiv * 1e12)
    sim.figure("settle_settled", int(settled))
    sim.figure("settle_time_us", references[-1] * 1e6)
    sim.figure("settle_time_after_pfd_us", (references[-1] - settle_on) * 1e6)
    sim.figure("settle_lock_held", int(lock_held))
    if lock_rise is not None:
        sim.figure("settle_lock_us", (lock_rise - settle_on) * 1e6)
    else:
        print("# LOCK did not rise in the settling run")
    sim.figure("settle_pfd_on_ns", settle_on * 1e9)
    sim.figure("settle_start_vctrl_v", start["vctrl"])
    sim.figure("settle_start_zero_v", start["zero"])
    sim.figure("settle_start_offset_mv", (start["vctrl"] - vlock) * 1e3)
    sim.figure("settle_fill_pulses", start["fills"])
    sim.figure("settle_reference_delay_ns", start["shift"] * 1e9)
    sim.figure("settle_cycles", len(references))
    sim.figure("settle_mean_last_ps", means[0] * 1e12)
    sim.figure("settle_mean_before_ps", means[1] * 1e12)
    sim.figure("settle_phase_error_max_ps", phase_max * 1e12)
    sim.figure("settle_period_error_ppm", period_max * 1e6)
    sim.figure("settle_peak_ps", ours[0] * 1e12)
    sim.figure("settle_peak_us", ours[1] * 1e6)
    sim.figure("settle_2pct_us", ours[2] * 1e6)
    sim.figure("settle_start_error_ps", start["error"] * 1e12)
    sim.figure("model_error_pct", model_error)
    sim.figure("model_peak_ps", theirs[0] * 1e12)
    sim.figure("model_peak_us", theirs[1] * 1e6)
    sim.figure("model_2pct_us", theirs[2] * 1e6)
    sim.figure("model_start_error_ps", model_errors[0] * 1e12)
    sim.figure("model_pump_unit_ua", unit * 1e6)
    sim.figure("model_divider_delay_ps", delays[0] * 1e12)
    sim.figure("model_pfd_delay_ps", delays[1] * 1e12)
    sim.figure("model_pfd_overlap_ps", delays[2] * 1e12)
    sim.figure("early_pulses", early)
    sim.figure("clk_pulses_after_lock", after_lock)
    sim.figure("pwfd_ref_shift_ps", pwfd_shift * 1e12)
    sim.figure("pwfd_supply_ua", pwfd_current * 1e6)
    sim.figure("check_fb_edges", len(counted))
    sim.figure("check_ring_edges_min", min(per_cycle))
    sim.figure("check_ring_edges_max", max(per_cycle))
    sim.figure("check_start_error_ps", late * 1e12)
    sim.figure("check_mean_error_ps", mean * 1e12)
    sim.figure("check_vctrl_lift_mv", lift * 1e3)
    sim.figure("check_cpu_s", check_cpu)
    sim.figure("settle_cpu_s", settle_cpu)
    sim.figure("model_cpu_s", model_cpu)
    sim.figure("clkout_cpu_s", clkout_cpu)
    sim.figure("pwfd_cpu_s", pwfd_cpu)
    sim.figure("cpu_s", sim.cpu_seconds())
    print("# counts at vmid: " + ", ".join(f"band {b} {c}" for b, c in sorted(counts.items())))
    print(f"# settling run, mean error of each {LAST_CYCLES} cycles up to the last, ps: "
          + ", ".join(f"{value * 1e12:.1f}" for value in block_means(references, matched)))
    print(f"# runs: check = {CHECK_CYCLES} reference cycles on transistors from lock with FB "
          f"{CHECK_PHASE * 1e12:.0f} ps late; settle = the logic through d_cosim driving pb_core from reset, "
          f"fitted behavioural ring making the divider's clock into pb_div8's last flop, slip from pb_lockdet on "
          f"transistors, stand-ins for pb_pwfd and pb_clkout, "
          f"started in step 5 at vctrl {OFFSET_V * 1e3:.0f} mV under lock with FB {PHASE_S * 1e9:g} ns early, "
          f"until the mean error of {LAST_CYCLES} cycles has moved by under "
          f"{SETTLE_DRIFT_S * 1e12:g} ps at each of the last {LAST_CYCLES} cycles, at most {SETTLE_MAX_CYCLES} cycles; "
          f"model = behavioural loop from the settling run's start over as many cycles, with the divider's "
          f"and PFD's delays measured at the corner; clkout = pb_clkout on the settling run's oscillator, "
          f"clk_en and REFLOST; pwfd = pb_pwfd with measure low against its stand-in")
    print(f"# model_error_pct falls on the {worst}; peak, peak time and 2% settling time are counted from "
          f"each run's PFD enable")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# cpu of the bench's own Python, stepping and measurement included: {own.ru_utime + own.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, response.ResponseError, flow.FlowError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
