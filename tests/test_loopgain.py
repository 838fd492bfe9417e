# ----------------------------------------------------------------------
# test_loopgain.py   Known answers for the loopgain bench
# ----------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loopgain  # noqa: E402
from pentaband import blocks  # noqa: E402
from pentaband import model as linear  # noqa: E402

FIRST_CUT = linear.Filter(27e3, 24.2e-12, 1.6e-12)
LEVELS    = np.array([0.40, 0.7166666666666667, 1.0333333333333334, 1.35])


def straight(low, high):
    """A band rising linearly from low at 0.40 V to high at 1.35 V."""
    return blocks.Tuning(LEVELS, low + (high - low) * (LEVELS - 0.40) / 0.95)


def pumps(unit=2e-6, slope=0.0):
    """Every code at unit x (code + 1), UP and DN alike, rising by slope (A/V) over the window."""
    levels = np.array([0.40, 0.875, 1.35])
    return levels, {code: (unit * (code + 1) + slope * (levels - 0.40),) * 2 for code in blocks.CODES}


# ----------------------------------------------------------------------
# Linear loop over every band
# ----------------------------------------------------------------------

def test_band_loops_take_each_band_own_code_kv_and_delay():
    curves = {3: straight(600e6, 1000e6)}
    levels, table = pumps(slope=2e-6)
    loops = loopgain.band_loops(curves, {3: (640e6, 800e6)}, levels, table, FIRST_CUT, 0.6e-9, 0.45e-9, {3: 2})
    assert [case["lock_mhz"] for case in loops] == pytest.approx([640, math.sqrt(640 * 800), 800])
    top = loops[-1]
    assert top["vctrl"] == pytest.approx(0.40 + 0.95 * 200 / 400, abs=1e-6)
    assert top["kv"] == pytest.approx(400e6 / 0.95, rel=1e-6)
    assert top["current"] == pytest.approx(6e-6 + 2e-6 * (top["vctrl"] - 0.40), rel=1e-6)
    assert top["delay"] == pytest.approx(0.5 * 8 / 800e6 + 0.6e-9 + 0.45e-9, rel=1e-9)
    loop = linear.Loop(top["current"], top["kv"], FIRST_CUT, top["delay"])
    assert top["bandwidth_mhz"] == pytest.approx(loop.bandwidth_hz() / 1e6, rel=1e-9)
    assert top["margin_deg"] == pytest.approx(loop.phase_margin_deg(), rel=1e-9)
    assert top["crossover_mhz"] == pytest.approx(loop.crossover_hz() / 1e6, rel=1e-9)


def test_band_loops_double_code_raises_bandwidth():
    curves = {band: straight(300e6 + 150e6 * band, 500e6 + 250e6 * band) for band in (2, 3)}
    spans = {2: (640e6, 700e6), 3: (760e6, 800e6)}
    levels, table = pumps()
    low = loopgain.band_loops(curves, spans, levels, table, FIRST_CUT, 0.6e-9, 0.45e-9, {2: 1, 3: 1})
    high = loopgain.band_loops(curves, spans, levels, table, FIRST_CUT, 0.6e-9, 0.45e-9, {2: 1, 3: 3})
    assert [case["current"] for case in low[3:]] == pytest.approx([4e-6] * 3)
    assert [case["current"] for case in high[3:]] == pytest.approx([8e-6] * 3)
    assert all(1.5 < b["bandwidth_mhz"] / a["bandwidth_mhz"] < 2.1 for a, b in zip(low[3:], high[3:]))
    assert [case["bandwidth_mhz"] for case in low[:3]] == [case["bandwidth_mhz"] for case in high[:3]]


def test_band_loops_reject_a_span_beyond_the_curve():
    levels, table = pumps()
    with pytest.raises(Exception) as found:
        loopgain.band_loops({3: straight(600e6, 1000e6)}, {3: (640e6, 1100e6)}, levels, table, FIRST_CUT,
                            0.6e-9, 0.45e-9, {3: 2})
    assert isinstance(found.value, (blocks.measure.MeasureError, linear.ModelError))


# ----------------------------------------------------------------------
# Pump codes from the three corners
# ----------------------------------------------------------------------

class FixedLoop:
    def __init__(self, crossover, margin):
        self.crossover, self.margin = crossover, margin

    def crossover_hz(self):
        return self.crossover

    def phase_margin_deg(self):
        return self.margin


def test_best_code_centres_crossover_and_keeps_margin():
    # crossover in proportion to code + 1, margin falling with it
    cases = [lambda code, kv=kv: FixedLoop(kv * (code + 1), 60 - code) for kv in (0.15e6, 0.3e6)]
    code, crossovers = loopgain.best_code(cases)
    assert code == 3
    assert crossovers == pytest.approx([0.6e6, 1.2e6])
    assert loopgain.best_code(list(reversed(cases)))[0] == 3


def test_best_code_gives_up_crossover_for_margin():
    cases = [lambda code, kv=kv: FixedLoop(kv * (code + 1), 55 if code < 3 else 50.2) for kv in (0.15e6, 0.3e6)]
    assert loopgain.best_code(cases)[0] == 2
    unsafe = [lambda code, kv=kv: FixedLoop(kv * (code + 1), 50.2) for kv in (0.15e6, 0.3e6)]
    assert loopgain.best_code(unsafe)[0] == 3


def record(tmp_path, name, unit):
    curves = {band: straight(0.75 * centre, 1.3 * centre) for band, centre in enumerate((400e6, 480e6, 580e6, 690e6, 790e6))}
    spans = blocks.lock_spans([curve.frequency(0.846) for curve in curves.values()])
    assert set(spans) == set(range(5))
    levels, table = pumps(unit)
    loops = loopgain.band_loops(curves, spans, levels, table, FIRST_CUT, 0.6e-9, 0.45e-9, {band: 2 for band in spans})
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"corner": name, "filter": {"r": FIRST_CUT.r, "c1": FIRST_CUT.c1, "c2": FIRST_CUT.c2},
                                "pump": blocks.pump_record(levels, table),
                                "loops": [{key: value for key, value in case.items() if key != "loop"}
                                          for case in loops]}))
    return path


def test_choose_codes_reads_records_and_a_weaker_pump_takes_a_higher_code(tmp_path, capsys):
    typical = loopgain.choose_codes([record(tmp_path, "tt", 2e-6)])
    weak = loopgain.choose_codes([record(tmp_path, "weak", 1e-6)])
    assert set(typical) == set(range(5))
    assert all(weak[band] >= typical[band] for band in typical)
    assert any(weak[band] > typical[band] for band in typical)
    assert "PUMP_CODE = " in capsys.readouterr().out


def test_choose_codes_fails_on_a_garbled_record(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "filter": {"r": 27e3}')
    with pytest.raises(ValueError):
        loopgain.choose_codes([garbled])
    path = record(tmp_path, "tt", 2e-6)
    data = json.loads(path.read_text())
    data["loops"] = [case for case in data["loops"] if case["band"] != 0]
    path.write_text(json.dumps(data))
    with pytest.raises(linear.ModelError):
        loopgain.choose_codes([path])
