"""bench/trim_post.py on delays and timings with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import trim_post  # noqa: E402

CODES = trim_post.CODES
NS = 1e-9
PS = 1e-12


def linear_delays(bases, steps):
    code = np.arange(CODES)
    return np.array([base + step * code for base, step in zip(bases, steps)])


def test_figures_of_linear_delays():
    delay = linear_delays([300 * PS, 310 * PS, 295 * PS, 305 * PS], [1.0 * PS, 1.2 * PS, 0.9 * PS, 1.1 * PS])
    result = trim_post.figures(delay)
    assert result["step_max_ps"] == pytest.approx(1.2)
    assert result["step_min_ps"] == pytest.approx(0.9)
    assert result["range_down_ps"] == pytest.approx(64 * 0.9)
    assert result["range_up_ps"] == pytest.approx(63 * 0.9)
    assert result["step_mean_ps"] == pytest.approx(1.05)
    # code 64 at 364, 386.8, 352.6 and 375.4 ps
    assert result["mid_spread_ps"] == pytest.approx(386.8 - 352.6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_pick_the_worst_channel_either_order(order):
    steps = [0.8 * PS, 1.4 * PS]
    delay = linear_delays([300 * PS, 300 * PS], [steps[order[0]], steps[order[1]]])
    delay[order[1], 40] -= 2.0 * PS  # one step falls by 0.6 ps on the steep channel
    result = trim_post.figures(delay)
    assert result["step_max_ps"] == pytest.approx(3.4)
    assert result["step_min_ps"] == pytest.approx(-0.6)
    assert result["range_down_ps"] == pytest.approx(64 * 0.8)


def test_figures_reject_a_short_or_broken_table():
    with pytest.raises(ValueError):
        trim_post.figures(np.zeros((4, CODES - 1)))
    delay = linear_delays([300 * PS] * 4, [1 * PS] * 4)
    delay[2, 7] = np.nan
    with pytest.raises(ValueError):
        trim_post.figures(delay)


def timing_table(gaps, bases=(300 * PS,) * 4, step=1.0 * PS):
    """Phases 1 ns apart, delays rising with the code, and each start a given gap after the
    sampling edge of the channel two slots earlier, in that edge's own cycle."""
    timing = {}
    code = np.arange(CODES)
    fall = {c: trim_post.FIRST_RISE + (c - 1) * NS + (code + trim_post.HOLD_CYCLE) * trim_post.PERIOD
            + trim_post.HALF_PERIOD for c in range(1, 5)}
    delay = {c: bases[c - 1] + step * code for c in range(1, 5)}
    sample = {c: fall[c] + delay[c] for c in range(1, 5)}
    for c in range(1, 5):
        earlier = (c - 3) % 4 + 1
        if earlier < c:
            edge = sample[earlier]
        else:  # the previous cycle, one code lower
            edge = fall[earlier] - trim_post.PERIOD + delay[earlier] - step
        opened = edge + gaps[c - 1]
        timing[c] = {"delay": delay[c], "sample": sample[c], "tracking": sample[c] - opened,
                     "start": opened - (fall[c] - trim_post.HALF_PERIOD)}
    return timing


@pytest.mark.parametrize("gaps", [(200 * PS, 260 * PS, 240 * PS, 250 * PS), (250 * PS, 240 * PS, 260 * PS, 200 * PS)])
def test_tracking_margin_and_lead(gaps):
    result = trim_post.tracking_figures(timing_table(gaps))
    assert result["track_margin_ps"] == pytest.approx(200.0)
    # 1 ns less the 127 ps range, the largest gap and two bench skews
    assert result["track_lead_ps"] == pytest.approx(1000.0 - 127.0 - 260.0 - 50.0)
    # from the start to the trimmed edge, 2 ns less the gap, plus a step after a previous-cycle edge
    lengths = [2.0 + (0.001 if (c - 3) % 4 + 1 > c else 0.0) - gaps[c - 1] / NS for c in range(1, 5)]
    assert result["tracking_ns"] == pytest.approx(min(lengths))


def test_tracking_lead_follows_the_late_channel():
    bases = (300 * PS, 300 * PS, 340 * PS, 300 * PS)
    result = trim_post.tracking_figures(timing_table((200 * PS,) * 4, bases=bases))
    # channel 3 samples 40 ps late, which shortens channel 1's time before channel 4 samples
    assert result["track_lead_ps"] == pytest.approx(1000.0 - 127.0 - 40.0 - 200.0 - 50.0)


def test_tracking_fails_without_an_earlier_edge():
    timing = timing_table((200 * PS,) * 4)
    timing[3]["sample"] = timing[3]["sample"] + 10 * NS
    with pytest.raises(ValueError):
        trim_post.tracking_figures(timing)
    del timing[2]
    with pytest.raises(ValueError):
        trim_post.tracking_figures(timing_table((200 * PS,) * 4) | {5: timing[1]})


def test_analysis_seconds_needs_the_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 12.5\n")
    assert trim_post.analysis_seconds(log) == pytest.approx(12.5)
    log.write_text("no time here\n")
    with pytest.raises(ValueError):
        trim_post.analysis_seconds(log)


def test_main_fails_on_a_missing_wave_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "trim_post.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "trim_post" in run.stderr
