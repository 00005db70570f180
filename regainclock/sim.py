# ============================================================================
# regainclock/sim.py   ngspice runs under signoff's header
# ============================================================================
import fcntl
import os
import re
import signal
import subprocess
import threading
import time
from pathlib import Path

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


# A run's own clock only guards against a hung ngspice: each deck's work is
# bounded by its stop time and steps, and the bench's minutes in the signoff
# configuration (90 at most) are the time limit that judges. Shorter per-run
# limits failed runs that a loaded machine made slow: in one clean-clone CI
# run the relock wake run took 30.5 wall minutes of its own 40 at tt for 15
# CPU-minutes, and the oscillator bench's wake run 16.4 of 20.
HANG_MINUTES = 90


# KLU in place of ngspice's default sparse solver, for the transient decks of
# the oscillator and the whole IP: with every bench at tt run at once on the 8
# cores (signoff sim, 2026-12-26), the oscillator's long runs took 0.58 to
# 0.75 of their CPU time in the CI run of commit b9a0e2d, the loop benches'
# ten-cycle runs 0.60 and 0.66, and the relock wake run in low mode 0.66, with
# each frequency within 0.003 %. The supply-pushing and tuning-path step decks
# (oscillator.transient_deck without bias) take it too. Operating-point decks
# keep the default: KLU's operating point of the bias block failed on one spur
# mismatch sample where the sparse solver converged (a singular matrix in gmin
# stepping, as in doc/failures/loop-run-time.md), and so do the pump and
# detector decks, which the mismatch samples run. The whole-IP and start decks
# that hold the bias block reached their first time point with KLU at ss and
# ff (scratch copies of the decks of that run). The jitter's .noise, impulse
# sensitivity and supply tone decks keep the default too: ngspice refuses
# .noise with KLU, and the other two, one corner each, were not compared.
KLU = ".option klu"


class SimulationError(RuntimeError):
    pass


# One ngspice run a core, over every bench that signoff runs at once. Each
# bench keeps its own pool of two to four runs, and signoff starts up to eight
# benches, so a CI run had about 28 ngspice runs on the 8 cores; a frequency
# run of the oscillator then took 1.9 times the CPU time that it took alone,
# against 1.5 times with 8 runs at once (13 and 5 copies of one 20 ns
# high-mode run beside the model bench's three, 2026-12-26).
#
# A run waits in a queue, a ticket file in SLOTS/queue, and then takes a slot,
# a lock on one of SLOTS' files, before ngspice starts; it frees the slot when
# ngspice ends. Tickets are served in the order of their names: a bench's
# longest runs, and the short runs that they wait for, ahead of the rest, and
# within each kind the oldest first. Taking slots at random in place of the
# queue left the model bench's 8-second standby run, on which its longest run
# waits, unserved for 14 minutes beside 20 other waiting runs (clean-clone CI
# run, 2026-12-26). A waiter holds a lock on its own ticket, so a ticket whose
# lock is free belongs to a process that has gone, and is removed; every lock
# goes with the process that held it, however it ends.
SLOTS = Path(__file__).resolve().parent.parent / "build" / "slots"
ASK_SECONDS = {True: 0.05, False: 0.2}


def cores():
    return len(os.sched_getaffinity(0))


def _locked(handle):
    """True once this process holds the file's lock; else the handle is closed."""
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return False
    return True


def _live(ticket):
    """True while the waiter that made the ticket is there; a ticket left behind is removed."""
    try:
        handle = open(ticket)
    except FileNotFoundError:
        return False
    if not _locked(handle):
        return True
    try:
        ticket.unlink()
    except FileNotFoundError:
        pass
    handle.close()
    return False


def _take(folder, count):
    """The handle of a free slot's locked file, or None."""
    for index in range(count):
        handle = open(folder / f"slot{index}", "a")
        if _locked(handle):
            return handle
    return None


class Slot:
    """One of count slots, taken in the queue's order; release() frees it, once."""

    def __init__(self, first=False, count=None, folder=None):
        count = count or cores()
        folder = Path(folder or SLOTS)
        queue = folder / "queue"
        queue.mkdir(parents=True, exist_ok=True)
        name = f"{0 if first else 1}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        # Locked before it is given its name, so that no other waiter takes it for one left behind
        draft = queue / f"draft-{os.getpid()}-{threading.get_ident()}"
        ticket = open(draft, "w")
        fcntl.flock(ticket, fcntl.LOCK_EX)
        draft.rename(queue / name)
        self.handle = None
        try:
            while self.handle is None:
                ahead = 0
                for entry in sorted(os.listdir(queue)):
                    if entry >= name or ahead >= count:
                        break
                    if not entry.startswith("draft-") and _live(queue / entry):
                        ahead += 1
                if ahead < count:
                    self.handle = _take(folder, count)
                if self.handle is None:
                    time.sleep(ASK_SECONDS[bool(first)])
        finally:
            try:
                (queue / name).unlink()
            except FileNotFoundError:
                pass
            ticket.close()

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None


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


def ngspice(command, where, minutes, first=False):
    """Run ngspice to its end in a slot: (output, exit status or None on time-out, CPU seconds)."""
    slot = Slot(first)
    try:
        process = subprocess.Popen(command, cwd=where, text=True, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        text, code, seconds = reap(process, minutes)
    finally:
        slot.release()
    if os.WIFSIGNALED(code) and os.WTERMSIG(code) == signal.SIGKILL:
        return text, None, seconds
    return text, os.waitstatus_to_exitcode(code), seconds


def run(name, body, where=None, minutes=HANG_MINUTES, first=False):
    """Run one deck body under the corner's header and the cells' netlist; return the log text.

    first puts the run ahead of the rest in the slots' queue: a bench's longest runs, and the
    short runs that one of them waits for."""
    where = Path(where or folder())
    where.mkdir(parents=True, exist_ok=True)
    deck = where / f"{name}.sp"
    log = where / f"{name}.log"
    deck.write_text(f"* {name}\n.include \"{header()}\"\n.include \"{netlist()}\"\n{body}\n.end\n")
    text, status, seconds = ngspice(["ngspice", "-b", deck.name], where, minutes, first)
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
