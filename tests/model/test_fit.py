import numpy as np
import pytest

from model import fit, loop
from model.waves import FitError, crossings, read_settings, read_table

CODES = np.arange(64)


# READERS
def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows) + "\n")
    return path


def test_read_table(tmp_path):
    table = read_table(write(tmp_path / "a.data", ["time", "v(a)"], [[0, 1.5], [1e-9, -0.25]]))
    assert list(table["v(a)"]) == [1.5, -0.25]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 one\n", "0 1\n1 2\n"])
def test_read_table_refuses(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(FitError):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(FitError):
        read_table(tmp_path / "none.data")


def test_settings(tmp_path):
    path = tmp_path / "fits.txt"
    path.write_text("vdd_v = 1.8\nring_levels_v = 0.7 1.2\n")
    assert read_settings(path) == {"vdd_v": "1.8", "ring_levels_v": "0.7 1.2"}
    path.write_text("vdd_v 1.8\n")
    with pytest.raises(FitError):
        read_settings(path)


def test_crossings_direction_and_sweep_down():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(x, y, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(x, y, 1.0, "fall") == pytest.approx([1.5, 3.5])
    assert crossings(x[::-1], y[::-1] * 0 + np.array([0, 0, 0, 2, 2]), 1.0, "rise") == pytest.approx([1.5])


# RING
def linear_ring(base, step):
    return {int(code): base + step * code for code in (0, 12, 24, 30, 36, 48, 63)}


def test_interpolation_exact_on_a_line():
    table = fit.interpolate_codes(linear_ring(400e6, 10e6), held_out=30)
    assert table == pytest.approx(400e6 + 10e6 * CODES, rel=1e-9)


def test_interpolation_of_a_bent_curve():
    measured = {int(code): 1e9 * np.sqrt(0.2 + code / 63) for code in (0, 12, 24, 30, 36, 48, 63)}
    table = fit.interpolate_codes(measured, held_out=30)
    assert table[30] == pytest.approx(1e9 * np.sqrt(0.2 + 30 / 63), rel=2e-3)


def test_interpolation_needs_the_ends():
    measured = linear_ring(400e6, 10e6)
    del measured[63]
    with pytest.raises(FitError):
        fit.interpolate_codes(measured, held_out=30)


def ring_data(corner=27.0, scale_cold=0.9, scale_hot=1.1):
    ring = {}
    for temp, scale, codes in ((-40.0, scale_cold, (0, 32, 63)), (corner, 1.0, (0, 12, 24, 30, 36, 48, 63)),
                               (125.0, scale_hot, (0, 32, 63))):
        for band, base in (("slow", 300e6), ("fast", 400e6)):
            for level, offset in ((0.7, 0.0), (1.2, 30e6)):
                ring.setdefault(temp, {}).setdefault(band, {})[level] = {
                    code: scale * (base + offset + 10e6 * code) for code in codes}
    return ring


def test_ring_tables_and_temperature_ratio():
    tables, error = fit.ring_tables(ring_data(), 27.0, (0.7, 1.2), 30)
    assert tables["temps_c"] == [-40.0, 27.0, 125.0]
    assert error == pytest.approx(0.0, abs=1e-9)
    assert tables["fast"]["vhi_hz"][1][10] == pytest.approx(530e6)
    assert tables["fast"]["vhi_hz"][0][10] == pytest.approx(0.9 * 530e6)
    assert tables["slow"]["vlo_hz"][2][63] == pytest.approx(1.1 * (300e6 + 630e6))


def test_ring_error_at_the_held_out_code():
    ring = ring_data()
    ring[27.0]["fast"][0.7][30] *= 1.02
    _, error = fit.ring_tables(ring, 27.0, (0.7, 1.2), 30)
    assert error == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=0.05)


def test_ring_without_corner_temperature():
    with pytest.raises(FitError):
        fit.ring_tables(ring_data(), 85.0, (0.7, 1.2), 30)


def test_ring_file_with_a_dead_code(tmp_path):
    path = tmp_path / "ring.csv"
    path.write_text("temp_c,band,vctrl_v,code,frequency_hz\n27,fast,0.7,0,4e8\n27,fast,0.7,12,\n")
    with pytest.raises(FitError):
        fit.read_ring(path)


# PUMP AND V2I
def pump_tables(up_unit=15e-6, down_unit=14e-6, icp=15):
    v = np.arange(0.1, 1.71, 0.025)
    fade_up = np.clip((1.6 - v) / 0.3, 0, 1)     # up falls off above 1.3 V
    fade_down = np.clip((v - 0.2) / 0.3, 0, 1)   # down falls off below 0.5 V
    up = {"v-sweep": v, "i(v_pump)": icp * up_unit * fade_up, "i(v_fine)": 1e-5 * np.clip(v - 0.5, 0, 0.9)}
    down = {"v-sweep": v, "i(v_pump)": -icp * down_unit * fade_down, "i(v_fine)": up["i(v_fine)"]}
    return up, down


def test_pump_units_and_compliance():
    up, down = pump_tables(15e-6, 15e-6)
    values = fit.pump(up, down, 15, 0.95)
    assert values["unit_up_a"] == pytest.approx(15e-6)
    assert values["unit_dn_a"] == pytest.approx(15e-6)
    low, high = values["compliance_v"]
    assert 0.47 < low < 0.52 and 1.28 < high < 1.33


def test_pump_mismatch_narrows_nothing_when_within_three_percent_and_fails_beyond():
    up, down = pump_tables(15e-6, 14.7e-6)
    assert fit.pump(up, down, 15, 0.95)["unit_dn_a"] == pytest.approx(14.7e-6)
    up, down = pump_tables(15e-6, 14e-6)
    with pytest.raises(FitError):
        fit.pump(up, down, 15, 0.95)


def test_pump_with_swapped_sweeps_fails():
    up, down = pump_tables()
    with pytest.raises(FitError):
        fit.pump(down, up, 15, 0.95)


def test_v2i_range():
    up, _ = pump_tables()
    low, high = fit.v2i_range(up, (0.7, 1.2), 0.95)
    assert low == pytest.approx(0.5, abs=0.03) and high == pytest.approx(1.4, abs=0.03)


# FILTER
def filter_table(r=16e3, c1=30e-12, c2=1.2e-12):
    frequency = np.logspace(3, 9, 121)
    z = loop.impedance(2j * np.pi * frequency, r, c1, c2)
    return {"frequency": frequency, "re_z": z.real, "im_z": z.imag}


def test_filter_values_recovered():
    values = fit.filter_values(filter_table())
    assert values["r_ohm"] == pytest.approx(16e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(30e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(1.2e-12, rel=1e-3)


def test_filter_half_c1_is_seen():
    assert fit.filter_values(filter_table(c1=15e-12))["c1_f"] == pytest.approx(15e-12, rel=1e-3)


def test_filter_that_is_not_an_rc_fails():
    table = filter_table()
    table["re_z"] = np.full_like(table["re_z"], 1e3)
    table["im_z"] = np.zeros_like(table["im_z"])
    with pytest.raises(FitError):
        fit.filter_values(table)


# WINDOW
def window_table(vdd=1.8, vlo=0.74, vhi=1.26, h_lo=0.02, h_hi=0.03):
    up = np.arange(0.54, 1.44, 0.001)
    vctrl = np.concatenate([up, up[::-1]])
    time = np.arange(vctrl.size) * 1e-8
    rising = np.arange(vctrl.size) < up.size
    hi = np.where(rising, vctrl > vhi + h_hi / 2, vctrl > vhi - h_hi / 2)
    lo = np.where(rising, vctrl < vlo + h_lo / 2, vctrl < vlo - h_lo / 2)
    taps = {"v(vlo)": np.full(time.size, 0.737), "v(vmid)": np.full(time.size, 1.0), "v(vhi)": np.full(time.size, 1.263)}
    return {"time": time, "v(vctrl)": vctrl, "v(win_hi)": vdd * hi, "v(win_lo)": vdd * lo, **taps}


def test_window_thresholds_and_hysteresis():
    values = fit.window(window_table(), 1.8)
    assert values["vlo"] == pytest.approx(0.74, abs=1.5e-3)
    assert values["vhi"] == pytest.approx(1.26, abs=1.5e-3)
    assert values["hysteresis_lo"] == pytest.approx(0.02, abs=2e-3)
    assert values["hysteresis_hi"] == pytest.approx(0.03, abs=2e-3)
    assert values["vmid"] == pytest.approx(1.0)


def test_window_with_swapped_outputs_fails():
    table = window_table()
    table["v(win_hi)"], table["v(win_lo)"] = table["v(win_lo)"], table["v(win_hi)"]
    with pytest.raises(FitError):
        fit.window(table, 1.8)


def test_window_with_a_dead_comparator_fails():
    table = window_table()
    table["v(win_hi)"] = np.zeros_like(table["time"])
    with pytest.raises(FitError):
        fit.window(table, 1.8)


# DIVIDER AND PFD
def square(time, edges, width, vdd=1.8):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = vdd
    return wave


def divider_table(ratio=16, latency=0.52e-9, period=1.25e-9, first=15):
    time = np.arange(0, 100e-9, 5e-12)
    release = 9 * period
    clock = np.arange(0.5, 80) * period
    accepted = clock[clock > release]
    feedback = [accepted[first - 1 + k * ratio] + latency for k in range(4) if first - 1 + k * ratio < len(accepted)]
    return {"time": time, "v(clk)": square(time, clock, period / 2), "v(fb_clk)": square(time, feedback, 5e-9),
            "v(div_rst)": np.where(time < release, 1.8, 0.0)}


def test_divider_latency_and_first_division():
    latency, first, offset = fit.divider_latency(divider_table(), 16, 1.8)
    assert latency == pytest.approx(0.52e-9, abs=10e-12)
    assert first == pytest.approx(0.52e-9, abs=10e-12)
    assert offset == -1
    assert fit.divider_latency(divider_table(first=17), 16, 1.8)[2] == 1


def test_divider_latency_counts_the_ratio():
    with pytest.raises(FitError):
        fit.divider_latency(divider_table(ratio=16), 8, 1.8)


def test_divider_without_edges_fails():
    table = divider_table()
    table["v(fb_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(FitError):
        fit.divider_latency(table, 16, 1.8)


def test_reset_delay():
    time = np.arange(0, 70e-9, 5e-12)
    edges = np.arange(5e-9, 70e-9, 20e-9)
    table = {"time": time, "v(up)": square(time, edges + 0.1e-9, 250e-12), "v(dn)": square(time, edges + 0.12e-9, 270e-12)}
    assert fit.reset_delay(table, 1.8) == pytest.approx(260e-12, abs=6e-12)
    table["v(dn)"] = np.zeros_like(time)
    with pytest.raises(FitError):
        fit.reset_delay(table, 1.8)


# PRESET CURVE
def test_preset_ring_takes_the_tangent_at_vctrl(tmp_path):
    # f = 800 MHz + 100 MHz/V (v - 1) - 80 MHz/V2 (v - 1)^2: the slope at 0.9 V is 116 MHz/V and
    # at 1.1 V 84 MHz/V, where the chords of the segments read 120 and 80
    def law(v):
        return 800e6 + 100e6 * (v - 1) - 80e6 * (v - 1) ** 2
    levels = [0.5, 0.75, 1.0, 1.25, 1.5]
    path = write(tmp_path / "preset.data", ["vctrl_v", "frequency_hz"], [[v, law(v)] for v in levels])
    ring = fit.preset_ring(path, 0.9, 27.0)
    assert ring["levels_v"] == [0.75, 1.0]
    low, high = ring["fast"]["vlo_hz"][0][40], ring["fast"]["vhi_hz"][0][40]
    assert (high - low) / 0.25 == pytest.approx(116e6, rel=1e-6)
    # through the straight interpolation at 0.9 V, 40% of the way from 0.75 to 1.0 V
    assert low + (high - low) * 0.6 == pytest.approx(law(0.75) + 0.6 * (law(1.0) - law(0.75)), rel=1e-12)
    ring = fit.preset_ring(path, 1.1, 27.0)
    assert ring["levels_v"] == [1.0, 1.25]
    assert (ring["slow"]["vhi_hz"][0][0] - ring["slow"]["vlo_hz"][0][0]) / 0.25 == pytest.approx(84e6, rel=1e-6)
    with pytest.raises(FitError):
        fit.preset_ring(path, 1.6, 27.0)


def test_preset_ring_of_two_levels_is_their_chord(tmp_path):
    path = write(tmp_path / "preset.data", ["vctrl_v", "frequency_hz"], [[0.75, 780e6], [1.0, 805e6]])
    ring = fit.preset_ring(path, 0.9, 27.0)
    assert ring["fast"]["vlo_hz"][0][40] == pytest.approx(780e6) and ring["fast"]["vhi_hz"][0][40] == pytest.approx(805e6)


def test_preset_ring_through_a_given_frequency(tmp_path):
    # the same law: the line keeps the tangent's 116 MHz/V at 0.9 V and passes through 800 MHz there
    def law(v):
        return 800e6 + 100e6 * (v - 1) - 80e6 * (v - 1) ** 2
    path = write(tmp_path / "preset.data", ["vctrl_v", "frequency_hz"], [[v, law(v)] for v in [0.5, 0.75, 1.0, 1.25, 1.5]])
    ring = fit.preset_ring(path, 0.9, 27.0, 800e6)
    low, high = ring["fast"]["vlo_hz"][0][40], ring["fast"]["vhi_hz"][0][40]
    assert ring["levels_v"] == [0.75, 1.0]
    assert (high - low) / 0.25 == pytest.approx(116e6, rel=1e-6)
    assert low + (high - low) * 0.6 == pytest.approx(800e6, rel=1e-12)
    assert low == pytest.approx(800e6 - 0.15 * 116e6, rel=1e-12)
    assert fit.preset_ring(path, 0.9, 27.0, None) == fit.preset_ring(path, 0.9, 27.0)
    for garbled in (0.0, -800e6, float("nan"), float("inf")):
        with pytest.raises(FitError):
            fit.preset_ring(path, 0.9, 27.0, garbled)


def test_fit_takes_a_preset_only_without_the_ring_fits(tmp_path):
    settings = "vdd_v = 1.8\ntemp_c = 27\nring_levels_v = 0.5 1.5\nring_held_out = 30\npump_icp = 15\n" \
               "pfd_icp = 14\ndivider_ratio = 16\n"
    (tmp_path / "fits.txt").write_text(settings + "parts = ring pump filter window divider pfd\n")
    with pytest.raises(FitError, match="preset"):
        fit.fit(tmp_path, preset_hz=800e6)
    with pytest.raises(FitError, match="preset"):
        fit.fit(tmp_path, preset_vctrl=0.9)
    with pytest.raises(FitError, match="no such file"):
        fit.preset_ring(tmp_path / "preset.data", 0.9, 27.0, 800e6)


def test_fit_command_refuses_a_garbled_preset(tmp_path):
    with pytest.raises(SystemExit):
        fit.main([str(tmp_path), "--out", str(tmp_path / "params.json"), "--preset-hz", "fast"])
    assert not (tmp_path / "params.json").exists()


def test_preset_ring_refuses_a_garbled_curve(tmp_path):
    path = write(tmp_path / "preset.data", ["vctrl_v", "frequency_hz"], [[0.75, 780e6], [0.7, 805e6], [1.0, 810e6]])
    with pytest.raises(FitError):
        fit.preset_ring(path, 0.9, 27.0)


def test_fit_refuses_a_folder_without_runs(tmp_path):
    with pytest.raises(FitError):
        fit.fit(tmp_path)
    (tmp_path / "fits.txt").write_text("vdd_v = 1.8\ntemp_c = 27\n")
    with pytest.raises(FitError):
        fit.fit(tmp_path)


def test_fit_command_fails_without_runs(tmp_path, capsys):
    assert fit.main([str(tmp_path), "--out", str(tmp_path / "params.json")]) == 1
    assert not (tmp_path / "params.json").exists()


# PUMP OFFSET
def offset_table(offsets, at_zero, up_current, down_current, warm_up=2, period=20e-9, first=5e-9):
    """Edges at vdd/2 and a pump current that gives each cycle at_zero plus its comparison's
    charge, as a 1 ns pulse that starts at the earlier edge."""
    time = np.arange(0, first + (warm_up + len(offsets)) * period, 5e-12)
    current = np.zeros_like(time)
    references = first + period * np.arange(warm_up + len(offsets))
    lates = np.concatenate([np.zeros(warm_up), offsets])
    for edge, late in zip(references, lates):
        charge = at_zero + (up_current * late if late > 0 else down_current * late)
        start = edge + min(late, 0.0)
        current[(time >= start) & (time < start + 1e-9)] = charge / 1e-9
    return {"time": time, "v(reference)": square(time, references, 10e-9),
            "v(feedback)": square(time, references + lates, 10e-9), "i(v_pump)": current}


PUMP = {"unit_up_a": 15e-6, "unit_dn_a": 14.5e-6}
OFFSETS = np.array([0, -200e-12, 200e-12, -100e-12, 100e-12, 0, -50e-12, 50e-12])


def test_charge_law_known_answer():
    up, down = 8 * 15e-6 * 1.1, 8 * 14.5e-6 * 0.95
    fitted = fit.pump_offset(offset_table(OFFSETS, 3e-15, up, down), 1.8, 2, 8, PUMP, 300e-12)
    offsets = np.array(fitted["charge_law_offsets_s"])
    assert offsets == pytest.approx([-200e-12, -100e-12, -50e-12, 0, 50e-12, 100e-12, 200e-12], abs=3e-12)
    expected = [3e-15 + (up if t > 0 else down) * t for t in offsets]
    assert fitted["charge_law_c"] == pytest.approx(expected, abs=0.05e-15)
    assert fitted["charge_law_icp"] == 8
    assert fitted["charge_at_zero_c"] == pytest.approx(3e-15, abs=0.05e-15)
    assert fitted["offset_charge_c"] == pytest.approx(3e-15 - 8 * 0.5e-6 * 300e-12, abs=0.05e-15)
    assert fitted["late_gain"] == pytest.approx(1.1, abs=0.01)
    assert fitted["early_gain"] == pytest.approx(0.95, abs=0.01)


def test_charge_law_slopes_follow_their_side_in_both_orders():
    up_strong = fit.pump_offset(offset_table(OFFSETS, 0.0, 160e-6, 80e-6), 1.8, 2, 8, PUMP, 300e-12)
    down_strong = fit.pump_offset(offset_table(OFFSETS, 0.0, 80e-6, 160e-6), 1.8, 2, 8, PUMP, 300e-12)
    assert up_strong["late_gain"] == pytest.approx(160e-6 / (8 * 15e-6), abs=0.01)
    assert up_strong["early_gain"] == pytest.approx(80e-6 / (8 * 14.5e-6), abs=0.01)
    assert down_strong["late_gain"] == pytest.approx(80e-6 / (8 * 15e-6), abs=0.01)
    assert down_strong["early_gain"] == pytest.approx(160e-6 / (8 * 14.5e-6), abs=0.01)
    assert up_strong["charge_law_c"][-1] == pytest.approx(160e-6 * 200e-12, abs=0.05e-15)
    assert down_strong["charge_law_c"][0] == pytest.approx(-160e-6 * 200e-12, abs=0.05e-15)


def test_charge_law_refuses_a_broken_run():
    with pytest.raises(FitError):
        fit.pump_offset(offset_table(np.abs(OFFSETS), 0.0, 120e-6, 120e-6), 1.8, 2, 8, PUMP, 300e-12)
    table = offset_table(OFFSETS, 0.0, 120e-6, 120e-6)
    table["v(feedback)"] = np.where(table["time"] > 100e-9, 0.0, table["v(feedback)"])
    with pytest.raises(FitError):
        fit.pump_offset(table, 1.8, 2, 8, PUMP, 300e-12)
    table = offset_table(OFFSETS, 0.0, 120e-6, 120e-6)
    table["i(v_pump)"] = -table["i(v_pump)"]
    with pytest.raises(FitError):
        fit.pump_offset(table, 1.8, 2, 8, PUMP, 300e-12)
    with pytest.raises(FitError):
        fit.pump_offset(offset_table(OFFSETS[:2], 0.0, 120e-6, 120e-6), 1.8, 2, 8, PUMP, 300e-12)


def test_fit_refuses_a_charge_law_run_without_its_settings(tmp_path):
    settings = ("vdd_v = 1.8\ntemp_c = 27\nring_levels_v = 0.8 1.0\nring_held_out = 30\npump_icp = 15\n"
                "divider_ratio = 16\npfd_icp = 14\nparts = pump filter window divider pfd offset\n")
    (tmp_path / "fits.txt").write_text(settings + "offset_warm_up = 2\n")
    with pytest.raises(FitError, match="charge-law"):
        fit.fit(tmp_path)
    (tmp_path / "fits.txt").write_text(settings + "offset_icp = eight\noffset_warm_up = 2\n")
    with pytest.raises(FitError, match="charge-law"):
        fit.fit(tmp_path)


# RING LAG
def synthetic_edges(levels_hz, steps, stop, lag=0.0, delay=0.0, dt=2e-12):
    """Rising edges of a ring whose frequency steps between levels at the given times and follows
    each step after a pure delay with a one-pole lag (either may be zero)."""
    time = np.arange(0.0, stop, dt)
    frequency = np.full_like(time, levels_hz[0])
    for index in range(1, len(steps)):
        u = np.clip(time - steps[index] - delay, 0.0, None)
        settle = 1 - np.exp(-u / lag) if lag > 0 else (u > 0).astype(float)
        frequency += (levels_hz[index] - levels_hz[index - 1]) * settle
    phase = np.concatenate([[0.25], 0.25 + np.cumsum((frequency[1:] + frequency[:-1]) / 2 * dt)])
    whole = np.floor(phase)
    where = np.nonzero(np.diff(whole) > 0)[0]
    return time[where] + (whole[where + 1] - phase[where]) / (phase[where + 1] - phase[where]) * dt


STEPS = [30e-9, 85e-9, 140e-9, 195e-9]
LEVELS = [760e6, 781e6, 801e6, 818e6]


@pytest.mark.parametrize("lag", [4e-9, 10e-9])
def test_ring_lag_reads_a_known_pole(lag):
    edges = synthetic_edges(LEVELS, STEPS, 250e-9, lag=lag)
    found, changes = fit.ring_lag(edges, STEPS)
    assert found == pytest.approx(lag, rel=0.02)
    assert changes == pytest.approx([21e6, 20e6, 17e6], rel=0.01)


def test_ring_lag_of_a_delay_and_a_pole_is_near_their_sum():
    edges = synthetic_edges(LEVELS, STEPS, 250e-9, lag=10e-9, delay=3e-9)
    found, _ = fit.ring_lag(edges, STEPS)
    assert 11.5e-9 < found < 14e-9


def test_ring_lag_of_a_falling_step_and_no_lag():
    down = list(reversed(LEVELS))
    found, changes = fit.ring_lag(synthetic_edges(down, STEPS, 250e-9, lag=6e-9), STEPS)
    assert found == pytest.approx(6e-9, rel=0.02)
    assert changes[0] == pytest.approx(-17e6, rel=0.01)
    found, _ = fit.ring_lag(synthetic_edges(LEVELS, STEPS, 250e-9), STEPS)
    assert found < 0.3e-9


def test_ring_lag_refuses_a_flat_step_or_too_few_edges():
    with pytest.raises(FitError):
        fit.ring_lag(synthetic_edges([800e6] * 4, STEPS, 250e-9, lag=5e-9), STEPS)
    edges = synthetic_edges(LEVELS, STEPS, 250e-9, lag=5e-9)
    with pytest.raises(FitError):
        fit.ring_lag(edges[edges < 90e-9], STEPS)
    with pytest.raises(FitError):
        fit.ring_lag(edges, STEPS[:1])


def test_read_lag_run(tmp_path):
    path = tmp_path / "lag.csv"
    path.write_text("kind,time_s\nstep,3e-08\nedge,3.1e-08\nedge,3.2e-08\nstep,8.5e-08\n")
    assert fit.read_lag_run(path) == ([3e-08, 8.5e-08], [3.1e-08, 3.2e-08])
    path.write_text("kind,time_s\nstep,3e-08\nedge,soon\n")
    with pytest.raises(FitError):
        fit.read_lag_run(path)
    path.write_text("kind,time_s\nstep,3e-08\n")
    with pytest.raises(FitError):
        fit.read_lag_run(path)
    with pytest.raises(FitError):
        fit.read_lag_run(tmp_path / "none.csv")
