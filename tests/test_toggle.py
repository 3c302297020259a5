"""The toggle bench: its pass rule on made-up waveforms, its searches, its table and its failures."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import yaml

from tessel import bench, toggle

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "toggle"
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
VDD = 1.2
PERIOD = 1e-9
START = 2e-9


def case_body(tmp_path, name):
    """A case file without its first line, which says what the case is."""
    path = tmp_path / name
    path.write_text((CASES / name).read_text().split("\n", 1)[1])
    return path


def square(time, moments, high, low):
    """A level that starts low and changes at each of moments."""
    changes = np.searchsorted(np.sort(moments), time, side="right")
    return np.where(changes % 2, high, low)


def chain(amplitude=0.35, delay=0.3, rises=toggle.RISES, extra=(), free_load=False):
    """A made-up chain: the clock, the first cell toggling delay periods after each rise, the second after each rise of the first."""
    time = np.arange(0, START + (toggle.RISES - 0.5) * PERIOD, PERIOD / 200)
    up = START + PERIOD * np.arange(rises)
    clock = square(time, np.concatenate((up, up + PERIOD / 2)), 0.35, -0.35)
    moments = np.sort(np.concatenate((up + delay * PERIOD, extra)))
    first = square(time, moments, amplitude, -amplitude)
    if free_load:
        second = square(time, np.arange(START, time[-1], PERIOD / 4), 0.35, -0.35)
    else:
        second = square(time, moments[::2] + delay * PERIOD, 0.35, -0.35)
    return time, clock, first, second


def judged(time, clock, first, second):
    return toggle.judge(time, clock, first, second, toggle.SWING_BAR, toggle.CML_HYSTERESIS)


# the pass rule

def test_a_good_chain_passes():
    assert judged(*chain()) == []


@pytest.mark.parametrize("amplitude, passes", [(0.201, True), (0.199, False)])
def test_the_first_cell_must_reach_200_mv_in_every_half_cycle(amplitude, passes):
    reasons = judged(*chain(amplitude=amplitude))
    assert (reasons == []) == passes, reasons
    if not passes:
        assert len(reasons) == toggle.JUDGED_PERIODS - 1
        assert all("199.0 mV" in reason for reason in reasons)


def test_an_output_one_period_late_fails():
    reasons = judged(*chain(delay=1.3))
    assert reasons and all("cell 1 reads" in reason for reason in reasons)


def test_a_load_cell_that_runs_free_fails_while_the_first_counts_right():
    reasons = judged(*chain(free_load=True))
    assert reasons and all(reason.startswith("cell 2") for reason in reasons)
    assert any("crosses 8 times" in reason for reason in reasons)


def test_a_clock_that_stops_fails():
    assert judged(*chain(rises=30)) == ["the clock rises 30 times, not %d" % toggle.RISES]


def test_two_output_crossings_in_one_period_fail():
    extra = [START + 20.6 * PERIOD]
    reasons = judged(*chain(extra=extra))
    assert "cell 1 crosses 2 times between clock rises 20 and 21" in reasons


def test_a_wobble_inside_the_hysteresis_is_no_crossing():
    time, clock, first, second = chain()
    wobble = (time > START + 20.5 * PERIOD) & (time < START + 20.7 * PERIOD)
    first = np.where(wobble, first * 0.05, first)
    assert judged(time, clock, first, second) == []


def kit_waveform(high, low):
    """The kit chain's probes in volts, the first stage's Q between low and high (fractions of VDD)."""
    time, clock, first, second = chain()
    q1 = np.where(first > 0, high * VDD, low * VDD)
    return {"time": time, "v(clk)": (clock > 0) * VDD, "v(q1)": q1, "v(q2)": (second > 0) * VDD}


@pytest.mark.parametrize("high, low, passes", [(0.905, 0.095, True), (0.895, 0.095, False), (0.905, 0.105, False)])
def test_the_kit_stage_must_swing_past_10_and_90_percent(high, low, passes):
    waveform = kit_waveform(high, low)
    clock, first, second = toggle.KIT.signals(waveform, VDD)
    reasons = toggle.judge(waveform["time"], clock, first, second, toggle.KIT.bar(VDD), toggle.KIT.band(VDD))
    assert (reasons == []) == passes, reasons


def test_the_supply_mean_is_the_trapezoid_mean():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert toggle.mean_between(time, values, 0.0, 4.0) == pytest.approx(5 / 4)
    assert toggle.mean_between(time, values, 0.5, 2.0) == pytest.approx((0.75 + 2.0) / 1.5)


# searches

@pytest.mark.parametrize("jobs", [1, 2])
def test_bisection_finds_a_rising_edge_within_1_percent(jobs):
    found = toggle.bisect(lambda ghz: ghz <= 3.14159, 0.5, 10.0, jobs=jobs)
    assert found <= 3.14159 < found * 1.01


def test_bisection_finds_a_falling_edge_within_1_percent():
    found = toggle.bisect(lambda ghz: ghz >= 0.0123, 0.5, 0.01)
    assert found / 1.01 < 0.0123 <= found


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_failing_lower_bound_is_an_error(jobs):
    with pytest.raises(toggle.SearchError, match="0.5, which must pass, fails"):
        toggle.bisect(lambda ghz: ghz <= 0.3, 0.5, 10.0, jobs=jobs)


@pytest.mark.parametrize("jobs", [1, 2])
def test_a_passing_upper_bound_is_an_error(jobs):
    with pytest.raises(toggle.SearchError, match="10, which must fail, passes"):
        toggle.bisect(lambda ghz: ghz <= 12.0, 0.5, 10.0, jobs=jobs)


def test_a_ramp_longer_than_half_the_period_is_refused():
    assert toggle.timing(10.0, 40).ramp == 50
    assert toggle.timing(0.1, 4000).ramp == 5000
    with pytest.raises(toggle.SearchError, match="no flat top"):
        toggle.timing(0.1, 4001)


def test_the_run_ends_after_the_last_rise_and_the_tran_line_reaches_it():
    run = toggle.timing(1 / 0.211474252688, 40)
    assert run.stop == pytest.approx(run.start + (toggle.RISES - 0.5) * run.period)
    assert float("%g" % toggle.rounded_up(run.stop)) >= run.stop


def test_each_cell_has_its_own_supply_and_the_fixture_stays_on_vdd(tmp_path):
    corner = bench.corner_of("typ_1p20V_25C")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt hlo_tff %s\n%s\n.ends\n" % (" ".join(bench.HLO_PORTS), "\n".join(BIAS)))
    text = toggle.deck(toggle.HLO, netlist, bench.HLO_PORTS, corner, 1.0, 40, tmp_path / "w.txt")
    lines = text.splitlines()
    assert "vvdd1 VDD1 0 1.2" in lines and "vvdd2 VDD2 0 1.2" in lines
    assert "x1 CK CK_N Q1 Q1_N SLEEP RST VBN VDD1 VSS hlo_tff" in lines
    assert "x2 Q1 Q1_N Q2 Q2_N SLEEP RST VBN VDD2 VSS hlo_tff" in lines
    assert any(line.startswith("XRB VDD ") for line in lines)
    assert "vck CK 0 pulse(0.85 1.2 2.225e-09 5e-11 5e-11 4.5e-10 1e-09)" in lines
    assert "set num_threads=1" in lines


# the table and the figures

TYP = {"max_ghz": 1.02, "min_ghz": 0, "kit_max_ghz": 3.23, "kit_min_ghz": 0, "ratio": 0.316, "supply_ua": 162.4,
       "kit_supply_ua": 48.9, "energy_fj": 190.8, "kit_energy_fj": 55.7, "max_transition_ns": 4}
SLOW = dict(TYP, ratio=0.449, supply_ua=175.0)


@pytest.mark.parametrize("corners", [[("typ", TYP), ("slow", SLOW)], [("slow", SLOW), ("typ", TYP)]])
def test_the_table_picks_the_least_ratio_and_the_greatest_current_in_either_order(corners):
    text, least, greatest = toggle.table(corners)
    assert (least, greatest) == (("typ", 0.316), ("slow", 175.0))
    assert "The least ratio is 0.316 (typ)." in text
    assert "The greatest supply current at 1 GHz is 175.0 uA (slow)." in text
    assert text.count("   * - ") == 7


@pytest.mark.parametrize("order", [1, -1])
def test_a_corner_without_a_figure_shows_why_and_is_passed_over(order):
    failed = dict(SLOW, supply_ua="the run at 1 GHz fails (hlo_tff supply)")
    text, _, greatest = toggle.table([("typ", TYP), ("slow", failed)][::order])
    assert greatest == ("typ", 162.4)
    assert "     - the run at 1 GHz fails (hlo_tff supply)" in text.splitlines()


def test_the_figures_file_gives_numbers_and_reasons(tmp_path):
    found = toggle.read_figures(case_body(tmp_path, "figures_slow.txt"))
    assert found["supply_ua"] == "the run at 1 GHz fails (hlo_tff supply)"
    assert found["max_ghz"] == pytest.approx(0.876825)


def test_a_missing_figure_line_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="gives no ratio$"):
        toggle.read_figures(case_body(tmp_path, "figures_missing.txt"))


def test_a_missing_figures_file_fails_the_table(tmp_path, capsys):
    assert toggle.main(["--table", str(tmp_path / "typ" / "toggle.txt")]) == 2
    assert "missing" in capsys.readouterr().err


def test_a_garbled_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.read_probes(case_body(tmp_path, "wave_garbled.txt"), list(toggle.HLO.probes), 3000)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_probes(tmp_path / "none.txt", list(toggle.HLO.probes), 3000)


# the command

# the load and the reading tail that the benches size the bias fixture from
BIAS = ("XRM1 VDD m VSS rppd w=0.5u l=12u", "XTR tr vbi VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1")


def stand_ins(tmp_path):
    """Netlists with the right ports and no devices but hlo_tff's bias sizes, for runs whose ngspice is replaced."""
    ours, kit = tmp_path / "hlo_tff.spice", tmp_path / "kit.spice"
    ours.write_text(".subckt hlo_tff %s\n%s\n.ends\n" % (" ".join(bench.HLO_PORTS), "\n".join(BIAS)))
    kit.write_text(".subckt sg13g2_dfrbp_1 %s\n.ends\n" % " ".join(toggle.KIT_PORTS))
    return ["--netlist", str(ours), "--kit-netlist", str(kit), "--folder", str(tmp_path / "run")]


def test_a_failed_ngspice_run_exits_2_without_figures(tmp_path, monkeypatch, capsys):
    def failed(text, folder, name):
        raise bench.BenchError("ngspice: doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bench, "run_deck", failed)
    assert toggle.main(stand_ins(tmp_path)) == 2
    printed = capsys.readouterr()
    assert "Timestep too small" in printed.err and " = " not in printed.out


def test_a_truncated_waveform_exits_2_without_figures(tmp_path, monkeypatch, capsys):
    def truncated(text, folder, name):
        wave, *probes = re.search(r"^wrdata (.*)$", text, re.MULTILINE).group(1).split()
        rows = ["time " + " ".join(probes)] + ["%g %s" % (t, " ".join(["1.0"] * len(probes))) for t in (0, 1e-9, 2e-9)]
        Path(wave).write_text("\n".join(rows) + "\n")
        return "", 0.1

    monkeypatch.setattr(bench, "run_deck", truncated)
    assert toggle.main(stand_ins(tmp_path)) == 2
    printed = capsys.readouterr()
    assert "before the end of the sequence" in printed.err and " = " not in printed.out


def made_up_runs(limits):
    """Setup.run in place of ngspice: a chain passes up to its limit in GHz, at any transition, drawing 100 uA."""
    def run(self, chain, search, ghz, transition_ps=toggle.TRANSITION):
        reasons = [] if ghz <= limits[chain.key] else ["cell 1 reads 1 before clock rise 8, not 0"]
        return toggle.Trial(ghz, transition_ps, reasons, 100.0, ghz, 0.1)
    return run


def test_the_bench_prints_every_figure_where_each_search_holds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(toggle.Setup, "run", made_up_runs({"hlo": 1.2, "kit": 3.3}))
    assert toggle.main(stand_ins(tmp_path)) == 0
    found = toggle.read_figures(tmp_path / "run" / "toggle.txt")
    assert found["max_ghz"] <= 1.2 < found["max_ghz"] * 1.01
    # figures are printed to six digits
    assert found["ratio"] == pytest.approx(found["max_ghz"] / found["kit_max_ghz"], rel=1e-5)
    assert found["energy_fj"] == pytest.approx(100e-6 * VDD / (found["max_ghz"] * 1e9) * 1e15, rel=1e-5)
    assert (found["min_ghz"], found["supply_ua"], found["max_transition_ns"]) == (0, 100, 4)
    assert "toggle" not in capsys.readouterr().err


def test_a_chain_that_fails_at_1_ghz_still_gives_its_current_with_a_note(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(toggle.Setup, "run", made_up_runs({"hlo": 0.88, "kit": 1.95}))
    assert toggle.main(stand_ins(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "hlo_tff supply: the chain does not count right at 1 GHz; the current is read all the same" in printed
    assert re.search(r"^supply_ua = 100$", printed, re.MULTILINE)
    assert re.search(r"^max_ghz = 0\.87", printed, re.MULTILINE)


def test_a_failing_lower_bound_fails_the_bench_without_a_rate(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(toggle.Setup, "run", made_up_runs({"hlo": 0.3, "kit": 3.3}))
    assert toggle.main(stand_ins(tmp_path)) == 1
    printed = capsys.readouterr().out
    assert "hlo_tff max: the bound 0.5, which must pass, fails" in printed.splitlines()
    assert not re.search(r"^(max_ghz|ratio|energy_fj) = ", printed, re.MULTILINE)


def test_a_missing_netlist_exits_2(tmp_path, capsys):
    assert toggle.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 2
    assert " = " not in capsys.readouterr().out


def test_the_extracted_chain_passes_at_1_ghz_at_the_tails_current(tmp_path):
    assert EXTRACTED.is_file(), "%s is missing; make extract writes it" % EXTRACTED
    corner = bench.corner_of("typ_1p20V_25C")
    trial = toggle.setup({"hlo": EXTRACTED}, corner, tmp_path).run(toggle.HLO, "one", 1.0)
    assert trial.passed, trial.reasons
    assert trial.toggle_ghz == pytest.approx(1.0, rel=0.01)
    # the reading and output tails carry 350 mV over a load each, the latching tail WL/WR of that
    sizes = yaml.safe_load((ROOT / "cells/hlo_tff/hlo_tff.yaml").read_text())
    load = bench.load_ohms(sizes["load"]["w"], sizes["load"]["l"], "typ", corner["temp"])
    tails = (2 + sizes["ratio"]) * bench.CML_SWING / load * 1e6
    assert trial.supply_ua == pytest.approx(tails, rel=0.15)


@pytest.mark.slow
def test_a_sine_clock_gives_the_same_maximum_rate(tmp_path):
    assert EXTRACTED.is_file(), "%s is missing; make extract writes it" % EXTRACTED
    corner = bench.corner_of("typ_1p20V_25C")
    # to 5% each, which is fine enough to catch a factor of 2 between the two
    with ThreadPoolExecutor(max_workers=2) as pool:
        ramp, sine = pool.map(lambda shape: toggle.chain_max(EXTRACTED, corner, tmp_path / shape, shape=shape,
                                                             tolerance=0.05), ("ramp", "sine"))
    assert 0.75 < sine / ramp < 1.33, (ramp, sine)
