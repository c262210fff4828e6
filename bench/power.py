#!/usr/bin/env python3
"""Power bench: the analog circuit and the logic's kit-cell netlist, each on transistors, added."""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import logic_power  # noqa: E402
import whole  # noqa: E402
from tools import waves  # noqa: E402
from tools.crossing import crossings  # noqa: E402

# The run starts from the operating point at full supply with reset held. The window opens once
# the code latches have taken their first codes, about 44 ns in, and the sampling edges have
# stopped drifting, which takes 70 ns at ff, -40 C.
START = 80e-9
FRAME = 32e-9
WINDOW = 4 * FRAME  # four frames, so each comparator fires four times
IREF = 20e-6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def working(wave, vdd):
    """Stops unless every channel samples once a period and every comparator fires once a frame in the window."""
    for channel in range(1, 5):
        edges = crossings(wave.time, wave[f"v(cks{channel})"], vdd / 2, "fall")
        samples = np.sum((edges >= START) & (edges < START + WINDOW))
        if samples != round(WINDOW / whole.PERIOD):
            raise SystemExit(f"channel {channel} sampled {samples} times in the power window, not {round(WINDOW / whole.PERIOD)}")
        fires = crossings(wave.time, wave[f"v(xdut.cclk{channel})"], vdd / 2, "rise")
        fired = np.sum((fires >= START) & (fires < START + WINDOW))
        if fired != round(WINDOW / FRAME):
            raise SystemExit(f"comparator {channel} fired {fired} times in the power window, not {round(WINDOW / FRAME)}")


def main():
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    stop = START + WINDOW
    text = whole.deck(header, cells, stop, (0, 0, 0, 0), [(0.0, (64,) * 4)], whole.CLOCK_START + 2.6e-9, [], "power.txt")
    cpu = whole.simulate(text, folder, "power")
    wave = waves.read(folder / "power.txt")
    chosen = wave.time >= START
    if chosen.sum() < 100:
        raise SystemExit("too few timepoints in the power window")
    working(wave, vdd)
    current = -np.trapezoid(wave["i(vsup)"][chosen], wave.time[chosen]) / (wave.time[chosen][-1] - wave.time[chosen][0])
    analog_mw = (current + IREF) * vdd * 1e3
    logic_folder = folder / "logic"
    logic_folder.mkdir(exist_ok=True)
    logic_mw, logic_cpu = logic_power.run_timed(header, vdd, logic_folder)
    print(f"analog_mw = {analog_mw:.4f}")
    print(f"logic_mw = {logic_mw:.4f}")
    print(f"total_mw = {analog_mw + logic_mw:.4f}")
    print(f"cpu_s = {cpu + logic_cpu:.1f}")


if __name__ == "__main__":
    main()
