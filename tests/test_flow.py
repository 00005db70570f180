# ============================================================================
# tests/test_flow.py   flow bench reports and refusals
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("flow_bench", ROOT / "flow" / "bench.py")


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
def test_route_log_gives_the_last_count():
    # Two violations stood after the fourth iteration, and the fifth cleared them.
    assert bench.parse_route_log(case("flow_route.log")) == 0


def test_route_log_stopped_early_gives_its_count():
    text = case("flow_route.log")
    stopped = text[:text.index("Start 4th")]
    assert bench.parse_route_log(stopped) == 2


def test_route_log_without_count_fails():
    with pytest.raises(bench.FlowError, match="no violation count"):
        bench.parse_route_log("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_drc_report_counts_violations():
    assert bench.parse_drc_report(case("flow_route_drc.rpt")) == 2
    assert bench.parse_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(bench.FlowError, match="unparsed line"):
        bench.parse_drc_report(case("flow_route_drc.rpt").replace("bbox = (321.6800", "bbox (321.6800", 1))


def test_route_log_and_report_must_agree():
    assert bench.route_violations(case("flow_route.log"), "") == 0
    with pytest.raises(bench.FlowError, match="logged 0 violations and its report lists 2"):
        bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


# ----------------------------------------------------------------------------
# Delay cells and antennas
# ----------------------------------------------------------------------------
def test_extract_log_holds_both_delay_cells():
    names = bench.parse_delay_cells(case("flow_extract.log"))
    assert "window.ref_delay" in names and "window.fb_delay" in names
    bench.check_delay_cells(names)


def test_hold_buffers_do_not_stand_in_for_a_delay_cell():
    # The repair uses the same master for hold buffers, so the cells are found by name.
    text = case("flow_extract.log").replace("delay_cell window.fb_delay\n", "delay_cell hold900\n")
    with pytest.raises(bench.FlowError, match="lacks the delay cell window.fb_delay"):
        bench.check_delay_cells(bench.parse_delay_cells(text))


def test_no_delay_cell_fails():
    with pytest.raises(bench.FlowError, match="window.ref_delay, window.fb_delay"):
        bench.check_delay_cells(bench.parse_delay_cells("[INFO ANT-0002] Found 0 net violations.\n"))


def test_antennas_clean_and_violating():
    assert bench.parse_antennas(case("flow_extract.log")) == 0
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert bench.parse_antennas(text) == 3


def test_antenna_counts_missing_or_inconsistent_fail():
    with pytest.raises(bench.FlowError, match="no single net and pin count"):
        bench.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(bench.FlowError, match="0 nets but 2 pins"):
        bench.parse_antennas("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def test_timing_gives_setup_then_hold():
    assert bench.parse_timing(case("flow_timing_slow.log")) == (0.5812, 0.2649)


def test_timing_sides_in_either_order():
    text = "check_setup begin\ncheck_setup end\n"
    assert bench.parse_timing(text + "worst slack max 0.4552\nworst slack min -0.0310\n") == (0.4552, -0.031)
    assert bench.parse_timing(text + "worst slack min 0.4552\nworst slack max -0.0310\n") == (-0.031, 0.4552)


def test_timing_with_constraint_complaint_fails():
    text = case("flow_timing_slow.log").replace(
        "check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end")
    with pytest.raises(bench.FlowError, match="unconstrained endpoints"):
        bench.parse_timing(text)


def test_timing_without_paths_or_figures_fails():
    text = "check_setup begin\ncheck_setup end\n"
    with pytest.raises(bench.FlowError, match="times no path"):
        bench.parse_timing(text + "worst slack max 1e+30\nworst slack min 0.1\n")
    with pytest.raises(bench.FlowError, match="no single min slack"):
        bench.parse_timing(text + "worst slack max 0.2\n")
    with pytest.raises(bench.FlowError, match="times no path"):
        bench.parse_timing(text + "worst slack max 0.2\nworst slack min INF\n")
    with pytest.raises(bench.FlowError, match="not a number"):
        bench.parse_timing(text + "worst slack max 0.2\nworst slack min 0.1ns\n")
    with pytest.raises(bench.FlowError, match="no constraint check"):
        bench.parse_timing("worst slack max 0.2\nworst slack min 0.1\n")


def test_session_warning_fails():
    bench.check_session(case("flow_timing_slow.log"), "timing_slow.log")
    with pytest.raises(bench.FlowError, match="STA-0391"):
        bench.check_session("[WARNING STA-0391] get_pins window.ref_delay/X not found.\n", "timing_slow.log")


# ----------------------------------------------------------------------------
# Refusals of the whole bench
# ----------------------------------------------------------------------------
def test_bench_without_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "config.mk is missing" in err


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    platform = tmp_path / "flow" / "platforms" / "ihp-sg13g2"
    platform.mkdir(parents=True)
    (platform / "config.mk").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "run.sh failed" in err


def test_missing_routed_design_fails(tmp_path):
    with pytest.raises(bench.FlowError, match="5_route.odb is missing"):
        bench.measure(tmp_path, tmp_path)
