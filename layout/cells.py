import sys
from pathlib import Path

import klayout.db as db

DEVICES = Path("build/layout/devices")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# distances in nm
TAP_WIDTH = 410
TAP_CLEARANCE = 380
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 330
WELL_TO_PTAP = 430
WELL_TO_NDIFF = 340
WIDE_MET2_SPACING = 280
STRAP_GAP = 400
VIA_MARGIN = 200
VIA_STACK_WIDTH = 260
LINK_WIDTH = 260
GATE_BAR_HEIGHT = 400
PAD_SPACING = 300
GRID = 5
CUTS = {
    "licon": (170, 170, 120, 120),
    "mcon": (170, 190, 60, 60),
    "via1": (150, 170, 55, 85),
}


class Device:
    def __init__(self, layout, name, trans=db.Trans()):
        if not layout.has_cell(name):
            layout.read(str(DEVICES / f"{name}.gds"))
        self.layout = layout
        self.cell = layout.cell(name)
        self.trans = trans

    def region(self, layer):
        index = self.layout.layer(*LAYERS[layer])
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans)

    def moved(self, dx, dy):
        self.trans = db.Trans(dx, dy) * self.trans
        return self

    def diff(self):
        return self.region("diff").bbox()

    def core(self):
        region = db.Region()
        for layer in ("diff", "poly", "licon", "li", "met1", "npc"):
            region += self.region(layer)
        return region.bbox()

    def columns(self):
        """source and drain met1 strips, left to right"""
        boxes = [shape.bbox() for shape in self.region("met1").merged().each()]
        return sorted((b for b in boxes if b.height() > b.width()), key=lambda b: b.left)

    def gates(self):
        """gate contact met1 pads, left to right"""
        boxes = [shape.bbox() for shape in self.region("met1").merged().each()]
        return sorted((b for b in boxes if b.width() >= b.height()), key=lambda b: b.left)


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def device(self, name, trans=db.Trans()):
        return Device(self.layout, name, trans)

    def place(self, device):
        self.top.insert(db.CellInstArray(device.cell.cell_index(), device.trans))

    def add(self, layer, shape):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, metal, text, point):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(point)))

    def cuts(self, kind, area):
        """centred array of contacts or vias inside a box"""
        size, space, across, along = CUTS[kind]
        inner = area.enlarged(-across, -along)
        pitch = size + space
        columns = (inner.width() + space) // pitch
        rows = (inner.height() + space) // pitch
        left = inner.left + (inner.width() - columns * pitch + space) // 2 // GRID * GRID
        bottom = inner.bottom + (inner.height() - rows * pitch + space) // 2 // GRID * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.add(kind, db.Box(x, y, x + size, y + size))

    def tap(self, area, implant):
        for layer in ("tap", "li", "met1"):
            self.add(layer, area)
        self.add(implant, area.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
        self.cuts("licon", area)
        self.cuts("mcon", area)

    def ring(self, inner, implant):
        """closed tap ring with contacts and met1 around a box"""
        outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
        for layer in ("tap", "li", "met1"):
            self.add(layer, db.Region(outer) - db.Region(inner))
        grown = outer.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE)
        shrunk = inner.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE)
        self.add(implant, db.Region(grown) - db.Region(shrunk))

        # the side runs stop short of the corner cuts of the top and bottom runs
        runs = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
        ]
        sides = [
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        for kind in ("licon", "mcon"):
            size, space, across, along = CUTS[kind]
            for run in runs:
                self.cuts(kind, run)
            for side in sides:
                self.cuts(kind, side.enlarged(0, along - space))
        return outer

    def via_stack(self, area):
        self.add("met1", area)
        self.add("met2", area)
        self.cuts("via1", area)

    def finish(self, path):
        bounds = self.top.bbox()
        self.add("hvi", bounds)
        self.top.flatten(-1, True)
        self.top.transform(db.Trans(-bounds.left, -bounds.bottom))
        self.layout.write(str(path))


def gate_bar(cell, device, port, top):
    """join the gate pads on met1 and take the gate up to met2 at the top edge"""
    pads = device.gates()
    bar = db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].bottom + GATE_BAR_HEIGHT)
    cell.via_stack(bar)
    riser = db.Box(bar.left, bar.bottom, bar.right, top)
    cell.add("met2", riser)
    cell.label("met2", port, riser.center())
    return riser


def tgate(name):
    cell = Cell(name)

    # pfet in its n-tap ring and n-well
    pfet = cell.device(f"{name}_pfet")
    pring = cell.ring(pfet.core().enlarged(TAP_CLEARANCE, TAP_CLEARANCE), "nsdm")
    well = pring.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    cell.add("nwell", well)
    center = pfet.diff().center().y

    # nfet in its p-tap ring, left of the well, on the same centre line
    nfet = cell.device(f"{name}_nfet")
    ring_right = well.left - WELL_TO_PTAP
    nfet.moved(ring_right - TAP_WIDTH - TAP_CLEARANCE - nfet.core().right, center - nfet.diff().center().y)
    nring = cell.ring(nfet.core().enlarged(TAP_CLEARANCE, TAP_CLEARANCE), "psdm")
    cell.place(pfet)
    cell.place(nfet)

    # channel straps on met2, in above the centre line and out below
    # The in strap stops short of the gate risers, which are met2 too and need the wide-metal spacing.
    gap = STRAP_GAP // 2
    ntop = nfet.gates()[0].bottom - WIDE_MET2_SPACING
    ptop = pfet.gates()[0].bottom - WIDE_MET2_SPACING
    strap_in = db.Region(db.Box(nring.left, center + gap, nring.right, ntop))
    strap_in += db.Region(db.Box(nring.right, center + gap, pring.right, ptop))
    strap_out = db.Box(nring.left, pfet.diff().bottom, pring.right, center - gap)
    cell.add("met2", strap_in.merged())
    cell.add("met2", strap_out)
    for device, strap_top in ((nfet, ntop), (pfet, ptop)):
        for index, column in enumerate(device.columns()):
            if index % 2 == 0:
                bottom, top = center + gap, min(column.top, strap_top)
            else:
                bottom, top = column.bottom, center - gap
            x = column.center().x
            half = VIA_STACK_WIDTH // 2
            cell.via_stack(db.Box(x - half, bottom + VIA_MARGIN, x + half, top - VIA_MARGIN))
    cell.label("met2", "in", db.Point(nring.left + 500, center + gap + 500))
    cell.label("met2", "out", db.Point(nring.left + 500, center - gap - 500))

    # gates to the top edge, rails on the rings
    # Either device may be the taller, so the risers run to whichever of the well and the nfet ring ends higher.
    top = max(well.top, nring.top)
    gate_bar(cell, nfet, "g", top)
    gate_bar(cell, pfet, "gb", top)
    cell.label("met1", "vdd", db.Point(pring.right - TAP_WIDTH // 2, center))
    cell.label("met1", "vss", db.Point(nring.left + TAP_WIDTH // 2, center))
    return cell


def inv33(name):
    cell = Cell(name)

    # nfet, and the pfet above it mirrored so that both gate pads face the middle
    nfet = cell.device(f"{name}_nfet")
    pfet = cell.device(f"{name}_pfet", db.Trans(db.Trans.M0))
    ncore = nfet.core()
    well_bottom = nfet.diff().top + WELL_TO_NDIFF
    lift = max(well_bottom + WELL_ENCLOSURE - pfet.diff().bottom, ncore.top + PAD_SPACING - pfet.core().bottom)
    pfet.moved(0, lift)
    pcore = pfet.core()
    cell.place(nfet)
    cell.place(pfet)

    # tap rails, with room on the left for the drain link
    left = min(ncore.left, pcore.left) - 900
    right = max(ncore.right, pcore.right) + 300
    vss = db.Box(left, ncore.bottom - TAP_CLEARANCE - TAP_WIDTH, right, ncore.bottom - TAP_CLEARANCE)
    vdd = db.Box(left, pcore.top + TAP_CLEARANCE, right, pcore.top + TAP_CLEARANCE + TAP_WIDTH)
    cell.tap(vss, "psdm")
    cell.tap(vdd, "nsdm")
    cell.add("nwell", db.Box(left - WELL_ENCLOSURE, well_bottom, right + WELL_ENCLOSURE,
                             vdd.top + WELL_ENCLOSURE))

    # sources to the rails
    nsource, psource = nfet.columns()[-1], pfet.columns()[-1]
    cell.add("met1", db.Box(nsource.left, vss.top, nsource.right, nsource.top))
    cell.add("met1", db.Box(psource.left, psource.bottom, psource.right, vdd.bottom))

    # gate link
    npad, ppad = nfet.gates()[0], pfet.gates()[0]
    gate = db.Box(npad.left, npad.bottom, npad.right, ppad.top)
    cell.add("met1", gate)

    # drains joined round the left of the gate link
    ndrain, pdrain = nfet.columns()[0], pfet.columns()[0]
    spur = LINK_WIDTH
    link = left + 200
    output = db.Box(link, ndrain.top - spur, link + spur, pdrain.bottom + spur)
    cell.add("met1", output)
    cell.add("met1", db.Box(link, ndrain.top - spur, ndrain.right, ndrain.top))
    cell.add("met1", db.Box(link, pdrain.bottom, pdrain.right, pdrain.bottom + spur))

    cell.label("met1", "a", gate.center())
    cell.label("met1", "y", output.center())
    cell.label("met1", "vdd", vdd.center())
    cell.label("met1", "vss", vss.center())
    return cell


def main():
    name, path = sys.argv[1], sys.argv[2]
    cell = {"tgate": tgate, "inv33": inv33}[name](name)
    cell.finish(path)


if __name__ == "__main__":
    main()
