"""The pump code rule of rtl/pll_icp.sv, read from the RTL so that the model and the logic share one table."""

import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl" / "pll_icp.sv"


def table(path=RTL):
    """Reads UNITS_AT_16, BASE_GAIN and the two gain rows (code group 0 first) from the RTL."""
    text = Path(path).read_text()
    values = {}
    for name in ("UNITS_AT_16", "BASE_GAIN"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{path}: {name} is missing")
        values[name] = int(match.group(1))
    for name in ("FAST_GAIN", "SLOW_GAIN"):
        match = re.search(rf"localparam\s+logic\s*\[63:0\]\s*{name}\s*=\s*\{{([^}}]*)\}}\s*;", text)
        if not match:
            raise ValueError(f"{path}: {name} is missing")
        entries = [item.strip() for item in match.group(1).split(",")]
        gains = []
        for entry in entries:
            number = re.fullmatch(r"8'd(\d+)", entry)
            if not number or int(number.group(1)) == 0:
                raise ValueError(f"{path}: {name} entry '{entry}' is not a gain in MHz/V")
            gains.append(int(number.group(1)))
        if len(gains) != 8:
            raise ValueError(f"{path}: {name} holds {len(gains)} entries, not 8")
        values[name] = gains[::-1]
    return values


def units(half_n, band, code, rule=None):
    """Pump units for P = N / 2, band (1: slow) and code, as pll_icp gives them."""
    rule = table() if rule is None else rule
    gain = (rule["SLOW_GAIN"] if band else rule["FAST_GAIN"])[code >> 3]
    exact = (2 * rule["UNITS_AT_16"] * half_n * rule["BASE_GAIN"] + 8 * gain) // (16 * gain)
    return min(max(exact, 1), 15)
