# ----------------------------------------------------------------------
# cpu.py   CPU by bench of a signoff run
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^cpu_s = ([0-9.eE+-]+)\s*$")
BUDGET_MIN = 200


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


def reruns(folder):
    """bench_cpu of the faults' reruns beside a signoff spec folder, as {"bench (fault)": runs}. A fault
    that reran no bench (an LVS fault, say) has no spec folder and adds nothing."""
    table = {}
    for rerun in sorted(Path(folder).parent.glob("faults/*/run/spec")):
        for bench, runs in bench_cpu(rerun).items():
            table[f"{bench} ({rerun.parent.parent.name})"] = runs
    return table


def report(table, faults=None):
    """Lines of a table of runs, CPU minutes and the largest run for each bench, then the faults'
    reruns, and the total against the budget."""
    lines = [f"{'bench':<34} {'runs':>5} {'CPU min':>8} {'largest run':>18}   runs with no figure"]
    sums = []
    for part in (table, faults or {}):
        count, total = 0, 0.0
        for bench, runs in sorted(part.items()):
            known = {name: seconds for name, seconds in runs.items() if seconds is not None}
            missing = sorted(set(runs) - set(known))
            spent = sum(known.values())
            count += len(runs)
            total += spent
            largest = max(known, key=known.get) if known else "-"
            size = f"{known[largest] / 60:.1f} ({largest})" if known else "-"
            lines.append(f"{bench:<34} {len(runs):>5} {spent / 60:>8.1f} {size:>18}   {' '.join(missing) or '-'}")
        sums.append((count, total))
    if faults:
        lines.insert(len(table) + 1, f"{'benches':<34} {sums[0][0]:>5} {sums[0][1] / 60:>8.1f}")
        lines.append(f"{'reruns':<34} {sums[1][0]:>5} {sums[1][1] / 60:>8.1f}")
    count, total = sum(entry[0] for entry in sums), sum(entry[1] for entry in sums)
    lines.append(f"{'total':<34} {count:>5} {total / 60:>8.1f}   budget {BUDGET_MIN} CPU-minutes")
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
        faults = {}
        for folder in sys.argv[1:]:
            faults |= reruns(folder)
        print("\n".join(report(merged(sys.argv[1:]), faults)))
    except FileNotFoundError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
