"""Maximum-likelihood probit fit of test-mode tallies for the comparator's offset and input noise."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

INTEGER = re.compile(r"\d+")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ITERATIONS = 100
HALVINGS = 60
DECREMENT = 1e-10  # Newton decrement at convergence, in log-likelihood units
RESOLVED = 0.5  # largest standard error of the noise, as a share of it
TAIL = -30.0  # below this z, Phi from its asymptotic series
LOG_SQRT_2PI = 0.5 * math.log(2 * math.pi)
FORMAT = """\
A tallies file holds one point a line: the applied input TPA - TPB in mV, the high decisions
counted, and the clocks tallied, separated by blanks; '#' starts a comment. For example:

    # applied_mv  highs  clocks
    -0.50   31  256
     0.00  130  256
     0.50  224  256

The fit takes P(high) = Phi((v - offset) / noise) and prints offset_mv and noise_uv (rms).
"""


class FitError(ValueError):
    """Tallies that cannot be read or that fix no offset and noise."""


@dataclass
class Fit:
    offset_mv: float
    noise_uv: float
    offset_se_mv: float
    noise_se_uv: float
    iterations: int


def log_cdf(z):
    """log Phi(z) elementwise, finite for every finite z."""
    out = np.empty(np.shape(z))
    for i, x in np.ndenumerate(np.asarray(z, float)):
        if x > 0:
            out[i] = math.log1p(-0.5 * math.erfc(x / math.sqrt(2)))
        elif x > TAIL:
            out[i] = math.log(0.5 * math.erfc(-x / math.sqrt(2)))
        else:
            series = 1 - 1 / x**2 + 3 / x**4 - 15 / x**6 + 105 / x**8
            out[i] = -0.5 * x * x - LOG_SQRT_2PI - math.log(-x) + math.log(series)
    return out


def mills(z):
    """phi(z) / Phi(z), and the curvature -d2/dz2 log Phi(z) = lambda (z + lambda), in (0, 1)."""
    z = np.asarray(z, float)
    ratio = np.exp(-0.5 * z * z - LOG_SQRT_2PI - log_cdf(z))
    return ratio, np.clip(ratio * (z + ratio), 1e-300, 1.0)


def log_likelihood(a, b, u, k, n):
    """Binomial log-likelihood of z = a + b u, without the constant binomial terms."""
    z = a + b * u
    highs = np.where(k > 0, k * log_cdf(z), 0.0)
    lows = np.where(n - k > 0, (n - k) * log_cdf(-z), 0.0)
    return float(np.sum(highs + lows))


def derivatives(a, b, u, k, n):
    """Gradient and Hessian of the log-likelihood in (a, b)."""
    z = a + b * u
    up, up_curve = mills(z)
    down, down_curve = mills(-z)
    slope = k * up - (n - k) * down
    weight = k * up_curve + (n - k) * down_curve
    gradient = np.array([slope.sum(), (slope * u).sum()])
    hessian = -np.array([[weight.sum(), (weight * u).sum()],
                         [(weight * u).sum(), (weight * u * u).sum()]])
    return gradient, hessian


def check(v, k, n):
    """Refuse tallies that fix no transition: too few inputs, no crossing of one half, no noise."""
    if v.size == 0:
        raise FitError("no tallies")
    if np.unique(v).size < 2:
        raise FitError("fewer than two distinct applied inputs")
    share = k / n
    for side, outside in (("below", share < 0.5), ("above", share > 0.5)):
        if not outside.any():
            raise FitError(f"the sweep does not bracket the transition: no tally {side} half")
    lows, highs = v[k < n], v[k > 0]
    if lows.max() <= highs.min():
        raise FitError("the tallies go from all low to all high at a single input: "
                       "the noise is below the step and cannot be fitted")
    if lows.min() >= highs.max():
        raise FitError("the highs fall as the input rises: TPA and TPB swapped")


def fit(v_mv, highs, clocks):
    """Offset and noise of the tallies, with standard errors from the Fisher information."""
    v = np.asarray(v_mv, float)
    k = np.asarray(highs, float)
    n = np.asarray(clocks, float)
    if not (v.shape == k.shape == n.shape) or v.ndim != 1:
        raise FitError("applied inputs, highs and clocks differ in length")
    if not np.isfinite(v).all() or (n <= 0).any() or (k < 0).any() or (k > n).any():
        raise FitError("an applied input is not finite, or highs are outside 0 to clocks")
    check(v, k, n)
    center = float(np.mean(v))
    u = v - center
    a = b = 0.0
    likelihood = log_likelihood(a, b, u, k, n)
    for iteration in range(1, ITERATIONS + 1):
        gradient, hessian = derivatives(a, b, u, k, n)
        try:
            step = np.linalg.solve(-hessian, gradient)
        except np.linalg.LinAlgError:
            raise FitError("singular information matrix: the tallies fix no slope") from None
        decrement = float(gradient @ step)
        if decrement < DECREMENT:
            break
        for _ in range(HALVINGS):
            trial = log_likelihood(a + step[0], b + step[1], u, k, n)
            if trial >= likelihood + 1e-4 * float(gradient @ step):
                break
            step = step / 2
        else:
            raise FitError(f"no increase of the likelihood after {HALVINGS} halvings of the step")
        a, b, likelihood = a + step[0], b + step[1], trial
    else:
        raise FitError(f"no convergence in {ITERATIONS} iterations")
    if not b > 0:
        raise FitError("the highs fall as the input rises: TPA and TPB swapped")
    offset, sigma = center - a / b, 1 / b
    if not v.min() <= offset <= v.max():
        raise FitError(f"the fitted offset {offset:.4g} mV lies outside the sweep, "
                       f"{v.min():.4g} to {v.max():.4g} mV")
    # delta method: offset = center - a/b, sigma = 1/b
    covariance = np.linalg.inv(-hessian)
    offset_grad = np.array([-1 / b, a / b**2])
    sigma_grad = np.array([0.0, -1 / b**2])
    found = Fit(float(offset), 1e3 * float(sigma), math.sqrt(offset_grad @ covariance @ offset_grad),
                1e3 * math.sqrt(sigma_grad @ covariance @ sigma_grad), iteration)
    if not found.noise_se_uv <= RESOLVED * found.noise_uv:
        raise FitError(f"the sweep does not resolve the noise: {found.noise_uv:.4g} uV with a standard "
                       f"error of {found.noise_se_uv:.4g} uV; sweep further into the tails")
    return found


def parse(text, name="tallies"):
    """Applied mV, highs and clocks of a tallies text."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{name}:{number}"
        if len(fields) != 3:
            raise FitError(f"{where}: {len(fields)} fields, want applied_mv highs clocks")
        if not NUMBER.fullmatch(fields[0]) or not all(map(INTEGER.fullmatch, fields[1:])):
            raise FitError(f"{where}: not applied_mv highs clocks: {line.strip()!r}")
        applied, highs, clocks = float(fields[0]), int(fields[1]), int(fields[2])
        if not math.isfinite(applied):
            raise FitError(f"{where}: applied input {fields[0]} is out of range")
        if clocks < 1 or not 0 <= highs <= clocks:
            raise FitError(f"{where}: {highs} highs of {clocks} clocks")
        points.append((applied, highs, clocks))
    if not points:
        raise FitError(f"{name}: no tallies")
    return points


def read(path):
    """The points of a tallies file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read: {error}") from error
    return parse(text, str(path))


def write(path, points, comment=""):
    """A tallies file from (applied_mv, highs, clocks) points."""
    lines = [f"# {line}" for line in comment.splitlines()] + ["# applied_mv highs clocks"]
    lines += [f"{float(applied)!r} {int(highs)} {int(clocks)}" for applied, highs, clocks in points]
    Path(path).write_text("\n".join(lines) + "\n")


def fit_points(points):
    """The fit of (applied_mv, highs, clocks) points."""
    return fit(*zip(*points))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olocomparator.fit", description=__doc__, epilog=FORMAT,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("tallies")
    options = parser.parse_args(argv)
    try:
        points = read(options.tallies)
        result = fit_points(points)
    except FitError as error:
        print(f"# {error}")
        return 1
    print(f"offset_mv = {result.offset_mv:.6g}")
    print(f"noise_uv = {result.noise_uv:.6g}")
    print(f"# {len(points)} points, {sum(point[2] for point in points)} clocks, "
          f"{result.iterations} iterations; standard errors {result.offset_se_mv:.3g} mV, "
          f"{result.noise_se_uv:.3g} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
