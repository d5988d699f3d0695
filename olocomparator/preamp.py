"""Preamplifier supply current left on after the outputs split, as a share of its evaluation value."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from olocomparator.records import RecordError, crossings, mean, peak, read

COLUMNS = ("time", "clk", "en", "op", "on", "i_vdda", "i_vssa", "i_ibias")
SETTLE = 5e-9
SHORTEST = 1e-9


@dataclass
class Cycle:
    rise: float
    off_pct: float
    split: float | None = None
    en_after_split: float | None = None
    evaluation: dict = field(default_factory=dict)
    shares: dict = field(default_factory=dict)


def split_time(time, difference, half, rise, fall):
    """First time in [rise, fall) when |op - on| exceeds half, None if never."""
    if abs(np.interp(rise, time, difference)) > half:
        return rise
    times = np.concatenate((crossings(time, difference, half, +1),
                            crossings(time, -difference, half, +1)))
    times = times[(times >= rise) & (times < fall)]
    return float(times.min()) if times.size else None


def cycles(record, vdd):
    """Every complete evaluation of one record."""
    time, half = record["time"], vdd / 2
    supplies = {"vdda": record["i_vdda"],
                "vssa": record["i_vssa"] - record["i_ibias"]}  # bias diode return excluded
    difference = record["op"] - record["on"]
    rises = crossings(time, record["clk"], half, +1)
    falls = crossings(time, record["clk"], half, -1)
    en_falls = crossings(time, record["en"], half, -1)
    ends = np.append(rises[1:], np.inf)
    found = []
    for rise, end in zip(rises, ends):
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        split = split_time(time, difference, half, rise, fall)
        if split is None:
            found.append(Cycle(rise, 100.0))
            continue
        if split <= rise:
            raise RecordError(f"outputs already split at the rising edge at {rise * 1e9:.3f} ns")
        if fall - (split + SETTLE) < SHORTEST:
            raise RecordError(f"off window shorter than {SHORTEST * 1e9:g} ns "
                              f"after the split at {split * 1e9:.3f} ns")
        cycle = Cycle(rise, 0.0, split)
        for name, current in supplies.items():
            evaluation = mean(time, current, rise, split)
            if not evaluation > 0:
                raise RecordError(f"{name} evaluation current {evaluation:.3g} A "
                                  f"at {rise * 1e9:.3f} ns is not positive")
            cycle.evaluation[name] = evaluation
            cycle.shares[name] = 100 * peak(time, current, split + SETTLE, fall) / evaluation
        cycle.off_pct = max(cycle.shares.values())
        en = en_falls[(en_falls > rise) & (en_falls < end)]
        if en.size:
            cycle.en_after_split = float(en[0]) - split
        found.append(cycle)
    return found


def note(name, k, cycle):
    """Comment line for one cycle."""
    head = f"{name} cycle {k} at {cycle.rise * 1e9:.3f} ns:"
    if cycle.split is None:
        return f"{head} no split before the clock fell, conducted throughout, 100 %"
    shares = ", ".join(f"{supply} {cycle.shares[supply]:.4g} % of {cycle.evaluation[supply] * 1e6:.4g} uA"
                       for supply in cycle.shares)
    if cycle.en_after_split is None:
        en = "EN does not fall"
    else:
        en = f"EN falls {cycle.en_after_split * 1e9:.3f} ns after the split"
    return f"{head} split at {(cycle.split - cycle.rise) * 1e9:.3f} ns, {shares}, {en}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olocomparator.preamp", description=__doc__)
    parser.add_argument("records", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    if not options.vdd > 0 or not np.isfinite(options.vdd):
        parser.error("--vdd must be positive")
    found, notes = [], []
    try:
        for path in options.records:
            these = cycles(read(path, COLUMNS), options.vdd)
            if not these:
                raise RecordError(f"{path}: no complete evaluation")
            found += these
            notes += [note(Path(path).name, k, cycle) for k, cycle in enumerate(these)]
    except RecordError as error:
        print(f"# {error}")
        return 1
    en = [cycle.en_after_split for cycle in found if cycle.en_after_split is not None]
    evaluation = [value for cycle in found for value in cycle.evaluation.values()]
    print(f"off_pct = {max(cycle.off_pct for cycle in found):.6g}")
    if en:
        print(f"en_after_split_ns = {min(en) * 1e9:.6g}")
    if evaluation:
        print(f"eval_ua = {min(evaluation) * 1e6:.6g}")
    for line in notes:
        print(f"# {line}")
    if not evaluation:
        print("# no cycle split, no evaluation value")
    if not en:
        print("# no split followed by an EN fall")
    return 0 if en and evaluation else 1


if __name__ == "__main__":
    sys.exit(main())
