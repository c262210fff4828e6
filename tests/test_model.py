"""Real-number model: measurements with known answers, draws, failures and speed."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import simulate  # noqa: E402

OMEGA = 2 * math.pi * 240e6


def draw(**changes):
    base = {
        "skew_ps": [0.0, 0.0, 0.0, 0.0],
        "d0_ps": [0.0, 0.0, 0.0, 0.0],
        "weight_ps": [[1.1 * 2**bit for bit in range(7)] for _ in range(4)],
        "rho_ps": [[0.0] * 3 for _ in range(4)],
        "offset_mv": [0.0] * 4,
        "noise_mv": 0.0,
        "tone_mhz": 230.0325,
    }
    base.update(changes)
    return base


# Timing spur

def test_spur_of_one_late_channel():
    """Known answer: one channel late by d puts |w d / 4| into each of the three spurs."""
    expected = 20 * math.log10(OMEGA * 4e-12 / 4)
    assert simulate.timing_spur_dbc([4.0, 0.0, 0.0, 0.0]) == pytest.approx(expected, abs=0.05)
    assert simulate.timing_spur_dbc([8.0, 0.0, 0.0, 0.0]) == pytest.approx(expected + 6.02, abs=0.05)
    # A common shift and a sign change leave the spur alone
    assert simulate.timing_spur_dbc([-4.0, 0.0, 0.0, 0.0]) == pytest.approx(expected, abs=0.05)
    assert simulate.timing_spur_dbc([14.0, 10.0, 10.0, 10.0]) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("instants", [[3.0, 0.0, -3.0, 0.0], [0.0, 3.0, 0.0, -3.0]])
def test_spur_picks_the_worst(instants):
    """(d, 0, -d, 0) puts w d / 2 into spurs 1 and 3 and nothing into spur 2, in either order."""
    expected = 20 * math.log10(OMEGA * 3e-12 / 2)
    assert simulate.timing_spur_dbc(instants) == pytest.approx(expected, abs=0.05)


def test_spur_total_matches_skew():
    """The three spurs sum to (w sigma)^2 for a small skew of sigma rms about the mean."""
    instants = np.array([2.0, -1.0, 0.5, -1.5])
    sigma = np.sqrt(np.mean((instants - instants.mean()) ** 2)) * 1e-12
    gains = np.exp(2j * np.pi * 240e6 * (instants - instants.mean()) * 1e-12)
    terms = np.abs(np.fft.fft(gains) / 4)
    assert np.sum(terms[1:] ** 2) / terms[0] ** 2 == pytest.approx((OMEGA * sigma) ** 2, rel=0.01)


@pytest.mark.parametrize("instants", [[1.0, 2.0, 3.0], [1.0, float("nan"), 0.0, 0.0], "garbled"])
def test_spur_rejects_bad_instants(instants):
    with pytest.raises(ValueError):
        simulate.timing_spur_dbc(instants)


# Draws

@pytest.mark.parametrize("change", [
    {"skew_ps": [0.0, 0.0, 0.0]},
    {"weight_ps": [[1.0] * 6] * 4},
    {"rho_ps": [[0.0, 0.0, float("nan")]] * 4},
    {"harmonics_dbc": {9: -60.0}},
    {"noise_mv": -1.0},
    {"override_codes": [0, 64, 128, 1]},
])
def test_garbled_draws_are_refused(change):
    with pytest.raises(ValueError):
        simulate.check_draw(draw(**change))


def test_missing_key_is_refused():
    broken = draw()
    del broken["d0_ps"]
    with pytest.raises(ValueError):
        simulate.run([broken], workdir="unused")


# Simulator runs

@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    """Codes held at 64 by the override, so the instants are the skews plus d0."""
    draws = [draw(skew_ps=[3.0, -1.0, -1.0, -1.0], override_codes=[64] * 4),
             draw(skew_ps=[-1.0, 3.0, -1.0, -1.0], override_codes=[64] * 4),
             draw(skew_ps=[1.0, 0.0, 0.0, 0.0], d0_ps=[1.0, -1.0, 1.0, -1.0], override_codes=[64] * 4)]
    return simulate.run(draws, frames=2**14, measure_frames=2**13,
                        workdir=tmp_path_factory.mktemp("known"))


def test_residual_skew_known_answer(known_runs):
    first, second, third = known_runs
    assert first["skew_rms_ps"] == pytest.approx(math.sqrt(3), abs=1e-3)
    assert first["mean_instant_ps"] == pytest.approx([3.0, -1.0, -1.0, -1.0], abs=1e-3)
    assert second["mean_instant_ps"] == pytest.approx([-1.0, 3.0, -1.0, -1.0], abs=1e-3)
    # (2, -1, 1, -1) about its mean 0.25
    expected = np.array([2.0, -1.0, 1.0, -1.0]) - 0.25
    assert third["skew_rms_ps"] == pytest.approx(np.sqrt(np.mean(expected**2)), abs=1e-3)
    assert third["spur_dbc"] == pytest.approx(simulate.timing_spur_dbc(expected), abs=1e-3)
    for result in known_runs:
        assert result["codes"] == [64] * 4
        assert result["settled_frame"] == 0


def test_delay_table_known_answer(tmp_path):
    table = np.array(simulate.delay_table(draw(d0_ps=[10.0, 20.0, 30.0, 40.0]), workdir=tmp_path))
    codes = np.arange(128)
    for channel in range(4):
        assert table[channel] == pytest.approx(10.0 * (channel + 1) + 1.1 * codes, abs=1e-3)


def test_simulator_failure_raises(tmp_path):
    """A tone beyond the model's integer range makes the driver fail, which must not pass."""
    with pytest.raises(simulate.ModelError):
        simulate.run([draw(tone_mhz=5000.0)], frames=64, measure_frames=32, workdir=tmp_path)


def test_frames_per_second(tmp_path):
    result = simulate.run([draw(skew_ps=[25.0, -25.0, 10.0, -10.0], noise_mv=1.0)],
                          workdir=tmp_path)[0]
    rate = 2**21 / result["cpu_s"]
    print(f"model: {rate / 1e3:.0f} thousand frames per second, 2^21 frames in {result['cpu_s']:.2f} CPU-s")
    assert result["cpu_s"] < 20
    assert result["skew_rms_ps"] < 3.0 and result["settled_frame"] is not None


# Count statistics

import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("count_statistics", ROOT / "model" / "count_statistics.py")
count_statistics = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(count_statistics)


def test_window_differences_known_answer():
    """Pair 4->1 one event ahead each block: channel 1 reads +8 a 4096-frame window, channel 4 -8."""
    blocks = np.zeros((32, 4), dtype=int) + 100
    blocks[:, 3] += 1
    final, running = count_statistics.window_differences(blocks, 4096)
    assert final.shape == (4, 4)
    assert np.all(final[:, 0] == 8) and np.all(final[:, 3] == -8)
    assert np.all(final[:, 1:3] == 0)
    assert np.all(running == 0)
    # A burst of five in the middle of the second window shows in its running distance only
    blocks[11, 3] += 5
    blocks[12, 3] -= 5
    final, running = count_statistics.window_differences(blocks, 4096)
    assert np.all(final[:, 0] == 8) and running[1, 0] == 5 and running[0, 0] == 0


def test_window_differences_refuse_bad_input(tmp_path):
    with pytest.raises(ValueError):
        count_statistics.window_differences(np.zeros((16, 3)), 4096)
    with pytest.raises(ValueError):
        count_statistics.window_differences(np.zeros((16, 4)), 1000)
    with pytest.raises(ValueError):
        count_statistics.window_differences(np.zeros((4, 4)), 4096)
    garbled = tmp_path / "blocks.txt"
    garbled.write_text("0 1 2 3\n")
    with pytest.raises(ValueError):
        count_statistics.read_blocks(garbled)
    with pytest.raises(OSError):
        count_statistics.read_blocks(tmp_path / "missing.txt")


# Frame and late-mask alignment against the replica of the schedule

_logic_spec = importlib.util.spec_from_file_location("logic_replica", ROOT / "tests" / "test_logic.py")
logic_replica = importlib.util.module_from_spec(_logic_spec)
_logic_spec.loader.exec_module(logic_replica)


@pytest.mark.parametrize("skews", [[0.0, 0.0, 0.0, 0.0], [0.0, 5.0, 0.0, 0.0], [5.0, 0.0, 0.0, -20.0]])
def test_pair_events_match_the_schedule_replica(tmp_path, skews):
    """The model's decisions reach the logic in the frames and slots that the schedule gives.

    Six frames pass from the start of a draw to the logic's first counted frame (four in reset and
    two through its reset synchroniser), so the replica starts six tone steps later.
    """
    frames, phase, tone_hz = 8192, 0.3125, 230.0325e6
    test = draw(skew_ps=skews, weight_ps=[[0.0] * 7] * 4, override_codes=[64] * 4, phase=phase)
    work = {"draws": [test], "frames": frames, "seed": 1}
    result = simulate.session("events", work, tmp_path)[0]

    step = (tone_hz * 32e-9) % 1.0
    start, late = logic_replica.schedule(frames)
    dec = logic_replica.decisions(np.arange(frames), late, (phase + 6 * step) % 1.0, skews)
    counted, events = logic_replica.zcd2_events(dec, start)
    assert result["pair_counted"] == counted.sum(axis=0).tolist()
    assert result["pair_events"] == events.sum(axis=0).tolist()
