#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loopgain.py   Linear loop over every band at one corner
# ----------------------------------------------------------------------

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import blocks, measure, search, sim  # noqa: E402
from pentaband import model as linear  # noqa: E402

MARGIN_FLOOR_DEG = 53
RUNS             = 2


# ----------------------------------------------------------------------
# Linear loop over every band
# ----------------------------------------------------------------------

def band_loops(curves, spans, levels, pumps, network, divider, pfd, codes):
    """Linear loop at both ends of every band's lock span and at its middle, with its pump code."""
    loops = []
    for band, (bottom, top) in sorted(spans.items()):
        for target in (bottom, math.sqrt(bottom * top), top):
            voltage = curves[band].voltage(target)
            current = blocks.pump_current(levels, pumps, codes[band], voltage)
            delay = 0.5 * search.DIVIDE / target + divider + pfd
            loops.append({"band": band, "lock_mhz": target / 1e6, "vctrl": voltage,
                          "kv": curves[band].gain(voltage), "current": current, "delay": delay,
                          "loop": linear.Loop(current, curves[band].gain(voltage), network, delay)})
    for case in loops:
        loop = case["loop"]
        case |= {"crossover_mhz": loop.crossover_hz() / 1e6, "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
                 "margin_deg": loop.phase_margin_deg()}
    return loops


def print_loops(loops, codes):
    print(f"# {'band':>4} {'code':>4} {'lock MHz':>9} {'vctrl V':>8} {'Kv MHz/V':>9} {'Icp uA':>7} "
          f"{'fc MHz':>7} {'BW MHz':>7} {'PM deg':>7}")
    for case in loops:
        print(f"# {case['band']:>4} {codes[case['band']]:>4} {case['lock_mhz']:>9.1f} {case['vctrl']:>8.3f} "
              f"{case['kv'] / 1e6:>9.1f} {case['current'] * 1e6:>7.2f} {case['crossover_mhz']:>7.3f} "
              f"{case['bandwidth_mhz']:>7.3f} {case['margin_deg']:>7.1f}")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    where = sim.corner()
    folder = sim.workdir()
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        try:
            bench(where, folder, pool)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    sim.figure("cpu_s", sim.cpu_seconds())


def bench(where, folder, pool):
    vdd = where.vdd
    vmid = blocks.VMID_SHARE * vdd

    # blocks
    tunings, pumped, fitted = blocks.submit(pool, where, folder)
    delayed = pool.submit(blocks.delays, where, folder)
    curves = blocks.curves_of(tunings)
    levels, pumps = pumped.result()
    network = fitted.result()
    divider, pfd, overlap = delayed.result()
    spent = blocks.block_cpu()

    # linear loop
    spans = blocks.lock_spans([curves[band].frequency(vmid) for band in range(search.BANDS)])
    loops = band_loops(curves, spans, levels, pumps, network, divider, pfd, search.PUMP_CODE)
    sim.figure("bandwidth_min_mhz", min(case["bandwidth_mhz"] for case in loops))
    sim.figure("bandwidth_max_mhz", max(case["bandwidth_mhz"] for case in loops))
    sim.figure("phase_margin_min_deg", min(case["margin_deg"] for case in loops))
    sim.figure("crossover_min_mhz", min(case["crossover_mhz"] for case in loops))
    sim.figure("crossover_max_mhz", max(case["crossover_mhz"] for case in loops))
    sim.figure("filter_r_kohm", network.r / 1e3)
    sim.figure("filter_c1_pf", network.c1 * 1e12)
    sim.figure("filter_c2_pf", network.c2 * 1e12)
    sim.figure("divider_delay_ps", divider * 1e12)
    sim.figure("pfd_delay_ps", pfd * 1e12)
    sim.figure("pfd_overlap_ps", overlap * 1e12)
    sim.figure("blocks_cpu_s", spent)
    print_loops(loops, search.PUMP_CODE)

    record = {
        "corner": where.name, "vdd": vdd, "vmid": vmid,
        "tuning": blocks.tuning_record(curves),
        "spans": spans,
        "pump": blocks.pump_record(levels, pumps),
        "filter": {"r": network.r, "c1": network.c1, "c2": network.c2},
        "divider_delay": divider, "pfd_delay": pfd, "pfd_overlap": overlap,
        "loops": [{key: value for key, value in case.items() if key != "loop"} for case in loops],
    }
    (folder / "loopgain.json").write_text(json.dumps(record, indent=1))


# ----------------------------------------------------------------------
# Pump codes from the three corners
# ----------------------------------------------------------------------

def code_cases(records, band):
    """One case a corner and lock point of the band: a function of the code that gives its Loop."""
    cases = []
    for record in records:
        network = linear.Filter(**record["filter"])
        pump = record["pump"]
        for case in record["loops"]:
            if case["band"] != band:
                continue

            def make(code, case=case, pump=pump, network=network):
                mean = 0.5 * (np.array(pump["up"][str(code)]) + np.array(pump["dn"][str(code)]))
                current = float(np.interp(case["vctrl"], pump["levels"], mean))
                return linear.Loop(current, case["kv"], network, case["delay"])
            cases.append(make)
    return cases


def best_code(cases):
    """The code whose crossovers lie furthest inside the budget's range, in log terms, among the codes
    that keep the phase margin MARGIN_FLOOR_DEG or more in every case where any code does."""
    scored = []
    for code in blocks.CODES:
        loops = [case(code) for case in cases]
        crossovers = [loop.crossover_hz() for loop in loops]
        room = min(math.log(min(crossovers) / linear.CROSSOVER_LOW_HZ),
                   math.log(linear.CROSSOVER_HIGH_HZ / max(crossovers)))
        margin = min(loop.phase_margin_deg() for loop in loops)
        scored.append((margin >= MARGIN_FLOOR_DEG, room, code, crossovers))
    safe = [entry for entry in scored if entry[0]] or scored
    _, _, code, crossovers = max(safe, key=lambda entry: entry[1])
    return code, crossovers


def choose_codes(paths):
    """Print the pump code of every band, chosen over the loopgain records of the given runs."""
    records = [json.loads(Path(path).read_text()) for path in paths]
    table = {}
    for band in range(search.BANDS):
        cases = code_cases(records, band)
        if not cases:
            raise linear.ModelError(f"band {band} locks at no corner of {[record['corner'] for record in records]}")
        code, crossovers = best_code(cases)
        loops = [case(code) for case in cases]
        table[band] = code
        print(f"band {band}: code {code}, {2 * (code + 1)} uA nominal, crossover {min(crossovers) / 1e6:.3f} to "
              f"{max(crossovers) / 1e6:.3f} MHz, bandwidth {min(loop.bandwidth_hz() for loop in loops) / 1e6:.3f} to "
              f"{max(loop.bandwidth_hz() for loop in loops) / 1e6:.3f} MHz, margin from "
              f"{min(loop.phase_margin_deg() for loop in loops):.1f} deg, {len(cases)} cases")
    print(f"PUMP_CODE = {table}")
    return table


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "codes":
        try:
            choose_codes(sys.argv[2:])
        except (OSError, KeyError, ValueError) as error:
            print(f"loopgain codes: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (sim.SimError, measure.MeasureError, linear.ModelError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
