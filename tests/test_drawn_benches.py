# ============================================================================
# tests/test_drawn_benches.py   bank steps and the driver's tank netlist
# ============================================================================
import numpy as np
import pytest

from model import measure
from regainclock import sim

BANK = measure.bench_module("bank_step")
GAIN = measure.bench_module("sec_gain")


def test_even_steps_give_zero():
    assert BANK.dnl_lsb(300e-15 + 20e-15 * np.arange(8)) == pytest.approx(0, abs=1e-12)


def test_one_wide_step_reads_its_excess():
    # Step 3 to 4 is 1.7 LSB of 20 fF where the others are 20 fF: the mean is
    # 22 fF, so the wide step is 12 fF and the others 2 fF off it
    capacitance = np.cumsum([300e-15, 20e-15, 20e-15, 20e-15, 34e-15, 20e-15, 20e-15, 20e-15])
    assert BANK.dnl_lsb(capacitance) == pytest.approx(12 / 22)


def test_narrow_step_at_either_end_counts():
    for narrow in (0, 6):
        steps = np.full(7, 20e-15)
        steps[narrow] = 10e-15
        capacitance = np.concatenate([[300e-15], 300e-15 + np.cumsum(steps)])
        mean = steps.mean()
        assert BANK.dnl_lsb(capacitance) == pytest.approx((mean - 10e-15) / mean)


@pytest.mark.parametrize("capacitance", [
    np.arange(7) * 1e-15,                     # a code missing
    np.arange(8)[::-1] * 1e-15,               # falling with the code
    np.array([0, 1, 2, np.nan, 4, 5, 6, 7]),  # a failed point
])
def test_bad_sweeps_fail(capacitance):
    with pytest.raises(ValueError):
        BANK.dnl_lsb(capacitance)


def test_deck_sets_each_code_on_its_bits():
    banks = [line.split() for line in BANK.deck().splitlines() if line.startswith("Xbank")]
    assert [bank[3:6] for bank in banks][5] == ["vdd", "0", "vdd"]
    assert [bank[3:6] for bank in banks][6] == ["0", "vdd", "vdd"]
    assert len(banks) == 8


def test_tank_netlist_adds_only_missing_schematics(tmp_path):
    drawn = tmp_path / "cells.sp"
    drawn.write_text(".subckt sec_driver gp gn dp dn en ibias vbias vdd vss\n.ends\n"
                     ".SUBCKT bank a b b0 b1 b2 vdd vss\n.ends\n")
    text = GAIN.tank_netlist(drawn, tmp_path).read_text()
    assert "circuits/transformer.sp" in text and "circuits/reference.sp" in text
    assert "circuits/bank.sp" not in text and "circuits/sec_driver.sp" not in text


def test_tank_netlist_without_the_driver_fails(tmp_path):
    drawn = tmp_path / "cells.sp"
    drawn.write_text(".subckt bank a b b0 b1 b2 vdd vss\n.ends\n")
    with pytest.raises(sim.SimulationError):
        GAIN.tank_netlist(drawn, tmp_path)
