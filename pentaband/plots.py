# ----------------------------------------------------------------------
# plots.py   Figures of the model bench for the documents
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SIZE = (5.0, 3.2)
DPI = 100


def records(folder):
    """The newest model bench record of each corner found under folder."""
    found = {}
    for path in sorted(Path(folder).rglob("model.json"), key=lambda path: path.stat().st_mtime):
        record = json.loads(path.read_text())
        if record.get("corner") in CORNERS:
            found[record["corner"]] = record
    if not found:
        raise FileNotFoundError(f"no model.json under {folder}")
    return found


# ----------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------

def tuning(found, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for corner, record in found.items():
        for band, curve in sorted(record["tuning"].items()):
            axes.plot(curve["levels"], [value / 1e6 for value in curve["frequencies"]], styles[corner],
                      marker=".", color=f"C{int(band)}", label=f"band {band}" if corner == "tt" else None)
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring tuning (model bench, schematic), tt solid, ss dashed, ff dotted", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------

def lock(found, path, corner="tt"):
    record = found.get(corner) or next(iter(found.values()))
    runs = record.get("runs", {})
    if not runs:
        raise KeyError(f"the {record['corner']} record holds no behavioural runs")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, run in sorted(runs.items()):
        axes.plot([t * 1e6 for t in run["time"]], run["v(vctrl)"], linewidth=0.8, label=name)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vctrl (V)")
    axes.set_title(f"Behavioural loop with the logic, EN to LOCK, 2 us stop, relock ({record['corner']})",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def step(found, path, corner="tt"):
    record = found.get(corner) or next(iter(found.values()))
    response = record.get("step")
    if not response:
        raise KeyError(f"the {record['corner']} record holds no step response")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot([t * 1e6 for t in response["edges"]], [e * 1e12 for e in response["errors"]], ".", markersize=2,
              label="behavioural loop")
    axes.plot([t * 1e6 for t in response["model_edges"]], [e * 1e12 for e in response["model_errors"]],
              label="linear loop")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB minus REFCLK (ps)")
    axes.set_title(f"Step response at 100 MHz, behavioural and linear loop ({record['corner']})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(folder, out):
    found = records(folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(found, out / "model_tuning.png")
    lock(found, out / "model_lock.png")
    step(found, out / "model_step.png")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (TypeError, FileNotFoundError, KeyError) as error:
        print(f"plots: {error or 'give the model spec folder and the output folder'}", file=sys.stderr)
        sys.exit(1)
