#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py   Closed loop at one corner, settling and transistor runs
# ----------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
from pentaband import measure, ring, search, sim  # noqa: E402

REFERENCE_HZ = 100e6
TARGET_HZ    = 8 * REFERENCE_HZ
SETTLE_S     = 4e-6
OFFSET_V     = 0.050
PHASE_S      = 1e-9
CHECK_PHASE  = 0.3e-9
CHECK_CYCLES = 10
RING_ON_S    = 1e-9
DETECTOR_S   = 1.5e-9
RELEASE_S    = 30e-9
LAST_CYCLES  = 20
TUNING_POINTS = 5
PUMP_CODE    = {0: 6, 1: 4, 2: 3, 3: 2, 4: 1}
KIT_CELLS    = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2"]
SPINE_LOAD   = "250f"
OSDI         = sim.ROOT / "build" / "model" / "pb_vco.osdi"
C1_OVER_C2   = 24.2 / 1.6


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def thermometer(band):
    return [int(bit < band) for bit in range(4)]


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def core_deck(where, band, vctrl, delay, pfd_on, fit=None, folder=None):
    """pb_core with the logic's outputs held as the sequencer holds them in step 6.

    With fit, the ring and divider are the behavioural ones of the settling run, set from fit,
    and the detector and output buffer, which the settling run leaves out, are replaced by their
    quiet states (REFLOST low).
    """
    vdd = where.vdd
    levels = {f"band{bit}": value for bit, value in enumerate(thermometer(band))}
    levels |= {f"icp{bit}": value for bit, value in enumerate(bits(PUMP_CODE[band], 3))}
    levels |= {"en": 1, "pwfd_rst_n": 1, "preset": 0, "clk_en": 0 if fit else 1}
    sources = [f"V{name} {name} 0 {value * vdd}" for name, value in levels.items()]
    half = 0.5 / REFERENCE_HZ
    pfd = f"PWL(0 0 {pfd_on:.6g} 0 {pfd_on + 100e-12:.6g} {vdd})" if pfd_on is not None else "0"
    core = sim.ROOT / "spice" / "pb_core.spice"
    if fit:
        text = core.read_text()
        text = text.replace(" pb_ring\n", f" bhv_ring f0={fit['f0']:.6g} v0={fit['v0']:.6g} kv={fit['kv']:.6g}\n")
        text = text.replace(" pb_div8\n", f" bhv_div8 tstage={fit['tstage']:.4g}\n")
        text = text.replace(" pb_pwfd\n", " pb_pwfd_quiet\n").replace(" pb_clkout\n", " pb_clkout_quiet\n")
        quiet = (".subckt pb_pwfd_quiet ref en rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss\n"
                 "XTIE ibias_pwfd ibias_pwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2\n"
                 "RLOST reflost vss 1k\n.ends\n"
                 ".subckt pb_clkout_quiet clkp clkn en reflost clk vdd vss\nRCLK clk vss 1k\n.ends\n")
        core = Path(folder) / "pb_core_settling.spice"
        core.write_text(f'.include "{sim.ROOT / "model" / "behavioural.spice"}"\n' + quiet + text)
    return sim.preamble(where) + sim.kit_cells(where, KIT_CELLS) + f"""
.include "{core}"
VDD vdd 0 {vdd}
VREF refsrc 0 PULSE(0 {vdd} {delay:.6g} 200p 200p {half - 200e-12:.6g} {1 / REFERENCE_HZ:.6g})
RREF refsrc refclk 50
{chr(10).join(sources)}
VDET  pwfd_en 0 PWL(0 0 {DETECTOR_S:.6g} 0 {DETECTOR_S + 100e-12:.6g} {vdd})
VRING ring_en 0 PWL(0 0 {RING_ON_S:.6g} 0 {RING_ON_S + 100e-12:.6g} {vdd})
VDIV  div_rst 0 PWL(0 {vdd} {RELEASE_S:.6g} {vdd} {RELEASE_S + 100e-12:.6g} 0)
VPFD  pfd_en 0 {pfd}
XCORE refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pb_core
CSPINE clk 0 {SPINE_LOAD}
.ic v(vctrl)={vctrl:.6g} v(xcore.xlpf.nz)={vctrl:.6g}
"""


def run_core(where, folder, name, band, vctrl, delay, pfd_on, stop, vectors, fit=None):
    step = 1 / TARGET_HZ / 50
    deck = core_deck(where, band, vctrl, delay, pfd_on, fit, folder)
    start = cpu_seconds()
    data = sim.run(deck, folder, name, vectors, f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}", save=vectors,
                   osdi=[OSDI] if fit else ())
    return data, cpu_seconds() - start


def first_feedback(where, folder, name, band, vctrl, fit=None):
    """First rising FB edge after the divider's release, with the pump off, and the delay of the
    REFCLK receiver. The run matches the later one up to that edge, because REFCLK reaches only the
    detector and the held PFD before it."""
    vectors = ["v(fb)", "v(ref)"]
    data, _ = run_core(where, folder, name, band, vctrl, 0.0, None, RELEASE_S + 40e-9, vectors, fit)
    edges = measure.crossings(data["time"], data["v(fb)"], where.vdd / 2, "rise")
    edges = edges[edges > RELEASE_S]
    if not len(edges):
        raise sim.SimError(f"{name}: no divider edge within 40 ns of its release")
    references = measure.crossings(data["time"], data["v(ref)"], where.vdd / 2, "rise")
    if not len(references):
        raise sim.SimError(f"{name}: no REFCLK edge at the PFD")
    return float(edges[0]), float(references[0] % (1 / REFERENCE_HZ))


def aligned(feedback_s, receiver_s, error_s):
    """REFCLK delay and PFD enable for a first REFCLK edge at the PFD error_s ahead of the first FB edge."""
    period = 1 / REFERENCE_HZ
    edge = feedback_s - error_s
    return (edge - receiver_s) % period, edge - 0.4 * period


def start_error(edges, errors, after):
    """FB minus REFCLK at the PFD inputs at the first reference edge after `after`, from phase_track."""
    later = np.asarray(errors)[np.asarray(edges) > after]
    if not len(later):
        raise measure.MeasureError("no edge pair after the PFD was enabled")
    return float(later[0])


# ----------------------------------------------------------------------
# Band and tuning
# ----------------------------------------------------------------------

def detector_code(where, folder):
    """VC at a 100 MHz reference of 50% duty, through the detector bench's own deck."""
    name = "lock"
    length = detector.BIAS_S + detector.SETTLE_CYCLES / REFERENCE_HZ + detector.MARGIN_S
    vectors = [f"v(vc{bit}_{name})" for bit in range(4)]
    step = 1 / REFERENCE_HZ / 50
    data = sim.run(detector.deck(where, {name: (REFERENCE_HZ, 0.5)}, {}), folder, "loop_detector", vectors,
                   f".tran {step:.4e} {length:.4e} 0 {step:.4e}")
    return detector.code(data["time"], [data[vector] for vector in vectors], data["time"][-1], where.vdd)


def pick_band(where, folder, preset):
    vmid = detector.VMID_SHARE * where.vdd
    frequencies = ring.frequencies(where, folder, [(band, vmid) for band in range(search.BANDS)])
    counts = {band: search.count(hz, REFERENCE_HZ) for band, hz in enumerate(frequencies)}
    return search.search(preset, counts), counts


def tuning(where, folder, band):
    """Control voltage for 800 MHz in the band and the ring's gain there, from its tuning curve."""
    window = np.linspace(0.40, where.vdd - 0.45, TUNING_POINTS)
    frequencies = np.array(ring.frequencies(where, folder, [(band, float(level)) for level in window]))
    return lock_point(window, frequencies)


def lock_point(window, frequencies, target=TARGET_HZ):
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"tuning curve does not rise: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError(f"band spans {frequencies[0] / 1e6:.0f} to {frequencies[-1] / 1e6:.0f} MHz, "
                                   f"not {target / 1e6:.0f} MHz")
    segment = int(np.searchsorted(frequencies, target)) - 1
    segment = min(max(segment, 0), len(window) - 2)
    gain = (frequencies[segment + 1] - frequencies[segment]) / (window[segment + 1] - window[segment])
    return float(np.interp(target, frequencies, window)), float(gain)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def phase_track(time, reference, feedback, vdd):
    """Reference edge times and FB-minus-reference errors at the PFD inputs."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 2 or len(feedbacks) < 2:
        raise measure.MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges")
    half = 0.5 / REFERENCE_HZ
    pairs = [(edge, feedbacks[np.argmin(np.abs(feedbacks - edge))] - edge) for edge in references]
    pairs = [(edge, error) for edge, error in pairs if abs(error) < half]
    return np.array([edge for edge, _ in pairs]), np.array([error for _, error in pairs]), feedbacks


def lock_figures(time, reference, feedback, vdd, last=LAST_CYCLES):
    """Largest phase error and FB period error over the last `last` reference cycles."""
    edges, errors, feedbacks = phase_track(time, reference, feedback, vdd)
    window = time[-1] - (last + 0.5) / REFERENCE_HZ
    recent = errors[edges > window]
    periods = np.diff(feedbacks[feedbacks > window - 0.5 / REFERENCE_HZ])
    if len(recent) < last - 1 or len(periods) < last - 1:
        raise measure.MeasureError(f"{len(recent)} phase errors and {len(periods)} FB periods in the last {last} cycles")
    return float(np.max(np.abs(recent))), float(np.max(np.abs(periods * REFERENCE_HZ - 1)))


def settling_figures(edges, errors):
    """Peak error, its time and the 2% settling time, as the model comparison takes them."""
    index = int(np.argmax(np.abs(errors)))
    peak = errors[index]
    outside = np.nonzero(np.abs(errors) > 0.02 * abs(peak))[0]
    if outside[-1] == len(errors) - 1:
        return peak, edges[index], None
    return peak, edges[index], edges[outside[-1] + 1]


def correction(time, vctrl, zero, start, stop, ratio=C1_OVER_C2):
    """Change of the filter's charge over the check cycles, as the voltage it would give on C1 and C2 shared.
    The proportional step across R drops out, so the sign follows the pump's net charge: FB late on
    average must raise it."""
    held = (ratio * np.asarray(zero) + np.asarray(vctrl)) / (ratio + 1)
    return float(np.interp(stop, time, held) - np.interp(start, time, held))


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd

    code = detector_code(where, folder)
    preset = search.preset(code)
    band, counts = pick_band(where, folder, preset)
    vlock, gain = tuning(where, folder, band)

    # ten reference cycles on transistors, started in lock with FB late
    feedback, receiver = first_feedback(where, folder, "check_start", band, vlock)
    delay, pfd_on = aligned(feedback, receiver, CHECK_PHASE)
    stop = feedback + (CHECK_CYCLES + 0.5) / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(xcore.ph0)", "v(reflost)", "v(clk)", "i(vdd)"]
    check, check_cpu = run_core(where, folder, "check", band, vlock, delay, pfd_on, stop, vectors)
    time = check["time"]
    counted = measure.crossings(time, check["v(fb)"], vdd / 2, "rise")
    counted = counted[counted > feedback - 0.1e-9]
    ring_edges = measure.crossings(time, check["v(xcore.ph0)"], vdd / 2, "rise")
    per_cycle = [np.count_nonzero((ring_edges > a) & (ring_edges <= b)) for a, b in zip(counted[:-1], counted[1:])]
    lift = correction(time, check["v(vctrl)"], check["v(xcore.xlpf.nz)"], pfd_on, counted[-1] + 2e-9)
    edges, errors, _ = phase_track(time, check["v(ref)"], check["v(fb)"], vdd)
    late = start_error(edges, errors, pfd_on)
    mean = float(np.mean(errors[edges > pfd_on]))
    lost = np.max(check["v(reflost)"][time > pfd_on]) > vdd / 2
    last = time >= time[-1] - 5 / REFERENCE_HZ
    power = -np.trapezoid(check["i(vdd)"][last], time[last]) / (time[last][-1] - time[last][0]) * vdd
    rises = measure.crossings(time, check["v(xcore.ph0)"], vdd / 2, "rise")
    delays = [edge - rises[rises < edge][-1] for edge in counted if np.count_nonzero(rises < edge)]
    if not delays:
        raise measure.MeasureError("no ring edge ahead of an FB edge")
    stage = float(np.median(delays)) / 3
    # The ring in pb_core runs up to 1% off the ring bench's curve, so over ten cycles the error can
    # change sign; the pump's net charge must follow the mean error, not the first one.
    check_ok = (len(counted) >= CHECK_CYCLES and all(count == 8 for count in per_cycle)
                and mean * lift > 0 and not lost)

    # settling run, behavioural ring and divider fitted to the ring bench at this corner
    fit = {"f0": TARGET_HZ, "v0": vlock, "kv": gain, "tstage": min(max(stage, 10e-12), 1e-9)}
    feedback, receiver = first_feedback(where, folder, "settle_start", band, vlock + OFFSET_V, fit)
    delay, pfd_on = aligned(feedback, receiver, PHASE_S)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)"]
    settle, settle_cpu = run_core(where, folder, "settle", band, vlock + OFFSET_V, delay, pfd_on, SETTLE_S, vectors, fit)
    phase_max, period_max = lock_figures(settle["time"], settle["v(ref)"], settle["v(fb)"], vdd)
    edges, errors, _ = phase_track(settle["time"], settle["v(ref)"], settle["v(fb)"], vdd)
    peak, peak_at, settled_at = settling_figures(edges[edges > pfd_on], errors[edges > pfd_on])
    settle_ok = phase_max <= 100e-12 and period_max <= 1e-3

    sim.figure("locked", int(check_ok and settle_ok))
    sim.figure("power_mw", power * 1e3)
    sim.figure("vc_code", code)
    sim.figure("preset_band", preset)
    sim.figure("band_used", band)
    sim.figure("vlock_v", vlock)
    sim.figure("kv_mhz_per_v", gain / 1e6)
    sim.figure("settle_phase_error_max_ps", phase_max * 1e12)
    sim.figure("settle_period_error_ppm", period_max * 1e6)
    sim.figure("settle_peak_ps", peak * 1e12)
    sim.figure("settle_peak_us", peak_at * 1e6)
    if settled_at is not None:
        sim.figure("settle_2pct_us", settled_at * 1e6)
    sim.figure("check_fb_edges", len(counted))
    sim.figure("check_ring_edges_min", min(per_cycle))
    sim.figure("check_ring_edges_max", max(per_cycle))
    sim.figure("check_start_error_ps", late * 1e12)
    sim.figure("check_mean_error_ps", mean * 1e12)
    sim.figure("check_vctrl_lift_mv", lift * 1e3)
    sim.figure("settle_start_error_ps", start_error(edges, errors, pfd_on) * 1e12)
    sim.figure("check_cpu_s", check_cpu)
    sim.figure("settle_cpu_s", settle_cpu)
    print("# counts at vmid: " + ", ".join(f"band {b} {c}" for b, c in sorted(counts.items())))
    print(f"# runs: check = {CHECK_CYCLES} reference cycles on transistors from lock with FB "
          f"{CHECK_PHASE * 1e12:.0f} ps late; settle = {SETTLE_S * 1e6:g} us with the fitted behavioural ring and divider")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
