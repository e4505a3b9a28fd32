"""Check that the implants and the thick-oxide marker of each cell enclose its diffusion and tap."""
import argparse
import sys

import klayout.db as db

from check_rings import CheckError, read

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20)}

# rule, enclosing layer, least enclosure in um
# A butting edge between p+ and n+ diffusion is not exempted, so a butted tap would be reported.
RULES = (
    ("psd.5a", "psdm", 0.125),
    ("nsd.5a", "nsdm", 0.125),
    ("diff/tap.22", "hvi", 0.18),
)
SHOWN = 3


def regions(layout, top):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def centre(pair, dbu):
    points = (pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2)
    return sum(point.x for point in points) * dbu / 4, sum(point.y for point in points) * dbu / 4


def places(points):
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in points[:SHOWN])
    return shown + (f" and {len(points) - SHOWN} more" if len(points) > SHOWN else "")


def check(path):
    """one line per rule of the cell and whether every rule holds"""
    layout, top = read(path)
    layers = regions(layout, top)
    difftap = (layers["diff"] + layers["tap"]).merged()
    if difftap.is_empty():
        raise CheckError(f"{path}: no diffusion or tap in top cell {top.name}")
    for layer in ("psdm", "nsdm", "hvi"):
        if layers[layer].is_empty():
            spec = "/".join(map(str, LAYERS[layer]))
            raise CheckError(f"{path}: no shapes on the {layer} layer {spec}, which every cell of the project has")

    lines, passed = [], True
    for rule, layer, limit in RULES:
        name = f"{top.name}/{rule}"
        text = f"min. enclosure of diffusion or tap by {layer}: {limit:g} um"
        outer = layers[layer]
        inside = difftap & outer
        pairs = sorted(outer.enclosing_check(inside, round(limit / layout.dbu), False, db.Metrics.Euclidian).each(),
                       key=lambda pair: (pair.distance(), centre(pair, 1)))
        if not pairs:
            lines.append(f"{name}: ok, {text}")
            continue
        passed = False
        least = pairs[0].distance() * layout.dbu
        where = places([centre(pair, layout.dbu) for pair in pairs])
        lines.append(f"{name}: FAIL: {len(pairs)} of '{text}', least {least:.3f} um, at {where}")

    # cover
    # A diffusion or tap wholly outside a layer has no edge for the enclosure check to measure.
    name, text = f"{top.name}/cover", "diffusion or tap under hvi and under psdm or nsdm"
    bare = ((difftap - layers["hvi"]) + (difftap - (layers["psdm"] + layers["nsdm"]))).merged()
    if bare.is_empty():
        lines.append(f"{name}: ok, {text}")
    else:
        passed = False
        pieces = sorted(polygon.bbox().center() for polygon in bare.each())
        where = places([(point.x * layout.dbu, point.y * layout.dbu) for point in pieces])
        count = f"{len(pieces)} piece{'s' if len(pieces) > 1 else ''}"
        lines.append(f"{name}: FAIL: {count} of diffusion or tap uncovered, at {where}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="layout of one cell, flat or hierarchical")
    arguments = parser.parse_args(argv)
    passed, failed_to_run = True, False
    for path in arguments.gds:
        try:
            lines, held = check(path)
        except CheckError as failure:
            print(f"error: {failure}", file=sys.stderr)
            failed_to_run = True
            continue
        except Exception as failure:
            detail = " ".join(str(failure).split())
            print(f"error: {path}: {type(failure).__name__}: {detail}", file=sys.stderr)
            failed_to_run = True
            continue
        print("\n".join(lines))
        passed = passed and held
    print(f"check-enclosures: {'PASS' if passed and not failed_to_run else 'FAIL'}")
    return 2 if failed_to_run else 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
