# ----------------------------------------------------------------------
# ring.py   Ring bench: band edges, overlap, start-up, step count
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, ring, sim  # noqa: E402

TARGET_HZ = 800e6
RUN_S = 50e-9


def main():
    where = sim.corner()
    folder = sim.workdir()
    low, high, mid = 0.40, where.vdd - 0.45, 0.47 * where.vdd

    # band edges
    levels = (low, high)
    points = [(band, level) for band in range(ring.BANDS) for level in levels]
    table = dict(zip(points, ring.run(where, folder, points, "bands")))

    # Every instance starts through en from its disabled state, with no initial condition.
    dead = {band for (band, _), value in table.items() if value is None}
    sim.figure("startup_failures", len(dead))
    if dead:
        raise sim.SimError(f"ring did not start in band {sorted(dead)}")

    edges = [(table[(band, low)], table[(band, high)]) for band in range(ring.BANDS)]
    sim.figure("fmin_mhz", edges[0][0] / 1e6)
    sim.figure("fmax_mhz", edges[-1][1] / 1e6)
    sim.figure("overlap_min_pct", measure.overlap_pct(edges))
    for band in range(ring.BANDS):
        print(f"band {band}: {edges[band][0] / 1e6:.1f} to {edges[band][1] / 1e6:.1f} MHz")

    # steps per period near 800 MHz
    band = min(range(ring.BANDS), key=lambda b: abs((table[(b, low)] * table[(b, high)]) ** 0.5 - TARGET_HZ))
    period = 1 / TARGET_HZ
    step = period / ring.STEPS_PER_CYCLE
    vectors = ["v(ph0_0)"]
    start = sim.cpu_seconds()
    waves = sim.run(ring.deck(where, [(band, mid)]), folder, "steps", vectors,
                    f".tran {step:.4g} {RUN_S:.4g} 0 {step:.4g}")
    spent = sim.cpu_seconds() - start
    settle = ring.ENABLE_S + ring.SETTLE_CYCLES * period
    sim.figure("steps_per_period", ring.steps_per_period(waves["time"], waves["v(ph0_0)"], where.vdd, settle))
    sim.figure("steps_run_cpu_s", spent)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
