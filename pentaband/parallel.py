# ----------------------------------------------------------------------
# parallel.py   Extracted netlist with parallel fingers merged
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r}")
        values[name.lower()] = value
    return values


def merged(text):
    """The netlist with every group of MOS fingers on the same gate and bulk, the same pair of
    drain and source nets (either way round), one model, W and L, written once with m and mult set
    to the count, and each finger's junction areas and perimeters at the group's mean, taken with
    the group's own drain and source. Every copy is then biased as each finger was, so the currents,
    charges, noise and the kit's mismatch (scaled by mult) are those of the fingers. Other lines
    pass unchanged."""
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups, kept = {}, []
    for line in lines:
        words = line.split()
        if len(words) >= 7 and words[0].lower().startswith("x") and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5]):
            values = _parameters(words[6:])
            if not {"w", "l", *SUMMED} <= set(values) or set(values) - {"w", "l", *SUMMED}:
                raise NetlistError(f"{words[0]}: parameters {sorted(values)}")
            drain, gate, source, bulk, model = words[1:6]
            finger = {name: float(values[name]) for name in SUMMED}
            if source < drain:
                drain, source = source, drain
                finger = {"ad": finger["as"], "as": finger["ad"], "pd": finger["ps"], "ps": finger["pd"]}
            key = (drain, gate, source, bulk, model, values["w"], values["l"])
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append(finger)
        else:
            kept.append(line)
    if not groups:
        raise NetlistError("no MOS devices")
    out, number = [], 0
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        fingers = groups[item]
        count = len(fingers)
        mean = {name: sum(finger[name] for finger in fingers) / count for name in SUMMED}
        nets, w, l = " ".join(item[:5]), item[5], item[6]
        out.append(f"XP{number} {nets} " + " ".join(f"{name}={mean[name]:.6g}" for name in SUMMED) +
                   f" w={w} l={l} mult={count} m={count}")
        number += 1
    return "\n".join(out)


if __name__ == "__main__":
    try:
        source, target = map(Path, sys.argv[1:3])
        target.write_text(merged(source.read_text()))
    except (ValueError, OSError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        sys.exit(1)
