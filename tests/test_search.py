# ----------------------------------------------------------------------
# test_search.py   Preset and band search against worked cases
# ----------------------------------------------------------------------

import re

import pytest

from pentaband import logic, search

PACKAGE = logic.ROOT / "rtl" / "pentaband_pkg.sv"


def test_preset_direction():
    assert search.preset(0b0001) == 3
    assert search.preset("0111") == 1
    assert search.preset(0) == 4
    assert search.preset("1111") == 0


def test_count_floor():
    assert search.count(800e6, 100e6) == 32
    assert search.count(790e6, 100e6) == 31
    assert search.count(400e6, 50e6) == 32


def test_search_up_and_down():
    counts = {0: 12, 1: 17, 2: 24, 3: 31, 4: 40}
    assert search.search(1, counts) == 3
    counts = {0: 20, 1: 27, 2: 35, 3: 46, 4: 60}
    assert search.search(4, counts) == 2


def test_search_tie_keeps_lower():
    counts = {0: 10, 1: 28, 2: 36, 3: 50, 4: 60}
    assert search.search(2, counts) == 1
    assert search.search(1, counts) == 1


def test_search_end_band_kept():
    assert search.search(3, {3: 25, 4: 29}) == 4
    assert search.search(1, {0: 40, 1: 45}) == 0


@pytest.mark.parametrize("call", [
    lambda: search.preset("012"),
    lambda: search.preset("10101"),
    lambda: search.count(0, 100e6),
    lambda: search.search(5, {}),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------
# Pump table against pentaband_pkg
# ----------------------------------------------------------------------

def pump_lines(text):
    """Pump code of each band from the lines that search_tb prints, one for every band."""
    found = re.findall(r"(?m)^pump (\d+) (\d+)$", text)
    table = {int(band): int(code) for band, code in found}
    if len(found) != search.BANDS or sorted(table) != list(range(search.BANDS)):
        raise logic.LogicError(f"pump lines for bands {[band for band, _ in found]}")
    return table


def logic_pump_table(package_text, folder):
    """pump_code() of every band as Icarus runs it from the given package source."""
    package = folder / "pentaband_pkg.sv"
    package.write_text(package_text)
    sources = [package, logic.ROOT / "rtl" / "pentaband_search.sv", logic.BENCH / "search_tb.sv"]
    return pump_lines(logic.simulate(logic.compile("search_tb", sources, folder)))


def edited_package(old, new):
    text = PACKAGE.read_text()
    assert text.count(old) == 1, f"pentaband_pkg holds {text.count(old)} copies of {old!r}"
    return text.replace(old, new)


def test_pump_table_is_the_logic_table(tmp_path):
    assert logic_pump_table(PACKAGE.read_text(), tmp_path) == search.PUMP_CODE


def test_pump_table_with_a_case_missing_differs(tmp_path):
    text = edited_package("      3'd2:    return 3'd2;\n", "")
    table = logic_pump_table(text, tmp_path)
    assert table[2] == 1
    assert table != search.PUMP_CODE


def test_pump_table_with_the_first_cut_codes_differs(tmp_path):
    text = edited_package("      3'd0:    return 3'd4;\n", "      3'd0:    return 3'd6;\n")
    assert logic_pump_table(text, tmp_path) != search.PUMP_CODE


def test_garbled_pump_table_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic_pump_table(edited_package("3'd3:    return 3'd2;", "3'd3:    return 3'd;"), tmp_path)


@pytest.mark.parametrize("text", ["", "pump 0 4\npump 1 4\npump 2 2\npump 3 2\n",
                                  "pump 0 4\npump 1 4\npump 2 2\npump 3 2\npump 3 1\n"])
def test_pump_lines_need_every_band_once(text):
    with pytest.raises(logic.LogicError):
        pump_lines(text)
