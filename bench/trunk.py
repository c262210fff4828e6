"""Extracted capacitance of each channel's starved node, and their spread."""

import argparse
import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")
NETS = ["xbuf1_s", "xbuf2_s", "xbuf3_s", "xbuf4_s"]


def value(text):
    """A SPICE number with its scale suffix, in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitances(lines, nets):
    """Total capacitance on each net, in fF, from the capacitors of a netlist."""
    total = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
        size = value(words[3]) * 1e15
        for net in set(words[1:3]):
            seen.add(net)
            if net in total:
                total[net] += size
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return total


CHANNEL = re.compile(r"^(xbuf|[a-z]+)(\d)(_.+)?$")


def families(lines, channels=4):
    """Capacitance of every net with a channel number, as {family: [fF of channel 1..n]}."""
    nets = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            nets.update(words[1:3])
    grouped = {}
    for net in nets:
        match = CHANNEL.match(net)
        if match:
            family = f"{match.group(1)}#{match.group(3) or ''}"
            grouped.setdefault(family, {})[int(match.group(2))] = net
    grouped = {f: n for f, n in grouped.items() if set(n) == set(range(1, channels + 1))}
    if not grouped:
        raise ValueError("no nets numbered by channel")
    total = capacitances(lines, [net for n in grouped.values() for net in n.values()])
    return {f: [total[n[k]] for k in range(1, channels + 1)] for f, n in sorted(grouped.items())}


def spread(total):
    """Largest less smallest, with the nets that give them."""
    high = max(total, key=total.get)
    low = min(total, key=total.get)
    return total[high] - total[low], high, low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--nets", nargs="+", default=NETS)
    parser.add_argument("--table", action="store_true", help="every net of each channel")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("trunk: no netlist given and SIGNOFF_NETLIST unset", file=sys.stderr)
        return 1
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        total = capacitances(lines, args.nets)
        table = families(lines) if args.table else {}
    except (OSError, ValueError) as error:
        print(f"trunk: {error}", file=sys.stderr)
        return 1
    for index, net in enumerate(args.nets, 1):
        print(f"trunk{index}_fF = {total[net]:.4f}")
    difference, high, low = spread(total)
    print(f"spread_fF = {difference:.4f}")
    print(f"largest {high}, smallest {low}")
    if table:
        print(f"{'net':12} " + " ".join(f"{'ch' + str(k):>8}" for k in range(1, 5)) + f" {'spread':>8}")
        for family, values in table.items():
            cells = " ".join(f"{v:8.2f}" for v in values)
            print(f"{family:12} {cells} {max(values) - min(values):8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
