#!/usr/bin/env python3
"""Power-up figures: when each channel's sampling instant settles after the supply turns on."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import crossing, waves  # noqa: E402

CHANNELS = 4
SUPPLY_ON = 1.0e-9      # the supply and iref ramps start here
WINDOW = 2.0e-9         # cks falls within half a period of its phase
SETTLED_PS = 1.0
TAIL = 8                # the last cycles give the final delay
TAIL_SPREAD_PS = 0.5
WAVE_FILE = "powerup.dat"


def channel_delays(time, phase, cks, vdd):
    """Falling edges of the phase and, for each, the delay to the next cks fall (nan if none).
    Edges too close to the end of the run for their cks fall are left out."""
    level, hysteresis = vdd / 2, 0.1 * vdd
    phase_fall = crossing.crossings(time, phase, level, "fall", hysteresis=hysteresis)
    phase_fall = phase_fall[phase_fall + WINDOW <= time[-1]]
    cks_fall = crossing.crossings(time, cks, level, "fall", hysteresis=hysteresis)
    delays = np.full(phase_fall.size, np.nan)
    for index, fall in enumerate(phase_fall):
        position = np.searchsorted(cks_fall, fall, side="left")
        if position < cks_fall.size and cks_fall[position] < fall + WINDOW:
            delays[index] = cks_fall[position] - fall
    return phase_fall, delays


def settling(edges, delays, supply_on=SUPPLY_ON):
    """Final delay and the time from supply_on to the edge from which every later delay
    stays within SETTLED_PS of it. Fails when the run ends before the delay is steady."""
    edges = np.asarray(edges, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if edges.shape != delays.shape or edges.ndim != 1:
        raise ValueError("edges and delays must be one-dimensional and of equal length")
    if edges.size < TAIL + 1:
        raise ValueError(f"only {edges.size} phase edges, fewer than {TAIL + 1}")
    tail = delays[-TAIL:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("the channel does not sample in the last cycles of the run")
    spread = (tail.max() - tail.min()) * 1e12
    if spread > TAIL_SPREAD_PS:
        raise ValueError(f"the delay still moves by {spread:.2f} ps over the last {TAIL} cycles")
    final = float(tail.mean())
    outside = ~(np.abs(delays - final) * 1e12 <= SETTLED_PS)
    if outside[-1]:
        raise ValueError("the last delay lies outside the settling band")
    last_out = np.flatnonzero(outside)
    first_in = last_out[-1] + 1 if last_out.size else 0
    return final, float(edges[first_in] - supply_on)


def analysis_seconds(log_path):
    text = Path(log_path).read_text()
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ValueError(f"{log_path} reports no analysis time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set: run this script through signoff"))
    vdd = float(os.environ.get("SIGNOFF_VDD") or sys.exit("SIGNOFF_VDD is not set"))
    try:
        table = waves.read(folder / WAVE_FILE)
        results = {}
        for channel in range(1, CHANNELS + 1):
            edges, delays = channel_delays(table.time, table[f"v(ck{channel})"], table[f"v(cks{channel})"], vdd)
            final, settle = settling(edges, delays)
            results[f"delay{channel}_ps"] = final * 1e12
            results[f"settle{channel}_ns"] = settle * 1e9
        cpu = analysis_seconds(folder / "run.log")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"powerup: {error}")
    results["settle_ns"] = max(results[f"settle{channel}_ns"] for channel in range(1, CHANNELS + 1))
    results["cpu_s"] = cpu
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
