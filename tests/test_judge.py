"""Function check on synthetic records with planted faults."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olocomparator.judge import main
from olocomparator.records import write

VDD = 1.8
MID = 0.9
PERIOD = 100e-9
START = 40e-9
TCQ = 5e-9
EDGE = 0.05e-9  # outputs; the clock takes 1 ns
D = [20e-3, 20e-3, 20e-3, -20e-3, -20e-3, 20e-3, 20e-3]


def rise(k):
    """Rising clock edge of cycle k at vdd/2."""
    return START + k * PERIOD + 0.5e-9


def fall(k):
    return rise(k) + 50e-9


def wave(initial, changes):
    """Breakpoints of a signal: changes are (time, value) or (time, value, edge)."""
    points = [(0.0, initial)]
    for t, value, *edge in sorted(changes):
        points += [(t, points[-1][1]), (t + (edge[0] if edge else EDGE), value)]
    return points


def toggles(values, delay=TCQ):
    """Q changes for per-cycle levels, from a power-up 0."""
    changes, state = [], 0
    for k, value in enumerate(values):
        if value != state:
            changes.append((rise(k) + delay, value))
            state = value
    return changes


def bench(path, d=D, q=None, test=False, flip_inputs=False, q_changes=None, qb_changes=None,
          qb_initial=1, end=None, waves=None):
    """Write a record: the comparator's pins for per-cycle input differences d."""
    n = len(d)
    clock = [(START + k * PERIOD + shift, level, 1e-9)
             for k in range(n) for shift, level in ((0, VDD), (50e-9, 0))]
    main_input = [(rise(k) - 30e-9, MID + difference) for k, difference in enumerate(d)]
    if flip_inputs:
        main_input += [(rise(k) + 20e-9, MID - difference) for k, difference in enumerate(d)]
    other_input = [(t, 2 * MID - v) for t, v in main_input]
    q = [int(difference > 0) for difference in d] if q is None else q
    q_changes = toggles(q) if q_changes is None else q_changes
    if qb_changes is None:
        qb_changes = [(t, 1 - v, *edge) for t, v, *edge in q_changes]
    signals = {
        "clk": wave(0, clock),
        "test": wave(VDD if test else 0, []),
        "col": wave(MID, other_input if test else main_input),
        "ramp": wave(MID, []),
        "tpa": wave(MID, main_input if test else other_input),
        "tpb": wave(MID, []),
        "q": [(t, VDD * v) for t, v in wave(0, q_changes)],
        "qb": [(t, VDD * v) for t, v in wave(qb_initial, qb_changes)],
    }
    signals.update(waves or {})
    end = fall(n - 1) + 30e-9 if end is None else end
    grid = np.unique([0.0, end] + [t for points in signals.values() for t, _ in points])
    grid = grid[grid <= end]
    columns = {"time": grid}
    for name, points in signals.items():
        t, v = zip(*points)
        columns[name] = np.interp(grid, t, v)
    write(path, columns)
    return path


def run(path, capsys, *options):
    """Exit code and figures of the CLI."""
    code = main([str(path), "--vdd", str(VDD), *options])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            assert line.startswith("# ")
    return code, figures


def errors(path, capsys, *options):
    code, figures = run(path, capsys, *options)
    assert code == 0
    return figures["errors"]


def test_clean_record(tmp_path, capsys):
    code, figures = run(bench(tmp_path / "r.dat"), capsys)
    assert code == 0
    assert figures == {"errors": 0, "decisions": 7, "min_judged_mv": pytest.approx(20, rel=1e-3)}


def test_module_entry(tmp_path):
    path = bench(tmp_path / "r.dat")
    result = subprocess.run([sys.executable, "-m", "olocomparator.judge", str(path), "--vdd", "1.8"],
                            capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == [
        "errors", "decisions", "min_judged_mv"]


def test_swapped_flip(tmp_path, capsys):
    path = bench(tmp_path / "r.dat", q=[1, 0, 1, 0, 0, 1, 1])
    assert errors(path, capsys) == 1


@pytest.mark.parametrize("q_changes", [
    # three crossings where one is due
    toggles([1, 1, 1, 1]) + [(rise(3) + 5e-9, 0), (rise(3) + 8e-9, 1), (rise(3) + 11e-9, 0)],
    # flip and flip back where none is due
    toggles([1, 1, 1, 0]) + [(rise(1) + 5e-9, 0), (rise(1) + 10e-9, 1)],
])
def test_doubled_flip(tmp_path, capsys, q_changes):
    path = bench(tmp_path / "r.dat", q_changes=q_changes + [(rise(5) + TCQ, 1)])
    assert errors(path, capsys) == 1


@pytest.mark.parametrize("d, q_changes", [
    # next cycle's decision while the clock is low
    (D, toggles([1]) + [(fall(2) + 10e-9, 0), (rise(5) + TCQ, 1)]),
    # this cycle's decision after the clock fell
    (D, toggles([1]) + [(fall(3) + 5e-9, 0), (rise(5) + TCQ, 1)]),
    # first cycle, where one crossing is allowed
    ([-20e-3] + D[1:], [(fall(0) + 10e-9, 1), (rise(3) + TCQ, 0), (rise(5) + TCQ, 1)]),
])
def test_flip_during_clock_low(tmp_path, capsys, d, q_changes):
    assert errors(bench(tmp_path / "r.dat", d=d, q_changes=q_changes), capsys) == 1


@pytest.mark.parametrize("k, lag, expected", [
    (5, 1.03e-9, 1),  # both 1 for 1 ns
    (5, 0.33e-9, 0),  # both 1 for 0.3 ns
    (3, 1.03e-9, 1),  # both 0 for 1 ns
    (3, 0.33e-9, 0),
    (5, 0.58e-9, 1),
    (5, 0.48e-9, 0),
])
def test_overlap(tmp_path, capsys, k, lag, expected):
    q_changes = toggles([1, 1, 1, 0, 0, 1, 1])
    qb_changes = [(t + (lag if t == rise(k) + TCQ else 0), 1 - v) for t, v in q_changes]
    path = bench(tmp_path / "r.dat", q_changes=q_changes, qb_changes=qb_changes)
    assert errors(path, capsys) == expected


@pytest.mark.parametrize("qb_rise, expected", [(rise(0) - 5e-9, 0), (rise(0) + 0.8e-9, 1)])
def test_overlap_counts_after_the_first_edge(tmp_path, capsys, qb_rise, expected):
    q_changes = toggles([0, 1, 1, 0, 0, 1, 1])
    qb_changes = [(qb_rise, 1)] + [(t, 1 - v) for t, v in q_changes]
    path = bench(tmp_path / "r.dat", d=[-20e-3] + D[1:], q_changes=q_changes, qb_changes=qb_changes,
                 qb_initial=0)
    assert errors(path, capsys) == expected


def test_unknown_q_at_the_sample(tmp_path, capsys):
    q_changes = toggles([1]) + [(rise(1) + TCQ, 1.0 / VDD), (rise(2) + 2e-9, 1),
                                (rise(3) + TCQ, 0), (rise(5) + TCQ, 1)]
    qb_changes = [(t, 0 if v > 0.5 else 1) for t, v in q_changes if t != rise(1) + TCQ]
    path = bench(tmp_path / "r.dat", q_changes=q_changes, qb_changes=qb_changes)
    assert errors(path, capsys) == 1


def test_q_equal_to_qb_at_the_sample(tmp_path, capsys):
    q_changes = toggles([1, 1, 1, 0, 0, 1, 1])
    qb_changes = [(t, 1 - v) for t, v in q_changes if t < rise(5)]
    path = bench(tmp_path / "r.dat", q_changes=q_changes, qb_changes=qb_changes)
    code = main([str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert code == 0 and "errors = 2" in out.splitlines()
    assert "Q and QB both 1 at the sample" in out


def test_mode_taken_at_the_rising_edge(tmp_path, capsys):
    test = [(0.0, 0.0), (rise(2) + 10e-9, 0.0), (rise(2) + 10.05e-9, VDD)]
    path = bench(tmp_path / "r.dat", q=[1, 1, 1, 1, 1, 0, 0], waves={"test": test})
    assert errors(path, capsys) == 0


def test_inputs_judged_at_the_rising_edge(tmp_path, capsys):
    code, figures = run(bench(tmp_path / "r.dat", flip_inputs=True), capsys)
    assert code == 0 and figures["errors"] == 0 and figures["decisions"] == 7


@pytest.mark.parametrize("test", [False, True])
def test_sign_and_input_pair(tmp_path, capsys, test):
    right = bench(tmp_path / "right.dat", test=test)
    wrong = bench(tmp_path / "wrong.dat", test=test, q=[0, 0, 0, 1, 1, 0, 0])
    assert errors(right, capsys) == 0
    assert errors(wrong, capsys) == 7


def test_col_above_ramp_is_one(tmp_path, capsys):
    assert errors(bench(tmp_path / "r.dat", d=[20e-3], q=[1]), capsys) == 0
    assert errors(bench(tmp_path / "r.dat", d=[20e-3], q=[0]), capsys) == 1


@pytest.mark.parametrize("d, options, expected", [
    (4.9e-3, (), 0), (-4.9e-3, (), 0), (5.1e-3, (), 1), (-5.1e-3, (), 1),
    (5.1e-3, ("--guard-mv", "10"), 0),
])
def test_guard_band(tmp_path, capsys, d, options, expected):
    wrong = [0, 0, 0 if d > 0 else 1, 0, 0]
    path = bench(tmp_path / "r.dat", d=[-20e-3, -20e-3, d, -20e-3, -20e-3], q=wrong)
    code, figures = run(path, capsys, *options)
    assert code == 0
    assert figures["errors"] == expected
    assert figures["decisions"] == 4 + expected
    assert figures["min_judged_mv"] == pytest.approx(5.1 if expected else 20, rel=1e-3)


def test_min_judged_on_a_ramp(tmp_path, capsys):
    slope = 1e6  # 100 mV a cycle
    end = fall(5) + 30e-9
    ramp = [(0.0, 0.2), (end, 0.2 + slope * end)]
    col = 0.2 + slope * rise(3) + 10e-3
    path = bench(tmp_path / "r.dat", d=[1, 1, 1, 1, -1, -1],
                 waves={"ramp": ramp, "col": [(0.0, col), (end, col)]})
    code, figures = run(path, capsys)
    assert code == 0 and figures["errors"] == 0 and figures["decisions"] == 6
    assert figures["min_judged_mv"] == pytest.approx(10, rel=0.01)


def test_cycle_cut_by_the_record_end(tmp_path, capsys):
    path = bench(tmp_path / "r.dat", q=[1, 1, 1, 0, 0, 1, 0], end=rise(6) + 20e-9)
    code, figures = run(path, capsys)
    assert code == 0 and figures["errors"] == 0 and figures["decisions"] == 6


def test_nothing_judged_fails(tmp_path, capsys):
    code, figures = run(bench(tmp_path / "r.dat", d=[1e-3, -1e-3]), capsys)
    assert code != 0 and "min_judged_mv" not in figures


def test_bad_inputs_fail(tmp_path, capsys):
    path = bench(tmp_path / "r.dat")
    lines = path.read_text().splitlines()
    assert run(tmp_path / "absent.dat", capsys)[0] != 0
    missing = tmp_path / "missing.dat"
    missing.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert run(missing, capsys)[0] != 0
    garbled = tmp_path / "garbled.dat"
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert run(garbled, capsys)[0] != 0
    still = bench(tmp_path / "still.dat", waves={"clk": [(0.0, 0.0)]})
    assert run(still, capsys)[0] != 0
