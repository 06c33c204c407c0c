import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
OUTPUT = "build/gds/odepix_csa.gds"
# Channel tracks from the top: each signal net between quiet ones where the nets allow
TRACKS = ["vdd", "in", "vss", "out", "vddin", "g", "nsg", "fg", "pbf", "pz", "vref1", "tp", "ctl", "nn", "nb", "pb"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("odepix_csa")
straps = {"Metal2": [], "Metal4": []}  # (x, top end, net) of every vertical strap down to the channel


def rect(layer, x1, y1, x2, y2, trans=pya.DTrans()):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(trans * box)


def cut(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def kit_cell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def free(x):
    return all(abs(x - other) >= 0.6 for other, _, _ in straps["Metal2"])


# DEVICES
class Mos:
    def __init__(self, name, d, g, s, w, l, ng=1, turn=False, dummy=False):
        self.name, self.d, self.g, self.s = name, d, g, s
        self.w, self.l, self.ng, self.turn, self.dummy = w, l, ng, turn, dummy


class Res:
    def __init__(self, name, a, b, l, w=0.5, kind="rhigh"):
        self.name, self.a, self.b, self.l, self.w, self.kind = name, a, b, l, w, kind
        self.turn = True


def dummy(body, w, l):
    return Mos("dummy", body, body, body, w, l, turn=True, dummy=True)


def mos_wiring(dev):
    """Sources join on a bar below the fingers, drains on a bar above, gates on a poly strip above."""
    pitch, finger = dev.l + 0.38, dev.w / dev.ng
    columns = [0.07 + k * pitch for k in range(dev.ng + 1)]
    right = dev.ng * pitch + 0.30
    sources = columns if dev.dummy else columns[0::2]
    shapes = [("Metal1", x, -0.9, x + 0.16, 0.0) for x in sources]
    shapes.append(("Metal1", sources[0] - 0.12, -1.3, sources[-1] + 0.28, -0.9))
    pins = [(dev.s, sources[0] + 0.08, -1.1)]
    if dev.dummy:
        # A dummy's gates drop onto its source bar, so that all its terminals sit on the body net.
        for x in columns[:-1]:
            middle = x + 0.27 + dev.l / 2
            shapes.append(("GatPoly", x + 0.27, -1.34, x + 0.27 + dev.l, -0.18))
            shapes.append(("Cont", middle - 0.08, -1.18, middle + 0.08, -1.02))
        return shapes, pins
    drains = columns[1::2]
    shapes += [("Metal1", x, finger, x + 0.16, finger + 0.9) for x in drains]
    shapes.append(("Metal1", drains[0] - 0.12, finger + 0.9, drains[-1] + 0.28, finger + 1.3))
    shapes.append(("GatPoly", 0.34, finger + 0.1, right + 0.67, finger + 0.5))
    shapes.append(("Cont", right + 0.37, finger + 0.22, right + 0.53, finger + 0.38))
    shapes.append(("Metal1", right + 0.23, finger + 0.08, right + 0.67, finger + 0.52))
    pins += [(dev.d, drains[0] + 0.08, finger + 1.1), (dev.g, right + 0.45, finger + 0.3)]
    return shapes, pins


def res_wiring(dev):
    right = dev.w - 0.03
    shapes = [("Metal1", 0.03, -0.6, right, -0.15), ("Metal1", 0.03, dev.l + 0.15, right, dev.l + 0.6)]
    return shapes, [(dev.a, 0.25, -0.375), (dev.b, 0.25, dev.l + 0.375)]


def device(dev, kind):
    """The device in its own frame, turned if asked: (PCell, wiring, pins, box)."""
    if isinstance(dev, Res):
        cell = kit_cell(dev.kind, w=f"{dev.w}u", l=f"{dev.l}u")
        shapes, pins = res_wiring(dev)
    else:
        cell = kit_cell(kind + "mosHV", w=f"{dev.w}u", l=f"{dev.l}u", ng=dev.ng)
        shapes, pins = mos_wiring(dev)
    turn = pya.DTrans(pya.DTrans.R90 if dev.turn else pya.DTrans.R0)
    box = turn * cell.dbbox()
    for shape in shapes:
        box += turn * pya.DBox(*shape[1:])
    return cell, turn, shapes, [(net, turn * pya.DPoint(x, y)) for net, x, y in pins], box


def fits(dev, kind, x):
    *_, pins, box = device(dev, kind)
    return all(free(x - box.left + point.x) for _, point in pins)


def place(dev, kind, x, y):
    """Draws the device with its lower left corner at (x, y) and returns its box."""
    cell, turn, shapes, pins, box = device(dev, kind)
    move = pya.DTrans(x - box.left, y - box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), move * turn))
    for layer, *corners in shapes:
        rect(layer, *corners, trans=move * turn)
    for net, point in pins:
        point = move * point
        cut("Via1", point.x, point.y, 0.19)
        straps["Metal2"].append((point.x, point.y, net))
    return move * box


# GUARD RINGS
def ring(outer, tap, body):
    left, bottom, right, up = outer.left, outer.bottom, outer.right, outer.top
    for side in [(left, bottom, right, bottom + 1), (left, up - 1, right, up),
                 (left, bottom + 1, left + 1, up - 1), (right - 1, bottom + 1, right, up - 1)]:
        rect("Activ", *side)
        rect("Metal1", *side)
        if tap == "p":
            rect("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    for k in range(int((right - left - 0.92) / 0.5) + 1):
        cut("Cont", left + 0.46 + k * 0.5, bottom + 0.5, 0.16)
        cut("Cont", left + 0.46 + k * 0.5, up - 0.5, 0.16)
    for k in range(int((up - bottom - 2.92) / 0.5) + 1):
        cut("Cont", left + 0.5, bottom + 1.46 + k * 0.5, 0.16)
        cut("Cont", right - 0.5, bottom + 1.46 + k * 0.5, 0.16)
    x = left + 0.5
    while not free(x):
        x += 0.2
    cut("Via1", x, bottom + 0.5, 0.19)
    straps["Metal2"].append((x, bottom + 0.5, body))


def group(x, y, body, kind, devices, stack=False):
    """Devices side by side, or stacked, inside one guard ring. kind p sits in an NWell on body,
    n and r (resistors, thin oxide) on the substrate. Returns the outer box."""
    edge = {"p": 0.62, "n": 0.3, "r": 0.1}[kind]
    cursor_x, cursor_y = x + edge + 2.0, y + edge + 2.0
    box = pya.DBox()
    for dev in devices:
        start = x + edge + 2.0 if stack else cursor_x
        while not fits(dev, kind, start):
            start += 0.2
        placed = place(dev, kind, start, cursor_y)
        box += placed
        cursor_x, cursor_y = (start, placed.top + 1.0) if stack else (placed.right + 0.6, cursor_y)
    ring_box = box.enlarged(2.0, 2.0)
    ring(ring_box, "n" if kind == "p" else "p", body)
    outer = ring_box.enlarged(edge, edge)
    if kind == "p":
        rect("NWell", outer.left, outer.bottom, outer.right, outer.top)
    if kind != "r":
        rect("ThickGateOx", outer.left, outer.bottom, outer.right, outer.top)
    return outer


def row(entries, x, y):
    """Groups left to right; a list in the row is a column of groups stacked upwards."""
    for entry in entries:
        right, bottom = x, y
        for body, kind, devices, *stack in (entry if isinstance(entry, list) else [entry]):
            box = group(x, bottom, body, kind, devices, bool(stack))
            right, bottom = max(right, box.right), box.top + 2.0
        x = right + 2.0
    return x


# CAPACITORS
UNIT = 8.165


def top_tab(x, y, plate_right, via_x):
    """Top plate out to a TopVia1 beside the MIM, on a Metal5 pad at via_x."""
    rect("TopMetal1", plate_right - 0.5, y + 5.5, via_x + 0.63, y + 7.5)
    cut("TopVia1", via_x, y + 6.5, 0.42)
    rect("Metal5", via_x - 0.45, y + 5.0, via_x + 0.45, y + 6.95)


def unit_array(x0, y0):
    """65 units of 100 fF in common centroid inside a ring of dummies, 7 rows of 15. Like plates
    join their neighbours on Metal5 (bottom) and TopMetal1 (top), and each net leaves once, on
    a Metal4 strap in the gap to the right of one unit, so that no two of in, out and tp run
    side by side."""
    nets = {(row, col): ("g", "pz") for row in range(1, 6) for col in range(1, 14)}
    nets.update({(3, 6): ("out", "in"), (3, 7): ("out", "in"), (3, 8): ("out", "in")})
    nets.update({(2, 7): ("tp", "in"), (4, 7): ("tp", "in")})
    top_exits = {(1, 13): "g", (3, 8): "out", (2, 7): "tp", (4, 7): "tp"}
    bottom_exits = {(0, 0): "vss", (1, 1): "pz", (3, 6): "in"}
    pitch_x, pitch_y = UNIT + 4.4, UNIT + 2.2
    for row in range(7):
        for col in range(15):
            x, y = x0 + col * pitch_x, y0 + row * pitch_y
            top.insert(pya.DCellInstArray(kit_cell("cmim", w=f"{UNIT}u", l=f"{UNIT}u").cell_index(), pya.DTrans(x, y)))
            edge, exit_x = x + UNIT + 0.6, x + UNIT + 2.2
            plate, bottom = nets.get((row, col), ("vss", "vss"))
            right = nets.get((row, col + 1), ("vss", "vss")) if col < 14 else (None, None)
            above = nets.get((row + 1, col), ("vss", "vss")) if row < 6 else (None, None)
            if right[1] == bottom:
                rect("Metal5", edge - 0.1, y + 1.0, edge + 3.3, y + 3.0)
            if above[1] == bottom:
                rect("Metal5", x + 1.0, y + UNIT + 0.5, x + 3.0, y + pitch_y - 0.5)
            if plate == "vss":
                rect("Metal5", edge - 0.1, y + 5.0, edge + 0.8, y + 6.95)
                top_tab(x, y, x + UNIT - 0.3, edge + 0.8)
            else:
                if right[0] == plate:
                    rect("TopMetal1", x + UNIT - 0.8, y + 4.0, x + pitch_x + 0.8, y + 6.0)
                if above[0] == plate:
                    rect("TopMetal1", x + 5.0, y + UNIT - 0.8, x + 7.0, y + pitch_y + 0.8)
            if (row, col) in top_exits:
                top_tab(x, y, x + UNIT - 0.3, exit_x)
                cut("Via4", exit_x, y + 5.35, 0.19)
                straps["Metal4"].append((exit_x, y + 5.35, top_exits[row, col]))
            if (row, col) in bottom_exits:
                cut("Via4", exit_x, y + 2.0, 0.19)
                straps["Metal4"].append((exit_x, y + 2.0, bottom_exits[row, col]))
    return x0 + 15 * pitch_x


def capacitor(x, y, size, plate, bottom, taps):
    """One cap_cmim with tabs below it: the bottom plate at taps[0], the top plate at taps[1]."""
    top.insert(pya.DCellInstArray(kit_cell("cmim", w=f"{size}u", l=f"{size}u").cell_index(), pya.DTrans(x, y)))
    bottom_x, plate_x = x + taps[0], x + taps[1]
    rect("Metal5", bottom_x - 0.5, y - 2.1, bottom_x + 0.5, y - 0.5)
    cut("Via4", bottom_x, y - 1.6, 0.19)
    rect("TopMetal1", plate_x - 1.0, y - 3.5, plate_x + 1.0, y + 0.8)
    cut("TopVia1", plate_x, y - 2.8, 0.42)
    rect("Metal5", plate_x - 0.45, y - 3.95, plate_x + 0.45, y - 2.35)
    cut("Via4", plate_x, y - 3.6, 0.19)
    straps["Metal4"] += [(bottom_x, y - 1.6, bottom), (plate_x, y - 3.6, plate)]


# CHANNEL
def channel(y):
    """One Metal3 track per net; every strap drops to its own net's track."""
    nets = TRACKS + sorted({net for layer in straps.values() for _, _, net in layer} - set(TRACKS))
    track = {net: y - 0.6 - 1.2 * k for k, net in enumerate(nets)}
    for layer, via in (("Metal2", "Via2"), ("Metal4", "Via3")):
        for x, end, net in straps[layer]:
            rect(layer, x - 0.15, track[net] - 0.15, x + 0.15, end + 0.15)
            cut(via, x, track[net], 0.19)
    for net in nets:
        xs = [x for layer in straps.values() for x, _, other in layer if other == net]
        rect("Metal3", min(xs) - 0.4, track[net] - 0.25, max(xs) + 0.4, track[net] + 0.25)
        rect("Metal3.pin", min(xs) - 0.4, track[net] - 0.25, min(xs) + 0.4, track[net] + 0.25)
        top.shapes(layout.layer(*LAYERS["Metal3.pin"])).insert(pya.DText(net, min(xs), track[net]))


# CORE
input_side = [
    ("vss", "n", [Mos("xmsink", "fold", "nsg", "sinks", 224, 1, 8), Mos("xmsd", "nsr", "nsr", "sr1", 4, 1),
                  Mos("xmcn", "g", "vcn", "fold", 20, 0.5, 2),
                  Mos("xmbn", "vcnd", "vcnd", "vss", 1, 9), Mos("xmbn2", "vcp", "nb", "vss", 2, 2),
                  Mos("xmnn", "nn", "nn", "vss", 20, 2, 2), Mos("xmrfs", "vgf", "nn", "vss", 1, 5, turn=True),
                  Mos("xmrzs", "vgz", "nn", "vss", 20, 5, 10), Mos("xmrfb", "srcf", "nn", "vss", 19, 5, 10), Mos("xmbf5", "tailf", "nb", "vss", 1, 10, turn=True),
                  Mos("xmbz5", "tailz", "nb", "vss", 1, 10, turn=True), Mos("xmbz1", "bufzd", "vref1", "tailz", 4, 2),
                  Mos("xmbz2", "srcz", "srcz", "tailz", 4, 2), Mos("xmbf2", "srcf", "srcf", "tailf", 4, 2)]),
    [("vss", "r", [Res(f"xrs{k}", "sinks", "vss", 31.5, 1, "rppd") for k in range(1, 9)]
      + [Res(f"xrsd{k}", f"sr{k}", f"sr{k + 1}" if k < 7 else "vss", 31.5, 1, "rppd") for k in range(1, 8)], "stack")],
    ("vss", "r", [Res("xrg", "g", "fg", 0.5, 4), Res("xrb", "ctl", "ctlg", 2)]),
    ("vss", "n", [Mos("xmln", "lcn", "lcn", "vss", 4, 2), Mos("xmln2", "lcm", "lcn", "vss", 4, 2),
                  Mos("xmra", "ra", "rsrc", "rtail", 20, 2, 2), Mos("xmrt", "rtail", "nb", "vss", 1, 2),
                  Mos("xmr2s", "rgate", "nb", "vss", 8, 2, 2), Mos("xms1", "ctl", "out", "lctail", 2, 10, turn=True),
                  Mos("xmbf1", "bufd", "in", "tailf", 4, 2), Mos("xmrb", "rb", "in", "rtail", 20, 2, 2),
                  Mos("xms2", "lcd", "in", "lctail", 2, 10, turn=True)]),
    ("vdd", "p", [Mos("xms3", "lcd", "lcd", "vdd", 2, 10, turn=True), Mos("xms4", "ctl", "lcd", "vdd", 2, 10, turn=True),
                  Mos("xmt", "lcn", "ctlg", "lcs", 10, 1), Mos("xmlb", "lcm", "lcm", "vdd", 100, 4, 10),
                  Mos("xmlo", "in", "lcm", "vdd", 1, 4)]),
    ("vddin", "p", [Mos("xm1", "fold", "in", "vddin", 480, 0.4, 24)]),
    ("in", "p", [dummy("in", 1, 10), Mos("xmf", "out", "vgf", "in", 1, 10, turn=True), dummy("in", 1, 10)]),
    ("pz", "p", [dummy("pz", 1, 10)] + [Mos(f"xmpz{k}", "g", "vgz", "pz", 1, 10, turn=True) for k in range(1, 21)]
     + [dummy("pz", 1, 10)]),
]
output_side = [
    ("vdd", "p", [Mos("xmcp", "g", "vcp", "loadp", 16, 0.5, 2), Mos("xmload", "loadp", "pbf", "vdd", 32, 2, 2),
                  Mos("xmbp", "vcnd", "pbf", "vdd", 4, 2), Mos("xmbp2", "vcp", "vcp", "vdd", 1, 2),
                  Mos("xmsr", "nsr", "pbf", "vdd", 4, 2),
                  Mos("xmfs", "out", "pbf", "vdd", 32, 2, 2), Mos("xmbf3", "bufd", "bufd", "vdd", 2, 4),
                  Mos("xmbf4", "srcf", "bufd", "vdd", 2, 4), Mos("xmbz3", "bufzd", "bufzd", "vdd", 2, 4),
                  Mos("xmbz4", "srcz", "bufzd", "vdd", 2, 4), Mos("xmreps", "rsrc", "pbf", "vdd", 16, 2, 2),
                  Mos("xmrla", "ra", "ra", "vdd", 4, 4), Mos("xmrlb", "rb", "ra", "vdd", 4, 4),
                  Mos("xmr2", "rgate", "rb", "vdd", 32, 4, 4), Mos("xrrz", "rb", "vss", "rzc", 2, 0.8)]),
    ("out", "p", [Mos("xmfo", "vss", "fg", "out", 40, 0.5, 4)]),
    ("srcf", "p", [Mos("xmrf", "vgf", "vgf", "srcf", 40, 10, 2)]),
    ("rsrc", "p", [Mos("xmrep", "vss", "rgate", "rsrc", 20, 0.5, 2)]),
    [("vss", "r", [Res("xrdeg", "vdd", "lcs", 138)]),
     ("vss", "n", [Mos("xrnsg", "nsr", "vdd", "nsg", 0.5, 200), Mos("xrvcn", "vcnd", "vdd", "vcn", 0.5, 200), Mos("xrrefn", "rgate", "vdd", "vref1", 0.5, 200),
                   Mos("xms5", "lctail", "nn", "vss", 0.5, 30)], "stack"),
     ("vdd", "p", [Mos("xrpbf", "pb", "vss", "pbf", 0.5, 200), Mos("xrrefp", "rgate", "vss", "vref1", 0.5, 200),
                   Mos("xmladder", "nn", "pbf", "vdd", 0.5, 20)], "stack")],
]

row(output_side, row(input_side, 0.0, 0.0), 0.0)
row_top = top.dbbox().top

# The Mpz replica sits above the input side, left of the capacitors.
replica_y = row_top + 8.0
for k in (1, 2):
    replica_y = group(0.0, replica_y, "srcz", "p", [Mos(f"xmrz{k}", "vgz", "vgz", "srcz", 400, 10, 20)]).top + 2.0

# Cf, Ctest and C1 above the input device; the filter caps in two rows of seven to their right.
cap_y = row_top + 8.0
inputs = [x for x, _, net in straps["Metal2"] if net == "in"]
x = unit_array(round(sum(inputs) / len(inputs) - 7.5 * (UNIT + 4.4), 1), cap_y) + 4.0
capacitor(x, cap_y, 44.7, "rzc", "rgate", (3.0, 8.0))
x += 44.7 + 4.0
filters = [("nsg", "vss")] * 4 + [("vdd", "pbf")] * 2 + [("ctl", "vdd")] * 2 + [("vref1", "vss")] * 4 + [("vcn", "vss")]
for k, (plate, bottom) in enumerate(filters):
    column, level = k % 7, k // 7
    capacitor(x + column * 59.7, cap_y + level * 63.7, 57.7, plate, bottom, (3.0 + 11 * level, 8.0 + 11 * level))
capacitor(x + 6 * 59.7, cap_y + 63.7, 35.0, "vgz", "vss", (14.0, 19.0))

channel(top.dbbox().bottom - 1.5)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
