"""python3 -m tessel.characterise: write one Liberty file per corner."""
import argparse
import sys
import time
from pathlib import Path

from .characterise import FAILURES, Setting, cell_width_um, characterise, make_plan, usage
from .liberty import HeaderError, kit_header, write_library
from .simulate import CORNERS


def print_usage(work, out=sys.stdout):
    totals = usage(work)
    print("%-14s %-16s %6s %10s %9s %10s" % ("cell", "corner", "runs", "transients", "processes", "cpu_s"), file=out)
    for (cell, corner), entry in sorted(totals.items()):
        print("%-14s %-16s %6d %10d %9d %10.1f" % (cell, corner, entry["runs"], entry["transients"],
                                                    entry["processes"], entry["cpu_s"]), file=out)
    print("%-14s %-16s %6d %10d %9d %10.1f" % ("all", "", *[sum(e[k] for e in totals.values())
                                                             for k in ("runs", "transients", "processes", "cpu_s")]),
          file=out)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.characterise", description=__doc__)
    parser.add_argument("--cell", action="append", required=True, help="a cell with cells/CELL/CELL_char.py")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist path, {cell} is replaced")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.corner or list(CORNERS)
    started = time.monotonic()
    try:
        netlists = {}
        for cell in args.cell:
            netlists[cell] = Path(args.netlist.format(cell=cell))
            if not netlists[cell].exists():
                raise FileNotFoundError("%s is missing" % netlists[cell])
        widths = {cell: cell_width_um(cell, args.gds.format(cell=cell), args.lef.format(cell=cell))
                  for cell in args.cell}
        headers = {corner: kit_header(corner) for corner in corners}
        settings = [Setting(cell, corner, str(netlists[cell]), headers[corner], args.cells_dir, args.work)
                    for corner in corners for cell in args.cell]
        figures = characterise(settings, args.jobs)
        for corner in corners:
            plans = {s.cell: make_plan(s) for s in settings if s.corner == corner}
            found = {s.cell: figures[(s.cell, corner)] for s in settings if s.corner == corner}
            text = write_library(corner, headers[corner], args.cell, plans, found, widths, "tessel.characterise")
            out = Path(args.out) / ("tessel_%s.lib" % corner)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print("%s written after %.0f s" % (out, time.monotonic() - started))
        print_usage(args.work)
    except FAILURES + (HeaderError, KeyError, OSError) as error:
        print("characterisation failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
