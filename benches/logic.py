#!/usr/bin/env python3
# ============================================================================
# benches/logic.py   logic cases around the plant, and the reset test
# ============================================================================
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from plant import Fit, FitError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNERS   = ("tt", "ss", "ff")
SOURCES   = ["rtl/synchroniser.sv", "rtl/registers.sv", "rtl/fb_counter.sv", "rtl/phase_window.sv",
             "rtl/lock_detector.sv", "rtl/band_search.sv", "rtl/sequencer.sv", "rtl/pll_logic.sv",
             "tb/cells.v"]
TOP       = "pll_logic"
SEED      = 1
# A guard against a hung run only, inside the bench's 45 minutes in the signoff
# configuration: both cocotb runs took 12 wall minutes of the 20 first set here
# in a clean-clone CI run (commit ebbd76f), beside seven other benches
MINUTES   = 40

# Liberty rise delay of the window's delay cell, ps (0.1 ns slew, 23 fF)
DELAYS    = {"fast": 290, "slow": 710}


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def check_fits(folder):
    for corner in CORNERS:
        try:
            Fit.load(corner, folder)
        except FitError as error:
            raise LogicError(str(error)) from None


def check_trim_table(where, source=ROOT / "model" / "trim_table.json", header=ROOT / "rtl" / "trim_table.svh"):
    """The committed header must be what its generator makes of the model's table."""
    if not header.is_file():
        raise LogicError(f"{header} is missing: run rtl/trim_table.py")
    fresh = where / "trim_table.svh"
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "trim_table.py"), "--source", str(source),
                           "--target", str(fresh)], capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(done.stderr.strip() or "rtl/trim_table.py failed")
    def table(text):
        return [line for line in text.splitlines() if not line.startswith("//")]

    # The first line names the run that made the table; only the trims must agree.
    if table(fresh.read_text()) != table(header.read_text()):
        raise LogicError(f"{header} differs from what rtl/trim_table.py makes of {source}")


def folder():
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    where.mkdir(parents=True, exist_ok=True)
    return where


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def parse_results(text):
    """[(case, passed)] from a cocotb results file; garbled or empty input raises."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LogicError(f"results file unreadable: {error}") from None
    cases = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError("results file holds a case without a name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((name, not failed))
    if not cases:
        raise LogicError("no case was executed")
    return cases


def parse_reset(text):
    """Unknown output bits printed by the reset test; a run that checked nothing raises."""
    checked = re.search(r"^checked_edges = (\d+)$", text, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", text, re.M)
    if not checked or not unknown:
        raise LogicError("the reset test printed no result")
    if int(checked.group(1)) == 0:
        raise LogicError("the reset test checked no edge")
    return int(unknown.group(1))


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------
def run(command, log, where):
    try:
        done = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {MINUTES} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command[:2]))} failed with exit {done.returncode}; see {log}")
    return done.stdout


def reset_test(where, root=ROOT):
    image = where / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-I", str(root / "rtl"), "-s", "reset_test",
         *[str(root / name) for name in SOURCES], str(root / "tb" / "reset_test.sv")],
        where / "reset_compile.log", where)
    return parse_reset(run(["vvp", "-n", str(image)], where / "reset_test.log", where))


def cocotb_script(where, fits, delay_ps, results):
    build = where / f"sim_{delay_ps}ps"
    return f"""
import sys
from cocotb_tools.runner import get_runner
runner = get_runner("icarus")
runner.build(sources={[str(ROOT / name) for name in SOURCES]!r}, includes=[{str(ROOT / "rtl")!r}],
             hdl_toplevel={TOP!r}, build_dir={str(build)!r}, timescale=("1ps", "1fs"),
             defines={{"DELAY_PS": {delay_ps}}}, build_args=["-g2012"], always=True)
runner.test(hdl_toplevel={TOP!r}, test_module="test_logic", test_dir={str(ROOT / "tb")!r},
            build_dir={str(build)!r}, results_xml={str(results)!r}, seed={SEED},
            extra_env={{"LOGIC_FITS": {str(fits)!r}, "LOGIC_CORNERS": {" ".join(CORNERS)!r}}})
"""


def cocotb_cases(where, fits, delays=DELAYS):
    """Every case once per delay of the window's cells, the builds side by side."""
    runs = {}
    for label, delay_ps in delays.items():
        results = where / f"results_{label}.xml"
        results.unlink(missing_ok=True)
        log = open(where / f"cocotb_{label}.log", "w")
        process = subprocess.Popen([sys.executable, "-c", cocotb_script(where, fits, delay_ps, results)],
                                   cwd=where, stdout=log, stderr=subprocess.STDOUT, text=True)
        runs[label] = (process, results, log)
    cases = []
    deadline = time.monotonic() + MINUTES * 60
    try:
        for label, (process, results, log) in runs.items():
            try:
                code = process.wait(timeout=max(deadline - time.monotonic(), 0))
            except subprocess.TimeoutExpired:
                raise LogicError(f"the cocotb run at the {label} delay passed {MINUTES} minutes") from None
            if not results.is_file():
                raise LogicError(f"the cocotb run at the {label} delay left no results (exit {code}); "
                                 f"see {log.name}")
            cases += [(f"{label}:{name}", passed) for name, passed in parse_results(results.read_text())]
    finally:
        for process, _, log in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return cases


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    fits = Path(os.environ.get("LOGIC_FITS", ROOT / "tb" / "fits"))
    where = folder()
    try:
        check_fits(fits)
        check_trim_table(where)
        unknown = reset_test(where)
        cases = cocotb_cases(where, fits)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    missed = [name for name, passed in cases if not passed]
    for name in missed:
        print(f"# missed case: {name}")
    print(f"# cases run: {len(cases)}")
    print(f"failures = {len(missed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
