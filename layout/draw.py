# Drawing helpers of the layout scripts
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25),
}

# Cut size, spacing and metal enclosure of each via
# Arrays use the wider spacing that the deck asks of more than 3 x 3 cuts.
CUTS = {
    "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
    "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell of the kit's technology, drawn with boxes, via arrays and PCells."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def vias(self, name, x1, y1, x2, y2):
        """An array of cuts centred in the box, as many as its enclosure allows."""
        size, space, margin = CUTS[name]
        pitch = size + space
        columns = int((abs(x2 - x1) - 2 * margin + space) / pitch)
        rows = int((abs(y2 - y1) - 2 * margin + space) / pitch)
        if columns < 1 or rows < 1:
            raise ValueError(f"{name}: box {x1},{y1} {x2},{y2} holds no cut")
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal from layer low to layer high over one box, with every via between."""
        for name in STACK[STACK.index(low):STACK.index(high) + 1]:
            if name in CUTS:
                self.vias(name, x1, y1, x2, y2)
            else:
                self.rect(name, x1, y1, x2, y2)

    def place(self, device, params, x, y, angle=0, mirror=False):
        """Place one of the kit's PCells (library SG13_dev); give sizes as strings such as '2u'."""
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {device}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, angle, mirror, x, y)))
        return cell

    def label(self, name, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: wrote {path}, {box.width():.1f} x {box.height():.1f} um")
