# ============================================================================
# tests/test_logic_bench.py   logic bench reports, trim header and plant
# ============================================================================
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import plant  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", ROOT / "benches" / "logic.py")
trim_table = load("trim_table", ROOT / "rtl" / "trim_table.py")


# ----------------------------------------------------------------------------
# cocotb results
# ----------------------------------------------------------------------------
RESULTS = """<testsuites><testsuite name="test_logic" tests="3">
<testcase classname="test_logic" name="lock/corner=tt/mode=high" time="1.0" />
<testcase classname="test_logic" name="no_band/corner=ss/case=0" time="1.0"><failure message="no_band not raised" /></testcase>
<testcase classname="test_logic" name="fb_absent/corner=ff" time="1.0"><error message="crash" /></testcase>
</testsuite></testsuites>"""


def test_results_list_failures_and_errors_as_missed():
    cases = logic.parse_results(RESULTS)
    assert [name for name, passed in cases if not passed] == ["no_band/corner=ss/case=0", "fb_absent/corner=ff"]
    assert [name for name, passed in cases if passed] == ["lock/corner=tt/mode=high"]


def test_results_with_no_case_fail():
    with pytest.raises(logic.LogicError, match="no case"):
        logic.parse_results("<testsuites><testsuite name='test_logic' tests='0' /></testsuites>")


def test_garbled_results_fail():
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.parse_results(RESULTS[:120])


def test_cases_of_both_delay_builds_are_labelled(tmp_path, monkeypatch):
    def script(where, fits, delay_ps, results):
        return f"open({str(results)!r}, 'w').write({RESULTS!r})"

    monkeypatch.setattr(logic, "cocotb_script", script)
    cases = logic.cocotb_cases(tmp_path, tmp_path)
    assert [name for name, passed in cases if not passed] == [
        "fast:no_band/corner=ss/case=0", "fast:fb_absent/corner=ff",
        "slow:no_band/corner=ss/case=0", "slow:fb_absent/corner=ff"]
    assert len(cases) == 6


def test_a_delay_build_without_results_fails(tmp_path, monkeypatch):
    def script(where, fits, delay_ps, results):
        if delay_ps == logic.DELAYS["slow"]:
            return "raise SystemExit(3)"
        return f"open({str(results)!r}, 'w').write({RESULTS!r})"

    monkeypatch.setattr(logic, "cocotb_script", script)
    with pytest.raises(logic.LogicError, match="slow delay left no results"):
        logic.cocotb_cases(tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# Reset test output
# ----------------------------------------------------------------------------
def test_reset_output_gives_unknown_bits():
    assert logic.parse_reset("checked_edges = 16000\nunknown_outputs = 3\n") == 3
    assert logic.parse_reset("checked_edges = 16000\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "checked_edges = 16000\n", "unknown_outputs = 0\n",
                                  "checked_edges = 0\nunknown_outputs = 0\n"])
def test_reset_output_that_checked_nothing_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    copy = tmp_path / "copy"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("fits", "__pycache__"))
    (copy / "rtl" / "trim_table.svh").write_text(trim_table.header({"high": [3] * 8, "low": [3] * 8}, "test"))
    registers = copy / "rtl" / "registers.sv"
    text = registers.read_text()
    assert "high_mode   <= 1'b1;" in text
    registers.write_text(text.replace("high_mode   <= 1'b1;", "", 1))
    assert logic.reset_test(tmp_path, copy) > 0


def icarus(tmp_path, top, sources, defines=()):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "rtl"), "-s", top,
                    *[f"-D{define}" for define in defines], *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout


def printed(text, name):
    found = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert found, f"{name} not printed"
    return int(found.group(1))


def test_reference_reset_is_released_through_a_synchroniser(tmp_path):
    sources = [ROOT / name for name in logic.SOURCES] + [CASES / "reset_release_test.sv"]
    assert printed(icarus(tmp_path, "reset_release_test", sources), "release_edges") >= 2


# ----------------------------------------------------------------------------
# Delay cell of the phase window
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("label, delay", [("fast", 290), ("slow", 710)])
def test_delay_cell_builds_at_each_liberty_delay(tmp_path, label, delay):
    assert logic.DELAYS[label] == delay
    sources = [ROOT / "tb" / "cells.v", CASES / "delay_cell_test.sv"]
    assert printed(icarus(tmp_path, "delay_cell_test", sources, [f"DELAY_PS={delay}"]), "delay_ps") == delay
    assert f'"DELAY_PS": {delay}' in logic.cocotb_script(tmp_path, tmp_path, delay, tmp_path / "results.xml")


def test_delay_cell_defaults_to_the_typical_delay(tmp_path):
    sources = [ROOT / "tb" / "cells.v", CASES / "delay_cell_test.sv"]
    assert printed(icarus(tmp_path, "delay_cell_test", sources), "delay_ps") == 460


# ----------------------------------------------------------------------------
# Trim header
# ----------------------------------------------------------------------------
def fields(text, mode):
    line = next(line for line in text.splitlines() if f"TRIM_{mode.upper()}" in line)
    values = [int(part.split("'d")[1]) for part in line.split("{")[1].split("}")[0].split(",")]
    return list(reversed(values))


def test_header_puts_code_zero_in_the_lowest_bits():
    table = {"generated": "test", "high": [0, 1, 2, 3, 4, 5, 6, 7], "low": [7, 6, 5, 4, 3, 2, 1, 0]}
    text = trim_table.header(table, "test")
    assert text.startswith("// Generated by rtl/trim_table.py")
    assert fields(text, "high") == [0, 1, 2, 3, 4, 5, 6, 7]
    assert fields(text, "low") == [7, 6, 5, 4, 3, 2, 1, 0]


def test_header_reads_the_per_mode_form():
    table = {"modes": {"high": {"trim": [1] * 8}, "low": {"trim": [2] * 8}}}
    text = trim_table.header(table, "test")
    assert fields(text, "high") == [1] * 8 and fields(text, "low") == [2] * 8


@pytest.mark.parametrize("table", [{"high": [3] * 7, "low": [3] * 8}, {"high": [3] * 8},
                                   {"high": [3] * 7 + [8], "low": [3] * 8},
                                   {"high": [3] * 7 + [True], "low": [3] * 8},
                                   {"high": [3] * 7 + [2.5], "low": [3] * 8}])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        trim_table.header(table, "test")


def test_stale_header_fails(tmp_path):
    source = tmp_path / "trim_table.json"
    source.write_text(json.dumps({"generated": "test", "high": [3] * 8, "low": [4] * 8}))
    header = tmp_path / "trim_table.svh"
    header.write_text(trim_table.header(json.loads(source.read_text()), source))
    work = tmp_path / "work"
    work.mkdir()
    logic.check_trim_table(work, source, header)
    source.write_text(json.dumps({"generated": "a later run", "high": [3] * 8, "low": [4] * 8}))
    logic.check_trim_table(work, source, header)
    source.write_text(json.dumps({"generated": "test", "high": [3] * 8, "low": [5] * 8}))
    with pytest.raises(logic.LogicError, match="differs"):
        logic.check_trim_table(work, source, header)
    source.unlink()
    with pytest.raises(logic.LogicError):
        logic.check_trim_table(work, source, header)


# ----------------------------------------------------------------------------
# Fit files and the plant
# ----------------------------------------------------------------------------
def fit_data():
    return json.loads((CASES / "logic_fit_tt.json").read_text())


def test_fit_gives_the_model_curve_through_its_points():
    fit = plant.Fit(fit_data())
    assert fit.f("high", 2, 0.60) == pytest.approx(6.40e9)
    assert fit.f("high", 2, 0.475) == pytest.approx(6.35e9)
    assert fit.reach("high", 0) == pytest.approx((6.60e9, 6.80e9))
    assert fit.zero_offset("high", 0.725) == pytest.approx(12e-12)
    assert fit.zero_offset("low", 0.20) == pytest.approx(-9e-12)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(plant.FitError, match="missing"):
        plant.Fit.load("tt", tmp_path)
    with pytest.raises(logic.LogicError, match="missing"):
        logic.check_fits(tmp_path)


def test_fit_of_another_corner_fails(tmp_path):
    (tmp_path / "ss.json").write_text((CASES / "logic_fit_tt.json").read_text())
    with pytest.raises(plant.FitError, match="corner"):
        plant.Fit.load("ss", tmp_path)


@pytest.mark.parametrize("damage", ["curve", "nan", "ratio", "pump", "vtune", "offsets", "leak", "three points"])
def test_garbled_fit_fails(damage):
    data = fit_data()
    high = data["modes"]["high"]
    if damage == "curve":
        high["frequency_hz"] = high["frequency_hz"][:7]
    elif damage == "nan":
        high["frequency_hz"][3][1] = float("nan")
    elif damage == "ratio":
        high["ratio"] = 31
    elif damage == "pump":
        data["pump"]["unit_a"] = -5e-5
    elif damage == "vtune":
        high["vtune"] = [0.60, 0.35, 0.70, 0.85]
    elif damage == "offsets":
        del data["modes"]["low"]["zero_offsets"]
    elif damage == "leak":
        del data["pump"]["leak_a"]
    else:
        high["vtune"] = high["vtune"][:3]
        high["frequency_hz"] = [row[:3] for row in high["frequency_hz"]]
    with pytest.raises(plant.FitError):
        plant.Fit(data)


def test_filter_holds_the_pump_charge():
    fit = plant.Fit(fit_data())
    loop = plant.Loop(fit)
    before = loop.charge()
    loop.model.advance(100e-6, 1e-9)
    assert loop.charge() - before == pytest.approx(100e-6 * 1e-9, rel=1e-6)
    # a long wait shares the charge: every node ends at the same voltage
    loop.model.advance(0.0, 2e-6)
    detector = fit.detector[0]
    total = detector.c1 + detector.c2 + detector.c3 + detector.c_load
    assert loop.model.x == pytest.approx([0.60 + 100e-15 / total] * 3, rel=1e-6)


def test_pump_stops_at_the_window_end():
    fit = plant.Fit(fit_data())
    loop = plant.Loop(fit)
    loop.model.advance(200e-6, 1e-6)
    assert loop.model.x[0] == pytest.approx(plant.WINDOW[1], abs=1e-3)
    loop.preset()
    loop.model.advance(-200e-6, 1e-6)
    assert loop.model.x[0] == pytest.approx(plant.WINDOW[0], abs=1e-3)


def test_oscillator_phase_follows_frequency():
    fit = plant.Fit(fit_data())
    loop = plant.Loop(fit)
    loop.model.advance(0.0, 10e-9, loop.frequency("high", 2))
    assert loop.phase == pytest.approx(64.0, rel=1e-9)
    loop.model.advance(0.0, 10e-9)
    assert loop.phase == pytest.approx(64.0, rel=1e-9)
    loop.scale = 0.5
    loop.model.advance(0.0, 10e-9, loop.frequency("high", 2))
    assert loop.phase == pytest.approx(96.0, rel=1e-9)


# ----------------------------------------------------------------------------
# The plant against the loop model
# ----------------------------------------------------------------------------
class Bits:
    def __init__(self, value):
        self.value = value
        self.is_resolvable = True

    def __int__(self):
        return self.value


class Pin:
    def __init__(self, value=0):
        self.value = Bits(value)


class Stop(Exception):
    pass


def closed_loop_pins(code, trim):
    pins = {name: Pin(1) for name in ("en_bias", "en_osc", "en_div", "en_cp", "hi")}
    pins.update({name: Pin(0) for name in ("div_rst", "pfd_rst", "preset", "l", "ref_clk", "fb", "up", "dn")})
    pins.update(h=Pin(code), t=Pin(trim))
    return type("Pins", (), pins)()


def plant_step(fit, mode, code, step_s, cycles, monkeypatch):
    """Reference and fb rising edges (s) of the plant from lock with a phase step, taps settled."""
    import asyncio

    monkeypatch.setattr(plant, "TAP_ERROR", 0.0)
    monkeypatch.setattr(plant, "TAP_TAIL", 0.0)
    trim = fit.trim[mode][code]
    loop_plant = plant.Plant(closed_loop_pins(code, trim), fit)
    curve = fit.curves[mode][code]
    target = fit.ratio[mode] * fit.reference_hz
    loop_plant.loop.model.preset(curve.vtune_at(target))
    # The divider is released at 0; its first toggle is placed so that fb follows
    # reference edge 0 by the step
    first_fb = 0.5 / fit.reference_hz + step_s
    monkeypatch.setattr(plant, "PRESCALER_WAIT", target * (first_fb - fit.divider_delay[mode]))
    end = plant.FS ** -1 * (cycles + 1.5) / fit.reference_hz

    async def wait(step):
        if loop_plant.now + step > end:
            raise Stop

    with pytest.raises(Stop):
        asyncio.run(loop_plant.run(wait))
    reference = np.array(loop_plant.ref_rises[:cycles + 1]) * 1e-12
    feedback = np.array(loop_plant.fb_rises[:cycles + 1]) * 1e-12
    return reference, feedback


def model_step(fit_data_, fit, mode, code, step_s, cycles):
    from model import loop, measure

    params = measure.parameters(fit_data_, mode, code, fit.trim[mode][code])
    assert params.zero_offsets == fit.zero_offsets[mode]
    return loop.phase_errors(params, step_s, fit.ratio[mode] / (fit.ratio[mode] * fit.reference_hz), cycles)


@pytest.mark.parametrize("source", ["case", "tt"])
def test_plant_gives_the_model_edges_for_a_phase_step(source, monkeypatch):
    data = fit_data() if source == "case" else json.loads((ROOT / "tb" / "fits" / "tt.json").read_text())
    fit = plant.Fit(data)
    code = 2
    reference, feedback = plant_step(fit, "high", code, 50e-12, 50, monkeypatch)
    assert reference.size == feedback.size == 51
    ours = feedback - reference
    model = model_step(data, fit, "high", code, 50e-12, 50)
    assert ours[0] == pytest.approx(50e-12, abs=1e-15)
    assert abs(ours[-1]) < 0.5 * abs(ours[0]), "the step was not corrected"
    assert np.max(np.abs(ours - model)) < 0.1e-12


def test_plant_step_of_the_other_sign_differs():
    """The comparison is not blind: a step of the other sign moves every error."""
    data = fit_data()
    fit = plant.Fit(data)
    up = model_step(data, fit, "high", 2, 50e-12, 10)
    down = model_step(data, fit, "high", 2, -50e-12, 10)
    assert np.min(np.abs(up - down)) > 1e-12


# ----------------------------------------------------------------------------
# Trim header provenance
# ----------------------------------------------------------------------------
def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


def test_header_names_a_commit_only_for_a_committed_table(tmp_path):
    if not shutil.which("git"):
        pytest.fail("git is not installed")
    git(tmp_path, "init", "-q")
    source = tmp_path / "model" / "trim_table.json"
    source.parent.mkdir()
    source.write_text(json.dumps({"high": [3] * 8, "low": [3] * 8}))
    assert trim_table.origin(source, tmp_path) == "model/trim_table.json from the working tree"
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "table")
    commit = subprocess.run(["git", "-C", str(tmp_path), "log", "-1", "--format=%h"], capture_output=True,
                            text=True, check=True).stdout.strip()
    assert trim_table.origin(source, tmp_path) == f"model/trim_table.json of commit {commit}"
    source.write_text(json.dumps({"high": [3] * 8, "low": [4] * 8}))
    assert trim_table.origin(source, tmp_path) == "model/trim_table.json from the working tree"
    assert "uncommitted" not in trim_table.header(json.loads(source.read_text()), trim_table.origin(source, tmp_path))


def test_header_outside_a_repository_is_from_the_working_tree(tmp_path):
    source = tmp_path / "trim_table.json"
    source.write_text("{}")
    assert trim_table.origin(source, tmp_path) == "trim_table.json from the working tree"
    assert trim_table.origin(source, tmp_path / "elsewhere") == f"{source} from the working tree"


def test_plant_imports_the_model_package_behind_a_bench_folder():
    """A bench's folder comes first on the path and PYTHONPATH lists the root behind it,
    as in signoff's fault runs: the plant must still reach model/, not benches/model.py."""
    script = ("import sys; sys.path[:0] = ['tb', 'benches']; import plant; "
              "print(plant.measure.__file__)")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}, timeout=120)
    assert done.returncode == 0, done.stderr
    assert Path(done.stdout.strip()) == ROOT / "model" / "measure.py"
