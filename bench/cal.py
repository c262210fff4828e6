#!/usr/bin/env python3
"""Calibration bench: the model's codes from this corner's parameters, on the extracted array with its samplers."""

import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402
from tools import phase, spacing, waves  # noqa: E402
from tools.crossing import crossings  # noqa: E402

SKEW_SETS = ((25, -25, 10, -10), (25, -25, -25, -25))
TONE_MHZ = 230.0325
TONE_VPP = 0.8
# Signal at -1 dBFS of 0.8 Vpp differential. Each channel's instant is the phase of its held
# samples, so an instant that moves with the input's frequency shows here.
SIGNAL_MHZ = 240.0
# The first skew set runs again on a 90 MHz input, where an instant that follows the input's
# frequency would read differently.
LOW_SIGNAL_MHZ = 90.0
SIGNAL_VPP = 0.8 * 10 ** (-1 / 20)
READ_CYCLES = range(6, 31)
READ_AFTER = 1e-9           # held value read this long after the cks edge
# No transistor run gives the comparator's noise; 1 mV rms is an estimate above the hold
# capacitors' kT/C of 0.25 mV differential.
NOISE_MV = 1.0


def model_codes(parameters, folder, frames):
    """Final codes of one model draw per skew set, with nominal offsets. Returns (results, draws)."""
    simulate = ch.model_api()
    draws = [parameters.draw(skews, NOISE_MV, TONE_MHZ) for skews in SKEW_SETS]
    results = simulate.run(draws, frames=frames, measure_frames=frames // 2, workdir=folder / "model", seed=1)
    if len(results) != len(draws):
        raise RuntimeError(f"the model returned {len(results)} results for {len(draws)} draws")
    return results, draws


def phase_plan(codes):
    """Schedule, read cycles and stop time of a spacing run: fixed codes from time zero."""
    cycles = list(READ_CYCLES)
    stop = ch.FIRST_RISE + (cycles[-1] + 1) * ch.PERIOD + 3 * ch.SLOT + 2.5e-9
    return [(0, tuple(codes))], cycles, stop


def ideal_grid(channel, cycles):
    """Channel's nominal phase falls, without skew, at the given cycles."""
    return np.array([ch.phase_start(channel) + cycle * ch.PERIOD + ch.EDGE / 2 + ch.HIGH + ch.EDGE
                     for cycle in cycles])


def phase_instants(table, vdd, cycles, signal_hz, tone_hz):
    """Signal, replica and cks instants of each channel about their four-channel means, in seconds.

    The held values are read READ_AFTER each cks falling edge, the one within 0.2 to 1.5 ns after
    the nominal phase fall.
    """
    grids = [ideal_grid(j, cycles) for j in range(1, ch.CHANNELS + 1)]
    edges = []
    for j, grid in enumerate(grids, start=1):
        falls = crossings(table.time, table[f"v(cks{j})"], vdd / 2, "fall", hysteresis=0.1 * vdd)
        found = [falls[(falls > time + 0.2e-9) & (falls < time + 1.5e-9)] for time in grid]
        if any(len(edge) != 1 for edge in found):
            raise ValueError(f"channel {j}: not one cks fall after each phase fall")
        edges.append(np.array([edge[0] for edge in found]))
    signal = phase.channel_instants(grids, [table.at(f"v(holdp{j},holdn{j})", edges[j - 1] + READ_AFTER)
                                            for j in range(1, ch.CHANNELS + 1)], signal_hz)
    replica = phase.channel_instants(grids, [table.at(f"v(repp{j},repn{j})", edges[j - 1] + READ_AFTER)
                                             for j in range(1, ch.CHANNELS + 1)], tone_hz)
    cks = np.array([np.mean(edge - grid) for edge, grid in zip(edges, grids)])
    return signal, replica, cks - cks.mean()


def spacing_run(corner, codes, skews_ps, folder, name, signal_mhz=SIGNAL_MHZ):
    """Transistor run with the codes on the bank bits, skewed phases and a sine input.

    Returns (error, spacings, signal, replica and cks instants, CPU seconds).
    """
    schedule, cycles, stop = phase_plan(codes)
    sources = ch.sine_lines("sig", "inp", "inn", signal_mhz * 1e6, SIGNAL_VPP)
    sources += ch.sine_lines("ref", "refp", "refn", TONE_MHZ * 1e6, TONE_VPP)
    text = ch.sampler_deck(corner, schedule, [(0, 0.0)], stop, skews_ps=skews_ps, output=f"{name}.dat",
                           sources=sources)
    cpu = ch.run(text, folder, name)
    table = waves.read(folder / f"{name}.dat")
    signal, replica, cks = phase_instants(table, corner.vdd, cycles, signal_mhz * 1e6, TONE_MHZ * 1e6)
    error, spacings = spacing.spacing_error(signal)
    return error, spacings, (signal, replica, cks), cpu


def main():
    started = time.monotonic()
    corner = ch.Corner()
    parameters, cpu = ch.characterise(corner, corner.folder)
    print("d0_ps = " + " ".join(f"{value:.2f}" for value in parameters.d0_ps))
    print("step_mean_ps = " + " ".join(f"{sum(row) / 127:.3f}" for row in parameters.weight_ps))
    print("rho_ps = " + "  ".join(" ".join(f"{value:.2f}" for value in row) for row in parameters.rho_ps))

    # 2^21 frames, as each model bench draw runs, since the search must settle within the first 2^20.
    results, _ = model_codes(parameters, corner.folder, 2 ** 21)
    worst, by_input = 0.0, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = []
        for index, (skews, result) in enumerate(zip(SKEW_SETS, results), start=1):
            codes = [int(code) for code in result["codes"]]
            if any(code < 0 or code > 127 for code in codes):
                raise SystemExit(f"the model gave codes {codes} outside 0 to 127")
            print(f"set {index} skews_ps = {' '.join(map(str, skews))}, model codes = {' '.join(map(str, codes))}, "
                  f"settled_frame = {result['settled_frame']}, model skew_rms_ps = {result['skew_rms_ps']:.3f}")
            inputs = (SIGNAL_MHZ, LOW_SIGNAL_MHZ) if index == 1 else (SIGNAL_MHZ,)
            for mhz in inputs:
                name = f"spacing{index}" + ("" if mhz == SIGNAL_MHZ else f"_{mhz:.0f}mhz")
                runs.append((f"set {index} {mhz:.0f} MHz", mhz,
                             pool.submit(spacing_run, corner, codes, skews, corner.folder, name, mhz)))
        for label, mhz, future in runs:
            error, spacings, found, run_cpu = future.result()
            cpu += run_cpu
            worst = max(worst, error)
            by_input[mhz] = max(by_input.get(mhz, 0.0), error)
            for kind, values in zip(("signal", "replica", "cks"), found):
                print(f"{label} {kind}_instants_ps = " + " ".join(f"{value * 1e12:+.2f}" for value in values))
            print(f"{label} spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
            print(f"{label} spacing_error_ps = {error * 1e12:.3f}")
    for mhz, error in sorted(by_input.items()):
        print(f"spacing_error_{mhz:.0f}mhz_ps = {error * 1e12:.4f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"spacing_error_ps = {worst * 1e12:.4f}")


if __name__ == "__main__":
    main()
