"""NMOS differential pairs for the pair symmetry deck tests, written into a test's own folder."""
import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
LAYERS = (ACTIV, GATPOLY, CONT, METAL1, METAL1_LABEL)

# nm: fingers 1 um wide and 0.13 um long, contacts 0.16 um at 0.11 um from the gate
WIDTH = 1000
HALF_LENGTH = 65
HALF_CONTACT = 80
CONTACT_ROWS = ((180, 340), (660, 820))
PITCH = HALF_CONTACT + 110 + HALF_LENGTH
STRAP = (-520, -320)


class Drawing:
    """Boxes and labels in nm, kept in lists so that a case can move one before writing."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top, role=None):
        self.boxes.append([layer, [left, bottom, right, top], role])

    def label(self, text, x, y):
        self.labels.append((text, x, y))

    def add(self, other, dx=0, dy=0):
        for layer, (left, bottom, right, top), role in other.boxes:
            self.box(layer, left + dx, bottom + dy, right + dx, top + dy, role)
        for text, x, y in other.labels:
            self.label(text, x + dx, y + dy)

    def contact_column(self, x):
        for bottom, top in CONTACT_ROWS:
            self.box(CONT, x - HALF_CONTACT, bottom, x + HALF_CONTACT, top)

    def gate_pad(self, x, bottom, name):
        self.box(GATPOLY, x - 150, bottom, x + 150, bottom + 300)
        self.box(CONT, x - HALF_CONTACT, bottom + 70, x + HALF_CONTACT, bottom + 230)
        self.box(METAL1, x - 130, bottom + 20, x + 130, bottom + 280)
        self.label(name, x, bottom + 150)

    def source_column(self, x):
        self.contact_column(x)
        self.box(METAL1, x - 100, STRAP[0], x + 100, 870)

    def drain_column(self, x, top, name):
        self.contact_column(x)
        self.box(METAL1, x - 100, 130, x + 100, top, role="drain")
        if name:
            self.label(name, x, 500)


def shared_pair(names):
    """Two single-finger devices on one Activ about x = 0: drain, gate, common source, gate, drain.

    names: the left gate, right gate, left drain and right drain (None for no label).
    Returns the drawing and its half width."""
    drawing = Drawing()
    reach = 2 * PITCH + 150
    drawing.box(ACTIV, -reach, 0, reach, WIDTH)
    drawing.source_column(0)
    for sign, gate, drain in ((-1, names[0], names[2]), (1, names[1], names[3])):
        drawing.box(GATPOLY, sign * PITCH - HALF_LENGTH, -180, sign * PITCH + HALF_LENGTH, 1180)
        drawing.gate_pad(sign * PITCH, 1180, gate)
        drawing.drain_column(2 * sign * PITCH, 870, drain)
    return drawing, reach


def fingered_pair(names):
    """Two devices of two fingers each on their own Activ, a source column in the middle of each.

    The deck combines parallel fingers, so each side counts as one device of W 2 um."""
    drawing = Drawing()
    middle = 900
    for sign, gate, drain in ((-1, names[0], names[2]), (1, names[1], names[3])):
        centre = sign * middle
        drawing.box(ACTIV, centre - 2 * PITCH - 150, 0, centre + 2 * PITCH + 150, WIDTH)
        drawing.source_column(centre)
        for finger in (centre - PITCH, centre + PITCH):
            drawing.box(GATPOLY, finger - HALF_LENGTH, -180, finger + HALF_LENGTH, 1450)
        drawing.box(GATPOLY, centre - PITCH - HALF_LENGTH, 1450, centre + PITCH + HALF_LENGTH, 1750)
        drawing.box(CONT, centre - HALF_CONTACT, 1520, centre + HALF_CONTACT, 1680)
        drawing.box(METAL1, centre - 130, 1500, centre + 130, 1700)
        drawing.label(gate, centre, 1600)
        for drain_x in (centre - 2 * PITCH, centre + 2 * PITCH):
            drawing.drain_column(drain_x, 1250, drain)
        drawing.box(METAL1, centre - 2 * PITCH - 100, 1050, centre + 2 * PITCH + 100, 1250)
    return drawing, middle + 2 * PITCH + 150


def strap(drawing, centre, reach, name, dy=0):
    drawing.box(METAL1, centre - reach - 300, STRAP[0] + dy, centre + reach + 300, STRAP[1] + dy)
    drawing.label(name, centre, STRAP[0] + 100 + dy)


def write(drawing, path, name, layers=LAYERS, turned=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box, _ in drawing.boxes:
        if layer in layers:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if METAL1_LABEL in layers:
        for text, x, y in drawing.labels:
            cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.Text(text, x, y))
    if turned:
        cell.transform(db.Trans.R90)
    layout.write(str(path))
    return path


def pair_cell(path, name="pair", fingers=1, shift=0, side="right", spread=0, stub=None, tail_to_gate=False,
              without=(), turned=False):
    """A symmetric pair about x = 0 on source net TAIL, changed by one of the options.

    shift moves the drain Metal1 on one side by that many nm to the right, spread moves every shape right of the
    axis, stub adds a Metal1 wire on one side, tail_to_gate wires TAIL to the left gate, without leaves layers out,
    and turned rotates the cell by 90 degrees so that the devices are stacked."""
    names = ("INP", "INN", "OUTN", "OUTP")
    drawing, reach = shared_pair(names) if fingers == 1 else fingered_pair(names)
    strap(drawing, 0, reach, "TAIL")

    if shift:
        for box in [box for _, box, role in drawing.boxes if role == "drain" and (box[0] < 0) == (side == "left")]:
            box[0] += shift
            box[2] += shift
    if spread:
        for _, box, _ in drawing.boxes:
            if box[0] > 0:
                box[0] += spread
                box[2] += spread
    if stub == "left":
        drawing.box(METAL1, -reach - 200, 400, -reach + 150, 600)
    elif stub == "right":
        drawing.box(METAL1, reach - 150, 400, reach + 200, 600)
    if tail_to_gate:
        drawing.box(METAL1, -reach - 300, STRAP[0], -reach - 100, 1460)
        drawing.box(METAL1, -reach - 300, 1260, -PITCH, 1460)

    return write(drawing, path, name, [layer for layer in LAYERS if layer not in without], turned)


def two_pair_cell(path, name="two_pairs"):
    """Two equal pairs side by side on one source strap, a group of four devices on TAIL."""
    drawing = Drawing()
    for index, centre in ((1, -1500), (2, 1500)):
        pair, reach = shared_pair(tuple("%s%d" % (net, index) for net in ("INP", "INN", "OUTN", "OUTP")))
        drawing.add(pair, centre)
    strap(drawing, 0, 1500 + reach, "TAIL")
    return write(drawing, path, name)


def stage_cell(path, name="stage"):
    """A CML stage: two pairs on MR and SR, fed by a clock pair on TR of the same device size."""
    drawing = Drawing()
    for centre, tail, names in ((-1500, "MR", ("INM", "INM_N", "M_N", "M")),
                                (1500, "SR", ("INS", "INS_N", "S_N", "S"))):
        pair, reach = shared_pair(names)
        drawing.add(pair, centre)
        strap(drawing, centre, reach, tail)

    low = -3000
    pair, reach = shared_pair(("CK_N", "CK", None, None))
    drawing.add(pair, 0, low)
    strap(drawing, 0, reach, "TR", low)
    for sign in (-1, 1):
        drain_x = 2 * sign * PITCH
        drawing.box(METAL1, drain_x - 100, low + 870, drain_x + 100, STRAP[0])
    return write(drawing, path, name)


def empty_cell(path, name="empty"):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(name)
    layout.write(str(path))
    return path


def garbled_file(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file\n")
    return path
