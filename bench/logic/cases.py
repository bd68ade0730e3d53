import json
import os
from pathlib import Path

import cocotb

from model import harness
from model import params as parameters

CTRL, DIVIDE, PUMP, CODE, STATUS, RAMP = range(6)
OFF, WAIT, SEARCH, CHECK, ACQUIRE, TRACK, MANUAL = range(7)
SPEEDS = (0.7, 0.85, 1.0, 1.15, 1.35)
PHASES = (0.0, 0.37, 0.71)


# RESULTS
# Each case adds one line to the results file, so that a crash leaves the cases run so far.
def params():
    return parameters.load(os.environ["LOGIC_PARAMS"])


# The tracking cases take the ring at the file's own temperature and give it the made-up spread,
# so that the steps' direction and number do not hang on the fitted ring's temperature drift.
def spread_params():
    loaded = params()
    return harness.with_spread(harness.at_temperature(loaded, loaded["temp_c"]),
                               json.loads(Path(os.environ["LOGIC_SPREAD"]).read_text()))


def report(dut, name, ok, detail=""):
    with open(os.environ["LOGIC_RESULTS"], "a") as handle:
        handle.write(json.dumps({"name": name, "ok": bool(ok), "detail": detail}) + "\n")
    dut._log.info(f"{'pass' if ok else 'FAIL'}: {name} {detail}")


def status(value):
    return {"lock": value & 1, "lol": value >> 1 & 1, "cal_err": value >> 2 & 1, "at_limit": value >> 3 & 1,
            "state": value >> 4 & 7}


def inside(record, window):
    half = window["hysteresis"] / 2
    return window["vlo"] + half < record.vctrl < window["vhi"] - half


async def start(h, plant_params, half_n=8, phase=0.0, ctrl=None, temp_c=None):
    await h.reset(plant_params, ring_phase=phase, temp_c=temp_c)
    if ctrl is not None:
        await h.write(CTRL, ctrl)
    if half_n != 8:
        await h.write(DIVIDE, half_n)


async def settle(h, limit=1500):
    """Runs to lock, then 100 cycles more; returns the cycle of lock (None without it) and the last record."""
    record = await h.run(limit, until=lambda r: r.lock)
    if not record.lock:
        return None, record
    locked_at = record.cycle
    record = await h.run(100, until=lambda r: not r.lock)
    return locked_at, record


def released_at(history):
    for index in range(1, len(history)):
        if history[index].cp_en and not history[index - 1].cp_en:
            return history[index].cycle
    return None


# R1: SEARCH OVER N, RING SPEED AND START PHASE
@cocotb.test()
async def search(dut):
    typical = params()
    window = typical["window_v"]
    h = harness.Harness(dut, typical)
    for half_n in range(4, 9):
        for speed in SPEEDS:
            for phase in PHASES:
                name = f"R1 N={2 * half_n} speed={speed:.2f} phase={phase:.2f}"
                await start(h, harness.scaled(typical, speed), half_n, phase)
                locked_at, record = await settle(h)
                flags = status(await h.read(STATUS))
                ok = locked_at is not None and record.lock and inside(record, window) and not flags["cal_err"]
                detail = (f"code {record.code} band {record.band} vctrl {record.vctrl:.3f} V "
                          f"lock at cycle {locked_at} cal_err {flags['cal_err']}")
                report(dut, name, ok, detail)


# R2: RANGE CHECK AT BOTH ENDS
@cocotb.test()
async def range_check(dut):
    typical = params()
    window = typical["window_v"]
    h = harness.Harness(dut, typical)
    bottom = parameters.edges(typical, "slow", 0)[0]
    top = parameters.edges(typical, "fast", 63)[1]
    cases = [("R2 bottom inside", 4, 0.99 * 400e6 / bottom, False),
             ("R2 bottom outside", 4, 1.03 * 400e6 / bottom, True),
             ("R2 top inside", 8, 1.01 * 800e6 / top, False),
             ("R2 top outside", 8, 0.97 * 800e6 / top, True)]
    for name, half_n, speed, flagged in cases:
        await start(h, harness.scaled(typical, speed), half_n, 0.2)
        await h.run(600, until=lambda r: r.cp_en)
        locked_at, record = await settle(h, 600)
        flags = status(await h.read(STATUS))
        ok = flags["cal_err"] == flagged
        if not flagged:
            ok = ok and locked_at is not None and inside(record, window)
        report(dut, name, ok, f"speed {speed:.3f} code {record.code} vctrl {record.vctrl:.3f} V "
                              f"cal_err {flags['cal_err']} lock at cycle {locked_at}")


# R3: ACQUISITION FROM A RESIDUAL FREQUENCY ERROR
# The search is off, so the loop closes on code 32 with the ring scaled to leave the error.
@cocotb.test()
async def acquisition(dut):
    typical = params()
    window = typical["window_v"]
    h = harness.Harness(dut, typical)
    middle = parameters.frequency(typical, "fast", 32, window["vmid"])
    for error in (-0.015, -0.0075, 0.0075, 0.015):
        for phase in (0.1, 0.6):
            name = f"R3 error={100 * error:+.2f}% phase={phase:.1f}"
            await start(h, harness.scaled(typical, 800e6 * (1 + error) / middle), 8, phase, ctrl=0b01101)
            locked_at, record = await settle(h, 800)
            release = released_at(h.history)
            codes = {r.code for r in h.history if release is not None and r.cycle >= release}
            took = None if locked_at is None or release is None else locked_at - release
            ok = took is not None and took < 256 and codes == {32} and inside(record, window)
            report(dut, name, ok, f"lock {took} cycles after the hand-over, codes {sorted(codes)}, "
                                  f"vctrl {record.vctrl:.3f} V")


    # Beyond the window's reach the comparator stays asserted, and the code is stepped once 256
    # cycles have passed without lock.
    for error, direction in ((-0.035, 1), (0.035, -1)):
        name = f"R3 step in acquisition error={100 * error:+.1f}%"
        await start(h, harness.scaled(typical, 800e6 * (1 + error) / middle), 8, 0.1, ctrl=0b01101)
        locked_at, record = await settle(h, 2000)
        release = released_at(h.history)
        changes = [r.cycle for a, r in zip(h.history, h.history[1:]) if r.code != a.code and release is not None
                   and r.cycle > release]
        first = None if not changes else changes[0] - release
        ok = (locked_at is not None and first is not None and first >= 256
              and (record.code - 32) * direction > 0 and inside(record, window))
        report(dut, name, ok, f"first code change {first} cycles after the hand-over, code {record.code}, "
                              f"lock at cycle {locked_at}, vctrl {record.vctrl:.3f} V")


# R4: FORCED SLIPS
@cocotb.test()
async def slips(dut):
    typical = params()
    h = harness.Harness(dut, typical)
    await start(h, typical, 8, 0.5)
    locked_at, record = await settle(h)
    if locked_at is None:
        for name in ("R4 late slip", "R4 lol cleared", "R4 early slip", "R4 nudge"):
            report(dut, name, False, "no lock before the slip")
        return

    # One ring period of phase is no slip, and D must hold.
    h.plant.ring -= 1.0
    record = await h.run(300, until=lambda r: not r.lock)
    flags = status(await h.read(STATUS))
    report(dut, "R4 nudge", record.lock and not flags["lol"], f"lock {record.lock} lol {flags['lol']}")

    # A swallowed feedback edge moves the train a whole period late.
    h.plant.next_division += 2 * 8
    record = await h.run(20, until=lambda r: not r.lock)
    flags = status(await h.read(STATUS))
    report(dut, "R4 late slip", not record.lock and flags["lol"], f"lock {record.lock} lol {flags['lol']}")

    await h.write(STATUS, 0x00)
    kept = status(await h.read(STATUS))["lol"]
    await h.write(STATUS, 0x02)
    cleared = status(await h.read(STATUS))["lol"]
    report(dut, "R4 lol cleared", kept == 1 and cleared == 0, f"after writing 0: {kept}, after writing 1: {cleared}")

    locked_at, record = await settle(h, 2000)
    if locked_at is None:
        report(dut, "R4 early slip", False, "no lock again after the late slip")
        return
    # An extra feedback edge half a period after the next reference edge.
    h.plant.pending.append(h.plant.time + 0.5 / typical["reference_hz"])
    record = await h.run(20, until=lambda r: not r.lock)
    flags = status(await h.read(STATUS))
    report(dut, "R4 early slip", not record.lock and flags["lol"], f"lock {record.lock} lol {flags['lol']}")


# R5: TRACKING UNDER A TEMPERATURE RAMP
# The ring is ramped from 27 C to 125 C and back, far faster than the drift row's ramp, so that
# steps come within a short run.
@cocotb.test()
async def tracking(dut):
    warm = spread_params()
    h = harness.Harness(dut, warm)
    await start(h, warm, 8, 0.3, temp_c=27.0)
    locked_at, record = await settle(h)
    if locked_at is None:
        report(dut, "R5 tracking", False, "no lock at 27 C")
        return
    first = record.code
    cycles = 12000

    def ramp(record):
        share = min(record.cycle - locked_at, 2 * cycles) / cycles
        h.plant.temp_c = 27.0 + 98.0 * (share if share <= 1 else 2 - share)

    h.on_cycle = ramp
    start_cycle = len(h.history)
    await h.run(2 * cycles + 2000)
    h.on_cycle = None
    run = h.history[start_cycle:]
    flags = status(await h.read(STATUS))

    codes = [r.code for r in run]
    peak = max(codes)
    top = codes.index(peak)
    changes = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    steps = (peak - first) + (peak - codes[-1])
    unlocked = sum(1 for r in run if not r.lock)
    ok = (peak - first >= 2 and codes[-1] < peak and min(codes[:top]) >= first - 1 and changes > 10 * steps
          and not flags["lol"] and unlocked == 0)
    report(dut, "R5 tracking", ok, f"codes {first} up to {peak} and back to {codes[-1]}, {changes} code changes, "
                                   f"lol {flags['lol']}, {unlocked} cycles unlocked")

    # An abrupt step with soft_en cleared moves the code once per step.
    await start(h, warm, 8, 0.3, ctrl=0b00111, temp_c=27.0)
    locked_at, record = await settle(h)
    first = record.code
    h.on_cycle = ramp
    start_cycle = len(h.history)
    await h.run(cycles)
    h.on_cycle = None
    codes = [r.code for r in h.history[start_cycle:]]
    changes = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    report(dut, "R5 abrupt step", codes[-1] > first and changes == codes[-1] - first,
           f"codes {first} to {codes[-1]} in {changes} changes")

    # A ring that reaches 800 MHz only on code 63 at 27 C runs out of codes when hot.
    top = parameters.edges(warm, "fast", 63)[1]
    await start(h, harness.scaled(warm, 1.01 * 800e6 / top), 8, 0.3, temp_c=27.0)
    locked_at, record = await settle(h)
    h.plant.temp_c = 125.0
    await h.run(1000)
    flags = status(await h.read(STATUS))
    report(dut, "R5 at_limit", locked_at is not None and flags["at_limit"] == 1 and h.history[-1].code == 63,
           f"lock at cycle {locked_at}, code {h.history[-1].code}, at_limit {flags['at_limit']}")


# REGISTERS
@cocotb.test()
async def registers(dut):
    typical = params()
    h = harness.Harness(dut, typical)
    await start(h, typical)

    resets = [await h.read(address) for address in (CTRL, DIVIDE, RAMP)]
    report(dut, "registers reset values", resets == [0x0F, 8, 8], f"ctrl, divide, ramp {resets}")

    readback = []
    for value in (0x0E, 0x0D, 0x0B, 0x07, 0x0F):
        await h.write(CTRL, value)
        readback.append(await h.read(CTRL) == value)
    await h.write(RAMP, 0xA5)
    readback.append(await h.read(RAMP) == 0xA5)
    await h.write(RAMP, 8)
    report(dut, "registers ctrl and ramp", all(readback), f"{readback}")

    await h.write(CTRL, 0x0E)
    off = status(await h.read(STATUS))["state"]
    bias = int(dut.bias_en.value)
    await h.write(CTRL, 0x0F)
    await h.run(2)
    report(dut, "registers run cleared", off == OFF and bias == 0, f"state {off} bias_en {bias}")

    await h.run(80)
    await h.write(DIVIDE, 5)
    divide = await h.read(DIVIDE)
    restarted = status(await h.read(STATUS))["state"]
    await h.run(1)
    prog, band = int(dut.div_prog.value), int(dut.band.value)
    refused = []
    for bad in (3, 9, 0, 0x15):
        await h.write(DIVIDE, bad)
        refused.append(await h.read(DIVIDE))
    report(dut, "registers divide", divide == 5 and prog == 5 and band == 1 and restarted == SEARCH,
           f"P {divide} div_prog {prog} band {band} state {restarted}")
    report(dut, "registers bad P refused", refused == [5, 5, 5, 5], f"P after writes of 3, 9, 0, 21: {refused}")

    # Pump and code are written only in manual mode.
    before = await h.read(CODE)
    await h.write(CODE, 0x55)
    after = await h.read(CODE)
    await h.write(STATUS, 0xFF)
    flags = status(await h.read(STATUS))
    report(dut, "registers code ignored outside manual", after == before, f"{before:#x} then {after:#x}")
    report(dut, "registers status read only", flags["cal_err"] == 0 and flags["at_limit"] == 0, f"{flags}")


# MANUAL MODE
@cocotb.test()
async def manual(dut):
    typical = params()
    window = typical["window_v"]
    h = harness.Harness(dut, typical)
    await start(h, typical)
    locked_at, record = await settle(h)
    searched = record.code

    # The manual code is the searched one, written again, so that the loop can lock on it.
    await h.write(CTRL, 0x1F)
    await h.write(CODE, searched)
    await h.write(PUMP, 9)
    record = await h.run(3)
    ctrl, pump, code = await h.read(CTRL), await h.read(PUMP), await h.read(CODE)
    state = status(await h.read(STATUS))["state"]
    report(dut, "manual drives band, code and icp",
           (record.band, record.code, record.icp, ctrl, pump, code, state) == (0, searched, 9, 0x1F, 9, searched, MANUAL),
           f"band {record.band} code {record.code} icp {record.icp} read {ctrl:#x} {pump} {code:#x} state {state}")
    locked_at, record = await settle(h)
    report(dut, "manual locks", locked_at is not None and record.code == searched and inside(record, window),
           f"lock at cycle {locked_at} vctrl {record.vctrl:.3f} V")
    await h.write(CODE, 0x40 | 20)
    record = await h.run(2)
    report(dut, "manual band and code write", (record.band, record.code) == (1, 20),
           f"band {record.band} code {record.code}")
    await h.write(CTRL, 0x0F)
    record = await h.run(2)
    state = status(await h.read(STATUS))["state"]
    report(dut, "manual left restarts the search", state == SEARCH and record.band == 0, f"state {state}")


# BIAS FILTER BYPASS
def spans(history, name):
    """(first, last) cycles of each run in which the named setting is asserted."""
    found, first = [], None
    for record in history:
        if getattr(record, name) and first is None:
            first = record.cycle
        elif not getattr(record, name) and first is not None:
            found.append((first, record.cycle - 1))
            first = None
    if first is not None:
        found.append((first, None))
    return found


@cocotb.test()
async def filt_fast(dut):
    typical = params()
    h = harness.Harness(dut, typical)

    # From reset: asserted with bias_en, through the search, released on the hand-over edge
    await start(h, typical, 8, 0.4)
    await h.run(200)
    searching = await h.read(STATUS)
    locked_at, record = await settle(h)
    locked = await h.read(STATUS)
    bias = spans(h.history, "bias_en")
    release = released_at(h.history)
    bypass = spans(h.history, "filt_fast")
    trial = next((r for r in h.history if r.hold and not r.div_rst), None)
    ok = (locked_at is not None and len(bias) == 1 and release is not None
          and bypass == [(bias[0][0], release - 1)] and trial is not None and trial.line > 0.999
          and all(r.filt_fast == (r.bias_en and r.hold) for r in h.history))
    report(dut, "filt_fast from reset", ok, f"bias_en from cycle {bias[0][0] if bias else None}, filt_fast {bypass}, "
                                            f"hand-over at {release}, line {trial.line if trial else None}, "
                                            f"lock at cycle {locked_at}")
    report(dut, "filt_fast in status", searching >> 7 == 1 and status(searching)["state"] == SEARCH
           and locked >> 7 == 0 and status(locked)["lock"] == 1,
           f"status {searching:#04x} during the search, {locked:#04x} in lock")

    # A divide write restarts the search with the bypass asserted on the write's edge.
    await h.write(DIVIDE, 6)
    written = h.history[-1].cycle
    bit = (await h.read(STATUS)) >> 7
    locked_at, record = await settle(h)
    after = [r for r in h.history if r.cycle >= written]
    release = released_at(after)
    bypass = spans(after, "filt_fast")
    ok = (locked_at is not None and bit == 1 and release is not None and bypass == [(written, release - 1)]
          and all(r.filt_fast == r.hold for r in after))
    report(dut, "filt_fast after a divide write", ok, f"write at cycle {written}, filt_fast {bypass}, "
                                                      f"hand-over at {release}, status bit {bit}, lock at cycle {locked_at}")

    # Without the search the bypass covers the bias wait alone, and a divide write leaves it off.
    # The loop closes on code 32, which need not lock on this ring, and no lock is asked for.
    await start(h, typical, 8, 0.4, ctrl=0b01101)
    await h.run(200)
    bias = spans(h.history, "bias_en")
    release = released_at(h.history)
    first = spans(h.history, "filt_fast")
    await h.write(DIVIDE, 7)
    written = h.history[-1].cycle
    await h.run(80)
    later = spans([r for r in h.history if r.cycle >= written], "filt_fast")
    ok = release is not None and len(bias) == 1 and first == [(bias[0][0], release - 1)] and later == []
    report(dut, "filt_fast without the search", ok, f"filt_fast {first} with the hand-over at {release}, "
                                                    f"after the divide write {later}")

    # Manual mode runs the loop filtered, and leaving it restarts the search bypassed.
    await start(h, typical, 8, 0.4)
    locked_at, record = await settle(h)
    await h.write(CTRL, 0x1F)
    entered = h.history[-1].cycle
    await h.run(100)
    inside_manual = spans([r for r in h.history if r.cycle >= entered], "filt_fast")
    await h.write(CTRL, 0x0F)
    left = h.history[-1].cycle
    locked_at, record = await settle(h)
    after = [r for r in h.history if r.cycle >= left]
    release = released_at(after)
    ok = (inside_manual == [] and release is not None and spans(after, "filt_fast") == [(left, release - 1)]
          and locked_at is not None)
    report(dut, "filt_fast in and out of manual", ok, f"in manual {inside_manual}, after leaving it at cycle {left} "
                                                      f"{spans(after, 'filt_fast')} with the hand-over at {release}")

    # Clearing run drops the bypass with the bias, and setting it raises both on one edge.
    await h.write(CTRL, 0x0E)
    cleared = h.history[-1]
    await h.run(10)
    await h.write(CTRL, 0x0F)
    await h.run(5)
    again = [r for r in h.history if r.cycle > cleared.cycle]
    rises = [[first for first, _ in spans(again, name)] for name in ("bias_en", "filt_fast")]
    ok = not cleared.filt_fast and not cleared.bias_en and rises[0] == rises[1] and len(rises[0]) == 1
    report(dut, "filt_fast with run cleared and set", ok, f"bias_en {spans(again, 'bias_en')}, "
                                                         f"filt_fast {spans(again, 'filt_fast')}")
