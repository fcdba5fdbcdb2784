/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p45v_m40c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
  }
  cell (BUFx2_ASAP7_75t_SL) {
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
      capacitance : 0.524091;
      rise_capacitance : 0.524091;
      fall_capacitance : 0.524083;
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
            "18.8764, 22.6675, 29.5649, 42.8718, 69.0496, 120.856, 224.978", \
            "20.3597, 24.1787, 31.0429, 44.285, 70.3212, 122.036, 226.033", \
            "23.4646, 27.3152, 34.1908, 47.4492, 73.505, 125.38, 229.546", \
            "29.3039, 33.219, 40.1025, 53.3407, 79.4918, 131.573, 235.736", \
            "34.1299, 38.0975, 45.0089, 58.2806, 84.4662, 136.634, 240.755", \
            "38.1683, 42.1824, 49.1546, 62.4869, 88.672, 140.864, 244.945", \
            "44.746, 48.873, 55.9935, 69.4356, 95.5836, 147.743, 251.747", \
            "50.0967, 54.3545, 61.6033, 75.117, 101.213, 153.305, 257.246", \
            "58.6909, 63.187, 70.6067, 84.1881, 110.185, 162.161, 266.039", \
            "65.5479, 70.2212, 77.7348, 91.3287, 117.272, 169.202, 273.102"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.583, 23.8621, 29.5153, 39.9289, 60.0551, 99.7098, 179.23", \
            "22.1899, 25.5308, 31.144, 41.4711, 61.5038, 101.211, 180.929", \
            "25.4406, 28.8326, 34.4784, 44.8227, 64.8712, 104.648, 184.528", \
            "32.2537, 35.6865, 41.3219, 51.628, 71.7626, 111.633, 191.393", \
            "38.4448, 41.9338, 47.605, 57.9605, 78.1274, 118.02, 197.634", \
            "43.8221, 47.3846, 53.1777, 63.6494, 83.8273, 123.728, 203.282", \
            "52.7896, 56.552, 62.686, 73.4146, 93.6113, 133.528, 213.097", \
            "60.3432, 64.3073, 70.7533, 81.7086, 101.909, 141.81, 221.423", \
            "73.3621, 77.5893, 84.4384, 95.722, 115.866, 155.636, 235.292", \
            "84.8729, 89.2003, 96.2231, 107.653, 127.713, 167.347, 247.053"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8838, 18.6953, 32.5522, 60.7602, 117.55, 230.478, 458.317", \
            "11.9113, 18.7593, 32.5585, 60.6798, 117.313, 230.156, 457.933", \
            "11.9087, 18.7444, 32.5454, 60.6207, 117.078, 230.183, 457.959", \
            "12.2604, 18.9755, 32.682, 60.7219, 117.055, 230.377, 458.056", \
            "12.8802, 19.4866, 33.0203, 60.9353, 117.15, 230.475, 458.054", \
            "13.5696, 20.0858, 33.4142, 61.1564, 117.277, 230.527, 457.97", \
            "14.9501, 21.3081, 34.2246, 61.5881, 117.575, 230.606, 457.781", \
            "16.2585, 22.4713, 35.0309, 62.039, 117.896, 230.706, 457.712", \
            "18.6276, 24.5896, 36.6259, 63.0627, 118.61, 231.046, 457.991", \
            "20.7246, 26.4855, 38.1884, 64.2212, 119.449, 231.587, 458.654"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6527, 15.6072, 25.4171, 45.5288, 86.1503, 167.555, 331.706", \
            "10.7003, 15.6743, 25.4681, 45.4691, 85.9675, 167.314, 331.595", \
            "10.6442, 15.5773, 25.4461, 45.4215, 85.7932, 167.292, 331.715", \
            "11.0044, 15.7259, 25.5072, 45.4963, 85.7543, 167.369, 331.68", \
            "11.7346, 16.3047, 25.9521, 45.7505, 85.8591, 167.462, 331.643", \
            "12.5334, 17.034, 26.5336, 46.0774, 86.0675, 167.569, 331.628", \
            "14.1036, 18.5638, 27.7741, 46.8561, 86.6358, 167.797, 331.636", \
            "15.5934, 20.0263, 28.9898, 47.7131, 87.2129, 168.016, 331.691", \
            "18.3234, 22.6767, 31.2884, 49.4851, 88.3259, 168.506, 331.99", \
            "20.7648, 25.0273, 33.4334, 51.265, 89.5283, 169.184, 332.55"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_SL) {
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
      capacitance : 0.60404;
      rise_capacitance : 0.60404;
      fall_capacitance : 0.603601;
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
            "7.41993, 9.09745, 10.7674, 14.0718, 17.3616, 23.9239, 30.4582, 43.4323, 56.325, 82.0639, 107.884, 212.562", \
            "9.06543, 10.7667, 12.4402, 15.7466, 19.0497, 25.6295, 32.1515, 45.1169, 58.0677, 83.9813, 109.938, 214.567", \
            "12.4364, 14.3045, 15.9993, 19.2154, 22.4534, 29.0219, 35.5766, 48.6183, 61.6286, 87.5492, 113.383, 217.296", \
            "17.926, 20.4133, 22.5155, 26.1087, 29.4431, 35.9869, 42.4694, 55.4499, 68.5144, 94.5851, 120.551, 225.246", \
            "22.1432, 25.262, 27.932, 32.3657, 36.1574, 43.0438, 49.596, 62.5261, 75.5072, 101.455, 127.409, 232.501", \
            "25.6593, 29.3479, 32.5633, 37.9029, 42.2974, 49.8277, 56.6883, 69.8397, 82.8102, 108.604, 134.438, 239.41", \
            "28.7407, 32.9361, 36.6369, 42.8219, 47.853, 56.1954, 63.5299, 77.1357, 90.2329, 115.98, 141.696, 246.313", \
            "31.5309, 36.1808, 40.3091, 47.2521, 52.9043, 62.135, 70.0419, 84.2664, 97.6116, 123.446, 149.091, 253.285", \
            "36.541, 41.9844, 46.8344, 55.0625, 61.8462, 72.8824, 82.065, 97.8138, 111.908, 138.263, 163.949, 267.423", \
            "41.05, 47.1801, 52.6314, 61.923, 69.6857, 82.4177, 92.9009, 110.343, 125.384, 152.592, 178.544, 281.657", \
            "45.2216, 51.9667, 57.9432, 68.155, 76.7739, 91.0438, 102.77, 121.931, 138.01, 166.275, 192.662, 295.803", \
            "52.8754, 60.7115, 67.6027, 79.4016, 89.4831, 106.409, 120.366, 142.799, 161.009, 191.682, 219.249, 323.403"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.07142, 7.3322, 8.60657, 11.1274, 13.6328, 18.6267, 23.5973, 33.515, 43.4308, 63.2432, 83.0522, 162.908", \
            "7.52838, 8.84238, 10.1509, 12.7121, 15.2392, 20.2364, 25.1865, 35.0756, 44.9912, 64.8398, 84.7106, 165.003", \
            "10.4207, 11.9922, 13.3753, 15.9103, 18.3978, 23.3825, 28.3642, 38.3458, 48.3214, 68.1477, 87.8787, 167.589", \
            "14.4141, 16.7232, 18.6423, 21.8275, 24.6398, 29.8233, 34.794, 44.6973, 54.6559, 74.5266, 94.3365, 174.523", \
            "17.2259, 20.1253, 22.5868, 26.6843, 30.1275, 35.9886, 41.2328, 51.2376, 61.1241, 80.8284, 100.59, 180.999", \
            "19.4475, 22.8507, 25.7835, 30.7134, 34.8115, 41.5546, 47.3132, 57.7727, 67.7647, 87.4111, 107.087, 187.311", \
            "21.2831, 25.1362, 28.4849, 34.1447, 38.8503, 46.5163, 52.9013, 64.0571, 74.3476, 94.141, 113.779, 193.618", \
            "22.8606, 27.124, 30.8455, 37.1501, 42.4067, 50.9698, 58.0175, 70.006, 80.7387, 100.874, 120.556, 199.957", \
            "25.5186, 30.5137, 34.8832, 42.2931, 48.5111, 58.7269, 67.0879, 80.9138, 92.7915, 114.059, 134.089, 212.8", \
            "27.7276, 33.364, 38.2884, 46.6375, 53.6834, 65.3768, 74.9767, 90.6849, 103.876, 126.655, 147.315, 225.785", \
            "29.6144, 35.8189, 41.2313, 50.4114, 58.1968, 71.23, 81.9846, 99.5282, 114.078, 138.547, 160.018, 238.724", \
            "32.6962, 39.8569, 46.1, 56.7283, 65.8158, 81.2114, 94.0459, 115.014, 132.199, 160.153, 183.512, 263.867"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "9.69818, 13.1495, 16.6809, 23.781, 30.8919, 45.0951, 59.2585, 87.4953, 115.623, 171.727, 227.916, 455.255", \
            "10.0855, 13.3861, 16.8324, 23.857, 30.9328, 45.0911, 59.2302, 87.485, 115.703, 172.02, 228.331, 455.213", \
            "11.8185, 14.7827, 17.9603, 24.6132, 31.4284, 45.2237, 59.1291, 87.1782, 115.404, 171.883, 228.178, 453.378", \
            "16.4258, 19.1563, 21.9517, 27.8122, 33.9626, 46.7876, 60.0315, 87.4012, 115.489, 172.222, 228.815, 454.971", \
            "20.912, 23.9067, 26.6882, 32.1154, 37.7379, 49.7372, 62.3816, 88.9027, 116.43, 172.481, 228.742, 455.488", \
            "24.9855, 28.4806, 31.5181, 36.9421, 42.2789, 53.6691, 65.8012, 91.4377, 118.191, 173.065, 228.618, 455.091", \
            "28.627, 32.6937, 36.1307, 41.8905, 47.1926, 58.1734, 69.8582, 94.648, 120.605, 174.202, 228.935, 454.495", \
            "31.9041, 36.5141, 40.3849, 46.6637, 52.1195, 62.9, 74.2396, 98.3002, 123.538, 175.935, 229.845, 454.06", \
            "37.6882, 43.1796, 47.83, 55.2858, 61.3844, 72.3894, 83.4125, 106.433, 130.517, 180.907, 233.34, 454.279", \
            "42.8249, 48.9634, 54.2392, 62.8393, 69.8192, 81.6818, 92.8001, 115.201, 138.425, 187.276, 238.523, 456.16", \
            "47.5907, 54.2329, 60.0286, 69.6952, 77.6415, 90.7074, 102.178, 124.235, 146.811, 194.481, 244.803, 459.518", \
            "56.575, 64.0148, 70.6873, 82.2468, 92.0295, 107.694, 120.227, 142.241, 164.049, 210.168, 259.219, 469.482"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "7.03174, 9.48734, 11.995, 17.0654, 22.1619, 32.3595, 42.542, 62.8142, 83.0114, 123.356, 163.728, 326.416", \
            "7.63585, 9.92278, 12.2953, 17.2088, 22.2354, 32.3728, 42.5136, 62.7692, 83.0353, 123.604, 164.177, 327.381", \
            "9.63471, 11.6616, 13.7632, 18.2516, 22.994, 32.7956, 42.7376, 62.7825, 82.9794, 123.54, 164.007, 326.092", \
            "13.9654, 16.1313, 18.2009, 22.2639, 26.425, 35.2508, 44.531, 63.8205, 83.6151, 123.687, 163.919, 326.763", \
            "17.8533, 20.4066, 22.7286, 26.8735, 30.7875, 38.9607, 47.6765, 66.1073, 85.2758, 124.443, 164.137, 327.265", \
            "21.3255, 24.2463, 26.8831, 31.4346, 35.4335, 43.3863, 51.7742, 69.5327, 88.0548, 126.155, 165.125, 327.519", \
            "24.4569, 27.7288, 30.6931, 35.7802, 40.0617, 48.1001, 56.3546, 73.6569, 91.6252, 128.682, 166.852, 327.733", \
            "27.3411, 30.9532, 34.2306, 39.8549, 44.5055, 52.8417, 61.1195, 78.1559, 95.6827, 131.8, 169.173, 328.101", \
            "32.6384, 36.8791, 40.6997, 47.248, 52.6725, 61.9736, 70.6252, 87.546, 104.47, 139.081, 175.053, 329.805", \
            "37.5268, 42.321, 46.5886, 53.8861, 60.0295, 70.4641, 79.7071, 96.8385, 113.421, 146.979, 181.901, 332.962", \
            "42.146, 47.4282, 52.084, 60.0301, 66.8192, 78.3541, 88.2384, 105.73, 122.144, 155.003, 189.197, 337.324", \
            "50.9177, 57.0209, 62.3555, 71.4439, 79.3273, 92.7322, 103.791, 122.154, 138.567, 170.776, 204.166, 348.37"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_SL) {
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
      capacitance : 0.481078;
      rise_capacitance : 0.481078;
      fall_capacitance : 0.47079;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.506941;
      rise_capacitance : 0.506896;
      fall_capacitance : 0.506941;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.55894, 11.0562, 13.5164, 15.9406, 20.7964, 25.7145, 35.5723, 45.3129, 64.5618, 83.7798, 122.625, 162.217", \
            "10.1768, 12.7136, 15.1917, 17.635, 22.5332, 27.4657, 37.3068, 47.0513, 66.3659, 85.6278, 124.337, 163.525", \
            "13.7073, 16.202, 18.6396, 21.0894, 26.0392, 31.0022, 40.8646, 50.6418, 70.05, 89.368, 128.01, 166.954", \
            "19.6104, 22.697, 25.4559, 28.0757, 33.126, 38.0599, 47.797, 57.4675, 76.7668, 96.1044, 135.049, 174.356", \
            "24.3338, 28.2777, 31.6009, 34.5728, 39.9899, 45.0815, 54.8975, 64.5291, 83.7098, 103.005, 142.067, 181.498", \
            "28.3994, 33.1792, 37.1314, 40.5456, 46.5159, 51.9181, 62.0058, 71.709, 90.8855, 110.161, 149.202, 188.498", \
            "35.3074, 41.4618, 46.6088, 50.9848, 58.3467, 64.6321, 75.6474, 85.7816, 105.342, 124.751, 163.632, 202.323", \
            "41.2315, 48.3584, 54.491, 59.7625, 68.5821, 75.9126, 88.2365, 99.1491, 119.576, 139.365, 178.17, 216.201", \
            "46.6057, 54.4104, 61.3339, 67.3866, 77.5777, 85.9926, 99.8634, 111.81, 133.457, 153.813, 192.718, 230.23", \
            "51.6397, 59.9444, 67.5239, 74.2605, 85.7111, 95.192, 110.713, 123.835, 146.918, 167.972, 207.173, 244.358", \
            "61.066, 70.1528, 78.8171, 86.7202, 100.405, 111.882, 130.683, 146.259, 172.473, 195.168, 235.475, 272.54"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.39048, 9.66017, 11.9371, 14.1863, 18.6715, 23.196, 32.2833, 41.3051, 59.1582, 76.9418, 112.773, 149.186", \
            "8.5883, 10.9289, 13.2188, 15.4645, 19.9365, 24.4333, 33.4602, 42.4602, 60.3556, 78.1999, 113.98, 150.088", \
            "10.707, 13.1792, 15.5205, 17.7953, 22.294, 26.7994, 35.8638, 44.9345, 62.9577, 80.8439, 116.513, 152.401", \
            "13.7155, 16.8075, 19.5803, 22.1513, 26.9273, 31.5028, 40.5512, 49.5479, 67.4009, 85.2089, 121.099, 157.456", \
            "15.8633, 19.6192, 22.8441, 25.7713, 31.0658, 35.9454, 45.2177, 54.1957, 71.8672, 89.6035, 125.71, 162.406", \
            "17.5665, 21.9328, 25.5885, 28.8538, 34.6865, 39.948, 49.6313, 58.7545, 76.4625, 94.2172, 130.459, 167.235", \
            "20.0376, 25.4609, 29.9596, 33.9098, 40.8228, 46.8809, 57.6112, 67.3643, 85.74, 103.809, 140.199, 176.695", \
            "21.7353, 28.0262, 33.3188, 37.9615, 45.9666, 52.8237, 64.6958, 75.2975, 94.8107, 113.452, 150.03, 186.117", \
            "22.9794, 29.9803, 35.9775, 41.2754, 50.338, 57.9782, 71.0103, 82.5274, 103.36, 122.725, 159.676, 195.499", \
            "23.8985, 31.4922, 38.1007, 43.9896, 54.0371, 62.4312, 76.6133, 89.0494, 111.243, 131.415, 168.942, 204.709", \
            "25.0243, 33.5755, 41.1722, 48.0308, 59.7745, 69.5554, 85.943, 100.14, 124.966, 146.834, 185.969, 222.169"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.8218, 16.0786, 21.3851, 26.6619, 37.2058, 47.8196, 69.1249, 90.322, 132.457, 174.575, 259.185, 344.343", \
            "11.0816, 16.2326, 21.5005, 26.7433, 37.2322, 47.7883, 69.0125, 90.2182, 132.435, 174.541, 258.888, 343.719", \
            "12.5374, 17.2324, 22.2202, 27.3179, 37.7094, 48.217, 69.3131, 90.404, 132.472, 174.425, 258.431, 343.191", \
            "16.8219, 21.2003, 25.655, 30.3225, 40.1443, 50.2332, 70.5952, 91.0889, 132.424, 174.097, 258.41, 344.285", \
            "21.1661, 25.8533, 30.0751, 34.4197, 43.6516, 53.2326, 72.7667, 92.643, 133.159, 174.351, 258.375, 344.561", \
            "25.076, 30.3984, 34.6885, 38.9177, 47.812, 57.0317, 75.8928, 95.2122, 134.85, 175.347, 258.444, 344.184", \
            "31.6647, 38.4918, 43.4421, 47.9389, 56.9067, 65.8642, 83.8521, 102.245, 140.142, 179.08, 259.733, 343.752", \
            "37.2879, 45.3528, 51.2469, 56.3856, 66.0107, 75.0782, 92.6277, 110.339, 146.751, 184.321, 262.787, 345.066", \
            "42.4474, 51.3575, 58.2209, 64.1384, 74.6601, 84.026, 101.45, 118.718, 153.997, 190.51, 267.291, 348.133", \
            "47.3582, 56.8268, 64.5832, 71.2881, 82.7764, 92.5457, 110.083, 127.112, 161.59, 197.33, 272.859, 352.55", \
            "56.8011, 66.9752, 76.2035, 84.2978, 97.6385, 108.358, 126.567, 143.547, 177.233, 212.091, 286.024, 364.041"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.64403, 13.2052, 17.8473, 22.4723, 31.7109, 40.9906, 59.6058, 78.179, 115.204, 152.196, 226.265, 300.506", \
            "8.91358, 13.4083, 17.9571, 22.5126, 31.6759, 40.9099, 59.4794, 78.0712, 115.189, 152.224, 226.182, 300.197", \
            "10.0722, 14.2725, 18.6178, 23.0847, 32.1897, 41.3757, 59.8058, 78.2562, 115.171, 152.085, 225.964, 300.158", \
            "13.0209, 17.1579, 21.2656, 25.52, 34.278, 43.1577, 61.0268, 79.0086, 115.258, 151.772, 225.504, 300.309", \
            "15.8874, 20.3166, 24.4251, 28.5622, 36.9867, 45.5324, 62.854, 80.4381, 116.161, 152.344, 225.817, 300.776", \
            "18.6243, 23.4193, 27.6857, 31.8404, 40.1283, 48.4676, 65.3723, 82.6033, 117.792, 153.593, 226.606, 301.335", \
            "23.8383, 29.3019, 34.0404, 38.4532, 46.9184, 55.1821, 71.6151, 88.2578, 122.328, 157.207, 228.851, 302.51", \
            "28.8565, 34.8437, 40.0329, 44.7775, 53.6529, 62.0729, 78.3856, 94.6467, 127.769, 161.771, 231.963, 304.322", \
            "33.7094, 40.0963, 45.6664, 50.7304, 60.0572, 68.7258, 85.1517, 101.241, 133.712, 167.029, 235.979, 307.122", \
            "38.3923, 45.0957, 50.9977, 56.3583, 66.1295, 75.0836, 91.7653, 107.842, 139.938, 172.774, 240.746, 310.848", \
            "47.3325, 54.5514, 61.0249, 66.9148, 77.5177, 87.0637, 104.44, 120.766, 152.704, 185.064, 251.764, 320.299"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.72659, 9.08174, 10.3879, 12.9039, 15.3731, 20.2686, 25.1462, 34.9406, 44.7774, 64.3908, 83.9204, 162.653", \
            "9.25818, 10.6085, 11.9286, 14.4838, 16.9873, 21.933, 26.8357, 36.5988, 46.3548, 65.8217, 85.2108, 163.086", \
            "12.5278, 13.9283, 15.2824, 17.8743, 20.3703, 25.2848, 30.219, 40.1171, 49.9721, 69.5292, 88.936, 166.685", \
            "17.92, 19.7694, 21.4837, 24.541, 27.2232, 32.1654, 37.0765, 47.0271, 56.968, 76.6456, 96.1454, 174.481", \
            "22.174, 24.562, 26.7504, 30.4945, 33.5927, 38.9535, 44.0429, 54.1236, 64.0934, 83.7286, 103.179, 181.61", \
            "25.7708, 28.6228, 31.24, 35.6825, 39.2957, 45.3132, 50.7566, 61.1755, 71.2877, 90.9782, 110.392, 188.676", \
            "31.8196, 35.3688, 38.6579, 44.3369, 49.0084, 56.5708, 63.0045, 74.6046, 85.383, 105.678, 125.279, 203.21", \
            "37.0106, 41.0961, 44.9006, 51.59, 57.2053, 66.2956, 73.8437, 86.9475, 98.6868, 120.041, 140.098, 217.856", \
            "41.7202, 46.2743, 50.5098, 58.0494, 64.4887, 74.9873, 83.6288, 98.2999, 111.105, 133.73, 154.388, 232.205", \
            "46.1144, 51.0973, 55.7126, 63.9958, 71.1651, 82.9484, 92.6221, 108.826, 122.712, 146.682, 168.017, 246.138", \
            "54.2416, 59.9997, 65.2966, 74.876, 83.2992, 97.3345, 108.877, 127.941, 143.9, 170.547, 193.342, 272.739"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.0962, 8.30198, 9.46676, 11.7345, 13.9849, 18.4821, 22.974, 31.9752, 40.9969, 59.01, 76.9888, 149.351", \
            "8.40064, 9.63807, 10.8174, 13.1013, 15.366, 19.8909, 24.4005, 33.3955, 42.383, 60.3111, 78.1735, 149.862", \
            "10.8465, 12.2595, 13.542, 15.9169, 18.2094, 22.7533, 27.2793, 36.3109, 45.332, 63.3061, 81.1836, 152.896", \
            "14.3652, 16.3535, 18.1142, 21.1332, 23.7632, 28.5631, 33.1582, 42.2074, 51.2068, 69.1336, 87.0265, 159.252", \
            "16.7626, 19.2508, 21.4809, 25.2552, 28.4191, 33.8816, 38.8549, 48.2598, 57.3534, 75.2069, 92.9808, 165.048", \
            "18.5745, 21.4644, 24.0814, 28.5273, 32.2333, 38.4907, 44.0001, 54.0293, 63.4075, 81.3917, 99.1154, 170.89", \
            "21.2624, 24.797, 28.0274, 33.5889, 38.2694, 46.1026, 52.803, 64.4564, 74.806, 93.7141, 111.771, 183.321", \
            "23.2122, 27.2873, 31.0097, 37.4757, 42.9795, 52.2227, 60.0706, 73.4612, 85.0238, 105.392, 124.186, 196.022", \
            "24.6865, 29.2355, 33.3765, 40.6117, 46.8244, 57.3094, 66.2015, 81.2565, 94.0753, 116.109, 135.823, 208.327", \
            "25.8269, 30.7901, 35.2965, 43.2059, 50.0417, 61.6304, 71.4665, 88.069, 102.105, 125.835, 146.539, 220.022", \
            "27.452, 33.086, 38.206, 47.254, 55.1418, 68.6159, 80.0909, 99.4373, 115.69, 142.638, 165.36, 241.519"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.32753, 12.0086, 14.6682, 19.9479, 25.2103, 35.7192, 46.2236, 67.3088, 88.5235, 131.072, 173.612, 344.03", \
            "9.52919, 12.111, 14.6984, 19.9009, 25.141, 35.6636, 46.1984, 67.2974, 88.4369, 130.726, 172.976, 342.317", \
            "11.0515, 13.3743, 15.7418, 20.6088, 25.5861, 35.7638, 46.1864, 67.3487, 88.5784, 130.909, 173.052, 341.383", \
            "15.3594, 17.5364, 19.6638, 24.024, 28.5656, 38.0797, 47.993, 68.4318, 89.2702, 131.422, 173.67, 342.149", \
            "19.777, 22.1099, 24.2327, 28.4143, 32.7105, 41.6931, 51.0541, 70.489, 90.5944, 131.996, 174.03, 342.535", \
            "23.7592, 26.4149, 28.7257, 33.0687, 37.3659, 46.0943, 55.0297, 73.5283, 92.8395, 133.204, 174.717, 342.597", \
            "30.5348, 33.9553, 36.8616, 42.0152, 46.7625, 55.6889, 64.2801, 81.5207, 99.513, 137.776, 177.872, 342.914", \
            "36.2355, 40.3565, 43.8792, 49.9987, 55.4232, 65.0927, 73.8788, 90.6702, 107.82, 144.359, 183.034, 344.471", \
            "41.2476, 45.9607, 50.0329, 57.0682, 63.2016, 73.8283, 83.1005, 99.981, 116.679, 151.976, 189.494, 347.526", \
            "45.8141, 51.0159, 55.5603, 63.4115, 70.212, 81.8278, 91.7025, 108.98, 125.519, 160.024, 196.692, 351.805", \
            "54.2074, 60.1229, 65.4096, 74.595, 82.5342, 95.9445, 107.048, 125.536, 142.33, 176.28, 211.985, 362.687"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.61705, 10.9842, 13.3255, 17.9383, 22.54, 31.7676, 40.9988, 59.493, 78.0701, 115.297, 152.498, 301.231", \
            "9.00133, 11.1973, 13.4346, 17.955, 22.5273, 31.741, 40.9813, 59.4978, 78.0541, 115.167, 152.21, 300.318", \
            "11.0673, 12.9446, 14.927, 19.1078, 23.4114, 32.1991, 41.2213, 59.623, 78.153, 115.214, 152.176, 300.028", \
            "15.257, 17.1787, 19.1172, 23.0848, 27.0632, 35.1409, 43.5614, 61.1065, 79.116, 115.726, 152.611, 300.77", \
            "18.8766, 21.2005, 23.41, 27.5633, 31.4626, 39.1587, 47.1348, 63.8554, 81.2263, 117.019, 153.441, 300.768", \
            "22.1477, 24.8886, 27.4225, 31.9512, 35.9914, 43.6393, 51.3591, 67.4338, 84.2164, 119.094, 154.861, 300.853", \
            "28.0149, 31.3708, 34.4217, 39.7687, 44.3954, 52.5996, 60.331, 75.8252, 91.8446, 125.266, 159.819, 302.601", \
            "33.2732, 37.0629, 40.4949, 46.5506, 51.8095, 60.9101, 69.0982, 84.7468, 100.484, 132.997, 166.594, 306.004", \
            "38.0925, 42.2529, 46.0153, 52.6904, 58.531, 68.5797, 77.3918, 93.5665, 109.314, 141.313, 174.19, 310.467", \
            "42.6004, 47.0958, 51.1646, 58.4019, 64.7689, 75.7185, 85.1816, 102.031, 117.958, 149.722, 182.086, 315.651", \
            "51.0861, 56.1359, 60.7577, 68.9949, 76.2706, 88.7866, 99.4415, 117.714, 134.241, 166.074, 197.871, 327.336"\
          );
        }
      }
    }
  }
  cell (XOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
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
      capacitance : 0.944629;
      rise_capacitance : 0.944629;
      fall_capacitance : 0.939691;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.79882;
      rise_capacitance : 0.788019;
      fall_capacitance : 0.79882;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2711, 23.9151, 30.8938, 44.4352, 71.1559, 124.071, 230.411", \
            "21.746, 25.3461, 32.3451, 45.9049, 72.5863, 125.467, 231.781", \
            "24.8232, 28.3538, 35.3794, 48.9624, 75.6687, 128.627, 234.941", \
            "30.1157, 33.6415, 40.6148, 54.1453, 80.9292, 134.119, 240.497", \
            "37.8585, 41.4293, 48.3467, 61.8593, 88.7106, 142.013, 248.456", \
            "43.6952, 47.2449, 54.1169, 67.6574, 94.5084, 147.711, 254.146", \
            "48.5362, 52.0337, 58.8444, 72.396, 99.2292, 152.321, 258.763", \
            "56.5086, 59.8723, 66.5531, 80.078, 106.875, 159.858, 266.397", \
            "63.1249, 66.3424, 72.9032, 86.3731, 113.152, 166.155, 272.883"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8866, 21.6774, 24.7774, 30.2687, 40.4258, 60.2021, 100.334", \
            "21.2443, 23.0069, 26.1208, 31.6161, 41.8488, 61.7431, 101.87", \
            "23.8697, 25.554, 28.6998, 34.222, 44.538, 64.5297, 104.576", \
            "28.6909, 30.4241, 33.6034, 39.028, 49.347, 69.5041, 109.563", \
            "36.1624, 38.1159, 41.5528, 47.0475, 57.4851, 77.8408, 117.794", \
            "42.0702, 44.1106, 47.7581, 53.5196, 64.053, 84.3727, 124.199", \
            "47.1682, 49.232, 53.0152, 59.0259, 69.6255, 89.8366, 129.593", \
            "55.8716, 57.9556, 61.9278, 68.3048, 79.0267, 99.0943, 138.899", \
            "63.2662, 65.3942, 69.5082, 76.1288, 86.9909, 107.092, 147.174"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9194, 23.7868, 37.6149, 65.3797, 120.845, 231.468, 454.691", \
            "16.9245, 23.719, 37.5241, 65.3095, 120.822, 231.349, 454.52", \
            "16.9841, 23.7034, 37.5179, 65.337, 120.77, 231.322, 454.262", \
            "17.1403, 23.8348, 37.6142, 65.4116, 120.708, 231.516, 454.028", \
            "17.7665, 24.3779, 37.9303, 65.5313, 120.76, 231.93, 454.029", \
            "18.5216, 24.9786, 38.3017, 65.6607, 120.823, 232.048, 454.19", \
            "19.3216, 25.5926, 38.6939, 65.8305, 120.905, 232.07, 454.385", \
            "20.8495, 26.7945, 39.5213, 66.303, 121.182, 232.143, 454.769", \
            "22.2003, 27.9261, 40.3943, 66.9221, 121.611, 232.375, 455.214"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.01816, 11.5525, 16.4849, 26.3123, 46.0824, 85.8175, 166.603", \
            "9.09455, 11.5491, 16.4702, 26.2855, 46.0722, 85.8085, 166.692", \
            "9.21232, 11.5629, 16.4443, 26.2293, 45.9769, 85.6887, 166.626", \
            "9.4851, 11.7931, 16.7588, 26.4507, 46.0538, 85.8137, 166.676", \
            "10.4649, 12.7613, 17.815, 27.3774, 46.7737, 86.3954, 166.916", \
            "11.5601, 13.8031, 18.8294, 28.2386, 47.4227, 86.7854, 167.04", \
            "12.6876, 14.8396, 19.7618, 28.9959, 47.9918, 87.1227, 167.161", \
            "14.7498, 16.7747, 21.4593, 30.3833, 49.0894, 87.8609, 167.514", \
            "16.4699, 18.4604, 22.9846, 31.7138, 50.2343, 88.7633, 168.09"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.7675, 16.1893, 22.9626, 29.6533, 36.3133, 49.563, 62.7484, 89.0462, 115.359, 222.233", \
            "14.2041, 17.5291, 24.3337, 31.0614, 37.7602, 51.094, 64.3517, 90.7275, 117.054, 223.449", \
            "16.7837, 19.9879, 26.8462, 33.6168, 40.329, 53.689, 66.9793, 93.4253, 119.826, 226.035", \
            "21.4415, 24.9547, 32.0517, 38.8103, 45.4738, 58.7874, 72.0573, 98.5303, 125.072, 231.705", \
            "25.2829, 29.373, 37.0808, 44.0451, 50.8167, 64.2077, 77.4314, 103.735, 130.216, 236.922", \
            "28.6161, 33.2513, 41.6843, 49.0316, 56.0393, 69.6285, 82.8475, 108.987, 135.381, 242.034", \
            "34.4799, 39.9517, 49.7103, 58.0069, 65.6688, 79.974, 93.4689, 119.731, 146.155, 252.67", \
            "39.6494, 45.7427, 56.6471, 65.8912, 74.2727, 89.5651, 103.676, 130.589, 157.264, 263.599", \
            "44.3344, 50.9574, 62.8989, 73.0187, 82.0989, 98.4687, 113.361, 141.177, 168.219, 274.415", \
            "48.6695, 55.788, 68.6896, 79.6105, 89.3449, 106.776, 122.482, 151.283, 178.758, 284.947", \
            "56.6225, 64.7128, 79.3479, 91.6854, 102.592, 121.946, 139.159, 169.906, 198.351, 305.007"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.81076, 11.1378, 15.692, 20.1873, 24.666, 33.6467, 42.683, 60.7816, 78.6895, 150.279", \
            "9.99912, 12.3148, 16.9367, 21.4695, 25.9785, 34.9976, 44.0331, 62.0657, 79.9734, 151.852", \
            "12.2529, 14.57, 19.2124, 23.749, 28.27, 37.2815, 46.2592, 64.1937, 82.1297, 154.237", \
            "15.8399, 18.6539, 23.6948, 28.3209, 32.8571, 41.8676, 50.8436, 68.8116, 86.8395, 159.048", \
            "18.5778, 21.9025, 27.6051, 32.5643, 37.2926, 46.4863, 55.5206, 73.5122, 91.565, 163.734", \
            "20.8095, 24.5881, 31.0055, 36.4305, 41.4651, 50.9798, 60.1342, 78.1781, 96.2445, 168.363", \
            "24.4278, 28.9732, 36.6881, 43.1294, 48.9111, 59.3383, 68.9547, 87.4069, 105.669, 178.029", \
            "27.3525, 32.4988, 41.3214, 48.7372, 55.2985, 66.8249, 77.1368, 96.3633, 115.022, 187.904", \
            "29.7771, 35.4313, 45.2329, 53.5392, 60.8431, 73.5074, 84.6247, 104.824, 123.994, 197.549", \
            "31.8134, 37.9292, 48.6176, 57.7275, 65.716, 79.4786, 91.4191, 112.667, 132.416, 206.784", \
            "35.0392, 42.0059, 54.2495, 64.7383, 73.9198, 89.6549, 103.137, 126.485, 147.491, 223.885"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "18.2772, 25.2161, 39.1963, 53.1625, 67.0866, 94.8643, 122.599, 177.968, 233.265, 456.088", \
            "18.1841, 25.1509, 39.0518, 53.0042, 66.9655, 94.8565, 122.682, 178.143, 233.504, 456.594", \
            "18.8877, 25.6556, 39.2621, 53.091, 66.9683, 94.7487, 122.523, 177.997, 233.443, 456.459", \
            "21.404, 27.676, 40.9257, 54.4428, 68.0001, 95.2179, 122.599, 177.727, 233.134, 456.413", \
            "24.6063, 30.5037, 43.4652, 56.6433, 69.8632, 96.498, 123.451, 178.091, 233.287, 456.478", \
            "27.8782, 33.6344, 46.4078, 59.3105, 72.2343, 98.3433, 124.891, 178.983, 233.849, 456.527", \
            "33.9192, 39.9847, 52.8447, 65.4276, 77.937, 103.257, 129.146, 182.195, 236.265, 457.146", \
            "39.3359, 46.0359, 59.3848, 71.9296, 84.262, 109.138, 134.57, 186.745, 240.028, 458.58", \
            "44.3619, 51.7522, 65.7442, 78.426, 90.7461, 115.427, 140.555, 192.037, 244.629, 460.721", \
            "49.1569, 57.195, 71.8606, 84.7694, 97.171, 121.812, 146.753, 197.712, 249.727, 463.453", \
            "58.389, 67.4751, 83.4007, 96.8652, 109.555, 134.365, 159.174, 209.495, 260.666, 470.256"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.9713, 16.5699, 25.942, 35.3073, 44.6284, 63.2195, 81.811, 118.977, 156.055, 304.655", \
            "12.2795, 16.6559, 25.8622, 35.2135, 44.5556, 63.1896, 81.7911, 118.94, 156.063, 305.353", \
            "13.3082, 17.4469, 26.4273, 35.6477, 44.8816, 63.3459, 81.8138, 118.803, 155.905, 305.435", \
            "16.3476, 20.3114, 28.8205, 37.5321, 46.3237, 64.1745, 82.2738, 118.925, 155.967, 305.765", \
            "19.4809, 23.5443, 31.9564, 40.3389, 48.8154, 66.146, 83.8248, 119.871, 156.568, 305.921", \
            "22.4656, 26.7115, 35.2739, 43.5533, 51.8601, 68.7894, 86.056, 121.394, 157.62, 306.143", \
            "28.0908, 32.6922, 41.7403, 50.1615, 58.412, 74.9411, 91.6615, 125.911, 161.255, 307.624", \
            "33.3636, 38.3024, 47.8885, 56.6128, 64.9987, 81.533, 98.08, 131.754, 166.402, 310.173", \
            "38.3676, 43.6634, 53.7985, 62.8593, 71.4516, 88.1932, 104.773, 138.162, 172.263, 313.321", \
            "43.1765, 48.8466, 59.5268, 68.9205, 77.7367, 94.7548, 111.449, 144.697, 178.363, 316.844", \
            "52.446, 58.851, 70.5654, 80.5785, 89.8203, 107.379, 124.33, 157.479, 190.523, 324.603"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.1087, 24.4202, 30.9852, 43.8497, 70.0959, 122.9, 229.296", \
            "22.4704, 25.7129, 32.3413, 45.2325, 71.4757, 124.401, 230.217", \
            "25.0391, 28.2537, 35.0112, 48.1688, 74.5546, 127.614, 233.359", \
            "29.5034, 32.8045, 39.5964, 52.96, 79.5172, 132.624, 238.717", \
            "33.2238, 36.5887, 43.331, 56.7103, 83.3045, 136.389, 242.668", \
            "36.3923, 39.7945, 46.4985, 59.8733, 86.4678, 139.502, 245.83", \
            "41.6234, 45.078, 51.7659, 65.1412, 91.7218, 144.646, 250.91", \
            "45.8978, 49.406, 56.1209, 69.4911, 96.0625, 148.914, 255.09", \
            "52.7394, 56.3652, 63.1537, 76.4855, 103.056, 155.883, 262.035", \
            "58.1735, 61.9, 68.742, 82.032, 108.618, 161.513, 267.799"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.4626, 21.1946, 24.2365, 29.569, 39.7045, 59.5059, 99.2761", \
            "20.7284, 22.3998, 25.4263, 30.744, 40.9453, 60.8683, 100.599", \
            "23.6256, 25.2447, 28.3117, 33.6973, 44.0003, 64.0101, 103.717", \
            "29.1135, 30.8185, 33.9785, 39.5004, 49.7853, 69.7733, 109.631", \
            "33.8252, 35.6523, 38.8382, 44.4675, 54.7521, 74.7384, 114.744", \
            "37.8544, 39.7906, 42.9974, 48.7258, 59.0639, 79.071, 119.169", \
            "44.5349, 46.649, 49.9419, 55.8301, 66.3031, 86.3698, 126.55", \
            "50.0851, 52.3414, 55.7704, 61.7704, 72.3423, 92.453, 132.648", \
            "59.4006, 61.8807, 65.5974, 71.7407, 82.416, 102.564, 142.748", \
            "67.4353, 70.0785, 74.0126, 80.2452, 90.9692, 111.152, 151.405"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.5062, 25.4404, 39.3354, 66.7933, 122.462, 234.041, 457.955", \
            "18.4936, 25.3385, 39.157, 66.7599, 122.62, 234.136, 456.632", \
            "18.6918, 25.4598, 39.1325, 66.7566, 122.504, 234.197, 456.563", \
            "18.5848, 25.4199, 39.172, 66.7497, 122.268, 234.061, 457.218", \
            "18.5128, 25.3222, 39.0962, 66.6651, 122.111, 233.752, 457.058", \
            "18.6055, 25.3243, 39.0367, 66.5537, 121.993, 233.512, 456.663", \
            "19.1272, 25.612, 39.0925, 66.4223, 121.855, 233.215, 455.898", \
            "19.8662, 26.1268, 39.3357, 66.4539, 121.821, 233.065, 455.442", \
            "21.456, 27.3756, 40.1136, 66.8425, 121.957, 233.014, 455.41", \
            "22.9571, 28.6367, 41.0533, 67.4651, 122.266, 233.149, 455.918"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03749, 11.6391, 16.6103, 26.5206, 46.1743, 86.0454, 166.871", \
            "9.06909, 11.6797, 16.5998, 26.4677, 46.2042, 86.0061, 166.636", \
            "9.10515, 11.7415, 16.605, 26.3245, 46.0898, 86.0198, 166.647", \
            "9.59941, 12.1367, 16.9352, 26.4968, 46.1323, 86.0315, 166.695", \
            "10.1826, 12.6438, 17.3786, 26.9378, 46.5164, 86.2381, 166.76", \
            "10.7725, 13.2063, 17.8772, 27.4027, 46.9104, 86.5031, 166.883", \
            "12.0207, 14.4108, 18.9604, 28.2825, 47.5377, 86.9347, 167.124", \
            "13.3023, 15.5962, 20.0505, 29.1129, 48.0588, 87.2536, 167.293", \
            "15.6645, 17.7135, 22.023, 30.6565, 49.0877, 87.8827, 167.613", \
            "17.6936, 19.5321, 23.6959, 32.0718, 50.1835, 88.66, 168.087"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.1583, 13.9295, 15.7175, 19.1939, 22.5729, 29.2361, 35.8891, 49.2286, 62.5733, 89.1815, 115.709, 222.354", \
            "13.4231, 15.1342, 16.8945, 20.3601, 23.7495, 30.4514, 37.1456, 50.5726, 64.0198, 90.8219, 117.445, 223.597", \
            "15.7816, 17.4657, 19.2282, 22.7353, 26.1798, 32.9872, 39.7303, 53.1537, 66.5904, 93.4135, 120.062, 226.091", \
            "20.0497, 22.0247, 23.9528, 27.5978, 31.0983, 37.9562, 44.7206, 58.1766, 71.6385, 98.5008, 125.249, 232.124", \
            "23.7311, 26.0441, 28.1958, 32.0924, 35.7397, 42.7903, 49.6944, 63.318, 76.8139, 103.609, 130.329, 237.554", \
            "26.9072, 29.5126, 31.9088, 36.1769, 40.0994, 47.5423, 54.7127, 68.6191, 82.1877, 108.918, 135.55, 242.573", \
            "32.2574, 35.3451, 38.2126, 43.3218, 47.9387, 56.4195, 64.3033, 79.0213, 92.9376, 119.812, 146.327, 252.304", \
            "36.8216, 40.3194, 43.6081, 49.5091, 54.8033, 64.3296, 72.9647, 88.6449, 103.113, 130.495, 157.13, 262.325", \
            "40.94, 44.8127, 48.4772, 55.0754, 60.9669, 71.4365, 80.7844, 97.4533, 112.556, 140.676, 167.666, 272.752", \
            "44.763, 48.9869, 52.9887, 60.1995, 66.6148, 77.9271, 87.9372, 105.573, 121.336, 150.321, 177.827, 283.388", \
            "51.7737, 56.6469, 61.2374, 69.4892, 76.7954, 89.5754, 100.776, 120.238, 137.334, 168.204, 196.965, 304.495"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.8607, 10.0372, 11.223, 13.537, 15.8094, 20.3356, 24.8646, 33.92, 42.9526, 60.9388, 78.8744, 150.908", \
            "10.2675, 11.387, 12.5551, 14.88, 17.1631, 21.6649, 26.1507, 35.1657, 44.2233, 62.3119, 80.2943, 151.992", \
            "13.0411, 14.1775, 15.3601, 17.723, 20.0407, 24.5744, 29.0539, 38.0444, 47.1102, 65.2553, 83.2894, 155.109", \
            "17.5001, 19.063, 20.5555, 23.2913, 25.803, 30.5095, 35.0531, 44.0411, 53.0222, 71.017, 89.0736, 161.816", \
            "20.869, 22.8232, 24.641, 27.8738, 30.7446, 35.9307, 40.7711, 50.0371, 59.055, 76.9388, 94.9469, 167.898", \
            "23.5504, 25.816, 27.9252, 31.6755, 34.9813, 40.837, 46.1471, 55.9453, 65.1719, 83.1156, 101.065, 173.574", \
            "27.6972, 30.4696, 33.0833, 37.7874, 41.9486, 49.2235, 55.6214, 66.8613, 76.9026, 95.5269, 113.547, 184.629", \
            "30.8875, 34.0803, 37.1197, 42.6324, 47.5227, 56.0469, 63.4774, 76.3045, 87.4598, 107.334, 125.795, 196.061", \
            "33.514, 37.0706, 40.4756, 46.6738, 52.174, 61.7554, 70.1091, 84.483, 96.8345, 118.26, 137.492, 207.948", \
            "35.781, 39.6594, 43.3836, 50.1711, 56.1919, 66.686, 75.8644, 91.685, 105.212, 128.305, 148.521, 219.995", \
            "39.6606, 44.0893, 48.3468, 56.1048, 62.9891, 75.033, 85.6409, 104.034, 119.735, 146.133, 168.55, 243.467"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.6213, 20.1106, 23.6115, 30.5868, 37.5215, 51.3325, 65.1479, 92.8968, 120.755, 176.529, 232.288, 456.209", \
            "16.6492, 20.0923, 23.5356, 30.4338, 37.3446, 51.1955, 65.0864, 92.9739, 120.924, 176.751, 232.407, 454.958", \
            "17.0904, 20.407, 23.7684, 30.5612, 37.3911, 51.097, 64.8476, 92.5191, 120.377, 176.242, 231.991, 454.201", \
            "20.1568, 23.282, 26.3636, 32.6645, 39.1282, 52.3037, 65.6723, 92.8717, 120.513, 176.285, 232.117, 455.227", \
            "23.5927, 26.7386, 29.6814, 35.6011, 41.7321, 54.4616, 67.5438, 94.2779, 121.488, 176.573, 231.973, 455.105", \
            "26.7289, 30.0448, 33.0237, 38.8007, 44.7239, 57.1048, 69.9028, 96.1014, 122.807, 177.072, 231.931, 454.591", \
            "32.5243, 36.2983, 39.5656, 45.5175, 51.3831, 63.4517, 75.8188, 101.021, 126.737, 179.359, 233.078, 453.815", \
            "37.941, 42.0772, 45.6593, 52.1016, 58.2738, 70.5088, 82.7036, 107.201, 132.111, 183.336, 236.008, 454.159", \
            "42.9637, 47.3477, 51.2058, 58.2453, 64.9029, 77.5846, 89.8022, 113.904, 138.273, 188.486, 240.325, 455.888", \
            "47.6398, 52.2043, 56.3063, 63.9368, 71.119, 84.3635, 96.7355, 120.711, 144.785, 194.356, 245.588, 458.88", \
            "56.3051, 61.1407, 65.6629, 74.3011, 82.3994, 96.7969, 109.708, 134.001, 158.021, 207.133, 257.712, 467.663"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.0029, 14.2752, 16.6032, 21.2793, 25.9484, 35.2689, 44.5818, 63.2176, 81.8666, 119.125, 156.346, 305.865", \
            "12.2667, 14.4238, 16.6872, 21.2887, 25.9079, 35.1759, 44.483, 63.1737, 81.9055, 119.293, 156.512, 305.169", \
            "13.804, 15.7265, 17.8087, 22.1413, 26.5554, 35.536, 44.6357, 63.0664, 81.7103, 119.125, 156.37, 304.832", \
            "18.2047, 20.123, 22.0222, 25.8778, 29.8315, 38.0195, 46.5109, 64.1781, 82.4165, 119.457, 156.612, 306.154", \
            "22.2282, 24.4218, 26.4153, 30.2061, 33.9745, 41.7317, 49.8294, 66.8139, 84.4379, 120.508, 157.074, 306.307", \
            "25.718, 28.2325, 30.4459, 34.4545, 38.2949, 46.0174, 53.9566, 70.4371, 87.469, 122.477, 158.282, 306.049", \
            "31.8487, 34.9205, 37.609, 42.3069, 46.6256, 54.8954, 62.9608, 78.964, 95.1405, 128.407, 162.77, 306.264", \
            "37.3562, 40.8301, 43.9204, 49.347, 54.2697, 63.3512, 71.7975, 87.7995, 103.539, 135.715, 169.036, 308.385", \
            "42.4721, 46.2394, 49.6577, 55.7493, 61.2573, 71.1614, 80.0758, 96.3664, 111.976, 143.603, 176.297, 312.405", \
            "47.3343, 51.328, 55.0186, 61.6848, 67.7161, 78.3882, 87.8007, 104.566, 120.268, 151.741, 184.12, 317.87", \
            "56.6615, 60.9928, 65.112, 72.687, 79.5644, 91.5869, 101.997, 120.004, 136.32, 168.226, 200.517, 331.393"\
          );
        }
      }
    }
  }
}
