# ============================================================================
# benches/osc.py   oscillator tuning, mode rejection and loop gain
# ============================================================================
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import oscillator, sim  # noqa: E402

CODES = range(8)
KVCO_CODE = 3
KVCO_POINTS = (0.35, 0.475, 0.60, 0.725, 0.85)
# Four simulations at once: the wake and mode-change runs, a third of the
# bench's CPU time, start first and hold two of them to the end, and the other
# two take the grid. With three, the grid ran on one while eight benches shared
# the 8 cores, and the bench passed its 60 minutes at every corner (clean-clone
# CI run of commit 825d291, 2026-12-26). Two took 8 to 9 minutes a corner before
# the start runs, once the low-mode runs settled longer.
PROCESSES = 4
PUSHING_CORNERS = ("ss",)

# crossings: slow and cold on the ss models, fast and hot on the ff models
CROSSINGS = {"ss": ("slow_cold", (-40, 1.14)), "ff": ("fast_hot", (125, 1.14))}
CROSSING_CODES = (0, 3, 7)
CROSSING_STEP = 0.05


def points():
    low, high = oscillator.WINDOW
    middle = KVCO_POINTS[2]
    wanted = set()
    for mode in oscillator.MODES:
        wanted.update((mode, code, vtune) for code in CODES for vtune in (low, middle, high))
    return sorted(wanted)


def band_edge_points(runs, mode):
    low, high = oscillator.WINDOW
    ends = [(mode, code, vtune) for code in CODES for vtune in (low, high)]
    frequencies = [runs[point]["frequency"] for point in ends]
    return {ends[int(np.argmin(frequencies))], ends[int(np.argmax(frequencies))]}


def expected_edges():
    """Most bank capacitance at the bottom of the window, least at the top."""
    low, high = oscillator.WINDOW
    return {(mode, code, vtune) for mode in oscillator.MODES for code, vtune in ((max(CODES), low), (0, high))}


def crossing_vtunes():
    low, high = oscillator.WINDOW
    return (low, low + CROSSING_STEP, high - CROSSING_STEP, high)


def crossing_runs(pool, where):
    """Brief runs at this corner's crossing, {(mode, code, vtune): future}; none at tt.

    Each figure is a slope between two points 50 mV apart on one code."""
    if sim.corner() not in CROSSINGS:
        return {}
    _, pair = CROSSINGS[sim.corner()]
    return {(mode, code, vtune): pool.submit(oscillator.run_point, mode, code, vtune, where, conditions=pair,
                                             brief=True)
            for mode in oscillator.MODES for code in CROSSING_CODES for vtune in crossing_vtunes()}


def crossing_figures(runs):
    """Local Kvco in MHz/V at both window ends of the crossing's codes."""
    if not runs:
        return {}
    name, _ = CROSSINGS[sim.corner()]
    printed = {}
    for mode in oscillator.MODES:
        for code in CROSSING_CODES:
            found = [runs[mode, code, vtune].result()["frequency"] for vtune in crossing_vtunes()]
            bottom, top = oscillator.end_kvco(crossing_vtunes(), found)
            printed[f"{name}_{mode}_c{code}_kvco_bottom_mhz_v"] = bottom / 1e6
            printed[f"{name}_{mode}_c{code}_kvco_top_mhz_v"] = top / 1e6
    return printed


def sweep(where):
    middle = KVCO_POINTS[2]
    with ThreadPoolExecutor(PROCESSES) as pool:
        # Wake and mode change into high mode, where the driver's tail line
        # recharges: the bench's longest runs, so they start first
        starts = {change: pool.submit(oscillator.start_run, "high", KVCO_CODE, middle, where, change)
                  for change in (False, True)}
        crossing = crossing_runs(pool, where)
        gains = pool.submit(oscillator.loop_gains, where)
        push = None
        if sim.corner() in PUSHING_CORNERS:
            push = pool.submit(oscillator.pushing, "high", KVCO_CODE, middle, where)
        # The held runs are long, because a cold start at low supply is slow and a
        # quick run there can still be settling.
        held = {(mode, pair): pool.submit(oscillator.run_point, mode, KVCO_CODE, middle, where, long=True,
                                          conditions=pair)
                for mode in oscillator.MODES for pair in oscillator.HELD_CONDITIONS}
        settled = pool.submit(oscillator.run_point, "high", KVCO_CODE, middle, where, long=True)

        # The band-edge runs are long, for the rejection, and also give those points'
        # frequency. Every other point of the grid is brief: it serves the overlap, the
        # spans and the held margins, each a comparison of points one code apart at one
        # vtune or of one code's ends, whose start-up creep is common (6 and 12 ns in
        # place of 10 and 20). The Kvco code's five points stay quick, as the spread
        # rows judge slopes near their limit (low mode at ff): brief runs read the
        # spread 0.05 to 0.3 points apart from quick ones (CI run of commit 5d69bbc
        # against signoff sim at tt and ff, 2026-12-23). Their centre also gives the
        # power and the swings.
        long_points = expected_edges()
        kvco = {(mode, KVCO_CODE, vtune): pool.submit(oscillator.run_point, mode, KVCO_CODE, vtune, where)
                for mode in oscillator.MODES for vtune in KVCO_POINTS}
        runs = dict(zip(points(), pool.map(
            lambda point: oscillator.run_point(*point, where, long=point in long_points,
                                               brief=point not in long_points), points())))
        missed = sorted({point for mode in oscillator.MODES for point in band_edge_points(runs, mode)} - long_points)
        runs.update(zip(missed, pool.map(lambda point: oscillator.run_point(*point, where, long=True), missed)))
        long = {point: runs[point] for point in long_points | set(missed)}

        extra = dict(gains.result())
        for mode in oscillator.MODES:
            found = [held[mode, pair].result()["frequency"] for pair in oscillator.HELD_CONDITIONS]
            extra[f"{mode}_held_drift_pct"] = oscillator.spread_pct(found)
        if push is not None:
            extra["high_push_mhz_v"] = push.result() / 1e6
        reference = settled.result()["frequency"]
        for change, run in starts.items():
            offset = (run.result() / reference - 1) * 100
            kind = "change" if change else "wake"
            print(f"# high {kind}: {offset:+.4f} % at the end of the run-up", file=sys.stderr)
            extra[f"high_{kind}_error_pct"] = abs(offset)
        extra.update(crossing_figures(crossing))
        return runs, long, extra, {point: job.result() for point, job in kvco.items()}


def figures(runs, long, extra, kvco):
    low, high = oscillator.WINDOW
    middle = KVCO_POINTS[2]
    printed = {}
    margins = []
    resolution = oscillator.search_resolution_pct()
    for mode in oscillator.MODES:
        ends = {code: [runs[mode, code, low]["frequency"], runs[mode, code, high]["frequency"]] for code in CODES}
        fmin, fmax = oscillator.band_edges(ends)
        printed[f"{mode}_fmin_ghz"] = fmin / 1e9
        printed[f"{mode}_fmax_ghz"] = fmax / 1e9
        printed[f"{mode}_overlap_pct"] = oscillator.overlap_pct(ends)
        printed[f"{mode}_span_min_pct"] = min(abs(b / a - 1) * 100 for a, b in ends.values())

        # rejection at both band edges, worst of the long runs
        ratio = 0.5 if mode == "high" else 2.0
        printed[f"{mode}_reject_db"] = min(
            oscillator.rejection_db(long[p]["time"], long[p]["primary"], long[p]["start"],
                                    long[p]["frequency"], long[p]["frequency"] * ratio)
            for p in long if p[0] == mode)

        # held code against its neighbours
        curves = {code: [runs[mode, code, vtune]["frequency"] for vtune in (low, middle, high)] for code in CODES}
        drift = extra[f"{mode}_held_drift_pct"]
        least = min(oscillator.held_margins(curves, drift, resolution).values())
        printed[f"{mode}_held_margin_pct"] = least
        margins.append(least)

        slope, spread = oscillator.local_kvco(KVCO_POINTS, [kvco[mode, KVCO_CODE, v]["frequency"]
                                                            for v in KVCO_POINTS])
        printed[f"{mode}_kvco_spread_pct"] = spread
        printed[f"{mode}_kvco_mhz_v"] = (slope[1] + slope[2]) / 2 / 1e6
        for code in CODES:
            printed[f"{mode}_kvco_c{code}_mhz_v"] = (ends[code][1] - ends[code][0]) / (high - low) / 1e6
        centre = kvco[mode, KVCO_CODE, middle]
        printed[f"{mode}_power_mw"] = centre["supply_current"] * sim.vdd() * 1e3
        printed[f"{mode}_primary_mv"] = centre["primary_swing"] * 1e3
        printed[f"{mode}_secondary_mv"] = centre["secondary_swing"] * 1e3
    printed["held_margin_pct"] = min(margins)
    printed["search_resolution_pct"] = resolution
    printed.update(extra)
    return printed


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    low, high = oscillator.WINDOW
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    for axis, mode in zip(axes, ("low", "high")):
        for code in CODES:
            vtunes = sorted(v for (m, c, v) in runs if m == mode and c == code)
            frequencies = [runs[mode, code, v]["frequency"] / 1e9 for v in vtunes]
            # Measured points only; code 3 has enough of them to draw its curve.
            style = "-" if len(vtunes) >= len(KVCO_POINTS) else "none"
            axis.plot(vtunes, frequencies, marker="o", markersize=3, linestyle=style, linewidth=0.8,
                      label=f"code {code}")
        nominal = oscillator.MODES[mode]["nominal"] / 1e9
        axis.axhspan(nominal * 0.975, nominal * 1.025, color="0.9")
        axis.set_title(f"{mode} mode, {sim.corner() or 'no corner'}", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.set_xlim(low - 0.02, high + 0.02)
        axis.grid(alpha=0.3)
    handles, labels = axes[1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize=7)
    figure.tight_layout(rect=(0, 0, 0.88, 1))
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="draw the tuning curves into this PNG file")
    arguments = parser.parse_args()
    where = sim.folder()
    runs, long, extra, kvco = sweep(where)
    for name, value in figures(runs, long, extra, kvco).items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        # The Kvco code's curve from its quick runs, the other codes' measured points
        plot({**runs, **kvco}, arguments.plot)


if __name__ == "__main__":
    main()
