/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_m40c) {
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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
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
      capacitance : 0.502601;
      rise_capacitance : 0.502601;
      fall_capacitance : 0.502599;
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
            "28.0944, 33.7703, 44.354, 64.809, 105.808, 187.787, 351.425", \
            "29.9736, 35.5696, 46.1044, 66.5852, 107.485, 188.938, 351.355", \
            "33.9688, 39.4561, 50.069, 70.6738, 111.511, 192.688, 355.141", \
            "41.9439, 47.2968, 57.9057, 78.6079, 119.353, 200.258, 362.679", \
            "56.8438, 62.3003, 72.9201, 93.5932, 134.187, 214.723, 376.366", \
            "82.1793, 87.975, 98.6908, 119.242, 159.784, 240.356, 401.57", \
            "100.921, 106.97, 117.744, 138.185, 178.736, 259.557, 421.012", \
            "121.85, 128.231, 139.033, 159.328, 199.91, 281.184, 443.372"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "32.003, 36.5738, 44.6109, 59.4153, 88.6423, 146.495, 261.989", \
            "34.0197, 38.4967, 46.4728, 61.336, 90.5145, 148.217, 263.639", \
            "38.1314, 42.5181, 50.529, 65.4614, 94.5213, 151.984, 267.582", \
            "46.3881, 50.6715, 58.6665, 73.5949, 102.576, 159.951, 275.606", \
            "62.6377, 66.9964, 75.0493, 90.0222, 118.997, 176.5, 292.103", \
            "92.2532, 96.9654, 105.163, 120.211, 149.19, 206.972, 322.508", \
            "114.598, 119.757, 128.16, 143.192, 172.183, 230.069, 345.543", \
            "139.585, 145.4, 154.099, 169.094, 198.06, 256.098, 371.757"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.9151, 27.0869, 47.3608, 88.3488, 171.414, 338.89, 672.477", \
            "17.0354, 26.9825, 47.1671, 88.222, 170.994, 337.378, 669.068", \
            "17.0979, 27.0017, 47.2252, 88.4099, 170.804, 336.471, 667.809", \
            "17.0656, 27.0655, 47.2151, 88.4462, 170.539, 335.703, 666.837", \
            "17.3267, 27.377, 47.3823, 88.4039, 170.284, 334.869, 664.908", \
            "19.1181, 28.8598, 48.495, 88.9304, 170.453, 334.592, 663.711", \
            "21.1011, 30.481, 49.7229, 89.7184, 170.955, 335.006, 664.181", \
            "23.5956, 32.5807, 51.3734, 90.9224, 171.867, 335.969, 665.722"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.988, 21.7829, 35.3948, 62.5855, 118.287, 231.264, 456.198", \
            "14.9959, 21.6633, 35.1923, 62.5584, 118.142, 230.492, 454.851", \
            "15.0222, 21.7375, 35.1794, 62.7388, 118.14, 229.911, 453.727", \
            "15.0305, 21.822, 35.1815, 62.7677, 117.955, 229.399, 452.933", \
            "15.1753, 21.8673, 35.236, 62.6559, 117.767, 229.221, 453.197", \
            "17.1987, 23.6292, 36.6749, 63.3931, 118.053, 229.117, 452.97", \
            "19.6644, 25.856, 38.4539, 64.6638, 118.895, 229.48, 452.831", \
            "22.7134, 28.6916, 40.8173, 66.5579, 120.37, 230.528, 453.438"\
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
      capacitance : 0.57181;
      rise_capacitance : 0.57181;
      fall_capacitance : 0.571356;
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "11.0957, 13.4392, 16.3855, 20.9053, 26.6854, 34.3946, 47.2702, 62.7188, 88.3213, 168.973, 331.765", \
            "13.0228, 15.3563, 18.3148, 22.8416, 28.5859, 36.1895, 48.838, 64.0236, 89.2811, 169.529, 332.077", \
            "17.0664, 19.3807, 22.3309, 26.8664, 32.6402, 40.2699, 52.9158, 68.0683, 93.3132, 173.939, 336.682", \
            "25.0069, 27.4625, 30.4912, 35.024, 40.7349, 48.3192, 61.0586, 76.4587, 102.104, 183.482, 346.849", \
            "32.4146, 35.2662, 38.5781, 43.2657, 48.9648, 56.4753, 69.1588, 84.5722, 110.238, 191.652, 355.7", \
            "39.1977, 42.5659, 46.3115, 51.3613, 57.2322, 64.7752, 77.373, 92.649, 118.122, 199.3, 363.813", \
            "49.7762, 54.0937, 58.7728, 64.8181, 71.4029, 79.3517, 92.0236, 107.094, 132.193, 212.795, 377.423", \
            "61.7246, 67.1791, 73.1059, 80.7007, 88.6511, 97.6425, 110.962, 126.134, 151.062, 231.059, 395.026", \
            "78.0373, 85.1098, 92.8433, 102.833, 113.166, 124.285, 139.335, 155.343, 180.811, 260.714, 423.327", \
            "96.2332, 105.27, 115.106, 127.836, 141.022, 154.915, 172.686, 190.465, 217.513, 298.677, 460.483"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "8.50645, 10.0972, 12.162, 15.345, 19.4202, 24.8829, 34.0584, 45.0839, 63.306, 120.588, 236.51", \
            "10.3976, 11.9837, 14.0764, 17.2918, 21.353, 26.7391, 35.7693, 46.6621, 64.7301, 121.761, 237.624", \
            "14.2602, 15.814, 17.8996, 21.1609, 25.3006, 30.7511, 39.7916, 50.6279, 68.6129, 125.758, 241.869", \
            "21.4272, 23.2421, 25.5116, 28.9184, 33.1444, 38.6166, 47.6257, 58.4655, 76.5727, 134.293, 250.572", \
            "27.7458, 30.0913, 32.8169, 36.6034, 41.0191, 46.5498, 55.5266, 66.314, 84.3885, 142.269, 258.676", \
            "33.3754, 36.2968, 39.5733, 43.892, 48.6537, 54.4047, 63.5063, 74.2655, 92.2203, 150.019, 266.513", \
            "42.0423, 45.8726, 50.1161, 55.5173, 61.1451, 67.6094, 77.3242, 88.2613, 106.088, 163.601, 279.943", \
            "51.76, 56.5581, 61.9351, 68.7692, 75.7242, 83.4526, 94.4713, 106.085, 124.139, 181.468, 297.261", \
            "64.9291, 71.0532, 77.9919, 86.9076, 95.9601, 105.887, 119.431, 132.694, 151.886, 209.737, 324.711", \
            "79.343, 87.133, 95.894, 107.183, 118.739, 131.38, 148.228, 164.01, 185.466, 245.3, 360.244"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.2726, 19.0159, 24.8938, 33.9004, 45.4454, 60.8708, 86.6975, 117.811, 169.655, 334.452, 666.536", \
            "13.7934, 18.5274, 24.4472, 33.5264, 45.1248, 60.5506, 86.2653, 117.132, 168.431, 331.759, 662.401", \
            "14.5008, 19.1099, 24.8752, 33.7524, 45.1662, 60.4261, 86.012, 116.894, 168.402, 332.659, 663.032", \
            "17.4955, 21.594, 26.7613, 34.9311, 45.7495, 60.5506, 85.8754, 116.835, 168.747, 334.362, 665.841", \
            "21.1916, 24.8991, 29.5632, 37.0348, 47.1636, 61.352, 86.1229, 116.764, 168.424, 333.708, 666.345", \
            "25.3013, 28.7903, 33.0964, 40.0201, 49.5558, 63.1239, 87.1422, 117.195, 168.201, 332.382, 665.592", \
            "32.64, 36.0508, 40.1046, 46.5832, 55.5375, 68.3207, 91.049, 119.776, 169.067, 330.231, 662.843", \
            "41.6135, 45.2912, 49.5405, 56.1197, 64.8501, 76.9916, 98.3633, 125.463, 172.497, 329.301, 659.419", \
            "54.3506, 58.8962, 63.9435, 71.1552, 79.8053, 91.1625, 110.966, 136.364, 180.998, 332.416, 657.82", \
            "68.829, 74.7715, 81.0008, 89.0363, 97.7106, 108.489, 127.218, 151.525, 194.604, 342.03, 662.428"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "9.61578, 12.7212, 16.6598, 22.7732, 30.6346, 41.1027, 58.5501, 79.5294, 114.482, 225.559, 449.321", \
            "9.49439, 12.5763, 16.5071, 22.6085, 30.4394, 40.851, 58.1999, 79.0564, 113.753, 224.068, 447.569", \
            "10.397, 13.31, 17.0482, 22.9197, 30.5648, 40.8307, 58.0796, 78.9352, 113.722, 224.443, 447.707", \
            "13.69, 16.2526, 19.5506, 24.8112, 31.8535, 41.5948, 58.4209, 79.1066, 113.868, 224.961, 448.435", \
            "17.4159, 19.8678, 22.9449, 27.7407, 34.1775, 43.3068, 59.4827, 79.6539, 113.817, 224.211, 448.833", \
            "21.1795, 23.6743, 26.7129, 31.3028, 37.354, 45.9601, 61.3962, 80.8911, 114.236, 223.433, 448.844", \
            "27.4795, 30.1898, 33.4176, 38.1379, 44.041, 52.1152, 66.4361, 84.7435, 116.572, 222.974, 447.779", \
            "35.0137, 38.0973, 41.7585, 47.0456, 53.2803, 61.2048, 74.6137, 91.727, 121.895, 224.467, 446.049", \
            "45.8338, 49.6579, 54.082, 60.3338, 67.3418, 75.5178, 88.2593, 104.275, 132.789, 230.589, 445.87", \
            "58.4604, 63.4073, 68.8231, 76.1111, 84.0024, 92.7341, 105.427, 120.919, 148.407, 242.456, 451.096"\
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
      capacitance : 0.453821;
      rise_capacitance : 0.453821;
      fall_capacitance : 0.437219;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.480063;
      rise_capacitance : 0.479988;
      fall_capacitance : 0.480063;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "12.4793, 14.2092, 16.4215, 19.8327, 24.1937, 30.9575, 39.6133, 69.9201, 96.1433, 130.018, 254.196", \
            "14.3337, 16.093, 18.3067, 21.6906, 26.0286, 32.7828, 41.4275, 71.8842, 98.4352, 132.663, 256.884", \
            "18.4285, 20.1889, 22.3837, 25.7275, 30.0174, 36.7122, 45.3121, 75.8907, 102.651, 136.986, 260.074", \
            "26.5167, 28.4312, 30.7537, 34.16, 38.3986, 44.9531, 53.4507, 84.0562, 110.869, 145.153, 266.895", \
            "34.154, 36.3227, 38.8401, 42.3831, 46.6522, 53.1711, 61.6275, 92.0833, 118.839, 153.155, 274.794", \
            "41.2599, 43.7463, 46.5297, 50.3281, 54.7689, 61.4011, 69.8897, 100.09, 126.716, 161.087, 283.199", \
            "52.4841, 55.6202, 59.0207, 63.5376, 68.6126, 75.7933, 84.5166, 114.335, 140.742, 175.221, 298.402", \
            "65.1398, 69.1656, 73.4898, 79.1839, 85.4243, 93.7571, 103.157, 133.17, 159.472, 194.059, 318.135", \
            "82.2268, 87.5601, 93.305, 100.888, 109.13, 119.696, 130.795, 162.777, 189.375, 224.122, 348.714", \
            "101.331, 108.134, 115.515, 125.313, 135.968, 149.461, 163.2, 199.433, 227.112, 262.338, 387.424"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "10.7649, 12.2761, 14.2265, 17.2629, 21.1777, 27.2755, 35.0855, 62.4821, 86.2669, 116.922, 227.942", \
            "12.5807, 14.0623, 15.9959, 19.0306, 22.9618, 29.0839, 36.9034, 64.3779, 88.3008, 119.081, 229.891", \
            "16.0257, 17.5003, 19.4283, 22.4543, 26.3789, 32.5022, 40.3393, 67.9572, 91.9931, 122.796, 232.805", \
            "22.2037, 23.8348, 25.9081, 29.0597, 33.0488, 39.1936, 47.0296, 74.6579, 98.7089, 129.485, 238.747", \
            "27.7291, 29.6197, 31.9376, 35.3423, 39.5179, 45.7867, 53.6499, 81.1655, 105.147, 135.883, 244.929", \
            "32.7601, 34.9513, 37.5461, 41.2468, 45.6679, 52.1446, 60.1146, 87.6348, 111.567, 142.284, 251.393", \
            "40.6527, 43.4137, 46.5264, 50.7956, 55.7362, 62.7367, 71.0836, 98.9905, 122.954, 153.728, 263.211", \
            "49.5429, 53.0627, 56.874, 61.9484, 67.6841, 75.5733, 84.6565, 113.564, 137.736, 168.674, 278.641", \
            "61.3324, 66.0185, 70.9509, 77.3872, 84.5146, 94.0189, 104.519, 135.576, 160.304, 191.597, 302.142", \
            "73.7537, 79.8483, 86.2174, 94.4559, 103.422, 115.077, 127.514, 161.803, 187.575, 219.516, 330.965"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "15.3674, 18.882, 23.3939, 30.3273, 39.1153, 52.638, 69.9399, 131.527, 185.636, 255.641, 507.542", \
            "15.2564, 18.7359, 23.161, 29.9511, 38.6272, 52.1149, 69.477, 131.56, 186.195, 256.668, 508.925", \
            "15.9143, 19.1372, 23.3225, 29.8908, 38.4092, 51.7606, 69.0505, 131.278, 186.069, 256.506, 507.948", \
            "18.1895, 20.9751, 24.8251, 31.087, 39.3336, 52.3754, 69.4317, 131.358, 185.822, 255.75, 506.951", \
            "21.559, 24.0903, 27.6287, 33.4463, 41.2097, 53.7187, 70.3668, 131.426, 185.244, 254.623, 506.464", \
            "25.3596, 27.8089, 31.1591, 36.6183, 43.93, 55.8886, 72.0418, 131.738, 184.614, 253.297, 505.731", \
            "32.1855, 34.7804, 38.0988, 43.2694, 50.0632, 61.2218, 76.4574, 133.294, 184.297, 251.592, 504.089", \
            "40.693, 43.7274, 47.3102, 52.5254, 59.0318, 69.4402, 83.636, 137.249, 186.173, 251.806, 502.738", \
            "53.0184, 56.8871, 61.1244, 66.8596, 73.4555, 83.3132, 96.5098, 147.005, 193.894, 257.701, 504.914", \
            "67.3111, 72.2998, 77.5385, 84.3054, 91.594, 101.684, 114.568, 163.435, 209.252, 271.882, 514.854"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "12.0446, 15.0145, 18.8171, 24.6685, 32.116, 43.6167, 58.3438, 110.729, 156.699, 215.957, 427.622", \
            "11.9907, 14.9306, 18.6575, 24.3893, 31.7549, 43.2446, 58.0139, 110.573, 156.674, 215.961, 427.257", \
            "12.399, 15.2159, 18.8297, 24.4587, 31.753, 43.1901, 57.9487, 110.664, 156.856, 216.11, 427.313", \
            "14.1602, 16.849, 20.3106, 25.718, 32.7481, 43.8794, 58.4613, 111.115, 157.1, 215.977, 427.349", \
            "16.3156, 19.0008, 22.3812, 27.5537, 34.2498, 44.9985, 59.3277, 111.446, 156.924, 215.32, 426.886", \
            "18.6234, 21.3809, 24.7852, 29.8631, 36.3327, 46.7448, 60.7564, 111.887, 156.694, 214.654, 426.65", \
            "22.7853, 25.7296, 29.3107, 34.4983, 40.8729, 50.9242, 64.3647, 113.394, 156.957, 214.197, 426.667", \
            "28.1323, 31.3181, 35.1797, 40.7025, 47.2624, 57.1908, 70.1205, 116.965, 159.158, 215.444, 427.029", \
            "36.2997, 39.837, 44.1, 50.1884, 57.2527, 67.4242, 80.1237, 125.254, 166.058, 221.036, 429.342", \
            "46.4264, 50.4169, 55.1544, 61.916, 69.68, 80.4882, 93.4834, 138.246, 178.309, 232.223, 436.247"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.4845, 13.296, 15.5638, 19.0356, 23.4608, 27.3552, 38.7948, 51.8508, 68.5197, 128.268, 250.918", \
            "13.26, 15.1148, 17.4191, 20.9047, 25.3348, 29.2512, 40.8544, 54.1514, 71.0574, 130.959, 252.654", \
            "17.0168, 18.8561, 21.1525, 24.6066, 28.9921, 32.8933, 44.5885, 58.0919, 75.242, 135.523, 256.67", \
            "24.8023, 26.7373, 29.0969, 32.6052, 37.0109, 40.8975, 52.4933, 65.9316, 83.136, 144.071, 266.087", \
            "31.3079, 33.5195, 36.1055, 39.8446, 44.4094, 48.3434, 59.828, 73.0661, 90.1504, 151.217, 273.785", \
            "38.9844, 41.6912, 44.7095, 48.8988, 53.798, 57.8734, 69.3588, 82.4208, 99.3555, 160.334, 283.142", \
            "49.5699, 53.1713, 56.9962, 62.0369, 67.6182, 72.0559, 83.9398, 97.0419, 113.907, 174.656, 297.321", \
            "61.399, 66.1962, 71.1154, 77.3302, 83.9241, 88.9874, 101.916, 115.524, 132.632, 193.374, 315.551", \
            "77.1367, 83.7259, 90.3238, 98.4023, 106.712, 112.93, 128.112, 143.096, 161.113, 222.653, 344.279", \
            "94.2913, 102.98, 111.629, 122.1, 132.723, 140.561, 159.068, 176.278, 195.939, 259.575, 381.564"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "10.4808, 12.0642, 14.0616, 17.1411, 21.0909, 24.5826, 34.8931, 46.72, 61.8707, 116.145, 226.762", \
            "12.1388, 13.7497, 15.7653, 18.8327, 22.7542, 26.24, 36.6331, 48.6041, 63.8871, 118.266, 228.396", \
            "15.4717, 17.1242, 19.1708, 22.2307, 26.1141, 29.583, 40.0484, 52.1837, 67.6466, 122.214, 231.527", \
            "21.9611, 23.84, 26.079, 29.3169, 33.2912, 36.7705, 47.1727, 59.2636, 74.7484, 129.637, 239.551", \
            "27.1413, 29.3478, 31.8906, 35.4691, 39.7004, 43.2841, 53.6858, 65.6473, 81.019, 135.855, 246.516", \
            "33.0437, 35.7594, 38.7929, 42.9369, 47.6366, 51.4566, 62.0563, 73.9868, 89.2941, 143.912, 254.981", \
            "40.9104, 44.4954, 48.3681, 53.4673, 59.0037, 63.3167, 74.65, 86.9228, 102.404, 156.762, 267.652", \
            "49.4169, 54.1343, 59.0833, 65.39, 72.0369, 77.0888, 89.8544, 103.062, 119.168, 173.653, 283.835", \
            "60.264, 66.6345, 73.1672, 81.2814, 89.6744, 95.9737, 111.444, 126.637, 144.243, 199.935, 309.296", \
            "71.3929, 79.615, 88.0018, 98.3444, 108.993, 116.951, 136.138, 154.168, 174.058, 232.563, 342.148"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "13.5335, 16.9829, 21.4439, 28.3653, 37.1977, 44.9826, 68.051, 94.6934, 128.913, 251.725, 500.231", \
            "13.5067, 16.9241, 21.345, 28.2107, 37.0068, 44.7938, 67.999, 94.8683, 129.27, 251.881, 499.796", \
            "14.1579, 17.3346, 21.5259, 28.1408, 36.7355, 44.4254, 67.6004, 94.6094, 129.189, 251.865, 498.224", \
            "16.7098, 19.3902, 23.0837, 29.1251, 37.2101, 44.6051, 67.3914, 94.2393, 128.736, 252.136, 499.59", \
            "19.7141, 22.2193, 25.6753, 31.3172, 38.9085, 45.9406, 68.0364, 94.4198, 128.569, 252.162, 500.808", \
            "24.1, 26.6322, 29.96, 35.1989, 42.1544, 48.6601, 69.6318, 95.2658, 128.899, 252.257, 501.8", \
            "31.1534, 34.056, 37.4378, 42.2939, 48.4592, 54.2574, 73.6322, 98.0995, 130.738, 252.333, 502.139", \
            "39.8652, 43.4938, 47.1736, 51.9157, 57.6166, 62.9526, 81.0691, 104.218, 135.296, 252.826, 500.941", \
            "52.18, 57.0158, 61.3495, 66.4849, 72.4105, 77.7947, 95.2834, 116.892, 145.692, 256.297, 499.1", \
            "65.9744, 72.2276, 77.5737, 83.7433, 90.6578, 96.616, 114.356, 134.877, 161.753, 266.054, 502.065"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.9466, 14.9102, 18.6514, 24.4846, 32.0099, 38.674, 58.3919, 81.0543, 110.114, 214.427, 425.678", \
            "11.9032, 14.8627, 18.5863, 24.374, 31.848, 38.4928, 58.289, 81.1265, 110.32, 214.528, 425.666", \
            "12.6423, 15.4261, 18.9384, 24.4534, 31.673, 38.1715, 57.8273, 80.7703, 110.183, 214.61, 423.89", \
            "15.5761, 18.0509, 21.1348, 26.0934, 32.7811, 38.9268, 57.9119, 80.4251, 109.622, 214.621, 424.635", \
            "18.6362, 21.0901, 24.0736, 28.8113, 35.1646, 41.0164, 59.2737, 81.1287, 109.748, 214.418, 425.505", \
            "22.6756, 25.297, 28.3647, 33.0398, 39.0991, 44.627, 62.0241, 83.1227, 111.028, 214.621, 426.154", \
            "28.767, 31.8463, 35.2111, 39.9715, 45.7783, 50.9593, 67.364, 87.5318, 114.416, 215.51, 426.48", \
            "36.1059, 39.8754, 43.6506, 48.621, 54.4246, 59.4952, 75.2922, 94.5395, 120.194, 217.591, 426.042", \
            "46.4367, 51.2605, 55.6804, 61.2069, 67.5733, 73.006, 88.8917, 107.231, 131.385, 223.558, 426.265", \
            "58.1472, 64.2101, 69.5787, 76.184, 83.7423, 89.9894, 106.804, 124.731, 147.764, 235.455, 431.814"\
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
      capacitance : 0.457193;
      rise_capacitance : 0.457193;
      fall_capacitance : 0.447464;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49063;
      rise_capacitance : 0.49063;
      fall_capacitance : 0.490242;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531719;
      rise_capacitance : 0.531719;
      fall_capacitance : 0.530731;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498055;
      rise_capacitance : 0.498055;
      fall_capacitance : 0.487636;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0295, 25.4182, 36.375, 57.8808, 100.819, 186.534, 358.606", \
            "21.8139, 27.3143, 38.4154, 60.0555, 103.102, 189.083, 360.892", \
            "25.5319, 31.0277, 42.0565, 63.6414, 106.754, 192.998, 364.839", \
            "32.7555, 38.1068, 48.9235, 70.2863, 113.413, 200.379, 373.49", \
            "46.1234, 51.8536, 63.0865, 84.5216, 127.453, 214.549, 387.721", \
            "56.761, 63.233, 75.2739, 97.2384, 140.216, 227.001, 399.179", \
            "69.2542, 76.8393, 90.0981, 113.014, 156.399, 243.029, 414.279", \
            "86.5684, 95.9341, 111.152, 135.787, 180.431, 267.723, 438.953", \
            "106.035, 117.583, 135.24, 162.313, 209.304, 298.669, 471.791"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2306, 16.7504, 23.7116, 37.3474, 64.721, 119.317, 228.836", \
            "14.9762, 18.4751, 25.4594, 39.1884, 66.5963, 121.288, 230.708", \
            "18.3085, 21.818, 28.8042, 42.5787, 70.0108, 124.864, 234.192", \
            "24.7794, 28.4308, 35.425, 49.027, 76.4762, 131.917, 241.825", \
            "36.3041, 40.6792, 48.3671, 62.233, 89.8696, 145.76, 255.485", \
            "45.1817, 50.3668, 58.9826, 73.6617, 101.805, 157.741, 266.689", \
            "55.4573, 61.6865, 71.5827, 87.6895, 116.878, 172.984, 281.234", \
            "69.3498, 77.2014, 89.1536, 107.809, 139.163, 196.158, 304.454", \
            "84.4371, 94.3491, 108.974, 131.033, 165.627, 224.737, 334.665"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.4071, 35.7902, 56.7496, 98.3417, 181.416, 347.354, 679.787", \
            "25.2985, 35.7701, 56.8066, 98.5806, 181.963, 348.236, 679.838", \
            "25.3068, 35.9204, 56.7704, 98.2384, 181.616, 348.466, 681.464", \
            "26.0635, 36.5537, 56.949, 97.9991, 181.339, 348.623, 683.954", \
            "29.9721, 39.8322, 59.0567, 99.0103, 181.236, 346.981, 682.874", \
            "34.5129, 43.9091, 62.3086, 101.153, 181.394, 344.524, 679.838", \
            "40.8619, 50.0674, 67.8852, 105.472, 182.975, 342.747, 676.9", \
            "50.8816, 60.488, 78.1767, 114.472, 188.728, 344.73, 677.151", \
            "63.0743, 73.8059, 92.0991, 127.796, 200.011, 353.688, 684.804"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4996, 24.0464, 37.3217, 63.4329, 115.665, 220.39, 430.259", \
            "17.4593, 23.9756, 37.2905, 63.557, 115.869, 220.564, 430.094", \
            "17.7828, 24.2217, 37.3438, 63.4508, 115.711, 220.619, 430.534", \
            "19.4959, 25.5291, 37.9627, 63.3336, 115.174, 220.473, 431.687", \
            "24.4051, 30.0862, 41.7964, 65.9965, 116.267, 220.267, 431.452", \
            "29.111, 34.8605, 46.4505, 69.9659, 118.633, 220.454, 430.027", \
            "35.2859, 41.3252, 53.0075, 75.8414, 122.676, 221.822, 428.922", \
            "44.8877, 51.4825, 63.4133, 85.5039, 130.406, 226.671, 430.615", \
            "56.7223, 64.0549, 76.361, 98.0445, 141.841, 236.364, 438.065"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "19.548, 25.1718, 36.0744, 45.4925, 57.5525, 76.2814, 100.383, 186.379, 360.325", \
            "21.3309, 26.792, 37.6547, 47.2108, 59.4906, 78.5041, 102.814, 188.81, 362.268", \
            "24.8396, 30.2593, 41.1698, 50.8044, 63.198, 82.3465, 106.721, 192.686, 366.515", \
            "31.6518, 37.1398, 48.1179, 57.6717, 69.9921, 89.0976, 113.44, 199.483, 374.012", \
            "37.5015, 43.1039, 54.1892, 63.7145, 75.9676, 94.9991, 119.302, 205.353, 379.665", \
            "44.6969, 50.6213, 61.9983, 71.5576, 83.7342, 102.641, 126.891, 212.959, 386.812", \
            "54.9813, 61.6895, 73.8419, 83.6344, 95.817, 114.614, 138.832, 224.913, 398.237", \
            "66.8322, 74.7778, 88.2459, 98.6151, 111.12, 130.079, 154.398, 240.541, 413.566", \
            "83.1317, 93.1638, 108.971, 120.612, 134.159, 154.024, 178.892, 265.456, 438.57", \
            "101.541, 114.297, 133.298, 146.838, 162.167, 183.836, 209.936, 297.822, 471.8"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "13.4368, 16.8878, 23.9385, 30.0328, 37.7738, 49.7065, 65.0022, 119.611, 230.64", \
            "15.0905, 18.4929, 25.5225, 31.6686, 39.4999, 51.5476, 66.9063, 121.34, 231.899", \
            "18.7676, 22.1363, 29.064, 35.2053, 43.0976, 55.2436, 70.6583, 125.086, 235.779", \
            "25.8368, 29.4232, 36.3168, 42.3731, 50.2358, 62.3976, 77.8354, 132.444, 243.543", \
            "31.6002, 35.5661, 42.7349, 48.8042, 56.6329, 68.7573, 84.1839, 138.89, 249.963", \
            "38.3564, 42.9831, 50.8885, 57.118, 64.9479, 77.0172, 92.4076, 147.097, 258.034", \
            "47.5747, 53.3314, 62.7673, 69.6262, 77.771, 89.9892, 105.409, 159.853, 270.58", \
            "57.8171, 65.0083, 76.4565, 84.5335, 93.622, 106.569, 122.303, 176.499, 287.013", \
            "71.4921, 80.8043, 95.139, 105.297, 116.386, 131.229, 148.051, 202.66, 313.025", \
            "86.4828, 98.282, 115.998, 128.648, 142.359, 160.016, 178.837, 235.465, 346.177"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "23.5422, 34.1904, 54.9391, 72.9268, 96.0905, 132.295, 179.06, 345.869, 681.135", \
            "23.5303, 33.9546, 54.5704, 72.633, 95.977, 132.47, 179.496, 346.371, 679.717", \
            "23.4927, 33.8136, 54.5218, 72.6796, 96.1269, 132.769, 179.985, 347.353, 680.074", \
            "24.2911, 34.4561, 55.1446, 73.1968, 96.4122, 132.679, 179.536, 346.569, 680.519", \
            "25.7016, 35.6702, 56.0973, 73.9526, 96.9258, 132.824, 179.259, 345.592, 680.211", \
            "28.1433, 37.8301, 57.6538, 75.16, 97.8313, 133.364, 179.415, 345.133, 679.986", \
            "32.7072, 42.0611, 60.8861, 77.769, 99.8586, 134.742, 180.298, 345.307, 679.428", \
            "39.1063, 48.4042, 66.4496, 82.5939, 103.785, 137.54, 182.197, 345.868, 678.263", \
            "49.1175, 58.8928, 76.7245, 92.1437, 112.265, 144.532, 187.786, 348.89, 678.349", \
            "61.1526, 71.8235, 90.2018, 105.477, 125.191, 156.762, 199.143, 357.778, 683.966"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "17.5961, 24.1331, 37.4125, 48.9432, 63.6629, 86.4905, 115.886, 220.954, 432.915", \
            "17.651, 24.0137, 37.1385, 48.7015, 63.5297, 86.5207, 116.029, 220.903, 431.823", \
            "18.0896, 24.1618, 37.0257, 48.5405, 63.3956, 86.4761, 116.079, 221.148, 432.469", \
            "20.5324, 26.0752, 38.2026, 49.2966, 63.7869, 86.5172, 115.845, 220.469, 432.239", \
            "23.5627, 28.8083, 40.272, 50.9288, 64.9658, 87.1509, 116.002, 219.997, 431.651", \
            "27.7987, 32.9909, 43.8021, 53.9546, 67.381, 88.7439, 116.849, 219.836, 431.237", \
            "34.3304, 39.9191, 50.3776, 59.9375, 72.4885, 92.592, 119.527, 220.476, 430.607", \
            "42.2656, 48.5521, 59.3463, 68.5343, 80.2949, 99.1265, 124.77, 222.882, 430.096", \
            "53.7191, 61.0037, 72.9276, 82.2033, 93.5631, 111.447, 135.845, 230.238, 432.076", \
            "67.2791, 75.7696, 89.3548, 99.3225, 111.075, 129.039, 152.979, 244.339, 440.133"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "19.1867, 21.7198, 24.9496, 29.8515, 35.9822, 45.3399, 57.3397, 73.4838, 100.705, 188.358, 363.109", \
            "20.7313, 23.2367, 26.4317, 31.312, 37.4786, 46.9554, 59.1112, 75.3905, 102.635, 189.285, 360.97", \
            "24.1262, 26.5826, 29.7792, 34.6929, 40.904, 50.4539, 62.7226, 79.1373, 106.463, 192.635, 363.647", \
            "31.3148, 33.6128, 36.6859, 41.5184, 47.7015, 57.3119, 69.7501, 86.3804, 113.889, 200.335, 372.75", \
            "37.5275, 39.8699, 42.9567, 47.8196, 54.0386, 63.7116, 76.2415, 92.9557, 120.517, 207.122, 379.503", \
            "44.9998, 47.6261, 50.9244, 55.9692, 62.2961, 72.0294, 84.5794, 101.279, 128.811, 215.504, 386.952", \
            "55.4645, 58.7653, 62.6347, 68.2008, 74.8901, 84.8583, 97.4511, 114.068, 141.494, 228.349, 398.521", \
            "67.3863, 71.6221, 76.374, 82.8876, 90.375, 101.029, 113.962, 130.657, 158.055, 245.282, 414.963", \
            "83.6681, 89.2275, 95.3001, 103.427, 112.474, 124.74, 138.849, 156.305, 184.226, 272.567, 442.989", \
            "101.792, 108.786, 116.307, 126.324, 137.374, 152.008, 168.23, 187.469, 217.027, 307.78, 480.208"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.7178, 13.331, 15.3511, 18.4051, 22.2588, 28.2312, 35.98, 46.4403, 63.98, 119.636, 230.22", \
            "13.4072, 15.019, 17.0254, 20.0884, 23.989, 30.0446, 37.8792, 48.3953, 65.9055, 120.969, 230.258", \
            "16.8855, 18.604, 20.6986, 23.8121, 27.7096, 33.7387, 41.5709, 52.1029, 69.5778, 124.227, 233.193", \
            "23.5589, 25.5291, 27.8321, 31.0915, 35.0282, 41.0467, 48.8622, 59.359, 76.7183, 131.371, 241.359", \
            "28.8704, 31.1186, 33.6669, 37.1913, 41.348, 47.5632, 55.488, 65.9915, 83.2424, 137.829, 247.96", \
            "34.8976, 37.5659, 40.5181, 44.5257, 49.1338, 55.78, 63.9608, 74.5532, 91.7506, 146.168, 255.747", \
            "42.9463, 46.3092, 49.9667, 54.8574, 60.3507, 67.9095, 76.7041, 87.647, 105.029, 159.376, 267.855", \
            "51.8561, 56.0538, 60.5903, 66.6192, 73.3023, 82.1982, 92.0838, 103.866, 121.909, 176.589, 284.364", \
            "63.8888, 69.2096, 74.9074, 82.4805, 90.8455, 101.826, 113.752, 127.412, 147.105, 203.05, 311.313", \
            "77.1969, 83.7494, 90.6823, 99.9334, 110.201, 123.716, 138.325, 154.652, 176.961, 235.762, 346.216"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "23.5405, 28.2324, 34.2567, 43.5195, 55.2585, 73.3458, 96.5969, 127.818, 180.397, 350.437, 689.003", \
            "23.357, 27.9731, 33.9097, 43.0878, 54.79, 72.89, 96.1656, 127.343, 179.601, 347.185, 680.168", \
            "23.5492, 28.0467, 33.8587, 42.9368, 54.6247, 72.8216, 96.2887, 127.697, 180.12, 346.817, 677.393", \
            "25.099, 29.1894, 34.5044, 43.0141, 54.2954, 72.305, 95.9019, 127.658, 180.563, 347.833, 680.299", \
            "27.4573, 31.3681, 36.3892, 44.4482, 55.2694, 72.8148, 96.1039, 127.691, 180.495, 347.557, 680.364", \
            "31.3524, 35.2559, 40.0995, 47.7245, 57.9558, 74.7118, 97.2624, 128.218, 180.436, 346.672, 678.495", \
            "38.1057, 42.2092, 47.0321, 54.3116, 63.8596, 79.4834, 100.781, 130.456, 181.245, 345.479, 675.717", \
            "46.7195, 51.206, 56.2273, 63.4734, 72.6658, 87.4669, 107.566, 135.691, 184.347, 345.179, 674.251", \
            "59.306, 64.4791, 69.9926, 77.6668, 87.0722, 101.615, 120.681, 146.992, 192.74, 348.358, 675.741", \
            "73.9173, 80.0513, 86.3743, 94.9736, 105.174, 120.138, 138.752, 163.771, 207.199, 358.123, 682.481"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "15.7579, 18.674, 22.4192, 28.2139, 35.6078, 47.0364, 61.7249, 81.4324, 114.59, 221.405, 432.606", \
            "15.7502, 18.5767, 22.2238, 27.9462, 35.3353, 46.8092, 61.5494, 81.2701, 114.312, 220.038, 428.728", \
            "16.2644, 18.9471, 22.505, 28.1627, 35.5025, 46.9234, 61.6249, 81.3125, 114.262, 219.317, 426.913", \
            "19.148, 21.3656, 24.4297, 29.5586, 36.4761, 47.5397, 62.0228, 81.5587, 114.34, 219.441, 429.494", \
            "22.4163, 24.4452, 27.212, 31.9412, 38.4645, 49.1033, 63.2316, 82.4348, 114.806, 219.39, 430.282", \
            "26.6978, 28.7623, 31.4211, 35.857, 41.9622, 52.0276, 65.5905, 84.2199, 115.873, 219.206, 429.203", \
            "33.0891, 35.477, 38.3068, 42.6585, 48.4074, 57.8078, 70.5708, 88.2826, 118.724, 219.779, 427.152", \
            "40.9429, 43.8257, 47.0421, 51.6302, 57.3733, 66.4461, 78.5288, 95.2498, 124.238, 222.414, 426.643", \
            "52.6568, 56.2042, 59.9531, 65.1174, 71.3228, 80.5345, 92.1414, 107.853, 135.148, 229.7, 430.067", \
            "66.5632, 70.8211, 75.1415, 81.0502, 87.9925, 97.7466, 109.331, 124.522, 150.709, 242.445, 438.976"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0648, 22.3892, 25.4826, 30.3281, 36.5241, 46.0623, 58.2262, 101.326, 187.583, 360.382", \
            "21.6753, 23.9702, 27.0288, 31.8518, 38.0781, 47.7098, 59.9814, 103.212, 189.387, 361.643", \
            "25.1575, 27.451, 30.5576, 35.4482, 41.7008, 51.3166, 63.5401, 106.546, 192.531, 365.453", \
            "32.321, 34.6049, 37.7467, 42.6705, 48.9132, 58.495, 70.715, 113.748, 199.491, 372.513", \
            "38.6883, 41.0703, 44.2829, 49.2199, 55.3956, 64.8681, 77.0359, 120.175, 206.086, 379.211", \
            "46.5827, 49.2467, 52.651, 57.683, 63.8284, 73.2142, 85.3353, 128.538, 214.743, 387.898", \
            "57.7891, 61.0511, 64.9469, 70.3871, 76.7726, 86.3494, 98.6174, 141.902, 228.08, 400.616", \
            "70.4511, 74.4975, 79.1507, 85.4371, 92.5695, 102.917, 115.767, 159.322, 244.784, 416.382", \
            "87.4022, 92.5518, 98.393, 106.237, 114.979, 127.153, 141.483, 186.362, 271.061, 442.448", \
            "106.125, 112.545, 119.827, 129.656, 140.571, 155.365, 172.006, 220.228, 306.15, 479.209"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8718, 13.3383, 15.2833, 18.345, 22.2955, 28.4418, 36.3478, 64.3546, 119.486, 229.224", \
            "13.5747, 15.0617, 17.0331, 20.1119, 24.0572, 30.1746, 38.0348, 65.8698, 120.754, 230.39", \
            "16.7767, 18.2715, 20.259, 23.3586, 27.3099, 33.4211, 41.2587, 68.9115, 123.639, 234.017", \
            "22.9026, 24.5573, 26.6207, 29.7432, 33.7057, 39.8385, 47.675, 75.1762, 129.832, 240.609", \
            "27.774, 29.6669, 31.9169, 35.2061, 39.3004, 45.5513, 53.4443, 80.9138, 135.527, 246.06", \
            "33.4935, 35.7298, 38.2853, 41.9004, 46.2779, 52.7921, 60.8445, 88.4051, 142.964, 252.852", \
            "41.5002, 44.2871, 47.3521, 51.5515, 56.4803, 63.5658, 72.0447, 100.106, 154.671, 263.504", \
            "50.5478, 54.0205, 57.7502, 62.7604, 68.4929, 76.4864, 85.7445, 114.969, 169.814, 277.885", \
            "62.4734, 66.9557, 71.7477, 78.102, 85.1793, 94.7626, 105.502, 137.233, 193.184, 301.545", \
            "75.2508, 80.9446, 87.0733, 95.1286, 103.938, 115.615, 128.369, 163.862, 222.288, 332.739"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3955, 29.8732, 35.8079, 45.0855, 56.9364, 75.2063, 98.5634, 181.656, 349.026, 683.793", \
            "25.4053, 29.7627, 35.5853, 44.7853, 56.6391, 74.9854, 98.448, 181.733, 348.965, 682.096", \
            "25.3329, 29.7449, 35.6491, 44.921, 56.7832, 75.0583, 98.3798, 181.291, 348.589, 681.507", \
            "26.4541, 30.6548, 36.431, 45.5583, 57.2416, 75.2899, 98.4354, 181.213, 348.263, 679.538", \
            "28.9414, 32.8327, 38.2449, 46.8895, 58.081, 75.5893, 98.3268, 180.848, 348.369, 679.952", \
            "32.9588, 36.5708, 41.534, 49.5207, 60.0139, 76.7211, 98.7778, 180.433, 348.666, 682.439", \
            "39.6058, 43.1207, 47.7478, 55.0854, 64.7875, 80.4992, 101.59, 181.216, 348.964, 685.673", \
            "48.0895, 51.904, 56.5863, 63.6835, 72.9183, 87.886, 108.064, 184.752, 349.381, 686.603", \
            "60.4953, 65.1772, 70.4645, 77.9107, 87.1184, 101.623, 120.84, 193.389, 351.927, 685.952", \
            "74.8075, 80.7303, 87.0411, 95.3278, 104.912, 119.283, 137.771, 206.716, 359.324, 687.796"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8092, 18.5277, 22.2054, 28.0446, 35.5628, 47.1699, 61.9985, 114.703, 220.298, 430.108", \
            "15.8186, 18.5108, 22.1508, 27.9394, 35.418, 46.9952, 61.7956, 114.359, 219.757, 429.343", \
            "16.1129, 18.7457, 22.3331, 28.0622, 35.4804, 46.9842, 61.695, 113.896, 218.903, 428.588", \
            "17.7878, 20.2493, 23.6655, 29.1704, 36.3523, 47.6051, 62.1345, 114.019, 218.672, 428.139", \
            "19.9347, 22.3202, 25.6147, 30.8858, 37.754, 48.6102, 62.8139, 114.289, 218.829, 428.308", \
            "22.9906, 25.3927, 28.6215, 33.6624, 40.1602, 50.5094, 64.2517, 114.934, 219.115, 428.624", \
            "27.7878, 30.3325, 33.6295, 38.5493, 44.7173, 54.5441, 67.7373, 116.995, 219.815, 428.751", \
            "33.8671, 36.6216, 40.1084, 45.1295, 51.2487, 60.8599, 73.6715, 121.207, 221.5, 428.84", \
            "43.2994, 46.3333, 50.068, 55.3879, 61.8041, 71.5948, 84.2101, 129.802, 226.526, 431.05", \
            "55.1441, 58.5141, 62.5141, 68.2293, 75.1073, 85.306, 97.9706, 142.406, 236.48, 438.195"\
          );
        }
      }
    }
  }
}
