# ----------------------------------------------------------------------
# flow.py   Reports of the logic's stock flow, timing and power
# ----------------------------------------------------------------------

import fcntl
import itertools
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "flow"
LOGS = Path("logs/sky130hd/pentaband_logic/base")
# The Makefile's prerequisites of the flow: every RTL file but the d_cosim wrapper, and flow/
SOURCES = [*(path for path in sorted((ROOT / "rtl").glob("*.sv")) if not path.name.endswith("cosim.sv")),
           *(ROOT / "flow" / name for name in ("flow.sh", "config.mk", "pentaband_logic.sdc"))]
CORNERS = ("slow", "fast")

# Steps of the stock flow that every run must have logged
STEPS = ["1_2_yosys", "1_synth", "2_1_floorplan", "3_3_place_gp", "3_5_place_dp", "4_1_cts",
         "5_1_grt", "5_2_route", "6_report"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP_TIME = re.compile(rf"^Elapsed time: (?:(\d+):)?(\d+):({NUMBER})\[h:\]min:sec\. "
                       rf"CPU time: user ({NUMBER}) sys ({NUMBER}) ", re.M)


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing: run make flow")
    return path.read_text()


def one(pattern, text, what, flags=0):
    """The single value that pattern's first group holds in text."""
    found = re.findall(pattern, text, re.M | flags)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches where one was expected")
    return found[0]


# ======================================================================
# Build and freshness
# ======================================================================

def build():
    """Bring the flow's results up to date with make flow, one caller at a time, because the flow
    bench and the loop bench's corners can ask for them at once in one sign-off."""
    (ROOT / "build").mkdir(exist_ok=True)
    log = ROOT / "build" / "flow_make.log"
    with open(ROOT / "build" / "flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        with open(log, "w") as out:
            code = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        raise FlowError(f"make flow failed; see {log}")


def check_fresh(paths):
    """Fail unless every result is newer than every source of the flow."""
    newest = max(source.stat().st_mtime for source in SOURCES)
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FlowError(f"{path} is missing: run make flow")
        if path.stat().st_mtime < newest:
            raise FlowError(f"{path} is older than the RTL or flow/: run make flow")


# ======================================================================
# Parsers
# ======================================================================

def slacks(text):
    """Worst setup and hold slack in ns of one corner's timing report, whose checks must be clean."""
    checks = one(r"^constraint and electrical checks:\n(.*?)^end of checks$", text, "checks", re.S)
    if checks.strip():
        raise FlowError(f"timing checks are not clean:\n{checks.strip()}")
    setup = float(one(rf"^worst slack max ({NUMBER})\s*$", text, "setup slack"))
    hold = float(one(rf"^worst slack min ({NUMBER})\s*$", text, "hold slack"))
    return setup, hold


def derate_pct(sdc):
    """Least on-chip variation derate, in %, over early and late cell and net delays, from written SDC."""
    choices = {"kind": ("cell_delay", "net_delay"), "path": ("clock", "data"), "edge": ("rise", "fall")}
    covered = {}
    sdc = re.sub(r"\\\n\s*", " ", sdc)
    for line in re.findall(r"^set_timing_derate\b.*$", sdc, re.M):
        words = line.split()
        numbers = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(numbers) != 1:
            raise FlowError(f"derate line not understood: {line}")
        factor = float(numbers[0])
        if "-early" in words:
            side, margin = "early", (1 - factor) * 100
        elif "-late" in words:
            side, margin = "late", (factor - 1) * 100
        else:
            raise FlowError(f"derate line with neither -early nor -late: {line}")
        if len(words) > words.index(numbers[0]) + 1:
            continue  # a derate on named objects is not the global one
        if "-cell_check" in words and not any(f"-{kind}" in words for kind in choices["kind"]):
            continue
        scope = [[value for value in values if f"-{value}" in words] or list(values) for values in choices.values()]
        for key in itertools.product([side], *scope):
            covered[key] = min(covered.get(key, margin), margin)
    needed = list(itertools.product(("early", "late"), *choices.values()))
    missing = [" ".join(key) for key in needed if key not in covered]
    if missing:
        raise FlowError(f"no derate on {', '.join(missing)}")
    return round(min(covered.values()), 6)


def route_drc(text):
    """Violations left by the detailed router's last iteration."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise FlowError("detailed route log does not end its routing")
    counts = []
    for line in re.findall(r"^\[INFO DRT-0199\].*$", text, re.M):
        count = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if count is None:
            raise FlowError(f"violation count not understood: {line}")
        counts.append(int(count[1]))
    if not counts:
        raise FlowError("detailed route log has no violation count")
    return counts[-1]


def power_total_mw(text):
    """Total power of report_power, in mW."""
    row = one(rf"^Total\s+({NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER})\s+{NUMBER}%\s*$", text, "power total")
    internal, switching, leakage, total = (float(value) for value in row.split())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        raise FlowError("power total is not the sum of its parts")
    return total * 1e3


def areas(text):
    """Cell area, utilisation, cell count, die and core area from the power report's area lines."""
    cell, used = one(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, "design area")
    die = float(one(rf"^die area ({NUMBER}) um2\s*$", text, "die area"))
    core = float(one(rf"^core area ({NUMBER}) um2\s*$", text, "core area"))
    counts = {kind: int(one(rf"^  {kind}\s+(\d+)\s+{NUMBER}\s*$", text, f"{kind} count"))
              for kind in ("Fill cell", "Tap cell", "Total")}
    return {"area_um2": float(cell), "utilisation_pct": float(used), "die_area_um2": die, "core_area_um2": core,
            "cells": counts["Total"] - counts["Fill cell"] - counts["Tap cell"]}


def step_time(text, name):
    """CPU and elapsed seconds of one logged step."""
    found = STEP_TIME.findall(text)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} CPU time lines where one was expected")
    hours, minutes, seconds, user, system = found[0]
    wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return float(user) + float(system), wall


def flow_time(folder):
    """CPU and elapsed seconds of every logged step of the flow and of its timing sessions."""
    folder = Path(folder)
    logs = sorted((folder / LOGS).glob("*.log")) + sorted((folder / "timing").glob("*.log"))
    names = {log.stem for log in logs}
    missing = [step for step in [*STEPS, *CORNERS, "power"] if step not in names]
    if missing:
        raise FlowError(f"no log of {', '.join(missing)} in {folder}: run make flow")
    cpu = wall = 0.0
    for log in logs:
        step_cpu, step_wall = step_time(log.read_text(), log.name)
        cpu += step_cpu
        wall += step_wall
    return cpu, wall


# ======================================================================
# Results
# ======================================================================

def power_mw(folder=FOLDER):
    """Power of the logic at the typical library in mW, as the flow reported it."""
    report = Path(folder) / "timing" / "power.rpt"
    check_fresh([report])
    return power_total_mw(read(report))


def results(folder=FOLDER):
    """Every figure of the flow bench, from the flow's reports and logs."""
    folder = Path(folder)
    timing = folder / "timing"
    reports = [timing / f"{name}.{kind}" for name in CORNERS for kind in ("rpt", "sdc")] + [timing / "power.rpt"]
    route_log = folder / LOGS / "5_2_route.log"
    check_fresh([*reports, route_log])

    figures = {"route_drc": route_drc(read(route_log))}
    derates = []
    for corner in CORNERS:
        setup, hold = slacks(read(timing / f"{corner}.rpt"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate_pct(read(timing / f"{corner}.sdc")))
    figures["derate_pct"] = min(derates)
    power = read(timing / "power.rpt")
    figures.update(areas(power))
    figures["power_mw"] = power_total_mw(power)
    figures["flow_cpu_s"], figures["flow_wall_s"] = flow_time(folder)
    return figures
