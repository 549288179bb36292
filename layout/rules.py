import argparse
import math
import sys

import klayout.db as db

# as in the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# Metal1 up to TopMetal2, and the via from each to the next
CONDUCTORS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
# port labels sit on a metal's drawing, pin or text datatype
LABEL_DATATYPES = (0, 2, 25)
TIE_NET = "VSS"

TIE_REACH = 20.0
CIRCLE_SIDES = 128

# wider than, run above and least space per layer, in um
WIDE_SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


class Unreadable(Exception):
    pass


class CannotCheck(Exception):
    pass


def load(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    if top:
        if not layout.has_cell(top):
            raise Unreadable(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def labels(layout, cell, name):
    found = []
    for conductor, (layer, _) in enumerate(CONDUCTORS):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text.string == name:
                    found.append((conductor, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)))
    return found


def net_conductors(layout, cell, name):
    """The conductor shapes, Metal1 first, that connect to the top cell's labels called name."""
    spots = labels(layout, cell, name)
    if not spots:
        raise CannotCheck(f"LU.b: {cell.name} has no {name} label on a metal layer, so no tie can be found")
    conductors = [region(layout, cell, layer) for layer in CONDUCTORS]
    vias = [region(layout, cell, layer) for layer in VIAS]

    net = [db.Region() for _ in conductors]
    for conductor, point in spots:
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        net[conductor] += conductors[conductor].interacting(spot)
    if all(shapes.is_empty() for shapes in net):
        raise CannotCheck(f"LU.b: no {name} label of {cell.name} lies on drawn metal")

    # whole merged shapes only, so the counts grow until the net is complete
    counts = None
    while counts != [shapes.count() for shapes in net]:
        counts = [shapes.count() for shapes in net]
        for k, via in enumerate(vias):
            net[k + 1] = conductors[k + 1].overlapping(net[k + 1] + (via & net[k]))
            net[k] = conductors[k].overlapping(net[k] + (via & net[k + 1]))
    return net


def reach(ties, distance):
    """Everything within distance (dbu) of ties; the circle is inscribed, so reach errs short, never long."""
    circle = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(distance * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    return ties.minkowski_sum(circle)


def farthest(n_active, ties, limit, far):
    """The largest distance (dbu) from an N+ point to its nearest tie, to 1 dbu, and a point about that far."""
    if far.is_empty():
        low, high = 0, limit
        spot = next(n_active.each()).bbox().center()
    else:
        low = limit
        high = (n_active.bbox() + ties.bbox()).perimeter() // 2
        spot = next(far.each()).bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        uncovered = n_active - reach(ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            spot = next(uncovered.each()).bbox().center()
    return high, spot


def latchup(layout, cell):
    """What LU.b measured, and the N+ active farther than TIE_REACH from every contacted pSD tie on VSS."""
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    n_active = (active - psd - region(layout, cell, NSD_BLOCK)) & pwell
    p_active = active & psd & pwell
    tie_metal = net_conductors(layout, cell, TIE_NET)[0]
    ties = p_active.overlapping(region(layout, cell, CONT) & p_active & tie_metal)

    measured = [f"LU.b: {n_active.count()} N+ areas outside NWell, {ties.count()} contacted pSD ties on {TIE_NET}"]
    if n_active.is_empty():
        return measured, []
    if ties.is_empty():
        far = n_active
        measured.append("LU.b: worst distance unbounded, no tie")
    else:
        limit = int(round(TIE_REACH / dbu))
        far = n_active - reach(ties, limit)
        distance, spot = farthest(n_active, ties, limit, far)
        measured.append(f"LU.b: worst distance {distance * dbu:.3f} um, at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
    beyond = n_active.overlapping(far)
    measured.append(f"LU.b: {beyond.count()} N+ areas beyond {TIE_REACH:g} um")
    violations = [f"LU.b: N+ active at {polygon.bbox().to_dtype(dbu)} lies farther than {TIE_REACH:g} um "
                  f"from a contacted {TIE_NET} tie" for polygon in beyond.each()]
    return measured, violations


def wide_parts(metal, width, dbu):
    half = int(round(width / 2 / dbu))
    return metal.sized(-half).sized(half) & metal


def wide_spacing(layout, cell):
    found = []
    dbu = layout.dbu
    for name, tiers in WIDE_SPACING.items():
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        for width, run, space in tiers:
            wide = wide_parts(metal, width, dbu)
            if wide.is_empty():
                continue
            wide_edges = metal.edges() & wide.edges()
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                      int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                touching = db.Edges([pair.first, pair.second]).interacting(wide_edges)
                if touching.is_empty():
                    continue
                box = pair.bbox().to_dtype(dbu)
                found.append(f"{name}: {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                             f"over a run above {run:g} um, at {box} (least {space:g} um)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS; exits 1 on a violation, "
                                                 "2 on an unreadable file or a check that cannot run")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        measured, latchup_violations = latchup(layout, cell)
    except (Unreadable, CannotCheck) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    violations = latchup_violations + wide_spacing(layout, cell)
    for line in measured + violations:
        print(line)
    print(f"rules: {cell.name}: {len(violations)} violations of LU.b and wide-metal spacing")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
