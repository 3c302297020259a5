"""Short tests of the specify writer."""
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tessel import specify

CASES = Path(__file__).parent / "cases"


def case_cell():
    library = parse_liberty((CASES / "specify_cell.lib").read_text())
    return library.get_groups("cell")[0]


def test_delay_is_the_table_centre():
    lines = specify.specify_lines(case_cell())
    assert "    if (~EN) (posedge CK => (Q : CK)) = (0.4440, 0.3330);" in lines


def test_setup_and_hold_pair_up_with_negative_hold():
    lines = specify.specify_lines(case_cell())
    # a 2x2 table's centre is its second row and column
    assert "    $setuphold(posedge CK, posedge D, 0.4000, -0.4000);" in lines


def test_lone_setup_and_lone_negative_hold():
    lines = specify.specify_lines(case_cell())
    assert "    $setup(negedge EN, posedge CK, 0.8000);" in lines
    assert not any("$hold(negedge CK" in line for line in lines)
    assert any(line.startswith("    // hold of posedge EN against negedge CK is -0.4000") for line in lines)


def test_recovery_and_removal_pair_up_with_the_control_first():
    lines = specify.specify_lines(case_cell())
    assert "    $recrem(negedge R, posedge CK, -0.2500, 0.3500);" in lines


def test_width_is_the_middle_of_three():
    assert "    $width(posedge CK, 0.2200);" in specify.specify_lines(case_cell())


def test_block_goes_before_endmodule_and_is_replaced_in_place():
    text = (CASES / "specify_model.v").read_text()
    once = specify.replace_block(text, specify.block(case_cell(), "specify_cell.lib"))
    assert once.index(specify.BEGIN) < once.index("endmodule")
    twice = specify.replace_block(once, specify.block(case_cell(), "specify_cell.lib"))
    assert twice == once
    assert once.count("  specify\n") == 1


def test_broken_markers_fail():
    text = (CASES / "specify_model.v").read_text().replace("endmodule", specify.END + "\nendmodule")
    with pytest.raises(specify.SpecifyError):
        specify.replace_block(text, ["x"])


def test_model_without_endmodule_fails():
    with pytest.raises(specify.SpecifyError):
        specify.replace_block("module x;\n", ["x"])


def test_unknown_timing_type_fails():
    text = (CASES / "specify_cell.lib").read_text().replace("timing_type : setup_rising;\n        rise",
                                                            "timing_type : skew_rising;\n        rise")
    cell = parse_liberty(text).get_groups("cell")[0]
    with pytest.raises(specify.SpecifyError):
        specify.specify_lines(cell)


def test_missing_liberty_fails(tmp_path):
    assert specify.main(["--lib", str(tmp_path / "none.lib"), "dh_cntbit"]) == 1


# a combinational arc, as in dh_pswitch

def switch_cell(text=None):
    return parse_liberty(text or (CASES / "specify_switch.lib").read_text()).get_groups("cell")[0]


def test_combinational_arc_is_a_plain_path_with_rise_and_fall():
    lines = specify.specify_lines(switch_cell())
    assert "    (SLEEP => SLEEP_O) = (0.1110, 0.2220);" in lines


def test_combinational_arc_with_a_when_and_one_table():
    assert "    if (~SLEEP) (TEST => SLEEP_O) = 0.3330;" in specify.specify_lines(switch_cell())


def test_combinational_arc_without_a_delay_table_fails():
    text = (CASES / "specify_switch.lib").read_text()
    start = text.index("        cell_rise (delay_template_3x3) {\n          values (\"0, 0, 0\", \"0, 0.333")
    stop = text.index("}", start) + 1
    with pytest.raises(specify.SpecifyError):
        specify.specify_lines(switch_cell(text[:start] + text[stop:]))
