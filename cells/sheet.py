"""Writes an xschem schematic from a leaf netlist in the project's SPICE style."""

import re
from dataclasses import dataclass, field

VERSION = "v {xschem version=3.4.5 file_version=1.2}"

SHEET = 325.0                   # res_high_po body, Ohm per square
HEAD = 345.8 / (1.0 + 0.156)    # one head element at w = 1 um

# Pin points of the kit's symbols, in the order of the device's SPICE nodes.
FET_N = ((20, -30), (-20, 0), (20, 30), (20, 0))  # d g s b
FET_P = ((20, 30), (-20, 0), (20, -30), (20, 0))
RESISTOR = ((0, 30), (0, -30), (-20, 0))  # r0 r1 b
CAPACITOR = ((0, -30), (0, 30))
KINDS = {
    "nfet_01v8": FET_N,
    "nfet_01v8_lvt": FET_N,
    "pfet_01v8": FET_P,
    "pfet_01v8_lvt": FET_P,
    "pfet_01v8_hvt": FET_P,
    "res_high_po": RESISTOR,
    "cap_mim_m3_1": CAPACITOR,
}
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

COLUMN = 440
ROW = 300
PER_ROW = 8
TEXT = 0.25


class SheetError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    params: dict
    reason: str = None


@dataclass
class Section:
    title: str
    notes: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    sections: list
    header: list = field(default_factory=list)


# NETLIST LINES


def mos(name, drain, gate, source, body, model, width, length, reason=None):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
    return line + (f"   $ {reason}" if reason else "")


# PARSER


def parse(text):
    """Reads one .subckt: capital comments open sections, other comments are notes."""
    name, ports, sections, header = None, None, [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.lower().startswith(".subckt"):
            words = line.split()
            name, ports = words[1], words[2:]
            continue
        if line.lower().startswith(".ends"):
            break
        if line.startswith("*"):
            comment = line.lstrip("*").strip()
            if name is None:
                header.append(comment)
            elif comment and comment == comment.upper() and re.search("[A-Z]", comment):
                sections.append(Section(comment))
            else:
                if not sections:
                    sections.append(Section(""))
                sections[-1].notes.append(comment)
            continue
        if name is None:
            raise SheetError(f"line {number}: device before .subckt")
        if not sections:
            sections.append(Section(""))
        sections[-1].devices.append(device(line, number))
    if name is None:
        raise SheetError("no .subckt in the netlist")
    return Cell(name, ports, sections, header)


def device(line, number):
    body, _, reason = line.partition("$")
    words = body.split()
    if words[0][0] in "cC" and len(words) == 4:
        return Device(words[0], "wire_cap", words[1:3], {"value": words[3]}, reason.strip() or None)
    if words[0][0] not in "xX":
        raise SheetError(f"line {number}: only kit devices and wire capacitors are drawn: {line}")
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        raise SheetError(f"line {number}: no kit model: {line}")
    kind = model[len("sky130_fd_pr__"):]
    if kind not in KINDS:
        raise SheetError(f"line {number}: no symbol for {kind}")
    split = words.index(model)
    nodes = words[1:split]
    if len(nodes) != len(KINDS[kind]):
        raise SheetError(f"line {number}: {kind} takes {len(KINDS[kind])} nodes, found {len(nodes)}")
    params = {}
    for word in words[split + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise SheetError(f"line {number}: unreadable parameter {word}")
        params[key.lower()] = value
    return Device(words[0], kind, nodes, params, reason.strip() or None)


# WRITER


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def instance_name(device):
    """xschem prefixes kit devices with X, so the name drops the netlist's own x."""
    return device.name[1:] if device.name[0] in "xX" else device.name


def attributes(device):
    p = device.params
    name = instance_name(device)
    if device.kind == "wire_cap":
        return f"name={device.name} m=1 value={p['value']}"
    if device.kind == "res_high_po":
        return f"name={name} W={p['w']} L={p['l']} model=res_high_po spiceprefix=X mult=1"
    if device.kind == "cap_mim_m3_1":
        return f"name={name} W={p['w']} L={p['l']} MF=1 model=cap_mim_m3_1 spiceprefix=X"
    # Drain and source squares stay at the model's own default of 0.14 / W.
    return (f"name={name} W={p['w']} L={p['l']} nf=1 mult=1 ad={p['ad']} as={p['as']} pd={p['pd']} ps={p['ps']} "
            f"nrd=\"'0.14 / W'\" nrs=\"'0.14 / W'\" sa=0 sb=0 sd=0 model={device.kind} spiceprefix=X")


def symbol(kind):
    return "capa.sym" if kind == "wire_cap" else f"sky130_fd_pr/{kind}.sym"


def draw(cell, directions, banner=None):
    """The schematic text; directions maps each port to in, out or inout."""
    missing = [port for port in cell.ports if port not in directions]
    if missing:
        raise SheetError(f"{cell.name}: no direction for " + ", ".join(missing))
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0

    def label(x, y, net, flip):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")

    # PORTS
    top = -ROW
    for index, port in enumerate(cell.ports):
        kind = PIN_SYMBOLS[directions[port]]
        lines.append(f"C {{{kind}}} {-COLUMN} {top + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    if banner:
        lines.append(f"T {{{escape(banner)}}} 0 {top - 80} 0 0 0.4 0.4 {{}}")

    # DEVICES BY SECTION
    y = top
    for section in cell.sections:
        y += ROW
        if section.title:
            lines.append(f"T {{{escape(section.title)}}} 0 {y - 130} 0 0 0.4 0.4 {{}}")
        if section.notes:
            lines.append(f"T {{{escape(chr(10).join(section.notes))}}} 0 {y - 100} 0 0 {TEXT} {TEXT} {{}}")
            y += 20 * len(section.notes)
        for index, device in enumerate(section.devices):
            if index and index % PER_ROW == 0:
                y += ROW
            x = (index % PER_ROW) * COLUMN
            sym = symbol(device.kind)
            points = CAPACITOR if device.kind == "wire_cap" else KINDS[device.kind]
            lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attributes(device)}}}")
            for (dx, dy), net in zip(points, device.nodes):
                label(x + dx, y + dy, net, 0 if dx < 0 else 1)
            if device.reason:
                lines.append(f"T {{{escape(device.reason)}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"
