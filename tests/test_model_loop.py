# ============================================================================
# tests/test_model_loop.py   edge-by-edge model against closed forms
# ============================================================================
import numpy as np
import pytest

from model import loop
from model.loop import Curve, ModelError, Parameters

POINTS = np.array([0.35, 0.475, 0.60, 0.725, 0.85])
KVCO   = 380e6
CARRIER = 6.4e9
PERIOD = 5e-9


def linear_curve(kvco=KVCO, centre=CARRIER):
    return Curve(POINTS, centre + kvco * (POINTS - 0.60))


def params(**changes):
    values = dict(mode="high", ratio=32, reference_hz=200e6, icp_a=300e-6, mismatch=0.0, reset_s=150e-12,
                  leak_a=0.0, r1=5e3, c1=80e-12, c2=3.2e-12, r3=2e3, c3=0.5e-12, c_load=0.6e-12,
                  kvco_hz_v=KVCO, divider_delay_s=0.0, curve=linear_curve())
    return Parameters(**{**values, **changes})


def proportional(**changes):
    """The filter reduced to R1 alone: every pump pulse moves the oscillator by Kvco R1 Icp while it lasts."""
    return params(c1=1e-6, c2=1e-17, r3=1.0, c3=1e-17, c_load=0.0, **changes)


# ----------------------------------------------------------------------------
# Proportional loop: geometric decay
# ----------------------------------------------------------------------------
def step_share(p):
    return KVCO * p.r1 * p.icp_a / CARRIER


def test_late_feedback_decays_geometrically():
    p = proportional()
    errors = loop.phase_errors(p, 50e-12, PERIOD, 10)
    share = step_share(p)
    expected = 50e-12 * (1 - share) / (1 + share) ** np.arange(11)
    expected[0] = 50e-12
    assert errors == pytest.approx(expected, rel=1e-4)


def test_early_feedback_decays_geometrically():
    p = proportional()
    errors = loop.phase_errors(p, -50e-12, PERIOD, 10)
    expected = -50e-12 * (1 - step_share(p)) ** np.arange(11)
    assert errors == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start", [50e-12, -50e-12])
def test_divider_delay_past_the_error(start):
    p = proportional(divider_delay_s=1e-9)
    errors = loop.phase_errors(p, start, PERIOD, 10)
    expected = start * (1 - step_share(p)) ** np.arange(11)
    assert errors == pytest.approx(expected, rel=1e-4)


def test_zero_charge_offset_moves_the_decay():
    p = proportional(zero_offset_s=20e-12)
    errors = loop.phase_errors(p, 50e-12, PERIOD, 10)
    share = step_share(p)
    expected = 20e-12 + 30e-12 * (1 - share) / (1 + share) ** np.arange(11)
    expected[0] = 50e-12
    assert errors == pytest.approx(expected, rel=1e-4)


def test_negative_zero_charge_offset_moves_the_decay():
    p = proportional(zero_offset_s=-20e-12)
    errors = loop.phase_errors(p, -50e-12, PERIOD, 10)
    expected = -20e-12 - 30e-12 * (1 - step_share(p)) ** np.arange(11)
    assert errors == pytest.approx(expected, rel=1e-4)


def test_double_current_doubles_the_step():
    single = loop.phase_errors(proportional(divider_delay_s=1e-9), 50e-12, PERIOD, 1)
    double = loop.phase_errors(proportional(divider_delay_s=1e-9, icp_a=600e-6), 50e-12, PERIOD, 1)
    assert 50e-12 - double[1] == pytest.approx(2 * (50e-12 - single[1]), rel=1e-4)


# ----------------------------------------------------------------------------
# Third-order loop
# ----------------------------------------------------------------------------
def test_static_offset_from_mismatch():
    mismatch, reset = 0.02, 150e-12
    p = params(mismatch=mismatch, reset_s=reset)
    errors = loop.phase_errors(p, -2e-12, PERIOD, 400)
    assert errors[-1] == pytest.approx(-mismatch * reset / (1 - mismatch / 2), abs=0.05e-12)


@pytest.mark.parametrize("offset", [8e-12, -8e-12])
def test_loop_settles_to_the_zero_charge_offset(offset):
    errors = loop.phase_errors(params(zero_offset_s=offset), 0.0, PERIOD, 400)
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)


def test_offset_frequency_drifts_before_the_loop_answers():
    p = params(icp_a=1e-12)
    period = PERIOD * (1 + 1e-4)
    errors = loop.phase_errors(p, 10e-12, period, 10)
    assert np.diff(errors) == pytest.approx(np.full(10, PERIOD * 1e-4), rel=1e-3)


def test_step_settles_with_the_right_sign():
    errors = loop.phase_errors(params(), 50e-12, PERIOD, 300)
    assert errors[10] < 0.8 * errors[0]
    assert abs(errors[-1]) < 2e-12


def test_start_vtune_shifts_the_curve():
    p = params()
    errors = loop.phase_errors(p, 20e-12, PERIOD, 5, vtune_s=0.8)
    reference = loop.phase_errors(p, 20e-12, PERIOD, 5)
    assert errors == pytest.approx(reference, rel=1e-6)


# ----------------------------------------------------------------------------
# Curve
# ----------------------------------------------------------------------------
def test_curve_slope_and_extremes():
    # segment slopes 400, 500, 400 and 200 MHz/V
    frequency = CARRIER + np.cumsum([0, 50e6, 62.5e6, 50e6, 25e6])
    curve = Curve(POINTS, frequency)
    assert float(curve.kvco(0.35)) == pytest.approx((3 * 400e6 - 500e6) / 2)
    assert float(curve.kvco(0.60)) == pytest.approx(2 / (1 / 500e6 + 1 / 400e6))
    assert float(curve.kvco(0.85)) == pytest.approx((3 * 200e6 - 400e6) / 2)
    (low_v, low_k), (high_v, high_k) = curve.kvco_extremes()
    assert (low_v, low_k) == (pytest.approx(0.85), pytest.approx(100e6))
    assert 0.475 < high_v < 0.6 and high_k > 500e6
    assert float(curve(POINTS[2])) == pytest.approx(frequency[2])
    assert curve.vtune_at(frequency[3]) == pytest.approx(0.725, abs=1e-9)
    assert float(curve(1.0)) == pytest.approx(frequency[-1] + 100e6 * 0.15)


def test_linear_curve_has_one_gain():
    curve = linear_curve()
    assert curve.kvco(np.linspace(0.2, 1.0, 9)) == pytest.approx(np.full(9, KVCO))


@pytest.mark.parametrize("vtune, frequency", [
    (POINTS[:3], [6.3e9, 6.4e9, 6.5e9]),
    (POINTS, [6.3e9, 6.35e9, np.nan, 6.45e9, 6.5e9]),
    (POINTS, [6.3e9, 6.35e9, 6.4e9, 6.45e9]),
    (POINTS[::-1], [6.3e9, 6.35e9, 6.4e9, 6.45e9, 6.5e9]),
    (POINTS, [6.5e9, 6.45e9, 6.4e9, 6.35e9, 6.3e9]),
    (POINTS, [-1, 1, 2, 3, 4]),
])
def test_garbled_curve_fails(vtune, frequency):
    with pytest.raises(ModelError):
        Curve(vtune, frequency)


# ----------------------------------------------------------------------------
# Garbled runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start, period, cycles", [
    (np.nan, PERIOD, 10), (50e-12, -PERIOD, 10), (50e-12, PERIOD, 0), (3e-9, PERIOD, 10), (50e-12, PERIOD, 2.5),
])
def test_garbled_run_fails(start, period, cycles):
    with pytest.raises(ModelError):
        loop.phase_errors(params(), start, period, cycles)


def test_run_without_curve_fails():
    with pytest.raises(ModelError):
        loop.phase_errors(params(curve=None), 50e-12, PERIOD, 10)


@pytest.mark.parametrize("offset", [np.nan, 2e-9, -2e-9, "late"])
def test_garbled_zero_charge_offset_fails(offset):
    with pytest.raises(ModelError):
        params(zero_offset_s=offset)


def test_negative_current_fails():
    with pytest.raises(ModelError):
        params(icp_a=-300e-6)
