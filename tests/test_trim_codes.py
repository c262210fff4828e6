"""Tests of the trim codes taken from each channel's delay at every code."""

import numpy as np
import pytest

from tools import spacing, trim_codes

PS = 1e-12
CODES = np.arange(128)


def linear(steps_ps, base_ps=900.0):
    return np.array([base_ps * PS + step * PS * CODES for step in steps_ps])


def test_codes_cancel_known_skews_at_one_step():
    skews = np.array([25, -25, 10, -10]) * PS
    codes, predicted, error = trim_codes.equalising_codes(linear([1.0] * 4), skews)
    assert codes == [39, 89, 54, 74]
    assert error < 0.01 * PS
    assert np.allclose(predicted, predicted[0])


def test_codes_follow_unequal_steps():
    # Channel 1 steps 2 ps a code, so it moves half as far; a step read twice too small gives 49.
    skews = np.array([20, 0, 0, 0]) * PS
    codes, _, error = trim_codes.equalising_codes(linear([2.0, 1.0, 1.0, 1.0]), skews)
    assert codes == [28, 76, 76, 76]
    assert error < 0.01 * PS


def test_sign_of_skew_and_channel_order():
    # A channel that samples late takes a lower code, in either order of the channels.
    skews = np.array([12, 0, -12, 0]) * PS
    codes, _, _ = trim_codes.equalising_codes(linear([1.0] * 4), skews)
    assert codes[0] < codes[1] < codes[2]
    assert codes[0] == codes[1] - 12 and codes[2] == codes[1] + 12
    flipped, _, _ = trim_codes.equalising_codes(linear([1.0] * 4), skews[::-1])
    assert flipped == codes[::-1]


def test_mean_code_held_near_its_target():
    codes, _, _ = trim_codes.equalising_codes(linear([1.0] * 4), np.zeros(4))
    assert codes == [64] * 4
    codes, _, _ = trim_codes.equalising_codes(linear([1.0] * 4), np.zeros(4), mean_code=30)
    assert codes == [30] * 4


def test_bent_curve_is_followed():
    # Channel 2's delay is flat over codes 60 to 70, so the curve, not a line, sets its code.
    curves = linear([1.0] * 4)
    curves[1, 60:71] = curves[1, 60]
    curves[1, 71:] -= 10 * PS
    skews = np.array([0, -5, 0, 0]) * PS
    codes, predicted, error = trim_codes.equalising_codes(curves, skews)
    assert error < 0.51 * PS
    assert np.allclose(predicted, skews + curves[np.arange(4), codes])


def test_offsets_from_a_measured_point():
    curves = linear([1.0, 1.5, 1.0, 0.8])
    offsets = np.array([3, -4, 1, 0]) * PS
    residuals = offsets + curves[np.arange(4), [10, 20, 30, 40]]
    assert np.allclose(trim_codes.measured_offsets(curves, [10, 20, 30, 40], residuals), offsets)
    assert trim_codes.nearest_codes(curves, offsets, residuals[0])[0] == 10


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        trim_codes.equalising_codes(linear([1.0] * 3), np.zeros(3))
    curves = linear([1.0] * 4)
    curves[2, 5] = np.nan
    with pytest.raises(ValueError):
        trim_codes.equalising_codes(curves, np.zeros(4))
    with pytest.raises(ValueError):
        trim_codes.equalising_codes(linear([1.0] * 4), [0, 0, np.inf, 0])
    with pytest.raises(ValueError):
        trim_codes.measured_offsets(linear([1.0] * 4), [0, 1, 2, 128], np.zeros(4))
    with pytest.raises(ValueError):
        # ranges that no common residual reaches
        trim_codes.equalising_codes(linear([1.0] * 4), np.array([0, 500, 0, 0]) * PS)


def test_mean_code_not_pulled_by_rounding():
    # Uneven steps let a far target round luckily; the codes stay about the mean code instead.
    curves = linear([1.0, 1.3, 0.9, 1.1])
    codes, _, _ = trim_codes.equalising_codes(curves, np.array([25, -25, 10, -10]) * PS)
    assert abs(np.mean(codes) - 64) <= trim_codes.MEAN_SLACK
