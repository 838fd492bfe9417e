# ----------------------------------------------------------------------
# test_response.py   Known answers for the step response figures
# ----------------------------------------------------------------------

import numpy as np
import pytest

from pentaband import response
from pentaband.response import ResponseError

PERIOD = 10e-9


def ringing(start=5e-9, cycles=600, peak=-3e-9, decay=60.0, offset=0.0):
    """Edges from `start` and an error that swings to about `peak` and decays, plus `offset`."""
    edges = start + np.arange(cycles) * PERIOD
    k = np.arange(cycles)
    errors = 1e-9 * np.exp(-k / 3.0) + (peak / 0.37) * (k / decay) * np.exp(-k / decay)
    return edges, errors + offset


def test_figures_known_answer():
    edges = 5e-9 + np.arange(30) * PERIOD
    errors = np.r_[[1e-9, -3e-9, -2e-9, -1e-9, -0.5e-9, -0.1e-9, -0.05e-9, -0.01e-9], np.zeros(22)]
    peak, at, settled = response.figures(edges, errors, 5e-9)
    assert peak == pytest.approx(-3e-9)
    assert at == pytest.approx(PERIOD)
    assert settled == pytest.approx(6 * PERIOD)
    peak, at, settled = response.figures(edges, -errors, 5e-9)
    assert peak == pytest.approx(3e-9)
    assert settled == pytest.approx(6 * PERIOD)


def test_figures_settle_around_the_final_value():
    edges = 5e-9 + np.arange(30) * PERIOD
    errors = np.r_[[1e-9, -3e-9, -2e-9, -1e-9, -0.5e-9, -0.1e-9, -0.05e-9, -0.01e-9], np.zeros(22)]
    offset = 50e-12
    _, _, settled = response.figures(edges, errors + offset, 5e-9)
    assert settled == pytest.approx(6 * PERIOD)
    errors[6] = -0.07e-9
    _, _, settled = response.figures(edges, errors + offset, 5e-9)
    assert settled == pytest.approx(7 * PERIOD)


def test_figures_count_time_from_the_start():
    edges, errors = ringing(start=5e-9)
    later_edges, later_errors = ringing(start=65e-9)
    assert response.figures(edges, errors, 5e-9) == pytest.approx(response.figures(later_edges, later_errors, 65e-9))
    _, at, settled = response.figures(edges, errors, 5e-9)
    assert at == pytest.approx(60 * PERIOD, abs=PERIOD)
    assert settled > 4 * at


def test_figures_fail_on_unsettled_garbled_or_empty():
    edges, errors = ringing(cycles=100)
    with pytest.raises(ResponseError):
        response.figures(edges, errors, 5e-9)
    edges, errors = ringing()
    with pytest.raises(ResponseError):
        response.figures(edges, errors[:-1], 5e-9)
    broken = errors.copy()
    broken[7] = np.nan
    with pytest.raises(ResponseError):
        response.figures(edges, broken, 5e-9)
    with pytest.raises(ResponseError):
        response.figures(edges[::-1], errors, 5e-9)
    with pytest.raises(ResponseError):
        response.figures(edges, errors, 10e-9)
    with pytest.raises(ResponseError):
        response.figures(edges, np.zeros_like(errors), 5e-9)
    with pytest.raises(ResponseError):
        response.figures([], [], 0.0)
    with pytest.raises(ResponseError):
        response.figures(edges[:21], errors[:21], 5e-9)


def test_error_pct_takes_the_worst_figure_both_ways():
    ours = (-3000e-12, 0.30e-6, 2.00e-6)
    theirs = (-2700e-12, 0.33e-6, 2.10e-6)
    pct, name = response.error_pct(ours, theirs)
    assert pct == pytest.approx(10.0)
    assert name in ("peak error", "peak time")
    theirs = (-3000e-12, 0.30e-6, 2.50e-6)
    assert response.error_pct(ours, theirs) == (pytest.approx(25.0), "settling time")
    assert response.error_pct(theirs, ours)[0] == pytest.approx(20.0)
    assert response.error_pct(ours, ours)[0] == 0.0


def test_error_pct_catches_a_factor_of_two_and_a_sign():
    ours = (-3000e-12, 0.30e-6, 2.00e-6)
    assert response.error_pct(ours, (-3000e-12, 0.60e-6, 2.00e-6))[0] == pytest.approx(100.0)
    assert response.error_pct(ours, (3000e-12, 0.30e-6, 2.00e-6))[0] == pytest.approx(200.0)


def test_error_pct_fails_on_missing_or_garbled():
    ours = (-3000e-12, 0.30e-6, 2.00e-6)
    with pytest.raises(ResponseError):
        response.error_pct(ours, ours[:2])
    with pytest.raises(ResponseError):
        response.error_pct((0.0, 0.3e-6, 2e-6), ours)
    with pytest.raises(ResponseError):
        response.error_pct(ours, (np.nan, 0.3e-6, 2e-6))
