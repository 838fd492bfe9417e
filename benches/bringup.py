#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bringup.py   C bring-up through the register master, behavioural loop
# ----------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as behavioural  # noqa: E402
from pentaband import blocks, measure, search, sim  # noqa: E402
from pentaband.blocks import VMID_SHARE, delays  # noqa: E402

REFERENCES_HZ = (50e6, 100e6)

# Deck and the files that it expects beside it
DECK     = "bringup"
MASTER   = sim.ROOT / "build" / "bringup" / "pentaband_master.so"
LOGIC    = sim.ROOT / "build" / "cosim" / "pentaband_cosim.so"
BESIDE   = {"pentaband_master.so": MASTER, "pentaband_cosim.so": LOGIC,
            "pb_vco.osdi": behavioural.OSDI, "behavioural.spice": behavioural.BEHAVIOURAL}

# Run in chunks until the master's done, up to the C program's own
# time-outs (about 5400 PCLK cycles at 25 MHz) and the REFCLK stop
CHUNK_S     = 2e-6
BOUND_S     = 240e-6
FIRST_S     = 200e-9
COUNT_SLACK = 1

# The logic's own band request drops LOCK and clk_en on one REFCLK edge, so a
# gate closed by CLK_EN must see LOCK still high this long after it
GATE_MARGIN_S = 5e-9

STEPS = ("enable", "band", "loss")
VECTORS = ["v(lock)", "v(clken)", "v(reflost)", "v(watch)", "v(done)", "v(fail)",
           "v(band0)", "v(band1)", "v(band2)", "v(band3)"]


# ----------------------------------------------------------------------
# Report of the C program
# ----------------------------------------------------------------------

STEP_LINE = re.compile(r"bringup: (enable|band|loss) errors=0x([0-9a-f]{2}) status=0x([0-9a-f]{2}) band=(\d+) "
                       r"code=(\d+) count=(\d+) cycles=(\d+)$", re.M)
FAIL_LINE = re.compile(r"bringup: fail (\w+) (\w+)$", re.M)
LOST_LINE = re.compile(r"bringup: lost status=0x([0-9a-f]{2}) cycles=(\d+)$", re.M)
END_LINE  = re.compile(r"bringup: end failures=(\d+)$", re.M)
ANY_LINE  = re.compile(r"bringup: .*$", re.M)


def report(text):
    """The C program's report from a run log: each step's reading, its failed checks and the loss
    reading. Every step must report exactly once, every line must parse, and the failures that the
    program counted must be the ones it listed, or MeasureError is raised."""
    patterns = (STEP_LINE, FAIL_LINE, LOST_LINE, END_LINE)
    for line in ANY_LINE.findall(text):
        if not any(pattern.fullmatch(line) for pattern in patterns):
            raise measure.MeasureError(f"unreadable report line: {line!r}")
    steps = {}
    for name, errors, status, band, code, count, cycles in STEP_LINE.findall(text):
        if name in steps:
            raise measure.MeasureError(f"step {name} reported twice")
        steps[name] = {"errors": int(errors, 16), "status": int(status, 16), "band": int(band), "code": int(code),
                       "count": int(count), "cycles": int(cycles)}
    if set(steps) != set(STEPS):
        raise measure.MeasureError(f"steps reported: {sorted(steps)}, not {list(STEPS)}")
    for name, step in steps.items():
        if step["band"] != step["status"] & 0x7:
            raise measure.MeasureError(f"step {name}: band {step['band']} against STATUS 0x{step['status']:02x}")
    failed = FAIL_LINE.findall(text)
    for name, _ in failed:
        if name not in steps:
            raise measure.MeasureError(f"failure of an unknown step {name}")
    for name, step in steps.items():
        listed = sum(1 for step_name, _ in failed if step_name == name)
        if listed != bin(step["errors"]).count("1"):
            raise measure.MeasureError(f"step {name}: errors 0x{step['errors']:02x} with {listed} failures listed")
    lost, ends = LOST_LINE.findall(text), END_LINE.findall(text)
    if len(lost) != 1 or len(ends) != 1:
        raise measure.MeasureError(f"{len(lost)} loss lines and {len(ends)} end lines")
    if int(ends[0]) != len(failed):
        raise measure.MeasureError(f"the program counted {ends[0]} failures and listed {len(failed)}")
    return {"steps": steps, "failed": [f"{name} {error}" for name, error in failed],
            "lost": {"status": int(lost[0][0], 16), "cycles": int(lost[0][1])}}


# ----------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------

def edges(data, vector, vdd, way):
    return measure.crossings(data["time"], data[vector], vdd / 2, way)


def level(data, vector, vdd, time):
    index = min(int(np.searchsorted(data["time"], time)), len(data["time"]) - 1)
    return data[vector][index] > vdd / 2


def gate_check(data, vdd, searched, wanted):
    """Failed checks of the band change: after the first LOCK, clk_en must fall while LOCK stays high
    (closed by CLK_EN, not by the logic's own band request), and where the band changes, clk_en must
    be low at every band bit's change."""
    failed = []
    locks = edges(data, "v(lock)", vdd, "rise")
    if not len(locks):
        return ["no LOCK in the run"]
    closes = edges(data, "v(clken)", vdd, "fall")
    closes = closes[closes > locks[0]]
    if not len(closes) or not level(data, "v(lock)", vdd, closes[0] + GATE_MARGIN_S):
        failed.append("clk_en did not close before LOCK fell")
    if wanted != searched:
        changes = np.sort(np.concatenate([measure.crossings(data["time"], data[f"v(band{bit})"], vdd / 2)
                                          for bit in range(4)]))
        changes = changes[changes > locks[0]]
        if not len(changes):
            failed.append("band[3:0] never changed")
        elif any(level(data, "v(clken)", vdd, change) for change in changes):
            failed.append("clk_en high at a band change")
    return failed


def visited(start, counts, target=search.COUNT_CYCLES):
    """Bands that the search counts from the preset band, in order; the last one's count is the one
    that COUNT holds."""
    bands = [start]
    if counts[start] == target:
        return bands
    step = 1 if counts[start] < target else -1
    while 0 <= bands[-1] + step < search.BANDS:
        bands.append(bands[-1] + step)
        if (counts[bands[-1]] - target) * step >= 0:
            break
    return bands


def checks(found, data, vdd, case):
    """Failed checks of one case: the program's own, then its readings against the model's."""
    failed = [f"C {item}" for item in found["failed"]]
    steps = found["steps"]
    if steps["enable"]["band"] != case["searched"]:
        failed.append(f"band {steps['enable']['band']} read at LOCK, the search keeps {case['searched']}")
    if steps["enable"]["code"] != case["vc"]:
        failed.append(f"VC {steps['enable']['code']:04b} read, the detector gives {case['vc']:04b}")
    last = case["counts"][case["visited"][-1]]
    if abs(steps["enable"]["count"] - last) > COUNT_SLACK:
        failed.append(f"COUNT {steps['enable']['count']} read, the last band counted gives {last}")
    for name in ("band", "loss"):
        if steps[name]["band"] != case["wanted"]:
            failed.append(f"band {steps[name]['band']} read after the {name} step, {case['wanted']} written")
    if not found["lost"]["status"] & 0x40:
        failed.append("REFLOST not set in the loss reading")
    failed += gate_check(data, vdd, case["searched"], case["wanted"])
    if not level(data, "v(done)", vdd, data["time"][-1]) or level(data, "v(fail)", vdd, data["time"][-1]):
        failed.append("master ended without done or with fail")
    if not level(data, "v(clken)", vdd, data["time"][-1]):
        failed.append("clk_en low at the end")
    return failed


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def other_band(curves, searched, target):
    """A band beside the searched one whose measured curve reaches the target inside the window,
    the upper first, or the searched band itself where neither does."""
    for band in (searched + 1, searched - 1):
        if band in curves and curves[band].frequencies[0] <= target <= curves[band].frequencies[-1]:
            return band
    return searched


def bits(value, names):
    return {name: (value >> bit) & 1 for bit, name in enumerate(names)}


def deck_params(reference, vc, wanted, reflost, timing, lines):
    """.param values of the deck for one case: the reference, VC, the override band, the REFLOST delay,
    the PFD, pump and divider timing, and each band's line as (frequency at vmid, slope)."""
    params = {"fref": float(reference), "treflost": float(reflost), "tfirst": float(FIRST_S + 0.25 / reference)}
    params |= {name: float(value) for name, value in timing.items()}
    params |= bits(vc, ("vc0", "vc1", "vc2", "vc3")) | bits(wanted, ("over0", "over1", "over2"))
    for band, (centre, slope) in enumerate(lines):
        params[f"fmid{band}"] = float(centre)
        params[f"kv{band}"] = float(slope)
    return params


def bringup_run(where, folder, case):
    """The C program from PRESETn to its end, in chunks until the master's done."""
    for name, source in BESIDE.items():
        if not source.exists():
            raise sim.SimError(f"{source} is missing: run make all")
        target = folder / name
        target.unlink(missing_ok=True)
        os.symlink(source, target)
    deck = sim.deck(DECK, where, **case["params"])
    step = 1 / (search.DIVIDE * case["reference"]) / 2
    run = sim.Stepped(deck, folder, case["name"], VECTORS, f".tran {step:.4g} {BOUND_S + CHUNK_S:.4g} 0 {step:.4g}",
                      save=VECTORS, osdi=[behavioural.OSDI])
    parts, until, done = [], CHUNK_S, False
    try:
        while not done and until <= BOUND_S:
            parts.append(run.advance(until))
            done = parts[-1]["v(done)"][-1] > where.vdd / 2
            until += CHUNK_S
        cpu = run.close()
    except BaseException:
        run.kill()
        raise
    data = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    return data, done, cpu


def cases(where, folder):
    """Model of the corner from its block runs, one case for each reference."""
    vdd = where.vdd
    vmid = VMID_SHARE * vdd
    with ThreadPoolExecutor(max_workers=1) as pool:
        tunings, pumped, _ = blocks.submit(pool, where, folder)
        delayed = pool.submit(delays, where, folder)
        curves = blocks.curves_of(tunings)
        levels, pumps = pumped.result()
        divider, pfd, overlap = delayed.result()
    blocks.block_cpu()
    detected = {reference: behavioural.detector_run(where, folder, reference) for reference in REFERENCES_HZ}
    spent = sum(behavioural.SPENT[f"detector{round(reference / 1e6)}"] for reference in REFERENCES_HZ)
    print(f"# CPU of the detector runs: {spent:.0f} s")

    made = []
    for reference in REFERENCES_HZ:
        target = search.DIVIDE * reference
        searched = blocks.searched_band(curves, vmid, reference)
        wanted = other_band(curves, searched, target)
        lines, lock = behavioural.band_lines(curves, vmid, searched, target)
        if wanted != searched:
            lines[wanted] = behavioural.band_lines(curves, vmid, wanted, target)[0][wanted]
        code = search.PUMP_CODE[searched]
        unit = blocks.pump_current(levels, pumps, code, lock) / (code + 1)
        vc, reflost = detected[reference]
        counts = {band: search.count(curve.frequency(vmid), reference) for band, curve in curves.items()}
        params = deck_params(reference, vc, wanted, reflost, {"tclock": pfd, "treset": overlap, "iunit": unit,
                                                              "tdiv": divider}, lines)
        made.append({"name": f"bringup{round(reference / 1e6)}", "reference": reference, "searched": searched,
                     "wanted": wanted, "vc": vc, "counts": counts,
                     "visited": visited(search.preset(vc), counts), "params": params})
        print(f"# {reference / 1e6:.0f} MHz: VC {vc:04b}, search keeps band {searched}, override to band {wanted}, "
              f"lock point {lock:.3f} V, pump unit {unit * 1e6:.3f} uA, REFLOST {reflost * 1e9:.2f} ns")
    return made


def main():
    where = sim.corner()
    folder = sim.workdir()
    failures = 0
    made = cases(where, folder)
    for case in made:
        data, done, cpu = bringup_run(where, folder, case)
        if not done:
            failed = [f"the master did not end within {BOUND_S * 1e6:.0f} us"]
        else:
            found = report((folder / f"{case['name']}.log").read_text(errors="replace"))
            failed = checks(found, data, where.vdd, case)
            steps = found["steps"]
            print(f"# {case['name']}: LOCK in band {steps['enable']['band']} after {steps['enable']['cycles']} PCLK "
                  f"cycles of polling, band {steps['band']['band']} after {steps['band']['cycles']}, REFLOST seen "
                  f"after {found['lost']['cycles']}, LOCK again after {steps['loss']['cycles']}; COUNT "
                  f"{steps['enable']['count']}, {data['time'][-1] * 1e6:.2f} us, {cpu:.0f} s of CPU")
        for item in failed:
            print(f"# {case['name']} failed: {item}")
        failures += len(failed)
    sim.figure("failures", failures)
    sim.figure("cases", len(made))
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError, OSError) as error:
        print(f"bringup: {error}", file=sys.stderr)
        sys.exit(1)
