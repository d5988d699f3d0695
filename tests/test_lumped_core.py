"""scripts/lumped_core.py on a small stage whose lumped junctions are known by hand."""

import shlex
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
SCRIPT = REPOSITORY / "scripts" / "lumped_core.py"
CASES = REPOSITORY / "tests" / "cases" / "lumped"
MAGIC = CASES / "magic.spice"
SCHEMATIC = CASES / "schematic.spice"

# ad, as, pd, ps of each schematic device, summed from the layout's fingers per net and shared by W:
# XMN1 takes both fingers, one with drain and source swapped; XMP1 and XMP2 (drain and source the
# other way round) share 1:3; XMN2 at m = 2 takes half of its group per instance. Those with two
# fingers would be wrong by a factor of 2 if not summed, and by an exchange if summed per side
EXPECTED = {
    "Xs.XMN1": {"ad": 0.3, "as": 0.8, "pd": 2.6, "ps": 5.6},
    "Xs.XMP1": {"ad": 0.3, "as": 0.2, "pd": 1.5, "ps": 1.0},
    "Xs.XMP2": {"ad": 0.6, "as": 0.9, "pd": 3.0, "ps": 4.5},
    "Xs.XMN2": {"ad": 0.2, "as": 0.3, "pd": 2.0, "ps": 2.5},
    "Xs.XMP3": {"ad": 0.15, "as": 0.25, "pd": 1.3, "ps": 1.5},
    "XMB": {"ad": 0.07, "as": 0.09, "pd": 1.1, "ps": 1.2},
}
NETS = {
    "Xs.XMN1": ["xs.x", "A", "VSSD", "VSSD"],
    "Xs.XMP1": ["xs.x", "A", "VDDD", "VDDD"],
    "Xs.XMP2": ["VDDD", "A", "xs.x", "VDDD"],
    "Xs.XMN2": ["MID", "xs.x", "VSSD", "VSSD"],
    "Xs.XMP3": ["MID", "xs.x", "VDDD", "VDDD"],
    "XMB": ["Y", "MID", "VSSD", "VSSD"],
}


def run(magic, schematic, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(magic), str(schematic), str(output)],
                          capture_output=True, text=True, timeout=60)


def refused(tmp_path, magic, schematic):
    """Standard error of a run that must fail and write nothing."""
    output = tmp_path / "out.spice"
    result = run(magic, schematic, output)
    assert result.returncode != 0
    assert not output.exists()
    return result.stderr


def elements(path):
    """Port line and element lines of the written subcircuit, by name."""
    ports, found = None, {}
    for line in path.read_text().splitlines():
        if not line or line.startswith("*"):
            continue
        words = shlex.split(line)
        if words[0] == ".subckt":
            ports = words[1:]
        elif words[0] != ".ends":
            found[words[0]] = words[1:]
    return ports, found


def parameters(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def changed(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture
def lumped(tmp_path):
    output = tmp_path / "core_lumped.spice"
    result = run(MAGIC, SCHEMATIC, output)
    assert result.returncode == 0, result.stderr
    return output, result.stdout


def test_names_nets_and_header(lumped):
    output, _ = lumped
    text = output.read_text()
    assert "written by scripts/lumped_core.py" in text and "generated, not hand-written" in text
    ports, found = elements(output)
    assert ports == ["core", "VDDD", "VSSD", "A", "Y"]
    for name, nets in NETS.items():
        assert found[name][:4] == nets, name
        assert found[name][4] == "sky130_fd_pr__" + ("pfet_01v8" if "XMP" in name else "nfet_01v8")


def test_schematic_parameters_kept_but_its_squares(lumped):
    output, _ = lumped
    _, found = elements(output)
    xmn1 = parameters(found["Xs.XMN1"])
    assert (xmn1["L"], xmn1["W"], xmn1["nf"], xmn1["m"], xmn1["sa"]) == ("0.15", "2", "2", "1", "0")
    assert parameters(found["Xs.XMN2"])["m"] == "2"
    # the layout gives no diffusion squares, so neither does the lumped netlist
    assert not any("nrd" in parameters(words) or "nrs" in parameters(words) for words in found.values())


def test_layout_squares_in_parallel_shared_by_width(tmp_path):
    # pull-up fingers with squares: on xs_x 0.5 and 0.25 in parallel, on VDDD 0.4 and 1
    magic = changed(tmp_path, MAGIC, "ps=3 w=2 l=0.15", "ps=3 w=2 l=0.15 nrd=0.5 nrs=0.4")
    magic = changed(tmp_path, magic, "ps=4 w=2 l=0.15", "ps=4 w=2 l=0.15 nrd=1 nrs=0.25")
    output = tmp_path / "out.spice"
    assert run(magic, SCHEMATIC, output).returncode == 0
    _, found = elements(output)
    xmp1, xmp2 = parameters(found["Xs.XMP1"]), parameters(found["Xs.XMP2"])
    # conductance 6 on xs.x and 3.5 on VDDD over W 4: XMP1 (W 1) drains to xs.x, XMP2 (W 3) to VDDD
    assert float(xmp1["nrd"]) == pytest.approx(4 / 6, rel=1e-4)
    assert float(xmp1["nrs"]) == pytest.approx(4 / 3.5, rel=1e-4)
    assert float(xmp2["nrd"]) == pytest.approx(4 / 10.5, rel=1e-4)
    assert float(xmp2["nrs"]) == pytest.approx(4 / 18, rel=1e-4)
    assert "nrd" not in parameters(found["Xs.XMN1"])


def test_junctions_summed_per_net_and_shared_by_width(lumped):
    output, _ = lumped
    _, found = elements(output)
    for name, junctions in EXPECTED.items():
        values = parameters(found[name])
        for key, expected in junctions.items():
            assert float(values[key]) == pytest.approx(expected, rel=1e-4), (name, key)


def test_dummies_dropped_on_supplies_and_kept_on_signal_nets(lumped):
    output, stdout = lumped
    _, found = elements(output)
    assert "X8" not in found
    assert found["X9"][:5] == ["xs.x", "VDDD", "xs.x", "VDDD", "sky130_fd_pr__pfet_01v8"]
    assert parameters(found["X9"]) == {"ad": "0.1", "pd": "1", "as": "0.7", "ps": "4", "w": "1", "l": "0.15"}
    assert "dropped 1, kept 1" in stdout
    assert "1 layout-only nets" in stdout


def test_capacitors_on_renamed_nets(lumped):
    output, stdout = lumped
    _, found = elements(output)
    capacitors = {name: words for name, words in found.items() if name.startswith("C")}
    assert capacitors == {"Cw0": ["xs.x", "VSSD", "1.5e-15"], "Cw1": ["MID", "Y", "2e-16"],
                          "Cw2": ["A", "xs.x", "3e-16"], "Cw3": ["a_10_20#", "VSSD", "5e-16"]}
    assert "4 capacitors, 2.500 fF" in stdout


def test_width_within_one_percent_passes(tmp_path):
    magic = changed(tmp_path, MAGIC, "ps=4 w=2 l=0.15", "ps=4 w=2.03 l=0.15")
    assert run(magic, SCHEMATIC, tmp_path / "out.spice").returncode == 0


def test_width_mismatch_fails(tmp_path):
    magic = changed(tmp_path, MAGIC, "ps=4 w=2 l=0.15", "ps=4 w=2.1 l=0.15")
    stderr = refused(tmp_path, magic, SCHEMATIC)
    assert "W of" in stderr and "layout 4.1, schematic 4" in stderr


def test_schematic_device_without_layout_fails(tmp_path):
    magic = changed(tmp_path, MAGIC, "X7 Y mid", "X7 Y A")
    assert "no layout device for XMB" in refused(tmp_path, magic, SCHEMATIC)


def test_layout_device_that_is_no_dummy_fails(tmp_path):
    magic = changed(tmp_path, MAGIC, "X9 xs_x VDDD xs_x", "X9 xs_x VDDD mid")
    stderr = refused(tmp_path, magic, SCHEMATIC)
    assert "X9" in stderr and "no shorted dummy" in stderr


@pytest.mark.parametrize("old, new", [
    ("X7 Y mid VSSD VSSD sky130_fd_pr__nfet_01v8 ad=0.07", "X7 Y mid VSSD sky130_fd_pr__nfet_01v8 ad=0.07"),
    ("ad=0.07 pd=1.1", "ad= pd=1.1"),
    ("ad=0.07 pd=1.1", "ad=0.07x pd=1.1"),
    ("Cw1 mid Y 2e-16", "Cw1 mid Y"),
    ("Cw1 mid Y 2e-16", "Cw1 mid Y twenty"),
    ("Cw1 mid Y 2e-16", "Cw1 mid Y -2e-16"),
    ("Cw1 mid Y 2e-16", "R1 mid Y 20"),
    ("ps=1.2 w=0.42", "ps=1.2 w='0.42"),
])
def test_garbled_magic_line_fails(tmp_path, old, new):
    stderr = refused(tmp_path, changed(tmp_path, MAGIC, old, new), SCHEMATIC)
    assert "magic.spice:" in stderr
    assert len(stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("old, new", [
    ("Xs VDDD VSSD A MID stage", "Xs VDDD VSSD A stage"),
    ("Xs VDDD VSSD A MID stage", "Xs VDDD VSSD A MID stages"),
    ("L=0.15 W=0.42", "L=0.15 W=wide"),
    ("XMP3 OUT X VDDD VDDD", "+ XMP3 OUT X VDDD VDDD"),
])
def test_garbled_schematic_line_fails(tmp_path, old, new):
    assert "schematic.spice" in refused(tmp_path, MAGIC, changed(tmp_path, SCHEMATIC, old, new))


def test_nets_that_meet_in_magic_names_fail(tmp_path):
    stderr = refused(tmp_path, MAGIC, changed(tmp_path, SCHEMATIC, "XMB Y MID VSSD", "XMB Y xs_x VSSD"))
    assert "xs.x and xs_x" in stderr or "xs_x and xs.x" in stderr


@pytest.mark.parametrize("which", ["magic", "schematic"])
def test_missing_or_empty_input_fails(tmp_path, which):
    missing = tmp_path / "missing.spice"
    empty = tmp_path / "empty.spice"
    empty.write_text("\n")
    for path in (missing, empty):
        inputs = (path, SCHEMATIC) if which == "magic" else (MAGIC, path)
        assert str(path) in refused(tmp_path, *inputs)
