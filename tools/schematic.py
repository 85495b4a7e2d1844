"""Writes xschem schematics and symbols from the block descriptions in tools/blocks."""
import os
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERSION = "v {xschem version=3.4.5 file_version=1.2\n}"

# Kit MOSFET parameters, as the kit symbols compute them
FET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# Placement grid
PITCH = 400
BAND = 260
PORT_X = -600

CAPA_PINS = {"p": (0, -30), "m": (0, 30)}
_kit_pins = {}


def number(value):
    return str(int(value)) if float(value).is_integer() else str(value)


def kit_pins(symbol):
    """Pin centres of a kit symbol such as sky130_fd_pr/nfet_01v8.sym."""
    if symbol not in _kit_pins:
        if "PDK_ROOT" not in os.environ:
            sys.exit("PDK_ROOT is not set")
        text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem" / symbol).read_text()
        pins = {}
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
        _kit_pins[symbol] = pins
    return _kit_pins[symbol]


class Sheet:
    def __init__(self, name, ports, title, source, columns=6):
        """ports: (name, direction) in port order, direction in, out or inout."""
        self.name = name
        self.ports = ports
        self.title = title
        self.source = Path(source).resolve().relative_to(ROOT).as_posix()
        self.columns = columns
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0
        self.height = 0

    # Placement
    def row(self, title=None, note=None):
        if self.x or self.height:
            self.y += max(self.height, BAND)
        self.x = 0
        self.height = 0
        if title:
            self.text(-40, self.y, title, 0.3)
            self.y += 40
        if note:
            lines = textwrap.wrap(note, 110)
            self.text(-40, self.y, "\n".join(lines), 0.2)
            self.y += 25 * len(lines)
        self.y += 60

    def _spot(self, width=PITCH, height=BAND):
        if self.x + width > self.columns * PITCH:
            self.row()
        x, y = self.x, self.y
        self.x += width
        self.height = max(self.height, height)
        return x, y

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {number(x)} {number(y)} 0 0 {size} {size} {{}}")

    def _label(self, x, y, net, flip=False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 {int(flip)} "
                          f"{{name=l{self.labels} lab={net}}}")

    def _place(self, symbol, attributes, pins, nets, reason, width=PITCH, height=BAND):
        x, y = self._spot(width, height)
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self._label(x + dx, y + dy, net, flip=dx < 0)
        if reason:
            self.text(x - 40, y + 80, reason, 0.15)

    # Devices
    def fet(self, model, name, d, g, s, b, w, l, nf=1, reason=""):
        symbol = f"sky130_fd_pr/{model}.sym"
        attributes = (f"name={name} L={l} W={w} nf={nf} mult=1 {FET_AREAS} "
                      f"model={model} spiceprefix=X")
        self._place(symbol, attributes, kit_pins(symbol), {"D": d, "G": g, "S": s, "B": b}, reason)

    def mim(self, name, top, bottom, w, l, units=1, reason=""):
        symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
        attributes = f"name={name} model=cap_mim_m3_1 W={w} L={l} MF={units} spiceprefix=X"
        self._place(symbol, attributes, kit_pins(symbol), {"c0": top, "c1": bottom}, reason)

    def res(self, name, p, m, b, w, l, reason=""):
        symbol = "sky130_fd_pr/res_high_po.sym"
        attributes = f"name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1"
        self._place(symbol, attributes, kit_pins(symbol), {"P": p, "M": m, "B": b}, reason)

    def wire_load(self, name, net, value):
        attributes = f"name={name} m=1 value={value} footprint=1206 device=\"estimated wire load\""
        self._place("capa.sym", attributes, CAPA_PINS, {"p": net, "m": "VSS"}, "estimated wire load")

    def cell(self, kind, name, reason="", **nets):
        """A kit standard cell on VDDA and VSS."""
        symbol = f"sky130_stdcells/{kind}.sym"
        attributes = f"name={name} VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ "
        self._place(symbol, attributes, kit_pins(symbol), nets, reason)

    def block(self, sheet, name, reason="", **nets):
        """An instance of another sheet, each port on the net of the same name unless given."""
        pins = sheet.symbol_pins()
        connections = {port: nets.get(port, port) for port, _ in sheet.ports}
        depth = max(y for _, y in pins.values())
        self.row()
        self.x = 200
        self._place(f"{sheet.name}.sym", f"name={name}", pins, connections, None,
                    self.columns * PITCH - 200, depth + BAND)
        self.text(140, self.y + depth + 40, reason, 0.2)
        self.row()

    # Files
    def _header(self):
        return (f"T {{Generated from {self.source} by make schematics. Edit the generator, "
                f"not this file.}}")

    def schematic(self):
        out = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}", self._header() + " -640 -260 0 0 0.3 0.3 {}",
               f"T {{{self.title}}} -640 -180 0 0 0.4 0.4 {{}}"]
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for index, (port, direction) in enumerate(self.ports):
            out.append(f"C {{{kinds[direction]}.sym}} {PORT_X} {30 * index} 0 0 "
                       f"{{name=p{index + 1} lab={port}}}")
        return "\n".join(out + self.lines) + "\n"

    def _sides(self):
        left = [port for port, direction in self.ports if direction != "out"]
        right = [port for port, direction in self.ports if direction == "out"]
        return left, right

    def symbol_pins(self):
        left, right = self._sides()
        pins = {port: (-150, 20 * index) for index, port in enumerate(left)}
        pins.update({port: (150, 20 * index) for index, port in enumerate(right)})
        return pins

    def symbol(self):
        left, right = self._sides()
        bottom = 20 * max(len(left), len(right))
        out = [VERSION, "G {}", "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
               "V {}", "S {}", "E {}", self._header() + " -130 -80 0 0 0.15 0.15 {hide=instance}",
               f"L 4 -130 -20 130 -20 {{}}", f"L 4 -130 {bottom} 130 {bottom} {{}}",
               f"L 4 -130 -20 -130 {bottom} {{}}", f"L 4 130 -20 130 {bottom} {{}}",
               f"T {{@symname}} -60 {bottom + 10} 0 0 0.3 0.3 {{}}", "T {@name} 135 -42 0 0 0.2 0.2 {}"]
        pins = self.symbol_pins()
        for port, direction in self.ports:
            x, y = pins[port]
            edge = 130 if x > 0 else -130
            out += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}",
                    f"L 4 {x} {y} {edge} {y} {{}}"]
            if x > 0:
                out.append(f"T {{{port}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
            else:
                out.append(f"T {{{port}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
        return "\n".join(out) + "\n"

    def write(self, directory):
        directory = Path(directory)
        (directory / f"{self.name}.sch").write_text(self.schematic())
        (directory / f"{self.name}.sym").write_text(self.symbol())


def main(sheet):
    """Write one block, into the directory given or into xschem/."""
    directory = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem"
    sheet.write(directory)
