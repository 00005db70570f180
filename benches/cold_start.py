#!/usr/bin/env python3
# ============================================================================
# benches/cold_start.py   cold start time of the logic on its plant
# ============================================================================
"""Cold start of the logic around its behavioural plant, from one corner's fit.

The time runs from enable (en_bias rising after the reset release) until the
detector's phase error, each feedback rising edge less the nearest reference
rising edge, comes within TOLERANCE and stays there to the end of the run,
which must go on for at least HOLD after it. The logic is built with the
delay cell at its typical Liberty delay.

The plant (tb/plant.py) advances model/loop.py between the logic's events,
from the same fit as the loop benches' model.
"""
import argparse
import json
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from plant import Fit, FitError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SOURCES   = ["rtl/synchroniser.sv", "rtl/registers.sv", "rtl/fb_counter.sv", "rtl/phase_window.sv",
             "rtl/lock_detector.sv", "rtl/band_search.sv", "rtl/sequencer.sv", "rtl/pll_logic.sv",
             "tb/cells.v"]
TOP       = "pll_logic"
DELAY_PS  = 460
SEED      = 1
MINUTES   = 5
TOLERANCE = 20e-12
HOLD      = 2e-6
CASES     = {"nominal": "cold_start_us", "retry": "cold_start_retry_us"}


class ColdStartError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Timing from the edge lists
# ----------------------------------------------------------------------------
def phase_errors(reference, feedback):
    """(time, error) of every feedback rising edge against the nearest reference rising edge, in seconds."""
    reference = sorted(reference)
    if len(reference) < 2:
        raise ColdStartError("fewer than two reference edges")
    errors = []
    index = 0
    for edge in sorted(feedback):
        while index + 1 < len(reference) and abs(reference[index + 1] - edge) <= abs(reference[index] - edge):
            index += 1
        errors.append((edge, edge - reference[index]))
    return errors


def settle_time(enable, reference, feedback, tolerance=TOLERANCE, hold=HOLD):
    """Seconds from enable until the phase error stays within tolerance, with hold seconds of edges after."""
    if not feedback:
        raise ColdStartError("no feedback edge")
    errors = phase_errors(reference, feedback)
    period = min(b - a for a, b in zip(sorted(reference), sorted(reference)[1:]))
    end = max(reference)
    if end - errors[-1][0] > 1.5 * period:
        raise ColdStartError(f"feedback edges stop {(end - errors[-1][0]) * 1e6:.3f} us before the run ends")

    # The settled stretch starts after the last edge out of tolerance or
    # after the last gap in the feedback edges.
    start = None
    for (before, _), (edge, error) in zip([(None, None)] + errors[:-1], errors):
        gap = before is not None and edge - before > 1.5 * period
        if abs(error) > tolerance or gap:
            start = None
        if abs(error) <= tolerance and start is None:
            start = edge
    if start is None:
        raise ColdStartError("the phase error is out of tolerance at the last edge")
    if errors[-1][0] - start < hold:
        raise ColdStartError(f"the phase error settles {(errors[-1][0] - start) * 1e6:.3f} us before the run ends, "
                             f"less than {hold * 1e6:.1f} us")
    if start < enable:
        raise ColdStartError("the phase error settles before enable")
    return start - enable


def read_edges(path):
    """Enable time and edge lists of one run, in seconds."""
    try:
        record = json.loads(Path(path).read_text())
        enable = float(record["enable_ps"]) * 1e-12
        reference = [float(t) * 1e-12 for t in record["ref_rises_ps"]]
        feedback = [float(t) * 1e-12 for t in record["fb_rises_ps"]]
    except OSError:
        raise ColdStartError(f"edge list {path} is missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ColdStartError(f"edge list {path} is unreadable: {error}") from None
    return enable, reference, feedback


# ----------------------------------------------------------------------------
# cocotb run
# ----------------------------------------------------------------------------
def failures(text):
    """Names of failed cases in a cocotb results file; garbled or empty input raises."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ColdStartError(f"results file unreadable: {error}") from None
    cases = list(tree.iter("testcase"))
    if not cases:
        raise ColdStartError("no case was executed")
    return [case.get("name") for case in cases
            if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]


def simulate(fit_path, where):
    results = where / "results.xml"
    results.unlink(missing_ok=True)
    for name in CASES:
        (where / f"edges_{name}.json").unlink(missing_ok=True)
    script = f"""
from cocotb_tools.runner import get_runner
runner = get_runner("icarus")
runner.build(sources={[str(ROOT / name) for name in SOURCES]!r}, includes=[{str(ROOT / "rtl")!r}],
             hdl_toplevel={TOP!r}, build_dir={str(where / "sim")!r}, timescale=("1ps", "1fs"),
             defines={{"DELAY_PS": {DELAY_PS}}}, build_args=["-g2012"], always=True)
runner.test(hdl_toplevel={TOP!r}, test_module="test_cold_start", test_dir={str(ROOT / "tb")!r},
            build_dir={str(where / "sim")!r}, results_xml={str(results)!r}, seed={SEED},
            extra_env={{"COLD_FIT": {str(Path(fit_path).resolve())!r}, "COLD_OUT": {str(where)!r}}})
"""
    log = where / "cold_start.log"
    try:
        done = subprocess.run([sys.executable, "-c", script], cwd=where, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ColdStartError(f"the cocotb run passed {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if not results.is_file():
        raise ColdStartError(f"the cocotb run left no results (exit {done.returncode}); see {log}")
    failed = failures(results.read_text())
    if failed:
        raise ColdStartError(f"cases {', '.join(failed)} failed; see {log}")


def phases(path):
    """Bias wait and search time of one run, in us: enable to search start, and search start to end."""
    try:
        record = json.loads(Path(path).read_text())
        enable = float(record["enable_ps"])
        began, ended = (float(value) for value in record["search_ps"])
    except OSError:
        raise ColdStartError(f"edge list {path} is missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ColdStartError(f"edge list {path} has no search times: {error}") from None
    if not enable <= began < ended:
        raise ColdStartError(f"{path}: enable {enable} ps, search {began} to {ended} ps are out of order")
    return {"cold_start_bias_us": (began - enable) * 1e-6, "cold_start_search_us": (ended - began) * 1e-6}


def cold_start(fit_path, where):
    """{"cold_start_us": T, "cold_start_retry_us": T2, and the nominal run's bias wait and search} of one corner's fit."""
    try:
        Fit.read(fit_path)
    except FitError as error:
        raise ColdStartError(str(error)) from None
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    simulate(fit_path, where)
    figures = {figure: settle_time(*read_edges(where / f"edges_{name}.json")) * 1e6 for name, figure in CASES.items()}
    return figures | phases(where / "edges_nominal.json")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="cold start time of the logic on its plant")
    parser.add_argument("fit", type=Path, help="fit.json of one corner")
    parser.add_argument("--where", type=Path, help="run folder (a new temporary folder by default)")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        if arguments.where:
            figures = cold_start(arguments.fit, arguments.where)
        else:
            with tempfile.TemporaryDirectory(prefix="cold_start_") as where:
                figures = cold_start(arguments.fit, where)
    except ColdStartError as error:
        print(f"cold start: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"# {arguments.fit}, {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
