"""Probit fit of test-mode tallies: known answers, full tallies, refused sweeps and files."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from olocomparator.fit import FitError, fit, log_cdf, main, parse, read, write

CASES = Path(__file__).parent / "cases" / "fit"
ROOT = Path(__file__).parents[1]


def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def grid(offset, sigma, span=4, per_sigma=2, shift=0.7):
    """Inputs at +-span sigma, per_sigma steps a sigma, about a centre shift sigmas above the offset."""
    steps = np.arange(-span * per_sigma, span * per_sigma + 1) / per_sigma
    return offset + sigma * (shift + steps)


def expected(v, offset, sigma, n=256):
    return [round(n * cdf((x - offset) / sigma)) for x in v]


def drawn(v, offset, sigma, seed, n=256):
    rng = np.random.default_rng(seed)
    return rng.binomial(n, [cdf((x - offset) / sigma) for x in v])


def test_log_cdf_known_values():
    assert log_cdf([0.0])[0] == pytest.approx(math.log(0.5), rel=1e-12)
    assert log_cdf([-1.0])[0] == pytest.approx(math.log(0.15865525393145707), rel=1e-12)
    assert log_cdf([3.0])[0] == pytest.approx(math.log(0.9986501019683699), rel=1e-12)
    # far tail: -z^2/2 - log(sqrt(2 pi) |z|) + log(1 - 1/z^2 + ...)
    assert log_cdf([-40.0])[0] == pytest.approx(-804.608442, abs=1e-5)
    # no step where the tail series takes over: the slope there is phi/Phi = 30.0333
    below, above = log_cdf([-30.0 - 1e-9, -30.0 + 1e-9])
    assert above - below == pytest.approx(30.0333 * 2e-9, rel=1e-4)


@pytest.mark.parametrize("offset", [1.3, -1.3])
@pytest.mark.parametrize("sigma", [0.7, 0.05])
def test_exact_expected_counts(offset, sigma):
    v = grid(offset, sigma)
    result = fit(v, expected(v, offset, sigma), [256] * v.size)
    assert result.offset_mv == pytest.approx(offset, abs=0.02 * sigma)
    assert result.noise_uv == pytest.approx(1e3 * sigma, rel=0.01)


@pytest.mark.filterwarnings("error")
@pytest.mark.parametrize("offset, sigma, seed", [(2.5, 0.7, 7), (-2.5, 0.7, 8), (0.4, 0.3, 9)])
def test_seeded_binomial_draw(offset, sigma, seed):
    v = grid(offset, sigma)
    result = fit(v, drawn(v, offset, sigma, seed), [256] * v.size)
    # standard errors about 0.033 sigma and 3 %
    assert result.offset_mv == pytest.approx(offset, abs=0.15 * sigma)
    assert result.noise_uv == pytest.approx(1e3 * sigma, rel=0.15)
    assert abs(result.offset_mv - offset) < 4 * result.offset_se_mv
    assert abs(result.noise_uv - 1e3 * sigma) < 4 * result.noise_se_uv


def test_order_of_points_does_not_matter():
    v = grid(-0.8, 0.4, shift=-1.1)
    k = drawn(v, -0.8, 0.4, 3)
    forward = fit(v, k, [256] * v.size)
    backward = fit(v[::-1], k[::-1], [256] * v.size)
    assert backward.offset_mv == pytest.approx(forward.offset_mv, abs=1e-9)
    assert backward.noise_uv == pytest.approx(forward.noise_uv, rel=1e-9)


@pytest.mark.filterwarnings("error")
def test_full_tallies_carry_information():
    # wide sweep: most tallies at 0 or 256, a few between
    v = grid(3.0, 0.5, span=12)
    k = expected(v, 3.0, 0.5)
    assert k.count(0) > 8 and k.count(256) > 8
    result = fit(v, k, [256] * v.size)
    assert result.offset_mv == pytest.approx(3.0, abs=0.01)
    assert result.noise_uv == pytest.approx(500, rel=0.02)
    # the full tallies pull the fit: dropping them widens the noise's standard error
    partial = [(x, c) for x, c in zip(v, k) if 0 < c < 256]
    alone = fit(*zip(*partial), [256] * len(partial))
    assert alone.noise_se_uv > result.noise_se_uv


def test_unequal_clocks():
    v = grid(0.2, 1.0)
    n = [256, 512] * 8 + [256]
    k = [round(c * cdf(x - 0.2)) for x, c in zip(v, n)]
    result = fit(v, k, n)
    assert result.offset_mv == pytest.approx(0.2, abs=0.02)
    assert result.noise_uv == pytest.approx(1000, rel=0.01)


def test_example_file(capsys):
    assert main([str(CASES / "expected.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert set(figures) == {"offset_mv", "noise_uv"}
    assert float(figures["offset_mv"]) == pytest.approx(1.3, abs=0.005)
    assert float(figures["noise_uv"]) == pytest.approx(700, rel=0.01)


def test_module_entry():
    done = subprocess.run([sys.executable, "-m", "olocomparator.fit", str(CASES / "expected.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "offset_mv = 1.3" in done.stdout


@pytest.mark.parametrize("name, message", [("none.txt", "cannot read"), ("garbled.txt", "garbled.txt:3"),
                                           ("no_transition.txt", "no tally above half")])
def test_bad_files_fail(capsys, name, message):
    assert main([str(CASES / name)]) == 1
    out = capsys.readouterr().out
    assert message in out and "offset_mv" not in out


def test_module_entry_fails_on_a_missing_file():
    done = subprocess.run([sys.executable, "-m", "olocomparator.fit", str(CASES / "none.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "offset_mv" not in done.stdout


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "0.5 12\n",
    "0.5 12 256 1\n",
    "x 12 256\n",
    "0.5 12.5 256\n",
    "0.5 300 256\n",
    "0.5 -1 256\n",
    "0.5 0 0\n",
    "nan 12 256\n",
    "inf 12 256\n",
    "1e999 12 256\n",
    "0.5 1_2 256\n",
    "0.5 +12 256\n",
    "0,5 12 256\n",
])
def test_garbled_text_fails(text):
    with pytest.raises(FitError):
        parse(text)


def test_write_reads_back(tmp_path):
    points = [(np.float64(-0.35), np.int64(3), 256), (0.1 + 0.2, 250, 256)]
    write(tmp_path / "t.txt", points, "two points\nfor a test")
    assert read(tmp_path / "t.txt") == [(-0.35, 3, 256), (0.1 + 0.2, 250, 256)]


def test_comments_and_blanks():
    assert parse("# head\n\n -0.5 3 256  # first\n0.5 250 256\n") == [(-0.5, 3, 256), (0.5, 250, 256)]


@pytest.mark.parametrize("k, message", [
    ([0] * 5, "no tally above half"),
    ([256] * 5, "no tally below half"),
    ([0, 3, 20, 60, 100], "no tally above half"),
    ([128] * 5, "no tally below half"),
    ([0, 0, 128, 256, 256], "noise is below the step"),
    ([0, 0, 0, 256, 256], "noise is below the step"),
    ([120, 124, 128, 132, 136], "does not resolve the noise"),
    ([120, 10, 10, 10, 131], "outside the sweep"),
    ([256, 200, 128, 60, 0], "TPA and TPB swapped"),
    ([256, 256, 0, 0, 0], "TPA and TPB swapped"),
])
def test_sweeps_that_fix_no_transition_fail(k, message):
    with pytest.raises(FitError, match=message):
        fit([-2.0, -1.0, 0.0, 1.0, 2.0], k, [256] * 5)


def test_single_input_fails():
    with pytest.raises(FitError, match="two distinct"):
        fit([0.5, 0.5, 0.5], [10, 128, 250], [256] * 3)


def test_mismatched_lengths_fail():
    with pytest.raises(FitError, match="differ in length"):
        fit([0.0, 1.0], [10, 200, 250], [256] * 3)


def test_read_missing_file():
    with pytest.raises(FitError, match="cannot read"):
        read(CASES / "none.txt")
