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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.8729, 22.7132, 29.6126, 43.0471, 69.4261, 121.299, 225.623", \
            "20.3976, 24.1904, 31.0472, 44.4599, 70.7066, 122.252, 225.917", \
            "23.5292, 27.2707, 34.227, 47.7443, 74.0339, 125.68, 229.362", \
            "29.3639, 33.0917, 40.0199, 53.4297, 79.8268, 131.874, 235.909", \
            "34.2022, 38.0379, 44.9243, 58.173, 84.5921, 136.817, 240.981", \
            "38.245, 42.2023, 49.109, 62.2743, 88.6707, 140.919, 245.08", \
            "44.0684, 48.1994, 55.2346, 68.3984, 94.7102, 146.851, 250.932", \
            "50.1193, 54.4109, 61.6661, 74.9299, 101.118, 153.08, 257.097", \
            "57.6767, 62.1425, 69.7008, 83.1271, 109.177, 160.979, 265.058", \
            "65.4241, 70.0412, 77.8568, 91.4314, 117.43, 169.251, 273.609"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.5453, 23.8688, 29.5563, 40.0294, 60.2498, 100.022, 179.807", \
            "22.1441, 25.4394, 31.1208, 41.5829, 61.6904, 101.25, 180.928", \
            "25.54, 28.7884, 34.5374, 45.0664, 65.1855, 104.708, 184.435", \
            "32.2336, 35.5778, 41.3127, 51.6967, 71.8951, 111.646, 191.476", \
            "38.3687, 41.8857, 47.5611, 57.7807, 78.0419, 117.983, 197.832", \
            "43.7749, 47.4493, 53.1422, 63.3111, 83.6263, 123.66, 203.458", \
            "51.81, 55.6824, 61.6055, 71.9058, 92.2717, 132.294, 211.911", \
            "60.4482, 64.4985, 70.8483, 81.4563, 101.805, 141.683, 221.089", \
            "71.849, 76.1075, 83.0322, 94.0447, 114.303, 153.994, 233.31", \
            "84.5716, 89.0057, 96.3781, 107.679, 127.857, 167.519, 247.078"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8623, 18.6876, 32.6094, 60.9203, 117.733, 230.906, 458.439", \
            "11.8878, 18.6629, 32.5359, 60.8001, 117.482, 230.301, 456.882", \
            "11.8705, 18.684, 32.5649, 60.7126, 117.361, 230.542, 457.089", \
            "12.1907, 18.9645, 32.7421, 60.7103, 117.304, 230.907, 457.726", \
            "12.9039, 19.4886, 33.0756, 60.9157, 117.335, 230.949, 457.853", \
            "13.6717, 20.0873, 33.4762, 61.1927, 117.394, 230.908, 457.843", \
            "14.9501, 21.1483, 34.2128, 61.7077, 117.532, 230.847, 457.841", \
            "16.4653, 22.4571, 35.1492, 62.356, 117.769, 230.881, 457.955", \
            "18.573, 24.3395, 36.5627, 63.3427, 118.285, 231.165, 458.313", \
            "20.934, 26.5166, 38.3243, 64.6419, 119.178, 231.827, 459.004"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6375, 15.629, 25.514, 45.6164, 86.2609, 167.765, 331.924", \
            "10.6344, 15.5263, 25.3864, 45.4822, 86.0247, 167.249, 330.883", \
            "10.6585, 15.5883, 25.4599, 45.5065, 85.9925, 167.448, 331.231", \
            "10.8448, 15.8065, 25.6126, 45.5528, 86.005, 167.707, 331.581", \
            "11.5735, 16.3359, 25.9689, 45.7945, 86.1354, 167.835, 331.651", \
            "12.4455, 17.0745, 26.5192, 46.162, 86.3004, 167.915, 331.724", \
            "13.9716, 18.5088, 27.6725, 46.9293, 86.6151, 168.012, 331.873", \
            "15.795, 20.2616, 29.1692, 47.9598, 87.0785, 168.17, 332.024", \
            "18.2638, 22.625, 31.2852, 49.5205, 87.9746, 168.613, 332.245", \
            "20.949, 25.1998, 33.6779, 51.4757, 89.4091, 169.543, 332.747"\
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.45237, 9.08951, 10.7668, 13.7024, 17.4408, 23.1939, 30.5225, 41.8353, 56.323, 75.6411, 107.946, 212.396", \
            "9.08487, 10.7591, 12.4342, 15.3381, 19.0498, 24.7959, 32.1366, 43.5353, 58.2206, 77.7604, 110.122, 213.373", \
            "12.3321, 14.2343, 15.9818, 18.8305, 22.4403, 28.1762, 35.6402, 47.223, 62.036, 81.658, 114.057, 216.946", \
            "17.7827, 20.2943, 22.4699, 25.7211, 29.4601, 35.1098, 42.4675, 54.0226, 68.8132, 88.4368, 121.066, 225.211", \
            "21.5565, 24.5624, 27.2089, 31.1354, 35.3745, 41.2575, 48.6043, 60.0621, 74.7344, 94.2521, 126.882, 231.566", \
            "25.6353, 29.2158, 32.4405, 37.2821, 42.3756, 48.9459, 56.5903, 68.0885, 82.6338, 101.972, 134.435, 239.193", \
            "30.9953, 35.3495, 39.3288, 45.3988, 51.8201, 59.7904, 68.3548, 80.4204, 95.125, 114.377, 146.571, 250.992", \
            "36.8697, 42.0607, 46.8076, 54.1094, 61.9618, 71.7513, 81.928, 95.3891, 110.885, 130.467, 162.605, 266.672", \
            "44.728, 50.9932, 56.6743, 65.472, 75.1285, 87.454, 100.229, 116.355, 133.79, 154.657, 187.529, 291.624", \
            "53.4435, 60.8697, 67.531, 77.8911, 89.4195, 104.423, 120.107, 139.625, 159.991, 183.22, 217.983, 323.186"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.12247, 7.31029, 8.56796, 10.7899, 13.6247, 18.003, 23.612, 32.2964, 43.4124, 58.2169, 82.9773, 163.001", \
            "7.69162, 8.91681, 10.1632, 12.3486, 15.1605, 19.5322, 25.1377, 33.8624, 45.1099, 60.081, 84.9044, 164.161", \
            "10.483, 12.0169, 13.3835, 15.5904, 18.3728, 22.7565, 28.415, 37.173, 48.4167, 63.3974, 88.2408, 167.276", \
            "14.3589, 16.6333, 18.5803, 21.4371, 24.608, 29.1366, 34.7506, 43.3877, 54.5, 69.4576, 94.5535, 174.583", \
            "16.8308, 19.6041, 22.0417, 25.6329, 29.4483, 34.5238, 40.4444, 49.1736, 60.1977, 75.0384, 100.077, 180.35", \
            "19.4047, 22.7007, 25.6675, 30.1063, 34.7865, 40.803, 47.4665, 56.6916, 67.8211, 82.5276, 107.291, 187.454", \
            "22.6198, 26.594, 30.2178, 35.7177, 41.5802, 49.0436, 57.0228, 67.5096, 79.386, 94.2764, 118.711, 198.382", \
            "25.8861, 30.6061, 34.911, 41.4881, 48.5884, 57.6602, 67.2601, 79.6291, 93.0487, 108.889, 133.529, 212.64", \
            "29.7722, 35.4726, 40.636, 48.5626, 57.2252, 68.4052, 80.2649, 95.489, 111.657, 129.847, 156.158, 235.635", \
            "33.3677, 40.0945, 46.1566, 55.5082, 65.8213, 79.2861, 93.6894, 112.227, 131.807, 153.348, 182.939, 265.021"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "9.74371, 13.2947, 16.8526, 23.0716, 31.0521, 43.4198, 59.2559, 83.8211, 115.361, 157.401, 227.636, 454.183", \
            "10.0516, 13.4693, 16.9346, 23.0647, 31.0208, 43.4149, 59.2806, 83.874, 115.484, 157.646, 227.929, 453.203", \
            "11.774, 14.7305, 17.8621, 23.6047, 31.2684, 43.412, 59.099, 83.5552, 115.131, 157.394, 227.91, 452.849", \
            "16.5452, 19.0464, 21.6959, 26.7243, 33.6936, 45.061, 60.066, 83.9084, 115.127, 157.287, 228.045, 454.462", \
            "20.47, 23.0422, 25.616, 30.3646, 36.9171, 47.7007, 62.0754, 85.1854, 115.831, 157.585, 228.026, 454.454", \
            "24.9462, 27.9647, 30.7895, 35.6231, 41.9477, 52.1543, 65.76, 87.8594, 117.608, 158.611, 228.247, 453.421", \
            "31.0585, 35.018, 38.5578, 44.0963, 50.6203, 60.3898, 73.0487, 93.7026, 121.958, 161.511, 229.547, 452.32", \
            "37.8639, 42.9571, 47.4652, 54.1937, 61.4917, 71.4992, 83.7245, 103.204, 129.783, 167.39, 233.182, 452.92", \
            "46.9633, 53.3537, 59.0245, 67.3567, 76.1033, 87.5096, 100.579, 119.925, 145.001, 180.217, 242.709, 456.585", \
            "57.1984, 64.6431, 71.2961, 81.1341, 91.5907, 105.277, 120.465, 141.22, 166.035, 199.656, 259.033, 464.908"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.98634, 9.43725, 11.9578, 16.4205, 22.1851, 31.1498, 42.6221, 60.3327, 82.973, 113.125, 163.565, 326.382", \
            "7.54643, 9.87527, 12.2747, 16.5877, 22.2509, 31.1334, 42.5452, 60.258, 83.031, 113.411, 164.052, 326.321", \
            "9.48296, 11.5791, 13.7233, 17.6462, 22.9533, 31.5009, 42.6579, 60.1476, 82.8065, 113.179, 163.845, 325.682", \
            "13.9802, 16.0578, 18.0369, 21.5511, 26.3018, 34.1033, 44.5392, 61.2998, 83.4208, 113.417, 163.861, 326.142", \
            "17.4294, 19.726, 21.8334, 25.4262, 30.0881, 37.4889, 47.288, 63.2692, 84.7739, 114.27, 164.21, 326.16", \
            "21.3293, 24.0172, 26.4565, 30.4779, 35.4051, 42.64, 51.7577, 66.7544, 87.4112, 116.145, 165.165, 325.632", \
            "26.7426, 30.0681, 33.0798, 37.9021, 43.4872, 50.9726, 59.6418, 73.6378, 93.1153, 120.561, 167.943, 325.357", \
            "32.9671, 37.0186, 40.6653, 46.3516, 52.745, 61.0603, 70.1973, 83.9691, 102.411, 128.314, 173.68, 327.405", \
            "41.6358, 46.5721, 50.9799, 57.732, 65.2791, 75.2326, 85.9795, 100.656, 118.576, 142.937, 185.878, 334.203", \
            "51.751, 57.5043, 62.6425, 70.4808, 79.2659, 91.0609, 103.798, 120.286, 138.859, 162.763, 204, 346.403"\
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.55645, 11.0603, 13.6048, 16.1235, 19.879, 26.1019, 34.7285, 45.6848, 60.1498, 84.1786, 162.713", \
            "10.166, 12.5431, 15.0408, 17.5435, 21.2931, 27.5233, 36.1762, 47.1872, 61.7349, 85.8218, 163.814", \
            "13.5072, 15.8973, 18.4152, 20.9231, 24.6589, 30.8498, 39.4524, 50.4488, 65.0509, 89.2484, 167.17", \
            "19.3563, 22.5147, 25.4186, 28.0969, 31.8952, 38.0118, 46.4792, 57.3961, 71.9849, 96.2006, 174.472", \
            "24.2057, 28.287, 31.7228, 34.722, 38.7878, 45.0518, 53.5405, 64.4799, 79.0928, 103.278, 181.559", \
            "28.3553, 33.2238, 37.2182, 40.6517, 45.2005, 51.879, 60.5759, 71.6263, 86.2784, 110.425, 188.523", \
            "35.4082, 41.4725, 46.5051, 50.8837, 56.6598, 64.639, 74.2541, 85.8379, 100.656, 124.702, 202.107", \
            "41.4659, 48.4058, 54.3525, 59.5767, 66.4957, 75.9531, 86.9456, 99.4876, 114.789, 138.987, 215.776", \
            "51.9456, 60.095, 67.5711, 74.1898, 82.9173, 95.0713, 109.185, 124.439, 141.759, 167.344, 244.041", \
            "61.2547, 70.3372, 79.0482, 86.8061, 97.0273, 111.509, 128.567, 146.801, 166.776, 194.616, 272.643"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.3985, 9.68581, 11.9897, 14.2897, 17.7244, 23.4245, 31.3722, 41.5228, 54.9536, 77.2328, 149.57", \
            "8.62201, 10.9372, 13.1902, 15.4389, 18.82, 24.476, 32.4067, 42.5777, 56.0689, 78.4205, 150.379", \
            "10.5601, 13.0901, 15.4352, 17.7132, 21.0957, 26.7254, 34.6032, 44.7265, 58.2232, 80.6739, 152.772", \
            "13.469, 16.7119, 19.5065, 22.0568, 25.687, 31.5341, 39.5037, 49.5781, 62.9303, 85.1958, 157.495", \
            "15.7149, 19.6352, 22.9054, 25.8138, 29.8252, 36.04, 44.2555, 54.4379, 67.7624, 89.8841, 162.124", \
            "17.4665, 21.9614, 25.6703, 28.9445, 33.3886, 40.0661, 48.6493, 59.0852, 72.5501, 94.7301, 166.921", \
            "20.0121, 25.493, 30.0228, 33.9871, 39.3, 47.007, 56.5381, 67.7327, 81.7274, 104.256, 176.267", \
            "21.7864, 28.1028, 33.4444, 38.0508, 44.145, 52.8851, 63.4942, 75.6121, 90.3218, 113.413, 185.444", \
            "24.0111, 31.624, 38.4609, 44.2678, 51.7605, 62.4294, 75.2089, 89.3535, 105.896, 130.75, 204.071", \
            "25.1148, 33.7218, 41.7295, 48.5652, 57.3353, 69.7804, 84.5889, 100.774, 119.341, 146.375, 222.279"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.974, 16.2123, 21.6223, 27.038, 35.1259, 48.5138, 67.1091, 90.8532, 122.371, 174.875, 344.293", \
            "10.8893, 16.0357, 21.296, 26.5923, 34.5575, 47.8338, 66.3863, 90.1992, 121.916, 174.757, 344.687", \
            "12.2116, 17.2069, 22.2315, 27.3255, 35.0557, 48.0168, 66.2207, 89.7469, 121.283, 173.998, 343.707", \
            "16.5222, 21.2136, 25.705, 30.3011, 37.4791, 49.9128, 67.7369, 90.9496, 122.133, 174.305, 343.357", \
            "20.9626, 25.7265, 30.0296, 34.3184, 41.0453, 52.9379, 70.2233, 92.8714, 123.458, 174.95, 343.357", \
            "24.9731, 30.1318, 34.5733, 38.8013, 45.2826, 56.6681, 73.2555, 95.1112, 124.887, 175.586, 343.26", \
            "31.8762, 38.2099, 43.3337, 47.8688, 54.4024, 65.2692, 80.7188, 101.058, 129.173, 178.17, 343.371", \
            "37.7877, 45.3211, 51.337, 56.4728, 63.5388, 74.5991, 89.5334, 108.807, 135.617, 183.09, 344.842", \
            "47.9639, 57.2251, 64.9391, 71.4649, 80.1039, 92.6404, 107.947, 126.472, 151.933, 197.315, 352.034", \
            "57.0669, 67.3294, 76.2996, 83.9711, 94.0521, 108.301, 124.832, 143.848, 169.211, 213.66, 363.104"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.72422, 13.2509, 17.9953, 22.75, 29.8444, 41.5745, 57.8641, 78.6853, 106.36, 152.47, 300.724", \
            "8.82752, 13.2023, 17.8051, 22.4481, 29.4264, 41.0561, 57.3084, 78.1772, 106.001, 152.393, 301.125", \
            "9.99862, 14.1751, 18.5947, 23.0977, 29.9084, 41.2974, 57.2734, 77.9068, 105.576, 151.866, 300.404", \
            "12.954, 17.1486, 21.291, 25.4757, 31.897, 42.8552, 58.4446, 78.7363, 106.068, 151.89, 299.671", \
            "15.8313, 20.3783, 24.5158, 28.5457, 34.7061, 45.2859, 60.4074, 80.2194, 107.112, 152.485, 299.814", \
            "18.5947, 23.479, 27.7647, 31.8425, 37.978, 48.3106, 62.9238, 82.1504, 108.487, 153.337, 300.161", \
            "23.9598, 29.3469, 33.9794, 38.3675, 44.8231, 55.0823, 69.0286, 87.3013, 112.568, 156.238, 301.224", \
            "29.0992, 34.9745, 39.9575, 44.6453, 51.4623, 61.9807, 75.8358, 93.6713, 118.22, 160.833, 303.227", \
            "38.6291, 45.4102, 51.1189, 56.3394, 63.773, 75.0964, 89.6293, 107.661, 131.762, 172.962, 310.006", \
            "47.4587, 54.9184, 61.2878, 67.0124, 75.0481, 87.2564, 102.748, 121.474, 145.801, 186.399, 319.388"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "7.73764, 10.3377, 12.5611, 15.3654, 19.6912, 25.2359, 32.5977, 44.7783, 61.7144, 83.4353, 161.499", \
            "9.17469, 11.9111, 14.1909, 17.0226, 21.3428, 26.8596, 34.1987, 46.3885, 63.3904, 85.2099, 163.28", \
            "12.319, 15.2651, 17.6278, 20.508, 24.8456, 30.3573, 37.6895, 49.8837, 66.8983, 88.7042, 166.56", \
            "17.8026, 21.609, 24.2743, 27.3289, 31.6973, 37.1319, 44.4288, 56.6931, 73.831, 95.7762, 173.917", \
            "22.136, 26.8814, 30.1019, 33.6722, 38.4471, 44.0336, 51.393, 63.7137, 80.8756, 102.876, 181.244", \
            "25.732, 31.2978, 35.1283, 39.3466, 44.7979, 50.8138, 58.4142, 70.8454, 87.9974, 109.972, 188.323", \
            "31.1002, 37.8577, 42.6367, 47.8958, 54.6219, 61.7217, 70.1087, 83.0658, 100.465, 122.492, 200.498", \
            "37.1137, 45.049, 50.8205, 57.1563, 65.3266, 73.9079, 83.616, 97.855, 116.239, 138.702, 216.308", \
            "45.3241, 54.616, 61.6382, 69.3702, 79.4741, 90.1802, 102.073, 118.984, 139.793, 163.478, 241.373", \
            "54.5893, 65.2769, 73.6364, 82.9366, 95.2317, 108.388, 122.991, 143.496, 167.683, 193.441, 273.587"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "7.14876, 9.44745, 11.4345, 13.973, 17.9352, 23.0462, 29.8395, 41.0713, 56.6865, 76.7304, 148.769", \
            "8.41492, 10.8189, 12.8237, 15.3609, 19.2944, 24.3644, 31.1264, 42.3557, 58.0213, 78.1345, 150.074", \
            "10.8755, 13.651, 15.7747, 18.3621, 22.2865, 27.3315, 34.0814, 45.3134, 60.9895, 81.0951, 152.883", \
            "14.3501, 18.1537, 20.8703, 23.8786, 28.0354, 33.1641, 39.9765, 51.2353, 66.8849, 87.0159, 159.095", \
            "16.7874, 21.4141, 24.77, 28.461, 33.2953, 38.8542, 45.9186, 57.2611, 72.8367, 92.9189, 165.032", \
            "18.6441, 23.991, 27.8929, 32.2301, 37.8652, 44.0709, 51.5916, 63.2192, 78.8387, 98.8603, 170.74", \
            "21.0639, 27.5405, 32.2615, 37.5259, 44.4169, 51.8616, 60.4825, 73.1017, 89.2578, 109.38, 180.625", \
            "23.3282, 30.99, 36.628, 42.8683, 51.0823, 59.968, 70.0772, 84.4127, 101.967, 122.816, 193.615", \
            "25.788, 34.793, 41.6398, 49.1821, 59.1165, 69.8794, 82.0794, 99.2977, 119.851, 142.837, 214.64", \
            "27.88, 38.0816, 46.1337, 55.0667, 66.8721, 79.7012, 94.3071, 115.075, 139.65, 166.033, 241.784"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "9.32841, 14.6914, 19.3447, 25.3098, 34.545, 46.359, 62.0715, 88.3004, 125.182, 172.711, 341.847", \
            "9.62088, 14.6723, 19.2304, 25.1615, 34.424, 46.324, 62.145, 88.4213, 125.185, 172.609, 342.298", \
            "11.1991, 15.6827, 19.9067, 25.5218, 34.5055, 46.2789, 62.0719, 88.3615, 125.092, 172.329, 341.259", \
            "15.8152, 19.8045, 23.4603, 28.463, 36.7527, 47.9006, 63.1165, 88.9248, 125.499, 172.725, 341.671", \
            "20.3312, 24.4873, 28.0138, 32.6905, 40.3737, 50.7341, 65.1215, 90.1707, 126.346, 173.407, 342.414", \
            "24.23, 29.0199, 32.8058, 37.457, 44.7413, 54.4437, 68.0886, 92.3085, 127.773, 174.281, 342.535", \
            "29.8777, 36.0191, 40.6092, 45.7101, 52.9433, 62.123, 74.9563, 97.8591, 131.745, 176.824, 342.473", \
            "35.9688, 43.6013, 49.2571, 55.3195, 63.3044, 72.7534, 85.3531, 107.125, 139.124, 182.301, 343.972", \
            "44.4776, 53.7255, 60.7666, 68.3788, 78.1902, 89.0276, 102.247, 123.316, 153.215, 194.016, 350.107", \
            "54.9746, 65.494, 73.8504, 83.1222, 95.1795, 108.036, 122.619, 143.947, 172.648, 211.65, 362.321"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "8.67855, 13.3624, 17.4125, 22.6085, 30.7063, 41.1132, 54.9569, 78.0127, 110.364, 152.019, 300.386", \
            "9.06706, 13.4655, 17.3826, 22.4853, 30.5481, 40.9837, 54.8941, 77.9873, 110.251, 151.842, 300.453", \
            "10.8275, 14.8561, 18.4728, 23.2864, 31.1014, 41.3379, 55.032, 77.8961, 110.043, 151.538, 300.017", \
            "15.3569, 19.6243, 22.7037, 26.8718, 34.0117, 43.5605, 56.5385, 78.7592, 110.571, 151.881, 300.35", \
            "19.1638, 23.9943, 27.2456, 31.4005, 38.2116, 47.0972, 59.3177, 80.7941, 112.008, 152.817, 300.565", \
            "22.3623, 27.6632, 31.4404, 36.0332, 42.9169, 51.4197, 63.0633, 83.76, 114.149, 154.209, 300.67", \
            "27.3394, 33.4313, 38.0654, 43.446, 50.822, 59.329, 70.5794, 90.2435, 119.24, 157.964, 301.582", \
            "33.1263, 40.1495, 45.5741, 51.6839, 59.8368, 69.005, 80.5422, 99.7436, 127.588, 164.959, 304.795", \
            "41.4291, 49.5076, 55.8836, 62.9716, 72.4784, 83.1063, 95.8126, 115.477, 142.615, 178.488, 313.102", \
            "51.6672, 60.5893, 67.9557, 76.222, 87.4373, 99.935, 114.372, 135.374, 162.572, 197.369, 327.183"\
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
        sdf_cond : "~B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2419, 23.8925, 30.8461, 44.5106, 71.3914, 124.445, 230.896", \
            "21.7772, 25.3062, 32.2937, 45.9544, 72.7676, 125.87, 232.435", \
            "24.8444, 28.2904, 35.2929, 48.9477, 75.736, 128.848, 235.375", \
            "30.1178, 33.5606, 40.494, 54.101, 80.9321, 134.15, 240.585", \
            "37.9082, 41.4047, 48.3087, 61.8975, 88.7541, 142.05, 248.354", \
            "43.1013, 46.6075, 53.5065, 67.073, 93.9245, 147.18, 253.436", \
            "48.5882, 52.0742, 58.9867, 72.4999, 99.3403, 152.547, 258.795", \
            "55.5897, 59.0015, 65.9417, 79.3762, 106.204, 159.424, 265.742", \
            "63.0239, 66.3031, 73.2392, 86.6212, 113.463, 166.822, 273.349"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9494, 21.6941, 24.7449, 30.2271, 40.5381, 60.5405, 100.437", \
            "21.2586, 22.9966, 26.1486, 31.6843, 41.9356, 61.9459, 101.963", \
            "23.8295, 25.509, 28.6629, 34.2431, 44.4926, 64.5407, 104.551", \
            "28.6739, 30.3657, 33.4852, 39.0296, 49.3258, 69.5231, 109.476", \
            "36.2262, 38.1606, 41.4714, 47.127, 57.569, 77.8558, 117.714", \
            "41.4727, 43.5375, 47.0068, 52.8497, 63.4102, 83.6099, 123.505", \
            "47.2382, 49.3702, 53.0347, 59.0771, 69.7752, 89.9038, 129.874", \
            "54.9063, 57.0385, 60.9623, 67.2563, 78.1362, 98.2777, 138.34", \
            "63.2605, 65.3427, 69.496, 76.0684, 87.1458, 107.419, 147.691"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9021, 23.7669, 37.4722, 65.1375, 120.935, 232.354, 455.156", \
            "16.9156, 23.7489, 37.5082, 65.2924, 121.071, 232.368, 455.542", \
            "16.9166, 23.7367, 37.5269, 65.3237, 120.84, 231.769, 455.254", \
            "17.1384, 23.8823, 37.6337, 65.3312, 120.727, 231.54, 454.405", \
            "17.7654, 24.3815, 37.9657, 65.4392, 120.826, 231.895, 453.843", \
            "18.3842, 24.897, 38.2906, 65.5725, 120.841, 231.939, 453.79", \
            "19.2491, 25.5981, 38.7189, 65.7861, 120.87, 231.911, 453.968", \
            "20.5988, 26.6767, 39.4049, 66.1939, 121.023, 231.951, 454.512", \
            "22.1978, 27.9749, 40.3232, 66.8174, 121.372, 232.148, 455.29"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.97716, 11.5074, 16.461, 26.3644, 46.1984, 86.0034, 166.796", \
            "9.0169, 11.6085, 16.4875, 26.321, 46.0886, 85.9994, 167.107", \
            "9.03254, 11.6186, 16.4612, 26.2757, 45.9097, 85.7966, 166.898", \
            "9.40223, 11.8772, 16.7554, 26.541, 46.0118, 85.7774, 166.618", \
            "10.4589, 12.9051, 17.7118, 27.3273, 46.6874, 86.2305, 166.564", \
            "11.3828, 13.8396, 18.5439, 27.9999, 47.2361, 86.661, 166.695", \
            "12.5556, 14.9781, 19.5745, 28.8501, 47.8616, 87.1591, 166.947", \
            "14.2918, 16.6204, 21.1059, 30.1582, 48.8157, 87.8945, 167.405", \
            "16.3207, 18.5351, 22.9259, 31.7819, 50.1097, 88.9133, 168.118"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.803, 16.2037, 19.5471, 22.8787, 28.7626, 36.3752, 48.1638, 63.1848, 83.0742, 116.121, 222.573", \
            "14.173, 17.5238, 20.9036, 24.2904, 30.2422, 37.8875, 49.6856, 64.7018, 84.5757, 117.591, 223.962", \
            "16.7489, 20.0384, 23.4325, 26.8667, 32.88, 40.5397, 52.2904, 67.2125, 86.9695, 119.87, 226.193", \
            "21.4077, 25.0431, 28.5772, 32.099, 38.1834, 45.8458, 57.5341, 72.3811, 92.1139, 125.103, 231.637", \
            "28.6584, 33.4294, 37.6836, 41.6629, 48.2282, 56.1813, 67.9904, 82.84, 102.62, 135.766, 242.371", \
            "33.7986, 39.3307, 44.2229, 48.7164, 55.9625, 64.5003, 76.8149, 91.9343, 111.813, 144.903, 251.19", \
            "39.5843, 45.8283, 51.4763, 56.632, 64.82, 74.2872, 87.6041, 103.448, 123.731, 156.896, 262.754", \
            "47.5186, 54.5891, 61.2319, 67.309, 76.8605, 87.7549, 102.798, 120.165, 141.58, 175.456, 281.5", \
            "56.5407, 64.52, 72.2038, 79.2741, 90.3476, 102.875, 119.986, 139.345, 162.51, 197.978, 305.745"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.80214, 11.1252, 13.427, 15.7067, 19.7094, 24.8695, 32.8527, 43.026, 56.5089, 78.9436, 151.029", \
            "10.0077, 12.3134, 14.6267, 16.917, 20.9134, 26.0451, 34.0035, 44.1922, 57.7349, 80.2829, 152.721", \
            "12.2522, 14.5589, 16.8932, 19.2049, 23.2012, 28.2924, 36.186, 46.3325, 59.8636, 82.4247, 154.896", \
            "15.8295, 18.5866, 21.167, 23.6516, 27.8149, 32.9616, 40.7997, 50.8326, 64.2675, 86.8072, 159.27", \
            "20.8391, 24.6609, 27.9813, 31.0334, 35.9471, 41.736, 50.0774, 60.2937, 73.7167, 96.2236, 168.499", \
            "24.0146, 28.5632, 32.4877, 36.0346, 41.6735, 48.2023, 57.3277, 68.0905, 81.8293, 104.438, 176.353", \
            "27.2538, 32.5072, 37.1731, 41.3414, 47.8573, 55.3032, 65.5522, 77.313, 91.8222, 114.907, 186.667", \
            "31.1408, 37.2459, 42.9259, 48.0008, 55.7847, 64.5164, 76.4472, 89.9509, 106.05, 130.492, 203.378", \
            "34.8245, 41.8571, 48.5821, 54.6425, 63.8728, 74.0814, 87.944, 103.53, 121.745, 148.468, 224.531"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "18.2934, 25.2248, 32.1573, 39.0487, 51.123, 66.7249, 91.0936, 122.494, 164.369, 234.064, 456.79", \
            "18.3145, 25.1255, 32.0721, 39.0324, 51.2364, 66.9646, 91.4712, 122.978, 164.897, 234.516, 456.839", \
            "18.8554, 25.5636, 32.408, 39.2928, 51.4032, 67.0311, 91.3969, 122.74, 164.471, 233.889, 456.445", \
            "21.3411, 27.6996, 34.2442, 40.8598, 52.5636, 67.8023, 91.7513, 122.7, 164.018, 232.998, 455.804", \
            "27.9901, 34.0466, 40.0797, 46.1924, 57.1537, 71.6538, 94.7373, 124.856, 165.346, 233.405, 455.098", \
            "33.4375, 39.876, 45.8283, 51.7791, 62.4272, 76.4503, 98.7803, 128.13, 167.908, 235.163, 454.851", \
            "39.5579, 46.6654, 52.9943, 59.1592, 69.879, 83.6064, 105.164, 133.582, 172.442, 238.644, 455.63", \
            "48.0611, 56.1461, 63.4399, 70.3494, 81.7478, 95.5394, 116.457, 143.79, 181.441, 246.237, 459.9", \
            "58.348, 67.51, 76.0119, 83.9103, 96.3699, 110.637, 131.43, 158.134, 194.908, 258.527, 469.184"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.9622, 16.5709, 21.2198, 25.8686, 34.037, 44.5628, 60.9106, 81.8965, 109.863, 156.464, 305.55", \
            "12.1847, 16.7768, 21.3821, 25.9924, 34.1106, 44.6013, 60.944, 81.9522, 109.951, 156.607, 306.235", \
            "13.209, 17.5734, 22.0032, 26.5082, 34.5141, 44.8903, 61.0595, 81.8508, 109.6, 156.008, 305.989", \
            "16.3303, 20.3438, 24.4453, 28.697, 36.3749, 46.4239, 62.1834, 82.5702, 109.92, 155.869, 305.442", \
            "22.4545, 26.8536, 31.0506, 35.0957, 42.2312, 51.5969, 66.4455, 85.9369, 112.453, 157.414, 305.3", \
            "27.4927, 32.2354, 36.6209, 40.779, 47.944, 57.1354, 71.5127, 90.3343, 116.063, 160.007, 305.646", \
            "33.5304, 38.6106, 43.2968, 47.766, 55.3018, 64.6452, 78.8679, 97.2201, 122.22, 165.037, 307.613", \
            "42.1491, 47.7085, 52.9906, 58.052, 66.3322, 76.1384, 90.523, 108.668, 133.125, 174.851, 313.599", \
            "52.5141, 58.7, 64.7695, 70.5409, 79.703, 90.1274, 104.945, 123.236, 147.563, 188.685, 324.154"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.0123, 24.4254, 30.9833, 43.9468, 70.239, 123.093, 229.318", \
            "22.2895, 25.6633, 32.2313, 45.1886, 71.3896, 124.237, 230.393", \
            "24.8617, 28.2871, 35.013, 48.1743, 74.4819, 127.388, 233.551", \
            "29.3832, 32.9047, 39.7088, 53.0142, 79.4382, 132.408, 238.596", \
            "33.1349, 36.6862, 43.4477, 56.7779, 83.2205, 136.225, 242.377", \
            "36.3244, 39.8804, 46.5928, 59.9337, 86.3795, 139.406, 245.469", \
            "40.989, 44.548, 51.2236, 64.5782, 91.0354, 144.081, 249.987", \
            "45.8681, 49.447, 56.1508, 69.506, 95.9936, 149.05, 254.831", \
            "51.9495, 55.5723, 62.3704, 75.693, 102.243, 155.32, 261.033", \
            "58.1744, 61.8178, 68.7091, 81.9787, 108.603, 161.729, 267.477"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.3863, 21.1908, 24.2485, 29.6037, 39.8244, 59.7857, 99.5062", \
            "20.6055, 22.3446, 25.3779, 30.7202, 40.9263, 60.8989, 100.716", \
            "23.4748, 25.2198, 28.3194, 33.7257, 43.9082, 63.8117, 103.717", \
            "29.2159, 31.0164, 34.1271, 39.6617, 49.8227, 69.5983, 109.534", \
            "33.9802, 35.8659, 39.0252, 44.6703, 54.8715, 74.6782, 114.648", \
            "37.9398, 39.9112, 43.1677, 48.8894, 59.1413, 79.0435, 119.043", \
            "43.748, 45.8397, 49.2581, 55.0721, 65.4239, 85.4738, 125.479", \
            "50.0234, 52.2358, 55.8269, 61.7511, 72.2176, 92.3386, 132.284", \
            "58.2511, 60.6273, 64.4517, 70.5522, 81.1383, 101.243, 141.091", \
            "67.2354, 69.7658, 73.8374, 80.1378, 90.8279, 110.926, 150.796"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.417, 25.4189, 39.3396, 66.9891, 122.837, 234.387, 458.394", \
            "18.3963, 25.3648, 39.1163, 66.6987, 122.29, 233.723, 457.719", \
            "18.4903, 25.4267, 39.1347, 66.7973, 122.301, 233.868, 457.734", \
            "18.5767, 25.3593, 39.1024, 66.7816, 122.296, 233.847, 457.319", \
            "18.5676, 25.267, 38.9994, 66.6537, 122.24, 233.655, 456.611", \
            "18.6382, 25.2778, 38.9304, 66.5245, 122.183, 233.529, 456.024", \
            "19.0276, 25.5381, 38.9565, 66.3622, 122.05, 233.431, 455.492", \
            "19.813, 26.1383, 39.2296, 66.3188, 121.873, 233.374, 455.385", \
            "21.1666, 27.263, 39.9634, 66.6056, 121.766, 233.334, 455.651", \
            "22.8198, 28.7117, 41.1205, 67.3665, 122.017, 233.437, 456.217"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.02948, 11.6117, 16.6179, 26.569, 46.2978, 86.1234, 166.927", \
            "9.09159, 11.6531, 16.6207, 26.4213, 46.0457, 85.9329, 166.785", \
            "9.1168, 11.6388, 16.5866, 26.3205, 45.962, 85.9322, 166.706", \
            "9.6363, 12.0752, 16.8954, 26.5914, 46.1838, 86.0836, 166.675", \
            "10.1928, 12.6476, 17.4147, 27.0742, 46.5761, 86.3225, 166.712", \
            "10.7524, 13.2349, 17.9547, 27.5419, 46.9437, 86.5497, 166.776", \
            "11.8138, 14.2768, 18.852, 28.2546, 47.4724, 86.8558, 166.926", \
            "13.2352, 15.5917, 19.9543, 29.0822, 48.0456, 87.1434, 167.139", \
            "15.2829, 17.4782, 21.6121, 30.3695, 48.941, 87.6173, 167.531", \
            "17.5769, 19.6142, 23.6132, 32.0601, 50.226, 88.483, 168.244"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.1086, 15.6597, 18.7094, 22.5453, 28.4557, 36.0448, 47.818, 62.8697, 82.8429, 116.05, 222.744", \
            "13.3095, 16.8541, 19.9013, 23.7172, 29.5974, 37.1592, 48.9008, 63.9255, 83.8858, 117.095, 223.375", \
            "15.6392, 19.264, 22.3588, 26.1956, 32.0904, 39.6695, 51.4574, 66.5961, 86.7473, 120.192, 226.391", \
            "20.0616, 24.0502, 27.2316, 31.1509, 37.1003, 44.6397, 56.3097, 71.383, 91.6047, 125.303, 231.959", \
            "23.7612, 28.2624, 31.7394, 35.9573, 42.1818, 49.8349, 61.4632, 76.4002, 96.4801, 130.077, 236.735", \
            "26.9032, 31.9187, 35.7852, 40.4076, 47.0449, 54.9688, 66.7532, 81.7024, 101.703, 135.151, 241.485", \
            "31.5926, 37.4455, 41.9711, 47.2973, 54.7533, 63.3742, 75.7836, 91.0999, 111.245, 144.631, 250.303", \
            "36.719, 43.5518, 48.8174, 54.932, 63.4061, 73.0524, 86.552, 102.692, 123.389, 157.087, 262.295", \
            "43.6193, 51.8032, 58.0447, 65.1989, 75.0784, 86.2631, 101.547, 119.174, 141.05, 175.73, 281.206", \
            "51.4776, 61.1153, 68.4097, 76.7069, 88.1381, 101.053, 118.44, 137.95, 161.486, 197.802, 304.839"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.82395, 11.2111, 13.2608, 15.8407, 19.8218, 24.9416, 32.9059, 43.112, 56.6572, 79.1348, 151.154", \
            "10.1695, 12.5114, 14.5334, 17.074, 21.0033, 26.0813, 34.0175, 44.2147, 57.7555, 80.2127, 151.963", \
            "13.0047, 15.457, 17.5036, 20.0541, 23.9883, 29.0628, 36.9986, 47.2324, 60.8609, 83.4606, 155.43", \
            "17.5355, 20.6719, 23.0512, 25.8922, 30.0558, 35.1724, 42.9646, 53.002, 66.5232, 89.2204, 161.914", \
            "20.8622, 24.7043, 27.5672, 30.9047, 35.5804, 41.0159, 48.9208, 58.8691, 72.2276, 94.7744, 167.464", \
            "23.4982, 27.9426, 31.2919, 35.1694, 40.4798, 46.4473, 54.79, 64.9268, 78.2738, 100.642, 172.843", \
            "27.1693, 32.494, 36.5748, 41.3025, 47.7174, 54.7918, 64.3282, 75.3112, 89.0967, 111.464, 182.658", \
            "30.8172, 37.0985, 41.9459, 47.557, 55.1936, 63.6322, 74.8753, 87.3933, 102.359, 125.495, 196.208", \
            "35.1205, 42.6662, 48.4803, 55.1817, 64.353, 74.5866, 88.2317, 103.173, 120.442, 145.872, 218.072", \
            "39.4659, 48.262, 55.0709, 62.8968, 73.6406, 85.7197, 101.884, 119.528, 139.703, 168.594, 244.919"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "16.5838, 23.5616, 29.6813, 37.5286, 49.7107, 65.384, 89.8121, 121.244, 163.13, 232.924, 456.716", \
            "16.4135, 23.3534, 29.4042, 37.1829, 49.3084, 64.934, 89.263, 120.534, 162.243, 231.94, 455.913", \
            "17.2255, 23.8272, 29.6996, 37.3486, 49.3775, 64.936, 89.1907, 120.418, 162.149, 231.901, 455.422", \
            "19.9559, 26.0669, 31.639, 38.9814, 50.6321, 65.826, 89.7093, 120.695, 162.306, 231.968, 454.745", \
            "23.0202, 29.1233, 34.5086, 41.542, 52.7706, 67.5467, 90.9418, 121.503, 162.771, 232.087, 453.914", \
            "26.2001, 32.5203, 37.828, 44.6332, 55.5054, 69.8835, 92.7385, 122.772, 163.571, 232.423, 453.295", \
            "31.6567, 38.5151, 43.9319, 50.6435, 61.2126, 75.102, 97.115, 126.148, 165.907, 233.687, 453.07", \
            "38.142, 45.6595, 51.4321, 58.4392, 69.145, 82.8586, 104.208, 132.116, 170.478, 236.629, 454.222", \
            "46.9107, 55.3259, 61.8056, 69.6646, 81.1368, 95.1476, 116.228, 143.159, 179.969, 243.868, 458.336", \
            "56.5923, 66.0959, 73.5743, 82.6142, 95.3171, 110.115, 131.56, 158.244, 194.201, 256.382, 467.201"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.0032, 16.5694, 20.6586, 25.9334, 34.1584, 44.741, 61.1602, 82.1859, 110.148, 156.758, 306.334", \
            "12.2439, 16.6675, 20.7013, 25.8977, 34.0096, 44.4822, 60.7776, 81.6907, 109.581, 156.227, 305.812", \
            "13.803, 17.8492, 21.6597, 26.5795, 34.3591, 44.575, 60.7088, 81.6603, 109.774, 156.723, 305.943", \
            "18.3354, 22.2269, 25.5729, 29.9356, 36.9895, 46.4837, 61.8505, 82.247, 110.023, 156.727, 305.444", \
            "22.288, 26.6115, 29.9828, 34.2225, 40.9594, 49.9639, 64.5616, 84.1213, 111.066, 156.892, 304.674", \
            "25.6656, 30.5138, 34.1639, 38.5703, 45.3239, 54.1007, 68.126, 86.942, 113.064, 157.928, 304.222", \
            "30.9997, 36.6428, 40.8674, 45.8057, 53.0262, 61.8899, 75.437, 93.3283, 118.273, 161.644, 304.978", \
            "37.3205, 43.7565, 48.6163, 54.2958, 62.4028, 71.8976, 85.5834, 102.905, 126.807, 168.636, 308.346", \
            "46.2185, 53.7011, 59.3692, 66.0679, 75.5052, 86.2808, 101.061, 118.567, 141.779, 181.939, 316.826", \
            "56.5827, 65.2281, 71.833, 79.6215, 90.489, 102.805, 119.326, 137.923, 161.31, 200.488, 331.004"\
          );
        }
      }
    }
  }
}
