# ----------------------------------------------------------------------
# test_clkout.py   Known answers for the clkout bench figures
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clkout_post  # noqa: E402
from clkout_post import BenchError  # noqa: E402
from pentaband.measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
STOP = 135e-9
STEP = 5e-12


def record(high_share=0.5, extra=None):
    """A ring phase at 800 MHz and a CLK gated by whole periods outside the sequence's windows."""
    t = np.arange(0, STOP, STEP)
    phase = (t / PERIOD) % 1.0
    ph0 = np.where(phase < 0.5, VDD, 0.0)
    cycle_start = 0.3e-9 + np.floor((t - 0.3e-9) / PERIOD) * PERIOD
    running = np.ones_like(t, dtype=bool)
    for start, end in clkout_post.GATED + clkout_post.REFLOST:
        running &= ~((cycle_start > start - PERIOD) & (cycle_start < end))
    clk = np.where(running & (((t - 0.3e-9) / PERIOD) % 1.0 < high_share), VDD, 0.0)
    if extra is not None:
        start, width = extra
        clk = np.where((t >= start) & (t < start + width), VDD, clk)
    return t, clk, ph0


def test_clean_gate_has_no_runt_and_half_duty():
    runts, duty, period = clkout_post.figures(*record(), VDD)
    assert runts == 0
    assert duty == pytest.approx(50, abs=0.5)
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_duty_known_and_not_inverted():
    _, low, _ = clkout_post.figures(*record(0.45), VDD)
    _, high, _ = clkout_post.figures(*record(0.55), VDD)
    assert low == pytest.approx(45, abs=0.5)
    assert high == pytest.approx(55, abs=0.5)


def test_short_pulse_after_enable_is_a_runt():
    # 0.3 ns sliver in the low half of a running cycle
    t, clk, ph0 = record(extra=(13.6e-9, 0.3e-9))
    runts, _, _ = clkout_post.figures(t, clk, ph0, VDD)
    assert runts >= 1


def test_pulse_of_forty_percent_is_not_a_runt():
    t = np.arange(0, 20e-9, STEP)
    clk = np.where((t > 5e-9) & (t < 5e-9 + 0.55e-9), VDD, 0.0)
    assert clkout_post.measure.runts(t, clk, VDD / 2, PERIOD) == 0
    clk = np.where((t > 5e-9) & (t < 5e-9 + 0.45e-9), VDD, 0.0)
    assert clkout_post.measure.runts(t, clk, VDD / 2, PERIOD) == 1


def test_clk_running_while_gated_fails():
    t, clk, ph0 = record()
    running = np.where(((t / PERIOD) % 1.0) < 0.5, VDD, 0.0)
    inside = (t > 100e-9) & (t < 110e-9)
    clk = np.where(inside, running, clk)
    with pytest.raises(BenchError):
        clkout_post.figures(t, clk, ph0, VDD)


def test_clk_stuck_high_while_gated_fails():
    t, clk, ph0 = record()
    clk = np.where((t > 98e-9) & (t < 118e-9), VDD, clk)
    with pytest.raises(BenchError):
        clkout_post.figures(t, clk, ph0, VDD)


def test_gate_that_never_opens_fails():
    t, _, ph0 = record()
    with pytest.raises(BenchError):
        clkout_post.figures(t, np.zeros_like(t), ph0, VDD)


def test_stopped_ring_fails():
    t, clk, _ = record()
    with pytest.raises(MeasureError):
        clkout_post.figures(t, clk, np.zeros_like(t), VDD)


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(Exception):
        clkout_post.main()


def test_garbled_data_fails(tmp_path, monkeypatch):
    (tmp_path / "clkout.dat").write_text("time v(clk)\n0 0\n1e-9 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(Exception):
        clkout_post.main()


def test_analysis_time_is_read_from_the_log():
    log = "No. of Data Rows : 5401\n\nTotal analysis time (seconds) = 61.25\n\nTotal elapsed time (seconds) = 61.9 \n"
    assert clkout_post.analysis_seconds(log) == pytest.approx(61.25)


def test_missing_or_repeated_analysis_time_fails():
    with pytest.raises(BenchError):
        clkout_post.analysis_seconds("Total elapsed time (seconds) = 61.9\n")
    twice = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5\n"
    with pytest.raises(BenchError):
        clkout_post.analysis_seconds(twice)
    with pytest.raises(BenchError):
        clkout_post.analysis_seconds("Total analysis time (seconds) = soon\n")
