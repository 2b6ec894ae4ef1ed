library (cemgen_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (cem_lat2_1) {
    area : 29.0304;
    pin (D0) {
      direction : "input";
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0572422, 0.178411, 0.246578, 0.28377", \
            "0.168499, 0.270832, 0.338316, 0.37638", \
            "0.240844, 0.330961, 0.401191, 0.456586", \
            "0.313125, 0.399191, 0.484258, 0.554488" \
          );
        }
      }
    }
    pin (WE) {
      clock : true;
      direction : "input";
    }
    pin (Q0) {
      direction : "output";
      function : "IQ0";
    }
    latch (IQ0,IQ0N) {
      enable : "WE";
      data_in : "D0";
    }
  }
}
