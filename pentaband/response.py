# ----------------------------------------------------------------------
# response.py   Phase step response figures and their agreement
# ----------------------------------------------------------------------

import numpy as np

NAMES = ("peak error", "peak time", "settling time")


class ResponseError(ValueError):
    pass


def figures(edges, errors, start, share=0.02, window=20):
    """Peak phase error, its time and the time after which the error stays within `share` of the
    peak around its final value, the mean of the last `window` cycles. The times count from
    `start`. Measured around the final value, a static phase error does not move the settling time."""
    edges = np.asarray(edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape or len(edges) < window + 2:
        raise ResponseError(f"{edges.shape} edges against {errors.shape} errors, {window + 2} at least")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))):
        raise ResponseError("an edge or error is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ResponseError("edges are out of order")
    if not edges[0] >= start:
        raise ResponseError(f"first edge at {edges[0]:.6g} s lies before the start at {start:.6g} s")
    index = int(np.argmax(np.abs(errors)))
    peak = errors[index]
    if peak == 0:
        raise ResponseError("the error is zero throughout")
    final = np.mean(errors[-window:])
    outside = np.nonzero(np.abs(errors - final) > share * abs(peak))[0]
    if not len(outside):
        raise ResponseError("the error never leaves its final value")
    if outside[-1] >= len(errors) - window:
        raise ResponseError(f"error still outside {share:.0%} of its peak in the last {window} cycles")
    return float(peak), float(edges[index] - start), float(edges[outside[-1] + 1] - start)


def error_pct(reference, other):
    """Largest relative error of `other` against `reference`, both (peak, peak time, settling time),
    in percent, and the name of the figure where it falls."""
    if len(reference) != len(NAMES) or len(other) != len(NAMES):
        raise ResponseError(f"agreement compares {', '.join(NAMES)}")
    if any(value == 0 or not np.isfinite(value) for value in reference) or not np.all(np.isfinite(other)):
        raise ResponseError(f"figures {reference} and {other} cannot be compared")
    errors = [100 * abs(theirs - ours) / abs(ours) for ours, theirs in zip(reference, other)]
    worst = int(np.argmax(errors))
    return float(errors[worst]), NAMES[worst]
