"""Test-mode sweeps of the model, fitted for offset and noise: the tally fit at one corner."""

import argparse
import math
import sys
from pathlib import Path

from olocomparator import fit, icarus, ngspice

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "olocomparator.sv", ROOT / "rtl" / "tally.sv", ROOT / "benches" / "tally_sweep.sv"]
TOP = "tally_sweep"
NOISE = ROOT / "benches" / "noise.inc"
CM = 0.5
APPLIED_MV = (-10.0, -5.0, 0.0, 5.0, 10.0)
SPAN_SIGMAS = 4  # each sweep spans +-4 noise sigmas about its applied offset
STEPS_PER_SIGMA = 2  # in steps of sigma / 2: 17 tallies
CLOCKS = 256
SEED = 1  # sweep i draws its noise from seed SEED + i
# The inputs are set in units of the noise: for one seed the counts, and so the noise error, are the
# same at every corner; the offset error scales with the noise.


class SweepError(RuntimeError):
    """A sweep that cannot be set up or whose printout cannot be read."""


def inputs(offset_mv, vn_uv):
    """First input, step (mV) and number of steps of the sweep about offset_mv for the noise vn_uv."""
    if not (math.isfinite(vn_uv) and vn_uv > 0):
        raise SweepError(f"noise {vn_uv} uV: the sweep needs a positive noise figure")
    sigma = vn_uv / 1e3
    return offset_mv - SPAN_SIGMAS * sigma, sigma / STEPS_PER_SIGMA, 2 * SPAN_SIGMAS * STEPS_PER_SIGMA + 1


def tallies(figures, steps):
    """(applied_mv, highs, clocks) points from the bench's applied_mv and highs lines, in pairs."""
    names = [name for name, _ in figures]
    if names != ["applied_mv", "highs"] * steps:
        raise SweepError(f"the bench printed {len(names)} figures, not {steps} applied_mv and highs pairs")
    points = []
    for (_, applied), (_, highs) in zip(figures[::2], figures[1::2]):
        if highs != int(highs) or not 0 <= highs <= CLOCKS:
            raise SweepError(f"highs = {highs:g} at {applied:g} mV: not a count of {CLOCKS} clocks")
        points.append((applied, int(highs), CLOCKS))
    return points


def run(folder, offset_mv, vn_uv, start_mv, step_mv, steps, seed, name="sweep"):
    """One tally at each of steps inputs from start_mv, on the model with the offset and noise given."""
    parameters = {"VOS_MV": repr(float(offset_mv)), "VN_UV": repr(float(vn_uv)), "START_MV": repr(float(start_mv)),
                  "STEP_MV": repr(float(step_mv)), "STEPS": int(steps), "SEED": int(seed)}
    return tallies(icarus.run(SOURCES, TOP, parameters, folder, name), steps)


def sweep(folder, offset_mv, vn_uv, seed, name="sweep"):
    """The sweep about offset_mv, its span and step from the noise."""
    return run(folder, offset_mv, vn_uv, *inputs(offset_mv, vn_uv), seed, name)


def worst(results, vn_uv):
    """Worst |fitted - applied| offset (mV) and worst |fitted - given| noise (%) of (applied_mv, Fit) pairs."""
    if not results:
        raise SweepError("no sweep fitted")
    offset = max(abs(result.offset_mv - applied) for applied, result in results)
    noise = max(abs(result.noise_uv - vn_uv) for _, result in results)
    return offset, 100 * noise / vn_uv


def noise(header, netlist, folder):
    """The input-referred noise estimate at the corner of the header, in uV rms."""
    try:
        text = Path(header).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{header}: cannot read the header: {error}") from error
    if not Path(netlist).is_file():
        raise SweepError(f"{netlist}: no netlist")
    path = Path(folder) / "noise.sp"
    path.write_text(ngspice.deck("noise estimate for the tally fit", text, Path(netlist).resolve(), {"cm": CM},
                                 NOISE))
    return ngspice.run(path, ["vn_uv"])["vn_uv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olocomparator.sweep", description=__doc__)
    parser.add_argument("--header", required=True, help="the corner's models and options")
    parser.add_argument("--netlist", required=True, help="the cells' netlist")
    parser.add_argument("--dir", required=True, help="folder of the run")
    options = parser.parse_args(argv)
    folder = Path(options.dir)
    try:
        if not folder.is_dir():
            raise SweepError(f"{folder}: no such folder")
        vn_uv = noise(options.header, options.netlist, folder)
        results, notes = [], []
        for index, applied in enumerate(APPLIED_MV):
            seed = SEED + index
            points = sweep(folder, applied, vn_uv, seed, f"sweep_{index}")
            path = folder / f"tallies_{index}.txt"
            fit.write(path, points, f"model sweep, applied offset {applied:g} mV, noise {vn_uv:.6g} uV, seed {seed}")
            result = fit.fit_points(fit.read(path))
            results.append((applied, result))
            notes.append(f"applied {applied:g} mV: fitted {result.offset_mv:.6g} mV "
                         f"(se {result.offset_se_mv:.2g}), noise {result.noise_uv:.6g} uV "
                         f"(se {result.noise_se_uv:.2g}), {path.name}")
        offset_error, noise_error = worst(results, vn_uv)
    except (SweepError, fit.FitError, icarus.IcarusError, ngspice.SpiceError) as error:
        print(f"# {error}")
        return 1
    print(f"vn_uv = {vn_uv:.6g}")
    print(f"offset_error_mv = {offset_error:.6g}")
    print(f"noise_error_pct = {noise_error:.6g}")
    for note in notes:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
