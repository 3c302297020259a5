"""Write LEF 5.8 abstracts of our cells and the double-height site."""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import yaml

SITE_NAME = "TesselDoubleSite"
BOUNDARY = (189, 4)

# LEF name, drawn layer, pin and text purposes
METALS = (
    ("Metal1", (8, 0), [(8, 2), (8, 25)]),
    ("Metal2", (10, 0), [(10, 2), (10, 25)]),
    ("Metal3", (30, 0), [(30, 2), (30, 25)]),
)

POWER = ("VDD", "VDDG")
GROUND = ("VSS",)
# bias inputs of the CML blocks
ANALOG = ("VBN",)
RAILS = ("VDD", "VSS")
REQUIRED_SUPPLIES = ("VDD", "VSS")


class LefError(Exception):
    pass


# Verilog ports

def verilog_ports(path, module):
    """Ports of the module in header order, each with its direction."""
    path = Path(path)
    if not path.is_file():
        raise LefError("Verilog file not found: %s" % path)
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    found = re.search(r"\bmodule\s+%s\b\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b"
                      % re.escape(module), text, flags=re.S)
    if not found:
        raise LefError("%s has no complete module %s (module NAME (PORTS); ... endmodule)" % (path, module))
    header, body = found.group(2), found.group(3)

    declaration = re.compile(r"^\s*(input|output|inout)\b\s*(?:(?:wire|reg|logic)\b)?\s*(.*)$", re.S)
    directions = {}
    order = []

    def declare(direction, names, where):
        if "[" in names:
            raise LefError("%s: bus ports are not supported (%s)" % (path, where.strip()))
        for name in (n.strip() for n in names.split(",")):
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise LefError("%s: cannot read port declaration %r" % (path, where.strip()))
            if name in directions:
                raise LefError("%s: port %s is declared twice" % (path, name))
            directions[name] = direction

    ansi = re.match(r"\s*(input|output|inout)\b", header)
    if ansi:
        direction = None
        for item in header.split(","):
            match = declaration.match(item)
            if match:
                direction, names = match.group(1), match.group(2)
            elif direction is None:
                raise LefError("%s: cannot read port %r" % (path, item.strip()))
            else:
                names = item
            declare(direction, names, item)
            order.append(names.strip())
    else:
        for name in (n.strip() for n in header.split(",")):
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise LefError("%s: cannot read port %r in the header of %s" % (path, name, module))
            order.append(name)
        for statement in body.split(";"):
            match = declaration.match(statement)
            if match:
                declare(match.group(1), match.group(2), statement)
        undeclared = [n for n in order if n not in directions]
        if undeclared:
            raise LefError("%s: ports without direction: %s" % (path, ", ".join(undeclared)))
        extra = [n for n in directions if n not in order]
        if extra:
            raise LefError("%s: declared but not in the port list: %s" % (path, ", ".join(extra)))
    if len(set(order)) != len(order):
        raise LefError("%s: a port appears twice in the header of %s" % (path, module))
    return [(name, directions[name]) for name in order]


# Geometry

def slabs(region, mode):
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(mode):
            if not piece.is_box():
                raise LefError("non-Manhattan metal at %s" % piece)
            boxes.append(piece.bbox())
    return boxes


def extend(region, box, vertical):
    """The tallest (or widest) rectangle of the region that keeps the box's width (or height)."""
    outer = region.bbox()
    if vertical:
        lane = db.Box(box.left, outer.bottom - 1, box.right, outer.top + 1)
    else:
        lane = db.Box(outer.left - 1, box.bottom, outer.right + 1, box.top)
    gaps = [g.bbox() for g in (db.Region(lane) - region).each()]

    # every gap lies wholly before or after the box, because the box spans the lane
    if vertical:
        start = max(g.top for g in gaps if g.top <= box.bottom)
        stop = min(g.bottom for g in gaps if g.bottom >= box.top)
        return db.Box(box.left, start, box.right, stop)
    start = max(g.right for g in gaps if g.right <= box.left)
    stop = min(g.left for g in gaps if g.left >= box.right)
    return db.Box(start, box.bottom, stop, box.top)


def rectangles(region):
    """Rectangles covering a Manhattan region, each as long as the metal allows, sorted.

    Plain trapezoid slices leave slivers of a few nanometres where an edge steps, so each
    slice is stretched across its neighbours in the other direction, as the kit's LEF does.
    """
    region = region.merged()
    found = set()
    for box in slabs(region, db.Polygon.TD_htrapezoids):
        found.add(extend(region, box, vertical=True))
    for box in slabs(region, db.Polygon.TD_vtrapezoids):
        found.add(extend(region, box, vertical=False))
    kept = [b for b in found if not any(o != b and o.contains(b.p1) and o.contains(b.p2) for o in found)]
    return sorted(kept, key=lambda b: (b.bottom, b.left, b.top, b.right))


def labels(cell, layout, purposes):
    found = set()
    for purpose in purposes:
        index = layout.find_layer(*purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.add((text.string, text.x, text.y))
    return sorted(found)


class Abstract:
    def __init__(self, gds, cell_name):
        gds = Path(gds)
        if not gds.is_file():
            raise LefError("GDS not found: %s" % gds)
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise LefError("cannot read %s: %s" % (gds, error))
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise LefError("%s has no cell %s" % (gds, cell_name))
        self.name = cell_name
        self.dbu = self.layout.dbu

        index = self.layout.find_layer(*BOUNDARY)
        boundary = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
        if boundary.is_empty():
            raise LefError("cell %s has no boundary on %d/%d" % (cell_name, *BOUNDARY))
        self.box = boundary.bbox()
        if self.box.left != 0 or self.box.bottom != 0:
            raise LefError("the boundary of %s does not start at the origin: %s" % (cell_name, self.box))

        self.metal = {}
        self.pins = {}
        for lef_layer, drawn, purposes in METALS:
            index = self.layout.find_layer(*drawn)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.metal[lef_layer] = region.merged()
            for name, x, y in labels(self.cell, self.layout, purposes):
                point = db.Point(x, y)
                pieces = [p for p in self.metal[lef_layer].each() if p.inside(point)]
                if not pieces:
                    raise LefError("label %s at (%g, %g) on %s has no metal under it"
                                   % (name, x * self.dbu, y * self.dbu, lef_layer))
                self.pins.setdefault(name, {}).setdefault(lef_layer, []).extend(pieces)

            owners = {}
            for name in sorted(self.pins):
                for polygon in self.pins[name].get(lef_layer, []):
                    owner = owners.setdefault(str(polygon), name)
                    if owner != name:
                        raise LefError("labels %s and %s are on the same %s metal" % (owner, name, lef_layer))

    def um(self, value):
        return ("%.4f" % (value * self.dbu)).rstrip("0").rstrip(".")

    def rect(self, box):
        return "RECT %s %s %s %s ;" % (self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))

    def pin_lines(self, name, direction, block):
        if name in POWER:
            direction, use = "INOUT", "POWER"
        elif name in GROUND:
            direction, use = "INOUT", "GROUND"
        elif name in ANALOG:
            use = "ANALOG"
        else:
            use = "SIGNAL"
        lines = ["  PIN %s" % name, "    DIRECTION %s ;" % direction.upper(), "    USE %s ;" % use]
        if name in RAILS and not block:
            lines.append("    SHAPE ABUTMENT ;")

        # one PORT per labelled piece of metal
        ports = []
        for lef_layer, pieces in self.pins[name].items():
            unique = {tuple((pt.x, pt.y) for pt in p.each_point_hull()): p for p in pieces}
            for polygon in unique.values():
                boxes = rectangles(db.Region(polygon))
                ports.append((lef_layer, [self.rect(b) for b in boxes]))
        for lef_layer, rects in sorted(ports):
            lines += ["    PORT", "      LAYER %s ;" % lef_layer] + ["        %s" % r for r in rects] + ["    END"]
        lines.append("  END %s" % name)
        return lines

    def obstruction_lines(self):
        lines = []
        for lef_layer, _, _ in METALS:
            pinned = db.Region()
            for layers in self.pins.values():
                for polygon in layers.get(lef_layer, []):
                    pinned.insert(polygon)
            rest = self.metal[lef_layer] - pinned
            if not rest.is_empty():
                lines += ["    LAYER %s ;" % lef_layer] + ["      %s" % self.rect(b) for b in rectangles(rest)]
        return ["  OBS"] + lines + ["  END"] if lines else []

    def lef(self, ports, source, block=False):
        directions = dict(ports)
        for supply in REQUIRED_SUPPLIES + tuple(n for n in self.pins if n in POWER + GROUND):
            directions.setdefault(supply, "inout")

        missing = sorted(n for n in directions if n not in self.pins)
        if missing:
            raise LefError("cell %s has no label for port %s" % (self.name, ", ".join(missing)))
        unknown = sorted(n for n in self.pins if n not in directions)
        if unknown:
            raise LefError("labels of %s that are no port of its Verilog module: %s"
                           % (self.name, ", ".join(unknown)))

        lines = ["# Generated by python3 -m tessel.lef from %s; do not edit." % source,
                 "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 "MACRO %s" % self.name,
                 "  CLASS %s ;" % ("BLOCK" if block else "CORE"),
                 "  ORIGIN 0 0 ;",
                 "  FOREIGN %s 0 0 ;" % self.name,
                 "  SIZE %s BY %s ;" % (self.um(self.box.width()), self.um(self.box.height())),
                 "  SYMMETRY X Y ;"]
        if not block:
            lines.append("  SITE %s ;" % SITE_NAME)
        for name in sorted(directions):
            lines += self.pin_lines(name, directions[name], block)
        lines += self.obstruction_lines()
        lines += ["END %s" % self.name, "", "END LIBRARY", ""]
        return "\n".join(lines)


def site_lef(template_path):
    template_path = Path(template_path)
    if not template_path.is_file():
        raise LefError("template not found: %s (run python3 -m tessel.template)" % template_path)
    try:
        template = yaml.safe_load(template_path.read_text())
        width, height = float(template["site_width"]), 2 * float(template["row_height"])
    except (yaml.YAMLError, TypeError, KeyError, ValueError) as error:
        raise LefError("%s lacks a numeric site_width or row_height: %s" % (template_path, error))

    def um(value):
        return ("%.4f" % value).rstrip("0").rstrip(".")

    return "\n".join([
        "# Generated by python3 -m tessel.lef --site from %s; do not edit." % template_path,
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        "SITE %s" % SITE_NAME,
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        "  SIZE %s BY %s ;" % (um(width), um(height)),
        "END %s" % SITE_NAME, "", "END LIBRARY", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="layout of the cell")
    parser.add_argument("--cell", help="cell name in the GDS and module name in the Verilog")
    parser.add_argument("--verilog", help="Verilog model that gives the port directions")
    parser.add_argument("--block", action="store_true", help="write a CLASS BLOCK macro with no site")
    parser.add_argument("--site", action="store_true", help="write the double-height SITE instead of a macro")
    parser.add_argument("--template", default="build/template/template.yaml", help="template for --site")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.site:
            text = site_lef(args.template)
        else:
            if not (args.gds and args.cell and args.verilog):
                parser.error("--gds, --cell and --verilog are needed for a macro")
            ports = verilog_ports(args.verilog, args.cell)
            text = Abstract(args.gds, args.cell).lef(ports, args.gds, block=args.block)
    except LefError as error:
        print("tessel.lef: %s" % error, file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
