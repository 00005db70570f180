# ============================================================================
# model/loop.py   edge-by-edge model of the charge-pump loop
# ============================================================================
import math
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

RATIOS = {"high": 32, "low": 16}
VMID   = 0.60
NODES  = 12                     # Gauss-Legendre nodes of the phase integral over one segment


class ModelError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


# ----------------------------------------------------------------------------
# Tuning curve of one bank code
# ----------------------------------------------------------------------------
class Curve:
    """f(vtune) in Hz through the measured points, and the end slopes beyond them.

    A monotone cubic (PCHIP) is used, because a least-squares cubic over five
    points gave 114 MHz/V at 0.85 V where points 25 mV apart measured about
    180 MHz/V (high mode, code 3, tt)."""

    def __init__(self, vtune, frequency_hz):
        try:
            vtune = np.asarray(vtune, float)
            frequency_hz = np.asarray(frequency_hz, float)
        except (TypeError, ValueError):
            raise ModelError("tuning points must be numbers") from None
        if vtune.ndim != 1 or vtune.shape != frequency_hz.shape or vtune.size < 4:
            raise ModelError(f"a tuning curve needs four points or more, got {vtune.size}")
        if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency_hz))):
            raise ModelError("a tuning point is missing or not finite")
        if np.any(np.diff(vtune) <= 0):
            raise ModelError("tuning points must have rising vtune")
        if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
            raise ModelError("the frequency must be positive and rise with vtune")
        self.vtune = vtune
        self.frequency_hz = frequency_hz
        self.low, self.high = float(vtune[0]), float(vtune[-1])
        self.shape = PchipInterpolator(vtune, frequency_hz, extrapolate=False)
        self.slope = self.shape.derivative()
        self.end_slopes = (float(self.slope(self.low)), float(self.slope(self.high)))
        if min(self.end_slopes) <= 0:
            raise ModelError("the curve does not tune upward at both ends of the window")

    def __call__(self, vtune):
        vtune = np.asarray(vtune, float)
        inside = self.shape(np.clip(vtune, self.low, self.high))
        return (inside + self.end_slopes[0] * np.minimum(vtune - self.low, 0)
                + self.end_slopes[1] * np.maximum(vtune - self.high, 0))

    def kvco(self, vtune):
        """Local gain in Hz/V."""
        vtune = np.asarray(vtune, float)
        inside = self.slope(np.clip(vtune, self.low, self.high))
        return np.where(vtune < self.low, self.end_slopes[0], np.where(vtune > self.high, self.end_slopes[1], inside))

    def kvco_extremes(self, points=201):
        """(vtune, Kvco) of the least and the greatest local gain over the measured span."""
        grid = np.linspace(self.low, self.high, points)
        slope = self.kvco(grid)
        return (float(grid[np.argmin(slope)]), float(slope.min())), (float(grid[np.argmax(slope)]), float(slope.max()))

    def vtune_at(self, frequency_hz):
        """vtune at which the curve gives frequency_hz, searched 1 V beyond either end."""
        frequency_hz = _finite("frequency", frequency_hz)
        low, high = self.low - 1.0, self.high + 1.0
        if not self(low) <= frequency_hz <= self(high):
            raise ModelError(f"{frequency_hz / 1e9:.4f} GHz lies off the tuning curve")
        return brentq(lambda vtune: float(self(vtune)) - frequency_hz, low, high, xtol=1e-12)


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------
@dataclass
class Parameters:
    mode: str                          # high or low
    ratio: int                         # N, 32 or 16
    reference_hz: float
    icp_a: float                       # pump current at the trim in use
    mismatch: float                    # (up - down) / mean, signed
    reset_s: float                     # detector reset pulse, up and down overlap in lock
    leak_a: float                      # tristate leakage into vtune, signed
    r1: float                          # filter at the corner, ohm and F
    c1: float
    c2: float
    r3: float
    c3: float
    c_load: float                      # varactor load on vtune
    kvco_hz_v: float                   # local Kvco at the operating point
    divider_delay_s: float
    curve: Optional[Callable] = None   # f(vtune) in Hz of the code in use
    zero_offset_s: float = 0.0         # fb minus reference at zero net charge a period
    zero_offsets: Optional[dict] = None  # {vtune: zero-charge offset in s} as measured

    def __post_init__(self):
        if self.mode not in RATIOS:
            raise ModelError(f"mode is high or low, not {self.mode!r}")
        if not isinstance(self.ratio, (int, np.integer)) or self.ratio < 1:
            raise ModelError(f"the divide ratio must be a positive integer, not {self.ratio!r}")
        positive = ("reference_hz", "icp_a", "r1", "c1", "c2", "r3", "c3", "kvco_hz_v")
        for name in positive:
            if not _finite(name, getattr(self, name)) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("reset_s", "c_load", "divider_delay_s"):
            if _finite(name, getattr(self, name)) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)!r}")
        if not abs(_finite("mismatch", self.mismatch)) < 1:
            raise ModelError(f"mismatch is a signed fraction of the mean current, not {self.mismatch!r}")
        _finite("leak_a", self.leak_a)
        if not abs(_finite("zero_offset_s", self.zero_offset_s)) < self.period_s / 4:
            raise ModelError(f"the zero-charge offset must lie within a quarter period, not {self.zero_offset_s!r}")
        if self.curve is not None and not callable(self.curve):
            raise ModelError("curve must be f(vtune) in Hz")

    def zero_offset_at(self, vtune):
        """Zero-charge offset at vtune: the measured points linearly, held beyond them,
        or zero_offset_s where none are given."""
        if not self.zero_offsets:
            return self.zero_offset_s
        points = sorted((float(point), float(value)) for point, value in self.zero_offsets.items())
        return float(np.interp(vtune, [point for point, _ in points], [value for _, value in points]))

    @property
    def period_s(self):
        return 1 / self.reference_hz

    @property
    def up_a(self):
        return self.icp_a * (1 + self.mismatch / 2)

    @property
    def down_a(self):
        return self.icp_a * (1 - self.mismatch / 2)


# ----------------------------------------------------------------------------
# Filter state between events
# ----------------------------------------------------------------------------
class Filter:
    """Capacitor voltages x = (v_in, v_zero, v_out) of the third-order filter.

    dx/dt = A x + b i is solved exactly for a constant pump current i through
    the eigenvalues of A, one of which is the integrator at zero."""

    def __init__(self, p):
        g1, g3 = 1 / p.r1, 1 / p.r3
        c_out = p.c3 + p.c_load
        self.a = np.array([[-(g1 + g3) / p.c2, g1 / p.c2, g3 / p.c2],
                           [g1 / p.c1, -g1 / p.c1, 0.0],
                           [g3 / c_out, 0.0, -g3 / c_out]])
        self.b = np.array([1 / p.c2, 0.0, 0.0])
        self.eigen, self.vectors = np.linalg.eig(self.a)
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ self.b
        self.scale = float(np.max(np.abs(self.eigen)))

    def states(self, x0, current, tau):
        """States after each delay in tau (rows) from x0 under a constant current."""
        tau = np.atleast_1d(np.asarray(tau, float))[:, None]
        rate = self.eigen[None, :]
        product = rate * tau
        small = np.abs(self.eigen) < 1e-9 * self.scale
        growth = np.where(small[None, :], tau, np.expm1(product) / np.where(small, 1.0, self.eigen)[None, :])
        modal = np.exp(product) * (self.inverse @ x0)[None, :] + growth * self.drive[None, :] * current
        return (modal @ self.vectors.T).real

    def step(self, x0, current, duration):
        return self.states(x0, current, [duration])[0]


# ----------------------------------------------------------------------------
# Edge-by-edge run
# ----------------------------------------------------------------------------
_GAUSS = np.polynomial.legendre.leggauss(NODES)


class _Oscillator:
    """Phase in cycles of the oscillator driven by v_out."""

    def __init__(self, filter_, frequency):
        self.filter = filter_
        self.frequency = frequency

    def advance(self, x0, current, tau):
        """Cycles gained over [0, tau] from state x0."""
        if tau <= 0:
            return 0.0
        nodes, weights = _GAUSS
        times = (nodes + 1) * tau / 2
        vtune = self.filter.states(x0, current, times)[:, 2]
        frequency = self.frequency(vtune)
        if np.any(frequency <= 0):
            raise ModelError("the oscillator frequency fell to zero or below")
        return float(np.dot(weights, frequency) * tau / 2)

    def crossing(self, x0, current, cycles, duration):
        """Delay within [0, duration] after which `cycles` are gained."""
        return brentq(lambda tau: self.advance(x0, current, tau) - cycles, 0.0, duration, xtol=1e-18, rtol=1e-14)


class Stepper:
    """Filter nodes and oscillator phase (cycles) of one loop, advanced between
    events that a caller chooses, such as the logic's plant; the pump current is
    constant between events, and the oscillator's f(vtune) is given at each step,
    because the logic changes mode, code and taps.

    With compliance = (low, high) the pump can't drive the filter's input node
    past either end: once the node reaches one with the current pushing on, it
    stays there and C1 and the output node relax toward it through R1 and R3,
    as they would behind a pump held at its rail. The crossing is found within
    the step."""

    def __init__(self, params, vtune, compliance=None):
        self.filter = Filter(params)
        self.relax = np.array([0.0, params.r1 * params.c1, params.r3 * (params.c3 + params.c_load)])
        self.x = np.full(3, _finite("vtune", vtune))
        self.phase = 0.0
        if compliance is not None and not compliance[0] < compliance[1]:
            raise ModelError(f"the compliance must be (low, high), not {compliance!r}")
        self.compliance = compliance
        self.searched = None

    @property
    def vtune(self):
        return float(self.x[2])

    def preset(self, vtune):
        self.x = np.full(3, _finite("vtune", vtune))
        self.searched = None

    def _path(self, x, kind, value):
        """Node voltages at the delays of an array, from x, under a current or held at an end."""
        if kind == "current":
            return lambda tau: self.filter.states(x, value, tau)

        def held(tau):
            tau = np.atleast_1d(np.asarray(tau, float))[:, None]
            decay = np.exp(-tau / np.where(self.relax > 0, self.relax, 1.0)[None, :])
            states = value + (x - value)[None, :] * decay
            states[:, 0] = value
            return states
        return held

    def pieces(self, current, tau):
        """(kind, current or end voltage, duration) pieces of a step from the present state."""
        if self.compliance is None or current == 0 or tau <= 0:
            return [("current", current, tau)]
        edge = self.compliance[1] if current > 0 else self.compliance[0]
        if (self.x[0] - edge) * current >= 0:
            return [("held", edge, tau)]
        if (self.filter.step(self.x, current, tau)[0] - edge) * current <= 0:
            return [("current", current, tau)]
        inside = brentq(lambda t: self.filter.step(self.x, current, t)[0] - edge, 0.0, tau, xtol=1e-18)
        return [("current", current, inside), ("held", edge, tau - inside)]

    @staticmethod
    def _gain(path, frequency, tau):
        """Cycles gained over [0, tau] along a path."""
        if tau <= 0:
            return 0.0
        nodes, weights = _GAUSS
        rate = frequency(path((nodes + 1) * tau / 2)[:, 2])
        if np.any(rate <= 0):
            raise ModelError("the oscillator frequency fell to zero or below")
        return float(np.dot(weights, rate) * tau / 2)

    def advance(self, current, tau, frequency=None):
        """Move the filter on by tau seconds, and the phase too when frequency(vtune) is given."""
        tau = _finite("step", tau)
        if tau < 0:
            raise ModelError(f"a step can't go back in time: {tau!r}")

        # A step over the whole span that time_to has just searched without a crossing
        searched, self.searched = self.searched, None
        if searched is not None and searched[:3] == (current, tau, frequency) and frequency is not None:
            self.phase += searched[3]
            self.x = searched[4]
            return

        for kind, value, piece in self.pieces(current, tau):
            path = self._path(self.x, kind, value)
            if frequency is not None:
                self.phase += self._gain(path, frequency, piece)
            if piece > 0:
                self.x = path([piece])[0]

    def time_to(self, cycles, current, limit, frequency):
        """Delay within [0, limit] after which the phase has gained `cycles`, or None."""
        x, elapsed, total = self.x, 0.0, 0.0
        self.searched = None
        for kind, value, piece in self.pieces(current, limit):
            path = self._path(x, kind, value)
            gained = self._gain(path, frequency, piece)
            if gained >= cycles:
                return elapsed + self._crossing(path, frequency, cycles, piece)
            cycles -= gained
            total += gained
            x = path([piece])[0] if piece > 0 else x
            elapsed += piece
        self.searched = (current, limit, frequency, total, x)
        return None

    def _crossing(self, path, frequency, cycles, duration):
        """The delay at which `cycles` are gained, by Newton's steps on the phase, whose
        slope is the frequency; by brentq where a step leaves the interval."""
        tau = 0.0
        for _ in range(8):
            rate = float(frequency(path([tau])[0, 2]))
            following = tau - (self._gain(path, frequency, tau) - cycles) / rate
            if not 0.0 <= following <= duration:
                break
            if abs(following - tau) < 1e-18:
                return following
            tau = following
        return brentq(lambda t: self._gain(path, frequency, t) - cycles, 0.0, duration, xtol=1e-18, rtol=1e-14)


def simulate(params, start_error_s, fb_period_s, cycles, vtune_s=None):
    """Reference and fb edges of a run started from rest with a phase error.

    The loop starts with every filter node at one vtune and the oscillator at
    N / fb_period_s. With vtune_s given, the curve is shifted to run at that
    frequency there; otherwise vtune is where the curve gives it. fb edge 0
    comes start_error_s after reference edge 0 (positive when fb lags)."""
    p = params
    if p.curve is None:
        raise ModelError("the edge-by-edge run needs the tuning curve of the code in use")
    start_error_s = _finite("start error", start_error_s)
    fb_period_s = _finite("fb period", fb_period_s)
    if not fb_period_s > 0:
        raise ModelError(f"the fb period must be positive, not {fb_period_s!r}")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, not {cycles!r}")
    period = p.period_s
    if abs(start_error_s) >= period / 2:
        raise ModelError("the start error must lie within half a reference period")

    # Start point
    start_hz = p.ratio / fb_period_s
    if vtune_s is None:
        vtune = p.curve.vtune_at(start_hz) if hasattr(p.curve, "vtune_at") else VMID
        shift = start_hz - float(p.curve(vtune))
    else:
        vtune = _finite("start vtune", vtune_s)
        shift = start_hz - float(p.curve(vtune))
    filter_ = Filter(p)
    oscillator = _Oscillator(filter_, lambda v: p.curve(v) + shift)
    x = np.full(3, vtune)

    # fb edge 0 is placed, and the oscillator edge behind it lies one divider
    # delay earlier at the start frequency, whatever the pump does before it.
    time = min(0.0, start_error_s) - period / 100
    phase = (time - (start_error_s - p.divider_delay_s)) * start_hz
    pending, threshold = [start_error_s], float(p.ratio)

    # The detector sees the later input of the zero-charge point delayed by the
    # offset, so that its net charge is zero at an error of the offset; with the
    # measured points given, the offset is taken at the filter's level (C1) at
    # each event, which the pump's own ripple hardly moves.
    def delays(level):
        offset = p.zero_offset_at(level)
        return max(offset, 0.0), max(-offset, 0.0)

    references, feedback, trace = [], [], [(time, vtune)]
    up = down = False
    reset_at = math.inf
    next_reference = 0
    limit = 40 * (cycles + 2)
    while len(references) <= cycles or len(feedback) <= cycles:
        limit -= 1
        if limit < 0:
            raise ModelError("the run did not reach its last edge")
        current = p.up_a * up - p.down_a * down + p.leak_a
        reference_delay, feedback_delay = delays(x[1])
        stop = min(next_reference * period + reference_delay, reset_at,
                   pending[0] + feedback_delay if pending else math.inf)
        stop = max(stop, time)
        span = stop - time

        # Oscillator edges within the span put fb edges one delay later
        gained = oscillator.advance(x, current, span)
        while phase + gained >= threshold:
            edge = time + oscillator.crossing(x, current, threshold - phase, span)
            pending.append(edge + p.divider_delay_s)
            pending.sort()
            threshold += p.ratio
            if edge + p.divider_delay_s + feedback_delay < stop:
                break
        if pending and pending[0] + feedback_delay < stop:
            continue
        x = filter_.step(x, current, span) if span > 0 else x
        phase += gained
        time = stop
        trace.append((time, x[2]))

        # Detector events at this instant
        if time >= next_reference * period + reference_delay:
            references.append(next_reference * period)
            up = True
            next_reference += 1
        if pending and pending[0] + feedback_delay <= time:
            feedback.append(pending.pop(0))
            down = True
        if time == reset_at:
            up = down = False
            reset_at = math.inf
        if up and down and reset_at == math.inf:
            reset_at = time + p.reset_s
            if p.reset_s == 0:
                up = down = False
                reset_at = math.inf

    references = np.array(references[:cycles + 1])
    feedback = np.array(feedback[:cycles + 1])
    return {"reference": references, "feedback": feedback, "errors": feedback - references,
            "trace": np.array(trace)}


def phase_errors(params, start_error_s, fb_period_s, cycles, vtune_s=None):
    """Detector phase error in s at reference edges 0 to cycles, fb minus reference
    (positive when fb lags, so the pump sources)."""
    return simulate(params, start_error_s, fb_period_s, cycles, vtune_s)["errors"]
