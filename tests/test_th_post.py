"""bench/th_post.py on small run folders with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import th_post  # noqa: E402

CHANNELS = th_post.CHANNELS
STOPS = {1: 148e-9, 2: 148e-9}
RECORDS = {1: th_post.SFDR_RECORD, 2: th_post.IMAGE_RECORD}
AMPLITUDE = 0.3565
TRACK_DELAY = 0.6e-9
EDGE = 20e-12


def delay_of(delays, channel, cycle):
    """Sampling-edge delay; a callable gives one per cycle, a list one per channel."""
    return delays(channel, cycle) if callable(delays) else delays[channel]


def clock_table(delays, stop, vdd=1.8):
    """Trapezoidal cks waveforms: rise 0.6 ns after the phase, fall after the given delay."""
    corners = []
    for channel in range(CHANNELS):
        points = [(0.0, 0.0)]
        for cycle in range(int(stop / th_post.PERIOD) + 1):
            rise = th_post.OFFSET + channel * th_post.SLOT + cycle * th_post.PERIOD + TRACK_DELAY
            fall = th_post.nominal_fall(channel, cycle) + delay_of(delays, channel, cycle)
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        points = [p for p in points if p[0] <= stop] + [(stop, 0.0)]
        corners.append(np.array(points))
    grid = np.unique(np.concatenate([c[:, 0] for c in corners]))
    return grid, [np.interp(grid, c[:, 0], c[:, 1]) for c in corners]


def held_table(delays, stop, record, harmonics=None, gains=None):
    """Held values on the 1 ns grid, each the input at its channel's true sampling instant."""
    harmonics = harmonics or {}
    gains = gains or [1.0] * CHANNELS
    grid = np.arange(0, int(round(stop / 1e-9)) + 1) * 1e-9
    columns = [np.zeros_like(grid) for _ in range(CHANNELS)]
    omega = 2 * np.pi * th_post.FREQUENCY
    for channel in range(CHANNELS):
        level = harmonics.get(channel, -90)
        for cycle in th_post.cycles(record):
            instant = th_post.nominal_fall(channel, cycle) + delay_of(delays, channel, cycle)
            value = AMPLITUDE * np.sin(omega * instant + 0.2)
            value += AMPLITUDE * 10 ** (level / 20) * np.sin(3 * omega * instant + 0.7)
            row = int(round(th_post.read_time(channel, cycle) / 1e-9))
            columns[channel][row] = gains[channel] * value
    return grid, columns


def write_table(path, names, time, columns):
    lines = [" time " + " ".join(names)]
    for row in range(time.size):
        lines.append(" ".join(f"{value:.12e}" for value in [time[row], *(c[row] for c in columns)]))
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, run1=None, run2=None, log_times=(80.5, 90.25)):
    run1 = run1 or {}
    run2 = run2 or {}
    for run, setting in ((1, run1), (2, run2)):
        delays = setting.get("delays", [250e-12] * CHANNELS)
        write_table(
            folder / f"th_clock_{run}.txt", [f"v(cks{c + 1})" for c in range(CHANNELS)], *clock_table(delays, STOPS[run])
        )
        write_table(
            folder / f"th_hold_{run}.txt",
            [f"held{c + 1}" for c in range(CHANNELS)],
            *held_table(delays, STOPS[run], RECORDS[run], setting.get("harmonics"), setting.get("gains")),
        )
    (folder / "run.log").write_text(
        "".join(f"Total analysis time (seconds) = {value}\nsome other line\n" for value in log_times)
    )
    return folder


# known answers

def test_sampling_delay_is_interpolated_on_the_falling_edge():
    # A bent edge on a 10 ps grid puts the mid-supply crossing 5.33 ps after the edge's corner,
    # a third of the way into one step, so reading it from the wrong end of the step is caught.
    grid = np.arange(0, STOPS[1], 10e-12)
    shape_time = [-10e-12, 10e-12, 0.0, 10e-12, 20e-12]
    columns = []
    for channel in range(CHANNELS):
        wave = np.zeros_like(grid)
        for cycle in range(int(STOPS[1] / th_post.PERIOD)):
            rise = th_post.OFFSET + channel * th_post.SLOT + cycle * th_post.PERIOD + TRACK_DELAY
            corner = th_post.nominal_fall(channel, cycle) + 250e-12
            times = [rise + shape_time[0], rise + shape_time[1]] + [corner + t for t in shape_time[2:]]
            pulse = np.interp(grid, times, [0.0, 1.8, 1.7, 0.2, 0.0], left=0.0, right=0.0)
            wave = np.maximum(wave, pulse)
        columns.append(wave)
    delays = th_post.sampling_delays(grid, columns, th_post.SFDR_RECORD)
    assert delays == pytest.approx(np.full_like(delays, 250e-12 + 10e-12 * 0.8 / 1.5), abs=0.01e-12)


@pytest.mark.parametrize("worst", [0, 3])
def test_worst_channel_sets_sfdr(tmp_path, worst):
    harmonics = {channel: -60 for channel in range(CHANNELS)}
    harmonics[worst] = -50
    figures, per_channel = th_post.evaluate(run_folder(tmp_path, run1={"harmonics": harmonics}))
    assert figures["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert per_channel[worst] == pytest.approx(50.0, abs=0.1)
    assert min(range(CHANNELS), key=lambda c: per_channel[c]) == worst


def test_drifting_edges_leave_sfdr(tmp_path):
    # A bias start-up drift of 10 to 40 ps over the record spreads the raw samples' tone into
    # spurs near -46 dBc. Moved along their own edges, the -60 dBc third harmonics set the figure.
    def delays(channel, cycle):
        return 250e-12 + (channel + 1) * 10e-12 * np.exp(-cycle / 8)

    harmonics = {channel: -60 for channel in range(CHANNELS)}
    figures, per_channel = th_post.evaluate(run_folder(tmp_path, run1={"delays": delays, "harmonics": harmonics}))
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.5)
    assert max(per_channel) == pytest.approx(60.0, abs=0.5)


def test_skew_is_removed_from_image_spur(tmp_path):
    # codes 0, 64, 0, 127 at about 1 ps a code
    delays = [186e-12, 250e-12, 186e-12, 313e-12]
    figures, _ = th_post.evaluate(run_folder(tmp_path, run2={"delays": delays}))
    assert figures["instant_spread_2_ps"] == pytest.approx(127.0, abs=0.01)
    assert figures["instant_spread_1_ps"] == pytest.approx(0.0, abs=0.01)
    # 127 ps of skew alone gives images far above the -60 dBc that remains once it is removed
    assert figures["image_spur_raw_dbc"] > -30
    assert figures["image_spur_dbc"] < -80


def test_drifting_edges_are_removed_sample_by_sample(tmp_path):
    # each channel's edge settles by a different amount over the record, as a bias start-up would
    def delays(channel, cycle):
        return 250e-12 + (channel + 1) * 10e-12 * np.exp(-cycle / 8)

    figures, _ = th_post.evaluate(run_folder(tmp_path, run2={"delays": delays}))
    assert figures["image_spur_raw_dbc"] > -60
    assert figures["image_spur_dbc"] < -80


def test_gain_mismatch_survives_deskew(tmp_path):
    delays = [186e-12, 250e-12, 186e-12, 313e-12]
    gains = [1.0, 1.04, 1.0, 1.0]
    figures, _ = th_post.evaluate(run_folder(tmp_path, run2={"delays": delays, "gains": gains}))
    expected = 20 * np.log10(0.01 / 1.01)
    assert figures["image_spur_dbc"] == pytest.approx(expected, abs=0.1)


def test_cpu_is_the_sum_of_both_runs(tmp_path):
    figures, _ = th_post.evaluate(run_folder(tmp_path))
    assert figures["cpu_s"] == pytest.approx(170.75)


def test_main_prints_figures(tmp_path, capsys):
    assert th_post.main([str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out
    for name in ("sfdr_dbc", "image_spur_dbc", "cpu_s"):
        assert f"\n{name} = " in printed


# missing or garbled input

def test_missing_file_fails(tmp_path):
    (run_folder(tmp_path) / "th_hold_2.txt").unlink()
    assert th_post.main([str(tmp_path)]) != 0


def test_garbled_line_fails(tmp_path):
    path = run_folder(tmp_path) / "th_hold_1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert th_post.main([str(tmp_path)]) != 0


def test_wrong_header_fails(tmp_path):
    path = run_folder(tmp_path) / "th_clock_1.txt"
    path.write_text(path.read_text().replace("v(cks2)", "v(cks9)", 1))
    assert th_post.main([str(tmp_path)]) != 0


def test_missing_analysis_time_fails(tmp_path):
    run_folder(tmp_path, log_times=(80.5,))
    assert th_post.main([str(tmp_path)]) != 0


def test_missing_sampling_edge_fails(tmp_path):
    folder = run_folder(tmp_path)
    time, columns = th_post.read_table(folder / "th_clock_2.txt", [f"v(cks{c + 1})" for c in range(CHANNELS)])
    # hold channel 3 high through one cycle of the record
    edge = th_post.nominal_fall(2, th_post.IMAGE_RECORD[0] + 10)
    columns[2][(time > edge - 1e-9) & (time < edge + 2e-9)] = 1.8
    write_table(folder / "th_clock_2.txt", [f"v(cks{c + 1})" for c in range(CHANNELS)], time, columns)
    assert th_post.main([str(folder)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert th_post.main([]) != 0
