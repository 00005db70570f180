# ============================================================================
# benches/bank_step.py   bank code steps at 6.4 GHz
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from regainclock import sim  # noqa: E402

FREQUENCY = 6.4e9
CODES     = range(8)


def deck():
    """Eight banks, one a code, each between two antiphase half-volt sources at the winding's 0 V."""
    lines = ["Vdd     vdd     0  {vdd}"]
    for code in CODES:
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(3))
        lines += [f"Va{code}    a{code}     0  dc 0 ac 0.5",
                  f"Vb{code}    b{code}     0  dc 0 ac 0.5 180",
                  f"Xbank{code} a{code} b{code} {bits} vdd 0 bank"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let cdiff{code} = imag(-i(va{code}))/(2*pi*{FREQUENCY:g})" for code in CODES]
    lines += [f"echo \"cdiff{code} = $&cdiff{code}\"" for code in CODES]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def dnl_lsb(capacitance):
    """Largest deviation of one code step from the mean step, in mean steps."""
    capacitance = np.asarray(capacitance, float)
    if capacitance.shape != (len(CODES),) or not np.all(np.isfinite(capacitance)):
        raise ValueError(f"need {len(CODES)} finite capacitances, got {capacitance!r}")
    steps = np.diff(capacitance)
    mean = steps.mean()
    if mean <= 0:
        raise ValueError("the capacitance does not rise with the code")
    return float(np.max(np.abs(steps - mean)) / mean)


def main():
    where = sim.folder()
    found = sim.measures(sim.run("bank_step", deck(), where))
    missing = [code for code in CODES if f"cdiff{code}" not in found]
    if missing:
        raise sim.SimulationError(f"bank_step printed no capacitance for codes {missing}")
    capacitance = [found[f"cdiff{code}"] for code in CODES]
    for code, value in zip(CODES, capacitance):
        print(f"cdiff{code}_ff = {value * 1e15:.4f}")
    print(f"lsb_ff = {(capacitance[-1] - capacitance[0]) / (len(CODES) - 1) * 1e15:.4f}")
    print(f"dnl_lsb = {dnl_lsb(capacitance):.4f}")


if __name__ == "__main__":
    main()
