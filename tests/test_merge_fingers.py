"""layout/merge_fingers.py on a small extraction with a known answer and on inputs it must refuse."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "merge_fingers_schematic.spice"


def run(tmp_path, fingers, schematic=SCHEMATIC, top="pair"):
    output = tmp_path / "merged.spice"
    code = merge_fingers.main([str(fingers), "--schematic", str(schematic), "--top", top,
                               "--output", str(output)])
    assert code == 0
    return output.read_text().splitlines()


def devices(lines):
    """Merged devices as {(drain, gate, source): {parameter: value}}."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            sizes = {key: float(number) for key, number in (word.split("=") for word in words[6:])}
            found[tuple(words[1:4])] = sizes
    return found


def test_known_answer(tmp_path):
    lines = run(tmp_path, CASES / "merge_fingers_known.spice")
    assert lines[1] == ".subckt pair vdd vss in out plate"
    assert lines[-1] == ".ends pair"
    got = devices(lines)
    assert set(got) == {("out", "in", "vss"), ("out", "in", "vdd"), ("plate", "out", "plate")}
    nmos = got[("out", "in", "vss")]
    assert nmos["w"] == pytest.approx(2) and nmos["nf"] == 2 and nmos["l"] == pytest.approx(0.15)
    # areas follow the net, whichever side Magic called the drain
    assert nmos["ad"] == pytest.approx(0.31) and nmos["as"] == pytest.approx(0.62)
    assert nmos["pd"] == pytest.approx(2.62) and nmos["ps"] == pytest.approx(5.24)
    pmos = got[("out", "in", "vdd")]
    assert pmos["w"] == pytest.approx(1) and "nf" not in pmos and pmos["ad"] == pytest.approx(0.29)
    bank = got[("plate", "out", "plate")]
    assert bank["w"] == pytest.approx(1.26) and bank["nf"] == 3
    assert bank["ad"] + bank["as"] == pytest.approx(3 * 0.0651 + 1.2)
    assert bank["ad"] == pytest.approx(bank["as"])
    assert bank["pd"] + bank["ps"] == pytest.approx(3 * 0.73 + 10)


def test_capacitors_kept(tmp_path):
    lines = run(tmp_path, CASES / "merge_fingers_known.spice")
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["C0 out vss 1.5f", "C1 in out 0.25f", "C2 plate vss 0.002p"]


def test_shorted_dummy_dropped(tmp_path):
    lines = run(tmp_path, CASES / "merge_fingers_known.spice")
    assert not any(line.startswith("X") and "vss vss vss vss" in line for line in lines)


def test_garbled_number_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        run(tmp_path, CASES / "merge_fingers_garbled.spice")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="merge_fingers"):
        run(tmp_path, CASES / "no_such_extraction.spice")


def test_missing_port_fails(tmp_path):
    fingers = tmp_path / "fingers.spice"
    fingers.write_text((CASES / "merge_fingers_known.spice").read_text().replace("plate", "q"))
    with pytest.raises(SystemExit, match="ports not in the extraction: plate"):
        run(tmp_path, fingers)


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(SystemExit, match="no subcircuit dlyarray"):
        run(tmp_path, CASES / "merge_fingers_known.spice", top="dlyarray")


def test_transistor_without_areas_fails(tmp_path):
    fingers = tmp_path / "fingers.spice"
    fingers.write_text("X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(SystemExit, match="without ad, as, pd, ps"):
        run(tmp_path, fingers)


def test_unknown_statement_fails(tmp_path):
    fingers = tmp_path / "fingers.spice"
    fingers.write_text((CASES / "merge_fingers_known.spice").read_text() + "R0 out in 10\n")
    with pytest.raises(SystemExit, match="unexpected statement"):
        run(tmp_path, fingers)


def test_empty_extraction_fails(tmp_path):
    fingers = tmp_path / "fingers.spice"
    fingers.write_text("* nothing\n")
    with pytest.raises(SystemExit, match="no transistors"):
        run(tmp_path, fingers)


def test_copies_keep_their_form(tmp_path):
    lines = run(tmp_path, CASES / "merge_fingers_known.spice", schematic=CASES / "merge_fingers_copies.spice")
    got = devices(lines)
    bank = got[("plate", "out", "plate")]
    assert bank["w"] == pytest.approx(0.42) and bank["m"] == 3 and bank["mult"] == 3 and "nf" not in bank
    # each copy carries a third of the plate's junctions
    assert bank["ad"] + bank["as"] == pytest.approx((3 * 0.0651 + 1.2) / 3, rel=1e-4)
    assert bank["pd"] + bank["ps"] == pytest.approx((3 * 0.73 + 10) / 3, rel=1e-4)
    # a device the schematic writes with nf keeps nf
    nmos = got[("out", "in", "vss")]
    assert nmos["w"] == pytest.approx(2) and nmos["nf"] == 2 and "m" not in nmos


def test_copies_of_another_count_are_not_matched(tmp_path):
    schematic = tmp_path / "four.spice"
    schematic.write_text((CASES / "merge_fingers_copies.spice").read_text().replace("m=3 mult=3", "m=4 mult=4"))
    bank = devices(run(tmp_path, CASES / "merge_fingers_known.spice", schematic=schematic))[("plate", "out", "plate")]
    assert bank["nf"] == 3 and "m" not in bank
