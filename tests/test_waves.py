# ============================================================================
# tests/test_waves.py   wrdata reading, crossings, frequency and tone level
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from regainclock import waves

CASES = Path(__file__).parent / "cases"


def sine(frequency_hz, amplitude=1.0, cycles=20, points=50, offset=0.0, phase=0.0):
    time = np.linspace(0.0, cycles / frequency_hz, cycles * points + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency_hz * time + phase)


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Reading wrdata
# ----------------------------------------------------------------------------
def test_ngspice_wrdata_reads_as_time_and_named_columns():
    time, wave = waves.read_wrdata(CASES / "wrdata_ramps.txt", ["a", "b"])
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(1e-9)
    assert wave["a"][-1] == pytest.approx(1.0)
    assert wave["b"][-1] == pytest.approx(0.0)


def test_missing_file_raises(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_wrong_column_count_raises():
    with pytest.raises(waves.WaveformError, match="columns"):
        waves.read_wrdata(CASES / "wrdata_ramps.txt", ["a"])
    with pytest.raises(waves.WaveformError, match="columns"):
        waves.read_wrdata(CASES / "wrdata_ramps.txt", ["a", "b", "c"])


def test_text_in_the_data_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1\n1e-12 Error\n")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(path, ["a"])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_and_one_row_files_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(empty, ["a"])
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(write(tmp_path / "one.txt", [[0.0, 1.0]]), ["a"])


def test_time_running_backwards_raises(tmp_path):
    path = write(tmp_path / "backwards.txt", [[0.0, 0.0], [2e-12, 0.5], [1e-12, 1.0]])
    with pytest.raises(waves.WaveformError, match="backwards"):
        waves.read_wrdata(path, ["a"])


def test_non_finite_value_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0\n1e-12 nan\n2e-12 1\n")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(path, ["a"])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_ramp_crossings_are_interpolated():
    time, wave = waves.read_wrdata(CASES / "wrdata_ramps.txt", ["a", "b"])
    assert waves.crossings(time, wave["a"], 0.5, "rise") == pytest.approx([0.5e-9], abs=1e-15)
    assert waves.crossings(time, wave["b"], 0.5, "fall") == pytest.approx([0.3e-9], abs=1e-15)
    assert waves.crossings(time, wave["a"], 0.25, "rise") == pytest.approx([0.25e-9], abs=1e-15)


def test_rise_and_fall_are_not_swapped():
    time, wave = waves.read_wrdata(CASES / "wrdata_ramps.txt", ["a", "b"])
    assert waves.crossings(time, wave["a"], 0.5, "fall").size == 0
    assert waves.crossings(time, wave["b"], 0.5, "rise").size == 0
    assert waves.crossings(time, wave["a"], 0.5, "both") == pytest.approx([0.5e-9], abs=1e-15)


def test_sine_edges_alternate_at_known_times():
    time, value = sine(1e9, cycles=3, points=200, phase=0.1)
    rising = waves.crossings(time, value, 0.0, "rise")
    falling = waves.crossings(time, value, 0.0, "fall")
    start = (2 * np.pi - 0.1) / (2 * np.pi) * 1e-9
    assert rising == pytest.approx(start + 1e-9 * np.arange(rising.size), abs=1e-14)
    assert falling == pytest.approx(start - 0.5e-9 + 1e-9 * np.arange(falling.size), abs=1e-14)
    assert waves.crossings(time, value, 0.0, "both").size == rising.size + falling.size


def test_unknown_edge_name_raises():
    time, value = sine(1e9)
    with pytest.raises(ValueError):
        waves.crossings(time, value, 0.0, "up")


@pytest.mark.parametrize("time, value", [
    ([0.0, 2e-12, 1e-12, 3e-12], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 1.0]),
    ([0.0, 1e-12], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
    ([1e-12, 1e-12], [0.0, 1.0]),
])
def test_garbled_record_raises(time, value):
    with pytest.raises(waves.WaveformError):
        waves.crossings(time, value, 0.5)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------
def test_frequency_of_a_known_sine():
    time, value = sine(6.56e9, amplitude=0.2, offset=0.9, phase=0.7)
    assert waves.frequency(time, value, 0.9) == pytest.approx(6.56e9, rel=1e-6)
    time, value = sine(3.28e9, amplitude=0.2, offset=0.9, phase=0.7)
    assert waves.frequency(time, value, 0.9) == pytest.approx(3.28e9, rel=1e-6)


def test_frequency_counts_only_edges_after_start():
    first, one = sine(1e9, cycles=10)
    second, two = sine(2e9, cycles=20)
    time = np.concatenate([first, first[-1] + second[1:]])
    value = np.concatenate([one, two[1:]])
    assert waves.frequency(time, value, 0.0, start=10.5e-9) == pytest.approx(2e9, rel=1e-6)


def test_too_few_edges_raise():
    time, value = sine(1e9, cycles=4, phase=0.5)
    assert waves.crossings(time, value, 0.0).size == 4
    with pytest.raises(waves.WaveformError, match="edges"):
        waves.frequency(time, value, 0.0)
    time, value = sine(1e9, amplitude=0.1)
    with pytest.raises(waves.WaveformError, match="edges"):
        waves.frequency(time, value, 0.5)


# ----------------------------------------------------------------------------
# Tone level
# ----------------------------------------------------------------------------
def test_tone_levels_in_db():
    time, value = sine(1e9, amplitude=0.1, cycles=20, offset=0.6, phase=0.3)
    value = value + 0.01 * np.sin(2 * np.pi * 2.5e9 * time)
    carrier, spur, empty = waves.tone_db(time, value, [1e9, 2.5e9, 4e9])
    assert carrier == pytest.approx(-20.0, abs=0.05)
    assert spur == pytest.approx(-40.0, abs=0.1)
    assert empty < -80


def test_tone_level_on_an_uneven_time_grid():
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 700), np.random.default_rng(7).uniform(0, 20e-9, 300)]))
    value = 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert waves.tone_db(time, value, 1e9) == pytest.approx([20 * np.log10(0.5)], abs=0.05)


def test_tone_of_a_garbled_record_raises():
    time, value = sine(1e9)
    value[10] = np.inf
    with pytest.raises(waves.WaveformError):
        waves.tone_db(time, value, 1e9)
    with pytest.raises(waves.WaveformError):
        waves.tone_db(time[::-1], value, 1e9)
