"""The base of every cell's stimulus plan, and the loader of cells/CELL/CELL_char.py."""
import importlib.util
import re
from pathlib import Path

from .stimulus import Drive

QUIET_NS = 0.4
LEAKAGE_SETTLE_NS = 3000.0
LEAKAGE_WINDOW_NS = 500.0
STATE_NAMES = {"IQ", "IQN"}
RAILS = ("VDD", "VSS")
SUPPLY_LEVELS = ("vdd",)


class DescriptionError(RuntimeError):
    pass


class Plan:
    """Times scale with pace, which is longer at the slow corner.

    A cell's plan names its inputs, outputs, clocks, function and ff group, and gives arcs(),
    arc_case(), pin_cases(), leakage_states(), leakage_case(), constraints(), constraint_case(),
    widths(), width_case() and passive, the Liberty groups of input edges that switch no output.

    A cell with supply ports beyond VDD and VSS names them in supplies, each with its level. Every
    supply has a source of its own at the corner's vdd, VDD included, and the current of each counts
    in leakage and energy. power is the pg pin that powers the signal pins. A header names its
    switched rail in switched, with the Liberty switch_function and pg_function of that pg pin.

    constraint_grid gives a constraint its own constrained and related slews in place of the kit's
    grid, keyed by (pin, related, timing type). between_points adds slew pairs to those that the
    between-points check chooses, keyed by (pin, related, timing type, direction), then by corner."""
    constraint_when = {}
    constraint_grid = {}
    between_points = {}
    supplies = {}
    power = "VDD"
    switched = {}
    switch_cell_type = "coarse_grain"

    def __init__(self, vdd, thresholds, pace):
        self.vdd = vdd
        self.thresholds = thresholds
        self.pace = pace

    def drive(self, **levels):
        return Drive(self.vdd, self.thresholds, levels)

    def step_ps(self, load_pf):
        """Print step that resolves the output edge: about an eighth of its expected slew."""
        return min(25.0, max(5.0, (20.0 + 4000.0 * load_pf) / 8))

    def settle(self, load_pf):
        return self.pace * (0.8 + 12.0 * load_pf)

    def supply_voltages(self):
        """Each supply beyond VDD and VSS and its voltage at this corner."""
        levels = {}
        for name, level in dict(self.supplies).items():
            if level not in SUPPLY_LEVELS:
                raise DescriptionError("%s's supply %s is at %r; only %s is served"
                                       % (self.cell, name, level, " or ".join(SUPPLY_LEVELS)))
            levels[name] = self.vdd
        return levels

    def switch_pins(self):
        """Inputs that a switched supply's switch_function names."""
        return set().union(*[_names(entry["switch_function"]) for entry in self.switched.values()])

    def _leakage(self, d, t, expect):
        """Hold the state long enough for the slow tail of the supply current to settle."""
        end = t + LEAKAGE_SETTLE_NS
        case = d.case({pin: 0.0 for pin in expect}, end, 1000.0,
                      {"leak_window": (end - LEAKAGE_WINDOW_NS, end), "expect": expect})
        case.gear = True
        return case

    def event(self, d, pin, t50, slew, load_pf, out=None, out_rising=None, key=None):
        """Apply one measured edge and return its record and the time when the cell has settled."""
        full = d.full(slew)
        rising = d.level[pin] == 0
        d.edge(pin, t50, slew)
        end = t50 + full / 2 + self.settle(load_pf)
        record = {"pin": pin, "rising": rising, "t50": t50, "start": t50 - full / 2,
                  "end": end, "out": out, "out_rising": out_rising, "key": key}
        return record, end


def _names(expression):
    return set(re.findall(r"[A-Za-z_]\w*", expression or "")) - STATE_NAMES


def _validate_supplies(plan, ports):
    supplies = dict(plan.supplies)
    switched = {pin: dict(entry) for pin, entry in dict(plan.switched).items()}
    plan.supply_voltages()
    for name in supplies:
        if name in RAILS:
            raise DescriptionError("%s names %s as a supply; VDD and VSS always have one" % (plan.cell, name))
        if name not in ports:
            raise DescriptionError("%s's description names supply %s, which the cell lacks" % (plan.cell, name))
    powers = {"VDD"} | set(supplies)
    if plan.power not in powers:
        raise DescriptionError("%s's signal pins are powered from %s, which is no supply" % (plan.cell, plan.power))
    for pin, entry in switched.items():
        if pin not in powers or pin == plan.power:
            raise DescriptionError("%s switches %s, which is no supply apart from the one that powers its pins"
                                   % (plan.cell, pin))
        if sorted(entry) != ["pg_function", "switch_function"]:
            raise DescriptionError("%s's switched %s needs exactly switch_function and pg_function" % (plan.cell, pin))
        if entry["pg_function"] not in powers - set(switched):
            raise DescriptionError("%s's switched %s takes its power from %s, which is no unswitched supply"
                                   % (plan.cell, pin, entry["pg_function"]))
        names = _names(entry["switch_function"])
        if not isinstance(entry["switch_function"], str) or not names:
            raise DescriptionError("%s's switched %s has no switch_function" % (plan.cell, pin))
        for name in sorted(names):
            if name not in plan.inputs:
                raise DescriptionError("%s's switch_function of %s names %s, which is no input"
                                       % (plan.cell, pin, name))
    return set(supplies)


def validate(plan, ports):
    """Refuse a description that names a pin the cell lacks or leaves a group out."""
    try:
        supplies = _validate_supplies(plan, ports)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise DescriptionError("%s's supplies are garbled: %s" % (plan.cell, error)) from None
    signals = set(ports) - set(RAILS) - supplies
    used = {}

    def use(where, names):
        for name in names:
            used.setdefault(name, where)

    try:
        use("inputs", plan.inputs)
        use("outputs", plan.outputs)
        use("clocks", plan.clocks)
        for out, function in plan.function.items():
            use("function", [out] + sorted(_names(function)))
        for expression in plan.ff.values():
            use("ff", _names(expression))
        for key, related, out, edges, kind, sense, when, sides in plan.arcs():
            use("arc %s" % key, [related, out] + sorted(_names(when)))
        for pin, related, kind, groups in plan.constraints():
            use("constraint %s" % kind, [pin, related])
        for pin, groups in plan.widths():
            use("width", [pin])
        for state in plan.leakage_states():
            use("leakage state", state)
        for owner, when, _, _ in plan.passive:
            use("passive", [owner] + sorted(_names(when)))
        for (pin, related), when in plan.constraint_when.items():
            use("constraint when", [pin, related] + sorted(_names(when)))
    except (AttributeError, TypeError, ValueError) as error:
        raise DescriptionError("%s's description is incomplete: %s" % (plan.cell, error)) from None
    for name, where in sorted(used.items()):
        if name not in signals:
            raise DescriptionError("%s's description names %s (in %s), which the cell lacks"
                                   % (plan.cell, name, where))
    for pin in sorted(signals):
        if pin not in plan.inputs and pin not in plan.outputs:
            raise DescriptionError("%s's description gives %s no direction and names it no supply" % (plan.cell, pin))


def description_path(cell, cells_dir="cells"):
    return Path(cells_dir) / cell / ("%s_char.py" % cell)


def load(cell, cells_dir="cells"):
    """The plan class of a cell, from its folder."""
    path = description_path(cell, cells_dir)
    if not path.exists():
        raise DescriptionError("%s has no characterisation description (%s)" % (cell, path))
    spec = importlib.util.spec_from_file_location("tessel_char_%s" % cell, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise DescriptionError("%s does not load: %s: %s" % (path, type(error).__name__, error)) from None
    found = getattr(module, "PLAN", None)
    if not isinstance(found, type) or not issubclass(found, Plan):
        raise DescriptionError("%s gives no PLAN class built on tessel.characterise.plan.Plan" % path)
    if getattr(found, "cell", None) != cell:
        raise DescriptionError("%s describes %s, not %s" % (path, getattr(found, "cell", None), cell))
    return found
