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
            "18.8886, 23.0241, 30.4617, 44.7939, 73.1583, 129.756, 242.654", \
            "20.0563, 24.1956, 31.6796, 46.0237, 74.3893, 130.945, 243.52", \
            "22.666, 26.7624, 34.2703, 48.6531, 77.0099, 133.54, 246.286", \
            "27.1914, 31.31, 38.837, 53.1841, 81.5268, 138.087, 251.121", \
            "30.7104, 34.9174, 42.5004, 56.8163, 85.1682, 141.712, 254.732", \
            "33.5745, 37.8813, 45.5318, 59.847, 88.2201, 144.724, 257.65", \
            "38.1117, 42.6214, 50.4257, 64.8103, 93.2323, 149.648, 262.386", \
            "41.6823, 46.3817, 54.3499, 68.8579, 97.3289, 153.682, 266.296", \
            "47.202, 52.2204, 60.5024, 75.2969, 103.888, 160.222, 272.73", \
            "51.4506, 56.716, 65.2689, 80.3354, 109.084, 165.506, 277.994"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.117, 24.8109, 31.05, 42.3124, 64.041, 107.059, 192.94", \
            "22.2347, 25.9485, 32.1961, 43.4652, 65.2191, 108.192, 193.982", \
            "24.7319, 28.4277, 34.6953, 45.9964, 67.7192, 110.606, 196.607", \
            "29.6086, 33.3606, 39.6994, 51.016, 72.6771, 115.502, 201.665", \
            "33.6922, 37.5646, 44.0226, 55.3933, 77.0745, 119.862, 205.895", \
            "37.1127, 41.1185, 47.7109, 59.1632, 80.9066, 123.688, 209.57", \
            "42.6868, 46.9443, 53.8111, 65.4845, 87.3906, 130.194, 215.863", \
            "47.2732, 51.7351, 58.8608, 70.7946, 92.8658, 135.715, 221.275", \
            "54.939, 59.6879, 67.2509, 79.6844, 102.083, 145.123, 230.684", \
            "61.522, 66.4547, 74.3474, 87.1924, 109.933, 153.285, 239.029"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.4019, 22.1467, 38.1893, 70.864, 137.085, 270.242, 535.48", \
            "14.3835, 22.1541, 38.197, 70.8298, 137.071, 269.909, 534.218", \
            "14.4399, 22.2209, 38.2677, 70.8298, 137.118, 270.096, 534.355", \
            "15.3808, 22.9495, 38.7334, 71.0299, 137.248, 270.602, 535.578", \
            "16.6466, 23.9779, 39.4376, 71.4237, 137.374, 270.671, 535.969", \
            "17.9011, 25.051, 40.2338, 71.9297, 137.544, 270.558, 535.861", \
            "20.2025, 27.132, 41.9164, 73.1305, 138.077, 270.346, 535.352", \
            "22.2735, 29.0896, 43.6147, 74.4617, 138.838, 270.418, 535.124", \
            "25.9713, 32.6812, 46.9016, 77.2464, 140.805, 271.397, 535.735", \
            "29.2772, 35.9289, 49.9838, 80.0241, 143.091, 273.112, 537.291"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.2568, 18.7462, 29.8055, 52.2618, 98.0565, 190.934, 377.191", \
            "13.3195, 18.8122, 29.822, 52.2284, 98.0201, 190.756, 376.365", \
            "13.2603, 18.7859, 29.8141, 52.1866, 98.0135, 190.751, 376.286", \
            "14.1509, 19.5673, 30.3311, 52.3918, 98.1018, 190.854, 376.761", \
            "15.6282, 20.8435, 31.2817, 53.0051, 98.4241, 190.98, 376.988", \
            "17.0916, 22.14, 32.3401, 53.7808, 98.861, 191.101, 376.991", \
            "19.6358, 24.4887, 34.4271, 55.4639, 99.8886, 191.426, 376.869", \
            "21.8108, 26.5746, 36.393, 57.1624, 101.025, 191.938, 376.948", \
            "25.5952, 30.2931, 40.015, 60.437, 103.478, 193.483, 377.831", \
            "28.9612, 33.6299, 43.3135, 63.522, 106.069, 195.512, 379.393"\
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
            "7.47726, 9.22807, 11.0048, 14.5709, 18.1249, 25.1962, 32.239, 46.2639, 60.236, 88.1412, 116.073, 228.305", \
            "8.7056, 10.4638, 12.2192, 15.7558, 19.3149, 26.4195, 33.4848, 47.5612, 61.6229, 89.7623, 117.903, 230.46", \
            "11.0734, 13.0051, 14.8043, 18.2956, 21.7863, 28.8058, 35.8384, 49.9115, 64.0056, 92.2122, 120.351, 232.457", \
            "12.9128, 15.1548, 17.1856, 20.9247, 24.4947, 31.4926, 38.4554, 52.4296, 66.4747, 94.6342, 122.756, 234.964", \
            "14.3772, 16.9313, 19.25, 23.3916, 27.1692, 34.2893, 41.2316, 55.0936, 69.0341, 97.0347, 125.058, 237.264", \
            "16.7202, 19.7948, 22.6267, 27.631, 31.9748, 39.6242, 46.7168, 60.5384, 74.3259, 102.003, 129.776, 241.665", \
            "18.6312, 22.1222, 25.3423, 31.0722, 35.9844, 44.3334, 51.7787, 65.8757, 79.7099, 107.27, 134.875, 246.361", \
            "21.7201, 25.8923, 29.6786, 36.4232, 42.249, 52.0618, 60.5356, 75.8644, 90.3066, 118.231, 145.774, 256.532", \
            "24.259, 29.0083, 33.2332, 40.6746, 47.1763, 58.3238, 67.9504, 84.933, 100.364, 129.144, 156.876, 267.145", \
            "26.5126, 31.7654, 36.3664, 44.3737, 51.4279, 63.7554, 74.495, 93.2186, 109.786, 139.679, 167.78, 277.861", \
            "28.5998, 34.2932, 39.2296, 47.7462, 55.2922, 68.6766, 80.4446, 100.855, 118.587, 149.727, 178.332, 288.521", \
            "32.4648, 38.8922, 44.4177, 53.8898, 62.3378, 77.5775, 91.1455, 114.595, 134.539, 168.301, 198.186, 309.387"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.16586, 7.47878, 8.81904, 11.5, 14.1742, 19.5102, 24.8417, 35.5121, 46.1864, 67.5014, 88.7718, 173.925", \
            "7.44376, 8.79465, 10.1465, 12.8404, 15.5278, 20.8764, 26.2064, 36.8816, 47.576, 68.9573, 90.2976, 175.714", \
            "9.58222, 11.2167, 12.7102, 15.4848, 18.1536, 23.437, 28.7496, 39.4701, 50.2254, 71.6586, 92.9601, 178.063", \
            "11.0813, 13.094, 14.888, 18.0415, 20.8743, 26.1957, 31.4477, 42.0715, 52.7846, 74.188, 95.4952, 180.88", \
            "12.2283, 14.5657, 16.6568, 20.2718, 23.3851, 28.939, 34.2324, 44.7952, 55.4166, 76.6581, 97.8685, 183.356", \
            "14.0149, 16.8514, 19.4061, 23.8454, 27.5911, 33.9264, 39.6029, 50.3918, 60.9475, 81.8558, 102.778, 187.982", \
            "15.3603, 18.5922, 21.4994, 26.6015, 30.9342, 38.1668, 44.4347, 55.8246, 66.5621, 87.382, 108.099, 192.855", \
            "17.2269, 21.1192, 24.601, 30.7422, 36.0276, 44.9114, 52.4703, 65.5404, 77.1496, 98.5407, 119.258, 203.278", \
            "18.5195, 22.995, 26.9591, 33.8891, 39.8912, 50.1277, 58.871, 73.7505, 86.5587, 109.199, 130.382, 214.178", \
            "19.5249, 24.5185, 28.8947, 36.4643, 43.0432, 54.4082, 64.1958, 80.8202, 94.9386, 119.191, 141.147, 225.258", \
            "20.3504, 25.7958, 30.5291, 38.6537, 45.7323, 58.0791, 68.7967, 87.0558, 102.489, 128.504, 151.409, 236.275", \
            "21.6422, 27.8149, 33.1425, 42.242, 50.2007, 64.24, 76.5693, 97.7454, 115.631, 145.177, 170.201, 257.529"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "11.4617, 15.528, 19.6819, 28.0105, 36.2817, 52.737, 69.1828, 102.043, 134.833, 200.372, 266.038, 529.94", \
            "12.1704, 15.9932, 19.9859, 28.1195, 36.3008, 52.7101, 69.1702, 102.158, 135.176, 201.223, 267.269, 531.516", \
            "14.7936, 18.1871, 21.8184, 29.4178, 37.2312, 53.1457, 69.2517, 101.784, 134.638, 200.841, 267.125, 530.111", \
            "18.0158, 21.1843, 24.5258, 31.6107, 39.0236, 54.3463, 70.0176, 101.998, 134.593, 200.687, 267.007, 529.694", \
            "21.1905, 24.3346, 27.5284, 34.2635, 41.354, 56.1424, 71.3964, 102.801, 135.043, 200.731, 266.797, 529.082", \
            "26.8408, 30.3107, 33.5791, 40.1028, 46.8147, 60.8035, 75.3631, 105.674, 137.077, 201.558, 266.827, 528.299", \
            "31.6858, 35.6679, 39.2915, 46.0782, 52.717, 66.2502, 80.3101, 109.688, 140.255, 203.418, 267.829, 528.513", \
            "40.163, 45.1617, 49.6922, 57.6045, 64.6263, 77.9983, 91.5542, 119.671, 148.889, 209.626, 272.252, 530.293", \
            "48.0199, 53.8669, 59.1757, 68.1886, 75.8253, 89.6965, 103.305, 130.929, 159.27, 217.989, 278.855, 533.138", \
            "55.622, 62.1512, 68.0342, 77.893, 86.1705, 100.921, 114.962, 142.627, 170.428, 227.526, 286.832, 537.188", \
            "63.0548, 70.1406, 76.4581, 86.9965, 95.9045, 111.704, 126.371, 154.372, 181.853, 237.69, 295.71, 542.463", \
            "77.5475, 85.5001, 92.4949, 104.23, 114.362, 132.307, 148.354, 177.356, 204.612, 258.852, 315.091, 556.041"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.01752, 10.7934, 13.6451, 19.4095, 25.1681, 36.6575, 48.1354, 71.0384, 93.948, 139.885, 185.883, 369.817", \
            "8.82592, 11.393, 14.0897, 19.669, 25.3524, 36.802, 48.2668, 71.2015, 94.2029, 140.368, 186.531, 370.589", \
            "11.5188, 13.8125, 16.1984, 21.2101, 26.4993, 37.4971, 48.6846, 71.2606, 94.0894, 140.241, 186.485, 369.879", \
            "14.5509, 16.8139, 19.0604, 23.6374, 28.5302, 38.9791, 49.8019, 71.9156, 94.4716, 140.352, 186.509, 370.063", \
            "17.4335, 19.8104, 22.0913, 26.4921, 31.1192, 41.0765, 51.5036, 73.0483, 95.2123, 140.572, 186.419, 369.935", \
            "22.6665, 25.3721, 27.9405, 32.5759, 37.0712, 46.3393, 56.0191, 76.3446, 97.6079, 141.732, 186.819, 369.861", \
            "27.4543, 30.4565, 33.3374, 38.4974, 43.166, 52.1408, 61.298, 80.6389, 101.102, 144.042, 188.343, 370.407", \
            "36.2919, 39.8403, 43.2513, 49.3484, 54.559, 63.7379, 72.6087, 91.0087, 110.419, 151.311, 193.881, 372.181", \
            "44.5732, 48.7039, 52.5571, 59.292, 65.0059, 74.9105, 84.1549, 102.585, 121.477, 160.684, 201.483, 375.061", \
            "52.533, 57.2624, 61.5079, 68.7295, 74.905, 85.7295, 95.6354, 114.564, 133.233, 171.098, 210.358, 379.569", \
            "60.2789, 65.587, 70.1956, 77.8587, 84.4832, 96.2712, 106.921, 126.523, 145.132, 181.993, 220.046, 385.623", \
            "75.3604, 81.6973, 86.9844, 95.5664, 103.09, 116.693, 128.742, 149.711, 168.445, 204.141, 240.67, 401.047"\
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
            "8.54038, 11.2428, 13.9319, 16.5878, 21.8467, 27.0936, 37.611, 48.1471, 69.1859, 90.168, 174.334", \
            "9.79689, 12.4528, 15.1087, 17.7609, 23.0417, 28.3153, 38.8817, 49.4508, 70.4869, 91.3641, 174.369", \
            "12.407, 15.0573, 17.6595, 20.2782, 25.5355, 30.807, 41.3784, 51.9626, 73.0567, 93.9719, 176.613", \
            "16.4998, 19.8143, 22.7918, 25.6029, 31.0005, 36.2686, 46.6705, 57.0631, 77.9717, 98.9187, 182.38", \
            "19.59, 23.5332, 27.0714, 30.3221, 36.2459, 41.7219, 52.1336, 62.3837, 83.0639, 103.964, 187.982", \
            "22.1962, 26.6236, 30.6371, 34.3192, 40.8823, 46.7196, 57.4132, 67.7178, 88.3423, 109.174, 193.2", \
            "26.7314, 31.9856, 36.7044, 41.0428, 48.7462, 55.4117, 67.1251, 78.0056, 99.1109, 119.947, 203.068", \
            "30.8074, 36.7514, 42.009, 46.8331, 55.4265, 62.8665, 75.8145, 87.6021, 109.749, 130.889, 213.015", \
            "38.19, 45.0813, 51.166, 56.7646, 66.8196, 75.6492, 91.1289, 105.028, 130.012, 152.448, 233.94", \
            "44.8809, 52.3808, 59.1545, 65.438, 76.8134, 86.9247, 104.802, 120.76, 148.707, 172.824, 255.489"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.43634, 9.898, 12.3533, 14.7743, 19.5839, 24.3927, 34.0361, 43.6938, 62.9503, 82.134, 159.319", \
            "8.17075, 10.6599, 13.0975, 15.527, 20.3921, 25.2509, 34.9414, 44.6083, 63.8497, 82.9789, 159.438", \
            "9.33313, 12.0671, 14.5769, 17.016, 21.8645, 26.7124, 36.4055, 46.0902, 65.4015, 84.609, 161.088", \
            "10.6684, 14.0672, 17.0546, 19.8049, 24.975, 29.942, 39.6349, 49.2125, 68.3162, 87.4239, 164.345", \
            "11.4265, 15.3096, 18.735, 21.8521, 27.5451, 32.827, 42.7775, 52.3591, 71.2874, 90.279, 167.48", \
            "11.8406, 16.1716, 19.9681, 23.3988, 29.5853, 35.2199, 45.5818, 55.3307, 74.3001, 93.257, 170.542", \
            "11.9825, 17.2143, 21.659, 25.6178, 32.6775, 39.0042, 50.3751, 60.7775, 80.3899, 99.5407, 176.634", \
            "11.6037, 17.6231, 22.6323, 27.067, 34.9365, 41.9342, 54.3844, 65.6189, 86.2974, 105.942, 182.969", \
            "10.173, 17.2674, 23.1979, 28.4779, 37.8204, 46.0625, 60.5971, 73.5676, 96.8192, 117.99, 196.042", \
            "8.42755, 16.1772, 22.8108, 28.7615, 39.2948, 48.5768, 64.9184, 79.4507, 105.191, 128.065, 208.345"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.2344, 19.3511, 25.5896, 31.8182, 44.2089, 56.5434, 81.1724, 105.84, 155.321, 204.87, 402.118", \
            "13.7206, 19.6584, 25.7683, 31.8886, 44.1633, 56.4862, 81.1831, 105.883, 155.251, 204.532, 400.183", \
            "16.1001, 21.5119, 27.2245, 33.032, 44.8195, 56.8098, 81.1678, 105.75, 155.095, 204.362, 399.709", \
            "22.1581, 27.1389, 32.2594, 37.5392, 48.4578, 59.7258, 82.9789, 106.831, 155.319, 204.139, 400.482", \
            "27.9723, 33.2327, 38.2113, 43.2013, 53.49, 64.1874, 86.505, 109.644, 157.077, 205.155, 401.026", \
            "33.2404, 39.1591, 44.3407, 49.2728, 59.204, 69.4916, 91.0604, 113.557, 159.91, 207.137, 401.352", \
            "42.7218, 50.0098, 55.9786, 61.2286, 71.1494, 81.1014, 101.737, 123.189, 167.484, 212.948, 402.395", \
            "51.5922, 59.724, 66.4724, 72.2851, 82.801, 92.9062, 113.232, 134.012, 176.686, 220.621, 405.279", \
            "68.826, 77.4137, 85.3095, 92.3318, 104.655, 115.723, 136.472, 156.741, 197.543, 239.484, 416.959", \
            "85.805, 94.2845, 103.009, 111.1, 125.235, 137.442, 159.141, 179.497, 219.627, 260.612, 433.628"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.1297, 15.4336, 20.8202, 26.2079, 36.9426, 47.6269, 68.961, 90.3415, 133.23, 176.172, 347.31", \
            "10.6288, 15.7327, 20.9902, 26.2916, 36.9344, 47.5978, 68.9675, 90.3766, 133.217, 176.007, 346.157", \
            "12.7423, 17.3229, 22.2197, 27.2691, 37.5488, 47.9696, 69.0756, 90.3675, 133.154, 175.97, 346.343", \
            "17.7992, 22.1198, 26.545, 31.1002, 40.543, 50.3284, 70.5738, 91.3497, 133.561, 176.047, 346.766", \
            "22.7891, 27.2406, 31.5777, 35.9298, 44.8368, 54.0876, 73.4822, 93.6717, 135.111, 177.076, 347.326", \
            "27.6285, 32.2814, 36.7031, 41.0475, 49.7363, 58.6608, 77.3999, 97.0326, 137.588, 178.888, 347.969", \
            "36.8692, 42.0041, 46.7661, 51.3198, 60.0939, 68.815, 86.7643, 105.44, 144.138, 183.907, 349.367", \
            "45.6748, 51.2199, 56.3558, 61.2171, 70.3716, 79.1961, 96.829, 114.845, 152.01, 190.383, 351.866", \
            "62.5941, 68.6139, 74.3447, 79.8071, 89.9015, 99.2404, 116.976, 134.426, 169.828, 206.36, 361.45", \
            "79.0001, 85.2759, 91.4394, 97.3937, 108.343, 118.255, 136.476, 153.906, 188.69, 224.354, 375.406"\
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
            "7.78503, 10.5218, 13.2431, 15.9512, 21.3101, 26.6128, 37.1533, 47.6509, 68.5673, 89.4463, 131.315, 173.49", \
            "8.87205, 11.6487, 14.3967, 17.0997, 22.437, 27.7496, 38.3456, 48.9028, 69.9268, 90.8798, 132.758, 174.821", \
            "11.2868, 14.1805, 16.8915, 19.5402, 24.8003, 30.0862, 40.6858, 51.2498, 72.2635, 93.1928, 135.024, 177.104", \
            "13.2231, 16.4874, 19.3787, 22.1252, 27.4433, 32.6978, 43.1945, 53.6879, 74.653, 95.6065, 137.611, 179.925", \
            "14.7864, 18.5018, 21.7027, 24.6437, 30.131, 35.4085, 45.8403, 56.2646, 77.1613, 98.1209, 140.259, 182.727", \
            "17.3119, 21.8499, 25.689, 29.0809, 35.0968, 40.6184, 51.1805, 61.5695, 82.3157, 103.18, 145.292, 187.736", \
            "19.4066, 24.5847, 28.9602, 32.7838, 39.4439, 45.3917, 56.372, 66.8718, 87.5308, 108.246, 150.135, 192.338", \
            "22.9613, 29.0708, 34.2799, 38.8581, 46.8238, 53.7868, 66.0136, 77.0814, 98.0226, 118.662, 160.196, 201.83", \
            "26.0831, 32.8978, 38.7404, 43.9285, 53.0258, 60.9548, 74.5831, 86.5382, 108.424, 129.434, 170.966, 212.11", \
            "28.9413, 36.3504, 42.7033, 48.385, 58.4194, 67.1958, 82.2137, 95.2285, 118.509, 140.212, 182.022, 222.802", \
            "31.583, 39.5223, 46.313, 52.4114, 63.2401, 72.7606, 89.109, 103.247, 128.129, 150.696, 192.989, 233.555", \
            "36.3178, 45.2128, 52.7756, 59.59, 71.7708, 82.5834, 101.387, 117.709, 145.833, 170.283, 213.966, 254.535"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.24436, 9.7011, 12.148, 14.5986, 19.4846, 24.3398, 33.9939, 43.6031, 62.7403, 81.8383, 120.168, 158.86", \
            "8.19763, 10.7654, 13.216, 15.6355, 20.4668, 25.3055, 34.98, 44.6311, 63.8594, 83.0259, 121.378, 159.985", \
            "10.0276, 12.8987, 15.4114, 17.8168, 22.5904, 27.4022, 37.0788, 46.7408, 65.969, 85.1131, 123.41, 162.037", \
            "11.357, 14.6705, 17.4439, 19.9991, 24.895, 29.7218, 39.3517, 48.9635, 68.138, 87.2845, 125.705, 164.517", \
            "12.3386, 16.0991, 19.216, 22.0089, 27.1638, 32.0893, 41.7405, 51.3095, 70.4014, 89.5244, 128.032, 166.949", \
            "13.7023, 18.2172, 21.9992, 25.3114, 31.1583, 36.4684, 46.4217, 56.0256, 74.9917, 94.0039, 132.433, 171.242", \
            "14.6246, 19.7235, 24.0581, 27.8455, 34.4297, 40.2465, 50.7488, 60.5603, 79.5638, 98.4873, 136.696, 175.192", \
            "15.8313, 21.8254, 27.0101, 31.5779, 39.5077, 46.3879, 58.311, 68.9124, 88.5905, 107.684, 145.656, 183.506", \
            "16.5882, 23.3028, 29.1389, 34.3154, 43.3525, 51.1968, 64.6337, 76.3074, 97.2912, 117.02, 155.237, 192.693", \
            "17.0561, 24.4008, 30.7807, 36.4546, 46.4014, 55.0796, 69.969, 82.8197, 105.45, 126.106, 164.965, 202.319", \
            "17.3055, 25.2192, 32.077, 38.1768, 48.8952, 58.2979, 74.5338, 88.5623, 112.955, 134.681, 174.452, 211.947", \
            "17.3695, 26.2743, 33.9495, 40.7666, 52.7773, 63.4046, 82.0066, 98.1985, 125.987, 149.939, 191.962, 230.233"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.9348, 17.0568, 23.2535, 29.4534, 41.8024, 54.1005, 78.6825, 103.317, 152.615, 201.856, 300.507, 399.374", \
            "11.4495, 17.2667, 23.2955, 29.435, 41.7974, 54.1377, 78.7727, 103.433, 152.788, 202.108, 300.792, 399.619", \
            "13.9852, 19.2841, 24.8275, 30.572, 42.3921, 54.4131, 78.7654, 103.366, 152.812, 202.25, 300.878, 399.382", \
            "17.157, 22.1501, 27.2893, 32.6458, 43.8377, 55.4161, 79.2229, 103.542, 152.837, 202.342, 301.137, 399.7", \
            "20.3046, 25.2252, 30.1326, 35.2292, 45.9386, 57.1125, 80.2891, 104.17, 152.998, 202.335, 301.104, 399.727", \
            "25.9237, 31.1855, 36.1296, 41.0898, 51.2877, 61.8445, 83.8309, 106.754, 154.332, 202.986, 301.143, 399.515", \
            "30.8381, 36.7214, 42.0657, 47.1906, 57.2754, 67.4474, 88.5128, 110.602, 156.915, 204.715, 301.839, 399.577", \
            "39.8547, 46.9374, 53.2314, 58.924, 69.3388, 79.2912, 99.3958, 120.352, 164.513, 210.552, 305.246, 401.304", \
            "48.5254, 56.4613, 63.509, 69.7603, 80.8465, 91.0821, 111.092, 131.475, 174.042, 218.56, 310.954, 405.231", \
            "56.9763, 65.5266, 73.1598, 79.9194, 91.8196, 102.612, 123.023, 143.17, 184.589, 227.911, 318.332, 410.896", \
            "65.2026, 74.2521, 82.3817, 89.6155, 102.376, 113.841, 134.894, 154.996, 195.608, 238.015, 326.79, 417.788", \
            "81.0304, 90.9683, 99.9749, 108.092, 122.531, 135.363, 157.857, 178.181, 217.941, 259.151, 345.436, 433.818"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.0348, 15.3718, 20.7415, 26.1282, 36.8796, 47.5839, 68.9333, 90.2902, 132.976, 175.574, 261.006, 346.854", \
            "10.7532, 15.754, 20.9429, 26.233, 36.8939, 47.5582, 68.8772, 90.2331, 132.995, 175.726, 261.266, 347.086", \
            "13.5383, 17.9686, 22.6515, 27.5609, 37.7187, 48.0709, 69.0485, 90.2484, 132.918, 175.635, 261.017, 346.693", \
            "16.6049, 20.876, 25.2528, 29.8372, 39.4306, 49.3519, 69.7534, 90.6251, 133.047, 175.753, 261.262, 347.12", \
            "19.4771, 23.8638, 28.1682, 32.5721, 41.7284, 51.2491, 71.0299, 91.478, 133.429, 175.939, 261.391, 347.344", \
            "24.6821, 29.5917, 34.1025, 38.4465, 47.1555, 56.1233, 74.8692, 94.4793, 135.239, 176.992, 261.631, 347.207", \
            "29.479, 34.9357, 39.806, 44.2964, 52.9561, 61.6783, 79.769, 98.702, 138.244, 179.031, 262.375, 347.159", \
            "38.6205, 44.9152, 50.4917, 55.4526, 64.5557, 73.3384, 90.9762, 109.068, 146.602, 185.53, 266.199, 349.151", \
            "47.4811, 54.3901, 60.5449, 65.984, 75.7672, 84.9511, 102.778, 120.534, 156.784, 194.327, 272.755, 353.882", \
            "56.0957, 63.5276, 70.1669, 76.0371, 86.531, 96.2386, 114.558, 132.278, 167.795, 204.395, 281.013, 360.417", \
            "64.456, 72.3713, 79.444, 85.7051, 96.8836, 107.141, 126.072, 143.918, 179.054, 215.015, 290.183, 368.037", \
            "80.486, 89.3153, 97.1827, 104.158, 116.597, 127.876, 148.043, 166.33, 201.284, 236.523, 309.624, 384.983"\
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
            "20.4728, 24.2525, 31.5592, 45.7302, 73.7734, 129.423, 240.749", \
            "21.7102, 25.461, 32.7513, 46.9517, 75.0252, 130.803, 242.21", \
            "24.2117, 27.8889, 35.1258, 49.357, 77.4414, 133.281, 244.676", \
            "28.308, 31.9677, 39.1181, 53.2625, 81.3316, 137.257, 248.647", \
            "34.2507, 37.9191, 44.9777, 59.0144, 86.9995, 142.845, 254.219", \
            "38.8387, 42.5142, 49.4923, 63.4812, 91.3556, 147.002, 258.331", \
            "42.7413, 46.4354, 53.3467, 67.2836, 95.0369, 150.481, 261.752", \
            "49.3321, 53.0852, 59.9092, 73.719, 101.246, 156.377, 267.525", \
            "54.8913, 58.7062, 65.4824, 79.1663, 106.519, 161.464, 272.51"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1206, 22.1516, 25.5902, 31.592, 42.7695, 64.2458, 107.003", \
            "20.746, 22.7512, 26.207, 32.2495, 43.4289, 64.9169, 107.748", \
            "22.1103, 24.0707, 27.5193, 33.6082, 44.8103, 66.308, 109.123", \
            "24.5988, 26.624, 30.1546, 36.3309, 47.622, 69.1933, 111.967", \
            "28.2518, 30.492, 34.3091, 40.7642, 52.2775, 73.9693, 116.621", \
            "30.8618, 33.2894, 37.3684, 44.128, 55.8947, 77.7646, 120.463", \
            "32.8938, 35.462, 39.752, 46.7979, 58.831, 80.9386, 123.838", \
            "35.9895, 38.7532, 43.3627, 50.8944, 63.458, 86.1305, 129.653", \
            "38.3613, 41.27, 46.1235, 54.0464, 67.1117, 90.3818, 134.627"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4863, 28.3309, 44.248, 76.3379, 141.066, 270.827, 529.622", \
            "20.4702, 28.3277, 44.2597, 76.4003, 141.222, 271.022, 530.492", \
            "20.5888, 28.4122, 44.2878, 76.3846, 141.171, 270.863, 530.477", \
            "21.2515, 28.9784, 44.6592, 76.5863, 141.22, 271.013, 530.742", \
            "22.8271, 30.2872, 45.5832, 77.1211, 141.384, 271.188, 531.056", \
            "24.2941, 31.469, 46.4656, 77.6491, 141.563, 271.235, 531.139", \
            "25.6733, 32.6008, 47.3674, 78.2229, 141.76, 271.204, 531.068", \
            "28.2754, 34.8188, 49.245, 79.5423, 142.345, 271.188, 530.841", \
            "30.7244, 36.9771, 51.1514, 81.032, 143.234, 271.475, 530.875"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2616, 14.1351, 19.6992, 30.7269, 52.9562, 98.1259, 189.725", \
            "11.2544, 14.1048, 19.6465, 30.6655, 52.9012, 98.1458, 189.841", \
            "11.4654, 14.2788, 19.6818, 30.5938, 52.8129, 98.0458, 189.672", \
            "12.341, 15.2747, 20.5762, 31.2331, 53.2239, 98.3268, 189.794", \
            "14.5185, 17.406, 22.6291, 33.1293, 54.6946, 99.1993, 190.169", \
            "16.5708, 19.3054, 24.457, 34.9693, 56.2751, 100.26, 190.817", \
            "18.434, 21.0596, 26.2137, 36.7442, 57.8638, 101.455, 191.642", \
            "21.7628, 24.3058, 29.5687, 40.0932, 60.9698, 104.083, 193.642", \
            "24.7291, 27.2691, 32.6515, 43.1604, 63.9323, 106.849, 195.986"\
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
            "12.7027, 16.2901, 23.335, 30.3027, 37.2573, 51.1516, 65.0303, 92.7523, 120.417, 230.996", \
            "13.3741, 16.9131, 23.9567, 30.9351, 37.903, 51.8331, 65.7546, 93.5624, 121.302, 231.995", \
            "14.7471, 18.2316, 25.1801, 32.0957, 39.0348, 52.9559, 66.8829, 94.7131, 122.5, 233.436", \
            "17.3085, 21.0828, 28.2081, 35.0631, 41.9012, 55.6294, 69.3888, 96.9859, 124.697, 236.04", \
            "19.4476, 23.59, 31.1943, 38.223, 45.0841, 58.6995, 72.2991, 99.6101, 127.13, 238.292", \
            "21.3041, 25.7821, 33.8957, 41.213, 48.2163, 61.9096, 75.4788, 102.643, 130.01, 240.697", \
            "24.5192, 29.5436, 38.5452, 46.5311, 53.9913, 68.205, 82.0105, 109.269, 136.518, 246.107", \
            "27.3232, 32.7808, 42.5168, 51.1539, 59.1272, 74.0486, 88.2865, 115.958, 143.296, 251.976", \
            "32.2042, 38.376, 49.335, 59.1109, 68.0482, 84.4384, 99.6984, 128.574, 156.426, 264.187", \
            "36.4862, 43.296, 55.3158, 66.0508, 75.8279, 93.5681, 109.834, 140.025, 168.579, 276.373"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.94127, 11.3871, 16.3167, 21.1658, 25.9936, 35.6379, 45.274, 64.5097, 83.692, 160.578", \
            "9.69955, 12.1757, 17.0344, 21.8651, 26.7088, 36.397, 46.0606, 65.3245, 84.5378, 161.522", \
            "11.203, 13.7633, 18.5665, 23.3729, 28.2125, 37.9002, 47.5625, 66.8255, 86.0319, 162.771", \
            "13.3643, 16.3846, 21.7002, 26.6563, 31.4898, 41.0338, 50.55, 69.6641, 88.8669, 165.825", \
            "14.8387, 18.2976, 24.3326, 29.6758, 34.7075, 44.3797, 53.8583, 72.7787, 91.831, 168.65", \
            "15.9556, 19.7803, 26.464, 32.2594, 37.595, 47.5986, 57.1955, 76.0958, 95.0453, 171.539", \
            "17.6113, 22.0259, 29.7054, 36.3655, 42.3822, 53.3052, 63.4305, 82.7756, 101.809, 177.866", \
            "18.7984, 23.6827, 32.0993, 39.5092, 46.1787, 58.1091, 68.9378, 89.1075, 108.527, 184.669", \
            "20.2398, 25.8947, 35.4694, 44.0892, 51.8767, 65.6949, 78.0032, 100.203, 120.819, 198.343", \
            "20.87, 27.1965, 37.7596, 47.3216, 56.0019, 71.412, 85.0562, 109.266, 131.225, 211.01"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "21.9945, 30.0569, 46.2913, 62.4435, 78.5851, 110.946, 143.392, 208.337, 273.212, 532.116", \
            "22.0788, 30.1426, 46.2615, 62.3976, 78.5609, 110.974, 143.457, 208.458, 273.426, 533.29", \
            "23.5675, 31.2971, 46.8937, 62.7664, 78.765, 110.955, 143.281, 208.082, 272.939, 532.674", \
            "28.4163, 35.4994, 49.9796, 65.1311, 80.6384, 112.203, 144.185, 208.717, 273.511, 533.378", \
            "33.9686, 40.7671, 54.4251, 68.9088, 83.9035, 114.675, 146.06, 209.798, 274.146, 533.83", \
            "39.5232, 46.2713, 59.5423, 73.5739, 88.1451, 118.135, 148.835, 211.521, 275.183, 533.984", \
            "50.2229, 57.1712, 70.5133, 84.1698, 98.1944, 126.951, 156.437, 217.052, 279.177, 534.803", \
            "60.4715, 67.7144, 81.5727, 95.2516, 109.032, 137.022, 165.653, 224.652, 285.398, 537.057", \
            "80.0918, 87.8998, 102.96, 117.053, 130.777, 158.098, 185.814, 242.829, 301.579, 545.581", \
            "98.9466, 107.23, 123.289, 137.828, 151.682, 178.861, 206.216, 262.218, 319.713, 557.552"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.6457, 20.0107, 30.7783, 41.5179, 52.2331, 73.6884, 95.2085, 138.33, 181.42, 353.184", \
            "15.1148, 20.2879, 30.8302, 41.4601, 52.1192, 73.5501, 95.0866, 138.264, 181.436, 353.835", \
            "16.9504, 21.8141, 31.8694, 42.185, 52.6327, 73.7715, 95.0878, 137.96, 180.981, 353.204", \
            "22.0531, 26.5676, 35.6162, 45.1757, 55.0922, 75.5377, 96.4409, 138.903, 181.735, 353.564", \
            "27.5593, 31.9993, 40.4775, 49.4785, 58.9239, 78.5988, 98.9106, 140.555, 182.854, 353.847", \
            "33.0132, 37.5141, 45.8117, 54.5016, 63.6058, 82.5873, 102.262, 142.892, 184.489, 354.269", \
            "43.5875, 48.3185, 56.8285, 65.3773, 74.1305, 92.1316, 110.734, 149.446, 189.601, 356.343", \
            "53.8005, 58.7637, 67.7349, 76.4668, 85.1542, 102.634, 120.512, 157.751, 196.661, 359.998", \
            "73.4966, 78.9075, 88.8551, 98.2059, 107.099, 124.264, 141.393, 176.818, 213.917, 370.647", \
            "92.573, 98.4462, 109.246, 119.153, 128.313, 145.499, 162.32, 196.765, 232.671, 383.847"\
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
            "21.0865, 24.5764, 31.439, 45.0439, 72.5215, 127.803, 238.772", \
            "22.1527, 25.6666, 32.5551, 46.2057, 73.7189, 129.143, 240.234", \
            "24.1129, 27.6546, 34.6498, 48.4796, 76.0881, 131.479, 242.453", \
            "27.4209, 30.9173, 37.9406, 51.8911, 79.6014, 135.043, 245.964", \
            "32.3971, 35.9303, 42.793, 56.5441, 84.1245, 139.624, 250.655", \
            "36.1132, 39.7442, 46.5513, 60.1189, 87.4689, 142.901, 253.962", \
            "39.1153, 42.8174, 49.6436, 63.1281, 90.2976, 145.618, 256.588", \
            "43.8368, 47.64, 54.5631, 68.0306, 95.0081, 150.089, 260.698", \
            "47.5022, 51.3844, 58.4046, 71.9199, 98.8359, 153.708, 263.904"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.508, 21.459, 24.866, 30.8449, 41.963, 63.3576, 105.983", \
            "20.2656, 22.2327, 25.6752, 31.6612, 42.7431, 64.1756, 107.049", \
            "22.3242, 24.2315, 27.6643, 33.7088, 44.8231, 66.2052, 109.021", \
            "25.9258, 27.9336, 31.4596, 37.6213, 48.8173, 70.1985, 112.93", \
            "31.068, 33.2518, 36.9813, 43.4105, 54.8578, 76.423, 119.211", \
            "34.9818, 37.2646, 41.1548, 47.8134, 59.5053, 81.3116, 124.239", \
            "38.2423, 40.6306, 44.6789, 51.5321, 63.437, 85.4992, 128.612", \
            "43.6469, 46.2568, 50.6111, 57.7962, 70.072, 92.6328, 136.182", \
            "48.1985, 51.0075, 55.6289, 63.0986, 75.7108, 98.7269, 142.744"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.518, 30.4028, 46.4895, 78.7797, 143.623, 273.13, 532.647", \
            "22.5819, 30.4625, 46.4826, 78.7838, 143.7, 273.39, 532.932", \
            "22.8603, 30.6694, 46.6212, 78.8422, 143.685, 273.262, 532.822", \
            "23.111, 30.7726, 46.7279, 78.8934, 143.675, 273.223, 532.877", \
            "23.662, 31.1681, 46.7695, 78.6185, 143.455, 273.097, 532.07", \
            "24.7229, 32.0187, 47.2252, 78.6165, 143.251, 273.067, 531.89", \
            "26.0161, 33.0333, 47.904, 78.8807, 143.131, 273.04, 531.908", \
            "28.6243, 35.1405, 49.506, 79.8312, 143.193, 272.932, 531.774", \
            "31.0263, 37.1745, 51.1877, 81.0343, 143.614, 272.854, 531.451"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3959, 14.2787, 19.8179, 30.8707, 53.1138, 98.2639, 189.713", \
            "11.4061, 14.2312, 19.8764, 30.9231, 53.0856, 98.2081, 189.927", \
            "11.7273, 14.3545, 19.9167, 30.9617, 53.1067, 98.0697, 189.813", \
            "12.7632, 15.4246, 20.7715, 31.4697, 53.5034, 98.3325, 189.807", \
            "14.7515, 17.2595, 22.5406, 33.0512, 54.818, 99.3609, 190.151", \
            "16.7549, 19.0015, 24.1901, 34.6488, 56.1769, 100.421, 190.788", \
            "18.7135, 20.8092, 25.8621, 36.2067, 57.5078, 101.469, 191.506", \
            "22.2742, 24.2492, 29.0695, 39.1544, 60.0953, 103.607, 193.095", \
            "25.3769, 27.3143, 31.9796, 41.8595, 62.5749, 105.803, 194.876"\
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
            "12.1045, 15.8162, 19.4514, 23.0254, 30.0948, 37.1102, 51.0536, 64.9283, 92.5653, 120.139, 231.032", \
            "12.6179, 16.3432, 20.0045, 23.6052, 30.7228, 37.7813, 51.8227, 65.7853, 93.5319, 121.153, 232.083", \
            "13.875, 17.4946, 21.051, 24.5867, 31.6626, 38.7416, 52.8439, 66.8295, 94.5453, 122.121, 233.034", \
            "16.0857, 20.1039, 23.821, 27.3937, 34.4091, 41.3919, 55.3184, 69.18, 96.776, 124.331, 235.486", \
            "17.8126, 22.302, 26.3884, 30.2081, 37.4416, 44.4566, 58.2774, 71.9956, 99.3685, 126.791, 237.681", \
            "19.2527, 24.113, 28.5516, 32.6643, 40.2643, 47.4525, 61.3726, 75.0767, 102.36, 129.698, 240.178", \
            "21.5782, 27.0507, 32.0589, 36.6856, 45.0893, 52.8209, 67.3694, 81.3972, 108.949, 136.322, 245.898", \
            "23.3861, 29.4163, 34.8925, 39.9391, 49.0812, 57.4177, 72.8478, 87.4513, 115.617, 143.199, 251.96", \
            "26.1936, 33.2014, 39.4607, 45.1881, 55.5724, 65.0289, 82.2926, 98.2179, 127.938, 156.195, 264.194", \
            "28.5024, 36.313, 43.2202, 49.5111, 60.9243, 71.3264, 90.2012, 107.356, 138.663, 167.77, 276.158"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.06739, 11.579, 14.0302, 16.4504, 21.2881, 26.1346, 35.8177, 45.4674, 64.6663, 83.7871, 160.577", \
            "10.1429, 12.6326, 15.0887, 17.5302, 22.4038, 27.2643, 36.9565, 46.6081, 65.8095, 84.9412, 161.93", \
            "12.3855, 14.9205, 17.3294, 19.7183, 24.5297, 29.379, 39.0941, 48.7531, 67.9095, 86.9902, 164.087", \
            "15.7087, 18.8988, 21.6906, 24.2561, 29.1556, 33.9907, 43.6185, 53.1746, 72.1554, 91.1459, 168.369", \
            "18.0811, 21.8574, 25.1918, 28.1611, 33.5308, 38.5829, 48.326, 57.8335, 76.6333, 95.4929, 172.373", \
            "19.9778, 24.2031, 28.0217, 31.414, 37.3903, 42.8176, 52.9436, 62.5998, 81.4609, 100.294, 176.706", \
            "23.0455, 27.9733, 32.5223, 36.6045, 43.7509, 50.0721, 61.4084, 71.8096, 91.4551, 110.586, 186.25", \
            "25.5252, 31.0317, 36.111, 40.7066, 48.8194, 55.9911, 68.6901, 80.0977, 101.016, 120.774, 196.243", \
            "29.3845, 35.8527, 41.7294, 47.0746, 56.6506, 65.2198, 80.4088, 93.8665, 117.696, 139.139, 215.823", \
            "32.3523, 39.6027, 46.1129, 52.0392, 62.7421, 72.4116, 89.6515, 104.892, 131.448, 154.681, 233.909"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "19.6873, 27.7724, 35.8905, 44.0045, 60.2159, 76.4215, 108.83, 141.216, 205.927, 270.636, 530.326", \
            "19.8266, 27.8788, 35.9338, 43.9998, 60.1718, 76.3791, 108.842, 141.311, 206.183, 270.986, 530.474", \
            "21.2567, 28.9146, 36.7171, 44.6078, 60.5373, 76.5819, 108.862, 141.251, 206.089, 270.912, 530.277", \
            "26.3465, 33.0439, 40.1865, 47.6365, 62.9461, 78.5246, 110.131, 142.095, 206.507, 271.135, 530.318", \
            "32.0336, 38.3947, 45.0383, 52.0454, 66.6885, 81.767, 112.611, 144.022, 207.7, 271.842, 530.163", \
            "37.4243, 43.9632, 50.4569, 57.2043, 71.3465, 85.9803, 116.041, 146.798, 209.504, 272.998, 530.22", \
            "47.589, 54.7569, 61.456, 68.1534, 81.8848, 95.9291, 124.651, 154.106, 214.658, 276.613, 530.827", \
            "57.4878, 65.1035, 72.1563, 79.0636, 92.8459, 106.643, 134.496, 162.939, 221.588, 282, 532.387", \
            "76.7645, 84.9203, 92.6184, 100.064, 114.394, 128.226, 155.388, 182.709, 238.845, 296.921, 540.124", \
            "95.4279, 103.935, 112.151, 120.072, 135.031, 149.149, 176.321, 203.282, 258.296, 315.117, 553.269"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.6319, 19.9733, 25.4007, 30.8026, 41.5701, 52.3301, 73.8326, 95.3125, 138.238, 181.148, 353.087", \
            "15.1665, 20.2417, 25.4996, 30.803, 41.4884, 52.2271, 73.7343, 95.2518, 138.279, 181.261, 353.347", \
            "17.5314, 22.1383, 27.0398, 32.069, 42.3389, 52.7659, 73.8788, 95.1956, 138.063, 180.996, 353.334", \
            "23.7076, 27.8781, 32.2837, 36.8573, 46.3338, 56.1137, 76.2633, 96.9116, 138.935, 181.362, 353.169", \
            "29.7439, 34.211, 38.5195, 42.8146, 51.6802, 60.9045, 80.0908, 99.9508, 140.814, 182.449, 352.748", \
            "35.3955, 40.4006, 44.85, 49.0554, 57.5837, 66.4141, 84.7865, 103.908, 143.624, 184.461, 353.003", \
            "46.181, 51.9862, 56.8542, 61.272, 69.815, 78.33, 95.6756, 113.684, 151.47, 190.824, 355.28", \
            "56.6588, 62.9406, 68.2022, 72.9707, 81.934, 90.5474, 107.567, 124.959, 161.34, 199.371, 359.284", \
            "76.8924, 83.8603, 89.761, 95.1668, 105.185, 114.505, 132.059, 149.177, 183.942, 220.008, 372.087", \
            "96.4173, 103.934, 110.359, 116.295, 127.319, 137.483, 156.078, 173.502, 207.746, 242.759, 389.566"\
          );
        }
      }
    }
  }
}
