"""Tests of the characterisation measurements: delays, bit weights, sampler instants and comparator offsets."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import characterise as ch  # noqa: E402
from tools import waves  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PS = 1e-12


def square_points(channel, cycles, delays, aperture, rho, points):
    """Corner points of one channel's ck, cks, held signal and held replica over the given cycles."""
    ck, cks, hold, replica = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.3)], [(0.0, -0.3)]
    for cycle in cycles:
        rise = ch.phase_start(channel) + cycle * ch.PERIOD
        fall = rise + ch.EDGE / 2 + ch.HIGH + ch.EDGE
        ck += [(rise, 0.0), (rise + ch.EDGE, VDD), (fall - ch.EDGE / 2, VDD), (fall + ch.EDGE / 2, 0.0)]
        # cks rises early in the phase, so reading its rising edge would give a very different delay
        sample = fall + delays[cycle]
        cks += [(rise + 0.29e-9, 0.0), (rise + 0.31e-9, VDD), (sample - 10 * PS, VDD), (sample + 10 * PS, 0.0)]
        signal = float(ch.input_wave(points, sample + aperture))
        copy = float(ch.input_wave(points, sample + aperture + rho))
        hold += [(sample, 0.3), (sample + 20 * PS, signal), (sample + 1.5e-9, signal), (sample + 1.52e-9, 0.3)]
        replica += [(sample, -0.3), (sample + 20 * PS, copy), (sample + 1.5e-9, copy), (sample + 1.52e-9, -0.3)]
    return ck, cks, hold, replica


def synthetic_table(cycles, delays, apertures, rhos, points):
    columns = {}
    for j in range(1, 5):
        ck, cks, hold, replica = square_points(j, cycles, delays[j - 1], apertures[j - 1], rhos[j - 1], points)
        columns[f"v(ck{j})"], columns[f"v(cks{j})"] = ck, cks
        columns[f"v(holdp{j},holdn{j})"], columns[f"v(repp{j},repn{j})"] = hold, replica
    end = max(point[0] for column in columns.values() for point in column) + 2e-9
    times = np.unique(np.concatenate([[point[0] for point in column] for column in columns.values()] + [[end]]))
    names = ["time"] + list(columns)
    table = [times] + [np.interp(times, [p[0] for p in column], [p[1] for p in column]) for column in columns.values()]
    return waves.Waves(names, np.array(table).T)


# Unequal delays per channel and cycle, and apertures and replica offsets of both signs.
CYCLES = [10, 11, 12]
DELAYS = [{10: 800 * PS, 11: 801.2 * PS, 12: 803.5 * PS}, {10: 812 * PS, 11: 813 * PS, 12: 814.9 * PS},
          {10: 790 * PS, 11: 791.5 * PS, 12: 792.6 * PS}, {10: 805 * PS, 11: 806.1 * PS, 12: 808.4 * PS}]
APERTURES = [40 * PS, 45 * PS, 38 * PS, 50 * PS]
RHOS = [1.5 * PS, -2.0 * PS, 0.5 * PS, -0.7 * PS]


def test_cycle_delays_read_the_falling_edges():
    points = ch.shift_points([(0, ch.crossing_shift(3.9e-9))])
    table = synthetic_table(CYCLES, DELAYS, APERTURES, RHOS, points)
    found = ch.cycle_delays(table, VDD, CYCLES)
    expected = np.array([[DELAYS[j][cycle] for cycle in CYCLES] for j in range(4)])
    assert np.allclose(found, expected, atol=0.01 * PS)


def test_delay_case_file_gives_its_known_delays():
    table = waves.read(CASES / "charac_delays.dat")
    found = ch.cycle_delays(table, VDD, CYCLES)
    expected = np.array([[DELAYS[j][cycle] for cycle in CYCLES] for j in range(4)])
    assert np.allclose(found, expected, atol=0.01 * PS)


def test_sampler_instants_and_replica_offsets():
    # crossing placed between the channels' instants, so every held value lies within 20 ps of it
    points = ch.shift_points([(0, ch.crossing_shift(3.025e-9 + 845 * PS))])
    table = synthetic_table(CYCLES, DELAYS, APERTURES, RHOS, points)
    falls, edges, signal, replica = ch.block_instants(table, VDD, points, CYCLES)
    for j in range(4):
        expected = np.array([DELAYS[j][cycle] for cycle in CYCLES]) + APERTURES[j]
        assert np.allclose(signal[j] - falls[j], expected, atol=0.01 * PS)
        assert np.allclose(replica[j] - signal[j], RHOS[j], atol=0.01 * PS)
        assert np.allclose(signal[j] - edges[j], APERTURES[j], atol=0.01 * PS)


def test_rho_figures_take_medians_and_signs():
    signal = {0: [[1.0, 1.1, 5.0]] * 4, 64: [[2.0, 2.0, 2.1]] * 4}
    replica = {0: [[3.0, 3.1, 7.0]] * 4, 64: [[1.0, 1.0, 1.1]] * 4}
    edges = {0: [[0.5, 0.5, 0.5]] * 4, 64: [[1.5, 1.5, 1.5]] * 4}
    delay, rho, aperture = ch.rho_figures(signal, replica, edges)
    assert np.allclose(delay[:, 0], 1.1) and np.allclose(delay[:, 1], 2.0)
    assert np.allclose(rho[:, 0], 2.0) and np.allclose(rho[:, 1], -1.0)
    assert np.allclose(aperture[:, 0], 0.6) and np.allclose(aperture[:, 1], 0.5)
    with pytest.raises(ValueError):
        ch.rho_figures(signal, {0: replica[0]}, edges)
    with pytest.raises(ValueError):
        ch.rho_figures({0: [[math.nan] * 3] * 4}, {0: replica[0]}, {0: edges[0]})


def weight_code_rows(table):
    """Delays a weight deck gives from a channels x 128 table: odd channels at 0, 1, 2, ..., 64, 127,
    even ones at 127, 126, ..., 63, 0."""
    return np.array([table[j, [ch.channel_code(code, j + 1) for code in ch.WEIGHT_CODES]] for j in range(4)])


def test_weights_from_codes():
    d0 = np.array([800.0, 805.0, 790.0, 812.0]) * PS
    weights = np.outer([1.0, 1.1, 0.9, 1.2], 2.0 ** np.arange(7)) * PS
    delays = weight_code_rows(ch.superposed(d0, weights))
    # an even channel's first delay is its code 127, every bit set, and its last code 0
    assert delays[1, 0] == pytest.approx(d0[1] + 127 * 1.1 * PS)
    assert delays[1, -1] == pytest.approx(d0[1])
    found_d0, found_weights = ch.weights_from_codes(delays)
    assert np.allclose(found_d0, d0) and np.allclose(found_weights, weights)
    table = ch.superposed(found_d0, found_weights)
    assert table.shape == (4, 128)
    # code 5 sets bits 0 and 2, code 127 every bit
    assert np.allclose(table[:, 5], d0 + weights[:, 0] + weights[:, 2])
    assert np.allclose(table[:, 127] - table[:, 0], [127 * PS, 139.7 * PS, 114.3 * PS, 152.4 * PS])
    with pytest.raises(ValueError):
        ch.weights_from_codes(delays[:, :8])
    flipped = delays.copy()
    flipped[0] = flipped[0, ::-1]
    with pytest.raises(ValueError):
        ch.weights_from_codes(flipped)
    delays[2, 3] = math.nan
    with pytest.raises(ValueError):
        ch.weights_from_codes(delays)


def test_weights_scaled_to_the_measured_span():
    # delay bends upward with the bank's capacitance: single bits read at code 0 sum short of the
    # span on odd channels, and read at code 127 sum long on even ones
    codes = np.arange(128)
    table = np.array([800e-12 + codes * 1e-12 + 2e-12 * (codes / 127) ** 2 for _ in range(4)])
    d0, weights = ch.weights_from_codes(weight_code_rows(table))
    assert np.allclose(d0, 800e-12)
    assert np.allclose(weights.sum(axis=1), 129e-12)
    error = np.abs(ch.superposed(d0, weights) - table)
    assert error[:, 0].max() < 1e-18 and error[:, 127].max() < 1e-18
    # unscaled, the odd channels would miss code 127 by the whole 2 ps bend
    assert error.max() < 0.7e-12


def test_schedule_complements_even_channels_and_holds_codes():
    schedule, cycles = ch.delay_schedule((0, 1, 64), hold=3)
    assert schedule[0] == (0, (0, 127, 0, 127))
    assert schedule[1] == (ch.START_CYCLE + 3, (1, 126, 1, 126))
    assert schedule[2] == (ch.START_CYCLE + 6, (64, 63, 64, 63))
    assert cycles == [ch.START_CYCLE + 2, ch.START_CYCLE + 5, ch.START_CYCLE + 8]


def test_by_own_code_reverses_even_channels():
    rows = np.tile(np.arange(128, dtype=float), (4, 1))
    own = ch.by_own_code(rows)
    assert np.array_equal(own[0], rows[0]) and np.array_equal(own[2], rows[2])
    assert own[1, 0] == 127 and own[3, 127] == 0
    with pytest.raises(ValueError):
        ch.by_own_code(rows[:, :100])


def test_crossing_shift_lands_on_the_instant():
    for instant in (3.843e-9, 4.0246e-9, 2.999e-9):
        points = ch.shift_points([(0, ch.crossing_shift(instant))])
        assert abs(float(ch.input_wave(points, instant))) < 1e-9
        # 1 ps later the wave has moved by the steep slope, 1.26 mV
        assert abs(float(ch.input_wave(points, instant + PS))) == pytest.approx(1.2566e-3, rel=1e-3)


def test_shift_holds_after_its_last_step():
    points = ch.shift_points([(0, 0.1e-9), (12, 0.3e-9)])
    late = ch.FIRST_RISE + 12 * ch.PERIOD + 1e-9
    assert np.interp(late + 1e-6, [p[0] for p in points], [p[1] for p in points]) == pytest.approx(0.3e-9)
    assert np.interp(1e-9, [p[0] for p in points], [p[1] for p in points]) == pytest.approx(0.1e-9)


def test_comparator_offsets_from_a_log():
    offsets = ch.comparator_offsets((CASES / "charac_comp_known.log").read_text())
    assert offsets == [-3.18604, 4.5, 0.0125, -7.25]
    for name in ("charac_comp_missing.log", "charac_comp_garbled.log"):
        with pytest.raises(ValueError):
            ch.comparator_offsets((CASES / name).read_text())


def test_garbled_wave_file_fails():
    with pytest.raises(ValueError):
        waves.read(CASES / "charac_garbled.dat")
    with pytest.raises(OSError):
        waves.read(CASES / "charac_absent.dat")


def test_parameters_refuse_wrong_shapes():
    good = dict(d0_ps=[800] * 4, weight_ps=[[1] * 7] * 4, rho_ps=[[0] * 3] * 4, offset_mv=[0] * 4)
    parameters = ch.Parameters(**good)
    draw = parameters.draw((25, -25, 10, -10), 1.0, 230.0325)
    assert draw["skew_ps"] == [25.0, -25.0, 10.0, -10.0] and draw["tone_vpp"] == 0.8
    for key, value in (("weight_ps", [[1] * 6] * 4), ("rho_ps", [[0] * 3] * 3), ("offset_mv", [0, 0, math.nan, 0])):
        with pytest.raises(ValueError):
            ch.Parameters(**dict(good, **{key: value}))


def test_corner_needs_signoff():
    with pytest.raises(SystemExit):
        ch.Corner({"SIGNOFF_VDD": "1.8"})


def test_decks_carry_seed_and_mismatch_switch():
    corner = ch.Corner({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp",
                        "SIGNOFF_VDD": "1.6", "SIGNOFF_CORNER": "tt_1v80_27c"})
    plain = ch.delay_deck(corner, ch.WEIGHT_CODES)
    seeded = ch.delay_deck(corner, ch.WEIGHT_CODES, seed=7)
    assert "mc_mm_switch" not in plain and "seed=" not in plain
    # the seed comes before the header's own, the switch after the header's
    assert seeded.index(".option seed=7") < seeded.index('.include "h.spice"') < seeded.index("mc_mm_switch=1")
    assert seeded.index("mc_mm_switch=1") < seeded.index('.include "c.spice"')
    comparators = ch.comparator_deck(corner, seed=9)
    assert comparators.index(".option seed=9") < comparators.index('.include "h.spice"')
    assert "set num_threads=1" in plain


def subckt_ports(path, name):
    """Ports of a subcircuit as its .subckt line gives them, continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{name} not defined in {path}")


def test_sampler_deck_loads_as_the_top_netlist():
    corner = ch.Corner({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": "/tmp",
                        "SIGNOFF_VDD": "1.6", "SIGNOFF_CORNER": "tt_1v80_27c"})
    schedule, blocks, _, stop = ch.rho_plan(lambda code: 900e-12 + code * 1.1e-12)
    deck = ch.sampler_deck(corner, schedule, blocks, stop, seed=3).replace("\n+", " ")
    lines = [line.split() for line in deck.splitlines() if line.strip()]
    top = ROOT / "netlist" / "mudsit.spice"
    assert f'.include "{top}"' in deck
    # one pair a channel on the th ports, each hold node with its comparator input and its routes
    pairs = [words for words in lines if words[-1] == "th"]
    assert len(pairs) == 4 and all(len(words) - 2 == len(subckt_ports(ROOT / "netlist" / "th.spice", "th"))
                                   for words in pairs)
    for name, count in (("comp", 4), ("channelroutes", 4), ("inputroutes", 1)):
        used = [words for words in lines if words[0].lower().startswith("x") and words[-1] == name]
        assert len(used) == count, name
    routes = {words[0]: words for words in lines if words[-1] == "channelroutes"}
    assert routes["xroutes2"][1:10] == ["0", "ck2", "cks2", "vbn2", "holdp2", "holdn2", "repp2", "repn2", "cclk"]
    # the top netlist uses the same route subcircuits on every channel
    text = top.read_text().replace("\n+", " ")
    assert len(re.findall(r"(?m)^Xroutes\d .* channelroutes$", text)) == 4
    # the dummy comparator input sits inside the pair, on the signal hold nodes
    pair = (ROOT / "netlist" / "th.spice").read_text()
    assert re.search(r"(?m)^Xdummy vdd vss holdp holdn compinput$", pair)


def test_rho_plan_reads_after_its_settling_and_before_its_end():
    schedule, blocks, measured, stop = ch.rho_plan(lambda code: 900e-12 + code * 1.1e-12, settle=1)
    assert measured == {0: [2, 3], 64: [5, 6], 127: [8, 9]}
    assert [cycle for cycle, _ in schedule] == [0, 4, 7] and [cycle for cycle, _ in blocks] == [0, 4, 7]
    # channel 4's last sample, 1.4 ns after its phase falls, is read 0.6 ns later, before the end
    fall = ch.phase_start(4) + 9 * ch.PERIOD + ch.EDGE / 2 + ch.HIGH + ch.EDGE
    assert fall + 1.4e-9 + ch.READ_AFTER <= stop < fall + 2.5e-9
    _, _, measured, longer = ch.rho_plan(lambda code: 900e-12, settle=4)
    assert measured[64] == [8, 9] and abs(longer - stop - 3 * ch.PERIOD) < 1e-15


def test_delay_schedule_from_its_own_start():
    schedule, cycles = ch.delay_schedule(ch.WEIGHT_CODES, ch.WEIGHT_HOLD, ch.WEIGHT_START_CYCLE)
    assert cycles[0] == ch.WEIGHT_START_CYCLE + 2 and cycles[-1] == ch.WEIGHT_START_CYCLE + 26
    assert schedule[1] == (ch.WEIGHT_START_CYCLE + 3, (1, 126, 1, 126))


@pytest.mark.parametrize("settle, block", [(0, 3), (4, 1), (2.5, 3), (4, 0)])
def test_rho_plan_refuses_a_block_without_reads(settle, block):
    with pytest.raises(ValueError):
        ch.rho_plan(lambda code: 900e-12, settle=settle, block=block)
