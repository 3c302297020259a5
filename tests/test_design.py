"""Candidate sizings: the sizes rule, the readers of each run's output, the rows and their CSV, and the plot."""
import json
from pathlib import Path

import pytest
import yaml

from tessel import bench, design, toggle, wr_plot

ROOT = Path(__file__).resolve().parent.parent
BASE = yaml.safe_load((ROOT / "cells/hlo_tff/hlo_tff.yaml").read_text())
HOLD = ("hold_count_errors", "hold_held_diff_mv")


def cell_netlist(tmp_path, *lines):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([".subckt hlo_tff CK CK_N Q Q_N SLEEP RST VBN VDD VSS", *lines, ".ends", ""]))
    return path


# candidates and the sizes rule

def test_a_candidate_is_read_from_its_four_fields():
    assert design.parse_candidate("d16:10:16:0.7") == design.Candidate("d16", 10.0, 16.0, 0.7)


@pytest.mark.parametrize("text, message", [("d16:10:16", "NAME:WR:D:RATIO"), ("a/b:10:16:0.7", "NAME:WR:D:RATIO"),
                                           ("d16:1x:16:0.7", "unreadable"), ("d16:10:-16:0.7", "positive"),
                                           ("d16:10:16:0", "outside"), ("d16:10:16:1.01", "outside")])
def test_a_garbled_candidate_fails(text, message):
    with pytest.raises(design.DesignError, match=message):
        design.parse_candidate(text)


def test_the_sizes_of_a_candidate_against_a_hand_calculation():
    # WR 10 um at 16 uA/um: I_R = 160 uA, so the load is 0.35 V / 160 uA = 2187.5 ohm at typ, 25 C.
    # rppd at res_typ: 260 ohm per square over 0.5 + 0.006 um, times 1 + 170e-6 (-2) + 0.4e-6 (4) = 0.9996616,
    # is 513.660 ohm per um, and the heads 2 x 35e-6 / 0.5e-6 x (1 + 950e-6 x 2) = 140.266 ohm.
    # l = (2187.5 - 140.266) / 513.660 = 3.9856, so 3.99 um.
    # The tails are WR wide and 0.3 um long.
    sizes = design.candidate_sizes(design.parse_candidate("d16:10:16:0.7"), BASE)
    assert sizes["load"] == {"w": 0.5, "l": 3.99}
    assert sizes["tail"] == {"w": 10.0, "l": 0.3}
    assert sizes["out"] == {"w": 10.0, "tail_w": 10.0}
    assert (sizes["read"]["w"], sizes["clock"]["w"], sizes["ratio"]) == (10.0, 8.0, 0.7)
    assert (sizes["rst"], sizes["sleep"]) == (BASE["rst"], BASE["sleep"])


def test_todays_density_gives_todays_load_and_tail():
    sizes = design.candidate_sizes(design.parse_candidate("now:10:5.56:0.7"), BASE)
    assert (sizes["load"]["l"], sizes["tail"]["w"]) == (11.98, 10.0)


@pytest.mark.parametrize("least, fails", [(3.99, False), (4.0, True)])
def test_a_load_shorter_than_the_least_length_fails(least, fails):
    candidate = design.parse_candidate("d16:10:16:0.7")
    if fails:
        with pytest.raises(design.DesignError, match="3.99 um load, shorter than the kit's least rppd length 4"):
            design.candidate_sizes(candidate, BASE, least)
    else:
        assert design.candidate_sizes(candidate, BASE, least)["load"]["l"] == 3.99


def test_the_kits_least_rppd_length_is_read_and_a_dense_candidate_fails(tmp_path):
    assert design.least_load_length() == 0.5
    with pytest.raises(design.DesignError, match="0.18 um load"):
        design.candidate_sizes(design.parse_candidate("dense:10:150:0.7"), BASE)
    garbled = tmp_path / "tech.json"
    garbled.write_text('{"techParams": {}}')
    for path, message in ((garbled, "rppd_minL"), (tmp_path / "none.json", "missing")):
        with pytest.raises(design.DesignError, match=message):
            design.least_load_length(path)


@pytest.mark.parametrize("ratio, w, grid", [(0.7, 28.8, True), (0.7, 28.82, False), (0.7, 10.0, True),
                                            (0.73, 7.3, False), (0.6, 7.31, False), (0.6, 7.3, True)])
def test_a_latching_copy_must_lie_on_the_5_nm_grid(ratio, w, grid):
    assert design.on_grid(ratio, w) is grid


def test_a_reading_width_whose_copy_is_off_the_grid_fails():
    with pytest.raises(design.DesignError, match="5.329 um is off the kit's 5 nm grid"):
        design.candidate_sizes(design.parse_candidate("off:7.3:10:0.73"), BASE)


# the configurations agree

def test_the_sweep_cell_is_the_signoff_cell_with_its_fixture_through_vars():
    sweep = [c for c in bench.read_toml(ROOT / design.SWEEP)["cell"] if c["name"] == "hlo_tff"][0]
    signoff = [c for c in bench.read_toml(bench.CONFIG)["cell"] if c["name"] == "hlo_tff"][0]
    for key in ("ports", "row", "bias", "legal", "vectors", "levels"):
        assert sweep[key] == signoff[key], key
    assert design.sweep_fixture({}) == bench.cell_fixture("hlo_tff")
    assert design.sweep_fixture({"load_l": "3.99", "tail_w": "10", "tail_l": "0.3"}) == \
        bench.hlo_fixture_lines(0.5, 3.99, 10, 0.3)


def test_a_fixture_naming_an_unknown_var_fails(tmp_path):
    config = tmp_path / "sweep.toml"
    config.write_text('[vars]\nload_l = "12"\n[[cell]]\nname = "hlo_tff"\nfixture = "XRB VDD rbv VSS rppd l=${nokit}u"\n')
    with pytest.raises(design.DesignError, match="nokit"):
        design.sweep_fixture({}, config)


# each run's output

@pytest.mark.parametrize("count, held, misses", [
    (0, 50.0, []), (0, 49.9, ["hold_held_diff_mv 49.9 under 50"]), (1, 227.5, ["hold_count_errors 1 over 0"])])
def test_a_hold_miss_is_a_figure_of_the_row(count, held, misses):
    text = "master: 227.5 mV\ncount_errors = %d\nheld_diff_mv = %.1f\n" % (count, held)
    found = design.bench_figures(text, ("count_errors", "held_diff_mv"), "hold", design.spec_rows())
    assert found.figures == {"hold_count_errors": count, "hold_held_diff_mv": held}
    assert found.misses == misses and not found.error


@pytest.mark.parametrize("supply, missed", [(500.0, False), (500.1, True)])
def test_the_supply_row_judges_the_current_at_typ(supply, missed):
    assert bool(design.row_misses({"supply_ua": supply}, design.spec_rows())) is missed


@pytest.mark.parametrize("text", ["count_errors = 0\nheld_diff_mv = 2x7\n", "count_errors = 0\n"])
def test_an_unreadable_bench_output_is_an_error_never_a_zero(tmp_path, monkeypatch, text):
    monkeypatch.setattr(design, "run", lambda command, log: text)
    found = design.attempt(HOLD, lambda: design.hold(tmp_path / "cell.spice", design.TYP, tmp_path, design.spec_rows()))
    assert found.figures == {"hold_count_errors": "error", "hold_held_diff_mv": "error"}
    assert "BenchError" in found.error


def test_a_failed_bench_run_is_an_error(tmp_path, monkeypatch):
    def failed(command, log):
        raise design.DesignError("python3 -m tessel.divider exited with 2")

    monkeypatch.setattr(design, "run", failed)
    found = design.attempt(("divider_count_errors",),
                           lambda: design.divider(tmp_path / "cell.spice", design.SLOW, tmp_path, design.spec_rows()))
    assert found.figures == {"divider_count_errors": "error"} and "exited with 2" in found.error


def test_a_toggle_bound_that_does_not_hold_is_a_miss_without_a_rate(tmp_path, monkeypatch):
    def run(self, chain, search, ghz, transition_ps=toggle.TRANSITION):
        reasons = [] if ghz <= 0.3 else ["cell 1 reads 1 before clock rise 8, not 0"]
        return toggle.Trial(ghz, transition_ps, reasons, 100.0, ghz, 0.1)

    monkeypatch.setattr(toggle.Setup, "run", run)
    netlist = cell_netlist(tmp_path)
    found = design.attempt(("max_ghz",), lambda: design.toggle_rate(netlist, design.TYP, tmp_path))
    assert found.figures == {"max_ghz": "none"} and not found.error
    assert found.misses == ["the bound 0.5, which must pass, fails"]


def test_a_toggle_run_that_fails_is_an_error(tmp_path, monkeypatch):
    def failed(text, folder, name):
        raise bench.BenchError("ngspice: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bench, "run_deck", failed)
    netlist = cell_netlist(tmp_path, "XRM1 VDD m VSS rppd w=0.5u l=12u", "XTR tr vbi VSS VSS sg13_lv_nmos w=10u l=0.5u")
    found = design.attempt(("max_ghz",), lambda: design.toggle_rate(netlist, design.TYP, tmp_path))
    assert found.figures == {"max_ghz": "error"} and "Timestep too small" in found.error


GAINS = ("output swing 377.2 mV, hand calculation 382.0 mV\n"
         "reading pair at balance: gm 454 uS, load 6975 ohm, gain 3.17\n"
         "latching pair at balance: gm 295 uS, load 6968 ohm, gain 2.06\n"
         "output pair at balance: gm 462 uS, load 6968 ohm, gain 3.22\n")


def test_the_stage_gains_are_read_from_the_headroom_output():
    assert design.read_gains(GAINS) == {"gain_reading": 3.17, "gain_latching": 2.06, "gain_output": 3.22}


@pytest.mark.parametrize("text, message", [(GAINS.replace("latching pair", "latching stage"), "no latching gain"),
                                           (GAINS.replace("gain 3.22", "gain 3.2x"), "unreadable gain"),
                                           ("", "no reading latching output gain")])
def test_a_missing_or_garbled_gain_fails(text, message):
    with pytest.raises(design.DesignError, match=message):
        design.read_gains(text)


def report(tmp_path, verdict, status, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": verdict, "checks": {"logic": {"status": status, "items": [
        {"name": name, "status": state, "text": text} for name, state, text in items]}}}))
    return path


FAILED_Q = ("hlo_tff/slow_1p08V_125C/verilog/Q", "fail", "2 of 21 steps differ; first at step 1")


@pytest.mark.parametrize("verdict, status, items, code, levels, misses", [
    ("PARTIAL", "pass", [("hlo_tff/typ_1p20V_25C/verilog/Q", "pass", "21 steps agree")], 0, "pass", []),
    ("FAIL", "fail", [("corners", "pass", ""), FAILED_Q], 1, "fail",
     ["hlo_tff/slow_1p08V_125C/verilog/Q: 2 of 21 steps differ; first at step 1"]),
])
def test_the_levels_read_as_pass_or_fail_with_the_failed_items(tmp_path, verdict, status, items, code, levels, misses):
    found = design.read_levels(report(tmp_path, verdict, status, items), code)
    assert found.figures == {"levels": levels} and found.misses == misses


@pytest.mark.parametrize("verdict, status, items, code", [
    ("PARTIAL", "pass", [], 1), ("FAIL", "fail", [], 1), ("PARTIAL", "fail", [FAILED_Q], 1),
    ("ERROR", "pass", [], 2), ("PARTIAL", "error", [], 0)])
def test_levels_that_disagree_with_the_verdict_or_exit_code_are_an_error(tmp_path, verdict, status, items, code):
    with pytest.raises(design.DesignError, match="logic check reads"):
        design.read_levels(report(tmp_path, verdict, status, items), code)


def test_a_missing_or_garbled_signoff_report_fails(tmp_path):
    with pytest.raises(design.DesignError, match="wrote no"):
        design.read_levels(tmp_path / "report.json", 0)
    (tmp_path / "report.json").write_text('{"verdict": "PARTIAL", "checks": {}}')
    with pytest.raises(design.DesignError, match="no verdict and logic check"):
        design.read_levels(tmp_path / "report.json", 0)


def test_the_wiring_sums_each_node_and_each_complementary_pair(tmp_path):
    netlist = cell_netlist(tmp_path, "Cw0 m m_n 2e-15", "Cw1 m VSS 1e-15", "Cw2 s s_n 3f", "Cw3 s_n Q 0.5f",
                           "Cw4 m m 9f")
    assert design.wiring(netlist) == pytest.approx({"c_m_ff": 3.0, "c_m_n_ff": 2.0, "c_s_ff": 3.0, "c_s_n_ff": 3.5,
                                                    "c_m_m_n_ff": 2.0, "c_s_s_n_ff": 3.0})
    with pytest.raises(bench.BenchError, match="unreadable"):
        design.wiring(cell_netlist(tmp_path, "Cw0 m m_n 2x15"))


def test_the_area_is_the_bounding_box_of_the_cell(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("hlo_tff")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 32250, 33160))
    layout.write(str(tmp_path / "hlo_tff.gds"))
    assert design.area(tmp_path / "hlo_tff.gds") == pytest.approx(32.25 * 33.16)
    with pytest.raises(bench.BenchError, match="missing"):
        design.area(tmp_path / "none.gds")


# rows and the CSV

def task(corner, label, outcome):
    return design.Task("d16", corner, label, tuple(outcome.figures), None, outcome)


def rows():
    candidate = design.parse_candidate("d16:10:16:0.7")
    sizes = design.candidate_sizes(candidate, BASE)
    done = [task(None, "layout", design.Outcome({"area_um2": 1420.6, "c_m_m_n_ff": 8.562})),
            task(None, "levels", design.Outcome({"levels": "fail"}, ["hlo_tff/slow_1p08V_125C/verilog/Q: 2 steps"])),
            task(design.TYP, "toggle", design.Outcome({"max_ghz": 2.5432})),
            task(design.SLOW, "toggle", design.Outcome({"max_ghz": "none"}, ["the bound 0.5 fails"])),
            task(design.TYP, "hold", design.Outcome({"hold_count_errors": 0, "hold_held_diff_mv": 223.7})),
            task(design.SLOW, "hold", design.Outcome({"hold_count_errors": "error", "hold_held_diff_mv": "error"},
                                                     error="BenchError: unreadable value line"))]
    return design.rows_of(candidate, sizes, done)


def test_a_row_takes_its_corners_and_the_whole_cells_figures():
    typ, slow = rows()
    assert (typ["corner"], typ["max_ghz"], typ["hold_held_diff_mv"], typ["levels"]) == (design.TYP, 2.5432, 223.7, "fail")
    assert (slow["max_ghz"], slow["hold_held_diff_mv"], slow["area_um2"]) == ("none", "error", 1420.6)
    assert typ["supply_ua"] == "" and typ["errors"] == ""
    assert slow["errors"] == "hold slow_1p08V_125C: BenchError: unreadable value line"
    assert "toggle slow_1p08V_125C: the bound 0.5 fails" in slow["misses"]
    assert "levels: hlo_tff/slow_1p08V_125C/verilog/Q: 2 steps" in typ["misses"]


def test_the_csv_reads_back_what_was_written(tmp_path):
    design.write_csv(rows(), tmp_path / "design.csv")
    typ, slow = design.read_csv(tmp_path / "design.csv")
    assert (typ["wr_um"], typ["density_ua_um"], typ["load_l_um"], typ["tail_w_um"]) == (10.0, 16.0, 3.99, 10.0)
    assert (typ["max_ghz"], typ["hold_held_diff_mv"], typ["levels"]) == (2.5432, 223.7, "fail")
    assert (slow["max_ghz"], slow["hold_count_errors"], slow["supply_ua"]) == ("none", "error", "")
    assert slow["errors"] == "hold slow_1p08V_125C: BenchError: unreadable value line"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",model_ghz,", ",model,"), "no column model_ghz"),
    (lambda text: text.replace(",2.5432,", ",2.54x,"), "max_ghz reads '2.54x', not a number"),
    (lambda text: text.replace(",223.7,", ",nan,"), "hold_held_diff_mv reads 'nan'"),
    (lambda text: text.replace(",fail,", ",maybe,"), "levels reads 'maybe'"),
    (lambda text: text.replace("d16,typ_1p20V_25C,10,", "d16,typ_1p20V_25C,,"), "wr_um reads .., not a number"),
    (lambda text: "\n".join(text.split("\n", 2)[:2]) + "\n", "holds no candidate"),
])
def test_a_garbled_csv_fails(tmp_path, change, message):
    path = tmp_path / "design.csv"
    design.write_csv(rows(), path)
    path.write_text(change(path.read_text()))
    with pytest.raises(design.DesignError, match=message):
        design.read_csv(path)


def test_a_missing_csv_fails(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.read_csv(tmp_path / "design.csv")


def test_the_table_prints_each_row_then_its_misses_and_errors():
    lines = design.table(rows())
    assert len(lines) == 1 + 2 + 3
    assert lines[1].split()[:3] == ["d16", design.TYP, "10"] and "2.5432" in lines[1]
    assert lines[-1].startswith("d16 %s errors: hold" % design.SLOW)


# the plot

def plotted(name, wr, supply, ghz):
    row = {column: "" for column in design.COLUMNS}
    row.update(candidate=name, corner=design.TYP, wr_um=wr, density_ua_um=16.0, ratio=0.7, supply_ua=supply,
               max_ghz=ghz, model_ghz=ghz * 0.9)
    return row


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_largest_wr_within_the_budget_in_either_order(order):
    found = [plotted("w8", 8.0, 370.0, 2.3), plotted("w10", 10.0, 461.4, 2.54), plotted("w12", 12.0, 553.7, 2.6)]
    assert wr_plot.largest_within([found[k] for k in order], 500.0)["candidate"] == "w10"
    assert wr_plot.largest_within([found[0]], 300.0) is None
    assert wr_plot.budget_ua() == 500.0


def test_one_small_plot_is_drawn(tmp_path):
    found = [plotted("w8", 8.0, 370.0, 2.3), plotted("w10", 10.0, 461.4, 2.54)]
    found.append(dict(found[0], corner=design.SLOW, max_ghz="none", model_ghz=1.7, supply_ua=""))
    best = wr_plot.draw(found, {design.TYP: 3.233, design.SLOW: 1.955}, 500.0, tmp_path / "wr.png")
    assert best["candidate"] == "w10"
    assert (tmp_path / "wr.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert wr_plot.left_out(found) == ["w8 slow_1p08V_125C: max_ghz reads none"]


def test_a_plot_with_no_rate_fails(tmp_path):
    found = [dict(plotted("w8", 8.0, 370.0, 2.3), max_ghz="error", model_ghz="none")]
    with pytest.raises(design.DesignError, match="no row has a toggle rate"):
        wr_plot.draw(found, {design.TYP: 3.233, design.SLOW: 1.955}, 500.0, tmp_path / "wr.png")


# the sweep, with its runs replaced

def test_a_sizing_the_kit_cannot_draw_is_a_miss_and_a_failed_build_an_error(tmp_path, monkeypatch, capsys):
    def build(folder, sizes):
        if sizes["read"]["w"] == 8.0:
            raise design.DesignError("klayout -b -rm exited with 1")
        return folder / "extracted/hlo_tff.spice"

    def tasks(name, folder, netlist, sizes, specs):
        return [design.Task(name, corner, "hold", HOLD, lambda: design.Outcome(
            {"hold_count_errors": 2, "hold_held_diff_mv": 12.5}, ["hold_count_errors 2 over 0"]))
            for corner in design.CORNERS]

    monkeypatch.setattr(design, "build", build)
    monkeypatch.setattr(design, "tasks", tasks)
    code = design.main(["--candidate", "w10:10:16:0.7", "--candidate", "w8:8:16:0.7", "--candidate",
                        "dense:10:150:0.7", "--work", str(tmp_path), "--jobs", "2"])
    assert code == 1
    found = {(row["candidate"], row["corner"]): row for row in design.read_csv(tmp_path / "design.csv")}
    assert len(found) == 6
    w10 = found[("w10", design.SLOW)]
    assert (w10["hold_count_errors"], w10["hold_held_diff_mv"], w10["max_ghz"], w10["errors"]) == (2, 12.5, "", "")
    assert w10["misses"] == "hold %s: hold_count_errors 2 over 0" % design.SLOW
    w8 = found[("w8", design.TYP)]
    assert (w8["hold_held_diff_mv"], w8["levels"]) == ("error", "error")
    assert w8["errors"] == "build: DesignError: klayout -b -rm exited with 1"
    dense = found[("dense", design.TYP)]
    assert (dense["load_l_um"], dense["max_ghz"], dense["errors"]) == ("none", "none", "")
    assert "0.18 um load, shorter than the kit's least rppd length" in dense["misses"]
    assert (tmp_path / "w10/figures.txt").read_text().splitlines()[0] == "candidate w10: WR 10 um, d 16 uA/um, WL/WR 0.7"
    assert "w8 typ_1p20V_25C errors: build" in capsys.readouterr().out


def test_two_candidates_of_one_name_fail(tmp_path, capsys):
    assert design.main(["--candidate", "a:10:16:0.7", "--candidate", "a:8:16:0.7", "--work", str(tmp_path)]) == 2
    assert "share a name" in capsys.readouterr().err


def test_the_csv_says_what_wrote_it_and_its_note_is_skipped(tmp_path):
    design.write_csv(rows(), tmp_path / "design.csv")
    assert (tmp_path / "design.csv").read_text().splitlines()[0] == design.GENERATED
    assert len(design.read_csv(tmp_path / "design.csv")) == 2
