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
from tools import spacing, waves  # noqa: E402

PS = 1e-12




def sampler_waves(delays, cks_after=500 * PS, vdd=1.6, signal_hz=cal.SIGNAL_MHZ * 1e6, tone_hz=cal.TONE_MHZ * 1e6,
                  replica_delays=None):
    """Waves of four channels whose cks falls cks_after each phase fall and whose samplers hold the
    input at that edge plus their delay (signal) or replica delay (tone), held until the next edge."""
    replica_delays = delays if replica_delays is None else replica_delays
    _, cycles, stop = cal.phase_plan([64] * 4)
    time = np.arange(0.0, stop, 2 * PS)
    columns = {"time": time}
    for j in range(1, 5):
        every = np.arange(0, cycles[-1] + 2)
        falls = cal.ideal_grid(j, every) + cks_after
        cks = np.zeros_like(time)
        for fall in falls:
            cks[(time > fall - 2e-9) & (time <= fall)] = vdd
        columns[f"v(cks{j})"] = cks
        previous = np.searchsorted(falls, time) - 1
        sampled = falls[np.clip(previous, 0, None)]
        columns[f"v(holdp{j},holdn{j})"] = 0.3 * np.sin(2 * np.pi * signal_hz * (sampled + delays[j - 1]))
        columns[f"v(repp{j},repn{j})"] = 0.4 * np.sin(2 * np.pi * tone_hz * (sampled + replica_delays[j - 1]))
    names = list(columns)
    return waves.Waves(names, np.column_stack([columns[name] for name in names]))


def test_phase_instants_of_known_samplers():
    delays = np.array([3.0, -2.0, 1.0, -2.0]) * PS
    replica = np.array([1.0, 1.0, -1.0, -1.0]) * PS
    table = sampler_waves(delays, replica_delays=replica)
    _, cycles, _ = cal.phase_plan([64] * 4)
    signal, found_replica, cks = cal.phase_instants(table, 1.6, cycles, cal.SIGNAL_MHZ * 1e6, cal.TONE_MHZ * 1e6)
    assert np.allclose(signal, delays, atol=0.02 * PS)
    assert np.allclose(found_replica, replica, atol=0.02 * PS)
    assert np.allclose(cks, 0.0, atol=0.01 * PS)
    error, spacings = spacing.spacing_error(signal)
    assert error == pytest.approx(5 * PS, abs=0.05 * PS)
    assert spacings[0] == pytest.approx(995 * PS, abs=0.05 * PS)
    # the same channels in the other order
    signal, _, _ = cal.phase_instants(sampler_waves(delays[::-1]), 1.6, cycles, cal.SIGNAL_MHZ * 1e6,
                                      cal.TONE_MHZ * 1e6)
    assert np.allclose(signal, delays[::-1], atol=0.02 * PS)


def test_phase_instants_refuse_a_missing_edge_or_vector():
    table = sampler_waves(np.zeros(4))
    _, cycles, _ = cal.phase_plan([64] * 4)
    column = table.names.index("v(cks3)")
    flat = table.table.copy()
    flat[:, column] = 0.0
    with pytest.raises(ValueError):
        cal.phase_instants(waves.Waves(table.names, flat), 1.6, cycles, cal.SIGNAL_MHZ * 1e6, cal.TONE_MHZ * 1e6)
    names = [name.replace("v(repp2,repn2)", "v(other)") for name in table.names]
    with pytest.raises(KeyError):
        cal.phase_instants(waves.Waves(names, table.table), 1.6, cycles, cal.SIGNAL_MHZ * 1e6, cal.TONE_MHZ * 1e6)


def test_sine_sources_are_differential_about_the_common_mode():
    lines = ch.sine_lines("sig", "inp", "inn", 240e6, cal.SIGNAL_VPP)
    assert "sin(0.8 0.17825 2.400000e+08 0 0 0)" in lines[0]
    assert lines[1].endswith("0 0 180)")
    assert cal.SIGNAL_VPP == pytest.approx(0.713, abs=0.001)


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
