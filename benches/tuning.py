# ============================================================================
# benches/tuning.py   tuning-path decks: node steps and baseband noise
# ============================================================================
import re
from pathlib import Path

import numpy as np

from regainclock import oscillator, sim, waves

# ----------------------------------------------------------------------------
# Nodes
# ----------------------------------------------------------------------------
MODE       = "high"
TAPS       = ("vvar0", "vvar1", "vvar2")
CHANNEL    = "xosc.vch"
# Each tail's current is stepped at its bias port and sensed at the tail devices'
# gate, behind the pass switches, whose noise the port's voltage would misread;
# the secondary driver's tail gates sit behind its tail filter, on gt.
TAILS      = {"core": ("ib_core", "xosc.xcore.ghi"), "driver": ("ib_sec", "xosc.xsec.gt")}
VARACTORS  = {"primary": "xosc.xvarp", "secondary": "xosc.xvars"}
SIDES      = ("a", "b")
NOISE_DECK = Path(__file__).with_name("tuning_noise.sp")

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
# Each step moves its node by a few tens of millivolts, small against the
# slices' C-V curvature. The base run shares the step runs' deck and timing,
# so their settling cancels in the differences.
TAP_STEP     = 0.03         # V in series with one tap
CHANNEL_STEP = 40e-6        # A into vch, about 25 mV on the follower's source
TAIL_STEPS   = {"core": 5e-6, "driver": 20e-6}   # A drawn from a tail bias, a tenth of 50 uA and 264 uA
GATE_STEP    = 0.3e-6       # A into each secondary gate, out of each primary gate, 30 mV

STEPS = ("base", "channel", "core", "driver", "tap0", "tap1", "tap2", "secondary")

# ----------------------------------------------------------------------------
# Noise sweep
# ----------------------------------------------------------------------------
LOW_HZ     = 1e4
HIGH_HZ    = 1e8
PER_DECADE = 10
TAP_HZ     = 1e6


class TuningError(ValueError):
    pass


def gates(varactor=None, slice_=None):
    """Gate nodes of the varactor slices, optionally of one varactor or one slice."""
    chosen = [VARACTORS[varactor]] if varactor else list(VARACTORS.values())
    slices = [slice_] if slice_ is not None else range(len(TAPS))
    return [f"{block}.g{side}{index}" for block in chosen for index in slices for side in SIDES]


def probed():
    """Nodes whose bias each step run prints: vch, the tail biases and every gate."""
    return [CHANNEL] + [sensed for _, sensed in TAILS.values()] + gates()


def label(node):
    return "op_" + re.sub(r"\W", "_", node)


# ----------------------------------------------------------------------------
# Bench at the lock point
# ----------------------------------------------------------------------------
def rerouted(text, levels):
    """The oscillator bench with a series source of the given level between each tap and the oscillator."""
    pattern = re.compile(r"^(Xbias\s.*?)\bvvar0 vvar1 vvar2\b", re.M)
    if len(pattern.findall(text)) != 1:
        raise TuningError("the oscillator bench has no single bias block with the three taps")
    text = pattern.sub(r"\1wvar0 wvar1 wvar2", text)
    return text + "".join(f"Vstep{index} {tap} w{tap[1:]} dc {level:g}\n"
                          for index, (tap, level) in enumerate(zip(TAPS, levels)))


def step_sources(step):
    """Extra sources and the three tap levels of one step."""
    levels = [0.0] * len(TAPS)
    if step == "base":
        return [], levels
    if step == "channel":
        return [f"Istep 0 {CHANNEL} dc {CHANNEL_STEP:g}"], levels
    if step in TAILS:
        return [f"Istep {TAILS[step][0]} 0 dc {TAIL_STEPS[step]:g}"], levels
    if step in ("tap0", "tap1", "tap2"):
        levels[int(step[3:])] = TAP_STEP
        return [], levels
    if step == "secondary":
        # The primary's gates are drawn down as far, so no net current reaches the tap filters.
        raised = [f"Iup{index} 0 {node} dc {GATE_STEP:g}" for index, node in enumerate(gates("secondary"))]
        lowered = [f"Idown{index} {node} 0 dc {GATE_STEP:g}" for index, node in enumerate(gates("primary"))]
        return raised + lowered, levels
    raise TuningError(f"no step {step!r}")


def step_deck(code, vtune, step, name):
    setting = oscillator.MODES[MODE]
    stop = setting["quick_settle"] + setting["quick_window"]
    sources, levels = step_sources(step)
    head, control = oscillator.transient_deck(MODE, code, vtune, name, stop=stop).split(".control\n", 1)
    probes = "op\n" + "".join(f"let {label(node)} = v({node})\nprint {label(node)}\n" for node in probed())
    return rerouted(head, levels) + "".join(line + "\n" for line in sources) + f".control\n{probes}{control}"


def step_run(code, vtune, step, where):
    """Frequency (Hz) of the oscillator and {node: bias (V)} with one step applied."""
    name = f"tuning_{step}"
    text = sim.run(name, step_deck(code, vtune, step, name), where)
    values = sim.measures(text)
    missing = [node for node in probed() if label(node) not in values]
    if missing:
        raise TuningError(f"{name} printed no bias of {', '.join(missing)}")
    setting = oscillator.MODES[MODE]
    time, columns = waves.read_wrdata(Path(where) / f"{name}.txt", ["primary", "secondary", "supply"])
    try:
        frequency_hz = oscillator.settled_frequency(time, columns["primary"], time[-1] - setting["quick_window"])
    except oscillator.OscillatorError as error:
        raise TuningError(f"{name}: {error}") from None
    return frequency_hz, {node: values[label(node)] for node in probed()}


# ----------------------------------------------------------------------------
# Baseband noise and gain
# ----------------------------------------------------------------------------
def deviation(weights):
    """Behavioural expression of the frequency deviation, sum of weight x v(node)."""
    if not weights:
        raise TuningError("no node weights")
    for node, weight in weights.items():
        if not np.isfinite(weight):
            raise TuningError(f"the weight of {node} is not finite")
    return " + ".join(f"({weight:.9e})*v({node})" for node, weight in weights.items())


def device_totals(vectors):
    """{device: density} of a noise plot's per-source vectors, without the parts of a device.

    ngspice lists a device's total as onoise_n.DEVICE and each of its generators as
    onoise_n.DEVICE_PART, so a name that extends another by _PART is left out."""
    names = {key[len("onoise_n."):]: value for key, value in vectors.items() if key.startswith("onoise_n.")}
    return {name: value for name, value in names.items()
            if not any(name.startswith(other + "_") for other in names if other != name)}


def noise_deck(code, vtune, weights, name):
    # In lock the driver's tail filter is in, its bypass open
    bench = oscillator._bench(MODE, code, vtune, fast=0)
    bench, found = re.subn(r"^(Vtune\s+vtune\s+0\s+)(\S+)$", r"\1dc \2 ac 1", bench, flags=re.M)
    if found != 1:
        raise TuningError("the oscillator bench has no single vtune source")
    template = NOISE_DECK.read_text()
    return bench + template.format(deviation=deviation(weights), per_decade=PER_DECADE, low=LOW_HZ,
                                   high=HIGH_HZ, name=name, tap=TAPS[-1], tap_hz=TAP_HZ)


def noise_run(code, vtune, weights, where, read_raw):
    """Frequency noise of each source (Hz^2/Hz), the gain from vtune (Hz/V) and a tap's density."""
    name = "tuning"
    text = sim.run(name, noise_deck(code, vtune, weights, name), where)
    values = sim.measures(text)
    if "tap_density" not in values:
        raise TuningError(f"{name} printed no tap density")
    vectors = read_raw(Path(where) / f"{name}_noise.raw")
    (Path(where) / f"{name}_noise.raw").unlink()
    frequency_hz = vectors.get("frequency")
    if frequency_hz is None:
        raise TuningError(f"{name}: the noise run has no frequency vector")
    sources = device_totals({key: value ** 2 for key, value in vectors.items()})
    if "onoise_spectrum" not in vectors or not sources:
        raise TuningError(f"{name}: the noise run lists no source or no total")
    total = vectors["onoise_spectrum"] ** 2
    if not np.allclose(sum(sources.values()), total, rtol=0.01, atol=0):
        raise TuningError(f"{name}: the sources do not add up to the total")
    gain_hz, columns = waves.read_wrdata(Path(where) / f"{name}_gain.txt", ["real", "imag"])
    return {"frequency_hz": frequency_hz, "sources": sources, "total": total,
            "gain_hz": gain_hz, "gain": columns["real"] + 1j * columns["imag"],
            "tap_density": values["tap_density"] ** 2}
