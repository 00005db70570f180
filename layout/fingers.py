# ============================================================================
# layout/fingers.py   merge extracted MOS fingers into multi-finger devices
# ============================================================================
"""Magic extracts every gate finger as a device of its own, so a tail of 560
fingers would cost 560 PSP instances in each oscillator run. Fingers with the
same model, length, finger width, gate, body and source/drain pair are one
device with ng fingers; the kit's model takes as, ad, ps and pd as given for
the whole device, so the fingers' areas and perimeters add. Wiring capacitors
and every other element pass through unchanged.

Magic writes pre_layout=0, which takes the model's own estimate of the
gate-to-contact capacitance out on the ground that extraction finds it. Magic's
rules for this kit find about 0.006 fF/um of it where the model's estimate is
about 0.13 fF/um, so the merged devices keep pre_layout=1.

    fingers.py EXTRACTED MERGED
"""
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = found.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)


def parse_device(line):
    """(name, nets, model, {parameter: text}) of an X line with four nets and a MOS model."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"a MOS line needs a name, four nets and a model: {line!r}")
    name, nets, model = words[0], words[1:5], words[5]
    parameters = {}
    for word in words[6:]:
        key, sign, text = word.partition("=")
        if not sign or not key or not text:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    return name, nets, model, parameters


def merge(lines):
    """The lines of one extracted subcircuit with parallel fingers merged."""
    groups, order = {}, []
    for line in lines:
        words = line.split()
        if not words or words[0][:1].upper() != "X" or not MOS & set(words):
            order.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = parse_device(line)
        if model not in MOS:
            raise NetlistError(f"{name}: the model is not the sixth word: {line!r}")
        fingers = int(value(parameters.get("ng", "1")))
        if fingers < 1:
            raise NetlistError(f"{name} has ng={fingers}")
        finger_width = value(parameters["w"]) / fingers
        parameters["pre_layout"] = "1"
        fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in (*SUMMED, "ng")))
        key = (model, gate, body, frozenset((drain, source)), round(finger_width * 1e9), fixed)
        sizes = {size: value(parameters.get(size, "0")) for size in SUMMED}
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, body], "model": model,
                           "fixed": fixed, "sizes": sizes, "ng": fingers}
            order.append(key)
            continue
        kept = groups[key]
        if kept["nets"][0] != drain:
            sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
            sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
        for size in SUMMED:
            kept["sizes"][size] += sizes[size]
        kept["ng"] += fingers
    return [line if isinstance(line, str) else _device_line(groups[line]) for line in order]


def _device_line(device):
    sizes = " ".join(f"{size}={device['sizes'][size]:.6g}" for size in SUMMED)
    fixed = " ".join(f"{key}={text}" for key, text in device["fixed"])
    return f"{device['name']} {' '.join(device['nets'])} {device['model']} {sizes} ng={device['ng']} {fixed}".rstrip()


def merge_file(extracted, merged):
    text = Path(extracted).read_text()
    lines = _joined(text.splitlines())
    if not any(line.lower().startswith(".subckt") for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{extracted}: no subcircuit")
    before = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)
    result = merge(lines)
    after = sum(1 for line in result if line.split()[5:6] and line.split()[5] in MOS)
    result.insert(1, f"* {before} extracted fingers merged into {after} devices by layout/fingers.py")
    Path(merged).write_text("\n".join(result) + "\n")
    return before, after


def _joined(lines):
    """Lines with SPICE continuations (+) joined, blank lines dropped."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.rstrip())
    return joined


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    before, after = merge_file(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: {before} fingers into {after} devices")


if __name__ == "__main__":
    main()
