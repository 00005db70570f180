#!/usr/bin/env python3
# ============================================================================
# benches/loop.py   closed loop: settling run and ten cycles
# ============================================================================
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from regainclock import lock, pump, sim, waves  # noqa: E402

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

SETTLE_TIME     = 3e-6
SETTLE_STEP     = 20e-12
START_ERROR     = 1e-9
RELEASE         = 0.5e-9

WARM_UP         = 30e-9
DIVIDER_RELEASE = 8e-9
PRE_RUN         = 39e-9
OFFSET          = 50e-12
CYCLES          = 10
STEPS_A_CYCLE   = 50
EDGE            = 30e-12
KICK            = 1e-3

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


def bias_loads():
    """The diodes of the stages that the bias block feeds, where a deck leaves them out."""
    return ["XLcore ib_core ib_core vdd_ana vdd_ana sg13_lv_pmos w=16u l=0.25u ng=4",
            "XLsec  ib_sec  ib_sec  vdd_ana vdd_ana sg13_lv_pmos w=16u l=0.25u ng=4",
            "XLcml1 ib_cml  ib_cml  0       0       sg13_lv_nmos w=8u  l=0.5u  ng=4",
            "XLcml2 ib_cml  ib_cml  0       0       sg13_lv_nmos w=8u  l=0.5u  ng=4",
            "XLdrv  ib_drv  ib_drv  0       0       sg13_lv_nmos w=1u  l=0.3u"]


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------
def oscillator_curve(mode, pool):
    """Preset code (window centre nearest N x 200 MHz) and f(vtune) at that code."""
    from regainclock.oscillator import frequency

    target = MODES[mode]["ratio"] * REFERENCE_HZ
    centre = {}

    def measure(points):
        found = list(pool.map(lambda point: frequency(mode, point[0], point[1]), points))
        for (code, vtune), value in zip(points, found):
            if not np.isfinite(value) or value <= 0:
                raise sim.SimulationError(f"oscillator gave {value} Hz at code {code}, vtune {vtune}")
        return found

    # Code search
    for code, value in zip((3, 4), measure([(3, VMID), (4, VMID)])):
        centre[code] = value
    while True:
        slope = centre[4] - centre[3]
        guess = int(np.clip(round(3 + (target - centre[3]) / slope), 0, 7)) if slope else 3
        nearest = min(centre, key=lambda code: abs(centre[code] - target))
        wanted = [code for code in {guess, nearest - 1, nearest + 1} if 0 <= code <= 7 and code not in centre]
        if not wanted:
            break
        for code, value in zip(wanted, measure([(code, VMID) for code in wanted])):
            centre[code] = value
    code = min(centre, key=lambda code: abs(centre[code] - target))
    for found, value in sorted(centre.items()):
        print(f"# {mode} code {found}: f({VMID:.3f} V) = {value / 1e9:.4f} GHz", file=sys.stderr)

    # Tuning curve
    others = [vtune for vtune in FIT_POINTS if vtune != VMID]
    values = dict(zip(others, measure([(code, vtune) for vtune in others])))
    values[VMID] = centre[code]
    vtunes = np.array(FIT_POINTS)
    return code, vtunes, np.array([values[vtune] for vtune in FIT_POINTS])


def divider_delay(mode, vdd):
    """Delay from the last input rising crossing to each feedback edge, so modulo one input period."""
    ratio, hi = MODES[mode]["ratio"], MODES[mode]["hi"]
    frequency = ratio * REFERENCE_HZ
    stop = 40e-9
    body = f"""
.include "{LEVELS / 'divider.sp'}"
Vdd vdd 0 {{vdd}}
Vhi hi 0 {vdd * hi:g}
Ven en 0 {{vdd}}
Vrst rst 0 PWL(0 {{vdd}} 5n {{vdd}} 5.05n 0)
Iib vdd ib 100u
XLbuf ib ib 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
Vip sp 0 SIN({{vdd-0.3}} 0.3 {frequency:.6g} 0 0 0)
Vin sn 0 SIN({{vdd-0.3}} 0.3 {frequency:.6g} 0 0 180)
Rip sp ip 240
Rin sn in 240
Xdiv ip in fb rst hi en ib vdd 0 divider
Cfb fb 0 10f
.control
tran 2p {stop:g} 0 2p
set wr_singlescale
wrdata divider_{mode}.txt v(ip,in) v(fb)
.endc
"""
    where = sim.folder()
    sim.run(f"divider_{mode}", body, where, minutes=10)
    time, wave = waves.read_wrdata(where / f"divider_{mode}.txt", ["input", "fb"])
    inputs = waves.crossings(time, wave["input"], 0.0)
    outputs = waves.crossings(time, wave["fb"], vdd / 2)
    outputs = outputs[outputs > 20e-9]
    if outputs.size < 2 or inputs.size < ratio:
        raise sim.SimulationError(f"divider gave {outputs.size} feedback edges after 20 ns")
    delays = [edge - inputs[inputs < edge][-1] for edge in outputs]
    return float(np.median(delays))


# ----------------------------------------------------------------------------
# Settling run, behavioural oscillator and divider
# ----------------------------------------------------------------------------
def fit_curve(vtunes, frequencies):
    """Cubic f(vtune) about VMID, lowest power first."""
    if len(vtunes) < 4:
        raise sim.SimulationError(f"{len(vtunes)} tuning points, four at least are needed for the fit")
    return np.polyfit(np.asarray(vtunes) - VMID, frequencies, 3)[::-1]


def gain(fit, vtune):
    """Local Kvco of the fit in Hz/V."""
    return float(np.polynomial.polynomial.polyval(vtune - VMID, np.polynomial.polynomial.polyder(fit)))


def lock_point(fit, target):
    """vtune where the fit meets the target, or the nearer end of the window."""
    grid = np.linspace(*WINDOW, 501)
    error = np.abs(np.polynomial.polynomial.polyval(grid - VMID, fit) - target)
    return float(grid[np.argmin(error)])


def settling_run(mode, vdd, fit, delay, trim):
    ratio = MODES[mode]["ratio"]
    low, high = WINDOW
    slopes = (gain(fit, low), gain(fit, high))
    filter_nodes = internal_nodes(ROOT / "circuits" / "loop_filter.sp", "loop_filter")
    first_fb = (0.25 + REFERENCE_HZ * delay) * PERIOD
    reference_delay = first_fb + START_ERROR - EDGE / 2
    probes = ["v(ref_in)", "v(fb_in)", "v(vtune)", "v(cp_out)"] + [f"v(xlf.{node})" for node in filter_nodes]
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
        "Xbias en ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd_ana 0 bias",
        *bias_loads(),
        "Xpfd ref_in fb_in pfd_rst up upb dn dnb vdd_dig 0 pfd",
        "Xcp up upb dn dnb t0 t1 t2 en cp_out ib_cp vdd_ana 0 cp",
        "Xlf cp_out vtune preset vmid 0 loop_filter",
        f"Xmodel vtune fb_in vdd_div 0 osc_divider_model c0={fit[0]:.9g} c1={fit[1]:.9g} c2={fit[2]:.9g}"
        f" c3={fit[3]:.9g} vc={VMID} vlo={low} vhi={high} slo={slopes[0]:.9g} shi={slopes[1]:.9g}"
        f" ratio={ratio} fref={REFERENCE_HZ:g} delay={delay:.6g} phase=0.25",
        "Cw_ref ref_in 0 5f",
        "Cw_fb fb_in 0 5f",
        ".ic v(xmodel.excess)=0",
        # Trap stopped on a too-small time step in the detector's supply at ss.
        # No resonator is simulated in this run, so Gear's damping costs nothing.
        ".option method=gear",
        ".control",
        f"tran 10p {SETTLE_TIME:g} 0 {SETTLE_STEP:g}",
        "set wr_singlescale",
        f"wrdata settle_{mode}.txt {' '.join(probes)}",
        ".endc",
    ])
    sim.run(f"settle_{mode}", body, sim.folder(), minutes=20)
    return settling_figures(sim.folder(), mode, vdd)


def settling_figures(where, mode, vdd):
    filter_nodes = internal_nodes(ROOT / "circuits" / "loop_filter.sp", "loop_filter")
    names = ["ref", "fb", "vtune", "cp_out"] + filter_nodes
    time, wave = waves.read_wrdata(Path(where) / f"settle_{mode}.txt", names)
    reference = waves.crossings(time, wave["ref"], vdd / 2)
    feedback = waves.crossings(time, wave["fb"], vdd / 2)
    # residual_ps is the largest |ref-to-fb error| over the last quarter of the run
    residual = lock.residual(reference, feedback, PERIOD, 0.0, SETTLE_TIME, tail=0.25)
    final = {"vtune": wave["vtune"][-1], "cp_out": wave["cp_out"][-1]}
    final.update({f"xlf.{node}": wave[node][-1] for node in filter_nodes})
    return {"residual": residual, "final": final, "time": time, "vtune": wave["vtune"],
            "reference": reference, "feedback": feedback}


# ----------------------------------------------------------------------------
# Ten reference cycles, every block as transistors
# ----------------------------------------------------------------------------
def tank_nodes(mode):
    """Winding of the selected resonance inside the oscillator level."""
    return ("s1", "s2") if MODES[mode]["hi"] else ("p1", "p2")


def transistor_deck(mode, vdd, code, trim, final, reference_delay, enable, stop, name):
    hi = MODES[mode]["hi"]
    plus, minus = tank_nodes(mode)
    conditions = [f"v(xpll.{node})={value:.6g}" for node, value in final.items() if node.startswith("xlf.")]
    conditions += [f"v(xpll.vtune)={final['vtune']:.6g}", f"v(xpll.cp_out)={final['cp_out']:.6g}"]
    probes = ["v(ref)", "v(xpll.fb)", f"v(xpll.xosc.{plus},xpll.xosc.{minus})", "v(xpll.vtune)"]
    probes += [f"i(v{supply})" for supply in SUPPLIES]
    body = "\n".join([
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
        f"Vpfdrst pfd_rst 0 PWL(0 {{vdd}} {enable:.6g} {{vdd}} {enable + EDGE:.6g} 0)",
        f"Vref ref_src 0 PULSE(0 {{vdd}} {reference_delay:.6g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        f"Rref ref_src ref {SOURCE_OHMS}",
        "Xpll ref l0 l1 l2 h0 h1 h2 hi t0 t1 t2 en en en en en preset div_rst pfd_rst clk_p clk_n",
        "+ vdd_osc vdd_ana vdd_div vdd_dig vdd_drv 0 pll",
        "Rterm clk_p clk_n 100",
        "* Start-up kick on both windings, as on the oscillator bench",
        f"Ikickp xpll.xosc.p2 xpll.xosc.p1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
        f"Ikicks xpll.xosc.s2 xpll.xosc.s1 PWL(0 0 20p {KICK:g} 120p {KICK:g} 140p 0)",
        ".ic " + " ".join(conditions),
        ".control",
        f"tran 1p {stop:.6g} 0 {PERIOD / MODES[mode]['ratio'] / STEPS_A_CYCLE:.4g}",
        "set wr_singlescale",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])
    where = sim.folder()
    sim.run(name, body, where, minutes=20)
    names = ["ref", "fb", "tank", "vtune"] + [f"i_{supply}" for supply in SUPPLIES]
    return waves.read_wrdata(where / f"{name}.txt", names)


def supply_power(time, wave, vdd, start, stop):
    """Average power in mW of each supply over [start, stop]."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise waves.WaveformError(f"no samples between {start:g} and {stop:g} s for the supply power")
    length = time[span][-1] - time[span][0]
    return {supply: -np.trapezoid(wave[f"i_{supply}"][span], time[span]) / length * vdd * 1e3
            for supply in SUPPLIES}


def pre_run(mode, vdd, code, trim, final, name):
    """Feedback edges and reference pin edges of the warm-up alone, with the detector held."""
    source_delay = PERIOD / 4
    time, wave = transistor_deck(mode, vdd, code, trim, final, source_delay, PRE_RUN + PERIOD, PRE_RUN, name)
    feedback = waves.crossings(time, wave["fb"], vdd / 2)
    reference = waves.crossings(time, wave["ref"], vdd / 2)
    settled = feedback[feedback >= WARM_UP / 2]
    period = float(np.median(np.diff(settled))) if settled.size > 2 else 0.0
    return {"time": time, "wave": wave, "feedback": feedback, "period": period,
            "pin_lag": float(np.median((reference - source_delay - EDGE / 2) % PERIOD)) if reference.size else None}


def without_driver(power):
    return sum(value for supply, value in power.items() if supply != "drv")


def free_run(mode, vdd, code, trim, fit):
    """Pre-run with every filter node at the fit's lock point, to see where the transistors run."""
    vtune = lock_point(fit, MODES[mode]["ratio"] * REFERENCE_HZ)
    nodes = ["vtune", "cp_out"] + [f"xlf.{node}" for node in
                                   internal_nodes(ROOT / "circuits" / "loop_filter.sp", "loop_filter")]
    return pre_run(mode, vdd, code, trim, {node: vtune for node in nodes}, f"freerun_{mode}") | {"vtune": vtune}


def ten_cycles(mode, vdd, code, trim, final, fit, free):
    ratio = MODES[mode]["ratio"]
    failing = {"count_errors": CYCLES, "correction_pct": 0.0, "slips": CYCLES, "free_run_pct": 100.0,
               "start_vtune": final["vtune"]}
    power = supply_power(free["time"], free["wave"], vdd, WARM_UP, PRE_RUN)
    failing |= {"power_mw": without_driver(power), "driver_mw": power["drv"]}
    if free["period"] == 0 or free["pin_lag"] is None:
        print("# free run: the feedback clock or the reference does not run", file=sys.stderr)
        return failing
    offset = PERIOD / free["period"] - 1
    failing["free_run_pct"] = offset * 100

    # The fitted oscillator and the transistors need not agree exactly. Every
    # filter node is moved by one step to the transistors' own lock point, so the
    # run starts in lock, and the disagreement is printed as free_run_pct.
    locked = free["vtune"] - offset * ratio * REFERENCE_HZ / gain(fit, free["vtune"])
    step = float(np.clip(locked, *WINDOW)) - final["vtune"]
    final = {node: value + step for node, value in final.items()}
    runs = pre_run(mode, vdd, code, trim, final, f"prerun_{mode}")
    later = runs["feedback"][runs["feedback"] >= WARM_UP + PERIOD / 2]
    if later.size == 0 or runs["period"] == 0 or runs["pin_lag"] is None:
        print("# pre-run: no feedback edge after the warm-up", file=sys.stderr)
        return failing
    print(f"# pre-run from {final['vtune']:.4f} V: feedback {(PERIOD / runs['period'] - 1) * 100:+.4f} % "
          f"from the reference", file=sys.stderr)

    # Reference pin edge OFFSET ahead of the target feedback edge
    target = later[0]
    reference_delay = (target - OFFSET - runs["pin_lag"] - EDGE / 2) % PERIOD
    enable = target - PERIOD / 2
    stop = target + (CYCLES + 0.6) * PERIOD

    # Main run
    time, wave = transistor_deck(mode, vdd, code, trim, final, reference_delay, enable, stop, f"cycles_{mode}")
    reference = waves.crossings(time, wave["ref"], vdd / 2)
    feedback = waves.crossings(time, wave["fb"], vdd / 2)
    oscillator = waves.crossings(time, wave["tank"], 0.0)
    reference = reference[reference > enable + EDGE]
    figures = failing | lock.ten_cycle_figures(reference, feedback, oscillator, ratio, PERIOD, CYCLES)
    figures["start_vtune"] = final["vtune"]

    # Supply power over the ten cycles
    first = reference[0] if reference.size else enable
    last = reference[CYCLES] if reference.size > CYCLES else stop
    power = supply_power(time, wave, vdd, first, last)
    figures["power_mw"] = without_driver(power)
    figures["driver_mw"] = power["drv"]
    return figures


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(path, mode, settle):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, feedback = settle["reference"], settle["feedback"]
    errors = lock.phase_errors(reference, feedback, PERIOD)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 3.6), sharex=True, dpi=110)
    upper.plot(reference * 1e6, errors * 1e12, ".", markersize=2)
    upper.axvspan(0.75 * SETTLE_TIME * 1e6, SETTLE_TIME * 1e6, color="0.9", zorder=0)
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

    # At most two simulations at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        delay_job = pool.submit(divider_delay, mode, vdd)
        code, vtunes, frequencies = oscillator_curve(mode, pool)
        delay = delay_job.result()
    for vtune, value in zip(vtunes, frequencies):
        print(f"# {mode} code {code}: f({vtune:.3f} V) = {value / 1e9:.4f} GHz", file=sys.stderr)
    print(f"# divider delay {delay * 1e12:.1f} ps", file=sys.stderr)

    fit = fit_curve(vtunes, frequencies)
    target = MODES[mode]["ratio"] * REFERENCE_HZ
    trim = pump.choose_trim(gain(fit, lock_point(fit, target)), mode)
    with ThreadPoolExecutor(max_workers=2) as pool:
        free_job = pool.submit(free_run, mode, vdd, code, trim, fit)
        settle = settling_run(mode, vdd, fit, delay, trim)
        free = free_job.result()
    if options.plot:
        plot(options.plot, mode, settle)
    cycles = ten_cycles(mode, vdd, code, trim, settle["final"], fit, free)

    for key in ("first_error", "last_error", "counts"):
        if key in cycles:
            print(f"# ten cycles {key}: {cycles[key]}", file=sys.stderr)
    figures = {
        "preset_code":      (code, "d"),
        "trim":             (trim, "d"),
        "divider_delay_ps": (delay * 1e12, ".2f"),
        "settled_vtune":    (settle["final"]["vtune"], ".4f"),
        "residual_ps":      (settle["residual"] * 1e12, ".2f"),
        "free_run_pct":     (abs(cycles["free_run_pct"]), ".4f"),
        "start_vtune":      (cycles["start_vtune"], ".4f"),
        "count_errors":     (cycles["count_errors"], "d"),
        "slips":            (cycles["slips"], "d"),
        "correction_pct":   (cycles["correction_pct"], ".2f"),
        "power_mw":         (cycles["power_mw"], ".3f"),
        "driver_mw":        (cycles["driver_mw"], ".3f"),
    }
    for name, (value, form) in figures.items():
        print(f"{name} = {value:{form}}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, ImportError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
