"""Datasheet plots from the run folders of one `signoff run` of signoff/olocomparator.toml."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olocomparator import fit  # noqa: E402
from olocomparator.records import read  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def printed(path):
    """The name = number lines of a run's log, last value of each."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing; plots come from a whole signoff run")
    return {name: float(value) for name, value in PRINTED.findall(path.read_text())}


def rows(spec, name):
    """(where, value) of one row in the run's values.csv."""
    with open(spec / "values.csv") as stream:
        found = [(row["where"], float(row["value"])) for row in csv.DictReader(stream) if row["row"] == name]
    if not found:
        raise SystemExit(f"{spec / 'values.csv'}: no row {name}")
    return found


def delay(spec, source, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3))
    overdrive = np.logspace(0, math.log10(50), 50)
    for corner in CORNERS:
        figures = printed(spec / "model" / f"{corner}_cm_0.5" / "command.log")
        line, = left.plot(overdrive, figures["t0_ns"] + figures["tau_ns"] * np.log(1 / overdrive), lw=1, label=corner)
        left.plot([1, 5, 50], [figures[f"tcq_{mv}mv_ns"] for mv in (1, 5, 50)], "o", ms=4, color=line.get_color())
    left.set_xscale("log")
    left.set_xlabel("overdrive (mV)")
    left.set_ylabel("clock to Q (ns)")
    left.set_title("cm 0.5: transistors (dots), model (lines)", fontsize=8)
    left.legend(fontsize=7, loc="upper right")
    for corner in CORNERS:
        points = sorted((float(where.split("cm=")[1]), value) for where, value in rows(spec, "delay") if where.split()[0] == corner)
        right.plot(*zip(*points), "o-", ms=3, label=corner)
    right.axhline(15, color="0.5", ls="--", lw=1)
    right.set_xlabel("common mode, share of the input range")
    right.set_title("1 mV from the trip point, transistors", fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Clock-to-output delay, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def offset(spec, source, out):
    figure, axes = plt.subplots(figsize=(6, 2.8))
    for folder in sorted((spec / "offset").glob("tt_cm_*_sample_1")):
        cm = folder.name.split("_cm_")[1].removesuffix("_sample_1")
        samples = [printed(run / "run.log").get("vos_mv") for run in sorted((spec / "offset").glob(f"tt_cm_{cm}_sample_*"))]
        samples = [value for value in samples if value is not None]
        axes.hist(samples, bins=np.arange(-130, 131, 10), histtype="step", lw=1.2,
                  label=f"cm {cm}: sigma {np.std(samples, ddof=1):.1f} mV, {len(samples)} samples")
    axes.set_xlabel("trip point (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Offset from mismatch at tt, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def cycle(spec, source, out):
    record = read(spec / "preamp_current" / "tt" / "preamp_cm0.5.dat", ["time", "clk", "en", "i_vdda"])
    time = record["time"] * 1e9
    window = (time > 95) & (time < 160)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.4), sharex=True)
    top.plot(time[window], record["clk"][window], color="0.6", label="CLK")
    top.plot(time[window], record["en"][window], label="EN")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(time[window], 1e6 * record["i_vdda"][window])
    bottom.set_ylim(-5, 60)
    bottom.set_ylabel("I(VDDA) (uA)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Preamplifier supply through one 1 mV decision, tt, cm 0.5, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def kickback(spec, source, out):
    where, peak = max(rows(spec, "kickback"), key=lambda row: row[1])
    corner, vcm = where.split()[0], where.split("vcm=")[1]
    record = read(spec / "kickback" / f"{corner}_vcm_{vcm}" / "kickback1.dat", ["time", "clk", "col_mv", "ramp_mv"])
    time = record["time"] * 1e9
    window = (time > 895) & (time < 1100)
    figure, axes = plt.subplots(figsize=(6, 2.8))
    axes.plot(time[window], record["col_mv"][window], label="COL")
    axes.plot(time[window], record["ramp_mv"][window], label="RAMP")
    axes.plot(time[window], record["clk"][window], color="0.7", lw=0.8, label="CLK (V)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("pin less its source (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Kickback, worst point {corner} at {vcm} V: {peak:.2f} mV, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def tally(spec, source, out):
    figure, axes = plt.subplots(figsize=(6, 2.8))
    for path in sorted((spec / "fit" / "tt").glob("tallies_*.txt")):
        points = fit.read(path)
        found = fit.fit_points(points)
        applied, highs, clocks = (np.array(column) for column in zip(*points))
        line, = axes.plot(applied, highs, "o", ms=3)
        grid = np.linspace(applied.min(), applied.max(), 200)
        z = (grid - found.offset_mv) / (found.noise_uv / 1e3)
        axes.plot(grid, clocks[0] * np.exp(fit.log_cdf(z)), color=line.get_color(), lw=1,
                  label=f"{found.offset_mv:+.2f} mV, {found.noise_uv:.0f} uV")
    axes.set_xlabel("TPA - TPB (mV)")
    axes.set_ylabel("highs of 256")
    axes.legend(fontsize=7, title="fitted offset, noise", title_fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title(f"Test-mode tallies on the model at tt and their probit fits, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def crossing(spec, source, out):
    record = read(spec / "function" / "tt" / "function.dat", ["time", "clk", "col", "ramp", "q"])
    time = record["time"] * 1e6
    window = (time > 0.9) & (time < 1.6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.2), sharex=True)
    top.plot(time[window], record["col"][window], label="COL")
    top.plot(time[window], record["ramp"][window], label="RAMP")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7)
    bottom.plot(time[window], record["clk"][window], color="0.7", label="CLK")
    bottom.plot(time[window], record["q"][window], label="Q")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Ramp crossing COL, tt, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the folder of one signoff run, such as build/signoff/olocomparator")
    parser.add_argument("--source", required=True, help="the run, for the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    for name, plot in (("delay", delay), ("offset_histogram", offset), ("apc_cycle", cycle), ("kickback", kickback),
                       ("tally_fit", tally), ("function_crossing", crossing)):
        plot(spec, args.source, Path(args.out, f"{name}.png"))


if __name__ == "__main__":
    main()
