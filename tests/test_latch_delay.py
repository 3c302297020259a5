"""The slave's delay after a clock edge against ln 2 RL C: the hand figure, the wave readers, the count and one run."""
import math
from pathlib import Path

import numpy as np
import pytest

from tessel import bench, hlo_model, latch_delay

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/hlo_model"
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"
PROBES = ["v(ck)", "v(ck_n)"] + [bench.hlo_node_probe(net) for net in latch_delay.WATCHED]


# the hand figure

def test_hand_figure_against_a_hand_calculation():
    # ln 2 x 6975 ohm x 60 fF = 0.6931472 x 4.185e-10 s = 290.08 ps, the customary 0.69 RL C within 0.5%
    found = latch_delay.rc_delay(6975.0, 60e-15)
    assert found == pytest.approx(290.08e-12, rel=1e-4)
    assert found == pytest.approx(0.69 * 6975.0 * 60e-15, rel=5e-3)


@pytest.mark.parametrize("rl, c", [(0.0, 60e-15), (6975.0, -1e-15), (math.nan, 60e-15), (6975.0, math.inf)])
def test_hand_figure_needs_a_positive_load_and_capacitance(rl, c):
    with pytest.raises(latch_delay.LatchDelayError, match="positive"):
        latch_delay.rc_delay(rl, c)


# the 50% crossing

def ramp(peak, time=np.linspace(0, 1000e-12, 1001)):
    """0.95 V until 300 ps, then linear to peak at 500 ps, flat after."""
    return time, np.interp(time, [0, 300e-12, 500e-12, 1000e-12], [0.95, 0.95, peak, peak])


def test_a_rising_edge_is_timed_at_its_level():
    time, wave = ramp(1.2)
    # 1.075 V is half-way up the ramp, at 400 ps
    assert latch_delay.crossing(time, wave, 1.075, 100e-12) == pytest.approx(400e-12, abs=1e-15)


def test_an_exponential_rise_crosses_its_middle_at_ln_2_tau():
    time = np.linspace(0, 3000e-12, 3001)
    wave = 0.95 + 0.25 * (1 - np.exp(-np.clip(time - 250e-12, 0, None) / 400e-12))
    found = latch_delay.crossing(time, wave, 1.075, 225e-12)
    assert found - 250e-12 == pytest.approx(math.log(2) * 400e-12, abs=0.05e-12)


@pytest.mark.parametrize("peak, crosses", [(1.074, False), (1.076, True)])
def test_a_wave_just_short_of_the_level_never_crosses(peak, crosses):
    time, wave = ramp(peak)
    if crosses:
        assert latch_delay.crossing(time, wave, 1.075, 100e-12) > 300e-12
    else:
        with pytest.raises(latch_delay.LatchDelayError, match="never reaches"):
            latch_delay.crossing(time, wave, 1.075, 100e-12)


def test_the_first_crossing_counts():
    time = np.linspace(0, 1000e-12, 1001)
    wave = np.interp(time, [0, 200e-12, 300e-12, 400e-12, 500e-12], [0.9, 0.9, 1.1, 1.0, 1.2])
    # up through 1.05 V at 275 ps, back under it at 350 ps and up again at 425 ps
    assert latch_delay.crossing(time, wave, 1.05, 100e-12) == pytest.approx(275e-12, abs=1e-15)


def test_a_wave_already_above_the_level_or_a_time_outside_it_fails():
    time, wave = ramp(1.2)
    with pytest.raises(latch_delay.LatchDelayError, match="already at or above"):
        latch_delay.crossing(time, wave, 1.075, 450e-12)
    with pytest.raises(latch_delay.LatchDelayError, match="does not hold"):
        latch_delay.crossing(time, wave, 1.075, 1200e-12)


@pytest.mark.parametrize("moved, flat", [(0.0049, True), (0.0051, False)])
def test_a_level_must_be_settled(moved, flat):
    # flat at 1.1 V up to 500 ps, then up by `moved` at 1000 ps
    time = np.linspace(0, 1000e-12, 101)
    wave = np.interp(time, [0, 500e-12, 1000e-12], [1.1, 1.1, 1.1 + moved])
    window = (500e-12, 1000e-12)
    if flat:
        assert latch_delay.flat_level(time, wave, *window, "s") == pytest.approx(1.1 + moved)
    else:
        with pytest.raises(latch_delay.LatchDelayError, match="not a settled level"):
            latch_delay.flat_level(time, wave, *window, "s")
    with pytest.raises(latch_delay.LatchDelayError, match="under two points"):
        latch_delay.flat_level(time, wave, 501e-12, 505e-12, "s")


# which node rises

@pytest.mark.parametrize("rising", ["s", "s_n"])
def test_the_rising_node_is_found_in_either_order(rising):
    falling = "s_n" if rising == "s" else "s"
    levels = {rising: (0.957, 1.197), falling: (1.199, 0.813)}
    assert latch_delay.released_node(levels, "s", "s_n") == (rising, falling)


@pytest.mark.parametrize("levels, message", [
    ({"s": (1.2, 1.1), "s_n": (0.95, 0.9)}, "0 of s and s_n rise"),
    ({"s": (0.95, 1.2), "s_n": (0.95, 1.1)}, "2 of s and s_n rise"),
    # a differential of 99 mV before or after the edge is just short of LEAST_HELD
    ({"s": (1.2, 0.8), "s_n": (1.101, 1.2)}, "not a new state"),
    ({"s": (1.2, 1.101), "s_n": (0.95, 1.2)}, "not a new state"),
])
def test_a_slave_that_does_not_change_state_fails(levels, message):
    with pytest.raises(latch_delay.LatchDelayError, match=message):
        latch_delay.released_node(levels, "s", "s_n")


def test_a_differential_of_just_over_the_least_held_passes():
    levels = {"s": (1.2, 1.099), "s_n": (1.099, 1.2)}
    assert latch_delay.released_node(levels, "s", "s_n") == ("s_n", "s")


def synthetic(rising, tau=300e-12, start=255e-12):
    """A made-up edge: the clock crosses at 225 ps, one slave node rises 250 mV with tau from start, the other falls."""
    time = np.linspace(0, latch_delay.STOP * 1e-12, latch_delay.STOP + 1)
    step = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    falling = "s_n" if rising == "s" else "s"
    waves = {"time": time, "v(ck)": np.interp(time, [0, 200e-12, 250e-12], [0.85, 0.85, 1.2]),
             "v(ck_n)": np.interp(time, [0, 200e-12, 250e-12], [1.2, 1.2, 0.85]),
             bench.hlo_node_probe(rising).lower(): 0.95 + 0.25 * step,
             bench.hlo_node_probe(falling).lower(): 1.2 - 0.385 * step}
    for net, volts in (("m", 0.81), ("m_n", 1.2), ("Q", 1.2), ("Q_N", 0.8)):
        waves[bench.hlo_node_probe(net).lower()] = np.full_like(time, volts)
    return waves


@pytest.mark.parametrize("rising", ["s_n", "s"])
def test_the_edge_is_timed_from_the_clock_crossing_to_the_middle_of_the_rise(rising):
    node, levels, clock_s, node_s = latch_delay.timing(synthetic(rising))
    assert node == rising
    assert levels[rising] == pytest.approx((0.95, 1.2), abs=1e-6)
    assert clock_s == pytest.approx(225e-12, abs=1e-15)
    # 255 ps + ln 2 x 300 ps = 462.94 ps
    assert node_s == pytest.approx(255e-12 + math.log(2) * 300e-12, abs=0.05e-12)


def test_a_node_still_rising_at_the_end_fails():
    # with tau = 6 ns, s falls 11.6 mV and s_n rises 7.6 mV over the last 1.2 ns of the run
    with pytest.raises(latch_delay.LatchDelayError, match="after the edge moves"):
        latch_delay.timing(synthetic("s_n", tau=6e-9))


@pytest.mark.parametrize("creep_mv, settles", [(0.0, True), (4.9, True), (5.1, False)])
def test_a_further_net_must_settle_too(creep_mv, settles):
    waves = synthetic("s_n")
    time = waves["time"]
    # mr rises 250 mV with s_n, then creeps by creep_mv over the last TAIL of the run
    waves["v(xdut.mr)"] = (0.64 + 0.25 * (1 - np.exp(-np.clip(time - 255e-12, 0, None) / 300e-12))
                           + creep_mv * 1e-3 * np.clip(time - time[-1] + latch_delay.TAIL * 1e-12, 0, None)
                           / (latch_delay.TAIL * 1e-12))
    nets = latch_delay.WATCHED + ("mr",)
    if settles:
        node, levels, _, _ = latch_delay.timing(waves, nets)
        assert node == "s_n" and levels["mr"] == pytest.approx((0.64, 0.89 + creep_mv * 1e-3), abs=1e-6)
    else:
        with pytest.raises(latch_delay.LatchDelayError, match="mr after the edge moves 5.1 mV"):
            latch_delay.timing(waves, nets)


def test_the_edge_clock_crosses_at_the_middle_of_its_ramp():
    corner = {"vdd": 1.2}
    lines = latch_delay.edge_clock(corner)
    text = " ".join(lines)
    # CK from 0.85 V to 1.2 V and CK_N back, each from 200 ps over 50 ps, so they cross at 225 ps
    assert "2e-10 0.85 2.5e-10 1.2" in text and "2e-10 1.2 2.5e-10 0.85" in text


def test_the_state_after_the_edge_is_the_masters():
    assert latch_delay.AFTER == {"CK": 1, "m": 0, "s": 0, "Q": 0}
    nodeset = bench.hlo_state_nodeset(latch_delay.AFTER, 1.2)
    assert "v(xdut.s)=0.85 v(xdut.s_n)=1.2" in nodeset and "v(Q)=0.85 v(Q_N)=1.2" in nodeset


def test_the_edge_starts_from_the_held_levels():
    levels = dict(s=1.1927, s_n=0.9795, m=0.8578, m_n=1.1872, Q=1.1859, Q_N=0.8467)
    point = {bench.hlo_node_probe(net): volts for net, volts in levels.items()}
    nodeset = latch_delay.held_nodeset(dict(point, **{"v(xdut.sl)": 0.64, "v(xdut.m1)": 0.5}))
    assert nodeset == (".nodeset v(xdut.s)=1.1927 v(xdut.s_n)=0.9795 v(xdut.m)=0.8578 v(xdut.m_n)=1.1872 "
                       "v(Q)=1.1859 v(Q_N)=0.8467 v(xdut.sl)=0.64")
    del point["v(Q_N)"]
    with pytest.raises(latch_delay.LatchDelayError, match="no level of Q_N"):
        latch_delay.held_nodeset(point)


# the wave file

def write_wave(path, stop_ps=latch_delay.STOP, garble=False):
    rows = [" ".join(["time"] + PROBES)]
    for ps in np.linspace(0, stop_ps, 11):
        rows.append(" ".join(["%.6e" % (ps * 1e-12)] + ["1.0"] * len(PROBES)))
    if garble:
        rows[5] = rows[5].replace("1.0", "1.O", 1)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_a_whole_wave_file_reads(tmp_path):
    waveform = latch_delay.read_wave(write_wave(tmp_path / "edge.txt"), PROBES)
    assert set(waveform) == {"time"} | {probe.lower() for probe in PROBES}


@pytest.mark.parametrize("case, message",
                         [("missing", "missing"), ("garbled", "unparsed"), ("short", "before the end")])
def test_a_missing_garbled_or_short_wave_file_fails(tmp_path, case, message):
    path = tmp_path / "edge.txt"
    if case == "garbled":
        write_wave(path, garble=True)
    elif case == "short":
        write_wave(path, stop_ps=latch_delay.STOP - 1000)
    with pytest.raises(bench.BenchError, match=message):
        latch_delay.read_wave(path, PROBES)


# the count

DEVICES = {
    "XA": ("s_n", "s", "sl", "7u", "0.13u"),
    "XB": ("s", "s_n", "sl", "7u", "0.13u"),
    # written source first, as the extractor writes some devices
    "XC": ("sr", "m", "s_n", "10u", "0.13u"),
    "XD": ("m", "s", "mr", "10u", "0.13u"),
}
NAMES = {"XA": "X1", "XB": "X2", "XC": "X3", "XD": "X4"}
BULKS = {name: "VSS" for name in DEVICES}
VALUES = {"X1": dict(cgs=1.0, cgd=0.01, cgb=0.1, cgsol=3.4, cgdol=3.3, cjd=2.0, cjs=1.2),
          "X2": dict(cgs=1.0, cgd=0.02, cgb=0.3, cgsol=3.4, cgdol=3.3, cjd=2.0, cjs=1.2),
          "X3": dict(cgs=0.001, cgd=0.005, cgb=0.4, cgsol=4.8, cgdol=4.7, cjd=3.0, cjs=1.7),
          "X4": dict(cgs=9.0, cgd=9.0, cgb=9.0, cgsol=9.0, cgdol=9.0, cjd=9.0, cjs=9.0)}


def typed_point(**volts):
    nets = dict(s_n=0.95, s=1.2, sl=0.55, sr=0.6, m=0.85, mr=0.5)
    nets.update(volts)
    point = {bench.hlo_node_probe(net): value for net, value in nets.items()}
    for name, values in VALUES.items():
        point.update({hlo_model.device_probe(name, p): value * 1e-15 for p, value in values.items()})
    return point


def by_other(parts):
    return {(part.device, part.other): round(part.farads * 1e15, 6) for part in parts}


def test_the_node_carries_each_gate_and_channel_terminal_on_it():
    parts = latch_delay.device_parts(typed_point(), DEVICES, BULKS, NAMES, "s_n")
    # XA's drain: cgd + cgdol = 3.31 fF to its gate s, cjd 2.0 fF to VSS
    # XB's gate: cgd + cgdol = 3.32 fF to s (its drain, above sl), cgs + cgsol = 4.4 fF to sl, cgb 0.3 fF
    # XC's source net sits above its drain net, so PSP's drain is s_n: 4.705 fF to m, cjd 3.0 fF; XD is not on s_n
    assert by_other(parts) == {("XA", "s"): 3.31, ("XA", "VSS"): 2.0, ("XB", "s"): 3.32, ("XB", "sl"): 4.4,
                               ("XB", "VSS"): 0.3, ("XC", "m"): 4.705, ("XC", "VSS"): 3.0}
    assert sum(part.farads for part in parts) == pytest.approx(21.035e-15)
    point = typed_point()
    for member in ("XA", "XC"):
        channel = sum(part.farads for part in parts if part.device == member)
        assert channel == pytest.approx(hlo_model.terminal_capacitance(point, DEVICES, NAMES, member, "s_n"))


def test_a_channel_terminal_takes_the_side_of_its_potential_in_either_order():
    # with s_n below sl, XA's s_n is PSP's source: cgs + cgsol = 4.4 fF to s and cjs 1.2 fF
    parts = latch_delay.device_parts(typed_point(s_n=0.5), DEVICES, BULKS, NAMES, "s_n")
    assert by_other(parts)[("XA", "s")] == 4.4 and by_other(parts)[("XA", "VSS")] == 1.2


def test_a_device_with_two_terminals_on_the_node_or_none_there_fails():
    tied = dict(DEVICES, XE=("s_n", "s_n", "sl", "1u", "0.13u"))
    with pytest.raises(latch_delay.LatchDelayError, match="does not split"):
        latch_delay.device_parts(typed_point(), tied, BULKS, NAMES, "s_n")
    with pytest.raises(latch_delay.LatchDelayError, match="no transistor"):
        latch_delay.device_parts(typed_point(), DEVICES, BULKS, NAMES, "q_n")


def test_the_mean_of_two_operating_points():
    before = [latch_delay.Part("XO2", "gate", "qs", 4.9e-15)]
    after = [latch_delay.Part("XO2", "gate", "qs", 6.8e-15)]
    assert latch_delay.mean_parts([before, after])[0].farads == pytest.approx(5.85e-15)


def test_the_wiring_by_net_of_a_node():
    elements = hlo_model.read_elements(CASES / "netlist.spice", "hlo_tff")
    # the case netlist: Cw1 m m_n 10f, Cw2 m VSS 2e-15, Cw3 s m 1.5f, and Cw5 from m to m, which is no load
    wired = latch_delay.wiring_by_net(elements, "m")
    assert wired == pytest.approx({"m_n": 10e-15, "VSS": 2e-15, "s": 1.5e-15})
    assert latch_delay.wiring_by_net(elements, "s") == pytest.approx({"m": 1.5e-15})
    garbled = hlo_model.read_elements(CASES / "netlist_garbled.spice", "hlo_tff")
    with pytest.raises(bench.BenchError, match="unreadable number"):
        latch_delay.wiring_by_net(garbled, "m")


def test_the_nets_that_couple_to_the_slave():
    wired = {"s_n": {"s": 1e-15, "VSS": 2e-15, "CK": 1e-17}, "s": {"s_n": 1e-15, "vbi": 1e-15, "0": 1e-16}}
    found = latch_delay.neighbours(DEVICES, BULKS, wired, ("s", "s_n"))
    # XA, XB, XC and XD each have a terminal on s or s_n; the supplies and the slave's own nets are left out
    assert found == ["CK", "m", "mr", "sl", "sr", "vbi"]


def test_an_element_of_another_kind_on_the_node_fails():
    extracted = {"X1": ("s_n", "s", "sl", "7u", "0.13u")}
    drawn = {"XSL1": ("s_n", "s", "sl", "7u", "0.13u")}
    elements = {"X1": (["s_n", "s", "sl", "VSS", "sg13_lv_nmos"], {}), "X2": (["VDD", "s_n", "VSS", "rppd"], {}),
                "Cw1": (["s", "s_n", "1f"], {})}
    latch_delay.check_elements(elements, extracted, drawn, "s_n")
    with pytest.raises(latch_delay.LatchDelayError, match="neither"):
        latch_delay.check_elements(dict(elements, X9=(["s_n", "VDD", "VDD", "VDD", "sg13_lv_pmos"], {})),
                                   extracted, drawn, "s_n")
    with pytest.raises(latch_delay.LatchDelayError, match="2 extracted transistors"):
        latch_delay.check_elements(elements, dict(extracted, X5=("s_n", "VSS", "VSS", "1u", "0.13u")), drawn, "s_n")


# the Miller-equivalent count

def test_the_factor_against_a_hand_calculation():
    # the node rises 250 mV
    assert latch_delay.miller_factor(-0.5, 0.25) == pytest.approx(3.0)
    assert latch_delay.miller_factor(0.25, 0.25) == pytest.approx(0.0)
    assert latch_delay.miller_factor(0.0, 0.25) == 1.0
    # s falls 385 mV: 1 + 385 / 250
    assert latch_delay.miller_factor(-0.385, 0.25) == pytest.approx(2.54)


@pytest.mark.parametrize("swing, node_swing, passes", [
    (-0.1, 1e-6, True), (-0.1, 0.0, False), (-0.1, -1e-6, False), (math.nan, 0.25, False), (-0.1, math.inf, False),
])
def test_the_factor_needs_a_rising_node(swing, node_swing, passes):
    if passes:
        assert latch_delay.miller_factor(swing, node_swing) == pytest.approx(1 + 0.1 / 1e-6)
    else:
        with pytest.raises(latch_delay.LatchDelayError, match="Miller factor"):
            latch_delay.miller_factor(swing, node_swing)


def counted_result(parts, wiring, swings):
    """s_n rising 250 mV, from 0.95 V to 1.2 V."""
    return latch_delay.Result("typ", "s_n", 0.95, 1.2, 225e-12, 900e-12, 6232.0, parts, wiring, swings)


def test_the_node_capacitance_against_a_hand_calculation():
    parts = [latch_delay.Part("XSL2", "gate", "s", 3.4e-15), latch_delay.Part("XO2", "gate", "Q", 4.9e-15),
             latch_delay.Part("XSL1", "drain", "VSS", 2.0e-15), latch_delay.Part("XSL2", "gate", "sl", 3.5e-15)]
    wiring = {"s": 14.9e-15, "Q": 6.7e-15, "VSS": 2.4e-15}
    result = counted_result(parts, wiring, {"s": -0.385, "Q": -0.395, "VSS": 0.0, "sl": 0.125})
    # factors: s 1 + 385 / 250 = 2.54, Q 1 + 395 / 250 = 2.58, VSS 1, sl 1 - 125 / 250 = 0.5
    # devices 3.4 x 2.54 + 4.9 x 2.58 + 2.0 + 3.5 x 0.5 = 25.028 fF
    # wiring 14.9 x 2.54 + 6.7 x 2.58 + 2.4 = 57.532 fF
    figures = result.figures()
    assert figures["device_ff"] == pytest.approx(25.028)
    assert figures["wiring_ff"] == pytest.approx(57.532)
    assert figures["node_ff"] == pytest.approx(82.56)
    # ln 2 x 6232 ohm x 82.56 fF = 356.63 ps
    assert figures["rc_delay_ps"] == pytest.approx(356.63, abs=0.01)


@pytest.mark.parametrize("swings, node_ff, first", [
    ({"a": -0.5, "b": 0.25}, 6.0, "a"),
    ({"a": 0.25, "b": -0.5}, 15.0, "b"),
])
def test_each_net_takes_its_own_swing_in_either_order(swings, node_ff, first):
    # 2 fF to a and 5 fF to b; the net moving 500 mV against the node counts 3 times, the one following it 0 times
    result = counted_result([latch_delay.Part("XA", "gate", "a", 2e-15)], {"b": 5e-15}, swings)
    assert result.figures()["node_ff"] == pytest.approx(node_ff)
    assert latch_delay.breakdown(result)[2].split()[0] == first


def test_a_net_without_a_swing_fails():
    result = counted_result([latch_delay.Part("XO2", "gate", "Q", 4.9e-15)], {"qs": 0.1e-15}, {"Q": -0.395})
    with pytest.raises(latch_delay.LatchDelayError, match="no swing of qs"):
        result.figures()
    with pytest.raises(latch_delay.LatchDelayError, match="no swing of qs"):
        latch_delay.breakdown(result)


def test_a_count_that_is_not_positive_fails():
    # a node that only couples to a net following it by its own swing has no capacitance left
    result = counted_result([latch_delay.Part("XSL2", "gate", "sl", 3.5e-15)], {}, {"sl": 0.25})
    with pytest.raises(latch_delay.LatchDelayError, match="positive"):
        result.figures()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_breakdown_puts_the_largest_count_first_in_either_order(order):
    parts = [latch_delay.Part("XSL2", "gate", "s", 3.4e-15), latch_delay.Part("XO2", "gate", "Q", 4.9e-15),
             latch_delay.Part("XSL2", "gate", "sl", 30e-15)]
    wiring = {"s": 14.9e-15, "Q": 6.7e-15}
    result = counted_result([parts[k] for k in order] + parts[2:], wiring, {"s": -0.385, "Q": -0.395, "sl": 0.24})
    lines = latch_delay.breakdown(result)
    # s counts 46.48 fF, Q 29.93 fF and sl, the largest capacitance, 1.2 fF
    assert [line.split()[0] for line in lines[2:]] == ["s", "Q", "sl"]
    assert lines[2].split()[1:] == ["3.40", "14.90", "-385.0", "2.540", "46.48"]


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = latch_delay.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    assert code != 0
    assert "missing" in capsys.readouterr().err


# the extracted cell

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail("%s is missing; make extract writes it" % EXTRACTED)
    folder = tmp_path_factory.mktemp("latch_delay")
    return latch_delay.measure(str(EXTRACTED), str(SCHEMATIC), bench.corner_of("typ_1p20V_25C"), folder)


@pytest.mark.slow
def test_the_extracted_slave_at_typ(typical):
    assert typical.node in ("s", "s_n")
    assert typical.high - typical.low > hlo_model.LEAST_HELD
    assert typical.wiring > 0 and typical.device > 0
    # the operating point's load against the hand calculation of the kit's rppd
    corner = bench.corner_of(typical.corner)
    loads = hlo_model.read_loads(hlo_model.read_elements(SCHEMATIC, latch_delay.CELL))
    w, l = bench.read_loads(SCHEMATIC)[loads[typical.node]]
    assert typical.rl == pytest.approx(bench.load_ohms(w, l, corner.get("res", "typ"), corner["temp"]), rel=0.02)
    printed = bench.read_values("\n".join(latch_delay.report(typical, EXTRACTED)), latch_delay.FIGURES)
    assert all(math.isfinite(value) and value > 0 for value in printed.values())


@pytest.mark.slow
def test_bench_over_hand_is_within_a_factor_of_two_at_typ(typical):
    assert 0.67 <= typical.figures()["ratio"] <= 1.5
