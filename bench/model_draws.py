#!/usr/bin/env python3
"""Model bench: 200 calibration draws of four independent channels fitted to seeded transistor runs."""

import concurrent.futures
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402
from tools import statistics  # noqa: E402

SEEDS = tuple(range(1, 5))
DRAWS = 200
RANK = 198                  # the 198th smallest of 200 must meet the row
DRAW_SEED = 20261
MODEL_SEED = 1
CHUNKS = 4
FRAMES = 2 ** 21
MEASURE_FRAMES = 2 ** 20
SKEW_PS = 25.0
CONFIDENCE = 0.9            # each fitted sigma at its 90% upper bound
# Each channel's sub-ADC hold load, route included, lies within 2 fF of the others. The sampler
# deck's plain run with LOAD_STEP_FF more on channels 1 and 3 gives the delay each fF adds.
LOAD_MATCH_FF = 2.0
LOAD_STEP_FF = 4.0
# The hold-load run reads replica offsets alone, which hold from the first cycle on.
LOAD_SETTLE_CYCLES = 1
# The tone is the benches' 230.0325 MHz in every draw. Tones whose advance per 32 ns frame lies
# near a fraction of small denominator (229.17 MHz, a third of a cycle, or 231.25 MHz, two fifths)
# visit only a few phases, and the search does not settle there.
TONE_MHZ = 230.0325
# Reference source purity and comparator noise are assumptions, not simulated: ngspice devices
# are silent in a transient, and 1 mV rms sits above the hold capacitors' kT/C of 0.25 mV.
HARMONICS_DBC = {2: -50.0, 3: -50.0}
NOISE_MV = 1.0


class Population:
    """Per-channel distributions fitted to seeded samples: {seed: Parameters}.

    Each d0 enters about its own sample's four-channel mean, because a sample's common part moves
    all four instants together and spends no trim range. Weights, replica offsets and comparator
    offsets keep their pooled means. Every sigma is taken at its upper confidence bound.
    """

    def __init__(self, samples, confidence=CONFIDENCE):
        if not samples:
            raise ValueError("no seeded samples to fit")
        seeds = sorted(samples)
        groups = [seed for seed in seeds for _ in range(4)]
        rows = [samples[seed] for seed in seeds]
        self.count = len(groups)
        self.samples = len(seeds)
        self.centre_d0_ps = float(np.mean([np.mean(parameters.d0_ps) for parameters in rows]))
        self.d0 = statistics.FittedNormal([value for p in rows for value in p.d0_ps], groups, confidence)
        self.weight = statistics.FittedNormal([w for p in rows for w in p.weight_ps], None, confidence)
        self.rho = statistics.FittedNormal([r for p in rows for r in p.rho_ps], None, confidence)
        self.offset = statistics.FittedNormal([value for p in rows for value in p.offset_mv], None, confidence)

    def channels(self, generator, count):
        """count channels drawn independently: d0 about the centre, weights, rho and offset."""
        return {"d0_ps": self.centre_d0_ps + self.d0.draw(generator, count)[:, 0],
                "weight_ps": self.weight.draw(generator, count),
                "rho_ps": self.rho.draw(generator, count),
                "offset_mv": self.offset.draw(generator, count)[:, 0]}


def make_draws(population, load_ps_per_ff, count=DRAWS, seed=DRAW_SEED):
    """Draws of four independent channels, bench skews uniform in +-25 ps and sub-ADC loads within the rule.

    A channel's extra hold load moves its signal sampler's instant earlier and not its replica's,
    so it enters as a replica offset raised by load_ps_per_ff times the extra load.
    """
    if not (np.isfinite(load_ps_per_ff) and load_ps_per_ff >= 0):
        raise ValueError(f"load sensitivity {load_ps_per_ff} ps/fF must be a finite positive number")
    generator = np.random.default_rng(seed)
    draws = []
    for _ in range(count):
        channels = population.channels(generator, 4)
        skews = generator.uniform(-SKEW_PS, SKEW_PS, size=4)
        loads = generator.uniform(0.0, LOAD_MATCH_FF, size=4)
        rho = channels["rho_ps"] + load_ps_per_ff * loads[:, None]
        draws.append({"skew_ps": [float(value) for value in skews],
                      "d0_ps": [float(value) for value in channels["d0_ps"]],
                      "weight_ps": channels["weight_ps"].tolist(),
                      "rho_ps": rho.tolist(),
                      "offset_mv": [float(value) for value in channels["offset_mv"]],
                      "load_ff": [float(value) for value in loads],
                      "noise_mv": NOISE_MV, "tone_mhz": TONE_MHZ, "tone_vpp": 0.8,
                      "harmonics_dbc": dict(HARMONICS_DBC)})
    return draws


def replica_offset_sigma(samples):
    """Largest over codes 0, 64 and 127 of the replica offset's sample sigma over all seeded channels, ps."""
    rho = np.array([row for seed in sorted(samples) for row in samples[seed].rho_ps], dtype=float)
    if rho.ndim != 2 or rho.shape[0] < 2 or rho.shape[1] != 3 or not np.all(np.isfinite(rho)):
        raise ValueError(f"need at least two channels of three finite replica offsets, got shape {rho.shape}")
    return float(np.max(np.std(rho, axis=0, ddof=1)))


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
    """All draws on the model, in CHUNKS sessions of equal size, each with its own fixed seed, at
    most JOBS at once."""
    simulate = ch.model_api()
    size = -(-len(draws) // CHUNKS)
    chunks = [draws[start:start + size] for start in range(0, len(draws), size)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(chunks), ch.JOBS)) as pool:
        futures = [pool.submit(simulate.run, chunk, frames=FRAMES, measure_frames=MEASURE_FRAMES,
                               workdir=folder / f"model{index}", seed=MODEL_SEED + index)
                   for index, chunk in enumerate(chunks)]
        results = [result for future in futures for result in future.result()]
    if len(results) != len(draws):
        raise SystemExit(f"the model returned {len(results)} results for {len(draws)} draws")
    return results


def load_slope(rho_ps, step_ff=LOAD_STEP_FF):
    """How much earlier a femtofarad of hold load makes the signal sampler's instant, from rho
    (channels x codes, ps) of a plain run with step_ff more on channels 1 and 3.

    The held value lags the input by the switch's on-resistance times the load, so more load moves
    the instant earlier and raises rho, the replica's instant less the signal's.
    """
    rho = np.asarray(rho_ps, dtype=float)
    if rho.shape != (4, 3) or not np.all(np.isfinite(rho)) or not step_ff > 0:
        raise ValueError(f"need four channels of three finite replica offsets, got shape {rho.shape}")
    slope = float(np.mean(rho[[0, 2]]) - np.mean(rho[[1, 3]])) / step_ff
    if not 0 < slope < 1:
        raise ValueError(f"hold load slope {slope:.3f} ps/fF is not a sampler's")
    return slope


def load_sensitivity(corner, folder, reference):
    """Plain sampler deck with LOAD_STEP_FF more on channels 1 and 3. Returns (ps per fF, CPU seconds).

    reference: a characterised sample whose delay-deck figures place the input's crossings.
    """
    d0 = float(np.mean(reference.delay_d0_ps)) * 1e-12
    weights = np.mean(reference.delay_weight_ps, axis=0) * 1e-12

    def expected(code):
        return d0 + float(np.dot(weights, [(code >> bit) & 1 for bit in range(ch.BITS)]))

    loads = (LOAD_STEP_FF, 0, LOAD_STEP_FF, 0)
    (_, rho, _), cpu = ch.characterise_samplers(corner, expected, folder, name="load", signal_extra_ff=loads,
                                                settle=LOAD_SETTLE_CYCLES)
    return load_slope(rho * 1e12), cpu


def main():
    started = time.monotonic()
    corner = ch.Corner()
    folder = corner.folder
    cpu = 0.0
    samples = {}
    # Every sample and the plain hold-load run, which places its input from the first sample's
    # delays, share the characterisation's JOBS ngspice slots.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SEEDS) + 1) as pool:
        runs = {seed: pool.submit(ch.characterise, corner, folder / f"seed{seed}", seed) for seed in SEEDS}
        load = pool.submit(lambda: load_sensitivity(corner, folder / "load", runs[SEEDS[0]].result()[0]))
        for seed, future in runs.items():
            samples[seed], run_cpu = future.result()
            cpu += run_cpu
        load_ps_per_ff, load_cpu = load.result()
    cpu_characterise = cpu + load_cpu

    population = Population(samples)
    draws = make_draws(population, load_ps_per_ff)
    model_started = time.monotonic()
    results = simulate_draws(draws, folder)
    model_wall = time.monotonic() - model_started

    skews = [result["skew_rms_ps"] for result in results]
    spurs = [result["spur_dbc"] for result in results]
    unsettled = sum(result["settled_frame"] is None or result["settled_frame"] > FRAMES - MEASURE_FRAMES
                    for result in results)
    worst = worst_index(skews)
    for seed, parameters in samples.items():
        print(f"seed {seed}: d0 {' '.join(f'{v:.2f}' for v in parameters.d0_ps)} ps, rho at codes 0, 64, 127 "
              f"{', '.join(' '.join(f'{v:.2f}' for v in row) for row in parameters.rho_ps)} ps, "
              f"offsets {' '.join(f'{v:.2f}' for v in parameters.offset_mv)} mV")
    print(f"fitted from {population.count} channels of {population.samples} seeded samples, "
          f"sigmas at the {CONFIDENCE:.0%} upper bound (factor {population.rho.factor:.3f}, "
          f"{population.d0.factor:.3f} for d0 about each sample's mean)")
    print(f"d0 sigma ps = {population.d0.sigma[0]:.3f} sample, {population.d0.bound[0]:.3f} drawn")
    print("weight sigma ps by bit = " + " ".join(f"{value:.3f}" for value in population.weight.bound) + " drawn")
    print("rho mean ps at codes 0, 64, 127 = " + " ".join(f"{value:.3f}" for value in population.rho.mean))
    print("rho sigma ps at codes 0, 64, 127 = " + " ".join(f"{value:.3f}" for value in population.rho.sigma)
          + " sample, " + " ".join(f"{value:.3f}" for value in population.rho.bound) + " drawn")
    print(f"offset mean mv = {population.offset.mean[0]:.3f}, sigma mv = {population.offset.sigma[0]:.3f} sample, "
          f"{population.offset.bound[0]:.3f} drawn")
    print(f"hold loads = uniform 0 to {LOAD_MATCH_FF:g} fF a channel, {load_ps_per_ff:.4f} ps/fF "
          f"from a plain run with {LOAD_STEP_FF:g} fF more on channels 1 and 3")
    draw = draws[worst]
    print(f"worst draw = {worst + 1}, skew_rms_ps {skews[worst]:.3f}, spur_dbc {spurs[worst]:.2f}, "
          f"codes {' '.join(map(str, results[worst]['codes']))}")
    for j in range(4):
        print(f"worst draw channel {j + 1}: skew {draw['skew_ps'][j]:.2f} ps, d0 {draw['d0_ps'][j]:.2f} ps, "
              f"rho {' '.join(f'{v:.2f}' for v in draw['rho_ps'][j])} ps, offset {draw['offset_mv'][j]:.2f} mV, "
              f"load {draw['load_ff'][j]:.2f} fF")
    print(f"unsettled_draws = {unsettled}")
    print(f"cpu_characterise_s = {cpu_characterise:.1f}")
    print(f"model_wall_s = {model_wall:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"replica_samples = {population.count}")
    print(f"replica_offset_sigma_ps = {replica_offset_sigma(samples):.4f}")
    print(f"skew_rms_max_ps = {max(skews):.4f}")
    print(f"skew_rms_198_ps = {ranked(skews):.4f}")
    print(f"spur_198_dbc = {ranked(spurs):.3f}")


if __name__ == "__main__":
    main()
