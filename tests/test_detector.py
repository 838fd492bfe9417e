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
