"""Merges the fingers of Magic's extracted delay array back into one device each."""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")
AREAS = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(lines):
    """Lines with continuations joined, comments and blank lines dropped, with line numbers."""
    joined = []
    for number, raw in enumerate(lines, 1):
        # Magic marks each capacitor to the substrate "$ **FLOATING".
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    return joined


def subcircuit_ports(lines, name):
    """Port order of one subcircuit of the schematic."""
    for _, text in statements(lines):
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name} in the schematic")


def copied_devices(lines):
    """(model, finger width, length, copies) of each schematic transistor written with m copies.

    The kit's model bins fail for some nf of 0.42 um fingers, so such devices are written as m
    copies with mult, and the merged extraction keeps that form for them."""
    found = set()
    for _, text in statements(lines):
        words = text.split()
        if not words[0].lower().startswith("x"):
            continue
        sizes = {}
        for word in words[1:]:
            key, equals, text_value = word.partition("=")
            if equals:
                sizes[key.lower()] = value(text_value)
        if sizes.get("m", 1) > 1 and "w" in sizes and "l" in sizes:
            model = [word for word in words[1:] if "=" not in word][-1]
            found.add((model, round(sizes["w"], 6), round(sizes["l"], 6), int(sizes["m"])))
    return found


def read_extraction(lines):
    """Transistor fingers and the capacitor lines of a flat Magic netlist."""
    fingers, capacitors = [], []
    for number, text in statements(lines):
        words = text.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise ValueError(f"line {number}: capacitor not in the form C a b value: {text}")
            value(words[3])
            capacitors.append(words)
        elif kind == "x":
            params = [word for word in words[1:] if "=" in word]
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise ValueError(f"line {number}: transistor without four nodes and a model: {text}")
            sizes = {}
            for param in params:
                key, _, text_value = param.partition("=")
                sizes[key.lower()] = value(text_value)
            missing = [key for key in ("w", "l") + AREAS if key not in sizes]
            if missing:
                raise ValueError(f"line {number}: transistor without {', '.join(missing)}: {text}")
            fingers.append((nodes[:4], nodes[4], sizes))
        elif text.lower() == ".end":
            continue
        else:
            raise ValueError(f"line {number}: unexpected statement: {text}")
    if not fingers:
        raise ValueError("no transistors in the extraction")
    return fingers, capacitors


def merge(fingers, copied=frozenset()):
    """One device for each set of parallel fingers of one model, length and width.

    Junction areas and perimeters are summed on the net they belong to. Shorted
    dummies, with all four nodes on one net, are dropped. A set that the schematic writes
    as m copies (copied) keeps that form, with each copy's share of the junctions."""
    groups = {}
    for (drain, gate, source, body), model, sizes in fingers:
        if drain == gate == source == body:
            continue
        key = (model, gate, body, frozenset((drain, source)), round(sizes["l"], 6), round(sizes["w"], 6))
        group = groups.setdefault(key, {"nodes": (drain, gate, source, body), "count": 0,
                                        "area": defaultdict(float), "perimeter": defaultdict(float)})
        group["count"] += 1
        group["area"][drain] += sizes["ad"]
        group["area"][source] += sizes["as"]
        group["perimeter"][drain] += sizes["pd"]
        group["perimeter"][source] += sizes["ps"]
    devices = []
    for (model, _, _, _, length, width), group in groups.items():
        drain, gate, source, body = group["nodes"]
        area, perimeter = group["area"], group["perimeter"]
        if drain == source:
            # Source and drain on one net: the net's diffusion is split evenly between them.
            drain_area = source_area = area[drain] / 2
            drain_perimeter = source_perimeter = perimeter[drain] / 2
        else:
            drain_area, source_area = area[drain], area[source]
            drain_perimeter, source_perimeter = perimeter[drain], perimeter[source]
        device = {"nodes": group["nodes"], "model": model, "w": width * group["count"],
                  "l": length, "nf": group["count"], "m": 1, "ad": drain_area, "as": source_area,
                  "pd": drain_perimeter, "ps": source_perimeter}
        if (model, width, length, group["count"]) in copied:
            device.update({"w": width, "nf": 1, "m": group["count"]})
            for key in AREAS:
                device[key] /= group["count"]
        devices.append(device)
    return devices


def formatted(quantity):
    return f"{quantity:.6g}"


def write(devices, capacitors, ports, name):
    """The simulated netlist: the schematic's ports, merged devices, every capacitor."""
    nets = {node for device in devices for node in device["nodes"]}
    nets.update(node for words in capacitors for node in words[1:3])
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports not in the extraction: {', '.join(missing)}")
    lines = [f"* {name}, extracted by Magic with parallel fingers merged",
             f".subckt {name} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        sizes = f"w={formatted(device['w'])} l={formatted(device['l'])}"
        if device["nf"] > 1:
            sizes += f" nf={device['nf']}"
        if device["m"] > 1:
            sizes += f" m={device['m']} mult={device['m']}"
        sizes += " " + " ".join(f"{key}={formatted(device[key])}" for key in AREAS)
        lines.append(f"X{index} {' '.join(device['nodes'])} {device['model']} {sizes}")
    lines += [" ".join(words) for words in capacitors]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fingers", help="Magic's netlist, one device a finger")
    parser.add_argument("--schematic", required=True, help="netlist with the port order")
    parser.add_argument("--top", default="dlyarray")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as handle:
            schematic = handle.readlines()
        ports = subcircuit_ports(schematic, args.top)
        copied = copied_devices(schematic)
        with open(args.fingers) as handle:
            fingers, capacitors = read_extraction(handle.readlines())
        devices = merge(fingers, copied)
        text = write(devices, capacitors, ports, args.top)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.output}: {len(devices)} devices from {len(fingers)} fingers, {len(capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
