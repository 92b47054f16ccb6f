"""Latch-up tie distance and wide-line spacing, measured on a GDS apart from the kit's deck."""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, line wider than (um), parallel run above (um), space at least (um)
SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

TIE_REACH = 20.0


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = layout.cell(tops[0])
    return layout, top


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def wider_than(region, width, dbu):
    """Parts of region strictly wider than width, by an opening at twice the resolution so that half a width is whole."""
    half = round(width / dbu) + 1
    doubled = region.transformed(db.ICplxTrans(2.0))
    return doubled.sized(-half).sized(half).transformed(db.ICplxTrans(0.5)) & region


def spacing_violations(region, width, run, space, dbu):
    wide_edges = wider_than(region, width, dbu).edges()
    pairs = region.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def disk(radius, dbu):
    # a 64-gon inside the circle, so a point up to 25 nm short of the reach may be flagged, never one beyond it
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / 64)), round(radius / dbu * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def untied(nplus, ties, reach):
    if ties.is_empty():
        return nplus.dup()
    covered = ties.decompose_convex_to_region().minkowski_sum(reach)
    return nplus - covered


def latchup_violations(layout, top, dbu):
    activ, psd, nwell, buried = (shapes(layout, top, name) for name in ("Activ", "pSD", "NWell", "nBuLay"))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = disk(TIE_REACH, dbu)

    # N+ on the substrate needs a substrate tie; N+ in an isolated PWell needs a tie in that PWell
    far = untied(nplus - buried, ties - buried, reach)
    for box in buried.each():
        well = db.Region(box)
        far += untied(nplus & well, ties & well, reach)
    far.merge()
    return list(far.each())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file holds more than one")
    args = parser.parse_args()
    try:
        layout, top = load(args.gds, args.cell)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    regions = {name: shapes(layout, top, name) for name in LAYERS}
    if all(region.is_empty() for region in regions.values()):
        print(f"rule_check: {args.gds}: cell {top.name} has no shapes on the checked layers", file=sys.stderr)
        return 2

    counts = {"LU.b": latchup_violations(layout, top, dbu)}
    for rule, layer, width, run, space in SPACING:
        counts[rule] = spacing_violations(regions[layer], width, run, space, dbu)
    for rule, found in counts.items():
        print(f"{rule} = {len(found)}")
        for item in found[:5]:
            box = item.bbox()
            print(f"  at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
