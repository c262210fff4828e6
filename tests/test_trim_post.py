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
    # the main run and the second-supply run after a reset
    log.write_text("Total analysis time (seconds) = 80.25\nTotal analysis time (seconds) = 6.5\n")
    assert trim_post.analysis_seconds(log) == pytest.approx(86.75)
    log.write_text("no time here\n")
    with pytest.raises(ValueError):
        trim_post.analysis_seconds(log)


def test_main_fails_on_a_missing_wave_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "trim_post.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "trim_post" in run.stderr



def held_table(delays, vdd, cycles=10, names=None):
    """Phases and cks of four channels: channel c's cks falls delays[c - 1] after its phase falls,
    a number for every cycle or one a cycle. Edges are 20 ps ramps between flat samples."""
    end = trim_post.FIRST_RISE + 3 * NS + cycles * trim_post.PERIOD + 1 * NS
    ramp = 20 * PS
    points = [0.0, end]
    edges = {}
    for c in range(1, 5):
        rises = [trim_post.phase_rise(c, k) for k in range(cycles)]
        falls = [r + trim_post.HALF_PERIOD for r in rises]
        late = np.broadcast_to(np.asarray(delays[c - 1], dtype=float), (cycles,))
        edges[f"v(ck{c})"] = (rises, falls)
        edges[f"v(cks{c})"] = ([r + 1.2 * NS for r in rises], [f + d for f, d in zip(falls, late)])
        for rises_, falls_ in (edges[f"v(ck{c})"], edges[f"v(cks{c})"]):
            points.extend(e for instant in rises_ + falls_ for e in (instant, instant + ramp))
    time = np.unique(np.array(points))

    def level(rises, falls):
        value = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            up = np.clip((time - rise) / ramp, 0.0, 1.0)
            down = np.clip((time - fall) / ramp, 0.0, 1.0)
            value = np.maximum(value, vdd * up * (1 - down))
        return value

    columns = {name: level(*pair) for name, pair in edges.items()}
    columns["v(vdd)"] = np.full_like(time, vdd)
    names = names or ["v(vdd)"] + [f"v(ck{c})" for c in range(1, 5)] + [f"v(cks{c})" for c in range(1, 5)]
    table = np.column_stack([time] + [columns[name] for name in names])
    return trim_post.waves.Waves(["time"] + names, table)


@pytest.mark.parametrize("delays", [(700, 710, 690, 705), (705, 690, 710, 700)])
def test_held_delays_read_each_channel(delays):
    table = held_table([d * PS for d in delays], 1.9)
    result = trim_post.held_delays(table, 1.9)
    assert result * 1e12 == pytest.approx(delays, abs=0.01)


def test_held_delays_average_the_cycles():
    # channel 2 reads 700, 703 and 709 ps in cycles 2 to 4, and 650 ps before and after
    late = np.full(10, 650 * PS)
    late[2:5] = np.array([700, 703, 709]) * PS
    table = held_table([700 * PS, late, 700 * PS, 700 * PS], 1.9)
    assert trim_post.held_delays(table, 1.9)[1] * 1e12 == pytest.approx(704.0, abs=0.01)


def test_held_delays_fail_when_an_edge_is_missing():
    table = held_table([700 * PS] * 4, 1.9, cycles=4)
    with pytest.raises(ValueError):
        trim_post.held_delays(table, 1.9)


@pytest.mark.parametrize("first,second", [(1.8, 1.9), (1.9, 1.8)])
def test_supply_figure_keeps_its_sign_in_either_order(first, second):
    base = np.array([800.0, 810.0, 820.0, 830.0]) * PS
    # -100, -100, -120 and -120 ps per volt, mean -110
    slope = np.array([-100.0, -100.0, -120.0, -120.0]) * PS
    delay = {v: base + slope * (v - 1.8) for v in (first, second)}
    result = trim_post.supply_figure(delay[first], first, delay[second], second)
    assert result == pytest.approx(-110.0)


def test_supply_figure_rejects_close_supplies_and_bad_delays():
    delay = np.full(4, 800 * PS)
    with pytest.raises(ValueError):
        trim_post.supply_figure(delay, 1.80, delay, 1.82)
    with pytest.raises(ValueError):
        trim_post.supply_figure(delay[:3], 1.8, delay[:3], 1.9)
    broken = delay.copy()
    broken[1] = np.nan
    with pytest.raises(ValueError):
        trim_post.supply_figure(delay, 1.8, broken, 1.9)


def test_run_supply_must_be_flat_and_present():
    table = held_table([700 * PS] * 4, 1.7)
    assert trim_post.run_supply(table) == pytest.approx(1.7)
    ramp = trim_post.waves.Waves(["time", "v(vdd)"], np.array([[0.0, 1.6], [1e-9, 1.7]]))
    with pytest.raises(ValueError):
        trim_post.run_supply(ramp)
    missing = held_table([700 * PS] * 4, 1.7, names=["v(ck1)", "v(cks1)"])
    with pytest.raises(KeyError):
        trim_post.run_supply(missing)


def test_garbled_supply_file_fails():
    with pytest.raises(ValueError):
        trim_post.waves.read(ROOT / "tests" / "cases" / "trim_supply_garbled.dat")


def write_table(table, path):
    with open(path, "w") as stream:
        stream.write(" ".join(table.names) + "\n")
        for row in table.table:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_main(folder, vdd):
    (folder / "run.log").write_text("Total analysis time (seconds) = 90.0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "trim_post.py")], env=environment,
                          capture_output=True, text=True)


def test_main_prints_the_supply_figure_and_needs_its_files(tmp_path):
    cycles = CODES + trim_post.HOLD_CYCLE + 1
    late = 800 * PS + PS * np.clip(np.arange(cycles) - trim_post.HOLD_CYCLE, 0, CODES - 1)
    write_table(held_table([late] * 4, 1.8, cycles=cycles), tmp_path / trim_post.WAVE_FILE)
    run = run_main(tmp_path, 1.8)
    assert run.returncode == 1
    assert "trim_held.dat" in run.stderr
    # held code 64 reads 870 ps at 1.8 V and 860 ps at 1.9 V, -100 ps per volt; the sweep's
    # code 64 at 864 ps would give -40 ps per volt
    write_table(held_table([870 * PS] * 4, 1.8, cycles=6), tmp_path / trim_post.HELD_FILE)
    run = run_main(tmp_path, 1.8)
    assert run.returncode == 1
    assert "trim_supply.dat" in run.stderr
    write_table(held_table([860 * PS] * 4, 1.9, cycles=6), tmp_path / trim_post.SUPPLY_FILE)
    run = run_main(tmp_path, 1.8)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["code64_supply_ps_per_v"]) == pytest.approx(-100.0, abs=0.1)
    assert float(printed["step_max_ps"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["range_down_ps"]) == pytest.approx(64.0, abs=0.01)
