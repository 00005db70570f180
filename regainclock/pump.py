# ============================================================================
# regainclock/pump.py   pump, ripple and reference spur measurements
# ============================================================================
import math

import numpy as np

from . import waves

# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
UNIT_CURRENT    = 50e-6
BASE_UNITS      = 3
TRIMS           = range(8)
DESIGN_CURRENT  = 300e-6
# Kvco / N in Hz/V at the design current, for the code's mid-window Kvco. The
# plan's 12 MHz/V centres the bandwidth at mid-window; the local Kvco falls to
# about 0.6 of its mid-window value at the window top (R13), so the target is
# 15 % higher and the window ends keep the bandwidth above 2.5 MHz (fits of
# 2026-12-23: 2.75 to 6.23 MHz over the three corners, model).
DESIGN_GAIN     = 13.8e6
DIVIDE          = {"high": 32, "low": 16}
SETTLED_PERIODS = 10
HARMONICS       = 8


class MeasureError(ValueError):
    pass


def _finite(name, *values):
    for value in values:
        if value is None or not np.all(np.isfinite(np.asarray(value, float))):
            raise MeasureError(f"{name} is missing or not finite")


def _trace(time, value):
    try:
        time, value = np.asarray(time, float), np.asarray(value, float)
    except (TypeError, ValueError):
        raise MeasureError("time and value must be numeric arrays") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two points or more")
    _finite("waveform", time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    return time, value


def _last_periods(time, value, frequency_hz, periods):
    if not frequency_hz > 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    stop = time[-1]
    start = stop - periods / frequency_hz
    if start < time[0]:
        raise MeasureError(f"the record holds fewer than {periods} periods of {frequency_hz:g} Hz")
    grid = np.linspace(start, stop, 64 * periods * 8 + 1)
    return grid, np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Ripple and spur
# ----------------------------------------------------------------------------
def tone_amplitude(time, value, frequency_hz, periods=4):
    """Peak amplitude of the tone at frequency_hz over the last whole periods.

    The tone is fitted together with a straight line and its harmonics, because
    the filter's slow settling would otherwise leak into it."""
    time, value = _trace(time, value)
    grid, sample = _last_periods(time, value, frequency_hz, periods)
    angle = 2 * np.pi * frequency_hz * (grid - grid[0])
    columns = [np.ones_like(grid), grid - grid[0]]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def spur_dbc(kvco, amplitude, reference_hz):
    """Reference spur of a ripple of amplitude (V peak) at reference_hz, narrowband FM."""
    _finite("spur input", kvco, amplitude, reference_hz)
    if kvco <= 0 or reference_hz <= 0:
        raise MeasureError("Kvco and the reference frequency must be positive")
    if amplitude <= 0:
        raise MeasureError("the ripple amplitude must be positive: a zero ripple means no measurement")
    return 20 * math.log10(kvco * amplitude / (2 * reference_hz))


# ----------------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------------
def net_charge(time, current, frequency_hz, periods=4):
    """Mean charge a period delivered by the pump over the last whole periods."""
    time, current = _trace(time, current)
    grid, sample = _last_periods(time, current, frequency_hz, periods)
    return float(np.trapezoid(sample, grid) / periods)


def next_offset(points, slope):
    """Next phase offset of the zero-charge search from its (offset, charge) points.

    One point steps by the expected slope (charge per second of offset, the
    pump current); two or more take the secant of the two nearest zero."""
    if not points:
        raise MeasureError("the search has no point yet")
    _finite("search point", *[value for point in points for value in point])
    if len(points) == 1:
        if not slope > 0:
            raise MeasureError("the expected slope must be positive")
        offset, charge = points[0]
        return offset - charge / slope
    (x0, q0), (x1, q1) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if q1 == q0 or (q1 - q0) / (x1 - x0) <= 0:
        raise MeasureError(f"net charge does not rise with the phase offset: {points}")
    return x0 - q0 * (x1 - x0) / (q1 - q0)


def zero_offset(points, slope):
    """Phase offset of zero net charge from the search's (offset, charge) points.

    A straight line is fitted through every point, because single runs carry
    some settling noise and two close points can extrapolate far. One point
    steps by the expected slope, as the search does."""
    if not points:
        raise MeasureError("the search has no point yet")
    _finite("search point", *[value for point in points for value in point])
    if len(points) == 1:
        return next_offset(points, slope)
    offsets, charges = np.array(points, float).T
    if np.ptp(offsets) == 0:
        raise MeasureError(f"the search points share one offset: {points}")
    rise, start = np.polyfit(offsets, charges, 1)
    if not rise > 0:
        raise MeasureError(f"net charge does not rise with the phase offset: {points}")
    return float(-start / rise)


def period_charges(time, current, centres, period):
    """Charge delivered in the one-period window centred on each of centres."""
    time, current = _trace(time, current)
    try:
        centres = np.atleast_1d(np.asarray(centres, float))
    except (TypeError, ValueError):
        raise MeasureError("the window centres must be numbers") from None
    _finite("window centre", centres, period)
    if centres.ndim != 1 or centres.size == 0 or not period > 0:
        raise MeasureError("the charge needs window centres and a positive period")
    starts, stops = centres - period / 2, centres + period / 2
    if starts.min() < time[0] or stops.max() > time[-1]:
        raise MeasureError("a charge window reaches past the record")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.interp(stops, time, total) - np.interp(starts, time, total)


def swept_offset(errors, charges, current):
    """Phase error of zero net charge from the (error, charge) pairs of a swept run.

    A straight line is fitted through the pairs. Its slope is the charge a
    second of error, the pump current, and one outside half to twice the
    nominal current means a garbled run."""
    try:
        errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    except (TypeError, ValueError):
        raise MeasureError("errors and charges must be numbers") from None
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise MeasureError("the sweep needs two (error, charge) pairs or more")
    _finite("sweep point", errors, charges, current)
    if np.ptp(errors) == 0 or not current > 0:
        raise MeasureError("the sweep holds one error only, or the pump current is not positive")
    slope, start = np.polyfit(errors, charges, 1)
    if not 0.5 * current <= slope <= 2 * current:
        raise MeasureError(f"the charge rises by {slope * 1e6:.1f} uA of error, against {current * 1e6:.1f} uA")
    return float(-start / slope)


def pulse_width(time, value, level, frequency_hz, periods=4):
    """Mean width of the high pulses that start within the last whole periods."""
    time, value = _trace(time, value)
    start = time[-1] - periods / frequency_hz
    if start < time[0]:
        raise MeasureError(f"the record holds fewer than {periods} periods of {frequency_hz:g} Hz")
    rises = waves.crossings(time, value, level, "rise")
    falls = waves.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < periods - 1:
        raise MeasureError(f"{len(widths)} complete pulses in the last {periods} periods")
    return float(np.mean(widths))


# ----------------------------------------------------------------------------
# Pump figures
# ----------------------------------------------------------------------------
def mismatch_pct(up, down):
    """Worst up/down mismatch in % of their mean, over matching {voltage: current}."""
    if not up or not down or sorted(up) != sorted(down):
        raise MeasureError("up and down currents must be given at the same voltages")
    worst = 0.0
    for voltage in up:
        source, sink = abs(up[voltage]), abs(down[voltage])
        _finite(f"current at {voltage} V", source, sink)
        if source == 0 or sink == 0:
            raise MeasureError(f"a pump branch gives no current at {voltage} V")
        worst = max(worst, abs(source - sink) / ((source + sink) / 2) * 100)
    return worst


def worst_magnitude(values):
    """Largest magnitude of a non-empty set of finite values."""
    values = list(values)
    if not values:
        raise MeasureError("no value to judge")
    _finite("value", *values)
    return float(max(abs(value) for value in values))


def offset_magnitude_ps(offsets):
    """Worse magnitude in ps of the two modes' zero-charge offsets, from {mode: seconds}."""
    missing = sorted(set(DIVIDE) - set(offsets))
    if missing:
        raise MeasureError(f"no zero-charge offset for mode {', '.join(missing)}")
    return worst_magnitude(offsets[mode] for mode in DIVIDE) * 1e12


def standing_swing(time, values, start, stop):
    """Largest peak-to-peak of any of {name: trace} over [start, stop]."""
    if not values:
        raise MeasureError("no trace to judge")
    _finite("window", start, stop)
    if not stop > start:
        raise MeasureError(f"the window must be positive: {start} to {stop}")
    worst = 0.0
    for name, value in values.items():
        clock, trace = _trace(time, value)
        if start < clock[0] or stop > clock[-1]:
            raise MeasureError(f"{name}: the window {start:g} to {stop:g} s reaches past the record")
        inside = (clock >= start) & (clock <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{name}: fewer than two points in the window")
        worst = max(worst, float(np.ptp(trace[inside])))
    return worst


def start_periods(charges, settled_count=SETTLED_PERIODS, share=0.1):
    """Periods from the first until the charge a period stays within `share` of its
    settled value, the mean of the last `settled_count` periods."""
    try:
        charges = np.asarray(charges, float)
    except (TypeError, ValueError):
        raise MeasureError("the charges must be numbers") from None
    if charges.ndim != 1 or charges.size < 2 * settled_count:
        raise MeasureError(f"the start needs {2 * settled_count} periods or more, not {charges.size}")
    _finite("charge", charges)
    settled = float(np.mean(charges[-settled_count:]))
    if settled == 0 or np.ptp(charges[-settled_count:]) > share * abs(settled):
        raise MeasureError(f"the charge a period has not settled by the end: {charges[-settled_count:]}")
    outside = np.flatnonzero(np.abs(charges / settled - 1) > share)
    return int(outside[-1]) + 2 if outside.size else 1


# ----------------------------------------------------------------------------
# Oscillator gain and trim
# ----------------------------------------------------------------------------
def fit_kvco(low, high):
    """Local gain in Hz/V from two (vtune, frequency) points."""
    (v0, f0), (v1, f1) = low, high
    _finite("tuning point", v0, f0, v1, f1)
    if v1 == v0:
        raise MeasureError("the two tuning points share one voltage")
    kvco = (f1 - f0) / (v1 - v0)
    if kvco <= 0:
        raise MeasureError(f"the oscillator does not tune upward: {kvco:g} Hz/V")
    return kvco


def choose_trim(kvco, mode):
    """Trim code whose current keeps Kvco / N x Icp at the design value."""
    if mode not in DIVIDE:
        raise MeasureError(f"mode is high or low, not {mode!r}")
    _finite("Kvco", kvco)
    if kvco <= 0:
        raise MeasureError("Kvco must be positive")
    wanted = DESIGN_GAIN * DESIGN_CURRENT * DIVIDE[mode] / kvco
    return min(TRIMS, key=lambda trim: abs(pump_current(trim) - wanted))


def pump_current(trim):
    if trim not in TRIMS:
        raise MeasureError(f"trim is 0 to 7, not {trim!r}")
    return UNIT_CURRENT * (BASE_UNITS + trim)


def nearest_code(frequencies, target):
    """Bank code whose frequency is nearest the target, from {code: Hz}."""
    if not frequencies:
        raise MeasureError("no bank code was measured")
    _finite("frequency", *frequencies.values())
    return min(frequencies, key=lambda code: abs(frequencies[code] - target))


def bits(trim):
    pump_current(trim)
    return [(trim >> bit) & 1 for bit in range(3)]
