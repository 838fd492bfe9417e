# ----------------------------------------------------------------------
# sim.py   ngspice runs for the Pentaband benches
# ----------------------------------------------------------------------

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Kit paths used only outside signoff, for runs by hand
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["pb_bias", "pb_pwfd", "pb_ring", "pb_div8", "pb_pfd", "pb_cp", "pb_lpf", "pb_clkout", "pb_lockdet"]

ERROR = re.compile(r"(?im)^(?:error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|"
                   r".*could not find|.*unknown subckt|.*no such vector|.*simulation\(s\) aborted)")


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path


def corner():
    """The corner that signoff gives through the environment."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      os.environ.get("SIGNOFF_SEED", ""), header, netlist)
    except KeyError as missing:
        raise SimError(f"no {missing.args[0]} in the environment: run the bench through signoff") from None


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "scratch"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def preamble(where):
    """Models, temperature and cells for a deck, read from the corner's header and netlist."""
    return f'.include "{where.header}"\n.include "{where.netlist}"\n'


# ----------------------------------------------------------------------
# Plain decks
# ----------------------------------------------------------------------

DECKS = ROOT / "benches" / "decks"
_INCLUDE = re.compile(r'(?im)^\.include\s+"?(header|cells)\.spice"?[ \t]*$')
_PARAM = re.compile(r"(?im)^(\.param\s+)(\w+)(\s*=\s*)(\S+)")
_HAND_ONLY = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?|"
                        r"^\.(?:tran|dc|ac|op|noise)\b[^\n]*\n?|^\.end\b[^\n]*\n?")


def deck(name, where, **params):
    """Circuit of the plain deck benches/decks/NAME.cir for one run.

    A deck runs by hand in a signoff run folder, which holds header.spice (models, temperature and
    vdd of the corner) and cells.spice (the cells); here those two includes point at the corner's
    files instead, each keyword sets the value of the deck's .param of that name, and the lines that
    serve only a run by hand (its analysis, .control block and .end) are dropped, because the bench
    sets its own. A missing deck, a deck without both includes or a keyword that names no .param of
    the deck raises SimError.
    """
    path = DECKS / f"{name}.cir"
    if not path.exists():
        raise SimError(f"no deck {path}")
    text = path.read_text()
    found = {match[1].lower() for match in _INCLUDE.finditer(text)}
    if found != {"header", "cells"}:
        raise SimError(f"{path}: needs both '.include header.spice' and '.include cells.spice'")
    files = {"header": where.header, "cells": where.netlist}
    text = _INCLUDE.sub(lambda match: f'.include "{files[match[1].lower()]}"', text)
    unknown = set(params) - {match[2] for match in _PARAM.finditer(text)}
    if unknown:
        raise SimError(f"{path}: no .param {', '.join(sorted(unknown))}")

    def value(match):
        if match[2] not in params:
            return match[0]
        given = params[match[2]]
        return match[1] + match[2] + match[3] + (f"{given:.8g}" if isinstance(given, float) else str(given))

    return _HAND_ONLY.sub("", _PARAM.sub(value, text)).strip() + "\n"


def run(deck, folder, name, vectors, analysis, save=None, osdi=()):
    """Run one deck and return its vectors as arrays keyed by name, with 'time' or 'frequency' first.

    deck holds the circuit, analysis the .tran, .dc or .ac line, save the vectors to keep in memory
    (all of them if None) and osdi the compiled Verilog-A models to load. Any ngspice error, a missing
    vector, a non-finite value or an empty result raises SimError.
    """
    return finish(start(deck, folder, name, vectors, analysis, save, osdi))[0]


def read(path, vectors):
    """Columns of a wrdata file with one scale and vector names."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimError(f"{path}: unreadable value ({error})") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names):
        raise SimError(f"{path}: {len(table)} rows of {names}")
    if len(names) != len(vectors) + 1:
        raise SimError(f"{path}: columns {names} for vectors {vectors}")
    if not np.all(np.isfinite(table)):
        raise SimError(f"{path}: a value is not finite")
    result = {names[0]: table[:, 0]}
    result.update({vector: table[:, column + 1] for column, vector in enumerate(vectors)})
    return result


def cpu_seconds():
    """CPU of the bench so far, its own and that of every finished simulation, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def figure(name, value, digits=4):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def kit_cells(where, names):
    """Subcircuits of kit standard cells that a deck uses outside the listed cells and the netlist lacks."""
    library = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    if not library.exists():
        raise SimError(f"{library} is missing")
    have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", where.netlist.read_text()))
    have = {name.lower() for name in have}
    parts = {match[1].lower(): match[0] for match in
             re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library.read_text())}
    text = []
    for name in names:
        if name.lower() in have:
            continue
        if name.lower() not in parts:
            raise SimError(f"no kit cell {name}")
        text.append(parts[name.lower()])
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------
# Background and stepped runs
# ----------------------------------------------------------------------

def _deck_text(deck, name, analysis, save, osdi, commands):
    return "\n".join([
        f"* {name}",
        deck.strip(),
        *([".save " + " ".join(save)] if save else []),
        analysis,
        ".control",
        *[f"pre_osdi {Path(model).resolve()}" for model in osdi],
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *commands,
        ".endc",
        ".end",
        "",
    ])


def _reap(process):
    """Wait for one ngspice process and return its exit code and CPU seconds (user and system)."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _checked_log(folder, name, code):
    log = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = ERROR.search(log)
    if code != 0 or found:
        raise SimError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit ' + str(code)}); "
                       f"see {Path(folder) / (name + '.log')}")


def start(deck, folder, name, vectors, analysis, save=None, osdi=()):
    """Start one batch run as run() does, without waiting; finish() collects it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(_deck_text(deck, name, analysis, save, osdi, ["run", f"wrdata {data} " + " ".join(vectors)]))
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
    return {"process": process, "folder": folder, "name": name, "vectors": vectors}


def finish(job):
    """Wait for a run from start() and return its vectors and its CPU seconds."""
    code, cpu = _reap(job["process"])
    _checked_log(job["folder"], job["name"], code)
    return read(job["folder"] / f"{job['name']}.dat", job["vectors"]), cpu


class Stepped:
    """A transient driven step by step through ngspice's pipe mode.

    advance(until) runs on to the first time point after `until` and returns the points added since
    the last step; close() ends ngspice and returns its CPU seconds. Each step writes its points to a
    file and then a marker, so a step whose commands failed shows as a missing or garbled file.
    """

    PLOT = "tran1"

    def __init__(self, deck, folder, name, vectors, analysis, save=None, osdi=(), commands=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.vectors = list(vectors)
        self.rows = 0
        self.last = None
        self.steps = 0
        path = self.folder / f"{name}.sp"
        path.write_text(_deck_text(deck, name, analysis, save, osdi, list(commands)))
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)

    def _send(self, lines):
        try:
            self.process.stdin.write("\n".join(lines) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"{self.name}: ngspice left the pipe; see {self.folder / (self.name + '.log')}") from None

    def advance(self, until):
        self.steps += 1
        data = self.folder / f"{self.name}.step.dat"
        marker = self.folder / f"{self.name}.step{self.steps}.done"
        data.unlink(missing_ok=True)
        names = ["pb_t"] + [f"pb_v{index}" for index in range(len(self.vectors))]
        sources = ["time"] + self.vectors
        self._send([
            "delete all",
            f"stop when time > {until:.12g}",
            "run" if self.steps == 1 else "resume",
            "setplot new",
            *[f"let {new} = {self.PLOT}.{old}[{self.rows}, length({self.PLOT}.time) - 1]"
              for new, old in zip(names, sources)],
            f"wrdata {data}.tmp " + " ".join(names),
            "destroy",
            f"setplot {self.PLOT}",
            f"shell mv {data}.tmp {data}",
            f"shell touch {marker}",
        ])
        while not marker.exists():
            if self.process.poll() is not None:
                raise SimError(f"{self.name}: ngspice ended during step {self.steps}; "
                               f"see {self.folder / (self.name + '.log')}")
            time.sleep(0.02)
        marker.unlink()
        if not data.exists():
            raise SimError(f"{self.name}: step {self.steps} to {until:.6g} s wrote no points")
        part = read(data, names)
        times = part["pb_t"]
        if np.any(np.diff(times) <= 0) or (self.last is not None and times[0] <= self.last):
            raise SimError(f"{self.name}: step {self.steps} holds times out of order")
        if times[-1] <= until:
            raise SimError(f"{self.name}: step {self.steps} ended at {times[-1]:.6g} s, short of {until:.6g} s")
        self.rows += len(times)
        self.last = times[-1]
        return {"time": times} | {vector: part[new] for vector, new in zip(self.vectors, names[1:])}

    def alter(self, device, value):
        """Set the DC value of a source before the next step."""
        self._send([f"alter {device} dc = {value:.8g}"])

    def close(self):
        """End ngspice, check its log and return its CPU seconds."""
        try:
            self._send(["quit"])
            self.process.stdin.close()
        except (SimError, OSError):
            pass
        code, cpu = _reap(self.process)
        self.log.close()
        _checked_log(self.folder, self.name, code)
        return cpu

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()
