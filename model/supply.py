# ============================================================================
# model/supply.py   supply-induced jitter from a tone on vdd_osc
# ============================================================================
from pathlib import Path

import numpy as np

from regainclock import oscillator, sim, waves

from . import jitter

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TONE_V       = 0.02
TONE_HZ      = 50e6
TONE_PERIODS = 2
SOURCE_OHMS  = 0.1
SETTLE       = 12e-9
STEP         = 1e-12
TONE_ERROR   = 0.05          # allowed departure of the tone at the supply pin


class SupplyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def tone_amplitude(time, value, tone_hz):
    """Peak amplitude of the tone_hz component of a record of whole tone periods or more."""
    time, value = waves.record(time, value)
    if not tone_hz > 0 or (time[-1] - time[0]) * tone_hz < 0.99:
        raise SupplyError("the record holds less than one period of the tone")
    phase = 2 * np.pi * tone_hz * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time.mean()])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(sine, cosine))


def timing_modulation(edges, tone_hz):
    """Peak timing deviation (s) of a run of rising edges at tone_hz.

    The edges are fitted by a slowly drifting carrier (quadratic in the edge count) plus a
    sine and cosine at the tone; the deviation is the amplitude of that sine."""
    try:
        edges = np.asarray(edges, float)
    except (TypeError, ValueError):
        raise SupplyError("edge times are not numbers") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise SupplyError("edge times must be a flat list of finite numbers")
    if edges.size < 16 or np.any(np.diff(edges) <= 0):
        raise SupplyError(f"need 16 or more rising edges in time order, got {edges.size}")
    if not tone_hz > 0 or (edges[-1] - edges[0]) * tone_hz < 0.99:
        raise SupplyError("the edges span less than one period of the tone")
    if edges.size < 8 * (edges[-1] - edges[0]) * tone_hz:
        raise SupplyError(f"{edges.size} edges are too few to follow a {tone_hz / 1e6:g} MHz tone")
    count = np.arange(edges.size, dtype=float)
    count = (count - count.mean()) / edges.size
    phase = 2 * np.pi * tone_hz * edges
    basis = np.column_stack([np.ones_like(count), count, count ** 2, np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    return float(np.hypot(solution[3], solution[4]))


def peak_to_peak_jitter(deviation_s, error_transfer):
    """Output peak-to-peak jitter of a free-running timing deviation through the error transfer."""
    if not (np.isfinite(deviation_s) and deviation_s >= 0):
        raise SupplyError(f"timing deviation must be finite and non-negative, not {deviation_s!r}")
    magnitude = abs(complex(error_transfer))
    if not np.isfinite(magnitude):
        raise SupplyError("the error transfer is not finite")
    return 2 * deviation_s * magnitude


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def supply_deck(code, vtune, name):
    stop = SETTLE + TONE_PERIODS / TONE_HZ
    bench = oscillator._bench(jitter.MODE, code, vtune).replace(
        "Vdd     vdd     0  {vdd}",
        f"Vdd     vsupply 0  sin({{vdd}} {TONE_V:g} {TONE_HZ:g})\nRsupply vsupply vdd {SOURCE_OHMS:g}")
    if "Rsupply" not in bench:
        raise SupplyError("the oscillator bench no longer has the supply line this deck replaces")
    return (bench +
            "Ikickp  xosc.p2 xosc.p1 pwl(0 0 20p 1m 120p 1m 140p 0)\n"
            "Ikicks  xosc.s2 xosc.s1 pwl(0 0 20p 1m 120p 1m 140p 0)\n"
            ".control\nset wr_singlescale\n"
            f"tran {STEP:g} {stop:.6e} {SETTLE:.6e} {STEP:g}\n"
            f"wrdata {name}.txt v(bp)-v(bn) v(xosc.p1)-v(xosc.p2) v(vdd)\n.endc\n")


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------
def supply_jitter(params, where, pool, code=None):
    """Peak-to-peak output jitter (ps) for TONE_V at TONE_HZ on the oscillator supply."""
    from . import linear

    where = Path(where)
    code, _, vtune = jitter.operating_point(params, where, code)
    name = "supply_tone"
    pool.submit(sim.run, name, supply_deck(code, vtune, name), where).result()
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["buffered", "tank", "supply"])

    pin = tone_amplitude(time, columns["supply"], TONE_HZ)
    if abs(pin / TONE_V - 1) > TONE_ERROR:
        raise SupplyError(f"the tone at the supply pin is {pin * 1e3:.2f} mV, not {TONE_V * 1e3:g} mV")
    oscillator.settled_frequency(time, columns["buffered"], time[0], tolerance=0.01)

    error = complex(np.asarray(linear.error_transfer(params, np.array([TONE_HZ])), complex).ravel()[0])
    result = {}
    for node in ("buffered", "tank"):
        edges = waves.crossings(time, columns[node], 0.0, "rise")
        result[node] = peak_to_peak_jitter(timing_modulation(edges, TONE_HZ), error)
    return {"supply_jitter_ps": result["buffered"] * 1e12,
            "supply_jitter_tank_ps": result["tank"] * 1e12,
            "supply_tone_mv": pin * 1e3,
            "supply_error_transfer_db": 20 * np.log10(abs(error)),
            "supply_code": code, "supply_vtune": vtune}
