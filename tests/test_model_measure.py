# ============================================================================
# tests/test_model_measure.py   model fit from block runs
# ============================================================================
import copy
import json

import numpy as np
import pytest

from model import measure
from model.loop import ModelError

BENCH = measure.bench_module("model")
VALUES = {"r1": 5.2e3, "c1": 84e-12, "c2": 3.5e-12, "r3": 2.1e3, "c3": 0.55e-12}


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------
def sweep(values=VALUES):
    f_hz = np.logspace(4, 9, 51)
    admittance, transfer = measure.filter_response(values, f_hz)
    return f_hz, admittance, transfer


def test_filter_fit_recovers_the_values():
    fitted = measure.fit_filter(*sweep())
    for name, value in VALUES.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("resistance, capacitance", [(1.12, 1.1), (0.89, 0.9)])
def test_filter_fit_tells_c2_from_c3_at_the_corners(resistance, capacitance):
    values = {name: value * (resistance if name.startswith("r") else capacitance)
              for name, value in measure.DESIGN.items()}
    fitted = measure.fit_filter(*sweep(values))
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_filter_fit_catches_swapped_c2_and_c3():
    values = {**measure.DESIGN, "c2": measure.DESIGN["c3"], "c3": measure.DESIGN["c2"]}
    fitted = measure.fit_filter(*sweep(values))
    assert fitted["c2"] == pytest.approx(measure.DESIGN["c3"], rel=1e-4)
    assert fitted["c3"] == pytest.approx(measure.DESIGN["c2"], rel=1e-4)


def test_filter_fit_catches_a_halved_resistor():
    fitted = measure.fit_filter(*sweep({**VALUES, "r1": VALUES["r1"] / 2}))
    assert fitted["r1"] == pytest.approx(VALUES["r1"] / 2, rel=1e-4)


def test_filter_fit_refuses_another_network():
    f_hz, admittance, transfer = sweep()
    with pytest.raises(ModelError):
        measure.fit_filter(f_hz, np.full(f_hz.size, 1 / 5e3, complex), transfer)


@pytest.mark.parametrize("damage", ["nan", "short", "zero"])
def test_filter_fit_refuses_garbled_sweeps(damage):
    f_hz, admittance, transfer = sweep()
    if damage == "nan":
        admittance[7] = np.nan
    elif damage == "short":
        f_hz = f_hz[:5]
    else:
        admittance[3] = 0
    with pytest.raises(ModelError):
        measure.fit_filter(f_hz, admittance, transfer)


# ----------------------------------------------------------------------------
# Pump fit
# ----------------------------------------------------------------------------
def currents(unit=50e-6, shares=None):
    shares = shares or {}
    table = {}
    for trim in range(8):
        mean = unit * (3 + trim)
        share = shares.get(trim, 0.0)
        table[trim] = (mean * (1 + share / 2), mean * (1 - share / 2))
    return table


def test_pump_unit_current():
    values = measure.pump_fit(currents(unit=47e-6), [1e-9])
    assert values["unit_a"] == pytest.approx(47e-6)
    assert values["base_units"] == 3


@pytest.mark.parametrize("shares, worst", [({1: 0.01, 5: -0.02}, -0.02), ({1: -0.01, 5: 0.02}, 0.02),
                                           ({5: -0.02, 1: 0.01}, -0.02)])
def test_pump_mismatch_keeps_sign_of_the_worst(shares, worst):
    assert measure.pump_fit(currents(shares=shares), [1e-9])["mismatch"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("shares", [{0: 0.02, 3: -0.005, 7: 0.01}, {0: -0.01, 3: 0.005, 7: -0.02}])
def test_pump_mismatch_of_the_trim_in_use(shares):
    values = measure.pump_fit(currents(shares=shares), [1e-9])
    for trim in range(8):
        assert measure.trim_mismatch(values, trim) == pytest.approx(shares.get(trim, 0.0), abs=1e-12)
    assert measure.trim_mismatch(values, 3) != values["mismatch"]


def test_pump_mismatch_survives_a_json_round_trip():
    values = json.loads(json.dumps(measure.pump_fit(currents(shares={2: -0.015}), [1e-9])))
    assert measure.trim_mismatch(values, 2) == pytest.approx(-0.015)


@pytest.mark.parametrize("values, trim", [({}, 3), ({"mismatch_by_trim": {"0": 0.01}}, 3),
                                          ({"mismatch_by_trim": {"3": "x"}}, 3),
                                          ({"mismatch_by_trim": {"3": 1.5}}, 3),
                                          ({"mismatch_by_trim": None}, 3)])
def test_pump_mismatch_of_an_unmeasured_or_garbled_trim_fails(values, trim):
    with pytest.raises(ModelError):
        measure.trim_mismatch(values, trim)


@pytest.mark.parametrize("off, worst", [([1e-10, -2e-9, 5e-10], -2e-9), ([-1e-10, 2e-9, -5e-10], 2e-9)])
def test_pump_leakage_keeps_sign_of_the_worst(off, worst):
    assert measure.pump_fit(currents(), off)["leak_a"] == worst


@pytest.mark.parametrize("table, off", [({}, [1e-9]), ({0: (150e-6, 0.0)}, [1e-9]),
                                        ({0: (np.nan, 150e-6)}, [1e-9]), (currents(), []),
                                        (currents(), [np.nan])])
def test_pump_fit_refuses_garbled_runs(table, off):
    with pytest.raises(ModelError):
        measure.pump_fit(table, off)


# ----------------------------------------------------------------------------
# Codes between the measured ones
# ----------------------------------------------------------------------------
def tank(code, vtune):
    """An LC tank whose capacitance rises by one bank step a code and falls with vtune."""
    inductance, fixed, step, tuning = 0.5e-9, 1.0e-12, 0.05e-12, 0.2e-12
    capacitance = fixed + step * code - tuning * (np.asarray(vtune) - 0.35)
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_codes_interpolate_exactly_for_a_linear_bank():
    vtune = np.array(measure.FIT_POINTS)
    table = measure.interpolate_codes({code: tank(code, vtune) for code in measure.MEASURED_CODES})
    for code in range(8):
        assert table[code] == pytest.approx(tank(code, vtune), rel=1e-12)


def test_codes_follow_a_measured_code_three():
    # a larger MSB step (code 3 measured as if it were 3.5) moves codes 1, 2 toward it
    # and codes 4 to 6 away from it, and leaves the measured codes exact
    vtune = np.array(measure.FIT_POINTS)
    measured = {0: tank(0, vtune), 3: tank(3.5, vtune), 7: tank(7, vtune)}
    table = measure.interpolate_codes(measured)
    assert table[3] == pytest.approx(tank(3.5, vtune), rel=1e-12)
    assert table[2] == pytest.approx(tank(2 + 1 / 3, vtune), rel=1e-12)
    assert table[5] == pytest.approx(tank(3.5 + 3.5 * 2 / 4, vtune), rel=1e-12)
    assert np.all(table[5] > tank(5.5, vtune)) and np.all(table[5] < tank(5, vtune))


@pytest.mark.parametrize("ends", [{0: [6e9, np.nan], 7: [5e9, 5.1e9]}, {0: [6e9, 6.1e9], 7: [5e9]},
                                  {0: [6e9, -6.1e9], 7: [5e9, 5.1e9]}, {7: [5e9, 5.1e9]},
                                  {0: [6e9, 6.1e9], 3: [5.5e9, 5.6e9]}])
def test_code_interpolation_refuses_garbled_ends(ends):
    with pytest.raises(ModelError):
        measure.interpolate_codes(ends)


# ----------------------------------------------------------------------------
# fit.json
# ----------------------------------------------------------------------------
def fit():
    vtune = list(measure.FIT_POINTS)
    modes = {}
    for mode, ratio, scale in (("high", 32, 1.0), ("low", 16, 0.5)):
        modes[mode] = {"ratio": ratio, "vtune": vtune,
                       "frequency_hz": [list(tank(code, vtune) * scale) for code in range(8)],
                       "trim": [3] * 8, "divider_delay_s": 150e-12}
    return {"generator": "benches/model.py", "corner": "tt", "netlist": "schematic", "reference_hz": 2e8,
            "modes": modes,
            "pump": {"unit_a": 50e-6, "base_units": 3, "mismatch": 0.01, "reset_s": 150e-12, "leak_a": 1e-9,
                     "mismatch_by_trim": {str(trim): 0.001 * (trim - 4) for trim in range(8)}},
            "filter": {"r1": 5e3, "c1": 80e-12, "c2": 3.2e-12, "r3": 2e3, "c3": 0.5e-12, "c_load": 0.6e-12}}


def test_parameters_from_a_fit():
    good = fit()
    p = measure.parameters(good, "high", 2, 5, 0.6)
    assert p.icp_a == pytest.approx(400e-6)
    assert p.mismatch == pytest.approx(0.001)
    assert measure.parameters(good, "high", 2, 0, 0.6).mismatch == pytest.approx(-0.004)
    assert p.ratio == 32
    assert p.kvco_hz_v == pytest.approx(float(measure.curve(good, "high", 2).kvco(0.6)))
    assert p.kvco_hz_v > 0


def test_fit_file_round_trip(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit()))
    assert measure.read_fit(path)["pump"]["unit_a"] == 50e-6


@pytest.mark.parametrize("damage", ["missing_code", "nan_frequency", "no_filter", "bad_trim", "bad_ratio",
                                    "missing_point", "no_trim_mismatch", "missing_trim_mismatch",
                                    "nan_trim_mismatch"])
def test_garbled_fit_fails(damage, tmp_path):
    broken = copy.deepcopy(fit())
    high = broken["modes"]["high"]
    if damage == "missing_code":
        high["frequency_hz"].pop()
    elif damage == "nan_frequency":
        high["frequency_hz"][3][2] = float("nan")
    elif damage == "no_filter":
        del broken["filter"]
    elif damage == "bad_trim":
        high["trim"][0] = 9
    elif damage == "bad_ratio":
        high["ratio"] = 16
    elif damage == "no_trim_mismatch":
        del broken["pump"]["mismatch_by_trim"]
    elif damage == "missing_trim_mismatch":
        del broken["pump"]["mismatch_by_trim"]["5"]
    elif damage == "nan_trim_mismatch":
        broken["pump"]["mismatch_by_trim"]["2"] = float("nan")
    else:
        high["frequency_hz"] = [row[:3] for row in high["frequency_hz"]]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ModelError):
        measure.read_fit(path)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError):
        measure.read_fit(tmp_path / "fit.json")


# ----------------------------------------------------------------------------
# Worst case over the operating points
# ----------------------------------------------------------------------------
def rows():
    return [{"bw": 3e6, "pm": 60.0, "mode": "high"}, {"bw": 6e6, "pm": 48.0, "mode": "low"},
            {"bw": 2e6, "pm": 55.0, "mode": "low"}]


def test_worst_picks_each_extreme_in_both_orders():
    for order in (rows(), rows()[::-1]):
        verdict = BENCH.worst(order)
        assert verdict["bw_min"]["bw"] == 2e6
        assert verdict["bw_max"]["bw"] == 6e6
        assert verdict["pm_min"]["pm"] == 48.0


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        BENCH.worst([])


def test_operating_points_hold_the_window_and_the_extremes():
    curve = measure.curve(fit(), "high", 4)
    points = BENCH.operating_points(curve)
    vtunes = [vtune for vtune, _ in points]
    assert vtunes[:3] == [0.35, 0.60, 0.85]
    slopes = [kvco for _, kvco in points]
    grid = np.linspace(0.35, 0.85, 501)
    assert min(slopes) == pytest.approx(float(np.min(curve.kvco(grid))), rel=1e-3)
    assert max(slopes) == pytest.approx(float(np.max(curve.kvco(grid))), rel=1e-3)


def test_trim_table_follows_kvco():
    table = BENCH.table_from_fit(fit())
    high = table["high"]
    assert len(high) == 8
    # lower codes tune faster, so they take the same or a smaller trim
    assert all(a <= b for a, b in zip(high, high[1:]))


def bandwidths(fits, mode, code, trim):
    rows = [row for one in fits for row in BENCH.code_rows(one, mode, code, trim)]
    return min(row["bw"] for row in rows), max(row["bw"] for row in rows)


@pytest.mark.parametrize("centre", [2, 5])
def test_table_centres_each_code_inside_the_limits(centre):
    # Limits 10 % outside code 3's range at the centre trim: that trim has 10 % of
    # margin at both ends, and a step either way loses it at one end
    fits = [fit()]
    low, high = bandwidths(fits, "high", 3, centre)
    table = BENCH.table_over_corners(fits, low / 1.1, high * 1.1)
    assert table["high"][3] == centre
    assert len(table["high"]) == len(table["low"]) == 8


def test_table_takes_the_worst_corner():
    # A second fit whose tank tunes 30 % faster raises the greatest bandwidth, so
    # the trim that suited the first fit alone steps down
    fast = fit()
    fast["modes"]["high"]["frequency_hz"] = [list(np.asarray(row) * 1.0 + (np.asarray(row) - row[0]) * 0.3)
                                             for row in fast["modes"]["high"]["frequency_hz"]]
    low, high = bandwidths([fit()], "high", 3, 4)
    alone = BENCH.table_over_corners([fit()], low / 1.1, high * 1.1)["high"][3]
    for fits in ([fit(), fast], [fast, fit()]):
        both = BENCH.table_over_corners(fits, low / 1.1, high * 1.1)["high"][3]
        assert alone == 4 and both < alone


@pytest.mark.parametrize("limits", [(0, 7e6), (7e6, 2.5e6), (-1, 7e6)])
def test_table_needs_a_bandwidth_range(limits):
    with pytest.raises(ModelError):
        BENCH.table_over_corners([fit()], *limits)
    with pytest.raises(ModelError):
        BENCH.table_over_corners([], 2.5e6, 7e6)


def test_garbled_trim_table_fails(tmp_path):
    path = tmp_path / "trim_table.json"
    path.write_text(json.dumps({"high": [3] * 7, "low": [3] * 8}))
    with pytest.raises(ModelError):
        BENCH.read_table(path)
    path.write_text(json.dumps({"high": [3] * 8}))
    with pytest.raises(ModelError):
        BENCH.read_table(path)


# ----------------------------------------------------------------------------
# Detector zero-charge offset
# ----------------------------------------------------------------------------
OFFSETS = {0.35: -6e-12, 0.60: 1e-12, 0.85: 5e-12}


@pytest.mark.parametrize("vtune, offset", [(0.475, -2.5e-12), (0.60, 1e-12), (0.80, 4.2e-12),
                                           (0.20, -6e-12), (0.95, 5e-12)])
def test_offset_interpolates_in_both_orders(vtune, offset):
    assert measure.offset_at(OFFSETS, vtune) == pytest.approx(offset, abs=1e-18)
    assert measure.offset_at(dict(reversed(list(OFFSETS.items()))), vtune) == pytest.approx(offset, abs=1e-18)


@pytest.mark.parametrize("offsets, vtune", [
    ({}, 0.6), ({0.6: 1e-12}, 0.6), ({0.35: np.nan, 0.85: 1e-12}, 0.6), (OFFSETS, np.nan),
    (OFFSETS, "mid"), ([1e-12, 2e-12], 0.6), ({0.35: 1e-12, "0.35": 2e-12}, 0.6),
])
def test_garbled_offsets_fail(offsets, vtune):
    with pytest.raises(ModelError):
        measure.offset_at(offsets, vtune)


# ----------------------------------------------------------------------------
# Divider delay and varactor load
# ----------------------------------------------------------------------------
INPUT = 1 / 6.4e9


def chain(stages, first=0.0, count=2000):
    """Edges of a divider path built forward from input falling edges: each stage is
    (delay, keep every n-th clock edge, offset), and the path comes back output first."""
    edges = first + INPUT * np.arange(count)
    path = [edges]
    for delay, every, offset in stages:
        edges = edges[offset::every] + delay
        path.append(edges)
    return path[::-1]


HIGH = [(25e-12, 2, 1), (90e-12, 1, 0), (70e-12, 2, 0), (70e-12, 2, 1), (70e-12, 2, 0), (40e-12, 1, 0),
        (70e-12, 2, 0), (60e-12, 1, 0)]


def test_divider_latency_beyond_an_input_period_comes_out_whole():
    total, stages = measure.chain_latency(chain(HIGH), 12e-9)
    assert total == pytest.approx(495e-12)
    assert total > 3 * INPUT
    assert stages == pytest.approx([delay for delay, _, _ in HIGH][::-1])


def test_divider_latency_of_the_low_mode_path():
    low = [(30e-12, 2, 0), (110e-12, 1, 0), (80e-12, 2, 1), (80e-12, 2, 0), (80e-12, 2, 1), (65e-12, 1, 0)]
    total, _ = measure.chain_latency(chain(low, first=3e-12), 12e-9)
    assert total == pytest.approx(445e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_divider_latency_is_the_median_over_feedback_edges(order):
    path = chain(HIGH)
    late = np.arange(path[0].size) % 2 == (0 if order > 0 else 1)
    path[0] = path[0] + np.where(late, 4e-12, 0.0)
    outputs = path[0][path[0] > 12e-9]
    expected = np.median(np.where(late[path[0] > 12e-9], 499e-12, 495e-12))
    assert outputs.size >= 3
    assert measure.chain_latency(path, 12e-9)[0] == pytest.approx(expected)


def test_divider_paths_follow_the_level():
    assert [signal for signal, _ in measure.DIVIDER_PATHS["high"]] == [
        "fb", "q4", "ck4", "q3", "q2", "q1", "ck1", "cq", "input"]
    assert [signal for signal, _ in measure.DIVIDER_PATHS["low"]] == ["fb", "q3", "q2", "q1", "ck1", "cq", "input"]
    assert measure.DIVIDER_PATHS["high"][-1] == ("input", "fall")
    assert set(signal for mode in ("high", "low") for signal, _ in measure.DIVIDER_PATHS[mode]) <= set(
        measure.DIVIDER_PROBES)


@pytest.mark.parametrize("damage", ["no_outputs", "one_output", "no_input", "late_input", "nan", "text",
                                    "falling_time", "short"])
def test_divider_latency_without_its_edges_fails(damage):
    path = chain(HIGH)
    if damage == "no_outputs":
        path[0] = np.array([])
    elif damage == "one_output":
        path[0] = path[0][path[0] > 12e-9][:1]
    elif damage == "no_input":
        path[-1] = np.array([])
    elif damage == "late_input":
        path[-1] = path[-1][path[-1] > 20e-9]
    elif damage == "nan":
        path[3] = np.append(path[3], np.nan)
    elif damage == "text":
        path[2] = ["a", "b"]
    elif damage == "falling_time":
        path[1] = path[1][::-1]
    else:
        path = path[:1]
    with pytest.raises(ModelError):
        measure.chain_latency(path, 12e-9)


def test_load_capacitance_known_answer():
    f_hz = np.array([2.7e6, 3.3e6])
    assert measure.load_capacitance(f_hz, [1e-6, 1e-6], 2 * np.pi * f_hz * 1.8e-12) == pytest.approx(1.8e-12)


def test_load_of_a_follower_gate_is_read_as_its_capacitance():
    f_hz = np.array([2.7e6, 3.0e6, 3.3e6])
    susceptance = 2 * np.pi * f_hz * 79e-15
    assert measure.load_capacitance(f_hz, -0.01 * susceptance, susceptance) == pytest.approx(79e-15)


@pytest.mark.parametrize("conductance, susceptance", [([1e-6], [-1e-5]), ([-1e-3], [1e-5]), ([-2e-6], [1e-5]),
                                                       ([np.nan], [1e-5]),
                                                       ([1e-6, 1e-6], [1e-5])])
def test_load_that_is_no_capacitance_fails(conductance, susceptance):
    with pytest.raises(ModelError):
        measure.load_capacitance([3e6], conductance, susceptance)


# ----------------------------------------------------------------------------
# Transistor cycles read for the replay
# ----------------------------------------------------------------------------
def pulses(time, starts, period, vdd, edge=30e-12):
    """Clock of linear 30 ps edges rising at each start, high for half a period."""
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - period / 2) / edge, 0, 1)
        value += vdd * (rise - fall)
    return value


def cycles_record(folder, lags, vdd=1.2):
    period = 5e-9
    time = np.arange(0, (len(lags) + 1) * period, 2e-12)
    starts = 1e-9 + period * np.arange(len(lags))
    reference = pulses(time, starts, period, vdd)
    feedback = pulses(time, starts + np.array(lags), period, vdd)
    np.savetxt(folder / "cycles_high.txt", np.column_stack([time, reference, feedback]))
    (folder / "command.log").write_text("preset_code = 3\ntrim = 2\n")
    (folder / "header.spice").write_text(f".param vdd={vdd}\n")


def test_transistor_cycles_give_their_errors(tmp_path):
    lags = [50e-12 - 2e-12 * k for k in range(13)]
    cycles_record(tmp_path, lags)
    found = BENCH.transistor_errors(tmp_path, "high")
    assert found["errors"] == pytest.approx(lags[-11:], abs=0.3e-12)
    assert (found["code"], found["trim"]) == (3, 2)


def test_transistor_cycles_with_a_missing_edge_fail(tmp_path):
    lags = [50e-12] * 5 + [3e-9] + [50e-12] * 6
    cycles_record(tmp_path, lags)
    with pytest.raises(ModelError):
        BENCH.transistor_errors(tmp_path, "high")


def test_transistor_cycles_absent_give_nothing(tmp_path):
    assert BENCH.transistor_errors(tmp_path, "high") is None


def test_kept_comparison_is_preferred(tmp_path):
    errors = [50e-12 - 2e-12 * k for k in range(11)]
    (tmp_path / "comparison_high.json").write_text(json.dumps(
        {"code": 4, "trim": 1, "prerun_period_s": 5.001e-9, "start_vtune": 0.55, "cycle_errors_s": errors}))
    found = BENCH.transistor_errors(tmp_path, "high")
    assert found["errors"] == pytest.approx(errors)
    assert (found["code"], found["trim"], found["period"], found["vtune"]) == (4, 1, 5.001e-9, 0.55)


@pytest.mark.parametrize("content", [{"code": 4, "trim": 1, "prerun_period_s": 5e-9, "start_vtune": 0.5,
                                      "cycle_errors_s": [1e-12] * 7},
                                     {"code": 4, "trim": 1, "start_vtune": 0.5, "cycle_errors_s": [1e-12] * 11},
                                     {"code": 4, "trim": 1, "prerun_period_s": 5e-9, "start_vtune": 0.5,
                                      "cycle_errors_s": [1e-12] * 10 + [None]}])
def test_garbled_comparison_fails(tmp_path, content):
    (tmp_path / "comparison_high.json").write_text(json.dumps(content))
    with pytest.raises(ModelError):
        BENCH.transistor_errors(tmp_path, "high")


def test_netlist_kind_names_drawn_cells(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "pfd"\nbench = "spur"\n')
    assert BENCH.netlist_kind(config) == "schematic"
    config.write_text('[[cell]]\nname = "bank"\nlayout = "layout/bank.gds"\n[[cell]]\nname = "pfd"\n')
    assert BENCH.netlist_kind(config) == "extracted bank, other cells schematic"
