"""Test-mode sweeps of the model: span, printout, worst errors, and the model and tally in Icarus."""

import pytest

from olocomparator.fit import Fit, fit_points
from olocomparator.icarus import IcarusError
from olocomparator.sweep import SweepError, inputs, main, run, sweep, tallies, worst


def result(offset_mv, noise_uv):
    return Fit(offset_mv, noise_uv, 0.02, 20.0, 5)


def test_inputs_span_four_sigmas_in_half_sigma_steps():
    start, step, steps = inputs(5.0, 700.0)
    assert start == pytest.approx(5.0 - 2.8)
    assert step == pytest.approx(0.35)
    assert steps == 17
    assert start + (steps - 1) * step == pytest.approx(5.0 + 2.8)


@pytest.mark.parametrize("vn_uv", [0.0, -700.0, float("nan"), float("inf")])
def test_inputs_need_a_noise(vn_uv):
    with pytest.raises(SweepError):
        inputs(0.0, vn_uv)


def test_tallies_from_the_printout():
    figures = [("applied_mv", -0.5), ("highs", 3.0), ("applied_mv", 0.5), ("highs", 256.0)]
    assert tallies(figures, 2) == [(-0.5, 3, 256), (0.5, 256, 256)]


@pytest.mark.parametrize("figures", [
    [("applied_mv", -0.5), ("highs", 3.0)],
    [("applied_mv", -0.5), ("highs", 3.0), ("applied_mv", 0.5)],
    [("highs", 3.0), ("applied_mv", -0.5), ("highs", 9.0), ("applied_mv", 0.5)],
    [("applied_mv", -0.5), ("highs", 3.5), ("applied_mv", 0.5), ("highs", 9.0)],
    [("applied_mv", -0.5), ("highs", 3.0), ("applied_mv", 0.5), ("highs", 257.0)],
    [("applied_mv", -0.5), ("highs", -1.0), ("applied_mv", 0.5), ("highs", 9.0)],
])
def test_garbled_printout_fails(figures):
    with pytest.raises(SweepError):
        tallies(figures, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_errors_in_either_order(order):
    results = [(-5.0, result(-4.9, 700.0)), (5.0, result(4.7, 650.0)), (10.0, result(10.05, 735.0))]
    offset, noise = worst(results[::order], 700.0)
    assert offset == pytest.approx(0.3)
    assert noise == pytest.approx(100 * 50 / 700)


def test_worst_takes_errors_of_either_sign():
    offset, noise = worst([(0.0, result(0.2, 700.0)), (5.0, result(5.4, 770.0))], 700.0)
    assert (offset, noise) == (pytest.approx(0.4), pytest.approx(10.0))
    offset, noise = worst([(0.0, result(-0.2, 700.0)), (5.0, result(4.6, 630.0))], 700.0)
    assert (offset, noise) == (pytest.approx(0.4), pytest.approx(10.0))


def test_worst_of_nothing_fails():
    with pytest.raises(SweepError):
        worst([], 700.0)


@pytest.mark.parametrize("offset, counts", [(2.5, [0, 0, 0, 256, 256, 256]), (-2.5, [256] * 6),
                                            (7.5, [0] * 6)])
def test_model_switches_at_its_offset(tmp_path, offset, counts):
    # 1 uV of noise against inputs 0.5 mV or more from the offset: every decision is certain
    points = run(tmp_path, offset, 1.0, 0.0, 1.0, 6, seed=1)
    assert [applied for applied, _, _ in points] == pytest.approx([0, 1, 2, 3, 4, 5], abs=1e-9)
    assert [highs for _, highs, _ in points] == counts
    assert all(clocks == 256 for _, _, clocks in points)


@pytest.mark.parametrize("offset", [-5.0, 5.0])
def test_model_sweep_fits_its_offset_and_noise(tmp_path, offset):
    points = sweep(tmp_path, offset, 700.0, seed=1)
    assert len(points) == 17
    assert points[0][0] == pytest.approx(offset - 2.8, abs=1e-9)
    found = fit_points(points)
    assert found.offset_mv == pytest.approx(offset, abs=0.1)
    assert found.noise_uv == pytest.approx(700.0, rel=0.15)


def test_model_sweep_is_repeatable_by_seed(tmp_path):
    first = sweep(tmp_path, 0.0, 700.0, seed=3, name="a")
    again = sweep(tmp_path, 0.0, 700.0, seed=3, name="b")
    other = sweep(tmp_path, 0.0, 700.0, seed=4, name="c")
    assert first == again
    assert first != other


def test_bench_that_stops_fails(tmp_path):
    with pytest.raises(IcarusError):
        run(tmp_path, 0.0, 700.0, 0.0, 1.0, 0, seed=1)


def test_command_without_a_header_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    assert main(["--header", str(tmp_path / "none.spice"), "--netlist", str(netlist), "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "cannot read the header" in out and "offset_error_mv" not in out


def test_command_without_a_netlist_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    assert main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().out


def test_command_without_its_folder_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    assert main(["--header", str(header), "--netlist", str(header), "--dir", str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().out


def test_command_with_a_failing_simulation_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    assert main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "ngspice" in out and "offset_error_mv" not in out
