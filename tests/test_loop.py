# ----------------------------------------------------------------------
# test_loop.py   Known answers for the loop bench figures
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from pentaband.measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 10e-12


def clocks(errors, cycles=40):
    """REFCLK and FB at 100 MHz, FB late by errors[k] on cycle k (the last value repeats)."""
    t = np.arange(0, cycles * PERIOD, STEP)
    lags = np.array([errors[min(k, len(errors) - 1)] for k in range(cycles)])
    reference = np.where((t % PERIOD) < PERIOD / 2, VDD, 0.0)
    cycle = np.floor(t / PERIOD).astype(int)
    shifted = t - lags[cycle]
    feedback = np.where((shifted % PERIOD) < PERIOD / 2, VDD, 0.0)
    feedback[shifted < 0] = 0.0
    return t, reference, feedback


def test_lock_point_interpolates_and_gives_gain():
    window = np.array([0.4, 0.6, 0.8, 1.0])
    frequencies = np.array([600e6, 700e6, 850e6, 1000e6])
    voltage, gain = loop.lock_point(window, frequencies)
    assert voltage == pytest.approx(0.7333, abs=1e-3)
    assert gain == pytest.approx(750e6)


def test_lock_point_rejects_out_of_band_and_falling():
    with pytest.raises(MeasureError):
        loop.lock_point(np.array([0.4, 1.0]), np.array([300e6, 500e6]))
    with pytest.raises(MeasureError):
        loop.lock_point(np.array([0.4, 0.7, 1.0]), np.array([900e6, 700e6, 1000e6]))


def test_lock_figures_sign_and_size():
    t, reference, feedback = clocks([1e-9] * 10 + [50e-12])
    phase, period = loop.lock_figures(t, reference, feedback, VDD)
    assert phase == pytest.approx(50e-12, abs=STEP)
    assert period < 2e-3
    edges, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert errors[2] == pytest.approx(1e-9, abs=STEP)
    t, reference, feedback = clocks([-80e-12])
    _, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert errors[-1] == pytest.approx(-80e-12, abs=STEP)


def test_lock_figures_catch_late_disturbance():
    errors = [0.0] * 30 + [300e-12] + [0.0] * 9
    t, reference, feedback = clocks(errors)
    phase, period = loop.lock_figures(t, reference, feedback, VDD)
    assert phase == pytest.approx(300e-12, abs=STEP)
    assert period == pytest.approx(0.03, abs=2e-3)


def test_settling_figures_peak_and_time():
    edges = np.arange(10) * PERIOD
    errors = np.array([1e-9, -3e-9, -2e-9, -1e-9, -0.5e-9, -0.1e-9, -0.05e-9, -0.01e-9, 0.0, 0.0])
    peak, at, settled = loop.settling_figures(edges, errors)
    assert peak == pytest.approx(-3e-9)
    assert at == pytest.approx(PERIOD)
    assert settled == pytest.approx(6 * PERIOD)
    peak, at, settled = loop.settling_figures(edges, -errors)
    assert peak == pytest.approx(3e-9)
    assert settled == pytest.approx(6 * PERIOD)
    _, _, settled = loop.settling_figures(edges[:5], errors[:5])
    assert settled is None


def test_start_error_and_alignment():
    t, reference, feedback = clocks([300e-12])
    edges, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert loop.start_error(edges, errors, 1e-9) == pytest.approx(300e-12, abs=STEP)
    t, reference, feedback = clocks([-200e-12])
    edges, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert loop.start_error(edges, errors, 5e-9) == pytest.approx(-200e-12, abs=STEP)
    delay, enable = loop.aligned(33.0e-9, 0.4e-9, 1e-9)
    assert delay == pytest.approx(1.6e-9)
    assert enable == pytest.approx(28.0e-9)


def test_correction_sign_and_weight():
    t = np.linspace(0, 100e-9, 101)
    flat = np.full_like(t, 0.8)
    assert loop.correction(t, 0.8 + 1e5 * t, flat, 10e-9, 90e-9, ratio=15) == pytest.approx(0.5e-3)
    assert loop.correction(t, flat, 0.8 - 1e5 * t, 10e-9, 90e-9, ratio=15) == pytest.approx(-7.5e-3)
    ripple = 0.8 + 0.1 * (np.arange(len(t)) % 2)
    assert loop.correction(t, ripple, flat, 10e-9, 90e-9, ratio=15) == pytest.approx(0.0)


def test_missing_edges_fail():
    t = np.arange(0, 100e-9, STEP)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        loop.lock_figures(t, flat, flat, VDD)
    with pytest.raises(MeasureError):
        loop.phase_track(t, flat, flat, VDD)
    with pytest.raises(MeasureError):
        loop.start_error(np.array([1e-9, 2e-9]), np.array([0.0, 0.0]), 5e-9)
