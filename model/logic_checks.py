"""Self-checking runs of mudsit_cal inside the model, for the logic bench."""

import time

import cocotb
from cocotb.triggers import Timer

from driver import Model, job, write_results

FRAMES = 2**21
MEASURED = 2**20
SETTLE_LIMIT = 2**20
SKEW_LIMIT_PS = 3.0
# One picosecond of interval moves a pair's events by 2 f_ref per counted frame
PAIR_TOLERANCE_PS = 1.0


def nominal(**changes):
    """Typical channel: binary bank of 1.1 ps steps, a few ps of d0 spread, small rho and offsets."""
    draw = {
        "skew_ps": [0.0, 0.0, 0.0, 0.0],
        "d0_ps": [1.0, -2.0, 2.0, -1.0],
        "weight_ps": [[1.1 * 2**bit for bit in range(7)] for _ in range(4)],
        "rho_ps": [[0.5, 0.3, 0.1], [-0.4, -0.2, 0.0], [0.3, 0.4, 0.6], [0.0, -0.1, -0.3]],
        "offset_mv": [3.0, -4.0, 2.0, -1.0],
        "noise_mv": 1.0,
        "tone_mhz": 230.0325,
    }
    draw.update(changes)
    return draw


class Checks:
    def __init__(self):
        self.rows = []

    def check(self, name, passed, detail):
        self.rows.append({"name": name, "passed": bool(passed), "detail": detail})


async def settle(model, draw, seed, frames=FRAMES, measured=MEASURED):
    await model.start(draw, seed)
    await model.segment(frames, clear=True, measure_from=frames - measured)
    return model.results(frames)


def settled_by(result, frames, measured):
    settled = result["settled_frame"]
    return settled if settled <= frames - measured else None


@cocotb.test()
async def checks(dut):
    path, work = job()
    model = Model(dut)
    found = Checks()
    started = time.process_time()
    await Timer(1, "ns")

    # Settling from both skew sets; a late channel must end below mid-scale
    for index, skews in enumerate(([25.0, -25.0, 10.0, -10.0], [25.0, -25.0, -25.0, -25.0])):
        result = await settle(model, nominal(skew_ps=skews), 11 + index)
        settled = settled_by(result, FRAMES, MEASURED)
        label = "settle " + ", ".join(f"{skew:+.0f}" for skew in skews)
        found.check(f"{label}: residual", result["skew_rms_ps"] < SKEW_LIMIT_PS,
                    f"{result['skew_rms_ps']:.3f} ps rms, codes {result['codes']}")
        found.check(f"{label}: settled", settled is not None and settled <= SETTLE_LIMIT,
                    f"settled at frame {settled}")
        found.check(f"{label}: sign", result["codes"][0] < 64 < result["codes"][1],
                    f"channel 1 (late) at {result['codes'][0]}, channel 2 (early) at {result['codes'][1]}")
        found.check(f"{label}: mean", abs(sum(result["codes"]) - 256) <= 4,
                    f"code sum {sum(result['codes'])}")

    # Clamping at both ends without a wrap
    for index, skew in enumerate((200.0, -200.0)):
        result = await settle(model, nominal(skew_ps=[skew, 0.0, 0.0, 0.0]), 21 + index)
        if skew > 0:
            ends = result["code_lowest"][0] == 0 and max(result["code_highest"][1:]) == 127
        else:
            ends = result["code_highest"][0] == 127 and min(result["code_lowest"][1:]) == 0
        found.check(f"clamp {skew:+.0f} ps: ends", ends,
                    f"codes {result['codes']}, from {result['code_lowest']} to {result['code_highest']}")
        found.check(f"clamp {skew:+.0f} ps: no wrap", max(result["code_jump"]) <= 1,
                    f"largest code change in one frame {max(result['code_jump'])}")

    # Common shift off an end: with the mean at 64 channel 1 would need a code near -11
    result = await settle(model, nominal(skew_ps=[110.0, 0.0, 0.0, 0.0]), 31)
    codes = result["codes"]
    found.check("shift off the low end", codes[0] <= 1 and sum(codes) > 260 and max(codes) < 127
                and result["skew_rms_ps"] < SKEW_LIMIT_PS,
                f"codes {codes}, residual {result['skew_rms_ps']:.3f} ps")

    # Override takes the codes, freezes the search and leaves its codes on release
    draw = nominal(skew_ps=[25.0, -25.0, 10.0, -10.0])
    before = await settle(model, draw, 41)
    forced = [10, 100, 127, 0]
    model.override(forced)
    await model.segment(8, clear=True)
    taken = model.codes()
    await model.segment(2**16, clear=True)
    frozen = model.results(2**16)
    model.override(None)
    await model.segment(4, clear=True)
    released = model.codes()
    await model.segment(FRAMES, clear=True, measure_from=FRAMES - MEASURED)
    after = model.results(FRAMES)
    found.check("override taken", taken == forced, f"codes {taken} after 8 frames")
    found.check("override freezes the search",
                frozen["code_lowest"] == forced and frozen["code_highest"] == forced,
                f"codes from {frozen['code_lowest']} to {frozen['code_highest']}")
    found.check("override released without a jump", released == forced, f"codes {released}")
    # The search keeps the override's mean, so only the codes about their mean return
    spread_after = [4 * code - sum(after["codes"]) for code in after["codes"]]
    spread_before = [4 * code - sum(before["codes"]) for code in before["codes"]]
    found.check("search resumes after release",
                after["skew_rms_ps"] < SKEW_LIMIT_PS
                and all(abs(a - b) <= 4 * 3 for a, b in zip(spread_after, spread_before)),
                f"codes {after['codes']} against {before['codes']} before, "
                f"residual {after['skew_rms_ps']:.3f} ps")

    # Reset in mid-run returns the codes and the schedule, and the search starts again
    model.reset(True)
    await model.segment(3, clear=True)
    reset_codes = model.codes()
    late = int(dut.late.value)
    model.reset(False)
    await model.segment(FRAMES, clear=True, measure_from=FRAMES - MEASURED)
    again = model.results(FRAMES)
    found.check("reset in mid-run", reset_codes == [64] * 4 and late == 0b0111,
                f"codes {reset_codes}, late {late:04b}")
    found.check("settles again after reset", again["skew_rms_ps"] < SKEW_LIMIT_PS
                and settled_by(again, FRAMES, MEASURED) is not None,
                f"residual {again['skew_rms_ps']:.3f} ps, codes {again['codes']}")

    # Every counted ZCD2 difference spans 32 ns: equal pair counts at zero skew
    quiet = nominal(d0_ps=[0.0] * 4, rho_ps=[[0.0] * 3] * 4, offset_mv=[0.0] * 4, noise_mv=0.0,
                    override_codes=[64] * 4)
    await model.start(quiet, 51)
    # The logic counts from the third edge after reset release, so whole rotations start there
    await model.segment(2, clear=True)
    await model.segment(2**20, clear=True, measure_from=0)
    counts = model.results(2**20)
    counted, events = counts["pair_counted"], counts["pair_events"]
    tolerance = PAIR_TOLERANCE_PS * 1e-12 * 2 * quiet["tone_mhz"] * 1e6 * counted[0]
    found.check("pairs counted equally", len(set(counted)) == 1 and counted[0] > 0,
                f"counted frames {counted}")
    found.check("pair events equal at zero skew", max(events) - min(events) <= tolerance,
                f"events {events}, allowed spread {tolerance:.0f}")

    found.rows.append({"name": "cpu_s", "passed": True, "detail": f"{time.process_time() - started:.1f}"})
    write_results(work["output"], found.rows)
