/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_ss_0p63v_100c) {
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
  nom_voltage : 0.63;
  nom_temperature : 100;
  operating_conditions (ss_0p63v_100c) {
    process : 1;
    voltage : 0.63;
    temperature : 100;
  }
  default_operating_conditions : ss_0p63v_100c;
  voltage_map (VDD, 0.63);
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
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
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
      capacitance : 0.517121;
      rise_capacitance : 0.517117;
      fall_capacitance : 0.517121;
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
            "19.944, 24.2559, 32.2121, 47.5962, 77.8692, 138.27, 259.507", \
            "21.1886, 25.4904, 33.4118, 48.7565, 79.1058, 139.656, 260.97", \
            "23.8868, 28.1409, 36.0559, 51.4075, 81.8174, 142.379, 263.527", \
            "28.6882, 32.9808, 40.9305, 56.2732, 86.667, 147.257, 268.391", \
            "32.5379, 36.9186, 44.9231, 60.2569, 90.5909, 151.201, 272.407", \
            "35.7304, 40.1966, 48.2494, 63.5949, 93.8817, 154.488, 275.723", \
            "40.9032, 45.5254, 53.6653, 69.0756, 99.3171, 159.872, 281.056", \
            "45.0802, 49.8541, 58.0821, 73.574, 103.811, 164.303, 285.39", \
            "51.7279, 56.7923, 65.198, 80.84, 111.124, 171.557, 292.485", \
            "56.9998, 62.3136, 70.8874, 86.6574, 117.036, 177.507, 298.353"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0428, 25.9801, 32.6421, 44.9363, 68.726, 115.818, 210.716", \
            "23.2197, 27.1803, 33.8499, 46.1409, 70.0151, 117.321, 212.502", \
            "25.8494, 29.7723, 36.4517, 48.7597, 72.6432, 119.916, 214.949", \
            "31.0263, 35.0139, 41.738, 54.0176, 77.8433, 125.109, 220.087", \
            "35.3722, 39.4832, 46.3144, 58.6234, 82.432, 129.739, 224.758", \
            "39.0184, 43.239, 50.1859, 62.5706, 86.3935, 133.716, 228.712", \
            "44.9746, 49.362, 56.5258, 69.1178, 92.9974, 140.284, 235.113", \
            "49.8606, 54.3854, 61.7487, 74.555, 98.4894, 145.713, 240.369", \
            "57.9134, 62.6879, 70.397, 83.5614, 107.603, 154.782, 249.246", \
            "64.6562, 69.6466, 77.6276, 91.0607, 115.257, 162.536, 256.98"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.2419, 22.3243, 38.8375, 72.5596, 140.866, 277.967, 551.749", \
            "14.198, 22.3356, 38.8586, 72.5913, 140.897, 277.821, 551.475", \
            "14.2426, 22.3662, 38.8971, 72.5798, 140.809, 277.723, 551.237", \
            "14.8863, 22.8085, 39.1725, 72.7163, 140.831, 277.759, 551.383", \
            "15.7255, 23.4536, 39.5967, 72.9477, 140.914, 277.768, 551.616", \
            "16.5767, 24.1491, 40.081, 73.2181, 141.015, 277.781, 551.797", \
            "18.216, 25.555, 41.1244, 73.8337, 141.276, 277.856, 552.006", \
            "19.7643, 26.9278, 42.2047, 74.5243, 141.619, 277.999, 552.114", \
            "22.6345, 29.5242, 44.3602, 76.0483, 142.523, 278.477, 552.306", \
            "25.2597, 31.9235, 46.4401, 77.666, 143.641, 279.186, 552.638"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8436, 18.7528, 30.4985, 54.4653, 103.17, 201.708, 399.621", \
            "12.8109, 18.8071, 30.5222, 54.4428, 103.158, 201.744, 399.657", \
            "12.7458, 18.7695, 30.5159, 54.4365, 103.132, 201.824, 399.577", \
            "13.3872, 19.2088, 30.7886, 54.6057, 103.211, 201.856, 399.466", \
            "14.3981, 20.0484, 31.4146, 55.0086, 103.404, 201.87, 399.571", \
            "15.4427, 20.9763, 32.1736, 55.5166, 103.664, 201.934, 399.718", \
            "17.3719, 22.7469, 33.7111, 56.5934, 104.268, 202.167, 399.945", \
            "19.0662, 24.3188, 35.1298, 57.6432, 104.916, 202.476, 400.091", \
            "21.9884, 27.0372, 37.6509, 59.6513, 106.303, 203.248, 400.364", \
            "24.5653, 29.4418, 39.9131, 61.5964, 107.801, 204.219, 400.793"\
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
      capacitance : 0.593595;
      rise_capacitance : 0.593584;
      fall_capacitance : 0.593595;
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "7.88449, 11.767, 15.6091, 19.4223, 27.0116, 34.5733, 49.6547, 64.7305, 94.9341, 125.161, 185.511, 245.682", \
            "9.17969, 13.021, 16.7831, 20.5546, 28.1375, 35.7416, 50.9467, 66.1332, 96.4693, 126.742, 187.095, 247.222", \
            "11.663, 15.7452, 19.5285, 23.2653, 30.7762, 38.3699, 53.6527, 68.8994, 99.2206, 129.429, 189.731, 249.894", \
            "15.2804, 20.5228, 24.9503, 28.9745, 36.5769, 44.0489, 58.9995, 73.9728, 104.004, 134.166, 194.702, 255.166", \
            "17.8992, 24.2299, 29.4502, 33.9954, 42.1334, 49.7613, 64.5658, 79.2973, 109.067, 139.209, 199.957, 260.6", \
            "20.071, 27.2474, 33.1759, 38.28, 47.1704, 55.1942, 70.2198, 84.9069, 114.525, 144.602, 205.359, 265.989", \
            "23.6983, 32.1293, 39.2014, 45.3156, 55.8055, 64.9223, 81.0848, 96.1778, 125.903, 155.869, 216.333, 276.627", \
            "26.71, 36.1348, 44.1188, 51.067, 63.0046, 73.2823, 90.9924, 106.891, 137.189, 167.216, 227.414, 287.337", \
            "29.3066, 39.6039, 48.3713, 56.0327, 69.2528, 80.6419, 100.005, 116.888, 148.056, 178.333, 238.482, 298.176", \
            "31.6089, 42.7023, 52.1756, 60.4776, 74.8616, 87.2912, 108.284, 126.21, 158.421, 189.099, 249.423, 309.047", \
            "35.614, 48.1553, 58.8982, 68.3575, 84.8374, 99.1406, 123.145, 143.138, 177.661, 209.436, 270.623, 330.488"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "6.64882, 9.67764, 12.6748, 15.6408, 21.5349, 27.4363, 39.2712, 51.1057, 74.7528, 98.3762, 145.578, 192.756", \
            "7.97827, 10.9968, 13.9251, 16.8567, 22.7637, 28.7055, 40.6004, 52.4693, 76.1563, 99.8109, 147.103, 194.322", \
            "10.3151, 13.6929, 16.7143, 19.6387, 25.4872, 31.4143, 43.3576, 55.273, 78.9815, 102.634, 149.922, 197.094", \
            "13.4861, 18.0747, 21.865, 25.1915, 31.2663, 37.1384, 48.8292, 60.5312, 84.0374, 107.68, 155.09, 202.272", \
            "15.6456, 21.2665, 25.8783, 29.8075, 36.5866, 42.7361, 54.439, 65.9915, 89.335, 113.003, 160.6, 207.806", \
            "17.3751, 23.805, 29.1089, 33.6263, 41.268, 47.9188, 60.0056, 71.6244, 94.9475, 118.614, 166.224, 213.311", \
            "20.1592, 27.8636, 34.2588, 39.7676, 49.078, 56.9459, 70.4472, 82.7139, 106.464, 130.156, 177.433, 223.994", \
            "22.3395, 31.0973, 38.3662, 44.6684, 55.4181, 64.4969, 79.7194, 93.0044, 117.676, 141.605, 188.661, 234.788", \
            "24.0985, 33.7608, 41.7802, 48.7568, 60.7558, 70.9523, 87.9197, 102.362, 128.257, 152.67, 199.886, 245.882", \
            "25.5607, 36.0033, 44.686, 52.262, 65.3745, 76.5912, 95.2334, 110.865, 138.15, 163.238, 210.968, 257.111", \
            "27.9073, 39.6324, 49.4495, 58.0733, 73.1315, 86.1414, 107.832, 125.77, 156.026, 182.809, 232.284, 279.295"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "11.6855, 20.1734, 28.7511, 37.2651, 54.225, 71.1983, 105.233, 139.32, 207.515, 275.655, 411.576, 546.772", \
            "12.2411, 20.3029, 28.7232, 37.1891, 54.1652, 71.1913, 105.344, 139.543, 207.905, 276.157, 412.293, 547.786", \
            "14.5509, 21.7868, 29.6949, 37.8473, 54.4629, 71.2779, 105.22, 139.359, 207.696, 275.89, 411.922, 547.622", \
            "19.9144, 26.5837, 33.6833, 41.1246, 56.705, 72.8452, 105.988, 139.643, 207.284, 274.961, 410.569, 546.725", \
            "24.6208, 31.8167, 38.757, 45.7944, 60.5106, 75.9304, 108.029, 140.938, 207.615, 274.831, 410.404, 547.165", \
            "28.7, 36.8389, 44.0669, 51.0035, 65.1557, 79.9645, 111.045, 143.168, 208.772, 275.419, 410.739, 547.777", \
            "35.7475, 45.7346, 54.0439, 61.365, 75.2997, 89.4624, 119.11, 149.913, 213.393, 278.551, 412.181, 548.439", \
            "41.9967, 53.3613, 62.8613, 70.9627, 85.5369, 99.7072, 128.692, 158.572, 220.19, 283.72, 414.842, 549.32", \
            "47.8044, 60.2245, 70.8524, 79.8578, 95.4756, 110.022, 138.849, 168.119, 228.233, 290.287, 418.881, 551.358", \
            "53.309, 66.6446, 78.3224, 88.2374, 105.038, 120.134, 149.107, 178.001, 236.96, 297.789, 424.151, 554.737", \
            "63.6536, 78.7506, 92.337, 103.942, 123.1, 139.458, 169.177, 197.789, 255.287, 314.388, 437.358, 564.828"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "8.4348, 14.5376, 20.6797, 26.8016, 39.0217, 51.2532, 75.7664, 100.303, 149.352, 198.335, 296.108, 393.544", \
            "9.00967, 14.6993, 20.6839, 26.7526, 38.9597, 51.1951, 75.735, 100.332, 149.521, 198.61, 296.546, 394.128", \
            "11.3312, 16.3806, 21.8947, 27.6522, 39.4684, 51.4455, 75.7028, 100.22, 149.452, 198.6, 296.575, 394.296", \
            "16.2997, 21.2404, 26.1937, 31.3467, 42.21, 53.5122, 76.8391, 100.696, 149.014, 197.622, 295.265, 393.383", \
            "20.5481, 26.0949, 31.1222, 36.0659, 46.3428, 57.0887, 79.4429, 102.453, 149.519, 197.451, 294.812, 393.307", \
            "24.4024, 30.6628, 36.0458, 41.0361, 51.0507, 61.4188, 82.9877, 105.251, 151.126, 198.33, 295.186, 393.721", \
            "31.5424, 39.0248, 45.2992, 50.7117, 60.8365, 70.9546, 91.6777, 112.93, 156.852, 202.508, 297.421, 394.85", \
            "38.1409, 46.5834, 53.7334, 59.7297, 70.433, 80.758, 101.366, 122.106, 164.587, 208.765, 301.182, 396.721", \
            "44.3121, 53.584, 61.5629, 68.189, 79.6855, 90.4605, 111.364, 131.89, 173.316, 216.223, 306.251, 399.824", \
            "50.1463, 60.198, 68.9712, 76.2395, 88.6236, 99.9612, 121.36, 141.837, 182.496, 224.371, 312.347, 404.144", \
            "61.0668, 72.6822, 82.975, 91.5194, 105.752, 118.291, 140.838, 161.456, 201.177, 241.603, 326.528, 415.514"\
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
      capacitance : 0.470761;
      rise_capacitance : 0.470761;
      fall_capacitance : 0.46456;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.496753;
      rise_capacitance : 0.496731;
      fall_capacitance : 0.496753;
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
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.0058, 10.4557, 11.9137, 14.7985, 17.6541, 23.329, 28.9902, 40.3242, 51.6571, 74.2972, 96.9299, 187.451", \
            "10.2437, 11.7188, 13.1812, 16.0672, 18.9326, 24.6344, 30.3095, 41.6239, 52.9151, 75.4834, 98.0651, 188.461", \
            "12.8515, 14.3773, 15.8403, 18.6904, 21.5169, 27.1673, 32.822, 44.1531, 55.5006, 78.1893, 100.834, 191.113", \
            "17.1612, 19.0289, 20.7743, 24.0375, 27.0897, 32.828, 38.3766, 49.4895, 60.7576, 83.519, 106.322, 196.954", \
            "20.4277, 22.6486, 24.7316, 28.5764, 32.059, 38.2831, 44.0168, 55.1561, 66.333, 88.9378, 111.682, 202.304", \
            "23.1569, 25.677, 28.0481, 32.4089, 36.3171, 43.1571, 49.2714, 60.7473, 71.9901, 94.5064, 117.133, 207.369", \
            "27.8269, 30.8274, 33.6445, 38.8005, 43.4061, 51.4312, 58.4743, 71.131, 82.9505, 105.816, 128.408, 217.686", \
            "31.915, 35.294, 38.4482, 44.1978, 49.3424, 58.3843, 66.3551, 80.4549, 93.2041, 116.991, 139.885, 228.616", \
            "39.1012, 43.067, 46.7298, 53.3945, 59.399, 70.1474, 79.8062, 96.8429, 111.77, 138.156, 162.254, 251.284", \
            "45.4494, 49.899, 53.9813, 61.4263, 68.1905, 80.4521, 91.5951, 111.277, 128.287, 157.414, 183.009, 273.555"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.86274, 9.17034, 10.4806, 13.0808, 15.6566, 20.7674, 25.8755, 36.1396, 46.4118, 66.9056, 87.3727, 169.521", \
            "8.74038, 10.0802, 11.3859, 13.9653, 16.5449, 21.6992, 26.8409, 37.1093, 47.357, 67.8114, 88.2575, 170.357", \
            "10.2334, 11.7034, 13.0655, 15.6735, 18.2553, 23.4182, 28.5733, 38.8518, 49.0984, 69.5522, 89.994, 172.032", \
            "12.157, 13.9502, 15.6042, 18.6697, 21.5208, 26.8769, 32.0405, 42.2507, 52.4693, 72.9697, 93.4862, 175.566", \
            "13.3985, 15.4918, 17.4124, 20.9433, 24.1542, 29.9626, 35.3573, 45.749, 56.021, 76.5421, 97.059, 179.015", \
            "14.2881, 16.6629, 18.8149, 22.7501, 26.3062, 32.6427, 38.391, 49.164, 59.5908, 80.1779, 100.669, 182.354", \
            "15.4008, 18.3035, 20.8771, 25.5152, 29.6796, 37.0398, 43.5777, 55.3693, 66.3354, 87.351, 107.932, 189.161", \
            "15.9512, 19.3158, 22.2696, 27.5261, 32.2138, 40.4864, 47.7898, 60.706, 72.3933, 94.1843, 115.104, 196.373", \
            "16.2369, 20.3096, 23.8817, 30.1724, 35.7333, 45.5476, 54.2123, 69.3235, 82.6165, 106.459, 128.525, 211.202", \
            "16.0951, 20.6687, 24.6972, 31.7891, 38.0523, 49.1248, 58.9226, 75.9634, 90.7852, 116.79, 140.24, 225.32"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.1213, 16.2984, 19.5106, 25.9208, 32.3118, 45.0798, 57.8358, 83.3233, 108.806, 159.813, 210.871, 414.477", \
            "13.575, 16.6191, 19.723, 25.9976, 32.3208, 45.0214, 57.7382, 83.179, 108.639, 159.641, 210.708, 414.359", \
            "15.5629, 18.3444, 21.1873, 27.0562, 33.1052, 45.4747, 58.0056, 83.2615, 108.651, 159.613, 210.616, 413.67", \
            "20.5438, 23.2714, 25.9184, 31.2757, 36.8115, 48.3466, 60.2803, 84.7458, 109.655, 160.182, 211.094, 414.647", \
            "25.197, 28.2277, 31.0025, 36.2969, 41.5769, 52.4916, 63.8524, 87.3847, 111.581, 161.154, 211.559, 415.07", \
            "29.3815, 32.7994, 35.8242, 41.3188, 46.5798, 57.2112, 68.1912, 90.9542, 114.455, 162.908, 212.539, 414.992", \
            "36.7439, 40.8606, 44.4184, 50.5961, 56.2213, 67.054, 77.8486, 99.7692, 122.23, 168.67, 216.665, 415.528", \
            "43.278, 47.9336, 51.9401, 58.8443, 65.0529, 76.6563, 87.7694, 109.549, 131.414, 176.373, 222.991, 417.901", \
            "55.0453, 60.4948, 65.1862, 73.3846, 80.874, 94.556, 106.885, 129.372, 150.85, 194.102, 238.844, 426.97", \
            "65.8476, 71.9404, 77.2073, 86.5925, 95.2975, 111.007, 124.64, 148.256, 169.888, 212.475, 256.167, 439.319"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.1673, 12.9477, 15.7138, 21.2029, 26.6764, 37.6505, 48.651, 70.6636, 92.6598, 136.624, 180.608, 356.521", \
            "10.4789, 13.185, 15.893, 21.3018, 26.7229, 37.6267, 48.5786, 70.5297, 92.5034, 136.488, 180.497, 356.306", \
            "11.8711, 14.384, 16.9255, 22.1059, 27.3764, 38.0687, 48.8737, 70.6631, 92.5935, 136.617, 180.629, 356", \
            "15.5906, 17.9798, 20.3483, 25.1732, 30.1153, 40.2684, 50.6647, 71.8753, 93.4299, 137.067, 180.926, 356.282", \
            "19.3529, 21.844, 24.2314, 28.9607, 33.7289, 43.4891, 53.5105, 74.0524, 95.0411, 137.867, 181.284, 356.476", \
            "22.9706, 25.6432, 28.1246, 32.8932, 37.61, 47.1657, 56.9281, 76.912, 97.3627, 139.307, 182.144, 356.62", \
            "29.7885, 32.8657, 35.5878, 40.5774, 45.3814, 54.9156, 64.4776, 83.7932, 103.454, 143.905, 185.575, 357.529", \
            "36.1701, 39.6162, 42.5766, 47.8472, 52.8585, 62.6599, 72.2935, 91.3851, 110.594, 149.993, 190.688, 359.692", \
            "48.1089, 52.137, 55.5274, 61.4254, 67.0031, 77.68, 87.7917, 107.065, 125.93, 164.127, 203.456, 367.206", \
            "59.4747, 63.9476, 67.7229, 74.2999, 80.5059, 92.1479, 102.84, 122.566, 141.408, 179.033, 217.523, 377.377"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.22511, 11.273, 14.2179, 17.108, 22.8202, 28.497, 39.8374, 51.1823, 73.861, 96.4995, 187.012", \
            "9.48888, 12.4282, 15.301, 18.1814, 23.9471, 29.6934, 41.1462, 52.5651, 75.3072, 97.9458, 188.438", \
            "11.9365, 15.0532, 17.9221, 20.7657, 26.4811, 32.2276, 43.716, 55.1371, 77.8134, 100.414, 191.497", \
            "15.5729, 19.705, 23.1105, 26.1528, 31.8931, 37.5676, 48.9164, 60.2121, 82.7074, 105.282, 197.255", \
            "18.2182, 23.2494, 27.3354, 30.8267, 37.0485, 42.9352, 54.4011, 65.6534, 87.9576, 110.392, 202.286", \
            "20.4284, 26.1258, 30.7992, 34.7853, 41.7277, 48.0657, 59.9766, 71.3562, 93.5781, 115.844, 207.123", \
            "24.2158, 30.8974, 36.4866, 41.3501, 49.8056, 57.2891, 70.6116, 82.6513, 105.218, 127.372, 217.163", \
            "27.5184, 34.9798, 41.2562, 46.802, 56.5441, 65.1269, 80.0476, 93.0677, 116.601, 139.055, 227.923", \
            "30.5029, 38.6376, 45.4722, 51.5604, 62.346, 71.8727, 88.3197, 102.448, 127.328, 150.398, 239.091", \
            "33.2486, 41.9887, 49.3087, 55.855, 67.5153, 77.854, 95.7041, 110.958, 137.351, 161.224, 250.364", \
            "38.208, 48.0369, 56.2162, 63.5506, 76.6904, 88.4142, 108.76, 126.132, 155.59, 181.299, 272.54"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.61549, 10.3172, 12.9373, 15.5223, 20.6583, 25.777, 36.0188, 46.2761, 66.791, 87.2628, 169.108", \
            "8.84298, 11.4545, 13.9998, 16.5651, 21.7343, 26.9025, 37.222, 47.531, 68.0899, 88.5491, 170.284", \
            "10.851, 13.779, 16.3977, 18.9545, 24.0828, 29.2402, 39.5581, 49.8439, 70.3329, 90.7749, 173.145", \
            "13.5229, 17.5062, 20.7618, 23.6538, 29.0437, 34.2697, 44.531, 54.6727, 74.9162, 95.2978, 178.459", \
            "15.2902, 20.1245, 24.0728, 27.4922, 33.5507, 39.1237, 49.6344, 59.778, 79.8509, 100.092, 183.05", \
            "16.6523, 22.1218, 26.6365, 30.5664, 37.4168, 43.5105, 54.5722, 64.9206, 85.0139, 105.139, 187.437", \
            "18.7143, 25.1786, 30.5681, 35.3418, 43.6759, 50.9294, 63.5253, 74.71, 95.4497, 115.631, 196.529", \
            "20.2224, 27.5239, 33.6042, 39.0273, 48.5599, 56.8645, 71.1104, 83.4314, 105.446, 126.122, 206.353", \
            "21.3841, 29.4102, 36.0806, 42.0334, 52.5295, 61.7226, 77.5197, 91.0707, 114.703, 136.191, 216.628", \
            "22.3247, 30.9737, 38.1633, 44.5712, 55.8779, 65.8343, 83.0478, 97.8161, 123.192, 145.681, 227.036", \
            "23.8207, 33.4785, 41.5386, 48.7126, 61.3899, 72.6515, 92.3616, 109.374, 138.191, 162.894, 247.454"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.172, 17.4807, 23.9012, 30.2983, 43.0334, 55.7463, 81.2315, 106.808, 158.048, 209.229, 412.564", \
            "11.4948, 17.4964, 23.8146, 30.187, 42.9476, 55.7153, 81.3311, 107.039, 158.491, 209.797, 413.309", \
            "13.6232, 19.0123, 24.9579, 31.0886, 43.5228, 56.0501, 81.3246, 106.821, 158.073, 209.323, 413.234", \
            "18.92, 23.9563, 29.2939, 34.8643, 46.3702, 58.1717, 82.4586, 107.372, 158.038, 209.03, 413.297", \
            "23.5353, 29.1432, 34.5082, 39.8554, 50.7067, 61.8739, 85.1579, 109.344, 159.044, 209.475, 413.55", \
            "27.4743, 33.9163, 39.6536, 45.0441, 55.589, 66.3302, 88.7887, 112.251, 160.806, 210.461, 413.653", \
            "34.3098, 42.16, 48.7878, 54.6188, 65.3543, 75.8789, 97.4505, 119.828, 166.289, 214.286, 414.282", \
            "40.4933, 49.258, 56.6469, 63.0807, 74.64, 85.5672, 107.134, 128.968, 173.903, 220.44, 416.395", \
            "46.3429, 55.7412, 63.7779, 70.8526, 83.5249, 95.1977, 117.319, 138.991, 182.882, 228.218, 420.061", \
            "51.995, 61.9084, 70.5352, 78.249, 92.1288, 104.689, 127.643, 149.383, 192.578, 236.95, 424.96", \
            "62.9865, 73.8792, 83.6394, 92.5796, 108.779, 123.097, 147.9, 170.1, 212.604, 255.62, 437.184"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.1924, 15.6414, 21.1644, 26.6768, 37.6752, 48.6576, 70.6422, 92.6742, 136.783, 180.835, 356.326", \
            "10.6373, 15.7791, 21.1669, 26.6276, 37.6015, 48.593, 70.6434, 92.7694, 137.033, 181.14, 356.522", \
            "12.8347, 17.5142, 22.5186, 27.7006, 38.2734, 48.9778, 70.6648, 92.5909, 136.677, 180.762, 356.988", \
            "17.6462, 22.3945, 27.0552, 31.7733, 41.428, 51.3771, 72.035, 93.3286, 136.707, 180.475, 357.364", \
            "21.7915, 27.1135, 31.9693, 36.6109, 45.8102, 55.2577, 75.0643, 95.6769, 138.023, 181.106, 357.27", \
            "25.5291, 31.4482, 36.6783, 41.4589, 50.5874, 59.8094, 79.0478, 99.0551, 140.282, 182.505, 357.092", \
            "32.449, 39.2851, 45.1928, 50.419, 60.0079, 69.3332, 88.1639, 107.361, 146.728, 187.331, 357.772", \
            "38.9535, 46.4486, 52.8552, 58.531, 68.8909, 78.7113, 97.7988, 116.687, 154.908, 194.301, 360.526", \
            "45.1757, 53.219, 60.0505, 66.1539, 77.3582, 87.8275, 107.523, 126.427, 164.025, 202.558, 365.037", \
            "51.1952, 59.7446, 66.9838, 73.5021, 85.5456, 96.7004, 117.153, 136.25, 173.551, 211.477, 370.783", \
            "62.8434, 72.3826, 80.4484, 87.7757, 101.381, 113.818, 135.821, 155.521, 192.774, 229.982, 384.466"\
          );
        }
      }
    }
  }
}
