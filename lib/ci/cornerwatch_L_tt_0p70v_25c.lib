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
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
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
      fall_capacitance : 0.525558;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.562872;
      rise_capacitance : 0.562834;
      fall_capacitance : 0.562872;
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
      fall_capacitance : 0.560298;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B2) + (!A1 * !B1) + (!A2 * !B2) + (!A2 * !B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.74693, 12.0914, 16.7373, 21.3127, 25.8481, 34.8862, 43.9232, 61.9981, 80.0756, 152.888", \
            "10.6463, 13.0401, 17.6422, 22.2151, 26.7681, 35.8551, 44.9347, 63.0561, 81.1476, 154.012", \
            "12.3574, 14.847, 19.4697, 24.0555, 28.629, 37.7559, 46.86, 65.0044, 83.1157, 156.086", \
            "15.1, 17.8968, 22.9008, 27.6368, 32.2555, 41.3616, 50.4166, 68.5189, 86.6612, 159.793", \
            "19.3696, 22.6817, 28.5715, 33.9436, 38.9739, 48.4971, 57.7196, 75.9217, 94.0528, 166.671", \
            "22.925, 26.6454, 33.2428, 39.2671, 44.819, 55.0341, 64.6567, 83.2538, 101.533, 173.946", \
            "26.0668, 30.1515, 37.3239, 43.9112, 49.9585, 60.9167, 71.0347, 90.2162, 108.805, 181.518", \
            "31.5585, 36.3173, 44.4761, 52.0021, 58.9167, 71.2924, 82.457, 103.029, 122.484, 196.728", \
            "36.3678, 41.7646, 50.8434, 59.1754, 66.8297, 80.465, 92.6199, 114.612, 135.039, 211.365"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.47083, 9.23952, 12.8119, 16.3041, 19.7575, 26.6569, 33.5736, 47.3899, 61.1586, 116.56", \
            "8.17212, 10.0136, 13.5721, 17.0425, 20.487, 27.3912, 34.3181, 48.1414, 61.9059, 117.35", \
            "9.47409, 11.4522, 15.0986, 18.5898, 22.0476, 28.9781, 35.9222, 49.7697, 63.568, 119.153", \
            "11.3966, 13.6733, 17.7766, 21.5295, 25.1136, 32.1073, 39.0344, 52.8556, 66.6746, 122.269", \
            "13.8506, 16.7155, 21.6941, 26.1698, 30.2729, 37.876, 45.1258, 59.2385, 73.1152, 128.112", \
            "15.3715, 18.7997, 24.514, 29.6447, 34.3019, 42.7188, 50.511, 65.2519, 79.4262, 134.487", \
            "16.3863, 20.2997, 26.6558, 32.3554, 37.522, 46.7511, 55.138, 70.6753, 85.3439, 141.184", \
            "17.6878, 22.3409, 29.7925, 36.4377, 42.4648, 53.148, 62.6921, 79.9643, 95.8814, 154.415", \
            "18.579, 23.7697, 32.1292, 39.5345, 46.2517, 58.151, 68.7236, 87.6465, 104.843, 166.511"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.0649, 19.1655, 29.3605, 39.5501, 49.7464, 70.1428, 90.5392, 131.336, 172.133, 335.245", \
            "14.294, 19.3348, 29.4405, 39.5607, 49.7248, 70.1429, 90.6131, 131.543, 172.373, 335.105", \
            "15.4687, 20.357, 30.1596, 40.0829, 50.1101, 70.3472, 90.7043, 131.523, 172.35, 335.701", \
            "18.8464, 23.6358, 32.7609, 42.1885, 51.8349, 71.4955, 91.4326, 131.722, 172.31, 336.406", \
            "25.2977, 30.5194, 39.5475, 48.62, 57.8521, 76.6716, 95.8633, 135.002, 174.779, 337.605", \
            "30.9838, 36.7322, 46.3827, 55.6171, 64.8033, 83.2372, 101.903, 139.977, 178.843, 339.196", \
            "36.3267, 42.5343, 52.9329, 62.4714, 71.7537, 90.0781, 108.441, 145.727, 183.803, 341.473", \
            "46.8015, 53.8015, 65.6217, 75.8278, 85.429, 103.918, 122.095, 158.534, 195.547, 348.683", \
            "57.4684, 65.1687, 78.214, 89.0595, 99.0169, 117.835, 136.07, 172.22, 208.688, 358.7"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.4836, 15.2175, 22.709, 30.2824, 37.8572, 52.963, 68.0536, 98.2717, 128.521, 249.553", \
            "11.8844, 15.5283, 22.9041, 30.3731, 37.8769, 52.9253, 68.0163, 98.2627, 128.501, 249.275", \
            "13.3566, 16.8541, 23.9009, 31.0991, 38.4088, 53.2151, 68.1639, 98.2667, 128.475, 249.662", \
            "16.9297, 20.4109, 26.9039, 33.6271, 40.5591, 54.816, 69.3791, 98.9451, 128.809, 249.907", \
            "23.7345, 27.5011, 33.9743, 40.5124, 47.151, 60.6667, 74.479, 102.784, 131.716, 251.026", \
            "30.0097, 34.1072, 40.9755, 47.6852, 54.3354, 67.5435, 80.8771, 108.207, 136.306, 253.298", \
            "35.8995, 40.327, 47.6487, 54.5828, 61.345, 74.537, 87.6773, 114.414, 141.848, 256.479", \
            "47.0232, 52.1049, 60.4595, 67.9016, 74.9988, 88.5585, 101.75, 127.996, 154.568, 265.39", \
            "57.9174, 63.6163, 73.087, 81.1013, 88.5793, 102.629, 116.044, 142.214, 168.363, 276.791"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.1948, 11.633, 16.3269, 20.9479, 25.5609, 34.7366, 43.8473, 61.9828, 80.1145, 116.536, 153.218", \
            "9.99121, 12.442, 17.1724, 21.797, 26.4099, 35.5971, 44.7187, 62.8524, 80.969, 117.388, 154.13", \
            "11.4896, 14.0093, 18.8129, 23.4473, 28.0681, 37.3001, 46.4747, 64.6859, 82.8514, 119.317, 156.042", \
            "13.9427, 16.8478, 22.0865, 26.9134, 31.6086, 40.846, 49.9813, 68.1389, 86.2912, 122.726, 159.293", \
            "15.9653, 19.2285, 24.9858, 30.1398, 35.0252, 44.4209, 53.591, 71.7202, 89.8056, 126.053, 162.36", \
            "17.7084, 21.2754, 27.5076, 33.0048, 38.1296, 47.8134, 57.1361, 75.3941, 93.4955, 129.621, 165.705", \
            "20.6241, 24.7174, 31.7644, 37.9114, 43.5552, 54.0001, 63.8369, 82.6977, 101.08, 137.29, 173.147", \
            "23.0298, 27.6048, 35.3519, 42.0907, 48.2495, 59.5324, 69.9986, 89.6888, 108.541, 145.126, 180.982", \
            "26.8996, 32.3822, 41.3805, 49.1849, 56.3004, 69.2075, 80.9522, 102.43, 122.387, 160.068, 196.274", \
            "29.9805, 36.3157, 46.4793, 55.2485, 63.2194, 77.5747, 90.4743, 113.618, 134.665, 173.567, 210.335"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.50378, 9.34002, 12.8894, 16.3636, 19.832, 26.7603, 33.6809, 47.5087, 61.3364, 89.0437, 116.846", \
            "8.60181, 10.4178, 13.9788, 17.4669, 20.9491, 27.9029, 34.8276, 48.6169, 62.4009, 90.1073, 118.029", \
            "10.7038, 12.6892, 16.3209, 19.7634, 23.2156, 30.2019, 37.1892, 51.047, 64.8553, 92.5734, 120.464", \
            "13.6321, 16.2665, 20.633, 24.4579, 28.0908, 35.15, 42.0888, 55.8323, 69.579, 97.2179, 124.891", \
            "15.7312, 18.8284, 23.9781, 28.4356, 32.5033, 39.9974, 47.0679, 60.7727, 74.3745, 101.681, 128.988", \
            "17.415, 20.852, 26.6508, 31.6807, 36.2041, 44.298, 51.6908, 65.6488, 79.2826, 106.429, 133.47", \
            "20.0828, 24.012, 30.8046, 36.7348, 42.055, 51.4146, 59.7111, 74.7982, 89.0371, 116.606, 143.565", \
            "22.2251, 26.5175, 34.0707, 40.6905, 46.6623, 57.1964, 66.4833, 83.0701, 98.3085, 126.902, 154.167", \
            "25.7413, 30.6093, 39.3806, 47.0904, 54.1102, 66.6486, 77.7712, 97.4015, 114.858, 145.998, 174.333", \
            "28.7274, 34.1043, 43.9106, 52.5418, 60.4285, 74.6241, 87.288, 109.536, 128.968, 162.555, 192.124"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.5217, 17.5654, 27.8114, 38.0314, 48.2319, 68.6333, 89.058, 129.946, 170.838, 252.59, 334.307", \
            "12.8172, 17.7939, 27.9319, 38.1255, 48.3177, 68.694, 89.089, 129.939, 170.787, 252.392, 334.014", \
            "14.2009, 18.9091, 28.6295, 38.5968, 48.6342, 68.8011, 89.0797, 129.872, 170.743, 252.374, 334.021", \
            "17.8164, 22.3118, 31.4581, 40.9469, 50.5928, 70.1934, 90.1186, 130.555, 171.309, 253.052, 335.124", \
            "21.2037, 25.8084, 34.8328, 44.0386, 53.3822, 72.4177, 91.8624, 131.599, 171.962, 253.551, 335.868", \
            "24.2954, 29.0758, 38.2024, 47.3366, 56.5479, 75.2329, 94.286, 133.3, 173.133, 254.181, 336.296", \
            "30.0043, 35.0889, 44.6901, 54.0444, 63.3178, 81.8161, 100.445, 138.376, 177.163, 256.565, 337.414", \
            "35.4199, 40.7228, 50.9019, 60.6657, 70.1923, 88.8719, 107.402, 144.714, 182.679, 260.395, 339.646", \
            "45.9407, 51.5526, 62.8257, 73.4643, 83.6058, 102.978, 121.714, 158.571, 195.511, 270.636, 347.08", \
            "56.3712, 62.2226, 74.4017, 85.7767, 96.454, 116.504, 135.561, 172.397, 208.831, 282.326, 356.764"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "11.4, 15.1586, 22.7017, 30.2758, 37.8554, 53.0098, 68.1522, 98.4048, 128.631, 189.095, 249.656", \
            "12.101, 15.6517, 22.8909, 30.3289, 37.8393, 52.9222, 68.0318, 98.2734, 128.506, 188.996, 249.689", \
            "14.2432, 17.5207, 24.2159, 31.3051, 38.5579, 53.2836, 68.1797, 98.2537, 128.489, 189.122, 249.983", \
            "18.8673, 22.2703, 28.7039, 35.2818, 42.0024, 55.8385, 70.0862, 99.3219, 129.065, 189.201, 249.863", \
            "22.8698, 26.6186, 33.3887, 39.8999, 46.3988, 59.6577, 73.3272, 101.581, 130.573, 189.704, 249.711", \
            "26.4874, 30.4801, 37.6527, 44.3649, 50.9089, 63.9718, 77.2854, 104.765, 133.063, 191.103, 250.246", \
            "33.189, 37.4397, 45.2887, 52.5983, 59.5376, 72.8573, 86.0137, 112.708, 140.049, 196.184, 253.506", \
            "39.5059, 43.9326, 52.3671, 60.2338, 67.6292, 81.5517, 94.9699, 121.557, 148.385, 203.092, 258.815", \
            "51.5045, 56.3575, 65.9399, 74.7681, 82.9949, 98.2683, 112.56, 139.689, 166.136, 219.017, 272.394", \
            "63.0915, 68.4911, 79.2294, 88.9309, 97.8758, 114.31, 129.4, 157.218, 183.627, 235.517, 287.398"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.78353, 11.2158, 15.9134, 20.5772, 25.1938, 34.3053, 43.3606, 61.5049, 79.7011, 116.091, 152.414", \
            "9.79074, 12.2407, 16.9145, 21.578, 26.2137, 35.3819, 44.4925, 62.7164, 80.9607, 117.428, 153.87", \
            "11.9917, 14.5659, 19.1869, 23.808, 28.4429, 37.658, 46.8185, 65.0818, 83.3159, 119.787, 156.314", \
            "15.4901, 18.6186, 23.8718, 28.7286, 33.4058, 42.5122, 51.5223, 69.5888, 87.7779, 124.374, 161.041", \
            "18.1445, 21.8061, 27.9517, 33.3335, 38.2868, 47.5701, 56.5517, 74.4299, 92.4442, 128.788, 165.217", \
            "20.4156, 24.4983, 31.4465, 37.4158, 42.7637, 52.4617, 61.5863, 79.4494, 97.3228, 133.314, 169.377", \
            "24.3693, 29.0802, 37.3007, 44.3515, 50.5373, 61.3481, 71.1057, 89.5259, 107.51, 143.214, 178.75", \
            "27.8344, 32.992, 42.1825, 50.1452, 57.1087, 69.1261, 79.7594, 99.2819, 117.834, 153.881, 189.283", \
            "33.8989, 39.6912, 50.3275, 59.7527, 68.0674, 82.4022, 94.9118, 117.135, 137.384, 175.095, 210.996", \
            "39.2126, 45.5667, 57.3507, 67.9395, 77.3742, 93.7224, 107.925, 132.713, 154.715, 194.48, 231.382"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.46199, 8.35725, 12.0111, 15.576, 19.0946, 26.039, 32.9436, 46.7678, 60.6079, 88.2739, 115.941", \
            "7.57036, 9.49769, 13.1104, 16.6561, 20.1772, 27.1558, 34.0923, 47.9304, 61.7595, 89.4446, 117.213", \
            "9.39545, 11.5928, 15.3374, 18.9391, 22.4907, 29.501, 36.4502, 50.2757, 64.074, 91.7414, 119.539", \
            "11.6526, 14.5518, 19.2561, 23.4031, 27.2153, 34.3451, 41.2296, 54.8986, 68.6426, 96.3425, 124.117", \
            "13.1325, 16.6382, 22.2757, 27.0912, 31.3531, 38.9491, 45.996, 59.6898, 73.3684, 100.906, 128.469", \
            "14.2648, 18.2557, 24.6535, 30.0852, 34.8333, 43.0693, 50.4604, 64.4348, 78.1667, 105.591, 132.948", \
            "15.9902, 20.6632, 28.2403, 34.6917, 40.3105, 49.8984, 58.2411, 73.3708, 87.671, 115.43, 142.705", \
            "17.2482, 22.3925, 30.9077, 38.1809, 44.5283, 55.377, 64.7805, 81.4816, 96.7713, 125.48, 153.059", \
            "18.9674, 24.8825, 34.9262, 43.5196, 51.0779, 64.1323, 75.5224, 95.4698, 113.076, 144.448, 173.266", \
            "20.2898, 26.8647, 38.1561, 47.8179, 56.3724, 71.2689, 84.327, 107.077, 126.814, 160.975, 191.395"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.6125, 17.6848, 27.8376, 38.0289, 48.2419, 68.6667, 89.0978, 130.014, 170.954, 252.697, 334.099", \
            "12.9338, 17.8304, 27.9077, 38.0787, 48.2762, 68.6907, 89.1545, 130.202, 171.266, 253.167, 334.758", \
            "15.0637, 19.5543, 28.9553, 38.6944, 48.6042, 68.695, 89.02, 130.033, 171.199, 253.499, 335.648", \
            "19.7393, 23.9677, 32.7038, 41.8034, 51.0978, 70.1703, 89.7608, 129.917, 170.754, 253.207, 335.984", \
            "23.2526, 27.84, 36.9963, 45.961, 54.878, 73.0983, 91.9583, 131.072, 171.26, 253.054, 335.538", \
            "26.2394, 31.3575, 41.237, 50.3386, 59.1206, 76.8464, 95.192, 133.395, 172.829, 253.472, 335.064", \
            "31.7216, 37.749, 48.9872, 58.7615, 67.811, 85.4604, 103.368, 140.286, 178.279, 256.183, 335.349", \
            "36.8275, 43.4475, 55.8188, 66.4533, 76.1098, 94.3653, 112.346, 148.626, 185.557, 261.101, 337.996", \
            "46.4776, 53.8556, 67.9297, 80.0883, 91.0409, 111.056, 129.871, 166.215, 202.218, 275.021, 348.866", \
            "56.0892, 64.0366, 79.2855, 92.5501, 104.536, 126.176, 146.024, 183.266, 219.35, 291.288, 363.638"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.77336, 13.502, 21.0072, 28.5669, 36.136, 51.2474, 66.3465, 96.5831, 126.862, 187.389, 247.745", \
            "10.3934, 13.9006, 21.1654, 28.6081, 36.1188, 51.2042, 66.3377, 96.6937, 127.068, 187.674, 248.108", \
            "12.7456, 16.0058, 22.6317, 29.6013, 36.7902, 51.4932, 66.422, 96.6049, 126.967, 187.829, 248.76", \
            "17.3322, 20.681, 27.0564, 33.5108, 40.1422, 53.8651, 68.0324, 97.1862, 126.983, 187.564, 248.813", \
            "20.978, 24.6446, 31.5978, 38.111, 44.5254, 57.6167, 71.1731, 99.3339, 128.392, 187.993, 248.623", \
            "24.2952, 28.3081, 35.8868, 42.6501, 49.0705, 61.8923, 75.0775, 102.478, 130.833, 189.23, 248.847", \
            "30.5962, 35.2158, 43.7619, 51.1857, 57.9647, 70.9219, 83.868, 110.371, 137.634, 193.788, 251.262", \
            "36.4841, 41.4959, 50.8546, 59.0127, 66.3425, 79.8874, 92.9904, 119.209, 145.84, 200.388, 256.134", \
            "47.4271, 52.8917, 63.627, 73.1376, 81.6223, 96.7344, 110.656, 137.302, 163.594, 216.562, 270.199", \
            "58.0265, 63.8894, 75.7079, 86.2878, 95.7437, 112.337, 127.202, 154.767, 181.317, 233.928, 286.619"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.43207, 10.6252, 11.8096, 16.4196, 20.9686, 25.513, 34.5966, 43.6713, 61.8073, 79.9282, 152.34", \
            "10.5429, 11.7409, 12.9011, 17.4612, 22.0439, 26.6266, 35.7554, 44.853, 63.0229, 81.1893, 154.031", \
            "12.9487, 14.1971, 15.3526, 19.8667, 24.4445, 29.0146, 38.0931, 47.1389, 65.2391, 83.3766, 156.409", \
            "16.8065, 18.3156, 19.7012, 24.7726, 29.5462, 34.1455, 43.1203, 52.0415, 70.0073, 88.1192, 161.109", \
            "19.8441, 21.5616, 23.1863, 29.0381, 34.2549, 39.1072, 48.317, 57.3108, 75.2539, 93.259, 165.558", \
            "22.4836, 24.3455, 26.1508, 32.6954, 38.4168, 43.6321, 53.2979, 62.5277, 80.6059, 98.5416, 170.148", \
            "27.1599, 29.2351, 31.2826, 38.8412, 45.4918, 51.5003, 62.3236, 72.2645, 90.9995, 109.101, 180.141", \
            "31.3676, 33.6302, 35.8409, 44.0886, 51.5147, 58.2688, 70.2857, 81.0372, 100.705, 119.279, 190.718", \
            "38.8521, 41.4957, 43.9864, 53.2982, 61.9898, 70.0108, 84.1599, 96.4697, 118.184, 138.055, 211.721", \
            "45.4486, 48.4979, 51.2985, 61.6622, 71.4322, 80.4873, 96.4006, 110.079, 133.752, 154.987, 231.533"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.47627, 7.43316, 8.37359, 11.9912, 15.5204, 19.0167, 25.9725, 32.9091, 46.7403, 60.5225, 115.676", \
            "7.07935, 8.07526, 9.03518, 12.6806, 16.2303, 19.7423, 26.7207, 33.6762, 47.5432, 61.3613, 116.769", \
            "8.20304, 9.30716, 10.3533, 14.1748, 17.7635, 21.2784, 28.2445, 35.1868, 49.0257, 62.8172, 118.285", \
            "9.7599, 11.0665, 12.2956, 16.6965, 20.5834, 24.2384, 31.3095, 38.2764, 52.1063, 65.8902, 121.336", \
            "10.7163, 12.2206, 13.6161, 18.5914, 22.8878, 26.8125, 34.1975, 41.3283, 55.2874, 69.0818, 124.205", \
            "11.3588, 13.0639, 14.6154, 20.0966, 24.799, 29.0289, 36.8212, 44.2011, 58.4114, 72.2794, 127.146", \
            "12.0854, 14.1641, 15.9941, 22.3365, 27.7928, 32.6458, 41.3547, 49.3621, 64.3203, 78.5467, 133.521", \
            "12.3468, 14.7372, 16.8041, 23.8916, 30.034, 35.4827, 45.1193, 53.808, 69.6779, 84.458, 140.25", \
            "12.2038, 15.0436, 17.4925, 25.8497, 33.1608, 39.6512, 50.9811, 60.9763, 78.7564, 94.8683, 153.376", \
            "11.7576, 14.8971, 17.6424, 27.0322, 35.251, 42.5673, 55.3083, 66.4532, 86.0247, 103.488, 165.185"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.0599, 16.5961, 19.1589, 29.387, 39.585, 49.7551, 70.0625, 90.3958, 131.205, 172.109, 335.221", \
            "14.3087, 16.7911, 19.2911, 29.3638, 39.5274, 49.7129, 70.0948, 90.5005, 131.383, 172.278, 335.453", \
            "16.0624, 18.438, 20.7878, 30.2896, 40.0866, 50.046, 70.1773, 90.4491, 131.183, 171.988, 335.553", \
            "20.2278, 22.7173, 25.0733, 34.0732, 43.2378, 52.6587, 71.9785, 91.6921, 131.8, 172.427, 337.543", \
            "23.9933, 26.7032, 29.2347, 38.3934, 47.3325, 56.4502, 75.1512, 94.2846, 133.423, 173.382, 337.954", \
            "27.353, 30.24, 32.9409, 42.4598, 51.4289, 60.4558, 78.83, 97.5463, 135.805, 174.995, 337.897", \
            "33.2662, 36.4135, 39.3847, 49.7341, 59.1522, 68.4049, 86.8006, 105.172, 142.267, 180.162, 338.996", \
            "38.5993, 41.98, 45.1784, 56.3419, 66.4224, 76.1624, 95.0654, 113.497, 150.038, 187.043, 342.209", \
            "48.6471, 52.5391, 56.1879, 68.9174, 80.3819, 91.2104, 111.442, 130.39, 166.695, 202.733, 352.67", \
            "58.4952, 62.9518, 67.0809, 81.3355, 94.0064, 105.744, 127.104, 146.593, 183.094, 218.766, 365.556"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.69751, 11.58, 13.4747, 21.0239, 28.5834, 36.1412, 51.2262, 66.2994, 96.4875, 126.719, 247.638", \
            "10.2934, 12.0805, 13.8758, 21.2041, 28.6632, 36.1652, 51.2196, 66.3126, 96.5524, 126.789, 247.645", \
            "12.031, 13.6845, 15.3057, 22.1257, 29.3221, 36.6575, 51.497, 66.4513, 96.5108, 126.627, 247.56", \
            "15.4161, 17.124, 18.7273, 25.2344, 32.0618, 39.0501, 53.2972, 67.7995, 97.3103, 127.23, 248.954", \
            "18.729, 20.5771, 22.2699, 28.8547, 35.5295, 42.2887, 56.0527, 70.1137, 98.9212, 128.371, 249.54", \
            "21.9368, 23.9161, 25.6886, 32.3979, 39.0442, 45.7024, 59.1834, 72.9247, 101.102, 130.013, 249.886", \
            "27.9614, 30.1845, 32.083, 39.0197, 45.8153, 52.5396, 65.9138, 79.3388, 106.634, 134.619, 251.488", \
            "33.5587, 36.0215, 38.0394, 45.2343, 52.3381, 59.3181, 72.9158, 86.2753, 113.054, 140.37, 254.597", \
            "43.9785, 46.9063, 49.2127, 57.1603, 65.0594, 72.7041, 87.0307, 100.53, 126.827, 153.332, 263.803", \
            "53.9232, 57.2808, 59.9293, 68.8508, 77.5486, 85.8081, 100.834, 114.566, 140.74, 166.843, 275.03"\
          );
        }
      }
    }
  }
}
