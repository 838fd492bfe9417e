#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py   Closed loop at one corner, settling and transistor runs
# ----------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
from pentaband import measure, ring, search, sim  # noqa: E402

REFERENCE_HZ = 100e6
TARGET_HZ    = 8 * REFERENCE_HZ
SETTLE_MAX_CYCLES = 600
SETTLE_DRIFT_S    = 5e-12
OFFSET_V     = 0.050
PHASE_S      = 1e-9
CHECK_PHASE  = 0.3e-9
CHECK_CYCLES = 10
RING_ON_S    = 1e-9
DETECTOR_S   = 1.5e-9
RELEASE_S    = 30e-9
LAST_CYCLES  = 20
TUNING_POINTS = 5
PUMP_CODE    = search.PUMP_CODE
KIT_CELLS    = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1",
                "sky130_fd_sc_hd__dfrbp_1"]
SPINE_LOAD   = "250f"
OSDI         = sim.ROOT / "build" / "model" / "pb_vco.osdi"
C1_OVER_C2   = 24.2 / 1.6


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def thermometer(band):
    return [int(bit < band) for bit in range(4)]


def side_by_side(*calls):
    """Run two independent simulations at once, one ngspice thread each."""
    if len(calls) > 2:
        raise ValueError("at most two simulations at once")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def core_deck(where, band, vctrl, delay, pfd_on, fit=None, folder=None):
    """pb_core with the logic's outputs held as the sequencer holds them in step 6.

    With fit, the ring and divider are the behavioural ones of the settling run, set from fit,
    and the detector and output buffer, which the settling run leaves out, are replaced by their
    quiet states (REFLOST low). In the settling run the ring model also makes the divider's 200 MHz
    clock in place of pb_div8's TSPC stage and first flop, and that clock drives pb_div8's own last
    flop (kit dfrbp_1 with pb_div8's reset inverter and wire loads), so FB reaches the PFD through
    pb_div8's own output edge.
    """
    vdd = where.vdd
    levels = {f"band{bit}": value for bit, value in enumerate(thermometer(band))}
    levels |= {f"icp{bit}": value for bit, value in enumerate(bits(PUMP_CODE[band], 3))}
    levels |= {"en": 1, "pwfd_rst_n": 1, "pwfd_measure": 0, "preset": 0, "clk_en": 0 if fit else 1}
    sources = [f"V{name} {name} 0 {value * vdd}" for name, value in levels.items()]
    half = 0.5 / REFERENCE_HZ
    pfd = f"PWL(0 0 {pfd_on:.6g} 0 {pfd_on + 100e-12:.6g} {vdd})" if pfd_on is not None else "0"
    core = sim.ROOT / "spice" / "pb_core.spice"
    if fit:
        text = core.read_text()
        swaps = {" pb_ring\n": f" div4 bhv_ring f0={fit['f0']:.6g} v0={fit['v0']:.6g} kv={fit['kv']:.6g} "
                                f"tdiv={fit['tdiv']:.4g} land=0\n",
                 " ph0 div_rst fb vdd vss pb_div8\n": " div4 div_rst fb vdd vss bhv_div8_last\n",
                 " pb_pwfd\n": " pb_pwfd_quiet\n", " pb_clkout\n": " pb_clkout_quiet\n"}
        for old, new in swaps.items():
            if text.count(old) != 1:
                raise sim.SimError(f"pb_core holds {text.count(old)} instances of{old.rstrip()}, not one")
            text = text.replace(old, new)

        # The behavioural ring drives its phases as ideal sources, so the spare phase loads
        # change nothing there and only cost steps at 800 MHz.
        text, spares = re.subn(r"(?m)^XPH\d .*\n", "", text)
        if spares != 6:
            raise sim.SimError(f"pb_core holds {spares} spare phase loads, not six")
        quiet = (".subckt pb_pwfd_quiet ref en measure rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss\n"
                 "XTIE ibias_pwfd ibias_pwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2\n"
                 "RLOST reflost vss 1k\n.ends\n"
                 ".subckt pb_clkout_quiet clkp clkn en reflost clk vdd vss\nRCLK clk vss 1k\n.ends\n")
        Path(folder).mkdir(parents=True, exist_ok=True)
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
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pwfd_measure slip pb_core
CSPINE clk 0 {SPINE_LOAD}
.ic v(vctrl)={vctrl:.6g} v(xcore.xlpf.nz)={vctrl:.6g}
"""


def run_core(where, folder, name, band, vctrl, delay, pfd_on, stop, vectors, fit=None):
    deck = core_deck(where, band, vctrl, delay, pfd_on, fit, folder)
    start = sim.cpu_seconds()
    data = sim.run(deck, folder, name, vectors, transient(stop), save=vectors, osdi=[OSDI] if fit else ())
    return data, sim.cpu_seconds() - start


def transient(stop):
    """Step limit of one fiftieth of the 800 MHz period, in the settling run too. There the fastest
    transistor clock is the divider's 200 MHz, but with the limit at a fiftieth of that the settled
    error at tt came out at 36 ps against 72 ps, because the pump's charge over the short UP and DN
    overlap is not resolved."""
    step = 1 / TARGET_HZ / 50
    return f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"


def first_feedback(where, folder, name, band, vctrl, fit=None, extra=()):
    """First rising FB edge after the divider's release, with the pump off, the delay of the REFCLK
    receiver and the run's vectors. The run matches the later one up to that edge, because REFCLK
    reaches only the detector and the held PFD before it."""
    vectors = ["v(fb)", "v(ref)", *extra]
    data, _ = run_core(where, folder, name, band, vctrl, 0.0, None, RELEASE_S + 40e-9, vectors, fit)
    edges = measure.crossings(data["time"], data["v(fb)"], where.vdd / 2, "rise")
    edges = edges[edges > RELEASE_S]
    if not len(edges):
        raise sim.SimError(f"{name}: no divider edge within 40 ns of its release")
    references = measure.crossings(data["time"], data["v(ref)"], where.vdd / 2, "rise")
    if not len(references):
        raise sim.SimError(f"{name}: no REFCLK edge at the PFD")
    return float(edges[0]), float(references[0] % (1 / REFERENCE_HZ)), data


def divider_delay(time, ring, clock, vdd, after):
    """Delay from a ring rising edge to the rising edge of pb_div8's 200 MHz clock that it makes
    (TSPC stage and first flop), the median over the clock edges after `after`."""
    rings = measure.crossings(time, ring, vdd / 2, "rise")
    clocks = measure.crossings(time, clock, vdd / 2, "rise")
    delays = [edge - rings[rings < edge][-1] for edge in clocks[clocks > after] if np.count_nonzero(rings < edge)]
    if not delays:
        raise measure.MeasureError("no ring edge ahead of a divider clock edge")
    return float(np.median(delays))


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


def band_counts(where, folder):
    """Divider counts of every band at vmid, as the band search takes them."""
    vmid = detector.VMID_SHARE * where.vdd
    frequencies = ring.frequencies(where, folder, [(band, vmid) for band in range(search.BANDS)])
    return {band: search.count(hz, REFERENCE_HZ) for band, hz in enumerate(frequencies)}


def tuning(where, folder, band):
    """Control voltage for 800 MHz in the band and the ring's gain there, from its tuning curve, run
    as two decks side by side."""
    window = np.linspace(0.40, where.vdd - 0.45, TUNING_POINTS)
    split = (TUNING_POINTS + 1) // 2
    parts = side_by_side(
        lambda: ring.frequencies(where, Path(folder) / "tuning_low", [(band, float(level)) for level in window[:split]]),
        lambda: ring.frequencies(where, Path(folder) / "tuning_high", [(band, float(level)) for level in window[split:]]))
    return lock_point(window, np.array(parts[0] + parts[1]))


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


def cycle_track(time, reference, feedback, vdd, after):
    """REFCLK edges at the PFD after `after`, the FB edge nearest each (NaN where none lies within
    half a reference period) and every FB edge."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    references = references[references > after]
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 1 or len(feedbacks) < 1:
        raise measure.MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges")
    nearest = feedbacks[np.argmin(np.abs(feedbacks[None, :] - references[:, None]), axis=1)]
    matched = np.where(np.abs(nearest - references) < 0.5 / REFERENCE_HZ, nearest, np.nan)
    return references, matched, feedbacks


def settle_means(references, matched, window=LAST_CYCLES):
    """Mean FB-minus-REFCLK error of the last `window` cycles and of the `window` before, or None
    while fewer cycles have passed or one of them has no FB edge."""
    errors = np.asarray(matched) - np.asarray(references)
    if len(errors) < 2 * window:
        return None
    tail = errors[-2 * window:]
    if np.any(np.isnan(tail)):
        return None
    return float(np.mean(tail[window:])), float(np.mean(tail[:window]))


def is_settled(means, drift=SETTLE_DRIFT_S):
    return means is not None and abs(means[0] - means[1]) < drift


def holding_cycles(references, matched, window=LAST_CYCLES, most=LAST_CYCLES):
    """Count of the last cycles, up to `most`, at each of which the mean of the last `window` cycles
    was within the drift limit of the `window` before."""
    count = 0
    while count < most and is_settled(settle_means(references[:len(references) - count],
                                                   matched[:len(matched) - count], window)):
        count += 1
    return count


def window_figures(references, matched, feedbacks, window=LAST_CYCLES):
    """Largest phase error and FB period error over the last `window` reference cycles. A cycle with
    no FB edge counts as half a period of error, and every FB edge in the window counts for the
    periods, so a missing or extra edge shows as a period error."""
    references = np.asarray(references)
    if len(references) < window + 1:
        raise measure.MeasureError(f"{len(references)} reference edges, fewer than {window + 1}")
    period = 1 / REFERENCE_HZ
    errors = np.abs(np.asarray(matched)[-window:] - references[-window:])
    errors = np.where(np.isnan(errors), period / 2, errors)
    inside = feedbacks[(feedbacks > references[-(window + 1)] - period / 2) & (feedbacks < references[-1] + period / 2)]
    if len(inside) < 2:
        raise measure.MeasureError(f"{len(inside)} FB edges in the last {window} cycles")
    return float(np.max(errors)), float(np.max(np.abs(np.diff(inside) / period - 1)))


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

def settle_run(where, folder, band, vctrl, delay, receiver, pfd_on, fit):
    """The settling run, stepped one reference cycle at a time once 2 * LAST_CYCLES cycles have passed
    since the PFD was enabled, until it has settled or SETTLE_MAX_CYCLES cycles have passed from the
    start. Returns its waveforms, whether it settled and its CPU seconds."""
    period = 1 / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)"]
    deck = core_deck(where, band, vctrl, delay, pfd_on, fit, folder)

    # The transient's own end lies a cycle past the last step, so only the steps end the run.
    run = sim.Stepped(deck, folder, "settle", vectors, transient((SETTLE_MAX_CYCLES + 1) * period),
                      save=vectors, osdi=[OSDI])
    parts, settled = [], False
    cycle = int(np.ceil((pfd_on - delay - receiver) / period)) + 2 * LAST_CYCLES - 1
    try:
        while delay + receiver + (cycle + 0.5) * period <= SETTLE_MAX_CYCLES * period:
            parts.append(run.advance(delay + receiver + (cycle + 0.5) * period))
            data = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
            references, matched, _ = cycle_track(data["time"], data["v(ref)"], data["v(fb)"], where.vdd, pfd_on)
            # The two means also agree at the top of the first swing, where the windows straddle the
            # peak, so the agreement must have held at each of the last LAST_CYCLES cycles.
            if holding_cycles(references, matched) >= LAST_CYCLES:
                settled = True
                break
            cycle += 1
        cpu = run.close()
    except BaseException:
        run.kill()
        raise
    if not parts:
        raise sim.SimError("settling run made no step")
    return data, settled, cpu


def block_means(references, matched, window=LAST_CYCLES):
    """Mean error of each whole block of `window` cycles, counted back from the last cycle."""
    errors = np.asarray(matched) - np.asarray(references)
    blocks = len(errors) // window
    tail = errors[len(errors) - blocks * window:]
    return np.nanmean(tail.reshape(blocks, window), axis=1) if blocks else np.array([])


def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd

    # band and tuning
    code, counts = side_by_side(lambda: detector_code(where, folder), lambda: band_counts(where, folder / "bands"))
    preset = search.preset(code)
    band = search.search(preset, counts)
    vlock, gain = tuning(where, folder, band)

    # start of the ten-cycle run, and the divider clock delay for the settling run
    extra = ["v(xcore.ph0)", "v(xcore.xdiv.q2)"]
    feedback, receiver, start = first_feedback(where, folder, "check_start", band, vlock, extra=extra)
    tdiv = divider_delay(start["time"], start["v(xcore.ph0)"], start["v(xcore.xdiv.q2)"], vdd, RELEASE_S)
    fit = {"f0": TARGET_HZ, "v0": vlock, "kv": gain, "tdiv": tdiv}

    # ten reference cycles on transistors, started in lock with FB late, beside the settling run
    delay, check_on = aligned(feedback, receiver, CHECK_PHASE)
    check_stop = feedback + (CHECK_CYCLES + 0.5) / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(xcore.ph0)", "v(reflost)", "v(clk)", "i(vdd)"]
    job = sim.start(core_deck(where, band, vlock, delay, check_on), folder, "check", vectors,
                    transient(check_stop), save=vectors)
    try:
        # settling run, behavioural ring and divider fitted at this corner
        settle_feedback, settle_receiver, _ = first_feedback(where, folder, "settle_start", band, vlock + OFFSET_V, fit)
        settle_delay, settle_on = aligned(settle_feedback, settle_receiver, PHASE_S)
        settle, settled, settle_cpu = settle_run(where, folder, band, vlock + OFFSET_V, settle_delay, settle_receiver,
                                                 settle_on, fit)
    except BaseException:
        if job["process"].poll() is None:
            job["process"].kill()
        raise
    check, check_cpu = sim.finish(job)

    # ten-cycle run
    time = check["time"]
    counted = measure.crossings(time, check["v(fb)"], vdd / 2, "rise")
    counted = counted[counted > feedback - 0.1e-9]
    ring_edges = measure.crossings(time, check["v(xcore.ph0)"], vdd / 2, "rise")
    per_cycle = [np.count_nonzero((ring_edges > a) & (ring_edges <= b)) for a, b in zip(counted[:-1], counted[1:])]
    lift = correction(time, check["v(vctrl)"], check["v(xcore.xlpf.nz)"], check_on, counted[-1] + 2e-9)
    edges, errors, _ = phase_track(time, check["v(ref)"], check["v(fb)"], vdd)
    late = start_error(edges, errors, check_on)
    mean = float(np.mean(errors[edges > check_on]))
    lost = np.max(check["v(reflost)"][time > check_on]) > vdd / 2
    last = time >= time[-1] - 5 / REFERENCE_HZ
    power = -np.trapezoid(check["i(vdd)"][last], time[last]) / (time[last][-1] - time[last][0]) * vdd
    # The ring in pb_core runs up to 1% off the ring bench's curve, so over ten cycles the error can
    # change sign; the pump's net charge must follow the mean error, not the first one.
    check_ok = (len(counted) >= CHECK_CYCLES and all(count == 8 for count in per_cycle)
                and mean * lift > 0 and not lost)

    # settling run, judged on its last cycles
    references, matched, feedbacks = cycle_track(settle["time"], settle["v(ref)"], settle["v(fb)"], vdd, settle_on)
    means = settle_means(references, matched)
    if means is None:
        raise measure.MeasureError(f"settling run ended after {len(references)} cycles with no two whole windows")
    phase_max, period_max = window_figures(references, matched, feedbacks)
    paired = ~np.isnan(matched)
    peak, peak_at, settled_at = settling_figures(references[paired], (matched - references)[paired])
    settle_ok = settled and phase_max <= 100e-12 and period_max <= 1e-3

    sim.figure("locked", int(check_ok and settle_ok))
    sim.figure("power_mw", power * 1e3)
    sim.figure("vc_code", code)
    sim.figure("preset_band", preset)
    sim.figure("band_used", band)
    sim.figure("vlock_v", vlock)
    sim.figure("kv_mhz_per_v", gain / 1e6)
    sim.figure("divider_delay_ps", tdiv * 1e12)
    sim.figure("settle_settled", int(settled))
    sim.figure("settle_time_us", references[-1] * 1e6)
    sim.figure("settle_cycles", len(references))
    sim.figure("settle_mean_last_ps", means[0] * 1e12)
    sim.figure("settle_mean_before_ps", means[1] * 1e12)
    sim.figure("settle_phase_error_max_ps", phase_max * 1e12)
    sim.figure("settle_period_error_ppm", period_max * 1e6)
    sim.figure("settle_peak_ps", peak * 1e12)
    sim.figure("settle_peak_us", peak_at * 1e6)
    if settled_at is not None:
        sim.figure("settle_2pct_us", settled_at * 1e6)
    sim.figure("settle_start_error_ps", (matched - references)[paired][0] * 1e12)
    sim.figure("check_fb_edges", len(counted))
    sim.figure("check_ring_edges_min", min(per_cycle))
    sim.figure("check_ring_edges_max", max(per_cycle))
    sim.figure("check_start_error_ps", late * 1e12)
    sim.figure("check_mean_error_ps", mean * 1e12)
    sim.figure("check_vctrl_lift_mv", lift * 1e3)
    sim.figure("check_cpu_s", check_cpu)
    sim.figure("settle_cpu_s", settle_cpu)
    sim.figure("cpu_s", sim.cpu_seconds())
    print("# counts at vmid: " + ", ".join(f"band {b} {c}" for b, c in sorted(counts.items())))
    print(f"# settling run, mean error of each {LAST_CYCLES} cycles up to the last, ps: "
          + ", ".join(f"{value * 1e12:.1f}" for value in block_means(references, matched)))
    print(f"# runs: check = {CHECK_CYCLES} reference cycles on transistors from lock with FB "
          f"{CHECK_PHASE * 1e12:.0f} ps late; settle = fitted behavioural ring making the divider's clock "
          f"into pb_div8's last flop, until the mean error of {LAST_CYCLES} cycles has moved by under "
          f"{SETTLE_DRIFT_S * 1e12:g} ps at each of the last {LAST_CYCLES} cycles, at most {SETTLE_MAX_CYCLES} cycles")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
