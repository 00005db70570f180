# ============================================================================
# tb/test_cold_start.py   cold start runs whose edges benches/cold_start.py times
# ============================================================================
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import Fit, Plant, level

FIT       = os.environ.get("COLD_FIT", "")
OUT       = Path(os.environ.get("COLD_OUT", "."))
HOLD_US   = 3            # run on after the lock flag
LIMIT_US  = 60           # end of a run that never locks
SEARCH_US = 4            # search and close, after the bias wait
BEYOND    = 0.002        # target past the top of the chosen code, retry case


async def first(dut, condition, limit_us):
    end = get_sim_time("us") + limit_us
    while get_sim_time("us") < end:
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        if condition():
            return get_sim_time("ps")
    return None


async def cold_start(dut, retry):
    fit = Fit.read(FIT)
    dut.rst_n.value = 0
    dut.write.value = 0
    dut.address.value = 0
    dut.data.value = 0
    await Timer(1, "ns")
    plant = Plant(dut, fit)
    cocotb.start_soon(plant.run())
    await Timer(30, "ns")
    dut.rst_n.value = 1
    enable = await first(dut, lambda: level(dut.en_bias) == 1, 1)
    assert enable is not None, "en_bias never rose"

    began = await first(dut, lambda: level(dut.searching) == 1, 10)
    assert began is not None, "the search never started"
    ended = await first(dut, lambda: level(dut.searching) == 0, SEARCH_US)
    assert ended is not None, "the search never ended"

    # Retry: once the search has chosen, the oscillator moves so that the
    # target sits just past the top of that code's reach.
    steps = []
    if retry:
        code = int(dut.code.value)
        target = fit.ratio["high"] * plant.reference_hz
        plant.loop.scale = target / (fit.reach("high", code)[1] * (1 + BEYOND))
        steps.append(code)

    locked = await first(dut, lambda: level(dut.lock) == 1, LIMIT_US)
    assert locked is not None, f"no lock within {LIMIT_US} us (code {int(dut.code.value)})"
    steps.append(int(dut.code.value))
    await Timer(HOLD_US, "us")
    assert level(dut.lock) == 1, "lock dropped after it was flagged"
    if retry:
        assert steps[1] == steps[0] - 1, f"codes {steps}: the retry did not step once toward the target"

    record = {"fit": FIT, "retry": retry, "codes": steps, "enable_ps": enable, "search_ps": [began, ended],
              "lock_ps": locked,
              "end_ps": get_sim_time("ps"), "ref_rises_ps": plant.ref_rises, "fb_rises_ps": plant.fb_rises}
    (OUT / f"edges_{'retry' if retry else 'nominal'}.json").write_text(json.dumps(record))


@cocotb.test()
async def nominal(dut):
    """Cold start at the nominal target, no retry."""
    await cold_start(dut, retry=False)


@cocotb.test()
async def one_retry(dut):
    """Cold start whose first code fails the post-close check once."""
    await cold_start(dut, retry=True)
