# ----------------------------------------------------------------------
# test_drift.py   Known answers for the searched band's drift check
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402

VDD = 1.8
LEVELS = [0.40, 0.7166666666666667, 1.0333333333333334, 1.35]
BANDS_MHZ = [(250, 420), (330, 560), (440, 740), (600, 1000), (800, 1300)]


def curves(scale=1.0):
    """Bands linear from 0.40 to 1.35 V, all scaled by `scale`."""
    return {str(band): {"levels": LEVELS,
                        "frequencies": [scale * 1e6 * (low + (high - low) * (level - 0.40) / 0.95) for level in LEVELS]}
            for band, (low, high) in enumerate(BANDS_MHZ)}


def written(folder, name, scale=1.0, vdd=VDD, **changes):
    data = {"corner": name, "vdd": vdd, "vmid": 0.47 * vdd, "tuning": curves(scale)} | changes
    path = folder / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def test_margin_of_a_known_lock_point(tmp_path):
    same = drift.load(written(tmp_path, "cold"))
    slower = drift.load(written(tmp_path, "hot", scale=0.9))

    # 800 MHz sits mid-window in band 3 and at 1.0861 V once band 3 is 10% slower
    [(_, band, margin)] = drift.held(same, same, references=[100e6])
    assert band == 3 and margin == pytest.approx(50.0, abs=0.01)
    [(_, band, margin)] = drift.held(same, slower, references=[100e6])
    assert band == 3 and margin == pytest.approx(100 * (1.35 - (0.40 + 0.95 * 260 / 360)) / 0.95, abs=0.01)


def test_worst_is_the_same_in_both_orders(tmp_path, capsys):
    cold = drift.load(written(tmp_path, "cold"))
    hot = drift.load(written(tmp_path, "hot", scale=0.9))
    first = drift.report(cold, hot)
    second = drift.report(hot, cold)
    assert first == pytest.approx(second)
    assert first < min(margin for _, _, margin in drift.held(hot, cold))
    assert "drift_margin_min_pct" in capsys.readouterr().out


def test_band_out_of_reach_is_negative(tmp_path):
    cold = drift.load(written(tmp_path, "cold"))
    hot = drift.load(written(tmp_path, "hot", scale=0.7))
    [(_, band, margin)] = drift.held(cold, hot, references=[100e6])
    assert band == 3 and margin == pytest.approx(-100 * (800 - 700) / 280, abs=0.01)


def test_missing_garbled_or_unlike_runs_fail(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "ss", "vdd": 1.71')
    with pytest.raises(drift.DriftError):
        drift.load(garbled)
    with pytest.raises(drift.DriftError):
        drift.load(written(tmp_path, "empty", tuning={}))
    with pytest.raises(drift.DriftError):
        drift.held(drift.load(written(tmp_path, "a")), drift.load(written(tmp_path, "b", vdd=1.71)))
    assert drift.main([str(tmp_path / "absent.json"), str(garbled)]) == 1
