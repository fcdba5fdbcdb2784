/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p70v_25c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
  }
  lu_table_template (delay_template_10x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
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
      capacitance : 0.546808;
      rise_capacitance : 0.546793;
      fall_capacitance : 0.546808;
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.4098, 17.3107, 22.5403, 32.439, 51.8648, 90.373, 168.104", \
            "15.5562, 18.4119, 23.6401, 33.546, 52.9708, 91.5486, 169.259", \
            "17.9379, 20.7946, 26.021, 35.9398, 55.3696, 93.9605, 171.55", \
            "21.6915, 24.6038, 29.8406, 39.7715, 59.2205, 97.8961, 175.553", \
            "26.7512, 29.769, 35.016, 44.9359, 64.3712, 103.139, 180.89", \
            "29.8068, 32.9309, 38.2161, 48.1146, 67.5236, 106.306, 184.023", \
            "32.7448, 36.0124, 41.3963, 51.3033, 70.7039, 109.488, 187.104", \
            "36.1304, 39.6022, 45.1911, 55.1849, 74.6335, 113.444, 190.907", \
            "39.4287, 43.1085, 48.9595, 59.1313, 78.7151, 117.619, 194.975"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.2035, 17.9353, 22.6028, 31.1397, 47.661, 80.252, 146.421", \
            "16.3922, 19.1177, 23.7558, 32.2571, 48.776, 81.4253, 147.559", \
            "19.0667, 21.831, 26.4398, 34.9122, 51.4478, 84.0792, 149.915", \
            "23.6625, 26.5264, 31.201, 39.7177, 56.2817, 88.9835, 154.862", \
            "30.4204, 33.4136, 38.2356, 46.8882, 63.5055, 96.3451, 162.417", \
            "34.9731, 38.0742, 43.0126, 51.7427, 68.3855, 101.252, 167.269", \
            "39.861, 43.1014, 48.217, 57.0733, 73.7583, 106.605, 172.437", \
            "46.2656, 49.7179, 55.15, 64.2662, 81.0612, 113.892, 179.47", \
            "53.3155, 57.0349, 62.8693, 72.3462, 89.3524, 122.28, 187.747"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.43286, 14.5982, 25.1996, 46.729, 90.1332, 177.582, 352.544", \
            "9.35322, 14.5212, 25.0811, 46.6473, 90.1436, 177.749, 352.711", \
            "9.52866, 14.6891, 25.162, 46.6659, 90.0918, 177.667, 352.772", \
            "10.2639, 15.3026, 25.5287, 46.8511, 90.2168, 177.721, 353.053", \
            "11.6494, 16.4792, 26.3195, 47.2997, 90.5091, 177.849, 353.367", \
            "12.7024, 17.4272, 27.042, 47.7317, 90.7066, 177.86, 353.366", \
            "13.9507, 18.5947, 28.0059, 48.3597, 91.0043, 177.895, 353.272", \
            "15.7613, 20.3214, 29.5158, 49.453, 91.633, 178.125, 353.216", \
            "17.9224, 22.3839, 31.3879, 50.948, 92.6656, 178.727, 353.451"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.64408, 12.7862, 21.082, 37.9577, 72.094, 141.177, 280.31", \
            "8.5777, 12.7448, 20.9991, 37.8865, 72.1909, 141.502, 280.287", \
            "8.72752, 12.9133, 21.0782, 37.8597, 72.08, 141.399, 280.137", \
            "9.57375, 13.6562, 21.5506, 38.0927, 72.1569, 141.412, 280.42", \
            "11.2037, 15.1235, 22.695, 38.9108, 72.7068, 141.656, 280.713", \
            "12.354, 16.2023, 23.6329, 39.6112, 73.1068, 141.764, 280.72", \
            "13.6397, 17.4459, 24.7713, 40.4873, 73.5966, 141.902, 280.662", \
            "15.4587, 19.2374, 26.4572, 41.8553, 74.4703, 142.291, 280.676", \
            "17.6466, 21.3866, 28.5074, 43.6281, 75.8089, 143.137, 281.024"\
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
      capacitance : 0.638131;
      rise_capacitance : 0.6381;
      fall_capacitance : 0.638131;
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.60219, 8.18589, 10.3601, 13.1115, 17.356, 22.7852, 30.0083, 42.0395, 56.4641, 80.4597, 109.226, 157.287", \
            "6.89473, 9.51997, 11.673, 14.3885, 18.5961, 24.011, 31.2407, 43.3049, 57.7841, 81.8839, 110.781, 159.061", \
            "9.05924, 12.0503, 14.3549, 17.1398, 21.3513, 26.7386, 33.9461, 46.0069, 60.4988, 84.6461, 113.655, 162.168", \
            "12.1018, 16.0637, 18.9539, 22.2107, 26.7673, 32.2858, 39.4935, 51.4703, 65.8723, 89.9325, 118.874, 167.221", \
            "14.3431, 19.1441, 22.6273, 26.4708, 31.6278, 37.5625, 45.0177, 57.1088, 71.4811, 95.3634, 124.013, 171.8", \
            "16.2371, 21.698, 25.6666, 30.0484, 35.8597, 42.357, 50.2516, 62.6879, 77.1892, 101.009, 129.414, 176.677", \
            "19.52, 25.9495, 30.6279, 35.873, 42.888, 50.6012, 59.6292, 73.1852, 88.3368, 112.47, 140.747, 187.423", \
            "22.4014, 29.566, 34.7712, 40.6807, 48.6965, 57.5397, 67.7611, 82.6735, 98.7698, 123.623, 152.159, 198.759", \
            "26.7897, 35.0359, 41.0111, 47.8622, 57.296, 67.8248, 79.9692, 97.279, 115.238, 141.787, 171.274, 218.44", \
            "31.5869, 41.0629, 47.9283, 55.821, 66.7641, 79.0878, 93.3403, 113.417, 133.695, 162.616, 193.691, 242.172"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.99325, 7.19446, 9.01873, 11.3254, 14.9008, 19.4949, 25.623, 35.8409, 48.088, 68.4502, 92.8659, 133.745", \
            "6.13568, 8.44719, 10.2755, 12.557, 16.094, 20.6704, 26.8107, 37.0773, 49.3851, 69.8356, 94.3415, 135.344", \
            "7.83518, 10.6459, 12.7176, 15.1462, 18.7404, 23.2968, 29.3883, 39.5928, 51.8548, 72.2827, 96.8438, 138.019", \
            "9.89976, 13.6992, 16.4185, 19.4349, 23.5567, 28.4146, 34.6271, 44.8072, 56.975, 77.305, 101.837, 142.925", \
            "11.1939, 15.7661, 19.0564, 22.6886, 27.5282, 32.983, 39.6444, 50.1376, 62.3727, 82.5613, 106.796, 147.273", \
            "12.1468, 17.3413, 21.0941, 25.2614, 30.8027, 36.9354, 44.2052, 55.2541, 67.7514, 87.9543, 111.946, 151.832", \
            "13.5168, 19.6936, 24.1521, 29.1676, 35.909, 43.3281, 51.9109, 64.3995, 77.8357, 98.6338, 122.641, 161.952", \
            "14.4364, 21.3931, 26.4091, 32.0974, 39.8083, 48.3197, 58.1152, 72.1262, 86.7794, 108.705, 133.281, 172.736", \
            "15.3691, 23.4334, 29.2727, 35.9349, 45.0166, 55.0847, 66.6884, 83.1842, 100.099, 124.518, 150.763, 191.446", \
            "15.9427, 25.1305, 31.8456, 39.5261, 50.0256, 61.7241, 75.2712, 94.5517, 114.171, 141.863, 170.621, 213.64"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "7.60212, 12.9235, 17.6786, 23.8244, 33.3614, 45.5484, 61.7391, 88.7512, 121.263, 175.485, 240.339, 347.598", \
            "8.49553, 13.3896, 17.9201, 23.9016, 33.3226, 45.4742, 61.6911, 88.7754, 121.33, 175.514, 240.247, 347.398", \
            "10.8545, 15.339, 19.4631, 25.0362, 34.0377, 45.8716, 61.8484, 88.732, 121.186, 175.359, 240.262, 348.089", \
            "15.0431, 19.9435, 23.8788, 29.0257, 37.384, 48.5322, 63.7566, 89.6662, 121.348, 174.985, 240.017, 349.007", \
            "18.4699, 24.248, 28.4953, 33.6952, 41.8143, 52.4766, 66.9959, 91.8279, 122.531, 175.255, 239.955, 349.195", \
            "21.4835, 28.0999, 32.7982, 38.2656, 46.4149, 56.8206, 70.8309, 94.7872, 124.625, 176.392, 240.478, 349.252", \
            "26.8399, 34.7199, 40.2975, 46.51, 55.2037, 65.6915, 79.325, 102.291, 130.935, 181.038, 243.565, 350.287", \
            "31.6921, 40.4033, 46.7072, 53.714, 63.2789, 74.3651, 88.2477, 110.999, 139.013, 187.841, 248.812, 353.06", \
            "39.533, 49.2319, 56.5493, 64.853, 76.1243, 88.7378, 103.758, 127.086, 154.75, 202.072, 260.789, 361.107", \
            "48.9731, 59.7028, 68.104, 77.8503, 91.1481, 105.775, 122.542, 147.182, 175.035, 221.338, 278.085, 374.656"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "6.07479, 10.2286, 13.9569, 18.7678, 26.2492, 35.8527, 48.6402, 69.9631, 95.602, 138.358, 189.538, 274.368", \
            "6.99458, 10.8152, 14.3242, 18.9461, 26.2703, 35.7983, 48.5783, 69.9544, 95.6412, 138.395, 189.517, 274.34", \
            "9.33816, 12.9169, 16.1025, 20.3545, 27.2498, 36.4021, 48.8584, 69.9521, 95.5131, 138.259, 189.543, 274.923", \
            "13.3849, 17.4505, 20.6393, 24.6759, 31.0982, 39.6177, 51.2994, 71.364, 96.1041, 138.185, 189.301, 275.079", \
            "16.7056, 21.5188, 25.0964, 29.3618, 35.7894, 44.0172, 55.13, 74.2324, 98.0373, 139.086, 189.513, 274.74", \
            "19.7121, 25.1839, 29.1812, 33.793, 40.4473, 48.6294, 59.4171, 77.8323, 100.885, 140.962, 190.561, 274.825", \
            "25.2527, 31.6979, 36.3702, 41.6638, 49.0093, 57.5458, 68.2761, 86.1119, 108.274, 146.857, 194.848, 276.837", \
            "30.3812, 37.5355, 42.7118, 48.5968, 56.7096, 65.9018, 77.0821, 95.073, 116.915, 154.479, 201.087, 280.884", \
            "38.6958, 46.88, 52.7867, 59.5834, 69.0154, 79.5906, 92.0696, 111.136, 133.074, 169.531, 214.274, 290.901", \
            "48.6411, 58.0266, 64.8165, 72.7033, 83.7369, 96.1071, 110.41, 131.181, 153.66, 189.435, 232.609, 306.311"\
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
      capacitance : 0.508989;
      rise_capacitance : 0.508989;
      fall_capacitance : 0.50037;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53468;
      rise_capacitance : 0.53465;
      fall_capacitance : 0.53468;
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
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "6.4909, 8.34067, 10.1802, 12.0039, 15.6571, 19.3321, 24.8526, 33.9947, 44.8407, 62.7396, 120.521", \
            "7.79518, 9.70356, 11.5256, 13.3278, 16.9577, 20.626, 26.1517, 35.322, 46.2127, 64.1889, 122.157", \
            "10.1503, 12.2922, 14.2019, 16.0365, 19.6566, 23.2762, 28.7175, 37.7911, 48.6513, 66.6909, 124.964", \
            "13.7574, 16.5229, 18.8937, 21.0729, 25.1032, 28.8792, 34.3322, 43.2779, 54.0198, 71.9993, 130.216", \
            "19.0264, 22.7224, 25.8955, 28.7928, 34.0306, 38.7223, 45.1138, 54.8619, 65.9002, 83.766, 140.663", \
            "22.865, 27.1263, 30.7951, 34.1471, 40.2405, 45.7086, 53.0672, 63.9091, 75.6471, 93.9255, 150.438", \
            "27.3263, 32.1372, 36.2931, 40.0834, 47.0121, 53.2809, 61.7233, 73.9832, 86.8675, 106.206, 163.495", \
            "33.6166, 39.0862, 43.8381, 48.1617, 56.0955, 63.3356, 73.1519, 87.4018, 102.153, 123.574, 183.49", \
            "40.9275, 47.1038, 52.5146, 57.4376, 66.4768, 74.7562, 86.0379, 102.475, 119.405, 143.49, 207.554"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "5.69043, 7.49649, 9.25011, 10.9874, 14.4752, 17.9885, 23.2672, 32.0055, 42.3716, 59.4976, 114.962", \
            "6.43166, 8.36229, 10.1335, 11.8614, 15.3153, 18.7958, 24.0409, 32.7633, 43.1496, 60.3427, 115.966", \
            "7.39364, 9.54932, 11.4675, 13.2881, 16.8285, 20.3248, 25.546, 34.2163, 44.5708, 61.7663, 117.389", \
            "8.47253, 11.0714, 13.386, 15.5197, 19.4634, 23.1641, 28.5078, 37.2151, 47.5714, 64.7906, 120.253", \
            "9.35069, 12.8145, 15.8394, 18.5562, 23.3927, 27.7343, 33.739, 43.0885, 53.8374, 71.3047, 126.237", \
            "9.44634, 13.5847, 17.1427, 20.2856, 25.8097, 30.717, 37.4037, 47.552, 58.8953, 76.867, 131.938", \
            "9.08587, 13.9086, 18.0558, 21.6763, 27.986, 33.567, 41.1095, 52.3453, 64.5957, 83.4961, 139.602", \
            "8.0172, 13.5649, 18.4237, 22.6648, 30.0426, 36.555, 45.3029, 58.1475, 71.849, 92.4139, 151.052", \
            "6.41963, 12.5646, 18.0576, 22.9071, 31.3932, 38.8851, 48.9185, 63.5391, 78.9258, 101.567, 163.892"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.70875, 12.6472, 16.6886, 20.7523, 28.8938, 37.0232, 49.1871, 69.4341, 93.7506, 134.318, 264.006", \
            "9.41115, 13.1649, 17.0348, 20.9875, 29.0349, 37.1547, 49.3553, 69.6704, 94.014, 134.531, 264.208", \
            "11.6212, 15.0225, 18.5526, 22.2357, 29.9146, 37.8106, 49.8008, 69.8883, 94.0474, 134.424, 264.757", \
            "15.9397, 19.5536, 23.0384, 26.5228, 33.6184, 40.9046, 52.0964, 71.1881, 94.5786, 134.366, 265.295", \
            "22.6117, 27.3182, 31.6051, 35.5326, 42.7027, 49.5133, 59.716, 77.2607, 99.233, 137.431, 265.609", \
            "27.5307, 32.9721, 37.9114, 42.3665, 50.1938, 57.2386, 67.3783, 84.4589, 105.753, 142.783, 267.132", \
            "33.3103, 39.5037, 45.0719, 50.0758, 58.8586, 66.5879, 77.2888, 94.586, 115.585, 151.574, 271.338", \
            "41.5442, 48.6088, 54.9002, 60.5753, 70.7776, 79.8231, 91.968, 110.415, 131.606, 166.72, 281.106", \
            "51.3965, 59.2716, 66.3719, 72.8528, 84.747, 95.3852, 109.382, 129.538, 151.4, 186.2, 296.306"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.21577, 10.9332, 14.6694, 18.4159, 25.9382, 33.4634, 44.7331, 63.5041, 86.0609, 123.699, 244.038", \
            "7.74633, 11.3957, 15.0091, 18.6709, 26.112, 33.6171, 44.8977, 63.7022, 86.272, 123.879, 244.246", \
            "9.37776, 12.7926, 16.1801, 19.6653, 26.853, 34.1881, 45.2917, 63.9008, 86.3274, 123.835, 244.56", \
            "12.6302, 16.1038, 19.4403, 22.7937, 29.6254, 36.5849, 47.1767, 65.1174, 86.9991, 124.009, 244.735", \
            "18.7458, 22.5594, 26.137, 29.6014, 36.3756, 43.0914, 53.2017, 70.2855, 91.2176, 126.993, 245.652", \
            "23.7093, 27.8115, 31.6311, 35.2632, 42.2378, 49.0382, 59.1264, 75.9385, 96.3846, 131.295, 247.444", \
            "29.5995, 34.141, 38.2948, 42.1441, 49.4744, 56.5551, 66.8774, 83.7031, 103.854, 138.007, 251.185", \
            "38.0201, 43.2273, 47.9121, 52.1278, 60.1184, 67.7777, 78.6918, 95.9113, 116.017, 149.555, 259.273", \
            "48.2691, 54.1357, 59.4769, 64.2217, 73.131, 81.5469, 93.2638, 111.179, 131.544, 164.855, 271.837"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "5.83788, 6.73057, 7.83087, 9.7099, 11.5522, 15.213, 18.8657, 24.3316, 33.3991, 46.0232, 62.2093, 83.835, 120.225", \
            "7.09167, 8.03189, 9.14434, 11.0054, 12.821, 16.4447, 20.0863, 25.5674, 34.7016, 47.4404, 63.7606, 85.5359, 122.151", \
            "9.14446, 10.2791, 11.5579, 13.5911, 15.4869, 19.143, 22.7568, 28.185, 37.2706, 49.9975, 66.3235, 88.1068, 124.727", \
            "12.0935, 13.6046, 15.3029, 17.9318, 20.257, 24.41, 28.228, 33.7119, 42.6921, 55.2639, 71.5018, 93.2694, 129.797", \
            "14.3871, 16.1704, 18.2028, 21.3793, 24.1779, 29.0415, 33.3114, 39.1599, 48.3392, 60.9108, 77.0536, 98.6682, 134.844", \
            "16.4118, 18.4025, 20.6825, 24.2851, 27.4856, 33.032, 37.8146, 44.175, 53.7872, 66.5733, 82.7417, 104.233, 140.049", \
            "19.6, 21.8879, 24.4864, 28.6204, 32.3452, 38.867, 44.4724, 51.7851, 62.4284, 75.975, 92.5295, 114.076, 149.559", \
            "23.2266, 25.858, 28.7832, 33.4003, 37.5942, 45.0443, 51.5109, 59.9493, 72.0533, 86.9499, 104.475, 126.605, 162.286", \
            "28.0806, 31.2142, 34.6037, 39.8375, 44.5887, 53.1448, 60.6931, 70.6468, 84.918, 102.118, 121.633, 145.342, 182.262", \
            "33.3424, 37.0633, 41.025, 47.0264, 52.4373, 62.2394, 70.9896, 82.643, 99.419, 119.454, 141.659, 167.782, 207.017"\
          );
        }
        cell_fall (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "5.56692, 6.3917, 7.4084, 9.16788, 10.9113, 14.3896, 17.8634, 23.0671, 31.7201, 43.7934, 59.2766, 79.9406, 114.665", \
            "6.6591, 7.54675, 8.58186, 10.3262, 12.045, 15.4873, 18.9456, 24.154, 32.8575, 45.027, 60.621, 81.3985, 116.267", \
            "8.09871, 9.22137, 10.4722, 12.4593, 14.3087, 17.8456, 21.3074, 26.4793, 35.1298, 47.2728, 62.8705, 83.676, 118.596", \
            "9.7783, 11.2862, 12.9764, 15.6302, 17.9894, 22.1673, 25.9491, 31.2949, 39.9174, 51.9009, 67.3812, 88.1676, 123.037", \
            "10.8322, 12.6116, 14.6188, 17.822, 20.6796, 25.6373, 29.9485, 35.7695, 44.7239, 56.7933, 72.205, 92.8288, 127.333", \
            "11.5921, 13.5969, 15.8479, 19.4745, 22.7417, 28.4076, 33.2699, 39.6827, 49.2139, 61.6401, 77.1553, 97.6711, 131.805", \
            "12.47, 14.8182, 17.4144, 21.602, 25.4185, 32.0896, 37.8057, 45.2577, 56.036, 69.5018, 85.61, 106.283, 140.131", \
            "13.043, 15.7631, 18.7303, 23.473, 27.8192, 35.4857, 42.0911, 50.7208, 63.1357, 78.2636, 95.6559, 117.144, 151.361", \
            "13.3044, 16.4795, 19.9299, 25.3643, 30.3475, 39.2222, 46.9337, 57.0818, 71.7654, 89.5198, 109.354, 132.866, 168.739", \
            "13.2658, 16.8704, 20.8176, 26.9832, 32.6204, 42.7239, 51.587, 63.3497, 80.5033, 101.287, 124.235, 150.702, 189.53"\
          );
        }
        rise_transition (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "7.31095, 9.08402, 11.3697, 15.4015, 19.4317, 27.5226, 35.6306, 47.7899, 68.0357, 96.3652, 132.79, 181.356, 262.204", \
            "8.05163, 9.66872, 11.8129, 15.6972, 19.6322, 27.6029, 35.6594, 47.8202, 68.1437, 96.5886, 133.14, 181.906, 263.283", \
            "10.3375, 11.8153, 13.7366, 17.2354, 20.8501, 28.3771, 36.1685, 48.1067, 68.2458, 96.5507, 132.977, 181.641, 263.104", \
            "14.6268, 16.3783, 18.3902, 21.7192, 25.0472, 31.9909, 39.2504, 50.4879, 69.7127, 97.1902, 133.085, 181.562, 263.33", \
            "17.9423, 20.0676, 22.4235, 26.0935, 29.547, 36.4024, 43.3618, 54.0316, 72.3492, 98.8754, 134.053, 182.133, 263.796", \
            "20.7823, 23.2391, 25.96, 30.1063, 33.8536, 40.9291, 47.8307, 58.1956, 75.8667, 101.575, 135.979, 183.391, 264.354", \
            "25.2677, 28.1649, 31.4081, 36.3399, 40.683, 48.4813, 55.6783, 66.0438, 83.2123, 107.938, 141.11, 187.117, 266.167", \
            "30.6514, 33.9291, 37.6207, 43.2879, 48.2882, 57.1372, 65.0612, 76.0357, 93.4034, 117.608, 149.657, 194.052, 270.589", \
            "38.663, 42.3309, 46.4448, 52.8321, 58.5699, 68.8548, 78.0412, 90.4302, 108.987, 133.386, 164.618, 207.36, 280.896", \
            "48.6347, 52.6868, 57.194, 64.2631, 70.7341, 82.5339, 93.1378, 107.249, 127.559, 152.867, 184.007, 225.756, 296.882"\
          );
        }
        fall_transition (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "7.29169, 8.90721, 10.9896, 14.7009, 18.439, 25.9651, 33.5065, 44.8065, 63.6111, 89.9245, 123.745, 168.814, 243.917", \
            "8.22933, 9.65896, 11.5704, 15.1106, 18.7365, 26.1068, 33.5651, 44.8321, 63.6806, 90.0786, 123.988, 169.194, 244.674", \
            "10.6875, 12.0619, 13.829, 17.0585, 20.3706, 27.2212, 34.3144, 45.2317, 63.7715, 89.9794, 123.793, 168.99, 244.726", \
            "14.5686, 16.3266, 18.3351, 21.6082, 24.7769, 31.1949, 37.8103, 48.0279, 65.5778, 90.8168, 123.94, 168.801, 244.59", \
            "17.587, 19.668, 22.0051, 25.6878, 29.1074, 35.7115, 42.2587, 52.1474, 68.9754, 93.2837, 125.525, 169.629, 244.612", \
            "20.3629, 22.6881, 25.2994, 29.3987, 33.1455, 40.1491, 46.8406, 56.6731, 73.1106, 96.7541, 128.208, 171.429, 245.196", \
            "25.0486, 27.7058, 30.6628, 35.3134, 39.5601, 47.3233, 54.4519, 64.5289, 80.8333, 103.871, 134.332, 176.178, 247.783", \
            "30.8593, 33.8607, 37.1157, 42.2107, 46.9066, 55.496, 63.2559, 73.9412, 90.6632, 113.607, 143.423, 184.091, 253.572", \
            "39.4609, 42.9243, 46.5332, 52.0869, 57.2578, 66.8391, 75.531, 87.3444, 105.206, 128.721, 158.391, 198.245, 265.811", \
            "49.954, 53.9607, 58.0121, 64.1358, 69.8498, 80.5374, 90.296, 103.467, 122.858, 147.464, 177.6, 217.329, 283.842"\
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
      capacitance : 0.529792;
      rise_capacitance : 0.529792;
      fall_capacitance : 0.524853;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.563039;
      rise_capacitance : 0.563039;
      fall_capacitance : 0.562892;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.597561;
      rise_capacitance : 0.597526;
      fall_capacitance : 0.597561;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.564703;
      rise_capacitance : 0.564703;
      fall_capacitance : 0.559593;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.76556, 12.0771, 16.6692, 21.2542, 25.8386, 33.8433, 44.0892, 57.687, 80.289, 153.137", \
            "10.714, 13.0488, 17.621, 22.1957, 26.7803, 34.799, 45.071, 58.7012, 81.3376, 154.219", \
            "12.3941, 14.8203, 19.4469, 24.0328, 28.6178, 36.6336, 46.9075, 60.555, 83.2473, 156.346", \
            "15.0828, 17.8791, 22.9258, 27.6693, 32.3001, 40.2945, 50.4948, 64.0642, 86.7179, 159.889", \
            "19.3873, 22.7647, 28.6753, 34.0086, 39.0341, 47.4293, 57.8584, 71.5104, 94.0885, 166.44", \
            "22.9847, 26.7451, 33.3478, 39.3043, 44.8418, 53.8967, 64.866, 78.915, 101.722, 173.592", \
            "26.1554, 30.2233, 37.4251, 43.9503, 49.9866, 59.7386, 71.3409, 85.9231, 109.171, 181.147", \
            "31.0816, 35.6227, 43.7626, 51.1613, 57.9806, 68.878, 81.5905, 97.1952, 121.462, 194.573", \
            "36.7002, 41.8132, 51.057, 59.433, 67.1186, 79.3026, 93.3179, 110.215, 135.947, 211.401"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.48335, 9.27369, 12.777, 16.2449, 19.7141, 25.7939, 33.6023, 43.9758, 61.1987, 116.662", \
            "8.15838, 10.0169, 13.5462, 17.0129, 20.477, 26.5483, 34.348, 44.7096, 61.911, 117.343", \
            "9.45402, 11.4585, 15.0933, 18.5934, 22.0656, 28.1372, 35.9425, 46.328, 63.5834, 119.098", \
            "11.3592, 13.7407, 17.824, 21.5489, 25.1267, 31.2594, 39.0738, 49.4645, 66.7614, 122.282", \
            "13.8728, 16.8778, 21.8377, 26.2202, 30.2795, 36.9599, 45.1586, 55.7838, 73.1629, 128.079", \
            "15.4721, 18.9483, 24.6586, 29.6939, 34.3074, 41.7384, 50.5922, 61.7428, 79.514, 134.347", \
            "16.5355, 20.4044, 26.7858, 32.4127, 37.553, 45.7477, 55.3326, 67.145, 85.5488, 140.979", \
            "17.7399, 22.1736, 29.5901, 36.1138, 42.0629, 51.4781, 62.3108, 75.3582, 95.1322, 152.594", \
            "18.7838, 23.7762, 32.3151, 39.7983, 46.6024, 57.33, 69.5711, 84.1174, 105.739, 166.546"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.0755, 19.1658, 29.3714, 39.601, 49.8289, 67.7115, 90.6914, 121.325, 172.362, 335.536", \
            "14.2957, 19.3523, 29.4611, 39.6287, 49.8324, 67.7285, 90.7641, 121.46, 172.491, 335.144", \
            "15.4664, 20.3205, 30.0945, 40.0287, 50.0677, 67.771, 90.6586, 121.257, 172.288, 335.719", \
            "18.8951, 23.6021, 32.796, 42.2491, 51.91, 69.1042, 91.5152, 121.692, 172.41, 336.752", \
            "25.5146, 30.5331, 39.6496, 48.7521, 58.0005, 74.4691, 96.025, 125.245, 174.801, 337.801", \
            "31.3962, 36.7774, 46.2863, 55.5184, 64.7311, 80.9264, 101.957, 130.402, 178.763, 339.027", \
            "36.8211, 42.4939, 52.482, 62.0585, 71.4456, 87.6669, 108.454, 136.38, 183.77, 341.158", \
            "45.7329, 51.833, 62.7258, 73.0743, 82.9594, 99.5601, 120.317, 147.797, 194.072, 347.312", \
            "56.7885, 63.4444, 75.5499, 86.8538, 97.3953, 114.634, 135.668, 163.06, 208.693, 358.535"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.4979, 15.2319, 22.7145, 30.2678, 37.8382, 51.0731, 68.071, 90.7385, 128.536, 249.485", \
            "11.8875, 15.539, 22.8729, 30.3424, 37.8745, 51.0993, 68.1207, 90.8126, 128.575, 249.169", \
            "13.3374, 16.8117, 23.8245, 31.0458, 38.3973, 51.408, 68.2608, 90.8309, 128.546, 249.683", \
            "16.8858, 20.312, 26.9274, 33.7241, 40.7139, 53.211, 69.5505, 91.6227, 128.874, 250.277", \
            "23.8511, 27.5013, 34.066, 40.623, 47.2917, 59.157, 74.6783, 95.7708, 131.759, 251.151", \
            "30.2896, 34.1663, 40.9313, 47.6316, 54.3215, 66.0072, 81.102, 101.533, 136.462, 253.186", \
            "36.2402, 40.3448, 47.4201, 54.4224, 61.2949, 73.0501, 87.9725, 107.991, 142.125, 256.422", \
            "45.9428, 50.4656, 58.2786, 65.9441, 73.2678, 85.3838, 100.305, 119.963, 153.197, 264.283", \
            "57.9129, 62.9884, 71.9314, 80.449, 88.3461, 100.996, 116.113, 135.647, 168.315, 276.882"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.23289, 11.6715, 16.3734, 20.9935, 25.6002, 33.6332, 43.8986, 57.5065, 80.1262, 107.356, 153.227", \
            "10.0302, 12.4413, 17.1514, 21.7823, 26.396, 34.4438, 44.7328, 58.3702, 81.0313, 108.316, 154.323", \
            "11.5472, 14.0823, 18.899, 23.5339, 28.1308, 36.1571, 46.4437, 60.1056, 82.8395, 110.225, 156.367", \
            "13.9708, 16.9277, 22.1774, 26.9679, 31.6195, 39.6563, 49.9167, 63.5465, 86.2495, 113.594, 159.551", \
            "16.1498, 19.5091, 25.3122, 30.4587, 35.3421, 43.6049, 53.9787, 67.6229, 90.2152, 117.34, 162.823", \
            "17.6226, 21.2506, 27.4512, 32.9022, 38.0157, 46.5477, 57.1097, 70.8584, 93.4556, 120.467, 165.644", \
            "20.5309, 24.6805, 31.6645, 37.7791, 43.4465, 52.715, 63.8996, 78.1259, 101.05, 128.083, 172.906", \
            "23.0046, 27.5929, 35.2477, 41.9578, 48.1527, 58.1855, 70.0997, 84.9797, 108.507, 135.835, 180.695", \
            "26.1881, 31.3461, 39.9062, 47.4207, 54.3367, 65.4504, 78.4591, 94.3999, 119.032, 147.069, 192.424", \
            "30.6203, 36.6099, 46.5541, 55.2727, 63.2494, 75.9477, 90.5948, 108.2, 134.732, 164.21, 210.968"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.5413, 9.39735, 12.9653, 16.4261, 19.8822, 25.9528, 33.7666, 44.1556, 61.4042, 82.0973, 116.834", \
            "8.63411, 10.4193, 13.9732, 17.4766, 20.9688, 27.0744, 34.9003, 45.2845, 62.5316, 83.277, 118.237", \
            "10.7431, 12.7238, 16.3717, 19.8641, 23.3315, 29.4052, 37.2062, 47.568, 64.8097, 85.6028, 120.707", \
            "13.6815, 16.3085, 20.641, 24.4364, 28.0435, 34.1905, 41.9714, 52.2717, 69.4383, 90.177, 125.105", \
            "15.9559, 19.1159, 24.3181, 28.7562, 32.8131, 39.4263, 47.4649, 57.8428, 74.911, 95.4268, 129.861", \
            "17.3752, 20.8532, 26.6339, 31.5764, 36.0375, 43.145, 51.5448, 62.143, 79.2893, 99.7175, 133.845", \
            "20.0009, 24.0331, 30.828, 36.7437, 42.0696, 50.3924, 59.8823, 71.3782, 89.2495, 109.93, 143.861", \
            "22.1048, 26.5507, 34.098, 40.7617, 46.8008, 56.2482, 66.923, 79.5894, 98.6667, 120.058, 154.359", \
            "24.7046, 29.6349, 38.093, 45.6392, 52.532, 63.4071, 75.7328, 90.2065, 111.383, 134.244, 169.73", \
            "28.2335, 33.8404, 43.59, 52.3231, 60.3374, 73.0909, 87.6608, 104.735, 129.227, 154.769, 192.924"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.5402, 17.544, 27.8311, 38.0984, 48.3208, 66.1598, 89.0917, 119.71, 170.79, 232.071, 334.107", \
            "12.7963, 17.7162, 27.8821, 38.0966, 48.2924, 66.1124, 89.0455, 119.68, 170.777, 232.05, 334.135", \
            "14.3212, 18.9479, 28.6825, 38.6709, 48.7058, 66.3107, 89.0616, 119.592, 170.747, 232.288, 335.046", \
            "17.8274, 22.2932, 31.486, 41.0243, 50.6978, 67.8134, 90.1061, 120.223, 171.043, 232.58, 335.92", \
            "21.5214, 26.1693, 35.2947, 44.5406, 53.8952, 70.4948, 92.2154, 121.704, 171.756, 232.736, 335.731", \
            "24.2206, 29.0538, 38.3064, 47.4735, 56.6836, 72.9938, 94.3457, 123.389, 172.844, 233.313, 335.761", \
            "29.9908, 35.2041, 44.9909, 54.2823, 63.4139, 79.3848, 100.17, 128.426, 176.678, 235.938, 336.746", \
            "35.3703, 40.8889, 51.3405, 60.9764, 70.2333, 86.1552, 106.657, 134.398, 181.719, 239.894, 339.005", \
            "42.971, 48.8745, 60.361, 70.6541, 80.2611, 96.3855, 116.781, 144.116, 190.509, 247.438, 344.382", \
            "54.9536, 61.4542, 74.5329, 85.9183, 96.2031, 112.94, 133.582, 160.809, 206.524, 262.251, 356.75"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "11.4704, 15.1822, 22.7211, 30.2948, 37.8678, 51.0997, 68.0958, 90.7609, 128.545, 173.878, 249.461", \
            "12.1183, 15.6167, 22.907, 30.3579, 37.8625, 51.045, 68.0428, 90.7429, 128.566, 173.92, 249.673", \
            "14.4428, 17.5966, 24.3532, 31.4642, 38.6913, 51.4812, 68.129, 90.5831, 128.363, 174.001, 250.623", \
            "19.0246, 22.2833, 28.7397, 35.3724, 42.1084, 54.1278, 69.978, 91.6548, 128.677, 173.983, 250.763", \
            "23.3689, 27.1168, 33.9482, 40.4897, 46.9993, 58.5328, 73.7291, 94.5795, 130.414, 174.602, 250.059", \
            "26.4693, 30.536, 37.7389, 44.3971, 50.9159, 62.3328, 77.2504, 97.6454, 132.701, 176.035, 250.27", \
            "33.1163, 37.6457, 45.5947, 52.718, 59.5229, 71.1403, 85.9361, 105.813, 139.68, 181.48, 253.198", \
            "39.3558, 44.1628, 52.7412, 60.3746, 67.5666, 79.6296, 94.6625, 114.472, 147.752, 188.537, 258.325", \
            "48.1931, 53.3469, 62.8366, 71.2362, 79.0267, 91.8525, 107.465, 127.548, 160.558, 200.45, 268.247", \
            "62.1039, 67.9518, 79.0765, 88.7806, 97.5629, 111.644, 128.289, 149.087, 182.297, 221.608, 287.606"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.78433, 11.2505, 15.94, 19.9886, 25.1746, 33.1917, 43.422, 56.9869, 79.5604, 106.778, 152.738", \
            "9.81498, 12.2303, 16.9117, 20.9962, 26.2361, 34.3276, 44.6423, 58.3152, 81.0652, 108.494, 154.823", \
            "11.9508, 14.5179, 19.2264, 23.2643, 28.4594, 36.5271, 46.8504, 60.5528, 83.37, 110.932, 157.572", \
            "15.4268, 18.6127, 23.9859, 28.2247, 33.4771, 41.4784, 51.6496, 65.1771, 87.8628, 115.437, 162.154", \
            "18.1528, 21.8622, 28.0451, 32.7516, 38.3665, 46.6065, 56.8135, 70.2431, 92.7357, 120.116, 166.458", \
            "20.4682, 24.5681, 31.469, 36.6973, 42.8007, 51.4757, 61.9067, 75.3923, 97.798, 124.99, 170.888", \
            "24.4364, 29.1204, 37.1536, 43.3123, 50.4092, 60.1607, 71.3751, 85.3555, 108.012, 135.118, 180.421", \
            "27.8973, 33.0525, 41.9315, 48.8183, 56.7806, 67.6296, 79.8336, 94.6325, 117.981, 145.377, 190.552", \
            "33.9245, 39.8866, 50.0609, 58.0393, 67.3867, 80.2044, 94.4548, 111.22, 136.575, 165.201, 211.048", \
            "39.1449, 45.8371, 57.1277, 65.997, 76.4707, 90.9539, 107.065, 125.776, 153.319, 183.505, 230.645"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.45267, 8.36451, 12.0436, 15.1667, 19.1212, 25.2141, 33.0077, 43.3642, 60.5871, 81.3068, 116.23", \
            "7.59082, 9.49538, 13.0959, 16.2097, 20.1881, 26.3351, 34.1892, 44.6068, 61.9082, 82.7151, 117.789", \
            "9.39061, 11.6039, 15.3713, 18.4934, 22.4583, 28.592, 36.4395, 46.8504, 64.1483, 84.9807, 120.096", \
            "11.6204, 14.6292, 19.4016, 22.9479, 27.151, 33.3581, 41.1325, 51.425, 68.6425, 89.4815, 124.512", \
            "13.107, 16.6903, 22.362, 26.517, 31.2657, 37.9339, 45.9364, 56.2931, 73.4675, 94.2005, 128.934", \
            "14.2645, 18.2726, 24.6533, 29.3869, 34.7477, 42.053, 50.4878, 61.0909, 78.3668, 99.0533, 133.552", \
            "16.0143, 20.6763, 28.1411, 33.8088, 40.2595, 48.8824, 58.4195, 69.8696, 87.8243, 108.823, 143.359", \
            "17.2778, 22.4712, 30.773, 37.1417, 44.4575, 54.2509, 64.9497, 77.4922, 96.588, 118.364, 153.509", \
            "19.0179, 25.0873, 34.7252, 42.1443, 50.7778, 62.4876, 75.3299, 90.1849, 112.08, 136.055, 173.293", \
            "20.2945, 27.0796, 37.8464, 46.1085, 55.7784, 69.0392, 83.7285, 100.719, 125.384, 151.703, 191.425"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.5234, 17.5864, 27.8095, 36.744, 48.2071, 66.0171, 88.9342, 119.542, 170.626, 231.976, 334.264", \
            "12.9144, 17.846, 27.9321, 36.822, 48.2837, 66.1431, 89.142, 119.852, 171.1, 232.698, 335.681", \
            "14.8915, 19.4212, 28.9393, 37.5293, 48.7333, 66.3405, 89.159, 119.763, 171.027, 232.877, 336.735", \
            "19.5897, 23.8522, 32.6462, 40.6963, 51.2962, 68.1382, 90.2225, 120.166, 170.879, 232.63, 337.011", \
            "23.2663, 27.9668, 37.0292, 44.9133, 55.1131, 71.2816, 92.6025, 121.73, 171.458, 232.409, 335.888", \
            "26.3121, 31.6082, 41.3025, 49.2586, 59.293, 75.0498, 95.8244, 124.277, 173.012, 232.93, 334.895", \
            "31.7175, 37.965, 48.9572, 57.4186, 67.674, 83.346, 103.697, 131.357, 178.561, 236.557, 335.306", \
            "36.7785, 43.597, 55.6291, 64.7777, 75.6465, 91.8234, 112.327, 139.742, 186.031, 242.588, 338.642", \
            "46.4092, 53.8656, 67.4499, 77.9723, 90.3172, 108.027, 129.507, 157.235, 202.847, 257.735, 350.155", \
            "55.6617, 63.626, 78.5127, 90.2259, 103.898, 123.088, 145.675, 174.059, 219.745, 273.938, 364.32"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.66911, 13.4479, 21.004, 27.6191, 36.1303, 49.36, 66.3603, 89.0382, 126.889, 172.401, 248.451", \
            "10.2923, 13.8633, 21.1624, 27.6753, 36.1392, 49.37, 66.4097, 89.1569, 127.143, 172.872, 249.515", \
            "12.7479, 15.9838, 22.6223, 28.7545, 36.88, 49.7588, 66.5107, 89.0283, 126.86, 172.679, 249.957", \
            "17.243, 20.6443, 26.9958, 32.6777, 40.2192, 52.3144, 68.2722, 90.0113, 127.076, 172.572, 250.075", \
            "21.0006, 24.8302, 31.635, 37.3073, 44.6127, 56.2033, 71.4978, 92.4491, 128.491, 173.122, 249.627", \
            "24.4163, 28.6078, 35.9656, 41.8371, 49.1685, 60.5611, 75.4438, 95.7955, 130.911, 174.575, 249.656", \
            "30.7152, 35.4122, 43.6655, 50.1048, 57.881, 69.4894, 84.1716, 103.916, 137.773, 179.834, 252.148", \
            "36.5729, 41.6278, 50.555, 57.5554, 65.9319, 78.1274, 93.0972, 112.781, 146.045, 187.04, 257.193", \
            "47.4484, 53.1115, 63.1722, 71.1475, 80.676, 94.2468, 110.285, 130.568, 163.711, 203.663, 271.077", \
            "57.6328, 63.907, 75.0463, 83.87, 94.3843, 109.202, 126.355, 147.488, 181.081, 220.737, 286.691"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.41991, 11.7782, 16.4674, 21.0394, 25.5828, 32.397, 43.7491, 57.3432, 79.9625, 152.714", \
            "10.5404, 12.8752, 17.4784, 22.076, 26.662, 33.517, 44.8926, 58.5009, 81.1582, 154.105", \
            "12.9453, 15.4077, 19.9181, 24.478, 29.0577, 35.9042, 47.2576, 60.8534, 83.5342, 156.731", \
            "16.8125, 19.8293, 24.8472, 29.5921, 34.2093, 40.9895, 52.1753, 65.6712, 88.4459, 162.32", \
            "22.3839, 26.1962, 32.6874, 38.4386, 43.6757, 50.9221, 62.2733, 75.6553, 98.247, 171.587", \
            "26.4759, 30.7499, 38.1946, 44.7866, 50.7031, 58.707, 70.7865, 84.4898, 107.084, 179.556", \
            "31.2221, 35.9839, 44.2808, 51.6977, 58.3816, 67.4127, 80.8052, 95.4405, 118.626, 190.718", \
            "37.7556, 43.1123, 52.404, 60.7754, 68.4037, 78.8231, 94.3123, 110.864, 135.851, 209.052", \
            "45.1392, 51.0808, 61.5118, 70.9082, 79.535, 91.4205, 109.199, 128.063, 155.714, 232.154"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "6.47951, 8.38829, 12.0538, 15.5674, 19.0469, 24.265, 32.9585, 43.3488, 60.5734, 115.879", \
            "7.10706, 9.01173, 12.7049, 16.2574, 19.7561, 24.9752, 33.648, 44.0243, 61.2705, 116.832", \
            "8.20148, 10.2964, 14.147, 17.7556, 21.2794, 26.5081, 35.1655, 45.5167, 62.7508, 118.455", \
            "9.71905, 12.2844, 16.6669, 20.5399, 24.2029, 29.5376, 38.2722, 48.6663, 65.9325, 121.434", \
            "11.4264, 14.6584, 20.0593, 24.717, 28.9524, 34.8815, 44.2115, 54.9775, 72.4448, 127.196", \
            "12.1655, 15.8904, 22.0902, 27.4174, 32.1857, 38.7311, 48.78, 60.0934, 78.0357, 132.862", \
            "12.5202, 16.8074, 23.9435, 30.0423, 35.4422, 42.7566, 53.7854, 65.9419, 84.7776, 140.566", \
            "12.4674, 17.4015, 25.7765, 32.8955, 39.1505, 47.5428, 60.0251, 73.5425, 94.005, 152.265", \
            "12.1159, 17.6065, 27.1892, 35.3363, 42.4903, 52.0593, 66.1836, 81.306, 103.82, 165.755"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.0503, 19.0074, 29.3235, 39.58, 49.777, 65.0165, 90.3875, 120.884, 171.854, 335.462", \
            "14.3681, 19.2468, 29.4066, 39.6075, 49.817, 65.1357, 90.675, 121.321, 172.348, 335.463", \
            "16.0474, 20.6582, 30.2863, 40.1368, 50.1196, 65.2301, 90.6022, 121.19, 172.274, 336.188", \
            "20.66, 25.1818, 34.0777, 43.2605, 52.6889, 67.133, 91.7237, 121.777, 172.636, 338.392", \
            "27.5865, 32.98, 42.4951, 51.5535, 60.5636, 74.1908, 97.3927, 126.032, 175.216, 338.751", \
            "32.4767, 38.6489, 49.2628, 58.8609, 68.0228, 81.4934, 104.045, 131.764, 179.466, 339.008", \
            "38.4385, 45.3408, 57.1245, 67.5877, 77.2627, 91.0377, 113.462, 140.609, 187.004, 341.742", \
            "47.21, 54.8426, 67.9912, 79.7332, 90.396, 105.163, 128.363, 155.591, 201.101, 350.4", \
            "57.7622, 66.0544, 80.6886, 93.8491, 105.713, 121.882, 146.567, 174.592, 220.093, 365.482"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.78099, 13.3709, 20.9959, 28.5809, 36.124, 47.4141, 66.23, 88.8351, 126.57, 247.785", \
            "10.4343, 13.8835, 21.2122, 28.6868, 36.2032, 47.5049, 66.3671, 89.0141, 126.748, 247.704", \
            "12.0197, 15.3666, 22.1972, 29.3649, 36.7037, 47.8344, 66.5127, 89.0329, 126.699, 247.996", \
            "15.4518, 18.87, 25.3718, 32.1632, 39.1618, 49.8392, 67.9095, 89.947, 127.314, 249.54", \
            "21.9446, 25.562, 32.3499, 39.0758, 45.7796, 55.8466, 72.829, 93.7213, 129.77, 250.406", \
            "27.2871, 31.1558, 38.2741, 45.1588, 51.8577, 61.7639, 78.3075, 98.557, 133.528, 251.366", \
            "33.7359, 38.0235, 45.5296, 52.6983, 59.5504, 69.5456, 86.0377, 105.973, 140.052, 254.416", \
            "42.9177, 47.837, 56.0471, 63.7656, 71.0135, 81.4192, 98.3195, 118.356, 151.847, 262.129", \
            "53.7984, 59.3646, 68.6568, 77.1525, 84.9864, 96.0374, 113.63, 134.049, 167.398, 274.553"\
          );
        }
      }
    }
  }
}
