# ============================================================================
# tests/test_model_linear.py   linearised loop against closed forms
# ============================================================================
import math
from dataclasses import replace

import numpy as np
import pytest

from model import linear
from model.loop import ModelError, Parameters

DESIGN = dict(mode="high", ratio=32, reference_hz=200e6, icp_a=300e-6, mismatch=0.0, reset_s=150e-12,
              leak_a=0.0, r1=5e3, c1=80e-12, c2=3.2e-12, r3=2e3, c3=0.5e-12, c_load=0.6e-12,
              kvco_hz_v=380e6, divider_delay_s=0.0)


def design(**changes):
    return Parameters(**{**DESIGN, **changes})


def second_order(**changes):
    """The filter reduced to R1 and C1, and no sampling delay: G = K (1 + s tau) / s^2."""
    return design(c2=1e-20, r3=1e-6, c3=1e-20, c_load=0.0, reference_hz=1e18, **changes)


# ----------------------------------------------------------------------------
# Second-order loop
# ----------------------------------------------------------------------------
def closed_form(p):
    gain = p.icp_a * p.kvco_hz_v / (p.ratio * p.c1)
    tau = p.r1 * p.c1
    natural = math.sqrt(gain)
    damping = gain * tau / (2 * natural)
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    crossover = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return bandwidth, math.degrees(math.atan(crossover * tau))


@pytest.mark.parametrize("icp", [150e-6, 300e-6, 600e-6])
def test_second_order_bandwidth_and_margin(icp):
    p = second_order(icp_a=icp)
    bandwidth, margin = closed_form(p)
    assert linear.bandwidth_hz(p) == pytest.approx(bandwidth, rel=1e-4)
    assert linear.phase_margin_deg(p) == pytest.approx(margin, abs=0.01)


def test_second_order_low_damping():
    p = second_order(r1=500.0)
    bandwidth, margin = closed_form(p)
    assert margin < 30
    assert linear.bandwidth_hz(p) == pytest.approx(bandwidth, rel=1e-4)
    assert linear.phase_margin_deg(p) == pytest.approx(margin, abs=0.01)


# ----------------------------------------------------------------------------
# Loop transfer at one frequency, against a nodal solve of the filter
# ----------------------------------------------------------------------------
def nodal_impedance(p, f_hz):
    s = 2j * np.pi * f_hz
    c_out = p.c3 + p.c_load
    admittance = np.array([[s * p.c2 + 1 / p.r1 + 1 / p.r3, -1 / p.r1, -1 / p.r3],
                           [-1 / p.r1, 1 / p.r1 + s * p.c1, 0],
                           [-1 / p.r3, 0, 1 / p.r3 + s * c_out]])
    return np.linalg.solve(admittance, [1, 0, 0])[2]


@pytest.mark.parametrize("f_hz", [1e5, 2.6e6, 3e7])
def test_open_loop_at_a_frequency(f_hz):
    p = design()
    expected = (p.icp_a * nodal_impedance(p, f_hz) * p.kvco_hz_v / (2j * np.pi * f_hz * p.ratio)
                * np.exp(-1j * np.pi * f_hz / p.reference_hz))
    assert linear.open_loop(p, f_hz) == pytest.approx(expected, rel=1e-9)
    assert linear.filter_impedance(p, f_hz) == pytest.approx(nodal_impedance(p, f_hz), rel=1e-9)


def test_open_loop_scales_with_current_and_ratio():
    f_hz = 2e6
    base = linear.open_loop(design(), f_hz)
    assert linear.open_loop(design(icp_a=600e-6), f_hz) == pytest.approx(2 * base)
    assert linear.open_loop(design(ratio=16, mode="low"), f_hz) == pytest.approx(2 * base)


def test_sampling_delay_costs_phase():
    p = design()
    crossover = linear.crossover_hz(p)
    undelayed = replace(p, reference_hz=1e18)
    lost = linear.phase_margin_deg(undelayed) - linear.phase_margin_deg(p)
    assert lost == pytest.approx(180 * crossover / p.reference_hz, rel=0.02)


def test_transfers_sum_to_one():
    p = design()
    f_hz = np.logspace(4, 8, 9)
    total = linear.jitter_transfer(p, f_hz) / p.ratio + linear.error_transfer(p, f_hz)
    assert np.allclose(total, 1)


def test_design_loop_sits_inside_its_rows():
    p = design()
    assert 2.5e6 < linear.bandwidth_hz(p) < 7e6
    assert linear.phase_margin_deg(p) > 50


def test_bandwidth_moves_with_gain():
    low, high = linear.bandwidth_hz(design(icp_a=150e-6)), linear.bandwidth_hz(design(icp_a=600e-6))
    assert high > 1.6 * low


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("f_hz", [np.nan, -1e6, 0.0, "fast"])
def test_bad_frequency_fails(f_hz):
    with pytest.raises(ModelError):
        linear.open_loop(design(), f_hz)


@pytest.mark.parametrize("change", [{"icp_a": -300e-6}, {"icp_a": 0.0}, {"kvco_hz_v": np.nan},
                                    {"r1": -5e3}, {"c1": None}, {"mismatch": 1.5}, {"mode": "medium"},
                                    {"ratio": 0}, {"reset_s": -1e-12}, {"leak_a": np.inf}])
def test_garbled_parameters_fail(change):
    with pytest.raises(ModelError):
        design(**change)


def test_loop_with_no_crossover_fails():
    with pytest.raises(ModelError):
        linear.phase_margin_deg(design(icp_a=1e-12))
