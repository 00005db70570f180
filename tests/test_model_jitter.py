# ============================================================================
# tests/test_model_jitter.py   jitter estimate arithmetic
# ============================================================================
import numpy as np
import pytest

from model import jitter

CARRIER = 6.4e9


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------
def test_flat_phase_noise_known_jitter():
    offsets = np.logspace(4, 8, 9)
    ssb = np.full(offsets.size, 1e-14)
    expected = np.sqrt(2 * 1e-14 * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert jitter.rms_jitter_s(offsets, ssb, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(35.2e-15, rel=1e-3)


def test_one_over_f_squared_known_jitter():
    offsets = np.array([1e3, 1e5, 1e9])
    ssb = 1e-3 / offsets ** 2
    expected = np.sqrt(2 * 1e-3 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * CARRIER)
    assert jitter.rms_jitter_s(offsets, ssb, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment():
    offsets = np.array([1e4, 1e8])
    assert jitter.integrate_power_law(offsets, 1.0 / offsets) == pytest.approx(np.log(1e4), rel=1e-9)


def test_integral_limits_are_the_band():
    offsets = np.logspace(3, 9, 13)
    ssb = np.full(offsets.size, 1e-14)
    narrow = jitter.rms_jitter_s(offsets, ssb, CARRIER, 1e6, 1e7)
    assert narrow == pytest.approx(np.sqrt(2 * 1e-14 * 9e6) / (2 * np.pi * CARRIER), rel=1e-9)


@pytest.mark.parametrize("offsets, ssb", [
    (np.array([1e4, 1e6, 1e8]), np.array([1e-14, np.nan, 1e-14])),
    (np.array([1e4, 1e6, 1e8]), np.array([1e-14, -1e-14, 1e-14])),
    (np.array([1e4, 1e8, 1e6]), np.array([1e-14, 1e-14, 1e-14])),
    (np.array([1e4, 1e8]), np.array([1e-14])),
    (np.array([1e5, 1e8]), np.array([1e-14, 1e-14])),
    (np.array([1e4, 1e7]), np.array([1e-14, 1e-14])),
    (np.array([1e4]), np.array([1e-14])),
])
def test_garbled_spectrum_fails(offsets, ssb):
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter_s(offsets, ssb, CARRIER)


def test_phase_rate_to_ssb():
    offsets = np.array([1e6, 1e7])
    ssb = jitter.ssb_from_phase_rate(offsets, 8.0)
    assert ssb == pytest.approx(8.0 / (2 * (2 * np.pi * offsets) ** 2))


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def test_sinusoidal_isf_white_noise_known_result():
    # Gamma = cos(phase) with white noise: L = Gamma_rms^2 S / (2 dw^2), Gamma_rms^2 = 1/2
    phases = 2 * np.pi * np.arange(16) / 16
    peak, density = 3e13, 4e-24
    noise = {"primary": np.full(16, density), "secondary": np.zeros(16), "sum": np.full(16, density)}
    rate = jitter.phase_rate_density(peak * np.cos(phases), np.zeros(16), noise)
    assert rate == pytest.approx(peak ** 2 * density / 2, rel=1e-12)
    offset = np.array([1e6])
    expected = peak ** 2 * density / (4 * (2 * np.pi * 1e6) ** 2)
    assert jitter.ssb_from_phase_rate(offset, rate)[0] == pytest.approx(expected, rel=1e-12)


def test_correlated_windings_add_in_amplitude():
    phases = 2 * np.pi * np.arange(16) / 16
    isf = np.cos(phases)
    one = np.full(16, 1.0)
    correlated = jitter.phase_rate_density(isf, isf, {"primary": one, "secondary": one, "sum": 4 * one})
    independent = jitter.phase_rate_density(isf, isf, {"primary": one, "secondary": one, "sum": 2 * one})
    opposed = jitter.phase_rate_density(isf, -isf, {"primary": one, "secondary": one, "sum": 4 * one})
    assert correlated == pytest.approx(2.0)
    assert independent == pytest.approx(1.0)
    assert opposed == pytest.approx(0.0, abs=1e-12)


def test_cyclostationary_noise_weights_by_phase():
    phases = 2 * np.pi * np.arange(4) / 4
    isf = np.array([1.0, 0.0, -1.0, 0.0])
    noise = np.array([2.0, 5.0, 0.0, 5.0])
    rate = jitter.phase_rate_density(isf, np.zeros(4), {"primary": noise, "secondary": np.zeros(4), "sum": noise})
    assert rate == pytest.approx(0.5)
    del phases


@pytest.mark.parametrize("bad", ["nan", "negative", "short"])
def test_garbled_isf_or_noise_fails(bad):
    isf = np.ones(8)
    noise = {"primary": np.ones(8), "secondary": np.ones(8), "sum": np.ones(8) * 4}
    if bad == "nan":
        isf = isf.copy()
        isf[3] = np.nan
    elif bad == "negative":
        noise["primary"] = -noise["primary"]
    else:
        noise["sum"] = noise["sum"][:-1]
    with pytest.raises(jitter.JitterError):
        jitter.phase_rate_density(isf, np.ones(8), noise)


def test_sensitivity_fit_recovers_a_sine():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 24))
    fit = jitter.Sensitivity(phases, 2e13 * np.sin(phases + 0.4))
    grid = np.linspace(0, 2 * np.pi, 7)
    assert fit(grid) == pytest.approx(2e13 * np.sin(grid + 0.4), abs=1e3)
    assert fit.rms() == pytest.approx(2e13 / np.sqrt(2), rel=1e-9)


def test_sensitivity_needs_enough_samples():
    with pytest.raises(jitter.JitterError):
        jitter.Sensitivity(np.linspace(0, 6, 8), np.ones(8))


def test_kick_phases_known_answer():
    rising = np.arange(10) * 1e-10
    phases = jitter.kick_phases(rising, np.array([2.25e-10, 5.75e-10]))
    assert phases == pytest.approx([np.pi / 2, 3 * np.pi / 2])
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases(rising, np.array([9.5e-10]))


def test_kick_shifts_known_steps():
    period = 1e-10
    free = np.arange(200) * period / 2
    kicks = np.array([20e-10, 50e-10, 80e-10])
    steps = np.array([0.3e-12, -0.5e-12, 0.2e-12])
    kicked = free + sum(step * (free > kick) for step, kick in zip(steps, kicks))
    assert jitter.kick_shifts(free, kicked, kicks, 2 * period) == pytest.approx(steps, abs=1e-18)


def test_kick_shifts_missing_crossing_fails():
    free = np.arange(100) * 1e-11
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(free, free[:-1], np.array([5e-10]), 2e-11)
    broken = free.copy()
    broken[40] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(free, broken, np.array([5e-10]), 2e-11)


def test_kick_schedule_spreads_phases():
    for error in (-1e-4, 0.0, 1e-4):
        times, windings, charges = jitter.kick_schedule(1 / CARRIER)
        phases = 2 * np.pi * ((times - times[0]) * CARRIER * (1 + error) % 1)
        for winding in ("primary", "secondary"):
            chosen = windings == winding
            assert chosen.sum() == jitter.KICKS
            assert jitter.largest_gap(phases[chosen]) < jitter.MOST_GAP
            assert set(np.sign(charges[chosen])) == {-1.0, 1.0}
    assert np.diff(times).min() > jitter.KICK_CYCLES / CARRIER


def test_largest_gap_known_answer():
    assert jitter.largest_gap([0.0, 1.0, 4.0]) == pytest.approx(3.0)
    assert jitter.largest_gap([0.5, 2 * np.pi - 0.5]) == pytest.approx(2 * np.pi - 1.0)
    with pytest.raises(jitter.JitterError):
        jitter.largest_gap([])


def test_kick_shifts_guard_skips_the_kicked_crossing():
    period = 1e-10
    free = np.arange(200) * period / 2
    kicks = np.array([20.02e-10, 50e-10])
    kicked = free + 0.3e-12 * (free > 20e-10) + 0.1e-12 * (free > 50e-10)
    kicked[40] += 0.5e-12
    unguarded = jitter.kick_shifts(free, kicked, kicks, 2 * period)
    guarded = jitter.kick_shifts(free, kicked, kicks, 2 * period, guard=5e-12)
    assert guarded == pytest.approx([0.3e-12, 0.1e-12], abs=1e-18)
    assert unguarded[0] != pytest.approx(0.3e-12, abs=1e-15)


# ----------------------------------------------------------------------------
# Loop shaping and sampled sources
# ----------------------------------------------------------------------------
def test_shaped_ssb_uses_squared_magnitude():
    offsets = np.array([1e5, 1e6])
    ssb = jitter.shaped_ssb(offsets, np.array([2j, 0.5]), np.array([1.0, 4.0]))
    assert ssb == pytest.approx([2.0, 0.5])
    with pytest.raises(jitter.JitterError):
        jitter.shaped_ssb(offsets, np.array([1.0]), np.array([1.0, 4.0]))


def test_pump_average_duty():
    offsets = np.logspace(4, 10, 25)
    flat = jitter.pump_average(offsets, np.full(offsets.size, 1e-22), 0.04, 2e8)
    assert flat == pytest.approx(np.full(offsets.size, 0.04e-22), rel=0.02)
    slow = np.where(offsets < 1e8, 1e-22, 0.0)
    passed = jitter.pump_average(offsets, slow, 0.04, 2e8)
    assert passed[0] == pytest.approx(0.04 ** 2 * 1e-22, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.pump_average(offsets, np.full(offsets.size, 1e-22), 1.5, 2e8)
    with pytest.raises(jitter.JitterError):
        jitter.pump_average(offsets, np.full(offsets.size, -1e-22), 0.04, 2e8)


def test_edge_density():
    assert jitter.edge_density(1e-13, 2e8) == pytest.approx(1e-34)
    with pytest.raises(jitter.JitterError):
        jitter.edge_density(np.nan, 2e8)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
def test_raw_round_trip(tmp_path):
    header = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(xosc.p1)\tvoltage\nBinary:\n")
    table = np.array([[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.3]])
    path = tmp_path / "a.raw"
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    vectors = jitter.read_raw(path)
    assert vectors["v(xosc.p1)"] == pytest.approx([0.1, 0.2, 0.3])
    path.write_bytes(header.encode() + table.astype("<f8").tobytes()[:-8])
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(path)
    path.write_text("not a raw file")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(path)


def test_held_nodes_leave_the_coil_and_kit_cells_free():
    names = ["time", "v(xosc.p1)", "v(xosc.p2)", "v(xosc.s1)", "v(xosc.s2)", "v(xosc.xtf.pm1)",
             "v(xosc.xcore.ts)", "v(xosc.xbankp.xca0.1)", "v(vdd)", "v(xosc.bp)", "v(xosc.nsec)"]
    hard, soft = jitter.held_nodes({name: None for name in names})
    assert hard == ["xosc.p1", "xosc.p2", "xosc.s1", "xosc.s2"]
    assert soft == ["xosc.nsec", "xosc.xcore.ts"]
    with pytest.raises(jitter.JitterError):
        jitter.held_nodes({"v(xosc.p1)": None})


# ----------------------------------------------------------------------------
# Edge jitter of the detector and divider
# ----------------------------------------------------------------------------
def test_edge_variance_known_answer():
    # 1e-22 A^2/Hz on 10 fF slewing 40 mV/ps over 1.2 V
    variance = jitter.edge_variance(1e-22, 10e-15, 4e10, 1.2)
    assert variance == pytest.approx(1e-22 * 1.2 / (4 * 1e-28 * 6.4e31), rel=1e-12)
    assert jitter.edge_variance(1e-22, 10e-15, 8e10, 1.2) == pytest.approx(variance / 8)
    for bad in ((np.nan, 1e-14, 4e10, 1.2), (1e-22, 0.0, 4e10, 1.2), (-1e-22, 1e-14, 4e10, 1.2)):
        with pytest.raises(jitter.JitterError):
            jitter.edge_variance(*bad)


def test_edge_path_walks_back_from_the_output():
    time = np.arange(0, 3e-9, 1e-12)

    def ramp(start, rising):
        value = np.clip((time - start) / 50e-12, 0, 1) * 1.2
        return value if rising else 1.2 - value

    vectors = {"time": time, "v(a)": ramp(1.00e-9, False), "v(b)": ramp(1.05e-9, True),
               "v(c)": ramp(1.12e-9, True) * (time < 2.5e-9)}
    found = jitter.edge_path(time, vectors, ["a", "b", "c"], 0.5e-9)
    assert [node for node, *_ in found] == ["a", "b", "c"]
    assert [crossing for _, crossing, _, _ in found] == pytest.approx([1.025e-9, 1.075e-9, 1.145e-9], abs=1e-13)
    assert [slew for _, _, slew, _ in found] == pytest.approx([2.4e10] * 3, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.edge_path(time, vectors, ["a", "b", "c"], 2.0e-9)
    with pytest.raises(jitter.JitterError):
        jitter.edge_path(time, vectors, ["a", "missing", "c"], 0.5e-9)


def test_level_nodes_skip_device_internals():
    names = ["time", "v(xpfd.ay)", "v(up)", "v(n.xpfd.xma1.nsg13_lv_pmos#gp)", "v(ref)", "i(vdd)",
             "v(xdiv.xprescale.qp)", "v(xdiv.xprescale.xc1.1)", "v(xpfd.xma1.1)"]
    assert jitter.level_nodes({name: None for name in names}, {"xpfd": 2, "up": 1}) == ["up", "xpfd.ay"]
    assert jitter.level_nodes({name: None for name in names}, {"xdiv": 3}) == ["xdiv.xprescale.qp"]


# ----------------------------------------------------------------------------
# Operating point from the corner's fit
# ----------------------------------------------------------------------------
def fit_parameters(frequencies):
    from model import loop
    return loop.Parameters(mode="high", ratio=32, reference_hz=2e8, icp_a=300e-6, mismatch=0.0,
                           reset_s=180e-12, leak_a=1e-9, r1=5e3, c1=80e-12, c2=3.2e-12, r3=2e3, c3=0.5e-12,
                           c_load=0.6e-12, kvco_hz_v=380e6, divider_delay_s=1e-9,
                           curve=loop.Curve(VTUNES, frequencies))


VTUNES = [0.35, 0.475, 0.60, 0.725, 0.85]


def write_fit(path, table, trims):
    import json
    path.write_text(json.dumps({"modes": {"high": {"vtune": VTUNES, "frequency_hz": table, "trim": trims}}}))


def test_operating_point_finds_the_curve_code(tmp_path):
    base = np.array([6.30e9, 6.36e9, 6.41e9, 6.455e9, 6.49e9])
    table = [list(base * 1.023 ** (3 - code)) for code in range(8)]
    write_fit(tmp_path / "fit.json", table, [7, 6, 5, 4, 3, 2, 1, 0])
    code, trim, vtune = jitter.operating_point(fit_parameters(table[3]), tmp_path)
    assert (code, trim) == (3, 4)
    assert fit_parameters(table[3]).curve(vtune) == pytest.approx(6.4e9, rel=1e-9)


def test_operating_point_garbled_fit_fails(tmp_path):
    base = [6.30e9, 6.36e9, 6.41e9, 6.455e9, 6.49e9]
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(fit_parameters(base), tmp_path)
    write_fit(tmp_path / "fit.json", [base] * 8, [3] * 7)
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(fit_parameters(base), tmp_path)
    write_fit(tmp_path / "fit.json", [[value * 1.1 for value in base]] * 8, [3] * 8)
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(fit_parameters(base), tmp_path)


def test_operating_point_outside_the_window_fails(tmp_path):
    high = [6.45e9, 6.50e9, 6.55e9, 6.60e9, 6.65e9]
    write_fit(tmp_path / "fit.json", [high] * 8, [3] * 8)
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(fit_parameters(high), tmp_path, code=3)


# ----------------------------------------------------------------------------
# Sources through the loop
# ----------------------------------------------------------------------------
def synthetic(pump=0.0, edge=0.0, free=0.0, resistor=0.0):
    sweep = np.logspace(4, 10, 61)
    return {"code": 3, "trim": 3, "vtune": 0.6, "free": np.full(jitter.OFFSETS.size, free),
            "pump": {"both": (sweep, np.full(sweep.size, pump)), "off": (sweep, np.zeros(sweep.size))},
            "resistors": {"r1": (sweep, np.full(sweep.size, resistor)), "r3": (sweep, np.zeros(sweep.size))},
            "edges": {"detector": edge, "divider": 0.0}, "isf_primary_rms": 1.0, "isf_secondary_rms": 1.0}


def test_pump_noise_in_band_is_referred_by_the_pump_gain():
    params = fit_parameters([6.30e9, 6.36e9, 6.41e9, 6.455e9, 6.49e9])
    _, sources, _ = jitter.combine(params, synthetic(pump=1e-22))
    duty = params.reset_s * params.reference_hz
    in_band = 1e-22 * duty * (2 * np.pi * params.ratio / params.icp_a) ** 2 / 2
    assert sources["pump"][0] == pytest.approx(in_band, rel=0.03)
    assert sources["oscillator"] == pytest.approx(np.zeros(jitter.OFFSETS.size))


def test_edge_noise_in_band_follows_the_reference():
    params = fit_parameters([6.30e9, 6.36e9, 6.41e9, 6.455e9, 6.49e9])
    result, sources, _ = jitter.combine(params, synthetic(edge=(100e-15) ** 2))
    timing = 2 * (100e-15) ** 2 / params.reference_hz
    in_band = (2 * np.pi * params.reference_hz * params.ratio) ** 2 * timing / 2
    assert sources["detector"][0] == pytest.approx(in_band, rel=0.01)
    assert result["detector_edge_fs"] == pytest.approx(100.0)


def test_oscillator_noise_passes_above_the_loop():
    params = fit_parameters([6.30e9, 6.36e9, 6.41e9, 6.455e9, 6.49e9])
    result, sources, total = jitter.combine(params, synthetic(free=1e-15))
    assert sources["oscillator"][-1] == pytest.approx(1e-15, rel=0.02)
    assert sources["oscillator"][0] < 1e-18
    assert result["jitter_high_ps"] == pytest.approx(result["jitter_oscillator_ps"])
