# ============================================================================
# benches/osc.py   oscillator tuning, mode rejection and loop gain
# ============================================================================
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import oscillator, sim  # noqa: E402

CODES = range(8)
KVCO_CODE = 3
KVCO_POINTS = (0.35, 0.475, 0.60, 0.725, 0.85)
PROCESSES = 3


def points():
    low, high = oscillator.WINDOW
    wanted = set()
    for mode in oscillator.MODES:
        wanted.update((mode, code, vtune) for code in CODES for vtune in (low, high))
        wanted.update((mode, KVCO_CODE, vtune) for vtune in KVCO_POINTS)
    return sorted(wanted)


def sweep(where):
    with ThreadPoolExecutor(PROCESSES) as pool:
        gains = pool.submit(oscillator.loop_gains, where)
        push = pool.submit(oscillator.pushing, "high", KVCO_CODE, KVCO_POINTS[2], where)
        runs = dict(zip(points(), pool.map(lambda point: oscillator.run_point(*point, where), points())))
        return runs, {**gains.result(), "high_push_mhz_v": push.result() / 1e6}


def figures(runs, gains):
    low, high = oscillator.WINDOW
    printed = {}
    for mode in oscillator.MODES:
        curves = {code: [runs[mode, code, low]["frequency"], runs[mode, code, high]["frequency"]] for code in CODES}
        fmin, fmax = oscillator.band_edges(curves)
        printed[f"{mode}_fmin_ghz"] = fmin / 1e9
        printed[f"{mode}_fmax_ghz"] = fmax / 1e9
        printed[f"{mode}_overlap_pct"] = oscillator.overlap_pct(curves)
        printed[f"{mode}_span_min_pct"] = min(abs(b / a - 1) * 100 for a, b in curves.values())

        # rejection at both band edges, worse one
        edges = [point for point in ((mode, code, vtune) for code in CODES for vtune in (low, high))
                 if runs[point]["frequency"] in (fmin, fmax)]
        ratio = 0.5 if mode == "high" else 2.0
        printed[f"{mode}_reject_db"] = min(
            oscillator.rejection_db(runs[p]["time"], runs[p]["primary"], runs[p]["start"],
                                    runs[p]["frequency"], runs[p]["frequency"] * ratio) for p in edges)

        slope, spread = oscillator.local_kvco(KVCO_POINTS, [runs[mode, KVCO_CODE, v]["frequency"]
                                                            for v in KVCO_POINTS])
        printed[f"{mode}_kvco_spread_pct"] = spread
        printed[f"{mode}_kvco_mhz_v"] = (slope[1] + slope[2]) / 2 / 1e6
        centre = runs[mode, KVCO_CODE, KVCO_POINTS[2]]
        printed[f"{mode}_power_mw"] = centre["supply_current"] * sim.vdd() * 1e3
        printed[f"{mode}_primary_mv"] = centre["primary_swing"] * 1e3
        printed[f"{mode}_secondary_mv"] = centre["secondary_swing"] * 1e3
    printed.update(gains)
    return printed


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    low, high = oscillator.WINDOW
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for axis, mode in zip(axes, ("low", "high")):
        for code in CODES:
            vtunes = [v for (m, c, v) in runs if m == mode and c == code]
            vtunes.sort()
            axis.plot(vtunes, [runs[mode, code, v]["frequency"] / 1e9 for v in vtunes], marker=".",
                      label=f"code {code}")
        nominal = oscillator.MODES[mode]["nominal"] / 1e9
        axis.axhspan(nominal * 0.975, nominal * 1.025, color="0.9")
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("vtune (V)")
        axis.set_ylabel("frequency (GHz)")
        axis.set_xlim(low, high)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="draw the tuning curves into this PNG file")
    arguments = parser.parse_args()
    where = sim.folder()
    runs, gains = sweep(where)
    for name, value in figures(runs, gains).items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(runs, arguments.plot)


if __name__ == "__main__":
    main()
