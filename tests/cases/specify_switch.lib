library (specify_switch) {
  time_unit : "1ns";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell (case_switch) {
    switch_cell_type : coarse_grain;
    pg_pin (VDDG) {
      voltage_name : VDDG;
      pg_type : primary_power;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : internal_power;
      direction : output;
      switch_function : "SLEEP";
      pg_function : "VDDG";
    }
    pin (SLEEP_O) {
      direction : output;
      function : "SLEEP";
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("0, 0, 0", "0, 0.111, 0", "0, 0, 0");
        }
        cell_fall (delay_template_3x3) {
          values ("0, 0, 0", "0, 0.222, 0", "0, 0, 0");
        }
      }
      timing () {
        related_pin : "TEST";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!SLEEP";
        cell_rise (delay_template_3x3) {
          values ("0, 0, 0", "0, 0.333, 0", "0, 0, 0");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
    }
    pin (TEST) {
      direction : input;
    }
  }
}
