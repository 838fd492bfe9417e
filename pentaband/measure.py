# ----------------------------------------------------------------------
# measure.py   Waveform measurements shared by the benches
# ----------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time {t.shape} and value {v.shape} do not form a waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation. edge is 'rise', 'fall' or 'both'."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge {edge!r}")
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = v[change], v[change + 1]
    return t[change] + (level - v0) / (v1 - v0) * (t[change + 1] - t[change])


def frequency(t, v, level, last=None):
    """Mean frequency from rising crossings, over the last `last` periods (all if None)."""
    edges = crossings(t, v, level, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges, too few for a frequency")
    if last is not None:
        if len(edges) < last + 1:
            raise MeasureError(f"{len(edges) - 1} periods where {last} were asked")
        edges = edges[-(last + 1):]
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, v, level, last=None):
    """High share of the period, averaged over whole periods from the first rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges, so no whole period")
    if last is not None:
        rises = rises[-(last + 1):]
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"period at {start:.4g} s has {len(fall)} falling edges")
        highs.append((fall[0] - start) / (end - start))
    return float(np.mean(highs))


def pulses(t, v, level):
    """Widths of every complete high and low pulse, as (start, width, high)."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    return [(start, end - start, high) for (start, high), (end, _) in zip(edges[:-1], edges[1:])]


def runts(t, v, level, period, share=0.4):
    """Count of complete high or low pulses shorter than share of period."""
    if not period > 0:
        raise MeasureError(f"period {period}")
    return sum(width < share * period for _, width, _ in pulses(t, v, level))


def phase_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, for every reference edge with a feedback edge
    within half a reference period. Positive means feedback lags."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("too few edges for a phase error")
    half = np.median(np.diff(reference)) / 2
    errors = []
    for time in reference:
        nearest = feedback[np.argmin(np.abs(feedback - time))]
        if abs(nearest - time) < half:
            errors.append(nearest - time)
    if not errors:
        raise MeasureError("no feedback edge lies near any reference edge")
    return np.array(errors)


def tone(t, v, frequency_hz):
    """Amplitude of the component of v at frequency_hz, over the whole number of its periods that fit."""
    t, v = _checked(t, v)
    if not frequency_hz > 0:
        raise MeasureError(f"frequency {frequency_hz}")
    cycles = int(np.floor((t[-1] - t[0]) * frequency_hz))
    if cycles < 1:
        raise MeasureError("waveform shorter than one period of the tone")
    end = t[0] + cycles / frequency_hz
    grid = np.linspace(t[0], end, 64 * cycles, endpoint=False)
    sample = np.interp(grid, t, v)
    phasor = np.mean(sample * np.exp(-2j * np.pi * frequency_hz * grid))
    return 2 * abs(phasor)


def spur_dbc(ripple_v, kv_hz_per_v, reference_hz):
    """Reference sideband of narrow-band FM: beta = Kv * Vm / fref, sideband = beta / 2."""
    if not (ripple_v >= 0 and kv_hz_per_v > 0 and reference_hz > 0):
        raise MeasureError(f"spur from ripple {ripple_v}, Kv {kv_hz_per_v}, fref {reference_hz}")
    beta = kv_hz_per_v * ripple_v / reference_hz
    if beta == 0:
        return -300.0
    return 20 * np.log10(beta / 2)


def overlap_pct(bands):
    """Least overlap between adjacent bands: the lower band's top over the upper band's bottom, less one.

    bands is [(fmin, fmax), ...] from the slowest band up. A gap gives a negative figure.
    """
    if len(bands) < 2:
        raise MeasureError("fewer than two bands")
    worst = np.inf
    for (low_min, low_max), (high_min, high_max) in zip(bands[:-1], bands[1:]):
        if not (0 < low_min < low_max and 0 < high_min < high_max):
            raise MeasureError(f"band edges {low_min, low_max, high_min, high_max}")
        worst = min(worst, 100 * (low_max / high_min - 1))
    return float(worst)


def rise_delays(t, v, reference, starts, blank=0.0):
    """Time from each start to the first rise of v above reference before the next start.

    reference is a waveform on the same time axis or a constant level. Rises within blank of a
    start are passed over. The last start closes the list, so there is one delay fewer than
    starts, and NaN stands where v does not rise in time.
    """
    t, v = _checked(t, v)
    reference = np.asarray(reference, dtype=float)
    if reference.ndim == 0:
        reference = np.full_like(v, float(reference))
    _checked(t, reference)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or len(starts) < 2 or np.any(np.diff(starts) <= 0):
        raise MeasureError("starts must hold at least two times in increasing order")
    if starts[0] < t[0] or starts[-1] > t[-1]:
        raise MeasureError("a start lies outside the waveform")
    if not blank >= 0:
        raise MeasureError(f"blank {blank}")
    rises = crossings(t, v - reference, 0.0, "rise")
    delays = np.full(len(starts) - 1, np.nan)
    for index, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
        inside = rises[(rises > begin + blank) & (rises < end)]
        if len(inside):
            delays[index] = inside[0] - begin
    return delays


def transition_times(t, v, vdd, last=None):
    """Mean 10-90% rise time and 90-10% fall time of a rail-to-rail clock over its last `last` whole
    edges of each kind (all of them if None). An edge that turns back between the two levels (a
    runt) raises MeasureError, as does a clock without a whole edge of each kind."""
    low, high = 0.1 * vdd, 0.9 * vdd
    events = sorted([(time, "low", "rise") for time in crossings(t, v, low, "rise")]
                    + [(time, "low", "fall") for time in crossings(t, v, low, "fall")]
                    + [(time, "high", "rise") for time in crossings(t, v, high, "rise")]
                    + [(time, "high", "fall") for time in crossings(t, v, high, "fall")])
    spans = {"rise": [], "fall": []}
    for (start, level, edge), (end, next_level, next_edge) in zip(events, events[1:]):
        if (level, edge) not in (("low", "rise"), ("high", "fall")):
            continue
        if next_level == level or next_edge != edge:
            raise MeasureError(f"a {edge} at {start:.6g} s turns back between 10% and 90%")
        spans[edge].append(end - start)
    times = []
    for edge in ("rise", "fall"):
        if not spans[edge]:
            raise MeasureError(f"no whole {edge} between 10% and 90% of {vdd} V")
        times.append(float(np.mean(spans[edge] if last is None else spans[edge][-last:])))
    return tuple(times)
