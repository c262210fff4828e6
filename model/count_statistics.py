#!/usr/bin/env python3
"""ZCD2 count statistics of the model, from which the search's windows and thresholds are set."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import simulate  # noqa: E402

BLOCK = 512
FRAMES = 2**21
WINDOWS = [2**12, 2**13, 2**14, 2**15, 2**16]
SLOPE_SKEW_PS = 5.0


def read_blocks(path):
    """Events of the four pairs in each 512-frame block, the first partial block dropped."""
    data = np.loadtxt(path, dtype=np.int64, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 3:
        raise ValueError(f"garbled block file {path}")
    return data[1:, 1:]


def window_differences(blocks, window):
    """Per window and channel: the final count difference (pair in less pair out), and the largest
    distance of the running difference inside the window from a straight line to its final
    value's mean over all windows."""
    blocks = np.asarray(blocks)
    if blocks.ndim != 2 or blocks.shape[1] != 4:
        raise ValueError("blocks must have four pair columns")
    per_window = window // BLOCK
    if per_window < 1 or window % BLOCK:
        raise ValueError(f"a window must be a multiple of {BLOCK} frames")
    count = len(blocks) // per_window
    if count == 0:
        raise ValueError("fewer blocks than one window")
    differences = np.stack([blocks[:, (c + 3) % 4] - blocks[:, c] for c in range(4)], axis=1)
    running = np.cumsum(differences[:count * per_window].reshape(count, per_window, 4), axis=1)
    final = running[:, -1, :]
    line = final.mean(axis=0)[None, None, :] * (np.arange(1, per_window + 1) / per_window)[None, :, None]
    return final, np.abs(running - line).max(axis=1)


def nominal(**changes):
    draw = {"skew_ps": [0.0] * 4, "d0_ps": [0.0] * 4,
            "weight_ps": [[1.1 * 2**bit for bit in range(7)] for _ in range(4)],
            "rho_ps": [[0.0] * 3] * 4, "offset_mv": [3.0, -4.0, 2.0, -1.0], "noise_mv": 1.0,
            "tone_mhz": 230.0325, "override_codes": [64] * 4, "log_blocks": True}
    draw.update(changes)
    return draw


def main():
    work = ROOT / "build" / "model" / "counts"
    cases = {"230.03 MHz": nominal(), "227.01 MHz": nominal(tone_mhz=227.0125),
             "241.01 MHz": nominal(tone_mhz=241.0125),
             "230.03 MHz, channel 2 +5 ps": nominal(skew_ps=[0.0, SLOPE_SKEW_PS, 0.0, 0.0])}
    blocks = {}
    for index, (name, draw) in enumerate(cases.items()):
        folder = work / f"case{index}"
        simulate.run([draw], frames=FRAMES, measure_frames=FRAMES // 2, workdir=folder, seed=index + 1)
        blocks[name] = read_blocks(folder / "block_events.txt")

    print("Search frozen at code 64 by the override, 2^21 frames a case, comparator offsets "
          "3, -4, 2, -1 mV and 1 mV rms noise.")
    print("| Window (frames) | Case | Own step (counts per ps) | Bias (ps) | Final sd (counts) | Final worst | Running worst |")
    print("|---|---|---|---|---|---|---|")
    for window in WINDOWS:
        skewed, _ = window_differences(blocks["230.03 MHz, channel 2 +5 ps"], window)
        centred, _ = window_differences(blocks["230.03 MHz"], window)
        slope = (skewed[:, 1].mean() - centred[:, 1].mean()) / SLOPE_SKEW_PS
        for name in list(cases)[:3]:
            final, running = window_differences(blocks[name], window)
            spread = final - final.mean(axis=0)
            bias = np.abs(final.mean(axis=0)).max() / slope
            print(f"| {window} | {name} | {slope:.2f} | {bias:.2f} | {spread.std():.1f} | "
                  f"{np.abs(spread).max():.0f} | {running.max():.0f} |")


if __name__ == "__main__":
    main()
