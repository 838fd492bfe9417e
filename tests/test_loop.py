# ----------------------------------------------------------------------
# test_loop.py   Known answers for the loop bench figures
# ----------------------------------------------------------------------

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from pentaband import search, sim  # noqa: E402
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


def train(errors, cycles=40):
    """REFCLK and FB built from edge times, FB late by errors[k] on cycle k (the last value repeats),
    so an early FB edge stays in its own cycle."""
    t = np.arange(0, cycles * PERIOD, STEP)
    reference = np.where((t % PERIOD) < PERIOD / 2, VDD, 0.0)
    feedback = np.zeros_like(t)
    for k in range(1, cycles):
        rise = k * PERIOD + errors[min(k, len(errors) - 1)]
        feedback[(t >= rise) & (t < rise + PERIOD / 2)] = VDD
    return t, reference, feedback


class FakePoints:
    """Ring points from a straight tuning line per band, recording what was run."""

    def __init__(self, base_mhz, gain_mhz_per_v):
        self.base = base_mhz
        self.gain = gain_mhz_per_v
        self.asked = []

    def run(self, points):
        self.asked += points
        return [1e6 * (self.base[band] + self.gain * (vctrl - 0.846)) for band, vctrl in points]


CORNER = sim.Corner("tt", "tt", VDD, 27.0, "", Path("header"), Path("netlist"))


def corner(folder):
    """A tt corner whose header holds only the supply and whose cells are empty."""
    (folder / "header.spice").write_text(f".param vdd={VDD}\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return sim.Corner("tt", "tt", VDD, 27.0, "", folder / "header.spice", folder / "cells.spice")


def params(deck):
    return {match[1]: match[2] for match in re.finditer(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", deck)}


def expanded(deck, prefix):
    """Source lines of a deck whose names start with prefix, as ngspice reads them after putting in
    the .param values, each number written with %g, and the deck's subcircuit instances and initial
    conditions left out."""
    kept, skip = [], False
    for line in deck.splitlines():
        skip = line[:1].upper() == "X" or (skip and line.startswith("+"))
        if not skip and not line.lower().startswith(".ic"):
            kept.append(line)
    folder = Path(tempfile.mkdtemp())
    (folder / "deck.cir").write_text("* expanded\n" + "\n".join(kept) + "\n.control\nlisting expand\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=60)
    lines = []
    for found in re.finditer(r"(?m)^\s*\d+ : (.*)$", result.stdout):
        line = re.sub(r"(?<![\w.])[-+]?\d+\.?\d*(?:e[-+]?\d+)?(?![\w.])", lambda number: f"{float(number[0]):g}",
                      found[1])
        lines.append(re.sub(r"\s+\)", ")", re.sub(r"\s+", " ", line)).strip())
    return [line for line in lines if line.lower().startswith(prefix.lower())]


def level(line):
    return float(line.split()[3])


def test_searched_band_visits_only_what_the_search_needs():
    points = FakePoints({0: 450, 1: 750, 2: 900, 3: 1050, 4: 1300}, 400)
    band, counts = loop.searched_band(CORNER, points, 3)
    full = {b: search.count(1e6 * points.base[b], loop.REFERENCE_HZ) for b in range(5)}
    assert band == search.search(3, full) == 1
    assert set(counts) == {1, 2, 3}
    assert {b for b, _ in points.asked} <= {1, 2, 3, 4}
    points = FakePoints({0: 450, 1: 600, 2: 700, 3: 790, 4: 1000}, 400)
    band, counts = loop.searched_band(CORNER, points, 2)
    full = {b: search.count(1e6 * points.base[b], loop.REFERENCE_HZ) for b in range(5)}
    assert band == search.search(2, full) == 3


def test_search_runs_the_first_tuning_point_beside_the_next_band():
    points = FakePoints({1: 650, 2: 850, 3: 1050}, 400)
    band, counts = loop.searched_band(CORNER, points, 2)
    assert band == 2 and set(counts) == {1, 2}
    vmid = 0.47 * VDD
    assert points.asked[0] == (2, vmid)
    assert points.asked[1] == (1, vmid)
    beyond = points.asked[2]
    assert beyond[0] == 2 and beyond[1] == pytest.approx(loop.beyond_level(CORNER, 850e6))
    assert beyond[1] < vmid - 0.06
    asked = len(points.asked)
    loop.tuning(CORNER, points, 2)
    assert {point for point in points.asked[asked:]} <= set(points.asked[:asked])


def test_tuning_brackets_the_lock_voltage():
    points = FakePoints({2: 760}, 450)
    vlock, gain = loop.tuning(CORNER, points, 2)
    assert vlock == pytest.approx(0.846 + 40 / 450, abs=1e-6)
    assert gain == pytest.approx(450e6)
    assert len(set(points.asked)) == 2


def test_tuning_widens_when_the_estimate_misses():
    points = FakePoints({2: 700}, 1500)
    vlock, gain = loop.tuning(CORNER, points, 2)
    assert vlock == pytest.approx(0.846 + 100 / 1500, abs=1e-6)
    points = FakePoints({2: 760}, 150)
    vlock, gain = loop.tuning(CORNER, points, 2)
    assert vlock == pytest.approx(0.846 + 40 / 150, abs=1e-6)
    assert gain == pytest.approx(150e6)
    assert len(set(points.asked)) == 3


def test_tuning_fails_outside_the_band():
    with pytest.raises(MeasureError):
        loop.tuning(CORNER, FakePoints({2: 300}, 100), 2)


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


def test_phase_track_sign_and_size():
    t, reference, feedback = clocks([1e-9] * 10 + [50e-12])
    edges, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert errors[2] == pytest.approx(1e-9, abs=STEP)
    assert errors[-1] == pytest.approx(50e-12, abs=STEP)
    t, reference, feedback = clocks([-80e-12])
    _, errors, _ = loop.phase_track(t, reference, feedback, VDD)
    assert errors[-1] == pytest.approx(-80e-12, abs=STEP)


def test_cycle_track_pairs_each_reference_edge():
    t, reference, feedback = train([1e-9] * 10 + [-50e-12])
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 25e-9)
    assert references[0] == pytest.approx(30e-9, abs=STEP)
    assert len(references) == 37
    assert matched[0] - references[0] == pytest.approx(1e-9, abs=STEP)
    assert matched[-1] - references[-1] == pytest.approx(-50e-12, abs=STEP)
    assert len(feedbacks) == 39


def test_cycle_track_marks_missing_feedback():
    t, reference, feedback = clocks([0.0])
    feedback[(t > 24e-9) & (t < 36e-9)] = 0.0
    references, matched, _ = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    errors = matched - references
    assert np.isnan(errors[2]) and np.isnan(errors[3 - 1])
    assert np.count_nonzero(np.isnan(errors)) == 1
    assert errors[0] == pytest.approx(0.0, abs=STEP)


def test_settle_means_known_answer_and_order():
    references = np.arange(40) * PERIOD
    errors = np.r_[np.full(20, 60e-12), np.full(20, 100e-12)]
    last, before = loop.settle_means(references, references + errors)
    assert last == pytest.approx(100e-12) and before == pytest.approx(60e-12)
    last, before = loop.settle_means(references, references + errors[::-1])
    assert last == pytest.approx(60e-12) and before == pytest.approx(100e-12)
    longer = np.r_[np.full(10, -3e-9), errors]
    last, before = loop.settle_means(np.arange(50) * PERIOD, np.arange(50) * PERIOD + longer)
    assert last == pytest.approx(100e-12) and before == pytest.approx(60e-12)


def test_settle_means_waits_for_two_whole_windows():
    references = np.arange(39) * PERIOD
    assert loop.settle_means(references, references + 1e-10) is None
    references = np.arange(40) * PERIOD
    matched = references + 1e-10
    matched[5] = np.nan
    assert loop.settle_means(references, matched) is None


def test_is_settled_threshold_both_ways():
    assert loop.is_settled((104e-12, 100e-12))
    assert loop.is_settled((100e-12, 104e-12))
    assert not loop.is_settled((106e-12, 100e-12))
    assert not loop.is_settled((100e-12, 106e-12))
    assert not loop.is_settled((-3e-12, 3e-12))
    assert loop.is_settled((-2e-12, 2e-12))
    assert not loop.is_settled(None)


def test_holding_cycles_reject_the_top_of_a_swing():
    references = np.arange(80) * PERIOD
    swing = -3e-9 * np.exp(-(((np.arange(80) - 48.5) / 30.0) ** 2))
    matched = references + swing
    assert loop.is_settled(loop.settle_means(references[:69], matched[:69]))
    assert loop.holding_cycles(references[:69], matched[:69]) < 20
    flat = references + 100e-12 + 1e-12 * np.sin(np.arange(80))
    assert loop.holding_cycles(references, flat) == 20
    drifting = references + 0.4e-12 * np.arange(80)
    assert loop.holding_cycles(references, drifting) == 0
    falling = references - 0.2e-12 * np.arange(80)
    assert loop.holding_cycles(references, falling) == 20


def test_window_figures_size_and_disturbance():
    t, reference, feedback = clocks([1e-9] * 10 + [50e-12])
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert phase == pytest.approx(50e-12, abs=STEP)
    assert period < 2e-3
    errors = [0.0] * 30 + [300e-12] + [0.0] * 9
    t, reference, feedback = clocks(errors)
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert phase == pytest.approx(300e-12, abs=STEP)
    assert period == pytest.approx(0.03, abs=2e-3)
    errors = [0.0] * 30 + [-300e-12] + [0.0] * 9
    t, reference, feedback = train(errors)
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert phase == pytest.approx(300e-12, abs=1.5 * STEP)
    assert period == pytest.approx(0.03, abs=3e-3)


def test_window_figures_ignore_disturbance_before_window():
    errors = [0.0] * 10 + [400e-12] + [20e-12] * 29
    t, reference, feedback = clocks(errors)
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert phase == pytest.approx(20e-12, abs=STEP)
    assert period < 2e-3


def test_window_figures_catch_missing_and_extra_edges():
    t, reference, feedback = clocks([0.0])
    feedback[(t > 334e-9) & (t < 346e-9)] = 0.0
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert phase == pytest.approx(PERIOD / 2)
    assert period == pytest.approx(1.0, abs=2e-3)
    t, reference, feedback = clocks([0.0])
    feedback[(t > 337e-9) & (t < 338e-9)] = VDD
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    phase, period = loop.window_figures(references, matched, feedbacks)
    assert period > 0.5


def test_window_figures_need_enough_cycles():
    t, reference, feedback = clocks([0.0], cycles=15)
    references, matched, feedbacks = loop.cycle_track(t, reference, feedback, VDD, 5e-9)
    with pytest.raises(MeasureError):
        loop.window_figures(references, matched, feedbacks)


def test_block_means_count_back_from_the_last_cycle():
    references = np.arange(45) * PERIOD
    errors = np.r_[np.full(5, 1e-9), np.full(20, -200e-12), np.full(20, 80e-12)]
    means = loop.block_means(references, references + errors)
    assert means == pytest.approx([-200e-12, 80e-12])


def test_divider_delay_from_edges():
    t = np.arange(0, 60e-9, 1e-12)
    ring = np.where((t % 1.25e-9) < 0.625e-9, VDD, 0.0)
    clock = np.where(((t - 0.3e-9) % 5e-9) < 2.5e-9, VDD, 0.0)
    clock[t < 0.3e-9] = 0.0
    assert loop.divider_delay(t, ring, clock, VDD, 5e-9) == pytest.approx(0.3e-9, abs=2e-12)
    late = np.where(((t - 0.5e-9) % 5e-9) < 2.5e-9, VDD, 0.0)
    late[t < 0.5e-9] = 0.0
    assert loop.divider_delay(t, ring, late, VDD, 5e-9) == pytest.approx(0.5e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        loop.divider_delay(t, ring, np.zeros_like(t), VDD, 5e-9)


def test_transient_step_is_a_fiftieth_of_the_ring_period():
    assert loop.transient(1e-6).split()[4] == "2.5e-11"


def test_settling_step_is_a_fiftieth_of_the_divider_clock():
    assert loop.settle_transient(1e-6).split()[4] == "1e-10"
    for name in ("core_settling", "core_pwfd_in", "core_pwfd_out"):
        assert ".options reltol=1e-4 bypass=1" in (sim.DECKS / f"{name}.cir").read_text()
    assert ".options rshunt=1e10" in (sim.DECKS / "core_check.cir").read_text()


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
        loop.cycle_track(t, flat, flat, VDD, 0.0)
    with pytest.raises(MeasureError):
        loop.phase_track(t, flat, flat, VDD)
    with pytest.raises(MeasureError):
        loop.start_error(np.array([1e-9, 2e-9]), np.array([0.0, 0.0]), 5e-9)


# ----------------------------------------------------------------------
# Stepped and background runs
# ----------------------------------------------------------------------

RC_DECK = "V1 a 0 PWL(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n"
RC_TRAN = ".tran 1p 20n 0 10p"


def charged(t):
    return 1 - np.exp(-(t - 1e-12) / 1e-9)


def test_stepped_run_returns_each_step_in_order(tmp_path):
    run = sim.Stepped(RC_DECK, tmp_path, "rc", ["v(b)", "v(a)"], RC_TRAN)
    try:
        first = run.advance(1e-9)
        second = run.advance(2e-9)
    finally:
        cpu = run.close()
    assert first["time"][-1] > 1e-9 and first["time"][-1] < 1.02e-9
    assert second["time"][0] > first["time"][-1]
    assert second["time"][-1] > 2e-9
    assert second["v(b)"] == pytest.approx(charged(second["time"]), abs=2e-3)
    assert second["v(a)"] == pytest.approx(np.ones_like(second["time"]), abs=1e-6)
    assert cpu >= 0


def test_stepped_run_fails_on_missing_vector(tmp_path):
    run = sim.Stepped(RC_DECK, tmp_path, "rc", ["v(nowhere)"], RC_TRAN)
    try:
        with pytest.raises(sim.SimError):
            run.advance(1e-9)
    finally:
        run.kill()


def test_stepped_run_fails_past_its_end(tmp_path):
    run = sim.Stepped(RC_DECK, tmp_path, "rc", ["v(b)"], RC_TRAN)
    try:
        run.advance(1e-9)
        with pytest.raises(sim.SimError):
            run.advance(30e-9)
    finally:
        run.kill()


def test_background_run_known_answer_and_failure(tmp_path):
    job = sim.start(RC_DECK, tmp_path, "rc", ["v(b)"], ".tran 1p 2n 0 10p")
    data, cpu = sim.finish(job)
    assert np.interp(1e-9, data["time"], data["v(b)"]) == pytest.approx(charged(1e-9), abs=2e-3)
    assert cpu >= 0
    job = sim.start(RC_DECK + "X1 a b nothing\n", tmp_path, "bad", ["v(b)"], ".tran 1p 2n 0 10p")
    with pytest.raises(sim.SimError):
        sim.finish(job)


def test_step_track_drops_cycles_without_feedback():
    t, reference, feedback = train([1e-9] * 10 + [-50e-12])
    feedback[(t > 54e-9) & (t < 66e-9)] = 0.0
    edges, errors = loop.step_track({"time": t, "v(ref)": reference, "v(fb)": feedback}, VDD, 25e-9)
    assert len(edges) == len(errors) == 36
    assert not np.any(np.isclose(edges, 60e-9, atol=STEP))
    assert errors[0] == pytest.approx(1e-9, abs=STEP)
    assert errors[-1] == pytest.approx(-50e-12, abs=STEP)


def test_model_deck_takes_the_fit_the_start_and_the_delays(tmp_path):
    fit = {"f0": 800e6, "v0": 0.839, "kv": 466e6, "tdiv": 341e-12}
    deck = loop.model_deck(corner(tmp_path), 3, (0.789, 0.791), 2.5e-9, 28e-9, fit, 2.1e-6,
                           (334e-12, 180e-12, 260e-12))
    values = params(deck)
    assert values | {"iunit": "2.1e-06"} == values
    assert {name: values[name] for name in ("f0", "v0", "kv", "vstart", "zstart", "delay", "pfd_on")} == \
        {"f0": "8e+08", "v0": "0.839", "kv": "4.66e+08", "vstart": '"0.789"', "zstart": '"0.791"',
         "delay": '"2.5e-09"', "pfd_on": '"2.8e-08"'}
    assert {name: values[name] for name in ("tclock", "treset", "tstage", "tedge", "pump", "vmid")} == \
        {"tclock": "1.8e-10", "treset": "2.6e-10", "tstage": "1.033e-10", "tedge": "4e-11",
         "pump": str(loop.PUMP_CODE[3]), "vmid": '"0.846"'}
    assert values["pfd_end"] == '"2.81e-08"'
    assert expanded(deck, "VPFD") == ["vpfd pfd_en 0 pwl(0 0 2.8e-08 0 2.81e-08 1.8)"]
    assert [level(line) for line in expanded(deck, "VICP")] == [1.8 * bit for bit in loop.bits(loop.PUMP_CODE[3], 3)]


@pytest.mark.parametrize("divider", [120e-12, 334e-12])
def test_divider_stage_gives_the_measured_delay(tmp_path, divider):
    """bhv_div8 with divider_stage(divider): FB rises `divider` after the clock edge that makes it."""
    deck = f""".include "{sim.ROOT / 'model' / 'behavioural.spice'}"
VDD vdd 0 {VDD}
VCLK clk 0 PULSE(0 {VDD} 1n 20p 20p 605p 1.25n)
VRST rst 0 PWL(0 {VDD} 2.2n {VDD} 2.25n 0)
XDIV clk rst fb vdd 0 bhv_div8 tstage={loop.divider_stage(divider):.6g} tedge={loop.DIVIDER_EDGE_S:.6g}
"""
    data = sim.run(deck, tmp_path, "divider", ["v(clk)", "v(fb)"], ".tran 1p 12n 0 1p")
    clocks = loop.measure.crossings(data["time"], data["v(clk)"], VDD / 2, "rise")
    feedback = loop.measure.crossings(data["time"], data["v(fb)"], VDD / 2, "rise")[0]
    assert feedback - clocks[clocks < feedback][-1] == pytest.approx(divider, abs=3e-12)
    with pytest.raises(MeasureError):
        loop.divider_stage(20e-12)


def test_core_decks_take_the_core_and_the_fit(tmp_path):
    fit = {"f0": 800e6, "v0": 0.84123456, "kv": 466.12345e6, "tdiv": 341.2345e-12}
    check = loop.check_deck(corner(tmp_path), 3, 0.80123456, 185e-9)
    assert f'.include "{sim.ROOT / "spice" / "pb_core.spice"}"' in check and " pb_core\n" in check
    assert params(check) == {"band": "3", "pump": str(loop.PUMP_CODE[3]), "vlock": '"0.801235"', "pfd_on": '"1.85e-07"',
                             "pfd_end": '"1.851e-07"'}
    fitted = {"f0": "8e+08", "v0": "0.841235", "kv": "4.66123e+08", "tdiv": "3.412e-10"}
    for present, core in ((True, " pb_core_fitted_pwfd\n"), (False, " pb_core_fitted\n")):
        deck = loop.pwfd_deck(corner(tmp_path), 3, 0.80123456, fit, present)
        assert f'.include "{sim.DECKS / "core_fitted.cir"}"' in deck and core in deck
        assert params(deck) == {"band": "3", "pump": str(loop.PUMP_CODE[3]), "vlock": '"0.801235"'} | fitted
    settling = loop.settling_deck(corner(tmp_path), 3, 1, 0.846, fit)
    assert " pb_core_fitted\n" in settling
    assert params(settling) == {"band": "3", "code": "1", "vstart": '"0.846"'} | fitted


def test_fitted_cores_swap_only_the_oscillator_divider_and_stand_ins():
    core = (sim.ROOT / "spice" / "pb_core.spice").read_text()
    fitted = (sim.DECKS / "core_fitted.cir").read_text()

    def instances(text):
        return {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    ours = {name: cell for name, cell in instances(core).items() if not name.startswith("XPH")}
    quiet = instances(fitted.split(".subckt pb_core_fitted ")[1].split(".ends")[0])
    with_pwfd = instances(fitted.split(".subckt pb_core_fitted_pwfd ")[1].split(".ends")[0])
    swaps = {"XRING": "pb_ring", "XDIV": "pb_div8", "XOUT": "pb_clkout"}
    assert ours == quiet | swaps | {"XPWFD": "pb_pwfd"} == with_pwfd | swaps
    assert quiet["XPWFD"] == "pb_pwfd_quiet" and quiet["XOUT"] == with_pwfd["XOUT"] == "pb_clkout_quiet"
    assert quiet["XDIV"] == with_pwfd["XDIV"] == "bhv_div8_last"
    # the ring's line goes on with its clock output div4 and the fitted bhv_ring
    assert quiet["XRING"] == with_pwfd["XRING"] == "div4"
    assert fitted.count("+     bhv_ring f0={f0} v0={v0} kv={kv} tdiv={tdiv} land=0\n") == 2


def test_deck_includes_reach_the_project_from_the_run_folder(tmp_path):
    where = corner(tmp_path)
    text = loop.deck("loop_clkout", where, v0=0.9)
    assert f'.include "{sim.ROOT / "model" / "behavioural.spice"}"' in text
    assert '.include "clkout_waves.spice"' in text
    assert f'.include "{where.header}"' in text and ".tran" not in text and ".control" not in text
    with pytest.raises(sim.SimError, match="no .param vdd"):
        loop.deck("loop_clkout", where, vdd=1.8)


def test_clkout_deck_writes_the_recorded_waves(tmp_path):
    time = np.linspace(0, 20e-9, 201)
    settle = {"time": time, "v(vctrl)": 0.8 + 1e6 * time, "v(ring_en)": np.full_like(time, 1.8),
              "v(clk_en)": 1.8 * (time > 10e-9), "v(reflost)": np.zeros_like(time)}
    fit = {"f0": 800e6, "v0": 0.84, "kv": 466e6, "tdiv": 341e-12}
    deck = loop.clkout_deck(corner(tmp_path), tmp_path, fit, settle, 5e-9)
    waves = (tmp_path / "clkout_waves.spice").read_text().splitlines()
    assert [line.split()[0] for line in waves] == ["BVCTRL", "BRING_EN", "BCLK_EN", "BREFLOST"]
    assert waves[0].startswith("BVCTRL vctrl 0 V = pwl(time*1e9, 0,0.8, 1,0.801, 2,0.802, 3,0.803, 4,0.804)")
    assert params(deck)["tdiv"] == "3.41e-10"


def test_link_logic_needs_the_library(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "COSIM", tmp_path / "missing" / "pentaband_cosim.so")
    with pytest.raises(sim.SimError, match="make cosim"):
        loop.link_logic(tmp_path / "run")
    library = tmp_path / "pentaband_cosim.so"
    library.write_text("")
    monkeypatch.setattr(loop, "COSIM", library)
    loop.link_logic(tmp_path / "run")
    loop.link_logic(tmp_path / "run")
    assert (tmp_path / "run" / "pentaband_cosim.so").resolve() == library


def test_release_times_of_the_decks_follow_the_bench():
    for name, release in (("core_check", loop.CHECK_RELEASE_S), ("core_pwfd_in", loop.RELEASE_S),
                          ("core_pwfd_out", loop.RELEASE_S), ("loop_model", loop.RELEASE_S)):
        line = next(line for line in (sim.DECKS / f"{name}.cir").read_text().splitlines() if line.startswith("VDIV"))
        corners = line.split("PWL(")[1].rstrip(")").split()
        assert float(corners[2].rstrip("n")) * 1e-9 == pytest.approx(release)
        assert float(corners[4].rstrip("n")) * 1e-9 == pytest.approx(release + 100e-12)


def test_held_levels_follow_band_and_pump(tmp_path):
    deck = loop.check_deck(corner(tmp_path), 3, 0.8, 185e-9)
    levels = {line.split()[0]: level(line) for line in expanded(deck, "VBAND") + expanded(deck, "VICP")}
    assert [levels[f"vband{bit}"] for bit in range(4)] == [1.8 * bit for bit in loop.thermometer(3)]
    assert [levels[f"vicp{bit}"] for bit in range(3)] == [1.8 * bit for bit in loop.bits(loop.PUMP_CODE[3], 3)]
    deck = loop.pwfd_deck(corner(tmp_path), 1, 0.8, {"f0": 8e8, "v0": 0.8, "kv": 4e8, "tdiv": 3e-10}, True)
    levels = {line.split()[0]: level(line) for line in expanded(deck, "VBAND") + expanded(deck, "VICP")}
    assert [levels[f"vband{bit}"] for bit in range(4)] == [1.8 * bit for bit in loop.thermometer(1)]
    assert [levels[f"vicp{bit}"] for bit in range(3)] == [1.8 * bit for bit in loop.bits(loop.PUMP_CODE[1], 3)]


# ----------------------------------------------------------------------
# Logic beside the core
# ----------------------------------------------------------------------

def test_register_writes_set_the_band_then_run(tmp_path):
    for band, code in ((3, 1), (4, 10)):
        deck = loop.deck("loop_probe", corner(tmp_path), band=band, code=code)
        writes = [line.split("pwl(")[1].split()[1::2] for line in expanded(deck, "VAPB")]
        before = [int(float(values[0])) for values in writes]
        after = [int(float(values[2].rstrip(")"))) for values in writes]
        # psel penable pwrite, paddr[4:0], pwdata[7:0]: BAND = 0x80 | band, then CTRL = 0x07
        assert before == [1, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0] + loop.bits(band, 3)[::-1]
        assert after == [1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1]
        assert [int(level(line)) for line in expanded(deck, "VVCBIT")] == loop.bits(code, 4)[::-1]


def test_start_shift_puts_fb_a_nanosecond_early():
    shift, feedback = loop.start_shift(700e-9, 5e-9, 0.3e-9, 0.2e-9, 740e-9)
    assert feedback == pytest.approx(750.3e-9)
    assert shift == pytest.approx(1.1e-9)
    # REFCLK at the PFD, the pad edge after the enabling one delayed by shift, comes 1 ns after FB
    assert feedback - (740e-9 + PERIOD + shift + 0.2e-9) == pytest.approx(-1e-9)
    shift, feedback = loop.start_shift(700e-9, 5e-9, 0.3e-9, 0.2e-9, 740e-9, error=0.2e-9)
    assert feedback == pytest.approx(755.3e-9) and shift == pytest.approx(4.9e-9)
    shift, _ = loop.start_shift(748.9e-9 - 5e-9, 5e-9, 0.3e-9, 0.2e-9, 740e-9)
    assert shift == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(MeasureError):
        loop.start_shift(700e-9, 10e-9, 0.3e-9, 0.2e-9, 740e-9)


def test_fill_points_share_the_charge_as_the_capacitors():
    points = loop.fill_points([(10e-9, 3e-9, 1.6e-12), (14e-9, 3e-9, -0.32e-12)], ratio=15)
    charges = {}
    for source, values in points.items():
        times, currents = np.array(values[0::2]), np.array(values[1::2])
        assert currents[0] == 0 and currents[-1] == 0
        charges[source] = np.trapezoid(currents, times)
    assert charges["IFILLV"] == pytest.approx(1.28e-12 / 16)
    assert charges["IFILLZ"] == pytest.approx(1.28e-12 * 15 / 16)
    assert loop.filter_level(0.8, 0.9, ratio=15) == pytest.approx(0.89375)
    with pytest.raises(ValueError):
        loop.fill_points([(10e-9, 3e-9, 1e-12), (12e-9, 3e-9, 1e-12)])


def step_five_waves(preset_fall=710e-9, pfd_rise=740e-9, band=3, lock_rise=None):
    t = np.arange(0, 1e-6, 1e-9)
    waves = {"time": t, "v(pfd_en)": np.where(t >= pfd_rise, VDD, 0.0),
             "v(preset)": np.where((t >= 600e-9) & (t < preset_fall), VDD, 0.0),
             "v(logic_lock)": np.where(t >= (lock_rise if lock_rise is not None else 1.0), VDD, 0.0)}
    for bit, level in enumerate(loop.thermometer(band)):
        waves[f"v(band{bit})"] = np.full_like(t, level * VDD)
    for bit, level in enumerate(loop.bits(loop.PUMP_CODE[band], 3)):
        waves[f"v(icp{bit})"] = np.full_like(t, level * VDD)
    return waves


def test_step_five_times_and_checks():
    times = loop.step_five(step_five_waves(), VDD, 3)
    assert times["preset"] == pytest.approx(710e-9, abs=1e-9)
    assert times["pfd_on"] == pytest.approx(740e-9, abs=1e-9)
    with pytest.raises(sim.SimError):
        loop.step_five(step_five_waves(), VDD, 2)
    with pytest.raises(sim.SimError):
        loop.step_five(step_five_waves(preset_fall=760e-9), VDD, 3)
    with pytest.raises(sim.SimError):
        loop.step_five(step_five_waves(lock_rise=700e-9), VDD, 3)
    waves = step_five_waves()
    waves["v(pfd_en)"][:] = 0.0
    with pytest.raises(sim.SimError):
        loop.step_five(waves, VDD, 3)


def start_waves(error, vctrl=0.85, pfd_rise=32e-9):
    t, reference, feedback = train([error])
    return {"time": t, "v(ref)": reference, "v(fb)": feedback, "v(vctrl)": np.full_like(t, vctrl),
            "v(xcore.xlpf.nz)": np.full_like(t, vctrl), "v(pfd_en)": np.where(t >= pfd_rise, VDD, 0.0)}


def test_settle_check_reads_the_start():
    planned = {"pfd_on": 32.2e-9}
    start = loop.settle_check(start_waves(-1.01e-9), VDD, planned, 0.85)
    assert start["error"] == pytest.approx(-1.01e-9, abs=STEP)
    assert start["pfd_on"] == pytest.approx(32e-9, abs=STEP)
    assert start["vctrl"] == pytest.approx(0.85)
    with pytest.raises(sim.SimError):
        loop.settle_check(start_waves(1e-9), VDD, planned, 0.85)
    with pytest.raises(sim.SimError):
        loop.settle_check(start_waves(-1e-9, vctrl=0.86), VDD, planned, 0.85)
    with pytest.raises(sim.SimError):
        loop.settle_check(start_waves(-1e-9, pfd_rise=52e-9), VDD, planned, 0.85)


def test_pulse_counts_before_and_after_lock():
    t = np.arange(0, 100e-9, 10e-12)
    clk = np.where((t % 1.25e-9 < 0.625e-9) & (t > 40e-9), VDD, 0.0)
    clk[(t > 10e-9) & (t < 10.5e-9)] = VDD
    assert loop.pulse_counts(t, clk, VDD, 35e-9) == (1, 48)
    assert loop.pulse_counts(t, clk, VDD, 5e-9) == (0, 49)
    assert loop.pulse_counts(t, clk, VDD, None) == (49, 0)
    assert loop.pulse_counts(t, np.zeros_like(t), VDD, 35e-9) == (0, 0)
    with pytest.raises(MeasureError):
        loop.pulse_counts(t, np.full_like(t, np.nan), VDD, 35e-9)


def test_pwfd_figures_shift_and_current():
    t = np.arange(0, 60e-9, 1e-12)

    def ramped(delay):
        return VDD * np.clip(((t - delay) % PERIOD) / 100e-12, 0, 1) * (((t - delay) % PERIOD) < PERIOD / 2)

    absent = {"time": t, "v(ref)": ramped(0.0), "i(vdd)": np.full_like(t, -1e-3)}
    present = {"time": t, "v(ref)": ramped(2e-12), "i(vdd)": np.full_like(t, -1.02e-3)}
    shift, current = loop.pwfd_figures(present, absent, VDD, 5e-9)
    assert shift == pytest.approx(2e-12, abs=0.2e-12)
    assert current == pytest.approx(20e-6)
    shift, current = loop.pwfd_figures(absent, present, VDD, 5e-9)
    assert current == pytest.approx(-20e-6)
    present["v(ref)"] = np.where(t < 30e-9, present["v(ref)"], 0.0)
    with pytest.raises(MeasureError):
        loop.pwfd_figures(present, absent, VDD, 5e-9)


def lock_wave(rise, fall=None, stop=40 * PERIOD):
    t = np.arange(0, stop, STEP)
    lock = np.where(t >= rise, VDD, 0.0)
    if fall is not None:
        lock[t >= fall] = 0.0
    return t, lock


def test_lock_figures_held_early_and_late():
    references = np.arange(1, 40) * PERIOD
    t, lock = lock_wave(10.2 * PERIOD)
    held, rise = loop.lock_figures(t, lock, references, 5.4 * PERIOD, VDD)
    assert held and rise == pytest.approx(10.2 * PERIOD, abs=2 * STEP)

    # LOCK rising inside the last 20 cycles is not held there
    t, lock = lock_wave(25.2 * PERIOD)
    assert not loop.lock_figures(t, lock, references, 5.4 * PERIOD, VDD)[0]

    # LOCK already high when the PFD was enabled
    t, lock = lock_wave(2.2 * PERIOD)
    held, rise = loop.lock_figures(t, lock, references, 5.4 * PERIOD, VDD)
    assert not held and rise is None

    # LOCK lost in the window
    t, lock = lock_wave(10.2 * PERIOD, fall=30.5 * PERIOD)
    assert not loop.lock_figures(t, lock, references, 5.4 * PERIOD, VDD)[0]
    with pytest.raises(MeasureError):
        loop.lock_figures(t, lock, references[:10], 5.4 * PERIOD, VDD)


def test_settling_deck_holds_the_logic_and_window(tmp_path):
    fit = {"f0": 800e6, "v0": 0.84, "kv": 466e6, "tdiv": 341e-12}
    deck = loop.settling_deck(corner(tmp_path), 3, 1, 0.846, fit)
    logic = (sim.DECKS / "core_logic.cir").read_text()
    assert f'.include "{sim.DECKS / "core_logic.cir"}"' in deck
    assert 'd_cosim(simulation="./pentaband_cosim.so")' in logic and "[dlgref dpclk dpresetn" in logic
    outputs = " ".join(logic.split("ALGOUT")[1].split("logicdrive")[0].replace("\n+", " ").split())
    driven = set(outputs.split("] [")[1].rstrip("] ").split())
    assert driven == {"en", "pwfd_measure", "pwfd_rst_n", "ring_en", "band3", "band2", "band1", "band0", "icp2", "icp1",
                      "icp0", "preset", "div_rst", "pfd_en", "clk_en", "logic_lock"}
    # no source of the bench on a net that the logic drives
    assert not [line for line in deck.splitlines() + logic.splitlines()
                if line[:1] == "V" and line.split()[1] in driven]
    assert "XCORE refclk en en pwfd_rst_n" in deck
    assert "IFILLV 0 vctrl PWL(0 0)" in deck and "IFILLZ 0 xcore.xlpf.nz PWL(0 0)" in deck
    assert ".ic v(vctrl)={vstart} v(xcore.xlpf.nz)={vstart}" in deck
    assert "VREF refsrc 0 PULSE(0 {vdd} 0 " in deck


# ----------------------------------------------------------------------
# Ten-cycle run start
# ----------------------------------------------------------------------

def test_realignment_known_answer():
    moves, delay, enable, edge = loop.realignment(33.5e-9, 32.739e-9, 10e-9, 0.385e-9)
    assert edge == pytest.approx(42.739e-9)
    assert delay == pytest.approx(2.054e-9)
    assert enable == pytest.approx(38.439e-9)
    assert moves == [(pytest.approx(33.8e-9), pytest.approx(2.054e-9))]


def test_realignment_moves_where_both_phases_are_flat():
    for receiver in (0.385e-9, 0.9e-9, 4.6e-9, 7.3e-9):
        for first in (32.739e-9, 36.1e-9, 39.95e-9):
            for fb_period in (9.9e-9, 10.1e-9):
                now = first + 0.6e-9
                moves, delay, enable, edge = loop.realignment(now, first, fb_period, receiver)
                count = round((edge - first) / fb_period)
                assert count in (1, 2, 3, 4) and edge == pytest.approx(first + count * fb_period)
                offset = (edge - 0.3e-9 - receiver - delay) % PERIOD
                assert min(offset, PERIOD - offset) == pytest.approx(0, abs=1e-15)
                assert enable == pytest.approx(edge - 0.3e-9 - 4e-9)
                assert moves[-1][1] == pytest.approx(delay) and 1 <= len(moves) <= 3
                assert [time for time, _ in moves] == sorted(time for time, _ in moves)
                phase = 0.0
                for time, new in moves:
                    assert now < time < enable
                    assert loop.flat(time, phase, 0.3e-9) is not None
                    assert loop.flat(time, phase, 0.3e-9) == loop.flat(time, new, 0.3e-9)
                    phase = new
                gaps = np.diff(loop.pad_rises(moves, enable + 20e-9))
                assert np.all((gaps >= 10e-9 - 1e-15) & (gaps <= 14.5e-9))


def test_realignment_in_steps_of_under_four_nanoseconds():
    moves, delay, enable, edge = loop.realignment(33.3e-9, 35.7e-9, 10e-9, 0.4e-9)
    assert delay == pytest.approx(5.0e-9)
    assert [phase for _, phase in moves] == pytest.approx([2.5e-9, 5.0e-9])
    moves, delay, enable, edge = loop.realignment(33.3e-9, 39.7e-9, 10e-9, 0.4e-9)
    assert delay == pytest.approx(9.0e-9)
    assert [phase for _, phase in moves] == pytest.approx([3e-9, 6e-9, 9e-9])


def test_spaced_periods():
    assert loop.spaced([(25e-9, 3e-9)], 60e-9)
    assert not loop.spaced([(2e-9, 3e-9)], 60e-9)
    assert not loop.spaced([(25e-9, 9.5e-9), (40e-9, 9.5e-9)], 40e-9)
    assert not loop.spaced([(9.6e-9, 2.65e-9), (12.6e-9, 5.3e-9)], 40e-9)


def test_flat_levels_of_the_pad():
    assert loop.flat(1e-9, 0.0, 0.3e-9) == 1
    assert loop.flat(7e-9, 0.0, 0.3e-9) == 0
    assert loop.flat(0.3e-9, 0.0, 0.3e-9) is None
    assert loop.flat(5.1e-9, 0.0, 0.3e-9) is None
    assert loop.flat(9.8e-9, 0.0, 0.3e-9) is None
    assert loop.flat(3e-9, 2.5e-9, 0.3e-9) is None
    assert loop.flat(4e-9, 2.5e-9, 0.3e-9) == 1


def test_pad_rises_follow_each_move():
    rises = loop.pad_rises([(25e-9, 3e-9)], 50e-9)
    assert rises == pytest.approx([0, 10e-9, 20e-9, 33e-9, 43e-9])
    rises = loop.pad_rises([(27e-9, 8e-9), (31e-9, 3e-9)], 45e-9)
    assert rises == pytest.approx([0, 10e-9, 20e-9, 28e-9, 33e-9, 43e-9])


def test_realignment_takes_the_first_edge_it_can():
    moves, _, _, edge = loop.realignment(33.5e-9, 32.739e-9, 10e-9, 0.385e-9)
    assert edge == pytest.approx(42.739e-9)
    late = loop.realignment(39.0e-9, 32.739e-9, 10e-9, 0.385e-9)
    assert late[3] == pytest.approx(52.739e-9) and late[0][0][0] > 39.0e-9


def test_realignment_fails_when_too_late():
    with pytest.raises(MeasureError):
        loop.realignment(70e-9, 32.739e-9, 10e-9, 0.385e-9)


def test_divider_delay_interpolates_within_the_band():
    points = loop.RingPoints(CORNER, Path("unused"))
    points.delays = {(3, 0.78): 340e-12, (3, 0.85): 354e-12, (2, 0.80): 500e-12}
    assert points.delay(3, 0.815) == pytest.approx(347e-12)
    points.delays = {(3, 0.85): 354e-12, (3, 0.78): 340e-12}
    assert points.delay(3, 0.799) == pytest.approx(343.8e-12)
    with pytest.raises(MeasureError):
        points.delay(4, 0.8)


def test_likely_band_from_the_rough_table():
    assert loop.likely_band(CORNER) == 3
    assert loop.likely_band(sim.Corner("ff", "ff", 1.89, -40.0, "", Path("header"), Path("netlist"))) == 2
    assert loop.likely_band(sim.Corner("ss", "ss", 1.71, 125.0, "", Path("header"), Path("netlist"))) == 4
    assert loop.likely_band(sim.Corner("hot", "nokit", 1.8, 27.0, "", Path("header"), Path("netlist"))) is None


def test_start_values_reach_ngspice_as_written(tmp_path):
    """0.91853 given to .param as a number reaches the element line an ulp away from 0.91853 written
    there, and the quoted start value does not."""
    deck = tmp_path / "start.cir"
    deck.write_text(f"* start values\n.param quoted = {loop.start_value(0.918530001)}\n.param plain = 0.91853\n"
                    "VQ q 0 {quoted}\nVP p 0 {plain}\nVW w 0 0.91853\nRQ q 0 1\nRP p 0 1\nRW w 0 1\n"
                    ".control\nset numdgt=17\nop\nprint v(q)-v(w) v(p)-v(w)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^v\([qp]\)-v\(w\) = (\S+)$", result.stdout)
    assert len(found) == 2 and float(found[0]) == 0.0 and float(found[1]) != 0.0
