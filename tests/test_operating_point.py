"""Operating-point check of the whole-circuit decks."""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "bench")]

import whole  # noqa: E402

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
i(vsup) = -3.070961023e-04
Note: Simulation executed from .control section
"""


def test_supply_current_read_with_its_sign():
    assert whole.operating_point_current(LOG) == pytest.approx(-3.070961023e-04)
    assert whole.operating_point_current(LOG.replace("-3.07", "5.28").replace("e-04", "e-01")) == pytest.approx(0.528, rel=1e-3)


@pytest.mark.parametrize("log", [
    "Note: Transient op started\nNote: Transient op finished successfully\ni(vsup) = -3e-04\n",
    "No. of Data Rows : 1\n",
    LOG + "i(vsup) = -1e-04\n",
    LOG.replace("-3.070961023e-04", "nan"),
    LOG.replace("-3.070961023e-04", "garbled"),
])
def test_supply_current_refuses_a_transient_op_or_a_garbled_log(log):
    with pytest.raises(ValueError):
        whole.operating_point_current(log)


def test_operating_point_deck_keeps_the_circuit_and_drops_the_transient():
    text = whole.deck("h.spice", "c.spice", 100e-9, (25, -25, 10, -10), [(0.0, (64,) * 4)], 1e-9, [], "x.txt",
                      logic=False)
    deck = whole.operating_point_deck(text, whole.OP_CHOICES[1][0])
    assert ".tran" not in deck and ".save" not in deck and "wrdata" not in deck
    assert "Xdut " in deck and "Vsup vdd 0 {vdd}" in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
    assert f".control\nset num_threads=1\n{whole.OP_CHOICES[1][0]}\nop\nprint i(vsup)\nprint all\n" in deck
    assert not any(line.startswith("+") and "v(" in line for line in deck.splitlines())


def test_initial_conditions_go_before_the_transient_once():
    text = whole.deck("h.spice", "c.spice", 100e-9, (0, 0, 0, 0), [(0.0, (64,) * 4)], 1e-9, [], "x.txt", logic=False)
    initial = whole.initial_conditions({"vdd": 1.8, "xdut.cks1": 0.0})
    assert initial == ".ic v(vdd)=1.8 v(xdut.cks1)=0"
    changed = whole.with_initial(text, initial)
    assert changed.count(f"{initial}\n.tran ") == 1
    assert changed.count(f".control\n{whole.RUN_OPTRAN}\nset num_threads=1\n") == 1
    assert changed.replace(initial + "\n", "", 1).replace(whole.RUN_OPTRAN + "\n", "", 1) == text


def test_transient_op_stands_only_without_a_later_stepping():
    final = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert whole.transient_op_final(final)
    assert not whole.transient_op_final(final + "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not whole.transient_op_final(LOG)
    with pytest.raises(ValueError):
        whole.operating_point_current(final + "i(vsup) = -3e-04\n")
    resumed = final + "Note: Source stepping completed\ni(vsup) = -4.19e-04\n"
    assert whole.operating_point_current(resumed) == pytest.approx(-4.19e-04)


def test_initial_conditions_go_before_a_control_block_without_a_tran_line():
    text = "* deck\nvsup vdd 0 1.8\n.options klu\n.control\ntran 5p 3n\n.endc\n.end\n"
    assert whole.with_initial(text, ".ic v(vdd)=1.8") == ("* deck\nvsup vdd 0 1.8\n.options klu\n.ic v(vdd)=1.8\n"
                                                         f".control\n{whole.RUN_OPTRAN}\ntran 5p 3n\n.endc\n.end\n")
    with pytest.raises(ValueError):
        whole.with_initial("* deck\nvsup vdd 0 1.8\n.end\n", ".ic v(vdd)=1.8")


def test_node_voltages_leave_out_constants_branches_and_device_nodes():
    log = LOG + """vdd = 1.800000000e+00
xdut.xmirror.dn = 6.942490000e-01
vsup#branch = -3.070961023e-04
m.xdut.xsw.msky130_fd_pr__nfet_01v8#body = 1.2e-01
pi = 3.141593e+00
i = 0.000000e+00,1.000000e+00
"""
    assert whole.node_voltages(log) == {"vdd": 1.8, "xdut.xmirror.dn": pytest.approx(0.694249)}
    with pytest.raises(ValueError):
        whole.node_voltages(LOG)
    with pytest.raises(ValueError):
        whole.node_voltages(log.replace("6.942490000e-01", "nan"))
    with pytest.raises(ValueError):
        whole.node_voltages(log.replace("6.942490000e-01", "garbled"))


def test_transient_op_current_read_only_when_allowed():
    final = "Note: Transient op started\nNote: Transient op finished successfully\ni(vsup) = -1.96e-04\n"
    with pytest.raises(ValueError):
        whole.operating_point_current(final)
    assert whole.operating_point_current(final, allow_transient_op=True) == pytest.approx(-1.96e-04)
    assert [allowed for _, _, allowed in whole.OP_CHOICES] == [False, False, True, True, True, True]
    assert [command.split()[1:4] for command, _, _ in whole.OP_CHOICES[1:-1]] == [["1", "0", "1"]] * 4
    # the last choice steps no sources after its transient op
    assert whole.OP_CHOICES[-1][0].split()[1:4] == ["1", "0", "0"]
    assert whole.OP_CHOICES[0][0].split()[1:4] == ["1", "1", "1"]


def test_buffer_outputs_held_low_by_the_names_of_the_deck():
    text = whole.deck("h.spice", "c.spice", 100e-9, (0, 0, 0, 0), [(0.0, (64,) * 4)], 1e-9, [], "x.txt", logic=False)
    nodeset = whole.buffer_nodeset(text)
    assert nodeset == ".nodeset v(xdut.cks1)=0 v(xdut.cks2)=0 v(xdut.cks3)=0 v(xdut.cks4)=0"
    deck = whole.operating_point_deck(text, whole.OP_CHOICES[2][0], nodeset)
    assert f"{nodeset}\n.control\nset num_threads=1\n{whole.OP_CHOICES[2][0]}\nop\n" in deck
    sampler = "* deck\nxl cks2 0 cap\nxm cks1 0 cap\n.control\nrun\n.endc\n"
    assert whole.buffer_nodeset(sampler) == ".nodeset v(cks1)=0 v(cks2)=0"
    with pytest.raises(ValueError):
        whole.buffer_nodeset("* deck\nxl cks12 0 cap\n.control\nrun\n.endc\n")


def test_bridge_nodes_read_from_the_instances_and_their_continuations():
    text = ("* deck\nAin [clk dec1\n+ ovr0] [d_clk d_dec1 d_ovr0] bridge\nxbuf vdd cks1 buf\n"
            "Aout [d_code] [code1_0] dac\nrload code1_0 0 1k\n")
    assert whole.xspice_nodes(text) >= {"clk", "dec1", "ovr0", "d_clk", "code1_0"}
    assert not whole.xspice_nodes(text) & {"ain", "aout", "vdd", "cks1", "xbuf"}


def test_transient_op_starts_counted():
    looping = "Note: Transient op started\nNote: Transient op finished successfully\n" \
              "Note: Starting source stepping\nWarning: source stepping failed\n"
    assert whole.transient_op_starts(looping * 5) == 5
    assert whole.transient_op_starts(LOG) == 0


def fake_ngspice(folder, body):
    """An ngspice on the path that runs body as a shell script."""
    binary = folder / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return binary


def test_probe_that_restarts_its_transient_op_is_stopped(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "while true; do echo 'Note: Transient op started'; sleep 0.05; done\n")
    monkeypatch.setenv("PATH", f"{binary}:{__import__('os').environ['PATH']}")
    with pytest.raises(RuntimeError, match="transient op"):
        whole.simulate("* probe\n.end\n", tmp_path, "probe", timeout=60, allow_transient_op=True)


def test_probe_with_one_transient_op_runs_through(tmp_path, monkeypatch):
    binary = fake_ngspice(tmp_path, "echo 'Note: Transient op started'\necho 'Note: Transient op finished successfully'\n")
    monkeypatch.setenv("PATH", f"{binary}:{__import__('os').environ['PATH']}")
    assert whole.simulate("* probe\n.end\n", tmp_path, "probe", timeout=60, allow_transient_op=True) >= 0.0
