"""Phase margin and closed-loop bandwidth over both bands, every code and every divide ratio, with the logic's pump setting."""

import argparse
import sys

from model import icp as pump_setting
from model import loop
from model import params as parameters

RATIOS = (8, 10, 12, 14, 16)


def sweep(values, settings, ratios=RATIOS):
    """One row a point: N, band, code, icp, Kv, phase margin and bandwidth (None where the loop has none)."""
    filt = values["filter"]
    unit = (values["pump"]["unit_up_a"] + values["pump"]["unit_dn_a"]) / 2
    t_ref = 1 / values["reference_hz"]
    lag = parameters.lag(values)
    rows = []
    for n in ratios:
        for pin, band in ((1, "slow"), (0, "fast")):
            for code in range(parameters.CODES):
                units = settings[(n // 2, pin, code)]
                kv = parameters.gain(values, band, code)
                arguments = dict(kv=kv, icp=units * unit, r=filt["r_ohm"], c1=filt["c1_f"], c2=filt["c2_f"], n=n,
                                 t_ref=t_ref, lag=lag)
                try:
                    if kv <= 0 or units <= 0:
                        raise ValueError("no loop gain")
                    margin = loop.phase_margin(**arguments)
                    bandwidth = loop.bandwidth(**arguments)
                except ValueError:
                    margin = bandwidth = None
                rows.append({"n": n, "band": band, "code": code, "icp": units, "kv": kv,
                             "margin": margin, "bandwidth": bandwidth})
    return rows


def worst(rows):
    """Least phase margin, least and greatest bandwidth, each with its point; None where a point has no loop."""
    broken = [row for row in rows if row["margin"] is None]
    if broken or not rows:
        return None, broken
    result = {
        "phase_margin_min_deg": min(rows, key=lambda row: row["margin"]),
        "bandwidth_min_mhz": min(rows, key=lambda row: row["bandwidth"]),
        "bandwidth_max_mhz": max(rows, key=lambda row: row["bandwidth"]),
    }
    return result, []


def report(rows, out=None, notes=None, prefix=""):
    out = out or sys.stdout
    notes = notes or sys.stderr
    result, broken = worst(rows)
    names = ("phase_margin_min_deg", "bandwidth_min_mhz", "bandwidth_max_mhz")
    if result is None:
        for row in broken[:5]:
            print(f"dynamics: no loop at N = {row['n']}, {row['band']} band, code {row['code']}, icp {row['icp']}", file=notes)
        for name in names:
            print(f"{prefix}{name} = nan", file=out)
        return None
    for name in names:
        row = result[name]
        value = row["margin"] if name.startswith("phase") else row["bandwidth"] / 1e6
        print(f"{prefix}{name} = {value:.6g}", file=out)
        print(f"dynamics: {name} {value:.3f} at N = {row['n']}, {row['band']} band, code {row['code']},"
              f" icp {row['icp']}, Kv {row['kv'] / 1e6:.1f} MHz/V", file=notes)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop dynamics over every band, code and N.")
    parser.add_argument("--params", required=True)
    parser.add_argument("--rtl", help="pll_icp's RTL, run through Icarus for the pump setting")
    parser.add_argument("--proportional", type=int, metavar="UNITS",
                        help="icp in proportion to N from UNITS at N = 16 instead of the RTL, as a reference")
    args = parser.parse_args(argv)
    values = parameters.load(args.params)
    if args.proportional is not None:
        settings = pump_setting.proportional(args.proportional)
        report(sweep(values, settings), out=sys.stderr, prefix=f"with icp in proportion to N ({args.proportional} at N = 16): ")
        return 0
    try:
        settings = pump_setting.table(args.rtl)
    except pump_setting.IcpError as problem:
        print(f"dynamics: {problem}", file=sys.stderr)
        return 1
    report(sweep(values, settings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
