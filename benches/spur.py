#!/usr/bin/env python3
# ============================================================================
# benches/spur.py   detector, pump and filter in lock, reference spur
# ============================================================================
import os
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import lock as edges, oscillator, pump, sim, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REFERENCE   = 200e6
TARGET      = {"high": 6.4e9, "low": 3.2e9}
LOCK_POINT  = 0.60
KVCO_STEP   = 0.05
WINDOW      = (0.35, 0.60, 0.85)
EDGE        = 40e-12
SOURCE_OHMS = 200
PRESET_END  = 3e-9
FIRST_EDGE  = 5e-9
PERIODS     = 10
MEASURED    = 4
SEARCH_RUNS = 4
CLOSE       = 2e-12        # residual charge, as seconds of pump current, that ends the search
WORKERS     = 2

# Detector inputs as the IP drives them: the reference pin through its source
# and wire, fb from the divider's last TSPC stage and output mux
PIN_OHMS    = 1000
PIN_EDGE    = 30e-12
WIRE        = 5e-15
SELECT      = {"high": 1, "low": 0}

# Zero-charge offset. The error dwells at two values about a first guess, and
# each is read in the second period of its dwell, because the charge in the
# period after a step still carries the step. The charge's slope changes where
# the two inputs cross inside the detector, so a dwell run must straddle the
# offset to read it well: mid-window a dwell run about the guess places the
# lock search, whose run gives the offset there, and the dwell runs at the
# window ends are centred on that.
OFFSET_POINTS = (0.35, 0.60, 0.85)
SWEPT_POINTS  = (0.35, 0.85)
SWEEP         = (-5e-12, -5e-12, 5e-12, 5e-12)
# Runs end just past midway between edges, so that the last period's window fits
STOP_MARGIN   = 0.1e-9


# ----------------------------------------------------------------------------
# Bias block and the stages it feeds
# ----------------------------------------------------------------------------
# The detector decks and the static pump deck run on sources at the bias block's
# operating point. In those decks the block only feeds the pump's reference and
# adds its supply current, and its 68 devices are about a fifth of a detector
# deck's. At ff (-40 C) the bandgap's HBT model returned NaN in the transient's
# gmin stepping of the low-mode decks, though a plain op of the same circuit
# solved (clean-clone CI run of commit 0b211b4, 2026-12-23), and the model bench's
# static sweeps of every trim took 200 CPU-seconds there with the block in them.
# The operating point is solved once a trim, with the block, its loads and the
# pump at rest; the stand-in then carries the pump's reference current from vdd
# and the rest of the block's supply current beside it, so the deck's supply
# current is the block's as before.
_pump_bias = {}
_pump_bias_lock = threading.Lock()


BIAS_LOADS = """Vload    vload    0  {vdd}
XLcore   ib_core ib_core vload vload sg13_lv_pmos w=16u l=0.25u ng=4
XLsec    ib_sec  ib_sec  vload vload sg13_lv_pmos w=64u l=0.25u ng=16
XLcml1   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcml2   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLdrv    ib_drv  ib_drv  0   0   sg13_lv_nmos w=1u  l=0.3u
"""


def bias_probe_deck(trim):
    """Bias block with the pump's reference and the block's supply through zero-volt sources."""
    return f"""Vdd      vdd      0  {{vdd}}
Xbias    vdd ib_core ib_sec ib_cml m_ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec m_supply 0 bias
Vm_ib_cp  ib_cp  m_ib_cp  0
Vm_supply vdd    m_supply 0
{BIAS_LOADS}{trim_sources(trim)}Vout     out      0  {LOCK_POINT}
Xcp      0 vdd 0 vdd t0 t1 t2 vdd out ib_cp vdd 0 cp
"""


def pump_bias(trim, where=None):
    """{'ib_cp': current into the block's pump output, 'supply': the block's supply current}
    at the operating point, solved once a trim and process."""
    where = Path(where or sim.folder())
    key = (int(trim), str(where))
    with _pump_bias_lock:
        if key not in _pump_bias:
            _pump_bias[key] = oscillator.operating_bias(bias_probe_deck(trim), f"spur_bias_t{trim}", where,
                                                        ("ib_cp", "supply"), ())
        return _pump_bias[key]


# At -40 C the detector decks' operating point failed in the pump's replica
# resistor (gmin and source stepping, then the transient op: "timestep too
# small"; spur bench at tt and -40 C on 2026-12-23). A 10 Gohm shunt on every
# node let dynamic gmin stepping through. It draws 0.1 nA a volt, against the
# 300 uA pump and its 0.1 mV ripple on 80 pF.
CONVERGENCE = ".option rshunt=1e10"


def expected_current(trim):
    """Pump current in A at a trim, from the pump reference at this operating point.

    The pump gives the trim's units of its reference, which pump.UNIT_CURRENT
    names at its design value. The searches step, and the sweeps judge their
    slope, against this current and not the design's, so that a pump reference
    twice its design still gives offsets and the model's rows judge the loop."""
    reference = -pump_bias(trim)["ib_cp"]
    if not (np.isfinite(reference) and reference > 0):
        raise pump.MeasureError(f"the pump reference at the operating point is {reference!r} A")
    return pump.pump_current(trim) * reference / pump.UNIT_CURRENT


def bias_stand_in(values):
    """Sources in the bias block's place: the pump's reference from vdd, the rest of its draw beside it."""
    reference, supply = -values["ib_cp"], values["supply"]
    if not (np.isfinite(reference) and np.isfinite(supply)) or reference <= 0 or supply < reference:
        raise pump.MeasureError(f"bias operating point without a pump reference within its supply: {values}")
    return (f"Vdd      vdd      0  {{vdd}}\n"
            f"Iib_cp   vdd      ib_cp  dc {reference:.9g}\n"
            f"Ibias    vdd      0  dc {supply - reference:.9g}\n")


def trim_sources(trim):
    return "".join(f"Vt{bit}      t{bit}       0  {'{vdd}' if on else 0}\n"
                   for bit, on in enumerate(pump.bits(trim)))


# ----------------------------------------------------------------------------
# Static pump deck: mismatch and standby leakage
# ----------------------------------------------------------------------------
# The up current is taken as both branches on less the down branch alone: with
# the up branch alone the down current would load vrep, which the buffer
# cannot hold, and the replica would follow it.
STATES = {"both": (1, 1, 0, 0), "up": (1, 0, 0, 1), "down": (0, 1, 1, 0)}


def static_deck(trims, supply):
    lines = [bias_stand_in(pump_bias(trims[0])), trim_sources(trims[0]),
             "Vup      up       0  0", "Vupb     upb      0  0", "Vdn      dn       0  0",
             "Vdnb     dnb      0  0", f"Ven      en       0  {supply}", "Vout     out      0  0.6",
             "Xcp      up upb dn dnb t0 t1 t2 en out ib_cp vdd 0 cp",
             ".control", "set wr_singlescale"]
    sweep = f"dc Vout {WINDOW[0]} {WINDOW[-1]} {(WINDOW[-1] - WINDOW[0]) / (len(WINDOW) - 1):g}"
    for trim in trims:
        for bit, on in enumerate(pump.bits(trim)):
            lines.append(f"alter Vt{bit} dc = {supply if on else 0}")
        for enable in (1, 0):
            lines.append(f"alter Ven dc = {supply if enable else 0}")
            for state, levels in STATES.items():
                for source, level in zip(("Vup", "Vdn", "Vupb", "Vdnb"), levels):
                    lines.append(f"alter {source} dc = {supply * level}")
                lines += [sweep, f"wrdata static_t{trim}_{'on' if enable else 'off'}_{state}.txt i(Vout)"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def static_figures(trims):
    where = sim.folder()
    sim.run("spur_static", static_deck(trims, sim.vdd()), where)
    mismatch, leakage = [], []
    for trim in trims:
        currents = {}
        for enable in ("on", "off"):
            for state in STATES:
                voltage, columns = waves.read_wrdata(where / f"static_t{trim}_{enable}_{state}.txt", ["i"])
                if voltage.size != len(WINDOW):
                    raise pump.MeasureError(f"static sweep gave {voltage.size} points, not {len(WINDOW)}")
                currents[enable, state] = {round(v, 3): i for v, i in zip(voltage, columns["i"])}
        down = currents["on", "down"]
        up = {v: currents["on", "both"][v] - down[v] for v in down}
        mismatch.append(pump.mismatch_pct(up, down))
        ends = (round(WINDOW[0], 3), round(WINDOW[-1], 3))
        leakage.append(pump.worst_magnitude(currents["off", state][end] for state in ("up", "down") for end in ends))
    return max(mismatch), max(leakage)


# ----------------------------------------------------------------------------
# Detector inputs
# ----------------------------------------------------------------------------
def divider_stage(mode, suffix=""):
    """The divider's last TSPC stage, clocked at twice the reference, behind its output mux.

    In high mode the fourth stage drives the mux's b input. In low mode the third
    stage drives its a input and the b input of the mux that gates the fourth
    stage's clock."""
    period = 1 / REFERENCE
    lines = [f"Vclk{suffix}    clk{suffix}_src  0  pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} "
             f"{period / 4 - EDGE:g} {period / 2:g})",
             f"Rclk{suffix}    clk{suffix}_src  clk{suffix}  {SOURCE_OHMS}",
             f"Xstage{suffix}  clk{suffix} div_rst q{suffix} vdd 0 tspc_div2"]
    if SELECT[mode]:
        lines.append(f"Xselect{suffix} 0 q{suffix} vdd fb{suffix} vdd 0 div_mux")
    else:
        lines += [f"Xselect{suffix} q{suffix} 0 0 fb{suffix} vdd 0 div_mux",
                  f"Xgate{suffix}   0 q{suffix} 0 ck4{suffix} vdd 0 div_mux"]
    lines.append(f"Cw_fb{suffix}   fb{suffix}  0  {WIRE:g}")
    return "\n".join(lines) + "\n"


def reference_pin(times, suffix=""):
    """Reference pulses that start at each of times, through the pin's source and wire."""
    period = 1 / REFERENCE
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6g} 0", f"{start + PIN_EDGE:.6g} {{vdd}}",
                   f"{start + period / 2:.6g} {{vdd}}", f"{start + period / 2 + PIN_EDGE:.6g} 0"]
    return (f"Vref{suffix}    ref{suffix}_src  0  pwl({' '.join(points)})\n"
            f"Rref{suffix}    ref{suffix}_src  ref{suffix}  {PIN_OHMS}\n"
            f"Cw_ref{suffix}  ref{suffix}  0  {WIRE:g}\n")


def pins_deck(name):
    """Both modes' fb stages and a reference pin, each on a detector, for their edge times."""
    period = 1 / REFERENCE
    body = ["Vdd      vdd      0  {vdd}",
            f"Vdivrst  div_rst  0  pwl(0 {{vdd}} {PRESET_END:g} {{vdd}} {PRESET_END + 50e-12:g} 0)"]
    for mode in SELECT:
        body += [divider_stage(mode, f"_{mode}"), reference_pin([FIRST_EDGE, FIRST_EDGE + period], f"_{mode}"),
                 f"Xpfd_{mode} ref_{mode} fb_{mode} div_rst up_{mode} upb_{mode} dn_{mode} dnb_{mode} vdd 0 pfd"]
    probes = " ".join(f"v({signal}_{mode})" for mode in SELECT for signal in PIN_SIGNALS)
    return "\n".join(body) + f"""
.control
set wr_singlescale
tran 5p {FIRST_EDGE + 1.5 * period:g} 0 5p
wrdata {name}.txt {probes}
.endc
"""


PIN_SIGNALS = ("fb", "ref", "dn", "up")


def pin_timing():
    """{mode: (fb delay from the divider clock's edge, reference pin lag, first guess of the
    zero-charge offset)} in seconds.

    The second fb edge is taken, because the first one after reset comes about
    4 ps earlier (tt). The guess is the error at which up and dn would rise
    together."""
    where = sim.folder()
    sim.run("spur_pins", pins_deck("spur_pins"), where)
    names = [f"{signal}_{mode}" for mode in SELECT for signal in PIN_SIGNALS]
    time, columns = waves.read_wrdata(where / "spur_pins.txt", names)
    second = FIRST_EDGE + 1 / REFERENCE
    timing = {}
    for mode in SELECT:
        found = {}
        for signal in PIN_SIGNALS:
            rises = waves.crossings(time, columns[f"{signal}_{mode}"], sim.vdd() / 2, "rise")
            rises = rises[rises > second]
            if rises.size == 0:
                raise pump.MeasureError(f"{mode}: no {signal} edge after the second reference period in the pin run")
            found[signal] = float(rises[0]) - second
        guess = (found["up"] - found["ref"]) - (found["dn"] - found["fb"])
        timing[mode] = (found["fb"], found["ref"], guess)
    return timing


# ----------------------------------------------------------------------------
# Detector, pump and filter at a preset vtune
# ----------------------------------------------------------------------------
def detector_deck(name, mode, trim, vtune, timing, errors):
    """The reference placed errors[k] ahead of fb edge k, the filter preset to vtune."""
    period = 1 / REFERENCE
    delay, lag, _ = timing
    starts = [FIRST_EDGE + k * period + delay - lag - error for k, error in enumerate(errors)]
    stop = FIRST_EDGE + delay + (len(errors) - 0.5) * period + STOP_MARGIN
    return (bias_stand_in(pump_bias(trim)) + trim_sources(trim) + divider_stage(mode) + reference_pin(starts) + f"""
Vdivrst  div_rst  0  pwl(0 {{vdd}} {PRESET_END:g} {{vdd}} {PRESET_END + 50e-12:g} 0)
Vrst     rst      0  0
Vpre     preset   0  pwl(0 {{vdd}} {PRESET_END:g} {{vdd}} {PRESET_END + 50e-12:g} 0)
Vpoint   point    0  {vtune:g}
Xpfd     ref fb rst up upb dn dnb vdd 0 pfd
Xcp      up upb dn dnb t0 t1 t2 vdd pump_out ib_cp vdd 0 cp
Vmeter   pump_out in  0
Xfilter  in vtune preset point 0 loop_filter
XCvar    vtune 0 cap_cmim w=20u l=20u
{CONVERGENCE}
.control
set wr_singlescale
tran 5p {stop:g} 0 5p
wrdata {name}.txt v(vtune) i(Vmeter) i(Vdd) v(up) v(dn) v(ref) v(fb)
.endc
""")


def run_name(kind, mode, trim, vtune, error=None):
    name = f"spur_{kind}_{mode}_t{trim}_v{vtune:.2f}"
    if error is not None:
        name += f"_{error * 1e12:+.2f}ps"
    return name.replace("+", "p").replace("-", "m").replace(".", "_")


SIGNALS = ["vtune", "current", "supply", "up", "dn", "ref", "fb"]


def sweep_run(mode, trim, vtune, timing, centre, where=None):
    """Zero-charge offset (fb minus reference at the pins, s) at a preset vtune."""
    where = Path(where or sim.folder())
    name = run_name("sweep", mode, trim, vtune)
    sim.run(name, detector_deck(name, mode, trim, vtune, timing, [centre + step for step in SWEEP]), where)
    return sweep_offset(where / f"{name}.txt", trim)


def sweep_offset(path, trim):
    time, columns = waves.read_wrdata(path, SIGNALS)
    reference = waves.crossings(time, columns["ref"], sim.vdd() / 2, "rise")
    feedback = waves.crossings(time, columns["fb"], sim.vdd() / 2, "rise")
    if reference.size != len(SWEEP):
        raise pump.MeasureError(f"{path.name}: {reference.size} reference edges, not {len(SWEEP)}")
    errors = edges.phase_errors(reference, feedback, 1 / REFERENCE)
    charges = pump.period_charges(time, columns["current"], reference, 1 / REFERENCE)
    steady = [k for k in range(1, len(SWEEP)) if SWEEP[k] == SWEEP[k - 1]]
    return pump.swept_offset(errors[steady], charges[steady], expected_current(trim))


def lock_offset(result, trim):
    """Zero-charge offset at the lock search's best run, one step along the pump current."""
    return result["error"] - result["charge"] / expected_current(trim)


def lock_run(mode, trim, timing, error):
    where = sim.folder()
    name = run_name("lock", mode, trim, LOCK_POINT, error)
    sim.run(name, detector_deck(name, mode, trim, LOCK_POINT, timing, [error] * PERIODS), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", SIGNALS)
    reference = waves.crossings(time, columns["ref"], sim.vdd() / 2, "rise")[-MEASURED:]
    errors = edges.phase_errors(reference, waves.crossings(time, columns["fb"], sim.vdd() / 2, "rise"),
                                1 / REFERENCE)
    charge = float(np.mean(pump.period_charges(time, columns["current"], reference, 1 / REFERENCE)))
    ripple = pump.tone_amplitude(time, columns["vtune"], REFERENCE, MEASURED)
    supply = -pump.net_charge(time, columns["supply"], REFERENCE, MEASURED) * REFERENCE
    overlap = min(pump.pulse_width(time, columns[signal], sim.vdd() / 2, REFERENCE, MEASURED)
                  for signal in ("up", "dn"))
    return {"offset": error, "error": float(np.mean(errors)), "charge": charge,
            "ripple": ripple, "supply": supply,
            "overlap": overlap, "vtune": float(columns["vtune"][-1])}


def lock(mode, trim, timing, start):
    """Short secant search, from start, for the reference placement with zero net charge a period."""
    current = expected_current(trim)
    runs = [lock_run(mode, trim, timing, start)]
    while abs(runs[-1]["charge"]) > current * CLOSE and len(runs) < SEARCH_RUNS:
        offset = pump.next_offset([(run["offset"], run["charge"]) for run in runs], current)
        runs.append(lock_run(mode, trim, timing, offset))
    best = min(runs, key=lambda run: abs(run["charge"]))
    if abs(best["charge"]) > current * 4 * CLOSE:
        raise pump.MeasureError(f"{mode} trim {trim}: no zero-charge placement within {len(runs)} runs: {runs}")
    return best


# ----------------------------------------------------------------------------
# Oscillator gain at the code nearest the target
# ----------------------------------------------------------------------------
def oscillator_gains(pool, modes=tuple(TARGET)):
    """{mode: (code, Kvco in Hz/V, frequency at LOCK_POINT in Hz)}, every run of a stage submitted at once.

    The code is the committed fit's nearest one where this corner has a fit,
    since only Kvco at that code is judged; without a fit codes 3 and 4 are run."""
    where = sim.folder()
    codes = {}
    for mode in modes:
        committed = oscillator.committed_codes(mode, TARGET[mode])
        if committed is not None:
            codes[mode] = committed[0]
    around = {(mode, code): pool.submit(oscillator.frequency, mode, code, LOCK_POINT, where)
              for mode in modes if mode not in codes for code in (3, 4)}
    for mode in modes:
        if mode in codes:
            continue
        middle, next_up = around[mode, 3].result(), around[mode, 4].result()
        if next_up == middle:
            raise pump.MeasureError(f"{mode}: bank codes 3 and 4 give one frequency")
        estimate = {code: middle + (code - 3) * (next_up - middle) for code in range(8)}
        codes[mode] = pump.nearest_code(estimate, TARGET[mode])
    points = {(mode, sign): pool.submit(oscillator.frequency, mode, codes[mode],
                                        LOCK_POINT + sign * KVCO_STEP, where)
              for mode in modes for sign in (-1, 1)}
    gains = {}
    for mode in modes:
        low = (LOCK_POINT - KVCO_STEP, points[mode, -1].result())
        high = (LOCK_POINT + KVCO_STEP, points[mode, 1].result())
        gains[mode] = (codes[mode], pump.fit_kvco(low, high), (low[1] + high[1]) / 2)
    return gains


# ----------------------------------------------------------------------------
# Pump on the bias block from its enable
# ----------------------------------------------------------------------------
# These decks feed the pump from the bias block as the PLL does, the block
# enabled at BIAS_ON and settled before en rises at PUMP_ON. The idle run
# holds up and dn low and reads the swing of the matching loop's nodes that is
# still there 1.5 us after en. The start run pulses up for 1.2 ns past a
# 0.14 ns overlap in every reference period from half a period after en's
# rise, where the detector's first comparison falls after a wake with a large
# phase error, and counts the periods until the charge a period stays within
# 10 % of its settled value.
BIAS_ON       = 10e-9
PUMP_ON       = 2.5e-6
IDLE_WINDOW   = (1.5e-6, 2e-6)
IDLE_NODES    = ("vgp", "vrep")
START_COUNT   = 60
UP_WIDTH      = 1.2e-9
OVERLAP       = 0.14e-9
FIRST_PULSE   = 2.5e-9
WINDOW_LEAD   = 0.5e-9

# The locked run closes the loop in high mode on transistors from the detector
# to the filter, with the bias block, and the oscillator and divider as the
# behavioural model with this corner's gain at the code nearest the target.
# It starts in lock at the release, which enables the pump and the detector
# together as a wake does, and reads the largest phase error of the tail.
LOCKED_RUN    = 0.8e-6
LOCKED_TAIL   = 0.3e-6
LOCKED_STEP   = 100e-12
MODEL_PHASE   = 0.25
OSCILLATOR    = Path(__file__).resolve().parent / "osc_divider_model.sp"


def bias_block():
    return (f"Vbias_en bias_en  0  pwl(0 0 {BIAS_ON:g} 0 {BIAS_ON + EDGE:g} {{vdd}})\n"
            "Xbias    bias_en ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd 0 bias\n"
            + BIAS_LOADS)


def step_source(name, node, at, rising=True):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{name:<8} {node:<8} 0  pwl(0 {low} {at:g} {low} {at + EDGE:g} {high})\n"


def idle_deck(name, trim):
    stop = PUMP_ON + IDLE_WINDOW[1]
    probes = " ".join(f"v(xcp.{node})" for node in IDLE_NODES)
    return ("Vdd      vdd      0  {vdd}\n" + bias_block() + trim_sources(trim) + step_source("Ven", "en", PUMP_ON)
            + f"""Vout     out      0  {LOCK_POINT}
Xcp      0 vdd 0 vdd t0 t1 t2 en out ib_cp vdd 0 cp
{CONVERGENCE}
.control
set wr_singlescale
tran 0.1n {stop:g} 0 1n
wrdata {name}.txt {probes}
.endc
""")


def idle_swing(trim, where=None):
    """Largest peak-to-peak (V) of the matching loop's nodes with the pump enabled and idle."""
    where = Path(where or sim.folder())
    name = f"spur_idle_t{trim}"
    sim.run(name, idle_deck(name, trim), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", list(IDLE_NODES))
    return pump.standing_swing(time, columns, PUMP_ON + IDLE_WINDOW[0], PUMP_ON + IDLE_WINDOW[1])


def start_windows():
    """Centres of the one-period charge windows from the first up pulse."""
    period = 1 / REFERENCE
    return PUMP_ON + FIRST_PULSE - WINDOW_LEAD + (np.arange(START_COUNT) + 0.5) * period


def start_deck(name, trim):
    period = 1 / REFERENCE
    first = PUMP_ON + FIRST_PULSE
    stop = start_windows()[-1] + period / 2 + STOP_MARGIN
    return ("Vdd      vdd      0  {vdd}\n" + bias_block() + trim_sources(trim) + step_source("Ven", "en", PUMP_ON)
            + f"""Vups     ups      0  pulse(0 {{vdd}} {first:g} {EDGE:g} {EDGE:g} {UP_WIDTH + OVERLAP - EDGE:g} {period:g})
Vdns     dns      0  pulse(0 {{vdd}} {first + UP_WIDTH:g} {EDGE:g} {EDGE:g} {OVERLAP - EDGE:g} {period:g})
Rup      ups      up  {SOURCE_OHMS}
Rdn      dns      dn  {SOURCE_OHMS}
Vout     out      0  {LOCK_POINT}
Xcp      up 0 dn 0 t0 t1 t2 en out ib_cp vdd 0 cp
{CONVERGENCE}
.control
set wr_singlescale
tran 5p {stop:g} 0 0.2n
wrdata {name}.txt i(Vout)
.endc
""")


def start_figures(trim, where=None):
    """Periods until the charge a period settles within 10 %, and the first period's share of it."""
    where = Path(where or sim.folder())
    name = f"spur_start_t{trim}"
    sim.run(name, start_deck(name, trim), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["current"])
    charges = pump.period_charges(time, columns["current"], start_windows(), 1 / REFERENCE)
    periods = pump.start_periods(charges)
    return periods, float(charges[0] / np.mean(charges[-pump.SETTLED_PERIODS:]))


def lock_vtune(gain, centre):
    """vtune at which the model's straight line meets the high-mode target, inside the window."""
    return min(max(LOCK_POINT + (TARGET["high"] - centre) / gain, WINDOW[0]), WINDOW[-1])


def locked_deck(name, trim, gain, centre, load):
    period = 1 / REFERENCE
    release = PUMP_ON
    stop = release + LOCKED_RUN
    low, high = WINDOW[0], WINDOW[-1]
    return ("Vdd      vdd      0  {vdd}\n" + bias_block() + trim_sources(trim)
            + step_source("Ven", "en", release) + step_source("Vrst", "rst", release, rising=False)
            + step_source("Vpre", "preset", release, rising=False) + f"""Vpoint   point    0  {lock_vtune(gain, centre):.6g}
Vref     ref_src  0  pulse(0 {{vdd}} {MODEL_PHASE * period - PIN_EDGE / 2:g} {PIN_EDGE:g} {PIN_EDGE:g} {period / 2 - PIN_EDGE:g} {period:g})
Rref     ref_src  ref  {PIN_OHMS}
Cw_ref   ref      0  {WIRE:g}
.include "{OSCILLATOR}"
Xmodel   vtune fbm vdd 0 osc_divider_model c0={centre:.9g} c1={gain:.9g} c2=0 c3=0 vc={LOCK_POINT} vlo={low}
+ vhi={high} slo={gain:.9g} shi={gain:.9g} ratio={pump.DIVIDE["high"]} fref={REFERENCE:g} phase={MODEL_PHASE} cload={load:.4g}
Xselect  0 fbm vdd fb vdd 0 div_mux
Cw_fb    fb       0  {WIRE:g}
Xpfd     ref fb rst up upb dn dnb vdd 0 pfd
Xcp      up upb dn dnb t0 t1 t2 en pump_out ib_cp vdd 0 cp
Xfilter  pump_out vtune preset point 0 loop_filter
.ic v(xmodel.excess)=0
{CONVERGENCE}
* Trap stopped on a too-small time step in the detector's supply in the loop
* bench's settling run at ss; no resonator is simulated here either
.option method=gear
.control
set wr_singlescale
tran 10p {stop:g} 0 {LOCKED_STEP:g}
wrdata {name}.txt v(ref) v(fb)
.endc
""")


def locked_error(trim, gain, centre, where=None):
    """Largest |phase error| (s) over the locked run's tail, from the pins of the detector."""
    from model import measure as blocks

    where = Path(where or sim.folder())
    load = blocks.varactor_load_at(lock_vtune(gain, centre), where)
    name = "spur_locked"
    sim.run(name, locked_deck(name, trim, gain, centre, load), where, first=True)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["ref", "fb"])
    reference = waves.crossings(time, columns["ref"], sim.vdd() / 2, "rise")
    feedback = waves.crossings(time, columns["fb"], sim.vdd() / 2, "rise")
    return edges.residual(reference, feedback, 1 / REFERENCE, PUMP_ON, PUMP_ON + LOCKED_RUN,
                          tail=LOCKED_TAIL / LOCKED_RUN)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def sampled():
    """A mismatch sample run: signoff sets SIGNOFF_SEED for those alone."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


# A run at a row's own temperature, away from its corner's, serves that row
# alone: detector_reset_long_slow_cold, the detector's overlap at ss and -40 C,
# which the two lock searches give. The corners' own temperatures are those of
# the locked limits file. A row that wanted more there would find its figure
# missing, and fail.
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "regainclock.limits.toml"


def corner_temperature(corner, path=LIMITS):
    """The temperature (C) of a corner of the limits file."""
    try:
        corners = {entry["name"]: float(entry["temp"]) for entry in tomllib.loads(Path(path).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise pump.MeasureError(f"{path}: no corner temperatures ({error!r})") from None
    if corner not in corners:
        raise pump.MeasureError(f"{path} has no corner {corner!r}")
    return corners[corner]


def crossing_run(path=LIMITS):
    """True where signoff runs this corner at another temperature than its own."""
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    try:
        temperature = float(text)
    except ValueError:
        raise pump.MeasureError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    return abs(temperature - corner_temperature(sim.corner(), path)) > 0.01


def crossing_main():
    """The detector's overlap in lock in both modes, from the two lock searches, the pump
    on the bias block, and the locked run in high mode."""
    with ThreadPoolExecutor(WORKERS) as pool:
        timing_job = pool.submit(pin_timing)
        gains = oscillator_gains(pool)
        trims = {mode: pump.choose_trim(gains[mode][1], mode) for mode in TARGET}
        _, gain, centre = gains["high"]
        locked = pool.submit(locked_error, trims["high"], gain, centre)
        timing = timing_job.result()
        searches = {mode: pool.submit(middle_offset, mode, trims[mode], timing[mode]) for mode in TARGET}
        starts = pump_start_figures(pool, trims)
        overlaps = {mode: search.result()[1]["overlap"] for mode, search in searches.items()}
        figures = starts | {"lock_error_ps": locked.result() * 1e12}
    for mode in TARGET:
        print(f"{mode}_trim = {trims[mode]:d}")
    print(f"pfd_reset_min_ps = {min(overlaps.values()) * 1e12:.6g}")
    print(f"pfd_reset_max_ps = {max(overlaps.values()) * 1e12:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def pump_start_figures(pool, trims):
    """Standing swing idle and start periods of the pump at each trim in use, the worst of them.

    A start whose charge has not settled by the end of its run leaves the start
    rows without a figure, so they fail, and the bench's other rows stand."""
    used = sorted(set(trims.values()))
    idle = [pool.submit(idle_swing, trim) for trim in used]
    start = [pool.submit(start_figures, trim) for trim in used]
    figures = {"idle_swing_mv": max(job.result() for job in idle) * 1e3}
    try:
        periods = [job.result() for job in start]
    except pump.MeasureError as error:
        print(f"# pump start: {error}", file=sys.stderr)
        return figures
    return figures | {"start_periods": max(count for count, _ in periods),
                      "start_first_pct": min(share for _, share in periods) * 100}


def spur_figures(mode, code, gain, trim, result):
    """Spur of one mode and what it rests on: code, Kvco, trim and vtune ripple."""
    return {f"{mode}_dbc": pump.spur_dbc(gain, result["ripple"], REFERENCE),
            f"{mode}_ripple_mv": result["ripple"] * 1e3, f"{mode}_kvco_mhz_per_v": gain / 1e6,
            f"{mode}_code": code, f"{mode}_trim": trim}


def sample_main():
    """The one sampled row, spur_high_mismatch, needs the high-mode spur alone."""
    with ThreadPoolExecutor(WORKERS) as pool:
        code, gain, _ = oscillator_gains(pool, ("high",))["high"]
    trim = pump.choose_trim(gain, "high")
    _, result = middle_offset("high", trim, pin_timing()["high"])
    figures = spur_figures("high", code, gain, trim, result)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def point_name(mode, vtune):
    return f"{mode}_offset_{round(vtune * 100):03d}_ps"


def middle_offset(mode, trim, timing):
    """Zero-charge offset at LOCK_POINT in s, and the lock search's best run."""
    # The dwell run only places the search; a garbled one leaves the pins' guess,
    # and so does one whose operating point ngspice can't solve: at ff (-40 C) the
    # bandgap's HBT model returned NaN in the low-mode dwell deck's gmin and source
    # stepping, while the high-mode deck solved (CI run, 2026-12-23)
    try:
        start = sweep_run(mode, trim, LOCK_POINT, timing, timing[2])
    except (pump.MeasureError, sim.SimulationError) as error:
        print(f"# {mode}: dwell run at {LOCK_POINT} V: {error}; the search starts from the pins' guess",
              file=sys.stderr)
        start = timing[2]
    result = lock(mode, trim, timing, start)
    return lock_offset(result, trim), result


def detector_offsets(pool, trims, timing):
    """{mode: {vtune: zero-charge offset in s}} and {mode: lock search's best run}."""
    searches = {mode: pool.submit(middle_offset, mode, trims[mode], timing[mode]) for mode in TARGET}
    middle, locks = {}, {}
    for mode, search in searches.items():
        middle[mode], locks[mode] = search.result()
    ends = {(mode, vtune): pool.submit(sweep_run, mode, trims[mode], vtune, timing[mode], middle[mode])
            for mode in TARGET for vtune in SWEPT_POINTS}
    offsets = {mode: {LOCK_POINT: middle[mode]} for mode in TARGET}
    for (mode, vtune), run in ends.items():
        # A garbled or unsolved window-end point leaves the offset row without a figure, not the spur rows
        try:
            offsets[mode][vtune] = run.result()
        except (pump.MeasureError, sim.SimulationError) as error:
            print(f"# {mode} offset at {vtune} V: {error}", file=sys.stderr)
    return {mode: dict(sorted(points.items())) for mode, points in offsets.items()}, locks


def main():
    if sampled():
        sample_main()
        return
    if crossing_run():
        crossing_main()
        return
    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        timing_job = pool.submit(pin_timing)
        gains = oscillator_gains(pool)
        trims = {mode: pump.choose_trim(gains[mode][1], mode) for mode in TARGET}
        statics = pool.submit(static_figures, sorted(set(trims.values())))
        offsets, locks = detector_offsets(pool, trims, timing_job.result())
        mismatch, leakage = statics.result()
        figures |= pump_start_figures(pool, trims)

    for mode in TARGET:
        code, gain, _ = gains[mode]
        result = locks[mode]
        figures |= spur_figures(mode, code, gain, trims[mode], result)
        figures[f"{mode}_offset_ps"] = offsets[mode][LOCK_POINT] * 1e12
        for vtune, offset in offsets[mode].items():
            figures[point_name(mode, vtune)] = offset * 1e12
        figures[f"{mode}_vtune"] = result["vtune"]
        figures[f"{mode}_supply_ma"] = result["supply"] * 1e3
    if all(len(offsets[mode]) == len(OFFSET_POINTS) for mode in TARGET):
        worst = {mode: max(offsets[mode].values(), key=abs) for mode in TARGET}
        figures["offset_abs_ps"] = pump.offset_magnitude_ps(worst)
    figures["pfd_reset_min_ps"] = min(result["overlap"] for result in locks.values()) * 1e12
    figures["pfd_reset_max_ps"] = max(result["overlap"] for result in locks.values()) * 1e12
    figures["cp_mismatch_pct"] = mismatch
    figures["cp_leak_na"] = leakage * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError, pump.MeasureError, oscillator.OscillatorError,
            edges.LockMeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
