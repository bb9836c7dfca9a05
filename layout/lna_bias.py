# LNA bias generator layout
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

d = Drawing("lna_bias")

# Metal2 tracks between the npn row and the mirror, one net each
TRACK = {"iref": (4.4, 5.0), "vcas": (5.5, 6.1), "pg": (6.6, 7.2), "vb_det": (7.7, 8.3)}
BASE_BUS = (-4.6, -4.0)
GND_BUS = (-7.9, -5.2)
VCC_BUS = (20.6, 22.0)
LEFT, RIGHT = -29.0, 51.0
TOP = 24.0

# Every MOS finger extracts as its own device, which every bench that biases
# from this block evaluates. The MOS devices here carry DC only, so they are
# drawn as a few wide fingers, whose gate resistance does not matter.
MOS_PITCH_SHORT = 0.68
MOS_PITCH_LONG = 2.38


def track_via(net, x1, x2):
    y1, y2 = TRACK[net]
    d.vias("Via1", x1, y1, x2, y2)


def column_x(origin, pitch, k):
    """Left edge of the Metal1 over diffusion column k of a MOS PCell."""
    return origin + 0.07 + k * pitch


# Place the npn row: reference and mirror partners between dummies
# Every device is an Nx=1 with the collector bar above the emitter strap.
PITCH = 7.6
ROW = [None, "vcas", "iref", "pg", "y", None]
row_x = [PITCH * k for k in range(len(ROW))]
for x in row_x:
    d.place("npn13G2", {"Nx": 1}, x, 0)

# Drop every emitter strap into the ground bus
for x in row_x:
    d.rect("Metal2", x - 0.925, GND_BUS[1], x + 0.925, -0.785)

# Short each dummy's collector, base and emitter
for x in (row_x[0], row_x[-1]):
    d.rect("Metal1", x - 0.35, -1.26, x + 0.35, 1.25)

# Run the mirror bases down on both sides into the vb_sink bus
for x, net in zip(row_x, ROW):
    if net in ("vcas", "iref", "pg"):
        d.rect("Metal1", x - 0.975, BASE_BUS[1], x - 0.6, -1.02)
        d.rect("Metal1", x + 0.6, BASE_BUS[1], x + 0.975, -1.02)

# Raise the collectors to their tracks
for x, net in zip(row_x, ROW):
    if net in ("vcas", "iref", "pg"):
        d.rect("Metal1", x - 0.3, 1.01, x + 0.3, TRACK[net][1])
        track_via(net, x - 0.3, x + 0.3)

# Tie the diode's collector to its base, and take y to the right
diode_x = row_x[4]
d.rect("Metal1", diode_x + 0.6, -4.41, diode_x + 0.975, 1.25)

# Place the PMOS mirror above the row, common-centroid between dummies
# The fingers run dummy, xmp1, xmp2, xmp2, xmp1, dummy, with the sources
# shared between the pairs. The dummies' gates sit on vcc and their inner
# diffusions are pg, so the schematic carries them as xmpd.
MIRROR_X, MIRROR_Y = 12.0, 9.6
MIRROR_W = 10.0
MIRROR_COLUMNS = ["vcc", "pg", "vcc", "vb_det", "vcc", "pg", "vcc"]
MIRROR_TAP_Y = 20.6
d.place("pmos", {"w": "60u", "l": "2u", "ng": 6}, MIRROR_X, MIRROR_Y)
for k, net in enumerate(MIRROR_COLUMNS):
    sx = column_x(MIRROR_X, MOS_PITCH_LONG, k)
    if net == "vcc":
        d.rect("Metal1", sx, MIRROR_Y + MIRROR_W - 0.1, sx + 0.16, MIRROR_TAP_Y + 0.3)
    else:
        d.rect("Metal1", sx - 0.1, TRACK[net][0], sx + 0.26, MIRROR_Y + 0.1)
        track_via(net, sx - 0.1, sx + 0.26)

# Join the four inner gates and contact them under the first shared source
gate_left = MIRROR_X + 0.34 + MOS_PITCH_LONG
gate_right = MIRROR_X + 0.34 + 4 * MOS_PITCH_LONG + 2.0
d.rect("GatPoly", gate_left, MIRROR_Y - 0.55, gate_right, MIRROR_Y - 0.15)
contact_x = column_x(MIRROR_X, MOS_PITCH_LONG, 2)
d.rect("Cont", contact_x, MIRROR_Y - 0.43, contact_x + 0.16, MIRROR_Y - 0.27)
d.rect("Metal1", column_x(MIRROR_X, MOS_PITCH_LONG, 1) - 0.1, MIRROR_Y - 0.48, contact_x + 0.16, MIRROR_Y - 0.22)

# Tie each dummy gate to its outer source at the top
for gate, source in ((0, 0), (5, 6)):
    gx = MIRROR_X + 0.34 + gate * MOS_PITCH_LONG
    sx = column_x(MIRROR_X, MOS_PITCH_LONG, source)
    cx = gx + 0.92
    top = MIRROR_Y + MIRROR_W
    d.rect("GatPoly", gx, top, gx + 2.0, top + 0.65)
    d.rect("Cont", cx, top + 0.35, cx + 0.16, top + 0.51)
    d.rect("Metal1", min(sx, cx), top + 0.3, max(sx + 0.16, cx + 0.16), top + 0.56)

# Tie the mirror's n-well to vcc above the fingers
mirror_right = MIRROR_X + 6 * MOS_PITCH_LONG + 0.3
d.place("ntap1", {"w": f"{mirror_right - MIRROR_X:.2f}u", "l": "1u"}, MIRROR_X, MIRROR_TAP_Y)
d.rect("NWell", MIRROR_X - 0.31, MIRROR_Y - 0.31, mirror_right + 0.31, MIRROR_TAP_Y + 1.24)
d.rect("Metal1", MIRROR_X + 0.07, MIRROR_TAP_Y + 0.08, mirror_right - 0.07, MIRROR_TAP_Y + 0.92)
d.vias("Via1", MIRROR_X + 0.07, MIRROR_TAP_Y + 0.08, mirror_right - 0.07, MIRROR_TAP_Y + 0.92)

# Draw the tracks
d.rect("Metal2", -31.5, TRACK["iref"][0], row_x[2] + 0.3, TRACK["iref"][1])
d.rect("Metal2", -12.7, TRACK["vcas"][0], row_x[1] + 0.3, TRACK["vcas"][1])
d.rect("Metal2", column_x(MIRROR_X, MOS_PITCH_LONG, 1) - 0.1, TRACK["pg"][0],
       column_x(MIRROR_X, MOS_PITCH_LONG, 5) + 0.26, TRACK["pg"][1])
d.rect("Metal2", column_x(MIRROR_X, MOS_PITCH_LONG, 3) - 0.1, TRACK["vb_det"][0], 48.0, TRACK["vb_det"][1])

# Place the detector resistor right of the row, y below and vb_det on top
# Its upper head lies above the vb_det track, so Metal2 comes up to it.
RD_X, RD_Y, RD_L = 47.0, -3.98, 15.45
d.place("rppd", {"w": "1u", "l": f"{RD_L}u"}, RD_X, RD_Y)
head = RD_Y + RD_L + 0.13
d.rect("Metal1", RD_X + 0.02, head, RD_X + 0.98, head + 0.5)
d.vias("Via1", RD_X + 0.02, head, RD_X + 0.98, head + 0.5)
d.rect("Metal2", RD_X + 0.02, TRACK["vb_det"][0], RD_X + 0.98, head + 0.5)
d.rect("Metal1", diode_x + 0.6, -4.41, RD_X + 0.98, -4.11)

# Place the NMOS follower left of the row
# Sources run down into the vb_sink bus, drains up to a block under the vcc bus.
MH_X, MH_Y, MH_W = -21.0, -2.0, 20.0
d.place("nmos", {"w": "80u", "l": "0.3u", "ng": 4}, MH_X, MH_Y)
for k in range(5):
    sx = column_x(MH_X, MOS_PITCH_SHORT, k)
    if k % 2 == 0:
        d.rect("Metal1", sx, BASE_BUS[1] - 0.1, sx + 0.16, MH_Y + 0.1)
    else:
        d.rect("Metal1", sx, MH_Y + MH_W - 0.1, sx + 0.16, MH_Y + MH_W + 0.5)
drain_left = column_x(MH_X, MOS_PITCH_SHORT, 1)
drain_right = column_x(MH_X, MOS_PITCH_SHORT, 3) + 0.16
d.rect("Metal1", drain_left, MH_Y + MH_W + 0.4, drain_right, VCC_BUS[0] + 0.92)
d.vias("Via1", drain_left, VCC_BUS[0] + 0.08, drain_right, VCC_BUS[0] + 0.92)

# Join the follower's gates and contact them at the left end
DSHIFT_X = (-22.2, -21.8)
d.rect("GatPoly", MH_X - 0.6, MH_Y - 0.5, MH_X + 0.34 + 3 * MOS_PITCH_SHORT + 0.3, MH_Y - 0.15)
d.rect("Cont", MH_X - 0.52, MH_Y - 0.405, MH_X - 0.36, MH_Y - 0.245)
d.rect("Metal1", DSHIFT_X[0], MH_Y - 0.455, MH_X - 0.31, MH_Y - 0.195)

# Place the PMOS level shifter left of the follower, in its own n-well on vcc
# Its fingers stay 10 um wide, because at 20 um the model's threshold rises
# by about 40 mV and lowers the iref pin with it. The gnd diffusions drop to
# the bottom tie, and the dshift diffusions rise to a bar over to the column.
MPS_X, MPS_Y, MPS_W = -26.2, -2.0, 10.0
d.place("pmos", {"w": "40u", "l": "0.3u", "ng": 4}, MPS_X, MPS_Y)
for k in range(5):
    sx = column_x(MPS_X, MOS_PITCH_SHORT, k)
    if k % 2 == 0:
        d.rect("Metal1", sx, -7.05, sx + 0.16, MPS_Y + 0.1)
    else:
        d.rect("Metal1", sx, MPS_Y + MPS_W - 0.1, sx + 0.16, MPS_Y + MPS_W + 0.8)
d.rect("Metal1", column_x(MPS_X, MOS_PITCH_SHORT, 1), MPS_Y + MPS_W + 0.4, DSHIFT_X[1], MPS_Y + MPS_W + 0.8)

# Contact the shifter's gates at the right end and take them up to iref
d.rect("GatPoly", MPS_X + 0.34, MPS_Y - 0.5, MPS_X + 3.44, MPS_Y - 0.15)
d.rect("Cont", MPS_X + 3.21, MPS_Y - 0.405, MPS_X + 3.37, MPS_Y - 0.245)
d.rect("Metal1", MPS_X + 3.16, MPS_Y - 0.455, MPS_X + 3.42, TRACK["iref"][1])
d.rect("Metal1", MPS_X + 3.16, TRACK["iref"][0], MPS_X + 3.5, TRACK["iref"][1])
track_via("iref", MPS_X + 3.16, MPS_X + 3.5)

# Tie the shifter's n-well to vcc through a tap above it
TAP_Y = MPS_Y + MPS_W + 1.0
d.place("ntap1", {"w": "3.02u", "l": "1u"}, MPS_X, TAP_Y)
d.rect("NWell", MPS_X - 0.31, MPS_Y - 0.31, MPS_X + 3.33, TAP_Y + 1.24)
d.rect("Metal1", MPS_X + 0.2, TAP_Y + 0.08, MPS_X + 1.0, VCC_BUS[0] + 0.92)
d.vias("Via1", MPS_X + 0.2, VCC_BUS[0] + 0.08, MPS_X + 1.0, VCC_BUS[0] + 0.92)

# Run dshift up between the shifter and the follower, to the rhigh feed
RS_X, RS_Y = DSHIFT_X[0] + 20.41, 22.4
d.rect("Metal1", DSHIFT_X[0], MH_Y - 0.455, DSHIFT_X[1], RS_Y + 0.48)

# Place the rhigh feed of dshift, lying along the top above the vcc bus
d.place("rhigh", {"w": "0.5u", "l": "20u"}, RS_X, RS_Y, angle=90)
d.rect("Metal1", RS_X + 0.13, VCC_BUS[0] + 0.08, RS_X + 0.45, RS_Y + 0.48)
d.vias("Via1", RS_X + 0.13, VCC_BUS[0] + 0.08, RS_X + 0.45, VCC_BUS[0] + 0.92)

# Place the cascode-base resistor between the follower and the mirror
RC_X, RC_Y = -12.7, 6.08
d.place("rppd", {"w": "2u", "l": "7u"}, RC_X, RC_Y)
d.rect("Metal1", RC_X + 0.02, TRACK["vcas"][0], RC_X + 1.98, RC_Y - 0.13)
d.vias("Via1", RC_X + 0.02, TRACK["vcas"][0], RC_X + 1.98, RC_Y - 0.13)
d.rect("Metal1", RC_X + 0.02, RC_Y + 7.13, RC_X + 1.98, VCC_BUS[0] + 0.92)
d.vias("Via1", RC_X + 0.02, VCC_BUS[0] + 0.08, RC_X + 1.98, VCC_BUS[0] + 0.92)

# Draw the vcc bus over the taps, from the shifter's tap to the mirror's
d.rect("Metal2", MPS_X + 0.2, VCC_BUS[0], mirror_right, VCC_BUS[1])

# Draw the vb_sink bus under the row and the follower
d.rect("Metal1", MH_X, BASE_BUS[0], row_x[3] + 0.975, BASE_BUS[1])

# Draw the substrate ties: left side and bottom
d.place("ptap1", {"w": "1u", "l": f"{TOP + 8.0}u"}, LEFT, -8.0)
d.place("ptap1", {"w": f"{RIGHT - LEFT - 1.4}u", "l": "1u"}, LEFT + 1.4, -8.0)
d.rect("Metal1", LEFT, -8.0, LEFT + 1.0, TOP)
d.rect("Metal1", LEFT, -8.0, RIGHT, -7.0)
d.rect("Metal2", LEFT, GND_BUS[0], RIGHT, GND_BUS[1])
d.vias("Via1", LEFT, -7.9, RIGHT, -7.1)

# Place the vb_sink pull-down and the Q1 base feed below the ground bus
RPD_X, RPD_Y = 9.0, -10.5
d.place("rppd", {"w": "1u", "l": "30u"}, RPD_X, RPD_Y, angle=90)
d.rect("Metal1", RPD_X - 30.43, RPD_Y + 0.02, RPD_X - 30.13, -7.5)
RIN_X, RIN_Y = 12.5, -11.58
d.place("rppd", {"w": "8u", "l": "1.3u"}, RIN_X, RIN_Y)
d.rect("Metal1", RPD_X + 0.13, RPD_Y + 0.02, 11.0, RPD_Y + 0.98)
d.rect("Metal1", 11.0, RIN_Y + 1.43, RIN_X + 0.5, RIN_Y + 1.73)

# Take vb_sink down on Metal3, across the ground bus, to the resistors and the MIM
SINK_X = (10.0, 11.0)
d.stack("Metal1", "Metal3", SINK_X[0], BASE_BUS[0], SINK_X[1], BASE_BUS[1])
d.rect("Metal3", SINK_X[0], -15.5, SINK_X[1], BASE_BUS[1])
d.stack("Metal1", "Metal3", RPD_X + 0.13, RPD_Y + 0.02, SINK_X[1], RPD_Y + 0.98)

# Place the vb_sink MIM last, under the block, top plate on vb_sink
CS_X, CS_Y = -10.0, -77.1
d.place("cmim", {"w": "60u", "l": "60u"}, CS_X, CS_Y)
d.stack("Metal3", "TopMetal1", 9.4, -15.5, 11.9, -13.0)
d.rect("TopMetal1", 9.4, -18.5, 11.9, -13.0)

# Take its bottom plate to the ground bus
d.stack("Metal2", "Metal5", 30.0, GND_BUS[0], 33.0, GND_BUS[1])
d.rect("Metal5", 30.0, CS_Y + 60.0, 33.0, GND_BUS[1])

# Place the snubber resistor outside the tie, iref below and snub above
RSN_X, RSN_Y = -31.5, 4.98
d.place("rppd", {"w": "1u", "l": "3.8u"}, RSN_X, RSN_Y)
d.rect("Metal1", RSN_X + 0.02, TRACK["iref"][0], RSN_X + 0.98, RSN_Y - 0.13)
d.vias("Via1", RSN_X + 0.02, TRACK["iref"][0], RSN_X + 0.98, RSN_Y - 0.13)
d.stack("Metal1", "TopMetal1", -32.9, RSN_Y + 4.12, -30.5, RSN_Y + 6.52)

# Place the snubber MIM halves last, left of the block
# Their top plates join on TopMetal1 and their bottom plates on Metal5.
CN_X, CN_TOP, CN_BOTTOM = -115.7, -23.4, -66.8
for y in (CN_TOP, CN_BOTTOM):
    d.place("cmim", {"w": "81.6u", "l": "40.8u"}, CN_X, y)
d.rect("TopMetal1", -80.0, CN_BOTTOM + 38.0, -76.0, CN_TOP + 2.0)
d.rect("Metal5", -40.0, CN_BOTTOM + 40.0, -34.0, CN_TOP + 0.5)

# Strap the upper half's top plate to snub
d.rect("TopMetal1", -36.0, RSN_Y + 4.12, -30.5, RSN_Y + 6.52)

# Take the bottom plates to the left tie
d.stack("Metal1", "Metal5", LEFT, -6.9, LEFT + 1.0, -3.0)
d.rect("Metal5", CN_X + 81.6, -7.5, LEFT + 1.0, -3.0)

# Label the ports
d.label("Metal2", "iref", -26.0, sum(TRACK["iref"]) / 2)
d.label("Metal2", "vcas", 0.0, sum(TRACK["vcas"]) / 2)
d.label("Metal2", "vb_det", 46.0, sum(TRACK["vb_det"]) / 2)
d.label("Metal1", "vb_sink", 0.0, sum(BASE_BUS) / 2)
d.label("Metal1", "vb_in", RIN_X + 4.0, RIN_Y - 0.28)
d.label("Metal2", "vcc", 20.0, sum(VCC_BUS) / 2)
d.label("Metal2", "gnd", 20.0, sum(GND_BUS) / 2)

d.write(output)
