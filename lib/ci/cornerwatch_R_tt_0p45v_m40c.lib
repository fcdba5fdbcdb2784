/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p45v_m40c) {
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
  nom_voltage : 0.45;
  nom_temperature : -40;
  operating_conditions (tt_0p45v_m40c) {
    process : 1;
    voltage : 0.45;
    temperature : -40;
  }
  default_operating_conditions : tt_0p45v_m40c;
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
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
      capacitance : 0.482528;
      rise_capacitance : 0.482528;
      fall_capacitance : 0.482161;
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
        cell_rise (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "52.3835, 57.7053, 62.8228, 82.6085, 121.551, 199.35, 355.365, 669.189", \
            "54.3862, 59.8502, 65.0762, 85.0531, 124.144, 201.881, 357.155, 669.983", \
            "58.9989, 64.4425, 69.6782, 89.8086, 129.23, 207.042, 361.577, 672.979", \
            "68.3214, 73.5046, 78.6261, 98.8243, 138.612, 216.664, 371.113, 681.805", \
            "86.9054, 91.8669, 96.9707, 117.498, 157.761, 236.189, 390.995, 700.996", \
            "124.159, 129.308, 134.547, 155.4, 196.002, 275.027, 430.875, 739.863", \
            "194.124, 199.895, 205.307, 225.684, 265.551, 344.99, 502.675, 811.499"\
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.1264, 66.3352, 70.2322, 84.806, 113.09, 168.918, 278.964, 498.946", \
            "64.0364, 68.4134, 72.4253, 87.1482, 115.391, 171.074, 280.859, 500.907", \
            "68.5048, 72.9316, 77.0162, 91.9921, 120.413, 175.96, 285.442, 505.687", \
            "77.6163, 81.7407, 85.6966, 100.714, 129.368, 184.91, 294.223, 514.305", \
            "96.1147, 99.7591, 103.534, 118.636, 147.756, 203.669, 313.025, 531.891", \
            "134.629, 138.084, 141.737, 156.806, 186.276, 242.788, 352.883, 570.735", \
            "207.749, 211.74, 215.504, 230.017, 258.574, 314.984, 426.396, 644.964"\
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.6922, 39.7129, 48.7296, 85.14, 158.505, 306.283, 602.687, 1194.52", \
            "30.4436, 39.5637, 48.654, 85.1151, 158.62, 306.732, 602.722, 1193.55", \
            "30.396, 39.6194, 48.7718, 85.1569, 158.609, 306.878, 602.492, 1193.31", \
            "30.425, 39.6603, 48.815, 85.0791, 158.445, 306.827, 602.39, 1194.09", \
            "30.4813, 39.582, 48.6751, 84.8589, 158.249, 306.855, 602.901, 1194.91", \
            "30.9093, 39.7258, 48.6942, 84.8193, 158.243, 307.033, 603.98, 1195.14", \
            "32.4869, 40.9697, 49.7766, 85.7465, 158.93, 307.435, 604.786, 1193.98"\
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.7527, 33.8623, 39.9516, 64.2909, 113.399, 213.161, 414.134, 814.269", \
            "27.5511, 33.7359, 39.8886, 64.2738, 113.433, 213.399, 414.22, 814.207", \
            "27.515, 33.7743, 39.9865, 64.3185, 113.317, 213.273, 414.117, 815.181", \
            "27.6297, 33.8808, 40.1036, 64.3279, 113.041, 212.842, 413.844, 816.293", \
            "27.8112, 33.8681, 40.0352, 64.2788, 112.86, 212.555, 413.794, 816.443", \
            "28.27, 33.8674, 39.8761, 64.2869, 113.097, 212.864, 414.462, 816.142", \
            "29.9229, 34.9641, 40.7303, 65.234, 114.396, 214.173, 415.611, 815.259"\
          );
        }
      }
    }
  }
}
