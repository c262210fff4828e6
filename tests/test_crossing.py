"""Crossing interpolation, the trim post's worst-channel figures, and the 20 ps step error."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import trim_post  # noqa: E402
from tools import crossing, waves  # noqa: E402


# crossings

def test_ramp_crossing_is_exact_between_coarse_samples():
    time = np.array([0.0, 1.3e-9, 2.6e-9, 3.9e-9, 5.2e-9, 6.5e-9])
    values = 1.8 * time / 10e-9
    found = crossing.crossings(time, values, 0.9, "rise")
    assert found == pytest.approx([5e-9], abs=1e-18)
    assert crossing.crossings(time, values, 0.9, "fall").size == 0


def test_sine_edges_by_direction():
    frequency = 250e6
    time = np.arange(0, 12e-9, 1e-12)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    rising = crossing.crossings(time, values, 0.9, "rise")
    falling = crossing.crossings(time, values, 0.9, "fall")
    # t = 0 sits on the level and is not a crossing from below
    assert rising == pytest.approx([4e-9, 8e-9], abs=1e-15)
    assert falling == pytest.approx([2e-9, 6e-9, 10e-9], abs=1e-15)


def test_delay_between_two_edges():
    time = np.arange(0, 3e-9, 7e-12)

    def edge(at):
        return 1.8 / (1 + np.exp(-(time - at) / 15e-12))

    early = crossing.crossings(time, edge(1.0e-9), 0.9, "rise")[0]
    late = crossing.crossings(time, edge(1.0123e-9), 0.9, "rise")[0]
    assert (late - early) * 1e12 == pytest.approx(12.3, abs=0.02)


def test_hysteresis_reads_ringing_as_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float)
    values = np.array([0.0, 1.0, 0.8, 1.1, 0.85, 1.8, 1.8])
    assert crossing.crossings(time, values, 0.9, "rise").size == 3
    assert crossing.crossings(time, values, 0.9, "rise", hysteresis=0.18) == pytest.approx([0.9])


@pytest.mark.parametrize("time, values, direction", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, float("nan"), 2], "rise"),
    ([0, 2, 1], [0, 1, 2], "rise"),
    ([0], [0], "rise"),
    ([0, 1, 2], [0, 1, 2], "up"),
])
def test_garbled_waveform_is_refused(time, values, direction):
    with pytest.raises(ValueError):
        crossing.crossings(time, values, 0.5, direction)


def test_first_after_bounds():
    instants = np.array([1.0, 2.0, 3.0])
    assert crossing.first_after(instants, 1.5) == 2.0
    assert crossing.first_after(instants, 2.0, 2.5) == 2.0
    with pytest.raises(ValueError):
        crossing.first_after(instants, 3.5)
    with pytest.raises(ValueError):
        crossing.first_after(instants, 2.1, 2.9)


# trim figures

def ideal_delays(step_ps, channels=4):
    codes = np.arange(trim_post.CODES)
    return np.array([600e-12 + codes * step_ps * 1e-12 for _ in range(channels)])


def test_figures_of_a_uniform_trim():
    result = trim_post.figures(ideal_delays(1.0))
    assert result["step_max_ps"] == pytest.approx(1.0)
    assert result["step_min_ps"] == pytest.approx(1.0)
    assert result["range_down_ps"] == pytest.approx(64.0)
    assert result["range_up_ps"] == pytest.approx(63.0)
    assert result["mid_spread_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst", [0, 3])
def test_worst_channel_is_picked_in_either_order(worst):
    delay = ideal_delays(1.0)
    other = 3 - worst
    # the worst channel: a 2.5 ps step at 63 to 64 and a reversed step at 10 to 11
    delay[worst, 64:] += 1.5e-12
    delay[worst, 11:] -= 1.2e-12
    # a milder channel
    delay[other, 64:] += 0.5e-12
    delay[other, 100:] -= 0.2e-12
    # and the shortest upper range, 0.8 ps steps above mid-code
    delay[worst, 64:] = delay[worst, 64] + 0.8e-12 * np.arange(64)
    result = trim_post.figures(delay)
    assert result["step_max_ps"] == pytest.approx(2.5)
    assert result["step_min_ps"] == pytest.approx(-0.2)
    assert result["range_down_ps"] == pytest.approx(64.0)
    assert result["range_up_ps"] == pytest.approx(63 * 0.8)


def test_figures_refuse_a_short_or_broken_table():
    with pytest.raises(ValueError):
        trim_post.figures(ideal_delays(1.0)[:, :100])
    broken = ideal_delays(1.0)
    broken[2, 5] = np.nan
    with pytest.raises(ValueError):
        trim_post.figures(broken)


def pulses(time, starts, widths, edge=50e-12, high=1.8):
    """Trapezoid pulses with linear edges, sampled at the given times."""
    corners_t, corners_v = [time[0]], [0.0]
    for start, width in zip(starts, widths):
        corners_t += [start, start + edge, start + width, start + width + edge]
        corners_v += [0.0, high, high, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def synthetic_table(path, drop_channel=None):
    """The bench's phases, and a cks that opens 1 ns after its phase rises and closes
    500 ps + code x 1 ps after its phase falls."""
    half = trim_post.HALF_PERIOD
    cycles = range(trim_post.CODES + trim_post.HOLD_CYCLE + 1)
    stop = trim_post.phase_rise(4, len(cycles)) + 1e-9
    time = np.arange(0, stop, 10e-12)
    names, columns = ["time"], [time]
    for channel in range(1, 5):
        rises = [trim_post.phase_rise(channel, cycle) for cycle in cycles]
        names.append(f"v(ck{channel})")
        columns.append(pulses(time, rises, [half] * len(rises)))
    for channel in range(1, 5):
        opens, widths = [], []
        for cycle in cycles:
            code = min(max(cycle - trim_post.HOLD_CYCLE, 0), trim_post.CODES - 1)
            opens.append(trim_post.phase_rise(channel, cycle) + 1.0e-9)
            widths.append(half - 1.0e-9 + 500e-12 + code * 1e-12)
        level = pulses(time, opens, widths)
        if channel == drop_channel:
            level[:] = 0.0
        names.append(f"v(cks{channel})")
        columns.append(level)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.9e")


def held_table(path, vdd, delay, cycles=6):
    """A short run with a held code: cks closes the given delay after each phase falls."""
    half = trim_post.HALF_PERIOD
    time = np.arange(0, trim_post.phase_rise(4, cycles) + 1e-9, 10e-12)
    names, columns = ["time", "v(vdd)"], [time, np.full_like(time, vdd)]
    for channel in range(1, 5):
        rises = [trim_post.phase_rise(channel, cycle) for cycle in range(cycles)]
        names.append(f"v(ck{channel})")
        columns.append(pulses(time, rises, [half] * cycles, high=vdd))
    for channel in range(1, 5):
        opens = [trim_post.phase_rise(channel, cycle) + 1.0e-9 for cycle in range(cycles)]
        names.append(f"v(cks{channel})")
        columns.append(pulses(time, opens, [half - 1.0e-9 + delay] * cycles, high=vdd))
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.9e")


def test_post_reads_a_known_wave_file(tmp_path, monkeypatch, capsys):
    synthetic_table(tmp_path / "trim.dat")
    # held code 64: 564 ps at 1.8 V and 554 ps at 1.9 V, -100 ps per volt
    held_table(tmp_path / "trim_held.dat", 1.8, 564e-12)
    held_table(tmp_path / "trim_supply.dat", 1.9, 554e-12)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    trim_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_max_ps"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["step_min_ps"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["range_down_ps"]) == pytest.approx(64.0, abs=1e-3)
    assert float(printed["range_up_ps"]) == pytest.approx(63.0, abs=1e-3)
    assert float(printed["tracking_ns"]) == pytest.approx(1.564, abs=0.01)
    assert float(printed["cpu_s"]) == 12.5
    assert float(printed["code64_supply_ps_per_v"]) == pytest.approx(-100.0, abs=0.1)


def test_post_fails_without_edges_or_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        trim_post.main()
    synthetic_table(tmp_path / "trim.dat", drop_channel=3)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(ValueError):
        trim_post.main()
    (tmp_path / "trim.dat").write_text("time v(ck1)\n0 0\n1e-9 oops\n")
    with pytest.raises(ValueError):
        trim_post.main()


def test_post_fails_without_a_reported_time(tmp_path):
    (tmp_path / "run.log").write_text("no timing here\n")
    with pytest.raises(ValueError):
        trim_post.analysis_seconds(tmp_path / "run.log")


# interpolation error at the bench's largest step

# The bench's options, one buffer at code 64 and a few edges
DECK = """interpolation check, one delay buffer at code 64
.lib {library} tt
.include {root}/netlist/mirror.spice
.include {root}/netlist/dlyarray.spice
.temp 27
vdd vdd 0 1.8
iref vdd iref 20u
vck ckg 0 pulse(0 1.8 1n 50p 50p 1.95n 4n)
rck ckg ck 50
vhi hi 0 1.8
xmirror vdd 0 iref vbn1 vbn2 vbn3 vbn4 mirror
* tracking starts from the phase alone, with the start input held low
xbuf vdd 0 ck 0 vbn1 0 0 0 0 0 0 hi cks dlybuf
xla cks 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xlb cks 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
cw cks 0 10f
.option klu reltol=1e-4 trtol=3
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(cks)
tran 1p 16n 0 {step}
wrdata {output} v(ck) v(cks)
.endc
.end
"""


def test_crossing_at_the_bench_step_matches_a_1ps_run(tmp_path):
    if shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ:
        pytest.fail("ngspice and PDK_ROOT are needed for this check")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    runs = {}
    for step in ("15p", "1p"):
        deck = tmp_path / f"step_{step}.sp"
        output = tmp_path / f"step_{step}.dat"
        deck.write_text(DECK.format(library=library, root=ROOT, step=step, output=output))
        runs[step] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT), output)
    delays = {}
    for step, (process, output) in runs.items():
        log, _ = process.communicate(timeout=300)
        assert process.returncode == 0, log.decode(errors="replace")[-2000:]
        table = waves.read(output)
        phase = crossing.crossings(table.time, table["v(ck)"], 0.9, "fall", hysteresis=0.18)
        clock = crossing.crossings(table.time, table["v(cks)"], 0.9, "fall", hysteresis=0.18)
        delays[step] = np.array([crossing.first_after(clock, edge, edge + 2e-9) - edge for edge in phase])
    assert len(delays["1p"]) == len(delays["15p"]) >= 3
    difference = np.abs(delays["15p"] - delays["1p"])[1:] * 1e12
    assert difference.max() < 0.3, f"crossing differs by {difference.max():.3f} ps"
