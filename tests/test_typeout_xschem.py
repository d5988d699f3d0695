"""Round trip of scripts/typeout_xschem.py through the xschem netlister."""

import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "scripts" / "typeout_xschem.py"
CASE = REPOSITORY / "tests" / "cases" / "typeout" / "inverter_nand.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEM_KIT = PDK_ROOT / "sky130A" / "libs.tech" / "xschem"
XSCHEMRC = XSCHEM_KIT / "xschemrc"


def typeout(source, outdir):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(outdir)],
                          capture_output=True, text=True, timeout=60)


def netlist(schematic, outdir, home):
    xschem = shutil.which("xschem")
    assert xschem, "xschem not on PATH"
    assert XSCHEMRC.is_file(), f"no {XSCHEMRC}"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    name = f"{schematic.stem}.spice"
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
         "--rcfile", str(XSCHEMRC), "-o", str(outdir), "-N", name, str(schematic)],
        cwd=schematic.parent, env=dict(os.environ, HOME=str(home)),
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    text = (outdir / name).read_text()
    assert "IS MISSING" not in text
    return text


def logical(text):
    """Continuations joined, `$` comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    return lines


def cell(text, name):
    """Ports and devices of subckt `name`, top form `**.subckt` included."""
    ports, devices, inside = None, {}, False
    for line in logical(text):
        if line.startswith("*") and not re.match(r"\*+\.(subckt|ends)\b", line):
            continue
        words = shlex.split(line)
        if re.fullmatch(r"\**\.subckt", words[0]) and words[1] == name:
            ports, inside = words[2:], True
        elif inside and re.fullmatch(r"\**\.ends", words[0]):
            inside = False
        elif inside and words[0][0] in "Xx":
            assignments = [word for word in words if "=" in word]
            nets = tuple(words[1:5])
            parameters = dict(word.split("=", 1) for word in assignments)
            devices[words[0]] = (nets, words[5], parameters)
    assert ports is not None, f"no subckt {name}"
    return ports, devices


def capacitors(text, name):
    """Capacitors of subckt `name` as (name, plus, minus, value)."""
    found, inside = [], False
    for line in logical(text):
        words = line.split()
        if re.fullmatch(r"\**\.subckt", words[0]) and words[1] == name:
            inside = True
        elif inside and re.fullmatch(r"\**\.ends", words[0]):
            inside = False
        elif inside and words[0][0] in "Cc":
            found.append(tuple(words[:4]))
    return found


def essentials(devices):
    return [(name, nets, model, float(parameters["W"]), float(parameters["L"]),
             int(parameters["nf"]), int(parameters.get("mult", 1)))
            for name, (nets, model, parameters) in devices.items()]


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("xschem")
    result = typeout(CASE, outdir)
    assert result.returncode == 0, result.stderr
    return outdir


def test_round_trip(typed, tmp_path):
    source_ports, source_devices = cell(CASE.read_text(), "inverter_nand")
    text = netlist(typed / "inverter_nand.sch", tmp_path, tmp_path / "home")
    ports, devices = cell(text, "inverter_nand")
    assert ports == source_ports
    assert essentials(devices) == essentials(source_devices)
    assert capacitors(text, "inverter_nand") == capacitors(CASE.read_text(), "inverter_nand")
    assert len(capacitors(text, "inverter_nand")) == 2
    for name, (_, _, parameters) in devices.items():
        for key in ("ad", "as", "pd", "ps"):
            assert key in parameters, f"{key} missing on {name}"


def test_schematic_alone_keeps_port_order(typed, tmp_path):
    alone = tmp_path / "alone"
    alone.mkdir()
    shutil.copy(typed / "inverter_nand.sch", alone)
    ports, _ = cell(netlist(alone / "inverter_nand.sch", tmp_path, tmp_path / "home"),
                    "inverter_nand")
    assert ports == cell(CASE.read_text(), "inverter_nand")[0]


def test_symbol_in_a_parent(typed, tmp_path):
    for suffix in (".sch", ".sym"):
        shutil.copy(typed / f"inverter_nand{suffix}", tmp_path)
    symbol = (tmp_path / "inverter_nand.sym").read_text()
    assert 'format="@name @pinlist @symname"' in symbol
    assert "type=subcircuit" in symbol
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\w+\}", symbol, re.M)
    source_ports = cell(CASE.read_text(), "inverter_nand")[0]
    assert [pin[4] for pin in pins] == source_ports
    lines = ["v {xschem version=3.4.5 file_version=1.2\n}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {inverter_nand.sym} 0 0 0 0 {name=x1}"]
    for x1, y1, x2, y2, port in pins:
        x, y = (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2
        end = x - 40 if x < 0 else x + 40
        lines.append(f"N {x:g} {y:g} {end:g} {y:g} {{lab=top_{port}}}")
        lines.append(f"C {{devices/iopin.sym}} {end:g} {y:g} 0 {int(x > 0)} "
                     f"{{name=p_{port} lab=top_{port}}}")
    (tmp_path / "parent.sch").write_text("\n".join(lines) + "\n")
    text = netlist(tmp_path / "parent.sch", tmp_path, tmp_path / "home")
    call = next(line for line in logical(text) if line.startswith("x1 "))
    assert call.split() == ["x1", *[f"top_{port}" for port in source_ports], "inverter_nand"]
    assert cell(text, "inverter_nand")[0] == source_ports


def test_sheet_texts(typed):
    schematic = (typed / "inverter_nand.sch").read_text()
    texts = " ".join(re.findall(r"^T \{(.*?)\} ", schematic, re.M))
    assert "Typed out by scripts/typeout_xschem.py from tests/cases/typeout/inverter_nand.spice" in texts
    for line in CASE.read_text().splitlines():
        if line.startswith("* ") and line != "* INVERTER AND NAND2":
            assert line[2:] in texts
        if " $ " in line:
            assert line.split(" $ ", 1)[1].strip() in texts
    for key in ("ad", "as", "pd", "ps"):
        assert not re.search(rf"^{key}=", schematic, re.M)


def test_pin_offsets_match_the_kit():
    specification = importlib.util.spec_from_file_location("typeout_xschem", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    for symbol, polarity in module.MODELS.values():
        text = (XSCHEM_KIT / symbol).read_text()
        pins = {name.lower(): ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
                for x1, y1, x2, y2, name in re.findall(
                    r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M)}
        assert pins == module.PIN_OFFSETS[polarity], symbol


BROKEN = {
    "unknown model": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_g5v0d10v5", "unknown model"),
    "non-MOS element": (".ends", "R1 Y VSS 10k\n.ends", "not a MOSFET"),
    "missing W": ("sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ one",
                  "sky130_fd_pr__pfet_01v8 L=0.15 nf=1 $ one", "missing W"),
    "missing node": ("XMN1 Y A VSS VSS", "XMN1 Y A VSS", "expected"),
    "garbled value": ("W=0.42 L=0.15 nf=1 $ min", "W=0.42u L=0.15 nf=1 $ min", "bad value"),
    "garbled parameter": ("nf=2 $ twice", "nf=2 fast $ twice", "expected"),
    "capacitor without value": ("Cwy Y VSS 2.5f", "Cwy Y VSS", "expected 'Cname p m value'"),
    "garbled capacitance": ("Cwy Y VSS 2.5f", "Cwy Y VSS 2.5ff", "bad value"),
    "capacitor on one net": ("Cwy Y VSS 2.5f", "Cwy Y Y 2.5f", "both plates"),
    "dangling continuation": ("* INVERTER\n", "* INVERTER\n+ W=1\n", "continuation"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_source_fails(case, tmp_path):
    old, new, message = BROKEN[case]
    text = CASE.read_text()
    assert old in text
    source = tmp_path / "inverter_nand.spice"
    source.write_text(text.replace(old, new, 1))
    result = typeout(source, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert str(source) in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_source_fails(tmp_path):
    result = typeout(tmp_path / "nothing.spice", tmp_path / "out")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out").exists()
