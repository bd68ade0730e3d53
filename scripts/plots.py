"""Draws the tuning curves and the lock transient from the osc and loop benches' run folders, and the phase noise by source from the noise bench's."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# SPECIFICATION LIMITS
BAND_EDGES = {  # band: (code 0 at vlo at most, code 63 at vhi at least), MHz
    "slow": (400, 600),
    "fast": (550, 800),
}
LOCK_WINDOW_NS = 0.3
LOCK_LIMIT_US = 1.6
JITTER_BAND_HZ = (10e3, 25e6)
JITTER_LIMIT_PS = 12


def ring_source(folder):
    """Which ring core a run simulated: "extracted ring core" where the ring_core subcircuit in the run's
    cells.spice is flat, "schematic" where it places delay_cell; anything else fails."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise ValueError(f"no such file: {path}")
    match = re.search(r"(?ims)^\.subckt\s+ring_core\s.*?^\.ends", path.read_text())
    if not match:
        raise ValueError(f"{path} holds no ring_core subcircuit")
    body = match.group(0)
    places_cells = re.search(r"(?im)^x\S*\s.*\sdelay_cell\s*$", body) is not None
    has_devices = re.search(r"(?im)^x\S*\s.*\ssky130_fd_pr__\S+", body) is not None
    if places_cells:
        return "schematic"
    if has_devices:
        return "extracted ring core"
    raise ValueError(f"{path}: the ring_core subcircuit places neither delay_cell nor kit devices")


def tuning(folder, out):
    rows = list(csv.DictReader(open(Path(folder) / "tuning.csv")))
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    colours = {"slow": "tab:blue", "fast": "tab:red"}
    for band, colour in colours.items():
        for threshold, style in (("low", "--"), ("high", "-")):
            points = [(int(row["code"]), float(row[f"f_{threshold}_mhz"])) for row in rows
                      if row["band"] == band and row[f"f_{threshold}_mhz"]]
            axes.plot(*zip(*points), style, color=colour, label=f"{band} band, vctrl at v{'lo' if threshold == 'low' else 'hi'}")

    # Band edges: a bar at each end of the band with the triangle pointing into the allowed side
    box = {"fc": "white", "ec": "none", "alpha": 0.85, "pad": 1}
    for band, (low_edge, high_edge) in BAND_EDGES.items():
        colour = colours[band]
        axes.plot([-1, 3], [low_edge, low_edge], color=colour, lw=2.5, solid_capstyle="butt")
        axes.plot([1], [low_edge - 25], "v", color=colour, ms=6)
        axes.annotate(f"{band}, code 0 at vlo: at most {low_edge}", (4, low_edge), fontsize=6.5,
                      color=colour, va="center", bbox=box)
        axes.plot([60, 64], [high_edge, high_edge], color=colour, lw=2.5, solid_capstyle="butt")
        axes.plot([62], [high_edge + 25], "^", color=colour, ms=6)
        axes.annotate(f"{band}, code 63 at vhi: at least {high_edge}", (59, high_edge), fontsize=6.5,
                      color=colour, va="center", ha="right", bbox=box)
    axes.set_xlim(-2, 65)
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning at tt, {ring_source(folder)}, osc bench (bars: band-edge limits)", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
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
                  f"(oscillator and dividers fitted, other blocks on transistors; {ring_source(folder)})", fontsize=9)
    bottom.axhspan(-LOCK_WINDOW_NS, LOCK_WINDOW_NS, color="tab:green", alpha=0.15, lw=0,
                   label=f"lock window, within {1e3 * LOCK_WINDOW_NS:.0f} ps")
    bottom.plot(time, error, ".", ms=3, label="phase error at each comparison")
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("time from hand-over (us)")
    locked = printed_figure(folder, "lock_time_us")
    for axes in (top, bottom):
        axes.axvline(LOCK_LIMIT_US, color="tab:red", lw=0.9, ls="--")
        if locked is not None:
            axes.axvline(locked, color="tab:green", lw=0.9, ls=":")
        axes.grid(alpha=0.3)
    bottom.plot([], [], color="tab:red", lw=0.9, ls="--", label=f"lock time limit, {LOCK_LIMIT_US} us")
    if locked is not None:
        bottom.plot([], [], color="tab:green", lw=0.9, ls=":", label=f"lock time, {locked:.3g} us")
    bottom.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def printed_figure(folder, name):
    """A figure that the bench printed as name = number in its run folder's command.log, or None."""
    path = Path(folder) / "command.log"
    if not path.exists():
        return None
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        return None
    try:
        value = float(found[0])
    except ValueError:
        return None
    return value if value == value else None


def phase_noise(folder, out, corner="tt"):
    rows = list(csv.DictReader(open(Path(folder) / "phase_noise.csv")))
    offset = [float(row["offset_hz"]) for row in rows]
    jitter = printed_figure(folder, "jitter_rms_ps")
    figure, axes = plt.subplots(figsize=(7.4, 4.0), dpi=100)
    low, high = JITTER_BAND_HZ
    axes.axvspan(low, high, color="tab:green", alpha=0.08, lw=0,
                 label=f"jitter band, {low / 1e3:.0f} kHz to {high / 1e6:.0f} MHz")
    for edge in JITTER_BAND_HZ:
        axes.axvline(edge, color="tab:green", lw=0.8)
    figure_text = f"{jitter:.1f} ps rms" if jitter is not None else "not printed by the run"
    # The total goes underneath, since the largest source lies on it.
    axes.semilogx(offset, [float(row["total_dbc_hz"]) for row in rows], color="lightgrey", lw=4,
                  label="total")
    for source, style in (("ring", "-"), ("pump", "--"), ("filter", "-."), ("v2i", ":"), ("reference", (0, (5, 1)))):
        axes.semilogx(offset, [float(row[f"{source}_dbc_hz"]) for row in rows], linestyle=style, lw=1.0, label=source)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated output phase noise by source at {corner}, N = 16, noise bench\n"
                   f"jitter estimate {figure_text} over {low / 1e3:.0f} kHz to {high / 1e6:.0f} MHz, "
                   f"limit {JITTER_LIMIT_PS} ps\n"
                   f"(ring ISF from charge kicks and .noise, {ring_source(folder)}, loop model fitted at the corner)",
                   fontsize=8.5)
    axes.set_ylim(bottom=max(min(float(row["total_dbc_hz"]) for row in rows) - 60, -200))
    axes.set_xlim(low / 3, high * 3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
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
                  f"loop bench's transistor run, {ring_source(folder)}", fontsize=9)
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
