"""hlo_tff's RST: the extracted cell against its Verilog model, in sleep and with the clock running."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tessel import bench

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/hlo_tff.spice"
MODEL = ROOT / "cells/hlo_tff/hlo_tff.v"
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
    """RST high across ten rising CK at 1 GHz; then RST falls with the clock stopped low, and one rise."""
    events = clock(3000, 10) + [(14000, "RST", 0)] + clock(16000, 1)
    reads = [(15000, "after release"), (16900, "first rise")]
    return events, reads, 17000


def start_levels():
    return {"CK": 0, "RST": 1, "SLEEP": 0}


def bench_source(events, reads, stop):
    """A testbench that applies the events to hlo_tff.v and prints 'read TIME Q' at each read and 1 ps
    before and after each rising CK."""
    # RST rises 1 ps into the run, so that the model's reset sees its edge
    lines = ["`timescale 1ns/1ps", "module hlo_tff_reset_tb;",
             "  reg CK = 0, RST = 0, SLEEP = 0;", "  wire Q, Q_N;",
             "  hlo_tff dut (.CK(CK), .CK_N(~CK), .Q(Q), .Q_N(Q_N), .SLEEP(SLEEP), .RST(RST), .VBN(1'b1));"]
    steps = [(1, "RST = 1;")] + [(t, "%s = %d;" % (pin, level)) for t, pin, level in events]
    steps += [(t, '$display("read %d %%b", Q);' % t) for t, _ in reads]
    for t in [t for t, pin, level in events if pin == "CK" and level]:
        steps += [(t + d, '$display("read %d %%b", Q);' % (t + d)) for d in (-1, 1)]
    lines += ["  initial begin"]
    now = 0
    for t, statement in sorted(steps, key=lambda s: s[0]):
        lines.append("    #%.3f %s" % ((t - now) / 1000, statement))
        now = t
    lines += ["    #%.3f $display(\"tb done\");" % ((stop - now) / 1000), "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model_reads(tmp_path, events, reads, stop, model=MODEL):
    """The model's Q by time (ps), '0', '1' or 'x'."""
    source = tmp_path / "hlo_tff_reset_tb.v"
    source.write_text(bench_source(events, reads, stop))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(model)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert "tb done" in done.stdout, done.stdout
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("read "):
            _, time, value = line.split()
            found[int(time)] = value.lower().replace("z", "x")
    return found


def deck(corner, events, stop, wave):
    """The extracted cell, its CK and CK_N each behind an rppd of its load's size (a CML driver's
    Thevenin model), its Q and Q_N clocking a second hlo_tff, and the supply ramping in 1 ns."""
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
    lines += [bench.instance("x1", bench.HLO_CELL, ports, dict(shared, CK="CK", CK_N="CK_N", Q="Q", Q_N="Q_N")),
              bench.instance("x2", bench.HLO_CELL, ports, dict(shared, CK="Q", CK_N="Q_N", Q="Q2", Q_N="Q2_N")),
              "cq2 Q2 0 %g" % bench.Q_LOAD_F, "cq2_n Q2_N 0 %g" % bench.Q_LOAD_F]
    return "\n".join(lines + bench.control(bench.tran(5, stop), PROBES, wave))


def cell_wave(tmp_path, corner_name, events, stop):
    corner = bench.corner_of(corner_name)
    wave = bench.wave_file(tmp_path, "reset")
    bench.run_deck(deck(corner, events, stop, wave), tmp_path, "reset")
    return bench.read_probes(wave, PROBES, stop)


def difference(wave, start, end):
    """Q - Q_N (volts) over start..end (ps)."""
    time = wave["time"]
    inside = (time >= start * 1e-12) & (time <= end * 1e-12)
    if not inside.any():
        raise bench.BenchError("no point of the run lies in %g..%g ps" % (start, end))
    return (wave["v(q)"] - wave["v(q_n)"])[inside]


def judge(model, wave, events, reads, stop):
    """Error lines where a known state of the model and the cell's Q - Q_N disagree.

    Q - Q_N must read as the model's 0 or 1 by the level standard's 150 mV at each read, and over
    the whole time from a rising CK to the next one where the model keeps a known Q across it.
    An unknown Q of the model is not judged."""
    errors = []
    for time, label in reads:
        state = model.get(time)
        if state is None:
            raise AssertionError("the model printed nothing at %d ps" % time)
        if state in "01":
            value = bench.at(wave, "v(q)", time) - bench.at(wave, "v(q_n)", time)
            reason = bench.differential_error(value, int(state))
            if reason:
                errors.append("%s at %d ps: model %s, cell %+.0f mV (%s)" % (label, time, state, value * 1000, reason))
    rises = [t for t, pin, level in events if pin == "CK" and level]
    for time, after in zip(rises, rises[1:] + [stop]):
        before, state = model.get(time - 1), model.get(time + 1)
        if before is None or state is None:
            raise AssertionError("the model printed nothing around the rise at %d ps" % time)
        # a rise that keeps a known state; a toggle is judged at the reads
        if state not in "01" or before != state:
            continue
        values = difference(wave, time, after)
        worst = values.max() if state == "0" else values.min()
        reason = bench.differential_error(worst, int(state))
        if reason:
            errors.append("rise at %d ps: model %s, cell peaks at %+.0f mV (%s)" % (time, state, worst * 1000, reason))
    return errors


@pytest.mark.slow
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", [sleep_case, running_case], ids=["reset_in_sleep", "reset_with_clock"])
def test_the_extracted_cell_does_what_the_model_says_under_reset(tmp_path, corner, case):
    events, reads, stop = case()
    model = model_reads(tmp_path, events, reads, stop)
    wave = cell_wave(tmp_path, corner, events, stop)
    assert judge(model, wave, events, reads, stop) == []


# the judge on made-up waves

def made_up(peak_at, peak, base=-0.3, stop=4000):
    """Q - Q_N at base, with one triangle to peak centred on peak_at (ps)."""
    time = np.linspace(0, stop * 1e-12, 4001)
    shape = np.interp(time, [0, (peak_at - 100) * 1e-12, peak_at * 1e-12, (peak_at + 100) * 1e-12, stop * 1e-12],
                      [base, base, peak, base, base])
    return {"time": time, "v(q)": 1.2 + np.minimum(shape, 0), "v(q_n)": 1.2 - np.maximum(shape, 0)}


EVENTS = [(1000, "CK", 1), (1500, "CK", 0), (2000, "CK", 1), (2500, "CK", 0)]


def test_a_pulse_after_a_rise_that_the_model_keeps_at_0_is_an_error():
    model = {999: "0", 1001: "0", 1999: "0", 2001: "0", 3000: "0"}
    assert judge(model, made_up(2300, -0.2), EVENTS, [(3000, "end")], 4000) == []
    # just past the limit: a peak of -149 mV no longer reads as 0
    errors = judge(model, made_up(2300, -0.149), EVENTS, [(3000, "end")], 4000)
    assert len(errors) == 1 and "rise at 2000 ps" in errors[0]
    errors = judge(model, made_up(1300, 0.3), EVENTS, [(3000, "end")], 4000)
    assert len(errors) == 1 and "rise at 1000 ps" in errors[0] and "wrong sign" in errors[0]


def test_an_unknown_model_state_is_not_judged():
    model = {999: "0", 1001: "x", 1999: "x", 2001: "0", 3000: "x"}
    assert judge(model, made_up(1300, 0.3), EVENTS, [(3000, "end")], 4000) == []
    errors = judge({999: "0", 1001: "0", 1999: "0", 2001: "x", 3000: "x"}, made_up(1300, 0.3), EVENTS,
                   [(3000, "end")], 4000)
    assert len(errors) == 1


def test_a_toggle_is_judged_at_the_reads_and_not_over_its_window():
    # the model toggles 0 to 1 at 1000 ps; the cell's edge itself is no error
    model = {999: "0", 1001: "1", 1999: "1", 2001: "1", 3000: "1"}
    wave = made_up(500, -0.3, base=0.3)
    assert judge(model, wave, EVENTS, [(3000, "end")], 4000) == []


def test_a_read_of_the_wrong_state_is_an_error_in_both_senses():
    wave = made_up(3300, 0.3, base=0.3)
    unknown = {999: "x", 1001: "x", 1999: "x", 2001: "x"}
    assert judge({**unknown, 3000: "1"}, wave, EVENTS, [(3000, "end")], 4000) == []
    assert len(judge({**unknown, 3000: "0"}, wave, EVENTS, [(3000, "end")], 4000)) == 1
    wave = made_up(3300, -0.3)
    assert len(judge({**unknown, 3000: "1"}, wave, EVENTS, [(3000, "end")], 4000)) == 1


def test_a_missing_model_line_or_an_empty_window_fails():
    full = {999: "0", 1001: "0", 1999: "0", 2001: "0", 3000: "0"}
    for missing in (1999, 3000):
        with pytest.raises(AssertionError):
            judge({k: v for k, v in full.items() if k != missing}, made_up(2300, -0.2), EVENTS, [(3000, "end")], 4000)
    with pytest.raises(bench.BenchError):
        judge({**full, 1800: "0"}, made_up(2300, -0.2, stop=1900), EVENTS, [(1800, "end")], 4000)


def test_the_testbench_reads_the_model_at_each_read_and_after_each_rise(tmp_path):
    events, reads, stop = running_case()
    found = model_reads(tmp_path, events, reads, stop)
    rises = [t for t, pin, level in events if pin == "CK" and level]
    assert set(found) == {t for t, _ in reads} | {t + 1 for t in rises} | {t - 1 for t in rises}
    assert found[16900] == "1"


def test_the_model_under_reset_is_unknown_after_a_rise_until_ck_falls_or_stays_high_2_ns(tmp_path):
    events = [(3000, "CK", 1), (8000, "CK", 0), (10000, "CK", 1), (10500, "CK", 0),
              (12000, "CK", 1), (12500, "RST", 0), (17000, "CK", 0), (18000, "RST", 1),
              (19000, "SLEEP", 1), (20000, "SLEEP", 0), (21000, "RST", 0)]
    reads = [(3500, "rise"), (5100, "2 ns high"), (10200, "short high"), (10600, "fall"),
             (12600, "released while unknown"), (17500, "released, after the fall"), (18500, "reset again"),
             (19500, "asleep"), (20500, "woken under reset"), (21500, "released")]
    found = model_reads(tmp_path, events, reads, 22000)
    assert [found[t] for t, _ in reads] == ["x", "0", "x", "0", "x", "x", "0", "1", "0", "0"]
