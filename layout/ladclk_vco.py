import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"met2": (69, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladclk_vco")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
label_index = {name: layout.layer(*pair) for name, pair in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(index[layer]).insert(box)


def array(count, pitch, span):
    """Centres of count cuts of the given pitch, centred in a span, on the grid."""
    start = snap((span - (count - 1) * pitch) / 2)
    return [start + i * pitch for i in range(count)]


def cut_count(span, size, pitch, margin):
    return max(1, int((span - 2 * margin - size) / pitch + 1e-9) + 1)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    nx = cut_count(x1 - x0, size, pitch, margin)
    ny = cut_count(y1 - y0, size, pitch, margin)
    for cx in array(nx, pitch, x1 - x0):
        for cy in array(ny, pitch, y1 - y0):
            x, y = snap(x0 + cx), snap(y0 + cy)
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, text):
    cell.shapes(label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# devices

class Device:
    """A drawn device cell with its pins in the cell's own coordinates."""

    def __init__(self, cell, pins, box, places=None):
        self.cell = cell
        self.pins = pins
        self.box = box
        self.places = places or {}


class Placed:
    """A device placed in the top cell, with its pins moved there."""

    def __init__(self, device, trans):
        self.device = device
        self.trans = trans
        top.insert(db.DCellInstArray(device.cell.cell_index(), trans))

    def pin(self, name):
        x0, x1, y = self.device.pins[name]
        a = self.trans * db.DPoint(x0, y)
        b = self.trans * db.DPoint(x1, y)
        return min(a.x, b.x), max(a.x, b.x), a.y

    @property
    def box(self):
        return self.trans * self.device.box


_devices = {}


def fet(kind, width, length, fingers=1, reach=0.0):
    """One mos device of given finger width, vertical gates joined by a poly bar above
    the diffusion, sources strapped below on met1 and drains above on met1. A reach
    carries the source bar that far past the diffusion's right edge."""
    key = ("fet", kind, width, length, fingers, reach)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"{kind}_w{width}_l{length}_nf{fingers}_r{reach}".replace(".", "p"))
    pitch = length + 0.33
    span = fingers * pitch + 0.29
    columns = [0.145 + j * pitch for j in range(fingers + 1)]
    gates = [0.31 + i * pitch for i in range(fingers)]
    p_type = kind.startswith("pfet")

    rect(cell, "diff", 0, 0, span, width)
    rect(cell, "psdm" if p_type else "nsdm", -0.125, -0.125, span + 0.125, width + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", -0.18, -0.18, span + 0.18, width + 0.18)

    # gates and the poly bar; a poly contact keeps 0.235 from p diffusion
    gap = 0.235 if p_type else 0.19
    centres = [g + length / 2 for g in gates]
    bar_left = min(gates[0], centres[0] - 0.135)
    bar_right = max(gates[-1] + length, centres[-1] + 0.135)
    for g in gates:
        rect(cell, "poly", g, -0.13, g + length, width + gap - 0.07)
    rect(cell, "poly", bar_left, width + gap - 0.08, bar_right, width + gap + 0.25)
    for c in centres:
        rect(cell, "licon", c - 0.085, width + gap, c + 0.085, width + gap + 0.17)
    rect(cell, "npc", centres[0] - 0.185, width + gap - 0.1, centres[-1] + 0.185, width + gap + 0.27)
    rect(cell, "li", -0.75, width + gap, max(centres[-1] + 0.165, columns[-1] + 0.085), width + gap + 0.25)
    rect(cell, "mcon", -0.75, width + gap, -0.58, width + gap + 0.17)
    rect(cell, "met1", -0.825, width + gap - 0.09, -0.505, width + gap + 0.26)

    # source and drain columns
    count = cut_count(width, 0.17, 0.36, 0.10)
    rows = array(count, 0.36, width)
    for j, x in enumerate(columns):
        for y in rows:
            rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "li", x - 0.085, 0, x + 0.085, width)
        if j % 2 == 0:
            rect(cell, "met1", x - 0.115, -0.45, x + 0.115, width)
        else:
            rect(cell, "met1", x - 0.115, 0, x + 0.115, width + 0.86)
    sources = columns[0::2]
    drains = columns[1::2]
    source_end = span + reach if reach else sources[-1]
    rect(cell, "met1", sources[0] - 0.115, -0.45, source_end + 0.115, -0.19)
    rect(cell, "met1", drains[0] - 0.115, width + 0.60, drains[-1] + 0.115, width + 0.86)

    # gate taps above the source columns, between the drain straps
    for x in sources:
        rect(cell, "mcon", x - 0.085, width + gap, x + 0.085, width + gap + 0.17)
        rect(cell, "met1", x - 0.16, width + gap - 0.045, x + 0.16, width + gap + 0.215)

    pins = {
        "s": (sources[0], source_end, -0.32),
        "d": (drains[0], drains[-1], width + 0.73),
        "g": (-0.665, -0.665, width + gap + 0.085),
    }
    places = {
        "s": [(x, -0.32) for x in ([source_end] if reach else sources)],
        "d": [(x, width + 0.73) for x in drains],
        "g": [(-0.665, width + gap + 0.085)] + [(x, width + gap + 0.085) for x in sources],
    }
    device = Device(cell, pins, db.DBox(-0.825, -0.45, span + reach, width + 0.96), places)
    device.height = width
    _devices[key] = device
    return device


def res_high_po(width, length):
    """A straight res_high_po body with slotted contacts in both heads; pins a (bottom)
    and b (top) on met1."""
    key = ("res", width, length)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"rhpo_w{width}_l{length}".replace(".", "p"))
    head = 2.08
    rect(cell, "poly", 0, -head, width, length + head)
    rect(cell, "polyres", 0, 0, width, length)
    rect(cell, "npc", -0.095, -head - 0.095, width + 0.095, length + head + 0.095)
    rect(cell, "psdm", -0.11, -head - 0.11, width + 0.11, length + head + 0.11)
    side = max(0.2, (1.27 - width) / 2)
    rect(cell, "rpm", -side, -head - 0.2, width + side, length + head + 0.2)

    slots = cut_count(width, 0.19, 0.71, 0.08)
    for bottom in (-2.0, length):
        for x in array(slots, 0.71, width):
            rect(cell, "licon", x - 0.095, bottom, x + 0.095, bottom + 2.0)
        y0 = bottom - 0.08 if bottom == length else -head
        y1 = length + head if bottom == length else 0.08
        rect(cell, "li", 0, y0, width, y1)
        columns = cut_count(width, 0.17, 0.36, 0.09)
        for x in array(columns, 0.36, width):
            for y in array(5, 0.36, 2.0):
                rect(cell, "mcon", x - 0.085, bottom + y - 0.085, x + 0.085, bottom + y + 0.085)
        edge = min(0.05, (width - 0.25) / 2) if width < 0.35 else 0.05
        rect(cell, "met1", edge, bottom + 0.12, width - edge, bottom + 1.88)

    pins = {"a": (width / 2, width / 2, -1.0), "b": (width / 2, width / 2, length + 1.0)}
    places = {"a": [(width / 2, -0.3 - 0.4 * i) for i in range(4)],
              "b": [(width / 2, length + 0.3 + 0.4 * i) for i in range(4)]}
    device = Device(cell, pins, db.DBox(-side, -head - 0.2, width + side, length + head + 0.2), places)
    _devices[key] = device
    return device


def cap_mim(width, length):
    """cap_mim_m3_1 with its top plate on met4 (pin t) and the bottom plate on met3,
    brought up to a met4 strip at the right (pin b)."""
    key = ("mim", width, length)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"mim_w{width}_l{length}".replace(".", "p"))
    rect(cell, "capm", 0, 0, width, length)
    rect(cell, "met3", -0.2, -0.2, width + 1.66, length + 0.2)
    rect(cell, "met4", 0.195, 0.195, width - 0.195, length - 0.195)
    cuts(cell, "via3", 0.0, 0.0, width, length, 0.2, 0.4, 0.3)
    rect(cell, "met4", width + 1.16, -0.14, width + 1.64, length + 0.14)
    cuts(cell, "via3", width + 1.3, 0.0, width + 1.5, length, 0.2, 0.4, 0.1)
    pins = {"t": (width / 2, width / 2, length / 2), "b": (width + 1.4, width + 1.4, length / 2)}
    device = Device(cell, pins, db.DBox(-0.2, -0.2, width + 1.66, length + 0.2))
    _devices[key] = device
    return device


def tap_strip(cell, x0, x1, y, kind):
    """A substrate (p) or well (n) tap 0.41 high centred on y, strapped on met1."""
    rect(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts(cell, "licon", x0, y - 0.205, x1, y + 0.205, 0.17, 0.34, 0.06)
    rect(cell, "li", x0, y - 0.165, x1, y + 0.165)
    cuts(cell, "mcon", x0, y - 0.085, x1, y + 0.085, 0.17, 0.36, 0.1)
    rect(cell, "met1", x0, y - 0.205, x1, y + 0.205)


def place(device, x, y, mirror=False, turn=False):
    """Place a device with its diffusion's lower-left corner at (x, y); a mirrored fet
    has its gate and drain below the diffusion, and a turned resistor lies along x with
    its lower-left corner at (x, y)."""
    x, y = snap(x), snap(y)
    if turn:
        box = device.box
        trans = db.DCplxTrans(1.0, 90.0, False, db.DVector(snap(x + box.top), snap(y - box.left)))
    elif mirror:
        trans = db.DCplxTrans(1.0, 0.0, True, db.DVector(x, y + device.height))
    else:
        trans = db.DCplxTrans(1.0, 0.0, False, db.DVector(x, y))
    return Placed(device, trans)


# routing: met2 tracks, met3 drops

routes = {}


def mark(net, layer, x0, y0, x1, y1):
    rect(top, layer, x0, y0, x1, y1)
    routes.setdefault((net, layer), db.Region()).insert(
        db.Box(*[round(snap(v) * 1000) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]))


def pin_stack(net, x, y, low="met1"):
    for layer, half, high in (("met1", 0.16, 0.13), ("met2", 0.2, 0.2), ("met3", 0.25, 0.25)):
        if METALS.index(layer) >= METALS.index(low):
            mark(net, layer, x - half, y - high, x + half, y + high)
    if low == "met1":
        rect(top, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def drop(net, x, y, track_y, low="met1"):
    """A met3 drop from a pin at (x, y) to the met2 track at track_y."""
    pin_stack(net, x, y, low)
    mark(net, "met3", x - 0.2, min(y, track_y) - 0.2, x + 0.2, max(y, track_y) + 0.2)
    mark(net, "met2", x - 0.2, track_y - 0.2, x + 0.2, track_y + 0.2)
    rect(top, "via2", x - 0.1, track_y - 0.1, x + 0.1, track_y + 0.1)


def track(net, x0, x1, y, width=0.4):
    mark(net, "met2", x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def connect(net, pins, track_y, extend=(0.0, 0.0)):
    """Drop every pin (x, y) to one met2 track at track_y."""
    xs = [p[0] for p in pins]
    track(net, min(xs) - extend[0], max(xs) + extend[1], track_y)
    for pin in pins:
        drop(net, pin[0], pin[1], track_y, *pin[2:])


def strap(net, x, y0, y1, width=0.23):
    mark(net, "met1", x - width / 2, y0, x + width / 2, y1)


def rail(net, x0, x1, y, kind):
    """A tap strip with a met2 rail above it."""
    tap_strip(top, x0, x1, y, kind)
    track(net, x0, x1, y, 0.6)
    mark(net, "met1", x0, y - 0.205, x1, y + 0.205)
    cuts(top, "via1", x0, y - 0.2, x1, y + 0.2, 0.15, 0.4, 0.1)


def options(placed, name):
    """Every place on a pin where a drop may land: its contact columns, or points along
    a resistor head."""
    points = [placed.trans * db.DPoint(x, y) for x, y in placed.device.places[name]]
    return [(p.x, p.y) for p in points]


def choose(channel):
    """Pick one place for each pin of a channel, keeping drops of different nets at
    least 0.8 apart; pins with fewer places are served first."""
    pins = [(net, places) for net, entries in channel.items() for places in entries]
    pins.sort(key=lambda item: len(item[1]))
    taken = []
    chosen = {}
    for net, places in pins:
        for place_ in places:
            if all(abs(place_[0] - x) >= 0.8 or (other == net and abs(place_[0] - x) < 0.01)
                   for x, other in taken):
                break
        else:
            raise ValueError(f"no free place for a pin of {net} near x = {places[0][0]:.2f}")
        taken.append((place_[0], net))
        chosen.setdefault(net, []).append(place_)
    return chosen


def at(placed, name, where=0):
    """A point on a pin: where is 0 for the left end, -1 for the right end."""
    x0, x1, y = placed.pin(name)
    return (x0 if where == 0 else x1), y


# ring and restore

RING_PITCH = 4.0
RING_ORDER = [1, 5, 2, 4, 3]
Y_NS, Y_N, Y_P, Y_PS = 0.0, 9.8, 19.8, 31.8
Y_VSS, Y_VDD, Y_PTAP, Y_NTAP = -2.0, 44.4, 8.9, 28.9
Y_NR, Y_VN = 7.3, 8.1
Y_VP, Y_PR = 29.7, 30.5
RING_TRACKS = [15.2, 16.0, 16.8, 17.6, 18.4]


def draw_ring(x0, y0, restore_pins):
    """Five equal stages in the order of RING_ORDER, so that no node spans more than two
    stages; returns the x of the row's right edge."""
    starve_n = fet("nfet_01v8", 5.65, 1.0, 2)       # 1 um long against flicker
    switch_n = fet("nfet_01v8_lvt", 4.0, 0.15)      # fast edges against the node wire
    switch_p = fet("pfet_01v8", 8.0, 0.15)          # fast edges against the node wire
    starve_p = fet("pfet_01v8_lvt", 11.35, 1.0, 2)  # 1 um long against flicker

    stages = {}
    for position, stage in enumerate(RING_ORDER):
        x = x0 + position * RING_PITCH
        ns = place(starve_n, x, y0 + Y_NS)
        n = place(switch_n, x + 1.33, y0 + Y_N)
        p = place(switch_p, x + 1.33, y0 + Y_P, mirror=True)
        ps = place(starve_p, x, y0 + Y_PS, mirror=True)
        stages[stage] = (ns, n, p, ps)

        for column in (0, -1):
            sx, sy = at(ns, "s", column)
            strap("VSS", sx, y0 + Y_VSS, sy)
            sx, sy = at(ps, "s", column)
            strap("VDD", sx, sy, y0 + Y_VDD)
        connect(f"VN{stage}", [at(ns, "d"), at(n, "s")], y0 + Y_VN)
        connect(f"VP{stage}", [at(p, "s"), at(ps, "d")], y0 + Y_VP)

    right = x0 + 5 * RING_PITCH
    # the bias reaches nr and pr through met4 at these landings
    landings = {"NR": (x0 + 2.4, y0 + Y_NR), "PR": (x0 + 6.4, y0 + Y_PR)}
    connect("NR", [at(stages[k][0], "g") for k in RING_ORDER] + [landings["NR"] + ("met2",)], y0 + Y_NR)
    connect("PR", [at(stages[k][3], "g") for k in RING_ORDER] + [landings["PR"] + ("met2",)], y0 + Y_PR)

    # ring nodes padded to one length, so that every stage sees the same wire
    spans = {}
    for k in range(1, 6):
        driver, load = stages[k], stages[k % 5 + 1]
        drain = at(driver[1], "d")[0]
        gate = at(load[1], "g")[0]
        spans[k % 5 + 1] = (drain, gate)
    length = max(abs(a - b) for a, b in spans.values())
    for number, (drain, gate) in spans.items():
        node = f"RN{number}"
        driver = stages[(number - 2) % 5 + 1]
        load = stages[number]
        low, high = min(drain, gate), max(drain, gate)
        pins = [at(driver[1], "d"), at(driver[2], "d"), at(load[1], "g"), at(load[2], "g")]
        if number == 1:
            pins += restore_pins
            low = min(low, min(point[0] for point in restore_pins))
        pad = max(0.0, length - (high - low))
        if number == 1:
            extend = (pad, 0.0)
        elif low - pad / 2 < x0:
            extend = (0.0, pad)
        else:
            extend = (pad / 2, pad / 2)
        connect(node, pins, y0 + RING_TRACKS[number - 1], extend)
    return right, landings


def draw_restore(x1, y0):
    """Inverter, nand with EN and driver from RN1 to CKV, placed left of the ring from x1
    leftwards, with the RN1 clamp."""
    sense_n = fet("nfet_01v8", 0.5, 0.15)    # light load on the ring node
    sense_p = fet("pfet_01v8", 1.0, 0.15)    # light load on the ring node
    nand_n = fet("nfet_01v8", 2.0, 0.15)     # nand with en holds ckv low
    nand_p = fet("pfet_01v8", 2.0, 0.15)     # nand with en holds ckv low
    drive_n = fet("nfet_01v8", 2.0, 0.15)    # drives two inv_2 and 15 ff
    drive_p = fet("pfet_01v8", 4.0, 0.15)    # drives two inv_2 and 15 ff
    clamp_p = fet("pfet_01v8", 0.42, 0.15)   # minimum load on the ring node

    slot = 2.4
    xs = [x1 - 1.0 - slot * (i + 1) for i in range(5)]
    xo1n = place(sense_n, xs[0], y0 + Y_N)
    xo1p = place(sense_p, xs[0], y0 + Y_P, mirror=True)
    xep4 = place(clamp_p, xs[1], y0 + Y_P, mirror=True)
    xo2n = place(nand_n, xs[2], y0 + Y_N)
    xo2p = place(nand_p, xs[2], y0 + Y_P, mirror=True)
    xo2m = place(nand_n, xs[3], y0 + Y_N)
    xo2q = place(nand_p, xs[3], y0 + Y_P, mirror=True)
    xo3n = place(drive_n, xs[4], y0 + Y_N)
    xo3p = place(drive_p, xs[4], y0 + Y_P, mirror=True)

    for device in (xo1n, xo2m, xo3n):
        x, y = at(device, "s")
        strap("VSS", x, y0 + Y_VSS, y)
    for device in (xo1p, xep4, xo2p, xo2q, xo3p):
        x, y = at(device, "s")
        drop("VDD", x, y, y0 + Y_VDD)

    connect("S2M", [at(xo2n, "s"), at(xo2m, "d")], y0 + Y_VN)
    connect("S1", [at(xo1n, "d"), at(xo1p, "d"), at(xo2n, "g"), at(xo2p, "g")], y0 + RING_TRACKS[1])
    connect("S2", [at(xo2n, "d"), at(xo2p, "d"), at(xo2q, "d"), at(xo3n, "g"), at(xo3p, "g")],
            y0 + RING_TRACKS[2])
    connect("CKV", [at(xo3n, "d"), at(xo3p, "d")], y0 + RING_TRACKS[3])
    en_landing = (xs[4] - 1.5, y0 + RING_TRACKS[4])
    connect("EN", [at(xep4, "g"), at(xo2m, "g"), at(xo2q, "g"), en_landing + ("met2",)], y0 + RING_TRACKS[4])
    ckv = at(xo3n, "d")
    return {"RN1": [at(xo1n, "g"), at(xo1p, "g"), at(xep4, "d")], "left": xs[4] - 2.0,
            "EN": en_landing, "CKV": (ckv[0], y0 + RING_TRACKS[3])}


# band ladder, switches and pull-downs

LADDER = [  # name, width, upper node, lower node
    ("XRL7", 2.303, "TAP7", "G"),
    ("XRL6", 22.066, "TAP7", "TAP6"),
    ("XRL5", 20.626, "TAP5", "TAP6"),
    ("XRL4", 19.422, "TAP5", "TAP4"),
    ("XRL3", 18.007, "TAP3", "TAP4"),
    ("XRL2", 16.701, "TAP3", "TAP2"),
    ("XRL1", 15.46, "TAP1", "TAP2"),
    ("XRL0", 14.27, "TAP1", "TAP0"),
]
LADDER_GAP = 0.3


def draw_ladder(x0, y0):
    """Ladder bodies side by side in one row, joined head to head; each tap's switch
    and its pull-down sit above or below the head pair that forms the tap."""
    heads = {}
    x = x0
    for _, width, upper, lower in LADDER:
        place(res_high_po(width, 8.0), x, y0)  # equal length keeps the head share equal
        heads.setdefault(upper, []).append((x, x + width, y0 + 9.0))
        heads.setdefault(lower, []).append((x, x + width, y0 - 1.0))
        x += width + LADDER_GAP
    right = x - LADDER_GAP
    rect(top, "psdm", x0 - 0.11, y0 - 2.19, right + 0.11, y0 + 10.19)
    rect(top, "npc", x0 - 0.095, y0 - 2.175, right + 0.095, y0 + 10.175)
    for node, spans in heads.items():
        if len(spans) == 2:
            (_, a1, y), (b0, _, _) = spans
            rect(top, "met1", a1 - 1.0, y - 0.88, b0 + 1.0, y + 0.88)

    switch = fet("nfet_01v8_lvt", 10.0, 0.15, 30)  # on-resistance under 2% of the smallest section
    pull = fet("nfet_01v8", 0.42, 10.0)              # weak against the pmos tree, about 5 ua
    y_upper = y0 + 11.5
    y_lower = y0 - 13.5
    rows = {"upper": [], "lower": []}
    for tap in range(8):
        node = f"TAP{tap}"
        spans = heads[node]
        centre = (spans[0][0] + spans[-1][1]) / 2 if len(spans) == 2 else (spans[0][0] + spans[0][1]) / 2
        x_switch = centre - switch.box.width() / 2 + 0.825
        upper = tap % 2 == 1
        # the last pull-down has no room between the switches, so it goes to the right
        x_pull = x_switch + switch.box.width() + 1.6 if tap == 0 else x_switch - 13.0
        if upper:
            sw = place(switch, x_switch, y_upper, mirror=True)
            pd = place(pull, x_pull, y_upper + 9.58, mirror=True)
            dy = sw.pin("d")[2]
            rect(top, "met1", centre - 1.5, y0 + 9.0, centre + 1.5, dy)
        else:
            sw = place(switch, x_switch, y_lower)
            pd = place(pull, x_pull, y_lower)
            dy = sw.pin("d")[2]
            rect(top, "met1", centre - 1.5, dy, centre + 1.5, y0 - 1.0)
        rows["upper" if upper else "lower"].append((tap, sw, pd))

    # supply rails beside the switch rows
    y_rail_upper = y_upper + 11.4
    y_rail_lower = y_lower - 1.4
    left = x0 - 20.5
    right = max(right, max(pd.box.right for tap, sw, pd in rows["lower"]) + 0.5)
    rail("VSS", left, right, y_rail_upper, "p")
    rail("VSS", left, right, y_rail_lower, "p")
    for tap, sw, pd in rows["upper"] + rows["lower"]:
        rail_y = y_rail_upper if tap % 2 else y_rail_lower
        for device in (sw, pd):
            for column in (0, -1):
                sx, sy = at(device, "s", column)
                strap("VSS", sx, min(sy, rail_y), max(sy, rail_y))

    # select and enable tracks above and below
    upper_tracks = [y_rail_upper + 1.2 + 0.8 * i for i in range(5)]
    lower_tracks = [y_rail_lower - 1.2 - 0.8 * i for i in range(5)]
    pins = {}
    for tap, sw, pd in rows["upper"] + rows["lower"]:
        pins[f"SEL{tap}"] = [at(sw, "g"), at(pd, "d")]
    en_upper = [at(pd, "g") for tap, sw, pd in rows["upper"]]
    en_lower = [at(pd, "g") for tap, sw, pd in rows["lower"]]
    riser = (left + 0.5, upper_tracks[4], "met2")
    connect("EN", en_upper + [riser], upper_tracks[4])
    connect("EN", en_lower + [riser], lower_tracks[4])
    g_x0, _, g_y = heads["G"][0]
    sel_tracks = {}
    for i, tap in enumerate((7, 5, 3, 1)):
        sel_tracks[tap] = upper_tracks[i]
    for i, tap in enumerate((6, 4, 2, 0)):
        sel_tracks[tap] = lower_tracks[i]
    return {"sel_tracks": sel_tracks, "sel_pins": pins, "left": left, "top": upper_tracks[-1] + 0.5,
            "vss": (y_rail_lower, y_rail_upper), "en": riser[:2], "g": (g_x0 + 1.0, g_y)}


# band decoder and literals

TREE = [  # name, gate, source, drain
    ("XDT", "ENB", "VDD", "DTOP"),
    ("XDA0", "BAND2", "DTOP", "DA0"),
    ("XDA1", "BANDB2", "DTOP", "DA1"),
    ("XDB00", "BAND1", "DA0", "DB00"),
    ("XDB01", "BANDB1", "DA0", "DB01"),
    ("XDB10", "BAND1", "DA1", "DB10"),
    ("XDB11", "BANDB1", "DA1", "DB11"),
] + [(f"XDC{k}", "BANDB0" if k % 2 else "BAND0", f"DB{k // 4}{k // 2 % 2}", f"SEL{k}") for k in range(8)]
LITERALS = [("EN", "ENB"), ("BAND0", "BANDB0"), ("BAND1", "BANDB1"), ("BAND2", "BANDB2")]
DECODER_PITCH = 3.2


def draw_decoder(x0, y0, ladder):
    """Literal inverters at the left, then the pmos tree with the select drains facing
    the ladder below, whose select tracks the drains join."""
    literal_n = fet("nfet_01v8", 1.0, 0.15)           # minimum static logic
    literal_p = fet("pfet_01v8", 2.0, 0.15)           # minimum static logic
    tree_p = fet("pfet_01v8", 1.0, 0.15, reach=0.7)  # minimum, static

    y_n = y0 + 1.5
    y_p = y0 + 10.8
    mid = [y0 + 3.9 + 0.8 * i for i in range(8)]
    upper = [y_p + 3.1 + 0.8 * i for i in range(7)]
    y_vdd = upper[-1] + 1.4
    pins = {}

    def add(net, point):
        pins.setdefault(net, []).append(point)

    x = x0
    for gate, out in LITERALS:
        n = place(literal_n, x, y_n)
        p = place(literal_p, x, y_p, mirror=True)
        sx, sy = at(n, "s")
        strap("VSS", sx, y0, sy)
        add("VDD", at(p, "s"))
        for device in (n, p):
            add(gate, at(device, "g"))
            add(out, at(device, "d"))
        x += DECODER_PITCH
    for _, gate, source, drain in TREE:
        p = place(tree_p, x, y_p, mirror=True)
        add(gate, at(p, "g"))
        add(source, at(p, "s", -1))
        add(drain, at(p, "d"))
        x += DECODER_PITCH
    right = x

    rail("VSS", x0 - 1.5, right, y0, "p")
    rail("VDD", x0 - 1.5, right, y_vdd, "n")
    rect(top, "nwell", x0 - 2.0, y_p - 1.4, right + 0.5, y_vdd + 0.6)

    landings = {"EN": (x0 - 1.5, mid[0]), "ENB": (x0 + DECODER_PITCH + 1.65, mid[1])}
    for net, point in landings.items():
        pins[net].append(point + ("met2",))
    for i, net in enumerate(["EN", "ENB", "BAND0", "BANDB0", "BAND1", "BANDB1", "BAND2", "BANDB2"]):
        connect(net, pins[net], mid[i])
    for i, net in enumerate(["DTOP", "DA0", "DA1", "DB00", "DB01", "DB10", "DB11"]):
        connect(net, pins[net], upper[i])
    for x_pin, y_pin in pins["VDD"]:
        drop("VDD", x_pin, y_pin, y_vdd)
    for k in range(8):
        net = f"SEL{k}"
        connect(net, pins[net] + ladder["sel_pins"][net], ladder["sel_tracks"][k])
    return {"left": x0 - 1.5, "right": right, "landings": landings, "bands": mid[2::2],
            "vss": y0, "vdd": y_vdd}


# bias: vgs/r core, start-up, clamps, divider, steering, references

def pack(spans, first, pitch=0.8, margin=1.2):
    """Tracks for nets given their x spans: each net takes the lowest track whose nets
    end clear of its own span."""
    ends = []
    tracks = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for i, end in enumerate(ends):
            if end + margin < low:
                ends[i] = high
                break
        else:
            i = len(ends)
            ends.append(high)
        tracks[net] = first + pitch * i
    return tracks, first + pitch * (len(ends) - 1)


def vtap(x, y0, y1, rail_y, kind, clear=()):
    """A vertical tap 0.41 wide centred on x from y0 to y1, one end on the rail at
    rail_y; its contacts keep clear of the rail's own and of the strips at clear."""
    low, high = (y0 + 0.5, y1) if abs(y0 - rail_y) < abs(y1 - rail_y) else (y0, y1 - 0.5)
    spans = [(low, high)]
    for y in clear:
        spans = [piece for a, b in spans for piece in ((a, min(b, y - 0.5)), (max(a, y + 0.5), b))
                 if piece[1] - piece[0] > 0.5]
    rect(top, "tap", x - 0.205, y0, x + 0.205, y1)
    rect(top, "psdm" if kind == "p" else "nsdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    rect(top, "met1", x - 0.205, y0, x + 0.205, y1)
    for a, b in spans:
        cuts(top, "licon", x - 0.205, a, x + 0.205, b, 0.17, 0.34, 0.06)
        rect(top, "li", x - 0.165, a, x + 0.165, b)
        cuts(top, "mcon", x - 0.085, a, x + 0.085, b, 0.17, 0.36, 0.1)


def draw_row(parts, x0, y, rail_y, kind, mirror=False, gap=2.4):
    """Devices left to right from x0 with a vertical tap before, between and after
    them, reaching the rail at rail_y; mirrored devices hang from the row's top, so
    that every diffusion stays near a tap. Returns the devices and the right edge."""
    height = max(device.height for name, device in parts)
    placed = {}
    x = x0
    heights = []
    for name, device in parts:
        lift = height - device.height if mirror else 0.0
        placed[name] = place(device, x + 0.825, y + lift, mirror=mirror)
        heights.append((x - gap / 2, x + device.box.width() + gap / 2, device.height))
        x += device.box.width() + gap
    for i, (left, right, tall) in enumerate(heights):
        reach = max(tall, heights[i - 1][2] if i else 0.0)
        low, high = (y + height - reach, y + height) if mirror else (y, y + reach)
        vtap(left, min(low, rail_y), max(high, rail_y), rail_y, kind)
    left, right, tall = heights[-1]
    low, high = (y + height - tall, y + height) if mirror else (y, y + tall)
    vtap(right, min(low, rail_y), max(high, rail_y), rail_y, kind)
    return placed, x - gap


def draw_bias(x0, y0, landings, shift_b=0.0, shift_c=0.0, shift_r=0.0):
    """Three rows over the bias: nmos with their sources on VSS, the steering pair with
    the core follower and the resistors, and pmos with their sources on VDD."""
    parts_a = [
        ("XMB", fet("nfet_01v8", 20.0, 1.0, 15)),         # density sets the vgs slope
        ("XTA", fet("nfet_01v8", 17.2, 2.5, 10)),         # alpha/2 of the core, 200 um2
        ("XTB", fet("nfet_01v8", 17.2, 2.5, 10)),         # matches its partner
        ("XEN1", fet("nfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XEN2", fet("nfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XSN", fet("nfet_01v8", 1.0, 0.15)),             # minimum, off in operation
        ("XSD", fet("nfet_01v8", 10.0, 1.0)),             # holds the injector off at the lowest g
        ("XSI", fet("nfet_01v8", 2.0, 0.5)),              # minimum, off in operation
        ("XNR", fet("nfet_01v8", 4.2, 1.0)),              # high overdrive keeps the stage devices small
        ("XNC", fet("nfet_01v8", 4.2, 1.0)),              # copy of xnr
        ("XEN3", fet("nfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XVS", fet("nfet_01v8_lvt", 4.0, 0.15)),         # under 0.3% of the lower leg
    ]
    parts_b = [
        ("XMF", fet("nfet_01v8_lvt", 20.0, 1.0, 10)),     # low vt for headroom at 1.71 v
        ("XPA", fet("nfet_01v8_lvt", 10.0, 2.0, 10)),     # 200 um2 against flicker
        ("XPB", fet("nfet_01v8_lvt", 10.0, 2.0, 10)),     # matches its partner
    ]
    parts_c = [
        ("XEP1", fet("pfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XEP2", fet("pfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XEP3", fet("pfet_01v8", 1.0, 0.15)),            # minimum, static clamp
        ("XSP", fet("pfet_01v8", 1.0, 8.0)),              # a few ua while the core runs
        ("XPR", fet("pfet_01v8_lvt", 8.6, 1.0)),          # same density as the ring pmos
        ("XMP1", fet("pfet_01v8_lvt", 20.0, 1.0, 10)),    # shared by every stage, 200 um2
        ("XMP2", fet("pfet_01v8_lvt", 20.0, 1.0, 10)),    # matches xmp1
        ("XPD", fet("pfet_01v8_lvt", 20.0, 1.0, 10)),     # steered share diode, matches xmp1
        ("XQF", fet("pfet_01v8_lvt", 10.0, 4.0, 10)),     # fixed share, 200 um2
        ("XQS", fet("pfet_01v8_lvt", 10.0, 4.0, 10)),     # steered share, 200 um2
    ]
    ends = {
        "XEN1": ("VSS", "ENB", "G"), "XEN2": ("VSS", "ENB", "X"), "XSN": ("VSS", "ENB", "SU"),
        "XSD": ("VSS", "G", "SU"), "XSI": ("VSS", "SU", "Y"), "XMB": ("VSS", "G", "X"),
        "XTA": ("VSS", "GT", "SA"), "XTB": ("VSS", "GT", "SB"), "XNR": ("VSS", "NR", "NR"),
        "XNC": ("VSS", "NR", "PR"), "XEN3": ("VSS", "ENB", "NR"), "XVS": ("VSS", "EN", "VRS"),
        "XIB": ("VSS", "GT", "IBCP"),
        "XMF": ("G", "X", "Y"), "XPA": ("SA", "VCTRL", "PS"), "XPB": ("SB", "VREF", "VDD"),
        "XEP1": ("VDD", "EN", "Y"), "XEP2": ("VDD", "EN", "PS"), "XEP3": ("VDD", "EN", "PR"),
        "XSP": ("VDD", "ENB", "SU"), "XPR": ("VDD", "PR", "PR"), "XMP1": ("VDD", "Y", "Y"),
        "XMP2": ("VDD", "Y", "X"), "XPD": ("VDD", "PS", "PS"), "XQF": ("VDD", "Y", "NR"),
        "XQS": ("VDD", "PS", "NR"),
    }

    # row a on the lower rail
    y_a = y0 + 1.4
    row_a, right_a = draw_row(parts_a, x0, y_a, y0, "p")
    channel_ab = {}
    channel_bc = {}

    def add(channel, net, places):
        channel.setdefault(net, []).append(places)

    for name, placed in row_a.items():
        source, gate, drain = ends[name]
        for column in (0, -1):
            sx, sy = at(placed, "s", column)
            strap("VSS", sx, y0, sy)
        add(channel_ab, gate, options(placed, "g"))
        add(channel_ab, drain, options(placed, "d"))
    top_a = y_a + max(p.device.height for p in row_a.values()) + 0.96

    # row b: its sources and the resistor heads fall to the lower channel
    y_b = top_a + 12.2
    row_b, right_b = draw_row(parts_b, x0 + shift_b, y_b, y_b - 1.2, "p")
    for name, placed in row_b.items():
        source, gate, drain = ends[name]
        add(channel_ab, source, options(placed, "s"))
        add(channel_bc, gate, options(placed, "g"))
        add(channel_bc, drain, options(placed, "d"))
    x = right_b + 3.0 + shift_r
    xrd = place(res_high_po(1.0, 5.602), x, y_b + 0.5, turn=True)    # full steering at vref +- 0.4 v
    add(channel_ab, "SA", options(xrd, "a"))
    add(channel_ab, "SB", options(xrd, "b"))
    x = xrd.box.right + 1.0
    xrf = place(res_high_po(0.35, 20.555), x, y_b + 0.5, turn=True)  # isolates the copy gates from g
    add(channel_ab, "G", options(xrf, "a"))
    add(channel_ab, "GT", options(xrf, "b"))
    x = xrf.box.right + 1.5
    units = []
    for i in range(17):
        units.append(place(res_high_po(0.35, 9.786), x + i, y_b + 2.3))  # 17 equal units give 8/17 of vdd
    for i in range(16):
        name = "b" if i % 2 else "a"
        x1, _, y = units[i].pin(name)
        rect(top, "met1", x1 - 0.125, y - 0.88, x1 + 1.125, y + 0.88)
    add(channel_bc, "VDD", options(units[0], "b"))
    add(channel_ab, "VREF", options(units[8], "a"))
    add(channel_ab, "VRS", options(units[16], "a"))
    right_b = units[-1].box.right
    tap_strip(top, x0, right_b, y_b - 1.2, "p")
    top_b = y_b + 20.0

    # row c under the upper rail
    y_c = top_b + 12.2
    y_vdd = y_c + 21.4
    row_c, right_c = draw_row(parts_c, x0 + shift_c, y_c, y_vdd, "n", mirror=True)
    for name, placed in row_c.items():
        source, gate, drain = ends[name]
        for column in (0, -1):
            sx, sy = at(placed, "s", column)
            strap("VDD", sx, sy, y_vdd)
        add(channel_bc, gate, options(placed, "g"))
        add(channel_bc, drain, options(placed, "d"))
    # the pump's reference mirror stands alone at the right edge, one finger as drawn
    # in the schematic, reaching past row a beside the rows above
    edge = max(right_a, right_b, right_c) + 2.4
    mirror = fet("nfet_01v8", 40.5, 1.0)  # one eighth of the core
    xib = place(mirror, edge + 0.825, y_a)
    for column in (0, -1):
        sx, sy = at(xib, "s", column)
        strap("VSS", sx, y0, sy)
    add(channel_ab, "GT", options(xib, "g"))
    add(channel_ab, "IBCP", options(xib, "d"))
    vtap(edge - 1.2, y0, y_a + 40.5, y0, "p", clear=[top_a + 0.4])
    vtap(xib.box.right + 1.2, y0, y_a + 40.5, y0, "p")
    right = xib.box.right + 1.7
    rail("VSS", x0 - 1.8, right, y0, "p")
    rail("VDD", x0 - 1.8, right, y_vdd, "n")
    rect(top, "nwell", x0 - 2.3, y_c - 1.4, right + 0.5, y_vdd + 0.6)
    tap_strip(top, x0 - 1.4, edge - 1.2, top_a + 0.4, "p")
    strap("VSS", x0 - 1.2, y0, y_b - 1.2, 0.41)

    # nets in both channels rise through row b wherever no pin is near
    for net, xs in landings.items():
        for x in xs:
            add(channel_ab, net, [(x, None)])
    channel_ab = choose(channel_ab)
    channel_bc = choose(channel_bc)
    used = [p[0] for pins in list(channel_ab.values()) + list(channel_bc.values()) for p in pins]
    free = []
    for k in range(int((right_b - x0) / 0.4)):
        x = x0 + 0.4 * k
        if all(abs(x - u) >= 0.8 for u in used + free):
            free.append(x)
    both = sorted(set(channel_ab) & set(channel_bc) - {"VDD"})
    risers = dict(zip(both, free))
    assert len(risers) == len(both), (both, free)
    risers["VDD"] = x0 - 1.6

    def spans(channel):
        result = {}
        for net, pins in channel.items():
            xs = [p[0] for p in pins] + ([risers[net]] if net in risers else [])
            result[net] = (min(xs), max(xs))
        return result

    tracks_ab, last_ab = pack(spans(channel_ab), top_a + 1.3)
    tracks_bc, last_bc = pack(spans(channel_bc), top_b + 1.3)
    assert last_ab < y_b - 0.86 and last_bc < y_c - 1.22, (last_ab, y_b, last_bc, y_c)
    for net, pins in channel_ab.items():
        channel_ab[net] = [(p[0], tracks_ab[net], "met2") if p[1] is None else p for p in pins]
    for net in both:
        riser = (risers[net], tracks_bc[net], "met2")
        channel_ab[net].append(riser)
        channel_bc[net].append(riser)
    channel_bc["VDD"].append((risers["VDD"], y_vdd, "met2"))
    for net, pins in channel_ab.items():
        connect(net, pins, tracks_ab[net])
    for net, pins in channel_bc.items():
        connect(net, pins, tracks_bc[net])
    return {"tracks_ab": tracks_ab, "tracks_bc": tracks_bc, "y_vdd": y_vdd, "right": right,
            "left": x0 - 1.8}


def check_routes():
    """Routing shapes of different nets that touch or sit closer than the layer's spacing."""
    spacing = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
    problems = []
    for layer, gap in spacing.items():
        nets = {net: region.merged() for (net, name), region in routes.items() if name == layer}
        names = sorted(nets)
        grown = {net: nets[net].sized(round(gap * 500)) for net in names}
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                overlap = grown[a] & grown[b]
                if not overlap.is_empty():
                    box = overlap.bbox()
                    problems.append(f"{layer} {a} {b} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
    return problems


def draw_ring_group(x0, y0):
    """Restore, ring, their supply rails, taps and well; returns the group's x extent."""
    restore = draw_restore(x0, y0)
    right, landings = draw_ring(x0, y0, restore["RN1"])
    landings["EN"] = restore["EN"]
    landings["CKV"] = restore["CKV"]
    left = restore["left"]
    rail("VSS", left, right, y0 + Y_VSS, "p")
    rail("VDD", left, right, y0 + Y_VDD, "n")
    tap_strip(top, left + 0.3, right - 0.3, y0 + Y_PTAP, "p")
    tap_strip(top, left + 0.3, right - 0.3, y0 + Y_NTAP, "n")
    for x in (left + 0.45, right - 0.45):
        strap("VSS", x, y0 + Y_VSS, y0 + Y_PTAP, 0.3)
        strap("VDD", x, y0 + Y_NTAP, y0 + Y_VDD, 0.3)
    rect(top, "nwell", left - 0.5, y0 + Y_P - 1.4, right + 0.5, y0 + Y_VDD + 0.6)
    return left, right, landings


def rise(net, x, y0, y1, width=0.4, ends=(True, True)):
    """A met4 line between met3 landings at (x, y0) and (x, y1); an end left out of
    ends joins met4 that is already there."""
    for y, landing in zip((y0, y1), ends):
        if not landing:
            continue
        rect(top, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        mark(net, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    mark(net, "met4", x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)


def spine(net, x, ys, extents):
    """A met4 supply spine at x joining the met2 rails at ys, each rail carried to
    the spine from the x given in extents."""
    for y, start in zip(ys, extents):
        track(net, x - 0.5, start, y, 0.6)
        mark(net, "met3", x - 0.5, y - 0.3, x + 0.5, y + 0.3)
        cuts(top, "via2", x - 0.5, y - 0.3, x + 0.5, y + 0.3, 0.2, 0.4, 0.05)
        cuts(top, "via3", x - 0.5, y - 0.3, x + 0.5, y + 0.3, 0.2, 0.4, 0.06)
    mark(net, "met4", x - 0.5, min(ys) - 0.3, x + 0.5, max(ys) + 0.3)


def label_track(net, y, x=None):
    """Label the net on its met2 at height y, at x or at the middle of that piece."""
    for polygon in routes[(net, "met2")].merged().each():
        box = polygon.bbox()
        if box.bottom <= y * 1000 <= box.top and (x is None or box.left <= x * 1000 <= box.right):
            label(top, "met2", x if x is not None else box.center().x / 1000, y, net)
            return
    raise ValueError(f"no met2 of {net} at y = {y}")


# offsets of the bias rows, chosen so that no two drops of different nets meet
BIAS_X = -19.0
BIAS_SHIFTS = (0.0, 0.0, 0.0)


def main():
    ladder = draw_ladder(0.0, 0.0)
    decoder = draw_decoder(-2.4, ladder["top"] + 1.0, ladder)
    ring_y = decoder["vss"] + 2.0
    ring_left, _, ring = draw_ring_group(77.0, ring_y)

    # the core's mim sits alone right of the ring, with nothing under it
    mim_x, mim_y = 99.2, 31.0
    x_rise = mim_x + 22.5
    place(cap_mim(45.0, 45.0), mim_x, mim_y)  # dominant pole of the x-g loop
    mark("X", "met4", mim_x + 0.195, mim_y + 0.195, mim_x + 44.805, mim_y + 44.805)
    mark("VSS", "met4", mim_x + 46.16, mim_y - 0.14, mim_x + 46.64, mim_y + 45.14)
    rect(top, "met3", mim_x - 0.2, mim_y - 1.7, mim_x + 46.66, mim_y)
    cuts(top, "via2", mim_x, mim_y - 1.5, mim_x + 46.4, mim_y - 0.5, 0.2, 0.4, 0.1)
    track("VSS", mim_x, mim_x + 46.4, mim_y - 1.0, 1.0)
    rect(top, "met2", mim_x - 0.2, decoder["vss"], mim_x + 1.0, mim_y - 0.5)
    track("VSS", decoder["right"], mim_x + 1.0, decoder["vss"], 0.6)

    # bias above, reached by met4 from every group below
    g_x, g_y = ladder["g"]
    en_x, en_y = ladder["en"]
    landings = {
        "G": [g_x], "X": [x_rise], "NR": [ring["NR"][0]], "PR": [ring["PR"][0]],
        "EN": [en_x, decoder["landings"]["EN"][0], ring["EN"][0]],
        "ENB": [decoder["landings"]["ENB"][0]],
    }
    bias_y = mim_y + 46.5
    bias = draw_bias(BIAS_X, bias_y, landings, *BIAS_SHIFTS)
    tracks = bias["tracks_ab"]

    pin_stack("G", g_x, g_y)
    rise("G", g_x, g_y, tracks["G"])
    rise("X", x_rise, mim_y + 44.6, tracks["X"], ends=(False, True))
    for net in ("NR", "PR", "EN"):
        x, y = ring[net]
        rise(net, x, y, tracks[net])
    for net in ("EN", "ENB"):
        x, y = decoder["landings"][net]
        rise(net, x, y, tracks[net])
    rise("EN", en_x, en_y, tracks["EN"])

    # supply spines at the left edge
    spine("VSS", -22.5, [ladder["vss"][0], ladder["vss"][1], decoder["vss"], bias_y],
          [ladder["left"], ladder["left"], decoder["left"], bias["left"]])
    spine("VDD", -24.0, [decoder["vdd"], ring_y + Y_VDD, bias["y_vdd"]],
          [decoder["left"], ring_left, bias["left"]])

    # ports and probed nets
    label_track("VSS", ladder["vss"][1])
    label_track("VDD", bias["y_vdd"])
    label_track("EN", tracks["EN"], en_x)
    for k, y in enumerate(decoder["bands"]):
        label_track(f"BAND{k}", y)
    label_track("VCTRL", bias["tracks_bc"]["VCTRL"])
    label_track("IBCP", tracks["IBCP"])
    label_track("CKV", ring["CKV"][1])
    label_track("VREF", tracks["VREF"])
    label_track("G", tracks["G"], g_x)
    label_track("NR", ring["NR"][1])
    label_track("PR", ring["PR"][1])
    label_track("RN1", ring_y + RING_TRACKS[0])

    problems = check_routes()
    for problem in problems:
        print("route:", problem, file=sys.stderr)
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ladclk_vco.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
