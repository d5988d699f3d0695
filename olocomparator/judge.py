"""Whole-circuit function check of a comparator record: decisions, hold through reset, output overlap."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from olocomparator.records import RecordError, crossings, read

COLUMNS = ("time", "clk", "test", "col", "ramp", "tpa", "tpb", "q", "qb")
OVERLAP = 0.5e-9


@dataclass
class Verdict:
    errors: int = 0
    decisions: int = 0
    min_judged: float | None = None
    notes: list[str] = field(default_factory=list)


def level(value, vdd):
    """Logic level of a pin voltage, None when unknown."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    return None


def overlaps(time, q, qb, vdd, start):
    """Stretches after start with Q and QB at the same logic level: (begin, end, level)."""
    low, high = 0.2 * vdd, 0.8 * vdd
    marks = [time, [start]]
    marks += [crossings(time, v, threshold) for v in (q, qb) for threshold in (low, high)]
    grid = np.unique(np.concatenate(marks))
    grid = grid[grid >= start]
    if grid.size < 2:
        return []
    middle = (grid[1:] + grid[:-1]) / 2
    q_middle, qb_middle = np.interp(middle, time, q), np.interp(middle, time, qb)
    both = np.where((q_middle > high) & (qb_middle > high), 1,
                    np.where((q_middle < low) & (qb_middle < low), 0, -1))
    change = np.flatnonzero(np.diff(both)) + 1
    starts, stops = np.append(0, change), np.append(change, both.size)
    return [(grid[a], grid[b], int(both[a])) for a, b in zip(starts, stops) if both[a] >= 0]


def judge(record, vdd, guard):
    """Errors and decisions of a record; guard in volts."""
    time, half = record["time"], vdd / 2
    rises = crossings(time, record["clk"], half, +1)
    falls = crossings(time, record["clk"], half, -1)
    if rises.size == 0:
        raise RecordError("no rising clock edge")
    ends = np.append(rises[1:], np.inf)
    outputs = {"Q": record["q"], "QB": record["qb"]}
    flips = {name: crossings(time, v, half) for name, v in outputs.items()}
    faults = {}
    reference = {"Q": None, "QB": None}
    verdict = Verdict()
    judged = []
    complete = 0
    for k, (rise, end) in enumerate(zip(rises, ends)):
        later = falls[(falls > rise) & (falls < end)]
        if later.size == 0:
            break
        fall = later[0]
        complete += 1
        found = faults.setdefault(k, [])
        test = np.interp(rise, time, record["test"]) > half
        first, second = ("tpa", "tpb") if test else ("col", "ramp")
        d = np.interp(rise, time, record[first]) - np.interp(rise, time, record[second])
        expected = 1 if d > guard else 0 if d < -guard else None
        if expected is not None:
            judged.append(abs(d))
        sample = {name: level(np.interp(fall, time, v), vdd) for name, v in outputs.items()}
        for name, value in sample.items():
            if value is None:
                found.append((fall, f"{name} unknown at the sample"))
        if sample["Q"] is not None and sample["Q"] == sample["QB"]:
            found.append((fall, f"Q and QB both {sample['Q']} at the sample"))
        if expected is not None and sample["Q"] is not None and sample["Q"] != expected:
            found.append((fall, f"Q is {sample['Q']}, expected {expected} for {d * 1e3:.3f} mV "
                                f"on {first}-{second}"))
        for name, times in flips.items():
            inside = times[(times >= rise) & (times < end)]
            for t in inside[inside > fall]:
                found.append((t, f"{name} crossed during clock low"))
            if reference[name] is None or sample[name] is None:
                allowed = (0, 1)
            else:
                allowed = (int(sample[name] != reference[name]),)
            if inside.size not in allowed:
                found.append((rise, f"{name} crossed {inside.size} times, expected "
                                    f"{' or '.join(map(str, allowed))}"))
            # late crossings are this cycle's errors, not the next one's
            late = int(np.sum(inside > fall)) % 2
            reference[name] = None if sample[name] is None else sample[name] ^ late
    for begin, stop, both in overlaps(time, outputs["Q"], outputs["QB"], vdd, rises[0]):
        k = int(np.searchsorted(rises, begin, side="right")) - 1
        if stop - begin > OVERLAP and k < complete:
            faults[k].append((begin, f"Q and QB both {both} for {(stop - begin) * 1e9:.3f} ns"))
    for k in sorted(faults):
        if faults[k]:
            found = sorted(faults[k])
            verdict.errors += 1
            verdict.notes.append(f"cycle {k} at {found[0][0] * 1e9:.3f} ns: "
                                 + "; ".join(what for _, what in found))
    verdict.decisions = len(judged)
    verdict.min_judged = min(judged) if judged else None
    guarded = complete - len(judged)
    if guarded:
        verdict.notes.append(f"{guarded} of {complete} cycles within the guard band, not judged for value")
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olocomparator.judge", description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--guard-mv", type=float, default=5.0)
    options = parser.parse_args(argv)
    if not options.vdd > 0 or not np.isfinite(options.vdd):
        parser.error("--vdd must be positive")
    if not options.guard_mv >= 0 or not np.isfinite(options.guard_mv):
        parser.error("--guard-mv must not be negative")
    try:
        verdict = judge(read(options.record, COLUMNS), options.vdd, options.guard_mv / 1e3)
    except RecordError as error:
        print(f"# {error}")
        return 1
    print(f"errors = {verdict.errors}")
    print(f"decisions = {verdict.decisions}")
    if verdict.min_judged is not None:
        print(f"min_judged_mv = {verdict.min_judged * 1e3:.6g}")
    for note in verdict.notes:
        print(f"# {note}")
    if verdict.min_judged is None:
        print("# no cycle judged for value")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
