# ----------------------------------------------------------------------
# clkout_post.py   Runts and duty cycle of the gated clock
# ----------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, sim  # noqa: E402

VECTORS = ["v(clk)", "v(ph0)", "v(ph4)", "v(clk_en)", "v(reflost)", "v(ring_en)", "v(band2)"]

# Gate closed, taken from the control sequence of clkout.sp (seconds)
GATED = [(0.0, 12.0e-9), (18.5625e-9, 25.125e-9), (31.6875e-9, 38.25e-9),
         (71.0625e-9, 77.625e-9), (84.1875e-9, 90.75e-9), (97.3125e-9, 117.3125e-9)]
REFLOST = [(44.8125e-9, 48.0938e-9), (51.375e-9, 54.6563e-9),
           (57.9375e-9, 61.2188e-9), (64.5e-9, 67.7813e-9)]
STEADY = 120e-9
DUTY_PERIODS = 10
SETTLE = 3e-9


class BenchError(RuntimeError):
    pass


def gated_edges(t, v, level, windows, settle=SETTLE):
    """CLK edges found in each window once `settle` after the gate was told to close."""
    edges = measure.crossings(t, v, level, "both")
    return [int(np.sum((edges > start + settle) & (edges < end))) for start, end in windows]


def low_at(t, v, level, times):
    """True where v is below level at each time."""
    return [bool(np.interp(time, t, v) < level) for time in times]


def figures(t, clk, ph0, vdd):
    """runts and duty_pct from a whole bench record, after checking that the gate
    ran and closed as the sequence asked."""
    level = vdd / 2
    steady = t > STEADY
    period = 1 / measure.frequency(t[steady], ph0[steady], level)

    rises = measure.crossings(t, clk, level, "rise")
    closed = sum(end - start for start, end in GATED + REFLOST)
    expected = (t[-1] - t[0] - closed) / period
    if len(rises) < expected / 2:
        raise BenchError(f"CLK rose {len(rises)} times where the open gate allows {expected:.0f}, so the gate never ran")
    stray = gated_edges(t, clk, level, GATED + REFLOST)
    if any(stray):
        raise BenchError(f"CLK edges while gated: {stray}")
    ends = [end for _, end in GATED + REFLOST]
    if not all(low_at(t, clk, 0.1 * vdd, ends)):
        raise BenchError("CLK not low at the end of a gated interval")

    runts = measure.runts(t, clk, level, period)
    duty = 100 * measure.duty(t[steady], clk[steady], level, last=DUTY_PERIODS)
    return runts, duty, period


def analysis_seconds(log):
    """ngspice's own analysis time, from the rusage report of a single-threaded run."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{len(found)} analysis times in the run's log")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = sim.read(folder / "clkout.dat", VECTORS)
    t = data["time"]
    try:
        runts, duty, period = figures(t, data["v(clk)"], data["v(ph0)"], vdd)
        cpu = analysis_seconds((folder / "run.log").read_text())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"clkout: {error}", file=sys.stderr)
        return 1
    print(f"note: ring period {period * 1e12:.0f} ps in steady running")
    sim.figure("runts", runts)
    sim.figure("duty_pct", duty)
    sim.figure("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
