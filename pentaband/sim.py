# ----------------------------------------------------------------------
# sim.py   ngspice runs for the Pentaband benches
# ----------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Kit paths used only outside signoff, for runs by hand
KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["pb_bias", "pb_pwfd", "pb_ring", "pb_div8", "pb_pfd", "pb_cp", "pb_lpf", "pb_clkout"]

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


def run(deck, folder, name, vectors, analysis, save=None, osdi=()):
    """Run one deck and return its vectors as arrays keyed by name, with 'time' or 'frequency' first.

    deck holds the circuit, analysis the .tran, .dc or .ac line, save the vectors to keep in memory
    (all of them if None) and osdi the compiled Verilog-A models to load. Any ngspice error, a missing
    vector, a non-finite value or an empty result raises SimError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    text = "\n".join([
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
        "run",
        f"wrdata {data} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit ' + str(done.returncode)}); see {folder / (name + '.log')}")
    return read(data, vectors)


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
