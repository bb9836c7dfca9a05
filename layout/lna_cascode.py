# LNA cascode stage layout
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_cascode")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Cut size, spacing and metal enclosure of each via
# Arrays use the wider spacing that the deck asks of more than 3 x 3 cuts.
CUTS = {
    "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
    "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def vias(name, x1, y1, x2, y2):
    size, space, margin = CUTS[name]
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin + space) / pitch)
    rows = int((y2 - y1 - 2 * margin + space) / pitch)
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            rect(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    """Metal from layer low to layer high over one box, with every via between."""
    names = STACK[STACK.index(low):STACK.index(high) + 1]
    for name in names:
        if name in CUTS:
            vias(name, x1, y1, x2, y2)
        else:
            rect(name, x1, y1, x2, y2)


def place(name, params, x, y, angle=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, False, x, y)))


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


# Place Q1's five units and the two end dummies in one row
# Each unit is turned by 90 degrees: collector bar on the left, emitter
# strap in the middle, base bar on the right, 18.5 um tall.
PITCH = 8.0
EXTENSION = 8.3
left, bottom, right, upper = -7.0, -19.5, 55.0, 63.5
columns = [PITCH * k for k in range(7)]
units, dummies = columns[1:6], [columns[0], columns[6]]
for x in columns:
    place("npn13G2", {"Nx": 10}, x, 0, 90)

# Widen the collector bars and join them in the mid bus
for x in units:
    rect("Metal1", x - 2.4, -0.925, x - 1.02, 19.0)
rect("Metal1", units[0] - 2.4, 18.4, units[-1] - 1.02, 20.4)
stack("Metal1", "Metal2", units[0] - 2.4, 18.4, units[-1] - 1.02, 20.4)

# Drop each emitter strap straight into the emitter bar
# Every unit drops the same 1.3 um, and the bar is tapped at unit c, so
# the strap is symmetric about the centre. Three stacked layers keep the
# extra drop along the bar to unit a or e near 0.3 mV at 1 mA per unit.
for x in units:
    rect("Metal2", x - 0.77, -2.2, x + 0.785, -0.925)
stack("Metal2", "Metal4", units[0] - 0.77, -4.4, units[-1] + 0.785, -2.0)

# Run the base bars down, under the emitter bar, into the base bus
# The base wiring stays narrow because it carries only the base current, and
# every fF on base lowers the effective fT, which has under 1% margin at ss_hot.
for x in units:
    rect("Metal1", x + 1.02, -5.6, x + 1.26, -0.975)
rect("Metal1", units[0] + 1.02, -5.6, units[-1] + 1.26, -5.0)

# Tie each dummy's collector, base and emitter to the ground ring
# With all three on gnd, LVS drops the dummy as shorted.
for x, ring_edge in zip(dummies, (left, right)):
    rect("Metal1", x - 1.46, -2.4, x - 1.02, -0.925)
    rect("Metal1", x + 1.02, -2.4, x + 1.26, -0.975)
    rect("Metal2", x - 0.77, -2.4, x + 0.785, -0.925)
    vias("Via1", x - 0.77, -2.4, x + 0.785, -1.5)
    rect("Metal1", min(x - 1.46, ring_edge), -2.4, max(x + 1.26, ring_edge), -1.5)

# Place Q2 above the row, centred on unit c
center = units[2]
q2_x, q2_y = center - 8.325, 24.4
place("npn13G2", {"Nx": 10}, q2_x, q2_y)

# Strap Q2's emitter down to the mid bus
rect("Metal2", q2_x - 0.925, 18.4, q2_x + 17.575, q2_y - 0.7)

# Widen Q2's collector bar for out
stack("Metal1", "Metal2", q2_x - 0.925, q2_y + 1.02, q2_x + 17.575, q2_y + 3.0)

# Extend Q2's base bar to the vcas stack
rect("Metal1", q2_x + 17.5, q2_y - 2.4, 38.9, q2_y - 1.02)
stack("Metal1", "Metal5", 35.8, q2_y - 2.4, 38.9, q2_y + 0.6)

# Place the vcas decoupling MIM above Q2, top plate on vcas
vcas_x, vcas_y = 9.0, 31.0
place("cmim", {"w": "30u", "l": "30u"}, vcas_x, vcas_y)
rect("TopMetal1", 35.8, q2_y - 2.4, 38.9, vcas_y + 2.0)
vias("TopVia1", 35.8, q2_y - 2.4, 38.9, q2_y + 0.6)

# Take the vcas MIM bottom plate to the ground ring
rect("Metal5", left, vcas_y - 0.6, vcas_x, vcas_y + 3.0)
stack("Metal1", "Metal5", left, vcas_y - 0.6, left + 1.2, vcas_y + 3.0)

# Take the emitter bar down its centre to the extension MIM bottom plate
rect("Metal3", center - 1.5, -7.8, center + 1.5, -2.0)
stack("Metal3", "Metal5", center - 1.5, -7.8, center + 1.5, -6.0)

# Place the Cbe extension MIM under the base bus, top plate on base
ext_x, ext_y = center - EXTENSION / 2, -8.3 - EXTENSION
place("cmim", {"w": f"{EXTENSION}u", "l": f"{EXTENSION}u"}, ext_x, ext_y)
for x in (center - 3.8, center + 2.0):
    stack("Metal1", "Metal5", x, -7.4, x + 1.8, -5.0)
    vias("TopVia1", x, -7.4, x + 1.8, -5.0)
    rect("TopMetal1", x, -9.6, x + 1.8, -5.0)

# Draw the ground ring of substrate ties
place("ptap1", {"w": "1u", "l": f"{upper - bottom}u"}, left, bottom)
place("ptap1", {"w": "1u", "l": f"{upper - bottom}u"}, right - 1.0, bottom)
place("ptap1", {"w": f"{right - left - 2.8}u", "l": "1u"}, left + 1.4, bottom)
place("ptap1", {"w": f"{right - left - 2.8}u", "l": "1u"}, left + 1.4, upper - 1.0)
rect("Metal1", left, bottom, left + 1.0, upper)
rect("Metal1", right - 1.0, bottom, right, upper)
rect("Metal1", left, bottom, right, bottom + 1.0)
rect("Metal1", left, upper - 1.0, right, upper)

# Label the ports
label("Metal2", "out", center, q2_y + 2.0)
label("Metal1", "base", center - 2.9, -6.2)
label("Metal3", "emit", center, -3.2)
label("Metal1", "vcas", 37.0, q2_y - 1.8)
label("Metal1", "gnd", left + 0.5, 20.0)

layout.write(output)
print(f"lna_cascode: wrote {output}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
