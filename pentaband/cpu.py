# ----------------------------------------------------------------------
# cpu.py   CPU by bench of a signoff run
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^cpu_s = ([0-9.eE+-]+)\s*$")


def bench_cpu(folder):
    """CPU seconds of every run, as {bench: {run: seconds or None}}, from the cpu_s figure that each
    bench prints into its logs under a signoff spec folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is not a signoff spec folder")
    table = {}
    for run in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        found = [float(value) for log in sorted(run.glob("*.log"))
                 for value in FIGURE.findall(log.read_text(errors="replace"))]
        table.setdefault(run.parent.name, {})[run.name] = found[-1] if found else None
    if not table:
        raise FileNotFoundError(f"no bench runs under {folder}")
    return table


def report(table):
    """Lines of a table of runs, CPU minutes and the largest run for each bench, and the total."""
    lines = [f"{'bench':<10} {'runs':>5} {'CPU min':>8} {'largest run':>18}   runs with no figure"]
    total = 0.0
    for bench, runs in sorted(table.items()):
        known = {name: seconds for name, seconds in runs.items() if seconds is not None}
        missing = sorted(set(runs) - set(known))
        spent = sum(known.values())
        total += spent
        largest = max(known, key=known.get) if known else "-"
        size = f"{known[largest] / 60:.1f} ({largest})" if known else "-"
        lines.append(f"{bench:<10} {len(runs):>5} {spent / 60:>8.1f} {size:>18}   {' '.join(missing) or '-'}")
    lines.append(f"{'total':<10} {sum(len(runs) for runs in table.values()):>5} {total / 60:>8.1f}")
    return lines


def merged(folders):
    """bench_cpu of several spec folders in one table; a bench may stand in only one of them."""
    if not folders:
        raise FileNotFoundError("give the spec folder of a signoff run")
    table = {}
    for folder in folders:
        for bench, runs in bench_cpu(folder).items():
            if bench in table:
                raise FileNotFoundError(f"bench {bench} stands in two spec folders")
            table[bench] = runs
    return table


if __name__ == "__main__":
    try:
        print("\n".join(report(merged(sys.argv[1:]))))
    except FileNotFoundError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
