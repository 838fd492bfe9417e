# ----------------------------------------------------------------------
# detector.py   Detector bench: preset band error and REFLOST
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, search, sim  # noqa: E402

SWEEP_HZ = (50e6, 62e6, 64e6, 81e6, 84e6, 100e6)
DUTIES = (0.4, 0.5, 0.6)
STOPS = ((50e6, "high"), (50e6, "low"), (100e6, "high"), (100e6, "low"))
EDGE_S = 200e-12
BIAS_S = 30e-9
SETTLE_CYCLES = 16
STOP_CYCLES = 10
MARGIN_S = 10e-9
VMID_SHARE = 0.47
RECEIVER = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_1"]


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def code(t, bits, at, vdd):
    """VC as an integer, read from the waveforms of vc0..vc3 at time at."""
    if len(bits) != 4:
        raise measure.MeasureError(f"{len(bits)} VC bits")
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"VC read at {at} s, outside the run")
    value = 0
    for index, bit in enumerate(bits):
        level = np.interp(at, t, bit)
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise measure.MeasureError(f"vc{index} at {level:.2f} V is not a logic level")
        value |= int(level > vdd / 2) << index
    return value


def band_error(codes, ring_hz):
    """Largest |preset - locked| over (reference Hz, VC) pairs, ring_hz the ring per band at vmid."""
    if not codes:
        raise measure.MeasureError("no detector codes")
    if len(ring_hz) != search.BANDS:
        raise measure.MeasureError(f"{len(ring_hz)} ring bands")
    worst = 0
    for reference_hz, value in codes:
        start = search.preset(value)
        counts = {band: search.count(hz, reference_hz) for band, hz in enumerate(ring_hz)}
        worst = max(worst, abs(start - search.search(start, counts)))
    return worst


def lost_periods(t, reference, reflost, vdd, period):
    """Reference periods from the last REFCLK edge to REFLOST rising."""
    edges = measure.crossings(t, reference, vdd / 2, "both")
    if len(edges) < 2:
        raise measure.MeasureError("REFCLK has no edges")
    rises = measure.crossings(t, reflost, vdd / 2, "rise")
    rises = rises[rises > edges[-1]]
    if len(rises) == 0:
        raise measure.MeasureError("REFLOST never rises after REFCLK stops")
    return (rises[0] - edges[-1]) / period


def lost_events(t, reflost, vdd, after):
    """REFLOST rising edges after time after."""
    rises = measure.crossings(t, reflost, vdd / 2, "rise")
    return int(np.count_nonzero(rises > after))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def clock(name, node, vdd, hz, duty, stop=None):
    """REFCLK source from BIAS_S on, optionally stopped high or low after STOP_CYCLES."""
    period = 1 / hz
    high = duty * period - EDGE_S
    if stop is None:
        return f"V{name} {node} 0 PULSE(0 {vdd} {BIAS_S} {EDGE_S} {EDGE_S} {high} {period})\n"
    points = [(0, 0)]
    for cycle in range(STOP_CYCLES):
        start = BIAS_S + cycle * period
        points += [(start, 0), (start + EDGE_S, vdd), (start + EDGE_S + high, vdd), (start + 2 * EDGE_S + high, 0)]
    if stop == "high":
        start = BIAS_S + STOP_CYCLES * period
        points += [(start, 0), (start + EDGE_S, vdd)]
    return f"V{name} {node} 0 PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")\n"


def instance(name, vdd, hz, duty, stop=None):
    """REFCLK through 50 ohm and the receiver into pb_pwfd, with its own bias and loads."""
    text = clock(name, f"pad_{name}", vdd, hz, duty, stop)
    text += f"RS{name} pad_{name} pin_{name} 50\n"
    text += f"XRA{name} pin_{name} vss vss vdd vdd mid_{name} sky130_fd_sc_hd__clkbuf_4\n"
    text += f"XRB{name} mid_{name} vss vss vdd vdd ref_{name} sky130_fd_sc_hd__clkbuf_4\n"
    text += (f"XBIAS{name} en vmid_{name} icp_{name} ipwfd_{name} vbn_{name} vdd vss pb_bias\n"
             f"XMCP{name} icp_{name} icp_{name} vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 "
             f"pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1\n"
             f"CVBN{name} vbn_{name} vss 20f\nCVMID{name} vmid_{name} vss 11f\n")
    text += (f"XDUT{name} ref_{name} det_en rst_n ipwfd_{name} vc0_{name} vc1_{name} vc2_{name} vc3_{name} "
             f"lost_{name} vdd vss pb_pwfd\n")
    for bit in range(4):
        text += f"XLV{bit}{name} vc{bit}_{name} vss vss vdd vdd nvc{bit}_{name} sky130_fd_sc_hd__inv_1\n"
    for load in range(3):
        text += f"XLL{load}{name} lost_{name} vss vss vdd vdd nlost{load}_{name} sky130_fd_sc_hd__inv_1\n"
    return text


def deck(where, sweep, stops):
    vdd = where.vdd
    text = sim.preamble(where) + sim.kit_cells(where, RECEIVER)
    text += f"VDD vdd 0 {vdd}\nVSS vss 0 0\n"
    text += f"VEN en 0 PWL(0 0 1n 0 1.2n {vdd})\n"
    text += f"VDEN det_en 0 PWL(0 0 {BIAS_S - 5e-9:.4e} 0 {BIAS_S - 4.8e-9:.4e} {vdd})\n"
    text += f"VRST rst_n 0 PWL(0 0 2n 0 2.2n {vdd})\n"
    for name, (hz, duty) in sweep.items():
        text += instance(name, vdd, hz, duty)
    for name, (hz, level) in stops.items():
        text += instance(name, vdd, hz, 0.5, level)
    return text


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    from pentaband import ring

    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd

    sweep = {f"s{index}": (hz, duty) for index, (hz, duty) in
             enumerate((hz, duty) for hz in SWEEP_HZ for duty in DUTIES)}
    stops = {f"t{index}": stop for index, stop in enumerate(STOPS)}

    # one instance a run, because unrelated clocks in one deck multiply the time steps
    runs = [({name: point}, {}, BIAS_S + SETTLE_CYCLES / point[0] + MARGIN_S) for name, point in sweep.items()]
    runs += [({}, {name: stop}, BIAS_S + (STOP_CYCLES + 6) / stop[0]) for name, stop in stops.items()]
    tmax = 1 / max(SWEEP_HZ) / 50
    data = {}
    for part, stopped, length in runs:
        names = list(part) + list(stopped)
        vectors = [f"v(pin_{name})" for name in names] + [f"v(lost_{name})" for name in names]
        vectors += [f"v(vc{bit}_{name})" for name in part for bit in range(4)]
        result = sim.run(deck(where, part, stopped), folder, f"detector_{names[0]}", vectors,
                         f".tran {tmax:.4e} {length:.4e} 0 {tmax:.4e}")
        data.update({(name, vector): result[vector] for name in names for vector in vectors if f"_{name})" in vector})
        data.update({(name, "time"): result["time"] for name in names})

    # detector codes
    det_en = BIAS_S - 5e-9
    codes = []
    for name, (hz, duty) in sweep.items():
        t = data[(name, "time")]
        bits = [data[(name, f"v(vc{bit}_{name})")] for bit in range(4)]
        settled = code(t, bits, det_en + SETTLE_CYCLES / hz, vdd)
        if settled != code(t, bits, t[-1], vdd):
            raise measure.MeasureError(f"VC still moving after {SETTLE_CYCLES} cycles at {hz / 1e6:g} MHz")
        codes.append((hz, settled))
        if (hz, duty) == (max(SWEEP_HZ), 0.5):
            at_top = settled
        print(f"# {hz / 1e6:6.1f} MHz {duty * 100:3.0f}%  VC {settled:04b}  preset band {search.preset(settled)}")

    # locked band from the ring at vmid
    ring_hz = ring.frequencies(where, folder, [(band, VMID_SHARE * vdd) for band in range(search.BANDS)])
    print("# ring at vmid, MHz: " + " ".join(f"{hz / 1e6:.0f}" for hz in ring_hz))

    # REFLOST
    periods = max(lost_periods(data[(name, "time")], data[(name, f"v(pin_{name})")],
                               data[(name, f"v(lost_{name})")], vdd, 1 / hz)
                  for name, (hz, level) in stops.items())
    false = sum(lost_events(data[(name, "time")], data[(name, f"v(lost_{name})")], vdd, det_en)
                for name, (hz, duty) in sweep.items() if hz == min(SWEEP_HZ))

    sim.figure("band_error_max", band_error(codes, ring_hz))
    sim.figure("reflost_periods", periods, 3)
    sim.figure("false_reflost", false)
    sim.figure("vc_100mhz", at_top)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
