"""The loop model's parameters at one corner, fitted to the block runs that the fit library leaves in a run folder."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model import loop
from model import params as parameters
from model.waves import FitError, crossings, read_settings, read_table

REFERENCE_HZ = 50e6
COMPLIANCE_SHARE = 0.05   # pump current within 5% of its value at vmid
MATCH_SHARE = 0.03        # up and down within 3% of each other
V2I_SLOPE_SHARE = 0.5     # V2I linear while its slope is at least half its slope across the window

# The ring's coarse tail line. With filt_fast asserted it settles from bias enable to a tenth of
# an LSB (0.24% of the unit current, about six time constants) in 0.68 us at tt and 0.88 us at
# ss_hot, in the ring_core_line block bench on the schematic, so the slower corner sets the fast
# time constant. Open, the line sits behind 7.4 MOhm on about 17 pF of tail gate.
LINE_SETTLE_S = 0.88e-6
LINE_SETTLE_SHARE = 0.1 / 42.4
#
# The line follows the bias cell's ib_ring, which rises 23% from -40 to 125 C: 36.8, 40.4 and
# 45.3 uA at tt in a DC run of the schematic. The same shares are used at every corner, because
# the fit runs no DC point of the bias over temperature.
BIAS_CURRENT_TEMPS_C = [-40.0, 27.0, 125.0]
BIAS_CURRENT_UA = [36.8, 40.4, 45.3]
BIAS_LINE = {"fast_tau_s": LINE_SETTLE_S / math.log(1 / LINE_SETTLE_SHARE), "slow_tau_s": 7.4e6 * 17e-12,
             "current_temps_c": BIAS_CURRENT_TEMPS_C,
             "current_share": [current / BIAS_CURRENT_UA[1] for current in BIAS_CURRENT_UA],
             "source": "ring_core_line block bench at ss_hot, the filter's resistor and gate capacitance, and the"
                       " bias's ib_ring over temperature at tt, schematic"}


# RING
# Interpolation law over codes: a monotone piecewise cubic (PCHIP) through the codes measured at
# the corner's temperature, at each band and threshold. At the other temperatures the ratio to
# the corner's table is measured at a few codes and is linear in code between them.
def read_ring(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no such file: {path}")
    ring = {}
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise FitError(f"{path} has no rows")
    for number, row in enumerate(rows, start=2):
        try:
            temp, band, vctrl, code = float(row["temp_c"]), row["band"], float(row["vctrl_v"]), int(row["code"])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path} line {number} cannot be read") from None
        if band not in parameters.BANDS:
            raise FitError(f"{path} line {number}: no band {band!r}")
        text = row.get("frequency_hz") or ""
        if not text.strip():
            raise FitError(f"{path} line {number}: the {band} band did not oscillate at code {code}, {vctrl} V, {temp} C")
        frequency = float(text)
        if not math.isfinite(frequency) or frequency <= 0:
            raise FitError(f"{path} line {number}: frequency {text} is not a positive number")
        ring.setdefault(temp, {}).setdefault(band, {}).setdefault(vctrl, {})[code] = frequency
    return ring


def interpolate_codes(measured, held_out=None):
    """Frequencies of all 64 codes through the measured ones, leaving the held-out code out."""
    codes = sorted(code for code in measured if code != held_out)
    if len(codes) < 3 or codes[0] != 0 or codes[-1] != parameters.CODES - 1:
        raise FitError(f"the ring fit needs codes 0 and 63 and one more, not {codes}")
    law = PchipInterpolator(codes, [measured[code] for code in codes])
    return law(np.arange(parameters.CODES))


def ring_tables(ring, corner_temp, levels, held_out):
    """Tables of the parameter file, and the largest interpolation error at the held-out code in percent."""
    if corner_temp not in ring:
        raise FitError(f"the ring was not run at the corner's temperature, {corner_temp} C")
    temps = sorted(ring)
    tables = {"temps_c": temps, "levels_v": list(levels)}
    worst = 0.0
    for band in parameters.BANDS:
        tables[band] = {}
        for edge, level in zip(("vlo_hz", "vhi_hz"), levels):
            rows = []
            corner = _level(ring[corner_temp], band, level)
            if held_out not in corner:
                raise FitError(f"the held-out code {held_out} was not measured in the {band} band")
            table = interpolate_codes(corner, held_out)
            error = 100 * (table[held_out] - corner[held_out]) / corner[held_out]
            print(f"ring fit: {band} band at {level:.3f} V, code {held_out} off by {error:+.2f}%", file=sys.stderr)
            worst = max(worst, abs(error))
            for temp in temps:
                if temp == corner_temp:
                    rows.append(list(table))
                    continue
                measured = _level(ring[temp], band, level)
                codes = sorted(measured)
                if len(codes) < 2 or codes[0] != 0 or codes[-1] != parameters.CODES - 1:
                    raise FitError(f"at {temp} C the {band} band needs codes 0 and 63, not {codes}")
                ratio = np.interp(np.arange(parameters.CODES), codes, [measured[code] / table[code] for code in codes])
                rows.append(list(table * ratio))
            tables[band][edge] = rows
    return tables, worst


def preset_ring(path, vctrl, temp, frequency=None):
    """Ring entry from one code's tuning curve, for a run at that code alone: a line with the
    curve's local slope at vctrl, through the curve's straight interpolation there or through
    frequency where it is given, at the two measured levels on either side of it and copied to
    every code and band.

    The slope is that at vctrl of the parabola through the three levels nearest it (the two ends
    of a curve of two). A run inside the lock window moves vctrl by tens of mV, so the ring's
    small-signal gain there is what it sees; the chord of the segment overstates it where the
    curve bends, which on the extracted ring core made the model lead the transistor run (the
    design note on the loop bench's preset fit, second attempt).
    """
    curve = read_table(path)
    levels, frequencies = curve["vctrl_v"], curve["frequency_hz"]
    if levels.size < 2 or np.any(np.diff(levels) <= 0) or np.any(frequencies <= 0):
        raise FitError(f"{path} is not a tuning curve of two levels or more")
    if not levels[0] <= vctrl <= levels[-1]:
        raise FitError(f"the preset vctrl {vctrl} V lies outside the curve's levels")
    index = min(int(np.searchsorted(levels, vctrl, side="right")) - 1, levels.size - 2)
    # The line passes through the curve's straight interpolation at vctrl, where the settling run's
    # oscillator runs, so that the model starts at the frequency that the bench set. A lock
    # voltage measured on the transistor top comes with its own frequency instead.
    if frequency is None:
        at = float(np.interp(vctrl, levels, frequencies))
    elif not math.isfinite(frequency) or frequency <= 0:
        raise FitError(f"the preset frequency {frequency} Hz is not a positive number")
    else:
        at = float(frequency)
    if levels.size == 2:
        slope = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    else:
        nearest = np.argsort(np.abs(levels - vctrl), kind="stable")[:3]
        nearest.sort()
        a, b, _ = np.polyfit(levels[nearest], frequencies[nearest], 2)
        slope = 2 * a * vctrl + b
    low, high = float(levels[index]), float(levels[index + 1])
    row = {"vlo_hz": [[float(at + slope * (low - vctrl))] * parameters.CODES],
           "vhi_hz": [[float(at + slope * (high - vctrl))] * parameters.CODES]}
    return {"temps_c": [temp], "levels_v": [low, high], "slow": row, "fast": row}


# RING LAG
# The ring follows a step of vctrl late: behind the V2I, the fine line and the replica's loop,
# which resets vbp for the new tail current. The edges of a fit run, from the second half of its
# first level to its end, are fitted with one pole shared by every step k at time t_k:
#   f(t) = f0 + sum_k d_k (1 - e^(-(t - t_k) / lag)) for t > t_k,
# so that the edge count is n(t) = n0 + f0 t + sum_k d_k s(t - t_k) with
# s(u) = u - lag (1 - e^(-u / lag)). For each lag on a grid n0, f0 and the d_k are a linear fit,
# and the lag with the least residual is refined between its neighbours. One pole fitted this way
# carries the response's mean delay, so that it adds about the phase at the loop's bandwidth that
# a delay and a slower pole would.
LAG_GRID_S = np.linspace(0.0, 60e-9, 241)
LAG_LEAST_STEP_SHARE = 0.002   # each step must move the frequency by at least 0.2%
LAG_LEAST_EDGES = 8            # in each level


def _lag_fit(edges, steps, lag):
    """Linear fit of n0, f0 and each step's d_k for one lag: the coefficients and the residual."""
    columns = [np.ones_like(edges), edges]
    for step in steps:
        u = np.clip(edges - step, 0.0, None)
        columns.append(u - lag * -np.expm1(-u / lag) if lag > 0 else u)
    matrix = np.column_stack(columns)
    counts = np.arange(edges.size, dtype=float)
    scale = np.abs(matrix).max(axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / scale, counts, rcond=None)
    solution = solution / scale
    return solution, float(np.sum((matrix @ solution - counts) ** 2))


def ring_lag(edges, steps):
    """One-pole time constant of the ring's answer to the vctrl steps of a fit run, from its rising
    edges; steps are the times of its levels, the first level's start first. Returns the lag and
    each step's frequency change."""
    edges = np.asarray(edges, dtype=float)
    steps = [float(step) for step in steps]
    if len(steps) < 2:
        raise FitError("a ring lag needs a fit run of two levels or more")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(steps) <= 0):
        raise FitError("the fit run's edges or steps are not in order")
    bounds = steps + [math.inf]
    for index in range(len(steps)):
        count = np.count_nonzero((edges >= bounds[index]) & (edges < bounds[index + 1]))
        if count < 2 * LAG_LEAST_EDGES if index == 0 else count < LAG_LEAST_EDGES:
            raise FitError(f"the fit run's level {index} holds {count} edges, too few to time the ring's answer")
    used = edges[edges >= (steps[0] + steps[1]) / 2]
    moves = steps[1:]
    residuals = [_lag_fit(used, moves, lag)[1] for lag in LAG_GRID_S]
    best = int(np.argmin(residuals))
    if best == LAG_GRID_S.size - 1:
        raise FitError(f"the ring answers vctrl more slowly than {LAG_GRID_S[-1] * 1e9:.0f} ns")
    low, high = LAG_GRID_S[max(best - 1, 0)], LAG_GRID_S[best + 1]
    for _ in range(40):  # golden-section search between the grid's neighbours
        a = high - (high - low) * 0.618034
        b = low + (high - low) * 0.618034
        if _lag_fit(used, moves, a)[1] < _lag_fit(used, moves, b)[1]:
            high = b
        else:
            low = a
    lag = (low + high) / 2
    solution, _ = _lag_fit(used, moves, lag)
    f0, changes = solution[1], [float(change) for change in solution[2:]]
    for step, change in zip(moves, changes):
        if abs(change) < LAG_LEAST_STEP_SHARE * f0:
            raise FitError(f"the step at {step * 1e9:.2f} ns moves the ring by {abs(change / f0) * 100:.3f}%, too little "
                           "to time its answer")
    return float(lag), changes


def read_lag_run(path):
    """Steps and rising edges of a fit run, from a file of 'step' and 'edge' rows with a time_s each."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no such file: {path}")
    steps, edges = [], []
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    for number, row in enumerate(rows, start=2):
        try:
            kind, time = row["kind"], float(row["time_s"])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path} line {number} cannot be read") from None
        if kind not in ("step", "edge") or not math.isfinite(time):
            raise FitError(f"{path} line {number} cannot be read")
        (steps if kind == "step" else edges).append(time)
    if not steps or not edges:
        raise FitError(f"{path} holds no steps or no edges")
    return steps, edges


def _level(by_band, band, level):
    if band not in by_band:
        raise FitError(f"the {band} band was not run")
    for vctrl, codes in by_band[band].items():
        if abs(vctrl - level) < 1e-4:
            return codes
    raise FitError(f"the {band} band was not run at {level} V")


# PUMP AND V2I
def pump(up_table, down_table, icp, vmid):
    """Current per icp unit over vctrl, its value at vmid, and the compliance range around vmid."""
    vctrl = up_table["v-sweep"]
    if not np.allclose(vctrl, down_table["v-sweep"]):
        raise FitError("the pump's up and down sweeps do not share their vctrl points")
    up = up_table["i(v_pump)"] / icp
    down = -down_table["i(v_pump)"] / icp
    up_mid, down_mid = np.interp(vmid, vctrl, up), np.interp(vmid, vctrl, down)
    if up_mid <= 0 or down_mid <= 0:
        raise FitError(f"the pump gives no current at vmid (up {up_mid:.3g} A, down {down_mid:.3g} A a unit)")
    good = ((np.abs(up / up_mid - 1) <= COMPLIANCE_SHARE) & (np.abs(down / down_mid - 1) <= COMPLIANCE_SHARE)
            & (np.abs(up - down) <= MATCH_SHARE * (up + down) / 2))
    low, high = _span(vctrl, good, vmid, "the pump is out of compliance at vmid")
    return {"unit_up_a": float(up_mid), "unit_dn_a": float(down_mid), "compliance_v": [low, high],
            "vctrl_v": [float(v) for v in vctrl], "up_a_per_unit": [float(i) for i in up],
            "dn_a_per_unit": [float(i) for i in down]}


def v2i_range(table, levels, vmid):
    """vctrl span around vmid where the fine current's slope is at least half its slope across the window."""
    vctrl, current = table["v-sweep"], table["i(v_fine)"]
    window = (np.interp(levels[1], vctrl, current) - np.interp(levels[0], vctrl, current)) / (levels[1] - levels[0])
    if window == 0:
        raise FitError("the V2I's fine current does not change across the window")
    slope = np.gradient(current, vctrl) / window
    return list(_span(vctrl, slope >= V2I_SLOPE_SHARE, vmid, "the V2I is not linear at vmid"))


def _span(x, good, centre, message):
    """The contiguous run of good points around the point nearest centre, as its end values."""
    index = int(np.argmin(np.abs(x - centre)))
    if not good[index]:
        raise FitError(message)
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(x) - 1 and good[high + 1]:
        high += 1
    return float(x[low]), float(x[high])


# FILTER
# Least squares on the impedance at vctrl, 1 kHz to 100 MHz, in relative complex error. The model
# is the loop's own: R in series with C1, shunted by C2.
def filter_values(table):
    frequency = table["frequency"]
    z = table["re_z"] + 1j * table["im_z"]
    chosen = (frequency >= 1e3) & (frequency <= 100e6)
    frequency, z = frequency[chosen], z[chosen]
    if frequency.size < 10:
        raise FitError("the filter's AC run has too few points between 1 kHz and 100 MHz")
    omega = 2 * np.pi * frequency
    if not (z[0].imag < 0 and z[-1].imag < 0):
        raise FitError("the filter's impedance is not capacitive at both ends of the sweep")
    total = -1 / (omega[0] * z[0].imag)
    c2 = -1 / (omega[-1] * z[-1].imag)
    r = float(np.max(z.real)) * (total / max(total - c2, 1e-18)) ** 2
    if not (total > c2 > 0 and r > 0):
        raise FitError("the filter's impedance is not that of R and C1 shunted by C2")
    s = 1j * omega

    def residual(logs):
        rv, c1v, c2v = np.exp(logs)
        error = loop.impedance(s, rv, c1v, c2v) / z - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([r, total - c2, c2]), x_scale=1.0)
    r, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(loop.impedance(s, r, c1, c2) / z - 1)))
    if worst > 0.05:
        raise FitError(f"the filter's impedance departs {100 * worst:.1f}% from R, C1 and C2")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "fit_error_pct": 100 * worst}


# WINDOW COMPARATORS
# The plant asserts win_hi above vhi plus half the hysteresis and releases it below vhi less
# half, and the same about vlo, so each threshold is the middle of its two trip points. The
# trip points are vctrl where each output crosses half the supply in a slow ramp up and down.
def window(table, vdd):
    half = vdd / 2
    time, vctrl = table["time"], table["v(vctrl)"]

    def trip(signal, direction, what):
        return float(np.interp(_one(crossings(time, table[signal], half, direction), what), time, vctrl))

    trips = {
        "hi_assert": trip("v(win_hi)", "rise", "win_hi rising"),
        "hi_release": trip("v(win_hi)", "fall", "win_hi falling"),
        "lo_assert": trip("v(win_lo)", "rise", "win_lo rising"),
        "lo_release": trip("v(win_lo)", "fall", "win_lo falling"),
    }
    hi_width = trips["hi_assert"] - trips["hi_release"]
    lo_width = trips["lo_release"] - trips["lo_assert"]
    if hi_width < 0 or lo_width < 0:
        raise FitError(f"a comparator trips with negative hysteresis ({hi_width:.4f}, {lo_width:.4f} V)")
    vlo = (trips["lo_assert"] + trips["lo_release"]) / 2
    vhi = (trips["hi_assert"] + trips["hi_release"]) / 2
    taps = {name: float(np.mean(table[f"v({name})"])) for name in ("vlo", "vmid", "vhi")}
    if not vlo < taps["vmid"] < vhi:
        raise FitError(f"vmid {taps['vmid']:.3f} V does not lie between the thresholds {vlo:.3f} and {vhi:.3f} V")
    return {"vlo": float(vlo), "vmid": taps["vmid"], "vhi": float(vhi), "hysteresis": float((hi_width + lo_width) / 2),
            "hysteresis_hi": float(hi_width), "hysteresis_lo": float(lo_width), "taps": taps, "trips": trips}


def _one(values, what):
    if len(values) != 1:
        raise FitError(f"expected one trip of {what}, found {len(values)}")
    return float(values[0])


# DIVIDER
# The latency is the time from the clock edge that ends a division to the feedback edge: the last
# clock edge before each feedback edge, from the second feedback edge on. The divider's first
# division after div_rst falls ends on clock edge N + offset, counting the first edge after the
# release as one; the plant counts N, so the offset goes into the file.
def divider_latency(table, ratio, vdd):
    half = vdd / 2
    time = table["time"]
    release = crossings(time, table["v(div_rst)"], half, "fall")
    if len(release) != 1:
        raise FitError(f"expected div_rst to fall once, found {len(release)}")
    clock = crossings(time, table["v(clk)"], half, "rise")
    clock = clock[clock > release[0]]
    feedback = crossings(time, table["v(fb_clk)"], half, "rise")
    feedback = feedback[(feedback > release[0]) & (feedback > clock[0] if clock.size else True)]
    if len(feedback) < 3 or clock.size < 2:
        raise FitError(f"the divider gave {len(feedback)} feedback edges after release, fewer than three")
    ending = [int(np.searchsorted(clock, edge)) - 1 for edge in feedback]
    latencies = feedback - clock[ending]
    counts = np.diff(ending)
    if np.any(counts != ratio):
        raise FitError(f"the divider counted {list(counts)} clock edges between feedback edges, not {ratio}")
    steady = latencies[1:]
    if np.ptp(steady) > 20e-12:
        raise FitError(f"the divider's latency is not steady: {np.round(latencies * 1e12, 1)} ps")
    return float(steady.mean()), float(latencies[0]), ending[0] + 1 - ratio


# PFD
# With the reference and feedback edges together, up and dn each stay on for the reset delay.
def reset_delay(table, vdd, after=20e-9):
    half = vdd / 2
    widths = []
    for signal in ("v(up)", "v(dn)"):
        rises = crossings(table["time"], table[signal], half, "rise")
        falls = crossings(table["time"], table[signal], half, "fall")
        rises = rises[rises > after]
        pulses = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
        if len(pulses) < 2:
            raise FitError(f"{signal} gave fewer than two pulses after {after * 1e9:.0f} ns")
        widths.extend(pulses[-2:])
    return float(np.mean(widths))


def pfd(table, vdd, icp):
    return {"reset_delay_s": reset_delay(table, vdd), "icp": icp}


# PUMP CHARGE LAW
# The charge that the pump gives the lpf cell in each cycle, against the measured offset of the
# feedback edge, is the law that the plant follows at each reset. Comparisons closer than
# OFFSET_MERGE are one point, their mean. Each cycle's window starts 5 ns before its reference
# edge, when the pump has settled from the comparison before.
OFFSET_LEAD = 5e-9
OFFSET_PAIRING = 2e-9   # a feedback edge this far from its reference edge is no comparison
OFFSET_MERGE = 10e-12


def offset_charges(table, vdd, warm_up):
    """Feedback offset and the pump's charge into the filter of every cycle after the warm-up."""
    half = vdd / 2
    time, current = table["time"], table["i(v_pump)"]
    reference = crossings(time, table["v(reference)"], half, "rise")
    feedback = crossings(time, table["v(feedback)"], half, "rise")
    if reference.size < warm_up + 3:
        raise FitError(f"the offset run gave {reference.size} reference edges, too few after a warm-up of {warm_up}")
    offsets, charges = [], []
    for index in range(warm_up, reference.size):
        edge = reference[index]
        start = edge - OFFSET_LEAD
        end = reference[index + 1] - OFFSET_LEAD if index + 1 < reference.size else edge + (edge - reference[index - 1]) - OFFSET_LEAD
        if end > time[-1]:
            break
        near = feedback[np.abs(feedback - edge) < OFFSET_PAIRING]
        if near.size != 1:
            raise FitError(f"the offset run's reference edge at {edge * 1e9:.2f} ns has {near.size} feedback edges near it")
        offsets.append(float(near[0] - edge))
        charges.append(_integral(time, current, start, end))
    if len(offsets) < 4:
        raise FitError(f"the offset run gave {len(offsets)} comparisons, fewer than four")
    return np.array(offsets), np.array(charges)


def _integral(time, values, start, end):
    inside = (time > start) & (time < end)
    x = np.concatenate([[start], time[inside], [end]])
    y = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def pump_offset(table, vdd, warm_up, icp, pump_values, reset_delay_s):
    offsets, charges = offset_charges(table, vdd, warm_up)
    order = np.argsort(offsets)
    points = []
    for offset, charge in zip(offsets[order], charges[order]):
        if points and offset - points[-1][0][-1] < OFFSET_MERGE:
            points[-1][0].append(offset)
            points[-1][1].append(charge)
        else:
            points.append(([offset], [charge]))
    law_offsets = np.array([np.mean(group) for group, _ in points])
    law_charges = np.array([np.mean(group) for _, group in points])
    if np.sum(law_offsets > 0) < 2 or np.sum(law_offsets < 0) < 2:
        raise FitError("the offset run needs two feedback offsets or more both early and late")
    late_slope = (law_charges[-1] - law_charges[-2]) / (law_offsets[-1] - law_offsets[-2])
    early_slope = (law_charges[1] - law_charges[0]) / (law_offsets[1] - law_offsets[0])
    if late_slope <= 0 or early_slope <= 0 or np.any(np.diff(law_charges) <= 0):
        raise FitError(f"the pump's charge does not rise with the feedback offset: {np.round(law_charges * 1e15, 2)} fC")
    at_zero = float(np.interp(0.0, law_offsets, law_charges))
    modelled = (pump_values["unit_up_a"] - pump_values["unit_dn_a"]) * icp * reset_delay_s
    return {"charge_law_offsets_s": [float(t) for t in law_offsets], "charge_law_c": [float(q) for q in law_charges],
            "charge_law_icp": icp, "charge_at_zero_c": at_zero, "offset_charge_c": at_zero - modelled,
            "late_gain": float(late_slope / (pump_values["unit_up_a"] * icp)),
            "early_gain": float(early_slope / (pump_values["unit_dn_a"] * icp))}


# PARAMETER FILE
def fit(folder, preset_vctrl=None, preset_hz=None):
    folder = Path(folder)
    settings = read_settings(folder / "fits.txt")
    try:
        vdd = float(settings["vdd_v"])
        temp = float(settings["temp_c"])
        levels = [float(value) for value in settings["ring_levels_v"].split()]
        held_out = int(settings["ring_held_out"])
        icp = int(settings["pump_icp"])
        ratio = int(settings["divider_ratio"])
        pfd_icp = int(settings["pfd_icp"])
    except (KeyError, ValueError) as problem:
        raise FitError(f"fits.txt lacks or garbles a setting: {problem}") from None
    law = "offset" in settings.get("parts", "").split()
    if law:
        try:
            law_icp, warm_up = int(settings["offset_icp"]), int(settings["offset_warm_up"])
        except (KeyError, ValueError) as problem:
            raise FitError(f"fits.txt lacks or garbles a charge-law setting: {problem}") from None
    if len(levels) != 2 or not levels[0] < levels[1]:
        raise FitError("ring_levels_v must be two increasing levels")
    if "ring" in settings.get("parts", "ring").split() and (preset_vctrl is not None or preset_hz is not None):
        raise FitError("a preset vctrl or frequency needs a run without the ring's fits")

    windows = window(read_table(folder / "window.data"), vdd)
    if "ring" in settings.get("parts", "ring").split():
        ring, ring_error = ring_tables(read_ring(folder / "ring.csv"), temp, levels, held_out)
    else:
        try:
            preset = float(settings["preset_vctrl_v"]) if preset_vctrl is None else float(preset_vctrl)
        except (KeyError, ValueError):
            raise FitError("fits.txt has no preset_vctrl_v for the preset's tuning curve") from None
        if not math.isfinite(preset):
            raise FitError(f"the preset vctrl {preset} V is not a number")
        ring, ring_error = preset_ring(folder / "preset.data", preset, temp, preset_hz), None
    # The ring's lag from the fit run of one code in the window (the fit library's lag run)
    steps, edges = read_lag_run(folder / "ring_lag.csv")
    ring["lag_s"], _ = ring_lag(edges, steps)
    up, down = read_table(folder / "pump_up.data"), read_table(folder / "pump_down.data")
    latency, first, offset = divider_latency(read_table(folder / "divider.data"), ratio, vdd)
    values = {
        "corner": settings.get("corner", ""),
        "source": f"schematic, block runs at the corner in {folder}",
        "vdd_v": vdd,
        "temp_c": temp,
        "reference_hz": REFERENCE_HZ,
        "window_v": {key: windows[key] for key in ("vlo", "vmid", "vhi", "hysteresis")},
        "window_detail": {key: windows[key] for key in ("hysteresis_hi", "hysteresis_lo", "taps", "trips")},
        "vctrl_limits_v": v2i_range(up, levels, windows["vmid"]),
        "ring": ring,
        "pump": pump(up, down, icp, windows["vmid"]),
        "filter": filter_values(read_table(folder / "filter.data")),
        "divider": {"latency_s": latency, "first_latency_s": first, "release_offset_cycles": offset, "ratio": ratio},
    }
    values["pfd"] = pfd(read_table(folder / "pfd.data"), vdd, pfd_icp)
    values["bias_line"] = dict(BIAS_LINE)
    if law:
        values["pump"].update(pump_offset(read_table(folder / "offset.data"), vdd, warm_up, law_icp,
                                          values["pump"], values["pfd"]["reset_delay_s"]))
    parameters.check(values)
    return values, ring_error


def figures(values, ring_error):
    pump_values, filt = values["pump"], values["filter"]
    return {
        **({} if ring_error is None else {"ring_fit_error_pct": ring_error}),
        "filter_r_kohm": filt["r_ohm"] / 1e3,
        "filter_c1_pf": filt["c1_f"] * 1e12,
        "filter_c2_pf": filt["c2_f"] * 1e12,
        "pump_unit_up_ua": pump_values["unit_up_a"] * 1e6,
        "pump_unit_dn_ua": pump_values["unit_dn_a"] * 1e6,
        "pump_compliance_low_v": pump_values["compliance_v"][0],
        "pump_compliance_high_v": pump_values["compliance_v"][1],
        "v2i_limit_low_v": values["vctrl_limits_v"][0],
        "v2i_limit_high_v": values["vctrl_limits_v"][1],
        "window_vlo_v": values["window_v"]["vlo"],
        "window_vhi_v": values["window_v"]["vhi"],
        "window_hysteresis_mv": values["window_v"]["hysteresis"] * 1e3,
        "divider_latency_ns": values["divider"]["latency_s"] * 1e9,
        "ring_lag_ns": parameters.lag(values) * 1e9,
        "divider_release_offset_cycles": values["divider"]["release_offset_cycles"],
        "pfd_reset_delay_ps": values["pfd"]["reset_delay_s"] * 1e12,
        **({"pump_offset_charge_fc": pump_values["offset_charge_c"] * 1e15,
            "pump_late_gain": pump_values["late_gain"], "pump_early_gain": pump_values["early_gain"]}
           if "charge_law_c" in pump_values else {}),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model's parameters to the block runs in a run folder.")
    parser.add_argument("folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--preset-vctrl", type=float, help="in place of fits.txt's preset_vctrl_v")
    parser.add_argument("--preset-hz", type=float, help="the preset line's frequency at that vctrl")
    args = parser.parse_args(argv)
    try:
        values, ring_error = fit(args.folder, args.preset_vctrl, args.preset_hz)
    except (FitError, ValueError) as problem:
        print(f"model fit: {problem}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(values, indent=1) + "\n")
    for name, value in figures(values, ring_error).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
