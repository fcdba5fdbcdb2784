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
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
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
            "40.5386, 48.7132, 63.9298, 93.278, 151.18, 266.524, 497.351", \
            "42.377, 50.5317, 65.6611, 94.9075, 152.818, 268.534, 500.755", \
            "46.0735, 54.1928, 69.3698, 98.6385, 156.438, 271.95, 504.375", \
            "53.7681, 61.8158, 77.0436, 106.387, 164.271, 279.89, 512.364", \
            "69.4111, 77.5343, 92.7975, 122.179, 180.302, 296.397, 528.905", \
            "97.9153, 106.199, 121.508, 150.914, 209.019, 325.098, 556.759", \
            "119.159, 127.616, 143.102, 172.553, 230.552, 346.408, 577.249", \
            "143.079, 151.759, 167.431, 196.87, 254.82, 370.592, 600.838"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.3526, 54.8449, 68.0473, 92.6106, 140.033, 233.581, 421.502", \
            "49.0744, 56.5587, 69.5707, 93.8769, 141.179, 234.948, 423.969", \
            "52.3831, 59.8821, 72.9244, 97.2458, 144.497, 237.968, 426.597", \
            "59.2684, 66.7479, 79.9018, 104.376, 151.796, 245.264, 433.287", \
            "73.5231, 81.0888, 94.3771, 118.943, 166.602, 260.596, 448.72", \
            "99.3948, 107.123, 120.604, 145.24, 192.825, 287.009, 474.821", \
            "117.733, 125.715, 139.576, 164.383, 211.915, 306.029, 493.231", \
            "137.309, 145.666, 160.001, 185.038, 232.698, 326.882, 513.485"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.9915, 40.845, 70.9177, 131.437, 253.804, 499.7, 990.11", \
            "26.096, 40.8722, 70.9098, 131.608, 254.366, 500.733, 991.961", \
            "26.0743, 40.9414, 71.0482, 131.788, 254.405, 500.598, 992.37", \
            "25.8573, 40.822, 71.0202, 131.767, 254.14, 500.089, 992.626", \
            "26.0336, 40.7946, 70.8427, 131.461, 253.733, 499.891, 993.401", \
            "28.562, 42.5388, 71.7296, 131.628, 253.421, 499.636, 993.553", \
            "31.7319, 45.0765, 73.4326, 132.593, 253.782, 499.607, 993.121", \
            "35.9318, 48.6511, 76.1388, 134.487, 254.946, 500.125, 992.877"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9474, 36.3087, 58.6697, 103.192, 193.567, 376.588, 741.861", \
            "25.0749, 36.3431, 58.6085, 103.187, 193.956, 377.537, 742.756", \
            "25.081, 36.437, 58.7623, 103.36, 194.07, 377.322, 741.5", \
            "24.8292, 36.2832, 58.7052, 103.345, 193.893, 376.558, 739.935", \
            "24.9305, 36.2438, 58.6022, 103.117, 193.439, 375.982, 740.072", \
            "27.7008, 38.4642, 60.1785, 103.886, 193.396, 375.808, 741.419", \
            "31.24, 41.5473, 62.5786, 105.551, 194.333, 376.294, 742.176", \
            "35.8394, 45.7006, 66.0412, 108.323, 196.388, 377.69, 743.291"\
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
            "14.5564, 17.7984, 21.9461, 28.3752, 36.6203, 47.5802, 65.7773, 87.5278, 123.653, 238.897, 469.626", \
            "16.292, 19.5806, 23.7599, 30.2087, 38.46, 49.4174, 67.601, 89.3392, 125.459, 240.642, 471.308", \
            "19.5907, 22.898, 27.0949, 33.5719, 41.8527, 52.8275, 70.9961, 92.6856, 128.722, 243.725, 474.522", \
            "22.9767, 26.325, 30.5177, 36.9858, 45.2785, 56.2725, 74.4458, 96.113, 132.102, 247.112, 478.598", \
            "26.3458, 29.8218, 34.0722, 40.5745, 48.8973, 59.9147, 78.0932, 99.7411, 135.678, 250.637, 482.669", \
            "31.9416, 35.8282, 40.3494, 47.0481, 55.4812, 66.5536, 84.7423, 106.362, 142.208, 256.916, 489.34", \
            "38.3541, 42.9699, 48.058, 55.2183, 63.9187, 75.1341, 93.3937, 115.021, 150.793, 265.085, 497.421", \
            "46.6362, 52.5238, 58.7342, 66.9321, 76.3304, 88.0094, 106.619, 128.417, 164.215, 277.975, 509.832", \
            "55.001, 62.474, 70.2578, 80.1123, 90.8046, 103.487, 122.974, 145.262, 181.317, 294.738, 526.142", \
            "63.6922, 73.0347, 82.8504, 95.0923, 107.878, 122.341, 143.478, 166.727, 203.411, 316.981, 548.365", \
            "74.9934, 86.9299, 99.7247, 115.756, 132.152, 149.888, 174.22, 199.463, 237.692, 352.78, 585.228"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "12.4936, 15.0898, 18.3811, 23.5307, 30.2032, 39.1037, 53.8638, 71.485, 100.764, 194.341, 382.896", \
            "14.4138, 17.0684, 20.398, 25.5748, 32.2664, 41.1839, 55.9573, 73.5791, 102.861, 196.458, 384.31", \
            "18.0561, 20.7921, 24.1974, 29.4518, 36.2022, 45.1627, 59.9554, 77.5455, 106.738, 200.103, 387.323", \
            "21.7986, 24.609, 28.0383, 33.3036, 40.0746, 49.053, 63.8344, 81.3746, 110.464, 203.598, 390.995", \
            "25.5431, 28.4807, 31.9639, 37.2548, 44.0532, 53.0539, 67.8327, 85.341, 114.35, 207.251, 394.847", \
            "31.8443, 35.1417, 38.851, 44.2914, 51.1739, 60.2231, 75.0205, 92.5207, 121.47, 214.049, 401.732", \
            "39.2637, 43.182, 47.3741, 53.1949, 60.2907, 69.4612, 84.3457, 101.907, 130.887, 223.216, 410.763", \
            "49.3346, 54.3291, 59.4971, 66.224, 73.9235, 83.5025, 98.7286, 116.512, 145.657, 237.78, 425.093", \
            "60.3109, 66.6461, 73.1879, 81.4011, 90.2805, 100.781, 116.814, 135.061, 164.498, 256.464, 443.75", \
            "72.801, 80.7339, 89.0388, 99.406, 110.251, 122.434, 139.973, 159.038, 188.94, 280.871, 468.593", \
            "90.677, 100.927, 111.867, 125.705, 139.995, 155.312, 175.766, 196.453, 227.351, 319.846, 509.007"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "21.1774, 28.105, 36.8381, 50.261, 67.4722, 90.4865, 128.989, 175.212, 251.986, 496.489, 985.788", \
            "21.1174, 28.1614, 37.0418, 50.6205, 67.9275, 90.9772, 129.47, 175.69, 252.536, 497.306, 986.211", \
            "21.573, 28.293, 36.9664, 50.3796, 67.5344, 90.4459, 128.937, 175.452, 253.072, 499.205, 984.863", \
            "22.7995, 28.9882, 37.2105, 50.195, 67.037, 89.7426, 128.197, 174.942, 253.149, 500.524, 985.431", \
            "24.7181, 30.4408, 38.2269, 50.7492, 67.2249, 89.6473, 127.889, 174.597, 252.952, 500.979, 986.459", \
            "29.0785, 34.234, 41.426, 53.2467, 69.0727, 90.8738, 128.404, 174.563, 252.401, 500.304, 987.472", \
            "35.4406, 40.2216, 46.9235, 58.0681, 73.1472, 94.0874, 130.408, 175.404, 251.856, 498.286, 987.274", \
            "45.4147, 50.1396, 56.5568, 67.0803, 81.2336, 100.898, 135.238, 178.22, 252.167, 495.357, 985.605", \
            "57.3708, 62.6351, 69.3302, 79.638, 92.9211, 111.134, 143.171, 183.86, 254.96, 493.898, 983.534", \
            "71.7948, 78.3226, 86.0256, 96.639, 109.122, 125.727, 155.273, 193.603, 261.818, 495.854, 982.556", \
            "93.4647, 102.361, 112.04, 123.579, 135.286, 150.011, 176.678, 212.382, 277.427, 505.339, 985.413"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "15.6812, 20.7766, 27.2565, 37.2614, 50.073, 67.144, 95.6388, 129.871, 186.868, 368.921, 734.59", \
            "15.6307, 20.7977, 27.356, 37.4335, 50.3005, 67.438, 96.0618, 130.457, 187.685, 369.972, 734.564", \
            "15.9026, 20.8961, 27.358, 37.3441, 50.106, 67.1521, 95.7853, 130.354, 187.97, 370.758, 733.06", \
            "16.85, 21.4668, 27.6238, 37.3235, 49.8713, 66.7617, 95.3132, 129.934, 187.74, 370.835, 732.695", \
            "18.4122, 22.6596, 28.481, 37.844, 50.1379, 66.8333, 95.2242, 129.782, 187.589, 370.751, 732.972", \
            "22.0425, 25.8009, 31.1213, 39.9269, 51.7335, 67.9837, 95.8881, 130.083, 187.527, 370.353, 733.664", \
            "27.4141, 30.8298, 35.7072, 43.9203, 55.1007, 70.6708, 97.6876, 131.085, 187.625, 369.485, 734.056", \
            "35.9366, 39.2972, 43.8868, 51.4699, 61.7765, 76.2423, 101.682, 133.58, 188.367, 368.105, 733.566", \
            "46.2841, 50.1076, 54.8706, 62.0953, 71.4926, 84.627, 108.129, 138.217, 190.861, 367.488, 732.358", \
            "58.9693, 63.8174, 69.3282, 76.5997, 85.1012, 96.7183, 118.05, 146.193, 196.536, 369.244, 731.657", \
            "78.4836, 85.1846, 92.1772, 99.9499, 107.498, 117.274, 135.99, 161.861, 209.534, 377.118, 734.275"\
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
            "16.2742, 18.6707, 21.7961, 26.634, 32.8012, 40.973, 54.5395, 68.0882, 97.8874, 184.34, 357.274", \
            "17.9306, 20.3451, 23.4733, 28.294, 34.433, 42.58, 56.146, 69.7328, 99.6929, 186.657, 359.039", \
            "21.3233, 23.7365, 26.9029, 31.7814, 37.961, 46.1263, 59.6912, 73.2739, 103.279, 190.753, 363.509", \
            "28.4926, 30.8982, 34.0425, 38.9419, 45.1713, 53.3676, 66.8955, 80.3866, 110.192, 197.65, 370.695", \
            "33.7428, 36.2889, 39.4723, 44.4032, 50.6855, 58.9356, 72.4768, 85.9136, 115.536, 202.731, 375.716", \
            "41.5385, 44.5234, 47.9847, 53.1705, 59.6981, 68.1847, 81.9041, 95.3326, 124.719, 211.475, 384.259", \
            "50.4706, 54.2388, 58.3998, 64.3411, 71.5733, 80.7195, 95.0134, 108.597, 137.814, 224.105, 396.583", \
            "59.6527, 64.4663, 69.7333, 77.0081, 85.5371, 95.9168, 111.359, 125.379, 154.633, 240.579, 412.71", \
            "69.6621, 75.7834, 82.5511, 91.7633, 102.262, 114.574, 131.95, 146.877, 176.62, 262.452, 434.266", \
            "83.5706, 91.615, 100.667, 112.938, 126.624, 142.141, 162.958, 179.813, 211.229, 297.65, 469.472"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "16.5038, 19.0306, 22.3631, 27.5362, 34.1279, 42.8594, 57.3703, 71.883, 103.825, 196.331, 381.235", \
            "18.427, 20.9704, 24.2958, 29.4327, 35.9806, 44.6719, 59.1465, 73.6468, 105.623, 198.517, 383.78", \
            "21.9354, 24.4914, 27.8349, 32.9915, 39.5607, 48.2678, 62.7313, 77.1904, 109.074, 202.162, 388.038", \
            "28.512, 31.0626, 34.399, 39.5813, 46.1981, 54.9501, 69.4352, 83.874, 115.683, 208.864, 394.838", \
            "33.1655, 35.8141, 39.1927, 44.4106, 51.0661, 59.8588, 74.3806, 88.825, 120.604, 213.728, 399.417", \
            "40.1962, 43.1485, 46.7381, 52.1462, 58.965, 67.9128, 82.5853, 97.0861, 128.847, 221.792, 406.899", \
            "48.6924, 52.1971, 56.2852, 62.2182, 69.5026, 78.8817, 93.9712, 108.653, 140.466, 233.16, 417.585", \
            "58.055, 62.3335, 67.2131, 74.0697, 82.223, 92.42, 108.316, 123.379, 155.402, 247.946, 431.857", \
            "68.8906, 74.2078, 80.2045, 88.442, 97.951, 109.455, 126.694, 142.461, 175.02, 267.697, 451.428", \
            "84.502, 91.4882, 99.3032, 109.84, 121.644, 135.393, 155.033, 172.195, 206.121, 299.743, 484.069"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "22.6785, 27.7242, 34.2965, 44.477, 57.4618, 74.6926, 103.389, 132.13, 195.463, 379.68, 747.252", \
            "22.7433, 27.6847, 34.1659, 44.2788, 57.2482, 74.5086, 103.297, 132.149, 195.755, 380.519, 746.421", \
            "23.1417, 27.956, 34.3346, 44.3636, 57.2908, 74.5439, 103.38, 132.319, 196.167, 381.281, 745.35", \
            "25.5834, 30.0204, 36.0093, 45.5569, 58.0084, 74.7886, 103.105, 131.752, 195.389, 380.658, 744.662", \
            "28.6762, 32.9091, 38.6214, 47.767, 59.7693, 76.0499, 103.731, 131.935, 195.059, 380.288, 745.492", \
            "34.9181, 39.0105, 44.3863, 52.9594, 64.2688, 79.7247, 106.259, 133.568, 195.422, 379.851, 747.182", \
            "44.146, 48.2474, 53.4195, 61.5189, 72.1502, 86.6941, 111.798, 137.852, 197.606, 379.528, 748.094", \
            "55.9052, 60.1577, 65.3132, 73.1863, 83.363, 97.1578, 120.885, 145.587, 202.764, 380.341, 747.484", \
            "71.3169, 75.8741, 81.1511, 88.9845, 98.9159, 112.164, 134.687, 158.078, 212.471, 384.238, 746.822", \
            "96.3829, 101.555, 107.125, 115.028, 124.786, 137.543, 158.887, 180.917, 232.206, 396.476, 750.271"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 55, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 3.78, 5.76, 11.52, 23.04");
          values ( \
            "20.0873, 24.9357, 31.3028, 41.1658, 53.7161, 70.3605, 98.1358, 126.026, 187.56, 365.957, 721.843", \
            "20.2428, 25.0087, 31.2884, 41.0637, 53.5596, 70.1722, 97.9138, 125.772, 187.279, 366.036, 722.137", \
            "20.4707, 25.1924, 31.4128, 41.1254, 53.5927, 70.2004, 97.9304, 125.743, 187.098, 365.656, 721.2", \
            "21.4784, 26.0423, 32.1051, 41.6348, 53.944, 70.4211, 98.0436, 125.833, 187.286, 366.217, 720.95", \
            "22.9866, 27.4323, 33.3521, 42.6985, 54.8222, 71.0927, 98.4506, 126.079, 187.459, 366.73, 721.272", \
            "26.4768, 30.8217, 36.5549, 45.5979, 57.3477, 73.1511, 99.8384, 126.966, 187.762, 366.906, 721.445", \
            "32.2779, 36.59, 42.1811, 50.9014, 62.1672, 77.3003, 102.944, 129.201, 188.683, 366.415, 720.781", \
            "40.2906, 44.629, 50.1378, 58.5896, 69.3919, 83.8315, 108.329, 133.565, 191.277, 366.294, 719.671", \
            "51.3171, 55.737, 61.1966, 69.4205, 79.8104, 93.6142, 117.029, 141.26, 197.042, 368.407, 719.621", \
            "69.9155, 74.5083, 79.9368, 87.9171, 97.8806, 111.06, 133.437, 156.675, 210.39, 377.2, 724.671"\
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
            "15.3033, 17.6937, 20.8286, 25.6909, 31.8846, 41.4398, 53.6637, 97.036, 183.766, 356.721", \
            "16.9367, 19.3491, 22.5223, 27.4321, 33.6555, 43.2143, 55.4239, 98.8886, 186.118, 360.813", \
            "20.2126, 22.5826, 25.7397, 30.6857, 36.9926, 46.6691, 58.9617, 102.289, 188.864, 363.518", \
            "23.7004, 26.0848, 29.2216, 34.1453, 40.4606, 50.1731, 62.489, 105.66, 191.894, 366.759", \
            "27.1502, 29.6314, 32.8064, 37.7395, 44.0523, 53.757, 66.0506, 109.079, 195.196, 370.316", \
            "33.5067, 36.3449, 39.763, 44.8826, 51.2963, 61.0413, 73.3098, 116.155, 202.186, 377.293", \
            "39.0196, 42.3248, 46.1381, 51.6449, 58.3462, 68.3092, 80.6752, 123.501, 209.441, 383.929", \
            "47.0065, 51.2145, 55.9065, 62.4014, 69.9522, 80.6887, 93.5297, 136.695, 222.514, 395.464", \
            "55.211, 60.5828, 66.5202, 74.5454, 83.5371, 95.7212, 109.572, 153.76, 239.727, 411.03", \
            "65.4187, 72.4792, 80.3189, 90.7999, 102.236, 117.051, 132.924, 179.65, 266.642, 436.821", \
            "76.2134, 85.2158, 95.2796, 108.687, 123.116, 141.305, 159.992, 210.968, 300.365, 471.085"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.3646, 18.9133, 22.2293, 27.3739, 33.9424, 44.094, 57.1036, 103.48, 196.658, 382.19", \
            "17.9223, 20.5047, 23.8843, 29.1214, 35.7719, 45.991, 59.0414, 105.551, 198.903, 385.363", \
            "21.0871, 23.6364, 27.0053, 32.2801, 39.0171, 49.3686, 62.5321, 108.98, 201.747, 388.57", \
            "24.4959, 27.0617, 30.4123, 35.6631, 42.4038, 52.7921, 65.9899, 112.31, 204.776, 391.976", \
            "27.9068, 30.5551, 33.9345, 39.1856, 45.9186, 56.3012, 69.4871, 115.685, 208.012, 395.458", \
            "34.3382, 37.279, 40.8468, 46.2328, 53.0333, 63.4386, 76.5983, 122.613, 214.807, 402.19", \
            "40.0928, 43.4139, 47.2948, 52.9843, 60.0077, 70.5745, 83.7911, 129.723, 221.819, 408.631", \
            "48.7396, 52.8049, 57.3998, 63.8952, 71.6108, 82.7854, 96.3346, 142.377, 234.352, 419.774", \
            "58.0027, 63.0575, 68.6954, 76.4727, 85.3946, 97.7504, 112.065, 158.72, 250.813, 434.762", \
            "70.0005, 76.5636, 83.8595, 93.7489, 104.76, 119.327, 135.27, 183.774, 276.809, 459.917", \
            "83.1031, 91.4997, 100.825, 113.312, 126.932, 144.392, 162.691, 214.656, 309.989, 494.012"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0752, 25.2973, 31.9119, 41.9938, 54.7642, 74.5433, 100.095, 192.04, 376.88, 743.473", \
            "20.0185, 25.2117, 31.8685, 42.0577, 54.9535, 74.8634, 100.499, 192.414, 377.242, 746.963", \
            "20.2345, 25.1189, 31.5793, 41.685, 54.6472, 74.7717, 100.661, 192.708, 376.179, 745.027", \
            "21.4499, 25.937, 32.0353, 41.8137, 54.6066, 74.7255, 100.757, 193.184, 376.197, 744.253", \
            "23.3399, 27.4794, 33.2097, 42.5882, 55.0766, 74.9739, 100.922, 193.421, 376.432, 744.801", \
            "28.0799, 31.7383, 36.8611, 45.4662, 57.2335, 76.4023, 101.792, 193.48, 376.359, 746.256", \
            "33.3125, 36.7363, 41.4515, 49.4311, 60.522, 78.8933, 103.537, 193.673, 375.645, 746.287", \
            "42.6974, 46.1465, 50.5698, 57.8593, 68.0333, 85.1605, 108.484, 195.389, 374.61, 744.43", \
            "54.5472, 58.5391, 63.1399, 70.1349, 79.5905, 95.4997, 117.367, 200.399, 375.727, 742.808", \
            "72.0402, 77.3391, 82.7957, 90.0447, 99.0343, 113.743, 133.998, 212.569, 383.09, 745.667", \
            "92.8384, 99.8494, 106.583, 114.585, 123.549, 137.528, 156.635, 231.932, 398.819, 757.065"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0305, 25.0994, 31.4748, 41.1954, 53.539, 72.691, 97.4441, 186.578, 366.033, 722.309", \
            "19.9477, 25.0316, 31.4908, 41.3692, 53.8918, 73.2451, 98.154, 187.323, 366.157, 723.823", \
            "19.9754, 24.8607, 31.2027, 41.0472, 53.6422, 73.1896, 98.3438, 187.784, 365.725, 723.367", \
            "20.8685, 25.4551, 31.5146, 41.0898, 53.533, 73.0652, 98.3521, 188.262, 366.093, 723.159", \
            "22.358, 26.663, 32.4168, 41.6516, 53.8329, 73.1851, 98.4346, 188.564, 366.498, 723.498", \
            "26.2671, 30.1507, 35.3715, 43.9306, 55.4965, 74.2677, 99.1287, 188.842, 366.73, 724.415", \
            "30.7237, 34.3783, 39.2216, 47.2207, 58.2061, 76.3345, 100.629, 189.173, 366.352, 724.547", \
            "38.8703, 42.4934, 47.0309, 54.3901, 64.5817, 81.6882, 104.907, 190.678, 365.558, 723.43", \
            "49.2509, 53.2683, 57.8853, 64.9247, 74.4817, 90.5591, 112.508, 194.675, 366.153, 722.389", \
            "64.6561, 69.6505, 74.8582, 81.9725, 91.0582, 106.063, 126.53, 204.394, 371.622, 724.962", \
            "83.1497, 89.3701, 95.429, 102.935, 111.827, 126.069, 145.43, 220.193, 384.328, 734.934"\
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
            "32.003, 40.0209, 46.8781, 55.5799, 86.041, 146.243, 266.026, 505.846", \
            "33.0043, 41.1418, 48.0841, 56.8513, 87.431, 147.797, 267.327, 505.204", \
            "35.1636, 43.3974, 50.4597, 59.3553, 90.2845, 151.246, 271.623, 510.735", \
            "40.497, 48.8472, 55.9479, 64.8739, 95.9065, 157.022, 277.767, 518.859", \
            "45.4136, 54.053, 61.2085, 70.1404, 101.11, 162.04, 282.498, 523.853", \
            "51.4085, 60.6236, 67.9697, 77.0011, 107.998, 168.72, 288.738, 529.723", \
            "58.6367, 68.8175, 76.5945, 85.9246, 117.234, 177.879, 297.462, 537.649", \
            "69.0672, 81.0711, 89.8352, 99.9548, 132.355, 193.331, 312.659, 551.742", \
            "83.0177, 98.037, 108.642, 120.362, 155.305, 217.588, 337.482, 576.009", \
            "95.0122, 112.872, 125.295, 138.672, 176.509, 240.658, 361.882, 600.889"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3384, 32.4904, 37.819, 44.6174, 68.4382, 115.3, 208.151, 394.027", \
            "27.7116, 34.0697, 39.4926, 46.3215, 70.0656, 116.881, 209.521, 394.169", \
            "30.4701, 37.0096, 42.5475, 49.4399, 73.2234, 120.256, 213.493, 399.292", \
            "36.8782, 43.5839, 49.1718, 56.0996, 79.9854, 127.082, 220.102, 406.395", \
            "42.7062, 49.665, 55.3078, 62.2777, 86.293, 133.352, 225.84, 411.59", \
            "49.9139, 57.3624, 63.1669, 70.2543, 94.4952, 141.545, 233.559, 418.591", \
            "58.8462, 67.1408, 73.3156, 80.6842, 105.361, 152.504, 244.229, 428.593", \
            "72.2122, 82.2028, 89.2904, 97.3993, 123.162, 170.674, 262.393, 446.298", \
            "90.8824, 103.873, 112.8, 122.487, 150.626, 199.102, 291.406, 475.661", \
            "107.564, 123.527, 134.361, 145.746, 176.585, 226.348, 319.614, 504.756"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5795, 54.4804, 68.165, 85.6271, 147.366, 270.554, 517.351, 1010.37", \
            "38.6324, 54.3727, 68.0615, 85.5766, 147.58, 271.085, 516.495, 1002.2", \
            "38.3928, 54.1059, 67.9074, 85.6065, 148.411, 273.789, 522.149, 1010.6", \
            "39.0707, 54.2916, 67.8299, 85.2638, 147.498, 272.647, 522.285, 1017.01", \
            "41.0394, 55.6901, 68.8148, 85.7713, 146.637, 270.029, 518.459, 1015.5", \
            "44.8001, 58.8046, 71.4202, 87.7717, 146.842, 267.839, 514.325, 1012.75", \
            "51.1734, 64.5585, 76.6246, 92.3061, 149.333, 267.52, 511.549, 1010.46", \
            "63.3641, 76.2609, 87.7404, 102.64, 157.054, 271.422, 511.679, 1009.2", \
            "83.4121, 96.3578, 107.45, 121.648, 173.208, 282.996, 517.81, 1009.67", \
            "102.301, 115.675, 126.676, 140.51, 190.309, 297.062, 527.385, 1011.75"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 110, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.8652, 40.2523, 50.161, 62.8371, 107.611, 196.739, 375.37, 733.977", \
            "28.8785, 40.211, 50.1638, 62.8951, 107.791, 197.079, 374.967, 729.142", \
            "28.6284, 39.9431, 49.9516, 62.7435, 107.871, 198.096, 378.05, 734.339", \
            "29.2271, 40.209, 50.032, 62.6428, 107.44, 197.586, 378.062, 737.521", \
            "30.8853, 41.4624, 51.0107, 63.3418, 107.464, 196.664, 376.071, 736.252", \
            "33.9697, 44.0548, 53.2438, 65.1835, 108.242, 195.904, 373.773, 734.329", \
            "39.2323, 48.8145, 57.5742, 69.0102, 110.578, 196.118, 372.06, 732.662", \
            "49.5677, 58.7454, 66.9851, 77.7156, 116.953, 199.216, 372.151, 731.591", \
            "67.2105, 76.4878, 84.3037, 94.242, 130.478, 208.55, 377.188, 732.361", \
            "84.4516, 94.162, 101.787, 111.201, 145.347, 220.572, 385.756, 735.271"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.0728, 35.9495, 51.3651, 81.7378, 142.131, 262.04, 501.991", \
            "29.6659, 37.5614, 53.065, 83.5447, 143.952, 263.92, 504.488", \
            "32.5009, 40.4535, 56.1295, 86.7502, 147.156, 267.143, 508.013", \
            "38.3652, 46.3563, 61.9681, 92.5235, 153.013, 273.314, 514.173", \
            "44.0144, 52.1374, 67.6577, 98.1089, 158.529, 278.656, 518.777", \
            "49.1833, 57.5831, 73.1762, 103.669, 164.047, 283.841, 522.985", \
            "57.0926, 66.2553, 82.3927, 113.327, 173.872, 293.233, 530.824", \
            "65.5919, 76.0201, 93.3937, 125.389, 186.583, 305.91, 542.26", \
            "76.3945, 88.9279, 108.753, 142.973, 205.834, 326.083, 562.054", \
            "87.8155, 102.881, 126.005, 163.448, 229.069, 351.571, 588.871"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6784, 28.7624, 40.7462, 64.2718, 111.083, 204.041, 390.484", \
            "24.5673, 30.6429, 42.6142, 66.1738, 112.97, 205.903, 392.712", \
            "28.3498, 34.3106, 46.3053, 69.9814, 116.784, 209.689, 396.521", \
            "35.6686, 41.5195, 53.453, 77.1519, 124.036, 216.997, 403.153", \
            "42.4645, 48.4024, 60.3253, 84.026, 130.903, 223.574, 408.609", \
            "48.754, 54.9235, 66.9747, 90.767, 137.648, 229.981, 413.977", \
            "58.7225, 65.5313, 78.1345, 102.348, 149.386, 241.365, 424.136", \
            "70.0619, 77.9426, 91.6679, 116.786, 164.312, 256.342, 438.545", \
            "85.5147, 95.2617, 111.131, 138.066, 186.808, 279.708, 462.449", \
            "102.943, 115.098, 133.851, 163.37, 214.125, 308.932, 493.66"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.4761, 54.1135, 85.098, 146.955, 270.718, 517.076, 1007.95", \
            "38.4285, 54.1668, 85.3325, 147.427, 271.261, 517.677, 1010.42", \
            "38.1631, 54.0185, 85.3631, 147.56, 271.268, 517.098, 1009.15", \
            "39.1255, 54.5338, 85.4475, 147.187, 270.703, 516.895, 1009.27", \
            "41.5056, 56.2782, 86.4387, 147.169, 269.643, 515.663, 1009.4", \
            "44.6815, 58.9323, 88.3747, 147.988, 269.047, 514.211, 1008.61", \
            "51.2374, 64.9189, 93.3679, 151.231, 269.795, 512.699, 1006.38", \
            "60.4187, 73.7875, 101.377, 157.546, 273.497, 513.336, 1004.28", \
            "74.8722, 88.1514, 114.96, 169.499, 282.825, 518.905, 1004.88", \
            "92.6673, 106.047, 132.388, 185.982, 297.745, 530.962, 1011.73"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7547, 40.0875, 62.5367, 107.316, 197.156, 376.345, 733.486", \
            "28.7497, 40.1892, 62.7146, 107.516, 196.99, 375.784, 734.908", \
            "28.5418, 40.0567, 62.6818, 107.549, 196.833, 375.21, 734.091", \
            "29.3038, 40.4564, 62.8533, 107.568, 196.874, 375.369, 732.561", \
            "31.2398, 41.8597, 63.7434, 107.821, 196.371, 374.369, 730.934", \
            "33.8406, 43.9779, 65.2826, 108.515, 195.908, 372.965, 729.102", \
            "39.2485, 48.7905, 69.1711, 110.908, 196.159, 371.23, 726.221", \
            "46.9298, 56.0918, 75.5882, 115.732, 198.686, 371.321, 724.19", \
            "59.3363, 68.3429, 87.0032, 125.506, 206.145, 375.945, 725.282", \
            "75.1444, 84.2311, 102.381, 139.87, 219.157, 386.922, 732.613"\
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
            "25.4929, 28.9167, 33.3333, 40.1465, 48.8033, 60.2214, 79.0873, 139.284, 260.244, 501.451", \
            "26.5945, 30.042, 34.4817, 41.3209, 50.0075, 61.4716, 80.4342, 140.929, 262.149, 503.525", \
            "29.0659, 32.5565, 37.0617, 43.9915, 52.7707, 64.3346, 83.4298, 144.08, 264.97, 505.61", \
            "34.5958, 38.1961, 42.7556, 49.6615, 58.3476, 69.7912, 88.7515, 149.271, 270.304, 511.463", \
            "39.5984, 43.3873, 48.0041, 54.8417, 63.3834, 74.6673, 93.4643, 153.792, 274.878, 516.459", \
            "45.6567, 49.8019, 54.5951, 61.4767, 69.9788, 81.2113, 99.961, 160.136, 280.991, 522.405", \
            "53.7869, 58.6311, 63.952, 71.3146, 80.2031, 91.7638, 110.781, 170.91, 291.2, 531.738", \
            "62.1598, 67.9683, 74.2594, 82.7677, 92.7257, 105.216, 124.974, 185.343, 305.102, 544.662", \
            "70.9438, 77.987, 85.7026, 96.0428, 107.783, 121.866, 142.971, 204.197, 323.909, 563.035", \
            "82.5027, 91.37, 101.266, 114.47, 129.018, 145.683, 169.259, 233.107, 354.234, 594.516"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8531, 23.5327, 26.9883, 32.3237, 39.0969, 48.008, 62.6837, 109.325, 202.888, 390.251", \
            "22.2868, 25.0156, 28.4987, 33.8346, 40.5922, 49.4976, 64.2148, 111.134, 205.082, 392.414", \
            "25.4686, 28.2194, 31.7184, 37.0579, 43.8169, 52.7398, 67.5101, 114.478, 208.242, 395.639", \
            "32.0703, 34.8758, 38.4045, 43.7179, 50.4112, 59.2702, 73.9982, 120.988, 215.019, 403.372", \
            "37.9254, 40.8709, 44.4636, 49.7636, 56.3957, 65.1938, 79.8813, 126.878, 220.919, 409.002", \
            "45.1545, 48.3853, 52.1502, 57.5425, 64.2087, 73.0354, 87.766, 134.765, 228.481, 415.404", \
            "55.3095, 59.114, 63.3491, 69.2039, 76.2588, 85.4206, 100.429, 147.455, 240.565, 425.764", \
            "66.4803, 71.085, 76.1749, 83.0641, 91.0876, 101.084, 116.734, 163.94, 256.629, 440.768", \
            "79.0493, 84.7049, 91.0799, 99.6525, 109.313, 120.758, 137.574, 185.44, 278.301, 462.672", \
            "96.7679, 104.069, 112.498, 123.81, 136.15, 150.02, 169.068, 219.165, 313.727, 500.811"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.6659, 45.5933, 54.4314, 68.0333, 85.3725, 108.386, 146.702, 270.04, 519.052, 1014.23", \
            "38.5198, 45.4085, 54.2334, 67.8448, 85.2197, 108.303, 146.768, 270.52, 519.606, 1014.97", \
            "38.6278, 45.3639, 54.1416, 67.7905, 85.266, 108.499, 147.203, 271.392, 519.951, 1013.53", \
            "41.0437, 47.2628, 55.6027, 68.7899, 85.8371, 108.644, 146.861, 270.481, 519.406, 1015.74", \
            "44.7782, 50.6151, 58.49, 71.0345, 87.3833, 109.438, 146.729, 268.868, 517.639, 1017.32", \
            "50.4562, 55.9821, 63.3626, 75.1385, 90.6122, 111.708, 147.793, 267.73, 515.306, 1017.34", \
            "59.7195, 65.0889, 72.047, 83.0347, 97.5188, 117.457, 151.989, 268.659, 513.194, 1015.12", \
            "71.4854, 77.014, 83.914, 94.4961, 108.247, 127.172, 160.201, 273.32, 513.445, 1011.86", \
            "86.8045, 92.8441, 100.073, 110.626, 123.855, 141.859, 173.43, 282.878, 517.652, 1009.69", \
            "111.706, 118.765, 126.714, 137.518, 150.32, 167.383, 197.378, 302.663, 530.775, 1013.02"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.98, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.4407, 32.4274, 38.8465, 48.7657, 61.405, 78.1438, 105.972, 195.624, 376.852, 737.433", \
            "27.3016, 32.2819, 38.6876, 48.5818, 61.2062, 77.9661, 105.906, 196.036, 377.599, 738.323", \
            "27.3705, 32.2572, 38.624, 48.4908, 61.0964, 77.8633, 105.878, 196.211, 377.215, 736.534", \
            "29.279, 33.7883, 39.8506, 49.3448, 61.5285, 77.8293, 105.302, 195.028, 376.287, 737.471", \
            "32.461, 36.6774, 42.3717, 51.323, 62.8915, 78.534, 105.232, 193.813, 374.829, 737.668", \
            "37.4148, 41.3972, 46.68, 54.9655, 65.7757, 80.6159, 106.363, 193.266, 373.072, 736.422", \
            "45.5322, 49.4267, 54.3782, 62.0065, 71.982, 85.8676, 110.383, 194.688, 371.715, 733.762", \
            "55.8172, 59.8993, 64.8902, 72.2492, 81.6201, 94.6352, 117.867, 199.152, 372.399, 731.438", \
            "69.2723, 73.8556, 79.2629, 86.6966, 95.5937, 107.72, 129.568, 207.522, 376.377, 731.133", \
            "91.5274, 97.0764, 103.239, 110.926, 119.291, 130.323, 150.445, 224.355, 387.937, 736.825"\
          );
        }
      }
    }
  }
}
