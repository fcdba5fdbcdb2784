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
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_11x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      fall_capacitance : 0.48216;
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
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "52.8003, 62.9316, 82.6256, 121.388, 198.853, 354.352, 668.263", \
            "54.6688, 64.9739, 84.8074, 123.902, 201.92, 357.834, 671.671", \
            "59.2175, 69.7244, 89.5719, 128.706, 206.578, 361.768, 674.283", \
            "68.4764, 79.1112, 99.0098, 138.128, 215.697, 369.956, 680.857", \
            "87.499, 98.2617, 118.402, 158.036, 236.091, 389.966, 700.025", \
            "124.9, 135.724, 155.94, 196.547, 275.905, 429.643, 739.292", \
            "193.58, 204.081, 223.206, 263.719, 343.994, 498.265, 809.739"\
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.6191, 70.2726, 84.7686, 112.817, 168.205, 278.223, 500.006", \
            "64.411, 72.2785, 86.8199, 114.863, 170.299, 280.321, 501.677", \
            "68.844, 77.0702, 91.6642, 119.605, 174.742, 284.164, 504.416", \
            "77.6214, 86.1337, 100.944, 128.964, 183.957, 293.068, 512.688", \
            "95.9581, 104.599, 119.758, 148.351, 203.818, 312.836, 531.814", \
            "133.588, 142.172, 157.39, 186.886, 243.545, 352.422, 570.072", \
            "206.426, 214.581, 228.287, 257.248, 314.642, 423.938, 642.371"\
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.5774, 48.769, 85.327, 158.733, 307.079, 604.659, 1198.54", \
            "30.4139, 48.7, 85.2597, 158.679, 307.125, 604.196, 1196.71", \
            "30.2373, 48.6884, 85.2514, 158.694, 307.021, 602.82, 1193.44", \
            "29.9252, 48.4175, 84.982, 158.563, 306.865, 601.384, 1190.94", \
            "29.6455, 47.9978, 84.4862, 158.211, 306.683, 600.676, 1191.82", \
            "30.0641, 48.2037, 84.4842, 158.083, 306.541, 600.513, 1195.16", \
            "32.115, 50.0814, 86.0926, 159.221, 307.12, 601.154, 1199.73"\
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.7317, 40.0829, 64.6714, 113.802, 213.998, 416.311, 819.007", \
            "27.5805, 39.8858, 64.3235, 113.297, 213.328, 414.898, 815.827", \
            "27.4768, 39.9052, 64.3518, 113.394, 213.317, 413.913, 813.348", \
            "27.1409, 39.634, 64.1903, 113.468, 213.416, 413.353, 812.815", \
            "26.6277, 39.0451, 63.6795, 113.083, 212.986, 412.79, 814.33", \
            "26.8078, 39.1292, 63.7306, 112.973, 212.584, 412.138, 815.711", \
            "29.1055, 41.3956, 65.9359, 114.929, 214.065, 413.008, 817.332"\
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
      capacitance : 0.541648;
      rise_capacitance : 0.541648;
      fall_capacitance : 0.541184;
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
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.9507, 25.0637, 30.0568, 49.3607, 68.4186, 87.5795, 165.282, 321.393, 631.089", \
            "21.5358, 26.8143, 31.9666, 51.4509, 70.4435, 89.5535, 167.385, 323.509, 628.78", \
            "25.9745, 31.3292, 36.6022, 56.3804, 75.5026, 94.6779, 172.712, 329.488, 634.724", \
            "35.3243, 40.3672, 45.4992, 65.3641, 84.8083, 104.255, 182.72, 340.056, 647.902", \
            "44.9185, 49.7524, 54.723, 74.553, 94.2636, 113.933, 192.529, 349.679, 658.778", \
            "54.4005, 59.2078, 64.1125, 84.0261, 103.985, 123.82, 202.304, 358.89, 668.356", \
            "72.6653, 77.8049, 82.833, 103.303, 123.71, 143.708, 221.504, 376.878, 686.667", \
            "89.9665, 95.7723, 101.158, 122.509, 143.301, 163.311, 240.183, 394.842, 705.47", \
            "122.143, 129.837, 136.308, 159.811, 181.271, 201.2, 276.63, 431.462, 745.329", \
            "151.722, 161.668, 169.453, 195.292, 217.408, 237.38, 312.445, 468.807, 786.995"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.8682, 18.4471, 21.9572, 35.8436, 49.7357, 63.6078, 118.798, 228.228, 447.888", \
            "16.736, 20.4327, 24.0222, 37.7947, 51.4255, 65.1368, 120.35, 229.781, 446.446", \
            "21.2874, 25.0142, 28.6587, 42.4849, 56.0905, 69.8128, 125.412, 235.558, 451.895", \
            "30.687, 34.2482, 37.8271, 51.697, 65.4418, 79.2954, 135.181, 245.785, 464.053", \
            "40.1189, 43.6283, 47.1616, 61.0909, 74.9631, 88.884, 144.63, 255.213, 474.91", \
            "49.3104, 52.8988, 56.4536, 70.5603, 84.5998, 98.5909, 154.132, 264.519, 484.858", \
            "66.8276, 70.8592, 74.639, 89.4528, 103.927, 118.062, 173.162, 283.134, 503.921", \
            "83.2858, 88.0393, 92.2403, 108.094, 123.066, 137.329, 191.996, 301.821, 523.047", \
            "113.718, 120.428, 125.833, 144.268, 160.296, 174.823, 228.991, 339.372, 562.298", \
            "141.697, 150.685, 157.518, 178.81, 195.931, 210.829, 265.2, 376.851, 602.234"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9846, 35.5284, 44.8485, 81.5019, 118.141, 155.035, 303.819, 599.84, 1187.94", \
            "24.9783, 34.7116, 44.1559, 80.8401, 117.306, 154.068, 302.972, 599.057, 1178.98", \
            "24.8688, 34.8544, 44.4553, 81.2858, 117.679, 154.286, 302.639, 599.971, 1181.2", \
            "25.305, 34.9808, 44.325, 80.6184, 117.009, 153.795, 302.634, 601.261, 1186.85", \
            "26.6314, 35.93, 44.9124, 80.2767, 116.473, 153.473, 303.83, 603.4, 1189.07", \
            "28.3706, 37.4298, 46.1656, 80.6567, 116.428, 153.369, 304.587, 604.49, 1189.19", \
            "32.8503, 41.6887, 50.1315, 83.0705, 117.541, 153.623, 303.788, 603.171, 1187.98", \
            "38.512, 47.2771, 55.4726, 86.9234, 119.895, 154.7, 301.833, 599.988, 1187.31", \
            "51.7105, 60.5586, 68.2819, 97.0226, 127.362, 159.836, 300.594, 595.831, 1188.89", \
            "65.4274, 74.6183, 82.0562, 108.811, 137.34, 168.246, 304.54, 597.209, 1193.83"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.4983, 23.971, 30.3531, 55.5566, 80.6884, 105.873, 206.595, 406.192, 807.829", \
            "16.7925, 23.4516, 29.9536, 55.0677, 79.8684, 104.828, 205.615, 405.184, 801.91", \
            "16.5989, 23.3873, 29.9887, 55.2144, 80.0101, 104.94, 205.776, 406.08, 801.564", \
            "17.4016, 23.7078, 29.9838, 54.6322, 79.3605, 104.372, 205.504, 406.838, 804.8", \
            "19.4128, 25.1818, 31.0033, 54.6658, 79.1144, 104.143, 205.823, 407.968, 807.755", \
            "21.7866, 27.1945, 32.6858, 55.5167, 79.6043, 104.489, 206.102, 408.358, 808.968", \
            "26.8928, 31.9935, 37.1522, 58.8661, 82.0779, 106.207, 205.622, 406.56, 808.185", \
            "32.3143, 37.4052, 42.4456, 63.4059, 85.6775, 108.785, 204.773, 403.615, 806.163", \
            "43.6491, 49.0813, 54.1016, 73.9665, 94.5898, 115.858, 205.674, 400.619, 804.05", \
            "55.097, 61.0694, 66.1929, 85.2997, 104.739, 124.781, 210.831, 403.047, 806.142"\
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
      capacitance : 0.425234;
      rise_capacitance : 0.425234;
      fall_capacitance : 0.405038;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.454636;
      rise_capacitance : 0.454636;
      fall_capacitance : 0.454337;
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
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.4786, 25.2543, 29.0325, 43.7078, 58.1786, 72.651, 130.631, 246.776, 480.81", \
            "23.7049, 27.3711, 31.1352, 46.029, 60.6311, 75.1298, 133.171, 249.926, 484.523", \
            "28.5966, 32.1007, 35.8146, 50.863, 65.5943, 80.1361, 138.221, 254.902, 488.204", \
            "38.0702, 41.3998, 45.0581, 60.0701, 74.8599, 89.5458, 148.498, 265.835, 497.258", \
            "57.0568, 60.3725, 63.9595, 78.6551, 93.3303, 108.075, 167.831, 286.005, 516.915", \
            "75.47, 79.1467, 82.8873, 97.6983, 112.374, 127.127, 186.786, 304.52, 535.222", \
            "93.0238, 97.2972, 101.377, 116.695, 131.493, 146.264, 205.574, 322.578, 553.198", \
            "125.765, 131.583, 136.645, 153.635, 168.871, 183.724, 242.448, 358.688, 590.443", \
            "155.939, 163.467, 169.667, 188.726, 204.574, 219.609, 278.254, 394.968, 629.564"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6825, 23.2341, 26.7927, 40.7193, 54.5163, 68.359, 123.903, 235.296, 460.63", \
            "22.0995, 25.59, 29.136, 43.1314, 56.947, 70.7697, 126.493, 238.879, 464.779", \
            "26.7702, 30.2128, 33.7676, 47.9747, 61.9554, 75.8545, 131.745, 244.316, 469.302", \
            "35.5535, 38.9592, 42.5389, 56.8573, 70.9412, 84.9651, 141.391, 254.042, 477.168", \
            "52.4867, 55.9408, 59.5419, 73.8339, 87.9196, 102.011, 158.876, 271.56, 493.528", \
            "68.7384, 72.4684, 76.2218, 90.7743, 104.999, 119.202, 176.197, 288.618, 510.312", \
            "84.3195, 88.4596, 92.4609, 107.521, 122.002, 136.363, 193.44, 305.587, 527.244", \
            "113.624, 118.796, 123.45, 139.933, 155.074, 169.793, 227.1, 339.105, 561.283", \
            "140.701, 147.078, 152.506, 170.656, 186.528, 201.616, 259.344, 371.82, 595.362"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3924, 33.5141, 40.5403, 68.1872, 95.7033, 123.237, 233.524, 455.197, 899.073", \
            "26.1845, 33.2839, 40.2858, 68.0562, 95.7509, 123.414, 234.116, 456.49, 900.15", \
            "26.3676, 33.4608, 40.432, 68.1903, 95.9864, 123.787, 234.921, 456.283, 894.853", \
            "26.8673, 33.6838, 40.4221, 67.6719, 95.5259, 123.701, 236.647, 458.73, 895.782", \
            "29.3663, 35.5092, 41.612, 67.0396, 93.9423, 121.641, 234.349, 458.516, 904.7", \
            "33.4572, 39.2659, 44.9397, 68.7217, 94.2552, 120.73, 230.054, 452.977, 904.94", \
            "38.496, 44.27, 49.7031, 72.2045, 96.5469, 121.874, 227.667, 448.031, 901.869", \
            "49.8009, 56.0843, 61.4602, 82.3232, 105.015, 128.759, 229.529, 445.007, 897.801", \
            "61.5089, 68.6687, 74.3494, 94.5653, 116.339, 139.246, 237.361, 449.676, 900.082"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.2192, 28.6311, 34.926, 59.6817, 84.3746, 109.129, 208.1, 406.298, 805.634", \
            "22.2016, 28.5661, 34.8106, 59.5318, 84.2246, 108.989, 208.354, 407.644, 807.353", \
            "22.1096, 28.5122, 34.7769, 59.647, 84.463, 109.3, 208.826, 407.707, 805.08", \
            "22.3851, 28.7337, 34.9028, 59.4853, 84.3088, 109.304, 209.47, 408.134, 804.42", \
            "24.4105, 30.4327, 36.1597, 59.3756, 83.5544, 108.259, 208.218, 407.519, 807.495", \
            "27.1277, 33.0233, 38.4914, 60.6694, 84.0942, 108.179, 206.569, 405.322, 807.374", \
            "30.2118, 36.2103, 41.6136, 63.1376, 85.9401, 109.431, 206.088, 403.593, 805.723", \
            "37.0158, 43.6093, 49.2299, 70.1925, 92.1705, 114.806, 208.76, 403.479, 803.258", \
            "44.1884, 51.5575, 57.6091, 78.669, 100.244, 122.424, 214.771, 407.319, 804.27"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8802, 24.4858, 28.1921, 43.2369, 58.0608, 72.6206, 130.14, 247.781, 492.63", \
            "22.6199, 26.1864, 29.8839, 44.9272, 59.6697, 74.158, 131.731, 249.067, 490.413", \
            "27.2607, 30.9659, 34.7875, 50.022, 64.8177, 79.3432, 137.174, 254.481, 492.854", \
            "36.9192, 40.6332, 44.4158, 59.4254, 74.1472, 88.6586, 146.573, 264.23, 501.818", \
            "55.4305, 59.2637, 63.0805, 77.9318, 92.56, 107.036, 164.719, 281.982, 518.606", \
            "64.3194, 68.3161, 72.263, 87.406, 102.118, 116.58, 173.949, 290.708, 526.363", \
            "73.0068, 77.2026, 81.3152, 96.8892, 111.75, 126.215, 183.266, 299.554, 534.246", \
            "89.8529, 94.5103, 99.0023, 115.634, 130.928, 145.479, 202.087, 317.794, 551.063", \
            "121.68, 127.418, 132.732, 151.66, 168.116, 183.142, 239.955, 356.117, 588.948", \
            "151.253, 158.198, 164.373, 185.583, 203.337, 219.123, 277.433, 395.547, 630.189"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2569, 23.6312, 27.1567, 41.6107, 55.8295, 69.731, 124.593, 237.754, 471.737", \
            "21.8668, 25.191, 28.7012, 43.114, 57.2053, 71.0042, 125.898, 238.576, 469.371", \
            "26.3111, 29.742, 33.3359, 47.8608, 62.0223, 75.9158, 131.342, 244.277, 473.64", \
            "35.4541, 38.9532, 42.5251, 56.7655, 70.8002, 84.6429, 140.08, 253.505, 483.527", \
            "52.7327, 56.5208, 60.2307, 74.4147, 88.3587, 102.164, 157.324, 270.153, 498.905", \
            "60.9364, 64.9534, 68.8385, 83.3853, 97.4301, 111.225, 166.069, 278.379, 505.86", \
            "68.8989, 73.1687, 77.26, 92.3199, 106.536, 120.333, 174.845, 286.721, 513.041", \
            "84.2082, 89.0235, 93.5676, 109.876, 124.584, 138.459, 192.465, 303.884, 528.576", \
            "112.804, 118.817, 124.318, 143.342, 159.361, 173.701, 227.745, 339.758, 563.725", \
            "139.155, 146.462, 152.94, 174.627, 192.086, 207.196, 262.591, 376.451, 601.797"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6625, 31.5979, 38.5224, 66.3345, 94.2506, 122.065, 232.407, 457.368, 925.81", \
            "24.2021, 30.9547, 37.7476, 65.2187, 92.7526, 120.247, 230.259, 453.422, 912.053", \
            "24.4545, 31.3201, 38.2403, 65.9211, 93.4483, 120.953, 231.466, 453.902, 904.835", \
            "25.3086, 32.0148, 38.8563, 66.5373, 94.1286, 121.673, 232.136, 453.985, 903.671", \
            "27.427, 33.4598, 39.8398, 66.6435, 93.8281, 121.079, 230.694, 452.069, 904.263", \
            "29.1945, 34.9882, 41.1535, 67.2166, 93.8576, 120.722, 229.509, 450.5, 903.295", \
            "31.3876, 37.0081, 42.9799, 68.2306, 94.2305, 120.638, 228.484, 448.929, 901.727", \
            "36.5793, 41.9955, 47.6488, 71.356, 96.0954, 121.609, 227.625, 446.691, 898.235", \
            "48.1848, 53.5366, 58.8171, 80.404, 103.405, 127.724, 231.234, 447.627, 894.704", \
            "59.9299, 65.4877, 70.6776, 91.3674, 113.664, 137.524, 239.954, 454.668, 897.456"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6073, 28.7912, 35.0228, 60.159, 85.3185, 110.301, 209.042, 410.18, 826.961", \
            "22.1811, 28.1691, 34.3069, 59.3051, 84.223, 108.973, 207.553, 407.535, 817.314", \
            "22.4316, 28.4604, 34.7109, 59.9149, 84.8395, 109.618, 208.863, 409.202, 815.407", \
            "23.5723, 29.2923, 35.3549, 60.2529, 85.015, 109.658, 208.695, 409.757, 818.236", \
            "26.4753, 31.5536, 37.1384, 61.0544, 85.217, 109.304, 206.478, 406.172, 816.427", \
            "28.3106, 33.2237, 38.6652, 62.0667, 85.7832, 109.482, 205.454, 403.944, 813.758", \
            "30.4207, 35.2366, 40.5698, 63.4469, 86.6737, 109.96, 204.74, 402.022, 811.072", \
            "35.2273, 39.972, 45.1511, 67.0509, 89.3371, 111.858, 204.527, 399.623, 806.689", \
            "45.8506, 50.7029, 55.7331, 76.2573, 97.2161, 118.704, 208.614, 400.537, 803.291", \
            "56.6447, 61.7629, 66.7971, 86.6898, 107.035, 128.071, 216.773, 406.893, 805.911"\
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
      capacitance : 0.945104;
      rise_capacitance : 0.945104;
      fall_capacitance : 0.893473;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.783375;
      rise_capacitance : 0.783375;
      fall_capacitance : 0.734273;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512982;
      rise_capacitance : 0.512982;
      fall_capacitance : 0.512693;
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
        cell_rise (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.5039, 54.0741, 76.0142, 118.596, 203.766, 375.799, 720.639", \
            "45.1867, 55.8976, 77.6, 120.017, 205.42, 377.502, 721.12", \
            "48.9531, 59.8698, 81.8942, 124.732, 210.736, 383.228, 726.968", \
            "56.4761, 67.3297, 90.1042, 133.719, 220.115, 392.338, 735.776", \
            "64.3444, 75.0415, 98.1393, 142.13, 228.429, 399.748, 741.978", \
            "72.5607, 83.1432, 106.364, 150.514, 236.506, 406.836, 747.866", \
            "80.9654, 91.5045, 114.792, 159.012, 244.615, 414.056, 754.229", \
            "89.4141, 99.9887, 123.355, 167.625, 252.829, 421.545, 761.268", \
            "106.119, 116.97, 140.617, 185.044, 269.591, 437.429, 777.326", \
            "137.927, 149.893, 174.606, 219.827, 304.113, 472.301, 815.25", \
            "167.371, 180.886, 207.133, 253.743, 339.17, 509.707, 857.384"\
          );
        }
        cell_fall (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.5285, 36.6664, 51.3062, 79.4466, 135.372, 248.581, 477.056", \
            "31.4272, 38.6691, 53.2333, 81.4338, 137.71, 251.202, 479.932", \
            "35.5735, 42.8357, 57.5173, 86.0142, 142.804, 256.981, 487.267", \
            "43.8887, 51.0284, 66.0414, 94.9426, 151.752, 265.636, 496.111", \
            "52.3478, 59.5061, 74.7312, 103.851, 160.382, 273.314, 502.553", \
            "60.9723, 68.2141, 83.5642, 112.805, 169.052, 281.119, 509.188", \
            "69.6151, 76.9805, 92.4328, 121.778, 177.785, 289.213, 516.564", \
            "78.1567, 85.6872, 101.265, 130.738, 186.559, 297.555, 524.595", \
            "94.7287, 102.708, 118.674, 148.534, 204.147, 314.738, 541.895", \
            "125.643, 134.891, 152.151, 183.263, 239.142, 350.146, 578.838", \
            "154.015, 164.845, 183.81, 216.561, 273.509, 385.979, 616.957"\
          );
        }
        rise_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.1097, 62.9455, 101.801, 178.271, 331.799, 643.547, 1267.9", \
            "44.1632, 62.7528, 101.089, 176.954, 329.895, 640.855, 1264.12", \
            "44.2548, 62.9628, 101.418, 177.376, 330.791, 642.458, 1266.58", \
            "44.1157, 63.1704, 102.188, 179.34, 334.149, 644.636, 1265.43", \
            "43.7673, 62.6399, 101.428, 178.997, 334.327, 643.161, 1261", \
            "43.864, 62.3232, 100.438, 177.445, 332.306, 640.008, 1256.75", \
            "44.6208, 62.6485, 99.9663, 175.954, 329.794, 636.611, 1253.17", \
            "45.9481, 63.6047, 100.164, 175.053, 327.711, 633.721, 1250.41", \
            "49.726, 66.8788, 102.251, 175.299, 325.858, 630.486, 1247.75", \
            "59.1819, 76.1079, 110.426, 181.748, 330.249, 633.637, 1252.35", \
            "69.2024, 86.5261, 120.968, 192.38, 341.048, 645.079, 1265.42"\
          );
        }
        fall_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.604, 41.1643, 66.5921, 116.205, 215.716, 418.535, 827.189", \
            "28.5871, 40.9669, 66.0997, 115.481, 215.025, 417.785, 825.825", \
            "28.5557, 40.8646, 66.0832, 115.693, 216.036, 420.037, 829.463", \
            "28.4772, 40.689, 66.2452, 116.64, 217.462, 420.282, 828.188", \
            "28.4823, 40.5406, 66.047, 116.637, 217.006, 417.776, 824.243", \
            "28.9858, 40.861, 66.0399, 116.176, 215.584, 414.743, 820.922", \
            "30.0726, 41.766, 66.4922, 115.868, 214.113, 411.999, 818.417", \
            "31.6169, 43.1559, 67.4163, 115.98, 213.067, 409.862, 816.612", \
            "35.5429, 46.8886, 70.3732, 117.579, 212.745, 407.745, 814.844", \
            "44.6567, 56.0573, 78.8259, 124.773, 218.128, 411.201, 817.814", \
            "53.9841, 65.8458, 88.7411, 134.806, 228.348, 421.455, 827.274"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "37.9649, 48.5337, 69.8475, 111.989, 196.709, 367.098, 710.187", \
            "39.689, 50.2832, 71.6656, 114.017, 198.999, 369.467, 711.481", \
            "44.2838, 54.8872, 76.3918, 118.915, 204.12, 375.042, 717.116", \
            "52.9964, 63.3691, 85.0525, 127.821, 212.957, 383.438, 724.748", \
            "70.1019, 80.2406, 102.019, 145.37, 230.711, 400.986, 744.194", \
            "87.1625, 97.469, 119.148, 162.653, 248.151, 418.755, 764.305", \
            "103.88, 114.718, 136.39, 179.825, 265.351, 436.289, 783.234", \
            "135.716, 148.377, 170.544, 213.712, 299.209, 470.672, 818.543", \
            "165.18, 180.182, 203.342, 246.468, 332.132, 504.261, 852.481"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.9449, 33.8425, 47.9351, 75.3953, 131.493, 245.204, 471.826", \
            "28.971, 35.7355, 49.7788, 77.5856, 133.944, 247.607, 474.564", \
            "33.7312, 40.4846, 54.6349, 82.7478, 139.151, 252.589, 480.09", \
            "42.9198, 49.5961, 63.938, 92.2024, 148.386, 261.479, 489.137", \
            "60.5264, 67.2546, 81.8512, 110.56, 166.922, 280.218, 508.908", \
            "77.5355, 84.6277, 99.416, 128.346, 184.939, 298.785, 528.489", \
            "93.9556, 101.655, 116.672, 145.649, 202.354, 316.699, 547.052", \
            "125.016, 134.405, 150.05, 178.945, 235.74, 350.865, 581.812", \
            "153.837, 165.252, 181.722, 210.589, 267.513, 383.316, 614.643"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.6932, 63.8337, 102.066, 178.367, 331.489, 638.465, 1257.3", \
            "44.0116, 63.231, 101.459, 177.834, 331.037, 638.133, 1255.94", \
            "43.7641, 63.2283, 101.421, 177.621, 330.951, 638.794, 1257.2", \
            "43.4234, 62.8049, 101.11, 177.542, 330.624, 636.724, 1253.02", \
            "44.3861, 62.775, 100.596, 177.559, 331.322, 637.429, 1258.29", \
            "46.7504, 64.1881, 101.034, 177.302, 330.736, 637.497, 1264.05", \
            "49.7984, 66.5857, 102.59, 177.811, 330.097, 636.608, 1266.65", \
            "56.7648, 72.9473, 107.957, 181.438, 331.063, 635.512, 1267.29", \
            "64.0629, 80.1789, 114.882, 187.385, 334.993, 637.082, 1267.34"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.0609, 41.7374, 66.5296, 115.776, 215.58, 416.349, 819.055", \
            "28.7096, 41.3114, 65.9955, 115.49, 215.429, 416.269, 820.963", \
            "28.4202, 41.1313, 65.8423, 115.224, 214.704, 415.369, 821.096", \
            "28.3028, 40.9454, 65.8233, 115.401, 214.646, 414.708, 819.767", \
            "29.7826, 41.7622, 66.0825, 115.828, 215.491, 415.626, 823.486", \
            "32.1567, 43.5983, 67.137, 116.128, 215.03, 414.686, 825.241", \
            "35.042, 46.2624, 69.2841, 117.336, 214.794, 413.291, 825.144", \
            "41.7129, 53.1011, 75.7943, 122.311, 216.802, 412.429, 824.165", \
            "48.8753, 60.7884, 83.6583, 129.293, 221.696, 414.95, 825.35"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "35.7825, 40.772, 46.0992, 68.125, 111.84, 198.143, 368.956, 709.557", \
            "37.0074, 42.5565, 48.2192, 70.4576, 113.839, 199.675, 370.923, 715.305", \
            "40.7886, 46.3512, 52.0241, 74.2936, 117.502, 202.488, 372.191, 716.233", \
            "49.1214, 54.4257, 59.9616, 82.2467, 125.681, 210.839, 379.967, 721.607", \
            "57.6225, 62.9318, 68.4899, 90.8335, 134.305, 220.005, 390.204, 731.962", \
            "65.9958, 71.4279, 77.079, 99.5101, 142.936, 229.052, 400.267, 742.577", \
            "82.4983, 88.3598, 94.2784, 116.944, 160.252, 246.735, 418.867, 761.241", \
            "98.7626, 105.218, 111.452, 134.427, 177.673, 264.251, 436.558, 778.345", \
            "130.031, 137.98, 144.949, 168.808, 212.293, 299.271, 472.191, 813.949", \
            "158.938, 168.601, 176.451, 201.595, 245.896, 333.963, 508.674, 852.644"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.3243, 27.6395, 31.1809, 45.9486, 75.1943, 132.347, 245.246, 471.547", \
            "26.0962, 29.7771, 33.5259, 48.346, 77.2249, 133.653, 246.12, 474.206", \
            "30.3702, 34.0374, 37.7777, 52.6181, 81.4701, 137.539, 249.167, 476.949", \
            "39.0348, 42.5211, 46.1864, 61.0615, 89.9978, 146.351, 257.968, 483.73", \
            "47.7494, 51.3166, 55.0453, 69.9595, 98.7541, 155.408, 267.93, 493.777", \
            "56.3688, 60.1371, 63.9762, 78.9249, 107.551, 164.451, 277.863, 504.251", \
            "73.1673, 77.5052, 81.6337, 96.7479, 125.167, 182.44, 296.907, 523.409", \
            "89.3515, 94.3883, 98.8751, 114.348, 142.758, 200.355, 315.297, 541.148", \
            "119.833, 126.485, 131.841, 148.528, 177.423, 235.824, 351.598, 576.699", \
            "147.883, 156.291, 162.641, 180.965, 210.882, 270.428, 387.588, 613.58"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.4269, 52.7277, 62.304, 101.338, 179.452, 335.012, 644.415, 1260.23", \
            "43.0946, 52.7339, 62.497, 101.48, 179.09, 334.049, 644.606, 1267.64", \
            "43.2434, 52.8269, 62.4797, 100.984, 177.673, 330.9, 639.65, 1263.28", \
            "43.4911, 52.803, 62.3351, 100.723, 177.224, 330.4, 637.356, 1254.46", \
            "43.9773, 52.9213, 62.3164, 100.653, 177.33, 331.53, 639.456, 1256.27", \
            "44.9589, 53.4729, 62.6719, 100.812, 177.529, 332.15, 641.096, 1261.11", \
            "48.4969, 56.2924, 65.1149, 102.652, 178.841, 332.227, 640.859, 1268.06", \
            "53.5643, 60.8996, 69.4019, 106.199, 181.366, 332.277, 638.647, 1270.69", \
            "65.5336, 72.4483, 80.4737, 115.829, 188.784, 335.012, 636.334, 1272.93", \
            "77.6043, 84.4727, 92.2826, 126.709, 198.023, 341.225, 639.172, 1277.57"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "30.0912, 36.0115, 42.1917, 67.6545, 118.756, 220.51, 422.129, 823.102", \
            "29.8142, 36.0209, 42.3289, 67.6719, 118.309, 219.089, 420.327, 826.055", \
            "29.8941, 36.0762, 42.2925, 67.3016, 117.473, 217.281, 417.401, 824.046", \
            "30.1314, 36.1057, 42.2216, 66.976, 116.734, 216.978, 417.052, 818.475", \
            "31.0823, 36.8455, 42.8714, 67.2951, 116.473, 217.261, 418.62, 819.109", \
            "32.6399, 38.168, 44.0608, 68.0559, 116.551, 217.187, 419.484, 821.91", \
            "36.9433, 42.0862, 47.7305, 70.9283, 118.028, 216.747, 418.575, 825.747", \
            "42.2273, 47.1389, 52.5851, 75.1372, 120.995, 217.128, 416.746, 826.98", \
            "53.7949, 58.5566, 63.7403, 85.3802, 129.438, 221.358, 416.248, 828.761", \
            "65.1763, 70.0262, 75.1261, 96.3031, 139.357, 228.868, 420.676, 833.578"\
          );
        }
      }
    }
  }
}
