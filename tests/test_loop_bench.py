# ============================================================================
# tests/test_loop_bench.py   model's own ten-cycle correction
# ============================================================================
import numpy as np
import pytest

from model import measure
from model.loop import Curve, Parameters

BENCH  = measure.bench_module("loop")
PERIOD = 5e-9
POINTS = np.array([0.35, 0.475, 0.60, 0.725, 0.85])
KVCO   = 380e6


def proportional(**changes):
    """R1 alone: each pump pulse takes the share Kvco R1 Icp / f of the error away."""
    values = dict(mode="high", ratio=32, reference_hz=200e6, icp_a=300e-6, mismatch=0.0, reset_s=150e-12,
                  leak_a=0.0, r1=5e3, c1=1e-6, c2=1e-17, r3=1.0, c3=1e-17, c_load=0.0, kvco_hz_v=KVCO,
                  divider_delay_s=0.0, curve=Curve(POINTS, 6.4e9 + KVCO * (POINTS - 0.60)))
    return Parameters(**{**values, **changes})


def inputs(start, period=PERIOD, size=11):
    return {"cycle_errors_s": [start] + [0.0] * (size - 1), "prerun_period_s": period, "start_vtune": 0.60}


@pytest.mark.parametrize("start", [50e-12, -50e-12])
def test_model_correction_of_a_proportional_loop(start):
    p = proportional()
    share = KVCO * p.r1 * p.icp_a / 6.4e9
    # Late fb is answered within the same cycle, early fb one cycle on
    last = (1 - share) / (1 + share) ** 10 if start > 0 else (1 - share) ** 10
    assert BENCH.model_correction(inputs(start), p) == pytest.approx(100 * (1 - last), rel=5e-3)


def test_model_correction_leaves_out_the_drift_of_a_dead_pump():
    p = proportional(icp_a=1e-12)
    fast = PERIOD / 1.0004
    assert BENCH.model_correction(inputs(50e-12, fast), p) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("case", ["short", "nan"])
def test_model_correction_without_a_start_fails(case):
    given = inputs(50e-12, size=9) if case == "short" else inputs(np.nan)
    with pytest.raises(ValueError):
        BENCH.model_correction(given, proportional())
