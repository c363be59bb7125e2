#!/usr/bin/env python3
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# rule, layer, width above, run above, space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [
        ("Mn.e", metal, 0.39, 1.0, 0.24),
        ("Mn.f", metal, 10.0, 10.0, 0.6),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}")
    if not start:
        raise LayoutError(f"{path} is empty")
    if start != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        names = " ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise LayoutError(f"{path} has no cell {top_name} (cells: {names})")
    if top.bbox().empty():
        raise LayoutError(f"cell {top_name} in {path} holds no shapes")
    return layout, top


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, box):
    scale = layout.dbu
    return (f"({box.left * scale:.3f}, {box.bottom * scale:.3f}) to "
            f"({box.right * scale:.3f}, {box.top * scale:.3f}) um")


def tie_distance(layout, top):
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    wells = region(layout, top, "NWell") + region(layout, top, "PWell:block")

    n_plus = activ - psd - region(layout, top, "nSD:block") - wells
    ties = (activ & psd) - wells

    # a 1024-gon inscribed in the circle falls short of it by under 0.1 nm
    radius = round(TIE_DISTANCE / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 1024)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    reach.merge()

    far = n_plus - reach
    return [("LU.b", f"N+ Activ beyond {TIE_DISTANCE:g} um of a substrate tie at "
             f"{microns(layout, piece.bbox())}") for piece in far.each()]


def wide_spacing(layout, top):
    found = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, name)
        half = round(width / 2 / layout.dbu)
        limit = round(space / layout.dbu)
        places = set()
        for polygon in metal.each():
            own = db.Region(polygon)
            wide = own.sized(-half, -half, 2).sized(half, half, 2)
            if wide.is_empty():
                continue

            # check each line against the other lines only, because its own
            # edges would shield its wide part where both lines are wide
            window = db.Region(polygon.bbox().enlarged(limit, limit))
            others = metal.interacting(window) - own
            if others.is_empty():
                continue

            # a run must exceed its limit, so the projection starts 1 dbu above it
            pairs = others.separation_check(
                wide, limit, metrics=db.Region.Euclidian,
                min_projection=round(run / layout.dbu) + 1)

            # two wide lines give the same pair twice, once from each side
            for pair in pairs.each():
                box = pair.bbox()
                place = (box.left, box.bottom, box.right, box.top)
                if place in places:
                    continue
                places.add(place)
                gap = pair.distance() * layout.dbu
                found.append((rule, f"{name} wider than {width:g} um at {gap:.3f} um, under "
                              f"{space:g} um, at {microns(layout, box)}"))
    return found


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    path, top_name = arguments
    try:
        layout, top = load(path, top_name)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    violations = tie_distance(layout, top) + wide_spacing(layout, top)
    for rule, text in violations:
        print(f"{rule}: {text}")
    print(f"violations: {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
