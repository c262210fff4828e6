"""bench/trunk.py on small extracted netlists with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bench import trunk  # noqa: E402

CASES = ROOT / "tests" / "cases"


def figures(text):
    """Printed figures as a dictionary."""
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(number) for name, number in pairs}


def test_known_answer(capsys):
    assert trunk.main([str(CASES / "trunk_known.spice")]) == 0
    out = capsys.readouterr().out
    got = figures(out)
    assert got["trunk1_fF"] == pytest.approx(12.5)
    assert got["trunk2_fF"] == pytest.approx(11.0)
    assert got["trunk3_fF"] == pytest.approx(14.0)
    assert got["trunk4_fF"] == pytest.approx(9.5)
    assert got["spread_fF"] == pytest.approx(4.5)
    assert "largest xbuf3_s, smallest xbuf4_s" in out


def test_worst_in_the_other_order(capsys):
    assert trunk.main([str(CASES / "trunk_reversed.spice")]) == 0
    out = capsys.readouterr().out
    assert figures(out)["spread_fF"] == pytest.approx(15.5)
    assert "largest xbuf4_s, smallest xbuf3_s" in out


def test_environment_names_the_netlist(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "trunk_known.spice"))
    assert trunk.main([]) == 0
    assert figures(capsys.readouterr().out)["spread_fF"] == pytest.approx(4.5)


def test_suffixes():
    assert trunk.value("2.5e-15") == pytest.approx(2.5e-15)
    assert trunk.value("0.0085p") == pytest.approx(8.5e-15)
    assert trunk.value("3F") == pytest.approx(3e-15)
    assert trunk.value("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("case", ["trunk_garbled.spice", "trunk_missing.spice", "no_such_file.spice"])
def test_bad_input_fails(case, capsys):
    assert trunk.main([str(CASES / case)]) == 1
    assert "spread_fF" not in capsys.readouterr().out


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert trunk.main([]) == 1


def test_table_of_every_net(capsys):
    assert trunk.main([str(CASES / "trunk_table.spice"), "--table"]) == 0
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        words = line.split()
        if words and "#" in words[0]:
            rows[words[0]] = [float(w) for w in words[1:]]
    assert rows["xbuf#_a"] == pytest.approx([6.0, 8.0, 9.0, 5.0, 4.0])
    assert rows["ck#"] == pytest.approx([1.0, 1.0, 1.0, 3.0, 2.0])
    assert rows["xbuf#_s"] == pytest.approx([10.0, 11.0, 12.0, 13.0, 3.0])
    # nets missing in a channel are left out
    assert "b#_6" not in rows and "xbuf#_q0" not in rows


def test_table_without_channel_nets_fails(tmp_path, capsys):
    netlist = tmp_path / "plain.spice"
    netlist.write_text("C0 ta vss 1f\nC1 tb vss 2f\n")
    assert trunk.main([str(netlist), "--nets", "ta", "tb", "--table"]) == 1
    assert "no nets numbered by channel" in capsys.readouterr().err
