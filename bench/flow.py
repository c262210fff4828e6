#!/usr/bin/env python3
"""Flow bench: mudsit_cal through the stock OpenROAD flow, with routing violations and slack."""

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
PLATFORM_PATH = pathlib.Path("sky130hd") / "mudsit_cal" / "base"

# Two threads keep the bench within its share when signoff runs eight benches side by side
CORES = 2

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def route_violations(metrics):
    """Detailed-routing DRC violations plus antenna nets, from the route step's metrics."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ValueError(f"route metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"route metric {key} is {value!r}, not a count")
        total += value
    return total


def read_route_violations(path):
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read route metrics {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ValueError(f"route metrics {path} are not a table")
    return route_violations(metrics)


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, number in SLACK.findall(text):
        if kind in found:
            raise ValueError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(number)
        except ValueError as error:
            raise ValueError(f"worst {kind} slack {number!r} is not a number") from error
    missing = {"max", "min"} - set(found)
    if missing:
        raise ValueError(f"report lacks the worst {' and '.join(sorted(missing))} slack")
    for kind, value in found.items():
        if value != value or abs(value) > 1e6:
            raise ValueError(f"worst {kind} slack {value} is not a timed path")
    return found["max"], found["min"]


def read_corner_slacks(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read timing report {path}: {error}") from error
    return corner_slacks(text)


def worst_slacks(slacks):
    """Worst setup and hold over the corners, each given as (setup, hold)."""
    missing = set(CORNERS) - set(slacks)
    if missing:
        raise ValueError(f"no timing at the {' and '.join(sorted(missing))} corner")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def make(work, log, *arguments, timeout):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *arguments]
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text()[-2000:]
        sys.exit(f"{' '.join(arguments)} failed with {done.returncode}, see {log}:\n{tail}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set: run this bench through signoff"))
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    work = folder.resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make(work, folder / "flow.log", "finish", timeout=1500)

    # One session a corner, because one session with both mixes their clock latencies
    for corner in CORNERS:
        make(work, folder / f"timing_{corner}.log", "run", f"RUN_SCRIPT={TIMING}",
             f"RUN_LOG_NAME_STEM=timing_{corner}", f"MUDSIT_CORNER={corner}", timeout=300)

    try:
        violations = read_route_violations(work / "logs" / PLATFORM_PATH / "5_2_route.json")
        slacks = {corner: read_corner_slacks(work / "reports" / PLATFORM_PATH / f"mudsit_timing_{corner}.rpt")
                  for corner in CORNERS}
        setup, hold = worst_slacks(slacks)
    except ValueError as error:
        sys.exit(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
