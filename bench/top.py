#!/usr/bin/env python3
"""Whole-circuit bench: a trim search with its spacing run, beside a decision run of three blocks with the logic."""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import whole  # noqa: E402
from tools import frames, instants, spacing, waves  # noqa: E402
from tools.crossing import crossings  # noqa: E402

SKEWS_PS = (25, -25, 10, -10)
SEARCH_CODE = 64
# Rough mean trim step at each corner, so the guessed codes land near the final ones.
NOMINAL_STEP_PS = {"tt_1v80_27c": 1.11, "ss_1v60_85c": 1.07, "ss_1v60_m40c": 1.21, "ff_1v98_m40c": 1.12}
# Sampling instant at code 64 after the phase's falling edge: the extracted array's delay at
# code 64, plus 40 ps from the cks edge to the sampler's instant. Held values far from a zero
# crossing bend the instants by a few picoseconds, by different amounts per channel and code, so
# every run samples near the crossing.
DELAY_GUESS = {"tt_1v80_27c": 0.929e-9, "ss_1v60_85c": 1.038e-9, "ss_1v60_m40c": 1.143e-9, "ff_1v98_m40c": 0.855e-9}
READ_AFTER = 0.6e-9         # held value read this long after the sampling edge
SEARCH_WINDOW = 0.3e-9      # instant sought this far about the clock edge
FRAME = 32e-9

# Runs without the logic take their codes on the pins. The code latches take them on each
# frame's capture pulse, first about 44 ns into the run and then every 32 ns (72 ns, 104 ns).
# At ff, -40 C the sampling edges drift by up to 400 ps for 70 ns after the operating point, so
# the pin runs read from 80 ns.
SETTLED = 80e-9
SEARCH_CHANGE = 94e-9       # pins move between captures, latched near 106 ns
SEARCH_SETTLED = 116e-9
SEARCH_STOP = 138e-9
SPACING_STOP = 102e-9
# The confirming and spacing runs take a 10 ps step and reltol 1e-4. At 20 ps and the default
# tolerance their spacings erred by up to 2.4 ps against a fine run at tt, alternating between
# channels that sample on the rising and the falling signal.
SPACING_STEP = 10e-12
SPACING_RELTOL = 1e-4

# Decision run: the logic from reset with fixed codes through the override, which reach the
# latches about 190 ns after reset, then a 63, 64 toggle on one channel.
DECISION_CODES = (0, 127, 34, 94)
GLITCH_CHANNEL = 4
GLITCH_START = 380e-9
TOGGLES = (GLITCH_START, 450e-9, 520e-9)
DECISION_STOP = 615e-9      # through the first counted frame of the third block, read on the 604.4 ns edge
GATE_NODES = [f"v(xdut.xseq.{name}{j})" for name in ("enable", "fire") for j in range(1, 5)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def sampling_edges(wave, channel, vdd):
    return crossings(wave.time, wave[f"v(cks{channel})"], vdd / 2, "fall")


def held_instants(wave, channel, vdd, signal_crossing, after=0.0, before=np.inf):
    """Sampling edges between after and before, and the instants of the channel's signal sampler from its held values."""
    edges = sampling_edges(wave, channel, vdd)
    edges = edges[(edges + READ_AFTER < wave.time[-1]) & (edges > after) & (edges < before)]
    held = wave.at(f"v(holdp{channel},holdn{channel})", edges + READ_AFTER)
    signal = instants.sine(whole.SIGNAL_AMPLITUDE, whole.SIGNAL_HZ, phase=-2 * np.pi * whole.SIGNAL_HZ * signal_crossing)
    found = np.array([instants.instant(float(value), signal, float(edge), window=SEARCH_WINDOW)
                      for value, edge in zip(held, edges)])
    return edges, found


def latched_codes(wave, channel, times, vdd):
    """Codes held by the sequencer's latches, read at the bank's bit inputs (high is a set bit)."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(7):
        code += (wave.at(f"v(xdut.b{channel}_{bit})", times) > vdd / 2).astype(int) << bit
    return code


def mean_residual(wave, channel, vdd, signal_crossing, code, before=np.inf, after=whole.RESET_RELEASE):
    """Median slot residual of the samples taken at one latched code between after and before.

    The median keeps a rare sample that a comparator decision or a logic event disturbs from
    moving the channel's instant.
    """
    # Only the window's edges are read, because the instants may still be drifting before it.
    edges, found = held_instants(wave, channel, vdd, signal_crossing, after, before)
    codes = latched_codes(wave, channel, edges - 0.2e-9, vdd)
    chosen = codes == code
    if chosen.sum() < 4:
        raise SystemExit(f"channel {channel}: only {chosen.sum()} samples at code {code}; the override did not settle")
    return float(np.median(spacing.slot_residual(found[chosen], channel))), int(chosen.sum())


def guess_codes(corner):
    """First guess from the bench skews at the corner's mean step, with the mean code at 64."""
    return tuple(int(round(SEARCH_CODE - skew / NOMINAL_STEP_PS[corner])) for skew in SKEWS_PS)


def corner_crossing(corner):
    if corner not in DELAY_GUESS:
        raise SystemExit(f"no sampling delay is known for corner {corner}")
    return whole.CLOCK_START + 2e-9 + DELAY_GUESS[corner]


def pin_run(folder, header, cells, vdd, name, schedule, crossing, stop, fine=False, precise=False):
    settings = {"step": SPACING_STEP, "reltol": SPACING_RELTOL} if precise else {}
    text = whole.deck(header, cells, stop, SKEWS_PS, schedule, crossing, [], f"{name}.txt", logic=False, fine=fine, **settings)
    cpu = whole.simulate(text, folder, name)
    return waves.read(folder / f"{name}.txt"), cpu


def residuals_at(wave, vdd, crossing, codes, after=SETTLED, before=np.inf):
    return [mean_residual(wave, j, vdd, crossing, codes[j - 1], before=before, after=after)[0] for j in range(1, 5)]


def search(folder, header, cells, vdd, corner, log):
    """Instants at code 64 and at a guess, a confirming run at the codes they predict, and one correction.

    Returns the corrected codes, the predicted codes, the mean residual at the confirmed codes,
    the confirming run's waves, the measured points of each channel and the CPU seconds.
    """
    crossing = corner_crossing(corner)
    guess = guess_codes(corner)
    schedule = [(0.0, (SEARCH_CODE,) * 4), (SEARCH_CHANGE, guess)]
    wave, cpu = pin_run(folder, header, cells, vdd, "search", schedule, crossing, SEARCH_STOP)
    first = residuals_at(wave, vdd, crossing, (SEARCH_CODE,) * 4, before=SEARCH_CHANGE + 10e-9)
    second = residuals_at(wave, vdd, crossing, guess, after=SEARCH_SETTLED)
    predicted, slopes = spacing.equalising_codes(first, second, [SEARCH_CODE] * 4, guess)
    target = float(np.mean([r + (c - SEARCH_CODE) * s for r, c, s in zip(first, predicted, slopes)]))
    log(f"search_guess = {' '.join(map(str, guess))}")
    log(f"search_predicted = {' '.join(map(str, predicted))}")
    log(f"search_step_ps = {' '.join(f'{slope * 1e12:.3f}' for slope in slopes)}")

    crossing = whole.CLOCK_START + 2e-9 + target
    wave, confirm_cpu = pin_run(folder, header, cells, vdd, "confirm", [(0.0, tuple(predicted))], crossing, SPACING_STOP,
                                precise=True)
    third = residuals_at(wave, vdd, crossing, predicted)
    error, _ = spacing.spacing_error(third)
    log(f"confirm_error_ps = {error * 1e12:.3f}")
    points = [[(SEARCH_CODE, first[j]), (guess[j], second[j]), (predicted[j], third[j])] for j in range(4)]
    codes, _ = spacing.corrected_codes(points)
    log(f"corrected_codes = {' '.join(map(str, codes))}")
    return codes, predicted, float(np.mean(third)), wave, points, cpu + confirm_cpu


def spacing_run(folder, header, cells, vdd, codes, target, fine=False, name="spacing"):
    """Codes on the pins from the start, read once the bias has settled. Returns (error, spacings, cpu)."""
    crossing = whole.CLOCK_START + 2e-9 + target
    wave, cpu = pin_run(folder, header, cells, vdd, name, [(0.0, tuple(codes))], crossing, SPACING_STOP, fine=fine,
                        precise=True)
    residuals = residuals_at(wave, vdd, crossing, codes)
    error, spacings = spacing.spacing_error(residuals)
    return error, spacings, cpu, residuals


def decision_run(folder, header, cells, vdd, corner):
    """Three blocks from reset with fixed codes over the range, then an override toggle 63, 64 on one channel."""
    crossing = corner_crossing(corner)
    schedule = [(0.0, DECISION_CODES)]
    for index, moment in enumerate(TOGGLES):
        toggled = list(DECISION_CODES)
        toggled[GLITCH_CHANNEL - 1] = 63 if index % 2 == 0 else 64
        schedule.append((moment, tuple(toggled)))
    text = whole.deck(header, cells, DECISION_STOP, SKEWS_PS, schedule, crossing, GATE_NODES, "decision.txt")
    cpu = whole.simulate(text, folder, "decision")
    return waves.read(folder / "decision.txt"), crossing, cpu


def glitch(wave, vdd, crossing):
    """Largest excursion of the toggled channel's instants outside the band between codes 63 and 64."""
    edges, found = held_instants(wave, GLITCH_CHANNEL, vdd, crossing, after=GLITCH_START)
    codes = latched_codes(wave, GLITCH_CHANNEL, edges - 0.2e-9, vdd)
    arrived = np.nonzero((edges > GLITCH_START) & np.isin(codes, (63, 64)))[0]
    if not len(arrived):
        raise SystemExit("the override toggle never reached the code latches")
    window = slice(arrived[0], None)
    return spacing.glitch_excursion(spacing.slot_residual(found, GLITCH_CHANNEL)[window], codes[window])


def gate_margins(wave, vdd):
    """Each channel's enable against its fire edges, where the clock gate's latch closes: (before, after) in seconds."""
    level = vdd / 2
    after = whole.RESET_RELEASE + 2 * FRAME
    margins = {}
    for j in range(1, 5):
        fires = crossings(wave.time, wave[f"v(xdut.xseq.fire{j})"], level, "rise")
        fires = fires[fires > after]
        enable = wave[f"v(xdut.xseq.enable{j})"]
        moves = np.concatenate([crossings(wave.time, enable, level, "rise"), crossings(wave.time, enable, level, "fall")])
        margins[j] = frames.edge_margins(fires, moves)
    return margins


def decision_errors(wave, vdd):
    edges = crossings(wave.time, wave["v(clk_cal)"], vdd / 2, "rise")
    edges = edges[edges + 5e-9 < wave.time[-1]]
    level = vdd / 2
    masks = [tuple(wave.at(f"v(late{j})", [edge - 1e-9])[0] > level for j in range(1, 5)) for edge in edges]
    fires = {j: crossings(wave.time, wave[f"v(xdut.cclk{j})"], level, "rise") for j in range(1, 5)}
    samples = {j: sampling_edges(wave, j, vdd) for j in range(1, 5)}
    decisions = {j: list(wave.at(f"v(dec{j})", edges - 50e-12) > level) for j in range(1, 5)}

    def held(channel, time):
        return float(wave.at(f"v(xdut.replicap{channel},xdut.replican{channel})", [time])[0])

    built = frames.build_frames(edges, masks, fires, samples, decisions, held)
    # The sequencer holds a defined mask from its first capture on, two frames after reset.
    checked = [frame for frame in built if edges[frame.index - 1] > whole.RESET_RELEASE + 2 * FRAME]
    errors, starts = [], []
    for previous, frame in zip([None] + checked[:-1], checked):
        errors += frames.check_frame(frame)
        edge = edges[frame.index] + 4e-9
        counted = [wave.at(f"v(counted{j})", [edge])[0] > level for j in range(1, 5)]
        events = [wave.at(f"v(event{j})", [edge])[0] > level for j in range(1, 5)]
        if previous is not None:
            errors += frames.check_counts(previous, frame, counted, events)
        try:
            starts.append(frames.start_channel(frame.late))
        except ValueError:
            starts.append(0)
    blocks = [starts[0]] + [s for before, s in zip(starts, starts[1:]) if s != before]
    if blocks[:3] != [4, 1, 2] and blocks[1:4] != [4, 1, 2]:
        errors.append(f"block schedule ran {blocks}, not 4, 1, 2")
    return errors, len(checked), blocks


def decision_part(folder, header, cells, vdd, corner):
    wave, crossing, cpu = decision_run(folder, header, cells, vdd, corner)
    glitch_ps, _ = glitch(wave, vdd, crossing)
    errors, checked, blocks = decision_errors(wave, vdd)
    return errors, checked, blocks, glitch_ps, gate_margins(wave, vdd), cpu


def accuracy(folder, header, cells, vdd, corner):
    """The spacing run at the searched codes, at the bench's settings and fine, side by side."""
    lines = []
    codes, _, target, _, _, cpu = search(folder, header, cells, vdd, corner, lines.append)
    # One run at a time, so the check can run beside a top run within three simulations.
    normal_error, normal_spacings, normal_cpu, _ = spacing_run(folder, header, cells, vdd, codes, target)
    fine_error, fine_spacings, fine_cpu, _ = spacing_run(folder, header, cells, vdd, codes, target, True, "spacing_fine")
    for line in lines:
        print(line)
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in normal_spacings))
    print("fine_spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in fine_spacings))
    print(f"cpu_s = {cpu + normal_cpu:.1f} and {fine_cpu:.1f} fine")
    print(f"spacing_error_ps = {normal_error * 1e12:.4f}")
    print(f"fine_spacing_error_ps = {fine_error * 1e12:.4f}")
    print(f"accuracy_difference_ps = {(normal_error - fine_error) * 1e12:.4f}")
    print(f"largest_spacing_difference_ps = {np.max(np.abs(normal_spacings - fine_spacings)) * 1e12:.4f}")


def main():
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    if os.environ.get("TOP_ACCURACY"):
        accuracy(folder, header, cells, vdd, corner)
        return
    started = time.monotonic()
    lines = []

    # The decision run needs no searched codes, so it runs beside the search.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        decision = pool.submit(decision_part, folder, header, cells, vdd, corner)
        codes, predicted, target, confirm_wave, points, cpu_search = search(folder, header, cells, vdd, corner,
                                                                              lines.append)
        if codes == predicted:
            # no code moved, so the confirming run is the spacing run
            crossing = whole.CLOCK_START + 2e-9 + target
            error, spacings = spacing.spacing_error(residuals_at(confirm_wave, vdd, crossing, codes))
            cpu_spacing = 0.0
            lines.append("spacing_run = confirm")
        else:
            error, spacings, cpu_spacing, residuals = spacing_run(folder, header, cells, vdd, codes, target)
            lines.append("spacing_run = spacing")
            # The bank's delay is not straight over a few codes on every channel, so the codes are
            # corrected once more from the spacing run's own point, and that run stands if none moves.
            points = [channel + [(code, residual)] for channel, code, residual in zip(points, codes, residuals)]
            try:
                again, _ = spacing.corrected_codes(points)
            except ValueError as error_text:
                lines.append(f"second_correction = none, {error_text}")
                again = codes
            lines.append(f"second_corrected_codes = {' '.join(map(str, again))}")
            if again != codes:
                error, spacings, more_cpu, _ = spacing_run(folder, header, cells, vdd, again, target, name="spacing2")
                cpu_spacing += more_cpu
                codes = again
                lines.append("spacing_run = spacing2")
        errors, checked, blocks, glitch_ps, margins, cpu_decision = decision.result()

    for line in lines:
        print(line)
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
    for line in errors:
        print("decision error:", line)
    print(f"frames_checked = {checked}")
    print("blocks = " + " ".join(map(str, blocks)))
    for j, (before, after) in margins.items():
        print(f"gate_margin_ps channel {j} = {before * 1e12:.0f} before, {after * 1e12:.0f} after")
    print(f"gate_margin_min_ps = {min(min(pair) for pair in margins.values()) * 1e12:.0f}")
    print(f"cpu_search_s = {cpu_search:.1f}")
    print(f"cpu_spacing_s = {cpu_spacing:.1f}")
    print(f"cpu_decision_s = {cpu_decision:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"spacing_error_ps = {error * 1e12:.4f}")
    print(f"decision_errors = {len(errors)}")
    print(f"glitch_ps = {glitch_ps * 1e12:.4f}")
    print(f"cpu_s = {cpu_search + cpu_spacing + cpu_decision:.1f}")


if __name__ == "__main__":
    main()
