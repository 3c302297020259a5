"""The hold bench: its sequence, its reading of the cell's probes and its failures."""
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from tessel import bench, hold

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"
VDD = 1.2
READING = 0.35
HOLDING = 0.245


def pair(difference):
    """Two CML nodes with a difference, the higher one at VDD."""
    return (VDD, VDD - difference) if difference > 0 else (VDD + difference, VDD)


def levels(q, m, s):
    """The probes' volts from the differentials Q - Q_N, m - m_n and s - s_n."""
    values = {}
    values["v(q)"], values["v(q_n)"] = pair(q)
    values["v(xdut.m)"], values["v(xdut.m_n)"] = pair(m)
    values["v(xdut.s)"], values["v(xdut.s_n)"] = pair(s)
    return values


def good_levels(sample, master=HOLDING, slave=HOLDING):
    """A working cell: m - m_n has the sign of Q while CK is high and of NOT Q while it is low,
    s - s_n and Q - Q_N the sign of Q; a latch holds the smaller swing and reads the full one."""
    if sample.state is None:
        return dict.fromkeys(hold.PROBES, VDD)
    q = 1 if sample.state else -1
    m = q * master if sample.clock else -q * READING
    s = q * (READING if sample.clock else slave)
    return levels(q * READING, m, s)


def waveform(samples, changed=None, **sizes):
    """A waveform that holds each probe at its sample times; changed replaces the probes of a sample by label."""
    changed = changed or {}
    rows = [changed.get(sample.label) or good_levels(sample, **sizes) for sample in samples]
    found = {"time": np.array([sample.time * 1e-12 for sample in samples])}
    found.update({probe: np.array([row[probe] for row in rows]) for probe in hold.PROBES})
    return found


def sample_named(samples, label):
    return next(sample for sample in samples if sample.label == label)


def stop_samples(samples):
    return [sample for sample in samples if sample.stop]


# the sequence

def test_expected_states_count_the_rises_since_the_reset():
    run = hold.sequence()
    for sample in run.samples:
        before = [(time, signal, level) for time, signal, level in run.edges if time <= sample.time]
        sleeping = [level for _, signal, level in before if signal == "SLEEP"][-1]
        if sleeping:
            assert sample.state is None
            continue
        reset = max(time for time, signal, level in before if signal == "SLEEP" and level == 0)
        released = [time for time, signal, level in before if signal == "RST" and level == 0 and time > reset]
        rises = [time for time, signal, level in before if signal == "CK" and level == 1
                 and released and time > released[-1]]
        assert sample.state == len(rises) % 2, sample


def test_each_stop_is_read_once_at_its_end_in_its_phase():
    run = hold.sequence()
    stops = stop_samples(run.samples)
    assert [(sample.clock, sample.state) for sample in stops] == [(1, 0), (1, 1), (0, 1), (0, 0)]
    clock = [time for time, signal, _ in run.edges if signal == "CK"]
    for sample in stops:
        following = min(time for time in clock if time > sample.time)
        previous = max(time for time in clock if time < sample.time)
        assert following == sample.time + hold.LEAD
        assert following - previous == hold.STOP
    assert len({sample.time for sample in run.samples}) == len(run.samples)


def test_the_sleep_is_sampled_with_q_and_q_n_expected_at_vdd():
    sleeping = [sample for sample in hold.sequence().samples if sample.state is None]
    assert len(sleeping) == hold.SLEEP_SAMPLES


# reading the probes

def test_a_good_cell_stopped_high_and_low():
    run = hold.sequence()
    wave = waveform(run.samples)
    for stop in stop_samples(run.samples):
        # a master holding Q while stopped high, or reading NOT Q while stopped low, sits with m above
        # m_n exactly where that value is 1
        value = stop.state if stop.clock else 1 - stop.state
        above = bench.at(wave, "v(xdut.m)", stop.time) > bench.at(wave, "v(xdut.m_n)", stop.time)
        assert above == bool(value), stop
    errors, held = hold.evaluate(wave, run.samples, VDD)
    assert errors == []
    assert [name.split(",")[0] + name.split(",")[1].split()[0] for name, _ in held] == [
        "stop high with Q = 0master", "stop high with Q = 0slave", "stop high with Q = 1master",
        "stop high with Q = 1slave", "stop low with Q = 1master", "stop low with Q = 1slave",
        "stop low with Q = 0master", "stop low with Q = 0slave"]
    assert [value for _, value in held] == pytest.approx([245, 350, 245, 350, 350, 245, 350, 245])
    assert hold.figures(errors, held) == {"count_errors": 0, "held_diff_mv": pytest.approx(245)}


def test_a_master_that_reads_q_while_stopped_low_holds_a_negative_differential():
    run = hold.sequence()
    low = stop_samples(run.samples)[3]
    assert (low.clock, low.state) == (0, 0)
    wrong = levels(-READING, -READING, -HOLDING)
    errors, held = hold.evaluate(waveform(run.samples, {low.label: wrong}), run.samples, VDD)
    assert errors == []
    assert dict(held)["stop low with Q = 0, master m - m_n toward NOT Q"] == pytest.approx(-350)


@pytest.mark.parametrize("master, slave", [(0.2, 0.3), (0.3, 0.2)])
def test_the_least_held_differential_is_taken_in_either_order(master, slave):
    run = hold.sequence()
    errors, held = hold.evaluate(waveform(run.samples, master=master, slave=slave), run.samples, VDD)
    assert hold.figures(errors, held)["held_diff_mv"] == pytest.approx(200)


def test_a_state_that_flips_during_a_stop_is_counted():
    run = hold.sequence()
    high = stop_samples(run.samples)[0]
    flipped = levels(READING, HOLDING, READING)
    errors, held = hold.evaluate(waveform(run.samples, {high.label: flipped}), run.samples, VDD)
    assert len(errors) == 1 and errors[0].startswith(high.label)
    assert hold.figures(errors, held)["held_diff_mv"] == pytest.approx(-350)


@pytest.mark.parametrize("difference, counted", [(-0.35, 1), (0.14, 1), (0.16, 0)])
def test_a_q_sample_counts_when_its_sign_or_size_is_wrong(difference, counted):
    run = hold.sequence()
    sample = sample_named(run.samples, "run 1 cycle 3 fall")
    assert sample.state == 1
    changed = levels(difference, HOLDING, READING)
    errors, _ = hold.evaluate(waveform(run.samples, {sample.label: changed}), run.samples, VDD)
    assert len(errors) == counted


@pytest.mark.parametrize("below, counted", [(0.06, 1), (0.04, 0)])
def test_a_sleep_sample_counts_when_q_falls_below_vdd(below, counted):
    run = hold.sequence()
    changed = dict.fromkeys(hold.PROBES, VDD)
    changed["v(q_n)"] = VDD - below
    errors, _ = hold.evaluate(waveform(run.samples, {"sleep 3": changed}), run.samples, VDD)
    assert len(errors) == counted


# ngspice

@pytest.mark.slow
def test_the_schematic_holds_in_both_phases_at_typ(tmp_path, capsys):
    assert SCHEMATIC.is_file(), "%s is missing; make schematic writes it" % SCHEMATIC
    code = hold.main(["--netlist", str(SCHEMATIC), "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    found = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE))
    assert int(found["count_errors"]) == 0, printed
    ratio = yaml.safe_load((ROOT / "cells/hlo_tff/hlo_tff.yaml").read_text())["ratio"]
    # A fully switched latching pair holds its tail current times the load; the fixture sets the
    # reading tail current times the load to 350 mV, and the latching tail is WL/WR as wide.
    expected = ratio * 350
    assert float(found["held_diff_mv"]) == pytest.approx(expected, rel=0.15), printed


def test_a_missing_netlist_exits_non_zero_without_figures(tmp_path, capsys):
    code = hold.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    assert code != 0
    assert "count_errors" not in capsys.readouterr().out
