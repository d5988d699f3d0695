"""Icarus runs of the model's benches: compile with the top's parameters, run, and read what the bench printed."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
END = "bench done"


class IcarusError(RuntimeError):
    """A bench that did not build or did not run to its end."""


def run(sources, top, parameters, folder, name, defines=()):
    """Build and run one bench in folder; returns its printed figures, each name = number line, in order.
    defines are NAME or NAME=VALUE macros for every source, as for a cell library's models."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    build = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    build += [f"-D{define}" for define in defines]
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


def main(argv=None):
    """Command benches: run one bench and print its figures; exit 1 if it failed or left one out."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="the bench's top module")
    parser.add_argument("--dir", required=True, help="folder for the image and the log")
    parser.add_argument("--expect", required=True, metavar="NAME,...", help="figures the bench must print")
    parser.add_argument("--define", action="append", default=[], metavar="NAME[=VALUE]",
                        help="a macro for every source; may be repeated")
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    try:
        if bad := [d for d in args.define if not re.fullmatch(r"[A-Za-z_]\w*(=\S+)?", d)]:
            raise IcarusError(f"{bad[0]!r} is not NAME or NAME=VALUE")
        found = run(args.sources, args.top, {}, args.dir, args.top, args.define)
    except IcarusError as error:
        print(f"{args.top}: {error}", file=sys.stderr)
        return 1
    names = [name for name, _ in found]
    if missing := [name for name in args.expect.split(",") if name not in names]:
        print(f"{args.top}: printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
