"""The headroom table: its state check, and its checks against the hold bench and the load's hand calculation."""
from pathlib import Path

import pytest

from tessel import bench, headroom, hold

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"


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


def test_the_table_agrees_with_the_hold_bench_and_the_swing_with_the_hand_calculation(tmp_path):
    assert EXTRACTED.is_file(), "%s is missing; make extract writes it" % EXTRACTED
    corner = bench.corner_of("slow_1p08V_125C")
    schematic = bench.read_mos(SCHEMATIC, headroom.CELL)
    extracted = bench.read_mos(EXTRACTED, headroom.CELL)
    names = bench.match_devices(schematic, extracted)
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

    simulated, calculated = headroom.swing(corner, points, names, bench.read_loads(SCHEMATIC))
    assert simulated == pytest.approx(calculated, rel=0.10)
