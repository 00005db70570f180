# ============================================================================
# model/measure.py   block runs at the corner and the fitted parameters
# ============================================================================
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from regainclock import oscillator, pump, sim, waves

from .loop import RATIOS, Curve, ModelError, Parameters

ROOT         = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 200e6
# Four points a code: a monotone cubic needs four, and the model's runs are
# among the costliest of CI because a planted fault reruns them
FIT_POINTS   = (0.35, 0.35 + 0.5 / 3, 0.35 + 1.0 / 3, 0.85)
MEASURED_CODES = (0, 3, 7)
CODES        = range(8)
VMID         = 0.60
LOAD_POINTS  = (0.35, 0.60, 0.85)
LOAD_HZ      = 3e6
RESET_TRIM   = 3
PUMP_TRIMS   = tuple(pump.TRIMS)
GENERATOR    = "benches/model.py"

# Filter sweep, and the design values that start the fit
FILTER_SWEEP = (1e4, 1e9, 10)
DESIGN       = {"r1": 5e3, "c1": 80e-12, "c2": 0.9e-12, "r3": 2.25e3, "c3": 1.5e-12}
FIT_LIMIT    = 0.02


def bench_module(name):
    """A bench script of benches/ loaded as a module, for its block runs."""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    if spec is None or not path.is_file():
        raise ModelError(f"{path} is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Loop filter: AC run and fit to R1, C1, C2, R3, C3
# ----------------------------------------------------------------------------
def filter_deck(name):
    start, stop, per_decade = FILTER_SWEEP
    return f"""Vin      in       0  dc {VMID} ac 1
Vmid     vmid     0  {VMID}
Vpreset  preset   0  0
Xfilter  in out preset vmid 0 loop_filter
.control
set wr_singlescale
ac dec {per_decade} {start:g} {stop:g}
wrdata {name}.txt real(-i(Vin)) imag(-i(Vin)) real(v(out)) imag(v(out))
.endc
"""


def filter_response(values, f_hz):
    """Input admittance and out/in transfer of the filter with values r1, c1, c2, r3, c3."""
    s = 2j * np.pi * np.asarray(f_hz, float)
    out_branch = values["r3"] + 1 / (s * values["c3"])
    admittance = s * values["c2"] + 1 / (values["r1"] + 1 / (s * values["c1"])) + 1 / out_branch
    return admittance, 1 / (1 + s * values["r3"] * values["c3"])


def fit_filter(f_hz, admittance, transfer):
    """R1, C1, C2, R3, C3 fitted to a swept admittance and transfer; raises past FIT_LIMIT."""
    f_hz = np.asarray(f_hz, float)
    admittance, transfer = np.asarray(admittance, complex), np.asarray(transfer, complex)
    if f_hz.size < 10 or admittance.shape != f_hz.shape or transfer.shape != f_hz.shape:
        raise ModelError("the filter sweep needs ten points or more of admittance and transfer")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(transfer))) or np.any(admittance == 0):
        raise ModelError("the filter sweep holds a missing or zero value")
    names = list(DESIGN)

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        model_y, model_h = filter_response(values, f_hz)
        return np.concatenate([np.log(np.abs(model_y / admittance)), np.angle(model_y / admittance),
                               np.log(np.abs(model_h / transfer)), np.angle(model_h / transfer)])

    result = least_squares(residual, np.log([DESIGN[name] for name in names]), method="lm")
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > FIT_LIMIT:
        raise ModelError(f"the filter does not fit a third-order network: worst error {worst:.3f}")
    return dict(zip(names, map(float, np.exp(result.x))))


def filter_values(where=None):
    where = Path(where or sim.folder())
    sim.run("model_filter", filter_deck("model_filter"), where)
    f_hz, columns = waves.read_wrdata(where / "model_filter.txt", ["yr", "yi", "hr", "hi"])
    return fit_filter(f_hz, columns["yr"] + 1j * columns["yi"], columns["hr"] + 1j * columns["hi"])


# ----------------------------------------------------------------------------
# Varactor load on vtune
# ----------------------------------------------------------------------------
# At loop frequencies the windings short each tank node to its neighbour, so
# both varactor blocks are placed with their tank sides at ground. Since the
# varactor channels hang on the follower's source, vtune sees the follower's
# gate alone, with the core's reference diode and the bias block beside it.
def load_deck(name, vdd):
    sweeps = "\n".join(f"alter Vtune dc = {vtune}\nac lin 3 {LOAD_HZ * 0.9:g} {LOAD_HZ * 1.1:g}\n"
                       f"wrdata {name}_{k}.txt real(-i(Vtune)) imag(-i(Vtune))"
                       for k, vtune in enumerate(LOAD_POINTS))
    return f"""Vdd      vdd      0  {vdd:.6g}
Xbias    vdd ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd 0 bias
Xcore    0 0 0 0 ib_core vdd 0 vco_core
Vtune    vtune    0  dc {VMID} ac 1
Xfol     vtune vch ib_core vdd 0 tune_follower
Xvarp    0 0 vch vvar0 vvar1 vvar2 0 vdd 0 vdd vdd 0 varactor
Xvars    0 0 vch vvar0 vvar1 vvar2 0 vdd 0 vdd vdd 0 varactor
.control
set wr_singlescale
{sweeps}
.endc
"""


def load_capacitance(f_hz, conductance, susceptance):
    """Mean capacitance (F) of an admittance that must be capacitive."""
    try:
        f_hz, conductance, susceptance = (np.atleast_1d(np.asarray(value, float))
                                          for value in (f_hz, conductance, susceptance))
    except (TypeError, ValueError):
        raise ModelError("the load admittance is not numeric") from None
    if not (f_hz.shape == conductance.shape == susceptance.shape) or f_hz.size == 0:
        raise ModelError("the load admittance needs equal columns")
    if not all(np.all(np.isfinite(value)) for value in (f_hz, conductance, susceptance)) or np.any(f_hz <= 0):
        raise ModelError("the load admittance is missing or garbled")
    # A follower's gate shows a small negative conductance, which the model
    # leaves out; one as large as a tenth of the susceptance is no capacitance.
    if np.any(susceptance <= 0) or np.any(conductance < -0.1 * susceptance):
        raise ModelError(f"the load is not a capacitance: G {conductance} S, B {susceptance} S")
    return float(np.mean(susceptance / (2 * np.pi * f_hz)))


def varactor_load(where=None):
    """Capacitance (F) on vtune of the varactors' follower near the crossover, {vtune: C}."""
    where = Path(where or sim.folder())
    sim.run("model_load", load_deck("model_load", sim.vdd()), where)
    loads = {}
    for k, vtune in enumerate(LOAD_POINTS):
        f_hz, columns = waves.read_wrdata(where / f"model_load_{k}.txt", ["g", "b"])
        loads[vtune] = load_capacitance(f_hz, columns["g"], columns["b"])
    return loads


def varactor_load_at(vtune, where=None):
    """Capacitance (F) on vtune at `vtune`, interpolated between the load run's points."""
    loads = varactor_load(where)
    points = sorted(loads)
    return float(np.interp(vtune, points, [loads[point] for point in points]))


# ----------------------------------------------------------------------------
# Detector and pump, through the spur bench's runs
# ----------------------------------------------------------------------------
def pump_currents(where, trims):
    """{trim: (source, sink)} magnitudes at mid-window and the off-state currents, from the static run."""
    currents, off = {}, []
    for trim in trims:
        found = {}
        for enable in ("on", "off"):
            for state in ("both", "up", "down"):
                voltage, columns = waves.read_wrdata(where / f"static_t{trim}_{enable}_{state}.txt", ["i"])
                found[enable, state] = dict(zip(np.round(voltage, 3), columns["i"]))
        if VMID not in found["on", "down"]:
            raise ModelError(f"trim {trim}: the static sweep has no point at {VMID} V")
        sink = found["on", "down"][VMID]
        source = found["on", "both"][VMID] - sink
        currents[trim] = (abs(source), abs(sink))
        off += [value for state in ("up", "down") for value in found["off", state].values()]
    return currents, off


def pump_fit(currents, off):
    """unit_a, signed mismatch of each trim and the worst, and signed leakage, from per-trim
    (source, sink) magnitudes."""
    if not currents:
        raise ModelError("no pump trim was measured")
    units, shares = [], {}
    for trim, (source, sink) in sorted(currents.items()):
        if not (math.isfinite(source) and math.isfinite(sink)) or source <= 0 or sink <= 0:
            raise ModelError(f"trim {trim}: a pump branch gives no current")
        units.append((source + sink) / 2 / (pump.BASE_UNITS + trim))
        shares[int(trim)] = float((source - sink) / ((source + sink) / 2))
    if not off or not np.all(np.isfinite(off)):
        raise ModelError("no off-state current was measured")
    worst = max(shares.values(), key=abs)
    leak = float(off[int(np.argmax(np.abs(off)))])
    return {"unit_a": float(np.mean(units)), "base_units": pump.BASE_UNITS, "mismatch": worst,
            "mismatch_by_trim": shares, "leak_a": leak, "unit_spread": float(np.ptp(units) / np.mean(units))}


def trim_mismatch(values, trim):
    """Signed mismatch of the trim in use. A fit read back from JSON keys its trims as text."""
    try:
        table = {int(key): float(value) for key, value in values["mismatch_by_trim"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise ModelError("the pump fit holds no mismatch for each trim") from None
    if trim not in table:
        raise ModelError(f"trim {trim!r} was not measured: the pump fit holds trims {sorted(table)}")
    if not abs(table[trim]) < 1:
        raise ModelError(f"trim {trim}: mismatch {table[trim]} is not a fraction of the mean current")
    return table[trim]


# The reset pulse is taken with the pump's output held at mid-window, so no
# filter needs to settle and four reference periods are enough.
RESET_PERIODS = 4


def reset_deck(spur, name):
    period = 1 / REFERENCE_HZ
    high = period / 2 - spur.EDGE
    stop = spur.FIRST_EDGE + RESET_PERIODS * period
    source = f"pulse(0 {{vdd}} {spur.FIRST_EDGE:g} {spur.EDGE:g} {spur.EDGE:g} {high:g} {period:g})"
    return (spur.bias_stand_in(spur.pump_bias(RESET_TRIM)) + spur.trim_sources(RESET_TRIM) + f"""
Vref     ref_src  0  {source}
Rref     ref_src  ref  {spur.SOURCE_OHMS}
Vfb      fb_src   0  {source}
Rfb      fb_src   fb   {spur.SOURCE_OHMS}
Vrst     rst      0  0
Vout     out      0  {VMID}
Xpfd     ref fb rst up upb dn dnb vdd 0 pfd
Xcp      up upb dn dnb t0 t1 t2 vdd out ib_cp vdd 0 cp
{spur.CONVERGENCE}
.control
set wr_singlescale
tran 5p {stop:g} 0 5p
wrdata {name}.txt v(up) v(dn)
.endc
""")


def reset_pulse(spur, where):
    """Up and down overlap in lock (s), the shorter of the two pulses."""
    sim.run("model_reset", reset_deck(spur, "model_reset"), where)
    time, columns = waves.read_wrdata(where / "model_reset.txt", ["up", "dn"])
    return min(pump.pulse_width(time, columns[signal], sim.vdd() / 2, REFERENCE_HZ, RESET_PERIODS - 1)
               for signal in ("up", "dn"))


def pump_values(where=None, trims=PUMP_TRIMS):
    where = Path(where or sim.folder())
    spur = bench_module("spur")
    spur.static_figures(list(trims))
    currents, off = pump_currents(where, trims)
    values = pump_fit(currents, off)
    values["reset_s"] = reset_pulse(spur, where)
    return values


# ----------------------------------------------------------------------------
# Detector zero-charge offset, through the spur bench's runs
# ----------------------------------------------------------------------------
def detector_offsets(mode, trim, where=None):
    """{vtune: zero-charge offset in s} at one mode's trim, one simulation at a time."""
    spur = bench_module("spur")
    timing = spur.pin_timing()[mode]
    middle, _ = spur.middle_offset(mode, trim, timing)
    offsets = {spur.LOCK_POINT: middle}
    for vtune in spur.SWEPT_POINTS:
        try:
            offsets[vtune] = spur.sweep_run(mode, trim, vtune, timing, middle, where)
        except pump.MeasureError as error:
            print(f"# detector offset at {vtune} V left out: {error}", file=sys.stderr)
    return dict(sorted(offsets.items()))


def offset_at(offsets, vtune):
    """Zero-charge offset at vtune, linear between the measured points and held beyond them."""
    try:
        points = sorted((float(point), float(value)) for point, value in offsets.items())
        vtune = float(vtune)
    except (AttributeError, TypeError, ValueError):
        raise ModelError(f"the offsets must be {{vtune: seconds}}, not {offsets!r}") from None
    if len(points) < 2 or not all(math.isfinite(value) for point in points for value in point):
        raise ModelError(f"the offset needs two finite points or more, got {offsets!r}")
    if not math.isfinite(vtune) or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ModelError(f"vtune {vtune!r} or the points {offsets!r} are garbled")
    voltages, values = zip(*points)
    return float(np.interp(vtune, voltages, values))


# ----------------------------------------------------------------------------
# Oscillator: codes 0, 3 and 7 over the window, the others by 1/f^2 in code
# ----------------------------------------------------------------------------
def interpolate_codes(measured, codes=CODES):
    """Frequencies of every code from those of the measured codes, linear in 1/f^2
    between the two measured codes on either side.

    The bank is binary-weighted, so its capacitance and with it 1/f^2 of the
    tank rise by one step a code; code 3 carries the step into the MSB."""
    known = sorted(measured)
    if len(known) < 2 or known[0] > min(codes) or known[-1] < max(codes):
        raise ModelError(f"measured codes {known} do not bracket codes {min(codes)} to {max(codes)}")
    curves = {code: np.asarray(measured[code], float) for code in known}
    shapes = {curve.shape for curve in curves.values()}
    if len(shapes) != 1 or curves[known[0]].size == 0 or curves[known[0]].ndim != 1:
        raise ModelError("the measured codes need frequencies at the same points")
    if not all(np.all(np.isfinite(curve)) and np.all(curve > 0) for curve in curves.values()):
        raise ModelError("a measured frequency is missing or not positive")
    table = {}
    for code in codes:
        upper = next(index for index, value in enumerate(known) if value >= code)
        below, above = known[max(upper - 1, 0)], known[upper]
        weight = 0.0 if above == below else (code - below) / (above - below)
        table[code] = 1 / np.sqrt((1 - weight) / curves[below] ** 2 + weight / curves[above] ** 2)
    return table


# Each point is one of the oscillator bench's brief points (6 ns in high mode,
# 12 ns in low mode), on the bias block's operating point. Kvco and the
# bandwidth rest on slopes between points of one code, and a brief run's creep
# (about 0.03 % a nanosecond at 4 ns) is common to them; the absolute frequency
# reads a few hundredths of a percent low, which moves the lock vtune by a few
# millivolts. The quick points (10 and 20 ns) cost two thirds more, and the
# model bench runs once more at each corner for its planted fault. A staircase
# of vtune in one run was tried and read up to 20 % off in Kvco, because the
# varactor gates settle through 50 kohm.
POINT_RUN = {mode: {"stop": oscillator.MODES[mode]["brief_settle"] + oscillator.MODES[mode]["brief_window"],
                    "window": oscillator.MODES[mode]["brief_window"]} for mode in RATIOS}


def frequency_point(mode, code, vtune, where=None):
    """Frequency of the oscillator level at one code and vtune, from a short run."""
    where = Path(where or sim.folder())
    timing = POINT_RUN[mode]
    name = f"model_osc_{mode}_c{code}_v{vtune:.4f}"
    bias = oscillator.bias_point(mode, vtune, where)
    sim.run(name, oscillator.transient_deck(mode, code, vtune, name, stop=timing["stop"], bias=bias), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["primary", "secondary", "supply"])
    try:
        return oscillator.settled_frequency(time, columns["primary"], time[-1] - timing["window"],
                                            least_cycles=oscillator.BRIEF_CYCLES)
    except oscillator.OscillatorError as error:
        raise ModelError(f"{mode} code {code} at {vtune} V: {error}") from None


# ----------------------------------------------------------------------------
# Divider latency
# ----------------------------------------------------------------------------
# The prescaler's latch gets a kick, because a noiseless CML divider stays in
# its balanced state.
DIVIDER_STOP    = 26e-9
DIVIDER_SETTLED = 12e-9
DIVIDER_SWING   = 0.4

# Path of a feedback edge back to the divider input, as (signal, edge) from the
# output on. TSPC stages, the fourth stage's clock gate and the mux pass rising
# edges, the converter follows cqp, and the prescaler's slave latch opens as ip
# falls below in.
DIVIDER_PROBES = {"input": "v(ip)-v(in)", "fb": "v(fb)", "cq": "v(xdiv.cqp)-v(xdiv.cqn)",
                  "ck1": "v(xdiv.ck1)", "q1": "v(xdiv.q1)", "q2": "v(xdiv.q2)", "q3": "v(xdiv.q3)",
                  "ck4": "v(xdiv.ck4)", "q4": "v(xdiv.q4)"}
DIFFERENTIAL   = ("input", "cq")
LOW_PATH       = (("fb", "rise"), ("q3", "rise"), ("q2", "rise"), ("q1", "rise"), ("ck1", "rise"),
                  ("cq", "rise"), ("input", "fall"))
DIVIDER_PATHS  = {"high": (("fb", "rise"), ("q4", "rise"), ("ck4", "rise")) + LOW_PATH[1:],
                  "low":  LOW_PATH}


def divider_deck(mode, name):
    frequency = RATIOS[mode] * REFERENCE_HZ
    high = "{vdd}" if mode == "high" else "0"
    common = f"{{vdd-{DIVIDER_SWING / 2:g}}}"
    return f""".include "{ROOT / 'circuits' / 'levels' / 'divider.sp'}"
Vdd      vdd      0  {{vdd}}
Ibias    vdd      ib 50u
Ven      en       0  {{vdd}}
Vhi      hi       0  {high}
Vrst     rst      0  pwl(0 {{vdd}} 5n {{vdd}} 5.02n 0)
Vip      sp       0  sin({common} {DIVIDER_SWING / 2:g} {frequency:.6g} 0 0 0)
Vin      sn       0  sin({common} {DIVIDER_SWING / 2:g} {frequency:.6g} 0 0 180)
Rip      sp       ip 100
Rin      sn       in 100
Cip      ip       0  10f
Cin      in       0  10f
Xdiv     ip in fb rst hi en ib vdd 0 divider
Cfb      fb       0  10f
.ic v(xdiv.xprescale.mp)={{vdd}} v(xdiv.xprescale.mn)={{vdd-0.4}}
.control
set wr_singlescale
tran 2p {DIVIDER_STOP:g} 0 4p
wrdata {name}.txt {" ".join(DIVIDER_PROBES.values())}
.endc
"""


def edge_list(name, edges):
    try:
        edges = np.asarray(edges, float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: edge times are not numbers") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelError(f"{name}: edge times must be a flat, finite, rising list")
    return edges


def chain_latency(path, settled):
    """Median latency from the input edge that starts each output edge after `settled`,
    and the median delay of each stage, output first.

    path holds the edge times of each signal from the output back to the input, each
    of the edge that moves the stage after it. Every stage is taken to answer the last
    edge of its clock before its own edge, as each stage of a working divider answers
    within one period of its clock. The sum is whole, not modulo an input period."""
    if len(path) < 2:
        raise ModelError("a divider path needs an output and an input")
    path = [edge_list(f"divider path signal {k}", edges) for k, edges in enumerate(path)]
    outputs = path[0][path[0] > settled]
    if outputs.size < 2:
        raise ModelError(f"the divider gave {outputs.size} feedback edges after {settled * 1e9:g} ns")
    delays = []
    for edge in outputs:
        here, hops = edge, []
        for stage, clock in enumerate(path[1:], 1):
            earlier = clock[clock < here]
            if earlier.size == 0:
                raise ModelError(f"divider path signal {stage - 1} at {here:g} s has no edge of "
                                 f"signal {stage} before it")
            hops.append(here - earlier[-1])
            here = earlier[-1]
        delays.append(hops)
    delays = np.asarray(delays)
    return float(np.median(delays.sum(axis=1))), [float(value) for value in np.median(delays, axis=0)]


def divider_stages(mode, where=None):
    """Latency of the divider level from the input crossing that clocks a feedback edge to
    that edge, and each stage's share, output first, as named in DIVIDER_PATHS."""
    where = Path(where or sim.folder())
    name = f"model_divider_{mode}"
    sim.run(name, divider_deck(mode, name), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", list(DIVIDER_PROBES))
    path = [waves.crossings(time, columns[signal], 0.0 if signal in DIFFERENTIAL else sim.vdd() / 2, edge)
            for signal, edge in DIVIDER_PATHS[mode]]
    return chain_latency(path, DIVIDER_SETTLED)


def divider_delay(mode, where=None):
    return divider_stages(mode, where)[0]


# ----------------------------------------------------------------------------
# fit.json
# ----------------------------------------------------------------------------
def check_fit(fit):
    """The fit's content, checked; anything missing or not finite raises."""
    try:
        for mode in RATIOS:
            entry = fit["modes"][mode]
            if entry["ratio"] != RATIOS[mode]:
                raise ModelError(f"{mode}: ratio {entry['ratio']} is not {RATIOS[mode]}")
            vtune = np.asarray(entry["vtune"], float)
            table = np.asarray(entry["frequency_hz"], float)
            if table.shape != (len(CODES), vtune.size) or len(entry["trim"]) != len(CODES):
                raise ModelError(f"{mode}: the table needs {len(CODES)} codes at every vtune")
            for code in CODES:
                Curve(vtune, table[code])
            if any(trim not in pump.TRIMS for trim in entry["trim"]):
                raise ModelError(f"{mode}: a trim lies outside 0 to 7")
            if not float(entry["divider_delay_s"]) >= 0:
                raise ModelError(f"{mode}: the divider delay is missing or negative")
        for trim in pump.TRIMS:
            trim_mismatch(fit["pump"], trim)
        numbers = [fit["reference_hz"]] + [fit["pump"][key] for key in ("unit_a", "mismatch", "reset_s", "leak_a")]
        numbers += [fit["filter"][key] for key in ("r1", "c1", "c2", "r3", "c3", "c_load")]
        if not all(math.isfinite(float(number)) for number in numbers):
            raise ModelError("a fitted value is not finite")
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"fit is incomplete or garbled: {error!r}") from None
    return fit


def read_fit(path):
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    return check_fit(fit)


def curve(fit, mode, code):
    entry = fit["modes"][mode]
    return Curve(entry["vtune"], entry["frequency_hz"][code])


def parameters(fit, mode, code, trim, vtune=VMID, kvco=None):
    """Parameters of one mode, code and trim, with Kvco taken at vtune unless given."""
    if code not in CODES:
        raise ModelError(f"bank code is 0 to 7, not {code!r}")
    if trim not in pump.TRIMS:
        raise ModelError(f"trim is 0 to 7, not {trim!r}")
    entry, cells = fit["modes"][mode], fit["pump"]
    tuning = curve(fit, mode, code)
    return Parameters(mode=mode, ratio=entry["ratio"], reference_hz=fit["reference_hz"],
                      icp_a=cells["unit_a"] * (cells["base_units"] + trim),
                      mismatch=trim_mismatch(cells, trim),
                      reset_s=cells["reset_s"], leak_a=cells["leak_a"],
                      **{key: fit["filter"][key] for key in ("r1", "c1", "c2", "r3", "c3", "c_load")},
                      kvco_hz_v=float(tuning.kvco(vtune)) if kvco is None else kvco,
                      divider_delay_s=entry["divider_delay_s"], curve=tuning,
                      zero_offsets=zero_offsets(entry))


def zero_offsets(entry):
    """{vtune: zero-charge offset in s} of one mode's fit entry, or None where the fit has none."""
    points = entry.get("zero_offsets")
    if points is None:
        return None
    try:
        points = {float(vtune): float(offset) for vtune, offset in points.items()}
    except (AttributeError, TypeError, ValueError):
        raise ModelError(f"the zero-charge offsets must be {{vtune: seconds}}, not {points!r}") from None
    offset_at(points, VMID)
    return points
