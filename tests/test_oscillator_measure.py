# ============================================================================
# tests/test_oscillator_measure.py   oscillator measurement checks
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from regainclock import oscillator, waves


def tone(frequency_hz, amplitude=0.5, stop=20e-9, step=2e-12, second=None):
    time = np.arange(0, stop, step)
    value = amplitude * np.sin(2 * np.pi * frequency_hz * time + 0.3)
    if second:
        value += second[1] * np.sin(2 * np.pi * second[0] * time)
    return time, value


# ----------------------------------------------------------------------------
# Frequency from crossings
# ----------------------------------------------------------------------------
def test_frequency_known_answer():
    time, value = tone(6.4e9)
    assert oscillator.settled_frequency(time, value, 8e-9) == pytest.approx(6.4e9, rel=1e-5)
    time, value = tone(3.2e9)
    assert oscillator.settled_frequency(time, value, 4e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_ignores_inverted_waveform():
    time, value = tone(6.4e9)
    assert oscillator.settled_frequency(time, -value, 8e-9) == pytest.approx(6.4e9, rel=1e-5)


def test_dead_oscillator_raises():
    time, value = tone(6.4e9, amplitude=1e-3)
    with pytest.raises(oscillator.OscillatorError, match="dead"):
        oscillator.settled_frequency(time, value, 8e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.settled_frequency(time, np.zeros_like(time), 8e-9)


def test_drifting_frequency_raises():
    time = np.arange(0, 20e-9, 2e-12)
    phase = 2 * np.pi * 6.4e9 * (time + 0.02 * time ** 2 / 20e-9)
    with pytest.raises(oscillator.OscillatorError, match="unsettled"):
        oscillator.settled_frequency(time, 0.5 * np.sin(phase), 8e-9)


def test_growing_amplitude_raises():
    time, value = tone(6.4e9)
    with pytest.raises(oscillator.OscillatorError, match="amplitude"):
        oscillator.settled_frequency(time, value * (1 + time / 4e-9), 8e-9)


def test_garbled_record_raises():
    time, value = tone(6.4e9)
    value[100] = np.nan
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time, value, 8e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time[:1], value[:1], 0)
    with pytest.raises(waves.WaveformError):
        oscillator.settled_frequency(time, value, 30e-9)


# ----------------------------------------------------------------------------
# Rejection from the spectrum
# ----------------------------------------------------------------------------
def test_rejection_known_answer():
    time, value = tone(6.4e9, 0.5, second=(3.25e9, 0.005))
    assert oscillator.rejection_db(time, value, 8e-9, 6.4e9, 3.2e9) == pytest.approx(40, abs=0.5)
    time, value = tone(3.2e9, 0.5, second=(6.3e9, 0.05))
    assert oscillator.rejection_db(time, value, 4e-9, 3.2e9, 6.4e9) == pytest.approx(20, abs=0.5)


def test_rejection_sign_when_inactive_mode_wins():
    time, value = tone(6.4e9, 0.01, second=(3.2e9, 0.5))
    assert oscillator.rejection_db(time, value, 8e-9, 6.4e9, 3.2e9) == pytest.approx(-34, abs=0.5)


def test_rejection_needs_apart_frequencies():
    time, value = tone(6.4e9)
    with pytest.raises(ValueError):
        oscillator.rejection_db(time, value, 8e-9, 6.4e9, 6.5e9)


# ----------------------------------------------------------------------------
# Band edges and overlap
# ----------------------------------------------------------------------------
def test_band_edges_known_answer():
    curves = {0: [6.9e9, 7.1e9], 1: [6.0e9, 6.3e9]}
    assert oscillator.band_edges(curves) == (6.0e9, 7.1e9)


def test_overlap_picks_the_least_in_both_orders():
    overlapping = {0: [7.0e9, 7.3e9], 1: [6.8e9, 7.1e9], 2: [6.6e9, 6.82e9]}
    expected = (6.82 - 6.8) / ((6.8 + 7.1 + 6.6 + 6.82) / 4) * 100
    assert oscillator.overlap_pct(overlapping) == pytest.approx(expected)
    reversed_codes = {0: [6.6e9, 6.82e9], 1: [6.8e9, 7.1e9], 2: [7.0e9, 7.3e9]}
    assert oscillator.overlap_pct(reversed_codes) == pytest.approx(expected)


def test_gap_is_negative():
    gap = {0: [7.0e9, 7.3e9], 1: [6.6e9, 6.9e9]}
    assert oscillator.overlap_pct(gap) == pytest.approx(-0.1 / 6.95 * 100)


def test_overlap_rejects_missing_codes():
    with pytest.raises(ValueError):
        oscillator.overlap_pct({0: [7.0e9, 7.3e9], 2: [6.6e9, 6.9e9]})
    with pytest.raises(ValueError):
        oscillator.overlap_pct({0: [7.0e9, 7.3e9]})
    with pytest.raises(ValueError):
        oscillator.band_edges({0: [7.0e9, np.nan]})


# ----------------------------------------------------------------------------
# Local Kvco
# ----------------------------------------------------------------------------
def test_local_kvco_known_answer():
    slope, spread = oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, 6.4e9, 6.45e9])
    assert slope == pytest.approx([400e6, 200e6])
    assert spread == pytest.approx(100 / 3)
    slope, spread = oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, 6.35e9, 6.45e9])
    assert spread == pytest.approx(100 / 3)


def test_end_kvco_known_answer():
    bottom, top = oscillator.end_kvco([0.35, 0.40, 0.80, 0.85], [6.20e9, 6.22e9, 6.38e9, 6.39e9])
    assert bottom == pytest.approx(400e6, rel=1e-6)
    assert top == pytest.approx(200e6, rel=1e-6)


def test_end_kvco_keeps_the_ends_apart():
    bottom, top = oscillator.end_kvco([0.35, 0.40, 0.80, 0.85], [6.20e9, 6.21e9, 6.37e9, 6.39e9])
    assert (bottom, top) == (pytest.approx(200e6), pytest.approx(400e6))
    bottom, top = oscillator.end_kvco([0.35, 0.40, 0.80, 0.85], [6.21e9, 6.20e9, 6.37e9, 6.39e9])
    assert bottom == pytest.approx(-200e6)


@pytest.mark.parametrize("vtune, frequency", [
    ([0.35, 0.40, 0.85], [6.2e9, 6.22e9, 6.39e9]),
    ([0.35, 0.40, 0.80, 0.85], [6.2e9, 6.22e9, 6.38e9]),
    ([0.40, 0.35, 0.80, 0.85], [6.2e9, 6.22e9, 6.38e9, 6.39e9]),
    ([0.35, 0.40, 0.80, 0.85], [6.2e9, np.nan, 6.38e9, 6.39e9]),
    ([0.35, 0.40, 0.80, 0.85], [6.2e9, 0.0, 6.38e9, 6.39e9]),
    ([0.35, 0.40, 0.80, 0.85], ["6.2e9", None, 6.38e9, 6.39e9]),
])
def test_end_kvco_rejects_bad_input(vtune, frequency):
    with pytest.raises(ValueError):
        oscillator.end_kvco(vtune, frequency)


def test_local_kvco_rejects_bad_input():
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.35, 0.85], [6.3e9, 6.4e9])
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.85, 0.6, 0.35], [6.3e9, 6.4e9, 6.5e9])
    with pytest.raises(ValueError):
        oscillator.local_kvco([0.35, 0.6, 0.85], [6.3e9, np.nan, 6.5e9])


# ----------------------------------------------------------------------------
# Modal admittance and loop gain
# ----------------------------------------------------------------------------
def parallel_tank(frequency_hz, conductance, capacitance=1e-12, resonance=6.4e9):
    omega = 2 * np.pi * frequency_hz
    inductance = 1 / ((2 * np.pi * resonance) ** 2 * capacitance)
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_modal_admittance_known_answer():
    frequency_hz = np.linspace(2e9, 9e9, 1401)
    f0, g0, q = oscillator.modal_admittance(frequency_hz, parallel_tank(frequency_hz, 5e-3), 6.4e9)
    assert f0 == pytest.approx(6.4e9, rel=1e-3)
    assert g0 == pytest.approx(5e-3, rel=1e-3)
    assert q == pytest.approx(2 * np.pi * 6.4e9 * 1e-12 / 5e-3, rel=1e-2)


def test_loop_gain_known_answer_and_sign():
    assert oscillator.loop_gain(5e-3, -5e-3) == pytest.approx(2.0)
    assert oscillator.loop_gain(5e-3, 2.5e-3) == pytest.approx(0.5)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.loop_gain(-1e-3, 1e-3)


def test_modal_admittance_without_resonance_raises():
    frequency_hz = np.linspace(2e9, 9e9, 100)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.modal_admittance(frequency_hz, 1e-3 + 1j * np.ones(100), 6.4e9)


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------
def modulated(deviation, tone_hz=50e6, carrier=6.4e9, stop=52e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * carrier * time - deviation / tone_hz * np.cos(2 * np.pi * tone_hz * time)
    return time, 0.5 * np.sin(phase)


def test_frequency_deviation_known_answer():
    time, value = modulated(2e6)
    assert oscillator.frequency_deviation(time, value, 12e-9, 50e6) == pytest.approx(2e6, rel=0.02)
    time, value = modulated(4e6)
    assert oscillator.frequency_deviation(time, value, 12e-9, 50e6) == pytest.approx(4e6, rel=0.02)


def test_frequency_deviation_needs_two_tone_periods():
    time, value = modulated(2e6, stop=30e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.frequency_deviation(time, value, 12e-9, 50e6)


# ----------------------------------------------------------------------------
# Held code
# ----------------------------------------------------------------------------
HELD = {1: (0.985e9, 1.000e9, 1.016e9), 0: (1.003e9, 1.020e9, 1.035e9)}


def test_spread_known_answer_in_both_orders():
    assert oscillator.spread_pct([100.0, 101.0, 100.5]) == pytest.approx(1.0)
    assert oscillator.spread_pct([101.0, 100.0]) == pytest.approx(1.0)


def test_spread_rejects_bad_input():
    for bad in ([100.0], [100.0, np.nan], [100.0, -1.0], []):
        with pytest.raises(ValueError):
            oscillator.spread_pct(bad)


def test_held_margins_known_answer():
    margins = oscillator.held_margins(HELD, 0.1, 0.4)
    assert margins[1, "up"] == pytest.approx(1.6 - 1.0 - 0.4 - 0.1, abs=1e-9)
    assert margins[0, "down"] == pytest.approx((1 - 1.003 / 1.02) * 100 - (1 - 1 / 1.02) * 50 - 0.5, abs=1e-9)
    assert set(margins) == {(1, "up"), (0, "down")}


def test_held_margins_drift_and_resolution_count_once():
    base = oscillator.held_margins(HELD, 0.1, 0.4)
    doubled = oscillator.held_margins(HELD, 0.2, 0.4)
    finer = oscillator.held_margins(HELD, 0.1, resolution_pct=0.2)
    for side in base:
        assert doubled[side] == pytest.approx(base[side] - 0.1)
        assert finer[side] == pytest.approx(base[side] + 0.2)


def test_held_margins_same_in_both_orders():
    forward = oscillator.held_margins(dict(HELD), 0.1, 0.4)
    backward = oscillator.held_margins(dict(reversed(list(HELD.items()))), 0.1, 0.4)
    assert forward == pytest.approx(backward)
    # a short half is found on either side
    short_up = oscillator.held_margins({1: (0.985e9, 1.0e9, 1.012e9), 0: HELD[0]}, 0.0, 0.4)
    assert short_up[1, "up"] < 0 < short_up[0, "down"]
    short_down = oscillator.held_margins({1: HELD[1], 0: (1.012e9, 1.020e9, 1.035e9)}, 0.0, 0.4)
    assert short_down[0, "down"] < 0 < short_down[1, "up"]


def test_held_margins_reject_bad_input():
    with pytest.raises(ValueError):
        oscillator.held_margins({0: HELD[0]}, 0.1, 0.4)
    with pytest.raises(ValueError):
        oscillator.held_margins({**HELD, 0: (1.035e9, 1.020e9, 1.003e9)}, 0.1, 0.4)
    with pytest.raises(ValueError):
        oscillator.held_margins({**HELD, 0: (1.003e9, np.nan, 1.035e9)}, 0.1, 0.4)
    with pytest.raises(ValueError):
        oscillator.held_margins({**HELD, 0: (1.003e9, 1.020e9)}, 0.1, 0.4)
    for drift in (-0.1, np.nan):
        with pytest.raises(ValueError):
            oscillator.held_margins(HELD, drift, 0.4)


def test_conditions_follow_the_header():
    deck = oscillator.transient_deck("low", 3, 0.6, "held", conditions=(125, 1.14))
    lines = deck.splitlines()
    assert lines[0] == ".temp 125" and lines[1] == ".param vdd=1.14"
    assert "Vdd     vdd     0  {vdd}" in lines
    assert ".temp" not in oscillator.transient_deck("low", 3, 0.6, "own")
    for bad in ((125, 12), (1250, 1.14)):
        with pytest.raises(ValueError):
            oscillator.transient_deck("low", 3, 0.6, "held", conditions=bad)


def test_search_resolution_from_the_long_count(tmp_path):
    source = tmp_path / "band_search.sv"
    source.write_text("module band_search #(\n    parameter int SHORT  = 64,\n    parameter int LONG   = 256,\n"
                      "    parameter int SETTLE = 8\n) ();\nendmodule\n")
    assert oscillator.search_resolution_pct(source) == pytest.approx(100 / 512)
    source.write_text(source.read_text().replace("LONG   = 256", "LONG   = 128"))
    assert oscillator.search_resolution_pct(source) == pytest.approx(100 / 256)


def test_search_resolution_of_the_logic_as_built():
    assert oscillator.search_resolution_pct() == pytest.approx(100 / 288)


def test_search_resolution_rejects_missing_or_garbled_source(tmp_path):
    with pytest.raises(ValueError):
        oscillator.search_resolution_pct(tmp_path / "absent.sv")
    garbled = tmp_path / "band_search.sv"
    garbled.write_text("module band_search #(parameter int SHORT = 64) ();\nendmodule\n")
    with pytest.raises(ValueError):
        oscillator.search_resolution_pct(garbled)
    garbled.write_text("parameter int LONG = 256,\nparameter int LONG = 512)\n")
    with pytest.raises(ValueError):
        oscillator.search_resolution_pct(garbled)


# ----------------------------------------------------------------------------
# Committed fit as the start of a code search
# ----------------------------------------------------------------------------
def write_fit(folder, corner, table, vtune=(0.35, 0.60, 0.85)):
    import json
    path = folder / f"{corner}.json"
    path.write_text(json.dumps({"modes": {"high": {"vtune": list(vtune), "frequency_hz": table}}}))
    return path


def test_committed_codes_picks_nearest_and_neighbour_toward_target(tmp_path):
    # code k centre 6.5 - 0.07 k GHz: code 1 (6.43) is nearest 6.4 and lies above it
    table = [[f - 0.1e9, f, f + 0.1e9] for f in (6.5e9 - 0.07e9 * k for k in range(8))]
    write_fit(tmp_path, "tt", table)
    assert oscillator.committed_codes("high", 6.4e9, "tt", tmp_path) == (1, 2)
    # 6.45 GHz: code 1 again, now below the target, so the neighbour is code 0
    assert oscillator.committed_codes("high", 6.45e9, "tt", tmp_path) == (1, 0)


def test_committed_codes_interpolates_at_mid_window(tmp_path):
    # the centre of code 0 is read at 0.60 V, not at a window end
    table = [[6.0e9, 6.40e9, 6.9e9], [5.9e9, 6.33e9, 6.8e9]]
    write_fit(tmp_path, "ss", table)
    assert oscillator.committed_codes("high", 6.4e9, "ss", tmp_path)[0] == 0
    assert oscillator.committed_codes("high", 6.33e9, "ss", tmp_path)[0] == 1


def test_committed_codes_end_codes_stay_in_range(tmp_path):
    table = [[f - 0.1e9, f, f + 0.1e9] for f in (6.5e9 - 0.07e9 * k for k in range(8))]
    write_fit(tmp_path, "tt", table)
    assert oscillator.committed_codes("high", 5.0e9, "tt", tmp_path) == (7, 7)
    assert oscillator.committed_codes("high", 7.0e9, "tt", tmp_path) == (0, 0)


def test_committed_codes_missing_fit_returns_none(tmp_path):
    assert oscillator.committed_codes("high", 6.4e9, "tt", tmp_path) is None


@pytest.mark.parametrize("text", ["{", '{"modes": {}}', '{"modes": {"high": {"vtune": [0.6], "frequency_hz": [1, 2]}}}',
                                  '{"modes": {"high": {"vtune": [0.35, 0.6], "frequency_hz": [[1, "x"], [2, 3]]}}}'])
def test_committed_codes_garbled_fit_raises(tmp_path, text):
    (tmp_path / "tt.json").write_text(text)
    with pytest.raises(ValueError):
        oscillator.committed_codes("high", 6.4e9, "tt", tmp_path)


# ----------------------------------------------------------------------------
# Bias block at its operating point
# ----------------------------------------------------------------------------
PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i_ib_core = 5.36e-05
i_ib_sec = 6.54e-05
v_vvar0 = 4.58e-01
v_vvar1 = 6.28e-01
v_vvar2 = 8.77e-01
v_vsec = 1.51e-01
"""


def test_read_bias_known_answer():
    values = oscillator.read_bias(PRINTED)
    assert values["ib_core"] == pytest.approx(53.6e-6)
    assert values["ib_sec"] == pytest.approx(65.4e-6)
    assert values["vvar2"] == pytest.approx(0.877)
    assert values["vsec"] == pytest.approx(0.151)


@pytest.mark.parametrize("text", ["", PRINTED.replace("v_vvar1 = 6.28e-01\n", ""),
                                  PRINTED.replace("i_ib_sec = 6.54e-05", "i_ib_sec = nan")])
def test_read_bias_missing_or_garbled_raises(text):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.read_bias(text)


def test_stand_in_signs_sink_source_and_off():
    values = {"ib_core": 53.6e-6, "ib_cml": -99.6e-6, "ib_sec": 2e-12, "vmid": 0.607}
    lines = oscillator.stand_in(values, ("ib_core", "ib_cml", "ib_sec"), ("vmid",)).splitlines()
    # A sink draws from its node to ground, a source drives into its node
    assert lines[0].split()[1:3] == ["ib_core", "0"] and float(lines[0].split()[-1]) == pytest.approx(53.6e-6)
    assert lines[1].split()[1:3] == ["0", "ib_cml"] and float(lines[1].split()[-1]) == pytest.approx(99.6e-6)
    assert lines[2].startswith("Rib_sec ib_sec 0")
    assert lines[3].split()[1:] == ["vmid", "0", "dc", "0.607"]


def test_stand_in_missing_value_raises():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.stand_in({"ib_core": float("nan"), "ib_sec": 1e-5, "vvar0": 0.4, "vvar1": 0.6,
                             "vvar2": 0.8, "vsec": 0.15})
    with pytest.raises(KeyError):
        oscillator.stand_in({"ib_core": 1e-5})


def test_probe_currents_routes_each_output_through_a_source():
    text = oscillator.probe_currents(oscillator.BIAS_LINE, ("ib_core", "ib_sec"))
    first, *sources = text.splitlines()
    assert " m_ib_core m_ib_sec " in first and " ib_core " not in first
    assert sources == ["Vm_ib_core ib_core m_ib_core 0", "Vm_ib_sec ib_sec m_ib_sec 0"]
    with pytest.raises(ValueError):
        oscillator.probe_currents(oscillator.BIAS_LINE, ("ib_missing",))


def test_brief_run_is_shorter_than_quick_and_holds_its_cycles():
    for mode, setting in oscillator.MODES.items():
        brief = setting["brief_settle"] + setting["brief_window"]
        assert brief < setting["quick_settle"] + setting["quick_window"]
        assert setting["brief_window"] * setting["nominal"] >= oscillator.BRIEF_CYCLES + 1
    with pytest.raises(ValueError):
        oscillator.run_point("high", 3, 0.6, long=True, brief=True)


# ----------------------------------------------------------------------------
# Start after a wake and a mode change
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def test_start_frequency_reads_the_window_before_the_end():
    time = np.arange(0, 30e-9, 2e-12)
    # 6.3 GHz until 20 ns, then 6.4 GHz, phase continuous
    phase = 2 * np.pi * np.where(time < 20e-9, 6.3e9 * time, 6.3e9 * 20e-9 + 6.4e9 * (time - 20e-9))
    value = 0.4 * np.sin(phase + 0.3)
    assert oscillator.start_frequency(time, value, 29e-9, 4e-9) == pytest.approx(6.4e9, rel=2e-4)
    assert oscillator.start_frequency(time, value, 19e-9, 4e-9) == pytest.approx(6.3e9, rel=2e-4)


def test_start_frequency_of_a_dead_or_short_record_raises():
    time, value = tone(6.4e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.start_frequency(time, value * 1e-3, 18e-9, 4e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.start_frequency(time, value, 25e-9, 4e-9)
    with pytest.raises(waves.WaveformError):
        oscillator.start_frequency(time, value, 2e-9, 4e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.start_frequency(time, value, 18e-9, window=1e-9)


def test_sequencer_cycles_of_each_mode():
    assert oscillator.sequencer_cycles("high", CASES / "start_sequencer.sv") == {"HOLD": 4, "RUN": 24}
    assert oscillator.sequencer_cycles("low", CASES / "start_sequencer.sv") == {"HOLD": 4, "RUN": 16}


@pytest.mark.parametrize("source", ["start_sequencer_no_hold.sv", "no_such_sequencer.sv"])
def test_sequencer_cycles_missing_or_garbled_raise(source):
    with pytest.raises(ValueError):
        oscillator.sequencer_cycles("high", CASES / source)
    with pytest.raises(ValueError):
        oscillator.sequencer_cycles("third", CASES / "start_sequencer.sv")


def test_start_times_follow_the_sequencer():
    times = oscillator.start_times({"HOLD": 4, "RUN": 24})
    assert times["off"] == pytest.approx(oscillator.PRIOR_TIME)
    assert times["on"] - times["off"] == pytest.approx(20e-9)
    assert times["end"] - times["on"] == pytest.approx(120e-9)
    assert oscillator.start_times({"HOLD": 4, "RUN": 16})["end"] - times["on"] == pytest.approx(80e-9)


def lines_of(deck, prefix):
    return [line for line in deck.splitlines() if line.startswith(prefix)]


def test_start_deck_follows_the_sequence():
    deck, times = oscillator.start_deck("high", 3, 0.6, "start")
    (fast,) = lines_of(deck, "Vfast")
    assert f"pwl(0 0 {times['off']:.6g} 0" in fast and f"{times['end']:.6g} {{vdd}} {times['end'] + 20e-12:.6g} 0)" in fast
    (enable,) = lines_of(deck, "Ven ")
    assert f"{times['off'] + 20e-12:.6g} 0 {times['on']:.6g} 0 {times['on'] + 20e-12:.6g} {{vdd}})" in enable
    (mode,) = lines_of(deck, "Vhi")
    assert mode.endswith("{vdd})") and "pwl(0 {vdd}" in mode
    (core,) = lines_of(deck, "Xosc")
    assert " en 0 fast hi " in core


def test_start_deck_of_a_change_starts_in_the_other_mode():
    deck, times = oscillator.start_deck("high", 3, 0.6, "start", change=True)
    (mode,) = lines_of(deck, "Vhi")
    assert mode.startswith(f"Vhi     hi      0  pwl(0 0 {times['off']:.6g} 0") and mode.endswith("{vdd})")
    deck, _ = oscillator.start_deck("low", 3, 0.6, "start", change=True)
    (mode,) = lines_of(deck, "Vhi")
    assert "pwl(0 {vdd}" in mode and mode.endswith(" 0)")

