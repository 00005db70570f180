# ============================================================================
# layout/bank.py   3-bit switched capacitor bank on the kit's PCells
# ============================================================================
import klayout.db as db

# ----------------------------------------------------------------------------
# Schematic values (um)
# ----------------------------------------------------------------------------
CAP_0     = 6.76
CAP_1     = 9.58
CAP_2     = 13.5
PAD_SIDE  = 6.7
ROWS_0    = (26,)                 # switch fingers of each PCell row
ROWS_1    = (26, 26)
ROWS_2    = (26, 26, 27, 27)
FINGER_W  = 2.0
GATE_L    = 0.13
RES_W     = 0.5
RES_L     = 38.0
INV_N_W   = 0.5
INV_P_W   = 1.0

# ----------------------------------------------------------------------------
# Floor plan (um), mirrored about x = 0
# ----------------------------------------------------------------------------
PITCH     = 0.51                  # finger pitch of the kit's PCell
ROW_PITCH = 4.1
REACH     = 0.95                  # strip run-out past the active
BAR_SHIFT = 1.05                  # bar centre below each row
ROW_HALF  = 7.035                 # half width of a 27-finger row
GATE_X    = ROW_HALF + 0.45       # innermost gate line
PTAP_X    = 9.9                   # substrate ties beside the switches
STACK_X   = 11.2                  # xa/xb via stacks, Metal2 to Metal5
MIM_X     = 12.3                  # inner edge of every MIM
BUS_X     = (13.4, 16.4)          # a and b buses on TopMetal2
RES_X     = (26.4, 28.0, 29.6)    # inner edge of each bit's rppd
RES_Y     = 4.0
RING_X    = 32.0
TRACK_Y   = (2.8, 2.1, 1.4)       # nb tracks on Metal3, by bit
INV_X     = (1.0, -1.5, -4.0)     # inverters, by bit
INV_Y     = 5.0
JUMP_Y    = (10.2, 9.6, 9.0)      # gate jumpers on Metal2, by bit
NTAP_X    = 3.3
GAP       = 1.5
STRIP_GAP = 2.6                   # strip to half, held by TopMetal1 space

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("bank")


def layer(name, purpose=0):
    number, _ = LAYERS[name]
    return ly.layer(number, purpose)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via_array(name, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box."""
    columns = int((x2 - x1 + space + 1e-6) // (size + space))
    rows = int((y2 - y1 + space + 1e-6) // (size + space))
    x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
    y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round((x0 + i * (size + space)) * 200) / 200
            y = round((y0 + j * (size + space)) * 200) / 200
            box(name, x, y, x + size, y + size)


def stack(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer,
                        "vn_columns": columns, "vn_rows": rows}, x, y)


def label(name, text, x1, y1, x2, y2):
    number, _ = LAYERS[name]
    box(name, x1, y1, x2, y2)
    top.shapes(ly.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(number, 25)).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def cap(side, x, y):
    """MIM with its top plate tied to the bus above it."""
    plate = place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y).dbbox_per_layer(layer("TopMetal1"))
    bus = BUS_X if x > 0 else (-BUS_X[1], -BUS_X[0])
    via_array("TopVia2", max(bus[0], x + plate.left) + 0.5, y + plate.bottom + 0.5,
              min(bus[1], x + plate.right) - 0.5, y + plate.top - 0.5, 0.9, 1.06)


# ----------------------------------------------------------------------------
# Switch row: even strips xa, odd strips xb, gates contacted at the row ends
# ----------------------------------------------------------------------------
def switch_row(fingers, y, gate_x, xa_up):
    width = fingers * PITCH + 0.3
    x = round(-width / 2 * 200) / 200
    place("nmos", {"w": f"{fingers * FINGER_W}u", "l": f"{GATE_L}u", "ng": str(fingers)}, x, y)

    # The poly bars carry the gate to contacts beyond the outer strips, so no
    # gate metal crosses the strip ends and the strips can run out over them.
    for bar in (y + FINGER_W + 0.18, y - 0.48):
        box("GatPoly", x - 0.45, bar, x + width + 0.45, bar + 0.3)
        for center in (x - 0.3, x + width + 0.3):
            box("Cont", center - 0.08, bar + 0.07, center + 0.08, bar + 0.23)
        box("Metal1", -gate_x, bar + 0.02, x - 0.17, bar + 0.28)
        box("Metal1", x + width + 0.17, bar + 0.02, gate_x, bar + 0.28)

    # xa strips run out on one side and xb strips on the other, each to a
    # bar shared with the next row, so the two nets meet only in the device.
    for strip in range(fingers + 1):
        center = x + strip * PITCH + 0.15
        if (strip % 2 == 0) == xa_up:
            low, high, cut = y + FINGER_W, y + FINGER_W + REACH, y + FINGER_W + 0.70
        else:
            low, high, cut = y - REACH, y, y - 0.89
        box("Metal1", center - 0.105, low, center + 0.105, high)
        box("Via1", center - 0.095, cut, center + 0.095, cut + 0.19)


def switch_bars(rows, first):
    """Metal2 bars between rows, xb below even rows and xa above them."""
    for boundary in range(len(rows) + 1):
        center = first + boundary * ROW_PITCH - BAR_SHIFT
        if boundary % 2:
            box("Metal2", -STACK_X - 0.35, center - 0.45, ROW_HALF, center + 0.45)
            stack("Metal2", "Metal5", -STACK_X, center, 2, 2)
        else:
            box("Metal2", -ROW_HALF, center - 0.45, STACK_X + 0.35, center + 0.45)
            stack("Metal2", "Metal5", STACK_X, center, 2, 2)


# ----------------------------------------------------------------------------
# One bit: two MIMs, the switch rows, two rppd and the inverter
# ----------------------------------------------------------------------------
def bit(index, side, rows, y):
    rows_height = (len(rows) - 1) * ROW_PITCH + FINGER_W + 2 * (BAR_SHIFT + 0.45)
    plate = side + 1.2
    height = max(rows_height, plate)
    gate_x = GATE_X + 0.6 * (2 - index)

    # switch rows and gate lines
    first = y + (height - rows_height) / 2 + BAR_SHIFT + 0.45
    for number, fingers in enumerate(rows):
        switch_row(fingers, first + number * ROW_PITCH, gate_x + 0.26, number % 2 == 0)
    switch_bars(rows, first)
    gate_top = first + (len(rows) - 1) * ROW_PITCH + FINGER_W + 0.46
    box("Metal1", gate_x, first - 0.46, gate_x + 0.26, gate_top)
    box("Metal1", -gate_x - 0.26, JUMP_Y[index] - 0.15, -gate_x, gate_top)

    # xa and xb plates, joined to the stacks by Metal5
    plate_y = y + (height - plate) / 2
    plate_bottoms.append(plate_y)
    for sign in (-1, 1):
        box("Metal5", sign * (STACK_X - 0.5), y, sign * (MIM_X - 0.6), y + height)
        cap(side, MIM_X if sign > 0 else -MIM_X - side, plate_y + 0.6)

    # rppd to nb, the xa end at the top
    head = RES_Y + RES_L + 0.28
    tab = min(max(head, plate_y + 0.3), plate_y + plate - 0.3)
    column = RES_X[index] + RES_W / 2
    for sign in (-1, 1):
        place("rppd", {"w": f"{RES_W}u", "l": f"{RES_L}u", "b": "0"},
              sign * column - RES_W / 2, RES_Y)
        stack("Metal1", "Metal5", sign * column, head, 2, 2)
        box("Metal5", sign * (MIM_X + side + 0.6), tab - 0.3, sign * (column - 0.3), tab + 0.3)
        box("Metal5", sign * (column - 0.3), tab - 0.3, sign * (column + 0.3), head + 0.35)
        box("Metal1", sign * column - 0.08, TRACK_Y[index], sign * column + 0.08, RES_Y - 0.28)
        stack("Metal1", "Metal3", sign * column, TRACK_Y[index])
        box("Metal2", sign * column - 0.145, TRACK_Y[index] - 0.3, sign * column + 0.145, TRACK_Y[index] + 0.3)
    box("Metal3", -RES_X[index] - RES_W, TRACK_Y[index] - 0.15, RES_X[index] + RES_W, TRACK_Y[index] + 0.15)

    # inverter bK to nbK
    x = INV_X[index]
    place("nmos", {"w": f"{INV_N_W}u", "l": f"{GATE_L}u", "ng": "1"}, x, INV_Y)
    place("pmos", {"w": f"{INV_P_W}u", "l": f"{GATE_L}u", "ng": "1"}, x, INV_Y + 1.6)
    box("GatPoly", x + 0.34, INV_Y + 0.68, x + 0.47, INV_Y + 1.42)
    box("GatPoly", x + 0.255, INV_Y + 0.9, x + 0.555, INV_Y + 1.2)
    box("Cont", x + 0.325, INV_Y + 0.97, x + 0.485, INV_Y + 1.13)
    box("Metal1", x + 0.28, INV_Y + 0.86, x + 0.53, INV_Y + 1.24)
    box("Via1", x + 0.31, INV_Y + 0.955, x + 0.5, INV_Y + 1.145)
    box("Metal1", x + 0.58, INV_Y, x + 1.14, INV_Y + 0.5)
    box("Metal1", x + 0.88, INV_Y, x + 1.14, INV_Y + 2.6)
    box("Metal1", x + 0.58, INV_Y + 1.6, x + 1.14, INV_Y + 2.6)
    box("Metal1", x + 0.07, INV_Y - 1.1, x + 0.23, INV_Y)
    box("Metal1", x + 0.07, INV_Y + 2.6, x + 0.23, INV_Y + 3.3)
    box("Via1", x + 0.915, INV_Y + 0.955, x + 1.105, INV_Y + 1.145)
    box("Metal2", x + 0.895, TRACK_Y[index] - 0.15, x + 1.125, INV_Y + 1.195)
    stack("Metal2", "Metal3", x + 1.01, TRACK_Y[index])

    # gate jumper from the gate line, and the port at the lower edge
    box("Via1", -gate_x - 0.225, JUMP_Y[index] - 0.095, -gate_x - 0.035, JUMP_Y[index] + 0.095)
    box("Metal2", -gate_x - 0.28, JUMP_Y[index] - 0.15, x + 0.52, JUMP_Y[index] + 0.15)
    box("Metal2", x + 0.29, 0.6, x + 0.52, JUMP_Y[index] + 0.15)
    label("Metal2", f"b{index}", x + 0.29, 0, x + 0.52, 0.6)
    return y + height + GAP


# ----------------------------------------------------------------------------
# Bits, bottom up
# ----------------------------------------------------------------------------
plate_bottoms = []
y = 11.0
y = bit(2, CAP_2, ROWS_2, y)
y = bit(1, CAP_1, ROWS_1, y)
bit0_top = bit(0, CAP_0, ROWS_0, y) - GAP

# ----------------------------------------------------------------------------
# Fixed capacitor, two halves under the buses facing opposite ways
# ----------------------------------------------------------------------------
# Each half has its top plate on the bus above it. Its bottom plate crosses
# to the other bus by a Metal5 strip, below the pair for the left half and
# above it for the right one, so the two strips never cross.
bus = sum(BUS_X) / 2
low_strip = bit0_top + GAP + 1.0
pad_y = low_strip + STRIP_GAP
high_strip = pad_y + PAD_SIDE + STRIP_GAP
for sign, strip in ((-1, low_strip), (1, high_strip)):
    inner = sign * (MIM_X - 0.6)
    cap(PAD_SIDE, MIM_X if sign > 0 else -MIM_X - PAD_SIDE, pad_y)
    box("Metal5", inner, strip, inner + sign * 2.0, pad_y + 1.0)
    box("Metal5", inner + sign * 2.0, strip - 0.5, -sign * (bus + 0.73), strip + 0.5)
    place("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal2", "vt1_columns": 2,
                        "vt1_rows": 2, "vt2_columns": 1, "vt2_rows": 1}, -sign * bus, strip)
pad_center = round((pad_y + PAD_SIDE / 2) * 200) / 200
top_y = high_strip + 1.05

# ----------------------------------------------------------------------------
# Tank buses
# ----------------------------------------------------------------------------
bus_bottom = plate_bottoms[0]
box("TopMetal2", -BUS_X[1], bus_bottom, -BUS_X[0], top_y)
box("TopMetal2", BUS_X[0], bus_bottom, BUS_X[1], top_y)
label("TopMetal2", "a", -BUS_X[1], pad_center - 1.5, -BUS_X[0], pad_center + 1.5)
label("TopMetal2", "b", BUS_X[0], pad_center - 1.5, BUS_X[1], pad_center + 1.5)

# ----------------------------------------------------------------------------
# Supplies: inverter rails, NWell tie, substrate ties and ring
# ----------------------------------------------------------------------------
box("Metal1", -PTAP_X - 0.4, INV_Y - 1.1, PTAP_X + 0.4, INV_Y - 0.7)
box("Metal1", INV_X[2], INV_Y + 2.9, NTAP_X + 1.8, INV_Y + 3.3)
box("NWell", INV_X[2] - 0.5, INV_Y + 1.2, NTAP_X + 1.4, INV_Y + 3.0)
place("ntap1", {"w": "1u", "l": "1u"}, NTAP_X, INV_Y + 1.6)
box("Metal1", NTAP_X + 0.08, INV_Y + 2.5, NTAP_X + 0.92, INV_Y + 3.3)
box("Via1", NTAP_X + 1.405, INV_Y + 3.005, NTAP_X + 1.595, INV_Y + 3.195)
box("Metal2", NTAP_X + 1.385, 0.6, NTAP_X + 1.615, INV_Y + 3.245)
label("Metal2", "vdd", NTAP_X + 1.385, 0, NTAP_X + 1.615, 0.6)

for sign in (-1, 1):
    place("ptap1", {"w": "0.6u", "l": f"{bit0_top - 0.9:.3f}u"}, sign * (PTAP_X + 0.3) - 0.3, 0.9)
    box("Metal1", sign * (PTAP_X + 0.3) - 0.08, 0.3, sign * (PTAP_X + 0.3) + 0.08, 1.2)
    box("pSD", sign * (PTAP_X - 0.03), 0.3, sign * (PTAP_X + 0.63), 1.2)

ring_top = top_y + 1.0
place("ptap1", {"w": "0.6u", "l": f"{ring_top}u"}, -RING_X, 0)
place("ptap1", {"w": "0.6u", "l": f"{ring_top}u"}, RING_X - 0.6, 0)
place("ptap1", {"w": f"{2 * RING_X - 1.8}u", "l": "0.6u"}, -RING_X + 0.9, 0)
place("ptap1", {"w": f"{2 * RING_X - 1.8}u", "l": "0.6u"}, -RING_X + 0.9, ring_top - 0.6)
for x1, y1, x2, y2 in ((-RING_X, 0, RING_X, 0.6), (-RING_X, ring_top - 0.6, RING_X, ring_top),
                       (-RING_X, 0, -RING_X + 0.6, ring_top), (RING_X - 0.6, 0, RING_X, ring_top)):
    box("Metal1", x1 + 0.22, y1 + 0.22, x2 - 0.22, y2 - 0.22)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
label("Metal1", "vss", -1.0, 0.22, 1.0, 0.38)

ly.write(out)
