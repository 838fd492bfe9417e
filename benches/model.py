#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   Behavioural loop and noise budget at one corner
# ----------------------------------------------------------------------

import json
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
from pentaband import blocks, measure, noise, search, sim  # noqa: E402
from pentaband import model as linear  # noqa: E402
from pentaband.blocks import EDGE, SPENT, VMID_SHARE, delays, simulate, window  # noqa: E402

REFERENCES_HZ = (50e6, 100e6)

# Sequence of the architecture, in reference cycles
BIAS_CYCLES     = 32
DETECTOR_CYCLES = 16
PRESET_CYCLES   = 8
SEARCH_CYCLES   = 4 * 40
CLOSE_CYCLES    = 4
TIMEOUT_CYCLES  = 1200
LOCK_WINDOW_S   = 1.0e-9
STOP_S          = 2e-6
LEAD_CYCLES     = 20
R12_SHARE       = 0.05

# Behavioural oscillator's f0 in the loop decks, from which each band's line is offset
OSCILLATOR_BASE_HZ = 600e6

# Step check, the start that the transistor loop also takes
STEP_OFFSET_V     = 0.050
STEP_ERROR_S      = 1e-9
STEP_REFERENCE_HZ = 100e6
STEP_RUN_S        = 4e-6

RUNS = 2

OSDI = sim.ROOT / "build" / "model" / "pb_vco.osdi"
COSIM = sim.ROOT / "build" / "cosim" / "pentaband_cosim.so"
BEHAVIOURAL = sim.ROOT / "model" / "behavioural.spice"
BESIDE = {"behavioural.spice": BEHAVIOURAL, "pb_vco.osdi": OSDI, "pentaband_cosim.so": COSIM}


# ----------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------

def detector_run(where, folder, reference_hz):
    """VC after the sequence's detector cycles, and the REFLOST delay once REFCLK then stops low as
    in the logic run, from the detector bench's own sequence deck (options included) and step limit."""
    segment = detector.Segment(0.5, (), (reference_hz,) * DETECTOR_CYCLES, "low")
    deck, spans = detector.sequence_deck(where, [segment])
    step = 1 / detector.RANGE_HZ[1] / detector.STEPS_PER_PERIOD
    vectors = detector.vectors()
    data = simulate(deck, folder, f"detector{round(reference_hz / 1e6)}", vectors,
                    f".tran {step:.4e} {spans[-1].resume + 2e-9:.4e} 0 {step:.4e}", save=vectors)
    return detector_from(data, spans[0], where.vdd)


def detector_from(data, span, vdd):
    """VC at the span's read time, which must be a thermometer code, and the time in s from the last
    REFCLK edge to REFLOST rising. A REFLOST while REFCLK runs fails."""
    found = detector.read_run(data, [span], vdd)
    if found["false"] or len(found["lost"]) != 1:
        raise measure.MeasureError(f"{found['false']} false REFLOST events and {len(found['lost'])} stops")
    code = detector.vc_at(data, span.read, vdd)
    detector.ones(code)
    return code, found["lost"][0][2] * span.segment.periods()[-1]


# ----------------------------------------------------------------------
# Behavioural loop
# ----------------------------------------------------------------------

SEQUENCE = ("preset", "pfden", "reflost", "ringen", "divrst", "band0", "band1", "band2", "band3")


class Sequence:
    """Levels of the sequencer's outputs over time, written as PWL sources.

    Each signal starts at a level and changes at given times. This stands in for the logic until
    pentaband_ctrl runs in the deck through d_cosim."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.changes = {}

    def set(self, name, time, level):
        self.changes.setdefault(name, []).append((time, level))

    def source(self, name):
        changes = sorted(self.changes.get(name, [(0.0, 0)]))
        level = changes[0][1] if changes[0][0] <= 0 else 0
        points = [(0.0, level)]
        for time, value in changes:
            if time <= 0:
                points = [(0.0, value)]
                continue
            points += [(time, points[-1][1]), (time + EDGE, value)]
        text = " ".join(f"{t:.9g} {v * self.vdd:.4g}" for t, v in points)
        return f"V{name.upper()} {name} 0 PWL({text})"


def reference_pwl(vdd, period, first, stop):
    """REFCLK rising at first + k * period up to stop."""
    points, edge = [(0.0, 0.0)], first
    while edge < stop:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + period / 2, vdd), (edge + period / 2 + EDGE, 0.0)]
        edge += period
    return "PWL(" + " ".join(f"{t:.10g} {v:.4g}" for t, v in points) + ")"


def beside(folder):
    """Links in the run folder to the files that the loop decks include and load, so a deck runs by hand
    there too."""
    for name, source in BESIDE.items():
        if not source.exists():
            raise sim.SimError(f"{source} is missing: run make all")
        target = Path(folder) / name
        target.unlink(missing_ok=True)
        target.symlink_to(source)


def loop_values(where, vco, pfd):
    """.param values of the loop decks: each band's line, the divider, PFD and pump.

    vco["lines"] holds each band's frequency as a line in vctrl, (frequency at vmid, slope), which the
    decks give pb_vco through BTUNE as an offset from OSCILLATOR_BASE_HZ."""
    vdd = where.vdd
    if len(vco["lines"]) != search.BANDS:
        raise measure.MeasureError(f"{len(vco['lines'])} band lines for {search.BANDS} bands")
    values = {"vmid": f"{VMID_SHARE * vdd:.5g}", "half": f"{vdd / 2:.4g}", "tdiv": f"{vco['tdiv']:.4g}",
              "phase0": f"{vco.get('phase0', 0.75):.6g}", "tclock": f"{pfd['tclock']:.4g}",
              "treset": f"{pfd['treset']:.4g}", "unit": f"{pfd['unit']:.6g}"}
    for band, (centre, slope) in enumerate(vco["lines"]):
        values[f"offset{band}"] = f"{centre - OSCILLATOR_BASE_HZ:.8g}"
        values[f"slope{band}"] = f"{slope:.6g}"
    return values


def lock_window(pfd):
    """Delay of the slip check in the logic deck: LOCK_WINDOW_S of phase error after UP or DN would fall
    at zero error.

    pb_lockdet samples UP and DN through replicas of the PFD's own reset path, so its window starts
    where a pulse ends at zero error, the PFD's delay and overlap after the edge. Timed from the
    edge alone, the window was used up at ss, where the two take 1.02 ns, and LOCK never rose."""
    return LOCK_WINDOW_S + pfd["tclock"] + pfd["treset"]


def vc_nets(deck, code):
    """Logic deck with VC held at a code, on the four inputs that close ALGIN's first list."""
    nets = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in (3, 2, 1, 0))
    deck, count = re.subn(r"(?m)^\+ (?:(?:hi|lo) ){3}(?:hi|lo)\]$", lambda _: f"+ {nets}]", deck)
    if count != 1:
        raise sim.SimError("the logic deck holds no single line of VC inputs")
    return deck


def step_deck(where, vco, pfd, sequence, code, reference, initial):
    """Loop deck of the step run: the sequence's sources, a fixed pump code and vctrl started at initial."""
    values = loop_values(where, vco, pfd) | {"start": f"{initial:.6g}"}
    values |= {f"icp{bit}": f"{where.vdd if (code >> bit) & 1 else 0}" for bit in range(3)}
    deck = blocks.replaced(blocks.bench_deck("model_step", where, **values), "VREF", f"VREF ref 0 {reference}")
    for name in SEQUENCE:
        deck = blocks.replaced(deck, f"V{name.upper()}", sequence.source(name))
    return deck


def logic_deck(where, vco, pfd, code, reference):
    """Loop deck with the logic through d_cosim, VC held at `code` and REFCLK gated."""
    values = loop_values(where, vco, pfd) | {"window": f"{lock_window(pfd):.4g}"}
    deck = blocks.replaced(blocks.bench_deck("model_logic", where, **values), "VREF", f"VREF refraw 0 {reference}")
    return vc_nets(deck, code)


def loop_transient(stop, reference_hz):
    step = 1 / (8 * reference_hz) / 2
    return f".tran {step:.4g} {stop:.6g} 0 {step:.4g}"


def error_track(time, reference, feedback, vdd, after, period):
    """REFCLK edges after `after` and FB minus REFCLK at each, NaN where no FB edge lies within half
    a period."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    references = references[references > after]
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if not len(references):
        return references, np.array([])
    if not len(feedbacks):
        return references, np.full(len(references), np.nan)
    nearest = feedbacks[np.argmin(np.abs(feedbacks[None, :] - references[:, None]), axis=1)]
    errors = np.where(np.abs(nearest - references) < period / 2, nearest - references, np.nan)
    return references, errors


def band_lines(curves, vmid, band, target, scale=1.0, local=False):
    """Each band as a line in vctrl through its frequency at vmid, the one that the search counts.
    The locking band's line also passes through its lock point, so the pull-in from vmid needs the
    charge that the measured curve needs, or with local set, it is the tangent at the lock point.
    scale moves the locking band's curve, for a lock point set elsewhere in its window. Returns the
    lines and the lock voltage."""
    lines = [(curve.frequency(vmid), curve.gain(vmid)) for _, curve in sorted(curves.items())]
    lock = curves[band].voltage(target / scale)
    gain = scale * curves[band].gain(lock)
    if not local and abs(lock - vmid) > 0.02:
        gain = (target - scale * curves[band].frequency(vmid)) / (lock - vmid)
    lines[band] = (target + gain * (vmid - lock), gain)
    return lines, lock


def thermometer(sequence, band):
    for bit in range(4):
        sequence.set(f"band{bit}", 0, int(bit < band))


class Driven(sim.Stepped):
    """A stepped run whose DC sources can be set between steps."""

    def set(self, source, value):
        self._send([f"alter {source} dc = {value:.6g}"])


def crossing_after(data, vector, vdd, after):
    edges = measure.crossings(data["time"], data[vector], vdd / 2, "rise")
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def logic_run(where, folder, name, vco, pfd, reference_hz, vc, reflost, chunk=100):
    """The logic through d_cosim from EN to LOCK, then a REFCLK stop of STOP_S and its return, to LOCK
    again. REFCLK is gated and REFLOST raised `reflost` seconds after its last edge and cleared on its
    return, so the stop can follow the LOCK that the run itself gives. Returns the waveforms, the EN,
    LOCK, return and second LOCK times and the CPU seconds."""
    vdd, period = where.vdd, 1 / reference_hz
    first = 200e-9 + 0.25 * period
    bound = first + (BIAS_CYCLES + DETECTOR_CYCLES + PRESET_CYCLES + SEARCH_CYCLES + CLOSE_CYCLES
                     + 2 * TIMEOUT_CYCLES + LEAD_CYCLES + 100) * period + STOP_S
    deck = logic_deck(where, vco, pfd, vc, reference_pwl(vdd, period, first, bound))
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(en)", "v(lock)", "v(preset)", "v(reflost)",
               "v(band0)", "v(band1)", "v(band2)", "v(band3)"]
    run = Driven(deck, folder, name, vectors, loop_transient(bound, reference_hz), save=vectors, osdi=[OSDI])
    parts = []

    def advance(until):
        parts.append(run.advance(until))
        return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}

    def until_lock(after, limit):
        until = after + chunk * period
        while True:
            data = advance(min(until, limit))
            found = crossing_after(data, "v(lock)", vdd, after)
            if found is not None or until >= limit:
                return data, found
            until += chunk * period

    try:
        # EN to LOCK
        data, locked = until_lock(0.0, first + (BIAS_CYCLES + DETECTOR_CYCLES + PRESET_CYCLES + SEARCH_CYCLES
                                                + CLOSE_CYCLES + TIMEOUT_CYCLES + 50) * period)
        enabled = crossing_after(data, "v(en)", vdd, 0.0)
        if locked is None or enabled is None:
            raise measure.MeasureError(f"{name}: no LOCK within the time-out after EN")

        # stop in a low half of REFCLK, REFLOST after the detector's time-out, return in a high half
        # The step that found LOCK may have run on past it.
        cycle = math.ceil((max(locked + LEAD_CYCLES * period, data["time"][-1]) - first) / period)
        stopped = first + (cycle + 0.75) * period
        advance(stopped)
        run.set("vgate", 0)
        advance(stopped - 0.25 * period + reflost)
        run.set("vreflost", vdd)
        back = first + (cycle + math.ceil(STOP_S / period) + 1.25) * period
        advance(back)
        run.set("vgate", 1)
        run.set("vreflost", 0)
        data, relocked = until_lock(back, back + (CLOSE_CYCLES + TIMEOUT_CYCLES + 50) * period)
        if relocked is None:
            raise measure.MeasureError(f"{name}: no LOCK within the time-out after REFCLK returned")
        cpu = SPENT[name] = run.close()
    except BaseException:
        run.kill()
        raise
    return data, enabled, locked, back, relocked, cpu


def band_at(data, vdd, time):
    """Band that band[3:0] selects at a time, from its thermometer code."""
    index = int(np.searchsorted(data["time"], time))
    bits = [data[f"v(band{bit})"][min(index, len(data["time"]) - 1)] > vdd / 2 for bit in range(4)]
    if bits != sorted(bits, reverse=True):
        raise measure.MeasureError(f"band[3:0] is not thermometer coded: {bits}")
    return sum(bits)


def step_run(where, folder, vco, band, lock, gain, code, pfd, reference_hz=STEP_REFERENCE_HZ):
    """A phase step: vctrl STEP_OFFSET_V above lock and FB STEP_ERROR_S late at the first compared
    edge. The oscillator's start phase puts div4's first rising edge at 2 ns."""
    vdd, period = where.vdd, 1 / reference_hz
    fast = search.DIVIDE * reference_hz + gain * STEP_OFFSET_V
    vco = dict(vco, phase0=(4 + vco["tdiv"] * fast - 2e-9 * fast) % 4)
    second = 2e-9 + 8 / fast
    first = second - STEP_ERROR_S
    sequence = Sequence(vdd)
    thermometer(sequence, band)
    sequence.set("ringen", 0, 1)
    sequence.set("pfden", first - 2e-9, 1)
    deck = step_deck(where, vco, pfd, sequence, code, reference_pwl(vdd, period, first, STEP_RUN_S + period),
                     lock + STEP_OFFSET_V)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)"]
    data = simulate(deck, folder, "step", vectors, loop_transient(STEP_RUN_S, reference_hz), save=vectors, osdi=[OSDI])
    edges, errors = error_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, first - 2e-9, period)
    if not len(edges) or np.any(np.isnan(errors)):
        raise measure.MeasureError("step run lost an FB edge")
    return edges - edges[0], errors, data, SPENT["step"]


def main():
    where = sim.corner()
    folder = sim.workdir()
    with ThreadPoolExecutor(max_workers=RUNS) as pool, ThreadPoolExecutor(max_workers=1) as waiter:
        try:
            bench(where, folder, pool, waiter)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    sim.figure("cpu_s", sim.cpu_seconds())


def bench(where, folder, pool, waiter):
    """Every run of the bench, RUNS ngspice runs at a time: the blocks, then the noise budget beside
    the detector and the behavioural runs. The budget's ISF runs are the longest chain, so they are
    queued as soon as the blocks give their lock point and loop, ahead of the behavioural runs."""
    vdd = where.vdd
    vmid = VMID_SHARE * vdd

    # blocks
    beside(folder)
    tunings, pumped, fitted = blocks.submit(pool, where, folder)
    delayed = pool.submit(delays, where, folder)
    curves = blocks.curves_of(tunings)
    tuned = blocks.tuning_record(curves)

    # written again in full at the end; a later failure still leaves the curves for the drift check
    (folder / "model.json").write_text(json.dumps({"corner": where.name, "vdd": vdd, "vmid": vmid,
                                                   "tuning": tuned}, indent=1))
    levels, pumps = pumped.result()
    network = fitted.result()
    divider, pfd, overlap = delayed.result()

    # noise budget at 800 MHz from a 100 MHz reference, in the step run's band and lock point
    band = blocks.searched_band(curves, vmid, STEP_REFERENCE_HZ)
    lines, lock = band_lines(curves, vmid, band, search.DIVIDE * STEP_REFERENCE_HZ, local=True)
    gain = lines[band][1]
    code = search.PUMP_CODE[band]
    current = blocks.pump_current(levels, pumps, code, lock)
    delay = 0.5 / STEP_REFERENCE_HZ + divider + pfd
    queued = threading.Event()
    budgeted = waiter.submit(noise.budget, where, folder / "noise", band, lock, code, current, network.r,
                             network.c1, network.c2, gain, delay, reference_hz=STEP_REFERENCE_HZ, pool=pool,
                             queued=queued)
    while not queued.wait(1.0):
        if budgeted.done():
            budgeted.result()
            raise noise.NoiseError("the noise budget ended before it queued its runs")
    detected = {reference_hz: pool.submit(detector_run, where, folder, reference_hz)
                for reference_hz in REFERENCES_HZ}
    codes = {reference_hz: run.result()[0] for reference_hz, run in detected.items()}
    lost = {reference_hz: run.result()[1] for reference_hz, run in detected.items()}
    spent = blocks.block_cpu()
    for reference_hz in REFERENCES_HZ:
        sim.figure(f"vc_{round(reference_hz / 1e6)}mhz", codes[reference_hz])
    sim.figure("reflost_ns", max(lost.values()) * 1e9)
    for reference_hz in REFERENCES_HZ:
        name = f"detector{round(reference_hz / 1e6)}"
        print(f"# {name}: VC {codes[reference_hz]:04b}, REFLOST {lost[reference_hz] * 1e9:.2f} ns after the last "
              f"REFCLK edge, {SPENT[name]:.0f} s of CPU")

    # behavioural loop with the logic
    cases = [(reference_hz, 1.0, f"loop{round(reference_hz / 1e6)}") for reference_hz in REFERENCES_HZ]
    if where.name == "ss":
        low, high = window(vdd)
        top = high - R12_SHARE * (high - low)
        cases.append((100e6, blocks.LOCK_HIGH_HZ / curves[search.BANDS - 1].frequency(top), "loop100_top"))
    behavioural = []
    for reference_hz, scale, name in cases:
        target = search.DIVIDE * reference_hz
        chosen = search.BANDS - 1 if scale != 1.0 else blocks.searched_band(curves, vmid, reference_hz)
        case_lines, case_lock = band_lines(curves, vmid, chosen, target, scale)
        case_code = search.PUMP_CODE[chosen]
        behaviour = {"tclock": pfd, "treset": overlap,
                     "unit": blocks.pump_current(levels, pumps, case_code, case_lock) / (case_code + 1)}
        vc = codes[reference_hz]
        run = pool.submit(logic_run, where, folder, name, {"lines": case_lines, "tdiv": divider}, behaviour,
                          reference_hz, vc, lost[reference_hz])
        behavioural.append((reference_hz, name, chosen, case_lock, vc, run))

    # step response against the linear loop
    behaviour = {"tclock": pfd, "treset": overlap, "unit": current / (code + 1)}
    stepped = pool.submit(step_run, where, folder, {"lines": lines, "tdiv": divider}, band, lock, gain, code, behaviour)

    sim.figure("divider_delay_ps", divider * 1e12)
    sim.figure("pfd_delay_ps", pfd * 1e12)
    sim.figure("pfd_overlap_ps", overlap * 1e12)
    sim.figure("pump_lock_ua", current * 1e6)
    sim.figure("blocks_cpu_s", spent)
    record = {
        "corner": where.name, "vdd": vdd, "vmid": vmid,
        "tuning": tuned,
        "detector": {str(round(hz / 1e6)): {"vc": codes[hz], "reflost": lost[hz]} for hz in REFERENCES_HZ},
        "divider_delay": divider, "pfd_delay": pfd, "pfd_overlap": overlap,
    }

    # behavioural runs in the order that they were queued
    runs, locks, relocks = {}, [], []
    for reference_hz, name, expected, case_lock, vc, run in behavioural:
        data, enabled, locked, back, relocked, cpu = run.result()
        locks.append(locked - enabled)
        relocks.append(relocked - back)
        runs[name] = reduced(data)
        chosen = band_at(data, vdd, relocked)
        if chosen != expected:
            raise measure.MeasureError(f"{name}: the logic locked in band {chosen}, not in band {expected} whose lock "
                                       "point the oscillator was fitted to")
        print(f"# {name}: {reference_hz / 1e6:.0f} MHz, VC {vc:04b}, band {chosen}, lock point {case_lock:.3f} V, "
              f"LOCK {(locked - enabled) * 1e6:.2f} us after EN, {(relocked - back) * 1e6:.2f} us after REFCLK "
              f"returned, {cpu:.0f} s of CPU")
    sim.figure("lock_us", max(locks) * 1e6)
    sim.figure("relock_us", max(relocks) * 1e6)

    edges, errors, data, cpu = stepped.result()
    behaviour = linear.settling(edges, errors)
    loop = linear.Loop(current, gain, network, delay)
    model_edges, model_errors = linear.step_response(loop, STEP_REFERENCE_HZ, STEP_OFFSET_V, errors[0], STEP_RUN_S)
    expected = linear.settling(model_edges, model_errors)
    agreement = linear.agreement_pct(expected, behaviour)
    sim.figure("step_error_pct", agreement)
    print(f"# step from {errors[0] * 1e12:.0f} ps and {STEP_OFFSET_V * 1e3:.0f} mV: peak {behaviour[0] * 1e12:.0f} ps at "
          f"{behaviour[1] * 1e6:.3f} us, 2% at {behaviour[2] * 1e6:.3f} us; linear loop {expected[0] * 1e12:.0f} ps at "
          f"{expected[1] * 1e6:.3f} us, 2% at {expected[2] * 1e6:.3f} us; {cpu:.0f} s of CPU")

    budget = budgeted.result()
    noise.save(budget, folder / f"noise_budget_{where.name}.npz")
    sim.figure("jitter_ps", budget.jitter_ps)
    for source, value in budget.by_source.items():
        print(f"# jitter from {source}: {value:.2f} ps")
    sim.figure("noise_cpu_s", budget.cpu_s)
    print(f"# noise budget CPU: {budget.isf_cpu_s:.0f} s in the settling and ISF runs, "
          f"{budget.cpu_s - budget.isf_cpu_s:.0f} s in the others")

    record["step"] = {"edges": list(edges), "errors": list(errors), "model_edges": list(model_edges),
                      "model_errors": list(model_errors)}
    record["runs"] = runs
    (folder / "model.json").write_text(json.dumps(record, indent=1))


def reduced(data, points=4000):
    """Waveforms thinned to about `points` samples for the plots."""
    keep = max(1, len(data["time"]) // points)
    return {name: [float(value) for value in values[::keep]] for name, values in data.items()}


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, linear.ModelError, noise.NoiseError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
