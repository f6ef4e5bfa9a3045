import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}

# wide-line space (M1.e, Mn.e): metal, width that a line must exceed, space; over a run of more than RUN
WIDE = [("M1.e", "metal1", 0.3, 0.22), ("M2.e", "metal2", 0.39, 0.24), ("M3.e", "metal3", 0.39, 0.24),
        ("M4.e", "metal4", 0.39, 0.24), ("M5.e", "metal5", 0.39, 0.24)]
RUN = 1.0
# latch-up (LU.a, LU.b): the farthest any part of a device's activ may lie from a tie of its well
TIE = 20.0
# the circle is drawn as a 256-gon inside it, so a part up to 0.002 um inside the limit may be reported
SIDES = 256


def region(layout, cell, name):
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    shapes.merge()
    return shapes


def um(layout, value):
    return int(round(value / layout.dbu))


def wide_spaces(layout, cell):
    found = []
    for rule, name, width, space in WIDE:
        metal = region(layout, cell, name)
        half = um(layout, width / 2)
        # sizing down and back up keeps the parts wider than the width, with their edges where they were
        wide = metal.sized(-half).sized(half).edges()
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Euclidian, None, um(layout, RUN) + 1, None)
        for pair in pairs.each():
            if any(not (db.Edges([edge]) & wide).is_empty() for edge in (pair.first, pair.second)):
                found.append((rule, pair.bbox().center()))
    return found


def beyond(layout, devices, ties):
    radius = um(layout, TIE)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), SIDES)
    return devices - ties.minkowski_sum(circle)


def tie_reach(layout, cell):
    activ, psd, nwell = (region(layout, cell, name) for name in ("activ", "psd", "nwell"))
    found = [("LU.b", part.bbox().center()) for part in beyond(layout, activ - psd - nwell, activ & psd - nwell).each()]
    # each well is tied on its own
    for well in nwell.each():
        inside = db.Region(well)
        far = beyond(layout, activ & psd & inside, (activ - psd) & inside) & inside
        found += [("LU.a", part.bbox().center()) for part in far.each()]
    return found


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    cell = tops[0]
    if cell.bbox().empty():
        raise ValueError(f"{path}: {cell.name} is empty")
    return cell.name, [(rule, point.to_dtype(layout.dbu)) for rule, point in wide_spaces(layout, cell) + tie_reach(layout, cell)]


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...", file=sys.stderr)
        return 2
    count = 0
    for path in paths:
        try:
            name, found = check(path)
        except Exception as error:
            print(f"{path}: cannot be checked: {error}", file=sys.stderr)
            return 2
        for rule, point in found:
            print(f"{name}/{rule}: at ({point.x:.3f}, {point.y:.3f})")
        print(f"{name}: {len(found)} of M1.e to M5.e, LU.a and LU.b")
        count += len(found)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
