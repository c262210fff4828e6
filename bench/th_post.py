#!/usr/bin/env python3
"""th bench post: worst-channel SFDR and the interleaving image spur from the held samples."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.crossing import crossings  # noqa: E402
from tools.spectrum import SineFit, folded_bin, image_spur_fit_dbc, sfdr_dbc  # noqa: E402

# clocking and input, as in bench/th.sp
CHANNELS = 4
PERIOD = 4e-9
SLOT = 1e-9
OFFSET = 0.1e-9
INPUT_CYCLES = 31
SFDR_SAMPLES = 32
FREQUENCY = INPUT_CYCLES / (SFDR_SAMPLES * PERIOD)

# records of the two runs: clock cycles skipped, then samples a channel
# Both runs move each sample along its own cks edge, so neither waits for the bias to settle.
SFDR_RECORD = (4, SFDR_SAMPLES)
IMAGE_RECORD = (4, 32)

# A held value is read 0.1 ns before its channel's next clock rise, and the trimmed sampling
# edge must come within this window after the clock's falling edge.
READ_BEFORE_RISE = 0.1e-9
EDGE_WINDOW = 1.9e-9
HYSTERESIS = 0.1
TIME_MATCH = 1e-12

RUNS = 2


class BenchError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise BenchError(f"{path}: header {header}, expected {['time', *names]}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise BenchError(f"{path}: table of shape {data.shape}, expected {len(names) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1:].T


def nominal_fall(channel, cycle):
    """Falling edge of the bench phase of channel 0..3 in clock cycle k."""
    return OFFSET + channel * SLOT + PERIOD / 2 + cycle * PERIOD


def read_time(channel, cycle):
    return OFFSET + channel * SLOT + (cycle + 1) * PERIOD - READ_BEFORE_RISE


def cycles(record):
    skipped, samples = record
    return np.arange(skipped, skipped + samples)


def nominal_instants(record):
    """Bench-phase falling edges, one row per channel."""
    return np.array([[nominal_fall(channel, cycle) for cycle in cycles(record)] for channel in range(CHANNELS)])


def held_samples(time, columns, record):
    """Held values, one row per channel, read on the deck's 1 ns grid."""
    held = np.empty((CHANNELS, record[1]))
    for channel in range(CHANNELS):
        for index, cycle in enumerate(cycles(record)):
            target = read_time(channel, cycle)
            row = np.searchsorted(time, target - TIME_MATCH)
            if row >= time.size or abs(time[row] - target) > TIME_MATCH:
                raise BenchError(f"no held value at {target * 1e9:.3f} ns for channel {channel + 1}")
            held[channel, index] = columns[channel][row]
    return held


def sampling_delays(time, columns, record):
    """Delay of each sampling edge (cks falling) after its bench phase's falling edge."""
    delays = np.empty((CHANNELS, record[1]))
    for channel in range(CHANNELS):
        wave = columns[channel]
        low, high = wave.min(), wave.max()
        if high - low < 0.5:
            raise BenchError(f"cks{channel + 1} swings only {high - low:.3f} V")
        level = (low + high) / 2
        falls = crossings(time, wave, level, "fall", hysteresis=HYSTERESIS * (high - low))
        for index, cycle in enumerate(cycles(record)):
            edge = nominal_fall(channel, cycle)
            found = falls[(falls >= edge) & (falls < edge + EDGE_WINDOW)]
            if found.size != 1:
                raise BenchError(
                    f"cks{channel + 1}: {found.size} falling edges within 1.9 ns of {edge * 1e9:.3f} ns"
                )
            delays[channel, index] = found[0] - edge
            # the held value must be read while the switch is still open
            reading = np.interp(read_time(channel, cycle), time, wave)
            if reading >= level:
                raise BenchError(f"cks{channel + 1} is high at the read time of cycle {cycle}")
    return delays


def deskewed(held, delays, record):
    """Held samples moved from their own sampling edges to one common delay.

    Each channel's sine is fitted at the instants its cks edges give, and every sample is moved
    along that sine to the common instant. What remains is the gain, bandwidth, distortion and
    kick that the samples carry beyond the skew, the bias drift of the edges included.
    """
    nominal = nominal_instants(record)
    common = delays.mean()
    corrected = np.empty_like(held)
    for channel in range(CHANNELS):
        instants = nominal[channel] + delays[channel]
        fit = SineFit(instants, held[channel], FREQUENCY)
        corrected[channel] = held[channel] - fit(instants) + fit(nominal[channel] + common)
    return corrected


def image_spur(held, record):
    """Largest interleaving image of the 1 GS/s record, channel 1 first in each cycle."""
    times = nominal_instants(record).T.reshape(-1)
    samples = held.T.reshape(-1)
    return image_spur_fit_dbc(times, samples, FREQUENCY, CHANNELS / PERIOD, CHANNELS)


def cpu_seconds(log):
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
    if len(times) != RUNS:
        raise BenchError(f"{log}: {len(times)} analysis times, expected {RUNS}")
    return sum(float(value) for value in times)


def evaluate(folder):
    names_held = [f"held{channel + 1}" for channel in range(CHANNELS)]
    names_clock = [f"v(cks{channel + 1})" for channel in range(CHANNELS)]
    figures = {}

    # run 1: mid-scale codes, SFDR per channel from a coherent FFT
    # The samples are moved to a common delay first, which takes out the edges' drift while the
    # delay buffers' bias settles and leaves the samplers' own distortion.
    held = held_samples(*read_table(folder / "th_hold_1.txt", names_held), SFDR_RECORD)
    delays = sampling_delays(*read_table(folder / "th_clock_1.txt", names_clock), SFDR_RECORD)
    held = deskewed(held, delays, SFDR_RECORD)
    fundamental = folded_bin(INPUT_CYCLES, SFDR_SAMPLES)
    per_channel = [sfdr_dbc(held[channel], fundamental) for channel in range(CHANNELS)]
    figures["sfdr_dbc"] = min(per_channel)
    figures["instant_spread_1_ps"] = 1e12 * np.ptp(delays.mean(axis=1))

    # run 2: codes 0, 64, 0, 127, image spur after the skew is taken out
    # The record is short to save CPU, so it is not coherent and the tones are fitted.
    held = held_samples(*read_table(folder / "th_hold_2.txt", names_held), IMAGE_RECORD)
    delays = sampling_delays(*read_table(folder / "th_clock_2.txt", names_clock), IMAGE_RECORD)
    figures["image_spur_raw_dbc"] = image_spur(held, IMAGE_RECORD)
    figures["image_spur_dbc"] = image_spur(deskewed(held, delays, IMAGE_RECORD), IMAGE_RECORD)
    figures["instant_spread_2_ps"] = 1e12 * np.ptp(delays.mean(axis=1))

    figures["cpu_s"] = cpu_seconds(folder / "run.log")
    return figures, per_channel


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print("th_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, per_channel = evaluate(folder)
    except (BenchError, ValueError) as error:
        print(f"th_post: {error}", file=sys.stderr)
        return 1
    print("per-channel SFDR (dBc): " + ", ".join(f"{value:.2f}" for value in per_channel))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
