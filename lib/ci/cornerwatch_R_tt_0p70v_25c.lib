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
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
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
            "17.7337, 21.1979, 27.401, 39.2611, 62.7037, 109.302, 203.238", \
            "19.1577, 22.6438, 28.8433, 40.6808, 64.1181, 110.762, 204.686", \
            "22.2446, 25.7469, 31.95, 43.8117, 67.3079, 113.984, 207.784", \
            "27.8231, 31.399, 37.6225, 49.4889, 73.0749, 119.889, 213.704", \
            "32.4611, 36.1035, 42.3586, 54.226, 77.8521, 124.747, 218.584", \
            "36.4087, 40.1112, 46.4068, 58.2813, 81.9202, 128.842, 222.673", \
            "42.9655, 46.789, 53.183, 65.0795, 88.7072, 135.606, 229.38", \
            "48.4015, 52.3493, 58.8487, 70.7672, 94.3683, 141.217, 234.927", \
            "57.368, 61.5433, 68.2332, 80.1928, 103.75, 150.536, 244.187", \
            "64.8315, 69.1839, 76.0179, 88.0204, 111.561, 158.359, 252.063"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.0846, 22.3313, 27.8025, 37.9523, 57.7483, 96.7894, 175.784", \
            "20.4915, 23.7844, 29.2802, 39.4349, 59.25, 98.4002, 177.559", \
            "23.6039, 26.8789, 32.3686, 42.5656, 62.4465, 101.66, 180.83", \
            "29.6728, 33.025, 38.5144, 48.6834, 68.5964, 107.925, 187.171", \
            "34.8934, 38.3682, 43.9126, 54.0734, 73.9817, 113.36, 192.618", \
            "39.3444, 42.9364, 48.5714, 58.7639, 78.6667, 118.052, 197.272", \
            "46.6732, 50.4692, 56.3256, 66.6375, 86.5401, 125.884, 204.972", \
            "52.6968, 56.6638, 62.7429, 73.188, 93.1051, 132.402, 211.356", \
            "62.6476, 66.8759, 73.3237, 83.9993, 103.979, 143.254, 222.057", \
            "71.0645, 75.4675, 82.1633, 93.0125, 113.079, 152.431, 231.252"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.9382, 17.0986, 29.6272, 54.8767, 106.071, 209.369, 415.421", \
            "10.914, 17.0782, 29.5765, 54.8459, 106.088, 209.312, 415.368", \
            "10.93, 17.0587, 29.5588, 54.8827, 106.146, 209.225, 415.114", \
            "11.3654, 17.3689, 29.7237, 54.9689, 106.231, 209.289, 415.053", \
            "12.0046, 17.888, 30.0299, 55.0963, 106.302, 209.388, 415.135", \
            "12.6943, 18.4729, 30.4005, 55.2683, 106.381, 209.466, 415.221", \
            "14.0604, 19.668, 31.2153, 55.7048, 106.58, 209.576, 415.347", \
            "15.3409, 20.8126, 32.0503, 56.2123, 106.834, 209.677, 415.439", \
            "17.623, 22.8822, 33.662, 57.3087, 107.46, 209.942, 415.634", \
            "19.6006, 24.6909, 35.1545, 58.4218, 108.179, 210.312, 415.905"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.0069, 14.9036, 24.5851, 44.1286, 83.8577, 164.329, 325.56", \
            "9.99455, 14.8668, 24.5018, 44.0634, 83.8908, 164.401, 325.525", \
            "10.0008, 14.7821, 24.4211, 44.0713, 83.9466, 164.367, 325.283", \
            "10.468, 15.1161, 24.6355, 44.2083, 84.0163, 164.392, 325.263", \
            "11.175, 15.7582, 25.1126, 44.4822, 84.1372, 164.475, 325.411", \
            "11.938, 16.4841, 25.6831, 44.8324, 84.3047, 164.565, 325.557", \
            "13.4385, 17.938, 26.8798, 45.6281, 84.7256, 164.751, 325.771", \
            "14.8323, 19.296, 28.0398, 46.4596, 85.2136, 164.961, 325.917", \
            "17.2963, 21.6934, 30.1558, 48.0916, 86.2849, 165.489, 326.184", \
            "19.4201, 23.751, 32.0234, 49.6298, 87.4043, 166.143, 326.528"\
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
      capacitance : 0.615102;
      rise_capacitance : 0.615092;
      fall_capacitance : 0.615102;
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
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.77003, 8.27962, 9.78281, 12.775, 15.7525, 21.6487, 27.48, 39.06, 50.6251, 73.8194, 97.0957, 190.92", \
            "8.28235, 9.81793, 11.2877, 14.227, 17.199, 23.1423, 29.0365, 40.7373, 52.3971, 75.6755, 98.9225, 192.255", \
            "11.2617, 12.9886, 14.5079, 17.4366, 20.377, 26.2893, 32.1923, 43.9427, 55.642, 78.9636, 102.247, 195.798", \
            "13.6814, 15.7637, 17.5133, 20.6643, 23.6721, 29.586, 35.4581, 47.146, 58.7929, 82.066, 105.38, 199.31", \
            "15.7014, 18.1669, 20.204, 23.6989, 26.8705, 32.903, 38.7995, 50.4627, 62.0628, 85.269, 108.575, 202.613", \
            "19.0021, 22.1648, 24.77, 29.0528, 32.7026, 39.2435, 45.381, 57.2283, 68.8652, 92.0356, 115.285, 208.898", \
            "21.6923, 25.4326, 28.5346, 33.5854, 37.7801, 45.022, 51.5799, 63.8825, 75.7354, 99.0456, 122.258, 215.065", \
            "26.0258, 30.6635, 34.5715, 40.9742, 46.2392, 55.0497, 62.6972, 76.3897, 89.042, 113.059, 136.369, 227.609", \
            "29.5356, 34.8655, 39.4224, 46.9763, 53.2193, 63.5944, 72.4362, 87.8052, 101.518, 126.61, 150.25, 240.578", \
            "32.5672, 38.4731, 43.585, 52.1514, 59.2849, 71.1484, 81.1806, 98.3017, 113.178, 139.538, 163.687, 253.781", \
            "35.3004, 41.7107, 47.3139, 56.7919, 64.7442, 78.0099, 89.1913, 108.046, 124.108, 151.826, 176.601, 266.979", \
            "40.2198, 47.5129, 53.9731, 65.0619, 74.4866, 90.3188, 103.636, 125.767, 144.121, 174.606, 200.822, 292.755"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.04031, 7.30381, 8.56347, 11.0831, 13.5951, 18.5521, 23.439, 33.1453, 42.8569, 62.3601, 81.9363, 160.958", \
            "7.53244, 8.83796, 10.0781, 12.5577, 15.0573, 20.0288, 24.9518, 34.7537, 44.5509, 64.1328, 83.6883, 162.294", \
            "10.2751, 11.8186, 13.1655, 15.7031, 18.1823, 23.0921, 27.9997, 37.8493, 47.7078, 67.3744, 86.9829, 165.693", \
            "12.3928, 14.2998, 15.9096, 18.7328, 21.323, 26.2899, 31.199, 41.0119, 50.8204, 70.4336, 90.0751, 169.118", \
            "14.123, 16.3848, 18.2811, 21.4829, 24.2887, 29.471, 34.4675, 44.3008, 54.0593, 73.5825, 93.2104, 172.356", \
            "16.9461, 19.8132, 22.2325, 26.2326, 29.5973, 35.4765, 40.8469, 50.9645, 60.7608, 80.2126, 99.7735, 178.475", \
            "19.2851, 22.6447, 25.505, 30.243, 34.1866, 40.8805, 46.7613, 57.4112, 67.438, 87.0312, 106.56, 184.422", \
            "23.1267, 27.275, 30.8493, 36.8346, 41.8157, 50.094, 57.1033, 69.2121, 80.0978, 100.502, 120.193, 196.495", \
            "26.2385, 31.0258, 35.1851, 42.2033, 48.0645, 57.7695, 65.9024, 79.6841, 91.7103, 113.375, 133.528, 209.071", \
            "28.8688, 34.2026, 38.8687, 46.7842, 53.4193, 64.423, 73.6348, 89.1304, 102.402, 125.559, 146.39, 221.977", \
            "31.1699, 36.9852, 42.1008, 50.8186, 58.1558, 70.3646, 80.6046, 97.7822, 112.316, 137.064, 158.711, 234.949", \
            "35.1293, 41.7755, 47.6661, 57.7892, 66.3838, 80.7981, 92.9494, 113.29, 130.248, 158.204, 181.689, 260.357"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.8905, 12.0304, 15.2351, 21.6614, 28.0746, 40.8549, 53.5958, 79.0399, 104.488, 155.465, 206.56, 411.24", \
            "9.28501, 12.2787, 15.3765, 21.6725, 28.035, 40.8424, 53.6839, 79.3623, 104.987, 156.073, 207.049, 410.932", \
            "11.3264, 13.9799, 16.7653, 22.5888, 28.6368, 41.0837, 53.7565, 79.3777, 105.106, 156.424, 207.478, 411.428", \
            "13.7766, 16.3019, 18.8942, 24.3263, 30.0317, 41.9408, 54.2252, 79.3694, 104.876, 156.115, 207.298, 412.512", \
            "16.1701, 18.7463, 21.2848, 26.4897, 31.9216, 43.307, 55.15, 79.64, 104.726, 155.586, 206.765, 413.298", \
            "20.4745, 23.4184, 26.0991, 31.223, 36.3498, 46.9544, 58.0303, 81.2235, 105.323, 154.998, 205.767, 413.723", \
            "24.1564, 27.5932, 30.5791, 35.9413, 41.0323, 51.2521, 61.8239, 84.0174, 107.24, 155.627, 205.666, 413.385", \
            "30.2256, 34.6413, 38.3799, 44.6841, 50.209, 60.5318, 70.751, 91.7999, 113.76, 159.9, 208.253, 412.713", \
            "35.3211, 40.5826, 45.0701, 52.5268, 58.8028, 69.8549, 80.2328, 100.862, 122.046, 166.492, 213.309, 413.289", \
            "39.9605, 45.9543, 51.1298, 59.7325, 66.84, 78.8574, 89.6273, 110.228, 130.949, 174.161, 219.719, 415.312", \
            "44.3867, 51.0358, 56.8342, 66.5042, 74.424, 87.4593, 98.717, 119.503, 139.968, 182.296, 226.859, 418.556", \
            "52.9758, 60.7898, 67.6711, 79.1993, 88.5702, 103.522, 115.804, 137.259, 157.59, 198.883, 242.083, 427.635"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.92249, 9.36298, 11.8536, 16.8508, 21.8555, 31.8547, 41.8145, 61.6519, 81.4615, 121.142, 160.919, 320.292", \
            "7.39772, 9.72049, 12.0945, 16.9202, 21.8312, 31.7753, 41.76, 61.7212, 81.6591, 121.475, 161.224, 320.064", \
            "9.41984, 11.5176, 13.6252, 17.9898, 22.5721, 32.1329, 41.9334, 61.7864, 81.7593, 121.723, 161.569, 320.795", \
            "11.6302, 13.7281, 15.7363, 19.8088, 24.0881, 33.147, 42.5865, 61.98, 81.6914, 121.442, 161.312, 321.656", \
            "13.6878, 15.93, 17.9808, 21.9618, 26.0419, 34.6595, 43.7186, 62.5403, 81.8526, 121.153, 160.902, 322.136", \
            "17.2929, 19.9573, 22.2696, 26.4076, 30.3603, 38.4407, 46.9133, 64.707, 83.1964, 121.382, 160.587, 322.181", \
            "20.4048, 23.4896, 26.1159, 30.603, 34.6555, 42.5894, 50.7502, 67.8445, 85.6762, 122.799, 161.282, 321.777", \
            "25.7772, 29.5645, 32.7814, 38.1141, 42.6615, 50.9611, 59.0648, 75.563, 92.5864, 128.06, 165.092, 321.53", \
            "30.5358, 34.8851, 38.6208, 44.8117, 49.9876, 59.0448, 67.486, 84.0186, 100.687, 135.071, 170.894, 322.896", \
            "34.9855, 39.8171, 44.0156, 51.0181, 56.8394, 66.7819, 75.7252, 92.6044, 109.178, 142.862, 177.744, 325.791", \
            "39.2711, 44.5407, 49.1598, 56.9154, 63.3598, 74.2084, 83.7128, 101.086, 117.713, 150.961, 185.125, 329.844", \
            "47.5995, 53.6799, 59.0533, 68.1578, 75.7433, 88.3091, 98.9353, 117.435, 134.38, 167.239, 200.46, 340.186"\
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
      capacitance : 0.489072;
      rise_capacitance : 0.489072;
      fall_capacitance : 0.47636;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515264;
      rise_capacitance : 0.515264;
      fall_capacitance : 0.515168;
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.7392, 8.91233, 10.0683, 12.307, 14.5071, 18.8916, 23.2677, 31.9696, 40.6176, 57.8592, 75.1255, 145.237", \
            "9.37573, 10.4952, 11.6084, 13.8099, 16.0105, 20.4351, 24.8618, 33.6516, 42.363, 59.6769, 76.9697, 147.015", \
            "12.4502, 13.6275, 14.7514, 16.9453, 19.1369, 23.5614, 28.0016, 36.8279, 45.5738, 62.94, 80.2667, 150.284", \
            "15.1073, 16.4908, 17.7509, 20.0999, 22.3617, 26.8223, 31.2502, 40.0267, 48.7298, 66.0551, 83.3899, 153.476", \
            "17.3934, 19.024, 20.4707, 23.0671, 25.4699, 30.0564, 34.5208, 43.2835, 51.9411, 69.1894, 86.4911, 156.514", \
            "21.1892, 23.2966, 25.1359, 28.3086, 31.0978, 36.1446, 40.8522, 49.8088, 58.4907, 75.6595, 92.8745, 162.527", \
            "24.3279, 26.837, 29.0296, 32.7682, 35.9899, 41.6555, 46.7713, 56.1808, 65.0587, 82.3242, 99.5059, 168.749", \
            "29.5264, 32.639, 35.3962, 40.1268, 44.2006, 51.2571, 57.4179, 68.1685, 77.7784, 95.6718, 113.019, 181.889", \
            "33.9279, 37.4773, 40.6673, 46.2257, 51.0758, 59.5081, 66.7861, 79.0989, 89.6638, 108.541, 126.31, 195.497", \
            "41.5402, 45.739, 49.6003, 56.5149, 62.6961, 73.5781, 82.9324, 98.3436, 110.98, 132.277, 151.336, 222.56", \
            "48.3032, 53.0335, 57.4503, 65.501, 72.802, 85.7476, 96.8776, 115.066, 129.696, 153.564, 174.181, 248.436"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.19736, 8.36334, 9.48801, 11.6563, 13.7997, 18.1107, 22.4492, 31.1239, 39.7537, 56.9182, 74.0626, 143.515", \
            "8.39821, 9.5213, 10.6222, 12.7875, 14.9522, 19.3085, 23.6791, 32.3982, 41.0609, 58.2629, 75.4108, 144.666", \
            "10.368, 11.5803, 12.7583, 15.0418, 17.2755, 21.6749, 26.0347, 34.714, 43.3621, 60.5986, 77.8122, 147.143", \
            "12.0272, 13.4043, 14.7117, 17.1734, 19.5088, 23.9852, 28.3499, 36.9908, 45.6043, 62.8293, 80.0858, 149.561", \
            "13.4352, 14.9864, 16.4326, 19.0928, 21.5545, 26.1646, 30.585, 39.2512, 47.8557, 65.063, 82.3255, 151.79", \
            "15.7181, 17.6049, 19.3274, 22.4026, 25.1569, 30.1498, 34.7989, 43.6911, 52.3819, 69.6314, 86.8884, 156.09", \
            "17.5353, 19.7331, 21.7191, 25.208, 28.278, 33.7339, 38.7026, 47.9802, 56.8729, 74.2919, 91.5832, 160.485", \
            "20.3591, 23.1109, 25.5734, 29.8413, 33.5409, 39.9901, 45.707, 55.9939, 65.498, 83.5454, 101.079, 169.777", \
            "22.5256, 25.7586, 28.6375, 33.609, 37.901, 45.3286, 51.8232, 63.2329, 73.4776, 92.3823, 110.345, 179.425", \
            "25.7433, 29.7799, 33.363, 39.5574, 44.9077, 54.1233, 62.0799, 75.7019, 87.504, 108.384, 127.5, 198.463", \
            "28.1049, 32.7957, 36.9615, 44.1896, 50.45, 61.2177, 70.4586, 86.088, 99.3755, 122.277, 142.695, 216.277"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.89746, 12.263, 14.6745, 19.4869, 24.2811, 33.8381, 43.3671, 62.4045, 81.4734, 119.734, 158.059, 310.758", \
            "10.1836, 12.4401, 14.7723, 19.5011, 24.2668, 33.8331, 43.4064, 62.5625, 81.7452, 120.147, 158.499, 311.095", \
            "11.9873, 14.0489, 16.1705, 20.5429, 25.0427, 34.266, 43.6436, 62.6071, 81.7077, 120.05, 158.412, 311.849", \
            "14.2824, 16.2815, 18.2524, 22.2857, 26.4877, 35.2766, 44.3627, 62.9381, 81.7746, 119.804, 158.067, 312.45", \
            "16.5569, 18.6132, 20.5396, 24.3874, 28.3858, 36.8289, 45.6456, 63.799, 82.2985, 119.847, 157.856, 312.584", \
            "20.657, 23.0323, 25.1036, 28.9798, 32.8561, 40.9392, 49.3768, 66.8011, 84.6245, 121.046, 158.259, 312.009", \
            "24.2033, 26.993, 29.3564, 33.5619, 37.5661, 45.6334, 53.9017, 70.8293, 88.0915, 123.423, 159.704, 311.162", \
            "30.2131, 33.7935, 36.8056, 41.9451, 46.5317, 55.1454, 63.5102, 80.0382, 96.572, 130.182, 164.756, 310.729", \
            "35.3746, 39.596, 43.175, 49.2543, 54.5493, 64.0453, 72.8233, 89.4638, 105.67, 138.171, 171.472, 312.643", \
            "44.4328, 49.6211, 54.0848, 61.7603, 68.3945, 79.796, 89.6926, 107.236, 123.46, 154.988, 186.847, 321.533", \
            "52.6551, 58.618, 63.7876, 72.7503, 80.4966, 93.5835, 104.588, 123.295, 139.944, 171.415, 202.733, 333.868"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.38168, 10.605, 12.8525, 17.3399, 21.822, 30.7768, 39.7127, 57.5598, 75.4267, 111.259, 147.135, 290.19", \
            "8.67831, 10.834, 13.0228, 17.4351, 21.8729, 30.7852, 39.7175, 57.6213, 75.5739, 111.539, 147.459, 290.337", \
            "9.7575, 11.8416, 13.9324, 18.1622, 22.4518, 31.1562, 39.9616, 57.7342, 75.6251, 111.52, 147.391, 290.512", \
            "11.1281, 13.2034, 15.2323, 19.3044, 23.4427, 31.909, 40.5428, 58.0679, 75.775, 111.424, 147.176, 290.69", \
            "12.5433, 14.6512, 16.6631, 20.6506, 24.6872, 32.9661, 41.4437, 58.706, 76.1894, 111.504, 147.065, 290.739", \
            "15.285, 17.5242, 19.5929, 23.5804, 27.547, 35.6255, 43.8878, 60.7152, 77.7735, 112.358, 147.412, 290.636", \
            "17.8801, 20.2799, 22.4586, 26.5649, 30.5722, 38.625, 46.7934, 63.3396, 80.0605, 113.967, 148.457, 290.533", \
            "22.7331, 25.4486, 27.8735, 32.3297, 36.5631, 44.8471, 53.0603, 69.3861, 85.6739, 118.512, 151.958, 291.026", \
            "27.2672, 30.27, 32.928, 37.7608, 42.2867, 50.9615, 59.3721, 75.7387, 91.8122, 123.926, 156.549, 292.731", \
            "35.7341, 39.2636, 42.3517, 47.9104, 53.0338, 62.5695, 71.4922, 88.2346, 104.213, 135.554, 167.137, 298.988", \
            "43.7254, 47.7604, 51.2575, 57.4904, 63.1583, 73.4812, 82.8958, 100.101, 116.174, 147.247, 178.315, 307.461"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.97863, 9.40527, 11.6896, 13.9219, 18.3547, 22.7846, 31.6148, 40.3713, 57.7045, 74.946, 144.726", \
            "8.59152, 10.9252, 13.1306, 15.34, 19.797, 24.2704, 33.1778, 41.9983, 59.4402, 76.7661, 146.643", \
            "11.3938, 13.9631, 16.2082, 18.415, 22.8513, 27.3078, 36.2026, 45.0408, 62.5886, 80.056, 150.072", \
            "13.7291, 16.743, 19.2137, 21.5383, 26.0611, 30.5189, 39.3525, 48.1344, 65.6432, 83.1249, 152.948", \
            "15.7221, 19.2251, 22.0146, 24.5415, 29.2694, 33.7971, 42.6269, 51.36, 68.7873, 86.2165, 155.684", \
            "19.0226, 23.4633, 26.9575, 29.9813, 35.3049, 40.1325, 49.1836, 57.9486, 75.3013, 92.618, 161.37", \
            "21.7382, 26.9851, 31.1466, 34.6795, 40.6972, 45.9587, 55.4813, 64.4604, 81.9441, 99.2451, 167.506", \
            "26.1993, 32.6817, 37.9651, 42.4279, 49.8756, 56.1807, 67.0787, 76.8656, 95.1405, 112.734, 180.724", \
            "29.9488, 37.338, 43.5157, 48.7797, 57.5837, 64.9852, 77.4967, 88.3539, 107.849, 126.034, 194.447", \
            "33.2967, 41.4162, 48.343, 54.3063, 64.3541, 72.8147, 86.972, 98.9872, 119.895, 138.833, 208.112", \
            "36.3829, 45.1353, 52.7172, 59.3047, 70.4909, 79.9461, 95.6954, 108.87, 131.252, 151.024, 221.46", \
            "42.0313, 51.8992, 60.6177, 68.3001, 81.5095, 92.7549, 111.425, 126.789, 152.076, 173.592, 246.851"\
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.89403, 9.25047, 11.4827, 13.662, 17.9938, 22.3382, 31.038, 39.699, 56.8889, 74.0068, 143.198", \
            "8.37061, 10.6541, 12.7983, 14.9502, 19.3055, 23.691, 32.4493, 41.1434, 58.3723, 75.5149, 144.666", \
            "10.7811, 13.4009, 15.627, 17.7895, 22.1247, 26.4888, 35.2317, 43.9441, 61.2865, 78.5877, 147.937", \
            "12.6713, 15.7752, 18.2653, 20.5777, 25.044, 29.4326, 38.1309, 46.7928, 64.1137, 81.4523, 150.633", \
            "14.2405, 17.8181, 20.6439, 23.1902, 27.9255, 32.4251, 41.1501, 49.7685, 67.0077, 84.2929, 153.09", \
            "16.7699, 21.1975, 24.719, 27.7994, 33.2349, 38.1137, 47.1341, 55.8046, 72.9591, 90.1019, 158.073", \
            "18.7816, 23.9369, 28.0964, 31.6915, 37.8675, 43.2268, 52.7799, 61.6922, 78.9808, 96.0834, 163.469", \
            "21.9273, 28.2556, 33.4913, 37.9854, 45.5639, 51.9727, 62.9518, 72.7198, 90.8419, 108.235, 175.308", \
            "24.4117, 31.6497, 37.7564, 43.0061, 51.8475, 59.3004, 71.8773, 82.7432, 102.146, 120.172, 187.784", \
            "26.52, 34.4974, 41.3293, 47.2289, 57.2077, 65.6491, 79.8257, 91.8621, 112.743, 131.586, 200.29", \
            "28.3879, 36.9922, 44.4444, 50.915, 61.9242, 71.2859, 86.9956, 100.196, 122.618, 142.375, 212.527", \
            "31.6638, 41.3123, 49.7932, 57.2381, 70.0544, 81.0572, 99.5573, 114.944, 140.409, 162.096, 235.76"\
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.58288, 13.2709, 18.1074, 22.9373, 32.5363, 42.0722, 61.065, 80.0518, 118.13, 156.328, 309.427", \
            "8.87461, 13.3276, 18.0671, 22.8621, 32.4782, 42.0893, 61.2932, 80.4834, 118.787, 156.948, 308.734", \
            "10.7411, 14.7097, 19.0453, 23.5522, 32.813, 42.239, 61.3121, 80.5096, 118.928, 157.188, 309.141", \
            "13.0675, 16.9459, 20.9568, 25.132, 33.8568, 42.9072, 61.517, 80.458, 118.678, 156.981, 310.036", \
            "15.3306, 19.4158, 23.2715, 27.2016, 35.4506, 44.123, 62.2013, 80.787, 118.614, 156.818, 310.765", \
            "19.3526, 24.1572, 28.1133, 31.8715, 39.5668, 47.6893, 64.8362, 82.6711, 119.448, 157.115, 311.473", \
            "22.8256, 28.3672, 32.7077, 36.5887, 44.1865, 52.0506, 68.5528, 85.7338, 121.41, 158.311, 311.598", \
            "28.7747, 35.4829, 40.7751, 45.281, 53.4662, 61.406, 77.3482, 93.6283, 127.457, 162.796, 312.114", \
            "33.9121, 41.4833, 47.7112, 53.0057, 62.2399, 70.6676, 86.6568, 102.459, 134.989, 169.047, 314.117", \
            "38.5592, 46.8761, 53.9998, 60.1022, 70.5092, 79.585, 95.9256, 111.511, 143.164, 176.241, 317.564", \
            "42.907, 51.9345, 59.9115, 66.7922, 78.3641, 88.1298, 104.964, 120.495, 151.568, 183.906, 322.083", \
            "51.1137, 61.536, 71.0783, 79.3692, 93.0671, 104.144, 122.1, 137.8, 168.298, 199.677, 333.096"\
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.49723, 12.8993, 17.4155, 21.9204, 30.884, 39.8044, 57.5912, 75.3748, 111.022, 146.768, 290.105", \
            "8.90364, 13.0245, 17.3942, 21.8336, 30.7846, 39.7649, 57.738, 75.6997, 111.539, 147.256, 289.607", \
            "10.8636, 14.5307, 18.4852, 22.624, 31.1942, 39.9609, 57.7424, 75.6571, 111.551, 147.37, 290.002", \
            "12.958, 16.6696, 20.4064, 24.2899, 32.4027, 40.8128, 58.0997, 75.7039, 111.305, 147.087, 290.361", \
            "14.8743, 18.9059, 22.6063, 26.3404, 34.0964, 42.1817, 58.9565, 76.1829, 111.312, 146.894, 290.472", \
            "18.2082, 23.0287, 26.9699, 30.673, 38.0972, 45.7754, 61.7676, 78.3024, 112.367, 147.287, 290.362", \
            "21.1455, 26.6202, 30.9553, 34.8349, 42.3091, 49.8684, 65.4313, 81.4575, 114.563, 148.732, 290.312", \
            "26.4495, 32.7692, 37.8785, 42.3223, 50.4619, 58.285, 73.7173, 89.214, 120.971, 153.836, 291.542", \
            "31.2918, 38.1364, 43.9172, 48.98, 58.0499, 66.4246, 82.2325, 97.6073, 128.614, 160.548, 294.609", \
            "35.8163, 43.0958, 49.4913, 55.1519, 65.1756, 74.1754, 90.5541, 106.011, 136.63, 167.918, 298.944", \
            "40.1182, 47.8248, 54.7989, 61.018, 71.9448, 81.5595, 98.5625, 114.198, 144.647, 175.487, 304.056", \
            "48.2996, 56.8951, 64.9323, 72.1436, 84.6575, 95.3668, 113.567, 129.669, 160.128, 190.455, 315.467"\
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
      capacitance : 1.09745;
      rise_capacitance : 1.09745;
      fall_capacitance : 1.06504;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.946906;
      rise_capacitance : 0.946906;
      fall_capacitance : 0.915231;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.586112;
      rise_capacitance : 0.586112;
      fall_capacitance : 0.586108;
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "13.7688, 17.011, 20.0644, 23.0162, 28.8224, 34.5875, 46.0626, 57.4903, 80.2888, 103.098, 148.952, 195.282", \
            "14.7422, 17.9527, 21.0218, 24.0101, 29.9039, 35.7544, 47.3732, 58.9118, 81.8706, 104.799, 150.865, 197.428", \
            "17.3208, 20.4232, 23.4299, 26.3972, 32.2955, 38.163, 49.7978, 61.3301, 84.2708, 107.218, 153.457, 200.317", \
            "22.3432, 25.8342, 28.9992, 32.021, 37.8915, 43.6629, 55.0671, 66.3956, 89.0796, 111.942, 158.289, 205.363", \
            "26.4158, 30.5745, 34.1414, 37.408, 43.5345, 49.4093, 60.8456, 72.1282, 94.6918, 117.461, 163.666, 210.547", \
            "29.7819, 34.5867, 38.6049, 42.1946, 48.7608, 54.9185, 66.6744, 78.1041, 100.743, 123.47, 169.446, 215.967", \
            "35.2036, 41.0708, 45.947, 50.239, 57.917, 64.9176, 77.818, 89.9213, 113.153, 135.975, 181.532, 227.285", \
            "39.6051, 46.3044, 51.9448, 56.9203, 65.776, 73.7433, 88.0681, 101.096, 125.28, 148.41, 193.799, 239.013", \
            "46.9374, 54.9588, 61.9255, 68.1396, 79.2106, 89.0664, 106.309, 121.361, 147.894, 172.104, 218.063, 263.076", \
            "53.3635, 62.4944, 70.6202, 77.931, 90.9714, 102.516, 122.428, 139.422, 168.447, 194.085, 241.484, 287.155"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.9479, 13.4491, 15.7691, 17.9883, 22.3465, 26.6947, 35.4009, 44.0918, 61.4013, 78.6705, 113.369, 148.544", \
            "12.1018, 14.5702, 16.8941, 19.1371, 23.5623, 27.9762, 36.7766, 45.5196, 62.8719, 80.1575, 114.901, 150.16", \
            "14.7659, 17.2059, 19.5053, 21.7524, 26.2147, 30.6594, 39.4716, 48.1929, 65.5063, 82.801, 117.667, 153.079", \
            "19.4209, 22.3433, 24.921, 27.3421, 31.9602, 36.4151, 45.0752, 53.6011, 70.6415, 87.8392, 122.762, 158.229", \
            "23.044, 26.604, 29.649, 32.4143, 37.4795, 42.1752, 51.0031, 59.5214, 76.4367, 93.5217, 128.261, 163.469", \
            "26.0295, 30.1716, 33.6862, 36.8321, 42.4764, 47.5738, 56.8631, 65.5846, 82.5977, 99.6406, 134.153, 168.999", \
            "30.8813, 35.9742, 40.3001, 44.1546, 51.0037, 57.0705, 67.7252, 77.2637, 95.0181, 112.233, 146.429, 180.617", \
            "34.8315, 40.6839, 45.6748, 50.1319, 58.0743, 65.1061, 77.3066, 87.9331, 106.908, 124.601, 158.834, 192.655", \
            "41.2425, 48.3172, 54.3988, 59.8498, 69.6354, 78.3765, 93.5556, 106.522, 128.535, 147.813, 183.219, 217.243", \
            "46.5576, 54.6347, 61.644, 67.9457, 79.3038, 89.5123, 107.33, 122.496, 147.676, 168.939, 206.489, 241.582"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "16.3253, 22.4373, 28.6303, 34.7984, 47.1151, 59.4413, 84.1763, 109.022, 158.907, 208.86, 308.56, 407.784", \
            "16.2715, 22.3327, 28.5284, 34.7163, 47.0884, 59.4705, 84.294, 109.189, 159.07, 208.925, 308.318, 407.266", \
            "16.9334, 22.6238, 28.6265, 34.6911, 46.9194, 59.2399, 84.0527, 108.985, 158.927, 208.798, 308.262, 407.601", \
            "20.8173, 26.1064, 31.5619, 37.1176, 48.5153, 60.2166, 84.2062, 108.665, 158.263, 208.269, 308.884, 410.266", \
            "25.1092, 30.6043, 35.8892, 41.167, 51.947, 63.0591, 86.0662, 109.801, 158.564, 208.334, 309.597, 412.497", \
            "28.9523, 34.9211, 40.3193, 45.5446, 56.0181, 66.7376, 88.9646, 112.024, 159.792, 208.973, 309.943, 413.289", \
            "35.3746, 42.4517, 48.4756, 54.0051, 64.5692, 75.0417, 96.3954, 118.43, 164.208, 211.717, 310.406, 412.536", \
            "40.7217, 48.8129, 55.6366, 61.7391, 72.967, 83.6842, 104.847, 126.249, 170.357, 216.178, 311.974, 411.828", \
            "49.8585, 59.597, 68.0127, 75.458, 88.619, 100.446, 122.25, 143.181, 185.187, 228.544, 319.564, 415.034", \
            "58.1589, 69.2226, 79.0438, 87.744, 102.837, 115.909, 138.828, 159.889, 201.059, 243.111, 331.163, 423.486"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.1558, 16.6502, 21.1307, 25.5951, 34.5532, 43.5421, 61.5759, 79.6829, 116.079, 152.602, 225.691, 298.674", \
            "12.1341, 16.5378, 21.0179, 25.5031, 34.51, 43.5445, 61.6567, 79.8239, 116.289, 152.829, 225.893, 298.898", \
            "13.1683, 17.07, 21.2928, 25.624, 34.4391, 43.3541, 61.3243, 79.411, 115.799, 152.341, 225.668, 299.325", \
            "16.8856, 20.6237, 24.5109, 28.4687, 36.5659, 44.8623, 61.8698, 79.2617, 114.8, 150.993, 224.629, 299.522", \
            "20.4652, 24.6465, 28.614, 32.4662, 40.1502, 47.978, 64.1387, 80.8535, 115.461, 151.15, 224.611, 299.966", \
            "23.716, 28.4116, 32.5965, 36.4931, 44.0421, 51.6304, 67.2715, 83.5037, 117.303, 152.387, 225.12, 300.141", \
            "29.5226, 35.0731, 39.7614, 43.9495, 51.7396, 59.3288, 74.6495, 90.3614, 122.895, 156.665, 227.015, 300.026", \
            "34.6544, 40.8843, 46.0918, 50.7025, 59.1089, 67.0686, 82.6332, 98.1912, 129.854, 162.443, 230.239, 300.797", \
            "43.5877, 51.0575, 57.3811, 62.9959, 73.0398, 82.1483, 98.8817, 114.668, 145.482, 176.493, 240.492, 307.101", \
            "51.63, 60.3294, 67.8236, 74.4819, 86.2162, 96.536, 114.645, 130.961, 161.699, 192.009, 253.961, 318.175"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.3683, 15.3402, 18.3014, 21.2244, 27.0067, 32.7512, 44.2093, 55.669, 101.711, 194.928", \
            "13.495, 16.4624, 19.4315, 22.3814, 28.2387, 34.0617, 45.6606, 57.2353, 103.537, 196.741", \
            "15.7689, 18.8363, 21.8448, 24.8128, 30.693, 36.5371, 48.1754, 59.7814, 106.129, 199.185", \
            "19.8726, 23.3476, 26.574, 29.6428, 35.5761, 41.4054, 52.989, 64.5628, 110.998, 204.41", \
            "26.1162, 30.387, 34.2766, 37.8368, 44.3992, 50.5928, 62.563, 74.3214, 120.932, 214.136", \
            "30.8151, 35.7368, 40.2931, 44.4378, 51.9076, 58.7511, 71.5479, 83.7589, 130.804, 223.5", \
            "34.6823, 40.1776, 45.3355, 50.0374, 58.44, 66.0056, 79.7929, 92.5968, 140.43, 233.005", \
            "41.1169, 47.6521, 53.857, 59.5423, 69.6478, 78.5879, 94.3686, 108.482, 158.618, 252.089", \
            "46.647, 54.1606, 61.2766, 67.8017, 79.3657, 89.5015, 107.08, 122.464, 175.303, 270.552"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "9.93208, 12.1906, 14.4431, 16.652, 21.0146, 25.3675, 34.1058, 42.8693, 77.8987, 148.273", \
            "11.3124, 13.5801, 15.837, 18.0627, 22.4692, 26.8609, 35.6558, 44.4572, 79.5214, 149.652", \
            "13.7023, 16.0647, 18.3386, 20.5655, 24.9787, 29.3854, 38.2135, 47.0459, 82.2276, 152.342", \
            "17.4399, 20.2383, 22.7647, 25.1236, 29.6448, 34.0756, 42.8807, 51.6804, 86.9116, 157.189", \
            "22.8355, 26.4201, 29.6378, 32.5209, 37.7385, 42.5862, 51.8197, 60.7997, 96.1321, 166.089", \
            "26.8884, 31.0817, 34.9216, 38.3544, 44.4343, 49.9114, 59.9711, 69.4324, 105.398, 175.289", \
            "30.1856, 34.9302, 39.3093, 43.2432, 50.173, 56.3243, 67.3495, 77.4341, 114.445, 184.742", \
            "35.423, 41.2049, 46.523, 51.3395, 59.8285, 67.277, 80.265, 91.7124, 131.42, 203.439", \
            "39.589, 46.3462, 52.4986, 58.0868, 67.95, 76.5633, 91.3706, 104.148, 146.796, 221.097"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "16.3746, 22.3756, 28.5809, 34.7798, 47.1089, 59.3876, 83.9633, 108.662, 208.281, 407.469", \
            "16.4825, 22.4125, 28.556, 34.7209, 47.0403, 59.3542, 84.0507, 108.875, 208.731, 407.592", \
            "17.2749, 22.9958, 28.9784, 35.0338, 47.2199, 59.4536, 84.0362, 108.754, 208.159, 406.917", \
            "20.218, 25.6621, 31.2802, 37.0196, 48.7127, 60.567, 84.5582, 108.821, 207.45, 408.103", \
            "26.4555, 32.0768, 37.502, 42.9484, 54.0132, 65.2682, 88.1693, 111.486, 207.886, 408.769", \
            "31.9447, 38.0684, 43.769, 49.331, 60.3582, 71.3962, 93.6674, 116.288, 210.239, 408.055", \
            "36.8862, 43.5358, 49.6918, 55.5667, 66.8856, 77.9506, 99.9399, 122.116, 214.08, 408.347", \
            "45.9932, 53.57, 60.7026, 67.3475, 79.5889, 91.0384, 113.06, 134.868, 224.358, 412.823", \
            "54.6696, 63.0438, 71.0293, 78.3773, 91.5535, 103.511, 125.925, 147.752, 236.13, 420.772"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.1294, 16.5713, 21.0942, 25.6172, 34.6292, 43.603, 61.5443, 79.5773, 152.515, 298.514", \
            "12.2317, 16.6296, 21.0863, 25.5617, 34.5348, 43.5159, 61.5239, 79.6372, 152.761, 298.663", \
            "13.0157, 17.2751, 21.6055, 25.9881, 34.8395, 43.7425, 61.6419, 79.6631, 152.446, 298.36", \
            "15.5663, 19.6828, 23.7987, 27.9608, 36.4082, 44.9677, 62.316, 79.911, 151.878, 299.081", \
            "21.0418, 25.3984, 29.5382, 33.5762, 41.5935, 49.6714, 66.1161, 82.9174, 152.8, 299.434", \
            "26.1233, 30.8574, 35.2969, 39.5097, 47.6158, 55.5969, 71.6285, 87.9092, 155.722, 299.485", \
            "30.8473, 35.9192, 40.7271, 45.2325, 53.6762, 61.7706, 77.7011, 93.6855, 159.886, 300.62", \
            "39.7151, 45.3565, 50.886, 56.0336, 65.3496, 73.8915, 90.0477, 105.845, 170.151, 306.173", \
            "48.2519, 54.4323, 60.5964, 66.3126, 76.4471, 85.4721, 102.046, 117.917, 181.457, 314.559"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.1542, 14.2244, 17.214, 20.1706, 26.0635, 31.9391, 43.6134, 55.1916, 78.1974, 101.175, 194.277", \
            "12.3121, 15.4468, 18.4601, 21.4295, 27.338, 33.2267, 44.9362, 56.5629, 79.6834, 102.783, 196.523", \
            "15.0546, 18.1932, 21.1703, 24.1166, 29.997, 35.8624, 47.5338, 59.1398, 82.2647, 105.415, 199.659", \
            "19.8506, 23.5186, 26.7588, 29.833, 35.7791, 41.6141, 53.1746, 64.6906, 87.7401, 110.916, 205.344", \
            "23.5658, 27.978, 31.7366, 35.1422, 41.4424, 47.4394, 59.1166, 70.6508, 93.656, 116.756, 210.547", \
            "26.6015, 31.6946, 35.9936, 39.7978, 46.6229, 52.9395, 64.9598, 76.6431, 99.7001, 122.709, 215.589", \
            "31.4747, 37.6659, 42.9412, 47.5647, 55.6464, 62.8521, 75.9782, 88.2491, 111.738, 134.72, 226.07", \
            "35.4133, 42.4908, 48.6163, 54.0114, 63.3866, 71.5896, 86.0685, 99.1497, 123.422, 146.64, 237.244", \
            "41.8941, 50.4736, 58.0575, 64.8094, 76.5512, 86.6743, 103.943, 118.865, 145.246, 169.472, 260.384", \
            "47.4413, 57.3535, 66.1883, 74.0943, 87.8617, 99.671, 119.517, 136.266, 164.97, 190.527, 283.15"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.90994, 11.2397, 13.5003, 15.7337, 20.1876, 24.6416, 33.5245, 42.3452, 59.833, 77.239, 147.664", \
            "10.1661, 12.5396, 14.836, 17.0884, 21.5575, 26.0173, 34.9111, 43.7493, 61.2896, 78.7684, 149.672", \
            "12.9087, 15.3516, 17.6679, 19.9304, 24.4014, 28.8459, 37.688, 46.4765, 63.969, 81.4752, 152.88", \
            "17.3663, 20.4362, 23.1285, 25.6147, 30.2867, 34.7771, 43.5549, 52.2358, 69.5854, 87.0661, 158.559", \
            "20.6461, 24.4331, 27.6951, 30.5906, 35.7685, 40.5343, 49.5569, 58.3152, 75.6798, 93.1292, 164.12", \
            "23.3069, 27.7003, 31.5006, 34.8301, 40.6332, 45.8127, 55.3195, 64.3252, 81.8824, 99.3459, 169.688", \
            "27.6275, 32.9599, 37.6468, 41.7663, 48.8591, 55.0142, 65.8425, 75.6475, 93.9856, 111.676, 181.054", \
            "31.1317, 37.2136, 42.6145, 47.4076, 55.6944, 62.8382, 75.1389, 85.9314, 105.376, 123.537, 192.693", \
            "36.7416, 44.0917, 50.6598, 56.5661, 66.9049, 75.8436, 91.0071, 103.88, 125.936, 145.49, 215.969", \
            "41.2823, 49.7515, 57.3089, 64.1453, 76.2061, 86.6845, 104.408, 119.249, 143.992, 165.2, 238.356"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.2261, 22.3603, 28.5888, 34.8134, 47.2356, 59.631, 84.4199, 109.258, 159.058, 208.921, 407.954", \
            "16.3334, 22.3524, 28.5559, 34.778, 47.2409, 59.7182, 84.7064, 109.708, 159.61, 209.295, 406.654", \
            "17.896, 23.3073, 29.1706, 35.1579, 47.2947, 59.5575, 84.3219, 109.267, 159.27, 209.135, 407.28", \
            "22.7026, 27.5332, 32.8068, 38.2586, 49.4846, 61.0108, 84.6987, 108.973, 158.454, 208.454, 409.271", \
            "27.355, 32.2837, 37.3281, 42.4809, 53.1068, 64.0894, 86.863, 110.414, 158.884, 208.294, 408.772", \
            "31.3281, 36.6352, 41.7616, 46.8816, 57.3089, 68.024, 90.2014, 113.148, 160.506, 208.99, 407.364", \
            "37.7951, 44.0914, 49.8762, 55.408, 66.2009, 76.9268, 98.6039, 120.725, 166.151, 212.751, 405.72", \
            "43.268, 50.5863, 57.2474, 63.4359, 75.0254, 86.0993, 107.773, 129.446, 173.527, 218.675, 406.921", \
            "53.1368, 62.3726, 70.7376, 78.2552, 91.5767, 103.557, 125.757, 147.161, 189.891, 233.393, 415.48", \
            "62.4036, 73.3312, 83.1188, 91.7358, 106.522, 119.337, 142.266, 163.82, 206.228, 249.116, 428.208"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.0252, 16.5352, 21.0712, 25.6198, 34.7441, 43.8728, 62.112, 80.3353, 116.767, 153.192, 299.052", \
            "12.2058, 16.5298, 20.9933, 25.5074, 34.6225, 43.7875, 62.1512, 80.4991, 117.059, 153.447, 298.725", \
            "13.9806, 17.8841, 22.0072, 26.2435, 34.946, 43.8328, 61.8808, 80.0963, 116.636, 153.129, 299.333", \
            "18.4401, 22.2668, 26.0421, 29.8344, 37.6567, 45.8048, 62.7795, 80.303, 116.163, 152.542, 300.253", \
            "22.3945, 26.5253, 30.377, 34.0868, 41.5423, 49.2704, 65.4865, 82.3904, 117.327, 153.085, 299.734", \
            "25.8369, 30.2749, 34.3567, 38.1862, 45.6569, 53.2559, 69.0738, 85.5302, 119.579, 154.531, 298.858", \
            "31.8427, 36.7894, 41.4387, 45.7416, 53.7955, 61.6156, 77.3018, 93.2601, 125.924, 159.384, 298.592", \
            "37.2143, 42.6758, 47.9269, 52.7829, 61.6521, 69.9375, 85.9055, 101.696, 133.504, 165.886, 300.874", \
            "47.0677, 53.7317, 60.1686, 66.0743, 76.5341, 85.8239, 102.696, 118.614, 149.735, 180.956, 310.432", \
            "56.3293, 64.2849, 71.8133, 78.6177, 90.4081, 100.571, 118.381, 134.665, 165.788, 196.595, 323.203"\
          );
        }
      }
    }
  }
}
