# ============================================================================
# tests/test_results.py   README results table from a signoff report
# ============================================================================
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402

CASES = Path("tests/cases/report")
CONFIG = str(CASES / "small.toml")
RUN = CASES / "runs" / "small"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "small"
    shutil.copytree(ROOT / RUN, folder)
    return folder


def table_rows(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found[cells[0]] = cells
    return found


def edit_report(folder, change):
    path = folder / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# ----------------------------------------------------------------------------
# Verdicts from the report
# ----------------------------------------------------------------------------
def test_met_column_takes_each_verdict_from_the_report():
    found = table_rows(results.table(CONFIG, RUN, "signoff run"))
    met = {name: cells[-1] for name, cells in found.items()}
    assert met == {
        "band_top":       "yes",
        "jitter":         "yes",
        "jitter_stretch": "stretch, met",
        "relock":         "not built",
        "cold_start":     "not measured",
        "pump_mismatch":  "no",
        "kvco_spread":    "no",
        "divide":         "yes",
    }


def test_figures_by_corner_and_crossing_star():
    found = table_rows(results.table(CONFIG, RUN, "signoff run"))
    assert found["band_top"][1:7] == [">= 6.56", "GHz", "6.708", "6.705", "6.695", "yes"]
    assert found["pump_mismatch"][3:6] == ["0.74", "3.61", "1.1"]
    assert found["divide"][4] == "32*"
    assert found["jitter"][3:6] == ["0.3055", "", ""]
    assert found["relock"][3:6] == ["", "", ""]


def test_verdict_follows_the_report_not_the_limit(run_copy):
    # The report's own fail stands although every figure is inside the limit
    edit_report(run_copy, lambda data: data["checks"]["spec"]["items"][0].update(status="fail"))
    assert table_rows(results.table(CONFIG, run_copy, "run"))["band_top"][-1] == "no"


# signoff's note for a stretch row says missed, or measured for a row with no
# limit, as for driver power
@pytest.mark.parametrize("word, met", [("missed", "stretch, missed"), ("measured", "reported")])
def test_stretch_row_verdict_from_its_note(run_copy, word, met):
    def noted(data):
        notes = data["checks"]["spec"]["notes"]
        notes[1] = notes[1].replace(", met on", f", {word} on")
    edit_report(run_copy, noted)
    assert table_rows(results.table(CONFIG, run_copy, "run"))["jitter_stretch"][-1] == met


def test_readme_markers_are_rewritten(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{results.START}\nstale table\n{results.END}\nafter\n")
    subprocess.run([sys.executable, "scripts/results.py", "--config", CONFIG, "--report", str(RUN),
                    "--readme", str(readme), "--run", "signoff run"], check=True)
    text = readme.read_text()
    assert "stale table" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "| kvco_spread | <= 15 | % | 22.99 | 18.84 | 22.96 | no |" in text


# ----------------------------------------------------------------------------
# Worst figure of a corner, either order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("numbers", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_max_row_is_the_largest(numbers):
    assert results.worst({"max": 5}, numbers) == 3.0


@pytest.mark.parametrize("numbers", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_a_min_row_is_the_smallest(numbers):
    assert results.worst({"min": 0}, numbers) == 1.0


@pytest.mark.parametrize("numbers", [[32.001, 31.997], [31.997, 32.001]])
def test_worst_of_a_two_sided_row_is_furthest_from_its_middle(numbers):
    assert results.worst({"min": 31.99, "max": 32.01}, numbers) == 31.997


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(results.ReportError, match="no report"):
        results.table(CONFIG, tmp_path, "run")


def test_garbled_report_fails(run_copy):
    (run_copy / "report.json").write_text('{"name": "small", "verdict": ')
    with pytest.raises(results.ReportError, match="not a report"):
        results.table(CONFIG, run_copy, "run")


def test_report_without_checks_fails(run_copy):
    edit_report(run_copy, lambda data: data.pop("checks"))
    with pytest.raises(results.ReportError, match="'checks'"):
        results.table(CONFIG, run_copy, "run")


def test_row_missing_from_the_report_fails(run_copy):
    def drop(data):
        data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"]
                                           if item["name"] != "kvco_spread"]
    edit_report(run_copy, drop)
    with pytest.raises(results.ReportError, match="kvco_spread is not in the report"):
        results.table(CONFIG, run_copy, "run")


def test_stretch_row_without_its_note_fails(run_copy):
    edit_report(run_copy, lambda data: data["checks"]["spec"]["notes"].pop(2))
    with pytest.raises(results.ReportError, match="cold_start is not in the report"):
        results.table(CONFIG, run_copy, "run")


def test_unknown_status_fails(run_copy):
    edit_report(run_copy, lambda data: data["checks"]["spec"]["items"][0].update(status="skipped"))
    with pytest.raises(results.ReportError, match="status 'skipped'"):
        results.table(CONFIG, run_copy, "run")


def test_partial_run_fails(run_copy):
    edit_report(run_copy, lambda data: data.update(not_run=["faults"]))
    with pytest.raises(results.ReportError, match="partial run, faults not run"):
        results.table(CONFIG, run_copy, "run")


def test_met_row_without_figures_fails(run_copy):
    values = run_copy / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("band_top")))
    with pytest.raises(results.ReportError, match="band_top: met in the report, but no figure"):
        results.table(CONFIG, run_copy, "run")


def test_missing_values_fail(run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    with pytest.raises(results.ReportError, match="no values"):
        results.table(CONFIG, run_copy, "run")


@pytest.mark.parametrize("line, message", [
    ("band_top,tt,6.7x,GHz,configured", "no number"),
    ("band_top,corner,6.7,GHz,configured", "no row or corner"),
    ("band_top,tt,6.7,GHz,guessed", "netlist 'guessed'"),
])
def test_garbled_values_fail(run_copy, line, message):
    with open(run_copy / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(results.ReportError, match=message):
        results.table(CONFIG, run_copy, "run")


def test_missing_configuration_fails():
    with pytest.raises(results.ReportError, match="no such configuration"):
        results.table("tests/cases/report/absent.toml", RUN, "run")


def test_command_exits_non_zero_without_a_report(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.START}\n{results.END}\n")
    done = subprocess.run([sys.executable, "scripts/results.py", "--config", CONFIG, "--report", str(tmp_path),
                           "--readme", str(readme)], capture_output=True, text=True)
    assert done.returncode != 0 and "no report" in done.stderr
    assert readme.read_text() == f"{results.START}\n{results.END}\n"
