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
from tools import spacing, waves  # noqa: E402

SKEW_SETS = ((25, -25, 10, -10), (25, -25, -25, -25))
TONE_MHZ = 230.0325
# No transistor run gives the comparator's noise; 1 mV rms is an estimate above the hold
# capacitors' kT/C of 0.25 mV differential.
NOISE_MV = 1.0
MEASURED_CYCLES = 4


def model_codes(parameters, folder, frames):
    """Final codes of one model draw per skew set, with nominal offsets. Returns (results, draws)."""
    simulate = ch.model_api()
    draws = [parameters.draw(skews, NOISE_MV, TONE_MHZ) for skews in SKEW_SETS]
    results = simulate.run(draws, frames=frames, measure_frames=frames // 2, workdir=folder / "model", seed=1)
    if len(results) != len(draws):
        raise RuntimeError(f"the model returned {len(results)} results for {len(draws)} draws")
    return results, draws


def expected_instant(parameters, codes, skews_ps):
    """Mean over the channels of the signal instant after its nominal phase edge, from the parameters, in seconds."""
    delays = [parameters.d0_ps[j] + sum(w for bit, w in enumerate(parameters.weight_ps[j]) if (codes[j] >> bit) & 1)
              + skews_ps[j] for j in range(ch.CHANNELS)]
    return float(np.mean(delays)) * 1e-12


def spacing_plan(parameters, codes, skews_ps):
    schedule = [(0, tuple(codes))]
    edge = ch.phase_start(1) + ch.EDGE / 2 + ch.HIGH + ch.EDGE
    blocks = [(0, ch.crossing_shift(edge + expected_instant(parameters, codes, skews_ps)))]
    cycles = list(range(ch.SETTLE_CYCLES, ch.SETTLE_CYCLES + MEASURED_CYCLES))
    stop = ch.FIRST_RISE + (cycles[-1] + 1) * ch.PERIOD + 3 * ch.SLOT + 2.5e-9
    return schedule, blocks, cycles, stop


def spacing_figures(signal_instants):
    """Spacing error and spacings from each channel's signal instants (channels x cycles, absolute seconds)."""
    residuals = spacing.aligned_residuals([float(np.median(spacing.slot_residual(signal_instants[j], j + 1)))
                                           for j in range(ch.CHANNELS)])
    error, spacings = spacing.spacing_error(residuals)
    return error, spacings, residuals


def spacing_run(corner, parameters, codes, skews_ps, folder, name):
    """Transistor run with the codes on the bank bits and skewed phases. Returns (error, spacings, CPU seconds)."""
    schedule, blocks, cycles, stop = spacing_plan(parameters, codes, skews_ps)
    text = ch.sampler_deck(corner, schedule, blocks, stop, skews_ps=skews_ps, output=f"{name}.dat")
    cpu = ch.run(text, folder, name)
    table = waves.read(folder / f"{name}.dat")
    _, _, signal, _ = ch.block_instants(table, corner.vdd, ch.shift_points(blocks), cycles, skews_ps)
    error, spacings, _ = spacing_figures(signal)
    return error, spacings, cpu


def main():
    started = time.monotonic()
    corner = ch.Corner()
    parameters, cpu = ch.characterise(corner, corner.folder)
    print("d0_ps = " + " ".join(f"{value:.2f}" for value in parameters.d0_ps))
    print("step_mean_ps = " + " ".join(f"{sum(row) / 127:.3f}" for row in parameters.weight_ps))
    print("rho_ps = " + "  ".join(" ".join(f"{value:.2f}" for value in row) for row in parameters.rho_ps))

    # 2^21 frames, as each model bench draw runs, since the search must settle within the first 2^20.
    results, _ = model_codes(parameters, corner.folder, 2 ** 21)
    worst = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = []
        for index, (skews, result) in enumerate(zip(SKEW_SETS, results), start=1):
            codes = [int(code) for code in result["codes"]]
            if any(code < 0 or code > 127 for code in codes):
                raise SystemExit(f"the model gave codes {codes} outside 0 to 127")
            print(f"set {index} skews_ps = {' '.join(map(str, skews))}, model codes = {' '.join(map(str, codes))}, "
                  f"settled_frame = {result['settled_frame']}, model skew_rms_ps = {result['skew_rms_ps']:.3f}")
            runs.append((index, pool.submit(spacing_run, corner, parameters, codes, skews, corner.folder,
                                            f"spacing{index}")))
        for index, future in runs:
            error, spacings, run_cpu = future.result()
            cpu += run_cpu
            worst = max(worst, error)
            print(f"set {index} spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
            print(f"set {index} spacing_error_ps = {error * 1e12:.3f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"spacing_error_ps = {worst * 1e12:.4f}")


if __name__ == "__main__":
    main()
