# ============================================================================
# tests/test_spur_bench.py   bias stand-in of the detector decks
# ============================================================================
import math

import pytest

from model import measure
from regainclock import pump

BENCH = measure.bench_module("spur")


def lines(text):
    return {line.split()[0]: line.split() for line in text.strip().splitlines()}


def test_stand_in_carries_the_reference_and_the_rest_of_the_supply():
    # The block sources 50 uA into the pump's diode and draws 180 uA in all
    found = lines(BENCH.bias_stand_in({"ib_cp": -50e-6, "supply": 180e-6}))
    assert found["Iib_cp"][1:3] == ["vdd", "ib_cp"]
    assert float(found["Iib_cp"][-1]) == pytest.approx(50e-6)
    assert found["Ibias"][1:3] == ["vdd", "0"]
    assert float(found["Ibias"][-1]) == pytest.approx(130e-6)
    assert "Vdd" in found


def test_stand_in_sums_to_the_block_supply_in_both_sizes():
    for reference, supply in ((20e-6, 400e-6), (300e-6, 310e-6)):
        found = lines(BENCH.bias_stand_in({"ib_cp": -reference, "supply": supply}))
        assert float(found["Iib_cp"][-1]) + float(found["Ibias"][-1]) == pytest.approx(supply)


@pytest.mark.parametrize("values", [
    {"ib_cp": 50e-6, "supply": 180e-6},        # the block sinks: the sign is swapped
    {"ib_cp": -50e-6, "supply": 20e-6},        # supply below the reference it carries
    {"ib_cp": math.nan, "supply": 180e-6},
    {"ib_cp": -50e-6, "supply": math.inf},
])
def test_stand_in_garbled_operating_point_raises(values):
    with pytest.raises(pump.MeasureError):
        BENCH.bias_stand_in(values)


def test_stand_in_missing_value_raises():
    with pytest.raises(KeyError):
        BENCH.bias_stand_in({"supply": 180e-6})


def test_probe_deck_probes_both_currents_once():
    deck = BENCH.bias_probe_deck(2)
    assert deck.count("Vm_ib_cp") == 1 and deck.count("Vm_supply") == 1
    bias = next(line for line in deck.splitlines() if line.startswith("Xbias"))
    assert "m_ib_cp" in bias.split() and bias.split()[-3] == "m_supply"


LIMITS = """
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss"
temp = 125
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


@pytest.mark.parametrize("corner, temperature, expected", [
    ("ss", "125", False), ("ss", "-40", True), ("tt", "27", False), ("tt", "125", True)])
def test_crossing_run_against_the_corner_temperature(monkeypatch, limits, corner, temperature, expected):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert BENCH.crossing_run(limits) is expected


@pytest.mark.parametrize("corner, temperature", [("ff", "-40"), ("ss", ""), ("ss", "cold")])
def test_crossing_run_unknown_corner_or_garbled_temperature_raises(monkeypatch, limits, corner, temperature):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    with pytest.raises(pump.MeasureError):
        BENCH.crossing_run(limits)


def test_corner_temperature_of_a_garbled_file_raises(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(pump.MeasureError):
        BENCH.corner_temperature("tt", path)


def test_corner_temperature_of_the_locked_file():
    assert BENCH.corner_temperature("ss") == 125 and BENCH.corner_temperature("ff") == -40


@pytest.mark.parametrize("reference, trim, expected", [(50e-6, 2, 250e-6), (100e-6, 2, 500e-6), (45e-6, 7, 450e-6)])
def test_expected_current_follows_the_pump_reference(monkeypatch, reference, trim, expected):
    monkeypatch.setattr(BENCH, "pump_bias", lambda trim: {"ib_cp": -reference, "supply": 1e-3})
    assert BENCH.expected_current(trim) == pytest.approx(expected)


@pytest.mark.parametrize("value", [0.0, 50e-6, math.nan])
def test_expected_current_of_a_garbled_reference_raises(monkeypatch, value):
    # The block sources its reference: a positive or zero ib_cp, or none, is garbled
    monkeypatch.setattr(BENCH, "pump_bias", lambda trim: {"ib_cp": value, "supply": 1e-3})
    with pytest.raises(pump.MeasureError):
        BENCH.expected_current(2)


def test_sweep_of_a_doubled_pump_reads_against_its_own_reference():
    """A pump reference twice its design gives twice the slope, which a sweep judged
    against the design current would call garbled; against the reference it holds."""
    errors = [-30e-12, -10e-12, 10e-12, 30e-12]
    current = 2 * pump.pump_current(2)
    charges = [current * (error - 4e-12) for error in errors]
    with pytest.raises(pump.MeasureError):
        pump.swept_offset(errors, [2.6 / 2 * charge for charge in charges], pump.pump_current(2))
    assert pump.swept_offset(errors, charges, current) == pytest.approx(4e-12)


def test_lock_vtune_meets_the_target_on_the_line():
    # 6.38 GHz at 0.6 V and 400 MHz/V reach 6.4 GHz 50 mV higher, 6.42 GHz 50 mV lower
    assert BENCH.lock_vtune(400e6, 6.38e9) == pytest.approx(0.65)
    assert BENCH.lock_vtune(400e6, 6.42e9) == pytest.approx(0.55)


def test_lock_vtune_stays_inside_the_window():
    assert BENCH.lock_vtune(400e6, 6.2e9) == pytest.approx(0.85)
    assert BENCH.lock_vtune(400e6, 6.6e9) == pytest.approx(0.35)


def test_start_windows_one_period_apart_from_en():
    centres = BENCH.start_windows()
    assert centres.size == BENCH.START_COUNT
    assert centres[1] - centres[0] == pytest.approx(5e-9)
    # the first window holds the first up pulse, half a period after en rises, and starts after en
    first = BENCH.PUMP_ON + 2.5e-9
    assert centres[0] - 2.5e-9 < first < first + BENCH.UP_WIDTH + BENCH.OVERLAP < centres[0] + 2.5e-9
    assert centres[0] - 2.5e-9 > BENCH.PUMP_ON
