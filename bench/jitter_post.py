#!/usr/bin/env python3
"""Delay buffer jitter, an estimate from .noise: each stage's output noise at its own switching
point, integrated over the band its edge sees and divided by the edge's slope, summed rms. The
starved stage's noise is referred back to a current and integrated over its ramp instead."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools import crossing, waves  # noqa: E402

# Stages in the order of the sampling edge, each with its output and its own devices in the
# buffer. The starved stage also owns the mirror, whose noise reaches it through vbn.
STAGES = (
    ("xg", ("xnin", "xpin")),
    ("s", ("xnst", "xnsw", "xprst", "xnkick", "xnink", "xpink",
           "xc0", "xc1", "xc2", "xc3", "xc4", "xc5", "xc6",
           "xnq0", "xpq0", "xnq1", "xpq1", "xnq2", "xpq2", "xnq3", "xpq3",
           "xnq4", "xpq4", "xnq5", "xpq5", "xnq6", "xpq6", "xmirror")),
    ("a", ("xnsen", "xpsen")),
    ("cks", ("xnra", "xnrb", "xpra", "xprb", "xnd0", "xpd0", "xnd1", "xpd1")),
)
BUFFER = "xdly.xbuf1."
MIRROR = "xmirror."
TOP_HZ = 1e12

# The sampling edge: the phase falls, then each stage's output, read on the last whole period
EDGES = (("ck", "v(ck1)", "fall"), ("xg", "v(xdly.xbuf1.xg)", "rise"), ("s", "v(xdly.xbuf1.s)", "fall"),
         ("a", "v(xdly.xbuf1.a)", "rise"), ("cks", "v(cks1)", "fall"))
PERIOD = 4e-9
RAMPED = "s"
HOLD = re.compile(r"^hold_(\w+)\s*=\s*(\S+)", re.MULTILINE)


def band_start(stage_delay):
    """Lowest frequency that a stage's edge turns into jitter.

    White current noise S integrated on a node capacitance C for the stage delay T gives
    S * T / (2 C^2) of voltage variance. Above the node's pole the .noise output density is
    S / (2 pi f C)^2, whose integral from f1 upward is the same for f1 = 1 / (2 pi^2 T).
    """
    if not (stage_delay > 0 and math.isfinite(stage_delay)):
        raise ValueError(f"stage delay {stage_delay} is not a positive time")
    return 1.0 / (2.0 * math.pi ** 2 * stage_delay)


def owner(vector):
    """Stage that a device's noise vector belongs to, or None for the bench and other channels."""
    name = vector.lower()
    position = name.find(BUFFER)
    if position >= 0:
        device = name[position + len(BUFFER):].split(".")[0]
    elif MIRROR in name:
        device = "xmirror"
    else:
        return None
    for stage, devices in STAGES:
        if device in devices:
            return stage
    return None


def device_totals(names):
    """The per-device output noise vectors, without their generators (a device's vector name
    with ".id", "_thermal" and the like appended) and without the summed spectrum."""
    noise = {name.lower() for name in names
             if name.lower().startswith(("onoise.", "onoise_")) and name.lower() != "onoise_spectrum"}
    totals = []
    for name in sorted(noise):
        parent = max(name.rfind("."), name.rfind("_"))
        if name[:parent] in noise:
            continue
        totals.append(name)
    return totals


def stage_density(table, stage):
    """Output noise power density of the stage's own devices and of the later stages' devices,
    leaving out the earlier stages, which are counted at their own outputs."""
    order = [name for name, _ in STAGES]
    earlier = set(order[:order.index(stage)])
    frequency = table.time
    power = np.zeros_like(frequency)
    counted = 0
    for name in device_totals(table.names[1:]):
        found = owner(name)
        if found is None or found in earlier:
            continue
        power += table[name] ** 2
        counted += 1
    if counted == 0:
        raise ValueError(f"no device noise of stage {stage} in the noise table")
    return frequency, power


def density(frequency, power, what):
    """A power density as arrays, checked for a rising frequency grid and finite, positive power."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ValueError(f"{what} needs matching frequency and power vectors")
    if np.any(np.diff(frequency) <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise ValueError(f"{what} is not a rising frequency grid with finite power")
    return frequency, power


def integrated_rms(frequency, power, start, stop=TOP_HZ):
    """rms voltage of a power density over [start, stop], on a log frequency grid."""
    frequency, power = density(frequency, power, "noise density")
    if start < frequency[0] or stop > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"band {start:.3g} to {stop:.3g} Hz lies outside the run's "
                         f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    grid = np.geomspace(start, min(stop, frequency[-1]), 400)
    log_power = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-60)))
    return float(np.sqrt(np.trapezoid(np.exp(log_power), grid)))


def ramp_charge_rms(frequency, current_power, ramp):
    """rms charge that a current noise density puts on a node while it ramps for `ramp` seconds,
    the density weighted by the ramp's window, ramp^2 sinc^2(f ramp)."""
    frequency, current_power = density(frequency, current_power, "current noise")
    if not (ramp > 0 and math.isfinite(ramp)):
        raise ValueError(f"ramp time {ramp} is not a positive time")
    if frequency[-1] * ramp < 100:
        raise ValueError("the noise run stops before the ramp's window has fallen off")
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    log_power = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(current_power, 1e-80)))
    window = ramp ** 2 * np.sinc(grid * ramp) ** 2
    return float(np.sqrt(np.trapezoid(np.exp(log_power) * window, grid)))


def current_power(frequency, power, impedance_frequency, impedance):
    """Noise voltage density at a node referred back to a current through the node's impedance."""
    impedance_frequency = np.asarray(impedance_frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if impedance.shape != impedance_frequency.shape or impedance.size < 2 or np.any(impedance <= 0):
        raise ValueError("node impedance must be positive at every frequency")
    if frequency[0] < impedance_frequency[0] or frequency[-1] > impedance_frequency[-1] * (1 + 1e-9):
        raise ValueError("node impedance does not cover the noise run's frequencies")
    magnitude = np.exp(np.interp(np.log(frequency), np.log(impedance_frequency), np.log(impedance)))
    return np.asarray(power) / magnitude ** 2


def held_currents(text):
    return {name: float(value) for name, value in HOLD.findall(text)}


def stage_jitter(noise_rms, slope):
    if not (math.isfinite(slope) and slope != 0):
        raise ValueError(f"edge slope {slope} is not a finite, nonzero rate")
    return noise_rms / abs(slope)


def edge_times(table, vdd):
    """Crossing time and slope at half the supply of each node on the last whole sampling edge.
    The slope is read between 40% and 60% of the supply."""
    _, phase, _ = EDGES[0]
    falls = crossing.crossings(table.time, table[phase], vdd / 2, "fall", hysteresis=0.1 * vdd)
    falls = falls[falls + PERIOD / 2 <= table.time[-1]]
    if falls.size == 0:
        raise ValueError("the phase never falls in the edge run")
    previous = falls[-1]
    times, slopes = {}, {}
    for stage, node, direction in EDGES:
        values = table[node]
        low, high = (0.4 * vdd, 0.6 * vdd) if direction == "rise" else (0.6 * vdd, 0.4 * vdd)
        limit = previous + PERIOD / 2
        middle = crossing.first_after(crossing.crossings(table.time, values, vdd / 2, direction), previous, limit)
        start = crossing.first_after(crossing.crossings(table.time, values, low, direction), previous - PERIOD / 4, limit)
        stop = crossing.first_after(crossing.crossings(table.time, values, high, direction), start, limit)
        if not start <= middle <= stop or stop == start:
            raise ValueError(f"the edge of {node} is not a single clean transition")
        times[stage] = middle
        slopes[stage] = (high - low) / (stop - start)
        previous = middle
    return times, slopes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set: run this script through signoff"))
    vdd = float(os.environ.get("SIGNOFF_VDD") or sys.exit("SIGNOFF_VDD is not set"))
    try:
        times, slopes = edge_times(waves.read(folder / "edges.dat"), vdd)
        held = held_currents((folder / "run.log").read_text())
        previous = EDGES[0][0]
        total = 0.0
        results = {}
        for stage, _ in STAGES:
            delay = times[stage] - times[previous]
            table = waves.read(folder / f"noise_{stage}.dat")
            frequency, power = stage_density(table, stage)
            results[f"delay_{stage}_ps"] = delay * 1e12
            if stage == RAMPED:
                if RAMPED not in held or not held[RAMPED] > 0:
                    raise ValueError("run.log gives no ramp current for the starved node")
                impedance = waves.read(folder / f"impedance_{stage}.dat")
                current = current_power(frequency, power, impedance.time, impedance["impedance"])
                jitter = ramp_charge_rms(frequency, current, delay) / held[RAMPED]
                results["ramp_current_ua"] = held[RAMPED] * 1e6
            else:
                rms = integrated_rms(frequency, power, band_start(delay))
                jitter = stage_jitter(rms, slopes[stage])
                results[f"noise_{stage}_mv"] = rms * 1e3
            results[f"jitter_{stage}_ps"] = jitter * 1e12
            total += jitter ** 2
            previous = stage
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"jitter: {error}")
    print("The jitter is an estimate from .noise at each stage's switching point; ngspice has no periodic noise analysis.")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"jitter_estimate_ps = {math.sqrt(total) * 1e12:.4g}")


if __name__ == "__main__":
    main()
