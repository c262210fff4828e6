#!/usr/bin/env python3
"""Whole-circuit bench: codes from an array characterisation confirmed on the whole circuit, beside a decision run of three blocks."""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise  # noqa: E402
import whole  # noqa: E402
from tools import frames, instants, spacing, trim_codes, waves  # noqa: E402
from tools.crossing import crossings  # noqa: E402

SKEWS_PS = (25, -25, 10, -10)
# The sampler's instant follows its cks crossing by a delay that scales with the corner as the
# buffers' own delay does. In the CI of 6c24194 it was 106 to 175 ps against 670 to 904 ps of
# buffer delay at code 64 (ff to ss, -40 C), 0.16 to 0.19 of it. A signal crossing placed there
# keeps each held value near zero, and held values far from a zero crossing bend the instants by
# a few picoseconds, by different amounts per channel and code.
APERTURE_FRACTION = 0.18
READ_AFTER = 0.6e-9         # held value read this long after the sampling edge
SEARCH_WINDOW = 0.3e-9      # instant sought this far about the clock edge
FRAME = 32e-9

# Runs without the logic take their codes on the pins. The code latches take them on each
# frame's capture pulse, first about 44 ns into the run and then every 32 ns (72 ns, 104 ns).
# At tt the spacings moved by under 0.3 ps after 48 ns, so the spacing runs read from 52 ns. A run
# whose spacings in the window's two halves differ by more than SETTLE_LIMIT runs again and reads
# from 80 ns, which the bench read at every corner before.
SETTLED = 52e-9
SPACING_STOP = 76e-9
SETTLE_LIMIT = 0.5e-12
LATE_SETTLED = 80e-9
LATE_STOP = 102e-9
# The spacing runs take a 10 ps step and reltol 1e-4. At 20 ps and the default tolerance their
# spacings erred by up to 2.4 ps against a fine run at tt, alternating between channels that
# sample on the rising and the falling signal.
SPACING_STEP = 10e-12
SPACING_RELTOL = 1e-4
# The whole circuit's instants depart from the array deck's delays by about a picosecond a
# channel, the same at tt and at ff, -40 C (channel 3 later, channel 4 earlier, about their mean),
# so the first codes allow for it.
WHOLE_OFFSETS_PS = (0.1, 0.0, 1.0, -1.1)
# The first spacing run's codes come from the array's delay at every code. A correction run at
# codes moved by the whole circuit's own offsets follows only when that run errs by more than this.
CORRECT_ABOVE = 2.5e-12
CROSSING_LIMIT = 30e-12     # sampled this far from the signal's zero crossing at most

# Glitch: the confirm run goes on past its late window with the toggled channel's pins at 63 and
# then 64. Its latches take each on the next capture after the pins move (105.7 and 137.7 ns), so
# the run holds 8 samples at 63 and 4 at 64. The decision run's 20 ps step and default tolerance
# moved channel 4's instants by up to 10 ps and hid its 1.7 ps step from 63 to 64, which the
# spacing runs' settings resolve within 0.2 ps, so the excursion is read here.
GLITCH_CHANNEL = 4
GLITCH_TOGGLES = (90e-9, 122e-9)
GLITCH_STOP = 154e-9

# Decision run: the logic from reset with fixed codes through the override, which reach the
# latches about 190 ns after reset, then a 63, 64 toggle on one channel.
DECISION_CODES = (0, 127, 34, 94)
OVERRIDE_START = 380e-9
TOGGLES = (OVERRIDE_START, 450e-9, 520e-9)
DECISION_STOP = 615e-9      # through the first counted frame of the third block, read on the 604.4 ns edge
DECISION_STEP = 20e-12
GATE_NODES = [f"v(xdut.xseq.{name}{j})" for name in ("enable", "fire") for j in range(1, 5)]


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


def mean_residual(wave, channel, vdd, signal_crossing, code, before=np.inf, after=whole.RESET_RELEASE, least=4):
    """Median slot residual of the samples taken at one latched code between after and before.

    The median keeps a rare sample that a comparator decision or a logic event disturbs from
    moving the channel's instant.
    """
    # Only the window's edges are read, because the instants may still be drifting before it.
    edges, found = held_instants(wave, channel, vdd, signal_crossing, after, before)
    codes = latched_codes(wave, channel, edges - 0.2e-9, vdd)
    chosen = codes == code
    if chosen.sum() < least:
        raise SystemExit(f"channel {channel}: only {chosen.sum()} samples at code {code}; the override did not settle")
    return float(np.median(spacing.slot_residual(found[chosen], channel))), int(chosen.sum())


def sampling_crossing(delay):
    """A signal zero crossing at the instant of a channel-1 sample whose cks falls delay after its phase."""
    return whole.CLOCK_START + 2e-9 + delay * (1 + APERTURE_FRACTION)


def pin_run(folder, header, cells, vdd, name, schedule, crossing, stop, fine=False, precise=False):
    settings = {"step": SPACING_STEP, "reltol": SPACING_RELTOL} if precise else {}
    text = whole.deck(header, cells, stop, SKEWS_PS, schedule, crossing, [], f"{name}.txt", logic=False, fine=fine, **settings)
    initial, cpu = whole.starting_point(text, folder, name)
    cpu += whole.simulate(whole.with_initial(text, initial), folder, name)
    return waves.read(folder / f"{name}.txt"), cpu


def residuals_at(wave, vdd, crossing, codes, after=SETTLED, before=np.inf, least=4):
    return list(spacing.aligned_residuals([mean_residual(wave, j, vdd, crossing, codes[j - 1], before, after, least)[0]
                                           for j in range(1, 5)]))


def array_curves(corner, folder):
    """Each channel's cks delay at codes 0 to 127 from the mirror and delay array alone (4 x 128 s) and the CPU seconds.

    The delays come from the bit weights of the weight deck, superposed.
    """
    delays, cpu = characterise.characterise_delays(corner, characterise.WEIGHT_CODES, folder, name="curves",
                                                   hold=characterise.WEIGHT_HOLD)
    return characterise.superposed(*characterise.weights_from_codes(delays)), cpu


def skew_offsets():
    return np.array(SKEWS_PS) * 1e-12


def halves_drift(wave, vdd, crossing, codes, after, stop):
    """Largest change of the four spacings between the read window's two halves."""
    middle = (after + stop) / 2
    early = spacing.spacing_error(residuals_at(wave, vdd, crossing, codes, after=after, before=middle, least=2))[1]
    late = spacing.spacing_error(residuals_at(wave, vdd, crossing, codes, after=middle, before=stop, least=2))[1]
    return float(np.max(np.abs(late - early)))


def first_codes(curves):
    """Codes predicted from the array's curves, and their residuals less the sampler's delay."""
    codes, predicted, _ = trim_codes.equalising_codes(curves, skew_offsets() + np.array(WHOLE_OFFSETS_PS) * 1e-12)
    return codes, predicted


def glitch_schedule(codes):
    """Pin codes that hold codes, then move the toggled channel to 63 and to 64."""
    schedule = [(0.0, tuple(codes))]
    for moment, code in zip(GLITCH_TOGGLES, (63, 64)):
        toggled = list(codes)
        toggled[GLITCH_CHANNEL - 1] = code
        schedule.append((moment, tuple(toggled)))
    return schedule


def spacing_run(folder, header, cells, vdd, codes, crossing, fine=False, name="spacing", log=print, glitch=False):
    """Codes on the pins from the start, read once the bias has settled.

    A run with glitch set goes on through the glitch toggle, and its late window comes from the same
    run. Returns (error, spacings, cpu, residuals, glitch excursion or None).
    """
    cpu, wave = 0.0, None
    for after, stop, suffix in ((SETTLED, SPACING_STOP, ""), (LATE_SETTLED, LATE_STOP, "_late")):
        if not glitch:
            wave, run_cpu = pin_run(folder, header, cells, vdd, name + suffix, [(0.0, tuple(codes))], crossing, stop,
                                    fine=fine, precise=True)
            cpu += run_cpu
        elif wave is None:
            wave, cpu = pin_run(folder, header, cells, vdd, name, glitch_schedule(codes), crossing, GLITCH_STOP,
                                fine=fine, precise=True)
        drift = halves_drift(wave, vdd, crossing, codes, after, stop)
        log(f"{name + suffix}_drift_ps = {drift * 1e12:.3f}")
        if drift <= SETTLE_LIMIT:
            break
    else:
        raise SystemExit(f"{name}: spacings still move by {drift * 1e12:.2f} ps between {after * 1e9:.0f} and "
                         f"{stop * 1e9:.0f} ns")
    residuals = residuals_at(wave, vdd, crossing, codes, after=after, before=stop)
    error, spacings = spacing.spacing_error(residuals)
    excursion = toggle_excursion(wave, vdd, crossing, GLITCH_TOGGLES[0])[0] if glitch else None
    return error, spacings, cpu, residuals, excursion


def crossing_miss(residuals, crossing):
    """Mean distance of the four residuals from the signal's nearest zero crossing of the same slope, in seconds."""
    period = 1 / whole.SIGNAL_HZ
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (4,) or not np.all(np.isfinite(residuals)) or not np.isfinite(crossing):
        raise ValueError("four finite residuals and a finite crossing")
    return float(np.mean(np.mod(residuals - crossing + period / 2, period) - period / 2))


def search(folder, header, cells, vdd, curves, log):
    """Codes predicted from the array's curves, confirmed on the whole circuit, and corrected once if they err.

    Returns the final codes, their spacing error and spacings, the CPU seconds of each run and the
    glitch excursion of the confirm run.
    """
    codes, predicted = first_codes(curves)
    crossing = sampling_crossing(float(np.mean(predicted)))
    log(f"predicted_codes = {' '.join(map(str, codes))}")
    error, spacings, cpu, residuals, glitch_ps = spacing_run(folder, header, cells, vdd, codes, crossing,
                                                             name="confirm", log=log, glitch=True)
    log(f"confirm_error_ps = {error * 1e12:.3f}")
    # Each channel's whole-circuit residual less the array's prediction, about their mean
    offsets = trim_codes.measured_offsets(curves, codes, residuals)
    departures = offsets - skew_offsets()
    log("whole_offsets_ps = " + " ".join(f"{value * 1e12:.2f}" for value in departures - departures.mean()))
    # Held values far from the signal's zero crossing bend the instants, so a run that sampled far
    # from it runs again at the measured crossing.
    miss = crossing_miss(residuals, crossing)
    log(f"crossing_miss_ps = {miss * 1e12:.1f}")
    runs = {"confirm": cpu}
    near = abs(miss) <= CROSSING_LIMIT
    if error <= CORRECT_ABOVE and near:
        log("spacing_run = confirm")
        return codes, error, spacings, runs, glitch_ps
    corrected, predicted, _ = trim_codes.equalising_codes(curves, offsets)
    log(f"corrected_codes = {' '.join(map(str, corrected))}")
    if corrected == codes and near:
        log("spacing_run = confirm")
        return codes, error, spacings, runs, glitch_ps
    # measured residuals already hold the sampler's own delay
    crossing = whole.CLOCK_START + 2e-9 + float(np.mean(predicted))
    corrected_error, corrected_spacings, runs["correction"], _, _ = spacing_run(folder, header, cells, vdd, corrected,
                                                                            crossing, name="correction", log=log)
    log(f"correction_error_ps = {corrected_error * 1e12:.3f}")
    # Both sets of codes are confirmed on the whole circuit, so the better one stands, unless the
    # first run sampled too far from the crossing to be trusted.
    if corrected_error < error or not near:
        log("spacing_run = correction")
        return corrected, corrected_error, corrected_spacings, runs, glitch_ps
    log("spacing_run = confirm")
    return codes, error, spacings, runs, glitch_ps


def decision_run(folder, header, cells, vdd, crossing):
    """Three blocks from reset with fixed codes over the range, then an override toggle 63, 64 on one channel."""
    schedule = [(0.0, DECISION_CODES)]
    for index, moment in enumerate(TOGGLES):
        toggled = list(DECISION_CODES)
        toggled[GLITCH_CHANNEL - 1] = 63 if index % 2 == 0 else 64
        schedule.append((moment, tuple(toggled)))
    text = whole.deck(header, cells, DECISION_STOP, SKEWS_PS, schedule, crossing, GATE_NODES, "decision.txt",
                      step=DECISION_STEP)
    initial, cpu = whole.starting_point(text, folder, "decision")
    cpu += whole.simulate(whole.with_initial(text, initial), folder, "decision")
    return waves.read(folder / "decision.txt"), crossing, cpu


def toggle_excursion(wave, vdd, crossing, start):
    """Largest excursion of the toggled channel's instants outside the band between codes 63 and 64.

    The window opens at the first sample after start at either code. Returns (excursion, band) in seconds.
    """
    edges, found = held_instants(wave, GLITCH_CHANNEL, vdd, crossing, after=start)
    codes = latched_codes(wave, GLITCH_CHANNEL, edges - 0.2e-9, vdd)
    arrived = np.nonzero(np.isin(codes, (63, 64)))[0]
    if not len(arrived):
        raise SystemExit("the toggle never reached the code latches")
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


def glitch_crossing(curves):
    """Signal crossing at the toggled channel's instant at code 64, from the array's curve."""
    j = GLITCH_CHANNEL - 1
    return sampling_crossing(skew_offsets()[j] + float(curves[j][64]))


def decision_part(folder, header, cells, vdd, crossing):
    wave, crossing, cpu = decision_run(folder, header, cells, vdd, crossing)
    # Read at the run's coarse settings, so only an excursion of tens of picoseconds shows.
    override_ps, _ = toggle_excursion(wave, vdd, crossing, OVERRIDE_START)
    errors, checked, blocks = decision_errors(wave, vdd)
    return errors, checked, blocks, override_ps, gate_margins(wave, vdd), cpu


def accuracy(folder, header, cells, vdd, corner):
    """The first spacing run at the predicted codes, at the bench's settings and fine, one after the other."""
    curves, curve_cpu = array_curves(corner, folder)
    codes, predicted = first_codes(curves)
    crossing = sampling_crossing(float(np.mean(predicted)))
    # One run at a time, so the check can run beside a top run within three simulations.
    normal_error, normal_spacings, normal_cpu, _, _ = spacing_run(folder, header, cells, vdd, codes, crossing)
    fine_error, fine_spacings, fine_cpu, _, _ = spacing_run(folder, header, cells, vdd, codes, crossing, True,
                                                         "spacing_fine")
    print(f"predicted_codes = {' '.join(map(str, codes))}")
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in normal_spacings))
    print("fine_spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in fine_spacings))
    print(f"cpu_s = {curve_cpu + normal_cpu:.1f} and {fine_cpu:.1f} fine")
    print(f"spacing_error_ps = {normal_error * 1e12:.4f}")
    print(f"fine_spacing_error_ps = {fine_error * 1e12:.4f}")
    print(f"accuracy_difference_ps = {(normal_error - fine_error) * 1e12:.4f}")
    print(f"largest_spacing_difference_ps = {np.max(np.abs(normal_spacings - fine_spacings)) * 1e12:.4f}")


def main():
    corner = characterise.Corner()
    header, cells, folder, vdd = corner.header, corner.netlist, corner.folder, corner.vdd
    if os.environ.get("TOP_ACCURACY"):
        accuracy(folder, header, cells, vdd, corner)
        return
    started = time.monotonic()
    lines = []

    # The curves set both the first codes and the decision run's signal phase, so they come first.
    curves, cpu_curves = array_curves(corner, folder)
    lines.append("array_delay_64_ps = " + " ".join(f"{row[64] * 1e12:.1f}" for row in curves))
    # The decision run needs no searched codes, so it runs beside the search.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        decision = pool.submit(decision_part, folder, header, cells, vdd, glitch_crossing(curves))
        codes, error, spacings, runs, glitch_ps = search(folder, header, cells, vdd, curves, lines.append)
        errors, checked, blocks, override_ps, margins, cpu_decision = decision.result()
    cpu_search = sum(runs.values())

    for line in lines:
        print(line)
    print(f"codes = {' '.join(map(str, codes))}")
    print("spacings_ps = " + " ".join(f"{value * 1e12:.2f}" for value in spacings))
    for line in errors:
        print("decision error:", line)
    print(f"frames_checked = {checked}")
    print("blocks = " + " ".join(map(str, blocks)))
    for j, (before, after) in margins.items():
        print(f"gate_margin_ps channel {j} = {before * 1e12:.0f} before, {after * 1e12:.0f} after")
    print(f"gate_margin_min_ps = {min(min(pair) for pair in margins.values()) * 1e12:.0f}")
    print(f"override_excursion_ps = {override_ps * 1e12:.1f} at the decision run's settings")
    print(f"cpu_curves_s = {cpu_curves:.1f}")
    for name, cpu in runs.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    print(f"cpu_decision_s = {cpu_decision:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"spacing_error_ps = {error * 1e12:.4f}")
    print(f"decision_errors = {len(errors)}")
    print(f"glitch_ps = {glitch_ps * 1e12:.4f}")
    print(f"cpu_s = {cpu_curves + cpu_search + cpu_decision:.1f}")


if __name__ == "__main__":
    main()
