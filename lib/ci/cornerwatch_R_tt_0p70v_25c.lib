/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p70v_25c) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (tt_0p70v_25c) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : tt_0p70v_25c;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531481;
      rise_capacitance : 0.531462;
      fall_capacitance : 0.531481;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.7524, 21.2234, 27.4531, 39.2273, 62.5333, 109.203, 203.285", \
            "19.2322, 22.6807, 28.8982, 40.6869, 64.0285, 110.789, 205.233", \
            "22.3528, 25.7499, 31.9608, 43.8076, 67.2332, 113.928, 208.148", \
            "27.9705, 31.3891, 37.6648, 49.5813, 73.1077, 119.771, 213.696", \
            "32.6172, 36.0809, 42.3928, 54.3178, 77.8816, 124.563, 218.446", \
            "36.5757, 40.0844, 46.4069, 58.3103, 81.8872, 128.615, 222.545", \
            "43.1746, 46.7791, 53.1252, 64.9927, 88.5743, 135.376, 229.372", \
            "48.6529, 52.3715, 58.7854, 70.6623, 94.2413, 141.06, 235.006", \
            "57.6358, 61.6166, 68.2678, 80.2589, 103.842, 150.615, 244.29", \
            "65.0111, 69.25, 76.1725, 88.3281, 111.946, 158.679, 252.067"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.1187, 22.3613, 27.8474, 37.9156, 57.5842, 96.6389, 175.764", \
            "20.5901, 23.8511, 29.3701, 39.4578, 59.1397, 98.3508, 178.148", \
            "23.716, 26.8994, 32.4213, 42.5838, 62.3423, 101.574, 181.409", \
            "29.8151, 33.0454, 38.6165, 48.8335, 68.6444, 107.847, 187.392", \
            "35.0534, 38.3937, 44.0167, 54.2436, 74.0592, 113.25, 192.641", \
            "39.5235, 42.9545, 48.6274, 58.8621, 78.6797, 117.899, 197.244", \
            "46.916, 50.4863, 56.2777, 66.5733, 86.4071, 125.679, 204.957", \
            "53.0103, 56.714, 62.6633, 73.0758, 92.9487, 132.223, 211.347", \
            "63.0413, 67.0416, 73.3824, 84.1032, 104.109, 143.341, 222.066", \
            "71.4413, 75.7406, 82.4743, 93.5131, 113.694, 152.941, 231.37"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.9267, 17.0992, 29.6024, 54.7671, 105.807, 209.204, 415.128", \
            "10.8629, 17.0556, 29.5767, 54.8633, 106.027, 209.021, 413.993", \
            "10.9138, 17.0389, 29.5714, 54.9539, 106.166, 208.845, 413.37", \
            "11.4395, 17.3744, 29.7735, 55.1207, 106.317, 208.983, 413.809", \
            "12.1152, 17.8733, 30.0724, 55.2775, 106.392, 209.13, 414.394", \
            "12.8124, 18.4147, 30.4102, 55.4391, 106.433, 209.209, 414.825", \
            "14.1752, 19.5232, 31.15, 55.8141, 106.522, 209.261, 415.294", \
            "15.4624, 20.6145, 31.9329, 56.2614, 106.677, 209.284, 415.466", \
            "17.7988, 22.6689, 33.5173, 57.2962, 107.189, 209.43, 415.508", \
            "19.8597, 24.5336, 35.0471, 58.4126, 107.885, 209.747, 415.509"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.0291, 14.876, 24.5031, 43.9755, 83.6097, 164.278, 325.547", \
            "9.92918, 14.8426, 24.5234, 44.1059, 83.847, 164.22, 324.808", \
            "9.83082, 14.6874, 24.4188, 44.1353, 83.9467, 164.039, 324.231", \
            "10.3722, 15.0641, 24.6475, 44.2993, 84.0705, 164.101, 324.483", \
            "11.1856, 15.7494, 25.1335, 44.5987, 84.2271, 164.261, 325.016", \
            "12.0156, 16.4779, 25.6922, 44.9527, 84.395, 164.404, 325.486", \
            "13.575, 17.8954, 26.8507, 45.7212, 84.7614, 164.622, 326.092", \
            "14.9889, 19.2221, 27.984, 46.5162, 85.179, 164.808, 326.371", \
            "17.4721, 21.6078, 30.0876, 48.0967, 86.1452, 165.241, 326.529", \
            "19.6137, 23.6913, 31.9697, 49.6124, 87.2124, 165.807, 326.591"\
          );
        }
      }
    }
  }
}
