# ----------------------------------------------------------------------
# noise.py   Phase noise and jitter budget of the loop
# ----------------------------------------------------------------------

import math
import re
import subprocess
from concurrent.futures import Future
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pentaband import blocks, measure, ring, sim

REFERENCE_HZ = 100e6
DIVIDE       = 8
BAND_LOW_HZ  = 10e3
BAND_HIGH_HZ = 50e6

INSTANTS        = 16
KICKS           = 32
KICK_CHARGE_C   = 1e-15
KICK_WIDTH      = 0.01
CYCLES_PER_KICK = 2
SETTLE_CYCLES   = 50
RESTART_CYCLES  = 4
SETTLED_CYCLES  = 8
CREEP_CYCLES    = 10
# 100 steps a ring period would save a fifth of the settling and ISF runs' CPU but raised the budget
# by 0.11 ps at ss.
RING_STEPS      = 200
NOISE_POINTS    = 5
NOISE_LOW_HZ    = 1e3
NOISE_HIGH_HZ   = 1e8
EDGE_HIGH_HZ    = 1e11
GRID_POINTS     = 400

RING_NODES = ["n0", "n1", "n2", "n3", "p0", "p1", "p2", "p3"]
LOAD_CELL  = "sky130_fd_sc_hd__inv_2"
RECEIVER   = "sky130_fd_sc_hd__clkbuf_4"
STAGE      = "sky130_fd_sc_hd__inv_1"
FLICKER    = "1overf"
GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
              "corl", "flicker", "thermal"}

# Ring devices by role, from their instance names in pb_ring
ROLES = [("starving",  r"^xms\d[pn]$"),
         ("main",      r"^xm[ab]\d[pn]$"),
         ("latch",     r"^xm[lk]\d[pn]$"),
         ("band",      r"^xm(sw|ke)\d"),
         ("v-to-i",    r"^(xmv[np]|xrv[np]|xmve|xrfx|xmfd|xmfm|xmfl|xrfb|xmfbe|xmref|xmmir|xmdio|xmo[f]?[fpn])"),
         ("bias",      r"^bias\."),
         ("buffers",   r"^xm[12][np]ph")]


class NoiseError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} is {value}, not a positive number")


# ----------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------

def impedance(frequency, r, c1, c2):
    """Filter impedance at vctrl: C2 beside R in series with C1."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def open_loop(frequency, current, r, c1, c2, kv, divide=DIVIDE, delay=0.5 / REFERENCE_HZ):
    """G = Icp/2pi Z 2pi Kv/s / N exp(-s Td), phase at FB over phase at REF."""
    _positive(current=current, r=r, c1=c1, c2=c2, kv=kv, divide=divide)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return current * impedance(frequency, r, c1, c2) * kv / (divide * s) * np.exp(-s * delay)


def shaped(frequency, gain, reference_s2=0.0, pump_a2=0.0, control_v2=0.0, oscillator_rate=0.0,
           current=None, kv=None, output_hz=DIVIDE * REFERENCE_HZ, reference_hz=REFERENCE_HZ):
    """Output timing noise in s^2/Hz of each kind of source, one-sided.

    reference_s2 is timing noise at the PFD inputs (s^2/Hz), pump_a2 the pump's mean current noise
    (A^2/Hz), control_v2 open-circuit noise at vctrl (V^2/Hz) and oscillator_rate the ring's free-running
    timing-rate noise (1/Hz), whose timing noise is that over (2 pi f)^2.
    """
    f = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    low = np.abs(gain / (1 + gain)) ** 2
    high = np.abs(1 / (1 + gain)) ** 2
    out = low * np.asarray(reference_s2, dtype=float)
    if np.any(np.asarray(pump_a2) != 0):
        _positive(current=current)
        out = out + low * np.asarray(pump_a2, dtype=float) / (current * reference_hz) ** 2
    if np.any(np.asarray(control_v2) != 0):
        _positive(kv=kv)
        out = out + high * np.asarray(control_v2, dtype=float) * (kv / (2 * np.pi * f * output_hz)) ** 2
    out = out + high * np.asarray(oscillator_rate, dtype=float) / (2 * np.pi * f) ** 2
    return out


def integrated_ps(frequency, timing_s2, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter in ps of a one-sided timing spectrum over low to high, trapezoids in log f."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(timing_s2, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise NoiseError("spectrum and frequency do not match")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)) or np.any(np.diff(f) <= 0):
        raise NoiseError("spectrum holds a negative or non-finite value, or frequency does not rise")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    x = np.log(f[inside])
    y = s[inside] * f[inside]
    return math.sqrt(float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))) * 1e12


def dbc(timing_s2, output_hz=DIVIDE * REFERENCE_HZ):
    """Single-sideband phase noise in dBc/Hz of a timing spectrum at the output."""
    return 10 * np.log10(np.maximum((2 * np.pi * output_hz) ** 2 * np.asarray(timing_s2) / 2, 1e-300))


def loglog(frequency, points, values):
    """Interpolate a positive spectrum log-log; zeros stay zero."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("spectrum holds a negative or non-finite value")
    if np.all(values == 0):
        return np.zeros_like(np.asarray(frequency, dtype=float))
    logged = np.log(np.maximum(values, 1e-300))
    return np.exp(np.interp(np.log(frequency), np.log(points), logged))


# ----------------------------------------------------------------------
# Cyclostationary sums
# ----------------------------------------------------------------------

def ring_rate(contributions, instants):
    """Timing-rate noise (1/Hz) of the ring from ISF-weighted densities.

    contributions maps (device, instant) to (total, flicker) densities in 1/sqrt(Hz) at each
    frequency. White noise adds in power over the cycle. Flicker is slow, so its weighted current
    is averaged over the cycle in amplitude before squaring. ngspice gives no sign, so the average
    is of magnitudes, an upper bound where a device's weight changes sign within the cycle.
    Returns the total, and the white and flicker parts by device.
    """
    if instants < 1:
        raise NoiseError("no instants")
    devices = sorted({device for device, _ in contributions})
    seen = {instant for _, instant in contributions}
    if len(seen) != instants:
        raise NoiseError(f"densities at {len(seen)} instants, not {instants}")
    white, flicker = {}, {}
    for device in devices:
        rows = [contributions.get((device, instant)) for instant in range(instants)]
        if any(row is None for row in rows):
            raise NoiseError(f"{device} lacks an instant")
        total = np.array([row[0] for row in rows], dtype=float)
        slow = np.array([row[1] for row in rows], dtype=float)
        if np.any(slow > total * (1 + 1e-6)):
            raise NoiseError(f"{device}: flicker above the total")
        white[device] = np.mean(np.maximum(total ** 2 - slow ** 2, 0), axis=0)
        flicker[device] = np.mean(slow, axis=0) ** 2
    rate = sum(white.values()) + sum(flicker.values())
    return rate, white, flicker


def role(device):
    """Role of a ring device, by its schematic name; an extracted finger is keyed NAME/FINGER."""
    device = device.split("/")[0]
    for name, pattern in ROLES:
        if re.search(pattern, device):
            return name
    return "other"


def _devices(text, cell):
    """(instance, model, nets) of every kit device in one subcircuit of a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not found:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    body = re.sub(r"\n\+", " ", found[0]).split("\n")[1:-1]
    result = []
    for line in body:
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise NoiseError(f"{cell}: unreadable device line {line.strip()!r}")
        nets = [word.lower() for word in words[1:models[0]]]
        result.append((words[0].lower(), words[models[0]].lower(), nets))
    if not result:
        raise NoiseError(f"no devices in {cell}")
    return result


def _terminals(model, nets):
    """Nets of a device in a form that does not depend on which end is drain or source."""
    if len(nets) == 4:
        drain, gate, source, bulk = nets
        return model, gate, frozenset((drain, source)), bulk
    if len(nets) == 3:
        return model, frozenset(nets[:2]), nets[2]
    if len(nets) == 2:
        return model, tuple(nets)
    raise NoiseError(f"{model} with nets {nets}")


def schematic_names(netlist, schematic, cell="pb_ring"):
    """Schematic instance of every device of cell in netlist, found by model and nets, so that an
    extracted finger keeps its schematic device's role. A schematic netlist maps to itself."""
    known = {}
    for name, model, nets in _devices(schematic, cell):
        known.setdefault(_terminals(model, nets), name)
    result = {}
    for name, model, nets in _devices(netlist, cell):
        key = _terminals(model, nets)
        if key not in known:
            raise NoiseError(f"{cell} device {name} ({model} on {' '.join(nets)}) has no schematic device")
        result[name] = known[key] if known[key] == name else f"{known[key]}/{name}"
    return result


# ----------------------------------------------------------------------
# Ring sensitivity
# ----------------------------------------------------------------------

def _band(deck, name, band):
    """Deck with the pb_ring instance `name` (its phases suffixed as in the decks) set to a band."""
    suffix = {"XKICK": "k", "XQUIET": "q"}.get(name, "")
    phases = " ".join(f"ph{k}{suffix}" for k in range(8))
    return blocks.replaced(deck, name, f"{name} vc en {blocks.band_nets(band)} {phases} vdd low pb_ring")


def _code(deck, code, inputs):
    """Deck with pb_cp's code inputs set, its switch inputs and outputs kept."""
    icp = " ".join("vdd" if (code >> bit) & 1 else "low" for bit in range(3))
    return blocks.replaced(deck, "XCP", f"XCP {inputs} {icp} ibias_cp vctrl vdd low pb_cp")


def settle_deck(where, band, vctrl, period):
    """One ring on the bias, enabled at ENABLE_S and run to RESTART_CYCLES short of SETTLE_CYCLES,
    keeping only its last SETTLED_CYCLES cycles."""
    deck = _band(blocks.bench_deck("noise_settle", where, vctrl=f"{vctrl:.6g}"), "XKICK", band)
    deck += sim.kit_cells(where, [LOAD_CELL])
    stop = ring.ENABLE_S + (SETTLE_CYCLES - RESTART_CYCLES) * period
    step = period / RING_STEPS
    return deck, f".tran {step:.4g} {stop:.6g} {stop - SETTLED_CYCLES * period:.6g} {step:.4g}"


def settled_state(where, folder, band, vctrl, period):
    """Node voltages of the settled ring at the end of the settling run, its own period and the
    time from the end to its next rising edge, and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, analysis = settle_deck(where, band, vctrl, period)
    raw = folder / "settle.raw"
    raw.unlink(missing_ok=True)
    (folder / "settle.sp").write_text("\n".join([
        "* settle", deck.strip(), analysis, ".control", "set num_threads=1", "set filetype=binary", "run",
        f"write {raw}", ".endc", ".end", ""]))
    with open(folder / "settle.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "settle.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    code, cpu = sim._reap(process)
    sim._checked_log(folder, "settle", code)
    vectors = read_raw(raw)
    own, lead = settled_cycle(vectors, where.vdd / 2, period)
    return settled(vectors), own, lead, cpu


def settled_cycle(vectors, level, period):
    """Period of the settling run's ring over the kicks from its rising edges at n0, and the time
    from the end of the run to the next rising edge.

    At ss the period still creeps up by about 0.1 ps a cycle when the settling ends, and the creep
    carried on through the kicks, so the kicks slipped 0.07 of a cycle and left a 0.1 gap. Over the
    kicks the mean period came to CREEP_CYCLES cycles of the settling's last slope beyond its last
    period at ss and tt, so that is added."""
    if "time" not in vectors or "v(xkick.n0)" not in vectors:
        raise NoiseError("the settling run saved no time or no n0")
    time = vectors["time"]
    rises = measure.crossings(time, vectors["v(xkick.n0)"], level, "rise")
    if len(rises) < 4:
        raise NoiseError(f"the settled ring rose {len(rises)} times in its last cycles")
    periods = np.diff(rises)
    slope, last = np.polyfit(np.arange(len(periods)) - (len(periods) - 1), periods, 1)
    own = float(last + CREEP_CYCLES * slope)
    if abs(own / period - 1) > 0.15:
        raise NoiseError(f"settled ring runs at {1e-6 / own:.1f} MHz, not near {1e-6 / period:.1f} MHz")
    lead = float(rises[-1] + last - time[-1])
    if not 0 < lead <= own:
        raise NoiseError(f"settled ring's last rising edge is {(time[-1] - rises[-1]) * 1e12:.1f} ps before the end")
    return own, lead


def settled(vectors):
    """Last voltage of every node of the settling run's ring and its loads."""
    state = {name[2:-1]: float(value[-1]) for name, value in vectors.items()
             if re.fullmatch(r"v\((xkick\.[^#]*|xlkick_\d+\.[^#]*|(ph|load)\dk)\)", name)}
    if not any(name.startswith("xkick.") for name in state):
        raise NoiseError(f"the settling run saved no ring node: {sorted(state)[:5]}")
    return state


def initial_lines(state, rings):
    """.ic lines that start each ring named in rings (instance name and net suffix, as in the ISF
    deck) from the settled ring's state."""
    lines = []
    for name, suffix in rings:
        for node, value in sorted(state.items()):
            if node.startswith("xkick."):
                node = f"x{name}." + node[len("xkick."):]
            elif node.startswith("xlkick_"):
                node = f"xl{name}_" + node[len("xlkick_"):]
            elif re.fullmatch(r"(ph|load)\dk", node):
                node = node[:-1] + suffix
            else:
                continue
            lines.append(f".ic v({node})={value:.9g}")
    return lines


def kick_times(period, start, kicks=KICKS, cycles=CYCLES_PER_KICK):
    """Kick i lands (i + 0.5)/kicks of a period after the rising edge at start in its own group of
    cycles, so one run covers the cycle evenly when period is the ring's own."""
    return np.array([start + (i * cycles + (i + 0.5) / kicks) * period for i in range(kicks)])


def isf_deck(where, band, vctrl, period, state, own, lead):
    """Two equal rings started from the settled state, one of them kicked into n0 once every few
    of its own cycles (own), from the rising edge RESTART_CYCLES after the first one (lead)."""
    start = lead + (RESTART_CYCLES - 1) * own
    width = KICK_WIDTH * own
    peak = KICK_CHARGE_C / width
    points = ["0 0"]
    for t in kick_times(own, start):
        points += [f"{t - width:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + width:.6e} 0"]
    rings = [("kick", "k"), ("quiet", "q")]
    deck = blocks.bench_deck("noise_isf", where, vctrl=f"{vctrl:.6g}")
    for name, _ in rings:
        deck = _band(deck, f"X{name.upper()}", band)
    deck = blocks.replaced(deck, "IKICK", f"IKICK 0 xkick.n0 PWL({' '.join(points)})")
    deck += "\n".join(initial_lines(state, rings)) + "\n" + sim.kit_cells(where, [LOAD_CELL])
    stop = start + (KICKS * CYCLES_PER_KICK + 1) * own
    step = period / RING_STEPS
    return deck, f".tran {step:.4g} {stop:.6g} 0 {step:.4g}", start


def shifts(time, kicked, quiet, level, kicks, period):
    """Timing shift in s of the kicked ring after each kick, from n0's crossings of both edges
    in the last cycle before the next kick, minus the shift before it."""
    kicked_edges, quiet_edges = paired(measure.crossings(time, kicked, level, "both"),
                                       measure.crossings(time, quiet, level, "both"), period)
    lag = kicked_edges - quiet_edges
    if np.max(np.abs(lag)) > period / 4:
        raise NoiseError("kicked ring drifted more than a quarter period from the quiet one")
    marks = list(kicks) + [kicks[-1] + CYCLES_PER_KICK * period]
    held = []
    for mark in marks:
        window = (quiet_edges > mark - 1.2 * period) & (quiet_edges < mark - 0.1 * period)
        if window.sum() < 2:
            raise NoiseError(f"no crossings before {mark:.4g} s")
        held.append(np.mean(lag[window]))
    return np.diff(held)


def paired(kicked, quiet, period):
    """Crossings of the kicked and quiet rings in pairs. The kicked ring ends shifted, so one ring can
    cross just before the run's end where the other crosses just after it; that lone last crossing
    is dropped. Any other difference in count fails."""
    if len(kicked) == len(quiet) + 1 and len(quiet) and kicked[-1] - quiet[-1] > period / 4:
        kicked = kicked[:-1]
    elif len(quiet) == len(kicked) + 1 and len(kicked) and quiet[-1] - kicked[-1] > period / 4:
        quiet = quiet[:-1]
    if len(kicked) != len(quiet) or len(quiet) < 4:
        raise NoiseError(f"kicked ring has {len(kicked)} crossings, the quiet one {len(quiet)}")
    return kicked, quiet


def phases_of(times, rises, period):
    """Position of each time within its cycle, 0 to 1, from the last rising crossing before it."""
    rises = np.asarray(rises)
    out = []
    for t in times:
        before = rises[rises <= t]
        if not len(before):
            raise NoiseError(f"no rising edge before {t:.4g} s")
        out.append(((t - before[-1]) / period) % 1.0)
    return np.array(out)


def widest_gap(phases):
    """Largest distance between neighbouring phases (0 to 1) round the cycle."""
    order = np.sort(np.asarray(phases) % 1.0)
    if not len(order):
        raise NoiseError("no phases")
    return float(np.max(np.diff(np.concatenate([order, order[:1] + 1]))))


def periodic(phase, points, values):
    """Linear interpolation of a function of phase (0 to 1) sampled at points, wrapping round."""
    order = np.argsort(points)
    x = np.asarray(points)[order]
    y = np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(phase) % 1.0, x, y)


@dataclass
class Sensitivity:
    period: float
    phases: np.ndarray
    per_coulomb: np.ndarray
    lags: dict
    instants: dict
    cpu_s: float

    def weight(self, node, phase):
        """s/C of a charge into node at a phase of n0's cycle, from n0's own by the node's lag."""
        return periodic(phase - self.lags[node], self.phases, self.per_coulomb)


def sensitivity(where, folder, band, vctrl, hz):
    """Impulse sensitivity of the ring at (band, vctrl) from one kicked transient, with the node
    voltages at INSTANTS points of one quiet cycle."""
    period = 1 / hz

    # The ring's bias takes about 50 cycles to settle after en (at ss the budget read 9.0 ps after
    # 12 cycles, against 16.2 ps settled), so one ring settles alone and both rings start from its
    # state. The kicks are spaced by the settled ring's own period, not the nominal one, because the
    # ISF is sharp: at the nominal spacing 32 kicks fell on as few as 16 phases at tt, and where
    # they fell moved the jitter by up to 0.5 ps.
    state, cycle, lead, spent = settled_state(where, folder, band, vctrl, period)
    deck, analysis, start = isf_deck(where, band, vctrl, period, state, cycle, lead)
    vectors = ["v(xkick.n0)"] + [f"v(xquiet.{node})" for node in RING_NODES]
    waves, cpu = sim.finish(sim.start(deck, folder, "isf", vectors, analysis, save=vectors))
    spent += cpu
    t = waves["time"]
    level = where.vdd / 2
    quiet = waves["v(xquiet.n0)"]
    rises = measure.crossings(t, quiet, level, "rise")
    running = rises[rises > start]
    if len(running) < 8:
        raise NoiseError(f"ring in band {band} at {vctrl:.3f} V did not run through the kicks")

    # The quiet ring is never kicked, so its own period over the kicks sets the phases.
    periods = np.diff(running)
    quarter = len(periods) // 4
    measured = float(np.mean(periods))
    drift = abs(np.mean(periods[-quarter:]) / np.mean(periods[:quarter]) - 1)
    if drift > 0.02:
        raise NoiseError(f"ring period drifts by {drift * 100:.2f}% over the kicks, so it had not settled")
    if abs(measured * hz - 1) > 0.15:
        raise NoiseError(f"ring runs at {1e-6 / measured:.1f} MHz, not near {hz / 1e6:.1f} MHz")
    kicks = kick_times(cycle, start)
    moved = shifts(t, waves["v(xkick.n0)"], quiet, level, kicks, measured)
    phases = phases_of(kicks, rises, measured)
    if widest_gap(phases) > 1.5 / KICKS:
        raise NoiseError(f"kicks leave {widest_gap(phases):.3f} of the cycle unsampled, not 1/{KICKS}")

    # node lags and voltages over a late quiet cycle
    origin = running[-3]
    lags = {}
    for node in RING_NODES:
        own = measure.crossings(t, waves[f"v(xquiet.{node})"], level, "rise")
        own = own[own >= origin]
        if not len(own):
            raise NoiseError(f"{node} does not swing")
        lags[node] = ((own[0] - origin) / measured) % 1.0
    times = origin + np.arange(INSTANTS) / INSTANTS * measured
    instants = {node: np.interp(times, t, waves[f"v(xquiet.{node})"]) for node in RING_NODES}
    return Sensitivity(measured, phases, moved / KICK_CHARGE_C, lags, instants, spent)


# ----------------------------------------------------------------------
# Small-signal noise runs
# ----------------------------------------------------------------------

def noise_run(deck, folder, name, output, source, low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ, points=NOISE_POINTS):
    """One .noise run; returns frequency and every density of the noise1 plot in V/sqrt(Hz), and
    its CPU seconds.

    The run asks for the Sparse solver by name, because KLU breaks .noise.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join([
        f"* {name}", deck.strip(), ".options sparse", ".control", "set num_threads=1", "set filetype=binary",
        f"noise {output} {source} dec {points} {low:.6g} {high:.6g} 1",
        "setplot noise1", f"write {raw}", ".endc", ".end", ""]))
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    code, cpu = sim._reap(process)
    sim._checked_log(folder, name, code)
    return read_raw(raw), cpu


def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, keyed by name, 'frequency' first."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    rows = re.search(r"No\. Points:\s*(\d+)", header)
    if not (count and rows) or "complex" in header.split("Variables:")[0].lower():
        raise NoiseError(f"{path}: header without sizes, or complex data")
    count, rows = int(count[1]), int(rows[1])
    block = header.split("Variables:\n", 1)[1] if "Variables:\n" in header else ""
    names = [line.split()[1] for line in block.strip().split("\n") if len(line.split()) >= 3]
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + 8:]
    if len(body) % 8:
        raise NoiseError(f"{path}: binary data of {len(body)} bytes is cut short")
    values = np.frombuffer(body, dtype="<f8")
    if values.size != count * rows or rows < 2:
        raise NoiseError(f"{path}: {values.size} values for {count} variables of {rows} points")
    table = values.reshape(rows, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def devices(vectors):
    """(total, flicker) density of every noisy element, keyed by its instance path.

    MOSFETs list their generators after a dot (name.1overf, name.id), resistors after an underscore
    (name_1overf, name_thermal). An element with no flicker generator gets zero flicker.
    """
    totals, slow = {}, {}
    for name, value in vectors.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        path = name[len("onoise") + 1:]
        head, separator, tail = max(path.rpartition("."), path.rpartition("_"), key=lambda part: len(part[0]))
        if separator and tail in GENERATORS:
            if tail == FLICKER:
                slow[head] = value
            continue
        totals[path] = value
    if not totals:
        raise NoiseError("no device densities in the noise plot")
    for head in slow:
        if head not in totals:
            raise NoiseError(f"flicker of {head} without its total")
    return {path: (value, slow.get(path, np.zeros_like(value))) for path, value in totals.items()}


def instance(path):
    """Instance names of a device path between the element letter and the kit model name."""
    parts = path.split(".")
    if len(parts) < 2:
        raise NoiseError(f"device path {path}")
    parts = parts[1:]
    if parts[-1].startswith("msky130"):
        parts = parts[:-1]
    return parts


# ----------------------------------------------------------------------
# Ring noise
# ----------------------------------------------------------------------

def ring_noise_deck(where, band, vctrl, found, instant):
    """Ring and bias with every ring node held at its voltage of one instant, and an output that
    sums each node's short-circuit noise current times its sensitivity there."""
    phase = instant / INSTANTS
    values = {"vctrl": f"{vctrl:.6g}"}
    for k, node in enumerate(RING_NODES):
        values[f"level{k}"] = f"{found.instants[node][instant]:.6g}"
        values[f"weight{k}"] = f"{float(found.weight(node, phase)):.6e}"
    return _band(blocks.bench_deck("noise_ring", where, **values), "XR", band)


def ring_noise(where, folder, band, vctrl, found, pool=None):
    """Timing-rate density of the ring, its white and flicker parts by device, and the CPU seconds.

    Each instant is its own run, because ngspice slows with the square of the count of noise
    vectors in one plot.
    """
    pool = pool or Inline()
    names = schematic_names(where.netlist.read_text(), (sim.ROOT / "spice" / "pb_ring.spice").read_text())
    runs = [pool.submit(noise_run, ring_noise_deck(where, band, vctrl, found, instant), folder,
                        f"ring_noise{instant}", "v(sum)", "VC") for instant in range(INSTANTS)]
    table = {}
    frequency = None
    spent = 0.0
    for instant, run in enumerate(runs):
        vectors, cpu = run.result()
        spent += cpu
        if frequency is None:
            frequency = vectors["frequency"]
        elif not np.allclose(frequency, vectors["frequency"]):
            raise NoiseError("ring noise runs differ in frequency")
        for path, densities in devices(vectors).items():
            parts = instance(path)
            if parts[0] == "xr" and len(parts) > 1:
                if parts[1] not in names:
                    raise NoiseError(f"noise from {path}, a device that pb_ring does not hold")
                name = ".".join([names[parts[1]], *parts[2:]])
            elif parts[0] in ("xbias", "xmcp", "xmpw"):
                name = "bias." + ".".join(parts)
            else:
                raise NoiseError(f"noise from {path}, outside ring and bias")
            table[(name, instant)] = densities
    rate, white, flicker = ring_rate(table, INSTANTS)
    return frequency, rate, white, flicker, spent


# ----------------------------------------------------------------------
# Pump and filter
# ----------------------------------------------------------------------

def pump_deck(where, vctrl, code):
    """Pump with UP and DN both on, as in the reset overlap, into vctrl held at its lock voltage."""
    return _code(blocks.bench_deck("noise_pump", where, vctrl=f"{vctrl:.6g}"), code, "vdd low vdd low")


def filter_deck(where, vctrl):
    """pb_lpf with the preset off; vctrl is held only by a noiseless 1 Tohm to its lock voltage."""
    return blocks.bench_deck("noise_filter", where, vctrl=f"{vctrl:.6g}")


def split(vectors):
    """Flicker and white power densities of a whole noise plot."""
    parts = list(devices(vectors).values())
    slow = sum(flicker ** 2 for _, flicker in parts)
    white = sum(np.maximum(total ** 2 - flicker ** 2, 0) for total, flicker in parts)
    return slow, white


# ----------------------------------------------------------------------
# Edges of the reference path
# ----------------------------------------------------------------------

def _with_kit(deck, where, names):
    """Deck with the kit cell library of a run by hand replaced by the kit cells that the netlist lacks."""
    deck, count = re.subn(r'(?m)^\.include\s+"\$PDK_ROOT/[^"\n]*/sky130_fd_sc_hd\.spice"[ \t]*\n', "", deck)
    if count != 1:
        raise NoiseError("the deck holds no single include of the kit cell library")
    return deck + sim.kit_cells(where, names)


def _level(where, level):
    return f"{level if level is not None else where.vdd / 2:.12g}"


def edge_deck(where, level=None, tran=False):
    """REFCLK through 50 ohm into the receiver (two clkbuf_4 as in pb_core), then two kit inv_1."""
    deck = blocks.bench_deck("noise_receiver", where, level=_level(where, level))
    if tran:
        period = 1 / REFERENCE_HZ
        deck = blocks.replaced(deck, "VIN", f"VIN src 0 PULSE(0 {where.vdd} 1n 200p 200p "
                                            f"{period / 2 - 200e-12:.6g} {period:.6g})")
    return _with_kit(deck, where, [RECEIVER, STAGE])


def stage_deck(where, level=None):
    """One kit inv_1 driven straight from the source and loaded by another, as a stage inside a flop."""
    return blocks.bench_deck("noise_stage", where, level=_level(where, level)) + sim.kit_cells(where, [STAGE])


def slew(time, wave, level):
    """Mean |dV/dt| at the rising crossings of level, in V/s."""
    t = np.asarray(time)
    v = np.asarray(wave)
    edges = measure.crossings(t, v, level, "rise")
    if not len(edges):
        raise NoiseError("no rising edge to take a slew from")
    slope = np.gradient(v, t)
    return float(np.mean(np.interp(edges, t, slope)))


def trip(where, folder, name, deck_of, output):
    """Input level at which output crosses half the supply: a coarse DC sweep, then a fine one
    around its crossing, because the receiver's gain is near 10^4."""
    vdd = where.vdd
    low, high = 0.0, vdd
    spent = 0.0
    for attempt in range(3):
        step = (high - low) / 400
        data, cpu = sim.finish(sim.start(deck_of(None), folder, f"{name}{attempt}", [f"v({output})"],
                                         f".dc VIN {low:.12g} {high:.12g} {step:.6g}"))
        spent += cpu
        levels = data[next(iter(data))]
        crossing = measure.crossings(levels, data[f"v({output})"], vdd / 2, "both")
        if len(crossing) != 1:
            raise NoiseError(f"{output} crosses half the supply {len(crossing)} times in the sweep")
        low, high = crossing[0] - 2 * step, crossing[0] + 2 * step
    return float(crossing[0]), spent


def edge_noise(where, folder, name, deck_of, output):
    """Noise plot of an edge path at its trip level, and the CPU seconds of its runs."""
    level, spent = trip(where, folder, f"{name}_trip", deck_of, output)
    plot, cpu = noise_run(deck_of(level), folder, f"{name}_noise", f"v({output})", "VIN", high=EDGE_HIGH_HZ)
    return plot, spent + cpu


def edge_slews(where, folder, reference_hz):
    """Slew of REFCLK and of a flop stage at half the supply, and the CPU seconds of the run."""
    waves, cpu = sim.finish(sim.start(edge_deck(where, tran=True), folder, "edges", ["v(refclk)", "v(s0)"],
                                      f".tran 2p {2 / reference_hz + 1e-9:.6g} 0 2p", save=["v(refclk)", "v(s0)"]))
    return slew(waves["time"], waves["v(refclk)"], where.vdd / 2), slew(waves["time"], waves["v(s0)"], where.vdd / 2), cpu


def edge_timing(vectors, count, slope, reference_hz=REFERENCE_HZ):
    """Timing noise (s^2/Hz, one-sided) of edges at reference_hz from a noise plot taken at the
    input's trip level: flicker is slow and moves the crossing directly, white noise is sampled
    once an edge over the stage's own bandwidth. Both are referred to the input by the low-frequency
    gain and turned into time by the input's slew."""
    frequency = vectors["frequency"]
    gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    slow, white = split(vectors)
    variance = float(np.sum(np.diff(frequency) * (white[1:] + white[:-1]) / 2)) / (gain * slope) ** 2
    return frequency, slow / (gain * slope) ** 2 * count, np.full_like(frequency, 2 * variance / reference_hz) * count


def overlap(where, folder, vctrl, code):
    """Width of the UP pulse with REF and FB edges together: the time the pump is on in lock."""
    vdd = where.vdd
    period = 1 / REFERENCE_HZ
    deck = _with_kit(_code(blocks.bench_deck("noise_overlap", where, vctrl=f"{vctrl:.6g}"), code, "up upb dn dnb"), where,
                     [RECEIVER])
    # two pulses after the first cycle
    step = 10e-12
    data, cpu = sim.finish(sim.start(deck, folder, "overlap", ["v(up)", "v(dn)"],
                                     f".tran {step} {2 * period + 3e-9:.6g} 0 {step}", save=["v(up)", "v(dn)"]))
    widths = []
    for wave in ("v(up)", "v(dn)"):
        rises = measure.crossings(data["time"], data[wave], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data[wave], vdd / 2, "fall")
        late = rises[rises > period]
        if len(late) < 2:
            raise NoiseError(f"{wave} made {len(late)} pulses after the first cycle")
        widths += [falls[falls > start][0] - start for start in late]
    return float(np.mean(widths)), cpu


# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

PFD_STAGES     = 12
DIVIDER_STAGES = 11
SOURCES        = ["ring", "pump", "filter", "receiver", "pfd", "divider"]
SIGNAL_ROLES   = ("main", "latch")


@dataclass
class Budget:
    """Integrated jitter and output phase noise of the loop by source, at one corner."""

    jitter_ps: float
    by_source: dict
    frequency: np.ndarray
    timing: dict
    ring_by_role: dict
    ring_by_device: dict
    ring_free_dbc_1mhz: float
    ring_hz: float
    overlap_s: float
    crossover_hz: float
    cpu_s: float
    ring_flicker_ps: float = 0.0
    signal_flicker_ps: float = 0.0
    isf_cpu_s: float = 0.0

    def phase_noise_dbc(self, source):
        return dbc(self.timing[source])


class Inline:
    """Stands in for an executor by running each call as it is submitted."""

    def submit(self, call, *args, **kwargs):
        future = Future()
        try:
            future.set_result(call(*args, **kwargs))
        except Exception as error:
            future.set_exception(error)
        return future


def budget(where, folder, band, vctrl, code, current, r, c1, c2, kv, delay, divide=DIVIDE, reference_hz=REFERENCE_HZ,
           pool=None, queued=None):
    """Jitter budget of the loop locked in `band` at `vctrl`, at the corner `where`.

    code is the pump's icp and current its measured current in A at the lock point, r, c1 and c2
    pb_lpf's values in ohm and F, kv the ring's gain at the lock point in Hz/V, delay the loop's
    delay in s (half a reference period and the divider's and PFD's own) and divide the feedback
    ratio. Every figure is an estimate from simulated sensitivity and device noise: ngspice devices
    are silent in transient. The runs go through pool (an executor) when one is given, the ISF
    transient first, and queued (an Event) is set once the runs that need no ISF are queued too.
    """
    _positive(vctrl=vctrl, current=current, r=r, c1=c1, c2=c2, kv=kv, divide=divide, reference_hz=reference_hz)
    if not (np.isfinite(delay) and delay >= 0):
        raise NoiseError(f"loop delay {delay}")
    if not 0 <= code <= 7 or int(code) != code:
        raise NoiseError(f"pump code {code}")
    if not 0 <= band < ring.BANDS or int(band) != band:
        raise NoiseError(f"band {band}")
    if not vctrl < where.vdd:
        raise NoiseError(f"vctrl {vctrl} V is not below the supply")
    for path in (where.header, where.netlist):
        if not Path(path).exists():
            raise NoiseError(f"{path} is missing")
    folder = Path(folder)
    pool = pool or Inline()
    output_hz = divide * reference_hz
    grid = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, GRID_POINTS)
    gain = open_loop(grid, current, r, c1, c2, kv, divide, delay)

    # runs
    kicked = pool.submit(sensitivity, where, folder, band, vctrl, output_hz)
    pumped = pool.submit(overlap, where, folder, vctrl, code)
    pump_plot = pool.submit(noise_run, pump_deck(where, vctrl, code), folder, "pump_noise", "v(sum)", "VCT")
    filter_plot = pool.submit(noise_run, filter_deck(where, vctrl), folder, "filter_noise", "v(vctrl)", "VLOCK")
    slews = pool.submit(edge_slews, where, folder, reference_hz)
    receiver_plot = pool.submit(edge_noise, where, folder, "receiver", lambda value: edge_deck(where, value), "ref")
    stage_plot = pool.submit(edge_noise, where, folder, "stage", lambda value: stage_deck(where, value), "s1")
    if queued is not None:
        queued.set()
    found = kicked.result()
    points, _, white, flicker, spent = ring_noise(where, folder, band, vctrl, found, pool)
    spent += found.cpu_s

    # ring
    by_device = {}
    for device in white:
        rate = loglog(grid, points, white[device] + flicker[device])
        by_device[device] = shaped(grid, gain, oscillator_rate=rate)
    ring_timing = sum(by_device.values())
    flicker_timing = sum(shaped(grid, gain, oscillator_rate=loglog(grid, points, flicker[device]))
                         for device in flicker)
    signal_timing = sum(shaped(grid, gain, oscillator_rate=loglog(grid, points, flicker[device]))
                        for device in flicker if role(device) in SIGNAL_ROLES)
    free_rate = sum(white.values()) + sum(flicker.values())
    free_dbc = float(dbc(loglog([1e6], points, free_rate) / (2 * np.pi * 1e6) ** 2, output_hz)[0])

    # pump, on only over the reset overlap
    width, cpu = pumped.result()
    spent += cpu
    share = width * reference_hz
    pump, cpu = pump_plot.result()
    spent += cpu
    slow, fast = split(pump)
    pump_a2 = loglog(grid, pump["frequency"], fast) * share + loglog(grid, pump["frequency"], slow) * share ** 2

    # filter
    lpf, cpu = filter_plot.result()
    spent += cpu
    control_v2 = loglog(grid, lpf["frequency"], lpf["onoise_spectrum"] ** 2)

    # receiver and the stages of the PFD and divider flops
    input_slew, stage_slew, cpu = slews.result()
    receiver, receiver_cpu = receiver_plot.result()
    stage, stage_cpu = stage_plot.result()
    spent += cpu + receiver_cpu + stage_cpu
    edges = {}
    for name, plot, count, rate in (("receiver", receiver, 1, input_slew), ("pfd", stage, PFD_STAGES, stage_slew),
                                    ("divider", stage, DIVIDER_STAGES, stage_slew)):
        points_hz, slow_s2, white_s2 = edge_timing(plot, count, rate, reference_hz)
        edges[name] = loglog(grid, points_hz, slow_s2) + loglog(grid, points_hz, white_s2)

    timing = {"ring": ring_timing,
              "pump": shaped(grid, gain, pump_a2=pump_a2, current=current, reference_hz=reference_hz),
              "filter": shaped(grid, gain, control_v2=control_v2, kv=kv, output_hz=output_hz),
              **{name: shaped(grid, gain, reference_s2=value) for name, value in edges.items()}}
    by_source = {name: integrated_ps(grid, value) for name, value in timing.items()}
    total = integrated_ps(grid, sum(timing.values()))
    roles = {}
    for device, value in by_device.items():
        roles[role(device)] = roles.get(role(device), 0) + value
    crossover = float(grid[np.argmin(np.abs(np.abs(gain) - 1))])
    return Budget(total, by_source, grid, timing,
                  {name: integrated_ps(grid, value) for name, value in roles.items()},
                  {device: integrated_ps(grid, value) for device, value in by_device.items()},
                  free_dbc, 1 / found.period, width, crossover, spent,
                  integrated_ps(grid, flicker_timing), integrated_ps(grid, signal_timing), found.cpu_s)


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def plot(result, path, title="Pentaband phase noise by source"):
    """PNG of the output phase noise of every source and their sum."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for source in SOURCES:
        axes.semilogx(result.frequency, result.phase_noise_dbc(source),
                      label=f"{source} ({result.by_source[source]:.2f} ps)")
    axes.semilogx(result.frequency, dbc(sum(result.timing.values())), "k--", linewidth=1.5,
                  label=f"total ({result.jitter_ps:.2f} ps)")
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(-180, -60)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return Path(path)


def save(result, path):
    """Spectra and figures of a budget, for plotting after the run."""
    np.savez(path, frequency=result.frequency, jitter_ps=result.jitter_ps,
             sources=np.array(list(result.timing)), timing=np.array([result.timing[name] for name in result.timing]),
             by_source=np.array([result.by_source[name] for name in result.timing]))


def load(path):
    """A budget written by save(), with the figures that the plot needs."""
    try:
        data = np.load(path)
        sources = [str(name) for name in data["sources"]]
        timing = dict(zip(sources, data["timing"]))
        by_source = dict(zip(sources, (float(value) for value in data["by_source"])))
        frequency, jitter = data["frequency"], float(data["jitter_ps"])
    except (OSError, KeyError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if set(sources) != set(SOURCES) or any(len(value) != len(frequency) for value in timing.values()):
        raise NoiseError(f"{path}: sources {sources} or spectra do not match")
    return Budget(jitter, by_source, frequency, timing, {}, {}, float("nan"), float("nan"), float("nan"),
                  float("nan"), float("nan"))


def plot_runs(folder, out):
    """Plot every saved budget under folder (the sign-off run) into out, one PNG a corner."""
    found = sorted(Path(folder).rglob("noise_budget_*.npz"))
    if not found:
        raise NoiseError(f"no saved noise budget under {folder}")
    written = []
    for path in found:
        corner = path.stem.removeprefix("noise_budget_")
        written.append(plot(load(path), Path(out) / f"phase_noise_{corner}.png",
                            f"Pentaband phase noise by source, {corner} (model estimate)"))
    return written


if __name__ == "__main__":
    import sys

    try:
        for written in plot_runs(*(sys.argv[1:3] if len(sys.argv) >= 3 else ("build/signoff", "build/plots"))):
            print(written)
    except NoiseError as error:
        print(f"noise plot: {error}", file=sys.stderr)
        sys.exit(1)
