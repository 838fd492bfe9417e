# ----------------------------------------------------------------------
# detector.py   Detector bench: code thresholds, preset band error, REFLOST
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, search, sim  # noqa: E402

RANGE_HZ = (50e6, 100e6)
DUTIES = (0.4, 0.5, 0.6)
STOPS = ((50e6, "high"), (50e6, "low"), (100e6, "high"), (100e6, "low"))
EDGE_S = 200e-12
BIAS_S = 30e-9
SETTLE_CYCLES = 16
STOP_CYCLES = 10
MARGIN_S = 10e-9
VMID_SHARE = 0.47
RECEIVER = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1"]

# Sequence runs
STEPS_PER_PERIOD = 50
LOST_PERIODS = 4
LOST_SPARE_S = 5e-9
RESET_S = (4e-9, 2e-9)
READ_S = 4.5e-9
SETTLED_S = 1.5e-9
PROBE_SHARE = 0.01
ROUNDS = 4
NAME = "d"
RING_WINDOW = (0.75, 1.3)
RING_CYCLES = 3
RING_SETTLE_CYCLES = 2

# The ring's second edge comes 11 to 13 ns after en at tt whatever the band, so every ring run
# waits that long, scaled by the corner's speed, before it counts settling cycles.
RING_START_S = 12e-9

# The latch decides about 2.5% lower in reference frequency than the timer's crossing of vref
# (scratch probes at tt), so the first probes are centred there.
CROSSING_SHARE = 0.972

# Thresholds from the band plan and each corner's R·C against tt. They only size the segments: a
# code that is still growing at the end of its segment is run again on a longer one.
TT_THRESHOLDS_HZ = (107.6e6, 82.3e6, 63.0e6, 48.2e6)
CORNER_SPEED = {"tt": 1.0, "ss": 1 / 1.37, "ff": 1 / 0.745}
SIZE_SPARE = 0.08


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def code(t, bits, at, vdd):
    """VC as an integer, read from the waveforms of vc0..vc3 at time at."""
    if len(bits) != 4:
        raise measure.MeasureError(f"{len(bits)} VC bits")
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"VC read at {at} s, outside the run")
    value = 0
    for index, bit in enumerate(bits):
        level = np.interp(at, t, bit)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise measure.MeasureError(f"vc{index} at {level:.2f} V is not a logic level")
        value |= int(level > vdd / 2) << index
    return value


def ones(value):
    """Count of ones of a thermometer VC, which must have no gap."""
    if value not in (0b0000, 0b0001, 0b0011, 0b0111, 0b1111):
        raise measure.MeasureError(f"VC {value:04b} is not a thermometer code")
    return bin(value).count("1")


def band_error(codes, ring_hz):
    """Largest |preset - locked| over (reference Hz, VC) pairs, ring_hz the ring per band at vmid."""
    if not codes:
        raise measure.MeasureError("no detector codes")
    if len(ring_hz) != search.BANDS:
        raise measure.MeasureError(f"{len(ring_hz)} ring bands")
    worst = 0
    for reference_hz, value in codes:
        start = search.preset(value)
        counts = {band: search.count(hz, reference_hz) for band, hz in enumerate(ring_hz)}
        worst = max(worst, abs(start - search.search(start, counts)))
    return worst


def outcomes(brackets, hz):
    """Counts of ones that the climb can end on at hz.

    brackets holds (pass_hz, fail_hz) for steps 0 to 3: the step passes at or below pass_hz and
    fails at or above fail_hz, and either can happen between them.
    """
    if len(brackets) != 4:
        raise measure.MeasureError(f"{len(brackets)} step brackets")
    for pass_hz, fail_hz in brackets:
        if not 0 <= pass_hz < fail_hz:
            raise measure.MeasureError(f"step bracket {pass_hz} to {fail_hz} Hz")
    found = set()
    for count in range(5):
        climbs = all(hz < brackets[step][1] for step in range(count))
        stops = count == 4 or hz > brackets[count][0]
        if climbs and stops:
            found.add(count)
    return found


def band_error_over(brackets, ring_hz, low_hz, high_hz):
    """Largest |preset - kept| over every reference from low_hz to high_hz, for the step brackets
    of one duty. The preset and the search change only at bracket ends and count boundaries, so
    each of those and each midpoint between two of them is tried."""
    if len(ring_hz) != search.BANDS or not all(hz > 0 for hz in ring_hz):
        raise measure.MeasureError(f"ring bands {ring_hz}")
    if not 0 < low_hz < high_hz:
        raise measure.MeasureError(f"reference range {low_hz} to {high_hz} Hz")
    points = {low_hz, high_hz}
    for pass_hz, fail_hz in brackets:
        points.update(hz for hz in (pass_hz, fail_hz) if low_hz < hz < high_hz)
    for hz in ring_hz:
        scale = search.COUNT_CYCLES / search.DIVIDE * hz
        for count in range(math.floor(scale / high_hz), math.ceil(scale / low_hz) + 1):
            if count > 0 and low_hz < scale / count < high_hz:
                points.add(scale / count)
    points = sorted(points)
    points += [(first + second) / 2 for first, second in zip(points[:-1], points[1:])]
    worst = 0
    for hz in points:
        counts = {band: search.count(ring, hz) for band, ring in enumerate(ring_hz)}
        for count in outcomes(brackets, hz):
            start = search.BANDS - 1 - count
            worst = max(worst, abs(start - search.search(start, counts)))
    return worst


def duty_shift(thresholds, ratio):
    """Largest spread of one step's threshold over the duties, in bands of the given ratio.

    thresholds maps duty to the threshold in Hz of each step, None where the step lies outside
    the range at that duty. Steps seen at fewer than two duties are left out.
    """
    if not ratio > 1:
        raise measure.MeasureError(f"band ratio {ratio}")
    steps = {len(values) for values in thresholds.values()}
    if len(thresholds) < 2 or steps != {4}:
        raise measure.MeasureError("thresholds of four steps at two duties or more are needed")
    worst = None
    for step in range(4):
        seen = [values[step] for values in thresholds.values() if values[step] is not None]
        if any(not hz > 0 for hz in seen):
            raise measure.MeasureError(f"threshold {seen} of step {step}")
        if len(seen) >= 2:
            spread = math.log(max(seen) / min(seen)) / math.log(ratio)
            worst = spread if worst is None else max(worst, spread)
    if worst is None:
        raise measure.MeasureError("no step has a threshold in the range at two duties")
    return worst


def lost_periods(t, reference, reflost, vdd, period):
    """Reference periods from the last REFCLK edge to REFLOST rising."""
    edges = measure.crossings(t, reference, vdd / 2, "both")
    if len(edges) < 2:
        raise measure.MeasureError("REFCLK has no edges")
    rises = measure.crossings(t, reflost, vdd / 2, "rise")
    rises = rises[rises > edges[-1]]
    if len(rises) == 0:
        raise measure.MeasureError("REFLOST never rises after REFCLK stops")
    return (rises[0] - edges[-1]) / period


def lost_events(t, reflost, vdd, after):
    """REFLOST rising edges after time after."""
    rises = measure.crossings(t, reflost, vdd / 2, "rise")
    return int(np.count_nonzero(rises > after))


def window(data, begin, end):
    """The waveforms of a run between two times."""
    t = data["time"]
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples from {begin:.4g} to {end:.4g} s")
    return {key: values[inside] for key, values in data.items()}


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def clock(name, node, vdd, hz, duty, stop=None):
    """REFCLK source from BIAS_S on, optionally stopped high or low after STOP_CYCLES."""
    period = 1 / hz
    high = duty * period - EDGE_S
    if stop is None:
        return f"V{name} {node} 0 PULSE(0 {vdd} {BIAS_S} {EDGE_S} {EDGE_S} {high} {period})\n"
    points = [(0, 0)]
    for cycle in range(STOP_CYCLES):
        start = BIAS_S + cycle * period
        points += [(start, 0), (start + EDGE_S, vdd), (start + EDGE_S + high, vdd), (start + 2 * EDGE_S + high, 0)]
    if stop == "high":
        start = BIAS_S + STOP_CYCLES * period
        points += [(start, 0), (start + EDGE_S, vdd)]
    return pwl(f"V{name}", node, points)


def pwl(name, node, points):
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")\n"


def instance(name, source, reset="rst_n"):
    """REFCLK through 50 ohm and the receiver into pb_pwfd, with its own bias and loads."""
    text = source
    text += f"RS{name} pad_{name} pin_{name} 50\n"
    text += f"XRA{name} pin_{name} vss vss vdd vdd mid_{name} sky130_fd_sc_hd__clkbuf_4\n"
    text += f"XRB{name} mid_{name} vss vss vdd vdd ref_{name} sky130_fd_sc_hd__clkbuf_4\n"
    text += (f"XBIAS{name} en vmid_{name} icp_{name} ipwfd_{name} vbn_{name} vdd vss pb_bias\n"
             f"XMCP{name} icp_{name} icp_{name} vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 "
             f"pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1\n"
             f"CVBN{name} vbn_{name} vss 20f\nCVMID{name} vmid_{name} vss 11f\n")
    text += (f"XDUT{name} ref_{name} det_en measure {reset} ipwfd_{name} vc0_{name} vc1_{name} vc2_{name} vc3_{name} "
             f"lost_{name} vdd vss pb_pwfd\n")
    for bit in range(4):
        text += f"XLV{bit}{name} vc{bit}_{name} vss vss vdd vdd nvc{bit}_{name} sky130_fd_sc_hd__inv_1\n"
    for load in range(3):
        text += f"XLL{load}{name} lost_{name} vss vss vdd vdd nlost{load}_{name} sky130_fd_sc_hd__inv_1\n"
    return text


def supplies(where):
    vdd = where.vdd
    text = sim.preamble(where) + sim.kit_cells(where, RECEIVER)
    text += f"VDD vdd 0 {vdd}\nVSS vss 0 0\n"
    text += f"VEN en 0 PWL(0 0 1n 0 1.2n {vdd})\n"
    text += f"VDEN det_en 0 PWL(0 0 {BIAS_S - 5e-9:.4e} 0 {BIAS_S - 4.8e-9:.4e} {vdd})\n"
    text += f"VMEAS measure 0 PWL(0 0 {BIAS_S - 5e-9:.4e} 0 {BIAS_S - 4.8e-9:.4e} {vdd})\n"
    return text


def deck(where, sweep, stops):
    """One instance for each (Hz, duty) of sweep and each (Hz, level) of stops, all from reset."""
    vdd = where.vdd
    text = supplies(where)
    text += f"VRST rst_n 0 PWL(0 0 2n 0 2.2n {vdd})\n"
    for name, (hz, duty) in sweep.items():
        text += instance(name, clock(name, f"pad_{name}", vdd, hz, duty))
    for name, (hz, level) in stops.items():
        text += instance(name, clock(name, f"pad_{name}", vdd, hz, 0.5, level))
    return text


# ----------------------------------------------------------------------
# Sequence of segments in one run
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    hz: float
    duty: float
    periods: int
    stop: str = ""
    step: int = -1


@dataclass(frozen=True)
class Span:
    segment: Segment
    start: float
    end: float
    resume: float
    read: float
    held: float


def code_periods(hz, speed):
    """Periods from reset to the update that ends the climb at hz, with a spare on every threshold."""
    count = 0
    while count < 4 and hz < speed * TT_THRESHOLDS_HZ[count] * (1 + SIZE_SPARE):
        count += 1
    return probe_periods(min(count, 3))


def probe_periods(step):
    """Two edges after reset are skipped and updates come on every second rising edge."""
    return 4 + 2 * step


def schedule(segments, vdd):
    """REFCLK and rst_n points for segments run back to back, and the span of each segment.

    Every segment starts on a rising edge from reset. rst_n is pulsed low between segments while
    REFCLK runs, so REFLOST keeps its timeout. A stop holds REFCLK at its level for the
    specification's limit of periods and a spare before the next segment.
    """
    if not segments:
        raise ValueError("no segments")
    clock_points = [(0.0, 0.0)]
    reset_points = [(0.0, 0.0), (2e-9, 0.0), (2.2e-9, vdd)]
    spans = []
    start = BIAS_S
    for index, segment in enumerate(segments):
        period = 1 / segment.hz
        if not (0.2 < segment.duty < 0.8 and segment.periods >= 2 and period > 2 * RESET_S[0]):
            raise ValueError(f"segment {segment}")
        if index:
            fall, rise = start - RESET_S[0], start - RESET_S[1]
            reset_points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
        high = segment.duty * period - EDGE_S
        for cycle in range(segment.periods):
            edge = start + cycle * period
            clock_points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + EDGE_S + high, vdd),
                             (edge + 2 * EDGE_S + high, 0.0)]
        end = start + segment.periods * period
        hold = LOST_PERIODS * period + LOST_SPARE_S
        if segment.stop == "high":
            last = end + EDGE_S / 2
            clock_points += [(end, 0.0), (end + EDGE_S, vdd), (last + hold, vdd), (last + hold + EDGE_S, 0.0)]
            held = last + hold
            resume = held + EDGE_S + max(period / 2, RESET_S[0] + 1e-9)
        elif segment.stop == "low":
            last = end - period + segment.duty * period + EDGE_S / 2
            resume = held = max(end, last + hold)
        elif segment.stop == "":
            resume = held = end
        else:
            raise ValueError(f"stop {segment.stop!r}")
        spans.append(Span(segment, start, end, resume, end - READ_S, held))
        start = resume
    return clock_points, reset_points, spans


def sequence_deck(where, segments):
    """One detector instance driven through every segment in turn."""
    clock_points, reset_points, spans = schedule(segments, where.vdd)
    text = supplies(where)
    text += pwl("VRST", "rst_n", reset_points)
    text += instance(NAME, pwl(f"V{NAME}", f"pad_{NAME}", clock_points))
    return text, spans


def vectors():
    inside = f"xdut{NAME}"
    names = [f"v(pin_{NAME})", f"v(lost_{NAME})"] + [f"v(vc{bit}_{NAME})" for bit in range(4)]
    names += [f"v({inside}.{node})" for node in ("refg", "refb", "timera", "timerb", "vref", "hyst")]
    return names


def run_sequence(where, folder, name, segments):
    text, spans = sequence_deck(where, segments)
    step = 1 / max(segment.hz for segment in segments) / STEPS_PER_PERIOD
    length = spans[-1].resume + 2e-9
    names = vectors()
    data = sim.run(text, folder, name, names, f".tran {step:.4e} {length:.4e} 0 {step:.4e}", save=names)
    return data, spans


# ----------------------------------------------------------------------
# Reading a sequence run
# ----------------------------------------------------------------------

def vc_at(data, at, vdd):
    return code(data["time"], [data[f"v(vc{bit}_{NAME})"] for bit in range(4)], at, vdd)


def set_times(data, span, vdd):
    """Set time of each step seen in a segment, as {(step, timer): [seconds]}.

    A timer's set time is the delay from the edge that restarts it to its rise above vref, taken
    against the edges of the clock that samples it (refg rising for the rising-edge timer, refb
    rising for the falling-edge one). Only periods with HYST low and VC steady are used.
    """
    part = window(data, span.start, span.end)
    t = part["time"]
    inside = f"xdut{NAME}"
    found = {}
    for timer, clock_node in (("a", "refg"), ("b", "refb")):
        edges = measure.crossings(t, part[f"v({inside}.{clock_node})"], vdd / 2, "rise")
        if len(edges) < 2:
            continue
        delays = measure.rise_delays(t, part[f"v({inside}.timer{timer})"], part[f"v({inside}.vref)"], edges,
                                     SETTLED_S)
        for edge, delay in zip(edges[:-1], delays):
            if np.isnan(delay):
                continue
            cross = edge + delay
            if np.interp(cross, t, part[f"v({inside}.hyst)"]) > vdd / 2:
                continue
            try:
                value, start = vc_at(part, cross, vdd), vc_at(part, edge + SETTLED_S, vdd)
            except measure.MeasureError:
                continue
            if value == start:
                found.setdefault((ones(value), timer), []).append(float(delay))
    return found


def read_run(data, spans, vdd):
    """Codes, probe results, stop delays, false REFLOST events and set times of one run."""
    result = {"codes": [], "probes": [], "lost": [], "false": 0, "set": []}
    for index, span in enumerate(spans):
        segment = span.segment
        period = 1 / segment.hz
        value = vc_at(data, span.read, vdd)
        before = vc_at(data, span.read - 2 * period, vdd)
        if segment.step < 0:
            result["codes"].append((segment, value, value == before or value == 0b1111))
        else:
            # the code must reach the probed step one update before the read, so the read follows its update
            if ones(before) != segment.step or ones(value) > segment.step + 1:
                raise measure.MeasureError(f"probe of step {segment.step} at {segment.hz / 1e6:.2f} MHz "
                                           f"read VC {before:04b} and then {value:04b}")
            result["probes"].append((segment, ones(value) > segment.step))
        running = window(data, span.start if index else BIAS_S - 5e-9, span.end)
        result["false"] += lost_events(running["time"], running[f"v(lost_{NAME})"], vdd, running["time"][0])
        result["false"] += int(np.interp(span.read, data["time"], data[f"v(lost_{NAME})"]) > vdd / 2)
        if segment.stop:
            part = window(data, span.start, span.held)
            periods = lost_periods(part["time"], part[f"v(pin_{NAME})"], part[f"v(lost_{NAME})"], vdd, period)
            result["lost"].append((segment.hz, segment.stop, periods))
        result["set"].append((segment.duty, set_times(data, span, vdd)))
    return result


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

def estimates(samples):
    """Threshold in Hz of each step at each duty from set times, None where a timer was not seen."""
    pooled = {}
    for duty, found in samples:
        for key, delays in found.items():
            pooled.setdefault((duty, *key), []).extend(delays)
    result = {}
    for duty in DUTIES:
        values = []
        for step in range(4):
            a, b = pooled.get((duty, step, "a")), pooled.get((duty, step, "b"))
            values.append(1 / max(np.mean(a), np.mean(b)) if a and b else None)
        result[duty] = values
    return result


def step_brackets(codes, probes, duty):
    """(pass_hz, fail_hz) of each step at one duty from its settled codes and its probes."""
    known = [[0.0, math.inf] for _ in range(4)]
    results = [(segment.hz, step, count > step)
               for segment, value in codes if segment.duty == duty
               for count in [ones(value)] for step in range(min(count + 1, 4))]
    results += [(segment.hz, segment.step, passed) for segment, passed in probes if segment.duty == duty]
    for hz, step, passed in results:
        if passed:
            known[step][0] = max(known[step][0], hz)
        else:
            known[step][1] = min(known[step][1], hz)
    for step, (pass_hz, fail_hz) in enumerate(known):
        if pass_hz >= fail_hz:
            raise measure.MeasureError(f"step {step} passes at {pass_hz / 1e6:.2f} MHz and fails at "
                                       f"{fail_hz / 1e6:.2f} MHz at {duty * 100:.0f}% duty")
    return known


def resolved(pass_hz, fail_hz):
    return fail_hz / pass_hz <= (1 + PROBE_SHARE) / (1 - PROBE_SHARE) * (1 + 1e-6)


def next_probes(pass_hz, fail_hz, probed, guess):
    """Reference frequencies that narrow a step's bracket, from its first probes on.

    probed holds the frequencies already probed at this step. The first pair sits either side of
    the guess. A bracket that a probe opened on one side only is stepped out from that side, and
    one closed by probes on both sides is split in three.
    """
    if resolved(pass_hz, fail_hz):
        return []
    if not probed:
        points = [guess * (1 - PROBE_SHARE), guess * (1 + PROBE_SHARE)]
    else:
        near_pass, near_fail = pass_hz in probed, fail_hz in probed
        stride = 1 + 2 * PROBE_SHARE
        if near_pass and not near_fail:
            points = [pass_hz * stride, pass_hz * stride ** 3]
        elif near_fail and not near_pass:
            points = [fail_hz / stride, fail_hz / stride ** 3]
        else:
            third = (fail_hz / pass_hz) ** (1 / 3)
            points = [pass_hz * third, pass_hz * third ** 2]
    return [hz for hz in points if pass_hz < hz < fail_hz]


def place(own, centre, guess_duty, guess_half, low, high):
    """Step brackets at one duty: the 50% duty brackets moved by the timers' own shift with duty,
    within what this duty's codes show. A step after one that fails over the whole range is never
    reached there, so it is taken to fail too."""
    placed = []
    for step in range(4):
        pass_hz, fail_hz = own[step]
        if placed and placed[-1][1] <= low:
            placed.append((0.0, low))
            continue
        if fail_hz <= low or pass_hz >= high:
            placed.append((pass_hz, fail_hz))
            continue
        if guess_duty[step] is None or guess_half[step] is None:
            raise measure.MeasureError(f"step {step} lies in the range but its timers were not seen")
        scale = guess_duty[step] / guess_half[step]
        placed.append((max(pass_hz, centre[step][0] * scale), min(fail_hz, centre[step][1] * scale)))
    return placed


# ----------------------------------------------------------------------
# Ring at vmid
# ----------------------------------------------------------------------

def ring_at_vmid(where, folder):
    """Ring frequency of every band at vmid, one band a deck on a window about its expected value.

    A band that lands outside its window, or has no estimate, is run again by ring.frequencies.
    """
    from pentaband import ring

    vmid = VMID_SHARE * where.vdd
    name = "v(ph0_0)"
    result = []
    for band in range(search.BANDS):
        guess = ring.expected(where, band, vmid)
        found = None
        if guess:
            slowest, fastest = RING_WINDOW[0] * guess, RING_WINDOW[1] * guess
            start = ring.ENABLE_S + RING_START_S / ring.CORNER_SCALE[where.name] + RING_SETTLE_CYCLES / slowest
            step = 1 / fastest / ring.STEPS_PER_CYCLE
            stop = start + (RING_CYCLES + 1) / slowest
            waves = sim.run(ring.deck(where, [(band, vmid)]), folder, f"detector_ring{band}", [name],
                            f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", save=[name])
            found = ring.oscillation(waves["time"], waves[name], where.vdd, RING_CYCLES, start)
            if found is not None and not slowest <= found <= fastest:
                found = None
        if found is None:
            found = ring.frequencies(where, folder, [(band, vmid)])[0]
        result.append(found)
    return result


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd
    speed = CORNER_SPEED.get(where.name, 1.0)
    low, high = RANGE_HZ

    # codes at both ends of the range with the stops, one run for each end
    stop_after = {(hz, duty): level for (hz, level), duty in zip(STOPS, (0.5, 0.6, 0.5, 0.6))}
    segments = [Segment(hz, duty, code_periods(hz, speed), stop_after.get((hz, duty), ""))
                for hz in RANGE_HZ for duty in DUTIES]
    codes, probes, lost, false, samples = [], [], [], 0, []
    runs = [[segment for segment in segments if segment.hz == hz] for hz in RANGE_HZ]
    for number in range(ROUNDS + 1):
        pending = []
        for part, group in enumerate(runs):
            data, spans = run_sequence(where, folder, f"detector_{number}_{part}", group)
            found = read_run(data, spans, vdd)
            codes += [(segment, value) for segment, value, settled in found["codes"] if settled]
            pending += [Segment(segment.hz, segment.duty, segment.periods + 4)
                        for segment, value, settled in found["codes"] if not settled]
            probes += found["probes"]
            lost += found["lost"]
            false += found["false"]
            samples += found["set"]

        # probes either side of each threshold in the range, at 50% duty
        guess = estimates(samples)
        brackets = step_brackets(codes, probes, 0.5)
        for step, (pass_hz, fail_hz) in enumerate(brackets):
            if fail_hz <= low or pass_hz >= high or guess[0.5][step] is None:
                continue
            probed = [segment.hz for segment, _ in probes if segment.step == step]
            pending += [Segment(hz, 0.5, probe_periods(step), step=step)
                        for hz in next_probes(pass_hz, fail_hz, probed, guess[0.5][step] * CROSSING_SHARE)]
        runs = [pending] if pending else []
        if not runs:
            break
    missing = [segment for segment in segments
               if not any((entry.hz, entry.duty) == (segment.hz, segment.duty) for entry, _ in codes)]
    if missing:
        raise measure.MeasureError(f"VC still moving at the end of {missing}")

    # thresholds at each duty
    guess = estimates(samples)
    centre = step_brackets(codes, probes, 0.5)
    by_duty = {duty: place(step_brackets(codes, probes, duty), centre, guess[duty], guess[0.5], low, high)
               for duty in DUTIES}
    for duty in DUTIES:
        text = []
        for step, (pass_hz, fail_hz) in enumerate(by_duty[duty]):
            if fail_hz <= low:
                text.append(f"<{low / 1e6:.0f}")
            elif pass_hz >= high:
                text.append(f">{high / 1e6:.0f}")
            else:
                text.append(f"{pass_hz / 1e6:.2f}-{fail_hz / 1e6:.2f}")
        print(f"# {duty * 100:3.0f}% duty, step thresholds in MHz: " + "  ".join(text))
    for segment, value in codes:
        print(f"# {segment.hz / 1e6:6.1f} MHz {segment.duty * 100:3.0f}%  VC {value:04b}  "
              f"preset band {search.preset(value)}")
    for segment, passed in probes:
        print(f"# probe {segment.hz / 1e6:7.2f} MHz step {segment.step}: {'pass' if passed else 'fail'}")

    # kept band from the ring at vmid
    ring_hz = ring_at_vmid(where, folder)
    print("# ring at vmid, MHz: " + " ".join(f"{hz / 1e6:.0f}" for hz in ring_hz))
    ratio = (ring_hz[-1] / ring_hz[0]) ** (1 / (search.BANDS - 1))

    in_range = {duty: [None if (fail_hz <= low or pass_hz >= high) else guess[duty][step]
                       for step, (pass_hz, fail_hz) in enumerate(by_duty[duty])] for duty in DUTIES}
    top = [value for segment, value in codes if (segment.hz, segment.duty) == (high, 0.5)]
    if len(lost) != len(STOPS) or not top:
        raise measure.MeasureError(f"{len(lost)} stops and {len(top)} codes at {high / 1e6:.0f} MHz")
    for hz, level, periods in lost:
        print(f"# REFCLK stopped {level} at {hz / 1e6:.0f} MHz: REFLOST after {periods:.2f} periods")

    errors = [band_error_over(by_duty[duty], ring_hz, low, high) for duty in DUTIES]
    errors.append(band_error([(segment.hz, value) for segment, value in codes], ring_hz))
    sim.figure("band_error_max", max(errors))
    sim.figure("reflost_periods", max(periods for _, _, periods in lost), 3)
    sim.figure("false_reflost", false)
    sim.figure("vc_100mhz", top[0])
    sim.figure("duty_shift_bands", duty_shift(in_range, ratio), 3)
    sim.figure("cpu_s", sim.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
