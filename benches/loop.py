#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py   Closed loop at one corner, settling and transistor runs
# ----------------------------------------------------------------------

import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
from pentaband import measure, response, ring, search, sim  # noqa: E402

REFERENCE_HZ      = 100e6
TARGET_HZ         = 8 * REFERENCE_HZ
SETTLE_MAX_CYCLES = 600
SETTLE_DRIFT_S    = 5e-12
OFFSET_V          = 0.050
PHASE_S           = 1e-9
CHECK_PHASE       = 0.3e-9
CHECK_CYCLES      = 10
START_TOLERANCE_V = 5e-3
REF_EDGE_S        = 200e-12
RING_ON_S         = 1e-9
DETECTOR_S        = 1.5e-9
RELEASE_S         = 30e-9
CHECK_RELEASE_S   = 20e-9
PREDICT_S         = 3e-9
FIRST_EDGE_S      = 15e-9
LAST_CYCLES       = 20
TUNING_SPAN       = 0.06
KV_PER_HZ         = 0.39
PUMP_CODE         = search.PUMP_CODE
KIT_CELLS         = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1",
                     "sky130_fd_sc_hd__dfrbp_1"]
SPINE_LOAD        = "250f"
OSDI              = sim.ROOT / "build" / "model" / "pb_vco.osdi"
BEHAVIOURAL       = sim.ROOT / "model" / "behavioural.spice"
SETTLE_QUIET      = ("pb_pwfd", "pb_clkout", "pb_lockdet")
PWFD_LOAD         = "sky130_fd_pr__nfet_01v8 L=1 W=2"
C1_OVER_C2        = 24.2 / 1.6
COSIM             = sim.ROOT / "build" / "cosim" / "pentaband_cosim.so"
PCLK_HZ           = 25e6
LOGIC_RESET_S     = 20e-9
LOGIC_WRITE_S     = 120e-9
LOGIC_PROBE_S     = 2e-6
LOCK_WINDOW_S     = 1.0e-9
BAND_REGISTER     = 0x04
CTRL_REGISTER     = 0x00
CTRL_RUN          = 0x07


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
# Logic beside the core
# ----------------------------------------------------------------------

def lock_window(where):
    """Stand-in for pb_lockdet in the settling run: its kit flip-flops' pin loads, and a window of
    LOCK_WINDOW_S on the PFD's inputs. FB still low LOCK_WINDOW_S after REFCLK, or REFCLK still low
    that long after FB, raises slip for a cycle, as pb_lockdet's samplers do for an error beyond
    its window. Sampling UP and DN at a fixed delay instead would read UP's own pulse at ss (R11),
    which pb_lockdet's replicas take out. The pfdcp bench measures pb_lockdet's own window."""
    half = where.vdd / 2
    return f""".subckt pb_lockdet_quiet ref fb up dn en slip vdd vss
CREF ref vss 1.8f
CFB fb vss 1.8f
CUP up vss 1.7f
CDN dn vss 1.7f
AIN [ref fb en] [dref dfb den] sense
AREFW dref drefw window
AFBW dfb dfbw window
ANOREF dref drefn inverse
ANOFB dfb dfbn inverse
AOFF den doff inverse
ALATE dfbn drefw NULL doff dlate dlateb sampler
AEARLY drefn dfbw NULL doff dearly dearlyb sampler
AEITHER [dlate dearly] dslip either
AOUT [dslip] [slip] drive
.model sense adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=1p fall_delay=1p)
.model window d_buffer(rise_delay={LOCK_WINDOW_S:.4g} fall_delay={LOCK_WINDOW_S:.4g})
.model inverse d_inverter(rise_delay=1p fall_delay=1p)
.model sampler d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model either d_or(rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={where.vdd:.4g} out_undef={half:.4g} t_rise=50p t_fall=50p)
.ends
"""


def register_writes(band):
    """APB input bits of the logic, MSB first from psel to pwdata[0], each as (before, after)
    LOGIC_WRITE_S: BAND is written with its override until then, and CTRL = EN, CLK_EN, SEARCH_EN
    after it, one write on every PCLK edge."""
    def fields(address, data):
        return [1, 1, 1] + [(address >> bit) & 1 for bit in range(4, -1, -1)] + \
               [(data >> bit) & 1 for bit in range(7, -1, -1)]
    return list(zip(fields(BAND_REGISTER, 0x80 | band), fields(CTRL_REGISTER, CTRL_RUN)))


def logic_lines(where, band, code):
    """pentaband_logic through d_cosim beside pb_core: REFCLK from the pad, FB, slip and REFLOST
    from the core, VC held at the detector's code and the band set over the register port, so the
    sequence skips the search. Its LOCK, clk_en and pfd_en and its band and pump code are read as
    logic_* nets; the core's own inputs stay on the bench's sources."""
    vdd = where.vdd
    half = vdd / 2
    writes = register_writes(band)
    apb = [f"apb{index}" for index in range(len(writes))]
    lines = [f"VPRESETN presetn 0 PWL(0 0 {LOGIC_RESET_S:.4g} 0 {LOGIC_RESET_S + 1e-9:.4g} 1)"]
    for net, (before, after) in zip(apb, writes):
        lines.append(f"V{net.upper()} {net} 0 PWL(0 {before} {LOGIC_WRITE_S:.4g} {before} "
                     f"{LOGIC_WRITE_S + 1e-9:.4g} {after})")
    vc = [f"vcbit{bit}" for bit in (3, 2, 1, 0)]
    lines += [f"V{net.upper()} {net} 0 {(code >> bit) & 1}" for net, bit in zip(vc, (3, 2, 1, 0))]
    digital_apb = [f"d{net}" for net in apb]
    digital_vc = [f"d{net}" for net in vc]
    outputs = {"dlgen": None, "dlgring": None, "dlgb3": "logic_band3", "dlgb2": "logic_band2",
               "dlgb1": "logic_band1", "dlgb0": "logic_band0", "dlgi2": "logic_icp2", "dlgi1": "logic_icp1",
               "dlgi0": "logic_icp0", "dlgpreset": None, "dlgdivrst": None, "dlgpfden": "logic_pfd_en",
               "dlgclken": "logic_clk_en", "dlglock": "logic_lock"}
    read = {digital: net for digital, net in outputs.items() if net}
    lines += [
        f"ALGUNIT [presetn {' '.join(apb)} {' '.join(vc)}] [dpresetn {' '.join(digital_apb + digital_vc)}] unitsense",
        "ALGCORE [refclk reflost slip fb] [dlgref dlglost dlgslip dlgfb] coresense",
        "APCLK 0 dpclk pclkosc",
        f"ALOGIC [dlgref dpclk dpresetn {' '.join(digital_apb)} {' '.join(digital_vc)} dlglost dlgslip dlgfb]",
        "+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready dlgen dlgmeasure dlgdetrst dlgring dlgb3 dlgb2 dlgb1 dlgb0",
        "+ dlgi2 dlgi1 dlgi0 dlgpreset dlgdivrst dlgpfden dlgclken dlglock] logic",
        f"ALGOUT [{' '.join(read)}] [{' '.join(read.values())}] logicdrive",
        ".model unitsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)",
        f".model coresense adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=10p fall_delay=10p)",
        f".model pclkosc d_osc(cntl_array=[-1 1] freq_array=[{PCLK_HZ:.4g} {PCLK_HZ:.4g}] init_phase=90 "
        "rise_delay=10p fall_delay=10p)",
        f'.model logic d_cosim(simulation="{COSIM}")',
        f".model logicdrive dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={half:.4g} t_rise=50p t_fall=50p)",
    ]
    return lines


def logic_probe(where, folder, band, code, delay):
    """Time at which the logic raises pfd_en, from reset with REFCLK delayed by `delay` as in the
    settling run, after checking its band and pump code. Before step 6 the logic reads none of FB, slip
    or the count, so a run of the logic alone gives the same time as the settling run."""
    vdd = where.vdd
    half = 0.5 / REFERENCE_HZ
    nets = ["logic_pfd_en", "logic_lock", *[f"logic_band{bit}" for bit in range(4)],
            *[f"logic_icp{bit}" for bit in range(3)]]
    vectors = [f"v({net})" for net in nets]
    deck = "\n".join([
        f"VREF refclk 0 PULSE(0 {vdd} {delay:.6g} {REF_EDGE_S:.6g} {REF_EDGE_S:.6g} {half - REF_EDGE_S:.6g} "
        f"{1 / REFERENCE_HZ:.6g})",
        "VFB fb 0 0", "VSLIP slip 0 0", "VLOST reflost 0 0",
        *logic_lines(where, band, code)]) + "\n"
    data = sim.run(deck, folder, "logic_probe", vectors, f".tran 1n {LOGIC_PROBE_S:.4g} 0 1n", save=vectors)
    rises = measure.crossings(data["time"], data["v(logic_pfd_en)"], vdd / 2, "rise")
    if not len(rises):
        raise sim.SimError(f"the logic raised no pfd_en within {LOGIC_PROBE_S * 1e6:g} us")
    levels = {net: int(data[f"v({net})"][-1] > vdd / 2) for net in nets}
    band_bits = [levels[f"logic_band{bit}"] for bit in range(4)]
    pump_bits = [levels[f"logic_icp{bit}"] for bit in range(3)]
    if band_bits != thermometer(band) or pump_bits != bits(PUMP_CODE[band], 3):
        raise sim.SimError(f"the logic holds band {band_bits} and pump {pump_bits}, not band {band} "
                           f"with code {PUMP_CODE[band]}")
    if np.interp(rises[0], data["time"], data["v(logic_lock)"]) > vdd / 2:
        raise sim.SimError("the logic raised LOCK before it enabled the PFD")
    return float(rises[0])


def logic_shift(pfd_on, logic_on, period=1 / REFERENCE_HZ):
    """Whole REFCLK periods by which the core's start moves so that the bench enables the PFD
    within half a period of the logic's own pfd_en."""
    cycles = round((logic_on - pfd_on) / period)
    if cycles < 1:
        raise sim.SimError(f"the logic enables the PFD at {logic_on * 1e9:.1f} ns, before the bench's "
                           f"{pfd_on * 1e9:.1f} ns")
    return cycles * period


def lock_figures(time, lock, references, pfd_on, vdd, window=LAST_CYCLES):
    """Whether LOCK was high at each of the last `window` REFCLK edges and low when the PFD was
    enabled, and the time of its last rise after pfd_on (None if it never rose)."""
    references = np.asarray(references)
    if len(references) < window:
        raise measure.MeasureError(f"{len(references)} reference edges, fewer than {window}")
    early = bool(np.interp(pfd_on, time, lock) > vdd / 2)
    held = bool(np.all(np.interp(references[-window:], time, lock) > vdd / 2))
    rises = measure.crossings(time, lock, vdd / 2, "rise")
    rises = rises[rises > pfd_on]
    return held and not early, (float(rises[-1]) if len(rises) else None)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def core_deck(where, band, vctrl, delay, pfd_on, fit=None, folder=None, quiet=None, release=RELEASE_S,
              shift=0.0, logic=None):
    """pb_core with the logic's outputs held as the sequencer holds them in step 6.

    With fit, the ring and divider are the behavioural ones of the settling run, set from fit.
    The blocks named in quiet (by default SETTLE_QUIET in the settling run, and none otherwise) are
    replaced by stand-ins that keep their loads and hold REFLOST low, pb_lockdet's with a window that
    gives slip (lock_window). With logic = (band, code) the logic runs beside the core
    (logic_lines), and the core's own start moves by `shift`, whole REFCLK periods, so that the
    logic has reached step 6 when the bench enables the PFD. In the settling run the
    ring model also makes the divider's 200 MHz clock in place of pb_div8's TSPC stage and first
    flop, and that clock drives pb_div8's own last flop (kit dfrbp_1 with pb_div8's reset inverter
    and wire loads), so FB reaches the PFD through pb_div8's own output edge.
    """
    vdd = where.vdd
    levels = {f"band{bit}": value for bit, value in enumerate(thermometer(band))}
    levels |= {f"icp{bit}": value for bit, value in enumerate(bits(PUMP_CODE[band], 3))}
    levels |= {"en": 1, "pwfd_rst_n": 1, "pwfd_measure": 0, "preset": 0, "clk_en": 0 if fit else 1}
    sources = [f"V{name} {name} 0 {value * vdd}" for name, value in levels.items()]
    half = 0.5 / REFERENCE_HZ
    pfd = f"PWL(0 0 {shift + pfd_on:.6g} 0 {shift + pfd_on + 100e-12:.6g} {vdd})" if pfd_on is not None else "0"
    core = sim.ROOT / "spice" / "pb_core.spice"
    if quiet is None:
        quiet = SETTLE_QUIET if fit else ()
    if fit or quiet:
        text = core.read_text()
        swaps = {f" {block}\n": f" {block}_quiet\n" for block in quiet}
        if fit:
            swaps |= {" pb_ring\n": f" div4 bhv_ring f0={fit['f0']:.6g} v0={fit['v0']:.6g} kv={fit['kv']:.6g} "
                                    f"tdiv={fit['tdiv']:.4g} land=0\n",
                      " ph0 div_rst fb vdd vss pb_div8\n": " div4 div_rst fb vdd vss bhv_div8_last\n"}
        for old, new in swaps.items():
            if text.count(old) != 1:
                raise sim.SimError(f"pb_core holds {text.count(old)} instances of{old.rstrip()}, not one")
            text = text.replace(old, new)

        # The behavioural ring drives its phases as ideal sources, so the spare phase loads
        # change nothing there and only cost steps at 800 MHz.
        if fit:
            text, spares = re.subn(r"(?m)^XPH\d .*\n", "", text)
            if spares != 6:
                raise sim.SimError(f"pb_core holds {spares} spare phase loads, not six")
        stand_ins = {"pb_pwfd": ".subckt pb_pwfd_quiet ref en measure rst_n ibias_pwfd vc0 vc1 vc2 vc3 reflost vdd vss\n"
                                f"XTIE ibias_pwfd ibias_pwfd vss vss {PWFD_LOAD}\n"
                                "RLOST reflost vss 1k\n.ends\n",
                     "pb_clkout": ".subckt pb_clkout_quiet clkp clkn en reflost clk vdd vss\nRCLK clk vss 1k\n.ends\n",
                     "pb_lockdet": lock_window(where)}
        Path(folder).mkdir(parents=True, exist_ok=True)
        core = Path(folder) / ("pb_core_settling.spice" if fit else "pb_core_start.spice")
        core.write_text(f'.include "{BEHAVIOURAL}"\n' + "".join(stand_ins[block] for block in quiet) + text)
    # KLU moved FB edges by under 6 ps in 0.3 us of the settling run and cut its CPU by a sixth.
    return sim.preamble(where) + sim.kit_cells(where, KIT_CELLS) + f"""
.include "{core}"
.options klu
VDD vdd 0 {vdd}
VREF refsrc 0 PULSE(0 {vdd} {delay:.6g} {REF_EDGE_S:.6g} {REF_EDGE_S:.6g} {half - REF_EDGE_S:.6g} {1 / REFERENCE_HZ:.6g})
RREF refsrc refclk 50
{chr(10).join(sources)}
VDET  pwfd_en 0 PWL(0 0 {shift + DETECTOR_S:.6g} 0 {shift + DETECTOR_S + 100e-12:.6g} {vdd})
VRING ring_en 0 PWL(0 0 {shift + RING_ON_S:.6g} 0 {shift + RING_ON_S + 100e-12:.6g} {vdd})
VDIV  div_rst 0 PWL(0 {vdd} {shift + release:.6g} {vdd} {shift + release + 100e-12:.6g} 0)
VPFD  pfd_en 0 {pfd}
XCORE refclk en pwfd_en pwfd_rst_n band0 band1 band2 band3 icp0 icp1 icp2 preset ring_en pfd_en
+ div_rst clk_en clk vc0 vc1 vc2 vc3 reflost ref fb vctrl vdd 0 pwfd_measure slip pb_core
CSPINE clk 0 {SPINE_LOAD}
.ic v(vctrl)={vctrl:.6g} v(xcore.xlpf.nz)={vctrl:.6g}
""" + ("\n".join(logic_lines(where, *logic)) + "\n" if logic else "")


def transient(stop):
    """Step limit of one fiftieth of the 800 MHz period, for runs with the transistor ring."""
    step = 1 / TARGET_HZ / 50
    return f".tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"


def check_transient(stop):
    """transient() with a 1 TOhm shunt on every node for the ten-cycle run.

    At ff the operating point of the whole core with the extracted ring failed gmin and source
    stepping, and ngspice's transient operating point that followed dropped the .ic, so vctrl
    started at 0.22 V. The shunts, about 2 pA a node, let true gmin stepping converge."""
    return ".options rshunt=1e12\n" + transient(stop)


def settle_transient(stop):
    """Step limit of one fiftieth of the divider's 200 MHz clock, the fastest clock that transistors
    see in the settling run, with reltol = 1e-4.

    With the default tolerance the pump's gate edges pass in long steps, so the settled error moved
    with the step limit (36, 51.6 and 72.1 ps at tt with 100, 50 and 25 ps). With reltol = 1e-4 the
    error track at 100 ps kept within 8 ps of the 25 ps run over the first microsecond, and within
    17 ps with device bypass, against a 3 ns swing. Bypass is used only at that tolerance, because at
    the default one it moved the error by 165 ps."""
    step = 4 / TARGET_HZ / 50
    return f".options reltol=1e-4 bypass=1\n.tran {step / 2:.4g} {stop:.6g} 0 {step:.4g}"


def joined(parts):
    """The steps of a stepped run as one set of waveforms."""
    return {vector: np.concatenate([part[vector] for part in parts]) for vector in parts[0]}


def step_to_first_edge(run, parts, release, vdd):
    """Step `run` a nanosecond at a time from 2 ns after the divider's release at `release` until
    an FB edge has passed or FIRST_EDGE_S have, adding each step to parts. Returns the waveforms so
    far and the FB rising edges after the release."""
    last = release + FIRST_EDGE_S
    until = release + 2e-9
    while True:
        parts.append(run.advance(until))
        data = joined(parts)
        edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
        edges = edges[edges > release]
        if len(edges) or until >= last:
            return data, edges
        until = min(until + 1e-9, last)


def first_feedback(where, folder, name, band, vctrl, fit):
    """First rising FB edge of the settling run after the divider's release, with the pump off,
    and the delay of the REFCLK receiver. The run matches the later one up to that edge, because
    REFCLK reaches only the held PFD before it. It is stepped a nanosecond at a time from just
    after the release and ends once the edge has passed."""
    vectors = ["v(fb)", "v(ref)"]
    deck = core_deck(where, band, vctrl, 0.0, None, fit, folder)
    run = sim.Stepped(deck, folder, name, vectors, settle_transient(RELEASE_S + FIRST_EDGE_S + 1e-9), save=vectors,
                      osdi=[OSDI])
    try:
        data, edges = step_to_first_edge(run, [], RELEASE_S, where.vdd)
        run.close()
    except BaseException:
        run.kill()
        raise
    if not len(edges):
        raise sim.SimError(f"{name}: no divider edge within {FIRST_EDGE_S * 1e9:g} ns of its release")
    references = measure.crossings(data["time"], data["v(ref)"], where.vdd / 2, "rise")
    if not len(references):
        raise sim.SimError(f"{name}: no REFCLK edge at the PFD")
    return float(edges[0]), float(references[0] % (1 / REFERENCE_HZ))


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


class RingPoints:
    """Ring frequencies at (band, vctrl) points, each run once as a deck of its own ring, two at a
    time. A single ring a deck costs about a third of a pair, whose edges interleave, and the points
    run one after another where the next depends on the last, to spend no run on a point unused.
    Each run also gives the delay of pb_div8's 200 MHz clock behind ph0 at its point."""

    def __init__(self, where, folder):
        self.where = where
        self.folder = Path(folder)
        self.found = {}
        self.delays = {}

    def run(self, points):
        wanted = [point for point in dict.fromkeys(points) if point not in self.found]
        for first in range(0, len(wanted), 2):
            group = wanted[first:first + 2]
            calls = [lambda point=point: self._one(point) for point in group]
            for point, (value, delay) in zip(group, side_by_side(*calls)):
                self.found[point] = value
                self.delays[point] = delay
        return [self.found[point] for point in points]

    def delay(self, band, vctrl):
        """Divider clock delay at vctrl, interpolated between the band's points."""
        levels = sorted(level for number, level in self.delays if number == band)
        if not levels:
            raise measure.MeasureError(f"no ring point in band {band}")
        return float(np.interp(vctrl, levels, [self.delays[(band, level)] for level in levels]))

    def _one(self, point):
        band, vctrl = point
        return ring_point(self.where, self.folder / f"band{band}_{vctrl * 1e3:.0f}mv", point)


def ring_point(where, folder, point):
    """Frequency of one (band, vctrl) point on the ring bench's deck and windows, as
    ring.frequencies gives it, and the delay of pb_div8's 200 MHz clock behind ph0 there."""
    band, vctrl = point
    guess = ring.expected(where, band, vctrl)
    windows = [(ring.WINDOW[0] * guess, min(ring.FASTEST_HZ, ring.WINDOW[1] * guess))] if guess else []
    windows.append((ring.SLOWEST_HZ, ring.FASTEST_HZ))
    vectors = ["v(ph0_0)", "v(xdiv0.q2)"]
    for number, (slowest, fastest) in enumerate(windows):
        waves = sim.run(ring.deck(where, [point]), folder, f"ring{number}", vectors,
                        ring.analysis(ring.MEASURE_CYCLES, slowest, fastest), save=vectors)
        start = ring.ENABLE_S + ring.SETTLE_CYCLES / slowest
        found = ring.oscillation(waves["time"], waves["v(ph0_0)"], where.vdd, ring.MEASURE_CYCLES, start)
        if found is not None and slowest <= found <= fastest:
            break
    if found is None:
        raise sim.SimError(f"ring does not oscillate in band {band} at {vctrl} V")
    if found > ring.FASTEST_HZ:
        raise sim.SimError(f"ring at {found / 1e6:.0f} MHz is above the {ring.FASTEST_HZ / 1e6:.0f} MHz "
                           f"that sets the time step")
    return found, divider_delay(waves["time"], waves["v(ph0_0)"], waves["v(xdiv0.q2)"], where.vdd, start)


class BandCounts(dict):
    """Counts at vmid, run only for the bands that the search asks for. Beside each band after the
    first runs the first tuning point of the band before it, which the search keeps where the
    step overshoots, so that the second ngspice slot is not left idle."""

    def __init__(self, where, points, vmid):
        super().__init__()
        self.where = where
        self.points = points
        self.vmid = vmid
        self.last = None

    def __missing__(self, band):
        if not 0 <= band < search.BANDS:
            raise KeyError(band)
        spare = [] if self.last is None else [(self.last[0], beyond_level(self.where, self.last[1]))]
        found = self.points.run([(band, self.vmid)] + spare)[0]
        self.last = (band, found)
        self[band] = search.count(found, REFERENCE_HZ)
        return self[band]


def likely_band(where):
    """The band whose frequency at vmid lies nearest 800 MHz on the ring's rough table, or None at
    a process that the table does not cover."""
    vmid = detector.VMID_SHARE * where.vdd
    guesses = [ring.expected(where, band, vmid) for band in range(search.BANDS)]
    if None in guesses:
        return None
    return int(np.argmin([abs(guess - TARGET_HZ) for guess in guesses]))


def searched_band(where, points, preset):
    """The band that the search keeps from the preset, running only the bands that it visits."""
    counts = BandCounts(where, points, detector.VMID_SHARE * where.vdd)
    band = search.search(preset, counts)
    return band, dict(counts)


def beyond_level(where, at_mid):
    """The level TUNING_SPAN past the estimate of the lock voltage from the frequency at vmid,
    within the control window."""
    vmid = detector.VMID_SHARE * where.vdd
    estimate = vmid + (TARGET_HZ - at_mid) / (KV_PER_HZ * at_mid)
    beyond = estimate + TUNING_SPAN if at_mid < TARGET_HZ else estimate - TUNING_SPAN
    return min(max(beyond, 0.40), where.vdd - 0.45)


def tuning(where, points, band):
    """Control voltage for 800 MHz in the band and the ring's gain there. vmid and a point
    TUNING_SPAN past the estimate from vmid bracket the lock voltage, and further points are added
    outwards, within the control window, until they do."""
    low, high = 0.40, where.vdd - 0.45
    vmid = detector.VMID_SHARE * where.vdd
    levels = sorted({vmid, beyond_level(where, points.run([(band, vmid)])[0])})
    frequencies = points.run([(band, level) for level in levels])
    while True:
        below = [level for level, value in zip(levels, frequencies) if value <= TARGET_HZ]
        above = [level for level, value in zip(levels, frequencies) if value >= TARGET_HZ]
        if below and above:
            break
        further = (min(levels) - 2 * TUNING_SPAN) if not below else (max(levels) + 2 * TUNING_SPAN)
        further = min(max(further, low), high)
        if further in levels:
            break
        levels = sorted(levels + [further])
        frequencies = points.run([(band, level) for level in levels])
    return lock_point(np.array(levels), np.array(frequencies))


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
# Behavioural loop
# ----------------------------------------------------------------------

def pump_unit(where, folder, band, vctrl):
    """Pump current per unit of code, the mean of UP alone and DN alone into vctrl, each pump with
    its own pb_bias."""
    code = PUMP_CODE[band]
    levels = " ".join(f"{value * where.vdd}" for value in bits(code, 3))
    lines = [sim.preamble(where), f"VDD vdd 0 {where.vdd}", f"VCODE0 code0 0 {levels.split()[0]}",
             f"VCODE1 code1 0 {levels.split()[1]}", f"VCODE2 code2 0 {levels.split()[2]}"]
    for way, nets in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
        lines += [f"XBIAS{way} vdd vmid{way} ibias{way} ipwfd{way} vbn{way} vdd 0 pb_bias",
                  f"XLOAD{way} ipwfd{way} ipwfd{way} 0 0 {PWFD_LOAD}",
                  f"XCP{way} {nets} code0 code1 code2 ibias{way} out{way} vdd 0 pb_cp",
                  f"VOUT{way} out{way} 0 {vctrl:.6g}"]
    vectors = ["i(voutup)", "i(voutdn)"]
    lines.append("VSWEEP sweep 0 0")
    data = sim.run("\n".join(lines) + "\n", folder, "pump", vectors, ".dc VSWEEP 0 1 1")
    # ngspice counts a source's current from its plus node through the source, so UP's current into
    # vctrl reads positive and DN's negative.
    up, down = float(data["i(voutup)"][0]), -float(data["i(voutdn)"][0])
    if not (up > 0 and down > 0):
        raise measure.MeasureError(f"pump code {code} gives UP {up:.4g} A and DN {down:.4g} A at {vctrl:.4g} V")
    return 0.5 * (up + down) / (code + 1)


def model_deck(where, band, vctrl, delay, pfd_on, fit, unit):
    """The settling run's start on behavioural blocks: the fitted oscillator, the XSPICE divider on
    ph0, the behavioural PFD and pump, and pb_lpf's kit R and C. REFCLK reaches the PFD directly."""
    vdd = where.vdd
    half = 0.5 / REFERENCE_HZ
    pfd = f"PWL(0 0 {pfd_on:.6g} 0 {pfd_on + 100e-12:.6g} {vdd})" if pfd_on is not None else "0"
    sources = [f"VICP{bit} icp{bit} 0 {value * vdd}" for bit, value in enumerate(bits(PUMP_CODE[band], 3))]
    return sim.preamble(where) + f"""
.include "{BEHAVIOURAL}"
VDD   vdd 0 {vdd}
VMID  vmid 0 {detector.VMID_SHARE * vdd:.6g}
VPRE  preset 0 0
VREF  ref 0 PULSE(0 {vdd} {delay:.6g} {REF_EDGE_S:.6g} {REF_EDGE_S:.6g} {half - REF_EDGE_S:.6g} {1 / REFERENCE_HZ:.6g})
{chr(10).join(sources)}
VRING ring_en 0 PWL(0 0 {RING_ON_S:.6g} 0 {RING_ON_S + 100e-12:.6g} {vdd})
VDIV  div_rst 0 PWL(0 {vdd} {RELEASE_S:.6g} {vdd} {RELEASE_S + 100e-12:.6g} 0)
VPFD  pfd_en 0 {pfd}
XRING vctrl ring_en vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 div4
+     bhv_ring f0={fit['f0']:.6g} v0={fit['v0']:.6g} kv={fit['kv']:.6g} land=1
XDIV  ph0 div_rst fb vdd 0 bhv_div8
XPFD  ref fb pfd_en 0 up upb dn dnb vdd 0 bhv_pfd
XCP   up upb dn dnb icp0 icp1 icp2 ibias vctrl vdd 0 bhv_cp iunit={unit:.6g}
XLPF  vctrl preset vmid vdd 0 pb_lpf
.ic v(vctrl)={vctrl:.6g} v(xlpf.nz)={vctrl:.6g}
"""


def model_run(where, folder, band, vctrl, fit, unit, cycles):
    """The behavioural loop from 1 ns of phase error, over `cycles` reference cycles after the PFD
    is enabled. Returns its waveforms, its PFD enable time and its CPU seconds.

    The run is one batch transient and is not stepped beside the settling run, because its 2%
    settling time moved by a cycle at ss with where the steps fell."""
    vectors = ["v(ref)", "v(fb)"]
    probe, cpu = sim.finish(sim.start(model_deck(where, band, vctrl, 0.0, None, fit, unit), folder, "model_start",
                                      vectors, transient(RELEASE_S + FIRST_EDGE_S), save=vectors, osdi=[OSDI]))
    edges = measure.crossings(probe["time"], probe["v(fb)"], where.vdd / 2, "rise")
    edges = edges[edges > RELEASE_S]
    references = measure.crossings(probe["time"], probe["v(ref)"], where.vdd / 2, "rise")
    if not len(edges) or not len(references):
        raise sim.SimError(f"model_start: {len(edges)} divider edges within {FIRST_EDGE_S * 1e9:g} ns of its "
                           f"release and {len(references)} REFCLK edges")
    delay, pfd_on = aligned(float(edges[0]), float(references[0] % (1 / REFERENCE_HZ)), PHASE_S)
    stop = pfd_on + (cycles + 1) / REFERENCE_HZ
    data, more = sim.finish(sim.start(model_deck(where, band, vctrl, delay, pfd_on, fit, unit), folder, "model",
                                      vectors, transient(stop), save=vectors, osdi=[OSDI]))
    return data, pfd_on, cpu + more


def step_track(data, vdd, after):
    """Reference edges after `after` that have an FB edge within half a period, and the errors there."""
    references, matched, _ = cycle_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, after)
    paired = ~np.isnan(matched)
    return references[paired], (matched - references)[paired]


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


def correction(time, vctrl, zero, start, stop, ratio=C1_OVER_C2):
    """Change of the filter's charge over the check cycles, as the voltage it would give on C1 and C2 shared.
    The proportional step across R drops out, so the sign follows the pump's net charge: FB late on
    average must raise it."""
    held = (ratio * np.asarray(zero) + np.asarray(vctrl)) / (ratio + 1)
    return float(np.interp(stop, time, held) - np.interp(start, time, held))


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def settle_run(where, folder, band, vctrl, delay, receiver, pfd_on, fit, shift=0.0, logic=None):
    """The settling run until it has settled or SETTLE_MAX_CYCLES cycles have passed from the start,
    the core's start moved by `shift` with the logic beside it (core_deck). Returns its waveforms,
    whether it settled and its CPU seconds."""
    deck = core_deck(where, band, vctrl, delay, pfd_on, fit, folder, shift=shift, logic=logic)
    extra = ["v(logic_lock)"] if logic else []
    return until_settled(deck, folder, "settle", settle_transient, where.vdd, delay + receiver, shift + pfd_on,
                         origin=shift, extra=extra)


def until_settled(deck, folder, name, analysis, vdd, first, pfd_on, origin=0.0, extra=()):
    """Run a loop deck stepped one reference cycle at a time, once 2 * LAST_CYCLES cycles have passed
    since the PFD was enabled, until it has settled or SETTLE_MAX_CYCLES cycles have passed from
    `origin`, the core's start. first is the time of a REFCLK edge at the PFD, analysis makes the
    .tran line from the stop time and extra names vectors to keep beside REFCLK, FB and vctrl.
    Returns the waveforms, whether the run settled and its CPU seconds."""
    period = 1 / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", *extra]

    # The transient's own end lies a cycle past the last step, so only the steps end the run.
    # XSPICE devices would lower trtol to 1 for the whole deck; the settling run's tolerances were
    # set and compared without them, and the logic's events set their own breakpoints.
    run = sim.Stepped(deck, folder, name, vectors, analysis(origin + (SETTLE_MAX_CYCLES + 1) * period),
                      save=vectors, osdi=[OSDI], commands=["set xtrtol=7"])
    parts, settled = [], False
    cycle = int(np.ceil((pfd_on - first) / period)) + 2 * LAST_CYCLES - 1
    try:
        while first + (cycle + 0.5) * period <= origin + SETTLE_MAX_CYCLES * period:
            parts.append(run.advance(first + (cycle + 0.5) * period))
            data = joined(parts)
            references, matched, _ = cycle_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, pfd_on)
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
        raise sim.SimError(f"{name} made no step")
    return data, settled, cpu


def block_means(references, matched, window=LAST_CYCLES):
    """Mean error of each whole block of `window` cycles, counted back from the last cycle."""
    errors = np.asarray(matched) - np.asarray(references)
    blocks = len(errors) // window
    tail = errors[len(errors) - blocks * window:]
    return np.nanmean(tail.reshape(blocks, window), axis=1) if blocks else np.array([])


class Movable(sim.Stepped):
    """A stepped core run whose REFCLK phase and PFD enable can be set between steps."""

    def move(self, delay, pfd_on, vdd):
        period = 1 / REFERENCE_HZ
        self._send([f"alter @vref[pulse] = [ 0 {vdd} {delay:.12g} {REF_EDGE_S:.12g} {REF_EDGE_S:.12g} "
                    f"{period / 2 - REF_EDGE_S:.12g} {period:.12g} ]",
                    f"alter @vpfd[pwl] = [ 0 0 {pfd_on:.12g} 0 {pfd_on + 100e-12:.12g} {vdd} ]"])


def realignment(now, first, fb_period, receiver, error=CHECK_PHASE, margin=0.3e-9, grid=50e-12):
    """How to move REFCLK, which runs with no delay, so that its edge at the PFD comes error ahead
    of a later FB edge, predicted from the first FB edge and the FB period. Returns the moves as
    (time, REFCLK delay), the PFD enable and the FB edge.

    A move falls where REFCLK at the pad is flat at the same level on its old phase and its new
    one, margin clear of their edges, so the pad sees no step. Each move delays the next edge by
    under 0.4 of a period, so the pad sees periods of 10 to 14.5 ns, as from a reference between
    69 and 100 MHz, inside the detector's range. A larger delay takes several moves."""
    period = 1 / REFERENCE_HZ
    for count in range(1, 5):
        edge = first + count * fb_period
        delay, pfd_on = aligned(edge, receiver, error)
        shift = delay % period
        parts = max(1, int(np.ceil(shift / (0.4 * period))))
        times = np.arange(now + margin, pfd_on - margin, grid)
        moves, phase = [], 0.0
        for part in range(1, parts + 1):
            new = shift * part / parts
            later = times[times > (moves[-1][0] + margin if moves else 0.0)]
            chosen = next((float(time) for time in later if together(time, phase, new, margin) and
                           spaced(moves + [(float(time), new)], time + 2 * period)), None)
            if chosen is None:
                break
            moves.append((chosen, new))
            phase = new
        if len(moves) == parts and spaced(moves, pfd_on + period):
            return moves, delay, pfd_on, edge
    raise measure.MeasureError(f"no time to move REFCLK within four FB periods of {now * 1e9:.3f} ns")


def spaced(moves, until):
    """Whether every period at the pad up to `until` lies between 1 and 1.45 reference periods."""
    gaps = np.diff(pad_rises(moves, until))
    return bool(np.all((gaps > (1 - 1e-6) / REFERENCE_HZ) & (gaps < 1.45 / REFERENCE_HZ)))


def flat(time, delay, margin):
    """REFCLK's level at the pad (1 high, 0 low) where it is flat, margin clear of its edges, else None."""
    position = (time - delay) % (1 / REFERENCE_HZ)
    if REF_EDGE_S + margin <= position <= 0.5 / REFERENCE_HZ - margin:
        return 1
    if 0.5 / REFERENCE_HZ + REF_EDGE_S + margin <= position <= 1 / REFERENCE_HZ - margin:
        return 0
    return None


def together(time, old, new, margin):
    return flat(time, old, margin) is not None and flat(time, old, margin) == flat(time, new, margin)


def pad_rises(moves, until):
    """Rising edges of REFCLK at the pad up to `until`, from no delay through each move."""
    period = 1 / REFERENCE_HZ
    bounds = [0.0] + [time for time, _ in moves] + [until]
    phases = [0.0] + [phase for _, phase in moves]
    rises = []
    for start, end, phase in zip(bounds[:-1], bounds[1:], phases):
        rises += [edge for edge in phase + period * np.arange(np.floor((start - phase) / period), 
                                                               np.ceil((end - phase) / period) + 1)
                  if start <= edge < end]
    return np.array(rises)


def ten_cycles(where, folder, band, vlock, guard):
    """Ten reference cycles on every block's transistors, started in lock with FB late. The run
    starts with REFCLK undelayed and the PFD held, is stepped until the first FB edge after the
    divider's release, and then moves REFCLK and the PFD enable for a later FB edge, predicted from
    the ring's period. Returns that FB edge, the PFD enable, the waveforms and the CPU seconds.
    Once guard["stopped"] is set no step is started, and the run goes into guard["jobs"]."""
    vdd = where.vdd
    period = 1 / REFERENCE_HZ
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xcore.xlpf.nz)", "v(xcore.ph0)", "v(reflost)", "v(clk)", "i(vdd)"]
    last = CHECK_RELEASE_S + FIRST_EDGE_S
    stop = last + (CHECK_CYCLES + 4) * period
    deck = core_deck(where, band, vlock, 0.0, stop + period, release=CHECK_RELEASE_S)
    with guard["lock"]:
        if guard["stopped"]:
            raise sim.SimError("check: not started, because the settling run failed")
        run = Movable(deck, folder, "check", vectors, check_transient(stop), save=vectors)
        guard["jobs"].append(run)
    parts = []
    try:
        data, edges = step_to_first_edge(run, parts, CHECK_RELEASE_S, vdd)
        if abs(data["v(vctrl)"][0] - vlock) > START_TOLERANCE_V:
            raise sim.SimError(f"check: vctrl starts at {data['v(vctrl)'][0]:.4g} V, not at {vlock:.4g} V")
        if not len(edges):
            raise sim.SimError(f"check: no divider edge within {FIRST_EDGE_S * 1e9:g} ns of its release")

        # REFCLK and PFD enable for a later FB edge. The FB period comes from the four ring periods
        # up to PREDICT_S past the first FB edge, because at ss the ring still speeds up by 2% over
        # the eight periods before it.
        parts.append(run.advance(float(edges[0]) + PREDICT_S))
        data = joined(parts)
        references = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        rings = measure.crossings(data["time"], data["v(xcore.ph0)"], vdd / 2, "rise")
        if not len(references) or len(rings) < 5:
            raise sim.SimError(f"check: {len(references)} REFCLK and {len(rings)} ring edges by the first FB edge")
        moves, delay, check_on, predicted = realignment(data["time"][-1], float(edges[0]), 2 * (rings[-1] - rings[-5]),
                                                        float(references[0] % period))
        for time, phase in moves:
            parts.append(run.advance(time))
            run.move(phase, check_on, vdd)
        parts.append(run.advance(predicted + (CHECK_CYCLES + 0.5) * period))
        cpu = run.close()
    except BaseException:
        run.kill()
        raise
    check = joined(parts)
    feedbacks = measure.crossings(check["time"], check["v(fb)"], vdd / 2, "rise")
    feedback = float(feedbacks[np.argmin(np.abs(feedbacks - predicted))])
    return feedback, check_on, check, cpu


def main():
    where = sim.corner()
    folder = sim.workdir()
    vdd = where.vdd

    # band and tuning, with the likely band's first point beside the detector run
    points = RingPoints(where, folder / "rings")
    likely = likely_band(where)
    with ThreadPoolExecutor(max_workers=1) as pool:
        ahead = pool.submit(points.run, [] if likely is None else [(likely, detector.VMID_SHARE * vdd)])
        code = detector_code(where, folder)
        ahead.result()
    preset = search.preset(code)
    band, counts = searched_band(where, points, preset)
    vlock, gain = tuning(where, points, band)
    tdiv = points.delay(band, vlock)
    fit = {"f0": TARGET_HZ, "v0": vlock, "kv": gain, "tdiv": tdiv}
    print(f"# cpu after band and tuning {sim.cpu_seconds():.0f} s", flush=True)

    # ten-cycle run beside the settling run
    guard = {"lock": threading.Lock(), "stopped": False, "jobs": []}
    with ThreadPoolExecutor(max_workers=1) as pool:
        other = pool.submit(lambda: (ten_cycles(where, folder, band, vlock, guard), pump_unit(where, folder, band, vlock)))
        try:
            settle_feedback, settle_receiver = first_feedback(where, folder, "settle_start", band,
                                                              vlock + OFFSET_V, fit)
            settle_delay, settle_on = aligned(settle_feedback, settle_receiver, PHASE_S)

            # the logic beside the core, which reaches step 6 after about 70 REFCLK cycles
            logic_on = logic_probe(where, folder, band, code, settle_delay)
            shift = logic_shift(settle_on, logic_on)
            print(f"# cpu after settle start {sim.cpu_seconds():.0f} s", flush=True)
            settle, settled, settle_cpu = settle_run(where, folder, band, vlock + OFFSET_V, settle_delay,
                                                     settle_receiver, settle_on, fit, shift, (band, code))
            settle_on += shift
        except BaseException:
            with guard["lock"]:
                guard["stopped"] = True
                for job in guard["jobs"]:
                    job.kill()
            raise
        (feedback, check_on, check, check_cpu), unit = other.result()

    # behavioural loop from the same start, over as many cycles
    references, matched, feedbacks = cycle_track(settle["time"], settle["v(ref)"], settle["v(fb)"], vdd, settle_on)
    model, model_on, model_cpu = model_run(where, folder, band, vlock + OFFSET_V, fit, unit,
                                           int(np.ceil((references[-1] - settle_on) * REFERENCE_HZ)))
    for name, waves in (("settle", settle), ("check", check), ("model", model)):
        np.savez(folder / f"{name}.npz", **{re.sub(r"\W", "", vector): value for vector, value in waves.items()})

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
    means = settle_means(references, matched)
    if means is None:
        raise measure.MeasureError(f"settling run ended after {len(references)} cycles with no two whole windows")
    phase_max, period_max = window_figures(references, matched, feedbacks)
    lock_held, lock_rise = lock_figures(settle["time"], settle["v(logic_lock)"], references, settle_on, vdd)
    settle_ok = settled and phase_max <= 100e-12 and period_max <= 1e-3 and lock_held

    # comparison with the behavioural loop
    edges, errors = step_track(settle, vdd, settle_on)
    model_edges, model_errors = step_track(model, vdd, model_on)
    ours = response.figures(edges, errors, settle_on)
    theirs = response.figures(model_edges, model_errors, model_on)
    model_error, worst = response.error_pct(ours, theirs)

    sim.figure("locked", int(check_ok and settle_ok))
    sim.figure("power_mw", power * 1e3)
    sim.figure("vc_code", code)
    sim.figure("preset_band", preset)
    sim.figure("band_used", band)
    sim.figure("vlock_v", vlock)
    sim.figure("kv_mhz_per_v", gain / 1e6)
    sim.figure("divider_delay_ps", tdiv * 1e12)
    sim.figure("settle_settled", int(settled))
    sim.figure("settle_time_us", (references[-1] - shift) * 1e6)
    sim.figure("settle_lock_held", int(lock_held))
    if lock_rise is not None:
        sim.figure("settle_lock_us", (lock_rise - settle_on) * 1e6)
    else:
        print("# LOCK did not rise in the settling run")
    sim.figure("logic_pfd_offset_ns", (logic_on - settle_on) * 1e9)
    sim.figure("settle_cycles", len(references))
    sim.figure("settle_mean_last_ps", means[0] * 1e12)
    sim.figure("settle_mean_before_ps", means[1] * 1e12)
    sim.figure("settle_phase_error_max_ps", phase_max * 1e12)
    sim.figure("settle_period_error_ppm", period_max * 1e6)
    sim.figure("settle_peak_ps", ours[0] * 1e12)
    sim.figure("settle_peak_us", ours[1] * 1e6)
    sim.figure("settle_2pct_us", ours[2] * 1e6)
    sim.figure("settle_start_error_ps", errors[0] * 1e12)
    sim.figure("model_error_pct", model_error)
    sim.figure("model_peak_ps", theirs[0] * 1e12)
    sim.figure("model_peak_us", theirs[1] * 1e6)
    sim.figure("model_2pct_us", theirs[2] * 1e6)
    sim.figure("model_start_error_ps", model_errors[0] * 1e12)
    sim.figure("model_pump_unit_ua", unit * 1e6)
    sim.figure("check_fb_edges", len(counted))
    sim.figure("check_ring_edges_min", min(per_cycle))
    sim.figure("check_ring_edges_max", max(per_cycle))
    sim.figure("check_start_error_ps", late * 1e12)
    sim.figure("check_mean_error_ps", mean * 1e12)
    sim.figure("check_vctrl_lift_mv", lift * 1e3)
    sim.figure("check_cpu_s", check_cpu)
    sim.figure("settle_cpu_s", settle_cpu)
    sim.figure("model_cpu_s", model_cpu)
    sim.figure("cpu_s", sim.cpu_seconds())
    print("# counts at vmid: " + ", ".join(f"band {b} {c}" for b, c in sorted(counts.items())))
    print(f"# settling run, mean error of each {LAST_CYCLES} cycles up to the last, ps: "
          + ", ".join(f"{value * 1e12:.1f}" for value in block_means(references, matched)))
    print(f"# runs: check = {CHECK_CYCLES} reference cycles on transistors from lock with FB "
          f"{CHECK_PHASE * 1e12:.0f} ps late; settle = fitted behavioural ring making the divider's clock "
          f"into pb_div8's last flop, until the mean error of {LAST_CYCLES} cycles has moved by under "
          f"{SETTLE_DRIFT_S * 1e12:g} ps at each of the last {LAST_CYCLES} cycles, at most {SETTLE_MAX_CYCLES} cycles; "
          f"model = behavioural loop from the settling run's start over as many cycles; LOCK is the logic's, "
          f"through d_cosim beside the core, with slip from a {LOCK_WINDOW_S * 1e9:g} ns window in pb_lockdet's place")
    print(f"# model_error_pct falls on the {worst}; peak, peak time and 2% settling time are counted from "
          f"each run's PFD enable")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# cpu of the bench's own Python, stepping and measurement included: {own.ru_utime + own.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, response.ResponseError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
