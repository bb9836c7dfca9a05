# Calibration sample-and-hold layout
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

drawing = Drawing("cal_sample_hold")
rect, vias, stack, label = drawing.rect, drawing.vias, drawing.stack, drawing.label

# Set the row: held dummy, switch, env dummy, one orientation
# The row is symmetric under a half turn about its centre, which swaps the
# two dummies and maps the held strap onto the env strap. Only the switch's
# middle column (held) breaks it.
SWITCH_W = 15.0
DUMMY_W = 15.0
GAP = 1.0
switch_x = 0.0
centre_x = switch_x + 0.66
centre_y = SWITCH_W / 2
held_dummy_x = switch_x - GAP - 0.81
env_dummy_x = switch_x + 1.32 + GAP
dummy_y = (SWITCH_W - DUMMY_W) / 2

drawing.place("nmos", {"w": "30u", "l": "0.13u", "ng": 2}, switch_x, 0.0)
drawing.place("nmos", {"w": f"{DUMMY_W}u", "l": "0.13u", "ng": 1}, held_dummy_x, dummy_y)
drawing.place("nmos", {"w": f"{DUMMY_W}u", "l": "0.13u", "ng": 1}, env_dummy_x, dummy_y)


def turned(x1, y1, x2, y2):
    """The box under the row's half turn."""
    return (2 * centre_x - x2, 2 * centre_y - y2, 2 * centre_x - x1, 2 * centre_y - y1)


def column(origin, k):
    """Centre of diffusion column k of a MOS PCell with l = 0.13 um."""
    return origin + 0.15 + 0.51 * k


# Strap held and env across the whole row at mid-height
# Each strap crosses every finger, so both see the same gates and field.
HELD_Y = centre_y + 0.5
ENV_Y = centre_y - 0.5
HALF_STRAP = 0.16
HELD_STACK = (-6.5, HELD_Y - 0.85, -4.8, HELD_Y + 0.85)
ENV_STACK = turned(*HELD_STACK)
row_right = column(env_dummy_x, 1) + 0.25
held_strap = (HELD_STACK[0], HELD_Y - HALF_STRAP, row_right, HELD_Y + HALF_STRAP)
env_strap = turned(*held_strap)
rect("Metal2", *held_strap)
rect("Metal2", *env_strap)

# Drop each strap to its own columns
held_columns = [column(held_dummy_x, 0), column(held_dummy_x, 1), column(switch_x, 1)]
env_columns = [column(switch_x, 0), column(switch_x, 2), column(env_dummy_x, 0), column(env_dummy_x, 1)]
for columns, y in ((held_columns, HELD_Y), (env_columns, ENV_Y)):
    for x in columns:
        pad = (x - HALF_STRAP, y - HALF_STRAP, x + HALF_STRAP, y + HALF_STRAP)
        rect("Metal1", *pad)
        vias("Via1", *pad)

# Lift both straps to TopMetal1, held into the hold MIM
stack("Metal2", "TopMetal1", *HELD_STACK)
stack("Metal2", "TopMetal1", *ENV_STACK)
label("TopMetal1", "held", (HELD_STACK[0] + HELD_STACK[2]) / 2, HELD_Y)
label("TopMetal1", "env", (ENV_STACK[0] + ENV_STACK[2]) / 2, ENV_Y)

# Place the hold MIM left of the row, centred on it
MIM = 36.5
mim_x = HELD_STACK[0] - 2.0 - 0.6 - MIM
mim_y = centre_y - MIM / 2
drawing.place("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"}, mim_x, mim_y)
held_bridge = (mim_x + MIM - 0.6, HELD_STACK[1], HELD_STACK[2], HELD_STACK[3])
rect("TopMetal1", *held_bridge)

# Give env the same TopMetal1 run as the held bridge, turned
rect("TopMetal1", *turned(*held_bridge))

# Contact the switch gates below the row (sample)
sample_x = centre_x - 1.0
rect("GatPoly", sample_x - 0.2, -0.55, switch_x + 0.98, -0.15)
rect("Cont", sample_x - 0.08, -0.43, sample_x + 0.08, -0.27)

# Contact each dummy gate below its finger (sample_b)
SAMPLE_B_Y = -1.0
dummy_gates = [held_dummy_x + 0.405, env_dummy_x + 0.405]
for x in dummy_gates:
    y = dummy_y - 0.15
    rect("GatPoly", x - 0.2, y - 0.4, x + 0.2, y)
    rect("Cont", x - 0.08, y - 0.28, x + 0.08, y - 0.12)
    rect("Metal1", x - 0.13, SAMPLE_B_Y - HALF_STRAP, x + 0.13, y - 0.07)
    pad = (x - HALF_STRAP, SAMPLE_B_Y - HALF_STRAP, x + HALF_STRAP, SAMPLE_B_Y + HALF_STRAP)
    rect("Metal1", *pad)
    vias("Via1", *pad)

# Strap sample_b from the inverter to both dummies, centred on the row
rect("Metal2", dummy_gates[0] - HALF_STRAP, SAMPLE_B_Y - HALF_STRAP, dummy_gates[1] + HALF_STRAP, SAMPLE_B_Y + HALF_STRAP)

# Place the inverter under the switch, its output column on the centre line
INVERTER_X = centre_x - 0.66
NMOS_Y, PMOS_Y = -4.0, -10.0
drawing.place("nmos", {"w": "2u", "l": "0.13u", "ng": 1}, INVERTER_X, NMOS_Y)
drawing.place("pmos", {"w": "4u", "l": "0.13u", "ng": 1}, INVERTER_X, PMOS_Y)
gate_x = (INVERTER_X + 0.34, INVERTER_X + 0.47)
rect("GatPoly", gate_x[0], PMOS_Y + 4.18, gate_x[1], NMOS_Y - 0.18)

# Join the drains and take them up to the sample_b strap
out_x = column(INVERTER_X, 1)
rect("Metal1", out_x - 0.08, PMOS_Y + 4.0 - 0.1, out_x + 0.08, NMOS_Y + 0.1)
rect("Metal1", out_x - 0.08, NMOS_Y + 2.0 - 0.1, out_x + 0.08, SAMPLE_B_Y)
pad = (out_x - HALF_STRAP, SAMPLE_B_Y - HALF_STRAP, out_x + HALF_STRAP, SAMPLE_B_Y + HALF_STRAP)
rect("Metal1", *pad)
vias("Via1", *pad)

# Contact the inverter gate above the NMOS and join it to the switch gates
gate_top = NMOS_Y + 2.0 + 0.15
rect("GatPoly", sample_x - 0.2, gate_top, gate_x[1], gate_top + 0.4)
rect("Cont", sample_x - 0.08, gate_top + 0.12, sample_x + 0.08, gate_top + 0.28)
rect("Metal1", sample_x - 0.13, gate_top + 0.07, sample_x + 0.13, -0.22)
label("Metal1", "sample", sample_x, SAMPLE_B_Y)

# Tie the PMOS well to vdd_logic through a tap under it
TAP_Y = PMOS_Y - 2.0
tap_x = INVERTER_X - 0.6
drawing.place("ntap1", {"w": "2u", "l": "1u"}, tap_x, TAP_Y)
rect("NWell", tap_x - 0.24, TAP_Y - 0.24, tap_x + 2.24, PMOS_Y + 4.31)
rect("Metal1", tap_x + 0.08, TAP_Y + 0.08, tap_x + 1.92, TAP_Y + 0.92)
source_x = column(INVERTER_X, 0)
rect("Metal1", source_x - 0.08, TAP_Y + 0.5, source_x + 0.08, PMOS_Y + 0.1)
label("Metal1", "vdd_logic", tap_x + 1.0, TAP_Y + 0.5)

# Place the ground ties at both row ends, the same distance out
TIE_GAP = 1.5
GND_Y = (-14.5, -13.5)
left_tie = held_dummy_x - TIE_GAP - 1.0
right_tie = env_dummy_x + 0.81 + TIE_GAP
for x in (left_tie, right_tie):
    drawing.place("ptap1", {"w": "1u", "l": f"{SWITCH_W}u"}, x, 0.0)
    rect("Metal1", x + 0.08, GND_Y[0], x + 0.92, SWITCH_W)
rect("Metal1", left_tie + 0.08, GND_Y[0], right_tie + 0.92, GND_Y[1])
label("Metal1", "gnd", left_tie + 0.5, GND_Y[1] + 1.0)

# Widen the held strap over the left tie
# The switch's outer columns are env, and their edges over the field give
# env about 0.45 fF more to gnd than held. This patch makes that up.
HELD_PATCH = 4.9
rect("Metal2", left_tie + 0.08, HELD_Y - HELD_PATCH / 2, left_tie + 0.92, HELD_Y + HELD_PATCH / 2)

# Balance held's ground load against env's at the top level
# env also carries the detector's filter MIM, the same cell as the hold MIM,
# and the detector's own wiring, about 2.4 fF more to gnd than held has
# here. A held plate over a gnd plate beside the left tie makes that up.
BALANCE_H = 9.9
rect("Metal1", HELD_STACK[0], 0.5, left_tie + 0.08, HELD_STACK[3] + BALANCE_H + 0.5)
rect("Metal2", HELD_STACK[0], HELD_STACK[3], HELD_STACK[2] + 0.3, HELD_STACK[3] + BALANCE_H)

# Run the inverter's NMOS source to the left tie
rect("Metal1", left_tie + 0.5, NMOS_Y + 0.8, source_x + 0.08, NMOS_Y + 1.2)

# Take the MIM's bottom plate to the left tie
plate = (mim_x + MIM, -2.5, left_tie + 0.92, -1.0)
rect("Metal5", *plate)
stack("Metal1", "Metal5", left_tie + 0.08, plate[1], left_tie + 0.92, plate[3])

drawing.write(output)
