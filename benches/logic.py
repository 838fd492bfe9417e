# ----------------------------------------------------------------------
# logic.py   Logic bench: cases around pb_model, reset test, latches
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import logic, sim  # noqa: E402


def main():
    folder = sim.workdir() / "logic"

    # no latch in the RTL as Yosys reads it
    latched = logic.latches(logic.RTL, folder)
    print(f"latches: {latched}")

    # cases closed around the model
    bench = logic.compile("logic_tb", [*logic.RTL, logic.BENCH / "pb_model.sv", logic.BENCH / "logic_tb.sv"],
                          folder / "cases")
    failed = []
    for name in logic.CASES:
        text = logic.simulate(bench, f"+case={name}")
        count = logic.case_result(name, text)
        print(f"case {name}: {'pass' if count == 0 else f'fail, {count} checks'}")
        if count:
            failed.append(name)
            for line in text.splitlines():
                if line.startswith("check failed"):
                    print(f"  {line}")
    for name in failed:
        print(f"failed case: {name}")

    # reset test in Icarus
    reset = logic.compile("reset_tb", [*logic.RTL, logic.BENCH / "reset_tb.sv"], folder / "reset", "1ps")
    unknowns = logic.reset_result(logic.simulate(reset))

    sim.figure("failures", len(failed) + (latched > 0))
    sim.figure("cases", len(logic.CASES))
    sim.figure("reset_unknowns", unknowns)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (logic.LogicError, sim.SimError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
