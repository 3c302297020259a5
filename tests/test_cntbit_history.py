"""dh_cntbit's SI setup after SI has been high for an unbounded time, against the Liberty files."""
from pathlib import Path

import pytest

from tessel.characterise import between, simulate
from tessel.characterise.simulate import CORNERS, SimulationError
from tessel.characterise.stimulus import Drive

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/dh_cntbit.spice"
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0}
SLEW_NS = 0.51636
PACE_NS = 1.6


def liberty_setup_ns(corner):
    """The committed Liberty's SI setup_rising fall_constraint of dh_cntbit at (0.51636, 0.51636) ns."""
    text = (ROOT / "lib" / ("tessel_%s.lib" % corner)).read_text()
    for table in between.constraint_tables(text, "dh_cntbit"):
        if (table["pin"], table["related"], table["kind"], table["direction"]) == \
                ("SI", "SCK", "setup_rising", "fall_constraint"):
            i, j = list(table["index_1"]).index(SLEW_NS), list(table["index_2"]).index(SLEW_NS)
            return float(table["values"][i][j])
    raise AssertionError("the Liberty at %s has no SI setup fall table" % corner)


def held_case(corner, cnt, setup_ns):
    """SI high and Q = 0 from the operating point (the slave's s1 low, qn high), SCK stores 1, SI falls.

    The edges are written out here, apart from the characteriser's description of the cell."""
    vdd = CORNERS[corner].vdd
    d = Drive(vdd, THRESHOLDS, {"CNT": cnt, "SI": 1, "SCK": 0, "SHIFT": 1})
    d.hold({"s1": 0, "qn": 1})
    d.edge("SCK", 2.0, SLEW_NS)
    d.edge("SCK", 2.0 + PACE_NS, SLEW_NS)
    tc = 2.0 + 3 * PACE_NS
    d.edge("SI", tc - setup_ns, SLEW_NS)
    d.edge("SCK", tc, SLEW_NS)
    return d.case({"Q": 0.0}, tc + 2 * PACE_NS, 5.0)


def run(tmp_path, corner, case):
    ports = simulate.subcircuit_ports(EXTRACTED, "dh_cntbit")
    (wave,) = simulate.run(tmp_path / "run", EXTRACTED, "dh_cntbit", ports, CORNERS[corner], [case], ["Q"],
                           sessions=tmp_path / "sessions")
    return wave


def test_the_setup_figure_is_read_from_the_table():
    for corner in CORNERS:
        assert 0.02 < liberty_setup_ns(corner) < 0.5


@pytest.mark.slow
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("cnt", [0, 1])
def test_si_falling_at_the_liberty_setup_after_a_long_high_stores_0(tmp_path, corner, cnt):
    vdd = CORNERS[corner].vdd
    wave = run(tmp_path, corner, held_case(corner, cnt, liberty_setup_ns(corner)))
    time, q = wave["time"], wave["v(q)"]
    # the first SCK edge stored 1 from the held state
    stored = q[(time > 3.0e-9) & (time < 3.0e-9 + PACE_NS * 1e-9)]
    assert stored.min() > 0.9 * vdd
    assert q[-1] < 0.1 * vdd, "the edge after SI fell at the Liberty's setup kept Q at %.3f V" % q[-1]


@pytest.mark.slow
def test_a_stored_state_on_a_net_that_the_cell_lacks_fails(tmp_path):
    corner = "typ_1p20V_25C"
    d = Drive(CORNERS[corner].vdd, THRESHOLDS, {"CNT": 0, "SI": 1, "SCK": 0, "SHIFT": 1})
    d.hold({"nonet": 0})
    with pytest.raises(SimulationError, match="no net nonet"):
        run(tmp_path, corner, d.case({"Q": 0.0}, 2.0))


# the two histories of the characteriser's description

def description():
    from tessel.characterise import plan as plans
    return plans.load("dh_cntbit", ROOT / "cells")(1.08, THRESHOLDS, PACE_NS)


def first_levels(case):
    return {pin: round(points[0][1] / 1.08) for pin, points in case.waves.items()}


def test_every_constraint_and_width_is_found_from_both_histories():
    plan = description()
    groups = [g for _, _, _, gs in plan.constraints() for g in gs] + [g for _, gs in plan.widths() for g in gs]
    for direction, sides in groups:
        states = {side for side, _ in sides}
        assert sorted(sides) == sorted((state, held) for state in states for held in (False, True))


def test_a_held_si_setup_stores_its_bit_from_si_held_with_the_other_bit_stored():
    plan = description()
    span = (-1.0, 1.0)
    fresh = plan.constraint_case("SI", "SCK", "setup_rising", "fall_constraint", (0, False), 0.1, span, SLEW_NS, SLEW_NS)
    held = plan.constraint_case("SI", "SCK", "setup_rising", "fall_constraint", (0, True), 0.1, span, SLEW_NS, SLEW_NS)
    assert fresh.initial == {} and first_levels(fresh)["SI"] == 0
    # SI high from the operating point with Q = 0, so the SCK edge flips the bit to 1
    assert held.initial == {"s1": 0.0, "qn": 1.08} and first_levels(held)["SI"] == 1
    assert [v for _, v in held.waves["SCK"]] == [v for _, v in fresh.waves["SCK"]]
    rise = plan.constraint_case("SI", "SCK", "setup_rising", "rise_constraint", (1, True), 0.1, span, SLEW_NS, SLEW_NS)
    assert rise.initial == {"s1": 1.08, "qn": 0.0} and first_levels(rise)["SI"] == 0


@pytest.mark.parametrize("pin, direction, clock, stored, si", [
    ("SCK", "fall_constraint", 1, {"m1": 0.0, "m2": 1.08}, 0),
    ("SCK", "rise_constraint", 0, {"s1": 0.0, "qn": 1.08}, 1),
    ("CNT", "fall_constraint", 1, {"m1": 0.0, "m2": 1.08}, 0),
    ("CNT", "rise_constraint", 0, {"s1": 0.0, "qn": 1.08}, 0)])
def test_a_held_pulse_width_starts_from_the_state_that_the_pulse_changes(pin, direction, clock, stored, si):
    # Q = 0 before a high pulse stores 1; Q = 1 before a low pulse stores 0 again
    case = description().width_case(pin, direction, ((0, 1), True), 0.3, SLEW_NS)
    levels = first_levels(case)
    assert case.initial == stored
    assert levels[pin] == clock and levels["SHIFT"] == (pin == "SCK") and levels["SI"] == si
    assert levels["CNT" if pin == "SCK" else "SCK"] == 1
    assert case.info["expect"] == {"Q": int(direction == "rise_constraint")}
