"""Python entry to the real-number model: draws in, codes and residual skew out."""

import fcntl
import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model"
IMAGE = BUILD / "mudsit_model"
CHANNELS = 4
SPUR_INPUT_HZ = 240e6
SAMPLE_RATE_HZ = 1e9


class ModelError(RuntimeError):
    """The simulator failed or left no usable output."""


# Draws

def check_draw(draw):
    """Shape and finiteness of one draw; raises ValueError on anything garbled."""
    if not isinstance(draw, dict):
        raise ValueError("a draw is a dict")
    shapes = {"skew_ps": (4,), "d0_ps": (4,), "weight_ps": (4, 7), "rho_ps": (4, 3), "offset_mv": (4,)}
    for key, shape in shapes.items():
        if key not in draw:
            raise ValueError(f"draw has no {key}")
        values = np.asarray(draw[key], dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise ValueError(f"{key} must be finite numbers of shape {shape}")
    for key in ("noise_mv", "tone_mhz"):
        if key not in draw:
            raise ValueError(f"draw has no {key}")
    for key in ("noise_mv", "tone_mhz", "tone_vpp"):
        if key in draw and not (isinstance(draw[key], (int, float)) and math.isfinite(draw[key])):
            raise ValueError(f"{key} must be a finite number")
    if draw["noise_mv"] < 0 or draw["tone_mhz"] < 0 or draw.get("tone_vpp", 0.8) < 0:
        raise ValueError("noise, tone frequency and amplitude cannot be negative")
    for order, level in (draw.get("harmonics_dbc") or {}).items():
        if not 2 <= int(order) <= 7 or not math.isfinite(level):
            raise ValueError(f"harmonic {order} at {level} dBc: orders 2 to 7, finite levels")
    if "phase" in draw and not (isinstance(draw["phase"], (int, float)) and math.isfinite(draw["phase"])):
        raise ValueError("phase must be a finite number of cycles")
    codes = draw.get("override_codes")
    if codes is not None and (len(codes) != 4 or any(not 0 <= int(code) <= 127 for code in codes)):
        raise ValueError("override_codes must be four codes 0 to 127")


def plain(draw):
    """The draw as JSON data, numpy values included."""
    return json.loads(json.dumps(draw, default=lambda value: np.asarray(value).tolist()))


# Measurements

def timing_spur_dbc(instants_ps, input_hz=SPUR_INPUT_HZ, rate_hz=SAMPLE_RATE_HZ):
    """Worst interleaving spur of a sine at input_hz sampled with these instant errors, in dBc.

    Channel j samples at n T + delta_j. The samples are the input tone times a sequence of period
    four, whose DFT terms k = 1, 2, 3 land at input_hz + k rate_hz / 4, each its own spur.
    """
    delta = np.asarray(instants_ps, dtype=float)
    if delta.shape != (CHANNELS,) or not np.all(np.isfinite(delta)):
        raise ValueError("four finite instants are needed")
    if not (input_hz > 0 and rate_hz > 0):
        raise ValueError("input and sample rate must be positive")
    gains = np.exp(2j * np.pi * input_hz * (delta - delta.mean()) * 1e-12)
    terms = np.fft.fft(gains) / CHANNELS
    spurs = np.abs(terms[1:]) / np.abs(terms[0])
    worst = spurs.max()
    return -math.inf if worst == 0 else 20 * math.log10(worst)


# Simulator sessions

def build():
    """Build the Verilator image once; concurrent benches wait on one lock."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
        if done.returncode != 0 or not IMAGE.exists():
            raise ModelError(f"model build failed: {(done.stdout + done.stderr)[-3000:]}")
    return IMAGE


def session(test, work, workdir, module="driver"):
    """Run one cocotb test of the model on a job, and return what it wrote."""
    from cocotb_tools.runner import get_runner

    build()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / f"{test}_job.json"
    output = workdir / f"{test}_output.json"
    results_xml = workdir / f"{test}_results.xml"
    for stale in (output, results_xml):
        stale.unlink(missing_ok=True)
    job_path.write_text(json.dumps(dict(work, output=str(output))))

    runner = get_runner("verilator")
    environment = {"MUDSIT_MODEL_JOB": str(job_path)}
    # The runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(ROOT / "model")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    log = workdir / f"{test}.log"
    try:
        runner.test(test_module=module, testcase=test, hdl_toplevel="mudsit_model",
                    hdl_toplevel_lang="verilog", build_dir=BUILD, test_dir=workdir,
                    results_xml=str(results_xml), extra_env=environment, log_file=log)
    except (SystemExit, subprocess.CalledProcessError, RuntimeError) as error:
        raise ModelError(f"model session {test} failed: {error}") from error
    if not results_xml.exists():
        raise ModelError(f"model session {test} left no results; see {log}")
    cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    verdicts = [(case.get("name"), case.find("failure") is None and case.find("error") is None)
                for case in cases]
    if not verdicts or not all(passed for _, passed in verdicts):
        raise ModelError(f"model session {test} failed: {verdicts}; see {log}")
    if not output.exists():
        raise ModelError(f"model session {test} wrote no output; see {log}")
    return json.loads(output.read_text())


def run(draws, frames=2**21, measure_frames=2**20, workdir="build/model/run", seed=1):
    """Simulate every draw from reset for frames frames, measuring the last measure_frames.

    Each result has the final codes, skew_rms_ps and spur_dbc of the measured frames,
    mean_instant_ps (time-averaged signal instants about their mean) and settled_frame, the first
    frame from reset release after which no code lay more than one LSB from its final value, or
    None when that frame falls inside the measured frames.
    """
    draws = [plain(draw) for draw in draws]
    for draw in draws:
        check_draw(draw)
    if not draws:
        raise ValueError("no draws")
    if not 0 < measure_frames <= frames:
        raise ValueError("measure_frames must lie between 1 and frames")
    work = {"draws": draws, "frames": int(frames), "measure_frames": int(measure_frames), "seed": int(seed)}
    results = session("draws", work, workdir)
    if not isinstance(results, list) or len(results) != len(draws):
        raise ModelError("the model returned a different number of results than draws")
    for result in results:
        if result["measured_frames"] != measure_frames or result["frames"] != frames:
            raise ModelError(f"the model measured {result['measured_frames']} of {result['frames']} frames")
        if result["skew_rms_ps"] is None or not math.isfinite(result["skew_rms_ps"]):
            raise ModelError("the model gave no residual skew")
        result["spur_dbc"] = timing_spur_dbc(result["mean_instant_ps"])
        if result["settled_frame"] > frames - measure_frames:
            result["settled_frame"] = None
    return results


def delay_table(draw, workdir="build/model/delay"):
    """Signal instant delay d0 + sum b w of every channel at every code, [4][128] in ps."""
    draw = plain(draw)
    check_draw(draw)
    table = session("delays", {"draws": [draw], "seed": 1}, workdir)
    values = np.asarray(table, dtype=float)
    if values.shape != (CHANNELS, 128) or not np.all(np.isfinite(values)):
        raise ModelError("the model's delay table is incomplete")
    return values.tolist()
