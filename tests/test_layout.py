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


@pytest.fixture(scope="module")
def placed():
    subcircuits = dlyarray.read_subcircuits(str(STANDIN))
    devices = dlyarray.flatten(subcircuits, "dlyarray")
    channels = sorted({d[1] for d in devices if d[1]})
    trunks = [f"{ch}/s" for ch in channels]
    supplies = {d[6] for d in devices}
    return dlyarray.placement(devices, channels, trunks, supplies, subcircuits["dlyarray"][0])


def test_bank_interleaved_between_plate_drivers(placed):
    _, bank, _ = placed
    capacitors = [k for k, d in enumerate(bank) if d[0].startswith("xc")]
    assert len(capacitors) == 4 * 7
    for k in capacitors:
        cap = bank[k]
        assert bank[k - 1][1] == cap[1] == bank[k + 1][1]
        assert bank[k - 1][3] == cap[3] == bank[k + 1][3]
    # first channel of each bit rotates
    firsts = [bank[k][1] for k in capacitors[::4]]
    assert firsts[:4] == ["xbuf1", "xbuf2", "xbuf3", "xbuf4"]


def test_logic_beside_its_own_trunk_devices(placed):
    before, bank, after = placed
    assert [d[1] for d in before] == ["xbuf1"] * (len(before) // 2) + ["xbuf3"] * (len(before) // 2)
    assert [d[1] for d in after] == ["xbuf4"] * (len(after) // 2) + ["xbuf2"] * (len(after) // 2)
    sense = [k for k, d in enumerate(before) if d[0] == "xnsen"]
    inputs = [k for k, d in enumerate(before) if d[0] == "xnin3"]
    assert all(abs(s - i) < 6 for s, i in zip(sense, inputs))
    assert not {d[0] for d in bank} & {"xnsen", "xnsw", "xnin3"}


def test_tracks_share_rows():
    rows = dlyarray.pack({"a": (0, 10), "b": (12, 20), "c": (5, 15), "d": (10.5, 11)})
    assert rows == {"a": 0, "c": 1, "b": 0, "d": 2}
