"""Check that the implants and the thick-oxide marker of each cell enclose its diffusion and tap."""
import argparse
import sys

import klayout.db as db

from check_rings import CheckError, read

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20)}

# rule, enclosing layer, least enclosure in nm
# A butting edge between p+ and n+ diffusion is not exempted, so a butted tap would be reported.
RULES = (
    ("psd.5a", "psdm", 125),
    ("nsd.5a", "nsdm", 125),
    ("diff/tap.22", "hvi", 180),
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


def check(path):
    """one line per rule of the cell and whether every rule holds"""
    layout, top = read(path)
    layers = regions(layout, top)
    difftap = (layers["diff"] + layers["tap"]).merged()
    if difftap.is_empty():
        raise CheckError(f"{path}: no diffusion or tap in top cell {top.name}")
    if layers["hvi"].is_empty():
        raise CheckError(f"{path}: no shapes on the hvi layer 75/20, which every cell of the project needs")
    if layers["psdm"].is_empty() and layers["nsdm"].is_empty():
        raise CheckError(f"{path}: no shapes on the psdm or nsdm layer")

    lines, passed = [], True
    for rule, layer, limit in RULES:
        name = f"{top.name}/{rule}"
        text = f"min. enclosure of diffusion or tap by {layer}: {limit / 1000:g} um"
        marker = layers[layer]
        if marker.is_empty():
            lines.append(f"{name}: not applicable, no {layer}")
            continue
        inside = difftap & marker
        pairs = sorted(marker.enclosing_check(inside, limit, False, db.Metrics.Euclidian).each(),
                       key=lambda pair: (pair.distance(), centre(pair, 1)))
        if not pairs:
            lines.append(f"{name}: ok, {text}")
            continue
        passed = False
        places = ", ".join("({:.3f}, {:.3f})".format(*centre(pair, layout.dbu)) for pair in pairs[:SHOWN])
        more = f" and {len(pairs) - SHOWN} more" if len(pairs) > SHOWN else ""
        least = pairs[0].distance() * layout.dbu
        lines.append(f"{name}: FAIL: {len(pairs)} of '{text}', least {least:.3f} um, at {places}{more}")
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
