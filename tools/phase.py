"""Sampling instants from the phase of held samples of a sine of known frequency."""

import numpy as np

# A fit whose residual exceeds this share of its amplitude is not of one sine.
MAX_RESIDUAL_SHARE = 0.05
# Sample times that alias the sine near DC or its phase onto itself give no phase.
MAX_CONDITION = 1e3


def sine_delay(times, values, frequency):
    """Delay of held samples taken near the given times on a sine of the given frequency.

    The samples are fitted with a sin(w t) + b cos(w t) + c, and the returned delay d makes
    sin(w (t + d)) match them, within half a period of zero. Returns (delay in seconds, amplitude).
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 4:
        raise ValueError(f"need at least four times and as many values, got {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a time or a held value is not a finite number")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} must be a positive number")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    if np.linalg.cond(basis) > MAX_CONDITION:
        raise ValueError(f"sample times alias {frequency / 1e6:g} MHz so that its phase cannot be fitted")
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = float(np.hypot(a, b))
    residual = float(np.sqrt(np.mean((basis @ np.array([a, b, c]) - values) ** 2)))
    if not amplitude > 0 or residual > MAX_RESIDUAL_SHARE * amplitude:
        raise ValueError(f"held values are not one sine of {frequency / 1e6:g} MHz: rms residual {residual:.3g} V "
                         f"on an amplitude of {amplitude:.3g} V")
    return float(np.arctan2(b, a) / omega), amplitude


def channel_instants(grids, held, frequency):
    """Each channel's sampling instant about the mean of all channels, in seconds.

    grids: each channel's ideal sampling times. held: its held samples at those times.
    """
    if len(grids) != len(held) or len(grids) < 2:
        raise ValueError("one grid for each channel's held samples, and at least two channels")
    phasors = np.array([np.exp(2j * np.pi * frequency * sine_delay(grid, values, frequency)[0])
                        for grid, values in zip(grids, held)])
    mean = phasors.mean()
    if abs(mean) < 0.5:
        raise ValueError("the channels' phases are spread over the period, with no common instant")
    return np.angle(phasors / mean) / (2 * np.pi * frequency)
