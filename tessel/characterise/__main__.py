"""python3 -m tessel.characterise: write one Liberty file per corner."""
import argparse
import sys
import time
from pathlib import Path

from .characterise import CharacterisationError, cell_width_um, characterise, make_plan
from .liberty import HeaderError, kit_header, write_library
from .simulate import CORNERS

CELLS = ["dh_cntbit", "dh_hitlatch"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.characterise", description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist path, {cell} is replaced")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--cell", action="append", choices=CELLS, help="default: every cell")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    cells = args.cell or CELLS
    corners = args.corner or list(CORNERS)
    started = time.monotonic()
    try:
        netlists = {}
        for cell in cells:
            netlists[cell] = Path(args.netlist.format(cell=cell))
            if not netlists[cell].exists():
                raise CharacterisationError("%s is missing" % netlists[cell])
        widths = {cell: cell_width_um(cell, args.gds.format(cell=cell), args.lef.format(cell=cell))
                  for cell in cells}
        for corner in corners:
            header = kit_header(corner)
            figures = characterise(cells, corner, netlists, header, args.work, args.jobs)
            plans = {cell: make_plan(cell, corner, header) for cell in cells}
            text = write_library(corner, header, cells, plans, figures, widths, "tessel.characterise")
            out = Path(args.out) / ("tessel_%s.lib" % corner)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print("%s written after %.0f s" % (out, time.monotonic() - started))
    except (CharacterisationError, HeaderError, KeyError) as error:
        print("characterisation failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
