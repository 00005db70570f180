# ============================================================================
# tests/test_sim.py   ngspice runs under a header and a netlist
# ============================================================================
import os
import threading
import time
from pathlib import Path

import pytest

from regainclock import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DIVIDER = "V1 top 0 {vdd}\nX1 top middle 0 divider\n.tran 1n 10n\n.meas tran middle_v avg v(middle)"


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "sim_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sim_netlist.sp"))


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_environment_raises(signoff_files, monkeypatch, tmp_path, name):
    monkeypatch.delenv(name)
    with pytest.raises(sim.SimulationError, match=name):
        sim.run("divider", DIVIDER, tmp_path)


def test_environment_naming_no_file_raises(signoff_files, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(sim.SimulationError, match="SIGNOFF_NETLIST"):
        sim.run("divider", DIVIDER, tmp_path)


# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------
def test_divider_runs_with_the_header_supply(signoff_files, tmp_path):
    text = sim.run("divider", DIVIDER, tmp_path)
    assert sim.measures(text)["middle_v"] == pytest.approx(0.9, rel=1e-6)
    log = (tmp_path / "divider.log").read_text()
    assert log.startswith(text)
    seconds = float(log.rsplit("cpu seconds of this run:", 1)[1])
    assert 0 <= seconds < 60


def test_run_past_its_minutes_raises(signoff_files, tmp_path):
    # 1e11 time points of a one-femtosecond step: far longer than the 0.6 s allowed
    body = "V1 top 0 sin(0 1 1g)\nR1 top 0 1k\n.tran 1f 100u 0 1f\n.meas tran top_v avg v(top)"
    with pytest.raises(sim.SimulationError, match="ran past"):
        sim.run("slow", body, tmp_path, minutes=0.01)


def test_relative_environment_paths_work_from_another_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", "tests/cases/sim_header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "tests/cases/sim_netlist.sp")
    text = sim.run("divider", DIVIDER, tmp_path)
    assert sim.measures(text)["middle_v"] == pytest.approx(0.9, rel=1e-6)


def test_failed_measure_raises(signoff_files, tmp_path):
    body = DIVIDER + "\n.meas tran never when v(middle)=5"
    with pytest.raises(sim.SimulationError, match="never"):
        sim.measures(sim.run("divider", body, tmp_path))


def test_deck_error_raises(signoff_files, tmp_path):
    with pytest.raises(sim.SimulationError, match="unknown subckt"):
        sim.run("divider", "V1 top 0 {vdd}\nX1 top middle 0 no_such_cell\n.tran 1n 10n", tmp_path)


# ----------------------------------------------------------------------------
# Measure parsing
# ----------------------------------------------------------------------------
def test_measures_reads_names_and_numbers():
    text = ("high_MVPP           =  4.881120e+02 from=  2.400000e-09 to=  4.000000e-09\n"
            "low_ma = -1.5e-3\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(out) = 1.0\n")
    assert sim.measures(text) == {"high_mvpp": pytest.approx(488.112), "low_ma": pytest.approx(-1.5e-3)}


@pytest.mark.parametrize("line", [
    "Error: measure  bad  when(WHEN) : out of interval",
    " .meas tran bad when v(out)=5 failed!",
])
def test_measures_raises_on_a_failed_measure(line):
    with pytest.raises(sim.SimulationError, match="bad"):
        sim.measures("good = 1.0\n" + line + "\n")


# ----------------------------------------------------------------------------
# Slots: one ngspice run a core over every bench process
# ----------------------------------------------------------------------------
def test_slots_run_out_and_come_back(tmp_path):
    held = [sim.Slot(count=2, folder=tmp_path) for _ in range(2)]
    taken = threading.Event()

    def third():
        slot = sim.Slot(count=2, folder=tmp_path)
        taken.set()
        slot.release()

    waiting = threading.Thread(target=third)
    waiting.start()
    assert not taken.wait(1.5), "a third slot was taken while both were held"
    held[1].release()
    assert taken.wait(5), "the freed slot was not taken"
    waiting.join()
    held[0].release()


def test_release_twice_frees_once(tmp_path):
    first = sim.Slot(count=1, folder=tmp_path)
    first.release()
    first.release()
    second = sim.Slot(count=1, folder=tmp_path)
    assert second.handle is not None
    second.release()


def waiter(folder, first, order, label):
    def take():
        slot = sim.Slot(first=first, count=1, folder=folder)
        order.append(label)
        time.sleep(0.3)
        slot.release()
    thread = threading.Thread(target=take)
    thread.start()
    return thread


def queued(folder, count):
    deadline = time.time() + 5
    while len([name for name in os.listdir(folder / "queue") if not name.startswith("draft-")]) < count:
        assert time.time() < deadline, "the waiters did not queue"
        time.sleep(0.01)


def served(folder, kinds):
    """Labels in the order served, for waiters (label, first) that queue one after another on one held slot."""
    held = sim.Slot(count=1, folder=folder)
    order, threads = [], []
    for count, (label, first) in enumerate(kinds, 1):
        threads.append(waiter(folder, first, order, label))
        queued(folder, count)
    held.release()
    for thread in threads:
        thread.join(5)
    return order


@pytest.mark.parametrize("first", [False, True])
def test_the_oldest_waiter_of_a_kind_is_served_first(tmp_path, first):
    assert served(tmp_path, [("early", first), ("late", first)]) == ["early", "late"]


def test_a_longest_run_goes_ahead_of_plain_ones(tmp_path):
    assert served(tmp_path, [("plain", False), ("first", True)]) == ["first", "plain"]


def test_a_ticket_left_behind_is_removed_and_holds_nobody(tmp_path):
    (tmp_path / "queue").mkdir()
    # A ticket older than any, whose waiter is gone: nobody holds its lock
    (tmp_path / "queue" / "0-00000000000000000001-1-1").write_text("")
    slot = sim.Slot(count=1, folder=tmp_path)
    assert slot.handle is not None
    assert os.listdir(tmp_path / "queue") == []
    slot.release()


def test_a_slot_locked_elsewhere_is_not_taken(tmp_path):
    import fcntl

    # A lock through another open file, as another bench's process holds it
    with open(tmp_path / "slot0", "a") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        slot = sim.Slot(count=2, folder=tmp_path)
        assert Path(slot.handle.name).name == "slot1"
        slot.release()
