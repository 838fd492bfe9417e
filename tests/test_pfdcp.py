# ----------------------------------------------------------------------
# test_pfdcp.py   Measurements of the PFD and pump bench
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402
from pentaband import search, sim  # noqa: E402
from pentaband.measure import MeasureError  # noqa: E402
from pentaband.sim import ROOT, SimError  # noqa: E402


# ----------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------

def test_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t >= 2e-9) & (t < 3e-9), 6e-6, 0.0)
    assert pfdcp.charge(t, current, 0, 10e-9) == pytest.approx(6e-15, rel=1e-3)
    assert pfdcp.charge(t, -current, 0, 10e-9) == pytest.approx(-6e-15, rel=1e-3)


def test_charge_window_outside_run_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        pfdcp.charge(t, np.zeros(11), 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        pfdcp.charge(t, np.zeros(10), 0, 5e-9)


# ----------------------------------------------------------------------
# Zero of the charge and pump currents
# ----------------------------------------------------------------------

def pump_line(offsets, up=6e-6, down=5.7e-6, overlap=400e-12):
    """Charge per cycle of an ideal tristate pump with a reset overlap."""
    return [up * (max(offset, 0) + overlap) - down * (max(-offset, 0) + overlap) for offset in offsets]


OFFSETS = [-700e-12, -400e-12, -150e-12, -50e-12, 50e-12, 250e-12, 450e-12]


def test_zero_offset_of_a_known_pump():
    # fb must lead by (up - down) * overlap / down
    expected = -(6e-6 - 5.7e-6) * 400e-12 / 5.7e-6
    assert pfdcp.zero_offset(OFFSETS, pump_line(OFFSETS)) == pytest.approx(expected, abs=1e-12)


def test_zero_offset_sign_follows_the_stronger_side():
    assert pfdcp.zero_offset(OFFSETS, pump_line(OFFSETS, up=5.7e-6, down=6e-6)) > 0
    assert pfdcp.zero_offset(OFFSETS, pump_line(OFFSETS, up=6e-6, down=5.7e-6)) < 0


def test_zero_offset_order_free():
    charges = pump_line(OFFSETS)
    assert pfdcp.zero_offset(OFFSETS[::-1], charges[::-1]) == pfdcp.zero_offset(OFFSETS, charges)


def test_zero_offset_rejects_bad_input():
    with pytest.raises(MeasureError):
        pfdcp.zero_offset(OFFSETS, [-q for q in pump_line(OFFSETS)])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset(OFFSETS[3:], [q + 1e-14 for q in pump_line(OFFSETS[3:])])
    with pytest.raises(MeasureError):
        pfdcp.zero_offset(OFFSETS, pump_line(OFFSETS)[:-1])


def test_schedule_brackets_large_errors():
    # Measured offsets sit about 100 ps later than the schedule
    offsets = [nominal + 100e-12 for nominal in pfdcp.SCHEDULE]
    for error in (-1.2e-9, 1.2e-9):
        charges = [q - 6e-6 * error for q in pump_line(offsets, up=6e-6, down=6e-6)]
        assert pfdcp.zero_offset(offsets, charges) == pytest.approx(error, abs=1e-12)
    up, down = pfdcp.pump_currents(offsets, pump_line(offsets))
    assert (up, down) == (pytest.approx(6e-6, rel=1e-6), pytest.approx(5.7e-6, rel=1e-6))


def test_pump_currents_and_mismatch():
    up, down = pfdcp.pump_currents(OFFSETS, pump_line(OFFSETS))
    assert up == pytest.approx(6e-6, rel=1e-6)
    assert down == pytest.approx(5.7e-6, rel=1e-6)
    assert pfdcp.mismatch_pct(up, down) == pytest.approx(100 * 0.3 / 5.85, rel=1e-6)
    assert pfdcp.mismatch_pct(down, up) == pfdcp.mismatch_pct(up, down)


def test_pump_currents_need_both_sides():
    near = [-50e-12, 0, 50e-12, 250e-12, 450e-12]
    with pytest.raises(MeasureError):
        pfdcp.pump_currents(near, pump_line(near))


def test_worst_in_both_orders():
    assert pfdcp.worst([12e-12, -40e-12, 30e-12]) == 40e-12
    assert pfdcp.worst([30e-12, -40e-12, 12e-12][::-1]) == 40e-12
    with pytest.raises(MeasureError):
        pfdcp.worst([])


# ----------------------------------------------------------------------
# Searched band
# ----------------------------------------------------------------------

class Corner:
    name, process, vdd = "tt", "tt", 1.8
    header, netlist = Path("header.spice"), Path("cells.spice")


VMID = 0.47 * Corner.vdd


def straight_rings(monkeypatch, at_vmid, slope=320e6):
    """ring_point as straight tuning lines through each band's frequency at vmid; returns the points
    asked for, in order."""
    asked = []

    def point(where, folder, at):
        band, level = at
        asked.append(at)
        return at_vmid[band] + slope * (level - VMID), 100e-12
    monkeypatch.setattr(pfdcp.loop, "ring_point", point)
    return asked


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("code, at_vmid, band, runs", [
    # preset 3, counts 31 and 38: the search keeps band 3 and its spare point brackets 800 MHz
    (0b0001, {3: 790e6, 4: 960e6}, 3, 3),
    # preset 4, counts 40, 33 and 28: it walks down to band 3 past two spare points
    (0b0000, {4: 1000e6, 3: 830e6, 2: 700e6}, 3, 5),
    # preset 2 with a count of exactly 32 visits one band
    (0b0011, {2: 805e6}, 2, 2),
])
def test_searched_band_and_lock_point(monkeypatch, capsys, tmp_path, code, at_vmid, band, runs):
    monkeypatch.setattr(pfdcp.loop, "detector_code", lambda where, folder: code)
    asked = straight_rings(monkeypatch, at_vmid)
    found, pump, level, gain = pfdcp.searched(Corner, tmp_path)
    assert found == band and pump == search.PUMP_CODE[band]
    assert level == pytest.approx(VMID + (800e6 - at_vmid[band]) / 320e6, abs=1e-6)
    assert gain == pytest.approx(320e6)
    assert len(asked) == runs and len(set(asked)) == runs
    assert asked[0] == (search.preset(code), pytest.approx(VMID))
    printed = figures(capsys.readouterr().out)
    assert printed["band_used"] == band and printed["ring_runs"] == runs
    assert printed["pump_code"] == search.PUMP_CODE[band]


def test_searched_band_uses_the_logic_pump_table(monkeypatch, capsys, tmp_path):
    # the first cut's table gave band 2 code 3
    monkeypatch.setattr(pfdcp.loop, "detector_code", lambda where, folder: 0b0011)
    straight_rings(monkeypatch, {2: 805e6})
    assert pfdcp.searched(Corner, tmp_path)[1] == 2
    assert figures(capsys.readouterr().out)["pump_code"] == 2


def test_searched_band_that_misses_the_target_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pfdcp.loop, "detector_code", lambda where, folder: 0b0000)
    straight_rings(monkeypatch, {4: 700e6}, slope=100e6)
    with pytest.raises(MeasureError):
        pfdcp.searched(Corner, tmp_path)


def test_ring_points_run_one_at_a_time(monkeypatch, tmp_path):
    running, most, asked = [0], [0], []

    def point(where, folder, at):
        running[0] += 1
        most[0] = max(most[0], running[0])
        asked.append(at)
        running[0] -= 1
        return 700e6 + 100e6 * at[0], 0.0
    monkeypatch.setattr(pfdcp.loop, "ring_point", point)
    points = pfdcp.OneAtATime(Corner, tmp_path)
    assert points.run([(3, 0.8), (2, 0.8), (3, 0.8)]) == [1000e6, 900e6, 1000e6]
    assert points.run([(2, 0.8), (4, 0.8)]) == [900e6, 1100e6]
    assert asked == [(3, 0.8), (2, 0.8), (4, 0.8)] and most[0] == 1


# ----------------------------------------------------------------------
# pb_lockdet on the PFD's nets
# ----------------------------------------------------------------------

def ports(cell):
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def instance(deck, prefix):
    lines = [line.split() for line in deck.splitlines() if line.startswith(prefix)]
    assert len(lines) == 1, f"{len(lines)} instances {prefix}"
    return dict(zip(ports(lines[0][-1]), lines[0][1:-1]))


DECKS = ["pfdcp_static", "pfdcp_window", "pfdcp_spur"]


@pytest.mark.parametrize("name", DECKS)
def test_stage_ties_pb_lockdet_to_the_pfd(name):
    deck = sim.deck(name, Corner)
    pfd, lock = instance(deck, "XPFD0"), instance(deck, "XLOCK0")
    assert {net: lock[net] for net in ("ref", "fb", "up", "dn")} == {net: pfd[net] for net in ("ref", "fb", "up", "dn")}
    assert (lock["ref"], lock["fb"], lock["en"]) == ("ref0", "fb0", "vdd")


class Captured(Exception):
    pass


@pytest.mark.parametrize("run, name, vctrl", [("static", "pfdcp_static", "vctrl0"), ("spur", "pfdcp_spur", "vctrl"),
                                              ("window", "pfdcp_window", "vctrl")])
def test_every_stage_carries_pb_lockdet_and_the_pump(monkeypatch, tmp_path, run, name, vctrl):
    decks = []

    def capture(deck, *args, **kwargs):
        decks.append(deck)
        raise Captured
    monkeypatch.setattr(pfdcp, "held_runs", capture)
    monkeypatch.setattr(pfdcp.sim, "run", capture)
    calls = {"static": lambda: pfdcp.static(Corner, tmp_path, 2),
             "spur": lambda: pfdcp.spur_ripple(Corner, tmp_path, 2, 0.9, 0.0),
             "window": lambda: pfdcp.lock_window(Corner, tmp_path, 2)}
    with pytest.raises(Captured):
        calls[run]()
    assert instance(decks[0], "XLOCK0")["up"] == instance(decks[0], "XPFD0")["up"]

    # the pump the deck includes, on the run's code and control net
    assert re.findall(r'(?m)^\.include "(\w+_pump\.spice)"', decks[0]) == [f"{name}_pump.spice"]
    assert ('.include "pfdcp_spur_clock.spice"' in decks[0]) == (run == "spur")
    pump = instance((tmp_path / f"{name}_pump.spice").read_text(), "XCP0")
    assert [pump[net] for net in ("icp0", "icp1", "icp2", "vctrl")] == ["vss", "vdd", "vss", vctrl]
    assert {net: pump[net] for net in ("up", "upb", "dn", "dnb")} == \
        {net: instance(decks[0], "XPFD0")[net] for net in ("up", "upb", "dn", "dnb")}
    assert pump["ibias_cp"] == instance(decks[0], "XBIAS0")["ibias_cp"]


# ----------------------------------------------------------------------
# Decks against the bench's schedules
# ----------------------------------------------------------------------

def source_of(text, device):
    """The value of one source line, its continuation lines joined."""
    lines = [line for line in text.replace("\n+ ", " ").splitlines() if line.split()[:1] == [device]]
    assert len(lines) == 1, f"{len(lines)} lines {device}"
    return " ".join(lines[0].split()[3:])


def source(name, device):
    """One source line of a deck at 1.8 V."""
    return source_of((sim.DECKS / f"{name}.cir").read_text().replace("{vdd}", "1.8"), device)


def reference_clock(cycles):
    return pfdcp.clock_pwl([pfdcp.PERIOD / 2 + k * pfdcp.PERIOD for k in range(cycles)],
                           pfdcp.PERIOD / 2 - pfdcp.EDGE, 1.8)


@pytest.mark.parametrize("name, schedule", [("pfdcp_static", pfdcp.expand(pfdcp.SCHEDULE)),
                                            ("pfdcp_window", pfdcp.window_schedule()[0])])
def test_deck_clocks_are_the_bench_schedule(name, schedule):
    assert source(name, "VQC0") == pfdcp.fb_clock(schedule, 1.8)
    assert source(name, "VREF0") == reference_clock(len(schedule))


def test_spur_clock_at_the_locked_offset(tmp_path):
    cycles = pfdcp.SPUR_SETTLE_CYCLES + pfdcp.SPUR_CYCLES
    assert source("pfdcp_spur", "VREF0") == reference_clock(cycles)
    pfdcp.spur_clock(tmp_path, -104.3312345e-12, 0.918534, 1.8)
    clock, start = (tmp_path / "pfdcp_spur_clock.spice").read_text().splitlines()
    assert clock.split()[:3] == ["VQC0", "qcsrc0", "vss"]
    assert " ".join(clock.split()[3:]) == pfdcp.fb_clock([-104.3312345e-12] * cycles, 1.8)
    assert start == ".ic v(vctrl)=0.91853 v(xlpf.nz)=0.91853"
    # fb rises at the offset in the first and the last cycle
    rises = [float(word) for word in clock.split()[5::8]]
    assert rises[0] == pytest.approx(5e-9 - 104.33e-12, abs=1e-14)
    assert rises[-1] == pytest.approx(5e-9 + (cycles - 0.5) * 1e-8 - 104.3e-12, abs=1e-12)


@pytest.mark.parametrize("name, analysis", [
    ("pfdcp_static", pfdcp.transient(len(pfdcp.expand(pfdcp.SCHEDULE)), pfdcp.STATIC_TAIL)),
    ("pfdcp_window", pfdcp.transient(len(pfdcp.window_schedule()[0]), steps=pfdcp.WINDOW_STEPS_PER_PERIOD)),
    ("pfdcp_spur", pfdcp.transient(pfdcp.SPUR_SETTLE_CYCLES + pfdcp.SPUR_CYCLES))])
def test_hand_run_analysis_is_the_bench_one(name, analysis):
    def value(word):
        scale = {"p": 1e-12, "n": 1e-9}
        return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)

    text = (sim.DECKS / f"{name}.cir").read_text()
    hand = re.search(r"(?m)^\.tran (.*)$", text)[1].split()
    assert [value(word) for word in hand] == pytest.approx([float(word) for word in analysis.split()[1:]], rel=1e-9)


class SlowCorner(Corner):
    vdd = 1.71


@pytest.mark.parametrize("name", DECKS)
def test_corner_deck_writes_the_corner_vdd(name):
    text = pfdcp.corner_deck(name, SlowCorner)
    assert "VDD vdd 0 1.71\n" in text and "{" not in text
    assert source_of(text, "VRST0") == "PWL(0 0 2.5e-09 0 2.7e-09 1.71)"
    if name == "pfdcp_window":
        assert source_of(text, "VHOLD") == "0.8037"


def test_corner_deck_with_an_unknown_expression_fails(monkeypatch):
    monkeypatch.setattr(pfdcp.sim, "deck", lambda name, where: "VDD vdd 0 {vdd}\nVHALF half 0 {vdd/2}\n")
    with pytest.raises(pfdcp.BenchError, match="vdd/2"):
        pfdcp.corner_deck("pfdcp_static", SlowCorner)


def test_pump_code_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        pfdcp.pump(tmp_path, "pfdcp_static", 8, "vctrl0")


# ----------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------

def test_detrended_tone_of_ramp_and_sine():
    t = np.linspace(0, 160e-9, 16001)
    v = 0.9 + 2e4 * t + 1e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert pfdcp.measure.tone(t, pfdcp.detrended(t, v), 100e6) == pytest.approx(1e-3, rel=0.02)


def test_detrended_rejects_garbled():
    with pytest.raises(MeasureError):
        pfdcp.detrended([0, 1e-9], [0.9])


def test_code_nets():
    assert pfdcp.code_nets(2) == "vss vdd vss"
    assert pfdcp.code_nets(6) == "vss vdd vdd"
    with pytest.raises(ValueError):
        pfdcp.code_nets(8)


# ----------------------------------------------------------------------
# Mismatch switch
# ----------------------------------------------------------------------

class Header:
    def __init__(self, path):
        self.header = path


def test_mismatch_sample_reads_the_switch(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert pfdcp.mismatch_sample(Header(path))
    path.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert not pfdcp.mismatch_sample(Header(path))


def test_mismatch_sample_without_switch_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(pfdcp.BenchError):
        pfdcp.mismatch_sample(Header(path))
    path.write_text("* tt\n.param MC_MM_SWITCH=maybe\n")
    with pytest.raises(pfdcp.BenchError):
        pfdcp.mismatch_sample(Header(path))


# ----------------------------------------------------------------------
# Lock window
# ----------------------------------------------------------------------

SIZES = [0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9]


def test_window_edge_of_a_clean_ladder():
    slips = [False, False, False, True, True, True]
    assert pfdcp.window_edge(SIZES, slips) == (pytest.approx(0.65e-9), 0)
    assert pfdcp.window_edge(SIZES[::-1], slips[::-1]) == (pytest.approx(0.65e-9), 0)


def test_window_edge_counts_a_wrong_decision():
    edge, wrong = pfdcp.window_edge(SIZES, [False, True, False, False, True, True])
    assert wrong == 1
    assert edge == pytest.approx(0.75e-9)


def test_window_edge_needs_both_decisions():
    with pytest.raises(MeasureError):
        pfdcp.window_edge(SIZES, [True] * 6)
    with pytest.raises(MeasureError):
        pfdcp.window_edge(SIZES, [False] * 6)
    with pytest.raises(MeasureError):
        pfdcp.window_edge(SIZES[:-1], [False, True] * 3)
    with pytest.raises(MeasureError):
        pfdcp.window_edge([0.4e-9, -0.5e-9], [False, True])


def test_window_decisions_by_side():
    errors = [0.0, 0.5e-9, 1.0e-9, 1.5e-9, 0.01e-9, -0.5e-9, -0.9e-9, -1.3e-9]
    sides = [0, 1, 1, 1, 0, -1, -1, -1]
    slips = [False, False, True, True, False, False, False, True]
    late, early, wrong = pfdcp.window_decisions(errors, slips, sides)
    assert late == pytest.approx(0.75e-9)
    assert early == pytest.approx(1.1e-9)
    assert wrong == 0
    # a slip at zero error and a late cycle that missed both count
    slips = [True, False, True, False, False, False, False, True]
    assert pfdcp.window_decisions(errors, slips, sides)[2] == 2


def test_window_decisions_reject_a_wrong_sign():
    with pytest.raises(MeasureError):
        pfdcp.window_decisions([0.0, -0.5e-9, 1e-9, -0.5e-9, -1e-9], [False] * 2 + [True] + [False, True],
                               [0, 1, 1, -1, -1])


def test_window_schedule_brackets_the_limits():
    offsets, sides = pfdcp.window_schedule()
    late = [offset - pfdcp.WINDOW_ZERO for offset, side in zip(offsets, sides) if side == 1]
    early = [pfdcp.WINDOW_ZERO - offset for offset, side in zip(offsets, sides) if side == -1]
    for ladder in (late, early):
        assert min(ladder) < 0.5e-9 - 40e-12 and max(ladder) > 1.5e-9 + 40e-12
        assert max(np.diff(sorted(ladder))) <= 100e-12 + 1e-15
    assert sides.count(0) >= 2


# ----------------------------------------------------------------------
# Static sweep runs
# ----------------------------------------------------------------------

def square(t, rises, vdd=1.8, edge=50e-12):
    """Clock rising at each of rises and high for a quarter period."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, vdd * np.clip((t - rise) / edge, 0, 1) * (t < rise + pfdcp.PERIOD / 4))
    return v


def held_run(error, up=6e-6, down=5.7e-6, delay=100e-12):
    """Waveforms of one held control voltage for a pump whose charge is zero at `error`."""
    schedule = pfdcp.expand(pfdcp.SCHEDULE)
    t = np.linspace(0, (len(schedule) + pfdcp.STATIC_TAIL) * pfdcp.PERIOD, 200001)
    references = [pfdcp.PERIOD / 2 + k * pfdcp.PERIOD for k in range(len(schedule))]
    feedback = [edge + offset + delay for edge, offset in zip(references, schedule)]
    current = np.zeros_like(t)
    for edge, late in zip(references, feedback):
        offset = late - edge - error
        gain = up if offset > 0 else down
        # the cycle's charge as a 1 ns pulse
        current += np.where((t >= edge + 2e-9) & (t < edge + 3e-9), gain * offset / 1e-9, 0.0)
    return {"time": t, "v(ref0)": square(t, references), "v(fb0)": square(t, feedback), "i(VHOLD0)": current}


class Where:
    vdd = 1.8


@pytest.mark.parametrize("error", [-30e-12, 45e-12])
def test_sweep_point_of_a_known_pump(error):
    # Equal currents keep the charge linear across its zero, which the interpolation assumes
    point = pfdcp.sweep_point(Where, held_run(error, down=6e-6))
    assert point["error"] == pytest.approx(error, abs=1e-12)
    assert point["delay"] == pytest.approx(100e-12, abs=1e-12)


def test_sweep_point_pump_currents():
    point = pfdcp.sweep_point(Where, held_run(20e-12, delay=150e-12))
    assert point["up"] == pytest.approx(6e-6, rel=1e-3)
    assert point["down"] == pytest.approx(5.7e-6, rel=1e-3)
    assert point["delay"] == pytest.approx(150e-12, abs=1e-12)


def test_sweep_point_needs_every_edge():
    waves = held_run(0.0)
    cut = waves["time"] < (pfdcp.LEAD_CYCLES + 3) * pfdcp.PERIOD
    waves["v(fb0)"] = np.where(cut, waves["v(fb0)"], 0.0)
    with pytest.raises(MeasureError):
        pfdcp.sweep_point(Where, waves)


def test_held_runs_restart_at_each_level(tmp_path):
    deck = "V1 in 0 0\nR1 in out 1k\nC1 out 0 1p"
    runs = pfdcp.held_runs(deck, tmp_path, "rc", ["v(out)"], ".tran 0.1n 10n", "V1", [0.5, 1.5])
    assert [run["v(out)"][0] for run in runs] == [pytest.approx(0.5, abs=1e-6), pytest.approx(1.5, abs=1e-6)]
    assert [run["v(out)"][-1] for run in runs] == [pytest.approx(0.5, abs=1e-6), pytest.approx(1.5, abs=1e-6)]


def test_held_runs_fail_on_a_garbled_deck(tmp_path):
    with pytest.raises(SimError):
        pfdcp.held_runs("V1 in 0 0\nX1 in out nosuch", tmp_path, "bad", ["v(out)"], ".tran 0.1n 1n", "V1", [1.0])
    with pytest.raises(SimError):
        pfdcp.held_runs("V1 in 0 0\nR1 in out 1k\nC1 out 0 1p", tmp_path, "missing", ["v(nowhere)"],
                        ".tran 0.1n 1n", "V1", [1.0])
