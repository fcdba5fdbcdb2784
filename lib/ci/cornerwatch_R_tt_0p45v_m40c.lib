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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
    index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
            "52.9796, 63.2717, 83.2475, 122.001, 199.568, 355.587, 669.336", \
            "54.5612, 65.0897, 85.2337, 124.182, 201.903, 357.562, 669.952", \
            "58.9782, 69.5901, 89.7729, 128.903, 206.504, 361.295, 672.751", \
            "68.3758, 78.7973, 98.9689, 138.443, 216.223, 370.59, 681.837", \
            "87.2031, 97.684, 118.243, 158.483, 237.201, 392.294, 703.672", \
            "124.341, 135.006, 155.789, 196.762, 276.538, 433.068, 745.936", \
            "194.724, 205.004, 224.282, 264.274, 343.974, 501.916, 818.01"\
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.6795, 70.5364, 85.2202, 113.084, 168.04, 277.883, 500.399", \
            "64.1561, 72.4426, 87.3389, 115.332, 170.471, 279.969, 500.439", \
            "68.4871, 76.9343, 91.8843, 120.043, 175.357, 284.609, 503.889", \
            "77.8111, 86.0451, 100.896, 129.244, 184.739, 293.967, 513.024", \
            "96.3796, 104.694, 119.818, 148.743, 204.87, 314.672, 534.193", \
            "133.464, 141.947, 157.418, 187.328, 244.588, 355.641, 576.173", \
            "206.928, 215.13, 228.986, 257.893, 315.226, 427.761, 650.648"\
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.9568, 49.2427, 85.9836, 159.027, 306.245, 602.915, 1197.45", \
            "30.4373, 48.8021, 85.5748, 158.852, 306.623, 602.819, 1194.32", \
            "30.3875, 48.8276, 85.3499, 158.611, 306.625, 602.484, 1194.51", \
            "30.5372, 48.9341, 85.0421, 158.203, 306.255, 601.533, 1195.53", \
            "30.3882, 48.7576, 84.7057, 158.125, 306.444, 601.597, 1197.32", \
            "30.3635, 48.6014, 84.6452, 158.564, 307.018, 602.666, 1200.89", \
            "32.2554, 50.2453, 86.2166, 159.829, 307.4, 603.021, 1203.77"\
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.1177, 40.567, 65.3158, 114.189, 213.092, 413.872, 817.67", \
            "27.5455, 39.9864, 64.7035, 113.695, 212.963, 413.347, 814.217", \
            "27.5196, 39.9925, 64.5319, 113.538, 213.069, 413.51, 814.405", \
            "27.7379, 40.1426, 64.3459, 113.223, 212.796, 413.184, 815.59", \
            "27.6243, 40.0008, 64.0439, 112.909, 212.513, 412.918, 817.191", \
            "27.3926, 39.698, 63.9283, 113.119, 212.76, 413.328, 819.537", \
            "29.1769, 41.3541, 65.8395, 115.194, 214.448, 414.592, 821.468"\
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
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.0907, 29.7974, 38.3219, 49.3364, 88.556, 166.167, 320.413, 634.874", \
            "21.7832, 31.5701, 40.1241, 51.197, 90.6248, 168.252, 321.633, 633.173", \
            "26.0741, 36.0892, 44.7196, 55.7618, 94.9679, 172.662, 326.29, 636.449", \
            "35.2796, 45.3247, 53.9393, 64.8894, 103.734, 181.437, 336.406, 647.438", \
            "54.3084, 64.2835, 72.8354, 83.831, 122.723, 200.337, 356.618, 668.982", \
            "70.3521, 80.7053, 89.3861, 100.503, 139.467, 217.102, 373.446, 686.062", \
            "89.9682, 101.439, 110.565, 121.937, 160.974, 238.621, 394.407, 707.28", \
            "114.394, 128.242, 138.375, 150.294, 189.623, 267.234, 422.113, 735.64", \
            "151.465, 170.48, 182.841, 196.082, 236.536, 314.311, 468.708, 784.354"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.8653, 21.7803, 27.8477, 35.735, 63.6904, 118.625, 227.616, 449.183", \
            "16.8859, 23.8187, 29.8645, 37.743, 65.7595, 120.955, 230.12, 448.868", \
            "21.2971, 28.4032, 34.4376, 42.2153, 70.0701, 125.636, 235.192, 451.827", \
            "30.6127, 37.8397, 43.7701, 51.3707, 78.9001, 134.545, 244.736, 462.28", \
            "49.2512, 56.9743, 62.9709, 70.5659, 97.7959, 153.192, 264.127, 483.61", \
            "64.6343, 73.2523, 79.631, 87.4519, 114.524, 169.816, 280.816, 501.024", \
            "83.1761, 93.2964, 100.501, 108.908, 136.146, 191.332, 301.877, 523.003", \
            "106.229, 118.647, 127.241, 136.751, 164.89, 219.9, 329.506, 552.128", \
            "141.637, 158.219, 169.264, 180.857, 211.421, 266.312, 374.828, 600.378"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.0804, 44.3738, 60.4452, 81.2533, 155.903, 304.276, 597.473, 1195.78", \
            "25.3607, 43.8351, 59.8309, 80.5739, 155.35, 303.653, 595.197, 1188.07", \
            "25.2091, 43.7261, 59.5756, 80.1005, 154.466, 303.224, 595.81, 1183.61", \
            "25.3722, 43.6163, 59.4075, 79.8659, 153.966, 302.592, 597.961, 1186.53", \
            "28.0478, 44.8416, 60.223, 80.5918, 154.384, 300.538, 597.181, 1190.43", \
            "32.2829, 47.7642, 62.2976, 81.9313, 154.377, 298.466, 594.904, 1191.19", \
            "39.0337, 53.4551, 66.7536, 85.0835, 155.092, 297.151, 592.913, 1191.68", \
            "48.8195, 62.6846, 74.5866, 91.3084, 158.042, 298.024, 592.595, 1192.18", \
            "64.9226, 78.9398, 89.4381, 104.349, 166.928, 304.366, 596.865, 1194.5"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.5607, 30.2846, 41.2539, 55.4081, 106.092, 206.577, 405.37, 810.105", \
            "17.142, 29.8493, 40.6743, 54.6905, 105.289, 206.291, 405.42, 806.031", \
            "16.8318, 29.6049, 40.3601, 54.2027, 104.354, 205.652, 405.247, 801.217", \
            "17.2863, 29.7126, 40.3535, 54.0816, 103.971, 204.947, 405.308, 802.267", \
            "21.0024, 32.1224, 42.2394, 55.6364, 104.714, 203.664, 404.502, 806.312", \
            "25.5835, 35.7657, 45.2246, 57.9923, 105.541, 202.359, 402.414, 806.613", \
            "32.0857, 41.7095, 50.3851, 62.2306, 107.624, 202.093, 400.307, 805.944", \
            "40.9127, 50.6293, 58.5932, 69.3838, 112.203, 204.29, 399.804, 805.446", \
            "55.1381, 65.8906, 73.353, 83.0348, 122.809, 212.271, 404.311, 807.838"\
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
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5314, 29.1066, 44.3307, 73.6961, 132.254, 249.648, 485.697", \
            "23.7428, 31.1305, 46.0766, 75.2629, 133.955, 251.988, 486.944", \
            "28.5131, 35.782, 50.6827, 79.8702, 138.781, 257.59, 492.19", \
            "37.7413, 44.6725, 59.6783, 89.039, 148.233, 267.123, 500.019", \
            "47.1272, 53.8633, 68.7928, 98.2167, 157.484, 276.091, 507.972", \
            "56.4976, 63.2583, 78.0806, 107.528, 166.836, 285.257, 516.883", \
            "72.5164, 79.7324, 94.5679, 124.087, 183.481, 301.791, 533.737", \
            "92.1984, 100.427, 115.766, 145.542, 205.084, 323.432, 556.201", \
            "120.867, 130.994, 147.843, 178.43, 238.387, 357.057, 591.487", \
            "154.879, 167.524, 186.827, 219.036, 279.907, 399.498, 636.643"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6826, 26.9488, 41.4673, 69.9217, 126.447, 238.905, 464.481", \
            "22.0629, 29.1705, 43.4847, 71.5032, 127.647, 240.608, 466.954", \
            "26.7616, 33.8091, 48.1147, 75.929, 131.806, 244.914, 471.392", \
            "35.5047, 42.3886, 56.6636, 84.5923, 140.798, 253.771, 478.355", \
            "44.071, 50.9627, 65.0954, 93.0687, 149.594, 262.605, 486.141", \
            "52.4547, 59.523, 73.5497, 101.555, 158.32, 271.478, 494.749", \
            "66.6073, 74.2022, 88.3035, 116.506, 173.583, 286.994, 510.481", \
            "83.9316, 92.3701, 107.032, 135.765, 193.143, 306.739, 530.758", \
            "109.302, 119.249, 135.338, 165.195, 223.03, 336.853, 561.906", \
            "139.606, 151.717, 169.959, 201.433, 260.011, 374.428, 601.278"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3834, 40.512, 68.65, 124.082, 235.801, 460.708, 910.716", \
            "26.2583, 40.1097, 67.9034, 123.157, 234.771, 459.246, 906.345", \
            "26.3211, 40.101, 67.7248, 122.887, 234.494, 459.646, 907.72", \
            "26.2632, 39.8242, 67.4879, 122.953, 234.493, 458.15, 904.149", \
            "27.0051, 40.1236, 67.6324, 123.272, 234.52, 456.447, 900.853", \
            "28.48, 41.0533, 68.0565, 123.306, 233.882, 455.136, 900.691", \
            "32.156, 43.8412, 69.5187, 123.074, 231.82, 453.029, 903.142", \
            "38.0188, 49.052, 73.0508, 123.908, 229.967, 450.819, 905.483", \
            "48.3616, 59.3181, 81.623, 129.051, 231.486, 450.224, 906.522", \
            "62.3318, 73.9792, 95.4343, 140.396, 239.73, 454.932, 908.198"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.1751, 34.9558, 60.2641, 110.448, 211.437, 412.417, 813.353", \
            "22.2028, 34.7276, 59.7301, 109.34, 209.548, 410.603, 812.695", \
            "22.2151, 34.6632, 59.5848, 108.872, 208.23, 408.806, 811.795", \
            "22.1629, 34.3933, 59.4157, 109.124, 208.648, 408.075, 807.991", \
            "22.714, 34.6082, 59.4774, 109.352, 209.065, 408.192, 806.423", \
            "23.7693, 35.3197, 59.7975, 109.369, 208.826, 408.171, 806.746", \
            "26.2403, 37.3711, 61.0275, 109.438, 207.765, 407.522, 808.231", \
            "29.9454, 40.9909, 63.8279, 110.518, 207.047, 406.489, 809.132", \
            "36.2795, 47.7698, 70.0777, 114.718, 208.843, 406.538, 809.427", \
            "44.8991, 57.21, 79.6286, 123.044, 215.233, 410.377, 811.498"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.6206, 23.4362, 28.0914, 42.8761, 72.7866, 132.757, 251.892, 489.972", \
            "22.8821, 25.7422, 30.5511, 45.5759, 75.2415, 134.405, 252.061, 488.425", \
            "27.2923, 30.0926, 34.8935, 50.03, 79.5652, 137.86, 253.757, 488.134", \
            "36.4507, 39.1284, 43.7216, 58.5935, 88.2124, 146.512, 262.933, 499.416", \
            "55.062, 57.8291, 62.2696, 76.6454, 106.115, 164.427, 281.41, 519.566", \
            "73.054, 76.1849, 80.8937, 95.6692, 125.28, 182.972, 298.693, 534.854", \
            "90.0527, 93.7739, 99.1412, 114.873, 144.775, 201.839, 316.555, 551.267", \
            "121.886, 127.223, 134.434, 152.472, 183.087, 239.724, 354.529, 589.969", \
            "151.531, 158.693, 167.879, 188.293, 219.924, 277.307, 394.158, 633.299"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9905, 22.6557, 27.0768, 41.1931, 69.7509, 126.914, 241.33, 471.365", \
            "22.1075, 24.8318, 29.4221, 43.8177, 72.1912, 128.697, 241.622, 469.272", \
            "26.3025, 28.9507, 33.4867, 47.9108, 76.2213, 132.176, 243.713, 469.564", \
            "34.9392, 37.4686, 41.7818, 55.9668, 84.4348, 140.497, 252.492, 479.897", \
            "52.1895, 54.9629, 59.2716, 73.0654, 101.234, 157.282, 269.853, 498.208", \
            "68.5299, 71.8254, 76.5439, 90.8695, 119.176, 174.598, 286.098, 512.422", \
            "83.781, 87.7615, 93.2119, 108.637, 137.441, 192.254, 302.827, 527.662", \
            "112.168, 117.755, 125.017, 143.09, 173.315, 227.851, 338.541, 564.015", \
            "138.492, 145.772, 154.887, 175.695, 207.712, 263.289, 376.053, 605.147"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.3327, 29.5864, 38.2912, 66.0223, 122.474, 237.225, 467.04, 925.119", \
            "24.5009, 29.8151, 38.7036, 66.7507, 122.73, 235.201, 459.881, 912.745", \
            "24.2428, 29.5275, 38.4076, 66.5024, 122.193, 232.995, 453.381, 900.976", \
            "24.2784, 29.3817, 37.9984, 65.707, 121.472, 232.711, 453.541, 902.425", \
            "26.5112, 31.1287, 39.225, 65.8546, 120.536, 231.118, 452.407, 904.495", \
            "30.9405, 35.0006, 42.509, 68.1407, 121.161, 229.125, 447.982, 899.2", \
            "36.7043, 40.3623, 47.3465, 71.9165, 123.045, 228.23, 444.515, 894.593", \
            "49.1026, 52.4398, 58.7704, 81.4901, 129.543, 230.743, 443.609, 892.762", \
            "60.8334, 64.2056, 70.3204, 91.9541, 138.342, 237.612, 449.051, 898.323"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.3142, 27.0735, 34.9106, 59.747, 110.068, 212.057, 417.077, 827.564", \
            "22.4706, 27.2854, 35.29, 60.4593, 110.476, 210.737, 411.645, 816.972", \
            "22.2122, 27.0036, 34.9986, 60.2065, 110.073, 209.449, 407.753, 809.028", \
            "22.37, 26.9826, 34.7303, 59.5665, 109.519, 209.61, 408.927, 811.097", \
            "25.3551, 29.4466, 36.5397, 60.1895, 108.811, 207.731, 407.031, 811.942", \
            "30.0023, 33.6416, 40.2122, 63.0048, 109.961, 205.863, 402.197, 806.993", \
            "35.2585, 38.7047, 45.0581, 67.1945, 112.488, 205.449, 398.797, 803.017", \
            "46.2203, 49.7631, 56.1196, 77.2791, 120.023, 209.063, 398.698, 802.688", \
            "56.9203, 60.7863, 67.3409, 87.9736, 129.407, 216.797, 405.189, 809.938"\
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.0957, 54.1278, 76.1678, 119.614, 205.134, 375.12, 721.846", \
            "44.9055, 55.9665, 77.8515, 120.828, 205.722, 374.734, 718.147", \
            "48.6474, 59.9035, 81.9282, 124.896, 210.117, 380.163, 723.985", \
            "56.2933, 67.7776, 89.9899, 133.312, 219.025, 388.54, 730.797", \
            "72.3409, 83.7813, 105.893, 149.879, 236.585, 406.232, 746.804", \
            "87.0844, 98.4009, 120.367, 164.493, 251.39, 421.908, 762.725", \
            "106.139, 117.793, 139.793, 183.704, 270.149, 441.26, 782.366", \
            "130.805, 143.593, 166.065, 209.688, 295.297, 466.602, 807.78", \
            "168.925, 184.27, 208.359, 252.364, 337.466, 509.067, 850.407"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.3814, 36.5885, 51.4521, 80.5303, 136.922, 248.631, 478.725", \
            "31.3976, 38.6, 53.3711, 82.1043, 138.191, 249.672, 478.309", \
            "35.495, 42.7389, 57.543, 86.2313, 142.729, 255.474, 485.324", \
            "43.7897, 51.18, 66.0604, 95.0273, 151.85, 263.93, 492.717", \
            "60.8815, 68.4337, 83.1412, 112.442, 169.504, 281.031, 508.461", \
            "76.0313, 83.6453, 98.1515, 127.441, 184.442, 296.685, 524.33", \
            "94.84, 102.965, 117.731, 146.973, 203.708, 316.705, 544.392", \
            "118.504, 128.052, 143.95, 173.447, 229.811, 343.151, 570.294", \
            "154.907, 167.555, 186.338, 217.295, 273.518, 386.639, 612.544"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.7165, 63.147, 101.715, 179.057, 334.044, 644.725, 1273.69", \
            "44.1901, 63.2951, 101.352, 177.448, 329.442, 633.818, 1249.46", \
            "44.1292, 63.2887, 101.45, 177.76, 330.833, 638.251, 1256.59", \
            "43.8248, 63.3033, 101.688, 178.55, 332.71, 640.409, 1258.27", \
            "43.7887, 63.0008, 100.901, 177.853, 332.605, 638.442, 1251.73", \
            "45.2495, 63.8129, 100.923, 177.205, 331.5, 638.26, 1255.58", \
            "48.887, 66.6827, 102.884, 177.725, 330.092, 637.641, 1261.28", \
            "55.3071, 72.6454, 108.029, 180.552, 329.418, 636.077, 1263.41", \
            "67.1775, 84.8367, 119.586, 188.763, 332.332, 634.587, 1257.88"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.5862, 41.1408, 66.4742, 117.213, 218.189, 420.103, 831.154", \
            "28.7793, 41.1631, 66.2215, 116.152, 215.447, 414.049, 817.344", \
            "28.5605, 40.8897, 65.9373, 116.011, 216.416, 417.723, 822.603", \
            "28.2418, 40.7368, 65.7066, 115.997, 217.419, 418.776, 821.822", \
            "28.9649, 41.3315, 65.4878, 115.137, 216.467, 416.592, 817.2", \
            "31.3138, 43.1847, 66.3872, 115.084, 215.067, 415.74, 820.496", \
            "35.7474, 47.2968, 69.5903, 116.802, 214.222, 414.751, 824.114", \
            "42.467, 54.2158, 75.9863, 121.325, 215.374, 414.064, 824.336", \
            "53.6182, 66.2767, 88.0987, 131.407, 221.617, 415.671, 819.036"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "37.1512, 47.7129, 69.4048, 112.176, 197.621, 369.768, 720.751", \
            "39.5023, 50.0526, 71.6002, 114.303, 199.516, 370.111, 717.142", \
            "44.015, 54.7163, 76.3835, 119.089, 204.113, 374.058, 719.364", \
            "52.771, 63.5965, 85.4471, 128.023, 212.974, 383.022, 727.958", \
            "70.0506, 80.8395, 102.635, 145.333, 230.62, 400.93, 746.021", \
            "103.554, 114.755, 136.427, 179.534, 265.21, 435.903, 781.467", \
            "127.423, 139.621, 161.716, 205.278, 291.371, 463.025, 810.07", \
            "164.53, 179.225, 202.969, 247.772, 335.179, 509.526, 860.711"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3557, 33.2322, 47.6227, 75.8271, 132.3, 246.744, 479.738", \
            "28.7096, 35.5697, 49.7768, 77.935, 134.342, 248.142, 479.874", \
            "33.48, 40.4559, 54.7095, 82.9763, 139.37, 252.371, 481.811", \
            "42.6357, 49.7397, 64.1327, 92.4164, 148.883, 261.584, 488.996", \
            "60.367, 67.6198, 82.0468, 110.277, 166.826, 279.561, 506.227", \
            "93.8582, 101.922, 116.629, 144.915, 201.489, 314.409, 541.418", \
            "117.461, 126.513, 141.678, 170.297, 227.15, 340.696, 568.929", \
            "154.272, 165.33, 181.64, 211.194, 268.953, 384.283, 615.67"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.8851, 62.9994, 101.648, 178.373, 332.236, 642.793, 1275.6", \
            "43.9101, 62.861, 101.36, 178.035, 331.033, 638.451, 1265.93", \
            "43.9314, 62.7281, 101, 177.724, 330.647, 637.176, 1262.63", \
            "43.9054, 62.5492, 100.868, 177.905, 331.082, 636.674, 1259.23", \
            "44.584, 62.8522, 100.792, 177.822, 331.767, 637.266, 1259.05", \
            "48.8682, 66.3516, 102.618, 177.536, 330.442, 636.457, 1261.69", \
            "53.408, 70.7338, 106.508, 180.067, 331.339, 636.909, 1263.78", \
            "61.864, 79.6197, 115.716, 188.253, 337.475, 642.07, 1269.72"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.6532, 41.091, 66.2572, 115.962, 215.896, 419.033, 833.095", \
            "28.6705, 41.0714, 66.0014, 115.484, 214.899, 416.945, 830.895", \
            "28.6272, 41.0175, 65.8237, 115.338, 214.548, 415.251, 826.511", \
            "28.6012, 40.878, 65.7951, 115.633, 215.139, 414.551, 821.172", \
            "29.7007, 41.7649, 66.4122, 116.034, 215.982, 415.917, 822.802", \
            "34.4969, 46.1057, 69.3192, 116.871, 214.752, 414.358, 824.717", \
            "39.177, 50.8964, 73.8437, 120.292, 216.225, 414.258, 824.585", \
            "47.6675, 60.2051, 83.9263, 129.818, 223.679, 419.357, 827.568"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "35.9636, 40.1057, 46.9512, 68.2263, 110.727, 197.223, 369.707, 709.921", \
            "36.9247, 41.1873, 48.1972, 69.6971, 112.388, 198.887, 371.306, 712.588", \
            "40.7991, 45.0578, 52.0911, 73.8201, 116.635, 202.053, 373.114, 715.11", \
            "48.6993, 52.8479, 59.889, 81.8303, 124.955, 210.789, 382.673, 726.566", \
            "56.9321, 61.0406, 68.1074, 90.0377, 133.035, 219.486, 392.766, 737.591", \
            "65.3875, 69.5181, 76.6267, 98.4771, 141.171, 227.878, 401.948, 746.898", \
            "80.2293, 84.4987, 91.7599, 113.578, 155.729, 242.366, 416.714, 761.111", \
            "98.9953, 103.578, 111.175, 133.289, 174.998, 261.169, 434.964, 778.5", \
            "119.147, 124.202, 132.309, 155.119, 196.791, 282.452, 455.49, 798.603", \
            "160.252, 166.592, 176.106, 201.241, 244.24, 329.847, 502.602, 847.131"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.5458, 27.3396, 31.928, 46.05, 74.1836, 131.508, 245.51, 471.49", \
            "26.0895, 28.9627, 33.6447, 47.8524, 76.0973, 133.486, 247.425, 473.869", \
            "30.3164, 33.1624, 37.8242, 52.1711, 80.6028, 137.209, 249.942, 476.736", \
            "38.6925, 41.4323, 46.0836, 60.5071, 89.0867, 145.756, 258.563, 486.401", \
            "47.3639, 50.0983, 54.7794, 69.1546, 97.6033, 154.599, 268.163, 496.495", \
            "56.1453, 58.9539, 63.6907, 78.004, 106.249, 163.413, 277.421, 505.608", \
            "71.1657, 74.2203, 79.176, 93.581, 121.54, 178.718, 292.836, 520.238", \
            "89.5279, 93.019, 98.4613, 113.452, 141.332, 198.315, 312.108, 538.871", \
            "108.758, 112.817, 118.973, 135.077, 163.305, 220.107, 333.61, 560.598", \
            "147.537, 152.981, 160.933, 180.3, 210.557, 267.829, 381.956, 611.939"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.6754, 50.9405, 63.0034, 101.312, 178.484, 334.805, 646.922, 1261.34", \
            "42.9826, 50.2901, 62.3854, 100.638, 177.594, 333.307, 645.483, 1264.5", \
            "43.1938, 50.5338, 62.6019, 100.771, 177.411, 331.161, 640.297, 1258.07", \
            "43.0711, 50.1881, 62.1149, 100.267, 177.276, 332.494, 642.343, 1258.05", \
            "43.3787, 50.1476, 61.8044, 99.579, 176.234, 332.94, 646.317, 1265.7", \
            "44.4507, 50.8612, 62.1861, 99.4418, 175.415, 332.51, 648.749, 1273.33", \
            "47.7196, 53.5622, 64.2817, 100.595, 175.215, 331.33, 649.688, 1281.35", \
            "53.5709, 58.8612, 68.8563, 103.982, 176.893, 330.361, 647.311, 1282.33", \
            "61.1786, 66.0961, 75.4528, 109.417, 180.646, 330.719, 643.42, 1277.02", \
            "79.0043, 83.7778, 92.484, 124.667, 193.178, 336.986, 639.125, 1262.57"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "30.3477, 35.119, 43.002, 67.793, 117.596, 219.288, 422.701, 824.239", \
            "29.7722, 34.6348, 42.5801, 67.3259, 117.017, 218.256, 421.304, 826.088", \
            "29.7189, 34.5954, 42.499, 67.2506, 117.203, 217.329, 417.536, 821.039", \
            "29.6148, 34.2343, 41.9716, 66.4555, 116.282, 217.051, 417.017, 818.243", \
            "30.5219, 34.8648, 42.3603, 66.2027, 114.959, 216.066, 418.498, 822.24", \
            "32.2325, 36.3417, 43.5773, 66.7643, 114.389, 215.134, 419.475, 826.589", \
            "36.2009, 39.9985, 46.8595, 69.1854, 115.147, 214.271, 419.46, 830.583", \
            "42.2574, 45.8077, 52.3114, 73.9004, 118.233, 214.571, 417.744, 830.266", \
            "49.5442, 52.9742, 59.2027, 80.2103, 123.234, 216.535, 415.932, 827.2", \
            "65.8384, 69.3511, 75.3605, 95.5684, 136.928, 225.515, 417.261, 822.489"\
          );
        }
      }
    }
  }
}
