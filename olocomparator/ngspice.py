"""Plain ngspice runs of the project's decks for the command benches, under signoff's header and netlist."""

import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|undefined parameter|no such command|is not a valid|"
                   r"too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(ure)?\s+\w+\s+(\S+).*failed", re.I)
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
SEED = re.compile(r"^(\.option seed=)1\b", re.M)


class SpiceError(RuntimeError):
    """A run that gave no figures this project can use."""


def mismatch(header, seed):
    """The corner's header with the kit's mismatch switched on and the sample's own seed."""
    if seed < 1:
        raise SpiceError(f"mismatch seed {seed}: seeds start at 1")
    if header.count(MISMATCH_OFF) != 1 or len(SEED.findall(header)) != 1:
        raise SpiceError("the header has no single mismatch switch and seed to set")
    return SEED.sub(rf"\g<1>{seed}", header.replace(MISMATCH_OFF, ".param MC_MM_SWITCH=1"))


def deck(title, header, netlist, params, body):
    """A deck: title, models, cells, the run's parameters after the header's, and the project's include."""
    lines = [f"* {title}", header.rstrip(), f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f'.include "{body}"', ".end", ""]
    return "\n".join(lines)


def values(text, names):
    """The named figures that a log printed, last value of each; refuses errors, failed measures and gaps."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceError(f"ngspice: {errors[0]}")
    failed = [match[2] for match in map(FAILED_MEASURE.match, text.splitlines()) if match]
    if failed:
        raise SpiceError(f"ngspice: measure {failed[0]} failed")
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            if not NUMBER.fullmatch(match[2]):
                raise SpiceError(f"ngspice printed {match[1]} = {match[2]}, not a number")
            found[match[1].lower()] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(path, names):
    """Run one deck in its own folder; its log sits beside it."""
    path = Path(path)
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpiceError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    try:
        return values(log.read_text(), [name.lower() for name in names])
    except SpiceError as error:
        raise SpiceError(f"{error} ({log})") from None
