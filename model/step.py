"""The model's response to a phase step, from the preset code and vctrl of a transistor run, and its agreement with that run."""

import argparse
import csv
import math
import sys
from pathlib import Path

from model import params as parameters
from model.plant import Plant


def response(values, band, code, n, icp, vctrl, initial, cycles):
    """Phase error at each reference edge, the first with the feedback edge initial seconds late.

    The pump is enabled on the reference edge before the first comparison, as the loop bench's
    hand-over does, and vctrl starts on both capacitors at the preset.
    """
    pin = 1 if band == "slow" else 0
    frequency = parameters.frequency(values, band, code, vctrl)
    cycles_to_division = frequency * (1 / values["reference_hz"] + initial - values["divider"]["latency_s"])

    # The pump speeds the ring up between the reference edge and the end of the division, so the
    # release is corrected until the first feedback edge lands at the step.
    for _ in range(8):
        plant = Plant(values, vctrl=vctrl)
        plant.step(pin, code, icp, n, cp_en=False, div_rst=True)
        plant.schedule_division(cycles_to_division)
        errors = []
        while not errors:
            errors.extend(plant.step(pin, code, icp, n).errors)
        miss = errors[0] - initial
        if abs(miss) < 0.1e-12:
            break
        cycles_to_division -= frequency * miss
    else:
        raise ValueError(f"the model's first feedback edge misses the step by {miss * 1e12:.2f} ps")

    # A feedback edge just ahead of a reference edge falls in the period before it, so errors are
    # counted by edge, each against its nearest reference edge, as the bench pairs them.
    while len(errors) < cycles:
        errors.extend(plant.step(pin, code, icp, n).errors)
    return errors[:cycles]


def step_error(model, transistor):
    """Largest difference between model and transistor phase error, cycle by cycle, as a share of the
    first (the step) in percent; None where a transistor cycle has no paired edge."""
    if not transistor or len(model) < len(transistor):
        raise ValueError(f"{len(model)} model cycles against {len(transistor)} transistor cycles")
    if any(error is None for error in transistor):
        return None
    step = transistor[0]
    if step == 0:
        raise ValueError("the transistor run starts with no phase step")
    return 100 * max(abs(m - t) for m, t in zip(model, transistor)) / abs(step)


def read_errors(path):
    """Phase errors in ns, one a reference cycle, from a CSV with an error_ns column; empty means unpaired."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no such file: {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "error_ns" not in rows[0]:
        raise ValueError(f"{path} has no error_ns column")
    errors = []
    for number, row in enumerate(rows, start=2):
        text = (row["error_ns"] or "").strip()
        if not text:
            errors.append(None)
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {text!r} is not a number")
        errors.append(value * 1e-9)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against transistors after the same phase step.")
    parser.add_argument("--params", required=True)
    parser.add_argument("--band", choices=parameters.BANDS, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--icp", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--transistor", required=True, help="CSV of the transistor run's phase errors")
    parser.add_argument("--name", required=True, help="figure to print")
    parser.add_argument("--out", help="CSV of both responses")
    args = parser.parse_args(argv)
    values = parameters.load(args.params)
    transistor = read_errors(args.transistor)
    if transistor[0] is None:
        print(f"{args.name} = nan")
        print("model step: the transistor run's first comparison has no feedback edge", file=sys.stderr)
        return 0
    model = response(values, args.band, args.code, args.n, args.icp, args.vctrl, transistor[0], len(transistor))
    if args.out:
        with open(args.out, "w") as handle:
            handle.write("cycle,transistor_ns,model_ns\n")
            for index, (t, m) in enumerate(zip(transistor, model)):
                handle.write(f"{index},{'' if t is None else f'{t * 1e9:.5f}'},{m * 1e9:.5f}\n")
    share = step_error(model, transistor)
    print(f"{args.name} = nan" if share is None else f"{args.name} = {share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
