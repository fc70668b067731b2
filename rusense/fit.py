import math

import numpy as np
from scipy.optimize import brentq

# largest RMS residual of a fit, as a share of the mean delay
MAX_RESIDUAL = 0.05


class FitError(ValueError):
    pass


def _line(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"{what}: inputs differ in shape")
    if len(x) < 3:
        raise FitError(f"{what}: {len(x)} points, at least 3 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: a point is not finite")
    if np.ptp(x) == 0:
        raise FitError(f"{what}: every point has the same abscissa")

    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    spread = math.sqrt(float(np.mean(residual**2))) / abs(float(np.mean(y)))
    if spread > MAX_RESIDUAL:
        raise FitError(f"{what}: poor fit, RMS residual {100 * spread:.1f}% of the mean")
    return float(slope), float(intercept), spread


def fit_stage(fanouts, delays):
    """d = tau (p + f); returns tau, p and the relative RMS residual."""
    slope, intercept, spread = _line(fanouts, delays, "stage delay fit")
    if slope <= 0:
        raise FitError(f"stage delay fit: delay falls with fan-out (slope {slope:.3g})")
    if intercept < 0:
        raise FitError(f"stage delay fit: negative parasitic delay ({intercept:.3g})")
    return slope, intercept / slope, spread


def fit_latch(differences, delays, swing):
    """t = tau_l ln(swing / dV) + t0; returns tau_l, t0 and the relative RMS residual."""
    differences = np.asarray(differences, dtype=float)
    if np.any(differences <= 0):
        raise FitError("latch delay fit: input differences must be positive")
    slope, intercept, spread = _line(np.log(swing / differences), delays, "latch delay fit")
    if slope <= 0:
        raise FitError(f"latch delay fit: delay falls as the input shrinks (tau_l {slope:.3g})")
    return slope, intercept, spread


def best_ratio(parasitic):
    """Stage ratio f that solves f (ln f - 1) = p, which is e for p = 0."""
    if parasitic < 0:
        raise FitError(f"parasitic delay {parasitic} is negative")
    if parasitic == 0:
        return math.e
    return brentq(lambda f: f * (math.log(f) - 1) - parasitic, math.e, 1e3)


def chain_delay(stages, load_ratio, parasitic):
    """Delay of a chain of equal-ratio stages, in units of tau."""
    return stages * (load_ratio ** (1 / stages) + parasitic)


def choose_stages(load_ratio, parasitic, odd, most=15):
    """Whole number of inverters with the given parity that gives the least chain delay."""
    if load_ratio <= 0:
        raise FitError(f"load ratio {load_ratio} is not positive")
    first = 1 if odd else 2
    candidates = [
        (chain_delay(count, load_ratio, parasitic), count) for count in range(first, most + 1, 2)
    ]
    delay, count = least(candidates)
    return count, load_ratio ** (1 / count), delay


def least(pairs):
    """The (value, item) pair with the smallest value; the first one on a tie."""
    if not pairs:
        raise FitError("nothing to choose from")
    best = pairs[0]
    for pair in pairs[1:]:
        if pair[0] < best[0]:
            best = pair
    return best
