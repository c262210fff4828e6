#!/usr/bin/env python3
"""Logic bench: the reset test of mudsit_cal in Icarus, and the self-checking runs in the model."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "tb_mudsit_cal_reset.sv", ROOT / "rtl" / "mudsit_cal.sv"]
sys.path.insert(0, str(ROOT))

from model import simulate  # noqa: E402


def reset_test(folder):
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_mudsit_cal_reset", "-o", str(image), *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(done.stdout)
    if done.returncode != 0:
        sys.exit(f"vvp exited with {done.returncode}: {done.stderr[-1000:]}")
    found = dict(re.findall(r"(?m)^(checks|failures|unknown_outputs) = (\d+)$", done.stdout))
    if set(found) != {"checks", "failures", "unknown_outputs"} or int(found["checks"]) == 0:
        sys.exit("the reset test did not print its checks, failures and unknown outputs")
    return {name: int(value) for name, value in found.items()}


def model_checks(folder):
    rows = simulate.session("checks", {"seed": 1}, folder / "model", module="logic_checks")
    checks = [row for row in rows if row["name"] != "cpu_s"]
    if not checks or any(set(row) != {"name", "passed", "detail"} for row in rows):
        sys.exit("the model checks returned no usable rows")
    cpu = next((row["detail"] for row in rows if row["name"] == "cpu_s"), "unknown")
    return checks, cpu


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set: run this bench through signoff"))
    reset = reset_test(folder)
    try:
        checks, cpu = model_checks(folder)
    except simulate.ModelError as error:
        sys.exit(f"the model did not run: {error}")

    for row in checks:
        print(f"{'pass' if row['passed'] else 'FAIL'}  {row['name']}: {row['detail']}")
    failures = sum(not row["passed"] for row in checks) + reset["failures"]
    print(f"model_checks = {len(checks)}")
    print(f"model_cpu_s = {cpu}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"reset_failures = {reset['failures']}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
