"""Setup, hold, recovery and removal between the grid points of each Liberty table, against ngspice.

Liberty is interpolated between its grid points, so a table can be optimistic where no grid
point is simulated. Each constraint table is bisected again at a few slew pairs between its
points, and at those that the cell's description adds, and compared with the bilinear
interpolation that a timer makes. A point where Liberty asks for less than the cell needs, by
more than the larger of 10 ps and 5%, is a miss, and every miss must stand in signoff/pending
under its own key (and no other such key may stand there)."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .characterise import FAILURES, MARGIN_NS, Setting, constraint_point, make_plan, check_description
from .liberty import HeaderError, kit_header
from .simulate import CORNERS

LIMIT_NS = 0.010
LIMIT_SHARE = 0.05
SEED_NS = 0.010
KINDS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
         "recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
DIRECTIONS = ("rise_constraint", "fall_constraint")
KEY = "between"


class BetweenError(RuntimeError):
    pass


def midpoints(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def points(index_1, index_2):
    """Slew pairs between the grid: the first cell's middle, the middles beside it along each
    index, where the tables bend most, and the middle of the last cell."""
    m1, m2 = midpoints(index_1), midpoints(index_2)
    if not m1 or not m2:
        raise BetweenError("a table with one point in an index has nothing between its points")
    chosen = [(m1[0], m2[0]), (m1[min(1, len(m1) - 1)], m2[0]), (m1[0], m2[min(1, len(m2) - 1)]),
              (m1[-1], m2[-1])]
    unique = []
    for pair in chosen:
        if pair not in unique:
            unique.append(pair)
    return unique


def stated_points(plan, corner):
    """The slew pairs that a cell's description adds at this corner, by (pin, related, timing type, direction)."""
    if not isinstance(plan.between_points, dict):
        raise BetweenError("%s's between_points is no dict" % plan.cell)
    known = {(pin, related, kind, direction) for pin, related, kind, groups in plan.constraints()
             for direction, _ in groups}
    found = {}
    for key, by_corner in plan.between_points.items():
        if key not in known:
            raise BetweenError("%s's between_points names %s, which is no constraint of its description"
                               % (plan.cell, key))
        if not isinstance(by_corner, dict) or not by_corner:
            raise BetweenError("%s's between_points of %s names no corner" % (plan.cell, key))
        for name, pairs in by_corner.items():
            if name not in CORNERS:
                raise BetweenError("%s's between_points of %s names %s, which is no corner" % (plan.cell, key, name))
            try:
                chosen = [(float(x), float(y)) for x, y in pairs]
            except (TypeError, ValueError):
                raise BetweenError("%s's between_points of %s at %s are not pairs of slews"
                                   % (plan.cell, key, name)) from None
            if not chosen:
                raise BetweenError("%s's between_points of %s at %s lists no pair" % (plan.cell, key, name))
            if name == corner:
                found[key] = chosen
    return found


def table_points(table, stated):
    """The check's own slew pairs of a table, then the stated ones, each slew pair once as its key prints it."""
    chosen = points(table["index_1"], table["index_2"])
    for x, y in stated.get((table["pin"], table["related"], table["kind"], table["direction"]), []):
        if not (table["index_1"][0] <= x <= table["index_1"][-1] and table["index_2"][0] <= y <= table["index_2"][-1]):
            raise BetweenError("the stated point (%.4g, %.4g) of %s %s lies outside its table"
                               % (x, y, table["kind"], table["direction"]))
        chosen.append((x, y))
    unique, labels = [], set()
    for x, y in chosen:
        label = "%.4g,%.4g" % (x, y)
        if label not in labels:
            labels.add(label)
            unique.append((x, y))
    return unique


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in the table's own index values, as a timer reads it between points."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise BetweenError("a table of %s values has indices of %d and %d" % (values.shape, index_1.size, index_2.size))
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise BetweenError("(%.4g, %.4g) lies outside the table" % (x, y))
    i = min(max(int(np.searchsorted(index_1, x, side="right")) - 1, 0), index_1.size - 2)
    j = min(max(int(np.searchsorted(index_2, y, side="right")) - 1, 0), index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def judge(liberty_ns, simulated_ns):
    """How far Liberty asks for less than simulation needs (ns), the allowance, and whether it misses."""
    optimistic = simulated_ns - liberty_ns
    allowed = max(LIMIT_NS, LIMIT_SHARE * abs(simulated_ns))
    return optimistic, allowed, optimistic > allowed


def _text(value):
    return str(value).strip('"') if value is not None else None


def _index(group, name):
    values = group.get_array(name) if group[name] is not None else None
    return None if values is None else [float(v) for v in np.asarray(values, float).ravel()]


def constraint_tables(text, cell, source="Liberty", expected=True):
    """Every constraint table of one cell: pin, related pin, timing type, direction, indices, values.

    A cell whose description has no constraint (expected false) must have no table either."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise BetweenError("%s does not parse: %s" % (source, error)) from None
    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = (_text(template["variable_1"]), _text(template["variable_2"]),
                                             template)
    groups = [c for c in library.get_groups("cell") if _text(c.args[0]) == cell]
    if len(groups) != 1:
        raise BetweenError("%s holds no cell %s" % (source, cell))
    tables = []
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing["timing_type"])
            if kind not in KINDS:
                continue
            for direction in DIRECTIONS:
                for table in timing.get_groups(direction):
                    name = _text(table.args[0])
                    if name not in templates:
                        raise BetweenError("%s/%s %s uses the unknown template %s" % (cell, _text(pin.args[0]), kind, name))
                    first, second, template = templates[name]
                    if (first, second) != ("constrained_pin_transition", "related_pin_transition"):
                        raise BetweenError("template %s has variables %s, %s" % (name, first, second))
                    index_1 = _index(table, "index_1") or _index(template, "index_1")
                    index_2 = _index(table, "index_2") or _index(template, "index_2")
                    values = np.asarray(table.get_array("values"), float)
                    if not index_1 or not index_2 or values.shape != (len(index_1), len(index_2)):
                        raise BetweenError("%s/%s %s %s has no complete table" % (cell, _text(pin.args[0]), kind, direction))
                    tables.append({"pin": _text(pin.args[0]), "related": _text(timing["related_pin"]),
                                   "kind": kind, "direction": direction, "index_1": index_1,
                                   "index_2": index_2, "values": values.tolist()})
    if expected and not tables:
        raise BetweenError("%s gives %s no constraint table" % (source, cell))
    if tables and not expected:
        raise BetweenError("%s gives %s constraint tables that its description lacks" % (source, cell))
    return tables


def sides_of(plan, table):
    for pin, related, kind, groups in plan.constraints():
        if (pin, related, kind) == (table["pin"], table["related"], table["kind"]):
            for direction, sides in groups:
                if direction == table["direction"]:
                    return sides
    raise BetweenError("%s's description has no %s %s of %s to %s" % (plan.cell, table["kind"], table["direction"],
                                                                      table["pin"], table["related"]))


def point_key(cell, corner, table, x, y):
    return "%s:%s/%s/%s/%s/%s/%s/%.4g,%.4g" % (KEY, cell, corner, table["pin"], table["related"], table["kind"],
                                               table["direction"], x, y)


def task_point(setting, folder, table, sides, x, y):
    liberty = interpolate(table["index_1"], table["index_2"], table["values"], x, y)
    simulated = constraint_point(setting, folder, table["pin"], table["related"], table["kind"],
                                 table["direction"], sides, x, y, seed=liberty - MARGIN_NS, half_width=SEED_NS)
    return liberty, simulated


def pending_keys(text):
    keys = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(KEY + ":"):
            if len(words) < 2:
                raise BetweenError("the pending row %s gives no reason" % words[0])
            keys.append(words[0])
    return keys


def compare_pending(misses, listed):
    """Misses without a pending row, and pending rows of this check that no longer miss."""
    return sorted(set(misses) - set(listed)), sorted(set(listed) - set(misses))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.characterise.between", description=__doc__)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lib", default="build/lib/tessel_{corner}.lib")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--work", default="build/between")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    try:
        listed = pending_keys(Path(args.pending).read_text())
        jobs = []
        for corner in corners:
            header = kit_header(corner)
            text = Path(args.lib.format(corner=corner)).read_text()
            for cell in args.cell:
                setting = Setting(cell, corner, args.netlist.format(cell=cell), header, args.cells_dir, args.work)
                check_description(setting)
                plan = make_plan(setting)
                expected = bool(plan.constraints())
                if not expected:
                    print("between: %s has no constraint at %s" % (cell, corner))
                stated = stated_points(plan, corner)
                tables = constraint_tables(text, cell, args.lib.format(corner=corner), expected)
                lacking = set(stated) - {(t["pin"], t["related"], t["kind"], t["direction"]) for t in tables}
                if lacking:
                    raise BetweenError("%s's between_points name %s, which %s lacks"
                                       % (cell, sorted(lacking), args.lib.format(corner=corner)))
                for table in tables:
                    sides = sides_of(plan, table)
                    for x, y in table_points(table, stated):
                        folder = Path(args.work, corner, cell, "%s_%s_%s_%s" % (table["pin"], table["related"],
                                                                                 table["kind"], table["direction"]),
                                      "%.4g_%.4g" % (x, y))
                        jobs.append((point_key(cell, corner, table, x, y), setting, folder, table, sides, x, y))
        misses, failures = [], []
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            futures = [(job[0], pool.submit(task_point, *job[1:])) for job in jobs]
            for key, future in futures:
                try:
                    liberty, simulated = future.result()
                except FAILURES as error:
                    failures.append("%s: %s" % (key, error))
                    continue
                optimistic, allowed, missed = judge(liberty, simulated)
                print("%s liberty %.4f simulated %.4f optimistic by %.4f (allowed %.4f)%s"
                      % (key, liberty, simulated, optimistic, allowed, " MISS" if missed else ""))
                if missed:
                    misses.append(key)
    except (OSError, BetweenError, HeaderError) + FAILURES as error:
        print("between check failed: %s" % error, file=sys.stderr)
        return 1
    for failure in failures:
        print("between check failed: %s" % failure, file=sys.stderr)
    scope = tuple("%s:%s/%s/" % (KEY, cell, corner) for cell in args.cell for corner in corners)
    unlisted, stale = compare_pending(misses, [key for key in listed if key.startswith(scope)])
    for key in unlisted:
        print("between check failed: %s misses and is not in %s" % (key, args.pending), file=sys.stderr)
    for key in stale:
        print("between check failed: %s stands in %s but does not miss" % (key, args.pending), file=sys.stderr)
    print("between: %d points, %d misses listed in %s" % (len(jobs), len(misses), args.pending))
    return 1 if failures or unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
