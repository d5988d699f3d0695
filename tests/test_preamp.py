"""Preamplifier off-current figure on synthetic records."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olocomparator.preamp import main
from olocomparator.records import write

VDD = 1.8
PERIOD = 100e-9
START = 40e-9
UA = 1e-6


def rise(k):
    """Rising clock edge of cycle k at vdd/2."""
    return START + k * PERIOD + 0.5e-9


def fall(k):
    return rise(k) + 50e-9


def wave(initial, changes):
    """Breakpoints from (time, value, edge) changes."""
    points = [(0.0, initial)]
    for t, value, edge in sorted(changes):
        if t > points[-1][0]:
            points.append((t, points[-1][1]))
        points.append((t + edge, value))
    return points


def each(value, n):
    return list(value) if isinstance(value, (list, tuple)) else [value] * n


def bench(path, cycles=3, split=6.5e-9, en=2e-9, vdda=(10 * UA, 10 * UA, 0.1 * UA),
          vssa=(10 * UA, 10 * UA, 0.1 * UA), ibias=0.5 * UA, spikes=(), end=None):
    """Write a record; vdda and vssa are preamp currents (at the rising edge, at the split,
    after it), split and en are times after the rising edge, spikes (start, end, A) on VDDA."""
    splits, ens = each(split, cycles), each(en, cycles)
    clock, op, on, en_changes = [], [], [], []
    currents = {"vdda": [], "vssa": []}
    for k in range(cycles):
        r, f, s = rise(k), fall(k), splits[k]
        clock += [(r - 0.5e-9, VDD, 1e-9), (f - 0.5e-9, 0.0, 1e-9)]
        for name, (start, stop, off) in (("vdda", vdda), ("vssa", vssa)):
            changes = currents[name]
            changes.append((r - 0.2e-9, start, 0.2e-9))
            if s is None:
                changes.append((r, stop, f - r))
            else:
                changes += [(r, stop, s), (r + s, off, 0.5e-9)]
            changes += [(f + 1e-9, 20 * UA, 0.2e-9), (f + 3e-9, 0.0, 0.2e-9)]  # reset, not judged
        if s is not None:
            falling = on if k % 2 == 0 else op
            falling += [(r + s - 5e-9, 0.0, 10e-9), (f + 2e-9, VDD, 1e-9)]
            en_changes.append((r + s + ens[k] - 0.05e-9, 0.0, 0.1e-9))
        en_changes.append((f + 5e-9, VDD, 0.1e-9))
    for start, stop, amplitude in spikes:
        currents["vdda"] += [(start, amplitude, 0.1e-9), (stop, 0.1 * UA, 0.1e-9)]
    signals = {
        "clk": wave(0.0, clock),
        "en": wave(VDD, en_changes),
        "op": wave(VDD, op),
        "on": wave(VDD, on),
        "i_vdda": wave(0.0, currents["vdda"]),
        "i_vssa": [(t, v + ibias) for t, v in wave(0.0, currents["vssa"])],
        "i_ibias": wave(ibias, []),
    }
    end = fall(cycles - 1) + 30e-9 if end is None else end
    grid = np.unique([0.0, end] + [t for points in signals.values() for t, _ in points])
    grid = grid[grid <= end]
    columns = {"time": grid}
    for name, points in signals.items():
        t, v = zip(*points)
        columns[name] = np.interp(grid, t, v)
    write(path, columns)
    return path


def run(capsys, *paths):
    """Exit code, figures and comment lines of the CLI."""
    code = main(["--vdd", str(VDD), *map(str, paths)])
    figures, notes = {}, []
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            assert line.startswith("# ")
            notes.append(line)
    return code, figures, notes


def figure(capsys, *paths, name="off_pct"):
    code, figures, _ = run(capsys, *paths)
    assert code == 0
    return figures[name]


def test_one_percent(tmp_path, capsys):
    code, figures, notes = run(capsys, bench(tmp_path / "r.dat"))
    assert code == 0
    assert figures["off_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["en_after_split_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["eval_ua"] == pytest.approx(10.0, rel=1e-3)
    assert len(notes) == 3


def test_module_entry(tmp_path):
    path = bench(tmp_path / "r.dat")
    result = subprocess.run([sys.executable, "-m", "olocomparator.preamp", "--vdd", "1.8", str(path)],
                            capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == [
        "off_pct", "en_after_split_ns", "eval_ua"]


def test_two_percent(tmp_path, capsys):
    path = bench(tmp_path / "r.dat", vdda=(10 * UA, 10 * UA, 0.2 * UA), vssa=(10 * UA, 10 * UA, 0.2 * UA))
    assert figure(capsys, path) == pytest.approx(2.0, rel=0.01)


def test_evaluation_is_the_mean_to_the_split(tmp_path, capsys):
    path = bench(tmp_path / "r.dat", vdda=(5 * UA, 15 * UA, 0.1 * UA), vssa=(5 * UA, 15 * UA, 0.1 * UA))
    code, figures, _ = run(capsys, path)
    assert figures["off_pct"] == pytest.approx(1.0, rel=0.01)
    assert figures["eval_ua"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("ibias", [0.5 * UA, 1.0 * UA])
def test_bias_return_not_counted(tmp_path, capsys, ibias):
    path = bench(tmp_path / "r.dat", vssa=(10 * UA, 10 * UA, 0.2 * UA), ibias=ibias)
    assert figure(capsys, path) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("vdda_off, vssa_off", [(0.3 * UA, 0.1 * UA), (0.1 * UA, 0.3 * UA)])
def test_worse_supply(tmp_path, capsys, vdda_off, vssa_off):
    path = bench(tmp_path / "r.dat", vdda=(10 * UA, 10 * UA, vdda_off), vssa=(10 * UA, 10 * UA, vssa_off))
    assert figure(capsys, path) == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("spike, expected", [
    ((2e-9, 3e-9, 5 * UA), 1.0),  # settling
    ((4.3e-9, 4.8e-9, 5 * UA), 1.0),
    ((5.5e-9, 6e-9, 1 * UA), 10.0),
    ((30e-9, 30.5e-9, 1 * UA), 10.0),
])
def test_settling_after_the_split(tmp_path, capsys, spike, expected):
    start, stop, amplitude = spike
    spikes = [(rise(1) + 6.5e-9 + start, rise(1) + 6.5e-9 + stop, amplitude)]
    assert figure(capsys, bench(tmp_path / "r.dat", spikes=spikes)) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("en, expected", [(-1e-9, -1.0), (3e-9, 3.0)])
def test_en_after_split(tmp_path, capsys, en, expected):
    path = bench(tmp_path / "r.dat", en=en)
    assert figure(capsys, path, name="en_after_split_ns") == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_files(tmp_path, capsys, order):
    good = bench(tmp_path / "good.dat", en=2e-9)
    worse = bench(tmp_path / "worse.dat", en=-1e-9, vdda=(8 * UA, 8 * UA, 0.16 * UA))
    code, figures, notes = run(capsys, *[good, worse][::order])
    assert code == 0
    assert figures["off_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["en_after_split_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["eval_ua"] == pytest.approx(8.0, rel=1e-3)
    assert len(notes) == 6


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_cycle_and_least_en(tmp_path, capsys, worst):
    spikes = [(rise(worst) + 30e-9, rise(worst) + 31e-9, 0.5 * UA)]
    en = [-1e-9 if k == worst else 2e-9 + k * 1e-9 for k in range(3)]
    code, figures, _ = run(capsys, bench(tmp_path / "r.dat", spikes=spikes, en=en))
    assert code == 0
    assert figures["off_pct"] == pytest.approx(5.0, rel=0.01)
    assert figures["en_after_split_ns"] == pytest.approx(-1.0, abs=1e-3)


def test_no_split_conducted_throughout(tmp_path, capsys):
    path = bench(tmp_path / "r.dat", split=[6.5e-9, None, 6.5e-9])
    code, figures, notes = run(capsys, path)
    assert code == 0
    assert figures["off_pct"] == 100
    assert figures["en_after_split_ns"] == pytest.approx(2.0, abs=1e-3)
    assert any("no split" in line for line in notes)


def test_nothing_splits_fails(tmp_path, capsys):
    code, figures, _ = run(capsys, bench(tmp_path / "r.dat", split=None))
    assert code != 0 and figures["off_pct"] == 100


@pytest.mark.parametrize("split, code", [(43.7e-9, 0), (44.3e-9, 1)])
def test_off_window_shorter_than_1_ns_fails(tmp_path, capsys, split, code):
    assert run(capsys, bench(tmp_path / "r.dat", split=split))[0] == code


@pytest.mark.parametrize("vdda, vssa", [
    ((0.0, 0.0, 0.0), (10 * UA, 10 * UA, 0.1 * UA)),
    ((10 * UA, 10 * UA, 0.1 * UA), (0.0, 0.0, 0.0)),
    ((10 * UA, 10 * UA, 0.1 * UA), (-1 * UA, -1 * UA, 0.0)),
])
def test_non_positive_evaluation_fails(tmp_path, capsys, vdda, vssa):
    assert run(capsys, bench(tmp_path / "r.dat", vdda=vdda, vssa=vssa))[0] != 0


def test_no_complete_evaluation_fails(tmp_path, capsys):
    cut = bench(tmp_path / "cut.dat", cycles=1, end=rise(0) + 20e-9)
    assert run(capsys, cut)[0] != 0
    assert run(capsys, bench(tmp_path / "good.dat"), cut)[0] != 0


def test_bad_inputs_fail(tmp_path, capsys):
    path = bench(tmp_path / "r.dat")
    lines = path.read_text().splitlines()
    assert run(capsys, tmp_path / "absent.dat")[0] != 0
    missing = tmp_path / "missing.dat"
    missing.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    assert run(capsys, missing)[0] != 0
    garbled = tmp_path / "garbled.dat"
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert run(capsys, garbled)[0] != 0
    assert run(capsys, path, garbled)[0] != 0
