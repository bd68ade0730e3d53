"""Phase noise of the loop by source, from the ring's impulse sensitivity function and device noise, and its rms jitter."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import icp as pump_setting
from model import loop
from model import params as parameters

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)        # integration band of the jitter row, Hz
SOURCES = ("ring", "pump", "filter", "v2i", "reference")
WHITE_FROM = 300e6         # the ring's white level is the mean density at and above this, Hz
SPLIT_TOLERANCE = 0.02     # the ring's groups in quadrature against the ring's own figure

# The reference is a source outside the IP followed by a kit buffer. No simulator here gives the
# phase noise of a crystal source, so its floor is assumed, flat, at the 50 MHz input.
REFERENCE_FLOOR_DBC = -150.0


# JITTER
# With L(f) the single-sideband phase noise in dBc/Hz, the phase variance over the band is
#   sigma_phi^2 = 2 * integral of 10^(L/10) df
# and the rms jitter is sigma_phi / (2 pi f_carrier). L is taken as linear in log f between its
# points, and each segment is integrated exactly as a power law.
def integrate(frequencies, level_dbc, band=BAND):
    """Integral of 10^(L/10) over the band, in rad^2 / 2."""
    f = np.asarray(frequencies, dtype=float)
    level = np.asarray(level_dbc, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or len(f) < 2:
        raise ValueError("phase noise: needs two points or more, with a level at each frequency")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(level)):
        raise ValueError("phase noise: a frequency or level is not a finite number")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("phase noise: frequencies must be positive and increasing")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise: points span {f[0]:g} to {f[-1]:g} Hz, not the band {low:g} to {high:g} Hz")

    edges = np.unique(np.clip(np.concatenate(([low], f, [high])), low, high))
    log_level = np.interp(np.log(edges), np.log(f), level * math.log(10) / 10)
    total = 0.0
    for f1, f2, y1, y2 in zip(edges[:-1], edges[1:], log_level[:-1], log_level[1:]):
        slope = (y2 - y1) / math.log(f2 / f1)   # power law exponent of this segment
        if abs(slope + 1) < 1e-9:
            total += math.exp(y1) * f1 * math.log(f2 / f1)
        else:
            total += math.exp(y1) * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_rms(frequencies, level_dbc, carrier_hz, band=BAND):
    """Rms jitter in seconds of phase noise L(f) around a carrier, over the band."""
    if not carrier_hz > 0:
        raise ValueError("phase noise: the carrier frequency must be positive")
    variance = 2 * integrate(frequencies, level_dbc, band)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def dbc(phase_psd):
    """L(f) in dBc/Hz from a single-sided phase spectral density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


# RING
# A charge q injected at a node at phase theta of the cycle moves the output phase by h(theta) q,
# with h in rad/C (Hajimiri and Lee's Gamma / q_max). With the ring frozen at theta, the noise
# currents into its nodes, each weighted by its node's h and summed, give a rate of phase change
# whose density S(theta, f) is in (rad/s)^2/Hz. Then
#   white:   S_phi(f) = <S_white(theta)> / (2 pi f)^2
#   flicker: S_phi(f) = <sqrt(S_flicker(theta, f))>^2 / (2 pi f)^2
# where <> is the mean over the cycle. The flicker term takes each source as moving the phase the
# same way all through the cycle. That holds for the bias and tail devices, whose slow noise
# moves the frequency, and overstates the switching pairs, whose sign turns within the cycle.
def cycle_mean(phases, values):
    """Mean over one cycle of samples at cycle fractions, by the trapezoid rule on the wrapped samples."""
    x = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(x)
    x, y = x[order], np.asarray(values, dtype=float)[order]
    x = np.concatenate((x, x[:1] + 1))
    y = np.concatenate((y, y[:1]))
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def isf_figures(phases, sensitivity):
    """Rms and dc values of the sensitivity over the cycle, in its own units."""
    rms = math.sqrt(cycle_mean(phases, np.square(sensitivity)))
    return rms, cycle_mean(phases, sensitivity)


def cycle_levels(f, frozen_phases, noise_frequencies, white, flicker):
    """Cycle means of the frozen ring's white and flicker densities, in (rad/s)^2/Hz, at the offsets f.

    white holds one density for each frozen phase, and flicker one row of densities over
    noise_frequencies for each.
    """
    white_eff = cycle_mean(frozen_phases, white)
    flicker = np.clip(np.asarray(flicker, dtype=float), 0, None)
    amplitude = np.array([np.interp(np.log(f), np.log(noise_frequencies), np.sqrt(row)) for row in flicker])
    flicker_eff = np.array([cycle_mean(frozen_phases, amplitude[:, k]) ** 2 for k in range(len(f))])
    return white_eff, flicker_eff


def ring_phase_psd(f, frozen_phases, noise_frequencies, white, flicker):
    """Free-running ring phase noise, single-sided rad^2/Hz, at the offsets f."""
    white_eff, flicker_eff = cycle_levels(f, frozen_phases, noise_frequencies, white, flicker)
    return (white_eff + flicker_eff) / (2 * np.pi * np.asarray(f)) ** 2


def ring_phase_parts(f, frozen_phases, noise_frequencies, white, flicker):
    """White and flicker parts of ring_phase_psd."""
    white_eff, flicker_eff = cycle_levels(f, frozen_phases, noise_frequencies, white, flicker)
    scale = (2 * np.pi * np.asarray(f)) ** 2
    return white_eff / scale, flicker_eff / scale


def split_white(frequencies, density, floor_from):
    """White level and flicker excess of a current density: the white level is the mean density at
    and above floor_from, and the flicker part is what lies above it."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    top = frequencies >= floor_from
    if not np.any(top):
        raise ValueError(f"noise spectrum: no point at or above {floor_from:g} Hz for the white level")
    white = float(np.mean(density[top]))
    return white, np.clip(density - white, 0, None)


# LOOP SHAPING
# Output phase for each source, with G the open loop of model.loop (the PFD's sampling delay
# included):
# The ring follows vctrl and the V2I's current through its lag (params.lag), a pole in Kv(s).
#   ring (free-running phase):   1 / (1 + G)
#   V2I (current into the ring): 2 pi (Kv / gm) / s / (1 + G), Kv / gm being the ring's Hz per A
#   pump current noise:          Z 2 pi Kv / s / (1 + G)
#   filter resistor (4kTR):      C1 / (C1 + C2 + s R C1 C2) * 2 pi Kv / s / (1 + G)
#   reference phase:             N G / (1 + G)
class Loop:
    def __init__(self, kv, icp, r, c1, c2, n, t_ref, lag=0.0):
        self.kv, self.icp, self.r, self.c1, self.c2, self.n, self.t_ref = kv, icp, r, c1, c2, n, t_ref
        self.lag = lag

    def open(self, f):
        return loop.open_loop(f, self.kv, self.icp, self.r, self.c1, self.c2, self.n, self.t_ref, self.lag)

    def high_pass(self, f):
        return 1 / (1 + self.open(f))

    def vco_gain(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kv / (s * (1 + s * self.lag))

    def pump(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return loop.impedance(s, self.r, self.c1, self.c2) * self.vco_gain(f) * self.high_pass(f)

    def resistor(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        return divider * self.vco_gain(f) * self.high_pass(f)

    def reference(self, f):
        g = self.open(f)
        return self.n * g / (1 + g)


# OPERATING POINT
# N = 16 in the fast band: the code whose lock voltage lies nearest the middle of the window, the
# lock voltage from the tuning law at the levels where the ring was measured, Kv at that code, the
# pump at the logic's setting for that code and the file's mean unit, and the loop's parts.
# A parameter file fitted to one preset code copies that code's line to every code, so the bench
# that fitted it names the code, which must then hold the target between the ring's levels.
def operating_point(params, settings, n=16, band="fast", code=None):
    target = n * params["reference_hz"]
    window = params["window_v"]
    bottom = parameters.levels(params)[0]
    if code is None:
        candidates = range(parameters.CODES)
    elif isinstance(code, int) and not isinstance(code, bool) and 0 <= code < parameters.CODES:
        candidates = [code]
    else:
        raise ValueError(f"no code {code!r} in the {band} band")
    best = None
    for candidate in candidates:
        low, high = parameters.edges(params, band, candidate)
        if not low <= target <= high:
            continue
        vctrl = bottom + (target - low) / parameters.gain(params, band, candidate)
        if best is None or abs(vctrl - window["vmid"]) < abs(best[1] - window["vmid"]):
            best = (candidate, vctrl)
    if best is None:
        which = f"code {code} of the {band} band does not hold" if code is not None else f"no code of the {band} band holds"
        raise ValueError(f"{which} {target / 1e6:g} MHz inside the window")
    code, vctrl = best
    pin = parameters.BANDS.index(band) ^ 1
    key = (n // 2, pin, code)
    if key not in settings:
        raise ValueError(f"the pump rule gives no setting at N = {n}, {band} band, code {code}")
    units = settings[key]
    if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= 15:
        raise ValueError(f"the pump rule gives {units!r} units at N = {n}, {band} band, code {code}")
    pump = params["pump"]
    unit = (pump["unit_up_a"] + pump["unit_dn_a"]) / 2
    filt = params["filter"]
    return {
        "n": n, "band": band, "code": code, "vctrl_v": vctrl, "target_hz": target,
        "kv_hz_per_v": parameters.gain(params, band, code),
        "icp_a": units * unit, "icp_code": units, "icp_from": "pll_icp",
        "r_ohm": filt["r_ohm"], "c1_f": filt["c1_f"], "c2_f": filt["c2_f"],
        "t_ref_s": 1 / params["reference_hz"], "temp_c": params["temp_c"],
        "reset_delay_s": params["pfd"]["reset_delay_s"], "lag_s": parameters.lag(params),
    }


# SOURCES AT THE OUTPUT
REQUIRED = {
    "isf": ("phases", "sensitivity_rad_per_c"),
    "ring": ("frequencies_hz", "phases", "density_rad2_per_s2_hz", "frequency_hz"),
    "pump": ("frequencies_hz", "density_a2_per_hz", "duty"),
    "v2i": ("frequencies_hz", "density_a2_per_hz", "gm_a_per_v"),
}


def check_measured(measured):
    for part, keys in REQUIRED.items():
        if part not in measured:
            raise ValueError(f"noise inputs: '{part}' is missing")
        for key in keys:
            if key not in measured[part]:
                raise ValueError(f"noise inputs: {part}.{key} is missing")
            value = np.asarray(measured[part][key], dtype=float)
            if not np.all(np.isfinite(value)):
                raise ValueError(f"noise inputs: {part}.{key} holds a value that is not a number")
    isf = measured["isf"]
    if len(isf["phases"]) != len(isf["sensitivity_rad_per_c"]) or len(isf["phases"]) < 8:
        raise ValueError("noise inputs: the ISF needs eight kicks or more, with a shift each")
    ring = measured["ring"]
    if np.shape(ring["density_rad2_per_s2_hz"]) != (len(ring["phases"]), len(ring["frequencies_hz"])):
        raise ValueError("noise inputs: ring densities must be one row of frequencies for each frozen phase")
    for part in ("pump", "v2i"):
        if np.shape(measured[part]["density_a2_per_hz"]) != np.shape(measured[part]["frequencies_hz"]):
            raise ValueError(f"noise inputs: {part} densities and frequencies differ in length")
    if not 0 < measured["pump"]["duty"] < 1:
        raise ValueError("noise inputs: the pump's duty must lie between 0 and 1")
    if not measured["v2i"]["gm_a_per_v"] > 0:
        raise ValueError("noise inputs: the V2I's transconductance must be positive")


def output_psd(measured, point, offsets, white_from=WHITE_FROM):
    """Output phase noise of each source, single-sided rad^2/Hz, over the offsets."""
    check_measured(measured)
    f = np.asarray(offsets, dtype=float)
    lp = Loop(point["kv_hz_per_v"], point["icp_a"], point["r_ohm"], point["c1_f"], point["c2_f"],
              point["n"], point["t_ref_s"], point.get("lag_s", 0.0))

    ring = measured["ring"]
    frequencies = np.asarray(ring["frequencies_hz"], dtype=float)
    white, flicker = [], []
    for row in ring["density_rad2_per_s2_hz"]:
        level, excess = split_white(frequencies, row, white_from)
        white.append(level)
        flicker.append(excess)
    free = ring_phase_psd(f, ring["phases"], frequencies, white, flicker)
    free_white, free_flicker = ring_phase_parts(f, ring["phases"], frequencies, white, flicker)

    def density(part):
        table = measured[part]
        return np.exp(np.interp(np.log(f), np.log(table["frequencies_hz"]),
                                np.log(np.clip(table["density_a2_per_hz"], 1e-60, None))))

    pump = density("pump") * measured["pump"]["duty"]
    v2i = density("v2i")
    gain_per_amp = point["kv_hz_per_v"] / measured["v2i"]["gm_a_per_v"]
    kelvin = point["temp_c"] + 273.15
    reference = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * np.ones_like(f)

    return {
        "ring": free * np.abs(lp.high_pass(f)) ** 2,
        "pump": pump * np.abs(lp.pump(f)) ** 2,
        "filter": 4 * BOLTZMANN * kelvin * point["r_ohm"] * np.abs(lp.resistor(f)) ** 2,
        "v2i": v2i * gain_per_amp**2 / f**2 * np.abs(lp.high_pass(f)) ** 2,
        "reference": reference * np.abs(lp.reference(f)) ** 2,
        "free_ring": free,
        "free_ring_white": free_white,
        "free_ring_flicker": free_flicker,
    }


# SPLIT BY SOURCE
# The frozen ring's .noise summaries give each group's share of the weighted density at every
# frozen phase, at one frequency a decade. A group's density is the whole one times its share,
# interpolated in log f between the summaries and held beyond them, and it goes through the same
# free-running ring and loop shaping as the whole. Flicker adds as the cycle mean of its
# amplitude, not as power, so the groups add to the whole in quadrature only as far as their
# shares keep one shape through the cycle. The split is given where they come within
# SPLIT_TOLERANCE of the ring's own figure.
def check_groups(groups, phases):
    if not isinstance(groups, dict):
        raise ValueError("split: the groups are not a table of frequencies and shares")
    try:
        frequencies = np.asarray(groups.get("frequencies_hz", []), dtype=float)
    except (TypeError, ValueError):
        raise ValueError("split: a summary frequency is not a number") from None
    shares = groups.get("shares")
    if frequencies.ndim != 1 or len(frequencies) < 2 or not np.all(np.isfinite(frequencies)) \
            or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("split: the summaries need two frequencies or more, positive and increasing")
    if not isinstance(shares, dict) or not shares:
        raise ValueError("split: no group")
    total = np.zeros((phases, len(frequencies)))
    for name, table in shares.items():
        try:
            table = np.asarray(table, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"split: the shares of {name} are not a table of numbers") from None
        if table.shape != total.shape:
            raise ValueError(f"split: {name} needs one share for each summary at each of {phases} frozen phases")
        if not np.all(np.isfinite(table)) or np.any(table < 0) or np.any(table > 1 + 1e-9):
            raise ValueError(f"split: a share of {name} is not a number between 0 and 1")
        total += table
    if np.any(np.abs(total - 1) > 1e-6):
        raise ValueError(f"split: the groups' shares add to {total.min():.6g} to {total.max():.6g}, not 1")


def group_densities(frequencies, densities, share_frequencies, shares):
    """Frozen-ring density rows of each group, one row per frozen phase over frequencies."""
    at = np.log(np.asarray(frequencies, dtype=float))
    summaries = np.log(np.asarray(share_frequencies, dtype=float))
    rows = np.asarray(densities, dtype=float)
    return {name: rows * np.array([np.interp(at, summaries, row) for row in np.asarray(table, dtype=float)])
            for name, table in shares.items()}


def free_ring_parts(f, ring, rows, white_from=WHITE_FROM):
    """White and flicker parts of the free-running ring's phase noise from frozen-ring density rows."""
    frequencies = np.asarray(ring["frequencies_hz"], dtype=float)
    white, flicker = [], []
    for row in rows:
        level, excess = split_white(frequencies, row, white_from)
        white.append(level)
        flicker.append(excess)
    return ring_phase_parts(f, ring["phases"], frequencies, white, flicker)


def ring_split(measured, point, offsets, carrier, ring_jitter):
    """Ring jitter of each group, with the groups' quadrature sum and its error against the ring's
    figure, and the reason where the split does not hold."""
    ring = measured["ring"]
    groups = ring["groups"]
    check_groups(groups, len(ring["phases"]))
    lp = Loop(point["kv_hz_per_v"], point["icp_a"], point["r_ohm"], point["c1_f"], point["c2_f"],
              point["n"], point["t_ref_s"], point.get("lag_s", 0.0))
    high_pass = np.abs(lp.high_pass(offsets)) ** 2
    rows = group_densities(ring["frequencies_hz"], ring["density_rad2_per_s2_hz"], groups["frequencies_hz"], groups["shares"])
    jitter = {}
    for name, table in rows.items():
        white, flicker = free_ring_parts(offsets, ring, table)
        # A group that gives nothing at some offset would read -inf dBc there.
        psd = np.maximum((white + flicker) * high_pass, 1e-300)
        jitter[name] = jitter_rms(offsets, dbc(psd), carrier)
    rss = math.sqrt(sum(value**2 for value in jitter.values()))
    error = rss / ring_jitter - 1
    result = {"ring_groups_rss_ps": rss * 1e12, "ring_split_error_pct": 100 * error}
    if not abs(error) <= SPLIT_TOLERANCE:
        return result, (f"the groups add to {rss * 1e12:.4g} ps in quadrature against the ring's"
                        f" {ring_jitter * 1e12:.4g} ps, beyond {100 * SPLIT_TOLERANCE:g}%")
    result.update({f"ring_{name}_jitter_ps": value * 1e12 for name, value in jitter.items()})
    return result, None


def level_dbc(psd):
    """L in dBc/Hz of a phase density, or None where there is none."""
    return float(dbc(psd)) if psd > 0 else None


def figures(measured, point, carrier_hz=None, points=241):
    """Phase noise table and jitter by source over the band."""
    carrier = point["target_hz"] if carrier_hz is None else carrier_hz
    offsets = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)
    psd = output_psd(measured, point, offsets)
    total = sum(psd[name] for name in SOURCES)
    table = {"offset_hz": offsets, **{name: dbc(psd[name]) for name in SOURCES}, "total": dbc(total)}
    jitter = {name: jitter_rms(offsets, table[name], carrier) for name in (*SOURCES, "total")}
    variance = jitter["total"] ** 2
    shares = {name: jitter[name] ** 2 / variance for name in SOURCES}
    rms, dc = isf_figures(measured["isf"]["phases"], measured["isf"]["sensitivity_rad_per_c"])
    result = {
        "jitter_rms_ps": jitter["total"] * 1e12,
        **{f"{name}_jitter_ps": jitter[name] * 1e12 for name in SOURCES},
        **{f"{name}_share": shares[name] for name in SOURCES},
        "isf_rms_rad_per_fc": rms * 1e-15,
        "isf_dc_rad_per_fc": dc * 1e-15,
        "free_ring_dbc_1mhz": float(dbc(np.interp(1e6, offsets, psd["free_ring"]))),
        "free_ring_white_dbc_1mhz": level_dbc(np.interp(1e6, offsets, psd["free_ring_white"])),
        "free_ring_flicker_dbc_1mhz": level_dbc(np.interp(1e6, offsets, psd["free_ring_flicker"])),
    }
    if "groups" in measured["ring"]:
        try:
            split, problem = ring_split(measured, point, offsets, carrier, jitter["ring"])
        except ValueError as error:
            split, problem = {}, str(error)
        result.update(split)
        if problem is not None:
            result["split_error"] = problem
    return result, table


def write_table(path, table):
    names = ["offset_hz", *SOURCES, "total"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([names[0]] + [f"{name}_dbc_hz" for name in names[1:]])
        for row in zip(*(table[name] for name in names)):
            writer.writerow([f"{row[0]:.6g}"] + [f"{value:.3f}" for value in row[1:]])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("point", help="operating point at N = 16 from a parameter file, as JSON")
    point.add_argument("params")
    total = commands.add_parser("figures", help="phase noise by source and jitter from measured inputs")
    total.add_argument("params")
    total.add_argument("measured")
    total.add_argument("table")
    for command in (point, total):
        command.add_argument("--rtl", required=True, help="pll_icp's RTL, run through Icarus for the pump setting")
        command.add_argument("--code", type=int, help="the fast band's code, where the file holds one preset code")
    arguments = parser.parse_args(argv)

    params = parameters.load(arguments.params)
    try:
        settings = pump_setting.table(arguments.rtl)
        operating = operating_point(params, settings, code=arguments.code)
    except (pump_setting.IcpError, ValueError) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        return 1
    if arguments.command == "point":
        print(json.dumps(operating))
        return 0
    measured = json.loads(Path(arguments.measured).read_text())
    result, table = figures(measured, operating)
    write_table(arguments.table, table)
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
