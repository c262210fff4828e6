"""Sampling instants from the phase of held samples of a known sine."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import phase  # noqa: E402

PS = 1e-12
SIGNAL = 240e6


def grid(channel, count=25):
    return 25e-9 + (channel - 1) * 1e-9 + 4e-9 * np.arange(count)


def held(channel, delay, frequency=SIGNAL, amplitude=0.178, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency * (grid(channel) + delay))


def test_delay_of_a_known_sine():
    delay, amplitude = phase.sine_delay(grid(1), held(1, 37 * PS, offset=0.01), SIGNAL)
    assert delay == pytest.approx(37 * PS, abs=0.001 * PS)
    assert amplitude == pytest.approx(0.178)
    # an earlier instant reads negative, not as its mirror
    assert phase.sine_delay(grid(1), held(1, -37 * PS), SIGNAL)[0] == pytest.approx(-37 * PS, abs=0.001 * PS)


def test_channel_instants_about_their_mean_in_both_orders():
    delays = np.array([503.0, 497.0, 501.0, 499.0]) * PS
    found = phase.channel_instants([grid(j) for j in range(1, 5)],
                                   [held(j, delays[j - 1]) for j in range(1, 5)], SIGNAL)
    assert np.allclose(found, [3 * PS, -3 * PS, 1 * PS, -1 * PS], atol=0.001 * PS)
    found = phase.channel_instants([grid(j) for j in range(1, 5)],
                                   [held(j, delays[4 - j]) for j in range(1, 5)], SIGNAL)
    assert np.allclose(found, [-1 * PS, 1 * PS, -3 * PS, 3 * PS], atol=0.001 * PS)


def test_instants_at_the_tone_and_at_90_mhz():
    for frequency in (230.0325e6, 90e6):
        delays = np.array([0.0, 2.0, -4.0, 2.0]) * PS
        found = phase.channel_instants([grid(j) for j in range(1, 5)],
                                       [held(j, delays[j - 1], frequency) for j in range(1, 5)], frequency)
        assert np.allclose(found, delays, atol=0.001 * PS)


def test_refuses_missing_or_garbled_samples():
    with pytest.raises(ValueError):
        phase.sine_delay([], [], SIGNAL)
    values = held(1, 0.0)
    values[3] = math.nan
    with pytest.raises(ValueError):
        phase.sine_delay(grid(1), values, SIGNAL)
    with pytest.raises(ValueError):
        phase.sine_delay(grid(1), held(1, 0.0)[:-1], SIGNAL)
    noise = np.random.default_rng(1).normal(0, 0.1, 25)
    with pytest.raises(ValueError):
        phase.sine_delay(grid(1), noise, SIGNAL)
    with pytest.raises(ValueError):
        phase.sine_delay(grid(1), held(1, 0.0), 0.0)


def test_refuses_a_frequency_that_aliases_to_dc():
    # 250 MHz sampled every 4 ns is the same point each time
    with pytest.raises(ValueError):
        phase.sine_delay(grid(1), held(1, 10 * PS, frequency=250e6), 250e6)


def test_refuses_channels_with_no_common_instant():
    spread = [held(j, (j - 1) * 1.04e-9) for j in range(1, 5)]
    with pytest.raises(ValueError):
        phase.channel_instants([grid(j) for j in range(1, 5)], spread, SIGNAL)
    with pytest.raises(ValueError):
        phase.channel_instants([grid(1)], [held(1, 0.0)], SIGNAL)
