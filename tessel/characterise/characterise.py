"""Run every measurement of the cells at every corner through a pool of workers."""
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, plan as plans, simulate
from .measure import MeasureError
from .plan import DescriptionError
from .simulate import CORNERS, SimulationError

SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT_SLEWS_NS = [0.0186, 0.51636, 1.263, 2.5074]
WIDTH_SLEWS_NS = [0.0186, 0.6408, 2.5074]
SCAN_SLEW_INDEX = 3
CAPACITANCE_SLEW_INDEX = 2
PACE_NS = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.6}
RESOLUTION_NS = 0.002
MARGIN_NS = 0.002
ROW_HEIGHT_UM = 7.56
QUIET_WINDOW_S = 0.3e-9
SEED_HALF_WIDTH_NS = 0.003
EDGE_HALF_WIDTH_NS = 0.025
WIDENINGS = 6
BISECTION_STEPS = 64

# A search only asks for the final state, so its transients leave ngspice's step free up to
# max_step and hold it by a tighter truncation error instead; the PWL corners are breakpoints,
# so input edges stay resolved. The edges of input pins that switch no output are measured
# for charge and energy alone and take the same setting. Arcs keep the print step as their
# largest step, because their output slews need the points. A leakage state is quiet for
# microseconds.
SEARCH_ACCURACY = {"tstep": 20e-12, "max_step": 100e-12, "reltol": 1e-4, "trtol": 1.0}
PIN_ACCURACY = {"max_step": 100e-12, "reltol": 1e-4, "trtol": 1.0}
ARC_ACCURACY = {}
LEAKAGE_ACCURACY = {"max_step": 10e-9}


class CharacterisationError(RuntimeError):
    pass


class WideningError(CharacterisationError):
    """A seeded bracket that still missed the answer after its last widening."""


FAILURES = (SimulationError, MeasureError, DescriptionError, CharacterisationError, ValueError)


@dataclass
class Setting:
    """What a worker needs to simulate one cell at one corner."""
    cell: str
    corner: str
    netlist: str
    thresholds: dict
    cells_dir: str = "cells"
    work: str = "build/char"


_classes = {}
_ports = {}


def make_plan(setting):
    key = (setting.cell, setting.cells_dir)
    if key not in _classes:
        _classes[key] = plans.load(setting.cell, setting.cells_dir)
    return _classes[key](CORNERS[setting.corner].vdd, setting.thresholds, PACE_NS[setting.corner])


def check_description(setting):
    """Load and validate a cell's description against the ports of its netlist."""
    plan = make_plan(setting)
    plans.validate(plan, ports(setting))
    check_grids(plan)


def constraint_grid(plan, pin, related, kind):
    """Constrained and related slews of one constraint table: its description's own, else the kit's grid."""
    index_1, index_2 = plan.constraint_grid.get((pin, related, kind), (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
    return [float(v) for v in index_1], [float(v) for v in index_2]


def check_grids(plan):
    """Refuse a constraint grid of no constraint, or one that does not rise over the kit's range."""
    if not isinstance(plan.constraint_grid, dict):
        raise DescriptionError("%s's constraint_grid is no dict" % plan.cell)
    known = {(pin, related, kind) for pin, related, kind, _ in plan.constraints()}
    for key, grid in plan.constraint_grid.items():
        if key not in known:
            raise DescriptionError("%s's constraint_grid names %s, which is no constraint of its description"
                                   % (plan.cell, key))
        try:
            index_1, index_2 = constraint_grid(plan, *key)
        except (TypeError, ValueError):
            raise DescriptionError("%s's constraint_grid of %s is not two lists of slews" % (plan.cell, key)) from None
        ends = (CONSTRAINT_SLEWS_NS[0], CONSTRAINT_SLEWS_NS[-1])
        for index in (index_1, index_2):
            rising = all(b > a for a, b in zip(index, index[1:]))
            if len(index) < 2 or not rising or (index[0], index[-1]) != ends:
                raise DescriptionError("%s's constraint_grid of %s gives %s, which must rise from %g to %g ns"
                                       % (plan.cell, key, index, CONSTRAINT_SLEWS_NS[0], CONSTRAINT_SLEWS_NS[-1]))


def ports(setting):
    key = (setting.netlist, setting.cell)
    if key not in _ports:
        _ports[key] = simulate.subcircuit_ports(setting.netlist, setting.cell)
    return _ports[key]


def _run(setting, folder, cases):
    plan = make_plan(setting)
    waves = simulate.run(folder, setting.netlist, setting.cell, ports(setting), CORNERS[setting.corner],
                         cases, plan.outputs, sessions=Path(setting.work) / "sessions",
                         supplies=plan.supply_voltages())
    return plan, waves


def supply_current(plan, wave):
    """Current of VDD and every other supply together; each of them sits at vdd."""
    current = wave["i(vvdd)"]
    for name in simulate.supply_currents(plan.supplies):
        current = current + wave[name]
    return current


def accurate(case, accuracy):
    for name, value in accuracy.items():
        setattr(case, name, value)
    return case


def _check_expected(plan, case, wave):
    for pin, level in case.info["expect"].items():
        got = measure.settled_level(wave["time"], wave["v(%s)" % pin.lower()], plan.vdd)
        if got != level:
            raise MeasureError("%s ends at %d, expected %d" % (pin, got, level))


def check_quiet(case, event):
    """Refuse an event whose leakage window holds an edge of any input."""
    start = event["start"] * 1e-9
    for pin, points in case.waves.items():
        moving = [a for a, b in zip(points, points[1:]) if a[1] != b[1]]
        for (t0, _), (t1, _) in [(a, points[points.index(a) + 1]) for a in moving]:
            if t0 < start - 0.01e-9 and t1 > start - QUIET_WINDOW_S:
                raise MeasureError("%s moves inside the quiet window before the %s edge at %.4g s"
                                   % (pin, event["pin"], start))


def measure_event(plan, case, wave, event, load_pf):
    """Delay, slew and internal energy of one input edge (ns, ns, pJ), and its charge (pC)."""
    check_quiet(case, event)
    t = wave["time"]
    vdd = plan.vdd
    th = plan.thresholds
    start, end = event["start"] * 1e-9, event["end"] * 1e-9
    t_in = measure.crossing(t, wave["v(%s)" % event["pin"].lower()], th["input"] * vdd,
                            event["rising"], start - 1e-12)
    current = supply_current(plan, wave)
    leak = measure.mean_power(t, current, vdd, start - QUIET_WINDOW_S, start - 0.02e-9)
    energy = measure.supply_energy(t, current, vdd, start - 0.02e-9, end, leak)
    charge = measure.input_charge(t, wave["i(v%s)" % event["pin"].lower()], start - 0.02e-9, end)
    result = {"charge_pc": charge * 1e12, "energy_pj": energy * 1e12}
    if event["out"]:
        out = wave["v(%s)" % event["out"].lower()]
        t_out, slew = measure.edge(t, out, vdd, event["out_rising"], start, th)
        level = measure.settled_level(t, out, vdd, end)
        if level != int(event["out_rising"]):
            raise MeasureError("%s did not settle after its edge" % event["out"])
        if event["out_rising"]:
            result["energy_pj"] -= load_pf * vdd * vdd
        result["delay_ns"] = (t_out - t_in) * 1e9
        result["slew_ns"] = slew * 1e9
    return result


def task_arc(setting, folder, key, side, slew):
    plan = make_plan(setting)
    cases = [accurate(plan.arc_case(key, side, slew, load), ARC_ACCURACY) for load in LOADS_PF]
    plan, waves = _run(setting, folder, cases)
    rows = []
    for case, wave, load in zip(cases, waves, LOADS_PF):
        _check_expected(plan, case, wave)
        rows.append([measure_event(plan, case, wave, event, load) | {"key": event["key"],
                     "out_rising": event["out_rising"]} for event in case.info["events"]])
    return rows


def task_pins(setting, folder, slew):
    plan = make_plan(setting)
    found = []
    for n, case in enumerate(plan.pin_cases(slew)):
        accurate(case, PIN_ACCURACY)
        plan, (wave,) = _run(setting, Path(folder, "case%d" % n), [case])
        _check_expected(plan, case, wave)
        for event in case.info["events"]:
            found.append(measure_event(plan, case, wave, event, 0.0) | {"key": event["key"],
                         "rising": event["rising"]})
    return found


def task_leakage(setting, folder, state):
    plan = make_plan(setting)
    case = accurate(plan.leakage_case(state), LEAKAGE_ACCURACY)
    plan, (wave,) = _run(setting, folder, [case])
    _check_expected(plan, case, wave)
    a, b = case.info["leak_window"]
    return measure.mean_power(wave["time"], supply_current(plan, wave), plan.vdd, a * 1e-9, b * 1e-9) * 1e12


def search(works, lo, hi, resolution=RESOLUTION_NS, seed=None, half_width=SEED_HALF_WIDTH_NS,
           widenings=WIDENINGS, floor=False):
    """Least x in [lo, hi] at which works(x) holds, within resolution, by bisection.

    Without a seed the bracket is the whole range, whose ends must fail and work. With a seed it
    starts at seed +- half_width; while an end has the wrong outcome the bracket moves past it
    and doubles, at most `widenings` times, and never beyond the range. The answer is always a
    point that worked, with a point that failed less than resolution below it, except that with
    floor set a cell that works at lo returns lo."""
    if not lo < hi:
        raise CharacterisationError("the search range %.4g..%.4g ns is empty" % (lo, hi))
    if seed is None:
        low, high = lo, hi
    else:
        low, high = max(lo, seed - half_width), min(hi, seed + half_width)
        if not low < high:
            raise CharacterisationError("the seed %.4g ns lies outside the range %.4g..%.4g ns" % (seed, lo, hi))
    width = high - low
    moves = 0
    low_failed = False
    while not works(high):
        if high >= hi:
            raise CharacterisationError("the cell fails even at %.4g ns" % hi)
        moves += 1
        if moves > widenings:
            raise WideningError("the answer lies above %.4g ns after %d widenings" % (high, widenings))
        width *= 2
        low, high, low_failed = high, min(hi, high + width), True
    while not low_failed and works(low):
        if low <= lo and floor:
            return lo
        if low <= lo:
            raise CharacterisationError("the cell still works at %.4g ns, the search range is too narrow" % lo)
        moves += 1
        if moves > widenings:
            raise WideningError("the answer lies below %.4g ns after %d widenings" % (low, widenings))
        width *= 2
        low, high = max(lo, low - width), low
    steps = 0
    while high - low > resolution * (1 + 1e-9):
        steps += 1
        if steps > BISECTION_STEPS:
            raise CharacterisationError("search did not converge")
        middle = (low + high) / 2
        if works(middle):
            high = middle
        else:
            low = middle
    return high


def predict(table, i, j):
    """Seed and half width for point (i, j) of a table from the points found before it.

    Rows are found in order, so a point has its left, upper and upper-left neighbours: their
    plane where all three exist, which lands within a few ps, else the step between the two
    before it in its row or column repeated, with a wider bracket. The kit's slew grid widens
    about as fast as the constraints bend, so a step per index point lands nearer than a line
    in the slew does. A point with one neighbour or none searches the whole range."""
    if i > 0 and j > 0:
        return table[i - 1][j] + table[i][j - 1] - table[i - 1][j - 1], SEED_HALF_WIDTH_NS
    if j > 1:
        return 2 * table[i][j - 1] - table[i][j - 2], EDGE_HALF_WIDTH_NS
    if i > 1:
        return 2 * table[i - 1][j] - table[i - 2][j], EDGE_HALF_WIDTH_NS
    return None, None


def search_sides(works, sides, lo, hi, seed=None, half_width=SEED_HALF_WIDTH_NS, order=None):
    """Least x at which the cell works in every side state: works(side, x).

    The bisection runs on one side state, the one that failed last, and the others are tried
    once at its answer. Where one fails there, its own boundary lies higher, so the search goes on
    upward from that answer on the failing side, with a bracket that widens from the answer and
    then, if need be, over the rest of the range. A side that works over the whole range stops at
    its low end and hands over in the same way. The answer lies within the resolution of the
    highest boundary of the side states, as a bisection of all of them together would, with about
    half the transients of a two-sided table."""
    order = list(range(len(sides))) if order is None else order
    critical = order[0]
    try:
        answer = search(lambda x: works(critical, x), lo, hi, seed=seed, half_width=half_width, floor=True)
    except WideningError:
        # the seed came from another side's boundary; this side's lies far from it
        answer = search(lambda x: works(critical, x), lo, hi, floor=True)
    for _ in range(len(sides)):
        failed = next((k for k in order if k != critical and not works(k, answer)), None)
        if failed is None and answer <= lo:
            raise CharacterisationError("the cell still works at %.4g ns, the search range is too narrow" % lo)
        if failed is None:
            return answer
        order.remove(failed)
        order.insert(0, failed)
        critical = failed
        start = answer
        step = half_width or SEED_HALF_WIDTH_NS
        try:
            answer = search(lambda x: works(critical, x), start, hi, seed=min(hi, start + step), half_width=step)
        except WideningError:
            answer = search(lambda x: works(critical, x), start, hi)
    raise CharacterisationError("the side states kept moving the answer up")


def _side_runner(setting, folder, make_case, sides, accuracy):
    """works(side, x): the cell ends as expected in that side state, each run in its own folder."""
    count = [0]

    def works(k, x):
        count[0] += 1
        case = accurate(make_case(sides[k], x), accuracy)
        plan, (wave,) = _run(setting, Path(folder, "run%02d" % count[0]), [case])
        try:
            _check_expected(plan, case, wave)
        except MeasureError:
            return False
        return True

    return works


def constraint_span(plan, con_slew, rel_slew):
    d = plan.drive(**{p: 0 for p in plan.inputs})
    reach = (d.full(con_slew) + d.full(rel_slew)) / 2
    return -(0.3 * plan.pace + 0.6 * reach), 0.6 * plan.pace + 0.6 * reach


def width_span(plan, slew):
    d = plan.drive(**{p: 0 for p in plan.inputs})
    return 0.005, 1.0 * plan.pace + 0.6 * d.full(slew)


def constraint_point(setting, folder, pin, related, kind, direction, sides, con_slew, rel_slew,
                     seed=None, half_width=SEED_HALF_WIDTH_NS, order=None, accuracy=SEARCH_ACCURACY):
    """The least working constraint at one pair of slews, without the margin."""
    plan = make_plan(setting)
    span = constraint_span(plan, con_slew, rel_slew)

    def make_case(side, x):
        return plan.constraint_case(pin, related, kind, direction, side, x, span, con_slew, rel_slew)

    return search_sides(_side_runner(setting, folder, make_case, sides, accuracy), sides, *span, seed=seed,
                        half_width=half_width, order=order)


def width_point(setting, folder, pin, direction, sides, slew, order=None, accuracy=SEARCH_ACCURACY):
    """The least working pulse width at one slew, without the margin, over the whole range:
    widths grow too fast with the slew for a neighbour to seed them."""
    plan = make_plan(setting)

    def make_case(side, x):
        return plan.width_case(pin, direction, side, x, slew)

    return search_sides(_side_runner(setting, folder, make_case, sides, accuracy), sides, *width_span(plan, slew),
                        order=order)


def task_constraint(setting, folder, pin, related, kind, direction, sides):
    """One constraint table on its grid, each point seeded from those before."""
    index_1, index_2 = constraint_grid(make_plan(setting), pin, related, kind)
    table = [[None] * len(index_2) for _ in index_1]
    order = list(range(len(sides)))
    for i, con_slew in enumerate(index_1):
        for j, rel_slew in enumerate(index_2):
            seed, half_width = predict(table, i, j)
            table[i][j] = constraint_point(setting, Path(folder, "%d_%d" % (i, j)), pin, related, kind,
                                           direction, sides, con_slew, rel_slew, seed, half_width, order)
    return [[value + MARGIN_NS for value in row] for row in table]


def task_width(setting, folder, pin, direction, sides):
    order = list(range(len(sides)))
    return [width_point(setting, Path(folder, "%d" % i), pin, direction, sides, slew, order) + MARGIN_NS
            for i, slew in enumerate(WIDTH_SLEWS_NS)]


def cell_width_um(cell, gds, lef):
    """Width from the LEF's SIZE, else from the GDS's prBoundary (189/4)."""
    lef = Path(lef)
    if lef.exists():
        found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.MULTILINE)
        if not found:
            raise CharacterisationError("%s gives no SIZE" % lef)
        width, height = float(found.group(1)), float(found.group(2))
    elif Path(gds).exists():
        import klayout.db as db
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(cell)
        if top is None:
            raise CharacterisationError("%s holds no cell %s" % (gds, cell))
        index = layout.find_layer(189, 4)
        if index is None:
            raise CharacterisationError("%s has no prBoundary" % gds)
        box = top.bbox_per_layer(index)
        width, height = box.width() * layout.dbu, box.height() * layout.dbu
    else:
        raise CharacterisationError("neither %s nor %s exists, so the area is unknown" % (lef, gds))
    if abs(height - ROW_HEIGHT_UM) > 1e-3:
        raise CharacterisationError("%s is %.3f um high, not %.2f" % (cell, height, ROW_HEIGHT_UM))
    return width


def characterise(settings, jobs):
    """All figures of each (cell, corner) setting, as nested dicts for the Liberty writer.

    Every setting shares one pool. The searches go in first because they are the longest tasks."""
    pending = {}
    scans = {}
    chosen = {}
    for setting in settings:
        check_description(setting)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for setting in settings:
            plan = make_plan(setting)
            base = Path(setting.work) / setting.corner / setting.cell
            name = (setting.cell, setting.corner)
            for pin, related, kind, groups in plan.constraints():
                for direction, sides in groups:
                    folder = base / "constraint" / ("%s_%s_%s_%s" % (pin, related, kind, direction))
                    pending[name + ("constraint", pin, related, kind, direction)] = pool.submit(
                        task_constraint, setting, folder, pin, related, kind, direction, sides)
            for pin, groups in plan.widths():
                for direction, sides in groups:
                    folder = base / "width" / ("%s_%s" % (pin, direction))
                    pending[name + ("width", pin, direction)] = pool.submit(
                        task_width, setting, folder, pin, direction, sides)
        for setting in settings:
            plan = make_plan(setting)
            base = Path(setting.work) / setting.corner / setting.cell
            name = (setting.cell, setting.corner)
            for key, related, out, _, _, _, _, sides in plan.arcs():
                for n, side in enumerate(sides):
                    folder = base / "arc" / key / ("side%d" % n) / ("slew%d" % SCAN_SLEW_INDEX)
                    scans[name + (key, n)] = pool.submit(task_arc, setting, folder, key, side,
                                                         SLEWS_NS[SCAN_SLEW_INDEX])
            for i, slew in enumerate(SLEWS_NS):
                pending[name + ("pins", i)] = pool.submit(task_pins, setting, base / "pins" / ("slew%d" % i), slew)
            for n, state in enumerate(plan.leakage_states()):
                pending[name + ("leak", n)] = pool.submit(task_leakage, setting, base / "leak" / ("state%d" % n),
                                                          state)
        failures = []
        for setting in settings:
            plan = make_plan(setting)
            name = (setting.cell, setting.corner)
            for key, related, out, _, _, _, _, sides in plan.arcs():
                try:
                    rows = [scans[name + (key, n)].result() for n in range(len(sides))]
                except FAILURES as error:
                    failures.append("%s/%s/%s scan: %s" % (setting.cell, setting.corner, key, error))
                    continue
                n = slowest_side(rows, key)
                chosen[name + (key,)] = n
                pending[name + ("arc", key, n, SCAN_SLEW_INDEX)] = scans[name + (key, n)]
                for i, slew in enumerate(SLEWS_NS):
                    if i != SCAN_SLEW_INDEX:
                        folder = Path(setting.work) / setting.corner / setting.cell / "arc" / key / ("side%d" % n) / ("slew%d" % i)
                        pending[name + ("arc", key, n, i)] = pool.submit(task_arc, setting, folder, key, sides[n], slew)
        results = {}
        for key, future in pending.items():
            try:
                results[key] = future.result()
            except FAILURES as error:
                failures.append("%s: %s" % ("/".join(map(str, key)), error))
    if failures:
        raise CharacterisationError("%d measurements failed:\n  %s" % (len(failures), "\n  ".join(failures)))
    return {(s.cell, s.corner): assemble(make_plan(s), results, (s.cell, s.corner), chosen) for s in settings}


def slowest_side(rows, key):
    """Index of the side state whose delays, summed over loads and edges, are greatest."""
    totals = [sum(e["delay_ns"] for events in side for e in events if e["key"] == key) for side in rows]
    return totals.index(measure.slowest(totals))


def assemble(plan, results, name, chosen):
    """Gather the figures of one cell at one corner, with each arc's tables from its slowest side."""
    figures = {"arcs": [], "pins": {}, "leakage": [], "constraints": [], "widths": []}
    passive = {}

    # delay arcs
    for key, related, out, edges, timing_type, sense, when, sides in plan.arcs():
        arc = {"key": key, "related": related, "out": out, "type": timing_type, "sense": sense,
               "when": when, "tables": {}}
        side = chosen[name + (key,)]
        for rising in edges:
            word = "rise" if rising else "fall"
            for quantity in ("delay_ns", "slew_ns", "energy_pj"):
                table = []
                for i in range(len(SLEWS_NS)):
                    row = []
                    for k in range(len(LOADS_PF)):
                        events = results[name + ("arc", key, side, i)][k]
                        row.append(measure.slowest([e[quantity] for e in events
                                                    if e["key"] == key and e["out_rising"] == rising]))
                    table.append(row)
                arc["tables"][(quantity, word)] = table
        figures["arcs"].append(arc)
        for i in range(len(SLEWS_NS)):
            for events in results[name + ("arc", key, side, i)]:
                for e in events:
                    if "delay_ns" not in e:
                        passive.setdefault((e["key"], False), {}).setdefault(i, []).append(e)

    # input edges that switch no output
    for i in range(len(SLEWS_NS)):
        for e in results[name + ("pins", i)]:
            passive.setdefault((e["key"], e["rising"]), {}).setdefault(i, []).append(e)
    for (key, rising), by_slew in passive.items():
        if sorted(by_slew) != list(range(len(SLEWS_NS))):
            raise CharacterisationError("%s lacks energy at some slews" % key)
        entry = figures["pins"].setdefault(key, {})
        entry[("energy", rising)] = [sum(e["energy_pj"] for e in by_slew[i]) / len(by_slew[i])
                                     for i in range(len(SLEWS_NS))]
        charges = [abs(e["charge_pc"]) for e in by_slew[CAPACITANCE_SLEW_INDEX]]
        entry[("capacitance", rising)] = sum(charges) / len(charges) / plan.vdd

    # leakage and constraints
    for n, state in enumerate(plan.leakage_states()):
        figures["leakage"].append((state, results[name + ("leak", n)]))
    for pin, related, kind, groups in plan.constraints():
        entry = {"pin": pin, "related": related, "type": kind, "tables": {},
                 "index": constraint_grid(plan, pin, related, kind)}
        for direction, sides in groups:
            entry["tables"][direction] = results[name + ("constraint", pin, related, kind, direction)]
        figures["constraints"].append(entry)
    for pin, groups in plan.widths():
        entry = {"pin": pin, "tables": {}}
        for direction, sides in groups:
            entry["tables"][direction] = results[name + ("width", pin, direction)]
        figures["widths"].append(entry)
    return figures


def usage(work):
    """ngspice runs, transients, processes started and CPU seconds under work, by (cell, corner)."""
    totals = {}
    for path in sorted(Path(work).glob("*/*/**/usage.txt")):
        corner, cell = path.relative_to(work).parts[:2]
        figures = {}
        for line in path.read_text().splitlines():
            words = line.split()
            try:
                name, value = words
                figures[name] = float(value)
            except ValueError:
                raise CharacterisationError("%s has an unparsed line: %r" % (path, line)) from None
        if sorted(figures) != ["cpu_s", "processes", "transients"]:
            raise CharacterisationError("%s lacks a figure" % path)
        entry = totals.setdefault((cell, corner), {"runs": 0, "transients": 0, "processes": 0, "cpu_s": 0.0})
        entry["runs"] += 1
        for name, value in figures.items():
            entry[name] += value
    return totals
