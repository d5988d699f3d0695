#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a leaf SPICE subcircuit.

A leaf holds MOSFETs of the kit (Xname d g s b model W= L= nf= [mult=]) and capacitors
(Cname p m value), the latter for the estimated wire loads of its internal nets."""

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/typeout_xschem.py"
HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\n"

# model: (kit symbol, polarity)
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "sky130_fd_pr__nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "sky130_fd_pr__pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "sky130_fd_pr__pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "sky130_fd_pr__pfet_01v8_hvt": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet"),
}

# pin offsets of the kit 4-terminal symbols
PIN_OFFSETS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
TERMINALS = ("d", "g", "s", "b")
PARAMETERS = {"w": "W", "l": "L", "nf": "nf", "mult": "mult"}

NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.]*$")
DEVICE_NAME = re.compile(r"[Xx][A-Za-z0-9_]+$")
CAPACITOR_NAME = re.compile(r"[Cc][A-Za-z0-9_]+$")
CAPACITANCE = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(a|f|p)?$")
CAPACITOR = "capacitor"
CAPACITOR_SYMBOL = "devices/capa.sym"
CAPACITOR_PINS = {"p": (0, -30), "m": (0, 30)}
LENGTH = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
COUNT = re.compile(r"[1-9]\d*$")
INLINE_COMMENT = re.compile(r"\s\$")

# sheet geometry, xschem units
GRID = 10
PORT_PITCH = 40
COLUMN_START = 300
COLUMN_HEIGHT = 8  # devices a column
DEVICE_PITCH = 180  # vertical, one device
LEAD = 40  # wire to a net label
BULK_LEAD = 60  # clear of the symbol texts
REASON_OFFSET = 180  # reason text right of the device
CHARACTER = 0.6  # width per character per text size unit
TEXT_SIZE = 0.3
LABEL_SIZE = 0.33
REASON_WIDTH = 32  # characters a reason line
LINE_PITCH = 20
HEADING_BASE = -100  # clear of the top net labels
HEADING_PITCH = 25
TITLE_PITCH = 30


class TypeoutError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: dict
    model: str
    parameters: dict
    reason: str
    line: int


@dataclass
class Group:
    heading: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class Block:
    name: str
    source: str
    title: list
    ports: list
    groups: list

    @property
    def devices(self):
        return [device for group in self.groups for device in group.devices]


def statements(text, where):
    """Physical lines joined to (line, kind, body, reason)."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            joined.append([number, "comment", stripped[1:].strip(), ""])
            continue
        match = INLINE_COMMENT.search(line)
        reason = ""
        if match:
            reason = line[match.end():].strip()
            line = line[:match.start()]
        body = line.strip()
        if not body:
            raise TypeoutError(f"{where}:{number}: inline comment without a statement")
        if body.startswith("+"):
            if not joined or joined[-1][1] != "statement":
                raise TypeoutError(f"{where}:{number}: continuation line without a statement")
            previous = joined[-1]
            previous[2] = f"{previous[2]} {body[1:].strip()}"
            previous[3] = " ".join(part for part in (previous[3], reason) if part)
            continue
        joined.append([number, "statement", body, reason])
    return joined


def tokens(body):
    return re.sub(r"\s*=\s*", "=", body).split()


def parse_device(number, body, reason, where):
    words = tokens(body)
    positional = [word for word in words if "=" not in word]
    assigned = [word for word in words if "=" in word]
    if not DEVICE_NAME.match(words[0]):
        raise TypeoutError(f"{where}:{number}: bad device name {words[0]}")
    if len(positional) != 6 or words[:6] != positional:
        raise TypeoutError(
            f"{where}:{number}: expected 'Xname d g s b model W= L= nf= [mult=]', got: {body}")
    name, *nets, model = positional
    if model.lower() not in MODELS:
        raise TypeoutError(f"{where}:{number}: unknown model {model}")
    for net in nets:
        if not NAME.match(net):
            raise TypeoutError(f"{where}:{number}: bad net name {net}")
    parameters = {}
    for word in assigned:
        key, _, value = word.partition("=")
        canonical = PARAMETERS.get(key.lower())
        if canonical is None:
            raise TypeoutError(f"{where}:{number}: unknown parameter {key} on {name}")
        if canonical in parameters:
            raise TypeoutError(f"{where}:{number}: {canonical} given twice on {name}")
        pattern = LENGTH if canonical in ("W", "L") else COUNT
        if not pattern.match(value) or float(value) <= 0:
            raise TypeoutError(f"{where}:{number}: bad value {key}={value} on {name}")
        parameters[canonical] = value
    for required in ("W", "L", "nf"):
        if required not in parameters:
            raise TypeoutError(f"{where}:{number}: missing {required} on {name}")
    parameters.setdefault("mult", "1")
    return Device(name, dict(zip(TERMINALS, nets)), model.lower(), parameters, reason, number)


def parse_capacitor(number, body, reason, where):
    words = tokens(body)
    if len(words) != 4 or any("=" in word for word in words):
        raise TypeoutError(f"{where}:{number}: expected 'Cname p m value', got: {body}")
    name, plus, minus, value = words
    if not CAPACITOR_NAME.match(name):
        raise TypeoutError(f"{where}:{number}: bad capacitor name {name}")
    for net in (plus, minus):
        if not NAME.match(net):
            raise TypeoutError(f"{where}:{number}: bad net name {net}")
    if plus.lower() == minus.lower():
        raise TypeoutError(f"{where}:{number}: capacitor {name} has both plates on {plus}")
    if not CAPACITANCE.match(value.lower()) or float(re.sub(r"[afp]$", "", value.lower())) <= 0:
        raise TypeoutError(f"{where}:{number}: bad value {value} on {name}")
    return Device(name, {"p": plus, "m": minus}, CAPACITOR, {"value": value}, reason, number)


def parse(path):
    where = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TypeoutError(f"{where}: cannot read: {error.strerror}") from None
    stem = Path(path).stem
    state = "before"
    title, ports, groups = [], [], []
    name = None
    for number, kind, body, reason in statements(text, where):
        if kind == "comment":
            if state == "before":
                if body:
                    title.append(body)
            elif state == "inside" and body:
                if not groups or groups[-1].devices:
                    groups.append(Group())
                groups[-1].heading.append(body)
            continue
        if reason and not body.upper().startswith(("X", "C")):
            raise TypeoutError(f"{where}:{number}: reason text on a non-device line")
        words = tokens(body)
        keyword = words[0].lower()
        if state == "before":
            if keyword != ".subckt":
                raise TypeoutError(f"{where}:{number}: expected .subckt, got: {body}")
            if len(words) < 3:
                raise TypeoutError(f"{where}:{number}: .subckt without name or ports")
            name, ports = words[1], words[2:]
            if name != stem:
                raise TypeoutError(f"{where}:{number}: subckt {name} in a file named {stem}")
            for port in ports:
                if "=" in port:
                    raise TypeoutError(f"{where}:{number}: subckt parameters not supported: {port}")
                if not NAME.match(port):
                    raise TypeoutError(f"{where}:{number}: bad port name {port}")
            if len({port.lower() for port in ports}) != len(ports):
                raise TypeoutError(f"{where}:{number}: duplicate port on {name}")
            state = "inside"
        elif state == "inside":
            if keyword == ".ends":
                if len(words) > 2 or (len(words) == 2 and words[1] != name):
                    raise TypeoutError(f"{where}:{number}: .ends does not match {name}")
                state = "after"
            elif keyword.startswith("x") or keyword.startswith("c"):
                if not groups:
                    groups.append(Group())
                parser = parse_device if keyword.startswith("x") else parse_capacitor
                groups[-1].devices.append(parser(number, body, reason, where))
            else:
                raise TypeoutError(f"{where}:{number}: not a MOSFET or capacitor line: {body}")
        else:
            raise TypeoutError(f"{where}:{number}: statement after .ends: {body}")
    if state != "after":
        raise TypeoutError(f"{where}: no complete .subckt ... .ends")
    if not groups or not any(group.devices for group in groups):
        raise TypeoutError(f"{where}: no devices in {name}")
    if not groups[-1].devices:
        raise TypeoutError(f"{where}: heading without devices: {' '.join(groups[-1].heading)}")
    block = Block(name, source_label(path), title, ports, groups)
    check_names(block, where)
    return block


def check_names(block, where):
    seen = {}
    for device in block.devices:
        key = device.name.lower()
        if key in seen:
            raise TypeoutError(f"{where}:{device.line}: device {device.name} named twice")
        seen[key] = device
    spellings = {}
    for net in block.ports + [net for device in block.devices for net in device.nets.values()]:
        spellings.setdefault(net.lower(), set()).add(net)
    for variants in spellings.values():
        if len(variants) > 1:
            raise TypeoutError(f"{where}: net spelled in two cases: {' '.join(sorted(variants))}")


def source_label(path):
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(REPOSITORY).as_posix()
    except ValueError:
        return resolved.name


# port direction, pin symbols only (port order is the .subckt order):
#   inout  on a device bulk (supplies), or on no device
#   in     on gates only, or on drains of diode-connected devices
#   out    on any other drain or source
def port_direction(port, devices):
    terminals = [(device, terminal)
                 for device in devices
                 for terminal, net in device.nets.items() if net == port]
    if not terminals or any(terminal == "b" for _, terminal in terminals):
        return "inout"
    for device, terminal in terminals:
        if terminal in ("d", "s") and device.nets["g"] != port:
            return "out"
    return "in"


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def text_width(text, size):
    return len(text) * size * 50 * CHARACTER


def snap(value):
    return -(-int(value) // GRID) * GRID


class Names:
    """Instance names clear of the device names."""

    def __init__(self, taken):
        self.taken = {name.lower() for name in taken}
        self.counts = {}

    def __call__(self, prefix):
        while True:
            self.counts[prefix] = self.counts.get(prefix, 0) + 1
            name = f"{prefix}{self.counts[prefix]}"
            if name.lower() not in self.taken:
                self.taken.add(name.lower())
                return name


def schematic(block):
    names = Names(device.name if device.model == CAPACITOR else device.name[1:]
                  for device in block.devices)
    texts, wires, instances = [], [], []

    # title and note above the tallest heading
    note = (f"Typed out by {SCRIPT} from {block.source}.",
            f"Generated file: edit {block.source} and type out again.")
    heading_rows = max(len(group.heading) for group in block.groups)
    y = (HEADING_BASE - heading_rows * HEADING_PITCH - 40
         - LINE_PITCH * len(note) - TITLE_PITCH * len(block.title))
    for line in block.title:
        texts.append(f"T {{{escape(line)}}} 0 {y} 0 0 0.5 0.5 {{}}")
        y += TITLE_PITCH
    for line in note:
        texts.append(f"T {{{escape(line)}}} 0 {y} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{layer=8}}")
        y += LINE_PITCH

    # ports in subckt order
    symbols = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
    for index, port in enumerate(block.ports):
        direction = port_direction(port, block.devices)
        instances.append(f"C {{{symbols[direction]}}} 0 {index * PORT_PITCH} 0 0 "
                         f"{{name={names('p')} lab={port}}}")
    widest_port = max(text_width(port, LABEL_SIZE) for port in block.ports)

    # devices, group by group in columns
    x = snap(max(COLUMN_START, widest_port + 140))
    for group in block.groups:
        for start in range(0, len(group.devices), COLUMN_HEIGHT):
            column = group.devices[start:start + COLUMN_HEIGHT]
            reasons = [textwrap.wrap(device.reason, REASON_WIDTH) for device in column]
            gate_width = max(text_width(device.nets.get("g", ""), LABEL_SIZE) for device in column)
            x = snap(x + gate_width + LEAD)
            if start == 0 and group.heading:
                for row, line in enumerate(group.heading):
                    heading_y = HEADING_BASE - (len(group.heading) - row) * HEADING_PITCH
                    texts.append(f"T {{{escape(line)}}} {x - 60} {heading_y} 0 0 0.4 0.4 {{layer=4}}")
            y = 0
            for device, lines in zip(column, reasons):
                place_device(device, x, y, names, wires, instances)
                for row, line in enumerate(lines):
                    texts.append(f"T {{{escape(line)}}} {x + REASON_OFFSET} {y - 30 + row * LINE_PITCH} "
                                 f"0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}")
                y += max(DEVICE_PITCH, snap(len(lines) * LINE_PITCH + 60))
            bulk_width = max(text_width(device.nets.get("b", ""), LABEL_SIZE) for device in column)
            reason_width = max([text_width(line, TEXT_SIZE)
                                for lines in reasons for line in lines] + [0])
            heading_width = max([text_width(line, 0.4) - 60 for line in group.heading] + [0])
            x = snap(x + max(REASON_OFFSET + reason_width, 100 + bulk_width, heading_width, 200) + 80)
    return HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(texts + wires + instances) + "\n"


def place_capacitor(device, x, y, names, wires, instances):
    instances.append(f"C {{{CAPACITOR_SYMBOL}}} {x} {y} 0 0 "
                     f"{{name={device.name} value={device.parameters['value']} m=1}}")
    for terminal, (dx, dy) in CAPACITOR_PINS.items():
        pin_x, pin_y = x + dx, y + dy
        end_y = pin_y + (LEAD if dy > 0 else -LEAD)
        net = device.nets[terminal]
        wires.append(f"N {pin_x} {pin_y} {pin_x} {end_y} {{lab={net}}}")
        instances.append(f"C {{devices/lab_pin.sym}} {pin_x} {end_y} 0 1 "
                         f"{{name={names('l')} lab={net}}}")


def place_device(device, x, y, names, wires, instances):
    if device.model == CAPACITOR:
        place_capacitor(device, x, y, names, wires, instances)
        return
    symbol, polarity = MODELS[device.model]
    parameters = device.parameters
    instances.append(
        f"C {{{symbol}}} {x} {y} 0 0 {{name={device.name[1:]}\n"
        f"W={parameters['W']}\nL={parameters['L']}\nnf={parameters['nf']}\n"
        f"mult={parameters['mult']}\nmodel={device.model.removeprefix('sky130_fd_pr__')}\n"
        f"spiceprefix=X\n}}")
    for terminal in TERMINALS:
        dx, dy = PIN_OFFSETS[polarity][terminal]
        pin_x, pin_y = x + dx, y + dy
        if terminal == "g":
            end_x, end_y, flip = pin_x - LEAD, pin_y, 0
        elif terminal == "b":
            end_x, end_y, flip = pin_x + BULK_LEAD, pin_y, 1
        else:
            end_x, end_y, flip = pin_x, pin_y + (LEAD if dy > 0 else -LEAD), 1
        net = device.nets[terminal]
        wires.append(f"N {pin_x} {pin_y} {end_x} {end_y} {{lab={net}}}")
        instances.append(f"C {{devices/lab_pin.sym}} {end_x} {end_y} 0 {flip} "
                         f"{{name={names('l')} lab={net}}}")


def symbol(block):
    directions = [port_direction(port, block.devices) for port in block.ports]
    left = [port for port, direction in zip(block.ports, directions) if direction != "out"]
    right = [port for port, direction in zip(block.ports, directions) if direction == "out"]
    rows = max(len(left), len(right))
    widest = max(text_width(port, 0.2) for port in block.ports)
    half = snap(max(60, widest + 30, text_width(block.name, 0.3) / 2 + 10))
    height = rows * 20 + 20
    top, bottom = -height // 2, height // 2
    position = {}
    for side, ports, sign in (("left", left, -1), ("right", right, 1)):
        for row, port in enumerate(ports):
            position[port] = (sign * (half + 20), top + 20 + row * 20, side)
    lines = [f"L 4 {-half} {top} {half} {top} {{}}", f"L 4 {half} {top} {half} {bottom} {{}}",
             f"L 4 {half} {bottom} {-half} {bottom} {{}}", f"L 4 {-half} {bottom} {-half} {top} {{}}"]
    pins, labels = [], []
    for port, direction in zip(block.ports, directions):
        px, py, side = position[port]
        edge = -half if side == "left" else half
        lines.append(f"L 4 {px} {py} {edge} {py} {{}}")
        pins.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={port} dir={direction}}}")
        if side == "left":
            labels.append(f"T {{{port}}} {edge + 5} {py - 5} 0 0 0.2 0.2 {{}}")
        else:
            labels.append(f"T {{{port}}} {edge - 5} {py - 5} 0 1 0.2 0.2 {{}}")
    labels.append(f"T {{@symname}} {-half} {top - 25} 0 0 0.3 0.3 {{}}")
    labels.append(f"T {{@name}} {-half} {bottom + 5} 0 0 0.2 0.2 {{}}")
    kind = ('K {type=subcircuit\nformat="@name @pinlist @symname"\n'
            'template="name=x1"\n}\n')
    return HEADER + "G {}\n" + kind + "V {}\nS {}\nE {}\n" + "\n".join(lines + pins + labels) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__, usage="%(prog)s blocks/NAME.spice [...] OUTDIR")
    parser.add_argument("sources", nargs="+", type=Path, help="blocks/NAME.spice")
    parser.add_argument("outdir", type=Path, help="directory for NAME.sch and NAME.sym")
    arguments = parser.parse_args(argv)
    try:
        blocks = [parse(source) for source in arguments.sources]
    except TypeoutError as error:
        print(f"typeout_xschem: {error}", file=sys.stderr)
        return 1
    arguments.outdir.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        (arguments.outdir / f"{block.name}.sch").write_text(schematic(block))
        (arguments.outdir / f"{block.name}.sym").write_text(symbol(block))
    return 0


if __name__ == "__main__":
    sys.exit(main())
