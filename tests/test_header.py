"""Header study: variant sizes, measurements, hand calculations and the area reader."""
import json
from pathlib import Path

import numpy as np
import pytest
import yaml

from tessel import bench, header

ROOT = Path(__file__).resolve().parent.parent
BASE = yaml.safe_load((ROOT / "cells/dh_pswitch/dh_pswitch.yaml").read_text())
VDD = 1.2


def sizes(finger=1.0):
    base = yaml.safe_load((ROOT / "cells/dh_pswitch/dh_pswitch.yaml").read_text())
    base["header"]["finger"] = finger
    return base


# variants

def test_the_kit_gives_the_least_lengths():
    assert header.least_length("sg13_lv_pmos") == pytest.approx(0.13)
    assert header.least_length("sg13_hv_pmos") == pytest.approx(0.40)


def test_a_garbled_kit_parameter_file_fails(tmp_path):
    tech = tmp_path / "tech.json"
    tech.write_text(json.dumps({"techParams": {"pmosHV_minL": "0.4x"}}))
    with pytest.raises(header.HeaderError, match="pmosHV_minL"):
        header.least_length("sg13_hv_pmos", tech)


@pytest.mark.parametrize("length, right", [(0.40, True), (0.39, False)])
def test_a_header_shorter_than_the_kit_allows_fails(monkeypatch, length, right):
    monkeypatch.setitem(header.KINDS, "hv_test", ("sg13_hv_pmos", length, None))
    if right:
        assert header.variant(BASE, "hv_test", 4).length == length
    else:
        with pytest.raises(header.HeaderError, match="shorter"):
            header.variant(BASE, "hv_test", 4)


@pytest.mark.parametrize("finger, right", [(1.2, True), (1.21, False)])
def test_a_finger_wider_than_the_row_allows_fails(finger, right):
    if right:
        assert header.variant(sizes(finger), "lv_min", 2.4).fingers == 2
    else:
        with pytest.raises(header.HeaderError, match="does not fit"):
            header.variant(sizes(finger), "lv_min", 2 * finger)


@pytest.mark.parametrize("kind, width, fingers, drawn", [("lv_min", 2.5, 3, 3.0), ("lv_min", 4.0, 4, 4.0),
                                                         ("hv_min", 2.0, 3, 2.4), ("hv_min", 4.0, 5, 4.0)])
def test_a_width_is_drawn_in_whole_fingers_at_least_as_wide(kind, width, fingers, drawn):
    item = header.variant(BASE, kind, width)
    assert (item.fingers, item.width) == (fingers, drawn)


def test_a_header_of_no_width_fails():
    with pytest.raises(header.HeaderError, match="positive"):
        header.variant(BASE, "lv_min", 0)


def test_a_variant_is_the_template_filled_with_its_sizes():
    item = header.variant(BASE, "hv_min", 8)
    text = header.fill((ROOT / "cells/dh_pswitch/dh_pswitch.spice.in").read_text(), item.sizes)
    assert header.header_device(text) == ("XH", "sg13_hv_pmos", ["w=8u", "l=0.4u", "ng=10"])
    assert BASE["header"]["model"] == "sg13_lv_pmos"


@pytest.mark.parametrize("devices, count", [([], 0), (["XA VDD g VDDG VDDG p", "XB VDDG g VDD VDDG p"], 2)])
def test_a_cell_without_exactly_one_header_fails(devices, count):
    text = "\n".join([".subckt dh_pswitch SLEEP SLEEP_O VDDG VDD VSS", *devices, ".ends"])
    with pytest.raises(header.HeaderError, match="%d devices" % count):
        header.header_device(text)


# stimulus

def test_the_counter_is_zeroed_then_counts_every_hit_in_the_window():
    edges = header.counting_edges()
    sck_falls = [t for t, signal, level in edges if signal == "SCK" and level == 0]
    shift_fall = [t for t, signal, level in edges if signal == "SHIFT" and level == 0]
    hits = [t for t, signal, level in edges if signal == "HIT" and level == 1]
    assert len(sck_falls) == 8 and shift_fall[0] > sck_falls[-1] + header.SLEW
    assert len(hits) == header.HITS and header.WINDOW[0] == hits[0] and hits[-1] < header.WINDOW[1]


# measurements

def rail(dips, step=1e-11):
    """A VDD waveform at VDD with triangular dips (start s, depth V) 1 ns wide, from 0 to 4 ns."""
    time = np.arange(0, 4e-9 + step / 2, step)
    volts = np.full_like(time, VDD)
    for start, depth in dips:
        volts -= depth * np.clip(1 - np.abs(time - start - 0.5e-9) / 0.5e-9, 0, None)
    return {"time": time, "v(vdd)": volts}


@pytest.mark.parametrize("dips", [[(0.5e-9, 0.02), (2.5e-9, 0.05)], [(0.5e-9, 0.05), (2.5e-9, 0.02)]])
def test_the_worst_droop_is_the_deeper_dip_in_either_order(dips):
    mean, worst, when = header.droop(rail(dips), VDD, 0, 4000)
    deeper = max(dips, key=lambda dip: dip[1])
    assert worst == pytest.approx(0.05)
    assert when == pytest.approx(deeper[0] + 0.5e-9)
    assert mean == pytest.approx((0.02 + 0.05) * 0.5e-9 / 4e-9, rel=1e-3)


def test_a_window_the_waveform_does_not_cover_fails():
    with pytest.raises(header.HeaderError, match="does not cover"):
        header.droop(rail([]), VDD, 0, 4100)


def test_the_current_drawn_is_the_negated_source_current():
    wave = {"time": np.array([0, 1e-9, 2e-9]), "i(vvdd)": np.array([-1e-6, -3e-6, -1e-6])}
    assert header.supply_current(wave, "vvdd", 0, 2000) == (pytest.approx(2e-6), pytest.approx(3e-6))


def wake_wave(top, early=0.0):
    """SLEEP falls at 1 ns; VDD starts at early and ramps linearly from 2 to 4 ns up to top."""
    time = np.linspace(0, 10e-9, 1001)
    sleep = np.interp(time, [0, 1e-9, 1.1e-9, 10e-9], [VDD, VDD, 0, 0])
    vdd = np.interp(time, [0, 2e-9, 4e-9, 10e-9], [early, early, top, top])
    current = -np.interp(time, [0, 2e-9, 2.5e-9, 4e-9, 10e-9], [0, 0, 1e-3, 0, 0])
    return {"time": time, "v(sleep)": sleep, "v(vdd)": vdd, "i(vvddg)": current}


def test_the_wake_up_runs_from_sleep_at_half_to_the_rail_at_ninety_percent():
    delay, inrush, charge = header.wake(wake_wave(VDD), VDD)
    assert delay == pytest.approx(2e-9 + 0.9 * 2e-9 - 1.05e-9, abs=2e-12)
    assert inrush == pytest.approx(1e-3)
    assert charge == pytest.approx(1e-3 * 2e-9 / 2, rel=0.02)


@pytest.mark.parametrize("top, right", [(0.901 * VDD, True), (0.899 * VDD, False)])
def test_a_rail_that_stops_short_of_ninety_percent_fails(top, right):
    if right:
        assert header.wake(wake_wave(top), VDD)[0] > 0
    else:
        with pytest.raises(header.HeaderError, match="never rises"):
            header.wake(wake_wave(top), VDD)


@pytest.mark.parametrize("early, right", [(0.11, True), (0.13, False)])
def test_a_rail_that_is_up_before_sleep_falls_fails(early, right):
    if right:
        assert header.wake(wake_wave(VDD, early), VDD)[0] > 0
    else:
        with pytest.raises(header.HeaderError, match="not off"):
            header.wake(wake_wave(VDD, early), VDD)


@pytest.mark.parametrize("levels, right", [((0, VDD), True), ((0, 0), False), ((VDD, VDD), False)])
def test_the_pixel_must_have_counted(levels, right):
    time = np.array([0, header.FIRST_HIT * 1e-12, header.WINDOW[1] * 1e-12])
    wave = {"time": time, "v(so)": np.array([levels[0], levels[0], levels[1]])}
    if right:
        header.check_counted(wave, VDD)
    else:
        with pytest.raises(header.HeaderError, match="did not count"):
            header.check_counted(wave, VDD)


# hand calculations and limits

def test_the_subthreshold_extrapolation_at_a_known_point():
    # gm/Id = 25 /V over 0.1 V is a factor of exp(-2.5)
    assert header.subthreshold_current(1e-9, 25e-9) == pytest.approx(82.085e-12, rel=1e-4)
    with pytest.raises(header.HeaderError, match="positive"):
        header.subthreshold_current(0.0, 25e-9)


def test_the_ohmic_droop_at_a_known_point():
    assert header.ohmic_droop(30e-6, 2e-3) == pytest.approx(15e-3)
    with pytest.raises(header.HeaderError, match="positive"):
        header.ohmic_droop(30e-6, -2e-3)


@pytest.mark.parametrize("simulated, right", [(1.24, True), (1.26, False), (1 / 1.24, True), (1 / 1.26, False),
                                              (2.0, False), (0.5, False)])
def test_a_check_agrees_within_its_tolerance_either_way(simulated, right):
    assert header.agrees(simulated, 1.0) is right


def row(name, worst, ratios):
    return {"variant": name, "corners": {corner: {"droop_worst_v": worst, "standby_ratio": r}
                                         for corner, r in zip(header.CORNERS, ratios)}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_droop_is_picked_in_either_order(order):
    rows = [row("a", 0.03, (20, 12)), row("b", 0.02, (30, 11))][::order]
    assert header.least_droop(rows, header.CORNERS[1])["variant"] == "b"


@pytest.mark.parametrize("slow_ratio, picked", [(10.01, "b"), (9.99, "a")])
def test_a_variant_just_below_the_standby_ratio_is_not_picked(slow_ratio, picked):
    rows = [row("a", 0.03, (20, 12)), row("b", 0.02, (30, slow_ratio))]
    assert header.least_droop(rows, header.CORNERS[1])["variant"] == picked


def test_a_judged_check_beyond_tolerance_is_an_error_and_an_unjudged_one_is_kept():
    found, errors = {}, []
    header.compare(found, "dc_droop_check", 2.0, 1.0, True, errors, "x")
    header.compare(found, "mean_droop_check", 2.0, 1.0, False, errors, "x")
    assert found == {"dc_droop_check": 2.0, "dc_droop_check_judged": True,
                     "mean_droop_check": 2.0, "mean_droop_check_judged": False}
    assert errors == ["x: dc_droop_check differs from its check by a factor of 2.00"]


# inputs

def test_a_missing_netlist_fails(tmp_path):
    study = header.Study(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", [], [], None, 1)
    with pytest.raises(bench.BenchError, match="missing"):
        study.run()


# operating points and their hand calculations

@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    """Operating points of two headers, lv at the typical and hv at the slow corner, at a 10 uA load."""
    out = tmp_path_factory.mktemp("header")
    found = {}
    for kind, corner in (("lv_min", "typ_1p20V_25C"), ("hv_min", "slow_1p08V_125C")):
        item = header.variant(BASE, kind, 4)
        study = header.Study(out, None, None, [], [item], item, 1)
        study.prepare(item)
        found[kind] = study.operating(bench.corner_of(corner, limits_file=bench.BLOCK_LIMITS), item, 10e-6)
    return found


@pytest.mark.parametrize("kind", ["lv_min", "hv_min"])
def test_the_off_current_matches_its_subthreshold_extrapolation(operating, kind):
    figures = operating[kind]
    assert header.agrees(figures["header_off_a"], figures["off_hand_a"])
    assert not header.agrees(figures["header_off_a"], 2 * figures["off_hand_a"])
    assert figures["off_a"] > figures["header_off_a"] + figures["header_junction_a"]


@pytest.mark.parametrize("kind", ["lv_min", "hv_min"])
def test_the_droop_at_a_dc_load_matches_the_load_times_r_on(operating, kind):
    figures = operating[kind]
    assert header.agrees(figures["dc_droop_v"], figures["dc_droop_hand_v"])
    assert not header.agrees(figures["dc_droop_v"], 2 * figures["dc_droop_hand_v"])


# area

def write_gds(path, boxes, cell="dh_pswitch", layer=header.BOUNDARY):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_the_area_is_the_boundary_box(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", [(0, 0, 6.24, 7.56)])
    assert header.boundary_area(gds) == pytest.approx(6.24 * 7.56)


@pytest.mark.parametrize("boxes, layer, count", [([], header.BOUNDARY, 0),
                                                 ([(0, 0, 1, 1), (2, 0, 3, 1)], header.BOUNDARY, 2),
                                                 ([(0, 0, 1, 1)], (189, 0), 0)])
def test_a_layout_without_exactly_one_boundary_fails(tmp_path, boxes, layer, count):
    gds = write_gds(tmp_path / "cell.gds", boxes, layer=layer)
    with pytest.raises(header.HeaderError, match="%d boundary" % count):
        header.boundary_area(gds)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="missing"):
        header.boundary_area(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(header.HeaderError, match="unreadable"):
        header.boundary_area(garbled)
    with pytest.raises(header.HeaderError, match="holds no cell"):
        header.boundary_area(write_gds(tmp_path / "other.gds", [(0, 0, 1, 1)], cell="other"))


def test_a_missing_layout_generator_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="generator"):
        header.draw(tmp_path / "sizes.yaml", tmp_path / "gds", ROOT / "cells/dh_pswitch/none.rb")
