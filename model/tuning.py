# ============================================================================
# model/tuning.py   tuning-path noise and the gain at loop frequencies
# ============================================================================
import numpy as np
from scipy import signal
from scipy.optimize import least_squares

SLICES = 3

# Sources of the baseband noise run, by the block that holds them
GROUPS = (("bandgap",  ("xbias.xref.",)),
          ("gates",    ("xosc.xvarp.", "xosc.xvars.")),
          ("follower", ("xosc.xfol.",)),
          ("tail",     ("xbias.", "xosc.xcore.", "xosc.xsec.")))


class TuningError(ValueError):
    pass


def _finite(name, value):
    value = np.asarray(value, float)
    if not np.all(np.isfinite(value)):
        raise TuningError(f"{name} is missing or not finite")
    return value


# ----------------------------------------------------------------------------
# Sensitivities from node steps
# ----------------------------------------------------------------------------
def sensitivities(shifts, frequency_shifts):
    """Partial derivatives K (Hz/V) with shifts @ K = frequency_shifts.

    shifts holds one row a step run and one column a node: the node's bias in that
    run less the base run's. Every node must be moved on its own by some run."""
    shifts = _finite("a node shift", shifts)
    frequency_shifts = _finite("a frequency shift", frequency_shifts)
    if shifts.ndim != 2 or shifts.shape[0] != shifts.shape[1] or frequency_shifts.shape != shifts.shape[:1]:
        raise TuningError(f"need one step a node: {shifts.shape} shifts, {frequency_shifts.shape} frequencies")
    scale = np.max(np.abs(shifts), axis=0)
    if np.any(scale == 0) or np.linalg.cond(shifts / scale) > 1e3:
        raise TuningError("the steps do not move the nodes independently")
    return np.linalg.solve(shifts, frequency_shifts)


def secondary_share(frequency_shift, rest, slice_shifts, slice_gains):
    """Share of each slice's gain that sits on the secondary varactor.

    A run that raises the secondary's gates and lowers the primary's moves the
    frequency by frequency_shift. A slice's gain K is spread over its gates, so
    its secondary gates add share x K / 2 x dv each and its primary gates
    (1 - share) x K / 2 x dv. rest holds what the other nodes and the primary
    gates' K / 2 x dv explain, and slice_shifts each side's secondary shift less
    the primary's. The share is taken alike for the three slices, because the
    slices of one varactor all see the same winding."""
    slice_shifts = _finite("a secondary gate shift", slice_shifts)
    slice_gains = _finite("a slice gain", slice_gains)
    if slice_shifts.shape != (SLICES, 2) or slice_gains.shape != (SLICES,):
        raise TuningError("need both sides' shifts and the gain of each slice")
    moved = float(np.sum(slice_gains / 2 * slice_shifts.sum(axis=1)))
    if moved == 0 or not np.isfinite(frequency_shift - rest):
        raise TuningError("the secondary step moved no slice")
    share = (frequency_shift - rest) / moved
    if not -0.05 <= share <= 1.05:
        raise TuningError(f"secondary share {share:.3f} lies outside 0 to 1")
    return float(np.clip(share, 0.0, 1.0))


def gate_weights(slice_gains, share, gate_nodes):
    """{gate node: Hz/V} from each slice's gain, the secondary share and the gates of each slice.

    gate_nodes[k] = {"primary": [two gates], "secondary": [two gates]}."""
    weights = {}
    for gain, nodes in zip(slice_gains, gate_nodes):
        for varactor, part in (("primary", 1 - share), ("secondary", share)):
            for node in nodes[varactor]:
                weights[node] = float(gain * part / len(nodes[varactor]))
    return weights


# ----------------------------------------------------------------------------
# Frequency noise to phase noise
# ----------------------------------------------------------------------------
def ssb_from_frequency(offset_hz, frequency_density):
    """L(f) of a frequency deviation of one-sided density S_f (Hz^2/Hz): S_f / (2 f^2)."""
    offset_hz = _finite("an offset", offset_hz)
    frequency_density = _finite("a frequency density", frequency_density)
    if np.any(offset_hz <= 0) or np.any(frequency_density < 0):
        raise TuningError("offsets must be positive and densities non-negative")
    return frequency_density / (2 * offset_hz ** 2)


def grouped(sources, groups=GROUPS):
    """Densities summed in power by group; the first prefix that fits a source wins."""
    totals = {}
    for name, density in sources.items():
        group = next((label for label, prefixes in groups if name.startswith(prefixes)), "other")
        totals[group] = totals.get(group, 0.0) + np.asarray(density, float)
    return totals


def flicker(offset_hz, rate_at, at_hz):
    """Phase-rate density (rad^2/s^2/Hz) of upconverted flicker from its value at at_hz, falling as 1/f."""
    offset_hz = _finite("an offset", offset_hz)
    if not (np.isfinite(rate_at) and rate_at >= 0 and at_hz > 0):
        raise TuningError("the flicker point needs a finite non-negative rate and a positive frequency")
    return rate_at * at_hz / offset_hz


# ----------------------------------------------------------------------------
# Gain at loop frequencies
# ----------------------------------------------------------------------------
def gain_shape(offset_hz, gain_hz, gain):
    """Gain at the offsets over the gain at the lowest swept frequency, interpolated in log f."""
    offset_hz, gain_hz = _finite("an offset", offset_hz), _finite("a gain frequency", gain_hz)
    gain = np.asarray(gain, complex)
    if gain_hz.size < 2 or gain.shape != gain_hz.shape or not np.all(np.isfinite(gain)) or gain[0] == 0:
        raise TuningError("the gain sweep is missing or garbled")
    if np.any(np.diff(gain_hz) <= 0) or offset_hz.min() < gain_hz[0] * (1 - 1e-9) \
            or offset_hz.max() > gain_hz[-1] * (1 + 1e-9):
        raise TuningError("the gain sweep does not cover the offsets")
    shape = gain / gain[0]
    where = np.log(offset_hz)
    return (np.interp(where, np.log(gain_hz), shape.real) + 1j * np.interp(where, np.log(gain_hz), shape.imag))


def doublet(f_hz, gain):
    """Pole and zero (Hz) of the gate lines' doublet, the follower's pole (Hz) and the worst log misfit.

    The gain is fitted as K (1 + jf/fz) / ((1 + jf/fp) (1 + jf/fh)), fh the follower's
    own pole far above the loop."""
    f_hz, gain = _finite("a gain frequency", f_hz), np.asarray(gain, complex)
    if f_hz.size < 5 or gain.shape != f_hz.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise TuningError("the gain sweep is missing or garbled")

    def residual(values):
        scale, fp, fz, fh = np.exp(values)
        model = scale * np.sign(gain[0].real) * (1 + 1j * f_hz / fz) / ((1 + 1j * f_hz / fp) * (1 + 1j * f_hz / fh))
        error = np.log(model / gain)
        return np.concatenate([error.real, error.imag])

    low, high = np.log(f_hz[0]), np.log(f_hz[-1])
    middle = (low + high) / 2
    result = least_squares(residual, [np.log(abs(gain[0])), middle, middle + 0.1, high + 1])
    _, fp, fz, fh = map(float, np.exp(result.x))
    return fp, fz, fh, float(np.max(np.abs(residual(result.x))))


def loop_polynomials(p, pole_hz=None, zero_hz=None, unit=1e-6):
    """Forward and return polynomials of the loop in x = s x unit, G = forward / backward.

    G = Icp Kvco (1 + s R1 C1) / (N s^2 (C2 z o + C1 o + Co z)), z and o the R1 and R3
    branches, times the doublet (1 + s/wz) / (1 + s/wp) when both are given and the
    half-period sampling delay as a first-order Pade term. Time runs in units of unit."""
    c_out = p.c3 + p.c_load
    zero = np.poly1d([p.r1 * p.c1 / unit, 1])
    out = np.poly1d([p.r3 * c_out / unit, 1])
    x = np.poly1d([1, 0])
    delay = 0.5 / p.reference_hz / unit
    forward = p.icp_a * p.kvco_hz_v * unit ** 2 / p.c1 * zero * np.poly1d([-delay / 2, 1])
    backward = p.ratio * x * x * (p.c2 * zero * out + p.c1 * out + c_out * zero) / p.c1 * np.poly1d([delay / 2, 1])
    if pole_hz and zero_hz:
        forward = forward * np.poly1d([1 / (2 * np.pi * zero_hz * unit), 1])
        backward = backward * np.poly1d([1 / (2 * np.pi * pole_hz * unit), 1])
    return forward, backward


def step_error(p, times, pole_hz=None, zero_hz=None, unit=1e-6):
    """Detector phase error, as a fraction of a reference phase step, at times (s)."""
    forward, backward = loop_polynomials(p, pole_hz, zero_hz, unit)
    system = signal.lti(backward.coeffs, (backward + forward).coeffs)
    times = _finite("a time", times) / unit
    grid = np.linspace(0.0, times.max(), 4001)
    _, response = signal.step(system, T=grid)
    return np.interp(times, grid, response)


# ----------------------------------------------------------------------------
# Runs at the lock point
# ----------------------------------------------------------------------------
def measure(code, vtune, where, pool, read_raw):
    """Node sensitivities from the step runs, then the weighted baseband noise and gain run."""
    from .measure import bench_module

    decks = bench_module("tuning")
    runs = {step: pool.submit(decks.step_run, code, vtune, step, where) for step in decks.STEPS}
    results = {step: run.result() for step, run in runs.items()}
    base_hz, base = results["base"]

    def nodes(bias):
        slices = [np.mean([bias[gate] for gate in decks.gates(slice_=k)]) for k in range(SLICES)]
        return np.array([bias[decks.CHANNEL]] + [bias[node] for _, node in decks.TAILS.values()] + slices)

    order = ("channel", *decks.TAILS, "tap0", "tap1", "tap2")
    shifts = np.array([nodes(results[step][1]) - nodes(base) for step in order])
    gains = sensitivities(shifts, [results[step][0] - base_hz for step in order])
    channel, tails, slices = gains[0], dict(zip(decks.TAILS, gains[1:-SLICES])), gains[-SLICES:]

    # secondary gates alone
    stepped_hz, stepped = results["secondary"]
    moved = {gate: stepped[gate] - base[gate] for gate in decks.gates()}
    primary = [[moved[gate] for gate in decks.gates("primary", k)] for k in range(SLICES)]
    secondary = [[moved[gate] for gate in decks.gates("secondary", k)] for k in range(SLICES)]
    rest = (channel * (stepped[decks.CHANNEL] - base[decks.CHANNEL])
            + sum(tails[name] * (stepped[node] - base[node]) for name, (_, node) in decks.TAILS.items())
            + float(np.sum(slices / 2 * np.sum(primary, axis=1))))
    share = secondary_share(stepped_hz - base_hz, rest, np.subtract(secondary, primary), slices)

    weights = {decks.CHANNEL: float(channel)}
    weights.update({node: float(tails[name]) for name, (_, node) in decks.TAILS.items()})
    weights.update(gate_weights(slices, share, [{"primary": decks.gates("primary", k),
                                                 "secondary": decks.gates("secondary", k)}
                                                for k in range(SLICES)]))
    noise = decks.noise_run(code, vtune, weights, where, read_raw)
    return {"channel": float(channel), "tails": {name: float(value) for name, value in tails.items()},
            "slices": [float(value) for value in slices],
            "share": share, "base_hz": base_hz, **noise}


def figures(params, path, tail_s=1e-6):
    """Printed figures of the tuning path: sensitivities, tap noise, gain at the crossover, doublet."""
    from .linear import crossover_hz

    crossover = crossover_hz(params)
    pole_hz, zero_hz, follower_hz, misfit = doublet(path["gain_hz"], path["gain"])
    plain, shaped = (float(step_error(params, [tail_s], *pair)[0]) for pair in ((None, None), (pole_hz, zero_hz)))
    found = {f"tuning_k_slice{k}_mhz_v": value / 1e6 for k, value in enumerate(path["slices"])}
    found.update({f"tuning_k_{name}_tail_mhz_v": value / 1e6 for name, value in path["tails"].items()})
    found.update({
        "tuning_k_channel_mhz_v": path["channel"] / 1e6,
        "tuning_secondary_share": path["share"], "tap_noise_nv_1mhz": float(np.sqrt(path["tap_density"])) * 1e9,
        "tuning_kvco_low_mhz_v": float(abs(path["gain"][0])) / 1e6, "model_kvco_mhz_v": params.kvco_hz_v / 1e6,
        "tuning_kvco_crossover_ratio": float(abs(gain_shape([crossover], path["gain_hz"], path["gain"])[0])),
        "gate_pole_mhz": pole_hz / 1e6, "gate_zero_mhz": zero_hz / 1e6, "follower_pole_mhz": follower_hz / 1e6,
        "gain_fit_misfit": misfit,
        "step_left_1us_pct": plain * 100, "step_left_1us_doublet_pct": shaped * 100})
    return found
