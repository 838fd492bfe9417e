# ----------------------------------------------------------------------
# test_model.py   Known answers for the linear loop and the model bench
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector  # noqa: E402
import model as bench  # noqa: E402
from pentaband import blocks, sim  # noqa: E402
from pentaband import model as linear  # noqa: E402
from pentaband.measure import MeasureError  # noqa: E402

FIRST_CUT = linear.Filter(27e3, 24.2e-12, 1.6e-12)
HALF_PERIOD = 5e-9


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------

def test_filter_zero_and_pole():
    assert FIRST_CUT.zero_hz() == pytest.approx(243.6e3, rel=1e-3)
    assert FIRST_CUT.pole_hz() == pytest.approx(3.93e6, rel=1e-2)


def test_filter_fit_recovers_its_values():
    frequency = np.geomspace(1e4, 1e8, 25)
    impedance = FIRST_CUT.impedance(2j * np.pi * frequency)
    fitted = linear.fit_filter(frequency, impedance)
    assert fitted.r == pytest.approx(27e3, rel=1e-6)
    assert fitted.c1 == pytest.approx(24.2e-12, rel=1e-6)
    assert fitted.c2 == pytest.approx(1.6e-12, rel=1e-6)


def test_filter_fit_tells_c1_from_c2():
    swapped = linear.Filter(27e3, 1.6e-12, 24.2e-12)
    frequency = np.geomspace(1e4, 1e8, 25)
    fitted = linear.fit_filter(frequency, swapped.impedance(2j * np.pi * frequency))
    assert fitted.c1 == pytest.approx(1.6e-12, rel=1e-6)


def test_filter_fit_rejects_garbled_input():
    with pytest.raises(linear.ModelError):
        linear.fit_filter([1e4, 1e5], [1 + 1j, 2 + 2j])
    with pytest.raises(linear.ModelError):
        linear.fit_filter([1e4, 1e5, 1e6], [1j, np.nan, 1j])
    with pytest.raises(linear.ModelError):
        linear.fit_filter(np.geomspace(1e4, 1e8, 9), -FIRST_CUT.impedance(2j * np.pi * np.geomspace(1e4, 1e8, 9)))


# ----------------------------------------------------------------------
# Loop, the first loop's review figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kv, current, bandwidth, margin", [
    (467e6, 6e-6, 2.26, 58),
    (277e6, 4e-6, 0.91, 58),
    (482e6, 8e-6, 3.06, 55),
])
def test_loop_matches_the_review(kv, current, bandwidth, margin):
    loop = linear.Loop(current, kv, FIRST_CUT, HALF_PERIOD)
    assert loop.bandwidth_hz() / 1e6 == pytest.approx(bandwidth, abs=0.01)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.6)


def test_crossover_has_unity_gain_and_scales_with_current():
    loop = linear.Loop(6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    assert abs(loop.open_loop(loop.crossover_hz())) == pytest.approx(1, rel=1e-6)
    doubled = linear.Loop(12e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    assert 1.5 < doubled.crossover_hz() / loop.crossover_hz() < 2.1


def test_delay_costs_margin_by_omega_t():
    plain = linear.Loop(6e-6, 467e6, FIRST_CUT, 0.0)
    late = linear.Loop(6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    cost = 360 * plain.crossover_hz() * HALF_PERIOD
    assert plain.phase_margin_deg() - late.phase_margin_deg() == pytest.approx(cost, rel=0.02)


def test_bandwidth_is_above_crossover():
    loop = linear.Loop(6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    assert 1.4 < loop.bandwidth_hz() / loop.crossover_hz() < 2.0
    assert abs(loop.closed_loop(loop.bandwidth_hz())) == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_loop_rejects_bad_values():
    with pytest.raises(linear.ModelError):
        linear.Loop(-6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    with pytest.raises(linear.ModelError):
        linear.Filter(0, 1e-12, 1e-12)


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

def test_step_response_settles_and_undershoots():
    loop = linear.Loop(6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    edges, errors = linear.step_response(loop, 100e6, 0.05, 1e-9, 6e-6)
    assert errors[0] == pytest.approx(1e-9)
    peak, when, settled = linear.settling(edges, errors)

    # 50 mV fast at 467 MHz/V takes FB early, so the peak is negative and comes well inside a microsecond
    assert peak < -1e-9
    assert 0.05e-6 < when < 1e-6
    assert when < settled < 5e-6


def test_step_response_follows_sign_of_offset():
    loop = linear.Loop(6e-6, 467e6, FIRST_CUT, HALF_PERIOD)
    _, fast = linear.step_response(loop, 100e6, 0.05, 0.0, 3e-6)
    _, slow = linear.step_response(loop, 100e6, -0.05, 0.0, 3e-6)
    assert np.min(fast) < 0 < np.max(slow)
    assert np.allclose(fast, -slow, atol=1e-15)


def test_settling_needs_a_settled_end():
    with pytest.raises(linear.ModelError):
        linear.settling([0, 1, 2, 3], [1.0, 0.5, 0.3, 0.2])


def test_agreement_is_worst_relative_difference_in_both_orders():
    assert linear.agreement_pct((1.0, 2.0, 4.0), (1.1, 2.0, 4.0)) == pytest.approx(10)
    assert linear.agreement_pct((1.0, 2.0, 4.0), (1.0, 2.0, 3.0)) == pytest.approx(25)
    assert linear.agreement_pct((1.0, 2.0, 3.0), (1.0, 2.0, 4.0)) == pytest.approx(100 / 3)


# ----------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------

def test_lock_spans_split_at_midpoints():
    spans = blocks.lock_spans([330e6, 430e6, 565e6, 740e6, 965e6])
    assert set(spans) == {1, 2, 3}
    assert spans[1] == pytest.approx((400e6, 497.5e6))
    assert spans[2] == pytest.approx((497.5e6, 652.5e6))
    assert spans[3] == pytest.approx((652.5e6, 800e6))


def test_lock_spans_give_end_bands_the_rest():
    spans = blocks.lock_spans([450e6, 600e6, 790e6, 1030e6, 1350e6])
    assert spans[0] == pytest.approx((400e6, 525e6))
    spans = blocks.lock_spans([240e6, 310e6, 410e6, 530e6, 690e6])
    assert spans[4] == pytest.approx((610e6, 800e6))


def test_lock_spans_reject_garbled_centres():
    with pytest.raises(MeasureError):
        blocks.lock_spans([330e6, 430e6, 565e6, 740e6])
    with pytest.raises(MeasureError):
        blocks.lock_spans([330e6, 565e6, 430e6, 740e6, 965e6])


def test_tuning_gives_local_slope_of_a_parabola():
    levels = np.array([0.4, 0.7, 1.0, 1.3])
    curve = blocks.Tuning(levels, 500e6 + 400e6 * (levels - 0.4) - 100e6 * (levels - 0.4) ** 2)
    assert curve.gain(0.4) == pytest.approx(400e6, rel=1e-6)
    assert curve.gain(1.0) == pytest.approx(280e6, rel=1e-6)
    assert curve.voltage(curve.frequency(0.85)) == pytest.approx(0.85, abs=1e-6)


def test_tuning_rejects_falling_curve_and_far_target():
    with pytest.raises(MeasureError):
        blocks.Tuning([0.4, 0.7, 1.0], [600e6, 500e6, 700e6])
    curve = blocks.Tuning([0.4, 0.7, 1.0], [500e6, 600e6, 700e6])
    with pytest.raises(MeasureError):
        curve.voltage(800e6)


def test_error_track_signs_late_feedback_positive():
    t = np.arange(0, 100e-9, 10e-12)
    reference = np.where((t % 10e-9) < 5e-9, 1.8, 0.0)
    feedback = np.where(((t - 0.3e-9) % 10e-9) < 5e-9, 1.8, 0.0)
    feedback[t < 0.3e-9] = 0.0
    edges, errors = bench.error_track(t, reference, feedback, 1.8, 5e-9, 10e-9)
    assert len(edges) == 9
    assert np.allclose(errors, 0.3e-9, atol=15e-12)
    _, early = bench.error_track(t, feedback, reference, 1.8, 5e-9, 10e-9)
    assert np.allclose(early, -0.3e-9, atol=15e-12)


def pfd_waves(reference_at, feedback_at, delay=0.45e-9, reset=0.3e-9, period=10e-9):
    """A divider whose FB rises 0.6 ns after a clock edge, and a PFD whose switches rise `delay` after
    their inputs and both clear `reset` after the later one rises."""
    t = np.arange(0, 40e-9, 5e-12)
    square = lambda start, length: np.where((t >= start) & (((t - start) % length) < length / 2), 1.8, 0.0)
    pulse = lambda start, width: np.where((t >= start) & (((t - start) % period) < width), 1.8, 0.0)
    up, down = reference_at + delay, feedback_at + delay
    clear = max(up, down) + reset
    return {"time": t, "v(clk)": square(feedback_at - 0.6e-9 - 7 * 1.25e-9, 1.25e-9),
            "v(fb)": square(feedback_at, period), "v(ref)": square(reference_at, period),
            "v(up)": pulse(up, clear - up), "v(dn)": pulse(down, clear - down)}


def test_delays_from_edges_with_fb_leading():
    divider, pfd, overlap = blocks.delays_from(pfd_waves(3.75e-9, 2.5e-9), 1.8)
    assert divider == pytest.approx(0.6e-9, abs=10e-12)
    assert pfd == pytest.approx(0.45e-9, abs=10e-12)
    assert overlap == pytest.approx(0.3e-9, abs=10e-12)
    assert blocks.delays_from(pfd_waves(3.75e-9, 2.5e-9, reset=0.6e-9), 1.8)[2] == pytest.approx(0.6e-9, abs=10e-12)


def test_overlap_is_the_later_switch_in_both_orders():
    assert blocks.delays_from(pfd_waves(2.5e-9, 3.75e-9, reset=0.25e-9), 1.8)[2] == pytest.approx(0.25e-9, abs=10e-12)
    assert blocks.delays_from(pfd_waves(3.75e-9, 2.5e-9, reset=0.25e-9), 1.8)[2] == pytest.approx(0.25e-9, abs=10e-12)


def test_overlap_needs_both_switches_on_together():
    data = pfd_waves(3.75e-9, 2.5e-9)
    t = data["time"]
    data["v(up)"] = np.where((t % 10e-9) > 8e-9, 1.8, 0.0)
    with pytest.raises(MeasureError):
        blocks.delays_from(data, 1.8)


def test_delays_from_rejects_missing_edges():
    t = np.arange(0, 40e-9, 5e-12)
    flat = np.zeros_like(t)
    with pytest.raises(MeasureError):
        blocks.delays_from({"time": t, "v(clk)": flat, "v(fb)": flat, "v(ref)": flat, "v(up)": flat,
                           "v(dn)": flat}, 1.8)


def test_staircase_holds_each_level():
    text, stop = blocks.staircase([0.4, 0.8], [10e-9, 5e-9])
    assert stop == pytest.approx(15.2e-9)
    assert text.startswith("PWL(0 0.4 1e-08 0.4 1.01e-08 0.8")


def test_step_values_hold_each_level():
    values, stop = blocks.step_values([0.4, 0.8], [10e-9, 5e-9])
    assert stop == pytest.approx(15.2e-9)
    assert values == {"level0": "0.4", "end0": "1e-08", "level1": "0.8", "start1": "1.01e-08", "end1": "1.51e-08"}
    assert blocks.staircase([0.4, 0.8], [10e-9, 5e-9])[0] == "PWL(0 0.4 1e-08 0.4 1.01e-08 0.8 1.51e-08 0.8)"


def test_bench_deck_writes_values_as_their_own_text(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    (tmp_path / "case.cir").write_text('* case\n.include "header.spice"\n.include "cells.spice"\n.param high = {vdd}\n'
                                       ".param low = 0.2\nVA a 0 {high}\nVB b 0 PWL(0 {low} 1n {vdd})\n"
                                       "VC c 0 {low + 1}\n.tran 1n 2n\n.end\n")
    text = blocks.bench_deck("case", corner(), low="0.123456789")
    assert "\nVA a 0 1.71\n" in text and "\nVB b 0 PWL(0 0.123456789 1n 1.71)\n" in text
    assert "\nVC c 0 {low + 1}\n" in text and ".param high = {vdd}\n" in text
    (tmp_path / "case.cir").write_text('* case\n.include "header.spice"\n.include "cells.spice"\nVA a 0 {top}\n')
    with pytest.raises(sim.SimError, match="top"):
        blocks.bench_deck("case", corner())


def test_replaced_takes_one_line_and_its_continuations():
    deck = "VA a 0 1\nXB a b\n+ c cell\nVC c 0 2\n"
    assert blocks.replaced(deck, "XB", "XB a b d cell") == "VA a 0 1\nXB a b d cell\nVC c 0 2\n"
    assert blocks.replaced(deck, "va", "VA a 0 3").startswith("VA a 0 3\nXB")
    with pytest.raises(sim.SimError):
        blocks.replaced(deck, "XD", "XD a cell")
    with pytest.raises(sim.SimError):
        blocks.replaced(deck + "XB b c cell\n", "XB", "XB a cell")


def test_band_lines_pass_through_vmid_and_lock_point():
    levels = np.array([0.4, 0.7, 1.0, 1.3])
    curves = {band: blocks.Tuning(levels, (300e6 + 150e6 * band) * (1 + 0.5 * (levels - 0.4)))
              for band in range(5)}
    lines, lock = bench.band_lines(curves, 0.85, 3, 800e6)
    centre, slope = lines[3]
    assert centre == pytest.approx(curves[3].frequency(0.85), rel=1e-9)
    assert centre + slope * (lock - 0.85) == pytest.approx(800e6, rel=1e-9)
    assert lines[1] == pytest.approx((curves[1].frequency(0.85), curves[1].gain(0.85)))


def test_band_lines_scale_moves_the_lock_point_up():
    levels = np.array([0.4, 0.7, 1.0, 1.3])
    curves = {band: blocks.Tuning(levels, (300e6 + 150e6 * band) * (1 + 0.5 * (levels - 0.4)))
              for band in range(5)}
    _, plain = bench.band_lines(curves, 0.85, 3, 800e6)
    _, moved = bench.band_lines(curves, 0.85, 3, 800e6, scale=0.9)
    assert moved > plain + 0.1


def test_band_at_reads_thermometer_and_rejects_a_gap():
    t = np.array([0.0, 1.0, 2.0])
    data = {"time": t, "v(band0)": np.array([0, 1.8, 1.8]), "v(band1)": np.array([0, 1.8, 1.8]),
            "v(band2)": np.array([0, 0, 1.8]), "v(band3)": np.zeros(3)}
    assert bench.band_at(data, 1.8, 1.0) == 2
    assert bench.band_at(data, 1.8, 2.0) == 3
    assert bench.band_at(data, 1.8, 0.0) == 0
    data["v(band1)"] = np.array([0, 0, 0])
    with pytest.raises(MeasureError):
        bench.band_at(data, 1.8, 2.0)


# ----------------------------------------------------------------------
# Detector's code and REFLOST
# ----------------------------------------------------------------------

def detector_waves(reference_hz, code, lost, vdd=1.8, early=None):
    """The sequence deck's span at one reference, with REFCLK from its own points, VC bits set from
    100 ns and REFLOST rising `lost` after the last REFCLK edge (and at `early` if given)."""
    segment = detector.Segment(0.5, (), (reference_hz,) * bench.DETECTOR_CYCLES, "low")
    points, _, spans = detector.schedule([segment], vdd)
    t = np.arange(0, spans[0].resume + 2e-9, 20e-12)
    data = {"time": t, f"v(pin_{detector.NAME})": np.interp(t, *zip(*points))}
    for bit in range(4):
        data[f"v(vc{bit}_{detector.NAME})"] = np.where((t > 100e-9) & bool((code >> bit) & 1), vdd, 0.0)
    last = spans[0].end - 0.5 / reference_hz
    data[f"v(lost_{detector.NAME})"] = np.where(t > last + lost, vdd, 0.0)
    if early is not None:
        data[f"v(lost_{detector.NAME})"] = np.where((t > early) & (t < early + 5e-9), vdd, data[f"v(lost_{detector.NAME})"])
    for node in ("refg", "refb", "timera", "timerb", "vref", "hyst"):
        data[f"v(xdut{detector.NAME}.{node})"] = np.zeros_like(t)
    return data, spans[0]


@pytest.mark.parametrize("reference_hz, code, lost", [(50e6, 0b0111, 22e-9), (100e6, 0b0001, 14e-9)])
def test_detector_reads_code_and_reflost_delay(reference_hz, code, lost):
    data, span = detector_waves(reference_hz, code, lost)
    found, delay = bench.detector_from(data, span, 1.8)
    assert found == code
    assert delay == pytest.approx(lost, abs=0.1e-9)


def test_detector_rejects_a_gap_in_vc_a_missing_or_early_reflost():
    with pytest.raises(MeasureError):
        bench.detector_from(*detector_waves(50e6, 0b0101, 22e-9), 1.8)
    with pytest.raises(MeasureError):
        bench.detector_from(*detector_waves(50e6, 0b0111, 1e-6), 1.8)
    with pytest.raises(MeasureError):
        bench.detector_from(*detector_waves(50e6, 0b0111, 22e-9, early=150e-9), 1.8)
    data, span = detector_waves(50e6, 0b0111, 22e-9)
    del data[f"v(vc3_{detector.NAME})"]
    with pytest.raises(KeyError):
        bench.detector_from(data, span, 1.8)


def test_lock_window_starts_where_a_pulse_ends_at_zero_error():
    assert bench.lock_window({"tclock": 0.62e-9, "treset": 0.4e-9}) == pytest.approx(2.02e-9)
    assert bench.lock_window({"tclock": 0.4e-9, "treset": 0.2e-9}) == pytest.approx(1.6e-9)


def test_vc_nets_hold_the_code_msb_first():
    deck = bench.vc_nets(sim.deck("model_logic", corner()), 0b0110)
    assert "\n+ lo hi hi lo]\n" in deck and "\n+ lo lo lo hi]\n" not in deck
    with pytest.raises(sim.SimError):
        bench.vc_nets("ALGIN [a b] [c d] lgsense\n", 1)


def test_loop_values_give_each_band_as_offset_and_slope():
    lines = [(500e6 + 100e6 * band, 2e8 + band * 1e7) for band in range(5)]
    values = bench.loop_values(corner(), {"lines": lines, "tdiv": 6e-10}, {"tclock": 4e-10, "treset": 3e-10,
                                                                          "unit": 2e-6})
    assert values["offset0"] == "-1e+08" and values["offset4"] == "3e+08" and values["slope2"] == "2.2e+08"
    assert values["vmid"] == "0.8037" and values["half"] == "0.855" and values["phase0"] == "0.75"
    with pytest.raises(MeasureError):
        bench.loop_values(corner(), {"lines": lines[:4], "tdiv": 6e-10}, {"tclock": 4e-10, "treset": 3e-10,
                                                                          "unit": 2e-6})


def test_step_deck_sets_sequence_code_and_start():
    sequence = bench.Sequence(1.71)
    bench.thermometer(sequence, 2)
    sequence.set("pfden", 5e-9, 1)
    lines = [(500e6 + 100e6 * band, 2e8) for band in range(5)]
    deck = bench.step_deck(corner(), {"lines": lines, "tdiv": 6e-10}, {"tclock": 4e-10, "treset": 3e-10, "unit": 2e-6},
                           sequence, 5, "PWL(0 0 1n 1.71)", 0.91)
    assert "\nVREF ref 0 PWL(0 0 1n 1.71)\n" in deck and "\nVBAND1 band1 0 PWL(0 1.71)\n" in deck
    assert "\nVBAND2 band2 0 PWL(0 0)\n" in deck and "\nVPFDEN pfden 0 PWL(0 0 5e-09 0 5.05e-09 1.71)\n" in deck
    assert [param(deck, f"icp{bit}") for bit in range(3)] == ["1.71", "0", "1.71"]
    assert param(deck, "start") == "0.91" and param(deck, "offset1") == "0"


def test_loop_decks_run_the_oscillator_about_its_base():
    for name in ("model_step", "model_logic"):
        deck = sim.deck(name, corner())
        assert float(re.search(r"pb_vco f0=(\S+) ", deck)[1]) == bench.OSCILLATOR_BASE_HZ


def corner():
    return sim.Corner("ss", "nokit", 1.71, 125.0, "", Path("h.spice"), Path("c.spice"))


def param(deck, name):
    return re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)$", deck)[1]
