# ============================================================================
# regainclock/oscillator.py   oscillator runs and tuning measurements
# ============================================================================
import json
import re
import threading
from pathlib import Path

import numpy as np

from . import sim, waves

ROOT = Path(__file__).resolve().parent.parent
LEVEL = ROOT / "circuits" / "levels" / "oscillator.sp"
SEARCH_RTL = ROOT / "rtl" / "band_search.sv"
SEQUENCER  = ROOT / "rtl" / "sequencer.sv"
FITS       = ROOT / "tb" / "fits"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
# The other winding's bank holds code 3; vtune spans the window; each tank
# buffer output carries the divider's and the driver's inputs and their wire.
# The two inputs took 72 fF a side at 6.4 GHz and 82 fF at 3.2 GHz in an AC
# run at tt, and the pll level adds 12 fF of wire.
INACTIVE_CODE  = 3
WINDOW         = (0.35, 0.85)
BUFFER_LOAD    = 90e-15

# Step, settling time and measured window of each mode. A frequency point
# stops early; the band-edge runs that judge rejection keep the long settle,
# so the inactive resonance has died down by many time constants.
# In low mode the core's tail bias and its reference diode move by about 19
# and 7 mV over the first 30 ns of oscillation (time constant near 10 ns), and the
# frequency with them by up to 0.2 % at ss, -40 C, 1.26 V, so both low-mode
# runs settle longer (doc/failures/osc-start-tap-sag.md).
# A brief run serves a slope alone, between points of one code a few tens of
# millivolts apart: the frequency still creeps by about 0.03 % a nanosecond at
# 4 ns, as the secondary driver's tail gate line (time constant near 10 ns) and
# the primary varactor gates recover from the start
# (doc/failures/osc-start-creep.md), and that creep is common to both points.
# Its window holds 12 cycles.
MODES = {
    "high": {"hi": 1, "nominal": 6.4e9, "step": 3e-12, "settle": 12e-9, "window": 8e-9,
             "quick_settle": 6e-9, "quick_window": 4e-9, "brief_settle": 4e-9, "brief_window": 2e-9},
    "low":  {"hi": 0, "nominal": 3.2e9, "step": 6e-12, "settle": 24e-9, "window": 12e-9,
             "quick_settle": 12e-9, "quick_window": 8e-9, "brief_settle": 8e-9, "brief_window": 4e-9},
}
BRIEF_CYCLES = 10

# Every run with the resonator keeps ngspice's own truncation-error control. At
# its default trtol of 7 the tank's truncation error, not the largest step, sets
# the step (a median of 1.9 ps against the 3.1 ps largest step in a 20 ns
# high-mode run at tt). A looser control is cheaper but moves the slopes that the
# rows judge, one way: the Kvco code's five quick runs in high mode at tt read a
# spread of 23.12 % at trtol=3, 22.86 % at the default and 22.47 % at trtol=14,
# for 63.8, 46.5 and 35.9 CPU-seconds (scratch runs and osc bench, signoff sim,
# 2026-12-24).

# held code: the temperature and supply ends
HELD_CONDITIONS = ((-40, 1.26), (-40, 1.14), (125, 1.14), (125, 1.26))

SETTLED      = 1e-3
LEAST_SWING  = 0.02
LEAST_CYCLES = 20


class OscillatorError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def _window(time, value, start):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise waves.WaveformError("time and value must be equal arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise waves.WaveformError("time must rise and every value must be finite")
    if start >= time[-1] or start < time[0]:
        raise waves.WaveformError(f"start {start:g} s lies outside the record")
    keep = time >= start
    return time[keep], value[keep]


def settled_frequency(time, value, start, tolerance=SETTLED, least_swing=LEAST_SWING,
                      least_cycles=LEAST_CYCLES):
    """Frequency of a differential waveform after start, from its rising zero crossings.

    Raises OscillatorError when the swing is below least_swing (dead), when fewer than
    least_cycles periods are found, or when the two halves of the window differ in
    frequency by more than tolerance or in amplitude by more than 5 % (unsettled)."""
    time, value = _window(time, value, start)
    swing = np.ptp(value) / 2
    if swing < least_swing:
        raise OscillatorError(f"dead oscillator: {swing * 1e3:.2f} mV peak after {start * 1e9:.1f} ns")
    edges = waves.crossings(time, value, 0.0, "rise")
    if edges.size < least_cycles + 1:
        raise OscillatorError(f"{edges.size} rising crossings after {start * 1e9:.1f} ns, "
                              f"fewer than the {least_cycles + 1} needed")
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(first / second - 1) > tolerance:
        raise OscillatorError(f"unsettled: {first / 1e9:.5f} then {second / 1e9:.5f} GHz")
    middle = time < edges[half]
    early, late = np.ptp(value[middle]) / 2, np.ptp(value[~middle]) / 2
    if abs(late / early - 1) > 0.05:
        raise OscillatorError(f"unsettled: amplitude {early * 1e3:.1f} then {late * 1e3:.1f} mV")
    return (edges.size - 1) / (edges[-1] - edges[0])


def spectrum(time, value, start):
    """Tone amplitude in dB (1 V peak = 0 dB) against frequency, Blackman-Harris window."""
    time, value = _window(time, value, start)
    count = int(2 ** np.ceil(np.log2(max(4096, 4 * time.size))))
    grid, sample = waves.resample(time, value, count)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / (count - 1))
              + 0.14128 * np.cos(4 * np.pi * n / (count - 1)) - 0.01168 * np.cos(6 * np.pi * n / (count - 1)))
    amplitude = np.abs(np.fft.rfft((sample - sample.mean()) * window)) * 2 / window.sum()
    frequency_hz = np.fft.rfftfreq(count, grid[1] - grid[0])
    return frequency_hz, 20 * np.log10(np.maximum(amplitude, 1e-30))


def peak_db(frequency_hz, level_db, low, high):
    inside = (frequency_hz >= low) & (frequency_hz <= high)
    if not np.any(inside):
        raise waves.WaveformError(f"no spectral line between {low / 1e9:.3f} and {high / 1e9:.3f} GHz")
    return float(level_db[inside].max())


def rejection_db(time, value, start, carrier, other, span=0.15):
    """Carrier level over the strongest line within +-span of the other resonance, in dB."""
    if not (carrier > 0 and other > 0) or abs(other / carrier - 1) < 2 * span:
        raise ValueError("carrier and other resonance must be positive and well apart")
    frequency_hz, level_db = spectrum(time, value, start)
    top = peak_db(frequency_hz, level_db, carrier * 0.97, carrier * 1.03)
    return top - peak_db(frequency_hz, level_db, other * (1 - span), other * (1 + span))


def frequency_deviation(time, value, start, tone_hz):
    """Peak frequency deviation (Hz) at tone_hz, fitted to the cycle-by-cycle frequency.

    The record after start must hold at least two whole tone periods."""
    time, value = _window(time, value, start)
    if tone_hz <= 0 or (time[-1] - time[0]) * tone_hz < 1.99:
        raise waves.WaveformError("the record holds fewer than two periods of the tone")
    edges = waves.crossings(time, value, 0.0, "rise")
    if edges.size < 8 * (time[-1] - time[0]) * tone_hz:
        raise OscillatorError(f"{edges.size} cycles are too few to follow a {tone_hz / 1e6:g} MHz tone")
    middle = (edges[1:] + edges[:-1]) / 2
    instant = 1 / np.diff(edges)
    phase = 2 * np.pi * tone_hz * middle
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, instant, rcond=None)
    return float(np.hypot(sine, cosine))


def band_edges(curves):
    """Lowest and highest frequency of {code: frequencies over the window}."""
    if not curves:
        raise ValueError("no tuning curves")
    values = np.concatenate([np.asarray(f, float) for f in curves.values()])
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("tuning curves hold a missing or non-positive frequency")
    return float(values.min()), float(values.max())


def overlap_pct(curves):
    """Least overlap of the ranges of adjacent codes, in % of their mean; negative for a gap."""
    codes = sorted(curves)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError(f"need two or more consecutive codes, got {codes}")
    least = np.inf
    for code in codes[:-1]:
        low_a, high_a = band_edges({0: curves[code]})
        low_b, high_b = band_edges({0: curves[code + 1]})
        mean = (low_a + high_a + low_b + high_b) / 4
        least = min(least, (min(high_a, high_b) - max(low_a, low_b)) / mean * 100)
    return float(least)


def local_kvco(vtune, frequency_hz):
    """Slopes between adjacent tuning points (Hz/V) and their spread about the mean in %."""
    vtune, frequency_hz = np.asarray(vtune, float), np.asarray(frequency_hz, float)
    if vtune.size < 3 or vtune.shape != frequency_hz.shape or np.any(np.diff(vtune) <= 0):
        raise ValueError("need three or more points with rising vtune")
    if not np.all(np.isfinite(frequency_hz)):
        raise ValueError("a tuning point is missing")
    slope = np.diff(frequency_hz) / np.diff(vtune)
    mean = slope.mean()
    if mean == 0:
        raise ValueError("the tuning curve is flat")
    return slope, float(np.max(np.abs(slope - mean)) / abs(mean) * 100)


def end_kvco(vtune, frequency_hz):
    """Local Kvco (Hz/V) at the bottom and top of the window, from two points at each end.

    vtune holds four rising points, the first two at the bottom end and the last two at
    the top end of the window."""
    try:
        vtune, frequency_hz = np.asarray(vtune, float), np.asarray(frequency_hz, float)
    except (TypeError, ValueError):
        raise ValueError("tuning points must be numbers") from None
    if vtune.shape != (4,) or frequency_hz.shape != (4,):
        raise ValueError("need four vtune points and four frequencies")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(frequency_hz))) or np.any(frequency_hz <= 0):
        raise ValueError("a tuning point is missing or not positive")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must rise")
    bottom = (frequency_hz[1] - frequency_hz[0]) / (vtune[1] - vtune[0])
    top = (frequency_hz[3] - frequency_hz[2]) / (vtune[3] - vtune[2])
    return float(bottom), float(top)


def spread_pct(frequency_hz):
    """Largest spread of a set of frequencies, (max / min - 1) in %."""
    frequency_hz = np.asarray(frequency_hz, float)
    if frequency_hz.ndim != 1 or frequency_hz.size < 2:
        raise ValueError("need two frequencies or more")
    if not np.all(np.isfinite(frequency_hz)) or np.any(frequency_hz <= 0):
        raise ValueError("a frequency is missing or not positive")
    return float((frequency_hz.max() / frequency_hz.min() - 1) * 100)


def search_resolution_pct(source=SEARCH_RTL):
    """Resolution of the band search's final choice, in %, from its long count.

    The counter sums feedback half periods, so a long count of LONG reference
    cycles reads 2 * LONG at the target, to within one."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ValueError(f"band search source not readable: {error}") from None
    found = re.findall(r"parameter\s+int\s+LONG\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1 or int(found[0]) < 1:
        raise ValueError(f"{source}: no single LONG parameter")
    return 100.0 / (2 * int(found[0]))


def committed_codes(mode, target, corner=None, folder=FITS, vtune=0.60):
    """(nearest, neighbour toward the target) of the committed fit of this corner, or None.

    The pair only starts a bench's own search: every frequency judged is still
    simulated. A corner without a committed fit returns None; a garbled one raises."""
    path = Path(folder) / f"{corner if corner is not None else sim.corner()}.json"
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())["modes"][mode]
        points = np.asarray(entry["vtune"], float)
        table = np.asarray(entry["frequency_hz"], float)
        if table.ndim != 2 or table.shape[1] != points.size or table.shape[0] < 2 or not np.all(np.isfinite(table)):
            raise ValueError("the frequency table does not match its vtune points")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no usable {mode} tuning table ({error})") from None
    centres = [float(np.interp(vtune, points, row)) for row in table]
    nearest = int(np.argmin([abs(value - target) for value in centres]))
    # Codes add capacitance, so a higher code is lower in frequency.
    step = 1 if centres[nearest] > target else -1
    neighbour = int(np.clip(nearest + step, 0, len(centres) - 1))
    return nearest, neighbour


def held_margins(curves, drift_pct, resolution_pct):
    """Margin in % of each code side that has a neighbour, from {code: (f_low, f_mid, f_high)}.

    f_low, f_mid and f_high are taken at the bottom, middle and top of the window.
    A side's margin is its reach from f_mid, less half the step to the neighbour's
    f_mid on that side, the search resolution and the held drift, all in % of f_mid.
    Returns {(code, side): margin} with side "up" or "down"."""
    if not np.isfinite(drift_pct) or drift_pct < 0:
        raise ValueError(f"held drift must be a finite spread, got {drift_pct!r}")
    if len(curves) < 2:
        raise ValueError("need two codes or more")
    points = {}
    for code, values in curves.items():
        values = np.asarray(values, float)
        if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"code {code}: need three positive frequencies, got {values}")
        if not values[0] < values[1] < values[2]:
            raise ValueError(f"code {code}: frequency does not rise over the window")
        points[code] = values
    order = sorted(points, key=lambda code: points[code][1])
    mids = [points[code][1] for code in order]
    if len(set(mids)) != len(mids):
        raise ValueError("two codes share a mid-window frequency")

    margins = {}
    for below, above in zip(order[:-1], order[1:]):
        low_mid, low_top = points[below][1:]
        high_end, high_mid = points[above][:2]
        margins[below, "up"] = ((low_top / low_mid - 1) * 100 - (high_mid / low_mid - 1) * 50
                                - resolution_pct - drift_pct)
        margins[above, "down"] = ((1 - high_end / high_mid) * 100 - (1 - low_mid / high_mid) * 50
                                  - resolution_pct - drift_pct)
    return margins


def modal_admittance(frequency_hz, admittance, near):
    """Resonance nearest `near` of a port admittance: frequency, conductance and Q.

    The resonance is where the susceptance crosses zero going up. Q comes from the
    susceptance slope, so it holds for a negative conductance too."""
    frequency_hz = np.asarray(frequency_hz, float)
    admittance = np.asarray(admittance, complex)
    if frequency_hz.size < 3 or frequency_hz.shape != admittance.shape:
        raise waves.WaveformError("need a swept admittance of three points or more")
    susceptance = admittance.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise OscillatorError("no parallel resonance in the sweep")
    index = rising[np.argmin(np.abs(frequency_hz[rising] - near))]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    f0 = frequency_hz[index] + fraction * (frequency_hz[index + 1] - frequency_hz[index])
    g0 = admittance.real[index] + fraction * (admittance.real[index + 1] - admittance.real[index])
    slope = (susceptance[index + 1] - susceptance[index]) / (frequency_hz[index + 1] - frequency_hz[index])
    return float(f0), float(g0), float(f0 * slope / (2 * abs(g0)))


def loop_gain(passive, active):
    """Small-signal loop gain of a mode from its port conductance without and with the drive."""
    if passive <= 0:
        raise OscillatorError(f"passive conductance {passive:g} S is not a loss")
    return 1 - active / passive


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _codes(mode, code):
    if mode not in MODES:
        raise ValueError(f"mode is high or low, not {mode!r}")
    if code not in range(8):
        raise ValueError(f"bank code is 0 to 7, not {code!r}")
    active = [(code >> bit) & 1 for bit in range(3)]
    held = [(INACTIVE_CODE >> bit) & 1 for bit in range(3)]
    return (held, active) if mode == "high" else (active, held)


def _conditions(conditions):
    """Temperature and supply lines that follow the corner's header and override it."""
    if conditions is None:
        return []
    temperature, supply = conditions
    if not (-60 <= temperature <= 175 and 0.9 <= supply <= 1.5):
        raise ValueError(f"temperature {temperature!r} C or supply {supply!r} V out of range")
    return [f".temp {temperature:g}", f".param vdd={supply:g}"]


# ----------------------------------------------------------------------------
# Bias block at its operating point
# ----------------------------------------------------------------------------
# A frequency run only needs the bias block's DC outputs: its bandgap, timer and
# mirrors are 65 of the deck's 150 transistors and move nothing in tens of
# nanoseconds. So a frequency run first solves the operating point of the whole
# deck, bias block included, at the same corner, mode and conditions, and then
# drives the oscillator level from sources at the block's output currents and
# tap voltages. At tt the two decks agreed to 5.4 ppm in frequency at high mode,
# code 0, 0.35 V, and to 8.8 ppm and 0.03 % of supply current at low mode, code 3,
# 0.60 V; a high-mode run took 18 to 24 s of CPU in place of 25 to 39 s
# (scratch runs, 2026-12-23, on a machine shared with other runs).
# The noise, supply and tuning-path decks keep the bias block itself.
BIAS_LINE     = "Xbias   vana ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vana 0 bias"
BIAS_CURRENTS = ("ib_core", "ib_sec")
BIAS_TAPS     = ("vvar0", "vvar1", "vvar2", "vsec")
OFF_CURRENT   = 1e-9
_bias_points  = {}
_bias_locks   = {}
_bias_lock    = threading.Lock()


def probe_currents(line, currents):
    """A bias block's instance line with each named output through a zero-volt source."""
    words = line.split()
    for name in currents:
        if words.count(name) != 1:
            raise ValueError(f"{name} is not one port of {line!r}")
        words[words.index(name)] = f"m_{name}"
    return "\n".join([" ".join(words)] + [f"Vm_{name} {name} m_{name} 0" for name in currents])


def stand_in(values, currents=BIAS_CURRENTS, taps=BIAS_TAPS):
    """Sources at the bias block's operating point, in the block's place.

    values holds each output's current into the block (positive where it sinks)
    and each tap's voltage."""
    lines = []
    for name in currents:
        current = values[name]
        if not np.isfinite(current):
            raise OscillatorError(f"bias output {name} has no current")
        if abs(current) <= OFF_CURRENT:
            # A disabled output holds its line at its rail through its off mirror
            lines.append(f"R{name} {name} 0 1g")
        elif current > 0:
            lines.append(f"I{name} {name} 0 dc {current:.9g}")
        else:
            lines.append(f"I{name} 0 {name} dc {-current:.9g}")
    for name in taps:
        if not np.isfinite(values[name]):
            raise OscillatorError(f"bias tap {name} has no voltage")
        lines.append(f"V{name} {name} 0 dc {values[name]:.9g}")
    return "\n".join(lines)


def read_bias(text, currents=BIAS_CURRENTS, taps=BIAS_TAPS):
    """{output: value} from the printed operating point; a missing value raises."""
    printed = sim.measures(text)
    values = {}
    for prefix, names in (("i", currents), ("v", taps)):
        for name in names:
            key = f"{prefix}_{name}"
            if key not in printed or not np.isfinite(printed[key]):
                raise OscillatorError(f"the bias operating point printed no {key}")
            values[name] = printed[key]
    return values


def operating_bias(body, name, where, currents=BIAS_CURRENTS, taps=BIAS_TAPS):
    """Operating point of a deck body whose bias line has its currents probed."""
    lets = [f"let i_{n} = i(vm_{n})" for n in currents] + [f"let v_{n} = v({n})" for n in taps]
    names = [f"i_{n}" for n in currents] + [f"v_{n}" for n in taps]
    control = ".control\nop\n" + "\n".join(lets) + f"\nprint {' '.join(names)}\n.endc\n"
    return read_bias(sim.run(name, body + control, where), currents, taps)


def bias_point(mode, vtune, where, conditions=None):
    """Bias block outputs of this deck's operating point, solved once a process for
    each mode, vtune and conditions.

    The taps carry the varactor gates' leakage through the tap filter, so they
    follow vch by a few millivolts. The bank code does not reach the block: its
    switches take their gates from the code sources, and the block's outputs read
    the same to eleven digits at codes 0, 3 and 7 (osc bench at tt, high mode,
    0.60 V, 2026-12-24), so every code shares the operating point solved at
    INACTIVE_CODE."""
    key = (mode, round(vtune, 6), str(where), conditions)
    # One lock a point: other workers' points solve meanwhile, and one point's
    # deck is never written twice at once
    with _bias_lock:
        point_lock = _bias_locks.setdefault(key, threading.Lock())
    with point_lock:
        if key not in _bias_points:
            name = f"osc_bias_{mode}_v{vtune:.4f}"
            if conditions is not None:
                name += f"_t{conditions[0]:g}_v{conditions[1]:g}"
            body = _bench(mode, INACTIVE_CODE, vtune, conditions=conditions, probe=True)
            _bias_points[key] = operating_bias(body, name, where)
        return _bias_points[key]


def _bench(mode, code, vtune, enable=1, tone=None, conditions=None, bias=None, probe=False, fast=1):
    """Oscillator level on the bias block, or on sources at the block's outputs given as bias.

    fast=1 holds the secondary driver's tail filter bypassed, as the logic does from the
    driver's enable until the detector starts: the start then recharges the tail line
    through the diode alone, and the filter, which carries no DC, leaves every
    operating point and frequency as it is. The noise decks run with it open (fast=0)."""
    low_bits, high_bits = _codes(mode, code)
    lines = _conditions(conditions)
    lines += [f".include \"{LEVEL}\"", "Vdd     vdd     0  {vdd}" if tone is None else
             f"Vdd     vdd     0  sin({{vdd}} {tone[0]:g} {tone[1]:g})",
             f"Vtune   vtune   0  {vtune:.6g}",
             f"Ven     en      0  {'{vdd}' if enable else 0}",
             f"Vhi     hi      0  {'{vdd}' if MODES[mode]['hi'] else 0}",
             f"Vfast   fast    0  {'{vdd}' if fast else 0}"]
    for bank, bits in (("l", low_bits), ("h", high_bits)):
        for bit, on in enumerate(bits):
            lines.append(f"V{bank}{bit}     {bank}{bit}      0  {'{vdd}' if on else 0}")
    # The bias block sits on its own quiet supply, as vdd_ana does in the IP,
    # so a tone on vdd reaches only the oscillator level.
    lines += ["Vana    vana    0  {vdd}",
              (probe_currents(BIAS_LINE, BIAS_CURRENTS) if probe else BIAS_LINE) if bias is None
              else stand_in(bias),
              "Ibuf    vdd     ib_buf 50u",
              "Xosc bp bn vtune l0 l1 l2 h0 h1 h2 en 0 fast hi ib_core ib_sec ib_buf vvar0 vvar1 vvar2 vsec vdd 0 oscillator",
              f"Cbp     bp      0  {BUFFER_LOAD:g}", f"Cbn     bn      0  {BUFFER_LOAD:g}"]
    return "\n".join(lines) + "\n"


def transient_deck(mode, code, vtune, name, tone=None, stop=None, conditions=None, bias=None):
    setting = MODES[mode]
    stop = stop or setting["settle"] + setting["window"]
    # Kick both windings, so both resonances start and the weaker one must die out.
    kick = ("Ikickp  xosc.p2 xosc.p1 pwl(0 0 20p 1m 120p 1m 140p 0)\n"
            "Ikicks  xosc.s2 xosc.s1 pwl(0 0 20p 1m 120p 1m 140p 0)\n")
    # KLU (sim.KLU). The frequency runs pass bias, so the bias block is on
    # sources whose operating point the sparse solver finds in a deck of its
    # own (bias_point); the pushing run and the tuning-path step decks pass
    # none and hold the block itself, and reached their runs on KLU at ss and
    # tt (clean-clone CI run of commit 69546c6).
    control = (f"{sim.KLU}\n.control\nset wr_singlescale\n"
               f"tran {setting['step']:g} {stop:g} 0 {setting['step']:g}\n"
               f"wrdata {name}.txt v(xosc.p1)-v(xosc.p2) v(xosc.s1)-v(xosc.s2) i(Vdd)\n.endc\n")
    return _bench(mode, code, vtune, tone=tone, conditions=conditions, bias=bias) + kick + control


def run_point(mode, code, vtune, where=None, long=False, conditions=None, brief=False):
    """One transient; returns frequency, swings, supply current and the waveforms.

    long keeps the full settling time and window, which the rejection needs;
    brief is the short run that serves slopes between nearby points alone.
    conditions = (temperature in C, supply in V) replaces the corner's own."""
    if long and brief:
        raise ValueError("a run is long or brief, not both")
    setting = MODES[mode]
    where = Path(where or sim.folder())
    length = "" if long else "brief_" if brief else "quick_"
    window = setting[f"{length}window"]
    stop = setting[f"{length}settle"] + window
    name = f"osc_{mode}_c{code}_v{vtune:.4f}" + ("_long" if long else "_brief" if brief else "")
    if conditions is not None:
        name += f"_t{conditions[0]:g}_v{conditions[1]:g}"
    bias = bias_point(mode, vtune, where, conditions)
    sim.run(name, transient_deck(mode, code, vtune, name, stop=stop, conditions=conditions, bias=bias), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["primary", "secondary", "supply"])
    start = time[-1] - window
    frequency_hz = settled_frequency(time, columns["primary"], start,
                                     least_cycles=BRIEF_CYCLES if brief else LEAST_CYCLES)
    keep = time >= start
    return {"frequency": frequency_hz, "start": start, "time": time,
            "primary": columns["primary"], "secondary": columns["secondary"],
            "supply_current": float(-columns["supply"][keep].mean()),
            "primary_swing": float(np.ptp(columns["primary"][keep]) / 2),
            "secondary_swing": float(np.ptp(columns["secondary"][keep]) / 2)}


def pushing(mode, code, vtune, where=None, amplitude=0.02, tone_hz=50e6, periods=2):
    """Dynamic supply pushing in Hz/V for a sine of the given amplitude on vdd."""
    setting = MODES[mode]
    stop = setting["settle"] + periods / tone_hz
    where = Path(where or sim.folder())
    name = f"osc_{mode}_c{code}_push{tone_hz / 1e6:g}"
    sim.run(name, transient_deck(mode, code, vtune, name, (amplitude, tone_hz), stop), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["primary", "secondary", "supply"])
    start = time[-1] - periods / tone_hz
    return frequency_deviation(time, columns["primary"], start, tone_hz) / amplitude


def frequency(mode, code, vtune, where=None):
    """Oscillation frequency in Hz of the oscillator level at this corner."""
    return run_point(mode, code, vtune, where)["frequency"]



def ac_deck(mode, enable, port, name, code=INACTIVE_CODE, vtune=None):
    """Differential current into the primary (p) or the secondary (s) at the operating point."""
    first, second = ("xosc.p1", "xosc.p2") if port == "p" else ("xosc.s1", "xosc.s2")
    vtune = sum(WINDOW) / 2 if vtune is None else vtune
    # drv_fast low, so that with the core disabled the varactor gates stay on their resistors
    return (_bench(mode, code, vtune, enable, fast=0) +
            f"Iport   {second} {first} dc 0 ac 1\n"
            ".control\nset wr_singlescale\nac lin 1200 2e9 9e9\n"
            f"wrdata {name}.txt real(v({first})-v({second})) imag(v({first})-v({second}))\n.endc\n")


def port_admittance(mode, enable, port, where=None, code=INACTIVE_CODE, vtune=None):
    where = Path(where or sim.folder())
    name = f"osc_ac_{mode}_{port}_{'on' if enable else 'off'}"
    if code != INACTIVE_CODE or vtune is not None:
        name += f"_c{code}_v{sum(WINDOW) / 2 if vtune is None else vtune:.4f}"
    sim.run(name, ac_deck(mode, enable, port, name, code, vtune), where)
    frequency_hz, columns = waves.read_wrdata(where / f"{name}.txt", ["real", "imag"])
    impedance = columns["real"] + 1j * columns["imag"]
    if np.any(impedance == 0):
        raise waves.WaveformError(f"{name}: zero port impedance")
    return frequency_hz, 1 / impedance


def loop_gains(where=None):
    """Loop gain of each resonance with each mode selected, and the modal Q with the drive off.

    The low resonance is seen at the primary, the high resonance at the secondary."""
    result = {}
    for resonance, port in (("low", "p"), ("high", "s")):
        near = MODES[resonance]["nominal"]
        f_off, g_off, q_off = modal_admittance(*port_admittance(resonance, 0, port, where), near)
        result[f"{resonance}_q"] = q_off
        for selected in ("high", "low"):
            _, g_on, _ = modal_admittance(*port_admittance(selected, 1, port, where), f_off)
            state = "on" if selected == resonance else "off"
            result[f"{resonance}_gain_{state}"] = loop_gain(g_off, g_on)
    return result


def resonance_gain(resonance, code, vtune, where=None):
    """Loop gain of a resonance with its own mode selected, at one bank code and vtune."""
    port = "p" if resonance == "low" else "s"
    near = MODES[resonance]["nominal"]
    f_off, g_off, _ = modal_admittance(*port_admittance(resonance, 0, port, where, code, vtune), near)
    _, g_on, _ = modal_admittance(*port_admittance(resonance, 1, port, where, code, vtune), f_off)
    return loop_gain(g_off, g_on)


# ----------------------------------------------------------------------------
# Start after a wake and after a mode change
# ----------------------------------------------------------------------------
# The logic's sequence on the oscillator level and the bias block: the core
# runs, in the same mode for a wake or in the other for a mode change, and is
# then held off for the sequencer's HOLD_CYCLES with drv_fast high, so that
# the varactor gates keep their charge. The core then starts with the driver's
# tail filter bypassed for the mode's run-up, which ends where the detector
# starts. Both banks sit at the code given. gate_set stays low: it ties the
# gates only until the core's first start.
# The core runs PRIOR_TIME before it stops, as long as the low mode takes to
# settle, and the settled frequency is the long run's, whose window starts
# there: the swing's build-up moves each varactor gate's mean by 20 to 40 mV,
# which its 100 kohm removes over about 150 ns, and both runs keep that state.
REFERENCE_PERIOD = 5e-9
PRIOR_TIME       = 24e-9
START_WINDOWS    = {"high": 4e-9, "low": 8e-9}
START_KICK       = 0.5e-9
EDGE_TIME        = 20e-12
OTHER            = {"high": "low", "low": "high"}


def sequencer_cycles(mode, source=SEQUENCER):
    """{HOLD, RUN}: the sequencer's core-off cycles and the mode's run-up cycles."""
    if mode not in MODES:
        raise ValueError(f"mode is high or low, not {mode!r}")
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ValueError(f"sequencer source not readable: {error}") from None
    cycles = {}
    for key, name in (("HOLD", "HOLD_CYCLES"), ("RUN", f"RUN_{mode.upper()}_CYCLES")):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1 or int(found[0]) < 1:
            raise ValueError(f"{source}: no single {name}")
        cycles[key] = int(found[0])
    return cycles


def start_times(cycles):
    """Core off and on again, and the end of the run-up, in s."""
    enable = PRIOR_TIME + cycles["HOLD"] * REFERENCE_PERIOD
    return {"off": PRIOR_TIME, "on": enable, "end": enable + cycles["RUN"] * REFERENCE_PERIOD}


def _kick(name, at):
    return (f"{name} pwl(0 0 {at:.6g} 0 {at + 20e-12:.6g} 1m {at + 120e-12:.6g} 1m "
            f"{at + 140e-12:.6g} 0)")


def start_deck(mode, code, vtune, name, change=False):
    """Oscillator level and bias block through a wake, or a change into mode from the other."""
    times = start_times(sequencer_cycles(mode))
    before = OTHER[mode] if change else mode
    off, on, end, edge = times["off"], times["on"], times["end"], EDGE_TIME
    lines = [line for line in _bench(mode, code, vtune).splitlines()
             if not line.startswith(("Ven ", "Vhi ", "Vfast ", "Xosc "))]
    high = "{vdd}"
    lines += [f"Ven     en      0  pwl(0 {high} {off:.6g} {high} {off + edge:.6g} 0 {on:.6g} 0 "
              f"{on + edge:.6g} {high})",
              f"Vhi     hi      0  pwl(0 {high if MODES[before]['hi'] else 0} {off:.6g} "
              f"{high if MODES[before]['hi'] else 0} {off + edge:.6g} {high if MODES[mode]['hi'] else 0})",
              f"Vfast   fast    0  pwl(0 0 {off:.6g} 0 {off + edge:.6g} {high} {end:.6g} {high} "
              f"{end + edge:.6g} 0)",
              "Xosc bp bn vtune l0 l1 l2 h0 h1 h2 en 0 fast hi ib_core ib_sec ib_buf vvar0 vvar1 vvar2 vsec "
              "vdd 0 oscillator"]
    for index, at in enumerate((edge, on + START_KICK)):
        lines += [_kick(f"Ikickp{index} xosc.p2 xosc.p1", at), _kick(f"Ikicks{index} xosc.s2 xosc.s1", at)]
    step = min(MODES[mode]["step"], MODES[before]["step"])
    lines += [sim.KLU, ".control", "set wr_singlescale", f"tran {step:g} {end + 0.5e-9:.6g} 0 {step:g}",
              f"wrdata {name}.txt v(xosc.p1)-v(xosc.p2) v(xosc.s1)-v(xosc.s2) i(Vdd)", ".endc"]
    return "\n".join(lines) + "\n", times


def start_frequency(time, value, end, window):
    """Frequency over the window that ends at `end`, from its rising zero crossings."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or end > time[-1] or end - window < time[0]:
        raise waves.WaveformError("the record does not hold the window before the end of the run-up")
    keep = (time >= end - window) & (time <= end)
    if np.ptp(value[keep]) / 2 < LEAST_SWING:
        raise OscillatorError(f"dead oscillator before {end * 1e9:.1f} ns")
    edges = waves.crossings(time[keep], value[keep], 0.0, "rise")
    if edges.size < LEAST_CYCLES + 1:
        raise OscillatorError(f"{edges.size} rising crossings in the last {window * 1e9:g} ns of the run-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


def start_run(mode, code, vtune, where=None, change=False):
    """Frequency (Hz) over the last START_WINDOWS of the run-up after a wake or a mode change."""
    where = Path(where or sim.folder())
    name = f"osc_{'change' if change else 'wake'}_{mode}_c{code}_v{vtune:.4f}"
    deck, times = start_deck(mode, code, vtune, name, change)
    sim.run(name, deck, where, first=True)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["primary", "secondary", "supply"])
    return start_frequency(time, columns["primary"], times["end"], START_WINDOWS[mode])
