"""Datasheet plots from the records of a function run and a handover run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from olocomparator.records import read  # noqa: E402


def crossing(record, source, out):
    time = record["time"] * 1e6
    window = (time > 0.9) & (time < 1.6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.2), sharex=True)
    top.plot(time[window], record["col"][window], label="COL")
    top.plot(time[window], record["ramp"][window], label="RAMP")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(time[window], record["clk"][window], color="0.7", label="CLK")
    bottom.plot(time[window], record["q"][window], label="Q")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    figure.suptitle(f"Ramp crossing COL, schematic, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def handover(path, source, out):
    with open(path) as stream:
        names = stream.readline().split()
    if names != ["cm_v", "idiff_na"]:
        raise SystemExit(f"{path}: expected the columns cm_v idiff_na, found {names}")
    common_mode, current = np.loadtxt(path, skiprows=1, unpack=True)
    figure, axes = plt.subplots(figsize=(6, 2.6))
    axes.plot(common_mode, current)
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("differential current at 1 mV (nA)")
    axes.set_title(f"Preamplifier handover, schematic, {source}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("function_record")
    parser.add_argument("handover_record")
    parser.add_argument("--source", required=True, help="the run that wrote the records, for the titles")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    crossing(read(args.function_record, ["time", "clk", "col", "ramp", "q"]), args.source, Path(args.out, "function_crossing.png"))
    handover(args.handover_record, args.source, Path(args.out, "handover.png"))


if __name__ == "__main__":
    main()
