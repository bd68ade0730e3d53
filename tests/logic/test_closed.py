import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import closed, harness, params
from model.harness import Record

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PERIOD = 20e-9


def record(cycle, edges=(0.0,), code=31, lock=True, errors=None):
    return Record(cycle=cycle, lock=lock, edges=list(edges), errors=list(errors if errors is not None else edges),
                  code=code, band=0, icp=14, n=16, hold=False, hold_sel=0, cp_en=True, div_rst=False, vctrl=1.0,
                  win_hi=False, win_lo=False, temp_c=27.0)


def watch_of(records):
    from model.closed_runs import Watch
    watch = Watch(PERIOD)
    for item in records:
        watch(item, item.cycle * PERIOD)
    return watch


# SLIPS AND LOCK LOSSES
def test_locked_train_has_no_slip():
    # Edges that fall just before their reference edge belong to it, not to the cycle they came in.
    records = [record(k, [0.0]) for k in range(10)]
    records[4] = record(4, [])
    records[3] = record(3, [0.0, PERIOD - 1e-12])
    assert watch_of(records).slips == 0


@pytest.mark.parametrize("index, edges", [(5, []), (5, [0.0, 0.5 * PERIOD])])
def test_slip_of_either_sign(index, edges):
    records = [record(k) for k in range(12)]
    records[index] = record(index, edges)
    assert watch_of(records).slips == 1


def test_lock_losses_counted():
    records = [record(k, lock=k not in (3, 4, 8)) for k in range(10)]
    assert watch_of(records).lock_losses == 2


# CODE STEPS AND TIME ERROR
def test_soft_step_is_one_step():
    codes = [31] * 100 + [31, 32] * 60 + [32] * 100 + [32, 33, 33] * 30 + [33] * 100
    records = [record(k, code=c) for k, c in enumerate(codes)]
    watch = watch_of(records)
    assert watch.steps == [101, 321]


def test_abrupt_steps_down():
    codes = [31] * 100 + [30] * 100 + [29] * 100
    assert watch_of([record(k, code=c) for k, c in enumerate(codes)]).steps == [100, 200]


@pytest.mark.parametrize("order", [(0.4e-9, 0.9e-9), (0.9e-9, 0.4e-9)])
def test_peak_error_after_steps(order):
    codes = [31] * 100 + [32] * 300 + [33] * 300
    errors = [0.0] * len(codes)
    errors[50] = 5e-9           # before any step
    errors[150], errors[450] = order
    records = [record(k, code=c, errors=[e]) for k, (c, e) in enumerate(zip(codes, errors))]
    watch = watch_of(records)
    assert watch.peak_after_steps(1000) == pytest.approx(0.9e-9)
    assert watch.peak_after_steps(40) == 0.0


def test_no_step_gives_none():
    assert watch_of([record(k, errors=[1e-9]) for k in range(100)]).peak_after_steps(1000) is None


# COLD START
def start_record(cycle, state, closed=False, error=None, lock=False, frequency=790e6):
    # An early edge falls at the end of the cycle before its reference edge.
    edges = [] if error is None else [error if error >= 0 else PERIOD + error]
    errors = [] if error is None else [error]
    return Record(cycle=cycle, state=state, lock=lock, edges=edges, errors=errors, code=31, band=0, icp=14, n=16, hold=not closed,
                  hold_sel=0, cp_en=closed, div_rst=not closed, vctrl=1.0, win_hi=False, win_lo=False, temp_c=27.0,
                  frequency=frequency)


def cold_history(settle, flag, length=150):
    # 3 cycles of wait, 5 of search, 2 of hand-over, then 1 ns of phase error until settle
    states = [1] * 3 + [2] * 5 + [4] * 2
    history = [start_record(k, s) for k, s in enumerate(states)]
    for k in range(len(states), length):
        error = 1e-9 if k < settle else 50e-12
        history.append(start_record(k, 4 if k < flag else 5, closed=True, error=error, lock=k >= flag))
    return history


@pytest.mark.parametrize("settle, flag, locked", [(40, 76, 76), (76, 40, 76)])
def test_cold_start_parts(settle, flag, locked):
    from model.closed_runs import cold_start_parts
    parts = cold_start_parts(cold_history(settle, flag), PERIOD)
    assert (parts["wait"], parts["search"], parts["check"], parts["hand_over"]) == (3, 5, 0, 2)
    assert (parts["acquisition"], parts["lock_count"], parts["locked_cycle"]) == (settle - 10, flag - 10, locked)
    assert parts["frequency_error"] == pytest.approx(790e6 / 800e6 - 1)
    assert parts["first_error_s"] == pytest.approx(1e-9)
    assert parts["peak_error_s"] == pytest.approx(1e-9)


def test_settled_needs_a_held_run():
    from model.closed_runs import settled_at
    history = cold_history(40, 60, length=60)
    assert settled_at(history, PERIOD) == 40
    # A late excursion starts the run again, and a run cut short gives nothing.
    history[50] = start_record(50, 4, closed=True, error=-400e-12)
    assert settled_at(history, PERIOD) is None
    assert settled_at(cold_history(40, 60, length=59), PERIOD) is None


def test_cold_start_without_hand_over():
    from model.closed_runs import cold_start_parts
    history = [start_record(k, 1 if k < 64 else 2) for k in range(300)]
    parts = cold_start_parts(history, PERIOD)
    assert parts["locked_cycle"] is None and parts["wait"] == 64


# PARAMETER FILES
def test_scaled_and_spread():
    plan = params.load(CASES / "plan_params.json")
    fast = harness.scaled(plan, 1.1)
    assert params.edges(fast, "fast", 10)[0] == pytest.approx(1.1 * params.edges(plan, "fast", 10)[0])
    spread = json.loads((CASES / "temperature_spread.json").read_text())
    warm = harness.with_spread(plan, spread)
    assert params.edges(warm, "slow", 5, -40.0)[1] == pytest.approx(1.08 * params.edges(plan, "slow", 5)[1])
    assert params.edges(warm, "slow", 5, 125.0)[1] == pytest.approx(0.92 * params.edges(plan, "slow", 5)[1])
    with pytest.raises(ValueError):
        harness.with_spread(warm, spread)
    with pytest.raises(ValueError):
        harness.with_spread(plan, {"temps_c": [-40.0, 125.0], "factor": [1.0]})


# COMMAND LINE
@pytest.mark.parametrize("argv", [
    ["drift", "--params", str(CASES / "plan_params.json"), "--n", "16"],
    ["drift", "--params", str(CASES / "plan_spread_params.json"), "--n", "9"],
    ["drift", "--params", str(CASES / "wrdata_garbled_missing.json"), "--n", "16"],
    ["cold_start", "--params", str(CASES / "vcd_garbled.vcd")],
])
def test_refused_inputs(argv, tmp_path, capsys):
    assert closed.main(argv + ["--folder", str(tmp_path)]) == 1
    assert "drift_" not in capsys.readouterr().out


@pytest.mark.parametrize("run", [["cold_start"], ["drift", "--n", "16"]])
def test_refused_without_bias_line(run, tmp_path, capsys):
    plan = json.loads((CASES / "plan_spread_params.json").read_text())
    del plan["bias_line"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(plan))
    assert closed.main([run[0], "--params", str(path), *run[1:], "--folder", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_cold_start_plan(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    output = subprocess.run([sys.executable, "-m", "model.closed", "cold_start", "--params",
                             str(CASES / "plan_params.json"), "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    value = float(output.split("cold_start_lock_us = ")[1].split()[0])
    # 64 cycles of wait, six trials at 36 cycles each, two of hand-over, 66 to the lock flag: 6.96 us
    assert value == pytest.approx(6.96)
    assert "on code 31" in output
    assert "bias wait 64, search 216, range check 0, hand-over 2, acquisition " in output
    acquisition = int(output.split("acquisition ")[1].split(",")[0])
    assert 20 < acquisition < 66
    assert "lock count 66" in output


# RESET TEST
def load_bench():
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reset_test_counts_unreset_flop(tmp_path):
    bench = load_bench()
    assert bench.reset_test(tmp_path) == 0
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    damaged = text.replace("            lock <= 1'b0;\n            lol <= 1'b0;\n", "            lol <= 1'b0;\n", 1)
    assert damaged != text
    (tmp_path / "pll_ctrl.sv").write_text(damaged)
    assert bench.reset_test(tmp_path, [tmp_path / "pll_ctrl.sv", ROOT / "rtl" / "pll_icp.sv"]) >= 1


def test_reset_test_without_count_fails(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "HERE", tmp_path)
    (tmp_path / "reset_tb.sv").write_text("module reset_tb; initial $display(\"nothing\"); endmodule\n")
    with pytest.raises(RuntimeError):
        bench.reset_test(tmp_path)


# HARNESS
def test_harness_plays_plan(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ps / 1ps
module bench;
  logic ref_clk = 0, rst_n = 0, reg_wr = 0; logic [2:0] reg_addr = 0; logic [7:0] reg_wdata = 0;
  logic [71:0] plan = 0; logic [7:0] reg_rdata; logic [22:0] settings;
  logic bias_en, filt_fast, band, div_rst, hold, cp_en, lock; logic [5:0] code; logic [3:0] icp, div_prog; logic [1:0] hold_sel;
  ctrl_harness dut (.*);
  always @(posedge dut.fb_clk) $display("fb %0t", $time);
  always @(posedge dut.win_hi) $display("hi %0t", $time);
  always @(posedge dut.win_lo) $display("lo %0t", $time);
  initial begin
    #1 plan = {16'd0, 16'd0, 16'd11999, 16'd4999, 3'd2, 1'b0, 1'b1, 1'b1};
    #20000 plan = {16'd0, 16'd0, 16'd0, 16'd2999, 3'd1, 1'b1, 1'b0, 1'b0};
    #40000 $finish;
  end
endmodule
""")
    sources = [str(bench), str(ROOT / "model" / "ctrl_harness.sv"), str(ROOT / "rtl" / "pll_ctrl.sv"),
               str(ROOT / "rtl" / "pll_icp.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), *sources], check=True,
                   capture_output=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True,
                            text=True).stdout
    events = [(line.split()[0], int(line.split()[1])) for line in output.splitlines()
              if line.split()[:1] in (["fb"], ["hi"], ["lo"])]
    # Delays count from the write, 1 ps after the reference edge at 0 and at 20,000 ps.
    assert events == [("fb", 5000), ("fb", 12000), ("hi", 19000), ("fb", 23000), ("lo", 39000)]


def test_at_temperature_interpolates():
    warm = params.load(CASES / "plan_spread_params.json")
    plan = params.load(CASES / "plan_params.json")
    middle = harness.at_temperature(warm, 76.0)
    assert middle["ring"]["temps_c"] == [76.0]
    expected = params.edges(plan, "fast", 40)[0] * (1.0 + (0.92 - 1.0) * 49.0 / 98.0)
    assert params.edges(middle, "fast", 40)[0] == pytest.approx(expected)


def test_copies_keep_the_ring_levels():
    # A fitted ring measured 10 mV below the window: its copies must give the same frequency at
    # the same vctrl, which they do only if they keep the levels.
    fitted = params.load(CASES / "plan_spread_params.json")
    fitted["ring"]["levels_v"] = [fitted["window_v"]["vlo"] - 0.01, fitted["window_v"]["vhi"] - 0.01]
    single = harness.at_temperature(fitted, 27.0)
    assert single["ring"]["levels_v"] == fitted["ring"]["levels_v"]
    assert params.frequency(single, "fast", 40, 0.9) == pytest.approx(params.frequency(fitted, "fast", 40, 0.9, 27.0))
    spread = harness.with_spread(single, {"temps_c": [-40.0, 125.0], "factor": [1.05, 0.95]})
    assert spread["ring"]["levels_v"] == fitted["ring"]["levels_v"]
    assert params.frequency(spread, "fast", 40, 0.9, -40.0) == pytest.approx(
        1.05 * params.frequency(single, "fast", 40, 0.9))
