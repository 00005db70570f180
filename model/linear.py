# ============================================================================
# model/linear.py   linearised loop: transfers, bandwidth, phase margin
# ============================================================================
import numpy as np
from scipy.optimize import brentq

from .loop import ModelError

GRID = np.logspace(3, 9, 1201)          # 1 kHz to 1 GHz


def _frequencies(f_hz):
    try:
        f_hz = np.asarray(f_hz, float)
    except (TypeError, ValueError):
        raise ModelError("frequencies must be numbers") from None
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ModelError("frequencies must be positive and finite")
    return f_hz


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------
def filter_impedance(p, f_hz):
    """vtune per unit pump current (ohm), third order, with the varactors' load on vtune."""
    s = 2j * np.pi * _frequencies(f_hz)
    c_out = p.c3 + p.c_load
    zero_branch = p.r1 + 1 / (s * p.c1)
    out_branch = p.r3 + 1 / (s * c_out)
    z_in = 1 / (s * p.c2 + 1 / zero_branch + 1 / out_branch)
    return z_in / (1 + s * p.r3 * c_out)


def open_loop(p, f_hz):
    """Icp/2pi x Z x Kvco/(jf) / N, times the detector's half-period sampling delay."""
    f_hz = _frequencies(f_hz)
    delay = np.exp(-1j * np.pi * f_hz / p.reference_hz)
    return p.icp_a / (2 * np.pi) * filter_impedance(p, f_hz) * p.kvco_hz_v / (1j * f_hz) / p.ratio * delay


def jitter_transfer(p, f_hz):
    """Reference phase to output phase, N at low frequency."""
    gain = open_loop(p, f_hz)
    return p.ratio * gain / (1 + gain)


def error_transfer(p, f_hz):
    """Oscillator phase to output phase."""
    return 1 / (1 + open_loop(p, f_hz))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def bandwidth_hz(p):
    """Closed-loop -3 dB bandwidth of the jitter transfer: its last fall through 1/sqrt(2) of N."""
    level = lambda f: abs(jitter_transfer(p, f)) / p.ratio - 1 / np.sqrt(2)
    above = np.abs(jitter_transfer(p, GRID)) / p.ratio >= 1 / np.sqrt(2)
    if not above[0]:
        raise ModelError("the jitter transfer is below -3 dB at the lowest frequency")
    if above[-1]:
        raise ModelError("the jitter transfer stays above -3 dB up to the top of the grid")
    last = np.flatnonzero(above)[-1]
    return float(brentq(level, GRID[last], GRID[last + 1], rtol=1e-10))


def crossover_hz(p):
    """First frequency at which the open-loop gain falls through 1."""
    magnitude = np.abs(open_loop(p, GRID))
    if not magnitude[0] > 1:
        raise ModelError("the open-loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ModelError("the open-loop gain stays above 1 up to the top of the grid")
    first = below[0]
    return float(brentq(lambda f: abs(open_loop(p, f)) - 1, GRID[first - 1], GRID[first], rtol=1e-10))


def phase_margin_deg(p):
    """180 deg plus the open-loop phase at the crossover, the phase unwrapped from low frequency."""
    crossover = crossover_hz(p)
    grid = GRID[GRID < crossover]
    phase = np.unwrap(np.angle(open_loop(p, np.append(grid, crossover))))
    start = np.degrees(phase[0])
    turns = np.round((start + 180) / 360)
    return float(180 + np.degrees(phase[-1]) - 360 * turns)
