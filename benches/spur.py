#!/usr/bin/env python3
# ============================================================================
# benches/spur.py   detector, pump and filter in lock, reference spur
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import oscillator, pump, sim, waves  # noqa: E402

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
# One simulation at a time: signoff gives a command bench one core
WORKERS     = 1


# ----------------------------------------------------------------------------
# Bias block and the stages it feeds
# ----------------------------------------------------------------------------
def bias_and_loads():
    return """Vdd      vdd      0  {vdd}
Vload    vload    0  {vdd}
Xbias    vdd ib_core ib_sec ib_cml ib_cp ib_drv vmid vvar0 vvar1 vvar2 vsec vdd 0 bias
XLcore   ib_core ib_core vload vload sg13_lv_pmos w=16u l=0.25u ng=4
XLsec    ib_sec  ib_sec  vload vload sg13_lv_pmos w=16u l=0.25u ng=4
XLcml1   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcml2   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLdrv    ib_drv  ib_drv  0   0   sg13_lv_nmos w=1u  l=0.3u
"""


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
    lines = [bias_and_loads(), trim_sources(trims[0]),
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
# Lock deck: open loop at a fixed phase offset
# ----------------------------------------------------------------------------
def lock_deck(name, trim, offset):
    period = 1 / REFERENCE
    high = period / 2 - EDGE
    stop = FIRST_EDGE + PERIODS * period
    return (bias_and_loads() + trim_sources(trim) + f"""
Vref     ref_src  0  pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {high:g} {period:g})
Rref     ref_src  ref  {SOURCE_OHMS}
Vfb      fb_src   0  pulse(0 {{vdd}} {FIRST_EDGE + offset:g} {EDGE:g} {EDGE:g} {high:g} {period:g})
Rfb      fb_src   fb   {SOURCE_OHMS}
Vrst     rst      0  0
Vpre     preset   0  pwl(0 {{vdd}} {PRESET_END:g} {{vdd}} {PRESET_END + 50e-12:g} 0)
Xpfd     ref fb rst up upb dn dnb vdd 0 pfd
Xcp      up upb dn dnb t0 t1 t2 vdd pump_out ib_cp vdd 0 cp
Vmeter   pump_out in  0
Xfilter  in vtune preset vmid 0 loop_filter
XCvar    vtune 0 cap_cmim w=20u l=20u
.control
set wr_singlescale
tran 5p {stop:g} 0 5p
wrdata {name}.txt v(vtune) i(Vmeter) i(Vdd) v(up) v(dn)
.endc
""")


def lock_run(trim, offset):
    where = sim.folder()
    name = f"spur_t{trim}_{offset * 1e12:+.2f}ps".replace("+", "p").replace("-", "m").replace(".", "_")
    sim.run(name, lock_deck(name, trim, offset), where)
    time, columns = waves.read_wrdata(where / f"{name}.txt", ["vtune", "current", "supply", "up", "dn"])
    charge = pump.net_charge(time, columns["current"], REFERENCE, MEASURED)
    ripple = pump.tone_amplitude(time, columns["vtune"], REFERENCE, MEASURED)
    supply = -pump.net_charge(time, columns["supply"], REFERENCE, MEASURED) * REFERENCE
    overlap = min(pump.pulse_width(time, columns[signal], sim.vdd() / 2, REFERENCE, MEASURED)
                  for signal in ("up", "dn"))
    return {"offset": offset, "charge": charge, "ripple": ripple, "supply": supply,
            "overlap": overlap, "vtune": float(columns["vtune"][-1])}


def lock(trim):
    """Short secant search for the phase offset with zero net charge a period."""
    current = pump.pump_current(trim)
    runs = [lock_run(trim, 0.0)]
    while abs(runs[-1]["charge"]) > current * CLOSE and len(runs) < SEARCH_RUNS:
        offset = pump.next_offset([(run["offset"], run["charge"]) for run in runs], current)
        runs.append(lock_run(trim, offset))
    best = min(runs, key=lambda run: abs(run["charge"]))
    if abs(best["charge"]) > current * 4 * CLOSE:
        raise pump.MeasureError(f"trim {trim}: no zero-charge offset within {len(runs)} runs: {runs}")
    zero = pump.zero_offset([(run["offset"], run["charge"]) for run in runs], current)
    return {**best, "zero": zero}


# ----------------------------------------------------------------------------
# Oscillator gain at the code nearest the target
# ----------------------------------------------------------------------------
def oscillator_gains(pool, modes=tuple(TARGET)):
    """{mode: (code, Kvco in Hz/V)}, every run of a stage submitted at once.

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
        gains[mode] = (codes[mode], pump.fit_kvco(low, high))
    return gains


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def sampled():
    """A mismatch sample run: signoff sets SIGNOFF_SEED for those alone."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def spur_figures(mode, code, gain, trim, result):
    """Spur of one mode and what it rests on: code, Kvco, trim and vtune ripple."""
    return {f"{mode}_dbc": pump.spur_dbc(gain, result["ripple"], REFERENCE),
            f"{mode}_ripple_mv": result["ripple"] * 1e3, f"{mode}_kvco_mhz_per_v": gain / 1e6,
            f"{mode}_code": code, f"{mode}_trim": trim}


def sample_main():
    """The one sampled row, spur_high_mismatch, needs the high-mode spur alone."""
    with ThreadPoolExecutor(WORKERS) as pool:
        code, gain = oscillator_gains(pool, ("high",))["high"]
    trim = pump.choose_trim(gain, "high")
    figures = spur_figures("high", code, gain, trim, lock(trim))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    if sampled():
        sample_main()
        return
    figures = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        gains = oscillator_gains(pool)
        trims = {mode: pump.choose_trim(gains[mode][1], mode) for mode in TARGET}
        searches = {trim: pool.submit(lock, trim) for trim in sorted(set(trims.values()))}
        statics = pool.submit(static_figures, sorted(searches))
        locks = {mode: searches[trims[mode]].result() for mode in TARGET}
        mismatch, leakage = statics.result()

    for mode in TARGET:
        code, gain = gains[mode]
        result = locks[mode]
        figures |= spur_figures(mode, code, gain, trims[mode], result)
        figures[f"{mode}_offset_ps"] = result["zero"] * 1e12
        figures[f"{mode}_vtune"] = result["vtune"]
        figures[f"{mode}_supply_ma"] = result["supply"] * 1e3
    figures["offset_abs_ps"] = pump.offset_magnitude_ps({mode: locks[mode]["zero"] for mode in TARGET})
    figures["pfd_reset_min_ps"] = min(result["overlap"] for result in locks.values()) * 1e12
    figures["pfd_reset_max_ps"] = max(result["overlap"] for result in locks.values()) * 1e12
    figures["cp_mismatch_pct"] = mismatch
    figures["cp_leak_na"] = leakage * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, waves.WaveformError, pump.MeasureError, oscillator.OscillatorError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
