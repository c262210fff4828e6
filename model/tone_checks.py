"""Reference tone cases of the model: a sweep across the band, and bad tones followed by a good one."""

import cocotb
from cocotb.triggers import Timer

from driver import Model, job, write_results
from logic_checks import nominal

FRAMES = 2**21
MEASURED = 2**20
SKEWS = [25.0, -25.0, 10.0, -10.0]


def summary(result):
    return {key: result[key] for key in ("codes", "skew_rms_ps", "settled_frame", "code_lowest",
                                         "code_highest", "code_jump", "measured_frames")}


@cocotb.test()
async def tones(dut):
    path, work = job()
    model = Model(dut)
    await Timer(1, "ns")
    rows = []

    # Sweep across the band, each from reset
    for index, tone_mhz in enumerate(work["sweep_mhz"]):
        await model.start(nominal(skew_ps=SKEWS, tone_mhz=tone_mhz), 100 + index)
        await model.segment(FRAMES, clear=True, measure_from=FRAMES - MEASURED)
        rows.append({"case": f"sweep {tone_mhz:.4f} MHz", **summary(model.results(FRAMES))})

    # A bad tone from reset, then the good tone without a reset
    for index, (name, changes) in enumerate(work["bad"].items()):
        await model.start(nominal(skew_ps=SKEWS, **changes), 200 + index)
        await model.segment(FRAMES, clear=True, measure_from=FRAMES - MEASURED)
        rows.append({"case": f"{name}", **summary(model.results(FRAMES))})
        model.load(nominal(skew_ps=SKEWS), 300 + index)
        await model.segment(FRAMES, clear=True, measure_from=FRAMES - MEASURED)
        rows.append({"case": f"{name}, then 230.0325 MHz", **summary(model.results(FRAMES))})

    write_results(work["output"], rows)
