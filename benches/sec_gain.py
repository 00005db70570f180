# ============================================================================
# benches/sec_gain.py   high-mode loop gain, drawn driver on schematic tank
# ============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from regainclock import oscillator, sim  # noqa: E402

CODES    = (0, 3, 7)
VTUNES   = (0.35, 0.85)
TANK     = ("transformer", "varactor", "bank", "vco_core", "tune_follower", "tank_buffer", "bias", "reference")
WORKERS  = 2


def tank_netlist(drawn, where):
    """The cells' netlist with the schematic of every oscillator block that it lacks."""
    text = Path(drawn).read_text()
    held = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if "sec_driver" not in held:
        raise sim.SimulationError(f"{drawn} holds no sec_driver")
    lines = [text.rstrip(), *(f".include \"{ROOT / 'circuits' / f'{cell}.sp'}\"" for cell in TANK if cell not in held)]
    path = Path(where) / "tank_netlist.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    where = sim.folder()
    where.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_NETLIST"] = str(tank_netlist(sim.netlist(), where))
    points = [(code, vtune) for code in CODES for vtune in VTUNES]
    with ThreadPoolExecutor(WORKERS) as pool:
        gains = list(pool.map(lambda point: oscillator.resonance_gain("high", *point, where), points))
    for (code, vtune), gain in zip(points, gains):
        print(f"gain_c{code}_v{vtune * 100:.0f} = {gain:.4g}")
    print(f"high_loop_gain = {min(gains):.4g}")


if __name__ == "__main__":
    main()
