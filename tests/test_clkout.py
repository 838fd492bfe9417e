# ----------------------------------------------------------------------
# test_clkout.py   Known answers for the clkout bench
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import clkout  # noqa: E402
from clkout import BenchError  # noqa: E402
from pentaband import search  # noqa: E402
from pentaband.measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
START = 20e-9
STEP = 5e-12
SET_DELAY = 0.4e-9


def level_at(points, x):
    """Value of a sequence waveform at x, as the B-source pwl() gives it."""
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return float(np.interp(x, xs, ys))


def gate_record(plan, high_share=0.5, extra=None, start=START):
    """CLK of an ideal gate: each ring cycle that starts while the gate has been open for two
    periods makes one pulse, and no cycle starts one within a period of a close."""
    stop = start + plan.end * PERIOD
    t = np.arange(0, stop, STEP)
    clk = np.zeros_like(t)
    for cycle in np.arange(start, stop - PERIOD, PERIOD):
        x = (cycle - start) / PERIOD
        open_now = all(level_at(plan.clk_en, back) > 0.5 and level_at(plan.reflost, back) < 0.5
                       for back in np.linspace(x - 2, x, 9))
        if open_now:
            rise = cycle + SET_DELAY
            clk[(t >= rise) & (t < rise + high_share * PERIOD)] = VDD
    if extra is not None:
        begin, width = extra
        clk[(t >= begin) & (t < begin + width)] = VDD
    return t, clk


# ----------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------

def transistor_plan():
    return clkout.sequence(0, 0.16, steady=True, band_change=True, stop=True)


def sweep_plan():
    return clkout.sequence(clkout.PAIRS, 0.16, steady=True)


def test_every_kind_of_event_falls_in_every_quarter():
    plan = sweep_plan()
    enable = [x for x, level in plan.clk_en[1:-1:2]]
    lost = [x for x, level in plan.reflost[1:-1:2]]
    opens, closes = enable[0:8:2], enable[1:8:2]
    lost_closes, lost_opens = lost[0::2], lost[1::2]
    for events in (opens, closes, lost_closes, lost_opens):
        assert len(events) == 4
        assert sorted(round(x % 1, 2) for x in events) == [0.0, 0.25, 0.5, 0.75]


def test_top_case_puts_opens_and_closes_in_every_quarter():
    plan = clkout.sequence(clkout.PAIRS_TOP, 0.16)
    events = [x for x, _ in plan.clk_en[1:-1:2]] + [x for x, _ in plan.reflost[1:-1:2]]
    closes = [close for close, _ in plan.closed[1:-1]]
    opens = [open_at for _, open_at in plan.closed[:4]]
    assert sorted(round(x % 1, 2) for x in closes) == [0.0, 0.25, 0.5, 0.75]
    assert sorted(round(x % 1, 2) for x in opens) == [0.0, 0.25, 0.5, 0.75]
    assert len(events) > 8
    assert plan.steady is None
    assert level_at(plan.ring_en, 10) == 1


def test_band_moves_and_ring_stops_only_with_the_gate_closed():
    plan = transistor_plan()
    changes = [x for x, _ in plan.flip[1:-1:2]] + [x for x, _ in plan.ring_en[1:-1:2]]
    assert len(changes) == 4
    for x in changes:
        assert level_at(plan.clk_en, x - 1.8) == 0
        assert level_at(plan.clk_en, x + 0.2) == 0
    assert level_at(plan.ring_en, plan.end) == 1
    assert level_at(plan.flip, plan.end) == 0
    assert level_at(plan.flip, (changes[0] + changes[1]) / 2) == 1
    assert plan.steady == (3, 3 + clkout.DUTY_PERIODS + 0.25)


def test_sweeps_move_neither_band_nor_ring():
    for plan in (sweep_plan(), clkout.sequence(clkout.PAIRS_TOP, 0.16), clkout.sequence(0, 0.16)):
        assert len(plan.flip) == 2
        assert len(plan.ring_en) == 2 and level_at(plan.ring_en, plan.end / 2) == 1


def test_sequence_ends_closed_with_reflost_low():
    for plan in (transistor_plan(), sweep_plan(), clkout.sequence(clkout.PAIRS_TOP, 0.16), clkout.sequence(0, 0.16)):
        assert level_at(plan.clk_en, plan.end) == 0
        assert level_at(plan.reflost, plan.end) == 0
        assert level_at(plan.clk_en, -5) == 0


def case_points(line):
    """Points of the pwl() on the case's periods in one B-source of the ring deck."""
    found = re.search(r"pwl\(\(v\(clock1\) / v\(period1\)\), ([^)]*)\)", line)
    return [float(word) for word in found[1].split(",")]


def kept(points):
    """The points of a 0/1 waveform of a sequence, flat, each repeated time once."""
    return [value for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]
            for value in point]


def test_ring_deck_runs_the_case():
    lines = {line.split()[0]: line for line in (clkout.sim.DECKS / "clkout.cir").read_text().splitlines()
             if line.startswith(("B", "V"))}
    case = clkout.CASE
    assert case_points(lines["BCLKEN"]) == pytest.approx(kept(case.clk_en))
    assert case_points(lines["BLOST"]) == pytest.approx(kept(case.reflost))
    assert case_points(lines["BRINGEN"]) == pytest.approx(kept(case.ring_en))
    for bit in range(4):
        assert case_points(lines[f"BBAND{bit}"]) == pytest.approx(kept(case.flip))
    assert "pwl(time*1e9, 0,0, 1,0, 1.2,1)" in lines["BRINGEN"]
    assert clkout.POWER_UP_S == 1e-9 and clkout.EDGE_S == 200e-12
    assert lines["VPERIOD1"].split()[-1] == f"{1e9 / clkout.TARGET_HZ:.6g}"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_clean_gate_has_no_runt_no_fault_and_half_duty():
    for plan in (transistor_plan(), sweep_plan()):
        runts, faults, duty = clkout.figures(*gate_record(plan), VDD, PERIOD, START, plan)
        assert (runts, faults) == (0, 0)
        assert duty == pytest.approx(50, abs=0.5)


def test_duty_known_and_not_inverted():
    for plan in (transistor_plan(), sweep_plan()):
        _, _, low = clkout.figures(*gate_record(plan, 0.45), VDD, PERIOD, START, plan)
        _, _, high = clkout.figures(*gate_record(plan, 0.55), VDD, PERIOD, START, plan)
        assert low == pytest.approx(45, abs=0.5)
        assert high == pytest.approx(55, abs=0.5)


def test_top_case_gives_no_duty():
    plan = clkout.sequence(clkout.PAIRS_TOP, 0.16)
    runts, faults, duty = clkout.figures(*gate_record(plan), VDD, PERIOD, START, plan)
    assert (runts, faults, duty) == (0, 0, None)


def test_sliver_while_running_is_a_runt_and_not_a_fault():
    plan = sweep_plan()
    t, clk = gate_record(plan, extra=(START + 36.6 * PERIOD, 0.3e-9))
    runts, faults, _ = clkout.figures(t, clk, VDD, PERIOD, START, plan)
    assert runts >= 1
    assert faults == 0


def test_pulse_inside_a_closed_interval_is_a_fault():
    plan = sweep_plan()
    close, open_at = plan.closed[3]
    t, clk = gate_record(plan, extra=(START + (close + 3.4) * PERIOD, 0.6e-9))
    _, faults, _ = clkout.figures(t, clk, VDD, PERIOD, START, plan)
    assert faults == 1


def test_clk_high_from_power_up_is_a_fault():
    plan = sweep_plan()
    t, clk = gate_record(plan, extra=(0.0, 10e-9))
    _, faults, _ = clkout.figures(t, clk, VDD, PERIOD, START, plan)
    assert faults == 1


def test_clk_stuck_high_through_two_closed_intervals_counts_two():
    plan = sweep_plan()
    t, clk = gate_record(plan)
    for close, open_at in (plan.closed[2], plan.closed[9]):
        clk[(t > START + close * PERIOD) & (t < START + (open_at + 1) * PERIOD)] = VDD
    _, faults, _ = clkout.figures(t, clk, VDD, PERIOD, START, plan)
    assert faults == 2


def test_clk_stuck_high_throughout_fails():
    plan = sweep_plan()
    t, _ = gate_record(plan)
    clk = np.full_like(t, VDD)
    clk[:10] = 0
    with pytest.raises((BenchError, MeasureError)):
        clkout.figures(t, clk, VDD, PERIOD, START, plan)


def test_gate_that_never_opens_fails():
    plan = sweep_plan()
    t, clk = gate_record(plan)
    with pytest.raises(BenchError):
        clkout.figures(t, np.zeros_like(clk), VDD, PERIOD, START, plan)


def test_missing_or_garbled_waveform_fails():
    plan = sweep_plan()
    with pytest.raises(BenchError):
        clkout.figures(np.array([0.0]), np.array([0.0]), VDD, PERIOD, START, plan)
    t, clk = gate_record(plan)
    with pytest.raises(BenchError):
        clkout.figures(t, clk, VDD, 0.0, START, plan)
    clk[100] = np.nan
    with pytest.raises(MeasureError):
        clkout.figures(t, clk, VDD, PERIOD, START, plan)


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(Exception):
        clkout.main()


# ----------------------------------------------------------------------
# Replayed ring
# ----------------------------------------------------------------------

def ring_record(periods, step=5e-12, delay=0.5):
    """ph0 and ph4 of a ring whose cycles last `periods` in turn, ph4 `delay` of a cycle behind
    ph0, with 100 ps edges."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    t = np.arange(0, edges[-1], step)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(periods) - 1)
    share = (t - edges[index]) / np.asarray(periods)[index]

    def square(x):
        x = x % 1
        return VDD * np.clip(np.minimum(x, 0.5 - x) / 0.08 + 0.5, 0, 1)

    return t, square(share), square(share - delay)


def ring_cycle(t, ph0, ph4, begin, end):
    found = clkout.cycle(t, ph0, {"ph0": ph0, "ph4": ph4}, VDD, begin, end)
    return found.times, found.waves["ph0"], found.waves["ph4"], found.period


def test_cycle_takes_the_last_whole_period_with_ph0_low_at_its_start():
    t, ph0, ph4 = ring_record([1.0e-9] * 5 + [1.25e-9] * 6)
    times, wave0, wave4, period = ring_cycle(t, ph0, ph4, 0, t[-1])
    assert period == pytest.approx(1.25e-9, rel=1e-3)
    assert times[0] == 0 and times[-1] == pytest.approx(period)
    assert np.all(np.diff(times) > 0)
    assert wave0[0] == pytest.approx(0, abs=0.05) and wave4[0] == pytest.approx(VDD, abs=0.05)
    assert wave0[0] == wave0[-1] and wave4[0] == wave4[-1]
    high = times[wave0 > VDD / 2]
    assert high[-1] - high[0] == pytest.approx(period / 2, rel=0.05)
    early = ring_cycle(t, ph0, ph4, 0, 4.6e-9)
    assert early[3] == pytest.approx(1.0e-9, rel=1e-3)


def test_cycle_keeps_ph4_behind_ph0():
    t, ph0, ph4 = ring_record([1.25e-9] * 6, delay=0.25)
    times, wave0, wave4, period = ring_cycle(t, ph0, ph4, 0, t[-1])
    rise0 = clkout.measure.crossings(times, wave0, VDD / 2, "rise")[0]
    rise4 = clkout.measure.crossings(times, wave4, VDD / 2, "rise")[0]
    assert (rise4 - rise0) % period == pytest.approx(0.25 * period, rel=0.05)


def test_cycle_without_three_falls_fails():
    t, ph0, ph4 = ring_record([1.25e-9] * 6)
    with pytest.raises(BenchError):
        ring_cycle(t, ph0, ph4, 0, 2.6e-9)
    with pytest.raises(BenchError):
        ring_cycle(t, np.zeros_like(t), ph4, 0, t[-1])


def test_switches_of_the_sweep():
    plan = sweep_plan()
    ups, downs = clkout.switches(plan.reflost)
    assert ups == [26.25, 32.0, 37.75, 43.5]
    assert downs == [28.75, 34.5, 40.25, 46.0]
    ups, downs = clkout.switches(plan.clk_en)
    assert ups == [0.0, 5.75, 11.5, 17.25, 23.0]
    assert downs == [3.25, 9.0, 14.75, 20.5, 55.25]


RING_NETLIST = """
.subckt pb_ring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
XP7 n1 p0 tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=4 m=4
XP0 bph0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=1 m=1
XP1 bph0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1
XP2 ph0 bph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=2 m=2
XP3 vss bph0 ph0 vss sky130_fd_pr__nfet_01v8 w=0.6
+ l=0.15 mult=2 m=2
XP4 bph4 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=1 m=1 $ light load
XP5 bph4 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1
XP6 ph4 bph4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=2 m=2
XP8 ph4 bph4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=2 m=2
X9 p0 c1p0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
* bph0 comment line
Cw1 bph0 ph0 5e-16
Cw2 ph0 tp0 2e-16
Cw3 p0 n1 3e-16
Cw4 vdd ph4 4e-16
.ends pb_ring
"""


def test_phase_buffers_copy_both_stages_and_their_wiring():
    inputs, lines = clkout.phase_buffers(RING_NETLIST)
    assert inputs == {0: "p0", 4: "n0"}
    devices = [line for line in lines if line.startswith("XBUF")]
    assert len(devices) == 8
    assert "XBUFP0 bph0 ring_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=1 m=1" in lines
    assert "XBUFP3 low bph0 ph0 low sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=2 m=2" in lines
    assert "XBUFP4 bph4 ring_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=1 m=1" in lines
    assert not any(line.startswith("XBUFP7") or line.startswith("XBUF9") for line in lines)
    capacitors = sorted(line for line in lines if line.startswith("CBUF"))
    assert capacitors == ["CBUFw1 bph0 ph0 5e-16", "CBUFw2 ph0 low 2e-16", "CBUFw4 vdd ph4 4e-16"]


DIVIDER_NETLIST = """
.subckt pb_div8 clk rst fb vdd vss
XMP2  n1   clk  s1   vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 $ small clk load
XMN4  half clk  s4   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMNR  n2   rst  vss  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XQ2   half  q2b rst_n vss vss vdd vdd q2 q2b    sky130_fd_sc_hd__dfrbp_1
CW_n1    n1    vss 1.6f  $ 3 um
CW_q2    q2    vss 2f
.ends pb_div8
"""


def test_transistor_copy_keeps_the_transistors_and_their_wiring():
    lines = clkout.transistor_copy(DIVIDER_NETLIST, "pb_div8", {"clk": "ph0", "rst": "low", "vdd": "vdd", "vss": "low"}, "div_")
    assert lines == [
        "XDIV_MP2 div_n1 ph0 div_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84",
        "XDIV_MN4 div_half ph0 div_s4 low sky130_fd_pr__nfet_01v8 L=0.15 W=0.84",
        "XDIV_MNR div_n2 low low low sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "CDIV_W_n1 div_n1 low 1.6f",
    ]
    with pytest.raises(BenchError):
        clkout.transistor_copy(DIVIDER_NETLIST, "pb_div9", {}, "div_")
    with pytest.raises(BenchError):
        clkout.transistor_copy(DIVIDER_NETLIST.replace("fet", "cell"), "pb_div8", {}, "div_")


def test_phase_buffers_without_a_buffer_fail():
    with pytest.raises(BenchError):
        clkout.phase_buffers(RING_NETLIST.replace("XP2 ph0", "XP2 ph9"))
    with pytest.raises(BenchError):
        clkout.phase_buffers(RING_NETLIST.replace("XP1 bph0 p0", "XP1 bph0 n0"))
    with pytest.raises(BenchError):
        clkout.phase_buffers(RING_NETLIST.replace("pb_ring", "pb_other"))


def test_replay_deck_repeats_the_cycle_through_the_buffers_and_starts_the_sequence_late():
    where = clkout.sim.Corner("tt", "tt", 1.8, 27, "", Path("header.spice"), Path("cells.spice"))
    t, ph0, ph4 = ring_record([1.25e-9] * 6)
    ring = clkout.cycle(t, ph0, {"ph0": ph0, "ph4": ph4, "p0": ph0, "n0": ph4}, VDD, 0, t[-1])
    period = ring.period
    plan = clkout.sequence(clkout.PAIRS_TOP, 0.16)
    buffers = clkout.phase_buffers(RING_NETLIST)
    deck = clkout.replay_deck(where, ring, plan, buffers, spare=2)
    assert f"{period * 1e9:.9g}*floor(time*1e9/{period * 1e9:.9g})" in deck
    assert deck.count("= pwl(") == 2
    for name, level in (("BRING_P0 ring_p0", 0), ("BRING_N0 ring_n0", VDD)):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        first_value = float(line.split("),")[1].split(",")[1])
        assert first_value == pytest.approx(level, abs=0.05)
    assert "XOUT    ph0 ph4 clk_en reflost clk vdd low pb_clkout" in deck
    assert "pb_div8" not in deck
    assert all(line in deck for line in buffers[1])
    values = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("VCLK_EN_")}
    assert values["VCLK_EN_UP0"] == pytest.approx(clkout.LEAD * period * 1e9)
    assert values["VCLK_EN_DOWN0"] == pytest.approx((clkout.LEAD + clkout.OPEN_FOR) * period * 1e9)
    assert len(values) == 2 * 3 + 2 * 2
    assert values["VCLK_EN_UP4"] == values["VCLK_EN_DOWN4"] == 1e6
    source = next(line for line in deck.splitlines() if line.startswith("BCLK_EN"))
    assert source.count("+min(") == 5 and source.count("-min(") == 5
    assert "+min(max((time*1e9 - v(clk_en_up0))/0.2" in source
    assert "-min(max((time*1e9 - v(clk_en_down0))/0.2" in source


def test_ring_deck_has_spare_ramps_for_the_closes_on_the_ring():
    where = clkout.sim.Corner("tt", "tt", 1.8, 27, "", Path("header.spice"), Path("cells.spice"))
    deck = clkout.deck(where, 4, 0.85)
    lost = next(line for line in deck.splitlines() if line.startswith("BLOST"))
    assert lost.count("v(reflost_up0)") == lost.count("v(reflost_down0)") == 1
    assert "v(reflost_up1)" not in lost
    assert lost.startswith("BLOST   reflost_s 0 V = max(vdd_level*pwl(")
    assert "VREFLOST_UP0 reflost_up0 0 DC 1000000" in deck
    assert '.include "header.spice"' in deck and ".tran" not in deck and ".control" not in deck


def test_ring_deck_sets_band_vctrl_and_leaves_the_case_unarmed():
    where = clkout.sim.Corner("tt", "tt", 1.8, 27, "", Path("header.spice"), Path("cells.spice"))
    deck = clkout.deck(where, 2, 0.90449999)
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)", deck))
    assert params["vctrl"] == "0.9045"
    assert [params[f"bit{bit}"] for bit in range(4)] == ["1", "1", "0", "0"]
    assert params["arm"] == "0"
    assert "VARM1    arm1    0 DC {arm}" in deck


def test_replay_deck_drops_the_sources_for_a_run_by_hand(tmp_path, monkeypatch):
    where = clkout.sim.Corner("tt", "tt", 1.8, 27, "", Path("header.spice"), Path("cells.spice"))
    t, ph0, ph4 = ring_record([1.25e-9] * 6)
    ring = clkout.cycle(t, ph0, {"ph0": ph0, "ph4": ph4, "p0": ph0, "n0": ph4}, VDD, 0, t[-1])
    plan = clkout.sequence(clkout.PAIRS_TOP, 0.16)
    buffers = clkout.phase_buffers(RING_NETLIST)
    deck = clkout.replay_deck(where, ring, plan, buffers)
    assert not re.search(r"(?im)^(VPH0|VPH4|VCLKEN|VLOST)\s", deck)
    assert deck.count("clk_en_s clk_en") == 1

    # a deck that lost one of them fails
    monkeypatch.setattr(clkout.sim, "DECKS", tmp_path)
    text = (clkout.sim.ROOT / "benches" / "decks" / "clkout_replay.cir").read_text()
    (tmp_path / "clkout_replay.cir").write_text(re.sub(r"(?m)^VLOST.*\n", "", text))
    with pytest.raises(clkout.BenchError, match="3 of the 4"):
        clkout.replay_deck(where, ring, plan, buffers)


# ----------------------------------------------------------------------
# Phase buffers and rises on the ring
# ----------------------------------------------------------------------

def test_buffer_delays_known_and_each_edge_apart():
    t = np.arange(0, 20e-9, 2e-12)
    source = VDD * ((t % PERIOD) < PERIOD / 2)
    target = np.interp(t - 60e-12, t, source)
    target = np.where((t % PERIOD) > PERIOD / 2, np.interp(t - 90e-12, t, source), target)
    delays = clkout.buffer_delays(t, [(source, target)], VDD, 2e-9, 18e-9)
    assert delays[0] == pytest.approx(60e-12, abs=3e-12)
    assert delays[1] == pytest.approx(90e-12, abs=3e-12)
    with pytest.raises(BenchError):
        clkout.buffer_delays(t, [(source, np.zeros_like(t))], VDD, 2e-9, 18e-9)


def test_fine_crossings_beat_straight_lines_on_coarse_steps():
    for phase in np.linspace(0, 25e-12, 6):
        t = np.arange(0, 1e-9, 25e-12) + phase
        v = 0.9 + 0.9 * np.tanh((t - 0.5e-9) / 30e-12)
        found = clkout.fine_crossings(t, v, VDD / 2)
        assert len(found) == 1
        assert found[0] == pytest.approx(0.5e-9, abs=0.35e-12)
    falling = 0.9 - 0.9 * np.tanh((t - 0.5e-9) / 30e-12)
    assert len(clkout.fine_crossings(t, falling, VDD / 2)) == 0


def test_next_rise_takes_alternate_periods_and_their_drift():
    periods = [1.250e-9, 1.254e-9] * 4
    drift = 0.5e-12
    periods = [period + drift * index for index, period in enumerate(periods)]
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    known, later = rises[:6], rises[6:]
    assert clkout.next_rise(known, known[-1] + 0.1e-9) == pytest.approx(later[0], abs=0.05e-12)
    assert clkout.next_rise(known, later[0] + 0.1e-9) == pytest.approx(later[1], abs=0.05e-12)
    with pytest.raises(BenchError):
        clkout.next_rise(known[:4], known[-1])
    with pytest.raises(BenchError):
        clkout.next_rise(np.array([0, 2.8e-9, 4.05e-9, 5.3e-9, 6.55e-9]), 7e-9)


def gated_record(close, made, late=False, periods=12):
    """ph0 and CLK of a ring whose rises come every PERIOD from 0.1 ns; CLK pulses on every rise
    but the one LAST_RISE after the first past `close` when made is False, and those after it up to
    the fourth, unless late."""
    t = np.arange(0, periods * PERIOD, STEP)
    share = ((t - 0.1e-9) % PERIOD) / PERIOD
    ph0 = VDD * (share < 0.5)
    rises = 0.1e-9 + PERIOD * np.arange(periods)
    first = int(np.argmax(rises >= close))
    clk = np.zeros_like(t)
    for index, rise in enumerate(rises):
        step = index - first
        if step == clkout.LAST_RISE and not made:
            continue
        if clkout.LAST_RISE < step < 4 and not late:
            continue
        clk[(t >= rise + SET_DELAY) & (t < rise + SET_DELAY + PERIOD / 2)] = VDD
    return t, ph0, clk


def test_try_outcome_reads_pulse_none_and_late_pulses():
    close = 0.1e-9 + 3 * PERIOD - 0.3e-9
    for made in (True, False):
        t, ph0, clk = gated_record(close, made)
        assert clkout.try_outcome(t, ph0, clk, VDD, close) == (True, made, False)
    t, ph0, clk = gated_record(close, False, late=True)
    assert clkout.try_outcome(t, ph0, clk, VDD, close) == (True, False, True)
    short = t < close + 2.5 * PERIOD
    assert clkout.try_outcome(t[short], ph0[short], clk[short], VDD, close)[2] is None
    with pytest.raises(BenchError):
        clkout.try_outcome(t, ph0, clk, VDD, t[-1] - 0.1e-9)


def test_try_outcome_takes_the_period_at_the_close():
    # a long stretch at a slower ring before the close must not widen the pulse windows
    close = 0.1e-9 + 3 * PERIOD - 0.3e-9
    t, ph0, clk = gated_record(close, False)
    slow = np.arange(-40 * 1.8 * PERIOD, 0, STEP)
    ph0 = np.concatenate([VDD * ((slow % (1.8 * PERIOD)) < 0.9 * PERIOD), ph0])
    clk = np.concatenate([np.zeros_like(slow), clk])
    t = np.concatenate([slow, t])
    assert clkout.try_outcome(t, ph0, clk, VDD, close) == (True, False, False)


def test_edge_search_brackets_the_edge_from_either_side_despite_a_bias():
    for edge, start, bias in ((322.4e-12, 323.8e-12, 0.0), (327.1e-12, 322.3e-12, 1.3e-12), (318.0e-12, 323.0e-12, -0.8e-12)):
        asked = []

        def attempt(offset, edge=edge, bias=bias):
            asked.append(offset)
            return offset + bias, offset + bias < edge

        low, high = clkout.edge_search(attempt, start, (0.02 * PERIOD, 0.98 * PERIOD))
        assert low < edge < high
        assert high - low <= clkout.RING_RESOLUTION_S
        assert len(asked) <= clkout.RING_TRIES


def test_edge_search_out_of_tries_keeps_its_bracket():
    answers = iter([(320e-12, True), (323e-12, False)] + [(319e-12, True), (324e-12, False)] * 5)
    low, high = clkout.edge_search(lambda offset: next(answers), 321e-12, (0.02 * PERIOD, 0.98 * PERIOD))
    assert (low, high) == (pytest.approx(320e-12), pytest.approx(323e-12))


def test_edge_search_that_never_crosses_fails():
    for answer in (True, False):
        with pytest.raises(BenchError):
            clkout.edge_search(lambda offset, answer=answer: (offset, answer), 300e-12, (0.02 * PERIOD, 0.98 * PERIOD))


def bare_window(clk_pulses, first_rise=0.1e-9):
    """A Window around a made-up CLK record, with one pulse at each listed rise."""
    window = object.__new__(clkout.Window)
    window.vdd, window.period, window.first_rise = VDD, PERIOD, first_rise
    window.plan = sweep_plan()
    t = np.arange(0, 120e-9, STEP)
    clk = np.zeros_like(t)
    for rise in clk_pulses:
        clk[(t > rise + SET_DELAY) & (t < rise + SET_DELAY + PERIOD / 2)] = VDD
    window.parts = [(t, clk)]
    window.tries = []
    return window


class Altered:
    def __init__(self):
        self.values = {}

    def alter(self, device, value):
        self.values[device] = value


def test_window_takes_its_try_ramps_again_and_holds_the_gate_with_the_next():
    window = bare_window([])
    window.run = Altered()
    window.spare = {("clk_en", "up"): 5, ("clk_en", "down"): 5, ("reflost", "up"): 4, ("reflost", "down"): 4}
    window.move("reflost", 1e-9, 2e-9)
    window.move("reflost", 3e-9, 4e-9)
    window.move("clk_en", 6e-9, 5e-9)
    window.switch("clk_en", "up", 7e-9)
    window.switch("clk_en", "down", 8e-9)
    assert window.run.values == {"vreflost_up4": pytest.approx(3), "vreflost_down4": pytest.approx(4),
                                 "vclk_en_up5": pytest.approx(6), "vclk_en_down5": pytest.approx(5),
                                 "vclk_en_up6": pytest.approx(7), "vclk_en_down6": pytest.approx(8)}


def test_align_times_the_tries_on_the_replayed_ph0():
    window = bare_window([], first_rise=0.1e-9)
    t = np.arange(0, 20e-9, STEP)
    ph0 = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * (t - 0.337e-9) / PERIOD) / 0.2)
    window.records = [{"time": t, "v(ph0)": ph0}]
    window.align()
    assert (window.first_rise - 0.337e-9) % PERIOD == pytest.approx(0, abs=1e-12)
    assert window.next_rise(5.0e-9) == pytest.approx(0.337e-9 + 4 * PERIOD, abs=1e-12)
    window.records = [{"time": t, "v(ph0)": np.zeros_like(t)}]
    with pytest.raises(BenchError):
        window.align()


def test_bracket_from_the_sweep_closes():
    # the second ph0 rise after a REFLOST close makes no pulse once the close leads the first by
    # 0.3 periods, and the first always makes one
    lead = clkout.LEAD * PERIOD
    closes = [lead + x * PERIOD for x in clkout.switches(sweep_plan().reflost)[0]]
    rises = 0.1e-9 + PERIOD * np.arange(90)
    offsets, blocked = [], []
    for close in closes:
        first = rises[rises > close][0]
        offsets.append((first - close) / PERIOD)
        if offsets[-1] > 0.3:
            blocked.append(rises[rises > close][clkout.LAST_RISE])
    window = bare_window([rise for rise in rises if rise not in blocked])
    low, high = window.bracket("reflost")
    assert low == pytest.approx(max(x for x in offsets if x < 0.3))
    assert high == pytest.approx(min(x for x in offsets if x > 0.3))
    assert high - low == pytest.approx(0.25)


def test_bisection_closes_in_on_the_edge_from_either_side():
    for edge in (0.2037, 0.7113):
        window = object.__new__(clkout.Window)
        window.period = PERIOD
        window.tries = []
        window.pulse_after = lambda name, rise, offset: offset < edge
        low, high, _ = window.bisect("reflost", 0.02, 0.98, 7, 0.0)
        assert low < edge < high
        assert high - low == pytest.approx(0.96 / 2 ** 7)


def test_search_that_never_crosses_the_edge_fails():
    for answer in (True, False):
        window = bare_window(0.1e-9 + PERIOD * np.arange(90) if answer else [])
        window.advance = lambda until: None
        window.align = lambda: None
        window.switch = lambda name, kind, at: None
        window.pulse_after = lambda name, rise, offset, answer=answer: window.tries.append((name, offset, answer, rise)) or answer
        with pytest.raises(BenchError):
            window.search()


def test_search_returns_both_brackets():
    edges = {"reflost": 0.2711, "clk_en": 0.3303}
    plan = sweep_plan()
    rises = 0.1e-9 + PERIOD * np.arange(90)
    blocked = []
    for name, closes in (("reflost", clkout.switches(plan.reflost)[0]), ("clk_en", clkout.switches(plan.clk_en)[1])):
        for x in closes:
            close = (clkout.LEAD + x) * PERIOD
            first = rises[rises > close][0]
            if (first - close) / PERIOD > edges[name]:
                blocked.append(rises[rises > close][clkout.LAST_RISE])
    window = bare_window([rise for rise in rises if rise not in blocked])
    window.advance = lambda until: None
    window.align = lambda: None
    window.switch = lambda name, kind, at: None

    def pulse_after(name, rise, offset):
        window.tries.append((name, offset, offset < edges[name], rise))
        return offset < edges[name]

    window.pulse_after = pulse_after
    lost, enable = window.search()
    assert lost[0] < edges["reflost"] < lost[1] and enable[0] < edges["clk_en"] < enable[1]
    assert [name for name, _, _, _ in window.tries] == ["reflost"] * clkout.WINDOW_STEPS[0] + ["clk_en"] * clkout.WINDOW_STEPS[1]


# ----------------------------------------------------------------------
# Band choice
# ----------------------------------------------------------------------

def test_search_keeps_the_same_band_from_any_start():
    counts = {0: 11, 1: 15, 2: 21, 3: 29, 4: 38}
    assert {search.search(start, counts) for start in range(5)} == {3}
    counts = {0: 13, 1: 18, 2: 27, 3: 36, 4: 47}
    assert {search.search(start, counts) for start in range(5)} == {3}
    counts = {0: 18, 1: 24, 2: 33, 3: 44, 4: 57}
    assert {search.search(start, counts) for start in range(5)} == {2}


# ----------------------------------------------------------------------
# Tuning
# ----------------------------------------------------------------------

class FakeRing:
    """A ring of five bands, linear in vctrl, whose period after a vctrl step still carries
    `lag` of the old frequency, as a V-to-I that has not settled would give."""

    def __init__(self, centres_mhz, gain_share=0.45, lag=0.0, where=None):
        self.centres = centres_mhz
        self.gain_share = gain_share
        self.lag = lag
        self.where = where
        self.band, self.vctrl, self.old = 4, 0.846, None
        self.period = 1 / 800e6

    def frequency(self):
        centre = self.centres[self.band] * 1e6
        return centre * (1 + self.gain_share * (self.vctrl - 0.846))

    def wave(self, vector):
        return np.array([0.846])

    def set_band(self, band):
        self.band = band

    def set_vctrl(self, vctrl):
        self.old = self.frequency()
        self.vctrl = vctrl

    def period_now(self, settle=0, counted=0):
        now = self.frequency()
        seen = now if self.old is None else (1 - self.lag) * now + self.lag * self.old
        self.old = None
        self.period = 1 / seen
        return self.period


def test_tune_reaches_800_mhz_in_the_band_nearest_at_vmid():
    fake = FakeRing([300, 420, 560, 740, 960], where=clkout.sim.Corner("tt", "tt", 1.8, 27, "", None, None))
    band, vctrl, frequency = clkout.tune(fake, (0.40, 1.35))
    assert band == 3
    assert frequency == pytest.approx(800e6, rel=clkout.TOLERANCE)
    assert fake.frequency() == pytest.approx(800e6, rel=2 * clkout.TOLERANCE)
    assert vctrl > 0.846


def test_tune_converges_on_periods_that_have_not_settled():
    for share in (0.3, 0.6):
        fake = FakeRing([300, 420, 560, 880, 1150], gain_share=share, lag=0.3,
                        where=clkout.sim.Corner("ss", "ss", 1.71, 125, "", None, None))
        band, vctrl, frequency = clkout.tune(fake, (0.40, 1.26))
        assert band == 3
        assert vctrl < 0.846
        assert fake.frequency() == pytest.approx(800e6, rel=0.03)


def test_tune_fails_where_the_band_cannot_reach_800_mhz():
    fake = FakeRing([200, 260, 330, 430, 560], where=clkout.sim.Corner("tt", "tt", 1.8, 27, "", None, None))
    with pytest.raises(BenchError):
        clkout.tune(fake, (0.40, 1.35))
