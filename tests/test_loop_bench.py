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


# ----------------------------------------------------------------------------
# Varactor gates started where the oscillation leaves them
# ----------------------------------------------------------------------------
def window(primary_fall, secondary_fall, size=2001, stop=20e-9):
    """Windings at 0.56 V and 0.40 V that fall by the given amounts once the oscillation
    builds up at 5 ns, with a differential swing that averages out."""
    time = np.linspace(0.0, stop, size)
    built = np.clip(time / 5e-9, 0.0, 1.0)
    swing = 0.3 * built * np.sin(2 * np.pi * 3.2e9 * time)
    wave = {"p1": 0.56 - primary_fall * built + swing, "p2": 0.56 - primary_fall * built - swing,
            "s1": 0.40 - secondary_fall * built + swing, "s2": 0.40 - secondary_fall * built - swing}
    return time, wave


@pytest.mark.parametrize("falls", [(0.060, 0.010), (0.010, 0.060)])
def test_common_mode_shift_reads_each_winding(falls):
    time, wave = window(*falls)
    shift = BENCH.common_mode_shift(time, wave, 10e-9)
    assert shift["p"] == pytest.approx(-falls[0], abs=1e-4)
    assert shift["s"] == pytest.approx(-falls[1], abs=1e-4)


@pytest.mark.parametrize("case", ["no operating point", "no window"])
def test_common_mode_shift_without_its_parts_fails(case):
    time, wave = window(0.06, 0.0)
    start = 10e-9
    if case == "no operating point":
        time = time + 1e-9
    else:
        start = 30e-9
    with pytest.raises(ValueError):
        BENCH.common_mode_shift(time, wave, start)


def test_gate_conditions_raise_each_gate_by_its_winding_fall():
    taps = {"vvar0": 0.45, "vvar1": 0.63, "vvar2": 0.88}
    line = BENCH.gate_conditions("xosc.", taps, {"p": -0.060, "s": -0.010})
    values = dict(item.split("=") for item in line.split()[1:])
    assert len(values) == 12
    assert float(values["v(xosc.xvarp.ga0)"]) == pytest.approx(0.51)
    assert float(values["v(xosc.xvarp.gb2)"]) == pytest.approx(0.94)
    assert float(values["v(xosc.xvars.ga1)"]) == pytest.approx(0.64)
    assert float(values["v(xosc.xvars.gb0)"]) == pytest.approx(0.46)


@pytest.mark.parametrize("shift", [{"p": -0.06}, {"p": -0.06, "s": float("nan")}])
def test_gate_conditions_without_a_winding_fail(shift):
    with pytest.raises(RuntimeError):
        BENCH.gate_conditions("xosc.", {"vvar0": 0.45, "vvar1": 0.63, "vvar2": 0.88}, shift)


def test_gate_conditions_hold_the_taps_where_the_block_drives_them():
    taps = {"vvar0": 0.45, "vvar1": 0.63, "vvar2": 0.88}
    line = BENCH.gate_conditions("xpll.xosc.", taps, {"p": -0.060, "s": -0.010}, hold_taps="xpll.")
    values = dict(item.split("=") for item in line.split()[1:])
    assert len(values) == 15
    assert [float(values[f"v(xpll.vvar{bit})"]) for bit in range(3)] == pytest.approx([0.45, 0.63, 0.88])
