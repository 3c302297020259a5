"""Double-height cells for the outer-rail ground deck tests, written into a test's own folder."""
import klayout.db as db
from pair_symmetry_cases import empty_cell, garbled_file  # noqa: F401

BOUNDARY = (189, 4)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_LABEL = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# nm, as the template: 3.78 um rows, 0.44 um rails, ten 0.48 um sites
ROW = 3780
HEIGHT = 2 * ROW
WIDTH = 4800
SITE = 480
HALF_RAIL = 220
HALF_TAP = 150
HALF_TAP_PSD = 180
HALF_CONTACT = 80
NWELL_BAND = (1750, HEIGHT - 1750)
TOLERANCE = 5

RAILS = {"bottom": (0, "VSS"), "middle": (ROW, "VDD"), "top": (HEIGHT, "VSS")}

# bottom edge of the VDDG Metal2 bar (0.3 um high) for each placement
# top of the VDDG net's Metal1 stub, nm
VDDG_STUB_TOP = {"clear": 2800, "crossing": 2800, "near": ROW - HALF_RAIL - 5, "touching": ROW - HALF_RAIL,
                 "overlapping": ROW - HALF_RAIL + 100}


class Drawing:
    """Boxes and texts in nm, by layer."""

    def __init__(self):
        self.boxes = []
        self.texts = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (left, bottom, right, top)))

    def pin(self, pin, label, text, left, bottom, right, top):
        self.box(pin, left, bottom, right, top)
        self.texts.append((label, text, (left + right) // 2, (bottom + top) // 2))

    def write(self, path, name, without=()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, box in self.boxes:
            if layer not in without:
                cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
        for layer, text, x, y in self.texts:
            if layer not in without:
                cell.shapes(layout.layer(*layer)).insert(db.Text(text, x, y))
        layout.write(str(path))
        return path


def rails_cell(path, name="rails", relabel=None, short=0, rail="bottom", side="right", vddg="clear", nwell=NWELL_BAND,
               untied=None, height=HEIGHT, without=()):
    """A double-height cell that passes, changed by one of the options.

    relabel (rail, text) renames a rail's label, short trims a rail by that many nm on one side, vddg draws the VDDG
    net, a Metal2 bar with a Metal1 stub, as "clear", "crossing" the middle rail on Metal2 only, its stub "near" (5 nm
    below the middle rail), "touching" or "overlapping" the rail, or None, nwell gives the well's bottom and top, untied leaves out a rail's contacts, height sets
    the boundary's height and without leaves out layers."""
    drawing = Drawing()
    drawing.box(BOUNDARY, 0, 0, WIDTH, height)

    # rails, ties and labels
    for position, (line, supply) in RAILS.items():
        left, right = 0, WIDTH
        if position == rail and side == "left":
            left += short
        elif position == rail:
            right -= short
        drawing.box(METAL1, left, line - HALF_RAIL, right, line + HALF_RAIL)
        drawing.box(ACTIV, 0, line - HALF_TAP, WIDTH, line + HALF_TAP)
        if position != "middle":
            drawing.box(PSD, -70, line - HALF_TAP_PSD, WIDTH + 70, line + HALF_TAP_PSD)
        if position != untied:
            for x in range(SITE // 2, WIDTH, SITE):
                drawing.box(CONT, x - HALF_CONTACT, line - HALF_CONTACT, x + HALF_CONTACT, line + HALF_CONTACT)
        if relabel and relabel[0] == position:
            supply = relabel[1]
        drawing.pin(METAL1_PIN, METAL1_LABEL, supply, left, line - HALF_RAIL, right, line + HALF_RAIL)

    drawing.box(NWELL, -240, nwell[0], WIDTH + 240, nwell[1])

    # always-on supply: a Metal2 bar, and a Metal1 stub under it through a Via1
    if vddg:
        top = ROW + 600 if vddg == "crossing" else 2600
        drawing.box(METAL2, 960, 2300, 3840, top)
        drawing.pin(METAL2_PIN, METAL2_LABEL, "VDDG", 1900, 2300, 2900, 2600)
        drawing.box(VIA1, 1000, 2355, 1190, 2545)
        drawing.box(METAL1, 980, 2300, 1210, VDDG_STUB_TOP[vddg])

    return drawing.write(path, name, without)
