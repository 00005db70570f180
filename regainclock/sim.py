# ============================================================================
# regainclock/sim.py   ngspice runs under signoff's header
# ============================================================================
import os
import re
import signal
import subprocess
import threading
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} is not set to a file: run this through signoff (signoff sim CONFIG BENCH)")
    return Path(value).resolve()


def header():
    return environment_file("SIGNOFF_HEADER")


def netlist():
    return environment_file("SIGNOFF_NETLIST")


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "build/work"))


def corner():
    return os.environ.get("SIGNOFF_CORNER", "")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def reap(process, minutes):
    """Read a child's output to its end and reap it: (output, wait status, CPU seconds).

    The child is killed after `minutes`, and reaped with wait4 so that its own user
    and system time is known while other runs go on in other threads."""
    timer = threading.Timer(minutes * 60, process.kill)
    timer.start()
    try:
        text = process.stdout.read()
        _, code, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
        process.stdout.close()
    return text, code, usage.ru_utime + usage.ru_stime


def cost_line(seconds):
    """The line that ends a run's log with its CPU seconds."""
    return f"\n* cpu seconds of this run: {seconds:.1f}\n"


def ngspice(command, where, minutes):
    """Run ngspice to its end: (output, exit status or None on time-out, CPU seconds)."""
    process = subprocess.Popen(command, cwd=where, text=True, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT)
    text, code, seconds = reap(process, minutes)
    if os.WIFSIGNALED(code) and os.WTERMSIG(code) == signal.SIGKILL:
        return text, None, seconds
    return text, os.waitstatus_to_exitcode(code), seconds


def run(name, body, where=None, minutes=20):
    """Run one deck body under the corner's header and the cells' netlist; return the log text."""
    where = Path(where or folder())
    where.mkdir(parents=True, exist_ok=True)
    deck = where / f"{name}.sp"
    log = where / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{header()}\"\n.include \"{netlist()}\"\n{body}\n.end\n")
    text, status, seconds = ngspice(["ngspice", "-b", deck.name], where, minutes)
    if status is None:
        log.write_text(text)
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    log.write_text(text + cost_line(seconds))
    found = ERROR.search(text)
    if status != 0 or found:
        reason = f"exit {status}"
        if found:
            end = text.find("\n", found.end())
            reason = text[text.rfind("\n", 0, found.start()) + 1:end if end >= 0 else None].strip()
        raise SimulationError(f"{deck} failed: {reason}; see {log}")
    return text


def measures(text):
    """{name: value} of 'name = number' lines; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text)
    if failed:
        raise SimulationError(f"measure failed: {' '.join(a or b for a, b in failed)}")
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found
