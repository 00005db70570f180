#!/usr/bin/env python3
# ============================================================================
# benches/model.py   loop model fitted to the blocks at one corner
# ============================================================================
import argparse
import importlib
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear, measure  # noqa: E402
from model.loop import RATIOS, ModelError, phase_errors  # noqa: E402
from regainclock import lock, oscillator, pump, sim, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REFERENCE_HZ = measure.REFERENCE_HZ
PERIOD       = 1 / REFERENCE_HZ
WINDOW       = (0.35, 0.60, 0.85)
TRIM_TABLE   = ROOT / "model" / "trim_table.json"
CONFIG       = ROOT / "signoff" / "regainclock.toml"
STEP         = 50e-12
CYCLES       = 10
REPLAY       = 300
# Two simulations at once: the jitter runs at tt make this the longest bench
# after the loop benches, and one at a time took 10.2 minutes of its 20 in a
# whole signoff run (2026-12-22). More ngspice runs than cores slowed every
# run of an earlier CI run by two to three times, so the other command benches
# run one or two at a time.
WORKERS      = 2


# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------
def table_from_fit(fit):
    """Trim of each code from its Kvco at mid-window, as the registers hold it."""
    return {mode: [pump.choose_trim(float(measure.curve(fit, mode, code).kvco(measure.VMID)), mode)
                   for code in measure.CODES] for mode in RATIOS}


def read_table(path=None):
    path = path or TRIM_TABLE
    try:
        table = json.loads(Path(path).read_text())
        trims = {mode: [int(trim) for trim in table[mode]] for mode in RATIOS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no trim table ({error})") from None
    for mode, entries in trims.items():
        if len(entries) != len(measure.CODES) or any(trim not in pump.TRIMS for trim in entries):
            raise ModelError(f"{path}: {mode} needs eight trims of 0 to 7")
    return trims


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def measure_blocks(pool, wakes=None, trims=None):
    """The fit's block runs on pool. With wakes and a trim table, each mode's relock
    transistor runs start on wakes at its lock point once its frequency points are in,
    since they are the bench's longest runs; returns (fit, pump values, load, {mode:
    (lock point, future of the relock's wake_phase)})."""
    where = sim.folder()
    points = {(mode, code, vtune): pool.submit(measure.frequency_point, mode, code, vtune, where)
              for mode in RATIOS for code in measure.MEASURED_CODES for vtune in measure.FIT_POINTS}
    cells = pool.submit(measure.pump_values, where)
    delays = {mode: pool.submit(measure.divider_delay, mode, where) for mode in RATIOS}
    network = pool.submit(measure.filter_values, where)
    loads = pool.submit(measure.varactor_load, where)

    modes, runs = {}, {}
    for mode in RATIOS:
        ends = {code: [points[mode, code, vtune].result() for vtune in measure.FIT_POINTS]
                for code in measure.MEASURED_CODES}
        table = measure.interpolate_codes(ends)
        modes[mode] = {"ratio": RATIOS[mode], "vtune": list(measure.FIT_POINTS),
                       "frequency_hz": [[float(value) for value in table[code]] for code in measure.CODES]}
        if wakes is not None:
            relock = measure.bench_module("relock")
            code, vtune = lock_point({"modes": modes}, mode)
            runs[mode] = (code, vtune), wakes.submit(relock.wake_phase, mode, code, trims[mode][code], vtune,
                                                     relock.HOLD, where.resolve())
    for mode in RATIOS:
        modes[mode]["divider_delay_s"] = delays[mode].result()
    values = cells.result()
    load = loads.result()
    return {"generator": measure.GENERATOR, "corner": sim.corner(), "netlist": netlist_kind(),
            "reference_hz": REFERENCE_HZ, "modes": modes,
            "pump": {key: values[key] for key in ("unit_a", "base_units", "mismatch", "mismatch_by_trim", "reset_s",
                                                  "leak_a")},
            "filter": {**network.result(), "c_load": max(load.values())}}, values, load, runs


def netlist_kind(config=CONFIG):
    """schematic, or the drawn cells that signoff runs from their layout."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    drawn = sorted(cell["name"] for cell in cells if cell.get("layout"))
    return f"extracted {', '.join(drawn)}, other cells schematic" if drawn else "schematic"


# ----------------------------------------------------------------------------
# Worst case over modes, codes and the window
# ----------------------------------------------------------------------------
def operating_points(tuning):
    """(vtune, Kvco) at the window points and at the curve's Kvco extremes."""
    points = [(vtune, float(tuning.kvco(vtune))) for vtune in WINDOW]
    return points + list(tuning.kvco_extremes())


def code_rows(fit, mode, code, trim, load=None):
    """Operating points of one code at one trim, with the varactor load at its vtune where it was measured."""
    rows = []
    tuning = measure.curve(fit, mode, code)
    for vtune, kvco in operating_points(tuning):
        p = measure.parameters(fit, mode, code, trim, vtune, kvco)
        if load:
            points = sorted(load)
            p = replace(p, c_load=float(np.interp(vtune, points, [load[point] for point in points])))
        gain = p.icp_a * kvco / p.ratio / (pump.DESIGN_CURRENT * pump.DESIGN_GAIN)
        rows.append({"mode": mode, "code": code, "trim": trim, "vtune": vtune, "kvco": kvco, "gain": gain,
                     "bw": linear.bandwidth_hz(p), "pm": linear.phase_margin_deg(p)})
    return rows


def sweep(fit, table, load=None):
    """Every operating point of every mode and code at the table's trims."""
    return [row for mode in RATIOS for code in measure.CODES
            for row in code_rows(fit, mode, code, table[mode][code], load)]


def table_over_corners(fits, low_hz, high_hz):
    """Trim of each code whose bandwidth over the window stays furthest inside the limits at its worst corner.

    A trim step is a fifth of the pump current, so a code whose mid-window Kvco sits near a
    rounding edge at tt can leave the bandwidth limits at ff or ss; the margin is taken in log
    terms, so that both limits weigh alike."""
    if not fits or not 0 < low_hz < high_hz:
        raise ModelError("need fits and a bandwidth range")

    def margin(mode, code, trim):
        bandwidths = [row["bw"] for fit in fits for row in code_rows(fit, mode, code, trim)]
        return min(math.log(min(bandwidths) / low_hz), math.log(high_hz / max(bandwidths)))

    return {mode: [max(pump.TRIMS, key=lambda trim: margin(mode, code, trim)) for code in measure.CODES]
            for mode in RATIOS}


def worst(rows):
    """bw_min, bw_max and pm_min with the row that sets each."""
    if not rows:
        raise ModelError("no operating point to judge")
    return {"bw_min": min(rows, key=lambda row: row["bw"]), "bw_max": max(rows, key=lambda row: row["bw"]),
            "pm_min": min(rows, key=lambda row: row["pm"])}


# ----------------------------------------------------------------------------
# Lock point and step replay
# ----------------------------------------------------------------------------
def lock_point(fit, mode):
    """Code whose mid-window frequency is nearest N x reference, and the vtune of lock on it."""
    target = RATIOS[mode] * REFERENCE_HZ
    centres = {code: float(measure.curve(fit, mode, code)(measure.VMID)) for code in measure.CODES}
    code = pump.nearest_code(centres, target)
    vtune = measure.curve(fit, mode, code).vtune_at(target)
    return code, float(np.clip(vtune, WINDOW[0], WINDOW[-1]))


def step_correction(fit, table, mode, code=None, trim=None, start=STEP, cycles=CYCLES, period=PERIOD,
                    vtune=None):
    """Model run of a phase step from lock; the start vtune is where the curve gives N / period."""
    if code is None:
        code, _ = lock_point(fit, mode)
    tuning = measure.curve(fit, mode, code)
    if vtune is None:
        vtune = tuning.vtune_at(RATIOS[mode] / period)
    trim = table[mode][code] if trim is None else trim
    p = measure.parameters(fit, mode, code, trim, vtune)
    errors = phase_errors(p, start, period, cycles, vtune)
    return p, errors, lock.correction(errors[0], errors[cycles])


# ----------------------------------------------------------------------------
# Jitter and supply rows from their own modules
# ----------------------------------------------------------------------------
def optional(name, function):
    try:
        module = importlib.import_module(f"model.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"model.{name}":
            raise
        return None
    return getattr(module, function, None)


def noise_figures(fit, table, pool):
    corner = sim.corner()
    code, vtune = lock_point(fit, "high")
    params = measure.parameters(fit, "high", code, table["high"][code], vtune)
    figures = {}
    if corner == "tt":
        estimate = optional("jitter", "estimate_jitter")
        if estimate is None:
            print("# model/jitter.py gives no estimate_jitter: jitter_high_ps is not printed", file=sys.stderr)
        else:
            figures.update(estimate(params, sim.folder(), pool))
    if corner == "ss":
        supply = optional("supply", "supply_jitter")
        if supply is None:
            print("# model/supply.py gives no supply_jitter: supply_jitter_ps is not printed", file=sys.stderr)
        else:
            figures.update(supply(params, sim.folder(), pool))
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def describe(fit, values, load, rows, verdicts):
    for mode in RATIOS:
        entry = fit["modes"][mode]
        for code in measure.CODES:
            frequencies = " ".join(f"{value / 1e9:.4f}" for value in entry["frequency_hz"][code])
            print(f"# {mode} code {code}: {frequencies} GHz at {entry['vtune']} V", file=sys.stderr)
    for vtune, value in load.items():
        print(f"# varactor load at {vtune} V: {value * 1e12:.3f} pF", file=sys.stderr)
    print(f"# pump unit spread over trims {values['unit_spread'] * 100:.2f} %", file=sys.stderr)
    for name, row in verdicts.items():
        print(f"# {name}: {row['mode']} code {row['code']} trim {row['trim']} at {row['vtune']:.3f} V, "
              f"Kvco {row['kvco'] / 1e6:.0f} MHz/V, gain {row['gain']:.2f}, bw {row['bw'] / 1e6:.2f} MHz, "
              f"pm {row['pm']:.1f} deg", file=sys.stderr)
    gains = [row["gain"] for row in rows]
    print(f"# loop gain against the design over every point: {min(gains):.2f} to {max(gains):.2f}", file=sys.stderr)


def run_bench():
    sim.header()
    sim.netlist()
    try:
        table, missing = read_table(), None
    except ModelError as error:
        table, missing = None, error
    with ThreadPoolExecutor(WORKERS) as pool, ThreadPoolExecutor(len(RATIOS)) as wakes:
        fit, values, load, runs = measure_blocks(pool, wakes if table else None, table)
        own = table_from_fit(fit)
        if missing:
            fit_path = write_fit({**fit, "modes": {mode: {**fit["modes"][mode], "trim": own[mode]} for mode in RATIOS}})
            print(f"# wrote {fit_path} with this corner's own trims", file=sys.stderr)
            raise missing
        fit = {**fit, "modes": {mode: {**fit["modes"][mode], "trim": table[mode]} for mode in RATIOS}}
        fit = measure.check_fit(fit)
        fit = with_zero_offsets(fit, table, pool)
        fit_path = write_fit(fit)
        cold = pool.submit(measure.bench_module("cold_start").cold_start, fit_path, sim.folder() / "cold_start")

        rows = sweep(fit, table, load)
        verdicts = worst(rows)
        describe(fit, values, load, rows, verdicts)
        figures = {"bw_min_mhz": verdicts["bw_min"]["bw"] / 1e6, "bw_max_mhz": verdicts["bw_max"]["bw"] / 1e6,
                   "pm_min_deg": verdicts["pm_min"]["pm"]}
        for mode in RATIOS:
            code, vtune = lock_point(fit, mode)
            _, errors, share = step_correction(fit, table, mode)
            figures[f"{mode}_lock_code"] = code
            figures[f"{mode}_lock_vtune"] = vtune
            figures[f"{mode}_step_correction_pct"] = share
            figures[f"{mode}_divider_delay_ps"] = fit["modes"][mode]["divider_delay_s"] * 1e12
        if sim.corner() == "tt":
            figures["trim_table_changes"] = sum(own[mode][code] != table[mode][code]
                                                for mode in RATIOS for code in measure.CODES)
        figures.update({"icp_unit_ua": fit["pump"]["unit_a"] * 1e6,
                        "pump_mismatch_pct": fit["pump"]["mismatch"] * 100,
                        "reset_ps": fit["pump"]["reset_s"] * 1e12,
                        "leak_na": fit["pump"]["leak_a"] * 1e9,
                        "r1_kohm": fit["filter"]["r1"] / 1e3, "c1_pf": fit["filter"]["c1"] * 1e12,
                        "c2_pf": fit["filter"]["c2"] * 1e12, "r3_kohm": fit["filter"]["r3"] / 1e3,
                        "c3_pf": fit["filter"]["c3"] * 1e12, "c_load_pf": fit["filter"]["c_load"] * 1e12})
        figures.update(noise_figures(fit, table, pool))
        failed = None
        try:
            figures.update(measure.bench_module("relock").figures(
                fit, table, {mode: point for mode, (point, _) in runs.items()},
                runs={mode: run for mode, (_, run) in runs.items()}))
        except Exception as error:  # noqa: BLE001 - printed below with what was measured, then raised
            failed = error
            figures.update(getattr(error, "figures", {}))
        cold_failed = cold.exception()
        figures.update({} if cold_failed else cold.result())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed or cold_failed:
        raise failed or cold_failed


def with_zero_offsets(fit, table, pool):
    """The fit with each mode's detector zero-charge offsets across the window, at the
    trim of the code nearest the target, so that the logic's plant takes them as
    the loop benches do."""
    found = {mode: pool.submit(measure.detector_offsets, mode, table[mode][lock_point(fit, mode)[0]], sim.folder())
             for mode in RATIOS}
    modes = {}
    for mode in RATIOS:
        offsets = found[mode].result()
        if len(offsets) < 2:
            raise ModelError(f"{mode}: the detector gave {len(offsets)} zero-charge offset points, not two or more")
        for vtune, offset in offsets.items():
            print(f"# {mode} zero-charge offset at {vtune:.2f} V: {offset * 1e12:+.2f} ps", file=sys.stderr)
        modes[mode] = {**fit["modes"][mode], "zero_offsets": {f"{vtune:.2f}": offset for vtune, offset in offsets.items()}}
    return {**fit, "modes": modes}


def write_fit(fit):
    path = sim.folder() / "fit.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit, indent=1) + "\n")
    return path


# ----------------------------------------------------------------------------
# Step replay and plot
# ----------------------------------------------------------------------------
def transistor_errors(folder, mode):
    """Phase errors of the loop bench's ten transistor cycles, with its code and trim, or None."""
    folder = Path(folder)
    inputs = folder / f"comparison_{mode}.json"
    if inputs.is_file():
        return comparison_errors(inputs)
    record, log = folder / f"cycles_{mode}.txt", folder / "command.log"
    if not record.is_file() or not log.is_file():
        return None
    printed = sim.measures(log.read_text(errors="replace"))
    data = np.loadtxt(record, ndmin=2)
    vdd = corner_vdd(folder / "header.spice")
    reference = waves.crossings(data[:, 0], data[:, 1], vdd / 2)[-(CYCLES + 1):]
    feedback = waves.crossings(data[:, 0], data[:, 2], vdd / 2)
    errors = lock.phase_errors(reference, feedback, PERIOD)
    if reference.size < CYCLES + 1 or np.any(np.isnan(errors)):
        raise ModelError(f"{record}: the ten cycles hold a missing edge")
    return {"errors": errors, "code": int(printed["preset_code"]), "trim": int(printed["trim"])}


def comparison_errors(path):
    """Ten-cycle errors, code, trim and pre-run feedback period that the loop bench kept."""
    try:
        inputs = json.loads(Path(path).read_text())
        errors = np.asarray(inputs["cycle_errors_s"], float)
        found = {"errors": errors, "code": int(inputs["code"]), "trim": int(inputs["trim"]),
                 "period": float(inputs["prerun_period_s"]), "vtune": float(inputs["start_vtune"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from None
    if errors.size != CYCLES + 1 or not np.all(np.isfinite(errors)) or not found["period"] > 0:
        raise ModelError(f"{path}: the ten cycles or the pre-run period are missing")
    return found


def corner_vdd(header):
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text()) if header.is_file() else None
    if not found:
        raise ModelError(f"{header}: no supply of the corner")
    return float(found.group(1))


def replay(mode, source, plot_path, transistors=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fit = measure.read_fit(Path(source) / "fit.json")
    table = {key: fit["modes"][key]["trim"] for key in RATIOS}
    measured = transistor_errors(transistors, mode) if transistors else None
    code, vtune = lock_point(fit, mode)
    trim = table[mode][code]
    period, vtune = PERIOD, None
    if measured:
        code, trim = measured["code"], measured["trim"]
        start = float(measured["errors"][0])
        period, vtune = measured.get("period", PERIOD), measured.get("vtune")
    else:
        start = STEP
    p, errors, share = step_correction(fit, table, mode, code, trim, start, REPLAY, period, vtune)
    print(f"model {mode}, code {code}, trim {trim}: {share:.1f} % of a {start * 1e12:.1f} ps step "
          f"corrected in {REPLAY} cycles, {lock.loop_correction(errors[:CYCLES + 1], period, PERIOD):.1f} % "
          f"in {CYCLES}")

    figure, (whole, first) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=110)
    cycles = np.arange(errors.size)
    whole.plot(cycles * PERIOD * 1e6, errors * 1e12, linewidth=0.9, label="model")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("phase error (ps)")
    # The run's description heads the figure, so that it is not clipped by the left panel
    figure.suptitle(f"{mode} mode, {start * 1e12:.0f} ps step on the model fitted at {fit['corner']}, code {code}, "
                    f"trim {trim}\n{fit['netlist']}", fontsize=8)
    whole.set_title("whole replay", fontsize=9)
    first.plot(cycles[:CYCLES + 1], errors[:CYCLES + 1] * 1e12, "o-", markersize=3, label="model")
    if measured:
        first.plot(np.arange(CYCLES + 1), measured["errors"] * 1e12, "s--", markersize=3, label="transistors")
        print(f"transistors: {lock.loop_correction(measured['errors'][:CYCLES + 1], period, PERIOD):.1f} % "
              f"in {CYCLES}")
    first.set_xlabel("reference cycle")
    first.set_title("first ten cycles", fontsize=9)
    first.legend(fontsize=8)
    for axis in (whole, first):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(plot_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot_path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--replay", choices=sorted(RATIOS), help="replay a phase step on a fitted model")
    parser.add_argument("--from", dest="source", metavar="FOLDER", help="folder of the model bench's fit.json")
    parser.add_argument("--plot", metavar="PATH")
    parser.add_argument("--transistors", metavar="FOLDER", help="loop bench folder of the same corner")
    options = parser.parse_args()
    if options.replay:
        if not (options.source and options.plot):
            parser.error("--replay needs --from and --plot")
        replay(options.replay, options.source, options.plot, options.transistors)
        return
    run_bench()


if __name__ == "__main__":
    try:
        main()
    except (ModelError, sim.SimulationError, waves.WaveformError, pump.MeasureError,
            oscillator.OscillatorError, lock.LockMeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
