# ----------------------------------------------------------------------
# logic.py   Icarus and Yosys runs of the Pentaband logic
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / f"pentaband_{name}.sv"
       for name in ("pkg", "sync", "reset", "gray", "search", "ctrl", "regs", "logic")]
TOP = "pentaband_logic"

CASES = [
    "sequence_50", "sequence_100", "preset_two_off", "search_tie",
    "end_band_top_slow", "end_band_bottom_fast", "reference_40", "reference_120",
    "calibration_failure", "phase_error_3ns",
    "loss_enable_low", "loss_enable_high", "loss_detect_low", "loss_detect_high",
    "loss_preset_low", "loss_preset_high", "loss_search_low", "loss_search_high",
    "loss_align_low", "loss_align_high", "loss_pull_low", "loss_pull_high",
    "loss_locked_low", "loss_locked_high", "loss_failed", "loss_short", "loss_long",
    "slips_three", "slips_four", "register_control", "band_override",
]

# Bound on a run that hangs; simulated time is bounded inside each testbench.
RUN_LIMIT_S = 600


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S,
                              env=dict(os.environ, TMPDIR="/tmp"))
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish") from None
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def compile(top, sources, folder, precision="1fs"):
    """Build one Icarus testbench; the RTL carries no timescale of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timescale = folder / "timescale.sv"
    timescale.write_text(f"`timescale 1ns / {precision}\n")
    binary = folder / top
    call([tool("iverilog"), "-g2012", "-s", top, "-o", str(binary), str(timescale), *map(str, sources)], folder)
    return binary


def simulate(binary, *arguments):
    return call([tool("vvp"), "-n", str(binary), *arguments], Path(binary).parent)


def case_result(name, text):
    """Failures of one case from its run, which must end with exactly one verdict line."""
    verdicts = re.findall(rf"(?m)^case {re.escape(name)} (pass|fail) (\d+)$", text)
    if len(verdicts) != 1:
        raise LogicError(f"case {name} gave no single verdict:\n{text}")
    verdict, count = verdicts[0]
    count = int(count)
    if (verdict == "pass") != (count == 0):
        raise LogicError(f"case {name} verdict {verdict} with {count} failed checks")
    return count


def reset_result(text):
    samples = re.findall(r"(?m)^reset_samples (\d+)$", text)
    unknowns = re.findall(r"(?m)^reset_unknowns (\d+)$", text)
    if len(samples) != 1 or len(unknowns) != 1 or int(samples[0]) == 0:
        raise LogicError(f"reset test gave no result:\n{text}")
    return int(unknowns[0])


def latches(sources, folder, top=TOP):
    """Latches that Yosys infers when it reads the RTL."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "latches.txt"
    report.unlink(missing_ok=True)
    files = " ".join(str(source) for source in sources)
    script = (f"read_slang {files} --top {top}; proc; "
              f"tee -q -o {report} select -count t:$dlatch t:$adlatch t:$dlatchsr t:$sr")
    call([tool("yosys"), "-q", "-p", script], folder)
    found = re.findall(r"(\d+) objects", report.read_text()) if report.exists() else []
    if len(found) != 1:
        raise LogicError("yosys wrote no latch count")
    return int(found[0])
