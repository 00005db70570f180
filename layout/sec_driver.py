# ============================================================================
# sec_driver.py   secondary driver layout on SG13G2 PCells
# ============================================================================
import klayout.db as db

# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------
FINGER     = 4.0        # every finger, um
L_PAIR     = 0.13
L_LOGIC    = 0.13
L_TAIL     = 0.25
MX_UNITS   = 40         # ng=2 units of each cross-coupled device
MA_UNITS   = 10         # ng=2 units of each antiphase device
PAIR_UNITS = 20         # ng=2 units of each pair row
TA_UNITS   = 120        # Mta, 240 fingers
TX_UNITS   = 280        # Mtx, 560 fingers
MD_UNITS   = 8          # Md, 16 fingers
TAIL_ROWS  = 5
CAP_SIDE   = 14.0
RES_W      = 0.5
RES_L      = 96.0
RES_SEGS   = 8
RF_L       = 85.0       # XRf, rhigh
RF_SEGS    = 8
CF_SIDE    = 41.0       # XCf1 to XCf4
CF_UNITS   = 4

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------
PAIR_RING  = (3.8, 1.8)    # n-tie ring beyond the rows' ends and the outer lines
STRAP      = (0.8, 1.8)    # dp and dn straps beyond the rows' ends
SX_TAP     = (4.4, 5.4)    # sx lines to Metal4 beyond the rows' right end
TAIL_X     = 117.5      # tail array, middle row
TAIL_Y0    = -17.35     # bottom row, active bottom
ROW_PITCH  = 7.4
SA_BUS     = (110.0, 111.0)
SX_BUS     = (112.0, 114.0)
GT_LEFT    = (116.1, 116.9)
GT_STRAP   = (230.8, 231.8)
TAIL_RING  = (115.0, -19.6, 233.6, 19.6)
IBIAS_RUN  = (21.6, 22.4)   # Md's line over the array to the logic, Metal4

# tail row lines from the row's active bottom
TAIL_GATE  = (-1.0, -0.6)
TAIL_VDD   = (1.2, 2.8)
TAIL_SX    = (4.5, 5.3)
TAIL_SA    = (5.6, 6.1)

# bypass control, active bottom of its row
LOGIC_X    = 237.0
LOGIC_Y    = -10.0
EDGE_X     = 285.0

# filter capacitors over the tail array, gt dropped below them
CF_X       = 115.6
CF_Y       = -20.5
CF_GAP     = 1.2
GT_DROP    = (230.3, -24.5, 232.3, -22.5)

# pair row source line from the row's middle
SOURCE     = (-0.5, 0.5)    # Metal2 and Metal3 inside the row
SOURCE_OUT = (-0.8, 0.8)    # Metal2 alone beyond it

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
# Pair block: five rows, each line shared by the rows on either side
# ----------------------------------------------------------------------------
GNI        = (2.2, 2.6)    # antiphase gates, between R3 and the shared line
GPI        = (-2.6, -2.2)
GATE_SPACE = 0.6           # gni to the dp line beside it
MX_GAP     = 1.4           # between two cross-coupled rows
OUTER_LINE = 0.6

# rows from R3 outward, mirrored about y = 0
r2 = GNI[1] + GATE_SPACE + 1.1
r1 = r2 + FINGER + MX_GAP

# row, active bottom, pattern, line above, line below, source net
PAIR_ROWS = [("R1",  r1,               "ABBA", "dp", "dn", "sx"),
             ("R2",  r2,               "BAAB", "dn", "dp", "sx"),
             ("R3",  -FINGER / 2,      "CDDC", "dp", "dn", "sa"),
             ("R4",  -r2 - FINGER,     "BAAB", "dn", "dp", "sx"),
             ("R5",  -r1 - FINGER,     "ABBA", "dp", "dn", "sx")]
top_line = (r1 + FINGER + 0.2, r1 + FINGER + 0.2 + OUTER_LINE)
shared = (r2 + FINGER + 0.2, r1 - 0.2)
inner = (GNI[1] + GATE_SPACE, r2 - 0.2)
PAIR_LINES = {"dp": [top_line, inner, (-shared[1], -shared[0])],
              "dn": [shared, (-inner[1], -inner[0]), (-top_line[1], -top_line[0])]}
PAIR_X = SA_BUS[0] - 0.6 - SX_TAP[1] - (2 * PAIR_UNITS + 2) * (L_PAIR + 0.38) - 0.30

if 2 * MX_UNITS != 4 * PAIR_UNITS or 2 * MA_UNITS != PAIR_UNITS:
    raise ValueError("pair units must fill four cross-coupled rows and one antiphase row")


def line_near(net, y0, side):
    """The net's line just above (side +1) or below (side -1) the row at y0."""
    edge = y0 + FINGER if side > 0 else y0
    return min(PAIR_LINES[net], key=lambda span: abs((span[0] if side > 0 else span[1]) - edge))


for _, y0, unit, up, down, source_net in PAIR_ROWS:
    lines = {up: line_near(up, y0, +1), down: line_near(down, y0, -1)}
    targets = {"A": (lines["dp"], lines["dn"]),   # Mx1: dp, gate dn
               "B": (lines["dn"], lines["dp"]),   # Mx2: dn, gate dp
               "C": (lines["dp"], GPI),           # Ma1: dp, gate gpi
               "D": (lines["dn"], GNI)}           # Ma2: dn, gate gni
    source = (y0 + FINGER / 2 + SOURCE[0], y0 + FINGER / 2 + SOURCE[1])
    pair_end = row(PAIR_X, y0, "d" + unit * (PAIR_UNITS // 4) + "d", L_PAIR, targets, source)

    # sources out under the dn strap and the ring to their buses
    stack(PAIR_X, source[0], pair_end, source[1], "Metal2", "Metal3")
    exit_span = (y0 + FINGER / 2 + SOURCE_OUT[0], y0 + FINGER / 2 + SOURCE_OUT[1])
    if source_net == "sx":
        box("Metal2", pair_end - 1.0, exit_span[0], pair_end + SX_TAP[1], exit_span[1])
        stack(pair_end + SX_TAP[0], exit_span[0], pair_end + SX_TAP[1], exit_span[1], "Metal2", "Metal4")
    else:
        box("Metal2", pair_end - 1.0, exit_span[0], SA_BUS[1], exit_span[1])
        stack(SA_BUS[0], exit_span[0], SA_BUS[1], exit_span[1], "Metal2", "Metal3")

# dp lines to the strap on the left, dn lines to the strap on the right
dp_strap = (PAIR_X - STRAP[1], PAIR_X - STRAP[0])
dn_strap = (pair_end + STRAP[0], pair_end + STRAP[1])
for net, strap, x1, x2 in (("dp", dp_strap, dp_strap[0], pair_end - 0.3),
                           ("dn", dn_strap, PAIR_X + 0.3, dn_strap[1])):
    for lo, hi in PAIR_LINES[net]:
        box("Metal2", x1, lo, x2, hi)
        stack(strap[0], lo, strap[1], hi, "Metal2", "Metal3")
    spans = PAIR_LINES[net]
    box("Metal3", strap[0], min(lo for lo, _ in spans), strap[1], max(hi for _, hi in spans))
    middle = (strap[0] + strap[1]) / 2
    stack(middle - 1.0, -1.0, middle + 1.0, 1.0, "Metal3", "TopMetal2")
    label("TopMetal2", net, middle - 1.0, -1.0, middle + 1.0, 1.0)
ring_box = (PAIR_X - PAIR_RING[0], -top_line[1] - PAIR_RING[1], pair_end + PAIR_RING[0], top_line[1] + PAIR_RING[1])

# antiphase gate lines out to the left
cap_mid = ring_box[0] - 2.0 - CAP_SIDE / 2
for lo, hi in (GNI, GPI):
    box("Metal2", cap_mid - 0.5, lo, pair_end - 0.3, hi)

# sx taps joined on Metal4 to the tail bus, over the sa bus
box("Metal4", pair_end + SX_TAP[0], PAIR_ROWS[-1][1] + FINGER / 2 + SOURCE_OUT[0],
    SX_BUS[1], PAIR_ROWS[0][1] + FINGER / 2 + SOURCE_OUT[1])

# well and n-tie ring of the pair block
box("NWell", *ring_box)
ring("ntap1", *ring_box)

# One strap to the tail ring, on the vdd line of the tail array's lowest
# row, which no pair line crosses.
strap_y = (TAIL_Y0 + TAIL_VDD[0], TAIL_Y0 + TAIL_VDD[1])
box("Metal2", ring_box[2] - 1.0, strap_y[0], TAIL_RING[0] + 1.0, strap_y[1])
via_array("Via1", ring_box[2] - 0.8, strap_y[0], ring_box[2] - 0.2, strap_y[1], 0.19, 0.29, 0.05, 0.05)

# ----------------------------------------------------------------------------
# Coupling capacitors and gate resistors, mirrored about y = 0
# ----------------------------------------------------------------------------
CAP_X = cap_mid - CAP_SIDE / 2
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
    lo, hi = GNI if sign > 0 else GPI
    stack(cap_mid - 0.5, lo, cap_mid + 0.5, hi, "Metal2", "Metal3")
    box("Metal3", cap_mid - 0.5, sign * GNI[0], cap_mid + 0.5, near + sign * 0.25)
    lo, hi = sorted((inner, inner - sign * 1.0))
    stack(cap_mid - 0.5, lo, cap_mid + 0.5, hi, "Metal3", "Metal5")
    box("Metal5", cap_mid - 0.5, lo, cap_mid + 0.5, inner + sign * 0.3)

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
    box("Metal2", gate_end, lo - 0.1, cap_mid + 0.5, hi + 0.1)
    via_array("Via1", gate_end + 0.02, lo, gate_end + 0.48, hi, 0.19, 0.29, 0.01, 0.05)
    stack(cap_mid - 0.5, lo - 0.1, cap_mid + 0.5, hi + 0.1, "Metal2", "Metal3")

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

pitch_tail = L_TAIL + 0.38
for r in range(TAIL_ROWS):
    y0 = TAIL_Y0 + r * ROW_PITCH
    middle = "m" * MD_UNITS if r == TAIL_ROWS // 2 else ""
    pattern = tail_pattern(TA_UNITS // TAIL_ROWS, TX_UNITS // TAIL_ROWS, middle)
    x0 = TAIL_X if middle else TAIL_X + MD_UNITS * pitch_tail
    gate, vdd, sx, sa = ((y0 + lo, y0 + hi) for lo, hi in (TAIL_GATE, TAIL_VDD, TAIL_SX, TAIL_SA))
    targets = {"a": (sa, gate), "x": (sx, gate), "m": (gate, gate)}
    x_end = row(x0, y0, pattern, L_TAIL, targets, vdd)
    if middle:
        # Md's fingers between the two halves, their line cut out of gt
        md_first = 1 + (TA_UNITS + TX_UNITS) // TAIL_ROWS
        md_left = x0 + md_first * pitch_tail + 0.48
        md_right = x0 + (md_first + 2 * MD_UNITS) * pitch_tail - 0.18
        md_mid = x0 + (md_first + MD_UNITS) * pitch_tail + 0.15
        box("Metal2", GT_LEFT[0], gate[0], md_left - 0.6, gate[1])
        box("Metal2", md_left, gate[0], md_right, gate[1])
        box("Metal2", md_right + 0.6, gate[0], GT_STRAP[1], gate[1])
        stack(md_mid - 0.3, gate[0], md_mid + 0.3, gate[1], "Metal2", "Metal4")
        box("Metal4", md_mid - 0.5, gate[0], md_mid + 0.5, IBIAS_RUN[1])
    else:
        box("Metal2", GT_LEFT[0], gate[0], GT_STRAP[1], gate[1])
    for strap in (GT_LEFT, GT_STRAP):
        stack(strap[0], gate[0], strap[1], gate[1], "Metal2", "Metal3")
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
box("Metal3", GT_LEFT[0], first + TAIL_GATE[0], GT_LEFT[1], last + TAIL_GATE[1])
box("Metal3", GT_STRAP[0], GT_DROP[1], GT_STRAP[1], last + TAIL_GATE[1])

box("NWell", *TAIL_RING)
ring("ntap1", *TAIL_RING)

# ----------------------------------------------------------------------------
# Bypass control: NAND2 of fast and en, its inverter, XUt and the bypass gates
# ----------------------------------------------------------------------------
def track(y):
    return (LOGIC_Y + y, LOGIC_Y + y + 0.4)


VDD, IBIAS, GT, RUNB, RUN, NR, VSS = (track(-1.0 - 0.8 * i) for i in range(7))
EN, RUNB_GATE, FAST, RUN_GATE = (track(4.8 + 0.8 * i) for i in range(4))
RUNB_TURN  = LOGIC_X + 22.5
RUN_TURN   = LOGIC_X + 23.3
LOGIC_WELL = LOGIC_X + 12.0

# device, x from LOGIC_X, finger width, fingers, strip lines (alternating), gate
LOGIC = [("pmos",  2.0, 4.0, 1, (VDD, GT), EN),           # XUt
         ("pmos",  3.5, 1.0, 1, (VDD, RUNB), FAST),       # XNr1
         ("pmos",  5.0, 1.0, 1, (VDD, RUNB), EN),         # XNr2
         ("pmos",  6.5, 2.0, 1, (VDD, RUN), RUNB_GATE),   # XIr_p
         ("pmos",  8.5, 4.0, 5, (IBIAS, GT), RUNB_GATE),  # XBp
         ("nmos", 13.5, 4.0, 5, (IBIAS, GT), RUN_GATE),   # XBn
         ("nmos", 17.5, 1.0, 1, (NR, RUNB), FAST),        # XNr3
         ("nmos", 19.0, 1.0, 1, (VSS, NR), EN),           # XNr4
         ("nmos", 20.5, 1.0, 1, (VSS, RUN), RUNB_GATE)]   # XIr_n
pitch_logic = L_LOGIC + 0.38
for model, offset, width, fingers, lines, gate_line in LOGIC:
    x = LOGIC_X + offset
    place(model, x, LOGIC_Y, w=f"{fingers * width}u", l=f"{L_LOGIC}u", ng=fingers)
    for i in range(fingers + 1):
        strip, line = x + 0.15 + i * pitch_logic, lines[i % 2]
        box("Metal1", strip - 0.105, LOGIC_Y + min(0.3, width / 2), strip + 0.105, line[0])
        via1(strip - 0.105, line[0], strip + 0.105, line[1])
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch_logic + L_LOGIC
    center, edge = (left + right) / 2, LOGIC_Y + width
    gate_contact(min(left, center - 0.15), max(right, center + 0.15), center, edge, +1)
    box("Metal1", center - 0.15, edge + 0.2, center + 0.15, gate_line[1])
    via1(center - 0.15, gate_line[0], center + 0.15, gate_line[1])

place("ntap1", LOGIC_X, LOGIC_Y, w="1u", l="1u")
box("Metal1", LOGIC_X + 0.3, LOGIC_Y + 0.5, LOGIC_X + 0.7, VDD[0])
via1(LOGIC_X + 0.3, VDD[0], LOGIC_X + 0.7, VDD[1])
box("NWell", LOGIC_X - 0.6, LOGIC_Y - 0.6, LOGIC_WELL, LOGIC_Y + 4.6)

# runb and run from the drains round the row's end to their gates
for turn, below_line, gate_line, start, gate_start in ((RUNB_TURN, RUNB, RUNB_GATE, 3.5, 6.5),
                                                       (RUN_TURN, RUN, RUN_GATE, 6.5, 13.5)):
    box("Metal1", turn, below_line[0], turn + 0.3, gate_line[1])
    via1(turn, below_line[0], turn + 0.3, below_line[1])
    via1(turn, gate_line[0], turn + 0.3, gate_line[1])
    box("Metal2", LOGIC_X + start, below_line[0], turn + 0.3, below_line[1])
    box("Metal2", LOGIC_X + gate_start, gate_line[0], turn + 0.3, gate_line[1])

box("Metal2", TAIL_RING[2] - 1.0, VDD[0], EDGE_X, VDD[1])
via_array("Via1", TAIL_RING[2] - 1.0, VDD[0], TAIL_RING[2], VDD[1], 0.19, 0.29, 0.05, 0.05)
box("Metal2", LOGIC_X - 2.0, IBIAS[0], EDGE_X, IBIAS[1])
box("Metal2", LOGIC_X - 0.5, GT[0], LOGIC_X + 16.5, GT[1])
box("Metal2", LOGIC_X + 17.5, NR[0], LOGIC_X + 20.0, NR[1])
box("Metal2", LOGIC_X + 2.0, EN[0], EDGE_X, EN[1])
box("Metal2", LOGIC_X + 3.5, FAST[0], EDGE_X, FAST[1])
box("Metal2", LOGIC_X + 19.0, VSS[0], EDGE_X, VSS[1])
via_array("Via1", EDGE_X - 1.0, VSS[0], EDGE_X, VSS[1], 0.19, 0.29, 0.05, 0.05)

# gt from the tail straps, ibias from Md over the array
box("Metal3", GT_STRAP[0], GT[0], LOGIC_X + 0.5, GT[1])
stack(LOGIC_X - 0.5, GT[0], LOGIC_X + 0.5, GT[1], "Metal2", "Metal3")
box("Metal4", md_mid - 0.5, IBIAS_RUN[0], LOGIC_X - 1.0, IBIAS_RUN[1])
box("Metal4", LOGIC_X - 2.0, IBIAS[0], LOGIC_X - 1.0, IBIAS_RUN[1])
stack(LOGIC_X - 2.0, IBIAS[0], LOGIC_X - 1.0, IBIAS[1], "Metal2", "Metal4")

# ----------------------------------------------------------------------------
# Tail line filter: XRf above the logic, XCf1 to XCf4 over the tail array
# ----------------------------------------------------------------------------
RF_X, RF_Y = LOGIC_X + 2.0, 1.5
seg = RF_L / RF_SEGS
for i in range(RF_SEGS):
    x = RF_X + i * 1.5
    place("rhigh", x, RF_Y, w=f"{RES_W}u", l=f"{seg}u")
    if i + 1 < RF_SEGS:
        y = RF_Y + seg + 0.28 if i % 2 == 0 else RF_Y - 0.28
        box("Metal1", x + 0.02, y - 0.13, x + 1.5 + 0.48, y + 0.13)

# ibias at the first segment, gt at the last, both ends at the bottom
gt_end = RF_X + (RF_SEGS - 1) * 1.5
for x in (RF_X, gt_end):
    box("Metal1", x + 0.1, -0.2, x + 0.4, RF_Y - 0.15)
    via1(x + 0.1, -0.2, x + 0.4, 0.2)
box("Metal2", LOGIC_X - 2.0, -0.2, RF_X + 0.4, 0.2)
stack(LOGIC_X - 2.0, -0.2, LOGIC_X - 1.0, 0.2, "Metal2", "Metal4")
box("Metal2", gt_end + 0.1, -0.2, LOGIC_X + 16.0, 0.2)
stack(LOGIC_X + 15.5, -0.2, LOGIC_X + 16.0, 0.2, "Metal2", "Metal3")
box("Metal3", LOGIC_X + 15.5, GT[0], LOGIC_X + 16.0, 0.2)
stack(LOGIC_X + 15.5, GT[0], LOGIC_X + 16.0, GT[1], "Metal2", "Metal3")

# top plates joined on TopMetal2, gt taken down off the vdd plate
centers = [CF_X + i * (CF_SIDE + CF_GAP) + CF_SIDE / 2 for i in range(CF_UNITS)]
for i, cx in enumerate(centers):
    place("cmim", cx - CF_SIDE / 2, CF_Y, w=f"{CF_SIDE}u", l=f"{CF_SIDE}u")
    stack(cx - 2.0, -2.0, cx + 2.0, 2.0, "TopMetal1", "TopMetal2")
box("TopMetal2", centers[0] - 2.0, -2.0, centers[-1] + 2.0, 2.0)
box("TopMetal2", GT_DROP[0], GT_DROP[1], GT_DROP[2], 2.0)
stack(*GT_DROP, "Metal3", "TopMetal2")

# bottom plates on the logic's vdd track
stack(LOGIC_X + 1.0, VDD[0], LOGIC_X + 1.8, VDD[1], "Metal2", "Metal5")

# ----------------------------------------------------------------------------
# Substrate ring and low-metal ports at the edge
# ----------------------------------------------------------------------------
ring("ptap1", RES_X - 5.6, -26.0, EDGE_X, 26.0)

box("Metal2", RES_X - 1.6, vbias_y, RES_X - 0.6, 26.0)
label("Metal2", "vbias", RES_X - 1.6, 25.0, RES_X - 0.6, 26.0)
label("Metal2", "vdd", EDGE_X - 1.0, VDD[0], EDGE_X, VDD[1])
label("Metal2", "ibias", EDGE_X - 1.0, IBIAS[0], EDGE_X, IBIAS[1])
label("Metal2", "en", EDGE_X - 1.0, EN[0], EDGE_X, EN[1])
label("Metal2", "fast", EDGE_X - 1.0, FAST[0], EDGE_X, FAST[1])
label("Metal1", "vss", EDGE_X - 0.8, 2.0, EDGE_X - 0.2, 4.0)

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
for name, (number, datatype) in LAYER.items():
    top.shapes(ly.layer(number, datatype)).insert(shapes[name].merged())
ly.write(out)
