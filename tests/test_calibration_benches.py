"""Tests of the cal, model_fit and model benches' own figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import cal  # noqa: E402
import characterise as ch  # noqa: E402
import model_draws as model_bench  # noqa: E402
import model_fit  # noqa: E402

PS = 1e-12




def instants_from_residuals(residuals, cycles=4):
    return np.array([[(j * 1e-9 + residuals[j]) + cycle * 4e-9 for cycle in range(cycles)] for j in range(4)])


def test_spacing_error_of_known_instants():
    residuals = np.array([900, 902, 897, 900]) * PS
    error, spacings, found = cal.spacing_figures(instants_from_residuals(residuals))
    assert np.allclose(found, residuals)
    assert np.allclose(spacings, np.array([1002, 995, 1003, 1000]) * PS)
    assert error == pytest.approx(5 * PS)


def test_spacing_error_finds_the_wrap_pair_and_ignores_one_outlier():
    residuals = np.array([900, 900, 900, 906]) * PS
    instants = instants_from_residuals(residuals)
    instants[1, 2] += 50 * PS                   # one sample of four, the median keeps it out
    error, spacings, _ = cal.spacing_figures(instants)
    assert error == pytest.approx(6 * PS)
    assert spacings[3] == pytest.approx(994 * PS)
    error, _, _ = cal.spacing_figures(instants_from_residuals(residuals[::-1]))
    assert error == pytest.approx(6 * PS)


def test_expected_instant_follows_codes_and_skews():
    parameters = ch.Parameters([800, 810, 790, 800], [[1, 2, 4, 8, 16, 32, 64]] * 4, [[0] * 3] * 4, [0] * 4)
    # codes 64, 0, 127, 1 add 64, 0, 127 and 1 ps; skews 25, -25, 10, -10
    value = cal.expected_instant(parameters, [64, 0, 127, 1], [25, -25, 10, -10])
    assert value == pytest.approx(np.mean([889, 785, 927, 791]) * PS)


def test_worst_error_in_both_orders():
    truth = np.full((4, 128), 800.0)
    model = truth.copy()
    model[1, 70] += 1.2
    model[3, 5] -= 1.7
    assert model_fit.worst_error(model, truth) == (pytest.approx(1.7), 4, 5)
    assert model_fit.worst_error(truth, model) == (pytest.approx(1.7), 4, 5)
    model[3, 5] = 800.0
    assert model_fit.worst_error(model, truth) == (pytest.approx(1.2), 2, 70)


def test_worst_error_refuses_bad_tables():
    good = np.zeros((4, 128))
    with pytest.raises(ValueError):
        model_fit.worst_error(good[:, :127], good[:, :127])
    bad = good.copy()
    bad[0, 0] = math.nan
    with pytest.raises(ValueError):
        model_fit.worst_error(bad, good)


def test_pool_keeps_d0_about_each_sample_mean():
    parameters = {
        3: ch.Parameters([800, 810, 790, 800], [[1] * 7] * 4, [[0.5, 0.5, 0.5]] * 4, [1, 2, 3, 4]),
        1: ch.Parameters([700, 700, 700, 720], [[2] * 7] * 4, [[-1, -1, -1]] * 4, [-1, -2, -3, -4]),
    }
    entries = model_bench.pool_entries(parameters)
    assert len(entries) == 8
    assert [entry["seed"] for entry in entries] == [1, 1, 1, 1, 3, 3, 3, 3]
    assert [entry["d0_ps"] for entry in entries] == [-5, -5, -5, 15, 0, 10, -10, 0]
    assert entries[3]["offset_mv"] == -4 and entries[6]["rho_ps"] == [0.5, 0.5, 0.5]
    with pytest.raises(ValueError):
        model_bench.pool_entries({})


def test_draws_are_fixed_and_inside_their_ranges():
    parameters = {1: ch.Parameters([700, 705, 695, 700], [[1] * 7] * 4, [[0] * 3] * 4, [1, 2, 3, 4])}
    entries = model_bench.pool_entries(parameters)
    draws, sources = model_bench.make_draws(entries, 800.0, count=50)
    again, _ = model_bench.make_draws(entries, 800.0, count=50)
    assert draws == again
    skews = np.array([draw["skew_ps"] for draw in draws])
    assert skews.min() >= -25 and skews.max() <= 25 and skews.std() > 10
    for draw, source in zip(draws, sources):
        for j, (seed, channel) in enumerate(source):
            assert draw["d0_ps"][j] == pytest.approx(800.0 + [0, 5, -5, 0][channel - 1])
            assert draw["offset_mv"][j] == channel
        assert draw["tone_mhz"] == pytest.approx(230.0325)
    with pytest.raises(ValueError):
        model_bench.make_draws(entries[:3], 800.0)


def test_rank_198_of_200_in_any_order():
    values = np.arange(200, dtype=float)
    generator = np.random.default_rng(3)
    assert model_bench.ranked(generator.permutation(values)) == 197.0
    assert model_bench.ranked(values[::-1]) == 197.0
    assert model_bench.ranked(-values) == -2.0
    with pytest.raises(ValueError):
        model_bench.ranked(values[:150])
    broken = values.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError):
        model_bench.ranked(broken)


def test_worst_draw_index_in_both_orders():
    assert model_bench.worst_index([1.0, 3.5, 2.0]) == 1
    assert model_bench.worst_index([2.0, 3.5, 1.0][::-1]) == 1
    with pytest.raises(ValueError):
        model_bench.worst_index([])
