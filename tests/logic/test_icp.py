import shutil
import subprocess

import pytest

from model import icp

ROOT = icp.RTL.parents[1]


def test_in_proportion_to_n():
    assert [icp.units(p, 0, 32) for p in (6, 7, 8)] == [11, 12, 14]
    assert icp.units(8, 0, 0) == 2 * icp.units(4, 0, 0)


def test_slow_band_scaled_by_gain():
    rule = icp.table()
    assert rule["SLOW_GAIN"][0] < rule["FAST_GAIN"][0]
    assert icp.units(4, 1, 10) > icp.units(4, 0, 10)


def test_retuned_gain_moves_one_group(tmp_path):
    text = icp.RTL.read_text().replace(
        "FAST_GAIN = {8'd45, 8'd45, 8'd45, 8'd45, 8'd45, 8'd45, 8'd45, 8'd45}",
        "FAST_GAIN = {8'd45, 8'd45, 8'd45, 8'd45, 8'd45, 8'd45, 8'd90, 8'd45}")
    path = tmp_path / "pll_icp.sv"
    path.write_text(text)
    rule = icp.table(path)
    assert icp.units(8, 0, 8, rule) == 7
    assert icp.units(8, 0, 7, rule) == 14
    assert icp.units(8, 0, 16, rule) == 14


def test_clamped_to_pump_range(tmp_path):
    text = icp.RTL.read_text().replace("SLOW_GAIN = {8'd35", "SLOW_GAIN = {8'd5")
    path = tmp_path / "pll_icp.sv"
    path.write_text(text)
    assert icp.units(8, 1, 63, icp.table(path)) == 15


@pytest.mark.parametrize("old, new", [("BASE_GAIN = 45", "BASE_GAIN = x"), ("8'd35, 8'd35}", "8'd35}"),
                                      ("FAST_GAIN = {8'd45", "FAST_GAIN = {8'd0")])
def test_garbled_rule_fails(tmp_path, old, new):
    path = tmp_path / "pll_icp.sv"
    path.write_text(icp.RTL.read_text().replace(old, new, 1))
    with pytest.raises(ValueError):
        icp.table(path)


def test_rtl_matches_reader(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    bench = tmp_path / "bench.sv"
    bench.write_text("""module bench;
  logic [3:0] P; logic band; logic [5:0] code; logic [3:0] icp;
  pll_icp dut(.*);
  initial for (int p = 4; p <= 8; p++) for (int b = 0; b < 2; b++) for (int c = 0; c < 64; c++) begin
    P = p; band = b; code = c; #1 $display("%0d %0d %0d %0d", p, b, c, icp);
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(icp.RTL)], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True,
                            text=True).stdout
    rows = [tuple(map(int, line.split())) for line in output.splitlines() if line.strip()]
    assert len(rows) == 5 * 2 * 64
    for p, band, code, units in rows:
        assert units == icp.units(p, band, code), (p, band, code)
