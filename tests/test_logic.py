"""mudsit_cal: ZCD2 counts, reset and override in Icarus, its d_cosim wrapper, netlist and power."""

import importlib.util
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mudsit_cal.sv"
BENCH = ROOT / "tests" / "tb_mudsit_cal.sv"
RESET_BENCH = ROOT / "tests" / "tb_mudsit_cal_reset.sv"
GATES_BENCH = ROOT / "tests" / "tb_mudsit_cal_gates.sv"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit"))
COSIM = ROOT / "rtl" / "mudsit_cosim.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "cosim_example.sp"


def load_script(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_power = load_script(ROOT / "bench" / "logic_power.py")
netlist_spice = load_script(ROOT / "rtl" / "netlist_spice.py")

TONE_HZ = 230.0325e6
FRAME_S = 32e-9
WINDOW = 4096
WINDOWS = 32
SLOPE_PER_S = 2 * TONE_HZ            # ZCD2 event probability per second of interval
COUNTED_PER_WINDOW = WINDOW // 32 * 21   # each pair sits in 3 blocks of 4, 7 counted frames each
START_CHANNEL = (4, 1, 2, 3)
SIGMA_LIMIT = 4.0


# Schedule and replica

def schedule(frames):
    """Start channel and late mask of frames counted from reset release."""
    start = np.array(START_CHANNEL)[(np.arange(frames) // 8) % 4]
    late = np.arange(1, 5)[None, :] < start[:, None]
    return start, late


def decisions(frame_index, late, phase, skew_ps, tone_hz=TONE_HZ):
    """Tone sign at each channel's instant, same arithmetic as the testbench."""
    frame_index = np.asarray(frame_index, dtype=float)[:, None]
    channel = np.arange(4, dtype=float)[None, :]
    offset = np.where(late, 4.0e-9, 0.0)
    cycles = phase + tone_hz * (32.0e-9 * frame_index + 1.0e-9 * channel + offset
                                + 1.0e-12 * np.asarray(skew_ps, dtype=float)[None, :])
    cycles = cycles - np.floor(cycles)
    return np.sin(2.0 * np.pi * cycles) > 0.0


def zcd2_events(dec, start):
    """Counted pairs and events per frame, pair p running from channel p+1 to p+2."""
    frames = len(dec)
    sign = dec.astype(int)
    step = np.zeros_like(sign)
    step[1:] = sign[1:] - sign[:-1]
    place = np.arange(frames) % 8
    counted = np.zeros((frames, 4), bool)
    events = np.zeros((frames, 4), bool)
    for pair in range(4):
        a, b = pair, (pair + 1) % 4
        # pair s-1 -> s is not adjacent in time
        skipped = ((start - 2) % 4) == pair
        counted[:, pair] = (place != 0) & ~skipped
        events[:, pair] = counted[:, pair] & (step[:, a] * step[:, b] <= 0)
    return counted, events


def window_counts(events, window=WINDOW):
    whole = len(events) // window
    return events[:whole * window].reshape(whole, window, 4).sum(axis=1)


def replica_counts(phase, skew_ps, windows=WINDOWS, window=WINDOW):
    start, late = schedule(windows * window)
    dec = decisions(np.arange(windows * window), late, phase, skew_ps)
    return window_counts(zcd2_events(dec, start)[1], window)


def event_probability(interval_s, points=1 << 20):
    """ZCD2 event probability for two instants interval_s apart, averaged over tone phase."""
    phase = (np.arange(points) + 0.5) / points
    lag = TONE_HZ * FRAME_S
    shift = TONE_HZ * interval_s
    a0 = np.sin(2 * np.pi * phase) > 0
    a1 = np.sin(2 * np.pi * (phase + lag)) > 0
    b0 = np.sin(2 * np.pi * (phase + shift)) > 0
    b1 = np.sin(2 * np.pi * (phase + shift + lag)) > 0
    step_a = a1.astype(int) - a0
    step_b = b1.astype(int) - b0
    return float(np.mean(step_a * step_b <= 0))


def count_error(skew_ps, draws=48, seed=7):
    """Spread of the WINDOWS-window totals, and of adjacent pair differences, over tone phases.

    The tone is deterministic, so the count error is that of a quasi-periodic sequence and not
    the binomial one. We take it from the replica with the exact schedule at random start phases.
    """
    generator = np.random.default_rng(seed)
    totals = np.array([replica_counts(generator.random(), skew_ps).sum(axis=0)
                       for _ in range(draws)])
    return totals.std(axis=0), np.diff(totals, axis=1).std(axis=0)


# Icarus runs and their output

def compile_bench(directory, sources, top, parameters=()):
    image = Path(directory) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    subprocess.run(command, check=True, capture_output=True, text=True, timeout=60)
    return image


def run_image(image, arguments, timeout=120):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed ({result.returncode}): {result.stderr[-2000:]}")
    return result.stdout


def parse_windows(text, expected):
    """Window lines of the bench, which must be exactly windows 0 .. expected-1."""
    counts = []
    for line in text.splitlines():
        if line.startswith("window "):
            fields = line.split()
            if len(fields) != 6:
                raise ValueError(f"garbled window line: {line!r}")
            if int(fields[1]) != len(counts):
                raise ValueError(f"window {fields[1]} out of order")
            counts.append([int(field) for field in fields[2:]])
    if len(counts) != expected:
        raise ValueError(f"{len(counts)} windows printed, {expected} expected")
    if not re.search(rf"^windows_done = {expected}$", text, re.M):
        raise ValueError("bench did not finish its windows")
    return np.array(counts)


def parse_trace(path):
    """Per frame: absolute index, late mask used, decisions, counted pairs, events (bit 0 first)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 5 or any(set(field) - set("01") for field in fields[1:]):
            raise ValueError(f"garbled trace line: {line!r}")
        rows.append([int(fields[0])] + [[bit == "1" for bit in reversed(field)]
                                        for field in fields[1:]])
    if not rows:
        raise ValueError("empty trace")
    index = np.array([row[0] for row in rows])
    late, dec, counted, events = (np.array([row[column] for row in rows]) for column in range(1, 5))
    return index, late, dec, counted, events


def parse_figures(text, names):
    figures = {}
    for name in names:
        match = re.search(rf"^{name} = (-?\d+)$", text, re.M)
        if match is None:
            raise ValueError(f"figure {name} missing")
        figures[name] = int(match.group(1))
    return figures


# Runs shared by the tests

CASES = {
    "zero": (0.0, 0.0, 0.0, 0.0),
    "channel2_late": (0.0, 5.0, 0.0, 0.0),
    "channel1_late": (5.0, 0.0, 0.0, 0.0),
}
PHASE = 0.123


@pytest.fixture(scope="module")
def zcd_image(tmp_path_factory):
    directory = tmp_path_factory.mktemp("zcd")
    return compile_bench(directory, [RTL, BENCH], "tb_mudsit_cal", [("WINDOW", WINDOW)])


@pytest.fixture(scope="module")
def zcd_runs(zcd_image, tmp_path_factory):
    directory = tmp_path_factory.mktemp("zcd_runs")

    def run(name):
        trace = directory / f"{name}.trace"
        arguments = [f"+windows={WINDOWS}", f"+phase={PHASE}", f"+trace={trace}"]
        arguments += [f"+skew{channel + 1}={value}" for channel, value in enumerate(CASES[name])]
        text = run_image(zcd_image, arguments)
        return parse_windows(text, WINDOWS), parse_trace(trace)

    # Two simulations at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CASES, pool.map(run, CASES)))


@pytest.fixture(scope="module")
def count_errors():
    return {name: count_error(skew) for name, skew in CASES.items()}


@pytest.fixture(scope="module")
def expected_count():
    return event_probability(1e-9) * COUNTED_PER_WINDOW


# ZCD2 counting

@pytest.mark.parametrize("case", CASES)
def test_rtl_matches_replica(zcd_runs, case):
    counts, (index, late, dec, counted, events) = zcd_runs[case]
    frames = len(index)
    assert frames >= WINDOWS * WINDOW
    assert np.array_equal(index, index[0] + np.arange(frames))

    start, expected_late = schedule(frames)
    assert np.array_equal(late, expected_late)
    assert np.array_equal(dec, decisions(index, late, PHASE, CASES[case]))

    expected_counted, expected_events = zcd2_events(dec, start)
    assert np.array_equal(counted, expected_counted)
    assert np.array_equal(events, expected_events)
    assert np.array_equal(counts, window_counts(expected_events))
    assert np.array_equal(expected_counted[:WINDOW].sum(axis=0), [COUNTED_PER_WINDOW] * 4)


def test_zero_skew_counts_equal(zcd_runs, expected_count, count_errors):
    counts = zcd_runs["zero"][0]
    total_error, difference_error = count_errors["zero"]
    totals = counts.sum(axis=0)
    print(f"zero skew: totals {totals.tolist()} over {WINDOWS} windows, expected "
          f"{WINDOWS * expected_count:.1f}, sigma {np.round(total_error, 2).tolist()}, "
          f"pair difference sigma {np.round(difference_error, 2).tolist()}")
    assert np.all(np.abs(totals - WINDOWS * expected_count) < SIGMA_LIMIT * total_error)
    assert np.all(np.abs(np.diff(totals)) < SIGMA_LIMIT * difference_error)


@pytest.mark.parametrize("case, channel", [("channel2_late", 2), ("channel1_late", 1)])
def test_skew_moves_adjacent_pairs(zcd_runs, expected_count, count_errors, case, channel):
    counts = zcd_runs[case][0]
    skew_ps = CASES[case][channel - 1]
    total_error, _ = count_errors[case]
    shift = counts.sum(axis=0) - WINDOWS * expected_count

    # A later channel j lengthens pair j-1 -> j and shortens pair j -> j+1
    lengthened, shortened = (channel - 2) % 4, channel - 1
    expected = np.zeros(4)
    expected[lengthened] = SLOPE_PER_S * skew_ps * 1e-12 * COUNTED_PER_WINDOW * WINDOWS
    expected[shortened] = -expected[lengthened]
    print(f"{case}: shift {np.round(shift, 1).tolist()}, expected {np.round(expected, 1).tolist()}"
          f", sigma {np.round(total_error, 2).tolist()}")
    assert np.all(np.abs(shift - expected) < SIGMA_LIMIT * total_error)
    assert shift[lengthened] > 0 > shift[shortened]


@pytest.mark.parametrize("case", ["channel2_late", "channel1_late"])
def test_error_far_below_effect(count_errors, case):
    """The skew test must tell the expected shift from half or twice of it."""
    total_error, _ = count_errors[case]
    effect = SLOPE_PER_S * 5e-12 * COUNTED_PER_WINDOW * WINDOWS
    assert SIGMA_LIMIT * total_error.max() < effect / 2


def test_event_probability_slope():
    """Known answer: slope 2 f_ref at a 1 ns interval, events rise with the interval."""
    step = 5e-12
    slope = (event_probability(1e-9 + step) - event_probability(1e-9 - step)) / (2 * step)
    assert slope == pytest.approx(SLOPE_PER_S, rel=0.02)
    # equal instants: an event only when neither channel changed
    assert event_probability(0.0) == pytest.approx(1 - 2 * (TONE_HZ * FRAME_S % 1), abs=1e-4)


def test_replica_counts_follow_skew():
    base = replica_counts(PHASE, CASES["zero"]).sum(axis=0)
    moved = replica_counts(PHASE, (0.0, 0.0, 20.0, 0.0)).sum(axis=0)
    assert moved[1] > base[1] and moved[2] < base[2]
    assert abs(moved[0] - base[0]) < 10 and abs(moved[3] - base[3]) < 10


def test_parsers_reject_bad_output(tmp_path):
    good = "window 0 1 2 3 4\nwindow 1 1 2 3 4\nwindows_done = 2\n"
    assert parse_windows(good, 2).shape == (2, 4)
    with pytest.raises(ValueError):
        parse_windows(good, 3)
    with pytest.raises(ValueError):
        parse_windows(good.replace("window 1 1 2 3 4", "window 1 1 2 x 4"), 2)
    with pytest.raises(ValueError):
        parse_windows(good.replace("window 1 1 2 3 4", "window 1 1 2 3"), 2)
    with pytest.raises(ValueError):
        parse_windows(good.replace("windows_done = 2\n", ""), 2)
    with pytest.raises(ValueError):
        parse_windows("window 1 1 2 3 4\nwindows_done = 1\n", 1)
    garbled = tmp_path / "garbled.trace"
    garbled.write_text("5 0111 01x0 0000 0000\n")
    with pytest.raises(ValueError):
        parse_trace(garbled)
    garbled.write_text("")
    with pytest.raises(ValueError):
        parse_trace(garbled)
    with pytest.raises(FileNotFoundError):
        parse_trace(tmp_path / "missing.trace")
    with pytest.raises(ValueError):
        parse_figures("failures = 0\n", ["failures", "unknown_outputs"])


def test_bench_fails_without_rtl(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        compile_bench(tmp_path, [BENCH], "tb_mudsit_cal")


# Reset, override and settled flag

@pytest.fixture(scope="module")
def reset_figures(tmp_path_factory):
    directory = tmp_path_factory.mktemp("reset")
    image = compile_bench(directory, [RTL, RESET_BENCH], "tb_mudsit_cal_reset")
    text = run_image(image, [])
    print(text)
    return parse_figures(text, ["unknown_outputs", "failures", "checks"])


def test_outputs_known_after_reset(reset_figures):
    assert reset_figures["unknown_outputs"] == 0


def test_override_and_settled_flag(reset_figures):
    assert reset_figures["checks"] > 0
    assert reset_figures["failures"] == 0


# The wrapper in ngspice d_cosim

def read_wrdata(path):
    """Columns of an ngspice wrdata file with one time scale and vector names."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise ValueError(f"garbled wrdata file {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def levels(columns, names, times, vdd=1.8):
    """Logic levels of the named nodes at the given times, each bit 0 first."""
    index = np.searchsorted(columns["time"], times)
    if np.any(index >= len(columns["time"])):
        raise ValueError("sample time beyond the run")
    bits = []
    for name in names:
        voltage = columns[f"v({name})"][index]
        if np.any((voltage > 0.1 * vdd) & (voltage < 0.9 * vdd)):
            raise ValueError(f"{name} between levels at a sample time")
        bits.append(voltage > vdd / 2)
    return np.array(bits).T


@pytest.fixture(scope="module")
def cosim_columns(tmp_path_factory):
    directory = tmp_path_factory.mktemp("cosim")
    compile_bench(directory, [RTL, COSIM], "mudsit_cosim")
    result = subprocess.run(["ngspice", "-b", str(COSIM_DECK)], cwd=directory,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed: {log[-3000:]}")
    return read_wrdata(directory / "cosim_example.out")


def test_cosim_example(cosim_columns):
    columns = cosim_columns
    frame_ns, first_edge_ns, edges = 32.0, 16.0, 20
    edge_times = (first_edge_ns + frame_ns * np.arange(edges)) * 1e-9

    # Reset released at 40 ns, so the synchroniser lets edge 3 take the first frame
    first = 3
    dec = levels(columns, [f"dec{i}" for i in range(4)], edge_times - 1e-9)
    after = edge_times + 10e-9
    late = levels(columns, [f"late{i}" for i in range(4)], after)
    counted = levels(columns, [f"counted{i}" for i in range(4)], after)
    events = levels(columns, [f"event{i}" for i in range(4)], after)
    code = levels(columns, [f"code{i}" for i in range(28)], after)

    frames = edges - first
    start, schedule_late = schedule(frames + 1)
    expected_counted, expected_events = zcd2_events(dec[first:], start[:frames])
    assert np.array_equal(late[:first], [[True, True, True, False]] * first)
    assert np.array_equal(late[first:], schedule_late[1:])
    assert np.array_equal(counted[first:], expected_counted)
    assert np.array_equal(events[first:], expected_events)
    assert expected_events.any() and (expected_counted & ~expected_events).any()

    # cal_ovr rises at 424 ns and reaches code on the third edge, at 496 ns
    weights = 1 << np.arange(7)
    channel_codes = (code.reshape(edges, 4, 7) * weights).sum(axis=2)
    override_edge = 15
    assert np.all(channel_codes[:override_edge] == 64)
    assert np.all(channel_codes[override_edge:] == [1, 2, 100, 127])
    assert not levels(columns, ["done"], after).any()


def test_wrdata_reader_rejects_bad_files(tmp_path):
    path = tmp_path / "bad.out"
    path.write_text("time v(a)\n0 0\n1e-9 1.8 0.3\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
    path.write_text("time v(a)\n0 0\n1e-9 1.8\n")
    columns = read_wrdata(path)
    with pytest.raises(ValueError):
        levels(columns, ["a"], np.array([2e-9]))
    with pytest.raises(KeyError):
        levels(columns, ["b"], np.array([0.5e-9]))
    path.write_text("time v(a)\n0 0.9\n1e-9 0.9\n")
    with pytest.raises(ValueError):
        levels(read_wrdata(path), ["a"], np.array([0.5e-9]))


# Logic power bench

LOGIC_PORTS = (["vdd", "vss", "clk_cal", "rst_n"] + [f"dec_{i}" for i in range(4)] + ["cal_ovr"]
               + [f"code_ovr_{i}" for i in range(28)] + [f"code_{i}" for i in range(28)]
               + [f"late_{i}" for i in range(4)] + ["cal_done"])


def resistor_netlist(path, ohms):
    """A stand-in for the logic that draws a known current."""
    path.write_text(f".subckt mudsit_cal {' '.join(LOGIC_PORTS)}\n"
                    f"rload vdd vss {ohms}\n.ends mudsit_cal\n")
    return path


@pytest.fixture(scope="module")
def power_header(tmp_path_factory):
    return logic_power.corner_header(tmp_path_factory.mktemp("header"), "tt", 27)


@pytest.mark.parametrize("ohms", [3600, 1800])
def test_logic_power_known_load(tmp_path, power_header, ohms):
    netlist = resistor_netlist(tmp_path / "load.spice", ohms)
    power, cpu = logic_power.run_timed(power_header, 1.8, tmp_path / "run", frames=1,
                                       netlist_path=netlist)
    assert cpu > 0
    expected = 1.8 ** 2 / ohms * 1e3
    # The clock buffer pair adds a few microwatts of its own
    assert expected <= power < expected + 0.03


def test_logic_power_rejects_missing_inputs(tmp_path, power_header):
    with pytest.raises(logic_power.PowerError):
        logic_power.run(power_header, 1.8, tmp_path, netlist_path=tmp_path / "none.spice")
    netlist = resistor_netlist(tmp_path / "load.spice", 3600)
    with pytest.raises(logic_power.PowerError):
        logic_power.run(tmp_path / "none.spice", 1.8, tmp_path, netlist_path=netlist)
    netlist.write_text(".subckt mudsit_cal vdd vss clk_cal stray\nrload vdd vss 1k\n.ends\n")
    with pytest.raises(logic_power.PowerError):
        logic_power.run(power_header, 1.8, tmp_path, netlist_path=netlist)


def test_logic_power_parses_its_figure():
    assert logic_power.parse_current("supply_current      =  -1.2e-04 from= 1 to= 2\n") == -1.2e-4
    for log in ["", "supply_current = nan\n", "supply_current = x\n"]:
        with pytest.raises(logic_power.PowerError):
            logic_power.parse_current(log)


def test_cells_get_junction_areas():
    kit = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
           "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
           "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
           ".ends\n"
           ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    text = logic_power.cells_with_junctions(kit, {"sky130_fd_sc_hd__inv_1"})
    assert "buf_1" not in text
    assert "w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    with pytest.raises(logic_power.PowerError):
        logic_power.cells_with_junctions(kit, {"sky130_fd_sc_hd__nand2_1"})


def test_wire_loads_follow_pin_count():
    netlist = ("x0 a vss vss vdd vdd b sky130_fd_sc_hd__inv_1\n"
               "x1 b vss vss vdd vdd c sky130_fd_sc_hd__inv_1\n"
               "x2 b vss vss vdd vdd d sky130_fd_sc_hd__inv_1\n")
    loads = dict(line.split()[1::2] for line in logic_power.wire_loads(netlist).splitlines())
    assert loads == {"a": "2f", "b": "4f", "c": "2f", "d": "2f"}


# Kit-cell netlist

KIT_SAMPLE = """* two cells
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI
+ LO
.ends
"""


def design(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]},
                      "q": {"direction": "output", "bits": [3, 4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells},
                        "sky130_fd_sc_hd__conb_1": {"ports": {
                            "HI": {"direction": "output", "bits": [2]},
                            "LO": {"direction": "output", "bits": [3]}}, "cells": {}}}}


def convert_sample(tmp_path, cells, ports=None):
    (tmp_path / "kit.spice").write_text(KIT_SAMPLE)
    (tmp_path / "top.json").write_text(json.dumps(design(cells, ports)))
    return netlist_spice.convert(tmp_path / "top.json", tmp_path / "kit.spice", "top")


def test_gates_match_rtl(tmp_path):
    """The synthesised netlist on the kit's Verilog models, against the RTL."""
    environment = dict(os.environ, LOGIC_DIR=str(tmp_path))
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "rtl" / "synth.tcl")], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=300, env=environment)
    text = (tmp_path / "mudsit_cal.v").read_text()
    text = text.replace("module mudsit_cal(", "module mudsit_cal_gates(")
    gates = tmp_path / "gates.v"
    gates.write_text(text)
    models = KIT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    image = tmp_path / "gates.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(image),
                    str(GATES_BENCH), str(RTL), str(gates), str(models / "primitives.v"),
                    str(models / "sky130_fd_sc_hd.v")],
                   check=True, capture_output=True, text=True, timeout=120)
    figures = parse_figures(run_image(image, []),
                            ["frames", "mismatches", "done_frames", "code_moves"])
    assert figures["frames"] == 50000
    assert figures["mismatches"] == 0
    # The random decisions must move the codes, or the search went untested
    assert figures["code_moves"] > 10


def test_netlist_follows_kit_pin_order(tmp_path):
    flop = {"type": "sky130_fd_sc_hd__dfrtp_1",
            "connections": {"Q": [3], "D": [5], "RESET_B": [6], "CLK": [2]}}
    tie = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}}
    text, ports = convert_sample(tmp_path, {"a": flop, "b": tie})
    assert ports == ["vdd", "vss", "clk", "q_0", "q_1"]
    assert "x0 clk n5 n6 vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1" in text
    assert "x1 vss vss vdd vdd n6 unused1 sky130_fd_sc_hd__conb_1" in text


def test_netlist_rejects_open_inputs_and_constants(tmp_path):
    open_input = {"type": "sky130_fd_sc_hd__dfrtp_1",
                  "connections": {"Q": [3], "D": [5], "CLK": [2]}}
    with pytest.raises(netlist_spice.NetlistError):
        convert_sample(tmp_path, {"a": open_input})
    constant = {"type": "sky130_fd_sc_hd__dfrtp_1",
                "connections": {"Q": [3], "D": ["0"], "RESET_B": [6], "CLK": [2]}}
    with pytest.raises(netlist_spice.NetlistError):
        convert_sample(tmp_path, {"a": constant})
    unknown = {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}
    with pytest.raises(netlist_spice.NetlistError):
        convert_sample(tmp_path, {"a": unknown})
    with pytest.raises(netlist_spice.NetlistError):
        convert_sample(tmp_path, {}, {"q": {"direction": "output", "bits": ["1"]}})
