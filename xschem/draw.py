import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from switch_sizer.sizes import SizesError, load

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
HERE = Path(__file__).resolve().parent
CHANNELS = 8


def wire(x1, y1, x2, y2):
    return f"N {x1} {y1} {x2} {y2} {{}}"


def place(symbol, x, y, rotation, flip, attributes):
    return f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}"


def port(kind, x, y, rotation, flip, number, label):
    return place(f"{kind}.sym", x, y, rotation, flip, f"name=p{number} lab={label}")


def label(x, y, flip, number, name):
    return place("lab_pin.sym", x, y, 0, flip, f"name=l{number} lab={name}")


def device(symbol, x, y, rotation, flip, name, size):
    return place(symbol, x, y, rotation, flip,
                 f"name={name} W={size['w_um']:g} L={size['l_um']:g} nf={size['fingers']} mult=1 "
                 f"model={size['device'].removeprefix('sky130_fd_pr__')} spiceprefix=X")


def tgate(sizes):
    return [
        port("iopin", -140, 80, 0, 1, 1, "in"),
        port("iopin", 140, 80, 0, 0, 2, "out"),
        port("ipin", 0, -50, 1, 0, 3, "g"),
        port("ipin", 0, 210, 3, 0, 4, "gb"),
        port("iopin", 0, 110, 3, 0, 5, "vdd"),
        port("iopin", 0, 50, 1, 0, 6, "vss"),

        device(NFET, 0, 0, 1, 0, "M1", sizes["nfet"]),
        device(PFET, 0, 160, 3, 0, "M2", sizes["pfet"]),

        wire(-30, 20, -80, 20), wire(-30, 140, -80, 140),
        wire(-80, 20, -80, 80), wire(-80, 80, -80, 140), wire(-140, 80, -80, 80),
        wire(30, 20, 80, 20), wire(30, 140, 80, 140),
        wire(80, 20, 80, 80), wire(80, 80, 80, 140), wire(80, 80, 140, 80),
        wire(0, -20, 0, -50), wire(0, 180, 0, 210),
        wire(0, 20, 0, 50), wire(0, 140, 0, 110),
    ]


def inverter(sizes):
    return [
        port("ipin", 100, 0, 0, 0, 1, "a"),
        port("opin", 300, 0, 0, 0, 2, "y"),
        port("iopin", 220, -160, 3, 0, 3, "vdd"),
        port("iopin", 220, 160, 1, 0, 4, "vss"),

        device(PFET, 200, -100, 0, 0, "M2", sizes["pfet"]),
        device(NFET, 200, 100, 0, 0, "M1", sizes["nfet"]),
        label(260, -100, 1, 1, "vdd"),
        label(260, 100, 1, 2, "vss"),

        wire(220, -70, 220, 0), wire(220, 0, 220, 70), wire(220, 0, 300, 0),
        wire(180, -100, 140, -100), wire(140, -100, 140, 0),
        wire(180, 100, 140, 100), wire(140, 0, 140, 100), wire(100, 0, 140, 0),
        wire(220, -130, 220, -160), wire(220, 130, 220, 160),
        wire(220, -100, 260, -100), wire(220, 100, 260, 100),
    ]


def symbol_pins(symbol, folder=HERE):
    """pin name and centre of every pin box of a symbol, in its own order"""
    if symbol.startswith("sky130_fd_pr/"):
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem" / symbol
    else:
        path = folder / symbol if (folder / symbol).is_file() else HERE / symbol
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            words = line.split()
            x = (float(words[2]) + float(words[4])) / 2
            y = (float(words[3]) + float(words[5])) / 2
            name = line.split("name=", 1)[1].split()[0].rstrip("}")
            pins.append((name, round(x), round(y)))
    return pins


class Sheet:
    """instances joined by net labels on their pins, and the ports that name those nets"""

    def __init__(self, folder=HERE):
        self.folder = folder
        self.lines = []
        self.labels = 0

    def port(self, kind, x, y, name):
        self.lines.append(port(kind, x, y, 0, 0, len(self.lines) + 1, name))

    def instance(self, symbol, x, y, attributes, nets):
        self.lines.append(place(symbol, x, y, 0, 0, attributes))
        for name, dx, dy in symbol_pins(symbol, self.folder):
            self.labels += 1
            flip = 1 if dx > 0 else 0
            self.lines.append(label(x + dx, y + dy, flip, self.labels, nets[name.lower()]))


def transistors(sizes, devices, ports):
    """a cell drawn as devices, each given as (kind, drain, gate, source)"""
    sheet = Sheet()
    for index, name in enumerate(ports):
        kind = "iopin" if name in ("vdd", "vss") else "opin" if name == "y" else "ipin"
        sheet.port(kind, -200, 60 * index, name)
    for index, (kind, drain, gate, source) in enumerate(devices):
        bulk = "vss" if kind == "nfet" else "vdd"
        symbol = NFET if kind == "nfet" else PFET
        size = sizes[kind]
        attributes = (f"name=M{index + 1} W={size['w_um']:g} L={size['l_um']:g} nf={size['fingers']} mult=1 "
                      f"model={size['device'].removeprefix('sky130_fd_pr__')} spiceprefix=X")
        sheet.instance(symbol, 200 * (index // 2), 200 * (index % 2), attributes,
                       {"d": drain, "g": gate, "s": source, "b": bulk})
    return sheet.lines


def nand(inputs):
    def draw(sizes):
        names = "abc"[:inputs]
        chain = ["y", *(f"x{index + 1}" for index in range(inputs - 1)), "vss"]
        devices = []
        for index, name in enumerate(names):
            devices += [("nfet", chain[index], name, chain[index + 1]), ("pfet", "y", name, "vdd")]
        return transistors(sizes, devices, [*names, "y", "vdd", "vss"])
    return draw


def nor(inputs):
    def draw(sizes):
        names = "abc"[:inputs]
        chain = ["vdd", *(f"x{index + 1}" for index in range(inputs - 1)), "y"]
        devices = []
        for index, name in enumerate(names):
            devices += [("nfet", "y", name, "vss"), ("pfet", chain[index + 1], name, chain[index])]
        return transistors(sizes, devices, [*names, "y", "vdd", "vss"])
    return draw


def break_delay(sizes):
    devices = [("nfet", "mid", "a", "vss"), ("pfet", "mid", "a", "vdd"),
               ("nfet", "y", "mid", "vss"), ("pfet", "y", "mid", "vdd")]
    return transistors(sizes, devices, ["a", "y", "vdd", "vss"])


def schmitt(sizes):
    """inverting trigger; the input devices at the rails are two nfets and three pfets in parallel"""
    pairs = [(("y", "a", "nx"), ("y", "a", "px")), *[(("nx", "a", "vss"), ("px", "a", "vdd"))] * 2,
             (("vdd", "y", "nx"), ("vss", "y", "px"))]
    devices = [(kind, *nets) for pair in pairs for kind, nets in zip(("nfet", "pfet"), pair)]
    devices.append(("pfet", "px", "a", "vdd"))
    return transistors(sizes, devices, ["a", "y", "vdd", "vss"])


def box_symbol(inputs, output="y"):
    """a plain box with inputs on the left, the output on the right and the rails top and bottom"""
    height = max(40, 20 * len(inputs) + 20)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}", f"B 4 -30 {-height // 2} 30 {height // 2} {{}}"]
    pins = []
    for index, name in enumerate(inputs):
        y = -height // 2 + 20 + 20 * index
        lines.append(f"L 4 -50 {y} -30 {y} {{}}")
        pins.append((name, -50, y, "in"))
    lines.append("L 4 30 0 50 0 {}")
    pins.append((output, 50, 0, "out"))
    for name, y in (("vdd", -height // 2 - 20), ("vss", height // 2 + 20)):
        edge = -height // 2 if name == "vdd" else height // 2
        lines.append(f"L 4 0 {edge} 0 {y} {{}}")
        pins.append((name, 0, y, "inout"))
    for name, x, y, direction in pins:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    lines += ["T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}", f"T {{@name}} 35 {-height // 2 - 15} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


SYMBOLS = {"nand2": ["a", "b"], "nand3": ["a", "b", "c"], "nor2": ["a", "b"],
           "break_delay": ["a"], "schmitt33": ["a"]}


def amux8(folder):
    sheet = Sheet(folder)
    ports = [*(f"in{index}" for index in range(CHANNELS)), "out", "a0", "a1", "a2", "en", "vdd", "vss"]
    for index, name in enumerate(ports):
        kind = "ipin" if name in ("a0", "a1", "a2", "en") else "iopin"
        sheet.port(kind, -400, 40 * index, name)
    rails = {"vdd": "vdd", "vss": "vss"}

    # address triggers, each giving a bit's complement, with an inverter for its true level, and the enable
    # gating of a0
    for bit in range(3):
        sheet.instance("schmitt33.sym", 0, 200 * bit, f"name=xs{bit}", {"a": f"a{bit}", "y": f"a{bit}b", **rails})
        sheet.instance("inv33.sym", 250, 200 * bit, f"name=xa{bit}", {"a": f"a{bit}b", "y": f"a{bit}t", **rails})
    for level, source in ((1, "a0t"), (0, "a0b")):
        sheet.instance("nand2.sym", 500, 200 * level, f"name=xe{level}",
                       {"a": source, "b": "en", "y": f"e{level}b", **rails})
        sheet.instance("inv33.sym", 750, 200 * level, f"name=xeb{level}", {"a": f"e{level}b", "y": f"e{level}", **rails})

    # channels: decode, break-before-make, gate drivers, switch
    for channel in range(CHANNELS):
        y = 800 + 300 * channel
        bits = [(channel >> bit) & 1 for bit in range(3)]
        literals = {"a": f"e{bits[0]}", "b": "a1t" if bits[1] else "a1b", "c": "a2t" if bits[2] else "a2b"}
        parts = [
            ("nand3.sym", "xd", {**literals, "y": f"selb{channel}"}),
            ("break_delay.sym", "xbd", {"a": f"selb{channel}", "y": f"delb{channel}"}),
            ("nor2.sym", "xon", {"a": f"selb{channel}", "b": f"delb{channel}", "y": f"on{channel}"}),
            ("inv33.sym", "xgp", {"a": f"on{channel}", "y": f"gb{channel}"}),
            ("inv33.sym", "xgn", {"a": f"gb{channel}", "y": f"g{channel}"}),
            ("tgate.sym", "xsw", {"in": f"in{channel}", "out": "out", "g": f"g{channel}", "gb": f"gb{channel}"}),
        ]
        for column, (symbol, prefix, nets) in enumerate(parts):
            sheet.instance(symbol, 250 * column, y, f"name={prefix}{channel}", {**nets, **rails})
    return sheet.lines


CELLS = {"tgate": tgate, "inv33": inverter, "nand2": nand(2), "nand3": nand(3), "nor2": nor(2),
         "break_delay": break_delay, "schmitt33": schmitt}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="xschem/draw.py")
    parser.add_argument("sizes")
    parser.add_argument("--out", default=Path(__file__).resolve().parent, type=Path)
    args = parser.parse_args(argv)
    try:
        sizes = load(args.sizes)
    except SizesError as error:
        print(f"draw.py: error: {error}", file=sys.stderr)
        return 1

    note = f"generated by xschem/draw.py from {Path(args.sizes).as_posix()}"
    for cell, inputs in SYMBOLS.items():
        (args.out / f"{cell}.sym").write_text(box_symbol(inputs))
    drawings = {cell: draw(sizes[cell]) for cell, draw in CELLS.items()}
    drawings["amux8"] = amux8(args.out)
    for cell, drawing in drawings.items():
        lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{note}}} -160 -140 0 0 0.3 0.3 {{}}", *drawing]
        (args.out / f"{cell}.sch").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
