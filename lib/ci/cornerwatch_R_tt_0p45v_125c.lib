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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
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
      fall_capacitance : 0.499143;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.5359, 48.6568, 63.7984, 93.0957, 151.004, 266.387, 497.208", \
            "42.3875, 50.5203, 65.608, 94.8266, 152.756, 268.521, 500.746", \
            "46.077, 54.1976, 69.3621, 98.6171, 156.425, 271.967, 504.384", \
            "53.7644, 61.8186, 77.0468, 106.385, 164.268, 279.893, 512.348", \
            "69.408, 77.5334, 92.7976, 122.178, 180.297, 296.388, 528.873", \
            "97.9138, 106.197, 121.506, 150.911, 209.013, 325.091, 556.735", \
            "119.159, 127.615, 143.1, 172.551, 230.548, 346.405, 577.236", \
            "143.079, 151.759, 167.433, 196.87, 254.818, 370.593, 600.835"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.3521, 54.7943, 67.9309, 92.4498, 139.872, 233.449, 421.374", \
            "49.0867, 56.551, 69.5271, 93.8081, 141.12, 234.928, 423.96", \
            "52.3865, 59.8875, 72.9188, 97.2263, 144.481, 237.975, 426.6", \
            "59.2652, 66.7505, 79.9031, 104.37, 151.789, 245.264, 433.272", \
            "73.5211, 81.0883, 94.3755, 118.939, 166.595, 260.588, 448.69", \
            "99.3942, 107.121, 120.602, 145.236, 192.82, 287.004, 474.8", \
            "117.733, 125.714, 139.575, 164.38, 211.911, 306.03, 493.221", \
            "137.309, 145.666, 160.002, 185.039, 232.698, 326.887, 513.485"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.9861, 40.839, 70.91, 131.423, 253.792, 499.705, 990.109", \
            "26.0936, 40.8729, 70.9118, 131.605, 254.368, 500.755, 991.98", \
            "26.0737, 40.9439, 71.0519, 131.788, 254.407, 500.615, 992.38", \
            "25.8577, 40.8235, 71.0206, 131.763, 254.138, 500.096, 992.623", \
            "26.0338, 40.795, 70.8419, 131.458, 253.731, 499.893, 993.397", \
            "28.5606, 42.5371, 71.7293, 131.628, 253.418, 499.635, 993.554", \
            "31.7318, 45.0753, 73.4332, 132.593, 253.777, 499.602, 993.122", \
            "35.9358, 48.6526, 76.1416, 134.488, 254.94, 500.117, 992.876"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9509, 36.312, 58.6666, 103.182, 193.556, 376.592, 741.86", \
            "25.0795, 36.3513, 58.6175, 103.195, 193.962, 377.552, 742.77", \
            "25.0818, 36.4394, 58.7636, 103.359, 194.067, 377.327, 741.507", \
            "24.8279, 36.2814, 58.6977, 103.329, 193.876, 376.553, 739.933", \
            "24.93, 36.2433, 58.5954, 103.097, 193.411, 375.966, 740.058", \
            "27.7019, 38.4664, 60.1768, 103.867, 193.363, 375.785, 741.394", \
            "31.2398, 41.549, 62.5778, 105.532, 194.297, 376.269, 742.148", \
            "35.8364, 45.7, 66.0387, 108.301, 196.348, 377.662, 743.261"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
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
      capacitance : 0.567108;
      rise_capacitance : 0.567108;
      fall_capacitance : 0.566669;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.5472, 17.7783, 21.9095, 28.3128, 36.5303, 47.4645, 65.6398, 87.3827, 123.512, 238.781, 469.476", \
            "16.2992, 19.5819, 23.7517, 30.1846, 38.4178, 49.3569, 67.5224, 89.2512, 125.368, 240.564, 471.221", \
            "19.5958, 22.8999, 27.0948, 33.5699, 41.848, 52.8185, 70.9798, 92.6628, 128.692, 243.692, 474.498", \
            "22.9777, 26.3233, 30.5161, 36.987, 45.2828, 56.2784, 74.4505, 96.1141, 132.096, 247.096, 478.59", \
            "26.3446, 29.8185, 34.0696, 40.5756, 48.903, 59.9238, 78.1033, 99.749, 135.68, 250.628, 482.665", \
            "31.9397, 35.8249, 40.3469, 47.0486, 55.4854, 66.5608, 84.7507, 106.369, 142.21, 256.909, 489.337", \
            "38.3527, 42.9677, 48.0564, 55.2183, 63.9206, 75.1373, 93.3968, 115.022, 150.79, 265.076, 497.418", \
            "46.6357, 52.5228, 58.7335, 66.9316, 76.3299, 88.0086, 106.618, 128.414, 164.209, 277.967, 509.831", \
            "55.0013, 62.4736, 70.2573, 80.1114, 90.8031, 103.485, 122.97, 145.257, 181.31, 294.731, 526.144", \
            "63.6931, 73.0344, 82.8499, 95.0914, 107.877, 122.34, 143.475, 166.724, 203.407, 316.978, 548.368", \
            "74.9944, 86.9293, 99.7241, 115.756, 132.154, 149.891, 174.223, 199.465, 237.694, 352.781, 585.231"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "12.4843, 15.0689, 18.3416, 23.4612, 30.1014, 38.9725, 53.7091, 71.3234, 100.607, 194.202, 382.734", \
            "14.4227, 17.0713, 20.3904, 25.5491, 32.2198, 41.1164, 55.8693, 73.4804, 102.758, 196.357, 384.209", \
            "18.0648, 20.7967, 24.1989, 29.4506, 36.1975, 45.1526, 59.9367, 77.519, 106.702, 200.055, 387.288", \
            "21.8025, 24.6093, 28.0378, 33.3057, 40.0802, 49.0603, 63.8405, 81.3768, 110.458, 203.573, 390.983", \
            "25.544, 28.4783, 31.9615, 37.2564, 44.0603, 53.0651, 67.8456, 85.3517, 114.354, 207.236, 394.842", \
            "31.843, 35.1381, 38.8477, 44.2914, 51.1786, 60.232, 75.0314, 92.5298, 121.473, 214.035, 401.729", \
            "39.2621, 43.179, 47.3711, 53.1937, 60.2921, 69.4648, 84.3499, 101.909, 130.883, 223.2, 410.759", \
            "49.3336, 54.3273, 59.4952, 66.2223, 73.9221, 83.5012, 98.7262, 116.507, 145.648, 237.764, 425.089", \
            "60.3106, 66.6454, 73.187, 81.3996, 90.2783, 100.778, 116.809, 135.054, 164.488, 256.451, 443.748", \
            "72.8012, 80.7339, 89.0387, 99.4052, 110.249, 122.432, 139.969, 159.033, 188.934, 280.865, 468.594", \
            "90.677, 100.926, 111.867, 125.705, 139.997, 155.314, 175.768, 196.455, 227.354, 319.847, 509.007"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "21.1806, 28.108, 36.8419, 50.2663, 67.4784, 90.4922, 128.992, 175.213, 251.986, 496.503, 985.781", \
            "21.1208, 28.1642, 37.045, 50.6246, 67.9319, 90.9804, 129.469, 175.683, 252.525, 497.306, 986.211", \
            "21.5745, 28.2931, 36.9662, 50.3795, 67.5343, 90.4453, 128.934, 175.447, 253.065, 499.207, 984.868", \
            "22.8003, 28.9876, 37.2097, 50.1943, 67.0362, 89.7412, 128.195, 174.938, 253.145, 500.531, 985.433", \
            "24.7184, 30.4398, 38.2261, 50.7489, 67.2246, 89.6462, 127.886, 174.594, 252.949, 500.987, 986.46", \
            "29.0784, 34.2323, 41.4246, 53.2465, 69.0728, 90.8733, 128.402, 174.561, 252.4, 500.314, 987.472", \
            "35.4404, 40.219, 46.9211, 58.0674, 73.1476, 94.0877, 130.407, 175.403, 251.857, 498.296, 987.275", \
            "45.4159, 50.1373, 56.5544, 67.0801, 81.2353, 100.901, 135.24, 178.221, 252.17, 495.366, 985.608", \
            "57.3751, 62.6347, 69.3294, 79.6397, 92.9252, 111.139, 143.176, 183.865, 254.965, 493.907, 983.541", \
            "71.8025, 78.3243, 86.0263, 96.6423, 109.128, 125.735, 155.28, 193.61, 261.824, 495.862, 982.567", \
            "93.4733, 102.361, 112.039, 123.579, 135.29, 150.018, 176.685, 212.388, 277.431, 505.342, 985.423"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "15.6826, 20.7754, 27.2543, 37.2587, 50.0694, 67.1389, 95.6317, 129.863, 186.858, 368.915, 734.586", \
            "15.6255, 20.7898, 27.3478, 37.4262, 50.2936, 67.4301, 96.0511, 130.443, 187.669, 369.961, 734.562", \
            "15.9011, 20.8933, 27.3552, 37.3422, 50.1052, 67.1519, 95.7842, 130.351, 187.964, 370.76, 733.066", \
            "16.8504, 21.4662, 27.6231, 37.3231, 49.8718, 66.763, 95.314, 129.933, 187.737, 370.841, 732.706", \
            "18.413, 22.6597, 28.4808, 37.844, 50.1385, 66.8346, 95.2251, 129.781, 187.588, 370.759, 732.985", \
            "22.0432, 25.8012, 31.1213, 39.927, 51.7341, 67.9847, 95.8888, 130.082, 187.526, 370.361, 733.676", \
            "27.4145, 30.8302, 35.7072, 43.9202, 55.101, 70.6715, 97.6882, 131.085, 187.625, 369.491, 734.064", \
            "35.9366, 39.2975, 43.8867, 51.4696, 61.7765, 76.2429, 101.682, 133.581, 188.367, 368.108, 733.568", \
            "46.2837, 50.1078, 54.8704, 62.0946, 71.4923, 84.6276, 108.131, 138.218, 190.861, 367.489, 732.355", \
            "58.9687, 63.8178, 69.3281, 76.599, 85.101, 96.7195, 118.052, 146.195, 196.538, 369.244, 731.654", \
            "78.4834, 85.1862, 92.1785, 99.9504, 107.499, 117.277, 135.995, 161.866, 209.538, 377.121, 734.275"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.05832;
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
      capacitance : 0.447206;
      rise_capacitance : 0.447206;
      fall_capacitance : 0.43653;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.473763;
      rise_capacitance : 0.473763;
      fall_capacitance : 0.473484;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "16.281, 18.6723, 21.784, 26.593, 32.7259, 40.8651, 54.4023, 67.9387, 97.7352, 184.206, 357.128", \
            "17.9354, 20.3523, 23.4744, 28.2759, 34.3909, 42.516, 56.0654, 69.6481, 99.614, 186.593, 358.933", \
            "21.3187, 23.7373, 26.9047, 31.778, 37.9496, 46.1077, 59.6684, 73.2513, 103.261, 190.74, 363.459", \
            "28.4897, 30.8973, 34.0418, 38.9409, 45.1712, 53.3694, 66.9003, 80.3933, 110.2, 197.657, 370.685", \
            "33.7415, 36.2883, 39.4711, 44.402, 50.6862, 58.9395, 72.4845, 85.9229, 115.545, 202.739, 375.712", \
            "41.5388, 44.5235, 47.9837, 53.1694, 59.6989, 68.1886, 81.9114, 95.3409, 124.726, 211.48, 384.256", \
            "50.472, 54.2395, 58.3993, 64.3403, 71.574, 80.723, 95.0195, 108.603, 137.817, 224.106, 396.579", \
            "59.6545, 64.4672, 69.7332, 77.0076, 85.5379, 95.92, 111.364, 125.384, 154.633, 240.577, 412.704", \
            "69.6643, 75.7845, 82.5513, 91.7631, 102.263, 114.577, 131.955, 146.88, 176.617, 262.45, 434.261", \
            "83.573, 91.6161, 100.667, 112.938, 126.625, 142.144, 162.963, 179.817, 211.226, 297.649, 469.472"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "16.5213, 19.0465, 22.3657, 27.5073, 34.0631, 42.7647, 57.2541, 71.7595, 103.695, 196.179, 381.07", \
            "18.4341, 20.982, 24.3026, 29.4202, 35.9445, 44.6174, 59.0834, 73.5857, 105.571, 198.457, 383.705", \
            "21.9281, 24.4899, 27.8362, 32.9897, 39.5516, 48.2524, 62.714, 77.1756, 109.065, 202.153, 388.031", \
            "28.5079, 31.0607, 34.398, 39.5802, 46.1967, 54.9492, 69.4359, 83.8763, 115.687, 208.865, 394.847", \
            "33.1637, 35.8132, 39.1915, 44.4085, 51.0643, 59.8584, 74.3825, 88.8282, 120.607, 213.728, 399.421", \
            "40.1962, 43.1484, 46.7369, 52.1438, 58.9626, 67.9119, 82.5868, 97.0887, 128.849, 221.791, 406.895", \
            "48.6934, 52.1977, 56.2846, 62.2161, 69.5004, 78.8807, 93.9722, 108.654, 140.466, 233.158, 417.578", \
            "58.0565, 62.3346, 67.2132, 74.0683, 82.2212, 92.419, 108.316, 123.38, 155.402, 247.945, 431.851", \
            "68.8926, 74.2093, 80.2053, 88.4415, 97.9499, 109.454, 126.694, 142.461, 175.018, 267.697, 451.424", \
            "84.5043, 91.4902, 99.3051, 109.841, 121.645, 135.394, 155.034, 172.196, 206.119, 299.742, 484.067"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "22.6825, 27.7294, 34.3007, 44.4783, 57.4597, 74.688, 103.384, 132.125, 195.464, 379.692, 747.265", \
            "22.7436, 27.6868, 34.1679, 44.2792, 57.2462, 74.5042, 103.29, 132.14, 195.744, 380.509, 746.421", \
            "23.1403, 27.9562, 34.3348, 44.3627, 57.289, 74.5414, 103.376, 132.314, 196.159, 381.269, 745.35", \
            "25.5831, 30.0202, 36.0089, 45.5563, 58.0079, 74.7883, 103.105, 131.751, 195.387, 380.653, 744.664", \
            "28.6762, 32.9089, 38.6209, 47.7664, 59.7689, 76.0497, 103.731, 131.935, 195.059, 380.285, 745.494", \
            "34.9184, 39.0103, 44.3858, 52.9589, 64.2682, 79.7242, 106.258, 133.567, 195.421, 379.849, 747.183", \
            "44.1466, 48.2474, 53.4192, 61.5185, 72.1496, 86.6933, 111.797, 137.851, 197.606, 379.527, 748.094", \
            "55.9059, 60.158, 65.3132, 73.1862, 83.3626, 97.157, 120.884, 145.586, 202.764, 380.342, 747.486", \
            "71.3174, 75.8742, 81.1511, 88.9844, 98.9158, 112.164, 134.686, 158.078, 212.472, 384.241, 746.829", \
            "96.3826, 101.554, 107.124, 115.028, 124.786, 137.542, 158.886, 180.917, 232.207, 396.481, 750.284"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "20.073, 24.9239, 31.2921, 41.1578, 53.7118, 70.3587, 98.1336, 126.022, 187.556, 365.968, 721.85", \
            "20.2399, 25.0089, 31.2893, 41.0659, 53.5643, 70.1786, 97.9188, 125.773, 187.275, 366.038, 722.148", \
            "20.4716, 25.1953, 31.4145, 41.125, 53.5918, 70.1997, 97.929, 125.74, 187.09, 365.653, 721.206", \
            "21.4784, 26.0428, 32.1051, 41.6345, 53.9439, 70.4212, 98.0433, 125.832, 187.284, 366.219, 720.95", \
            "22.9865, 27.4322, 33.3518, 42.6984, 54.8227, 71.0937, 98.4515, 126.08, 187.459, 366.733, 721.269", \
            "26.4771, 30.8217, 36.5545, 45.5979, 57.3484, 73.1524, 99.8397, 126.967, 187.763, 366.909, 721.439", \
            "32.2785, 36.5902, 42.1808, 50.9012, 62.1675, 77.301, 102.945, 129.201, 188.684, 366.416, 720.773", \
            "40.2913, 44.6291, 50.1374, 58.5891, 69.3917, 83.8315, 108.329, 133.565, 191.277, 366.294, 719.664", \
            "51.3179, 55.7373, 61.1962, 69.4198, 79.8097, 93.6137, 117.029, 141.259, 197.041, 368.406, 719.616", \
            "69.9174, 74.5093, 79.937, 87.9168, 97.8804, 111.06, 133.436, 156.675, 210.39, 377.2, 724.669"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3004, 17.6809, 20.8049, 25.6508, 31.8266, 41.363, 53.5752, 96.9445, 183.673, 356.61", \
            "16.9403, 19.3506, 22.5182, 27.4142, 33.6186, 43.1552, 55.351, 98.8187, 186.056, 360.709", \
            "20.2151, 22.5866, 25.7427, 30.6814, 36.9755, 46.6349, 58.9155, 102.244, 188.835, 363.474", \
            "23.7008, 26.0872, 29.2248, 34.1455, 40.4534, 50.1549, 62.4618, 105.63, 191.879, 366.749", \
            "27.1494, 29.6324, 32.8088, 37.7409, 44.0494, 53.7468, 66.0338, 109.059, 195.187, 370.32", \
            "33.5052, 36.3446, 39.764, 44.8837, 51.2957, 61.0366, 73.301, 116.142, 202.178, 377.299", \
            "39.0182, 42.3241, 46.1383, 51.6452, 58.3453, 68.3056, 80.6683, 123.489, 209.432, 383.932", \
            "47.0054, 51.2136, 55.9059, 62.4007, 69.9506, 80.6848, 93.5232, 136.685, 222.505, 395.463", \
            "55.21, 60.5817, 66.5192, 74.5442, 83.535, 95.7172, 109.566, 153.75, 239.719, 411.028", \
            "65.4177, 72.478, 80.3178, 90.7987, 102.235, 117.048, 132.919, 179.642, 266.636, 436.822", \
            "76.2125, 85.2147, 95.2787, 108.686, 123.115, 141.303, 159.989, 210.962, 300.362, 471.089"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3609, 18.8989, 22.2039, 27.3333, 33.8847, 44.0163, 57.0102, 103.371, 196.546, 382.06", \
            "17.9241, 20.5046, 23.8807, 29.1078, 35.7428, 45.9414, 58.9765, 105.482, 198.847, 385.274", \
            "21.0911, 23.6411, 27.0095, 32.2791, 39.0057, 49.3421, 62.4933, 108.937, 201.723, 388.525", \
            "24.4983, 27.0648, 30.4159, 35.6644, 42.399, 52.7776, 65.9667, 112.282, 204.763, 391.961", \
            "27.9077, 30.5564, 33.9364, 39.1866, 45.9161, 56.2924, 69.4721, 115.665, 208.005, 395.457", \
            "34.3378, 37.2784, 40.8465, 46.2322, 53.0314, 63.4336, 76.5897, 122.601, 214.802, 402.192", \
            "40.0922, 43.4129, 47.2937, 52.983, 60.0056, 70.5704, 83.7845, 129.713, 221.813, 408.63", \
            "48.7391, 52.804, 57.3987, 63.8938, 71.6088, 82.782, 96.3293, 142.369, 234.347, 419.769", \
            "58.0025, 63.0571, 68.6947, 76.4717, 85.3932, 97.7478, 112.061, 158.713, 250.808, 434.757", \
            "70.0005, 76.5633, 83.8591, 93.7482, 104.76, 119.325, 135.266, 183.767, 276.805, 459.912", \
            "83.1029, 91.4993, 100.824, 113.311, 126.931, 144.391, 162.689, 214.649, 309.984, 494.008"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0773, 25.2962, 31.9096, 41.9919, 54.7637, 74.5441, 100.095, 192.036, 376.877, 743.47", \
            "20.0222, 25.2128, 31.8696, 42.0614, 54.961, 74.8747, 100.511, 192.415, 377.237, 746.968", \
            "20.2351, 25.1177, 31.5788, 41.6878, 54.6544, 74.7834, 100.674, 192.713, 376.179, 745.04", \
            "21.4491, 25.9343, 32.0332, 41.8141, 54.6105, 74.7328, 100.765, 193.187, 376.196, 744.26", \
            "23.3387, 27.4764, 33.207, 42.5874, 55.0783, 74.9779, 100.927, 193.421, 376.428, 744.803", \
            "28.0786, 31.7357, 36.8585, 45.4647, 57.2332, 76.4026, 101.791, 193.474, 376.35, 746.254", \
            "33.3112, 36.7343, 41.4497, 49.4299, 60.5212, 78.892, 103.533, 193.664, 375.635, 746.285", \
            "42.6963, 46.1453, 50.5691, 57.859, 68.0328, 85.1585, 108.479, 195.379, 374.6, 744.429", \
            "54.5459, 58.5384, 63.1401, 70.1354, 79.5906, 95.4981, 117.363, 200.39, 375.718, 742.808", \
            "72.0386, 77.3385, 82.796, 90.0454, 99.0344, 113.742, 133.996, 212.563, 383.084, 745.667", \
            "92.8367, 99.8483, 106.583, 114.585, 123.549, 137.527, 156.633, 231.929, 398.814, 757.065"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0312, 25.1003, 31.4764, 41.1979, 53.5427, 72.6954, 97.4486, 186.579, 366.029, 722.309", \
            "19.9484, 25.0324, 31.4915, 41.3694, 53.8912, 73.2431, 98.1508, 187.32, 366.154, 723.814", \
            "19.9758, 24.8612, 31.2029, 41.0465, 53.6404, 73.1864, 98.34, 187.784, 365.728, 723.364", \
            "20.869, 25.4558, 31.5152, 41.0898, 53.532, 73.0631, 98.3495, 188.262, 366.096, 723.158", \
            "22.3585, 26.6638, 32.4175, 41.6518, 53.8323, 73.1835, 98.4324, 188.563, 366.499, 723.497", \
            "26.2674, 30.1512, 35.3721, 43.9309, 55.4962, 74.2666, 99.127, 188.84, 366.729, 724.414", \
            "30.7238, 34.3786, 39.2219, 47.2208, 58.2058, 76.3336, 100.627, 189.171, 366.35, 724.546", \
            "38.8701, 42.4933, 47.0309, 54.39, 64.5814, 81.6876, 104.906, 190.677, 365.557, 723.429", \
            "49.2506, 53.268, 57.8849, 64.9242, 74.4812, 90.5586, 112.508, 194.674, 366.152, 722.389", \
            "64.656, 69.6501, 74.8576, 81.9717, 91.0573, 106.062, 126.53, 204.394, 371.622, 724.963", \
            "83.1504, 89.3703, 95.4287, 102.935, 111.826, 126.069, 145.43, 220.194, 384.328, 734.936"\
          );
        }
      }
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.10206;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.00047;
      rise_capacitance : 1.00047;
      fall_capacitance : 0.970952;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.855534;
      rise_capacitance : 0.855534;
      fall_capacitance : 0.827422;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.538364;
      rise_capacitance : 0.538364;
      fall_capacitance : 0.538095;
    }
    pin (Y) {
      direction : output;
      function : "!((A * B) + (A * C) + (B * C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.9828, 39.9821, 46.8236, 55.5083, 85.9371, 146.123, 265.909, 505.72", \
            "32.999, 41.1244, 48.0604, 56.8208, 87.3866, 147.749, 267.289, 505.149", \
            "35.1758, 43.4068, 50.4714, 59.3676, 90.2896, 151.245, 271.631, 510.71", \
            "40.5093, 48.8611, 55.9646, 64.8885, 95.9042, 157.014, 277.772, 518.798", \
            "45.4134, 54.051, 61.2059, 70.1321, 101.084, 162.018, 282.499, 523.775", \
            "51.397, 60.602, 67.9413, 76.9633, 107.947, 168.688, 288.739, 529.644", \
            "58.6191, 68.7801, 76.543, 85.8602, 117.164, 177.843, 297.467, 537.585", \
            "69.0523, 81.0311, 89.7746, 99.8779, 132.278, 193.296, 312.668, 551.71", \
            "83.021, 98.0248, 108.608, 120.31, 155.247, 217.561, 337.489, 576.002", \
            "95.0372, 112.9, 125.307, 138.665, 176.484, 240.644, 361.883, 600.884"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3232, 32.428, 37.7328, 44.5092, 68.2897, 115.131, 207.981, 393.859", \
            "27.7, 34.0313, 39.4427, 46.2613, 69.9904, 116.809, 209.465, 394.083", \
            "30.4765, 37.0066, 42.5408, 49.4301, 73.2106, 120.254, 213.514, 399.26", \
            "36.8869, 43.5949, 49.1831, 56.1095, 79.9948, 127.11, 220.148, 406.357", \
            "42.7086, 49.6727, 55.3161, 62.284, 86.3008, 133.386, 225.89, 411.543", \
            "49.9119, 57.3663, 63.1698, 70.2536, 94.4971, 141.578, 233.609, 418.543", \
            "58.843, 67.1429, 73.3141, 80.6767, 105.355, 152.53, 244.273, 428.555", \
            "72.2102, 82.2068, 89.2882, 97.3883, 123.148, 170.684, 262.421, 446.28", \
            "90.8823, 103.885, 112.806, 122.483, 150.612, 199.093, 291.407, 475.658", \
            "107.564, 123.547, 134.379, 145.757, 176.582, 226.332, 319.593, 504.753"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5817, 54.4776, 68.159, 85.6201, 147.364, 270.561, 517.353, 1010.38", \
            "38.6355, 54.3782, 68.0632, 85.5744, 147.575, 271.087, 516.5, 1002.25", \
            "38.3821, 54.0957, 67.8893, 85.5795, 148.373, 273.761, 522.123, 1010.62", \
            "39.0703, 54.285, 67.8127, 85.2388, 147.477, 272.643, 522.264, 1017.04", \
            "41.0563, 55.6925, 68.802, 85.7494, 146.624, 270.034, 518.441, 1015.56", \
            "44.8243, 58.8038, 71.4001, 87.7413, 146.825, 267.843, 514.311, 1012.83", \
            "51.1933, 64.5447, 76.5897, 92.2618, 149.309, 267.525, 511.542, 1010.55", \
            "63.3723, 76.2325, 87.6939, 102.589, 157.029, 271.429, 511.679, 1009.26", \
            "83.4112, 96.3306, 107.414, 121.611, 173.194, 283.005, 517.81, 1009.7", \
            "102.299, 115.66, 126.659, 140.495, 190.308, 297.069, 527.375, 1011.75"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.8664, 40.2734, 50.1911, 62.8689, 107.632, 196.757, 375.382, 733.952", \
            "28.867, 40.2121, 50.1769, 62.9153, 107.811, 197.095, 374.98, 729.117", \
            "28.6439, 39.9619, 49.9782, 62.7742, 107.888, 198.081, 378.037, 734.339", \
            "29.2339, 40.2245, 50.0585, 62.6717, 107.436, 197.526, 377.989, 737.424", \
            "30.8647, 41.4554, 51.0183, 63.3537, 107.446, 196.598, 375.983, 736.093", \
            "33.9318, 44.0273, 53.2281, 65.1715, 108.21, 195.841, 373.688, 734.15", \
            "39.1897, 48.7731, 57.5375, 68.9737, 110.532, 196.06, 371.99, 732.514", \
            "49.5385, 58.7081, 66.9429, 77.6677, 116.9, 199.165, 372.107, 731.519", \
            "67.2139, 76.4848, 84.2895, 94.2168, 130.443, 208.518, 377.17, 732.357", \
            "84.4668, 94.1813, 101.795, 111.199, 145.334, 220.559, 385.748, 735.259"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.0448, 35.8939, 51.2564, 81.5801, 141.991, 261.95, 501.864", \
            "29.6673, 37.5567, 53.0254, 83.4667, 143.885, 263.882, 504.437", \
            "32.5153, 40.4624, 56.1183, 86.717, 147.121, 267.112, 508.004", \
            "38.3646, 46.3338, 61.9368, 92.4988, 152.997, 273.294, 514.206", \
            "49.1694, 57.5412, 73.133, 103.662, 164.077, 283.867, 523.079", \
            "57.0821, 66.2201, 82.3501, 113.332, 173.931, 293.273, 530.914", \
            "65.5878, 75.9957, 93.3512, 125.405, 186.672, 305.95, 542.304", \
            "76.3961, 88.9211, 108.726, 143.026, 205.976, 326.121, 562.013", \
            "87.8222, 102.909, 126.037, 163.59, 229.302, 351.637, 588.765"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6732, 28.6421, 40.6012, 64.1394, 110.977, 203.941, 390.333", \
            "24.5335, 30.4878, 42.4685, 66.0893, 112.912, 205.815, 392.623", \
            "28.3509, 34.2666, 46.2985, 70.029, 116.831, 209.663, 396.501", \
            "35.6656, 41.5349, 53.5047, 77.2252, 124.093, 216.985, 403.168", \
            "48.7314, 54.9247, 67.0028, 90.7987, 137.671, 229.963, 414.022", \
            "58.7027, 65.5262, 78.1438, 102.363, 149.407, 241.351, 424.185", \
            "70.05, 77.9361, 91.6603, 116.796, 164.351, 256.338, 438.591", \
            "85.5113, 95.2576, 111.113, 138.092, 186.891, 279.729, 462.487", \
            "102.946, 115.105, 133.847, 163.44, 214.273, 308.996, 493.706"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.4455, 54.127, 85.1193, 146.951, 270.694, 517.047, 1007.97", \
            "38.4371, 54.216, 85.3577, 147.421, 271.265, 517.683, 1010.44", \
            "38.1064, 54.0123, 85.3392, 147.504, 271.189, 516.927, 1008.92", \
            "39.1248, 54.6729, 85.6417, 147.328, 270.724, 516.711, 1008.94", \
            "44.7809, 59.1682, 88.6601, 148.213, 269.201, 514.267, 1008.56", \
            "51.3279, 65.0955, 93.5505, 151.36, 269.937, 512.84, 1006.42", \
            "60.4629, 73.8766, 101.44, 157.575, 273.608, 513.483, 1004.25", \
            "74.8529, 88.1715, 114.962, 169.507, 282.959, 519.025, 1004.66", \
            "92.6254, 106.103, 132.492, 186.147, 298.032, 531.133, 1011.36"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7441, 40.0631, 62.5106, 107.32, 197.165, 376.324, 733.392", \
            "28.7516, 40.1653, 62.6799, 107.505, 197.006, 375.778, 734.812", \
            "28.524, 40.0597, 62.6933, 107.541, 196.772, 375.048, 733.968", \
            "29.3, 40.5289, 62.9675, 107.658, 196.882, 375.213, 732.52", \
            "33.8563, 44.06, 65.397, 108.647, 196.182, 373.26, 729.628", \
            "39.2533, 48.8336, 69.1559, 110.882, 196.43, 371.613, 726.829", \
            "46.9102, 56.0995, 75.4369, 115.542, 198.908, 371.617, 724.574", \
            "59.2901, 68.3797, 86.8732, 125.379, 206.49, 376.172, 725.321", \
            "75.1221, 84.4641, 102.635, 140.27, 220.025, 387.474, 732.751"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.485, 28.9127, 33.3053, 40.048, 48.5994, 59.8974, 78.6508, 138.933, 260.371, 501.938", \
            "26.6175, 30.0633, 34.4874, 41.2889, 49.9224, 61.3281, 80.2395, 140.8, 262.276, 503.757", \
            "29.0906, 32.5876, 37.0881, 44, 52.7521, 64.2837, 83.3446, 144.018, 265.046, 505.658", \
            "34.6399, 38.269, 42.8339, 49.7202, 58.3722, 69.778, 88.7034, 149.245, 270.304, 511.279", \
            "39.656, 43.4879, 48.1169, 54.9338, 63.4345, 74.6725, 93.428, 153.768, 274.813, 516.295", \
            "45.7109, 49.9074, 54.7214, 61.5864, 70.0432, 81.2197, 99.9169, 160.105, 280.936, 522.616", \
            "53.8194, 58.7034, 64.0496, 71.4042, 80.2457, 91.74, 110.697, 170.88, 291.223, 532.617", \
            "62.1741, 67.9786, 74.2867, 82.7965, 92.7125, 105.136, 124.846, 185.338, 305.165, 546.031", \
            "70.9587, 77.9265, 85.6391, 95.9957, 107.715, 121.755, 142.847, 204.25, 323.908, 564.545", \
            "82.5387, 91.2301, 101.09, 114.339, 128.925, 145.614, 169.245, 233.237, 353.994, 595.738"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8654, 23.5447, 26.9844, 32.252, 38.9052, 47.6717, 62.2123, 108.936, 202.953, 390.498", \
            "22.303, 25.0238, 28.4965, 33.7969, 40.492, 49.3221, 63.9691, 110.934, 205.119, 392.518", \
            "25.4946, 28.2365, 31.725, 37.0457, 43.7826, 52.6849, 67.4404, 114.441, 208.282, 395.624", \
            "32.0921, 34.892, 38.407, 43.6995, 50.3798, 59.2382, 73.9821, 121.033, 215.048, 403.312", \
            "37.9486, 40.8966, 44.4783, 49.7562, 56.3726, 65.1665, 79.8645, 126.912, 220.906, 409.062", \
            "45.1793, 48.4234, 52.1845, 57.5581, 64.2044, 73.0145, 87.7359, 134.775, 228.47, 415.83", \
            "55.3181, 59.1367, 63.3772, 69.2251, 76.2599, 85.3909, 100.369, 147.451, 240.6, 426.744", \
            "66.466, 71.0583, 76.1534, 83.0518, 91.0651, 101.03, 116.652, 163.964, 256.682, 442.122", \
            "79.0445, 84.6349, 90.9998, 99.5964, 109.269, 120.704, 137.525, 185.544, 278.293, 464.117", \
            "96.8377, 103.995, 112.381, 123.731, 136.128, 150.049, 169.171, 219.398, 313.519, 502.03"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.6964, 45.6491, 54.4759, 67.9982, 85.1856, 107.993, 146.074, 269.47, 519.487, 1015.71", \
            "38.5622, 45.45, 54.2663, 67.846, 85.1615, 108.165, 146.545, 270.402, 520.06, 1015.77", \
            "38.6668, 45.3673, 54.1284, 67.7711, 85.2427, 108.468, 147.162, 271.415, 520.176, 1013.5", \
            "41.143, 47.3055, 55.6184, 68.7955, 85.8368, 108.631, 146.831, 270.485, 519.395, 1014.94", \
            "44.9192, 50.6922, 58.5322, 71.0579, 87.3915, 109.424, 146.688, 268.862, 517.584, 1016.5", \
            "50.6166, 56.0733, 63.4081, 75.1536, 90.603, 111.668, 147.721, 267.724, 515.346, 1017.03", \
            "59.8543, 65.1539, 72.058, 83.0077, 97.4616, 117.361, 151.857, 268.658, 513.421, 1015.71", \
            "71.5366, 77.0089, 83.8678, 94.4215, 108.141, 127.016, 160.001, 273.307, 513.755, 1013.1", \
            "86.7613, 92.7878, 100.011, 110.552, 123.737, 141.667, 173.177, 282.815, 517.836, 1011.1", \
            "111.65, 118.801, 126.799, 137.591, 150.301, 167.23, 197.103, 302.433, 530.495, 1013.98"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.4635, 32.4673, 38.8809, 48.7453, 61.2734, 77.8583, 105.511, 195.198, 377.035, 738.037", \
            "27.3099, 32.2941, 38.7002, 48.5763, 61.157, 77.8528, 105.718, 195.86, 377.703, 738.66", \
            "27.3801, 32.2479, 38.6055, 48.4694, 61.0769, 77.8495, 105.876, 196.239, 377.264, 736.605", \
            "29.3266, 33.8045, 39.8404, 49.3134, 61.4902, 77.7993, 105.301, 195.099, 376.33, 737.477", \
            "32.5156, 36.7072, 42.3797, 51.3123, 62.8726, 78.5186, 105.239, 193.893, 374.897, 737.782", \
            "37.4563, 41.4248, 46.6999, 54.9819, 65.7909, 80.6314, 106.387, 193.353, 373.186, 736.768", \
            "45.5545, 49.4417, 54.3993, 62.0428, 72.0258, 85.9064, 110.413, 194.77, 371.867, 734.371", \
            "55.8285, 59.8965, 64.8951, 72.2776, 81.6594, 94.665, 117.878, 199.216, 372.527, 732.127", \
            "69.2667, 73.8195, 79.2293, 86.6896, 95.601, 107.721, 129.555, 207.569, 376.417, 731.727", \
            "91.4765, 96.9763, 103.14, 110.862, 119.251, 130.287, 150.412, 224.371, 387.823, 737.238"\
          );
        }
      }
    }
  }
}
