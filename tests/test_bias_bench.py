# ============================================================================
# tests/test_bias_bench.py   settling measures of the bias bench
# ============================================================================
import math

import numpy as np
import pytest

from model import measure
from regainclock import waves

BENCH = measure.bench_module("bias")
VDD   = 1.2


def exponential(tau=0.2e-6, final=0.9, start=0.0, stop=3e-6, points=3001):
    time = np.linspace(0, stop, points)
    return time, final - (final - start) * np.exp(-time / tau)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------
def test_exponential_settles_at_its_known_time():
    # 0.9 V from 0 with 0.2 us: within 2 mV after 0.2 us * ln(450) = 1.222 us
    time, value = exponential()
    found = BENCH.settle_time(time, value, 0.9, 2e-3)
    assert found == pytest.approx(0.2e-6 * math.log(450), rel=2e-3)


def test_twice_the_time_constant_is_told_apart():
    time, value = exponential(tau=0.4e-6, stop=6e-6, points=6001)
    assert BENCH.settle_time(time, value, 0.9, 2e-3) == pytest.approx(0.4e-6 * math.log(450), rel=2e-3)


def test_late_excursion_counts_until_it_is_back():
    # Settled by 1.3 us, then kicked 5 mV at 2.0 us and back within the band at 2.1 us
    time, value = exponential()
    value = value + np.where((time >= 2.0e-6) & (time < 2.1e-6), 5e-3, 0.0)
    assert BENCH.settle_time(time, value, 0.9, 2e-3) == pytest.approx(2.1e-6, abs=2e-9)


def test_value_inside_its_band_throughout_settles_at_the_start():
    time = np.linspace(0, 1e-6, 11)
    assert BENCH.settle_time(time, np.full(11, 0.5), 0.5005, 2e-3) == 0.0


def test_value_outside_its_band_at_the_end_raises():
    time, value = exponential(tau=1e-6)
    with pytest.raises(BENCH.BiasError):
        BENCH.settle_time(time, value, 0.9, 2e-3)


@pytest.mark.parametrize("final, band", [(math.nan, 2e-3), (0.9, 0.0), (0.9, -1e-3), (0.9, math.inf)])
def test_garbled_final_or_band_raises(final, band):
    time, value = exponential()
    with pytest.raises(BENCH.BiasError):
        BENCH.settle_time(time, value, final, band)


def test_garbled_record_raises():
    time, value = exponential()
    value[100] = math.nan
    with pytest.raises(waves.WaveformError):
        BENCH.settle_time(time, value, 0.9, 2e-3)
    with pytest.raises(waves.WaveformError):
        BENCH.settle_time(time[::-1], value, 0.9, 2e-3)


# ----------------------------------------------------------------------------
# Worst output and the timer
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("times", [{"vvar0": 0.4e-6, "vvar1": 0.9e-6}, {"vvar1": 0.9e-6, "vvar0": 0.4e-6}])
def test_worst_is_the_latest_in_either_order(times):
    assert BENCH.worst(times) == ("vvar1", 0.9e-6)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(BENCH.BiasError):
        BENCH.worst({})
    with pytest.raises(BENCH.BiasError):
        BENCH.worst({"vvar0": math.nan})


def test_timer_opens_on_the_falling_edge_of_fast():
    time = np.linspace(0, 3e-6, 301)
    fast = np.where(time < 1.5e-6, VDD, 0.0)
    fast[0] = 0.0  # rises at enable, which must not count
    assert BENCH.timer_open(time, fast, VDD) == pytest.approx(1.495e-6, abs=2e-9)


@pytest.mark.parametrize("fast", [np.full(301, VDD), np.where(np.arange(301) % 100 < 50, VDD, 0.0)])
def test_timer_that_never_or_twice_opens_raises(fast):
    with pytest.raises(BENCH.BiasError):
        BENCH.timer_open(np.linspace(0, 3e-6, 301), fast, VDD)


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def run(tap_tau=0.2e-6, timer=1.8e-6, enable=20e-9):
    time = np.linspace(0, 3e-6, 3001)
    after = np.clip(time - enable, 0, None)
    columns, finals = {}, {}
    for name in BENCH.CURRENTS:
        finals[name] = -50e-6
        columns[name] = finals[name] * (1 - np.exp(-after / 0.1e-6))
    for name in BENCH.VOLTAGES:
        finals[name] = 0.6
        tau = tap_tau if name in BENCH.TAPS else 0.05e-6
        columns[name] = finals[name] * (1 - np.exp(-after / tau))
    columns["en"] = np.where(time < enable, 0.0, VDD)
    columns["fast"] = np.where((time >= enable) & (time < timer), VDD, 0.0)
    return time, columns, finals


def test_figures_from_enable():
    time, columns, finals = run()
    printed, slowest = BENCH.figures(time, columns, finals, VDD)
    tap = 0.2e-6 * math.log(0.6 / 2e-3)
    assert printed["bias_settle_us"] == pytest.approx(tap * 1e6, rel=5e-3)
    assert printed["bias_current_settle_us"] == pytest.approx(0.1 * math.log(100), rel=5e-3)
    assert printed["bias_timer_us"] == pytest.approx(1.78, abs=2e-3)
    assert printed["bias_timer_margin_us"] == pytest.approx(1.78 - tap * 1e6, abs=5e-3)
    assert slowest[1] in BENCH.TAPS and slowest[2] in BENCH.CURRENTS


def test_timer_before_the_taps_settle_gives_a_negative_margin():
    time, columns, finals = run(tap_tau=0.3e-6, timer=1.0e-6)
    printed, _ = BENCH.figures(time, columns, finals, VDD)
    assert printed["bias_timer_margin_us"] < 0


def test_missing_output_raises():
    time, columns, finals = run()
    del columns["vref"]
    with pytest.raises(BENCH.BiasError):
        BENCH.figures(time, columns, finals, VDD)
    time, columns, finals = run()
    del finals["ib_cp"]
    with pytest.raises(BENCH.BiasError):
        BENCH.figures(time, columns, finals, VDD)


def test_enable_that_never_rises_raises():
    time, columns, finals = run()
    columns["en"] = np.zeros_like(time)
    with pytest.raises(BENCH.BiasError):
        BENCH.figures(time, columns, finals, VDD)


# ----------------------------------------------------------------------------
# Operating point and temperature
# ----------------------------------------------------------------------------
def test_finals_read_from_the_printed_operating_point():
    text = "\n".join(f"final_{name} = 0.5" for name in BENCH.CURRENTS + BENCH.VOLTAGES)
    assert BENCH.finals_from(text) == {name: 0.5 for name in BENCH.CURRENTS + BENCH.VOLTAGES}


def test_missing_or_garbled_operating_point_raises():
    names = BENCH.CURRENTS + BENCH.VOLTAGES
    with pytest.raises(BENCH.BiasError):
        BENCH.finals_from("\n".join(f"final_{name} = 0.5" for name in names[1:]))
    with pytest.raises(BENCH.BiasError):
        BENCH.finals_from("\n".join(f"final_{name} = nan" for name in names))


def test_pump_reference_reads_a_sourced_unit_as_positive():
    assert BENCH.pump_reference_ua({"ib_cp": -50.03e-6}) == pytest.approx(50.03)
    # Two units, as the planted fault draws them, read twice as much
    assert BENCH.pump_reference_ua({"ib_cp": -100e-6}) == pytest.approx(100.0)
    # A current flowing the other way reads negative, below any lower limit
    assert BENCH.pump_reference_ua({"ib_cp": 50e-6}) == pytest.approx(-50.0)


@pytest.mark.parametrize("finals", [{}, {"ib_cp": float("nan")}, {"ib_core": -50e-6}])
def test_missing_pump_reference_raises(finals):
    with pytest.raises(BENCH.BiasError):
        BENCH.pump_reference_ua(finals)


@pytest.mark.parametrize("text", ["", "hot", "300"])
def test_garbled_temperature_raises(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(BENCH.BiasError):
        BENCH.temperature()


def test_temperature_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert BENCH.temperature() == -40


def test_deck_probes_every_current_and_runs_one_thread():
    text = BENCH.deck("bias_start", VDD)
    for name in BENCH.CURRENTS:
        assert text.count(f"Vm_{name} ") == 1 and f"m_{name}" in text.splitlines()[4].split()
    assert "set num_threads=1" in text and "alter Ven dc = 1.2" in text
