#!/usr/bin/env python3
"""Starved-stage delay, capacitor-unit and jitter tables of the delay buffer at the four corners.

The jitter is an estimate from .noise: ngspice devices are silent in a transient."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# corner: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt_1v80_27c": ("tt", 1.80, 27.0, "nom", "nom"),
    "ss_1v60_85c": ("ss", 1.60, 85.0, "high", "high"),
    "ss_1v60_m40c": ("ss", 1.60, -40.0, "high", "high"),
    "ff_1v98_m40c": ("ff", 1.98, -40.0, "low", "low"),
}
RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}

# The stage as drawn in netlist/dlyarray.spice: starving sink of 3 by 1 um fingers, source
# switch, reset and sense inverter. The sink's two-finger diode is fed from an ideal source here.
SINK_FINGERS = 10
DIODE_FINGERS = 2
DIODE_CURRENTS_UA = (60.0, 80.0, 100.0, 120.0, 140.0)
LOADS_FF = (0.0, 25.0, 50.0, 100.0, 150.0, 200.0)
PERIOD_NS = 4.0

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Jitter estimate: starved node capacitance at mid-code (bank, clear units, devices),
# and the band in which current noise is seen as jitter rather than as slow skew that the
# calibration follows.
NODE_FF = 140.0
WANDER_BAND_HZ = (1e3, 125e6)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("delay: PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"delay: kit models not found at {path}")
    return path


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    kit = kit_root()
    rescap = f"res_{RESCAP_FILE[res]}__cap_{RESCAP_FILE[cap]}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/rescap/{rescap}.spice")
    lines.append(f".include {kit}/rescap/{rescap}__lin.spice")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def fet(name, d, g, s, b, kind, w, l, nf=1):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    wf = w / nf
    drains, sources = (1, 1) if nf == 1 else (nf // 2, nf // 2 + 1)
    return (f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf={nf} "
            f"ad={0.29 * wf * drains:.4g} as={0.29 * wf * sources:.4g} "
            f"pd={2 * (wf + 0.29) * drains:.4g} ps={2 * (wf + 0.29) * sources:.4g}")


STAGE = "\n".join([
    ".subckt stage vdd vss xg ibias a load=0",
    fet("xnd", "ibias", "ibias", "vss", "vss", "n", 3.0 * DIODE_FINGERS, 1.0, DIODE_FINGERS),
    "xcdn ibias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32",
    fet("xnst", "s", "ibias", "n1", "vss", "n", 3.0 * SINK_FINGERS, 1.0, SINK_FINGERS),
    fet("xnsw", "n1", "xg", "vss", "vss", "n", 8.0, 0.15, 4),
    fet("xnkick", "xg", "ibias", "xg", "vss", "n", 24.0, 1.0, 8),
    fet("xprst", "s", "xg", "vdd", "vdd", "p", 8.0, 0.15, 4),
    fet("xnsen", "a", "s", "vss", "vss", "n", 2.0, 0.3),
    fet("xpsen", "a", "s", "vdd", "vdd", "p", 16.0, 0.15, 4),
    "cload s vss {load}",
    "cnext a vss 10f",
    ".ends stage",
])


def delay_deck(corner, output):
    vdd = CORNERS[corner][1]
    lines = ["starved stage delay against starving current and load", header(corner), STAGE,
             "vdd vdd 0 {vdd}",
             f"vx xg 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD_NS / 2 - 0.05:g}n {PERIOD_NS:g}n)"]
    vectors = []
    for i, current in enumerate(DIODE_CURRENTS_UA):
        for j, load in enumerate(LOADS_FF):
            name = f"{i}_{j}"
            lines.append(f"ib{name} vdd ib{name} {current}u")
            lines.append(f"x{name} vdd 0 xg ib{name} a{name} stage load={load}f")
            vectors.append(f"v(a{name})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save v(xg) " + " ".join(vectors),
              f"tran 1p {1 + 2 * PERIOD_NS:g}n 0 2p",
              f"wrdata {output} v(xg) " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_deck(corner):
    # DC starving current with s held at mid-supply, switch on
    lines = ["starving current", header(corner),
             "vdd vdd 0 {vdd}", "vs s 0 {vdd/2}"]
    names = []
    for i, current in enumerate(DIODE_CURRENTS_UA):
        lines.append(f"ib{i} vdd ib{i} {current}u")
        lines.append(fet(f"xnd{i}", f"ib{i}", f"ib{i}", "0", "0", "n", 3.0 * DIODE_FINGERS, 1.0, DIODE_FINGERS))
        lines.append(fet(f"xnst{i}", f"m{i}", f"ib{i}", f"n{i}", "0", "n", 3.0 * SINK_FINGERS, 1.0, SINK_FINGERS))
        lines.append(fet(f"xnsw{i}", f"n{i}", "vdd", "0", "0", "n", 8.0, 0.15, 4))
        lines.append(f"vm{i} s m{i} 0")
        names.append(f"i(vm{i})")
    lines += [".control", "op", "print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(corner):
    # One set unit, and bit 6 set and clear with its plate driver, at mid-supply
    lines = ["gate capacitor unit", header(corner), "vdd vdd 0 {vdd}",
             "vu u 0 dc {vdd/2} ac 1",
             fet("xunit", "0", "u", "0", "0", "n", 0.42, 0.22),
             "von son 0 dc {vdd/2} ac 1", "voff soff 0 dc {vdd/2} ac 1",
             fet("xnqon", "qon", "vdd", "0", "0", "n", 4.0, 0.15, 4),
             fet("xpqon", "qon", "vdd", "vdd", "vdd", "p", 4.0, 0.15, 4),
             fet("xnqoff", "qoff", "0", "0", "0", "n", 4.0, 0.15, 4),
             fet("xpqoff", "qoff", "0", "vdd", "vdd", "p", 4.0, 0.15, 4),
             fet("xon", "qon", "son", "qon", "0", "n", 26.88, 0.22, 64),
             fet("xoff", "qoff", "soff", "qoff", "0", "n", 26.88, 0.22, 64)]
    lines += [".control", "ac lin 1 100meg 100meg",
              "let scale = 1e15 / (2 * 3.14159265 * 100e6)",
              "print abs(i(vu))*scale abs(i(von))*scale/64 abs(i(voff))*scale/64",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, output):
    # Sink current noise with s held at mid-supply, the mirror as in netlist/mirror.spice.
    # KLU is left off: it breaks .noise.
    root = Path(__file__).resolve().parents[1]
    lines = ["starving sink current noise", header(corner),
             f".include {root}/netlist/mirror.spice",
             "vdd vdd 0 {vdd}", "iref vdd iref 20u",
             "xmirror vdd 0 iref vbn1 vbn2 vbn3 vbn4 mirror",
             fet("xnst", "s", "vbn1", "n1", "0", "n", 3.0 * SINK_FINGERS, 1.0, SINK_FINGERS),
             fet("xnsw", "n1", "vdd", "0", "0", "n", 8.0, 0.15, 4),
             "vmeas s held 0", "vheld held 0 dc {vdd/2} ac 0", "hsense out 0 vmeas 1",
             ".control", "set wr_singlescale", "set wr_vecnames", "op", "print i(vmeas)",
             "noise v(out) vheld dec 20 100 1e10", "setplot noise1",
             f"wrdata {output} onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def jitter(spectrum, current, vdd):
    """Ramp jitter from white sink noise, and delay wander from slower current noise."""
    frequency, density = spectrum.time, spectrum["onoise_spectrum"]
    white = float(np.interp(np.log(1e9), np.log(frequency), density)) ** 2
    ramp = NODE_FF * 1e-15 * (vdd / 2) / current
    ramp_jitter = np.sqrt(white * ramp / 2) / current
    band = (frequency >= WANDER_BAND_HZ[0]) & (frequency <= WANDER_BAND_HZ[1])
    wander = np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])) / current * ramp
    return ramp * 1e12, ramp_jitter * 1e12, wander * 1e12


def run(deck, folder, name, timeout):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0 or "rror" in result.stdout:
        raise SystemExit(f"delay: ngspice failed on {name}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return result.stdout


def printed_values(text, count):
    values = []
    for line in text.splitlines():
        if " = " in line and ("i(" in line or "abs(" in line):
            try:
                values.append(float(line.split("=")[-1]))
            except ValueError:
                raise SystemExit(f"delay: unreadable ngspice line: {line}") from None
    if len(values) != count:
        raise SystemExit(f"delay: expected {count} printed values, found {len(values)}")
    return values


def main():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from tools import crossing, waves

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    vdd = CORNERS[args.corner][1]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="delay_") as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        wave_file = Path(folder) / "delay.dat"
        run(delay_deck(args.corner, wave_file), folder, "delay", 600)
        table = waves.read(wave_file)
        currents = printed_values(run(current_deck(args.corner), folder, "current", 120),
                                  len(DIODE_CURRENTS_UA))
        unit, unit_on, unit_off = printed_values(run(unit_deck(args.corner), folder, "unit", 120), 3)
        noise_file = Path(folder) / "noise.dat"
        sink = abs(printed_values(run(noise_deck(args.corner, noise_file), folder, "noise", 300), 1)[0])
        spectrum = waves.read(noise_file)

    switch_on = crossing.crossings(table.time, table["v(xg)"], vdd / 2, "rise")
    if switch_on.size < 2:
        raise SystemExit("delay: the switch drive has fewer than two edges")
    edge = switch_on[1]
    rows = []
    for i, current in enumerate(DIODE_CURRENTS_UA):
        delays = []
        for j, load in enumerate(LOADS_FF):
            sensed = crossing.crossings(table.time, table[f"v(a{i}_{j})"], vdd / 2, "rise")
            delays.append((crossing.first_after(sensed, edge, edge + PERIOD_NS * 0.5e-9) - edge) * 1e12)
        for j, load in enumerate(LOADS_FF):
            slope = (delays[-1] - delays[0]) / (LOADS_FF[-1] - LOADS_FF[0])
            rows.append([args.corner, current, round(currents[i] * 1e6, 2), load, round(delays[j], 2), round(slope, 4)])
    with open(out / f"delay_{args.corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "diode_ua", "sink_ua", "load_ff", "delay_ps", "ps_per_ff"])
        writer.writerows(rows)
    with open(out / f"units_{args.corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "unit_ff", "bank_on_ff", "bank_off_ff", "step_ff"])
        writer.writerow([args.corner, round(unit, 4), round(unit_on, 4), round(unit_off, 4),
                         round(unit_on - unit_off, 4)])
    ramp, ramp_jitter, wander = jitter(spectrum, sink, vdd)
    with open(out / f"jitter_{args.corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "sink_ua", "ramp_ps", "ramp_jitter_ps", "wander_ps", "total_ps"])
        writer.writerow([args.corner, round(sink * 1e6, 1), round(ramp, 1), round(ramp_jitter, 4),
                         round(wander, 4), round(float(np.hypot(ramp_jitter, wander)), 4)])


if __name__ == "__main__":
    main()
