# ----------------------------------------------------------------------
# detector.py   Detector bench: code thresholds, preset band error, REFLOST
# ----------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, search, sim  # noqa: E402

RANGE_HZ = (50e6, 100e6)
DUTIES = (0.5, 0.4, 0.6)
EDGE_S = 200e-12
BIAS_S = 30e-9
SETTLE_CYCLES = 16
STOP_CYCLES = 10
MARGIN_S = 10e-9
VMID_SHARE = 0.47

# Sequence runs. The cost lies in the edges of every period, not in the step limit: over one tt run,
# limits of 0.2, 0.5 and 1 ns gave the same codes and REFLOST delays within 2.5%, and the 1 ns limit
# took 65% of the CPU of the 0.2 ns one. The limit is therefore a tenth of the fastest period, not the
# fiftieth used for frequencies. A looser trtol (25) saved 40% more at tt but moved the ss and ff
# thresholds by a bracket, so it is left at its default.
STEPS_PER_PERIOD = 10
LOST_PERIODS = 4
LOST_SPARE_S = 5e-9
RESET_S = (4e-9, 2e-9)
READ_S = 4.5e-9
SETTLED_S = 1.5e-9
NAME = "d"

# Ring at vmid. Two measured cycles after two settling edges gave every band within 0.15% of three
# cycles in a run of its own at tt. The ring is enabled at 0.2 ns, not 2 ns, because the deck
# stands still until then. After a band change one settling edge is enough: against two, no band
# moved by more than 0.05% at tt and ff, while with none band 3 read 0.18% low at tt. The bands
# after the first are advanced by half a guessed cycle, so that each overruns its last edge by less.
# The first keeps whole cycles, because it is still drifting out of start-up and a later read is
# nearer its settled value.
RING_WINDOW = (0.75, 1.3)
RING_CYCLES = 2
RING_SETTLE_CYCLES = 2
RING_CHANGE_CYCLES = 1
RING_ADVANCES = 2
RING_ENABLE_S = 0.2e-9

# Threshold search
PROBE_SHARE = 0.01
RESOLUTION = 1.0205
END_MARGIN = 0.03
ROUNDS = 6

# The ring's second edge comes 11 to 13 ns after en at tt whatever the band, so the ring run waits
# that long, scaled by the corner's speed, before it counts the first band's settling cycles.
RING_START_S = 12e-9

# The latch decides about 2.5% lower in reference frequency than the timer's crossing of vref
# (scratch probes at tt), so the first probes are centred there.
CROSSING_SHARE = 0.972

# Thresholds from the band plan and each corner's R·C against tt, used only for the first probes
TT_THRESHOLDS_HZ = (107.6e6, 82.3e6, 63.0e6, 48.2e6)
PROCESS_SPEED = {"tt": 1.0, "ss": 1 / 1.37, "ff": 1 / 0.745}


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


def by_hand(text, lines):
    """The deck with each line it holds for a run by hand, named by its first word, replaced by the
    given text (empty to drop it)."""
    for name, line in lines.items():
        text, count = re.subn(rf"(?im)^{name}[ \t].*\n", lambda _: line, text)
        if count != 1:
            raise sim.SimError(f"the deck holds {count} lines of {name}, not one")
    return text


def point(name, source):
    """REFCLK source and one detector_point of the points deck, its nets named after the point."""
    nets = " ".join(f"{net}_{name}" for net in ("pad", "pin", "vc0", "vc1", "vc2", "vc3", "lost"))
    return source + f"X{name} {nets} en det_en measure rst_n vdd vss detector_point\n"


def deck(where, sweep, stops):
    """One detector for each (Hz, duty) of sweep and each (Hz, level) of stops, all from reset."""
    vdd = where.vdd
    text = by_hand(sim.deck("detector_points", where, t_bias=BIAS_S), {"Vd": "", "Xd": ""})
    for name, (hz, duty) in sweep.items():
        text += point(name, clock(name, f"pad_{name}", vdd, hz, duty))
    for name, (hz, level) in stops.items():
        text += point(name, clock(name, f"pad_{name}", vdd, hz, 0.5, level))
    return text


# ----------------------------------------------------------------------
# Sequence of segments in one run
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """A climb from reset that tests step j at tests[j], then tail periods and an optional stop.

    Two edges after reset are skipped and updates come on every second rising edge, so each step
    takes two periods at its own test frequency, and the timers of step j see only those periods.
    """
    duty: float
    tests: tuple = ()
    tail: tuple = ()
    stop: str = ""

    def periods(self):
        """The first period and the one after the last update measure nothing, so they run at the
        top of the range, or the latter as the first of the tail where there is one."""
        climb = []
        if self.tests:
            climb = [RANGE_HZ[1]] + [hz for hz in self.tests for _ in range(2)]
            if not self.tail:
                climb.append(RANGE_HZ[1])
        return [1 / hz for hz in climb + list(self.tail)]

    def read_index(self):
        """Periods before the read, which falls at the end of the period after the last update."""
        return 2 * len(self.tests) + 2 if self.tests else None


@dataclass(frozen=True)
class Span:
    segment: Segment
    start: float
    end: float
    resume: float
    read: float
    held: float


def schedule(segments, vdd):
    """REFCLK and rst_n points for segments run back to back, and the span of each segment.

    Every segment starts on a rising edge from reset. rst_n is pulsed low between segments while
    REFCLK runs, so REFLOST keeps its timeout. A stop holds REFCLK at its level for the
    specification's limit of periods at the top of the range and a spare, because the timeout does
    not depend on the reference, and a REFLOST later than that fails the 100 MHz stops anyway.
    """
    if not segments:
        raise ValueError("no segments")
    clock_points = [(0.0, 0.0)]
    reset_points = [(0.0, 0.0), (2e-9, 0.0), (2.2e-9, vdd)]
    spans = []
    start = BIAS_S
    for index, segment in enumerate(segments):
        periods = segment.periods()
        if not (0.2 < segment.duty < 0.8 and len(periods) >= 2 and min(periods) > 2 * RESET_S[0]):
            raise ValueError(f"segment {segment}")
        if index:
            fall, rise = start - RESET_S[0], start - RESET_S[1]
            reset_points += [(fall, vdd), (fall + EDGE_S, 0.0), (rise, 0.0), (rise + EDGE_S, vdd)]
        edges = start + np.concatenate([[0.0], np.cumsum(periods)])
        for edge, period in zip(edges[:-1], periods):
            high = segment.duty * period - EDGE_S
            clock_points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + EDGE_S + high, vdd),
                             (edge + 2 * EDGE_S + high, 0.0)]
        end, period = edges[-1], periods[-1]
        count = segment.read_index()
        read = edges[count] - READ_S if count else end - READ_S
        hold = LOST_PERIODS / RANGE_HZ[1] + LOST_SPARE_S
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
        spans.append(Span(segment, start, float(end), float(resume), float(read), float(held)))
        start = float(resume)
    return clock_points, reset_points, spans


def sequence_deck(where, segments):
    """The detector deck driven through every segment in turn, reset and REFCLK from the schedule."""
    clock_points, reset_points, spans = schedule(segments, where.vdd)
    sources = {"VRST": pwl("VRST", "rst_n", reset_points), f"V{NAME}": pwl(f"V{NAME}", f"pad_{NAME}", clock_points)}
    return by_hand(sim.deck("detector", where, t_bias=BIAS_S), sources), spans


def vectors():
    inside = f"xdut{NAME}"
    names = [f"v(pin_{NAME})", f"v(lost_{NAME})"] + [f"v(vc{bit}_{NAME})" for bit in range(4)]
    return names + [f"v({inside}.{node})" for node in ("refg", "refb", "timera", "timerb", "vref", "hyst")]


def run_sequence(where, folder, name, segments):
    text, spans = sequence_deck(where, segments)
    step = min(min(segment.periods()) for segment in segments) / STEPS_PER_PERIOD
    length = spans[-1].resume + 2e-9
    names = vectors()

    data = sim.run(text, folder, name, names, f".tran {step:.4e} {length:.4e} 0 {step:.4e}", save=names)
    return data, spans


# ----------------------------------------------------------------------
# Reading a sequence run
# ----------------------------------------------------------------------

def vc_at(data, at, vdd):
    return code(data["time"], [data[f"v(vc{bit}_{NAME})"] for bit in range(4)], at, vdd)


def step_results(segment, value):
    """(duty, step, Hz, passed) of every step that a climb tested, from the VC it ended on."""
    count = ones(value)
    if count > len(segment.tests):
        raise measure.MeasureError(f"VC {value:04b} after {len(segment.tests)} tested steps")
    found = [(segment.duty, step, segment.tests[step], True) for step in range(count)]
    if count < len(segment.tests):
        found.append((segment.duty, count, segment.tests[count], False))
    return found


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
    """Step results, stop delays and false REFLOST events of one run."""
    result = {"steps": [], "lost": [], "false": 0, "set": []}
    for index, span in enumerate(spans):
        segment = span.segment
        if segment.tests:
            result["steps"] += step_results(segment, vc_at(data, span.read, vdd))
        running = window(data, span.start if index else BIAS_S - 5e-9, span.end)
        result["false"] += lost_events(running["time"], running[f"v(lost_{NAME})"], vdd, running["time"][0])
        result["false"] += int(np.interp(span.read, data["time"], data[f"v(lost_{NAME})"]) > vdd / 2)
        if segment.stop:
            part = window(data, span.start, span.held)
            period = segment.periods()[-1]
            periods = lost_periods(part["time"], part[f"v(pin_{NAME})"], part[f"v(lost_{NAME})"], vdd, period)
            result["lost"].append((1 / period, segment.stop, periods, segment.duty))
        result["set"].append((segment.duty, set_times(data, span, vdd)))
    return result


# ----------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------

def brackets(results, duty):
    """[pass_hz, fail_hz] of each step at one duty: the step passes at or below pass_hz and fails at
    or above fail_hz. The thresholds fall with the step, so a fail of one step holds for the next
    and a pass of one step holds for the one before."""
    known = [[0.0, math.inf] for _ in range(4)]
    for result_duty, step, hz, passed in results:
        if result_duty != duty:
            continue
        if passed:
            known[step][0] = max(known[step][0], hz)
        else:
            known[step][1] = min(known[step][1], hz)
    for step in range(1, 4):
        known[step][1] = min(known[step][1], known[step - 1][1])
    for step in range(2, -1, -1):
        known[step][0] = max(known[step][0], known[step + 1][0])
    for step, (pass_hz, fail_hz) in enumerate(known):
        if pass_hz >= fail_hz:
            raise measure.MeasureError(f"step {step} passes at {pass_hz / 1e6:.2f} MHz and fails at "
                                       f"{fail_hz / 1e6:.2f} MHz at {duty * 100:.0f}% duty")
    return known


def estimates(samples, duty):
    """Threshold in Hz of each step at one duty from its timers' set times, all None where no step
    was seen. The slower timer decides, and the latch decides CROSSING_SHARE lower."""
    pooled = {}
    for sample_duty, found in samples:
        if sample_duty == duty:
            for key, delays in found.items():
                pooled.setdefault(key, []).extend(delays)
    seen = {}
    for step in range(4):
        a, b = pooled.get((step, "a")), pooled.get((step, "b"))
        if a and b:
            seen[step] = CROSSING_SHARE / max(np.mean(a), np.mean(b))
    if not seen:
        return [None] * 4

    # A step whose timers were not seen is scaled from the nearest one that was, because the
    # ratios of the set times are ratios of resistors.
    result = []
    for step in range(4):
        nearest = min(seen, key=lambda known: abs(known - step))
        result.append(seen[nearest] * TT_THRESHOLDS_HZ[step] / TT_THRESHOLDS_HZ[nearest])
    return result


def settled(bracket, low, high):
    pass_hz, fail_hz = bracket
    return pass_hz >= high or fail_hz <= low or (pass_hz > 0 and fail_hz / pass_hz <= RESOLUTION)


def queries(bracket, first, low, high, guess=None):
    """Reference frequencies of the next tests of one step, within the range: first where nothing is
    known yet, a halving (in log) of a bracket up to eight shares wide, a pair about the timers' guess
    where that lies inside a wider one, and otherwise a step out from the side nearer the first
    tests, since a far side may come from another step's climb."""
    pass_hz, fail_hz = bracket
    if settled(bracket, low, high):
        return []
    if pass_hz == 0 and fail_hz == math.inf:
        return sorted({min(max(hz, low), high) for hz in first})
    if first in ([low], [high]) and pass_hz < first[0] < fail_hz:
        return first
    stride = 1 + 2 * PROBE_SHARE
    if pass_hz > 0 and fail_hz / pass_hz <= stride ** 4:
        middle = math.sqrt(pass_hz * fail_hz)
    elif guess is not None and pass_hz * stride < guess < fail_hz / stride:
        return [min(max(hz, low), high) for hz in (guess / (1 + PROBE_SHARE / 2), guess * (1 + PROBE_SHARE / 2))]
    else:
        centre = math.log(math.prod(first)) / len(first)
        down = fail_hz < math.inf and (pass_hz == 0 or
                                        abs(math.log(fail_hz) - centre) <= abs(math.log(pass_hz) - centre))
        middle = fail_hz / stride if down else pass_hz * stride
    return [min(max(middle, low), high)]


def first_tests(estimate, low, high, share=PROBE_SHARE):
    """First tests of a step from an estimate of its threshold: the range end that it lies beyond,
    or a pair either side of it."""
    if estimate >= high * (1 + END_MARGIN):
        return [high]
    if estimate <= low * (1 - END_MARGIN):
        return [low]
    return [estimate * (1 - share), estimate * (1 + share)]


def plan(known, firsts, duty, low, high, guesses=(None,) * 4):
    """Climbs for the next round at one duty.

    A step expected to pass at the top of the range is tested there on the climb of the next step.
    The lower of a pair of tests, the likelier pass, goes on to the lower test of the next step,
    and then to the steps expected to fail at the bottom of the range, so that most range ends and
    pairs cost no climb of their own.
    """
    wanted = [queries(known[step], firsts[step], low, high, guesses[step]) for step in range(4)]
    done = set()
    segments = []
    for step in range(4):
        for hz in wanted[step]:
            if (step, hz) in done or wanted[step] in ([high], [low]):
                continue
            tests = [high if wanted[before] == [high] else hz for before in range(step)]
            done.update((before, high) for before in range(step) if wanted[before] == [high])
            tests.append(hz)
            done.add((step, hz))
            last, probe = step, hz
            while (len(wanted[last]) == 2 and probe == wanted[last][0] and last < 3
                   and len(wanted[last + 1]) == 2 and (last + 1, wanted[last + 1][0]) not in done):
                last, probe = last + 1, wanted[last + 1][0]
                tests.append(probe)
                done.add((last, probe))
            if probe == min(wanted[last]):
                tests += lower_ends(wanted, last + 1, low, done)
            segments.append(Segment(duty, tuple(tests)))
    for step in range(4):
        for hz in wanted[step]:
            if (step, hz) not in done:
                tests = [hz] * (step + 1)
                done.update((before, hz) for before in range(step + 1))
                if hz == low:
                    tests += lower_ends(wanted, step + 1, low, done)
                segments.append(Segment(duty, tuple(tests)))
    return segments


def lower_ends(wanted, step, low, done):
    """Tests at the bottom of the range of the steps from step on that are expected to fail there."""
    tests = []
    while step < 4 and wanted[step] == [low] and (step, low) not in done:
        tests.append(low)
        done.add((step, low))
        step += 1
    return tests


def with_tails(segments, duty, tails):
    """Tail periods and stops, one to a segment, standing alone where segments run short. The
    period after a climb's last update is the first of its tail, so a stop takes one period."""
    result = list(segments)
    for index, (hz, stop) in enumerate(tails):
        count = 1 if stop else 2
        if index < len(result) and result[index].tests:
            result[index] = replace(result[index], tail=(hz,) * count, stop=stop)
        else:
            result.append(Segment(duty, (), (hz,) * 2, stop))
    return result


def next_round(results, samples, tails, estimate, low, high):
    """Climbs of the next run at every duty. A step starts from the estimates at 50% duty, and at 40
    and 60% from either end of its 50% bracket once that is settled, from the estimates before.
    Each duty's tails go on its first climbs, and a tail without a stop is left out where a climb
    already runs at its frequency. A stop that finds no climb at its own duty goes on a spare climb
    of another, because the timeout does not depend on the duty, and stands alone after that."""
    planned = {}
    half = brackets(results, 0.5)
    guessed = [first_tests(hz, low, high) for hz in estimate]
    for duty in DUTIES:
        firsts = guessed
        if duty != 0.5:
            firsts = [bracket_ends(bracket, low, high) if settled(bracket, low, high) else first
                      for bracket, first in zip(half, guessed)]
        planned[duty] = plan(brackets(results, duty), firsts, duty, low, high, estimates(samples, duty))

    # own tails first, then stops left over on spare climbs of the other duties
    spare = []
    for duty in DUTIES:
        if duty in tails and planned[duty]:
            wanted = [(hz, stop) for hz, stop in tails.pop(duty)
                      if stop or not any(hz in segment.tests for segment in planned[duty])]
            room = sum(1 for segment in planned[duty] if segment.tests)
            spare += [(duty, tail) for tail in wanted[room:] if tail[1]]
            wanted = wanted[:room] + [tail for tail in wanted[room:] if not tail[1]]
            planned[duty] = with_tails(planned[duty], duty, wanted)
    for own, tail in spare:
        free = [(duty, index) for duty in DUTIES for index, segment in enumerate(planned[duty])
                if segment.tests and not segment.tail]
        if free:
            duty, index = free[0]
            planned[duty][index] = with_tails([planned[duty][index]], duty, [tail])[0]
        else:
            planned[own].append(Segment(own, (), (tail[0],) * 2, tail[1]))
    return [segment for duty in DUTIES for segment in planned[duty]]


def bracket_ends(bracket, low, high):
    """First tests of a step at another duty from its settled bracket at 50%."""
    pass_hz, fail_hz = bracket
    if pass_hz >= high:
        return [high]
    if fail_hz <= low:
        return [low]
    return [pass_hz, fail_hz]


def duty_bound(known, ratio, low, high):
    """Largest spread of one step's threshold over the duties in bands, from the outer ends of its
    brackets, over the steps inside the range at every duty."""
    spreads = [math.log(max(known[duty][step][1] for duty in known) / min(known[duty][step][0] for duty in known))
               for step in range(4) if all(in_range(known[duty], low, high)[step] for duty in known)]
    return max(spreads, default=0.0) / math.log(ratio)


def threshold_text(bracket, low, high):
    pass_hz, fail_hz = bracket
    if fail_hz <= low:
        return f"<{low / 1e6:.0f}"
    if pass_hz >= high:
        return f">{high / 1e6:.0f}"
    return f"{pass_hz / 1e6:.2f}-{fail_hz / 1e6:.2f}"


def in_range(known, low, high):
    """Threshold of each step at one duty, the middle of its bracket, None outside the range."""
    return [None if (fail_hz <= low or pass_hz >= high) else math.sqrt(pass_hz * fail_hz)
            for pass_hz, fail_hz in known]


# ----------------------------------------------------------------------
# Ring at vmid
# ----------------------------------------------------------------------

def ring_at_vmid(where, folder):
    """Ring frequency of every band at vmid, from one run that starts in band 4 and steps down a
    band each time the last has shown its settling and measured cycles.

    The ring's start-up takes most of a band's own run, so the bands share one start-up and one
    load of the deck. A band that lands outside its window, or has no estimate, is run again by
    ring.frequencies.
    """
    from pentaband import ring

    vmid = VMID_SHARE * where.vdd
    bands = list(range(search.BANDS - 1, -1, -1))
    guesses = {band: ring.expected(where, band, vmid) for band in bands}
    result = {band: None for band in bands}
    if all(guesses.values()):
        result.update(ring_steps(where, folder, vmid, bands, guesses))
    for band in bands:
        if result[band] is None:
            result[band] = ring.frequencies(where, folder, [(band, vmid)])[0]
    return [result[band] for band in range(search.BANDS)]


def ring_steps(where, folder, vmid, bands, guesses):
    """Frequency of each band in turn in one stepped run, None where it left its window."""
    from pentaband import ring

    name = "v(ph0_0)"
    bits = {f"bit{bit}": level for bit, level in enumerate(ring.band_bits(bands[0]))}
    text = sim.deck("detector_ring", where, enable=RING_ENABLE_S, vctrl=float(f"{vmid:.5g}"), **bits)
    step = 1 / (RING_WINDOW[1] * max(guesses.values())) / ring.STEPS_PER_CYCLE
    first = RING_ENABLE_S + RING_START_S / ring.PROCESS_SCALE[where.process]
    longest = first + sum((2 * RING_SETTLE_CYCLES + RING_CYCLES + 2) / (RING_WINDOW[0] * guesses[band])
                          for band in bands)
    run = sim.Stepped(text, folder, "detector_ring", [name],
                      f".tran {step:.4g} {longest:.4g} 0 {step:.4g}", save=[name])
    found = {}
    try:
        times, levels = np.empty(0), np.empty(0)
        for index, band in enumerate(bands):
            slowest, fastest = RING_WINDOW[0] * guesses[band], RING_WINDOW[1] * guesses[band]

            # The first band is still drifting up out of start-up, so it also waits the settling
            # cycles in time. After a band change the ring settles within a cycle at tt.
            if index:
                for bit, level in enumerate(ring.band_bits(band)):
                    run.alter(f"vband{bit}", where.vdd * level)
                start = float(times[-1])
                settle, advance = RING_CHANGE_CYCLES, 1 / (RING_ADVANCES * guesses[band])
            else:
                start = first + RING_SETTLE_CYCLES / slowest
                settle, advance = RING_SETTLE_CYCLES, 1 / guesses[band]
            limit = start + (settle + RING_CYCLES + 1) / slowest
            found[band] = None
            while found[band] is None and (len(times) == 0 or times[-1] < limit):
                part = run.advance(max(start, float(times[-1]) if len(times) else 0.0) + advance)
                times, levels = np.concatenate([times, part["time"]]), np.concatenate([levels, part[name]])
                if times[-1] > start:
                    found[band] = ring.oscillation(times, levels, where.vdd, RING_CYCLES, start, settle=settle)
            if found[band] is not None and not slowest <= found[band] <= fastest:
                found[band] = None
    finally:
        run.close()
    return found


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd
    speed = PROCESS_SPEED.get(where.process, 1.0)
    low, high = RANGE_HZ
    estimate = [hz * speed * CROSSING_SHARE for hz in TT_THRESHOLDS_HZ]

    # REFLOST stops on either level at both ends of the range, and 50 MHz at 40 and 60% duty
    tails = {0.5: [(high, "high"), (high, "low"), (low, "high"), (low, "low")], 0.4: [(low, "")], 0.6: [(low, "")]}

    # threshold search
    results, samples, lost, false = [], [], [], 0
    for number in range(ROUNDS):
        segments = next_round(results, samples, tails, estimate, low, high)
        if not segments:
            break
        start = sim.cpu_seconds()
        data, spans = run_sequence(where, folder, f"detector_{number}", segments)
        found = read_run(data, spans, vdd)
        results += found["steps"]
        lost += found["lost"]
        false += found["false"]
        samples += found["set"]
        count = sum(len(segment.periods()) for segment in segments)
        print(f"# round {number}: {len(segments)} climbs, {count} periods, {spans[-1].resume * 1e9:.0f} ns, "
              f"CPU {sim.cpu_seconds() - start:.1f} s")
    known = {duty: brackets(results, duty) for duty in DUTIES}
    open_steps = [(duty, step) for duty in DUTIES for step, bracket in enumerate(known[duty])
                  if not settled(bracket, low, high)]
    if open_steps or tails:
        raise measure.MeasureError(f"after {ROUNDS} rounds, steps {open_steps} are not bracketed and stops "
                                   f"{list(tails)} were not run")

    for duty in sorted(DUTIES):
        print(f"# {duty * 100:3.0f}% duty, step thresholds in MHz: "
              + "  ".join(threshold_text(bracket, low, high) for bracket in known[duty]))
    for duty, step, hz, passed in results:
        print(f"# {duty * 100:3.0f}% step {step} at {hz / 1e6:7.2f} MHz: {'pass' if passed else 'fail'}")
    for hz, level, periods, duty in lost:
        print(f"# REFCLK stopped {level} at {hz / 1e6:.0f} MHz, {duty * 100:.0f}% duty: REFLOST after {periods:.2f} periods")
    if len(lost) != 4:
        raise measure.MeasureError(f"{len(lost)} REFCLK stops, not 4")

    # kept band from the ring at vmid
    start = sim.cpu_seconds()
    ring_hz = ring_at_vmid(where, folder)
    print("# ring at vmid, MHz: " + " ".join(f"{hz / 1e6:.0f}" for hz in ring_hz)
          + f"; CPU {sim.cpu_seconds() - start:.1f} s")
    ratio = (ring_hz[-1] / ring_hz[0]) ** (1 / (search.BANDS - 1))

    sim.figure("band_error_max", max(band_error_over(known[duty], ring_hz, low, high) for duty in DUTIES))
    sim.figure("reflost_periods", max(periods for _, _, periods, _ in lost), 3)
    sim.figure("false_reflost", false)
    print(f"# threshold shift with duty, bracket ends included: under {duty_bound(known, ratio, low, high):.3f} bands")
    sim.figure("duty_shift_bands", duty_shift({duty: in_range(known[duty], low, high) for duty in DUTIES}, ratio), 3)
    sim.figure("cpu_s", sim.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
