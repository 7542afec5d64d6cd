import argparse
import math
import os
import pathlib
import sys

import numpy as np

from measure.errors import MeasureError

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [("metal1", (8, 0), (8, 2)), ("metal2", (10, 0), (10, 2)), ("metal3", (30, 0), (30, 2)),
          ("metal4", (50, 0), (50, 2)), ("metal5", (67, 0), (67, 2))]
TEXT_DATATYPE = 25
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]

# wide-line spacing: (layer, width above, space), all over a parallel run above 1 um
WIDE_RULES = {"metal1": (0.3, 0.22)}
WIDE_RULES.update({name: (0.39, 0.24) for name, _, _ in METALS[1:]})
WIDE_RUN_UM = 1.0
VERY_WIDE_UM = 10.0
VERY_WIDE_SPACE_UM = 0.6
SEARCH_UM = 2.0

TIE_SAMPLE_UM = 0.1


def load(path, cell=None):
    import klayout.db as db

    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable layout ({error})") from error
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise MeasureError(f"{path}: {len(tops)} top cells, name the one to measure")
        top = tops[0]
    else:
        index = layout.cell_by_name(cell) if layout.has_cell(cell) else None
        if index is None:
            raise MeasureError(f"{path}: no cell {cell}")
        top = layout.cell(index)
    return layout, top


def region(layout, top, pair):
    import klayout.db as db

    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def gate_nets(layout, top):
    """Gate areas (GatPoly over Activ) grouped by the label of the net that their poly reaches."""
    import klayout.db as db

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}

    def polygons(name, pair):
        index = layout.find_layer(*pair)
        layers[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)
        return layers[name]

    def texts(name, pair):
        index = layout.find_layer(*pair)
        layers[name] = extractor.make_text_layer(index, name) if index is not None else extractor.make_text_layer(name)
        return layers[name]

    poly = polygons("poly", GATPOLY)
    contact = polygons("cont", CONT)
    extractor.connect(poly)
    extractor.connect(contact)
    extractor.connect(poly, contact)
    below = contact
    for number, (name, drawing, pin) in enumerate(METALS):
        metal = polygons(name, drawing)
        metal_pin = polygons(name + "_pin", pin)
        extractor.connect(metal)
        extractor.connect(metal_pin)
        extractor.connect(metal, metal_pin)
        extractor.connect(below, metal)
        labels = ((name + "_text", drawing), (name + "_pin_text", pin), (name + "_label", (drawing[0], TEXT_DATATYPE)))
        for label_name, pair in labels:
            extractor.connect(metal, texts(label_name, pair))
        if number < len(VIAS):
            via = polygons(f"via{number + 1}", VIAS[number])
            extractor.connect(via)
            extractor.connect(metal, via)
            below = via
    extractor.extract_netlist()

    gates = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    found = {}
    for polygon in gates.each():
        point = polygon.bbox().center()
        if not polygon.inside(point):
            raise MeasureError("a gate area does not hold its own centre, measure it by hand")
        net = extractor.probe_net(poly, point)
        name = net.expanded_name() if net is not None else ""
        found.setdefault(name.lower(), []).append(polygon)
    return found


def centroid(polygons, dbu):
    areas = np.array([polygon.area() for polygon in polygons], dtype=float)
    centres = []
    for polygon in polygons:
        box = polygon.bbox()
        centres.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
    centres = np.array(centres, dtype=float)
    return (areas[:, None] * centres).sum(axis=0) / areas.sum() * dbu


def netlist_fingers(path, cell):
    """Gate fingers per gate net of one cell in an extracted or schematic netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    counts = {}
    inside = False
    for line in path.read_text(errors="replace").replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and fields[5].lower().endswith("_nmos"):
            fingers = 1
            for field in fields[6:]:
                if field.lower().startswith("ng="):
                    fingers = int(float(field.split("=", 1)[1]))
            counts[fields[2].lower()] = counts.get(fields[2].lower(), 0) + fingers
    if not counts:
        raise MeasureError(f"{path}: no nmos device in cell {cell}")
    return counts


def check_fingers(nets, counts, names):
    for name in names:
        drawn, listed = len(nets.get(name, [])), counts.get(name, 0)
        if drawn != listed:
            raise MeasureError(f"{drawn} gate fingers drawn on {name} but {listed} in the netlist, "
                               "so the layout is not the one simulated")


def second_moment(polygons, dbu, origin):
    """Mean squared distance of the gate area from a point, each area taken as its bounding box."""
    total = moment = 0.0
    for polygon in polygons:
        box = polygon.bbox()
        area = polygon.area() * dbu ** 2
        width, height = box.width() * dbu, box.height() * dbu
        offset = np.array([(box.left + box.right) / 2, (box.bottom + box.top) / 2]) * dbu - origin
        total += area
        moment += area * ((offset ** 2).sum() + (width ** 2 + height ** 2) / 12)
    return moment / total


def gate_areas(layout, top, names, counts=None):
    nets = gate_nets(layout, top)
    if counts is not None:
        check_fingers(nets, counts, names)
    missing = [name for name in names if name not in nets]
    if missing:
        raise MeasureError("no gate area on net " + ", ".join(missing))
    return nets


def centroid_distances(layout, top, reference="gate", others=("gate_a", "gate_b"), counts=None, nets=None):
    if nets is None:
        nets = gate_areas(layout, top, (reference, *others), counts)
    origin = centroid(nets[reference], layout.dbu)
    return {name: float(np.hypot(*(centroid(nets[name], layout.dbu) - origin))) for name in others}


def second_moment_differences(layout, top, reference="gate", others=("gate_a", "gate_b"), counts=None, nets=None):
    """Size of the difference of each net's second moment about the reference centroid from the
    reference's own, in percent of the reference's."""
    if nets is None:
        nets = gate_areas(layout, top, (reference, *others), counts)
    origin = centroid(nets[reference], layout.dbu)
    own = second_moment(nets[reference], layout.dbu, origin)
    return {name: float(abs(second_moment(nets[name], layout.dbu, origin) - own) / own * 100) for name in others}


def boundary_points(polygons, dbu, step):
    points = []
    for polygon in polygons:
        hull = list(polygon.each_point_hull())
        for first, second in zip(hull, hull[1:] + hull[:1]):
            length = math.hypot(second.x - first.x, second.y - first.y) * dbu
            count = max(1, int(math.ceil(length / step)))
            for k in range(count):
                t = k / count
                points.append((first.x + t * (second.x - first.x), first.y + t * (second.y - first.y)))
    return np.array(points, dtype=float) * dbu


def segments(polygons, dbu):
    edges = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            edges.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(edges, dtype=float) * dbu


def distance_to_segments(points, edges):
    start, end = edges[:, :2], edges[:, 2:]
    direction = end - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 4096):
        block = points[chunk:chunk + 4096, None, :]
        t = np.clip(((block - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + t[..., None] * direction
        best[chunk:chunk + 4096] = np.sqrt(((block - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def tie_distance(layout, top):
    """Largest distance from any part of an N+ area outside a well to the nearest substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        raise MeasureError("no N+ area outside a well")
    if ties.is_empty():
        raise MeasureError("no substrate tie")

    # outside a tie the distance to it peaks on the boundary of an N+ area cut by the tie
    uncovered = n_plus - ties
    if uncovered.is_empty():
        return 0.0
    points = boundary_points(list(uncovered.each()), layout.dbu, TIE_SAMPLE_UM)
    return float(distance_to_segments(points, segments(list(ties.each()), layout.dbu)).max())


def wide_spacing(layout, top):
    """Least space beside a wide line on each metal, over a parallel run above 1 um."""
    import klayout.db as db

    figures = {}
    to_dbu = 1.0 / layout.dbu
    for name, drawing, _ in METALS:
        metal = region(layout, top, drawing)

        # a metal with no wide line reads as the search distance, as one with no neighbour within it does
        figures[f"{name}_wide_space_um"] = SEARCH_UM
        if metal.is_empty():
            continue
        width, _ = WIDE_RULES[name]
        for label, above, space_run in (("wide", width, WIDE_RUN_UM), ("very_wide", VERY_WIDE_UM, VERY_WIDE_UM)):
            shrink = int(round(above / 2 * to_dbu)) + 1
            wide = metal.sized(-shrink).sized(shrink) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(int(round(SEARCH_UM * to_dbu)), False, db.Metrics.Projection,
                                      None, int(round(space_run * to_dbu)))
            wide_edges = wide.edges()
            least = SEARCH_UM
            for pair in pairs.each():
                near = db.Edges([pair.first]).interacting(wide_edges).count() + \
                    db.Edges([pair.second]).interacting(wide_edges).count()
                if near:
                    least = min(least, pair.distance() * layout.dbu)
            figures[f"{name}_{label}_space_um"] = least
    return figures


def measure(path, cell=None, netlist=None):
    layout, top = load(path, cell)
    counts = netlist_fingers(netlist, top.name) if netlist else None
    nets = gate_areas(layout, top, ("gate", "gate_a", "gate_b"), counts)
    figures = {}
    for name, distance in centroid_distances(layout, top, nets=nets).items():
        figures[f"{name}_centroid_um"] = distance
    for name, difference in second_moment_differences(layout, top, nets=nets).items():
        figures[f"{name}_second_moment_pct"] = difference
    figures["tie_distance_um"] = tie_distance(layout, top)
    figures.update(wide_spacing(layout, top))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist simulated, whose gate fingers must match the drawn ones")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell, args.netlist)
    except MeasureError as error:
        print(f"layout rules failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
