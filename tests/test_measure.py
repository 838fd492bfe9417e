# ----------------------------------------------------------------------
# test_measure.py   Known answers for the waveform measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from pentaband import measure
from pentaband.measure import MeasureError


def square(frequency, high_share, cycles=20, points=400, delay=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    v = np.where(((t - delay) * frequency) % 1.0 < high_share, 1.8, 0.0)
    return t, v


def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])
    assert len(measure.crossings(t, v, 0.25, "both")) == 3


def test_frequency_known():
    t, v = square(800e6, 0.5)
    assert measure.frequency(t, v, 0.9) == pytest.approx(800e6, rel=1e-3)
    assert measure.frequency(t, v, 0.9, last=5) == pytest.approx(800e6, rel=1e-3)


def test_duty_both_ways():
    t, v = square(100e6, 0.3)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=0.005)


def test_runts_counted():
    t, v = square(100e6, 0.5, cycles=10)
    assert measure.runts(t, v, 0.9, 10e-9) == 0
    short = v.copy()
    short[(t > 56e-9) & (t < 57.5e-9)] = 1.8
    assert measure.runts(t, short, 0.9, 10e-9) == 3


def test_phase_error_sign():
    reference = np.arange(10) * 10e-9
    assert np.allclose(measure.phase_errors(reference, reference + 1e-9), 1e-9)
    assert np.allclose(measure.phase_errors(reference, reference - 2e-9), -2e-9)


def test_tone_amplitude():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.9 + 3e-3 * np.sin(2 * np.pi * 100e6 * t) + 1e-3 * np.sin(2 * np.pi * 300e6 * t)
    assert measure.tone(t, v, 100e6) == pytest.approx(3e-3, rel=1e-3)
    assert measure.tone(t, v, 300e6) == pytest.approx(1e-3, rel=1e-3)


def test_spur_known():
    assert measure.spur_dbc(1e-3, 300e6, 100e6) == pytest.approx(20 * np.log10(1.5e-3), abs=1e-6)
    assert measure.spur_dbc(2e-3, 300e6, 100e6) - measure.spur_dbc(1e-3, 300e6, 100e6) == pytest.approx(6.02, abs=0.01)


def test_overlap_picks_least_both_orders():
    assert measure.overlap_pct([(300, 440), (400, 600), (500, 800)]) == pytest.approx(10.0)
    assert measure.overlap_pct([(300, 420), (400, 600), (500, 800)]) == pytest.approx(5.0)
    assert measure.overlap_pct([(300, 440), (400, 525), (500, 800)]) == pytest.approx(5.0)
    assert measure.overlap_pct([(300, 380), (400, 600)]) == pytest.approx(-5.0)


@pytest.mark.parametrize("call", [
    lambda: measure.frequency([0, 1], [0, 1], 0.5),
    lambda: measure.crossings([0, 1, 2], [0, 1], 0.5),
    lambda: measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5),
    lambda: measure.crossings([0, 2, 1], [0, 1, 0], 0.5),
    lambda: measure.duty([0, 1, 2], [0, 0, 0], 0.5),
    lambda: measure.phase_errors([], [1.0]),
    lambda: measure.spur_dbc(1e-3, -1, 100e6),
    lambda: measure.overlap_pct([(400, 300), (500, 800)]),
    lambda: measure.tone([0, 1e-9], [0, 1], 100e6),
])
def test_bad_input_fails(call):
    with pytest.raises(MeasureError):
        call()


def test_rise_delays_known_rc():
    t = np.linspace(0, 40e-9, 40001)
    starts = np.array([0.0, 10e-9, 20e-9, 30e-9])
    since = t - starts[np.searchsorted(starts, t, side="right") - 1]
    tau = [8e-9, 8e-9, 20e-9]
    ramp = np.concatenate([1.8 * (1 - np.exp(-since[(t >= a) & (t < b)] / tau[i]))
                           for i, (a, b) in enumerate(zip(starts[:-1], starts[1:]))] + [[0.0] * int(np.sum(t >= 30e-9))])
    delays = measure.rise_delays(t, ramp, 0.9, starts)
    assert delays[0] == pytest.approx(8e-9 * np.log(2), rel=1e-3)
    assert delays[1] == pytest.approx(8e-9 * np.log(2), rel=1e-3)
    assert np.isnan(delays[2])
    assert measure.rise_delays(t, ramp, np.full_like(t, 1.2), starts)[0] == pytest.approx(8e-9 * np.log(3), rel=1e-3)


def test_rise_delays_rejects_bad_starts_and_waveforms():
    t = np.linspace(0, 10e-9, 101)
    v = t / 10e-9
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v, 0.5, [1e-9])
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v, 0.5, [5e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v, 0.5, [1e-9, 20e-9])
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v[:-1], 0.5, [1e-9, 5e-9])
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v, v[:-1], [1e-9, 5e-9])


def test_rise_delays_pass_over_blank():
    t = np.linspace(0, 20e-9, 20001)
    v = np.where((t > 0.1e-9) & (t < 0.2e-9), 1.0, 0.0) + np.where(t > 6e-9, 1.0, 0.0)
    assert measure.rise_delays(t, v, 0.5, [0.0, 10e-9])[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert measure.rise_delays(t, v, 0.5, [0.0, 10e-9], blank=1e-9)[0] == pytest.approx(6e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        measure.rise_delays(t, v, 0.5, [0.0, 10e-9], blank=-1e-9)


def trapezoid(rise, fall, period=1e-9, cycles=5, vdd=1.8, step=1e-12):
    t = np.arange(0, cycles * period, step)
    phase = t % period
    high = period / 2 - rise
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < rise + high, 1.0,
                          np.where(phase < rise + high + fall, 1 - (phase - rise - high) / fall, 0.0)))
    return t, vdd * v


def test_transition_times_known_edges():
    # a 10-90% edge is 0.8 of a linear ramp's full time
    t, v = trapezoid(100e-12, 50e-12)
    rise, fall = measure.transition_times(t, v, 1.8)
    assert rise == pytest.approx(80e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.02)
    t, v = trapezoid(50e-12, 100e-12)
    rise, fall = measure.transition_times(t, v, 1.8, last=3)
    assert rise == pytest.approx(40e-12, rel=0.02)
    assert fall == pytest.approx(80e-12, rel=0.02)


def test_transition_times_fail_without_whole_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, np.full_like(t, 0.9), 1.8)
    t, v = trapezoid(100e-12, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t, 0.8 * v, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.transition_times(t[:5], v[:4], 1.8)


def test_transition_times_catch_a_runt():
    t, v = trapezoid(100e-12, 50e-12)
    runt = (t > 2.6e-9) & (t < 2.7e-9)
    v = np.where(runt, 0.9 * np.sin(np.pi * (t - 2.6e-9) / 0.1e-9), v)
    with pytest.raises(measure.MeasureError, match="turns back"):
        measure.transition_times(t, v, 1.8)
