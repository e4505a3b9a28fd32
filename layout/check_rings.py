"""Check that every switch device of the amux8 block sits in a closed guard ring tied to its rail."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
NEEDED = ("diff", "tap", "poly", "licon", "li", "mcon", "met1")
CONDUCTORS = ("sd", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")
CONTACTS = [
    ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
    ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
]
GDS_HEADER = b"\x00\x06\x00\x02"
RINGS = {
    "nfet": {"implant": "psdm", "other": "nsdm", "doping": "p+", "place": "in substrate", "rail": "vss"},
    "pfet": {"implant": "nsdm", "other": "psdm", "doping": "n+", "place": "in n-well", "rail": "vdd"},
}


class CheckError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        reason = (str(failure).strip().splitlines() or ["no reason given"])[0]
        raise CheckError(f"{path}: unreadable GDS: {reason}")
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    return layout, tops[0]


def flatten(layout, top):
    """flat copy of the drawn layers, with the labels of the top cell only"""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    for layer, datatype in LAYERS.values():
        target = cell.shapes(flat.layer(layer, datatype))
        index = layout.find_layer(layer, datatype)
        if index is not None:
            target.insert(db.Region(top.begin_shapes_rec(index)))
    for layer, datatype in LABELS.values():
        target = cell.shapes(flat.layer(layer, datatype))
        index = layout.find_layer(layer, datatype)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    target.insert(shape.text)
    return flat, cell


def extract(flat, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    deep = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in ("diff", "poly") + CONDUCTORS[1:]}
    deep["sd"] = deep["diff"] - deep["poly"]
    l2n.register(deep["sd"], "sd")

    # conductors and the cuts between them
    for name in CONDUCTORS:
        l2n.connect(deep[name])
    for lower, upper in CONTACTS:
        l2n.connect(deep[lower], deep[upper])
    for metal, (layer, datatype) in LABELS.items():
        l2n.connect(deep[metal], l2n.make_text_layer(flat.layer(layer, datatype), f"{metal}_label"))

    l2n.extract_netlist()
    return l2n, deep


def label_names(net):
    # KLayout names a net that carries several different labels with all of them, joined by commas.
    return {name for name in net.name.split(",") if name} if net.name else set()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


def holds(polygon, region):
    return any((region - db.Region(hole)).is_empty() for hole in holes(polygon))


def kind_of(device, layers):
    if (device & layers["nwell"]).is_empty() and (device - layers["nsdm"]).is_empty():
        return "nfet"
    if (device - layers["nwell"]).is_empty() and (device - layers["psdm"]).is_empty():
        return "pfet"
    return None


def find_ring(device, taps):
    """the innermost tap loop whose hole holds the whole device diffusion, else why there is none"""
    best = None
    for index, polygon in enumerate(taps):
        for hole in holes(polygon):
            if (device - db.Region(hole)).is_empty() and (best is None or hole.area() < best[0]):
                best = (hole.area(), index, hole)
    if best:
        return best[1], best[2], None

    near = [polygon for polygon in taps if device.bbox().inside(polygon.bbox())]
    if any(polygon.holes() == 0 for polygon in near):
        return None, None, "the tap around it is not closed"
    hulls = db.Region([db.Polygon(list(polygon.each_point_hull())) for polygon in taps if polygon.holes()])
    if not device.overlapping(hulls).is_empty():
        return None, None, "the device diffusion is not inside the ring's hole"
    return None, None, "no tap ring around it"


def sides(outer, inner):
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def check_ring(polygon, hole, devices, kinds, layers, rail_taps):
    ring = db.Region(polygon)
    reasons = []
    if None in kinds:
        return ["a device in the ring is neither an n+ diffusion outside the n-well nor a p+ diffusion inside it"]
    if len(kinds) > 1:
        return ["the ring holds both an nfet and a pfet"]
    kind = next(iter(kinds))
    spec = RINGS[kind]
    if len(devices) > 1:
        reasons.append(f"the ring holds {len(devices)} switch devices")

    # one loop
    if polygon.holes() != 1:
        reasons.append(f"the tap has {polygon.holes()} holes, not one loop")

    # contacts along every side
    # A side is the part of the ring beyond one edge of the hole's bounding box.
    for cut in ("licon", "mcon"):
        on_ring = layers[cut].inside(ring)
        bare = [side for side, box in sides(polygon.bbox(), hole.bbox()).items()
                if on_ring.overlapping(db.Region(box)).is_empty()]
        if bare:
            reasons.append(f"no {cut} on the {', '.join(bare)} side{'s' if len(bare) > 1 else ''}")

    # met1 loop
    every_device = db.Region()
    for device in devices:
        every_device += device
    metal = (layers["met1"] & ring).merged()
    if not any(holds(piece, every_device) for piece in metal.each()):
        reasons.append("met1 over the ring is not a closed loop around the device")

    # implant and well
    if not (ring - layers[spec["implant"]]).is_empty():
        reasons.append(f"{spec['doping']} implant ({spec['implant']}) does not cover the ring")
    if not (ring & layers[spec["other"]]).is_empty():
        reasons.append(f"the opposite implant ({spec['other']}) lies over the ring")
    if kind == "nfet" and not (ring & layers["nwell"]).is_empty():
        reasons.append("n-well lies over the ring")
    if kind == "pfet" and not (ring - layers["nwell"]).is_empty():
        reasons.append("n-well does not cover the ring")

    # tied to its rail
    names = set()
    for net_names, taps in rail_taps:
        if not ring.overlapping(taps).is_empty():
            names |= net_names
    if spec["rail"] not in names:
        carried = f"its net is labelled {', '.join(sorted(names))}" if names else "its net has no label"
        reasons.append(f"not tied to {spec['rail']} ({carried})")
    elif names - {spec["rail"]}:
        reasons.append(f"the ring's net is shorted to {', '.join(sorted(names - {spec['rail']}))}")
    return reasons


def run(path, expect):
    layout, top = read(path)
    flat, cell = flatten(layout, top)
    layers = {name: db.Region(cell.begin_shapes_rec(flat.layer(*LAYERS[name]))) for name in LAYERS}
    if all(region.is_empty() for region in layers.values()):
        raise CheckError(f"{path}: no shapes in top cell {top.name}")
    for name in NEEDED:
        if layers[name].is_empty():
            raise CheckError(f"{path}: no shapes on the {name} layer {'/'.join(map(str, LAYERS[name]))}")

    # out net and the switch devices on it
    out_labels = [shape for layer, datatype in LABELS.values()
                  for shape in cell.shapes(flat.layer(layer, datatype)).each()
                  if shape.is_text() and shape.text_string == "out"]
    if not out_labels:
        raise CheckError(f"{path}: no out label on the li, met1, met2 or met3 text layers")
    l2n, deep = extract(flat, cell)
    nets = list(l2n.netlist().top_circuit().each_net())
    out_nets = [net for net in nets if "out" in label_names(net)]
    if not out_nets:
        raise CheckError(f"{path}: the out label sits on no metal shape of its layer")
    out_sd = db.Region()
    for net in out_nets:
        out_sd += l2n.shapes_of_net(net, deep["sd"], True)
    layers["diff"].merge()
    devices = [db.Region(polygon) for polygon in
               layers["diff"].overlapping(layers["poly"]).overlapping(out_sd).each()]
    if not devices:
        raise CheckError(f"{path}: no transistor diffusion is connected to the out net")

    # rings
    taps = list(layers["tap"].merged().each())
    rail_taps = [(label_names(net), l2n.shapes_of_net(net, deep["tap"], True)) for net in nets if net.name]
    rings = {}
    lines = []
    for device in devices:
        index, hole, reason = find_ring(device, taps)
        if index is None:
            kind = kind_of(device, layers) or "device"
            lines.append((device.bbox().center(), kind, [reason]))
        else:
            rings.setdefault(index, (hole, []))[1].append(device)
    for index, (hole, held) in rings.items():
        kinds = {kind_of(device, layers) for device in held}
        kind = next(iter(kinds)) if len(kinds) == 1 and None not in kinds else "device"
        reasons = check_ring(taps[index], hole, held, kinds, layers, rail_taps)
        lines.append((taps[index].bbox().center(), kind, reasons))

    # report
    lines.sort(key=lambda line: (line[0].x, line[0].y))
    passed = True
    for number, (center, kind, reasons) in enumerate(lines, 1):
        where = f"ring {number} {kind} at ({center.x * flat.dbu:.3f}, {center.y * flat.dbu:.3f}) um"
        if reasons:
            passed = False
            print(f"{where}: FAIL: {'; '.join(reasons)}")
        else:
            spec = RINGS[kind]
            print(f"{where}: closed, holds the device, {spec['doping']} {spec['place']}, "
                  f"tied to {spec['rail']}: ok")
    print(f"rings: {len(rings)} found, {expect} expected")
    passed = passed and len(rings) == expect
    print(f"check-rings: {'PASS' if passed else 'FAIL'}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout of the amux8 block, flat or hierarchical")
    parser.add_argument("--expect", type=int, default=16, help="number of rings expected (default 16)")
    arguments = parser.parse_args(argv)
    try:
        passed = run(arguments.gds, arguments.expect)
    except CheckError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2
    except Exception as failure:
        detail = " ".join(str(failure).split())
        print(f"error: {type(failure).__name__}: {detail}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
