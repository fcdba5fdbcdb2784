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
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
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
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "40.4863, 48.6369, 63.6452, 92.7158, 150.496, 266.111, 496.96", \
            "42.3633, 50.5608, 65.5088, 94.573, 152.438, 268.252, 499.821", \
            "46.0671, 54.3304, 69.3094, 98.51, 156.534, 272.381, 504.435", \
            "53.6773, 62.053, 77.0456, 106.294, 164.427, 280.285, 512.635", \
            "68.671, 77.4044, 92.6263, 121.913, 180.092, 295.884, 527.846", \
            "95.9272, 105.205, 120.853, 150.31, 208.478, 324.165, 555.276", \
            "120.253, 129.791, 145.545, 174.952, 232.981, 348.6, 579.262", \
            "142.549, 152.136, 167.735, 196.882, 254.711, 370.334, 600.88"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.2604, 54.7817, 67.7727, 92.0834, 139.55, 233.514, 422.133", \
            "48.9966, 56.5405, 69.4754, 93.7982, 141.425, 235.591, 424.322", \
            "52.2781, 59.9069, 72.917, 97.3657, 145.017, 238.883, 427.105", \
            "59.1481, 66.9227, 79.9691, 104.462, 152.125, 245.869, 434.129", \
            "72.7326, 80.9108, 94.2042, 118.819, 166.553, 260.313, 448.59", \
            "97.0634, 105.931, 119.752, 144.664, 192.412, 286.112, 473.976", \
            "118.07, 127.375, 141.453, 166.416, 214.055, 307.739, 495.32", \
            "136.757, 146.278, 160.378, 185.221, 232.757, 326.539, 514.049"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.9445, 40.7388, 70.5632, 131.17, 253.772, 499.596, 990.814", \
            "26.0985, 40.89, 70.8912, 131.752, 254.466, 500.264, 992.11", \
            "26.0332, 40.7704, 71.0066, 132.015, 254.589, 500.147, 992.265", \
            "26.2352, 40.6027, 70.8383, 131.83, 254.238, 499.709, 992.169", \
            "27.573, 41.1473, 70.8101, 131.436, 253.641, 499.229, 992.028", \
            "30.81, 43.4382, 72.0973, 131.81, 253.417, 498.934, 991.79", \
            "33.8057, 45.9452, 73.9799, 132.969, 253.953, 499.153, 991.802", \
            "36.4811, 48.3346, 75.9623, 134.429, 254.889, 499.727, 992.117"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9163, 36.2587, 58.4983, 103.159, 193.79, 376.811, 743.207", \
            "25.0414, 36.3524, 58.6927, 103.504, 194.31, 377.443, 744.086", \
            "24.9906, 36.2738, 58.8486, 103.771, 194.463, 377.417, 744.123", \
            "25.1911, 36.1079, 58.6625, 103.549, 194.032, 376.924, 744.148", \
            "26.5254, 36.6503, 58.5886, 103.111, 193.229, 376.089, 744.028", \
            "29.9763, 39.3724, 60.4618, 104.041, 193.25, 375.606, 743.675", \
            "33.3526, 42.5022, 63.1698, 106.054, 194.487, 376.216, 743.871", \
            "36.4564, 45.5171, 65.9503, 108.393, 196.274, 377.455, 744.625"\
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
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "14.7493, 18.3942, 22.0271, 29.2736, 36.4944, 50.8723, 65.2023, 93.8596, 122.6, 238.143, 468.254", \
            "16.3368, 20.0351, 23.706, 31.0326, 38.3433, 52.9086, 67.4269, 96.4147, 125.375, 240.822, 469.362", \
            "19.7368, 23.4702, 27.1506, 34.4767, 41.7837, 56.3552, 70.8948, 99.9181, 128.881, 244.299, 473.682", \
            "26.8215, 30.7933, 34.4848, 41.6443, 48.7597, 63.0692, 77.4691, 106.326, 135.158, 250.57, 482.454", \
            "33.2703, 37.803, 41.7179, 48.9619, 56.0301, 70.2446, 84.5996, 113.382, 142.112, 257.296, 490.163", \
            "38.7973, 44.0789, 48.4114, 56.0456, 63.2808, 77.6543, 92.0847, 120.882, 149.536, 264.383, 497.369", \
            "43.5483, 49.6611, 54.5331, 62.78, 70.3493, 85.0782, 99.671, 128.545, 157.142, 271.639, 504.373", \
            "47.7038, 54.6686, 60.1453, 69.1479, 77.1655, 92.3844, 107.202, 136.2, 164.761, 278.957, 511.344", \
            "54.7618, 63.3782, 70.127, 80.8583, 89.9682, 106.41, 121.8, 151.165, 179.732, 293.577, 525.433", \
            "60.7152, 70.8496, 78.8466, 91.3965, 101.713, 119.544, 135.608, 165.475, 194.159, 308.011, 539.726", \
            "65.9673, 77.4831, 86.6557, 100.992, 112.532, 131.809, 148.606, 179.088, 207.992, 322.165, 554.093", \
            "75.1788, 89.1257, 100.407, 118.05, 131.932, 154.078, 172.424, 204.382, 233.98, 349.504, 582.606"\
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "12.6319, 15.6172, 18.5567, 24.3903, 30.2173, 41.8816, 53.5373, 76.84, 100.195, 194.161, 381.576", \
            "14.3109, 17.4205, 20.4593, 26.4378, 32.3593, 44.1331, 55.8825, 79.4025, 102.935, 196.785, 383.03", \
            "18.141, 21.2352, 24.264, 30.2482, 36.1871, 47.9959, 59.7707, 83.2946, 106.777, 200.262, 386.876", \
            "25.9736, 29.1494, 32.1698, 38.078, 43.9295, 55.6063, 67.2999, 90.6678, 113.957, 207.034, 395.632", \
            "33.2521, 36.7935, 39.9807, 45.9987, 51.8562, 63.5043, 75.1793, 98.4804, 121.667, 214.586, 404.235", \
            "39.7916, 43.8653, 47.3613, 53.7011, 59.7207, 71.5428, 83.3006, 106.625, 129.763, 222.586, 412.501", \
            "45.6916, 50.3928, 54.2985, 61.1309, 67.4432, 79.5952, 91.5021, 114.896, 138.004, 230.739, 420.51", \
            "51.0835, 56.4631, 60.8441, 68.2902, 74.9869, 87.5722, 99.6707, 123.16, 146.25, 238.912, 428.384", \
            "60.74, 67.5323, 72.9651, 81.8501, 89.4785, 103.11, 115.67, 139.414, 162.509, 255.127, 444.016", \
            "69.3248, 77.5258, 84.056, 94.5057, 103.168, 117.969, 131.058, 155.143, 178.311, 271.069, 459.635", \
            "77.1592, 86.727, 94.3466, 106.384, 116.11, 132.127, 145.791, 170.306, 193.623, 286.706, 475.232", \
            "91.2845, 103.426, 113.123, 128.237, 140.051, 158.519, 173.424, 199.035, 222.853, 317.042, 506.137"\
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "21.1315, 28.8971, 36.5584, 51.8285, 67.1251, 97.7802, 128.409, 189.497, 250.534, 495.831, 984.949", \
            "21.1001, 28.9142, 36.6261, 51.9967, 67.393, 98.2828, 129.213, 190.962, 252.508, 497.533, 982.308", \
            "21.6105, 29.2424, 36.8204, 51.9665, 67.1741, 97.8218, 128.702, 190.723, 252.722, 499.01, 984.475", \
            "24.9241, 31.9275, 38.9216, 53.0589, 67.4522, 96.9757, 127.256, 188.967, 251.14, 498.382, 986.803", \
            "29.9117, 36.6096, 43.1534, 56.3405, 69.8802, 98.1039, 127.537, 188.354, 250.153, 497.122, 987.402", \
            "35.2087, 41.9058, 48.2216, 60.7356, 73.5833, 100.642, 129.192, 188.82, 249.9, 495.942, 987.69", \
            "40.4107, 47.2969, 53.5534, 65.6264, 77.9297, 103.975, 131.671, 189.992, 250.158, 494.719, 987.261", \
            "45.4562, 52.634, 58.9366, 70.7257, 82.5899, 107.744, 134.64, 191.65, 250.832, 493.552, 986.235", \
            "55.1777, 63.0492, 69.5925, 81.0833, 92.2714, 115.919, 141.406, 196.013, 253.292, 491.964, 983.579", \
            "64.6148, 73.1829, 80.0231, 91.3895, 102.064, 124.485, 148.809, 201.413, 257.06, 491.872, 981.401", \
            "73.9421, 83.1602, 90.281, 101.573, 111.825, 133.225, 156.597, 207.582, 261.901, 493.348, 980.351", \
            "92.5925, 102.944, 110.489, 121.592, 131.134, 150.93, 172.872, 221.504, 273.916, 500.236, 982.046"\
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "15.7312, 21.4906, 27.2129, 38.6224, 50.0152, 72.7627, 95.4896, 140.977, 186.538, 369.241, 733.096", \
            "15.6049, 21.4378, 27.2402, 38.7646, 50.2244, 73.0757, 95.9503, 141.828, 187.699, 370.202, 732.937", \
            "15.9642, 21.5632, 27.2351, 38.6164, 49.9919, 72.7801, 95.6838, 141.672, 187.589, 369.784, 733.136", \
            "18.6257, 23.6942, 28.9088, 39.5207, 50.2688, 72.1592, 94.5455, 140.124, 185.944, 367.985, 733.419", \
            "22.7137, 27.5978, 32.4917, 42.335, 52.346, 73.0922, 94.7365, 139.545, 185.072, 367.145, 734.576", \
            "27.177, 32.1128, 36.84, 46.0817, 55.4515, 75.1568, 96.059, 139.932, 184.948, 366.701, 735.724", \
            "31.6462, 36.7657, 41.4378, 50.2321, 59.0687, 77.859, 98.0496, 140.9, 185.249, 366.17, 735.997", \
            "36.0337, 41.3998, 46.0854, 54.5464, 62.9365, 80.9143, 100.436, 142.25, 185.857, 365.555, 735.461", \
            "44.5612, 50.4618, 55.2687, 63.2876, 70.9731, 87.5721, 105.903, 145.781, 187.904, 364.627, 733.279", \
            "52.8733, 59.2706, 64.231, 71.9812, 79.132, 94.61, 111.947, 150.174, 190.991, 364.715, 731.164", \
            "61.0986, 67.9392, 73.0392, 80.5918, 87.3092, 101.858, 118.37, 155.239, 194.975, 366.032, 729.954", \
            "77.5714, 85.1653, 90.4527, 97.6307, 103.635, 116.714, 131.961, 166.812, 204.975, 371.932, 730.927"\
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
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.2852, 21.6716, 27.1691, 32.6715, 43.6016, 54.4253, 97.3517, 140.382, 183.576, 356.591", \
            "17.9227, 23.385, 28.9551, 34.495, 45.4428, 56.2732, 99.3767, 142.682, 186.11, 359.322", \
            "21.3589, 26.8308, 32.4716, 38.0578, 49.0293, 59.8525, 103.029, 146.454, 189.907, 362.413", \
            "24.986, 30.4734, 36.1283, 41.7234, 52.6977, 63.5148, 106.726, 150.242, 193.755, 366.061", \
            "28.6269, 34.2183, 39.8929, 45.4908, 56.4603, 67.2673, 110.452, 153.99, 197.536, 369.818", \
            "35.5031, 41.5608, 47.4013, 53.0734, 64.0916, 74.9016, 118.003, 161.455, 204.952, 377.128", \
            "41.6097, 48.3792, 54.5839, 60.461, 71.6665, 82.5495, 125.658, 168.982, 212.356, 384.223", \
            "51.7574, 60.2779, 67.6094, 74.2137, 86.1985, 97.4605, 140.961, 184.127, 227.256, 398.353", \
            "60.0013, 70.3266, 78.988, 86.5419, 99.6723, 111.552, 155.866, 199.07, 242.084, 412.681", \
            "73.4049, 86.9884, 98.2397, 107.804, 123.636, 137.111, 183.873, 227.692, 270.92, 441.671", \
            "84.6525, 101.055, 114.607, 126.031, 144.531, 159.713, 209.494, 254.451, 298.327, 470.332"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.5637, 22.291, 28.1458, 34.0307, 45.7509, 57.3669, 103.424, 149.537, 195.772, 380.942", \
            "18.4581, 24.2364, 30.1247, 36.0141, 47.7111, 59.3181, 105.601, 152.059, 198.57, 383.934", \
            "21.8811, 27.7865, 33.7548, 39.6671, 51.3336, 62.8962, 109.177, 155.713, 202.252, 387.217", \
            "25.2325, 31.2092, 37.2079, 43.1264, 54.7797, 66.3248, 112.605, 159.192, 205.783, 390.79", \
            "28.486, 34.5492, 40.5775, 46.5064, 58.163, 69.7046, 115.967, 162.563, 209.188, 394.355", \
            "34.6001, 40.9607, 47.1218, 53.1231, 64.8478, 76.4136, 122.627, 169.137, 215.72, 401.009", \
            "40.1619, 46.9796, 53.3946, 59.5528, 71.4426, 83.0835, 129.307, 175.687, 222.149, 407.267", \
            "49.8848, 57.9059, 65.094, 71.7712, 84.2551, 96.2005, 142.71, 188.913, 235.138, 419.712", \
            "58.2569, 67.6296, 75.7625, 83.1152, 96.4306, 108.834, 155.933, 202.132, 248.251, 432.487", \
            "72.5092, 84.5977, 94.7033, 103.536, 118.797, 132.345, 181.2, 227.836, 274.115, 458.509", \
            "84.6844, 99.3671, 111.355, 121.622, 138.852, 153.627, 204.646, 252.118, 298.888, 484.171"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "22.7268, 34.2122, 45.7596, 57.33, 80.4751, 103.59, 195.847, 288.105, 380.364, 746.665", \
            "22.758, 34.2729, 45.864, 57.4686, 80.6197, 103.684, 195.67, 287.882, 380.308, 748.147", \
            "22.8635, 34.2505, 45.8722, 57.5097, 80.6815, 103.721, 195.407, 287.106, 378.928, 745.555", \
            "23.8246, 34.7479, 46.1801, 57.7167, 80.8072, 103.839, 195.566, 287.144, 378.788, 746.042", \
            "25.5216, 35.8647, 46.9635, 58.2876, 81.1415, 104.063, 195.665, 287.232, 378.984, 748.152", \
            "30.1135, 39.4076, 49.7359, 60.5084, 82.6269, 105.074, 195.688, 286.946, 378.894, 751.999", \
            "35.3541, 43.9412, 53.5987, 63.8362, 85.1436, 106.974, 195.956, 286.391, 378.111, 753.406", \
            "46.2197, 54.2679, 63.0522, 72.4807, 92.3827, 112.99, 198.156, 286.165, 376.517, 751.545", \
            "57.0348, 65.2515, 73.6176, 82.5294, 101.351, 120.896, 202.456, 287.939, 376.551, 748.242", \
            "78.2105, 87.6901, 95.8532, 104.166, 121.405, 139.274, 215.191, 296.654, 382.219, 745.544", \
            "98.7983, 109.993, 118.247, 126.172, 142.224, 158.855, 230.946, 309.781, 393.209, 749.429"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "20.1965, 31.3464, 42.4998, 53.6835, 76.0778, 98.4403, 187.57, 276.69, 365.884, 721.275", \
            "20.2005, 31.3566, 42.528, 53.7209, 76.0928, 98.4244, 187.643, 277.051, 366.568, 722.907", \
            "20.1536, 31.3932, 42.6057, 53.807, 76.1508, 98.4386, 187.494, 276.625, 365.782, 721.403", \
            "20.4823, 31.5673, 42.7085, 53.8635, 76.1722, 98.4641, 187.511, 276.501, 365.539, 721.865", \
            "21.2232, 32.0213, 43.0056, 54.0605, 76.2692, 98.5269, 187.512, 276.462, 365.586, 723.468", \
            "23.5579, 33.7597, 44.3354, 55.1049, 76.9564, 98.9995, 187.462, 276.191, 365.46, 726.224", \
            "26.5258, 36.2965, 46.4833, 56.9476, 78.353, 100.063, 187.556, 275.732, 364.844, 727.107", \
            "33.2571, 42.6694, 52.2966, 62.245, 82.7744, 103.722, 188.718, 275.256, 363.46, 725.671", \
            "40.4042, 49.8952, 59.2104, 68.784, 88.5595, 108.776, 191.26, 276.067, 363.136, 723.391", \
            "55.0571, 65.317, 74.4023, 83.4818, 102.065, 121.063, 199.469, 281.454, 366.489, 721.589", \
            "69.8371, 81.1686, 90.2262, 98.963, 116.629, 134.707, 210.283, 290.359, 373.897, 724.338"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.3475, 18.1044, 20.8815, 26.4315, 31.9433, 42.8544, 53.6786, 96.7708, 183.036, 356.317", \
            "16.9383, 19.7573, 22.5702, 28.1475, 33.6675, 44.6011, 55.4656, 98.7719, 185.253, 358.435", \
            "20.1543, 23.0366, 25.8875, 31.5163, 37.093, 48.1604, 59.149, 102.684, 189.076, 361.594", \
            "23.5162, 26.4377, 29.2881, 34.8977, 40.4769, 51.5935, 62.6393, 106.281, 192.743, 365.142", \
            "26.9123, 29.916, 32.7879, 38.3966, 43.9724, 55.0914, 66.1393, 109.761, 196.304, 368.795", \
            "33.4106, 36.7245, 39.7535, 45.5288, 51.182, 62.3293, 73.3336, 116.729, 203.313, 375.842", \
            "39.192, 42.9648, 46.3003, 52.4874, 58.3801, 69.7116, 80.7183, 123.885, 210.387, 382.497", \
            "48.5685, 53.4737, 57.7238, 65.2706, 72.0458, 84.2497, 95.5347, 138.697, 225.016, 395.502", \
            "55.8707, 61.954, 67.2725, 76.5178, 84.4782, 98.0187, 109.905, 153.747, 240.12, 408.879", \
            "67.2564, 75.4663, 82.831, 95.5138, 106.045, 122.83, 136.5, 183.166, 270.539, 437.04", \
            "76.5754, 86.5748, 95.6789, 111.385, 124.304, 144.413, 160.192, 210.74, 300.048, 465.967"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4761, 19.4002, 22.3444, 28.2573, 34.1625, 45.8899, 57.5339, 103.829, 196.46, 381.607", \
            "17.9522, 20.9546, 23.9384, 29.8616, 35.7438, 47.4254, 59.0491, 105.431, 198.159, 383.175", \
            "21.0846, 24.16, 27.1797, 33.1398, 39.0646, 50.8594, 62.5916, 109.185, 201.764, 386.504", \
            "24.3774, 27.5051, 30.527, 36.4533, 42.3617, 54.1774, 65.9502, 112.627, 205.158, 389.7", \
            "27.7109, 30.9146, 33.9533, 39.8646, 45.7589, 57.569, 69.3472, 116.03, 208.559, 392.921", \
            "34.1962, 37.6441, 40.7962, 46.8251, 52.7789, 64.6288, 76.3991, 122.977, 215.467, 399.258", \
            "40.1288, 43.9375, 47.3254, 53.6842, 59.8406, 71.8647, 83.6621, 130.116, 222.521, 405.492", \
            "50.1469, 54.8999, 59.0502, 66.5537, 73.456, 86.2155, 98.2476, 144.722, 237.022, 418.147", \
            "58.3527, 64.1505, 69.2455, 78.2273, 86.1351, 99.9828, 112.473, 159.428, 251.848, 431.38", \
            "71.8668, 79.6778, 86.6772, 98.7523, 108.873, 125.362, 139.207, 188.194, 281.554, 459.285", \
            "83.4152, 93.0247, 101.715, 116.6, 128.827, 148.072, 163.557, 215.433, 310.454, 487.971"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1653, 25.9464, 31.7165, 43.2202, 54.7155, 77.7315, 100.783, 192.838, 376.273, 743.802", \
            "20.1676, 25.9464, 31.7651, 43.3387, 54.8394, 77.7803, 100.745, 192.794, 376.427, 743.979", \
            "20.4417, 25.9833, 31.7182, 43.2433, 54.7282, 77.6542, 100.611, 192.626, 376.076, 742.966", \
            "21.4768, 26.6294, 32.1197, 43.3513, 54.6744, 77.4538, 100.358, 192.294, 375.639, 742.21", \
            "23.2177, 27.9984, 33.2088, 44.0597, 55.1418, 77.6333, 100.367, 191.988, 375.325, 742.347", \
            "27.9453, 32.22, 36.9654, 47.1031, 57.6601, 79.389, 101.576, 192.009, 375.108, 743.646", \
            "33.3077, 37.4093, 41.8987, 51.5266, 61.617, 82.5488, 104.096, 192.958, 375.253, 744.592", \
            "44.0589, 48.4676, 52.9471, 62.1018, 71.4853, 90.9783, 111.291, 196.828, 376.345, 744.345", \
            "54.2517, 59.3658, 64.191, 73.3191, 82.2286, 100.552, 119.825, 202.372, 378.595, 742.911", \
            "73.2089, 79.9837, 85.7912, 95.4229, 103.86, 120.604, 138.385, 216.338, 386.569, 741.772", \
            "90.9415, 99.2909, 106.061, 116.41, 124.754, 140.651, 157.501, 232.4, 398.192, 745.11"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1438, 25.7592, 31.3584, 42.534, 53.7219, 76.1369, 98.5665, 187.91, 365.844, 721.521", \
            "20.1592, 25.7579, 31.3965, 42.6177, 53.7767, 76.0397, 98.3153, 187.559, 365.909, 721.762", \
            "20.3528, 25.7498, 31.3271, 42.5165, 53.6542, 75.8753, 98.1212, 187.326, 365.442, 721.47", \
            "21.1503, 26.2381, 31.6206, 42.5579, 53.5433, 75.6223, 97.8292, 187.044, 365.01, 720.873", \
            "22.5429, 27.3332, 32.4861, 43.0919, 53.8583, 75.6811, 97.7564, 186.813, 364.765, 720.773", \
            "26.4414, 30.8147, 35.5707, 45.5513, 55.8543, 77.0268, 98.6694, 186.904, 364.638, 721.214", \
            "30.9327, 35.1408, 39.6633, 49.1958, 59.1027, 79.6209, 100.753, 187.746, 364.796, 721.639", \
            "40.0709, 44.4453, 48.9033, 58.0016, 67.3266, 86.685, 106.808, 190.926, 365.641, 721.527", \
            "48.9395, 53.7833, 58.4529, 67.4663, 76.39, 94.7829, 114.016, 195.342, 367.217, 720.672", \
            "65.9313, 71.9102, 77.2139, 86.4399, 94.8771, 111.85, 129.706, 206.422, 372.895, 719.827", \
            "82.188, 89.2371, 95.1463, 104.704, 112.901, 128.961, 145.857, 219.348, 381.64, 722.154"\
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
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "31.9367, 39.9325, 55.3192, 85.6472, 146.235, 266.944, 505.349", \
            "32.9985, 41.0971, 56.5754, 86.8779, 147.296, 267.729, 506.648", \
            "35.244, 43.495, 59.2829, 89.806, 150.257, 270.54, 510.728", \
            "40.3516, 48.951, 65.0625, 95.4271, 155.398, 275.732, 518.226", \
            "45.7187, 54.8184, 71.1745, 101.21, 160.485, 280.671, 524.2", \
            "50.9159, 60.597, 77.2958, 107.239, 166.083, 285.995, 529.42", \
            "60.336, 71.2675, 89.0191, 119.561, 178.5, 297.972, 539.636", \
            "68.626, 80.7783, 99.8801, 131.734, 191.639, 311.051, 550.645", \
            "83.0117, 97.3851, 119.441, 154.788, 217.687, 337.975, 574.845", \
            "95.5912, 111.964, 136.931, 175.942, 242.183, 364.236, 600.422"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.1747, 32.502, 44.392, 68.0296, 115.187, 208.567, 392.526", \
            "27.5415, 34.0126, 46.0403, 69.6925, 116.653, 209.535, 393.188", \
            "30.4994, 37.0999, 49.3631, 73.1151, 120.027, 212.931, 398.112", \
            "36.7586, 43.6524, 56.2766, 79.9027, 126.345, 219.427, 406.99", \
            "43.1619, 50.4848, 63.397, 86.8264, 132.71, 225.645, 413.945", \
            "49.4444, 57.2565, 70.476, 93.8767, 139.445, 232.135, 420.191", \
            "61.1588, 70.0355, 84.1255, 108.063, 153.786, 246.141, 432.664", \
            "71.8095, 81.7587, 97.0042, 122.083, 168.666, 261.027, 445.976", \
            "90.9062, 102.916, 120.857, 149.077, 198.253, 291.428, 474.575", \
            "108.099, 122.086, 142.834, 174.465, 226.534, 321.221, 504.228"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5684, 54.1968, 85.1916, 147.133, 271.566, 519.98, 1009.48", \
            "38.7434, 54.2574, 85.166, 146.791, 270.425, 518.02, 1009.18", \
            "38.5678, 54.0863, 85.3138, 147.319, 271.145, 518.811, 1012.31", \
            "38.8808, 54.1236, 85.2712, 147.309, 271.335, 518.986, 1013.85", \
            "40.8285, 55.6944, 86.1902, 147.232, 270.295, 517.562, 1013.82", \
            "44.1046, 58.5901, 88.243, 147.989, 269.602, 516.005, 1013.18", \
            "52.7612, 66.6408, 94.6521, 151.823, 270.214, 513.907, 1010.82", \
            "62.6632, 76.1253, 102.735, 157.652, 273.049, 513.695, 1008.66", \
            "83.3859, 96.2813, 120.666, 172.101, 282.944, 518.356, 1007.76", \
            "103.822, 116.262, 138.975, 188.089, 296.157, 527.953, 1011.81"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7629, 40.1777, 62.622, 107.624, 197.762, 377.289, 732.58", \
            "28.8448, 40.1396, 62.5626, 107.44, 197.235, 376.12, 730.43", \
            "28.8354, 40.1325, 62.8108, 107.816, 197.849, 377.367, 733.454", \
            "29.1381, 40.2012, 62.9007, 107.734, 197.462, 376.997, 735.482", \
            "30.6725, 41.4302, 63.7502, 107.814, 196.407, 375.229, 735.28", \
            "33.3645, 43.8105, 65.5399, 108.621, 195.887, 373.678, 734.4", \
            "40.6854, 50.5774, 70.9576, 111.987, 196.695, 372.044, 731.91", \
            "49.1797, 58.6034, 77.6847, 116.884, 199.45, 372.435, 730.052", \
            "67.164, 75.7951, 92.6852, 129.142, 208.741, 378.096, 730.583", \
            "85.1706, 93.1307, 108.368, 143.087, 221.061, 388.22, 736.375"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.1022, 35.8597, 51.3531, 81.6903, 141.87, 261.774, 501.77", \
            "29.7605, 37.6071, 53.0807, 83.4584, 143.683, 263.579, 503.819", \
            "32.7309, 40.6447, 56.176, 86.671, 146.998, 267.008, 507.775", \
            "38.6585, 46.5891, 62.0562, 92.4988, 152.936, 273.31, 514.529", \
            "44.4114, 52.5178, 67.9318, 98.2608, 158.677, 279.197, 520.573", \
            "49.6729, 58.1227, 73.6633, 104.033, 164.484, 285.051, 526.36", \
            "58.6413, 68.0982, 84.4233, 115.374, 176.176, 296.818, 537.617", \
            "65.9998, 76.6682, 94.2181, 126.178, 187.635, 308.487, 548.684", \
            "77.8505, 91.0135, 111.413, 145.876, 209.144, 330.915, 570.338", \
            "87.5722, 103.041, 126.217, 163.282, 228.649, 351.825, 591.193"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.7233, 28.7087, 40.7297, 64.3041, 111.189, 204.151, 390.684", \
            "24.5652, 30.5353, 42.4784, 66.096, 112.9, 205.594, 392.364", \
            "28.3855, 34.4066, 46.3962, 70.1388, 116.85, 209.357, 396.684", \
            "35.7389, 41.8055, 53.7855, 77.5002, 124.123, 216.7, 404.517", \
            "42.5896, 48.7782, 60.7494, 84.4238, 131.05, 223.731, 411.519", \
            "48.9326, 55.3537, 67.4353, 91.2016, 137.956, 230.733, 418.199", \
            "60.3361, 67.4822, 80.1522, 104.48, 151.75, 244.747, 431.393", \
            "70.4313, 78.5224, 92.1128, 117.312, 165.287, 258.602, 444.604", \
            "88.0001, 98.262, 114.116, 141.4, 191.032, 285.296, 470.725", \
            "103.256, 115.778, 134.024, 163.473, 214.864, 310.388, 495.974"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5008, 54.17, 85.3735, 147.533, 271.613, 518.336, 1009.13", \
            "38.4355, 54.214, 85.3173, 147.269, 270.958, 517.405, 1009.61", \
            "38.2278, 54.1385, 85.2355, 147.19, 270.977, 517.258, 1008.91", \
            "39.0036, 54.5324, 85.2128, 146.925, 271.15, 518.235, 1009.29", \
            "41.0994, 56.0735, 86.0863, 146.883, 270.319, 517.89, 1011.13", \
            "44.0511, 58.5638, 87.9202, 147.551, 269.516, 516.875, 1012.55", \
            "51.3746, 65.3103, 93.5586, 150.877, 269.473, 514.949, 1012.97", \
            "59.556, 73.2188, 100.618, 156.008, 271.604, 514.375, 1011.62", \
            "76.4636, 89.9673, 116.208, 168.962, 280.291, 517.687, 1009.24", \
            "93.06, 106.553, 132.079, 183.356, 292.217, 525.422, 1010.38"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7606, 40.1284, 62.7619, 107.897, 198.267, 377.592, 734.54", \
            "28.6462, 40.1312, 62.7463, 107.783, 197.508, 375.994, 734.744", \
            "28.49, 40.0872, 62.7315, 107.719, 196.931, 374.588, 733.578", \
            "29.2276, 40.4775, 62.8325, 107.752, 197.275, 375.636, 734.608", \
            "30.998, 41.7501, 63.5673, 107.943, 197.22, 376.274, 736.528", \
            "33.4082, 43.7277, 64.9776, 108.562, 197.065, 376.14, 737.375", \
            "39.3403, 49.0878, 69.3494, 111.225, 197.534, 375.172, 736.562", \
            "46.0791, 55.5338, 75.0198, 115.348, 199.37, 374.735, 734.756", \
            "60.5893, 69.8287, 88.1606, 126.072, 206.337, 377.196, 733.179", \
            "75.5973, 84.7628, 102.22, 138.436, 216.175, 383.714, 736.09"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3775, 29.2692, 33.1699, 40.8997, 48.5497, 78.8223, 139.072, 259.333, 499.355", \
            "26.5692, 30.5397, 34.4754, 42.2335, 49.8923, 80.139, 140.327, 260.578, 501.138", \
            "29.0734, 33.0683, 37.0579, 44.9325, 52.7046, 83.3054, 143.675, 263.548, 503.974", \
            "34.6296, 38.5606, 42.5389, 50.4313, 58.2484, 89.1847, 149.979, 269.875, 510.768", \
            "40.4164, 44.4149, 48.3808, 56.2232, 64.0077, 95.0017, 156.023, 276.287, 518.147", \
            "45.8096, 50.0495, 54.1016, 62.0007, 69.807, 100.877, 162.019, 282.547, 525.086", \
            "54.8845, 59.9431, 64.4814, 72.9617, 81.1168, 112.785, 174.137, 294.775, 537.552", \
            "62.0901, 68.1731, 73.4631, 82.9772, 91.8028, 124.639, 186.375, 306.905, 549.08", \
            "73.3084, 81.5111, 88.5181, 100.561, 111.106, 147.141, 210.326, 331.033, 571.902", \
            "82.345, 92.491, 101.126, 115.651, 127.947, 167.511, 232.828, 354.597, 595.168"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.6956, 23.7831, 26.8388, 32.8633, 38.8151, 62.3668, 109.347, 202.95, 389.233", \
            "22.2599, 25.4198, 28.4998, 34.5106, 40.4238, 63.8013, 110.429, 203.588, 390.037", \
            "25.4193, 28.5698, 31.6867, 37.7972, 43.8183, 67.5546, 114.317, 207.045, 393.374", \
            "32.0339, 35.1095, 38.245, 44.4507, 50.5707, 74.6494, 121.722, 214.5, 401.001", \
            "38.7428, 41.8824, 45.0461, 51.2975, 57.4491, 81.6091, 128.829, 222.021, 409.253", \
            "45.0704, 48.4228, 51.69, 58.0557, 64.2693, 88.5174, 135.834, 229.387, 417.068", \
            "56.2527, 60.3188, 64.0337, 70.9452, 77.4765, 102.219, 149.809, 243.81, 431.423", \
            "65.887, 70.8559, 75.2195, 82.9855, 90.0451, 115.705, 163.803, 258.111, 445.061", \
            "82.4213, 89.326, 95.1628, 104.98, 113.377, 141.57, 191.282, 286.463, 472.382", \
            "96.8115, 105.597, 112.887, 124.787, 134.596, 165.661, 217.456, 314.069, 500.13"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5776, 46.3084, 54.0969, 69.6361, 85.111, 146.879, 270.46, 517.269, 1010.9", \
            "38.6905, 46.4219, 54.1844, 69.6689, 85.1072, 146.794, 270.207, 516.492, 1009.22", \
            "38.7909, 46.4328, 54.1789, 69.68, 85.164, 147.096, 270.768, 517.049, 1009.87", \
            "40.8223, 47.9392, 55.3751, 70.4619, 85.6717, 147.335, 271.427, 518.003, 1011.71", \
            "44.9757, 51.5066, 58.4487, 72.7133, 87.2729, 147.601, 271.346, 518.469, 1014.31", \
            "50.1463, 56.2172, 62.7095, 76.1636, 90.0445, 148.71, 271.337, 518.24, 1015.92", \
            "61.5846, 67.1502, 73.0499, 85.3699, 98.2511, 153.901, 272.928, 516.836, 1015.46", \
            "73.1263, 78.5813, 84.2363, 96.0029, 108.328, 161.708, 276.75, 516.1, 1012.95", \
            "94.5818, 100.362, 106.083, 117.644, 129.523, 179.993, 288.617, 519.558, 1010.68", \
            "113.683, 119.986, 126.019, 137.811, 149.61, 198.513, 303.175, 528.579, 1014.96"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.3478, 32.9827, 38.6417, 49.9105, 61.1203, 105.913, 196.006, 375.924, 734.689", \
            "27.4301, 33.093, 38.7413, 49.974, 61.1645, 105.948, 195.792, 375.048, 734.219", \
            "27.484, 33.0451, 38.6527, 49.8584, 61.0706, 106.1, 196.037, 374.704, 733.96", \
            "29.2271, 34.2921, 39.6041, 50.4152, 61.3671, 106.094, 196.292, 375.082, 734.425", \
            "32.8662, 37.4242, 42.3087, 52.423, 62.8294, 106.398, 196.221, 375.537, 736.519", \
            "37.2759, 41.4596, 45.977, 55.4339, 65.288, 107.464, 196.265, 375.444, 738.011", \
            "46.778, 50.6119, 54.7091, 63.3071, 72.3616, 112.031, 197.707, 374.379, 737.733", \
            "56.44, 60.2693, 64.2386, 72.4345, 81.0297, 118.806, 201.164, 373.942, 735.502", \
            "75.2462, 79.4605, 83.5253, 91.4982, 99.64, 134.925, 212.051, 377.626, 733.475", \
            "92.9605, 97.6475, 101.917, 109.929, 117.881, 151.689, 225.528, 386.38, 737.511"\
          );
        }
      }
    }
  }
}
