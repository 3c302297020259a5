"""One constraint and one pulse width of each cell, from Liberty against the earlier full-range search.

The earlier characteriser bisected every table point over the whole range with ngspice's step
held at 10 ps. This repeats that search at one grid point of each kind and compares it with the
Liberty value that the seeded search with the free step wrote there."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import characterise as ch
from .between import BetweenError, constraint_tables
from .liberty import HeaderError, kit_header
from .simulate import CORNERS

FULL_RANGE_ACCURACY = {"tstep": 10e-12, "max_step": None, "reltol": 1e-3, "trtol": 7.0}


def parse_point(text):
    """CELL:PIN:RELATED:TIMING_TYPE:DIRECTION:I:J for a constraint, CELL:PIN:DIRECTION:I for a width."""
    words = text.split(":")
    try:
        if len(words) == 7:
            cell, pin, related, timing, direction, i, j = words
            return cell, ("constraint", pin, related, timing, direction, int(i), int(j))
        if len(words) == 4:
            cell, pin, direction, i = words
            return cell, ("width", pin, None, "min_pulse_width", direction, int(i), None)
    except ValueError:
        pass
    raise BetweenError("the point %r is not CELL:PIN:RELATED:TYPE:DIRECTION:I:J or CELL:PIN:DIRECTION:I" % text)


def full_range(setting, folder, kind, pin, related, timing, direction, i, j):
    plan = ch.make_plan(setting)
    if kind == "constraint":
        sides = [s for p, r, k, groups in plan.constraints() if (p, r, k) == (pin, related, timing)
                 for d, s in groups if d == direction][0]
        return ch.constraint_point(setting, folder, pin, related, timing, direction, sides,
                                   ch.CONSTRAINT_SLEWS_NS[i], ch.CONSTRAINT_SLEWS_NS[j],
                                   accuracy=FULL_RANGE_ACCURACY) + ch.MARGIN_NS
    sides = [s for p, groups in plan.widths() if p == pin for d, s in groups if d == direction][0]
    return ch.width_point(setting, folder, pin, direction, sides, ch.WIDTH_SLEWS_NS[i],
                          accuracy=FULL_RANGE_ACCURACY) + ch.MARGIN_NS


def _position(index, slew):
    found = [n for n, value in enumerate(index) if abs(value - slew) < 1e-6]
    if not found:
        raise BetweenError("the table's index %s holds no slew of %g ns" % (index, slew))
    return found[0]


def liberty_value(text, cell, kind, pin, related, timing, direction, i, j):
    """Liberty's value at point (i, j) of the kit's grid, wherever its table holds those slews."""
    if kind == "constraint":
        for table in constraint_tables(text, cell):
            if (table["pin"], table["related"], table["kind"], table["direction"]) == (pin, related, timing, direction):
                return table["values"][_position(table["index_1"], ch.CONSTRAINT_SLEWS_NS[i])][
                    _position(table["index_2"], ch.CONSTRAINT_SLEWS_NS[j])]
        raise BetweenError("Liberty has no %s %s of %s" % (timing, direction, pin))
    from liberty.parser import parse_liberty
    library = parse_liberty(text)
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing_group in pin_group.get_groups("timing"):
                if str(timing_group["timing_type"]).strip('"') == timing:
                    return float(timing_group.get_groups(direction)[0].get_array("values").ravel()[i])
    raise BetweenError("Liberty has no %s %s of %s" % (timing, direction, pin))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.characterise.compare", description=__doc__)
    parser.add_argument("--point", action="append", required=True, help="see parse_point")
    parser.add_argument("--lib", default="build/lib/tessel_{corner}.lib")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/compare")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        jobs = []
        points = [parse_point(text) for text in args.point]
        for corner in CORNERS:
            header = kit_header(corner)
            text = Path(args.lib.format(corner=corner)).read_text()
            for cell, point in points:
                setting = ch.Setting(cell, corner, args.netlist.format(cell=cell), header, "cells", args.work)
                folder = Path(args.work, corner, cell, "_".join(str(p) for p in point))
                jobs.append((corner, cell, point, liberty_value(text, cell, *point), setting, folder))
        worst = 0.0
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(full_range, job[4], job[5], *job[2]) for job in jobs]
            for (corner, cell, point, ours, _, _), future in zip(jobs, futures):
                theirs = future.result()
                worst = max(worst, abs(ours - theirs))
                slews = ch.CONSTRAINT_SLEWS_NS if point[0] == "constraint" else ch.WIDTH_SLEWS_NS
                at = "%g" % slews[point[5]] + ("/%g" % slews[point[6]] if point[6] is not None else "")
                print("%-16s %-11s %-6s %-15s %-15s at %-14s liberty %.4f full range %.4f difference %+.4f ns"
                      % (corner, cell, point[1], point[3], point[4], at, ours, theirs, ours - theirs))
    except (OSError, BetweenError, HeaderError) + ch.FAILURES as error:
        print("comparison failed: %s" % error, file=sys.stderr)
        return 1
    print("largest difference %.4f ns against a resolution of %.4f ns" % (worst, ch.RESOLUTION_NS))
    return 0 if worst <= ch.RESOLUTION_NS + 1e-9 else 1


if __name__ == "__main__":
    sys.exit(main())
