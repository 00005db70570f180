# ============================================================================
# tb/plant.py   behavioural loop around the logic, from a corner's fit
# ============================================================================
import json
import math
from pathlib import Path

import numpy as np

WINDOW = (0.35, 0.85)
VMID   = 0.60
CODES  = 8
MODES  = ("high", "low")
FITS   = Path(__file__).resolve().parent / "fits"

# Varactor gate biases at start-up, from a bias start-up run at tt: the taps
# follow the bandgap through their bypassed filters and settle with TAP_TAU
# after TAP_DELAY. Taps at zero leave the high-mode oscillator about 5.8 %
# fast (each slice's frequency sensitivity times its gate voltage, code 2).
TAP_ERROR = 0.058
TAP_DELAY = 0.25e-6
TAP_TAU   = 0.33e-6


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Fit of one corner
# ----------------------------------------------------------------------------
def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} must be a positive number, found {value!r}")
    return float(value)


class Fit:
    """f(code, vtune) of both modes, pump and filter of one corner."""

    def __init__(self, data, source="fit"):
        if not isinstance(data, dict):
            raise FitError(f"{source}: not a JSON object")
        try:
            self.corner = data["corner"]
            self.reference_hz = positive(data["reference_hz"], "reference_hz")
            modes = data["modes"]
            pump = data["pump"]
            filter_ = data["filter"]
        except (KeyError, TypeError) as missing:
            raise FitError(f"{source}: missing {missing}") from None
        self.source = source
        self.netlist = data.get("netlist", "unknown")
        self.ratio, self.vtune, self.frequency, self.trim, self.divider_delay = {}, {}, {}, {}, {}
        for mode in MODES:
            if mode not in modes:
                raise FitError(f"{source}: mode {mode} missing")
            entry = modes[mode]
            try:
                ratio = entry["ratio"]
                vtune = np.array(entry["vtune"], dtype=float)
                frequency = np.array(entry["frequency_hz"], dtype=float)
                self.divider_delay[mode] = float(entry.get("divider_delay_s", 0.0))
            except (KeyError, TypeError, ValueError) as error:
                raise FitError(f"{source}: {mode} mode: {error}") from None
            if ratio not in (16, 32):
                raise FitError(f"{source}: {mode} mode ratio {ratio!r}")
            if vtune.ndim != 1 or len(vtune) < 2 or np.any(np.diff(vtune) <= 0):
                raise FitError(f"{source}: {mode} mode vtune points must rise")
            if frequency.shape != (CODES, len(vtune)) or not np.all(np.isfinite(frequency)) \
                    or np.any(frequency <= 0):
                raise FitError(f"{source}: {mode} mode needs {CODES} positive curves of {len(vtune)} points")
            self.ratio[mode], self.vtune[mode], self.frequency[mode] = ratio, vtune, frequency
            self.trim[mode] = entry.get("trim")
        self.unit_a = positive(pump.get("unit_a"), "pump unit_a")
        self.base_units = positive(pump.get("base_units", 3), "pump base_units")
        self.reset_s = positive(pump.get("reset_s"), "pump reset_s")
        self.r1 = positive(filter_.get("r1"), "filter r1")
        self.c1 = positive(filter_.get("c1"), "filter c1")
        self.c2 = positive(filter_.get("c2"), "filter c2") + float(filter_.get("c3", 0.0)) \
            + float(filter_.get("c_load", 0.0))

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
        """Oscillator frequency, held at the window ends."""
        grid = self.vtune[mode]
        value = min(max(vtune, WINDOW[0]), WINDOW[1])
        return float(np.interp(value, grid, self.frequency[mode][code]))

    def reach(self, mode, code):
        ends = (self.f(mode, code, WINDOW[0]), self.f(mode, code, WINDOW[1]))
        return min(ends), max(ends)

    def middle(self, mode, code):
        return self.f(mode, code, VMID)


# ----------------------------------------------------------------------------
# Loop: detector, pump, second-order filter, oscillator and divider
# ----------------------------------------------------------------------------
class Loop:
    """Continuous state between events; the pump current is constant in between.

    vtune sits on C2 (with C3 and the varactor load), which R1 ties to C1. The
    charge on both and their difference relax in closed form.
    """

    def __init__(self, fit):
        self.fit = fit
        self.scale = 1.0
        self.offset = 0.0
        self.v1 = VMID
        self.v2 = VMID
        self.phase = 0.0
        self.tau = fit.r1 * fit.c1 * fit.c2 / (fit.c1 + fit.c2)

    def vtune_after(self, current, dt):
        fit = self.fit
        total = fit.c1 + fit.c2
        charge = fit.c1 * self.v1 + fit.c2 * self.v2 + current * dt
        final = current * self.tau / fit.c2
        difference = final + (self.v2 - self.v1 - final) * math.exp(-dt / self.tau)
        v2 = (charge + fit.c1 * difference) / total
        return v2, v2 - difference

    def advance(self, current, dt, mode, code, running):
        """Move the filter and the oscillator phase (cycles) on by dt seconds."""
        if running:
            points = [self.vtune_after(current, step)[0] for step in (0.0, dt / 2, dt)]
            rates = [self.frequency(mode, code, v) for v in points]
            self.phase += dt * (rates[0] + 4 * rates[1] + rates[2]) / 6
        self.v2, self.v1 = self.vtune_after(current, dt)
        low, high = WINDOW
        if not low <= self.v2 <= high:
            # The pump runs out of compliance: vtune stops at the window end.
            self.v2 = self.v1 = min(max(self.v2, low), high)

    def frequency(self, mode, code, vtune):
        return self.scale * (1 + self.offset) * self.fit.f(mode, code, vtune)

    def charge(self):
        return self.fit.c1 * self.v1 + self.fit.c2 * self.v2

    def preset(self):
        self.v1 = self.v2 = VMID


# ----------------------------------------------------------------------------
# Plant driving the logic's clocks and detector inputs
# ----------------------------------------------------------------------------
def tap_error(elapsed):
    """Fractional frequency error of the settling taps, elapsed seconds after the bias starts."""
    if elapsed is None or elapsed < TAP_DELAY:
        return TAP_ERROR
    return TAP_ERROR * math.exp(-(elapsed - TAP_DELAY) / TAP_TAU)


def level(handle):
    """0 or 1, or None for an unknown bit."""
    value = handle.value
    return int(value) if value.is_resolvable else None


class Plant:
    """Reference clock, oscillator, divider and detector around the logic.

    fb is its own clock, made from the oscillator phase, and never from the
    reference edges. The divider's stages reset low and ripple up on the
    prescaler's first edge, so its first rising edge comes one oscillator
    cycle (the prescaler's mean wait) and the fit's divider delay after its
    release, and every later edge N/2 cycles after the one before. The delay
    is counted in oscillator cycles at the nominal frequency.
    """

    def __init__(self, dut, fit, reference_hz=None, feedback="loop", fixed_hz=None):
        self.dut = dut
        self.fit = fit
        self.loop = Loop(fit)
        self.reference_hz = reference_hz or fit.reference_hz
        self.half_ps = 0.5e12 / self.reference_hz
        self.feedback = feedback
        self.fixed_hz = fixed_hz
        self.ref_rises = []
        self.fb_rises = []
        self.releases = []
        self.unknown = []
        self.fb_level = 0
        self.up = 0
        self.dn = 0

    # The logic's outputs change one flop delay after its reference edge, as
    # in the relock bench's bridges
    CONTROL_PS = 150

    def lead(self, mode):
        """Oscillator cycles from the divider's release to its first rising edge."""
        return 1.0 + self.fit.divider_delay[mode] * self.fit.ratio[mode] * self.reference_hz

    def controls(self):
        dut = self.dut
        names = ("en_bias", "en_osc", "en_div", "div_rst", "pfd_rst", "en_cp", "preset", "hi")
        values = {name: level(getattr(dut, name)) for name in names}
        values["h"] = int(dut.h.value) if dut.h.value.is_resolvable else None
        values["l"] = int(dut.l.value) if dut.l.value.is_resolvable else None
        values["t"] = int(dut.t.value) if dut.t.value.is_resolvable else None
        if None in values.values():
            self.unknown.append(sorted(name for name, value in values.items() if value is None))
        return values

    async def run(self):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        now = float(get_sim_time("ps"))
        next_ref = now + self.half_ps
        ref_level = 0
        reset_at = None
        divider_on = False
        release_phase = 0.0
        toggles = 0
        fixed_next = now + (0.5e12 / self.fixed_hz if self.fixed_hz else 0.0)
        control_at = None
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.up.value = 0
        dut.dn.value = 0

        stale = True
        bias_start = None
        while True:
            # Controls are read one flop delay after each reference rising edge
            if stale:
                c = self.controls()
                stale = False
            mode = "high" if c["hi"] else "low"
            code = (c["h"] if c["hi"] else c["l"]) or 0
            ratio = self.fit.ratio[mode]
            oscillating = bool(c["en_osc"]) and self.feedback == "loop"
            in_reset = bool(c["div_rst"]) or not c["en_div"]

            # Divider reset and release
            if in_reset:
                divider_on = False
                if self.fb_level and self.feedback == "loop":
                    self.fb_level = 0
                    dut.fb.value = 0
            elif not divider_on and oscillating:
                divider_on = True
                release_phase = self.loop.phase
                toggles = 0
                self.releases.append(now)
            if c["preset"]:
                self.loop.preset()
            if c["pfd_rst"]:
                reset_at = None
                if self.up or self.dn:
                    self.up = self.dn = 0
                    dut.up.value = 0
                    dut.dn.value = 0

            # Next event
            candidates = [next_ref]
            fb_time = None
            if self.feedback == "fixed":
                fb_time = fixed_next
            elif divider_on and oscillating:
                wanted = release_phase + self.lead(mode) + toggles * ratio / 2
                rate = self.loop.frequency(mode, code, self.loop.v2)
                fb_time = now + max((wanted - self.loop.phase) / rate * 1e12, 0.0)
            if fb_time is not None:
                candidates.append(fb_time)
            if reset_at is not None:
                candidates.append(reset_at)
            if control_at is not None:
                candidates.append(control_at)
            target = min(candidates)
            step = max(1, math.ceil(target - now - 1e-6)) if target > now else 0

            # Taps settling after the bias starts
            if not c["en_bias"]:
                bias_start = None
            elif bias_start is None:
                bias_start = now
            self.loop.offset = tap_error(None if bias_start is None else (now - bias_start) * 1e-12)

            # Filter and oscillator over the interval
            icp = self.fit.unit_a * (self.fit.base_units + (c["t"] or 0))
            current = icp * (self.up - self.dn) if c["en_cp"] else 0.0
            if step:
                self.loop.advance(current, step * 1e-12, mode, code, oscillating)
                await Timer(step, "ps")
                now += step
            if control_at is not None and control_at <= now + 0.5:
                stale = True
                control_at = None

            # Events due now
            if next_ref <= now + 0.5:
                ref_level ^= 1
                dut.ref_clk.value = ref_level
                next_ref += self.half_ps
                if ref_level:
                    control_at = now + self.CONTROL_PS
                    self.ref_rises.append(now)
                    if not c["pfd_rst"] and not self.up:
                        self.up = 1
                        dut.up.value = 1
            fb_edge = False
            if self.feedback == "fixed" and fixed_next <= now + 0.5:
                fixed_next += 0.5e12 / self.fixed_hz
                fb_edge = True
            elif fb_time is not None and self.feedback == "loop" and divider_on and oscillating:
                wanted = release_phase + self.lead(mode) + toggles * ratio / 2
                if self.loop.phase >= wanted - 1e-3:
                    toggles += 1
                    fb_edge = True
            if fb_edge:
                self.fb_level ^= 1
                dut.fb.value = self.fb_level
                if self.fb_level:
                    self.fb_rises.append(now)
                    if not c["pfd_rst"] and not self.dn:
                        self.dn = 1
                        dut.dn.value = 1
            if reset_at is not None and reset_at <= now + 0.5:
                reset_at = None
                self.up = self.dn = 0
                dut.up.value = 0
                dut.dn.value = 0
            if self.up and self.dn and reset_at is None:
                reset_at = now + self.fit.reset_s * 1e12
