"""Measure the row template of the kit's standard cells at their abutting sides."""
import argparse
import collections
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import yaml

BOUNDARY = (189, 4)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)

TOLERANCE_UM = 0.005
MAX_DISAGREEING_SHARE = 0.02
RULE = ("the value at the left and right cell sides that most measurements share; a cell agrees when "
        "every one of its side measurements lies within tolerance_um of it, and at most "
        "max_disagreeing_share of the cells (rounded down) may disagree")
REACH_RULE = ("the greatest value at the left and right sides of all cells, as a neighbour's well "
              "reaches that far past the side; every cell must give it at both sides")
SITE_RULE = ("the narrowest boundary width that the widths of most cells are whole multiples of; a cell "
             "agrees when its width lies within tolerance_um of a whole number of sites")

KEYS = ("row_height", "site_width", "rail_width", "nwell_edge", "nwell_top", "nwell_reach",
        "psd_edge", "psd_top", "psd_tap", "tap_activ")


class TemplateError(Exception):
    pass


def default_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set and no --gds was given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def side_intervals(region, x, span):
    """Merged y intervals (dbu) of the region's shapes that cross or touch the line at x."""
    strip = db.Region(db.Box(x - 1, span[0], x + 1, span[1]))
    pieces = (region & strip).merged()
    intervals = sorted((p.bbox().bottom, p.bbox().top) for p in pieces.each())
    joined = []
    for bottom, top in intervals:
        if joined and bottom <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], top))
        else:
            joined.append((bottom, top))
    return joined


def containing(intervals, y):
    for bottom, top in intervals:
        if bottom <= y <= top:
            return bottom, top
    return None


def halves(interval, y):
    """Twice the lower and twice the upper half of an interval about the line y."""
    if interval is None:
        return [None, None]
    return [2 * (y - interval[0]), 2 * (interval[1] - y)]


def measure_cell(cell, layers):
    """Side measurements of one cell in dbu, a list per key (None where a shape is missing)."""
    boundary = db.Region(cell.begin_shapes_rec(layers[BOUNDARY])).merged()
    if boundary.is_empty():
        return None
    box = boundary.bbox()
    height = box.height()
    span = (box.bottom - 2 * height, box.top + 2 * height)
    regions = {key: db.Region(cell.begin_shapes_rec(index)).merged()
               for key, index in layers.items() if key != BOUNDARY}

    values = {key: [] for key in KEYS}
    values["row_height"].append(height)
    values["site_width"].append(box.width())
    for x in (box.left, box.right):
        metal = side_intervals(regions[METAL1], x, span)
        values["rail_width"] += halves(containing(metal, box.bottom), box.bottom)
        values["rail_width"] += halves(containing(metal, box.top), box.top)

        activ = side_intervals(regions[ACTIV], x, span)
        values["tap_activ"] += [h and h // 2 for h in halves(containing(activ, box.bottom), box.bottom)]
        values["tap_activ"] += [h and h // 2 for h in halves(containing(activ, box.top), box.top)]

        nwell = containing(side_intervals(regions[NWELL], x, span), box.top)
        values["nwell_edge"].append(None if nwell is None else nwell[0] - box.bottom)
        values["nwell_top"].append(None if nwell is None else nwell[1] - box.top)

        # how far the NWell reaches past the side, the furthest along its edge
        reach = None
        if nwell is not None:
            if x == box.left:
                outside = db.Region(db.Box(box.left - height, nwell[0], box.left, nwell[1]))
            else:
                outside = db.Region(db.Box(box.right, nwell[0], box.right + height, nwell[1]))
            beyond = (regions[NWELL] & outside).merged()
            if not beyond.is_empty():
                reach = box.left - beyond.bbox().left if x == box.left else beyond.bbox().right - box.right
        values["nwell_reach"].append(reach)

        psd = side_intervals(regions[PSD], x, span)
        values["psd_tap"] += [h and h // 2 for h in halves(containing(psd, box.bottom), box.bottom)]
        pmos = [i for i in psd if i[0] > box.bottom and i[1] < box.top
                and nwell is not None and i[1] > nwell[0]]
        # the pSD strip of the PMOS lies between the rails and overlaps the NWell
        values["psd_edge"].append(pmos[0][0] - box.bottom if len(pmos) == 1 else None)
        values["psd_top"].append(pmos[0][1] - box.bottom if len(pmos) == 1 else None)
    return values


def modal(samples):
    """Most common value; ties go to the smaller value so that cell order never matters."""
    counts = collections.Counter(samples)
    best = max(counts.values())
    return min(value for value, count in counts.items() if count == best)


def agree(cell_values, value, tolerance):
    return all(v is not None and abs(v - value) <= tolerance for v in cell_values)


def site_pitch(widths, tolerance, required):
    """Narrowest cell width that the widths of the required number of cells are whole multiples of."""
    def fits(width, pitch):
        n = round(width / pitch)
        return n >= 1 and abs(width - n * pitch) <= tolerance

    for pitch in sorted(set(widths)):
        count = sum(fits(w, pitch) for w in widths)
        if count >= required:
            return pitch, count
    return None, 0


def measure(gds, tolerance_um=TOLERANCE_UM, max_disagreeing_share=MAX_DISAGREEING_SHARE):
    gds = Path(gds)
    if not gds.is_file():
        raise TemplateError("GDS not found: %s" % gds)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TemplateError("cannot read %s: %s" % (gds, error))
    dbu = layout.dbu
    tolerance = round(tolerance_um / dbu)

    layers = {}
    for key in (BOUNDARY, ACTIV, PSD, NWELL, METAL1):
        index = layout.find_layer(*key)
        if index is None:
            raise TemplateError("%s has no layer %d/%d" % (gds, *key))
        layers[key] = index

    cells = {}
    unbounded = []
    for cell in sorted(layout.top_cells(), key=lambda c: c.name):
        values = measure_cell(cell, layers)
        if values is None:
            unbounded.append(cell.name)
        else:
            cells[cell.name] = values
    if not cells:
        raise TemplateError("%s has no top cell with a %d/%d boundary" % (gds, *BOUNDARY))
    if unbounded:
        raise TemplateError("top cells of %s without a %d/%d boundary: %s" % (gds, *BOUNDARY, ", ".join(unbounded)))

    count = len(cells)
    allowed = math.floor(max_disagreeing_share * count)
    required = count - allowed
    result = {}
    report = {}
    failures = []
    for key in KEYS:
        if key == "site_width":
            widths = [v[key][0] for v in cells.values()]
            value, agreeing = site_pitch(widths, tolerance, required)
            rule = SITE_RULE
        elif key == "nwell_reach":
            lacking = sorted(name for name, v in cells.items() if None in v[key])
            if lacking:
                failures.append("%s: no NWell past a side of %s" % (key, ", ".join(lacking[:12])
                                                                    + (" ..." if len(lacking) > 12 else "")))
                continue
            value = max(s for v in cells.values() for s in v[key])
            agreeing = count
            rule = REACH_RULE
        else:
            samples = [s for v in cells.values() for s in v[key] if s is not None]
            value = modal(samples) if samples else None
            agreeing = 0 if value is None else sum(agree(v[key], value, tolerance) for v in cells.values())
            rule = RULE
        if value is None or agreeing < required:
            odd = sorted(name for name, v in cells.items()
                         if value is None or not agree(v[key], value, tolerance))
            failures.append("%s: %d of %d cells agree on %s um, %d needed; disagreeing: %s"
                            % (key, agreeing, count, "none" if value is None else round(value * dbu, 6),
                               required, ", ".join(odd[:12]) + (" ..." if len(odd) > 12 else "")))
            continue
        result[key] = round(value * dbu, 6)
        report[key] = {"rule": rule, "tolerance_um": tolerance_um,
                       "cells_measured": count, "cells_agreeing": agreeing}
    if failures:
        raise TemplateError("the cells of %s do not agree:\n  %s" % (gds, "\n  ".join(failures)))

    result["source"] = str(gds)
    result["max_disagreeing_share"] = max_disagreeing_share
    result["measurement"] = report
    return result


def write(result, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "# Generated by python3 -m tessel.template; do not edit.\n"
    text += yaml.safe_dump(result, sort_keys=False, width=1000)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="kit standard-cell GDS (default: sg13g2_stdcell.gds of $PDK_ROOT)")
    parser.add_argument("--out", default="build/template/template.yaml")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="agreement tolerance in um")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds or default_gds(), args.tolerance)
    except TemplateError as error:
        print("tessel.template: %s" % error, file=sys.stderr)
        return 1
    write(result, args.out)
    for key in KEYS:
        m = result["measurement"][key]
        print("%-11s %8.3f um  %d of %d cells agree" % (key, result[key], m["cells_agreeing"], m["cells_measured"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
