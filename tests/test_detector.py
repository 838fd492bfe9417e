# ----------------------------------------------------------------------
# test_detector.py   Detector bench measurements on known waveforms
# ----------------------------------------------------------------------

import re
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


def corner():
    return detector.sim.Corner("tt", "tt", VDD, 27, "", Path("header.spice"), Path("cells.spice"))


def test_points_deck_has_one_detector_point_a_reference_and_none_for_a_hand_run():
    text = detector.deck(corner(), {"lock": (100e6, 0.5), "b": (60e6, 0.4)}, {"s": (50e6, "high")})
    instances = [line.split() for line in text.splitlines() if line.split()[-1:] == ["detector_point"]]
    assert [words[0] for words in instances] == ["Xlock", "Xb", "Xs"]
    assert instances[0][1:8] == ["pad_lock", "pin_lock", "vc0_lock", "vc1_lock", "vc2_lock", "vc3_lock", "lost_lock"]
    assert not re.search(r"(?im)^(Vd|Xd)\s", text)
    assert re.search(r"(?m)^Vlock pad_lock 0 PULSE\(", text) and re.search(r"(?m)^Vs pad_s 0 PWL\(", text)
    assert f".param t_bias={detector.BIAS_S:.8g}" in text


def test_sequence_deck_drives_the_detector_by_the_schedule():
    segments = [detector.Segment(0.5, (100e6,), (), "high")]
    text, spans = detector.sequence_deck(corner(), segments)
    clock_points, reset_points, _ = detector.schedule(segments, VDD)
    lines = text.splitlines()
    assert lines.count(detector.pwl("VRST", "rst_n", reset_points).strip()) == 1
    assert lines.count(detector.pwl(f"V{detector.NAME}", f"pad_{detector.NAME}", clock_points).strip()) == 1
    assert "PULSE" not in text and sum(line.startswith("VRST") for line in lines) == 1
    assert [f"XDUT{detector.NAME}", f"ref_{detector.NAME}"] in [line.split()[:2] for line in lines]
    assert ".option klu bypass=1" in text and ".tran" not in text


def test_by_hand_replaces_or_drops_each_named_line_once():
    text = "VDD vdd 0 1\nVd pad 0 PULSE(0 1 0)\nXd pad x\nVdx y 0 0\n"
    assert detector.by_hand(text, {"Vd": "Vd pad 0 0\n", "Xd": ""}) == "VDD vdd 0 1\nVd pad 0 0\nVdx y 0 0\n"
    with pytest.raises(detector.sim.SimError, match="0 lines of Xq"):
        detector.by_hand(text, {"Xq": ""})
    with pytest.raises(detector.sim.SimError, match="2 lines of Vd"):
        detector.by_hand(text + "Vd b 0 1\n", {"Vd": ""})


# ----------------------------------------------------------------------
# Thermometer codes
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


# ----------------------------------------------------------------------
# Band error over the range
# ----------------------------------------------------------------------

# band centres at vmid, 1.307 apart, with band 3 at 800 MHz
RING_HZ = [800e6 / 1.307 ** (3 - band) for band in range(5)]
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
# Climbs and their schedule
# ----------------------------------------------------------------------

def level(points, at):
    times, values = zip(*points)
    return np.interp(at, times, values)


def test_segment_periods_two_per_step_after_the_skip():
    segment = detector.Segment(0.5, (100e6, 80e6), (50e6,) * 2)
    assert segment.periods() == pytest.approx([10e-9, 10e-9, 10e-9, 12.5e-9, 12.5e-9, 20e-9, 20e-9])
    assert segment.read_index() == 6
    assert detector.Segment(0.5, (100e6, 80e6)).periods()[-1] == pytest.approx(10e-9)
    assert detector.Segment(0.5, (), (50e6,) * 2).read_index() is None


def test_schedule_spans_stops_and_resets():
    segments = [detector.Segment(0.5, (50e6, 50e6)), detector.Segment(0.4, (100e6,), (100e6,) * 3, "high"),
                detector.Segment(0.6, (100e6,), (100e6,) * 3, "low")]
    clock_points, reset_points, spans = detector.schedule(segments, VDD)
    for points in (clock_points, reset_points):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times[:-1], times[1:]))
    first, high, low = spans
    assert first.start == detector.BIAS_S
    assert first.end == pytest.approx(detector.BIAS_S + 4 * 20e-9 + 2 * 10e-9)
    assert first.read == pytest.approx(first.end - detector.READ_S)
    assert high.start == first.end
    assert high.end == pytest.approx(high.start + 6 * 10e-9)
    assert high.read == pytest.approx(high.start + 4 * 10e-9 - detector.READ_S)
    hold = detector.LOST_PERIODS / detector.RANGE_HZ[1] + detector.LOST_SPARE_S
    assert level(clock_points, high.end + 1e-9) == VDD
    assert level(clock_points, high.held - 1e-9) == VDD
    assert high.held - high.end == pytest.approx(hold + detector.EDGE_S / 2)
    assert level(clock_points, low.end + 1e-9) == 0.0
    assert level(clock_points, low.held - 1e-9) == 0.0
    assert low.held - (low.end - 0.4 * 10e-9) == pytest.approx(hold + detector.EDGE_S / 2)
    # rst_n low just before the second and third segments only
    assert level(reset_points, high.start - 3e-9) == 0.0
    assert level(reset_points, low.start - 3e-9) == 0.0
    assert level(reset_points, first.read) == VDD
    assert level(reset_points, high.read) == VDD


def test_schedule_uses_each_duty_and_period():
    clock_points, _, spans = detector.schedule([detector.Segment(0.4, (100e6, 50e6))], VDD)
    start = spans[0].start
    # the fourth period is the first at 50 MHz, high for 40% of 20 ns
    edge = start + 3 * 10e-9
    assert level(clock_points, edge - 6.5e-9) == VDD
    assert level(clock_points, edge - 5.5e-9) == 0.0
    assert level(clock_points, edge + 7.5e-9) == VDD
    assert level(clock_points, edge + 8.5e-9) == 0.0
    assert level(clock_points, edge + 20e-9 + 1e-9) == VDD


def test_schedule_rejects_bad_segments():
    with pytest.raises(ValueError):
        detector.schedule([], VDD)
    with pytest.raises(ValueError):
        detector.schedule([detector.Segment(0.9, (50e6,))], VDD)
    with pytest.raises(ValueError):
        detector.schedule([detector.Segment(0.5, (50e6,), (), "middle")], VDD)
    with pytest.raises(ValueError):
        detector.schedule([detector.Segment(0.5, (200e6,))], VDD)


# ----------------------------------------------------------------------
# Reading a sequence run
# ----------------------------------------------------------------------

def test_step_results_from_the_code():
    segment = detector.Segment(0.5, (100e6, 80e6, 61e6, 50e6))
    assert detector.step_results(segment, 0b0011) == [(0.5, 0, 100e6, True), (0.5, 1, 80e6, True),
                                                       (0.5, 2, 61e6, False)]
    assert detector.step_results(segment, 0b0000) == [(0.5, 0, 100e6, False)]
    assert detector.step_results(segment, 0b1111)[-1] == (0.5, 3, 50e6, True)
    with pytest.raises(measure.MeasureError):
        detector.step_results(detector.Segment(0.5, (100e6,)), 0b0011)
    with pytest.raises(measure.MeasureError):
        detector.step_results(segment, 0b0101)


def sequence_waves(lost_after=20e-9, glitch_at=None):
    """Waveforms of one climb at 100 MHz stopped high: VC climbs to 0001 on the fourth edge,
    REFLOST rises lost_after the last edge, and the timers never reach vref."""
    segments = [detector.Segment(0.5, (100e6, 100e6), (), "high")]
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
    assert result["steps"] == [(0.5, 0, 100e6, True), (0.5, 1, 100e6, False)]
    assert result["lost"][0][:2] == (100e6, "high")
    assert result["lost"][0][3] == 0.5
    assert result["lost"][0][2] == pytest.approx(2.0, abs=0.01)
    assert result["false"] == 0
    assert result["set"][0] == (0.5, {})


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


# ----------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------

LOW, HIGH = detector.RANGE_HZ


def test_brackets_take_the_nearest_results_and_carry_them_across_steps():
    results = [(0.5, 0, 100e6, True), (0.5, 1, 80.8e6, False), (0.5, 1, 79.2e6, True), (0.5, 1, 61e6, True),
               (0.5, 2, 60e6, True), (0.5, 3, 50e6, False), (0.4, 1, 90e6, False)]
    known = detector.brackets(results, 0.5)
    assert known[0] == [100e6, INF]
    assert known[1] == [79.2e6, 80.8e6]
    assert known[2] == [60e6, 80.8e6]
    assert known[3] == [0.0, 50e6]
    assert detector.brackets(results, 0.4) == [[0.0, INF], [0.0, 90e6], [0.0, 90e6], [0.0, 90e6]]
    assert detector.brackets(results[::-1], 0.5) == known


def test_brackets_reject_contradiction():
    with pytest.raises(measure.MeasureError):
        detector.brackets([(0.5, 1, 80e6, False), (0.5, 1, 81e6, True)], 0.5)
    with pytest.raises(measure.MeasureError):
        detector.brackets([(0.5, 1, 80e6, False), (0.5, 2, 81e6, True)], 0.5)


def test_settled_inside_and_beyond_the_range():
    assert detector.settled([100e6, INF], LOW, HIGH)
    assert detector.settled([0.0, 50e6], LOW, HIGH)
    assert detector.settled([79.2e6, 80.8e6], LOW, HIGH)
    assert not detector.settled([79.2e6, 81.0e6], LOW, HIGH)
    assert not detector.settled([0.0, 80e6], LOW, HIGH)


def test_queries_first_halving_guess_and_step_out():
    first = [79.2e6, 80.8e6]
    assert detector.queries([0.0, INF], first, LOW, HIGH) == first
    assert detector.queries([0.0, INF], [120e6], LOW, HIGH) == [HIGH]
    assert detector.queries([79.2e6, 81.6e6], first, LOW, HIGH) == pytest.approx([np.sqrt(79.2e6 * 81.6e6)])
    # both first tests failed, and a far pass came from a later step's climb: step down from the fail
    assert detector.queries([61e6, 79.2e6], first, LOW, HIGH) == pytest.approx([79.2e6 / 1.02])
    assert detector.queries([80.8e6, INF], first, LOW, HIGH) == pytest.approx([80.8e6 * 1.02])
    assert detector.queries([61e6, 79.2e6], first, LOW, HIGH, 75e6) == pytest.approx([75e6 / 1.005, 75e6 * 1.005])
    assert detector.queries([99e6, INF], [99e6], LOW, HIGH) == [HIGH]
    assert detector.queries([79.2e6, 80.8e6], first, LOW, HIGH) == []


def test_first_tests_from_the_estimate():
    assert detector.first_tests(110e6, LOW, HIGH) == [HIGH]
    assert detector.first_tests(47e6, LOW, HIGH) == [LOW]
    assert detector.first_tests(80e6, LOW, HIGH) == pytest.approx([79.2e6, 80.8e6])
    assert detector.first_tests(101e6, LOW, HIGH) == pytest.approx([99.99e6, 102.01e6])


def test_plan_at_tt_folds_range_ends_into_pairs():
    firsts = [[HIGH], [79.2e6, 80.8e6], [60.6e6, 61.8e6], [LOW]]
    segments = detector.plan(detector.brackets([], 0.5), firsts, 0.5, LOW, HIGH)
    assert [segment.tests for segment in segments] == [(HIGH, 79.2e6, 60.6e6, LOW), (HIGH, 80.8e6),
                                                       (HIGH, 61.8e6, 61.8e6)]
    assert all(segment.duty == 0.5 for segment in segments)


def test_plan_gives_range_ends_their_own_climb_where_needed():
    firsts = [[75.6e6, 77.1e6], [57.8e6, 59.0e6], [LOW], [LOW]]
    segments = detector.plan(detector.brackets([], 0.6), firsts, 0.6, LOW, HIGH)
    assert [segment.tests for segment in segments] == [(75.6e6, 57.8e6, LOW, LOW), (77.1e6,), (59.0e6, 59.0e6)]
    known = detector.brackets([(0.6, 0, 75.6e6, True), (0.6, 1, 57.8e6, False)], 0.6)
    known[0] = [75.6e6, 76.3e6]
    segments = detector.plan(known, firsts, 0.6, LOW, HIGH)
    assert [segment.tests for segment in segments] == [(57.8e6 / 1.02,) * 2 + (LOW, LOW)]


def test_with_tails_one_to_a_segment_then_alone():
    segments = [detector.Segment(0.5, (HIGH, 80e6)), detector.Segment(0.5, (HIGH, 81e6))]
    tailed = detector.with_tails(segments, 0.5, [(HIGH, "high"), (LOW, "low"), (LOW, "")])
    assert tailed[0] == detector.Segment(0.5, (HIGH, 80e6), (HIGH,), "high")
    assert tailed[1] == detector.Segment(0.5, (HIGH, 81e6), (LOW,), "low")
    assert tailed[2] == detector.Segment(0.5, (), (LOW, LOW), "")
    assert len(tailed) == 3


def test_estimates_take_the_slower_timer():
    samples = [(0.5, {(1, "a"): [12e-9], (1, "b"): [12.5e-9, 12.5e-9]}), (0.4, {(1, "a"): [20e-9]}),
               (0.5, {(2, "a"): [16e-9]})]
    guess = detector.estimates(samples, 0.5)
    assert guess[1] == pytest.approx(detector.CROSSING_SHARE / 12.5e-9)
    plan = detector.TT_THRESHOLDS_HZ
    assert guess[0] == pytest.approx(guess[1] * plan[0] / plan[1])
    assert guess[3] == pytest.approx(guess[1] * plan[3] / plan[1])
    assert guess[2] == pytest.approx(guess[1] * plan[2] / plan[1])
    assert detector.estimates(samples, 0.6) == [None] * 4


def test_in_range_and_text():
    known = [[100e6, INF], [79.2e6, 80.8e6], [60e6, 61e6], [0.0, 50e6]]
    assert detector.in_range(known, LOW, HIGH) == [None, pytest.approx(np.sqrt(79.2e6 * 80.8e6)),
                                                   pytest.approx(np.sqrt(60e6 * 61e6)), None]
    assert [detector.threshold_text(bracket, LOW, HIGH) for bracket in known] == [">100", "79.20-80.80",
                                                                                   "60.00-61.00", "<50"]


def test_duty_bound_from_bracket_ends():
    known = {0.4: [[100e6, INF], [79e6, 80e6], [60e6, 61e6], [0.0, 50e6]],
             0.5: [[100e6, INF], [79.5e6, 80.5e6], [60e6, 61e6], [0.0, 50e6]]}
    assert detector.duty_bound(known, 1.307, LOW, HIGH) == pytest.approx(np.log(80.5 / 79) / np.log(1.307))
    known[0.4][1] = [50e6, 51e6]
    assert detector.duty_bound(known, 1.307, LOW, HIGH) == pytest.approx(np.log(80.5 / 50) / np.log(1.307))
    assert detector.duty_bound({0.5: [[100e6, INF]] * 4}, 1.307, LOW, HIGH) == 0.0


def climbed(thresholds, segments):
    """Step results of a detector whose step j passes below thresholds[duty][j]."""
    results = []
    for segment in segments:
        count = 0
        while count < len(segment.tests) and segment.tests[count] < thresholds[segment.duty][count]:
            count += 1
        if segment.tests:
            results += detector.step_results(segment, (1 << count) - 1)
    return results


@pytest.mark.parametrize("corner, share", [("tt", 1.0), ("tt", 1.035), ("ss", 0.97), ("ff", 1.02)])
def test_rounds_bracket_every_threshold_of_a_model(corner, share):
    speed = detector.PROCESS_SPEED[corner]
    guess = [hz * speed * detector.CROSSING_SHARE for hz in detector.TT_THRESHOLDS_HZ]
    thresholds = {duty: [hz * share * (1 + (duty - 0.5) * 0.02) for hz in guess] for duty in detector.DUTIES}
    tails = {0.5: [(HIGH, "high"), (HIGH, "low"), (LOW, "high"), (LOW, "low")], 0.4: [(LOW, "")],
             0.6: [(LOW, "")]}
    results = []
    for _ in range(detector.ROUNDS):
        segments = detector.next_round(results, [], tails, guess, LOW, HIGH)
        if not segments:
            break
        results += climbed(thresholds, segments)
    assert not tails
    for duty in detector.DUTIES:
        for (pass_hz, fail_hz), hz in zip(detector.brackets(results, duty), thresholds[duty]):
            assert detector.settled([pass_hz, fail_hz], LOW, HIGH)
            assert pass_hz < hz <= fail_hz


def test_next_round_plans_every_duty_at_once():
    tails = {0.5: [], 0.4: [], 0.6: []}
    guess = [hz * detector.CROSSING_SHARE for hz in detector.TT_THRESHOLDS_HZ]
    first = detector.next_round([], [], tails, guess, LOW, HIGH)
    tests = {duty: [segment.tests for segment in first if segment.duty == duty] for duty in detector.DUTIES}
    assert tests[0.4] == tests[0.5] == tests[0.6]
    assert tests[0.5] == [(HIGH, pytest.approx(79.2e6, rel=1e-3), pytest.approx(60.62e6, rel=1e-3), LOW),
                          (HIGH, pytest.approx(80.8e6, rel=1e-3)),
                          (HIGH, pytest.approx(61.85e6, rel=1e-3), pytest.approx(61.85e6, rel=1e-3))]


def test_next_round_follows_a_duty_that_moved():
    guess = [hz * detector.CROSSING_SHARE for hz in detector.TT_THRESHOLDS_HZ]
    usual = [110e6, 80e6, 61.2e6, 47e6]
    thresholds = {0.5: usual, 0.6: usual, 0.4: [110e6, 81.5e6, 61.2e6, 47e6]}
    tails = {0.5: [], 0.4: [], 0.6: []}
    results = climbed(thresholds, detector.next_round([], [], tails, guess, LOW, HIGH))
    second = detector.next_round(results, [], tails, guess, LOW, HIGH)
    assert {segment.duty for segment in second} == {0.4}
    assert any(segment.tests[1:] == (pytest.approx(80.8e6 * 1.02, rel=1e-3),) for segment in second)
    for duty in (0.5, 0.6):
        assert all(detector.settled(bracket, LOW, HIGH) for bracket in detector.brackets(results, duty))


def test_bracket_ends_for_the_other_duties():
    assert detector.bracket_ends([100e6, INF], LOW, HIGH) == [HIGH]
    assert detector.bracket_ends([0.0, 50e6], LOW, HIGH) == [LOW]
    assert detector.bracket_ends([79.2e6, 80.8e6], LOW, HIGH) == [79.2e6, 80.8e6]


def test_next_round_puts_spare_stops_on_other_duties():
    guess = [hz * detector.CROSSING_SHARE for hz in detector.TT_THRESHOLDS_HZ]
    stops = [(HIGH, "high"), (HIGH, "low"), (LOW, "high"), (LOW, "low")]
    tails = {0.5: list(stops), 0.4: [(LOW, "")], 0.6: [(LOW, "")]}
    segments = detector.next_round([], [], tails, guess, LOW, HIGH)
    assert not tails
    placed = [(segment.duty, segment.tail[0], segment.stop) for segment in segments if segment.stop]
    assert placed == [(0.5, HIGH, "high"), (0.5, HIGH, "low"), (0.5, LOW, "high"), (0.4, LOW, "low")]
    assert all(segment.tests for segment in segments)

    # with no spare climb anywhere the stop stands alone at its own duty
    known = [[HIGH, INF], [79.2e6, 80.8e6], [60.62e6, 61.85e6], [0.0, LOW]]
    results = [(duty, step, hz, passed) for duty in (0.4, 0.6) for step, bracket in enumerate(known)
               for hz, passed in ((bracket[0], True), (bracket[1], False)) if 0 < hz < INF]
    results += [(0.5, 0, HIGH, True), (0.5, 1, 79.2e6, True), (0.5, 2, 60.62e6, True), (0.5, 3, LOW, False)]
    tails = {0.5: list(stops)}
    segments = detector.next_round(results, [], tails, guess, LOW, HIGH)
    assert {segment.duty for segment in segments} == {0.5}
    assert segments[-1] == detector.Segment(0.5, (), (LOW, LOW), "low")


# ----------------------------------------------------------------------
# Ring at vmid
# ----------------------------------------------------------------------

class FakeRing:
    """Stands in for sim.Stepped: a rail-to-rail square wave at the frequency of the band that
    the VBAND sources select, continuous in phase across band changes. After a change it runs
    at lag[1] of that frequency for lag[0] of the new band's cycles."""

    hz = {}
    lag = (0.0, 1.0)

    def __init__(self, deck, folder, name, vectors, analysis, save=None):
        self.bits = [float(level) > 0.5 for level in re.findall(r"(?m)^\.param bit\d=(\S+)", deck)]
        assert len(self.bits) == 4
        self.now, self.phase, self.changed = 0.0, 0.0, -1.0
        self.bands = []

    def band(self):
        return sum(self.bits)

    def alter(self, device, value):
        self.bits[int(device[-1])] = value > VDD / 2
        self.changed = self.now

    def advance(self, until):
        self.bands.append(self.band())
        hz = self.hz[self.band()]
        t = np.arange(self.now, until + 20e-12, 5e-12)[1:]
        slow = (self.changed >= 0) & (t - self.changed < self.lag[0] / hz)
        phase = self.phase + np.cumsum(np.diff(t, prepend=self.now) * hz * np.where(slow, self.lag[1], 1.0))
        self.now, self.phase = float(t[-1]), float(phase[-1])
        return {"time": t, "v(ph0_0)": np.where(phase % 1 < 0.5, VDD, 0.0)}

    def close(self):
        return 0.0


@pytest.fixture
def fake_ring(monkeypatch):
    from pentaband import sim
    monkeypatch.setattr(sim, "Stepped", FakeRing)
    return sim.Corner("tt", "tt", VDD, 27, "", None, None)


def test_ring_at_vmid_reads_each_band_in_turn(fake_ring):
    from pentaband import ring
    vmid = detector.VMID_SHARE * VDD
    FakeRing.hz = {band: 1.1 * ring.expected(fake_ring, band, vmid) for band in range(5)}
    found = detector.ring_at_vmid(fake_ring, "unused")
    assert found == pytest.approx([FakeRing.hz[band] for band in range(5)], rel=2e-3)


def test_ring_at_vmid_runs_a_band_out_of_its_window_again(fake_ring, monkeypatch):
    from pentaband import ring
    vmid = detector.VMID_SHARE * VDD
    FakeRing.hz = {band: 1.1 * ring.expected(fake_ring, band, vmid) for band in range(5)}
    FakeRing.hz[2] = 0.5 * ring.expected(fake_ring, 2, vmid)
    again = []
    monkeypatch.setattr(ring, "frequencies", lambda where, folder, points: again.append(points) or [123e6])
    found = detector.ring_at_vmid(fake_ring, "unused")
    assert again == [[(2, vmid)]]
    assert found[2] == 123e6
    assert found[3] == pytest.approx(FakeRing.hz[3], rel=2e-3)


def test_ring_at_vmid_skips_the_edge_after_a_band_change(fake_ring, monkeypatch):
    from pentaband import ring
    vmid = detector.VMID_SHARE * VDD
    FakeRing.hz = {band: 1.1 * ring.expected(fake_ring, band, vmid) for band in range(5)}
    monkeypatch.setattr(FakeRing, "lag", (0.9, 0.8))
    found = detector.ring_at_vmid(fake_ring, "unused")
    assert found == pytest.approx([FakeRing.hz[band] for band in range(5)], rel=2e-3)

    # without the settling edge the slow cycle after a change is measured
    monkeypatch.setattr(detector, "RING_CHANGE_CYCLES", 0)
    found = detector.ring_at_vmid(fake_ring, "unused")
    assert max(abs(found[band] / FakeRing.hz[band] - 1) for band in range(4)) > 0.01
