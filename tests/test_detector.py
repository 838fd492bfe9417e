# ----------------------------------------------------------------------
# test_detector.py   Detector bench measurements on known waveforms
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import detector  # noqa: E402
from pentaband import measure  # noqa: E402

VDD = 1.8


def square(t, period, duty, stop=None, level=0.0):
    wave = np.where((t % period) < duty * period, VDD, 0.0)
    if stop is not None:
        wave = np.where(t >= stop, level, wave)
    return wave


def step(t, at):
    return np.where(t >= at, VDD, 0.0)


# ----------------------------------------------------------------------
# VC code
# ----------------------------------------------------------------------

def test_code_reads_bits_in_order():
    t = np.linspace(0, 100e-9, 1001)
    bits = [step(t, 10e-9), step(t, 30e-9), step(t, 200e-9), step(t, 200e-9)]
    assert detector.code(t, bits, 20e-9, VDD) == 0b0001
    assert detector.code(t, bits, 50e-9, VDD) == 0b0011
    assert detector.code(t, bits[::-1], 50e-9, VDD) == 0b1100


def test_code_rejects_mid_level_and_missing_bits():
    t = np.linspace(0, 100e-9, 1001)
    bits = [step(t, 10e-9)] * 3 + [np.full_like(t, VDD / 2)]
    with pytest.raises(measure.MeasureError):
        detector.code(t, bits, 50e-9, VDD)
    with pytest.raises(measure.MeasureError):
        detector.code(t, bits[:3], 50e-9, VDD)
    with pytest.raises(measure.MeasureError):
        detector.code(t, [step(t, 10e-9)] * 4, 150e-9, VDD)


# ----------------------------------------------------------------------
# Band error
# ----------------------------------------------------------------------

# band centres at vmid, 1.307 apart, with band 3 at 800 MHz
RING_HZ = [800e6 / 1.307 ** (3 - band) for band in range(5)]


def test_band_error_zero_when_preset_is_right():
    assert detector.band_error([(100e6, 0b0001)], RING_HZ) == 0


def test_band_error_counts_bands_and_takes_worst_in_both_orders():
    wrong_by_two = (100e6, 0b0111)
    right = (100e6, 0b0001)
    wrong_by_one = (100e6, 0b0000)
    assert detector.band_error([wrong_by_two], RING_HZ) == 2
    assert detector.band_error([wrong_by_one], RING_HZ) == 1
    assert detector.band_error([right, wrong_by_two], RING_HZ) == 2
    assert detector.band_error([wrong_by_two, right], RING_HZ) == 2


def test_band_error_rejects_bad_inputs():
    with pytest.raises(measure.MeasureError):
        detector.band_error([], RING_HZ)
    with pytest.raises(measure.MeasureError):
        detector.band_error([(100e6, 1)], RING_HZ[:4])
    with pytest.raises(ValueError):
        detector.band_error([(100e6, 0b10000)], RING_HZ)


# ----------------------------------------------------------------------
# REFLOST
# ----------------------------------------------------------------------

def test_lost_periods_from_last_edge_either_level():
    t = np.linspace(0, 200e-9, 20001)
    period = 10e-9
    stopped_low = square(t, period, 0.5, stop=100e-9, level=0.0)
    reflost = step(t, 125e-9)
    assert detector.lost_periods(t, stopped_low, reflost, VDD, period) == pytest.approx(3.0, abs=0.01)
    stopped_high = square(t, period, 0.5, stop=100e-9, level=VDD)
    assert detector.lost_periods(t, stopped_high, reflost, VDD, period) == pytest.approx(2.5, abs=0.01)
    assert detector.lost_periods(t, stopped_low, reflost, VDD, 2 * period) == pytest.approx(1.5, abs=0.01)


def test_lost_periods_fails_without_rise_or_edges():
    t = np.linspace(0, 200e-9, 20001)
    stopped = square(t, 10e-9, 0.5, stop=100e-9)
    with pytest.raises(measure.MeasureError):
        detector.lost_periods(t, stopped, np.zeros_like(t), VDD, 10e-9)
    with pytest.raises(measure.MeasureError):
        detector.lost_periods(t, np.zeros_like(t), step(t, 50e-9), VDD, 10e-9)
    with pytest.raises(measure.MeasureError):
        detector.lost_periods(t, stopped, step(t, 50e-9)[:-1], VDD, 10e-9)


def test_lost_events_counts_rises_after_enable():
    t = np.linspace(0, 190e-9, 19001)
    glitches = square(t, 50e-9, 0.1)
    assert detector.lost_events(t, glitches, VDD, 0.0) == 3
    assert detector.lost_events(t, glitches, VDD, 120e-9) == 1
    assert detector.lost_events(t, np.zeros_like(t), VDD, 0.0) == 0


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_stopped_clock_ends_at_its_level():
    text = detector.clock("x", "pad", VDD, 50e6, 0.5, "high")
    last = text.strip().rstrip(")").split()[-1]
    assert float(last) == VDD
    text = detector.clock("x", "pad", VDD, 50e6, 0.5, "low")
    assert float(text.strip().rstrip(")").split()[-1]) == 0.0
    assert "PULSE" in detector.clock("x", "pad", VDD, 50e6, 0.4)


# ----------------------------------------------------------------------
# Thermometer codes and step brackets
# ----------------------------------------------------------------------

INF = float("inf")
TT_STEPS = [(105e6, 106e6), (80e6, 81e6), (61e6, 62e6), (0.0, 50e6)]


def test_ones_counts_thermometer_and_rejects_gaps():
    assert [detector.ones(value) for value in (0b0000, 0b0001, 0b0011, 0b0111, 0b1111)] == [0, 1, 2, 3, 4]
    with pytest.raises(measure.MeasureError):
        detector.ones(0b0101)
    with pytest.raises(measure.MeasureError):
        detector.ones(0b1000)


def test_outcomes_follow_the_climb():
    assert detector.outcomes(TT_STEPS, 50e6) == {3}
    assert detector.outcomes(TT_STEPS, 70e6) == {2}
    assert detector.outcomes(TT_STEPS, 100e6) == {1}
    assert detector.outcomes(TT_STEPS, 61.5e6) == {2, 3}
    assert detector.outcomes(TT_STEPS, 105.5e6) == {0, 1}
    assert detector.outcomes([(0.0, INF)] * 4, 70e6) == {0, 1, 2, 3, 4}


def test_outcomes_reject_garbled_brackets():
    with pytest.raises(measure.MeasureError):
        detector.outcomes(TT_STEPS[:3], 70e6)
    with pytest.raises(measure.MeasureError):
        detector.outcomes([(81e6, 80e6)] + TT_STEPS[1:], 70e6)


def test_step_brackets_from_codes_and_probes():
    codes = [(detector.Segment(50e6, 0.5, 10), 0b0111), (detector.Segment(100e6, 0.5, 6), 0b0001),
             (detector.Segment(100e6, 0.4, 6), 0b0000)]
    probes = [(detector.Segment(80.8e6, 0.5, 6, step=1), False), (detector.Segment(79.2e6, 0.5, 6, step=1), True)]
    brackets = detector.step_brackets(codes, probes, 0.5)
    assert brackets[0] == [100e6, INF]
    assert brackets[1] == [79.2e6, 80.8e6]
    assert brackets[2] == [50e6, INF]
    assert brackets[3] == [0.0, 50e6]
    assert detector.step_brackets(codes, probes, 0.4)[0] == [0.0, 100e6]


def test_step_brackets_reject_contradiction():
    codes = [(detector.Segment(50e6, 0.5, 10), 0b0001), (detector.Segment(100e6, 0.5, 6), 0b0011)]
    with pytest.raises(measure.MeasureError):
        detector.step_brackets(codes, [], 0.5)


def test_next_probes_first_pair_step_out_and_split():
    first = detector.next_probes(50e6, 100e6, [], 80e6)
    assert first == pytest.approx([79.2e6, 80.8e6])
    stride = 1 + 2 * detector.PROBE_SHARE
    assert detector.next_probes(80.8e6, 100e6, [79.2e6, 80.8e6], 80e6) == pytest.approx([80.8e6 * stride,
                                                                                          80.8e6 * stride ** 3])
    assert detector.next_probes(50e6, 79.2e6, [79.2e6, 80.8e6], 80e6) == pytest.approx([79.2e6 / stride,
                                                                                         79.2e6 / stride ** 3])
    split = detector.next_probes(80e6, 85e6, [80e6, 85e6], 80e6)
    assert split == pytest.approx([80e6 * (85 / 80) ** (1 / 3), 80e6 * (85 / 80) ** (2 / 3)])
    assert detector.next_probes(79.2e6, 80.8e6, [79.2e6, 80.8e6], 80e6) == []


def test_place_moves_brackets_with_duty():
    centre = [[100e6, INF], [79.2e6, 80.8e6], [50e6, INF], [0.0, 50e6]]
    own = [[100e6, INF], [50e6, 100e6], [50e6, INF], [0.0, 50e6]]
    placed = detector.place(own, centre, [None, 82e6, 63e6, None], [None, 80e6, 63e6, None], 50e6, 100e6)
    assert placed[0] == (100e6, INF)
    assert placed[1] == pytest.approx((79.2e6 * 82 / 80, 80.8e6 * 82 / 80))
    assert placed[3] == (0.0, 50e6)
    with pytest.raises(measure.MeasureError):
        detector.place(own, centre, [None, None, 63e6, None], [None, 80e6, 63e6, None], 50e6, 100e6)


# ----------------------------------------------------------------------
# Band error over the range
# ----------------------------------------------------------------------

CODE_0001 = [(100.01e6, INF), (0.0, 50e6), (0.0, 50e6), (0.0, 50e6)]


def test_band_error_over_known_answers():
    # 0001 at 99 to 100 MHz presets band 3, which the search keeps
    assert detector.band_error_over(CODE_0001, RING_HZ, 99e6, 100e6) == 0
    # 0000 presets band 4, whose count of 41 sends the search down one band
    assert detector.band_error_over([(0.0, 50e6)] * 4, RING_HZ, 99e6, 100e6) == 1
    # 0111 presets band 1, two below
    assert detector.band_error_over([(100.01e6, INF)] * 3 + [(0.0, 50e6)], RING_HZ, 99e6, 100e6) == 2
    # 0001 held down to 50 MHz, where band 0 is kept
    assert detector.band_error_over(CODE_0001, RING_HZ, 50e6, 100e6) == 3


def test_band_error_over_takes_worst_outcome_and_point_in_both_orders():
    # a step that may pass or fail near 100 MHz: 0000 costs one band, 0001 none
    loose = [(98e6, 101e6)] + CODE_0001[1:]
    assert detector.band_error_over(loose, RING_HZ, 99e6, 100e6) == 1
    # the worst point at the low end, then at the high end of the range
    assert detector.band_error_over(CODE_0001, RING_HZ, 50e6, 51e6) == 3
    high_bad = [(0.0, 50e6)] * 4
    assert detector.band_error_over(high_bad, RING_HZ, 95e6, 100e6) == 1
    assert detector.band_error_over(high_bad, RING_HZ, 80e6, 100e6) == 2


def test_band_error_over_rejects_bad_inputs():
    with pytest.raises(measure.MeasureError):
        detector.band_error_over(TT_STEPS, RING_HZ[:4], 50e6, 100e6)
    with pytest.raises(measure.MeasureError):
        detector.band_error_over(TT_STEPS, RING_HZ, 100e6, 50e6)
    with pytest.raises(measure.MeasureError):
        detector.band_error_over(TT_STEPS[:3], RING_HZ, 50e6, 100e6)
    with pytest.raises(measure.MeasureError):
        detector.band_error_over(TT_STEPS, [0.0] + RING_HZ[1:], 50e6, 100e6)


# ----------------------------------------------------------------------
# Threshold shift with duty
# ----------------------------------------------------------------------

def test_duty_shift_in_bands_both_orders():
    wide_two = {0.4: [None, 80e6, 61e6, None], 0.5: [None, 81e6, 61e6, None], 0.6: [None, 80.5e6, 62e6, None]}
    assert detector.duty_shift(wide_two, 1.307) == pytest.approx(np.log(62 / 61) / np.log(1.307))
    wide_one = {0.4: [None, 79e6, 61e6, None], 0.5: [None, 81e6, 61e6, None], 0.6: [None, 80.5e6, 62e6, None]}
    assert detector.duty_shift(wide_one, 1.307) == pytest.approx(np.log(81 / 79) / np.log(1.307))
    one_duty = {0.4: [None, 80e6, 61e6, None], 0.5: [None, None, 61e6, None]}
    assert detector.duty_shift(one_duty, 1.307) == pytest.approx(0.0)


def test_duty_shift_rejects_bad_inputs():
    good = {0.4: [None, 80e6, 61e6, None], 0.5: [None, 81e6, 61e6, None]}
    with pytest.raises(measure.MeasureError):
        detector.duty_shift(good, 1.0)
    with pytest.raises(measure.MeasureError):
        detector.duty_shift({0.5: good[0.5]}, 1.307)
    with pytest.raises(measure.MeasureError):
        detector.duty_shift({0.4: [None] * 4, 0.5: [None] * 4}, 1.307)
    with pytest.raises(measure.MeasureError):
        detector.duty_shift({0.4: [None, 80e6, 61e6], 0.5: [None, 81e6, 61e6]}, 1.307)
    with pytest.raises(measure.MeasureError):
        detector.duty_shift({0.4: [None, -80e6, 61e6, None], 0.5: good[0.5]}, 1.307)


# ----------------------------------------------------------------------
# Sequence of segments
# ----------------------------------------------------------------------

def level(points, at):
    times, values = zip(*points)
    return np.interp(at, times, values)


def test_schedule_spans_stops_and_resets():
    segments = [detector.Segment(50e6, 0.5, 10), detector.Segment(100e6, 0.4, 6, "high"),
                detector.Segment(100e6, 0.6, 6, "low")]
    clock_points, reset_points, spans = detector.schedule(segments, VDD)
    for points in (clock_points, reset_points):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times[:-1], times[1:]))
    first, high, low = spans
    assert first.start == detector.BIAS_S
    assert first.end == pytest.approx(detector.BIAS_S + 200e-9)
    assert high.start == first.end
    assert high.end == pytest.approx(high.start + 60e-9)
    assert level(clock_points, high.end + 1e-9) == VDD
    assert level(clock_points, high.held - 1e-9) == VDD
    assert high.held - high.end == pytest.approx(detector.LOST_PERIODS * 10e-9 + detector.LOST_SPARE_S
                                                 + detector.EDGE_S / 2)
    assert level(clock_points, low.end + 1e-9) == 0.0
    assert level(clock_points, low.held - 1e-9) == 0.0
    assert low.held - (low.end - 0.4 * 10e-9) == pytest.approx(detector.LOST_PERIODS * 10e-9 + detector.LOST_SPARE_S
                                                               + detector.EDGE_S / 2)
    # rst_n low just before the second and third segments only
    assert level(reset_points, high.start - 3e-9) == 0.0
    assert level(reset_points, low.start - 3e-9) == 0.0
    assert level(reset_points, first.read) == VDD
    assert level(reset_points, high.read) == VDD
    assert first.read == pytest.approx(first.end - detector.READ_S)


def test_schedule_rejects_bad_segments():
    with pytest.raises(ValueError):
        detector.schedule([], VDD)
    with pytest.raises(ValueError):
        detector.schedule([detector.Segment(50e6, 0.9, 10)], VDD)
    with pytest.raises(ValueError):
        detector.schedule([detector.Segment(50e6, 0.5, 10, "middle")], VDD)


def test_code_periods_follow_the_corner():
    assert detector.code_periods(50e6, 1.0) == 10
    assert detector.code_periods(100e6, 1.0) == 6
    assert detector.code_periods(100e6, 1 / 1.37) == 4
    assert detector.probe_periods(2) == 8


# ----------------------------------------------------------------------
# Reading a sequence run
# ----------------------------------------------------------------------

def sequence_waves(lost_after=20e-9, glitch_at=None):
    """Waveforms of one 100 MHz segment stopped high: VC climbs to 0001 on edge 4, REFLOST rises
    lost_after the last edge, and the timers never reach vref."""
    segments = [detector.Segment(100e6, 0.5, 6, "high")]
    clock_points, _, spans = detector.schedule(segments, VDD)
    t = np.linspace(0, spans[-1].resume + 2e-9, 200001)
    pin = level(clock_points, t)
    span = spans[0]
    last = span.end + detector.EDGE_S / 2
    names = {"v(pin_d)": pin, "v(lost_d)": step(t, last + lost_after),
             "v(vc0_d)": step(t, span.start + 3 * 10e-9 + 0.6e-9)}
    if glitch_at is not None:
        names["v(lost_d)"] = names["v(lost_d)"] + np.where(np.abs(t - glitch_at) < 1e-9, VDD, 0.0)
    for bit in (1, 2, 3):
        names[f"v(vc{bit}_d)"] = np.zeros_like(t)
    names["v(xdutd.refg)"] = level(clock_points, t - 0.3e-9)
    names["v(xdutd.refb)"] = VDD - names["v(xdutd.refg)"]
    for node in ("timera", "timerb", "hyst"):
        names[f"v(xdutd.{node})"] = np.zeros_like(t)
    names["v(xdutd.vref)"] = np.full_like(t, VDD / 2)
    return {"time": t, **names}, spans


def test_read_run_known_code_and_stop():
    data, spans = sequence_waves()
    result = detector.read_run(data, spans, VDD)
    segment, value, settled = result["codes"][0]
    assert (value, settled) == (0b0001, True)
    assert result["lost"][0][:2] == (100e6, "high")
    assert result["lost"][0][2] == pytest.approx(2.0, abs=0.01)
    assert result["false"] == 0
    assert result["set"][0][1] == {}


def test_read_run_counts_false_reflost_and_fails_without_rise():
    data, spans = sequence_waves(glitch_at=detector.BIAS_S + 25e-9)
    assert detector.read_run(data, spans, VDD)["false"] == 1
    data, spans = sequence_waves(lost_after=1e-6)
    with pytest.raises(measure.MeasureError):
        detector.read_run(data, spans, VDD)

def test_set_times_known_ramp_by_step():
    data, spans = sequence_waves()
    t = data["time"]
    edges = measure.crossings(t, data["v(xdutd.refg)"], VDD / 2, "rise")
    since = t - np.concatenate([[-1.0], edges])[np.searchsorted(edges, t)]
    data["v(xdutd.timera)"] = VDD * (1 - np.exp(-since / (9e-9 / np.log(2))))
    found = detector.set_times(data, spans[0], VDD)
    assert set(found) == {(0, "a"), (1, "a")}
    assert np.allclose(found[(0, "a")], 9e-9, atol=5e-12)
    assert len(found[(0, "a")]) == 3
    data["v(xdutd.hyst)"] = step(t, 0.0)
    assert detector.set_times(data, spans[0], VDD) == {}


def test_place_passes_over_steps_after_a_failing_one():
    centre = [[50e6, 77e6], [50e6, INF], [0.0, INF], [0.0, INF]]
    own = [[50e6, 100e6], [50e6, INF], [0.0, 50e6], [0.0, INF]]
    placed = detector.place(own, centre, [78e6, 59e6, None, None], [78e6, 59e6, None, None], 50e6, 100e6)
    assert placed[2] == (0.0, 50e6)
    assert placed[3] == (0.0, 50e6)
