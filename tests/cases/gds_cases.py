"""Small GDS libraries for the template and LEF tests, written into a test's own folder."""
import klayout.db as db

ROW = 3780

NOMINAL = {
    "rail": (220, 220),
    "activ": 150,
    "nwell": (1750, 4170),
    "psd_tap": 180,
    "psd": (1760, 3600),
}


def kit_like_cell(layout, name, width=1440, notch=False, reach=(240, 240), **changes):
    """A cell with the rails, ties and wells of a kit cell, in dbu; changes override NOMINAL."""
    spec = dict(NOMINAL, **changes)
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    box((189, 4), 0, 0, width, ROW)

    below, above = spec["rail"]
    box((8, 0), 0, -below, width, above)
    box((8, 0), 0, ROW - below, width, ROW + above)

    half = spec["activ"]
    box((1, 0), 0, -half, width, half)
    box((1, 0), 0, ROW - half, width, ROW + half)

    if spec["nwell"] is not None:
        bottom, top = spec["nwell"]
        box((31, 0), -reach[0], bottom, width + reach[1], top)

    half = spec["psd_tap"]
    box((14, 0), -70, -half, width + 70, half)
    if spec["psd"] is not None:
        bottom, top = spec["psd"]
        box((14, 0), -70, bottom, width + 70, top)

    # inner shapes that reach lower than the side edges
    if notch:
        box((31, 0), width // 3, 1595, 2 * width // 3, 1800)
        box((14, 0), width // 3, 1600, 2 * width // 3, 1800)
    return cell


def write_library(path, cells):
    """cells: (name, keyword arguments of kit_like_cell) in the order they are created."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, options in cells:
        kit_like_cell(layout, name, **options)
    layout.write(str(path))
    return path


def box_cell(path, name="box2", label_a=True, label_on_metal=True, reverse=False):
    """A double-height cell with rails, input A on Metal1, output Y on Metal2 and one unlabelled wire."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    width, height = 1920, 2 * ROW

    shapes = [
        ((189, 4), db.Box(0, 0, width, height)),
        ((8, 0), db.Box(0, -220, width, 220)),
        ((8, 0), db.Box(0, ROW - 220, width, ROW + 220)),
        ((8, 0), db.Box(0, height - 220, width, height + 220)),
        ((8, 0), db.Box(300, 1000, 600, 1400)),
        ((8, 0), db.Box(1200, 5000, 1500, 6000)),
        ((10, 0), db.Polygon([db.Point(900, 1000), db.Point(900, 3000), db.Point(1100, 3000),
                              db.Point(1100, 1200), db.Point(1500, 1200), db.Point(1500, 1000)])),
    ]
    if reverse:
        shapes.reverse()
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)

    texts = [((8, 25), "VSS", 960, 0), ((8, 25), "VSS", 960, height), ((8, 25), "VDD", 960, ROW),
             ((10, 25), "Y", 1000, 2000)]
    if label_a:
        texts.append(((8, 25), "A", 450, 1200) if label_on_metal else ((8, 25), "A", 450, 2500))
    if reverse:
        texts.reverse()
    for layer, string, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.Text(string, db.Trans(db.Point(x, y))))
    layout.write(str(path))
    return path
