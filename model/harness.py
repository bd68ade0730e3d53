"""The plant closed around pll_ctrl in a cocotb simulation, one reference cycle at a time."""

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import params as parameters
from model import plant

PULSE_PS = 2000  # feedback pulse width, shortened where edges crowd


class Record:
    """What one reference cycle gave: the logic's settings and the plant's answer."""

    __slots__ = ("cycle", "band", "code", "icp", "n", "hold", "hold_sel", "cp_en", "div_rst", "lock",
                 "edges", "errors", "vctrl", "win_hi", "win_lo", "temp_c")

    def __init__(self, **values):
        for key, value in values.items():
            setattr(self, key, value)


class Harness:
    """Drives ref_clk, steps the plant after each rising edge and feeds back fb_clk and the comparators.

    The logic's outputs are read in the read-only phase of the rising edge, so the plant sees them
    as they stand after that edge. Feedback edges and comparator changes are then scheduled at the
    times that the plant returns, rounded to 1 ps.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.period_ps = round(1e12 / params["reference_hz"])
        self.clock = None
        self.plant = None
        self.cycle = 0
        self.events = []          # (absolute ps, signal name, value), in time order
        self.win = (False, False)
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
        dut.fb_clk.value = 0
        dut.win_hi.value = 0
        dut.win_lo.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_wr.value = 0
        if self.clock is None:
            self.clock = cocotb.start_soon(Clock(dut.ref_clk, self.period_ps, unit="ps").start(start_high=False))
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
        await Timer(self.period_ps // 4, unit="ps")
        dut.rst_n.value = 1
        self.plant = plant.Plant(self.params, ring_phase=ring_phase, temp_c=temp_c)
        self.cycle = 0
        self.events = []
        self.win = (False, False)
        self.history = []
        self.last_edge = None
        self.end_write = False

    def _outputs(self):
        dut = self.dut
        return dict(band=int(dut.band.value), code=int(dut.code.value), icp=int(dut.icp.value),
                    n=2 * int(dut.div_prog.value), hold=bool(dut.hold.value), hold_sel=int(dut.hold_sel.value),
                    cp_en=bool(dut.cp_en.value), div_rst=bool(dut.div_rst.value), lock=bool(dut.lock.value))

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
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        now = get_sim_time(unit="ps")
        if self.last_edge is not None and now != self.last_edge + self.period_ps:
            raise AssertionError(f"reference edge at {now} ps, not one period after {self.last_edge} ps")
        self.last_edge = now
        settings = self._outputs()
        lock = settings.pop("lock")
        n = settings["n"]
        if not 8 <= n <= 16:
            raise AssertionError(f"div_prog gives N = {n}, outside 8 to 16")
        cycle = self.plant.step(**settings)

        edges = [round(edge * 1e12) for edge in cycle.fb_edges]
        for index, edge in enumerate(edges):
            rise = now + max(edge, 1)
            gap = (edges[index + 1] - edge) if index + 1 < len(edges) else PULSE_PS * 2
            width = max(1, min(PULSE_PS, gap // 2))
            self.events.append((rise, "fb_clk", 1))
            self.events.append((rise + width, "fb_clk", 0))
        if (cycle.win_hi, cycle.win_lo) != self.win:
            self.win = (cycle.win_hi, cycle.win_lo)
            self.events.append((now + self.period_ps - 1000, "win_hi", int(cycle.win_hi)))
            self.events.append((now + self.period_ps - 1000, "win_lo", int(cycle.win_lo)))
        if self.end_write:
            self.events.append((now + 1, "reg_wr", 0))
            self.end_write = False
        self.events.sort(key=lambda event: event[0])

        record = Record(cycle=self.cycle, lock=lock, edges=cycle.fb_edges, errors=cycle.errors,
                        vctrl=cycle.vctrl, win_hi=cycle.win_hi, win_lo=cycle.win_lo,
                        temp_c=self.plant.temp_c, **settings)
        if self.keep:
            self.history.append(record)
        self.cycle += 1
        if self.on_cycle is not None:
            self.on_cycle(record)

        # Events due before the next reference edge; the rest wait for a later cycle.
        end = now + self.period_ps
        read_only = True
        while self.events and self.events[0][0] < end:
            when, name, value = self.events.pop(0)
            current = get_sim_time(unit="ps")
            if when > current or read_only:
                await Timer(max(when - current, 1), unit="ps")
                read_only = False
            getattr(dut, name).value = value
        return record

    # REGISTERS
    async def _clear(self):
        """Leaves the read-only phase at a time at least 2 ps before the next reference edge."""
        await Timer(1, unit="ps")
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


def with_spread(params, spread):
    """A single-temperature parameter file given the ring's relative frequency at each temperature of spread."""
    if len(params["ring"]["temps_c"]) != 1:
        raise ValueError("the parameter file already holds the ring at several temperatures")
    temps, factors = spread["temps_c"], spread["factor"]
    if len(temps) != len(factors) or len(temps) < 2:
        raise ValueError("the spread needs one factor for each of two or more temperatures")
    ring = {"temps_c": list(temps)}
    for band in ("slow", "fast"):
        ring[band] = {edge: [[value * factor for value in params["ring"][band][edge][0]] for factor in factors]
                      for edge in ("vlo_hz", "vhi_hz")}
    copy = {**params, "ring": ring, "source": params["source"] + ", with a made-up temperature spread"}
    parameters.check(copy)
    return copy
