"""Draws the tuning curves, the lock transient and the phase noise by source from the benches' run folders."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def tuning(folder, out):
    rows = list(csv.DictReader(open(Path(folder) / "tuning.csv")))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, colour in (("slow", "tab:blue"), ("fast", "tab:red")):
        for threshold, style in (("low", "--"), ("high", "-")):
            points = [(int(row["code"]), float(row[f"f_{threshold}_mhz"])) for row in rows
                      if row["band"] == band and row[f"f_{threshold}_mhz"]]
            axes.plot(*zip(*points), style, color=colour, label=f"{band} band, vctrl at v{'lo' if threshold == 'low' else 'hi'}")
    axes.axhline(400, color="grey", lw=0.6)
    axes.axhline(800, color="grey", lw=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning at tt, schematic, osc bench", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    rows = list(csv.DictReader(open(Path(folder) / "phase.csv")))
    time = [float(row["time_us"]) for row in rows]
    error = [float(row["phase_error_ns"]) for row in rows]
    trace = [(float(row["time_us"]), float(row["vctrl_v"])) for row in csv.DictReader(open(Path(folder) / "vctrl.csv"))]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.plot([t for t, _ in trace], [v for _, v in trace], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock at 800 MHz from a 2 ns phase error, loop bench's settling run at tt\n"
                  "(oscillator and dividers fitted, other blocks on schematic transistors)", fontsize=9)
    bottom.plot(time, error, ".", ms=3)
    bottom.axhline(0.3, color="grey", lw=0.6)
    bottom.axhline(-0.3, color="grey", lw=0.6)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time from hand-over (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(folder, out, corner="tt"):
    rows = list(csv.DictReader(open(Path(folder) / "phase_noise.csv")))
    offset = [float(row["offset_hz"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    # The total goes underneath, since the largest source lies on it.
    axes.semilogx(offset, [float(row["total_dbc_hz"]) for row in rows], color="lightgrey", lw=4, label="total")
    for source, style in (("ring", "-"), ("pump", "--"), ("filter", "-."), ("v2i", ":"), ("reference", (0, (5, 1)))):
        axes.semilogx(offset, [float(row[f"{source}_dbc_hz"]) for row in rows], linestyle=style, lw=1.0, label=source)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated output phase noise by source at {corner}, N = 16, model bench\n"
                   "(ring ISF from charge kicks and .noise on the schematic, loop model)", fontsize=9)
    axes.set_ylim(bottom=max(min(float(row["total_dbc_hz"]) for row in rows) - 60, -200))
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def agreement(folder, out, corner="tt"):
    path = Path(folder) / "model_transistor.csv"
    if not path.exists():
        print(f"plots: no {path}, so the model is not drawn against the transistors", file=sys.stderr)
        return
    rows = [row for row in csv.DictReader(open(path)) if row["transistor_ns"]]
    cycle = [int(row["cycle"]) for row in rows]
    transistor = [1e3 * float(row["transistor_ns"]) for row in rows]
    model = [1e3 * float(row["model_ns"]) for row in rows]
    step = transistor[0]
    bound = 0.2 * abs(step)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.fill_between(cycle, [m - bound for m in model], [m + bound for m in model], color="tab:orange", alpha=0.15,
                     lw=0, label="model \u00b120% of the step")
    top.plot(cycle, transistor, "o", ms=3.5, label="transistor run (every block on transistors)")
    top.plot(cycle, model, "-", lw=0.9, color="tab:orange", label="loop model, this run's block fits")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Model against transistors after the same {step:.0f} ps phase step at {corner},\n"
                  "loop bench's transistor run on the schematic", fontsize=9)
    top.legend(fontsize=7)
    difference = [100 * (m - t) / abs(step) for m, t in zip(model, transistor)]
    bottom.plot(cycle, difference, ".-", lw=0.8)
    bottom.axhline(20, color="tab:red", lw=0.8, ls="--", label="limit, 20%")
    bottom.axhline(-20, color="tab:red", lw=0.8, ls="--")
    reach = max(25, 5 + max(abs(value) for value in difference))
    bottom.set_ylim(-reach, reach)
    bottom.legend(fontsize=7, loc="lower right")
    bottom.set_ylabel("model less transistors\n(% of step)", fontsize=8)
    bottom.set_xlabel("reference cycle from the first comparison")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if sys.argv[1] == "phase-noise":
        noise_folder, out = sys.argv[2:4]
        phase_noise(noise_folder, out)
    else:
        osc_folder, loop_folder, plots = sys.argv[1:4]
        tuning(osc_folder, Path(plots) / "tuning.png")
        lock(loop_folder, Path(plots) / "lock.png")
        agreement(loop_folder, Path(plots) / "agreement.png")
