/* Cell case: two side states of one arc whose tables differ, in both orders */
library (cases_cell_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, \
20");
    index_2 ("1, 2, 4");
  }
  cell (LARGERFIRSTx1_ASAP7_75t_R) {
area : 0.08748
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    leakage_power () {
      value : 100;
      when : "(A1 * A2 * B1 * B2)";
    }
    pin (Y) {
      direction : output;
      function : "(A1 * A2) + (B1 * B2)";
      max_capacitance : 4;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A2 * B1 * !B2)";
        cell_rise (delay_template_2x3) {
          values ( \
            "12, 14, 18", \
            "15, 17, 21" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("8, 11, 17", "10, 13, 19");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("9, 12, 15", "12, 15, 18");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("5, 8, 13", "7, 10, 15");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A2 * !B1 * !B2)";
        cell_rise (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("10, 13, 17", "13, 16, 20");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("7, 10, 16", "9, 12, 18");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("11, 13, 16", "14, 16, 19");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("6, 9, 14", "8, 11, 16");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (power_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.48;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.52;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.54;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.56;
    }
  }
  cell (LARGERSECONDx1_ASAP7_75t_R) {
    area : 0.08748;
    pin (Y) {
      direction : output;
      function : "(A1 * A2) + (B1 * B2)";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A2 * !B1 * !B2)";
        cell_rise (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("10, 13, 17", "13, 16, 20");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("7, 10, 16", "9, 12, 18");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("11, 13, 16", "14, 16, 19");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("6, 9, 14", "8, 11, 16");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A2 * B1 * !B2)";
        cell_rise (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("12, 14, 18", "15, 17, 21");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("8, 11, 17", "10, 13, 19");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("9, 12, 15", "12, 15, 18");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("5, 8, 13", "7, 10, 15");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.5;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.52;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.54;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.56;
    }
  }
  cell (GRIDMIXx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("10, 13, 17", "13, 16, 20");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("10, 20");
          index_2 ("1, 2, 8");
          values ("11, 13, 16", "14, 16, 19");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
