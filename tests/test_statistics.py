"""Chi-square bounds and fitted normals of the model's draws."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import statistics  # noqa: E402


@pytest.mark.parametrize("dof, expected", [(1, 0.01579), (12, 6.304), (15, 8.547), (30, 20.599), (40, 29.051)])
def test_chi_square_lower_decile_matches_tables(dof, expected):
    assert statistics.chi_square_quantile(0.1, dof) == pytest.approx(expected, rel=2e-3)


def test_chi_square_upper_quantile():
    assert statistics.chi_square_quantile(0.9, 15) == pytest.approx(22.307, rel=2e-3)


def test_bound_factor_for_sixteen_channels():
    assert statistics.sigma_bound_factor(15) == pytest.approx(1.3248, rel=2e-3)


@pytest.mark.parametrize("probability, dof", [(0, 5), (1, 5), (0.1, 0), (0.1, 2.5)])
def test_chi_square_rejects_bad_arguments(probability, dof):
    with pytest.raises(ValueError):
        statistics.chi_square_quantile(probability, dof)


def test_fitted_normal_known_sigma():
    values = np.array([1.0, -1.0, 3.0, -3.0])
    fitted = statistics.FittedNormal(values)
    assert fitted.dof == 3
    assert fitted.mean[0] == pytest.approx(0.0)
    assert fitted.sigma[0] == pytest.approx(np.sqrt(20 / 3))
    assert fitted.bound[0] == pytest.approx(fitted.sigma[0] * statistics.sigma_bound_factor(3))


def test_fitted_normal_groups_take_out_each_mean():
    # two samples of two channels: deviations +-1 and +-2 about means 10 and -5
    values = [11.0, 9.0, -3.0, -7.0]
    fitted = statistics.FittedNormal(values, groups=[1, 1, 2, 2])
    assert fitted.dof == 2
    assert fitted.mean[0] == 0
    assert fitted.sigma[0] == pytest.approx(np.sqrt((1 + 1 + 4 + 4) / 2))


def test_fitted_normal_keeps_correlation_and_scale():
    generator = np.random.default_rng(3)
    base = generator.normal(size=4000)
    values = np.column_stack([base, 2 * base + 0.1 * generator.normal(size=4000)])
    fitted = statistics.FittedNormal(values)
    drawn = fitted.draw(np.random.default_rng(4), 20000)
    assert np.corrcoef(drawn.T)[0, 1] > 0.99
    assert np.std(drawn[:, 1]) / np.std(drawn[:, 0]) == pytest.approx(2.0, rel=0.02)
    assert np.std(drawn[:, 0]) == pytest.approx(fitted.bound[0], rel=0.03)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan"), 2.0], [], [[1.0, 2.0]]])
def test_fitted_normal_rejects_garbled_samples(values):
    with pytest.raises(ValueError):
        statistics.FittedNormal(values)


def test_fitted_normal_rejects_mismatched_groups():
    with pytest.raises(ValueError):
        statistics.FittedNormal([1.0, 2.0, 3.0], groups=[1, 1])
    with pytest.raises(ValueError):
        statistics.FittedNormal([1.0, 2.0], groups=[1, 2])
