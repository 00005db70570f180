# ============================================================================
# tests/test_cold_start.py   cold start timing from edge lists
# ============================================================================
import importlib.util
import json
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("cold_start", ROOT / "benches" / "cold_start.py")
cold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cold)

PERIOD = 5e-9


def edges(errors, start=0.0):
    """Reference and feedback rising edges, the feedback one errors[k] after reference edge k."""
    reference = [start + k * PERIOD for k in range(len(errors))]
    feedback = [t + e for t, e in zip(reference, errors) if e is not None]
    return reference, feedback


def settling(first_good, cycles=1000, error=300e-12):
    """Errors out of tolerance before edge first_good, then within it."""
    return [error if k < first_good else 5e-12 * (-1) ** k for k in range(cycles)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_settles_at_the_first_edge_of_the_last_stretch():
    reference, feedback = edges(settling(400))
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(400 * PERIOD + 5e-12, abs=1e-15)
    assert cold.settle_time(100e-9, reference, feedback) == pytest.approx(400 * PERIOD + 5e-12 - 100e-9, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_and_early_feedback_count_alike(sign):
    reference, feedback = edges(settling(300, error=sign * 25e-12))
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(300 * PERIOD + 5e-12, abs=1e-15)


def test_tolerance_bounds_the_error_both_ways():
    errors = [19e-12 if k % 2 else -19e-12 for k in range(2000)]
    reference, feedback = edges(errors, start=100e-9)
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(100e-9 - 19e-12, abs=1e-15)
    errors[600] = 21e-12
    reference, feedback = edges(errors)
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(601 * PERIOD + 19e-12, abs=1e-15)
    errors[600] = -21e-12
    reference, feedback = edges(errors)
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(601 * PERIOD + 19e-12, abs=1e-15)


def test_error_is_taken_against_the_nearest_reference_edge():
    # fb 1 ns before the next reference edge is 1 ns early, not 4 ns late
    assert cold.phase_errors([0.0, 5e-9, 10e-9], [4e-9])[0][1] == pytest.approx(-1e-9)
    assert cold.phase_errors([0.0, 5e-9, 10e-9], [6e-9])[0][1] == pytest.approx(1e-9)


# ----------------------------------------------------------------------------
# Runs that never settle, leave again or lose their edges
# ----------------------------------------------------------------------------
def test_run_that_never_settles_fails():
    reference, feedback = edges([100e-12] * 1000)
    with pytest.raises(cold.ColdStartError, match="out of tolerance"):
        cold.settle_time(0.0, reference, feedback)


def test_run_that_settles_and_leaves_again_is_timed_from_the_return():
    errors = settling(200)
    errors[500:520] = [60e-12] * 20
    reference, feedback = edges(errors)
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(520 * PERIOD + 5e-12, abs=1e-15)


def test_run_that_leaves_near_its_end_fails():
    errors = settling(200)
    errors[900] = 60e-12
    reference, feedback = edges(errors)
    with pytest.raises(cold.ColdStartError, match="before the run ends"):
        cold.settle_time(0.0, reference, feedback)


def test_settling_shorter_than_the_hold_fails():
    reference, feedback = edges(settling(700))
    with pytest.raises(cold.ColdStartError, match="less than 2.0 us"):
        cold.settle_time(0.0, reference, feedback)


def test_gap_in_the_feedback_restarts_the_stretch():
    errors = settling(100)
    errors[300] = None
    reference, feedback = edges(errors)
    assert cold.settle_time(0.0, reference, feedback) == pytest.approx(301 * PERIOD - 5e-12, abs=1e-15)


def test_feedback_that_stops_before_the_end_fails():
    errors = settling(100)
    errors[-10:] = [None] * 10
    reference, feedback = edges(errors)
    with pytest.raises(cold.ColdStartError, match="stop"):
        cold.settle_time(0.0, reference, feedback)


@pytest.mark.parametrize("reference, feedback", [([0.0, 5e-9], []), ([0.0], [1e-12])])
def test_missing_edges_fail(reference, feedback):
    with pytest.raises(cold.ColdStartError):
        cold.settle_time(0.0, reference, feedback)


# ----------------------------------------------------------------------------
# Edge files, results and fits
# ----------------------------------------------------------------------------
def test_edge_file_reads_in_seconds(tmp_path):
    path = tmp_path / "edges.json"
    path.write_text(json.dumps({"enable_ps": 1000, "ref_rises_ps": [0, 5000], "fb_rises_ps": [5010]}))
    assert cold.read_edges(path) == (pytest.approx(1e-9), [0.0, pytest.approx(5e-9)], [pytest.approx(5.01e-9)])


@pytest.mark.parametrize("text", [None, "", "{\"enable_ps\": 0}", "{\"enable_ps\": 0, \"ref_rises_ps\": [0], "
                                  "\"fb_rises_ps\": [\"x\"]}"])
def test_missing_or_garbled_edge_file_fails(tmp_path, text):
    path = tmp_path / "edges.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cold.ColdStartError):
        cold.read_edges(path)


def test_failed_or_empty_results_fail():
    good = "<testsuites><testsuite><testcase name='nominal' /></testsuite></testsuites>"
    bad = "<testsuites><testsuite><testcase name='nominal' /><testcase name='one_retry'><failure /></testcase>" \
          "</testsuite></testsuites>"
    assert cold.failures(good) == []
    assert cold.failures(bad) == ["one_retry"]
    with pytest.raises(cold.ColdStartError, match="no case"):
        cold.failures("<testsuites />")
    with pytest.raises(cold.ColdStartError, match="unreadable"):
        cold.failures(bad[:40])


def test_fit_that_cannot_load_fails_before_any_run(tmp_path):
    with pytest.raises(cold.ColdStartError, match="missing"):
        cold.cold_start(tmp_path / "absent.json", tmp_path)
    garbled = tmp_path / "fit.json"
    garbled.write_text("{\"corner\": \"tt\"")
    with pytest.raises(cold.ColdStartError):
        cold.cold_start(garbled, tmp_path)
    assert not (tmp_path / "sim").exists()


def test_command_prints_no_figure_on_a_bad_fit(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cold_start.py", str(tmp_path / "absent.json"), "--where", str(tmp_path)])
    assert cold.main() == 1
    assert "cold_start_us" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Bias wait and search time of a run
# ----------------------------------------------------------------------------
def write_record(path, **record):
    path.write_text(json.dumps(record))
    return path


def test_phases_of_a_run(tmp_path):
    path = write_record(tmp_path / "edges.json", enable_ps=1000.0, search_ps=[1001000.0, 3501000.0])
    found = cold.phases(path)
    assert found["cold_start_bias_us"] == pytest.approx(1.0)
    assert found["cold_start_search_us"] == pytest.approx(2.5)


def test_phases_out_of_order_fail(tmp_path):
    path = write_record(tmp_path / "edges.json", enable_ps=1000.0, search_ps=[3501000.0, 1001000.0])
    with pytest.raises(cold.ColdStartError, match="out of order"):
        cold.phases(path)


def test_phases_without_search_times_fail(tmp_path):
    with pytest.raises(cold.ColdStartError, match="no search"):
        cold.phases(write_record(tmp_path / "edges.json", enable_ps=1000.0))
    with pytest.raises(cold.ColdStartError, match="missing"):
        cold.phases(tmp_path / "absent.json")
