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
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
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
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.0469, 15.4904, 19.5996, 27.4438, 43.0647, 73.8265, 135.828", \
            "14.3871, 16.8334, 20.9449, 28.7583, 44.3316, 75.1573, 137.354", \
            "17.054, 19.4827, 23.6315, 31.4908, 47.0463, 77.9048, 140.219", \
            "21.3488, 23.7843, 27.9807, 35.9077, 51.4783, 82.3809, 144.747", \
            "24.6358, 27.0985, 31.3209, 39.2648, 54.838, 85.7643, 148.111", \
            "27.3111, 29.8153, 34.0634, 42.0033, 57.5602, 88.4917, 150.8", \
            "31.5595, 34.1744, 38.501, 46.4321, 61.9418, 92.861, 155.086", \
            "34.9154, 37.653, 42.0878, 50.0334, 65.5109, 96.4221, 158.584", \
            "40.1834, 43.1409, 47.806, 55.8395, 71.3256, 102.274, 164.384", \
            "44.3873, 47.5091, 52.3673, 60.5237, 76.0888, 107.135, 169.276"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5857, 15.9795, 19.7985, 26.9037, 40.906, 68.3388, 123.821", \
            "14.9886, 17.3841, 21.2132, 28.2924, 42.2499, 69.76, 125.527", \
            "17.8955, 20.2555, 24.1174, 31.2324, 45.1564, 72.7047, 128.672", \
            "22.9211, 25.3165, 29.2552, 36.4416, 50.3661, 77.9598, 134.017", \
            "26.9004, 29.3583, 33.3763, 40.6088, 54.5415, 82.1622, 138.175", \
            "30.2043, 32.7255, 36.8214, 44.0914, 58.0211, 85.6443, 141.564", \
            "35.6237, 38.2721, 42.5351, 49.8912, 63.8073, 91.3982, 147.111", \
            "40.1138, 42.886, 47.3256, 54.7871, 68.708, 96.2691, 151.815", \
            "47.6405, 50.6218, 55.3765, 63.0679, 77.0765, 104.668, 160.055", \
            "54.1066, 57.2358, 62.2143, 70.1162, 84.2829, 112.019, 167.448"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.70705, 11.8532, 20.2609, 37.2913, 71.8809, 141.709, 281.255", \
            "7.68006, 11.8334, 20.237, 37.2697, 71.9205, 141.777, 281.023", \
            "7.83558, 11.9178, 20.3008, 37.3552, 71.9479, 141.655, 280.774", \
            "8.40675, 12.3538, 20.5763, 37.5381, 72.0423, 141.662, 280.957", \
            "9.01727, 12.8708, 20.9172, 37.7207, 72.1425, 141.751, 281.205", \
            "9.60943, 13.3948, 21.2843, 37.9167, 72.241, 141.834, 281.383", \
            "10.7222, 14.4097, 22.0439, 38.3524, 72.4547, 141.963, 281.579", \
            "11.7466, 15.3604, 22.7976, 38.8287, 72.7045, 142.073, 281.67", \
            "13.5752, 17.071, 24.2229, 39.8318, 73.3029, 142.335, 281.794", \
            "15.1751, 18.5717, 25.5255, 40.8424, 73.9901, 142.696, 281.974"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.13686, 10.6955, 17.6705, 31.8203, 60.65, 118.934, 235.934", \
            "7.08807, 10.6417, 17.6604, 31.8193, 60.6839, 118.991, 235.707", \
            "7.19989, 10.6508, 17.6805, 31.8544, 60.6487, 118.863, 235.538", \
            "7.8733, 11.1901, 18.0557, 32.0847, 60.7534, 118.894, 235.787", \
            "8.60725, 11.8681, 18.5678, 32.4148, 60.9606, 119.024, 236.019", \
            "9.28588, 12.5244, 19.0935, 32.7687, 61.1836, 119.153, 236.164", \
            "10.4869, 13.7149, 20.1018, 33.4802, 61.6282, 119.377, 236.303", \
            "11.5441, 14.7697, 21.0351, 34.1755, 62.0734, 119.588, 236.366", \
            "13.3962, 16.6005, 22.7051, 35.5044, 62.988, 120.061, 236.508", \
            "15.0208, 18.1803, 24.1738, 36.7534, 63.9312, 120.635, 236.771"\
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.75721, 7.41518, 8.91394, 10.3474, 13.1871, 16.0507, 21.826, 27.6015, 39.0772, 50.4953, 73.4335, 96.7527", \
            "7.23262, 8.93681, 10.4393, 11.8731, 14.7146, 17.5795, 23.3555, 29.1363, 40.6479, 52.1243, 75.1865, 98.5914", \
            "9.75841, 11.6624, 13.2825, 14.7919, 17.6987, 20.5663, 26.3001, 32.0465, 43.5461, 55.0575, 78.2081, 101.618", \
            "13.5968, 16.1148, 18.2201, 20.1032, 23.4861, 26.5927, 32.4672, 38.1789, 49.5041, 60.8569, 83.7536, 106.855", \
            "16.5167, 19.5912, 22.1927, 24.5028, 28.5402, 32.0894, 38.4502, 44.364, 55.7552, 67.0148, 89.6147, 112.36", \
            "18.9358, 22.4614, 25.4902, 28.1854, 32.8623, 36.8998, 43.9136, 50.2103, 61.9561, 73.3092, 95.8198, 118.344", \
            "22.9754, 27.191, 30.8996, 34.2158, 39.9787, 44.93, 53.3666, 60.6762, 73.6576, 85.6343, 108.574, 131.078", \
            "26.4772, 31.2226, 35.4606, 39.2582, 45.8894, 51.626, 61.4191, 69.8114, 84.3025, 97.2036, 121.082, 143.962", \
            "32.7862, 38.3698, 43.4296, 47.9748, 55.9783, 63.001, 75.1354, 85.5186, 103.021, 117.978, 144.32, 168.524", \
            "38.6128, 44.9104, 50.6327, 55.7875, 64.9213, 73.0051, 87.0831, 99.1571, 119.34, 136.255, 165.182, 190.971"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.33501, 6.98209, 8.51728, 9.99617, 12.932, 15.8945, 21.8735, 27.8553, 39.7366, 51.5464, 75.233, 99.2618", \
            "6.2109, 7.92854, 9.49436, 10.9908, 13.9389, 16.8991, 22.8691, 28.8534, 40.771, 52.6316, 76.4091, 100.495", \
            "7.55468, 9.42688, 11.1277, 12.7334, 15.8119, 18.8213, 24.7927, 30.7533, 42.6509, 54.522, 78.3207, 102.355", \
            "9.31383, 11.6652, 13.7607, 15.6772, 19.1729, 22.4183, 28.5878, 34.5907, 46.4472, 58.2507, 81.9041, 105.71", \
            "10.4568, 13.3392, 15.8357, 18.0651, 22.0219, 25.5882, 32.1525, 38.3583, 50.3472, 62.1338, 85.6262, 109.194", \
            "11.2491, 14.6211, 17.4858, 20.0087, 24.4229, 28.3346, 35.3762, 41.8763, 54.1565, 66.0403, 89.5151, 112.953", \
            "12.1992, 16.3846, 19.885, 22.9362, 28.213, 32.8146, 40.8889, 48.1056, 61.2642, 73.6179, 97.481, 120.981", \
            "12.678, 17.5, 21.5322, 25.0429, 31.0972, 36.3468, 45.4492, 53.4385, 67.6577, 80.681, 105.285, 129.137", \
            "13.0802, 18.8623, 23.7448, 28.0104, 35.3765, 41.7532, 52.7221, 62.1947, 78.5984, 93.1255, 119.621, 144.585", \
            "13.3045, 19.8029, 25.3335, 30.1876, 38.6021, 45.9016, 58.4447, 69.2177, 87.633, 103.631, 132.128, 158.394"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.00498, 10.2494, 13.4192, 16.6169, 23.0863, 29.5687, 42.4428, 55.2235, 80.7443, 106.375, 158.073, 210.232", \
            "7.76997, 10.8179, 13.7829, 16.8239, 23.1139, 29.534, 42.4464, 55.3464, 81.1263, 106.943, 158.762, 210.839", \
            "9.88461, 12.7562, 15.4434, 18.2184, 24.084, 30.2103, 42.7832, 55.5194, 81.1794, 106.981, 158.867, 211.062", \
            "13.7654, 16.9871, 19.6901, 22.3099, 27.6919, 33.3151, 45.0439, 57.1445, 81.9452, 107.244, 158.738, 210.917", \
            "16.9214, 20.6883, 23.7263, 26.4905, 31.8439, 37.2595, 48.4618, 60.0583, 84.0057, 108.621, 159.086, 210.47", \
            "19.6431, 23.905, 27.3446, 30.3676, 35.9435, 41.3714, 52.3684, 63.6682, 86.9802, 110.972, 160.269, 210.573", \
            "24.347, 29.3838, 33.5988, 37.2405, 43.6152, 49.4506, 60.6816, 71.864, 94.5397, 117.666, 164.982, 213.207", \
            "28.4654, 34.1033, 39.0137, 43.288, 50.6354, 57.116, 69.0424, 80.4928, 103.108, 125.782, 171.7, 218.279", \
            "35.821, 42.5048, 48.6325, 54.0667, 63.3471, 71.2595, 85.0088, 97.4433, 120.714, 143.131, 187.421, 231.812", \
            "42.6656, 50.361, 57.5466, 63.9748, 74.951, 84.1829, 99.7312, 113.234, 137.451, 159.993, 203.549, 246.698"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.24885, 9.46261, 12.6042, 15.7655, 22.1517, 28.5587, 41.3168, 54.0066, 79.353, 104.778, 155.941, 207.465", \
            "6.89359, 9.99331, 12.9647, 15.9949, 22.2321, 28.5855, 41.3687, 54.1492, 79.6887, 105.236, 156.418, 207.779", \
            "8.22597, 11.2947, 14.1262, 17.001, 22.9663, 29.119, 41.6679, 54.3415, 79.8019, 105.324, 156.503, 207.896", \
            "10.776, 14.0493, 16.9668, 19.8034, 25.5145, 31.3454, 43.31, 55.5329, 80.3971, 105.603, 156.638, 208.165", \
            "13.2612, 16.7006, 19.7894, 22.7142, 28.4108, 34.0984, 45.6859, 57.5494, 81.8351, 106.623, 157.121, 208.281", \
            "15.6617, 19.2331, 22.4799, 25.5127, 31.2877, 36.9481, 48.3625, 60.0107, 83.8683, 108.263, 158.071, 208.608", \
            "20.1729, 24.0065, 27.5383, 30.7984, 36.856, 42.6487, 54.0918, 65.6119, 89.0136, 112.829, 161.335, 210.51", \
            "24.3184, 28.4567, 32.2798, 35.7862, 42.211, 48.253, 59.9752, 71.5926, 94.8839, 118.356, 165.849, 213.842", \
            "31.8, 36.6663, 41.1261, 45.1638, 52.4124, 59.06, 71.5786, 83.6348, 107.156, 130.338, 176.532, 222.839", \
            "38.6346, 44.2983, 49.4145, 53.9879, 62.0639, 69.3217, 82.662, 95.2087, 119.136, 142.282, 187.797, 233.08"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.14619, 6.65113, 8.15851, 9.64642, 12.5919, 15.5215, 21.3521, 27.1362, 38.5836, 49.958, 72.8014, 95.9983", \
            "6.46045, 8.14368, 9.67815, 11.1606, 14.0874, 17.0041, 22.823, 28.6094, 40.1012, 51.5628, 74.6412, 98.08", \
            "8.61693, 10.7433, 12.4716, 14.0393, 17.0212, 19.9474, 25.7711, 31.5757, 43.1401, 54.6944, 77.9118, 101.338", \
            "10.3326, 12.8954, 14.9199, 16.6852, 19.8879, 22.9161, 28.8129, 34.6327, 46.1811, 57.6947, 80.7623, 103.926", \
            "11.7869, 14.7312, 17.0639, 19.0672, 22.5833, 25.7885, 31.8496, 37.7237, 49.2605, 60.7003, 83.5452, 106.419", \
            "14.212, 17.7828, 20.6738, 23.149, 27.3596, 31.0179, 37.5879, 43.7001, 55.3703, 66.7558, 89.2997, 111.758", \
            "16.2325, 20.3084, 23.6678, 26.5576, 31.4286, 35.5678, 42.7642, 49.243, 61.2726, 72.7858, 95.3188, 117.613", \
            "19.6116, 24.4987, 28.6075, 32.1704, 38.1745, 43.2202, 51.7557, 59.1606, 72.3454, 84.5043, 107.638, 130.116", \
            "22.5178, 28.0843, 32.8005, 36.9061, 43.8575, 49.7131, 59.5574, 67.9658, 82.5573, 95.6207, 119.795, 142.826", \
            "27.6555, 34.4151, 40.1416, 45.1395, 53.6786, 60.9411, 73.174, 83.5175, 100.994, 116.054, 142.765, 167.361", \
            "32.2855, 40.1187, 46.7206, 52.4871, 62.3988, 70.8877, 85.2335, 97.3225, 117.484, 134.492, 163.852, 190.223"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.19864, 6.72282, 8.24256, 9.74623, 12.7434, 15.7426, 21.7382, 27.7056, 39.5429, 51.3172, 74.9489, 98.8905", \
            "6.35133, 8.05419, 9.59974, 11.1019, 14.0955, 17.0973, 23.0977, 29.0636, 40.9099, 52.7292, 76.524, 100.657", \
            "8.07211, 10.2832, 12.0799, 13.7051, 16.7903, 19.8088, 25.7942, 31.7493, 43.6267, 55.5229, 79.4671, 103.612", \
            "9.30327, 11.9785, 14.1148, 15.9788, 19.3442, 22.4952, 28.5676, 34.5317, 46.3802, 58.2334, 82.0421, 105.944", \
            "10.2825, 13.3342, 15.7911, 17.9183, 21.6515, 25.0214, 31.303, 37.3387, 49.1796, 60.9504, 84.5175, 108.122", \
            "11.7923, 15.4432, 18.4396, 21.0492, 25.5393, 29.4349, 36.3425, 42.685, 54.7047, 66.4098, 89.6189, 112.77", \
            "12.9072, 17.051, 20.4902, 23.5056, 28.678, 33.102, 40.7387, 47.5252, 59.9788, 71.8263, 95.0038, 117.975", \
            "14.4378, 19.3996, 23.5723, 27.2481, 33.5612, 38.9356, 48.0412, 55.8804, 69.667, 82.256, 106.12, 129.327", \
            "15.4645, 21.1092, 25.9047, 30.1239, 37.3784, 43.5701, 54.0407, 62.9676, 78.3339, 91.9665, 117.058, 140.947", \
            "16.9423, 23.7172, 29.54, 34.6416, 43.4316, 50.987, 63.8393, 74.7808, 93.3038, 109.22, 137.317, 163.124", \
            "18.1977, 25.8843, 32.518, 38.3274, 48.3712, 57.0583, 71.9283, 84.6207, 105.998, 124.105, 155.317, 183.279"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.83356, 8.97902, 12.1984, 15.3894, 21.79, 28.2368, 41.1729, 54.0924, 79.8599, 105.589, 157.071, 208.631", \
            "6.61908, 9.50589, 12.561, 15.6358, 21.9045, 28.3044, 41.2518, 54.2166, 80.0505, 105.808, 157.341, 209.049", \
            "8.84319, 11.4775, 14.2307, 17.0456, 22.8991, 28.9925, 41.5429, 54.2806, 79.9194, 105.67, 157.46, 209.569", \
            "10.9006, 13.7157, 16.4212, 19.1022, 24.6063, 30.3551, 42.3588, 54.7162, 79.9105, 105.462, 157.176, 209.356", \
            "12.6916, 15.8669, 18.6937, 21.3705, 26.6966, 32.1947, 43.7267, 55.7141, 80.4093, 105.658, 157.034, 209.002", \
            "15.7354, 19.6938, 22.9587, 25.8468, 31.2097, 36.497, 47.4283, 58.8512, 82.6671, 107.262, 157.645, 208.778", \
            "18.322, 22.9534, 26.7086, 29.9231, 35.5988, 40.9331, 51.6512, 62.758, 85.9485, 109.97, 159.302, 209.436", \
            "22.7264, 28.3545, 33.008, 36.9242, 43.5103, 49.3152, 60.3072, 71.295, 93.8522, 117.058, 164.595, 212.846", \
            "26.6076, 32.9523, 38.3751, 42.953, 50.5361, 57.005, 68.7034, 79.9303, 102.346, 125.064, 171.26, 217.974", \
            "33.8296, 41.2842, 47.9865, 53.7185, 63.1736, 71.0196, 84.4214, 96.4637, 119.205, 141.476, 185.929, 230.45", \
            "40.8798, 49.3082, 57.0756, 63.7796, 74.8471, 83.9167, 98.9113, 111.809, 135.137, 157.299, 200.749, 243.846"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.31114, 9.40004, 12.5687, 15.7144, 22.048, 28.4483, 41.3041, 54.1314, 79.6719, 105.146, 156.122, 207.259", \
            "7.19206, 10.0265, 13.0023, 16.0019, 22.1586, 28.4842, 41.3207, 54.1729, 79.7502, 105.243, 156.313, 207.683", \
            "9.349, 12.107, 14.8573, 17.6199, 23.3495, 29.3369, 41.7173, 54.3014, 79.6391, 105.113, 156.465, 208.266", \
            "11.1542, 14.2011, 16.998, 19.6955, 25.1622, 30.8531, 42.7327, 54.9509, 79.8264, 105.054, 156.212, 207.958", \
            "12.6915, 16.1171, 19.096, 21.8576, 27.2617, 32.7806, 44.2757, 56.1575, 80.5215, 105.386, 156.046, 207.426", \
            "15.3909, 19.5152, 22.9544, 26.0052, 31.6272, 37.0793, 48.1442, 59.5342, 83.0223, 107.155, 156.61, 206.95", \
            "17.8173, 22.4943, 26.3645, 29.7369, 35.7323, 41.3095, 52.2844, 63.4337, 86.3633, 109.937, 158.315, 207.607", \
            "22.1649, 27.6394, 32.1994, 36.1266, 42.9044, 48.9547, 60.3373, 71.5292, 94.1011, 117.063, 163.912, 211.471", \
            "26.1025, 32.1652, 37.2826, 41.6776, 49.2039, 55.825, 67.9563, 79.5364, 102.298, 125.054, 170.959, 217.233", \
            "33.4659, 40.4996, 46.5851, 51.8102, 60.7303, 68.49, 82.2813, 94.8837, 118.532, 141.347, 186.257, 230.841", \
            "40.6603, 48.5763, 55.5256, 61.5013, 71.6792, 80.458, 95.7435, 109.308, 133.92, 156.999, 201.493, 245.081"\
          );
        }
      }
    }
  }
}
