#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run (trim, th and model benches)."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import th_post  # noqa: E402
import trim_post  # noqa: E402
from tools import waves  # noqa: E402
from tools.spectrum import folded_bin, power_spectrum  # noqa: E402

CORNERS = {
    "tt_1v80_27c": ("tt, 1.8 V, 27 C", 1.8),
    "ss_1v60_85c": ("ss, 1.6 V, 85 C", 1.6),
    "ss_1v60_m40c": ("ss, 1.6 V, -40 C", 1.6),
    "ff_1v98_m40c": ("ff, 1.98 V, -40 C", 1.98),
}
SIZE = (6.0, 3.6)
DPI = 110


def trim_plot(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, (label, vdd)), colour in zip(CORNERS.items(), ["k", "tab:blue", "tab:green", "tab:red"]):
        table = waves.read(spec / "trim" / corner / trim_post.WAVE_FILE)
        for channel in range(1, trim_post.CHANNELS + 1):
            delay = trim_post.channel_timing(table, channel, vdd)["delay"]
            relative = (delay - delay[trim_post.MID_CODE]) * 1e12
            axes.plot(range(trim_post.CODES), relative, color=colour, lw=0.8,
                      label=label if channel == 1 else None)
    axes.set_xlabel("code")
    axes.set_ylabel("delay about code 64 (ps)")
    axes.set_title("Trim delay, four channels a corner, extracted array")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "trim_delay.png", dpi=DPI)
    plt.close(figure)


def sfdr_plot(spec, corner, out):
    folder = spec / "th" / corner
    names = [f"held{channel + 1}" for channel in range(th_post.CHANNELS)]
    held = th_post.held_samples(*th_post.read_table(folder / "th_hold_1.txt", names), th_post.SFDR_RECORD)
    fundamental = folded_bin(th_post.INPUT_CYCLES, th_post.SFDR_SAMPLES)
    worst = min(range(th_post.CHANNELS), key=lambda channel: th_post.sfdr_dbc(held[channel], fundamental))
    spectrum = power_spectrum(held[worst])
    relative = 10 * np.log10(spectrum / spectrum[fundamental])
    rate = 1 / th_post.PERIOD
    frequency = np.arange(spectrum.size) * rate / th_post.SFDR_SAMPLES
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(frequency[1:] * 1e-6, relative[1:], bottom=-120, basefmt=" ")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz), folded at 250 MS/s")
    axes.set_ylabel("dBc")
    axes.set_title(f"Held samples, channel {worst + 1}, -1 dBFS at 242 MHz, {CORNERS[corner][0]}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sfdr_spectrum.png", dpi=DPI)
    plt.close(figure)


def skew_histogram(spec, corner, out):
    folder = spec / "model" / corner
    outputs = sorted(folder.glob("model*/draws_output.json"))
    values = [float(draw["skew_rms_ps"]) for path in outputs for draw in json.loads(path.read_text())]
    if len(values) < 2:
        raise ValueError(f"{folder} holds {len(values)} draws")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=30, color="tab:blue")
    axes.axvline(3.0, color="tab:red", lw=1, label="limit, 3 ps")
    axes.axvline(sorted(values)[197] if len(values) >= 198 else max(values), color="k", lw=1, ls="--",
                 label="198th of 200")
    axes.set_xlabel("residual skew, rms over four channels (ps)")
    axes.set_ylabel("draws")
    base, _, supply = corner.partition("_vdd_")
    process, volts, temperature = CORNERS[base][0].split(", ")
    axes.set_title(f"Model, {len(values)} mismatch draws, {process}, {supply or volts[:-2]} V, {temperature}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "residual_skew.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "mudsit" / "spec",
                        help="the spec folder of a signoff run of signoff/mudsit.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--sfdr-corner", default="ff_1v98_m40c")
    parser.add_argument("--model-corner", default="ss_1v60_m40c_vdd_1.6")
    args = parser.parse_args(argv)
    trim_plot(args.spec, args.out)
    sfdr_plot(args.spec, args.sfdr_corner, args.out)
    skew_histogram(args.spec, args.model_corner, args.out)


if __name__ == "__main__":
    main()
