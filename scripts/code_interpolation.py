#!/usr/bin/env python3
# ============================================================================
# scripts/code_interpolation.py   model's code interpolation against the osc bench
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from regainclock import oscillator, waves  # noqa: E402

POINT = re.compile(r"osc_(high|low)_c(\d)_v(\d\.\d{4})\.txt$")


def frequencies(folder):
    """{mode: {code: {vtune: Hz}}} of the osc bench's quick runs in folder."""
    found = {}
    for path in sorted(Path(folder).glob("osc_*_c*_v*.txt")):
        match = POINT.search(path.name)
        if not match:
            continue
        mode, code, vtune = match.group(1), int(match.group(2)), float(match.group(3))
        window = oscillator.MODES[mode]["quick_window"]
        time, columns = waves.read_wrdata(path, ["primary", "secondary", "supply"])
        value = oscillator.settled_frequency(time, columns["primary"], time[-1] - window)
        found.setdefault(mode, {}).setdefault(code, {})[vtune] = value
    return found


def errors(found):
    """{mode: {code: largest |interpolated / simulated - 1| in %}} at the vtunes every code has."""
    result = {}
    for mode, codes in found.items():
        shared = sorted(set.intersection(*(set(points) for points in codes.values())))
        if len(codes) < 8 or not shared:
            raise SystemExit(f"{mode}: the folder does not hold every code at shared vtune points")
        measured = {code: [codes[code][vtune] for vtune in shared] for code in measure.MEASURED_CODES}
        table = measure.interpolate_codes(measured)
        result[mode] = {code: float(np.max(np.abs(table[code] / [codes[code][v] for v in shared] - 1)) * 100)
                        for code in range(8) if code not in measure.MEASURED_CODES}
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the osc bench at one corner")
    options = parser.parse_args()
    for mode, codes in errors(frequencies(options.folder)).items():
        worst = max(codes, key=codes.get)
        listed = ", ".join(f"code {code} {value:.3f} %" for code, value in codes.items())
        print(f"{mode}: {listed}; largest {codes[worst]:.3f} % at code {worst}")


if __name__ == "__main__":
    main()
