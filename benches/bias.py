#!/usr/bin/env python3
# ============================================================================
# benches/bias.py   bias block start-up from enable
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import sim, waves  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ENABLE_AT    = 20e-9
EDGE         = 1e-9
STOP         = 3.5e-6
LARGEST_STEP = 5e-9
CURRENT_BAND = 0.01
VOLTAGE_BAND = 2e-3
VTUNE        = 0.60

CURRENTS = ("ib_core", "ib_sec", "ib_cml", "ib_cp", "ib_drv")
VOLTAGES = ("vvar0", "vvar1", "vvar2", "vmid", "vsec", "vref")
TAPS     = ("vvar0", "vvar1", "vvar2")
PROBES   = {"vref": "xbias.vref", "fast": "xbias.fast"}


class BiasError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The loads are those of the IP during the bias wait: the core's reference
# diode and the follower on ib_core, the secondary driver's diode on ib_sec
# (its tails' gates stay off the line until the oscillator runs), the
# divider's two CML diodes, the pump's and the driver's diodes, both varactor
# blocks with gate_set high, so every gate sits on its tap line, and the
# secondary driver's gate resistors on vsec. The tank ports sit on ground.
#
# Gear, because trap rang from step to step on the currents through the
# zero-volt probes, by 2 % on ib_cml at tt. The final values come from an
# operating point after the transient with en held high: a dc value on the
# pulse source would also set the transient's starting point, and the block
# would start already enabled.
def deck(name, supply):
    probed = " ".join(f"m_{current}" if current in CURRENTS else current for current in
                      ("ib_core", "ib_sec", "ib_cml", "ib_cp", "ib_drv", "vmid", "vvar0", "vvar1", "vvar2", "vsec"))
    values = [f"i(vm_{current})" for current in CURRENTS] + [f"v({PROBES.get(node, node)})" for node in VOLTAGES]
    finals = [f"let final_{node} = {value}" for node, value in zip(CURRENTS + VOLTAGES, values)]
    return f"""Vdd      vdd      0  {{vdd}}
Ven      en       0  pulse(0 {{vdd}} {ENABLE_AT:g} {EDGE:g} {EDGE:g} 1 2)
Vtune    vtune    0  {VTUNE:g}
Vset     set      0  {{vdd}}
Xbias    en {probed} vdd 0 bias
{"".join(f"Vm_{current} {current} m_{current} 0{chr(10)}" for current in CURRENTS)}
* loads
XLcore   ib_core ib_core vdd vdd sg13_lv_pmos w=16u l=0.25u ng=4
Xfol     vtune vch ib_core vdd 0 tune_follower
XLsec    ib_sec  ib_sec  vdd vdd sg13_lv_pmos w=64u l=0.25u ng=16
XLcml1   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcml2   ib_cml  ib_cml  0   0   sg13_lv_nmos w=8u  l=0.5u  ng=4
XLcp     ib_cp   ib_cp   0   0   sg13_lv_nmos w=20u l=1u    ng=2
XLdrv    ib_drv  ib_drv  0   0   sg13_lv_nmos w=1u  l=0.3u
Xvarp    0 0 vch vvar0 vvar1 vvar2 set 0 0 vdd vdd 0 varactor
Xvars    0 0 vch vvar0 vvar1 vvar2 set 0 0 vdd vdd 0 varactor
XRsp     vsec    gsp     0   rppd w=0.5u l=96u
XRsn     vsec    gsn     0   rppd w=0.5u l=96u
XCsp     gsp     0   cap_cmim w=14u l=14u
XCsn     gsn     0   cap_cmim w=14u l=14u
Cw_vmid  vmid    0   5f

.control
set num_threads=1
set wr_singlescale
option method=gear
tran {LARGEST_STEP / 5:g} {STOP:g} 0 {LARGEST_STEP:g}
wrdata {name}.txt {" ".join(values)} v({PROBES["fast"]}) v(en)
alter Ven dc = {supply:g}
op
{chr(10).join(finals)}
print {" ".join(f"final_{node}" for node in CURRENTS + VOLTAGES)}
.endc
"""


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
def settle_time(time, value, final, band):
    """Time after which value stays within band of final to the end of the record."""
    time, value = waves.record(time, value)
    if not (np.isfinite(final) and np.isfinite(band) and band > 0):
        raise BiasError(f"final value {final!r} or band {band!r} can't judge settling")
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise BiasError(f"still {value[-1] - final:+.4g} from {final:.6g} at the end of the record")
    # Interpolate to the band edge between the last point outside and the first inside
    edge = final + np.sign(value[last] - final) * band
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def worst(times):
    """(name, time) of the latest of {name: time}."""
    if not times:
        raise BiasError("no output to judge")
    name = max(times, key=lambda key: times[key])
    if not np.isfinite(times[name]):
        raise BiasError(f"{name} has no settling time")
    return name, times[name]


def timer_open(time, fast, vdd):
    """Time at which fast falls through vdd/2, opening the tap filters' bypass."""
    falls = waves.crossings(time, fast, vdd / 2, "fall")
    if falls.size != 1:
        raise BiasError(f"fast fell through {vdd / 2:g} V {falls.size} times, not once")
    return float(falls[0])


def figures(time, columns, finals, vdd):
    """Settling of every output from the enable edge, the timer and its margin over the taps, in us."""
    enable = waves.crossings(time, columns["en"], vdd / 2, "rise")
    if enable.size != 1:
        raise BiasError(f"en rose {enable.size} times, not once")
    settle = {}
    for name in CURRENTS + VOLTAGES:
        if name not in finals or name not in columns:
            raise BiasError(f"{name} is missing")
        band = CURRENT_BAND * abs(finals[name]) if name in CURRENTS else VOLTAGE_BAND
        settle[name] = settle_time(time, columns[name], finals[name], band) - enable[0]
    timer = timer_open(time, columns["fast"], vdd) - enable[0]
    slowest, worst_time = worst(settle)
    slowest_tap, tap_time = worst({name: settle[name] for name in TAPS})
    slowest_current, current_time = worst({name: settle[name] for name in CURRENTS})
    printed = {"bias_settle_us": max(worst_time, 0.0) * 1e6, "bias_timer_us": timer * 1e6,
               "bias_timer_margin_us": (timer - tap_time) * 1e6,
               "bias_tap_settle_us": tap_time * 1e6, "bias_current_settle_us": current_time * 1e6}
    printed |= {f"{name}_settle_us": value * 1e6 for name, value in settle.items()}
    return printed, (slowest, slowest_tap, slowest_current)


def temperature():
    """The run's temperature in C; signoff sets it, and a crossing run differs from its corner's."""
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    try:
        value = float(text)
    except ValueError:
        raise BiasError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    if not -60 <= value <= 175:
        raise BiasError(f"SIGNOFF_TEMP {value:g} C is out of range")
    return value


def pump_reference_ua(finals):
    """The current in uA that the block sources into the pump's reference diode.

    The zero-volt probe reads a sourced output as negative, so one unit reads +50."""
    value = finals.get("ib_cp")
    if value is None or not np.isfinite(value):
        raise BiasError("no final pump reference current")
    return -value * 1e6


def finals_from(text):
    printed = sim.measures(text)
    finals = {}
    for name in CURRENTS + VOLTAGES:
        key = f"final_{name}"
        if key not in printed or not np.isfinite(printed[key]):
            raise BiasError(f"the operating point printed no {key}")
        finals[name] = printed[key]
    return finals


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    where = sim.folder()
    name = f"bias_start_{sim.corner()}_t{temperature():g}"
    text = sim.run(name, deck(name, sim.vdd()), where)
    finals = finals_from(text)
    time, columns = waves.read_wrdata(where / f"{name}.txt", list(CURRENTS + VOLTAGES) + ["fast", "en"])
    printed, slowest = figures(time, columns, finals, sim.vdd())
    for name, value in finals.items():
        print(f"final_{name} = {value:.9g}")
    printed["ib_cp_ua"] = pump_reference_ua(finals)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"# slowest output {slowest[0]}, tap {slowest[1]}, current {slowest[2]}")


if __name__ == "__main__":
    try:
        main()
    except (BiasError, waves.WaveformError, sim.SimulationError) as error:
        print(f"bias bench: {error}", file=sys.stderr)
        sys.exit(1)
