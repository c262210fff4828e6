#!/usr/bin/env python3
"""Model agreement bench: the model's delay at every code against a 128-code transistor deck."""

import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402

ALL_CODES = tuple(range(128))


def model_table(d0_ps, weight_ps, folder):
    """The model's own delay at every code of every channel, in ps (4 x 128)."""
    simulate = ch.model_api()
    draw = {"skew_ps": [0.0] * 4, "d0_ps": [float(v) for v in d0_ps],
            "weight_ps": [[float(v) for v in row] for row in weight_ps], "rho_ps": [[0.0] * 3 for _ in range(4)],
            "offset_mv": [0.0] * 4, "noise_mv": 0.0, "tone_mhz": 230.0325, "tone_vpp": 0.8}
    table = np.asarray(simulate.delay_table(draw, workdir=folder / "model"), dtype=float)
    if table.shape != (4, 128) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"the model's delay table has shape {table.shape} or a value that is not finite")
    return table


def worst_error(model_ps, truth_ps):
    """Largest |model - transistor| delay and where it lies: (error, channel 1 to 4, code)."""
    model_ps, truth_ps = np.asarray(model_ps, dtype=float), np.asarray(truth_ps, dtype=float)
    if model_ps.shape != (4, 128) or truth_ps.shape != (4, 128):
        raise ValueError(f"expected 4 x 128 delays, got {model_ps.shape} and {truth_ps.shape}")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(truth_ps))):
        raise ValueError("a delay is not a finite number")
    error = np.abs(model_ps - truth_ps)
    channel, code = np.unravel_index(int(np.argmax(error)), error.shape)
    return float(error[channel, code]), int(channel) + 1, int(code)


def main():
    started = time.monotonic()
    corner = ch.Corner()
    folder = corner.folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        truth_run = pool.submit(ch.characterise_delays, corner, ALL_CODES, folder, None, "truth")
        coded, cpu_weights = ch.characterise_delays(corner, ch.WEIGHT_CODES, folder, None, "weights", ch.WEIGHT_HOLD)
        truth, cpu_truth = truth_run.result()
    truth = ch.by_own_code(truth)
    d0, weights = ch.weights_from_codes(coded)
    table = model_table(d0 * 1e12, weights * 1e12, folder)
    error, channel, code = worst_error(table, truth * 1e12)
    own = np.abs(ch.superposed(d0, weights) - truth).max() * 1e12

    print("d0_ps = " + " ".join(f"{value:.2f}" for value in d0 * 1e12))
    for j in range(4):
        print(f"weights_ps channel {j + 1} = " + " ".join(f"{value:.3f}" for value in weights[j] * 1e12))
    print(f"worst_channel = {channel}")
    print(f"worst_code = {code}")
    print(f"superposition_error_ps = {own:.4f}")
    print(f"cpu_weights_s = {cpu_weights:.1f}")
    print(f"cpu_truth_s = {cpu_truth:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"cpu_s = {cpu_weights + cpu_truth:.1f}")
    print(f"delay_error_ps = {error:.4f}")


if __name__ == "__main__":
    main()
