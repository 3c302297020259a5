"""The read-out bench: its sequence, its reading of SO and its failures."""
from pathlib import Path

import numpy as np
import pytest

from tessel import bench, readout

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case_body(tmp_path, name):
    """A case file without its first line, which says what the case is."""
    path = tmp_path / name
    path.write_text((CASES / name).read_text().split("\n", 1)[1])
    return path


def levels_at(times, volts):
    """A waveform of SO that holds each level around its sample time."""
    points = [(0.0, volts[0])]
    for time, level in zip(times, volts):
        points += [((time - 500) * 1e-12, level), ((time + 500) * 1e-12, level)]
    return {"time": np.array([p[0] for p in points]), "v(so)": np.array([p[1] for p in points])}


def read_value(value, volts=None):
    times = [1000 + 10000 * k for k in range(8)]
    volts = volts or [VDD * int(b) for b in readout.bits(value)]
    return readout.word(readout.sample(levels_at(times, volts), times, VDD))


# reading SO

def test_a_word_read_as_written_matches():
    assert readout.differ(0xFD, read_value(0xFD)) == 0


def test_a_zero_read_as_one_is_an_error():
    assert readout.differ(0xFD, read_value(0xFF)) == 1


def test_a_one_read_as_zero_is_an_error():
    assert readout.differ(0xFD, read_value(0xFC)) == 1


def test_a_sample_between_the_thresholds_is_an_error():
    volts = [VDD * int(b) for b in readout.bits(0xFD)]
    volts[3] = 0.5 * VDD
    word = read_value(0xFD, volts)
    assert word == "111x1101"
    assert readout.differ(0xFD, word) == 1


def test_samples_just_outside_the_thresholds_read():
    volts = [0.81 * VDD if b == "1" else 0.19 * VDD for b in readout.bits(0x55)]
    assert read_value(0x55, volts) == "01010101"


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        readout.read_so(tmp_path / "readout_pixel.txt", 3000)


def test_garbled_ngspice_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed"):
        readout.read_so(case_body(tmp_path, "readout_wave_garbled.txt"), 3000)


def test_ngspice_output_that_stops_early_fails(tmp_path):
    path = tmp_path / "readout_pixel.txt"
    path.write_text("time v(so)\n 0 1.2\n 1e-9 1.2\n 2e-9 1.2\n")
    with pytest.raises(bench.BenchError, match="before the end"):
        readout.read_so(path, 3000)


def test_garbled_icarus_output_fails(tmp_path):
    with pytest.raises(readout.ReadoutError, match="cannot read"):
        readout.parse_icarus(case_body(tmp_path, "readout_icarus_garbled.txt").read_text(), 2)


def test_icarus_output_without_its_end_fails():
    with pytest.raises(readout.ReadoutError, match="stopped"):
        readout.parse_icarus("sample 0 1\nsample 1 0\n", 2)


def test_icarus_output_with_a_sample_missing_fails():
    with pytest.raises(readout.ReadoutError, match="1 of 2"):
        readout.parse_icarus("sample 0 1\nreadout done\n", 2)


def test_rule_warnings_are_counted_apart_from_samples():
    text = "sample 0 1\ntb.dut.bit3: SHIFT fell while SCK or CNT was not low at 170000\nsample 1 0\nreadout done\n"
    samples, warnings = readout.parse_icarus(text, 2)
    assert samples == ["1", "0"] and len(warnings) == 1


# the sequence

def test_sampled_times_fall_before_the_sck_rises_by_hand():
    # 0x55 alone: SHIFT rises at 5 ns, the load's SCK rises at 10 to 80 ns, and the
    # read-back's at 90 to 160 ns, each sampled 1 ns before.
    run = readout.sequence(0x55)
    stored = run.reads[0]
    assert stored.name == "stored" and stored.expected == 0x55
    assert stored.times == [89000 + 10000 * k for k in range(8)]
    sck = readout.changes([run])["SCK"]
    rises = [time for time, level in sck if level == 1]
    assert rises[:16] == [10000 + 10000 * k for k in range(16)]
    assert [readout.level_at(sck, time) for time in stored.times] == [0] * 8


def test_every_sample_sits_in_sck_low_just_before_a_rise():
    runs = readout.sequences()
    sck = readout.changes(runs)["SCK"]
    for read in readout.all_reads(runs):
        for time in read.times:
            following = [(t, level) for t, level in sck if t > time][0]
            assert following == (time + readout.SAMPLE_LEAD, 1)
            assert readout.level_at(sck, time) == 0


def test_shift_changes_only_while_sck_is_low():
    changes = readout.changes(readout.sequences())
    for time, _ in changes["SHIFT"]:
        assert readout.level_at(changes["SCK"], time) == 0
        assert readout.level_at(changes["SCK"], time + readout.SLEW) == 0


def test_sequence_keeps_the_shift_rule_and_icarus_agrees_with_the_arithmetic(tmp_path):
    runs = readout.sequences()
    reads = readout.all_reads(runs)
    samples, warnings = readout.run_icarus(runs, tmp_path)
    assert warnings == []
    assert readout.words_of(reads, samples) == [readout.bits(read.expected) for read in reads]


def test_arithmetic_of_the_down_counter():
    assert readout.arithmetic(0x00) == {"stored": 0x00, "first": 0xFD, "second": 0xFB}
    assert readout.arithmetic(0xAA) == {"stored": 0xAA, "first": 0x7D, "second": 0xFB}


# ngspice

@pytest.mark.slow
def test_stand_in_pixel_reads_wrong_words_through_ngspice(tmp_path, capsys):
    stub = CASES / "readout_stub_pixel.spice"
    code = readout.main(["--netlist", str(stub), "--kit-netlist", str(stub), "--kit-cell", "pixel",
                         "--corner", "typ_1p20V_25C", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "count_errors = 11" in printed.splitlines()
    assert "kit_count_errors = 11" in printed.splitlines()
    assert (tmp_path / "readout.txt").read_text().count("ERROR") == 22


@pytest.mark.slow
def test_a_failing_simulation_exits_non_zero(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt pixel HIT SHUTTER SI SCK SHIFT SO VDD VSS\nxmissing SO VSS no_such_cell\n.ends pixel\n")
    code = readout.main(["--netlist", str(broken), "--folder", str(tmp_path)])
    assert code != 0
    assert "count_errors" not in capsys.readouterr().out
