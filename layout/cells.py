import sys
from pathlib import Path

import klayout.db as db

DEVICES = Path("build/layout/devices")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20), "hvntm": (125, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# distances in nm
TAP_WIDTH = 410
TAP_CLEARANCE = 380
IMPLANT_ENCLOSURE = 125
MARKER_ENCLOSURE = 180
WELL_ENCLOSURE = 330
WELL_TO_PTAP = 430
WELL_TO_NDIFF = 340
WIDE_MET2_SPACING = 280
STRAP_GAP = 400
VIA_MARGIN = 200
VIA_STACK_WIDTH = 260
GATE_BAR_HEIGHT = 400
RING_CUT_PITCH = 5000
GATE_VIA_PITCH = 10000
GRID = 5
CUTS = {
    "licon": (170, 170, 120, 120),
    "mcon": (170, 190, 60, 60),
    "via1": (150, 170, 55, 85),
}

# The logic row's height and the well's lower edge leave room for nfets up to 5 um and pfets up to 6 um.
ROW_HEIGHT = 13665
WELL_BOTTOM = 6230
RAIL_TAP = 170
TAP_TO_DIFF = 270
TAP_TO_NDIFF = 370
POLY_TO_TAP = 55
POLY_CONTACT_TO_TAP = 190
POLY_CONTACT_TO_PTAP = 235
HVNTM_TO_PTAP = 185
DIFF_SPACING = 300
POLY_SPACING = 210
NPC_SPACING = 270
LI_SPACING = 170
MET1_SPACING = 140
MCON_ENCLOSURE = (30, 60)
CUT_INSET = 120
RAIL_CUT_PITCH = 3400
PIN_SIZE = 400
PIN_SPACING = 800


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

    def contacts(self):
        """source and drain li strips, left to right"""
        strips = self.region("li").merged().interacting(self.region("diff"))
        return sorted((shape.bbox() for shape in strips.each()), key=lambda b: b.left)

    def gate_pad(self):
        """li over the poly contact"""
        return self.region("li").merged().not_interacting(self.region("diff")).bbox()

    def gate_cut(self):
        """mcon in the middle of the gate pad"""
        return cut_at("mcon", self.gate_pad().center())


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

    def cuts(self, kind, area, pitch=0):
        """centred array of contacts or vias inside a box, at the least pitch unless a wider one is given"""
        size, space, across, along = CUTS[kind]
        inner = area.enlarged(-across, -along)
        pitch = max(pitch, size + space)
        columns = max(inner.width() - size, -pitch) // pitch + 1
        rows = max(inner.height() - size, -pitch) // pitch + 1
        left = inner.left + (inner.width() - (columns - 1) * pitch - size) // 2 // GRID * GRID
        bottom = inner.bottom + (inner.height() - (rows - 1) * pitch - size) // 2 // GRID * GRID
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
        # Sparse cuts are enough for a ring that carries only bulk current, and each cut adds nodes to the extraction.
        for kind in ("licon", "mcon"):
            size, space, across, along = CUTS[kind]
            for run in runs:
                self.cuts(kind, run, RING_CUT_PITCH)
            for side in sides:
                self.cuts(kind, side.enlarged(0, along - space), RING_CUT_PITCH)
        return outer

    def cut_line(self, kind, area, pitch=0):
        """one line of cuts spread along the long side of an area one cut wide"""
        size, space = CUTS[kind][:2]
        pitch = max(pitch, size + space)
        length = max(area.width(), area.height())
        count = max(length - size, -pitch) // pitch + 1
        start = (length - (count - 1) * pitch - size) // 2 // GRID * GRID
        for index in range(count):
            step = start + index * pitch
            if area.width() > area.height():
                self.add(kind, db.Box(area.left + step, area.bottom, area.left + step + size, area.top))
            else:
                self.add(kind, db.Box(area.left, area.bottom + step, area.right, area.bottom + step + size))

    def via_stack(self, area, pitch=0):
        self.add("met1", area)
        self.add("met2", area)
        self.cuts("via1", area, pitch)

    def marked(self):
        """the cell's bounds, grown where needed to the marker's enclosure beyond every diffusion and tap"""
        marked = self.top.bbox()
        for layer in ("diff", "tap"):
            shapes = db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
            if not shapes.is_empty():
                marked += shapes.bbox().enlarged(MARKER_ENCLOSURE, MARKER_ENCLOSURE)
        return marked

    def mark(self):
        """thick-oxide marker over the whole cell"""
        self.add("hvi", self.marked())

    def finish(self, path):
        self.mark()
        bounds = self.top.bbox()
        self.top.flatten(-1, True)
        self.top.transform(db.Trans(-bounds.left, -bounds.bottom))
        self.layout.write(str(path))


def on_grid(point):
    return db.Point(point.x // GRID * GRID, point.y // GRID * GRID)


def cut_at(kind, point):
    half = CUTS[kind][0] // 2
    return db.Box(point.x - half, point.y - half, point.x + half, point.y + half)


def gate_bar(cell, device, port, top):
    """join the gate pads on met1 and take the gate up to met2 at the top edge"""
    pads = device.gates()
    bar = db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].bottom + GATE_BAR_HEIGHT)
    cell.via_stack(bar, GATE_VIA_PITCH)
    riser = db.Box(bar.left, bar.bottom, bar.right, top)
    cell.add("met2", riser)
    cell.label("met2", port, riser.center())
    return riser


def tgate(name):
    cell = Cell(name)

    # pfet in its n-tap ring and n-well
    pfet = cell.device("tgate_pfet")
    pring = cell.ring(pfet.core().enlarged(TAP_CLEARANCE, TAP_CLEARANCE), "nsdm")
    well = pring.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    cell.add("nwell", well)
    center = pfet.diff().center().y

    # nfet in its p-tap ring, left of the well, on the same centre line
    nfet = cell.device("tgate_nfet")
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


# Each column, left to right, names its gate's net and the nets left and right of its nfet and of its pfet,
# where an empty pair leaves that device out; the number is the column after which the output pad sits.
GATES = {
    "inv33": ([("a", "vss y", "vdd y")], 0),
    "nand2": ([("b", "vss x1", "vdd y"), ("a", "x1 y", "y vdd")], 0),
    "nand3": ([("c", "vss x2", "vdd y"), ("b", "x2 x1", "y vdd"), ("a", "x1 y", "vdd y")], 0),
    "nor2": ([("a", "vss y", "vdd x1"), ("b", "y vss", "x1 y")], 0),
    "break_delay": ([("a", "vss mid", "vdd mid"), ("mid", "vss y", "vdd y")], 1),
    "schmitt33": ([("a", "y nx", "y px"), ("a", "nx vss", "px vdd"), ("a", "vss nx", "vdd px"), ("a", "", "px vdd"),
                   ("y", "vdd nx", "px vss")], 4),
}

# The pins and the li strap between the rows run midway between the largest rows.
PIN_Y = WELL_BOTTOM - (WELL_TO_NDIFF - WELL_ENCLOSURE) // 2
PTAP = db.Box(0, MARKER_ENCLOSURE, 0, MARKER_ENCLOSURE + RAIL_TAP)
NTAP = db.Box(0, ROW_HEIGHT - WELL_ENCLOSURE - RAIL_TAP, 0, ROW_HEIGHT - WELL_ENCLOSURE)


def nfet_lift(nfet):
    """least rise of a mirrored nfet that keeps its gate contact clear of the vss rail"""
    pad = nfet.gate_pad()
    return max(
        PTAP.top + TAP_TO_NDIFF - nfet.diff().bottom,
        PTAP.top + POLY_TO_TAP - nfet.region("poly").bbox().bottom,
        PTAP.top + POLY_CONTACT_TO_PTAP - pad.bottom,
        PTAP.top + LI_SPACING - pad.bottom,
        PTAP.top + MET1_SPACING - nfet.gate_cut().enlarged(*MCON_ENCLOSURE).bottom,
    )


def pfet_lift(pfet):
    """greatest rise of a pfet that keeps its gate contact clear of the vdd rail"""
    pad = pfet.gate_pad()
    return min(
        NTAP.bottom - TAP_TO_DIFF - pfet.diff().top,
        NTAP.bottom - POLY_TO_TAP - pfet.region("poly").bbox().top,
        NTAP.bottom - POLY_CONTACT_TO_TAP - pad.top,
        NTAP.bottom - LI_SPACING - pad.top,
        NTAP.bottom - MET1_SPACING - pfet.gate_cut().enlarged(*MCON_ENCLOSURE).top,
    )


def column_pitch(devices):
    """least distance between the centres of two columns"""
    pitch = 0
    for device in devices:
        contacts = device.contacts()
        straps = contacts[-1].right - contacts[0].left + 2 * MCON_ENCLOSURE[0]
        for extent, spacing in (
            (device.diff().width(), DIFF_SPACING),
            (device.region("poly").bbox().width(), POLY_SPACING),
            (device.region("npc").bbox().width(), NPC_SPACING),
            (device.region("li").bbox().width(), LI_SPACING),
            (straps, MET1_SPACING),
        ):
            pitch = max(pitch, extent + spacing)
    return pitch


def rails(cell, width):
    """taps, rails, implants and well along the cell"""
    # Each tap stops short of the cell's sides by its well's or marker's enclosure, which a lone cell must hold.
    ptap = db.Box(MARKER_ENCLOSURE, PTAP.bottom, width - MARKER_ENCLOSURE, PTAP.top)
    ntap = db.Box(WELL_ENCLOSURE, NTAP.bottom, width - WELL_ENCLOSURE, NTAP.top)
    vss = db.Box(0, 0, width, ptap.top)
    vdd = db.Box(0, ntap.bottom, width, ROW_HEIGHT)
    size, across = CUTS["mcon"][0], MCON_ENCLOSURE[0]

    # rails and their cuts
    # The li and met1 of a rail run out to the cell's edge, and their mcons keep to its inner side.
    # The rails carry only tap current, so their cuts are spread wide to keep the extraction small.
    for tap, rail, bottom in ((ptap, vss, vss.top - across - size), (ntap, vdd, vdd.bottom + across)):
        cell.add("tap", tap)
        cell.add("li", rail)
        cell.add("met1", rail)
        cell.cut_line("licon", db.Box(tap.left + CUT_INSET, tap.bottom, tap.right - CUT_INSET, tap.top), RAIL_CUT_PITCH)
        cell.cut_line("mcon", db.Box(CUT_INSET, bottom, width - CUT_INSET, bottom + size), RAIL_CUT_PITCH)

    # implants and well
    psdm = ptap.top + IMPLANT_ENCLOSURE
    nsdm = ntap.bottom - IMPLANT_ENCLOSURE
    cell.add("psdm", db.Box(0, 0, width, psdm))
    cell.add("nsdm", db.Box(0, psdm, width, WELL_BOTTOM))
    cell.add("psdm", db.Box(0, WELL_BOTTOM, width, nsdm))
    cell.add("nsdm", db.Box(0, nsdm, width, ROW_HEIGHT))
    cell.add("hvntm", db.Box(0, ptap.top + HVNTM_TO_PTAP, width, WELL_BOTTOM))
    cell.add("nwell", db.Box(0, WELL_BOTTOM, width, ROW_HEIGHT))
    cell.label("met1", "vss", on_grid(vss.center()))
    cell.label("met1", "vdd", on_grid(vdd.center()))


def logic(name):
    columns, gap = GATES[name]
    cell = Cell(name)

    # device rows
    # The nfets are mirrored so that every gate contact faces its rail.
    nfet = cell.device(f"{name}_nfet", db.Trans(db.Trans.M0))
    pfet = cell.device(f"{name}_pfet")
    nlift, plift = nfet_lift(nfet), pfet_lift(pfet)
    nfet_top, pfet_bottom = nfet.diff().top + nlift, pfet.diff().bottom + plift
    if nfet_top + WELL_TO_NDIFF > WELL_BOTTOM or pfet_bottom - WELL_ENCLOSURE < WELL_BOTTOM:
        raise ValueError(f"{name}: the devices do not fit a row {ROW_HEIGHT} nm high")

    # columns
    # The well ends at the cell's sides, so the outer pfets keep its enclosure from them.
    # The output pad gets room between two columns or after the last.
    reach = max(max(-device.cell.bbox().left, device.cell.bbox().right) for device in (nfet, pfet))
    reach = max(reach, pfet.diff().right + WELL_ENCLOSURE)
    pitch = column_pitch((nfet, pfet))
    centres = [reach]
    for index in range(1, len(columns)):
        step = max(pitch, 2 * PIN_SPACING) if index - 1 == gap else pitch
        centres.append(centres[-1] + step)
    nfets, pfets = [], []
    for (_, nnets, pnets), x in zip(columns, centres):
        for devices, device, lift, pair in ((nfets, nfet, nlift, nnets), (pfets, pfet, plift, pnets)):
            devices.append(cell.device(device.cell.name, device.trans).moved(x, lift) if pair else None)
    for device in nfets + pfets:
        if device:
            cell.place(device)

    # contacts by net
    nets, order = {}, {"nfet": [], "pfet": []}
    for (gate, nnets, pnets), ndevice, pdevice in zip(columns, nfets, pfets):
        for row, device, pair in (("nfet", ndevice, nnets), ("pfet", pdevice, pnets)):
            if not device:
                continue
            for strip, net in zip(device.contacts(), pair.split()):
                nets.setdefault(net, []).append((row, strip))
                order[row].append((strip, net))
    gates = {}
    for (gate, _, _), x in zip(columns, centres):
        gates.setdefault(gate, []).append(x)

    # contacts to the rails
    # A contact on the other row's rail, as on a feedback device, runs to it on met1 across that row.
    across, along = MCON_ENCLOSURE
    straps = []
    for _, strip in nets.pop("vss"):
        straps.append((db.Box(strip.left, strip.bottom, strip.right, strip.top - along),
                       db.Box(strip.left - across, 0, strip.right + across, strip.top)))
    for _, strip in nets.pop("vdd"):
        straps.append((db.Box(strip.left, strip.bottom + along, strip.right, strip.top),
                       db.Box(strip.left - across, strip.bottom, strip.right + across, ROW_HEIGHT)))
    pin_line = db.Box(0, PIN_Y - PIN_SIZE // 2, centres[-1] + reach, PIN_Y + PIN_SIZE // 2)
    risers = [metal for _, metal in straps if metal.overlaps(pin_line)]

    # output pad
    if gap < len(columns) - 1:
        pad_x = on_grid(db.Point((centres[gap] + centres[gap + 1]) // 2, 0)).x
    else:
        pad_x = max([centres[-1] + PIN_SPACING] + [strip.center().x for _, strip in nets["y"]] +
                    [riser.right + MET1_SPACING + PIN_SIZE // 2 for riser in risers])
    pad = db.Box(pad_x - PIN_SIZE // 2, PIN_Y - PIN_SIZE // 2, pad_x + PIN_SIZE // 2, PIN_Y + PIN_SIZE // 2)
    width = max(centres[-1] + reach, pad.right + MET1_SPACING // 2)
    rails(cell, width)

    # gate links and input pins
    # An input that gates several columns takes one pin, with a bar along the pin line to the others.
    pins = {}
    for (gate, _, _), ndevice, pdevice in zip(columns, nfets, pfets):
        link = db.Box()
        for device in (ndevice, pdevice):
            if device:
                cell.add("mcon", device.gate_cut())
                link += device.gate_cut().enlarged(*MCON_ENCLOSURE)
        link += db.Box(link.left, min(link.bottom, PIN_Y), link.right, max(link.top, PIN_Y))
        cell.add("met1", link)
        if gate not in nets:
            x = link.center().x
            pins.setdefault(gate, []).append(db.Box(x - PIN_SIZE // 2, pad.bottom, x + PIN_SIZE // 2, pad.top))
    for gate, boxes in pins.items():
        bar = boxes[0] + boxes[-1]
        if any(metal.overlaps(bar.enlarged(MET1_SPACING, 0)) for metal in risers + [pad]):
            raise ValueError(f"{name}: the pin of {gate} runs into another net's met1")
        cell.add("met1", bar)
        cell.label("met1", gate, db.Point(boxes[0].center().x, PIN_Y))
    for cuts, metal in straps:
        cell.cut_line("mcon", cuts)
        cell.add("met1", metal)
    if any(riser.overlaps(pad.enlarged(MET1_SPACING, 0)) for riser in risers):
        raise ValueError(f"{name}: the output pad runs into a rail strap")

    # other nets on li
    # A net of one row joins two neighbouring contacts across the diffusion, or more on a bar beside its row
    # that passes only rail contacts; the others meet on a strap between the rows.
    half = CUTS["mcon"][0] // 2
    bars = []
    for net, strips in nets.items():
        rows = {row for row, _ in strips}
        if len(rows) == 1 and net not in gates and net != "y":
            row = rows.pop()
            placed = [index for index, (_, other) in enumerate(order[row]) if other == net]
            if len(placed) == 2 and placed[1] == placed[0] + 1:
                middle = strips[0][1].center().y
                cell.add("li", db.Box(strips[0][1].left, middle - half, strips[-1][1].right, middle + half))
                continue
            crossed = {other for _, other in order[row][placed[0]:placed[-1] + 1]} - {net, "vss", "vdd"}
            if crossed:
                raise ValueError(f"{name}: the bar of {net} would cross {', '.join(sorted(crossed))}")
            if row == "nfet":
                bottom = max(strip.top for strip, _ in order[row]) + LI_SPACING
                bar = db.Box(strips[0][1].left, bottom, strips[-1][1].right, bottom + 2 * half)
                clear = bar.top + LI_SPACING <= PIN_Y - half
            else:
                top = min(strip.bottom for strip, _ in order[row]) - LI_SPACING
                bar = db.Box(strips[0][1].left, top - 2 * half, strips[-1][1].right, top)
                clear = bar.bottom - LI_SPACING >= PIN_Y + half
            if not clear or any(other.overlaps(bar.enlarged(LI_SPACING, LI_SPACING)) for other in bars):
                raise ValueError(f"{name}: no room for the bar of {net}")
            bars.append(bar)
            for _, strip in strips:
                cell.add("li", db.Box(strip.left, min(strip.bottom, bar.bottom), strip.right, max(strip.top, bar.top)))
            cell.add("li", bar)
            continue
        joints = [db.Point(x, PIN_Y) for x in gates.get(net, [])]
        if net == "y":
            joints.append(pad.center())
        strap = db.Box()
        for row, strip in strips:
            end = PIN_Y + half if row == "nfet" else PIN_Y - half
            cell.add("li", db.Box(strip.left, min(strip.bottom, end), strip.right, max(strip.top, end)))
            strap += db.Box(strip.left, PIN_Y - half, strip.right, PIN_Y + half)
        for point in joints:
            strap += cut_at("mcon", point)
            cell.add("mcon", cut_at("mcon", point))
        cell.add("li", strap)

    cell.add("met1", pad)
    cell.label("met1", "y", pad.center())

    # Cells abut on the row template, so a marker grown past it would open the rails between them.
    if cell.marked() != db.Box(0, 0, width, ROW_HEIGHT):
        raise ValueError(f"{name}: a shape lies outside the row template or within {MARKER_ENCLOSURE} nm of its edge")
    return cell


def main():
    name, path = sys.argv[1], sys.argv[2]
    cell = tgate(name) if name == "tgate" else logic(name)
    cell.finish(path)


if __name__ == "__main__":
    main()
