"""Trim codes that equalise four channels from each channel's delay at every code."""

import numpy as np

from tools import spacing

CODES = 128
TARGET_STEP = 0.05e-12      # target grid, well below the trim step
MEAN_SLACK = 2              # mean code held within this of its target
TIE = 0.05e-12              # spacing errors this close count as equal, and the mean code decides


def _curves(curves):
    curves = np.asarray(curves, dtype=float)
    if curves.shape != (4, CODES) or not np.all(np.isfinite(curves)):
        raise ValueError(f"expected 4 x {CODES} finite delays, got shape {curves.shape}")
    return curves


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (4,) or not np.all(np.isfinite(offsets)):
        raise ValueError("four finite offsets")
    return offsets


def nearest_codes(curves, offsets, target):
    """Each channel's code whose residual, offset plus delay, lies nearest the target."""
    residuals = _offsets(offsets)[:, None] + _curves(curves)
    return [int(np.argmin(np.abs(row - target))) for row in residuals]


def equalising_codes(curves, offsets, mean_code=64):
    """Codes whose predicted residuals (offset plus delay at the code) have the least spacing error.

    curves: each channel's delay at codes 0 to 127, seconds. offsets: each channel's residual
    less its delay, so that channel j's residual at code c is offsets[j] + curves[j][c].
    Among targets whose mean code lies within MEAN_SLACK of mean_code, the one with the least
    spacing error is taken (the nearest mean among near ties), so that a lucky rounding far from
    the mean does not pull the codes away from it. Returns (codes, predicted residuals, predicted error).
    """
    curves, offsets = _curves(curves), _offsets(offsets)
    residuals = offsets[:, None] + curves
    low = max(float(row.min()) for row in residuals)
    high = min(float(row.max()) for row in residuals)
    if low > high:
        raise ValueError("no residual is reachable by all four channels")
    candidates = []
    for target in np.arange(low, high + TARGET_STEP / 2, TARGET_STEP):
        codes = np.argmin(np.abs(residuals - target), axis=1)
        predicted = residuals[np.arange(4), codes]
        error, _ = spacing.spacing_error(predicted)
        candidates.append((error, abs(float(codes.mean()) - mean_code), tuple(int(c) for c in codes), predicted))
    near = [candidate for candidate in candidates if candidate[1] <= MEAN_SLACK] or candidates
    least = min(candidate[0] for candidate in near)
    tied = [candidate for candidate in near if candidate[0] <= least + TIE]
    error, _, codes, predicted = min(tied, key=lambda candidate: (candidate[1], candidate[0]))
    return list(codes), predicted, error


def measured_offsets(curves, codes, residuals):
    """Each channel's offset from a residual measured at a code: the residual less the curve's delay there."""
    curves = _curves(curves)
    residuals = _offsets(residuals)
    if len(codes) != 4 or any(not 0 <= int(code) < CODES for code in codes):
        raise ValueError(f"four codes from 0 to {CODES - 1}, got {codes}")
    return residuals - curves[np.arange(4), np.asarray(codes, dtype=int)]
