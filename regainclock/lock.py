# ============================================================================
# regainclock/lock.py   lock figures from reference and feedback edges
# ============================================================================
import numpy as np


class LockMeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def edge_times(values, name):
    """A checked, increasing array of edge times; anything else raises."""
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LockMeasureError(f"{name}: edge times are not numbers") from None
    if edges.ndim != 1:
        raise LockMeasureError(f"{name}: edge times must be a flat list")
    if not np.all(np.isfinite(edges)):
        raise LockMeasureError(f"{name}: an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise LockMeasureError(f"{name}: edge times must increase")
    return edges


def checked_period(period):
    if not np.isfinite(period) or period <= 0:
        raise LockMeasureError(f"reference period must be positive, not {period}")
    return float(period)


# ----------------------------------------------------------------------------
# Detector phase error
# ----------------------------------------------------------------------------
def phase_errors(reference, feedback, period):
    """Feedback minus reference edge time for every reference edge (positive when feedback lags).

    Each reference edge owns the half-open window [ref - T/2, ref + T/2). A window holding
    no feedback edge, or more than one, gives NaN for that edge, because the detector error
    is then undefined (a cycle slip or a dead divider).
    """
    reference = edge_times(reference, "reference")
    feedback = edge_times(feedback, "feedback")
    period = checked_period(period)
    first = np.searchsorted(feedback, reference - period / 2, side="left")
    last = np.searchsorted(feedback, reference + period / 2, side="left")
    errors = np.full(reference.size, np.nan)
    single = (last - first) == 1
    errors[single] = feedback[first[single]] - reference[single]
    return errors


def feedback_per_period(reference, feedback, period):
    """Number of feedback edges in each reference edge's window."""
    reference = edge_times(reference, "reference")
    feedback = edge_times(feedback, "feedback")
    period = checked_period(period)
    first = np.searchsorted(feedback, reference - period / 2, side="left")
    last = np.searchsorted(feedback, reference + period / 2, side="left")
    return last - first


def residual(reference, feedback, period, start, stop, tail=0.25, least=10):
    """Largest |phase error| over the last `tail` of [start, stop].

    Fewer than `least` reference edges in that span, or any of them without exactly one
    feedback edge, returns half a reference period, the largest error the detector can show.
    """
    reference = edge_times(reference, "reference")
    period = checked_period(period)
    if not stop > start:
        raise LockMeasureError(f"run span must be positive: start {start}, stop {stop}")
    errors = phase_errors(reference, feedback, period)
    inside = (reference >= stop - tail * (stop - start)) & (reference <= stop)
    if np.count_nonzero(inside) < least or np.any(np.isnan(errors[inside])):
        return period / 2
    return float(np.max(np.abs(errors[inside])))


def lock_time(reference, feedback, period, band):
    """First reference edge from which every phase error stays within +-band.

    An edge without exactly one feedback edge counts as outside the band. A run that
    ends outside the band returns infinity."""
    reference = edge_times(reference, "reference")
    if not band > 0:
        raise LockMeasureError(f"lock band must be positive, not {band}")
    if reference.size == 0:
        raise LockMeasureError("no reference edge")
    errors = phase_errors(reference, feedback, period)
    outside = np.flatnonzero(~(np.abs(errors) <= band))
    if outside.size == 0:
        return float(reference[0])
    if outside[-1] == reference.size - 1:
        return float("inf")
    return float(reference[outside[-1] + 1])


# ----------------------------------------------------------------------------
# Pre-run: feedback period and reference placement
# ----------------------------------------------------------------------------
def edges_inside(feedback, start, stop, least):
    """The feedback edges in [start, stop]; fewer than `least` raise."""
    feedback = edge_times(feedback, "feedback")
    inside = feedback[(feedback >= start) & (feedback <= stop)]
    if inside.size < least:
        raise LockMeasureError(f"{inside.size} feedback edges between {start:g} and {stop:g} s, "
                               f"{least} at least are needed")
    return inside


def feedback_period(feedback, start, stop, least=3):
    """Median spacing of the feedback edges in [start, stop]; fewer than `least` edges raise."""
    return float(np.median(np.diff(edges_inside(feedback, start, stop, least))))


def settled_period(feedback, start, stop):
    """Feedback period that the edges in [start, stop] settle toward.

    A started oscillator still speeds up or slows down for tens of nanoseconds, so the
    last three spacings are taken to their limit by Aitken's delta-squared where they
    move one way and the steps shrink, as a decaying creep's do; otherwise, the
    spacing being steady or ragged, their median. Fewer than four edges raise."""
    spacing = np.diff(edges_inside(feedback, start, stop, 4))[-3:]
    first, second = spacing[1] - spacing[0], spacing[2] - spacing[1]
    if first * second > 0 and abs(second) < abs(first):
        ratio = second / first
        return float(spacing[2] + second * ratio / (1 - ratio))
    return float(np.median(spacing))


def pin_lag(source_edges, pin_edges, period):
    """Median delay from each reference source edge to the next edge at the detector pin."""
    source_edges = edge_times(source_edges, "reference source")
    pin_edges = edge_times(pin_edges, "reference pin")
    period = checked_period(period)
    lags = []
    for edge in source_edges:
        later = pin_edges[(pin_edges >= edge) & (pin_edges < edge + period / 2)]
        if later.size:
            lags.append(later[0] - edge)
    if not lags:
        raise LockMeasureError("no reference edge reached the detector pin")
    return float(np.median(lags))


def switch_point(feedback, hold, period, least=2):
    """Time, midway between two feedback edges from `hold` on, to place the reference, and the
    feedback edge that follows it, with the feedback edges up to `hold` extended at their
    last spacing. Midway, the detector has ended its last pulse and the next is far off."""
    feedback = edge_times(feedback, "feedback")
    period = checked_period(period)
    before = feedback[(feedback <= hold) & (feedback > hold - 3 * period)]
    if before.size < least:
        raise LockMeasureError(f"{before.size} feedback edges in the last three reference periods "
                               f"before {hold:g} s")
    spacing = before[-1] - before[-2]
    if not 0.8 * period < spacing < 1.2 * period:
        raise LockMeasureError(f"feedback spacing {spacing:g} s is far from the reference period")
    time = before[-1] + spacing / 2
    if time < hold:
        time += spacing
    return {"time": time, "target": time + spacing / 2}


# ----------------------------------------------------------------------------
# Oscillator count between feedback edges
# ----------------------------------------------------------------------------
def cycle_counts(feedback, oscillator):
    """Oscillator edges in each half-open interval [fb_k, fb_k+1) between consecutive feedback edges."""
    feedback = edge_times(feedback, "feedback")
    oscillator = edge_times(oscillator, "oscillator")
    positions = np.searchsorted(oscillator, feedback, side="left")
    return np.diff(positions)


def correction(first_error, last_error):
    """Share in percent of the starting error removed, signed: (e0 - e_last) / e0.

    An error that crosses zero reads more than 100 %, and one that grows or moves
    away from zero reads below zero."""
    if not (np.isfinite(first_error) and np.isfinite(last_error)):
        raise LockMeasureError("phase errors must be finite")
    if first_error == 0:
        raise LockMeasureError("no starting phase error to correct")
    return 100.0 * (first_error - last_error) / first_error


# ----------------------------------------------------------------------------
# Free-running drift
# ----------------------------------------------------------------------------
def drift_per_cycle(feedback_period, period):
    """Change of the phase error a reference cycle with no loop action (positive when fb is slow)."""
    period = checked_period(period)
    try:
        feedback_period = float(feedback_period)
    except (TypeError, ValueError):
        raise LockMeasureError(f"feedback period is not a number: {feedback_period!r}") from None
    if not np.isfinite(feedback_period) or feedback_period <= 0:
        raise LockMeasureError(f"feedback period must be positive, not {feedback_period}")
    return feedback_period - period


def without_drift(errors, feedback_period, period):
    """Phase errors less the drift that a free-running fb of feedback_period makes by each edge."""
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise LockMeasureError("phase errors are not numbers") from None
    if errors.ndim != 1:
        raise LockMeasureError("phase errors must be a flat list")
    return errors - np.arange(errors.size) * drift_per_cycle(feedback_period, period)


def loop_correction(errors, feedback_period, period):
    """Signed correction in percent from the first to the last error, drift taken out."""
    errors = without_drift(errors, feedback_period, period)
    if errors.size < 2:
        raise LockMeasureError(f"{errors.size} phase errors, two at least are needed")
    return correction(errors[0], errors[-1])


# ----------------------------------------------------------------------------
# Ten-cycle run on transistors
# ----------------------------------------------------------------------------
def ten_cycle_figures(reference, feedback, oscillator, ratio, period, feedback_period, cycles=10,
                      resolution=0.5e-12):
    """count_errors and correction_pct of a run started in lock.

    reference holds the edges from the first comparison on, and feedback_period is
    the pre-run's, whose drift is taken out of every error before the correction.
    Missing edges or a starting error below `resolution` give the failing values
    (count_errors = cycles, correction 0). A reference window without exactly one
    feedback edge counts as a count error.
    """
    reference = edge_times(reference, "reference")
    feedback = edge_times(feedback, "feedback")
    oscillator = edge_times(oscillator, "oscillator")
    period = checked_period(period)
    drift = drift_per_cycle(feedback_period, period)
    failing = {"count_errors": cycles, "correction_pct": 0.0}
    if reference.size < cycles + 1 or feedback.size < cycles + 1:
        return failing

    # Pairing
    reference = reference[:cycles + 1]
    errors = phase_errors(reference, feedback, period)
    windows = feedback_per_period(reference, feedback, period)
    if np.isnan(errors[0]) or abs(errors[0]) < resolution:
        return failing

    # Count between the paired feedback edges
    start = np.searchsorted(feedback, reference[0] - period / 2, side="left")
    paired = feedback[start:start + cycles + 1]
    if paired.size < cycles + 1:
        return failing
    counts = cycle_counts(paired, oscillator)
    bad = (counts != ratio) | (windows[1:] != 1)

    # Correction of the loop alone
    loop_errors = without_drift(errors, feedback_period, period)
    share = 0.0 if np.isnan(errors[cycles]) else correction(loop_errors[0], loop_errors[cycles])
    return {"count_errors": int(np.count_nonzero(bad)), "correction_pct": share,
            "first_error": float(errors[0]), "last_error": float(errors[cycles]),
            "drift_s": float(drift * cycles), "errors": errors.tolist(),
            "loop_errors": loop_errors.tolist(), "counts": counts.tolist()}


# ----------------------------------------------------------------------------
# Model against a run
# ----------------------------------------------------------------------------
def disagreement_pct(model_errors, errors, scale):
    """Largest |model - run| phase error over the run's edges, in % of scale.

    A missing edge on either side, fewer model edges than run edges, or a scale that
    is not positive leaves nothing to compare and raises."""
    try:
        model_errors = np.asarray(model_errors, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise LockMeasureError("phase errors are not numbers") from None
    if errors.ndim != 1 or model_errors.ndim != 1 or errors.size < 2 or model_errors.size < errors.size:
        raise LockMeasureError(f"{errors.size} run edges against {model_errors.size} model edges")
    model_errors = model_errors[:errors.size]
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(model_errors))):
        raise LockMeasureError("a phase error is missing, so the runs can't be compared")
    if not (np.isfinite(scale) and scale > 0):
        raise LockMeasureError(f"nothing to compare against: scale {scale}")
    return float(np.max(np.abs(model_errors - errors)) / scale * 100)
