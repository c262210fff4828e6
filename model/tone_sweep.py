#!/usr/bin/env python3
"""Model runs across the reference tone band and with bad tones, printed as a table."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import simulate  # noqa: E402

SWEEP_MHZ = [226.0125, 227.0125, 228.0125, 230.0325, 232.0125, 234.0125, 236.0125, 238.0125,
             240.0125, 241.0125, 242.0125]
BAD = {
    "tone absent": {"tone_vpp": 0.0},
    "230 MHz exactly, synchronous": {"tone_mhz": 230.0},
    "250 MHz, out of band": {"tone_mhz": 250.0},
}


def main():
    rows = simulate.session("tones", {"sweep_mhz": SWEEP_MHZ, "bad": BAD},
                            ROOT / "build" / "model" / "tones", module="tone_checks")
    if len(rows) != len(SWEEP_MHZ) + 2 * len(BAD):
        raise SystemExit("the tone runs returned too few rows")
    print("Bench skews +25, -25, +10, -10 ps, typical channel, 2^21 frames a case, residual over the "
          "last 2^20; a bad tone runs 2^21 frames from reset and the good tone follows without one.")
    print("| Case | Residual (ps rms) | Final codes | Codes over the run | Largest step an edge | Settled at frame |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        settled = row["settled_frame"]
        settled = "not settled" if settled > 2**21 - 2**20 else str(settled)
        span = ", ".join(f"{low}-{high}" for low, high in zip(row["code_lowest"], row["code_highest"]))
        print(f"| {row['case']} | {row['skew_rms_ps']:.2f} | {row['codes']} | {span} | "
              f"{max(row['code_jump'])} | {settled} |")


if __name__ == "__main__":
    main()
