"""bench/powerup_post.py on delay records and waveforms with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import powerup_post  # noqa: E402

NS = 1e-9
PS = 1e-12


def record(excess_ps=50.0, tau=100 * NS, start=100 * NS, final=400 * PS, count=700):
    """Phase edges every 4 ns from 3 ns; no sample before start, then an exponential approach."""
    edges = 3 * NS + 4 * NS * np.arange(count)
    delays = final + excess_ps * PS * np.exp(-(edges - start) / tau)
    delays[edges < start] = np.nan
    return edges, delays


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settling_known(sign):
    # 50 ps * exp(-x / 100 ns) reaches 1 ps at x = 391.2 ns, so at 491.2 ns; the next edge is 495 ns
    edges, delays = record(excess_ps=sign * 50.0)
    final, settle = powerup_post.settling(edges, delays)
    assert final == pytest.approx(400 * PS, abs=0.01 * PS)
    assert settle == pytest.approx(494 * NS)


def test_late_excursion_restarts_the_count():
    edges, delays = record()
    delays[600] += 1.5 * PS
    final, settle = powerup_post.settling(edges, delays)
    assert settle == pytest.approx(edges[601] - 1 * NS)


def test_settled_from_the_start():
    edges = 3 * NS + 4 * NS * np.arange(20)
    final, settle = powerup_post.settling(edges, np.full(20, 300 * PS))
    assert final == pytest.approx(300 * PS)
    assert settle == pytest.approx(2 * NS)


@pytest.mark.parametrize("case", ["drifting", "silent", "short", "unequal"])
def test_unsettled_or_broken_records_fail(case):
    edges, delays = record()
    if case == "drifting":
        delays[-8:] += np.linspace(0, 1 * PS, 8)
    elif case == "silent":
        delays[-1] = np.nan
    elif case == "short":
        edges, delays = edges[:5], delays[:5]
    else:
        edges = edges[:-1]
    with pytest.raises(ValueError):
        powerup_post.settling(edges, delays)


def square(time, first_fall, period, level):
    """Rail-to-rail square wave with 20 ps edges, falling at first_fall + k * period."""
    corners, values = [0.0], [level]
    fall = first_fall
    while fall < time[-1]:
        corners += [fall, fall + 20 * PS, fall + period / 2, fall + period / 2 + 20 * PS]
        values += [level, 0.0, 0.0, level]
        fall += period
    return np.interp(time, corners, values)


def test_channel_delays_from_falling_edges():
    time = np.arange(0, 40 * NS, 2 * PS)
    phase = square(time, 2 * NS, 4 * NS, 1.8)
    # cks falls 350 ps after the phase and rises 1 ns after it, so a rising edge read by mistake shows
    cks = square(time, 2.35 * NS, 4 * NS, 1.8)
    edges, delays = powerup_post.channel_delays(time, phase, cks, 1.8)
    assert edges.size >= 9
    finite = delays[np.isfinite(delays)]
    assert finite.size >= 9
    assert finite == pytest.approx(np.full(finite.size, 350 * PS), abs=0.5 * PS)


def test_edge_at_the_end_of_the_run_is_left_out():
    time = np.arange(0, 35.5 * NS, 2 * PS)
    phase = square(time, 2 * NS, 4 * NS, 1.8)
    cks = square(time, 2.35 * NS, 4 * NS, 1.8)
    edges, delays = powerup_post.channel_delays(time, phase, cks, 1.8)
    # falls at 2, 6, ... 34 ns; the one at 34 ns lies within half a period of the end at 35.5 ns
    assert edges[-1] == pytest.approx(30.01 * NS, abs=1 * PS)
    assert np.all(np.isfinite(delays))


def run_post(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "powerup_post.py")], env=environment,
                          capture_output=True, text=True)


def test_missing_wave_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_wave_file_fails(tmp_path):
    (tmp_path / "powerup.dat").write_text("time v(ck1) v(cks1)\n0 0 1.8\n1e-9 0.9 x\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.0\n")
    assert run_post(tmp_path).returncode != 0
