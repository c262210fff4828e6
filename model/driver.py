"""cocotb side of the model: loads draws into mudsit_model and runs them in frame segments."""

import json
import math
import os
import time

import cocotb
from cocotb.triggers import FallingEdge, Timer

CHANNELS = 4
HARMONIC_ORDERS = range(2, 8)


def fixed(value, scale, name):
    number = round(float(value) * scale)
    if not math.isfinite(float(value)) or abs(number) >= 2**31:
        raise ValueError(f"{name} = {value} is out of the model's range")
    return number


def signed(handle):
    return handle.value.to_signed()


class Model:
    """Handles of one mudsit_model instance."""

    def __init__(self, dut):
        self.dut = dut

    def load(self, draw, seed):
        dut = self.dut
        for j in range(CHANNELS):
            dut.skew_fs[j].value = fixed(draw["skew_ps"][j], 1e3, "skew_ps")
            dut.d0_fs[j].value = fixed(draw["d0_ps"][j], 1e3, "d0_ps")
            dut.offset_uv[j].value = fixed(draw["offset_mv"][j], 1e3, "offset_mv")
            for i in range(7):
                dut.weight_fs[7 * j + i].value = fixed(draw["weight_ps"][j][i], 1e3, "weight_ps")
            for k in range(3):
                dut.rho_fs[3 * j + k].value = fixed(draw["rho_ps"][j][k], 1e3, "rho_ps")
        harmonics = {int(order): level for order, level in (draw.get("harmonics_dbc") or {}).items()}
        for order in range(8):
            level = harmonics.pop(order, None)
            dut.harmonic_ppb[order].value = 0 if level is None else fixed(10 ** (level / 20), 1e9, "harmonics_dbc")
        if harmonics:
            raise ValueError(f"harmonic orders {sorted(harmonics)} outside 2 to 7")
        dut.noise_uv.value = fixed(draw["noise_mv"], 1e3, "noise_mv")
        dut.tone_hz.value = fixed(draw["tone_mhz"], 1e6, "tone_mhz")
        dut.tone_uv.value = fixed(draw.get("tone_vpp", 0.8), 1e6, "tone_vpp")
        dut.seed.value = int(seed)
        dut.phase_ppb.value = -1 if draw.get("phase") is None else fixed(draw["phase"] % 1.0, 1e9, "phase")
        dut.log_blocks.value = int(bool(draw.get("log_blocks", False)))
        dut.start_draw.value = 1

    async def segment(self, frames, clear=False, measure_from=None):
        """Run frames frames; clear restarts the frame count and the statistics."""
        dut = self.dut
        if frames <= 0:
            raise ValueError("a segment needs at least one frame")
        dut.run_frames.value = int(frames)
        if measure_from is not None:
            dut.measure_from.value = int(measure_from)
        dut.clear.value = int(clear)
        dut.busy.value = 1
        await FallingEdge(dut.busy)

    def override(self, codes):
        """Codes [4] through the override pins, or None to release them."""
        if codes is None:
            self.dut.cal_ovr.value = 0
            return
        if len(codes) != CHANNELS or any(not 0 <= int(code) <= 127 for code in codes):
            raise ValueError(f"override codes {codes} are not four codes 0 to 127")
        self.dut.code_ovr.value = sum(int(code) << (7 * j) for j, code in enumerate(codes))
        self.dut.cal_ovr.value = 1

    def reset(self, asserted):
        self.dut.rst_n.value = 0 if asserted else 1

    def codes(self):
        return [int(self.dut.code_now[j].value) for j in range(CHANNELS)]

    def delays_ps(self):
        return [signed(self.dut.delay_as[j]) * 1e-6 for j in range(CHANNELS)]

    def results(self, frames):
        dut = self.dut
        measured = int(dut.measured_frames.value)
        settled = signed(dut.settled_frame)
        return {
            "codes": self.codes(),
            "skew_rms_ps": signed(dut.skew_rms_as) * 1e-6 if measured else None,
            "mean_instant_ps": [signed(dut.mean_instant_as[j]) * 1e-6 for j in range(CHANNELS)],
            "settled_frame": settled,
            "measured_frames": measured,
            "frames": int(dut.frame.value),
            "cal_done": int(dut.done_now.value),
            "pair_counted": [int(dut.pair_counted[p].value) for p in range(CHANNELS)],
            "pair_events": [int(dut.pair_events[p].value) for p in range(CHANNELS)],
            "code_lowest": [int(dut.code_lowest[j].value) for j in range(CHANNELS)],
            "code_highest": [int(dut.code_highest[j].value) for j in range(CHANNELS)],
            "code_jump": [int(dut.code_jump[j].value) for j in range(CHANNELS)],
        }

    async def start(self, draw, seed, reset_frames=4):
        """Reset the logic, then restart the frame count at its release."""
        self.load(draw, seed)
        self.reset(True)
        self.override(draw.get("override_codes"))
        await self.segment(reset_frames, clear=True)
        self.reset(False)


def job():
    path = os.environ.get("MUDSIT_MODEL_JOB")
    if not path:
        raise RuntimeError("MUDSIT_MODEL_JOB is not set")
    with open(path) as handle:
        return path, json.load(handle)


def write_results(path, results):
    with open(path + ".partial", "w") as handle:
        json.dump(results, handle)
    os.replace(path + ".partial", path)


@cocotb.test()
async def draws(dut):
    """Every draw from reset: settle, then measure the last frames."""
    path, work = job()
    model = Model(dut)
    await Timer(1, "ns")
    results = []
    for index, draw in enumerate(work["draws"]):
        started = time.process_time()
        await model.start(draw, work["seed"] * 1000003 + index)
        await model.segment(work["frames"], clear=True, measure_from=work["frames"] - work["measure_frames"])
        result = model.results(work["frames"])
        result["cpu_s"] = time.process_time() - started
        results.append(result)
    write_results(work["output"], results)


@cocotb.test()
async def events(dut):
    """Pair events of each draw over its frames from the logic's first counted frame."""
    path, work = job()
    model = Model(dut)
    await Timer(1, "ns")
    results = []
    for index, draw in enumerate(work["draws"]):
        await model.start(draw, work["seed"] + index)
        # The logic counts from the third edge after reset release
        await model.segment(2, clear=True)
        await model.segment(work["frames"], clear=True, measure_from=0)
        results.append(model.results(work["frames"]))
    write_results(work["output"], results)


@cocotb.test()
async def delays(dut):
    """Signal instant delay of every channel at every code, set through the override."""
    path, work = job()
    model = Model(dut)
    await Timer(1, "ns")
    await model.start(work["draws"][0], work["seed"])
    table = [[None] * 128 for _ in range(CHANNELS)]
    for code in range(128):
        model.override([code] * CHANNELS)
        # The override passes two synchroniser stages and an agreement check
        await model.segment(6, clear=True)
        if model.codes() != [code] * CHANNELS:
            raise RuntimeError(f"override code {code} did not reach the code register: {model.codes()}")
        for j, delay in enumerate(model.delays_ps()):
            table[j][code] = delay
    write_results(work["output"], table)
