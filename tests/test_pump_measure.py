# ============================================================================
# tests/test_pump_measure.py   pump, ripple and spur measurement checks
# ============================================================================
import math

import numpy as np
import pytest

from regainclock import pump

REFERENCE = 200e6


def ripple(amplitude, periods=12, points=400, drift=0.0, harmonic=0.0, offset=0.6):
    time = np.linspace(0, periods / REFERENCE, periods * points + 1)
    value = (offset + drift * time + amplitude * np.sin(2 * np.pi * REFERENCE * time + 0.4)
             + harmonic * np.sin(4 * np.pi * REFERENCE * time))
    return time, value


# ----------------------------------------------------------------------------
# Ripple tone
# ----------------------------------------------------------------------------
def test_tone_amplitude_known_answer():
    time, value = ripple(0.5e-3)
    assert pump.tone_amplitude(time, value, REFERENCE) == pytest.approx(0.5e-3, rel=1e-3)


def test_tone_amplitude_ignores_drift_and_harmonic():
    time, value = ripple(0.5e-3, drift=2e5, harmonic=2e-3)
    assert pump.tone_amplitude(time, value, REFERENCE) == pytest.approx(0.5e-3, rel=0.02)


def test_tone_amplitude_uneven_time_steps():
    time, value = ripple(1e-3, points=100)
    uneven = np.sort(np.concatenate([time, time[:-1] + np.diff(time) * 0.3]))
    shaped = np.interp(uneven, time, value)
    assert pump.tone_amplitude(uneven, shaped, REFERENCE) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_short_or_garbled_record_raises():
    time, value = ripple(1e-3, periods=2)
    with pytest.raises(pump.MeasureError, match="fewer than"):
        pump.tone_amplitude(time, value, REFERENCE, periods=4)
    time, value = ripple(1e-3)
    value[7] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.tone_amplitude(time, value, REFERENCE)
    with pytest.raises(pump.MeasureError):
        pump.tone_amplitude(time[::-1], value, REFERENCE)
    with pytest.raises(pump.MeasureError):
        pump.tone_amplitude([], [], REFERENCE)


# ----------------------------------------------------------------------------
# Spur conversion
# ----------------------------------------------------------------------------
def test_spur_known_answer():
    # 384 MHz/V and 0.5 mV at 200 MHz give a modulation index of 0.48e-3
    assert pump.spur_dbc(384e6, 0.5e-3, REFERENCE) == pytest.approx(20 * math.log10(0.48e-3), abs=1e-9)
    assert pump.spur_dbc(384e6, 0.5e-3, REFERENCE) == pytest.approx(-66.375, abs=1e-3)


def test_spur_doubles_by_six_db():
    single = pump.spur_dbc(192e6, 1e-3, REFERENCE)
    assert pump.spur_dbc(384e6, 1e-3, REFERENCE) - single == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(192e6, 2e-3, REFERENCE) - single == pytest.approx(6.0206, abs=1e-3)


def test_spur_bad_input_raises():
    for arguments in ((0, 1e-3, REFERENCE), (384e6, 0, REFERENCE), (384e6, 1e-3, -1),
                      (float("nan"), 1e-3, REFERENCE), (None, 1e-3, REFERENCE)):
        with pytest.raises(pump.MeasureError):
            pump.spur_dbc(*arguments)


# ----------------------------------------------------------------------------
# Charge balance and the zero-charge offset
# ----------------------------------------------------------------------------
def pulses(up_width, down_width, current=300e-6, periods=8, points=2000):
    time = np.linspace(0, periods / REFERENCE, periods * points + 1)
    phase = (time * REFERENCE) % 1
    value = current * ((phase < up_width * REFERENCE).astype(float) - (phase < down_width * REFERENCE))
    return time, value


def test_net_charge_known_answer_and_sign():
    time, current = pulses(200e-12, 150e-12)
    assert pump.net_charge(time, current, REFERENCE) == pytest.approx(300e-6 * 50e-12, rel=0.02)
    time, current = pulses(150e-12, 200e-12)
    assert pump.net_charge(time, current, REFERENCE) == pytest.approx(-300e-6 * 50e-12, rel=0.02)


def test_next_offset_first_step_uses_pump_current():
    assert pump.next_offset([(0.0, 15e-15)], 300e-6) == pytest.approx(-50e-12)
    assert pump.next_offset([(0.0, -15e-15)], 300e-6) == pytest.approx(50e-12)


def test_next_offset_secant_in_both_orders():
    def charge(offset):
        return 250e-6 * (offset + 40e-12)
    points = [(0.0, charge(0.0)), (-60e-12, charge(-60e-12))]
    assert pump.next_offset(points, 300e-6) == pytest.approx(-40e-12)
    assert pump.next_offset(points[::-1], 300e-6) == pytest.approx(-40e-12)


def test_next_offset_keeps_the_two_points_nearest_zero():
    points = [(0.0, 20e-15), (-100e-12, -5e-15), (-60e-12, 2e-15)]
    assert pump.next_offset(points, 300e-6) == pytest.approx(-60e-12 - 2e-15 * 40e-12 / 7e-15)


def test_next_offset_falling_or_empty_raises():
    with pytest.raises(pump.MeasureError, match="does not rise"):
        pump.next_offset([(0.0, 10e-15), (10e-12, 5e-15)], 300e-6)
    with pytest.raises(pump.MeasureError):
        pump.next_offset([], 300e-6)
    with pytest.raises(pump.MeasureError):
        pump.next_offset([(0.0, float("nan"))], 300e-6)


def test_zero_offset_line_through_every_point():
    line = [(offset, 250e-6 * (offset + 5e-12)) for offset in (0.0, -6.5e-12, -12e-12)]
    assert pump.zero_offset(line, 250e-6) == pytest.approx(-5e-12, abs=1e-16)
    assert pump.zero_offset(line[::-1], 250e-6) == pytest.approx(-5e-12, abs=1e-16)


def test_zero_offset_ignores_a_far_extrapolation():
    # the two points nearest zero alone would put the zero at -1.07 ps
    points = [(0.0, 3.253e-15), (-10.84e-12, -1.956e-15), (-6.77e-12, -1.141e-15), (-1.07e-12, 2.013e-15)]
    assert -6.77e-12 < pump.zero_offset(points, 300e-6) < -1.07e-12


def test_zero_offset_one_point_uses_the_slope():
    assert pump.zero_offset([(0.0, 1.0e-15)], 250e-6) == pytest.approx(-4e-12)
    assert pump.zero_offset([(0.0, -1.0e-15)], 250e-6) == pytest.approx(4e-12)


def test_zero_offset_bad_points_raise():
    with pytest.raises(pump.MeasureError):
        pump.zero_offset([], 250e-6)
    with pytest.raises(pump.MeasureError, match="one offset"):
        pump.zero_offset([(1e-12, 1e-15), (1e-12, 2e-15)], 250e-6)
    with pytest.raises(pump.MeasureError, match="does not rise"):
        pump.zero_offset([(0.0, 1e-15), (-5e-12, 2e-15)], 250e-6)
    with pytest.raises(pump.MeasureError):
        pump.zero_offset([(0.0, float("nan")), (-5e-12, 2e-15)], 250e-6)


def test_period_charges_known_answer_and_sign():
    centres = np.arange(1, 8) / REFERENCE
    time, current = pulses(200e-12, 150e-12)
    charges = pump.period_charges(time, current, centres, 1 / REFERENCE)
    assert charges == pytest.approx(np.full(7, 300e-6 * 50e-12), rel=0.02)
    time, current = pulses(150e-12, 200e-12)
    charges = pump.period_charges(time, current, centres, 1 / REFERENCE)
    assert charges == pytest.approx(np.full(7, -300e-6 * 50e-12), rel=0.02)


def test_period_charges_outside_the_record_or_garbled_raise():
    time, current = pulses(200e-12, 150e-12)
    with pytest.raises(pump.MeasureError, match="past the record"):
        pump.period_charges(time, current, [0.0, 1 / REFERENCE], 1 / REFERENCE)
    with pytest.raises(pump.MeasureError):
        pump.period_charges(time, current, [], 1 / REFERENCE)
    with pytest.raises(pump.MeasureError):
        pump.period_charges(time, current, [np.nan], 1 / REFERENCE)
    current[5] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.period_charges(time, current, [1 / REFERENCE], 1 / REFERENCE)


def sweep_line(zero, slope=250e-6, errors=(-10e-12, 10e-12, -5e-12, 5e-12)):
    errors = np.array(errors)
    return errors, slope * (errors - zero)


@pytest.mark.parametrize("zero", [-5e-12, 5e-12, -20e-12])
def test_swept_offset_known_answer_in_both_orders(zero):
    errors, charges = sweep_line(zero)
    assert pump.swept_offset(errors, charges, 300e-6) == pytest.approx(zero, abs=1e-16)
    assert pump.swept_offset(errors[::-1], charges[::-1], 300e-6) == pytest.approx(zero, abs=1e-16)


def test_swept_offset_slope_far_from_the_pump_current_raises():
    errors, charges = sweep_line(-5e-12, slope=250e-6)
    with pytest.raises(pump.MeasureError, match="rises by"):
        pump.swept_offset(errors, charges, 600e-6)
    with pytest.raises(pump.MeasureError, match="rises by"):
        pump.swept_offset(errors, -charges, 300e-6)


def test_swept_offset_garbled_raises():
    errors, charges = sweep_line(-5e-12)
    with pytest.raises(pump.MeasureError):
        pump.swept_offset(errors[:1], charges[:1], 300e-6)
    with pytest.raises(pump.MeasureError, match="one error"):
        pump.swept_offset(np.full(4, 1e-12), charges, 300e-6)
    charges[1] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.swept_offset(errors, charges, 300e-6)
    with pytest.raises(pump.MeasureError):
        pump.swept_offset(errors, charges[:3], 300e-6)


def test_pulse_width_known_answer():
    time = np.linspace(0, 8 / REFERENCE, 8 * 2000 + 1)
    phase = (time * REFERENCE) % 1
    up = 1.2 * ((phase > 0.1) & (phase < 0.1 + 160e-12 * REFERENCE))
    assert pump.pulse_width(time, up, 0.6, REFERENCE) == pytest.approx(160e-12, abs=2e-12)
    assert pump.pulse_width(time, 1.2 - up, 0.6, REFERENCE) == pytest.approx(5e-9 - 160e-12, abs=2e-12)


def test_pulse_width_missing_pulses_raise():
    time = np.linspace(0, 8 / REFERENCE, 8 * 2000 + 1)
    with pytest.raises(pump.MeasureError, match="complete pulses"):
        pump.pulse_width(time, np.zeros_like(time), 0.6, REFERENCE)
    with pytest.raises(pump.MeasureError, match="fewer than"):
        pump.pulse_width(time[:100], np.zeros(100), 0.6, REFERENCE)


# ----------------------------------------------------------------------------
# Mismatch and leakage
# ----------------------------------------------------------------------------
def test_mismatch_known_answer():
    up = {0.35: 300e-6, 0.6: 306e-6, 0.85: 303e-6}
    down = {0.35: -300e-6, 0.6: -300e-6, 0.85: -300e-6}
    assert pump.mismatch_pct(up, down) == pytest.approx(6 / 303 * 100)


def test_mismatch_worst_in_both_orders():
    up = {0.35: 310e-6, 0.85: 300e-6}
    down = {0.35: 300e-6, 0.85: 310e-6}
    assert pump.mismatch_pct(up, down) == pytest.approx(pump.mismatch_pct(down, up))
    low_worst = pump.mismatch_pct({0.35: 330e-6, 0.85: 303e-6}, {0.35: 300e-6, 0.85: 300e-6})
    high_worst = pump.mismatch_pct({0.35: 303e-6, 0.85: 330e-6}, {0.35: 300e-6, 0.85: 300e-6})
    assert low_worst == pytest.approx(high_worst) == pytest.approx(30 / 315 * 100)


def test_mismatch_missing_point_or_dead_branch_raises():
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct({0.35: 300e-6}, {0.85: 300e-6})
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct({}, {})
    with pytest.raises(pump.MeasureError, match="no current"):
        pump.mismatch_pct({0.35: 300e-6}, {0.35: 0.0})
    with pytest.raises(pump.MeasureError):
        pump.mismatch_pct({0.35: float("inf")}, {0.35: 300e-6})


def test_worst_magnitude_both_orders_and_empty():
    assert pump.worst_magnitude([1e-9, -3e-9]) == pytest.approx(3e-9)
    assert pump.worst_magnitude([-3e-9, 1e-9]) == pytest.approx(3e-9)
    with pytest.raises(pump.MeasureError):
        pump.worst_magnitude([])
    with pytest.raises(pump.MeasureError):
        pump.worst_magnitude([1e-9, float("nan")])


def test_offset_magnitude_both_orders_and_signs():
    assert pump.offset_magnitude_ps({"high": -6.5e-12, "low": 3e-12}) == pytest.approx(6.5)
    assert pump.offset_magnitude_ps({"high": 3e-12, "low": -6.5e-12}) == pytest.approx(6.5)
    assert pump.offset_magnitude_ps({"high": 4e-12, "low": 9e-12}) == pytest.approx(9.0)


def test_offset_magnitude_missing_mode_or_garbled_raises():
    with pytest.raises(pump.MeasureError, match="low"):
        pump.offset_magnitude_ps({"high": 1e-12})
    with pytest.raises(pump.MeasureError):
        pump.offset_magnitude_ps({})
    with pytest.raises(pump.MeasureError):
        pump.offset_magnitude_ps({"high": 1e-12, "low": float("nan")})
    with pytest.raises(pump.MeasureError):
        pump.offset_magnitude_ps({"high": 1e-12, "lo": 2e-12})


def test_standing_swing_known_answer_and_worst_in_both_orders():
    time = np.linspace(0, 2e-6, 20001)
    quiet = 0.6 + 1e-3 * np.sin(2 * np.pi * 18e6 * time)
    ringing = 0.5 + 0.15 * np.sin(2 * np.pi * 18e6 * time)
    assert pump.standing_swing(time, {"vgp": quiet}, 1e-6, 2e-6) == pytest.approx(2e-3, rel=0.01)
    assert pump.standing_swing(time, {"vgp": quiet, "vrep": ringing}, 1e-6, 2e-6) == pytest.approx(0.3, rel=0.01)
    assert pump.standing_swing(time, {"vrep": ringing, "vgp": quiet}, 1e-6, 2e-6) == pytest.approx(0.3, rel=0.01)


def test_standing_swing_reads_only_its_window():
    time = np.linspace(0, 2e-6, 2001)
    settling = 0.6 + 0.2 * np.exp(-time / 0.1e-6)
    assert pump.standing_swing(time, {"vgp": settling}, 1.5e-6, 2e-6) < 1e-6
    assert pump.standing_swing(time, {"vgp": settling}, 0.0, 2e-6) == pytest.approx(0.2, rel=1e-3)


def test_standing_swing_missing_or_garbled_raises():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(pump.MeasureError):
        pump.standing_swing(time, {}, 1e-6, 2e-6)
    with pytest.raises(pump.MeasureError, match="past the record"):
        pump.standing_swing(time, {"vgp": np.ones_like(time)}, 1e-6, 3e-6)
    with pytest.raises(pump.MeasureError):
        pump.standing_swing(time, {"vgp": np.ones_like(time)}, 2e-6, 1e-6)
    bad = np.ones_like(time)
    bad[1500] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.standing_swing(time, {"vgp": bad}, 1e-6, 2e-6)
    with pytest.raises(pump.MeasureError):
        pump.standing_swing(time, {"vgp": np.ones(10)}, 1e-6, 2e-6)


def test_start_periods_known_answer():
    settled = 300e-15
    prompt = np.full(40, settled)
    prompt[0] = 0.93 * settled
    assert pump.start_periods(prompt) == 1
    slow = settled * (1 - 1.2 * np.exp(-np.arange(40) / 8.0))
    slow[30:] = settled
    # 1.2 exp(-k/8) > 0.1 up to k = 19, so period 21 is the first that stays inside
    assert pump.start_periods(slow) == 21


def test_start_periods_sign_and_late_excursion():
    settled = -250e-15
    charges = np.full(40, settled)
    charges[:3] = [0.135 * -settled, 0.5 * settled, 0.95 * settled]
    assert pump.start_periods(charges) == 3
    charges[25] = 1.2 * settled
    assert pump.start_periods(charges) == 27


def test_start_periods_unsettled_short_or_garbled_raises():
    with pytest.raises(pump.MeasureError, match="settled"):
        pump.start_periods(np.linspace(0, 1, 40))
    with pytest.raises(pump.MeasureError):
        pump.start_periods(np.ones(15))
    with pytest.raises(pump.MeasureError):
        pump.start_periods(np.zeros(40))
    bad = np.ones(40)
    bad[3] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.start_periods(bad)
    with pytest.raises(pump.MeasureError):
        pump.start_periods("garbled")


# ----------------------------------------------------------------------------
# Oscillator gain and trim
# ----------------------------------------------------------------------------
def test_fit_kvco_known_answer_and_order():
    assert pump.fit_kvco((0.55, 6.381e9), (0.65, 6.419e9)) == pytest.approx(380e6)
    assert pump.fit_kvco((0.65, 6.419e9), (0.55, 6.381e9)) == pytest.approx(380e6)


def test_fit_kvco_bad_points_raise():
    with pytest.raises(pump.MeasureError, match="share"):
        pump.fit_kvco((0.6, 6.4e9), (0.6, 6.5e9))
    with pytest.raises(pump.MeasureError, match="tune upward"):
        pump.fit_kvco((0.55, 6.42e9), (0.65, 6.38e9))
    with pytest.raises(pump.MeasureError):
        pump.fit_kvco((0.55, float("nan")), (0.65, 6.38e9))


def test_choose_trim_holds_the_design_gain():
    # Kvco / N at the design value takes the design current, 300 uA at trim 3
    high, low = pump.DESIGN_GAIN * 32, pump.DESIGN_GAIN * 16
    assert pump.choose_trim(high, "high") == 3
    assert pump.choose_trim(low, "low") == 3
    assert pump.choose_trim(high * 300 / 450, "high") == 6
    assert pump.choose_trim(low * 300 / 200, "low") == 1
    assert pump.choose_trim(100e6, "high") == 7
    assert pump.choose_trim(2e9, "low") == 0


def test_choose_trim_bad_input_raises():
    with pytest.raises(pump.MeasureError):
        pump.choose_trim(384e6, "middle")
    with pytest.raises(pump.MeasureError):
        pump.choose_trim(-1.0, "high")
    with pytest.raises(pump.MeasureError):
        pump.bits(8)


def test_bits_and_current():
    assert pump.bits(3) == [1, 1, 0]
    assert pump.bits(4) == [0, 0, 1]
    assert pump.pump_current(3) == pytest.approx(300e-6)
    assert pump.pump_current(7) == pytest.approx(500e-6)


def test_nearest_code_both_sides():
    frequencies = {3: 6.35e9, 4: 6.44e9, 5: 6.53e9}
    assert pump.nearest_code(frequencies, 6.4e9) == 4
    assert pump.nearest_code({4: 6.44e9, 3: 6.37e9}, 6.4e9) == 3
    with pytest.raises(pump.MeasureError):
        pump.nearest_code({}, 6.4e9)
