# ============================================================================
# tests/test_model_supply.py   supply-induced jitter arithmetic
# ============================================================================
import numpy as np
import pytest

from model import supply
from regainclock import waves

CARRIER = 6.4e9
TONE    = 50e6


def modulated(deviation_rad, stop=42e-9, step=1e-12, carrier=CARRIER, tone=TONE):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * carrier * time + deviation_rad * np.sin(2 * np.pi * tone * time + 0.7))


# ----------------------------------------------------------------------------
# Phase modulation to peak-to-peak jitter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("deviation_rad", [0.02, 0.08])
def test_known_phase_modulation(deviation_rad):
    time, value = modulated(deviation_rad)
    edges = waves.crossings(time, value, 0.0, "rise")
    deviation_s = supply.timing_modulation(edges, TONE)
    expected = deviation_rad / (2 * np.pi * CARRIER)
    assert deviation_s == pytest.approx(expected, rel=0.01)
    assert supply.peak_to_peak_jitter(deviation_s, 1.0) == pytest.approx(2 * expected, rel=0.01)


def test_plan_pushing_gives_four_picoseconds():
    # 200 MHz/V at 20 mV peak deviates 4 MHz; over a 50 MHz tone that is 0.08 rad
    time, value = modulated(200e6 * 0.02 / TONE)
    deviation_s = supply.timing_modulation(waves.crossings(time, value, 0.0, "rise"), TONE)
    assert supply.peak_to_peak_jitter(deviation_s, 1.0) * 1e12 == pytest.approx(3.98, rel=0.01)


def test_carrier_drift_is_not_modulation():
    time = np.arange(0, 42e-9, 1e-12)
    value = np.sin(2 * np.pi * CARRIER * time * (1 + 1e-3 * time / time[-1]))
    edges = waves.crossings(time, value, 0.0, "rise")
    assert supply.timing_modulation(edges, TONE) < 2e-15


def test_error_transfer_scales_the_jitter():
    assert supply.peak_to_peak_jitter(1e-12, 0.5 + 0j) == pytest.approx(1e-12)
    assert supply.peak_to_peak_jitter(1e-12, -1j) == pytest.approx(2e-12)


@pytest.mark.parametrize("edges", [
    np.arange(300) * 1.5625e-10 + np.where(np.arange(300) == 40, np.nan, 0),
    np.arange(300)[::-1] * 1.5625e-10,
    np.arange(10) * 1.5625e-10,
    np.arange(100) * 1.5625e-10,
    np.arange(300)[::20] * 1.5625e-10,
])
def test_garbled_edges_fail(edges):
    with pytest.raises(supply.SupplyError):
        supply.timing_modulation(edges, TONE)


def test_negative_or_missing_deviation_fails():
    with pytest.raises(supply.SupplyError):
        supply.peak_to_peak_jitter(-1e-12, 1.0)
    with pytest.raises(supply.SupplyError):
        supply.peak_to_peak_jitter(np.nan, 1.0)


# ----------------------------------------------------------------------------
# Tone at the supply pin
# ----------------------------------------------------------------------------
def test_tone_amplitude_known_answer():
    time = np.arange(0, 40e-9, 5e-12)
    value = 1.14 + 0.02 * np.sin(2 * np.pi * TONE * time + 1.1) + 0.003 * np.sin(2 * np.pi * 6.4e9 * time)
    assert supply.tone_amplitude(time, value, TONE) == pytest.approx(0.02, rel=0.01)
    with pytest.raises(supply.SupplyError):
        supply.tone_amplitude(time[:100], value[:100], TONE)


def test_deck_puts_the_tone_on_the_oscillator_supply_only():
    deck = supply.supply_deck(3, 0.6, "probe")
    tone_lines = [line for line in deck.splitlines() if "sin(" in line]
    assert tone_lines == ["Vdd     vsupply 0  sin({vdd} 0.02 5e+07)"]
    assert "Rsupply vsupply vdd 0.1" in deck
    assert "wrdata probe.txt v(bp)-v(bn)" in deck
