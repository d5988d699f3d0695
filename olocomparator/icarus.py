"""Icarus runs of the model's benches: compile with the top's parameters, run, and read what the bench printed."""

import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
END = "bench done"


class IcarusError(RuntimeError):
    """A bench that did not build or did not run to its end."""


def run(sources, top, parameters, folder, name):
    """Build and run one bench in folder; returns its printed figures, each name = number line, in order."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    build = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    build += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(build + [str(Path(source).resolve()) for source in sources], capture_output=True, text=True)
    if done.returncode:
        raise IcarusError(f"iverilog: {(done.stderr or done.stdout).strip().splitlines()[0]}")
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or END not in done.stdout.splitlines():
        raise IcarusError(f"the bench {top} did not reach its end (exit {done.returncode}); see {log}")
    return figures(done.stdout)


def figures(text):
    """Every name = number line, as (name, value) pairs; a name with no number fails."""
    found = []
    for line in text.splitlines():
        if match := VALUE.match(line):
            if not NUMBER.fullmatch(match[2]):
                raise IcarusError(f"the bench printed {match[1]} = {match[2]}, not a number")
            found.append((match[1], float(match[2])))
    return found
