import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
core = layout.create_cell("lna_core")
layer = {name: layout.layer(number, 0) for name, number in [
    ("poly", 5), ("cont", 6), ("metal1", 8), ("via1", 19), ("metal2", 10),
    ("via2", 29), ("metal3", 30), ("via3", 49), ("metal4", 50)]}

PITCH = 0.51
GAP = 0.6
TIE = 0.8
TIE_GAP = 0.5

# heights of the upper half, the lower half is its mirror image about y = 0
INPUT = 1.0
CASCODE = 4.7
FINGER = 2.5
SOURCE_STRAP = (1.75, 2.75)
DRAIN_STRAP = (5.45, 6.45)
D_BAR = (3.8, 4.4)
VCAS_BAR = (CASCODE + FINGER + 0.25, CASCODE + FINGER + 0.78)
TIE_ROW = 8.5
TRACK = 10.0

units = {kind: (layout.create_cell("nmos", "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)}), ng)
         for kind, w, ng in [("m", "50u", 20), ("a", "20u", 8), ("b", "20u", 8), ("dummy", "5u", 2), ("mb", "15u", 6)]}


def width(kind):
    return units[kind][1] * PITCH + 0.3


def box(name, x1, y1, x2, y2, side=1):
    core.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(side * y1, side * y2),
                                            max(x1, x2), max(side * y1, side * y2)))


def label(name, text, x, y):
    core.shapes(layer[name]).insert(db.DText(text, x, y))


def place(cell, x, y, side=1):
    turn = db.DTrans.R0 if side > 0 else db.DTrans.M0
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(x, side * y))))


def cuts(name, x, y, nx, ny, side=1):
    for i in range(nx):
        for j in range(ny):
            cx = x + (i - (nx - 1) / 2) * 0.41
            cy = side * y + (j - (ny - 1) / 2) * 0.41
            box(name, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(x, y, bottom, top, side=1, ny=1):
    """vias two abreast from one metal up to another, with pads on the metals between"""
    levels = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]
    for k in range(levels.index(bottom), levels.index(top), 2):
        if k > levels.index(bottom):
            box(levels[k], x - 0.35, y - 0.25 - 0.205 * (ny - 1), x + 0.35, y + 0.25 + 0.205 * (ny - 1), side)
        cuts(levels[k + 1], x, y, 2, ny, side)


def tie(x, y, w, h):
    place(layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{h:.3f}u"}), x, y)


def stripes(x, kind, parity):
    return [x + 0.15 + k * PITCH for k in range(units[kind][1] + 1) if k % 2 == parity]


def fingers(x, kind):
    return [x + 0.405 + j * PITCH for j in range(units[kind][1])]


def gate_bar(x1, x2, centres, y, side, metal_to):
    """poly bar across the finger ends with a contact on every finger, and metal1 over the contacts"""
    box("poly", x1 + 0.255, y, x2 - 0.255, y + 0.3, side)
    for cx in centres:
        box("cont", cx - 0.08, y + 0.07, cx + 0.08, y + 0.23, side)
    box("metal1", x1 + 0.275, y + 0.07 if metal_to > y else y + 0.23, x2 - 0.275, metal_to, side)


def via_pads(xs, y, side):
    for cx in xs:
        box("metal1", cx - 0.105, y - 0.35, cx + 0.105, y + 0.35, side)
        cuts("via1", cx, y, 1, 2, side)


# columns from left to right
order = ["dummy", "a", "a", "b", "b", "tie", "m", "m", "m", "m", "tie", "b", "b", "a", "a", "dummy"]
mb_x = 0.0
x = mb_x + width("mb") + TIE_GAP
ties = [x]
x += TIE + TIE_GAP
columns = []
for kind in order:
    if kind == "tie":
        x += TIE_GAP - GAP
        ties.append(x)
        x += TIE + TIE_GAP
        continue
    columns.append((kind, x))
    x += width(kind) + GAP
x += TIE_GAP - GAP
ties.append(x)

groups = []
for kind, x in columns:
    if groups and groups[-1][0] == kind and kind != "dummy":
        groups[-1][2] = x + width(kind)
        groups[-1][3].append(x)
    else:
        groups.append([kind, x, x + width(kind), [x]])

nets = {"m": ("gate", "src", "d1", "drain"),
        "a": ("gate_a", "vss", "da", "drain_a"),
        "b": ("gate_b", "vss", "db", "drain_b")}
spines = {}

# substrate ties: a ring, and columns between the replicas and m1
top_tie = TIE_ROW + TIE
for tx in (ties[0], ties[-1]):
    tie(tx, -top_tie, TIE, 2 * top_tie)
for tx in ties[1:-1]:
    tie(tx, -(CASCODE + FINGER), TIE, 2 * (CASCODE + FINGER))
for side in (1, -1):
    y = TIE_ROW if side > 0 else -top_tie
    tie(ties[0] + TIE + 0.4, y, ties[-1] - ties[0] - TIE - 0.8, TIE)
    box("metal1", ties[0] + 0.15, TIE_ROW + 0.15, ties[-1] + TIE - 0.15, top_tie - 0.15, side)

for side in (1, -1):
    # devices
    for kind, x in columns:
        place(units[kind][0], x, INPUT, side)
        place(units[kind][0], x, CASCODE, side)

    # vcas bar along the cascode row
    first, last = groups[1][1], groups[-2][2]
    centres = [cx for kind, x in columns if kind != "dummy" for cx in fingers(x, kind)]
    gate_bar(first, last, centres, CASCODE + FINGER + 0.18, side, VCAS_BAR[1])

    for kind, x1, x2, xs in groups:
        if kind == "dummy":
            # every terminal on the ring
            outer, inner = (ties[0] + 0.4, x1 + 0.5) if x1 < ties[1] else (ties[-1] + 0.4, x2 - 0.5)
            gate_bar(x1, x2, fingers(x1, kind), CASCODE + FINGER + 0.18, side, VCAS_BAR[1])
            gate_bar(x1, x2, fingers(x1, kind), INPUT - 0.48, side, 0)
            box("metal1", x1 + 0.07, INPUT + FINGER, x2 - 0.07, CASCODE, side)
            for y1, y2 in [(0, 0.75), (INPUT + FINGER, CASCODE), VCAS_BAR]:
                box("metal1", outer, y1, inner, y2, side)
            continue

        # input gates on a plate shared by both halves
        gate_bar(x1, x2, [cx for x in xs for cx in fingers(x, kind)], INPUT - 0.48, side, 0)

        # inner node: odd stripes run straight from input to cascode
        odd = [cx for x in xs for cx in stripes(x, kind, 1)]
        for cx in odd:
            box("metal1", cx - 0.08, INPUT + FINGER, cx + 0.08, CASCODE, side)
        box("metal1", odd[0] - 0.08, D_BAR[0], odd[-1] + 0.08, D_BAR[1], side)

        # sources and drains on metal2
        even = [cx for x in xs for cx in stripes(x, kind, 0)]
        via_pads(even, sum(SOURCE_STRAP) / 2, side)
        via_pads(even, sum(DRAIN_STRAP) / 2, side)
        box("metal2", x1 + 0.05, DRAIN_STRAP[0], x2 - 0.05, DRAIN_STRAP[1], side)
        if kind == "m":
            box("metal2", x1 + 0.05, SOURCE_STRAP[0], x2 - 0.05, SOURCE_STRAP[1], side)
        if side > 0:
            spines.setdefault(kind, []).append((x1, x2, xs))

# replica sources to the ties, across the dummies
for side in (1, -1):
    for x1, x2 in [(mb_x if side > 0 else ties[0], ties[1] + TIE), (ties[-2], ties[-1] + TIE)]:
        box("metal2", x1 + 0.05, SOURCE_STRAP[0], x2 - 0.05, SOURCE_STRAP[1], side)
    for tx in ties:
        cuts("via1", tx + TIE / 2, sum(SOURCE_STRAP) / 2, 1, 2, side)

# m1: src, d1 and drain joined across the halves over the middle of each unit and gap
for x1, x2, xs in spines["m"]:
    for x in xs:
        cx = x + width("m") / 2
        for side in (1, -1):
            cuts("via2", cx, sum(SOURCE_STRAP) / 2, 2, 2, side)
            stack(cx, sum(DRAIN_STRAP) / 2, "metal2", "metal4", side, ny=2)
        box("metal3", cx - 0.4, -SOURCE_STRAP[1], cx + 0.4, SOURCE_STRAP[1])
        box("metal4", cx - 0.4, -DRAIN_STRAP[1], cx + 0.4, DRAIN_STRAP[1])
    for x in xs[1:]:
        cx = x - GAP / 2
        for side in (1, -1):
            stack(cx, sum(D_BAR) / 2, "metal1", "metal3", side)
        box("metal3", cx - 0.4, -D_BAR[1], cx + 0.4, D_BAR[1])

# replicas: each net joined across the halves, then to the other side over the top
tracks = {}
for kind in ("a", "b"):
    gate, _, inner, drain = nets[kind]
    for x1, x2, xs in spines[kind]:
        legs = [(gate, xs[0] + width(kind) / 2, -0.3),
                (inner, xs[1] - GAP / 2, -D_BAR[1]),
                (drain, xs[1] + width(kind) / 2, -DRAIN_STRAP[1])]
        stack(legs[0][1], 0, "metal1", "metal3")
        for side in (1, -1):
            stack(legs[1][1], sum(D_BAR) / 2, "metal1", "metal3", side)
            cuts("via2", legs[2][1], sum(DRAIN_STRAP) / 2, 2, 2, side)
        for net, cx, y in legs:
            track = TRACK + ["gate_a", "gate_b", "da", "db", "drain_a", "drain_b"].index(net)
            box("metal3", cx - 0.4, y, cx + 0.4, track + 0.6)
            cuts("via2", cx, track + 0.3, 2, 1)
            tracks.setdefault(net, [track, cx, cx])
            tracks[net][1:] = [min(tracks[net][1], cx), max(tracks[net][2], cx)]
for net, (track, x1, x2) in tracks.items():
    box("metal2", x1 - 0.4, track, x2 + 0.4, track + 0.6)
    label("metal2", net, (x1 + x2) / 2, track + 0.3)

# vcas: both cascode bars joined over the inner ties
vcas_y = sum(VCAS_BAR) / 2
for tx in ties[1:-1]:
    for side in (1, -1):
        stack(tx + TIE / 2, vcas_y, "metal1", "metal3", side)
    box("metal3", tx + TIE / 2 - 0.4, -vcas_y - 0.25, tx + TIE / 2 + 0.4, vcas_y + 0.25)

# mb, diode connected beside the replicas
mb = units["mb"][0]
place(mb, mb_x, INPUT)
gate_bar(mb_x, mb_x + width("mb"), fingers(mb_x, "mb"), INPUT - 0.48, 1, 0.25)
odd = stripes(mb_x, "mb", 1)
for cx in odd:
    box("metal1", cx - 0.08, INPUT + FINGER, cx + 0.08, D_BAR[1])
box("metal1", mb_x - 0.7, D_BAR[0], odd[-1] + 0.08, D_BAR[1])
box("metal1", mb_x - 0.7, 0.25, mb_x - 0.3, D_BAR[1])
box("metal1", mb_x - 0.7, 0.25, mb_x + 0.3, 0.75)
via_pads(stripes(mb_x, "mb", 0), sum(SOURCE_STRAP) / 2, 1)

# ports and inner nets
m_x1, m_x2, _ = spines["m"][0]
middle = (m_x1 + m_x2) / 2
label("metal1", "gate", middle, 0)
label("metal2", "src", middle, sum(SOURCE_STRAP) / 2)
label("metal2", "drain", middle, sum(DRAIN_STRAP) / 2)
label("metal1", "d1", middle + PITCH, sum(D_BAR) / 2)
for kind in ("a", "b"):
    x1, x2, xs = spines[kind][0]
    label("metal1", nets[kind][2], x1 + 1.0, sum(D_BAR) / 2)
label("metal1", "vcas", groups[1][1] + 1.0, vcas_y)
label("metal1", "vbias", mb_x - 0.5, 2.0)
label("metal1", "vss", middle, TIE_ROW + TIE / 2)

layout.write(sys.argv[1])
