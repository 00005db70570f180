#!/usr/bin/env python3
# ============================================================================
# benches/loop.py   closed loop: settling run and ten cycles
# ============================================================================
import argparse
import json
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from regainclock import lock, oscillator, pump, sim, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REFERENCE_HZ    = 200e6
PERIOD          = 1 / REFERENCE_HZ
MODES           = {"high": {"ratio": 32, "hi": 1}, "low": {"ratio": 16, "hi": 0}}
WINDOW          = (0.35, 0.85)
VMID            = 0.60
FIT_POINTS      = (0.35, 0.475, 0.60, 0.725, 0.85)
INACTIVE_CODE   = 3

# Settling run, both modes, at most SETTLE_TIME. High mode locked within 20 ps
# at 337 to 447 ns at tt, but a 1.5 us high-mode run at ss locked inside its
# judged tail and read the failing 2500 ps (signoff sim, 2026-12-23); low mode
# locked at about 1.5 us at tt and 1.66 us at ss
# (doc/failures/loop-settling-slow-tail.md). The run stops in pieces of
# SETTLE_PIECE once lock lies two tails before its end.
SETTLE_TIME     = 2.5e-6
SETTLE_TAIL     = 0.5e-6
SETTLE_PIECE    = 0.25e-6
# Largest step of the settling run. Scratch runs of the high-mode settling deck at
# tt (2026-12-22) against a 20 ps step: 50 ps moved no phase error by more than
# 11.5 ps of the 1003 ps start and took 0.68 of the time, 100 ps 25 ps and 0.57,
# and the judged tail read 4.5 ps at both against 4.0 ps; the run's own truncation
# error sets most steps.
SETTLE_STEP     = 100e-12
START_ERROR     = 1e-9
RELEASE         = 0.5e-9
LOCK_BAND       = 20e-12

WARM_UP         = 30e-9
HOLD            = 30.2e-9
DIVIDER_RELEASE = 8e-9
OFFSET          = 50e-12
CYCLES          = 10
STEPS_A_CYCLE   = 50
EDGE            = 30e-12
KICK            = 1e-3
HOLD_OHMS       = 100
OPEN_OHMS       = 1e12
IN_LOCK         = 5e-4

SOURCE_OHMS     = 1000
LEVELS          = ROOT / "circuits" / "levels"
MODEL           = ROOT / "benches" / "osc_divider_model.sp"
SUPPLIES        = ("osc", "ana", "div", "dig", "drv")


# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------
def logical(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def internal_nodes(path, name):
    """Nodes of subcircuit `name` in `path` that are not its ports."""
    lines = logical(Path(path).read_text())
    start = next((k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise sim.SimulationError(f"{path} holds no subcircuit {name}")
    ports = [word.lower() for word in lines[start].split()[2:] if "=" not in word]
    nodes = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x":
            found = words[1:-1]
        elif kind == "m":
            found = words[1:5]
        elif kind in "rclbvieg":
            found = words[1:3]
        else:
            continue
        for node in found:
            node = node.lower()
            if node not in ports and node not in ("0", "gnd") and node not in nodes:
                nodes.append(node)
    return nodes


def filter_nodes():
    return internal_nodes(ROOT / "circuits" / "loop_filter.sp", "loop_filter")


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def bank_sources(mode, code, vdd):
    active, inactive = ("h", "l") if MODES[mode]["hi"] else ("l", "h")
    lines = []
    for prefix, value in ((active, code), (inactive, INACTIVE_CODE)):
        for bit, level in enumerate(code_bits(value)):
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {vdd * level:g}")
    return lines


def trim_sources(vdd, trim):
    return [f"Vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(pump.bits(trim))]


def largest_step(mode):
    """Largest time step of every run with the resonator. Trap integration runs an LC
    tank slow by about (2 pi / steps a cycle)^2 / 12, 0.13 % at 50, so the fit and the
    transistor runs share one step to share that error.

    Both keep ngspice's own truncation-error control: with trtol=14 in both,
    loop_high at tt read a ten-cycle correction of 73.24 % and a drift of -18.0 ps
    where the default read 69.23 % and -22.8 ps (signoff sim, 2026-12-23), a change
    of a few ps in figures that the rows judge to a few ps."""
    return PERIOD / MODES[mode]["ratio"] / STEPS_A_CYCLE


def tank_nodes(mode):
    """Winding of the selected resonance inside the oscillator level."""
    return ("s1", "s2") if MODES[mode]["hi"] else ("p1", "p2")


# ----------------------------------------------------------------------------
# Oscillator fit in the surroundings of the whole IP
# ----------------------------------------------------------------------------
# The oscillator is fitted on the bias block and behind the loop filter, as in
# the pll level. Ideal bias sources left the fit 0.46 % off the whole IP at ff,
# where the rppd reference gives more current, and an ideal vtune source hides
# the ripple at twice the carrier that the varactors put on vtune.
# The fit runs take the bias block's outputs from the operating point of the
# same deck (oscillator.operating_bias): an ideal source at that point is exact
# to about 10 ppm in frequency, and a source at a design value is not.
FIT_BIAS        = "Xbias en ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd 0 bias"
FIT_CURRENTS    = ("ib_core", "ib_sec", "ib_cml")
FIT_TAPS        = ("vmid", "vvar0", "vvar1", "vvar2", "vsec")

# Each varactor gate is AC-coupled to its winding through 1.5 pF and biased from
# its tap through 100 kohm, a time constant near 150 ns. When the oscillation
# starts, the winding's common mode falls (60.6 mV on the primary in low mode at
# tt, code 2, 0.554 V), the gates fall with it and then creep back to their taps
# for hundreds of nanoseconds: the low-mode frequency fell 2.8 MHz from 30 to
# 85 ns, 20 ps of phase over the ten cycles (doc/failures/loop-varactor-gate-start.md).
# The loop bench's fit and transistor runs therefore start each gate at its tap
# less the common-mode shift of its winding (.ic), which a run of the same deck
# without it measured, so the gates sit at their taps once the oscillation has
# built up. The gates' own capacitance is small beside the coupling capacitor,
# so the gate takes the winding's whole shift.
GATE_TAPS       = {f"xvar{winding}.g{side}{bit}": f"vvar{bit}"
                   for winding in "ps" for side in "ab" for bit in range(3)}
WINDINGS        = {"p": ("p1", "p2"), "s": ("s1", "s2")}


def gate_conditions(prefix, taps, shift, hold_taps=None):
    """.ic line that starts each varactor gate under prefix at its tap less its winding's
    common-mode shift {winding: V}, taps {tap: V}.

    hold_taps, the prefix of the tap nets where the bias block drives them, holds the
    taps at their own values as well: each tap's 0.8 Mohm and 20 pF filter would
    otherwise settle at the operating point between the string and the four gates
    held through 100 kohm, about 58 mV high, and keep that for tens of microseconds."""
    for winding in WINDINGS:
        if not np.isfinite(shift.get(winding, np.nan)):
            raise sim.SimulationError(f"no common-mode shift of winding {winding}: {shift}")
    held = [f"v({prefix}{gate})={taps[tap] - shift[gate[4]]:.6g}" for gate, tap in GATE_TAPS.items()]
    if hold_taps is not None:
        held += [f"v({hold_taps}{tap})={taps[tap]:.6g}" for tap in sorted(set(GATE_TAPS.values()))]
    return ".ic " + " ".join(held)


def common_mode_shift(time, wave, start):
    """{winding: V}, the winding's common mode over [start, end] less its value at the operating point."""
    if len(time) == 0 or time[0] != 0:
        raise waves.WaveformError("the run holds no operating point for the common mode")
    shift = {}
    for winding, (plus, minus) in WINDINGS.items():
        level = (wave[plus] + wave[minus]) / 2
        kept, window = oscillator._window(time, level, start)
        shift[winding] = float(np.trapezoid(window, kept) / (kept[-1] - kept[0]) - level[0])
    return shift


def oscillator_deck(mode, vdd, code, vtune, name, bias=None, probe=False, shift=None):
    """Fit deck on the bias block; probe passes its currents through sources; bias replaces it;
    shift starts the varactor gates where the oscillation leaves them (gate_conditions)."""
    setting = oscillator.MODES[mode]
    plus, minus = tank_nodes(mode)
    stop = setting["settle"] + setting["window"]
    step = largest_step(mode)
    if bias is not None:
        block = oscillator.stand_in(bias, FIT_CURRENTS, FIT_TAPS)
    else:
        block = oscillator.probe_currents(FIT_BIAS, FIT_CURRENTS) if probe else FIT_BIAS
    lines = [
        f'.include "{LEVELS / "oscillator.sp"}"',
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vhi hi 0 {vdd * MODES[mode]['hi']:g}",
        f"Vtune pump 0 {vtune:.6g}",
        "Vpreset preset 0 0",
        "Xlf pump vtune preset vmid 0 loop_filter",
        "Cw_vtune vtune 0 10f",
        *bank_sources(mode, code, vdd),
        block,
        "* The driver's tail filter bypassed, as through the product's run-up; it carries no DC",
        "Xosc bp bn vtune l0 l1 l2 h0 h1 h2 en 0 en hi ib_core ib_sec ib_cml vvar0 vvar1 vvar2 vsec vdd 0 oscillator",
        "* Diodes of the divider, pump and driver on their bias lines",
        "XLcml ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4",
        "XLcp  ib_cp  ib_cp  0 0 sg13_lv_nmos w=20u l=1u ng=2",
        "XLdrv ib_drv ib_drv 0 0 sg13_lv_nmos w=1u l=0.3u",
        f"Cbp bp 0 {oscillator.BUFFER_LOAD:g}",
        f"Cbn bn 0 {oscillator.BUFFER_LOAD:g}",
        f"Ikickp xosc.p2 xosc.p1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
        f"Ikicks xosc.s2 xosc.s1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
    ]
    if probe:
        return "\n".join(lines) + "\n"
    if shift is not None:
        lines.append(gate_conditions("xosc.", bias, shift))
    nodes = " ".join(f"v(xosc.{node})" for pair in WINDINGS.values() for node in pair)
    return "\n".join(lines + [
        sim.KLU,
        ".control",
        f"tran {step:.4g} {stop:g} 0 {step:.4g}",
        "set wr_singlescale",
        f"wrdata {name}.txt v(xosc.{plus},xosc.{minus}) {nodes}",
        ".endc",
    ])


def oscillator_point(mode, vdd, code, vtune, shift=None):
    """Frequency at one code and vtune, the windings' common-mode shift and the bias taps.

    shift, where given, starts the varactor gates where the oscillation leaves them."""
    setting = oscillator.MODES[mode]
    name = f"fit_{mode}_c{code}_v{vtune:.4f}" + ("_gates" if shift is not None else "")
    where = sim.folder()
    bias = oscillator.operating_bias(oscillator_deck(mode, vdd, code, vtune, name, probe=True), f"{name}_bias",
                                     where, FIT_CURRENTS, FIT_TAPS)
    sim.run(name, oscillator_deck(mode, vdd, code, vtune, name, bias=bias, shift=shift), where)
    names = ["tank"] + [node for pair in WINDINGS.values() for node in pair]
    time, wave = waves.read_wrdata(where / f"{name}.txt", names)
    start = time[-1] - setting["window"]
    return {"frequency": oscillator.settled_frequency(time, wave["tank"], start),
            "shift": common_mode_shift(time, wave, start), "taps": {tap: bias[tap] for tap in FIT_TAPS}}


def tuning_points(mode, vdd, pool, points, shift=None):
    """{(code, vtune): oscillator_point's result} over the given points, two at a time."""
    found = list(pool.map(lambda point: oscillator_point(mode, vdd, *point, shift=shift), points))
    for (code, vtune), value in zip(points, found):
        if not np.isfinite(value["frequency"]) or value["frequency"] <= 0:
            raise sim.SimulationError(f"oscillator gave {value['frequency']} Hz at code {code}, vtune {vtune}")
    return dict(zip(points, found))


def preset_code(mode, vdd, pool):
    """Bank code whose window centre is nearest N x 200 MHz, and that centre's run.

    The search runs start the varactor gates at their taps, so their frequencies lie
    above the settled ones by the gates' slow recovery; they choose the code alone."""
    target = MODES[mode]["ratio"] * REFERENCE_HZ
    centre, runs = {}, {}

    # Search until the nearest code and its neighbour toward the target are known,
    # from the pair that the committed fit of this corner points to
    wanted = sorted(oscillator.committed_codes(mode, target) or (3, 4))
    while wanted:
        found = tuning_points(mode, vdd, pool, [(code, VMID) for code in wanted])
        runs |= {code: value for (code, _), value in found.items()}
        centre |= {code: value["frequency"] for (code, _), value in found.items()}
        codes = sorted(centre)
        slope = (centre[codes[-1]] - centre[codes[0]]) / (codes[-1] - codes[0])
        if slope == 0:
            raise sim.SimulationError(f"bank codes do not move the frequency: {centre}")
        guess = int(np.clip(round(codes[0] + (target - centre[codes[0]]) / slope), 0, 7))
        nearest = min(centre, key=lambda code: abs(centre[code] - target))
        side = nearest + (1 if (target - centre[nearest]) / slope > 0 else -1)
        wanted = sorted(code for code in {guess, side} if 0 <= code <= 7 and code not in centre)
    for measured, value in sorted(centre.items()):
        print(f"# {mode} code {measured}: f({VMID:.3f} V) = {value / 1e9:.4f} GHz", file=sys.stderr)
    code = min(centre, key=lambda code: abs(centre[code] - target))
    return code, runs[code]


def near_side(centre, target):
    """Fit points on the side of VMID where the lock point lies, and the far end of the window."""
    below = [vtune for vtune in FIT_POINTS if vtune < VMID]
    above = [vtune for vtune in FIT_POINTS if vtune > VMID]
    return (below, [max(above)]) if centre > target else (above, [min(below)])


def fit_curve(vtunes, frequencies):
    """f(vtune) about VMID, lowest power first: cubic from four points on, quadratic from three."""
    if len(vtunes) < 3:
        raise sim.SimulationError(f"{len(vtunes)} tuning points, three at least are needed for the fit")
    degree = min(3, len(vtunes) - 1)
    fit = np.polyfit(np.asarray(vtunes) - VMID, frequencies, degree)[::-1]
    return np.concatenate([fit, np.zeros(3 - degree)])


def gain(fit, vtune):
    """Local Kvco of the fit in Hz/V."""
    return float(np.polynomial.polynomial.polyval(vtune - VMID, np.polynomial.polynomial.polyder(fit)))


def secant_gain(values, vtune):
    """Kvco between the two measured points nearest vtune, from {vtune: Hz}.

    A quadratic through three points is good for the lock point but not for the
    slope at the end of its span, where a lock point near VMID lies."""
    if len(values) < 2:
        raise sim.SimulationError("two tuning points at least are needed for a gain")
    low, high = sorted(sorted(values, key=lambda point: abs(point - vtune))[:2])
    return (values[high] - values[low]) / (high - low)


def lock_point(fit, target):
    """vtune where the fit meets the target, or the nearer end of the window."""
    grid = np.linspace(*WINDOW, 501)
    error = np.abs(np.polynomial.polynomial.polyval(grid - VMID, fit) - target)
    return float(grid[np.argmin(error)])


# ----------------------------------------------------------------------------
# Settling run, behavioural oscillator and divider
# ----------------------------------------------------------------------------
def vtune_load(vtune):
    """Capacitance of both windings' varactors on vtune at this corner, at `vtune`."""
    from model import measure as blocks

    return blocks.varactor_load_at(vtune, sim.folder())


def settling_bias(trim):
    """Pump reference current and vmid of the bias block at its operating point.

    In the settling deck the bias block only feeds the pump's reference and the
    filter's preset level, so the transient runs on sources at the block's
    operating point, as the fit runs do: its 68 devices were about a fifth of the
    deck's, and nothing in the run reads the block's own response."""
    from model import measure as blocks

    spur = blocks.bench_module("spur")
    return oscillator.operating_bias(spur.bias_probe_deck(trim), "settle_bias", sim.folder(), ("ib_cp",), ("vmid",))


def settling_run(mode, vdd, fit, trim, load):
    ratio = MODES[mode]["ratio"]
    bias = settling_bias(trim)
    if not bias["ib_cp"] < 0:
        raise sim.SimulationError(f"the bias block sources no pump reference at its operating point: {bias}")
    low, high = WINDOW
    slopes = (gain(fit, low), gain(fit, high))
    reference_delay = 0.25 * PERIOD + START_ERROR - EDGE / 2
    probes = ["v(ref_in)", "v(fb_in)", "v(vtune)", "v(cp_out)"] + [f"v(xlf.{node})" for node in filter_nodes()]
    body = "\n".join([
        f'.include "{MODEL}"',
        "Vana vdd_ana 0 {vdd}",
        "Vdig vdd_dig 0 {vdd}",
        "Vdiv vdd_div 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vpreset preset 0 PWL(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + EDGE:g} 0)",
        f"Vrst pfd_rst 0 PWL(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + EDGE:g} 0)",
        *trim_sources(vdd, trim),
        f"Vref ref_src 0 PULSE(0 {{vdd}} {reference_delay:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "* Bias block's pump reference and vmid at its operating point",
        f"Iib_cp vdd_ana ib_cp dc {-bias['ib_cp']:.9g}",
        f"Vvmid vmid 0 dc {bias['vmid']:.9g}",
        "Xpfd ref_in fb_in pfd_rst up upb dn dnb vdd_dig 0 pfd",
        "Xcp up upb dn dnb t0 t1 t2 en cp_out ib_cp vdd_ana 0 cp",
        "Xlf cp_out vtune preset vmid 0 loop_filter",
        f"Xmodel vtune fb_in vdd_div 0 osc_divider_model c0={fit[0]:.9g} c1={fit[1]:.9g} c2={fit[2]:.9g}"
        f" c3={fit[3]:.9g} vc={VMID} vlo={low} vhi={high} slo={slopes[0]:.9g} shi={slopes[1]:.9g}"
        f" ratio={ratio} fref={REFERENCE_HZ:g} phase=0.25 cload={load:.4g}",
        "Cw_ref ref_in 0 5f",
        "Cw_fb fb_in 0 5f",
        ".ic v(xmodel.excess)=0",
        # Trap stopped on a too-small time step in the detector's supply at ss.
        # No resonator is simulated in this run, so Gear's damping costs nothing.
        ".option method=gear",
        sim.KLU,
    ])
    # The run goes on in pieces and ends once the lock edge lies two judged tails
    # before its end, or at SETTLE_TIME: the error decays on toward the static
    # offset with the slow pole's 0.6 us (doc/failures/loop-settling-slow-tail.md),
    # so the judged tail starts a tail's length after lock.
    name, where = f"settle_{mode}", sim.folder()
    write = f"wrdata {name}.txt {' '.join(probes)}"
    session = Session(name, body, where)
    try:
        end = SETTLE_PIECE
        session.send("set wr_singlescale", f"stop when time = {end:g}", f"tran 10p {SETTLE_TIME:g} 0 {SETTLE_STEP:g}",
                     write)
        while end < SETTLE_TIME - SETTLE_STEP:
            if settling_figures(where, mode, vdd, quiet=True)["lock_time"] <= end - 2 * SETTLE_TAIL:
                break
            end = min(end + SETTLE_PIECE, SETTLE_TIME)
            session.send(f"stop when time = {end:g}", "resume", write)
    finally:
        session.close()
    figures = settling_figures(where, mode, vdd)
    print(f"# settling run ended at {figures['time'][-1] * 1e9:.0f} ns", file=sys.stderr)
    return figures


def settling_figures(where, mode, vdd, quiet=False):
    names = ["ref", "fb", "vtune", "cp_out"] + filter_nodes()
    time, wave = waves.read_wrdata(Path(where) / f"settle_{mode}.txt", names)
    reference = waves.crossings(time, wave["ref"], vdd / 2)
    feedback = waves.crossings(time, wave["fb"], vdd / 2)
    stop = float(time[-1])
    residual = lock.residual(reference, feedback, PERIOD, 0.0, stop, tail=SETTLE_TAIL / stop)
    settled = lock.lock_time(reference, feedback, PERIOD, LOCK_BAND)
    if settled > stop - SETTLE_TAIL:
        # The tail must lie after lock, or its largest error says nothing of the locked loop
        if not quiet:
            print(f"# settling run: lock at {settled * 1e9:.0f} ns, inside the judged tail", file=sys.stderr)
        residual = max(residual, PERIOD / 2)
    return {"residual": residual, "lock_time": settled, "time": time, "vtune": wave["vtune"],
            "final_vtune": float(wave["vtune"][-1]), "reference": reference, "feedback": feedback,
            "errors": lock.phase_errors(reference, feedback, PERIOD)}


# ----------------------------------------------------------------------------
# Ten reference cycles, every block as transistors
# ----------------------------------------------------------------------------
class Session:
    """ngspice on a pipe, so that a transient can stop, be read and go on."""

    def __init__(self, name, body, where, minutes=sim.HANG_MINUTES):
        self.where = Path(where)
        self.where.mkdir(parents=True, exist_ok=True)
        self.log = self.where / f"{name}.log"
        deck = self.where / f"{name}.sp"
        deck.write_text(f"* {name}\n.include \"{sim.header()}\"\n.include \"{sim.netlist()}\"\n{body}\n.end\n")
        self.text = []
        # A session is one of the bench's two longest runs, and holds its slot until it is closed
        self.slot = sim.Slot(first=True)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.where, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError:
            self.slot.release()
            raise
        self.timer = threading.Timer(minutes * 60, self.process.kill)
        self.timer.start()
        self.marks = 0

    def send(self, *commands):
        """Run commands and wait until ngspice has done them all."""
        self.marks += 1
        mark = f"done_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass
        for line in self.process.stdout:
            self.text.append(line)
            if line.strip() == mark:
                break
        else:
            self.text.append("Error: ngspice ended before the commands were done\n")
        self.check()

    def check(self):
        text = "".join(self.text)
        found = sim.ERROR.search(text)
        if found or self.process.poll() not in (None, 0):
            self.close()
            line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0] if found else "ngspice ended"
            raise sim.SimulationError(f"{self.log.with_suffix('.sp')} failed: {line.strip()}; see {self.log}")

    def close(self):
        """Quit ngspice, and write its log with its CPU seconds, as sim.run does, where
        the session is reaped here (not where it had already ended)."""
        self.timer.cancel()
        seconds = None
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except OSError:
                pass
            try:
                rest, _, seconds = sim.reap(self.process, minutes=1)
                self.text.append(rest or "")
            except ChildProcessError:
                pass
        self.slot.release()
        self.log.write_text("".join(self.text) + ("" if seconds is None else sim.cost_line(seconds)))


def transistor_deck(mode, vdd, code, trim, vtune, stop, gates):
    """Whole IP with every filter node at vtune, held there, and the reference following fb;
    gates = (taps, shift) starts the varactor gates as the fit runs do."""
    hi = MODES[mode]["hi"]
    nodes = ["vtune", "cp_out"] + [f"xlf.{node}" for node in filter_nodes()]
    return "\n".join([
        f'.include "{LEVELS / "oscillator.sp"}"',
        f'.include "{LEVELS / "divider.sp"}"',
        f'.include "{LEVELS / "pll.sp"}"',
        *[f"V{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES],
        "Ven en 0 {vdd}",
        f"Vhi hi 0 {vdd * hi:g}",
        "Vpreset preset 0 0",
        *bank_sources(mode, code, vdd),
        *trim_sources(vdd, trim),
        f"Vdivrst div_rst 0 PWL(0 {{vdd}} {DIVIDER_RELEASE:g} {{vdd}} {DIVIDER_RELEASE + EDGE:g} 0)",
        f"Vpfdrst pfd_rst 0 PWL(0 {{vdd}} {DIVIDER_RELEASE:g} {{vdd}} {DIVIDER_RELEASE + EDGE:g} 0)",
        "* Bench fixture: through the warm-up the reference pin follows the feedback",
        "* clock, so the detector and pump run as in lock; at the switch the copy",
        "* stops and the pulse source places the reference ahead of a feedback edge.",
        f"Vref ref_src ref_copy PULSE(0 0 {PERIOD / 4:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "Ecopy ref_copy 0 xpll.fb 0 1",
        f"Rref ref_src ref {SOURCE_OHMS}",
        "* The driver's tail filter bypassed through the warm-up, as through the product's",
        "* run-up, and opened for the ten cycles, as in lock",
        f"Vfast fast 0 PWL(0 {{vdd}} {WARM_UP:g} {{vdd}} {WARM_UP + EDGE:g} 0)",
        "Xpll ref l0 l1 l2 h0 h1 h2 hi t0 t1 t2 en en 0 fast en en en preset div_rst pfd_rst clk_p clk_n",
        "+ vdd_osc vdd_ana vdd_div vdd_dig vdd_drv 0 pll",
        "Rterm clk_p clk_n 100",
        "* Start-up kick on both windings, as on the oscillator bench",
        f"Ikickp xpll.xosc.p2 xpll.xosc.p1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
        f"Ikicks xpll.xosc.s2 xpll.xosc.s1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
        "* Bench fixture: the filter input held at vtune through the warm-up, as the",
        "* fit deck holds it, and opened at HOLD. Without it the varactors' charge at",
        "* full swing pulled vtune down by about 20 mV at start-up, and C1 recharged",
        "* it through R1 during the ten cycles, a frequency ramp that the loop did not make.",
        f"Vhold hold 0 {vtune:.6g}",
        f"Rhold hold xpll.cp_out {HOLD_OHMS:g}",
        ".ic " + " ".join(f"v(xpll.{node})={vtune:.6g}" for node in nodes),
        "* Varactor gates at their taps less the start-up common-mode shift of their",
        "* winding, which the fit runs measured (GATE_TAPS)",
        gate_conditions("xpll.xosc.", *gates, hold_taps="xpll."),
        sim.KLU,
    ])


def transistor_run(mode, vdd, code, trim, vtune, name, gates):
    """Warm-up in lock, then, if the feedback clock is in lock, ten cycles from a phase step.

    Through the warm-up the reference pin follows the feedback clock, so the detector
    and pump run as they do in lock, and the filter input is held at vtune. The run
    stops at HOLD, and again midway between two feedback edges; there the copy and the
    hold stop, the reference is placed OFFSET ahead of the next feedback edge, and the
    same transient goes on. Out of lock it ends at HOLD."""
    plus, minus = tank_nodes(mode)
    probes = ["v(ref)", "v(xpll.fb)", f"v(xpll.xosc.{plus},xpll.xosc.{minus})", "v(xpll.vtune)"]
    probes += [f"i(v{supply})" for supply in SUPPLIES]
    names = ["ref", "fb", "tank", "vtune"] + [f"i_{supply}" for supply in SUPPLIES]
    stop = HOLD + (CYCLES + 2.2) * PERIOD
    step = largest_step(mode)
    where = sim.folder()
    session = Session(name, transistor_deck(mode, vdd, code, trim, vtune, stop, gates), where)
    try:
        session.send("set wr_singlescale", f"stop when time = {HOLD:g}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     f"wrdata {name}_hold.txt {' '.join(probes)}")
        time, wave = waves.read_wrdata(where / f"{name}_hold.txt", names)
        pre = {"time": time, "wave": wave, "vtune": vtune}
        try:
            feedback = waves.crossings(time, wave["fb"], vdd / 2, "rise")
            # From the second feedback edge after the divider's release, where the
            # spacing is clean, to the hold: the period that the creep settles toward
            pre["period"] = lock.settled_period(feedback, DIVIDER_RELEASE + PERIOD, HOLD)
            # The pin lags its copy of fb as it lags the pulse source: both drive Rref
            pre["pin_lag"] = lock.pin_lag(feedback[feedback > DIVIDER_RELEASE],
                                          waves.crossings(time, wave["ref"], vdd / 2, "rise"), PERIOD)
            switch = lock.switch_point(feedback, HOLD, PERIOD)
        except lock.LockMeasureError as error:
            print(f"# pre-run: {error}", file=sys.stderr)
            return pre, None
        pre["offset"] = PERIOD / pre["period"] - 1
        print(f"# pre-run at {vtune:.4f} V: feedback {pre['offset'] * 100:+.4f} % from the reference",
              file=sys.stderr)
        if abs(pre["offset"]) > IN_LOCK:
            return pre, None

        # Ten cycles from the same warm-up
        delay = switch["target"] - OFFSET - pre["pin_lag"] - EDGE / 2
        end = min(switch["target"] + (CYCLES + 0.1) * PERIOD, stop)
        session.send(f"stop when time = {switch['time']:.6g}", "resume",
                     f"alter rhold = {OPEN_OHMS:g}", "alter @ecopy[gain] = 0",
                     f"alter @vref[pulse] = [ 0 {vdd:g} {delay:.6g} {EDGE:g} {EDGE:g} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g} ]",
                     f"stop when time = {end:.6g}", "resume", f"wrdata {name}.txt {' '.join(probes)}")
    finally:
        session.close()
    time, wave = waves.read_wrdata(where / f"{name}.txt", names)
    return pre, {"time": time, "wave": wave, "enable": switch["time"], "stop": end}


def supply_power(time, wave, vdd, start, stop):
    """Average power in mW of each supply over [start, stop]."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise waves.WaveformError(f"no samples between {start:g} and {stop:g} s for the supply power")
    length = time[span][-1] - time[span][0]
    return {supply: -np.trapezoid(wave[f"i_{supply}"][span], time[span]) / length * vdd * 1e3
            for supply in SUPPLIES}


def without_driver(power):
    return sum(value for supply, value in power.items() if supply != "drv")


def ten_cycles(mode, vdd, code, trim, fit, gates):
    """Transistor run from the fit's lock point; a second run from the corrected point if out of lock."""
    ratio = MODES[mode]["ratio"]
    vtune = lock_point(fit, ratio * REFERENCE_HZ)
    pre, run = transistor_run(mode, vdd, code, trim, vtune, f"cycles_{mode}", gates)
    power = supply_power(pre["time"], pre["wave"], vdd, WARM_UP / 2, HOLD)
    figures = {"count_errors": CYCLES, "correction_pct": 0.0, "free_run_pct": 100.0,
               "start_vtune": vtune, "power_mw": without_driver(power), "driver_mw": power["drv"],
               "prerun_period": pre.get("period", float("nan"))}
    if "offset" not in pre:
        return figures
    figures["free_run_pct"] = pre["offset"] * 100

    # The fit and the transistors need not agree exactly. Out of lock, every
    # filter node moves by one step to the transistors' own lock point.
    if run is None:
        vtune = float(np.clip(vtune - pre["offset"] * ratio * REFERENCE_HZ / gain(fit, vtune), *WINDOW))
        for path in sim.folder().glob(f"cycles_{mode}*"):
            path.rename(path.with_name(path.name.replace("cycles_", "freerun_")))
        pre, run = transistor_run(mode, vdd, code, trim, vtune, f"cycles_{mode}", gates)
        figures |= {"start_vtune": vtune, "prerun_period": pre.get("period", float("nan"))}
        if run is None:
            print("# pre-run from the corrected vtune is still out of lock", file=sys.stderr)
            return figures

    # Signed, from the pre-run whose drift is taken out of the ten cycles
    figures["free_run_offset_pct"] = pre["offset"] * 100

    time, wave, enable = run["time"], run["wave"], run["enable"]
    reference = waves.crossings(time, wave["ref"], vdd / 2)
    feedback = waves.crossings(time, wave["fb"], vdd / 2)
    tank = waves.crossings(time, wave["tank"], 0.0)
    reference = reference[reference > enable + EDGE]
    figures |= lock.ten_cycle_figures(reference, feedback, tank, ratio, PERIOD, pre["period"], CYCLES)

    # Supply power over the ten cycles
    first = reference[0] if reference.size else enable
    last = reference[CYCLES] if reference.size > CYCLES else run["stop"]
    power = supply_power(time, wave, vdd, first, last)
    figures["power_mw"] = without_driver(power)
    figures["driver_mw"] = power["drv"]
    return figures


# ----------------------------------------------------------------------------
# Model against both runs
# ----------------------------------------------------------------------------
def comparison_inputs(mode, code, trim, settle, cycles, vtunes, frequencies):
    """What the loop model needs to replay both runs, kept beside the run's other files."""
    start = settle["reference"][0]
    inputs = {
        "mode": mode, "code": code, "trim": trim,
        "tuning_vtune": [float(value) for value in vtunes],
        "tuning_hz": [float(value) for value in frequencies],
        "settle_start_vtune": float(np.interp(start, settle["time"], settle["vtune"])),
        "settle_errors_s": [float(value) for value in settle["errors"]],
        "prerun_period_s": float(cycles["prerun_period"]), "start_vtune": float(cycles["start_vtune"]),
        "cycle_errors_s": [float(value) for value in cycles.get("errors", [])],
    }
    (sim.folder() / f"comparison_{mode}.json").write_text(json.dumps(inputs, indent=1))
    return inputs


def model_parameters(mode, trim, vtunes, frequencies, load):
    """Loop model of this corner: detector, pump, filter and divider from their own runs,
    and the oscillator and its load on vtune as the settling run has them."""
    from model import measure as blocks
    from model.loop import Curve, Parameters

    where = sim.folder()
    # The trim in use alone: its own unit current and mismatch
    cells = blocks.pump_values(where, (trim,))
    offsets = blocks.detector_offsets(mode, trim, where)
    network = blocks.filter_values(where)
    delay = blocks.divider_delay(mode, where)
    curve = Curve(vtunes, frequencies)
    locked = float(np.clip(curve.vtune_at(MODES[mode]["ratio"] * REFERENCE_HZ), *WINDOW))
    for vtune, offset in offsets.items():
        print(f"# detector zero-charge offset at {vtune:.2f} V: {offset * 1e12:+.2f} ps", file=sys.stderr)
    return Parameters(mode=mode, ratio=MODES[mode]["ratio"], reference_hz=REFERENCE_HZ,
                      icp_a=cells["unit_a"] * (cells["base_units"] + trim),
                      mismatch=blocks.trim_mismatch(cells, trim),
                      reset_s=cells["reset_s"], leak_a=cells["leak_a"], **network, c_load=load,
                      kvco_hz_v=float(curve.kvco(locked)), divider_delay_s=delay, curve=curve,
                      zero_offset_s=blocks.offset_at(offsets, locked), zero_offsets=offsets)


def agreement(inputs, params):
    """agreement_pct of the loop model against both runs, with each part.

    The model starts from the run's own start: the settling run from its preset
    vtune and step, the ten cycles from the pre-run's feedback period. The
    settling run is judged in % of its initial step, the ten cycles in % of the
    correction that the transistors made by the last edge."""
    from model.loop import phase_errors

    settle = np.asarray(inputs["settle_errors_s"], float)
    if settle.size < 2 or not np.isfinite(settle[0]):
        raise lock.LockMeasureError("the settling run has no first phase error")
    valid = np.isfinite(settle)
    count = int(np.argmin(valid)) if not np.all(valid) else settle.size
    period = MODES[inputs["mode"]]["ratio"] / float(params.curve(inputs["settle_start_vtune"]))
    replay = phase_errors(params, settle[0], period, count - 1, inputs["settle_start_vtune"])
    settling = lock.disagreement_pct(replay, settle[:count], abs(settle[0]))
    if count < settle.size:
        settling = max(settling, 100.0)

    cycles = np.asarray(inputs["cycle_errors_s"], float)
    if cycles.size != CYCLES + 1:
        raise lock.LockMeasureError(f"the ten-cycle run gave {cycles.size} phase errors")
    replay = phase_errors(params, cycles[0], inputs["prerun_period_s"], CYCLES, inputs["start_vtune"])
    ten = lock.disagreement_pct(replay, cycles, abs(cycles[0] - cycles[-1]))
    return max(settling, ten), settling, ten


def at_start(inputs, params):
    """The parameters with the detector's zero-charge offset taken at the lock vtune
    that the pre-run found, where both comparisons start."""
    from dataclasses import replace

    from model import measure as blocks

    if not params.zero_offsets:
        return params
    offset = blocks.offset_at(params.zero_offsets, inputs["start_vtune"])
    print(f"# model zero-charge offset at {inputs['start_vtune']:.4f} V: {offset * 1e12:+.2f} ps", file=sys.stderr)
    return replace(params, zero_offset_s=offset)


def model_correction(inputs, params):
    """The model's own ten-cycle correction, from the transistors' start, drift taken out
    as it is from theirs."""
    from model.loop import phase_errors

    cycles = np.asarray(inputs["cycle_errors_s"], float)
    if cycles.size != CYCLES + 1 or not np.isfinite(cycles[0]):
        raise lock.LockMeasureError(f"the ten-cycle run gave no start for the model ({cycles.size} errors)")
    replay = phase_errors(params, cycles[0], inputs["prerun_period_s"], CYCLES, inputs["start_vtune"])
    return lock.loop_correction(replay[:CYCLES + 1], inputs["prerun_period_s"], PERIOD)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(path, mode, settle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, errors = settle["reference"], settle["errors"]
    stop = settle["time"][-1]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 3.6), sharex=True, dpi=110)
    upper.plot(reference * 1e6, errors * 1e12, ".", markersize=2)
    upper.axvspan((stop - SETTLE_TAIL) * 1e6, stop * 1e6, color="0.9", zorder=0)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"{mode} mode settling, behavioural oscillator and divider", fontsize=9)
    upper.grid(alpha=0.3)
    lower.plot(settle["time"] * 1e6, settle["vtune"], linewidth=0.8)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--plot", metavar="PATH", help="draw the settling run")
    parser.add_argument("--from", dest="source", metavar="FOLDER",
                        help="plot the settling run already in FOLDER and simulate nothing")
    options = parser.parse_args()
    mode, vdd = options.mode, sim.vdd()
    if options.source:
        if not options.plot:
            parser.error("--from needs --plot")
        plot(options.plot, mode, settling_figures(options.source, mode, vdd))
        return
    sim.header()
    sim.netlist()

    # At most two simulations at once. In lock every filter node sits at vtune,
    # so the transistor run needs nothing from the settling run. It starts as
    # soon as three points near the lock point are known, and the rest of the
    # curve and the settling run go beside it.
    target = MODES[mode]["ratio"] * REFERENCE_HZ
    with ThreadPoolExecutor(max_workers=2) as pool:
        code, search = preset_code(mode, vdd, pool)
        # Every fit point and the transistor run start the varactor gates where the
        # search run's oscillation left them (GATE_TAPS)
        shift = search["shift"]
        centre = oscillator_point(mode, vdd, code, VMID, shift)
        gates = (centre["taps"], shift)
        print(f"# {mode} code {code}: common-mode shift at start-up "
              + ", ".join(f"{winding} {value * 1e3:+.1f} mV" for winding, value in shift.items())
              + f"; f({VMID:.3f} V) {search['frequency'] / 1e9:.4f} GHz with the gates at their taps,"
              f" {centre['frequency'] / 1e9:.4f} GHz with them shifted", file=sys.stderr)
        near, far = near_side(centre["frequency"], target)
        values = {VMID: centre["frequency"]}
        values |= {vtune: value["frequency"] for (_, vtune), value in
                   tuning_points(mode, vdd, pool, [(code, v) for v in near], shift).items()}
        local = fit_curve(list(values), list(values.values()))
        trim = pump.choose_trim(secant_gain(values, lock_point(local, target)), mode)
        cycles_job = pool.submit(ten_cycles, mode, vdd, code, trim, local, gates)
        values |= {vtune: value["frequency"] for (_, vtune), value in
                   tuning_points(mode, vdd, pool, [(code, v) for v in far], shift).items()}
        vtunes = np.array(sorted(values))
        frequencies = np.array([values[vtune] for vtune in vtunes])
        for vtune, value in zip(vtunes, frequencies):
            print(f"# {mode} code {code}: f({vtune:.3f} V) = {value / 1e9:.4f} GHz", file=sys.stderr)
        fit = fit_curve(vtunes, frequencies)
        load = vtune_load(lock_point(fit, target))
        settle = settling_run(mode, vdd, fit, trim, load)

        # Model blocks in the slot that the settling run leaves free
        try:
            parameters = model_parameters(mode, trim, vtunes, frequencies, load)
        except (RuntimeError, ValueError, KeyError, TypeError, ImportError, OSError) as error:
            print(f"# loop model: {error}", file=sys.stderr)
            parameters = None
        cycles = cycles_job.result()
    if options.plot:
        plot(options.plot, mode, settle)
    inputs = comparison_inputs(mode, code, trim, settle, cycles, vtunes, frequencies)
    found, started = {}, None
    if parameters is not None:
        try:
            started = at_start(inputs, parameters)
        except (RuntimeError, ValueError, KeyError, TypeError) as error:
            print(f"# model offset: {error}", file=sys.stderr)
    for name, compare in (("comparison", agreement), ("correction", model_correction)):
        if started is None:
            break
        try:
            found[name] = compare(inputs, started)
        except (RuntimeError, ValueError, KeyError, TypeError) as error:
            print(f"# model {name}: {error}", file=sys.stderr)
    share, own = found.get("comparison"), found.get("correction")

    for key in ("first_error", "last_error", "loop_errors", "counts"):
        if key in cycles:
            print(f"# ten cycles {key}: {cycles[key]}", file=sys.stderr)
    figures = {
        "preset_code":      (code, "d"),
        "trim":             (trim, "d"),
        "settled_vtune":    (settle["final_vtune"], ".4f"),
        "residual_ps":      (settle["residual"] * 1e12, ".2f"),
        "free_run_pct":     (abs(cycles["free_run_pct"]), ".4f"),
        "start_vtune":      (cycles["start_vtune"], ".4f"),
        "count_errors":     (cycles["count_errors"], "d"),
        "correction_pct":   (cycles["correction_pct"], ".2f"),
        "power_mw":         (cycles["power_mw"], ".3f"),
        "driver_mw":        (cycles["driver_mw"], ".3f"),
    }
    if "free_run_offset_pct" in cycles:
        figures["free_run_offset_pct"] = (cycles["free_run_offset_pct"], ".4f")
    if "drift_s" in cycles:
        figures["drift_ps"] = (cycles["drift_s"] * 1e12, ".2f")
    if own is not None:
        figures["model_correction_pct"] = (own, ".2f")
    if np.isfinite(settle["lock_time"]):
        figures["lock_time_ns"] = (settle["lock_time"] * 1e9, ".1f")
    if share is not None:
        figures["agreement_pct"] = (share[0], ".2f")
        figures["settle_agreement_pct"] = (share[1], ".2f")
        figures["cycle_agreement_pct"] = (share[2], ".2f")
    for name, (value, form) in figures.items():
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, ImportError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
