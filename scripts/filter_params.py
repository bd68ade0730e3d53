import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import params as parameters  # noqa: E402
from model.fit import filter_values  # noqa: E402
from model.waves import FitError, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: filter_params.py FILTER_DATA BASE_PARAMS OUT", file=sys.stderr)
        return 2
    data, base, out = (Path(arg) for arg in argv)
    try:
        values = parameters.load(base)
        fitted = filter_values(read_table(data))
    except (FitError, ValueError, OSError) as problem:
        print(f"filter_params: {problem}", file=sys.stderr)
        return 1

    # The base file's generator and run are dropped, since they describe the base and not this copy.
    values.pop("generator", None)
    values.pop("run", None)
    values["source"] = f"{values['source']}, with the filter fitted to {data}"
    values["filter"] = fitted
    parameters.check(values)
    out.write_text(json.dumps(values, indent=1) + "\n")

    for name in ("r_ohm", "c1_f", "c2_f", "fit_error_pct"):
        print(f"{name} = {fitted[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
