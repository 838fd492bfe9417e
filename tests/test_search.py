# ----------------------------------------------------------------------
# test_search.py   Preset and band search against worked cases
# ----------------------------------------------------------------------

import pytest

from pentaband import search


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
