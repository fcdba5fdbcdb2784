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
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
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
            "18.8452, 22.7089, 29.7086, 43.1305, 69.2541, 120.949, 226.451", \
            "20.3148, 24.1199, 30.9998, 44.3274, 70.3942, 122.008, 227.036", \
            "23.5794, 27.3497, 34.2172, 47.5817, 73.8192, 125.742, 230.763", \
            "29.3673, 33.1984, 40.0547, 53.3821, 79.8332, 132.147, 237.118", \
            "34.1591, 38.0979, 44.9433, 58.1943, 84.7134, 137.115, 241.856", \
            "38.1945, 42.2355, 49.1069, 62.3237, 88.845, 141.194, 245.682", \
            "44.0278, 48.2114, 55.1964, 68.447, 94.9058, 147.056, 251.188", \
            "50.085, 54.3989, 61.5765, 74.9406, 101.288, 153.183, 257.055", \
            "57.6391, 62.0887, 69.5361, 83.0718, 109.285, 160.945, 264.73", \
            "65.3996, 69.9586, 77.6392, 91.326, 117.478, 169.103, 273.096"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.5355, 23.8881, 29.6047, 40.1014, 60.2804, 99.9058, 180.217", \
            "22.0855, 25.3687, 31.0119, 41.4659, 61.5985, 101.195, 181.562", \
            "25.5938, 28.8424, 34.4619, 44.918, 65.1283, 104.868, 185.342", \
            "32.2431, 35.6887, 41.3535, 51.7021, 71.9763, 111.845, 192.074", \
            "38.3075, 41.9402, 47.5941, 57.8229, 78.1142, 118.026, 198.007", \
            "43.6973, 47.4667, 53.1425, 63.3309, 83.6188, 123.52, 203.346", \
            "51.7484, 55.6754, 61.5624, 71.8712, 92.1095, 131.886, 211.534", \
            "60.4009, 64.4711, 70.779, 81.3953, 101.53, 141.079, 220.6", \
            "71.798, 76.04, 82.9608, 94.0294, 114.033, 153.322, 232.873", \
            "84.5284, 88.9112, 96.352, 107.79, 127.728, 166.964, 246.869"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8321, 18.6353, 32.6791, 61.0892, 117.363, 230.085, 458.825", \
            "11.8752, 18.6601, 32.5698, 60.741, 117.054, 230.047, 458.126", \
            "11.8781, 18.7396, 32.5616, 60.514, 116.998, 230.621, 458.465", \
            "12.2065, 19.0299, 32.7388, 60.6128, 117.251, 231.27, 459.107", \
            "12.889, 19.5218, 33.0751, 60.8961, 117.479, 231.426, 459.213", \
            "13.6417, 20.1013, 33.4759, 61.2089, 117.642, 231.396, 459.153", \
            "14.9221, 21.1578, 34.2182, 61.7483, 117.838, 231.227, 459.043", \
            "16.4522, 22.4751, 35.1723, 62.4098, 118.045, 231.026, 459.019", \
            "18.5769, 24.3642, 36.6145, 63.4056, 118.433, 230.918, 459.16", \
            "20.9451, 26.5335, 38.3889, 64.6922, 119.135, 231.143, 459.561"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6127, 15.5376, 25.4756, 45.6437, 86.1056, 167.297, 332.263", \
            "10.6573, 15.5443, 25.4572, 45.4047, 85.7624, 167.223, 332.053", \
            "10.6782, 15.6394, 25.5059, 45.2847, 85.6962, 167.765, 332.724", \
            "10.8704, 15.8643, 25.6211, 45.366, 85.8937, 168.285, 333.127", \
            "11.5422, 16.3677, 25.9936, 45.697, 86.1527, 168.46, 333.115", \
            "12.3897, 17.0811, 26.5489, 46.1212, 86.3945, 168.516, 333.101", \
            "13.9169, 18.4746, 27.6635, 46.9151, 86.7729, 168.511, 333.136", \
            "15.7572, 20.1845, 29.0675, 47.9219, 87.2528, 168.502, 333.19", \
            "18.2419, 22.4966, 31.035, 49.426, 88.1101, 168.686, 333.258", \
            "20.9249, 25.0162, 33.2859, 51.3026, 89.4334, 169.318, 333.482"\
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
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.74173, 10.3277, 12.8489, 15.335, 19.6654, 25.2206, 33.8222, 44.7941, 59.3152, 83.4318, 161.497", \
            "9.17611, 11.915, 14.4888, 16.9802, 21.272, 26.7749, 35.3579, 46.3707, 60.9703, 85.1825, 163.049", \
            "12.3139, 15.2658, 17.9455, 20.5064, 24.8464, 30.3428, 38.9046, 49.9397, 64.6165, 88.9361, 166.759", \
            "17.8172, 21.6131, 24.6283, 27.3481, 31.7297, 37.149, 45.6831, 56.8121, 71.6503, 96.2411, 174.663", \
            "22.166, 26.8995, 30.531, 33.6795, 38.4331, 43.9951, 52.6303, 63.8314, 78.6567, 103.221, 181.821", \
            "25.7643, 31.3208, 35.6364, 39.3439, 44.7652, 50.7795, 59.7429, 71.0747, 85.8543, 110.247, 188.614", \
            "31.125, 37.8799, 43.2676, 47.89, 54.5975, 61.7638, 71.7562, 83.6552, 98.6149, 122.795, 200.335", \
            "37.1295, 45.0634, 51.58, 57.1585, 65.3258, 74.0321, 85.6827, 98.8208, 114.553, 138.956, 215.693", \
            "45.3354, 54.6132, 62.5624, 69.3965, 79.5268, 90.3989, 104.649, 120.093, 137.673, 163.381, 240.419", \
            "54.6022, 65.2636, 74.7509, 82.9921, 95.3387, 108.677, 126.017, 144.417, 164.689, 192.95, 272.579"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.15831, 9.43452, 11.6968, 13.9462, 17.8936, 22.991, 30.9151, 41.0394, 54.4494, 76.7376, 148.794", \
            "8.4183, 10.8319, 13.1129, 15.3452, 19.2326, 24.2708, 32.1725, 42.3205, 55.7793, 78.118, 149.875", \
            "10.8656, 13.6547, 16.0747, 18.3699, 22.2747, 27.2923, 35.1751, 45.3418, 58.8651, 81.2965, 152.996", \
            "14.3638, 18.1585, 21.2311, 23.9029, 28.0714, 33.1881, 41.152, 51.3636, 64.9066, 87.4394, 159.569", \
            "16.8179, 21.4282, 25.2088, 28.4601, 33.2844, 38.8286, 47.0914, 57.3854, 70.8454, 93.2576, 165.371", \
            "18.6795, 24.0147, 28.4111, 32.2243, 37.8441, 44.0473, 52.8406, 63.3807, 76.8599, 99.1317, 170.951", \
            "21.0933, 27.5702, 32.9108, 37.5591, 44.4619, 51.9381, 62.0127, 73.4304, 87.3654, 109.626, 180.76", \
            "23.3385, 31.0055, 37.4144, 42.957, 51.218, 60.1694, 72.022, 85.0085, 100.108, 122.952, 193.697", \
            "25.7867, 34.7819, 42.5865, 49.3084, 59.3164, 70.1947, 84.6092, 100.215, 117.694, 142.492, 214.479", \
            "27.8997, 38.0695, 47.2419, 55.1934, 67.081, 80.0793, 97.3925, 116.134, 136.814, 165.003, 241.178"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.3222, 14.7131, 20.0368, 25.3463, 34.6049, 46.457, 64.8353, 88.4541, 120.004, 172.697, 341.87", \
            "9.59428, 14.6581, 19.8662, 25.1388, 34.4074, 46.3224, 64.7977, 88.4571, 119.955, 172.562, 341.974", \
            "11.1269, 15.6669, 20.5214, 25.5347, 34.5419, 46.3375, 64.7918, 88.4974, 120.064, 172.661, 341.54", \
            "15.7684, 19.806, 23.9991, 28.4594, 36.7493, 47.9105, 65.7569, 89.1545, 120.738, 173.63, 343.207", \
            "20.3416, 24.4856, 28.5219, 32.6883, 40.3608, 50.7196, 67.6124, 90.3264, 121.499, 174.182, 343.952", \
            "24.2575, 29.0137, 33.3375, 37.4708, 44.7383, 54.4303, 70.4723, 92.4536, 122.983, 175.003, 343.906", \
            "29.8811, 36.0122, 41.242, 45.7489, 52.9639, 62.1418, 77.2797, 98.1664, 127.413, 177.792, 343.556", \
            "35.9381, 43.5974, 50.0258, 55.3634, 63.3401, 72.7855, 87.612, 107.551, 135.341, 183.602, 344.681", \
            "44.4526, 53.7346, 61.7026, 68.4022, 78.204, 88.9255, 104.132, 123.317, 149.559, 195.382, 350.579", \
            "55.0161, 65.5398, 74.9499, 83.0825, 95.0237, 107.497, 123.737, 142.847, 168.255, 212.448, 362.782"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.68409, 13.376, 18.0198, 22.6471, 30.7386, 41.1321, 57.2832, 78.0492, 105.772, 152.022, 300.409", \
            "9.05764, 13.4647, 17.9424, 22.4864, 30.5508, 40.9821, 57.2038, 77.9923, 105.66, 151.832, 300.145", \
            "10.8075, 14.8513, 18.9949, 23.3017, 31.1446, 41.4042, 57.3916, 77.9771, 105.562, 151.758, 300.194", \
            "15.3652, 19.6233, 23.1479, 26.878, 34.0055, 43.5491, 58.7458, 78.8297, 106.177, 152.313, 301.094", \
            "19.2181, 24.0235, 27.7091, 31.4065, 38.1919, 47.0684, 61.4117, 80.8254, 107.576, 153.07, 301.195", \
            "22.4344, 27.7157, 31.9771, 36.0392, 42.8925, 51.3985, 65.1205, 83.8925, 109.937, 154.535, 301.283", \
            "27.3932, 33.4861, 38.7141, 43.4521, 50.798, 59.3433, 72.7224, 90.7776, 115.783, 158.795, 302.166", \
            "33.1421, 40.1755, 46.3047, 51.6855, 59.8243, 69.0509, 82.8126, 100.622, 124.811, 166.199, 305.022", \
            "41.4373, 49.5101, 56.7204, 62.9875, 72.516, 83.1404, 98.0073, 116.059, 139.719, 179.591, 312.953", \
            "51.7205, 60.611, 68.943, 76.2615, 87.4672, 99.7708, 116.141, 134.922, 158.639, 197.803, 327.102"\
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2522, 23.9024, 30.8404, 44.4822, 71.3827, 124.473, 230.899", \
            "21.7831, 25.3056, 32.2987, 45.9636, 72.7931, 125.899, 232.394", \
            "24.8481, 28.2736, 35.2913, 48.9633, 75.7612, 128.853, 235.318", \
            "30.1198, 33.5332, 40.4884, 54.1049, 80.9426, 134.143, 240.556", \
            "37.9237, 41.3928, 48.305, 61.8945, 88.7571, 142.049, 248.361", \
            "43.1144, 46.626, 53.5116, 67.0721, 93.9299, 147.185, 253.449", \
            "48.5505, 52.1215, 59.0035, 72.4995, 99.3471, 152.554, 258.802", \
            "55.4152, 59.0591, 65.9718, 79.3684, 106.202, 159.418, 265.725", \
            "62.6579, 66.3321, 73.2775, 86.5975, 113.436, 166.779, 273.286"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9338, 21.6825, 24.7473, 30.2427, 40.5401, 60.5207, 100.43", \
            "21.2539, 22.9886, 26.1381, 31.6757, 41.9164, 61.9156, 101.953", \
            "23.8315, 25.5051, 28.6527, 34.231, 44.477, 64.5258, 104.556", \
            "28.6759, 30.3587, 33.4812, 39.03, 49.3287, 69.5281, 109.496", \
            "36.238, 38.1531, 41.4698, 47.1343, 57.5804, 77.861, 117.723", \
            "41.4854, 43.5552, 47.0165, 52.8584, 63.4222, 83.6204, 123.51", \
            "47.1934, 49.4109, 53.051, 59.0781, 69.7803, 89.917, 129.876", \
            "54.7022, 57.0855, 60.9855, 67.2352, 78.1233, 98.2894, 138.344", \
            "62.8671, 65.3831, 69.5491, 76.0447, 87.1324, 107.448, 147.724"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.8976, 23.7417, 37.485, 65.291, 121.034, 232.142, 455.005", \
            "16.9192, 23.7339, 37.4742, 65.2742, 120.988, 232.097, 455.361", \
            "16.9353, 23.7407, 37.5282, 65.294, 120.773, 231.683, 455.139", \
            "17.1495, 23.8784, 37.6328, 65.3227, 120.698, 231.535, 454.289", \
            "17.7462, 24.3802, 37.9641, 65.4492, 120.822, 231.876, 453.734", \
            "18.3735, 24.9124, 38.2939, 65.5836, 120.842, 231.917, 453.702", \
            "19.2413, 25.6243, 38.7189, 65.7871, 120.867, 231.893, 453.908", \
            "20.5504, 26.6968, 39.4, 66.1829, 121.02, 231.954, 454.507", \
            "22.0714, 27.9775, 40.3348, 66.8213, 121.398, 232.218, 455.394"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9888, 11.5129, 16.4589, 26.348, 46.1959, 86.0199, 166.799", \
            "9.02632, 11.6036, 16.4931, 26.3241, 46.0985, 86.0135, 167.098", \
            "9.03639, 11.6042, 16.4661, 26.2857, 45.9251, 85.7915, 166.874", \
            "9.3976, 11.8714, 16.7608, 26.5453, 46.0309, 85.7774, 166.613", \
            "10.4516, 12.9068, 17.7179, 27.3305, 46.6987, 86.2406, 166.59", \
            "11.3814, 13.8491, 18.5496, 28.004, 47.2413, 86.662, 166.713", \
            "12.542, 14.994, 19.5778, 28.8512, 47.8647, 87.1514, 166.945", \
            "14.2198, 16.6339, 21.1071, 30.1535, 48.8253, 87.8935, 167.392", \
            "16.1576, 18.5354, 22.9343, 31.7805, 50.1401, 88.9462, 168.132"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.7899, 16.1975, 19.1288, 22.8789, 28.7634, 36.3754, 48.1644, 63.1876, 83.079, 116.124, 222.587", \
            "14.1683, 17.519, 20.4758, 24.2854, 30.2387, 37.8869, 49.69, 64.7105, 84.5855, 117.594, 223.956", \
            "16.7505, 20.035, 22.9984, 26.8599, 32.8763, 40.5414, 52.2988, 67.2241, 86.9786, 119.867, 226.194", \
            "21.4113, 25.0355, 28.1297, 32.0964, 38.1823, 45.8456, 57.5381, 72.392, 92.129, 125.113, 231.692", \
            "28.6653, 33.4144, 37.1593, 41.6589, 48.2273, 56.179, 67.9893, 82.8503, 102.642, 135.783, 242.427", \
            "33.812, 39.3531, 43.6493, 48.7233, 55.972, 64.5093, 76.8208, 91.9476, 111.837, 144.919, 251.237", \
            "39.5166, 45.8908, 50.8435, 56.6485, 64.8316, 74.2974, 87.6066, 103.456, 123.752, 156.918, 262.797", \
            "47.2035, 54.6682, 60.5203, 67.3426, 76.86, 87.7405, 102.771, 120.147, 141.586, 175.475, 281.498", \
            "55.9058, 64.5762, 71.4123, 79.3519, 90.3505, 102.837, 119.923, 139.292, 162.486, 197.962, 305.637"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.81081, 11.1434, 13.1466, 15.6972, 19.6763, 24.815, 32.8012, 43.0047, 56.5221, 78.9686, 151.042", \
            "10.008, 12.314, 14.3386, 16.921, 20.9219, 26.0566, 34.0276, 44.2385, 57.7976, 80.3292, 152.652", \
            "12.245, 14.5475, 16.5887, 19.1954, 23.2033, 28.3069, 36.2126, 46.3643, 59.8864, 82.4063, 154.782", \
            "15.8307, 18.5805, 20.8475, 23.649, 27.813, 32.9672, 40.8215, 50.8669, 64.2963, 86.796, 159.275", \
            "20.8502, 24.6478, 27.5757, 31.0209, 35.9216, 41.7005, 50.0456, 60.2789, 73.7113, 96.1957, 168.584", \
            "24.0312, 28.5809, 32.0324, 36.0332, 41.6588, 48.1748, 57.2943, 68.0673, 81.8142, 104.402, 176.41", \
            "27.1961, 32.5541, 36.6578, 41.3565, 47.8627, 55.3032, 65.5483, 77.3181, 91.8354, 114.898, 186.686", \
            "30.8933, 37.3102, 42.3313, 48.0432, 55.7974, 64.5186, 76.4457, 89.961, 106.073, 130.491, 203.304", \
            "34.3529, 41.9021, 47.891, 54.7089, 63.8659, 74.0296, 87.8642, 103.447, 121.667, 148.352, 224.24"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "18.273, 25.1831, 31.2716, 39.0615, 51.1944, 66.8513, 91.2291, 122.557, 164.303, 233.851, 456.638", \
            "18.3136, 25.1101, 31.1818, 39.0048, 51.2036, 66.9236, 91.3933, 122.823, 164.641, 234.166, 456.637", \
            "18.8589, 25.5538, 31.538, 39.2743, 51.37, 66.9809, 91.3267, 122.652, 164.366, 233.765, 456.345", \
            "21.3458, 27.6833, 33.4074, 40.8449, 52.5418, 67.7727, 91.7207, 122.683, 164.023, 233.01, 455.744", \
            "28.0033, 34.0446, 39.3201, 46.1844, 57.1336, 71.6203, 94.6927, 124.815, 165.323, 233.393, 455.058", \
            "33.4533, 39.9124, 45.1208, 51.7969, 62.4261, 76.4331, 98.7493, 128.097, 167.885, 235.144, 454.84", \
            "39.4912, 46.7305, 52.2857, 59.1995, 69.8901, 83.6044, 105.16, 133.581, 172.44, 238.622, 455.621", \
            "47.7753, 56.2166, 62.6628, 70.4106, 81.748, 95.5222, 116.456, 143.807, 181.45, 246.184, 459.836", \
            "57.7979, 67.5577, 75.1338, 84.0041, 96.3588, 110.583, 131.387, 158.108, 194.857, 258.372, 468.964"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.9515, 16.5628, 20.6316, 25.8658, 34.0425, 44.5741, 60.9235, 81.9067, 109.87, 156.468, 305.573", \
            "12.1753, 16.7721, 20.7994, 25.9848, 34.106, 44.5993, 60.9409, 81.943, 109.931, 156.567, 306.183", \
            "13.206, 17.5742, 21.4393, 26.4969, 34.5011, 44.881, 61.0589, 81.8575, 109.605, 155.984, 305.866", \
            "16.3327, 20.3536, 23.9263, 28.6905, 36.3588, 46.4029, 62.1649, 82.5615, 109.923, 155.87, 305.402", \
            "22.4396, 26.847, 30.5283, 35.0868, 42.2236, 51.5833, 66.4216, 85.9133, 112.441, 157.409, 305.222", \
            "27.4903, 32.2652, 36.1022, 40.782, 47.9475, 57.1348, 71.5006, 90.323, 116.065, 160.019, 305.585", \
            "33.477, 38.6932, 42.7772, 47.7798, 55.3048, 64.6491, 78.8653, 97.2159, 122.222, 165.04, 307.587", \
            "41.8519, 47.8233, 52.4541, 58.0856, 66.3215, 76.1407, 90.5452, 108.689, 133.127, 174.82, 313.59", \
            "51.8126, 58.7622, 64.1828, 70.6218, 79.7104, 90.1516, 105.009, 123.293, 147.565, 188.603, 324.12"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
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
