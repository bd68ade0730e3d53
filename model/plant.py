"""The loop stepped one reference cycle at a time, with the filter's state integrated exactly between pump events."""

import math
from dataclasses import dataclass, field

import numpy as np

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
    line: float = 1.0                             # coarse bias line's mean share of the bias's current


class Plant:
    """Ring, divider, PFD, pump, filter and window comparators of one corner.

    Each call of step() runs one reference period with the logic's outputs as they stand after
    that period's reference edge, and returns what the logic sees: feedback edges and the window
    comparators. Inside its compliance range the pump's current is constant between events, so the
    filter's two states follow their exact solution: the charge on C1 + C2 grows linearly and the
    difference v2 - v1 settles with tau = R C1 C2 / (C1 + C2). Past a compliance edge the current
    fades linearly with v2, and a segment that reaches an edge ends there, so the current follows
    v2 and the pump never drives it past a rail.

    The ring's coarse tails follow a bias line that settles first-order towards the bias cell's
    current at the present temperature when bias_en is asserted and towards none when it is not,
    with bias_line's fast time constant while filt_fast bypasses the filter and its slow one
    otherwise. It does so at all times, so the line lags the bias through a temperature ramp as it
    does at start-up. The ring's tables hold the ring with its line settled, so the whole ring
    frequency is scaled by the line's share of the bias's present current, because the V2I's
    reference comes from the same line. A plant made with bias_on starts settled and needs
    bias_line only once the line moves, from a change of bias_en or of temperature.

    Where the parameters carry a ring lag (params.lag), the ring runs at the tuning law of a
    lagged control ve, which follows v2 first-order with that time constant. v2 is a sum of a
    ramp and exponentials within a segment, so ve and its integral are exact too.
    """

    def __init__(self, params, vctrl=None, ring_phase=0.0, temp_c=None, bias_on=True):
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
        self.line_taus = None if bias_on else parameters.bias_line(params)
        self.line_temp = self.temp_c    # temperature of the bias current in line_target
        self.line_target = self._bias(self.temp_c)
        self.line = self.line_target if bias_on else 0.0  # line's current, a share of the bias's at temp_c
        self.tables = parameters.tables(params)
        self.levels = parameters.levels(params)
        self.lag = parameters.lag(params)
        self.ve = self.v2                # the control that the ring follows, lagged behind v2

        filt = params["filter"]
        self.r, self.c1, self.c2 = filt["r_ohm"], filt["c1_f"], filt["c2_f"]
        self.tau = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        self.latency = params["divider"]["latency_s"]  # ring edge that ends a division to the feedback edge
        self.release_offset = params["divider"].get("release_offset_cycles", 0)  # first division's length less N
        self.reset_delay = params["pfd"]["reset_delay_s"]
        pump = params["pump"]
        self.charge_law = None
        if "charge_law_c" in pump:
            self.charge_law = (pump["charge_law_offsets_s"], pump["charge_law_c"], pump["charge_law_icp"])
        self.up_since = self.down_since = None
        self.compliance = params["pump"].get("compliance_v", [0.0, params["vdd_v"]])
        self.limits = params["vctrl_limits_v"]

    # FILTER
    def _advance(self, current, t, conductance=0.0):
        """Filter state after t seconds of pump current, which falls by conductance for each volt that v2 rises."""
        if conductance:
            settled, rates, v2_modes, v1_modes = self._modes(current, conductance)
            return (settled + sum(a * math.exp(s * t) for a, s in zip(v2_modes, rates)),
                    settled + sum(a * math.exp(s * t) for a, s in zip(v1_modes, rates)))
        c1, c2 = self.c1, self.c2
        common = (c1 * self.v1 + c2 * self.v2) / (c1 + c2) + current * t / (c1 + c2)
        settled = current * self.tau / c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-t / self.tau)
        return common + c1 / (c1 + c2) * difference, common - c2 / (c1 + c2) * difference

    def _integral(self, current, t, conductance=0.0):
        """Integral of v2 over the next t seconds of pump current."""
        if conductance:
            settled, rates, v2_modes, _ = self._modes(current, conductance)
            return settled * t + sum(a * math.expm1(s * t) / s for a, s in zip(v2_modes, rates))
        c1, c2 = self.c1, self.c2
        common = (c1 * self.v1 + c2 * self.v2) / (c1 + c2)
        settled = current * self.tau / c2
        difference = self.v2 - self.v1
        return (common * t + current * t * t / (2 * (c1 + c2))
                + c1 / (c1 + c2) * (settled * t + (difference - settled) * self.tau * (1 - math.exp(-t / self.tau))))

    def _modes(self, current, conductance):
        """Where both states settle, the two rates, and each state's share of either mode.

        A fading pump acts as a conductance to the voltage at which its current would reach zero,
        so the filter is then a passive RC network with two real, negative rates.
        """
        c1, c2, r = self.c1, self.c2, self.r
        settled = self.v2 + current / conductance
        a11, a12 = -(conductance + 1 / r) / c2, 1 / (r * c2)
        a21, a22 = 1 / (r * c1), -1 / (r * c1)
        half = (a11 + a22) / 2
        product = conductance / (r * c1 * c2)
        fast = half - math.sqrt(half * half - product)
        slow = product / fast  # from the product of the rates, to avoid cancellation
        u2, u1 = self.v2 - settled, self.v1 - settled
        gap = fast - slow
        v2_modes = (((a11 - slow) * u2 + a12 * u1) / gap, -((a11 - fast) * u2 + a12 * u1) / gap)
        v1_modes = ((a21 * u2 + (a22 - slow) * u1) / gap, -(a21 * u2 + (a22 - fast) * u1) / gap)
        return settled, (fast, slow), v2_modes, v1_modes

    # RING LAG
    def _v2_terms(self, current, conductance):
        """v2 over the segment as p + b t + sum of a e^(r t): its constant, slope, rates and amplitudes."""
        if conductance:
            settled, rates, v2_modes, _ = self._modes(current, conductance)
            return settled, 0.0, rates, v2_modes
        c1, c2 = self.c1, self.c2
        settled = current * self.tau / c2
        common = (c1 * self.v1 + c2 * self.v2) / (c1 + c2)
        share = c1 / (c1 + c2)
        return common + share * settled, current / (c1 + c2), (-1 / self.tau,), (share * (self.v2 - self.v1 - settled),)

    def _lagged(self, current, t, conductance=0.0):
        """The lagged control ve after t seconds, and its integral over them.

        For v2 = p + b t + sum a e^(r t), ve = p + b (t - lag) + sum a / (1 + r lag) e^(r t) + k e^(-t / lag),
        with k set by ve's present value.
        """
        lag = self.lag
        p, b, rates, amplitudes = self._v2_terms(current, conductance)
        terms = []
        for r, a in zip(rates, amplitudes):
            denominator = 1 + r * lag
            if abs(denominator) < 1e-9:  # a mode at the lag's own rate: moved by a part in 1e9
                denominator = 1e-9 if denominator >= 0 else -1e-9
            terms.append((r, a / denominator))
        k = self.ve - (p - b * lag + sum(share for _, share in terms))
        value = p + b * (t - lag) + sum(share * math.exp(r * t) for r, share in terms) + k * math.exp(-t / lag)
        integral = (p * t + b * (t * t / 2 - lag * t) + sum(share * math.expm1(r * t) / r for r, share in terms)
                    - k * lag * math.expm1(-t / lag))
        return value, integral

    def _control(self, current, t, conductance=0.0):
        """The voltage that sets the ring's frequency t seconds into the segment: ve, or v2 with no lag."""
        if self.lag:
            return self._lagged(current, t, conductance)[0]
        return self._advance(current, t, conductance)[0]

    # RING
    def _cycles(self, current, t, conductance=0.0):
        """Ring cycles in the next t seconds, with the tuning law held at the V2I's limits."""
        low, high = self.limits
        if self.lag:
            start = self.ve
            end, integral = self._lagged(current, t, conductance)
        else:
            start = self.v2
            end = self._advance(current, t, conductance)[0]
            integral = None
        if low <= start <= high and low <= end <= high and t > 0:
            if integral is None:
                integral = self._integral(current, t, conductance)
            return self.f_offset * t + self.gain * integral
        steps = 8
        total = 0.0
        for index in range(steps + 1):
            v = self._control(current, t * index / steps, conductance)
            weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
            total += weight * self._frequency(v)
        return total * t / (3 * steps)

    def _frequency(self, v):
        low, high = self.limits
        return self.f_offset + self.gain * min(max(v, low), high)

    def _time_to(self, cycles, total, current, horizon, conductance=0.0):
        """Time within the horizon at which the ring completes the given cycles, or None.

        total is the ring's cycles over the whole horizon, from _cycles().
        """
        if cycles > total:
            return None
        lower, upper = 0.0, horizon
        t = min(horizon, cycles / max(self._frequency(self.ve if self.lag else self.v2), 1.0))
        for _ in range(60):
            error = self._cycles(current, t, conductance) - cycles
            if abs(error) < 1e-9:
                return t
            if error > 0:
                upper = t
            else:
                lower = t
            slope = self._frequency(self._control(current, t, conductance))
            step = t - error / slope if slope > 0 else (lower + upper) / 2
            t = step if lower < step < upper else (lower + upper) / 2
        return t

    # PUMP
    def _pump(self, icp):
        """Pump current at v2, its fall for each volt that v2 rises, and the span of v2 where both hold.

        Each side's current is whole inside its compliance edge and fades linearly to nothing at its
        rail, so within each span the current is linear in v2.
        """
        current, conductance = 0.0, 0.0
        lower, upper = -math.inf, math.inf
        if not (self.up or self.down):
            return current, conductance, lower, upper
        low, high = self.compliance
        supply, v2 = self.params["vdd_v"], self.v2
        if self.up:
            unit = self.params["pump"]["unit_up_a"] * icp
            if v2 <= high:
                current, upper = unit, high
            elif v2 < supply:
                current, conductance = unit * _fade(v2, high, supply), unit / (supply - high)
                lower, upper = high, supply
            else:
                lower = supply
        if self.down:
            unit = self.params["pump"]["unit_dn_a"] * icp
            if v2 >= low:
                current -= unit
                lower = max(lower, low)
            elif v2 > 0.0:
                current -= unit * _fade(-v2, -low, 0.0)
                conductance += unit / low
                lower, upper = max(lower, 0.0), min(upper, low)
            else:
                upper = min(upper, 0.0)
        return current, conductance, lower, upper

    def _edge(self, current, conductance, lower, upper, horizon):
        """Time and state at which v2 leaves the pump's span, for a segment that ends outside it.

        v2 turns at most once in a segment, so it has left the span if it ends outside, and a visit
        outside that returns within the segment is not looked for. The segment ends just past the
        edge, so that the next one starts in the next span.
        """
        edge, outward = (upper, 1.0) if self._advance(current, horizon, conductance)[0] > upper else (lower, -1.0)
        inside, past = 0.0, horizon
        while past - inside > 1e-15:
            middle = (inside + past) / 2
            if outward * (self._advance(current, middle, conductance)[0] - edge) > 0:
                past = middle
            else:
                inside = middle
        return past, self._advance(current, past, conductance)

    # BIAS LINE
    def _bias(self, temp_c):
        """The bias's settled current at temp_c as a share of its current at the corner's temperature."""
        if temp_c == self.params["temp_c"] and self.line_taus is None:
            return 1.0
        if self.line_taus is None:
            self.line_taus = parameters.bias_line(self.params)
        return parameters.bias_current(self.params, temp_c)

    def _line(self, bias_en, filt_fast):
        """The line's mean share of the bias's current over the next period, and its current at the end of it.

        The bias's current is held at its value at the period's temperature, since the temperature
        moves far slower than a reference period.
        """
        if self.temp_c != self.line_temp:
            self.line_target = self._bias(self.temp_c)
            self.line_temp = self.temp_c
        bias = self.line_target
        target = bias if bias_en else 0.0
        if self.line == target:
            return target / bias, target
        if self.line_taus is None:
            self.line_taus = parameters.bias_line(self.params)
        fast, slow = self.line_taus
        tau = fast if filt_fast else slow
        decay = math.exp(-self.period / tau)
        mean = target + (self.line - target) * tau / self.period * (1.0 - decay)
        return mean / bias, target + (self.line - target) * decay

    def step(self, band, code, icp, n, hold=False, hold_sel=0, cp_en=True, div_rst=False, bias_en=True,
             filt_fast=False):
        """One reference period; band is the pin level (1: slow band, latch on)."""
        name = "slow" if band else "fast"
        low_edge, high_edge = parameters.edges(self.params, name, code, self.temp_c, self.tables)
        gain = parameters.window_gain(self.params, low_edge, high_edge)
        # The line's share is held at its mean over the period, which is exact for the count of a
        # search trial, where vctrl is held.
        share, self.line = self._line(bias_en, filt_fast)
        self.gain = share * gain
        self.f_offset = share * (low_edge - gain * self.levels[0])
        cycle = Cycle(line=share)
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
            horizon = min([end] + self.pending[:1] + ([self.reset_at] if self.reset_at is not None else [])) - now
            current, conductance, lower, upper = (0.0, 0.0, -math.inf, math.inf) if hold else self._pump(icp)
            cycles = self._cycles(current, horizon, conductance)
            division = None
            if self.released:
                division = self._time_to(self.next_division - self.ring, cycles, current, horizon, conductance)
            if division is not None:
                horizon = division
            if not hold:
                state = self._advance(current, horizon, conductance)
                # The segment ends where v2 leaves the span, and a division found beyond it is found
                # again in the next segment under the next span's current.
                if not lower <= state[0] <= upper:
                    horizon, state = self._edge(current, conductance, lower, upper, horizon)
                    division = None
                    cycles = self._cycles(current, horizon, conductance)
            # A division sets the ring's count itself.
            if division is None:
                self.ring += cycles
            if self.lag:
                self.ve = self._lagged(current, horizon, conductance)[0]
            if not hold:
                self.v2, self.v1 = state
            now += horizon

            if division is not None:
                self.pending.append(now + self.latency)
                self.ring = self.next_division
                self.next_division += n
            if self.reset_at is not None and now >= self.reset_at:
                if self.charge_law is not None:
                    self.v2 += self._law_correction(icp, now) / self.c2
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
        cycle.frequency = self._frequency(self.ve if self.lag else self.v2)
        return cycle

    def schedule_division(self, cycles):
        """Releases the divider so that its first division ends after the given ring cycles."""
        self.released = True
        self.next_division = self.ring + cycles
        self.pending = []

    def _pfd_edge(self, which, when):
        if which == "up":
            if not self.up:
                self.up_since = when
            self.up = True
        else:
            if not self.down:
                self.down_since = when
            self.down = True
        if self.up and self.down and self.reset_at is None:
            self.reset_at = when + self.reset_delay

    def _law_correction(self, icp, now):
        """Charge that the measured law gives this comparison beyond the plant's own DC currents.

        The law holds the pump's charge into the filter against the feedback edge's offset, at the
        setting it was measured at, and runs on beyond its ends with the slope of its last two
        points. Within the pump's compliance the plant's own charge is that of its units over the
        time that each side was on, so the difference goes into C2 at the reset.
        """
        offsets, charges, law_icp = self.charge_law
        if icp != law_icp:
            raise ValueError(f"the pump's charge law was measured at icp = {law_icp}, not {icp}")
        late = self.down_since - self.up_since
        if late <= offsets[0]:
            charge = charges[0] + (late - offsets[0]) * (charges[1] - charges[0]) / (offsets[1] - offsets[0])
        elif late >= offsets[-1]:
            charge = charges[-1] + (late - offsets[-1]) * (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
        else:
            charge = float(np.interp(late, offsets, charges))
        pump = self.params["pump"]
        own = icp * (pump["unit_up_a"] * (now - self.up_since) - pump["unit_dn_a"] * (now - self.down_since))
        return charge - own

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
