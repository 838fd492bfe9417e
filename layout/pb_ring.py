# ----------------------------------------------------------------------
# pb_ring.py   Layout of the five-band ring core
# ----------------------------------------------------------------------
import sys

import klayout.db as db

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), nsdm=(93, 44), psdm=(94, 20), poly=(66, 20),
              licon=(66, 44), npc=(95, 20), rpm=(86, 20), polyres=(66, 13), li=(67, 20), mcon=(67, 44),
              met1=(68, 20), via=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
              met4=(71, 20), capm=(89, 44))
PIN = dict(met1=68, met2=69, met3=70, met4=71)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pb_ring")
shapes = {name: top.shapes(layout.layer(*number)) for name, number in LAYERS.items()}
ndiff, pdiff, ntap, ptap = db.Region(), db.Region(), db.Region(), db.Region()


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    shapes[layer].insert(box)
    return box


def square(layer, x, y, half):
    return rect(layer, x - half, y - half, x + half, y + half)


def label(layer, net, x, y):
    """A port: pin shape and text on the metal under x, y."""
    top.shapes(layout.layer(PIN[layer], 16)).insert(db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    top.shapes(layout.layer(PIN[layer], 5)).insert(db.Text(net, db.Trans(nm(x), nm(y))))


# ----------------------------------------------------------------------
# Channels of met2 tracks
# ----------------------------------------------------------------------
class Channel:
    """Horizontal met2 tracks, one level a net or a group of nets that never overlap in x.

    Straps land on a track through via1; a track spans the straps and risers that it meets.
    """

    def __init__(self, levels, pitch=0.5):
        self.level = {net: index for index, group in enumerate(levels)
                      for net in ((group,) if isinstance(group, str) else group)}
        self.count, self.pitch, self.xs = len(levels), pitch, {}

    def place(self, y0):
        self.y0 = y0
        return y0 + (self.count - 1) * self.pitch + 0.16

    def y(self, net):
        return self.y0 + self.level[net] * self.pitch

    def via(self, net, x):
        y = self.y(net)
        self.xs.setdefault(net, []).append(x)
        square("met1", x, y, 0.16)
        square("via", x, y, 0.075)
        return y

    def draw(self):
        for net, xs in self.xs.items():
            rect("met2", min(xs) - 0.2, self.y(net) - 0.14, max(xs) + 0.2, self.y(net) + 0.14)


def jumper(net, x, channels):
    """A met3 riser at x joining the tracks of net in channels."""
    ys = []
    for channel in channels:
        channel.xs.setdefault(net, []).append(x)
        ys.append(channel.y(net))
        square("via2", x, ys[-1], 0.1)
    rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
def contacts(x, y1, y2, layer, pitch):
    count = max(1, int((y2 - y1 - 0.17) / pitch) + 1)
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(layer, x, start + index * pitch, 0.085)
    return start - 0.085, start + (count - 1) * pitch + 0.085


def column(x, y1, y2, end, inset=0.06):
    """Source or drain contacts over y1..y2 and a met1 strap running to end.

    Mcon sit only in the 0.9 um of li nearest the strap's end, so that the straps of neighbouring
    columns, which leave in opposite directions, run side by side as little as possible.
    """
    low, high = contacts(x, y1 + inset, y2 - inset, "licon", 0.34)
    rect("li", x - 0.085, low - 0.08, x + 0.085, high + 0.08)
    if end > high:
        low = max(low, high - 0.9)
    elif end < low:
        high = min(high, low + 0.9)
    low, high = contacts(x, low, high, "mcon", 0.36)
    rect("met1", x - 0.115, min(low - 0.06, end), x + 0.115, max(high + 0.06, end))


def gate_contact(x, edge, side):
    """Poly pad, licon, li, mcon and met1 just outside a diffusion edge."""
    centre = edge + side * 0.38
    square("poly", x, centre, 0.165)
    square("licon", x, centre, 0.085)
    rect("li", x - 0.085, centre - 0.175, x + 0.085, centre + 0.175)
    square("mcon", x, centre, 0.085)
    rect("met1", x - 0.115, centre - 0.145, x + 0.115, centre + 0.145)
    return centre


def mos(x, edge, kind, w, l, nets, gates, dirs, ends="", *, side, up, down):
    """One diffusion with a finger between each pair of nets, gate contacts on side (+1 up, -1 down).

    The diffusion runs from edge away from its gate side. dirs holds u or d for each source or
    drain, the channel that its strap joins. In ends, the letter of each run of one gate net puts
    its contact beyond the diffusion's left (l) or right (r) end, and j joins the drains on the
    gate side. Returns the right end of what was drawn.
    """
    pitch = l + 0.33
    towards = "u" if side > 0 else "d"
    runs, start = [], 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gates[index] != gates[start]:
            runs.append((start, index - 1))
            start = index

    # A run with no free spot for its contact gets one beyond the diffusion's end
    spots = []
    for number, (first, last) in enumerate(runs):
        if ends[number:number + 1] in ("l", "r"):
            spots.append(({"l": "left", "r": "right"}[ends[number]], 0))
            continue
        inner = [k for k in range(first + 1, last + 1) if dirs[k] != towards]
        centred = [k for k in range(first, last + 1) if dirs[k] != towards and dirs[k + 1] != towards]
        spots.append(("column", inner[len(inner) // 2]) if inner else ("finger", centred[len(centred) // 2])
                     if centred else ("left", 0) if first == 0 else ("right", 0))
    if any(place == "left" for place, _ in spots):
        x += pitch + 0.02
    xs = [x + 0.145 + index * pitch for index in range(len(nets))]
    right = xs[-1] + 0.145
    y1, y2 = (edge - w, edge) if side > 0 else (edge, edge + w)
    gate_edge = y2 if side > 0 else y1
    (ndiff if kind == "n" else pdiff).insert(db.Box(nm(x), nm(y1), nm(right), nm(y2)))
    rect("diff", x, y1, right, y2)
    # Joined drains share one met1 bar along the gate side and one strap to their track
    bar_y = gate_edge + side * 0.36
    joined = [k for k, way in enumerate(dirs) if way == towards] if "j" in ends else []
    for k, (cx, net, way) in enumerate(zip(xs, nets, dirs)):
        column(cx, y1, y2, bar_y if k in joined else (up if way == "u" else down).via(net, cx))
    if joined:
        assert len({nets[k] for k in joined}) == 1
        rect("met1", xs[joined[0]] - 0.115, bar_y - 0.15, xs[joined[-1]] + 0.115, bar_y + 0.15)
        middle_column = xs[joined[len(joined) // 2]]
        end = (up if towards == "u" else down).via(nets[joined[0]], middle_column)
        rect("met1", middle_column - 0.115, min(bar_y, end), middle_column + 0.115, max(bar_y, end))

    # Fingers under one poly bar a run
    channel = up if side > 0 else down
    bar = sorted((gate_edge + side * 0.13, gate_edge + side * 0.55))
    centres = []
    for (first, last), (place, k) in zip(runs, spots):
        for index in range(first, last + 1):
            rect("poly", xs[index] + 0.165, y1 - 0.13, xs[index] + 0.165 + l, y2 + 0.13)
        spot = {"column": lambda: xs[k], "finger": lambda: xs[k] + 0.165 + l / 2,
                "left": lambda: xs[0] - pitch, "right": lambda: xs[-1] + pitch}[place]()
        rect("poly", min(xs[first] + 0.165, spot - 0.165), bar[0], max(xs[last] + 0.165 + l, spot + 0.165), bar[1])
        centre = gate_contact(spot, gate_edge, side)
        rect("met1", spot - 0.115, centre, spot + 0.115, channel.via(gates[first], spot))
        centres.append(spot)
    rect("npc", min(centres) - 0.185, centre - 0.185, max(centres) + 0.185, centre + 0.185)
    return max([right] + [spot + 0.165 for spot in centres])


def tap(x, edge, kind, w, net, side, channel):
    """A substrate (p) or well (n) tap in a row with gates on side, strapped to net in channel."""
    y1, y2 = (edge - w, edge) if side > 0 else (edge, edge + w)
    (ptap if kind == "p" else ntap).insert(db.Box(nm(x), nm(y1), nm(x + 0.29), nm(y2)))
    rect("tap", x, y1, x + 0.29, y2)
    column(x + 0.145, y1, y2, channel.via(net, x + 0.145), 0.12)
    return x + 0.29


def resistor(x, bottom, length, low_net, high_net, down, up):
    """A res_high_po_0p35 bar with slotted contacts at both ends."""
    top_body = bottom + length
    rect("poly", x - 0.175, bottom - 2.16, x + 0.175, top_body + 2.16)
    rect("polyres", x - 0.175, bottom, x + 0.175, top_body)
    rect("npc", x - 0.27, bottom - 2.255, x + 0.27, top_body + 2.255)
    for low, high, channel, net in ((bottom - 2.08, bottom - 0.08, down, low_net),
                                    (top_body + 0.08, top_body + 2.08, up, high_net)):
        rect("licon", x - 0.095, low, x + 0.095, high)
        rect("li", x - 0.175, low - 0.08, x + 0.175, high + 0.08)
        contacts(x, low + 0.05, high - 0.05, "mcon", 0.36)
        end = channel.via(net, x)
        rect("met1", x - 0.125, min(low - 0.06, end), x + 0.125, max(high + 0.06, end))


def mim(x, y, size, bottom_via):
    """cap_mim_m3_1 of size x size centred at x, y, with two via3 columns under a met4 patch.

    The bottom plate reaches bottom_via, which sits outside capm as Magic's rules ask.
    """
    half = size / 2
    rect("capm", x - half, y - half, x + half, y + half)
    rect("met3", x - half - 0.2, y - half - 0.2, x + half + 0.2, y + half + 0.2)
    count = int((size - 0.6 - 0.2) / 0.4) + 1
    for row in range(count):
        cy = y - (count - 1) * 0.2 + row * 0.4
        for cx in (x - 0.2, x + 0.2):
            square("via3", cx, cy, 0.1)
    rect("met4", x - 0.4, y - (count - 1) * 0.2 - 0.2, x + 0.4, y + (count - 1) * 0.2 + 0.2)
    if bottom_via:
        bx, by = bottom_via
        square("via2", bx, by, 0.1)
        rect("met3", bx - 0.2, min(by - 0.2, y - half), bx + 0.2, max(by + 0.2, y + half))


def row(cursor, side, down, up, devices, dry=False):
    """Place a row of devices above cursor, gates towards side; returns the cursor above it.

    A device is (kind, x, w, l, nets, gates, dirs, ends) or a tap (kind, x, w, net, dir); x is
    absolute, None for 0.5 um after the last device, or a negative gap. A device whose ends
    hold f is flipped, so that its gates face the other channel.
    """
    height = max(device[2] for device in devices)
    flipped = any("f" in device[7] for device in devices if len(device) > 7)
    edge = cursor + (0.8 if flipped else 0.34) + height if side > 0 else cursor + 0.7
    top = edge + 0.58 if side > 0 else edge + height + (0.8 if flipped else 0.34)
    if dry:
        return top
    x = 0
    for device in devices:
        kind, at = device[0], device[1]
        x = x + 0.5 if at is None else x - at if at < 0 else at
        if kind in ("n", "p"):
            flip = len(device) > 7 and "f" in device[7]
            x = mos(x, edge - side * height if flip else edge, kind, *device[2:],
                    side=-side if flip else side, up=up, down=down)
        else:
            _, _, w, net, way = device
            x = tap(x, edge, kind[0], w, net, side, up if way == "u" else down)
    return top


def stacked(cursor, parts):
    """Channels and rows from cursor upwards; a row is drawn once the channel above it is placed."""
    pending = None
    for part in parts:
        if isinstance(part, Channel):
            cursor = part.place(cursor + 0.36)
            if pending:
                pending()
                pending = None
        else:
            start, cursor = cursor, part(cursor, True)
            pending = lambda part=part, start=start: part(start, False)
    return cursor


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
SLOT     = 12.0
LINE     = 6.0
STAGES   = 4
UNITS    = [(6.0, 1.5), (5.0, 1.25), (4.2, 1.0), (3.5, 0.84)]

# Folded order, so that no node runs across all four stages
ORDER    = [0, 3, 1, 2]
# Nodes in phase order, so that neighbouring tracks are 45 degrees apart
MIDDLE   = ["n0", "n1", "n2", "n3", "p0", "p1", "p2", "p3"]


def node_in(stage):
    return ("n3", "p3") if stage == 0 else (f"p{stage - 1}", f"n{stage - 1}")


def line(stage):
    return ORDER.index(stage) * SLOT + LINE


def stage_devices(kind):
    """The stage row of one type: tap, main and latch pairs, and the stop device of each stage.

    Every gate contact sits beyond its diffusion, so that no input strap runs between two straps
    of the stage's output, and the drains of a diffusion join on one bar with one strap. The stop
    devices take their enables from the tail channels, which keeps them off the node tracks.
    """
    inner, outer = ("u", "d") if kind == "n" else ("d", "u")
    rail = "vss" if kind == "n" else "vdd"
    width = 1.5 if kind == "n" else 3.0
    dirs = (inner + outer) * 3 + inner
    devices = []
    for slot, stage in enumerate(ORDER):
        p, n, tail = f"p{stage}", f"n{stage}", f"t{kind}{stage}"
        a, b = node_in(stage)
        devices += [("ptap" if kind == "n" else "ntap", slot * SLOT + 0.3, width, rail, outer),
                    (kind, None, width, 0.15, [p, tail] * 3 + [p], [b, b, b, b, n, n], dirs, "lrj"),
                    (kind, None, width, 0.15, [n, tail] * 3 + [n], [a, a, a, a, p, p], dirs, "lrj")]
        if kind == "n":
            devices.append(("n", None, 0.42, 0.15, [p, "vss"], ["en_n"], "ud", "lf"))
        else:
            devices.append(("p", None, 0.84, 0.15, ["vdd", n], ["en"], "ud", "lf"))
    devices.append(("ptap" if kind == "n" else "ntap", None, width, rail, outer))
    return devices


def buffer_devices(side):
    """Phase buffers under the node lines of one side, each an inverter pair of n and p."""
    way = "u" if side == "p" else "d"
    devices = []
    for stage in range(STAGES):
        phase = stage if side == "p" else stage + 4
        node, inner = f"{side}{stage}", f"bph{phase}"
        x = line(stage) - 3.2
        devices += [("ptap", x, 0.6, "vss", way),
                    ("n", None, 0.6, 0.15, [inner, "vss", f"ph{phase}", "vss"], [node, inner, inner], way * 4),
                    ("p", -1.6, 1.2, 0.15, [inner, "vdd", f"ph{phase}", "vdd"], [node, inner, inner], way * 4),
                    ("ntap", None, 0.6, "vdd", way)]
    return devices


def buffer_row(side, cursor):
    """The phase buffers of one side with their gates towards the array; returns the cursor and the
    height of the node lines' via stacks."""
    phases = range(4) if side == "p" else range(4, 8)
    inputs = chan([tuple(f"{side}{stage}" for stage in range(STAGES)), tuple(f"bph{phase}" for phase in phases)][::1 if side == "p" else -1])
    outputs = chan(["vss", "vdd", tuple(f"bph{phase}" for phase in phases), tuple(f"ph{phase}" for phase in phases)][::1 if side == "p" else -1])
    down, up, facing = (inputs, outputs, -1) if side == "p" else (outputs, inputs, 1)
    cursor = stacked(cursor, [down, lambda y, dry: row(y, facing, down, up, buffer_devices(side), dry), up])
    for stage in range(STAGES):
        phase = stage if side == "p" else stage + 4
        x, y = line(stage), inputs.y(f"{side}{stage}")
        inputs.xs[f"{side}{stage}"].append(x)
        square("via2", x, y, 0.1)
        square("met3", x, y, 0.25)
        square("via3", x, y, 0.1)
        jumper(f"bph{phase}", x - 2.0, [down, up])
        label("met2", f"ph{phase}", outputs.xs[f"ph{phase}"][0], outputs.y(f"ph{phase}"))
    return cursor, inputs.y(f"{side}0")


def starving(kind, fingers, width):
    """ABCD DCBA pairs of the four starving devices around a shared rail."""
    rail, order = ("vss", "d") if kind == "n" else ("vdd", "u")
    drain = "u" if kind == "n" else "d"
    gate = "vbn" if kind == "n" else "vbp"
    tap_kind = "ptap" if kind == "n" else "ntap"
    devices = [(tap_kind, 0.3, 1.0, rail, order)]
    for group in range(fingers // 16):
        nets, dirs = [rail], order
        for stage in [0, 1, 2, 3, 3, 2, 1, 0]:
            nets += [f"t{kind}{stage}", rail]
            dirs += drain + order
        devices += [(kind, None, width, 0.3, nets, [gate] * 16, dirs), (tap_kind, None, 1.0, rail, order)]
    return devices


def switch_devices(unit, side):
    """Each node's switch and plate keeper of one unit."""
    width = UNITS[unit][1]
    devices = []
    for slot, stage in enumerate(ORDER):
        plate = f"c{unit}{side}{stage}"
        devices += [("ptap", slot * SLOT + 1.0, 0.42, "vss", "u"),
                    ("n", None, width, 0.15, ["vss", plate], [f"bandb{unit}"], "uu"),
                    ("p", -1.0, 0.42, 4.0, [plate, "vdd"], [f"bandb{unit}"], "uu"),
                    ("ntap", None, 0.42, "vdd", "u")]
    return devices


def switch_row(unit, side, cursor):
    """A switch row and, above its tracks, the units that it switches.

    No track runs under a plate: each one would add a femtofarad to a removed unit's plate,
    and the removed units of band 4 load the ring with their plates' own capacitance.
    """
    size = UNITS[unit][0]
    down = Channel([f"bandb{unit}"])
    up = Channel(["vdd", "vss", tuple(f"c{unit}{side}{stage}" for stage in range(STAGES))])
    stacked(cursor, [down, lambda y, dry: row(y, -1, down, up, switch_devices(unit, side), dry), up])
    track = up.y(f"c{unit}{side}0")
    plate = track - 0.21
    for stage in range(STAGES):
        x = line(stage)
        mim(x, plate + 0.2 + size / 2, size, (x - size / 2 - 0.25, track))
        up.xs[f"c{unit}{side}{stage}"].append(x - size / 2 - 0.25)
    channels.extend([down, up])
    return plate + size + 0.7


# ----------------------------------------------------------------------
# Bias, decode and resistor rows
# ----------------------------------------------------------------------
RESISTORS = [("vss", "sn", 7.1), ("vss", "sn", 7.1), ("vss", "sn", 7.1), ("sp", "vdden", 6.6),
             ("sp", "vdden", 6.6), ("sp", "vdden", 6.6), ("fx", "vdd", 10.2), ("sfde", "sfd", 2.87),
             ("sfme", "sfm", 2.87), ("sfme", "sfm", 2.87), ("sfme", "sfm", 2.87), ("sfb", "vbp", 11.0),
             ("sfb", "vbp", 11.0), ("sfb", "vbp", 11.0)]

BIAS_N = [("ptap", 0.3, 1.0, "vss", "d"),
          ("n", None, 4.0, 0.5, ["vbp", "sn"] * 5, ["vctrl"] * 9, "d" * 10),
          ("n", None, 5.0, 2.5, ["fx", "sfd"] * 2, ["fx"] * 3, "dddd"),
          ("ptap", None, 1.0, "vss", "d"),
          ("n", None, 5.0, 2.5, ["vbp", "sfm"] * 5, ["fx"] * 9, "d" * 10),
          ("ptap", None, 1.0, "vss", "d"),
          ("n", None, 3.0, 0.15, ["sfde", "vss", "sfde"], ["en"] * 2, "ddd"),
          ("n", None, 3.0, 0.15, ["sfme", "vss"] * 3 + ["sfme"], ["en"] * 6, "d" * 7),
          ("n", None, 4.0, 0.15, ["sfb", "vss"] * 2, ["en"] * 3, "dddd"),
          ("ptap", None, 1.0, "vss", "d"),
          ("n", None, 0.42, 0.15, ["en_n", "vss"], ["en"], "dd"),
          ("n", None, 0.42, 0.15, ["vbn", "vss"], ["en_n"], "dd")]
BIAS_N += [("n", None, 0.84, 0.15, [f"bandb{unit}", "vss"], [f"band{unit}"], "dd") for unit in range(4)]
BIAS_N += [("ptap", None, 1.0, "vss", "d")]
BIAS_N_DOWN = ["vss", "vbp", "sn", "fx", "sfd", "sfm", "sfme", "sfb", "sfde", "en_n", "vbn",
               "bandb0", "bandb1", "bandb2", "bandb3"]
BIAS_N_UP = ["vctrl", "fx", "en", "en_n", "band0", "band1", "band2", "band3"]

DIODES = [("ptap", 0.3, 1.0, "vss", "d")]
for index, (drain, source) in enumerate(zip(["vbn", "di1", "di2", "di3", "di4", "di5"],
                                            ["di1", "di2", "di3", "di4", "di5", "vss"])):
    DIODES += [("n", None, 7.1, 0.3, [drain, source] * 5, ["vbn"] * 9, "d" * 10), ("ptap", None, 1.0, "vss", "d")]

BIAS_P = [("ntap", 0.3, 1.0, "vdd", "u"),
          ("p", None, 6.0, 0.3, ["vbp", "vdd"] * 5, ["vbp"] * 9, "u" * 10),
          ("ntap", None, 1.0, "vdd", "u"),
          ("p", None, 4.5, 0.3, ["vbn", "vdd"] * 3 + ["vbn"], ["vbp"] * 6, "u" * 7),
          ("p", None, 4.0, 0.15, ["vdden", "vdd"] * 2, ["en_n"] * 3, "uuuu"),
          ("p", None, 0.84, 0.15, ["vbp", "vdd"], ["en"], "uu"),
          ("p", None, 0.84, 0.15, ["en_n", "vdd"], ["en"], "uu")]
BIAS_P += [("p", None, 1.68, 0.15, [f"bandb{unit}", "vdd"], [f"band{unit}"], "uu") for unit in range(4)]
BIAS_P += [("ntap", None, 1.0, "vdd", "u"),
           ("ntap", 33.0, 1.0, "sp", "u"),
           ("p", None, 4.0, 0.5, ["vbp", "sp"] * 9 + ["vbp"], ["vctrl"] * 18, "u" * 19),
           ("ntap", None, 1.0, "sp", "u")]
BIAS_P_DOWN = ["vbp", "en_n", "en", "band0", "band1", "band2", "band3", "vctrl"]
BIAS_P_UP = ["vdd", "vbp", "vbn", "vdden", "en_n", "bandb0", "bandb1", "bandb2", "bandb3", "sp"]

# ----------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------
channels = []


def chan(levels, pitch=0.5):
    channels.append(Channel(levels, pitch))
    return channels[-1]


def resistor_row(cursor, down, up, dry):
    """The res_high_po bars side by side under one rpm and psdm."""
    bottom = cursor + 2.16 + 0.6
    span = max(length for _, _, length in RESISTORS)
    if dry:
        return bottom + span + 2.16 + 0.4
    for index, (low, high, length) in enumerate(RESISTORS):
        resistor(1.0 + index * 1.2, bottom, length, low, high, down, up)
    rect("rpm", 1.0 - 0.635, bottom - 2.36, 1.0 + (len(RESISTORS) - 1) * 1.2 + 0.635, bottom + span + 2.36)
    rect("psdm", 1.0 - 0.635, bottom - 2.36, 1.0 + (len(RESISTORS) - 1) * 1.2 + 0.635, bottom + span + 2.36)
    return bottom + span + 2.16 + 0.4


r_down, r_up = chan(["vss", "sp", "fx", "sfde", "sfme", "sfb"]), chan(["sn", "vdden", "vdd", "sfd", "sfm", "vbp"])
d_down, d_up = chan(["vss", "vbn", "di1", "di2", "di3", "di4", "di5"]), chan(["vbn"])
bn_down, bn_up = chan(BIAS_N_DOWN), chan(BIAS_N_UP)
cursor = stacked(0.0, [
    r_down, lambda y, dry: resistor_row(y, r_down, r_up, dry), r_up,
    d_down, lambda y, dry: row(y, 1, d_down, d_up, DIODES, dry), d_up,
    bn_down, lambda y, dry: row(y, 1, bn_down, bn_up, BIAS_N, dry), bn_up])

sn_down, sn_up = chan(["vss", "vbn"]), chan(["tn0", "tn1", "tn2", "tn3"])
cursor = stacked(cursor, [
    sn_down, lambda y, dry: row(y, -1, sn_down, sn_up, starving("n", 48, 4.0), dry), sn_up])
cursor, bottom = buffer_row("n", cursor + 0.5)
for unit in range(4):
    cursor = switch_row(unit, "n", cursor + 0.5)

tn, middle = chan(["vss", "tn0", "tn1", "tn2", "tn3", "en_n"]), chan(MIDDLE, 0.5)
tp = chan(["en", "tp0", "tp1", "tp2", "tp3", "vdd"])
cursor = stacked(cursor, [
    tn, lambda y, dry: row(y, 1, tn, middle, stage_devices("n"), dry), middle,
    lambda y, dry: row(y, -1, middle, tp, stage_devices("p"), dry), tp])

for unit in (3, 2, 1, 0):
    cursor = switch_row(unit, "p", cursor + 0.5)
cursor, top_line = buffer_row("p", cursor + 1.0)

sp_down, sp_up = chan(["tp0", "tp1", "tp2", "tp3"]), chan(["vdd", "vbp"])
bp_down, bp_up = chan(BIAS_P_DOWN), chan(BIAS_P_UP)
cursor = stacked(cursor + 0.5, [
    sp_down, lambda y, dry: row(y, 1, sp_down, sp_up, starving("p", 64, 8.0), dry), sp_up,
    bp_down, lambda y, dry: row(y, -1, bp_down, bp_up, BIAS_P, dry), bp_up])

# ----------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------
# Node lines on met4 from the middle channel straight over their units to the phase buffers
for stage in range(STAGES):
    x = line(stage)
    for side in "pn":
        net = f"{side}{stage}"
        y = middle.y(net)
        middle.xs[net].append(x)
        square("via2", x, y, 0.1)
        square("met3", x, y, 0.25)
        square("via3", x, y, 0.1)
        low, high = (y - 0.4, top_line + 0.4) if side == "p" else (bottom - 0.4, y + 0.4)
        rect("met4", x - 0.4, low, x + 0.4, high)

# Shared nets rise on met3 left of the core, the V-to-I's own beside its resistors
bus = ["vss", "vdd", "vbp", "vbn", "en", "en_n", "vctrl", "band0", "band1", "band2", "band3",
       "bandb0", "bandb1", "bandb2", "bandb3", "vdden", "sp", "tn0", "tn1", "tn2", "tn3", "tp0", "tp1", "tp2", "tp3"]
local = ["fx", "sn", "sfd", "sfde", "sfm", "sfme", "sfb"]
for net in bus + local:
    holders = [channel for channel in channels if net in channel.level and channel.xs.get(net)]
    x = -1.0 - 0.8 * bus.index(net) if net in bus else 15.0 + 0.8 * local.index(net)
    if len(holders) > 1:
        jumper(net, x, holders)

# XCKN over the diode row: vbn below, en on met4 above
kick_x, kick_y = 33.0, d_down.y("vbn") + 5.6
mim(kick_x, kick_y, 12.0, (kick_x - 6.25, d_down.y("vbn")))
d_down.xs["vbn"].append(kick_x - 6.25)
en_y = bn_up.y("en")
rect("met4", kick_x - 0.4, kick_y, kick_x + 0.4, en_y + 0.4)
bn_up.xs["en"].append(kick_x)
square("via2", kick_x, en_y, 0.1)
square("met3", kick_x, en_y, 0.25)
square("via3", kick_x, en_y, 0.1)

for channel in channels:
    channel.draw()

# ----------------------------------------------------------------------
# Wells, implants and labels
# ----------------------------------------------------------------------
def closed(region, grow, gap):
    """region grown by grow, with notches and gaps under gap filled."""
    return region.sized(nm(grow)).sized(nm(gap / 2)).sized(-nm(gap / 2)).merged()


shapes["nwell"].insert(closed(pdiff.sized(nm(0.18), nm(0.25), 2) + ntap.sized(nm(0.3), nm(0.25), 2), 0, 1.3))
shapes["nsdm"].insert(closed(ndiff + ntap, 0.125, 0.38))
shapes["psdm"].insert(closed(pdiff + ptap, 0.125, 0.38))

for net in ["vss", "vdd", "vctrl", "en", "band0", "band1", "band2", "band3"]:
    x = -1.0 - 0.8 * bus.index(net)
    holder = next(channel for channel in channels if net in channel.level and channel.xs.get(net))
    label("met2", net, x, holder.y(net))

layout.write(sys.argv[1] if len(sys.argv) > 1 else "pb_ring.gds")
