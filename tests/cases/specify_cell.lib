library (specify_case) {
  time_unit : "1ns";
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (width_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("1, 2, 3");
  }
  cell (case_ff) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "!EN";
        cell_rise (delay_template_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0.444, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
        cell_fall (delay_template_7x7) {
          values ("0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", \
                  "0, 0, 0, 0.333, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0", "0, 0, 0, 0, 0, 0, 0");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          values ("-0.1, -0.2", "-0.3, -0.4");
        }
      }
    }
    pin (EN) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          values ("-0.1, -0.2", "-0.3, -0.4");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        fall_constraint (constraint_template_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
    pin (R) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        fall_constraint (constraint_template_2x2) {
          values ("0.1, 0.2", "0.3, -0.25");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : removal_rising;
        fall_constraint (constraint_template_2x2) {
          values ("0.1, 0.2", "0.3, 0.35");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template_3) {
          values ("0.11, 0.22, 0.33");
        }
      }
    }
  }
}
