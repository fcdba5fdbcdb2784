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
            "40.4758, 48.6178, 63.6008, 92.7973, 150.697, 266.095, 497.65", \
            "42.3501, 50.5591, 65.5214, 94.7831, 152.97, 268.84, 500.98", \
            "46.0541, 54.3196, 69.2989, 98.6102, 156.844, 272.729, 504.997", \
            "53.6783, 62.0519, 77.0396, 106.332, 164.543, 280.388, 512.787", \
            "68.6931, 77.4111, 92.6313, 121.948, 180.157, 295.939, 527.908", \
            "95.9718, 105.221, 120.87, 150.34, 208.513, 324.197, 555.3", \
            "120.293, 129.798, 145.561, 174.974, 233, 348.63, 579.306", \
            "142.572, 152.124, 167.741, 196.9, 254.729, 370.378, 600.974"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "47.2288, 54.7861, 67.802, 92.245, 139.746, 233.545, 422.439", \
            "48.9694, 56.5344, 69.4762, 93.9029, 141.572, 235.586, 424.396", \
            "52.2744, 59.9006, 72.903, 97.4242, 145.131, 238.925, 427.176", \
            "59.1546, 66.9065, 79.9472, 104.496, 152.196, 245.89, 434.169", \
            "72.765, 80.9055, 94.1937, 118.845, 166.583, 260.286, 448.561", \
            "97.1325, 105.964, 119.776, 144.699, 192.429, 286.091, 473.976", \
            "118.129, 127.403, 141.475, 166.445, 214.066, 307.726, 495.342", \
            "136.783, 146.276, 160.375, 185.231, 232.753, 326.517, 514.058"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.9502, 40.7207, 70.4657, 130.84, 253.206, 499.285, 990.863", \
            "26.0953, 40.871, 70.806, 131.448, 253.954, 500.053, 992.328", \
            "26.032, 40.7674, 70.9714, 131.828, 254.237, 499.999, 992.432", \
            "26.2269, 40.5949, 70.8351, 131.773, 254.077, 499.618, 992.221", \
            "27.549, 41.1184, 70.7957, 131.447, 253.623, 499.203, 992.034", \
            "30.7753, 43.4098, 72.0702, 131.822, 253.457, 498.959, 991.825", \
            "33.7747, 45.9377, 73.963, 132.97, 253.992, 499.189, 991.858", \
            "36.4592, 48.3513, 75.9622, 134.426, 254.919, 499.761, 992.18"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.9264, 36.247, 58.4708, 103.097, 193.608, 376.658, 743.331", \
            "25.0289, 36.3281, 58.639, 103.374, 194.049, 377.268, 744.284", \
            "24.9861, 36.2702, 58.8189, 103.661, 194.244, 377.262, 744.254", \
            "25.1831, 36.1, 58.6599, 103.52, 193.938, 376.835, 744.184", \
            "26.4945, 36.6094, 58.579, 103.135, 193.237, 376.068, 744.016", \
            "29.9299, 39.3209, 60.4363, 104.054, 193.274, 375.616, 743.66", \
            "33.3183, 42.4764, 63.1549, 106.052, 194.495, 376.225, 743.857", \
            "36.4449, 45.5274, 65.9583, 108.389, 196.27, 377.461, 744.61"\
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
            "14.7327, 18.3348, 21.9357, 29.1753, 36.4296, 50.8871, 65.278, 94.0077, 122.782, 238.374, 468.753", \
            "16.3572, 20.0263, 23.6678, 30.9685, 38.2858, 52.8992, 67.4722, 96.5432, 125.547, 241.016, 469.689", \
            "19.7441, 23.4656, 27.1345, 34.4519, 41.7644, 56.3658, 70.9419, 100.024, 129.017, 244.419, 473.837", \
            "26.8274, 30.7955, 34.4831, 41.6423, 48.7631, 63.0893, 77.507, 106.39, 135.232, 250.616, 482.52", \
            "33.2764, 37.8064, 41.717, 48.9574, 56.0267, 70.2498, 84.6153, 113.411, 142.144, 257.307, 490.205", \
            "38.8026, 44.0817, 48.4093, 56.0369, 63.2701, 77.6472, 92.0838, 120.889, 149.543, 264.373, 497.399", \
            "43.5528, 49.6633, 54.5302, 62.7687, 70.3341, 85.0635, 99.66, 128.538, 157.132, 271.616, 504.394", \
            "47.7076, 54.6706, 60.1422, 69.1355, 77.1483, 92.366, 107.185, 136.185, 164.742, 278.927, 511.357", \
            "54.7646, 63.3802, 70.1246, 80.8467, 89.9516, 106.392, 121.782, 151.146, 179.708, 293.543, 525.435", \
            "60.7172, 70.8519, 78.8455, 91.3878, 101.7, 119.531, 135.596, 165.46, 194.139, 307.98, 539.723", \
            "65.9685, 77.4857, 86.6563, 100.987, 112.526, 131.805, 148.604, 179.082, 207.981, 322.143, 554.09", \
            "75.1785, 89.129, 100.411, 118.056, 131.941, 154.096, 172.447, 204.403, 233.995, 349.505, 582.612"\
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "12.6521, 15.5713, 18.4673, 24.2833, 30.1344, 41.8552, 53.5585, 76.9478, 100.37, 194.353, 381.534", \
            "14.3549, 17.4126, 20.4064, 26.3375, 32.2511, 44.0552, 55.8541, 79.4726, 103.079, 196.976, 383.039", \
            "18.1565, 21.2272, 24.2387, 30.2057, 36.1427, 47.9709, 59.7781, 83.3598, 106.874, 200.334, 386.81", \
            "25.9746, 29.1472, 32.1685, 38.081, 43.9382, 55.6304, 67.3418, 90.7352, 114.032, 207.08, 395.64", \
            "33.2506, 36.7902, 39.9769, 45.9942, 51.8532, 63.5113, 75.1989, 98.5171, 121.709, 214.616, 404.264", \
            "39.7907, 43.8622, 47.3558, 53.6905, 59.7083, 71.5349, 83.3004, 106.636, 129.776, 222.594, 412.523", \
            "45.6919, 50.391, 54.2934, 61.1185, 67.4268, 79.5789, 91.4896, 114.888, 137.996, 230.729, 420.518", \
            "51.0848, 56.463, 60.8404, 68.2782, 74.9697, 87.5521, 99.6512, 123.14, 146.228, 238.887, 428.379", \
            "60.7427, 67.5353, 72.9652, 81.8418, 89.4639, 103.09, 115.647, 139.384, 162.473, 255.085, 443.992", \
            "69.3277, 77.5311, 84.0596, 94.5021, 103.159, 117.953, 131.037, 155.113, 178.274, 271.021, 459.602", \
            "77.1619, 86.734, 94.3533, 106.386, 116.107, 132.119, 145.778, 170.283, 193.59, 286.66, 475.196", \
            "91.286, 103.436, 113.136, 128.25, 140.064, 158.531, 173.432, 199.032, 222.839, 317.01, 506.109"\
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "21.1319, 28.8988, 36.5589, 51.8251, 67.1184, 97.7707, 128.4, 189.492, 250.533, 495.831, 984.958", \
            "21.0991, 28.9123, 36.6208, 51.9829, 67.3719, 98.2539, 129.182, 190.935, 252.484, 497.509, 982.276", \
            "21.6121, 29.2439, 36.8208, 51.9632, 67.1671, 97.8096, 128.686, 190.7, 252.692, 498.971, 984.439", \
            "24.9262, 31.9274, 38.9202, 53.0563, 67.4493, 96.9714, 127.246, 188.941, 251.095, 498.308, 986.778", \
            "29.913, 36.6065, 43.1479, 56.3343, 69.8757, 98.1016, 127.531, 188.329, 250.104, 497.038, 987.398", \
            "35.2096, 41.9019, 48.2155, 60.7303, 73.5815, 100.644, 129.191, 188.8, 249.855, 495.863, 987.701", \
            "40.4114, 47.2933, 53.5483, 65.6238, 77.932, 103.983, 131.676, 189.976, 250.119, 494.65, 987.28", \
            "45.4568, 52.6311, 58.9329, 70.7259, 82.5955, 107.755, 134.648, 191.639, 250.799, 493.494, 986.259", \
            "55.1781, 63.0473, 69.5909, 81.0866, 92.2797, 115.931, 141.415, 196.005, 253.268, 491.929, 983.606", \
            "64.6149, 73.1814, 80.0221, 91.3925, 102.071, 124.492, 148.813, 201.404, 257.041, 491.852, 981.427", \
            "73.9419, 83.1585, 90.2794, 101.574, 111.827, 133.226, 156.593, 207.568, 261.881, 493.339, 980.372", \
            "92.5925, 102.941, 110.485, 121.585, 131.125, 150.915, 172.851, 221.477, 273.89, 500.231, 982.047"\
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "15.7273, 21.4832, 27.2029, 38.6093, 49.998, 72.7325, 95.4499, 140.936, 186.506, 369.233, 733.086", \
            "15.6059, 21.4377, 27.2382, 38.7574, 50.2109, 73.0513, 95.9212, 141.804, 187.687, 370.221, 732.921", \
            "15.9652, 21.5656, 27.238, 38.6164, 49.9862, 72.762, 95.6562, 141.635, 187.551, 369.767, 733.118", \
            "18.6264, 23.6963, 28.9118, 39.5225, 50.2663, 72.144, 94.5163, 140.071, 185.877, 367.924, 733.408", \
            "22.7141, 27.5987, 32.4929, 42.335, 52.3427, 73.0783, 94.7096, 139.493, 185.002, 367.076, 734.569", \
            "27.1773, 32.1132, 36.8406, 46.0822, 55.4504, 75.148, 96.0389, 139.888, 184.887, 366.638, 735.719", \
            "31.6464, 36.7659, 41.4386, 50.2343, 59.071, 77.8561, 98.0373, 140.866, 185.199, 366.119, 735.993", \
            "36.0338, 41.3997, 46.0863, 54.5502, 62.9418, 80.9166, 100.43, 142.225, 185.818, 365.515, 735.458", \
            "44.561, 50.4611, 55.2693, 63.2927, 70.9814, 87.5799, 105.905, 145.768, 187.88, 364.605, 733.276", \
            "52.8727, 59.2688, 64.2302, 71.9851, 79.1396, 94.6183, 111.95, 150.166, 190.975, 364.704, 731.161", \
            "61.0975, 67.9359, 73.0362, 80.5928, 87.3136, 101.864, 118.372, 155.232, 194.963, 366.027, 729.95", \
            "77.5696, 85.1585, 90.4441, 97.6231, 103.63, 116.71, 131.954, 166.8, 204.961, 371.931, 730.918"\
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
            "16.2934, 21.6289, 27.1467, 32.6832, 43.6742, 54.5522, 97.685, 140.85, 184.102, 356.884", \
            "17.9386, 23.3654, 28.9357, 34.4887, 45.4713, 56.3385, 99.5756, 142.952, 186.401, 359.451", \
            "21.3686, 26.83, 32.467, 38.0551, 49.0414, 59.8848, 103.127, 146.578, 190.038, 362.504", \
            "24.9893, 30.4715, 36.1242, 41.7194, 52.7014, 63.5305, 106.779, 150.308, 193.823, 366.122", \
            "28.6273, 34.2139, 39.8864, 45.4841, 56.4585, 67.2741, 110.486, 154.031, 197.575, 369.861", \
            "35.5027, 41.5549, 47.3929, 53.0644, 64.086, 74.9024, 118.024, 161.478, 204.972, 377.151", \
            "41.6096, 48.3742, 54.5764, 60.453, 71.6615, 82.5501, 125.675, 169.001, 212.37, 384.234", \
            "51.7577, 60.2753, 67.6053, 74.2095, 86.197, 97.463, 140.974, 184.14, 227.264, 398.352", \
            "60.0015, 70.326, 78.9867, 86.5406, 99.6727, 111.555, 155.876, 199.079, 242.089, 412.677", \
            "73.4041, 86.9898, 98.2411, 107.805, 123.636, 137.112, 183.876, 227.695, 270.92, 441.668", \
            "84.6499, 101.057, 114.608, 126.031, 144.529, 159.711, 209.49, 254.448, 298.323, 470.332"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.5627, 22.2663, 28.1199, 34.012, 45.7561, 57.4008, 103.559, 149.731, 195.987, 380.942", \
            "18.4654, 24.2373, 30.1178, 36.0051, 47.7165, 59.3519, 105.756, 152.286, 198.82, 384.011", \
            "21.887, 27.7932, 33.7509, 39.655, 51.3223, 62.9005, 109.267, 155.853, 202.403, 387.217", \
            "25.2351, 31.2111, 37.201, 43.1125, 54.7637, 66.3174, 112.653, 159.274, 205.873, 390.785", \
            "28.4861, 34.5471, 40.5684, 46.492, 58.1464, 69.693, 115.991, 162.611, 209.245, 394.36", \
            "34.5989, 40.9562, 47.1123, 53.1103, 64.833, 76.4003, 122.628, 169.15, 215.744, 401.029", \
            "40.1615, 46.976, 53.3869, 59.5425, 71.4302, 83.0709, 129.298, 175.686, 222.157, 407.293", \
            "49.886, 57.9052, 65.0904, 71.7655, 84.247, 96.1907, 142.696, 188.9, 235.134, 419.736", \
            "58.2588, 67.6305, 75.7615, 83.1126, 96.426, 108.827, 155.919, 202.117, 248.242, 432.504", \
            "72.5118, 84.5993, 94.7042, 103.536, 118.798, 132.343, 181.19, 227.823, 274.105, 458.51", \
            "84.688, 99.3688, 111.357, 121.624, 138.855, 153.631, 204.643, 252.111, 298.881, 484.163"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "22.7279, 34.212, 45.7593, 57.3298, 80.4754, 103.59, 195.847, 288.104, 380.364, 746.685", \
            "22.7586, 34.274, 45.8661, 57.471, 80.6213, 103.684, 195.656, 287.857, 380.278, 748.131", \
            "22.8626, 34.2501, 45.8726, 57.5101, 80.6807, 103.718, 195.389, 287.076, 378.894, 745.551", \
            "23.8236, 34.7474, 46.1798, 57.7158, 80.8039, 103.833, 195.542, 287.109, 378.75, 746.042", \
            "25.5206, 35.8645, 46.9631, 58.286, 81.136, 104.053, 195.634, 287.188, 378.937, 748.147", \
            "30.1127, 39.408, 49.7357, 60.5064, 82.6191, 105.059, 195.647, 286.89, 378.833, 751.981", \
            "35.3533, 43.9418, 53.599, 63.8346, 85.1361, 106.959, 195.914, 286.333, 378.047, 753.381", \
            "46.2188, 54.2685, 63.0531, 72.4804, 92.378, 112.979, 198.123, 286.118, 376.463, 751.521", \
            "57.0338, 65.2517, 73.6186, 82.53, 101.349, 120.89, 202.434, 287.907, 376.514, 748.226", \
            "78.209, 87.6885, 95.8531, 104.167, 121.406, 139.274, 215.186, 296.646, 382.209, 745.543", \
            "98.7962, 109.989, 118.244, 126.171, 142.225, 158.857, 230.952, 309.788, 393.215, 749.434"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "20.1965, 31.3485, 42.5016, 53.6832, 76.0728, 98.4332, 187.578, 276.715, 365.914, 721.27", \
            "20.2002, 31.3578, 42.5285, 53.7194, 76.0861, 98.4139, 187.631, 277.04, 366.556, 722.874", \
            "20.1532, 31.3936, 42.606, 53.8066, 76.1486, 98.435, 187.488, 276.616, 365.771, 721.391", \
            "20.4814, 31.5674, 42.7088, 53.8637, 76.1716, 98.4625, 187.505, 276.492, 365.527, 721.855", \
            "21.2219, 32.0213, 43.0062, 54.061, 76.2687, 98.5248, 187.503, 276.448, 365.569, 723.457", \
            "23.5563, 33.7604, 44.3368, 55.1061, 76.9558, 98.996, 187.447, 276.169, 365.437, 726.216", \
            "26.5243, 36.2981, 46.4856, 56.9495, 78.3526, 100.059, 187.539, 275.709, 364.819, 727.1", \
            "33.2565, 42.673, 52.3002, 62.2475, 82.774, 103.718, 188.704, 275.236, 363.439, 725.667", \
            "40.4046, 49.9005, 59.2147, 68.786, 88.5578, 108.771, 191.25, 276.053, 363.122, 723.389", \
            "55.0591, 65.3244, 74.4062, 83.4811, 102.059, 121.055, 199.463, 281.45, 366.487, 721.588", \
            "69.8401, 81.1766, 90.2285, 98.9588, 116.618, 134.695, 210.279, 290.362, 373.902, 724.335"\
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
            "15.3487, 18.1095, 20.8862, 26.4307, 31.937, 42.8489, 53.6884, 96.8893, 183.298, 356.522", \
            "16.9371, 19.7574, 22.569, 28.143, 33.6619, 44.6019, 55.4812, 98.8632, 185.421, 358.596", \
            "20.1561, 23.0392, 25.8892, 31.5186, 37.0991, 48.1795, 59.183, 102.763, 189.17, 361.721", \
            "23.5183, 26.4405, 29.2899, 34.8995, 40.4819, 51.61, 62.6681, 106.339, 192.801, 365.254", \
            "26.9141, 29.9184, 32.7889, 38.3964, 43.9742, 55.1022, 66.1603, 109.803, 196.343, 368.902", \
            "33.4114, 36.7264, 39.7536, 45.5262, 51.1797, 62.3328, 73.3446, 116.755, 203.336, 375.947", \
            "39.192, 42.9662, 46.3001, 52.4843, 58.3766, 69.7124, 80.7254, 123.904, 210.406, 382.6", \
            "48.568, 53.4749, 57.7237, 65.268, 72.0428, 84.2502, 95.5399, 138.712, 225.03, 395.594", \
            "55.871, 61.9557, 67.273, 76.5161, 84.4763, 98.0196, 109.91, 153.759, 240.129, 408.957", \
            "67.2583, 75.4687, 82.8323, 95.5136, 106.044, 122.831, 136.502, 183.169, 270.531, 437.087", \
            "76.5774, 86.5766, 95.68, 111.385, 124.305, 144.415, 160.194, 210.734, 300.023, 465.984"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.4804, 19.4015, 22.3434, 28.2546, 34.1595, 45.8876, 57.53, 103.807, 196.425, 381.634", \
            "17.9501, 20.9468, 23.9263, 29.8498, 35.7393, 47.4403, 59.0812, 105.514, 198.346, 383.427", \
            "21.0885, 24.1628, 27.1787, 33.1325, 39.0537, 50.8444, 62.5742, 109.176, 201.831, 386.656", \
            "24.3826, 27.5126, 30.5318, 36.4506, 42.3534, 54.162, 65.9302, 112.611, 205.218, 389.827", \
            "27.7149, 30.9222, 33.9585, 39.8625, 45.7524, 57.5592, 69.3361, 116.029, 208.628, 393.011", \
            "34.1975, 37.649, 40.7986, 46.8216, 52.7737, 64.6265, 76.401, 122.997, 215.535, 399.27", \
            "40.1286, 43.9402, 47.3254, 53.6795, 59.8358, 71.8653, 83.6681, 130.139, 222.576, 405.449", \
            "50.146, 54.9006, 59.0485, 66.5493, 73.4529, 86.2169, 98.2513, 144.731, 237.05, 418.058", \
            "58.3518, 64.1508, 69.2443, 78.2254, 86.1351, 99.9845, 112.471, 159.42, 251.858, 431.286", \
            "71.8664, 79.6787, 86.6792, 98.7578, 108.882, 125.368, 139.201, 188.163, 281.55, 459.214", \
            "83.4158, 93.0272, 101.721, 116.615, 128.846, 148.088, 163.556, 215.396, 310.451, 487.928"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1646, 25.9468, 31.7171, 43.2196, 54.7119, 77.7206, 100.766, 192.817, 376.271, 743.809", \
            "20.1666, 25.9463, 31.7655, 43.339, 54.8382, 77.7747, 100.736, 192.783, 376.421, 743.974", \
            "20.4412, 25.9831, 31.7183, 43.2437, 54.7282, 77.653, 100.609, 192.625, 376.07, 742.945", \
            "21.4766, 26.6293, 32.1199, 43.3515, 54.6744, 77.4533, 100.358, 192.297, 375.639, 742.193", \
            "23.2177, 27.9984, 33.209, 44.0599, 55.1417, 77.6326, 100.367, 191.992, 375.329, 742.334", \
            "27.9453, 32.22, 36.9655, 47.1031, 57.6595, 79.3873, 101.574, 192.012, 375.115, 743.641", \
            "33.3076, 37.4092, 41.8986, 51.526, 61.6156, 82.5458, 104.092, 192.958, 375.26, 744.591", \
            "44.0579, 48.4663, 52.9459, 62.1002, 71.4829, 90.9744, 111.286, 196.826, 376.351, 744.35", \
            "54.2501, 59.3638, 64.1892, 73.3176, 82.2272, 100.551, 119.824, 202.373, 378.602, 742.923", \
            "73.2083, 79.9826, 85.7915, 95.4266, 103.867, 120.615, 138.4, 216.353, 386.586, 741.8", \
            "90.9447, 99.2944, 106.067, 116.423, 124.774, 140.681, 157.535, 232.433, 398.224, 745.155"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1431, 25.759, 31.3588, 42.5336, 53.7187, 76.1247, 98.5449, 187.874, 365.823, 721.508", \
            "20.1578, 25.7574, 31.3968, 42.6179, 53.7746, 76.0303, 98.2987, 187.534, 365.893, 721.752", \
            "20.3526, 25.7503, 31.3279, 42.5161, 53.6512, 75.8659, 98.1068, 187.31, 365.437, 721.461", \
            "21.1509, 26.2392, 31.6216, 42.5573, 53.54, 75.6134, 97.8168, 187.036, 365.017, 720.867", \
            "22.5437, 27.3345, 32.4872, 43.0913, 53.855, 75.6728, 97.7456, 186.812, 364.784, 720.771", \
            "26.4425, 30.8161, 35.5718, 45.5505, 55.8509, 77.0192, 98.6608, 186.913, 364.675, 721.223", \
            "30.9341, 35.1423, 39.6644, 49.1946, 59.0989, 79.6134, 100.745, 187.759, 364.841, 721.652", \
            "40.0727, 44.4464, 48.9036, 57.9996, 67.3223, 86.6786, 106.803, 190.944, 365.687, 721.536", \
            "48.9414, 53.7839, 58.4526, 67.4642, 76.3869, 94.7804, 114.016, 195.363, 367.255, 720.672", \
            "65.9338, 71.911, 77.2145, 86.4421, 94.8823, 111.862, 129.726, 206.455, 372.925, 719.82", \
            "82.1921, 89.2402, 95.1509, 104.715, 112.919, 128.994, 145.9, 219.399, 381.677, 722.156"\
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
            "31.9409, 39.9331, 55.349, 85.7937, 146.481, 267.163, 505.488", \
            "33.0009, 41.0858, 56.5816, 86.9767, 147.467, 267.871, 506.742", \
            "35.2439, 43.4822, 59.2793, 89.8516, 150.345, 270.628, 510.803", \
            "40.353, 48.9456, 65.0626, 95.443, 155.427, 275.771, 518.281", \
            "45.7205, 54.8162, 71.1767, 101.218, 160.494, 280.69, 524.24", \
            "50.9173, 60.5958, 77.2987, 107.244, 166.087, 286.008, 529.451", \
            "60.336, 71.2658, 89.0214, 119.564, 178.501, 297.981, 539.658", \
            "68.6252, 80.7756, 99.8812, 131.736, 191.639, 311.058, 550.661", \
            "83.0115, 97.3812, 119.44, 154.787, 217.685, 337.976, 574.848", \
            "95.5935, 111.96, 136.928, 175.941, 242.179, 364.231, 600.412"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.1715, 32.5024, 44.4102, 68.0983, 115.3, 208.659, 392.626", \
            "27.5373, 33.9997, 46.0362, 69.7719, 116.841, 209.764, 393.471", \
            "30.4972, 37.09, 49.3569, 73.1667, 120.157, 213.077, 398.256", \
            "36.7598, 43.6495, 56.2796, 79.9293, 126.397, 219.474, 407.022", \
            "43.163, 50.4833, 63.4017, 86.8429, 132.735, 225.667, 413.958", \
            "49.4447, 57.2551, 70.4803, 93.8874, 139.459, 232.149, 420.198", \
            "61.1577, 70.0336, 84.1274, 108.066, 153.791, 246.148, 432.663", \
            "71.8078, 81.7563, 97.004, 122.081, 168.666, 261.029, 445.971", \
            "90.9059, 102.913, 120.854, 149.072, 198.249, 291.424, 474.571", \
            "108.103, 122.086, 142.833, 174.464, 226.532, 321.219, 504.234"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5695, 54.1952, 85.1779, 147.122, 271.585, 520.014, 1009.47", \
            "38.7448, 54.2605, 85.1634, 146.786, 270.431, 518.021, 1009.12", \
            "38.5685, 54.0907, 85.3162, 147.322, 271.161, 518.828, 1012.29", \
            "38.8805, 54.1243, 85.2636, 147.298, 271.344, 519.014, 1013.85", \
            "40.8284, 55.6946, 86.181, 147.217, 270.296, 517.581, 1013.82", \
            "44.104, 58.5905, 88.2368, 147.978, 269.602, 516.019, 1013.18", \
            "52.7584, 66.6401, 94.6518, 151.823, 270.219, 513.917, 1010.82", \
            "62.6588, 76.1218, 102.735, 157.657, 273.058, 513.705, 1008.65", \
            "83.3848, 96.2724, 120.661, 172.102, 282.954, 518.368, 1007.75", \
            "103.834, 116.253, 138.963, 188.086, 296.165, 527.966, 1011.81"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7628, 40.1781, 62.6219, 107.587, 197.683, 377.228, 732.534", \
            "28.8431, 40.1329, 62.5471, 107.416, 197.23, 376.176, 730.506", \
            "28.8355, 40.1325, 62.8012, 107.797, 197.847, 377.4, 733.464", \
            "29.1369, 40.2021, 62.8919, 107.71, 197.448, 377.015, 735.46", \
            "30.6714, 41.4296, 63.7399, 107.79, 196.393, 375.25, 735.261", \
            "33.3639, 43.8095, 65.5311, 108.602, 195.879, 373.701, 734.384", \
            "40.6855, 50.5768, 70.9539, 111.981, 196.697, 372.067, 731.902", \
            "49.1798, 58.6032, 77.6848, 116.884, 199.457, 372.456, 730.052", \
            "67.164, 75.7945, 92.6878, 129.147, 208.748, 378.11, 730.586", \
            "85.1708, 93.1288, 108.369, 143.088, 221.06, 388.223, 736.367"\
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
            "28.0702, 35.8255, 51.3289, 81.7474, 142.07, 262.169, 501.966", \
            "29.8042, 37.6012, 53.0131, 83.3741, 143.613, 263.63, 503.978", \
            "32.7309, 40.6184, 56.109, 86.6007, 146.93, 266.991, 507.92", \
            "38.6413, 46.5753, 62.0216, 92.483, 152.944, 273.296, 514.59", \
            "44.4049, 52.5147, 67.9092, 98.2572, 158.697, 279.173, 520.596", \
            "49.6632, 58.1118, 73.6395, 104.028, 164.497, 285.016, 526.368", \
            "58.6086, 68.0579, 84.3884, 115.36, 176.169, 296.754, 537.609", \
            "65.9485, 76.6072, 94.1765, 126.159, 187.61, 308.395, 548.664", \
            "77.7831, 90.9401, 111.376, 145.86, 209.098, 330.778, 570.312", \
            "87.5019, 102.973, 126.198, 163.283, 228.599, 351.669, 591.2"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6986, 28.6598, 40.7126, 64.3517, 111.225, 204.405, 390.879", \
            "24.5715, 30.5294, 42.5206, 66.2504, 113.12, 206.02, 392.703", \
            "28.3751, 34.3794, 46.3584, 70.1629, 116.956, 209.588, 396.761", \
            "35.7282, 41.7849, 53.7289, 77.4559, 124.15, 216.831, 404.567", \
            "42.5809, 48.7747, 60.7233, 84.3951, 131.065, 223.824, 411.56", \
            "48.9239, 55.3611, 67.4333, 91.1905, 137.968, 230.799, 418.225", \
            "60.3259, 67.4968, 80.1719, 104.487, 151.758, 244.781, 431.401", \
            "70.4201, 78.5354, 92.1363, 117.325, 165.296, 258.618, 444.602", \
            "87.9887, 98.265, 114.13, 141.411, 191.042, 285.292, 470.717", \
            "103.245, 115.768, 134.021, 163.474, 214.87, 310.373, 495.975"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.4631, 54.1693, 85.3765, 147.501, 271.53, 518.248, 1008.96", \
            "38.4953, 54.2778, 85.318, 147.195, 270.843, 517.314, 1009.53", \
            "38.2184, 54.1365, 85.1612, 147.06, 270.879, 517.237, 1008.96", \
            "38.9813, 54.5518, 85.1852, 146.864, 271.149, 518.277, 1009.38", \
            "41.097, 56.1131, 86.0896, 146.85, 270.321, 517.899, 1011.17", \
            "44.0434, 58.5879, 87.9193, 147.515, 269.497, 516.854, 1012.54", \
            "51.3318, 65.2776, 93.5194, 150.816, 269.426, 514.908, 1012.93", \
            "59.4873, 73.1434, 100.546, 155.932, 271.55, 514.332, 1011.57", \
            "76.385, 89.863, 116.115, 168.882, 280.243, 517.647, 1009.2", \
            "93.0049, 106.465, 132.004, 183.296, 292.185, 525.386, 1010.39"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.7228, 40.1267, 62.7428, 107.769, 198.021, 377.443, 734.456", \
            "28.6951, 40.2227, 62.8054, 107.741, 197.387, 375.988, 734.759", \
            "28.4748, 40.1167, 62.7098, 107.628, 196.873, 374.683, 733.59", \
            "29.2175, 40.5008, 62.7887, 107.657, 197.269, 375.782, 734.643", \
            "31.0146, 41.7814, 63.5414, 107.87, 197.199, 376.351, 736.522", \
            "33.4134, 43.7367, 64.9536, 108.499, 197.018, 376.149, 737.357", \
            "39.2941, 49.0368, 69.3111, 111.17, 197.458, 375.11, 736.564", \
            "45.9976, 55.4438, 74.9708, 115.3, 199.292, 374.657, 734.778", \
            "60.4878, 69.7148, 88.1128, 126.048, 206.287, 377.142, 733.205", \
            "75.5053, 84.6561, 102.188, 138.438, 216.164, 383.696, 736.093"\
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
            "25.3781, 29.2689, 33.1737, 40.9185, 48.5869, 78.9326, 139.261, 259.493, 499.499", \
            "26.5692, 30.5374, 34.4752, 42.2441, 49.9175, 80.2297, 140.499, 260.737, 501.247", \
            "29.0739, 33.0663, 37.0561, 44.9354, 52.7151, 83.3552, 143.79, 263.707, 504.149", \
            "34.6293, 38.5595, 42.5378, 50.4311, 58.2498, 89.1963, 150.01, 269.922, 510.829", \
            "40.4151, 44.4146, 48.3811, 56.2236, 64.008, 95.0045, 156.031, 276.291, 518.155", \
            "45.8071, 50.0489, 54.1018, 62.0004, 69.8056, 100.875, 162.017, 282.537, 525.078", \
            "54.8799, 59.941, 64.4799, 72.9586, 81.1113, 112.776, 174.127, 294.758, 537.542", \
            "62.0847, 68.1703, 73.4608, 82.9726, 91.7953, 124.626, 186.362, 306.889, 549.074", \
            "73.3047, 81.5102, 88.5177, 100.558, 111.1, 147.129, 210.315, 331.025, 571.906", \
            "82.3448, 92.4942, 101.13, 115.653, 127.947, 167.506, 232.825, 354.597, 595.176"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.6866, 23.7501, 26.787, 32.8013, 38.7696, 62.4242, 109.437, 202.973, 389.175", \
            "22.2608, 25.4088, 28.4869, 34.5197, 40.4744, 64.0121, 110.719, 203.86, 390.442", \
            "25.4202, 28.5625, 31.6803, 37.8089, 43.8565, 67.6726, 114.434, 207.085, 393.497", \
            "32.0333, 35.1033, 38.2385, 44.4521, 50.584, 74.6974, 121.771, 214.509, 401.049", \
            "38.7392, 41.8758, 45.0396, 51.2957, 57.4543, 81.637, 128.867, 222.048, 409.301", \
            "45.0649, 48.4162, 51.6837, 58.0521, 64.2698, 88.532, 135.858, 229.41, 417.105", \
            "56.2459, 60.3131, 64.0282, 70.9393, 77.4703, 102.215, 149.808, 243.811, 431.435", \
            "65.8808, 70.8518, 75.215, 82.9784, 90.0353, 115.691, 163.788, 258.098, 445.061", \
            "82.4164, 89.3249, 95.1615, 104.975, 113.368, 141.552, 191.264, 286.449, 472.381", \
            "96.8086, 105.6, 112.892, 124.79, 134.597, 165.657, 217.455, 314.072, 500.14"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "38.5777, 46.3109, 54.1001, 69.6385, 85.1111, 146.868, 270.439, 517.258, 1010.87", \
            "38.6895, 46.4252, 54.19, 69.6754, 85.1117, 146.784, 270.18, 516.463, 1009.19", \
            "38.7884, 46.4323, 54.1785, 69.6776, 85.1579, 147.077, 270.74, 517.024, 1009.85", \
            "40.8203, 47.9347, 55.365, 70.4422, 85.6455, 147.301, 271.4, 517.989, 1011.7", \
            "44.969, 51.4981, 58.4342, 72.6871, 87.2389, 147.56, 271.317, 518.457, 1014.3", \
            "50.1362, 56.2066, 62.6935, 76.1356, 90.008, 148.666, 271.306, 518.231, 1015.92", \
            "61.5728, 67.1405, 73.0359, 85.3444, 98.2167, 153.857, 272.898, 516.832, 1015.46", \
            "73.1161, 78.5751, 84.2268, 95.9828, 108.299, 161.668, 276.723, 516.101, 1012.96", \
            "94.5772, 100.363, 106.083, 117.634, 129.504, 179.963, 288.598, 519.563, 1010.69", \
            "113.683, 119.993, 126.024, 137.808, 149.599, 198.489, 303.16, 528.581, 1014.96"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "27.3469, 32.982, 38.6406, 49.907, 61.1142, 105.901, 195.996, 375.911, 734.679", \
            "27.4301, 33.0914, 38.7398, 49.9716, 61.1591, 105.925, 195.754, 375.013, 734.198", \
            "27.4783, 33.0394, 38.651, 49.8629, 61.0755, 106.088, 196.013, 374.702, 733.946", \
            "29.2275, 34.2947, 39.61, 50.4234, 61.3714, 106.072, 196.265, 375.101, 734.42", \
            "32.8695, 37.4279, 42.3128, 52.423, 62.8214, 106.364, 196.194, 375.564, 736.516", \
            "37.28, 41.4617, 45.9766, 55.4256, 65.2705, 107.43, 196.257, 375.487, 738.007", \
            "46.7824, 50.6119, 54.7043, 63.2925, 72.3399, 112.015, 197.746, 374.449, 737.728", \
            "56.4447, 60.2696, 64.2345, 72.4224, 81.0135, 118.808, 201.224, 374.014, 735.495", \
            "75.2525, 79.4644, 83.527, 91.4959, 99.637, 134.943, 212.105, 377.659, 733.46", \
            "92.9684, 97.6543, 101.923, 109.933, 117.885, 151.705, 225.555, 386.368, 737.486"\
          );
        }
      }
    }
  }
}
