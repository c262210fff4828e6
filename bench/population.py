#!/usr/bin/env python3
"""Seeded population at one corner: its sigmas against the model bench's bounds from its own four seeds."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402
import model_draws  # noqa: E402

SAMPLES = 48
WORKERS = 4                 # samples side by side, up to two ngspice runs each


def comparison(population, bench):
    """Rows of (name, population sigma, bench sample sigma, bench bound) for each drawn figure."""
    rows = [("d0 about sample mean", population.d0.sigma[0], bench.d0.sigma[0], bench.d0.bound[0]),
            ("comparator offset, mV", population.offset.sigma[0], bench.offset.sigma[0], bench.offset.bound[0])]
    for k, code in enumerate(ch.RHO_CODES):
        rows.append((f"rho at code {code}", population.rho.sigma[k], bench.rho.sigma[k], bench.rho.bound[k]))
    for bit in range(ch.BITS):
        rows.append((f"weight of bit {bit}", population.weight.sigma[bit], bench.weight.sigma[bit],
                     bench.weight.bound[bit]))
    return rows


def main():
    corner = ch.Corner()
    count = int(os.environ.get("POPULATION_SAMPLES", SAMPLES))
    samples, cpu = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {seed: pool.submit(ch.characterise, corner, corner.folder / f"seed{seed}", seed, lambda line: None)
                for seed in range(1, count + 1)}
        for seed, future in runs.items():
            samples[seed], run_cpu = future.result()
            cpu += run_cpu
    population = model_draws.Population(samples)
    bench = model_draws.Population({seed: samples[seed] for seed in model_draws.SEEDS})
    print(f"population = {population.count} channels of {population.samples} seeded samples at {corner.name}, "
          f"{corner.vdd:g} V")
    print(f"bench = {bench.count} channels of seeds {' '.join(map(str, model_draws.SEEDS))}, bound factor "
          f"{bench.rho.factor:.3f}")
    print("figure | population sigma | bench sample sigma | bench bound | population over bound")
    for name, value, sample, bound in comparison(population, bench):
        print(f"{name} | {value:.3f} | {sample:.3f} | {bound:.3f} | {value / bound:.2f}")
    print(f"rho mean ps at codes 0, 64, 127 = {' '.join(f'{v:.3f}' for v in population.rho.mean)}")
    print(f"replica_offset_sigma_ps = {model_draws.replica_offset_sigma(samples):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
