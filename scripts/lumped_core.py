#!/usr/bin/env python3
"""The drawn core as its schematic's devices with the layout's junctions and wiring.

Reads Magic's flat extraction of a cell and the cell's schematic netlist, and writes one flat
subcircuit with the schematic's devices under dotted names (Xpre.XMN1A, net xpre.s1), so that
probes written for the schematic resolve in it. Each device keeps its schematic parameters but
takes the geometry of its drain and source from the layout:

    group = (model, L, gate, bulk, {drain, source})    on both sides
    A(group, net) = sum over the group's layout fingers of the area on that net
    ad(device) = A(group, drain) * W(device) / sum over the group's schematic devices of W * m

and likewise as, pd and ps; the diffusion squares nrd and nrs as conductances 1/nr in parallel,
shared the same way, so a device has none where Magic gives none (Magic's sky130 extraction gives
none, and the schematic's estimate of 0.29 um / W adds some 450 Ohm to a 0.42 um finger, which made
the latch's delays 3 % slower than on Magic's netlist). A group's layout and schematic widths agree
within 1 %. Layout fingers in no group must be shorted dummies: those wholly on supplies are
dropped, the others kept as drawn, since they load a signal net. Every wiring capacitor is kept,
on renamed nets.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "scripts/lumped_core.py"
SUPPLIES = frozenset({"vdda", "vssa", "vddd", "vssd"})
JUNCTIONS = ("ad", "as", "pd", "ps")
SQUARES = ("nrd", "nrs")  # diffusion squares, in series with drain and source
WIDTH_TOLERANCE = 0.01
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NET = re.compile(r"[^\s=(){}'\",]+$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)


class LumpError(Exception):
    pass


@dataclass
class Line:
    path: Path
    number: int
    words: list

    def where(self):
        return f"{self.path}:{self.number}"


@dataclass
class Mos:
    """A MOS device: nets d g s b, model, parameters in their order (names as written)."""
    name: str
    nets: list
    model: str
    parameters: list
    line: Line

    def value(self, key, default=None):
        for name, text in self.parameters:
            if name.lower() == key:
                return number(text, self.line, name)
        if default is None:
            raise LumpError(f"{self.line.where()}: {self.name} has no {key}")
        return default

    @property
    def width(self):
        """Width times m, the only parameter that multiplies."""
        return self.value("w") * self.value("m", 1.0)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def number(text, line, what):
    match = NUMBER.match(text.strip("'\"{} "))
    if not match:
        raise LumpError(f"{line.where()}: {what}={text} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise LumpError(f"{line.where()}: {what}={text} is not a finite number")
    return value


def split_words(text, where):
    """Words of a SPICE line; a quoted or braced value stays one word, 'a = b' becomes 'a=b'."""
    words, word, closer = [], "", None
    for char in text:
        if closer:
            word += char
            if char == closer:
                closer = None
        elif char in "'\"":
            word, closer = word + char, char
        elif char == "{":
            word, closer = word + char, "}"
        elif char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if closer:
        raise LumpError(f"{where}: unbalanced {closer}")
    if word:
        words.append(word)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def read_lines(path):
    """Logical lines of a SPICE file: continuations joined, comments and blank lines dropped."""
    path = Path(path)
    if not path.is_file():
        raise LumpError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise LumpError(f"{path}: empty")
    lines, pending = [], None
    for index, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if pending is None:
                raise LumpError(f"{path}:{index}: continuation with no line before it")
            pending[1] += " " + stripped[1:]
            continue
        if pending is not None:
            lines.append(pending)
            pending = None
        if not stripped or stripped.startswith("*"):
            continue
        pending = [index, stripped]
    if pending is not None:
        lines.append(pending)
    return [Line(path, index, split_words(text, f"{path}:{index}")) for index, text in lines]


def parse_mos(line):
    """X name d g s b model key=value ..."""
    words = line.words
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if len(positional) != 6 or words[:6] != positional:
        raise LumpError(f"{line.where()}: a MOS device needs name, four nets, model, then parameters")
    pairs = []
    for word in parameters:
        key, _, value = word.partition("=")
        if not key or not value:
            raise LumpError(f"{line.where()}: parameter '{word}' has no name or no value")
        pairs.append((key, value))
    for net in positional[1:5]:
        if not NET.match(net):
            raise LumpError(f"{line.where()}: '{net}' is no net name")
    return Mos(positional[0], positional[1:5], positional[5], pairs, line)


def read_netlist(path):
    """Subcircuits of a netlist, each with its element lines in order."""
    subckts, current = {}, None
    for line in read_lines(path):
        head = line.words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise LumpError(f"{line.where()}: .subckt inside {current.name}")
            if len(line.words) < 2 or any("=" in word for word in line.words):
                raise LumpError(f"{line.where()}: a .subckt line needs a name and plain ports")
            current = Subckt(line.words[1], line.words[2:])
            if current.name.lower() in subckts:
                raise LumpError(f"{line.where()}: subckt {current.name} defined twice")
            subckts[current.name.lower()] = current
        elif head == ".ends":
            if current is None:
                raise LumpError(f"{line.where()}: .ends with no .subckt")
            current = None
        elif head == ".end":
            break
        elif current is None:
            raise LumpError(f"{line.where()}: '{line.words[0]}' outside a subcircuit")
        elif head[0] in "xc":
            current.elements.append(line)
        else:
            raise LumpError(f"{line.where()}: cannot lump '{line.words[0]}'")
    if current is not None:
        raise LumpError(f"{path}: subckt {current.name} has no .ends")
    return subckts


# ---- The schematic, flattened -----------------------------------------------------------------

def flatten(subckts, cell):
    """Devices of `cell` with dotted names and nets; the set of its nets."""
    if cell.lower() not in subckts:
        raise LumpError(f"the schematic has no subckt {cell}")
    top = subckts[cell.lower()]
    devices, nets = [], {port.lower(): port for port in top.ports}  # lower case: first spelling

    def walk(subckt, prefix, netprefix, binding, depth):
        if depth > 20:
            raise LumpError(f"subckt {subckt.name} nests too deep")
        for line in subckt.elements:
            if line.words[0][0] in "Cc":
                raise LumpError(f"{line.where()}: a capacitor in the schematic; the layout's wiring stands for it")
            positional = [word for word in line.words if "=" not in word]
            target = positional[-1].lower()

            def net(name):
                if name.lower() in binding:
                    return binding[name.lower()]
                if name.lower() in ("0", "gnd"):
                    raise LumpError(f"{line.where()}: global net '{name}' inside {cell}")
                flat = netprefix + name.lower() if netprefix else name
                return nets.setdefault(flat.lower(), flat)

            if target in subckts:
                child = subckts[target]
                if any("=" in word for word in line.words):
                    raise LumpError(f"{line.where()}: parameters on a subcircuit instance")
                actual = positional[1:-1]
                if len(actual) != len(child.ports):
                    raise LumpError(f"{line.where()}: {len(actual)} nets for {len(child.ports)} ports of {child.name}")
                inner = {port.lower(): net(name) for port, name in zip(child.ports, actual)}
                walk(child, f"{prefix}{positional[0]}.", f"{netprefix}{positional[0].lower()}.",
                     inner, depth + 1)
            elif MOS_MODEL.match(positional[-1]):
                device = parse_mos(line)
                device.name = prefix + device.name
                device.nets = [net(name) for name in device.nets]
                for key in ("w", "l"):
                    if device.value(key) <= 0:
                        raise LumpError(f"{line.where()}: {device.name} has {key} <= 0")
                devices.append(device)
            else:
                raise LumpError(f"{line.where()}: no subckt or MOS model '{positional[-1]}'")

    walk(top, "", "", {port.lower(): port for port in top.ports}, 0)
    seen = set()
    for device in devices:
        if device.name.lower() in seen:
            raise LumpError(f"{device.line.where()}: two devices named {device.name}")
        seen.add(device.name.lower())
    return top, devices, list(nets.values())


def magic_names(nets):
    """Magic's name of each flattened net (x1.n becomes x1_n), compared in lower case."""
    names = {}
    for name in nets:
        key = name.replace(".", "_").lower()
        if key in names:
            raise LumpError(f"schematic nets {names[key]} and {name} would both be Magic's {key}")
        names[key] = name
    return names


# ---- Magic's netlist ----------------------------------------------------------------------------

def read_magic(path, cell):
    subckts = read_netlist(path)
    if cell.lower() not in subckts:
        raise LumpError(f"{path}: no subckt {cell}")
    if len(subckts) != 1:
        raise LumpError(f"{path}: more than one subckt; Magic's netlist is flat")
    top = subckts[cell.lower()]
    devices, capacitors = [], []
    for line in top.elements:
        if line.words[0][0] in "Xx":
            device = parse_mos(line)
            if not MOS_MODEL.match(device.model):
                raise LumpError(f"{line.where()}: no MOS model '{device.model}'")
            for key in ("w", "l") + JUNCTIONS + SQUARES:
                value = device.value(key, 0.0 if key in SQUARES else None)
                if value < 0 or (key in ("w", "l") and value == 0):
                    raise LumpError(f"{line.where()}: {device.name} has {key} out of range")
            devices.append(device)
        else:
            if len(line.words) != 4 or not all(NET.match(net) for net in line.words[1:3]):
                raise LumpError(f"{line.where()}: a capacitor needs name, two nets and a value")
            value = number(line.words[3], line, line.words[0])
            if not value > 0:
                raise LumpError(f"{line.where()}: capacitor {line.words[0]} of {line.words[3]}")
            capacitors.append((line.words[0], line.words[1], line.words[2], value, line.words[3]))
    return top, devices, capacitors


# ---- Grouping and sharing -----------------------------------------------------------------------

def group_key(model, length, d, g, s, b):
    """Nets in Magic's lower-case form; L to 0.1 nm."""
    return (model.lower(), round(length * 1e4), g, b, tuple(sorted((d, s))))


def describe(key):
    model, length, g, b, (n1, n2) = key
    return f"{model} L={length / 1e4:g} gate {g} bulk {b} between {n1} and {n2}"


def lump(magic_path, schematic_path, cell="core"):
    """The lumped netlist's text and a summary of what was done."""
    schematic = read_netlist(schematic_path)
    top, sch_devices, sch_nets = flatten(schematic, cell)
    names = magic_names(sch_nets)
    magic_top, magic_devices, capacitors = read_magic(magic_path, cell)
    if [port.lower() for port in magic_top.ports] != [port.lower() for port in top.ports]:
        raise LumpError(f"ports differ: Magic {' '.join(magic_top.ports)}, schematic {' '.join(top.ports)}")

    def sch_key(device):
        d, g, s, b = (names_back[name] for name in device.nets)
        return group_key(device.model, device.value("l"), d, g, s, b)

    names_back = {name: key for key, name in names.items()}
    groups = {}
    for device in sch_devices:
        groups.setdefault(sch_key(device), ([], []))[0].append(device)
    for device in magic_devices:
        d, g, s, b = (net.lower() for net in device.nets)
        key = group_key(device.model, device.value("l"), d, g, s, b)
        groups.setdefault(key, ([], []))[1].append(device)

    shares, kept, dropped = {}, [], []
    for key, (sch, lay) in groups.items():
        if not lay:
            raise LumpError(f"no layout device for {', '.join(d.name for d in sch)}: {describe(key)}")
        if not sch:
            for device in lay:
                d, g, s, b = (net.lower() for net in device.nets)
                if d != s:
                    raise LumpError(f"{device.line.where()}: layout device {device.name} ({describe(key)}) "
                                    "matches no schematic device and is no shorted dummy")
                (dropped if {d, g, s} <= SUPPLIES else kept).append(device)
            continue
        sch_width = sum(device.width for device in sch)
        lay_width = sum(device.width for device in lay)
        if abs(lay_width - sch_width) > WIDTH_TOLERANCE * sch_width:
            raise LumpError(f"W of {describe(key)}: layout {lay_width:g}, schematic {sch_width:g} "
                            f"({', '.join(d.name for d in sch)})")
        # on each terminal net, whichever side Magic called drain: area and perimeter summed, and
        # the diffusion squares' conductance 1/nrd summed over fingers in parallel (none: infinite)
        junction = {}
        for device in lay:
            d, _, s, _ = (net.lower() for net in device.nets)
            for net, side in ((d, "d"), (s, "s")):
                total = junction.setdefault(net, {"a": 0.0, "p": 0.0, "g": 0.0})
                total["a"] += device.value("a" + side)
                total["p"] += device.value("p" + side)
                squares = device.value("nr" + side, 0.0)
                total["g"] += math.inf if squares == 0 else 1 / squares
        for device in sch:
            d, _, s, _ = (names_back[name] for name in device.nets)
            # per instance: the device's part of W*m, divided again by m; both sides on one net halve it
            fraction = device.value("w") / sch_width * (0.5 if d == s else 1.0)
            share = {}
            for net, side in ((d, "d"), (s, "s")):
                share["a" + side] = junction[net]["a"] * fraction
                share["p" + side] = junction[net]["p"] * fraction
                conductance = junction[net]["g"] * fraction
                share["nr" + side] = 0.0 if math.isinf(conductance) else 1 / conductance
            shares[device.name] = share

    def rename(net):
        return names.get(net.lower(), net)

    layout_only = sorted({net for device in magic_devices for net in device.nets
                          if net.lower() not in names} |
                         {net for _, a, b, _, _ in capacitors for net in (a, b)
                          if net.lower() not in names})
    taken = {device.name.lower() for device in sch_devices}
    for name in [device.name for device in kept] + [c[0] for c in capacitors]:
        if name.lower() in taken:
            raise LumpError(f"layout element {name} has a schematic device's name")
        taken.add(name.lower())

    out = [f"* {cell}: written by {SCRIPT} from Magic's extraction and the schematic; generated, not hand-written",
           f"* Magic's netlist {magic_path}, schematic {schematic_path}",
           "* The schematic's devices under dotted names, with the layout's junction areas, perimeters and",
           "* diffusion squares (none where Magic gives none) shared by width; dummies on signal nets and",
           "* every wiring capacitor as Magic drew them",
           f".subckt {top.name} {' '.join(top.ports)}",
           "* SCHEMATIC DEVICES, JUNCTIONS FROM THE LAYOUT"]
    for device in sch_devices:
        # the terminals' geometry from the layout: squares only where the layout has them
        share = shares[device.name]
        words = [device.name, *device.nets, device.model]
        for key, value in device.parameters:
            if key.lower() in JUNCTIONS + SQUARES:
                if key.lower() in SQUARES and share[key.lower()] == 0:
                    continue
                value = f"{share[key.lower()]:.6g}"
            words.append(f"{key}={value}")
        present = {key.lower() for key, _ in device.parameters}
        words += [f"{key}={share[key]:.6g}" for key in JUNCTIONS + SQUARES
                  if key not in present and not (key in SQUARES and share[key] == 0)]
        out.append(" ".join(words))
    out.append("* DUMMIES ON SIGNAL NETS, AS DRAWN")
    for device in kept:
        words = [device.name, *(rename(net) for net in device.nets), device.model]
        out.append(" ".join(words + [f"{key}={value}" for key, value in device.parameters]))
    out.append("* WIRING CAPACITORS")
    for name, a, b, _, text in capacitors:
        out.append(f"{name} {rename(a)} {rename(b)} {text}")
    out.append(f".ends {top.name}")
    summary = {"devices": len(sch_devices), "groups": sum(1 for s, l in groups.values() if s),
               "fingers": len(magic_devices), "dropped": len(dropped), "kept": len(kept),
               "layout_only": len(layout_only), "capacitors": len(capacitors),
               "capacitance_ff": sum(c[3] for c in capacitors) * 1e15}
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", help="Magic's flat netlist of the cell (signoff extract)")
    parser.add_argument("schematic", help="the cell's schematic netlist with its subcircuits")
    parser.add_argument("output", help="the lumped netlist to write")
    parser.add_argument("--cell", default="core", help="the cell's subckt name (default core)")
    args = parser.parse_args(argv)
    try:
        text, summary = lump(args.magic, args.schematic, args.cell)
    except LumpError as error:
        print(f"lumped_core: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    print(f"lumped_core: {summary['devices']} schematic devices in {summary['groups']} groups "
          f"from {summary['fingers']} layout devices; dummies dropped {summary['dropped']}, "
          f"kept {summary['kept']}; {summary['layout_only']} layout-only nets; "
          f"{summary['capacitors']} capacitors, {summary['capacitance_ff']:.3f} fF; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
