"""Short tests of the characteriser's parsing, measures, pickers and limits."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tessel.characterise import measure, simulate
from tessel.characterise.characterise import CharacterisationError
from tessel.characterise.liberty import HeaderError, kit_header, read_header
from tessel.characterise.measure import MeasureError
from tessel.characterise.simulate import SimulationError
from tessel.characterise.stimulus import Drive

CASES = Path(__file__).parent / "cases"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0}
VECTORS = ["v(hit)", "v(p)", "i(vvdd)"]


# ngspice output

def test_waveform_reads():
    wave = simulate.read_waveform(CASES / "waveform_good.txt", VECTORS)
    assert wave["time"][-1] == pytest.approx(3e-9)
    assert wave["v(p)"][2] == pytest.approx(0.6)


def test_waveform_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate.read_waveform(tmp_path / "case0.txt", VECTORS)


def test_waveform_garbled_fails():
    with pytest.raises(SimulationError):
        simulate.read_waveform(CASES / "waveform_garbled.txt", VECTORS)


def test_waveform_wrong_columns_fail():
    with pytest.raises(SimulationError):
        simulate.read_waveform(CASES / "waveform_good.txt", ["v(hit)", "v(q)", "i(vvdd)"])


def test_log_with_error_fails():
    with pytest.raises(SimulationError):
        simulate.check_log("Error: unknown subckt: xdut\ntessel run complete\n")


def test_log_with_a_missing_vector_fails():
    with pytest.raises(SimulationError):
        simulate.check_log("Warning from checkvalid: vector nonode is not available or has zero length.\n")
    simulate.check_log("Circuit: test\nNo. of Data Rows : 59\n")


# persistent ngspice

RESISTOR = ["* resistor divider", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 3k"]


def test_session_answers_each_command_group(tmp_path):
    session = simulate.Session(tmp_path / "s", RESISTOR)
    try:
        first = session.send(["op", "print v(b)"])
        second = session.send(["print v(a)"])
    finally:
        session.close()
    assert "v(b) = 9.000000e-01" in first
    assert "v(a) = 1.200000e+00" in second and "v(b)" not in second


def test_session_with_a_broken_circuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate.Session(tmp_path / "s", RESISTOR + ["xbad a b nosuchcell"])


def test_session_that_stops_fails(tmp_path):
    session = simulate.Session(tmp_path / "s", RESISTOR)
    session.process.kill()
    session.process.wait()
    with pytest.raises(SimulationError):
        session.send(["op"])


# threshold crossings

def ramp(t0, t1, v0, v1, stop=4e-9, points=401):
    time = np.linspace(0, stop, points)
    return time, np.interp(time, [t0, t1], [v0, v1])


def test_crossing_of_a_ramp():
    # 0 to 1.2 V from 1 ns to 2 ns: 50% at 1.5 ns, 20% at 1.2 ns and 80% at 1.8 ns
    time, wave = ramp(1e-9, 2e-9, 0.0, 1.2)
    assert measure.crossing(time, wave, 0.6, True) == pytest.approx(1.5e-9, abs=1e-15)
    middle, slew = measure.edge(time, wave, 1.2, True, 0.0, THRESHOLDS)
    assert middle == pytest.approx(1.5e-9, abs=1e-15)
    assert slew == pytest.approx(0.6e-9, abs=1e-15)


def test_crossing_of_a_falling_ramp_and_the_wrong_edge():
    time, wave = ramp(1e-9, 3e-9, 1.2, 0.0)
    middle, slew = measure.edge(time, wave, 1.2, False, 0.0, THRESHOLDS)
    assert middle == pytest.approx(2e-9, abs=1e-15)
    assert slew == pytest.approx(1.2e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.6, True)


def test_crossing_after_a_time():
    time, wave = ramp(1e-9, 2e-9, 0.0, 1.2)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.6, True, after=1.6e-9)


def test_energy_of_a_square_current():
    # 10 uA drawn from 1.2 V for 1 ns is 12 fJ; 1 uW of leakage over the 2 ns window takes 2 fJ off
    time = np.linspace(0, 3e-9, 3001)
    current = np.where((time >= 1e-9) & (time <= 2e-9), -10e-6, 0.0)
    energy = measure.supply_energy(time, current, 1.2, 0.5e-9, 2.5e-9, 1e-6)
    assert energy == pytest.approx(12e-15 - 2e-15, rel=2e-3)


# pickers

def test_slowest_picks_the_greatest_in_both_orders():
    assert measure.slowest([0.21, 0.35]) == 0.35
    assert measure.slowest([0.35, 0.21]) == 0.35


def test_least_picks_the_least_in_both_orders():
    assert measure.least([0.21, 0.35]) == 0.21
    assert measure.least([0.35, 0.21]) == 0.21


def test_slowest_side_in_both_orders():
    from tessel.characterise.characterise import slowest_side

    fast = [[{"key": "a", "delay_ns": 0.20}, {"key": "b", "energy_pj": 9.0}]]
    slow = [[{"key": "a", "delay_ns": 0.25}]]
    assert slowest_side([fast, slow], "a") == 1
    assert slowest_side([slow, fast], "a") == 0


def test_pickers_refuse_missing_figures():
    with pytest.raises(MeasureError):
        measure.slowest([])
    with pytest.raises(MeasureError):
        measure.slowest([0.2, None])
    with pytest.raises(MeasureError):
        measure.least([float("nan"), 0.2])


# limits

def test_settled_level_just_past_each_limit():
    time = np.array([0.0, 1e-9])
    assert measure.settled_level(time, np.array([0, 0.9 * 1.2 + 1e-6]), 1.2) == 1
    assert measure.settled_level(time, np.array([0, 0.1 * 1.2 - 1e-6]), 1.2) == 0
    with pytest.raises(MeasureError):
        measure.settled_level(time, np.array([0, 0.9 * 1.2 - 1e-6]), 1.2)
    with pytest.raises(MeasureError):
        measure.settled_level(time, np.array([0, 0.1 * 1.2 + 1e-6]), 1.2)


def test_integral_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.integral(time, np.ones(11), 0.5e-9, 1.0e-9 + 1e-12)


# stimulus

def test_ramp_time_follows_the_slew_thresholds():
    d = Drive(1.2, THRESHOLDS, {"A": 0})
    end = d.edge("A", 2.0, 0.3)
    assert d.points["A"][1][0] == pytest.approx(1.75)
    assert end == pytest.approx(2.25)


def test_short_pulse_keeps_its_width_at_half_swing():
    d = Drive(1.2, THRESHOLDS, {"A": 0})
    d.pulse("A", 2.0, 0.2, 0.6)
    (t0, v0), (t1, v1) = d.points["A"][1:3]
    slope = (v1 - v0) / (t1 - t0)
    assert t0 + 0.6 / slope == pytest.approx(2.0)
    assert v1 == pytest.approx(0.6 + 0.1 * 1.2)


def test_overlapping_edges_are_refused():
    d = Drive(1.2, THRESHOLDS, {"A": 0})
    d.edge("A", 2.0, 0.3)
    with pytest.raises(ValueError):
        d.edge("A", 2.1, 0.3)


def test_cases_out_of_time_order_or_with_other_inputs_are_refused():
    good = simulate.Case({"A": [(0, 0), (1e-9, 1.2)]}, {}, 2e-9)
    backwards = simulate.Case({"A": [(0, 0), (1e-9, 1.2), (0.5e-9, 0)]}, {}, 2e-9)
    other = simulate.Case({"B": [(0, 0), (1e-9, 1.2)]}, {}, 2e-9)
    simulate._check_cases([good], ["A"], ["A", "VDD", "VSS"], [])
    with pytest.raises(SimulationError):
        simulate._check_cases([good, backwards], ["A"], ["A", "VDD", "VSS"], [])
    with pytest.raises(SimulationError):
        simulate._check_cases([good, other], ["A"], ["A", "VDD", "VSS"], [])
    with pytest.raises(SimulationError):
        simulate._check_cases([good], ["A"], ["A", "Y", "VDD", "VSS"], [])


def test_a_held_start_sets_first_levels_and_stored_nets():
    d = Drive(1.2, THRESHOLDS, {"A": 0, "B": 0})
    d.hold({"s1": 0, "qn": 1}, A=1)
    d.edge("A", 2.0)
    case = d.case({}, 3.0)
    assert case.initial == {"s1": 0.0, "qn": 1.2}
    assert case.waves["A"][0] == (0.0, 1.2) and case.waves["A"][-1][1] == 0.0
    assert Drive(1.2, THRESHOLDS, {"A": 0}).case({}, 1.0).initial == {}


def test_a_held_start_refuses_a_level_between_rails_or_an_input_that_has_moved():
    d = Drive(1.2, THRESHOLDS, {"A": 0})
    with pytest.raises(ValueError):
        d.hold({"s1": 0.5})
    d.edge("A", 1.0)
    with pytest.raises(ValueError):
        d.hold({}, A=1)


def test_cases_of_one_run_with_other_stored_states_are_refused():
    plain = simulate.Case({"A": [(0, 0), (1e-9, 1.2)]}, {}, 2e-9)
    held = simulate.Case({"A": [(0, 0), (1e-9, 1.2)]}, {}, 2e-9, initial={"qn": 1.2})
    simulate._check_cases([held, held], ["A"], ["A", "VDD", "VSS"], [])
    with pytest.raises(SimulationError):
        simulate._check_cases([plain, held], ["A"], ["A", "VDD", "VSS"], [])
    with pytest.raises(SimulationError):
        simulate._check_cases([held, plain], ["A"], ["A", "VDD", "VSS"], [])


NETLIST = """* two inverters
.subckt other A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends other
.subckt cell A Y VDD VSS
X0 mid A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
X1 Y mid VDD VDD sg13_lv_pmos w=0.76u l=0.13u
C0 c1 VSS 0.1f
.ends cell
"""


def test_the_stored_state_line_names_the_cells_own_nets(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert simulate.subcircuit_nets(netlist, "cell") == {"A", "Y", "VDD", "VSS", "mid", "c1"}
    assert simulate.initial_line(netlist, "cell", {"mid": 1.2, "Y": 0.0}) == [".ic v(xdut.Y)=0 v(xdut.mid)=1.2"]
    assert simulate.initial_line(netlist, "cell", {}) == []


def test_a_stored_state_on_a_net_of_another_cell_or_no_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(SimulationError, match="no net nonet"):
        simulate.initial_line(netlist, "cell", {"nonet": 0.0})
    with pytest.raises(SimulationError, match="holds no subcircuit"):
        simulate.initial_line(netlist, "missing", {"mid": 0.0})
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nX0 a b c d e\n")
    with pytest.raises(SimulationError):
        simulate.subcircuit_nets(garbled, "cell")
    garbled.write_text(".subckt cell A Y\nQ1 a b c npn\n.ends\n")
    with pytest.raises(SimulationError, match="of no kind"):
        simulate.subcircuit_nets(garbled, "cell")


# library header

def test_kit_header_thresholds():
    header = kit_header("typ_1p20V_25C")
    assert (header["input"], header["slew_lower"], header["slew_upper"]) == (0.5, 0.2, 0.8)


def test_header_with_unequal_thresholds_fails():
    with pytest.raises(HeaderError):
        read_header((CASES / "header_unequal.lib").read_text())


def test_header_with_another_time_unit_fails():
    text = (CASES / "header_good.lib").read_text().replace('"1ns"', '"1ps"')
    with pytest.raises(HeaderError):
        read_header(text)
    read_header((CASES / "header_good.lib").read_text())


def test_header_garbled_fails():
    with pytest.raises(HeaderError):
        read_header("library (x) { time_unit : ")


# one characterised delay against an independent deck

def hitlatch_setting(tmp_path):
    """dh_hitlatch's schematic netlist at the typical corner, with its work under tmp_path."""
    from tessel.characterise import characterise
    from tessel.schematic import write

    root = Path(__file__).parent.parent
    netlist = write(root / "cells" / "dh_hitlatch", tmp_path)
    return netlist, characterise.Setting("dh_hitlatch", "typ_1p20V_25C", str(netlist), THRESHOLDS,
                                         str(root / "cells"), str(tmp_path))


@pytest.mark.slow
def test_hitlatch_delay_matches_an_independent_deck(tmp_path):
    from tessel.characterise import characterise

    netlist, setting = hitlatch_setting(tmp_path)
    rows = characterise.task_arc(setting, tmp_path / "arc", "hit_p", None, 0.0966)
    ours = rows[1][0]["delay_ns"]

    # The same edge, 0.0966 ns from 20% to 80% (0.161 ns full ramp), into 23.4 fF, measured by ngspice itself
    deck = (CASES / "hitlatch_delay.sp").read_text().replace("NETLIST", str(netlist))
    folder = tmp_path / "independent"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(simulate.SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=120)
    values = [line.split("=")[1].split()[0] for line in done.stdout.splitlines() if line.startswith("tphl_check")]
    assert values, done.stdout[-2000:]
    theirs = float(values[0]) * 1e9
    assert ours == pytest.approx(theirs, rel=0.01, abs=0.001)


def test_an_edge_inside_the_quiet_window_is_refused():
    from tessel.characterise.characterise import check_quiet

    d = Drive(1.2, THRESHOLDS, {"A": 0, "B": 0})
    d.edge("B", 1.8)
    d.edge("A", 2.0, 0.0186)
    event = {"pin": "A", "start": 2.0 - d.full(0.0186) / 2}
    with pytest.raises(MeasureError):
        check_quiet(d.case({}, 3.0), event)
    d = Drive(1.2, THRESHOLDS, {"A": 0, "B": 0})
    d.edge("B", 1.5)
    d.edge("A", 2.0, 0.0186)
    check_quiet(d.case({}, 3.0), event)


@pytest.mark.slow
def test_a_session_run_equals_its_own_batch_deck(tmp_path):
    # the same case after another one in a session, and alone in a fresh batch ngspice
    from tessel.characterise import characterise

    _, setting = hitlatch_setting(tmp_path)
    plan = characterise.make_plan(setting)
    first = characterise.accurate(plan.width_case("HIT", "rise_constraint", None, 0.15, 0.0186),
                                  characterise.SEARCH_ACCURACY)
    second = characterise.accurate(plan.width_case("HIT", "rise_constraint", None, 0.25, 0.0186),
                                   characterise.SEARCH_ACCURACY)
    characterise._run(setting, tmp_path / "first", [first])
    _, (ours,) = characterise._run(setting, tmp_path / "second", [second])
    folder = tmp_path / "second"
    shutil.copyfile(simulate.SPICEINIT, folder / ".spiceinit")
    (folder / "case0.txt").unlink()
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                   timeout=120, check=True)
    theirs = simulate.read_waveform(folder / "case0.txt", list(ours)[1:])
    assert np.array_equal(ours["time"], theirs["time"])
    assert np.array_equal(ours["v(p)"], theirs["v(p)"])


# run counts

def write_usage(folder, text):
    folder.mkdir(parents=True)
    (folder / "usage.txt").write_text(text)


def test_usage_adds_up_by_cell_and_corner(tmp_path):
    write_usage(tmp_path / "typ" / "a" / "arc" / "x", "transients 7\nprocesses 1\ncpu_s 2.5\n")
    write_usage(tmp_path / "typ" / "a" / "leak" / "y", "transients 1\nprocesses 0\ncpu_s 0.5\n")
    write_usage(tmp_path / "slow" / "a" / "leak" / "y", "transients 1\nprocesses 0\ncpu_s 0.25\n")
    from tessel.characterise.characterise import usage

    totals = usage(tmp_path)
    assert totals[("a", "typ")] == {"runs": 2, "transients": 8, "processes": 1, "cpu_s": 3.0}
    assert totals[("a", "slow")]["cpu_s"] == 0.25


@pytest.mark.parametrize("text", ["transients 7\nprocesses 1\n", "transients 7\nprocesses 1\ncpu_s\n",
                                  "transients 7\nprocesses 1\ncpu_s 2.5 s\n",
                                  "transients 7\nprocesses 1\ncpu_s abc\n"])
def test_garbled_usage_fails(tmp_path, text):
    from tessel.characterise.characterise import usage

    write_usage(tmp_path / "typ" / "a" / "arc" / "x", text)
    with pytest.raises(CharacterisationError):
        usage(tmp_path)


def test_comparison_points_parse_and_garbled_ones_fail():
    from tessel.characterise.between import BetweenError
    from tessel.characterise.compare import parse_point

    assert parse_point("c:SI:SCK:setup_rising:rise_constraint:2:1") == \
        ("c", ("constraint", "SI", "SCK", "setup_rising", "rise_constraint", 2, 1))
    assert parse_point("c:SCK:rise_constraint:1")[1][0] == "width"
    for text in ["c:SCK:rise_constraint", "c:SI:SCK:setup_rising:rise_constraint:2:x"]:
        with pytest.raises(BetweenError):
            parse_point(text)
