# Calibration comparator layout
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import Drawing

d = Drawing("cal_comparator")

# Mirror partners about the axis x = 0
# outp' and outn' are the latch's gate segments, on the side opposite their drains.
PARTNER = {"gp": "gn", "dp": "dn", "outp": "outn", "inp": "inn", "thr_bal": "thr_clk",
           "clear_n": "set_n", "outn'": "outp'"}
PARTNER.update({value: key for key, value in list(PARTNER.items())})

VIA = 0.16
TRACK_PITCH = 0.6
SLOT = 2.2
EDGE = 30.0
GND_BAR = (26.5, 27.5)
VDD_BAR = (28.5, 29.5)


def stack(low, high, x1, y1, x2, y2):
    """A via stack whose inner metals keep at least the minimum area."""
    d.stack(low, high, x1, y1, x2, y2)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    if low in names and high in names:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        half_x, half_y = max(abs(x2 - x1) / 2, 0.2), max(abs(y2 - y1) / 2, 0.2)
        for name in names[names.index(low) + 1:names.index(high)]:
            d.rect(name, cx - half_x, cy - half_y, cx + half_x, cy + half_y)


class Side:
    """Drawing calls in the coordinates of the left half; the right half is their mirror image."""

    def __init__(self, sign):
        self.sign = sign

    def x(self, value):
        return self.sign * value

    def net(self, name):
        return name if self.sign > 0 else PARTNER.get(name, name)

    def rect(self, layer, x1, y1, x2, y2):
        d.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def stack(self, low, high, x1, y1, x2, y2):
        stack(low, high, min(self.x(x1), self.x(x2)), y1, max(self.x(x1), self.x(x2)), y2)

    def pad(self, low, high, x, y):
        self.stack(low, high, x - VIA, y - VIA, x + VIA, y + VIA)

    def place(self, device, params, x, y):
        if self.sign > 0:
            d.place(device, params, x, y)
        else:
            d.place(device, params, -x, y, 180, True)


LEFT, RIGHT = Side(1), Side(-1)
BOTH = (LEFT, RIGHT)


def pitch(length):
    return length + 0.38


def gate_contact(side, x, y):
    side.rect("GatPoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    side.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    side.rect("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def power_taps(rails):
    """Stack the row rails onto the edge bars on both sides."""
    for side in BOTH:
        for bar, (low, high) in rails:
            side.stack("Metal1", "Metal4", -bar[1], low, -bar[0], high)


# Rows of logic: a PMOS row over an NMOS row, with an M2 track channel between
# Each device takes its own x slot, so every stub runs straight to its track.
class Row:
    def __init__(self, y, n_height, tracks, p_height, well="vdd_logic"):
        self.gnd = (y, y + 1.0)
        self.n_top = y + 2.2 + n_height
        self.track = {}
        for index, names in enumerate(tracks):
            for name in names.split():
                self.track[name] = self.n_top + 1.2 + index * TRACK_PITCH
        self.p_bottom = self.n_top + 1.2 + len(tracks) * TRACK_PITCH + 0.6
        self.rail = (self.p_bottom + p_height + 1.2, self.p_bottom + p_height + 2.2)
        self.top = self.rail[1]
        self.well = well
        self.pins = {}

        # draw the ties under both rails
        span = f"{2 * EDGE:.2f}u"
        d.place("ptap1", {"w": span, "l": "1u"}, -EDGE, self.gnd[0])
        d.rect("Metal1", -EDGE, self.gnd[0], EDGE, self.gnd[1])
        d.place("ntap1", {"w": span, "l": "1u"}, -EDGE, self.rail[0])
        d.rect("Metal1", -EDGE, self.rail[0], EDGE, self.rail[1])
        d.rect("NWell", -EDGE - 0.31, self.p_bottom - 0.5, EDGE + 0.31, self.rail[1] + 0.31)
        if well == "vdd_logic":
            power_taps([(GND_BAR, self.gnd), (VDD_BAR, self.rail)])
        else:
            power_taps([(GND_BAR, self.gnd)])

    def pin(self, net, x, y=None):
        self.pins.setdefault(net, []).append((x, y))

    def device(self, side, kind, width, length, x, nets):
        """Place one finger with its activ's left edge at x; nets are column 0, gate and column 1."""
        pmos = kind == "pmos"
        y = self.p_bottom if pmos else self.n_top - width
        side.place(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1}, x, y)
        edge = y if pmos else y + width
        toward = -1 if pmos else 1
        rail = self.well if pmos else "gnd"
        for k, net in ((0, nets[0]), (1, nets[2])):
            cx = x + 0.15 + k * pitch(length)
            if net == rail:
                end = self.rail[0] + 0.1 if pmos else self.gnd[1] - 0.1
                side.rect("Metal1", cx - 0.08, min(end, edge), cx + 0.08, max(end, edge))
            else:
                self.pin(side.net(net), side.x(cx), edge)

        # put the gate pad left of column 0, on the channel side
        gx = x - 0.37
        gy = edge + toward * 0.35
        side.rect("GatPoly", x - 0.6, gy - 0.2, x + 0.34 + length, gy + 0.2)
        gate_contact(side, gx, gy)
        self.pin(side.net(nets[1]), side.x(gx), gy)

    def exit(self, net, x, to_y, layer="Metal3"):
        """Leave the channel from the net's track to to_y."""
        self.pin(net, x)
        y = self.track[net]
        d.stack("Metal2", layer, x - VIA, y - VIA, x + VIA, y + VIA)
        d.rect(layer, x - 0.15, min(y, to_y), x + 0.15, max(y, to_y))

    def draw(self):
        for net, pins in self.pins.items():
            y = self.track[net]
            xs = [x for x, _ in pins]
            d.rect("Metal2", min(xs) - VIA, y - VIA, max(xs) + VIA, y + VIA)
            for x, edge in pins:
                if edge is None:
                    continue
                d.rect("Metal1", x - 0.08, min(edge, y), x + 0.08, max(edge, y))
                d.stack("Metal1", "Metal2", x - VIA, y - VIA, x + VIA, y + VIA)


# Input pair, a cross-coupled quad about the channel at y = 0
# Each row is one PCell of twelve 10 um fingers: a dummy, five fingers of one
# device, five of the other and a dummy. xm_inp takes the upper left and the
# lower right, so both devices share one centroid and the quad is its own
# mirror image with gp and gn exchanged. The gates are strapped in the
# channel between the rows, and only their crossing there is not mirrored.
PAIR_L = 0.8
PAIR_P = pitch(PAIR_L)
PAIR_X = -(0.15 + 6 * PAIR_P)
ROW_GAP = 1.4
STRAP = ROW_GAP - 0.35
OUTER = 8.45        # gp and gn leave the channel on Metal3
CS_X = 9.2          # cs joins the two rows on Metal2
TAP = (10.0, 11.0)  # n-well ties of the pair and the tail
DP_X = 12.05        # dp and dn run down on Metal4
TAIL_Y = -26.2

for upper in (True, False):
    y = ROW_GAP if upper else -ROW_GAP - 10.0
    LEFT.place("pmos", {"w": "120u", "l": f"{PAIR_L}u", "ng": 12}, PAIR_X, y)
    column = [PAIR_X + 0.15 + k * PAIR_P for k in range(13)]
    sign = 1 if upper else -1
    edge = y + 10.0 if upper else y
    inner = y if upper else y + 10.0
    drain_y = sign * 12.15
    source_y = sign * 12.95
    rail_y = sign * 13.55

    for side in BOTH:
        # drains to their bar, sources to the cs bar
        for k in (1, 3, 5):
            side.rect("Metal1", column[k] - 0.08, edge, column[k] + 0.08, drain_y)
            side.pad("Metal1", "Metal2", column[k], drain_y)
        for k in (2, 4):
            side.rect("Metal1", column[k] - 0.08, edge, column[k] + 0.08, source_y)
            side.pad("Metal1", "Metal2", column[k], source_y)
        side.rect("Metal2", column[1] - VIA, drain_y - VIA, column[5] + VIA, drain_y + VIA)
        side.rect("Metal2", -CS_X - 0.15, source_y - VIA, 0, source_y + VIA)

        # tie the dummy's gate and outer column to vdd_logic
        gx = (column[0] + column[1]) / 2
        gy = edge + sign * 0.35
        gate_contact(side, gx, gy)
        side.rect("Metal1", column[0] - 0.08, gy - 0.13, gx, gy + 0.13)
        side.rect("Metal1", column[0] - 0.08, min(edge, rail_y), column[0] + 0.08, max(edge, rail_y))
        side.rect("Metal1", -TAP[1] + 0.08, rail_y - 0.15, column[0] + 0.08, rail_y + 0.15)

        # strap the five gates in the channel
        left = PAIR_X + 0.34 + PAIR_P
        right = PAIR_X + 0.34 + 5 * PAIR_P + PAIR_L
        strap_y = inner - sign * 0.35
        side.rect("GatPoly", left, strap_y - 0.2, right, strap_y + 0.2)
        for k in range(1, 6 if upper else 5):
            gx = PAIR_X + 0.34 + k * PAIR_P + PAIR_L / 2
            side.rect("Cont", gx - 0.08, strap_y - 0.08, gx + 0.08, strap_y + 0.08)
        if upper:
            side.rect("Metal1", -OUTER - VIA, strap_y - 0.13, -0.445, strap_y + 0.13)
            side.pad("Metal1", "Metal3", -OUTER, strap_y)
        else:
            side.rect("Metal1", left, strap_y - 0.13, -1.245, strap_y + 0.13)

    # take the shared centre column to the cs bar
    d.rect("Metal1", -0.08, min(edge, source_y), 0.08, max(edge, source_y))
    LEFT.pad("Metal1", "Metal2", 0, source_y)

# Cross the gate straps at the centre
# gp steps from the upper left strap to the lower right one on Metal2; gn
# takes the mirror step, with its first leg on Metal3 over gp's.
for x, y in ((-0.6, STRAP), (1.4, -STRAP), (-1.4, -STRAP)):
    LEFT.pad("Metal1", "Metal2", x, y)
LEFT.pad("Metal1", "Metal3", 0.6, STRAP)
d.rect("Metal2", -0.75, 0.15, -0.45, STRAP)
d.rect("Metal2", -0.75, 0.15, 1.555, 0.45)
d.rect("Metal2", 1.245, -STRAP, 1.555, 0.45)
d.rect("Metal3", 0.45, -0.455, 0.75, STRAP)
LEFT.pad("Metal2", "Metal3", 0.6, -0.3)
d.rect("Metal2", -1.555, -0.455, 0.755, -0.145)
d.rect("Metal2", -1.555, -STRAP, -1.245, -0.145)

# Join the cs bars at both sides, and tie the well along both sides
for side in BOTH:
    side.rect("Metal2", -CS_X - 0.15, -13.105, -CS_X + 0.15, 13.105)
    side.place("ntap1", {"w": "1u", "l": f"{11.4 - TAIL_Y:.2f}u"}, -TAP[1], TAIL_Y)
    side.rect("Metal1", -TAP[1] + 0.08, TAIL_Y - 1.6, -TAP[0] - 0.08, 13.7)
d.rect("NWell", -TAP[1] - 0.6, TAIL_Y - 0.6, TAP[1] + 0.6, 11.8)

# Take dp and dn out to their Metal4 runs down the sides
# The upper row's drains go straight out; the lower row's cross below it,
# dp on Metal4 and dn with its drop on Metal3.
for side in BOTH:
    side.rect("Metal2", -7.855, 11.995, -1.025, 12.305)
    side.stack("Metal2", "Metal4", -7.855, 11.995, -7.545, 12.305)
    side.rect("Metal4", -DP_X - 0.15, 11.995, -7.545, 12.305)
LEFT.rect("Metal4", -DP_X - 0.15, -15.255, -DP_X + 0.15, 12.305)
RIGHT.rect("Metal4", -DP_X - 0.15, -14.455, -DP_X + 0.15, 12.305)
RIGHT.stack("Metal2", "Metal4", -4.905, -12.305, -4.595, -11.995)
RIGHT.rect("Metal4", -4.905, -14.455, -4.595, -11.995)
RIGHT.rect("Metal4", -4.905, -14.455, DP_X + 0.15, -14.145)
LEFT.stack("Metal2", "Metal3", -4.905, -12.305, -4.595, -11.995)
LEFT.rect("Metal3", -4.905, -15.255, -4.595, -11.995)
LEFT.pad("Metal3", "Metal4", -4.75, -15.1)
LEFT.rect("Metal4", -4.905, -15.255, DP_X + 0.15, -14.945)

# Tail, four 12 um fingers on the axis: cs on columns 0, 2, 4, vdd_logic on 1, 3
TAIL_L = 1.0
TAIL_P = pitch(TAIL_L)
TAIL_X = -(0.15 + 2 * TAIL_P)
LEFT.place("pmos", {"w": "48u", "l": f"{TAIL_L}u", "ng": 4}, TAIL_X, TAIL_Y)
tail_column = [TAIL_X + 0.15 + k * TAIL_P for k in range(5)]
TAIL_TOP = TAIL_Y + 12.0
VDD_TAIL = TAIL_Y - 1.3
VBIAS_TAIL = TAIL_Y - 2.1
for side in BOTH:
    x = tail_column[0]
    side.rect("Metal1", x - 0.08, TAIL_TOP, x + 0.08, -12.95 + VIA)
    side.rect("Metal1", column[4], -12.95 - VIA, x + 0.08, -12.95 + VIA)
    x = tail_column[1]
    side.rect("Metal1", x - 0.08, VDD_TAIL, x + 0.08, TAIL_TOP - 6.0)
    side.pad("Metal1", "Metal2", x, VDD_TAIL)

    # contact the gate bar beyond the activ and drop to the vbias bar
    side.rect("GatPoly", TAIL_X - 0.6, TAIL_Y - 0.55, 0, TAIL_Y - 0.15)
    gate_contact(side, TAIL_X - 0.4, TAIL_Y - 0.35)
    side.rect("Metal1", TAIL_X - 0.48, VBIAS_TAIL, TAIL_X - 0.32, TAIL_Y - 0.35)
    side.pad("Metal1", "Metal2", TAIL_X - 0.4, VBIAS_TAIL)
    side.pad("Metal1", "Metal2", -TAP[1] + 0.5, VDD_TAIL)
    side.stack("Metal2", "Metal4", -VDD_BAR[1], VDD_TAIL - VIA, -VDD_BAR[0], VDD_TAIL + VIA)
d.rect("Metal1", -0.08, TAIL_TOP, 0.08, -12.95)
d.rect("Metal1", -0.08, TAIL_Y - 4.0, 0.08, TAIL_Y + 6.0)
d.rect("Metal2", -VDD_BAR[1], VDD_TAIL - VIA, VDD_BAR[1], VDD_TAIL + VIA)
d.rect("Metal2", -25.46, VBIAS_TAIL - VIA, 25.46, VBIAS_TAIL + VIA)

# Latch, resets and the output loads
# The latch row's well is cs; its rail takes cs from the tail's centre column.
latch = Row(-51.0, 4.0, ["rst", "outp outn", "outn' outp'", "dp dn"], 8.0, well="cs")
d.rect("Metal1", -0.08, latch.rail[0], 0.08, TAIL_Y - 3.9)
for side in BOTH:
    latch.device(side, "pmos", 8.0, 0.26, -2.6, ("dp", "outn'", "outp"))
    latch.device(side, "nmos", 4.0, 0.26, -4.8, ("gnd", "outn'", "outp"))
    latch.device(side, "nmos", 0.5, 0.13, -7.0, ("gnd", "rst", "outp"))
    latch.device(side, "nmos", 1.0, 0.13, -9.2, ("gnd", "rst", "dp"))
    side.stack("Metal2", "Metal4", -DP_X - VIA, latch.track["dp"] - VIA, -DP_X + VIA, latch.track["dp"] + VIA)
    side.rect("Metal4", -DP_X - 0.15, latch.track["dp"], -DP_X + 0.15, -14.2)
    latch.pin(side.net("dp"), side.x(-DP_X))

# Cross the latch's outputs over to the opposite gates at the centre
# outp stays on Metal2; outn takes its step on Metal3.
y1, y2 = latch.track["outp"], latch.track["outp'"]
latch.pin("outp", 0.6)
latch.pin("outp'", 0.6)
d.rect("Metal2", 0.445, y1, 0.755, y2)
latch.pin("outn", 1.2)
latch.pin("outn'", -0.6)

# lengthen outn's run beside rst by what the crossing takes from it
latch.pin("outn", 21.1)
d.stack("Metal2", "Metal3", 1.045, y1 - VIA, 1.355, y1 + VIA)
d.rect("Metal3", 1.05, y1, 1.35, y2 + 0.15)
d.rect("Metal3", -0.75, y2 - 0.15, 1.35, y2 + 0.15)
d.stack("Metal2", "Metal3", -0.755, y2 - VIA, -0.445, y2 + VIA)

# Output logic and the tail bias
bottom = Row(-78.0, 1.0, ["outp outn", "clear_n set_n", "q", "qb", "q_mid", "qb_mid", "out", "vbias"], 4.0)
for side in BOTH:
    bottom.device(side, "pmos", 1.0, 0.26, -18.0, ("vdd_logic", "outp", "clear_n"))
    bottom.device(side, "nmos", 0.5, 0.26, -15.8, ("gnd", "outp", "clear_n"))
    x = side.x(-19.3)
    bottom.exit(side.net("outp"), x, latch.track["outp"])
    latch.pin(side.net("outp"), x)
    d.stack("Metal2", "Metal3", x - VIA, latch.track["outp"] - VIA, x + VIA, latch.track["outp"] + VIA)
# set_n and clear_n are mirror images, so each output load sees the same
# neighbours. vbias rises outside the latch row's tracks for the same reason.
for side, out, middle in ((LEFT, "qb", "qb_mid"), (RIGHT, "q", "q_mid")):
    bottom.device(side, "pmos", 1.0, 0.13, -13.0, ("vdd_logic", "clear_n", out))
    bottom.device(side, "nmos", 1.0, 0.13, -10.8, (middle, "clear_n", out))
logic = [
    ("pmos", 1.0, 0.13, ("vdd_logic", "qb", "q")),
    ("nmos", 1.0, 0.13, ("gnd", "qb", "q_mid")),
    ("pmos", 1.0, 0.13, ("vdd_logic", "q", "qb")),
    ("nmos", 1.0, 0.13, ("gnd", "q", "qb_mid")),
    ("pmos", 2.0, 0.13, ("vdd_logic", "qb", "out")),
    ("nmos", 1.0, 0.13, ("gnd", "qb", "out")),
    ("pmos", 4.0, 1.0, ("vdd_logic", "vbias", "vbias")),
]
for k, (kind, width, length, nets) in enumerate(logic):
    bottom.device(LEFT, kind, width, length, -8.6 + k * SLOT, nets)
VBIAS_X = -25.3
bottom.exit("vbias", VBIAS_X, VBIAS_TAIL)
bottom.pin("vbias", -VBIAS_X)
stack("Metal2", "Metal3", VBIAS_X - VIA, VBIAS_TAIL - VIA, VBIAS_X + VIA, VBIAS_TAIL + VIA)

# Clock phases, switch gate, threshold and balance drivers, reset delay
TOP_Y = 52.6
top = Row(TOP_Y, 2.0, ["clk", "clkb", "clk_d1", "clkb_late", "clk_d3", "iso_mid", "iso",
                       "thr_clk thr_bal", "vdd_logic", "rst_d1", "rst_d2", "rst"], 4.0)

# threshold driver on the right and its balance copy on the left
for side in BOTH:
    drive = "vdd_logic" if side is LEFT else "clkb_late"
    top.device(side, "pmos", 1.0, 0.13, -4.0, ("vdd_logic", drive, "thr_bal"))
    top.device(side, "nmos", 0.5, 0.13, -6.2, ("gnd", drive, "thr_bal"))
logic = [
    (-9.0, "nmos", 2.0, 0.13, ("gnd", "clk_d1", "clkb_late")),
    (-11.2, "pmos", 4.0, 0.13, ("vdd_logic", "clk_d1", "clkb_late")),
    (-13.4, "nmos", 0.3, 0.13, ("gnd", "clkb", "clk_d1")),
    (-15.6, "pmos", 0.5, 0.13, ("vdd_logic", "clkb", "clk_d1")),
    (-17.8, "nmos", 1.0, 0.13, ("gnd", "clk", "clkb")),
    (-20.0, "pmos", 2.0, 0.13, ("vdd_logic", "clk", "clkb")),
    (-22.2, "nmos", 1.0, 0.13, ("gnd", "clk", "iso")),
    (-24.4, "pmos", 4.0, 0.13, ("vdd_logic", "clk", "iso_mid")),
    (-26.6, "nmos", 1.0, 0.13, ("gnd", "clk_d3", "iso")),
    (-28.8, "pmos", 4.0, 0.13, ("iso_mid", "clk_d3", "iso")),
    (8.0, "pmos", 0.5, 0.13, ("vdd_logic", "thr_clk", "rst_d1")),
    (10.2, "nmos", 0.3, 0.13, ("gnd", "thr_clk", "rst_d1")),
    (12.4, "pmos", 0.5, 0.13, ("vdd_logic", "rst_d1", "rst_d2")),
    (14.6, "nmos", 0.3, 0.13, ("gnd", "rst_d1", "rst_d2")),
    (16.8, "pmos", 2.0, 0.13, ("vdd_logic", "rst_d2", "rst")),
    (19.0, "nmos", 1.0, 0.13, ("gnd", "rst_d2", "rst")),
    (21.2, "pmos", 0.3, 1.5, ("vdd_logic", "clkb_late", "clk_d3")),
    (24.6, "nmos", 0.3, 1.5, ("gnd", "clkb_late", "clk_d3")),
]
for x, kind, width, length, nets in logic:
    top.device(LEFT, kind, width, length, x, nets)

# tie the balance driver's gates to the rail
top.exit("vdd_logic", -5.0, top.rail[0] + 0.5)
stack("Metal1", "Metal3", -5.155, top.rail[0] + 0.345, -4.845, top.rail[0] + 0.655)

# Input switches, gate MIMs and the threshold and balance MIMs
# Each switch is a single 10 um finger outside the gp or gn run, so iso
# reaches its gate down the block's side and never crosses a gate node.
SWITCH_X, SWITCH_Y = -14.0, 15.6
MIM_Y = 28.5
SMALL_Y = MIM_Y + 18.3 + 1.5
THRESHOLD_MIM = 1.45
ISO_X = 22.5
for side in BOTH:
    side.place("nmos", {"w": "10u", "l": "0.13u", "ng": 1}, SWITCH_X, SWITCH_Y)
    inp_x, gp_x = SWITCH_X + 0.15, SWITCH_X + 0.66
    side.rect("Metal1", inp_x - 0.08, 14.3, inp_x + 0.08, SWITCH_Y + 1.0)
    side.pad("Metal1", "Metal2", inp_x, 14.3)
    side.rect("Metal2", -EDGE, 14.145, inp_x + VIA, 14.455)
    side.rect("Metal1", gp_x - 0.08, 15.0, gp_x + 0.08, SWITCH_Y + 1.0)
    side.pad("Metal1", "Metal3", gp_x, 15.0)
    side.rect("Metal3", gp_x - VIA, 14.85, -OUTER + 0.15, 15.15)

    # gp up from the channel to the MIM stack
    side.rect("Metal3", -OUTER - 0.15, STRAP, -OUTER + 0.15, MIM_Y - 2.0)
    side.stack("Metal3", "TopMetal1", -OUTER - 0.82, MIM_Y - 3.2, -OUTER + 0.82, MIM_Y - 1.56)
    side.rect("TopMetal1", -OUTER - 0.82, MIM_Y - 3.2, -OUTER + 0.82, MIM_Y + 1.5)

    # switch gate pad at the top, out to the iso run
    gy = SWITCH_Y + 10.35
    side.rect("GatPoly", SWITCH_X - 0.6, gy - 0.2, SWITCH_X + 0.47, gy + 0.2)
    gate_contact(side, SWITCH_X - 0.37, gy)
    side.rect("Metal1", -ISO_X - 0.15, gy - 0.13, SWITCH_X - 0.37, gy + 0.13)
    side.stack("Metal1", "Metal3", -ISO_X - VIA, gy - VIA, -ISO_X + VIA, gy + VIA)
    top.exit("iso", side.x(-ISO_X), gy)

    # substrate tie beside the switch
    side.place("ptap1", {"w": "1u", "l": "10u"}, SWITCH_X - 2.4, SWITCH_Y)
    side.rect("Metal1", -GND_BAR[1], SWITCH_Y + 4.0, SWITCH_X - 1.4, SWITCH_Y + 5.0)
    side.stack("Metal1", "Metal4", -GND_BAR[1], SWITCH_Y + 4.0, -GND_BAR[0], SWITCH_Y + 5.0)

    # gate MIM, bottom plate to the ground bar
    side.place("cmim", {"w": "18.3u", "l": "18.3u"}, -19.5, MIM_Y)
    side.rect("Metal5", -GND_BAR[1], MIM_Y + 8.0, -19.5, MIM_Y + 10.0)
    side.stack("Metal4", "Metal5", -GND_BAR[1], MIM_Y + 8.0, -GND_BAR[0], MIM_Y + 10.0)

    # balance or threshold MIM on the same plate, driven from above
    # The PCell's top plate is narrower than TopMetal1's minimum width, so the
    # strap from the gate plate covers the whole MIM.
    side.place("cmim", {"w": f"{THRESHOLD_MIM}u", "l": f"{THRESHOLD_MIM}u"}, -3.2, SMALL_Y)
    side.rect("TopMetal1", -3.27, MIM_Y + 17.0, -1.63, SMALL_Y + THRESHOLD_MIM + 0.07)
    side.stack("Metal3", "Metal5", -2.9, SMALL_Y + 2.3, -2.0, SMALL_Y + 3.2)
    side.rect("Metal5", -2.9, SMALL_Y + THRESHOLD_MIM, -2.0, SMALL_Y + 3.2)
    top.exit(side.net("thr_bal"), side.x(-2.45), SMALL_Y + 2.75)

# reset down the right side to the latch row
top.exit("rst", 24.0, latch.track["rst"])
latch.pin("rst", 24.0)
latch.pin("rst", -24.0)
d.stack("Metal2", "Metal3", 24.0 - VIA, latch.track["rst"] - VIA, 24.0 + VIA, latch.track["rst"] + VIA)

# slow inverter's MIM above the row, bottom plate to the ground bar
DEL_X, DEL_Y = 20.5, top.top + 1.5
d.place("cmim", {"w": "5u", "l": "5u"}, DEL_X, DEL_Y)
top.exit("clk_d3", 18.0, DEL_Y + 2.5)
d.stack("Metal3", "TopMetal1", 17.18, DEL_Y + 1.68, 18.82, DEL_Y + 3.32)
d.rect("TopMetal1", 17.18, DEL_Y + 1.68, DEL_X + 2.5, DEL_Y + 3.32)
d.rect("Metal5", DEL_X + 5.0, DEL_Y + 1.5, GND_BAR[1], DEL_Y + 3.5)
d.stack("Metal4", "Metal5", GND_BAR[0], DEL_Y + 1.5, GND_BAR[1], DEL_Y + 3.5)

# Bias resistor, six 45 um segments in series under the block, and its MIM
RES_Y = bottom.gnd[0] - 12.0
RES_X = 22.5
for k in range(6):
    d.place("rppd", {"w": "0.5u", "l": "45u"}, RES_X, RES_Y + k * 1.6, 90)
for k in range(5):
    x1, x2 = (RES_X + 0.13, RES_X + 0.43) if k % 2 == 0 else (RES_X - 45.43, RES_X - 45.13)
    d.rect("Metal1", x1, RES_Y + k * 1.6 + 0.02, x2, RES_Y + (k + 1) * 1.6 + 0.48)

# ground end to the bar, vbias end over to the vbias run
d.rect("Metal1", -GND_BAR[1], RES_Y + 0.02, RES_X - 45.13, RES_Y + 0.48)
d.stack("Metal1", "Metal4", -GND_BAR[1], RES_Y - 0.2, -GND_BAR[0], RES_Y + 0.7)
head = RES_Y + 5 * 1.6
stack("Metal1", "Metal3", RES_X - 45.5, head, RES_X - 45.1, head + 0.5)
d.rect("Metal3", VBIAS_X, head + 0.1, RES_X - 45.1, head + 0.4)

CB_X, CB_Y = -10.0, RES_Y - 13.0
d.place("cmim", {"w": "10u", "l": "10u"}, CB_X, CB_Y)
d.stack("Metal3", "TopMetal1", VBIAS_X - 0.82, CB_Y + 4.18, VBIAS_X + 0.82, CB_Y + 5.82)
d.rect("Metal3", VBIAS_X - 0.15, CB_Y + 5.0, VBIAS_X + 0.15, bottom.track["vbias"])
d.rect("TopMetal1", VBIAS_X - 0.82, CB_Y + 4.18, CB_X + 5.0, CB_Y + 5.82)
d.rect("Metal5", CB_X + 10.0, CB_Y + 4.0, VDD_BAR[1], CB_Y + 6.0)
d.stack("Metal4", "Metal5", VDD_BAR[0], CB_Y + 4.0, VDD_BAR[1], CB_Y + 6.0)

# Edge bars and pins
for side in BOTH:
    side.rect("Metal4", -GND_BAR[1], CB_Y + 4.0, -GND_BAR[0], DEL_Y + 3.5)
    side.rect("Metal4", -VDD_BAR[1], CB_Y + 4.0, -VDD_BAR[0], top.top)

for row in (latch, bottom, top):
    row.draw()

d.label("Metal2", "inp", -EDGE + 0.5, 14.3)
d.label("Metal2", "inn", EDGE - 0.5, 14.3)
d.label("Metal2", "clk", -20.0, top.track["clk"])
d.label("Metal2", "out", 2.0, bottom.track["out"])
d.label("Metal1", "vdd_logic", 0.0, sum(top.rail) / 2)
d.label("Metal1", "gnd", 0.0, sum(top.gnd) / 2)

d.write(output)
