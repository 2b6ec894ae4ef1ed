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
      capacitance : 0.002;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0612, 0.0723, 0.0834, 0.0945", \
            "0.1612, 0.1723, 0.1834, 0.1945", \
            "0.2612, 0.2723, 0.2834, 0.2945", \
            "0.3612, 0.3723, 0.3834, 0.3945" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0521, 0.0632, 0.0743, 0.0854", \
            "0.1521, 0.1632, 0.1743, 0.1854", \
            "0.2521, 0.2632, 0.2743, 0.2854", \
            "0.3521, 0.3632, 0.3743, 0.3854" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0433, 0.0544, 0.0655, 0.0766", \
            "0.1433, 0.1544, 0.1655, 0.1766", \
            "0.2433, 0.2544, 0.2655, 0.2766", \
            "0.3433, 0.3544, 0.3655, 0.3766" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0344, 0.0455, 0.0566, 0.0677", \
            "0.1344, 0.1455, 0.1566, 0.1677", \
            "0.2344, 0.2455, 0.2566, 0.2677", \
            "0.3344, 0.3455, 0.3566, 0.3677" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0955, 0.1066, 0.1177, 0.1288", \
            "0.1955, 0.2066, 0.2177, 0.2288", \
            "0.2955, 0.3066, 0.3177, 0.3288", \
            "0.3955, 0.4066, 0.4177, 0.4288" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0866, 0.0977, 0.1088, 0.1199", \
            "0.1866, 0.1977, 0.2088, 0.2199", \
            "0.2866, 0.2977, 0.3088, 0.3199", \
            "0.3866, 0.3977, 0.4088, 0.4199" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0277, 0.0388, 0.0499, 0.0610", \
            "0.1277, 0.1388, 0.1499, 0.1610", \
            "0.2277, 0.2388, 0.2499, 0.2610", \
            "0.3277, 0.3388, 0.3499, 0.3610" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0288, 0.0399, 0.0510, 0.0621", \
            "0.1288, 0.1399, 0.1510, 0.1621", \
            "0.2288, 0.2399, 0.2510, 0.2621", \
            "0.3288, 0.3399, 0.3510, 0.3621" \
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
      max_capacitance : 0.0234;
    }
    pin (Q1) {
      direction : "output";
      function : "IQ1";
      max_capacitance : 0.039;
    }
    latch (IQ0,IQN0) {
      enable : "WE";
      data_in : "D0";
    }
    latch (IQ1,IQN1) {
      enable : "WE";
      data_in : "D1";
    }
  }
  cell (cem_lat2rd_1) {
    area : 43.5456;
    pin (D0) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0733, 0.0844, 0.0955, 0.1066", \
            "0.1733, 0.1844, 0.1955, 0.2066", \
            "0.2733, 0.2844, 0.2955, 0.3066", \
            "0.3733, 0.3844, 0.3955, 0.4066" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0644, 0.0755, 0.0866, 0.0977", \
            "0.1644, 0.1755, 0.1866, 0.1977", \
            "0.2644, 0.2755, 0.2866, 0.2977", \
            "0.3644, 0.3755, 0.3866, 0.3977" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0555, 0.0666, 0.0777, 0.0888", \
            "0.1555, 0.1666, 0.1777, 0.1888", \
            "0.2555, 0.2666, 0.2777, 0.2888", \
            "0.3555, 0.3666, 0.3777, 0.3888" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0466, 0.0577, 0.0688, 0.0799", \
            "0.1466, 0.1577, 0.1688, 0.1799", \
            "0.2466, 0.2577, 0.2688, 0.2799", \
            "0.3466, 0.3577, 0.3688, 0.3799" \
          );
        }
      }
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0911, 0.1022, 0.1133, 0.1244", \
            "0.1911, 0.2022, 0.2133, 0.2244", \
            "0.2911, 0.3022, 0.3133, 0.3244", \
            "0.3911, 0.4022, 0.4133, 0.4244" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0822, 0.0933, 0.1044, 0.1155", \
            "0.1822, 0.1933, 0.2044, 0.2155", \
            "0.2822, 0.2933, 0.3044, 0.3155", \
            "0.3822, 0.3933, 0.4044, 0.4155" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0199, 0.0310, 0.0421, 0.0532", \
            "0.1199, 0.1310, 0.1421, 0.1532", \
            "0.2199, 0.2310, 0.2421, 0.2532", \
            "0.3199, 0.3310, 0.3421, 0.3532" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0188, 0.0299, 0.0410, 0.0521", \
            "0.1188, 0.1299, 0.1410, 0.1521", \
            "0.2188, 0.2299, 0.2410, 0.2521", \
            "0.3188, 0.3299, 0.3410, 0.3521" \
          );
        }
      }
    }
    pin (WE) {
      clock : true;
      direction : "input";
    }
    pin (RE) {
      direction : "input";
    }
    pin (RBL0) {
      direction : "output";
      function : "IQ0";
      three_state : "!RE";
      max_capacitance : 0.039;
    }
    pin (RBL1) {
      direction : "output";
      function : "IQ1";
      three_state : "!RE";
      max_capacitance : 0.0648;
    }
    latch (IQ0,IQN0) {
      enable : "WE";
      data_in : "D0";
    }
    latch (IQ1,IQN1) {
      enable : "WE";
      data_in : "D1";
    }
  }
}
