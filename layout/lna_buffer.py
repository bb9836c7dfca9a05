# LNA output buffer layout
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

# Each npn13G2 (Nx=10) is turned by 90 degrees: collector bar on one side,
# emitter strap in the middle, base bar on the other, 18.5 um tall.
PITCH = 8.0
TOP = 17.575
BOTTOM = -0.925
SINK_Y = 0.0
FOLLOWER_Y = 25.0
E_BUS = (18.4, 21.4)
E_STRAP = (17.9, 21.9)
VCC_PAD = (43.0, 44.5)
GND_BAR = (-4.4, -2.0)
VB_SINK_BUS = (-5.6, -5.0)
STOPPER_Y = 46.0
RING = (-30.0, -8.0, 30.0, 51.0)
MIM = 70.0
MIM_X, MIM_Y = 31.5, -14.0

drawing = Drawing("lna_buffer")
left, bottom, right, upper = RING


def terminals(x, mirrored=False):
    """Collector, base and emitter x spans of a turned unit at x."""
    if mirrored:
        return (x + 1.02, x + 1.46), (x - 1.26, x - 1.02), (x - 0.785, x + 0.77)
    return (x - 1.46, x - 1.02), (x + 1.02, x + 1.26), (x - 0.77, x + 0.785)


def tie_dummy(x, y, mirrored, edge, at_top):
    """Join a dummy's collector, base and emitter to the ring on Metal1."""
    collector, base, emitter = terminals(x, mirrored)
    y1, y2 = (y + TOP, y + TOP + 0.9) if at_top else (y + BOTTOM - 1.5, y + BOTTOM)
    tie = (y1, y1 + 0.9)
    low, high = min(collector[0], base[0]), max(collector[1], base[1])
    drawing.rect("Metal1", min(low, edge), tie[0], max(high, edge), tie[1])
    drawing.rect("Metal1", collector[0], y1, collector[1], y2)
    drawing.rect("Metal1", base[0], y1, base[1], y2)
    drawing.rect("Metal2", emitter[0], y1, emitter[1], y2)
    drawing.vias("Via1", emitter[0], tie[0], emitter[1], tie[1])


# Place the sink row, five units between dummies
sink_columns = [PITCH * k for k in range(-3, 4)]
sinks, sink_dummies = sink_columns[1:6], [sink_columns[0], sink_columns[6]]
for x in sink_columns:
    drawing.place("npn13G2", {"Nx": 10}, x, SINK_Y, 90)

# Place the follower row, mirrored about the centre line
# Both collectors face the centre and share one vcc plate, and both bases
# face outwards and rise straight to the base stopper.
followers = [(-4.0, True), (4.0, False)]
follower_dummies = [(-12.0, True), (12.0, False)]
for x, mirrored in followers + follower_dummies:
    drawing.place("npn13G2", {"Nx": 10}, x, FOLLOWER_Y, 90, mirrored)

# Widen each sink collector and raise it the same length into the emitter bus
# A bare 0.44 um bar would carry 2.3 mA/um at its upper end.
for x in sinks:
    collector, _, _ = terminals(x)
    drawing.rect("Metal1", collector[1] - 1.38, SINK_Y + BOTTOM, collector[1], E_BUS[1])
    drawing.vias("Via1", collector[1] - 1.38, E_BUS[0], collector[1], E_BUS[1])

# Drop both follower emitters the same length into the emitter bus
for x, mirrored in followers:
    _, _, emitter = terminals(x, mirrored)
    drawing.rect("Metal2", emitter[0], E_BUS[0], emitter[1], FOLLOWER_Y + BOTTOM)

# Draw the emitter bus from the first to the last sink collector
# Metal2 alone, 3 um wide, carries the 2 mA of its busiest segment. A
# second layer would add about 2 fF on e for no useful drop.
bus_left = terminals(sinks[0])[0][1] - 1.38
bus_right = terminals(sinks[-1])[0][1]
drawing.rect("Metal2", bus_left, E_BUS[0], bus_right, E_BUS[1])

# Tap the emitter bus at the centre, between the followers
drawing.stack("Metal2", "TopMetal1", -1.5, E_BUS[0], 1.5, E_BUS[1])

# Drop every sink emitter the same length into the ground bar
for x in sink_columns:
    _, _, emitter = terminals(x)
    drawing.rect("Metal2", emitter[0], GND_BAR[1], emitter[1], SINK_Y + BOTTOM)
drawing.stack("Metal2", "Metal3", left, GND_BAR[0], right, GND_BAR[1])
for edge in (left, right - 1.0):
    drawing.vias("Via1", edge, GND_BAR[0], edge + 1.0, GND_BAR[1])

# Run the sink bases under the ground bar into the vb_sink bus
for x in sinks:
    _, base, _ = terminals(x)
    drawing.rect("Metal1", base[0], VB_SINK_BUS[0], base[1], SINK_Y + BOTTOM - 0.05)
first_base, last_base = terminals(sinks[0])[1], terminals(sinks[-1])[1]
drawing.rect("Metal1", first_base[0], VB_SINK_BUS[0], last_base[1], VB_SINK_BUS[1])

# Tie the sink dummies at their lower end, the follower dummies at their upper end
for x, edge in zip(sink_dummies, (left, right)):
    tie_dummy(x, SINK_Y, False, edge, at_top=False)
for (x, mirrored), edge in zip(follower_dummies, (left, right)):
    tie_dummy(x, FOLLOWER_Y, mirrored, edge, at_top=True)

# Fill between the follower collectors with one vcc plate
plate_left = terminals(*followers[0])[0][0]
plate_right = terminals(*followers[1])[0][1]
drawing.rect("Metal1", plate_left, FOLLOWER_Y + BOTTOM, plate_right, VCC_PAD[1])

# Take vcc up on Metal4, over the base stopper
# Leaving on a low metal would run vcc beside b or beside the emitter drops.
# Metal4 crosses the stopper's strips with about 0.1 fF on each.
drawing.vias("Via1", plate_left, VCC_PAD[0], plate_right, VCC_PAD[1])
drawing.stack("Metal2", "Metal4", plate_left, VCC_PAD[0], plate_right, VCC_PAD[1])
drawing.rect("Metal4", -2.0, VCC_PAD[0], 2.0, upper)

# Place the base stopper right above the follower bases
# Its lower terminal strip is b and its upper strip is the input.
drawing.place("rppd", {"w": "23u", "l": "0.5u"}, -11.5, STOPPER_Y)
for x, mirrored in followers:
    _, base, _ = terminals(x, mirrored)
    drawing.rect("Metal1", base[0], FOLLOWER_Y + TOP, base[1], STOPPER_Y - 0.13)

# Place the output MIM beside the rows, top plate on the emitter
# The 4 um TopMetal1 strap adds about 0.15 ohm in series with the 50 ohm
# load, and under 1 fF on e.
drawing.place("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"}, MIM_X, MIM_Y)
drawing.rect("TopMetal1", -1.5, E_STRAP[0], MIM_X + 2.0, E_STRAP[1])

# Bring the bottom plate out to the out port on the far side
out_y = (E_STRAP[0] + E_STRAP[1]) / 2
drawing.rect("Metal5", MIM_X + MIM, out_y - 1.5, MIM_X + MIM + 2.6, out_y + 1.5)

# Draw the ground ring of substrate ties
height = upper - bottom
drawing.place("ptap1", {"w": "1u", "l": f"{height}u"}, left, bottom)
drawing.place("ptap1", {"w": "1u", "l": f"{height}u"}, right - 1.0, bottom)
drawing.place("ptap1", {"w": f"{right - left - 2.8}u", "l": "1u"}, left + 1.4, bottom)
drawing.place("ptap1", {"w": f"{right - left - 2.8}u", "l": "1u"}, left + 1.4, upper - 1.0)
drawing.rect("Metal1", left, bottom, left + 1.0, upper)
drawing.rect("Metal1", right - 1.0, bottom, right, upper)
drawing.rect("Metal1", left, bottom, right, bottom + 1.0)
drawing.rect("Metal1", left, upper - 1.0, right, upper)

# Label the ports
drawing.label("Metal1", "in", 0.0, STOPPER_Y + 0.78)
drawing.label("Metal5", "out", MIM_X + MIM + 1.6, out_y)
drawing.label("Metal1", "vb_sink", 0.0, sum(VB_SINK_BUS) / 2)
drawing.label("Metal4", "vcc", 0.0, upper - 1.0)
drawing.label("Metal1", "gnd", left + 0.5, 20.0)

drawing.write(output)
