# ============================================================================
# model/jitter.py   random jitter estimate from .noise and the ISF
# ============================================================================
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from regainclock import oscillator, sim, waves

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
LOW_HZ         = 1e4
HIGH_HZ        = 1e8
OFFSETS        = np.logspace(4, 8, 41)
MODE           = "high"
TARGET_HZ      = 6.4e9
REFERENCE_HZ   = 200e6

# impulse sensitivity run
KICKS          = 20            # a winding, interleaved in one transient
KICK_CYCLES    = 8             # between kicks
# Each kick lands this fraction of a cycle after the last, so each winding sweeps 1.2
# cycles. The margin covers the oscillator's slow drift after the period run, which
# was 4.5e-4 of the period over the kicks at tt.
KICK_STEP      = 1.3 / (2 * KICKS)
KICK_WIDTH     = 5e-12
KICK_CHARGE    = {"primary": 3e-15, "secondary": 8e-15}
ISF_START      = 15e-9
ISF_SETTLED    = 4e-9          # end of the period run that gives the period
ISF_STEP       = 2e-12
HARMONICS      = 5
MOST_GAP       = 2 * np.pi / (2 * HARMONICS + 1)   # widest unsampled part of a cycle
# A kick also rings the inactive resonance at half the carrier, which decays over
# some ten cycles, so the delay is averaged over one whole period of that ring.
ISF_AVERAGE    = 2             # carrier periods

# noise at the cycle's bias points
BIAS_PHASES    = 16
FLICKER_HZ     = 1e5           # one point gives the upconverted flicker
HOLD_HENRY     = 1e6           # DC hold of inner nodes, open at the noise frequency
TANK_NODES     = ("p1", "p2", "s1", "s2")

# pump and filter in lock
NOISE_SWEEP    = "dec 10 1e4 1e10"
PUMP_STATES    = {"both": (1, 1, 0, 0), "off": (0, 0, 1, 1)}

# detector and divider edges
EDGE_STEP      = 1e-12
EDGE_FREQUENCY = 1e9
DIVIDER_LEVEL  = Path(__file__).resolve().parent.parent / "circuits" / "levels" / "divider.sp"
DIVIDER_AFTER  = 5e-9
DIVIDER_STOP   = 8.5e-9


class JitterError(ValueError):
    pass


def note(text):
    print(f"jitter estimate: {text}", file=sys.stderr)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
def checked_spectrum(offset_hz, density, name="spectrum"):
    """Offsets and one-sided densities as float arrays; a garbled spectrum raises."""
    try:
        offset_hz = np.asarray(offset_hz, float)
        density = np.asarray(density, float)
    except (TypeError, ValueError):
        raise JitterError(f"{name}: values are not numbers") from None
    if offset_hz.ndim != 1 or offset_hz.shape != density.shape or offset_hz.size < 2:
        raise JitterError(f"{name}: need equal arrays of two points or more")
    if not (np.all(np.isfinite(offset_hz)) and np.all(np.isfinite(density))):
        raise JitterError(f"{name}: a point is missing or not finite")
    if np.any(offset_hz <= 0) or np.any(np.diff(offset_hz) <= 0):
        raise JitterError(f"{name}: offsets must be positive and rising")
    if np.any(density < 0):
        raise JitterError(f"{name}: a density is negative")
    return offset_hz, density


def integrate_power_law(offset_hz, density, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a density from low to high, exact for a power law between points."""
    offset_hz, density = checked_spectrum(offset_hz, density)
    if low < offset_hz[0] * (1 - 1e-9) or high > offset_hz[-1] * (1 + 1e-9) or low >= high:
        raise JitterError(f"the spectrum spans {offset_hz[0]:g} to {offset_hz[-1]:g} Hz, "
                          f"not {low:g} to {high:g} Hz")
    grid = np.unique(np.concatenate([[low, high], offset_hz[(offset_hz > low) & (offset_hz < high)]]))
    value = np.exp(np.interp(np.log(grid), np.log(offset_hz), np.log(np.maximum(density, 1e-300))))
    value[np.interp(grid, offset_hz, density) == 0] = 0
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], value[:-1], value[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rms_jitter_s(offset_hz, ssb, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter in s of a single-sideband phase noise L(f) (1/Hz, linear) from low to high."""
    if not carrier_hz > 0:
        raise JitterError(f"carrier must be positive, not {carrier_hz!r}")
    phase_variance = 2 * integrate_power_law(offset_hz, ssb, low, high)
    return float(np.sqrt(phase_variance) / (2 * np.pi * carrier_hz))


def ssb_from_phase_rate(offset_hz, rate_density):
    """L(f) of a phase whose rate has the one-sided density rate_density (rad^2/s^2/Hz)."""
    offset_hz = np.atleast_1d(np.asarray(offset_hz, float))
    rate_density = np.broadcast_to(np.asarray(rate_density, float), offset_hz.shape)
    if not (np.all(np.isfinite(offset_hz)) and np.all(offset_hz > 0) and np.all(np.isfinite(rate_density))):
        raise JitterError("offsets must be positive and the density finite")
    if np.any(rate_density < 0):
        raise JitterError("a phase-rate density is negative")
    return rate_density / (2 * (2 * np.pi * offset_hz) ** 2)


def dbc(ssb):
    return 10 * np.log10(np.maximum(ssb, 1e-300))


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------
def kick_phases(rising_edges, kick_times):
    """Phase (rad, 0 to 2 pi) of each kick after the last rising crossing before it."""
    rising_edges = np.asarray(rising_edges, float)
    kick_times = np.asarray(kick_times, float)
    if rising_edges.size < 2 or np.any(np.diff(rising_edges) <= 0):
        raise JitterError("need two or more rising crossings in time order")
    index = np.searchsorted(rising_edges, kick_times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rising_edges.size - 1):
        raise JitterError("a kick lies outside the crossings of the record")
    period = rising_edges[index + 1] - rising_edges[index]
    return 2 * np.pi * (kick_times - rising_edges[index]) / period


def kick_shifts(free_edges, kicked_edges, kick_times, span, guard=0.0):
    """Time shift (s) that each kick leaves: the kicked run's crossings less the free run's,
    averaged over `span` before the next kick (or the end), less the same before this kick.

    Crossings within `guard` before a kick are left out, because the kick's own pulse
    has already begun to move them."""
    free_edges = np.asarray(free_edges, float)
    kicked_edges = np.asarray(kicked_edges, float)
    kick_times = np.asarray(kick_times, float)
    if free_edges.size != kicked_edges.size or free_edges.size < 4:
        raise JitterError(f"the kicked run has {kicked_edges.size} crossings, the free run {free_edges.size}")
    if not (np.all(np.isfinite(free_edges)) and np.all(np.isfinite(kicked_edges))):
        raise JitterError("a crossing time is not finite")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times must rise")
    delay = kicked_edges - free_edges
    ends = np.append(kick_times, free_edges[-1] + 1e-15)

    def settled(end):
        inside = (free_edges < end - guard) & (free_edges >= end - guard - span)
        if not np.any(inside):
            raise JitterError(f"no crossing within {span:g} s before {end:g} s")
        return delay[inside].mean()

    levels = np.array([settled(end) for end in ends])
    return np.diff(levels)


class Sensitivity:
    """Periodic fit of ISF samples: phase (rad) to rad of phase shift per coulomb."""

    def __init__(self, phases, values, harmonics=HARMONICS):
        phases = np.asarray(phases, float)
        values = np.asarray(values, float)
        if phases.ndim != 1 or phases.shape != values.shape:
            raise JitterError("ISF phases and values must be equal flat arrays")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise JitterError("an ISF sample is missing or not finite")
        if phases.size < 2 * harmonics + 1:
            raise JitterError(f"{phases.size} ISF samples can not carry {harmonics} harmonics")
        self.harmonics = harmonics
        self.coefficients, *_ = np.linalg.lstsq(self._basis(phases), values, rcond=None)

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for n in range(1, self.harmonics + 1):
            columns += [np.cos(n * phases), np.sin(n * phases)]
        return np.column_stack(columns)

    def __call__(self, phases):
        phases = np.asarray(phases, float)
        return self._basis(phases.ravel()) @ self.coefficients

    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))


def phase_rate_density(primary, secondary, noise):
    """One-sided density of the phase rate (rad^2/s^2/Hz) from white cyclostationary noise.

    primary, secondary: ISF (rad/C) of each winding at the bias phases; noise: densities
    (A^2/Hz) at those phases of the differential current into the primary, into the
    secondary, and into both summed, so that their correlation counts. This is the mean
    over the cycle of the squared ISF-weighted current, as in the LTV theory of phase noise."""
    primary, secondary = np.asarray(primary, float), np.asarray(secondary, float)
    into_p, into_s, into_sum = (np.asarray(noise[key], float) for key in ("primary", "secondary", "sum"))
    shapes = {primary.shape, secondary.shape, into_p.shape, into_s.shape, into_sum.shape}
    if len(shapes) != 1 or primary.ndim != 1 or primary.size < 2:
        raise JitterError("ISF and noise must be given at the same bias phases")
    every = np.concatenate([primary, secondary, into_p, into_s, into_sum])
    if not np.all(np.isfinite(every)):
        raise JitterError("an ISF or noise value is missing or not finite")
    if np.any(into_p < 0) or np.any(into_s < 0) or np.any(into_sum < 0):
        raise JitterError("a noise density is negative")
    cross = (into_sum - into_p - into_s) / 2
    weighted = primary ** 2 * into_p + secondary ** 2 * into_s + 2 * primary * secondary * cross
    return float(np.mean(weighted))


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------
def shaped_ssb(offset_hz, transfer, density):
    """L(f) at the output of a source of one-sided density through a transfer to output phase."""
    offset_hz, density = checked_spectrum(offset_hz, density)
    transfer = np.asarray(transfer, complex)
    if transfer.shape != offset_hz.shape or not np.all(np.isfinite(transfer)):
        raise JitterError("the transfer is missing points or not finite")
    return np.abs(transfer) ** 2 * density / 2


def pump_average(offset_hz, density_on, duty, reference_hz):
    """Time-averaged density of a pump noise that flows only while both branches are on.

    The on-window of width duty/reference_hz has Fourier coefficients duty sinc(k duty), so
    noise near k reference_hz folds into the band with their square, and noise slower
    than the reference passes with duty squared. The last swept value holds beyond the sweep."""
    offset_hz, density_on = checked_spectrum(offset_hz, density_on, "pump noise")
    if not 0 < duty < 1:
        raise JitterError(f"the pump duty must lie between 0 and 1, not {duty!r}")
    if not reference_hz > 0:
        raise JitterError("the reference frequency must be positive")
    harmonics = np.arange(1, int(np.ceil(8 / duty)) + 1)
    folded = np.exp(np.interp(np.log(harmonics * reference_hz), np.log(offset_hz),
                              np.log(np.maximum(density_on, 1e-300))))
    weights = 2 * (duty * np.sinc(harmonics * duty)) ** 2
    return duty ** 2 * density_on + float(np.sum(weights * folded))


def edge_density(sigma_s, reference_hz):
    """One-sided density (s^2/Hz) of white timing noise sampled once a reference period."""
    if not (np.isfinite(sigma_s) and sigma_s >= 0 and reference_hz > 0):
        raise JitterError("edge jitter must be finite and non-negative")
    return 2 * sigma_s ** 2 / reference_hz


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
def read_raw(path):
    """{name: vector} of a real ngspice raw file written with filetype=binary."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise JitterError(f"{path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise JitterError(f"{path}: the raw header is incomplete") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise JitterError(f"{path}: complex data")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise JitterError(f"{path}: {values.size} values for {count} vectors of {points} points")
    table = values[:count * points].reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Oscillator: impulse sensitivity run
# ----------------------------------------------------------------------------
def kick_schedule(period):
    """Kick times, windings and signed charges, alternating windings and, on each, signs.

    Each kick lands KICK_STEP of a cycle later than the last, so `period` must be the
    oscillator's own: an error of 1e-3 moves the last kick by a third of a cycle."""
    spacing = (KICK_CYCLES + KICK_STEP) * period
    times = ISF_START + spacing * np.arange(2 * KICKS)
    windings = np.array(["primary", "secondary"] * KICKS)
    signs = np.where(np.arange(2 * KICKS) // 2 % 2 == 0, 1.0, -1.0)
    charges = np.array([KICK_CHARGE[w] for w in windings]) * signs
    return times, windings, charges


def largest_gap(phases):
    """Largest gap (rad) between sorted phases around the cycle."""
    phases = np.sort(np.mod(np.asarray(phases, float), 2 * np.pi))
    if phases.size == 0:
        raise JitterError("no phases")
    return float(np.max(np.diff(np.append(phases, phases[0] + 2 * np.pi))))


def _pulses(times, charges):
    amplitude = charges / (KICK_WIDTH - 1e-12)
    points = ["0 0"]
    for time, current in zip(times, amplitude):
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time - KICK_WIDTH / 2 + 1e-12:.6e} {current:.6e}",
                   f"{time + KICK_WIDTH / 2 - 1e-12:.6e} {current:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return " ".join(points)


def isf_deck(code, vtune, name, period, kicked, saved=()):
    times, windings, charges = kick_schedule(period)
    stop = times[-1] + (KICK_CYCLES + 1) * period
    scale = 1.0 if kicked else 0.0
    lines = [oscillator._bench(MODE, code, vtune),
             "Ikickp  xosc.p2 xosc.p1 pwl(0 0 20p 1m 120p 1m 140p 0)",
             "Ikicks  xosc.s2 xosc.s1 pwl(0 0 20p 1m 120p 1m 140p 0)"]
    # The free run keeps the kick sources at zero, so both runs share their breakpoints.
    for winding, first, second in (("primary", "p2", "p1"), ("secondary", "s2", "s1")):
        chosen = windings == winding
        lines.append(f"Iisf_{winding[0]} xosc.{first} xosc.{second} "
                     f"pwl({_pulses(times[chosen], charges[chosen] * scale)})")
    lines += [".control", "set wr_singlescale"]
    if saved:
        lines.append("save " + " ".join(f"v({node})" for node in saved))
    lines += [f"tran {ISF_STEP:g} {stop:.6e} {ISF_START - 2 * period:.6e} {ISF_STEP:g}",
              f"wrdata {name}.txt v(xosc.p1)-v(xosc.p2) v(xosc.s1)-v(xosc.s2)"]
    if not kicked:
        lines += ["set filetype=binary", f"write {name}.raw"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def node_deck(code, vtune, name):
    return (oscillator._bench(MODE, code, vtune) +
            f".control\nop\nset filetype=binary\nwrite {name}.raw\n.endc\n")


def period_deck(code, vtune, name):
    return (oscillator._bench(MODE, code, vtune) +
            "Ikickp  xosc.p2 xosc.p1 pwl(0 0 20p 1m 120p 1m 140p 0)\n"
            "Ikicks  xosc.s2 xosc.s1 pwl(0 0 20p 1m 120p 1m 140p 0)\n"
            f".control\nset wr_singlescale\ntran {ISF_STEP:g} {ISF_START:g} 0 {ISF_STEP:g}\n"
            f"wrdata {name}.txt v(xosc.p1)-v(xosc.p2)\n.endc\n")


def impulse_sensitivity(code, vtune, where, pool):
    """ISF of each winding from one kicked transient against a free one, and the free run.

    A short run first gives the oscillator's own period, on which the kicks are placed."""
    nodes = pool.submit(sim.run, "isf_nodes", node_deck(code, vtune, "isf_nodes"), where)
    pool.submit(sim.run, "isf_period", period_deck(code, vtune, "isf_period"), where).result()
    time, columns = waves.read_wrdata(where / "isf_period.txt", ["primary"])
    period = 1 / oscillator.settled_frequency(time, columns["primary"], ISF_START - ISF_SETTLED)
    nodes.result()
    hard, soft = held_nodes(read_raw(where / "isf_nodes.raw"))
    runs = {kicked: pool.submit(sim.run, f"isf_{'kicked' if kicked else 'free'}",
                                isf_deck(code, vtune, f"isf_{'kicked' if kicked else 'free'}", period, kicked,
                                         () if kicked else hard + soft),
                                where, first=True)
            for kicked in (False, True)}
    for run in runs.values():
        run.result()
    time_free, free = waves.read_wrdata(where / "isf_free.txt", ["primary", "secondary"])
    time_kicked, kicked = waves.read_wrdata(where / "isf_kicked.txt", ["primary", "secondary"])
    # A crossing near the end may fall on either side of it after the kicks.
    end = min(time_free[-1], time_kicked[-1]) - period
    free_edges = waves.crossings(time_free, free["primary"], 0.0, "both")
    kicked_edges = waves.crossings(time_kicked, kicked["primary"], 0.0, "both")
    free_edges, kicked_edges = free_edges[free_edges < end], kicked_edges[kicked_edges < end]
    rising = waves.crossings(time_free, free["primary"], 0.0, "rise")
    measured = np.diff(rising).mean()

    times, windings, charges = kick_schedule(period)
    shifts = kick_shifts(free_edges, kicked_edges, times, ISF_AVERAGE * measured, KICK_WIDTH)
    phases = kick_phases(rising, times)
    for winding in ("primary", "secondary"):
        gap = largest_gap(phases[windings == winding])
        if gap > MOST_GAP:
            raise JitterError(f"the {winding} kicks leave {gap:.2f} rad of the cycle unsampled")
    sensitivity = -2 * np.pi / measured * shifts / charges
    fits = {winding: Sensitivity(phases[windings == winding], sensitivity[windings == winding])
            for winding in ("primary", "secondary")}
    return {"period": measured, "rising": rising, "fits": fits, "phases": phases, "nodes": (hard, soft),
            "windings": windings, "samples": sensitivity,
            "swing": float(np.ptp(free["primary"][time_free > ISF_START]) / 2)}


# ----------------------------------------------------------------------------
# Oscillator: noise at the cycle's bias points
# ----------------------------------------------------------------------------
def held_nodes(vectors):
    """Nodes of the oscillator level that the noise decks hold at their instantaneous bias.

    Tank nodes are held hard, every other node of the level through HOLD_HENRY. Nodes
    inside the coil model are left free, because the coil shorts them to the tank at DC,
    and nodes inside the kit's own subcircuits are left to their devices."""
    hard, soft = [], []
    for name in vectors:
        node = name[2:-1] if name.startswith("v(") else name
        parts = node.split(".")
        if parts[0] != "xosc" or "#" in node or "(" in node or len(parts) not in (2, 3):
            continue
        if len(parts) == 2 and parts[1] in TANK_NODES:
            hard.append(node)
        elif len(parts) == 3 and parts[1] != "xtf":
            soft.append(node)
        elif len(parts) == 2 and parts[1] not in ("bp", "bn"):
            soft.append(node)
    if sorted(hard) != sorted(f"xosc.{node}" for node in TANK_NODES):
        raise JitterError(f"the free run lacks tank nodes: found {hard}")
    return sorted(hard), sorted(soft)


def bias_points(vectors, rising, nodes, count=BIAS_PHASES):
    """Node voltages at count phases of the first whole cycle after the kicks begin."""
    time = vectors.get("time")
    if time is None:
        raise JitterError("the free run has no time vector")
    first = np.flatnonzero(rising >= ISF_START)
    if first.size == 0 or first[0] + 1 >= rising.size:
        raise JitterError("no whole cycle after the start of the kicks")
    start, stop = rising[first[0]], rising[first[0] + 1]
    phases = 2 * np.pi * np.arange(count) / count
    instants = start + (stop - start) * phases / (2 * np.pi)
    hard, soft = nodes
    points = []
    for instant in instants:
        points.append({node: float(np.interp(instant, time, vectors[f"v({node})" if f"v({node})" in vectors
                                                                  else node]))
                       for node in hard + soft})
    return phases, points, hard, soft


def oscillator_noise_deck(code, vtune, bias, hard, soft, frequency_hz):
    lines = [oscillator._bench(MODE, code, vtune)]
    for node in hard:
        lines.append(f"Vhold_{node.split('.')[-1]} {node} 0 dc {bias[node]:.9g}")
    for index, node in enumerate(soft):
        lines += [f"Lhold{index} {node} hold{index} {HOLD_HENRY:g}",
                  f"Vhold{index} hold{index} 0 dc {bias[node]:.9g}"]
    # differential current into each winding, +half into the first node, -half into the second
    lines += ["Hp1   np   mp   Vhold_p1 0.5", "Hp2   mp   0    Vhold_p2 -0.5",
              "Hs1   ns   ms   Vhold_s1 0.5", "Hs2   ms   0    Vhold_s2 -0.5",
              "Esum  nsum msum np 0 1", "Esum2 msum 0    ns 0 1",
              "Vnoise nin  0    dc 0 ac 1", "Rnoise nin  0    1k", ".control"]
    # A single-point noise run leaves no totals plot, so its spectrum is the current plot.
    for point, hertz in (("density", frequency_hz), ("flicker", FLICKER_HZ)):
        for output, node in (("primary", "np"), ("secondary", "ns"), ("sum", "nsum")):
            lines += [f"noise v({node}) Vnoise lin 1 {hertz:.6e} {hertz:.6e}",
                      f"let {output}_{point} = onoise_spectrum", f"print {output}_{point}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def oscillator_noise(code, vtune, where, pool, isf):
    """Differential noise densities (A^2/Hz) into each winding at BIAS_PHASES bias points,
    at the carrier (treated as white) and at FLICKER_HZ."""
    vectors = read_raw(where / "isf_free.raw")
    (where / "isf_free.raw").unlink()
    phases, points, hard, soft = bias_points(vectors, isf["rising"], isf["nodes"])
    frequency_hz = 1 / isf["period"]
    runs = [pool.submit(sim.run, f"osc_noise_{index:02d}",
                        oscillator_noise_deck(code, vtune, bias, hard, soft, frequency_hz), where)
            for index, bias in enumerate(points)]
    found = {(point, output): [] for point in ("density", "flicker") for output in ("primary", "secondary", "sum")}
    for run in runs:
        values = sim.measures(run.result())
        for point, output in found:
            if f"{output}_{point}" not in values:
                raise JitterError(f"a noise run printed no {output}_{point}")
            found[point, output].append(values[f"{output}_{point}"] ** 2)
    return phases, {point: {output: np.array(found[point, output]) for output in ("primary", "secondary", "sum")}
                    for point in ("density", "flicker")}


# ----------------------------------------------------------------------------
# Operating point of the row
# ----------------------------------------------------------------------------
def operating_point(params, where, code=None):
    """Bank code, pump trim and lock vtune of params, the code and trim from the corner's fit.json.

    The code is the one whose fitted points params.curve was built from."""
    path = Path(where) / "fit.json"
    try:
        fit = json.loads(path.read_text())
        mode = fit["modes"][params.mode]
        vtunes = np.asarray(mode["vtune"], float)
        frequencies = np.asarray(mode["frequency_hz"], float)
        trims = list(mode["trim"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JitterError(f"{path}: no usable fit of {params.mode} mode ({error})") from None
    if frequencies.ndim != 2 or frequencies.shape[1] != vtunes.size or len(trims) != frequencies.shape[0]:
        raise JitterError(f"{path}: the fit's curves and trims do not match its vtune points")
    target = params.ratio * params.reference_hz
    if params.curve is None:
        raise JitterError("the parameters carry no tuning curve")
    if code is None:
        points = np.asarray(getattr(params.curve, "frequency_hz", []), float)
        matches = [index for index, row in enumerate(frequencies)
                   if row.shape == points.shape and np.allclose(row, points, rtol=1e-12, atol=0)]
        if len(matches) != 1:
            raise JitterError(f"{path}: the parameters' tuning curve matches {len(matches)} codes of the fit")
        code = matches[0]
    vtune = float(params.curve.vtune_at(target))
    low, high = oscillator.WINDOW
    if not low <= vtune <= high:
        raise JitterError(f"code {code} locks at vtune {vtune:.3f} V, outside the window")
    return int(code), int(trims[code]), vtune


# ----------------------------------------------------------------------------
# Pump and filter noise in lock
# ----------------------------------------------------------------------------
def _bias_lines(trim):
    lines = ["Vdd      vdd      0  {vdd}", "Vload    vload    0  {vdd}",
             "Xbias    vdd ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd 0 bias",
             "XLcore   ib_core ib_core vload vload sg13_lv_pmos w=16u l=0.25u ng=4",
             "XLsec    ib_sec  ib_sec  vload vload sg13_lv_pmos w=64u l=0.25u ng=16",
             "XLcml1   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4",
             "XLcml2   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4",
             "XLdrv    ib_drv  ib_drv  0   0   sg13_lv_nmos w=1u  l=0.3u"]
    lines += [f"Vt{bit}      t{bit}       0  {'{vdd}' if (trim >> bit) & 1 else 0}" for bit in range(3)]
    return lines


def pump_noise_deck(trim, vtune, supply):
    lines = _bias_lines(trim) + [
        "Vup      up       0  {vdd}", "Vupb     upb      0  0", "Vdn      dn       0  {vdd}",
        "Vdnb     dnb      0  0", "Ven      en       0  {vdd}", f"Vout     out      0  {vtune:.6g}",
        "Hout     nout     0  Vout 1", "Vnoise   nin      0  dc 0 ac 1", "Rnoise   nin      0  1k",
        "Xcp      up upb dn dnb t0 t1 t2 en out ib_cp vdd 0 cp", ".control", "set wr_singlescale"]
    # Each noise command leaves its spectrum in plot noise1, noise3, ... and its totals in the next.
    for index, (state, levels) in enumerate(PUMP_STATES.items()):
        for source, level in zip(("Vup", "Vdn", "Vupb", "Vdnb"), levels):
            lines.append(f"alter {source} dc = {supply * level:g}")
        lines += [f"noise v(nout) Vnoise {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata pump_noise_{state}.txt onoise_spectrum"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def pump_noise(trim, vtune, where, pool):
    """Output current density (A^2/Hz) of the pump held at vtune, for each state."""
    pool.submit(sim.run, "pump_noise", pump_noise_deck(trim, vtune, sim.vdd()), where).result()
    found = {}
    for state in PUMP_STATES:
        frequency_hz, columns = waves.read_wrdata(where / f"pump_noise_{state}.txt", ["density"])
        found[state] = checked_spectrum(frequency_hz, columns["density"] ** 2, f"pump {state}")
    return found


def filter_noise_deck(params, vtune):
    return "\n".join([
        f"Vbias    vbias    0  dc {vtune:.6g} ac 1", "Rbias    vbias    in 1e12", "Vpre     preset   0  0",
        f"Vmid     vmid     0  {vtune:.6g}", "Xfilter  in vtune preset vmid 0 loop_filter",
        f"Cload    vtune    0  {params.c_load:.6e}", ".control", "set wr_singlescale",
        f"noise v(vtune) Vbias {NOISE_SWEEP} 1", "setplot noise1",
        "wrdata filter_noise.txt onoise_n.xfilter.xr1.nr1 onoise_n.xfilter.xr3.nr1", ".endc"]) + "\n"


def filter_noise(params, vtune, where, pool):
    """vtune noise density (V^2/Hz) of R1 and of R3, with the pump's output open."""
    pool.submit(sim.run, "filter_noise", filter_noise_deck(params, vtune), where).result()
    frequency_hz, columns = waves.read_wrdata(where / "filter_noise.txt", ["r1", "r3"])
    return {name: checked_spectrum(frequency_hz, columns[name] ** 2, f"filter {name}") for name in ("r1", "r3")}


# ----------------------------------------------------------------------------
# Detector and divider: edge jitter
# ----------------------------------------------------------------------------
# A switching node's crossing moves by q / (C slew) for a charge q that lands in
# the half of the edge before the crossing, so white current noise S_i gives
# sigma^2 = S_i swing / (4 C^2 slew^3). S_i and C come from .noise and .ac at the
# bias of the crossing instant.
def edge_variance(density, capacitance, slew, swing):
    """Timing variance (s^2) of one edge from white current noise on its node."""
    for name, value in (("density", density), ("capacitance", capacitance), ("slew", slew), ("swing", swing)):
        if not np.isfinite(value) or value < 0 or (name != "density" and value == 0):
            raise JitterError(f"edge {name} must be finite and positive, not {value!r}")
    return density * swing / (4 * capacitance ** 2 * slew ** 3)


def level_nodes(vectors, depths):
    """Nodes of the named instances and top-level nets down to the given depth ({prefix: depth}).

    Deeper nodes are inside the kit's cells (the MIM capacitor's 55 mohm head, for
    example), which a hard hold would turn into a large false noise source."""
    found = []
    for name in vectors:
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or "(" in node or node == "time":
            continue
        parts = node.split(".")
        depth = depths.get(parts[0])
        if depth is not None and len(parts) <= depth:
            found.append(node)
    return sorted(found)


def edge_path(time, vectors, path, after):
    """(node, crossing, slew, swing) back along path from the last node's first rise after `after`.

    Each node's crossing is its last one at mid-swing before the next node's."""
    def trace(node):
        value = vectors.get(f"v({node})", vectors.get(node))
        if value is None:
            raise JitterError(f"the edge run lacks node {node}")
        return value

    found = []
    limit = None
    for node in reversed(path):
        value = trace(node)
        middle = (value.max() + value.min()) / 2
        swing = float(np.ptp(value))
        if limit is None:
            edges = waves.crossings(time, value, middle, "rise")
            edges = edges[edges > after]
            if edges.size == 0:
                raise JitterError(f"{node} has no edge after {after * 1e9:.2f} ns")
            crossing = edges[0]
        else:
            edges = waves.crossings(time, value, middle, "both")
            edges = edges[edges < limit]
            if edges.size == 0:
                raise JitterError(f"{node} has no edge before {limit * 1e9:.3f} ns")
            crossing = edges[-1]
        slew = abs(float(np.interp(crossing, time[1:], np.diff(value) / np.diff(time))))
        found.append((node, float(crossing), slew, swing))
        limit = crossing
    return found[::-1]


def edge_hold_deck(body, nodes, bias, edge_node, frequency_hz):
    # Every neighbour is held hard, so the node sees only its own devices' noise. Noise
    # of the stages before it is counted at their own nodes, and the bench's source
    # resistors at the inputs are held out, because the reference is noiseless here.
    lines = [body]
    for index, node in enumerate(nodes):
        if node == edge_node:
            lines.append(f"Vedge {node} 0 dc {bias[node]:.9g} ac 1")
        else:
            lines.append(f"Vhold{index} {node} 0 dc {bias[node]:.9g}")
    lines += ["Hedge nedge 0 Vedge 1", ".control",
              f"noise v(nedge) Vedge lin 1 {frequency_hz:.6e} {frequency_hz:.6e}",
              "let edge_density = onoise_spectrum", "print edge_density",
              f"ac lin 1 {frequency_hz:.6e} {frequency_hz:.6e}",
              "let edge_susceptance = imag(i(Vedge))", "print edge_susceptance", ".endc"]
    return "\n".join(lines) + "\n"


def edge_jitter(name, body, depths, paths, after, stop, where, pool):
    """Timing variance (s^2) of each path's output edge, summed over the nodes along it."""
    pool.submit(sim.run, f"{name}_nodes", body + ".control\nop\nset filetype=binary\n"
                f"write {name}_nodes.raw\n.endc\n", where).result()
    nodes = level_nodes(read_raw(where / f"{name}_nodes.raw"), depths)
    pool.submit(sim.run, f"{name}_edges", body + ".control\nsave " + " ".join(f"v({node})" for node in nodes) +
                f"\ntran {EDGE_STEP:g} {stop:.6e} 0 {EDGE_STEP:g}\nset filetype=binary\n"
                f"write {name}_edges.raw\n.endc\n", where).result()
    vectors = read_raw(where / f"{name}_edges.raw")
    (where / f"{name}_edges.raw").unlink()
    time = vectors["time"]
    jobs = {}
    for label, path in paths.items():
        for node, crossing, slew, swing in edge_path(time, vectors, path, after):
            bias = {each: float(np.interp(crossing, time, vectors.get(f"v({each})", vectors.get(each))))
                    for each in nodes}
            deck = edge_hold_deck(body, nodes, bias, node, EDGE_FREQUENCY)
            jobs[label, node] = (pool.submit(sim.run, f"{name}_{label}_{node.replace('.', '_')}", deck, where),
                                 slew, swing)
    variance = {label: 0.0 for label in paths}
    for (label, node), (job, slew, swing) in jobs.items():
        values = sim.measures(job.result())
        if "edge_density" not in values or "edge_susceptance" not in values:
            raise JitterError(f"the hold run of {node} printed no density or susceptance")
        capacitance = abs(values["edge_susceptance"]) / (2 * np.pi * EDGE_FREQUENCY)
        variance[label] += edge_variance(values["edge_density"] ** 2, capacitance, slew, swing)
    return variance


def detector_deck(trim, vtune):
    period = 1 / REFERENCE_HZ
    edge = 40e-12
    return "\n".join(_bias_lines(trim) + [
        f"Vref     ref_src  0  pulse(0 {{vdd}} 1n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
        "Rref     ref_src  ref 200",
        f"Vfb      fb_src   0  pulse(0 {{vdd}} 1n {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
        "Rfb      fb_src   fb  200", "Vrst     rst      0  0",
        "Xpfd     ref fb rst up upb dn dnb vdd 0 pfd",
        "Xcp      up upb dn dnb t0 t1 t2 vdd out ib_cp vdd 0 cp", f"Vout     out      0  {vtune:.6g}"]) + "\n"


def divider_deck():
    # tank-buffer stand-in, 100 ohm and 10 fF a side, and the detector as the load
    return "\n".join([
        f".include \"{DIVIDER_LEVEL}\"",
        "Vdd      vdd      0  {vdd}",
        "Ibias    vdd      ib 50u",
        "Ven      en       0  {vdd}",
        "Vhi      hi       0  {vdd}",
        "Vrst     rst      0  pwl(0 {vdd} 1n {vdd} 1.02n 0)",
        f"Vp       sp       0  sin({{vdd - 0.2}} 0.2 {TARGET_HZ:g} 0 0 0)",
        f"Vn       sn       0  sin({{vdd - 0.2}} 0.2 {TARGET_HZ:g} 0 0 180)",
        "Rp       sp       ip  100",
        "Rn       sn       in  100",
        "Cp       ip       0   10f",
        "Cn       in       0   10f",
        "Xdiv     ip in fb rst hi en ib vdd 0 divider",
        "Vlref    lref     0  0",
        "Xload    lref fb lref lup lupb ldn ldnb vdd 0 pfd"]) + "\n"


def edge_noise(trim, vtune, where, pool):
    """Timing variance (s^2) a reference period of the detector's up and dn edges and of fb."""
    period = 1 / REFERENCE_HZ
    with ThreadPoolExecutor(2) as steps:
        detector = steps.submit(
            edge_jitter, "detector", detector_deck(trim, vtune),
            {"xpfd": 2, "up": 1, "upb": 1, "dn": 1, "dnb": 1, "ref": 1, "fb": 1},
            {"up": ["xpfd.ay", "xpfd.aq", "upb", "up"], "dn": ["xpfd.by", "xpfd.bq", "dnb", "dn"]},
            1e-9 + period - 0.1e-9, 1e-9 + period + 1e-9, where, pool)
        divider = steps.submit(
            edge_jitter, "divider", divider_deck(), {"xdiv": 3, "fb": 1, "ip": 1, "in": 1},
            {"fb": ["xdiv.cqp", "xdiv.cqn", "xdiv.ck1", "xdiv.q1", "xdiv.q2", "xdiv.q3", "xdiv.ck4", "xdiv.q4", "fb"]},
            DIVIDER_AFTER, DIVIDER_STOP, where, pool)
        detector, divider = detector.result(), divider.result()
    return {"detector": detector["up"] + detector["dn"], "divider": divider["fb"]}


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def on_offsets(offset_hz, density, name):
    """A swept density moved onto OFFSETS by log-log interpolation; the sweep must cover them."""
    offset_hz, density = checked_spectrum(offset_hz, density, name)
    if offset_hz[0] > OFFSETS[0] * (1 + 1e-9) or offset_hz[-1] < OFFSETS[-1] * (1 - 1e-9):
        raise JitterError(f"{name}: the sweep does not cover {OFFSETS[0]:g} to {OFFSETS[-1]:g} Hz")
    return np.exp(np.interp(np.log(OFFSETS), np.log(offset_hz), np.log(np.maximum(density, 1e-300))))


def oscillator_ssb(code, vtune, where, pool):
    """Free-running L(f) of the oscillator at OFFSETS, its upconverted flicker, and the ISF run's figures.

    Flicker turns into phase noise through the ISF's mean (c0), so the noise in excess
    of white at FLICKER_HZ is weighted by each winding's mean. The mean squared ISF
    would bound it from above, but it loses the cancellation that keeps c0 under 1 %
    of the ISF's rms, and that bound lies far above every other source."""
    from .tuning import flicker

    isf = impulse_sensitivity(code, vtune, where, pool)
    phases, noise = oscillator_noise(code, vtune, where, pool, isf)
    windings = isf["fits"]["primary"](phases), isf["fits"]["secondary"](phases)
    rate = phase_rate_density(*windings, noise["density"])
    means = [np.full(phases.size, isf["fits"][winding].coefficients[0]) for winding in ("primary", "secondary")]
    excess = {key: np.maximum(noise["flicker"][key] - noise["density"][key], 0) for key in noise["density"]}
    upconverted = flicker(OFFSETS, phase_rate_density(*means, excess), FLICKER_HZ)
    return ssb_from_phase_rate(OFFSETS, rate), ssb_from_phase_rate(OFFSETS, upconverted), isf


def measure(params, where, pool, code=None):
    """Every simulation of the estimate: pump, filter and oscillator at the lock point."""
    from . import tuning

    code, trim, vtune = operating_point(params, where, code)
    with ThreadPoolExecutor(4) as steps:
        oscillator_run = steps.submit(oscillator_ssb, code, vtune, where, pool)
        edges = steps.submit(edge_noise, trim, vtune, where, pool)
        tuning_run = steps.submit(tuning.measure, code, vtune, where, pool, read_raw)
        pump = pump_noise(trim, vtune, where, pool)
        resistors = filter_noise(params, vtune, where, pool)
        free, flicker, isf = oscillator_run.result()
        edges = edges.result()
        tuning_path = tuning_run.result()
    return {"code": code, "trim": trim, "vtune": vtune, "pump": pump, "resistors": resistors, "edges": edges,
            "free": free, "flicker": flicker, "tuning": tuning_path, "isf_primary_rms": isf["fits"]["primary"].rms(),
            "isf_secondary_rms": isf["fits"]["secondary"].rms()}


def combine(params, measured):
    """Output L(f) of each source through its loop transfer, and the integrated jitter."""
    from . import linear, tuning

    # The loop sees the oscillator's gain at each offset, which the gate lines shape.
    tuning_path = measured.get("tuning")
    shape = tuning.gain_shape(OFFSETS, tuning_path["gain_hz"], tuning_path["gain"]) if tuning_path else 1.0
    carrier = params.ratio * params.reference_hz
    gain = np.asarray(linear.open_loop(params, OFFSETS), complex) * shape
    error = 1 / (1 + gain)
    tracking = params.ratio * gain / (1 + gain)
    to_phase = params.kvco_hz_v * shape / (1j * OFFSETS) * error
    transimpedance = np.asarray(linear.filter_impedance(params, OFFSETS), complex) * to_phase

    pump, resistors = measured["pump"], measured["resistors"]
    duty = params.reset_s * params.reference_hz
    pump_density = (on_offsets(pump["both"][0], pump_average(*pump["both"], duty, params.reference_hz), "pump on")
                    + (1 - duty) * on_offsets(*pump["off"], "pump off"))
    sources = {
        "oscillator": np.abs(error) ** 2 * measured["free"],
        "pump": shaped_ssb(OFFSETS, transimpedance, pump_density),
        "r1": shaped_ssb(OFFSETS, to_phase, on_offsets(*resistors["r1"], "R1")),
        "r3": shaped_ssb(OFFSETS, to_phase, on_offsets(*resistors["r3"], "R3")),
    }
    # edge timing noise enters like reference phase noise
    for name in ("detector", "divider"):
        timing = edge_density(np.sqrt(measured["edges"][name]), params.reference_hz)
        reference_phase = np.full(OFFSETS.size, (2 * np.pi * params.reference_hz) ** 2 * timing)
        sources[name] = shaped_ssb(OFFSETS, tracking, reference_phase)
    if "flicker" in measured:
        sources["flicker"] = np.abs(error) ** 2 * measured["flicker"]
    if tuning_path:
        for name, density in tuning.grouped(tuning_path["sources"]).items():
            deviation = on_offsets(tuning_path["frequency_hz"], density, f"tuning path, {name}")
            sources[name] = np.abs(error) ** 2 * tuning.ssb_from_frequency(OFFSETS, deviation)
    total = sum(sources.values())

    result = {"jitter_high_ps": rms_jitter_s(OFFSETS, total, carrier) * 1e12}
    for name, ssb in sources.items():
        result[f"jitter_{name}_ps"] = rms_jitter_s(OFFSETS, ssb, carrier) * 1e12
    result.update({
        "osc_free_dbc_1mhz": float(np.interp(6.0, np.log10(OFFSETS), dbc(measured["free"]))),
        "detector_edge_fs": float(np.sqrt(measured["edges"]["detector"])) * 1e15,
        "divider_edge_fs": float(np.sqrt(measured["edges"]["divider"])) * 1e15,
        "isf_primary_rms": measured["isf_primary_rms"], "isf_secondary_rms": measured["isf_secondary_rms"],
        "jitter_code": measured["code"], "jitter_trim": measured["trim"], "jitter_vtune": measured["vtune"]})
    if tuning_path:
        path_total = sum(sources[name] for name in tuning.grouped(tuning_path["sources"]))
        result["jitter_tuning_path_ps"] = rms_jitter_s(OFFSETS, path_total, carrier) * 1e12
        result.update(tuning.figures(params, tuning_path))
    return result, sources, total


def estimate_jitter(params, where, pool, code=None, plot=None):
    """rms jitter (ps) from 10 kHz to 100 MHz in lock, with each source's share.

    pool runs the ngspice decks and must not be the pool that runs this function. The
    plot goes to `plot`, or to phase_noise_CORNER.png in `where`."""
    where = Path(where)
    plot = plot or where / f"phase_noise_{sim.corner() or 'tt'}.png"
    measured = measure(params, where, pool, code)
    result, sources, total = combine(params, measured)
    note(f"{result['jitter_high_ps']:.3f} ps rms, 10 kHz to 100 MHz, {params.mode} mode, code {measured['code']}, "
         f"vtune {measured['vtune']:.3f} V: an estimate from .noise and the impulse sensitivity function, "
         "not the jitter of a noiseless run")
    draw(plot, sources, total, result, measured["free"])
    return result


def draw(path, sources, total, result, free):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = {"oscillator": "oscillator", "pump": "pump and bias", "r1": "R1", "r3": "R3",
              "detector": "detector", "divider": "divider", "flicker": "oscillator flicker",
              "bandgap": "bandgap, taps and vref", "gates": "gate lines", "follower": "follower on vch",
              "tail": "tail biases", "other": "other baseband"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name, ssb in sources.items():
        axis.semilogx(OFFSETS, dbc(ssb), label=f"{labels[name]} ({result[f'jitter_{name}_ps'] * 1e3:.0f} fs)")
    axis.semilogx(OFFSETS, dbc(total), color="black", linewidth=2,
                  label=f"total ({result['jitter_high_ps'] * 1e3:.0f} fs rms)")
    axis.semilogx(OFFSETS, dbc(free), color="0.6", linestyle="--", label="oscillator, free running")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-180, -60)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Phase noise, high mode, {sim.corner() or 'tt'}: estimate from .noise and the ISF, "
                   "model", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
