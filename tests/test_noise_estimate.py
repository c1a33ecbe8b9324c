import math
import pathlib
import shutil

import numpy as np
import pytest

from tools import noise_estimate
from tools.noise_estimate import NoiseError

CASES = pathlib.Path(__file__).parent / "cases"


def trapezoid_wave(period, ramp, swing, stop, step):
    """Differential output that ramps linearly between -swing/2 and +swing/2 and holds between."""
    time = np.arange(0, stop, step)
    phase = time % period
    hold = period / 2 - ramp
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - ramp - hold) / ramp, 0, 1)
    return time, swing * (rising - falling - 0.5)


# arithmetic

def test_jitter_and_phase_noise_known_answer():
    sigma_t = noise_estimate.transition_sigma(2e-25, 40e-9, 400e-9)
    assert sigma_t == pytest.approx(math.sqrt(2.5e-20), rel=1e-12)
    sigma_period = noise_estimate.period_sigma(sigma_t)
    assert sigma_period ** 2 == pytest.approx(1e-19, rel=1e-12)
    level = noise_estimate.phase_noise(10e6, sigma_period, 100e3)
    assert level == pytest.approx(1e-8, rel=1e-12)
    assert noise_estimate.dbc(level) == pytest.approx(-80.0, abs=1e-9)


def test_four_transitions_a_period():
    assert noise_estimate.TRANSITIONS_PER_PERIOD == 4
    assert noise_estimate.period_sigma(1e-10) == pytest.approx(2e-10, rel=1e-12)


def test_phase_noise_falls_20_db_a_decade():
    near = noise_estimate.dbc(noise_estimate.phase_noise(1e6, 1e-9, 1e3))
    far = noise_estimate.dbc(noise_estimate.phase_noise(1e6, 1e-9, 1e4))
    assert near - far == pytest.approx(20.0, abs=1e-9)


def test_flicker_notes():
    assert noise_estimate.flicker_note(1e3, 4e3) == "under 1/f corner"
    assert noise_estimate.flicker_note(1e4, 4e3) == "within a decade of 1/f corner"
    assert noise_estimate.flicker_note(1e5, 4e3) == "white"


# spectra

def test_white_level_and_corner_of_synthetic_spectrum():
    frequency, density = noise_estimate.read_spectrum(CASES / "noise_flicker_2khz.txt")
    s_current = (density / 1e6) ** 2
    white = noise_estimate.white_level(frequency, s_current, (1e5, 1e6))
    assert white == pytest.approx(2e-25, rel=0.01)
    knee = noise_estimate.flicker_corner(frequency, s_current, white, 1e5)
    assert knee == pytest.approx(2000, rel=0.03)


def test_band_over_the_flicker_part_is_not_white():
    frequency, density = noise_estimate.read_spectrum(CASES / "noise_flicker_2khz.txt")
    with pytest.raises(NoiseError):
        noise_estimate.white_level(frequency, (density / 1e6) ** 2, (1e2, 1e4))


def test_spectrum_without_flicker_has_no_corner():
    frequency = np.logspace(0, 8, 81)
    density = np.full_like(frequency, 3e-25)
    with pytest.raises(NoiseError):
        noise_estimate.flicker_corner(frequency, density, 3e-25, 1e5)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt", "noise_header_only.txt",
                                  "empty.txt", "no_header.txt", "square_10mhz_40pct.txt", "missing.txt"])
def test_bad_noise_outputs_fail(name):
    with pytest.raises(NoiseError):
        noise_estimate.read_spectrum(CASES / name)


# waveforms

def test_transition_time_of_a_linear_ramp():
    time, value = trapezoid_wave(100e-9, 40e-9, 0.5, 2e-6, 0.05e-9)
    assert noise_estimate.transition_time(time, value, 0.2e-6, 1.9e-6) == pytest.approx(32e-9, rel=0.005)


def test_average_over_whole_periods():
    time = np.arange(0, 2e-6, 0.1e-9)
    value = 350e-9 + 20e-9 * np.sin(2 * np.pi * 10e6 * time)
    edges = np.arange(0.1e-6, 1.9e-6, 100e-9)
    assert noise_estimate.periods_average(time, value, edges) == pytest.approx(350e-9, rel=1e-4)


# logs and runs

def test_reads_cell_log():
    figures = noise_estimate.read_log(CASES / "noise_cell.log", "noise_cell")
    assert figures["tail"] == pytest.approx(355.059e-9)
    assert figures["sense_ohms"] == 1e6


def test_log_with_error_fails():
    with pytest.raises(NoiseError):
        noise_estimate.read_log(CASES / "noise_cell_error.log", "noise_cell")


def test_log_without_figures_fails():
    with pytest.raises(NoiseError):
        noise_estimate.read_log(CASES / "noise_cell.log", "noise_ring")


def cell_folder(folder, short=None, resistor=None):
    """A run folder of the cell deck: its log and the two spectra, each a case file or missing."""
    shutil.copy(CASES / "noise_cell.log", folder / "run.log")
    for name, case in (("noise_short.txt", short), ("noise_resistor.txt", resistor)):
        if case:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.measure_cell(cell_folder(tmp_path), (1e5, 1e6))


def test_garbled_noise_output_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.measure_cell(cell_folder(tmp_path, "noise_garbled.txt", "noise_flicker_2khz.txt"), (1e5, 1e6))


def test_measure_cell_of_synthetic_spectra(tmp_path):
    cell = noise_estimate.measure_cell(cell_folder(tmp_path, "noise_flicker_2khz.txt", "noise_flicker_2khz_held.txt"),
                                       (1e5, 1e6))
    assert cell["s_white"] == pytest.approx(2e-25, rel=0.01)
    assert cell["flicker_corner"] == pytest.approx(2000, rel=0.03)


def test_held_copy_that_disagrees_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.measure_cell(cell_folder(tmp_path, "noise_flicker_2khz.txt", "noise_flicker_2khz.txt"), (1e5, 1e6))


def test_deck_starts_with_title_and_corner():
    deck = noise_estimate.compose("cell", "slow", "low")
    lines = deck.split("\n")
    assert lines[0] == "* noise_cell at slow, low range"
    assert lines[1].startswith("* corner slow: ss, 1.62 V, 0 C")
    assert ".param high_range=0" in lines
    assert "set num_threads=1" in lines
    assert ".option sparse" in lines
    assert not any(line.lower().startswith(".option") and "klu" in line.lower() for line in lines)


def test_runs_without_output_exit_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_estimate, "run", lambda folder, deck: folder.mkdir(parents=True, exist_ok=True))
    record = tmp_path / "noise.csv"
    monkeypatch.setattr("sys.argv", ["noise_estimate.py", "--corners", "tt", "--out", str(tmp_path / "build"), "--record", str(record)])
    assert noise_estimate.main() == 1
    assert not record.exists()
