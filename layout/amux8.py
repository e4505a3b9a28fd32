import sys
from pathlib import Path

import klayout.db as db

from cells import CUTS, GRID, LAYERS, Cell, tgate

BUILT = Path("build/layout")
CHANNELS = 8
TEXTS = [(67, 5), (68, 5), (69, 5), (70, 5)]
UPPER = {"via2": (69, 44), "met3": (70, 20)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# distances in nm
SWITCH_TO_LOGIC = 2000
STRIP_GAP = 300
TRACK_PITCH = 800
TRACK_WIDTH = 400
BAND_MARGIN = 600
ROW_GAP = 600
PAD = 400
VIA2 = 200
STUB_WIDTH = 300
BUS_PITCH = 800
BUS_WIDTH = 300
STRAP_WIDTH = 1200
STRAP_GAP = 1000
RAIL_BAR = 410
OUT_BUS_WIDTH = 400
PIN_PITCH = 1000

# cells of a channel from the switch outwards, and the address cells above the channels
CHANNEL_CELLS = ("inv33", "inv33", "nor2", "break_delay", "nand3")
BUSES = ("e0", "e1", "a1t", "a1b", "a2t", "a2b")
PINS = ("a0", "a1", "a2", "en")

# two address rows above the channels, each no wider than a channel's logic: the trigger of a0 and the enable
# gating, then the triggers of a1 and a2; each stub is (net, cell, pin)
ENABLE_ROW = (("schmitt33", "inv33", "nand2", "inv33", "nand2", "inv33"),
              ["a0", "en", "a0b", "a0t", "e1b", "e0b", "e1", "e0"],
              (("a0", 0, "a"), ("a0b", 0, "y"), ("a0b", 1, "a"), ("a0t", 1, "y"), ("a0t", 2, "a"), ("en", 2, "b"),
               ("e1b", 2, "y"), ("e1b", 3, "a"), ("e1", 3, "y"), ("a0b", 4, "a"), ("en", 4, "b"), ("e0b", 4, "y"),
               ("e0b", 5, "a"), ("e0", 5, "y")))
TRIGGER_ROW = (("schmitt33", "inv33", "schmitt33", "inv33"),
               ["a1", "a2", "a1b", "a1t", "a2b", "a2t"],
               (("a1", 0, "a"), ("a1b", 0, "y"), ("a1b", 1, "a"), ("a1t", 1, "y"), ("a2", 2, "a"), ("a2b", 2, "y"),
                ("a2b", 3, "a"), ("a2t", 3, "y")))


class Block(Cell):
    def add(self, layer, shape):
        spec = LAYERS.get(layer) or UPPER[layer]
        self.top.shapes(self.layout.layer(*spec)).insert(shape)

    def label(self, metal, text, point):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(point)))

    def square(self, layer, point, size):
        left = round((point.x - size / 2) / GRID) * GRID
        bottom = round((point.y - size / 2) / GRID) * GRID
        self.add(layer, db.Box(left, bottom, left + size, bottom + size))

    def via1(self, point):
        self.square("met1", point, PAD)
        self.square("met2", point, PAD)
        self.square("via1", point, CUTS["via1"][0])

    def via2(self, point):
        self.square("met2", point, PAD)
        self.square("met3", point, PAD)
        self.square("via2", point, VIA2)


class Part:
    """a placed copy of a cell, its labels taken off and kept as pins in block coordinates"""

    def __init__(self, block, layout, name, x, y):
        source = layout.top_cell()
        bounds = source.bbox()
        dx, dy = x - bounds.left, y - bounds.bottom
        self.pins = {}
        for spec in TEXTS:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in source.shapes(index).each():
                point = shape.text.trans.disp
                self.pins.setdefault(shape.text.string, db.Point(point.x + dx, point.y + dy))
            source.shapes(index).clear()
        self.regions = {}
        for layer, spec in {**LAYERS, **UPPER}.items():
            index = layout.find_layer(*spec)
            if index is not None:
                self.regions[layer] = db.Region(source.begin_shapes_rec(index)).moved(dx, dy).merged()
        copy = block.layout.create_cell(name)
        copy.copy_tree(source)
        block.top.insert(db.CellInstArray(copy.cell_index(), db.Trans(dx, dy)))
        self.box = db.Box(x, y, x + bounds.width(), y + bounds.height())

    def pin(self, name):
        if name not in self.pins:
            raise ValueError(f"no pin {name}")
        return self.pins[name]

    def piece(self, layer, name):
        """box of the shape under a pin's label"""
        point = self.pin(name)
        for polygon in self.regions[layer].each():
            if polygon.inside(point):
                return polygon.bbox()
        raise ValueError(f"no {layer} under pin {name}")


def load(name):
    layout = db.Layout()
    layout.read(str(BUILT / f"{name}.gds"))
    return layout


def switch(name):
    cell = tgate(name)
    cell.mark()
    cell.top.flatten(-1, True)
    return cell.layout


def width(layout):
    return layout.top_cell().bbox().width()


class Band:
    """horizontal met3 tracks above a row, reached by met2 stubs and risers"""

    def __init__(self, block, bottom, nets):
        self.block = block
        self.y = {net: bottom + BAND_MARGIN + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.top = bottom + 2 * BAND_MARGIN + (len(nets) - 1) * TRACK_PITCH

    def stub(self, net, point):
        """met2 from a met1 pin up to the track"""
        low = STUB_WIDTH // 2
        self.block.add("met2", db.Box(point.x - low, point.y, point.x + low, self.y[net]))
        self.block.via1(point)
        self.tap(net, point.x)

    def riser(self, net, box):
        """a met2 riser of the switch carried up to the track"""
        x = box.center().x
        self.block.add("met2", db.Box(x - PAD // 2, box.top - GRID, x + PAD // 2, self.y[net]))
        self.tap(net, x)

    def tap(self, net, x):
        self.block.via2(db.Point(x, self.y[net]))
        self.xs[net].append(x)

    def draw(self):
        low = TRACK_WIDTH // 2
        for net, xs in self.xs.items():
            if len(xs) < 2:
                raise ValueError(f"track {net} reaches {len(xs)} pin")
            y = self.y[net]
            self.block.add("met3", db.Box(min(xs) - PAD // 2, y - low, max(xs) + PAD // 2, y + low))


def logic_row(block, names, x, y, prefix):
    parts = []
    for index, name in enumerate(names):
        part = Part(block, load(name), f"{prefix}_{index}", x, y)
        parts.append(part)
        x = part.box.right
    return parts


def rail(block, part, name, left, right):
    """a cell's rail, which alone reaches the cell's left edge, carried across the block"""
    edge = db.Region(db.Box(part.box.left, part.box.bottom, part.box.left + GRID, part.box.top))
    pieces = [polygon.bbox() for polygon in (part.regions["met1"] & edge).each()]
    point = part.pin(name)
    piece = min(pieces, key=lambda box: abs(box.center().y - point.y))
    bar = db.Box(left, piece.bottom, right, piece.top)
    block.add("met1", bar)
    return bar


def channel(block, index, bottom, columns):
    parts = logic_row(block, CHANNEL_CELLS, columns["logic"], bottom, f"channel{index}")
    vss = rail(block, parts[0], "vss", 0, columns["right"])
    switch_part = Part(block, switch(f"switch{index}"), f"switch{index}", 0, vss.top + STRIP_GAP)
    elbow = switch_part.box.right + SWITCH_TO_LOGIC // 2
    vdd = rail(block, parts[0], "vdd", elbow - RAIL_BAR // 2, columns["right"])

    # nfet ring down to the vss strip, pfet ring across to the vdd rail, each from its rail label
    tie = switch_part.pin("vss")
    block.add("met1", db.Box(tie.x - RAIL_BAR // 2, vss.bottom, tie.x + RAIL_BAR // 2, tie.y))
    tie = switch_part.pin("vdd")
    middle = tie.y // GRID * GRID
    block.add("met1", db.Box(tie.x - RAIL_BAR // 2, middle - RAIL_BAR // 2, elbow + RAIL_BAR // 2,
                             middle + RAIL_BAR // 2))
    block.add("met1", db.Box(elbow - RAIL_BAR // 2, min(middle, vdd.bottom), elbow + RAIL_BAR // 2,
                             max(middle + RAIL_BAR // 2, vdd.top)))

    # switch gates, drivers, break-before-make and decode on the band
    top = max(switch_part.box.top, *(part.box.top for part in parts))
    band = Band(block, top, ["gb", "g", "on", "delb", "selb", "a", "b", "c"])
    gate_n, gate_p, nor, delay, nand = parts
    band.riser("gb", switch_part.piece("met2", "gb"))
    band.riser("g", switch_part.piece("met2", "g"))
    for net, part, pin in (("gb", gate_p, "y"), ("gb", gate_n, "a"), ("g", gate_n, "y"),
                           ("on", nor, "y"), ("on", gate_p, "a"), ("delb", delay, "y"), ("delb", nor, "b"),
                           ("selb", nand, "y"), ("selb", delay, "a"), ("selb", nor, "a")):
        band.stub(net, part.pin(pin))
    bits = [(index >> bit) & 1 for bit in range(3)]
    literals = {"a": f"e{bits[0]}", "b": "a1t" if bits[1] else "a1b", "c": "a2t" if bits[2] else "a2b"}
    for pin, bus in literals.items():
        band.stub(pin, nand.pin(pin))
        band.tap(pin, columns[bus])
    band.draw()

    strap_in = switch_part.piece("met2", "in")
    block.label("met2", f"in{index}", db.Point(strap_in.left + PAD, switch_part.pin("in").y))
    return {"out": switch_part.pin("out"), "left": strap_in.left, "top": band.top, "vss": vss, "vdd": vdd,
            "bus_bottom": {bus: min(band.y.values()) for bus in BUSES}}


def address(block, bottom, columns, name, row):
    cells, nets, stubs = row
    parts = logic_row(block, cells, columns["logic"], bottom, name)
    vss = rail(block, parts[0], "vss", columns["logic"], columns["right"])
    vdd = rail(block, parts[0], "vdd", columns["logic"], columns["right"])
    top = max(part.box.top for part in parts)
    band = Band(block, top, nets)
    for net, index, pin in stubs:
        band.stub(net, parts[index].pin(pin))
    for bus in BUSES:
        if bus in band.y:
            band.tap(bus, columns[bus])
    for index, net in enumerate(PINS):
        if net in band.y:
            band.tap(net, PIN_PITCH * (index + 1))
    band.draw()
    return {"top": band.top, "vss": vss, "vdd": vdd, "y": band.y}


def amux8(name):
    block = Block(name)

    # columns
    logic = width(switch("probe")) + SWITCH_TO_LOGIC
    widths = [sum(width(load(cell)) for cell in cells) for cells in (CHANNEL_CELLS, ENABLE_ROW[0], TRIGGER_ROW[0])]
    columns = {"logic": logic}
    x = logic + max(widths) + BUS_PITCH
    for bus in BUSES:
        columns[bus] = x
        x += BUS_PITCH
    strap_vss = db.Box(x, 0, x + STRAP_WIDTH, 0)
    strap_vdd = db.Box(strap_vss.right + STRAP_GAP, 0, strap_vss.right + STRAP_GAP + STRAP_WIDTH, 0)
    columns["right"] = strap_vdd.right

    # channels from the bottom, address cells on top
    rows, bottom = [], 0
    for index in range(CHANNELS):
        rows.append(channel(block, index, bottom, columns))
        bottom = rows[-1]["top"] + ROW_GAP
    enable = address(block, bottom, columns, "enable", ENABLE_ROW)
    triggers = address(block, enable["top"] + ROW_GAP, columns, "triggers", TRIGGER_ROW)
    heads = [enable, triggers]

    # address pins leave the top edge on met2
    low = STUB_WIDTH // 2
    for index, net in enumerate(PINS):
        x = PIN_PITCH * (index + 1)
        track = next(head["y"][net] for head in heads if net in head["y"])
        block.add("met2", db.Box(x - low, track, x + low, triggers["top"]))
        block.label("met2", net, db.Point(x, triggers["top"] - PAD))

    # address buses
    low = BUS_WIDTH // 2
    for bus in BUSES:
        track = next(head["y"][bus] for head in heads if bus in head["y"])
        block.add("met2", db.Box(columns[bus] - low, rows[0]["bus_bottom"][bus] - PAD // 2,
                                 columns[bus] + low, track + PAD // 2))

    # supply straps joined to every rail
    first, last = rows[0]["vss"].bottom, triggers["vdd"].top
    for net, strap in (("vss", strap_vss), ("vdd", strap_vdd)):
        strap = db.Box(strap.left, first, strap.right, last)
        block.add("met2", strap)
        for row in [*rows, *heads]:
            y = row[net].center().y
            for x in (strap.left + PAD, strap.right - PAD):
                block.via1(db.Point(x, y))
        block.label("met2", net, db.Point(strap.center().x, last - PAD))

    # output bus over the nfet rings
    x = rows[0]["left"] + OUT_BUS_WIDTH // 2 + 75
    centres = [db.Point(x, row["out"].y) for row in rows]
    block.add("met3", db.Box(x - OUT_BUS_WIDTH // 2, centres[0].y - PAD // 2, x + OUT_BUS_WIDTH // 2,
                             centres[-1].y + PAD // 2))
    for point in centres:
        block.via2(point)
    block.label("met3", "out", centres[-1])
    return block


def main():
    name, path = sys.argv[1], sys.argv[2]
    amux8(name).finish(path)


if __name__ == "__main__":
    main()
