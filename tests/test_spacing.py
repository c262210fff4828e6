"""Tests of the phase spacing measurement."""

import numpy as np
import pytest

from tools import spacing

PS = 1e-12


def test_slot_residual_folds_channels():
    times = np.array([2.0e-9 + 4e-9 * n for n in range(3)])
    assert np.allclose(spacing.slot_residual(times, 1), 2.0e-9)
    assert np.allclose(spacing.slot_residual(times + 1e-9, 2), 2.0e-9)
    with pytest.raises(ValueError):
        spacing.slot_residual([], 1)
    with pytest.raises(ValueError):
        spacing.slot_residual([1e-9], 5)


def test_codes_cancel_known_skews():
    step = 1.0 * PS
    skews = np.array([25, -25, 10, -10]) * PS
    first = 600 * PS + skews + 64 * step          # at code 64
    second = 600 * PS + skews                     # at code 0
    codes, steps = spacing.equalising_codes(first, second, 64, 0)
    assert codes == [39, 89, 54, 74]
    assert np.allclose(steps, step)
    error, _ = spacing.spacing_error(first + (np.array(codes) - 64) * step)
    assert error < 1.01 * PS


def test_codes_follow_unequal_steps_and_order():
    first = np.array([700, 700, 700, 700]) * PS
    second = np.array([636, 604, 636, 604]) * PS   # steps of 1.0 and 1.5 ps
    codes, steps = spacing.equalising_codes(first, second, 64, 0)
    assert codes == [64, 64, 64, 64]
    first = np.array([712, 700, 700, 700]) * PS
    codes, _ = spacing.equalising_codes(first, first - 64 * PS, 64, 0)
    assert codes == [55, 67, 67, 67]
    reversed_codes, _ = spacing.equalising_codes(first[::-1], first[::-1] - 64 * PS, 64, 0)
    assert reversed_codes == codes[::-1]


def test_codes_refuse_falling_delay_and_bad_input():
    first = np.full(4, 700 * PS)
    with pytest.raises(ValueError):
        spacing.equalising_codes(first, first + 10 * PS, 64, 0)
    with pytest.raises(ValueError):
        spacing.equalising_codes(first[:3], first[:3], 64, 0)
    with pytest.raises(ValueError):
        spacing.equalising_codes(first, [np.nan] * 4, 64, 0)


def test_spacing_error_includes_wrap_pair():
    error, spacings = spacing.spacing_error(np.array([0, 0, 0, 3]) * PS)
    assert error == pytest.approx(3 * PS)
    assert spacings[2] == pytest.approx(1003 * PS) and spacings[3] == pytest.approx(997 * PS)
    error, _ = spacing.spacing_error(np.array([0, 6, 0, 0]) * PS)
    assert error == pytest.approx(6 * PS)
    with pytest.raises(ValueError):
        spacing.spacing_error([0, 0, 0])


def test_spacing_error_refuses_folded_spacings():
    # channel 2 folded a whole period early reads a spacing of -2.995 ns, channel 3 late by 1.2 ns
    # reads 2.2 ns; neither is a spacing error of the circuit
    with pytest.raises(ValueError):
        spacing.spacing_error(np.array([0, -3995, 0, 0]) * PS)
    with pytest.raises(ValueError):
        spacing.spacing_error(np.array([0, 0, 1200, 0]) * PS)
    with pytest.raises(ValueError):
        spacing.spacing_error(np.array([0, 0, 0, -1100]) * PS)
    # 900 ps and 1,100 ps spacings are far off but in order
    error, _ = spacing.spacing_error(np.array([0, 0, 100, 0]) * PS)
    assert error == pytest.approx(100 * PS)


def test_glitch_excursion():
    residuals = np.array([10.0, 11.0, 10.0, 11.0, 10.0]) * PS
    codes = np.array([63, 64, 63, 64, 63])
    excursion, step = spacing.glitch_excursion(residuals, codes)
    assert excursion == 0 and step == pytest.approx(1 * PS)
    late = np.append(residuals, 75 * PS)
    excursion, _ = spacing.glitch_excursion(late, np.append(codes, 127))
    assert excursion == pytest.approx(64 * PS)
    early = np.append(residuals, -54 * PS)
    excursion, _ = spacing.glitch_excursion(early, np.append(codes, 0))
    assert excursion == pytest.approx(64 * PS)
    with pytest.raises(ValueError):
        spacing.glitch_excursion(residuals, np.full(5, 63))


def test_codes_from_per_channel_second_codes():
    step = 1.2 * PS
    skews = np.array([25, -25, 10, -10]) * PS
    first = 600 * PS + skews + 64 * step
    guess = [39, 89, 54, 74]
    second = first + (np.array(guess) - 64) * step
    codes, steps = spacing.equalising_codes(first, second, 64, guess)
    assert np.allclose(steps, step)
    error, _ = spacing.spacing_error(first + (np.array(codes) - 64) * step)
    assert error < 1.21 * PS
    with pytest.raises(ValueError):
        spacing.equalising_codes(first, second, 64, [39, 64, 54, 74])


def test_corrected_codes_follow_a_curved_delay():
    # delay(code) = 0.8 ps a code plus a bend of 0.004 ps per code squared, equal offsets
    def delay(code):
        return (0.8 * code + 0.004 * code * code) * PS
    skews = np.array([10, -10, 4, -4]) * PS
    first = [(64, delay(64) + skew) for skew in skews]
    guess = [(54, delay(54) + skews[0]), (74, delay(74) + skews[1]), (60, delay(60) + skews[2]), (68, delay(68) + skews[3])]
    predicted, _ = spacing.equalising_codes([p[1] for p in first], [g[1] for g in guess], 64, [g[0] for g in guess])
    points = [[first[j], guess[j], (predicted[j], delay(predicted[j]) + skews[j])] for j in range(4)]
    codes, steps = spacing.corrected_codes(points)
    residuals = np.array([delay(code) for code in codes]) + skews
    error, _ = spacing.spacing_error(residuals)
    assert error < 1.0 * PS
    assert np.all(steps > 0.8 * PS)
    # the same points given in another order for the earlier ones give the same codes
    swapped = [[guess[j], first[j], points[j][2]] for j in range(4)]
    assert spacing.corrected_codes(swapped)[0] == codes


def test_corrected_codes_use_the_nearest_earlier_point():
    # latest at 70; the earlier point at 66 is nearer than 20, so its slope of 2 ps a code is used
    points = [[(20, 0.0), (66, 92 * PS), (70, 100 * PS)]] + [[(60, 0.0), (70, 10 * PS)]] * 3
    _, steps = spacing.corrected_codes(points)
    assert steps[0] == pytest.approx(2 * PS)
    assert steps[1] == pytest.approx(1 * PS)


def test_corrected_codes_refuse_garbled_points():
    with pytest.raises(ValueError):
        spacing.corrected_codes([[(64, 0.0), (70, 6 * PS)]] * 3)
    with pytest.raises(ValueError):
        spacing.corrected_codes([[(64, 0.0)]] * 4)
    with pytest.raises(ValueError):
        spacing.corrected_codes([[(64, 0.0), (64, 1 * PS)]] * 4)
    with pytest.raises(ValueError):
        spacing.corrected_codes([[(64, 0.0), (70, float("nan"))]] * 4)


def test_corrected_codes_pass_over_a_flat_step():
    # channel 1's nearest earlier point (84) lies level with the latest (82); the next one (64) is used
    flat = [(64, -16 * PS), (84, 2.0 * PS), (82, 2.1 * PS)]
    others = [[(64, 0.0), (70, 6 * PS)]] * 3
    _, steps = spacing.corrected_codes([flat] + others)
    assert steps[0] == pytest.approx(18.1 * PS / 18)
    reordered = [(84, 2.0 * PS), (64, -16 * PS), (82, 2.1 * PS)]
    assert spacing.corrected_codes([reordered] + others)[1][0] == pytest.approx(steps[0])
    with pytest.raises(ValueError):
        spacing.corrected_codes([[(84, 2.0 * PS), (82, 2.1 * PS)]] + others)


def test_aligned_residuals_unfold_a_channel_across_the_fold():
    # channel 2 sits 200 ps before its slot, which its own fold puts at 3.8 ns
    folded = np.array([100, 3800, 110, 90]) * PS
    aligned = spacing.aligned_residuals(folded)
    assert aligned == pytest.approx(np.array([100, -200, 110, 90]) * PS)
    error, spacings = spacing.spacing_error(aligned)
    assert error == pytest.approx(310 * PS)
    assert spacings == pytest.approx(np.array([700, 1310, 980, 1010]) * PS)
    # the same with the channels in the other order, and a channel late across the fold
    assert spacing.aligned_residuals(folded[::-1]) == pytest.approx(aligned[::-1])
    late = spacing.aligned_residuals(np.array([3900, 3950, 60, 3920]) * PS)
    assert late == pytest.approx(np.array([3900, 3950, 4060, 3920]) * PS)
    # residuals away from the fold keep their values
    steady = np.array([700, 720, 690, 705]) * PS
    assert spacing.aligned_residuals(steady) == pytest.approx(steady)


def test_aligned_residuals_refuse_garbled_input():
    with pytest.raises(ValueError):
        spacing.aligned_residuals([0, 0, 0])
    with pytest.raises(ValueError):
        spacing.aligned_residuals(np.array([0, np.nan, 0, 0]))
    with pytest.raises(ValueError):
        spacing.aligned_residuals(np.array([0, 1000, 2000, 3000]) * PS)
