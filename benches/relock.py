#!/usr/bin/env python3
# ============================================================================
# benches/relock.py   standby droop, wake on transistors and relock
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model import relock as relock_model  # noqa: E402
from model.loop import RATIOS, ModelError  # noqa: E402
from regainclock import oscillator, sim, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REFERENCE_HZ = 200e6
PERIOD       = 1 / REFERENCE_HZ
HOLD         = 100e-6
HIGH_BIT     = {"high": 1, "low": 0}
SUPPLIES     = ("osc", "ana", "div", "dig", "drv")
LEVELS       = ROOT / "circuits" / "levels"
WRAPPER      = ROOT / "benches" / "relock_logic.sv"
SEQUENCER    = ROOT / "rtl" / "sequencer.sv"
WINDINGS     = {"p": ("p1", "p2"), "s": ("s1", "s2")}
GATES        = [f"xosc.xvar{winding}.g{side}{bit}" for winding in WINDINGS for side in "ab" for bit in range(3)]

# Reference source, edges at FIRST_EDGE + k PERIOD, and the logic's schedule
SOURCE_OHMS  = 1000
EDGE         = 30e-12
FIRST_EDGE   = 2.5e-9
PRESET_EDGES = 2
WRITE_EDGE   = 3
AFTER        = 3

# Bridges. The logic's outputs change one flop delay after its clock edge and
# reach the blocks with a gate's edge; the inputs are sampled at vdd/2.
LOGIC_DELAY  = 150e-12
OUTPUT_EDGE  = 50e-12
INPUT_DELAY  = 1e-12
LOGIC_PORTS  = ("en_bias", "en_osc", "gate_set", "drv_fast", "en_div", "en_cp", "en_drv", "preset", "div_rst", "pfd_rst", "hi",
                "h0", "h1", "h2", "l0", "l1", "l2")

# The bridges give every logic output low at the operating point. The wrapper
# sends each line as its change from its level there, and a line that stands
# high passes an inverting bridge. The operating point is that of the core
# running in lock, with the filters, pump and divider as in standby: the
# varactor gates then carry the charge that a lock leaves on their coupling
# capacitors, which drv_fast holds while the core is off, and the wrapper's
# preset stops the core as the standby write would. The operating point has
# no oscillation, and the primary's common mode sits 0.02 V above that of the
# running low mode (0.52 against 0.51 V at tt), a small part of the 0.43 V step
# that the held charge cancels. With the bias enable low, the block started
# from off and its start-up made every time step of the run short; with the
# codes and resets low, the banks' switching at the start kicked the varactor
# gates 86 mV below their taps.
def running_levels(mode, code):
    """{port: level} of every logic output at the operating point: the core on, the rest in standby."""
    held = {"h": code if HIGH_BIT[mode] else 3, "l": 3 if HIGH_BIT[mode] else code}
    levels = {"en_bias": 1, "en_osc": 1, "gate_set": 0, "drv_fast": 0, "en_div": 0, "en_cp": 0, "en_drv": 0,
              "preset": 0, "div_rst": 1, "pfd_rst": 1, "hi": HIGH_BIT[mode]}
    return levels | {f"{bank}{bit}": (held[bank] >> bit) & 1 for bank in "hl" for bit in range(3)}

# Noiseless tanks stay at rest, so each winding gets a 100 ps current kick
# once the core is enabled, as on the oscillator bench
KICK         = 1e-3
KICK_LEAD    = 0.5e-9

# Largest step, in the oscillator bench's steps. While the core is off nothing
# moves, and a step capped at the oscillator bench's 3 ps made the first 55 ns
# of a high-mode run cost 113 CPU-seconds (tt); once the tank runs, the
# truncation error sets steps near 2 ps, as in the model bench's frequency
# points. Ten steps let the low-mode run at ss stop on a too-small step as
# the oscillation built up, and two (12 ps) the low-mode run at ff (model
# bench, 2026-12-24), so both modes cap the step at 6 ps.
LARGEST_STEPS = {"high": 2, "low": 1}

# XSPICE devices make ngspice cut trtol to 1 unless xtrtol is set: the
# high-mode wake run then took 0.94 ps steps and 549 CPU-seconds at tt. The
# model bench's frequency points run at the default of 7 without them.
TRTOL = 7

# Frequency at the end of the wake run, over the last FREQUENCY_WINDOW
FREQUENCY_WINDOW = 10e-9
SPACING_LIMIT    = 0.1


class RelockError(ModelError):
    """A relock that can't be judged; figures holds what was measured before it."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def parse_seconds(text):
    """Seconds of a time such as 100us, 2.5e-6 or 1ms."""
    found = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*(s|ms|us|ns)?\s*", str(text))
    if not found:
        raise RelockError(f"{text!r} is not a time")
    value = float(found.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, None: 1}[found.group(2)]
    if not value > 0:
        raise RelockError(f"the hold must be positive, not {text!r}")
    return value


def sequencer_cycles(mode, source=SEQUENCER):
    """HOLD_CYCLES and the mode's run-up cycles of the sequencer, the wake's core-off and run-up times."""
    try:
        cycles = oscillator.sequencer_cycles(mode, source)
    except ValueError as error:
        raise RelockError(str(error)) from None
    return cycles["HOLD"], cycles["RUN"]


def schedule(hold_cycles, run_cycles):
    """Reference edge indices of the write, the core enable, the detector release, the
    divider release and the first comparison, and the run's stop time.

    The register takes the write at WRITE_EDGE, the sequencer leaves STANDBY at the
    next edge, holds the core off for hold_cycles and runs it up for run_cycles, then
    releases the detector, and the divider one edge later. The divider's first fb edge
    follows its release within about 1 ns, so the detector first compares the edge
    that releases the divider."""
    enable = WRITE_EDGE + 1 + hold_cycles
    detector = enable + run_cycles
    release = detector + 1
    return {"write": WRITE_EDGE, "enable": enable, "detector": detector, "release": release,
            "compared": release, "stop": FIRST_EDGE + (release + AFTER + 1.5) * PERIOD}


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


# ----------------------------------------------------------------------------
# Standby: the whole IP with the bias alone on
# ----------------------------------------------------------------------------
def droop_deck(mode, code, trim, vtune, hold, name):
    loop = measure.bench_module("loop")
    vdd = sim.vdd()
    nodes = ["vtune", "cp_out"] + [f"xlf.{node}" for node in loop.filter_nodes()]
    probes = (["v(xpll.vtune)"] + [f"v(xpll.{gate})" for gate in GATES]
              + [f"i(v{supply})" for supply in SUPPLIES])
    return "\n".join([
        f'.include "{LEVELS / "oscillator.sp"}"',
        f'.include "{LEVELS / "divider.sp"}"',
        f'.include "{LEVELS / "pll.sp"}"',
        *[f"V{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES],
        "Ven en 0 {vdd}",
        "Voff off 0 0",
        f"Vhi hi 0 {vdd * HIGH_BIT[mode]:g}",
        *loop.bank_sources(mode, code, vdd),
        *loop.trim_sources(vdd, trim),
        "Vpreset preset 0 0",
        "Vdivrst div_rst 0 {vdd}",
        "Vpfdrst pfd_rst 0 {vdd}",
        "Vref ref_src 0 0",
        f"Rref ref_src ref {SOURCE_OHMS}",
        "* Standby as the logic leaves it: bias on, oscillator, dividers, pump and driver off,",
        "* the varactor gates held",
        "Xpll ref l0 l1 l2 h0 h1 h2 hi t0 t1 t2 en off off en off off off preset div_rst pfd_rst clk_p clk_n",
        "+ vdd_osc vdd_ana vdd_div vdd_dig vdd_drv 0 pll",
        "Rterm clk_p clk_n 100",
        ".ic " + " ".join(f"v(xpll.{node})={vtune:.6g}" for node in nodes),
        ".control",
        "set wr_singlescale",
        f"tran {hold / 100:.4g} {hold:.4g} 0 {hold / 50:.4g}",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])


def droop_figures(time, wave):
    """vtune's change, the worst gate line's change (V) and the supply current (A) at the end."""
    if time[-1] <= time[0]:
        raise RelockError("the standby run spans no time")
    gates = {gate: float(wave[gate][-1] - wave[gate][0]) for gate in GATES}
    worst = max(gates, key=lambda gate: abs(gates[gate]))
    current = -sum(float(wave[f"i_{supply}"][-1]) for supply in SUPPLIES)
    if not current > 0:
        raise RelockError(f"the standby run draws no supply current ({current:g} A)")
    return {"droop": float(wave["vtune"][-1] - wave["vtune"][0]), "gate_droop": gates[worst],
            "gate": worst, "current": current}


def standby_run(mode, code, trim, vtune, hold, where):
    name = f"relock_standby_{mode}"
    # Asks for a slot as the wake run does, since the wake run waits for it
    sim.run(name, droop_deck(mode, code, trim, vtune, hold, name), where, first=True)
    names = ["vtune"] + GATES + [f"i_{supply}" for supply in SUPPLIES]
    time, wave = waves.read_wrdata(where / f"{name}.txt", names)
    if abs(time[-1] - hold) > 1e-3 * hold:
        raise RelockError(f"the standby run ended at {time[-1]:g} s, not after the hold of {hold:g} s")
    return droop_figures(time, wave)


# ----------------------------------------------------------------------------
# Wake: oscillator and divider levels with the logic through d_cosim
# ----------------------------------------------------------------------------
def compile_logic(mode, code, where):
    """The wrapper and the product logic built for Icarus, as the d_cosim image."""
    image = where / f"relock_logic_{mode}.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "cells.v")]
    command = ["iverilog", "-g2012", "-o", str(image), "-I", str(ROOT / "rtl"), "-s", "relock_logic",
               f"-Prelock_logic.HIGH={HIGH_BIT[mode]}", f"-Prelock_logic.CODE={code}",
               f"-Prelock_logic.PRESET_EDGES={PRESET_EDGES}", *sources, str(WRAPPER)]
    done = subprocess.run(command, cwd=where, capture_output=True, text=True)
    (where / f"relock_logic_{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RelockError(f"iverilog failed on the relock wrapper: {done.stderr.strip()[:400]}")
    return image


def wake_deck(mode, code, vtune, name, image, times):
    loop = measure.bench_module("loop")
    vdd = sim.vdd()
    plus, minus = WINDINGS["s" if HIGH_BIT[mode] else "p"]
    step = oscillator.MODES[mode]["step"]
    write_from, write_to = edge_time(times["write"]) - PERIOD / 2, edge_time(times["write"]) + PERIOD / 2
    kick = edge_time(times["enable"]) + KICK_LEAD
    nodes = ["vtune", "cp_out"] + [f"xlf.{node}" for node in loop.filter_nodes()]
    levels = running_levels(mode, code)
    bridges = [f"Aout_{port} [d_{port}] [{port}] logic_{'high' if levels[port] else 'low'}" for port in LOGIC_PORTS]
    digital = " ".join(f"d_{port}" for port in LOGIC_PORTS)
    probes = ["v(ref)", "v(fb)", f"v(xosc.{plus},xosc.{minus})", "v(vtune)", "v(write)", "v(up)", "v(dn)"]
    probes += [f"v({port})" for port in ("en_osc", "div_rst", "pfd_rst", "preset")]
    probes += ["v(vvar0)", "v(vvar1)", "v(vvar2)", "v(xosc.p1)", "v(xosc.p2)", "v(xosc.s1)", "v(xosc.s2)",
               "v(xosc.xvarp.ga0)", "v(xosc.xvars.ga0)"]
    return "\n".join([
        f'.include "{LEVELS / "oscillator.sp"}"',
        f'.include "{LEVELS / "divider.sp"}"',
        *[f"V{supply} vdd_{supply} 0 {{vdd}}" for supply in SUPPLIES],
        f"Vref ref_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"Rref ref_src ref {SOURCE_OHMS}",
        f"Vwrite write 0 PWL(0 0 {write_from:.6g} 0 {write_from + EDGE:.6g} {vdd:g} {write_to:.6g} {vdd:g}"
        f" {write_to + EDGE:.6g} 0)",
        "* Blocks as the pll level connects them; the pump is left out, because the",
        "* loop model takes over at the first comparison, and vtune floats on the filter",
        "Xbias en_bias ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd_ana 0 bias",
        "Xosc bp bn vtune l0 l1 l2 h0 h1 h2 en_osc gate_set drv_fast hi ib_core ib_sec ib_cml vvar0 vvar1 vvar2 vsec",
        "+ vdd_osc 0 oscillator",
        "Xdiv bp bn fb div_rst hi en_div ib_cml vdd_div 0 divider",
        "Xpfd ref fb pfd_rst up upb dn dnb vdd_dig 0 pfd",
        "Xlf cp_out vtune preset vmid 0 loop_filter",
        "Xdrv bp bn clk_p clk_n en_drv ib_drv vdd_drv 0 cml_driver",
        "Rterm clk_p clk_n 100",
        "* The pump's reference diode on its bias line, and its input gates",
        "XLcp ib_cp ib_cp 0 0 sg13_lv_nmos w=20u l=1u ng=2",
        "Cin_up up 0 10f",
        "Cin_dn dn 0 10f",
        "* Wire estimates of the pll level",
        "Cw_bp bp 0 12f", "Cw_bn bn 0 12f", "Cw_fb fb 0 5f", "Cw_ref ref 0 5f",
        "Cw_up up 0 3f", "Cw_upb upb 0 3f", "Cw_dn dn 0 3f", "Cw_dnb dnb 0 3f",
        "Cw_cp cp_out 0 5f", "Cw_vtune vtune 0 10f", "Cw_vmid vmid 0 5f",
        "* Start-up kick on both windings once the core is enabled",
        f"Ikickp xosc.p2 xosc.p1 PWL(0 0 {kick:.6g} 0 {kick + 20e-12:.6g} {KICK:g} {kick + 120e-12:.6g} {KICK:g}"
        f" {kick + 140e-12:.6g} 0)",
        f"Ikicks xosc.s2 xosc.s1 PWL(0 0 {kick:.6g} 0 {kick + 20e-12:.6g} {KICK:g} {kick + 120e-12:.6g} {KICK:g}"
        f" {kick + 140e-12:.6g} 0)",
        "* Logic: the product RTL in its bench wrapper, every bridge delay set",
        "Ainputs [ref fb up dn write] [d_ref d_fb d_up d_dn d_write] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={INPUT_DELAY:g}"
        f" fall_delay={INPUT_DELAY:g}",
        f"Alogic [d_ref d_fb d_up d_dn d_write] [{digital}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image.name}"] delay={LOGIC_DELAY:g}',
        *bridges,
        f".model logic_low dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15"
        f" t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        f".model logic_high dac_bridge out_low={vdd:g} out_high=0 out_undef={vdd / 2:g} input_load=1e-15"
        f" t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        "* Filter at the drooped vtune",
        ".ic " + " ".join(f"v({node})={vtune:.6g}" for node in nodes),
        sim.KLU,
        ".control",
        "set wr_singlescale",
        f"set xtrtol={TRTOL}",
        f"tran {step:g} {times['stop']:.6g} 0 {LARGEST_STEPS[mode] * step:g}",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])


WAKE_NAMES = ["ref", "fb", "tank", "vtune", "write", "up", "dn", "en_osc", "div_rst", "pfd_rst", "preset",
              "vvar0", "vvar1", "vvar2", "p1", "p2", "s1", "s2", "gate_p", "gate_s"]


def first_after(edges, time, name):
    later = edges[edges > time]
    if later.size == 0:
        raise RelockError(f"no {name} after {time * 1e9:.2f} ns")
    return float(later[0])


def wake_figures(time, wave, vdd, ratio, period=PERIOD, after=AFTER, window=FREQUENCY_WINDOW):
    """Times and start of the loop after a wake, from the wake run's record.

    The register takes the write at the reference edge where write is high. The
    detector's first comparison is the first reference edge against the first fb
    edge after its reset and the divider's are released."""
    level = vdd / 2
    reference = waves.crossings(time, wave["ref"], level, "rise")
    written = reference[np.interp(reference, time, wave["write"]) > level]
    if written.size == 0:
        raise RelockError("no reference edge took the register write")
    write = float(written[0])
    if np.any(wave["preset"][time > write] > level):
        raise RelockError("the wake preset the filter")
    enable = first_after(waves.crossings(time, wave["en_osc"], level, "rise"), write, "core enable")
    release = first_after(waves.crossings(time, wave["div_rst"], level, "fall"), write, "divider release")
    detector = first_after(waves.crossings(time, wave["pfd_rst"], level, "fall"), write, "detector release")
    compared = first_after(reference, detector, "reference edge after the detector's release")
    feedback = waves.crossings(time, wave["fb"], level, "rise")
    feedback = feedback[feedback > max(release, detector)]
    if feedback.size < after + 1:
        raise RelockError(f"{feedback.size} fb edges after the divider release, {after + 1} needed")
    spacing = np.diff(feedback[:after + 1])
    if np.any(np.abs(spacing / period - 1) > SPACING_LIMIT):
        raise RelockError(f"fb edges after the release are {spacing * 1e9} ns apart")
    error = float(feedback[0] - compared)

    tank = waves.crossings(time, wave["tank"], 0.0, "rise")
    late = tank[tank >= time[-1] - window]
    if late.size < 20:
        raise RelockError(f"{late.size} oscillator cycles in the last {window * 1e9:g} ns")
    early = tank[(tank >= compared - window) & (tank <= compared)]
    return {"write": write, "enable": enable, "release": release, "compared": compared,
            "feedback": float(feedback[0]), "error": error, "wake": float(feedback[0] - write),
            "to_reference": compared - write,
            "frequency": (late.size - 1) / (late[-1] - late[0]),
            "frequency_at_compare": (early.size - 1) / (early[-1] - early[0]) if early.size > 2 else float("nan"),
            "vtune_at_compare": float(np.interp(compared, time, wave["vtune"])),
            "spacing": spacing.tolist(), "ratio": ratio}


def wake_run(mode, code, vtune, where):
    name = f"relock_wake_{mode}"
    image = compile_logic(mode, code, where)
    times = schedule(*sequencer_cycles(mode))
    sim.run(name, wake_deck(mode, code, vtune, name, image, times), where, first=True)
    time, wave = waves.read_wrdata(where / f"{name}.txt", WAKE_NAMES)
    if time[-1] < times["stop"] * 0.999:
        raise RelockError(f"the wake run ended at {time[-1] * 1e9:.1f} ns")
    found = wake_figures(time, wave, sim.vdd(), RATIOS[mode])
    kick = edge_time(times["enable"]) + KICK_LEAD
    if not 0 < kick - found["enable"] < 1e-9:
        raise RelockError(f"the core was enabled at {found['enable'] * 1e9:.2f} ns, the kick placed at "
                          f"{kick * 1e9:.2f} ns")
    return found


# ----------------------------------------------------------------------------
# Relock on the loop model
# ----------------------------------------------------------------------------
def relock_time(fit, mode, code, trim, vtune, wake):
    """Register write to the settled edge: the wake run up to its first comparison, then the
    loop model from that comparison with the wake's error and frequency at vtune."""
    if not abs(wake["error"]) < PERIOD / 2:
        raise RelockError(f"{mode}: the detector's first comparison is {wake['error'] * 1e9:+.3f} ns, past half a "
                          "reference period, so the loop model can't start from it")
    params = measure.parameters(fit, mode, code, trim, vtune)
    settle, run = relock_model.relock(params, wake["error"], wake["frequency"], vtune)
    return wake["to_reference"] + settle, run


def wake_phase(mode, code, trim, vtune, hold, where):
    """The transistor runs of one mode's relock, (standby, wake): they need the lock
    point alone, so the model bench starts them before the rest of its fit is done."""
    standby = standby_run(mode, code, trim, vtune, hold, where)
    return standby, wake_run(mode, code, vtune + standby["droop"], where)


def mode_figures(fit, mode, code, trim, vtune, hold, where, runs=None):
    """One mode's relock figures, from its wake_phase runs, made here unless given."""
    standby, wake = runs if runs is not None else wake_phase(mode, code, trim, vtune, hold, where)
    drooped = vtune + standby["droop"]
    target = RATIOS[mode] * REFERENCE_HZ
    print(f"# {mode} code {code} trim {trim}: lock vtune {vtune:.4f} V, after {hold * 1e6:g} us "
          f"{drooped:.4f} V; core enabled {(wake['enable'] - wake['write']) * 1e9:.2f} ns, divider released "
          f"{(wake['release'] - wake['write']) * 1e9:.2f} ns after the write; fb edges "
          f"{' '.join(f'{value * 1e9:.4f}' for value in wake['spacing'])} ns apart; "
          f"{(wake['frequency_at_compare'] / target - 1) * 100:+.4f} % at the first comparison, "
          f"{(wake['frequency'] / target - 1) * 100:+.4f} % at the end", file=sys.stderr)
    print(f"# {mode} standby: vtune {standby['droop'] * 1e3:+.4f} mV, worst gate line {standby['gate']} "
          f"{standby['gate_droop'] * 1e3:+.4f} mV, {standby['current'] * 1e6:.2f} uA; wake "
          f"{wake['wake'] * 1e9:.2f} ns to the first compared fb edge, {wake['error'] * 1e12:+.1f} ps from its "
          "reference edge", file=sys.stderr)
    found = {f"{mode}_standby_droop_mv": standby["droop"] * 1e3,
             f"{mode}_standby_gate_droop_mv": standby["gate_droop"] * 1e3,
             f"{mode}_standby_current_ua": standby["current"] * 1e6,
             f"{mode}_wake_ns": wake["wake"] * 1e9,
             f"{mode}_wake_error_ps": wake["error"] * 1e12,
             f"{mode}_wake_offset_pct": (wake["frequency"] / target - 1) * 100}
    try:
        total, run = relock_time(fit, mode, code, trim, drooped, wake)
    except ModelError as error:
        raise RelockError(str(error), found) from None
    first = " ".join(f"{value * 1e12:.1f}" for value in run["errors"][:8])
    print(f"# {mode} model from the first comparison: {first} ps", file=sys.stderr)
    return found | {f"relock_{mode}_us": total * 1e6}


def worst_signed(values):
    return max(values, key=abs)


def figures(fit, table, points, hold=HOLD, where=None, runs=None):
    """Relock figures of both modes, with points {mode: (code, lock vtune)}. The two modes
    run side by side, one ngspice run each, so that the wake runs, the longest of the
    model bench, don't follow one another; runs {mode: future of wake_phase} are runs
    already started at these points."""
    where = Path(where or sim.folder()).resolve()
    where.mkdir(parents=True, exist_ok=True)
    found, failures = {}, []

    def one(mode):
        code, vtune = points[mode]
        if runs is None:
            return mode_figures(fit, mode, code, table[mode][code], vtune, hold, where)
        return mode_figures(fit, mode, code, table[mode][code], vtune, hold, where, runs=runs[mode].result())

    with ThreadPoolExecutor(len(RATIOS)) as pool:
        results = {mode: pool.submit(one, mode) for mode in RATIOS}
    for mode, run in results.items():
        try:
            found |= run.result()
        except RelockError as error:
            found |= error.figures
            failures.append(str(error))
    if failures:
        raise RelockError("; ".join(failures), found)
    found["standby_droop_mv"] = worst_signed([found[f"{mode}_standby_droop_mv"] for mode in RATIOS])
    found["standby_gate_droop_mv"] = worst_signed([found[f"{mode}_standby_gate_droop_mv"] for mode in RATIOS])
    found["standby_current_ua"] = max(found[f"{mode}_standby_current_ua"] for mode in RATIOS)
    found["relock_us"] = max(found[f"relock_{mode}_us"] for mode in RATIOS)
    return found


# ----------------------------------------------------------------------------
# Main: one corner from a model bench's folder
# ----------------------------------------------------------------------------
def from_folder(folder):
    """Environment of a model bench run: its header, netlist, corner and supply, and its fit."""
    folder = Path(folder)
    header, netlist, fit_path = folder / "header.spice", folder / "cells.spice", folder / "fit.json"
    for path in (header, netlist, fit_path):
        if not path.is_file():
            raise RelockError(f"{path} is missing: run the model bench at this corner first")
    fit = measure.read_fit(fit_path)
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not found:
        raise RelockError(f"{header}: no supply of the corner")
    os.environ.update({"SIGNOFF_HEADER": str(header.resolve()), "SIGNOFF_NETLIST": str(netlist.resolve()),
                       "SIGNOFF_CORNER": fit["corner"], "SIGNOFF_VDD": found.group(1)})
    return fit


def spice_init(where):
    """The kit's .spiceinit beside the decks, one thread a run, as signoff's runs have it."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise RelockError(f"{kit} is missing: PDK_ROOT must hold ihp-sg13g2")
    os.environ["PDK"] = "ihp-sg13g2"
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--from", dest="source", required=True, metavar="FOLDER",
                        help="model bench folder of the corner (fit.json, header.spice, cells.spice)")
    parser.add_argument("--hold", default="100us", help="standby time, such as 100us")
    parser.add_argument("--out", metavar="FOLDER", help="run folder (default build/relock/CORNER)")
    options = parser.parse_args()
    hold = parse_seconds(options.hold)
    fit = from_folder(options.source)
    lock_point = measure.bench_module("model").lock_point
    table = {mode: fit["modes"][mode]["trim"] for mode in RATIOS}
    points = {mode: lock_point(fit, mode) for mode in RATIOS}
    where = Path(options.out or ROOT / "build" / "relock" / fit["corner"])
    spice_init(where)
    try:
        found = figures(fit, table, points, hold, where)
    except RelockError as error:
        for name, value in error.figures.items():
            print(f"{name} = {value:.6g}")
        raise
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, sim.SimulationError, waves.WaveformError, OSError) as error:
        print(f"relock: {error}", file=sys.stderr)
        sys.exit(1)
