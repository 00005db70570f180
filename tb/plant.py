# ============================================================================
# tb/plant.py   the loop model around the logic, from a corner's fit
# ============================================================================
"""The logic's pins driven by model/loop.py.

Between the logic's events the plant advances the loop model's own filter
(third order, with the varactor load), oscillator curves (one monotone cubic a
code), detector (pump current and mismatch of the trim in use, reset pulse,
leakage, and the zero-charge offset interpolated at vtune) and divider delay,
all read from one corner's fit, as the loop benches compare them with the
transistors. This file keeps only the clocking of the logic's pins: events are
placed in femtoseconds, rounded to the nearest, and the model is advanced to
the instant that the simulator keeps.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The root goes first even where PYTHONPATH lists it already: behind a bench's
# own folder, benches/model.py would stand in for the model package.
if sys.path[0] != str(ROOT):
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.loop import RATIOS, ModelError, Stepper  # noqa: E402

WINDOW = (0.35, 0.85)
VMID   = 0.60
CODES  = 8
MODES  = ("high", "low")
FITS   = Path(__file__).resolve().parent / "fits"
FS     = 1e-15

# Varactor gate biases at start-up, from the bias bench at tt, ss and ff and
# the crossings at -40 and 125 C (signoff sim, schematic, 2026-12-25). Until
# TAP_DELAY the taps sit near zero, which leaves the high-mode oscillator about
# 5.8 % fast (each slice's frequency sensitivity times its gate voltage, code
# 2). Then they overshoot and settle. 0.058 times the taps' summed error over
# their summed values was at most 5.75e-3 at 0.5 us, 7.6e-4 at 1.0 us and
# 8.2e-5 at 1.6 us, each at tt and -40 C, the slowest run from 1 us on;
# TAP_TAIL and TAP_TAU pass through its figures at 1.0 and 1.6 us.
TAP_ERROR = 0.058
TAP_DELAY = 0.3e-6
TAP_TAIL  = 1.0e-2
TAP_TAU   = 0.27e-6

# The divider's stages reset low and ripple up on the prescaler's first edge,
# which comes on average one oscillator cycle after the release
PRESCALER_WAIT = 1.0


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Fit of one corner
# ----------------------------------------------------------------------------
class Fit:
    """One corner's fit as the model bench writes it, read through the model's own
    checks, with each mode's zero-charge offsets."""

    def __init__(self, data, source="fit"):
        if not isinstance(data, dict):
            raise FitError(f"{source}: not a JSON object")
        try:
            measure.check_fit(data)
            self.corner = data["corner"]
            self.reference_hz = float(data["reference_hz"])
            modes, pump = data["modes"], data["pump"]
            self.ratio = {mode: int(modes[mode]["ratio"]) for mode in MODES}
            self.trim = {mode: list(modes[mode]["trim"]) for mode in MODES}
            self.divider_delay = {mode: float(modes[mode]["divider_delay_s"]) for mode in MODES}
            self.curves = {mode: [measure.curve(data, mode, code) for code in range(CODES)] for mode in MODES}
            self.zero_offsets = {mode: {float(vtune): float(offset)
                                        for vtune, offset in modes[mode]["zero_offsets"].items()}
                                 for mode in MODES}
            for mode in MODES:
                measure.offset_at(self.zero_offsets[mode], VMID)
            self.offset_points = {mode: (np.array(sorted(self.zero_offsets[mode])),
                                         np.array([self.zero_offsets[mode][v] for v in sorted(self.zero_offsets[mode])]))
                                  for mode in MODES}
            # Every trim's detector, and the filter, as the loop model takes them
            self.detector = {trim: measure.parameters(data, "high", 0, trim) for trim in range(CODES)}
        except ModelError as error:
            raise FitError(f"{source}: {error}") from None
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise FitError(f"{source}: missing or garbled {error}") from None
        self.source = source
        self.netlist = data.get("netlist", "unknown")
        self.leak_a = float(pump["leak_a"])
        self.reset_s = float(pump["reset_s"])

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError:
            raise FitError(f"fit {path} is missing") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: {error}") from None
        return cls(data, str(path))

    @classmethod
    def load(cls, corner, folder=FITS):
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise FitError(f"no fit for corner {corner}: {path} is missing")
        fit = cls.read(path)
        if fit.corner != corner:
            raise FitError(f"{path} holds corner {fit.corner!r}")
        return fit

    def f(self, mode, code, vtune):
        """Oscillator frequency of the model's curve."""
        return float(self.curves[mode][code](vtune))

    def reach(self, mode, code):
        ends = (self.f(mode, code, WINDOW[0]), self.f(mode, code, WINDOW[1]))
        return min(ends), max(ends)

    def middle(self, mode, code):
        return self.f(mode, code, VMID)

    def zero_offset(self, mode, vtune):
        """fb minus reference at zero net charge, at vtune, in seconds, as model/loop.py takes it."""
        return float(np.interp(vtune, *self.offset_points[mode]))


# ----------------------------------------------------------------------------
# Loop: the model's filter and oscillator
# ----------------------------------------------------------------------------
class Loop:
    """model/loop.py's filter nodes and oscillator phase, with the frequency scaled by
    a test's factor and by the taps' start-up error.

    The fit's curves end at the window, so the pump's current stops where the
    filter's input node reaches a window end, as the pump's sources leave
    saturation there, rather than run on an extrapolated curve."""

    def __init__(self, fit):
        self.fit = fit
        self.scale = 1.0
        self.offset = 0.0
        self.model = Stepper(fit.detector[0], VMID, compliance=WINDOW)

    @property
    def phase(self):
        return self.model.phase

    @property
    def vtune(self):
        return self.model.vtune

    @property
    def level(self):
        """The filter's settled level, on C1, which the pump's own ripple hardly moves."""
        return float(self.model.x[1])

    def frequency(self, mode, code):
        """f(vtune) of the code in use, with the test's scale and the taps' error."""
        curve, factor = self.fit.curves[mode][code], self.scale * (1 + self.offset)
        return lambda vtune: factor * curve(vtune)

    def current(self, trim, up, dn, enabled):
        """Pump current into the filter: the trim's up and down currents while enabled, and the leakage."""
        detector = self.fit.detector[trim]
        return self.fit.leak_a + ((detector.up_a * up - detector.down_a * dn) if enabled else 0.0)

    def charge(self):
        detector, x = self.fit.detector[0], self.model.x
        return detector.c2 * x[0] + detector.c1 * x[1] + (detector.c3 + detector.c_load) * x[2]

    def preset(self):
        self.model.preset(VMID)


# ----------------------------------------------------------------------------
# Plant driving the logic's clocks and detector inputs
# ----------------------------------------------------------------------------
def tap_error(elapsed):
    """Fractional frequency error of the settling taps, elapsed seconds after the bias starts."""
    if elapsed is None or elapsed < TAP_DELAY:
        return TAP_ERROR
    return TAP_TAIL * math.exp(-(elapsed - TAP_DELAY) / TAP_TAU)


def level(handle):
    """0 or 1, or None for an unknown bit."""
    value = handle.value
    return int(value) if value.is_resolvable else None


class Plant:
    """Reference clock, oscillator, divider and detector around the logic.

    fb is its own clock, made from the model's oscillator phase, and never from
    the reference edges. The divider's first toggle comes PRESCALER_WAIT
    oscillator cycles after its release and every later one N/2 cycles after the
    one before; each reaches fb the fit's divider delay after its oscillator
    edge. The detector sees the later of its inputs delayed by the zero-charge
    offset at the filter's level (C1) at that instant, as the model's detector
    does at the lock vtune.
    Times are integer femtoseconds; the lists hold picoseconds.
    """

    # The logic's outputs change one flop delay after its reference edge, as
    # in the relock bench's bridges
    CONTROL_PS = 150

    def __init__(self, dut, fit, reference_hz=None, feedback="loop", fixed_hz=None):
        self.dut = dut
        self.fit = fit
        self.loop = Loop(fit)
        self.reference_hz = reference_hz or fit.reference_hz
        self.feedback = feedback
        self.fixed_hz = fixed_hz
        self.ref_rises = []
        self.fb_rises = []
        self.releases = []
        self.unknown = []
        self.fb_level = 0
        self.up = 0
        self.dn = 0
        self.now = 0

    def controls(self):
        dut = self.dut
        names = ("en_bias", "en_osc", "en_div", "div_rst", "pfd_rst", "en_cp", "preset", "hi")
        values = {name: level(getattr(dut, name)) for name in names}
        for name in ("h", "l", "t"):
            value = getattr(dut, name).value
            values[name] = int(value) if value.is_resolvable else None
        if None in values.values():
            self.unknown.append(sorted(name for name, value in values.items() if value is None))
        return values

    def set_detector(self, up, dn):
        if up != self.up:
            self.up = up
            self.dut.up.value = up
        if dn != self.dn:
            self.dn = dn
            self.dut.dn.value = dn

    async def run(self, wait=None):
        """Drive the pins for ever; wait(step) lets the simulator move on by step fs."""
        if wait is None:
            from cocotb.triggers import Timer
            from cocotb.utils import get_sim_time

            self.now = int(get_sim_time("fs"))

            async def wait(step):
                await Timer(step, "fs")

        dut, fit, loop = self.dut, self.fit, self.loop
        now = self.now
        half = 0.5 / self.reference_hz / FS
        ref_start, ref_index = now, 1
        next_ref = ref_start + half
        fixed_half = 0.5 / self.fixed_hz / FS if self.fixed_hz else None
        fixed_next = now + fixed_half if fixed_half else None
        ref_level = 0
        control_at = reset_at = up_at = dn_at = None
        divider_on = False
        threshold = 0.0
        toggles = []
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.up.value = 0
        dut.dn.value = 0

        def due(moment):
            return moment is not None and round(moment) <= now

        stale = True
        bias_start = None
        while True:
            # Controls are read one flop delay after each reference rising edge
            if stale:
                c = self.controls()
                stale = False
            mode = "high" if c["hi"] else "low"
            code = (c["h"] if c["hi"] else c["l"]) or 0
            ratio = fit.ratio[mode]
            oscillating = bool(c["en_osc"]) and self.feedback == "loop"

            # Divider reset and release
            if c["div_rst"] or not c["en_div"]:
                divider_on = False
                toggles.clear()
                if self.fb_level and self.feedback == "loop":
                    self.fb_level = 0
                    dut.fb.value = 0
            elif not divider_on and oscillating:
                divider_on = True
                threshold = loop.phase + PRESCALER_WAIT
                self.releases.append(now / 1000)
            if c["preset"]:
                loop.preset()
            if c["pfd_rst"]:
                reset_at = up_at = dn_at = None
                self.set_detector(0, 0)

            # Taps settling after the bias starts
            if not c["en_bias"]:
                bias_start = None
            elif bias_start is None:
                bias_start = now
            loop.offset = tap_error(None if bias_start is None else (now - bias_start) * FS)

            # Next event: the oscillator's next divider toggle, or an edge or read
            frequency = loop.frequency(mode, code) if oscillating else None
            current = loop.current(c["t"] or 0, self.up, self.dn, bool(c["en_cp"]))
            waiting = [next_ref, control_at, reset_at, up_at, dn_at, fixed_next if self.feedback == "fixed" else None,
                       toggles[0] if toggles else None]
            horizon = min(moment for moment in waiting if moment is not None)
            crossing = None
            if divider_on and oscillating:
                cycles = threshold - loop.phase
                found = 0.0 if cycles <= 0 else loop.model.time_to(cycles, current, max(round(horizon) - now, 0) * FS,
                                                                   frequency)
                crossing = None if found is None else now + found / FS
            target = horizon if crossing is None else min(horizon, crossing)
            step = max(round(target) - now, 0)
            if step:
                loop.model.advance(current, step * FS, frequency)
                await wait(step)
                now += step
                self.now = now

            # Events due now
            if due(control_at):
                stale = True
                control_at = None
            if due(crossing):
                toggles.append(crossing + fit.divider_delay[mode] / FS)
                threshold += ratio / 2
            if due(next_ref):
                ref_level ^= 1
                dut.ref_clk.value = ref_level
                ref_index += 1
                next_ref = ref_start + ref_index * half
                if ref_level:
                    control_at = now + self.CONTROL_PS * 1000
                    self.ref_rises.append(now / 1000)
                    if not c["pfd_rst"] and not self.up and up_at is None:
                        up_at = now + max(fit.zero_offset(mode, loop.level), 0.0) / FS
            fb_edge = False
            if self.feedback == "fixed" and due(fixed_next):
                fixed_next += fixed_half
                fb_edge = True
            elif self.feedback == "loop" and toggles and due(toggles[0]):
                toggles.pop(0)
                fb_edge = True
            if fb_edge:
                self.fb_level ^= 1
                dut.fb.value = self.fb_level
                if self.fb_level:
                    self.fb_rises.append(now / 1000)
                    if not c["pfd_rst"] and not self.dn and dn_at is None:
                        dn_at = now + max(-fit.zero_offset(mode, loop.level), 0.0) / FS
            if due(up_at):
                up_at = None
                self.set_detector(1, self.dn)
            if due(dn_at):
                dn_at = None
                self.set_detector(self.up, 1)
            if due(reset_at):
                reset_at = None
                self.set_detector(0, 0)
            if self.up and self.dn and reset_at is None:
                reset_at = now + fit.reset_s / FS
