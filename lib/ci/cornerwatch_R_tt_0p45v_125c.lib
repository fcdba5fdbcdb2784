/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p45v_125c) {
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
  nom_temperature : 125;
  operating_conditions (tt_0p45v_125c) {
    process : 1;
    voltage : 0.45;
    temperature : 125;
  }
  default_operating_conditions : tt_0p45v_125c;
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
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
      capacitance : 0.499478;
      rise_capacitance : 0.499478;
      fall_capacitance : 0.499144;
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
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.437, 44.6777, 48.6779, 63.8163, 93.1283, 151.174, 266.878, 498.851", \
            "42.2412, 46.5431, 50.5573, 65.6551, 94.9394, 152.943, 268.439, 500.333", \
            "45.9651, 50.281, 54.3017, 69.4104, 98.7622, 156.799, 272.2, 504.224", \
            "53.6922, 58.0107, 62.0399, 77.1416, 106.486, 164.593, 280.249, 512.849", \
            "69.0605, 73.5714, 77.6972, 92.8065, 121.939, 179.961, 295.996, 529.041", \
            "83.4685, 88.2314, 92.473, 107.58, 136.486, 194.377, 310.575, 543.534", \
            "96.8622, 101.829, 106.16, 121.266, 149.995, 207.77, 324.032, 556.71", \
            "121.228, 126.42, 130.838, 145.934, 174.425, 232.046, 348.387, 580.454", \
            "143.243, 148.494, 152.91, 167.925, 196.237, 253.782, 370.251, 601.876"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.1811, 51.2031, 54.8206, 67.8723, 92.2844, 139.776, 233.61, 422.772", \
            "48.8582, 52.9357, 56.57, 69.6096, 94.0177, 141.484, 235.127, 424.242", \
            "52.1998, 56.283, 59.9283, 73.0276, 97.5384, 145.022, 238.57, 427.908", \
            "59.2285, 63.3017, 66.9533, 80.0675, 104.564, 152.015, 245.647, 435.371", \
            "73.4369, 77.7044, 81.4601, 94.6187, 118.927, 166.295, 260.297, 450.382", \
            "86.6377, 91.1584, 95.0359, 108.228, 132.35, 179.635, 273.882, 463.948", \
            "98.6158, 103.333, 107.307, 120.555, 144.571, 191.79, 286.16, 476.004", \
            "119.601, 124.522, 128.607, 142.034, 166.046, 213.252, 307.777, 497.043", \
            "137.783, 142.769, 146.898, 160.494, 184.635, 231.966, 326.689, 515.464"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.98, 33.3368, 40.7824, 70.7043, 131.36, 253.992, 499.904, 992.303", \
            "25.9914, 33.3727, 40.8697, 70.9524, 131.694, 254.235, 499.875, 991.922", \
            "25.9949, 33.2991, 40.8074, 71.0442, 131.82, 254.183, 499.764, 991.971", \
            "26.1649, 33.1548, 40.5435, 70.7556, 131.493, 253.759, 499.733, 993.012", \
            "27.1959, 33.6308, 40.7289, 70.5376, 130.924, 252.971, 499.432, 993.734", \
            "28.6364, 34.706, 41.5807, 70.9519, 130.885, 252.597, 499.119, 993.566", \
            "30.1804, 36.0124, 42.727, 71.7109, 131.209, 252.564, 498.96, 993.211", \
            "33.2053, 38.7674, 45.2784, 73.6544, 132.435, 253.153, 499.127, 992.645", \
            "35.9955, 41.4174, 47.8072, 75.7575, 134.017, 254.237, 499.773, 992.461"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.0054, 30.6353, 36.2882, 58.6612, 103.398, 194.059, 377.07, 744.659", \
            "25.0074, 30.6626, 36.3469, 58.7425, 103.487, 194.295, 377.208, 744.492", \
            "25.0233, 30.6487, 36.3567, 58.8095, 103.481, 194.198, 377.055, 744.374", \
            "25.1521, 30.5477, 36.1867, 58.6249, 103.185, 193.743, 376.865, 745.021", \
            "26.1183, 31.0274, 36.4479, 58.6601, 102.96, 193.183, 376.566, 745.688", \
            "27.6447, 32.2084, 37.4411, 59.366, 103.344, 193.141, 376.38, 745.708", \
            "29.3575, 33.6975, 38.7929, 60.4353, 104.088, 193.463, 376.382, 745.529", \
            "32.7935, 36.8935, 41.8179, 62.9829, 106.08, 194.755, 376.933, 745.24", \
            "35.9868, 39.9727, 44.7985, 65.6228, 108.325, 196.498, 378.019, 745.307"\
          );
        }
      }
    }
  }
}
