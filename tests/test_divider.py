"""The divider bench: its expected states, its reading of both stages and its failures."""
import re
from pathlib import Path

import numpy as np
import pytest

from tessel import bench, divider

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "divider"
SCHEMATIC = ROOT / "build/schematic/hlo_tff.spice"
VDD = 1.2
SWING = 0.35


def case_body(tmp_path, name):
    """A case file without its first line, which says what the case is."""
    path = tmp_path / name
    path.write_text((CASES / name).read_text().split("\n", 1)[1])
    return path


def pair(state):
    return (VDD, VDD - SWING) if state else (VDD - SWING, VDD)


def waveform(samples, states_of=lambda sample: sample.states):
    """Both stages' outputs held at their sample times in the states that states_of gives."""
    rows = [pair(first) + pair(second) for first, second in map(states_of, samples)]
    found = {"time": np.array([sample.time * 1e-12 for sample in samples])}
    found.update({probe: np.array([row[k] for row in rows]) for k, probe in enumerate(divider.PROBES)})
    return found


def test_expected_states_follow_a_chain_of_two_toggles():
    first = second = 0
    for sample in divider.sequence().samples:
        assert sample.states == (first, second), sample
        first ^= 1
        if first:
            second ^= 1


def test_samples_sit_just_before_each_input_rise_and_at_the_end():
    run = divider.sequence()
    assert len(run.rises) == 32 and run.rises[1] - run.rises[0] == 20000
    assert [sample.time + divider.LEAD for sample in run.samples] == run.rises + [run.end]
    assert run.sleep_falls < run.reset_falls < run.rises[0]


def test_a_good_pair_gives_no_error():
    run = divider.sequence()
    assert divider.evaluate(waveform(run.samples), run.samples) == []


def test_a_second_stage_one_toggle_late_is_counted():
    run = divider.sequence()
    late = waveform(run.samples, lambda sample: (sample.rises % 2, sample.rises // 2 % 2))
    errors = divider.evaluate(late, run.samples)
    assert len(errors) == 16
    assert all(" stage 2 " in line for line in errors)


def test_a_wrong_first_stage_alone_is_counted_for_it_alone():
    run = divider.sequence()
    wrong = run.samples[5]
    errors = divider.evaluate(waveform(run.samples, lambda sample: (
        1 - sample.states[0] if sample is wrong else sample.states[0], sample.states[1])), run.samples)
    assert len(errors) == 1
    assert errors[0].startswith(wrong.label) and " stage 1 " in errors[0]


def test_a_differential_under_150_mv_is_counted():
    run = divider.sequence()
    wave = waveform(run.samples)
    wave["v(q2)"][-1] = wave["v(q2_n)"][-1] - 0.14
    assert len(divider.evaluate(wave, run.samples)) == 1


def test_a_waveform_without_a_probe_fails(tmp_path):
    path = tmp_path / "divider_hlo_tff.txt"
    path.write_text(" time v(q1) v(q1_n) v(q2)\n 0 1.2 1.2 1.2\n 1e-9 1.2 1.2 1.2\n")
    with pytest.raises(bench.BenchError, match="columns"):
        divider.read_stages(path, 1000)


def test_a_garbled_waveform_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed"):
        divider.read_stages(case_body(tmp_path, "wave_garbled.txt"), 3000)


def test_a_missing_netlist_exits_non_zero_without_figures(tmp_path, capsys):
    code = divider.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path)])
    assert code != 0
    assert "count_errors" not in capsys.readouterr().out


@pytest.mark.slow
def test_the_schematic_divides_by_four_at_typ(tmp_path, capsys):
    assert SCHEMATIC.is_file(), "%s is missing; make schematic writes it" % SCHEMATIC
    code = divider.main(["--netlist", str(SCHEMATIC), "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert re.findall(r"^count_errors = (\S+)$", printed, re.MULTILINE) == ["0"], printed
