"""Magic extraction and finger merge of the stand-in array, against its schematic."""

import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import dlyarray  # noqa: E402
import merge_fingers  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "dlyarray_standin.spice"
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    gds, fingers, merged = folder / "dlyarray.gds", folder / "fingers.spice", folder / "merged.spice"
    dlyarray.build(str(STANDIN), "dlyarray", str(gds))
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, LAYOUT_GDS=str(gds), LAYOUT_FINGERS=str(fingers))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "extract.tcl")],
                   cwd=folder, env=environment, check=True, capture_output=True, timeout=300)
    assert merge_fingers.main([str(fingers), "--schematic", str(STANDIN), "--output", str(merged)]) == 0
    return merged.read_text().splitlines()


def sizes(model, w, l, nf):
    return (model, round(float(w), 4), round(float(l), 4), int(nf))


def test_devices_as_in_schematic(extracted):
    schematic = Counter(sizes(MODELS[kind], w, l, fingers) for _, _, kind, _, _, _, _, w, l, fingers
                        in dlyarray.flatten(dlyarray.read_subcircuits(str(STANDIN)), "dlyarray"))
    found = Counter()
    for line in extracted:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            found[sizes(words[5], params["w"], params["l"], params.get("nf", 1))] += 1
    assert sum(found.values()) == 4 * 40
    assert found == schematic


def test_ports_in_schematic_order(extracted):
    ports = dlyarray.read_subcircuits(str(STANDIN))["dlyarray"][0]
    assert extracted[1].split() == [".subckt", "dlyarray", *ports]


def test_every_device_has_junctions(extracted):
    for line in extracted:
        words = line.split()
        if words and words[0].startswith("X"):
            params = {key: float(number) for key, number in (word.split("=") for word in words[6:])}
            assert params["ad"] + params["as"] > 0 and params["pd"] + params["ps"] > 0, line
