"""Short tests of the standby bench of the power-gated pixel."""
import os
from pathlib import Path

import numpy as np
import pytest

from tessel import bench, standby

CASES = Path(__file__).parent / "cases"
CORNER = {"name": "typ_1p20V_25C", "vdd": 1.2, "process": "tt", "temp": 25}


def run(end, earlier=None, so=0, vsw=0.03):
    return {"end": end, "earlier": end if earlier is None else earlier, "so": so, "vsw": vsw}


def test_load_shifts_the_pattern_in_msb_first_and_ends_with_sck_low():
    edges = standby.load_edges(0xA5)
    si = [level for _, signal, level in sorted(edges) if signal == "SI"]
    assert si[:8] == [1, 0, 1, 0, 0, 1, 0, 1] and si[-1] == 0
    sck = [(time, level) for time, signal, level in sorted(edges) if signal == "SCK"]
    assert len(sck) == 16 and sck[-1][1] == 0
    assert max(time for time, _, _ in edges) + standby.SLEW < standby.SLEEP_AT


def test_sleep_rises_only_after_the_load():
    assert standby.load_end() < standby.SLEEP_AT - standby.PERIOD


@pytest.mark.parametrize("earlier, fails", [(1.0e-9 * (1 - standby.SETTLED) + 1e-15, False),
                                            (1.0e-9 * (1 - standby.SETTLED) - 1e-14, True),
                                            (1.0e-9 * (1 + standby.SETTLED) + 1e-14, True)])
def test_a_current_just_past_the_settling_bar_fails(earlier, fails):
    if fails:
        with pytest.raises(standby.StandbyError, match="has not settled"):
            standby.settled_current("pixel", 0x55, run(1.0e-9, earlier))
    else:
        assert standby.settled_current("pixel", 0x55, run(1.0e-9, earlier)) == 1.0e-9


@pytest.mark.parametrize("end", [0.0, -1e-9, float("nan")])
def test_no_positive_current_fails(end):
    with pytest.raises(standby.StandbyError, match="not a positive current"):
        standby.settled_current("kit", 0x00, run(end))


@pytest.mark.parametrize("pattern, so, fails", [(0x80, 1, False), (0x80, 0, True), (0x7F, 0, False),
                                                (0x7F, 1, True), (0xFF, None, True)])
def test_the_stored_bit_is_read_before_the_sleep(pattern, so, fails):
    error = standby.stored_error("pixel", pattern, run(1e-9, so=so))
    assert (error is not None) == fails


def test_ratios_and_the_least_in_both_orders():
    pixel = {0x00: 0.3e-9, 0x55: 0.3e-9}
    assert standby.least(standby.ratios(pixel, {0x00: 6e-9, 0x55: 7e-9})) == (0x00, pytest.approx(20.0))
    assert standby.least(standby.ratios(pixel, {0x00: 7e-9, 0x55: 6e-9})) == (0x55, pytest.approx(20.0))


def test_ratio_just_under_ten_is_reported_as_it_is():
    found = standby.ratios({0xAA: 1e-9}, {0xAA: 9.999e-9})
    assert standby.least(found)[1] == pytest.approx(9.999)


def test_patterns_that_differ_fail():
    with pytest.raises(standby.StandbyError, match="patterns"):
        standby.ratios({0x00: 1e-9}, {0x55: 1e-9})
    with pytest.raises(standby.StandbyError, match="no pattern"):
        standby.least({})


def test_header_devices_are_those_between_vddg_and_the_switched_net():
    devices = standby.header_devices(CASES / "standby" / "pixel_header.spice")
    assert [name for name, _, _ in devices] == ["X1", "X2"]


def test_no_header_fails(tmp_path):
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(".subckt pixel SLEEP VDDG VSS\nX1 a b VDDG VDDG sg13_lv_pmos w=1u l=0.13u\n.ends pixel\n")
    with pytest.raises(standby.StandbyError, match="no transistor between VDDG and vdd_sw"):
        standby.header_devices(netlist)


def test_hand_deck_keeps_each_header_device_with_its_terminals_in_place(tmp_path):
    devices = standby.header_devices(CASES / "standby" / "pixel_header.spice")
    text, probes = standby.hand_deck(CORNER, devices, 0.025, tmp_path / "switch.spice", bench.SWITCH_PORTS)
    assert "xhx1 hd hg hs hs sg13_lv_pmos" in text and "xhx2 hs hg hd hs sg13_lv_pmos" in text
    assert "vdrain hd 0 0.025" in text
    assert "xswitch csleep csleep_o cvddg cvddg VSS dh_pswitch" in text
    assert probes == ["i(vsource)", "i(vvddg)", "v(csleep_o)"]


def test_hand_figures():
    good = {"i(vsource)": -0.24e-9, "i(vvddg)": -0.045e-9, "v(csleep_o)": 1.2}
    assert standby.hand_figures(good, 1.2) == (pytest.approx(0.24e-9), pytest.approx(0.045e-9))
    with pytest.raises(standby.StandbyError, match="SLEEP_O"):
        standby.hand_figures(dict(good, **{"v(csleep_o)": bench.HIGH * 1.2 - 1e-3}), 1.2)
    with pytest.raises(standby.StandbyError, match="off current"):
        standby.hand_figures(dict(good, **{"i(vsource)": 1e-12}), 1.2)
    with pytest.raises(standby.StandbyError, match="leakage"):
        standby.hand_figures(dict(good, **{"i(vvddg)": 0.0}), 1.2)
    # a header with its drain at VDDG passes nothing, which is no failure of the comparison
    assert standby.hand_figures(dict(good, **{"i(vsource)": 3e-25}), 1.2)[0] == 0.0


def test_deck_of_the_gated_pixel_and_of_pixel_kit(tmp_path):
    text, probes = standby.deck("pixel", tmp_path / "p.spice", standby.PORTS, CORNER, (0x55,),
                                tmp_path / "w.txt", gated=True)
    assert "vsleep SLEEP 0 pwl(" in text and "rshunt" not in text
    assert "x55 HIT SHUTTER si_55 SCK SHIFT SLEEP sleep_o_55 so_55 supply_55 VSS pixel" in text
    assert probes[:3] == ["i(vsupply_55)", "v(so_55)", "v(x55.vdd_sw)"]
    text, probes = standby.deck("pixel_kit", tmp_path / "k.spice", standby.KIT_PORTS, CORNER, (0x55,),
                                tmp_path / "w.txt", gated=False)
    assert "vsleep" not in text
    assert "x55 HIT SHUTTER si_55 SCK SHIFT so_55 supply_55 VSS pixel_kit" in text
    assert probes == ["i(vsupply_55)", "v(so_55)"]


def test_no_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert standby.main(["--folder", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_a_pixel_without_its_sleep_ports_fails(tmp_path, capsys):
    netlist = tmp_path / "pixel.spice"
    netlist.write_text(".subckt pixel HIT SHUTTER SI SCK SHIFT SO VDD VSS\n.ends pixel\n")
    assert standby.main(["--netlist", str(netlist), "--folder", str(tmp_path)]) == 2
    assert "has ports" in capsys.readouterr().err


def test_a_garbled_netlist_fails(tmp_path, capsys):
    assert standby.main(["--netlist", str(CASES / "bench" / "netlist_garbled.spice"),
                         "--folder", str(tmp_path)]) == 2


def test_has_net_tells_a_switched_pixel_from_one_fed_around_its_header(tmp_path):
    assert standby.has_net(CASES / "standby" / "pixel_header.spice", "pixel", "vdd_sw")
    joined = tmp_path / "pixel.spice"
    joined.write_text((CASES / "standby" / "pixel_header.spice").read_text().replace("vdd_sw", "VDDG"))
    assert not standby.has_net(joined, "pixel", "vdd_sw")


def test_deck_without_a_switched_net_has_no_probe_of_it(tmp_path):
    text, probes = standby.deck("pixel", tmp_path / "p.spice", standby.PORTS, CORNER, (0xFF,),
                                tmp_path / "w.txt", gated=True, switched=False)
    assert "vdd_sw" not in text and probes[:2] == ["i(vsupply_ff)", "v(so_ff)"] and "i(vsleep)" in probes


# a deck that stopped, and the input currents of the sleeping pixel

STOPPED_LOG = """Circuit: * tessel standby bench
doAnalyses: TRAN:  Timestep too small; time = 5.4816e-09, timestep = 2.5e-17: trouble with node "so_00"
tran simulation(s) aborted
"""


def fake_ngspice(folder, log):
    """An ngspice on PATH that prints the log and exits 0, as ngspice -b does after a stopped transient."""
    folder.mkdir()
    (folder / "log.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat %s\nexit 0\n" % (folder / "log.txt"))
    script.chmod(0o755)
    return folder


def test_a_deck_that_stopped_fails_the_bench_with_its_message(tmp_path, monkeypatch, capsys):
    bin_folder = fake_ngspice(tmp_path / "bin", STOPPED_LOG)
    monkeypatch.setenv("PATH", "%s:%s" % (bin_folder, os.environ["PATH"]))
    assert standby.main(["--netlist", str(CASES / "readout_stub_pixel.spice"),
                         "--kit-netlist", str(CASES / "readout_stub_kit.spice"),
                         "--folder", str(tmp_path / "run")]) == 2
    printed = capsys.readouterr()
    assert "Timestep too small" in printed.err and "so_00" in printed.err
    assert " = " not in printed.out and not (tmp_path / "run" / "standby.txt").exists()


def test_the_pixel_benches_share_one_set_of_transient_options():
    from tessel import readout
    assert standby.OPTIONS == bench.PIXEL_OPTIONS and "reltol=1e-4" in bench.PIXEL_OPTIONS
    assert readout.OPTIONS.startswith(bench.PIXEL_OPTIONS) and "rshunt" in readout.OPTIONS
    assert "rshunt" not in standby.OPTIONS


def test_inputs_asleep_hold_the_levels_the_load_left():
    levels = standby.levels_asleep()
    assert levels == {"HIT": 0, "SHUTTER": 0, "SI": 0, "SCK": 0, "SHIFT": 1, "SLEEP": 1}
    assert standby.describe_levels(levels) == "SHIFT, SLEEP high and HIT, SCK, SHUTTER, SI low"


def test_the_gated_deck_probes_every_input_source_and_the_kit_deck_none(tmp_path):
    _, probes = standby.deck("pixel", tmp_path / "p.spice", standby.PORTS, CORNER, (0xAA,),
                             tmp_path / "w.txt", gated=True)
    assert probes[3:] == ["i(vhit)", "i(vshutter)", "i(vsck)", "i(vshift)", "i(vsi_aa)", "i(vsleep)"]
    _, probes = standby.deck("pixel_kit", tmp_path / "k.spice", standby.KIT_PORTS, CORNER, (0xAA,),
                             tmp_path / "w.txt", gated=False)
    assert not [probe for probe in probes if probe.startswith("i(v") and "supply" not in probe]


def test_an_input_current_is_what_its_driver_gives():
    time = np.array([0.0, standby.STOP * 1e-12])
    waveform = {"time": time, "i(vsupply_00)": np.array([-1e-9, -1e-9]), "v(so_00)": np.array([0.0, 0.0])}
    for source in standby.input_sources(0x00, True).values():
        waveform["i(%s)" % source] = np.array([0.0, 0.0])
    waveform["i(vshift)"] = np.array([0.0, -14e-12])
    waveform["i(vsi_00)"] = np.array([0.0, 0.01e-12])
    run = standby.read_run(waveform, (0x00,), 1.2, False, inputs=True)[0x00]
    assert run["inputs"]["SHIFT"] == pytest.approx(14e-12) and run["inputs"]["SI"] == pytest.approx(-0.01e-12)
    assert standby.input_current("pixel", 0x00, run) == pytest.approx(13.99e-12)


def test_the_least_and_greatest_input_current_in_both_orders():
    assert standby.least({0x00: 23e-12, 0x55: 24e-12}) == (0x00, 23e-12)
    assert standby.greatest({0x00: 23e-12, 0x55: 24e-12}) == (0x55, 24e-12)
    assert standby.least({0x00: 24e-12, 0x55: 23e-12}) == (0x55, 23e-12)
    assert standby.greatest({0x00: 24e-12, 0x55: 23e-12}) == (0x00, 24e-12)
    with pytest.raises(standby.StandbyError, match="no pattern"):
        standby.greatest({})


@pytest.mark.parametrize("inputs, message", [(None, "no input currents"), ({}, "no input currents"),
                                             ({"SHIFT": float("nan"), "SI": 0.0}, "no finite current at SHIFT")])
def test_missing_or_garbled_input_currents_fail(inputs, message):
    run = {"end": 1e-9}
    if inputs is not None:
        run["inputs"] = inputs
    with pytest.raises(standby.StandbyError, match=message):
        standby.input_current("pixel", 0xFF, run)


def test_the_cost_deck_holds_sleep_and_the_named_inputs_high(tmp_path):
    netlist = CASES / "standby" / "pixel_header.spice"
    text, probes = standby.cost_deck(netlist, standby.PORTS, CORNER, ("SCK",))
    assert "vsck SCK 0 1.2" in text and "vsleep SLEEP 0 1.2" in text and "vshift SHIFT 0 0" in text
    assert "noopiter" in text and "rshunt" not in text and "\nop\n" in text
    assert probes[-2:] == ["i(vvddg)", "v(xdut.vdd_sw)"]
    with pytest.raises(standby.StandbyError, match="no input CLK"):
        standby.cost_deck(netlist, standby.PORTS, CORNER, ("CLK",))


def test_cost_figures_take_the_drivers_sense_and_fail_on_a_garbled_value():
    values = {"i(vhit)": -14.2e-12, "i(vsleep)": -9.3e-12, "i(vsck)": 0.01e-12, "i(vvddg)": -0.2886e-9,
              "v(xdut.vdd_sw)": 0.0255}
    pins, vddg = standby.cost_figures(values)
    assert pins == {"HIT": pytest.approx(14.2e-12), "SLEEP": pytest.approx(9.3e-12), "SCK": pytest.approx(-0.01e-12)}
    assert vddg == pytest.approx(0.2886e-9)
    with pytest.raises(standby.StandbyError, match="i\\(vhit\\)"):
        standby.cost_figures(dict(values, **{"i(vhit)": float("nan")}))
