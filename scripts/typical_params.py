"""Copies the model bench's parameter file from its tt run to model/typical_params.json, for the logic bench."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import params as parameters  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: typical_params.py RUN_FOLDER OUT", file=sys.stderr)
        return 2
    folder, out = Path(argv[0]), Path(argv[1])
    values = parameters.load(folder / "model_params.json")
    if values["corner"] != "tt":
        print(f"typical_params: {folder} holds the {values['corner']} corner, not tt", file=sys.stderr)
        return 1
    values = {
        "generator": "scripts/typical_params.py through make typical-params, from the model bench's tt run"
                     " (signoff sim signoff/pll.toml model --corner tt); regenerate whenever a block changes",
        "run": str(folder),
        **values,
        "source": "block runs of the model bench at tt: the ring core extracted, every other block a schematic",
    }
    out.write_text(json.dumps(values, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
