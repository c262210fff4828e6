#!/usr/bin/env python3
"""Trim bench figures from the phase and cks waveforms that bench/trim.sp writes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import crossing, waves  # noqa: E402

CHANNELS = 4
CODES = 128
MID_CODE = 64
FIRST_RISE = 1.0e-9
PERIOD = 4.0e-9
HALF_PERIOD = 2.0e-9
HOLD_CYCLE = 7          # code k is held in cycle k + 7
BENCH_SKEW = 25e-12     # largest phase skew a bench applies
WAVE_FILE = "trim.dat"
HELD_FILE = "trim_held.dat"
SUPPLY_FILE = "trim_supply.dat"
SUPPLY_CYCLES = (2, 3, 4)       # code 64 held from the operating point in both short runs
SUPPLY_STEP_MIN = 0.05          # least supply difference, V


def phase_rise(channel, cycle):
    return FIRST_RISE + (channel - 1) * 1e-9 + cycle * PERIOD


def edges(table, name, direction, vdd):
    return crossing.crossings(table.time, table[name], vdd / 2, direction, hysteresis=0.1 * vdd)


def channel_timing(table, channel, vdd):
    """Per code: the trimmed delay from the phase's falling edge to cks falling, and the
    tracking start, cks rising, after the phase's rising edge."""
    phase_fall = edges(table, f"v(ck{channel})", "fall", vdd)
    phase_up = edges(table, f"v(ck{channel})", "rise", vdd)
    cks_fall = edges(table, f"v(cks{channel})", "fall", vdd)
    cks_up = edges(table, f"v(cks{channel})", "rise", vdd)
    delay, start, tracking, sample = [], [], [], []
    for code in range(CODES):
        rise = phase_rise(channel, code + HOLD_CYCLE)
        up = crossing.first_after(phase_up, rise - 0.3e-9, rise + 0.3e-9)
        fall = crossing.first_after(phase_fall, rise + HALF_PERIOD - 0.3e-9, rise + HALF_PERIOD + 0.3e-9)
        opened = crossing.first_after(cks_up, up, fall)
        closed = crossing.first_after(cks_fall, fall, fall + HALF_PERIOD)
        delay.append(closed - fall)
        start.append(opened - up)
        tracking.append(closed - opened)
        sample.append(closed)
    return {"delay": np.array(delay), "start": np.array(start),
            "tracking": np.array(tracking), "sample": np.array(sample)}


def held_delays(table, vdd, cycles=SUPPLY_CYCLES):
    """Per channel, the mean delay in seconds over the given cycles of a run with a held code."""
    result = []
    for channel in range(1, CHANNELS + 1):
        phase_fall = edges(table, f"v(ck{channel})", "fall", vdd)
        cks_fall = edges(table, f"v(cks{channel})", "fall", vdd)
        delays = []
        for cycle in cycles:
            fall = crossing.first_after(phase_fall, phase_rise(channel, cycle) + HALF_PERIOD - 0.3e-9,
                                        phase_rise(channel, cycle) + HALF_PERIOD + 0.3e-9)
            delays.append(crossing.first_after(cks_fall, fall, fall + HALF_PERIOD) - fall)
        result.append(np.mean(delays))
    return np.array(result)


def supply_figure(delay, vdd, delay_second, vdd_second):
    """Mean over the channels of the code-64 delay's change per volt of supply, in ps/V."""
    delay = np.asarray(delay, dtype=float)
    delay_second = np.asarray(delay_second, dtype=float)
    if delay.shape != (CHANNELS,) or delay_second.shape != (CHANNELS,):
        raise ValueError(f"expected {CHANNELS} delays at each supply")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(delay_second))
            and np.isfinite(vdd) and np.isfinite(vdd_second)):
        raise ValueError("a delay or supply is not a finite number")
    if abs(vdd_second - vdd) < SUPPLY_STEP_MIN:
        raise ValueError(f"supplies {vdd} and {vdd_second} V are too close for a slope")
    return float(np.mean((delay_second - delay) / (vdd_second - vdd)) * 1e12)


def run_supply(table):
    """The supply of a held-code run, which must be flat."""
    supply = np.asarray(table["v(vdd)"], dtype=float)
    if np.ptp(supply) > 1e-3:
        raise ValueError("a held run's supply is not flat")
    return float(np.median(supply))


def figures(delay):
    """Worst-channel trim figures in ps from a channels x 128 array of delays in seconds."""
    delay = np.asarray(delay, dtype=float)
    if delay.ndim != 2 or delay.shape[1] != CODES or delay.shape[0] < 1:
        raise ValueError(f"expected channels x {CODES} delays, got shape {delay.shape}")
    if not np.all(np.isfinite(delay)):
        raise ValueError("a delay is not a finite number")
    steps = np.diff(delay, axis=1)
    return {
        "step_max_ps": steps.max() * 1e12,
        "step_min_ps": steps.min() * 1e12,
        "range_down_ps": (delay[:, MID_CODE] - delay[:, 0]).min() * 1e12,
        "range_up_ps": (delay[:, CODES - 1] - delay[:, MID_CODE]).min() * 1e12,
        "step_mean_ps": ((delay[:, CODES - 1] - delay[:, 0]) / (CODES - 1)).mean() * 1e12,
        "mid_spread_ps": np.ptp(delay[:, MID_CODE]) * 1e12,
    }


def tracking_figures(timing):
    """Tracking length at mid-code, the margin of each tracking start over the sampling edge
    of the channel two slots earlier, and the time from that start to the next sampling edge,
    of the channel one slot earlier, at the worst pair of codes with opposite bench skews.
    A start follows the earlier channel's own edge, so the skews move only the second figure."""
    channels = sorted(timing)
    if channels != list(range(1, CHANNELS + 1)):
        raise ValueError(f"expected channels 1 to {CHANNELS}, got {channels}")
    length = min(timing[channel]["tracking"][MID_CODE] for channel in channels)
    margins, leads = [], []
    for channel in channels:
        earlier = (channel - 3) % CHANNELS + 1
        between = (channel - 2) % CHANNELS + 1
        opened = timing[channel]["sample"] - timing[channel]["tracking"]
        closed = np.asarray(timing[earlier]["sample"])
        gaps = []
        # The first code's start follows an edge from before the first code.
        for start in opened[1:]:
            before = closed[closed < start]
            if before.size == 0:
                raise ValueError(f"no sampling edge of channel {earlier} before channel {channel} opens")
            gaps.append(start - before[-1])
        gaps = np.array(gaps)
        margins.append(gaps.min())
        fall_earlier = timing[earlier]["sample"] - timing[earlier]["delay"]
        fall_between = timing[between]["sample"] - timing[between]["delay"]
        spacing = fall_between - fall_earlier
        spacing = np.where(spacing < 0, spacing + PERIOD, spacing).min()
        leads.append(spacing + timing[between]["delay"].min() - timing[earlier]["delay"].max()
                     - gaps.max() - 2 * BENCH_SKEW)
    return {"tracking_ns": length * 1e9, "track_margin_ps": min(margins) * 1e12,
            "track_lead_ps": min(leads) * 1e12}


def analysis_seconds(log_path):
    """Sum of the analysis times that the log reports, one for each circuit run."""
    text = Path(log_path).read_text(errors="replace")
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{log_path} reports no analysis time")
    return sum(float(value) for value in found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = waves.read(folder / WAVE_FILE)
    timing = {channel: channel_timing(table, channel, vdd) for channel in range(1, CHANNELS + 1)}
    results = figures(np.array([timing[channel]["delay"] for channel in sorted(timing)]))
    results.update(tracking_figures(timing))
    held = waves.read(folder / HELD_FILE)
    second = waves.read(folder / SUPPLY_FILE)
    vdd_held, vdd_second = run_supply(held), run_supply(second)
    results["code64_supply_ps_per_v"] = supply_figure(
        held_delays(held, vdd_held), vdd_held, held_delays(second, vdd_second), vdd_second)
    results["cpu_s"] = analysis_seconds(folder / "run.log")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
