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
    return tmp_path


def test_printed_figure_takes_its_own_name(tmp_path):
    folder = run_folder(tmp_path, "plots_model_command.log")
    assert plots.printed_figure(folder, "jitter_rms_ps") == 131.8
    assert plots.printed_figure(folder, "ring_jitter_ps") == 131.7


@pytest.mark.parametrize("log", ["plots_model_command_nan.log", "plots_model_command_twice.log", None])
def test_printed_figure_refuses_nan_repeats_and_a_missing_log(tmp_path, log):
    assert plots.printed_figure(run_folder(tmp_path, log), "jitter_rms_ps") is None


def test_phase_noise_plot_names_figure_band_and_limit(tmp_path):
    plots.phase_noise(run_folder(tmp_path, "plots_model_command.log"), tmp_path / "noise.png")
    axes = plots.plt.gcf().axes[0]
    title = axes.get_title()
    assert "131.8 ps rms" in title and "10 kHz to 25 MHz" in title and "limit 12 ps" in title
    span = [patch for patch in axes.patches if patch.get_label().startswith("jitter band")]
    assert len(span) == 1
    assert span[0].get_x() == pytest.approx(10e3)
    assert span[0].get_x() + span[0].get_width() == pytest.approx(25e6)
    plots.plt.close("all")


def test_phase_noise_plot_says_when_the_figure_is_missing(tmp_path):
    plots.phase_noise(run_folder(tmp_path, "plots_model_command_nan.log"), tmp_path / "noise.png")
    assert "not printed by the run" in plots.plt.gcf().axes[0].get_title()
    plots.plt.close("all")
