#!/usr/bin/env python3
# ============================================================================
# scripts/crossings.py   block benches at the crossings of the ranges
# ============================================================================
import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "regainclock.toml"

# Runs A and B are signoff runs of a corner at other conditions. Runs C and D
# repeat a corner's own run with the passives of the other direction, which
# signoff sim does not set apart from the corner.
CROSSINGS = {
    "A": {"corner": "ss", "at": ["temp=-40"], "about": "slow and cold, ss with wcs passives, -40 C, 1.14 V"},
    "B": {"corner": "ff", "at": ["temp=125", "vdd=1.14"], "about": "fast and hot, ff with bcs passives, 125 C, 1.14 V"},
    "C": {"corner": "ss", "passives": "bcs", "about": "ss with bcs passives, 125 C, 1.14 V"},
    "D": {"corner": "ff", "passives": "wcs", "about": "ff with wcs passives, -40 C, 1.26 V"},
}
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")


def bench_entry(name):
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no bench {name} in {CONFIG}")


def signoff_run(bench, corner, at):
    """signoff sim of one corner at other conditions; returns its run folder."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    subprocess.run(command, cwd=ROOT, check=False)
    runs = ROOT / "build" / "signoff" / f"regainclock.sim.{bench}" / "spec" / bench
    found = [runs / corner] if not at else sorted(runs.glob(f"{corner}_*"), key=lambda path: path.stat().st_mtime)
    folder = found[-1] if found else runs / corner
    if not folder.is_dir():
        raise SystemExit(f"signoff sim left no run folder for {bench} at {corner}")
    return folder


def swapped(text, passives):
    """Header text with the resistor and capacitor corners replaced."""
    text, count = re.subn(r"(cornerRES\.lib\s+res_)\w+", rf"\g<1>{passives}", text)
    text, found = re.subn(r"(cornerCAP\.lib\s+cap_)\w+", rf"\g<1>{passives}", text)
    if count != 1 or found != 1:
        raise SystemExit("the header names no single resistor and capacitor corner")
    return text


def passive_run(bench, corner, passives):
    """The corner's own run again with the other passives; returns the printed figures."""
    source = signoff_run(bench, corner, [])
    folder = source.with_name(f"{corner}_{passives}_passives")
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    entry = bench_entry(bench)
    # the start-up file that signoff wrote for its own runs of this bench
    startup = {"SPICE_USERINIT_DIR": str(source.parents[2] / "spice"), "PDK": "ihp-sg13g2"}
    if not (source.parents[2] / "spice" / ".spiceinit").is_file():
        raise SystemExit(f"no .spiceinit beside {source}")
    if "deck" in entry:
        (folder / "run.sp").write_text(swapped((source / "run.sp").read_text(), passives))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | startup)
    else:
        header = folder / "header.spice"
        header.write_text(swapped((source / "header.spice").read_text(), passives))
        environment = os.environ | startup | {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                    "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner,
                                    "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives,
                                    "SIGNOFF_VDD": "1.14" if corner == "ss" else "1.26",
                                    "SIGNOFF_TEMP": "125" if corner == "ss" else "-40", "SIGNOFF_SEED": ""}
        done = subprocess.run(shlex.split(entry["command"]), cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"{bench} {corner} with {passives} passives failed; see {folder / 'run.log'}", file=sys.stderr)
    return dict(FIGURE.findall(done.stdout))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("runs", nargs="*", default=sorted(CROSSINGS))
    options = parser.parse_args()
    for run in options.runs:
        crossing = CROSSINGS[run]
        print(f"== {options.bench}, run {run}: {crossing['about']}", flush=True)
        if "passives" in crossing:
            for name, value in passive_run(options.bench, crossing["corner"], crossing["passives"]).items():
                print(f"{name} = {value}")
        else:
            folder = signoff_run(options.bench, crossing["corner"], crossing["at"])
            print(f"# figures in {folder}")


if __name__ == "__main__":
    main()
