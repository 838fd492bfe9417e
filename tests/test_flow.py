# ----------------------------------------------------------------------
# test_flow.py   Parser of the logic's flow reports
# ----------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from pentaband import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def build(folder, slow="flow_slow.rpt", fast="flow_fast.rpt"):
    """A flow folder laid out as the flow script leaves it, from the cases."""
    logs = folder / flow.LOGS
    timing = folder / "timing"
    logs.mkdir(parents=True)
    timing.mkdir()
    for step in flow.STEPS:
        shutil.copy(CASES / "flow_step.log", logs / f"{step}.log")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / slow, timing / "slow.rpt")
    shutil.copy(CASES / fast, timing / "fast.rpt")
    for corner in flow.CORNERS:
        shutil.copy(CASES / "flow_derate.sdc", timing / f"{corner}.sdc")
        shutil.copy(CASES / "flow_step.log", timing / f"{corner}.log")
    shutil.copy(CASES / "flow_step.log", timing / "power.log")
    shutil.copy(CASES / "flow_power.rpt", timing / "power.rpt")
    return folder


# ======================================================================
# Known answers
# ======================================================================

def test_slacks_and_sign():
    assert flow.slacks(case("flow_slow.rpt")) == (0.412, 0.187)
    setup, hold = flow.slacks(case("flow_fast.rpt"))
    assert setup == 2.905
    assert hold == -0.063


def test_derate_from_written_sdc():
    assert flow.derate_pct(case("flow_derate.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_derate_needs_both_sides_and_nets():
    late_only = "set_timing_derate -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="early"):
        flow.derate_pct(late_only)
    cells_only = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct(cells_only)
    data_only = "set_timing_derate -data -early 0.9500\nset_timing_derate -data -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="clock"):
        flow.derate_pct(data_only)
    smaller = case("flow_derate.sdc") + "set_timing_derate -net_delay -late 1.0200\n"
    assert flow.derate_pct(smaller) == pytest.approx(2.0, abs=1e-9)


def test_route_drc_last_iteration():
    assert flow.route_drc(case("flow_route.log")) == 0
    left = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_drc(left) == 3
    unfinished = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="routing"):
        flow.route_drc(unfinished)


def test_step_time():
    assert flow.step_time(case("flow_route.log"), "route") == pytest.approx((304.7, 252.3))
    hours = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 100.25 sys 0.75 (90%). Peak memory: 1KB.\n"
    assert flow.step_time(hours, "long") == pytest.approx((101.0, 3723.5))


def test_power_and_areas():
    text = case("flow_power.rpt")
    assert flow.power_total_mw(text) == pytest.approx(0.2125)
    assert flow.areas(text) == {"area_um2": 13728.0, "utilisation_pct": 51.0, "cells": 1258,
                                "die_area_um2": 28912.0, "core_area_um2": 26908.5}


# ======================================================================
# Whole folder
# ======================================================================

def test_results_keep_corners_apart(tmp_path):
    figures = flow.results(build(tmp_path / "a"))
    assert figures["setup_slack_slow_ns"] == 0.412
    assert figures["hold_slack_slow_ns"] == 0.187
    assert figures["setup_slack_fast_ns"] == 2.905
    assert figures["hold_slack_fast_ns"] == -0.063
    assert figures["route_drc"] == 0
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["flow_cpu_s"] == pytest.approx(304.7 + 11 * 11.61)

    swapped = flow.results(build(tmp_path / "b", slow="flow_fast.rpt", fast="flow_slow.rpt"))
    assert swapped["setup_slack_slow_ns"] == 2.905
    assert swapped["hold_slack_slow_ns"] == -0.063
    assert swapped["setup_slack_fast_ns"] == 0.412
    assert swapped["hold_slack_fast_ns"] == 0.187


def test_power_for_the_loop(tmp_path):
    assert flow.power_mw(build(tmp_path)) == pytest.approx(0.2125)


@pytest.mark.parametrize("missing", ["timing/fast.rpt", "timing/slow.sdc", "timing/power.rpt",
                                     "timing/power.log", f"{flow.LOGS}/4_1_cts.log"])
def test_missing_report_fails(tmp_path, missing):
    folder = build(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(flow.FlowError, match="make flow"):
        flow.results(folder)


@pytest.mark.parametrize("path, old, new", [
    ("timing/slow.rpt", "worst slack max 0.412", "worst slack max 0.4l2"),
    ("timing/fast.rpt", "worst slack min -0.063\n", ""),
    ("timing/fast.rpt", "end of checks\n", "Warning: There are 2 unconstrained endpoints.\nend of checks\n"),
    ("timing/slow.rpt", "constraint and electrical checks:\n", ""),
    ("timing/power.rpt", "2.125e-04", "2.125e-O4"),
    ("timing/power.rpt", "1.600e-04 5.250e-05", "1.900e-04 5.250e-05"),
    ("timing/power.rpt", "  Tap cell ", "  Tap cells "),
    (f"{flow.LOGS}/3_3_place_gp.log", "CPU time: user 11.02", "CPU time: user 11,02"),
    (f"{flow.LOGS}/5_2_route.log", "Number of violations = 0.", "Number of violations: 0"),
])
def test_garbled_line_fails(tmp_path, path, old, new):
    folder = build(tmp_path)
    target = folder / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError):
        flow.results(folder)


def test_stale_results_fail(tmp_path):
    folder = build(tmp_path)
    oldest = min(source.stat().st_mtime for source in flow.SOURCES) - 10
    report = folder / "timing" / "power.rpt"
    os.utime(report, (oldest, oldest))
    with pytest.raises(flow.FlowError, match="make flow"):
        flow.results(folder)
    with pytest.raises(flow.FlowError, match="make flow"):
        flow.power_mw(folder)
