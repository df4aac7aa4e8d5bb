"""Tests of the run-log readers and the plots' inputs"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aegquadclock import coldtrace, runlog

CASES = Path(__file__).resolve().parent / "cases" / "runlog"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return runlog.read(CASES / name)


# Figures

def test_figures_known_values():
    print("figures from a blocks log")
    found = runlog.figures(case("blocks.txt"), ["lock_time_us", "jitter_rms_ps", "detector_offset_ps"])
    assert found == {"lock_time_us": 36.1318, "jitter_rms_ps": 0.29, "detector_offset_ps": 40.0}


def test_missing_figure_fails():
    print("a figure that was never printed")
    with pytest.raises(runlog.LogError, match="gear_ratio"):
        runlog.figures(case("blocks.txt"), ["lock_time_us", "gear_ratio"])


def test_figure_printed_twice_or_not_a_number_fails():
    print("a figure printed twice, and one that is nan")
    with pytest.raises(runlog.LogError, match="twice"):
        runlog.figures("kp = 1\nkp = 2\n", ["kp"])
    with pytest.raises(runlog.LogError, match="not a number"):
        runlog.figures("kp = nan\n", ["kp"])


def test_missing_log_fails(tmp_path):
    print("a run folder without its log")
    with pytest.raises(runlog.LogError, match="no such run log"):
        runlog.read(runlog.run_log(tmp_path, "blocks", "tt"))


# Tuning curves

def test_tuning_curves_known_answer():
    print("band edges and band 0 over fine from a tuning log")
    curves = runlog.tuning_curves(case("tuning.txt"))
    assert curves.top_hz.shape == curves.bottom_hz.shape == (32,)
    assert curves.top_hz[0] == pytest.approx(4.6e9, abs=1)
    assert curves.bottom_hz[31] == pytest.approx(4.5e9 - 0.775e9, abs=1)
    assert curves.top_hz[5] - curves.bottom_hz[5] == pytest.approx(0.1e9, abs=1)
    assert curves.band0_codes[0] == 0 and curves.band0_codes[-1] == 1024
    assert curves.band0_hz[list(curves.band0_codes).index(1024)] == pytest.approx(4.6e9 - 51.2e6, abs=1)


def test_tuning_log_without_curves_fails():
    print("a tuning log from before the band edges were printed")
    with pytest.raises(runlog.LogError, match="no band edges"):
        runlog.tuning_curves(case("tuning_no_curves.txt"))


def test_tuning_band_missing_or_swapped_fails():
    print("a band left out, and a band whose ends are exchanged")
    with pytest.raises(runlog.LogError, match="coarse codes 0 to 31"):
        runlog.tuning_curves(case("tuning_band_missing.txt"))
    with pytest.raises(runlog.LogError, match="band 3 does not fall"):
        runlog.tuning_curves(case("tuning_band_swapped.txt"))


def test_temperature_runs(tmp_path):
    print("run folders at both temperature ends")
    for name in ("tt_temp_-40", "tt_temp_125.0", "slow_temp_-40"):
        (tmp_path / "tuning" / name).mkdir(parents=True)
    found = runlog.temperature_runs(tmp_path, "tuning", "tt")
    assert [path.name for path in found.values()] == ["tt_temp_-40", "tt_temp_125.0"]
    with pytest.raises(runlog.LogError, match="no run of slow at 125 C"):
        runlog.temperature_runs(tmp_path, "tuning", "slow")


# Jitter and phase noise

def test_jitter_by_source_known_answer():
    print("jitter by source from a blocks log")
    jitter = runlog.jitter_by_source(case("blocks.txt"))
    assert list(jitter) == ["reference", "bbpd", "oscillator"]
    assert jitter["bbpd"] == pytest.approx(0.25e-12)
    assert jitter["oscillator"] == pytest.approx(0.133e-12)


def test_jitter_garbled_or_missing_fails():
    print("a garbled jitter row, and a log without the table")
    with pytest.raises(runlog.LogError, match="not a number"):
        runlog.jitter_by_source(case("blocks_garbled_jitter.txt"))
    with pytest.raises(runlog.LogError, match="no jitter by source"):
        runlog.jitter_by_source(case("blocks_no_jitter.txt"))


def test_phase_noise_known_answer():
    print("phase noise table by source")
    table = runlog.phase_noise(case("phase_noise.csv"), ["reference", "bbpd", "oscillator"])
    assert np.array_equal(table.offsets_hz, [1e4, 1e5, 1e6])
    assert list(table.levels_dbc) == ["reference", "bbpd", "oscillator", "total"]
    assert table.levels_dbc["bbpd"][1] == -125.0
    assert table.levels_dbc["oscillator"][1] == -110.0


def test_phase_noise_short_row_or_other_sources_fails():
    print("a short phase noise row, and sources that differ from the log's")
    with pytest.raises(runlog.LogError, match="does not hold 5 fields"):
        runlog.phase_noise(case("phase_noise_short_row.csv"))
    with pytest.raises(runlog.LogError, match="differ"):
        runlog.phase_noise(case("phase_noise.csv"), ["reference", "bbpd"])


# Plant for the cold start

def test_fit_from_blocks_figures():
    print("plant from the blocks figures: band ends and fine gain")
    figures = runlog.figures(case("blocks.txt"), coldtrace.FIT_FIGURES)
    fit = coldtrace.fit_from_figures(figures)
    assert fit.bands_hz[0] == pytest.approx(4.4e9) and fit.bands_hz[-1] == pytest.approx(3.6e9)
    assert np.all(np.diff(fit.bands_hz) < 0)
    gain = (fit.frequency(0, 512) - fit.frequency(0, 1536)) / (1024 * fit.frequency(0, 1024))
    assert gain == pytest.approx(12.5e-6, rel=1e-9)
    assert fit.detector_offset_s == pytest.approx(40e-12)
    assert fit.divider_delay_s == pytest.approx(536e-12)
    assert fit.metastable_window_s == pytest.approx(0.5e-15)


def test_fit_with_a_figure_missing_or_ends_exchanged_fails():
    print("plant with a figure missing, and with the band ends exchanged")
    figures = runlog.figures(case("blocks.txt"), coldtrace.FIT_FIGURES)
    with pytest.raises(ValueError, match="detector_sigma_ps"):
        coldtrace.fit_from_figures({name: value for name, value in figures.items() if name != "detector_sigma_ps"})
    with pytest.raises(ValueError, match="do not fall"):
        coldtrace.fit_from_figures({**figures, "band_low_ghz": 4.4, "band_high_ghz": 3.6})


def test_wrapped_phase_error():
    print("phase error folded into one period")
    assert coldtrace.wrapped([3e-12, 8e-9 + 3e-12, -8e-9 - 5e-12, 5e-9], 8e-9) == pytest.approx(
        [3e-12, 3e-12, -5e-12, -3e-9], abs=1e-18)


# The plot script

def test_plots_fail_on_a_missing_log(tmp_path):
    print("plots with no run logs")
    done = subprocess.run([sys.executable, str(ROOT / "doc/plots/plots.py"), "--runs", str(tmp_path), "--out",
                           str(tmp_path), "--only", "phase_noise"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "FAILED" in done.stdout and "no such run log" in done.stdout
    assert not list(tmp_path.glob("*.png"))


def test_tuning_plot_from_six_runs(tmp_path):
    print("tuning plot from a log at every corner and temperature end")
    for corner in ("tt", "slow", "fast"):
        for end in ("-40", "125"):
            folder = tmp_path / "tuning" / f"{corner}_temp_{end}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(case("tuning.txt"))
    done = subprocess.run([sys.executable, str(ROOT / "doc/plots/plots.py"), "--runs", str(tmp_path), "--out",
                           str(tmp_path), "--only", "tuning"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "tuning.png").stat().st_size > 10000

    # Take away one temperature end
    (tmp_path / "tuning" / "fast_temp_125" / "command.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "doc/plots/plots.py"), "--runs", str(tmp_path), "--out",
                           str(tmp_path), "--only", "tuning"], capture_output=True, text=True)
    assert done.returncode == 1 and "fast_temp_125" in done.stdout
