"""The loop stepped one reference cycle at a time, with the filter's state integrated exactly between pump events."""

import math
from dataclasses import dataclass, field

from model import params as parameters

HOLD_TAPS = {0: "vmid", 1: "vlo", 2: "vhi"}  # hold_sel as the lpf's mux decodes it


@dataclass
class Cycle:
    fb_edges: list = field(default_factory=list)  # feedback edges, s after this cycle's reference edge
    errors: list = field(default_factory=list)    # feedback less nearest reference edge, s, one per feedback edge
    vctrl: float = 0.0                            # at the end of the cycle
    win_hi: bool = False
    win_lo: bool = False
    frequency: float = 0.0                        # ring, at the end of the cycle


class Plant:
    """Ring, divider, PFD, pump, filter and window comparators of one corner.

    Each call of step() runs one reference period with the logic's outputs as they stand after
    that period's reference edge, and returns what the logic sees: feedback edges and the window
    comparators. Pump current is constant between events, so the filter's two states follow their
    exact solution: the charge on C1 + C2 grows linearly and the difference v2 - v1 settles with
    tau = R C1 C2 / (C1 + C2).
    """

    def __init__(self, params, vctrl=None, ring_phase=0.0, temp_c=None):
        parameters.check(params)
        self.params = params
        self.period = 1.0 / params["reference_hz"]
        window = params["window_v"]
        self.v2 = self.v1 = window["vmid"] if vctrl is None else vctrl
        self.temp_c = params["temp_c"] if temp_c is None else temp_c
        self.time = 0.0                 # this cycle's reference edge
        self.ring = ring_phase          # ring cycles since the start, as a float
        self.released = False
        self.next_division = None       # ring cycle count of the next division, once released
        self.pending = []               # feedback edges scheduled by the divider's latency, absolute s
        self.up = self.down = False
        self.reset_at = None
        self.enabled = False            # cp_en as the last reference edge saw it
        self.win_hi = self.win_lo = False

        filt = params["filter"]
        self.r, self.c1, self.c2 = filt["r_ohm"], filt["c1_f"], filt["c2_f"]
        self.tau = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        self.latency = params["divider"]["latency_s"]  # ring edge that ends a division to the feedback edge
        self.release_offset = params["divider"].get("release_offset_cycles", 0)  # first division's length less N
        self.reset_delay = params["pfd"]["reset_delay_s"]
        self.compliance = params["pump"].get("compliance_v", [0.0, params["vdd_v"]])
        self.limits = params["vctrl_limits_v"]

    # FILTER
    def _advance(self, current, t):
        """Filter state after t seconds of constant pump current."""
        c1, c2 = self.c1, self.c2
        common = (c1 * self.v1 + c2 * self.v2) / (c1 + c2) + current * t / (c1 + c2)
        settled = current * self.tau / c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-t / self.tau)
        return common + c1 / (c1 + c2) * difference, common - c2 / (c1 + c2) * difference

    def _integral(self, current, t):
        """Integral of v2 over the next t seconds of constant pump current."""
        c1, c2 = self.c1, self.c2
        common = (c1 * self.v1 + c2 * self.v2) / (c1 + c2)
        settled = current * self.tau / c2
        difference = self.v2 - self.v1
        return (common * t + current * t * t / (2 * (c1 + c2))
                + c1 / (c1 + c2) * (settled * t + (difference - settled) * self.tau * (1 - math.exp(-t / self.tau))))

    # RING
    def _cycles(self, current, t):
        """Ring cycles in the next t seconds, with the tuning law held at the V2I's limits."""
        low, high = self.limits
        start = self.v2
        end = self._advance(current, t)[0]
        if low <= start <= high and low <= end <= high and t > 0:
            return self.f_offset * t + self.gain * self._integral(current, t)
        steps = 8
        total = 0.0
        for index in range(steps + 1):
            v = self._advance(current, t * index / steps)[0]
            weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
            total += weight * self._frequency(v)
        return total * t / (3 * steps)

    def _frequency(self, v):
        low, high = self.limits
        return self.f_offset + self.gain * min(max(v, low), high)

    def _time_to(self, cycles, current, horizon):
        """Time within the horizon at which the ring completes the given cycles, or None."""
        if cycles > self._cycles(current, horizon):
            return None
        lower, upper = 0.0, horizon
        t = min(horizon, cycles / max(self._frequency(self.v2), 1.0))
        for _ in range(60):
            error = self._cycles(current, t) - cycles
            if abs(error) < 1e-9:
                return t
            if error > 0:
                upper = t
            else:
                lower = t
            slope = self._frequency(self._advance(current, t)[0])
            step = t - error / slope if slope > 0 else (lower + upper) / 2
            t = step if lower < step < upper else (lower + upper) / 2
        return t

    # PUMP
    def _current(self, icp):
        if not (self.up or self.down):
            return 0.0
        low, high = self.compliance
        supply = self.params["vdd_v"]
        up = self.params["pump"]["unit_up_a"] * icp * _fade(self.v2, high, supply)
        down = self.params["pump"]["unit_dn_a"] * icp * _fade(-self.v2, -low, 0.0)
        return (up if self.up else 0.0) - (down if self.down else 0.0)

    def step(self, band, code, icp, n, hold=False, hold_sel=0, cp_en=True, div_rst=False):
        """One reference period; band is the pin level (1: slow band, latch on)."""
        name = "slow" if band else "fast"
        low_edge, _ = parameters.edges(self.params, name, code, self.temp_c)
        self.gain = parameters.gain(self.params, name, code, self.temp_c)
        self.f_offset = low_edge - self.gain * parameters.levels(self.params)[0]
        cycle = Cycle()
        start, end = self.time, self.time + self.period

        if hold:
            self.v2 = self.v1 = self.params["window_v"][HOLD_TAPS[hold_sel]]
        if div_rst:
            self.released = False
            self.next_division = None
            self.pending = []
        elif not self.released:
            self.released = True
            self.next_division = math.floor(self.ring) + n + self.release_offset
        # The logic's outputs change just after the reference edge, so the edge that starts this
        # period reaches the PFD only if the pump was already enabled.
        if not cp_en:
            self.up = self.down = False
            self.reset_at = None
        elif self.enabled and not hold:
            self._pfd_edge("up", start)
        self.enabled = cp_en

        now = start
        while now < end:
            current = 0.0 if hold else self._current(icp)
            horizon = min([end] + self.pending[:1] + ([self.reset_at] if self.reset_at is not None else [])) - now
            division = None
            if self.released:
                division = self._time_to(self.next_division - self.ring, current, horizon)
            if division is not None:
                horizon = division
            cycles = self._cycles(current, horizon)
            if not hold:
                self.v2, self.v1 = self._advance(current, horizon)
            self.ring += cycles
            now += horizon

            if division is not None:
                self.pending.append(now + self.latency)
                self.ring = self.next_division
                self.next_division += n
            if self.reset_at is not None and now >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            while self.pending and self.pending[0] <= now:
                edge = self.pending.pop(0)
                cycle.fb_edges.append(edge - start)
                cycle.errors.append(edge - self.period * round(edge / self.period))
                if cp_en and not hold:
                    self._pfd_edge("down", edge)

        self.time = end
        self._comparators()
        cycle.vctrl = self.v2
        cycle.win_hi, cycle.win_lo = self.win_hi, self.win_lo
        cycle.frequency = self._frequency(self.v2)
        return cycle

    def schedule_division(self, cycles):
        """Releases the divider so that its first division ends after the given ring cycles."""
        self.released = True
        self.next_division = self.ring + cycles
        self.pending = []

    def _pfd_edge(self, which, when):
        if which == "up":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = when + self.reset_delay

    def _comparators(self):
        window = self.params["window_v"]
        half = window["hysteresis"] / 2
        if self.v2 > window["vhi"] + half:
            self.win_hi = True
        elif self.v2 < window["vhi"] - half:
            self.win_hi = False
        if self.v2 < window["vlo"] - half:
            self.win_lo = True
        elif self.v2 > window["vlo"] + half:
            self.win_lo = False


def _fade(v, edge, rail):
    """Share of the pump's current left at v: whole up to the compliance edge, falling to none at the rail."""
    if v <= edge:
        return 1.0
    if v >= rail:
        return 0.0
    return (rail - v) / (rail - edge)
