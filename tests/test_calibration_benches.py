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


def four_samples(rho_rows=None):
    """Four samples whose d0 deviations about their means are +-1 and +-2 ps, weights and offsets spread."""
    samples = {}
    for seed in range(1, 5):
        d0 = np.array([1.0, -1.0, 2.0, -2.0]) + 100.0 * seed
        weights = [[1.0 + 0.01 * (seed + j) * (bit + 1) for bit in range(7)] for j in range(4)]
        rho = rho_rows if rho_rows is not None else [[-2.0 + 0.1 * (seed - j)] * 3 for j in range(4)]
        samples[seed] = ch.Parameters(d0, weights, rho, [seed - j for j in range(4)])
    return samples


def test_population_takes_d0_about_each_sample_mean():
    population = model_bench.Population(four_samples())
    assert population.count == 16 and population.samples == 4
    assert population.centre_d0_ps == pytest.approx(250.0)
    # deviations 1, 1, 4, 4 a sample over 16 - 4 degrees of freedom
    assert population.d0.sigma[0] == pytest.approx(np.sqrt(40 / 12))
    assert population.d0.bound[0] > population.d0.sigma[0] * 1.3
    assert population.rho.factor == pytest.approx(1.3248, rel=2e-3)
    with pytest.raises(ValueError):
        model_bench.Population({})


def test_draws_are_fixed_independent_and_inside_their_ranges():
    population = model_bench.Population(four_samples())
    draws = model_bench.make_draws(population, 0.1, count=400)
    assert draws == model_bench.make_draws(population, 0.1, count=400)
    skews = np.array([draw["skew_ps"] for draw in draws])
    assert skews.min() >= -25 and skews.max() <= 25 and skews.std() > 10
    loads = np.array([draw["load_ff"] for draw in draws])
    assert loads.min() >= 0 and loads.max() <= 2 and loads.max() - loads.min() > 1.9
    d0 = np.array([draw["d0_ps"] for draw in draws]) - population.centre_d0_ps
    assert np.std(d0) == pytest.approx(population.d0.bound[0], rel=0.1)
    # channels of one draw are not copies of each other, nor correlated
    assert abs(np.corrcoef(d0[:, 0], d0[:, 1])[0, 1]) < 0.15
    assert all(draw["tone_mhz"] == pytest.approx(230.0325) for draw in draws)
    with pytest.raises(ValueError):
        model_bench.make_draws(population, float("nan"))


def test_hold_load_enters_as_an_earlier_signal_instant():
    # equal rho on every channel, so the fitted rho has no spread and only the load moves it
    population = model_bench.Population(four_samples([[-2.0, -1.0, 0.5]] * 4))
    draws = model_bench.make_draws(population, 0.5, count=20)
    for draw in draws:
        for j in range(4):
            shift = 0.5 * draw["load_ff"][j]
            assert draw["rho_ps"][j] == pytest.approx([-2.0 + shift, -1.0 + shift, 0.5 + shift], abs=1e-6)


def test_replica_offset_sigma_takes_the_worst_code_in_both_orders():
    samples = four_samples([[0.0, 0.0, 0.0]] * 4)
    samples[1] = ch.Parameters(samples[1].d0_ps, samples[1].weight_ps, [[0.0, 4.0, 1.0]] + [[0.0] * 3] * 3, [0] * 4)
    expected = np.std([4.0] + [0.0] * 15, ddof=1)
    assert model_bench.replica_offset_sigma(samples) == pytest.approx(expected)
    samples[1] = ch.Parameters(samples[1].d0_ps, samples[1].weight_ps, [[1.0, 0.0, 4.0]] + [[0.0] * 3] * 3, [0] * 4)
    assert model_bench.replica_offset_sigma(samples) == pytest.approx(expected)
    with pytest.raises(ValueError):
        model_bench.replica_offset_sigma({})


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


def test_population_comparison_rows_in_order():
    import population as population_bench

    whole = model_bench.Population(four_samples())
    rows = population_bench.comparison(whole, whole)
    names = [row[0] for row in rows]
    assert names[:5] == ["d0 about sample mean", "comparator offset, mV", "rho at code 0", "rho at code 64",
                         "rho at code 127"]
    assert len(rows) == 12
    assert rows[0][1] == pytest.approx(whole.d0.sigma[0]) and rows[0][3] == pytest.approx(whole.d0.bound[0])
    assert rows[11][1] == pytest.approx(whole.weight.sigma[6])


def test_load_slope_known_and_refusals():
    # 4 fF more on channels 1 and 3 moves their signal instants 0.4 ps earlier, so rho rises
    rho = np.array([[0.4, 0.5, 0.3], [0.0, 0.0, 0.0], [0.4, 0.3, 0.5], [0.0, 0.0, 0.0]])
    assert model_bench.load_slope(rho, 4.0) == pytest.approx(0.1)
    assert model_bench.load_slope(rho + 2.0, 2.0) == pytest.approx(0.2)
    # loads on the wrong channels read a negative slope, which is no sampler's
    with pytest.raises(ValueError):
        model_bench.load_slope(rho[[1, 0, 3, 2]], 4.0)
    with pytest.raises(ValueError):
        model_bench.load_slope(rho[:3], 4.0)
    broken = rho.copy()
    broken[2, 1] = math.nan
    with pytest.raises(ValueError):
        model_bench.load_slope(broken, 4.0)


def test_sampler_deck_adds_signal_load_on_chosen_channels():
    corner = ch.Corner({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "/tmp",
                        "SIGNOFF_VDD": "1.6", "SIGNOFF_CORNER": "tt_1v80_27c"})
    schedule, blocks, _, stop = ch.rho_plan(lambda code: 0.9e-9)
    text = ch.sampler_deck(corner, schedule, blocks, stop, signal_extra_ff=(4, 0, 2.5, 0))
    assert "cextrap1 holdp1 0 4f" in text and "cextran1 holdn1 0 4f" in text
    assert "cextrap3 holdp3 0 2.5f" in text
    assert "cextrap2" not in text and "cextrap4" not in text
    with pytest.raises(ValueError):
        ch.sampler_deck(corner, schedule, blocks, stop, signal_extra_ff=(4, 0, 4))
    with pytest.raises(ValueError):
        ch.sampler_deck(corner, schedule, blocks, stop, signal_extra_ff=(4, -1, 4, 0))
