"""The benches' shared module: corners, netlists, deck lines, runs, probes, values and loads."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from tessel import bench

CASES = Path(__file__).parent / "cases"
HOLD_PROBES = ["v(q)", "v(q_n)", "v(xdut.m)", "v(xdut.m_n)", "v(xdut.s)", "v(xdut.s_n)"]
DROOP_PROBES = ["v(so)", "v(vdd)", "i(vvddg)"]
VDD = 1.2


def case_body(tmp_path, name):
    """A case file without its first line, which says what the case is."""
    path = tmp_path / Path(name).name
    path.write_text((CASES / name).read_text().split("\n", 1)[1])
    return path


def cell_netlist(tmp_path, *lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([".subckt hlo_tff CK CK_N Q Q_N SLEEP RST VBN VDD VSS", *lines, ".ends", ""]))
    return path


# corners

def test_a_corner_is_read_from_the_locked_limits(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    corner = bench.corner_of("slow_1p08V_125C")
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.08, 125, "wcs")


@pytest.mark.parametrize("name, message", [("none.toml", "missing"), ("bench/limits_garbled.toml", "unreadable")])
def test_a_missing_or_garbled_limits_file_fails(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.corner_of("typ_1p20V_25C", limits_file=CASES / name)


def test_corner_names_come_in_the_limits_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "slow_1p08V_125C"\n[[corner]]\nname = "typ_1p20V_25C"\n')
    assert bench.corner_names(path) == ["slow_1p08V_125C", "typ_1p20V_25C"]
    assert bench.corner_names(bench.BLOCK_LIMITS) == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


@pytest.mark.parametrize("text, message", [
    ("", "no named corners"),
    ('[[corner]]\nprocess = "tt"\n', "no named corners"),
    ('[[corner]]\nname = "typ_1p20V_25C"\n[[corner]]\nname = ""\n', "no named corners"),
    ("[[corner]\nname = ", "unreadable"),
])
def test_corner_names_without_a_named_corner_or_garbled_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.corner_names(path)


def test_corner_names_of_a_missing_file_fail_and_the_command_exits_non_zero(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.corner_names(tmp_path / "none.toml")
    done = subprocess.run([sys.executable, "-m", "tessel.bench", "corners", str(tmp_path / "none.toml")],
                          capture_output=True, text=True, cwd=bench.ROOT)
    assert done.returncode != 0 and done.stdout == "" and "missing" in done.stderr
    done = subprocess.run([sys.executable, "-m", "tessel.bench", "corners", str(bench.BLOCK_LIMITS)],
                          capture_output=True, text=True, cwd=bench.ROOT)
    assert done.returncode == 0 and done.stdout.split() == bench.corner_names(bench.BLOCK_LIMITS)


def test_a_corner_the_limits_do_not_name_fails():
    with pytest.raises(bench.BenchError, match="names no corner nokit_1p20V_25C"):
        bench.corner_of("nokit_1p20V_25C")


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="header .* is missing"):
        bench.corner_of("typ_1p20V_25C", tmp_path / "none.spice")


# netlists

def test_ports_are_read_in_the_netlist_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt dh_pswitch VDD VSS\n+ SLEEP_O SLEEP VDDG\n.ends\n")
    assert bench.subcircuit_ports(path, "dh_pswitch", bench.SWITCH_PORTS) == ["VDD", "VSS", "SLEEP_O", "SLEEP", "VDDG"]


@pytest.mark.parametrize("name, cell, expected, message", [
    ("none.spice", "hlo_tff", bench.HLO_PORTS, "missing"),
    ("bench/netlist_garbled.spice", "hlo_tff", bench.HLO_PORTS, "has ports CK CK_N Q, not"),
    ("other", "pixel", bench.PIXEL_PORTS, "no subcircuit pixel"),
])
def test_a_missing_garbled_or_other_netlist_fails(tmp_path, name, cell, expected, message):
    path = CASES / name
    if name == "other":
        path = tmp_path / "other.spice"
        path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(bench.BenchError, match=message):
        bench.subcircuit_ports(path, cell, expected)


def test_the_fixture_is_read_from_the_cell_entry():
    lines = bench.cell_fixture("hlo_tff")
    assert lines and all(line.strip() for line in lines)


@pytest.mark.parametrize("name, cell, message", [("none.toml", "hlo_tff", "missing"),
                                                 ("bench/config_garbled.toml", "hlo_tff", "unreadable"),
                                                 (None, "nokit_cell", "no single \\[\\[cell\\]\\] nokit_cell")])
def test_a_missing_garbled_or_absent_fixture_fails(name, cell, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.cell_fixture(cell, CASES / name if name else bench.CONFIG)


ROOT = Path(__file__).resolve().parent.parent
BUILT = {"schematic": ROOT / "build/schematic/hlo_tff.spice", "extracted": ROOT / "build/extracted/hlo_tff.spice"}
LOAD = "XRM1 VDD m VSS rppd w=0.5u l=3.99u"
TAIL = "XTR tr vbi VSS VSS sg13_lv_nmos w=28.8u l=0.5u ng=1"


@pytest.mark.parametrize("view", sorted(BUILT))
def test_the_fixture_of_the_built_cell_is_the_signoff_text(view):
    # signoff's logic check writes the text of signoff/tessel.toml, the benches the netlist's own
    assert BUILT[view].is_file(), "%s is missing; make schematic extract writes it" % BUILT[view]
    assert bench.hlo_fixture(BUILT[view]) == bench.cell_fixture("hlo_tff")


def test_the_fixture_takes_the_load_and_the_reading_tail_of_the_netlist(tmp_path):
    lines = bench.hlo_fixture(cell_netlist(tmp_path, LOAD, "XRM2 VDD m_n VSS rppd w=0.5u l=3.99u", TAIL,
                                           "XTL tl vbi VSS VSS sg13_lv_nmos w=20.16u l=0.5u ng=1"))
    assert lines == ["XRB VDD rbv VSS rppd w=0.5u l=3.99u", "ERB rbe VSS VDD VSS 1", "VRB rbe rbv 0.35",
                     "FRB VDD VBN VRB -1", "XMB VBN VBN VSS VSS sg13_lv_nmos w=28.8u l=0.5u ng=1"]


def test_an_extracted_tail_written_source_first_is_read(tmp_path):
    path = cell_netlist(tmp_path, "X2 VDD m VSS rppd l=12u w=0.5u b=0",
                        "X13 VSS vbi tr VSS sg13_lv_nmos ad=3.4p pd=20.68u w=10u l=0.5u pre_layout=0")
    assert bench.read_bias_sizes(path) == (0.5, 12.0, 10.0, 0.5)


@pytest.mark.parametrize("lines, message", [
    ((TAIL,), "0 loads on m"),
    ((LOAD,), "0 reading tails"),
    ((LOAD, "XRM3 VDD m VSS rppd w=0.5u l=12u", TAIL), "2 loads on m, not one: XRM1 w=0.5u l=3.99u, XRM3"),
    ((LOAD, TAIL, "XTR2 tr vbi VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1"), "2 reading tails"),
    (("XRM1 VDD m VSS rppd l=3.99u", TAIL), "XRM1 .* has no 'w'"),
    (("XRM1 VDD m VSS rppd w=0.5x l=3.99u", TAIL), "unreadable number: 0.5x"),
])
def test_a_netlist_without_one_load_and_one_tail_fails(tmp_path, lines, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.hlo_fixture(cell_netlist(tmp_path, *lines))


def test_a_missing_netlist_has_no_fixture(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.hlo_fixture(tmp_path / "none.spice")


# deck lines

def test_a_change_at_time_zero_sets_the_start_level():
    points = bench.levels([(0, 1), (1000, 0)], 0, VDD, 0, 100)
    assert points == [(0, VDD), (1000, VDD), (1100, 0)]
    assert bench.pwl("vsleep", "SLEEP", points) == ["vsleep SLEEP 0 pwl(", "+ 0 1.2 1e-09 1.2 1.1e-09 0", "+ )"]
    assert bench.levels([], 0, VDD, 0, 100) == [(0, 0)]


def test_a_change_to_the_level_held_adds_no_point():
    points = bench.levels([(1000, 1), (2000, 1), (3000, 0), (4000, 0)], 0, VDD, 0, 50)
    assert points == [(0, 0), (1000, 0), (1050, VDD), (3000, VDD), (3050, 0)]
    assert bench.levels([(0, 0), (1000, 0)], 0, VDD, 1, 50) == [(0, 0)]


def test_a_pwl_source_folds_four_points_a_line():
    lines = bench.pwl("vck", "CK", [(k * 1000, 0.85) for k in range(5)])
    assert lines == ["vck CK 0 pwl(", "+ 0 0.85 1e-09 0.85 2e-09 0.85 3e-09 0.85", "+ 4e-09 0.85", "+ )"]


def test_an_instance_joins_ports_to_nets_by_name():
    nets = {"CK": "CK1", "Q": "Q1"}
    assert bench.instance("x1", "hlo_tff", ["ck", "Q"], nets) == "x1 CK1 Q1 hlo_tff"


def test_an_instance_with_a_port_without_a_net_fails():
    with pytest.raises(bench.BenchError, match="x1 of hlo_tff has no net for port 'VBN'"):
        bench.instance("x1", "hlo_tff", ["CK", "VBN"], {"CK": "CK"})


def test_a_header_stands_in_for_the_corner_libraries_and_may_hold_the_kit_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.include %s\n.temp 25\n" % bench.KIT_SPICE)
    corner = dict(bench.corner_of("typ_1p20V_25C"), header=str(header))
    lines = bench.preamble("bench", corner, [tmp_path / "cell.spice"], options="klu", res=True, kit_cells=True)
    assert lines == ["* bench", ".include %s" % header.resolve(), ".include %s" % (tmp_path / "cell.spice").resolve(),
                     ".option num_threads=1 klu"]
    lines = bench.preamble("* bench", dict(corner, header=None), kit_cells=True)
    assert lines == ["* bench", ".lib cornerMOSlv.lib mos_tt", ".temp 25", ".include %s" % bench.KIT_SPICE,
                     ".option num_threads=1"]


def test_an_unknown_model_family_fails():
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.preamble("bench", bench.corner_of("typ_1p20V_25C"), families=("nokit",))


# runs

def test_an_ngspice_error_fails(tmp_path):
    deck = "* bad deck\n.include %s\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n" % (tmp_path / "none.lib")
    with pytest.raises(bench.BenchError, match="ngspice"):
        bench.run_deck(deck, tmp_path, "bad")


def test_a_wave_file_in_a_folder_with_white_space_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="white space"):
        bench.wave_file(tmp_path / "a folder", "hold")


# probes

def test_a_waveform_without_a_probe_fails(tmp_path):
    path = tmp_path / "hold_hlo_tff.txt"
    path.write_text(" time v(q) v(q_n) v(xdut.m_n) v(xdut.s) v(xdut.s_n)\n"
                    " 0 1.2 1.2 1.2 1.2 1.2\n 1e-9 1.2 1.2 1.2 1.2 1.2\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_probes(path, HOLD_PROBES, 1000)


def test_a_garbled_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_probes(case_body(tmp_path, "hold/wave_garbled.txt"), HOLD_PROBES, 3000)
    wave = tmp_path / "droop.txt"
    wave.write_text("time v(so) v(vdd) i(vvddg)\n0 0 1.2 0\n1e-9 0 1.1x9 0\n2e-9 0 1.2 0\n")
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_probes(wave, DROOP_PROBES, 2000)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_probes(tmp_path / "hold_hlo_tff.txt", HOLD_PROBES, 1000)


def test_a_waveform_that_stops_early_fails(tmp_path):
    path = tmp_path / "hold_hlo_tff.txt"
    path.write_text(" time %s\n 0%s\n 1e-9%s\n" % (" ".join(HOLD_PROBES), " 1.2" * 6, " 1.2" * 6))
    with pytest.raises(bench.BenchError, match="before the end"):
        bench.read_probes(path, HOLD_PROBES, 3000)


# values

def test_values_are_read_in_lower_case_and_returned_by_probe():
    log = "Circuit: op\nv(xdut.m) = 7.19e-01\nI(vvddg_off) = -2.14e-10\n"
    assert bench.read_values(log) == {"v(xdut.m)": 0.719, "i(vvddg_off)": -2.14e-10}
    assert bench.read_values(log, ["i(VVDDG_OFF)"]) == {"i(VVDDG_OFF)": -2.14e-10}


def test_a_garbled_value_line_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_values("v(xdut.m) = 7.1x9\n")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_values("i(vvddg_off) = -2.1x4e-10\n", ["i(vvddg_off)"])


def test_a_value_the_run_did_not_print_fails():
    with pytest.raises(bench.BenchError, match="printed no v\\(vdd_on\\)"):
        bench.read_values("i(vvddg_off) = -2.14e-10\n", ["i(vvddg_off)", "v(vdd_on)"])
    with pytest.raises(bench.BenchError, match="printed no i\\(vvdd\\)"):
        bench.read_values("", ["i(vvdd)"])


@pytest.mark.parametrize("numerator, denominator", [(0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, 0.0)])
def test_a_comparison_with_no_positive_figure_fails(numerator, denominator):
    with pytest.raises(bench.BenchError, match="positive"):
        bench.ratio(numerator, denominator)


# devices and loads

def test_transistors_are_read_with_their_nets_and_size(tmp_path):
    path = cell_netlist(tmp_path, "XA m s mr VSS sg13_lv_nmos w=10u l=0.13u ng=1")
    assert bench.read_mos(path, "hlo_tff") == {"XA": ("m", "s", "mr", "10u", "0.13u")}


def test_a_transistor_without_its_size_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_mos(cell_netlist(tmp_path, "XA m s mr VSS sg13_lv_nmos ng=1"), "hlo_tff")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_mos(tmp_path / "none.spice", "hlo_tff")


@pytest.mark.parametrize("drain, source", [("m", "mr"), ("mr", "m")])
def test_devices_match_with_drain_and_source_either_way(drain, source):
    schematic = {"XMR1": ("m", "s", "mr", "10u", "0.13u"), "XMR2": ("m_n", "s_n", "mr", "10u", "0.13u")}
    extracted = {"X0": ("m_n", "s_n", "mr", "10u", "0.13u"), "X1": (drain, "s", source, "10u", "0.13u")}
    assert bench.match_devices(schematic, extracted) == {"XMR1": "X1", "XMR2": "X0"}


def test_a_device_with_no_match_or_two_fails():
    schematic = {"XMR1": ("m", "s", "mr", "10u", "0.13u")}
    with pytest.raises(bench.BenchError, match="0 extracted"):
        bench.match_devices(schematic, {"X0": ("m", "s", "mr", "8u", "0.13u")})
    twice = {"X0": ("m", "s", "mr", "10u", "0.13u"), "X1": ("mr", "s", "m", "10u", "0.13u")}
    with pytest.raises(bench.BenchError, match="2 extracted"):
        bench.match_devices(schematic, twice)


def test_the_hand_calculation_of_a_load_is_the_kit_pcell_value():
    # the kit's rppd PCell labels a 0.5 um by 12 um resistor 6306.008 ohm at the nominal temperature
    assert bench.load_ohms(0.5, 12.0, "typ", bench.RPPD_TNOM) == pytest.approx(6306.0, abs=2)


def test_an_unknown_resistor_corner_fails():
    with pytest.raises(bench.BenchError, match="res_nokit"):
        bench.sheet_resistance("nokit")


# command line

def test_a_bench_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.arguments("hold", "", ["--folder", str(tmp_path)])


def test_the_state_nodeset_holds_the_state_and_the_guessed_levels():
    line = bench.hlo_state_nodeset(bench.HLO_PHASES["CK low"], 1.2, {"vbi": 0.4756, "mr": 0.68})
    assert line.startswith(".nodeset v(xdut.m)=0.85 v(xdut.m_n)=1.2 v(xdut.s)=1.2 v(xdut.s_n)=0.85 v(Q)=1.2 v(Q_N)=0.85")
    assert line.endswith("v(xdut.mr)=0.68 v(xdut.vbi)=0.4756")
    assert bench.hlo_state_nodeset(bench.HLO_PHASES["CK high"], 1.08).count("=") == 6


def test_a_held_point_starts_from_the_balanced_levels(monkeypatch, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt hlo_tff CK CK_N Q Q_N SLEEP RST VBN VDD VSS\n"
                       "X1 VDD m VSS rppd w=0.5u l=4u\nX2 tr vbi VSS VSS sg13_lv_nmos w=10u l=0.3u\n.ends\n")
    decks = {}

    def run(text, folder, name):
        decks[name] = text
        if name.endswith("_balanced"):
            return "\n".join("%s = 0.5" % bench.hlo_node_probe(net) for net in bench.HLO_STATELESS), 0.0
        return "v(q) = 1.1", 0.0

    monkeypatch.setattr(bench, "run_deck", run)
    corner = {"name": "typ_1p20V_25C", "process": "tt", "res": "typ", "temp": 25.0, "vdd": 1.2}
    monkeypatch.setattr(bench, "preamble", lambda *args, **kwargs: ["* title"])
    log = bench.hlo_held_run("* held", netlist, list(bench.HLO_PORTS), corner, "CK high", ["v(Q)"], tmp_path, "op")
    assert log == "v(q) = 1.1"
    assert ".nodeset" not in decks["op_balanced"]
    assert "vck CK 0 1.2" in decks["op_balanced"] and "vck_n CK_N 0 0.85" in decks["op_balanced"]
    assert "v(xdut.vbi)=0.5" in decks["op"] and "v(VBN)=0.5" in decks["op"] and "v(xdut.m)=1.2" in decks["op"]


def test_a_balanced_point_without_a_stateless_net_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_deck", lambda text, folder, name: ("v(xdut.mr) = 0.5", 0.0))
    monkeypatch.setattr(bench, "hlo_held_deck", lambda *args, **kwargs: "deck")
    with pytest.raises(bench.BenchError, match="printed no"):
        bench.hlo_stateless_levels("cell.spice", [], {"name": "typ", "vdd": 1.2}, "CK low", tmp_path, "b")
