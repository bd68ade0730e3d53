from pathlib import Path

from model import icp

RTL = Path(__file__).resolve().parents[2] / "rtl" / "pll_icp.sv"


def test_in_proportion_to_n():
    settings = icp.table(RTL)
    fast = [settings[(prog, 0, 32)] for prog in icp.PROGS]
    # Every entry is the nearest whole unit to an exact value in proportion to N, and so is the
    # reference at N = 16, so an entry may stand 0.5 from its own value plus 0.5 * P / 8 of the
    # reference's rounding.
    for prog, units in zip(icp.PROGS, fast):
        assert abs(units - fast[-1] * prog / 8) <= 0.5 + 0.5 * prog / 8
    assert settings[(8, 0, 0)] in (2 * settings[(4, 0, 0)] - 1, 2 * settings[(4, 0, 0)], 2 * settings[(4, 0, 0)] + 1)


def test_every_setting_inside_the_pump_range():
    assert all(1 <= units <= 15 for units in icp.table(RTL).values())


def test_retuned_gain_moves_one_group(tmp_path):
    text = RTL.read_text()
    start = text.index("FAST_GAIN = {") + len("FAST_GAIN = {")
    entries = text[start:text.index("}", start)].split(",")
    entries[-2] = " 8'd250"  # group 1: codes 8 to 15
    path = tmp_path / "pll_icp.sv"
    path.write_text(text[:start] + ",".join(entries) + text[text.index("}", start):])
    before, after = icp.table(RTL), icp.table(path)
    assert after[(8, 0, 8)] < before[(8, 0, 8)]
    assert after[(8, 0, 7)] == before[(8, 0, 7)]
    assert after[(8, 0, 16)] == before[(8, 0, 16)]
