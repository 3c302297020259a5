"""Write the specify block of each cell's Verilog model from the typical Liberty."""
import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

BEGIN = "  // specify from Liberty: begin"
END = "  // specify from Liberty: end"


class SpecifyError(RuntimeError):
    pass


def _centre(group, name, templates=None):
    """Value at the middle index of each dimension (the fourth of seven, the second of two or three).

    Where templates gives the table's index values, the entry nearest the middle of each index's
    span is taken instead, so that a constraint table with an extra slew point keeps its slew."""
    tables = group.get_groups(name)
    if not tables:
        return None
    values = tables[0].get_array("values")
    if values.ndim == 2 and values.shape[0] == 1:
        values = values[0]
    indices = (templates or {}).get(str(tables[0].args[0]).strip('"')) if tables[0].args else None
    if indices and len(indices) == max(values.ndim, 1):
        if tuple(len(index) for index in indices) != values.shape:
            raise SpecifyError("a %s table of shape %s does not fit its template" % (name, values.shape))
        # a tie goes to the later entry, as the middle position of an even index does
        middle = tuple(min(range(len(index)), key=lambda k: (abs(index[k] - (index[0] + index[-1]) / 2), -k))
                       for index in indices)
        return float(values[middle])
    if values.ndim == 1:
        return float(values[values.size // 2])
    return float(values[values.shape[0] // 2, values.shape[1] // 2])


def templates_of(library):
    """Template name -> its index values, for every lu_table_template of a library."""
    found = {}
    for template in library.get_groups("lu_table_template"):
        indices = []
        for key in ("index_1", "index_2", "index_3"):
            if template[key] is not None:
                indices.append([float(v) for v in template.get_array(key).ravel()])
        found[str(template.args[0]).strip('"')] = indices
    return found


def _when(timing):
    when = timing["when"]
    return str(when).strip('"') if when is not None else None


def _verilog_condition(when):
    return when.replace("&", " && ").replace("|", " || ")


def _event(edge, pin, when=None):
    text = "%s %s" % (edge, pin)
    if when:
        text += " &&& %s" % ("(%s)" % _verilog_condition(when) if not re.fullmatch(r"!?\w+", when) else when.replace("!", "~"))
    return text


PAIRS = {"setup": ("hold", "setuphold"), "recovery": ("removal", "recrem")}


def specify_lines(cell, templates=None):
    """Specify entries for one Liberty cell group, in ns.

    A setup and a hold (or a recovery and a removal) against the same clock edge become one
    $setuphold ($recrem), because only those forms accept the negative limits that our tables hold.
    templates (from templates_of) places each constraint at the middle of its table's slew span."""
    paths, checks = [], []
    limits = {}
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            kind = str(timing["timing_type"]).strip('"')
            when = _when(timing)
            if kind in ("rising_edge", "clear", "preset", "falling_edge", "combinational"):
                rise, fall = _centre(timing, "cell_rise"), _centre(timing, "cell_fall")
                values = [v for v in (rise, fall) if v is not None]
                if not values:
                    raise SpecifyError("%s -> %s has no delay table" % (related, name))
                delay = "(%.4f, %.4f)" % (rise, fall) if len(values) == 2 else "%.4f" % values[0]
                condition = "if (%s) " % _verilog_condition(when).replace("!", "~") if when else ""
                if kind == "combinational":
                    paths.append("    %s(%s => %s) = %s;" % (condition, related, name, delay))
                    continue
                edge = "negedge" if kind == "falling_edge" else "posedge"
                paths.append("    %s(%s %s => (%s : %s)) = %s;" % (condition, edge, related, name, related, delay))
            elif kind in ("setup_rising", "hold_rising", "hold_falling", "setup_falling",
                          "recovery_rising", "removal_rising"):
                check, clock_edge = kind.split("_")
                clock = _event("posedge" if clock_edge == "rising" else "negedge", related, when)
                for direction, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    value = _centre(timing, direction, templates)
                    if value is not None:
                        limits[(clock, "%s %s" % (edge, name), check)] = value
            elif kind == "min_pulse_width":
                for direction, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    value = _centre(timing, direction)
                    if value is not None:
                        checks.append("    $width(%s %s, %.4f);" % (edge, name, value))
            else:
                raise SpecifyError("timing type %s of %s is not written" % (kind, name))

    for (clock, data, check), value in sorted(limits.items()):
        if check in PAIRS:
            partner, joint = PAIRS[check]
            if (clock, data, partner) in limits:
                # $setuphold takes the clock first, $recrem the asynchronous control first.
                first, second = (clock, data) if joint == "setuphold" else (data, clock)
                checks.append("    $%s(%s, %s, %.4f, %.4f);" % (joint, first, second, value,
                                                             limits[(clock, data, partner)]))
                continue
        elif any(check == other for other, _ in PAIRS.values()) and any(
                (clock, data, first) in limits for first, (second, _) in PAIRS.items() if second == check):
            continue
        if value < 0:
            # A lone $setup or $hold takes no negative limit, and a negative one never fires.
            checks.append("    // %s of %s against %s is %.4f in Liberty, which a lone $%s cannot hold"
                          % (check, data, clock, value, check))
            continue
        if check in ("setup", "recovery"):
            checks.append("    $%s(%s, %s, %.4f);" % (check, data, clock, value))
        else:
            checks.append("    $%s(%s, %s, %.4f);" % (check, clock, data, value))
    return paths + checks


def block(cell, source, templates=None):
    return [BEGIN, "  // generated by python3 -m tessel.specify from %s; do not edit" % source,
            "  specify"] + specify_lines(cell, templates) + ["  endspecify", END]


def replace_block(text, lines):
    new = "\n".join(lines) + "\n"
    if BEGIN in text or END in text:
        start, end = text.find(BEGIN), text.find(END)
        if start < 0 or end < start:
            raise SpecifyError("the specify markers are broken")
        stop = text.index("\n", end) + 1
        return text[:start] + new + text[stop:]
    position = text.rfind("endmodule")
    if position < 0:
        raise SpecifyError("no endmodule")
    return text[:position] + new + text[position:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tessel.specify", description=__doc__)
    parser.add_argument("--lib", default="lib/tessel_typ_1p20V_25C.lib")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        library = parse_liberty(Path(args.lib).read_text())
        for name in args.cells:
            cells = [c for c in library.get_groups("cell") if str(c.args[0]).strip('"') == name]
            if len(cells) != 1:
                raise SpecifyError("%s holds no cell %s" % (args.lib, name))
            model = Path("cells", name, name + ".v")
            model.write_text(replace_block(model.read_text(), block(cells[0], Path(args.lib).name, templates_of(library))))
            print(model)
    except (OSError, SpecifyError) as error:
        print("specify failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
