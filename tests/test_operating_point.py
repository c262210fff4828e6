"""Operating-point check of the whole-circuit decks."""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "bench")]

import whole  # noqa: E402

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
i(vsup)[0] = -3.070961023e-04
Note: Simulation executed from .control section
"""


def test_supply_current_read_with_its_sign():
    assert whole.operating_point_current(LOG) == pytest.approx(-3.070961023e-04)
    assert whole.operating_point_current(LOG.replace("-3.07", "5.28").replace("e-04", "e-01")) == pytest.approx(0.528, rel=1e-3)


@pytest.mark.parametrize("log", [
    "Note: Transient op started\nNote: Transient op finished successfully\ni(vsup)[0] = -3e-04\n",
    "No. of Data Rows : 1\n",
    LOG + "i(vsup)[0] = -1e-04\n",
    LOG.replace("-3.070961023e-04", "nan"),
    LOG.replace("-3.070961023e-04", "garbled"),
])
def test_supply_current_refuses_a_transient_op_or_a_garbled_log(log):
    with pytest.raises(ValueError):
        whole.operating_point_current(log)


def test_operating_point_deck_keeps_the_circuit_and_drops_the_transient():
    text = whole.deck("h.spice", "c.spice", 100e-9, (25, -25, 10, -10), [(0.0, (64,) * 4)], 1e-9, [], "x.txt",
                      logic=False)
    deck = whole.operating_point_deck(text, "gminsteps=0")
    assert ".tran" not in deck and ".save" not in deck and "wrdata" not in deck
    assert "Xdut " in deck and "Vsup vdd 0 {vdd}" in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
    assert ".options gminsteps=0\n.control\nset num_threads=1\ntran 1p 2p\nprint i(vsup)[0]" in deck
    assert not any(line.startswith("+") and "v(" in line for line in deck.splitlines())
    assert ".options gminsteps=0" not in whole.operating_point_deck(text, "")


def test_options_go_before_the_transient_once():
    text = whole.deck("h.spice", "c.spice", 100e-9, (0, 0, 0, 0), [(0.0, (64,) * 4)], 1e-9, [], "x.txt", logic=False)
    changed = whole.with_options(text, "gminsteps=0")
    assert changed.count(".options gminsteps=0\n.tran ") == 1
    assert whole.with_options(text, "") == text


def test_transient_op_stands_only_without_a_later_stepping():
    final = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert whole.transient_op_final(final)
    assert not whole.transient_op_final(final + "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not whole.transient_op_final(LOG)
    with pytest.raises(ValueError):
        whole.operating_point_current(final + "i(vsup)[0] = -3e-04\n")
    resumed = final + "Note: Source stepping completed\ni(vsup)[0] = -4.19e-04\n"
    assert whole.operating_point_current(resumed) == pytest.approx(-4.19e-04)


def test_options_go_before_a_control_block_without_a_tran_line():
    text = "* deck\nvsup vdd 0 1.8\n.options klu\n.control\ntran 5p 3n\n.endc\n.end\n"
    assert whole.with_options(text, "gminsteps=0") == ("* deck\nvsup vdd 0 1.8\n.options klu\n.options gminsteps=0\n"
                                                        ".control\ntran 5p 3n\n.endc\n.end\n")
    with pytest.raises(ValueError):
        whole.with_options("* deck\nvsup vdd 0 1.8\n.end\n", "gminsteps=0")


def test_transient_op_current_read_only_when_allowed():
    final = "Note: Transient op started\nNote: Transient op finished successfully\ni(vsup)[0] = -1.96e-04\n"
    with pytest.raises(ValueError):
        whole.operating_point_current(final)
    assert whole.operating_point_current(final, allow_transient_op=True) == pytest.approx(-1.96e-04)
    assert whole.OP_CHOICES[-1] == ("gminsteps=0", True, True)
    assert all(not allowed for _, _, allowed in whole.OP_CHOICES[:-1])


def test_buffer_outputs_held_low_by_the_names_of_the_deck():
    text = whole.deck("h.spice", "c.spice", 100e-9, (0, 0, 0, 0), [(0.0, (64,) * 4)], 1e-9, [], "x.txt", logic=False)
    nodeset = whole.buffer_nodeset(text)
    assert nodeset == ".nodeset v(xdut.cks1)=0 v(xdut.cks2)=0 v(xdut.cks3)=0 v(xdut.cks4)=0"
    changed = whole.with_options(text, "gminsteps=0", nodeset)
    assert changed.count(f".options gminsteps=0\n{nodeset}\n.tran ") == 1
    deck = whole.operating_point_deck(text, "gminsteps=0", nodeset)
    assert f".options gminsteps=0\n{nodeset}\n.control\nset num_threads=1\ntran 1p 2p" in deck
    sampler = "* deck\nxl cks2 0 cap\nxm cks1 0 cap\n.control\nrun\n.endc\n"
    assert whole.buffer_nodeset(sampler) == ".nodeset v(cks1)=0 v(cks2)=0"
    with pytest.raises(ValueError):
        whole.buffer_nodeset("* deck\nxl cks12 0 cap\n.control\nrun\n.endc\n")
