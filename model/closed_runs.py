"""The drift and cold-start runs: pll_ctrl in Icarus around the plant, as cocotb tests."""

import json
import os

import cocotb

from model import harness
from model import params as parameters

RAMP_S = 2e-3      # -40 to 125 C, and as long again back
TAIL_S = 0.4e-3    # held at -40 C after the ramp
COLD_C, HOT_C = -40.0, 125.0
LOCK_LIMIT = 4000  # reference cycles from reset release
LOCKED_TAIL = 200  # reference cycles run on after the lock flag, to find where the phase settled
BOUND_S = 300e-12  # a feedback edge within this of its reference edge counts as settled
HELD_EDGES = 20    # settled edges that must follow one another up to the end of the run
WAIT, SEARCH, CHECK, ACQUIRE = 1, 2, 3, 4  # pll_ctrl's state codes


class Watch:
    """Slips, lock losses, code steps and phase error, cycle by cycle from lock.

    A slip is a feedback edge that does not land one reference period after the one before it,
    each edge being placed at its nearest reference edge. A code step begins where the code
    leaves the value that it last held for SETTLED cycles, which a soft step's dither never does.
    """

    SETTLED = 64

    def __init__(self, period):
        self.period = period
        self.last_index = None
        self.slips = 0
        self.lock_losses = 0
        self.was_locked = True
        self.steps = []          # cycles at which a code step began
        self.settled = None
        self.in_step = False
        self.run_code = None
        self.run_length = 0
        self.errors = []         # (cycle, largest |error| in that cycle)

    def __call__(self, record, start):
        for edge in record.edges:
            index = round((start + edge) / self.period)
            if self.last_index is not None:
                self.slips += abs(index - self.last_index - 1)
            self.last_index = index
        if self.was_locked and not record.lock:
            self.lock_losses += 1
        self.was_locked = record.lock

        if record.code == self.run_code:
            self.run_length += 1
        else:
            self.run_code, self.run_length = record.code, 1
        if self.settled is None:
            self.settled = record.code
        elif record.code != self.settled and not self.in_step:
            self.steps.append(record.cycle)
            self.in_step = True
        if self.run_length >= self.SETTLED:
            self.settled = self.run_code
            self.in_step = False
        if record.errors:
            self.errors.append((record.cycle, max(abs(error) for error in record.errors)))

    def peak_after_steps(self, window):
        peaks = [error for cycle, error in self.errors if any(step <= cycle <= step + window for step in self.steps)]
        return max(peaks) if peaks else None


# COLD START
def settled_at(history, period):
    """Reference cycle of the first edge of the final run of settled feedback edges, or None.

    The run must hold at least HELD_EDGES edges and last to the end of the history, and a cycle
    whose feedback edge fell into its neighbour breaks nothing.
    """
    first, count = None, 0
    for record in history:
        if not record.cp_en or record.hold:
            first, count = None, 0
            continue
        for edge, error in zip(record.edges, record.errors):
            if abs(error) > BOUND_S:
                first, count = None, 0
            else:
                if first is None:
                    first = round((record.cycle * period + edge) / period)
                count += 1
    return first if count >= HELD_EDGES else None


def cold_start_parts(history, period):
    """Where the cold start's reference cycles go, and the acquisition's start at the hand-over.

    The bias wait, search and range check are the cycles spent in those states. The hand-over
    covers the settling cycles of the acquisition state up to the edge that releases the loop.
    From there the acquisition runs to where the phase error settles and the lock count to the
    lock flag, and the later of the two ends the cold start.
    """
    states = [record.state for record in history]
    hand_over = next((r for r in history if r.cp_en), None)
    flag = next((r.cycle for r in history if r.lock), None)
    parts = {"wait": states.count(WAIT), "search": states.count(SEARCH), "check": states.count(CHECK)}
    if hand_over is None:
        return {**parts, "locked_cycle": None}
    entered = next(r.cycle for r in history if r.state == ACQUIRE)
    settled = settled_at(history, period)
    before = history[history.index(hand_over) - 1]
    first_error = next((r.errors[0] for r in history if r.cycle >= hand_over.cycle and r.errors), None)
    after = [abs(error) for r in history if r.cycle >= hand_over.cycle for error in r.errors]
    parts.update({
        "hand_over": hand_over.cycle - entered,
        "hand_over_cycle": hand_over.cycle,
        "acquisition": None if settled is None else settled - hand_over.cycle,
        "lock_count": None if flag is None else flag - hand_over.cycle,
        "frequency_error": before.frequency / (hand_over.n / period) - 1.0,
        "first_error_s": first_error,
        "peak_error_s": max(after, default=None),
        "flag_cycle": flag,
        "settled_cycle": settled,
        "locked_cycle": None if flag is None or settled is None else max(flag, settled),
    })
    return parts


def write_result(result):
    with open(os.environ["CLOSED_RESULT"], "w") as handle:
        json.dump(result, handle)


async def lock_from_reset(h, half_n):
    if half_n != 8:
        await h.write(1, half_n)
    record = await h.run(LOCK_LIMIT, until=lambda r: r.lock)
    return record.cycle if record.lock else None


@cocotb.test()
async def cold_start(dut):
    params = parameters.load(os.environ["CLOSED_PARAMS"])
    h = harness.Harness(dut, params)
    await h.reset(ring_phase=0.37)
    # Cycle 0 is the first reference edge after the release of rst_n.
    flagged = await lock_from_reset(h, 8)
    if flagged is not None:
        await h.run(LOCKED_TAIL)
    parts = cold_start_parts(h.history, 1.0 / params["reference_hz"])
    locked = parts["locked_cycle"]
    write_result({**parts, "code": h.history[-1].code,
                  "lock_us": None if locked is None else locked / params["reference_hz"] * 1e6})


@cocotb.test()
async def drift(dut):
    params = parameters.load(os.environ["CLOSED_PARAMS"])
    half_n = int(os.environ["CLOSED_N"]) // 2
    h = harness.Harness(dut, params)
    await h.reset(ring_phase=0.37, temp_c=COLD_C)
    locked_at = await lock_from_reset(h, half_n)
    if locked_at is None:
        write_result({"locked": False})
        return
    await h.run(200)

    period = 1.0 / params["reference_hz"]
    ramp = round(RAMP_S / period)
    tail = round(TAIL_S / period)
    first = h.cycle
    watch = Watch(period)
    peak_vctrl = [h.history[-1].vctrl] * 2

    def follow(record):
        elapsed = record.cycle - first
        share = elapsed / ramp
        h.plant.temp_c = COLD_C + (HOT_C - COLD_C) * (share if share <= 1 else max(0.0, 2 - share))
        watch(record, (record.cycle - first) * period)
        peak_vctrl[0] = min(peak_vctrl[0], record.vctrl)
        peak_vctrl[1] = max(peak_vctrl[1], record.vctrl)

    h.keep = False
    h.on_cycle = follow
    await h.run(2 * ramp + tail)
    status = await h.read(4)
    peak = watch.peak_after_steps(ramp)
    write_result({"locked": True, "lock_cycle": locked_at, "slips": watch.slips, "lock_losses": watch.lock_losses,
                  "lol": status >> 1 & 1, "steps": len(watch.steps), "peak_error_s": peak,
                  "peak_error_all_s": max((error for _, error in watch.errors), default=None),
                  "vctrl_range_v": peak_vctrl, "cycles": 2 * ramp + tail})
