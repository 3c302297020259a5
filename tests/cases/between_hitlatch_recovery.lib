/* dh_hitlatch with its recovery table and no removal table, for the between-points check */
library (between_hitlatch_recovery) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_template_5x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (dh_hitlatch) {
    area : 1;
    pin (CLR) {
      direction : input;
      timing () {
        related_pin : "HIT";
        timing_type : recovery_rising;
        fall_constraint (constraint_template_5x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0328773, -0.184319, -0.293573, -0.415327", \
            "0.0315387, -0.118403, -0.233657, -0.35541", \
            "0.0631423, -0.0822991, -0.200553, -0.325307", \
            "0.132246, -0.0146955, -0.132949, -0.259203", \
            "0.2076, 0.0606581, -0.0590958, -0.18985" \
          );
        }
      }
    }
    pin (HIT) {
      direction : input;
      clock : true;
    }
  }
}
