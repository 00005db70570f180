# ============================================================================
# tests/test_relock.py   standby, wake and relock measurements
# ============================================================================
import math
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model import relock as relock_model
from model.loop import Curve, ModelError, Parameters

BENCH  = measure.bench_module("relock")
CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9
VDD    = 1.2


# ----------------------------------------------------------------------------
# Settled edge
# ----------------------------------------------------------------------------
def decay(start, tau=200e-9, edges=800):
    reference = np.arange(edges) * PERIOD
    return reference, start * np.exp(-reference / tau)


@pytest.mark.parametrize("start", [100e-12, -100e-12])
def test_settled_edge_of_a_decay(start):
    reference, errors = decay(start)
    expected = math.ceil(200e-9 * math.log(5) / PERIOD) * PERIOD
    assert relock_model.settled_time(reference, errors) == pytest.approx(expected)


def test_settled_edge_follows_the_band():
    reference, errors = decay(100e-12)
    expected = math.ceil(200e-9 * math.log(2.5) / PERIOD) * PERIOD
    assert relock_model.settled_time(reference, errors, band=40e-12) == pytest.approx(expected)


def test_late_excursion_restarts_the_count():
    reference, errors = decay(100e-12)
    errors[300] = -25e-12
    assert relock_model.settled_time(reference, errors) == pytest.approx(301 * PERIOD)


def test_missing_error_counts_outside():
    reference, errors = decay(100e-12)
    errors[400] = np.nan
    assert relock_model.settled_time(reference, errors) == pytest.approx(401 * PERIOD)


def test_already_settled_is_the_first_edge():
    reference = np.arange(300) * PERIOD
    assert relock_model.settled_time(reference, np.full(300, 5e-12)) == 0.0


def test_never_settling_fails():
    reference = np.arange(800) * PERIOD
    with pytest.raises(ModelError, match="does not stay"):
        relock_model.settled_time(reference, np.full(800, 30e-12))


def test_settling_too_near_the_end_fails():
    reference, errors = decay(100e-12, edges=400)
    with pytest.raises(ModelError, match="does not stay"):
        relock_model.settled_time(reference, errors, stay=1.8e-6)


@pytest.mark.parametrize("reference, errors", [
    (np.arange(10) * PERIOD, np.zeros(9)),
    (np.arange(10)[::-1] * PERIOD, np.zeros(10)),
    ([0.0], [0.0]),
    (["a", "b"], [0.0, 0.0]),
])
def test_garbled_record_fails(reference, errors):
    with pytest.raises((ModelError, ValueError)):
        relock_model.settled_time(reference, errors)


# ----------------------------------------------------------------------------
# Relock on the model: a proportional loop decays geometrically
# ----------------------------------------------------------------------------
KVCO    = 380e6
CARRIER = 6.4e9
POINTS  = np.array([0.35, 0.475, 0.60, 0.725, 0.85])


def proportional(**changes):
    values = dict(mode="high", ratio=32, reference_hz=200e6, icp_a=300e-6, mismatch=0.0, reset_s=150e-12,
                  leak_a=0.0, r1=5e3, c1=1e-6, c2=1e-17, r3=1.0, c3=1e-17, c_load=0.0, kvco_hz_v=KVCO,
                  divider_delay_s=0.0, curve=Curve(POINTS, CARRIER + KVCO * (POINTS - 0.60)))
    return Parameters(**{**values, **changes})


def geometric_edges(p, start):
    share = KVCO * p.r1 * p.icp_a / CARRIER
    return math.ceil(math.log(20e-12 / abs(start)) / math.log(1 - share))


@pytest.mark.parametrize("icp", [300e-6, 600e-6])
def test_relock_of_an_early_edge(icp):
    p = proportional(icp_a=icp)
    settle, run = relock_model.relock(p, -100e-12, CARRIER, 0.60, limit=2e-6)
    assert settle == pytest.approx(geometric_edges(p, -100e-12) * PERIOD)
    assert run["errors"][0] == pytest.approx(-100e-12)


def test_relock_that_never_settles_fails():
    p = proportional(icp_a=1e-6)
    with pytest.raises(ModelError):
        relock_model.relock(p, -100e-12, CARRIER, 0.60, limit=2e-6)


@pytest.mark.parametrize("frequency", [0.0, -1.0, float("nan")])
def test_relock_needs_a_frequency(frequency):
    with pytest.raises(ModelError):
        relock_model.relock(proportional(), -100e-12, frequency, 0.60)


def test_relock_refuses_a_start_past_half_a_period():
    with pytest.raises(ModelError):
        relock_model.relock(proportional(), -4.5e-9, CARRIER, 0.60)


# ----------------------------------------------------------------------------
# Wake record
# ----------------------------------------------------------------------------
def levels(time, rises, falls, width=30e-12, high=VDD):
    """A logic wave with rising and falling crossings of VDD / 2 at the given times."""
    points = [(0.0, 0.0)]
    for when, up in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, high) if up else (high, 0.0)
        points += [(when - width / 2, before), (when + width / 2, after)]
    points.append((time[-1] + 1.0, points[-1][1]))
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def wake_record(error=50e-12, frequency=6.4064e9, feedback_count=4, preset_fall=None):
    time = np.arange(0, 160e-9, 2e-12)
    reference = 2.515e-9 + np.arange(32) * PERIOD
    compared = reference[28]
    feedback = compared + error + np.arange(feedback_count) * PERIOD
    wave = {
        "ref": levels(time, reference, reference + PERIOD / 2),
        "fb": levels(time, feedback, feedback + PERIOD / 2),
        "tank": 0.3 * np.sin(2 * np.pi * frequency * time),
        "vtune": np.full(time.size, 0.6),
        "write": levels(time, [reference[6] - PERIOD / 2], [reference[6] + PERIOD / 2]),
        "up": np.zeros(time.size), "dn": np.zeros(time.size),
        "en_osc": levels(time, [reference[11] + 0.2e-9], []),
        "div_rst": VDD - levels(time, [reference[27] + 0.2e-9], []),
        "pfd_rst": VDD - levels(time, [reference[27] + 0.2e-9], []),
        "preset": np.zeros(time.size) if preset_fall is None else levels(time, [reference[8]], [preset_fall]),
    }
    return time, wave, reference


@pytest.mark.parametrize("error", [50e-12, -50e-12])
def test_wake_figures_of_a_known_record(error):
    time, wave, reference = wake_record(error)
    found = BENCH.wake_figures(time, wave, VDD, 32)
    assert found["write"] == pytest.approx(reference[6], abs=1e-12)
    assert found["compared"] == pytest.approx(reference[28], abs=1e-12)
    assert found["error"] == pytest.approx(error, abs=1e-13)
    assert found["wake"] == pytest.approx(22 * PERIOD + error, abs=1e-12)
    assert found["to_reference"] == pytest.approx(22 * PERIOD, abs=1e-12)
    assert found["frequency"] == pytest.approx(6.4064e9, rel=1e-5)


def test_wake_without_enough_feedback_fails():
    time, wave, _ = wake_record(feedback_count=2)
    with pytest.raises(BENCH.RelockError, match="fb edges"):
        BENCH.wake_figures(time, wave, VDD, 32)


def test_wake_with_a_slipped_feedback_edge_fails():
    time, wave, reference = wake_record()
    feedback = reference[28] + 50e-12 + np.array([0, 1, 1.5, 2.5]) * PERIOD
    wave["fb"] = levels(time, feedback, feedback + PERIOD / 4)
    with pytest.raises(BENCH.RelockError, match="apart"):
        BENCH.wake_figures(time, wave, VDD, 32)


def test_wake_that_presets_the_filter_fails():
    time, wave, reference = wake_record(preset_fall=100e-9)
    with pytest.raises(BENCH.RelockError, match="preset"):
        BENCH.wake_figures(time, wave, VDD, 32)


def test_wake_without_a_write_fails():
    time, wave, _ = wake_record()
    wave["write"] = np.zeros(time.size)
    with pytest.raises(BENCH.RelockError, match="write"):
        BENCH.wake_figures(time, wave, VDD, 32)


def test_wake_with_a_dead_oscillator_fails():
    time, wave, _ = wake_record()
    wave["tank"] = np.zeros(time.size)
    with pytest.raises(BENCH.RelockError, match="oscillator cycles"):
        BENCH.wake_figures(time, wave, VDD, 32)


# ----------------------------------------------------------------------------
# Standby record
# ----------------------------------------------------------------------------
def standby_record(gate_changes, current=-20e-6):
    time = np.linspace(0, 100e-6, 51)
    wave = {"vtune": 0.6 - 2.4e-3 * time / time[-1]}
    for gate, change in zip(BENCH.GATES, gate_changes):
        wave[gate] = 0.5 + change * time / time[-1]
    for supply in BENCH.SUPPLIES:
        wave[f"i_{supply}"] = np.full(time.size, current / len(BENCH.SUPPLIES))
    return time, wave


@pytest.mark.parametrize("changes, worst", [
    ([0.1e-3] * 11 + [-0.5e-3], -0.5e-3),
    ([-0.5e-3] + [0.1e-3] * 11, -0.5e-3),
    ([0.3e-3] + [-0.1e-3] * 10 + [0.2e-3], 0.3e-3),
])
def test_standby_figures(changes, worst):
    found = BENCH.droop_figures(*standby_record(changes))
    assert found["droop"] == pytest.approx(-2.4e-3)
    assert found["gate_droop"] == pytest.approx(worst)
    assert found["current"] == pytest.approx(20e-6)


def test_standby_without_supply_current_fails():
    with pytest.raises(BENCH.RelockError, match="current"):
        BENCH.droop_figures(*standby_record([0.0] * 12, current=0.0))


# ----------------------------------------------------------------------------
# Inputs and the worse mode
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, seconds", [("100us", 100e-6), ("2.5e-6", 2.5e-6), ("1ms", 1e-3), ("40 ns", 40e-9)])
def test_hold_times(text, seconds):
    assert BENCH.parse_seconds(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "us", "100 weeks", "-5us", "0us"])
def test_garbled_hold_fails(text):
    with pytest.raises(BENCH.RelockError):
        BENCH.parse_seconds(text)


def test_sequencer_cycles_from_the_source():
    assert BENCH.sequencer_cycles("high", CASES / "relock_sequencer.sv") == (4, 24)
    assert BENCH.sequencer_cycles("low", CASES / "relock_sequencer.sv") == (4, 16)


def test_sequencer_cycles_of_an_unknown_mode_fail():
    with pytest.raises(BENCH.RelockError):
        BENCH.sequencer_cycles("third", CASES / "relock_sequencer.sv")


@pytest.mark.parametrize("name", ["relock_sequencer_twice.sv", "no_such_sequencer.sv"])
def test_sequencer_without_single_cycles_fails(name):
    with pytest.raises(BENCH.RelockError):
        BENCH.sequencer_cycles("high", CASES / name)


def test_schedule_of_the_wake():
    times = BENCH.schedule(4, 16)
    assert (times["enable"], times["detector"], times["release"], times["compared"]) == (
        BENCH.WRITE_EDGE + 5, BENCH.WRITE_EDGE + 21, BENCH.WRITE_EDGE + 22, BENCH.WRITE_EDGE + 22)
    assert times["stop"] == pytest.approx(BENCH.FIRST_EDGE + (BENCH.WRITE_EDGE + 22 + BENCH.AFTER + 1.5) * PERIOD)


@pytest.mark.parametrize("high, low", [(0.9, 1.2), (1.2, 0.9)])
def test_relock_is_the_worse_mode(monkeypatch, tmp_path, high, low):
    def fake(fit, mode, code, trim, vtune, hold, where):
        relock = high if mode == "high" else low
        droop = -2.0 if mode == "high" else 3.0
        return {f"{mode}_standby_droop_mv": droop, f"{mode}_standby_gate_droop_mv": -droop,
                f"{mode}_standby_current_ua": 10 + relock, f"relock_{mode}_us": relock}

    monkeypatch.setattr(BENCH, "mode_figures", fake)
    table = {"high": [0] * 8, "low": [0] * 8}
    found = BENCH.figures({}, table, {"high": (3, 0.6), "low": (4, 0.6)}, where=tmp_path)
    assert found["relock_us"] == max(high, low)
    assert found["standby_current_ua"] == 10 + max(high, low)
    assert found["standby_droop_mv"] == 3.0
    assert found["standby_gate_droop_mv"] == -3.0


@pytest.mark.parametrize("error", [-4.0e-9, 2.6e-9])
def test_first_comparison_past_half_a_period_fails(error):
    wake = {"error": error, "frequency": 6.4e9, "to_reference": 110e-9}
    with pytest.raises(BENCH.RelockError, match="past half"):
        BENCH.relock_time({}, "high", 3, 2, 0.6, wake)


def test_failed_mode_keeps_the_measured_figures(monkeypatch, tmp_path):
    def fake(fit, mode, code, trim, vtune, hold, where):
        found = {f"{mode}_standby_droop_mv": 0.1, f"{mode}_standby_gate_droop_mv": 0.0,
                 f"{mode}_standby_current_ua": 50.0, f"{mode}_wake_error_ps": -4000.0}
        if mode == "low":
            raise BENCH.RelockError("low: past half a reference period", found)
        return found | {f"relock_{mode}_us": 0.9}

    monkeypatch.setattr(BENCH, "mode_figures", fake)
    table = {"high": [0] * 8, "low": [0] * 8}
    with pytest.raises(BENCH.RelockError, match="low") as failure:
        BENCH.figures({}, table, {"high": (3, 0.6), "low": (4, 0.6)}, where=tmp_path)
    assert "relock_us" not in failure.value.figures
    assert failure.value.figures["low_wake_error_ps"] == -4000.0
    assert failure.value.figures["relock_high_us"] == 0.9


def finished(value=None, error=None):
    future = Future()
    if error is None:
        future.set_result(value)
    else:
        future.set_exception(error)
    return future


def test_started_wake_runs_are_the_ones_judged(monkeypatch, tmp_path):
    seen = {}

    def fake(fit, mode, code, trim, vtune, hold, where, runs=None):
        seen[mode] = (code, trim, runs)
        return {f"{mode}_standby_droop_mv": 0.0, f"{mode}_standby_gate_droop_mv": 0.0,
                f"{mode}_standby_current_ua": 1.0, f"relock_{mode}_us": 1.0 if mode == "high" else 0.5}

    def never(*args):
        raise AssertionError("the wake runs were made again")

    monkeypatch.setattr(BENCH, "mode_figures", fake)
    monkeypatch.setattr(BENCH, "wake_phase", never)
    table = {"high": [0, 0, 0, 5, 0, 0, 0, 0], "low": [0, 0, 0, 0, 6, 0, 0, 0]}
    runs = {"high": finished(("standby high", "wake high")), "low": finished(("standby low", "wake low"))}
    found = BENCH.figures({}, table, {"high": (3, 0.6), "low": (4, 0.6)}, where=tmp_path, runs=runs)
    assert seen == {"high": (3, 5, ("standby high", "wake high")), "low": (4, 6, ("standby low", "wake low"))}
    assert found["relock_us"] == 1.0


def test_a_failed_started_wake_run_fails_its_mode(monkeypatch, tmp_path):
    def fake(fit, mode, code, trim, vtune, hold, where, runs=None):
        return {f"{mode}_standby_droop_mv": 0.0, f"{mode}_standby_gate_droop_mv": 0.0,
                f"{mode}_standby_current_ua": 1.0, f"relock_{mode}_us": 1.0}

    monkeypatch.setattr(BENCH, "mode_figures", fake)
    table = {"high": [0] * 8, "low": [0] * 8}
    runs = {"high": finished(("standby", "wake")), "low": finished(error=BENCH.RelockError("no fb edge"))}
    with pytest.raises(BENCH.RelockError, match="no fb edge") as failure:
        BENCH.figures({}, table, {"high": (3, 0.6), "low": (4, 0.6)}, where=tmp_path, runs=runs)
    assert failure.value.figures["relock_high_us"] == 1.0
    assert "relock_low_us" not in failure.value.figures
