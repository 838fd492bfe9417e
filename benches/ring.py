# ----------------------------------------------------------------------
# ring.py   Ring bench: band edges, overlap, start-up, plates, divider
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, ring, sim  # noqa: E402


def main():
    where = sim.corner()
    folder = sim.workdir()
    low, high = 0.40, where.vdd - 0.45

    # Each band starts through en from rest at the low end, with no initial condition, and then
    # steps to the high end in the same transient.
    edges, record = ring.sweep(where, folder, low, high)
    dead = [band for band, (bottom, _) in enumerate(edges) if bottom is None]
    sim.figure("startup_failures", len(dead))
    if dead:
        raise sim.SimError(f"ring did not start in band {dead}")
    stuck = [band for band, (_, top) in enumerate(edges) if top is None]
    if stuck:
        raise sim.SimError(f"ring stopped after the step to {high:.3g} V in band {stuck}")

    # band edges
    sim.figure("fmin_mhz", edges[0][0] / 1e6)
    sim.figure("fmax_mhz", edges[-1][1] / 1e6)
    sim.figure("overlap_min_pct", measure.overlap_pct(edges))
    for band, (bottom, top) in enumerate(edges):
        print(f"band {band}: {bottom / 1e6:.1f} to {top / 1e6:.1f} MHz")

    # band unit stress over every band's transient
    for band, (volts, node) in sorted(record.excursions.items()):
        print(f"band {band}: {volts:.3f} V beyond the rails at {node}")
    sim.figure("plate_excursion_v", record.worst_excursion())

    # pb_div8 at the top of band 4
    if record.divider is None:
        raise sim.SimError("pb_div8 was not judged at the top of band 4")
    errors, clock = record.divider
    sim.figure("divider_miscount", errors)
    sim.figure("divider_mhz", clock / 1e6)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
