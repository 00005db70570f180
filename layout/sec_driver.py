# ============================================================================
# sec_driver.py   secondary driver layout on SG13G2 PCells
# ============================================================================
import klayout.db as db

# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------
FINGER     = 4.0        # every finger, um
L_PAIR     = 0.13
L_TAIL     = 0.25
MX_UNITS   = 40         # ng=2 units of each cross-coupled device
MA_UNITS   = 10         # ng=2 units of each antiphase device
TA_UNITS   = 120        # Mta, 240 fingers
TX_UNITS   = 280        # Mtx, 560 fingers
MD_UNITS   = 2          # Md, 4 fingers
TAIL_ROWS  = 5
CAP_SIDE   = 14.0
RES_W      = 0.5
RES_L      = 96.0
RES_SEGS   = 8

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------
MX_X       = 0.0        # cross-coupled row, active from y = -2 to 2
MA_X       = 85.0       # antiphase row, same y
TAIL_X     = 117.5      # tail array, middle row
TAIL_Y0    = -17.35     # bottom row, active bottom
ROW_PITCH  = 7.4
SA_BUS     = (110.0, 111.0)
SX_BUS     = (112.0, 114.0)
GD_STRAP   = (223.2, 224.2)
TAIL_RING  = (115.0, -19.6, 226.0, 19.6)

# tail row lines from the row's active bottom
TAIL_GD    = (-1.0, -0.6)
TAIL_VDD   = (1.2, 2.8)
TAIL_SX    = (4.5, 5.3)
TAIL_SA    = (5.6, 6.1)

# enable logic, active bottom of its row
LOGIC_X    = 229.0
LOGIC_Y    = -10.0
EDGE_X     = 246.0

# pair row lines, mirrored about y = 0
SOURCE     = (-0.8, 0.8)
DRAIN_LINE = (2.2, 3.8)    # dp above, dn below, right over the gate pads
GATE_FAR   = (5.2, 5.7)    # gni above, gpi below (antiphase row only)

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
         "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
         "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via between METALS[i] and METALS[i+1]: name, size, space, enclosure below, above
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("sec_driver")
shapes = {name: db.Region() for name in LAYER}
pcells = {}


def um(value):
    return int(round(value / ly.dbu))


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(um(x), um(y))))


def via_array(via, x1, y1, x2, y2, size, space, ex, ey):
    """Fill a box with as many vias as fit inside the given enclosures."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = int((x2 - x1 - 2 * ex + space) / (size + space) + 1e-6)
    ny = int((y2 - y1 - 2 * ey + space) / (size + space) + 1e-6)
    assert nx > 0 and ny > 0, (via, x1, y1, x2, y2)
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(via, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, bottom, upper):
    """Metal on every level from bottom to upper, with via arrays between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        via, size, space, below, above = VIAS[level]
        enclosure = max(below, above)
        via_array(via, x1, y1, x2, y2, size, space, enclosure, enclosure)


def via1(x1, y1, x2, y2):
    """Via1 column on a narrow Metal1 stub."""
    via_array("Via1", x1, y1, x2, y2, 0.19, 0.29, 0.01, 0.05)


def label(layer, net, x1, y1, x2, y2):
    number, _ = LAYER[layer]
    box(layer, x1, y1, x2, y2)
    pin = ly.layer(number, 2)
    text = ly.layer(number, 25)
    top.shapes(pin).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(text).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# ----------------------------------------------------------------------------
# One row of fingers
# ----------------------------------------------------------------------------
def gate_contact(x_left, x_right, x_center, edge, side):
    """Poly bar across the gates past one active edge, one contact, Metal1 pad."""
    near, far = edge + side * 0.15, edge + side * 0.48
    box("GatPoly", x_left, near, x_right, far)
    box("Cont", x_center - 0.08, edge + side * 0.25, x_center + 0.08, edge + side * 0.41)
    box("Metal1", x_center - 0.15, edge + side * 0.20, x_center + 0.15, edge + side * 0.46)


def row(x0, y0, pattern, length, targets, source, model="pmos"):
    """Units of two fingers (S D S) sharing their sources, "d" an end dummy.

    targets maps a unit's letter to the y span of its drain line and of its
    gate line. Every stub runs straight out of the row and stops just inside
    its line, because stub length is most of the wiring capacitance.
    """
    pitch = length + 0.38
    strip = lambda k: x0 + k * pitch + 0.15
    gate = lambda k: x0 + k * pitch + 0.34
    top_edge, k, sources = y0 + FINGER, 0, set()
    for position, letter in enumerate(pattern):
        ng = 1 if letter == "d" else 2
        place(model, x0 + k * pitch, y0, w=f"{ng * FINGER}u", l=f"{length}u", ng=ng)
        sources |= {k, k + ng}
        if letter == "d":
            # gate tied to the outer strip, which sits on the source line
            outer = k if position == 0 else k + 1
            x_left, x_right = min(strip(outer) - 0.15, gate(k)), max(strip(outer) + 0.15, gate(k) + length)
            gate_contact(x_left, x_right, strip(outer), top_edge, +1)
            box("Metal1", strip(outer) - 0.08, top_edge - 0.5, strip(outer) + 0.08, top_edge + 0.46)
        else:
            drain, gate_line = targets[letter]
            x = strip(k + 1)
            for (lo, hi), is_gate in ((drain, False), (gate_line, True)):
                side = 1 if lo > y0 else -1
                edge = top_edge if side > 0 else y0
                landing = (lo, lo + 0.34) if side > 0 else (hi - 0.34, hi)
                half = 0.15 if is_gate else 0.105
                if is_gate:
                    gate_contact(gate(k), gate(k + 1) + length, x, edge, side)
                    start = edge + side * 0.20
                else:
                    start = edge - side * 0.30
                box("Metal1", x - half, start, x + half, landing[1] if side > 0 else landing[0])
                via1(x - half, landing[0], x + half, landing[1])
        k += ng
    for s in sources:
        box("Metal1", strip(s) - 0.105, source[0], strip(s) + 0.105, source[1])
        via1(strip(s) - 0.105, source[0], strip(s) + 0.105, source[1])
    return x0 + k * pitch + 0.30


# ----------------------------------------------------------------------------
# Guard ring of tap PCells
# ----------------------------------------------------------------------------
def ring(tap, x1, y1, x2, y2, width=1.0):
    """Four tap PCells, with the 0.3 um corner gaps closed by plain boxes."""
    gap = 0.3
    place(tap, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    place(tap, x1, y2 - width, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    side = y2 - y1 - 2 * width - 2 * gap
    for x in (x1, x2 - width):
        place(tap, x, y1 + width + gap, w=f"{width}u", l=f"{side:.3f}u")
        for y in (y1 + width - 0.2, y2 - width - gap - 0.2):
            box("Activ", x, y, x + width, y + gap + 0.4)
            box("Metal1", x + 0.16, y, x + width - 0.16, y + gap + 0.4)
            if tap == "ptap1":
                box("pSD", x - 0.03, y, x + width + 0.03, y + gap + 0.4)


# ----------------------------------------------------------------------------
# Pair rows
# ----------------------------------------------------------------------------
def above(span):
    return span


def below(span):
    return (-span[1], -span[0])


pair_targets = {
    "A": (above(DRAIN_LINE), below(DRAIN_LINE)),   # Mx1: dp, gate dn
    "B": (below(DRAIN_LINE), above(DRAIN_LINE)),   # Mx2: dn, gate dp
    "C": (above(DRAIN_LINE), below(GATE_FAR)),     # Ma1: dp, gate gpi
    "D": (below(DRAIN_LINE), above(GATE_FAR)),     # Ma2: dn, gate gni
}
mx_end = row(MX_X, -2.0, "d" + "ABBA" * (MX_UNITS // 2) + "d", L_PAIR, pair_targets, SOURCE)
ma_end = row(MA_X, -2.0, "d" + "CDDC" * (MA_UNITS // 2) + "d", L_PAIR, pair_targets, SOURCE)
ma_mid = (MA_X + ma_end) / 2

for sign in (+1, -1):
    lo, hi = sorted((sign * DRAIN_LINE[0], sign * DRAIN_LINE[1]))
    box("Metal2", MX_X - 0.5, lo, ma_end + 0.5, hi)
    lo, hi = sorted((sign * GATE_FAR[0], sign * GATE_FAR[1]))
    box("Metal2", MA_X, lo, ma_end, hi)

# tail nodes, sized for 7 mA (sx) and 3 mA (sa)
stack(MX_X, SOURCE[0], mx_end, SOURCE[1], "Metal2", "Metal4")
box("Metal4", mx_end - 1.0, -1.0, SX_BUS[1], 1.0)
stack(mx_end - 1.0, -1.0, mx_end + 1.0, 1.0, "Metal4", "Metal5")
box("Metal5", mx_end - 1.0, -1.0, SX_BUS[1], 1.0)
stack(SX_BUS[0], -1.0, SX_BUS[1], 1.0, "Metal4", "Metal5")
stack(MA_X, SOURCE[0], SA_BUS[1], SOURCE[1], "Metal2", "Metal3")

# dp and dn up to the top metal
tap_x = (MX_X + ma_end) / 2
for sign, net in ((+1, "dp"), (-1, "dn")):
    lo, hi = sorted((sign * DRAIN_LINE[0], sign * (DRAIN_LINE[0] + 2.0)))
    stack(tap_x - 2.0, lo, tap_x + 2.0, hi, "Metal2", "TopMetal2")
    lo, hi = sorted((sign * DRAIN_LINE[0], sign * (DRAIN_LINE[1] + 2.0)))
    label("TopMetal2", net, tap_x - 2.0, lo, tap_x + 2.0, hi)

# well and n-tie ring of the pair rows
box("NWell", MX_X - 2.6, -7.4, ma_end + 2.0, 7.4)
ring("ntap1", MX_X - 2.6, -7.4, ma_end + 2.0, 7.4)

# One strap only, landing on a tail row's vdd line. A second one below
# would cross the sx line of the row beneath.
box("Metal2", ma_end - 1.0, 6.4, TAIL_RING[0] + 1.0, 7.4)
via_array("Via1", ma_end - 1.0, 6.4, ma_end + 0.5, 7.4, 0.19, 0.29, 0.05, 0.05)

# ----------------------------------------------------------------------------
# Coupling capacitors and gate resistors, mirrored about y = 0
# ----------------------------------------------------------------------------
CAP_X = ma_mid - CAP_SIDE / 2
RES_X = CAP_X - 3.0 - RES_SEGS * 1.5
seg_l = RES_L / RES_SEGS
for sign, plate in ((+1, "gn"), (-1, "gp")):
    cap_y = 9.0 if sign > 0 else -9.0 - CAP_SIDE
    place("cmim", CAP_X, cap_y, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    inner = cap_y - 0.6 if sign > 0 else cap_y + CAP_SIDE + 0.6

    # gate line up to the bottom plate on Metal3
    body = 9.5 if sign > 0 else -9.5 - seg_l
    near = body - 0.28 if sign > 0 else body + seg_l + 0.28
    far = body + seg_l + 0.28 if sign > 0 else body - 0.28
    lo, hi = sorted((sign * GATE_FAR[0], sign * GATE_FAR[1]))
    stack(ma_mid - 0.5, lo, ma_mid + 0.5, hi, "Metal2", "Metal3")
    box("Metal3", ma_mid - 0.5, sign * GATE_FAR[0], ma_mid + 0.5, near + sign * 0.25)
    lo, hi = sorted((inner, inner - sign * 1.0))
    stack(ma_mid - 0.5, lo, ma_mid + 0.5, hi, "Metal3", "Metal5")
    box("Metal5", ma_mid - 0.5, lo, ma_mid + 0.5, inner + sign * 0.3)

    # top plate to the top metal
    cx, cy = CAP_X + CAP_SIDE / 2, cap_y + CAP_SIDE / 2
    stack(cx - 2.5, cy - 2.5, cx + 2.5, cy + 2.5, "TopMetal1", "TopMetal2")
    label("TopMetal2", plate, cx - 2.5, cy - 2.5, cx + 2.5, cy + 2.5)

    # resistor in series segments, the gate end next to the capacitor
    for i in range(RES_SEGS):
        x = RES_X + (RES_SEGS - 1 - i) * 1.5
        place("rppd", x, body, w=f"{RES_W}u", l=f"{seg_l}u")
        if i + 1 < RES_SEGS:
            y = far if i % 2 == 0 else near
            box("Metal1", x - 1.5 + 0.02, y - 0.15, x + 0.48, y + 0.15)
    gate_end = RES_X + (RES_SEGS - 1) * 1.5
    lo, hi = sorted((near - 0.15, near + 0.15))
    box("Metal2", gate_end, lo - 0.1, ma_mid + 0.5, hi + 0.1)
    via_array("Via1", gate_end + 0.02, lo, gate_end + 0.48, hi, 0.19, 0.29, 0.01, 0.05)
    stack(ma_mid - 0.5, lo - 0.1, ma_mid + 0.5, hi + 0.1, "Metal2", "Metal3")

    # vbias end, joined across the rows on Metal5
    box("Metal2", RES_X - 1.6, lo - 0.1, RES_X + 0.5, hi + 0.1)
    via_array("Via1", RES_X + 0.02, lo, RES_X + 0.48, hi, 0.19, 0.29, 0.01, 0.05)
    stack(RES_X - 1.6, lo - 0.1, RES_X - 0.6, hi + 0.1, "Metal2", "Metal5")
    if sign > 0:
        vbias_y = near
box("Metal5", RES_X - 1.6, -9.5, RES_X - 0.6, 9.5)

# ----------------------------------------------------------------------------
# Tail array, Md in the middle row
# ----------------------------------------------------------------------------
def tail_pattern(units_a, units_x, middle=""):
    half = []
    for i in range((units_a + units_x) // 2):
        half.append("a" if (i * units_a) % (units_a + units_x) < units_a else "x")
    return "d" + "".join(half) + middle + "".join(reversed(half)) + "d"


if TA_UNITS % TAIL_ROWS or TX_UNITS % TAIL_ROWS:
    raise ValueError("tail units must split evenly over the rows")

for r in range(TAIL_ROWS):
    y0 = TAIL_Y0 + r * ROW_PITCH
    middle = "m" * MD_UNITS if r == TAIL_ROWS // 2 else ""
    pattern = tail_pattern(TA_UNITS // TAIL_ROWS, TX_UNITS // TAIL_ROWS, middle)
    x0 = TAIL_X if middle else TAIL_X + MD_UNITS * (L_TAIL + 0.38)
    gd, vdd, sx, sa = ((y0 + lo, y0 + hi) for lo, hi in (TAIL_GD, TAIL_VDD, TAIL_SX, TAIL_SA))
    targets = {"a": (sa, gd), "x": (sx, gd), "m": (gd, gd)}
    x_end = row(x0, y0, pattern, L_TAIL, targets, vdd)
    box("Metal2", x0, gd[0], GD_STRAP[1], gd[1])
    stack(GD_STRAP[0], gd[0], GD_STRAP[1], gd[1], "Metal2", "Metal3")
    box("Metal2", SX_BUS[0], sx[0], x_end, sx[1])
    stack(SX_BUS[0], sx[0], SX_BUS[1], sx[1], "Metal2", "Metal4")
    box("Metal2", SA_BUS[0], sa[0], x_end, sa[1])
    stack(SA_BUS[0], sa[0], SA_BUS[1], sa[1], "Metal2", "Metal3")
    box("Metal2", TAIL_RING[0], vdd[0], TAIL_RING[2], vdd[1])
    for x in (TAIL_RING[0], TAIL_RING[2] - 1.0):
        via_array("Via1", x, vdd[0], x + 1.0, vdd[1], 0.19, 0.29, 0.05, 0.05)

first, last = TAIL_Y0, TAIL_Y0 + (TAIL_ROWS - 1) * ROW_PITCH
box("Metal3", SA_BUS[0], first + TAIL_SA[0], SA_BUS[1], last + TAIL_SA[1])
box("Metal3", SX_BUS[0], first + TAIL_SX[0], SX_BUS[1], last + TAIL_SX[1])
box("Metal4", SX_BUS[0], first + TAIL_SX[0], SX_BUS[1], last + TAIL_SX[1])
box("Metal3", GD_STRAP[0], first + TAIL_GD[0], GD_STRAP[1], last + TAIL_GD[1])

box("NWell", *TAIL_RING)
ring("ntap1", *TAIL_RING)

# ----------------------------------------------------------------------------
# Enable logic and mirror switch
# ----------------------------------------------------------------------------
def track(y):
    return (LOGIC_Y + y, LOGIC_Y + y + 0.4)


VDD, GD, IBIAS, ENB, VSS = track(-1.0), track(-1.8), track(-2.6), track(-3.4), track(-4.2)
EN, ENB_GATE = track(4.8), track(5.6)

# device, x from LOGIC_X, width, left strip, right strip, gate
LOGIC = [("pmos",  2.0, 1.0, VDD, GD, EN),          # XUd
         ("pmos",  4.0, 4.0, GD, IBIAS, ENB_GATE),  # XSd
         ("pmos",  6.0, 1.0, VDD, ENB, EN),         # XIen_p
         ("nmos",  9.5, 4.0, GD, IBIAS, EN),        # XSn
         ("nmos", 11.5, 0.5, VSS, ENB, EN)]         # XIen_n
for model, offset, width, left, right, gate_line in LOGIC:
    x = LOGIC_X + offset
    place(model, x, LOGIC_Y, w=f"{width}u", l=f"{L_PAIR}u", ng=1)
    for strip, line in ((x + 0.15, left), (x + 0.66, right)):
        box("Metal1", strip - 0.105, LOGIC_Y + min(0.3, width / 2), strip + 0.105, line[0])
        via1(strip - 0.105, line[0], strip + 0.105, line[1])
    center, edge = x + 0.405, LOGIC_Y + width
    gate_contact(center - 0.15, center + 0.15, center, edge, +1)
    box("Metal1", center - 0.15, edge + 0.2, center + 0.15, gate_line[1])
    via1(center - 0.15, gate_line[0], center + 0.15, gate_line[1])

place("ntap1", LOGIC_X, LOGIC_Y, w="1u", l="1u")
box("Metal1", LOGIC_X + 0.3, LOGIC_Y + 0.5, LOGIC_X + 0.7, VDD[0])
via1(LOGIC_X + 0.3, VDD[0], LOGIC_X + 0.7, VDD[1])
box("NWell", LOGIC_X - 0.6, LOGIC_Y - 0.6, LOGIC_X + 7.4, LOGIC_Y + 4.6)

# enb from the inverter drains round the row's end to the XSd gate
box("Metal1", LOGIC_X + 13.4, ENB[0], LOGIC_X + 13.7, ENB_GATE[1])
for line in (ENB, ENB_GATE):
    via1(LOGIC_X + 13.4, line[0], LOGIC_X + 13.7, line[1])
    box("Metal2", LOGIC_X + 4.0, line[0], LOGIC_X + 13.7, line[1])

box("Metal2", TAIL_RING[2] - 1.0, VDD[0], EDGE_X, VDD[1])
via_array("Via1", TAIL_RING[2] - 1.0, VDD[0], TAIL_RING[2], VDD[1], 0.19, 0.29, 0.05, 0.05)
box("Metal3", GD_STRAP[0], GD[0], LOGIC_X - 1.0, GD[1])
stack(LOGIC_X - 2.0, GD[0], LOGIC_X - 1.0, GD[1], "Metal2", "Metal3")
box("Metal2", LOGIC_X - 2.0, GD[0], LOGIC_X + 10.0, GD[1])
box("Metal2", LOGIC_X + 4.5, IBIAS[0], EDGE_X, IBIAS[1])
box("Metal2", LOGIC_X + 2.0, EN[0], EDGE_X, EN[1])
box("Metal2", LOGIC_X + 11.5, VSS[0], EDGE_X, VSS[1])
via_array("Via1", EDGE_X - 1.0, VSS[0], EDGE_X, VSS[1], 0.19, 0.29, 0.05, 0.05)

# ----------------------------------------------------------------------------
# Substrate ring and low-metal ports at the edge
# ----------------------------------------------------------------------------
ring("ptap1", MX_X - 5.6, -26.0, EDGE_X, 26.0)

box("Metal2", RES_X - 1.6, vbias_y, RES_X - 0.6, 26.0)
label("Metal2", "vbias", RES_X - 1.6, 25.0, RES_X - 0.6, 26.0)
label("Metal2", "vdd", EDGE_X - 1.0, VDD[0], EDGE_X, VDD[1])
label("Metal2", "ibias", EDGE_X - 1.0, IBIAS[0], EDGE_X, IBIAS[1])
label("Metal2", "en", EDGE_X - 1.0, EN[0], EDGE_X, EN[1])
label("Metal1", "vss", EDGE_X - 0.8, 2.0, EDGE_X - 0.2, 4.0)

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
for name, (number, datatype) in LAYER.items():
    top.shapes(ly.layer(number, datatype)).insert(shapes[name].merged())
ly.write(out)
