#!/usr/bin/env python3
"""Model bench: 200 calibration draws, each channel's parameters from seeded transistor runs."""

import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402

SEEDS = tuple(range(1, 5))
DRAWS = 200
RANK = 198                  # the 198th smallest of 200 must meet the row
DRAW_SEED = 20261
MODEL_SEED = 1
CHUNKS = 4
FRAMES = 2 ** 21
MEASURE_FRAMES = 2 ** 20
SKEW_PS = 25.0
# The tone is the benches' 230.0325 MHz in every draw. Tones whose advance per 32 ns frame lies
# near a fraction of small denominator (229.17 MHz, a third of a cycle, or 231.25 MHz, two fifths)
# visit only a few phases, and the search does not settle there.
TONE_MHZ = 230.0325
# Reference source purity and comparator noise are assumptions, not simulated: ngspice devices
# are silent in a transient, and 1 mV rms sits above the hold capacitors' kT/C of 0.25 mV.
HARMONICS_DBC = {2: -50.0, 3: -50.0}
NOISE_MV = 1.0


def pool_entries(samples):
    """Per-channel pool from seeded parameter sets: {seed: Parameters} to a list of entries.

    Each d0 is kept about its own sample's four-channel mean, because the shared mirror moves
    all four instants of a sample together and that part spends no trim range.
    """
    if not samples:
        raise ValueError("no seeded samples for the pool")
    entries = []
    for seed in sorted(samples):
        parameters = samples[seed]
        mean = float(np.mean(parameters.d0_ps))
        for j in range(4):
            entries.append({"seed": seed, "channel": j + 1, "d0_ps": parameters.d0_ps[j] - mean,
                            "weight_ps": parameters.weight_ps[j], "rho_ps": parameters.rho_ps[j],
                            "offset_mv": parameters.offset_mv[j]})
    return entries


def make_draws(entries, centre_d0_ps, count=DRAWS, seed=DRAW_SEED):
    """Draws of four channels, each from a pool entry taken at random, with bench skews uniform in +-25 ps."""
    if len(entries) < 4:
        raise ValueError(f"a pool of {len(entries)} channels cannot fill four")
    generator = np.random.default_rng(seed)
    draws, sources = [], []
    for _ in range(count):
        chosen = [entries[int(index)] for index in generator.integers(0, len(entries), size=4)]
        skews = generator.uniform(-SKEW_PS, SKEW_PS, size=4)
        draws.append({"skew_ps": [float(value) for value in skews],
                      "d0_ps": [centre_d0_ps + entry["d0_ps"] for entry in chosen],
                      "weight_ps": [list(entry["weight_ps"]) for entry in chosen],
                      "rho_ps": [list(entry["rho_ps"]) for entry in chosen],
                      "offset_mv": [entry["offset_mv"] for entry in chosen],
                      "noise_mv": NOISE_MV, "tone_mhz": TONE_MHZ, "tone_vpp": 0.8,
                      "harmonics_dbc": dict(HARMONICS_DBC)})
        sources.append([(entry["seed"], entry["channel"]) for entry in chosen])
    return draws, sources


def ranked(values, rank=RANK):
    """The rank-th smallest value (1 is the smallest)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < rank or not np.all(np.isfinite(values)):
        raise ValueError(f"need {rank} finite values, got {values.size}")
    return float(np.sort(values)[rank - 1])


def worst_index(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return int(np.argmax(values))


def simulate_draws(draws, folder):
    """All draws on the model, in CHUNKS sessions side by side, each with its own fixed seed."""
    simulate = ch.model_api()
    size = -(-len(draws) // CHUNKS)
    chunks = [draws[start:start + size] for start in range(0, len(draws), size)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        futures = [pool.submit(simulate.run, chunk, frames=FRAMES, measure_frames=MEASURE_FRAMES,
                               workdir=folder / f"model{index}", seed=MODEL_SEED + index)
                   for index, chunk in enumerate(chunks)]
        results = [result for future in futures for result in future.result()]
    if len(results) != len(draws):
        raise SystemExit(f"the model returned {len(results)} results for {len(draws)} draws")
    return results


def main():
    started = time.monotonic()
    corner = ch.Corner()
    folder = corner.folder
    cpu = 0.0
    samples = {}
    # Two samples at a time, each with up to two ngspice runs. No plain corner run is made: the
    # draws take each channel's d0 about its own sample's mean, and the seeded runs hold the rest.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {seed: pool.submit(ch.characterise, corner, folder / f"seed{seed}", seed) for seed in SEEDS}
        for seed, future in runs.items():
            samples[seed], run_cpu = future.result()
            cpu += run_cpu
    cpu_characterise = cpu

    entries = pool_entries(samples)
    centre = float(np.mean([np.mean(parameters.d0_ps) for parameters in samples.values()]))
    draws, sources = make_draws(entries, centre)
    model_started = time.monotonic()
    results = simulate_draws(draws, folder)
    model_wall = time.monotonic() - model_started

    skews = [result["skew_rms_ps"] for result in results]
    spurs = [result["spur_dbc"] for result in results]
    unsettled = sum(result["settled_frame"] is None or result["settled_frame"] > FRAMES - MEASURE_FRAMES
                    for result in results)
    worst = worst_index(skews)
    for seed, parameters in samples.items():
        print(f"seed {seed}: d0 {' '.join(f'{v:.2f}' for v in parameters.d0_ps)} ps, rho at code 64 "
              f"{' '.join(f'{row[1]:.2f}' for row in parameters.rho_ps)} ps, "
              f"offsets {' '.join(f'{v:.2f}' for v in parameters.offset_mv)} mV")
    d0_spread = [entry["d0_ps"] for entry in entries]
    print(f"pool = {len(entries)} channels from seeds {' '.join(map(str, SEEDS))}")
    print(f"pool d0 sigma about sample mean ps = {np.std(d0_spread, ddof=1):.3f}")
    print(f"pool offset sigma mv = {np.std([entry['offset_mv'] for entry in entries], ddof=1):.3f}")
    print(f"worst draw = {worst + 1}, skew_rms_ps {skews[worst]:.3f}, spur_dbc {spurs[worst]:.2f}, "
          f"codes {' '.join(map(str, results[worst]['codes']))}")
    for j in range(4):
        seed, channel = sources[worst][j]
        draw = draws[worst]
        print(f"worst draw channel {j + 1} = seed {seed} channel {channel}, skew {draw['skew_ps'][j]:.2f} ps, "
              f"d0 {draw['d0_ps'][j]:.2f} ps, rho {' '.join(f'{v:.2f}' for v in draw['rho_ps'][j])} ps, "
              f"offset {draw['offset_mv'][j]:.2f} mV")
    print(f"unsettled_draws = {unsettled}")
    print(f"cpu_characterise_s = {cpu_characterise:.1f}")
    print(f"model_wall_s = {model_wall:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"skew_rms_max_ps = {max(skews):.4f}")
    print(f"skew_rms_198_ps = {ranked(skews):.4f}")
    print(f"spur_198_dbc = {ranked(spurs):.3f}")


if __name__ == "__main__":
    main()
