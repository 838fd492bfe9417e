#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   Loop model fitted to the blocks at one corner
# ----------------------------------------------------------------------

import json
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import measure, noise, ring, search, sim  # noqa: E402
from pentaband import model as linear  # noqa: E402

REFERENCES_HZ    = (50e6, 100e6)
LOCK_LOW_HZ      = 400e6
LOCK_HIGH_HZ     = 800e6
VMID_SHARE       = 0.47
WINDOW_LOW       = 0.40
WINDOW_TOP       = 0.45
CODES            = range(8)
PUMP_LEVELS      = 3
EDGE             = 50e-12
MARGIN_FLOOR_DEG = 53

# Tuning staircase, in ring periods at each level
TUNING_LEVELS = 4
START_S       = 14e-9
FIRST_HOLD    = 7
LEVEL_HOLD    = 7
LEVEL_MEASURE = 3
GUESS_SPREAD  = 1.25

# Sequence of the architecture, in reference cycles
BIAS_CYCLES           = 32
DETECTOR_CYCLES       = 16
PRESET_CYCLES         = 8
SEARCH_CYCLES         = 4 * 40
CLOSE_CYCLES          = 4
TIMEOUT_CYCLES        = 1200
LOCK_WINDOW_S         = 1.0e-9
REFLOST_S             = 22e-9
STOP_S                = 2e-6
LEAD_CYCLES           = 20
DETECTOR_THRESHOLDS_S = (9.3e-9, 12.2e-9, 15.9e-9, 20.8e-9)
R12_SHARE             = 0.05

# Behavioural oscillator, driven through a line per band
OSCILLATOR_BASE_HZ = 600e6
OSCILLATOR_GAIN    = 1e9

# Step check, the start that the transistor loop also takes
STEP_OFFSET_V     = 0.050
STEP_ERROR_S      = 1e-9
STEP_REFERENCE_HZ = 100e6
STEP_RUN_S        = 4e-6

RUNS = 2

OSDI = sim.ROOT / "build" / "model" / "pb_vco.osdi"
COSIM = sim.ROOT / "build" / "cosim" / "pentaband_cosim.so"
BEHAVIOURAL = sim.ROOT / "model" / "behavioural.spice"


SPENT = {}


def simulate(deck, folder, name, vectors, analysis, save=None, osdi=()):
    """sim.run that keeps the run's own CPU seconds in SPENT, since runs share the bench's time."""
    data, SPENT[name] = sim.finish(sim.start(deck, folder, name, vectors, analysis, save, osdi))
    return data


def window(vdd):
    return WINDOW_LOW, vdd - WINDOW_TOP


def code_nets(code):
    return " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(3))


# ----------------------------------------------------------------------
# Ring tuning
# ----------------------------------------------------------------------

def tuning_levels(vdd):
    low, high = window(vdd)
    return np.linspace(low, high, TUNING_LEVELS)


def staircase(levels, holds):
    """PWL of vctrl that holds each level for its time, with 100 ps steps between."""
    points, time = [], 0.0
    for level, hold in zip(levels, holds):
        points += [(time, level), (time + hold, level)]
        time += hold + 100e-12
    return "PWL(" + " ".join(f"{t:.6g} {v:.5g}" for t, v in points) + ")", time


def band_tuning(where, folder, band):
    """Ring frequency of one band at every tuning level, from one run of ring.py's deck whose vctrl
    steps up through the levels. A step costs a few ring periods of settling, against a whole start-up
    for each point run alone."""
    levels = tuning_levels(where.vdd)
    guesses = [ring.expected(where, band, level) or 600e6 for level in levels]
    periods = [1 / guess for guess in guesses]
    holds = [ring.ENABLE_S + START_S + FIRST_HOLD * periods[0]] + [LEVEL_HOLD * period for period in periods[1:]]
    pwl, stop = staircase(levels, holds)
    deck = ring.deck(where, [(band, float(levels[0]))])
    swaps = {r"(?m)^VCTRL0 vc0 0 \S+$": f"VCTRL0 vc0 0 {pwl}",
             r"(?m)^XDIV0 ph0_0 .*$": f"XDIV0 ph0_0 low low vdd vdd load0_0 {ring.DUMMY}",
             r"(?m)^XOUT0 ph0_0 ph4_0 .*$": f"XOUT0 ph4_0 low low vdd vdd load0_4 {ring.DUMMY}",
             r"(?m)^CSPINE0 .*$": ""}

    # pb_div8 and pb_clkout load ph0 and ph4 about as much as one more phase load each: at tt in
    # band 2 the frequencies agreed within 0.1% at every level with half the CPU.
    for pattern, line in swaps.items():
        deck, count = re.subn(pattern, line, deck)
        if count != 1:
            raise sim.SimError(f"ring deck holds no single line for {pattern}")
    step = 1 / (GUESS_SPREAD * guesses[-1]) / ring.STEPS_PER_CYCLE
    waves = simulate(deck, folder, f"tuning{band}", ["v(ph0_0)"], f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     save=["v(ph0_0)"])
    # The ring takes about 10 ns from en to its first full cycles, whatever the band.
    frequencies, ends = [], np.cumsum([hold + 100e-12 for hold in holds]) - 100e-12
    for end, guess in zip(ends, guesses):
        found = level_frequency(waves["time"], waves["v(ph0_0)"], where.vdd, end)
        if found is None or not 0.5 * guess < found < 2 * guess:
            raise sim.SimError(f"band {band}: ring frequency {found} at a tuning level, expected about {guess:.4g} Hz")
        frequencies.append(found)
    return levels, np.array(frequencies)


def level_frequency(t, v, vdd, end, periods=LEVEL_MEASURE):
    """Frequency over the last whole periods before `end`, or None without full swing there."""
    t = np.asarray(t)
    v = np.asarray(v)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[edges <= end]
    if len(edges) < periods + 1:
        return None
    tail = (t >= edges[-(periods + 1)]) & (t <= edges[-1])
    if v[tail].max() < 0.9 * vdd or v[tail].min() > 0.1 * vdd:
        return None
    return periods / (edges[-1] - edges[-(periods + 1)])


class Tuning:
    """One band's tuning curve, piecewise quadratic through each three neighbouring levels."""

    def __init__(self, levels, frequencies):
        self.levels = np.asarray(levels, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if len(self.levels) < 3 or self.levels.shape != self.frequencies.shape:
            raise measure.MeasureError("a tuning curve needs three levels or more")
        if np.any(np.diff(self.frequencies) <= 0) or np.any(np.diff(self.levels) <= 0):
            raise measure.MeasureError(f"tuning curve does not rise: {self.frequencies}")

    def _piece(self, voltage):
        index = int(np.clip(np.searchsorted(self.levels, voltage) - 1, 0, len(self.levels) - 3))
        index = min(index, len(self.levels) - 3)
        return np.polyfit(self.levels[index:index + 3], self.frequencies[index:index + 3], 2)

    def frequency(self, voltage):
        return float(np.polyval(self._piece(voltage), voltage))

    def gain(self, voltage):
        return float(np.polyval(np.polyder(self._piece(voltage)), voltage))

    def voltage(self, target):
        """Control voltage for a frequency inside the measured range, by bisection."""
        low, high = self.levels[0], self.levels[-1]
        if not self.frequencies[0] <= target <= self.frequencies[-1]:
            raise measure.MeasureError(f"{target / 1e6:.1f} MHz outside {self.frequencies[0] / 1e6:.1f} "
                                       f"to {self.frequencies[-1] / 1e6:.1f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def lock_spans(centres, low=LOCK_LOW_HZ, high=LOCK_HIGH_HZ):
    """Lock frequencies that the search gives each band, from every band's frequency at vmid.

    The search keeps the band whose count is nearer the target, so band b takes the lock frequencies
    between the midpoints of its centre and its neighbours'. Bands with no share of low to high are
    left out."""
    centres = list(centres)
    if len(centres) != search.BANDS or np.any(np.diff(centres) <= 0):
        raise measure.MeasureError(f"band centres {centres} do not rise")
    spans = {}
    for band, centre in enumerate(centres):
        bottom = low if band == 0 else max(low, 0.5 * (centres[band - 1] + centre))
        top = high if band == search.BANDS - 1 else min(high, 0.5 * (centre + centres[band + 1]))
        if bottom < top:
            spans[band] = (bottom, top)
    return spans


# ----------------------------------------------------------------------
# Pump, filter and delays
# ----------------------------------------------------------------------

def pump_deck(where):
    """Every code with UP on and with DN on, vctrl swept by a follower. One pb_bias feeds the first
    pump, and the others take copies of its current, because sixteen bias start-up circuits cost
    minutes of gmin stepping at ff."""
    # Every level needs gmin stepping, so Newton's first try from the previous level is skipped:
    # at tt the currents agreed within 1e-12 with a quarter less CPU.
    lines = [sim.preamble(where), ".options noopiter", f"VDD vdd 0 {where.vdd}", "VSS vss 0 0", "VSWEEP sweep 0 0.8",
             "XBIAS vdd vmid ibias ipwfd vbnring vdd vss pb_bias",
             "XPWFD ipwfd ipwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 "
             "pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1"]
    for code in CODES:
        for way in ("up", "dn"):
            n = f"{way}{code}"
            nets = "vdd vss vss vdd" if way == "up" else "vss vdd vdd vss"
            if code == 0 and way == "up":
                lines.append(f"VBIAS ibias ibias{n} 0")
            else:
                lines.append(f"FBIAS{n} 0 ibias{n} VBIAS 1")
            lines += [
                f"XCP{n} {nets} {code_nets(code)} ibias{n} vc{n} vdd vss pb_cp",
                f"VSENSE{n} vc{n} follow{n} 0",
                f"EFOLLOW{n} follow{n} 0 sweep 0 1",
            ]
    return "\n".join(lines) + "\n"


def pump_currents(where, folder):
    """Pump current magnitude in A for every code, as (levels, {code: (up, dn)}) over the window."""
    low, high = window(where.vdd)
    step = (high - low) / (PUMP_LEVELS - 1)
    vectors = [f"i(vsense{way}{code})" for code in CODES for way in ("up", "dn")]
    data = simulate(pump_deck(where), folder, "pump", vectors, f".dc VSWEEP {low:.4g} {high + step / 2:.4g} {step:.4g}")
    levels = next(value for name, value in data.items() if name not in vectors)
    table = {}
    for code in CODES:
        up = data[f"i(vsenseup{code})"]
        down = -data[f"i(vsensedn{code})"]
        if np.any(up <= 0) or np.any(down <= 0):
            raise measure.MeasureError(f"pump code {code} gives UP {up} and DN {down} A")
        table[code] = (up, down)
    return np.asarray(levels), table


def pump_current(levels, table, code, voltage):
    """Mean of UP and DN at a control voltage, the current that sets the loop gain."""
    up, down = table[code]
    return float(np.interp(voltage, levels, 0.5 * (up + down)))


def filter_fit(where, folder):
    """R, C1 and C2 of pb_lpf at the corner, fitted to its impedance at vctrl with the preset off."""
    vmid = VMID_SHARE * where.vdd
    deck = sim.preamble(where) + f"""
VDD vdd 0 {where.vdd}
VMID vmid 0 {vmid:.5g}
VPRE preset 0 0
RHOLD vctrl vmid 1e12
IAC 0 vctrl DC 0 AC 1
XLPF vctrl preset vmid vdd 0 pb_lpf
"""
    vectors = ["real(v(vctrl))", "imag(v(vctrl))"]
    data = simulate(deck, folder, "filter", vectors, f".ac dec 6 10k 100meg")
    frequency = next(value for name, value in data.items() if name not in vectors)
    return linear.fit_filter(frequency, data[vectors[0]] + 1j * data[vectors[1]])


def delays(where, folder):
    """Delay of pb_div8 from a clock edge to FB, of pb_pfd from its input to the pump switch, and
    pb_pfd's overlap, with pb_cp as the PFD's load."""
    vdd = where.vdd
    period = 1 / 800e6
    reference = 10e-9
    # FB rises on the eighth clock edge after reset; REFCLK is placed 2 ns ahead of it.
    deck = sim.preamble(where) + f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {period / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})
VRST rst 0 PWL(0 {vdd} {period / 4:.6g} {vdd} {period / 4 + EDGE:.6g} 0)
XDIV clk rst fb vdd vss pb_div8
VREF ref 0 PULSE(0 {vdd} {3 * period:.6g} {EDGE:.3g} {EDGE:.3g} {reference / 2 - EDGE:.6g} {reference:.6g})
XPFD ref fb vdd vss up upb dn dnb vdd vss pb_pfd
XBIAS vdd vmid ibias ipwfd vbnring vdd vss pb_bias
XPWFD ipwfd ipwfd vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XCP up upb dn dnb vdd vss vss ibias vctrl vdd vss pb_cp
VCTRL vctrl 0 {VMID_SHARE * vdd:.5g}
"""
    step = period / 100
    vectors = ["v(clk)", "v(fb)", "v(ref)", "v(up)", "v(dn)"]
    data = simulate(deck, folder, "delays", vectors, f".tran {step:.4g} {3 * reference:.4g} 0 {step:.4g}", save=vectors)
    return delays_from(data, vdd)


def delays_from(data, vdd):
    """Divider delay, PFD delay from input edge to switch and the PFD's overlap (how long DN, the
    later switch, stays on before the reset clears both), in seconds."""
    t = data["time"]
    clocks = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    feedbacks = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    references = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    ups = measure.crossings(t, data["v(up)"], vdd / 2, "rise")
    downs = measure.crossings(t, data["v(dn)"], vdd / 2, "rise")
    ends = measure.crossings(t, data["v(dn)"], vdd / 2, "fall")
    if len(feedbacks) < 2 or not len(references) or not len(ups) or not len(downs):
        raise measure.MeasureError(f"{len(feedbacks)} FB, {len(references)} REFCLK, {len(ups)} UP and "
                                   f"{len(downs)} DN edges")
    divider = np.median([edge - clocks[clocks < edge][-1] for edge in feedbacks])
    up = np.median([rise - references[references < rise][-1] for rise in ups if np.any(references < rise)])
    down = np.median([rise - feedbacks[feedbacks < rise][-1] for rise in downs if np.any(feedbacks < rise)])
    widths = [ends[ends > rise][0] - rise for rise in downs if np.any(ends > rise)]
    if not widths:
        raise measure.MeasureError("no DN pulse ends")
    overlap = np.median(widths)
    if not (0 < divider < 2e-9 and 0 < up < 2e-9 and 0 < down < 2e-9 and 0 < overlap < 2e-9):
        raise measure.MeasureError(f"delays of {divider}, {up} and {down} s, overlap {overlap} s")
    return float(divider), float(0.5 * (up + down)), float(overlap)


# ----------------------------------------------------------------------
# Behavioural loop
# ----------------------------------------------------------------------

class Sequence:
    """Levels of the sequencer's outputs over time, written as PWL sources.

    Each signal starts at a level and changes at given times. This stands in for the logic until
    pentaband_ctrl runs in the deck through d_cosim."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.changes = {}

    def set(self, name, time, level):
        self.changes.setdefault(name, []).append((time, level))

    def source(self, name):
        changes = sorted(self.changes.get(name, [(0.0, 0)]))
        level = changes[0][1] if changes[0][0] <= 0 else 0
        points = [(0.0, level)]
        for time, value in changes:
            if time <= 0:
                points = [(0.0, value)]
                continue
            points += [(time, points[-1][1]), (time + EDGE, value)]
        text = " ".join(f"{t:.9g} {v * self.vdd:.4g}" for t, v in points)
        return f"V{name.upper()} {name} 0 PWL({text})"


def reference_pwl(vdd, period, first, stop):
    """REFCLK rising at first + k * period up to stop."""
    points, edge = [(0.0, 0.0)], first
    while edge < stop:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + period / 2, vdd), (edge + period / 2 + EDGE, 0.0)]
        edge += period
    return "PWL(" + " ".join(f"{t:.10g} {v:.4g}" for t, v in points) + ")"


def loop_deck(where, vco, pfd, control, reference, initial=None, gated=False):
    """Verilog-A oscillator, XSPICE PFD, divider and pump, and pb_lpf's kit R and C, with `control`
    making the nets preset, pfden, reflost, ringen, divrst, band0 to band3 and icp0 to icp2.

    vco["lines"] holds each band's frequency as a line in vctrl, (frequency at vmid, slope). The
    oscillator is set to 1 GHz per volt about zero and a behavioural source gives it the selected
    band's line as its control, so band[3:0] switches the frequency as in pb_ring."""
    vdd = where.vdd
    vmid = VMID_SHARE * vdd
    choice = "0"
    for band, (centre, slope) in enumerate(vco["lines"]):
        line = f"({centre - OSCILLATOR_BASE_HZ:.8g} + {slope:.6g} * (v(vctrl, vss) - {vmid:.5g}))"
        choice = line if band == 0 else f"(v(band{band - 1}, vss) > {vdd / 2:.4g} ? {line} : {choice})"
    lines = [
        sim.preamble(where),
        f'.include "{BEHAVIOURAL}"',
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        f"VMID vmid 0 {vmid:.5g}",
        *([f"VREF refraw 0 {reference}", "VGATE gate 0 DC 1", "BREF ref 0 v = v(refraw) * v(gate)"] if gated
          else [f"VREF ref 0 {reference}"]),
        *control,
        f"BTUNE tune 0 v = {choice} / {OSCILLATOR_GAIN:.6g}",
        "NVCO tune ringen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div4 vdd vss ringvco",
        f".model ringvco pb_vco f0={OSCILLATOR_BASE_HZ:.8g} v0=0 kv={OSCILLATOR_GAIN:.6g} "
        f"tdiv={vco['tdiv']:.4g} phase0={vco.get('phase0', 0.75):.6g} tfine=2p land=2",
        "BSD4 sd4 0 v = v(div4, vss) / v(vdd, vss)",
        "BSRST srst 0 v = v(divrst, vss) / v(vdd, vss)",
        "ADSENSE [sd4 srst] [dd4 drst] fbsense",
        "ATOGGLE dfbb dd4 NULL drst dfb dfbb fbflop",
        "ADRIVE [dfb] [afb] fbdrive",
        "BFB fb vss v = v(afb) * v(vdd, vss)",
        ".model fbsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        ".model fbflop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        ".model fbdrive dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)",
        f"XPFD ref fb pfden reflost up upb dn dnb vdd vss bhv_pfd tclock={pfd['tclock']:.4g} treset={pfd['treset']:.4g}",
        f"XCP up upb dn dnb icp0 icp1 icp2 ibias vctrl vdd vss bhv_cp iunit={pfd['unit']:.6g}",
        "XLPF vctrl preset vmid vdd vss pb_lpf",
    ]
    if initial is not None:
        lines.append(f".ic v(vctrl)={initial:.6g} v(xlpf.nz)={initial:.6g}")
    return "\n".join(lines) + "\n"


def sequence_control(sequence, code):
    """The Python sequence's sources and a fixed pump code."""
    names = ("preset", "pfden", "reflost", "ringen", "divrst", "band0", "band1", "band2", "band3")
    pump = [f"VICP{bit} icp{bit} 0 {sequence.vdd if (code >> bit) & 1 else 0}" for bit in range(3)]
    return [sequence.source(name) for name in names] + pump


def logic_control(where, code, reflost):
    """pentaband_logic through d_cosim, with CTRL = EN, CLK_EN, SEARCH_EN written on every PCLK edge,
    VC held at `code`, REFLOST from the PWL `reflost`, and slip from a lock window of LOCK_WINDOW_S:
    UP still high that long after REFCLK, or DN that long after FB."""
    vdd = where.vdd
    constants = ["hi", "hi", "hi"] + ["lo"] * 5 + ["lo"] * 5 + ["hi"] * 3 + \
                ["hi" if (code >> bit) & 1 else "lo" for bit in (3, 2, 1, 0)]
    digital = ["dpsel", "dpenable", "dpwrite"] + [f"dpaddr{bit}" for bit in range(4, -1, -1)] + \
              [f"dpwdata{bit}" for bit in range(7, -1, -1)] + ["dvc3", "dvc2", "dvc1", "dvc0"]
    outputs = ["den", "dring", "db3", "db2", "db1", "db0", "di2", "di1", "di0", "dpreset", "ddivrst", "dpfden",
               "dclken", "dlock"]
    nets = ["en", "ringen", "band3", "band2", "band1", "band0", "icp2", "icp1", "icp0", "preset", "divrst",
            "pfden", "clken", "lock"]
    return [
        f"VREFLOST reflost 0 {reflost}",
        "VHI hi 0 1",
        "VLO lo 0 0",
        "VPRESETN presetn 0 PWL(0 0 100n 0 101n 1)",
        "BSREF sref 0 v = v(ref, vss) / v(vdd, vss)",
        "BSLOST slost 0 v = v(reflost, vss) / v(vdd, vss)",
        "BSUP sup 0 v = v(up, vss) / v(vdd, vss)",
        "BSDN sdn 0 v = v(dn, vss) / v(vdd, vss)",
        f"ALGIN [sref slost sup sdn presetn {' '.join(constants)}] [dref dlost dup ddn dpresetn {' '.join(digital)}] lgsense",
        "APCLK 0 dpclk pclkosc",
        "AREFW dref drefw window",
        "AFBW dfb dfbw window",
        "ASLIPU dup drefw NULL NULL dslipu dslipub slipflop",
        "ASLIPD ddn dfbw NULL NULL dslipd dslipdb slipflop",
        "ASLIP [dslipu dslipd] dslip slipor",
        f"ALOGIC [dref dpclk dpresetn {' '.join(digital[:16])} {' '.join(digital[16:])} dlost dslip dfb]",
        f"+ [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpready den dmeasure ddetrst dring db3 db2 db1 db0 di2 di1 di0",
        "+ dpreset ddivrst dpfden dclken dlock] logic",
        f"ALGOUT [{' '.join(outputs)}] [{' '.join(nets)}] lgdrive",
        ".model lgsense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)",
        ".model pclkosc d_osc(cntl_array=[-1 1] freq_array=[25e6 25e6] init_phase=90 rise_delay=10p fall_delay=10p)",
        f".model window d_buffer(rise_delay={LOCK_WINDOW_S:.4g} fall_delay={LOCK_WINDOW_S:.4g})",
        ".model slipflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)",
        ".model slipor d_or(rise_delay=10p fall_delay=10p)",
        f'.model logic d_cosim(simulation="{COSIM}")',
        f".model lgdrive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)",
    ]


def loop_transient(stop, reference_hz):
    step = 1 / (8 * reference_hz) / 2
    return f".tran {step:.4g} {stop:.6g} 0 {step:.4g}"


def error_track(time, reference, feedback, vdd, after, period):
    """REFCLK edges after `after` and FB minus REFCLK at each, NaN where no FB edge lies within half
    a period."""
    references = measure.crossings(time, reference, vdd / 2, "rise")
    references = references[references > after]
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if not len(references):
        return references, np.array([])
    if not len(feedbacks):
        return references, np.full(len(references), np.nan)
    nearest = feedbacks[np.argmin(np.abs(feedbacks[None, :] - references[:, None]), axis=1)]
    errors = np.where(np.abs(nearest - references) < period / 2, nearest - references, np.nan)
    return references, errors


def band_lines(curves, vmid, band, target, scale=1.0, local=False):
    """Each band as a line in vctrl through its frequency at vmid, the one that the search counts.
    The locking band's line also passes through its lock point, so the pull-in from vmid needs the
    charge that the measured curve needs, or with local set, it is the tangent at the lock point.
    scale moves the locking band's curve, for a lock point set elsewhere in its window. Returns the
    lines and the lock voltage."""
    lines = [(curve.frequency(vmid), curve.gain(vmid)) for _, curve in sorted(curves.items())]
    lock = curves[band].voltage(target / scale)
    gain = scale * curves[band].gain(lock)
    if not local and abs(lock - vmid) > 0.02:
        gain = (target - scale * curves[band].frequency(vmid)) / (lock - vmid)
    lines[band] = (target + gain * (vmid - lock), gain)
    return lines, lock


def thermometer(sequence, band):
    for bit in range(4):
        sequence.set(f"band{bit}", 0, int(bit < band))


def searched_band(curves, vmid, reference_hz):
    counts = {band: search.count(curve.frequency(vmid), reference_hz) for band, curve in curves.items()}
    nearest = min(counts, key=lambda band: abs(counts[band] - search.COUNT_CYCLES))
    return search.search(nearest, counts)


class Driven(sim.Stepped):
    """A stepped run whose DC sources can be set between steps."""

    def set(self, source, value):
        self._send([f"alter {source} dc = {value:.6g}"])


def crossing_after(data, vector, vdd, after):
    edges = measure.crossings(data["time"], data[vector], vdd / 2, "rise")
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def logic_run(where, folder, name, vco, pfd, reference_hz, vc, chunk=100):
    """The logic through d_cosim from EN to LOCK, then a REFCLK stop of STOP_S and its return, to LOCK
    again. REFCLK is gated and REFLOST raised and cleared between steps, so the stop can follow the
    LOCK that the run itself gives. Returns the waveforms, the EN, LOCK, return and second LOCK times
    and the CPU seconds."""
    vdd, period = where.vdd, 1 / reference_hz
    first = 200e-9 + 0.25 * period
    bound = first + (BIAS_CYCLES + DETECTOR_CYCLES + PRESET_CYCLES + SEARCH_CYCLES + CLOSE_CYCLES
                     + 2 * TIMEOUT_CYCLES + LEAD_CYCLES + 100) * period + STOP_S
    deck = loop_deck(where, vco, pfd, logic_control(where, vc, "0"), reference_pwl(vdd, period, first, bound),
                     gated=True)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(en)", "v(lock)", "v(preset)", "v(reflost)",
               "v(band0)", "v(band1)", "v(band2)", "v(band3)"]
    run = Driven(deck, folder, name, vectors, loop_transient(bound, reference_hz), save=vectors, osdi=[OSDI])
    parts = []

    def advance(until):
        parts.append(run.advance(until))
        return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}

    def until_lock(after, limit):
        until = after + chunk * period
        while True:
            data = advance(min(until, limit))
            found = crossing_after(data, "v(lock)", vdd, after)
            if found is not None or until >= limit:
                return data, found
            until += chunk * period

    try:
        # EN to LOCK
        data, locked = until_lock(0.0, first + (BIAS_CYCLES + DETECTOR_CYCLES + PRESET_CYCLES + SEARCH_CYCLES
                                                + CLOSE_CYCLES + TIMEOUT_CYCLES + 50) * period)
        enabled = crossing_after(data, "v(en)", vdd, 0.0)
        if locked is None or enabled is None:
            raise measure.MeasureError(f"{name}: no LOCK within the time-out after EN")

        # stop in a low half of REFCLK, REFLOST after the detector's time-out, return in a high half
        # The step that found LOCK may have run on past it.
        cycle = math.ceil((max(locked + LEAD_CYCLES * period, data["time"][-1]) - first) / period)
        stopped = first + (cycle + 0.75) * period
        advance(stopped)
        run.set("vgate", 0)
        advance(stopped - 0.25 * period + REFLOST_S)
        run.set("vreflost", vdd)
        back = first + (cycle + math.ceil(STOP_S / period) + 1.25) * period
        advance(back)
        run.set("vgate", 1)
        run.set("vreflost", 0)
        data, relocked = until_lock(back, back + (CLOSE_CYCLES + TIMEOUT_CYCLES + 50) * period)
        if relocked is None:
            raise measure.MeasureError(f"{name}: no LOCK within the time-out after REFCLK returned")
        cpu = SPENT[name] = run.close()
    except BaseException:
        run.kill()
        raise
    return data, enabled, locked, back, relocked, cpu


def band_at(data, vdd, time):
    """Band that band[3:0] selects at a time, from its thermometer code."""
    index = int(np.searchsorted(data["time"], time))
    bits = [data[f"v(band{bit})"][min(index, len(data["time"]) - 1)] > vdd / 2 for bit in range(4)]
    if bits != sorted(bits, reverse=True):
        raise measure.MeasureError(f"band[3:0] is not thermometer coded: {bits}")
    return sum(bits)


def detector_code(reference_hz, network):
    """VC that the detector gives, from its typical thresholds moved by R·C at the corner, which the
    filter's fit gives for the same kit resistor and capacitor."""
    scale = network.r * network.c1 / (27e3 * 24.2e-12)
    ones = sum(1 / reference_hz > threshold * scale for threshold in DETECTOR_THRESHOLDS_S)
    return (1 << ones) - 1


def step_run(where, folder, vco, band, lock, gain, code, pfd, reference_hz=STEP_REFERENCE_HZ):
    """The transistor loop's start: vctrl STEP_OFFSET_V above lock and FB STEP_ERROR_S late at the
    first compared edge. The oscillator's start phase puts div4's first rising edge at 2 ns."""
    vdd, period = where.vdd, 1 / reference_hz
    fast = search.DIVIDE * reference_hz + gain * STEP_OFFSET_V
    vco = dict(vco, phase0=(4 + vco["tdiv"] * fast - 2e-9 * fast) % 4)
    second = 2e-9 + 8 / fast
    first = second - STEP_ERROR_S
    sequence = Sequence(vdd)
    thermometer(sequence, band)
    sequence.set("ringen", 0, 1)
    sequence.set("pfden", first - 2e-9, 1)
    deck = loop_deck(where, vco, pfd, sequence_control(sequence, code), reference_pwl(vdd, period, first, STEP_RUN_S + period),
                     initial=lock + STEP_OFFSET_V)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)"]
    data = simulate(deck, folder, "step", vectors, loop_transient(STEP_RUN_S, reference_hz), save=vectors, osdi=[OSDI])
    edges, errors = error_track(data["time"], data["v(ref)"], data["v(fb)"], vdd, first - 2e-9, period)
    if not len(edges) or np.any(np.isnan(errors)):
        raise measure.MeasureError("step run lost an FB edge")
    return edges - edges[0], errors, data, SPENT["step"]


# ----------------------------------------------------------------------
# Linear loop over every band
# ----------------------------------------------------------------------

def band_loops(curves, spans, levels, pumps, network, divider, pfd, codes):
    """Linear loop at both ends of every band's lock span and at its middle, with its pump code."""
    loops = []
    for band, (bottom, top) in sorted(spans.items()):
        for target in (bottom, math.sqrt(bottom * top), top):
            voltage = curves[band].voltage(target)
            current = pump_current(levels, pumps, codes[band], voltage)
            delay = 0.5 * search.DIVIDE / target + divider + pfd
            loops.append({"band": band, "lock_mhz": target / 1e6, "vctrl": voltage,
                          "kv": curves[band].gain(voltage), "current": current, "delay": delay,
                          "loop": linear.Loop(current, curves[band].gain(voltage), network, delay)})
    return loops


def main():
    where = sim.corner()
    folder = sim.workdir()
    with ThreadPoolExecutor(max_workers=RUNS) as pool, ThreadPoolExecutor(max_workers=1) as waiter:
        try:
            bench(where, folder, pool, waiter)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    sim.figure("cpu_s", sim.cpu_seconds())


def bench(where, folder, pool, waiter):
    """Every run of the bench, RUNS ngspice runs at a time: the blocks, then the noise budget beside
    the behavioural runs. The budget's ISF runs are the longest chain, so they are queued as soon as
    the tuning gives their lock point, ahead of the delays and the behavioural runs."""
    vdd = where.vdd
    vmid = VMID_SHARE * vdd

    # blocks
    tunings = {band: pool.submit(band_tuning, where, folder, band) for band in range(search.BANDS)}
    pumped = pool.submit(pump_currents, where, folder)
    fitted = pool.submit(filter_fit, where, folder)
    curves = {band: Tuning(*run.result()) for band, run in tunings.items()}
    tuned = {band: {"levels": list(curve.levels), "frequencies": list(curve.frequencies)}
             for band, curve in curves.items()}

    # written again in full at the end; a later failure still leaves the curves for the drift check
    (folder / "model.json").write_text(json.dumps({"corner": where.name, "vdd": vdd, "vmid": vmid,
                                                   "tuning": tuned}, indent=1))
    network = fitted.result()

    # noise budget at 800 MHz from a 100 MHz reference, in the step run's band and lock point
    band = searched_band(curves, vmid, STEP_REFERENCE_HZ)
    lines, lock = band_lines(curves, vmid, band, search.DIVIDE * STEP_REFERENCE_HZ, local=True)
    gain = lines[band][1]
    code = search.PUMP_CODE[band]
    queued = threading.Event()
    budgeted = waiter.submit(noise.budget, where, folder / "noise", band, lock, 2e-6 * (code + 1), network.r,
                             network.c1, network.c2, gain, reference_hz=STEP_REFERENCE_HZ, pool=pool, queued=queued)
    while not queued.wait(1.0):
        if budgeted.done():
            budgeted.result()
            raise noise.NoiseError("the noise budget ended before it queued its runs")
    delayed = pool.submit(delays, where, folder)

    levels, pumps = pumped.result()
    divider, pfd, overlap = delayed.result()
    spent = {name: sum(cpu for run, cpu in SPENT.items() if run.startswith(name))
             for name in ("tuning", "pump", "filter", "delays")}
    print("# CPU of the block runs, s: " + ", ".join(f"{name} {value:.0f}" for name, value in spent.items()))

    # behavioural loop with the logic
    cases = [(reference_hz, 1.0, f"loop{int(reference_hz / 1e6)}") for reference_hz in REFERENCES_HZ]
    if where.name == "ss":
        low, high = window(vdd)
        top = high - R12_SHARE * (high - low)
        cases.append((100e6, LOCK_HIGH_HZ / curves[search.BANDS - 1].frequency(top), "loop100_top"))
    behavioural = []
    for reference_hz, scale, name in cases:
        target = search.DIVIDE * reference_hz
        chosen = search.BANDS - 1 if scale != 1.0 else searched_band(curves, vmid, reference_hz)
        case_lines, case_lock = band_lines(curves, vmid, chosen, target, scale)
        case_code = search.PUMP_CODE[chosen]
        behaviour = {"tclock": pfd, "treset": overlap,
                     "unit": pump_current(levels, pumps, case_code, case_lock) / (case_code + 1)}
        vc = detector_code(reference_hz, network)
        run = pool.submit(logic_run, where, folder, name, {"lines": case_lines, "tdiv": divider}, behaviour,
                          reference_hz, vc)
        behavioural.append((reference_hz, name, chosen, case_lock, vc, run))

    # step response against the linear loop
    current = pump_current(levels, pumps, code, lock)
    behaviour = {"tclock": pfd, "treset": overlap, "unit": current / (code + 1)}
    stepped = pool.submit(step_run, where, folder, {"lines": lines, "tdiv": divider}, band, lock, gain, code, behaviour)

    # linear loop
    centres = [curves[band].frequency(vmid) for band in range(search.BANDS)]
    spans = lock_spans(centres)
    loops = band_loops(curves, spans, levels, pumps, network, divider, pfd, search.PUMP_CODE)
    for case in loops:
        loop = case["loop"]
        case |= {"crossover_mhz": loop.crossover_hz() / 1e6, "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
                 "margin_deg": loop.phase_margin_deg()}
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
    sim.figure("blocks_cpu_s", sum(spent.values()))

    print(f"# {'band':>4} {'code':>4} {'lock MHz':>9} {'vctrl V':>8} {'Kv MHz/V':>9} {'Icp uA':>7} "
          f"{'fc MHz':>7} {'BW MHz':>7} {'PM deg':>7}")
    for case in loops:
        print(f"# {case['band']:>4} {search.PUMP_CODE[case['band']]:>4} {case['lock_mhz']:>9.1f} {case['vctrl']:>8.3f} "
              f"{case['kv'] / 1e6:>9.1f} {case['current'] * 1e6:>7.2f} {case['crossover_mhz']:>7.3f} "
              f"{case['bandwidth_mhz']:>7.3f} {case['margin_deg']:>7.1f}")

    record = {
        "corner": where.name, "vdd": vdd, "vmid": vmid,
        "tuning": tuned,
        "spans": spans,
        "pump": {"levels": list(levels), "up": {code: list(pumps[code][0]) for code in CODES},
                 "dn": {code: list(pumps[code][1]) for code in CODES}},
        "filter": {"r": network.r, "c1": network.c1, "c2": network.c2},
        "divider_delay": divider, "pfd_delay": pfd, "pfd_overlap": overlap,
        "loops": [{key: value for key, value in case.items() if key != "loop"} for case in loops],
    }

    # behavioural runs in the order that they were queued
    runs, locks, relocks = {}, [], []
    for reference_hz, name, expected, case_lock, vc, run in behavioural:
        data, enabled, locked, back, relocked, cpu = run.result()
        locks.append(locked - enabled)
        relocks.append(relocked - back)
        runs[name] = reduced(data)
        chosen = band_at(data, vdd, relocked)
        if chosen != expected:
            raise measure.MeasureError(f"{name}: the logic locked in band {chosen}, not in band {expected} whose lock "
                                       "point the oscillator was fitted to")
        print(f"# {name}: {reference_hz / 1e6:.0f} MHz, VC {vc:04b}, band {chosen}, lock point {case_lock:.3f} V, "
              f"LOCK {(locked - enabled) * 1e6:.2f} us after EN, {(relocked - back) * 1e6:.2f} us after REFCLK "
              f"returned, {cpu:.0f} s of CPU")
    sim.figure("lock_us", max(locks) * 1e6)
    sim.figure("relock_us", max(relocks) * 1e6)

    edges, errors, data, cpu = stepped.result()
    behaviour = linear.settling(edges, errors)
    loop = linear.Loop(current, gain, network, 0.5 / STEP_REFERENCE_HZ + divider + pfd)
    model_edges, model_errors = linear.step_response(loop, STEP_REFERENCE_HZ, STEP_OFFSET_V, errors[0], STEP_RUN_S)
    expected = linear.settling(model_edges, model_errors)
    agreement = linear.agreement_pct(expected, behaviour)
    sim.figure("step_error_pct", agreement)
    print(f"# step from {errors[0] * 1e12:.0f} ps and {STEP_OFFSET_V * 1e3:.0f} mV: peak {behaviour[0] * 1e12:.0f} ps at "
          f"{behaviour[1] * 1e6:.3f} us, 2% at {behaviour[2] * 1e6:.3f} us; linear loop {expected[0] * 1e12:.0f} ps at "
          f"{expected[1] * 1e6:.3f} us, 2% at {expected[2] * 1e6:.3f} us; {cpu:.0f} s of CPU")

    budget = budgeted.result()
    noise.save(budget, folder / f"noise_budget_{where.name}.npz")
    sim.figure("jitter_ps", budget.jitter_ps)
    for source, value in budget.by_source.items():
        print(f"# jitter from {source}: {value:.2f} ps")
    sim.figure("noise_cpu_s", budget.cpu_s)

    record["step"] = {"edges": list(edges), "errors": list(errors), "model_edges": list(model_edges),
                      "model_errors": list(model_errors)}
    record["runs"] = runs
    (folder / "model.json").write_text(json.dumps(record, indent=1))


def reduced(data, points=4000):
    """Waveforms thinned to about `points` samples for the plots."""
    keep = max(1, len(data["time"]) // points)
    return {name: [float(value) for value in values[::keep]] for name, values in data.items()}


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
    for code in CODES:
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
    """Print the pump code of every band, chosen over the model records of the given runs."""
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
            print(f"model codes: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (sim.SimError, measure.MeasureError, linear.ModelError, noise.NoiseError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
