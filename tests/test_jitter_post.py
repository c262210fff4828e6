"""bench/jitter_post.py on noise densities and edges with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import jitter_post  # noqa: E402
from tools import waves  # noqa: E402

NS = 1e-9
PS = 1e-12
FREQUENCY = np.geomspace(1e6, 1e12, 121)


def test_band_start_known():
    assert jitter_post.band_start(100 * PS) == pytest.approx(1 / (2 * math.pi ** 2 * 1e-10))
    with pytest.raises(ValueError):
        jitter_post.band_start(-1 * PS)


def test_white_density_integrates_over_the_band():
    power = np.full(FREQUENCY.size, 1e-16)
    rms = jitter_post.integrated_rms(FREQUENCY, power, 1e8, 1e10)
    assert rms == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e8)), rel=1e-3)


def test_capacitive_node_gives_the_ramp_variance():
    # White current noise S on C over a ramp T: variance S T / (2 C^2)
    current, capacitance, ramp = 1e-22, 100e-15, 300 * PS
    power = current / (2 * math.pi * FREQUENCY * capacitance) ** 2
    rms = jitter_post.integrated_rms(FREQUENCY, power, jitter_post.band_start(ramp))
    assert rms == pytest.approx(math.sqrt(current * ramp / 2) / capacitance, rel=1e-3)


@pytest.mark.parametrize("band", [(1e5, 1e9), (1e7, 1e13)])
def test_band_outside_the_run_fails(band):
    with pytest.raises(ValueError):
        jitter_post.integrated_rms(FREQUENCY, np.ones(FREQUENCY.size), *band)


def test_negative_or_broken_density_fails():
    power = np.ones(FREQUENCY.size)
    power[3] = -1
    with pytest.raises(ValueError):
        jitter_post.integrated_rms(FREQUENCY, power, 1e7)
    power[3] = np.nan
    with pytest.raises(ValueError):
        jitter_post.integrated_rms(FREQUENCY, power, 1e7)


@pytest.mark.parametrize("slope", [5e9, -5e9])
def test_jitter_is_noise_over_slope_either_edge(slope):
    assert jitter_post.stage_jitter(1e-3, slope) == pytest.approx(0.2 * PS)


def test_zero_slope_fails():
    with pytest.raises(ValueError):
        jitter_post.stage_jitter(1e-3, 0.0)


NAMES = [
    "onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8",
    "onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xdly.xbuf1.xnst.msky130_fd_pr__nfet_01v8",
    "onoise.m.xdly.xbuf1.xnst.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdly.xbuf1.xpsen.msky130_fd_pr__pfet_01v8",
    "onoise.m.xdly.xbuf2.xnst.msky130_fd_pr__nfet_01v8",
    "onoise.m.xmirror.xpl.msky130_fd_pr__pfet_01v8_lvt",
    "onoise_r.xmirror.xr1.rbody",
    "onoise_r.xmirror.xr1.rbody_thermal",
    "onoise_spectrum",
]


def test_device_totals_leave_out_generators_and_the_sum():
    assert jitter_post.device_totals(NAMES) == sorted([
        "onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8",
        "onoise.m.xdly.xbuf1.xnst.msky130_fd_pr__nfet_01v8",
        "onoise.m.xdly.xbuf1.xpsen.msky130_fd_pr__pfet_01v8",
        "onoise.m.xdly.xbuf2.xnst.msky130_fd_pr__nfet_01v8",
        "onoise.m.xmirror.xpl.msky130_fd_pr__pfet_01v8_lvt",
        "onoise_r.xmirror.xr1.rbody",
    ])


@pytest.mark.parametrize("name, stage", [
    ("onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8", "xg"),
    ("onoise.m.xdly.xbuf1.xnst.msky130_fd_pr__nfet_01v8", "s"),
    ("onoise.m.xdly.xbuf1.xpsen.msky130_fd_pr__pfet_01v8", "a"),
    ("onoise.m.xdly.xbuf1.xnra.msky130_fd_pr__nfet_01v8", "cks"),
    ("onoise_r.xmirror.xr1.rbody", "s"),
    ("onoise.m.xdly.xbuf2.xnst.msky130_fd_pr__nfet_01v8", None),
    ("onoise_r.rck1", None),
])
def test_owner(name, stage):
    assert jitter_post.owner(name) == stage


def noise_table(densities):
    names = ["frequency"] + list(densities)
    columns = [FREQUENCY] + [np.full(FREQUENCY.size, value) for value in densities.values()]
    return waves.Waves(names, np.column_stack(columns))


def test_stage_density_leaves_out_earlier_stages():
    table = noise_table({
        "onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8": 7.0,
        "onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8.id": 7.0,
        "onoise.m.xdly.xbuf1.xnst.msky130_fd_pr__nfet_01v8": 3.0,
        "onoise.m.xdly.xbuf1.xpsen.msky130_fd_pr__pfet_01v8": 4.0,
        "onoise.m.xdly.xbuf2.xnst.msky130_fd_pr__nfet_01v8": 100.0,
        "onoise_spectrum": 100.0,
    })
    _, power = jitter_post.stage_density(table, "s")
    assert power == pytest.approx(np.full(FREQUENCY.size, 25.0))
    _, power = jitter_post.stage_density(table, "xg")
    assert power == pytest.approx(np.full(FREQUENCY.size, 74.0))


def test_stage_without_devices_fails():
    table = noise_table({"onoise.m.xdly.xbuf1.xnin.msky130_fd_pr__nfet_01v8": 1.0})
    with pytest.raises(ValueError):
        jitter_post.stage_density(table, "s")


def ramp(time, start, width, vdd, direction):
    rising = np.clip((time - start) / width, 0, 1) * vdd
    return rising if direction == "rise" else vdd - rising


def edge_table(s_direction="fall"):
    """One falling phase edge at 2 ns and each stage's linear edge after it."""
    vdd = 1.8
    time = np.arange(0, 5 * NS, 1 * PS)
    columns = {
        "v(ck1)": ramp(time, 1.975 * NS, 50 * PS, vdd, "fall"),
        "v(xdly.xbuf1.xg)": ramp(time, 2.0 * NS, 60 * PS, vdd, "rise"),
        "v(xdly.xbuf1.s)": ramp(time, 2.1 * NS, 500 * PS, vdd, s_direction),
        "v(xdly.xbuf1.a)": ramp(time, 2.6 * NS, 100 * PS, vdd, "rise"),
        "v(cks1)": ramp(time, 2.7 * NS, 80 * PS, vdd, "fall"),
    }
    names = ["time"] + list(columns)
    return waves.Waves(names, np.column_stack([time] + list(columns.values()))), vdd


def test_edge_times_known():
    table, vdd = edge_table()
    times, slopes = jitter_post.edge_times(table, vdd)
    assert times["ck"] == pytest.approx(2.0 * NS, abs=0.01 * PS)
    assert times["xg"] == pytest.approx(2.03 * NS, abs=0.01 * PS)
    assert times["s"] == pytest.approx(2.35 * NS, abs=0.01 * PS)
    assert times["a"] == pytest.approx(2.65 * NS, abs=0.01 * PS)
    assert times["cks"] == pytest.approx(2.74 * NS, abs=0.01 * PS)
    assert slopes["xg"] == pytest.approx(1.8 / (60 * PS), rel=1e-3)
    assert slopes["s"] == pytest.approx(-1.8 / (500 * PS), rel=1e-3)
    assert slopes["cks"] == pytest.approx(-1.8 / (80 * PS), rel=1e-3)


def test_edge_in_the_wrong_direction_fails():
    table, vdd = edge_table(s_direction="rise")
    with pytest.raises(ValueError):
        jitter_post.edge_times(table, vdd)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(ROOT / "bench" / "jitter_post.py")], env=environment,
                          capture_output=True, text=True)


def test_missing_files_fail(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_noise_file_fails(tmp_path):
    table, _ = edge_table()
    lines = [" ".join(table.names)] + [" ".join(f"{value:.6e}" for value in row) for row in table.table]
    (tmp_path / "edges.dat").write_text("\n".join(lines) + "\n")
    for stage in ("xg", "s", "a", "cks"):
        (tmp_path / f"noise_{stage}.dat").write_text("frequency onoise_spectrum\n1e6 1e-9\n1e7 nan-ish\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "jitter" in done.stderr


@pytest.mark.parametrize("ramp", [300 * PS, 600 * PS])
def test_white_current_on_a_ramp_gives_s_t_over_2(ramp):
    current = np.full(FREQUENCY.size, 1e-22)
    charge = jitter_post.ramp_charge_rms(FREQUENCY, current, ramp)
    assert charge == pytest.approx(math.sqrt(1e-22 * ramp / 2), rel=2e-3)


def test_ramp_window_needs_the_high_frequencies():
    frequency = np.geomspace(1e6, 1e10, 81)
    with pytest.raises(ValueError):
        jitter_post.ramp_charge_rms(frequency, np.ones(frequency.size), 300 * PS)


def test_voltage_referred_back_to_a_current():
    power = np.full(FREQUENCY.size, 1e-12)
    impedance = np.full(FREQUENCY.size, 1e3)
    current = jitter_post.current_power(FREQUENCY, power, FREQUENCY, impedance)
    assert current == pytest.approx(np.full(FREQUENCY.size, 1e-18))


def test_impedance_must_cover_the_run():
    with pytest.raises(ValueError):
        jitter_post.current_power(FREQUENCY, np.ones(FREQUENCY.size), FREQUENCY[:50], np.ones(50))
    with pytest.raises(ValueError):
        jitter_post.current_power(FREQUENCY, np.ones(FREQUENCY.size), FREQUENCY, np.zeros(FREQUENCY.size))


def test_held_currents_read_from_the_log():
    text = "hold_xg             =  8.544627e-01\nhold_s              =  5.012e-04\nother = 3\n"
    assert jitter_post.held_currents(text) == {"xg": pytest.approx(0.8544627), "s": pytest.approx(5.012e-4)}
