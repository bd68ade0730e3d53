import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def run_folder(tmp_path, log):
    if log is not None:
        shutil.copy(CASES / log, tmp_path / "command.log")
    shutil.copy(CASES / "plots_phase_noise.csv", tmp_path / "phase_noise.csv")
    shutil.copy(CASES / "plots_cells_extracted.spice", tmp_path / "cells.spice")
    return tmp_path


def test_printed_figure_takes_its_own_name(tmp_path):
    folder = run_folder(tmp_path, "plots_noise_command.log")
    assert plots.printed_figure(folder, "jitter_rms_ps") == 131.8
    assert plots.printed_figure(folder, "ring_jitter_ps") == 131.7


@pytest.mark.parametrize("log", ["plots_noise_command_nan.log", "plots_noise_command_twice.log", None])
def test_printed_figure_refuses_nan_repeats_and_a_missing_log(tmp_path, log):
    assert plots.printed_figure(run_folder(tmp_path, log), "jitter_rms_ps") is None


def test_phase_noise_plot_names_figure_band_and_limit(tmp_path):
    plots.phase_noise(run_folder(tmp_path, "plots_noise_command.log"), tmp_path / "noise.png")
    axes = plots.plt.gcf().axes[0]
    title = axes.get_title()
    assert "131.8 ps rms" in title and "10 kHz to 25 MHz" in title and "limit 12 ps" in title
    assert "noise bench" in title and "model bench" not in title
    span = [patch for patch in axes.patches if patch.get_label().startswith("jitter band")]
    assert len(span) == 1
    assert span[0].get_x() == pytest.approx(10e3)
    assert span[0].get_x() + span[0].get_width() == pytest.approx(25e6)
    plots.plt.close("all")


def test_phase_noise_plot_says_when_the_figure_is_missing(tmp_path):
    plots.phase_noise(run_folder(tmp_path, "plots_noise_command_nan.log"), tmp_path / "noise.png")
    assert "not printed by the run" in plots.plt.gcf().axes[0].get_title()
    plots.plt.close("all")


# RING SOURCE
@pytest.mark.parametrize("case, source", [("plots_cells_extracted.spice", "extracted ring core"),
                                          ("plots_cells_schematic.spice", "schematic")])
def test_ring_source_tells_the_extraction_from_the_schematic(tmp_path, case, source):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert plots.ring_source(tmp_path) == source


def test_ring_source_fails_without_cells_or_ring_core(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plots.ring_source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt v2i a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(ValueError, match="no ring_core"):
        plots.ring_source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt ring_core a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(ValueError, match="neither"):
        plots.ring_source(tmp_path)


def test_phase_noise_plot_names_the_extracted_ring(tmp_path):
    plots.phase_noise(run_folder(tmp_path, "plots_noise_command.log"), tmp_path / "noise.png")
    assert "extracted ring core" in plots.plt.gcf().axes[0].get_title()
