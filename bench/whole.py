"""Deck builder for whole-circuit runs: the analog top on transistors with the calibration logic in d_cosim."""

import os
import pathlib
import re
import signal
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "rtl" / "mudsit_cosim.vvp"

PERIOD = 4e-9
SIGNAL_HZ = 500e6
SIGNAL_AMPLITUDE = 0.4      # differential peak, 0.8 Vpp full scale
REFERENCE_HZ = 230.0325e6
COMMON_MODE = 0.8
RAMP = 5e-9                 # supply ramp from zero
CLOCK_START = 8e-9
RESET_RELEASE = 15e-9
EDGE = 50e-12


def channel_bits(codes):
    """28 override bits, channel 1 bit 0 first."""
    return [(code >> bit) & 1 for code in codes for bit in range(7)]


def bit_waves(schedule):
    """PWL text for each of the 28 code bits from [(time, codes), ...], with 100 ps edges."""
    waves = []
    for index in range(28):
        level = channel_bits(schedule[0][1])[index]
        points = [(0.0, level)]
        for time, codes in schedule[1:]:
            new = channel_bits(codes)[index]
            if new != level:
                points += [(time, level), (time + 100e-12, new)]
                level = new
        waves.append("pwl(" + " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points) + ")")
    return waves


def override_sources(schedule):
    """PWL sources for cal_ovr and code_ovr from [(time, codes), ...]; the override is on from time zero."""
    return ["Vcalovr calovr 0 {vdd}"] + [f"Vovr{index} ovr{index} 0 {wave}" for index, wave in enumerate(bit_waves(schedule))]


def code_sources(schedule):
    """PWL sources straight onto the code pins from [(time, codes), ...], for runs without the logic."""
    lines = []
    for index, wave in enumerate(bit_waves(schedule)):
        channel, bit = divmod(index, 7)
        lines.append(f"Vcode{channel + 1}_{bit} code{channel + 1}_{bit} 0 {wave}")
    return lines


def deck(header, cells, stop, skews_ps, schedule, signal_crossing, saves, output, ramp=False, logic=True, fine=False,
         step=20e-12, reltol=1e-3):
    """Text of one whole-circuit transient.

    skews_ps: bench skew of each phase. schedule: override codes over time, or with logic=False
    the codes on the code pins themselves, with `late` held at its reset mask.
    signal_crossing: a time at which the signal input crosses zero rising, so held values near
    crossings give instants. saves: extra vectors to write. ramp: power up from zero; otherwise
    the run starts from the operating point at full supply, with reset held. step, reltol: largest
    timestep and relative tolerance. fine: a 5 ps step, a tenth of the default relative tolerance and no device bypass,
    to check the normal settings.
    """
    lines = ["* MUDSIT whole circuit", f'.include "{header}"', f'.include "{cells}"',
             f'.include "{ROOT / "netlist" / "mudsit.spice"}"', ""]
    if ramp:
        lines += ["* supply ramp and reference current", f"Vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
                  f"Iref vdd iref pwl(0 0 {RAMP:.3e} 20u)", ""]
    else:
        lines += ["* supply and reference current", "Vsup vdd 0 {vdd}", "Iref vdd iref 20u", ""]
    lines += ["* phases through 50 ohm, 50 ps edges"]
    for j, skew in enumerate(skews_ps, start=1):
        start = CLOCK_START + (j - 1) * 1e-9 + skew * 1e-12
        lines.append(f"Vck{j} ckdrive{j} 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.0e} {EDGE:.0e} {2e-9 - EDGE:.6e} {PERIOD:.0e})")
        lines.append(f"Rck{j} ckdrive{j} ck{j} 50")
    phase = (-360.0 * SIGNAL_HZ * signal_crossing) % 360.0
    half = SIGNAL_AMPLITUDE / 2
    lines += ["", "* signal and reference tone, 50 ohm a side"]
    lines += [f"Vinp sigp 0 sin({COMMON_MODE} {half} {SIGNAL_HZ:.6e} 0 0 {phase:.6f})",
              f"Vinn sign 0 sin({COMMON_MODE} {-half} {SIGNAL_HZ:.6e} 0 0 {phase:.6f})",
              "Rinp sigp inp 50", "Rinn sign inn 50",
              f"Vrefp tonep 0 sin({COMMON_MODE} {half} {REFERENCE_HZ:.6e} 0 0 0)",
              f"Vrefn tonen 0 sin({COMMON_MODE} {-half} {REFERENCE_HZ:.6e} 0 0 0)",
              "Rrefp tonep refp 50", "Rrefn tonen refn 50", ""]
    lines += ["* sub-ADC input load, 128 fF a side"]
    for j in range(1, 5):
        lines.append(f"Xloadp{j} holdp{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8")
        lines.append(f"Xloadn{j} holdn{j} 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8")
    lines += ["", "* reset", f"Vrst rstdrive 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.4e} {{vdd}})", "Rrst rstdrive rst_n 50", ""]
    codes = [f"code{j}_{i}" for j in range(1, 5) for i in range(7)]
    lates = [f"late{j}" for j in range(1, 5)]
    debug = [f"counted{j}" for j in range(1, 5)] + [f"event{j}" for j in range(1, 5)] if logic else []
    if logic:
        lines += ["* override pins"] + override_sources(schedule) + [""]
        analog_in = ["clk_cal", "rst_n"] + [f"dec{j}" for j in range(1, 5)] + ["calovr"] + [f"ovr{i}" for i in range(28)]
        digital_in = ["d_" + name for name in analog_in]
        analog_out = codes + lates + ["done"] + debug
        digital_out = ["d_" + name for name in analog_out]
        lines += ["* calibration logic; bridge delays set well below the XSPICE default of 1 ns",
                  ".model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
                  ".model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
                  '.model calibration d_cosim simulation="ivlng" sim_args=["mudsit_cosim.vvp"] delay=20p',
                  wrap(f"Ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] tologic"),
                  wrap(f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] calibration"),
                  wrap(f"Aout [{' '.join(digital_out)}] [{' '.join(analog_out)}] toanalog"), ""]
    else:
        lines += ["* code pins driven directly, late at the reset mask 0111 (start channel 4)"] + code_sources(schedule)
        lines += [f"Vlate{j} late{j} 0 {'{vdd}' if j < 4 else 0}" for j in range(1, 5)] + [""]
    ports = ["vdd", "0", "ck1", "ck2", "ck3", "ck4", "iref", "inp", "inn", "refp", "refn"]
    ports += [f"hold{side}{j}" for j in range(1, 5) for side in "pn"] + [f"cks{j}" for j in range(1, 5)]
    ports += ["rst_n"] + codes + lates + [f"dec{j}" for j in range(1, 5)] + ["clk_cal"]
    lines += [wrap("Xdut " + " ".join(ports) + " mudsit"), ""]
    vectors = ["i(vsup)", "v(vdd)"] + [f"v(cks{j})" for j in range(1, 5)]
    vectors += [f"v(holdp{j},holdn{j})" for j in range(1, 5)]
    vectors += [f"v(xdut.replicap{j},xdut.replican{j})" for j in range(1, 5)]
    vectors += [f"v(xdut.cclk{j})" for j in range(1, 5)] + [f"v(dec{j})" for j in range(1, 5)]
    vectors += ["v(clk_cal)"] + [f"v({name})" for name in lates + debug]
    vectors += [f"v(xdut.b{j}_{i})" for j in range(1, 5) for i in range(7)] + list(saves)
    nodes = sorted({part for vector in vectors if vector.startswith("v(") for part in vector[2:-1].split(",")})
    lines += [wrap(".save " + " ".join(f"v({node})" for node in nodes) + " i(vsup)")]
    # KLU and device bypass halve the run time here; XSPICE otherwise tightens trtol to 1 for the bridges.
    if fine:
        lines += [".options klu bypass=0 reltol=1e-4 xtrtol=7", f".tran 5p {stop:.6e} 0 5p"]
    else:
        lines += [f".options klu bypass=1 reltol={reltol:g} xtrtol=7", f".tran {step:.3e} {stop:.6e} 0 {step:.3e}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              wrap(f"wrdata {output} " + " ".join(vectors)), ".endc", ".end", ""]
    return "\n".join(lines)


# A whole-circuit operating point draws well under a milliampere. At ff, -40 C, 1.98 V ngspice's
# gmin stepping ends in a state with the sequencer's nodes near mid-rail, 0.53 A from the supply and
# the mirror's references off, which the transient then leaves over hundreds of nanoseconds. Such a
# deck takes its point by source stepping instead. Where source stepping fails too (the sampler
# deck at ff with some mismatch seeds), ngspice's transient op, started from a nodeset of 0 V on
# each buffer's output, finds the point that the delay deck of the same corner and seed finds
# directly. With the phases low each buffer's sense output is high, so its cks is low by
# construction. The run then starts from the probe's node voltages as initial conditions, because
# the operating point of its own transient took another path from the same deck and options.
# In the CI of 6c24194 the points taken drew at most 1.4 mA and the wrong ones at least 16.6 mA.
OP_CURRENT_LIMIT = 5e-3
# Each choice sets ngspice's steps by its optran command: initial iteration, gmin stepping and source
# stepping on or off, then the transient op's step and length. The first two end their transient op
# after 10 ps, so a failed point costs seconds and is refused; ngspice's own 100 ns steps for 10 us
# ran for over 13 CPU minutes on a whole-circuit deck with the logic.
# The transient ops of choices three to five each failed on a step too small on one of the ff
# sampler decks that another of them passed (seeds 1 and 4 of the model bench). The last choice
# steps no sources after its transient op, so it cannot fall into the loop that TRANSIENT_OP_STARTS
# stops.
OP_CHOICES = (("optran 1 1 1 1p 10p 0", False, False), ("optran 1 0 1 1p 10p 0", False, False),
              ("optran 1 0 1 10n 10u 0", True, True), ("optran 1 0 1 100n 10u 0", True, True),
              ("optran 1 0 1 100n 10u 0", False, True), ("optran 1 0 0 10n 10u 0", True, True))
# The run itself starts from the probe's point, and a failed start ends it at once.
RUN_OPTRAN = "optran 1 1 1 1p 10p 0"
# ngspice's constants, which 'print all' lists among the node voltages
CONSTANTS = {"boltz", "c", "e", "echarge", "false", "i", "kelvin", "no", "pi", "planck", "true", "yes"}


def buffer_nodeset(text):
    """A nodeset line holding each buffer's output low, from the names the deck uses."""
    if "\nXdut " in text:
        names = [f"xdut.cks{j}" for j in range(1, 5)]
    else:
        names = [f"cks{j}" for j in range(1, 5) if re.search(rf"\bcks{j}\b", text)]
    if not names:
        raise ValueError("the deck has no buffer outputs to hold low")
    return ".nodeset " + " ".join(f"v({name})=0" for name in names)


def operating_point_deck(text, command, nodeset=""):
    """The deck with its transient, saves and control block replaced by an operating point that
    prints the supply current and every node voltage."""
    lines, in_control, in_save = [], False, False
    for line in text.splitlines():
        if in_control:
            in_control = not line.startswith(".endc")
            continue
        if in_save and line.startswith("+"):
            continue
        in_save = line.startswith(".save")
        if line.startswith(".control"):
            in_control = True
        elif not line.startswith((".save", ".tran", ".end")):
            lines.append(line)
    if nodeset:
        lines.append(nodeset)
    return "\n".join(lines + [".control", "set num_threads=1", command, "op", "print i(vsup)", "print all", ".endc",
                              ".end", ""])


# ngspice can go on alternating failed source stepping and transient ops without end: at ff, -40 C
# the top bench's decision probe with 10 ns steps ran 74 of them in 52 minutes, where the same deck
# of another clone had needed one. A probe that starts its transient op more often is refused.
TRANSIENT_OP_STARTS = 3


def transient_op_starts(log_text):
    """How many times an ngspice log shows its transient op started."""
    return log_text.count("Transient op started")


def transient_op_final(log_text):
    """Whether the operating point is a transient one. ngspice may start source stepping from a
    transient op, and only when no stepping completes after it does the transient op stand."""
    lines = log_text.splitlines()
    started = [index for index, line in enumerate(lines) if "Transient op" in line]
    if not started:
        return False
    return not any("stepping completed" in line for line in lines[started[-1]:])


def finite_reading(name, text):
    """A value printed by ngspice, which must be a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} reads {text.strip()}") from None
    if value != value or abs(value) == float("inf"):
        raise ValueError(f"{name} reads {text.strip()}, not a finite number")
    return value


def operating_point_current(log_text, allow_transient_op=False):
    """Supply current of an operating-point run's log, in amperes; fails on a transient op or no value."""
    if transient_op_final(log_text) and not allow_transient_op:
        raise ValueError("the operating point fell back to a transient one")
    found = [line.split("=", 1)[1] for line in log_text.splitlines() if line.strip().startswith("i(vsup) =")]
    if len(found) != 1:
        raise ValueError(f"expected one supply current in the log, found {len(found)}")
    return finite_reading("supply current", found[0])


def node_voltages(log_text):
    """Node voltages of an operating-point log's 'print all', without device-internal nodes and branches."""
    voltages = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"([A-Za-z0-9_.]+) = (\S+)", line.strip())
        if match and match.group(1) not in CONSTANTS:
            voltages[match.group(1)] = finite_reading(f"node {match.group(1)}", match.group(2))
    if "vdd" not in voltages:
        raise ValueError("no node voltages in the log")
    return voltages


def xspice_nodes(text):
    """Nodes on the deck's XSPICE instances (A lines and their continuations)."""
    nodes, inside = set(), False
    for line in text.splitlines():
        if line[:1] in "Aa":
            inside = True
        elif not line.startswith("+"):
            inside = False
        if inside:
            nodes.update(token.strip("[]").lower() for token in line.lstrip("+").split()[0 if line.startswith("+") else 1:])
    return nodes


def initial_conditions(voltages):
    """Initial-condition lines that hold every node at its operating-point voltage."""
    return wrap(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in sorted(voltages.items())))


def starting_point(text, folder, name):
    """Initial conditions from the first of OP_CHOICES whose operating point draws under OP_CURRENT_LIMIT.

    Returns the initial-condition lines and the CPU seconds spent.
    """
    folder = pathlib.Path(folder)
    cpu, seen = 0.0, []
    # KLU cannot hold an initial condition on a node that only the logic's bridges touch, so the
    # bridges' nodes are left to the operating point.
    bridged = xspice_nodes(text)
    for command, held, transient in OP_CHOICES:
        probe = f"{name}_op{len(seen)}"
        label = command + (" with cks held low" if held else "")
        try:
            nodeset = buffer_nodeset(text) if held else ""
            cpu += simulate(operating_point_deck(text, command, nodeset), folder, probe, allow_transient_op=True)
            log_text = (folder / f"{probe}.log").read_text(errors="replace")
            current = operating_point_current(log_text, allow_transient_op=transient)
            voltages = {node: value for node, value in node_voltages(log_text).items() if node not in bridged}
        except (RuntimeError, ValueError) as error:
            seen.append(f"{label}: {error}")
            continue
        if abs(current) < OP_CURRENT_LIMIT:
            return initial_conditions(voltages), cpu
        seen.append(f"{label}: {current * 1e3:.1f} mA")
    raise RuntimeError(f"no operating point of {name} under {OP_CURRENT_LIMIT * 1e3:g} mA: {'; '.join(seen)}")


def with_initial(text, initial):
    """The deck with initial-condition lines before its transient or its control block, and
    RUN_OPTRAN at the head of its control block."""
    if "\n.control\n" not in text:
        raise ValueError("the deck has no control block")
    text = text.replace("\n.control\n", f"\n.control\n{RUN_OPTRAN}\n", 1)
    for marker in ("\n.tran ", "\n.control"):
        if marker in text:
            return text.replace(marker, f"\n{initial}{marker}", 1)
    raise ValueError("the deck has neither a .tran line nor a .control block")


def wrap(text, width=110):
    out, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) + 1 > width:
            out.append(line)
            line = "+"
        line += (" " if line else "") + word
    out.append(line)
    return "\n".join(out)


def simulate(text, folder, name, timeout=3600, allow_transient_op=False):
    """Run one deck in folder, with the logic beside it if the deck has it. Returns ngspice's CPU seconds.

    The CPU time is read from this ngspice process alone, so two runs may go side by side.
    """
    folder = pathlib.Path(folder)
    if "d_cosim" in text:
        if not LOGIC.exists():
            raise FileNotFoundError(f"{LOGIC} is missing: run make first")
        link = folder / "mudsit_cosim.vvp"
        # ngspice lowers the case of sim_args, so the logic is linked here under a lower-case name.
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(LOGIC)
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ)
        started = time.monotonic()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            restarts = transient_op_starts((folder / f"{name}.log").read_text(errors="replace"))
            if time.monotonic() - started > timeout or restarts > TRANSIENT_OP_STARTS:
                process.send_signal(signal.SIGKILL)
                os.wait4(process.pid, 0)
                reason = f"started its transient op {restarts} times" if restarts > TRANSIENT_OP_STARTS \
                    else f"ran over {timeout} s"
                raise RuntimeError(f"ngspice {reason} in {folder / name}.log")
            time.sleep(0.5)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = process.returncode != 0 or any(word in text for word in ("Error:", "ERROR", "Timestep too small", "aborted"))
    if failed:
        raise RuntimeError(f"ngspice failed in {folder / name}.log (exit {process.returncode})")
    # A failed operating point falls back to a transient one and can leave latches metastable.
    if transient_op_final(text) and not allow_transient_op:
        raise RuntimeError(f"the operating point did not converge in {folder / name}.log")
    return usage.ru_utime + usage.ru_stime
