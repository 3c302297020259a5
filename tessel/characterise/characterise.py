"""Run every measurement of the cells at one corner through a pool of ngspice runs."""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import measure, simulate
from .cells import PLANS
from .measure import MeasureError
from .simulate import CORNERS, SimulationError

SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT_SLEWS_NS = [0.0186, 2.5074]
WIDTH_SLEWS_NS = [0.0186, 0.6408, 2.5074]
SCAN_SLEW_INDEX = 3
CAPACITANCE_SLEW_INDEX = 2
PACE_NS = {"typ_1p20V_25C": 1.0, "slow_1p08V_125C": 1.6}
RESOLUTION_NS = 0.002
MARGIN_NS = 0.002
ROW_HEIGHT_UM = 7.56
QUIET_WINDOW_S = 0.3e-9


class CharacterisationError(RuntimeError):
    pass


def make_plan(cell, corner_name, thresholds):
    corner = CORNERS[corner_name]
    return PLANS[cell](corner.vdd, thresholds, PACE_NS[corner_name])


def _run(setting, folder, cases):
    cell, corner_name, netlist, thresholds = setting
    corner = CORNERS[corner_name]
    plan = make_plan(cell, corner_name, thresholds)
    ports = simulate.subcircuit_ports(netlist, cell)
    return plan, simulate.run(folder, netlist, cell, ports, corner, cases, plan.outputs)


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
    leak = measure.mean_power(t, wave["i(vvdd)"], vdd, start - QUIET_WINDOW_S, start - 0.02e-9)
    energy = measure.supply_energy(t, wave["i(vvdd)"], vdd, start - 0.02e-9, end, leak)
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
    plan = make_plan(setting[0], setting[1], setting[3])
    cases = [plan.arc_case(key, side, slew, load) for load in LOADS_PF]
    plan, waves = _run(setting, folder, cases)
    rows = []
    for case, wave, load in zip(cases, waves, LOADS_PF):
        _check_expected(plan, case, wave)
        rows.append([measure_event(plan, case, wave, event, load) | {"key": event["key"],
                     "out_rising": event["out_rising"]} for event in case.info["events"]])
    return rows


def task_pins(setting, folder, slew):
    plan = make_plan(setting[0], setting[1], setting[3])
    found = []
    for n, case in enumerate(plan.pin_cases(slew)):
        plan, (wave,) = _run(setting, Path(folder, "case%d" % n), [case])
        _check_expected(plan, case, wave)
        for event in case.info["events"]:
            found.append(measure_event(plan, case, wave, event, 0.0) | {"key": event["key"],
                         "rising": event["rising"]})
    return found


def task_leakage(setting, folder, state):
    plan = make_plan(setting[0], setting[1], setting[3])
    case = plan.leakage_case(state)
    plan, (wave,) = _run(setting, folder, [case])
    _check_expected(plan, case, wave)
    a, b = case.info["leak_window"]
    return measure.mean_power(wave["time"], wave["i(vvdd)"], plan.vdd, a * 1e-9, b * 1e-9) * 1e12


def search(works, lo, hi, resolution=RESOLUTION_NS):
    """Least x at which works(x) holds, by bisection; the ends of the range must fail and pass."""
    if not works(hi):
        raise CharacterisationError("the cell fails even at %.4g ns" % hi)
    if works(lo):
        raise CharacterisationError("the cell still works at %.4g ns, the search range is too narrow" % lo)
    steps = 0
    while hi - lo > resolution:
        steps += 1
        if steps > 64:
            raise CharacterisationError("search did not converge")
        middle = (lo + hi) / 2
        if works(middle):
            hi = middle
        else:
            lo = middle
    return hi


def _works(setting, folder, cases):
    plan, waves = _run(setting, folder, cases)
    for case, wave in zip(cases, waves):
        try:
            _check_expected(plan, case, wave)
        except MeasureError:
            return False
    return True


def task_constraint(setting, folder, pin, related, kind, direction, sides, con_slew, rel_slew):
    plan = make_plan(setting[0], setting[1], setting[3])
    d = plan.drive(**{p: 0 for p in plan.inputs})
    reach = (d.full(con_slew) + d.full(rel_slew)) / 2
    span = (-(0.3 * plan.pace + 0.6 * reach), 0.6 * plan.pace + 0.6 * reach)
    count = [0]

    def works(x):
        count[0] += 1
        cases = [plan.constraint_case(pin, related, kind, direction, side, x, span, con_slew, rel_slew)
                 for side in sides]
        return _works(setting, Path(folder, "step%02d" % count[0]), cases)

    return search(works, *span) + MARGIN_NS


def task_width(setting, folder, pin, direction, sides, slew):
    plan = make_plan(setting[0], setting[1], setting[3])
    d = plan.drive(**{p: 0 for p in plan.inputs})
    span = (0.005, 1.0 * plan.pace + 0.6 * d.full(slew))
    count = [0]

    def works(x):
        count[0] += 1
        cases = [plan.width_case(pin, direction, side, x, slew) for side in sides]
        return _works(setting, Path(folder, "step%02d" % count[0]), cases)

    return search(works, *span) + MARGIN_NS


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


def characterise(cells, corner_name, netlists, thresholds, work, jobs):
    """All figures of the cells at one corner, as nested dicts for the Liberty writer."""
    work = Path(work) / corner_name
    pending = {}
    scans = {}
    chosen = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for cell in cells:
            setting = (cell, corner_name, str(netlists[cell]), thresholds)
            plan = make_plan(cell, corner_name, thresholds)
            base = work / cell
            for key, related, out, _, _, _, _, sides in plan.arcs():
                for n, side in enumerate(sides):
                    folder = base / "arc" / key / ("side%d" % n) / ("slew%d" % SCAN_SLEW_INDEX)
                    scans[(cell, key, n)] = pool.submit(task_arc, setting, folder, key, side, SLEWS_NS[SCAN_SLEW_INDEX])
            for i, slew in enumerate(SLEWS_NS):
                pending[(cell, "pins", i)] = pool.submit(task_pins, setting, base / "pins" / ("slew%d" % i), slew)
            for n, state in enumerate(plan.leakage_states()):
                pending[(cell, "leak", n)] = pool.submit(task_leakage, setting, base / "leak" / ("state%d" % n), state)
            for pin, related, kind, groups in plan.constraints():
                for direction, sides in groups:
                    for i, con in enumerate(CONSTRAINT_SLEWS_NS):
                        for j, rel in enumerate(CONSTRAINT_SLEWS_NS):
                            folder = base / "constraint" / ("%s_%s_%s_%s" % (pin, related, kind, direction)) / ("%d_%d" % (i, j))
                            pending[(cell, "constraint", pin, related, kind, direction, i, j)] = pool.submit(
                                task_constraint, setting, folder, pin, related, kind, direction, sides, con, rel)
            for pin, groups in plan.widths():
                for direction, sides in groups:
                    for i, slew in enumerate(WIDTH_SLEWS_NS):
                        folder = base / "width" / ("%s_%s" % (pin, direction)) / ("%d" % i)
                        pending[(cell, "width", pin, direction, i)] = pool.submit(
                            task_width, setting, folder, pin, direction, sides, slew)
        failures = []
        for cell in cells:
            setting = (cell, corner_name, str(netlists[cell]), thresholds)
            plan = make_plan(cell, corner_name, thresholds)
            for key, related, out, _, _, _, _, sides in plan.arcs():
                try:
                    rows = [scans[(cell, key, n)].result() for n in range(len(sides))]
                except (SimulationError, MeasureError, CharacterisationError, ValueError) as error:
                    failures.append("%s/%s scan: %s" % (cell, key, error))
                    continue
                n = slowest_side(rows, key)
                chosen[(cell, key)] = n
                pending[(cell, "arc", key, n, SCAN_SLEW_INDEX)] = scans[(cell, key, n)]
                for i, slew in enumerate(SLEWS_NS):
                    if i != SCAN_SLEW_INDEX:
                        folder = work / cell / "arc" / key / ("side%d" % n) / ("slew%d" % i)
                        pending[(cell, "arc", key, n, i)] = pool.submit(task_arc, setting, folder, key, sides[n], slew)
        results = {}
        for key, future in pending.items():
            try:
                results[key] = future.result()
            except (SimulationError, MeasureError, CharacterisationError, ValueError) as error:
                failures.append("%s: %s" % ("/".join(map(str, key)), error))
    if failures:
        raise CharacterisationError("%d measurements failed:\n  %s" % (len(failures), "\n  ".join(failures)))
    return {cell: assemble(make_plan(cell, corner_name, thresholds), results, cell, chosen) for cell in cells}


def slowest_side(rows, key):
    """Index of the side state whose delays, summed over loads and edges, are greatest."""
    totals = [sum(e["delay_ns"] for events in side for e in events if e["key"] == key) for side in rows]
    return totals.index(measure.slowest(totals))


def assemble(plan, results, cell, chosen):
    """Gather the figures of one cell, with each arc's tables from its slowest side state."""
    figures = {"arcs": [], "pins": {}, "leakage": [], "constraints": [], "widths": []}
    passive = {}

    # delay arcs
    for key, related, out, edges, timing_type, sense, when, sides in plan.arcs():
        arc = {"key": key, "related": related, "out": out, "type": timing_type, "sense": sense,
               "when": when, "tables": {}}
        for rising in edges:
            word = "rise" if rising else "fall"
            for quantity in ("delay_ns", "slew_ns", "energy_pj"):
                table = []
                for i in range(len(SLEWS_NS)):
                    row = []
                    for k in range(len(LOADS_PF)):
                        events = results[(cell, "arc", key, chosen[(cell, key)], i)][k]
                        row.append(measure.slowest([e[quantity] for e in events
                                                    if e["key"] == key and e["out_rising"] == rising]))
                    table.append(row)
                arc["tables"][(quantity, word)] = table
        figures["arcs"].append(arc)
        for n in [chosen[(cell, key)]]:
            for i in range(len(SLEWS_NS)):
                for events in results[(cell, "arc", key, n, i)]:
                    for e in events:
                        if "delay_ns" not in e:
                            passive.setdefault((e["key"], False), {}).setdefault(i, []).append(e)

    # input edges that switch no output
    for i in range(len(SLEWS_NS)):
        for e in results[(cell, "pins", i)]:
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
        figures["leakage"].append((state, results[(cell, "leak", n)]))
    for pin, related, kind, groups in plan.constraints():
        entry = {"pin": pin, "related": related, "type": kind, "tables": {}}
        for direction, sides in groups:
            entry["tables"][direction] = [[results[(cell, "constraint", pin, related, kind, direction, i, j)]
                                           for j in range(len(CONSTRAINT_SLEWS_NS))]
                                          for i in range(len(CONSTRAINT_SLEWS_NS))]
        figures["constraints"].append(entry)
    for pin, groups in plan.widths():
        entry = {"pin": pin, "tables": {}}
        for direction, sides in groups:
            entry["tables"][direction] = [results[(cell, "width", pin, direction, i)]
                                          for i in range(len(WIDTH_SLEWS_NS))]
        figures["widths"].append(entry)
    return figures
