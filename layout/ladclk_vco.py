import bisect
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "urpm": (79, 20), "polyres": (66, 13),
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


def fet(kind, width, length, fingers=1, reach=0.0, drain_reach=0.0):
    """One mos device of given finger width, vertical gates joined by a poly bar above
    the diffusion, sources strapped below on met1 and drains above on met1. A reach
    carries the source bar that far past the diffusion's right edge."""
    key = ("fet", kind, width, length, fingers, reach, drain_reach)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"{kind}_w{width}_l{length}_nf{fingers}_r{reach}_{drain_reach}".replace(".", "p"))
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
    drain_end = span + drain_reach if drain_reach else drains[-1]
    rect(cell, "met1", drains[0] - 0.115, width + 0.60, drain_end + 0.115, width + 0.86)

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
        "d": [(x, width + 0.73) for x in drains + ([drain_end] if drain_reach else [])],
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


def res_folded(width, length, count, marker="urpm"):
    """A poly resistor folded into an even count of vertical segments, joined by bars
    at alternate ends, with both contact heads below; pins a (first) and b (last) on
    met1. The segment length is set so that the extracted length is the given one."""
    key = ("folded", width, length, count, marker)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"rfold_w{width}_l{length}".replace(".", "p"))
    pitch = width + 0.48
    head = 2.08
    last = count - 1
    # each bend adds the bar between the segments and two corner squares at half a square
    run = snap((length - last * (pitch - width + width)) / count)
    for i in range(count):
        x = i * pitch
        up = (i > 0 and (i - 1) % 2 == 0) or (i < last and i % 2 == 0)
        down = (i > 0 and (i - 1) % 2 == 1) or (i < last and i % 2 == 1)
        y0 = -width if down else (-head if i in (0, last) else 0.0)
        y1 = run + width if up else run
        rect(cell, "poly", x, y0, x + width, y1)
        rect(cell, "polyres", x, max(y0, -width if down else 0.0), x + width, y1)
        if i < last:
            y = run if i % 2 == 0 else -width
            rect(cell, "poly", x, y, x + pitch + width, y + width)
            rect(cell, "polyres", x, y, x + pitch + width, y + width)
    right = last * pitch + width
    rect(cell, "npc", -0.095, -head - 0.095, right + 0.095, run + width + 0.095)
    rect(cell, "psdm", -0.11, -head - 0.11, right + 0.11, run + width + 0.11)
    rect(cell, marker, -0.46, -head - 0.2, right + 0.46, run + width + 0.2)
    for x in (0.0, last * pitch):
        rect(cell, "licon", x + width / 2 - 0.095, -2.0, x + width / 2 + 0.095, 0.0)
        rect(cell, "li", x, -head, x + width, 0.08)
        for y in array(5, 0.36, 2.0):
            rect(cell, "mcon", x + width / 2 - 0.085, y - 2.085, x + width / 2 + 0.085, y - 1.915)
        rect(cell, "met1", x + width / 2 - 0.125, -1.88, x + width / 2 + 0.125, -0.12)
    middle = last * pitch + width / 2
    pins = {"a": (width / 2, width / 2, -1.0), "b": (middle, middle, -1.0)}
    places = {"a": [(width / 2, -0.3 - 0.4 * i) for i in range(4)],
              "b": [(middle, -0.3 - 0.4 * i) for i in range(4)]}
    device = Device(cell, pins, db.DBox(-0.46, -head - 0.2, right + 0.46, run + width + 0.2), places)
    _devices[key] = device
    return device


def cap_mim(width, length):
    """cap_mim_m3_1 with its top plate on met4 and the bottom plate on met3, which
    reaches met2 through a row of via2 on a ledge below the capacitor."""
    key = ("mim", width, length)
    if key in _devices:
        return _devices[key]
    cell = layout.create_cell(f"mim_w{width}_l{length}".replace(".", "p"))
    rect(cell, "capm", 0, 0, width, length)
    rect(cell, "met3", -0.2, -1.7, width + 0.2, length + 0.2)
    rect(cell, "met4", 0.195, 0.195, width - 0.195, length - 0.195)
    cuts(cell, "via3", 0.0, 0.0, width, length, 0.2, 0.4, 0.3)
    cuts(cell, "via2", 0.0, -1.5, width, -0.5, 0.2, 0.4, 0.1)
    rect(cell, "met2", -0.2, -1.7, width + 0.2, -0.3)
    pins = {"t": (width / 2, width / 2, length - 0.4), "b": (width / 2, width / 2, -1.0)}
    device = Device(cell, pins, db.DBox(-0.2, -1.7, width + 0.2, length + 0.2))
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

# drops of different nets: 0.4 um of met3 and its 0.3 um spacing
DROP_PITCH = 0.7

routes = {}


def mark(net, layer, x0, y0, x1, y1):
    rect(top, layer, x0, y0, x1, y1)
    routes.setdefault((net, layer), db.Region()).insert(
        db.Box(*[round(snap(v) * 1000) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]))


def pin_stack(net, x, y, low="met1"):
    for layer, half, high in (("met1", 0.16, 0.13), ("met2", 0.2, 0.2), ("met3", 0.2, 0.25)):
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
    least DROP_PITCH apart; pins with fewer places are served first, each taking the free
    place that blocks the fewest places of the pins still waiting."""
    pins = [(net, places) for net, entries in channel.items() for places in entries]
    pins.sort(key=lambda item: len(item[1]))
    waiting = sorted(p[0] for net, places in pins for p in places[:40])
    taken = []
    chosen = {}
    for net, places in pins:
        for p in places[:40]:
            waiting.pop(bisect.bisect_left(waiting, p[0]))
        free = [p for p in places
                if all(abs(p[0] - x) >= DROP_PITCH or (other == net and abs(p[0] - x) < 0.01) for x, other in taken)]
        if not free:
            raise ValueError(f"no free place for a pin of {net} near x = {places[0][0]:.2f}")
        best = min(free[:40], key=lambda p: bisect.bisect_left(waiting, p[0] + DROP_PITCH)
                   - bisect.bisect_right(waiting, p[0] - DROP_PITCH))
        # a place a few nm from one of its own net's takes that exact x, so the two vias coincide
        best = next(((x, best[1]) for x, other in taken if other == net and abs(best[0] - x) < 0.01), best)
        taken.append((best[0], net))
        chosen.setdefault(net, []).append(best)
    return chosen


def at(placed, name, where=0):
    """A point on a pin: where is 0 for the left end, -1 for the right end."""
    x0, x1, y = placed.pin(name)
    return (x0 if where == 0 else x1), y


# ring and restore

RING_PITCH = 6.0
RING_ORDER = [1, 5, 2, 4, 3]
Y_NF, Y_N, Y_P, Y_PF = 0.0, 11.9, 21.8, 34.6
Y_VSS, Y_VDD, Y_PTAP, Y_NTAP = -2.0, 50.2, 11.0, 30.9
Y_NFL, Y_NSL, Y_VN = 8.6, 9.4, 10.2
Y_VP, Y_PFL, Y_PSL = 31.7, 32.5, 33.3
RING_TRACKS = [17.3, 18.1, 18.9, 19.7, 20.5]


def draw_ring(x0, y0, restore_pins):
    """Five equal stages in the order of RING_ORDER, so that no node spans more than two
    stages; each stage has its fixed and steered tails side by side. Returns the x of
    the row's right edge and the landings of the tail lines."""
    fixed_n = fet("nfet_01v8", 7.2, 1.0)          # 1 um long against flicker
    steered_n = fet("nfet_01v8", 3.2, 1.0)        # a seventh of xns, 1 um long against flicker
    switch_n = fet("nfet_01v8_lvt", 4.0, 0.15)    # fast edges against the node wire
    switch_p = fet("pfet_01v8", 8.0, 0.15)        # fast edges against the node wire
    fixed_p = fet("pfet_01v8_lvt", 14.4, 1.0)     # 1 um long against flicker
    steered_p = fet("pfet_01v8_lvt", 10.0, 1.0)   # a ninth of xpd, 1 um long against flicker

    stages = {}
    for position, stage in enumerate(RING_ORDER):
        x = x0 + position * RING_PITCH
        nf = place(fixed_n, x, y0 + Y_NF)
        ns = place(steered_n, x + 3.0, y0 + Y_NF)
        n = place(switch_n, x + 1.33, y0 + Y_N)
        p = place(switch_p, x + 1.33, y0 + Y_P, mirror=True)
        pf = place(fixed_p, x, y0 + Y_PF, mirror=True)
        ps = place(steered_p, x + 3.0, y0 + Y_PF + 4.4, mirror=True)
        stages[stage] = (nf, n, p, pf, ns, ps)

        for tail in (nf, ns):
            sx, sy = at(tail, "s")
            strap("VSS", sx, y0 + Y_VSS, sy)
        for tail in (pf, ps):
            sx, sy = at(tail, "s")
            strap("VDD", sx, sy, y0 + Y_VDD)
        connect(f"VN{stage}", [at(nf, "d"), at(ns, "d"), at(n, "s")], y0 + Y_VN)
        connect(f"VP{stage}", [at(p, "s"), at(pf, "d"), at(ps, "d")], y0 + Y_VP)

    right = x0 + 5 * RING_PITCH
    # the bias reaches the tail lines through met4 at these landings
    landings = {"NF": (x0 + 3.2, y0 + Y_NFL), "NS": (x0 + 9.2, y0 + Y_NSL),
                "PF": (x0 + 15.2, y0 + Y_PFL), "PS": (x0 + 21.2, y0 + Y_PSL)}
    for net, y, index in (("NF", Y_NFL, 0), ("NS", Y_NSL, 4), ("PF", Y_PFL, 3), ("PS", Y_PSL, 5)):
        connect(net, [at(stages[k][index], "g") for k in RING_ORDER] + [landings[net] + ("met2",)], y0 + y)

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
            low = min(low, min(x for x, y in restore_pins))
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
    ("XRL7", 2.418, "TAP7", "G"),
    ("XRL6", 22.01, "TAP7", "TAP6"),
    ("XRL5", 21.03, "TAP5", "TAP6"),
    ("XRL4", 20.04, "TAP5", "TAP4"),
    ("XRL3", 19.01, "TAP3", "TAP4"),
    ("XRL2", 18.0, "TAP3", "TAP2"),
    ("XRL1", 16.93, "TAP1", "TAP2"),
    ("XRL0", 15.89, "TAP1", "TAP0"),
]
LADDER_LENGTH = 16.0
LADDER_GAP = 0.3


def draw_ladder(x0, y0):
    """Ladder bodies side by side in one row, joined head to head; each tap's switch
    and its pull-down sit above or below the head pair that forms the tap."""
    heads = {}
    x = x0
    for name, width, upper, lower in LADDER:
        place(res_high_po(width, LADDER_LENGTH), x, y0)  # width sets the step
        heads.setdefault(upper, []).append((x, x + width, y0 + LADDER_LENGTH + 1.0))
        heads.setdefault(lower, []).append((x, x + width, y0 - 1.0))
        x += width + LADDER_GAP
    right = x - LADDER_GAP
    rect(top, "psdm", x0 - 0.11, y0 - 2.19, right + 0.11, y0 + LADDER_LENGTH + 2.19)
    rect(top, "npc", x0 - 0.095, y0 - 2.175, right + 0.095, y0 + LADDER_LENGTH + 2.175)
    for node, spans in heads.items():
        if len(spans) == 2:
            (a0, a1, y), (b0, b1, _) = spans
            rect(top, "met1", a1 - 1.0, y - 0.88, b0 + 1.0, y + 0.88)

    switch = fet("nfet_01v8_lvt", 50.0, 0.15, 6)   # on-resistance under 2% of the smallest section, few fingers
    pull = fet("nfet_01v8", 0.42, 10.0)              # weak against the pmos tree, about 5 ua
    y_upper = y0 + LADDER_LENGTH + 3.5
    y_lower = y0 - switch.height - 3.5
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
            pd = place(pull, x_pull, y_upper + switch.height - pull.height, mirror=True)
            d0, d1, dy = sw.pin("d")
            rect(top, "met1", centre - 1.5, y0 + LADDER_LENGTH + 1.0, centre + 1.5, dy)
        else:
            sw = place(switch, x_switch, y_lower)
            pd = place(pull, x_pull, y_lower)
            d0, d1, dy = sw.pin("d")
            rect(top, "met1", centre - 1.5, dy, centre + 1.5, y0 - 1.0)
        rows["upper" if upper else "lower"].append((tap, sw, pd))

        # a tap along each tall switch, on the side away from its pull-down
        x_tap = x_switch - 2.025 if tap == 0 else x_switch + switch.box.right + 1.2
        if upper:
            rail_y = y_upper + switch.height + 1.4
            vtap(x_tap, y_upper, rail_y, rail_y, "p")
        else:
            rail_y = y_lower - 1.4
            vtap(x_tap, rail_y, y_lower + switch.height, rail_y, "p")

    # supply rails beside the switch rows
    y_rail_upper = y_upper + switch.height + 1.4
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
    g_x0, g_x1, g_y = heads["G"][0]
    sel_tracks = {}
    for i, tap in enumerate((7, 5, 3, 1)):
        sel_tracks[tap] = upper_tracks[i]
    for i, tap in enumerate((6, 4, 2, 0)):
        sel_tracks[tap] = lower_tracks[i]
    return {"sel_tracks": sel_tracks, "sel_pins": pins, "left": left, "top": upper_tracks[-1] + 0.5,
            "vss": (y_rail_lower, y_rail_upper), "en": riser[:2], "g": (g_x0 + 2.2, g_y)}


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
    for name, gate, source, drain in TREE:
        p = place(tree_p, x, y_p, mirror=True)
        add(gate, at(p, "g"))
        add(source, at(p, "s", -1))
        add(drain, at(p, "d"))
        x += DECODER_PITCH
    right = x

    rail("VSS", x0 - 1.5, right, y0, "p")
    rail("VDD", x0 - 1.5, right, y_vdd, "n")
    rect(top, "nwell", x0 - 2.0, y_p - 1.4, right + 0.5, y_vdd + 0.6)

    landings = {net: (x0 + DECODER_PITCH * i + 1.65, mid[i]) for i, net in enumerate(
        ["EN", "ENB", "BAND0", "BANDB0", "BAND1", "BANDB1", "BAND2", "BANDB2"]) if i}
    landings["EN"] = (x0 - 1.5, mid[0])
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


def pack_shielded(spans, pitch=0.8):
    """As pack, with each filtered line on a track of its own above the others and a
    VSS shield track on either side of it; returns the shield offsets too."""
    offsets, last = pack({net: span for net, span in spans.items() if net not in SHIELDED}, 0.0)
    quiet = [net for net in SHIELDED if net in spans]
    shields = []
    for net in quiet:
        shields.append(last + pitch)
        offsets[net] = last + 2 * pitch
        last += 2 * pitch
    if quiet:
        shields.append(last + pitch)
        last += pitch
    return offsets, last, shields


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


def row_places(parts, x0, ends, mirror, gap=2.4):
    """Drop places of a row's pins before it is placed: x only, by side."""
    below, above = {}, {}
    x = x0
    for name, device in parts:
        source, gate, drain = ends[name]
        for pin, net in (("s", source), ("g", gate), ("d", drain)):
            xs = [(x + 0.825 + px, None) for px, py in device.places[pin]]
            side = (pin == "s") != mirror
            (below if side else above).setdefault(net, []).append(xs)
        x += device.box.width() + gap
    return below, above


BIAS_ROWS = [  # devices, mirrored, tap kind, supply on the source side
    ([
        ("XMB", fet("nfet_01v8", 62.5, 1.0, 4, 0.0, 0.7)),           # 250 um2, density sets the vgs slope
        ("XNF", fet("nfet_01v8", 50.0, 8.0, 2, 0.0, 0.7)),           # shared, 800 um2
        ("XNCF", fet("nfet_01v8", 25.0, 8.0, 1, 0.0, 0.7)),          # quarter of xnf into the pmos reference
        ("XTA", fet("nfet_01v8", 34.0, 8.0, 2, 0.0, 0.7)),           # steered reference, 544 um2
        ("XTB", fet("nfet_01v8", 34.0, 8.0, 2, 0.0, 0.7)),           # matches its partner
        ("XNS", fet("nfet_01v8", 50.0, 6.0, 1, 0.0, 0.7)),           # shared, 300 um2
        ("XIB", fet("nfet_01v8", 21.0, 8.0, 1, 0.0, 0.7)),           # band current for the pump, about i_b/5
        ("XTR", fet("nfet_01v8", 50.0, 8.0, 2, 0.0, 0.7)),           # matches xnf, so nt sits at nfr
        ("XCNF", fet("nfet_01v8", 50.0, 20.0, 1, 0.0, 0.7)),         # 1000 um2 on nf in place of the tails' gates
        ("XCV", fet("nfet_01v8", 120.0, 20.0, 1, 0.0, 0.7)),          # 2400 um2, one finger so that the side taps reach its middle
    ], False, "p", "VSS"),
    ([
        ("XSD", fet("nfet_01v8", 10.0, 1.0, 1, 0.0, 0.7)),              # holds the injector off at the lowest g
        ("XSN", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),              # minimum, off in operation
        ("XSI", fet("nfet_01v8", 2.0, 0.5, 1, 0.0, 0.7)),               # minimum, off in operation
        ("XEN1", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEN2", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEN3", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEN5", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEN6", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XVS", fet("nfet_01v8_lvt", 1.0, 0.15, 1, 0.0, 0.7)),          # about 1.5% of the lower leg
        ("XVFB", fet("nfet_01v8", 10.0, 0.5, 1, 0.0, 0.7)),             # well under one unit, long against leakage
        ("XFD1N", fet("nfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)),           # minimum
        ("XFD2N", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),            # minimum
        ("XFI1", fet("nfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum
    ] + [(f"XNO{k}", fet("nfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)) for k in range(1, 5)]      # minimum
      + [(f"X{d}1N", fet("nfet_01v8", 0.42, 1.0, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2")]  # long, little crowbar
      + [(f"X{d}2N", fet("nfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2")],  # minimum
     True, "p", "VSS"),
    ([
        ("XMF", fet("nfet_01v8_lvt", 50.0, 1.0, 4, 0.0, 0.7)),       # low vt for headroom at 1.71 v
        ("XPA", fet("nfet_01v8_lvt", 50.0, 2.0, 2, 0.0, 0.7)),       # 200 um2 against flicker
        ("XPB", fet("nfet_01v8_lvt", 50.0, 2.0, 2, 0.0, 0.7)),       # matches its partner
        ("XFN1", fet("nfet_01v8", 8.0, 0.15, 1, 0.0, 0.7)),             # well under the diode's own impedance, for a fast band change
        ("XFP1", fet("nfet_01v8", 8.0, 0.15, 1, 0.0, 0.7)),             # as xfn1
        ("XVTN", fet("nfet_01v8", 4.0, 0.15, 1, 0.0, 0.7)),             # well under the fast divider's source
    ] + [(f"X{d}{k}N", fet("nfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2") for k in (3, 4)],
     False, "p", None),
    ([
        ("XFN2", fet("pfet_01v8", 16.0, 0.15, 1, 0.0, 0.7)),            # as xfn1
        ("XFP2", fet("pfet_01v8", 16.0, 0.15, 1, 0.0, 0.7)),            # as xfn1
        ("XVTP", fet("pfet_01v8", 8.0, 0.15, 1, 0.0, 0.7)),             # well under the fast divider's source
        ("XNO6", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum
        ("XNO7", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum
        ("XNO8", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum
    ] + [(f"X{d}{k}P", fet("pfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2") for k in (3, 4)],
     True, "n", None),
    ([
        ("XMP1", fet("pfet_01v8_lvt", 50.0, 1.0, 4, 0.0, 0.7)),      # shared by every stage, 200 um2
        ("XMP2", fet("pfet_01v8_lvt", 50.0, 1.0, 4, 0.0, 0.7)),      # matches xmp1
        ("XQF", fet("pfet_01v8_lvt", 50.0, 1.0, 4, 0.0, 0.7)),       # matches xmp1
        ("XPF", fet("pfet_01v8_lvt", 50.0, 8.0, 1, 0.0, 0.7)),       # shared, 400 um2
        ("XPD", fet("pfet_01v8_lvt", 50.0, 2.0, 2, 0.0, 0.7)),       # shared, 200 um2, settles in a few ns
        ("XQS", fet("pfet_01v8_lvt", 50.0, 2.0, 2, 0.0, 0.7)),       # matches xpd
        ("XTF", fet("pfet_01v8_lvt", 50.0, 4.0, 2, 0.0, 0.7)),       # the band current at half the length of xpf
        ("XSP", fet("pfet_01v8", 1.0, 8.0, 1, 0.0, 0.7)),               # a few ua while the core runs
        ("XEP1", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEP2", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XEP3", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum, static clamp
        ("XVFT", fet("pfet_01v8", 20.0, 0.5, 2, 0.0, 0.7)),          # well under one unit, long against leakage
        ("XFD1P", fet("pfet_01v8", 0.84, 0.15, 1, 0.0, 0.7)),           # minimum
        ("XFD2P", fet("pfet_01v8", 2.0, 0.15, 1, 0.0, 0.7)),            # minimum
        ("XFI2", fet("pfet_01v8", 2.0, 0.15, 1, 0.0, 0.7)),             # minimum
        ("XNO5", fet("pfet_01v8", 1.0, 0.15, 1, 0.0, 0.7)),             # minimum
    ] + [(f"X{d}1P", fet("pfet_01v8", 0.42, 1.0, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2")]  # long, little crowbar
      + [(f"X{d}2P", fet("pfet_01v8", 0.42, 0.15, 1, 0.0, 0.7)) for d in ("DE", "D0", "D1", "D2")],  # minimum
     True, "n", "VDD"),
]
BIAS_ENDS = {  # source, gate, drain
    "XMB": ("VSS", "G", "X"), "XNF": ("VSS", "NFR", "NFR"), "XNCF": ("VSS", "NF", "PFR"),
    "XTA": ("VSS", "NT", "SA"), "XTB": ("VSS", "NT", "SB"), "XNS": ("VSS", "NS", "NS"),
    "XIB": ("VSS", "NF", "IBCP"), "XCV": ("VSS", "VREF", "VSS"), "XSD": ("VSS", "G", "SU"),
    "XSN": ("VSS", "ENB", "SU"), "XSI": ("VSS", "SU", "Y"), "XEN1": ("VSS", "ENB", "G"),
    "XEN2": ("VSS", "ENB", "X"), "XEN3": ("VSS", "ENB", "NFR"), "XEN5": ("VSS", "ENB", "NS"),
    "XEN6": ("VSS", "ENB", "NT"), "XTR": ("VSS", "NT", "NT"), "XCNF": ("VSS", "NF", "VSS"),
    "XVS": ("VSS", "EN", "VRS"), "XVFB": ("VSS", "FASTD", "VFS"), "XFD1N": ("VSS", "FAST", "FASTDB"),
    "XFD2N": ("VSS", "FASTDB", "FASTD"), "XFI1": ("VSS", "FASTB", "FAST"),
    "XNO1": ("VSS", "CHE", "FASTB"), "XNO2": ("VSS", "CH0", "FASTB"), "XNO3": ("VSS", "CH1", "FASTB"),
    "XNO4": ("VSS", "CH2", "FASTB"),
    "XMF": ("G", "X", "Y"), "XPA": ("SA", "VCTRL", "PS"), "XPB": ("SB", "VREF", "VDD"),
    "XFN1": ("NF", "FAST", "NFR"), "XFP1": ("PF", "FAST", "PFR"), "XVTN": ("VREF", "FAST", "VFM"),
    "XFN2": ("NF", "FASTB", "NFR"), "XFP2": ("PF", "FASTB", "PFR"), "XVTP": ("VREF", "FASTB", "VFM"),
    "XNO6": ("NO1", "CH0", "NO2"), "XNO7": ("NO2", "CH1", "NO3"), "XNO8": ("NO3", "CH2", "FASTB"),
    "XMP1": ("VDD", "Y", "Y"), "XMP2": ("VDD", "Y", "X"), "XQF": ("VDD", "Y", "NFR"),
    "XPF": ("VDD", "PFR", "PFR"), "XPD": ("VDD", "PS", "PS"), "XQS": ("VDD", "PS", "NS"),
    "XTF": ("VDD", "PF", "NT"), "XSP": ("VDD", "ENB", "SU"), "XEP1": ("VDD", "EN", "Y"),
    "XEP2": ("VDD", "EN", "PS"), "XEP3": ("VDD", "EN", "PFR"), "XVFT": ("VDD", "FASTDB", "VFT"),
    "XFD1P": ("VDD", "FAST", "FASTDB"), "XFD2P": ("VDD", "FASTDB", "FASTD"), "XFI2": ("VDD", "FASTB", "FAST"),
    "XNO5": ("VDD", "CHE", "NO1"),
}
for _d, _e, _b, _bb in (("DE", "E", "EN", "ENB"), ("D0", "0", "BAND0", "BANDB0"),
                        ("D1", "1", "BAND1", "BANDB1"), ("D2", "2", "BAND2", "BANDB2")):
    for _t, _s in (("N", "VSS"), ("P", "VDD")):
        BIAS_ENDS[f"X{_d}1{_t}"] = (_s, f"DL{_e}", f"DE{_e}")
        BIAS_ENDS[f"X{_d}2{_t}"] = (_s, f"DE{_e}", f"DF{_e}")
    BIAS_ENDS[f"X{_d}3N"] = (f"CH{_e}", _b, f"DE{_e}")
    BIAS_ENDS[f"X{_d}4N"] = (f"CH{_e}", _bb, f"DF{_e}")
    BIAS_ENDS[f"X{_d}3P"] = (f"CH{_e}", _bb, f"DE{_e}")
    BIAS_ENDS[f"X{_d}4P"] = (f"CH{_e}", _b, f"DF{_e}")

SLOW = ["VDD"] + [f"VRT{k}" for k in range(1, 9)] + ["VREF"] + [f"VRB{k}" for k in range(1, 8)] + ["VRS"]
FAST = ["VFT"] + [f"VFT{k}" for k in range(1, 9)] + ["VFM"] + [f"VFB{k}" for k in range(1, 8)] + ["VFS"]
FOLDED = [  # name, length, segments, first net, second net
    ("XRNF", 1750.0, 44, "NFR", "NF"),
    ("XRPF", 1750.0, 44, "PFR", "PF"),
    ("XRDE", 175.0, 8, "EN", "DLE"),
    ("XRD0", 175.0, 8, "BAND0", "DL0"),
    ("XRD1", 175.0, 8, "BAND1", "DL1"),
    ("XRD2", 175.0, 8, "BAND2", "DL2"),
]


class Element:
    """A device of the bias before placement: where it goes along its row and which
    net each of its pins carries, with the side the pin's drop leaves on."""

    def __init__(self, device, x, y_lift=0.0, mirror=False, turn=False):
        self.device, self.x, self.lift, self.mirror, self.turn = device, x, y_lift, mirror, turn
        self.nets = {}
        self.placed = None

    def transform(self, y):
        if self.turn:
            box = self.device.box
            return db.DCplxTrans(1.0, 90.0, False, db.DVector(snap(self.x + box.top), snap(y - box.left)))
        if self.mirror:
            return db.DCplxTrans(1.0, 0.0, True, db.DVector(snap(self.x), snap(y + self.lift) + self.device.height))
        return db.DCplxTrans(1.0, 0.0, False, db.DVector(snap(self.x), snap(y + self.lift)))

    def xs(self, pin):
        trans = self.transform(0.0)
        return [(round((trans * db.DPoint(px, py)).x, 3), (self, pin)) for px, py in self.device.places[pin]]

    def place(self, y):
        self.placed = Placed(self.device, self.transform(y))
        return self.placed


def bias_rows(x0, shifts):
    """Elements of every bias row, left to right, with their pins' nets and sides."""
    rows = []
    for (parts, mirror, kind, supply), shift in zip(BIAS_ROWS, shifts):
        height = max(device.height for name, device in parts)
        x = x0 + shift
        elements = []
        for name, device in parts:
            x += BIAS_SPACING.get(name, 0.0)
            element = Element(device, x + 0.825, height - device.height if mirror else 0.0, mirror)
            element.name = name
            source, gate, drain = BIAS_ENDS[name]
            low, high = ("above", "below") if mirror else ("below", "above")
            element.nets = {"s": (source, "rail" if supply else low), "g": (gate, high), "d": (drain, high)}
            elements.append(element)
            x += device.box.width() + BIAS_GAP
        rows.append({"elements": elements, "mirror": mirror, "kind": kind, "supply": supply,
                     "height": height, "right": x - BIAS_GAP, "parts": parts})
    return rows


def resistor_row(x0):
    """Folded filters and delays, the two dividers and the steering resistor."""
    elements = []
    chains = []
    x = x0
    for name, length, count, first, second in FOLDED:
        device = res_folded(0.35, length, count)  # folded to a square-ish block
        element = Element(device, x - device.box.left)
        element.nets = {"a": (first, "below"), "b": (second, "below")}
        elements.append(element)
        x += device.box.width() + 2.0
    for nets, unit, pitch, taps in ((SLOW, res_high_po(0.35, 9.786), 1.0, ("VREF",)),    # 17 equal units give 8/17 of vdd
                                    (FAST, res_high_po(2.85, 2.9), 3.15, ("VFM",))):     # about 1/27 of a slow unit
        chain = []
        for i in range(len(nets) - 1):
            element = Element(unit, x - unit.box.left + pitch * i)
            top_net, bottom_net = (nets[i], nets[i + 1]) if i % 2 == 0 else (nets[i + 1], nets[i])
            if i == 0:
                element.nets["b"] = (top_net, "above")
            if i == len(nets) - 2:
                element.nets["a" if i % 2 == 0 else "b"] = (nets[-1], "below" if i % 2 == 0 else "above")
            for net in taps:
                if bottom_net == net and i % 2 == 0:
                    element.nets["a"] = (net, "below")
            chain.append(element)
            elements.append(element)
        chains.append(chain)
        x += pitch * (len(nets) - 1) + unit.box.width() + 2.0
    device = res_high_po(1.0, 8.0)  # full steering at vref +- 0.4 v at the doubled tail
    element = Element(device, x, turn=True)
    element.nets = {"a": ("SA", "below"), "b": ("SB", "below")}
    elements.append(element)
    x += device.box.height() + 1.0
    return {"elements": elements, "chains": chains, "right": x - 1.0}


def draw_bias(x0, y0, landings):
    """Rows of the bias from the VSS rail up: nmos on VSS, nmos hanging from a second
    VSS rail, nmos with free sources, the resistors, pmos with free sources and pmos
    under the VDD rail. Each channel between rows carries its nets on met2 tracks."""
    rows = bias_rows(x0, BIAS_SHIFTS[:2] + BIAS_SHIFTS[3:])
    rows.insert(3, resistor_row(x0 + BIAS_SHIFTS[2]))
    count = len(rows)
    edge_guess = max(row["right"] for row in rows)
    channels = [{} for _ in range(count - 1)]
    for k, row in enumerate(rows):
        for element in row["elements"]:
            for pin, (net, side) in element.nets.items():
                if side == "rail":
                    continue
                index = k - 1 if side == "below" else k
                channels[index].setdefault(net, []).append(element.xs(pin))

    # nets from the groups below arrive on entry tracks under the bias and rise
    # into the first channel wherever it has room
    rises = [(x, net) for net, xs in landings.items() for x in xs]
    pins = [(x, net) for net, entries in channels[0].items() for places in entries for x, _ in places]
    fixed = []
    for net, xs in sorted(landings.items(), key=lambda item: item[0] not in SHIELDED):
        centre = sum(xs) / len(xs)
        places = sorted({x0 + 0.4 * k for k in range(int((edge_guess - x0) / 0.4))} | set(xs),
                        key=lambda x: abs(x - centre))
        # a landing either sits on its own rise or clears it by a via's spacing
        places = [x for x in places if all(abs(x - r) >= DROP_PITCH if n != net
                                           else abs(x - r) < 1e-6 or abs(x - r) >= 0.45 for r, n in rises)]

        # a filtered line's landing runs the height of the first row, so it keeps clear of
        # every other net's drop there, and it is fixed before the others choose theirs
        filtered = net in SHIELDED
        places = [x for x in places if all(abs(x - q) >= LANDING_CLEAR for q, n in pins + fixed
                                           if n != net and (filtered or n in SHIELDED))]
        if filtered:
            places = places[:1]
            fixed += [(x, net) for x in places]
        channels[0].setdefault(net, []).append([(x, "landing") for x in places])
    chosen = [choose(channel) for channel in channels]

    # nets in more than one channel rise where no pin of those channels is near
    right = max(row["right"] for row in rows)
    spread = {}
    for i, channel in enumerate(chosen):
        for net in channel:
            spread.setdefault(net, []).append(i)
    risers = {}
    supplies = {}
    quiet = []
    for net, used in sorted(spread.items()):
        if net in ("VSS", "VDD"):
            supplies[net] = used
            continue
        if len(used) < 2:
            continue
        low, high = min(used), max(used)
        if net in SHIELDED:
            quiet.append((net, low, high))
            continue
        taken = [p[0] for i in range(low, high + 1) for pins in chosen[i].values() for p in pins]
        taken += [x for x, _, _ in risers.values()]
        for k in range(int((right - x0) / 0.4)):
            x = x0 + 0.4 * k
            if all(abs(x - u) >= DROP_PITCH for u in taken):
                break
        else:
            raise ValueError(f"no riser place for {net}")
        risers[net] = (x, low, high)
        for i in range(low, high + 1):
            chosen[i].setdefault(net, []).append((x, "riser"))

    # the filtered lines rise in a column of their own right of every pin and riser, each
    # between two VSS shields, because a switching neighbour's edge stays on a 10 MOhm line
    column = max(p[0] for channel in chosen for pins in channel.values() for p in pins) + 2.0
    shield_xs = [column + 2 * QUIET_PITCH * i for i in range(len(quiet) + 1)] if quiet else []
    for i, (net, low, high) in enumerate(quiet):
        x = column + 2 * QUIET_PITCH * i + QUIET_PITCH
        risers[net] = (x, low, high)
        for k in range(low, high + 1):
            chosen[k].setdefault(net, []).append((x, "riser"))

    def spans(channel):
        return {net: (min(p[0] for p in pins), max(p[0] for p in pins)) for net, pins in channel.items()}

    for net, used in supplies.items():
        for i in used:
            chosen[i][net].append((x0 - (1.6 if net == "VSS" else 2.4), "rail"))
    packed = [pack_shielded(spans(channel)) for channel in chosen]

    # rows upwards, each channel as tall as its tracks
    y = y0 + 1.4
    ys, tracks, rails, strips, shields = [], [], {}, [], []
    for k, row in enumerate(rows):
        ys.append(y)
        if "height" in row:
            height, mirror, supply = row["height"], row["mirror"], row["supply"]
            if supply and not mirror:
                rails[k] = (supply, y - 1.4)
            if supply and mirror:
                rails[k] = (supply, y + height + 1.4)
            if not supply:
                strips.append((row["kind"], y - 1.2 if not mirror else y + height + 1.2))
            top_edge = y + height + (2.04 if supply and mirror else 0.86 if mirror else 1.27)
        else:
            height = max(e.device.box.height() if not e.turn else e.device.box.width()
                         for e in row["elements"])
            top_edge = y + height + 0.5
        if k == count - 1:
            break
        offsets, last, shield_offsets = packed[k]
        first = top_edge
        tracks.append({net: first + offset for net, offset in offsets.items()})
        shields.append([first + offset for offset in shield_offsets])
        after = rows[k + 1]
        gap = 0.5
        if "height" in after:
            gap = 2.04 if after["supply"] and not after["mirror"] else 0.93 if after["mirror"] else 0.86
        y = first + last + 0.2 + gap + 0.2
        if k in rails and rails[k][1] > ys[k]:
            y = max(y, rails[k][1] + 2.6)

    # place, strap, tap
    for k, row in enumerate(rows):
        for element in row["elements"]:
            lift = 2.3 if "height" not in row and not element.turn else 0.0
            element.place(ys[k] + lift)
    top_y = rails.get(count - 1, (None, ys[-1] + rows[-1]["height"]))[1]
    for k, row in enumerate(rows):
        if "height" not in row:
            continue
        rail_y = rails[k][1] if k in rails else (ys[k] - 1.2 if not row["mirror"] else ys[k] + row["height"] + 1.2)
        draw_row_taps(row, ys[k], rail_y)
        for element in row["elements"]:
            net, side = element.nets["s"]
            if side == "rail":
                for column in (0, -1):
                    sx, sy = at(element.placed, "s", column)
                    strap(net, sx, min(sy, rail_y), max(sy, rail_y))
    edge = max([right] + shield_xs) + 2.0
    for k, (net, y) in rails.items():
        rail(net, x0 - 2.6, edge, y, "p" if net == "VSS" else "n")
    for kind, y in strips:
        tap_strip(top, x0 - 1.4, right + 1.4, y, kind)
        supply = "VSS" if kind == "p" else "VDD"
        target = min((ry for net, ry in rails.values() if net == supply), key=lambda ry: abs(ry - y))
        strap(supply, x0 - 1.2, min(y, target), max(y, target), 0.41)
    vdd_rails = [ry for net, ry in rails.values() if net == "VDD"]
    low_pmos = min(ys[k] for k, row in enumerate(rows) if row.get("kind") == "n")
    rect(top, "nwell", x0 - 3.1, low_pmos - 2.0, edge + 0.5, max(vdd_rails) + 0.6)

    # chain jumpers
    for chain in rows[3]["chains"]:
        for i in range(len(chain) - 1):
            name = "a" if i % 2 == 0 else "b"
            x1, x2, yy = chain[i].placed.pin(name)
            x3, x4, _ = chain[i + 1].placed.pin(name)
            half = chain[i].device.box.width() / 2 - 0.46
            rect(top, "met1", x1 - half, yy - 0.88, x3 + half, yy + 0.88)
        # implants of close units merged, as in the ladder
        first, last = chain[0].placed.box, chain[-1].placed.box
        side = -chain[0].device.box.left
        rect(top, "psdm", first.left + side - 0.11, first.bottom + 0.09, last.right - side + 0.11, first.top - 0.09)
        rect(top, "npc", first.left + side - 0.095, first.bottom + 0.105, last.right - side + 0.095, first.top - 0.105)

    # tracks and drops
    for k, channel in enumerate(chosen):
        for net, pins in channel.items():
            points = []
            for x, kind in pins:
                if kind == "landing":
                    points.append((x, tracks[k][net], "met2"))
                elif kind == "riser":
                    low_index, high_index = risers[net][1:]
                    points.append((x, tracks[high_index][net], "met2"))
                elif kind == "rail":
                    target = min((ry for n, ry in rails.values() if n == net), key=lambda ry: abs(ry - tracks[k][net]))
                    points.append((x, target, "met2"))
                else:
                    element, pin = kind
                    points.append(min(options(element.placed, pin), key=lambda p: abs(p[0] - x)))
            connect(net, points, tracks[k][net])
    draw_shields(chosen, shields, shield_xs, rails)

    entries = {}
    for i, (net, xs) in enumerate(sorted(landings.items())):
        y = y0 - 1.0 - 0.8 * i
        entries[net] = y
        landing = [x for x, kind in chosen[0][net] if kind == "landing"][0]
        connect(net, [(x, y, "met2") for x in xs] + [(landing, tracks[0][net], "met2")], y)
    first_track = {}
    for k, channel in enumerate(tracks):
        for net, y in channel.items():
            first_track.setdefault(net, y)
    return {"tracks": first_track, "entries": entries, "rails": rails, "right": edge,
            "left": x0 - 2.6, "y_vdd": max(vdd_rails), "top": max(vdd_rails) + 0.6}


def shield_via(x, y):
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    mark("VSS", "met3", x - 0.2, y - 0.25, x + 0.2, y + 0.25)


def draw_shields(chosen, shields, shield_xs, rails):
    """VSS tracks beside the filtered lines in every channel, joined by the VSS lines of
    the quiet column, which take VSS from the rails that they cross."""
    if not shield_xs:
        return
    ys = []
    for k, rows in enumerate(shields):
        if not rows:
            continue
        left = min(p[0] for net in SHIELDED if net in chosen[k] for p in chosen[k][net]) - 1.0
        for y in rows:
            track("VSS", left, shield_xs[-1], y)
            for x in shield_xs:
                shield_via(x, y)
            ys.append(y)
    low, high = min(ys), max(ys)
    vss = [y for net, y in rails.values() if net == "VSS"]
    inside = [y for y in vss if low <= y <= high]
    if not inside:
        nearest = min(vss, key=lambda y: min(abs(y - low), abs(y - high)))
        low, high = min(low, nearest), max(high, nearest)
        inside = [nearest]
    for x in shield_xs:
        mark("VSS", "met3", x - 0.2, low - 0.25, x + 0.2, high + 0.25)
        for y in inside:
            shield_via(x, y)


def draw_row_taps(row, y, rail_y):
    """Vertical taps beside every device of a placed row, reaching rail_y."""
    mirror, height = row["mirror"], row["height"]
    elements = row["elements"]
    for i, element in enumerate(elements):
        left = element.x - 0.825 - 1.15
        tall = max(element.device.height, elements[i - 1].device.height if i else 0.0)
        low, high = (y + height - tall, y + height) if mirror else (y, y + tall)
        vtap(left, min(low, rail_y), max(high, rail_y), rail_y, row["kind"])
    last = elements[-1]
    right = last.x - 0.825 + last.device.box.width() + 1.25
    low, high = (y + height - last.device.height, y + height) if mirror else (y, y + last.device.height)
    vtap(right, min(low, rail_y), max(high, rail_y), rail_y, row["kind"])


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


def draw_capacitors(x, y):
    """The core's mim and, right of it, the four delay mims in two columns with a lane
    between them for the met4 of the lower pair; returns the rise of each top plate."""
    core = place(cap_mim(45.0, 45.0), x, y)  # dominant pole of the x-g loop
    rises = {"X": (x + 22.5, y + 44.6, True)}
    mark("X", "met4", x + 0.195, y + 0.195, x + 44.805, y + 44.805)
    small = cap_mim(16.0, 16.0)  # sets the fast window with its resistor
    columns = (x + 48.0, x + 48.0 + 16.4 + 3.6)
    rows = (y, y + 20.0)  # 1.34 um from each capm to the bottom plate above it
    names = {(0, 0): "DLE", (1, 0): "DL0", (0, 1): "DL1", (1, 1): "DL2"}
    for (column, row), net in names.items():
        cx, cy = columns[column], rows[row]
        place(small, cx, cy)
        mark(net, "met4", cx + 0.195, cy + 0.195, cx + 15.805, cy + 15.805)
        if row == 1:
            rises[net] = (cx + 8.0, cy + 15.6, True)
        else:
            lane = cx + 16.0 + 1.8
            mark(net, "met4", cx + 15.0, cy + 7.0, lane + 0.2, cy + 7.4)
            rises[net] = (lane, cy + 7.2, True)
        track("VSS", cx - 0.2, cx + 16.2, cy - 1.0, 1.0)
    mark("VSS", "met2", columns[1] + 16.2, rows[0] - 1.5, columns[1] + 17.2, rows[1] - 0.5)
    mark("VSS", "met2", columns[0] - 1.2, rows[0] - 1.5, columns[0] - 0.2, rows[1] - 0.5)
    for cx in columns:
        mark("VSS", "met2", cx - 0.2, y - 2.2, cx + 1.0, y - 1.0)
    track("VSS", x - 0.2, x + 45.2, y - 1.0, 1.0)
    return rises, columns[1] + 20.0


# offsets of the bias, its rows and single devices, chosen so that no two drops of different nets meet
BIAS_X = -18.2
SHIELDED = ("NF", "NFR", "PF", "PFR")
QUIET_PITCH = 0.8
LANDING_CLEAR = 3.0
BIAS_GAP = 2.8
BIAS_SHIFTS = (0.0, 2.0, 3.2, 0.0, 2.8, 1.2)
BIAS_SPACING = {"XVS": 0.4, "XSD": 0.8, "XEN3": 0.8, "XEN5": 0.4, "XNO3": 0.4, "XIB": 1.6, "XFI1": 0.4, "XDE2N": 0.4}


def main():
    ladder = draw_ladder(0.0, 0.0)
    decoder = draw_decoder(-1.4, ladder["top"] + 1.0, ladder)
    ring_y = decoder["vss"] + 2.0
    ring_left, ring_right, ring = draw_ring_group(77.0, ring_y)

    # capacitors right of the ring, each with nothing under it
    cap_x, cap_y = ring_right + 2.2, decoder["vss"] + 2.2
    caps, caps_right = draw_capacitors(cap_x, cap_y)
    rect(top, "met2", cap_x - 0.2, decoder["vss"], cap_x + 1.0, cap_y - 0.5)
    track("VSS", decoder["right"], caps_right, decoder["vss"], 0.6)

    # bias above, reached by met4 from every group below
    g_x, g_y = ladder["g"]
    en_x, en_y = ladder["en"]
    starts = {"G": [(g_x, g_y)], "EN": [(en_x, en_y), decoder["landings"]["EN"], ring["EN"]]}
    for net in ("ENB", "BAND0", "BANDB0", "BAND1", "BANDB1", "BAND2", "BANDB2"):
        starts[net] = [decoder["landings"][net]]
    for net in ("NF", "NS", "PF", "PS"):
        starts[net] = [ring[net]]
    for net, (x, y, plate) in caps.items():
        starts[net] = [(x, y)]
    landings = {net: [x for x, y in points] for net, points in starts.items()}
    bias_y = max(cap_y + 47.0, ring_y + Y_VDD + 2.0) + 0.8 * len(landings)
    bias = draw_bias(BIAS_X, bias_y, landings)
    tracks = bias["tracks"]

    pin_stack("G", g_x, g_y)
    for net, points in starts.items():
        for x, y in points:
            rise(net, x, y, bias["entries"][net], ends=(net not in caps, True))

    # supply spines at the left edge
    rails = bias["rails"]
    vss_rails = sorted(y for net, y in rails.values() if net == "VSS")
    vdd_rails = sorted(y for net, y in rails.values() if net == "VDD")
    spine("VSS", -22.5, [ladder["vss"][0], ladder["vss"][1], decoder["vss"]] + vss_rails,
          [ladder["left"], ladder["left"], decoder["left"]] + [bias["left"]] * len(vss_rails))
    spine("VDD", -24.0, [decoder["vdd"], ring_y + Y_VDD] + vdd_rails,
          [decoder["left"], ring_left] + [bias["left"]] * len(vdd_rails))

    # ports and probed nets
    label_track("VSS", ladder["vss"][1])
    label_track("VDD", bias["y_vdd"])
    label_track("EN", en_y, en_x)
    for k, y in enumerate(decoder["bands"]):
        label_track(f"BAND{k}", y)
    for net in ("VCTRL", "IBCP", "VREF", "G", "NT"):
        label_track(net, tracks[net])
    label_track("CKV", ring["CKV"][1])
    for net in ("NF", "NS", "PF", "PS"):
        label_track(net, ring[net][1], ring[net][0])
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
