# ----------------------------------------------------------------------
# model.py   Linear phase-domain model of the Pentaband loop
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

DIVIDE = 8
CROSSOVER_LOW_HZ = 0.6e6
CROSSOVER_HIGH_HZ = 1.5e6
SEARCH_LOW_HZ = 1e3
SEARCH_HIGH_HZ = 1e9


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    """Third-order passive filter seen from vctrl: C2 to ground beside R in series with C1."""

    r: float
    c1: float
    c2: float

    def __post_init__(self):
        if not (self.r > 0 and self.c1 > 0 and self.c2 > 0):
            raise ModelError(f"filter R {self.r}, C1 {self.c1}, C2 {self.c2}")

    def impedance(self, s):
        s = np.asarray(s, dtype=complex)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.series()))

    def series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    def pole_hz(self):
        return 1 / (2 * math.pi * self.r * self.series())


def fit_filter(frequency, impedance):
    """R, C1 and C2 from the small-signal impedance at vctrl.

    Y (1 + s tau) = s (C1 + C2) + s^2 tau C2 with tau = R C1 is linear in tau, C1 + C2 and tau C2,
    so one least-squares solve over the real and imaginary parts gives all three.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or len(frequency) < 3:
        raise ModelError("filter fit needs at least three impedance points")
    if not (np.all(frequency > 0) and np.all(np.isfinite(impedance)) and np.all(impedance != 0)):
        raise ModelError("filter impedance holds a zero, a negative frequency or a value that is not finite")
    s = 2j * np.pi * frequency
    admittance = 1 / impedance

    # Rows are scaled by |Y| so every frequency weighs alike.
    columns = np.stack([-s * admittance, s, s * s], axis=1) / np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.array([1e-6, 1e-11, 1e-18])
    solution, *_ = np.linalg.lstsq(matrix * scale, vector, rcond=None)
    tau, total, product = solution * scale
    if not (tau > 0 and total > 0 and product > 0):
        raise ModelError(f"filter fit gave tau {tau}, C1 + C2 {total}, tau C2 {product}")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise ModelError(f"filter fit gave C1 {c1}")
    return Filter(tau / c1, c1, c2)


# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """Pump current in A, Kv in Hz/V, the filter, the divide ratio and the loop delay in s.

    The delay holds half a reference period for the sampling of the phase detector, plus the
    divider's and the PFD's own delays.
    """

    current: float
    kv: float
    filter: Filter
    delay: float
    divide: int = DIVIDE

    def __post_init__(self):
        if not (self.current > 0 and self.kv > 0 and self.delay >= 0 and self.divide > 0):
            raise ModelError(f"loop with Icp {self.current}, Kv {self.kv}, delay {self.delay}")

    def open_loop(self, frequency):
        """G = Icp / 2pi * Z(s) * 2pi Kv / s / N * exp(-s Td)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.current * self.filter.impedance(s) * self.kv / (self.divide * s)
                * np.exp(-s * self.delay))

    def closed_loop(self, frequency):
        """Output phase over N times reference phase, 1 at DC."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover_hz(self):
        """Frequency of unity open-loop gain. |G| falls monotonically with frequency here."""
        low, high = SEARCH_LOW_HZ, SEARCH_HIGH_HZ
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ModelError("open-loop gain does not cross unity between 1 kHz and 1 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        """180 degrees plus the open-loop phase at crossover, written out so it never wraps."""
        omega = 2 * math.pi * self.crossover_hz()
        phase = (-math.pi + math.atan(omega * self.filter.r * self.filter.c1)
                 - math.atan(omega * self.filter.r * self.filter.series()) - omega * self.delay)
        return math.degrees(math.pi + phase)

    def bandwidth_hz(self):
        """Closed-loop -3 dB bandwidth: the first frequency at which |H| falls to 1/sqrt(2)."""
        grid = np.geomspace(SEARCH_LOW_HZ, SEARCH_HIGH_HZ, 4001)
        below = np.nonzero(np.abs(self.closed_loop(grid)) < 1 / math.sqrt(2))[0]
        if not len(below) or below[0] == 0:
            raise ModelError("closed loop has no -3 dB point between 1 kHz and 1 GHz")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


# ----------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------

def step_response(loop, reference_hz, offset_v, error_s, duration, steps_per_delay=20):
    """Phase error in s (FB minus REFCLK) of the linear loop at every reference edge.

    The loop starts with both capacitors offset_v above the lock voltage and FB error_s late at the
    first reference edge, with the pump silent before it. The pump's mean current follows the error
    through the loop delay, and the error falls as the oscillator runs fast.
    """
    if not (reference_hz > 0 and duration > 0):
        raise ModelError(f"step response over {duration} s at {reference_hz} Hz")
    output_hz = loop.divide * reference_hz
    step = (loop.delay / steps_per_delay) if loop.delay > 0 else 0.05 / reference_hz
    lag = int(round(loop.delay / step))
    count = int(math.ceil(duration / step)) + 1
    r, c1, c2 = loop.filter.r, loop.filter.c1, loop.filter.c2
    gain = loop.current * reference_hz

    def slope(state, drive):
        held, control, error = state
        flow = (control - held) / r
        return np.array([flow / c1, (drive - flow) / c2, -loop.kv * control / output_hz])

    errors = np.zeros(count)
    state = np.array([offset_v, offset_v, error_s])
    errors[0] = error_s
    for index in range(1, count):
        past = index - 1 - lag
        now = gain * errors[past] if past >= 0 else 0.0
        later = gain * errors[past + 1] if past + 1 >= 0 else 0.0
        middle = 0.5 * (now + later)
        k1 = slope(state, now)
        k2 = slope(state + 0.5 * step * k1, middle)
        k3 = slope(state + 0.5 * step * k2, middle)
        k4 = slope(state + step * k3, later)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        errors[index] = state[2]
    times = np.arange(count) * step
    edges = np.arange(0, duration, 1 / reference_hz)
    return edges, np.interp(edges, times, errors)


def settling(edges, errors, share=0.02):
    """Peak error, its time and the time after which the error stays within share of the peak."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(edges) != len(errors) or len(edges) < 3:
        raise ModelError("settling needs matching edge and error lists")
    index = int(np.argmax(np.abs(errors)))
    peak = errors[index]
    outside = np.nonzero(np.abs(errors) > share * abs(peak))[0]
    if outside[-1] == len(errors) - 1:
        raise ModelError(f"error still outside {share:.0%} of its peak at the last edge")
    return float(peak), float(edges[index]), float(edges[outside[-1] + 1])


def agreement_pct(reference, other):
    """Largest relative difference of (peak, peak time, settling time), in percent."""
    if len(reference) != 3 or len(other) != 3:
        raise ModelError("agreement compares peak, peak time and settling time")
    return max(100 * abs(b - a) / abs(a) for a, b in zip(reference, other))
