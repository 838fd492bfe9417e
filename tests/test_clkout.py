# ----------------------------------------------------------------------
# test_clkout.py   Known answers for the clkout bench
# ----------------------------------------------------------------------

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


def test_pwl_drops_repeated_points_and_scales_to_vdd():
    text = clkout.pwl([(0.0, 0), (0.0, 0), (1.0, 1)], "x")
    assert text == "vdd_level*pwl(x, 0,0, 1,1)"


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


def test_cycle_takes_the_last_whole_period_with_ph0_low_at_its_start():
    t, ph0, ph4 = ring_record([1.0e-9] * 5 + [1.25e-9] * 6)
    times, wave0, wave4, period = clkout.cycle(t, ph0, ph4, VDD, 0, t[-1])
    assert period == pytest.approx(1.25e-9, rel=1e-3)
    assert times[0] == 0 and times[-1] == pytest.approx(period)
    assert np.all(np.diff(times) > 0)
    assert wave0[0] == pytest.approx(0, abs=0.05) and wave4[0] == pytest.approx(VDD, abs=0.05)
    assert wave0[0] == wave0[-1] and wave4[0] == wave4[-1]
    high = times[wave0 > VDD / 2]
    assert high[-1] - high[0] == pytest.approx(period / 2, rel=0.05)
    early = clkout.cycle(t, ph0, ph4, VDD, 0, 4.6e-9)
    assert early[3] == pytest.approx(1.0e-9, rel=1e-3)


def test_cycle_keeps_ph4_behind_ph0():
    t, ph0, ph4 = ring_record([1.25e-9] * 6, delay=0.25)
    times, wave0, wave4, period = clkout.cycle(t, ph0, ph4, VDD, 0, t[-1])
    rise0 = clkout.measure.crossings(times, wave0, VDD / 2, "rise")[0]
    rise4 = clkout.measure.crossings(times, wave4, VDD / 2, "rise")[0]
    assert (rise4 - rise0) % period == pytest.approx(0.25 * period, rel=0.05)


def test_cycle_without_three_falls_fails():
    t, ph0, ph4 = ring_record([1.25e-9] * 6)
    with pytest.raises(BenchError):
        clkout.cycle(t, ph0, ph4, VDD, 0, 2.6e-9)
    with pytest.raises(BenchError):
        clkout.cycle(t, np.zeros_like(t), ph4, VDD, 0, t[-1])


def test_switches_of_the_sweep():
    plan = sweep_plan()
    ups, downs = clkout.switches(plan.reflost)
    assert ups == [26.25, 32.0, 37.75, 43.5]
    assert downs == [28.75, 34.5, 40.25, 46.0]
    ups, downs = clkout.switches(plan.clk_en)
    assert ups == [0.0, 5.75, 11.5, 17.25, 23.0]
    assert downs == [3.25, 9.0, 14.75, 20.5, 55.25]


def test_replay_deck_repeats_the_cycle_and_starts_the_sequence_late():
    where = clkout.sim.Corner("tt", "tt", 1.8, 27, "", Path("header.spice"), Path("cells.spice"))
    t, ph0, ph4 = ring_record([1.25e-9] * 6)
    ring_cycle = clkout.cycle(t, ph0, ph4, VDD, 0, t[-1])
    period = ring_cycle[3]
    plan = clkout.sequence(clkout.PAIRS_TOP, 0.16)
    deck = clkout.replay_deck(where, ring_cycle, plan, spare=2)
    assert f"{period * 1e9:.9g}*floor(time*1e9/{period * 1e9:.9g})" in deck
    assert deck.count("= pwl(") == 2
    for name, level in (("BPH0 ph0", 0), ("BPH4 ph4", VDD)):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        first_value = float(line.split("),")[1].split(",")[1])
        assert first_value == pytest.approx(level, abs=0.05)
    values = {line.split()[0]: float(line.split()[-1]) for line in deck.splitlines() if line.startswith("VCLK_EN_")}
    assert values["VCLK_EN_UP0"] == pytest.approx(clkout.LEAD * period * 1e9)
    assert values["VCLK_EN_DOWN0"] == pytest.approx((clkout.LEAD + clkout.OPEN_FOR) * period * 1e9)
    assert len(values) == 2 * 3 + 2 * 2
    assert values["VCLK_EN_UP4"] == values["VCLK_EN_DOWN4"] == 1e6
    source = next(line for line in deck.splitlines() if line.startswith("BCLK_EN"))
    assert source.count("+min(") == 5 and source.count("-min(") == 5
    assert "+min(max((time*1e9 - v(clk_en_up0))/0.2" in source
    assert "-min(max((time*1e9 - v(clk_en_down0))/0.2" in source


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
