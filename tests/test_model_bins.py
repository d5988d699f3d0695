"""Every device size of blocks/ inside the model bins of both of the kit's SPICE libraries.

Each block's distinct devices (model, W, L) are instantiated in a small deck, and ngspice finds an
operating point with libs.tech/combined and with libs.tech/ngspice at tt; a size outside a
library's bins stops ngspice with "could not find a valid modelname".
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "model_bins"
BLOCKS = sorted((REPOSITORY / "blocks").glob("*.spice"))
LIBRARIES = ("combined", "ngspice")
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+(.*?)(\$.*)?$", re.I)


def devices(path):
    """Distinct (model, W, L) of the MOSFET lines of a block file; an unreadable size fails."""
    found = set()
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match[2]))
        try:
            found.add((match[1], float(values["W"]), float(values["L"])))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: no W or L in: {line}") from error
    if not found:
        raise ValueError(f"{path}: no MOSFET lines")
    return sorted(found)


def deck(library, sizes):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* model bins of {library}", f".lib {root}/sky130A/libs.tech/{library}/sky130.lib.spice tt",
             "vd d 0 0.9", "vg g 0 0.9"]
    for k, (model, width, length) in enumerate(sizes):
        lines.append(f"Xm{k} d g 0 0 {model} W={width} L={length} nf=1")
    lines += [".control", "op", "print v(d)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(library, sizes, folder):
    """ngspice's exit code and output on the deck; no ngspice fails."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = Path(folder) / f"{library}.sp"
    path.write_text(deck(library, sizes))
    result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=600, cwd=folder)
    return result.returncode, result.stdout + result.stderr


def in_bins(library, sizes, folder):
    code, output = run(library, sizes, folder)
    return code == 0 and "could not find a valid modelname" not in output and re.search(r"v\(d\)\s*=", output) is not None


@pytest.mark.parametrize("library", LIBRARIES)
def test_block_devices_in_bins(library, tmp_path):
    """All blocks' devices in one deck a library: loading the kit's models takes most of a run."""
    assert len(BLOCKS) == 6, "blocks/ should hold the six leaves"
    sizes = sorted({size for block in BLOCKS for size in devices(block)})
    code, output = run(library, sizes, tmp_path)
    assert "could not find a valid modelname" not in output, f"a device lies outside the bins of libs.tech/{library}"
    assert code == 0 and re.search(r"v\(d\)\s*=", output), f"ngspice failed on libs.tech/{library}:\n{output[-2000:]}"


def test_known_sizes(tmp_path):
    """A 220 um unit is outside libs.tech/ngspice's bins; the same area as ten 22 um units is inside."""
    wide = devices(CASES / "too_wide.spice")
    assert wide == [("sky130_fd_pr__nfet_01v8", 220.0, 12.0)]
    assert not in_bins("ngspice", wide, tmp_path)
    split = devices(CASES / "in_bins.spice")
    assert ("sky130_fd_pr__nfet_01v8", 22.0, 12.0) in split
    assert in_bins("ngspice", split, tmp_path)


def test_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 W=2u0 L=1 nf=1 $ garbled width\n")
    with pytest.raises(ValueError):
        devices(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("* no devices\n")
    with pytest.raises(ValueError):
        devices(empty)
    with pytest.raises(FileNotFoundError):
        devices(tmp_path / "missing.spice")
