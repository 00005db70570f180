# ============================================================================
# tb/test_logic.py   self-checking cases of the logic around the plant
# ============================================================================
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from plant import Fit, Plant, level

CORNERS    = os.environ.get("LOGIC_CORNERS", "tt ss ff").split()
FITS       = os.environ.get("LOGIC_FITS", None)
OUTPUTS    = ("en_bias", "en_osc", "gate_set", "drv_fast", "en_div", "en_cp", "en_drv", "preset", "div_rst", "pfd_rst",
              "hi", "h", "l", "t", "lock", "no_band", "searching", "code")
RESOLUTION = 0.004       # nearest-code decision, fraction of the target
LOCK_US    = 40
HOLD_US    = 5
START_US   = 8           # bias wait, then the search starts
SEARCH_US  = 3           # longest search at any corner
RELOCK_US  = 6           # relock after a transient hit, from its end

# Register map
CONTROL, FORCED      = 0, 1
HIGH, STANDBY, FORCE = 0x1, 0x2, 0x4


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def load(corner):
    return Fit.load(corner, FITS) if FITS else Fit.load(corner)


class Watch:
    """Unknown output bits, lock drops, forwarded clock and search times, sampled at every reference edge."""

    def __init__(self, dut):
        self.dut = dut
        self.unknown = []
        self.lock_drops = 0
        self.searches = []
        self.early_drive = 0
        self.running = True

    async def run(self):
        was_locked = False
        search_start = None
        while self.running:
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, "ps")
            bad = [name for name in OUTPUTS if not getattr(self.dut, name).value.is_resolvable]
            if bad:
                self.unknown.append(bad)
                continue
            locked = level(self.dut.lock) == 1
            if was_locked and not locked:
                self.lock_drops += 1
            was_locked = locked
            if level(self.dut.en_drv) == 1 and not locked:
                self.early_drive += 1
            now = cocotb.utils.get_sim_time("ns") / 1000
            if level(self.dut.searching) == 1 and search_start is None:
                search_start = now
            elif level(self.dut.searching) == 0 and search_start is not None:
                self.searches.append(now - search_start)
                search_start = None


async def start(dut, corner, mode="high", **plant_options):
    """Reset the logic, start the plant and the watch, and set the mode."""
    fit = load(corner)
    dut.rst_n.value = 0
    dut.write.value = 0
    dut.address.value = 0
    dut.data.value = 0
    await Timer(1, "ns")
    plant = Plant(dut, fit, **plant_options)
    cocotb.start_soon(plant.run())
    await Timer(30, "ns")
    dut.rst_n.value = 1
    watch = Watch(dut)
    cocotb.start_soon(watch.run())

    # Registers leave reset on the third reference edge after rst_n
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    if mode == "low":
        await write(dut, CONTROL, 0)
    return fit, plant, watch


async def write(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.write.value = 1
    dut.address.value = address
    dut.data.value = data
    await FallingEdge(dut.ref_clk)
    dut.write.value = 0


async def wait_for(dut, condition, limit_us):
    """True once condition() holds at a reference edge, False after limit_us."""
    end = cocotb.utils.get_sim_time("us") + limit_us
    while cocotb.utils.get_sim_time("us") < end:
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        if condition():
            return True
    return False


def locked(dut):
    return level(dut.lock) == 1


def code_of(dut):
    return int(dut.code.value)


def target_hz(fit, plant, mode):
    return fit.ratio[mode] * plant.reference_hz


def check_nearest(fit, plant, mode, code):
    """The nearest code by mid-window frequency, or its neighbour where it can't reach."""
    target = target_hz(fit, plant, mode) / plant.loop.scale
    distance = [abs(fit.middle(mode, c) / target - 1) for c in range(8)]
    nearest = distance.index(min(distance))
    low, high = fit.reach(mode, nearest)
    if low <= target <= high:
        assert distance[code] <= distance[nearest] + RESOLUTION, \
            f"code {code} is {distance[code]:.4%} from the target, code {nearest} is {distance[nearest]:.4%}"
    else:
        assert abs(code - nearest) == 1, f"code {code}, where code {nearest} is nearest and can't reach"
    low, high = fit.reach(mode, code)
    assert low <= target <= high, f"code {code} can't reach the target"


def check_clean(watch, plant):
    assert not watch.unknown, f"unknown outputs at {len(watch.unknown)} edges, first {watch.unknown[0]}"
    assert not plant.unknown, f"plant read unknown controls, first {plant.unknown[0]}"
    assert not watch.early_drive, f"forwarded clock enabled without lock at {watch.early_drive} edges"
    slow = [f"{time:.2f}" for time in watch.searches if time > SEARCH_US]
    assert not slow, f"searches took {', '.join(slow)} us against {SEARCH_US} us"


async def lock_and_hold(dut, fit, plant, watch, mode):
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), \
        f"no lock within {LOCK_US} us (code {code_of(dut)}, no_band {level(dut.no_band)})"
    assert level(dut.hi) == (mode == "high")
    check_nearest(fit, plant, mode, code_of(dut))
    drops = watch.lock_drops
    await Timer(HOLD_US, "us")
    assert watch.lock_drops == drops and locked(dut), "lock dropped while held"


def reference_for(fit, mode, frequency_hz):
    return frequency_hz / fit.ratio[mode]


# ----------------------------------------------------------------------------
# Lock in both modes
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mode=["high", "low"])
async def lock(dut, corner, mode):
    """Cold start, search and lock at the nominal target."""
    fit, plant, watch = await start(dut, corner, mode)
    await lock_and_hold(dut, fit, plant, watch, mode)
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, code=[1, 4, 6])
async def search_after_taps(dut, corner, code):
    """The search counts only after the varactor gate biases have settled."""
    fit = load(corner)
    fit, plant, watch = await start(dut, corner, "high", reference_hz=reference_for(fit, "high", fit.middle("high", code)))
    assert await wait_for(dut, lambda: level(dut.searching) == 1, START_US), "search did not start"
    assert abs(plant.loop.offset) < 1e-4, f"the search starts with the taps {plant.loop.offset:.2%} off"
    assert await wait_for(dut, lambda: level(dut.searching) == 0, 10), "search did not end"
    assert code_of(dut) == code, f"the search chose code {code_of(dut)}"
    check_clean(watch, plant)


# ----------------------------------------------------------------------------
# Targets between codes and beyond a code's reach
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, case=[("high", 2), ("high", 5), ("low", 3)])
async def code_boundary(dut, corner, case):
    """Target halfway between the mid-window frequencies of two codes."""
    mode, code = case
    fit = load(corner)
    middle = (fit.middle(mode, code) * fit.middle(mode, code + 1)) ** 0.5
    fit, plant, watch = await start(dut, corner, mode, reference_hz=reference_for(fit, mode, middle))
    await lock_and_hold(dut, fit, plant, watch, mode)
    assert code_of(dut) in (code, code + 1)
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, beyond=[0.001, 0.003])
async def beyond_reach(dut, corner, beyond):
    """Target just past the top of code 3 from the start."""
    fit = load(corner)
    top = fit.reach("high", 3)[1] * (1 + beyond)
    fit, plant, watch = await start(dut, corner, "high", reference_hz=reference_for(fit, "high", top))
    await lock_and_hold(dut, fit, plant, watch, "high")
    low, high = fit.reach("high", code_of(dut))
    assert low <= top <= high
    assert level(dut.no_band) == 0
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, beyond=[0.001, 0.003])
async def drift_beyond_reach(dut, corner, beyond):
    """Lock on code 3, then the oscillator drifts until the target is past its top."""
    fit = load(corner)
    middle = fit.middle("high", 3)
    fit, plant, watch = await start(dut, corner, "high", reference_hz=reference_for(fit, "high", middle))
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no first lock"
    assert code_of(dut) == 3
    plant.loop.scale = middle / (fit.reach("high", 3)[1] * (1 + beyond))
    assert await wait_for(dut, lambda: not locked(dut), 30), "slip not flagged as loss of lock"
    assert await wait_for(dut, lambda: locked(dut), 2 * LOCK_US), \
        f"no relock (code {code_of(dut)}, no_band {level(dut.no_band)})"
    assert code_of(dut) == 2, f"stepped to code {code_of(dut)}"
    assert level(dut.no_band) == 0
    check_clean(watch, plant)


# ----------------------------------------------------------------------------
# No code reaches the target
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, case=[("high", 0, 0.001), ("high", 7, 0.003), ("low", 0, 0.003)])
async def no_band(dut, corner, case):
    """Target past code 0 or code 7: no lock, no_band raised at that code."""
    mode, code, beyond = case
    fit = load(corner)
    low, high = fit.reach(mode, code)
    target = high * (1 + beyond) if code == 0 else low / (1 + beyond)
    fit, plant, watch = await start(dut, corner, mode, reference_hz=reference_for(fit, mode, target))
    assert await wait_for(dut, lambda: level(dut.no_band) == 1, 2 * LOCK_US), \
        f"no_band not raised (code {code_of(dut)}, lock {level(dut.lock)})"
    assert code_of(dut) == code
    assert watch.lock_drops == 0 and not locked(dut), "lock reported on a target no code reaches"
    check_clean(watch, plant)


# ----------------------------------------------------------------------------
# Feedback absent or an independent clock off frequency
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def fb_absent(dut, corner):
    """A dead oscillator: counts read zero, no lock, no_band at code 0."""
    fit, plant, watch = await start(dut, corner, "high", feedback="absent")
    assert await wait_for(dut, lambda: level(dut.no_band) == 1, 2 * LOCK_US), "no_band not raised"
    assert code_of(dut) == 0
    assert watch.lock_drops == 0 and not locked(dut)
    check_clean(watch, plant)


class Counts:
    """Feedback counts taken by the band search, with their window length."""

    def __init__(self, dut):
        self.dut = dut
        self.found = []

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await Timer(1, "ps")
            # READING is the fourth search state
            if level(dut.counter.sample_valid) == 1 and int(dut.search.state.value) == 3:
                length = int(dut.search.LONG.value) if level(dut.search.long_count) else int(dut.search.SHORT.value)
                self.found.append((length, int(dut.counter.sample_delta.value)))


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, offset=[0.03, -0.01])
async def fb_offset(dut, corner, offset):
    """fb a free clock off the reference: every count within half a period."""
    fit = load(corner)
    fb_hz = fit.reference_hz * (1 + offset)
    fit, plant, watch = await start(dut, corner, "high", feedback="fixed", fixed_hz=fb_hz)
    counts = Counts(dut)
    cocotb.start_soon(counts.run())
    assert await wait_for(dut, lambda: level(dut.searching) == 1, START_US), "search did not start"
    assert await wait_for(dut, lambda: level(dut.searching) == 0, 10), "search did not end"
    assert len(counts.found) >= 4, f"only {len(counts.found)} counts seen"
    for length, count in counts.found:
        expected = 2 * length * (1 + offset)
        assert abs(count - expected) <= 1, f"{length}-cycle count {count} half periods, expected {expected:.2f}"
    assert code_of(dut) == (7 if offset > 0 else 0)
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def forced_code(dut, corner):
    """A forced code skips the search and locks on that code."""
    fit = load(corner)
    distance = [abs(fit.middle("low", c) / (fit.ratio["low"] * fit.reference_hz) - 1) for c in range(8)]
    code = distance.index(min(distance))
    fit, plant, watch = await start(dut, corner, "low")
    await write(dut, FORCED, code)
    await write(dut, CONTROL, FORCE)
    searched = []

    async def search_watch():
        while True:
            await RisingEdge(dut.ref_clk)
            if level(dut.searching) == 1:
                searched.append(True)

    cocotb.start_soon(search_watch())
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no lock on the forced code"
    assert code_of(dut) == code and level(dut.hi) == 0
    assert not searched, "searched with a forced code"
    check_clean(watch, plant)


# ----------------------------------------------------------------------------
# Mode change, standby and wake, reset during a search
# ----------------------------------------------------------------------------
async def held_off_cycles(dut, limit_cycles=64):
    """Reference cycles with the core off, counted from the first one."""
    for _ in range(limit_cycles):
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        if level(dut.en_osc) == 0:
            break
    else:
        return 0
    off = 0
    while level(dut.en_osc) == 0 and off < 10000:
        off += 1
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
    return off


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, modes=[("high", "low"), ("low", "high")])
async def mode_change(dut, corner, modes):
    """Locked in one mode, switched to the other while running."""
    first, second = modes
    fit, plant, watch = await start(dut, corner, first)
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no first lock"
    await write(dut, CONTROL, HIGH if second == "high" else 0)
    off = await held_off_cycles(dut)
    assert off >= 2, f"core held off {off} reference cycles"
    await lock_and_hold(dut, fit, plant, watch, second)
    check_clean(watch, plant)


@cocotb.test()
async def gates_tied_through_first_start(dut):
    """gate_set ties the varactor gates from reset to four cycles after the core's first start."""
    await start(dut, "tt", "high")
    assert level(dut.gate_set) == 1 and level(dut.en_osc) == 0, "gates not tied before the core's first start"
    cycles = 0
    while level(dut.en_osc) == 0:
        assert level(dut.gate_set) == 1, "gates released before the core's first start"
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        cycles += 1
        assert cycles < 1000, "the core never started"
    tied = 0
    while level(dut.gate_set) == 1:
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        tied += 1
        assert tied < 100, "gates never released"
    assert tied == 4, f"gates tied {tied} cycles after the core's first start, not 4"
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no first lock"
    await write(dut, CONTROL, 0)
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        assert level(dut.gate_set) == 0, "gates tied again at a mode change"


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def standby_wake(dut, corner):
    """Standby keeps code, trim and vtune; wake restarts without a search."""
    fit, plant, watch = await start(dut, corner, "high")
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no first lock"
    kept = {name: int(getattr(dut, name).value) for name in ("code", "h", "l", "t", "hi")}
    await write(dut, CONTROL, HIGH | STANDBY)
    await Timer(20, "ns")
    for name in ("en_osc", "en_div", "en_cp", "preset", "lock"):
        assert level(getattr(dut, name)) == 0, f"{name} still high in standby"
    assert level(dut.en_bias) == 1, "bias off in standby"
    # The gates keep their charge in standby: held by drv_fast with the core
    # off, not tied to their taps, which the core's first start alone needs
    assert level(dut.gate_set) == 0, "varactor gates tied to their taps in standby"
    assert level(dut.drv_fast) == 1, "varactor gates' hold and driver tail bypass off in standby"
    charge = plant.loop.charge()
    edges = len(plant.fb_rises)
    await Timer(HOLD_US, "us")
    assert len(plant.fb_rises) == edges, "fb ran in standby"
    leaked = fit.leak_a * HOLD_US * 1e-6
    assert abs(plant.loop.charge() - charge - leaked) < 1e-18, "filter charge moved in standby beyond the leakage"
    for name, value in kept.items():
        assert int(getattr(dut, name).value) == value, f"{name} changed in standby"

    # Wake
    releases = len(plant.releases)
    await write(dut, CONTROL, HIGH)
    off = await held_off_cycles(dut)
    assert off >= 2, f"core held off {off} reference cycles on wake"
    # The detector is released one reference edge before the divider, whose
    # first fb edge follows its release within a fraction of a period
    running = 0
    detector = []
    gates = []
    bypass = []
    while level(dut.div_rst) == 1:
        detector.append(level(dut.pfd_rst))
        gates.append(level(dut.gate_set))
        bypass.append(level(dut.drv_fast))
        assert level(dut.searching) == 0 and level(dut.preset) == 0, "wake searched or preset vtune"
        await RisingEdge(dut.ref_clk)
        await Timer(1, "ps")
        running += 1
        assert running < 100, "divider never released"
    # High mode runs up 24 cycles, for the driver's tail line to recharge
    assert running == 25, f"oscillator ran {running} reference cycles before the divider release"
    assert all(bypass[:-1]) and bypass[-1] == 0 and level(dut.drv_fast) == 0, \
        f"driver tail filter bypass {bypass[-4:]} at the end of the run-up, not opened with the detector's release"
    assert detector[-1] == 0 and all(value == 1 for value in detector[:-1]), \
        f"detector reset {detector[-4:]} in the last cycles of the divider's reset, not released one edge before it"
    assert level(dut.pfd_rst) == 0, "detector not enabled at the divider release"
    assert not any(gates), f"varactor gates tied {sum(gates)} cycles of the wake's run-up"
    assert await wait_for(dut, lambda: len(plant.releases) > releases and plant.fb_rises
                          and plant.fb_rises[-1] > plant.releases[-1], 1), "no fb edge after release"
    release = plant.releases[-1]
    edge = max(t for t in plant.ref_rises if t <= release)
    assert abs(release - edge - plant.CONTROL_PS) < 1e-3, f"divider released {release - edge:.3f} ps after a reference edge"
    first_fb = min(t for t in plant.fb_rises if t > release)
    assert 0 < first_fb - edge < 0.5e12 / plant.reference_hz, \
        f"first fb edge {first_fb - edge:.0f} ps after the reference edge that released the divider"
    await lock_and_hold(dut, fit, plant, watch, "high")
    assert code_of(dut) == kept["code"]
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def reset_in_search(dut, corner):
    """Reset asserted halfway through a search, then a full start."""
    fit, plant, watch = await start(dut, corner, "high")
    assert await wait_for(dut, lambda: level(dut.searching) == 1, START_US), "search did not start"
    await Timer(1500, "ns")
    assert level(dut.searching) == 1
    watch.running = False
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await Timer(15, "ns")
    for name in ("en_bias", "en_osc", "en_cp", "lock", "searching", "no_band"):
        assert level(getattr(dut, name)) == 0, f"{name} not cleared by reset"
    assert level(dut.div_rst) == 1 and level(dut.pfd_rst) == 1
    dut.rst_n.value = 1
    watch = Watch(dut)
    cocotb.start_soon(watch.run())
    await lock_and_hold(dut, fit, plant, watch, "high")
    check_clean(watch, plant)


# ----------------------------------------------------------------------------
# Search time, a transient hit, and a step after the close
# ----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, case=[("high", 0.0), ("high", 3.5), ("high", 7.0), ("low", 1.5), ("low", 5.0)])
async def search_time(dut, corner, case):
    """Search at a code's middle or between two codes, within its time."""
    mode, position = case
    fit = load(corner)
    below = int(position)
    above = min(below + 1, 7)
    share = position - below
    target = fit.middle(mode, below) ** (1 - share) * fit.middle(mode, above) ** share
    fit, plant, watch = await start(dut, corner, mode, reference_hz=reference_for(fit, mode, target))
    assert await wait_for(dut, lambda: level(dut.searching) == 1, START_US), "search did not start"
    assert await wait_for(dut, lambda: level(dut.searching) == 0, 2 * SEARCH_US), "search did not end"
    await RisingEdge(dut.ref_clk)
    assert len(watch.searches) == 1, f"{len(watch.searches)} searches seen"
    duration = watch.searches[0]
    dut._log.info(f"search {duration:.3f} us, code {code_of(dut)}")
    assert duration <= SEARCH_US, f"search took {duration:.3f} us"
    check_nearest(fit, plant, mode, code_of(dut))
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, mode=["high", "low"])
async def hit_relock(dut, corner, mode):
    """Locked, the oscillator 5 % fast for 0.5 us: relock on the same code."""
    fit, plant, watch = await start(dut, corner, mode)
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), "no first lock"
    code = code_of(dut)
    await Timer(1, "us")
    plant.loop.scale = 1.05
    await Timer(500, "ns")
    plant.loop.scale = 1.0
    assert watch.lock_drops == 1, f"{watch.lock_drops} lock drops during the hit"
    start_us = cocotb.utils.get_sim_time("us")
    assert await wait_for(dut, lambda: locked(dut), RELOCK_US), \
        f"no relock within {RELOCK_US} us (code {code_of(dut)}, no_band {level(dut.no_band)})"
    dut._log.info(f"relock {cocotb.utils.get_sim_time('us') - start_us:.2f} us after the hit")
    assert code_of(dut) == code, f"relocked on code {code_of(dut)} after code {code}"
    drops = watch.lock_drops
    await Timer(HOLD_US, "us")
    assert watch.lock_drops == drops and locked(dut), "lock dropped while held"
    check_clean(watch, plant)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, case=[("high", 3, "up", 0.001), ("high", 4, "down", 0.003),
                                          ("low", 2, "up", 0.003)])
async def post_close_step(dut, corner, case):
    """The oscillator moves as the search ends, so the chosen code can't reach: one step after the close."""
    mode, code, side, beyond = case
    fit = load(corner)
    middle = fit.middle(mode, code)
    fit, plant, watch = await start(dut, corner, mode, reference_hz=reference_for(fit, mode, middle))
    assert await wait_for(dut, lambda: level(dut.searching) == 1, START_US), "search did not start"
    assert await wait_for(dut, lambda: level(dut.searching) == 0, 2 * SEARCH_US), "search did not end"
    assert code_of(dut) == code, f"the search chose code {code_of(dut)}"
    low, high = fit.reach(mode, code)
    plant.loop.scale = middle / (high * (1 + beyond)) if side == "up" else middle * (1 + beyond) / low
    assert await wait_for(dut, lambda: locked(dut), LOCK_US), \
        f"no lock after the step (code {code_of(dut)}, no_band {level(dut.no_band)})"
    expected = code - 1 if side == "up" else code + 1
    assert code_of(dut) == expected, f"locked on code {code_of(dut)}, expected {expected}"
    assert level(dut.no_band) == 0
    check_clean(watch, plant)
