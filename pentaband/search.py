# ----------------------------------------------------------------------
# search.py   Band preset and band search, as the logic runs them
# ----------------------------------------------------------------------

import math

BANDS = 5
COUNT_CYCLES = 32
DIVIDE = 8

# Pump code of each band, 2 uA x (icp + 1); pentaband_pkg holds the same table
PUMP_CODE = {0: 4, 1: 4, 2: 2, 3: 2, 4: 1}


def preset(code):
    """band = 4 - ones(VC); code is VC[3:0] as an integer or a string of four bits."""
    bits = format(code, "04b") if isinstance(code, int) else str(code)
    if len(bits) != 4 or set(bits) - {"0", "1"}:
        raise ValueError(f"VC {code!r} is not four bits")
    return BANDS - 1 - bits.count("1")


def count(ring_hz, reference_hz):
    """FB edges counted over 32 reference cycles."""
    if not (ring_hz > 0 and reference_hz > 0):
        raise ValueError(f"count of {ring_hz} Hz against {reference_hz} Hz")
    return math.floor(COUNT_CYCLES * ring_hz / DIVIDE / reference_hz)


def search(start, counts, target=COUNT_CYCLES):
    """The band that the search keeps, from the preset band and each band's count at vmid.

    counts maps band to count and needs only the bands that the search visits.
    """
    if not 0 <= start < BANDS:
        raise ValueError(f"start band {start}")
    band, here = start, counts[start]
    if here == target:
        return band
    step = 1 if here < target else -1
    while 0 <= band + step < BANDS:
        there = counts[band + step]
        if (there - target) * step >= 0:
            near, far = abs(here - target), abs(there - target)
            if near != far:
                return band if near < far else band + step
            return min(band, band + step)
        band, here = band + step, there
    return band
