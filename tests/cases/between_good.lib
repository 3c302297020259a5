/* a cell with one setup table, for the between-points check */
library (between_good) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (latch) {
    area : 1;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.2, 0.3, 0.4", \
            "0.2, 0.3, 0.4, 0.5", \
            "0.3, 0.5, 0.7, 0.9", \
            "0.4, 0.6, 0.8, 1.0" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : combinational;
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
  }
}
