"""Drift and cold-start runs of pll_ctrl around the plant, in Icarus through cocotb."""

import argparse
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

from model import params as parameters

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "pll_icp.sv"]
HARNESS = ROOT / "model" / "ctrl_harness.sv"


def simulate(run, folder, env):
    """Runs one cocotb test in folder; returns its result dictionary, or raises if the run failed."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from cocotb_tools.runner import get_runner

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed on this machine")
    result = folder / f"{run}.json"
    result.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, HARNESS], hdl_toplevel="ctrl_harness", build_dir=folder / "sim", timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    xml = runner.test(test_module="model.closed_runs", testcase=run, hdl_toplevel="ctrl_harness",
                      build_dir=folder / "sim", test_dir=folder, seed=1, log_file=folder / f"{run}.log",
                      extra_env={**env, "CLOSED_RESULT": str(result)})
    cases = list(ElementTree.parse(xml).iter("testcase"))
    if len(cases) != 1 or cases[0].find("failure") is not None or cases[0].find("error") is not None:
        raise RuntimeError(f"the {run} simulation failed; see {folder / (run + '.log')}")
    if not result.exists():
        raise RuntimeError(f"the {run} simulation wrote no result")
    return json.loads(result.read_text())


def number(value, scale=1.0):
    return "nan" if value is None or not math.isfinite(value) else f"{value * scale:.4g}"


def drift(args, folder):
    loaded = parameters.load(args.params)
    parameters.bias_line(loaded)
    temps = loaded["ring"]["temps_c"]
    if temps[0] > -40 or temps[-1] < 125:
        raise RuntimeError(f"the parameter file holds the ring at {temps} C, which does not span -40 to 125 C")
    if args.n not in (8, 10, 12, 14, 16):
        raise RuntimeError(f"N must be 8, 10, 12, 14 or 16, not {args.n}")
    result = simulate("drift", folder, {"CLOSED_PARAMS": str(Path(args.params).resolve()), "CLOSED_N": str(args.n)})
    if not result["locked"]:
        print(f"no lock at -40 C with N = {args.n}, so the drift was not run", file=sys.stderr)
        for name in ("drift_cycle_slips", "drift_lol_flags", "drift_time_error_ns"):
            print(f"{name} = nan")
        return
    # The figure is the peak over the whole ramp, which bounds the peak after each code step and
    # still means something where the ring's drift never leaves the window and the code holds.
    if result["peak_error_s"] is None:
        print("the code was never stepped, so the time error is the peak over the whole ramp", file=sys.stderr)
    else:
        print(f"peak phase error after code steps {number(result['peak_error_s'], 1e9)} ns", file=sys.stderr)
    print(f"drift at N = {args.n}: {result['steps']} code steps in {result['cycles']} reference cycles, "
          f"vctrl from {result['vctrl_range_v'][0]:.3f} to {result['vctrl_range_v'][1]:.3f} V, "
          f"peak phase error over the whole run {number(result['peak_error_all_s'], 1e9)} ns")
    print(f"drift_cycle_slips = {result['slips']}")
    print(f"drift_lol_flags = {max(result['lock_losses'], result['lol'])}")
    print(f"drift_time_error_ns = {number(result['peak_error_all_s'], 1e9)}")


def cold_start(args, folder):
    parameters.bias_line(parameters.load(args.params))
    result = simulate("cold_start", folder, {"CLOSED_PARAMS": str(Path(args.params).resolve())})
    print("cold start in reference cycles: " + ", ".join(
        f"{label} {'none' if result.get(key) is None else result[key]}" for key, label in (
            ("wait", "bias wait"), ("search", "search"), ("check", "range check"), ("hand_over", "hand-over"),
            ("acquisition", "acquisition"), ("lock_count", "lock count"))))
    if result.get("hand_over_cycle") is not None:
        print(f"at the hand-over the ring runs {100 * result['frequency_error']:+.2f}% off N times the reference, "
              f"the first feedback edge is {number(result['first_error_s'], 1e9)} ns off its reference edge, "
              f"and the phase error peaks at {number(result['peak_error_s'], 1e9)} ns")
    if result["lock_us"] is None:
        print(f"no lock from reset within the run (lock flag at cycle {result.get('flag_cycle')}, phase error "
              f"settled at cycle {result.get('settled_cycle')})", file=sys.stderr)
    else:
        print(f"cold start at N = 16: lock on code {result['code']} at reference cycle {result['locked_cycle']} "
              f"(lock flag at {result['flag_cycle']}, phase error within 300 ps from {result['settled_cycle']})")
    print(f"cold_start_lock_us = {number(result['lock_us'])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.closed")
    commands = parser.add_subparsers(dest="run", required=True)
    for name in ("drift", "cold_start"):
        command = commands.add_parser(name)
        command.add_argument("--params", required=True)
        command.add_argument("--folder", required=True)
        if name == "drift":
            command.add_argument("--n", type=int, required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begin = time.process_time()
    try:
        (drift if args.run == "drift" else cold_start)(args, folder)
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"model.closed {args.run}: {problem}", file=sys.stderr)
        return 1
    children = os.times()
    print(f"CPU {time.process_time() - begin + children.children_user + children.children_system:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
