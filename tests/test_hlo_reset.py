"""hlo_tff's RST: the extracted cell against its Verilog model, in sleep and with the clock running."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tessel import bench

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
MODEL = ROOT / "cells/hlo_tff/hlo_tff.v"
FAULTS = ROOT / "tests/faults"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
PERIOD = 1000
EDGE = 20
SUPPLY_RAMP = 1000
PROBES = ["v(q)", "v(q_n)"]


def clock(first, count):
    """Events of count rising CK at 1 GHz from first (ps), each followed by a fall half a period later."""
    events = []
    for k in range(count):
        events += [(first + k * PERIOD, "CK", 1), (first + k * PERIOD + PERIOD // 2, "CK", 0)]
    return events


def sleep_case():
    """Count 6 from a reset, sleep 18 ns with a 2 ns RST pulse inside, wake, read, then two rising CK."""
    events = [(3000, "RST", 0)] + clock(4000, 6) + [(10000, "SLEEP", 1), (18000, "RST", 1), (20000, "RST", 0),
                                                    (28000, "SLEEP", 0)] + clock(32000, 2)
    reads = [(9900, "before sleep"), (31000, "after wake"), (32900, "first rise"), (33900, "second rise")]
    return events, reads, 34000


def running_case():
    """RST high across ten rising CK at 1 GHz; then RST falls with the clock stopped low for 2.5 ns, and
    one rise."""
    events = clock(3000, 10) + [(15000, "RST", 0)] + clock(16000, 1)
    reads = [(15500, "after release"), (16900, "first rise")]
    return events, reads, 17000


def stopped_high_case():
    """RST high across ten rising CK at 1 GHz and one more, after which CK stays high; RST falls 2.5 ns
    after that rise, then CK falls and rises twice."""
    events = clock(3000, 10) + [(13000, "CK", 1), (15500, "RST", 0), (16000, "CK", 0)] + clock(17000, 2)
    reads = [(15900, "after release, CK high"), (16900, "after the fall"), (17900, "first rise"),
             (18900, "second rise")]
    return events, reads, 19000


def reset_in_low_phases_case():
    """Count 3 from a reset, then RST rises in a CK-low phase 250 ps before a rising CK and stays high
    across five rising CK at 1 GHz; the CK-low phases under RST are judged wherever the model knows Q."""
    events = [(2500, "RST", 0)] + clock(3000, 8) + [(5750, "RST", 1)]
    return events, [], 11000


def release_case(after_fall):
    """As reset_in_low_phases_case, with RST held across four rising CK and falling after_fall ps after
    a CK fall while the clock runs; Q is read 450 ps after each of the next four rises."""
    events = [(2500, "RST", 0)] + clock(3000, 11) + [(5750, "RST", 1), (9500 + after_fall, "RST", 0)]
    reads = [(t + 450, "rise %d after the release" % (k + 1)) for k, t in enumerate(range(10000, 14000, PERIOD))]
    return events, reads, 14000


def start_levels():
    return {"CK": 0, "RST": 1, "SLEEP": 0}


def bench_source(events, stop):
    """A testbench that applies the events to hlo_tff.v and prints 'change TIME Q' (ps) at the start
    and at every change of Q."""
    # RST rises 1 ps into the run, so that the model's reset sees its edge
    lines = ["`timescale 1ns/1ps", "module hlo_tff_reset_tb;",
             "  reg CK = 0, RST = 0, SLEEP = 0;", "  wire Q, Q_N;",
             "  hlo_tff dut (.CK(CK), .CK_N(~CK), .Q(Q), .Q_N(Q_N), .SLEEP(SLEEP), .RST(RST), .VBN(1'b1));",
             '  initial $display("change 0 %b", Q);',
             '  always @(Q) $display("change %0d %b", $rtoi($realtime * 1000 + 0.5), Q);']
    steps = [(1, "RST = 1;")] + [(t, "%s = %s;" % (pin, "1'bx" if level == "x" else level))
                                 for t, pin, level in events]
    lines += ["  initial begin"]
    now = 0
    for t, statement in sorted(steps, key=lambda s: s[0]):
        lines.append("    #%.3f %s" % ((t - now) / 1000, statement))
        now = t
    lines += ["    #%.3f $display(\"tb done\");" % ((stop - now) / 1000), "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model_changes(tmp_path, events, stop, model=MODEL):
    """The model's Q as (time in ps, '0', '1' or 'x') at the start and at every change, in time order."""
    source = tmp_path / "hlo_tff_reset_tb.v"
    source.write_text(bench_source(events, stop))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(model)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert "tb done" in done.stdout, done.stdout
    return parse_changes(done.stdout)


def parse_changes(text):
    """The 'change TIME Q' lines of a testbench's output; any other line that starts with 'change' fails."""
    changes = []
    for line in text.splitlines():
        if not line.startswith("change"):
            continue
        words = line.split()
        if len(words) != 3 or not words[1].isdigit() or words[2].lower() not in ("0", "1", "x", "z"):
            raise AssertionError("an unparsed line of the model's testbench: %r" % line)
        changes.append((int(words[1]), words[2].lower().replace("z", "x")))
    if not changes or changes[0][0] != 0 or any(a[0] > b[0] for a, b in zip(changes, changes[1:])):
        raise AssertionError("the model's testbench printed no start or an unordered change list")
    return changes


def model_at(changes, time):
    """The model's Q at time (ps): the last change at or before it."""
    value = None
    for when, state in changes:
        if when > time:
            break
        value = state
    if value is None:
        raise AssertionError("the model printed nothing at or before %d ps" % time)
    return value


def deck(corner, events, stop, wave, second_in_reset=True):
    """The extracted cell, its CK and CK_N each behind an rppd of its load's size (a CML driver's
    Thevenin model), its Q and Q_N clocking a second hlo_tff (its RST shared, or on VSS), and the
    supply ramping in 1 ns."""
    vdd = corner["vdd"]
    low = vdd - bench.CML_SWING
    load_w, load_l, _, _ = bench.read_bias_sizes(EXTRACTED)
    ports = bench.subcircuit_ports(EXTRACTED, bench.HLO_CELL, bench.HLO_PORTS)
    lines = bench.preamble("* tessel: hlo_tff RST against its model at %s" % corner["name"], corner, [EXTRACTED],
                           res=True)
    lines += ["vvdd VDD 0 pwl(0 0 %gp %g)" % (SUPPLY_RAMP, vdd), "vvss VSS 0 0", "* bias fixture"]
    lines += bench.hlo_fixture(EXTRACTED)
    by_pin = {pin: [(t, level) for t, p, level in events if p == pin] for pin in ("CK", "RST", "SLEEP")}
    start = start_levels()
    lines += bench.pwl("vck", "CKD", bench.levels(by_pin["CK"], low, vdd, start["CK"], EDGE))
    lines += bench.pwl("vck_n", "CK_ND", bench.levels(by_pin["CK"], vdd, low, start["CK"], EDGE))
    lines += ["XRCK CKD CK VSS rppd w=%gu l=%gu" % (load_w, load_l),
              "XRCK_N CK_ND CK_N VSS rppd w=%gu l=%gu" % (load_w, load_l)]
    lines += bench.pwl("vrst", "RST", bench.levels(by_pin["RST"], 0, vdd, start["RST"], EDGE))
    lines += bench.pwl("vsleep", "SLEEP", bench.levels(by_pin["SLEEP"], 0, vdd, start["SLEEP"], EDGE))
    shared = {"SLEEP": "SLEEP", "RST": "RST", "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
    second = dict(shared, CK="Q", CK_N="Q_N", Q="Q2", Q_N="Q2_N")
    if not second_in_reset:
        second["RST"] = "VSS"
    lines += [bench.instance("x1", bench.HLO_CELL, ports, dict(shared, CK="CK", CK_N="CK_N", Q="Q", Q_N="Q_N")),
              bench.instance("x2", bench.HLO_CELL, ports, second),
              "cq2 Q2 0 %g" % bench.Q_LOAD_F, "cq2_n Q2_N 0 %g" % bench.Q_LOAD_F]
    return "\n".join(lines + bench.control(bench.tran(5, stop), PROBES, wave))


def cell_wave(tmp_path, corner_name, events, stop, second_in_reset=True):
    corner = bench.corner_of(corner_name)
    wave = bench.wave_file(tmp_path, "reset")
    bench.run_deck(deck(corner, events, stop, wave, second_in_reset), tmp_path, "reset")
    return bench.read_probes(wave, PROBES, stop)


def difference(wave, start, end):
    """Q - Q_N (volts) over start..end (ps)."""
    time = wave["time"]
    inside = (time >= start * 1e-12) & (time <= end * 1e-12)
    if not inside.any():
        raise bench.BenchError("no point of the run lies in %g..%g ps" % (start, end))
    return (wave["v(q)"] - wave["v(q_n)"])[inside]


def windows(changes, events, reads, stop):
    """What is judged, as (label, start, end, state) with times in ps: each read where the model knows
    Q, and each stretch between two boundaries (CK edges and changes of the model's Q, and the end of
    the run) over which the model keeps one known Q, judged from its start.

    Two stretches are left to the reads, because the cell's edge takes time: one that starts where the
    model toggles at a rising CK, and one that starts where the model changes at an RST or SLEEP edge
    (its reset and wake have no delay). A stretch that starts where the model changes at a falling CK,
    or 2 ns after a CK edge under RST, is judged from there, as the cell's Q does not move then."""
    found = []
    for time, label in reads:
        state = model_at(changes, time)
        if state in "01":
            found.append((label, time, time, state))
    edges = {t: level for t, pin, level in events if pin == "CK"}
    # the testbench raises RST at 1 ps
    others = {t for t, pin, _ in events if pin != "CK"} | {1}
    bounds = sorted(set(edges) | {t for t, _ in changes if 0 < t < stop})
    for time, after in zip(bounds, bounds[1:] + [stop]):
        state = model_at(changes, time)
        if state not in "01":
            continue
        changed = model_at(changes, time - 1) != state
        if changed and (edges.get(time) == 1 or (time in others and time not in edges)):
            continue
        if time in edges:
            label = "CK %s at %d ps" % ("high" if edges[time] else "low", time)
        else:
            label = "held from %d ps" % time
        found.append((label, time, after, state))
    return found


def judge(changes, wave, events, reads, stop):
    """Error lines where a known state of the model and the cell's Q - Q_N disagree, by the level
    standard's 150 mV, over each window of windows(). An unknown Q of the model is not judged."""
    errors = []
    for label, start, end, state in windows(changes, events, reads, stop):
        if start == end:
            worst = bench.at(wave, "v(q)", start) - bench.at(wave, "v(q_n)", start)
        else:
            values = difference(wave, start, end)
            worst = values.max() if state == "0" else values.min()
        reason = bench.differential_error(worst, int(state))
        if reason:
            errors.append("%s: model %s, cell %+.0f mV (%s)" % (label, state, worst * 1000, reason))
    return errors


CASES = {
    "reset_in_sleep": (sleep_case, True),
    "reset_with_clock": (running_case, True),
    "reset_with_clock_stopped_high": (stopped_high_case, True),
    "reset_in_low_phases": (reset_in_low_phases_case, True),
    "release_50ps_after_a_fall": (lambda: release_case(50), False),
    "release_150ps_after_a_fall": (lambda: release_case(150), False),
}


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CASES)
def test_the_extracted_cell_does_what_the_model_says_under_reset(tmp_path, corner, name):
    case, second_in_reset = CASES[name]
    events, reads, stop = case()
    changes = model_changes(tmp_path, events, stop)
    # each case judges its count before or after the reset as well
    assert windows(changes, events, reads, stop)
    wave = cell_wave(tmp_path, corner, events, stop, second_in_reset)
    assert judge(changes, wave, events, reads, stop) == []


@pytest.mark.slow
@pytest.mark.parametrize("name, first_error", [("reset_in_low_phases", "CK low at 7500 ps"),
                                               ("release_50ps_after_a_fall", "rise 1 after the release")])
def test_the_model_that_gives_0_from_each_fall_under_reset_disagrees_with_the_cell_at_typ(tmp_path, name,
                                                                                          first_error):
    copy = tmp_path / "copy" / MODEL.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    shutil.copy(MODEL, copy)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "hlo_tff_reset_from_fall.patch")],
                   cwd=tmp_path / "copy", check=True)
    case, second_in_reset = CASES[name]
    events, reads, stop = case()
    changes = model_changes(tmp_path, events, stop, copy)
    wave = cell_wave(tmp_path, CORNERS[0], events, stop, second_in_reset)
    errors = judge(changes, wave, events, reads, stop)
    assert any(error.startswith(first_error) for error in errors), errors


# the judge on made-up waves

def made_up(peak_at, peak, base=-0.3, stop=4000):
    """Q - Q_N at base, with one triangle to peak centred on peak_at (ps)."""
    time = np.linspace(0, stop * 1e-12, 4001)
    shape = np.interp(time, [0, (peak_at - 100) * 1e-12, peak_at * 1e-12, (peak_at + 100) * 1e-12, stop * 1e-12],
                      [base, base, peak, base, base])
    return {"time": time, "v(q)": 1.2 + np.minimum(shape, 0), "v(q_n)": 1.2 - np.maximum(shape, 0)}


EVENTS = [(1000, "CK", 1), (1500, "CK", 0), (2000, "CK", 1), (2500, "CK", 0)]
END = [(3000, "end")]


def test_a_pulse_in_a_phase_where_the_model_keeps_0_is_an_error():
    zero = [(0, "0")]
    assert judge(zero, made_up(2300, -0.2), EVENTS, END, 4000) == []
    # just past the limit: a peak of -149 mV no longer reads as 0
    errors = judge(zero, made_up(2300, -0.149), EVENTS, END, 4000)
    assert len(errors) == 1 and "CK high at 2000 ps" in errors[0]
    errors = judge(zero, made_up(1300, 0.3), EVENTS, END, 4000)
    assert len(errors) == 1 and "CK high at 1000 ps" in errors[0] and "wrong sign" in errors[0]
    errors = judge(zero, made_up(1700, 0.3), EVENTS, END, 4000)
    assert len(errors) == 1 and "CK low at 1500 ps" in errors[0]


def test_a_phase_after_a_fall_is_judged_from_the_fall_where_the_model_changes_there():
    # the model is unknown after the rise and 0 from the fall; the cell is still at +100 mV at the fall
    changes = [(0, "0"), (1000, "x"), (1500, "0"), (2000, "x"), (2500, "0")]
    wave = made_up(1500, 0.1)
    errors = judge(changes, wave, EVENTS, END, 4000)
    assert len(errors) == 1 and "CK low at 1500 ps" in errors[0]
    assert judge(changes, made_up(1300, 0.1), EVENTS, END, 4000) == []


def test_an_unknown_model_state_is_not_judged():
    changes = [(0, "0"), (1000, "x"), (2500, "0")]
    for peak_at in (1300, 1700, 2300):
        assert judge(changes, made_up(peak_at, 0.3), EVENTS, END, 4000) == []
    errors = judge(changes, made_up(2800, 0.3), EVENTS, END, 4000)
    assert len(errors) == 1 and "CK low at 2500 ps" in errors[0]


def test_a_change_away_from_every_edge_is_judged_from_there_and_one_at_rst_is_left_to_the_reads():
    changes = [(0, "0"), (1700, "1")]
    assert [w[0] for w in windows(changes, EVENTS, [], 4000)] == ["CK high at 1000 ps", "CK low at 1500 ps",
                                                                 "held from 1700 ps", "CK high at 2000 ps",
                                                                 "CK low at 2500 ps"]
    events = EVENTS + [(1700, "RST", 1)]
    assert [w[0] for w in windows(changes, events, [], 4000)] == ["CK high at 1000 ps", "CK low at 1500 ps",
                                                                 "CK high at 2000 ps", "CK low at 2500 ps"]


def test_a_toggle_is_judged_at_the_reads_and_not_over_its_phase():
    # the model toggles 0 to 1 at 1000 ps; the cell's edge itself is no error
    changes = [(0, "0"), (1000, "1")]
    wave = made_up(500, -0.3, base=0.3)
    assert [w[0] for w in windows(changes, EVENTS, END, 4000)] == ["end", "CK low at 1500 ps", "CK high at 2000 ps",
                                                                 "CK low at 2500 ps"]
    assert judge(changes, wave, EVENTS, END, 4000) == []


def test_a_read_of_the_wrong_state_is_an_error_in_both_senses():
    # the model leaves x at an RST edge, so only the read is judged
    events = EVENTS + [(2999, "RST", 0)]
    wave = made_up(3300, 0.3, base=0.3)
    assert judge([(0, "x"), (2999, "1")], wave, events, END, 4000) == []
    errors = judge([(0, "x"), (2999, "0")], wave, events, END, 4000)
    assert len(errors) == 1 and errors[0].startswith("end:")
    errors = judge([(0, "x"), (2999, "1")], made_up(3300, -0.3), events, END, 4000)
    assert len(errors) == 1 and errors[0].startswith("end:")


def test_a_model_with_no_start_or_an_empty_window_fails():
    with pytest.raises(AssertionError):
        judge([(500, "0")], made_up(2300, -0.2), EVENTS, END, 4000)
    with pytest.raises(bench.BenchError):
        judge([(0, "0")], made_up(2300, -0.2, stop=1900), EVENTS, [(1800, "end")], 4000)


def test_a_garbled_or_unordered_testbench_output_fails():
    assert parse_changes("change 0 x\nchange 1 0\nother line\nchange 3000 z\n") == [(0, "x"), (1, "0"),
                                                                                     (3000, "x")]
    for text in ("change 0 x\nchange 1.5 0\n", "change 0 x\nchange 10 q\n", "change 0 x\nchange 10\n",
                 "change 10 0\n", "change 0 x\nchange 10 1\nchange 5 0\n", ""):
        with pytest.raises(AssertionError):
            parse_changes(text)


def test_the_testbench_prints_the_model_from_the_start(tmp_path):
    events, reads, stop = running_case()
    changes = model_changes(tmp_path, events, stop)
    assert changes[0] == (0, "x")
    assert [model_at(changes, t) for t in (1500, 2100, 16900)] == ["x", "0", "1"]


def test_the_model_under_reset_is_0_only_where_ck_has_stayed_at_one_known_level_2_ns(tmp_path):
    events = [(3000, "CK", 1), (8000, "CK", 0), (10500, "CK", 1), (11000, "CK", 0), (14000, "CK", 1),
              (14500, "RST", 0), (19000, "CK", 0), (20000, "RST", 1), (22000, "SLEEP", 1), (23000, "SLEEP", 0),
              (24000, "RST", 0), (25000, "CK", 1), (26000, "RST", 1), (28000, "CK", "x"), (32000, "CK", 0)]
    reads = {1000: "x", 2100: "0", 3500: "x", 5100: "0", 8500: "x", 10100: "0", 10600: "x", 11100: "x",
             12900: "x", 13100: "0", 14600: "x", 19500: "x", 20500: "x", 21100: "0", 22500: "1", 23500: "0",
             24500: "0", 25400: "1", 26500: "x", 27100: "0", 28500: "x", 31100: "x", 34100: "0"}
    changes = model_changes(tmp_path, events, 35000)
    assert {t: model_at(changes, t) for t in reads} == reads
