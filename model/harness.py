"""The plant closed around pll_ctrl in a cocotb simulation, one reference cycle at a time."""

import math

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import params as parameters
from model import plant

PULSE_PS = 2000  # feedback pulse width in ctrl_harness


class Record:
    """What one reference cycle gave: the logic's settings and the plant's answer."""

    __slots__ = ("cycle", "bias_en", "filt_fast", "band", "code", "icp", "n", "hold", "hold_sel", "cp_en",
                 "div_rst", "lock", "edges", "errors", "vctrl", "win_hi", "win_lo", "temp_c", "line", "frequency",
                 "state")

    def __init__(self, **values):
        for key, value in values.items():
            setattr(self, key, value)


class Harness:
    """Drives ref_clk of ctrl_harness, steps the plant after each rising edge and plays back its answer.

    The logic's outputs are read 1 ps after the rising edge, so the plant sees them as they stand
    after that edge. Every output of pll_ctrl leaves a flop on that edge, so nothing else moves
    them in that picosecond. The feedback edges, rounded to 1 ps, and the comparator levels then
    go to ctrl_harness in one plan, at the same time.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.period_ps = round(1e12 / params["reference_hz"])
        self.next_sample = Timer(self.period_ps, unit="ps")
        self.settings_bus = dut.settings
        self.state_register = dut.core.state
        self.clock = None
        self.plant = None
        self.cycle = 0
        self.toggle = 0
        self.history = []
        self.keep = True          # keep a Record for every cycle
        self.on_cycle = None      # called with each Record, may change the plant before the next cycle
        self.last_edge = None
        self.end_write = False    # reg_wr to fall just after the next reference edge

    async def reset(self, params=None, ring_phase=0.0, temp_c=None, cycles=4):
        """Holds rst_n low for a few reference cycles and starts a fresh plant and history."""
        dut = self.dut
        if params is not None:
            self.params = params
        await Timer(1, unit="ps")
        dut.rst_n.value = 0
        dut.plan.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_wr.value = 0
        if self.clock is None:
            self.clock = cocotb.start_soon(Clock(dut.ref_clk, self.period_ps, unit="ps", impl="gpi").start(start_high=False))
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
        await Timer(self.period_ps // 4, unit="ps")
        dut.rst_n.value = 1
        self.plant = plant.Plant(self.params, ring_phase=ring_phase, temp_c=temp_c, bias_on=False)
        self.cycle = 0
        self.toggle = 0
        self.history = []
        self.last_edge = None
        self.end_write = False

    async def run(self, cycles, until=None):
        """Runs whole reference cycles; stops early once until(record) is true. Returns the last Record."""
        record = None
        for _ in range(cycles):
            record = await self._one()
            if until is not None and until(record):
                break
        return record

    async def _one(self):
        dut = self.dut
        # From the sample of the cycle before, the next one is a whole period on.
        if self.last_edge is not None and get_sim_time(unit="ps") == self.last_edge + 1:
            await self.next_sample
        else:
            await RisingEdge(dut.ref_clk)
            await Timer(1, unit="ps")
        now = get_sim_time(unit="ps") - 1
        if self.last_edge is not None and now != self.last_edge + self.period_ps:
            raise AssertionError(f"reference edge at {now} ps, not one period after {self.last_edge} ps")
        if not dut.ref_clk.value:
            raise AssertionError(f"ref_clk is low 1 ps after the reference edge at {now} ps")
        self.last_edge = now

        # Settings bus, lock in bit 0
        bus = int(self.settings_bus.value)
        lock = bool(bus & 1)
        settings = dict(div_rst=bool(bus >> 1 & 1), cp_en=bool(bus >> 2 & 1), hold_sel=bus >> 3 & 3,
                        hold=bool(bus >> 5 & 1), n=2 * (bus >> 6 & 15), icp=bus >> 10 & 15, code=bus >> 14 & 63,
                        band=bus >> 20 & 1, filt_fast=bool(bus >> 21 & 1), bias_en=bool(bus >> 22 & 1))
        if not 8 <= settings["n"] <= 16:
            raise AssertionError(f"div_prog gives N = {settings['n']}, outside 8 to 16")
        cycle = self.plant.step(**settings)

        edges = [max(round(edge * 1e12), 1) for edge in cycle.fb_edges]
        if len(edges) > 4 or any(b - a < 2 * PULSE_PS for a, b in zip(edges, edges[1:])):
            raise AssertionError(f"feedback edges at {edges} ps are too many or too close for the harness")
        self.toggle ^= 1
        plan = self.toggle | int(cycle.win_hi) << 1 | int(cycle.win_lo) << 2 | len(edges) << 3
        for slot, edge in enumerate(edges):
            plan |= (edge - 1) << (6 + 16 * slot)

        record = Record(cycle=self.cycle, lock=lock, edges=cycle.fb_edges, errors=cycle.errors,
                        vctrl=cycle.vctrl, win_hi=cycle.win_hi, win_lo=cycle.win_lo,
                        temp_c=self.plant.temp_c, line=cycle.line, frequency=cycle.frequency,
                        state=int(self.state_register.value), **settings)
        if self.keep:
            self.history.append(record)
        self.cycle += 1
        if self.on_cycle is not None:
            self.on_cycle(record)

        dut.plan.value = Immediate(plan)
        if self.end_write:
            dut.reg_wr.value = 0
            self.end_write = False
        return record

    # REGISTERS
    async def _clear(self):
        """Leaves the read-only phase at a time at least 2 ps before the next reference edge."""
        await Timer(2, unit="ps")
        while self.last_edge is None or get_sim_time(unit="ps") + 2 >= self.last_edge + self.period_ps:
            await self._one()
            await Timer(1, unit="ps")

    async def write(self, address, data):
        """One register write, taken on the next reference edge; reg_wr falls 1 ps after it."""
        dut = self.dut
        await self._clear()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_wr.value = 1
        self.end_write = True
        await self._one()

    async def read(self, address):
        dut = self.dut
        await self._clear()
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        return value


def scaled(params, factor):
    """A copy of params with every ring table multiplied by factor."""
    copy = {**params, "ring": {**params["ring"]}}
    for band in ("slow", "fast"):
        copy["ring"][band] = {edge: [[value * factor for value in row] for row in params["ring"][band][edge]]
                              for edge in ("vlo_hz", "vhi_hz")}
    return copy


def _levels(params):
    """The levels at which a fitted ring was measured, which its copies must keep."""
    return {"levels_v": list(params["ring"]["levels_v"])} if "levels_v" in params["ring"] else {}


def at_temperature(params, temp_c):
    """A single-temperature copy of params with the ring's tables taken at temp_c."""
    ring = {"temps_c": [float(temp_c)], **_levels(params)}
    for band in ("slow", "fast"):
        ring[band] = {}
        for edge in ("vlo_hz", "vhi_hz"):
            pairs = [parameters.edges(params, band, code, temp_c) for code in range(parameters.CODES)]
            ring[band][edge] = [[pair[0 if edge == "vlo_hz" else 1] for pair in pairs]]
    return {**params, "ring": ring, "temp_c": float(temp_c)}


def with_spread(params, spread):
    """A single-temperature parameter file given the ring's relative frequency at each temperature of spread."""
    if len(params["ring"]["temps_c"]) != 1:
        raise ValueError("the parameter file already holds the ring at several temperatures")
    temps, factors = spread["temps_c"], spread["factor"]
    if len(temps) != len(factors) or len(temps) < 2:
        raise ValueError("the spread needs one factor for each of two or more temperatures")
    ring = {"temps_c": list(temps), **_levels(params)}
    for band in ("slow", "fast"):
        ring[band] = {edge: [[value * factor for value in params["ring"][band][edge][0]] for factor in factors]
                      for edge in ("vlo_hz", "vhi_hz")}
    copy = {**params, "ring": ring, "source": params["source"] + ", with a made-up temperature spread"}
    parameters.check(copy)
    return copy
