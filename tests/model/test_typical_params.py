import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "typical_params.py"


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out)], capture_output=True, text=True)


def test_copies_a_tt_run_with_its_generator(tmp_path):
    data = json.loads((CASES / "plan_params.json").read_text())
    data["corner"] = "tt"
    (tmp_path / "model_params.json").write_text(json.dumps(data))
    out = tmp_path / "typical.json"
    assert run(tmp_path, out).returncode == 0
    copied = json.loads(out.read_text())
    assert "typical_params.py" in copied["generator"]
    assert copied["run"] == str(tmp_path)
    assert copied["filter"] == data["filter"]


def test_refuses_another_corner_and_a_damaged_file(tmp_path):
    data = json.loads((CASES / "plan_params.json").read_text())
    data["corner"] = "ss_hot"
    (tmp_path / "model_params.json").write_text(json.dumps(data))
    assert run(tmp_path, tmp_path / "typical.json").returncode != 0
    (tmp_path / "model_params.json").write_text("{ not json")
    assert run(tmp_path, tmp_path / "typical.json").returncode != 0
    assert not (tmp_path / "typical.json").exists()
