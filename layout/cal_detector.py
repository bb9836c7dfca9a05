# Calibration detector layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

drawing = Drawing("cal_detector")
rect, vias, stack, label = drawing.rect, drawing.vias, drawing.stack, drawing.label


def place(device, params, x, y, angle=0):
    """Place a PCell and return its drawn box on each layer, in top-cell um."""
    cell = drawing.place(device, params, x, y, angle)
    transform = pya.DCplxTrans(1, angle, False, x, y)

    def extent(name):
        index = drawing.layer(name)
        return transform * cell.dbbox_per_layer(index)
    return extent


def npn(x, emitters=1, flipped=False):
    """Place an npn13G2 with its first emitter at (x, 0) and return its C, B and E bars."""
    place("npn13G2", {"Nx": emitters}, x, 0, 180 if flipped else 0)
    right = x + 1.85 * (emitters - 1)
    collector_top = 1.46 if emitters > 1 else 1.25
    sign = -1 if flipped else 1
    return {
        "c": (x - 0.925, sign * 1.01, right + 0.925, sign * collector_top),
        "b": (x - 0.975, -sign * 1.26, right + 0.975, -sign * 1.02),
        "e": (x - 0.925, -sign * 0.785, right + 0.925, sign * 0.77),
    }


def post(x, y, top=True):
    """A single-cut stack from Metal1 to Metal5, and on to TopMetal1 if top, centred at (x, y)."""
    stack("Metal1", "Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    if not top:
        return (x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    vias("TopVia1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    return (x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def box(bounds, name="Metal1"):
    x1, y1, x2, y2 = bounds
    rect(name, x1, y1, x2, y2)


# Set the row pitch from the npn13G2 outline
HALF = 3.35
GAP = 0.9
NPN8_RIGHT = 16.3

# Place the npn row between two dummies
# Each signal device sits beside its own sink. The rectifier is turned by 180
# degrees so that its base faces the coupling MIM above the row, like the
# preamp's collector. The load resistor fills the gap between the two signal
# devices, and the upper divider leg the gap between the rectifier and its sink.
x_dummy_left = 0.0
x_preamp_sink = x_dummy_left + 2 * HALF + GAP
x_preamp = x_preamp_sink + NPN8_RIGHT + GAP + HALF
x_load = x_preamp + HALF + GAP + 0.2
x_rectifier = x_load + 2.2 + GAP + HALF
x_divider = x_rectifier + HALF + GAP + 0.2
x_rectifier_sink = x_divider + 0.7 + GAP + HALF
x_dummy_right = x_rectifier_sink + 2 * HALF + GAP

dummy_left = npn(x_dummy_left)
preamp_sink = npn(x_preamp_sink, 8)
preamp = npn(x_preamp)
rectifier = npn(x_rectifier, flipped=True)
rectifier_sink = npn(x_rectifier_sink)
dummy_right = npn(x_dummy_right)

# Place the ground ties at both row ends
left_tie = x_dummy_left - HALF - 2.05
right_tie = x_dummy_right + HALF + 1.05
for x in (left_tie, right_tie):
    place("ptap1", {"w": "1u", "l": "7u"}, x, -3.3)

# Tie each dummy's collector, base and emitter to its row end
# With all three on gnd, LVS drops the dummy as shorted.
for bars, x, tie in ((dummy_left, x_dummy_left, left_tie), (dummy_right, x_dummy_right, right_tie)):
    outer = tie + 0.08 if tie < x else tie + 0.92
    inner = x - 1.3 if tie < x else x + 1.3
    box((outer, -1.26, inner, 1.25))
    for key in ("c", "b"):
        x1, y1, x2, y2 = bars[key]
        box((min(x1, inner), y1, max(x2, inner), y2))
    x1, y1, x2, y2 = bars["e"]
    box((min(x1, outer + 0.3), y1, max(x2, outer - 0.3), y2), "Metal2")
    vias("Via1", min(inner, outer + 0.3), -0.7, max(inner, outer - 0.3), 0.7)

# Join each sink's emitter to the next dummy's emitter strap
rect("Metal2", dummy_left["e"][2], -0.785, preamp_sink["e"][0], 0.77)
rect("Metal2", rectifier_sink["e"][2], -0.785, dummy_right["e"][0], 0.77)

# Strap the preamp emitter to its sink's collector (pre_emit)
# The via patch sits inside the preamp's outline, left of its collector bar.
patch = (x_preamp - 3.15, -0.785, x_preamp - 1.35, 1.46)
box(patch)
box((preamp_sink["c"][2] - 0.5, 1.02, patch[2], 1.46))
rect("Metal2", patch[0], -0.785, preamp["e"][0], 0.77)
vias("Via1", patch[0], -0.785, patch[2], 0.77)

# Strap the rectifier emitter to its sink's collector (rect_emit)
patch = (x_rectifier_sink - 3.15, -0.785, x_rectifier_sink - 1.35, 1.25)
box(patch)
box((patch[0], 1.01, rectifier_sink["c"][0] + 0.5, 1.25))
rect("Metal2", rectifier["e"][2], -0.77, patch[2], 0.785)
vias("Via1", patch[0], -0.77, patch[2], 0.77)

# Join both sink bases under the row (vb_sink)
VB_SINK = (-2.35, -1.95)
for bars in (preamp_sink, rectifier_sink):
    middle = (bars["b"][0] + bars["b"][2]) / 2
    box((middle - 0.5, VB_SINK[0] - 0.05, middle + 0.5, -1.02))
    vias("Via1", middle - 0.5, VB_SINK[0] - 0.05, middle + 0.5, VB_SINK[1] + 0.05)
vb_sink_left = (preamp_sink["b"][0] + preamp_sink["b"][2]) / 2 - 0.5
vb_sink_right = (rectifier_sink["b"][0] + rectifier_sink["b"][2]) / 2 + 0.5
rect("Metal2", vb_sink_left, VB_SINK[0], vb_sink_right, VB_SINK[1])
label("Metal2", "vb_sink", vb_sink_left + 1.0, sum(VB_SINK) / 2)

# Place the load resistor upright in its gap, vcc below and pre_out above
place("rppd", {"w": "2u", "l": "6u"}, x_load, -3.0)
load_top = (x_load + 0.02, 3.13, x_load + 1.98, 3.43)
load_bottom = (x_load + 0.02, -3.43, x_load + 1.98, -3.13)

# Run the preamp collector up to its stack and across to the load (pre_out)
# The signal nodes get narrow wires and single-cut stacks to keep their load small.
pre_out_stack = post(x_preamp, 5.0)
box((x_preamp - 0.3, preamp["c"][1], x_preamp + 0.3, pre_out_stack[3]))
box((x_preamp - 0.3, load_top[1], load_top[2], load_top[3]))

# Feed vcc to the load and the rectifier collector
box((load_bottom[0], -3.6, rectifier["c"][2], -3.13))
box((rectifier["c"][0], -3.6, rectifier["c"][2], rectifier["c"][3]))
label("Metal1", "vcc", x_rectifier, -3.35)

# Place the coupling MIM above the two signal devices
couple_x, couple_y = (x_preamp + x_rectifier) / 2 - 5.0, 7.5
place("cmim", {"w": "10u", "l": "10u"}, couple_x, couple_y)

# Take pre_out up to the coupling MIM top plate
rect("TopMetal1", x_preamp - 0.82, pre_out_stack[1], x_preamp + 0.82, couple_y + 3.0)

# Run the rectifier base up to the coupling MIM bottom plate (rect_base)
base_column = (x_rectifier - 0.3, rectifier["b"][1], x_rectifier + 0.3)
post(x_rectifier, couple_y - 1.0, top=False)

# Place the base divider in line above and below the rectifier's right gap
# The lower leg runs up the block as one straight 67.5 um bar.
BASE_RES_Y = -3.52
place("rppd", {"w": "0.5u", "l": "10.5u"}, x_divider, BASE_RES_Y)
down_y = BASE_RES_Y + 10.5 + 1.2
place("rppd", {"w": "0.5u", "l": "67.5u"}, x_divider, down_y)
heads = (x_divider - 0.05, BASE_RES_Y + 10.5 + 0.13, x_divider + 0.55, down_y - 0.13)
box(heads)
box((base_column[0], heads[1], heads[2], heads[1] + 0.4))
box((base_column[0], base_column[1], base_column[2], heads[1] + 0.4))

# Place the bias MIM, the tap MIM and the preamp base network below the row
# The tap MIM hangs straight under the preamp base, with the tank on its top plate.
tap_x, tap_y = x_preamp - 3.0, -13.4
tap = place("cmim", {"w": "6u", "l": "6u"}, tap_x, tap_y)
tank_plate = tap("TopMetal1")
rect("TopMetal1", tank_plate.left, tank_plate.bottom, tank_plate.right, tank_plate.top)
label("TopMetal1", "tank", tank_plate.center().x, tank_plate.center().y)

# Drop the preamp base to the tap MIM bottom plate (pre_in)
PRE_IN = (x_preamp - 0.25, x_preamp + 0.25)
box((PRE_IN[0], tap_y + 6.6, PRE_IN[1], preamp["b"][3]))
stack("Metal1", "Metal5", x_preamp - 0.4, tap_y + 6.6, x_preamp + 0.4, tap_y + 7.4)

# Place the 10 kohm rhigh across to the left, into pre_bias
RHIGH_Y = -5.2
place("rhigh", {"w": "0.5u", "l": "3.2u"}, PRE_IN[0] - 0.6, RHIGH_Y, 90)
box((PRE_IN[0] - 0.45, RHIGH_Y + 0.02, PRE_IN[1], RHIGH_Y + 0.48))
rhigh_left = PRE_IN[0] - 0.6 - 3.61

# Place the bias MIM and its feed resistor from vb_det
bias_x, bias_y = -10.0, -38.0
place("cmim", {"w": "30u", "l": "30u"}, bias_x, bias_y)
PRE_BIAS_STACK = (rhigh_left - 6.0, -6.3, rhigh_left - 4.2, -4.5)
box((PRE_BIAS_STACK[0], RHIGH_Y + 0.02, rhigh_left + 0.26, RHIGH_Y + 0.48))
stack("Metal1", "TopMetal1", *PRE_BIAS_STACK)
rect("TopMetal1", PRE_BIAS_STACK[0], bias_y + 29.0, PRE_BIAS_STACK[2], PRE_BIAS_STACK[3])
RBIAS_X = PRE_BIAS_STACK[0] - 0.5
place("rppd", {"w": "1u", "l": "0.8u"}, RBIAS_X, -5.8, 90)
box((RBIAS_X + 0.13, -5.78, PRE_BIAS_STACK[0], -4.82))

# Run vb_det from the feed resistor to the base divider
VB_DET = (-4.0, -3.6)
vb_det_left = RBIAS_X - 1.23 - 0.1
box((vb_det_left, -5.78, RBIAS_X - 0.93, VB_DET[1] + 0.05))
vias("Via1", vb_det_left, VB_DET[0] - 0.05, RBIAS_X - 0.93, VB_DET[1] + 0.05)
rect("Metal2", vb_det_left, VB_DET[0], x_divider + 0.5, VB_DET[1])
base_head = (x_divider - 0.1, BASE_RES_Y - 0.48, x_divider + 0.6, BASE_RES_Y - 0.08)
box(base_head)
vias("Via1", *base_head)
label("Metal2", "vb_det", vb_det_left + 1.0, sum(VB_DET) / 2)

# Stack the preamp sink collector up to the emitter MIM (pre_emit)
PRE_EMIT_STACK = (x_preamp_sink + 0.4, 3.8, x_preamp_sink + 12.4, 5.6)
box((PRE_EMIT_STACK[0], preamp_sink["c"][1], PRE_EMIT_STACK[2], PRE_EMIT_STACK[3]))
stack("Metal1", "TopMetal1", *PRE_EMIT_STACK)
emit_x, emit_y = -8.0, 20.0
place("cmim", {"w": "50u", "l": "50u"}, emit_x, emit_y)
rect("TopMetal1", PRE_EMIT_STACK[0], PRE_EMIT_STACK[1], PRE_EMIT_STACK[2], emit_y + 1.5)

# Stack the rectifier sink collector up to the hold MIM (rect_emit)
RECT_EMIT_STACK = (rectifier_sink["c"][0], 4.2, rectifier_sink["c"][2], 6.0)
box((RECT_EMIT_STACK[0], rectifier_sink["c"][1], RECT_EMIT_STACK[2], RECT_EMIT_STACK[3]))
stack("Metal1", "TopMetal1", *RECT_EMIT_STACK)
hold_x, hold_y = x_divider + 2.0, 8.0
place("cmim", {"w": "18u", "l": "18u"}, hold_x, hold_y)
rect("TopMetal1", RECT_EMIT_STACK[0], RECT_EMIT_STACK[1], RECT_EMIT_STACK[2], hold_y + 1.5)

# Place the filter resistor across to the env stack
FILTER_Y = 4.5
filter_x = RECT_EMIT_STACK[2] + 0.2 + 2.43
place("rppd", {"w": "2u", "l": "2u"}, filter_x, FILTER_Y, 90)
box((RECT_EMIT_STACK[2] - 0.1, FILTER_Y + 0.02, filter_x - 2.13, FILTER_Y + 1.98))
ENV_STACK = (filter_x + 0.6, 4.4, filter_x + 2.4, 6.2)
box((filter_x + 0.13, FILTER_Y + 0.02, ENV_STACK[0] + 0.1, FILTER_Y + 1.98))
stack("Metal1", "TopMetal1", *ENV_STACK)

# Place the filter MIM under the row's right end
# It is the same cmim cell as the sample-and-hold's hold MIM, so the two match.
filter_mim_x, filter_mim_y = x_rectifier - 2.0, -41.5
place("cmim", {"w": "36.5u", "l": "36.5u"}, filter_mim_x, filter_mim_y)

# Take env over the right dummy and down to the filter MIM top plate
ENV_STRAP = (x_dummy_right - 1.0, x_dummy_right + 1.0)
rect("TopMetal1", ENV_STACK[0], ENV_STACK[1], ENV_STRAP[1], ENV_STACK[3])
rect("TopMetal1", ENV_STRAP[0], filter_mim_y + 34.0, ENV_STRAP[1], ENV_STACK[3])
label("TopMetal1", "env", sum(ENV_STRAP) / 2, 0.0)

# Tie the MIM bottom plates to the ground columns at the row ends
left_column = (left_tie + 0.08, left_tie + 0.92)
box((left_column[0], bias_y + 30.6 + 1.8, left_column[1], emit_y - 0.6 - 1.8))
stack("Metal1", "Metal5", left_column[0] - 0.5, emit_y - 0.6 - 1.8, left_column[1] + 0.5, emit_y - 0.6)
stack("Metal1", "Metal5", left_column[0] - 0.5, bias_y + 30.6, left_column[1] + 0.5, bias_y + 30.6 + 1.8)
label("Metal1", "gnd", sum(left_column) / 2, 0.0)
right_column = (right_tie + 0.08, right_tie + 0.92)
filter_plate_top = filter_mim_y + 36.5 + 0.6
box((right_column[0], filter_plate_top + 1.2, right_tie + 3.0, filter_plate_top + 1.8))
stack("Metal1", "Metal5", right_tie + 1.2, filter_plate_top, right_tie + 3.0, filter_plate_top + 1.8)
box((right_column[0], 3.0, right_column[1], hold_y - 0.6 - 1.8))
stack("Metal1", "Metal5", right_column[0] - 0.5, hold_y - 0.6 - 1.8, right_column[1] + 0.5, hold_y - 0.6)

# Bridge the emitter and hold MIM bottom plates over the base divider
rect("Metal5", emit_x + 50.0, hold_y + 12.0, hold_x, hold_y + 18.0)

# Tie the top of the lower divider leg to the emitter MIM bottom plate
top_head = down_y + 67.5 + 0.13
rect("Metal5", emit_x + 50.0, emit_y + 49.0, x_divider + 0.7, top_head + 0.8)
stack("Metal1", "Metal5", x_divider - 0.2, top_head - 0.1, x_divider + 0.7, top_head + 0.8)

drawing.write(output)
