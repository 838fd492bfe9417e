# ----------------------------------------------------------------------
# logic.py   Logic bench: cases around pb_model, reset test, latches
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pentaband import logic, sim  # noqa: E402


def reset_test(folder):
    reset = logic.compile("reset_tb", [*logic.RTL, logic.BENCH / "reset_tb.sv"], folder / "reset", "1ps")
    return logic.reset_result(logic.simulate(reset))


def main():
    folder = sim.workdir() / "logic"

    # reset test alone, for make reset
    if sys.argv[1:] == ["reset"]:
        unknowns = reset_test(folder)
        sim.figure("reset_unknowns", unknowns)
        return unknowns == 0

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
    unknowns = reset_test(folder)

    sim.figure("failures", len(failed) + (latched > 0))
    sim.figure("cases", len(logic.CASES))
    sim.figure("reset_unknowns", unknowns)
    sim.figure("cpu_s", sim.cpu_seconds())
    return True


if __name__ == "__main__":
    try:
        if not main():
            sys.exit(1)
    except (logic.LogicError, sim.SimError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
