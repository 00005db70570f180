#!/usr/bin/env python3
# ============================================================================
# flow/bench.py   routed logic: violations, delay cells and slack
# ============================================================================
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNERS      = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DELAY_CELLS  = ("window.ref_delay", "window.fb_delay")
DESIGN       = "results/ihp-sg13g2/pll_logic/base"
FLOW_MINUTES = 25
STEP_MINUTES = 5
THREADS      = 2


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def parse_route_log(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    return int(counts[-1])


DRC_LINES = (re.compile(r"^violation type: \S.*$"),
             re.compile(r"^\s+srcs:.*$"),
             re.compile(r"^\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$"))


def parse_drc_report(text):
    """Violations listed in the detailed router's last report; any other line raises."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise FlowError(f"unparsed line in the route DRC report: {line.strip()!r}")
        count += line.startswith("violation type:")
    return count


def route_violations(log_text, report_text):
    logged = parse_route_log(log_text)
    listed = parse_drc_report(report_text)
    if logged != listed:
        raise FlowError(f"the router logged {logged} violations and its report lists {listed}")
    return logged


def parse_antennas(text):
    """Violating nets from check_antennas; pins without nets, or nets without pins, raise."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas printed no single net and pin count")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"check_antennas found {nets} nets but {pins} pins")
    return nets


def parse_delay_cells(text):
    """Instances of the kit delay cell listed from the routed database."""
    return re.findall(r"^delay_cell (\S+)$", text, re.M)


def check_delay_cells(names):
    missing = [name for name in DELAY_CELLS if name not in names]
    if missing:
        raise FlowError(f"the routed design lacks the delay cell {', '.join(missing)}")


def parse_timing(text):
    """(setup, hold) worst slack in ns; a complaint of check_setup or a missing figure raises."""
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not block:
        raise FlowError("the timing session printed no constraint check")
    if block.group(1).strip():
        raise FlowError(f"check_setup: {block.group(1).strip().splitlines()[0]}")
    slack = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing session printed no single {side} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{side} slack {found[0]!r} is not a number") from None
        if abs(value) > 1e3:
            raise FlowError(f"{side} slack {found[0]} times no path")
        slack[side] = value
    return slack["max"], slack["min"]


def check_session(text, name):
    for line in text.splitlines():
        if re.match(r"^(\[WARNING|\[ERROR|Error:)", line):
            raise FlowError(f"{name}: {line.strip()}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, minutes, env=None):
    try:
        done = subprocess.run([str(part) for part in command], cwd=log.parent, capture_output=True, text=True,
                              timeout=minutes * 60, env=env)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(command[0]).name} ran past {minutes} minutes") from None
    except OSError as error:
        raise FlowError(f"{command[0]} can't run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with exit {done.returncode}; see {log}")
    return done.stdout + done.stderr


def openroad(script, log, **settings):
    env = dict(os.environ, **{name: str(value) for name, value in settings.items()})
    text = run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", script], log, STEP_MINUTES, env)
    check_session(text, log.name)
    return text


def need(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    return need(Path(home) / "platforms" / "ihp-sg13g2" / "config.mk").parent


def measure(where, kit):
    results = where / DESIGN
    logs    = where / DESIGN.replace("results", "logs", 1)
    reports = where / DESIGN.replace("results", "reports", 1)
    odb     = need(results / "5_route.odb")

    figures = {"route_violations": route_violations(need(logs / "5_2_route.log").read_text(),
                                                    need(reports / "5_route_drc.rpt").read_text())}

    spef = where / "5_route.spef"
    text = openroad(FLOW / "extract.tcl", where / "extract.log", ROUTED_ODB=odb, ROUTED_SPEF=spef,
                    ANTENNA_REPORT=where / "antennas.rpt", RCX_RULES=need(kit / "rcx_patterns.rules"))
    check_delay_cells(parse_delay_cells(text))
    figures["antenna_violations"] = parse_antennas(text)
    need(spef)

    for corner, liberty in CORNERS.items():
        text = openroad(FLOW / "timing.tcl", where / f"timing_{corner}.log", ROUTED_ODB=odb, ROUTED_SPEF=spef,
                        CORNER_LIBERTY=need(kit / "lib" / liberty), FLOW_SDC=FLOW / "pll_logic.sdc",
                        TIMING_REPORT=where / f"timing_{corner}.rpt")
        setup, hold = parse_timing(text)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def folder():
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    where.mkdir(parents=True, exist_ok=True)
    return where


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    where = folder()
    start = time.monotonic()
    try:
        kit = platform()
        run([FLOW / "run.sh", where], where / "flow.log", FLOW_MINUTES)
        figures = measure(where, kit)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow and timing took {(time.monotonic() - start) / 60:.1f} wall minutes, "
          f"{(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
