# ============================================================================
# tests/test_lock_measure.py   edge pairing, residual, count and correction
# ============================================================================
import numpy as np
import pytest

from regainclock import lock

PERIOD = 5e-9


def clocks(ratio=32, errors=None, cycles=12, delay=0.0):
    """Reference edges, feedback edges with the given errors, and N oscillator edges a period."""
    errors = np.zeros(cycles) if errors is None else np.asarray(errors, float)
    reference = 20e-9 + PERIOD * np.arange(errors.size)
    feedback = reference + errors
    oscillator = []
    for k in range(errors.size - 1):
        step = (feedback[k + 1] - feedback[k]) / ratio
        oscillator.extend(feedback[k] - delay + step * np.arange(ratio))
    return reference, feedback, np.array(oscillator)


# ----------------------------------------------------------------------------
# Phase error and pairing
# ----------------------------------------------------------------------------
def test_phase_error_sign_and_size():
    reference, feedback, _ = clocks(errors=[30e-12, -40e-12, 1e-9])
    assert lock.phase_errors(reference, feedback, PERIOD) == pytest.approx([30e-12, -40e-12, 1e-9])


def test_swapped_edges_flip_the_sign():
    reference, feedback, _ = clocks(errors=[30e-12] * 4)
    assert np.all(lock.phase_errors(feedback, reference, PERIOD) < 0)


def test_window_boundary_belongs_to_one_edge():
    reference = np.array([0.0, PERIOD, 2 * PERIOD])
    feedback = np.array([PERIOD / 2, 1.5 * PERIOD + 1e-15])
    errors = lock.phase_errors(reference, feedback, PERIOD)
    assert np.isnan(errors[0])
    assert errors[1] == pytest.approx(-PERIOD / 2)
    assert errors[2] == pytest.approx(-PERIOD / 2 + 1e-15)


def test_two_feedback_edges_in_a_window_are_no_error():
    reference = np.array([0.0, PERIOD])
    feedback = np.array([-1e-9, 1e-9, PERIOD])
    assert np.isnan(lock.phase_errors(reference, feedback, PERIOD)[0])
    assert lock.feedback_per_period(reference, feedback, PERIOD).tolist() == [2, 1]


@pytest.mark.parametrize("garbled", [[1e-9, np.nan], [2e-9, 1e-9], [[1e-9], [2e-9]], ["a", "b"]])
def test_garbled_edges_raise(garbled):
    with pytest.raises(lock.LockMeasureError):
        lock.phase_errors(garbled, [1e-9], PERIOD)


def test_bad_period_raises():
    with pytest.raises(lock.LockMeasureError):
        lock.phase_errors([0.0], [0.0], 0.0)


# ----------------------------------------------------------------------------
# Residual over the last quarter
# ----------------------------------------------------------------------------
def settled(tail_errors):
    errors = np.concatenate([np.full(60, 1e-9), tail_errors])
    reference, feedback, _ = clocks(errors=errors, cycles=errors.size)
    return reference, feedback


@pytest.mark.parametrize("order", [1, -1])
def test_residual_picks_the_largest_in_both_orders(order):
    tail = np.array([2e-12, -9e-12, 5e-12] * 10)[::order]
    reference, feedback = settled(tail)
    value = lock.residual(reference, feedback, PERIOD, reference[0], reference[-1])
    assert value == pytest.approx(9e-12)


def test_residual_ignores_the_settling_part():
    reference, feedback = settled(np.full(40, 3e-12))
    assert lock.residual(reference, feedback, PERIOD, reference[0], reference[-1]) == pytest.approx(3e-12)


def test_residual_with_a_slip_in_the_tail_fails():
    errors = np.concatenate([np.zeros(60), np.full(30, 3e-12)])
    reference, feedback, _ = clocks(errors=errors, cycles=errors.size)
    feedback = np.delete(feedback, 80)
    assert lock.residual(reference, feedback, PERIOD, reference[0], reference[-1]) == PERIOD / 2


def test_residual_with_too_few_edges_fails():
    reference, feedback, _ = clocks(cycles=20)
    assert lock.residual(reference, feedback, PERIOD, reference[0], reference[-1]) == PERIOD / 2


# ----------------------------------------------------------------------------
# Count and correction on the ten-cycle run
# ----------------------------------------------------------------------------
def test_count_between_feedback_edges():
    _, feedback, oscillator = clocks(ratio=32)
    assert lock.cycle_counts(feedback, oscillator).tolist()[:10] == [32] * 10
    _, feedback, oscillator = clocks(ratio=16)
    assert lock.cycle_counts(feedback, oscillator).tolist()[:10] == [16] * 10


@pytest.mark.parametrize("nudge", [1e-15, -1e-15])
def test_oscillator_edge_on_the_feedback_edge_counts_once(nudge):
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12), delay=0.0)
    assert oscillator[0] == feedback[0]
    figures = lock.ten_cycle_figures(reference, feedback + nudge, oscillator, 32, PERIOD, PERIOD)
    assert figures["count_errors"] == 0
    assert figures["counts"] == [32] * 10


def test_locked_run_with_shrinking_error():
    errors = 50e-12 * 0.9 ** np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures["count_errors"] == 0
    assert figures["correction_pct"] == pytest.approx(100 * (1 - 0.9 ** 10))


def test_growing_error_gives_negative_correction():
    errors = -50e-12 * 1.05 ** np.arange(12)
    reference, feedback, oscillator = clocks(ratio=16, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 16, PERIOD, PERIOD)
    assert figures["count_errors"] == 0
    assert figures["correction_pct"] == pytest.approx(100 * (1 - 1.05 ** 10))


def test_wrong_ratio_is_counted():
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12), delay=3e-12)
    assert lock.ten_cycle_figures(reference, feedback, oscillator, 16, PERIOD, PERIOD)["count_errors"] == 10
    assert lock.ten_cycle_figures(reference, feedback, oscillator, 33, PERIOD, PERIOD)["count_errors"] == 10


def test_one_extra_oscillator_edge():
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12), delay=3e-12)
    oscillator = np.sort(np.append(oscillator, feedback[4] + 1e-12))
    assert lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)["count_errors"] == 1


def test_dead_oscillator_fails():
    reference, feedback, _ = clocks(ratio=32, errors=np.full(12, 50e-12))
    figures = lock.ten_cycle_figures(reference, feedback, [], 32, PERIOD, PERIOD)
    assert figures["count_errors"] == 10


def test_missing_feedback_edges_fail():
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12))
    figures = lock.ten_cycle_figures(reference, feedback[:9], oscillator, 32, PERIOD, PERIOD)
    assert figures == {"count_errors": 10, "correction_pct": 0.0}


def test_missing_reference_edges_fail():
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12))
    figures = lock.ten_cycle_figures(reference[:5], feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures["count_errors"] == 10 and figures["correction_pct"] == 0.0


def test_dropped_feedback_edge_is_a_count_error():
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(14, 50e-12), cycles=14)
    feedback = np.delete(feedback, 5)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures["count_errors"] >= 1


def test_window_without_its_feedback_edge_is_a_count_error_with_right_counts():
    # fb runs 10 % slow with 32 oscillator cycles each: every count is right, but the
    # error walks out of the reference window after five cycles
    errors = 2.0e-9 + 0.1 * PERIOD * np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, 1.1 * PERIOD)
    assert figures["counts"] == [32] * 10
    assert figures["count_errors"] >= 1


def test_no_measurable_error_fails():
    reference, feedback, oscillator = clocks(ratio=32)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures == {"count_errors": 10, "correction_pct": 0.0}


def test_correction_of_either_sign_and_garbage():
    assert lock.correction(50e-12, 20e-12) == pytest.approx(60.0)
    assert lock.correction(-50e-12, -20e-12) == pytest.approx(60.0)
    assert lock.correction(20e-12, 50e-12) == pytest.approx(-150.0)
    with pytest.raises(lock.LockMeasureError):
        lock.correction(0.0, 1e-12)
    with pytest.raises(lock.LockMeasureError):
        lock.correction(np.nan, 1e-12)


def test_overshoot_through_zero_reads_more_than_all_of_the_step():
    assert lock.correction(54e-12, -32e-12) == pytest.approx(100 * 86 / 54)
    assert lock.correction(-54e-12, 32e-12) == pytest.approx(100 * 86 / 54)
    assert lock.correction(54e-12, 32e-12) == pytest.approx(100 * 22 / 54)


# ----------------------------------------------------------------------------
# Drift of the pre-run's feedback period
# ----------------------------------------------------------------------------
FAST = PERIOD / 1.0004          # fb 0.04 % above the reference


def test_drift_sign_follows_the_phase_error():
    assert lock.drift_per_cycle(FAST, PERIOD) == pytest.approx(-PERIOD * 0.0004 / 1.0004)
    assert lock.drift_per_cycle(1.0004 * PERIOD, PERIOD) == pytest.approx(0.0004 * PERIOD)
    reference, _, _ = clocks(errors=np.zeros(3))
    slow = reference[0] + 1.0004 * PERIOD * np.arange(3)
    assert np.all(np.diff(lock.phase_errors(reference, slow, PERIOD)) > 0)


@pytest.mark.parametrize("start", [50e-12, -50e-12])
@pytest.mark.parametrize("feedback_period", [FAST, 2 * PERIOD - FAST])
def test_free_run_without_loop_action_corrects_nothing(start, feedback_period):
    # Every edge lies exactly on the free-running line, so only rounding of
    # edge times near 20 ns (about 1e-24 s against a 50 ps step) is left:
    # 1e-6 % is ten orders above it and far below the 1 % row. Before the
    # drift was taken out, the fast case read 40 %.
    drift = feedback_period - PERIOD
    errors = start + drift * np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, feedback_period)
    assert figures["count_errors"] == 0
    assert figures["correction_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_s"] == pytest.approx(10 * drift)
    assert abs(figures["drift_s"]) == pytest.approx(20e-12, rel=1e-3)


@pytest.mark.parametrize("start", [50e-12, -50e-12])
@pytest.mark.parametrize("feedback_period", [PERIOD, FAST, 2 * PERIOD - FAST])
def test_linear_correction_gives_its_own_share(start, feedback_period):
    # The loop removes 3 ps a cycle toward zero, 30 ps of 50 ps in ten cycles
    pull = -np.sign(start) * 3e-12 * np.arange(12)
    errors = start + pull + (feedback_period - PERIOD) * np.arange(12)
    reference, feedback, oscillator = clocks(ratio=16, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 16, PERIOD, feedback_period)
    assert figures["correction_pct"] == pytest.approx(60.0)
    assert figures["loop_errors"] == pytest.approx((start + pull)[:11].tolist())


@pytest.mark.parametrize("start", [54e-12, -54e-12])
def test_overshoot_in_a_run_reads_more_than_all_of_the_step(start):
    # 86 ps moved in ten cycles, from +54 through zero to -32 ps
    errors = start * (1 - 86 / 54 * np.arange(12) / 10)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures["correction_pct"] == pytest.approx(100 * 86 / 54)
    assert figures["correction_pct"] > 100


def test_drift_taken_the_wrong_way_would_show():
    # The same run judged with the fast and the slow pre-run period must differ by
    # twice the drift: 40 % of the step each way
    errors = 50e-12 + (FAST - PERIOD) * np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    right = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, FAST)["correction_pct"]
    wrong = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, 2 * PERIOD - FAST)["correction_pct"]
    assert right == pytest.approx(0.0, abs=1e-6)
    assert wrong == pytest.approx(80.0, rel=1e-3)


def test_missing_last_edge_gives_the_failing_correction():
    errors = 50e-12 + (FAST - PERIOD) * np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    feedback = np.delete(feedback, 10)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, FAST)
    assert figures["correction_pct"] == 0.0
    assert figures["count_errors"] >= 1


@pytest.mark.parametrize("feedback_period", [0.0, -PERIOD, np.nan, "fast", None])
def test_garbled_feedback_period_raises(feedback_period):
    reference, feedback, oscillator = clocks(ratio=32, errors=np.full(12, 50e-12), delay=3e-12)
    with pytest.raises(lock.LockMeasureError):
        lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, feedback_period)
    with pytest.raises(lock.LockMeasureError):
        lock.loop_correction([50e-12, 40e-12], feedback_period, PERIOD)


def test_loop_correction_of_a_model_run():
    errors = 50e-12 + (np.array([0.0, -1.0, -2.0]) * 5e-12) + (FAST - PERIOD) * np.arange(3)
    assert lock.loop_correction(errors, FAST, PERIOD) == pytest.approx(20.0)
    with pytest.raises(lock.LockMeasureError):
        lock.loop_correction([50e-12], FAST, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.loop_correction([50e-12, np.nan], FAST, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.loop_correction([[50e-12, 40e-12]], FAST, PERIOD)


# ----------------------------------------------------------------------------
# Lock time of the settling run
# ----------------------------------------------------------------------------
def test_lock_time_is_the_first_edge_of_the_kept_band():
    errors = np.concatenate([[-1e-9, -300e-12, 60e-12, -25e-12, 12e-12], np.full(20, 4e-12)])
    reference, feedback, _ = clocks(errors=errors, cycles=errors.size)
    assert lock.lock_time(reference, feedback, PERIOD, 20e-12) == pytest.approx(reference[4])
    assert lock.lock_time(reference, feedback, PERIOD, 40e-12) == pytest.approx(reference[3])


def test_lock_time_of_a_run_ending_outside_the_band_is_infinite():
    errors = np.concatenate([np.full(10, 4e-12), [30e-12]])
    reference, feedback, _ = clocks(errors=errors, cycles=errors.size)
    assert lock.lock_time(reference, feedback, PERIOD, 20e-12) == np.inf


def test_lock_time_counts_a_slip_as_outside():
    reference, feedback, _ = clocks(errors=np.full(20, 4e-12), cycles=20)
    feedback = np.delete(feedback, 12)
    assert lock.lock_time(reference, feedback, PERIOD, 20e-12) == pytest.approx(reference[13])


@pytest.mark.parametrize("band", [0.0, -1e-12])
def test_lock_time_needs_a_band(band):
    reference, feedback, _ = clocks(errors=np.full(5, 4e-12), cycles=5)
    with pytest.raises(lock.LockMeasureError):
        lock.lock_time(reference, feedback, PERIOD, band)


# ----------------------------------------------------------------------------
# Pre-run: feedback period, pin delay and reference placement
# ----------------------------------------------------------------------------
def test_feedback_period_is_the_median_spacing():
    feedback = 9e-9 + 5.01e-9 * np.arange(6)
    assert lock.feedback_period(feedback, 10e-9, 40e-9) == pytest.approx(5.01e-9)


def test_feedback_period_with_too_few_edges_fails():
    with pytest.raises(lock.LockMeasureError):
        lock.feedback_period([20e-9, 25e-9], 10e-9, 40e-9)
    with pytest.raises(lock.LockMeasureError):
        lock.feedback_period([], 10e-9, 40e-9)
    with pytest.raises(lock.LockMeasureError):
        lock.feedback_period([25e-9, 20e-9, 30e-9], 10e-9, 40e-9)


def test_pin_lag_of_a_late_pin():
    source = 1.25e-9 + PERIOD * np.arange(5)
    assert lock.pin_lag(source, source + 21e-12, PERIOD) == pytest.approx(21e-12)


def test_pin_lag_with_swapped_edges_or_no_pin_fails():
    source = 1.25e-9 + PERIOD * np.arange(5)
    with pytest.raises(lock.LockMeasureError):
        lock.pin_lag(source + 21e-12, source, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.pin_lag(source, [], PERIOD)


@pytest.mark.parametrize("spacing", [4.98e-9, 5.02e-9])
def test_switch_point_lies_midway_after_hold(spacing):
    feedback = 12.3e-9 + spacing * np.arange(4)
    # hold 1 ns after the last edge: the midpoint of the coming period
    found = lock.switch_point(feedback, feedback[-1] + 1e-9, PERIOD)
    assert found["time"] == pytest.approx(feedback[-1] + spacing / 2)
    assert found["target"] == pytest.approx(feedback[-1] + spacing)
    # hold past the midpoint: the midpoint of the period after
    later = lock.switch_point(feedback, feedback[-1] + 3e-9, PERIOD)
    assert later["time"] == pytest.approx(feedback[-1] + 1.5 * spacing)
    assert later["target"] == pytest.approx(feedback[-1] + 2 * spacing)
    assert later["time"] > feedback[-1] + 3e-9


def test_switch_point_with_a_halved_or_dead_feedback_fails():
    with pytest.raises(lock.LockMeasureError):
        lock.switch_point(12.3e-9 + 10e-9 * np.arange(3), 31e-9, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.switch_point([12.3e-9], 31e-9, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.switch_point(12.3e-9 + 2.5e-9 * np.arange(8), 31e-9, PERIOD)
    with pytest.raises(lock.LockMeasureError):
        lock.switch_point([], 31e-9, PERIOD)


def test_ten_cycle_figures_keep_every_error():
    errors = 50e-12 * 0.9 ** np.arange(12)
    reference, feedback, oscillator = clocks(ratio=32, errors=errors, delay=3e-12)
    figures = lock.ten_cycle_figures(reference, feedback, oscillator, 32, PERIOD, PERIOD)
    assert figures["errors"] == pytest.approx(errors[:11].tolist())


# ----------------------------------------------------------------------------
# Model against a run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_disagreement_is_the_largest_difference_in_both_orders(order):
    run = np.array([50e-12, 40e-12, 30e-12, 25e-12])[::order]
    model = run + np.array([1e-12, -6e-12, 2e-12, 0.0])[::order]
    assert lock.disagreement_pct(model, run, 25e-12) == pytest.approx(24.0)


def test_disagreement_ignores_extra_model_edges():
    run = np.array([50e-12, 40e-12, 30e-12])
    model = np.append(run + 1e-12, 1e-9)
    assert lock.disagreement_pct(model, run, 50e-12) == pytest.approx(2.0)


@pytest.mark.parametrize("case", ["short", "nan", "scale", "text"])
def test_disagreement_without_a_comparison_fails(case):
    run, model, scale = np.array([50e-12, 40e-12, 30e-12]), np.array([50e-12, 41e-12, 30e-12]), 20e-12
    if case == "short":
        model = model[:2]
    elif case == "nan":
        run[1] = np.nan
    elif case == "scale":
        scale = 0.0
    else:
        model = ["a", "b", "c"]
    with pytest.raises(lock.LockMeasureError):
        lock.disagreement_pct(model, run, scale)


# ----------------------------------------------------------------------------
# Settled feedback period of the pre-run
# ----------------------------------------------------------------------------
def creeping_edges(limit, first_excess, ratio, count=6, start=8e-9):
    """Edges whose spacing is limit plus an excess that shrinks by ratio each period."""
    spacing = limit + first_excess * ratio ** np.arange(count - 1)
    return start + np.concatenate([[0.0], np.cumsum(spacing)])


@pytest.mark.parametrize("excess", [3e-12, -3e-12])
@pytest.mark.parametrize("ratio", [0.3, 0.7])
def test_settled_period_of_a_decaying_creep(excess, ratio):
    edges = creeping_edges(PERIOD, excess, ratio)
    settled = lock.settled_period(edges, 0.0, 1.0)
    assert settled == pytest.approx(PERIOD, abs=1e-16)
    # The last spacing alone still carries part of the creep
    assert abs(np.diff(edges)[-1] - PERIOD) > 1e-14


def test_settled_period_of_a_steady_clock_is_its_period():
    edges = 8e-9 + FAST * np.arange(6)
    assert lock.settled_period(edges, 0.0, 1.0) == pytest.approx(FAST, rel=1e-12)


@pytest.mark.parametrize("spacing", [[5.0, 5.002, 5.001], [5.002, 5.000, 5.003], [5.001, 5.002, 5.004]])
def test_settled_period_of_ragged_or_growing_steps_is_the_median(spacing):
    edges = 8e-9 + np.concatenate([[0.0], np.cumsum(np.array(spacing) * 1e-9)])
    assert lock.settled_period(edges, 0.0, 1.0) == pytest.approx(np.median(spacing) * 1e-9, rel=1e-12)


@pytest.mark.parametrize("case", ["three edges", "window", "garbled"])
def test_settled_period_without_enough_edges_raises(case):
    edges = creeping_edges(PERIOD, 3e-12, 0.5)
    start, stop = 0.0, 1.0
    if case == "three edges":
        edges = edges[:3]
    elif case == "window":
        start = edges[3]
    else:
        edges = np.array([8e-9, np.nan, 18e-9, 23e-9])
    with pytest.raises(lock.LockMeasureError):
        lock.settled_period(edges, start, stop)
