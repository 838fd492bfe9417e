# ----------------------------------------------------------------------
# test_ring.py   Tests of the ring frequency measurements
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest

from pentaband import measure, ring, sim

VDD = 1.8


def square(frequency, stop=40e-9, points=20000, delay=0.0):
    t = np.linspace(0, stop, points)
    v = np.where(np.sin(2 * np.pi * frequency * (t - delay)) > 0, VDD, 0.0)
    return t, v


def swept(rate, stop=80e-9, points=80000):
    """Square wave whose frequency follows rate(t), a function of time in Hz."""
    t = np.linspace(0, stop, points)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate(t[1:]) * np.diff(t))))
    return t, np.where(np.sin(phase) > 0, VDD, 0.0)


# ----------------------------------------------------------------------
# Band code
# ----------------------------------------------------------------------

def test_band_bits_thermometer():
    assert ring.band_bits(0) == [0, 0, 0, 0]
    assert ring.band_bits(1) == [1, 0, 0, 0]
    assert ring.band_bits(4) == [1, 1, 1, 1]


@pytest.mark.parametrize("band", [-1, 5])
def test_band_bits_outside(band):
    with pytest.raises(ValueError):
        ring.band_bits(band)


# ----------------------------------------------------------------------
# Oscillation
# ----------------------------------------------------------------------

def test_oscillation_known_frequency():
    t, v = square(500e6)
    assert ring.oscillation(t, v, VDD, 6, 10e-9) == pytest.approx(500e6, rel=2e-3)


def test_oscillation_tells_two_rates_apart():
    t, slow = square(400e6)
    _, fast = square(800e6)
    assert ring.oscillation(t, fast, VDD, 6, 10e-9) == pytest.approx(2 * ring.oscillation(t, slow, VDD, 6, 10e-9), rel=5e-3)


def test_oscillation_stuck_ring():
    t = np.linspace(0, 40e-9, 2000)
    assert ring.oscillation(t, np.full_like(t, VDD), VDD, 6, 10e-9) is None


def test_oscillation_small_swing():
    t = np.linspace(0, 40e-9, 20000)
    v = VDD / 2 + 0.3 * np.sin(2 * np.pi * 500e6 * t)
    assert ring.oscillation(t, v, VDD, 6, 10e-9) is None


def test_oscillation_ignores_start():
    t, v = square(500e6)
    v[t < 20e-9] = 0.0
    assert ring.oscillation(t, v, VDD, 6, 20e-9) == pytest.approx(500e6, rel=2e-3)
    assert ring.oscillation(t, v, VDD, 12, 20e-9) is None


def test_oscillation_garbled():
    t, v = square(500e6)
    with pytest.raises(measure.MeasureError):
        ring.oscillation(t, v[:-5], VDD, 6, 10e-9)
    with pytest.raises(measure.MeasureError):
        ring.oscillation(t, v, VDD, 6, 50e-9)


def test_oscillation_stops_at_window_end():
    t, v = swept(lambda t: np.where(t < 40e-9, 400e6, 800e6))
    assert ring.oscillation(t, v, VDD, 6, 10e-9, stop=40e-9) == pytest.approx(400e6, rel=2e-3)
    assert ring.oscillation(t, v, VDD, 6, 10e-9) == pytest.approx(800e6, rel=2e-3)


def test_oscillation_wants_settling_edges():
    t, v = square(500e6, stop=20e-9)
    assert ring.oscillation(t, v, VDD, 4, 9e-9) == pytest.approx(500e6, rel=2e-3)
    assert ring.oscillation(t, v, VDD, 4, 9e-9, settle=1) is None


# ----------------------------------------------------------------------
# Settled frequency
# ----------------------------------------------------------------------

def test_settled_known_frequency():
    t, v = swept(lambda t: np.full_like(t, 500e6))
    assert ring.settled(t, v, VDD, 2, 2e-9, 1, 1.5e-3) == pytest.approx(500e6, rel=1e-3)


def test_settled_tells_two_rates_apart():
    t, slow = swept(lambda t: np.full_like(t, 400e6))
    _, fast = swept(lambda t: np.full_like(t, 800e6))
    ratio = ring.settled(t, fast, VDD, 2, 2e-9, 1, 1.5e-3) / ring.settled(t, slow, VDD, 2, 2e-9, 1, 1.5e-3)
    assert ratio == pytest.approx(2, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_waits_for_a_drift_either_way(sign):
    t, v = swept(lambda t: 500e6 * (1 + sign * 0.05 * np.exp(-t / 20e-9)), stop=30e-9)
    assert ring.settled(t, v, VDD, 2, 2e-9, 1, 1.5e-3) is None
    t, v = swept(lambda t: 500e6 * (1 + sign * 0.05 * np.exp(-t / 20e-9)), stop=200e-9, points=200000)
    assert ring.settled(t, v, VDD, 2, 2e-9, 1, 1.5e-3) == pytest.approx(500e6, rel=3e-3)


def test_settled_reads_after_a_step():
    t, v = swept(lambda t: np.where(t < 40e-9, 400e6, 800e6))
    assert ring.settled(t, v, VDD, 2, 41e-9, 1, 1.5e-3) == pytest.approx(800e6, rel=1e-3)
    assert ring.settled(t, v, VDD, 2, 30e-9, 1, 1.5e-3) == pytest.approx(800e6, rel=1e-3)


def test_settled_skips_the_first_edges():
    t, v = swept(lambda t: np.full_like(t, 500e6), stop=11.5e-9, points=11500)
    assert ring.settled(t, v, VDD, 2, 1e-9, 0, 1.5e-3) is not None
    assert ring.settled(t, v, VDD, 2, 1e-9, 1, 1.5e-3) is None


def test_settled_stuck_or_small_ring():
    t = np.linspace(0, 40e-9, 4000)
    assert ring.settled(t, np.zeros_like(t), VDD, 2, 2e-9, 1, 1.5e-3) is None
    small = VDD / 2 + 0.3 * np.sin(2 * np.pi * 500e6 * t)
    assert ring.settled(t, small, VDD, 2, 2e-9, 1, 1.5e-3) is None


def test_settled_garbled():
    t, v = swept(lambda t: np.full_like(t, 500e6))
    with pytest.raises(measure.MeasureError):
        ring.settled(t, v[:-3], VDD, 2, 2e-9, 1, 1.5e-3)
    with pytest.raises(measure.MeasureError):
        ring.settled(t, v, VDD, 2, 90e-9, 1, 1.5e-3)
    with pytest.raises(measure.MeasureError):
        ring.settled(t, v, VDD, 3, 2e-9, 1, 1.5e-3)


# ----------------------------------------------------------------------
# Steps and gain
# ----------------------------------------------------------------------

def test_steps_per_period():
    t = np.arange(0, 20e-9, 25e-12)
    v = np.where(np.sin(2 * np.pi * 800e6 * t) > 0, VDD, 0.0)
    assert ring.steps_per_period(t, v, VDD, 2e-9) == pytest.approx(50, abs=0.5)


def test_steps_per_period_no_edges():
    t = np.arange(0, 20e-9, 25e-12)
    with pytest.raises(measure.MeasureError):
        ring.steps_per_period(t, np.zeros_like(t), VDD, 2e-9)


def test_gain_sign_and_order():
    assert ring.gain(500e6, 600e6, 0.8, 0.9) == pytest.approx(1e9)
    assert ring.gain(600e6, 500e6, 0.8, 0.9) == pytest.approx(-1e9)
    with pytest.raises(measure.MeasureError):
        ring.gain(500e6, 600e6, 0.9, 0.8)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def fake_corner(tmp_path, process="ss", vdd=1.71):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* models\n")
    netlist.write_text(".subckt pb_ring vctrl en band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss\n.ends\n")
    return sim.Corner("ss", process, vdd, 125.0, "", header, netlist)


def element(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} in {lines}"
    return lines[0]


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]


def param(text, name):
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
    return match[1] if match else None


@pytest.mark.parametrize("name", ["ring_point", "ring_sweep", "ring_alone"])
def test_decks_for_hand_and_bench_runs(tmp_path, name):
    text = (sim.DECKS / f"{name}.cir").read_text()
    assert text.count(ring.KIT_LIBRARY) == 1
    assert re.search(r"(?m)^\.tran\s", text) and re.search(r"(?m)^\.end\s*$", text)
    bench = ring.with_kit_cells(sim.deck(name, fake_corner(tmp_path)), fake_corner(tmp_path), [ring.DUMMY])
    assert "$PDK_ROOT" not in bench and f".subckt {ring.DUMMY}" in bench
    assert not re.search(r"(?m)^\.(?:tran|end)\b", bench)


@pytest.mark.parametrize("band, nets", [(0, "low low low low"), (1, "vdd low low low"), (4, "vdd vdd vdd vdd")])
def test_point_deck_band_and_vctrl(tmp_path, band, nets):
    text = ring.deck(fake_corner(tmp_path), [(band, 0.7123456)])
    assert element(text, "XRING0").startswith(f"XRING0 vc0 en {nets} ph0_0 ph1_0")
    assert element(text, "VCTRL0") == "VCTRL0 vc0 0 {vctrl}"
    assert param(text, "vctrl") == "0.71235"
    assert float(param(text, "enable")) == ring.ENABLE_S
    assert element(text, "XDIV0") == "XDIV0 ph0_0 low fb0 vdd low pb_div8"
    assert element(text, "XOUT0") == "XOUT0 ph0_0 ph4_0 low low clk0 vdd low pb_clkout"
    assert element(text, "CSPINE0") == "CSPINE0 clk0 low 250f"
    assert element(text, "XBIAS").endswith(" pb_bias")


@pytest.mark.parametrize("points", [[], [(2, 0.9), (3, 0.9)]])
def test_point_deck_holds_one_point(tmp_path, points):
    with pytest.raises(ValueError):
        ring.deck(fake_corner(tmp_path), points)


@pytest.mark.parametrize("vctrl", [0.0, 1.71, 2.0])
def test_point_deck_outside_the_supply(tmp_path, vctrl):
    with pytest.raises(ValueError):
        ring.deck(fake_corner(tmp_path), [(2, vctrl)])


def test_supplies_and_instance_make_the_point_deck(tmp_path):
    where = fake_corner(tmp_path)
    supplies = ring._supplies(where, 0.2e-9)
    assert float(param("\n".join(supplies), "enable")) == 0.2e-9
    assert not any(line.startswith(("VCTRL0", "XRING0")) for line in supplies)
    point = ring._instance(0, "band0 band1 band2 band3")
    assert point[0].startswith("XRING0 vc0 en band0 band1 band2 band3 ph0_0")
    assert len(point) == 10 and all(line[0] in "XC" for line in point)
    deck = ring.deck(where, [(4, 0.9)])
    whole = ring._supplies(where) + [element(deck, "VCTRL0")] + ring._instance(0, "vdd vdd vdd vdd")
    assert elements("\n".join(whole)) == elements(deck)
    with pytest.raises(ValueError):
        ring._instance(1, "band0 band1 band2 band3")


def test_garbled_decks_fail(tmp_path):
    where = fake_corner(tmp_path)
    with pytest.raises(sim.SimError):
        ring.with_kit_cells("VDD vdd 0 1.8\n", where, [ring.DUMMY])
    with pytest.raises(sim.SimError):
        ring.with_band("XRING1 vc0 en low low low low ph0_0 vdd low pb_ring\n", "vdd vdd low low")
    with pytest.raises(ValueError):
        ring.with_band(ring.deck(where, [(2, 0.9)]), "vdd vdd low")


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

@pytest.mark.parametrize("share, runs", [(1.1, ["ring0"]), (0.5, ["ring0", "ring0_0"])])
def test_run_reruns_a_point_outside_its_window(tmp_path, monkeypatch, share, runs):
    where = fake_corner(tmp_path, "tt", 1.8)
    frequency = share * ring.expected(where, 2, 0.9)
    names = []

    def fake(deck, folder, name, vectors, analysis, save=None):
        names.append(name)
        assert vectors == ["v(ph0_0)"] and element(deck, "XRING0").startswith("XRING0 vc0 en vdd vdd low low")
        return dict(zip(["time", "v(ph0_0)"], square(frequency, stop=120e-9, points=120000)))

    monkeypatch.setattr(sim, "run", fake)
    assert ring.run(where, tmp_path, [(2, 0.9)]) == [pytest.approx(frequency, rel=3e-3)]
    assert names == runs


def test_run_one_deck_a_point_slowest_first(tmp_path, monkeypatch):
    where = fake_corner(tmp_path, "tt", 1.8)
    points = [(4, 1.3), (0, 0.5)]
    seen = []

    def fake(deck, folder, name, vectors, analysis, save=None):
        seen.append((name, element(deck, "XRING0").split()[3:7]))
        band = 4 if element(deck, "XRING0").split()[6] == "vdd" else 0
        frequency = ring.expected(where, *points[0 if band == 4 else 1])
        return dict(zip(["time", "v(ph0_0)"], square(frequency, stop=120e-9, points=120000)))

    monkeypatch.setattr(sim, "run", fake)
    found = ring.run(where, tmp_path, points)
    assert seen == [("ring0", ["low"] * 4), ("ring1", ["vdd"] * 4)]
    assert found[0] > 2.5 * found[1]


# ----------------------------------------------------------------------
# Ring alone
# ----------------------------------------------------------------------

def test_alone_deck_band_four_with_loads(tmp_path):
    text = ring.alone_deck(fake_corner(tmp_path), 1.26)
    assert element(text, "XRING0").startswith("XRING0 vc0 en vdd vdd vdd vdd ph0_0 ph1_0")
    assert element(text, "VCTRL0") == "VCTRL0 vc0 0 {vctrl}" and param(text, "vctrl") == "1.26"
    assert '.include "pb_div8.spice"' in text and '.include "pb_clkout.spice"' in text
    for cell in ("sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dlclkp_1", ring.DUMMY):
        assert f".subckt {cell}" in text.lower()
    assert not re.search(r"(?m)^X\S*\s.*\bpb_bias\s*$", text)


@pytest.mark.parametrize("vctrl", [0.0, 1.71, 2.0])
def test_alone_deck_outside_the_supply(tmp_path, vctrl):
    with pytest.raises(ValueError):
        ring.alone_deck(fake_corner(tmp_path), vctrl)


@pytest.mark.parametrize("frequency", [812e6, 905e6])
def test_alone_known_frequency(tmp_path, monkeypatch, frequency):
    monkeypatch.setattr(sim, "run", lambda deck, folder, name, vectors, analysis, save=None:
                        dict(zip(["time", "v(ph0_0)"], square(frequency, stop=60e-9, points=60000))))
    assert ring.alone(fake_corner(tmp_path), tmp_path, 1.26) == pytest.approx(frequency, rel=2e-3)
    assert (tmp_path / "pb_div8.spice").read_text() == (sim.ROOT / "spice" / "pb_div8.spice").read_text()


@pytest.mark.parametrize("wave", ["stuck", "slow"])
def test_alone_stuck_or_outside_its_window_fails(tmp_path, monkeypatch, wave):
    t, v = square(200e6, stop=60e-9, points=60000)
    if wave == "stuck":
        v = np.zeros_like(t)
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: {"time": t, "v(ph0_0)": v})
    with pytest.raises(sim.SimError):
        ring.alone(fake_corner(tmp_path), tmp_path, 1.26)


# ----------------------------------------------------------------------
# Band unit stress
# ----------------------------------------------------------------------

def test_stress_nodes_cover_every_plate_and_keeper():
    text = (sim.ROOT / "spice" / "pb_ring.spice").read_text()
    drains = set()
    for line in text.splitlines():
        if line.startswith(("XMSW", "XMKE")):
            drains.update(line.split()[1:4:2])
    drains -= {"vss", "vdd"}
    assert len(drains) == 32
    nodes = set(ring.stress_nodes())
    assert drains <= nodes
    assert nodes - drains == {f"{side}{stage}" for side in "pn" for stage in range(4)}


def test_excursion_known_answers():
    t = np.linspace(0, 10e-9, 1000)
    inside = VDD / 2 + 0.8 * np.sin(2 * np.pi * 500e6 * t)
    high = VDD / 2 + (VDD / 2 + 0.25) * np.sin(2 * np.pi * 500e6 * t)
    low = 0.4 + 0.7 * np.sin(2 * np.pi * 500e6 * t)
    assert ring.excursion({"a": inside}, VDD) == (0.0, "a")
    assert ring.excursion({"a": inside, "b": high}, VDD) == (pytest.approx(0.25, abs=1e-3), "b")
    assert ring.excursion({"b": high, "a": inside}, VDD) == (pytest.approx(0.25, abs=1e-3), "b")
    assert ring.excursion({"c": low, "b": high}, VDD) == (pytest.approx(0.3, abs=1e-3), "c")
    assert ring.excursion({"b": high, "c": low}, VDD) == (pytest.approx(0.3, abs=1e-3), "c")


def test_excursion_missing_or_garbled():
    with pytest.raises(measure.MeasureError):
        ring.excursion({}, VDD)
    with pytest.raises(measure.MeasureError):
        ring.excursion({"a": np.array([0.5])}, VDD)
    with pytest.raises(measure.MeasureError):
        ring.excursion({"a": np.array([0.5, np.nan, 0.4])}, VDD)


def test_sweep_record_wants_every_band():
    record = ring.Sweep()
    for band, volts in enumerate([0.0, 0.3, 0.1, 0.0]):
        record.add_excursion(band, volts, "c0p0")
    with pytest.raises(measure.MeasureError):
        record.worst_excursion()
    record.add_excursion(4, 0.05, "c3n1")
    record.add_excursion(1, 0.2, "c0p1")
    assert record.worst_excursion() == 0.3
    assert record.excursions[1] == (0.3, "c0p0")


# ----------------------------------------------------------------------
# Divider count
# ----------------------------------------------------------------------

def divided(ratio, frequency=1.2e9, stop=40e-9, points=80000, stall=None):
    """A clock and its division by ratio, the divided edges 0.3 clock period late; the divided
    clock holds from `stall` on."""
    t = np.linspace(0, stop, points)
    clock = np.where(np.sin(2 * np.pi * frequency * t) > 0, VDD, 0.0)
    slow = np.where(np.sin(2 * np.pi * frequency / ratio * (t - 0.3 / frequency)) > 0, VDD, 0.0)
    if stall is not None:
        slow[t >= stall] = slow[np.searchsorted(t, stall)]
    return t, clock, slow


def test_miscount_divide_by_eight():
    assert ring.miscount(*divided(8), VDD / 2, 5e-9) == 0


@pytest.mark.parametrize("ratio, errors", [(7, 1), (9, 1), (4, 4), (16, 8)])
def test_miscount_wrong_ratio(ratio, errors):
    assert ring.miscount(*divided(ratio), VDD / 2, 5e-9) == errors


def test_miscount_divider_that_stops():
    t, clock, slow = divided(8, stall=25e-9)
    assert ring.miscount(t, clock, slow, VDD / 2, 5e-9) >= 8
    # 41 clock edges from 5 to 40 ns, and a divider that never rises owes all but 8
    t, clock, _ = divided(8)
    assert ring.miscount(t, clock, np.zeros_like(t), VDD / 2, 5e-9) == 41 - 8


def test_miscount_missing_or_short():
    t, clock, slow = divided(8)
    with pytest.raises(measure.MeasureError):
        ring.miscount(t, clock, slow[:-4], VDD / 2, 5e-9)
    with pytest.raises(measure.MeasureError):
        ring.miscount(t, clock, slow, VDD / 2, 30e-9)
    with pytest.raises(measure.MeasureError):
        ring.miscount(t, np.zeros_like(t), slow, VDD / 2, 5e-9)


def test_point_run_again_on_half_step_after_timestep_too_small(monkeypatch):
    calls = []

    def fake(deck, folder, name, vectors, analysis, save=None):
        calls.append((name, analysis))
        if len(calls) == 1:
            raise sim.SimError("ring0: ngspice failed (doAnalyses: TRAN:  Timestep too small)")
        return {"time": [0, 1]}

    monkeypatch.setattr(ring, "deck", lambda where, points: "")
    monkeypatch.setattr(sim, "run", fake)
    ring.point_run(None, "unused", "ring0", (3, 0.9), ["v(ph0_0)"], 6, 400e6, 1e9)
    assert [name for name, _ in calls] == ["ring0", "ring0_fine"]
    first, again = (float(analysis.split()[1]) for _, analysis in calls)
    assert again == pytest.approx(first / 2)


def test_point_run_other_failures_stop(monkeypatch):
    def fake(*args, **kwargs):
        raise sim.SimError("ring0: ngspice failed (singular matrix)")

    monkeypatch.setattr(ring, "deck", lambda where, points: "")
    monkeypatch.setattr(sim, "run", fake)
    with pytest.raises(sim.SimError, match="singular"):
        ring.point_run(None, "unused", "ring0", (3, 0.9), ["v(ph0_0)"], 6, 400e6, 1e9)
