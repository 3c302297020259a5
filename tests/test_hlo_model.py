"""The HLO delay model: each expression against a hand calculation, the readers, and one run on the extracted cell."""
import math
import sys
from pathlib import Path

import pytest

from tessel import bench, hlo_model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/hlo_model"
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"

# Table I of the HLO-FF paper at 10 um, with Cgs = Cgd = Cg0 + Cp (the gate at zero bias)
# and RL = 1000 ohm (Wg x RL = 10 000 um ohm of Section IV)
GMMAX = 4.04e-3
GDS = 0.3e-3
CG = 6.5e-15 + 1.0e-15
CDS = 0.5e-15
RG = 0.875
RL = 1000.0


# expressions

def test_switch_delay_against_table_one():
    # gm(C) = gmmax / 2 = 2.02 mS, with the latching pair at the same 10 um values:
    # 7.5f / 2.02m = 3.712871e-12
    # + (7.5f + 7.5f) x 0.875 = 1.3125e-14
    # + [(7.5f + 0.5f + 7.5f + 0.5f) x 1000 + 7.5f x 2.02m x 0.875 x 1000] / (1 + 0.6m x 1000)
    #   = (1.6e-11 + 1.325625e-14) / 1.6 = 1.0008285e-11
    # = 1.3734281e-11 s
    found = hlo_model.switch_delay(gm_c=GMMAX / 2, gds_c=GDS, gds_l=GDS, cgs_c=CG, cgd_c=CG, cds_c=CDS,
                                   cgd_l=CG, cds_l=CDS, rg_c=RG, rl=RL)
    assert found == pytest.approx(1.3734281e-11, rel=1e-6)


def test_switch_delay_adds_the_node_capacitance_through_the_load():
    # 20 fF more on the node adds 20f x 1000 / 1.6 = 1.25e-11 s
    base = dict(gm_c=GMMAX / 2, gds_c=GDS, gds_l=GDS, cgs_c=CG, cgd_c=CG, cds_c=CDS, cgd_l=CG, cds_l=CDS, rg_c=RG, rl=RL)
    more = hlo_model.switch_delay(c_node=20e-15, **base) - hlo_model.switch_delay(**base)
    assert more == pytest.approx(1.25e-11, rel=1e-6)


def test_follower_delay_against_table_one():
    # gm(F) = gmmax = 4.04 mS (5), RS = 1 / gds = 3333.3 ohm (12), CL = 20 fF, R = RL + Rg = 1000.875:
    # G = 4.04m + 0.3m + 0.3m = 4.64m
    # 7.5f x 1000.875 = 7.5065625e-12
    # + 7.5f x (1000.875 + (1 - 4.04m x 1000.875) / 4.64m - 1 / 4.04m)
    #   = 7.5f x (1000.875 - 655.93427 - 247.52475) = 7.3061985e-13
    # + (20f + 0.5f) / 4.64m = 4.4181034e-12
    # = 1.2655286e-11 s
    found = hlo_model.follower_delay(gm_f=GMMAX, gds_f=GDS, cgs_f=CG, cgd_f=CG, cds_f=CDS, rg_f=RG, rl=RL,
                                     rs=hlo_model.source_resistance(GDS), cl=20e-15)
    assert found == pytest.approx(1.2655286e-11, rel=1e-6)


def test_propagation_delay_is_the_sum_of_both_parts():
    assert hlo_model.propagation_delay(1.3e-11, 1.2e-11) == pytest.approx(2.5e-11)


def test_latching_delay_against_table_one():
    # the latching pair at 4 um (WL/WR = 0.4): gm 0.4 x 2.02m = 0.808 mS, Cgs = Cgd = 0.4 x 6.5f + 1.0f = 3.6 fF;
    # Cgd(C) = Cgd(F) = 7.5 fF:
    # (2 x 3.6f + 3.6f) / 0.808m = 1.3366337e-11
    # + (3.6f + 7.5f + 7.5f + 0.5f) x 1000 = 1.91e-11
    # = 3.2466337e-11 s
    found = hlo_model.latching_delay(gm_l=0.808e-3, cgs_l=3.6e-15, cgd_l=3.6e-15, cgd_c=CG, cgd_f=CG, cds_c=CDS, rl=RL)
    assert found == pytest.approx(3.2466337e-11, rel=1e-6)
    # wiring on the node adds through RL: 10f x 1000 = 1e-11
    wired = hlo_model.latching_delay(gm_l=0.808e-3, cgs_l=3.6e-15, cgd_l=3.6e-15, cgd_c=CG, cgd_f=CG, cds_c=CDS, rl=RL,
                                     c_node=10e-15)
    assert wired - found == pytest.approx(1e-11, rel=1e-6)


def test_hlo_delay_at_no_latching_pair():
    # tpd 10 ps, Tdelay 20 ps (beta 0.5), gamma 0.1 / 0.5 = 0.2, alpha 0: u = 1 / (0.5 x 1) = 2
    # 10 x (1 + 2 - sqrt(1 - 2 x 0.2 x 2 + 4)) = 10 x (3 - sqrt(4.2)) = 9.5060985 ps
    found = hlo_model.hlo_delay(10e-12, 20e-12, 0.0, 0.1, 0.5)
    assert found == pytest.approx(9.5060985e-12, rel=1e-6)


def test_hlo_delay_at_a_ratio_between():
    # alpha 0.4: u = 1 / (0.5 x 0.6) = 3.3333333
    # 10 x (1 + 3.3333333 - sqrt(1 - 0.4 x 3.3333333 + 11.111111)) = 10 x (4.3333333 - 3.2829526) = 10.503807 ps
    found = hlo_model.hlo_delay(10e-12, 20e-12, 0.4, 0.1, 0.5)
    assert found == pytest.approx(10.503807e-12, rel=1e-6)


def test_hlo_delay_meets_its_limit_at_a_ratio_of_one():
    # tpd x (1 + gamma) = 10 x 1.2 = 12 ps, and (8) tends to it
    assert hlo_model.hlo_delay(10e-12, 20e-12, 1.0, 0.1, 0.5) == pytest.approx(12e-12)
    assert hlo_model.hlo_delay(10e-12, 20e-12, 1 - 1e-7, 0.1, 0.5) == pytest.approx(12e-12, rel=1e-5)


@pytest.mark.parametrize("alpha", [-0.01, 1.01])
def test_hlo_delay_refuses_a_ratio_outside_zero_to_one(alpha):
    with pytest.raises(hlo_model.ModelError, match="outside"):
        hlo_model.hlo_delay(10e-12, 20e-12, alpha, 0.1, 0.5)


def test_hlo_delay_refuses_a_transition_width_with_no_real_value():
    # beta 1, alpha 0, gamma 1.5: 1 - 2 x 1.5 + 1 = -1 under the root
    with pytest.raises(hlo_model.ModelError, match="no real value"):
        hlo_model.hlo_delay(10e-12, 10e-12, 0.0, 0.75, 0.5)


def test_load_capacitance_multiplies_each_gates_own_gain():
    # 3.6f + (1 + 1.5) x 3.6f + 7.5f + (1 + 2.5) x 7.5f = 3.6 + 9.0 + 7.5 + 26.25 = 46.35 fF
    found = hlo_model.load_capacitance(cgs_l=3.6e-15, cgd_l=3.6e-15, av_l=1.5, cgs_c=CG, cgd_c=CG, av_c=2.5)
    assert found == pytest.approx(46.35e-15, rel=1e-6)


def test_source_resistance_and_toggle_frequency():
    # 1 / 0.3m = 3333.33 ohm; 1 / (2 x 25 ps) = 20 GHz
    assert hlo_model.source_resistance(GDS) == pytest.approx(3333.333, rel=1e-6)
    assert hlo_model.toggle_frequency(25e-12) == pytest.approx(20e9)


def test_voltage_gain_is_the_switch_part_at_dc():
    # 2.02m x 1000 / (1 + 0.6m x 1000) = 2.02 / 1.6 = 1.2625
    assert hlo_model.voltage_gain(GMMAX / 2, 2 * GDS, RL) == pytest.approx(1.2625)


# gate resistance

def test_gate_resistance_from_geometry():
    # 7.0 x 10u / (3 x 0.13u x 1) = 179.487 ohm; with two fingers a quarter, 44.872 ohm
    assert hlo_model.gate_resistance(10e-6, 0.13e-6, 1, 7.0) == pytest.approx(179.487, rel=1e-5)
    assert hlo_model.gate_resistance(10e-6, 0.13e-6, 2, 7.0) == pytest.approx(44.872, rel=1e-4)


def test_poly_sheet_resistance_is_the_kits_gatpoly():
    typical = hlo_model.poly_sheet_resistance("typ")
    assert typical == hlo_model.itf_sheet_resistance("GatPoly")
    assert hlo_model.poly_sheet_resistance("wcs") > typical > hlo_model.poly_sheet_resistance("bcs")


def test_a_stack_without_the_layer_fails(tmp_path):
    stack = tmp_path / "stack.itf"
    stack.write_text("CONDUCTOR Metal1 {THICKNESS=0.420 RPSQ=0.110 }\n")
    with pytest.raises(hlo_model.ModelError, match="no RPSQ for GatPoly"):
        hlo_model.itf_sheet_resistance("GatPoly", stack)
    with pytest.raises(hlo_model.ModelError, match="missing"):
        hlo_model.itf_sheet_resistance("GatPoly", tmp_path / "none.itf")


# readers

PAIR = {"XMR1": ("m", "s", "mr", "10u", "0.13u"), "XMR2": ("m_n", "s_n", "mr", "10u", "0.13u")}
PAIR_NAMES = {"XMR1": "X16", "XMR2": "X25"}


def pair_point(case="pair.log"):
    probes = [hlo_model.node_probe(net) for net in ("m", "m_n", "mr")]
    probes += [hlo_model.device_probe(name, p) for name in PAIR_NAMES.values() for p in hlo_model.PARAMETERS]
    return hlo_model.read_point((CASES / case).read_text(), probes)


@pytest.mark.parametrize("members", [("XMR1", "XMR2"), ("XMR2", "XMR1")])
def test_the_pair_is_averaged_over_its_swing(members):
    pair = hlo_model.average_pair(pair_point(), PAIR, PAIR_NAMES, members)
    # gm = 944u / 2; gds (116u + 2u) / 2; Cgs (1.8f + 5.0f + 0.02f + 4.9f) / 2; Cgd (0.07f + 4.9f + 0 + 4.7f) / 2;
    # Cds (3.1f + 2.9f) / 2
    assert pair.gmmax == pytest.approx(944e-6)
    assert pair.gm == pytest.approx(472e-6)
    assert pair.gds == pytest.approx(59e-6)
    assert pair.cgs == pytest.approx(5.86e-15)
    assert pair.cgd == pytest.approx(4.835e-15)
    assert pair.cds == pytest.approx(3.0e-15)
    assert (pair.w, pair.l) == pytest.approx((10e-6, 0.13e-6))


@pytest.mark.parametrize("case, message", [("pair_missing.log", "printed no"), ("pair_garbled.log", "unreadable"),
                                           ("pair_nan.log", "no finite")])
def test_a_missing_or_garbled_value_fails(case, message):
    with pytest.raises(bench.BenchError, match=message):
        pair_point(case)


def test_a_pair_whose_drain_sits_below_its_source_fails():
    upside_down = {"XMR1": ("mr", "s", "m", "10u", "0.13u"), "XMR2": PAIR["XMR2"]}
    with pytest.raises(hlo_model.ModelError, match="from its drain net mr upwards"):
        hlo_model.average_pair(pair_point(), upside_down, PAIR_NAMES, ("XMR1", "XMR2"))


def test_a_terminal_takes_the_side_of_its_potential():
    point = pair_point()
    assert hlo_model.terminal_side(point, PAIR["XMR1"], "XMR1", "m") == "d"
    assert hlo_model.terminal_side(point, PAIR["XMR1"], "XMR1", "mr") == "s"
    # m's channel side: cjd + cgd + cgdol = 3.1f + 0.07f + 4.9f; mr's: cjs + cgs + cgsol = 1.8f + 1.8f + 5.0f
    assert hlo_model.terminal_capacitance(point, PAIR, PAIR_NAMES, "XMR1", "m") == pytest.approx(8.07e-15)
    assert hlo_model.terminal_capacitance(point, PAIR, PAIR_NAMES, "XMR1", "mr") == pytest.approx(8.6e-15)
    with pytest.raises(hlo_model.ModelError, match="no channel terminal"):
        hlo_model.terminal_side(point, PAIR["XMR1"], "XMR1", "s")


def test_the_state_check_refuses_another_state():
    volts = {"m": 1.2, "m_n": 0.85, "s": 1.2, "s_n": 0.85, "Q": 1.2, "Q_N": 0.85}
    point = {hlo_model.node_probe(net): value for net, value in volts.items()}
    hlo_model.check_state(point, "CK high")
    with pytest.raises(hlo_model.ModelError, match="not the state"):
        hlo_model.check_state(point, "CK low")
    point[hlo_model.node_probe("m_n")] = 1.2 - 0.09
    with pytest.raises(hlo_model.ModelError, match="m differential 90 mV"):
        hlo_model.check_state(point, "CK high")


def test_wiring_counts_the_complement_twice():
    elements = hlo_model.read_elements(CASES / "netlist.spice", "hlo_tff")
    # m: 2 x 10f + 2f + 1.5f = 23.5 fF (the capacitor from m to m is no load); m_n: 2 x 10f + 4f = 24 fF
    assert hlo_model.wiring(elements, "m", "m_n") == pytest.approx(23.5e-15)
    assert hlo_model.wiring(elements, "m_n", "m") == pytest.approx(24e-15)
    assert hlo_model.fingers(elements, "X3") == 2
    assert hlo_model.fingers(elements, "X4") == 1
    assert hlo_model.read_loads(elements) == {"m": "X1", "m_n": "X2"}


def test_a_garbled_capacitor_or_a_load_off_vdd_fails():
    garbled = hlo_model.read_elements(CASES / "netlist_garbled.spice", "hlo_tff")
    with pytest.raises(hlo_model.ModelError, match="unreadable number: 1.5q"):
        hlo_model.wiring(garbled, "m", "m_n")
    with pytest.raises(hlo_model.ModelError, match="does not hang from VDD"):
        hlo_model.read_loads(hlo_model.read_elements(CASES / "netlist_no_vdd.spice", "hlo_tff"))
    with pytest.raises(hlo_model.ModelError, match="no subcircuit no_such_cell"):
        hlo_model.read_elements(CASES / "netlist.spice", "no_such_cell")


def test_a_missing_toggle_bench_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "tessel.toggle", None)
    with pytest.raises(hlo_model.ModelError, match="toggle bench is missing"):
        hlo_model.bench_rate(EXTRACTED, bench.corner_of("typ_1p20V_25C"), Path("unused"), 1)


# the extracted cell

@pytest.mark.slow
def test_the_model_of_the_extracted_cell_at_typ(tmp_path):
    assert EXTRACTED.is_file(), "%s is missing; make extract writes it" % EXTRACTED
    corner = bench.corner_of("typ_1p20V_25C")
    model = hlo_model.model_corner(EXTRACTED, SCHEMATIC, corner, tmp_path)
    w, l = bench.read_loads(SCHEMATIC)["XRM1"]
    for latch in model.latches:
        assert 200e-6 < latch.reading.gmmax < 5e-3
        # the operating point's load against the hand calculation of the kit's rppd, body and heads
        assert latch.node.rl == pytest.approx(bench.load_ohms(w, l, "typ", corner["temp"]), rel=0.02)
        assert latch.node.wiring > 0
    assert math.isfinite(model.f_toggle) and model.f_toggle > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slower_latch_sets_the_toggle_rate_in_either_order(order):
    latches = [hlo_model.LatchModel("master", None, None, None, 0, 0.7, 0.1, 370e-12, 410e-12, 427e-12),
               hlo_model.LatchModel("slave", None, None, None, 0, 0.7, 0.1, 470e-12, 460e-12, 532e-12)]
    assert hlo_model.slowest([latches[k] for k in order]).name == "slave"


def test_no_latch_fails():
    with pytest.raises(hlo_model.ModelError):
        hlo_model.slowest([])
