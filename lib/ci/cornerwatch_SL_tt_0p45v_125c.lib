/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p45v_125c) {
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
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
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
      capacitance : 0.538179;
      rise_capacitance : 0.53817;
      fall_capacitance : 0.538179;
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
            "18.8996, 23.0311, 30.4863, 44.7801, 73.1523, 129.781, 242.654", \
            "20.1061, 24.2134, 31.7114, 46.0085, 74.3006, 130.783, 243.461", \
            "22.7389, 26.7513, 34.2563, 48.6134, 76.8844, 133.331, 246.282", \
            "27.2933, 31.3057, 38.8179, 53.1653, 81.3783, 137.852, 251.06", \
            "30.8236, 34.9136, 42.475, 56.8256, 84.9992, 141.444, 254.634", \
            "33.6831, 37.8672, 45.4925, 59.8796, 88.053, 144.452, 257.529", \
            "38.2013, 42.5967, 50.3795, 64.8736, 93.1195, 149.453, 262.257", \
            "41.7542, 46.3653, 54.3255, 68.9261, 97.2867, 153.616, 266.201", \
            "47.2424, 52.2211, 60.5132, 75.3215, 103.942, 160.396, 272.736", \
            "51.4565, 56.704, 65.2586, 80.2841, 109.161, 165.818, 278.073"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.1281, 24.8183, 31.0527, 42.3142, 64.0004, 106.941, 192.879", \
            "22.243, 25.9322, 32.1863, 43.4632, 65.1218, 107.937, 193.75", \
            "24.7828, 28.4318, 34.7001, 46.0246, 67.7056, 110.508, 196.505", \
            "29.7191, 33.4049, 39.7035, 51.0077, 72.6484, 115.465, 201.594", \
            "33.8203, 37.6026, 44.0098, 55.3802, 77.0034, 119.779, 205.841", \
            "37.2405, 41.1343, 47.6708, 59.1623, 80.8184, 123.569, 209.553", \
            "42.803, 46.9388, 53.7488, 65.5165, 87.3204, 130.08, 215.92", \
            "47.3721, 51.7383, 58.8252, 70.8454, 92.8324, 135.65, 221.362", \
            "54.9892, 59.6983, 67.2673, 79.7251, 102.095, 145.134, 230.69", \
            "61.5115, 66.4259, 74.3412, 87.1822, 109.932, 153.28, 238.829"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.4044, 22.1575, 38.2054, 70.8565, 137.092, 270.228, 535.813", \
            "14.3855, 22.1362, 38.2003, 70.8528, 137.073, 270.085, 535.133", \
            "14.5006, 22.2154, 38.2746, 70.8808, 137.072, 270.172, 535.262", \
            "15.4149, 22.9282, 38.7019, 71.0907, 137.211, 270.469, 536.036", \
            "16.6205, 23.9515, 39.4064, 71.5063, 137.389, 270.482, 536.215", \
            "17.8333, 25.0309, 40.2222, 72.0358, 137.615, 270.399, 536.064", \
            "20.1027, 27.1321, 41.9399, 73.253, 138.231, 270.337, 535.625", \
            "22.1805, 29.1068, 43.6493, 74.564, 139.035, 270.559, 535.467", \
            "25.9296, 32.7183, 46.9157, 77.2689, 141.01, 271.715, 536.118", \
            "29.2911, 35.9735, 49.9619, 79.9643, 143.246, 273.474, 537.645"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.2523, 18.7492, 29.7734, 52.2658, 98.076, 190.902, 377.149", \
            "13.2616, 18.8072, 29.8133, 52.2524, 98.0609, 190.828, 376.45", \
            "13.2061, 18.7902, 29.8326, 52.2211, 97.9835, 190.813, 376.441", \
            "14.1692, 19.5594, 30.2926, 52.4373, 98.0712, 190.897, 376.952", \
            "15.6507, 20.8464, 31.2701, 53.0831, 98.4277, 190.987, 377.17", \
            "17.0856, 22.1502, 32.3723, 53.8926, 98.9048, 191.105, 377.205", \
            "19.57, 24.4972, 34.4924, 55.5833, 99.9955, 191.49, 377.155", \
            "21.7241, 26.5829, 36.4296, 57.2322, 101.162, 192.069, 377.238", \
            "25.545, 30.3296, 39.972, 60.3938, 103.617, 193.677, 378.016", \
            "28.9816, 33.7168, 43.2535, 63.4222, 106.176, 195.688, 379.451"\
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
      capacitance : 0.625213;
      rise_capacitance : 0.625213;
      fall_capacitance : 0.624784;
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
            "7.47802, 9.22931, 11.0052, 14.5706, 18.1273, 25.2088, 32.2603, 46.2853, 60.2369, 88.0968, 116.004, 228.185", \
            "8.70555, 10.4631, 12.2173, 15.7528, 19.3128, 26.4205, 33.485, 47.5439, 61.5764, 89.6691, 117.793, 230.355", \
            "11.0734, 13.0045, 14.8034, 18.2951, 21.7868, 28.8074, 35.838, 49.8983, 63.9748, 92.155, 120.285, 232.41", \
            "12.9131, 15.1547, 17.1851, 20.9242, 24.4945, 31.492, 38.453, 52.4196, 66.4554, 94.6003, 122.716, 234.934", \
            "14.3776, 16.9315, 19.2497, 23.3909, 27.1683, 34.2871, 41.2273, 55.0841, 69.0194, 97.0115, 125.031, 237.241", \
            "16.7202, 19.7951, 22.6267, 27.6306, 31.9739, 39.6217, 46.7123, 60.5305, 74.3155, 101.989, 129.761, 241.649", \
            "18.6309, 22.1226, 25.3426, 31.0721, 35.9839, 44.3318, 51.7755, 65.8696, 79.7022, 107.261, 134.867, 246.349", \
            "21.7201, 25.893, 29.6794, 36.4238, 42.2492, 52.0618, 60.5347, 75.861, 90.3016, 118.226, 145.772, 256.527", \
            "24.2596, 29.0092, 33.2342, 40.6755, 47.1771, 58.3246, 67.9506, 84.9309, 100.361, 129.141, 156.878, 267.144", \
            "26.5138, 31.7665, 36.3673, 44.3747, 51.4291, 63.7567, 74.4958, 93.2173, 109.783, 139.678, 167.783, 277.862", \
            "28.6014, 34.2942, 39.2302, 47.7472, 55.2937, 68.6783, 80.4458, 100.854, 118.584, 149.726, 178.335, 288.523", \
            "32.4664, 38.8925, 44.4176, 53.8906, 62.3395, 77.5799, 91.1475, 114.595, 134.537, 168.299, 198.188, 309.39"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.16597, 7.47747, 8.81734, 11.5001, 14.1767, 19.5099, 24.8282, 35.47, 46.1303, 67.4376, 88.7067, 173.881", \
            "7.44421, 8.79335, 10.1442, 12.8387, 15.5281, 20.8748, 26.1924, 36.8307, 47.4916, 68.8295, 90.151, 175.605", \
            "9.58223, 11.2152, 12.708, 15.4837, 18.1548, 23.4395, 28.747, 39.4462, 50.1789, 71.5825, 92.8736, 178.013", \
            "11.0816, 13.0934, 14.887, 18.0409, 20.8747, 26.1959, 31.4442, 42.0556, 52.7567, 74.146, 95.4506, 180.865", \
            "12.2287, 14.5656, 16.6565, 20.2716, 23.3849, 28.9372, 34.2272, 44.7818, 55.3964, 76.6314, 97.8424, 183.353", \
            "14.015, 16.8515, 19.4062, 23.8456, 27.5909, 33.9241, 39.5979, 50.3826, 60.9355, 81.8423, 102.767, 187.985", \
            "15.3603, 18.5921, 21.4994, 26.6019, 30.9344, 38.1655, 44.4314, 55.8184, 66.5542, 87.3741, 108.094, 192.86", \
            "17.2267, 21.1192, 24.6009, 30.7425, 36.0282, 44.9114, 52.4692, 65.5371, 77.1449, 98.5368, 119.258, 203.283", \
            "18.5191, 22.995, 26.9589, 33.8891, 39.8916, 50.128, 58.8707, 73.7483, 86.555, 109.196, 130.383, 214.182", \
            "19.5244, 24.5186, 28.8946, 36.4641, 43.0432, 54.4085, 64.1957, 80.8184, 94.9355, 119.188, 141.147, 225.261", \
            "20.3497, 25.7961, 30.5291, 38.6532, 45.732, 58.0792, 68.7968, 87.0545, 102.486, 128.501, 151.409, 236.276", \
            "21.6414, 27.8156, 33.1429, 42.2416, 50.2002, 64.2402, 76.5697, 97.7452, 115.629, 145.176, 170.202, 257.531"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "11.4619, 15.5278, 19.6806, 28.0056, 36.2734, 52.7253, 69.1725, 102.04, 134.834, 200.37, 266.025, 529.896", \
            "12.1703, 15.9937, 19.9867, 28.1199, 36.3008, 52.7124, 69.1773, 102.173, 135.19, 201.227, 267.268, 531.51", \
            "14.7934, 18.1873, 21.8191, 29.4179, 37.2302, 53.1471, 69.2596, 101.8, 134.65, 200.84, 267.125, 530.139", \
            "18.0162, 21.1844, 24.526, 31.6106, 39.0243, 54.357, 70.0451, 102.048, 134.642, 200.713, 267.023, 529.718", \
            "21.1918, 24.3348, 27.5283, 34.2641, 41.3578, 56.1631, 71.4415, 102.88, 135.125, 200.785, 266.829, 529.086", \
            "26.8434, 30.3111, 33.5787, 40.1033, 46.8195, 60.8274, 75.4121, 105.759, 137.171, 201.628, 266.87, 528.275", \
            "31.6889, 35.6685, 39.2911, 46.0775, 52.7187, 66.2653, 80.3437, 109.748, 140.322, 203.47, 267.859, 528.479", \
            "40.1652, 45.1633, 49.6936, 57.6038, 64.6234, 77.9968, 91.5582, 119.682, 148.9, 209.628, 272.246, 530.259", \
            "48.0198, 53.8685, 59.179, 68.19, 75.8223, 89.6879, 103.295, 130.916, 159.254, 217.967, 278.832, 533.113", \
            "55.6193, 62.1521, 68.0386, 77.8964, 86.1688, 100.912, 114.949, 142.608, 170.405, 227.499, 286.808, 537.171", \
            "63.0504, 70.1406, 76.4629, 87.0014, 95.9046, 111.696, 126.359, 154.354, 181.832, 237.669, 295.693, 542.451", \
            "77.5435, 85.4993, 92.4999, 104.236, 114.366, 132.307, 148.353, 177.353, 204.608, 258.85, 315.092, 556.031"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.01755, 10.7923, 13.6436, 19.4082, 25.1675, 36.6591, 48.1423, 71.0643, 93.9929, 139.947, 185.939, 369.827", \
            "8.82597, 11.3933, 14.0907, 19.6702, 25.3528, 36.8016, 48.2686, 71.2115, 94.219, 140.387, 186.548, 370.609", \
            "11.5188, 13.8131, 16.2001, 21.2105, 26.4961, 37.4939, 48.6929, 71.2926, 94.1253, 140.255, 186.477, 369.87", \
            "14.551, 16.8136, 19.061, 23.6379, 28.5294, 38.9899, 49.8412, 72.0029, 94.5656, 140.404, 186.523, 370.063", \
            "17.4343, 19.81, 22.0918, 26.4943, 31.1234, 41.1014, 51.567, 73.1737, 95.3481, 140.661, 186.46, 369.929", \
            "22.6684, 25.3724, 27.9413, 32.5794, 37.0788, 46.3701, 56.087, 76.4719, 97.7511, 141.843, 186.885, 369.85", \
            "27.4562, 30.4569, 33.3378, 38.4994, 43.1705, 52.1611, 61.3443, 80.7266, 101.203, 144.123, 188.394, 370.397", \
            "36.2921, 39.8402, 43.251, 49.3476, 54.5565, 63.7363, 72.6136, 91.0228, 110.433, 151.316, 193.875, 372.167", \
            "44.571, 48.704, 52.5577, 59.2908, 65.0009, 74.8995, 84.1407, 102.564, 121.449, 160.649, 201.449, 375.05", \
            "52.5287, 57.2634, 61.5102, 68.7289, 74.8998, 85.717, 95.6174, 114.534, 133.194, 171.056, 210.323, 379.564", \
            "60.2728, 65.5892, 70.1999, 77.859, 84.4787, 96.2612, 106.907, 126.499, 145.1, 181.961, 220.021, 385.623", \
            "75.3521, 81.7021, 86.9921, 95.5691, 103.089, 116.692, 128.743, 149.711, 168.444, 204.143, 240.677, 401.049"\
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
      capacitance : 0.495171;
      rise_capacitance : 0.495171;
      fall_capacitance : 0.494387;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521907;
      rise_capacitance : 0.521867;
      fall_capacitance : 0.521907;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.56934, 11.2517, 13.9367, 16.6059, 21.9348, 27.2549, 37.819, 48.2927, 69.1094, 89.8755, 173.726", \
            "9.78796, 12.4454, 15.0733, 17.7013, 22.9827, 28.2823, 38.8647, 49.4009, 70.3462, 91.1465, 174.046", \
            "12.4123, 15.0637, 17.6561, 20.2481, 25.455, 30.699, 41.2634, 51.8598, 72.9671, 93.8739, 176.466", \
            "16.5284, 19.7773, 22.8216, 25.6613, 30.9631, 36.1158, 46.4792, 56.939, 77.8978, 98.8035, 182.188", \
            "19.6168, 23.4761, 27.103, 30.3769, 36.1788, 41.5682, 52.0945, 62.556, 83.4062, 104.245, 187.93", \
            "22.2306, 26.615, 30.7463, 34.4395, 40.8573, 46.6456, 57.5779, 68.1815, 89.0484, 109.83, 193.338", \
            "26.7715, 32.0529, 36.9393, 41.2965, 48.8682, 55.5367, 67.5438, 78.6849, 99.9499, 120.771, 203.451", \
            "30.8365, 36.8139, 42.2262, 47.0758, 55.6029, 63.0871, 76.2699, 88.1775, 110.304, 131.468, 213.53", \
            "38.1978, 45.0876, 51.2469, 56.8586, 66.9324, 75.8441, 91.4088, 105.187, 129.892, 152.473, 234.783", \
            "44.8893, 52.3693, 59.172, 65.4603, 76.8818, 87.0705, 104.924, 120.64, 148.238, 172.639, 256.737"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.44689, 9.90528, 12.3578, 14.7878, 19.6578, 24.5366, 34.2426, 43.8777, 63.0292, 82.1199, 159.165", \
            "8.1741, 10.6834, 13.1095, 15.5219, 20.3761, 25.2389, 34.9228, 44.5701, 63.7977, 82.937, 159.418", \
            "9.35065, 12.0968, 14.6234, 17.0713, 21.9155, 26.7441, 36.3996, 46.0659, 65.3698, 84.5796, 161.057", \
            "10.7025, 14.0748, 17.0685, 19.8168, 24.9272, 29.8198, 39.4423, 48.9962, 68.0327, 87.0891, 164.158", \
            "11.4733, 15.3188, 18.7324, 21.8271, 27.4474, 32.6784, 42.6418, 52.2761, 71.2065, 90.1412, 167.386", \
            "11.8851, 16.1836, 19.9769, 23.3896, 29.5271, 35.1553, 45.6171, 55.4777, 74.5053, 93.4072, 170.526", \
            "12.0059, 17.217, 21.6894, 25.6547, 32.719, 39.0991, 50.6454, 61.1712, 80.8143, 99.8813, 176.443", \
            "11.6171, 17.6239, 22.6676, 27.1187, 35.0214, 42.0916, 54.7053, 66.0168, 86.6452, 106.167, 182.433", \
            "10.1847, 17.2786, 23.2202, 28.5059, 37.8829, 46.1862, 60.8117, 73.7822, 96.9164, 117.987, 195.266", \
            "8.42294, 16.1729, 22.7985, 28.7418, 39.2916, 48.6136, 65.0054, 79.5267, 105.22, 128.126, 208.016"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.2129, 19.3772, 25.6077, 31.8279, 44.2418, 56.6297, 81.3452, 106.02, 155.371, 204.735, 401.588", \
            "13.7188, 19.6747, 25.78, 31.8953, 44.1756, 56.5114, 81.2463, 105.995, 155.434, 204.708, 400.101", \
            "16.0825, 21.4334, 27.1561, 33.0111, 44.9555, 57.0762, 81.5583, 106.194, 155.557, 204.735, 399.566", \
            "22.2351, 27.183, 32.288, 37.566, 48.5665, 59.9173, 83.1782, 106.94, 155.289, 204.058, 400.412", \
            "28.1654, 33.3761, 38.3074, 43.271, 53.5617, 64.2185, 86.2882, 109.137, 156.242, 204.296, 400.738", \
            "33.4576, 39.2064, 44.3388, 49.2956, 59.2893, 69.5109, 90.6949, 112.777, 158.663, 205.831, 400.966", \
            "42.8785, 49.7747, 55.7525, 61.1762, 71.4275, 81.4423, 101.7, 122.682, 166.433, 211.77, 402.505", \
            "51.7261, 59.495, 66.264, 72.2868, 83.2848, 93.6009, 113.696, 134.07, 176.265, 220.076, 406.227", \
            "69.0036, 77.6173, 85.3234, 92.3284, 105.002, 116.395, 137.242, 157.364, 197.983, 239.886, 418.864", \
            "85.8641, 94.5971, 102.893, 110.685, 124.835, 137.307, 159.306, 179.759, 219.985, 260.988, 435.168"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.1776, 15.4621, 20.8363, 26.2214, 36.9958, 47.7477, 69.1748, 90.5508, 133.282, 176.031, 346.763", \
            "10.6147, 15.725, 20.9774, 26.2702, 36.9153, 47.5975, 69.0051, 90.4357, 133.29, 176.053, 345.941", \
            "12.7278, 17.2793, 22.1517, 27.2016, 37.542, 48.0347, 69.247, 90.6167, 133.482, 176.261, 346.169", \
            "17.8184, 21.9961, 26.3749, 30.9728, 40.5756, 50.4783, 70.8225, 91.6274, 133.84, 176.266, 346.73", \
            "22.8447, 27.1679, 31.4801, 35.8885, 44.9339, 54.2523, 73.6377, 93.7638, 135.097, 176.996, 347.287", \
            "27.7059, 32.2566, 36.6774, 41.0739, 49.858, 58.7986, 77.4414, 96.9475, 137.332, 178.573, 347.952", \
            "36.9307, 41.9278, 46.7379, 51.3599, 60.2152, 68.9259, 86.7245, 105.238, 143.753, 183.505, 349.59", \
            "45.7218, 51.1315, 56.3215, 61.2467, 70.4902, 79.326, 96.8362, 114.705, 151.718, 190.126, 352.422", \
            "62.6862, 68.7035, 74.3864, 79.8215, 89.9583, 99.3498, 117.066, 134.433, 169.757, 206.393, 362.451", \
            "79.0989, 85.4424, 91.4682, 97.3116, 108.231, 118.202, 136.476, 153.884, 188.655, 224.454, 376.392"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.79076, 10.5367, 13.2646, 15.9666, 21.3104, 26.6004, 37.1199, 47.606, 68.5264, 89.4291, 131.357, 173.572", \
            "8.87392, 11.6659, 14.4074, 17.103, 22.4336, 27.7341, 38.2952, 48.8256, 69.8346, 90.8022, 132.726, 174.817", \
            "11.2915, 14.22, 16.9075, 19.5358, 24.7821, 30.0644, 40.6549, 51.2076, 72.2105, 93.1488, 135.019, 177.127", \
            "13.2077, 16.51, 19.3873, 22.1171, 27.4256, 32.6878, 43.2013, 53.6974, 74.6544, 95.6095, 137.647, 179.998", \
            "14.7542, 18.5076, 21.7053, 24.6368, 30.1207, 35.4114, 45.8696, 56.3015, 77.1917, 98.1519, 140.326, 182.835", \
            "17.2687, 21.8406, 25.6914, 29.0876, 35.1054, 40.6333, 51.2114, 61.6068, 82.3528, 103.225, 145.382, 187.87", \
            "19.3673, 24.5682, 28.9623, 32.8033, 39.4707, 45.4133, 56.3905, 66.8917, 87.5539, 108.28, 150.215, 192.455", \
            "22.9422, 29.0413, 34.2638, 38.8767, 46.869, 53.822, 66.0284, 77.0902, 98.0302, 118.675, 160.239, 201.894", \
            "26.0825, 32.8626, 38.7061, 43.9292, 53.0636, 60.9914, 74.6061, 86.5556, 108.434, 129.438, 170.987, 212.15", \
            "28.9448, 36.3169, 42.6664, 48.3758, 58.4424, 67.2235, 82.2396, 95.2534, 118.522, 140.212, 182.037, 222.85", \
            "31.5781, 39.4946, 46.2863, 52.4042, 63.2512, 72.776, 89.1307, 103.273, 128.143, 150.695, 193.01, 233.632", \
            "36.283, 45.2021, 52.7824, 59.6048, 71.7735, 82.5792, 101.39, 117.722, 145.842, 170.286, 214.035, 254.721"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.24682, 9.71281, 12.1654, 14.614, 19.4913, 24.3377, 33.978, 43.5834, 62.7379, 81.8662, 120.25, 158.969", \
            "8.18474, 10.7664, 13.2147, 15.6307, 20.4595, 25.293, 34.948, 44.5819, 63.7985, 82.9717, 121.342, 159.948", \
            "10.0087, 12.8986, 15.4058, 17.81, 22.5907, 27.4066, 37.0757, 46.7237, 65.9345, 85.0786, 123.397, 162.048", \
            "11.3192, 14.655, 17.4346, 19.9977, 24.9098, 29.7468, 39.3805, 48.9869, 68.1524, 87.3015, 125.755, 164.617", \
            "12.2829, 16.0728, 19.2045, 22.0101, 27.1839, 32.122, 41.7855, 51.3576, 70.4513, 89.5836, 128.139, 167.125", \
            "13.632, 18.1986, 22.0018, 25.3247, 31.1793, 36.4962, 46.4657, 56.0807, 75.0573, 94.0837, 132.577, 171.476", \
            "14.5597, 19.7307, 24.0865, 27.88, 34.4593, 40.2732, 50.7855, 60.6067, 79.615, 98.546, 136.815, 175.401", \
            "15.8036, 21.876, 27.0736, 31.6454, 39.5663, 46.4365, 58.3577, 68.9612, 88.6264, 107.706, 145.706, 183.621", \
            "16.5991, 23.3661, 29.2005, 34.3821, 43.4212, 51.262, 64.6978, 76.3719, 97.3353, 117.037, 155.261, 192.769", \
            "17.0818, 24.4504, 30.8156, 36.4955, 46.4566, 55.1404, 70.0349, 82.8899, 105.503, 126.13, 164.995, 202.413", \
            "17.3228, 25.2405, 32.0751, 38.1811, 48.9228, 58.3381, 74.5852, 88.6233, 113.008, 134.711, 174.508, 212.095", \
            "17.3364, 26.2302, 33.8762, 40.6985, 52.7394, 63.3854, 82.0043, 98.2133, 126.016, 149.973, 192.099, 230.551"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.9412, 17.0769, 23.273, 29.4643, 41.8043, 54.1044, 78.6945, 103.335, 152.646, 201.905, 300.598, 399.488", \
            "11.4694, 17.2865, 23.3114, 29.4465, 41.7894, 54.1044, 78.6923, 103.324, 152.681, 202.042, 300.798, 399.649", \
            "13.9834, 19.2328, 24.7763, 30.5279, 42.3435, 54.3536, 78.6886, 103.274, 152.707, 202.156, 300.823, 399.368", \
            "17.1326, 22.1199, 27.2556, 32.6144, 43.8258, 55.447, 79.3492, 103.712, 152.963, 202.374, 301.043, 399.606", \
            "20.2599, 25.2323, 30.1278, 35.213, 45.9519, 57.2134, 80.5856, 104.564, 153.335, 202.501, 301.016, 399.604", \
            "25.8529, 31.2364, 36.1173, 41.0034, 51.1869, 61.8661, 84.1648, 107.258, 154.794, 203.225, 301.043, 399.375", \
            "30.7734, 36.7995, 42.0103, 46.9819, 56.9739, 67.2635, 88.681, 110.975, 157.284, 204.879, 301.693, 399.432", \
            "39.8689, 47.0941, 53.1749, 58.622, 68.8444, 78.88, 99.2986, 120.453, 164.662, 210.576, 305.085, 401.206", \
            "48.6246, 56.6875, 63.539, 69.5628, 80.454, 90.7336, 110.959, 131.489, 174.125, 218.586, 310.877, 405.207", \
            "57.1206, 65.7644, 73.2534, 79.8539, 91.6099, 102.415, 122.939, 143.177, 184.683, 228.003, 318.354, 410.91", \
            "65.3433, 74.4392, 82.4745, 89.6222, 102.302, 113.76, 134.838, 154.991, 195.706, 238.151, 326.855, 417.76", \
            "81.0293, 90.9132, 99.8865, 108.018, 122.47, 135.268, 157.679, 178.003, 217.882, 259.158, 345.305, 433.413"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.0384, 15.3816, 20.7544, 26.1338, 36.8822, 47.595, 68.9569, 90.3114, 132.978, 175.57, 261.046, 346.963", \
            "10.7449, 15.7745, 20.957, 26.2362, 36.8857, 47.5409, 68.8379, 90.1744, 132.922, 175.667, 261.268, 347.143", \
            "13.5155, 17.9623, 22.632, 27.5237, 37.6603, 48.0068, 68.9878, 90.1885, 132.854, 175.575, 260.981, 346.685", \
            "16.5699, 20.8644, 25.2274, 29.7892, 39.374, 49.3306, 69.8223, 90.7351, 133.135, 175.792, 261.248, 347.11", \
            "19.4345, 23.8664, 28.1602, 32.5376, 41.6944, 51.2815, 71.2133, 91.7277, 133.641, 176.062, 261.415, 347.358", \
            "24.627, 29.6083, 34.1112, 38.4186, 47.1128, 56.1507, 75.0747, 94.7708, 135.499, 177.151, 261.671, 347.23", \
            "29.4176, 34.9313, 39.7875, 44.2399, 52.869, 61.6373, 79.8784, 98.8951, 138.426, 179.131, 262.378, 347.16", \
            "38.587, 44.8539, 50.3977, 55.3464, 64.4466, 73.2549, 90.9729, 109.113, 146.647, 185.533, 266.165, 349.146", \
            "47.512, 54.3135, 60.4288, 65.8858, 75.713, 84.9276, 102.789, 120.558, 156.803, 194.332, 272.756, 353.911", \
            "56.1729, 63.4592, 70.065, 75.9697, 86.5336, 96.2759, 114.599, 132.312, 167.833, 204.44, 281.065, 360.466", \
            "64.5393, 72.309, 79.3598, 85.6586, 96.909, 107.196, 126.109, 143.938, 179.098, 215.086, 290.254, 368.062", \
            "80.4788, 89.2258, 97.0906, 104.086, 116.553, 127.83, 147.942, 166.211, 201.225, 236.514, 309.58, 384.801"\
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
      capacitance : 0.993439;
      rise_capacitance : 0.993365;
      fall_capacitance : 0.993439;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.824275;
      rise_capacitance : 0.821762;
      fall_capacitance : 0.824275;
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
            "20.4713, 24.2453, 31.5592, 45.7409, 73.7627, 129.38, 240.744", \
            "21.71, 25.4634, 32.7571, 46.9668, 75.0162, 130.75, 242.163", \
            "24.2225, 27.9008, 35.1325, 49.3648, 77.4399, 133.253, 244.648", \
            "28.3233, 31.9813, 39.1273, 53.2479, 81.325, 137.262, 248.682", \
            "34.2618, 37.9365, 44.9786, 58.8957, 86.8952, 142.84, 254.277", \
            "38.842, 42.5256, 49.4793, 63.2836, 91.161, 146.973, 258.367", \
            "42.7405, 46.443, 53.3369, 67.0825, 94.8267, 150.455, 261.777", \
            "49.3345, 53.1015, 59.9496, 73.6452, 101.15, 156.423, 267.576", \
            "54.9071, 58.7487, 65.601, 79.2678, 106.603, 161.628, 272.636"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1199, 22.1491, 25.5943, 31.5984, 42.7439, 64.1603, 106.956", \
            "20.7432, 22.7541, 26.2172, 32.2824, 43.4982, 64.981, 107.796", \
            "22.1169, 24.0741, 27.5262, 33.64, 44.885, 66.3901, 109.171", \
            "24.6069, 26.6187, 30.1507, 36.3507, 47.6704, 69.2427, 111.981", \
            "28.2596, 30.499, 34.312, 40.7675, 52.2962, 74.0033, 116.637", \
            "30.8614, 33.2925, 37.3666, 44.1083, 55.8784, 77.7747, 120.473", \
            "32.889, 35.4597, 39.7466, 46.7695, 58.7984, 80.9347, 123.842", \
            "35.9872, 38.7505, 43.3646, 50.8835, 63.4382, 86.1338, 129.667", \
            "38.3679, 41.2762, 46.1424, 54.0666, 67.126, 90.4135, 134.667"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4926, 28.331, 44.2488, 76.3348, 141.068, 270.845, 529.566", \
            "20.4735, 28.3251, 44.2618, 76.4084, 141.234, 271.026, 530.44", \
            "20.5789, 28.4018, 44.2971, 76.3982, 141.165, 270.826, 530.436", \
            "21.2345, 28.9596, 44.6631, 76.6039, 141.208, 271, 530.802", \
            "22.8172, 30.2639, 45.5788, 77.2213, 141.485, 271.228, 531.121", \
            "24.2995, 31.4612, 46.4693, 77.812, 141.767, 271.309, 531.152", \
            "25.6885, 32.606, 47.3719, 78.383, 141.987, 271.294, 531.058", \
            "28.2939, 34.8312, 49.2261, 79.5976, 142.477, 271.258, 530.821", \
            "30.7337, 36.9792, 51.0936, 80.9625, 143.22, 271.479, 530.836"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2772, 14.1282, 19.6986, 30.7196, 52.9795, 98.1286, 189.756", \
            "11.2734, 14.1089, 19.6703, 30.7194, 53.0168, 98.2212, 189.872", \
            "11.4753, 14.276, 19.7008, 30.6311, 52.9435, 98.1554, 189.71", \
            "12.3715, 15.2733, 20.5757, 31.249, 53.3089, 98.3682, 189.804", \
            "14.5433, 17.4277, 22.6251, 33.0892, 54.7069, 99.1834, 190.158", \
            "16.5669, 19.2905, 24.4168, 34.8218, 56.151, 100.227, 190.819", \
            "18.4187, 21.0107, 26.1561, 36.5671, 57.674, 101.422, 191.646", \
            "21.7572, 24.2365, 29.5476, 40.0325, 60.841, 104.092, 193.634", \
            "24.7468, 27.2218, 32.7074, 43.2746, 63.9636, 106.944, 195.999"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.71, 16.2813, 23.3369, 30.3033, 37.2556, 51.1445, 65.0096, 92.684, 120.303, 230.998", \
            "13.3846, 16.9169, 23.9607, 30.9429, 37.9212, 51.8761, 65.813, 93.6175, 121.329, 232.038", \
            "14.7549, 18.229, 25.188, 32.1193, 39.0705, 53.0023, 66.9245, 94.73, 122.498, 233.435", \
            "17.3223, 21.0622, 28.1966, 35.074, 41.9231, 55.6541, 69.4076, 96.9923, 124.7, 236.047", \
            "19.4672, 23.5867, 31.1966, 38.256, 45.1377, 58.7594, 72.3509, 99.6445, 127.149, 238.3", \
            "21.3192, 25.7874, 33.9168, 41.2914, 48.3431, 62.0634, 75.6142, 102.724, 130.045, 240.705", \
            "24.519, 29.5424, 38.5756, 46.674, 54.2429, 68.5374, 82.3052, 109.423, 136.564, 246.097", \
            "27.3147, 32.77, 42.5269, 51.2894, 59.3943, 74.4265, 88.625, 116.12, 143.321, 251.943", \
            "32.1966, 38.3618, 49.2807, 59.1156, 68.1419, 84.6357, 99.8879, 128.634, 156.376, 264.131", \
            "36.4872, 43.2854, 55.1964, 65.9016, 75.7014, 93.5053, 109.792, 139.938, 168.443, 276.302"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.94277, 11.3999, 16.321, 21.1504, 25.9888, 35.6909, 45.3724, 64.646, 83.8372, 160.652", \
            "9.70372, 12.1733, 17.0352, 21.8481, 26.6771, 36.3502, 45.9962, 65.2182, 84.414, 161.46", \
            "11.2017, 13.7614, 18.5586, 23.3503, 28.18, 37.8621, 47.5209, 66.7649, 85.9543, 162.76", \
            "13.359, 16.3806, 21.6871, 26.6362, 31.4717, 41.0261, 50.5478, 69.6576, 88.8503, 165.859", \
            "14.8336, 18.2973, 24.3266, 29.6572, 34.6849, 44.362, 53.8439, 72.7623, 91.8142, 168.705", \
            "15.9525, 19.7845, 26.4608, 32.2293, 37.5473, 47.5482, 57.1546, 76.0666, 95.0232, 171.585", \
            "17.6099, 22.0316, 29.6979, 36.3068, 42.2797, 53.1854, 63.3384, 82.7315, 101.785, 177.878", \
            "18.7958, 23.6853, 32.0934, 39.4493, 46.0666, 57.9721, 68.8355, 89.0709, 108.517, 184.672", \
            "20.2368, 25.8949, 35.4867, 44.0837, 51.8379, 65.6315, 77.9593, 100.209, 120.847, 198.37", \
            "20.8739, 27.2032, 37.805, 47.3763, 56.0472, 71.4401, 85.0865, 109.316, 131.283, 211.061"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "21.9743, 30.0654, 46.2948, 62.4546, 78.6003, 110.953, 143.381, 208.295, 273.156, 532.092", \
            "22.0581, 30.1348, 46.2682, 62.4217, 78.5949, 111.013, 143.492, 208.489, 273.461, 533.347", \
            "23.5428, 31.2944, 46.8936, 62.7578, 78.7561, 110.965, 143.321, 208.176, 273.057, 532.705", \
            "28.3816, 35.5387, 50.0263, 65.152, 80.6603, 112.267, 144.293, 208.87, 273.654, 533.311", \
            "33.9158, 40.7666, 54.4362, 68.8776, 83.8533, 114.655, 146.092, 209.896, 274.252, 533.772", \
            "39.4811, 46.2549, 59.5006, 73.4218, 87.9031, 117.851, 148.607, 211.433, 275.175, 533.959", \
            "50.2299, 57.1847, 70.4267, 83.8168, 97.5914, 126.14, 155.689, 216.609, 278.965, 534.843", \
            "60.5131, 67.7682, 81.5269, 94.8854, 108.349, 136.056, 164.749, 224.114, 285.149, 537.137", \
            "80.1421, 87.9911, 103.102, 117.021, 130.527, 157.61, 185.338, 242.604, 301.559, 545.71", \
            "98.9628, 107.328, 123.643, 138.234, 152.033, 179.086, 206.411, 262.492, 320.046, 557.763"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.6545, 20.0066, 30.7717, 41.5112, 52.2316, 73.7008, 95.2301, 138.353, 181.434, 353.189", \
            "15.1209, 20.2866, 30.8376, 41.4702, 52.1332, 73.5732, 95.1146, 138.291, 181.458, 353.867", \
            "16.9453, 21.814, 31.8847, 42.2084, 52.6656, 73.819, 95.1385, 138.001, 181.012, 353.225", \
            "22.0529, 26.569, 35.6288, 45.2014, 55.1367, 75.6168, 96.5381, 139.002, 181.814, 353.535", \
            "27.5563, 31.9821, 40.4698, 49.487, 58.9494, 78.6545, 98.9873, 140.648, 182.936, 353.831", \
            "33.0122, 37.4903, 45.794, 54.4936, 63.6043, 82.5992, 102.29, 142.941, 184.536, 354.269", \
            "43.5969, 48.3072, 56.8171, 65.3514, 74.0864, 92.071, 110.678, 149.408, 189.567, 356.34", \
            "53.8171, 58.7681, 67.7367, 76.4389, 85.0965, 102.549, 120.427, 157.679, 196.591, 359.976", \
            "73.5094, 78.9198, 88.8677, 98.1965, 107.071, 124.224, 141.357, 176.788, 213.88, 370.619", \
            "92.5647, 98.4456, 109.259, 119.169, 128.334, 145.536, 162.37, 196.824, 232.716, 383.847"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.0871, 24.5764, 31.4467, 45.0731, 72.5209, 127.787, 238.809", \
            "22.154, 25.6673, 32.5574, 46.2082, 73.6519, 129.038, 240.159", \
            "24.1131, 27.6547, 34.6507, 48.4786, 76.0431, 131.431, 242.397", \
            "27.4208, 30.9167, 37.9385, 51.8952, 79.6125, 135.083, 245.964", \
            "32.3969, 35.9306, 42.7912, 56.5464, 84.1447, 139.66, 250.645", \
            "36.1124, 39.7448, 46.5506, 60.1178, 87.4765, 142.911, 253.934", \
            "39.1145, 42.8178, 49.6436, 63.1257, 90.2978, 145.616, 256.554", \
            "43.8363, 47.6399, 54.5639, 68.0292, 95.0061, 150.087, 260.667", \
            "47.5013, 51.3836, 58.4054, 71.9204, 98.8376, 153.713, 263.882"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.5079, 21.4569, 24.8657, 30.8502, 41.9692, 63.3292, 105.862", \
            "20.2676, 22.2339, 25.676, 31.6635, 42.754, 64.1753, 106.993", \
            "22.3249, 24.2309, 27.6629, 33.7096, 44.8353, 66.2261, 109.024", \
            "25.9261, 27.9329, 31.4584, 37.6262, 48.8354, 70.2275, 112.94", \
            "31.0681, 33.2515, 36.9821, 43.4172, 54.8743, 76.4457, 119.201", \
            "34.9821, 37.2635, 41.1538, 47.815, 59.5119, 81.3221, 124.215", \
            "38.2425, 40.6289, 44.6763, 51.5295, 63.4362, 85.5011, 128.581", \
            "43.6469, 46.2554, 50.6084, 57.7912, 70.0669, 92.6299, 136.149", \
            "48.1989, 51.0079, 55.629, 63.0968, 75.7093, 98.7281, 142.716"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.5182, 30.404, 46.4894, 78.785, 143.633, 273.123, 532.648", \
            "22.5829, 30.4634, 46.4836, 78.7849, 143.71, 273.39, 532.945", \
            "22.8617, 30.6672, 46.6185, 78.839, 143.689, 273.25, 532.821", \
            "23.1115, 30.77, 46.7259, 78.9038, 143.706, 273.223, 532.883", \
            "23.6624, 31.1687, 46.7708, 78.637, 143.506, 273.122, 532.086", \
            "24.7226, 32.0185, 47.223, 78.6244, 143.289, 273.088, 531.895", \
            "26.0152, 33.0321, 47.8987, 78.8786, 143.153, 273.052, 531.902", \
            "28.6232, 35.1392, 49.4993, 79.8203, 143.196, 272.932, 531.759", \
            "31.0267, 37.1752, 51.1837, 81.024, 143.613, 272.854, 531.44"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3936, 14.2719, 19.821, 30.8931, 53.1635, 98.2445, 189.689", \
            "11.4023, 14.2257, 19.8775, 30.9299, 53.1865, 98.2948, 189.959", \
            "11.7242, 14.3626, 19.9192, 30.9732, 53.2332, 98.181, 189.841", \
            "12.7622, 15.4304, 20.7706, 31.5064, 53.6407, 98.4293, 189.847", \
            "14.7521, 17.2578, 22.5423, 33.1022, 54.9422, 99.4549, 190.214", \
            "16.7554, 19.0003, 24.1845, 34.669, 56.2364, 100.467, 190.829", \
            "18.7135, 20.8075, 25.8513, 36.2058, 57.5194, 101.477, 191.524", \
            "22.2752, 24.2486, 29.0647, 39.1546, 60.0808, 103.598, 193.096", \
            "25.3811, 27.3202, 31.9932, 41.8876, 62.5833, 105.821, 194.891"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.1042, 15.8121, 19.4499, 23.0261, 30.0943, 37.1037, 51.0303, 64.8832, 92.4682, 119.993, 230.876", \
            "12.619, 16.3438, 20.006, 23.6068, 30.7241, 37.7828, 51.8264, 65.7889, 93.5233, 121.125, 232.062", \
            "13.8748, 17.4945, 21.05, 24.5844, 31.6596, 38.7408, 52.8503, 66.8405, 94.5536, 122.117, 233.014", \
            "16.0858, 20.1046, 23.821, 27.3927, 34.4083, 41.3934, 55.3248, 69.1886, 96.7819, 124.33, 235.483", \
            "17.8125, 22.3024, 26.3886, 30.2081, 37.443, 44.4608, 58.2867, 72.0075, 99.3801, 126.799, 237.692", \
            "19.2526, 24.1131, 28.5514, 32.6642, 40.2661, 47.4571, 61.3824, 75.0898, 102.375, 129.71, 240.189", \
            "21.5786, 27.0507, 32.0582, 36.6848, 45.0897, 52.8233, 67.3759, 81.4067, 108.96, 136.331, 245.898", \
            "23.3869, 29.4167, 34.892, 39.9382, 49.0807, 57.4182, 72.8507, 87.4563, 115.623, 143.203, 251.951", \
            "26.1944, 33.2023, 39.4608, 45.188, 55.5722, 65.0287, 82.2925, 98.2185, 127.939, 156.195, 264.181", \
            "28.5027, 36.314, 43.2209, 49.5119, 60.9252, 71.3272, 90.2013, 107.356, 138.664, 167.77, 276.15"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.06935, 11.5796, 14.0319, 16.4554, 21.2957, 26.1369, 35.7998, 45.4319, 64.6172, 83.7435, 160.574", \
            "10.1459, 12.6345, 15.0892, 17.5322, 22.408, 27.262, 36.9258, 46.5492, 65.7181, 84.8416, 161.847", \
            "12.3863, 14.9202, 17.3287, 19.7205, 24.538, 29.3869, 39.0875, 48.7282, 67.86, 86.932, 164.033", \
            "15.7088, 18.8993, 21.6901, 24.256, 29.1581, 33.9946, 43.6201, 53.1706, 72.1418, 91.1282, 168.352", \
            "18.0811, 21.8579, 25.1913, 28.1601, 33.5301, 38.5828, 48.3261, 57.8324, 76.6292, 95.4868, 172.365", \
            "19.9777, 24.2032, 28.0212, 31.4131, 37.3892, 42.8167, 52.9438, 62.6008, 81.4618, 100.294, 176.701", \
            "23.0453, 27.9734, 32.5224, 36.6048, 43.751, 50.0722, 61.41, 71.8132, 91.4606, 110.59, 186.247", \
            "25.525, 31.032, 36.1118, 40.7076, 48.8203, 55.992, 68.6924, 80.1019, 101.023, 120.779, 196.242", \
            "29.3845, 35.8534, 41.7304, 47.0756, 56.6512, 65.2203, 80.4102, 93.8693, 117.7, 139.142, 215.823", \
            "32.3526, 39.6032, 46.1132, 52.039, 62.741, 72.4103, 89.6508, 104.892, 131.449, 154.682, 233.907"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "19.6876, 27.7727, 35.8905, 44.0042, 60.2162, 76.4242, 108.838, 141.224, 205.926, 270.624, 530.3", \
            "19.8262, 27.8783, 35.934, 44.0001, 60.1718, 76.3803, 108.848, 141.323, 206.196, 270.991, 530.455", \
            "21.2553, 28.9156, 36.7176, 44.6046, 60.5243, 76.5622, 108.84, 141.237, 206.087, 270.91, 530.257", \
            "26.3463, 33.0447, 40.1872, 47.6367, 62.9467, 78.5285, 110.144, 142.116, 206.532, 271.154, 530.321", \
            "32.0339, 38.3945, 45.0391, 52.0491, 66.7016, 81.7911, 112.652, 144.07, 207.747, 271.881, 530.192", \
            "37.4247, 43.9632, 50.4576, 57.2079, 71.3605, 86.006, 116.083, 146.845, 209.548, 273.034, 530.256", \
            "47.5885, 54.7564, 61.4544, 68.1524, 81.8894, 95.9411, 124.673, 154.129, 214.676, 276.628, 530.858", \
            "57.4864, 65.1023, 72.1529, 79.0593, 92.8439, 106.645, 134.503, 162.945, 221.59, 281.999, 532.414", \
            "76.7637, 84.9208, 92.6169, 100.062, 114.393, 128.227, 155.39, 182.709, 238.84, 296.915, 540.149", \
            "95.4291, 103.939, 112.155, 120.077, 135.039, 149.16, 176.333, 203.291, 258.299, 315.119, 553.292"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.6301, 19.9708, 25.4, 30.8015, 41.5658, 52.323, 73.8258, 95.3112, 138.249, 181.166, 353.101", \
            "15.1628, 20.2396, 25.4987, 30.8018, 41.4875, 52.2284, 73.7413, 95.2644, 138.301, 181.288, 353.365", \
            "17.5294, 22.1405, 27.0429, 32.0717, 42.3436, 52.7741, 73.8909, 95.2072, 138.073, 181.006, 353.337", \
            "23.7079, 27.8798, 32.2851, 36.8584, 46.3385, 56.1249, 76.2845, 96.936, 138.959, 181.385, 353.18", \
            "29.7446, 34.2105, 38.5196, 42.8163, 51.6893, 60.9237, 80.1252, 99.9917, 140.858, 182.494, 352.774", \
            "35.3958, 40.3997, 44.8503, 49.0578, 57.5938, 66.434, 84.8211, 103.949, 143.669, 184.509, 353.033", \
            "46.1814, 51.9854, 56.8532, 61.2714, 69.8184, 78.3398, 95.6952, 113.707, 151.497, 190.857, 355.307", \
            "56.6597, 62.9396, 68.1991, 72.966, 81.93, 90.5471, 107.574, 124.969, 161.353, 199.389, 359.304", \
            "76.8931, 83.8597, 89.7564, 95.1584, 105.174, 114.496, 132.056, 149.177, 183.943, 220.012, 372.093", \
            "96.4169, 103.934, 110.356, 116.288, 127.308, 137.473, 156.075, 173.502, 207.746, 242.759, 389.56"\
          );
        }
      }
    }
  }
}
