/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_ff_0p77v_0c) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  operating_conditions (ff_0p77v_0c) {
    process : 1;
    voltage : 0.77;
    temperature : 0;
  }
  default_operating_conditions : ff_0p77v_0c;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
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
      capacitance : 0.573418;
      rise_capacitance : 0.573386;
      fall_capacitance : 0.573418;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.0501, 15.4004, 19.5564, 27.5013, 43.1397, 73.9196, 136.079", \
            "14.4655, 16.8488, 20.9642, 28.7943, 44.336, 75.1599, 137.498", \
            "17.1162, 19.5257, 23.6574, 31.5012, 47.0564, 77.92, 140.239", \
            "21.3564, 23.8357, 28.0171, 35.8916, 51.4814, 82.3926, 144.577", \
            "24.6168, 27.1558, 31.3718, 39.2433, 54.8326, 85.7776, 147.887", \
            "27.2844, 29.874, 34.1232, 41.9871, 57.5598, 88.5143, 150.573", \
            "31.085, 33.7524, 38.0667, 45.9309, 61.4702, 92.4059, 154.379", \
            "34.9974, 37.7524, 42.1592, 50.0505, 65.5642, 96.459, 158.316", \
            "39.8666, 42.7322, 47.2794, 55.2475, 70.7644, 101.617, 163.323", \
            "44.9113, 47.8774, 52.5761, 60.6663, 76.2399, 107.104, 168.711"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5856, 15.867, 19.7399, 26.9563, 40.9678, 68.4285, 124.322", \
            "15.0581, 17.3666, 21.2127, 28.3306, 42.2434, 69.7442, 125.861", \
            "17.9453, 20.2826, 24.1536, 31.2903, 45.2254, 72.7782, 128.858", \
            "22.8966, 25.3618, 29.2954, 36.4353, 50.3891, 78, 133.892", \
            "26.8258, 29.4019, 33.4051, 40.5516, 54.5077, 82.1715, 137.97", \
            "30.1083, 32.7666, 36.8449, 44.0206, 57.979, 85.6685, 141.399", \
            "34.9409, 37.7009, 41.9095, 49.1689, 63.1372, 90.8185, 146.413", \
            "40.1759, 43.0268, 47.3865, 54.771, 68.7614, 96.3939, 151.79", \
            "47.1139, 50.0669, 54.6167, 62.1805, 76.2229, 103.794, 158.935", \
            "54.7849, 57.831, 62.556, 70.3026, 84.4412, 112.028, 167.021"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.72823, 11.8164, 20.2974, 37.3904, 71.9044, 141.745, 281.57", \
            "7.77625, 11.8068, 20.2287, 37.3155, 71.8965, 141.741, 281.195", \
            "7.97398, 11.9408, 20.3138, 37.4017, 71.9854, 141.726, 280.892", \
            "8.54181, 12.4253, 20.6393, 37.5743, 72.0546, 141.737, 280.964", \
            "9.14342, 12.9642, 21.0151, 37.754, 72.0976, 141.755, 281.146", \
            "9.72678, 13.4956, 21.4026, 37.9535, 72.1561, 141.774, 281.284", \
            "10.6834, 14.3765, 22.0766, 38.34, 72.3067, 141.815, 281.415", \
            "11.8018, 15.4139, 22.9099, 38.8774, 72.5743, 141.898, 281.475", \
            "13.3447, 16.8504, 24.1159, 39.7454, 73.0972, 142.112, 281.512", \
            "15.0701, 18.4595, 25.5187, 40.8544, 73.87, 142.517, 281.617"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.15433, 10.6259, 17.6491, 31.8882, 60.7065, 118.953, 236.439", \
            "7.16218, 10.5937, 17.5817, 31.8029, 60.6626, 118.948, 236.159", \
            "7.30896, 10.6951, 17.6697, 31.8877, 60.7265, 118.945, 235.895", \
            "7.95034, 11.2869, 18.113, 32.1405, 60.8178, 118.972, 235.964", \
            "8.65615, 11.966, 18.64, 32.4591, 60.9585, 119.027, 236.12", \
            "9.32317, 12.6163, 19.1669, 32.8044, 61.1389, 119.098, 236.229", \
            "10.379, 13.653, 20.044, 33.4218, 61.5008, 119.244, 236.32", \
            "11.5728, 14.8277, 21.0793, 34.203, 62.0048, 119.464, 236.345", \
            "13.1827, 16.4061, 22.5163, 35.3628, 62.8237, 119.871, 236.355", \
            "14.9627, 18.1377, 24.1309, 36.752, 63.8939, 120.497, 236.464"\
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
      capacitance : 0.678057;
      rise_capacitance : 0.677984;
      fall_capacitance : 0.678057;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.93696, 6.92484, 8.88483, 10.8329, 14.2348, 18.5982, 24.3876, 33.9661, 45.3961, 64.4072, 87.2916, 125.859", \
            "6.36373, 8.46923, 10.4444, 12.3833, 15.7497, 20.0632, 25.806, 35.3584, 46.8093, 65.9326, 89.0269, 127.983", \
            "8.59828, 11.1817, 13.3701, 15.3995, 18.8062, 23.1052, 28.8157, 38.3472, 49.8267, 69.0666, 92.3255, 131.458", \
            "11.7062, 15.432, 18.3498, 20.8308, 24.6527, 29.1514, 34.916, 44.4211, 55.8771, 75.1228, 98.3487, 137.167", \
            "14.0442, 18.7036, 22.3318, 25.3493, 29.8066, 34.7666, 40.8295, 50.5049, 61.9924, 81.1902, 104.28, 142.69", \
            "15.9969, 21.3752, 25.5975, 29.1173, 34.2565, 39.8056, 46.3366, 56.3837, 68.0362, 87.287, 110.307, 148.441", \
            "18.8666, 25.1915, 30.2372, 34.5148, 40.8005, 47.4801, 55.0442, 66.079, 78.3119, 97.9519, 121.08, 159.066", \
            "21.9586, 29.2155, 35.0956, 40.18, 47.7796, 55.8863, 64.9028, 77.5204, 90.8397, 111.385, 134.994, 173.267", \
            "26.0709, 34.5175, 41.4802, 47.6077, 56.9409, 67.0329, 78.2215, 93.4359, 108.736, 131.157, 155.982, 195.362", \
            "30.7099, 40.4795, 48.6637, 55.9324, 67.1303, 79.388, 93.0387, 111.387, 129.279, 154.41, 181.208, 222.627"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.61031, 6.34571, 8.09473, 9.83267, 12.8604, 16.7449, 21.9155, 30.5069, 40.7829, 57.8542, 78.3419, 112.804", \
            "5.87397, 7.78674, 9.56977, 11.315, 14.331, 18.18, 23.303, 31.8467, 42.1101, 59.2393, 79.8804, 114.662", \
            "7.74443, 10.2016, 12.2323, 14.1, 17.201, 21.061, 26.1461, 34.6211, 44.8459, 62.0037, 82.7525, 117.682", \
            "10.1159, 13.6818, 16.4684, 18.8419, 22.4714, 26.6552, 31.896, 40.4061, 50.603, 67.714, 88.3769, 122.929", \
            "11.7918, 16.2139, 19.6849, 22.5949, 26.9032, 31.6426, 37.3081, 46.1354, 56.4472, 73.5339, 94.0194, 128.045", \
            "13.1194, 18.2189, 22.2506, 25.6366, 30.612, 35.9742, 42.1938, 51.5357, 62.1272, 79.3456, 99.7618, 133.426", \
            "14.8969, 20.9481, 25.7696, 29.8595, 35.8976, 42.3525, 49.6544, 60.1613, 71.5415, 89.3699, 109.994, 143.489", \
            "16.57, 23.6043, 29.2464, 34.083, 41.301, 49.0544, 57.7542, 69.9451, 82.6418, 101.727, 123.088, 157.032", \
            "18.5445, 26.7919, 33.4776, 39.264, 48.0044, 57.4988, 68.1832, 82.9689, 97.9071, 119.419, 142.519, 178.055", \
            "20.6659, 30.1179, 37.891, 44.6672, 54.9973, 66.3462, 79.2197, 97.0276, 114.766, 139.59, 165.343, 203.686"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "6.13474, 10.2641, 14.5545, 18.8819, 26.4698, 36.2028, 49.1319, 70.6153, 96.3748, 139.338, 190.913, 276.766", \
            "7.25786, 11.0248, 15.0094, 19.1416, 26.5555, 36.2127, 49.1314, 70.6504, 96.4443, 139.42, 191.023, 277.111", \
            "9.53478, 13.1025, 16.6916, 20.4724, 27.4318, 36.7189, 49.3491, 70.6329, 96.3455, 139.442, 191.414, 278.348", \
            "13.3452, 17.4514, 21.0282, 24.5697, 30.9398, 39.4677, 51.2471, 71.4886, 96.4159, 138.969, 190.983, 278.578", \
            "16.3776, 21.2606, 25.275, 29.0008, 35.3432, 43.5431, 54.7433, 74.0443, 98.0514, 139.54, 190.758, 277.552", \
            "18.9734, 24.5925, 29.1396, 33.2067, 39.8251, 48.0348, 58.9843, 77.6806, 100.958, 141.391, 191.57, 276.974", \
            "22.9385, 29.6592, 35.0941, 39.8323, 47.2094, 55.8593, 66.8815, 85.162, 107.649, 146.612, 195.055, 277.83", \
            "27.446, 35.3249, 41.7353, 47.2867, 55.7425, 65.2561, 76.8302, 95.2441, 117.308, 155.027, 201.72, 281.582", \
            "33.7869, 43.1556, 50.8241, 57.4675, 67.4808, 78.4105, 91.118, 110.287, 132.308, 169, 213.908, 290.514", \
            "41.3408, 52.3314, 61.3606, 69.1783, 80.8834, 93.4167, 107.517, 127.834, 150.215, 186.444, 230.119, 304.143"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.13583, 8.55557, 12.0907, 15.6661, 21.9603, 30.0623, 40.8431, 58.7559, 80.2164, 115.984, 158.916, 230.469", \
            "6.21471, 9.35847, 12.6183, 16.0042, 22.1069, 30.0929, 40.8088, 58.6849, 80.1288, 115.894, 158.905, 230.841", \
            "8.33564, 11.3998, 14.3614, 17.4453, 23.1245, 30.7482, 41.1704, 58.7877, 80.1029, 115.869, 159.062, 231.495", \
            "11.75, 15.4606, 18.616, 21.619, 26.8743, 33.8513, 43.5183, 60.1997, 80.7916, 115.983, 159.021, 231.607", \
            "14.5637, 18.9946, 22.6382, 25.9008, 31.2389, 37.9815, 47.1563, 63.007, 82.7772, 117.005, 159.29, 231.032", \
            "17.0632, 22.0925, 26.2066, 29.8068, 35.4652, 42.2875, 51.2929, 66.6434, 85.7778, 119.076, 160.44, 230.947", \
            "20.9619, 26.8261, 31.6173, 35.7879, 42.1884, 49.5414, 58.7673, 73.8993, 92.4083, 124.447, 164.311, 232.584", \
            "25.44, 32.1908, 37.6796, 42.4907, 49.8757, 58.1628, 68.1219, 83.6557, 101.957, 132.998, 171.386, 237.248", \
            "31.8256, 39.7936, 46.2222, 51.8934, 60.664, 70.4117, 81.7266, 98.39, 116.958, 147.298, 184.237, 247.475", \
            "39.5908, 48.9672, 56.5218, 63.1749, 73.469, 84.8363, 97.732, 115.895, 135.125, 165.323, 201.346, 262.593"\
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
      capacitance : 0.540957;
      rise_capacitance : 0.540957;
      fall_capacitance : 0.529281;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568089;
      rise_capacitance : 0.568058;
      fall_capacitance : 0.568089;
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.79753, 7.29997, 8.60519, 10.2629, 13.172, 16.0654, 21.13, 27.6371, 36.2719, 50.5745, 67.74, 96.6803", \
            "7.2848, 8.86573, 10.17, 11.7988, 14.6504, 17.5014, 22.5284, 29.0386, 37.7362, 52.2148, 69.6215, 98.9308", \
            "9.82936, 11.6983, 13.1313, 14.8368, 17.7085, 20.524, 25.4715, 31.9091, 40.5578, 55.0013, 72.3559, 101.449", \
            "13.5546, 16.0849, 17.9908, 20.1489, 23.5104, 26.5798, 31.7121, 38.1791, 46.719, 60.8486, 77.7584, 106.013", \
            "16.4003, 19.4792, 21.8309, 24.4712, 28.4737, 31.9837, 37.591, 44.3569, 53.0233, 67.0874, 83.7802, 111.57", \
            "18.8142, 22.334, 25.0549, 28.1133, 32.7232, 36.7002, 42.8807, 50.093, 59.0771, 73.3503, 90.0893, 117.771", \
            "22.9257, 27.1439, 30.4497, 34.1803, 39.8223, 44.6646, 52.0322, 60.3226, 70.2579, 85.4596, 102.784, 130.876", \
            "26.4896, 31.2752, 35.054, 39.3253, 45.821, 51.4236, 59.9251, 69.3591, 80.4193, 96.8643, 115.096, 144.015", \
            "32.0381, 37.6433, 42.1162, 47.1834, 54.9494, 61.7116, 72.0173, 83.3793, 96.4458, 115.239, 135.298, 166.042", \
            "38.4772, 44.9493, 50.1768, 56.1325, 65.3281, 73.3922, 85.7346, 99.3193, 114.768, 136.458, 158.878, 192.132"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.35534, 6.89366, 8.23897, 9.94528, 12.9326, 15.9048, 21.1209, 27.84, 36.7654, 51.5467, 69.2722, 99.1368", \
            "6.25535, 7.91346, 9.28101, 10.9803, 13.9353, 16.8789, 22.0638, 28.7728, 37.7249, 52.6137, 70.5135, 100.685", \
            "7.57471, 9.48511, 10.9704, 12.7635, 15.8062, 18.7857, 23.9812, 30.6745, 39.6017, 54.4588, 72.3144, 102.334", \
            "9.28177, 11.7163, 13.5433, 15.6876, 19.1588, 22.3894, 27.7943, 34.5599, 43.45, 58.1285, 75.6945, 105.113", \
            "10.4159, 13.3699, 15.5397, 18.043, 21.9951, 25.5595, 31.3267, 38.3283, 47.3392, 62.0156, 79.4534, 108.534", \
            "11.2291, 14.6602, 17.1447, 19.9773, 24.3898, 28.303, 34.4983, 41.8373, 51.0963, 65.9482, 83.4319, 112.426", \
            "12.2327, 16.4764, 19.5187, 22.9386, 28.1957, 32.7911, 39.9036, 48.0617, 58.0309, 73.5624, 91.468, 120.752", \
            "12.7348, 17.6292, 21.1542, 25.0911, 31.1072, 36.3406, 44.3625, 53.3995, 64.2007, 80.6249, 99.1814, 129.082", \
            "13.0733, 18.8248, 23.0469, 27.7539, 34.9271, 41.1538, 50.6388, 61.1615, 73.4487, 91.5729, 111.467, 142.772", \
            "13.1965, 19.7204, 24.6209, 30.1137, 38.5043, 45.7938, 56.8763, 69.0807, 83.1277, 103.379, 125.045, 158.327"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.03998, 10.1649, 12.9324, 16.5279, 22.9999, 29.5013, 40.8438, 55.3481, 74.6262, 106.758, 145.419, 210.114", \
            "7.82744, 10.7698, 13.3687, 16.7969, 23.0893, 29.5058, 40.8142, 55.3686, 74.7709, 107.147, 146.132, 211.506", \
            "9.95208, 12.7449, 15.1107, 18.2619, 24.1739, 30.3172, 41.2964, 55.5807, 74.7775, 107.07, 146.242, 212.335", \
            "13.752, 16.8717, 19.2616, 22.2627, 27.7224, 33.3731, 43.5713, 57.0473, 75.4467, 106.899, 145.554, 211.352", \
            "16.8779, 20.5324, 23.2272, 26.4043, 31.838, 37.28, 47.0095, 59.9037, 77.6385, 108.189, 145.934, 210.374", \
            "19.6198, 23.7778, 26.8343, 30.3104, 35.9638, 41.4196, 50.991, 63.5841, 80.8861, 110.698, 147.526, 210.38", \
            "24.3417, 29.3338, 33.1044, 37.2888, 43.7174, 49.5701, 59.4007, 71.9634, 88.9286, 117.788, 153.14, 213.174", \
            "28.4159, 34.0707, 38.493, 43.3941, 50.7458, 57.2043, 67.6661, 80.6078, 97.658, 126.082, 160.451, 218.388", \
            "34.7786, 41.365, 46.7659, 52.798, 61.7272, 69.3376, 81.1737, 95.1494, 112.797, 141.135, 174.571, 230.151", \
            "42.3823, 49.9638, 56.3735, 63.5983, 74.2751, 83.2506, 96.8299, 112.227, 130.874, 159.66, 192.707, 246.717"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.28448, 9.42112, 12.1851, 15.7649, 22.1782, 28.604, 39.8192, 54.1948, 73.3397, 105.246, 143.551, 207.503", \
            "6.86075, 9.91839, 12.5532, 15.9928, 22.25, 28.601, 39.7809, 54.1772, 73.3723, 105.35, 143.732, 207.88", \
            "8.21381, 11.2361, 13.7428, 17.0149, 23.0279, 29.1994, 40.1646, 54.3842, 73.4386, 105.345, 143.839, 208.477", \
            "10.7874, 13.9414, 16.4682, 19.6626, 25.4104, 31.2789, 41.7523, 55.4578, 74.0089, 105.425, 143.713, 208.476", \
            "13.2654, 16.5855, 19.2398, 22.5076, 28.2157, 33.9445, 44.1123, 57.4341, 75.5436, 106.384, 144.159, 208.279", \
            "15.6612, 19.1403, 21.9401, 25.3316, 31.1159, 36.8202, 46.8538, 59.9527, 77.7509, 108.085, 145.284, 208.506", \
            "20.1543, 23.9408, 27.0347, 30.7197, 36.8084, 42.6482, 52.7236, 65.7024, 83.1846, 112.791, 148.979, 210.431", \
            "24.2865, 28.3807, 31.7642, 35.7576, 42.2281, 48.3123, 58.6326, 71.7249, 89.1398, 118.324, 153.773, 213.804", \
            "30.9051, 35.5497, 39.4222, 43.9442, 51.1149, 57.6984, 68.6058, 82.1093, 99.6787, 128.558, 163.221, 221.558", \
            "38.7163, 44.0814, 48.5349, 53.6826, 61.7068, 68.9241, 80.6115, 94.7205, 112.662, 141.562, 175.787, 232.921"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.20527, 6.707, 8.01235, 9.69059, 12.6582, 15.6086, 20.7424, 27.29, 35.94, 50.2443, 67.394, 96.2355", \
            "6.43619, 8.20197, 9.59099, 11.2838, 14.2057, 17.104, 22.1769, 28.6921, 37.3473, 51.7297, 69.0245, 98.1217", \
            "8.69389, 10.8319, 12.3785, 14.17, 17.1358, 20.0159, 25.0379, 31.5226, 40.1928, 54.6595, 72.0504, 101.154", \
            "11.9002, 14.7444, 16.8003, 19.1273, 22.7228, 25.9313, 31.1718, 37.6998, 46.3277, 60.6723, 77.866, 106.471", \
            "14.2807, 17.7398, 20.2802, 23.1577, 27.5074, 31.2175, 36.9471, 43.7391, 52.4559, 66.713, 83.6836, 111.839", \
            "16.2822, 20.2635, 23.205, 26.5394, 31.561, 35.7848, 42.1232, 49.3541, 58.3426, 72.716, 89.6376, 117.597", \
            "19.2755, 24.0111, 27.517, 31.4865, 37.488, 42.5466, 50.0298, 58.2566, 68.0354, 83.0392, 100.261, 128.378", \
            "22.5629, 28.0831, 32.1768, 36.8022, 43.842, 49.8451, 58.7567, 68.4001, 79.4837, 95.7689, 113.832, 142.731", \
            "26.9885, 33.505, 38.3616, 43.8456, 52.2475, 59.5046, 70.395, 82.1622, 95.3967, 114.05, 133.887, 164.647", \
            "31.9879, 39.5779, 45.2673, 51.7063, 61.618, 70.2447, 83.2955, 97.448, 113.244, 134.983, 157.352, 190.96"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.23645, 6.76052, 8.0778, 9.7845, 12.8191, 15.8408, 21.1044, 27.8307, 36.7364, 51.4939, 69.2145, 99.0484", \
            "6.33027, 8.1346, 9.53054, 11.2369, 14.2098, 17.1805, 22.4003, 29.1136, 38.0327, 52.8508, 70.6685, 100.657", \
            "8.13967, 10.3828, 11.9866, 13.8232, 16.8559, 19.8084, 24.97, 31.6429, 40.5681, 55.4684, 73.3918, 103.396", \
            "10.3758, 13.3362, 15.5119, 17.966, 21.7373, 25.0821, 30.5152, 37.257, 46.1508, 60.9347, 78.6686, 108.182", \
            "11.8626, 15.4049, 18.0605, 21.0839, 25.6734, 29.5865, 35.5983, 42.6713, 51.6906, 66.3839, 83.8561, 112.853", \
            "12.9828, 17.0364, 20.0774, 23.5457, 28.8216, 33.2897, 39.9921, 47.5831, 56.9316, 71.7667, 89.1754, 117.933", \
            "14.3829, 19.2192, 22.8185, 26.897, 33.1358, 38.4664, 46.4084, 55.1196, 65.3811, 80.9579, 98.7183, 127.651", \
            "15.5576, 21.2283, 25.4408, 30.1677, 37.4142, 43.6826, 53.0964, 63.3291, 75.0476, 92.112, 110.873, 140.732", \
            "16.7742, 23.4382, 28.4498, 34.0388, 42.5957, 50.0622, 61.4155, 73.8261, 87.8661, 107.625, 128.478, 160.544", \
            "18.0203, 25.6074, 31.4145, 37.9117, 47.8623, 56.5779, 69.9436, 84.6882, 101.386, 124.546, 148.312, 183.701"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.92807, 9.04146, 11.8203, 15.4143, 21.8589, 28.3292, 39.6285, 54.0987, 73.3673, 105.534, 144.211, 208.65", \
            "6.62263, 9.44048, 12.0679, 15.5379, 21.871, 28.3023, 39.6065, 54.1255, 73.4558, 105.671, 144.366, 208.937", \
            "8.88043, 11.4603, 13.8329, 17.0229, 22.9698, 29.1097, 40.0429, 54.2413, 73.315, 105.396, 144.248, 209.48", \
            "12.8406, 15.9752, 18.3832, 21.3768, 26.7702, 32.3442, 42.4366, 55.8259, 74.1614, 105.546, 144.032, 209.082", \
            "15.8469, 19.8087, 22.5803, 25.7481, 31.0812, 36.4291, 46.0652, 58.9236, 76.6682, 107.233, 144.842, 208.486", \
            "18.3362, 23.0437, 26.2568, 29.7635, 35.3443, 40.7226, 50.2225, 62.8065, 80.1475, 109.996, 146.688, 208.716", \
            "22.0676, 27.779, 31.7366, 35.9469, 42.2895, 48.0556, 57.7983, 70.334, 87.3396, 116.306, 151.672, 211.19", \
            "26.3336, 32.9106, 37.6699, 42.7603, 50.2526, 56.7749, 67.2755, 80.2077, 97.2324, 125.622, 159.834, 216.959", \
            "32.5477, 39.9819, 45.7075, 51.9773, 61.1891, 68.982, 80.9424, 94.8697, 112.384, 140.576, 173.81, 228.552", \
            "40.3033, 48.5507, 55.2323, 62.7306, 73.8275, 83.0887, 96.8357, 112.104, 130.473, 158.947, 191.67, 244.68"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.3253, 9.42428, 12.1782, 15.7389, 22.1326, 28.5595, 39.784, 54.1443, 73.2409, 105.085, 143.368, 207.239", \
            "7.1989, 10.0254, 12.6074, 16.0033, 22.2188, 28.5608, 39.7473, 54.1371, 73.2961, 105.215, 143.553, 207.575", \
            "9.39094, 12.0869, 14.4939, 17.6713, 23.5254, 29.549, 40.2895, 54.2788, 73.121, 104.883, 143.402, 208.088", \
            "12.8308, 16.1547, 18.7817, 22.0003, 27.5961, 33.2009, 43.1758, 56.33, 74.3476, 105.254, 143.231, 207.46", \
            "15.5009, 19.5376, 22.5457, 26.0308, 31.7597, 37.287, 46.9532, 59.651, 77.0919, 107.12, 144.108, 206.754", \
            "17.847, 22.4689, 25.839, 29.6323, 35.6547, 41.2937, 50.9504, 63.4834, 80.6048, 109.978, 146.065, 207.089", \
            "21.5691, 26.9634, 30.8763, 35.1931, 41.849, 47.8869, 57.9169, 70.5933, 87.5876, 116.316, 151.258, 209.988", \
            "25.987, 32.0837, 36.568, 41.4957, 48.999, 55.6773, 66.4915, 79.7448, 97.0245, 125.534, 159.643, 216.399", \
            "32.4809, 39.3491, 44.5623, 50.3368, 59.0959, 66.7814, 78.9251, 93.304, 111.389, 140.2, 173.819, 228.858", \
            "40.5166, 48.1652, 54.1549, 60.875, 71.0679, 79.9121, 93.5983, 109.332, 128.509, 158.082, 191.718, 245.764"\
          );
        }
      }
    }
  }
}
