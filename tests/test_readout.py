"""The read-out bench: its sequence, its reading of SO and its failures."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tessel import bench, readout

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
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
        readout.read_wave(tmp_path / "readout_pixel.txt", 3000)


def test_garbled_ngspice_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unparsed"):
        readout.read_wave(case_body(tmp_path, "readout_wave_garbled.txt"), 3000, kit=True)


def test_ngspice_output_that_stops_early_fails(tmp_path):
    path = tmp_path / "readout_pixel.txt"
    path.write_text("time v(so) v(xdut.vdd_sw)\n 0 1.2 1.2\n 1e-9 1.2 1.2\n 2e-9 1.2 1.2\n")
    with pytest.raises(bench.BenchError, match="before the end"):
        readout.read_wave(path, 3000)


def test_pixel_output_without_the_switched_rail_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="columns"):
        readout.read_wave(case_body(tmp_path, "readout_wave_no_switched.txt"), 3000)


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
    words = readout.words_of(reads, samples)
    assert warnings == []
    assert [(read.run, read.name) for read in reads[-4:]] == [("sleep", "wake"), ("sleep", "final"),
                                                              ("sleep-blocked", "wake"), ("sleep-blocked", "final")]
    judged = [n for n, read in enumerate(reads) if read.expected is not None]
    assert [words[n] for n in judged] == [readout.bits(reads[n].expected) for n in judged]
    assert words[-4] == words[-2] == "xxxxxxxx"
    assert words[-3] == words[-1] == "11111010"


def test_arithmetic_of_the_down_counter():
    assert readout.arithmetic(0x00) == {"stored": 0x00, "first": 0xFD, "second": 0xFB}
    assert readout.arithmetic(0xAA) == {"stored": 0xAA, "first": 0x7D, "second": 0xFB}


def test_shift_falls_only_after_zeros_fill_bits_0_to_6():
    # CNT of bits 1 to 7 is Q of bits 0 to 6, and only bit 7 may hold a 1 when SHIFT falls.
    changes = readout.changes(readout.sequences())
    rises = [time for time, level in changes["SCK"] if level == 1]
    falls = [time for time, level in changes["SHIFT"] if level == 0]
    assert len(falls) == 13
    for fall in falls:
        before = [time for time in rises if time < fall][-7:]
        assert all(readout.level_at(changes["SHIFT"], time) == 1 for time in before)
        assert all(readout.level_at(changes["SI"], time) == 0 for time in before)
        assert readout.level_at(changes["SHUTTER"], fall) == 0


# sleep and wake

def test_each_sleep_lasts_1_ms_with_every_other_input_low():
    runs = readout.sequences()
    changes = readout.changes(runs)
    sleeps = readout.sleeps_of(runs)
    assert readout.SLEEP_TIME == 1000000000
    assert changes["SLEEP"] == [(time, level) for asleep, awake in sleeps for time, level in ((asleep, 1), (awake, 0))]
    assert len(sleeps) == 2
    for asleep, awake in sleeps:
        assert awake - asleep == readout.SLEEP_TIME
        for signal in readout.bench.PIXEL_INPUTS:
            assert readout.level_at(changes[signal], asleep) == 0
            assert not [time for time, _ in changes[signal] if asleep <= time < awake + readout.WAKE_WAIT]


def test_each_sleep_follows_a_non_zero_count_and_the_wake_waits_for_the_rail():
    runs = readout.sequences()
    changes = readout.changes(runs)
    for run, (asleep, awake) in zip(runs[-2:], readout.sleeps_of(runs)):
        hits_before = [time for time, level in changes["HIT"] if level == 1 and run.start <= time < asleep]
        assert len(hits_before) == readout.SLEEP_HITS > 0
        assert all(readout.level_at(changes["SHUTTER"], time) == 1 for time in hits_before)
        assert all(readout.level_at(changes["SHIFT"], time) == 0 for time in hits_before)
        assert [time for time, level in changes["SHIFT"] if time > awake][0] == awake + readout.WAKE_WAIT == awake + 100000


def hits_between_wake_and_shutter(changes, awake):
    opened = [time for time, level in changes["SHUTTER"] if level == 1 and time > awake][0]
    return [time for time, level in changes["HIT"] if level == 1 and awake < time < opened]


def test_the_first_wake_counts_with_no_hit_before_the_shutter_opens_and_the_second_after_a_blocked_hit():
    runs = readout.sequences()
    changes = readout.changes(runs)
    (_, first_awake), (_, second_awake) = readout.sleeps_of(runs)
    assert hits_between_wake_and_shutter(changes, first_awake) == []
    blocked = hits_between_wake_and_shutter(changes, second_awake)
    assert len(blocked) == 1
    assert readout.level_at(changes["SHUTTER"], blocked[0]) == 0
    assert readout.level_at(changes["SHIFT"], blocked[0]) == 0


def test_the_wake_read_outs_are_not_judged_and_the_last_words_are():
    reads = readout.all_reads(readout.sequences())
    assert len(reads) == 16
    for wake, final in (reads[-4:-2], reads[-2:]):
        assert (wake.name, wake.expected) == ("wake", None)
        assert (final.name, final.expected) == ("final", 0xFA)
    assert [read.expected for read in reads[:-4]].count(None) == 0


def test_a_wrong_wake_word_is_reported_and_not_counted():
    reads = readout.all_reads(readout.sequences())[-2:]
    words = ["10110010", "11111010"]
    assert readout.word_errors(reads, words) == 0
    lines = readout.report_lines("pixel", reads, ["xxxxxxxx", "11111010"], words)
    assert lines[0].endswith("not judged (unknown after the wake)") and "ERROR" not in lines[0]
    assert lines[1].endswith(" ok")


def test_a_wrong_last_word_is_counted():
    reads = readout.all_reads(readout.sequences())[-2:]
    assert readout.word_errors(reads, ["10110010", "11111011"]) == 1
    assert readout.report_lines("pixel", reads, None, ["10110010", "11111011"])[1].endswith("ERROR")


def test_a_model_word_one_count_ahead_after_the_wake_is_counted():
    reads = readout.all_reads(readout.sequences())[-4:-2]
    assert readout.word_errors(reads, ["xxxxxxxx", "11111001"]) == 1
    lines = readout.report_lines("pixel", reads, ["xxxxxxxx", "11111001"], ["00000000", "11111010"])
    assert lines[1].endswith("ERROR")


def test_the_models_before_the_wake_mend_count_once_too_often_after_the_first_wake(tmp_path):
    copy = tmp_path / "copy"
    for source in readout.PIXEL_VERILOG:
        target = copy / source.relative_to(readout.bench.ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    patch = FAULTS / "pixel_model_wake_count.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    runs = readout.sequences()
    reads = readout.all_reads(runs)
    sources = [copy / source.relative_to(readout.bench.ROOT) for source in readout.PIXEL_VERILOG]
    samples, warnings = readout.run_icarus(runs, tmp_path, sources)
    words = readout.words_of(reads, samples)
    assert warnings == []
    assert (reads[-3].run, words[-3]) == ("sleep", "11111001")
    assert readout.word_errors(reads, words) == 1


def test_a_sequence_without_its_sleeps_fails():
    with pytest.raises(readout.ReadoutError, match="no sleep"):
        readout.sleeps_of(readout.sequences(sleep=False))


@pytest.mark.parametrize("millivolts, errors", [(99.9, 0), (100.0, 1), (100.1, 1)])
def test_the_switched_rail_must_fall_below_100_mv(millivolts, errors):
    assert readout.sleep_error(millivolts / 1000) == errors


def test_the_switched_rail_is_read_where_each_sleep_starts_to_fall():
    runs = readout.sequences()
    (first_asleep, first_awake), (second_asleep, second_awake) = readout.sleeps_of(runs)
    times = [0, first_asleep, first_awake, first_awake + readout.WAKE_WAIT,
             second_asleep, second_awake, second_awake + readout.WAKE_WAIT]
    waveform = {"time": np.array(times) * 1e-12,
                readout.SWITCHED_PROBE: np.array([VDD, VDD, 0.05, VDD, VDD, 0.07, VDD])}
    assert readout.sleep_vsw(waveform, runs) == pytest.approx([0.05, 0.07])


@pytest.mark.parametrize("volts", [[0.05, 0.07], [0.07, 0.05]])
def test_the_highest_switched_rail_is_reported_in_either_order(volts):
    assert readout.highest_vsw(volts) == 0.07


def test_no_reading_of_the_switched_rail_fails():
    with pytest.raises(readout.ReadoutError, match="no reading"):
        readout.highest_vsw([])


def test_the_pixel_deck_drives_sleep_and_the_kit_deck_does_not(tmp_path):
    runs = readout.sequences()
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": VDD, "temp": 25}
    pixel = readout.deck(runs, "pixel.spice", "pixel", readout.PORTS, corner, tmp_path / "w.txt")
    kit = readout.deck(runs, "kit.spice", "pixel_kit", readout.KIT_PORTS, corner, tmp_path / "w.txt", kit=True)
    assert "vsleep SLEEP 0 pwl(" in pixel and readout.SWITCHED_PROBE in pixel
    assert "xdut HIT SHUTTER SI SCK SHIFT SLEEP SLEEP_O SO VDD VSS pixel" in pixel
    assert "vsleep" not in kit and readout.SWITCHED_PROBE not in kit
    assert "xdut HIT SHUTTER SI SCK SHIFT SO VDD VSS pixel_kit" in kit
    assert "tran 1000p 2002445000p 0 10000000p" in pixel


def test_an_input_that_never_moves_is_held_by_a_dc_source(tmp_path):
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": VDD, "temp": 25}
    runs = readout.sequences(sleep=False)
    text = readout.deck(runs, "pixel.spice", "pixel", readout.PORTS, corner, tmp_path / "w.txt")
    assert "vsleep SLEEP 0 0" in text.splitlines()


# ngspice

def run_main(arguments, capsys):
    code = readout.main(arguments)
    printed = capsys.readouterr()
    return code, printed.out.splitlines(), printed.err


def rail_stub(tmp_path, millivolts):
    """The stand-in pixel with its switched rail held at millivolts in sleep."""
    path = tmp_path / ("stub_%g.spice" % millivolts)
    text = (CASES / "readout_stub_pixel.spice").read_text()
    path.write_text(text.replace("? 0.02 :", "? %g :" % (millivolts / 1000)))
    return path


@pytest.mark.slow
def test_stand_in_pixel_reads_wrong_words_through_ngspice(tmp_path, capsys):
    code, lines, _ = run_main(["--netlist", str(CASES / "readout_stub_pixel.spice"), "--corner", "typ_1p20V_25C",
                               "--folder", str(tmp_path)], capsys)
    assert code == 0, lines
    assert "sleep_vsw_mv = 20.0" in lines
    assert "count_errors = 13" in lines
    assert not [line for line in lines if "kit_count_errors" in line]
    assert (tmp_path / "readout.txt").read_text().count("ERROR") == 13
    assert "not judged" in [line for line in lines if " wake " in line][0]


@pytest.mark.slow
def test_a_switched_rail_just_past_100_mv_is_an_error(tmp_path, capsys):
    code, lines, _ = run_main(["--netlist", str(rail_stub(tmp_path, 100.5)), "--folder", str(tmp_path)], capsys)
    assert code == 0, lines
    assert "sleep_vsw_mv = 100.5" in lines
    assert "count_errors = 15" in lines
    assert (tmp_path / "readout.txt").read_text().count("ERROR") == 15


@pytest.mark.slow
def test_a_switched_rail_just_under_100_mv_is_not(tmp_path, capsys):
    code, lines, _ = run_main(["--netlist", str(rail_stub(tmp_path, 99.5)), "--folder", str(tmp_path)], capsys)
    assert code == 0, lines
    assert "sleep_vsw_mv = 99.5" in lines
    assert "count_errors = 13" in lines


@pytest.mark.slow
def test_a_pixel_without_the_switched_net_fails(tmp_path, capsys):
    code, lines, error = run_main(["--netlist", str(CASES / "readout_stub_no_switched.spice"),
                                   "--folder", str(tmp_path)], capsys)
    assert code == 2
    assert "vdd_sw" in error
    assert not [line for line in lines if "count_errors" in line]


@pytest.mark.slow
def test_kit_only_reads_pixel_kit_alone(tmp_path, capsys):
    code, lines, _ = run_main(["--kit-only", "--netlist", str(CASES / "readout_stub_kit.spice"),
                               "--folder", str(tmp_path)], capsys)
    assert code == 0, lines
    assert lines[-1] == "kit_count_errors = 13"
    assert not [line for line in lines if line.startswith(("count_errors", "sleep_vsw_mv"))]
    assert (tmp_path / "readout_kit.txt").read_text().count("ERROR") == 13
    assert not (tmp_path / "readout_tb.v").exists()
    assert "vsleep" not in (tmp_path / "readout_kit.sp").read_text()


@pytest.mark.slow
def test_the_pixel_and_pixel_kit_in_one_run(tmp_path, capsys):
    code, lines, _ = run_main(["--netlist", str(rail_stub(tmp_path, 99.5)), "--kit-netlist",
                               str(CASES / "readout_stub_kit.spice"), "--folder", str(tmp_path)], capsys)
    assert code == 0, lines
    assert "count_errors = 13" in lines and lines[-1] == "kit_count_errors = 13"


@pytest.mark.slow
def test_kit_only_on_a_netlist_without_pixel_kit_fails(tmp_path, capsys):
    code, lines, error = run_main(["--kit-only", "--netlist", str(CASES / "readout_stub_pixel.spice"),
                                   "--folder", str(tmp_path)], capsys)
    assert code == 2
    assert "no subcircuit pixel_kit" in error
    assert not [line for line in lines if "count_errors" in line]


@pytest.mark.slow
def test_a_failing_simulation_exits_non_zero(tmp_path, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt pixel HIT SHUTTER SI SCK SHIFT SLEEP SLEEP_O SO VDDG VSS\n"
                      "xmissing SO VSS no_such_cell\n.ends pixel\n")
    code, lines, _ = run_main(["--netlist", str(broken), "--folder", str(tmp_path)], capsys)
    assert code != 0
    assert not [line for line in lines if "count_errors" in line]
