"""Logic bench: pll_ctrl in Icarus through cocotb around the loop plant, and the reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from model import params as parameters  # noqa: E402

HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "pll_icp.sv"]
HARNESS = ROOT / "model" / "ctrl_harness.sv"
TYPICAL = ROOT / "model" / "typical_params.json"
PLAN = ROOT / "tests" / "cases" / "plan_params.json"
SPREAD = ROOT / "tests" / "cases" / "temperature_spread.json"
GROUPS = ("search", "range_check", "acquisition", "slips", "tracking", "registers", "manual", "filt_fast")


def reset_test(folder, sources=SOURCES):
    """Unknown output bits after reset, from the Icarus reset testbench."""
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(HERE / "reset_tb.sv"), *map(str, sources)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    (folder / "reset.log").write_text(output)
    found = re.findall(r"^unknown_bits = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError("the reset testbench printed no count of unknown bits")
    return int(found[0])


def cases(folder, params_path):
    """Runs every group; returns the case results and the groups that did not finish."""
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, HARNESS], hdl_toplevel="ctrl_harness", build_dir=folder / "sim", timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    sys.path.insert(0, str(HERE))
    xml = runner.test(test_module="cases", hdl_toplevel="ctrl_harness", build_dir=folder / "sim", test_dir=folder,
                      extra_env={"LOGIC_PARAMS": str(params_path), "LOGIC_SPREAD": str(SPREAD),
                                 "LOGIC_RESULTS": str(results)},
                      seed=1, log_file=folder / "cases.log")
    unfinished = set(GROUPS)
    for case in ElementTree.parse(xml).iter("testcase"):
        if case.find("failure") is None and case.find("error") is None and case.find("skipped") is None:
            unfinished.discard(case.get("name"))
    found = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    return found, sorted(unfinished)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed on this machine", file=sys.stderr)
            return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = TYPICAL if TYPICAL.exists() else PLAN
    parameters.load(params_path)
    print(f"plant parameters from {params_path.relative_to(ROOT)}")
    begin = time.process_time()

    unknown = reset_test(folder)
    print(f"reset_unknown_bits = {unknown}")

    found, unfinished = cases(folder, params_path)
    failed = [case for case in found if not case["ok"]]
    for case in failed:
        print(f"failed: {case['name']}: {case['detail']}", file=sys.stderr)
    for group in unfinished:
        print(f"failed: the group '{group}' did not finish (see cases.log)", file=sys.stderr)
    print(f"{len(found)} cases run, {len(failed)} failed, {len(unfinished)} groups unfinished")
    print(f"failures = {len(failed) + len(unfinished)}")
    children = os.times()
    print(f"CPU {time.process_time() - begin + children.children_user + children.children_system:.1f} s")
    return 1 if unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
