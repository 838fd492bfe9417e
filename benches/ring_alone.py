# ----------------------------------------------------------------------
# ring_alone.py   Drawn ring bench: highest band at the window top
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, ring, sim  # noqa: E402


def main():
    where = sim.corner()
    vctrl = where.vdd - 0.45
    found = ring.alone(where, sim.workdir(), vctrl)
    sim.figure("fmax_mhz", found / 1e6)
    sim.figure("vctrl_v", vctrl)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"ring_alone bench: {error}", file=sys.stderr)
        sys.exit(1)
