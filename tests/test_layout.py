"""layout/dlyarray.py on the stand-in array and on netlists it must refuse."""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import dlyarray  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "dlyarray_standin.spice"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "dlyarray.gds"
    count = dlyarray.build(str(STANDIN), "dlyarray", str(gds))
    return count, gdstk.read_gds(str(gds)).top_level()[0]


def test_every_device_drawn(drawn):
    count, _ = drawn
    assert count == 4 * 40


def test_every_port_labelled_on_metal(drawn):
    _, cell = drawn
    ports = dlyarray.read_subcircuits(str(STANDIN))["dlyarray"][0]
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) == dlyarray.MET2_LABEL}
    assert labels == set(ports)


def test_fingers_of_the_bank(drawn):
    _, cell = drawn
    poly = [p for p in cell.polygons if (p.layer, p.datatype) == dlyarray.POLY]
    # gate lengths of 0.5 um belong to the bank only: 1+1+1+2+4+8+16 fingers a channel
    long_fingers = [p for p in poly if abs((p.bounding_box()[1][0] - p.bounding_box()[0][0]) - 0.5) < 1e-6]
    assert len(long_fingers) == 4 * 33


def test_trunk_order_balanced():
    order = dlyarray.trunk_order(4)
    for segment in zip(*order):
        assert sorted(segment) == [0, 1, 2, 3]
    for slots in order:
        assert sorted(slots) == [0, 1, 2, 3]
        assert sum(abs(a - b) for a, b in zip(slots, slots[1:])) == 4


def test_refuses_other_devices(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(STANDIN.read_text().replace(
        "xc0 q0 s q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1",
        "xc0 s q0 vss sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield"))
    with pytest.raises(ValueError, match="cannot be drawn"):
        dlyarray.build(str(netlist), "dlyarray", str(tmp_path / "array.gds"))


def test_refuses_a_missing_top(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        dlyarray.build(str(STANDIN), "dlyarray_top", str(tmp_path / "array.gds"))
