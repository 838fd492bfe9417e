# ----------------------------------------------------------------------
# test_cosim.py   Logic through d_cosim in ngspice, EN to LOCK
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cosim"


def measures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", text):
        found[name] = float(value)
    return found


def test_logic_through_d_cosim(tmp_path):
    subprocess.run(["make", "--no-print-directory", "cosim"], cwd=ROOT, check=True, capture_output=True)
    shutil.copy(BUILD / "pentaband_cosim.so", tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / "cosim_smoke.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = measures(run.stdout)
    assert set(found) >= {"t_measure", "t_lock", "b0", "b1", "clk_en"}, run.stdout

    # 32 bias cycles at 50 MHz after the EN write, then lock within the 20 us of the specification
    assert 0.7e-6 < found["t_measure"] < 0.9e-6
    assert found["t_measure"] < found["t_lock"] < 5e-6

    # VC = 0111 presets band 1, which FB at exactly 50 MHz confirms
    assert found["b0"] > 1.7 and found["b1"] < 0.1
    assert found["clk_en"] > 1.7
