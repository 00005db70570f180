# ============================================================================
# model/relock.py   relock after standby on the loop model
# ============================================================================
import math

import numpy as np

from .loop import ModelError, simulate

LOCK_BAND = 20e-12
STAY      = 1e-6
RUN_LIMIT = 4e-6


def settled_time(reference, errors, band=LOCK_BAND, stay=STAY):
    """First reference edge from which |error| <= band on every later edge, and the
    record holds at least `stay` of edges after it.

    A missing error counts as outside the band; a record that never settles, or
    settles too close to its end to show `stay`, raises."""
    reference = np.asarray(reference, float)
    errors = np.asarray(errors, float)
    if reference.ndim != 1 or reference.shape != errors.shape or reference.size < 2:
        raise ModelError("the relock record needs equal lists of reference edges and errors")
    if not np.all(np.isfinite(reference)) or np.any(np.diff(reference) <= 0):
        raise ModelError("the reference edges must be finite and rising")
    if not (band > 0 and stay > 0):
        raise ModelError(f"the band {band!r} and the stay {stay!r} must be positive")
    outside = np.flatnonzero(~(np.abs(errors) <= band))
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= reference.size or reference[-1] - reference[first] < stay:
        raise ModelError(f"the phase error does not stay within +-{band * 1e12:g} ps for "
                         f"{stay * 1e6:g} us within {(reference[-1] - reference[0]) * 1e6:.2f} us")
    return float(reference[first])


def relock(params, start_error_s, start_hz, vtune, band=LOCK_BAND, stay=STAY, limit=RUN_LIMIT):
    """Loop from the first compared edge after a wake: (time from that reference edge to
    the settled edge, the run).

    Every filter node starts at vtune, where the oscillator runs at start_hz; fb edge 0
    lies start_error_s after reference edge 0 (positive when fb lags)."""
    if not (math.isfinite(start_hz) and start_hz > 0):
        raise ModelError(f"the start frequency must be positive, not {start_hz!r}")
    cycles = int(math.ceil(limit / params.period_s))
    run = simulate(params, start_error_s, params.ratio / start_hz, cycles, vtune)
    return settled_time(run["reference"], run["errors"], band, stay), run
