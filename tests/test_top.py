"""Tests of the top bench's settling check and crossing miss on synthetic whole-circuit waves."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench")]

import top  # noqa: E402
import whole  # noqa: E402
from tools.waves import Waves  # noqa: E402

PS = 1e-12
VDD = 1.8
STEP = 5e-12
STOP = 76e-9
CODES = (40, 89, 51, 75)
CROSSING = whole.CLOCK_START + 2e-9 + 850e-12


def synthetic(offsets_ps, drift_ps=(0, 0, 0, 0), stop=STOP, aperture=40e-12):
    """A pin run whose channel j samples offsets_ps[j] after the crossing, drifting linearly to drift_ps[j] at the stop."""
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time}
    for j in range(1, 5):
        first = CROSSING + (j - 1) * 1e-9
        instants = np.arange(first, stop - 1e-9, 4e-9)
        instants = instants + (offsets_ps[j - 1] + drift_ps[j - 1] * instants / stop) * PS
        edges = instants - aperture
        cks = np.full_like(time, VDD)
        held = np.zeros_like(time)
        for edge, instant in zip(edges, instants):
            low = (time >= edge) & (time < edge + 2e-9)
            cks[low] = 0.0
            # a straight 20 ps fall into each edge, so the crossing lies on the edge
            ramp = (time > edge - 10e-12) & (time < edge + 10e-12)
            cks[ramp] = VDD * (edge + 10e-12 - time[ramp]) / 20e-12
            value = whole.SIGNAL_AMPLITUDE * np.sin(2 * np.pi * whole.SIGNAL_HZ * (instant - CROSSING))
            held[time >= instant] = value
        columns[f"v(cks{j})"] = cks
        columns[f"v(holdp{j},holdn{j})"] = held
        for bit in range(7):
            columns[f"v(xdut.b{j}_{bit})"] = np.full_like(time, VDD if (CODES[j - 1] >> bit) & 1 else 0.0)
    names = list(columns)
    return Waves(names, np.column_stack([columns[name] for name in names]))


def test_steady_run_reads_its_offsets():
    offsets = (3.0, -2.0, 0.5, 1.0)
    wave = synthetic(offsets)
    residuals = np.array(top.residuals_at(wave, VDD, CROSSING, CODES))
    expected = (CROSSING % 4e-9) + np.array(offsets) * PS
    assert residuals - expected == pytest.approx(np.zeros(4), abs=0.05 * PS)
    assert top.halves_drift(wave, VDD, CROSSING, CODES, top.SETTLED, STOP) < 0.05 * PS


@pytest.mark.parametrize("channel", [0, 3])
def test_drift_of_one_channel_is_caught(channel):
    # 4 ps across the run is about 0.6 ps between the window's halves, on either end of the ring.
    drift = [0, 0, 0, 0]
    drift[channel] = 4.0
    value = top.halves_drift(synthetic((0, 0, 0, 0), drift), VDD, CROSSING, CODES, top.SETTLED, STOP)
    assert value == pytest.approx(4.0 * 12e-9 / STOP * PS, rel=0.25)
    assert value > top.SETTLE_LIMIT
    drift[channel] = -4.0
    assert top.halves_drift(synthetic((0, 0, 0, 0), drift), VDD, CROSSING, CODES, top.SETTLED, STOP) > top.SETTLE_LIMIT


def test_short_window_fails():
    wave = synthetic((0, 0, 0, 0), stop=60e-9)
    with pytest.raises(SystemExit):
        top.residuals_at(wave, VDD, CROSSING, CODES)


def test_wrong_code_fails():
    wave = synthetic((0, 0, 0, 0))
    with pytest.raises(SystemExit):
        top.residuals_at(wave, VDD, CROSSING, (40, 89, 51, 74))


def test_crossing_miss_sign_and_wrap():
    base = CROSSING % 4e-9
    assert top.crossing_miss(np.full(4, base + 10 * PS), CROSSING) == pytest.approx(10 * PS)
    assert top.crossing_miss(np.full(4, base - 25 * PS), CROSSING) == pytest.approx(-25 * PS)
    # one signal period away is the same crossing
    assert top.crossing_miss(np.full(4, base + 2e-9 + 5 * PS), CROSSING) == pytest.approx(5 * PS)
    assert top.crossing_miss(np.array([base, base, base, base + 40 * PS]), CROSSING) == pytest.approx(10 * PS)
    with pytest.raises(ValueError):
        top.crossing_miss(np.array([base, np.nan, base, base]), CROSSING)
    with pytest.raises(ValueError):
        top.crossing_miss(np.full(3, base), CROSSING)


def toggled(levels_ps, codes, start=60e-9, aperture=40e-12):
    """Channel 4 alone, sample k taken levels_ps[k] after its slot with codes[k] in its latches."""
    stop = start + 4e-9 * len(codes) + 2e-9
    time = np.arange(0, stop, STEP)
    cks, held = np.full_like(time, VDD), np.zeros_like(time)
    bits = np.zeros((7, time.size))
    first = CROSSING + 3e-9 + np.ceil((start - CROSSING - 3e-9) / 4e-9) * 4e-9
    for k, (level, code) in enumerate(zip(levels_ps, codes)):
        instant = first + k * 4e-9 + level * PS
        edge = instant - aperture
        cks[(time >= edge) & (time < edge + 2e-9)] = 0.0
        ramp = (time > edge - 10e-12) & (time < edge + 10e-12)
        cks[ramp] = VDD * (edge + 10e-12 - time[ramp]) / 20e-12
        held[time >= instant] = whole.SIGNAL_AMPLITUDE * np.sin(2 * np.pi * whole.SIGNAL_HZ * (instant - CROSSING))
        # the latches take the code 1 ns before the edge
        for bit in range(7):
            bits[bit, time >= edge - 1e-9] = VDD if (code >> bit) & 1 else 0.0
    columns = {"time": time, "v(cks4)": cks, "v(holdp4,holdn4)": held}
    columns.update({f"v(xdut.b4_{bit})": bits[bit] for bit in range(7)})
    return Waves(list(columns), np.column_stack(list(columns.values())))


TOGGLE_CODES = [77] * 4 + [63] * 8 + [64] * 4


def toggle_levels(spike_at=None, spike_ps=0.0):
    levels = [10.0] * 4 + [0.0] * 8 + [1.7] * 4
    if spike_at is not None:
        levels[spike_at] += spike_ps
    return levels


def test_steady_toggle_has_no_excursion():
    excursion, band = top.toggle_excursion(toggled(toggle_levels(), TOGGLE_CODES), VDD, CROSSING, 60e-9)
    assert excursion < 0.05 * PS
    assert band == pytest.approx(1.7 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("spike_at, spike_ps, expected_ps", [(6, 40.0, 38.3), (13, -30.0, 28.3), (14, 3.0, 3.0)])
def test_one_sample_excursion_is_read(spike_at, spike_ps, expected_ps):
    wave = toggled(toggle_levels(spike_at, spike_ps), TOGGLE_CODES)
    excursion, _ = top.toggle_excursion(wave, VDD, CROSSING, 60e-9)
    assert excursion == pytest.approx(expected_ps * PS, abs=0.1 * PS)


def test_sample_at_another_code_counts():
    codes = list(TOGGLE_CODES)
    codes[12] = 0
    levels = toggle_levels(12, -50.0)
    excursion, _ = top.toggle_excursion(toggled(levels, codes), VDD, CROSSING, 60e-9)
    assert excursion == pytest.approx(48.3 * PS, abs=0.1 * PS)


def test_toggle_that_never_arrives_fails():
    with pytest.raises(SystemExit):
        top.toggle_excursion(toggled([0.0] * 16, [77] * 16), VDD, CROSSING, 60e-9)


def test_toggle_without_code_bits_fails():
    wave = toggled(toggle_levels(), TOGGLE_CODES)
    names = [name for name in wave.names if not name.startswith("v(xdut.b4_6")]
    broken = Waves(names, np.column_stack([wave[name] for name in names]))
    with pytest.raises(KeyError):
        top.toggle_excursion(broken, VDD, CROSSING, 60e-9)


def test_glitch_schedule_moves_one_channel():
    schedule = top.glitch_schedule((40, 89, 51, 75))
    assert schedule == [(0.0, (40, 89, 51, 75)), (top.GLITCH_TOGGLES[0], (40, 89, 51, 63)),
                        (top.GLITCH_TOGGLES[1], (40, 89, 51, 64))]
    assert top.GLITCH_TOGGLES[0] > top.LATE_STOP - 16e-9 and top.GLITCH_STOP > top.GLITCH_TOGGLES[1] + 16e-9


@pytest.mark.parametrize("confirm_ps, miss_ps, correction_ps, expected_run",
                         [(1.0, 5.0, None, "confirm"), (3.0, 5.0, 1.0, "correction"),
                          (3.0, 5.0, 4.0, "confirm"), (1.0, 80.0, 4.0, "correction")])
def test_search_returns_the_better_run_and_the_confirm_glitch(monkeypatch, confirm_ps, miss_ps, correction_ps,
                                                              expected_run):
    first, corrected = [40, 89, 51, 75], [41, 88, 52, 74]
    crossing = top.sampling_crossing(700e-12)
    calls = []

    def fake_spacing_run(folder, header, cells, vdd, codes, crossing_used, name="spacing", log=print, glitch=False):
        calls.append((name, glitch))
        if name == "confirm":
            residuals = np.full(4, crossing + miss_ps * PS)
            return confirm_ps * PS, np.full(4, 1e-9), 400.0, residuals, 0.25 * PS
        return correction_ps * PS, np.full(4, 1e-9), 300.0, np.zeros(4), None

    monkeypatch.setattr(top, "first_codes", lambda curves: (first, np.full(4, 700e-12)))
    monkeypatch.setattr(top, "spacing_run", fake_spacing_run)
    monkeypatch.setattr(top.trim_codes, "measured_offsets", lambda curves, codes, residuals: np.zeros(4))
    monkeypatch.setattr(top.trim_codes, "equalising_codes", lambda curves, offsets: (corrected, np.full(4, 700e-12), None))
    lines = []
    codes, error, _, runs, glitch_ps = top.search(None, None, None, VDD, None, lines.append)
    assert f"spacing_run = {expected_run}" in lines
    assert codes == (first if expected_run == "confirm" else corrected)
    assert error == pytest.approx((confirm_ps if expected_run == "confirm" else correction_ps) * PS)
    assert glitch_ps == pytest.approx(0.25 * PS)
    assert calls[0] == ("confirm", True)
    assert ("correction" in runs) == (correction_ps is not None)
