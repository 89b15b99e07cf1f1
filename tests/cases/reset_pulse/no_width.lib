library (reset_pulse_case) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (PULSE_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (ju_dedffrn_1) {
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 0.2");
          values ("0.14, 0.07", \
                  "0.84, 0.66");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 0.2");
          values ("0.11, 0.15", \
                  "0.72, 0.52");
        }
      }
    }
  }
}
