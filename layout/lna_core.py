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
    ("via2", 29), ("metal3", 30)]}

PITCH = 0.51
GAP = 0.6
TIE = 0.8
TIE_GAP = 0.5

# heights of the upper half, the lower half is its mirror image about y = 0
INPUT = 2.0
FINGER = 2.5
CASCODE = 7.4
CASCODE_FINGER = 5.0
D_PLATE = (INPUT + FINGER + 0.3, CASCODE - 0.3)
VCAS_BAR = (CASCODE + CASCODE_FINGER + 0.25, CASCODE + CASCODE_FINGER + 0.78)
TIE_ROW = CASCODE + CASCODE_FINGER + 1.3
MB_BAR = (INPUT + FINGER + 0.3, INPUT + FINGER + 0.9)

# metal2 buses as (bottom, top), the gate buses between the halves and the others in each half
BUS = {"gate": (-0.4, 0.4), "gate_a": (1.2, 1.5), "gate_b": (-1.5, -1.2),
       "src": (2.05, 2.85), "vss": (3.65, 4.45),
       "d1": (4.9, 5.4), "da": (5.7, 6.2), "db": (6.5, 7.0),
       "drain": (7.8, 8.8), "drain_a": (9.3, 9.9), "drain_b": (10.4, 11.0)}
NETS = {"m": ("gate", "src", "d1", "drain"),
        "a": ("gate_a", "vss", "da", "drain_a"),
        "b": ("gate_b", "vss", "db", "drain_b")}

# one row from left to right, the lower row the same. The spare slot (s) brings MA's and MB's second
# moments about M1's centroid within 1% of M1's own, which no order of the 18 units in two equal
# rows does.
ORDER = "abmmmsmmbmambaambmm"

cells = {kind: (layout.create_cell("nmos", "SG13_dev", {"w": w, "l": "0.13u", "ng": str(ng)}), ng)
         for kind, w, ng in [("unit", "20u", 8), ("cascode", "20u", 4), ("dummy", "5u", 2),
                             ("dummy_cascode", "10u", 2), ("mb", "15u", 6)]}


def width(kind):
    return cells[kind][1] * PITCH + 0.3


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


def tie(x, y, w, h):
    place(layout.create_cell("ptap1", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{h:.3f}u"}), x, y)


def stripes(x, kind, parity=None):
    return [x + 0.15 + k * PITCH for k in range(cells[kind][1] + 1) if parity is None or k % 2 == parity]


def fingers(x, kind):
    return [x + 0.405 + j * PITCH for j in range(cells[kind][1])]


def gate_bar(x1, x2, centres, y, side, metal_to):
    """poly bar across the finger ends with a contact on every finger, and metal1 over the contacts"""
    box("poly", x1 + 0.255, y, x2 - 0.255, y + 0.3, side)
    for cx in centres:
        box("cont", cx - 0.08, y + 0.07, cx + 0.08, y + 0.23, side)
    box("metal1", x1 + 0.275, y + 0.07 if metal_to > y else y + 0.23, x2 - 0.275, metal_to, side)


def via_pads(xs, net, side):
    bottom, top = BUS[net]
    rows = 2 if top - bottom >= 0.8 else 1
    for cx in xs:
        box("metal1", cx - 0.105, (bottom + top) / 2 - 0.35, cx + 0.105, (bottom + top) / 2 + 0.35, side)
        cuts("via1", cx, (bottom + top) / 2, 1, rows, side)


def middle(net):
    return sum(BUS[net]) / 2


# columns from left to right
mb_x = 0.0
ring_left = mb_x + width("mb") + TIE_GAP
x = ring_left + TIE + TIE_GAP
columns = []
for kind in "d" + ORDER + "d":
    columns.append((kind, x))
    x += (width("dummy") if kind == "d" else width("unit")) + GAP
ring_right = x - GAP + TIE_GAP
units = [(kind, x) for kind, x in columns if kind in NETS]
first, last = columns[1][1], columns[-2][1] + width("unit")

# substrate ring
top_tie = TIE_ROW + TIE
for tx in (ring_left, ring_right):
    tie(tx, -top_tie, TIE, 2 * top_tie)
for side in (1, -1):
    y = TIE_ROW if side > 0 else -top_tie
    tie(ring_left + TIE + 0.4, y, ring_right - ring_left - TIE - 0.8, TIE)
    box("metal1", ring_left + 0.15, TIE_ROW + 0.15, ring_right + TIE - 0.15, top_tie - 0.15, side)

# metal2 buses, each from its first unit to its last
spans = {}
for kind, x in units:
    for net in NETS[kind]:
        x1, x2 = spans.get(net, (x, x))
        spans[net] = (min(x1, x), max(x2, x + width("unit")))
spans["vss"] = (mb_x, ring_right + TIE)
for net, (x1, x2) in spans.items():
    for side in ((1,) if net.startswith("gate") else (1, -1)):
        box("metal2", x1 + 0.05, BUS[net][0], x2 - 0.05, BUS[net][1], side)
for side in (1, -1):
    for tx in (ring_left, ring_right):
        cuts("via1", tx + TIE / 2, middle("vss"), 1, 2, side)

for side in (1, -1):
    # vcas bar along the cascode row
    cascodes = [x + (width("unit") - width("cascode")) / 2 for kind, x in units]
    centres = [cx for x in cascodes for cx in fingers(x, "cascode")]
    gate_bar(first, last, centres, CASCODE + CASCODE_FINGER + 0.18, side, VCAS_BAR[1])

    for kind, x in columns:
        if kind == "d":
            # every terminal on the ring
            x2 = x + width("dummy")
            outer, inner = (ring_left + 0.4, x + 0.5) if x < first else (ring_right + 0.4, x2 - 0.5)
            place(cells["dummy"][0], x, INPUT, side)
            place(cells["dummy_cascode"][0], x, CASCODE, side)
            gate_bar(x, x2, fingers(x, "dummy"), CASCODE + CASCODE_FINGER + 0.18, side, VCAS_BAR[1])
            gate_bar(x, x2, fingers(x, "dummy"), INPUT - 0.48, side, 0)
            box("metal1", x + 0.07, INPUT + FINGER, x2 - 0.07, CASCODE, side)
            for y1, y2 in [(0, 0.75), (INPUT + FINGER, CASCODE), VCAS_BAR]:
                box("metal1", outer, y1, inner, y2, side)
            continue

        x2 = x + width("unit")
        place(cells["unit"][0], x, INPUT, side)
        if kind == "s":
            # spare: gates, sources and drains on the vss bus; its poly bar lies at the top
            gate_bar(x, x2, fingers(x, "unit"), INPUT + FINGER + 0.18, side, D_PLATE[1])
            box("metal1", x + 0.07, INPUT + FINGER, x2 - 0.07, D_PLATE[1], side)
            via_pads(stripes(x, "unit"), "vss", side)
            for cx in stripes(x, "unit"):
                box("metal1", cx - 0.105, middle("vss"), cx + 0.105, INPUT + FINGER, side)
            continue

        gate, source, inner, drain = NETS[kind]
        cascode = x + (width("unit") - width("cascode")) / 2
        place(cells["cascode"][0], cascode, CASCODE, side)

        # input gates of both halves joined by two straps rather than a plate, to keep the gate's
        # overlap with the replica gate buses small
        gate_bar(x, x2, fingers(x, "unit"), INPUT - 0.48, side, INPUT - 0.25)
        if side > 0:
            for cx in (x + 1.5, x + 2.88):
                box("metal1", cx - 0.35, -(INPUT - 0.25), cx + 0.35, INPUT - 0.25)
                cuts("via1", cx, middle(gate), 2, 1)

        # inner node: odd stripes meet on a plate between the rows
        odd = stripes(x, "unit", 1)
        for cx in odd:
            box("metal1", cx - 0.08, INPUT + FINGER, cx + 0.08, D_PLATE[1], side)
        for cx in stripes(cascode, "cascode", 1):
            box("metal1", cx - 0.08, D_PLATE[0], cx + 0.08, CASCODE, side)
        box("metal1", odd[0] - 0.08, D_PLATE[0], odd[-1] + 0.08, D_PLATE[1], side)
        cuts("via1", x + width("unit") / 2, middle(inner), 4, 1, side)

        # sources and drains to their buses
        via_pads(stripes(x, "unit", 0), source, side)
        via_pads(stripes(cascode, "cascode", 0), drain, side)

# drains and m1 sources joined across the halves in every column, on narrow metal3 because it
# crosses the gate buses
for kind, x in units:
    gate, source, inner, drain = NETS[kind]
    legs = [(drain, x + 3.58)] + ([(source, x + 0.8)] if kind == "m" else [])
    for net, cx in legs:
        rows = 2 if BUS[net][1] - BUS[net][0] >= 0.8 else 1
        box("metal3", cx - 0.25, -BUS[net][1], cx + 0.25, BUS[net][1])
        for side in (1, -1):
            cuts("via2", cx, middle(net), 1, rows, side)

# vcas and the inner nets, which carry no signal between units, joined once or twice in the gaps
gaps = [(x + width("unit") + GAP / 2, x, right) for (_, x), (_, right) in zip(units, units[1:])
        if abs(right - x - width("unit") - GAP) < 1e-6]
joins = [("vcas", gaps[0][0]), ("vcas", gaps[-1][0])]
for net in ("d1", "da", "db"):
    taken = [cx for _, cx in joins]
    inside = [cx for cx, left, right in gaps if cx not in taken and left >= spans[net][0] and right < spans[net][1]]
    joins.append((net, min(inside, key=lambda cx: abs(cx - (spans[net][0] + spans[net][1]) / 2))))
vcas_y = sum(VCAS_BAR) / 2
for net, cx in joins:
    y = vcas_y if net == "vcas" else middle(net)
    for side in (1, -1):
        if net == "vcas":
            cuts("via1", cx, y, 1, 1, side)
            box("metal2", cx - 0.25, y - 0.25, cx + 0.25, y + 0.25, side)
        cuts("via2", cx, y, 1, 1, side)
    box("metal3", cx - 0.25, -y - 0.25, cx + 0.25, y + 0.25)

# mb, diode connected beside the replicas
mb = cells["mb"][0]
place(mb, mb_x, INPUT)
gate_bar(mb_x, mb_x + width("mb"), fingers(mb_x, "mb"), INPUT - 0.48, 1, 0.25)
odd = stripes(mb_x, "mb", 1)
for cx in odd:
    box("metal1", cx - 0.08, INPUT + FINGER, cx + 0.08, MB_BAR[1])
box("metal1", mb_x - 0.7, MB_BAR[0], odd[-1] + 0.08, MB_BAR[1])
box("metal1", mb_x - 0.7, 0.25, mb_x - 0.3, MB_BAR[1])
box("metal1", mb_x - 0.7, 0.25, mb_x + 0.3, 0.75)
via_pads(stripes(mb_x, "mb", 0), "vss", 1)

# ports and inner nets
centre = (first + last) / 2
for net in BUS:
    if net != "vss":
        label("metal2", net, min(max(centre, spans[net][0] + 0.5), spans[net][1] - 0.5), middle(net))
label("metal1", "vcas", first + 1.0, vcas_y)
label("metal1", "vbias", mb_x - 0.5, 2.0)
label("metal1", "vss", centre, TIE_ROW + TIE / 2)

layout.write(sys.argv[1])
