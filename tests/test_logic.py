# ----------------------------------------------------------------------
# test_logic.py   Logic search and pump table against the Python copy
# ----------------------------------------------------------------------

import random
import re

import pytest

from pentaband import logic, search


@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    return logic.compile("search_tb", [*logic.RTL, logic.BENCH / "search_tb.sv"], folder)


def run_tables(binary, tables):
    path = binary.parent / "tables.txt"
    path.write_text("".join(f"{start} {' '.join(str(c) for c in counts)}\n" for start, counts in tables))
    text = logic.simulate(binary, f"+tables={path}")
    results = {int(i): int(band) for i, band, _ in re.findall(r"(?m)^result (\d+) (\d+) (\d+)$", text)}
    assert re.search(rf"(?m)^tables {len(tables)}$", text), text
    return text, results


def count_tables():
    tables = [
        (3, [12, 17, 24, 31, 40]),
        (4, [20, 27, 35, 46, 60]),
        (2, [10, 28, 36, 50, 60]),
        (1, [10, 28, 36, 50, 60]),
        (3, [10, 15, 20, 25, 29]),
        (1, [40, 45, 50, 60, 70]),
        (0, [32, 40, 50, 60, 70]),
        (4, [0, 0, 0, 0, 255]),
        (2, [255, 0, 32, 0, 255]),
    ]
    generator = random.Random(20261220)
    for _ in range(300):
        base = generator.uniform(8, 45)
        step = generator.uniform(1.2, 1.4)
        counts = [min(255, int(base * step ** b + generator.uniform(-1, 1))) for b in range(5)]
        tables.append((generator.randrange(5), counts))
    for _ in range(100):
        tables.append((generator.randrange(5), [generator.randrange(256) for _ in range(5)]))
    return tables


def test_search_matches_python(search_bench):
    tables = count_tables()
    _, results = run_tables(search_bench, tables)
    assert len(results) == len(tables)
    for index, (start, counts) in enumerate(tables):
        expected = search.search(start, dict(enumerate(counts)))
        assert results[index] == expected, f"start {start}, counts {counts}"


def test_tie_keeps_lower_in_both_directions(search_bench):
    tables = [(3, [0, 0, 0, 28, 36]), (4, [0, 0, 0, 28, 36])]
    _, results = run_tables(search_bench, tables)
    assert results == {0: 3, 1: 3}


def test_pump_table_matches_python(search_bench):
    text, _ = run_tables(search_bench, [(0, [32, 32, 32, 32, 32])])
    table = {int(band): int(code) for band, code in re.findall(r"(?m)^pump (\d+) (\d+)$", text)}
    assert table == search.PUMP_CODE


def test_case_verdict_parsing():
    assert logic.case_result("a", "x\ncase a pass 0\n") == 0
    assert logic.case_result("a", "check failed\ncase a fail 2\n") == 2
    for garbled in ["", "case a pass 0\ncase a pass 0\n", "case a pass 3\n", "case a fail 0\n", "case b pass 0\n"]:
        with pytest.raises(logic.LogicError):
            logic.case_result("a", garbled)


def test_reset_parsing():
    assert logic.reset_result("reset_samples 10\nreset_unknowns 2\n") == 2
    for garbled in ["", "reset_samples 0\nreset_unknowns 0\n", "reset_samples 5\n"]:
        with pytest.raises(logic.LogicError):
            logic.reset_result(garbled)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError):
        logic.tool("iverilog")


def test_latch_is_found(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch(input logic g, d, output logic q);\n  always_latch if (g) q = d;\nendmodule\n")
    assert logic.latches([source], tmp_path, top="latch") == 1
    assert logic.latches(logic.RTL, tmp_path) == 0
