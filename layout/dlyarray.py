"""Delay array layout: trunk devices and bank interleaved, each buffer's logic in a cluster."""

import argparse
import sys

import gdstk

# SKY130 layers
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
MET2_LABEL, BOUNDARY = (69, 5), (235, 4)

MOS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}

# Device column
SD = 0.31                # source or drain strip, licon and 0.07 to the gate
GATE_X = 0.4             # gate contact column
DIFF_X = GATE_X + 0.5    # licon on poly to diffusion, 0.19 at least
BUS_GAP = 0.2            # diffusion to gate bus
BUS = 0.33               # gate bus height
TAP_TOP = -0.4           # tap below the diffusion
TAP_SIZE = 0.41
COLUMN_GAP = 0.6         # body column to the next column

# Wiring
RISER = 0.26             # metal 1 riser, 0.055 around a via
TRACK = 0.3              # metal 2 track
PITCH = 0.6
BLOCK_PITCH = 1.2        # trunk block, wide for less coupling to the shields
JOG = 1.0                # metal 3 jog pitch
STRAP = 0.4              # metal 3 strap and jog, with 0.5 pads for the area rule
LOCAL_ROWS = 4           # track rows under the trunk block


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Netlist

def read_subcircuits(path):
    """Subcircuits as {name: (ports, [(instance, nodes, model, params)])}."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line")
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current is not None:
            if not key.startswith("x"):
                raise ValueError(f"{path}: element {words[0]} is not a subcircuit or device")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            subcircuits[current][1].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, top):
    """Devices of top as (group, channel, kind, d, g, s, b, w, l, fingers)."""
    devices = []

    def walk(name, mapping, path, group):
        ports, elements = subcircuits[name]
        for instance, nodes, model, params in elements:
            nets = [mapping.get(n, path + n) for n in nodes]
            if model in subcircuits:
                if len(nodes) != len(subcircuits[model][0]):
                    raise ValueError(f"{instance}: {len(nodes)} nodes for {model}")
                inner = dict(zip(subcircuits[model][0], nets))
                walk(model, inner, path + instance + "/", group + [instance])
            elif model in MOS:
                if len(nodes) != 4:
                    raise ValueError(f"{instance}: {len(nodes)} nodes for {model}")
                w, l = float(params["w"]), float(params["l"])
                copies = int(float(params.get("m", 1)))
                fingers = int(float(params.get("nf", 1))) * copies
                w *= copies
                channel = group[0] if group else ""
                key = "/".join(group[1:] + [instance])
                devices.append((key, channel, MOS[model], *nets, w, l, fingers))
            else:
                raise ValueError(f"{instance}: model {model} cannot be drawn")

    walk(top, {p: p for p in subcircuits[top][0]}, "", [])
    return devices


# Geometry

class Row:
    """The device row, which collects the risers for the tracks drawn last."""

    def __init__(self, cell):
        self.cell = cell
        self.x = 0.0
        self.risers = []       # (x, y_bottom, net)
        self.top = 0.0         # highest device shape
        self.wells = []        # nwell boxes of p columns

    def contact_stack(self, x, y, net):
        """mcon and a metal 1 riser on li1 at (x, y)."""
        square(self.cell, MCON, x, y, 0.17)
        self.risers.append((x, y - 0.085 - 0.06, net))

    def device(self, kind, d, g, s, b, w, l, fingers):
        """One column: gate contact, fingers, tap below and body contact on the right."""
        c, x0 = self.cell, self.x
        wf = w / fingers
        gx = x0 + GATE_X
        xd0 = x0 + DIFF_X
        xd1 = xd0 + fingers * l + (fingers + 1) * SD
        bx = xd1 + 0.5
        # diffusion and implant
        box(c, DIFF, xd0, 0, xd1, wf)
        box(c, NSDM if kind == "n" else PSDM, xd0 - 0.125, -0.125, xd1 + 0.125, wf + 0.125)
        # fingers and gate bus
        bus0 = wf + BUS_GAP
        for k in range(fingers):
            px = xd0 + SD + k * (l + SD)
            box(c, POLY, px, -0.13, px + l, bus0 + BUS)
        box(c, POLY, gx - 0.165, bus0, xd1 - SD, bus0 + BUS)
        gy = bus0 + BUS / 2
        square(c, LICON, gx, gy, 0.17)
        square(c, NPC, gx, gy, 0.37)
        box(c, LI, gx - 0.085, gy - 0.185, gx + 0.085, gy + 0.185)
        self.contact_stack(gx, gy, g)
        # Source and drain strips, source first. Each side is strapped across its fingers
        # and leaves on one riser, since parallel risers over every strip cost more than the
        # fingers themselves. Sources strap on metal 1 over the diffusion, drains on li1 over
        # the gate bus.
        count = max(1, int((wf - 0.14 - 0.17) / 0.34) + 1)
        y0 = (wf - (count - 1) * 0.34) / 2
        ytop = y0 + (count - 1) * 0.34
        strips = [xd0 + k * (l + SD) + SD / 2 for k in range(fingers + 1)]
        lower = strips if d == s else strips[0::2]
        upper = [] if d == s else strips[1::2]
        for sx in strips:
            for n in range(count):
                square(c, LICON, sx, y0 + n * 0.34, 0.17)
            high = gy + 0.085 if sx in upper else ytop + 0.185
            box(c, LI, sx - 0.085, y0 - 0.185, sx + 0.085, high)
        for sx in lower:
            square(c, MCON, sx, ytop, 0.17)
        box(c, MET1, lower[0] - 0.13, ytop - 0.145, lower[-1] + 0.13, ytop + 0.145)
        self.risers.append((lower[0], ytop - 0.145, s))
        if upper:
            box(c, LI, upper[0] - 0.085, gy - 0.085, upper[-1] + 0.085, gy + 0.085)
            self.contact_stack(upper[-1], gy, d)
        # body tap
        ty = TAP_TOP - TAP_SIZE / 2
        box(c, TAP, xd0, TAP_TOP - TAP_SIZE, bx + 0.205, TAP_TOP)
        # tap contacts every 2 um, within the latch-up reach of all diffusion
        taps = [xd0 + 0.2 + 2.0 * k for k in range(int((bx - xd0 - 0.7) / 2.0) + 1)] + [bx]
        for tx in taps:
            square(c, LICON, tx, ty, 0.17)
        box(c, LI, taps[0] - 0.185, ty - 0.085, bx + 0.185, ty + 0.085)
        box(c, PSDM if kind == "n" else NSDM, xd0 - 0.125, ty - 0.33, bx + 0.33, ty + 0.33)
        box(c, LI, bx - 0.085, ty - 0.185, bx + 0.085, ty + 0.185)
        self.contact_stack(bx, ty, b)
        if kind == "p":
            self.wells.append([xd0 - 0.18, TAP_TOP - TAP_SIZE - 0.18, bx + 0.205 + 0.18, wf + 0.18])
        self.top = max(self.top, bus0 + BUS)
        self.x = bx + 0.205 + COLUMN_GAP

    def draw_wells(self):
        """One nwell over each run of touching or near p columns."""
        merged = []
        for well in sorted(self.wells):
            if merged and well[0] - merged[-1][2] < 1.27:
                last = merged[-1]
                merged[-1] = [last[0], min(last[1], well[1]), well[2], max(last[3], well[3])]
            else:
                merged.append(list(well))
        for well in merged:
            box(self.cell, NWELL, *well)


def trunk_order(count):
    """Slot of each trunk in each of count segments.

    Every trunk takes every slot once and moves the same number of slots in all, so
    that the trunks see the same neighbours and jogs."""
    if count == 4:
        return [[0, 1, 3, 2], [1, 0, 2, 3], [2, 3, 1, 0], [3, 2, 0, 1]]
    return [[(j + k) % count for k in range(count)] for j in range(count)]


def roles(subcircuits, top):
    """Role of each net of top: the set of subcircuit names it has in the channels."""
    role = {}
    for instance, nodes, model, _ in subcircuits[top][1]:
        if model in subcircuits:
            for port, net in zip(subcircuits[model][0], nodes):
                role.setdefault(net, set()).add(port)
    return role


def role_of(net, role):
    if "/" in net:
        return frozenset([net.split("/", 1)[1]])
    return frozenset(role.get(net, {net}))


def placement(devices, channels, trunks, supplies, ports):
    """Device order of the row in three parts: left clusters, bank, right clusters.

    Each channel's logic sits in a cluster with its own trunk devices (sense, reset, switch,
    sink) next to it, two channels on each side of the bank, the right side mirrored. The
    bank in the middle holds each capacitor between its plate drivers, interleaved over all
    four channels with the order rotating."""
    on_trunk = [d for d in devices if d[1] and set(d[3:6]) & set(trunks)]
    capacitors = [d for d in on_trunk if d[4] in trunks and d[3] == d[5] and d[3] not in supplies]
    plates = {d[3] for d in capacitors}
    drivers = [d for d in devices if d not in on_trunk and {d[3], d[5]} & plates]
    # series partners of the devices whose channel is on a trunk, like the sink's switch
    inner = {(h[1], n) for h in on_trunk if h not in capacitors and {h[3], h[5]} & set(trunks)
             for n in (h[3], h[5]) if n not in supplies and n not in trunks}
    heads = [d for d in devices if d[1] and d not in capacitors and d not in drivers and (
        d in on_trunk or (d[1], d[3]) in inner or (d[1], d[5]) in inner)]
    shared = [d for d in devices if not d[1]]
    taken = capacitors + drivers + heads + shared
    local = {n for d in heads for n in d[3:6]} - supplies - set(ports) - set(trunks)
    crossing = {n for n in ports if len({d[1] for d in devices if n in d[3:6]}) > 1} - supplies
    head_gates = {d[4] for d in heads} - supplies - set(trunks) - set(ports)

    def cluster(ch):
        """Logic of one channel, the drivers of its trunk devices' gates last, after the
        other devices on their inputs."""
        own = [d for d in devices if d[1] == ch and d not in taken]

        inputs = {d[4] for d in own if set(d[3:6]) & head_gates}

        def rank(d):
            nets = set(d[3:6])
            if nets & head_gates:
                return 4
            if d[4] in inputs:
                return 3
            return 2 if nets & local else 1 if nets & crossing else 0
        return sorted(own, key=rank)

    def head(ch):
        """Trunk devices of one channel, the switches first and the sink last."""
        own = [d for d in heads if d[1] == ch]
        return sorted(own, key=lambda d: 0 if d[4] in head_gates else 1 if d[4] in trunks else 2)

    bank = []
    for index, key in enumerate(dict.fromkeys(d[0] for d in capacitors)):
        shift = index % len(channels)
        for ch in channels[shift:] + channels[:shift]:
            for cap in [d for d in capacitors if d[0] == key and d[1] == ch]:
                own = [d for d in drivers if d[1] == ch and d[3] == cap[3]]
                bank += own[:1] + [cap] + own[1:]
    bank += [d for d in drivers if d not in bank]
    left, right = channels[0::2], channels[1::2]
    before = shared + [d for ch in left for d in cluster(ch) + head(ch)]
    after = [d for ch in right for d in cluster(ch) + head(ch)][::-1]
    return before, bank, after


def pack(spans, gap=1.0):
    """Row of each net, first fit over spans sorted by their left end."""
    rows, ends = {}, []
    for net in sorted(spans, key=lambda n: (spans[n][0], spans[n][1])):
        lo, hi = spans[net]
        for k, end in enumerate(ends):
            if lo > end + gap:
                rows[net], ends[k] = k, hi
                break
        else:
            rows[net] = len(ends)
            ends.append(hi)
    return rows


def build(netlist, top, gds, trunk="s", ground="vss"):
    """Draw subcircuit top of netlist into gds, and return its device count."""
    subcircuits = read_subcircuits(netlist)
    if top not in subcircuits:
        raise ValueError(f"{netlist}: no subcircuit {top}")
    devices = flatten(subcircuits, top)
    channels = sorted({d[1] for d in devices if d[1]})
    trunks = [f"{ch}/{trunk}" for ch in channels]
    if len(channels) < 2 or not all(any(t in d[3:7] for d in devices) for t in trunks):
        raise ValueError(f"{netlist}: no channels with a node {trunk}")
    if ground not in subcircuits[top][0]:
        raise ValueError(f"{netlist}: {top} has no port {ground}")
    supplies = {d[6] for d in devices}
    outer_left, middle, outer_right = placement(devices, channels, trunks, supplies,
                                               subcircuits[top][0])

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(top)
    row = Row(cell)

    def dummy():
        row.device("n", ground, ground, ground, ground, 0.84, 0.15, 2)

    for device in outer_left:
        row.device(*device[2:])
    dummy()
    for device in middle:
        row.device(*device[2:])
    dummy()
    for device in outer_right:
        row.device(*device[2:])
    row.draw_wells()
    left, right = -0.5, row.x - COLUMN_GAP + 0.5

    # trunk block next to the devices, then the ground track and the other nets
    block = ["dummy", "shield"]
    for _ in trunks:
        block += ["trunk", "shield"]
    block += ["dummy"]
    slot_y = [row.top + 0.8 + PITCH * (LOCAL_ROWS - 1) + BLOCK_PITCH * k for k in range(len(block))]
    trunk_slots = [k for k, kind in enumerate(block) if kind == "trunk"]
    ground_slots = [k for k, kind in enumerate(block) if kind != "trunk"]
    # track spans, matched across channels, then packed into shared rows
    extent = {}
    for x, _, net in row.risers:
        if net not in trunks:
            lo, hi = extent.get(net, (x, x))
            extent[net] = (min(lo, x), max(hi, x))
    extent[ground] = (left, right)
    middle_x = (left + right) / 2
    role = roles(subcircuits, top)
    families = {}
    for net in extent:
        families.setdefault(role_of(net, role), []).append(net)
    for family in families.values():
        # Extend the shorter tracks of a family toward the middle to the longest one's length,
        # so a channel's wiring costs the same in all four and leaves no fixed skew.
        length = max(extent[n][1] - extent[n][0] for n in family)
        for net in family:
            lo, hi = extent[net]
            if hi - lo < length:
                extent[net] = (lo, lo + length) if lo < middle_x else (hi - length, hi)
    # The bank plates, then the shortest other nets, run in the rows under the trunk block,
    # so their risers stop below it. A family goes there in all channels or in none.
    plates = {d[3] for d in devices if d[4] in trunks and d[3] == d[5]}
    local = [[] for _ in range(LOCAL_ROWS)]

    def fits(net, taken):
        lo, hi = extent[net]
        return all(hi + 1.0 < extent[m][0] or lo > extent[m][1] + 1.0 for m in taken)

    def rank(family):
        return (not set(family) & plates, max(extent[n][1] - extent[n][0] for n in family))

    for family in sorted(families.values(), key=rank):
        free = [taken for taken in local if all(fits(n, taken) for n in family)]
        if ground not in family and free:
            free[0] += family
    lower = [n for taken in local for n in taken]
    rows = pack({n: span for n, span in extent.items() if n != ground and n not in lower})
    track_y = {net: slot_y[-1] + BLOCK_PITCH + PITCH * (k + 1) for net, k in rows.items()}
    for k, taken in enumerate(local):
        track_y.update({net: row.top + 0.25 + PITCH * k for net in taken})
    track_y[ground] = slot_y[-1] + BLOCK_PITCH
    nets = [ground] + lower + sorted(rows, key=lambda n: (rows[n], extent[n][0]))
    block_top = slot_y[-1]
    top_y = max(track_y.values())

    # trunk segments of equal length, each boundary moved to a gap between trunk risers
    trunk_x = sorted(x for x, _, net in row.risers if net in trunks)
    x0, x1 = trunk_x[0] - 1.0, trunk_x[-1] + 1.0
    order = trunk_order(len(trunks))
    zone = JOG * (2 * len(trunks) - 1) + 0.5
    gaps = [(a + 0.5, b - 0.5 - zone) for a, b in zip(trunk_x, trunk_x[1:]) if b - a > zone + 1.0]
    bounds = []
    for k in range(1, len(trunks)):
        ideal = x0 + (x1 - x0) * k / len(trunks)
        fits = [min(max(ideal, lo), hi) for lo, hi in gaps if not bounds or lo > bounds[-1] + zone]
        if not fits:
            raise ValueError("no room for the trunk jogs")
        bounds.append(snap(min(fits, key=lambda v: abs(v - ideal))))
    edges = [x0] + bounds + [x1]

    def segment(x):
        return sum(1 for b in bounds if x > b)

    # risers and vias, trunk risers through the whole block
    for x, y0, net in row.risers:
        if net in trunks:
            j = trunks.index(net)
            ty = slot_y[trunk_slots[order[j][segment(x)]]]
            box(cell, MET1, x - RISER / 2, y0, x + RISER / 2, block_top + 0.17)
        else:
            ty = track_y[net]
            box(cell, MET1, x - RISER / 2, y0, x + RISER / 2, ty + 0.17)
        square(cell, VIA1, x, ty, 0.15)

    # ordinary tracks, ports labelled at the left end
    ports = subcircuits[top][0]
    for net in nets:
        lo, hi = extent[net]
        ty = track_y[net]
        box(cell, MET2, lo - 0.2, ty - TRACK / 2, hi + 0.2, ty + TRACK / 2)
        if net in ports:
            cell.add(gdstk.Label(net, (snap(lo), snap(ty)), layer=MET2_LABEL[0],
                                 texttype=MET2_LABEL[1]))

    # Grounded block tracks, tied to the ground track at both ends. They run the whole row,
    # so the risers of the outer clusters cross the same ground as those of the inner ones.
    for k in ground_slots:
        box(cell, MET2, left, slot_y[k] - TRACK / 2, right, slot_y[k] + TRACK / 2)
    for sx in (x0 + 0.3, x1 - 0.3):
        for k in ground_slots:
            square(cell, VIA2, sx, slot_y[k], 0.2)
        square(cell, VIA2, sx, track_y[ground], 0.2)
        box(cell, MET3, sx - STRAP / 2, slot_y[0] - STRAP / 2, sx + STRAP / 2,
            track_y[ground] + STRAP / 2)

    # trunk segments, with jogs over metal 4 and down metal 3 into the next slot.
    # Every jog runs the same length, so every trunk has the same metal 2 and metal 4.
    run = JOG * len(trunks)
    for j in range(len(trunks)):
        for k in range(len(edges) - 1):
            ty = slot_y[trunk_slots[order[j][k]]]
            start = edges[k] if k == 0 else edges[k] + JOG * j + run - 0.2
            end = edges[k + 1] if k == len(edges) - 2 else edges[k + 1] + JOG * j + 0.2
            box(cell, MET2, start, ty - TRACK / 2, end, ty + TRACK / 2)
            if k == len(edges) - 2:
                continue
            xb = edges[k + 1] + JOG * j
            xj = xb + run
            yb = slot_y[trunk_slots[order[j][k + 1]]]
            square(cell, VIA2, xb, ty, 0.2)
            square(cell, MET3, xb, ty, 0.5)
            square(cell, VIA3, xb, ty, 0.2)
            box(cell, MET4, xb - STRAP / 2, ty - STRAP / 2, xj + STRAP / 2, ty + STRAP / 2)
            square(cell, VIA3, xj, ty, 0.2)
            box(cell, MET3, xj - STRAP / 2, min(ty, yb) - STRAP / 2, xj + STRAP / 2,
                max(ty, yb) + STRAP / 2)
            square(cell, VIA2, xj, yb, 0.2)

    box(cell, BOUNDARY, left - 1, TAP_TOP - TAP_SIZE - 1, right + 1, top_y + 1)
    library.write_gds(gds)
    return len(devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="netlist/dlyarray.spice")
    parser.add_argument("--top", default="dlyarray")
    parser.add_argument("--gds", default="build/layout/dlyarray.gds")
    args = parser.parse_args()
    try:
        count = build(args.netlist, args.top, args.gds)
    except (OSError, ValueError) as error:
        print(f"dlyarray: {error}", file=sys.stderr)
        return 1
    print(f"{args.gds}: {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
