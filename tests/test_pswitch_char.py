"""Short tests of the supplies beyond VDD and VSS and of dh_pswitch's switch-cell Liberty."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tessel.characterise import characterise, plan as plans, simulate
from tessel.characterise.liberty import write_library
from tessel.characterise.plan import DescriptionError
from tessel.characterise.simulate import CORNERS, SimulationError

ROOT = Path(__file__).parent.parent
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0,
              "nom_process": 1.0}
TYPICAL = "typ_1p20V_25C"
WIDTH_UM = 5.76


def plan_of(cell, vdd=1.2):
    return plans.load(cell, ROOT / "cells")(vdd, THRESHOLDS, 1.0)


def ports(cell):
    return simulate.subcircuit_ports(ROOT / "cells" / cell / ("%s.spice.in" % cell), cell)


def switch_variant(**attributes):
    return type("Variant", (plans.load("dh_pswitch", ROOT / "cells"),), attributes)(1.2, THRESHOLDS, 1.0)


# description

def test_description_loads_and_fits_its_ports():
    plan = plan_of("dh_pswitch")
    plans.validate(plan, ports("dh_pswitch"))
    assert plan.supply_voltages() == {"VDDG": 1.2}
    assert plan.switch_pins() == {"SLEEP"}


def test_cells_without_supplies_have_none():
    for cell in ("dh_cntbit", "dh_hitlatch"):
        plan = plan_of(cell)
        assert plan.supply_voltages() == {} and plan.power == "VDD" and not plan.switched


def test_a_supply_the_description_leaves_out_fails():
    with pytest.raises(DescriptionError, match="VDDG"):
        plans.validate(switch_variant(supplies={}, power="VDD", switched={}), ports("dh_pswitch"))


def test_a_supply_the_cell_lacks_fails():
    with pytest.raises(DescriptionError, match="VDDX"):
        plans.validate(switch_variant(supplies={"VDDG": "vdd", "VDDX": "vdd"}), ports("dh_pswitch"))


@pytest.mark.parametrize("attributes", [
    {"supplies": {"VDDG": "vdd - 0.1"}},
    {"supplies": {"VDDG": 1.2}},
    {"supplies": ["VDDG"]},
    {"supplies": {"VDDG": "vdd", "VDD": "vdd"}},
    {"power": "VDDX"},
    {"switched": {"VDD": {"switch_function": "SLEEP"}}},
    {"switched": {"VDD": {"switch_function": "WAKE", "pg_function": "VDDG"}}},
    {"switched": {"VDD": {"switch_function": "", "pg_function": "VDDG"}}},
    {"switched": {"VDD": {"switch_function": 3, "pg_function": "VDDG"}}},
    {"switched": {"VDD": {"switch_function": "SLEEP", "pg_function": "VDD"}}},
    {"switched": {"VDDG": {"switch_function": "SLEEP", "pg_function": "VDD"}}},
    {"switched": {"VSS": {"switch_function": "SLEEP", "pg_function": "VDDG"}}},
    {"switched": "VDD"},
])
def test_garbled_supplies_fail(attributes):
    with pytest.raises(DescriptionError):
        plans.validate(switch_variant(**attributes), ports("dh_pswitch"))


def test_garbled_description_file_fails(tmp_path):
    folder = tmp_path / "dh_pswitch"
    folder.mkdir()
    text = (ROOT / "cells/dh_pswitch/dh_pswitch_char.py").read_text()
    (folder / "dh_pswitch_char.py").write_text(text[:text.index("def arcs")])
    with pytest.raises(DescriptionError):
        plans.load("dh_pswitch", tmp_path)


# simulation

def test_each_supply_gets_its_own_source_and_current():
    corner = CORNERS["slow_1p08V_125C"]
    lines = simulate.circuit_text("x.spice", "dh_pswitch", ports("dh_pswitch"), corner, ["SLEEP"], ["SLEEP_O"],
                                  False, {"VDDG": corner.vdd})
    assert "vvdd VDD 0 1.08" in lines and "vvddg VDDG 0 1.08" in lines
    assert simulate.vector_names(["SLEEP"], ["SLEEP_O"], {"VDDG": 1.08}) == \
        ["v(sleep)", "v(sleep_o)", "i(vvdd)", "i(vvddg)", "i(vsleep)"]


def test_a_cell_without_supplies_keeps_its_circuit():
    corner = CORNERS[TYPICAL]
    lines = simulate.circuit_text("x.spice", "dh_hitlatch", ["HIT", "CLR", "P", "VDD", "VSS"], corner,
                                  ["CLR", "HIT"], ["P"], False)
    assert lines[-6:] == ["vvdd VDD 0 1.2", "vvss VSS 0 0", "vclr CLR 0 pwl(0 0)", "vhit HIT 0 pwl(0 0)",
                          "cp P 0 0", "xdut HIT CLR P VDD VSS dh_hitlatch"]
    assert simulate.vector_names(["CLR", "HIT"], ["P"]) == ["v(clr)", "v(hit)", "v(p)", "i(vvdd)", "i(vclr)",
                                                             "i(vhit)"]


def test_a_supply_port_without_a_source_fails():
    case = simulate.Case({"SLEEP": [(0, 0), (1e-9, 1.2)]}, {}, 2e-9)
    simulate._check_cases([case], ["SLEEP"], ports("dh_pswitch"), ["SLEEP_O"], {"VDDG": 1.2})
    with pytest.raises(SimulationError, match="VDDG"):
        simulate._check_cases([case], ["SLEEP"], ports("dh_pswitch"), ["SLEEP_O"])


def test_every_supply_counts_in_the_current():
    wave = {"i(vvdd)": np.array([-1e-6, -2e-6]), "i(vvddg)": np.array([-3e-6, -5e-6])}
    assert characterise.supply_current(plan_of("dh_pswitch"), wave).tolist() == pytest.approx([-4e-6, -7e-6])
    assert characterise.supply_current(plan_of("dh_hitlatch"), wave) is wave["i(vvdd)"]
    with pytest.raises(KeyError):
        characterise.supply_current(plan_of("dh_pswitch"), {"i(vvdd)": wave["i(vvdd)"]})


# Liberty from stand-in figures

def grid(base, n=7):
    return [[round(base + 0.01 * i + 0.001 * j, 6) for j in range(n)] for i in range(n)]


def stand_in_figures(plan):
    """Figures of the shape that characterise() returns, with made-up values."""
    arcs = []
    for key, related, out, edges, kind, sense, when, _ in plan.arcs():
        tables = {}
        for rising in edges:
            word = "rise" if rising else "fall"
            for quantity, base in (("delay_ns", 0.1), ("slew_ns", 0.05), ("energy_pj", 0.002)):
                tables[(quantity, word)] = grid(base + (0.02 if rising else 0.0))
        arcs.append({"key": key, "related": related, "out": out, "type": kind, "sense": sense, "when": when,
                     "tables": tables})
    keys = set(plan.inputs) | {key for _, _, rise, fall in plan.passive for key in (rise, fall) if key}
    pins = {key: {("energy", True): [0.001] * 7, ("energy", False): [0.0011] * 7,
                  ("capacitance", True): 0.002, ("capacitance", False): 0.0021} for key in keys}
    leakage = [(state, 50.0 + 10 * n) for n, state in enumerate(plan.leakage_states())]
    constraints = [{"pin": pin, "related": related, "type": kind,
                    "tables": {direction: grid(0.1, 4) for direction, _ in groups}}
                   for pin, related, kind, groups in plan.constraints()]
    widths = [{"pin": pin, "tables": {direction: [0.2, 0.25, 0.3] for direction, _ in groups}}
              for pin, groups in plan.widths()]
    return {"arcs": arcs, "pins": pins, "leakage": leakage, "constraints": constraints, "widths": widths}


def stand_in_library(cells):
    found = {cell: plan_of(cell) for cell in cells}
    return write_library(TYPICAL, THRESHOLDS, cells, found, {cell: stand_in_figures(p) for cell, p in found.items()},
                         {cell: WIDTH_UM for cell in cells}, "tests")


def text(value):
    return None if value is None else str(value).strip('"')


def switch_cell(library_text):
    library = parse_liberty(library_text)
    cells = [c for c in library.get_groups("cell") if text(c.args[0]) == "dh_pswitch"]
    assert len(cells) == 1
    return library, cells[0]


def test_switch_cell_groups_are_present():
    library, cell = switch_cell(stand_in_library(["dh_pswitch"]))
    assert ["VDDG", 1.2] in library.get_attributes("voltage_map")
    assert text(cell["switch_cell_type"]) == "coarse_grain"
    assert cell.get_groups("ff") == []
    pg = {text(g.args[0]): g for g in cell.get_groups("pg_pin")}
    assert list(pg) == ["VDDG", "VDD", "VSS"]
    assert [text(pg[n]["pg_type"]) for n in pg] == ["primary_power", "internal_power", "primary_ground"]
    assert (text(pg["VDD"]["direction"]), text(pg["VDD"]["switch_function"]), text(pg["VDD"]["pg_function"])) == \
        ("output", "SLEEP", "VDDG")
    pins = {text(p.args[0]): p for p in cell.get_groups("pin")}
    assert text(pins["SLEEP"]["switch_pin"]) == "true" and pins["SLEEP_O"]["switch_pin"] is None
    for pin in pins.values():
        assert (text(pin["related_power_pin"]), text(pin["related_ground_pin"])) == ("VDDG", "VSS")
    assert text(pins["SLEEP_O"]["function"]) == "SLEEP"
    (timing,) = pins["SLEEP_O"].get_groups("timing")
    assert (text(timing["related_pin"]), text(timing["timing_type"]), text(timing["timing_sense"])) == \
        ("SLEEP", "combinational", "positive_unate")
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert timing.get_groups(table)[0].get_array("values").shape == (7, 7)
    (power,) = pins["SLEEP_O"].get_groups("internal_power")
    assert power.get_groups("rise_power") and power.get_groups("fall_power")
    leakage = {text(g["when"]): (g["value"], text(g["related_pg_pin"])) for g in cell.get_groups("leakage_power")}
    assert leakage == {"!SLEEP": (50.0, "VDDG"), "SLEEP": (60.0, "VDDG")}
    assert cell["area"] == pytest.approx(WIDTH_UM * 7.56)


def test_other_cells_keep_their_text_beside_the_switch():
    alone = stand_in_library(["dh_cntbit", "dh_hitlatch"]).splitlines()
    beside = stand_in_library(["dh_cntbit", "dh_hitlatch", "dh_pswitch"]).splitlines()
    start = beside.index("  cell (dh_pswitch) {")
    stop = start + beside[start:].index("  }")
    rest = beside[:start] + beside[stop + 1:]
    assert [line for line in rest if line not in alone] == ["  voltage_map (VDDG, 1.2);"]
    rest.remove("  voltage_map (VDDG, 1.2);")
    assert rest == alone
    assert "VDDG" not in "\n".join(alone)


# the reads of OpenSTA and Yosys

def sta_problems(path, library, cell, folder):
    """Lines of OpenSTA's read of a Liberty that are warnings or errors, or that show the cell missing."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = Path(folder, "read.tcl")
    script.write_text("read_liberty %s\nreport_lib_cell %s/%s\n" % (Path(path).resolve(), library, cell))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    problems = [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    if done.returncode != 0:
        problems.append("sta exited with %d" % done.returncode)
    if "Cell %s" % cell not in output:
        problems.append("sta reports no cell %s" % cell)
    return problems


def yosys_problems(path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-q", "-p", "read_liberty -lib %s" % path], capture_output=True, text=True,
                          timeout=120)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    if done.returncode != 0:
        problems.append("yosys exited with %d" % done.returncode)
    return problems


def test_sta_and_yosys_read_the_switch_library(tmp_path):
    path = tmp_path / "switch.lib"
    path.write_text(stand_in_library(["dh_cntbit", "dh_hitlatch", "dh_pswitch"]))
    assert sta_problems(path, "tessel_" + TYPICAL, "dh_pswitch", tmp_path) == []
    assert sta_problems(path, "tessel_" + TYPICAL, "dh_hitlatch", tmp_path) == []
    assert yosys_problems(path) == []


def test_sta_and_yosys_reads_catch_a_garbled_library(tmp_path):
    path = tmp_path / "switch.lib"
    good = stand_in_library(["dh_pswitch"])
    path.write_text(good.replace("switch_pin : true;", "switch_pin : maybe;"))
    assert sta_problems(path, "tessel_" + TYPICAL, "dh_pswitch", tmp_path)
    path.write_text(good[:len(good) // 2])
    assert sta_problems(path, "tessel_" + TYPICAL, "dh_pswitch", tmp_path)
    assert yosys_problems(path)
    assert sta_problems(tmp_path / "none.lib", "tessel_" + TYPICAL, "dh_pswitch", tmp_path)


# one characterisation on the schematic netlist

@pytest.mark.slow
def test_characterised_switch_reads_in_sta_and_yosys(tmp_path):
    from tessel.schematic import write

    netlist = write(ROOT / "cells" / "dh_pswitch", tmp_path)
    setting = characterise.Setting("dh_pswitch", TYPICAL, str(netlist), THRESHOLDS, str(ROOT / "cells"),
                                   str(tmp_path / "work"))
    figures = characterise.characterise([setting], 2)[("dh_pswitch", TYPICAL)]
    plan = characterise.make_plan(setting)
    path = tmp_path / "switch.lib"
    path.write_text(write_library(TYPICAL, THRESHOLDS, ["dh_pswitch"], {"dh_pswitch": plan},
                                  {"dh_pswitch": figures}, {"dh_pswitch": WIDTH_UM}, "tests"))
    assert sta_problems(path, "tessel_" + TYPICAL, "dh_pswitch", tmp_path) == []
    assert yosys_problems(path) == []
    _, cell = switch_cell(path.read_text())
    leakage = [g["value"] for g in cell.get_groups("leakage_power")]
    assert len(leakage) == 2 and all(value > 0 for value in leakage)
    (arc,) = figures["arcs"]
    assert all(0 < d < 5 for row in arc["tables"][("delay_ns", "rise")] for d in row)
    # an edge that has not settled leaves its tail in the next one's window, which shows as negative energy
    for word in ("rise", "fall"):
        assert min(min(row) for row in arc["tables"][("energy_pj", word)]) > 0
