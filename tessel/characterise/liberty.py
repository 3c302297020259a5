"""The kit's library header, read with liberty-parser, and our Liberty text."""
import os
from pathlib import Path

from liberty.parser import parse_liberty

from .characterise import CONSTRAINT_SLEWS_NS, LOADS_PF, ROW_HEIGHT_UM, SLEWS_NS, WIDTH_SLEWS_NS
from .simulate import CORNERS

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
         "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm"}
MAX_CAPACITANCE_PF = 0.3


class HeaderError(RuntimeError):
    pass


def kit_header(corner, pdk_root=None):
    """Units and thresholds of the kit's library at the corner; our writer scales to those units."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / KIT_LIBERTY.format(corner=corner)
    if not path.exists():
        raise HeaderError("%s is missing" % path)
    text = path.read_text()
    end = text.find("\n  cell (")
    if end < 0:
        raise HeaderError("%s has no cell, so its header has no end" % path)
    return read_header(text[:end] + "\n}\n", path)


def read_header(text, source="header"):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError("%s does not parse: %s" % (source, error)) from None

    def number(name):
        value = library[name]
        if value is None:
            raise HeaderError("%s lacks %s" % (source, name))
        return float(value)

    def pair(kind):
        rise, fall = number(kind + "_rise"), number(kind + "_fall")
        if rise != fall:
            raise HeaderError("%s gives %s unequal for rise and fall" % (source, kind))
        return rise / 100.0

    header = {
        "input": pair("input_threshold_pct"),
        "output": pair("output_threshold_pct"),
        "slew_lower": pair("slew_lower_threshold_pct"),
        "slew_upper": pair("slew_upper_threshold_pct"),
        "slew_derate": number("slew_derate_from_library"),
        "nom_process": number("nom_process"),
    }
    if not 0 < header["slew_lower"] < header["output"] < header["slew_upper"] < 1:
        raise HeaderError("%s has slew thresholds out of order" % source)
    for name, unit in UNITS.items():
        value = library[name]
        if value is None or str(value).strip('"').lower() != unit.lower():
            raise HeaderError("%s gives %s as %s, the writer needs %s" % (source, name, value, unit))
    load = library.get_attributes("capacitive_load_unit")
    if not load or [str(x).lower() for x in load[0]] != ["1", "pf"]:
        raise HeaderError("%s gives capacitive_load_unit %s, the writer needs (1,pf)" % (source, load))
    return header


def _numbers(values):
    return ", ".join("%.6g" % v for v in values)


def _table(lines, indent, name, template, rows, index_1, index_2=None):
    pad = " " * indent
    lines.append("%s%s (%s) {" % (pad, name, template))
    lines.append('%s  index_1 ("%s");' % (pad, _numbers(index_1)))
    if index_2 is not None:
        lines.append('%s  index_2 ("%s");' % (pad, _numbers(index_2)))
        body = ", \\\n".join('%s    "%s"' % (pad, _numbers(row)) for row in rows)
    else:
        body = '%s    "%s"' % (pad, _numbers(rows))
    lines.append("%s  values ( \\\n%s \\\n%s  );" % (pad, body, pad))
    lines.append("%s}" % pad)


def _zero(lines, indent, name):
    pad = " " * indent
    lines.append('%s%s (scalar) {' % (pad, name))
    lines.append('%s  values ("0");' % pad)
    lines.append("%s}" % pad)


def _condition(when):
    """sdf_cond of a when that is one pin or its complement."""
    if when.startswith("!"):
        return "%s == 1'b0" % when[1:]
    return "%s == 1'b1" % when


def _state_when(state):
    return "&".join(("" if level else "!") + pin for pin, level in state.items())


def grid_of(entry):
    """A constraint entry's constrained and related slews; figures without them are on the kit's grid."""
    index_1, index_2 = entry.get("index", (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
    return tuple(index_1), tuple(index_2)


def constraint_templates(cells, figures):
    """A template name for each constraint grid, the kit's grid first and always."""
    kit = (tuple(CONSTRAINT_SLEWS_NS), tuple(CONSTRAINT_SLEWS_NS))
    names = {kit: "constraint_template_%dx%d" % (len(kit[0]), len(kit[1]))}
    for cell in cells:
        for entry in figures[cell]["constraints"]:
            grid = grid_of(entry)
            if grid in names:
                continue
            name = "constraint_template_%dx%d" % (len(grid[0]), len(grid[1]))
            taken = set(names.values())
            count = 2
            while name in taken:
                name = "constraint_template_%dx%d_%d" % (len(grid[0]), len(grid[1]), count)
                count += 1
            names[grid] = name
    return names


def write_library(corner_name, header, cells, plans, figures, widths, generator):
    corner = CORNERS[corner_name]
    templates = constraint_templates(cells, figures)
    name = "tessel_%s" % corner_name
    lines = ["/* %s: generated by %s; do not edit */" % (name, generator),
             "library (%s) {" % name,
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);"]
    for unit, value in UNITS.items():
        lines.append('  %s : "%s";' % (unit, value))
    lines += [
        "  input_threshold_pct_rise : %g;" % (header["input"] * 100),
        "  input_threshold_pct_fall : %g;" % (header["input"] * 100),
        "  output_threshold_pct_rise : %g;" % (header["output"] * 100),
        "  output_threshold_pct_fall : %g;" % (header["output"] * 100),
        "  slew_lower_threshold_pct_rise : %g;" % (header["slew_lower"] * 100),
        "  slew_lower_threshold_pct_fall : %g;" % (header["slew_lower"] * 100),
        "  slew_upper_threshold_pct_rise : %g;" % (header["slew_upper"] * 100),
        "  slew_upper_threshold_pct_fall : %g;" % (header["slew_upper"] * 100),
        "  slew_derate_from_library : %g;" % header["slew_derate"],
        "  nom_process : %g;" % header["nom_process"],
        "  nom_temperature : %g;" % corner.temp,
        "  nom_voltage : %g;" % corner.vdd,
        "  default_max_transition : %g;" % SLEWS_NS[-1],
        "  voltage_map (VDD, %g);" % corner.vdd,
        "  voltage_map (VSS, 0);",
    ]
    supplies = sorted({name for cell in cells for name in plans[cell].supply_voltages()})
    lines += ["  voltage_map (%s, %g);" % (name, corner.vdd) for name in supplies]
    lines += [
        "  operating_conditions (%s) {" % name,
        "    process : %g;" % header["nom_process"],
        "    temperature : %g;" % corner.temp,
        "    voltage : %g;" % corner.vdd,
        "  }",
        "  default_operating_conditions : %s;" % name,
        "  lu_table_template (delay_template_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("%s");' % _numbers(SLEWS_NS),
        '    index_2 ("%s");' % _numbers(LOADS_PF),
        "  }",
        "  power_lut_template (energy_template_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        '    index_1 ("%s");' % _numbers(SLEWS_NS),
        '    index_2 ("%s");' % _numbers(LOADS_PF),
        "  }",
        "  power_lut_template (passive_energy_template_7) {",
        "    variable_1 : input_transition_time;",
        '    index_1 ("%s");' % _numbers(SLEWS_NS),
        "  }",
    ]
    for (index_1, index_2), template in templates.items():
        lines += [
            "  lu_table_template (%s) {" % template,
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            '    index_1 ("%s");' % _numbers(index_1),
            '    index_2 ("%s");' % _numbers(index_2),
            "  }",
        ]
    lines += [
        "  lu_table_template (width_template_3) {",
        "    variable_1 : constrained_pin_transition;",
        '    index_1 ("%s");' % _numbers(WIDTH_SLEWS_NS),
        "  }",
    ]
    for cell in cells:
        lines += cell_text(cell, plans[cell], figures[cell], widths[cell], templates)
    lines += ["}", ""]
    return "\n".join(lines)


def pg_pins(plan):
    """pg_pin groups: the unswitched supplies, then the switched ones, then VSS."""
    lines = []
    powers = ["VDD"] + list(plan.supplies)
    for name in [p for p in powers if p not in plan.switched] + [p for p in powers if p in plan.switched]:
        lines += ["    pg_pin (%s) {" % name, "      voltage_name : %s;" % name]
        if name in plan.switched:
            entry = plan.switched[name]
            lines += ["      pg_type : internal_power;", "      direction : output;",
                      '      switch_function : "%s";' % entry["switch_function"],
                      '      pg_function : "%s";' % entry["pg_function"]]
        else:
            lines.append("      pg_type : primary_power;")
        lines.append("    }")
    return lines + ["    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]


def cell_text(cell, plan, figures, width, templates):
    lines = ["  cell (%s) {" % cell, "    area : %.4f;" % (width * ROW_HEIGHT_UM)]
    if plan.switched:
        lines.append("    switch_cell_type : %s;" % plan.switch_cell_type)
    leakage = figures["leakage"]
    lines.append("    cell_leakage_power : %.6g;" % (sum(v for _, v in leakage) / len(leakage)))
    for state, value in leakage:
        lines += ["    leakage_power () {", "      value : %.6g;" % value,
                  '      when : "%s";' % _state_when(state), '      related_pg_pin : "%s";' % plan.power, "    }"]
    lines += pg_pins(plan)
    if plan.ff:
        lines.append("    ff (IQ, IQN) {")
        for key, value in plan.ff.items():
            lines.append('      %s : "%s";' % (key, value))
        lines.append("    }")
    related = ['      related_power_pin : "%s";' % plan.power, '      related_ground_pin : "VSS";']

    # outputs
    for out in plan.outputs:
        lines += ["    pin (%s) {" % out, "      direction : output;",
                  '      function : "%s";' % plan.function[out]] + related + [
                  "      max_capacitance : %g;" % MAX_CAPACITANCE_PF]
        for arc in figures["arcs"]:
            if arc["out"] != out:
                continue
            lines += ["      timing () {", '        related_pin : "%s";' % arc["related"],
                      "        timing_sense : %s;" % arc["sense"], "        timing_type : %s;" % arc["type"]]
            if arc["when"]:
                lines += ['        when : "%s";' % arc["when"], '        sdf_cond : "%s";' % _condition(arc["when"])]
            for word in ("rise", "fall"):
                if ("delay_ns", word) in arc["tables"]:
                    _table(lines, 8, "cell_" + word, "delay_template_7x7", arc["tables"][("delay_ns", word)],
                           SLEWS_NS, LOADS_PF)
                    _table(lines, 8, word + "_transition", "delay_template_7x7", arc["tables"][("slew_ns", word)],
                           SLEWS_NS, LOADS_PF)
            lines.append("      }")
        for arc in figures["arcs"]:
            if arc["out"] != out:
                continue
            lines += ["      internal_power () {", '        related_pin : "%s";' % arc["related"]]
            if arc["when"]:
                lines.append('        when : "%s";' % arc["when"])
            for word in ("rise", "fall"):
                if ("energy_pj", word) in arc["tables"]:
                    _table(lines, 8, word + "_power", "energy_template_7x7", arc["tables"][("energy_pj", word)],
                           SLEWS_NS, LOADS_PF)
                else:
                    _zero(lines, 8, word + "_power")
            lines.append("      }")
        lines.append("    }")

    # inputs
    pins = figures["pins"]
    for pin in plan.inputs:
        caps = [value for key, entry in pins.items() if key.split("/")[0] == pin
                for (kind, _), value in entry.items() if kind == "capacitance"]
        rise = [v for key, entry in pins.items() if key.split("/")[0] == pin
                for (kind, r), v in entry.items() if kind == "capacitance" and r]
        fall = [v for key, entry in pins.items() if key.split("/")[0] == pin
                for (kind, r), v in entry.items() if kind == "capacitance" and not r]
        if not rise or not fall:
            raise KeyError("%s of %s has no measured capacitance" % (pin, cell))
        lines += ["    pin (%s) {" % pin, "      direction : input;"]
        if pin in plan.clocks:
            lines.append("      clock : true;")
        if pin in plan.switch_pins():
            lines.append("      switch_pin : true;")
        lines += related + ["      max_transition : %g;" % SLEWS_NS[-1],
                  "      capacitance : %.6g;" % (sum(caps) / len(caps)),
                  "      rise_capacitance : %.6g;" % max(rise),
                  "      fall_capacitance : %.6g;" % max(fall)]
        for entry in figures["constraints"]:
            if entry["pin"] != pin:
                continue
            lines += ["      timing () {", '        related_pin : "%s";' % entry["related"],
                      "        timing_type : %s;" % entry["type"]]
            when = plan.constraint_when.get((pin, entry["related"]))
            if when:
                lines += ['        when : "%s";' % when, '        sdf_cond : "%s";' % _condition(when)]
            index_1, index_2 = grid_of(entry)
            for direction, table in entry["tables"].items():
                if [len(row) for row in table] != [len(index_2)] * len(index_1):
                    raise KeyError("%s of %s to %s in %s has no %d by %d table"
                                   % (entry["type"], pin, entry["related"], cell, len(index_1), len(index_2)))
                _table(lines, 8, direction, templates[(index_1, index_2)], table, index_1, index_2)
            lines.append("      }")
        for entry in figures["widths"]:
            if entry["pin"] != pin:
                continue
            lines += ["      timing () {", '        related_pin : "%s";' % pin, "        timing_type : min_pulse_width;"]
            for direction, table in entry["tables"].items():
                _table(lines, 8, direction, "width_template_3", table, WIDTH_SLEWS_NS)
            lines.append("      }")
        for owner, when, rise_key, fall_key in plan.passive:
            if owner != pin:
                continue
            lines.append("      internal_power () {")
            if when:
                lines.append('        when : "%s";' % when)
            if rise_key:
                _table(lines, 8, "rise_power", "passive_energy_template_7", pins[rise_key][("energy", True)], SLEWS_NS)
            else:
                _zero(lines, 8, "rise_power")
            _table(lines, 8, "fall_power", "passive_energy_template_7", pins[fall_key][("energy", False)], SLEWS_NS)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
