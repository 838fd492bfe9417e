# ----------------------------------------------------------------------
# flow.py   Flow bench: routing, slack, derate, area and power
# ----------------------------------------------------------------------

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import flow, sim  # noqa: E402

ORDER = ["route_drc", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
         "derate_pct", "area_um2", "cells", "utilisation_pct", "core_area_um2", "die_area_um2", "power_mw"]


def main():
    flow.build()
    figures = flow.results()
    for name in ORDER:
        sim.figure(name, figures[name], digits=6)
    sim.figure("flow_wall_s", figures["flow_wall_s"])
    sim.figure("flow_cpu_s", figures["flow_cpu_s"])
    # The flow's own logs give its CPU, whether this bench or another ran it
    usage = resource.getrusage(resource.RUSAGE_SELF)
    sim.figure("cpu_s", figures["flow_cpu_s"] + usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, sim.SimError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
