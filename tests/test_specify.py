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


def extra_point_library(values, index_1="1, 2, 3, 4, 5"):
    """The case library with its 2x2 setup table made 5x2, with an extra slew point below the middle."""
    text = (CASES / "specify_cell.lib").read_text()
    text = text.replace("  lu_table_template (width_template_3) {",
                        "  lu_table_template (constraint_template_5x2) {\n"
                        "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
                        '    index_1 ("%s");\n    index_2 ("1, 2");\n  }\n'
                        "  lu_table_template (width_template_3) {" % index_1, 1)
    first = text.index("rise_constraint (constraint_template_2x2)")
    end = text.index("}", first)
    table = "rise_constraint (constraint_template_5x2) {\n          values (%s);\n        " % values
    return parse_liberty(text[:first] + table + text[end:])


def test_a_constraint_with_an_extra_slew_point_keeps_the_middle_of_its_span():
    # index 1, 1.5, 2, 4.5, 5: the middle of the span, 3, is nearest the third entry, 2
    library = extra_point_library('"0, 0", "0, 0", "0, 0.4", "0, 0", "0, 0"', "1, 1.5, 2, 4.5, 5")
    lines = specify.specify_lines(library.get_groups("cell")[0], specify.templates_of(library))
    assert "    $setuphold(posedge CK, posedge D, 0.4000, -0.4000);" in lines


def test_an_extra_point_would_move_the_middle_position():
    # index 1, 1.2, 1.4, 3, 5: the middle position is 1.4, the middle of the span 3, the fourth entry
    library = extra_point_library('"0, 0", "0, 0", "0, 0.9", "0, 0.4", "0, 0"', "1, 1.2, 1.4, 3, 5")
    cell = library.get_groups("cell")[0]
    assert "    $setuphold(posedge CK, posedge D, 0.4000, -0.4000);" in specify.specify_lines(
        cell, specify.templates_of(library))
    assert "    $setuphold(posedge CK, posedge D, 0.9000, -0.4000);" in specify.specify_lines(cell)


def test_a_table_that_does_not_fit_its_template_fails():
    library = extra_point_library('"0, 0", "0, 0", "0, 0.4", "0, 0"')
    with pytest.raises(specify.SpecifyError, match="does not fit"):
        specify.specify_lines(library.get_groups("cell")[0], specify.templates_of(library))
