# ----------------------------------------------------------------------
# test_noise.py   Tests of the noise budget's shaping and sums
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from pentaband import measure, noise, sim

LOW, HIGH = noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ
GRID = np.geomspace(LOW, HIGH, 4000)
CORNER = 1e6


def first_order(frequency=GRID, corner=CORNER):
    """Open-loop gain of a first-order loop crossing over at corner."""
    return corner / (1j * np.asarray(frequency))


def band_atan(corner=CORNER):
    return math.atan(HIGH / corner) - math.atan(LOW / corner)


# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

def test_flat_spectrum_integrates_to_width():
    spectrum = np.full_like(GRID, 1e-30)
    expected = math.sqrt(1e-30 * (HIGH - LOW)) * 1e12
    assert noise.integrated_ps(GRID, spectrum) == pytest.approx(expected, rel=1e-3)


def test_four_times_the_density_doubles_the_jitter():
    spectrum = np.full_like(GRID, 1e-30)
    assert noise.integrated_ps(GRID, 4 * spectrum) == pytest.approx(2 * noise.integrated_ps(GRID, spectrum))


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_ps(np.geomspace(1e5, HIGH, 100), np.ones(100))


@pytest.mark.parametrize("bad", [-1.0, np.nan])
def test_garbled_spectrum_fails(bad):
    spectrum = np.full_like(GRID, 1e-30)
    spectrum[10] = bad
    with pytest.raises(noise.NoiseError):
        noise.integrated_ps(GRID, spectrum)


def test_mismatched_spectrum_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_ps(GRID, np.ones(10))


# ----------------------------------------------------------------------
# Loop shaping, known answers of a first-order loop
# ----------------------------------------------------------------------

def test_white_oscillator_through_high_pass():
    rate = 1e-15
    shaped = noise.shaped(GRID, first_order(), oscillator_rate=np.full_like(GRID, rate))
    expected = math.sqrt(rate / (4 * math.pi ** 2 * CORNER) * band_atan()) * 1e12
    assert noise.integrated_ps(GRID, shaped) == pytest.approx(expected, rel=2e-3)


def test_white_reference_through_low_pass():
    density = 1e-30
    shaped = noise.shaped(GRID, first_order(), reference_s2=np.full_like(GRID, density))
    expected = math.sqrt(density * CORNER * band_atan()) * 1e12
    assert noise.integrated_ps(GRID, shaped) == pytest.approx(expected, rel=2e-3)


def test_pump_noise_is_reference_noise_over_pump_gain():
    current, reference = 4e-6, 100e6
    pump = 1e-24
    shaped = noise.shaped(GRID, first_order(), pump_a2=np.full_like(GRID, pump), current=current,
                          reference_hz=reference)
    same = noise.shaped(GRID, first_order(), reference_s2=np.full_like(GRID, pump / (current * reference) ** 2))
    assert np.allclose(shaped, same)
    doubled = noise.shaped(GRID, first_order(), pump_a2=np.full_like(GRID, pump), current=2 * current,
                           reference_hz=reference)
    assert noise.integrated_ps(GRID, shaped) == pytest.approx(2 * noise.integrated_ps(GRID, doubled))


def test_control_noise_open_loop():
    kv, output = 300e6, 800e6
    density = 1e-15
    shaped = noise.shaped(GRID, np.zeros_like(GRID, dtype=complex), control_v2=np.full_like(GRID, density),
                          kv=kv, output_hz=output)
    expected = math.sqrt(density * (kv / (2 * math.pi * output)) ** 2 * (1 / LOW - 1 / HIGH)) * 1e12
    assert noise.integrated_ps(GRID, shaped) == pytest.approx(expected, rel=2e-3)


def test_oscillator_and_reference_are_not_swapped():
    slow = noise.shaped(GRID, first_order(corner=1e5), oscillator_rate=np.full_like(GRID, 1e-15))
    fast = noise.shaped(GRID, first_order(corner=1e7), oscillator_rate=np.full_like(GRID, 1e-15))
    assert noise.integrated_ps(GRID, fast) < noise.integrated_ps(GRID, slow)
    slow = noise.shaped(GRID, first_order(corner=1e5), reference_s2=np.full_like(GRID, 1e-30))
    fast = noise.shaped(GRID, first_order(corner=1e7), reference_s2=np.full_like(GRID, 1e-30))
    assert noise.integrated_ps(GRID, fast) > noise.integrated_ps(GRID, slow)


def test_pump_noise_needs_current():
    with pytest.raises(noise.NoiseError):
        noise.shaped(GRID, first_order(), pump_a2=np.ones_like(GRID))


# ----------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------

def test_open_loop_by_hand():
    current, r, c1, c2, kv = 6e-6, 27e3, 24.2e-12, 1.6e-12, 466e6
    f = 1e6
    s = 2j * math.pi * f
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    expected = current * z * kv / (8 * s) * np.exp(-s * 5e-9)
    assert noise.open_loop(f, current, r, c1, c2, kv) == pytest.approx(expected)
    assert abs(noise.open_loop(f, 2 * current, r, c1, c2, kv)) == pytest.approx(2 * abs(expected))


def test_open_loop_delay_lags():
    args = (6e-6, 27e3, 24.2e-12, 1.6e-12, 466e6)
    late = noise.open_loop(1e6, *args, delay=10e-9)
    early = noise.open_loop(1e6, *args, delay=0.0)
    assert np.angle(late / early) == pytest.approx(-2 * math.pi * 1e6 * 10e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-6, np.nan])
def test_open_loop_bad_current(bad):
    with pytest.raises(noise.NoiseError):
        noise.open_loop(1e6, bad, 27e3, 24e-12, 1.6e-12, 466e6)


# ----------------------------------------------------------------------
# Cyclostationary sums
# ----------------------------------------------------------------------

def test_ring_rate_white_adds_in_power_flicker_in_amplitude():
    one = np.array([1.0])
    table = {("a", 0): (3 * one, 0 * one), ("a", 1): (5 * one, 4 * one),
             ("b", 0): (2 * one, 2 * one), ("b", 1): (0 * one, 0 * one)}
    rate, white, flicker = noise.ring_rate(table, 2)
    assert white["a"][0] == pytest.approx((9 + 9) / 2)
    assert flicker["a"][0] == pytest.approx(((0 + 4) / 2) ** 2)
    assert white["b"][0] == pytest.approx(0)
    assert flicker["b"][0] == pytest.approx(((2 + 0) / 2) ** 2)
    assert rate[0] == pytest.approx(9 + 4 + 0 + 1)


def test_ring_rate_missing_instant_fails():
    one = np.array([1.0])
    with pytest.raises(noise.NoiseError):
        noise.ring_rate({("a", 0): (one, one), ("b", 1): (one, one)}, 2)
    with pytest.raises(noise.NoiseError):
        noise.ring_rate({("a", 0): (one, one)}, 2)


def test_ring_rate_flicker_above_total_fails():
    one = np.array([1.0])
    with pytest.raises(noise.NoiseError):
        noise.ring_rate({("a", 0): (one, 2 * one)}, 1)


def test_roles():
    assert noise.role("xms2p") == "starving"
    assert noise.role("xma0n") == "main"
    assert noise.role("xmk3p") == "latch"
    assert noise.role("xmsw1n2") == "band"
    assert noise.role("xmfd") == "v-to-i"
    assert noise.role("xrfb1.x0.rbody") == "v-to-i"
    assert noise.role("xmfbe") == "v-to-i"
    assert noise.role("bias.xbias.xmn1") == "bias"


# ----------------------------------------------------------------------
# Sensitivity from kicks
# ----------------------------------------------------------------------

def kicked_waves(period, kicks, moves, stop):
    """Sine of n0, quiet and kicked, the kicked one delayed by the sum of the moves so far."""
    t = np.linspace(0, stop, 400000)
    delay = np.zeros_like(t)
    for when, move in zip(kicks, moves):
        delay += np.where(t > when, move, 0.0)
    quiet = 0.9 + 0.9 * np.sin(2 * np.pi * t / period)
    kicked = 0.9 + 0.9 * np.sin(2 * np.pi * (t - delay) / period)
    return t, kicked, quiet


def test_shifts_known_moves():
    period = 1.25e-9
    kicks = noise.kick_times(period, 10e-9, kicks=6)
    moves = np.array([2e-12, -1e-12, 0.5e-12, 0.0, 3e-12, -2e-12])
    t, kicked, quiet = kicked_waves(period, kicks, moves, kicks[-1] + 4 * period)
    found = noise.shifts(t, kicked, quiet, 0.9, kicks, period)
    assert np.allclose(found, moves, atol=2e-14)


def test_shifts_with_a_lone_last_crossing_either_way():
    period = 1.25e-9
    kicks = noise.kick_times(period, 10e-9, kicks=2)
    crossing = np.ceil((kicks[-1] + 4 * period) / (period / 2)) * period / 2
    for moves, stop in (([2e-12, 0.5e-12], crossing + 1.2e-12), ([-2e-12, -0.5e-12], crossing - 1.2e-12)):
        t, kicked, quiet = kicked_waves(period, kicks, moves, stop)
        counts = [len(measure.crossings(t, wave, 0.9, "both")) for wave in (kicked, quiet)]
        assert abs(counts[0] - counts[1]) == 1
        assert np.allclose(noise.shifts(t, kicked, quiet, 0.9, kicks, period), moves, atol=2e-14)


def test_shifts_extra_crossing_inside_the_run_fails():
    period = 1.25e-9
    kicks = noise.kick_times(period, 10e-9, kicks=2)
    t, kicked, quiet = kicked_waves(period, kicks, [1e-12, 1e-12], kicks[-1] + 4 * period)
    glitch = (t > kicks[0] + 0.30 * period) & (t < kicks[0] + 0.32 * period)
    with pytest.raises(noise.NoiseError):
        noise.shifts(t, np.where(glitch, 1.8, kicked), quiet, 0.9, kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.paired(np.arange(6.0), np.arange(4.0), 1.0)


def test_shifts_sign():
    period = 1.25e-9
    kicks = noise.kick_times(period, 10e-9, kicks=2)
    t, kicked, quiet = kicked_waves(period, kicks, [1e-12, 1e-12], kicks[-1] + 4 * period)
    assert np.all(noise.shifts(t, kicked, quiet, 0.9, kicks, period) > 0)
    t, kicked, quiet = kicked_waves(period, kicks, [-1e-12, -1e-12], kicks[-1] + 4 * period)
    assert np.all(noise.shifts(t, kicked, quiet, 0.9, kicks, period) < 0)


def test_shifts_lost_ring_fails():
    period = 1.25e-9
    kicks = noise.kick_times(period, 10e-9, kicks=2)
    t, kicked, quiet = kicked_waves(period, kicks, [0, 0], kicks[-1] + 4 * period)
    with pytest.raises(noise.NoiseError):
        noise.shifts(t, np.zeros_like(kicked), quiet, 0.9, kicks, period)


def test_kicks_cover_the_cycle():
    period = 1e-9
    kicks = noise.kick_times(period, 0.0)
    phases = noise.phases_of(kicks, np.arange(0, 200) * period, period)
    assert np.allclose(np.sort(phases), (np.arange(noise.KICKS) + 0.5) / noise.KICKS)


def test_kick_phases_in_order():
    period = 1.2315e-9
    start = 7e-9
    kicks = noise.kick_times(period, start)
    phases = noise.phases_of(kicks, start + np.arange(-3, 200) * period, period)
    assert np.allclose(phases, (np.arange(noise.KICKS) + 0.5) / noise.KICKS, atol=1e-9)
    assert noise.widest_gap(phases) == pytest.approx(1 / noise.KICKS)


def test_nominal_spacing_on_a_faster_ring_halves_the_phases():
    own = 1 / 812e6
    kicks = noise.kick_times(1.25e-9, 0.0)
    phases = noise.phases_of(kicks, np.arange(0, 200) * own, own)
    assert noise.widest_gap(phases) > 1.5 / noise.KICKS


def test_widest_gap_wraps():
    assert noise.widest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.widest_gap([0.9, 0.1, 0.2]) == pytest.approx(0.7)
    assert noise.widest_gap([0.05, 0.8]) == pytest.approx(0.75)
    with pytest.raises(noise.NoiseError):
        noise.widest_gap([])


def test_periodic_wraps():
    points = np.array([0.25, 0.75])
    values = np.array([1.0, 3.0])
    assert noise.periodic(0.5, points, values) == pytest.approx(2.0)
    assert noise.periodic(0.0, points, values) == pytest.approx(2.0)
    assert noise.periodic(1.25, points, values) == pytest.approx(1.0)



# ----------------------------------------------------------------------
# Settled start of the kicked rings
# ----------------------------------------------------------------------

def test_inline_runs_at_once_and_keeps_the_error():
    assert noise.Inline().submit(lambda value, scale=1: value * scale, 3, scale=2).result() == 6
    failed = noise.Inline().submit(noise.integrated_ps, [1e4, 5e7], [1.0])
    with pytest.raises(noise.NoiseError):
        failed.result()


def test_settled_keeps_the_ring_and_its_loads():
    vectors = {"time": np.array([0.0, 1e-9]), "v(xkick.n0)": np.array([0.2, 1.3]), "v(vbn_ring)": np.array([0.5, 0.6]),
               "v(ph3k)": np.array([0.0, 1.7]), "v(xlkick_3.y)": np.array([0.1, 0.4]), "v(vdd)": np.array([1.8, 1.8]),
               "v(en)": np.array([0.0, 1.8]), "i(vdd)": np.array([1e-3, 2e-3]), "v(xbias.nd1)": np.array([0.3, 0.3]),
               "v(xkick.xm#dbody)": np.array([0.1, 0.1])}
    assert noise.settled(vectors) == {"xkick.n0": 1.3, "ph3k": 1.7, "xlkick_3.y": 0.4}


def test_settled_without_ring_fails():
    vectors = {"time": np.array([0.0, 1e-9]), "v(ph3k)": np.array([0.0, 1.7]), "v(vbn_ring)": np.array([0.5, 0.6])}
    with pytest.raises(noise.NoiseError):
        noise.settled(vectors)


def settling_waves(period, end, offset=0.0):
    time = np.linspace(end - 5 * period, end, 1001)
    return {"time": time, "v(xkick.n0)": 0.9 + 0.9 * np.sin(2 * np.pi * (time - offset) / period)}


@pytest.mark.parametrize("period", [1.2315e-9, 1.26e-9])
def test_settled_cycle_period_and_lead(period):
    end = 100 * period + 0.3 * period
    own, lead = noise.settled_cycle(settling_waves(period, end), 0.9, 1.25e-9)
    assert own == pytest.approx(period, rel=1e-5, abs=0)
    assert lead == pytest.approx(0.7 * period, rel=1e-4, abs=0)
    own, lead = noise.settled_cycle(settling_waves(period, end, 0.5 * period), 0.9, 1.25e-9)
    assert lead == pytest.approx(0.2 * period, rel=1e-4, abs=0)


def test_settled_cycle_adds_the_creep():
    base, creep = 1.2444e-9, 0.1e-12
    rises = np.cumsum(base + creep * np.arange(12))
    time = np.linspace(rises[2] - 0.2e-9, rises[-1] + 0.4e-9, 20001)
    wave = np.interp(time, np.repeat(rises, 2) + np.tile([0, 1e-12], len(rises)), np.tile([0.0, 1.8], len(rises)))
    own, lead = noise.settled_cycle({"time": time, "v(xkick.n0)": wave}, 0.9, 1.25e-9)
    assert own == pytest.approx(base + creep * (11 + noise.CREEP_CYCLES), rel=2e-6, abs=0)
    assert lead == pytest.approx(base + creep * 11 - 0.4e-9 + 0.5e-12, rel=1e-4, abs=0)


def test_settled_cycle_bad_runs_fail():
    period = 1.2315e-9
    waves = settling_waves(period, 100 * period)
    with pytest.raises(noise.NoiseError):
        noise.settled_cycle({"time": waves["time"]}, 0.9, 1.25e-9)
    with pytest.raises(noise.NoiseError):
        noise.settled_cycle({**waves, "v(xkick.n0)": np.zeros_like(waves["time"])}, 0.9, 1.25e-9)
    with pytest.raises(noise.NoiseError):
        noise.settled_cycle(waves, 0.9, 2.5e-9)


def test_initial_lines_start_every_ring_alike():
    state = {"xkick.n0": 0.1, "ph3k": 0.2, "xlkick_3.y": 0.3, "load3k": 0.4, "vbn_ring": 0.5}
    lines = noise.initial_lines(state, [("kick", "k"), ("quiet", "q")])
    for node, value in [("xkick.n0", 0.1), ("xquiet.n0", 0.1), ("ph3k", 0.2), ("ph3q", 0.2), ("xlkick_3.y", 0.3),
                        ("xlquiet_3.y", 0.3), ("load3k", 0.4), ("load3q", 0.4)]:
        assert f".ic v({node})={value:.9g}" in lines
    assert len(lines) == 8


# ----------------------------------------------------------------------
# Noise plots
# ----------------------------------------------------------------------

def write_raw(path, names, table):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_read_raw_round_trip(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.xr.xma0n.msky130_fd_pr__nfet_01v8"]
    table = [[1e3, 2.0, 1.5], [1e4, 1.0, 0.5]]
    write_raw(tmp_path / "a.raw", names, table)
    data = noise.read_raw(tmp_path / "a.raw")
    assert list(data) == names
    assert data["onoise_spectrum"][1] == 1.0


def test_read_raw_garbled(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "a.raw", names, [[1e3, 2.0], [1e4, 1.0]])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-4])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "text.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")


def test_devices_both_spellings():
    one = np.array([1.0])
    vectors = {"frequency": one, "onoise_spectrum": one, "inoise_spectrum": one,
               "onoise.m.xr.xma0n.msky130_fd_pr__nfet_01v8": 3 * one,
               "onoise.m.xr.xma0n.msky130_fd_pr__nfet_01v8.1overf": 2 * one,
               "onoise.m.xr.xma0n.msky130_fd_pr__nfet_01v8.id": one,
               "onoise_r.xr.xrvn.rbody": 4 * one, "onoise_r.xr.xrvn.rbody_1overf": one,
               "onoise_r.xr.xrvn.rbody_thermal": one}
    found = noise.devices(vectors)
    assert set(found) == {"m.xr.xma0n.msky130_fd_pr__nfet_01v8", "r.xr.xrvn.rbody"}
    assert found["m.xr.xma0n.msky130_fd_pr__nfet_01v8"][1][0] == 2
    assert found["r.xr.xrvn.rbody"][0][0] == 4
    assert noise.instance("m.xr.xma0n.msky130_fd_pr__nfet_01v8") == ["xr", "xma0n"]


def test_devices_missing_fails():
    one = np.array([1.0])
    with pytest.raises(noise.NoiseError):
        noise.devices({"frequency": one, "onoise_spectrum": one})
    with pytest.raises(noise.NoiseError):
        noise.devices({"onoise.m.xa.m1.1overf": one})


def test_edge_timing_white_and_flicker():
    frequency = np.array([1e3, 1e9, 2e9])
    gain, slope = 10.0, 1e10
    vectors = {"frequency": frequency, "onoise_spectrum": np.full(3, gain), "inoise_spectrum": np.ones(3),
               "onoise.m.x.m1": np.array([2e-6, 1e-6, 0.0]), "onoise.m.x.m1.1overf": np.array([1e-6, 0.0, 0.0])}
    _, slow, white = noise.edge_timing(vectors, 2, slope, reference_hz=1e8)
    assert slow[0] == pytest.approx(2 * 1e-12 / (gain * slope) ** 2)
    variance = (3e-12 + 1e-12) / 2 * (1e9 - 1e3) + (1e-12 + 0) / 2 * 1e9
    assert white[0] == pytest.approx(2 * 2 * variance / (gain * slope) ** 2 / 1e8)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def nokit(tmp_path):
    return sim.Corner("tt", "nokit", 1.8, 27.0, "", tmp_path / "missing.spice", tmp_path / "missing.spice")


BUDGET_INPUTS = {"band": 3, "vctrl": 0.84, "code": 2, "current": 5.94e-6, "r": 27e3, "c1": 24.2e-12, "c2": 1.6e-12,
                 "kv": 466e6, "delay": 6.06e-9}


@pytest.mark.parametrize("change", [{"band": 5}, {"vctrl": 1.9}, {"code": 8}, {"code": 2.5}, {"current": -6e-6},
                                    {"current": np.nan}, {"kv": 0.0}, {"r": np.nan}, {"delay": -1e-9},
                                    {"delay": np.inf}])
def test_budget_rejects_inputs(tmp_path, change):
    with pytest.raises(noise.NoiseError):
        noise.budget(nokit(tmp_path), tmp_path, **(BUDGET_INPUTS | change))


def test_budget_without_kit_fails(tmp_path):
    with pytest.raises((sim.SimError, noise.NoiseError)):
        noise.budget(nokit(tmp_path), tmp_path, **BUDGET_INPUTS)


def test_plot_writes_png(tmp_path):
    timing = {source: np.full_like(GRID, 1e-30 * (index + 1)) for index, source in enumerate(noise.SOURCES)}
    result = noise.Budget(1.0, {source: 0.1 for source in noise.SOURCES}, GRID, timing, {}, {}, -100.0,
                          800e6, 5e-10, 1e6, 1.0)
    path = noise.plot(result, tmp_path / "pn.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_save_load_plot(tmp_path):
    timing = {source: np.full_like(GRID, 1e-30 * (index + 1)) for index, source in enumerate(noise.SOURCES)}
    result = noise.Budget(2.5, {source: 0.1 * (index + 1) for index, source in enumerate(noise.SOURCES)}, GRID,
                          timing, {}, {}, -100.0, 800e6, 5e-10, 1e6, 1.0)
    (tmp_path / "run" / "ss").mkdir(parents=True)
    noise.save(result, tmp_path / "run" / "ss" / "noise_budget_ss.npz")
    back = noise.load(tmp_path / "run" / "ss" / "noise_budget_ss.npz")
    assert back.jitter_ps == 2.5
    assert back.by_source["pfd"] == pytest.approx(0.5)
    assert np.allclose(back.timing["divider"], timing["divider"])
    written = noise.plot_runs(tmp_path / "run", tmp_path / "plots")
    assert [path.name for path in written] == ["phase_noise_ss.png"]


def test_plot_runs_without_budget_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.plot_runs(tmp_path, tmp_path / "plots")


def test_load_garbled_fails(tmp_path):
    (tmp_path / "bad.npz").write_bytes(b"not a zip")
    with pytest.raises(noise.NoiseError):
        noise.load(tmp_path / "bad.npz")


# ----------------------------------------------------------------------
# Extracted ring devices
# ----------------------------------------------------------------------

SCHEMATIC = """.subckt pb_ring vctrl en vdd vss
XMS0P      tp0    vbp      vdd    vdd  sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 m=1 $ starving
XMA0P      n0     n3       tp0    vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 m=1 $ main
XRFX       vdd    fx       vss  sky130_fd_pr__res_high_po_0p35 L=15.3 mult=1 $ fixed current
XCU0p0     p0     c0p0     sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1 $ unit 0
.ends pb_ring
"""

EXTRACTED = """* pb_ring, extracted by Magic
.subckt pb_ring vctrl en vdd vss
X0 tp0 vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.3
X1 vdd vbp tp0 vdd sky130_fd_pr__pfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.3
X2 tp0 n3 n0 vdd sky130_fd_pr__pfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=12 l=0.15
X3 fx vdd vss sky130_fd_pr__res_high_po_0p35 l=15.3
X4 p0 c0p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 n0 p0 1e-15
.ends
"""


def test_extracted_fingers_keep_their_schematic_device():
    names = noise.schematic_names(EXTRACTED, SCHEMATIC)
    assert names == {"x0": "xms0p/x0", "x1": "xms0p/x1", "x2": "xma0p/x2", "x3": "xrfx/x3", "x4": "xcu0p0/x4"}
    assert [noise.role(names[name]) for name in ("x0", "x1", "x2", "x3", "x4")] == \
        ["starving", "starving", "main", "v-to-i", "other"]


def test_schematic_maps_to_itself():
    names = noise.schematic_names(SCHEMATIC, SCHEMATIC)
    assert names == {name: name for name in ("xms0p", "xma0p", "xrfx", "xcu0p0")}


@pytest.mark.parametrize("wrong", ["X4 c0p0 p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6",
                                   "X4 p0 c0p0 sky130_fd_pr__cap_mim_m3_1a l=6 w=6",
                                   "X4 tp0 n3 n0 vss sky130_fd_pr__pfet_01v8 w=12 l=0.15",
                                   "X4 p0 c0p0 l=6 w=6"])
def test_extracted_device_with_no_schematic_device_fails(wrong):
    text = EXTRACTED.replace("X4 p0 c0p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6", wrong)
    with pytest.raises(noise.NoiseError):
        noise.schematic_names(text, SCHEMATIC)


def test_missing_cell_fails():
    with pytest.raises(noise.NoiseError):
        noise.schematic_names(EXTRACTED.replace("pb_ring", "pb_div8"), SCHEMATIC)
    with pytest.raises(noise.NoiseError):
        noise.schematic_names(".subckt pb_ring a b\nCw0 a b 1f\n.ends\n", SCHEMATIC)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.fixture
def plain(monkeypatch):
    monkeypatch.setattr(sim, "kit_cells", lambda where, names: "")
    return sim.Corner("ss", "nokit", 1.71, 125.0, "", Path("h.spice"), Path("c.spice"))


def test_decks_take_band_and_code(plain):
    assert "\nXR vc en vdd vdd vdd vdd ph0 " in noise.ring_noise_deck(plain, 4, 0.9, Found(), 3)
    assert "\nXKICK vc en vdd low low low ph0k " in noise.settle_deck(plain, 1, 0.9, 1.25e-9)[0]
    pump = noise.pump_deck(plain, 0.9123456, 6)
    assert "\nXCP vdd low vdd low low vdd vdd ibias_cp vctrl vdd low pb_cp\n" in pump
    assert ".param vctrl = 0.912346" in pump


def test_isf_deck_kicks_both_rings_alike(plain):
    deck, analysis, start = noise.isf_deck(plain, 0, 0.9, 1.25e-9, {"xkick.n0": 0.5, "ph2k": 1.7}, 1.2e-9, 0.3e-9)
    assert "\nXKICK vc en low low low low ph0k " in deck and "\nXQUIET vc en low low low low ph0q " in deck
    assert deck.count("IKICK") == 1 and deck.count("e-05 ") == noise.KICKS
    assert ".ic v(xquiet.n0)=0.5" in deck and ".ic v(ph2q)=1.7" in deck


def test_edge_deck_at_a_level_or_pulsed(plain):
    assert ".param level = 0.855\n" in noise.edge_deck(plain)
    assert ".param level = 0.81234567891\n" in noise.stage_deck(plain, 0.81234567891)
    assert "\nVIN src 0 PULSE(0 1.71 1n 200p 200p 4.8e-09 1e-08)\n" in noise.edge_deck(plain, tran=True)
    assert "PDK_ROOT" not in noise.edge_deck(plain) and "PDK_ROOT" not in noise.stage_deck(plain)


class Found:
    instants = {node: np.linspace(0.1, 1.6, noise.INSTANTS) for node in noise.RING_NODES}

    def weight(self, node, phase):
        return 1.0
