"""The headroom table: device matching, value reading, the load's hand calculation, and its checks against other runs."""
from pathlib import Path

import pytest

from tessel import headroom, hold, readout

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"


def netlist(tmp_path, *lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([".subckt hlo_tff CK CK_N Q Q_N SLEEP RST VBN VDD VSS", *lines, ".ends", ""]))
    return path


def test_transistors_are_read_with_their_nets_and_size(tmp_path):
    path = netlist(tmp_path, "XA m s mr VSS sg13_lv_nmos w=10u l=0.13u ng=1")
    assert headroom.read_mos(path) == {"XA": ("m", "s", "mr", "10u", "0.13u")}


def test_a_transistor_without_its_size_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.read_mos(netlist(tmp_path, "XA m s mr VSS sg13_lv_nmos ng=1"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.read_mos(tmp_path / "none.spice")


@pytest.mark.parametrize("drain, source", [("m", "mr"), ("mr", "m")])
def test_devices_match_with_drain_and_source_either_way(drain, source):
    schematic = {"XMR1": ("m", "s", "mr", "10u", "0.13u"), "XMR2": ("m_n", "s_n", "mr", "10u", "0.13u")}
    extracted = {"X0": ("m_n", "s_n", "mr", "10u", "0.13u"), "X1": (drain, "s", source, "10u", "0.13u")}
    assert headroom.match_devices(schematic, extracted) == {"XMR1": "X1", "XMR2": "X0"}


def test_a_device_with_no_match_or_two_fails():
    schematic = {"XMR1": ("m", "s", "mr", "10u", "0.13u")}
    with pytest.raises(headroom.HeadroomError, match="0 extracted"):
        headroom.match_devices(schematic, {"X0": ("m", "s", "mr", "8u", "0.13u")})
    twice = {"X0": ("m", "s", "mr", "10u", "0.13u"), "X1": ("mr", "s", "m", "10u", "0.13u")}
    with pytest.raises(headroom.HeadroomError, match="2 extracted"):
        headroom.match_devices(schematic, twice)


def test_a_garbled_value_line_fails():
    assert headroom.read_values("v(xdut.m) = 7.19e-01\n") == {"v(xdut.m)": 0.719}
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.read_values("v(xdut.m) = 7.1x9\n")


def nodes(q, m, s):
    volts = {}
    for name, difference in (("Q", q), ("m", m), ("s", s)):
        other = name + "_N" if name == "Q" else name + "_n"
        volts[name], volts[other] = (1.08, 1.08 - difference) if difference > 0 else (1.08 + difference, 1.08)
    return volts


@pytest.mark.parametrize("difference, right", [(0.11, True), (0.09, False), (-0.35, False)])
def test_the_operating_point_must_hold_the_state_asked_for(difference, right):
    found = nodes(0.35, difference, 0.35)
    if right:
        headroom.check_state(found, "CK high")
    else:
        with pytest.raises(headroom.HeadroomError, match="not the state"):
            headroom.check_state(found, "CK high")


def test_the_hand_calculation_of_a_load_is_the_kit_pcell_value():
    # the kit's rppd PCell labels a 0.5 um by 12 um resistor 6306.008 ohm at the nominal temperature
    assert headroom.load_ohms(0.5, 12.0, "typ", headroom.RPPD_TNOM) == pytest.approx(6306.0, abs=2)


def test_an_unknown_resistor_corner_fails():
    with pytest.raises(headroom.HeadroomError, match="res_nokit"):
        headroom.sheet_resistance("nokit")


def test_the_table_agrees_with_the_hold_bench_and_the_swing_with_the_hand_calculation(tmp_path):
    assert EXTRACTED.is_file(), "%s is missing; make extract writes it" % EXTRACTED
    corner = readout.corner_of("slow_1p08V_125C", None, hold.LIMITS)
    schematic = headroom.read_mos(SCHEMATIC)
    extracted = headroom.read_mos(EXTRACTED)
    names = headroom.match_devices(schematic, extracted)
    points = {phase: headroom.operating_point(EXTRACTED, corner, phase, list(extracted), tmp_path)
              for phase in headroom.PHASES}

    # a second simulation: the hold bench's transient, read at the ends of its stops
    assert hold.main(["--netlist", str(EXTRACTED), "--corner", corner["name"], "--folder", str(tmp_path / "hold")]) == 0
    lines = (tmp_path / "hold" / "hold.txt").read_text().splitlines()
    held = {line.split(":")[0]: float(line.split(":")[1].split()[0]) for line in lines if line.endswith(" mV")}
    high, low = points["CK high"][0], points["CK low"][0]
    stopped_high = [value for name, value in held.items() if "high" in name and "master" in name]
    stopped_low = [value for name, value in held.items() if "low" in name and "slave" in name]
    assert stopped_high and stopped_low, held
    assert (high["m"] - high["m_n"]) * 1000 == pytest.approx(stopped_high[0], abs=5)
    assert (low["s"] - low["s_n"]) * 1000 == pytest.approx(stopped_low[0], abs=5)

    simulated, calculated = headroom.swing(corner, points, names, headroom.read_loads(SCHEMATIC))
    assert simulated == pytest.approx(calculated, rel=0.10)
