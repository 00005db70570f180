# ============================================================================
# scripts/datasheet.py   datasheet from a signoff run's reports
# ============================================================================
import argparse
import datetime
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import (CORNERS, ReportError, cells, checked, included, load, partial, report, rows,  # noqa: E402
                     values, verdicts)

LEVELS = Path("circuits/levels")
PLL = LEVELS / "pll.sp"
LOGIC = Path("rtl/pll_logic.sv")
REGISTERS = Path("rtl/registers.sv")
RULE = re.compile(r"^#\s*-{20,}\s*$")

# Benches whose figures come from the fitted loop model: the model bench
# itself, and the logic bench whose cases close the logic around it
MODEL_BENCHES = ("model", "logic")
# The flow times the routed logic with its extracted parasitics
ROUTED_BENCHES = ("flow",)
ESTIMATE = "model.jitter"
NETLISTS = {"schematic": {"schematic"}, "extracted": {"configured", "layout"}}

WORDS = {
    "met":            "met",
    "missed":         "failed",
    "unmet":          "unmet",
    "not built":      "not built",
    "stretch met":    "met (stretch)",
    "stretch missed": "unmet (stretch)",
    "reported":       "reported",
    "not measured":   "not measured",
    "not run":        "not run",
}

# ----------------------------------------------------------------------------
# Ports, registers and plots
# ----------------------------------------------------------------------------
ANALOG_PORTS = {
    "ref":     ("input",  "Reference clock, 200 MHz"),
    "l[2:0]":  ("input",  "Low-mode bank code"),
    "h[2:0]":  ("input",  "High-mode bank code"),
    "hi":      ("input",  "Mode select, asserted for high mode"),
    "t[2:0]":  ("input",  "Pump current trim"),
    "en_bias": ("input",  "Bias generator enable"),
    "en_osc":  ("input",  "Oscillator enable"),
    "gate_set": ("input", "Ties the varactor gates to their bias taps, while the core is off and as it starts"),
    "drv_fast": ("input", "Bypasses the secondary driver's tail filter, from its enable until the detector starts"),
    "en_div":  ("input",  "Divider enable"),
    "en_cp":   ("input",  "Pump enable, the pump output is tristated while it is low"),
    "en_drv":  ("input",  "Forwarded-clock driver enable"),
    "preset":  ("input",  "Holds the filter at vmid with the loop open"),
    "div_rst": ("input",  "Divider reset"),
    "pfd_rst": ("input",  "Detector reset"),
    "clk_p":   ("output", "Forwarded clock, CML into 100 ohm differential"),
    "clk_n":   ("output", "Forwarded clock, complement"),
    "vdd_osc": ("supply", "Oscillator core, secondary driver, banks and tank buffer"),
    "vdd_ana": ("supply", "Pump, filter and bias generator"),
    "vdd_div": ("supply", "Dividers"),
    "vdd_dig": ("supply", "Detector and logic"),
    "vdd_drv": ("supply", "Forwarded-clock driver"),
    "vss":     ("ground", "Common ground"),
}

LOGIC_PORTS = {
    "ref_clk":   "Reference clock, 200 MHz",
    "rst_n":     "Reset, asserted low. Release it only once every supply has settled, because the bias "
                 "block's start timer runs from en_bias.",
    "fb":        "Feedback clock from the divider",
    "up":        "Detector up pulse",
    "dn":        "Detector down pulse",
    "write":     "Register write strobe",
    "address":   "Register address",
    "data":      "Register write data",
    "en_bias":   "Bias generator enable",
    "en_osc":    "Oscillator enable",
    "gate_set":  "Varactor gates tied to their taps, while the core is off and 4 cycles after it starts",
    "drv_fast":  "Secondary driver's tail filter bypassed until the detector starts (run-up 24 cycles high, 16 low)",
    "en_div":    "Divider enable",
    "en_cp":     "Pump enable",
    "en_drv":    "Forwarded-clock driver enable, with en_osc",
    "preset":    "Filter preset during the band search",
    "div_rst":   "Divider reset, released just after a reference edge",
    "pfd_rst":   "Detector reset",
    "hi":        "Active mode, asserted for high mode",
    "h":         "High-mode bank code, code 3 while low mode is active",
    "l":         "Low-mode bank code, code 3 while high mode is active",
    "t":         "Pump trim from the trim table, indexed by the chosen code",
    "lock":      "Lock detected",
    "no_band":   "No bank code reaches the target",
    "searching": "Band search running",
    "code":      "Bank code in use",
}

FIELDS = {
    "high_mode":   "1 selects high mode (6.4 GHz), 0 low mode (3.2 GHz)",
    "standby":     "1 enters standby, 0 wakes",
    "force_code":  "1 skips the band search and uses forced_code",
    "forced_code": "Bank code used while force_code is set",
}

PLOTS = (
    ("tuning_tt.png",
     "Oscillator frequency against vtune for every bank code at tt, low mode left and high mode right, with "
     "the nominal band of +-2.5 % shaded. Drawn by the osc bench's plot at tt from the schematic netlist of "
     "the clean-clone CI run of commit 60dee47, before the bank and the secondary driver were drawn "
     "(schematic)."),
    ("lock_high_tt.png",
     "High-mode settling at tt, phase error and vtune. The oscillator and divider are behavioural and fitted "
     "to that corner's runs, and the detector, pump, filter and bias are transistors. The shaded tail is "
     "where the residual error is judged. Drawn from the loop_high folder of the clean-clone CI run of "
     "commit 16c5a95 (schematic, bank and secondary driver extracted)."),
    ("phase_noise_tt.png",
     "High-mode phase noise at tt by source, an estimate from .noise and the impulse sensitivity function "
     "shaped by the loop. Drawn by the model bench at tt in the clean-clone CI run of commit 16c5a95 "
     "(model, estimate)."),
    ("model_high_tt.png",
     "Model against transistors at tt on a 50 ps phase step in high mode, the whole response of the model "
     "on the left and the first ten reference cycles against the transistor run on the right. Drawn from "
     "the model and loop_high folders of the clean-clone CI run of commit 16c5a95 (model, and transistors "
     "with the bank and secondary driver extracted)."),
    ("layout_bank.png",
     "Layout of the switched capacitor bank, drawn by make layout from the layout of commit 1e28d2b."),
    ("layout_sec_driver.png",
     "Layout of the secondary driver, the pair block beside the tail array with the filter's four MIMs over "
     "the tails, drawn by make layout from the layout of commit a5fca55."),
)

DESIGN = """\
regainclock is a dual-mode integer-N charge-pump PLL for the forwarded clock of
a die-to-die link, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 C). A
200 MHz reference gives 6.4 GHz in high mode (N = 32, for 12.8 Gb/s DDR lanes)
and 3.2 GHz in low mode (N = 16).

Both modes come from one LC oscillator on a double-tuned transformer whose two
resonances sit a factor of 2 apart. Low mode is the primary-dominated
resonance, which the core alone excites. High mode is the secondary-dominated
resonance, selected by a secondary driver that drives the secondary winding in
antiphase, and no switch sits in the tank for the mode. Each winding has a
3-bit capacitor bank, and MOS varactors on a follower of vtune tune within a
bank code.

The loop contains a TSPC phase-frequency detector, a current-steering charge
pump with a 3-bit current trim, a third-order passive filter, a CML divide-by-2
followed by four TSPC divide-by-2 stages (the fourth bypassed in low mode), a
bias generator and a CML forwarded-clock driver into 100 ohm. The logic runs on
the reference clock. It sequences start-up, searches for the bank code, detects
lock and loss of lock, and holds the registers, and its trim table sets the pump
current from the chosen bank code.

::

     ref 200 MHz --> PFD (TSPC) --up/dn--> CP (3-bit trim) --> filter (3rd order) --vtune--+
                      ^                                                                     |
                      | fb                                                                  v
       div mux <-- TSPC/2 x4 <-- CML-to-CMOS <-- CML /2 <-- tank buffer <-- oscillator: core, varactors,
       (bypasses the fourth stage in low mode)               |                banks, transformer, sec. driver
                                                             +--> CML driver --> clk_p/clk_n, 100 ohm
     bias generator --> every tail current and the varactor gate biases
"""

MODES = """\
The IP has two running modes and standby, set through the CONTROL register
(section 4). Reset selects high mode. A mode change holds the core off for at
least 2 reference cycles, restarts it in the new mode and runs the band search
again, unless force_code is set.

In standby the oscillator and dividers stop and the pump is tristated. The
bias, the bank code, the pump trim and the filter voltage are kept, so wake
skips the band search. The pump's sources keep running into its replica node,
so its current is there from the first comparison. On wake the dividers restart synchronised to the
reference, and the detector's first comparison is the next reference edge
against the first feedback edge.
"""


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def escape(text):
    return re.sub(r"([*`|\\])", r"\\\1", str(text))


def title(text, underline):
    return [text, underline * len(text), ""]


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + body:
        for index, cell in enumerate(row):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return lines + [""]


def paragraph(text):
    lines = []
    for block in text.strip().split("\n\n"):
        lines += textwrap.wrap(" ".join(block.split()), 79, break_long_words=False, break_on_hyphens=False) + [""]
    return lines


# ----------------------------------------------------------------------------
# Ports and registers from the sources
# ----------------------------------------------------------------------------
def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, flags=re.M | re.I)
    if not match:
        raise ReportError(f"{path}: no .subckt {name}")
    return match[1].split()


def buses(names):
    """Ports in order, with numbered ones (l0 l1 l2) joined as l[2:0]."""
    grouped, seen = [], {}
    for name in names:
        match = re.fullmatch(r"([a-z]+)(\d)", name)
        if match:
            if match[1] not in seen:
                seen[match[1]] = len(grouped)
                grouped.append([match[1], []])
            grouped[seen[match[1]]][1].append(int(match[2]))
        else:
            grouped.append([name, None])
    return [f"{name}[{max(bits)}:{min(bits)}]" if bits is not None else name for name, bits in grouped]


def analog_ports(path=PLL):
    body = []
    for port in buses(subckt_ports(path, "pll")):
        if port not in ANALOG_PORTS:
            raise ReportError(f"{path}: port {port} has no description")
        body.append([f"``{port}``", *ANALOG_PORTS[port]])
    return body


def logic_ports(path=LOGIC):
    text = Path(path).read_text()
    header = re.search(r"module\s+pll_logic\s*\((.*?)\);", text, flags=re.S)
    if not header:
        raise ReportError(f"{path}: no module pll_logic")
    body = []
    for direction, width, name in re.findall(r"\b(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", header[1]):
        if name not in LOGIC_PORTS:
            raise ReportError(f"{path}: port {name} has no description")
        body.append([f"``{name}{width}``", direction, LOGIC_PORTS[name]])
    if not body:
        raise ReportError(f"{path}: no ports")
    return body


def registers(path=REGISTERS):
    """Address, bits, field, reset value and description of every register field."""
    text = Path(path).read_text()
    addresses = {name: int(value) for name, value
                 in re.findall(r"localparam\s+logic\s*\[[\d:]+\]\s*(\w+)\s*=\s*\d+'d(\d+)", text)}
    reset = re.search(r"if\s*\(!rst_n\)\s*begin(.*?)end", text, flags=re.S)
    cases = re.search(r"case\s*\(address\)(.*?)endcase", text, flags=re.S)
    if not addresses or not reset or not cases:
        raise ReportError(f"{path}: no register map, reset or write case")
    resets = {name: int(value, 2 if base == "b" else 10)
              for name, base, value in re.findall(r"(\w+)\s*<=\s*\d+'([bd])(\d+)", reset[1])}

    body, label = [], None
    for line in cases[1].splitlines():
        match = re.match(r"\s*(\w+)\s*:", line)
        if match:
            label = match[1]
        for field, high, low in re.findall(r"(\w+)\s*<=\s*data\[(\d+)(?::(\d+))?\]", line):
            if label not in addresses or field not in resets or field not in FIELDS:
                raise ReportError(f"{path}: field {field} under {label} has no address, reset or description")
            bits = f"{high}:{low}" if low else high
            body.append([str(addresses[label]), label, bits, f"``{field}``", str(resets[field]), FIELDS[field]])
    if not body:
        raise ReportError(f"{path}: no register fields")
    return body


# ----------------------------------------------------------------------------
# Marks: model, schematic or extracted
# ----------------------------------------------------------------------------
def deck_cells(path, library, seen=()):
    """Library cells that a deck instantiates, through the levels it instantiates."""
    if not Path(path).is_file():
        raise ReportError(f"{path}: no deck")
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = set()
    for line in text.splitlines():
        if line[:1] not in ("x", "X"):
            continue
        name = [token for token in line.split() if "=" not in token][-1]
        if name in library:
            found.add(name)
        elif (LEVELS / f"{name}.sp").is_file() and name not in seen:
            found |= deck_cells(LEVELS / f"{name}.sp", library, (*seen, name))
    return found


class Marks:
    """The mark of each bench's figures, from the cells that the configuration draws."""

    def __init__(self, config):
        data = load(config)
        library = data.get("library", {})
        self.library = set(library.get("cells", [])) | {cell["name"] for cell in data.get("cell", [])}
        layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
        layouts.update({cell["name"]: cell["layout"] for cell in data.get("cell", []) if "layout" in cell})
        self.drawn = {name for name, layout in layouts.items() if layout}
        self.benches = {bench["name"]: bench for bench in data.get("bench", [])}

    def cells(self, bench):
        if bench not in self.benches:
            raise ReportError(f"no bench {bench} in the configuration")
        entry = self.benches[bench]
        if "deck" in entry:
            return deck_cells(entry["deck"], self.library)
        held = entry.get("cell", [])
        return {held} if isinstance(held, str) else set(held)

    def mark(self, figure):
        bench = figure.split(".")[0]
        if bench in MODEL_BENCHES:
            return "model"
        if bench in ROUTED_BENCHES:
            return "extracted"
        if bench in self.drawn:
            return "extracted"
        held = self.cells(bench)
        if not held:
            raise ReportError(f"bench {bench} holds no cell of the library, so its figures have no mark")
        return "extracted" if held & self.drawn else "schematic"

    def label(self, figure, found):
        """The mark of a row's figures, checked against the netlists that the run names.

        signoff names a run schematic when any block that it holds has no layout,
        so a bench that holds the drawn blocks beside schematic ones is marked
        schematic with the drawn blocks it extracted named."""
        kind = self.mark(figure)
        named = {netlist for pairs in found.values() for _, netlist in pairs}
        if kind == "extracted" and named == NETLISTS["schematic"]:
            drawn = sorted(self.cells(figure.split(".")[0]) & self.drawn)
            if drawn:
                return f"schematic, {' and '.join(drawn)} extracted"
        if kind in NETLISTS and not named <= NETLISTS[kind]:
            raise ReportError(f"{figure}: marked {kind}, but the run simulated {', '.join(sorted(named))} netlists")
        return kind + (", estimate" if figure.startswith(ESTIMATE) else "")


# ----------------------------------------------------------------------------
# Rows by group
# ----------------------------------------------------------------------------
def heading(text):
    text = re.sub(r"^Own rows:\s*", "", text.strip())
    text = text.split(":")[0].strip()
    return text[:1].upper() + text[1:]


def groups(config):
    """The [[spec]] rows of one file (not its includes) under the ruled title above them."""
    lines = Path(config).read_text().splitlines()
    titles, current = [], "Other rows"
    for index, line in enumerate(lines):
        if RULE.match(line) and index + 2 < len(lines) and RULE.match(lines[index + 2]):
            current = heading(lines[index + 1].lstrip("#"))
        elif line.strip() == "[[spec]]":
            titles.append(current)
    specs = load(config).get("spec", [])
    if len(titles) != len(specs):
        raise ReportError(f"{config}: {len(titles)} [[spec]] headers, {len(specs)} rows")
    found = []
    for group, row in zip(titles, specs):
        if not found or found[-1][0] != group:
            found.append((group, []))
        found[-1][1].append(row)
    return found


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "reported"


def first_clause(reason):
    """A pending reason up to its first semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            return reason[:index]
    return reason


# ----------------------------------------------------------------------------
# One run's rows
# ----------------------------------------------------------------------------
class Run:
    """Rows, figures, verdicts and marks of one configuration's report."""

    def __init__(self, config, folder, draft):
        self.config, self.folder, self.draft = config, Path(folder), draft
        self.report = report(folder)
        self.missing = partial(self.report)
        if self.missing and not draft:
            raise ReportError(f"{folder}: a partial run, {', '.join(self.missing)} not run "
                              "(--draft writes a draft from it)")
        self.values = values(self.folder / "spec" / "values.csv")
        self.rows = rows(config)
        self.verdicts = verdicts(self.report, [row["name"] for row in self.rows])
        self.marks = Marks(config)

    def verdict(self, row):
        found = self.values.get(row["name"], {})
        verdict = checked(row["name"], self.verdicts[row["name"]][0], found)
        if self.draft and not found and verdict in ("missed", "unmet"):
            return "not run"
        return verdict

    def line(self, row):
        found = self.values.get(row["name"], {})
        mark = self.marks.label(row["figure"], found) if found else ""
        shown = [escape(cell) for cell in cells(row, found)]
        return [f"``{row['name']}``", escape(row.get("about", "")), limit_words(row), *shown, mark,
                WORDS[self.verdict(row)]]

    def judged(self, row):
        """The run's own figure for the row and the corners where it was printed."""
        figure = self.report["figures"].get(f"spec.{row['name']}")
        if figure is None:
            return "none in this run"
        where = [corner for corner, pairs in self.values.get(row["name"], {}).items()
                 if any(abs(number - figure) <= 1e-9 * max(1.0, abs(figure)) for number, _ in pairs)]
        unit = f" {row['unit']}" if row.get("unit") else ""
        return f"{figure:.4g}{unit}" + (f" at {', '.join(escape(corner) for corner in where)}" if where else "")


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
HEADER = ["Row", "Condition", "Limit", *CORNERS, "Mark", "Verdict"]
WIDTHS = [16, 34, 12, 7, 7, 7, 9, 8]


def words(names):
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]


def results_tables(run, config_groups, number):
    lines = []
    for index, (group, group_rows) in enumerate(config_groups, start=1):
        benches = sorted({row["figure"].split(".")[0] for row in group_rows})
        named = words(benches) + (" bench" if len(benches) == 1 else " benches")
        lines += title(f"{number}.{index} {group}", "-")
        lines += [f"The rows below come from the {named}.", ""]
        lines += list_table(HEADER, [run.line(row) for row in group_rows], WIDTHS)
    return lines


def corners(config):
    data = load(config)
    found = [corner for name in included(data) for corner in corners(name)]
    return found + data.get("corner", [])


def corner_words(config):
    described = []
    for corner in corners(config):
        passives = f", {corner['res']} passives" if "res" in corner else ""
        described.append(f"{corner['name']} ({corner.get('process', corner['name'])} devices, "
                         f"{corner['vdd']:.2f} V, {corner['temp']} C{passives})")
    if not described:
        raise ReportError(f"{config}: no corners")
    return words(described)


def run_name(folder, commit, date, ci, missing=()):
    if commit is None:
        try:
            commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], check=True,
                                    capture_output=True, text=True).stdout.strip()
            changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                                     check=True, capture_output=True, text=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError) as error:
            raise ReportError(f"{folder}: no commit found ({error}), give --commit") from error
        commit += " with uncommitted changes" if changed else ""
    if date is None:
        stamp = (Path(folder) / "report.json").stat().st_mtime
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
    kind = "clean-clone CI run" if ci else "signoff run"
    if missing:
        return f"a partial {kind} ({', '.join(missing)} not run) of commit {commit} on {date}"
    return f"the {kind} of commit {commit} on {date}"


def drawn_table(main, folders, draft):
    """One line a row of each drawn block's own run, and each run's verdict."""
    body, endings = [], []
    for cell in sorted(main.marks.drawn):
        folder = folders / cell
        if draft and not (folder / "report.json").is_file():
            body.append([f"``{cell}``", "", "", "", "", "", "", "", "", "", WORDS["not run"]])
            continue
        block = Run(Path(main.config).parent / f"{cell}.toml", folder, draft)
        endings.append(f"SIGNOFF {block.report['verdict']} ({cell})")
        checks = block.report["checks"]
        for check in ("drc", "lvs"):
            if check not in checks or not checks[check].get("items"):
                raise ReportError(f"{folder}: no {check} check in the report")
        drc, lvs = (checks[check]["items"][0] for check in ("drc", "lvs"))
        figures = block.report["figures"]
        if f"{cell}.area_um2" not in figures or f"{cell}.wiring_fF" not in figures:
            raise ReportError(f"{folder}: no area or wiring figure in the report")
        for row in block.rows:
            found = block.values.get(row["name"], {})
            body.append([f"``{cell}``", f"{figures[f'{cell}.area_um2']:.0f} um2",
                         f"{figures[f'{cell}.wiring_fF']:.1f} fF",
                         f"{drc['status']}, {escape(drc['text'])}", f"{lvs['status']}, {escape(lvs['text'])}",
                         f"``{row['name']}``, {limit_words(row)}",
                         *[escape(text) for text in cells(row, found)], WORDS[block.verdict(row)]])
    return body, endings


# ----------------------------------------------------------------------------
# Sections of the datasheet
# ----------------------------------------------------------------------------
def front(run, draft, main):
    lines = [".. " + "=" * 76,
             ".. datasheet.rst   regainclock datasheet",
             ".. " + "=" * 76,
             *textwrap.wrap(f"Generated by scripts/datasheet.py (make datasheet) from the reports of {run}. "
                            "Do not edit by hand.", 79, initial_indent=".. ", subsequent_indent=".. "), ""]
    name = "regainclock datasheet" + (" (draft)" if draft else "")
    lines += ["=" * len(name), name, "=" * len(name), ""]
    if draft:
        printed = sorted({row["figure"].split(".")[0] for row in main.rows if main.values.get(row["name"])})
        benches = f"the {words(printed)} bench{'' if len(printed) == 1 else 'es'}" if printed else "no bench"
        lines += paragraph(f"""
This draft was written from {run}, in which only {benches} printed figures.
Every row that the run did not measure is printed as not run. The datasheet
proper comes from a whole run.""")
    return lines


def interface():
    lines = title("1. Design", "=") + DESIGN.splitlines() + [""]

    lines += title("2. Ports", "=")
    lines += paragraph("The analog ports below are those of the pll level, which holds every block as transistors.")
    lines += list_table(["Port", "Direction", "Function"], analog_ports(), [15, 12, 60])
    lines += paragraph("""
The logic's ports are listed below. Its control outputs drive the analog
inputs of the same name, and h, l and t drive the bank code and trim bits.""")
    lines += list_table(["Port", "Direction", "Function"], logic_ports(), [15, 12, 60])

    lines += title("3. Operating modes", "=")
    lines += paragraph(MODES)
    lines += paragraph("The table below sets out the three modes.")
    lines += list_table(["Mode", "Setting", "Output", "Oscillator", "Divider"], [
        ["high", "high_mode = 1, standby = 0", "6.4 GHz, N = 32", "secondary-dominated resonance, secondary "
         "driver enabled", "CML divide-by-2 and four TSPC stages"],
        ["low", "high_mode = 0, standby = 0", "3.2 GHz, N = 16", "primary-dominated resonance, core alone",
         "fourth TSPC stage bypassed and held in reset"],
        ["standby", "standby = 1", "none", "stopped, bank code kept", "stopped, pump tristated, bias, trim "
         "and filter voltage kept"]], [10, 22, 14, 28, 28])

    lines += title("4. Registers", "=")
    lines += paragraph("""
A register is written on the rising edge of ref_clk while write is asserted,
from data at address. The fields and their reset values are listed below, and
addresses 2 and 3 are unused.""")
    lines += list_table(["Address", "Register", "Bits", "Field", "Reset", "Function"], registers(),
                        [8, 12, 6, 14, 6, 50])
    return lines


def results_sections(main, run, config):
    drawn = ", ".join(sorted(main.marks.drawn)) or "none yet"
    lines = title("5. Results of the specification", "=")
    lines += paragraph(f"""
Every figure in sections 5 to 7 was printed by {run}, at the corners named.
The corners are {corner_words(config)}. A star marks a crossing of supply or
temperature, or mismatch samples, at that process corner, and a blank cell was
not measured. Where a row has several figures at a corner, the one nearest its
limit is shown. Each figure is in the unit of its limit.

The run ended SIGNOFF {main.report['verdict']}. The verdict of each row is the
run's own, over all of the row's corners. A stretch row is printed and gates
nothing. Rows that are not met and rows not built yet are listed again in
section 7 with their reasons.

The mark follows the bench that printed the figure. Figures of the model bench
and of the logic bench, whose cases close the logic around the fitted model,
are marked model. A bench that holds a drawn block ({drawn}) simulates its
extracted netlist, and its figures are marked extracted, while the blocks that
are not drawn stay schematics with estimated wire loads. The figures of the
other benches are marked schematic. The random-jitter rows are an estimate from
.noise and the impulse sensitivity function, and are marked so, because ngspice
has no periodic noise analysis. The residual error of the lock rows comes from
a settling run whose oscillator and divider are behavioural and fitted at that
corner, and count, correction and power come from ten reference cycles with
every block as transistors.""")
    lines += results_tables(main, [group for name in included(load(config)) for group in groups(name)], 5)

    lines += title("6. Own rows", "=")
    lines += paragraph("""
The rows below are the design's own budgets and crossings, judged in the same
run as the specification's rows.""")
    return lines + results_tables(main, groups(config), 6)


def open_section(main):
    unmet = [row for row in main.rows if main.verdict(row) in ("unmet", "missed")]
    unbuilt = [row for row in main.rows if main.verdict(row) == "not built"]
    not_run = [row for row in main.rows if main.verdict(row) == "not run"]

    lines = title("7. Rows not met and rows not built", "=")
    if unmet:
        lines += paragraph("""
The rows below are not met. Each figure is the run's own for the row, and the
reason is the one in signoff/pending that the run read, up to its first
clause.""")
        lines += list_table(["Row", "Figure", "Limit", "Verdict", "Reason"], [
            [f"``{row['name']}``", main.judged(row), limit_words(row), WORDS[main.verdict(row)],
             escape(first_clause(main.verdicts[row["name"]][1]) or "not listed in signoff/pending")]
            for row in unmet], [16, 14, 12, 8, 50])
    else:
        lines += paragraph("Every row that the run measured is met.")
    if not_run:
        lines += paragraph(f"The run did not measure {len(not_run)} rows, which this draft prints as not run.")
    if unbuilt:
        lines += paragraph("The rows below are not built yet, with the reason in signoff/pending.")
        lines += list_table(["Row", "Reason"], [
            [f"``{row['name']}``", escape(main.verdicts[row["name"]][1])] for row in unbuilt], [20, 80])
    return lines


def drawn_section(main, folders, draft):
    lines = title("8. Drawn blocks", "=")
    if not main.marks.drawn:
        return lines + paragraph("No block is drawn yet, so every figure above is model or schematic.")
    body, endings = drawn_table(main, folders, draft)
    ended = f"Their runs ended {words(endings)}." if endings else "No run of theirs was found."
    lines += paragraph(f"""
The drawn blocks ({words(sorted(main.marks.drawn))}) each have their own
sign-off run with DRC, LVS, capacitance extraction and a row on the block
alone, printed from the extracted netlist, whose report sits beside the IP's in
the run's folder. {ended} Every figure below is extracted.""")
    return lines + list_table(["Block", "Area", "Wiring", "DRC", "LVS", "Row", *CORNERS, "Verdict"], body,
                              [10, 9, 9, 12, 14, 18, 6, 6, 6, 8])


def plots_section(plots, output):
    lines = title("9. Plots", "=")
    lines += paragraph("The plots below were drawn by earlier runs, each named in its caption.")
    for index, (plot, caption) in enumerate(PLOTS, start=1):
        path = os.path.relpath(Path(plots) / plot, output.parent)
        lines += [f".. figure:: {path}", "   :width: 90%", ""]
        lines += textwrap.wrap(f"Figure {index}. {escape(caption)}", 79, initial_indent="   ",
                               subsequent_indent="   ", break_on_hyphens=False) + [""]
    return lines


def datasheet(config, folders, commit=None, date=None, ci=False, draft=False, output=Path("doc/datasheet.rst"),
              plots=Path("doc")):
    folders = Path(folders)
    main = Run(config, folders / load(config).get("name", Path(config).stem), draft)
    run = run_name(main.folder, commit, date, ci, main.missing)
    for plot, _ in PLOTS:
        if not (Path(plots) / plot).is_file():
            raise ReportError(f"{Path(plots) / plot}: no plot")

    lines = front(run, draft, main) + interface() + results_sections(main, run, config)
    lines += open_section(main) + drawn_section(main, folders, draft) + plots_section(plots, Path(output))
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/regainclock.toml")
    parser.add_argument("--from", dest="folders", default="build/signoff",
                        help="folder of the run's reports, one subfolder a configuration")
    parser.add_argument("--output", default="doc/datasheet.rst")
    parser.add_argument("--commit", help="commit of the run, else the checkout's that holds the reports")
    parser.add_argument("--date", help="date of the run, else the report's")
    parser.add_argument("--ci", action="store_true", help="the reports are a clean-clone CI run's")
    parser.add_argument("--draft", action="store_true", help="write a draft from a partial run")
    arguments = parser.parse_args()
    try:
        text = datasheet(arguments.config, arguments.folders, arguments.commit, arguments.date, arguments.ci,
                         arguments.draft, Path(arguments.output))
    except ReportError as error:
        sys.exit(f"datasheet: {error}")
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
