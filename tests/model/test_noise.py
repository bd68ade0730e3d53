import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise, params

CASES = Path(__file__).resolve().parents[1] / "cases"
CARRIER = 800e6
TYPICAL = dict(kv=63e6, icp=140e-6, r=16e3, c1=30e-12, c2=1.2e-12, n=16, t_ref=20e-9)


@pytest.fixture
def plan():
    return params.load(CASES / "plan_params.json")


# JITTER INTEGRAL

def test_flat_level_gives_hand_jitter():
    # 2 * 1e-10 rad^2/Hz * (25 MHz - 10 kHz) = 4.998e-3 rad^2, over 2 pi 800 MHz
    f = np.logspace(3, 8, 11)
    hand = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert hand == pytest.approx(14.0646e-12, rel=1e-4)
    assert noise.jitter_rms(f, np.full(f.shape, -100.0), CARRIER) == pytest.approx(hand, rel=1e-9)


def test_slope_of_twenty_decibels_a_decade():
    # L = -80 dBc/Hz at 100 kHz falling as 1/f^2: the integral is 1e-8 (1e5)^2 (1/10k - 1/25M)
    f = np.logspace(3, 9, 7)
    level = -80 - 20 * np.log10(f / 1e5)
    hand = 1e-8 * 1e10 * (1 / 10e3 - 1 / 25e6)
    assert noise.integrate(f, level) == pytest.approx(hand, rel=1e-9)


def test_jitter_scales_with_level_and_carrier():
    f = np.array([1e4, 25e6])
    base = noise.jitter_rms(f, [-100, -100], CARRIER)
    assert noise.jitter_rms(f, [-94, -94], CARRIER) / base == pytest.approx(10 ** 0.3, rel=1e-9)
    assert noise.jitter_rms(f, [-100, -100], 400e6) / base == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("frequencies, levels", [
    ([1e4], [-100]),                       # one point
    ([1e5, 25e6], [-100, -100]),           # band not covered below
    ([1e4, 1e6], [-100, -100]),            # band not covered above
    ([1e4, 1e6, 1e5, 1e8], [-100] * 4),    # not increasing
    ([1e4, 1e8], [-100, float("nan")]),    # not a number
    ([1e4, 1e8], [-100]),                  # lengths differ
])
def test_garbled_spectrum_fails(frequencies, levels):
    with pytest.raises(ValueError):
        noise.jitter_rms(frequencies, levels, CARRIER)


# RING

def test_isf_rms_and_dc():
    phases = np.arange(40) / 40
    values = 0.3 + 2.0 * np.sin(2 * np.pi * phases)
    rms, dc = noise.isf_figures(phases, values)
    assert dc == pytest.approx(0.3, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.3**2 + 2.0**2 / 2), rel=1e-6)
    shuffled = np.random.default_rng(1).permutation(40)
    assert noise.isf_figures(phases[shuffled], values[shuffled])[0] == pytest.approx(rms, rel=1e-12)


def test_white_noise_is_averaged_over_the_cycle():
    f = np.array([1e5, 1e6])
    phases = np.arange(4) / 4
    white = np.array([1.0, 3.0, 0.0, 4.0]) * 1e3
    psd = noise.ring_phase_psd(f, phases, np.array([1e3, 1e9]), white, np.zeros((4, 2)))
    assert psd == pytest.approx(2e3 / (2 * np.pi * f) ** 2, rel=1e-9)


def test_flicker_adds_amplitudes_over_the_cycle():
    # Amplitudes 1, 3, 0 and 4 (rad/s)/sqrt(Hz) at 100 kHz: the mean amplitude is 2, so the
    # flicker term is 4, where the mean of the densities would give 6.5.
    f = np.array([1e5])
    phases = np.arange(4) / 4
    flicker = np.array([[1.0, 1.0], [9.0, 9.0], [0.0, 0.0], [16.0, 16.0]])
    psd = noise.ring_phase_psd(f, phases, np.array([1e3, 1e9]), np.zeros(4), flicker)
    assert psd[0] == pytest.approx(4.0 / (2 * np.pi * 1e5) ** 2, rel=1e-9)


def test_split_white():
    f = np.logspace(3, 9, 13)
    density = 1e-23 + 1e-17 / f
    white, excess = noise.split_white(f, density, 3e8)
    assert white == pytest.approx(1e-23, rel=0.01)
    assert excess[0] == pytest.approx(1e-20, rel=0.01)
    with pytest.raises(ValueError):
        noise.split_white(f[:5], density[:5], 3e8)


# LOOP SHAPING

def test_ring_noise_is_high_passed():
    loop = noise.Loop(**TYPICAL)
    assert abs(loop.high_pass(10e3)) < 1e-3
    assert abs(loop.high_pass(25e6)) == pytest.approx(1.0, abs=0.05)


def test_reference_is_low_passed_with_gain_n():
    loop = noise.Loop(**TYPICAL)
    assert abs(loop.reference(10e3)) == pytest.approx(16, rel=0.01)
    assert abs(loop.reference(100e6)) < 16 * 0.01


def test_pump_gain_in_band_is_two_pi_n_over_icp():
    loop = noise.Loop(**TYPICAL)
    assert abs(loop.pump(10e3)) == pytest.approx(2 * math.pi * 16 / 140e-6, rel=0.01)
    doubled = noise.Loop(**dict(TYPICAL, icp=280e-6))
    assert abs(doubled.pump(10e3)) == pytest.approx(abs(loop.pump(10e3)) / 2, rel=0.01)
    assert abs(loop.pump(100e6)) < abs(loop.pump(10e3)) / 100


def test_resistor_noise_peaks_near_the_bandwidth():
    loop = noise.Loop(**TYPICAL)
    gains = [abs(loop.resistor(f)) for f in (10e3, 2e6, 100e6)]
    assert gains[1] > 10 * gains[0] and gains[1] > 10 * gains[2]


# OPERATING POINT AND INPUTS

def rule(units_fast=14, units_slow=9):
    """A pump rule with one setting for each band, at every N and code."""
    return {(half, pin, code): units_fast if pin == 0 else units_slow
            for half in range(4, 9) for pin in (0, 1) for code in range(64)}


def test_operating_point_from_plan(plan):
    point = noise.operating_point(plan, rule())
    assert point["code"] == 32
    assert params.frequency(plan, "fast", point["code"], point["vctrl_v"]) == pytest.approx(800e6)
    assert point["icp_code"] == 14 and point["icp_from"] == "pll_icp"
    assert point["icp_a"] == pytest.approx(14 * 15e-6, rel=1e-12)


def test_operating_point_reads_the_fast_band_at_n_16(plan):
    settings = rule()
    settings[(8, 0, 32)] = 5
    settings[(4, 0, 32)] = 11
    settings[(8, 1, 32)] = 12
    assert noise.operating_point(plan, settings)["icp_code"] == 5


def test_pump_unit_is_the_mean_of_up_and_down(plan):
    plan["pump"]["unit_up_a"], plan["pump"]["unit_dn_a"] = 10e-6, 20e-6
    assert noise.operating_point(plan, rule())["icp_a"] == pytest.approx(14 * 15e-6, rel=1e-12)
    plan["pump"]["unit_up_a"], plan["pump"]["unit_dn_a"] = 20e-6, 10e-6
    assert noise.operating_point(plan, rule())["icp_a"] == pytest.approx(14 * 15e-6, rel=1e-12)


def test_lock_voltage_from_the_ring_levels(plan):
    # The ring measured 50 mV above the window: the same frequencies then need vctrl 50 mV higher.
    window = plan["window_v"]
    base = noise.operating_point(plan, rule())
    plan["ring"]["levels_v"] = [window["vlo"] + 0.05, window["vhi"] + 0.05]
    shifted = noise.operating_point(plan, rule())
    assert shifted["code"] == base["code"]
    assert shifted["vctrl_v"] - base["vctrl_v"] == pytest.approx(0.05, abs=1e-9)
    assert params.frequency(plan, "fast", shifted["code"], shifted["vctrl_v"]) == pytest.approx(800e6)


@pytest.mark.parametrize("damage", ["missing", "zero", "sixteen", "text"])
def test_bad_pump_setting_fails(plan, damage):
    settings = rule()
    if damage == "missing":
        del settings[(8, 0, 32)]
    else:
        settings[(8, 0, 32)] = {"zero": 0, "sixteen": 16, "text": "14"}[damage]
    with pytest.raises(ValueError):
        noise.operating_point(plan, settings)


def test_no_code_holds_the_target(plan):
    for edge in ("vlo_hz", "vhi_hz"):
        plan["ring"]["fast"][edge] = [[f / 2 for f in plan["ring"]["fast"][edge][0]]]
    with pytest.raises(ValueError):
        noise.operating_point(plan, rule())


# A file fitted to one preset code: the code's line (800 MHz at 1.05 V, 100 MHz/V between 0.9 and
# 1.1 V) copied to every code, as the model's fit writes it without the ring table.
def preset_file(plan):
    row = {"vlo_hz": [[785e6] * 64], "vhi_hz": [[805e6] * 64]}
    plan["ring"] = {"temps_c": [plan["temp_c"]], "levels_v": [0.9, 1.1], "slow": row, "fast": row}
    return plan


def test_preset_file_reads_code_zero_unless_told(plan):
    assert noise.operating_point(preset_file(plan), rule())["code"] == 0


@pytest.mark.parametrize("code", [20, 45])
def test_preset_code_is_taken_as_given(plan, code):
    settings = rule()
    settings[(8, 0, code)] = 6
    point = noise.operating_point(preset_file(plan), settings, code=code)
    assert point["code"] == code
    assert point["vctrl_v"] == pytest.approx(1.05, abs=1e-12)
    assert point["kv_hz_per_v"] == pytest.approx(100e6, rel=1e-12)
    assert point["icp_code"] == 6


def test_given_code_is_not_searched_past(plan):
    # Code 32 lies nearest the window's middle in the plan; a given code 31 stays 31 with its own
    # lock voltage and gain.
    point = noise.operating_point(plan, rule(), code=31)
    assert point["code"] == 31
    assert point["kv_hz_per_v"] == pytest.approx(params.gain(plan, "fast", 31), rel=1e-12)
    assert params.frequency(plan, "fast", 31, point["vctrl_v"]) == pytest.approx(800e6)
    assert point["vctrl_v"] != pytest.approx(noise.operating_point(plan, rule())["vctrl_v"], abs=1e-3)


def test_given_code_that_misses_the_target_fails(plan):
    plan = preset_file(plan)
    plan["ring"]["fast"] = {"vlo_hz": [[785e6] * 40 + [700e6] + [785e6] * 23],
                            "vhi_hz": [[805e6] * 40 + [720e6] + [805e6] * 23]}
    with pytest.raises(ValueError, match="code 40"):
        noise.operating_point(plan, rule(), code=40)
    assert noise.operating_point(plan, rule(), code=41)["code"] == 41


@pytest.mark.parametrize("code", [-1, 64, True, "20", 20.0])
def test_impossible_code_fails(plan, code):
    with pytest.raises(ValueError):
        noise.operating_point(preset_file(plan), rule(), code=code)


def measured_example():
    phases = list(np.arange(24) / 24)
    return {
        "isf": {"phases": phases, "sensitivity_rad_per_c": list(1e12 * np.sin(2 * np.pi * np.array(phases)))},
        "ring": {"frequencies_hz": [1e3, 1e6, 1e9], "phases": [0, 0.25, 0.5, 0.75],
                 "density_rad2_per_s2_hz": [[1e9, 1e6, 1e3]] * 4, "frequency_hz": 8e8},
        "pump": {"frequencies_hz": [1e3, 1e9], "density_a2_per_hz": [1e-20, 1e-23], "duty": 0.0125},
        "v2i": {"frequencies_hz": [1e3, 1e9], "density_a2_per_hz": [1e-20, 1e-24], "gm_a_per_v": 1e-4},
    }


def test_figures_add_up(plan):
    result, table = noise.figures(measured_example(), noise.operating_point(plan, rule()))
    shares = sum(result[f"{name}_share"] for name in noise.SOURCES)
    assert shares == pytest.approx(1.0, rel=1e-4)  # each spectrum is integrated as a power law between points
    assert np.all(table["total"] >= np.max([table[name] for name in noise.SOURCES], axis=0) - 1e-9)


@pytest.mark.parametrize("damage", ["missing_part", "missing_key", "nan", "short_isf", "duty", "rows"])
def test_damaged_inputs_fail(plan, damage):
    measured = measured_example()
    if damage == "missing_part":
        del measured["pump"]
    elif damage == "missing_key":
        del measured["v2i"]["gm_a_per_v"]
    elif damage == "nan":
        measured["ring"]["density_rad2_per_s2_hz"][1] = [1e9, float("nan"), 1e3]
    elif damage == "short_isf":
        measured["isf"] = {"phases": [0, 0.5], "sensitivity_rad_per_c": [1, -1]}
    elif damage == "duty":
        measured["pump"]["duty"] = 1.5
    elif damage == "rows":
        measured["ring"]["density_rad2_per_s2_hz"] = measured["ring"]["density_rad2_per_s2_hz"][:3]
    with pytest.raises(ValueError):
        noise.figures(measured, noise.operating_point(plan, rule()))


# SPLIT BY SOURCE

def with_groups(shares, frequencies=(1e4, 1e9)):
    measured = measured_example()
    measured["ring"]["groups"] = {"frequencies_hz": list(frequencies), "shares": shares}
    return measured


def constant(share, phases=4, frequencies=2):
    return [[share] * frequencies for _ in range(phases)]


def test_group_shares_are_interpolated_in_log_frequency():
    # 0.2 at 10 kHz and 0.6 at 1 MHz give 0.4 at 100 kHz, and the share is held beyond 1 MHz.
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e8]
    densities = [[10.0, 20.0, 30.0, 40.0, 50.0], [1.0, 2.0, 3.0, 4.0, 5.0]]
    shares = {"tails": [[0.2, 0.6], [0.6, 0.2]], "bias": [[0.8, 0.4], [0.4, 0.8]]}
    rows = noise.group_densities(frequencies, densities, [1e4, 1e6], shares)
    assert rows["tails"][0] == pytest.approx([2.0, 4.0, 12.0, 24.0, 30.0], rel=1e-12)
    assert rows["tails"][1] == pytest.approx([0.6, 1.2, 1.2, 0.8, 1.0], rel=1e-12)
    assert rows["tails"] + rows["bias"] == pytest.approx(np.array(densities), rel=1e-12)


def test_constant_shares_split_the_ring_in_quadrature(plan):
    point = noise.operating_point(plan, rule())
    whole, _ = noise.figures(measured_example(), point)
    result, _ = noise.figures(with_groups({"tails": constant(0.36), "bias": constant(0.64)}), point)
    assert "split_error" not in result
    assert result["ring_tails_jitter_ps"] == pytest.approx(0.6 * whole["ring_jitter_ps"], rel=1e-9)
    assert result["ring_bias_jitter_ps"] == pytest.approx(0.8 * whole["ring_jitter_ps"], rel=1e-9)
    assert result["ring_groups_rss_ps"] == pytest.approx(whole["ring_jitter_ps"], rel=1e-9)
    assert abs(result["ring_split_error_pct"]) < 1e-6
    assert result["jitter_rms_ps"] == whole["jitter_rms_ps"]


def test_white_and_flicker_parts_add_to_the_free_ring_level(plan):
    result, _ = noise.figures(measured_example(), noise.operating_point(plan, rule()))
    parts = 10 ** (result["free_ring_white_dbc_1mhz"] / 10) + 10 ** (result["free_ring_flicker_dbc_1mhz"] / 10)
    assert 10 * math.log10(parts) == pytest.approx(result["free_ring_dbc_1mhz"], abs=1e-9)
    # The white level of each row is 1e3 (rad/s)^2/Hz, the mean density at 1 GHz. The level at
    # 1 MHz is read between the points of the offset grid, which costs a few thousandths of a dB.
    white = 10 * math.log10(1e3 / (2 * math.pi * 1e6) ** 2 / 2)
    assert result["free_ring_white_dbc_1mhz"] == pytest.approx(white, abs=0.01)


def test_groups_that_do_not_add_in_quadrature_give_no_split(plan):
    # Each group holds all the noise at half of the frozen phases, so each keeps half the cycle's
    # mean flicker amplitude and the two add to half the ring's flicker power.
    shares = {"tails": [[1.0, 1.0], [1.0, 1.0], [0.0, 0.0], [0.0, 0.0]],
              "bias": [[0.0, 0.0], [0.0, 0.0], [1.0, 1.0], [1.0, 1.0]]}
    result, _ = noise.figures(with_groups(shares), noise.operating_point(plan, rule()))
    assert result["ring_split_error_pct"] == pytest.approx(100 * (math.sqrt(0.5) - 1), abs=1.0)
    assert "beyond 2%" in result["split_error"]
    assert "ring_tails_jitter_ps" not in result and "ring_bias_jitter_ps" not in result


@pytest.mark.parametrize("damage", ["sum", "shape", "nan", "negative", "frequencies", "empty", "ragged", "text"])
def test_damaged_shares_fail_the_split_only(plan, damage):
    shares = {"tails": constant(0.36), "bias": constant(0.64)}
    frequencies = (1e4, 1e9)
    if damage == "sum":
        shares["bias"] = constant(0.5)
    elif damage == "shape":
        shares["bias"] = constant(0.64, phases=3)
    elif damage == "nan":
        shares["bias"][2][1] = float("nan")
    elif damage == "negative":
        shares = {"tails": constant(1.2), "bias": constant(-0.2)}
    elif damage == "frequencies":
        frequencies = (1e9, 1e4)
    elif damage == "empty":
        shares = {}
    elif damage == "ragged":
        shares["bias"][1] = [0.64]
    elif damage == "text":
        shares["bias"][0][0] = "0.64x"
    point = noise.operating_point(plan, rule())
    result, _ = noise.figures(with_groups(shares, frequencies), point)
    assert result["split_error"].startswith("split:")
    assert not [name for name in result if name.startswith("ring_") and name != "ring_jitter_ps" and name != "ring_share"]
    assert result["jitter_rms_ps"] == noise.figures(measured_example(), point)[0]["jitter_rms_ps"]


def test_command_line_writes_the_table(tmp_path, capsys):
    measured = tmp_path / "measured.json"
    measured.write_text(json.dumps(measured_example()))
    table = tmp_path / "phase_noise.csv"
    arguments = ["figures", str(CASES / "plan_params.json"), str(measured), str(table), "--rtl", str(CASES / "pll_icp_known.sv")]
    assert noise.main(arguments) == 0
    result = json.loads(capsys.readouterr().out)
    assert result["jitter_rms_ps"] > 0
    header = table.read_text().splitlines()[0].split(",")
    assert header == ["offset_hz", "ring_dbc_hz", "pump_dbc_hz", "filter_dbc_hz", "v2i_dbc_hz", "reference_dbc_hz", "total_dbc_hz"]


def test_command_line_takes_icp_from_the_rtl(capsys):
    # The known rule gives P + band + code[5] units: 9 at N = 16 in the fast band for code 32.
    assert noise.main(["point", str(CASES / "plan_params.json"), "--rtl", str(CASES / "pll_icp_known.sv")]) == 0
    point = json.loads(capsys.readouterr().out)
    assert point["icp_code"] == 9
    assert point["icp_a"] == pytest.approx(9 * 15e-6, rel=1e-12)


@pytest.mark.parametrize("name", ["pll_icp_garbled.sv", "pll_icp_unknown.sv", "missing.sv"])
def test_command_line_without_a_pump_rule_fails(capsys, name):
    assert noise.main(["point", str(CASES / "plan_params.json"), "--rtl", str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""


def test_command_line_takes_the_preset_code(tmp_path, capsys):
    # The known rule gives 8 units at N = 16 in the fast band for code 20, where bit 5 is clear.
    path = tmp_path / "preset_params.json"
    path.write_text(json.dumps(preset_file(params.load(CASES / "plan_params.json"))))
    assert noise.main(["point", str(path), "--rtl", str(CASES / "pll_icp_known.sv"), "--code", "20"]) == 0
    point = json.loads(capsys.readouterr().out)
    assert point["code"] == 20 and point["icp_code"] == 8
    assert point["vctrl_v"] == pytest.approx(1.05, abs=1e-12)


@pytest.mark.parametrize("code", ["64", "-1"])
def test_command_line_with_an_impossible_code_fails(capsys, code):
    arguments = ["point", str(CASES / "plan_params.json"), "--rtl", str(CASES / "pll_icp_known.sv"), "--code", code]
    assert noise.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_command_line_with_a_garbled_code_fails():
    with pytest.raises(SystemExit):
        noise.main(["point", str(CASES / "plan_params.json"), "--rtl", str(CASES / "pll_icp_known.sv"), "--code", "2x"])
