"""Phase spacing of four interleaved channels: trim codes from two codes, spacing error and toggle glitch."""

import numpy as np

SLOT = 1e-9
PERIOD = 4e-9


def slot_residual(times, channel):
    """Instants less their channel's nominal slot, folded onto one period without a wrap between them."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no instants, or an instant that is not a finite number")
    if channel not in (1, 2, 3, 4):
        raise ValueError("channel is 1 to 4")
    residual = np.mod(times - (channel - 1) * SLOT, PERIOD)
    return np.unwrap(residual * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)


def aligned_residuals(residuals):
    """The four channels' residuals, each moved by whole periods onto the period centred on their
    circular mean, which lies within 0 to one period.

    slot_residual folds each channel onto 0 to one period by itself, so a channel that moves across
    the fold, as a channel with a faulty bias does, would read a period away from the others.
    """
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (4,) or not np.all(np.isfinite(residuals)):
        raise ValueError("four finite residuals")
    phasors = np.exp(2j * np.pi * residuals / PERIOD)
    mean = phasors.mean()
    if abs(mean) < 0.1:
        raise ValueError(f"residuals {residuals * 1e12} ps are spread over the period, with no common instant")
    # centre within one period, so residuals away from the fold keep their values
    centre = np.mod(np.angle(mean) * PERIOD / (2 * np.pi), PERIOD)
    return centre + np.mod(residuals - centre + PERIOD / 2, PERIOD) - PERIOD / 2


def equalising_codes(first, second, first_code, second_code, mean_code=64):
    """Codes that give four equal slot residuals, their mean held at mean_code.

    first and second are each channel's residual at first_code and second_code (one code for all
    channels, or one each); delay is taken as linear in code between and beyond them.
    Returns (codes, steps in seconds per code).
    """
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != (4,) or second.shape != (4,) or not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("four finite residuals at each code")
    first_code = np.broadcast_to(np.asarray(first_code, dtype=float), (4,))
    second_code = np.broadcast_to(np.asarray(second_code, dtype=float), (4,))
    if np.any(first_code == second_code):
        raise ValueError("the two codes of each channel must differ")
    steps = (second - first) / (second_code - first_code)
    if np.any(steps <= 0):
        raise ValueError(f"delay does not rise with code on every channel (steps {steps * 1e12} ps)")
    target = (np.sum(mean_code - first_code) + np.sum(first / steps)) / np.sum(1 / steps)
    codes = np.clip(np.round(first_code + (target - first) / steps), 0, 127).astype(int)
    return [int(code) for code in codes], steps


def spacing_error(residuals):
    """Largest distance of the four adjacent spacings (4 to 1 included) from one slot, and the spacings."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (4,) or not np.all(np.isfinite(residuals)):
        raise ValueError("four finite residuals")
    times = residuals + SLOT * np.arange(4)
    spacings = np.diff(np.append(times, times[0] + PERIOD))
    # A spacing outside 0 to 2 slots means the instants were folded onto the wrong periods, so no
    # error read from it would be the circuit's.
    if np.any(spacings <= 0) or np.any(spacings >= 2 * SLOT):
        raise ValueError(f"spacings {spacings * 1e12} ps lie outside 0 to 2 slots: instants out of order")
    return float(np.max(np.abs(spacings - SLOT))), spacings


def glitch_excursion(residuals, codes, low_code=63, high_code=64):
    """Largest excursion of a toggled channel's residuals outside the band between its two codes' medians.

    Samples at any other code count against the band too, since a glitch is such a sample.
    """
    residuals, codes = np.asarray(residuals, dtype=float), np.asarray(codes)
    if residuals.shape != codes.shape or residuals.size == 0:
        raise ValueError("one code for each residual, and at least one residual")
    levels = []
    for code in (low_code, high_code):
        if not np.any(codes == code):
            raise ValueError(f"no sample at code {code}")
        levels.append(float(np.median(residuals[codes == code])))
    low, high = min(levels), max(levels)
    outside = np.maximum(0.0, np.maximum(residuals - high, low - residuals))
    return float(outside.max()), high - low


def corrected_codes(points, mean_code=64):
    """Codes that equalise four channels from each one's measured (code, residual) points, latest last.

    Each channel's line runs through its latest point and the earlier point nearest to it in code
    whose delay rises from it, so a curved delay is followed where the codes will land and a flat
    step between two close codes is passed over. Returns (codes, steps in seconds per code).
    """
    if len(points) != 4:
        raise ValueError("points for four channels")
    latest, other, latest_code, other_code = [], [], [], []
    for channel_points in points:
        if len(channel_points) < 2:
            raise ValueError("each channel needs at least two measured points")
        code, residual = channel_points[-1]
        rising = [point for point in channel_points[:-1]
                  if point[0] != code and (residual - point[1]) / (code - point[0]) > 0]
        if not rising:
            raise ValueError(f"no earlier point from which the delay rises to code {code}")
        near_code, near_residual = min(rising, key=lambda point: abs(point[0] - code))
        latest.append(residual)
        latest_code.append(code)
        other.append(near_residual)
        other_code.append(near_code)
    return equalising_codes(latest, other, latest_code, other_code, mean_code)
