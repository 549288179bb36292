import argparse
import sys

import klayout.db as db

# as in the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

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


def latchup(layout, cell):
    """N+ active outside NWell that lies farther than TIE_REACH from every pSD tie."""
    active = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    n_active = (active - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = active & psd & pwell
    reach = ties.sized(int(round(TIE_REACH / layout.dbu)))
    far = n_active - reach
    return [f"LU.b: N+ active at {box} lies farther than {TIE_REACH:g} um from a substrate tie"
            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in far.each())]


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
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS; exits 1 on a violation, 2 on an unreadable file")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    violations = latchup(layout, cell) + wide_spacing(layout, cell)
    for line in violations:
        print(line)
    print(f"rules: {cell.name}: {len(violations)} violations of LU.b and wide-metal spacing")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
