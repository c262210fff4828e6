"""Block characterisation at the bench's corner for the real-number model."""

import concurrent.futures
import importlib.util
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import whole  # noqa: E402
from tools import instants, waves  # noqa: E402
from tools.crossing import crossings, first_after  # noqa: E402

PERIOD = 4e-9
SLOT = 1e-9
CHANNELS = 4
BITS = 7
FIRST_RISE = 1e-9           # ck1 starts rising
EDGE = 50e-12
HIGH = 1.95e-9              # pulse width, so each phase is high for 2 ns at half swing
BIT_MOVE = 0.5e-9           # code bits move this long after the channel's phase rises
# Single bits give the weights, and code 127 the whole span that they are scaled to.
WEIGHT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
RHO_CODES = (0, 64, 127)
# Each channel's own cascoded leg settles with a time constant of 4 to 6 ns after the operating
# point, so a delay at cycle 10 lies within 0.01 ps of its settled value at every corner.
START_CYCLE = 10
# A channel's bias follows its own bank charge over the last 20 ns or so, so a code read for one
# cycle after another code is read at the wrong bias. Even channels run each code's complement,
# which holds the array's bank charge near its calibrated mean, and each code of the weight deck
# is held for WEIGHT_HOLD cycles.
COMPLEMENTED = (False, True, False, True)
WEIGHT_HOLD = 3

# Steep input for the instants: 500 MHz at 0.8 Vpp differential is 1.26 mV/ps at each zero
# crossing. Each block of cycles shifts the wave so that a crossing lands on the expected
# instant, because held values far from a crossing bend the instants by a few picoseconds.
SIGNAL_HZ = 500e6
AMPLITUDE = 0.4             # differential peak
COMMON_MODE = 0.8
APERTURE_GUESS = 40e-12     # sampler's instant after its cks crossing
READ_AFTER = 0.6e-9         # held value read this long after the sampling edge
SEARCH_WINDOW = 0.3e-9
SHIFT_RAMP = 0.1e-9
# Each shift ramps 2.55 ns after ck1 rises in the block's first cycle. The last samples of the
# block before it come up to 2.35 ns after that rise (channel 4, ss, -40 C, code 127) and the
# first sample after it from 2.88 ns (channel 1, tt, code 0). A ramp before a channel's last
# sample of the old block would move that sample off its crossing by the code's delay.
SHIFT_AT = 2.55e-9

# The sampler deck runs at the top bench's spacing settings. Against a 2 ps, reltol 1e-5 run at
# tt its replica offsets agreed within 0.04 ps and its signal instants within 0.45 ps between
# channels. The shorter replica-offset deck below kept its replica offsets within 0.022 ps and its
# signal instants within 0.36 ps of its fine run. A looser trtol took a tenth of the points off but
# moved the signal instants up to 1.1 ps from the fine run.
SAMPLER_STEP = 10e-12
SAMPLER_RELTOL = 1e-4
# The trim deck's settings, which kept its steps within 0.1 ps of a fine run: step, largest step, options.
DELAY_SETTINGS = (5e-12, 15e-12, "")
SETTLE_CYCLES = 6
BLOCK_CYCLES = 3            # the first cycle of each block is not read
# The replica-offset deck reads code 64 four and five cycles after the operating point, where
# each channel's bias lies within 0.03 ps of its settled delay. Replica offsets need no settling.
RHO_SETTLE_CYCLES = 4
# The weight deck reads code 0 at cycle 8, within 0.02 ps of its settled delay.
WEIGHT_START_CYCLE = 6
# A deck ends this long after the last phase's last falling edge, which covers an instant up to
# 1.4 ns after that edge and the held value read 0.6 ns later.
LAST_READ_MARGIN = 2e-9


# The most ngspice runs or model sessions that one bench runs at once. MUDSIT_JOBS sets it.
JOBS = max(1, int(os.environ.get("MUDSIT_JOBS", 4)))
RUN_SLOTS = threading.BoundedSemaphore(JOBS)


class Corner:
    """The bench's corner as signoff sets it."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SystemExit(f"{', '.join(missing)} not set: run this bench through signoff")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ["SIGNOFF_CORNER"]


def model_api():
    """The model's Python API, loaded from its file so that no module named model elsewhere on the path can shadow it."""
    path = ROOT / "model" / "simulate.py"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    spec = importlib.util.spec_from_file_location("model_simulate", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# deck pieces

def preamble(title, corner, seed=None):
    """Title, corner header and cells; a seeded deck draws mismatch with its own seed.

    ngspice keeps the first seed option it reads, and the header carries one, so a deck's own seed
    goes before the header.
    """
    if seed is None:
        return [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', ""]
    return [title, f".option seed={seed}", f'.include "{corner.header}"', ".param mc_mm_switch=1",
            f'.include "{corner.netlist}"', ""]


def supply_lines():
    return ["* supply and reference current, 20 uA from a source of 10 MOhm",
            "vsup vdd 0 {vdd}", "iref vdd irefs 20u", "rirefo vdd irefs 10meg", "rirefs irefs iref 1k", ""]


def phase_start(channel, skew_ps=0.0):
    return FIRST_RISE + (channel - 1) * SLOT + skew_ps * 1e-12


def phase_lines(skews_ps):
    lines = ["* phases, 50 ps edges through 50 Ohm"]
    for j, skew in enumerate(skews_ps, start=1):
        lines.append(f"vck{j} ckg{j} 0 pulse(0 {{vdd}} {phase_start(j, skew):.6e} 50p 50p {HIGH:.4e} {PERIOD:.0e})")
        lines.append(f"rck{j} ckg{j} ck{j} 50")
    return lines + [""]


def bit_lines(schedule, skews_ps):
    """Bank bits from a schedule of (cycle, codes) steps, each bit moving 0.5 ns after its phase rises.

    The codes of the first step hold from time zero.
    """
    lines = ["* bank bits through 1 kOhm, as the code latches drive them"]
    for j in range(1, CHANNELS + 1):
        for bit in range(BITS):
            level = (schedule[0][1][j - 1] >> bit) & 1
            points = [(0.0, level)]
            for cycle, codes in schedule[1:]:
                new = (codes[j - 1] >> bit) & 1
                if new != level:
                    moment = phase_start(j, skews_ps[j - 1]) + cycle * PERIOD + BIT_MOVE
                    points += [(moment, level), (moment + 100e-12, new)]
                    level = new
            if len(points) == 1:
                lines.append(f"vb{j}_{bit} bg{j}_{bit} 0 {'{vdd}' if level else 0}")
            else:
                wave = " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points)
                lines.append(whole.wrap(f"vb{j}_{bit} bg{j}_{bit} 0 pwl({wave})"))
            lines.append(f"rb{j}_{bit} bg{j}_{bit} b{j}_{bit} 1k")
    return lines + [""]


def array_lines():
    bits = [f"b{j}_{bit}" for j in range(1, CHANNELS + 1) for bit in range(BITS)]
    return ["xmirror vdd 0 iref vbn1 vbn2 vbn3 vbn4 mirror",
            whole.wrap("xdly vdd 0 ck1 ck2 ck3 ck4 vbn1 vbn2 vbn3 vbn4 " + " ".join(bits) + " cks1 cks2 cks3 cks4 dlyarray"),
            ""]


def gate_load_lines(channel):
    """The sequencer's clock-gate input on cks, as in the trim deck."""
    j = channel
    return [f"xln{j} 0 cks{j} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
            f"xlp{j} vdd cks{j} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"cw{j} cks{j} 0 5f"]


def control(tran, output, vectors):
    nodes = sorted({part for vector in vectors for part in vector[2:-1].split(",")})
    return [".options klu", ".control", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", whole.wrap("save " + " ".join(f"v({node})" for node in nodes)),
            tran, whole.wrap(f"wrdata {output} " + " ".join(vectors)), "rusage time", ".endc", ".end", ""]


# delay deck

def channel_code(code, channel):
    """The code a channel takes when the deck runs the given code: even channels run its complement."""
    return 127 - code if COMPLEMENTED[channel - 1] else code


def delay_schedule(codes, hold=1, start=START_CYCLE):
    """Each code held for hold cycles from cycle start on; the first code also holds before.

    Returns the schedule and the cycle read for each code, the last of its hold.
    """
    schedule = [(0, tuple(channel_code(codes[0], j) for j in range(1, CHANNELS + 1)))]
    for index, code in enumerate(codes[1:], start=1):
        schedule.append((start + index * hold, tuple(channel_code(code, j) for j in range(1, CHANNELS + 1))))
    return schedule, [start + index * hold + hold - 1 for index in range(len(codes))]


def delay_deck(corner, codes, hold=1, seed=None, output="delay.dat", start=START_CYCLE, settings=None):
    """Trim-deck text with the given codes, each held for hold cycles, cks loaded as in the trim deck.

    settings: (step, largest step, options) of the transient, the trim deck's by default.
    """
    schedule, cycles = delay_schedule(codes, hold, start)
    stop = (cycles[-1] + 1) * PERIOD + FIRST_RISE + 3 * SLOT + 2.5e-9
    lines = preamble("MUDSIT delay deck: cks delay at each code, four channels in one transient", corner, seed)
    lines += supply_lines() + phase_lines((0,) * CHANNELS) + bit_lines(schedule, (0,) * CHANNELS) + array_lines()
    lines += ["* each cks drives two sampler switch inputs (about 30 fF each) and one clock-gate input"]
    for j in range(1, CHANNELS + 1):
        lines += [f"xla{j} cks{j} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7",
                  f"xlb{j} cks{j} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7"] + gate_load_lines(j)
    vectors = [f"v(ck{j})" for j in range(1, 5)] + [f"v(cks{j})" for j in range(1, 5)]
    step, largest, options = DELAY_SETTINGS if settings is None else settings
    lines += [""] + ([f".options {options}"] if options else [])
    lines += control(f"tran {step:.3e} {stop:.6e} 0 {largest:.3e}", output, vectors)
    return "\n".join(lines)


def cycle_delays(table, vdd, cycles, skews_ps=(0,) * CHANNELS):
    """Delay from each phase's falling edge to its cks falling edge, channels x cycles, in seconds."""
    result = np.zeros((CHANNELS, len(cycles)))
    for j in range(1, CHANNELS + 1):
        falls = crossings(table.time, table[f"v(ck{j})"], vdd / 2, "fall", hysteresis=0.1 * vdd)
        samples = crossings(table.time, table[f"v(cks{j})"], vdd / 2, "fall", hysteresis=0.1 * vdd)
        for index, cycle in enumerate(cycles):
            nominal = phase_start(j, skews_ps[j - 1]) + cycle * PERIOD + EDGE / 2 + HIGH + EDGE
            fall = first_after(falls, nominal - 0.3e-9, nominal + 0.3e-9)
            result[j - 1, index] = first_after(samples, fall, fall + 2e-9) - fall
    return result


def code_delays(table, vdd, codes, hold=1, start=START_CYCLE):
    """Delays of a delay deck, channels x codes in the order of codes, in seconds.

    Even channels ran the complement of each code, so their row is ordered by the deck's code,
    not their own.
    """
    return cycle_delays(table, vdd, delay_schedule(codes, hold, start)[1])


def by_own_code(delays):
    """A 128-code deck's delays reordered so that column k is each channel's own code k."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CHANNELS, 128):
        raise ValueError(f"expected {CHANNELS} x 128 delays, got shape {delays.shape}")
    return np.array([row[::-1] if COMPLEMENTED[j] else row for j, row in enumerate(delays)])


def weights_from_codes(delays):
    """d0 and the seven bit weights of each channel from a weight deck (channels x 9).

    Odd channels ran codes 0, 1, 2, 4, ..., 64, 127 and even ones their complements 127, 126, 125,
    123, ..., 63, 0, so bit i weighs delay(2^i) - delay(0) on the first and delay(127) -
    delay(127 - 2^i) on the second. The delay is not quite linear in the bank's capacitance, so
    single bits read at one end of the range sum to a span up to 1.7 ps off the measured
    delay(127) - delay(0) on the cascoded bank. The weights are scaled to that span, which cuts the
    worst error to about a third and moves it to mid-range.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CHANNELS, len(WEIGHT_CODES)) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {CHANNELS} x {len(WEIGHT_CODES)} finite delays, got shape {delays.shape}")
    d0, weights = np.zeros(CHANNELS), np.zeros((CHANNELS, BITS))
    for j in range(CHANNELS):
        if COMPLEMENTED[j]:
            single = delays[j, 0] - delays[j, 1:-1]
            d0[j], top = delays[j, -1], delays[j, 0]
        else:
            single = delays[j, 1:-1] - delays[j, 0]
            d0[j], top = delays[j, 0], delays[j, -1]
        if not (top > d0[j] and single.sum() > 0):
            raise ValueError(f"channel {j + 1}: delay does not rise from code 0 to code 127")
        weights[j] = single * (top - d0[j]) / single.sum()
    return d0, weights


def superposed(d0, weights):
    """Delay of every code from d0 and bit weights, channels x 128."""
    d0, weights = np.asarray(d0, dtype=float), np.asarray(weights, dtype=float)
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(BITS)[None, :]) & 1
    return d0[:, None] + weights @ bits.T


# sampler deck: array, signal and replica samplers with their loads

def crossing_shift(expected_instant):
    """Shift of the 500 MHz wave that puts one of its zero crossings at the expected instant."""
    return float(np.mod(expected_instant, 0.5 / SIGNAL_HZ))


def shift_points(blocks):
    """PWL points of the wave's shift from blocks of (first cycle, shift); each step ramps SHIFT_AT after ck1 rises."""
    points = [(0.0, blocks[0][1])]
    for cycle, shift in blocks[1:]:
        moment = FIRST_RISE + cycle * PERIOD + SHIFT_AT
        points += [(moment, points[-1][1]), (moment + SHIFT_RAMP, shift)]
    # ngspice carries the last segment's slope on past the last point, so one more point holds the shift.
    return points + [(1.0, points[-1][1])]


def input_wave(points, time):
    """The differential input at the given time, for the shift points of a sampler deck."""
    times = [point[0] for point in points]
    shift = np.interp(time, times, [point[1] for point in points])
    return AMPLITUDE * np.sin(2 * math.pi * SIGNAL_HZ * (np.asarray(time) - shift))


def source_lines(name, positive, negative, points):
    pairs = ", ".join(f"{time:.6e}, {shift:.6e}" for time, shift in points)
    phase = f"2*pi*{SIGNAL_HZ:.6e}*(time - pwl(time, {pairs}))"
    half = AMPLITUDE / 2
    return [whole.wrap(f"b{name}p {name}drivep 0 V = {COMMON_MODE} + {half}*sin({phase})"),
            whole.wrap(f"b{name}n {name}driven 0 V = {COMMON_MODE} - {half}*sin({phase})"),
            f"r{name}p {name}drivep {positive} 50", f"r{name}n {name}driven {negative} 50"]


def sine_lines(name, positive, negative, frequency, vpp):
    """A differential sine of vpp peak to peak about the common mode, through 50 Ohm a side."""
    half = vpp / 4
    return [f"v{name}p {name}drivep 0 sin({COMMON_MODE} {half:.6g} {frequency:.6e} 0 0 0)",
            f"v{name}n {name}driven 0 sin({COMMON_MODE} {half:.6g} {frequency:.6e} 0 0 180)",
            f"r{name}p {name}drivep {positive} 50", f"r{name}n {name}driven {negative} 50"]


def sequencer_input_lines(channel):
    """The sequencer's clock-gate input on cks; its route is in the top netlist's channel routes."""
    j = channel
    return [f"xln{j} 0 cks{j} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
            f"xlp{j} vdd cks{j} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]


def sampler_deck(corner, schedule, shift_blocks, stop, skews_ps=(0,) * CHANNELS, seed=None, output="sampler.dat",
                 fine=False, signal_extra_ff=(0,) * CHANNELS, settings=None, sources=None):
    """Array with its four sampler pairs, each hold node loaded with 128 fF, and the top netlist's route loads.

    Each replica also drives its comparator, held in reset, and each signal side the pair's own
    dummy comparator input. Both inputs take the same steep wave through 50 Ohm a side, or the
    source lines given in sources. fine: a 2 ps step,
    reltol 1e-5 and no device bypass, to check the normal settings. signal_extra_ff: sub-ADC load
    above 128 fF on each side of each channel's signal hold node.
    """
    if len(signal_extra_ff) != CHANNELS or any(not (value >= 0) for value in signal_extra_ff):
        raise ValueError(f"signal_extra_ff {signal_extra_ff} must be four loads of at least 0 fF")
    points = shift_points(shift_blocks)
    lines = preamble("MUDSIT sampler deck: signal and replica sampling instants", corner, seed)
    lines += ["* route loads as in the top netlist", f'.include "{ROOT / "netlist" / "mudsit.spice"}"', ""]
    lines += supply_lines() + phase_lines(skews_ps) + bit_lines(schedule, skews_ps) + array_lines()
    if sources is None:
        lines += ["* signal and replica inputs, the same wave"] + source_lines("sig", "inp", "inn", points)
        lines += source_lines("ref", "refp", "refn", points)
    else:
        lines += ["* signal and replica inputs"] + list(sources)
    lines += ["xinroutes 0 inp inn refp refn iref inputroutes", ""]
    lines += ["* sampler pairs, 128 fF sub-ADC load a side, comparators in reset on the replicas", "vcclk cclk 0 0"]
    for j in range(1, CHANNELS + 1):
        bits = " ".join(f"b{j}_{bit}" for bit in range(BITS))
        lines += [f"xpair{j} vdd 0 cks{j} inp inn refp refn holdp{j} holdn{j} repp{j} repn{j} th",
                  f"xholdp{j} holdp{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"xholdn{j} holdn{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"xrepp{j} repp{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"xrepn{j} repn{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"xcomp{j} vdd 0 cclk repp{j} repn{j} decp{j} decn{j} comp",
                  whole.wrap(f"xroutes{j} 0 ck{j} cks{j} vbn{j} holdp{j} holdn{j} repp{j} repn{j} cclk {bits} "
                             "channelroutes")] + sequencer_input_lines(j)
        if signal_extra_ff[j - 1]:
            lines += [f"cextrap{j} holdp{j} 0 {signal_extra_ff[j - 1]:g}f",
                      f"cextran{j} holdn{j} 0 {signal_extra_ff[j - 1]:g}f"]
    vectors = [f"v(ck{j})" for j in range(1, 5)] + [f"v(cks{j})" for j in range(1, 5)]
    vectors += [f"v(holdp{j},holdn{j})" for j in range(1, 5)] + [f"v(repp{j},repn{j})" for j in range(1, 5)]
    if fine:
        step, largest, options = 2e-12, 2e-12, "bypass=0 reltol=1e-5"
    else:
        step, largest, options = (SAMPLER_STEP, SAMPLER_STEP, f"bypass=1 reltol={SAMPLER_RELTOL:g}") \
            if settings is None else settings
    lines += ["", f".options {options}"]
    lines += control(f"tran {step:.3e} {stop:.6e} 0 {largest:.3e}", output, vectors)
    return "\n".join(lines)


def held_instants(table, vdd, channel, vector, points, edges):
    """Instants of one sampler from its held values after each sampling edge."""
    held = table.at(vector, np.asarray(edges) + READ_AFTER)
    found = []
    for value, edge in zip(held, edges):
        def wave(t, edge=edge):
            return input_wave(points, t)
        # The shift is constant near each instant, so the slope is the sine's.
        found.append(instants.instant(float(value), wave, float(edge), window=SEARCH_WINDOW))
    return np.array(found)


def block_instants(table, vdd, points, cycles, skews_ps=(0,) * CHANNELS):
    """Per channel and cycle: phase fall, cks fall, signal instant and replica instant (4 arrays, channels x cycles)."""
    falls = np.zeros((CHANNELS, len(cycles)))
    edges = np.zeros_like(falls)
    signal = np.zeros_like(falls)
    replica = np.zeros_like(falls)
    delays = cycle_delays(table, vdd, cycles, skews_ps)
    for j in range(1, CHANNELS + 1):
        phase = crossings(table.time, table[f"v(ck{j})"], vdd / 2, "fall", hysteresis=0.1 * vdd)
        for index, cycle in enumerate(cycles):
            nominal = phase_start(j, skews_ps[j - 1]) + cycle * PERIOD + EDGE / 2 + HIGH + EDGE
            falls[j - 1, index] = first_after(phase, nominal - 0.3e-9, nominal + 0.3e-9)
        edges[j - 1] = falls[j - 1] + delays[j - 1]
        signal[j - 1] = held_instants(table, vdd, j, f"v(holdp{j},holdn{j})", points, edges[j - 1])
        replica[j - 1] = held_instants(table, vdd, j, f"v(repp{j},repn{j})", points, edges[j - 1])
    return falls, edges, signal, replica


def rho_plan(expected_delay, settle=RHO_SETTLE_CYCLES, block=BLOCK_CYCLES):
    """Schedule, shift blocks, measured cycles of each code and stop time of the replica-offset deck.

    expected_delay(code) gives the mean cks delay at a code, to place the wave's crossings.
    settle cycles come first, then a block of block cycles a code.
    """
    if not (int(settle) == settle >= 1 and int(block) == block >= 2):
        raise ValueError(f"settle {settle} must be a whole number of at least 1 cycle and block {block} of at least 2")
    schedule, blocks, measured = [(0, (RHO_CODES[0],) * CHANNELS)], [], {}
    for index, code in enumerate(RHO_CODES):
        first = settle + index * block
        if index:
            schedule.append((first, (code,) * CHANNELS))
        instant = phase_start(1) + EDGE / 2 + HIGH + EDGE + expected_delay(code) + APERTURE_GUESS
        blocks.append((0 if index == 0 else first, crossing_shift(instant)))
        measured[code] = list(range(first + 1, first + block))
    last = settle + len(RHO_CODES) * block
    stop = phase_start(CHANNELS) + (last - 1) * PERIOD + EDGE / 2 + HIGH + EDGE + LAST_READ_MARGIN
    return schedule, blocks, measured, stop


def rho_figures(signal_delay, replica_delay, edge_delay):
    """Median per channel and code of signal delay, replica minus signal and signal minus cks.

    Each argument is {code: channels x cycles} in seconds. Returns three arrays, channels x codes.
    """
    codes = sorted(signal_delay)
    if sorted(replica_delay) != codes or sorted(edge_delay) != codes or not codes:
        raise ValueError("signal, replica and edge delays must cover the same codes")
    signal = np.array([np.median(np.asarray(signal_delay[code], dtype=float), axis=1) for code in codes]).T
    rho = np.array([np.median(np.asarray(replica_delay[code]) - np.asarray(signal_delay[code]), axis=1)
                    for code in codes]).T
    aperture = np.array([np.median(np.asarray(signal_delay[code]) - np.asarray(edge_delay[code]), axis=1)
                         for code in codes]).T
    for name, value in (("signal", signal), ("rho", rho), ("aperture", aperture)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"a {name} figure is not a finite number")
    return signal, rho, aperture


# comparator offsets

def comparator_deck(corner, seed=None):
    """Four comparators, each with its own offset search by halving, in one run."""
    lines = preamble("MUDSIT comparator offsets: four searches in one run", corner, seed)
    lines += ["vsup vdd 0 {vdd}", ".param vcm=0.8", "vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)",
              "rclk clksrc clk 50"]
    for j in range(1, CHANNELS + 1):
        lines += [f".param vd{j}=0",
                  f"vp{j} srcp{j} 0 {{vcm + vd{j}/2}}", f"vn{j} srcn{j} 0 {{vcm - vd{j}/2}}",
                  f"rp{j} srcp{j} inp{j} 100", f"rn{j} srcn{j} inn{j} 100",
                  f"xholdp{j} inp{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"xholdn{j} inn{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8",
                  f"cloadp{j} outp{j} 0 5f", f"cloadn{j} outn{j} 0 5f",
                  f"xcomp{j} vdd 0 clk inp{j} inn{j} outp{j} outn{j} comp"]
    lines += [".options klu", ".control", "set num_threads=1"]
    for j in range(1, CHANNELS + 1):
        lines += [f"let lo{j} = -0.05", f"let hi{j} = 0.05"]
    # twelve halvings of +-50 mV leave 25 uV
    lines += ["let step = 0", "while step < 12"]
    for j in range(1, CHANNELS + 1):
        lines += [f"  let mid{j} = (lo{j} + hi{j}) / 2", f"  alterparam vd{j} = $&mid{j}"]
    lines += ["  reset", "  tran 5p 3n", "  meas tran supply find v(vdd) at=2.8n"]
    for j in range(1, CHANNELS + 1):
        lines += [f"  meas tran decision{j} find v(outp{j}) at=2.8n",
                  f"  if decision{j} > supply / 2", f"    let hi{j} = mid{j}", "  else", f"    let lo{j} = mid{j}", "  end"]
    lines += ["  let step = step + 1", "end"]
    for j in range(1, CHANNELS + 1):
        lines += [f"let offset{j} = 1000 * (lo{j} + hi{j}) / 2", f'echo "offset_mv {j} = $&offset{j}"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_offsets(log_text):
    """Offsets in mV of comparators 1 to 4 from a comparator deck's log."""
    found = dict(re.findall(r"^offset_mv (\d) = (\S+)\s*$", log_text, flags=re.M))
    if sorted(found) != ["1", "2", "3", "4"]:
        raise ValueError(f"comparator log gives offsets for {sorted(found)}, not 1 to 4")
    values = [float(found[str(j)]) for j in range(1, CHANNELS + 1)]
    if not all(math.isfinite(value) for value in values) or any(abs(value) >= 49.9 for value in values):
        raise ValueError(f"comparator offsets {values} mV are not finite or lie at the search's end")
    return values


# characterisation runs

def run(text, folder, name):
    """One deck from a checked operating point. Returns the CPU seconds, the check's included.

    At ff, -40 C, 1.98 V the sampler deck's default operating point drew 0.18 A with its nodes in a
    false state, so every deck first has its point checked as the whole-circuit runs do.
    """
    folder.mkdir(parents=True, exist_ok=True)
    with RUN_SLOTS:
        initial, cpu = whole.starting_point(text, folder, name)
        return cpu + whole.simulate(whole.with_initial(text, initial), folder, name)


def characterise_delays(corner, codes, folder, seed=None, name="delay", hold=1, start=START_CYCLE, settings=None):
    """Delays of a delay deck at the given codes, channels x codes in seconds, and the CPU seconds."""
    cpu = run(delay_deck(corner, codes, hold, seed, f"{name}.dat", start, settings), folder, name)
    return code_delays(waves.read(folder / f"{name}.dat"), corner.vdd, codes, hold, start), cpu


def characterise_samplers(corner, expected_delay, folder, seed=None, name="rho", fine=False,
                          signal_extra_ff=(0,) * CHANNELS, settle=RHO_SETTLE_CYCLES, block=BLOCK_CYCLES,
                          settings=None):
    """Signal delay, rho and aperture at codes 0, 64 and 127 (channels x 3, seconds) and the CPU seconds."""
    schedule, blocks, measured, stop = rho_plan(expected_delay, settle, block)
    text = sampler_deck(corner, schedule, blocks, stop, seed=seed, output=f"{name}.dat", fine=fine,
                        signal_extra_ff=signal_extra_ff, settings=settings)
    cpu = run(text, folder, name)
    table = waves.read(folder / f"{name}.dat")
    points = shift_points(blocks)
    signal, replica, edges = {}, {}, {}
    for code, cycles in measured.items():
        falls, cks, found, copy = block_instants(table, corner.vdd, points, cycles)
        signal[code], replica[code], edges[code] = found - falls, copy - falls, cks - falls
    return rho_figures(signal, replica, edges), cpu


def characterise_comparators(corner, folder, seed=None, name="comp"):
    cpu = run(comparator_deck(corner, seed), folder, name)
    return comparator_offsets((folder / f"{name}.log").read_text(errors="replace")), cpu


class Parameters:
    """One characterised set of four channels, in picoseconds and millivolts, as the model takes them."""

    def __init__(self, d0_ps, weight_ps, rho_ps, offset_mv, delay_d0_ps=None, aperture_ps=None):
        self.d0_ps = [float(value) for value in d0_ps]
        self.weight_ps = [[float(value) for value in row] for row in weight_ps]
        self.rho_ps = [[float(value) for value in row] for row in rho_ps]
        self.offset_mv = [float(value) for value in offset_mv]
        self.delay_d0_ps = None if delay_d0_ps is None else [float(value) for value in delay_d0_ps]
        self.aperture_ps = None if aperture_ps is None else [[float(value) for value in row] for row in aperture_ps]
        shapes = ((self.d0_ps, (4,)), (self.weight_ps, (4, 7)), (self.rho_ps, (4, 3)), (self.offset_mv, (4,)))
        for value, shape in shapes:
            array = np.asarray(value, dtype=float)
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise ValueError(f"a parameter has shape {array.shape}, not {shape}, or is not finite")

    def draw(self, skew_ps, noise_mv, tone_mhz, **extra):
        draw = {"skew_ps": [float(value) for value in skew_ps], "d0_ps": self.d0_ps, "weight_ps": self.weight_ps,
                "rho_ps": self.rho_ps, "offset_mv": self.offset_mv, "noise_mv": float(noise_mv),
                "tone_mhz": float(tone_mhz), "tone_vpp": 0.8}
        draw.update(extra)
        return draw


def characterise(corner, folder, seed=None, log=print):
    """The whole characterisation of one sample: delays at nine codes, samplers at three codes, comparators.

    d0 is the signal sampling instant after the phase's falling edge at code 0, from the sampler
    deck, and the bit weights come from the weight deck. Returns (Parameters, CPU seconds).
    """
    folder = pathlib.Path(folder)
    tag = "" if seed is None else f"_{seed}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        comparators = pool.submit(characterise_comparators, corner, folder, seed, f"comp{tag}")
        delays, cpu_delay = characterise_delays(corner, WEIGHT_CODES, folder, seed, f"delay{tag}", WEIGHT_HOLD,
                                                WEIGHT_START_CYCLE)
        d0, weights = weights_from_codes(delays)
        mean_d0, mean_weights = d0.mean(), weights.mean(axis=0)

        def expected(code):
            return mean_d0 + float(np.dot(mean_weights, [(code >> bit) & 1 for bit in range(BITS)]))

        (signal, rho, aperture), cpu_sampler = characterise_samplers(corner, expected, folder, seed, f"rho{tag}")
        offsets, cpu_comp = comparators.result()
    # The sampler's instant after its cks edge moves by about 1 ps from code 0 to 127, nearly in
    # proportion to the code, so that slope goes into the weights of the signal instant.
    slope = (aperture[:, -1] - aperture[:, 0]) / (RHO_CODES[-1] - RHO_CODES[0])
    signal_weights = weights + slope[:, None] * (2 ** np.arange(BITS))[None, :]
    # The sampler deck runs one code on all four channels, so only its code-64 block sees the
    # bias of the calibrated mean code, and d0 comes from there.
    signal_d0 = signal[:, RHO_CODES.index(64)] - signal_weights[:, 6]
    parameters = Parameters(signal_d0 * 1e12, signal_weights * 1e12, rho * 1e12, offsets, d0 * 1e12,
                            aperture * 1e12)
    parameters.delay_weight_ps = (weights * 1e12).tolist()
    cpu = cpu_delay + cpu_sampler + cpu_comp
    log(f"characterised{tag}: d0_ps {' '.join(f'{v:.2f}' for v in parameters.d0_ps)}, "
        f"cpu_s {cpu_delay:.1f} delay, {cpu_sampler:.1f} samplers, {cpu_comp:.1f} comparators")
    return parameters, cpu
