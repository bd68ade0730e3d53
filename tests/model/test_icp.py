from pathlib import Path

import pytest

from model import icp

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_known_rule_read_through_icarus():
    settings = icp.table(CASES / "pll_icp_known.sv")
    assert len(settings) == 5 * 2 * 64
    assert settings[(4, 0, 0)] == 4
    assert settings[(8, 1, 63)] == 10
    assert settings[(6, 1, 31)] == 7
    assert settings[(6, 0, 32)] == 7


def test_unknown_output_fails():
    with pytest.raises(icp.IcpError, match="code 17"):
        icp.table(CASES / "pll_icp_unknown.sv")


def test_garbled_rtl_fails():
    with pytest.raises(icp.IcpError):
        icp.table(CASES / "pll_icp_garbled.sv")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(icp.IcpError):
        icp.table(tmp_path / "pll_icp.sv")


def test_short_output_fails():
    with pytest.raises(icp.IcpError):
        icp.parse("icp 4 0 0 0100\n")


def test_proportional_reference():
    settings = icp.proportional(14)
    assert settings[(8, 0, 5)] == 14
    assert settings[(4, 1, 5)] == 7


def test_one_point_from_the_command_line(capsys):
    assert icp.main(["--rtl", str(CASES / "pll_icp_known.sv"), "--prog", "8", "--band", "1", "--code", "40"]) == 0
    assert capsys.readouterr().out.strip() == "10"
    assert icp.main(["--rtl", str(CASES / "pll_icp_garbled.sv"), "--prog", "8", "--band", "1", "--code", "40"]) == 1
