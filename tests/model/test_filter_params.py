import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BASE = ROOT / "tests" / "cases" / "plan_params.json"
SCRIPT = ROOT / "scripts" / "filter_params.py"


# R in series with C1, shunted by C2, written out directly rather than through the model's own law
def write_table(path, r=16e3, c1=30e-12, c2=1.2e-12):
    frequency = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequency
    z = 1 / (1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1)))
    rows = ["frequency re_z im_z"] + [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, z)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(data, out, base=BASE):
    return subprocess.run([sys.executable, str(SCRIPT), str(data), str(base), str(out)], capture_output=True, text=True)


def printed(result):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in result.stdout.splitlines())}


# KNOWN ANSWER
def test_known_filter_goes_into_a_copy_of_the_base(tmp_path):
    base = json.loads(BASE.read_text())
    base.update(generator="scripts/typical_params.py", run="build/signoff/pll.sim.model/spec/model/tt")
    (tmp_path / "base.json").write_text(json.dumps(base))
    out = tmp_path / "params.json"
    result = run(write_table(tmp_path / "filter.data"), out, tmp_path / "base.json")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["r_ohm"] == pytest.approx(16e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(30e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(1.2e-12, rel=1e-3)
    assert values["fit_error_pct"] < 0.1
    written = json.loads(out.read_text())
    assert written["filter"]["r_ohm"] == pytest.approx(values["r_ohm"], rel=1e-5)
    assert {key: value for key, value in written.items() if key not in ("filter", "source")} == \
        {key: value for key, value in base.items() if key not in ("filter", "source", "generator", "run")}
    assert "filter.data" in written["source"]


def test_factor_of_two_in_each_part_is_seen(tmp_path):
    for name, change in (("r_ohm", {"r": 32e3}), ("r_ohm", {"r": 8e3}), ("c1_f", {"c1": 15e-12}),
                         ("c2_f", {"c2": 2.4e-12})):
        result = run(write_table(tmp_path / "filter.data", **change), tmp_path / "params.json")
        assert result.returncode == 0, result.stderr
        expected = list(change.values())[0]
        assert printed(result)[name] == pytest.approx(expected, rel=1e-3)


# BROKEN INPUTS
def test_missing_or_garbled_table_fails_without_a_file(tmp_path):
    good = write_table(tmp_path / "good.data").read_text().splitlines()
    cases = {
        "missing": None,
        "empty": "",
        "nan": "\n".join(good[:40] + [good[40].split()[0] + " nan -1e3"] + good[41:]),
        "cut": "\n".join(good[:60] + [good[60].rsplit(" ", 1)[0]] + good[61:]),
        "no_names": "\n".join(good[1:]),
        "not_capacitive": "\n".join(good[:1] + [f"{line.split()[0]} 1e3 0" for line in good[1:]]),
    }
    for name, text in cases.items():
        data = tmp_path / f"{name}.data"
        if text is not None:
            data.write_text(text + "\n")
        out = tmp_path / f"{name}.json"
        result = run(data, out)
        assert result.returncode == 1, name
        assert result.stdout == "", name
        assert not out.exists(), name


def test_damaged_base_fails(tmp_path):
    base = tmp_path / "base.json"
    base.write_text("{ not json")
    out = tmp_path / "params.json"
    assert run(write_table(tmp_path / "filter.data"), out, base).returncode == 1
    data = json.loads(BASE.read_text())
    del data["pump"]
    base.write_text(json.dumps(data))
    assert run(write_table(tmp_path / "filter.data"), out, base).returncode == 1
    assert not out.exists()


def test_wrong_arguments_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "filter.data")], capture_output=True, text=True)
    assert result.returncode == 2
