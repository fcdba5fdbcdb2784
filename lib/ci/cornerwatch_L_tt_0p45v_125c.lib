/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_125c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
  }
  cell (BUFx2_ASAP7_75t_L) {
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
      capacitance : 0.51842;
      rise_capacitance : 0.518405;
      fall_capacitance : 0.51842;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.694, 31.2489, 41.3771, 60.7392, 98.8245, 175.043, 327.087", \
            "27.1659, 32.8046, 42.9208, 62.2123, 100.308, 176.759, 329.087", \
            "30.3346, 35.945, 46.0602, 65.3955, 103.61, 180.201, 332.79", \
            "36.6659, 42.2656, 52.3908, 71.7975, 110.109, 186.673, 339.327", \
            "47.5296, 53.3312, 63.6164, 82.963, 121.156, 197.62, 350.067", \
            "56.1517, 62.1689, 72.6202, 91.9287, 130.042, 206.54, 358.787", \
            "63.3245, 69.5283, 80.1404, 99.4614, 137.56, 214.129, 366.212", \
            "75.1322, 81.6494, 92.5774, 112.013, 150.176, 226.886, 378.719", \
            "84.9474, 91.73, 102.948, 122.556, 160.852, 237.695, 389.369"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.6318, 34.5877, 42.9609, 58.0886, 87.2031, 145.015, 260.472", \
            "30.987, 36.0078, 44.3593, 59.4343, 88.5333, 146.421, 262.29", \
            "33.8982, 38.8655, 47.2651, 62.3829, 91.502, 149.231, 265.168", \
            "39.9639, 44.8816, 53.3264, 68.5372, 97.6832, 155.32, 271.25", \
            "50.749, 56.0541, 64.7033, 79.8245, 108.855, 166.502, 282.081", \
            "59.1956, 64.8531, 73.704, 88.8086, 117.848, 175.614, 290.8", \
            "66.0107, 71.872, 80.9146, 96.1294, 125.298, 183.244, 298.152", \
            "76.8851, 82.9199, 92.3347, 107.957, 137.542, 195.902, 310.545", \
            "85.7991, 91.9198, 101.672, 117.766, 147.835, 206.624, 321.242"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.2187, 28.3193, 49.2656, 91.7413, 177.13, 348.624, 690.897", \
            "18.2805, 28.3718, 49.2681, 91.7133, 177.265, 349.24, 691.789", \
            "18.2712, 28.3979, 49.3101, 91.6218, 177.175, 349.499, 692.144", \
            "18.5184, 28.577, 49.3847, 91.6587, 177.197, 349.641, 692.306", \
            "19.9756, 29.7384, 50.0673, 92.0871, 177.356, 349.516, 692.282", \
            "21.9773, 31.4065, 51.2076, 92.7727, 177.588, 349.345, 692.23", \
            "24.0819, 33.2038, 52.5151, 93.5993, 177.938, 349.285, 692.237", \
            "28.0986, 36.7195, 55.222, 95.4614, 178.963, 349.575, 692.495", \
            "31.7132, 39.9542, 57.8506, 97.4352, 180.292, 350.323, 693.081"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.6106, 23.8059, 38.2909, 67.3255, 126.04, 244.821, 483.059", \
            "16.6667, 23.8487, 38.2617, 67.2878, 126.157, 245.174, 483.701", \
            "16.6892, 23.8585, 38.3141, 67.2864, 126.112, 245.127, 483.509", \
            "16.9516, 24.0271, 38.339, 67.2798, 126.019, 245.235, 483.77", \
            "18.3161, 25.3138, 39.1709, 67.7548, 126.093, 245.191, 483.761", \
            "20.394, 27.2511, 40.6741, 68.76, 126.544, 245.186, 483.501", \
            "22.6672, 29.3241, 42.362, 70.0041, 127.262, 245.416, 483.482", \
            "27.0148, 33.2691, 45.7367, 72.7281, 129.167, 246.487, 484.125", \
            "30.859, 36.7996, 48.9044, 75.4766, 131.39, 248.115, 485.389"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_L) {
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
      capacitance : 0.595525;
      rise_capacitance : 0.595525;
      fall_capacitance : 0.595093;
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
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.0223, 12.4227, 14.832, 19.642, 24.4329, 33.9992, 43.5634, 62.6754, 81.7625, 119.844, 157.818, 310.086", \
            "11.3523, 13.8061, 16.2478, 21.0837, 25.8817, 35.4519, 45.0192, 64.126, 83.191, 121.273, 159.341, 311.968", \
            "14.3222, 16.8891, 19.3358, 24.1, 28.8389, 38.3796, 47.9755, 67.1901, 86.375, 124.677, 162.933, 315.891", \
            "19.4642, 22.5454, 25.249, 30.224, 35.0129, 44.5083, 54.0343, 73.2226, 92.4905, 130.959, 169.296, 322.334", \
            "23.2077, 27.029, 30.2839, 35.9589, 41.1061, 50.8348, 60.3583, 79.4363, 98.6182, 136.957, 175.234, 328.331", \
            "26.1047, 30.6796, 34.5535, 41.1004, 46.7706, 56.9895, 66.6758, 85.7891, 104.907, 143.092, 181.269, 334.073", \
            "28.5035, 33.7705, 38.2356, 45.6758, 51.9447, 62.8368, 72.8386, 92.1699, 111.308, 149.413, 187.49, 339.748", \
            "30.5736, 36.4579, 41.4619, 49.7626, 56.6581, 68.339, 78.7721, 98.4824, 117.734, 155.847, 193.842, 345.499", \
            "34.0517, 40.9727, 46.9027, 56.7696, 64.907, 78.3244, 89.832, 110.649, 130.358, 168.73, 206.674, 357.388", \
            "36.9358, 44.6902, 51.386, 62.6167, 71.9138, 87.0988, 99.8106, 122.016, 142.403, 181.316, 219.394, 369.719", \
            "39.43, 47.873, 55.2196, 67.6454, 77.9985, 94.8811, 108.823, 132.55, 153.755, 193.43, 231.82, 382.286", \
            "43.6983, 53.2381, 61.6554, 76.0949, 88.2768, 108.235, 124.536, 151.391, 174.443, 216.094, 255.504, 407.424"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.21537, 10.0013, 11.8111, 15.4239, 19.0225, 26.2383, 33.4794, 47.9477, 62.3877, 91.2411, 120.055, 235.224", \
            "9.74199, 11.5752, 13.407, 17.0472, 20.6673, 27.8979, 35.1273, 49.5502, 63.9403, 92.7571, 121.631, 237.228", \
            "12.8361, 14.801, 16.6473, 20.2482, 23.8533, 31.1179, 38.3909, 52.869, 67.2896, 96.1492, 125.083, 240.908", \
            "17.9305, 20.4923, 22.7094, 26.7202, 30.5033, 37.8248, 45.0269, 59.3768, 73.7612, 102.63, 131.559, 247.282", \
            "21.7562, 25.0518, 27.8643, 32.6744, 36.8874, 44.528, 51.7778, 66.0823, 80.4361, 109.306, 138.275, 254.101", \
            "24.9021, 28.8731, 32.2634, 37.9206, 42.6668, 50.8629, 58.3562, 72.8447, 87.2579, 116.142, 145.087, 260.653", \
            "27.6484, 32.2151, 36.1124, 42.5643, 47.8795, 56.7904, 64.6808, 79.5394, 94.0893, 123.017, 151.899, 266.977", \
            "30.1054, 35.204, 39.546, 46.7287, 52.6201, 62.3409, 70.731, 86.092, 100.841, 129.855, 158.678, 273.255", \
            "34.3537, 40.3818, 45.4911, 53.9847, 60.9991, 72.4509, 82.002, 98.6248, 113.931, 143.297, 172.11, 286.036", \
            "37.9121, 44.7451, 50.5283, 60.1993, 68.268, 81.4474, 92.2373, 110.324, 126.36, 156.333, 185.337, 299.236", \
            "40.9533, 48.4978, 54.8993, 65.66, 74.7107, 89.5422, 101.569, 121.216, 138.109, 168.915, 198.301, 312.731", \
            "45.9786, 54.732, 62.2431, 74.9857, 85.8108, 103.665, 118.048, 140.876, 159.696, 192.653, 223.245, 339.914"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "14.8499, 20.133, 25.4767, 36.1945, 46.9013, 68.2916, 89.6759, 132.473, 175.312, 260.855, 346.113, 687.021", \
            "14.9438, 20.0697, 25.3531, 36.051, 46.7853, 68.2393, 89.6628, 132.489, 175.328, 260.929, 346.335, 686.906", \
            "16.6996, 21.388, 26.3484, 36.6302, 47.1185, 68.297, 89.5853, 132.385, 175.39, 261.516, 347.385, 687.584", \
            "22.1801, 26.2476, 30.5697, 39.8253, 49.5659, 69.7218, 90.3641, 132.548, 175.412, 261.634, 347.617, 688.038", \
            "27.8011, 31.7854, 35.8199, 44.3912, 53.5085, 72.6578, 92.5193, 133.585, 175.72, 261.105, 346.781, 688.344", \
            "33.0911, 37.3896, 41.455, 49.7456, 58.4662, 76.8152, 95.933, 135.707, 176.814, 260.869, 345.975, 688.124", \
            "38.0219, 42.861, 47.1769, 55.5121, 64.0359, 81.7955, 100.266, 138.798, 178.833, 261.408, 345.746, 687.482", \
            "42.5988, 48.0918, 52.7999, 61.4181, 69.9004, 87.2514, 105.186, 142.62, 181.668, 262.786, 346.232, 686.692", \
            "50.782, 57.6793, 63.3786, 72.9952, 81.7207, 98.6877, 115.864, 151.596, 189.037, 267.566, 349.157, 685.612", \
            "57.9348, 66.1683, 72.912, 83.7778, 93.0098, 110.017, 126.779, 161.383, 197.669, 274.152, 354.071, 685.924", \
            "64.3569, 73.7823, 81.5012, 93.6425, 103.499, 120.816, 137.414, 171.325, 206.813, 281.756, 360.29, 687.715", \
            "75.7766, 87.1731, 96.532, 110.969, 122.122, 140.461, 157.2, 190.587, 225.221, 298.235, 374.799, 694.717"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.3322, 13.9444, 17.6222, 25.022, 32.4511, 47.35, 62.2308, 91.9154, 121.591, 180.903, 240.084, 476.481", \
            "10.4921, 13.9637, 17.597, 24.9895, 32.4355, 47.3657, 62.2815, 92.0202, 121.683, 180.995, 240.353, 477.655", \
            "12.0588, 15.151, 18.5269, 25.567, 32.7703, 47.3807, 62.1168, 91.7471, 121.463, 181.016, 240.597, 477.294", \
            "17.1619, 19.7689, 22.6407, 28.8254, 35.3481, 48.9238, 62.9236, 91.7443, 121.222, 180.84, 240.477, 476.508", \
            "22.2163, 24.9408, 27.7219, 33.4777, 39.4922, 52.1265, 65.3506, 93.08, 121.915, 180.946, 240.451, 477.283", \
            "26.7475, 29.9368, 32.9289, 38.6408, 44.3721, 56.3114, 68.8779, 95.5375, 123.578, 181.607, 240.664, 477.771", \
            "30.9725, 34.7294, 38.0604, 43.9625, 49.5886, 61.067, 73.1158, 98.8191, 126.043, 182.87, 241.229, 477.759", \
            "35.0159, 39.3384, 43.0467, 49.2724, 54.9226, 66.1335, 77.7948, 102.681, 129.13, 184.697, 242.211, 477.471", \
            "42.6576, 48.0159, 52.4774, 59.5429, 65.4927, 76.6005, 87.8082, 111.467, 136.576, 189.753, 245.483, 477.123", \
            "49.7729, 56.0229, 61.1755, 69.1636, 75.6012, 86.9905, 98.0615, 120.943, 145.021, 196.198, 250.316, 478.009", \
            "56.4482, 63.4683, 69.237, 78.1312, 85.1336, 97.0231, 108.165, 130.605, 153.931, 203.546, 256.341, 480.356", \
            "68.782, 77.0937, 83.9114, 94.4492, 102.598, 115.757, 127.369, 149.582, 172.047, 219.652, 270.592, 488.572"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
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
      capacitance : 0.470576;
      rise_capacitance : 0.470576;
      fall_capacitance : 0.466253;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.497534;
      rise_capacitance : 0.49748;
      fall_capacitance : 0.497534;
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
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.3889, 15.0159, 18.6289, 22.2083, 29.3421, 36.4759, 50.7687, 65.0865, 122.298, 236.488", \
            "12.7076, 16.4496, 20.1394, 23.7616, 30.9503, 38.1293, 52.5119, 66.9232, 124.464, 238.975", \
            "15.8101, 19.5034, 23.1292, 26.6967, 33.8206, 40.9835, 55.3964, 69.853, 127.478, 241.918", \
            "21.3906, 25.5691, 29.368, 32.971, 40.0107, 47.0511, 61.2825, 75.6421, 133.224, 247.865", \
            "25.764, 30.8908, 35.2432, 39.1621, 46.4629, 53.5394, 67.6456, 81.8417, 139.158, 254.014", \
            "29.323, 35.4058, 40.4308, 44.8101, 52.6282, 59.9257, 74.1196, 88.2578, 145.384, 260.158", \
            "34.9818, 42.6444, 48.9719, 54.367, 63.5454, 71.6301, 86.5647, 100.983, 158.303, 272.512", \
            "39.5374, 48.4167, 55.855, 62.1962, 72.8105, 81.8877, 98.036, 113.128, 171.316, 284.926", \
            "47.1275, 57.8882, 67.1157, 75.0633, 88.3312, 99.4749, 118.534, 135.48, 196.492, 309.557", \
            "53.7756, 66.1331, 76.8386, 86.1367, 101.739, 114.807, 136.757, 155.669, 220.06, 333.649"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.3325, 13.7613, 17.1763, 20.5732, 27.3509, 34.1044, 47.587, 61.0971, 115.369, 223.729", \
            "11.5675, 15.0567, 18.5124, 21.939, 28.7575, 35.539, 49.07, 62.6316, 117.088, 225.647", \
            "13.9219, 17.4543, 20.88, 24.274, 31.0724, 37.8874, 51.5248, 65.1589, 119.565, 227.968", \
            "17.6105, 21.7026, 25.3935, 28.8991, 35.7357, 42.5176, 56.0742, 69.6385, 123.879, 232.592", \
            "20.3641, 25.1949, 29.396, 33.227, 40.3829, 47.2665, 60.8046, 74.2684, 128.255, 237.194", \
            "22.565, 28.1196, 32.8744, 37.1065, 44.7465, 51.8706, 65.5771, 79.051, 132.923, 241.832", \
            "25.9683, 32.8154, 38.589, 43.6184, 52.3791, 60.2118, 74.6907, 88.5264, 142.759, 251.342", \
            "28.5662, 36.5222, 43.1816, 48.9301, 58.8016, 67.447, 83.0004, 97.4841, 152.656, 260.915", \
            "32.4954, 42.3037, 50.4814, 57.4846, 69.3693, 79.6069, 97.4967, 113.55, 171.379, 279.61", \
            "35.5155, 46.8636, 56.3218, 64.4063, 78.0658, 89.7438, 109.833, 127.441, 188.239, 297.397"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "16.4957, 24.5095, 32.6104, 40.6497, 56.6478, 72.6451, 104.713, 136.827, 265.212, 520.956", \
            "16.5842, 24.4901, 32.5932, 40.6515, 56.7171, 72.8067, 105.081, 137.386, 266.175, 521.897", \
            "17.9624, 25.2448, 33.0144, 40.8792, 56.7228, 72.6785, 104.824, 137.118, 266.139, 521.59", \
            "23.0022, 29.4471, 36.4577, 43.7025, 58.609, 73.8785, 105.071, 136.767, 265.116, 521.402", \
            "28.7182, 34.8679, 41.4108, 48.2151, 62.3521, 76.9566, 107.024, 137.826, 264.558, 521.635", \
            "34.1976, 40.4178, 46.7728, 53.3498, 67.0045, 81.1168, 110.237, 140.209, 265.073, 521.843", \
            "43.7757, 50.8221, 57.426, 64.0307, 77.386, 90.9423, 118.699, 147.314, 268.36, 521.982", \
            "51.7876, 60.1233, 67.5012, 74.5407, 88.1395, 101.486, 128.336, 155.91, 273.458, 522.506", \
            "65.2289, 76.5026, 85.9888, 94.3547, 109.069, 122.457, 148.272, 174.449, 286.702, 526.985", \
            "77.1216, 91.2932, 102.861, 112.564, 128.54, 142.23, 167.673, 193.123, 302.151, 535.932"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.0293, 20.0471, 27.0787, 34.1084, 48.1601, 62.1956, 90.2523, 118.3, 230.576, 455.137", \
            "13.0046, 20.0284, 27.0712, 34.089, 48.1321, 62.2009, 90.3752, 118.549, 231.158, 455.892", \
            "13.8924, 20.6078, 27.4799, 34.3591, 48.2053, 62.1681, 90.2725, 118.444, 230.952, 454.901", \
            "17.3736, 23.6232, 29.9979, 36.4454, 49.6376, 63.1455, 90.6775, 118.536, 230.789, 454.901", \
            "21.3636, 27.5876, 33.6128, 39.6835, 52.2497, 65.2669, 92.0424, 119.349, 230.829, 455.651", \
            "25.3373, 31.6834, 37.5445, 43.3972, 55.542, 68.1719, 94.2534, 120.982, 231.328, 456.183", \
            "32.9499, 39.6899, 45.6198, 51.4058, 63.1994, 75.3301, 100.294, 125.966, 233.573, 456.509", \
            "40.1692, 47.4322, 53.7152, 59.694, 71.4984, 83.3559, 107.486, 132.28, 237.151, 456.811", \
            "53.9021, 62.3788, 69.6321, 76.2298, 88.4341, 100.062, 123.099, 146.651, 247.217, 460.276", \
            "67.1443, 76.8732, 85.0812, 92.2916, 104.98, 116.566, 139.013, 161.842, 259.68, 467.842"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.4348, 14.1929, 17.8816, 21.5305, 28.7636, 35.9505, 50.2634, 64.5444, 121.655, 236.283", \
            "11.6827, 15.4286, 19.1849, 22.8931, 30.1918, 37.4078, 51.7638, 66.1052, 123.535, 238.427", \
            "14.6017, 18.4207, 22.196, 25.8919, 33.1442, 40.3339, 54.6901, 69.05, 126.451, 240.951", \
            "17.3192, 21.4282, 25.3057, 29.0133, 36.2226, 43.3742, 57.6994, 72.0558, 129.459, 243.84", \
            "19.6721, 24.2254, 28.3402, 32.1453, 39.3875, 46.5118, 60.766, 75.0737, 132.449, 246.88", \
            "23.4906, 29.1049, 33.9308, 38.1303, 45.6702, 52.8261, 66.9672, 81.167, 138.457, 252.939", \
            "26.5241, 33.196, 38.8032, 43.5136, 51.5623, 58.8998, 73.1249, 87.3343, 144.631, 258.904", \
            "31.3251, 39.8152, 46.8311, 52.5649, 61.9003, 69.9764, 85.0221, 99.6619, 157.332, 270.803", \
            "35.1993, 45.116, 53.2986, 59.9626, 70.7023, 79.8091, 96.2348, 111.652, 170.094, 282.938", \
            "41.4911, 53.6035, 63.6951, 72.0113, 85.5389, 96.9255, 116.634, 133.985, 194.86, 307.857", \
            "46.7745, 60.6468, 72.3529, 82.1415, 98.2621, 111.816, 134.716, 154.07, 218.157, 332.77"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.0489, 13.5106, 16.9784, 20.4156, 27.2384, 34.0406, 47.6223, 61.1726, 115.205, 223.431", \
            "11.2263, 14.6945, 18.2112, 21.694, 28.5561, 35.3531, 48.9031, 62.4454, 116.653, 225.381", \
            "13.8624, 17.4695, 20.9986, 24.4694, 31.3089, 38.1196, 51.7526, 65.3779, 119.651, 227.89", \
            "16.2426, 20.2225, 23.8803, 27.3669, 34.1703, 40.9634, 54.6092, 68.2565, 122.551, 230.639", \
            "18.2817, 22.7392, 26.6597, 30.2599, 37.1203, 43.9039, 57.4869, 71.0709, 125.308, 233.568", \
            "21.5551, 27.0195, 31.6655, 35.7058, 42.9564, 49.8188, 63.2819, 76.7007, 130.75, 239.341", \
            "24.1085, 30.519, 35.9259, 40.5091, 48.3578, 55.4516, 69.0048, 82.3951, 136.366, 244.875", \
            "28.0904, 36.1032, 42.8359, 48.4379, 57.6413, 65.5306, 79.9427, 93.7619, 148.088, 255.759", \
            "31.2716, 40.5521, 48.3526, 54.8229, 65.3776, 74.2907, 90.1147, 104.765, 160.002, 266.926", \
            "36.2436, 47.5405, 57.0606, 65.009, 78.1056, 89.1823, 108.295, 125.028, 183.192, 290.191", \
            "40.1186, 53.053, 64.0174, 73.2645, 88.6777, 101.766, 124.024, 142.891, 204.836, 313.644"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "14.1574, 22.1349, 30.1851, 38.2175, 54.2045, 70.1533, 102.121, 134.201, 262.694, 519.029", \
            "14.2286, 22.0659, 30.1444, 38.2305, 54.3185, 70.3389, 102.372, 134.466, 263.085, 520.273", \
            "15.6749, 22.8566, 30.5547, 38.4197, 54.301, 70.2428, 102.203, 134.226, 262.406, 518.396", \
            "18.0445, 24.6569, 31.866, 39.381, 54.8289, 70.5195, 102.239, 134.19, 262.279, 517.712", \
            "20.8357, 27.1136, 33.8791, 41.0105, 55.8962, 71.2123, 102.517, 134.293, 262.297, 517.761", \
            "26.6883, 32.8615, 39.0294, 45.4907, 59.2358, 73.7271, 104.003, 135.21, 262.516, 518.12", \
            "32.2097, 38.7437, 44.7314, 50.7881, 63.6819, 77.4839, 106.753, 137.244, 263.088, 517.926", \
            "41.6569, 49.5059, 56.0297, 62.0704, 74.3497, 87.3624, 115.023, 144.023, 265.698, 516.744", \
            "49.462, 58.8743, 66.5709, 73.2629, 85.9335, 98.7365, 125.299, 152.972, 270.286, 516.656", \
            "62.4519, 74.9497, 85.4917, 94.1562, 108.809, 122.039, 147.48, 173.247, 283.77, 522.182", \
            "73.841, 89.1213, 102.295, 112.922, 129.821, 143.877, 169.112, 193.886, 300.342, 533.258"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.9625, 19.9832, 27.0465, 34.1032, 48.1603, 62.1907, 90.285, 118.417, 230.703, 454.797", \
            "13.1442, 19.9535, 27.0174, 34.1021, 48.1936, 62.2293, 90.2959, 118.393, 230.824, 455.967", \
            "14.6694, 20.7606, 27.4215, 34.2871, 48.1651, 62.107, 90.1182, 118.246, 230.92, 455.297", \
            "16.9782, 22.6086, 28.7734, 35.3032, 48.798, 62.5047, 90.2274, 118.227, 230.899, 454.905", \
            "19.5226, 25.0267, 30.8108, 37.0059, 50.0245, 63.3915, 90.6422, 118.355, 230.728, 454.871", \
            "24.5377, 30.3637, 35.8016, 41.4913, 53.5804, 66.2205, 92.4108, 119.386, 230.518, 454.786", \
            "29.1487, 35.5935, 41.0918, 46.5406, 57.9745, 70.0339, 95.3005, 121.545, 230.954, 454.301", \
            "37.3462, 45.0845, 51.2864, 56.8556, 67.8742, 79.3137, 103.287, 128.287, 233.809, 453.259", \
            "44.7216, 53.592, 60.7683, 66.8813, 78.2296, 89.5299, 112.722, 136.734, 238.621, 453.645", \
            "58.0915, 68.9841, 78.2091, 85.7434, 98.5135, 110.14, 132.615, 155.283, 251.809, 459.697", \
            "70.4569, 83.24, 94.317, 103.215, 117.525, 129.722, 152.086, 174.067, 267.474, 470.6"\
          );
        }
      }
    }
  }
  cell (AOI22xp5_ASAP7_75t_L) {
    area : 0.08748;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.489426;
      rise_capacitance : 0.489426;
      fall_capacitance : 0.488046;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.523343;
      rise_capacitance : 0.523343;
      fall_capacitance : 0.522952;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555319;
      rise_capacitance : 0.555319;
      fall_capacitance : 0.554342;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521213;
      rise_capacitance : 0.521213;
      fall_capacitance : 0.519224;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + (B1 * B2))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "18.3167, 23.2769, 28.1694, 33.0295, 42.7193, 52.3788, 71.6588, 90.9523, 168.308, 323.045", \
            "19.5973, 24.5287, 29.4019, 34.2525, 43.9471, 53.6363, 73.012, 92.4069, 170.027, 324.964", \
            "21.787, 26.6404, 31.507, 36.3861, 46.1547, 55.915, 75.4157, 94.8953, 172.543, 327.351", \
            "25.7702, 30.7902, 35.7104, 40.5773, 50.2671, 59.9678, 79.4337, 98.9167, 176.589, 331.401", \
            "31.7783, 37.836, 43.3747, 48.5635, 58.4976, 68.2729, 87.7774, 107.25, 184.819, 339.215", \
            "35.8558, 43.0551, 49.4392, 55.253, 66.0153, 76.2815, 96.2839, 115.97, 193.656, 347.34", \
            "39.0739, 47.2435, 54.4308, 60.9209, 72.7033, 83.6435, 104.409, 124.477, 202.521, 355.473", \
            "44.4523, 54.1687, 62.7477, 70.4814, 84.2628, 96.6277, 119.159, 140.214, 219.505, 371.515", \
            "49.2461, 60.2163, 69.9606, 78.7464, 94.2605, 107.924, 132.187, 154.303, 235.284, 387.226"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.2495, 16.7054, 20.112, 23.4963, 30.2684, 37.0534, 50.6456, 64.2575, 118.628, 226.862", \
            "14.4664, 17.9443, 21.3747, 24.7931, 31.617, 38.4212, 51.9964, 65.5643, 119.852, 228.508", \
            "16.8133, 20.2395, 23.6648, 27.1101, 34.0078, 40.8731, 54.5152, 68.0922, 122.238, 230.844", \
            "21.1533, 24.853, 28.3694, 31.8093, 38.6357, 45.4623, 59.132, 72.7738, 127.008, 235.207", \
            "27.7952, 32.5897, 36.784, 40.5907, 47.7545, 54.7702, 68.7169, 82.541, 136.905, 244.178", \
            "32.7708, 38.6175, 43.579, 47.9748, 55.989, 63.5853, 78.2538, 92.4831, 147.303, 253.95", \
            "36.8776, 43.6626, 49.3257, 54.3332, 63.3475, 71.672, 87.2705, 102.039, 157.568, 263.849", \
            "43.7085, 52.1107, 59.0183, 65.1583, 76.1101, 85.908, 103.481, 119.458, 176.821, 283.105", \
            "49.5022, 59.2793, 67.287, 74.4138, 87.0443, 98.1524, 117.565, 134.736, 194.217, 301.343"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.4664, 38.2208, 48.8883, 59.5124, 80.7164, 101.893, 144.231, 186.609, 356.388, 694.603", \
            "27.5417, 38.187, 48.8295, 59.4458, 80.6566, 101.874, 144.374, 186.96, 357.466, 696.695", \
            "28.059, 38.3436, 48.8545, 59.403, 80.5198, 101.675, 144.137, 186.741, 357.248, 695.951", \
            "30.7956, 40.4698, 50.582, 60.8408, 81.5154, 102.323, 144.276, 186.569, 356.803, 695.806", \
            "39.3631, 48.394, 57.716, 67.288, 86.8144, 106.641, 146.975, 188.051, 356.205, 696.521", \
            "48.2709, 57.2624, 66.2771, 75.5048, 94.3023, 113.38, 152.274, 192.077, 357.023, 696.398", \
            "56.3315, 65.7268, 74.8972, 84.1223, 102.642, 121.269, 159.113, 197.859, 359.451, 695.98", \
            "70.905, 81.6719, 91.7148, 101.4, 120.086, 138.379, 175.042, 212.405, 368.718, 698.388", \
            "84.5959, 96.9651, 108.047, 118.361, 137.589, 155.952, 192.239, 228.97, 382.227, 706.348"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.011, 27.1084, 34.2075, 41.2669, 55.3506, 69.4187, 97.5453, 125.698, 238.416, 463.003", \
            "20.1456, 27.1125, 34.1389, 41.1729, 55.2689, 69.3777, 97.5866, 125.779, 238.555, 464.453", \
            "20.9318, 27.5733, 34.4314, 41.3578, 55.2936, 69.2779, 97.3035, 125.362, 237.824, 463.198", \
            "24.1703, 30.2769, 36.7548, 43.3676, 56.7641, 70.302, 97.7384, 125.556, 238.13, 462.458", \
            "32.7112, 38.309, 44.2219, 50.3083, 62.6931, 75.268, 101.082, 127.744, 238.56, 462.881", \
            "41.2872, 46.8618, 52.6048, 58.5025, 70.3895, 82.3442, 106.871, 132.384, 240.404, 463.901", \
            "49.251, 55.1174, 60.9944, 66.9551, 78.7295, 90.3483, 113.981, 138.564, 243.625, 464.711", \
            "64.0663, 70.9671, 77.536, 83.966, 96.0615, 107.473, 130.089, 153.4, 253.546, 468.532", \
            "78.3339, 86.549, 94.008, 101.037, 113.694, 125.169, 147.323, 169.904, 266.838, 476.704"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.7963, 22.7794, 27.6914, 32.5597, 42.2383, 51.8933, 71.1896, 90.4847, 167.682, 322.615", \
            "18.8422, 23.9569, 28.8884, 33.7622, 43.4603, 53.1448, 72.5117, 91.8827, 169.362, 324.629", \
            "20.795, 25.9399, 30.83, 35.6928, 45.4402, 55.1956, 74.6695, 94.1079, 171.736, 326.963", \
            "24.4936, 29.8348, 34.7139, 39.5558, 49.3066, 59.0859, 78.5773, 98.0061, 175.749, 331.331", \
            "27.5396, 33.3762, 38.5276, 43.5305, 53.4313, 63.2487, 82.7048, 102.062, 179.646, 335.257", \
            "30.0121, 36.4164, 41.9709, 47.2507, 57.453, 67.3935, 86.9105, 106.253, 183.645, 338.948", \
            "33.845, 41.318, 47.7535, 53.7035, 64.7648, 75.1835, 95.1698, 114.713, 192.041, 346.449", \
            "36.7982, 45.1771, 52.4456, 59.0893, 71.1653, 82.2594, 103.043, 123.007, 200.706, 354.368", \
            "41.3774, 51.2084, 59.9234, 67.8616, 82.0238, 94.6573, 117.429, 138.539, 217.75, 370.716", \
            "45.0883, 56.1048, 66.0292, 75.0874, 91.1494, 105.265, 130.078, 152.458, 233.693, 386.779"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.2902, 16.7728, 20.1565, 23.5357, 30.3087, 37.0855, 50.6117, 64.1132, 118.145, 226.532", \
            "14.5367, 18.1003, 21.5163, 24.907, 31.6833, 38.4586, 51.9859, 65.4903, 119.548, 228.461", \
            "17.2195, 20.8401, 24.2455, 27.6267, 34.4216, 41.2343, 54.8272, 68.3728, 122.39, 230.826", \
            "22.719, 26.5939, 30.0152, 33.375, 40.149, 46.9646, 60.574, 74.1535, 128.435, 236.604", \
            "27.3577, 31.8311, 35.6172, 39.1913, 46.1573, 53.0134, 66.5672, 80.0765, 134.358, 242.415", \
            "31.2066, 36.3434, 40.6555, 44.5949, 51.9617, 58.9792, 72.5969, 86.0864, 140.283, 247.982", \
            "37.3922, 43.69, 49.0885, 53.8789, 62.3763, 70.0481, 84.3196, 98.1115, 152.538, 259.375", \
            "42.3853, 49.5916, 55.933, 61.5523, 71.3415, 79.9327, 95.3653, 109.82, 165.054, 271.27", \
            "50.5073, 59.1449, 67.0046, 74.0816, 86.4227, 97.0529, 115.325, 131.532, 189.231, 295.027", \
            "57.3119, 67.1841, 76.2983, 84.6086, 99.2086, 111.733, 132.784, 150.794, 211.316, 317.487"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "25.0136, 35.674, 46.2956, 56.8362, 77.8356, 98.8528, 141.043, 183.369, 352.895, 692.183", \
            "25.0683, 35.6424, 46.2665, 56.8367, 77.9192, 99.0166, 141.327, 183.731, 353.465, 693.505", \
            "25.5306, 35.8483, 46.4406, 57.0197, 78.145, 99.2907, 141.68, 184.132, 353.866, 693.804", \
            "28.4922, 38.1878, 48.3169, 58.5124, 79.1089, 99.9611, 142.109, 184.498, 354.21, 694.425", \
            "32.6234, 41.9311, 51.5843, 61.3524, 81.2795, 101.647, 143.159, 185.153, 354.17, 694.961", \
            "37.078, 46.2245, 55.532, 64.9759, 84.32, 104.177, 144.884, 186.283, 353.966, 694.651", \
            "45.9107, 55.3298, 64.4188, 73.53, 92.0503, 111.024, 150.115, 190.176, 354.398, 693.062", \
            "54.1843, 64.3535, 73.6837, 82.7805, 100.895, 119.269, 157.08, 195.961, 356.763, 692.288", \
            "69.2209, 81.1982, 91.4917, 101.002, 119.099, 136.967, 173.323, 210.653, 366.276, 695.351", \
            "82.8573, 96.4849, 107.777, 117.86, 136.422, 154.306, 190.178, 226.782, 379.364, 703.216"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.0952, 27.1252, 34.1669, 41.1975, 55.2185, 69.2019, 97.1514, 125.156, 237.693, 462.865", \
            "20.1778, 27.1122, 34.1208, 41.1377, 55.1588, 69.1618, 97.1663, 125.21, 237.727, 463.672", \
            "21.3216, 27.8364, 34.6086, 41.4745, 55.3262, 69.2553, 97.2322, 125.293, 237.717, 463.334", \
            "25.684, 31.5067, 37.6151, 43.9432, 57.0526, 70.5191, 97.9727, 125.778, 238.288, 464.933", \
            "30.7665, 36.3505, 42.037, 47.9544, 60.3667, 73.2733, 99.8793, 127.064, 238.405, 465.452", \
            "35.8401, 41.4556, 46.9577, 52.6447, 64.5429, 76.9417, 102.675, 129.146, 238.6, 464.73", \
            "45.3569, 51.495, 57.1506, 62.7768, 74.1475, 85.8132, 110.083, 135.246, 240.712, 463.107", \
            "53.9857, 60.9181, 67.1277, 73.0251, 84.3799, 95.6942, 118.987, 143.135, 245.207, 463.306", \
            "69.5208, 78.112, 85.7196, 92.5363, 104.692, 116.05, 138.495, 161.396, 258.659, 469.048", \
            "83.8223, 93.934, 102.842, 110.629, 123.936, 135.76, 158.154, 180.509, 274.902, 479.258"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.9002, 19.4084, 21.9415, 26.9463, 31.8862, 41.6773, 51.4119, 70.8165, 90.1958, 128.923, 167.577, 321.714", \
            "17.8087, 20.3545, 22.9088, 27.9204, 32.8504, 42.6322, 52.3917, 71.9028, 91.3865, 130.194, 168.777, 322.257", \
            "20.0461, 22.5465, 25.0506, 29.9875, 34.8848, 44.6772, 54.4861, 74.1145, 93.7038, 132.685, 171.427, 325.299", \
            "22.3992, 24.9432, 27.4417, 32.34, 37.2008, 46.9401, 56.7067, 76.2681, 95.8208, 134.809, 173.623, 327.81", \
            "24.6236, 27.3304, 29.9134, 34.8778, 39.7484, 49.4475, 59.1441, 78.5628, 98.0111, 136.908, 175.733, 330.198", \
            "28.472, 31.6534, 34.5525, 39.8667, 44.9004, 54.6858, 64.3289, 83.5219, 102.743, 141.349, 180.095, 335.049", \
            "31.6307, 35.2843, 38.5384, 44.3213, 49.6455, 59.748, 69.5177, 88.6999, 107.777, 146.092, 184.69, 339.874", \
            "36.5908, 40.9733, 44.8389, 51.5994, 57.6862, 68.8808, 79.3242, 99.0713, 118.187, 156.191, 194.52, 349.529", \
            "40.4615, 45.3545, 49.7037, 57.3968, 64.3367, 76.9189, 88.3405, 109.141, 128.638, 166.735, 204.956, 359.502", \
            "46.6027, 52.259, 57.405, 66.8019, 75.423, 90.8953, 104.49, 127.939, 148.753, 187.871, 226.333, 380.373", \
            "51.7386, 58.0797, 63.9503, 74.8734, 84.99, 103.06, 118.677, 144.823, 167.215, 207.918, 247.056, 401.555"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.4946, 13.3099, 15.116, 18.6281, 22.0816, 28.9652, 35.8427, 49.5527, 63.1966, 90.3371, 117.335, 225.157", \
            "12.6612, 14.537, 16.3945, 19.9723, 23.4641, 30.3762, 37.2508, 50.9428, 64.5812, 91.698, 118.643, 226.369", \
            "15.3203, 17.156, 18.9943, 22.5646, 26.0653, 32.9915, 39.8699, 53.5664, 67.2088, 94.3351, 121.321, 229.41", \
            "18.019, 19.9169, 21.7825, 25.3747, 28.8725, 35.7613, 42.596, 56.2325, 69.848, 96.975, 124.004, 232.271", \
            "20.424, 22.491, 24.4752, 28.2113, 31.7743, 38.6776, 45.4707, 59.0169, 72.5763, 99.6659, 126.71, 235.047", \
            "24.3328, 26.853, 29.2178, 33.4835, 37.3537, 44.509, 51.3398, 64.7999, 78.2558, 105.219, 132.236, 240.609", \
            "27.4665, 30.4286, 33.1969, 38.0793, 42.3646, 49.9929, 57.0481, 70.6529, 84.099, 110.961, 137.924, 246.28", \
            "32.5978, 36.2669, 39.6855, 45.6528, 50.7908, 59.6655, 67.5605, 82.0821, 95.8678, 122.811, 149.72, 257.909", \
            "36.8967, 41.0941, 44.981, 51.8049, 57.7246, 67.967, 76.9628, 92.9207, 107.414, 134.816, 161.799, 269.756", \
            "43.9804, 48.9962, 53.5966, 61.8201, 69.1404, 82.0578, 93.394, 112.72, 129.136, 158.184, 185.697, 293.678", \
            "49.7482, 55.4854, 60.7294, 70.216, 78.8013, 94.1419, 107.627, 130.202, 148.679, 179.846, 208.287, 317.235"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "25.0121, 30.2921, 35.6418, 46.3402, 57.0046, 78.2702, 99.5032, 141.947, 184.378, 269.211, 354.004, 691.735", \
            "25.0748, 30.3471, 35.6919, 46.3553, 56.9682, 78.1518, 99.3592, 141.862, 184.377, 269.225, 353.811, 690.055", \
            "25.663, 30.6491, 35.8415, 46.3674, 56.9247, 78.0758, 99.3073, 141.973, 184.738, 270.15, 355.235, 692.174", \
            "27.3757, 32.0454, 36.9925, 47.1727, 57.488, 78.311, 99.3366, 141.793, 184.497, 269.973, 355.185, 692.618", \
            "29.8285, 34.2963, 39.0172, 48.7825, 58.7558, 79.0732, 99.7527, 141.777, 184.239, 269.499, 354.665, 692.64", \
            "35.4838, 39.8371, 44.2488, 53.2767, 62.5754, 81.8532, 101.78, 142.739, 184.462, 268.84, 353.651, 692.762", \
            "41.0462, 45.5089, 49.7994, 58.378, 67.2149, 85.7269, 105.031, 144.937, 185.785, 268.927, 353.083, 692.604", \
            "50.6741, 55.6133, 60.0706, 68.6146, 77.2511, 95.1864, 113.758, 151.972, 191.146, 271.622, 354.077, 691.84", \
            "58.6432, 64.165, 69.0858, 78.3091, 87.3641, 105.552, 123.88, 160.973, 198.837, 277.051, 357.828, 691.823", \
            "72.1651, 78.8939, 84.9601, 96.1139, 106.547, 126.085, 144.59, 180.625, 216.946, 292.209, 370.385, 695.716", \
            "84.3956, 92.2654, 99.3986, 112.332, 124.048, 144.984, 163.955, 199.815, 235.502, 309.209, 385.681, 703.714"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "17.0916, 20.5991, 24.1188, 31.1543, 38.1844, 52.239, 66.304, 94.4786, 122.672, 179.019, 235.303, 459.663", \
            "17.0587, 20.5869, 24.1194, 31.1516, 38.1722, 52.2238, 66.2984, 94.495, 122.695, 178.979, 235.129, 459.148", \
            "18.1072, 21.362, 24.6928, 31.4515, 38.2931, 52.1328, 66.0999, 94.2333, 122.474, 178.966, 235.342, 459.607", \
            "20.1689, 23.2007, 26.3101, 32.6816, 39.2175, 52.6339, 66.3303, 94.1448, 122.224, 178.621, 235.017, 459.351", \
            "22.6858, 25.6404, 28.6064, 34.6384, 40.864, 53.8098, 67.1708, 94.5179, 122.282, 178.327, 234.594, 459.132", \
            "28.026, 31.0683, 33.9224, 39.4914, 45.2214, 57.3517, 70.0771, 96.4081, 123.364, 178.315, 234.057, 459.057", \
            "33.1616, 36.4028, 39.2733, 44.6248, 50.0659, 61.672, 73.9267, 99.3544, 125.475, 179.146, 234.139, 458.958", \
            "42.4079, 46.0397, 49.0933, 54.5244, 59.9187, 71.2697, 83.0686, 107.193, 131.879, 183.131, 236.479, 458.917", \
            "50.6368, 54.5764, 57.8844, 63.7974, 69.5954, 81.3701, 93.1441, 116.502, 140.131, 189.461, 241.315, 460.011", \
            "65.5253, 70.0284, 73.9356, 81.2114, 88.269, 101.62, 113.889, 136.631, 159.008, 205.821, 255.395, 466.455", \
            "79.4535, 84.6056, 89.1843, 97.8616, 106.157, 121.089, 134.001, 156.713, 178.507, 223.894, 271.959, 476.972"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.7091, 22.6665, 27.5568, 32.4279, 42.1507, 51.8444, 71.1925, 90.5382, 167.843, 322.094", \
            "18.8028, 23.7554, 28.6529, 33.5475, 43.3486, 53.1409, 72.682, 92.1678, 169.419, 322.616", \
            "21.1633, 26.0926, 30.978, 35.8696, 45.6737, 55.4643, 74.959, 94.3542, 171.396, 325.339", \
            "23.5915, 28.5398, 33.4707, 38.3806, 48.1769, 57.9404, 77.3745, 96.7275, 173.966, 329.244", \
            "25.9937, 31.0395, 36.0576, 41.0119, 50.8194, 60.5588, 79.9365, 99.2542, 176.617, 332.713", \
            "33.9127, 40.2802, 46.0634, 51.4288, 61.5207, 71.2583, 90.4218, 109.515, 186.449, 342.526", \
            "39.3686, 47.3608, 54.2654, 60.3694, 71.2594, 81.3307, 100.631, 119.647, 196.018, 350.683", \
            "43.5805, 52.8252, 60.795, 67.7542, 79.823, 90.5797, 110.516, 129.753, 205.994, 359.498", \
            "50.4473, 61.3929, 71.0955, 79.6901, 94.4348, 107.06, 129.165, 149.46, 226.674, 379.398", \
            "56.5139, 68.7225, 79.8189, 89.8084, 107.012, 121.53, 146.106, 167.813, 247.155, 400.676"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.6602, 15.2113, 18.7156, 22.1878, 29.0601, 35.8784, 49.4906, 63.1207, 117.417, 225.333", \
            "12.7758, 16.3684, 19.8928, 23.3842, 30.3093, 37.1928, 50.9072, 64.5714, 118.638, 225.968", \
            "14.9277, 18.5757, 22.1066, 25.6127, 32.5819, 39.511, 53.2709, 66.919, 120.837, 228.454", \
            "16.9285, 20.7789, 24.3826, 27.9168, 34.8848, 41.7861, 55.4917, 69.1165, 123.205, 231.439", \
            "18.7401, 22.8956, 26.6461, 30.2495, 37.2497, 44.1299, 57.7795, 71.3821, 125.641, 234.297", \
            "24.6473, 30.0826, 34.6661, 38.8121, 46.3745, 53.4634, 67.1986, 80.8035, 135.16, 243.661", \
            "29.0351, 35.522, 40.9719, 45.8098, 54.3288, 61.9919, 76.3108, 90.1608, 144.436, 251.956", \
            "32.5252, 39.882, 46.1296, 51.6595, 61.2485, 69.6495, 84.8552, 99.1665, 153.71, 260.608", \
            "38.3072, 47.0355, 54.6181, 61.3771, 73.0149, 82.968, 100.271, 115.845, 171.98, 279.078", \
            "43.3279, 53.1866, 61.85, 69.6275, 83.0417, 94.4315, 113.831, 130.79, 189.333, 297.828"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.545, 38.1895, 48.8297, 59.4769, 80.7725, 102.06, 144.617, 187.17, 357.304, 695.624", \
            "27.5186, 38.1483, 48.7978, 59.4533, 80.7938, 102.158, 144.889, 187.564, 357.383, 694.192", \
            "28.1059, 38.4061, 48.8935, 59.4516, 80.6746, 101.957, 144.54, 187.074, 356.749, 695.116", \
            "29.7048, 39.5287, 49.6679, 59.9922, 80.9344, 102.06, 144.487, 186.97, 357.117, 698.324", \
            "31.9806, 41.4052, 51.1566, 61.1889, 81.7439, 102.63, 144.782, 187.13, 357.369, 700.466", \
            "42.6082, 51.4125, 60.166, 69.3044, 88.4176, 108.164, 148.531, 189.512, 356.777, 700.533", \
            "52.105, 61.4055, 70.2007, 79.1721, 97.6462, 116.576, 155.217, 194.603, 357.404, 697.385", \
            "60.2478, 70.5705, 79.99, 89.2553, 107.712, 126.218, 163.638, 201.771, 360.652, 695.878", \
            "74.2863, 87.1101, 98.3564, 108.734, 128.044, 146.457, 182.699, 219.347, 372.852, 699.527", \
            "86.8921, 102.212, 115.299, 126.878, 147.384, 166.159, 202.195, 238.253, 388.924, 709.523"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.1432, 24.1224, 31.1408, 38.1875, 52.2838, 66.3464, 94.4253, 122.518, 235.184, 460.115", \
            "17.1765, 24.0877, 31.0925, 38.1455, 52.2972, 66.4512, 94.7353, 122.989, 235.576, 459.245", \
            "18.0286, 24.6665, 31.492, 38.425, 52.4177, 66.4725, 94.6379, 122.806, 235.229, 459.285", \
            "19.5418, 25.8401, 32.4216, 39.1794, 52.9268, 66.8097, 94.7342, 122.744, 235.106, 460.28", \
            "21.3975, 27.4337, 33.7898, 40.3656, 53.8438, 67.5336, 95.1788, 122.993, 235.114, 460.995", \
            "30.021, 35.7206, 41.4573, 47.4347, 59.9131, 72.7822, 99.04, 125.744, 235.573, 461.259", \
            "38.5387, 44.4683, 50.1049, 55.8903, 67.8296, 80.0378, 104.906, 130.399, 237.252, 460.367", \
            "46.4302, 52.8005, 58.6616, 64.5587, 76.4042, 88.2277, 112.058, 136.578, 240.654, 460.517", \
            "60.7142, 68.2871, 75.0192, 81.5406, 93.9198, 105.597, 128.349, 151.628, 251.458, 465.271", \
            "73.7535, 82.7506, 90.5339, 97.8065, 110.991, 122.876, 145.297, 167.954, 265.101, 474.228"\
          );
        }
      }
    }
  }
}
