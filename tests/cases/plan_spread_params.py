"""Writes plan_spread_params.json: plan_params.json with the made-up temperature spread of temperature_spread.json."""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import harness, params  # noqa: E402

if __name__ == "__main__":
    spread = json.loads((HERE / "temperature_spread.json").read_text())
    result = harness.with_spread(params.load(HERE / "plan_params.json"), spread)
    (HERE / "plan_spread_params.json").write_text(json.dumps(result, indent=1) + "\n")
