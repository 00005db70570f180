# ============================================================================
# tests/test_oscillator_measure.py   oscillator measurement checks
# ============================================================================
import numpy as np
import pytest

from regainclock import oscillator, waves


def tone(frequency_hz, amplitude=0.5, stop=20e-9, step=2e-12, second=None):
    time = np.arange(0, stop, step)
    value = amplitude * np.sin(2 * np.pi * frequency_hz * time + 0.3)
    if second:
        value += second[1] * np.sin(2 * np.pi * second[0] * time)
    return time, value


# ----------------------------------------------------------------------------
# Frequency from crossings
# ----------------------------------------------------------------------------
def test_frequency_known_answer():
    time, value = tone(6.4e9)
    assert oscillator.settled_frequency(time, value, 8e-9) == pytest.approx(6.4e9, rel=1e-5)
    time, value = tone(3.2e9)
    assert oscillator.settled_frequency(time, value, 4e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_ignores_inverted_waveform():
    time, value = tone(6.4e9)
    assert oscillator.settled_frequency(time, -value, 8e-9) == pytest.approx(6.4e9, rel=1e-5)


def test_dead_oscillator_raises():
    time, value = tone(6.4e9, amplitude=1e-3)
    with pytest.raises(oscillator.OscillatorError, match="dead"):
        oscillator.settled_frequency(time, value, 8e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.settled_frequency(time, np.zeros_like(time), 8e-9)


def test_drifting_frequency_raises():
    time = np.arange(0, 20e-9, 2e-12)
    phase = 2 * np.pi * 6.4e9 * (time + 0.02 * time ** 2 / 20e-9)
    with pytest.raises(oscillator.OscillatorError, match="unsettled"):
        oscillator.settled_frequency(time, 0.5 * np.sin(phase), 8e-9)


def test_growing_amplitude_raises():
    time, value = tone(6.4e9)
    with pytest.raises(oscillator.OscillatorError, match="amplitude"):
        oscillator.settled_frequency(time, value * (1 + time / 4e-9), 8e-9)


def test_garbled_record_raises():
    time, value = tone(6.4e9)
    value[100] = np.nan
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time, value, 8e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time[:1], value[:1], 0)
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time, value, 30e-9)


# ----------------------------------------------------------------------------
# Rejection from the spectrum
# ----------------------------------------------------------------------------
def test_rejection_known_answer():
    time, value = tone(6.4e9, 0.5, second=(3.25e9, 0.005))
    assert oscillator.rejection_db(time, value, 8e-9, 6.4e9, 3.2e9) == pytest.approx(40, abs=0.5)
    time, value = tone(3.2e9, 0.5, second=(6.3e9, 0.05))
    assert oscillator.rejection_db(time, value, 4e-9, 3.2e9, 6.4e9) == pytest.approx(20, abs=0.5)


def test_rejection_sign_when_inactive_mode_wins():
    time, value = tone(6.4e9, 0.01, second=(3.2e9, 0.5))
    assert oscillator.rejection_db(time, value, 8e-9, 6.4e9, 3.2e9) == pytest.approx(-34, abs=0.5)


def test_rejection_needs_apart_frequencies():
    time, value = tone(6.4e9)
    with pytest.raises(ValueError):
        oscillator.rejection_db(time, value, 8e-9, 6.4e9, 6.5e9)


# ----------------------------------------------------------------------------
# Band edges and overlap
# ----------------------------------------------------------------------------
def test_band_edges_known_answer():
    curves = {0: [6.9e9, 7.1e9], 1: [6.0e9, 6.3e9]}
    assert oscillator.band_edges(curves) == (6.0e9, 7.1e9)


def test_overlap_picks_the_least_in_both_orders():
    overlapping = {0: [7.0e9, 7.3e9], 1: [6.8e9, 7.1e9], 2: [6.6e9, 6.82e9]}
    expected = (6.82 - 6.8) / ((6.8 + 7.1 + 6.6 + 6.82) / 4) * 100
    assert oscillator.overlap_pct(overlapping) == pytest.approx(expected)
    reversed_codes = {0: [6.6e9, 6.82e9], 1: [6.8e9, 7.1e9], 2: [7.0e9, 7.3e9]}
    assert oscillator.overlap_pct(reversed_codes) == pytest.approx(expected)


def test_gap_is_negative():
    gap = {0: [7.0e9, 7.3e9], 1: [6.6e9, 6.9e9]}
    assert oscillator.overlap_pct(gap) == pytest.approx(-0.1 / 6.95 * 100)


def test_overlap_rejects_missing_codes():
    with pytest.raises(ValueError):
        oscillator.overlap_pct({0: [7.0e9, 7.3e9], 2: [6.6e9, 6.9e9]})
    with pytest.raises(ValueError):
        oscillator.overlap_pct({0: [7.0e9, 7.3e9]})
    with pytest.raises(ValueError):
        oscillator.band_edges({0: [7.0e9, np.nan]})


# ----------------------------------------------------------------------------
# Local Kvco
# ----------------------------------------------------------------------------
def test_local_kvco_known_answer():
    slope, spread = oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, 6.4e9, 6.45e9])
    assert slope == pytest.approx([400e6, 200e6])
    assert spread == pytest.approx(100 / 3)
    slope, spread = oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, 6.35e9, 6.45e9])
    assert spread == pytest.approx(100 / 3)


def test_local_kvco_rejects_bad_input():
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.35, 0.85], [6.3e9, 6.4e9])
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.85, 0.6, 0.35], [6.3e9, 6.4e9, 6.5e9])
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, np.nan, 6.5e9])


# ----------------------------------------------------------------------------
# Modal admittance and loop gain
# ----------------------------------------------------------------------------
def parallel_tank(frequency_hz, conductance, capacitance=1e-12, resonance=6.4e9):
    omega = 2 * np.pi * frequency_hz
    inductance = 1 / ((2 * np.pi * resonance) ** 2 * capacitance)
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_modal_admittance_known_answer():
    frequency_hz = np.linspace(2e9, 9e9, 1401)
    f0, g0, q = oscillator.modal_admittance(frequency_hz, parallel_tank(frequency_hz, 5e-3), 6.4e9)
    assert f0 == pytest.approx(6.4e9, rel=1e-3)
    assert g0 == pytest.approx(5e-3, rel=1e-3)
    assert q == pytest.approx(2 * np.pi * 6.4e9 * 1e-12 / 5e-3, rel=1e-2)


def test_loop_gain_known_answer_and_sign():
    assert oscillator.loop_gain(5e-3, -5e-3) == pytest.approx(2.0)
    assert oscillator.loop_gain(5e-3, 2.5e-3) == pytest.approx(0.5)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.loop_gain(-1e-3, 1e-3)


def test_modal_admittance_without_resonance_raises():
    frequency_hz = np.linspace(2e9, 9e9, 100)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.modal_admittance(frequency_hz, 1e-3 + 1j * np.ones(100), 6.4e9)


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------
def modulated(deviation, tone_hz=50e6, carrier=6.4e9, stop=52e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * carrier * time - deviation / tone_hz * np.cos(2 * np.pi * tone_hz * time)
    return time, 0.5 * np.sin(phase)


def test_frequency_deviation_known_answer():
    time, value = modulated(2e6)
    assert oscillator.frequency_deviation(time, value, 12e-9, 50e6) == pytest.approx(2e6, rel=0.02)
    time, value = modulated(4e6)
    assert oscillator.frequency_deviation(time, value, 12e-9, 50e6) == pytest.approx(4e6, rel=0.02)


def test_frequency_deviation_needs_two_tone_periods():
    time, value = modulated(2e6, stop=30e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.frequency_deviation(time, value, 12e-9, 50e6)
