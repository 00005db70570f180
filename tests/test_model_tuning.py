# ============================================================================
# tests/test_model_tuning.py   tuning-path sensitivities, noise and gain
# ============================================================================
import numpy as np
import pytest

from model import linear, measure, tuning
from model.loop import Parameters

GAINS = np.array([-1.2e9, 3e8, 1.4e8, 2.6e8, 0.9e8])     # channel, tail, three slices (Hz/V)


def parameters(**changes):
    values = dict(mode="high", ratio=32, reference_hz=2e8, icp_a=255e-6, mismatch=0.0, reset_s=180e-12,
                  leak_a=0.0, r1=5e3, c1=80e-12, c2=3.2e-12, r3=1e3, c3=0.25e-12, c_load=80e-15,
                  kvco_hz_v=440e6, divider_delay_s=0.0)
    values.update(changes)
    return Parameters(**values)


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------
def steps():
    # The tail step also moves vch through the follower's mirror.
    return np.array([[0.025, 0.0, 0.0, 0.0, 0.0],
                     [-0.004, 0.018, 0.0, 0.0, 0.0],
                     [0.0, 0.0, 0.03, 0.0, 0.0],
                     [0.0, 0.0, 0.0, 0.03, 0.0],
                     [0.0, 0.0, 0.0, 0.0, 0.03]])


def test_sensitivities_known_answer():
    shifts = steps()
    assert tuning.sensitivities(shifts, shifts @ GAINS) == pytest.approx(GAINS, rel=1e-9)


def test_sensitivities_take_the_cross_term():
    # Read alone, the tail step would give (df / dv_tail), off by the channel's share.
    shifts = steps()
    found = tuning.sensitivities(shifts, shifts @ GAINS)
    naive = (shifts @ GAINS)[1] / shifts[1, 1]
    assert found[1] == pytest.approx(GAINS[1], rel=1e-9)
    assert abs(naive / GAINS[1] - 1) > 0.5


def test_sensitivities_in_either_order_of_steps():
    shifts = steps()
    order = [4, 3, 2, 1, 0]
    assert tuning.sensitivities(shifts[order], (shifts @ GAINS)[order]) == pytest.approx(GAINS, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "unmoved", "shape", "alike"])
def test_sensitivities_garbled_fail(change):
    shifts, frequency = steps(), steps() @ GAINS
    if change == "nan":
        frequency[2] = np.nan
    elif change == "unmoved":
        shifts[:, 3] = 0
    elif change == "shape":
        frequency = frequency[:4]
    else:
        shifts[3] = shifts[2]
    with pytest.raises(tuning.TuningError):
        tuning.sensitivities(shifts, frequency)


def test_secondary_share_known_answer():
    slices = GAINS[2:]
    moved = np.full((3, 2), 0.03)
    frequency = 0.8 * np.sum(slices / 2 * moved.sum(axis=1)) + 1e5
    assert tuning.secondary_share(frequency, 1e5, moved, slices) == pytest.approx(0.8, rel=1e-9)


def test_secondary_share_outside_range_fails():
    slices = GAINS[2:]
    moved = np.full((3, 2), 0.03)
    with pytest.raises(tuning.TuningError):
        tuning.secondary_share(2 * np.sum(slices / 2 * moved.sum(axis=1)), 0.0, moved, slices)
    with pytest.raises(tuning.TuningError):
        tuning.secondary_share(1e6, 0.0, np.zeros((3, 2)), slices)


def test_gate_weights_sum_to_each_slice():
    nodes = [{"primary": [f"p{k}a", f"p{k}b"], "secondary": [f"s{k}a", f"s{k}b"]} for k in range(3)]
    weights = tuning.gate_weights(GAINS[2:], 0.75, nodes)
    for k in range(3):
        assert weights[f"p{k}a"] + weights[f"p{k}b"] == pytest.approx(0.25 * GAINS[2 + k])
        assert weights[f"s{k}a"] + weights[f"s{k}b"] == pytest.approx(0.75 * GAINS[2 + k])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_frequency_noise_known_phase_noise():
    offsets = np.array([1e4, 1e6])
    # 1 kHz/rtHz of frequency noise at 1 MHz is L = 1e6 / (2 x 1e12)
    assert tuning.ssb_from_frequency(offsets, 1e6) == pytest.approx(1e6 / (2 * offsets ** 2), rel=1e-12)
    with pytest.raises(tuning.TuningError):
        tuning.ssb_from_frequency(offsets, np.array([1.0, np.nan]))
    with pytest.raises(tuning.TuningError):
        tuning.ssb_from_frequency(np.array([0.0, 1e6]), 1.0)


def test_grouped_sources_in_either_order():
    sources = {"xbias.xmn1.id": np.array([1.0, 2.0]), "xbias.xref.xmi1.id": np.array([3.0, 4.0]),
               "xosc.xvars.xra0.n1": np.array([5.0, 6.0]), "xosc.xfol.xmf.id": np.array([7.0, 8.0]),
               "xosc.xbuf.xm1.id": np.array([9.0, 9.0])}
    for items in (list(sources.items()), list(sources.items())[::-1]):
        found = tuning.grouped(dict(items))
        assert found["bandgap"] == pytest.approx([3.0, 4.0])
        assert found["tail"] == pytest.approx([1.0, 2.0])
        assert found["gates"] == pytest.approx([5.0, 6.0])
        assert found["follower"] == pytest.approx([7.0, 8.0])
        assert found["other"] == pytest.approx([9.0, 9.0])


def test_flicker_known_answer():
    offsets = np.array([1e4, 1e5, 1e6])
    assert tuning.flicker(offsets, 2.0, 1e5) == pytest.approx([20.0, 2.0, 0.2])
    with pytest.raises(tuning.TuningError):
        tuning.flicker(offsets, np.nan, 1e5)
    with pytest.raises(tuning.TuningError):
        tuning.flicker(offsets, -1.0, 1e5)
    with pytest.raises(tuning.TuningError):
        tuning.flicker(np.array([1e4, np.inf]), 1.0, 1e5)


# ----------------------------------------------------------------------------
# Gain at loop frequencies
# ----------------------------------------------------------------------------
def synthetic_gain(pole_hz, zero_hz, follower_hz=np.inf):
    f = np.logspace(4, 8, 41)
    return f, 4.4e8 * (1 + 1j * f / zero_hz) / ((1 + 1j * f / pole_hz) * (1 + 1j * f / follower_hz))


def test_gain_shape_known_answer():
    f, gain = synthetic_gain(1e6, 1.5e6)
    shape = tuning.gain_shape([1e4, 1e6, 1e8], f, gain)
    assert shape == pytest.approx(gain[[0, 20, 40]] / gain[0], rel=1e-9)
    assert abs(shape[2]) == pytest.approx(1 / 1.5, rel=1e-3)
    between = tuning.gain_shape([np.sqrt(f[20] * f[21])], f, gain)[0]
    assert between.real == pytest.approx(((gain[20] + gain[21]) / 2 / gain[0]).real, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "zero"])
def test_gain_shape_garbled_fails(change):
    f, gain = synthetic_gain(1e6, 1.5e6)
    if change == "nan":
        gain[5] = np.nan
    elif change == "short":
        f, gain = f[:20], gain[:20]
    else:
        gain[0] = 0
    with pytest.raises(tuning.TuningError):
        tuning.gain_shape(np.logspace(4, 8, 41), f, gain)


def test_doublet_recovers_pole_and_zero():
    pole, zero, follower, misfit = tuning.doublet(*synthetic_gain(0.5e6, 0.56e6, 150e6))
    assert pole == pytest.approx(0.5e6, rel=1e-3)
    assert zero == pytest.approx(0.56e6, rel=1e-3)
    assert follower == pytest.approx(150e6, rel=1e-3)
    assert misfit < 1e-6


def test_doublet_garbled_fails():
    f, gain = synthetic_gain(1e6, 1.5e6)
    with pytest.raises(tuning.TuningError):
        tuning.doublet(f[:3], gain[:3])
    gain[2] = np.inf
    with pytest.raises(tuning.TuningError):
        tuning.doublet(f, gain)


def test_loop_polynomials_match_the_linear_model():
    p = parameters()
    forward, backward = tuning.loop_polynomials(p)
    f = np.logspace(5, 8, 13)
    x = 2j * np.pi * f * 1e-6
    assert np.abs(forward(x) / backward(x)) == pytest.approx(np.abs(linear.open_loop(p, f)), rel=1e-9)


def test_step_error_starts_whole_and_settles():
    p = parameters()
    error = tuning.step_error(p, [0.0, 5e-6])
    assert error[0] == pytest.approx(1.0)
    assert abs(error[1]) < 1e-3


def test_doublet_with_equal_pole_and_zero_changes_nothing():
    p = parameters()
    times = [0.1e-6, 0.3e-6, 1e-6]
    assert tuning.step_error(p, times, 1e6, 1e6) == pytest.approx(tuning.step_error(p, times), abs=1e-9)


def test_doublet_lower_gain_above_the_pole_slows_the_step():
    p = parameters()
    plain = tuning.step_error(p, [0.1e-6])[0]
    shaped = tuning.step_error(p, [0.1e-6], 0.5e6, 1.0e6)[0]
    assert shaped > plain + 0.05


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_deviation_expression_and_garbled_weight():
    decks = measure.bench_module("tuning")
    assert decks.deviation({"xosc.vch": -1e9, "ib_core": 2e8}) == \
        "(-1.000000000e+09)*v(xosc.vch) + (2.000000000e+08)*v(ib_core)"
    with pytest.raises(decks.TuningError):
        decks.deviation({"xosc.vch": np.nan})
    with pytest.raises(decks.TuningError):
        decks.deviation({})


def test_rerouted_taps_carry_the_step():
    decks = measure.bench_module("tuning")
    text = "Xbias   vana ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vana 0 bias\n"
    found = decks.rerouted(text, [0.0, 0.03, 0.0])
    assert "vmid wvar0 wvar1 wvar2 vsec" in found
    assert "Vstep1 vvar1 wvar1 dc 0.03" in found
    with pytest.raises(decks.TuningError):
        decks.rerouted("Xosc a b c osc\n", [0.0, 0.0, 0.0])
    with pytest.raises(decks.TuningError):
        decks.step_sources("tap3")


def test_device_totals_drop_each_device_part_in_either_order():
    decks = measure.bench_module("tuning")
    vectors = {"onoise_spectrum": 9.0, "onoise_n.xbias.xmn2.nsg13_lv_nmos": 5.0,
               "onoise_n.xbias.xmn2.nsg13_lv_nmos_idid": 4.0, "onoise_n.xbias.xmn2.nsg13_lv_nmos_flicker": 1.0,
               "onoise_n.xosc.xvars.xra2.nr1": 4.0, "onoise_n.xosc.xvars.xra2.nr1_body": 4.0}
    for items in (list(vectors.items()), list(vectors.items())[::-1]):
        found = decks.device_totals(dict(items))
        assert found == {"xbias.xmn2.nsg13_lv_nmos": 5.0, "xosc.xvars.xra2.nr1": 4.0}
    assert decks.device_totals({"onoise_spectrum": 1.0}) == {}


def test_secondary_step_draws_no_net_current_from_the_taps():
    decks = measure.bench_module("tuning")
    sources, levels = decks.step_sources("secondary")
    raised = [line for line in sources if line.startswith("Iup")]
    lowered = [line for line in sources if line.startswith("Idown")]
    assert len(raised) == len(lowered) == 6 and levels == [0.0, 0.0, 0.0]
    assert all(line.split()[1] == "0" for line in raised) and all(line.split()[2] == "0" for line in lowered)
