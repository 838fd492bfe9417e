#!/usr/bin/env python3
# ----------------------------------------------------------------------
# drift.py   Searched band held from one temperature end to the other
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import blocks, measure  # noqa: E402

REFERENCES_HZ = np.arange(50e6, 100e6 + 1, 1e6)
DIVIDE        = 8
SPARE_PCT     = 5.0


class DriftError(ValueError):
    pass


def load(path):
    """Corner name, vdd, vmid and each band's tuning curve from a model bench's model.json."""
    try:
        data = json.loads(Path(path).read_text())
        curves = {int(band): blocks.Tuning(curve["levels"], curve["frequencies"])
                  for band, curve in data["tuning"].items()}
        found = str(data["corner"]), float(data["vdd"]), float(data["vmid"]), curves
    except (OSError, ValueError, KeyError, TypeError, measure.MeasureError) as error:
        raise DriftError(f"{path}: no tuning curves to read ({error})") from None
    if sorted(curves) != list(range(len(curves))) or len(curves) < 2:
        raise DriftError(f"{path}: bands {sorted(curves)}")
    return found


def margin_pct(curve, target, low, high):
    """Distance of the lock voltage for target from the nearer end of the window, in percent of the
    window. A band that cannot reach target gives the shortfall, negative, in percent of the band's
    frequency span."""
    span = high - low
    if target < curve.frequencies[0]:
        return -100 * (curve.frequencies[0] - target) / (curve.frequencies[-1] - curve.frequencies[0])
    if target > curve.frequencies[-1]:
        return -100 * (target - curve.frequencies[-1]) / (curve.frequencies[-1] - curve.frequencies[0])
    voltage = curve.voltage(target)
    return 100 * min(voltage - low, high - voltage) / span


def held(searched, kept, references=REFERENCES_HZ):
    """For each reference, the band that the search keeps on the `searched` curves and its margin on
    the `kept` curves, both measured at the same process and supply. Returns (reference, band,
    margin) rows."""
    _, vdd, vmid, curves = searched
    _, kept_vdd, _, kept_curves = kept
    if abs(vdd - kept_vdd) > 1e-6:
        raise DriftError(f"supplies {vdd} and {kept_vdd} V differ")
    if sorted(curves) != sorted(kept_curves):
        raise DriftError("the two runs hold different bands")
    low, high = blocks.window(vdd)
    rows = []
    for reference in references:
        band = blocks.searched_band(curves, vmid, reference)
        rows.append((float(reference), band, margin_pct(kept_curves[band], DIVIDE * reference, low, high)))
    return rows


def report(first, second):
    """Both ways between two runs; prints each way's least margin and returns the least of both."""
    worst = None
    for searched, kept in ((first, second), (second, first)):
        rows = held(searched, kept)
        reference, band, margin = min(rows, key=lambda row: row[2])
        found = (f"{margin:.1f}% of the window to spare" if margin >= 0 else
                 f"misses by {-margin:.1f}% of the band's span")
        print(f"# searched at {searched[0]}, held at {kept[0]}: band {band} at {reference / 1e6:.0f} MHz {found}")
        worst = margin if worst is None else min(worst, margin)
    print(f"drift_margin_min_pct = {worst:.4g}")
    print(f"# {'held' if worst >= SPARE_PCT else 'NOT held'} with {SPARE_PCT:g}% of the window to spare")
    return worst


def main(argv):
    if len(argv) != 2:
        print("usage: drift.py MODEL_JSON MODEL_JSON", file=sys.stderr)
        return 2
    try:
        report(load(argv[0]), load(argv[1]))
    except (DriftError, measure.MeasureError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
