# lna_capbank layout
import pya

GRID = 0.005

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 7: (134, 25)}
PIN = {1: (8, 2), 2: (10, 2), 7: (134, 2)}

# Via between level n and n + 1: layer, size, space, enclosure
VIA = {
    1: ((19, 0), 0.19, 0.29, 0.05),
    2: ((29, 0), 0.19, 0.29, 0.05),
    3: ((49, 0), 0.19, 0.29, 0.05),
    4: ((66, 0), 0.19, 0.29, 0.05),
    5: ((125, 0), 0.42, 0.42, 0.42),
    6: ((133, 0), 0.9, 1.06, 0.5),
}
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)

# Unit column geometry, relative to the column origin
FINE_PLATE = 10.2        # Metal5 of a 9 um MIM
BAND_PLATE = 13.7        # Metal5 of a 12.5 um MIM
COLUMN_GAP = 3.6         # resistors and space to the next plate
SWITCH_WIDTH = 4.38
FINGER_PITCH = 1.02
PLATE_Y = 6.3
DRAIN_BAR = (5.3, 6.0)
GATE_WIRE = (-0.46, -0.15)
STRAP = (-3.4, -0.9)
DRAIN_RES_Y = 5.8
GATE_RES_Y = 0.0
BUS = (7.4, 15.4)

# Control tracks on Metal3 above the row, one per net
TRACKS = ["gate_band", "drain_band", "gate_b2", "drain_b2",
          "gate_b1", "drain_b1", "gate_b0", "drain_b0"]
TRACK_Y0 = 22.0
TRACK_PITCH = 1.0

# Inverter stages: input, output
STAGES = [("code0", "drain_b0"), ("drain_b0", "gate_b0"),
          ("code1", "drain_b1"), ("drain_b1", "gate_b1"),
          ("code2", "drain_b2"), ("drain_b2", "gate_b2"),
          ("band", "gate_band"), ("gate_band", "drain_band")]
STAGE_X0 = -20.0
STAGE_PITCH = 2.4
STAGE_TAP = 18.4
PMOS_Y = 1.7
VDD_RAIL = (3.4, 4.7)

# Fine row in common centroid (2 1 2 0 2 1 2) between dummies, then the band units
FINE_ROW = [
    None,
    ("drain_b2", "gate_b2"),
    ("drain_b1", "gate_b1"),
    ("drain_b2", "gate_b2"),
    ("drain_b0", "gate_b0"),
    ("drain_b2", "gate_b2"),
    ("drain_b1", "gate_b1"),
    ("drain_b2", "gate_b2"),
    None,
]
BAND_UNITS = 8


def snap(value):
    return round(value / GRID) * GRID


ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lna_capbank")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(
        pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def metal(level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)


def vias(level, x1, y1, x2, y2):
    layer, size, space, margin = VIA[level]
    columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError("no room for via%d at %.3f %.3f" % (level, x1, y1))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    for level in range(low, high + 1):
        metal(level, x1, y1, x2, y2)
    for level in range(low, high):
        vias(level, x1, y1, x2, y2)


def label(level, text, x1, y1, x2, y2):
    box(PIN[level], x1, y1, x2, y2)
    top.shapes(ly.layer(*TEXT[level])).insert(
        pya.DText(text, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def track_y(net):
    return TRACK_Y0 + TRACKS.index(net) * TRACK_PITCH


def tap(x, y_from, net):
    """Metal2 riser from a via1 at y_from up to the net's Metal3 track."""
    y = track_y(net)
    metal(2, x, y_from - 0.145, x + 0.3, y + 0.145)
    box(VIA[2][0], x + 0.055, y - 0.095, x + 0.245, y + 0.095)


def via1_at(x, y):
    box(VIA[1][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Unit devices, made once and repeated
# The switch keeps eight 5 um fingers although each extracted finger costs
# every bench a device. Extraction is capacitance only, so a wider finger's
# gate resistance would look free in simulation and still cost tank Q.
fine_mim = ly.create_cell("cmim", "SG13_dev", {"w": "9u", "l": "9u"})
band_mim = ly.create_cell("cmim", "SG13_dev", {"w": "12.5u", "l": "12.5u"})
switch = ly.create_cell("nmos", "SG13_dev", {"w": "40u", "l": "0.13u", "ng": 8})
resistor = ly.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "13u"})
switch_tap = ly.create_cell("ptap1", "SG13_dev", {"w": "4u", "l": "1u"})
nmos_min = ly.create_cell("nmos", "SG13_dev", {"w": "0.5u", "l": "0.13u", "ng": 1})
pmos_min = ly.create_cell("pmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": 1})
stage_ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "%gu" % STAGE_TAP, "l": "1u"})
stage_ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "%gu" % STAGE_TAP, "l": "1u"})


def unit(x0, plate, mim, nets):
    """One MIM, switch and resistor pair; nets None draws a shorted dummy."""
    xs = x0 + (plate - SWITCH_WIDTH) / 2
    x_drain_res = x0 + plate + 0.7
    x_gate_res = x_drain_res + 1.5

    place(mim, x0 + 0.6, PLATE_Y + 0.6)
    place(switch, xs, 0)
    place(switch_tap, xs + 0.19, STRAP[0] + 0.75)
    place(resistor, x_drain_res, DRAIN_RES_Y)
    place(resistor, x_gate_res, GATE_RES_Y)

    # Sources down to the ground strap
    for finger in range(0, 9, 2):
        x = xs + 0.07 + finger * FINGER_PITCH / 2
        metal(1, x, STRAP[1] - 0.1, x + 0.16, 0.1)

    # Drains up to one bar, stacked to the MIM bottom plate
    for finger in range(1, 9, 2):
        x = xs + 0.07 + finger * FINGER_PITCH / 2
        metal(1, x, 4.9, x + 0.16, DRAIN_BAR[0] + 0.1)
    bar = (xs + 0.58, DRAIN_BAR[0], xs + 3.80, DRAIN_BAR[1])
    stack(1, 4, *bar)
    metal(5, bar[0], bar[1], bar[2], PLATE_Y + 0.1)
    vias(4, *bar)
    metal(1, bar[2] - 0.1, DRAIN_BAR[0], x_drain_res + 0.48, DRAIN_BAR[1])

    # Gate fingers joined by a poly strap, contacted beside the active
    box(POLY, xs + 0.34, -0.50, xs + 4.83, -0.15)
    box(CONT, xs + 4.60, -0.405, xs + 4.76, -0.245)
    metal(1, xs + 4.55, GATE_WIRE[0], x_gate_res + 0.48, GATE_WIRE[1])

    drain_top = DRAIN_RES_Y + 13.28
    gate_top = GATE_RES_Y + 13.28
    via1_at(x_drain_res + 0.25, drain_top)
    via1_at(x_gate_res + 0.25, gate_top)
    if nets is None:
        # Tie every terminal to ground so that LVS drops the dummy
        via1_at(x_drain_res + 0.25, DRAIN_RES_Y - 0.28)
        via1_at(x_gate_res + 0.25, GATE_RES_Y - 0.28)
        metal(2, x_drain_res + 0.1, STRAP[1] - 0.1, x_drain_res + 0.4, drain_top + 0.145)
        metal(2, x_gate_res + 0.1, STRAP[1] - 0.1, x_gate_res + 0.4, gate_top + 0.145)
        middle = x0 + plate / 2
        top_edge = PLATE_Y + plate
        metal(6, middle - 1.0, top_edge - 1.0, middle + 1.0, top_edge + 1.8)
        metal(5, middle - 0.6, top_edge - 0.2, middle + 0.6, top_edge + 1.5)
        box(VIA[5][0], middle - 0.21, top_edge + 0.9, middle + 0.21, top_edge + 1.32)
    else:
        drain_net, gate_net = nets
        tap(x_drain_res + 0.1, drain_top, drain_net)
        tap(x_gate_res + 0.1, gate_top, gate_net)
        # Top plate up to the tank bus
        inner = 0.75
        vias(6, x0 + inner, BUS[0], x0 + plate - inner, BUS[1])
    return x0 + plate + COLUMN_GAP


# Fine row and band units
x = 0.0
fine_centre = None
for nets in FINE_ROW:
    if nets == ("drain_b0", "gate_b0"):
        fine_centre = x + FINE_PLATE / 2
    x = unit(x, FINE_PLATE, fine_mim, nets)
for index in range(BAND_UNITS):
    x = unit(x, BAND_PLATE, band_mim, ("drain_band", "gate_band"))
right = x - COLUMN_GAP + 3.0

# Tank bus on TopMetal2 over every MIM, with the port at the fine row centre
metal(7, 0.0, BUS[0], right - 3.0, BUS[1])
label(7, "tank", fine_centre - 1.0, BUS[0] + 3.0, fine_centre + 1.0, BUS[0] + 5.0)

# Ground strap on Metal1 and Metal2
left = STAGE_X0 - 0.6
metal(1, left, STRAP[0], right, STRAP[1])
stack(1, 2, -0.5, STRAP[0], right, STRAP[1])
label(2, "gnd", fine_centre - 1.0, STRAP[0] + 0.2, fine_centre + 1.0, STRAP[1] - 0.2)

# Inverter stages
place(stage_ptap, STAGE_X0 - 0.4, STRAP[0] + 0.75)
place(stage_ntap, STAGE_X0 - 0.4, VDD_RAIL[0] + 0.15)
last = STAGE_X0 + (len(STAGES) - 1) * STAGE_PITCH
box(NWELL, STAGE_X0 - 0.64, PMOS_Y - 0.31, STAGE_X0 - 0.16 + STAGE_TAP, VDD_RAIL[1] + 0.09)
metal(1, left, VDD_RAIL[0], last + 1.4, VDD_RAIL[1])
label(1, "vdd_logic", STAGE_X0, VDD_RAIL[0] + 0.2, STAGE_X0 + 2.0, VDD_RAIL[1] - 0.2)
gap = (0.95, 1.25)
for index, (net_in, net_out) in enumerate(STAGES):
    xi = STAGE_X0 + index * STAGE_PITCH
    place(nmos_min, xi, 0)
    place(pmos_min, xi, PMOS_Y)

    # Sources to the rails
    metal(1, xi + 0.07, STRAP[1] - 0.1, xi + 0.23, 0.1)
    metal(1, xi + 0.07, PMOS_Y + 0.9, xi + 0.23, VDD_RAIL[0] + 0.1)

    # Common gate with its contact left of the devices
    box(POLY, xi + 0.34, 0.6, xi + 0.47, PMOS_Y - 0.1)
    box(POLY, xi - 0.20, gap[0], xi + 0.47, gap[1])
    box(CONT, xi - 0.13, 1.02, xi + 0.03, 1.18)
    metal(1, xi - 0.23, gap[0], xi + 0.13, gap[1])
    via1_at(xi - 0.05, 1.10)

    # Drains joined, with a via for the output
    metal(1, xi + 0.58, 0.4, xi + 0.74, PMOS_Y + 0.1)
    metal(1, xi + 0.58, gap[0], xi + 0.90, gap[1])
    via1_at(xi + 0.74, 1.10)
    tap(xi + 0.59, 1.10, net_out)

    if net_in.startswith("code") or net_in == "band":
        metal(2, xi - 0.20, STRAP[0], xi + 0.10, gap[1])
        label(2, net_in, xi - 0.20, STRAP[0], xi + 0.10, STRAP[0] + 0.6)
    else:
        metal(2, xi - STAGE_PITCH + 0.59, gap[0], xi + 0.10, gap[1])

# Control tracks
for net in TRACKS:
    y = track_y(net)
    metal(3, left, y - 0.2, right, y + 0.2)

ly.write(output)
size = top.dbbox()
print("lna_capbank: %d fine and %d band units, %.1f x %.1f um, written to %s"
      % (sum(1 for nets in FINE_ROW if nets), BAND_UNITS, size.width(), size.height(), output))
