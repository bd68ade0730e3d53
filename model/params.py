"""Parameters of the loop model at one corner, and the ring's tuning law that the plant and the dynamics share."""

import json
from pathlib import Path

import numpy as np

BANDS = ("slow", "fast")  # band pin high selects slow (latch on)
CODES = 64

REQUIRED = {
    "corner": str,
    "source": str,
    "vdd_v": float,
    "temp_c": float,
    "reference_hz": float,
    "window_v": dict,
    "vctrl_limits_v": list,
    "ring": dict,
    "pump": dict,
    "filter": dict,
    "divider": dict,
    "pfd": dict,
}


def load(path):
    """Reads a parameter file and refuses one with a missing or garbled entry."""
    text = Path(path).read_text()
    params = json.loads(text)
    check(params)
    return params


def check(params):
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ValueError(f"model parameters: '{key}' is missing")
        value = params[key]
        if kind is float:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
                raise ValueError(f"model parameters: '{key}' is not a number: {value!r}")
        elif not isinstance(value, kind):
            raise ValueError(f"model parameters: '{key}' is not a {kind.__name__}")
    window = params["window_v"]
    for key in ("vlo", "vmid", "vhi", "hysteresis"):
        _number(window, key, "window_v")
    if not window["vlo"] < window["vmid"] < window["vhi"]:
        raise ValueError("model parameters: window thresholds are not in order vlo < vmid < vhi")
    low, high = params["vctrl_limits_v"]
    if not low < high:
        raise ValueError("model parameters: vctrl_limits_v is not increasing")

    ring = params["ring"]
    if "levels_v" in ring:
        ring_levels = ring["levels_v"]
        if (not isinstance(ring_levels, list) or len(ring_levels) != 2
                or not all(isinstance(v, (int, float)) and np.isfinite(v) for v in ring_levels)
                or not ring_levels[0] < ring_levels[1]):
            raise ValueError("model parameters: ring.levels_v must be two increasing numbers")
    temps = ring.get("temps_c")
    if not temps or list(temps) != sorted(temps) or len(set(temps)) != len(temps):
        raise ValueError("model parameters: ring.temps_c must be a non-empty increasing list")
    for band in BANDS:
        if band not in ring:
            raise ValueError(f"model parameters: ring.{band} is missing")
        for edge in ("vlo_hz", "vhi_hz"):
            table = np.asarray(ring[band].get(edge, []), dtype=float)
            if table.shape != (len(temps), CODES):
                raise ValueError(f"model parameters: ring.{band}.{edge} must be {len(temps)} rows of {CODES} codes")
            if not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise ValueError(f"model parameters: ring.{band}.{edge} holds a value that is not a positive number")
    if "lag_s" in ring:
        lag = ring["lag_s"]
        if not isinstance(lag, (int, float)) or isinstance(lag, bool) or not np.isfinite(lag) or lag < 0:
            raise ValueError(f"model parameters: ring.lag_s is not a time of zero or more: {lag!r}")

    for key in ("unit_up_a", "unit_dn_a"):
        _number(params["pump"], key, "pump")
    if "charge_law_c" in params["pump"]:
        _law(params["pump"])
    for key in ("r_ohm", "c1_f", "c2_f"):
        _number(params["filter"], key, "filter")
    _number(params["divider"], "latency_s", "divider")
    _number(params["pfd"], "reset_delay_s", "pfd")


def bias_line(params):
    """Time constants of the ring's coarse bias line, with its filter bypassed (filt_fast) and in use.

    Only a plant whose line moves needs them, so they are not in REQUIRED. The same entry holds the
    bias cell's current over temperature, which the line follows, and that is checked here too.
    """
    line = params.get("bias_line")
    if not isinstance(line, dict):
        raise ValueError("model parameters: 'bias_line' is missing, so the ring's bias line cannot be modelled")
    for key in ("fast_tau_s", "slow_tau_s"):
        _number(line, key, "bias_line")
        if line[key] <= 0:
            raise ValueError(f"model parameters: bias_line.{key} is not positive: {line[key]!r}")
    if not line["fast_tau_s"] < line["slow_tau_s"]:
        raise ValueError("model parameters: bias_line.fast_tau_s is not below bias_line.slow_tau_s")
    _current_law(line)
    return line["fast_tau_s"], line["slow_tau_s"]


def bias_current(params, temp_c):
    """The bias cell's settled current into the line at temp_c, as a share of its current at the
    corner's temperature: linear between the listed temperatures and held beyond them."""
    temps, shares = _current_law(params.get("bias_line") or {})
    return float(np.interp(temp_c, temps, shares) / np.interp(params["temp_c"], temps, shares))


def _current_law(line):
    temps, shares = line.get("current_temps_c"), line.get("current_share")
    if not (isinstance(temps, list) and isinstance(shares, list) and len(temps) == len(shares) >= 1):
        raise ValueError("model parameters: bias_line.current_temps_c and current_share must be lists of one "
                         "length, so the line cannot follow the bias over temperature")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and np.isfinite(v) for v in temps + shares):
        raise ValueError("model parameters: bias_line's current law holds a value that is not a number")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise ValueError("model parameters: bias_line.current_temps_c is not increasing")
    if any(share <= 0 for share in shares):
        raise ValueError("model parameters: bias_line.current_share holds a share that is not positive")
    return temps, shares


def _law(pump):
    offsets, charges = pump.get("charge_law_offsets_s"), pump.get("charge_law_c")
    icp = pump.get("charge_law_icp")
    if not (isinstance(offsets, list) and isinstance(charges, list) and len(offsets) == len(charges) >= 3):
        raise ValueError("model parameters: pump.charge_law needs three offsets or more, each with a charge")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and np.isfinite(v) for v in offsets + charges):
        raise ValueError("model parameters: pump.charge_law holds a value that is not a number")
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ValueError("model parameters: pump.charge_law_offsets_s is not increasing")
    if not isinstance(icp, int) or isinstance(icp, bool) or icp < 1:
        raise ValueError(f"model parameters: pump.charge_law_icp is not a pump setting: {icp!r}")


def _number(table, key, where):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
        raise ValueError(f"model parameters: {where}.{key} is not a number: {value!r}")


# TUNING LAW
# Frequency is linear in vctrl between the values measured at the two window thresholds, and is
# held at its value at the limits of the V2I's linear range beyond them. Between measured
# temperatures it is linear in temperature; outside them it is held. A fitted file names the
# levels at which the ring was run (ring.levels_v), which may differ from the comparators'
# thresholds by their offset.
def levels(params):
    """vctrl of the vlo_hz and vhi_hz tables."""
    if "levels_v" in params["ring"]:
        return tuple(params["ring"]["levels_v"])
    return params["window_v"]["vlo"], params["window_v"]["vhi"]


def lag(params):
    """Time constant in s with which the ring's frequency follows vctrl; zero where none was fitted.

    On the extracted ring core the frequency follows a step of vctrl late, behind the V2I, the fine
    line and the replica's loop that resets vbp for the new tail current. The model carries that as
    one pole whose time constant is the step response's mean delay (ring_lag in the fit), so that it
    adds the same phase at the loop's bandwidth.
    """
    return float(params["ring"].get("lag_s", 0.0))


def tables(params):
    """The ring's tables as arrays, for a caller that reads the tuning law every cycle."""
    ring = params["ring"]
    return {(band, edge): np.asarray(ring[band][edge], dtype=float) for band in BANDS for edge in ("vlo_hz", "vhi_hz")}


def edges(params, band, code, temp_c=None, arrays=None):
    """Frequency at the two ring levels for one band and code, at temp_c (default: the corner's).

    arrays, from tables(), must hold the same tables as params.
    """
    ring = params["ring"]
    temp = params["temp_c"] if temp_c is None else temp_c
    temps = ring["temps_c"]
    row = []
    for edge in ("vlo_hz", "vhi_hz"):
        table = (np.asarray(ring[band][edge], dtype=float) if arrays is None else arrays[band, edge])[:, code]
        row.append(float(np.interp(temp, temps, table)))
    return row[0], row[1]


def gain(params, band, code, temp_c=None):
    """Oscillator gain in Hz/V inside the window."""
    return window_gain(params, *edges(params, band, code, temp_c))


def window_gain(params, low, high):
    """Gain in Hz/V of a code whose frequencies at the two ring levels are low and high."""
    bottom, top = levels(params)
    return (high - low) / (top - bottom)


def frequency(params, band, code, vctrl, temp_c=None):
    """Ring frequency in Hz for a band ('slow' or 'fast'), a code 0 to 63 and a control voltage."""
    if band not in BANDS:
        raise ValueError(f"band must be one of {BANDS}, not {band!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code must lie in 0 to {CODES - 1}, not {code}")
    low, high = params["vctrl_limits_v"]
    control = min(max(vctrl, low), high)
    f_low, _ = edges(params, band, code, temp_c)
    return f_low + gain(params, band, code, temp_c) * (control - levels(params)[0])
