"""Icarus runs of the Verilog models."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
WARNING = re.compile(r"dut: SHIFT (rose|fell) while .* at\s+(\d+)\s*$")


def simulate(tmp_path, bench, model):
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(model)], check=True,
                   capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert "tb done" in done.stdout, done.stdout
    return [(m.group(1), int(m.group(2)) / 1000) for m in map(WARNING.search, done.stdout.splitlines()) if m]


def test_shift_rule_warnings_fire_only_on_broken_edges(tmp_path):
    warnings = simulate(tmp_path, CASES / "dh_cntbit_shift_rule_tb.v", ROOT / "cells/dh_cntbit/dh_cntbit.v")
    assert warnings == [("rose", 100.0), ("fell", 150.0), ("fell", 190.0)]


def run_lines(tmp_path, sources, parameters=()):
    """vvp's output lines of a testbench that ends with 'tb done'."""
    binary = tmp_path / "sim.vvp"
    options = ["-P%s" % parameter for parameter in parameters]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary)] + options + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    assert "tb done" in done.stdout, done.stdout
    return done.stdout.splitlines()


def steps(lines):
    return [line.split()[2] for line in lines if line.startswith("step ")]


def test_a_counter_bit_clocked_from_or_to_unknown_stores_no_known_count(tmp_path):
    lines = run_lines(tmp_path, [CASES / "dh_cntbit_unknown_clock_tb.v", ROOT / "cells/dh_cntbit/dh_cntbit.v"])
    assert steps(lines) == ["1", "x", "x", "0", "0", "x", "0"]


def test_a_hit_latch_with_unknown_hit_or_clr_is_unknown_unless_either_value_agrees(tmp_path):
    lines = run_lines(tmp_path, [CASES / "dh_hitlatch_unknown_tb.v", ROOT / "cells/dh_hitlatch/dh_hitlatch.v"])
    assert steps(lines) == ["0", "1", "x", "x", "1", "0", "x", "0", "x"]


def test_a_toggle_flip_flop_clocked_from_or_to_unknown_stores_no_known_state(tmp_path):
    lines = run_lines(tmp_path, [CASES / "hlo_tff_unknown_clock_tb.v", ROOT / "cells/hlo_tff/hlo_tff.v"])
    assert steps(lines) == ["0", "1", "x", "x", "1"]


PIXEL_MODELS = [ROOT / "blocks/pixel/pixel.v", ROOT / "cells/dh_hitlatch/dh_hitlatch.v",
                ROOT / "cells/dh_cntbit/dh_cntbit.v", ROOT / "cells/dh_pswitch/dh_pswitch.v"]
KIT_MODELS = [Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog" / name
              for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]


@pytest.mark.parametrize("asleep, first_hits, first_word", [(1, 13, 256 - 13), (0, 5, 256 - 5)])
def test_the_pixel_counts_from_zero_after_a_wake_with_no_hit_before_the_shutter(tmp_path, asleep, first_hits,
                                                                              first_word):
    parameters = ["pixel_wake_tb.START_ASLEEP=%d" % asleep, "pixel_wake_tb.FIRST_HITS=%d" % first_hits]
    lines = run_lines(tmp_path, [CASES / "pixel_wake_tb.v"] + PIXEL_MODELS + KIT_MODELS, parameters)
    assert not [line for line in lines if "SHIFT" in line]
    words = dict(line.split()[1:3] for line in lines if line.startswith("word ") and " wake " not in line)
    assert words == {"first": format(first_word, "08b"), "second": format(256 - 7, "08b")}
    assert [line.split()[2] for line in lines if line.startswith("word wake")] == ["xxxxxxxx"] * 2


def test_the_hit_latch_is_unknown_until_10_ns_after_each_wake_and_a_short_sleep_starts_them_again(tmp_path):
    lines = run_lines(tmp_path, [CASES / "pixel_wake_tb.v"] + PIXEL_MODELS + KIT_MODELS)
    latch = [line.split()[1:] for line in lines if line.startswith("latch ")]
    assert latch == [["before", "x"], ["after", "0"]] * 3
