"""Icarus runs of the Verilog models."""
import re
import subprocess
from pathlib import Path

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
