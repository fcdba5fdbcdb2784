/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_125c) {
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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 263.75, 320");
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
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
      capacitance : 0.51842;
      rise_capacitance : 0.518405;
      fall_capacitance : 0.51842;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.6759, 31.2584, 41.4338, 60.9637, 99.4709, 176.011, 328.573", \
            "27.228, 32.7927, 42.9318, 62.4116, 100.971, 177.763, 330.697", \
            "30.3682, 35.889, 46.0894, 65.5835, 104.02, 180.737, 333.824", \
            "36.6801, 42.225, 52.429, 71.9641, 110.372, 186.99, 340.064", \
            "47.6551, 53.4079, 63.5341, 83.0168, 121.397, 198.057, 351.157", \
            "55.3452, 61.2394, 71.421, 90.9129, 129.23, 205.868, 358.878", \
            "63.4706, 69.5576, 79.9319, 99.4971, 137.751, 214.287, 367.049", \
            "72.4223, 78.8029, 89.5096, 109.224, 147.458, 223.88, 376.321", \
            "84.652, 91.5151, 102.768, 122.788, 161.151, 237.587, 389.735"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.6364, 34.6371, 43.0306, 58.2973, 87.7182, 145.623, 261.233", \
            "31.0785, 36.0471, 44.4049, 59.6147, 88.9789, 146.973, 263.214", \
            "33.9021, 38.8314, 47.2509, 62.4908, 91.7067, 149.447, 265.812", \
            "39.9443, 44.8724, 53.3172, 68.6245, 97.8158, 155.404, 271.737", \
            "50.9954, 56.1941, 64.6411, 79.9259, 109.146, 166.966, 283.581", \
            "58.6722, 64.0859, 72.6654, 87.984, 117.2, 175.148, 291.803", \
            "66.442, 72.0859, 80.9765, 96.4761, 125.737, 183.717, 300.155", \
            "74.5827, 80.5321, 89.9115, 105.77, 135.192, 193.191, 309.242", \
            "85.3405, 91.7718, 101.881, 118.387, 148.256, 206.454, 322.034"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.3193, 28.554, 49.4307, 91.7512, 177.468, 349.51, 692.835", \
            "18.3121, 28.4709, 49.3247, 91.6853, 177.59, 350.222, 693.455", \
            "18.2075, 28.4017, 49.3182, 91.7004, 177.57, 350.615, 693.68", \
            "18.4465, 28.6041, 49.4655, 91.7829, 177.598, 350.605, 693.34", \
            "20.038, 29.8486, 50.2283, 92.0958, 177.613, 350.024, 692.349", \
            "21.8496, 31.3223, 51.2216, 92.5837, 177.653, 349.541, 691.683", \
            "24.2174, 33.3032, 52.6542, 93.4054, 177.864, 349.19, 691.194", \
            "27.18, 35.8476, 54.611, 94.6931, 178.44, 349.218, 691.159", \
            "31.558, 39.7092, 57.7671, 97.0594, 179.951, 350.175, 692.196"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.6433, 23.8861, 38.2995, 67.3539, 126.204, 245.454, 484.754", \
            "16.699, 23.9233, 38.227, 67.2661, 126.276, 245.574, 484.452", \
            "16.6648, 23.9713, 38.246, 67.2636, 126.381, 245.924, 484.394", \
            "16.9047, 24.1646, 38.3328, 67.2056, 126.241, 245.826, 484.189", \
            "18.4253, 25.366, 39.3122, 67.7234, 126.417, 245.725, 484.619", \
            "20.3988, 27.1892, 40.8328, 68.6969, 126.867, 245.652, 484.627", \
            "22.9944, 29.6424, 42.9073, 70.1772, 127.656, 245.712, 484.375", \
            "26.1072, 32.6163, 45.4866, 72.2072, 128.949, 246.249, 484.367", \
            "30.5196, 36.9052, 49.334, 75.508, 131.484, 248.036, 485.428"\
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
      capacitance : 0.595525;
      rise_capacitance : 0.595525;
      fall_capacitance : 0.595093;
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
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 263.75, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "9.96389, 12.1418, 14.881, 19.0893, 24.491, 32.8964, 43.6842, 58.0236, 81.8124, 157.536, 309.921", \
            "11.3178, 13.4913, 16.2491, 20.4875, 25.9056, 34.322, 45.1338, 59.521, 83.4148, 159.547, 312.371", \
            "14.3562, 16.5795, 19.3229, 23.4944, 28.8307, 37.1735, 47.964, 62.3839, 86.3814, 162.852, 315.992", \
            "19.5936, 22.3278, 25.427, 29.8, 35.121, 43.3095, 53.9538, 68.2882, 92.2354, 168.643, 322.153", \
            "23.3135, 26.7608, 30.5689, 35.6243, 41.3457, 49.7164, 60.3705, 74.6312, 98.4138, 174.556, 328.382", \
            "26.1386, 30.2669, 34.8289, 40.7243, 47.09, 55.9403, 66.8057, 81.0915, 104.741, 180.596, 334.456", \
            "29.9975, 35.1327, 40.8728, 48.2342, 55.932, 66.0072, 77.5994, 92.1984, 115.844, 191.401, 344.77", \
            "33.9109, 40.0525, 46.9909, 55.9809, 65.3684, 77.2572, 90.1748, 105.62, 129.779, 205.569, 358.066", \
            "38.1015, 45.2367, 53.3719, 64.0815, 75.4192, 89.6667, 104.62, 121.704, 147.287, 224.335, 376.075", \
            "40.6951, 48.3826, 57.2014, 68.9272, 81.4683, 97.2839, 113.741, 132.186, 159.112, 237.541, 389.144", \
            "43.6656, 51.9276, 61.4731, 74.3027, 88.177, 105.803, 124.102, 144.32, 173.106, 253.665, 405.562"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 263.75, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "8.18183, 9.79527, 11.8753, 15.0713, 19.1524, 25.4951, 33.6511, 44.5013, 62.4622, 119.578, 235.46", \
            "9.74615, 11.3444, 13.4157, 16.6054, 20.6771, 27.0194, 35.2036, 46.1125, 64.1939, 121.659, 237.653", \
            "12.8955, 14.57, 16.6589, 19.83, 23.8745, 30.1965, 38.3718, 49.2742, 67.364, 125.022, 241.27", \
            "18.0404, 20.2686, 22.8199, 26.3628, 30.5624, 36.881, 44.9779, 55.8001, 73.82, 131.489, 247.891", \
            "21.8884, 24.7784, 28.0137, 32.2648, 36.9347, 43.5204, 51.6855, 62.4944, 80.4634, 138.075, 254.365", \
            "24.9976, 28.4789, 32.3718, 37.3921, 42.7005, 49.8045, 58.2405, 69.1687, 87.1699, 144.725, 260.662", \
            "29.5031, 33.8458, 38.7231, 45.0028, 51.5384, 59.8817, 69.171, 80.6218, 98.9303, 156.524, 271.559", \
            "34.2886, 39.5379, 45.4373, 53.0879, 61.1171, 71.241, 82.0216, 94.5877, 113.746, 171.851, 285.924", \
            "39.5056, 45.7414, 52.7431, 61.8833, 71.6185, 84.0024, 96.969, 111.45, 132.349, 191.99, 305.603", \
            "42.712, 49.545, 57.2259, 67.2921, 78.0969, 91.9645, 106.488, 122.467, 144.878, 206.124, 319.963", \
            "46.3116, 53.8024, 62.2449, 73.368, 85.3946, 100.976, 117.364, 135.232, 159.677, 223.389, 338.077"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 263.75, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.7985, 19.5126, 25.5191, 34.8578, 46.8805, 65.5991, 89.6807, 121.785, 175.213, 346.223, 688.043", \
            "14.9845, 19.5109, 25.4192, 34.719, 46.7559, 65.5371, 89.7183, 121.949, 175.534, 346.566, 687.559", \
            "16.6351, 20.7501, 26.2941, 35.2062, 46.8929, 65.2947, 89.1783, 121.249, 174.936, 346.812, 687.985", \
            "22.0533, 25.636, 30.4979, 38.511, 49.3146, 66.7396, 89.783, 121.167, 174.328, 346.205, 688.829", \
            "27.9566, 31.47, 36.0508, 43.5333, 53.6943, 70.2787, 92.4615, 122.964, 175.118, 345.872, 689.72", \
            "33.5542, 37.2705, 41.8676, 49.1609, 58.9449, 74.8857, 96.2771, 125.844, 176.753, 345.59, 689.729", \
            "42.0912, 46.4763, 51.5597, 59.1354, 68.8202, 84.144, 104.462, 132.54, 181.225, 345.749, 687.924", \
            "51.1105, 56.5623, 62.707, 71.3352, 81.6209, 96.9158, 116.445, 143.098, 189.398, 348.386, 685.59", \
            "61.1734, 68.0789, 75.8577, 86.3605, 98.0641, 114.097, 133.311, 158.833, 202.956, 356.054, 686.013", \
            "67.7833, 75.7006, 84.654, 96.5729, 109.446, 126.275, 145.584, 170.68, 213.785, 363.71, 688.928", \
            "75.8164, 84.955, 95.3192, 108.96, 123.302, 141.251, 160.92, 185.799, 228.085, 375.037, 695.085"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 263.75, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "10.2552, 13.5199, 17.6918, 24.1753, 32.5308, 45.539, 62.2518, 84.4855, 121.364, 239.37, 477.404", \
            "10.4699, 13.6046, 17.7171, 24.1669, 32.5023, 45.5252, 62.3171, 84.6847, 121.755, 240.039, 477.968", \
            "12.0663, 14.794, 18.5446, 24.6127, 32.6177, 45.298, 61.8195, 84.0248, 121.137, 240.03, 477.87", \
            "17.1159, 19.427, 22.6535, 27.9854, 35.2045, 46.9663, 62.6807, 84.2177, 120.814, 239.523, 477.478", \
            "22.263, 24.6429, 27.8313, 32.8688, 39.5476, 50.5078, 65.4052, 86.1186, 121.762, 239.372, 478.113", \
            "27.0612, 29.7117, 33.1123, 38.1818, 44.605, 54.9949, 69.1758, 89.0569, 123.593, 239.49, 478.576", \
            "34.623, 37.8755, 41.8642, 47.4227, 53.9348, 63.8765, 77.1482, 95.7725, 128.444, 240.618, 478.204", \
            "43.1997, 47.2335, 52.0594, 58.5795, 65.7778, 75.856, 88.5295, 106.022, 136.789, 244.24, 477.555", \
            "53.3809, 58.3844, 64.2911, 72.2014, 80.6579, 91.5351, 104.088, 120.783, 149.896, 252.268, 479.104", \
            "60.2372, 65.8946, 72.5339, 81.4095, 90.8059, 102.446, 115.211, 131.68, 160.053, 259.614, 482.134", \
            "68.5944, 75.0368, 82.5446, 92.5589, 103.085, 115.759, 129.001, 145.447, 173.237, 270.075, 487.838"\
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
      capacitance : 0.470576;
      rise_capacitance : 0.470576;
      fall_capacitance : 0.466253;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.497534;
      rise_capacitance : 0.49748;
      fall_capacitance : 0.497534;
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
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.3049, 13.2032, 15.0679, 18.2661, 22.3182, 28.5924, 36.679, 47.4709, 65.3812, 122.203, 236.515", \
            "12.7202, 14.61, 16.4558, 19.6212, 23.6552, 29.9474, 38.0851, 48.9553, 67.0056, 124.131, 238.476", \
            "15.8171, 17.6826, 19.4759, 22.5562, 26.519, 32.7548, 40.8571, 51.7096, 69.7787, 127.07, 241.378", \
            "21.4331, 23.6003, 25.5526, 28.7617, 32.7611, 38.9288, 46.8809, 57.5575, 75.4796, 132.953, 247.58", \
            "25.7544, 28.4463, 30.8396, 34.5873, 38.9572, 45.3339, 53.2981, 63.8814, 81.6775, 139.103, 253.552", \
            "29.2486, 32.4807, 35.3734, 39.786, 44.685, 51.4842, 59.6591, 70.3033, 88.0807, 145.421, 259.495", \
            "34.233, 38.2466, 41.8767, 47.3687, 53.3012, 61.1777, 70.1507, 81.2921, 99.3343, 156.648, 270.042", \
            "39.4648, 44.1819, 48.4796, 55.0538, 62.2315, 71.7179, 82.2038, 94.5746, 113.528, 171.253, 283.955", \
            "46.3109, 51.769, 56.7737, 64.5692, 73.3309, 85.1813, 98.267, 113.152, 134.405, 193.869, 306.114", \
            "54.0023, 60.1812, 65.8867, 74.9242, 85.3461, 99.7836, 115.897, 133.988, 158.628, 221.623, 334.542"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3096, 12.0492, 13.7801, 16.7807, 20.6131, 26.5703, 34.2476, 44.4754, 61.4292, 115.222, 223.542", \
            "11.6109, 13.3704, 15.107, 18.1018, 21.9208, 27.8628, 35.5255, 45.7446, 62.718, 116.66, 225.131", \
            "13.9187, 15.735, 17.4821, 20.4631, 24.2682, 30.2133, 37.888, 48.1171, 65.1071, 119.116, 227.536", \
            "17.5828, 19.7158, 21.6801, 24.8967, 28.8651, 34.9368, 42.676, 52.9133, 69.8564, 123.884, 232.687", \
            "20.3341, 22.8635, 25.1709, 28.8506, 33.1954, 39.578, 47.4875, 57.7739, 74.6416, 128.451, 237.245", \
            "22.5483, 25.4774, 28.1367, 32.307, 37.089, 43.8878, 52.0849, 62.5395, 79.4565, 133.103, 241.598", \
            "25.6311, 29.2105, 32.4252, 37.3727, 42.9128, 50.5501, 59.4493, 70.4562, 87.7965, 141.593, 249.496", \
            "28.6516, 32.9323, 36.7485, 42.5638, 49.0202, 57.7959, 67.7847, 79.795, 98.1175, 152.805, 260.256", \
            "32.1681, 37.2906, 41.8679, 48.8448, 56.6005, 67.1017, 78.8747, 92.6721, 112.935, 169.853, 277.408", \
            "35.5958, 41.5321, 46.8863, 55.1242, 64.3461, 76.8414, 90.7398, 106.749, 129.553, 189.916, 298.757"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "16.4505, 20.5034, 24.5619, 31.6276, 40.6586, 54.6558, 72.6389, 96.6468, 136.745, 265.308, 521.405", \
            "16.5255, 20.4758, 24.4713, 31.48, 40.5037, 54.5744, 72.7276, 97.0022, 137.486, 266.326, 521.855", \
            "17.9492, 21.5559, 25.2918, 31.9622, 40.6869, 54.468, 72.419, 96.5622, 136.923, 265.456, 521.31", \
            "23.0118, 26.198, 29.5325, 35.5614, 43.5932, 56.5508, 73.75, 97.2045, 136.848, 264.528, 521.678", \
            "28.6971, 31.8104, 34.9849, 40.6336, 48.1418, 60.3537, 76.7535, 99.371, 138.012, 264.098, 520.902", \
            "34.0995, 37.3604, 40.5802, 46.1278, 53.3442, 64.9979, 80.6949, 102.504, 140.091, 264.277, 519.864", \
            "42.6199, 46.4144, 49.9768, 55.7915, 62.9549, 74.1031, 88.9256, 109.578, 145.491, 266.12, 518.1", \
            "51.9658, 56.5639, 60.7702, 67.4078, 75.1342, 86.4038, 100.763, 120.474, 154.726, 271.067, 517.299", \
            "64.0671, 69.739, 75.0183, 83.373, 92.7149, 105.239, 119.912, 139.107, 171.794, 283.045, 521.039", \
            "77.6094, 84.5103, 91.1078, 101.683, 113.305, 128.024, 143.935, 163.443, 195.425, 302.94, 533.29"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.9611, 16.4904, 20.0228, 26.1851, 34.0866, 46.3596, 62.1286, 83.1671, 118.287, 230.74, 455.078", \
            "12.9616, 16.4659, 19.995, 26.1669, 34.0929, 46.4148, 62.2621, 83.4226, 118.739, 231.455, 455.622", \
            "13.7823, 17.0866, 20.511, 26.5724, 34.3837, 46.5483, 62.2359, 83.2428, 118.384, 230.86, 455.24", \
            "17.3337, 20.3642, 23.4891, 29.0555, 36.3448, 47.9128, 63.0572, 83.558, 118.177, 230.096, 455.151", \
            "21.3343, 24.4349, 27.4718, 32.6586, 39.4742, 50.474, 65.0624, 85.0175, 119.064, 230.095, 454.375", \
            "25.3179, 28.5773, 31.669, 36.7352, 43.284, 53.8523, 67.9209, 87.2853, 120.636, 230.571, 453.842", \
            "32.0951, 35.581, 38.8405, 44.0846, 50.5985, 60.7907, 74.1872, 92.6228, 124.665, 232.168, 453.302", \
            "40.4195, 44.1229, 47.6073, 53.2894, 60.1426, 70.3529, 83.3697, 101.06, 131.687, 235.7, 453.325", \
            "52.6841, 56.657, 60.4592, 66.8559, 74.4587, 85.2102, 98.3185, 115.637, 144.915, 244.392, 456.39", \
            "67.7151, 72.0833, 76.2994, 83.5242, 92.0712, 103.802, 117.549, 135.055, 163.67, 259.695, 465.94"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.3648, 12.0095, 14.1291, 17.392, 21.527, 27.8836, 36.0024, 46.7716, 64.6222, 85.9673, 121.508, 235.826", \
            "11.7216, 13.3616, 15.4547, 18.684, 22.8131, 29.209, 37.3974, 48.2602, 66.2618, 87.7808, 123.587, 238.452", \
            "14.6449, 16.397, 18.5543, 21.8105, 25.9225, 32.2682, 40.4065, 51.238, 69.2279, 90.7391, 126.538, 241.353", \
            "19.5864, 21.7959, 24.3602, 27.9668, 32.2178, 38.5056, 46.4794, 57.14, 74.9904, 96.4586, 132.267, 247.058", \
            "23.4182, 26.1229, 29.2079, 33.4033, 38.0936, 44.6632, 52.7082, 63.3171, 81.0228, 102.353, 138.036, 252.522", \
            "26.5015, 29.6632, 33.2655, 38.1174, 43.4047, 50.5069, 58.862, 69.6138, 87.3363, 108.595, 144.116, 257.953", \
            "30.8201, 34.6627, 39.0605, 45.0012, 51.4134, 59.7218, 68.9852, 80.3697, 98.5326, 119.917, 155.293, 267.841", \
            "35.2575, 39.7815, 44.9761, 52.0768, 59.8379, 69.8245, 80.5709, 93.1799, 112.423, 134.358, 169.893, 281.211", \
            "40.8582, 46.1846, 52.3044, 60.8126, 70.3652, 82.8182, 95.972, 110.779, 132.212, 155.497, 191.878, 302.54", \
            "46.8205, 52.9829, 60.0739, 70.0602, 81.5124, 96.6798, 112.659, 130.238, 154.674, 180.048, 218.145, 329.62"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.9428, 11.4656, 13.4325, 16.4792, 20.3676, 26.3688, 34.0385, 44.2188, 61.1442, 81.4344, 115.183, 223.352", \
            "11.2606, 12.7778, 14.7087, 17.7028, 21.561, 27.5657, 35.2621, 45.483, 62.4795, 82.8783, 116.851, 225.381", \
            "13.9233, 15.5784, 17.592, 20.6273, 24.4799, 30.4527, 38.1198, 48.3215, 65.2984, 85.6738, 119.659, 228.194", \
            "18.2252, 20.3662, 22.8288, 26.2807, 30.3368, 36.3136, 43.8736, 53.9708, 70.8801, 91.2224, 125.123, 233.724", \
            "21.4995, 24.1173, 27.09, 31.1562, 35.7086, 42.0274, 49.6925, 59.766, 76.5495, 96.727, 130.448, 239.278", \
            "24.0877, 27.1331, 30.5897, 35.2998, 40.4771, 47.3745, 55.3751, 65.6076, 82.4199, 102.515, 136.065, 244.728", \
            "27.6338, 31.3276, 35.5211, 41.2468, 47.5147, 55.6251, 64.5583, 75.4619, 92.7757, 113.037, 146.482, 254.375", \
            "31.1813, 35.5605, 40.5099, 47.2857, 54.7695, 64.445, 74.8322, 87.0115, 105.542, 126.475, 160.184, 267.129", \
            "35.4762, 40.7025, 46.5625, 54.616, 63.6598, 75.5252, 88.1719, 102.574, 123.522, 146.05, 180.814, 287.246", \
            "39.7465, 45.8405, 52.654, 62.06, 72.7656, 87.0204, 102.268, 119.403, 143.557, 168.455, 205.218, 312.61"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.1437, 17.6524, 22.1844, 29.2246, 38.2491, 52.2522, 70.2417, 94.218, 134.147, 182.077, 262.186, 519.168", \
            "14.1701, 17.5725, 22.0432, 29.0336, 38.0317, 52.0618, 70.1562, 94.3093, 134.508, 182.665, 262.974, 520.559", \
            "15.6151, 18.7231, 22.9513, 29.6807, 38.443, 52.24, 70.1699, 94.2221, 134.373, 182.488, 262.619, 519.181", \
            "20.852, 23.5041, 27.1872, 33.1843, 41.1983, 54.1371, 71.2866, 94.6273, 134.134, 182.041, 262.368, 519.163", \
            "26.6979, 29.2857, 32.7345, 38.2456, 45.6077, 57.6689, 73.9495, 96.4325, 135.008, 182.369, 262.526, 519.504", \
            "32.1694, 34.9433, 38.4352, 43.792, 50.7723, 62.1927, 77.7684, 99.4848, 137.078, 183.621, 262.976, 518.952", \
            "40.26, 43.6596, 47.6793, 53.4077, 60.3733, 71.3497, 86.1697, 106.827, 142.748, 187.587, 264.822, 517.484", \
            "48.6684, 53.0153, 58.0214, 64.8023, 72.5376, 83.941, 98.5635, 118.358, 152.409, 195.077, 269.357, 516.858", \
            "59.9914, 65.6328, 72.0183, 80.5932, 90.172, 103.364, 118.745, 138.043, 169.995, 209.945, 280.366, 520.367", \
            "73.4753, 80.516, 88.3709, 99.0376, 111.016, 126.838, 143.788, 163.294, 193.865, 231.661, 298.819, 531.544"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.9396, 16.0558, 20.0174, 26.1777, 34.1037, 46.4055, 62.1706, 83.1455, 118.122, 160.196, 230.45, 454.985", \
            "13.0666, 16.055, 19.9167, 25.9859, 33.8487, 46.1352, 61.9645, 83.0724, 118.25, 160.493, 230.928, 455.862", \
            "14.3868, 17.1362, 20.798, 26.6515, 34.3039, 46.3684, 62.0399, 83.0568, 118.199, 160.421, 230.777, 455.066", \
            "19.1069, 21.6333, 24.9279, 30.21, 37.2187, 48.4949, 63.4263, 83.7559, 118.251, 160.194, 230.534, 455.117", \
            "24.2809, 26.863, 30.0644, 35.0536, 41.5583, 52.0719, 66.2246, 85.7541, 119.28, 160.513, 230.395, 455.374", \
            "29.0449, 31.8471, 35.1994, 40.2138, 46.4821, 56.4711, 70.0245, 88.8801, 121.472, 161.847, 230.809, 454.963", \
            "36.2908, 39.6594, 43.5741, 49.0834, 55.4672, 65.1354, 78.0548, 95.9878, 127.091, 165.911, 232.892, 454.121", \
            "44.4492, 48.5489, 53.2062, 59.5454, 66.6229, 76.7424, 89.5049, 106.665, 136.181, 173.198, 237.684, 454.348", \
            "56.1047, 61.1034, 66.5761, 74.0546, 82.6042, 94.3767, 107.832, 124.545, 152.393, 187.299, 248.668, 458.694", \
            "70.1464, 76.1276, 82.4732, 91.32, 101.786, 115.928, 130.825, 147.772, 174.613, 207.887, 266.65, 470.331"\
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
      capacitance : 0.489426;
      rise_capacitance : 0.489426;
      fall_capacitance : 0.488046;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.523343;
      rise_capacitance : 0.523343;
      fall_capacitance : 0.522952;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555319;
      rise_capacitance : 0.555319;
      fall_capacitance : 0.554342;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521213;
      rise_capacitance : 0.521213;
      fall_capacitance : 0.519224;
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
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "18.4002, 23.2757, 33.1234, 41.7318, 52.7156, 67.2301, 91.2529, 168.033, 323.016", \
            "19.4865, 24.3691, 34.2538, 42.874, 53.8732, 68.4253, 92.5437, 169.521, 323.792", \
            "21.8323, 26.5814, 36.3507, 44.9432, 55.9341, 70.5038, 94.6918, 171.853, 325.78", \
            "25.9326, 30.7041, 40.4823, 49.124, 60.1541, 74.7344, 98.9177, 176.298, 330.872", \
            "31.8833, 37.6218, 48.5017, 57.6768, 69.05, 83.7487, 107.774, 184.485, 338.718", \
            "35.6645, 42.3961, 54.5227, 64.3443, 76.2022, 91.1865, 115.232, 191.113, 344.068", \
            "39.5317, 47.3573, 60.9846, 71.6923, 84.325, 99.921, 124.379, 199.948, 351.747", \
            "44.3892, 53.5588, 69.1957, 81.2364, 95.1975, 112.061, 137.794, 214.582, 366.325", \
            "49.6561, 60.1787, 78.0129, 91.6061, 107.231, 125.862, 153.709, 233.773, 387.653"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.3112, 16.7174, 23.6043, 29.6217, 37.3131, 47.4907, 64.3284, 117.933, 226.339", \
            "14.422, 17.8303, 24.7468, 30.7966, 38.5284, 48.7529, 65.6441, 119.25, 227.093", \
            "16.7418, 20.1675, 27.067, 33.1167, 40.8559, 51.0962, 68.0295, 121.804, 229.528", \
            "21.1035, 24.7505, 31.7857, 37.8678, 45.5902, 55.7802, 72.6756, 126.772, 235.177", \
            "27.9031, 32.4633, 40.6279, 47.2315, 55.284, 65.6359, 82.5637, 136.67, 245.02", \
            "32.5007, 37.9014, 47.2615, 54.518, 63.1015, 73.8546, 91.0476, 144.973, 252.501", \
            "37.3969, 43.7582, 54.5366, 62.6787, 72.0961, 83.6017, 101.468, 155.644, 262.474", \
            "43.6927, 51.352, 64.0298, 73.4817, 84.2806, 97.1986, 116.586, 172.344, 279.438", \
            "50.4336, 59.5384, 74.3357, 85.3113, 97.8016, 112.568, 134.188, 193.245, 302.461"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "27.5281, 38.1921, 59.5602, 78.1871, 102.076, 133.853, 186.68, 355.598, 695.143", \
            "27.3637, 37.9748, 59.4136, 78.1235, 102.112, 134.004, 186.982, 355.902, 693.573", \
            "27.8378, 38.2827, 59.5332, 78.0537, 101.832, 133.554, 186.493, 355.928, 693.184", \
            "30.6374, 40.5171, 60.9391, 78.9062, 102.201, 133.584, 186.414, 356.499, 694.198", \
            "39.2092, 48.4319, 67.2836, 84.2462, 106.631, 137.154, 188.97, 357.112, 693.241", \
            "47.0349, 56.2804, 74.4601, 90.885, 112.655, 142.39, 192.943, 357.912, 691.338", \
            "56.347, 66.1466, 84.357, 100.484, 121.711, 150.589, 199.659, 360.826, 690.805", \
            "69.1934, 80.2736, 99.5855, 115.778, 136.595, 164.588, 212.02, 368.98, 694.695", \
            "83.9981, 96.6901, 117.914, 134.62, 155.415, 182.922, 229.266, 383.339, 705.601"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "20.1002, 27.1137, 41.2672, 53.6232, 69.4631, 90.5263, 125.541, 237.473, 462.706", \
            "20.1198, 27.0149, 41.1474, 53.548, 69.468, 90.6365, 125.775, 237.587, 461.281", \
            "20.9247, 27.5773, 41.44, 53.6422, 69.3512, 90.3303, 125.369, 237.597, 461.094", \
            "24.137, 30.2783, 43.3542, 55.0483, 70.2909, 90.8702, 125.604, 238.019, 461.867", \
            "32.6404, 38.3795, 50.2471, 61.2285, 75.809, 95.6454, 129.295, 239.355, 461.194", \
            "40.1472, 46.0168, 57.4364, 68.1008, 82.2674, 101.452, 133.935, 240.955, 459.904", \
            "49.2111, 55.5567, 67.0381, 77.5545, 91.3373, 109.789, 140.921, 244.456, 459.979", \
            "62.2185, 69.5124, 81.7806, 92.3805, 105.858, 123.546, 153.209, 252.992, 464.583", \
            "77.9231, 86.352, 99.9776, 110.933, 124.361, 141.615, 170.321, 267.573, 476.232"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.7804, 22.7622, 27.0974, 32.6137, 41.1217, 51.9891, 66.4181, 90.4259, 167.471, 322.779", \
            "18.8818, 23.9012, 28.2609, 33.7953, 42.3376, 53.2692, 67.7982, 91.9665, 169.278, 324.356", \
            "20.8373, 25.7978, 30.1875, 35.7939, 44.4496, 55.4945, 70.1248, 94.3894, 171.731, 326.467", \
            "24.4441, 29.5667, 34.0258, 39.6939, 48.4148, 59.5137, 74.1803, 98.4532, 175.843, 331.078", \
            "29.9316, 36.2048, 41.2741, 47.4321, 56.538, 67.8153, 82.4931, 106.596, 183.694, 339.231", \
            "33.233, 40.5156, 46.2816, 53.1286, 62.9169, 74.6262, 89.5198, 113.669, 190.646, 345.682", \
            "36.5378, 44.8327, 51.3996, 59.1415, 69.9502, 82.4507, 97.9223, 122.536, 199.867, 353.972", \
            "40.2186, 49.529, 56.9539, 65.7232, 77.8257, 91.526, 108.089, 133.823, 212.363, 365.476", \
            "45.5185, 56.2034, 64.7662, 74.9077, 88.867, 104.521, 123.095, 151.122, 232.646, 385.58"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.2874, 16.7172, 19.7382, 23.6228, 29.6733, 37.425, 47.6779, 64.6096, 118.461, 227.152", \
            "14.5602, 18.0022, 21.0176, 24.8751, 30.8791, 38.5923, 48.8302, 65.787, 119.74, 228.233", \
            "17.2541, 20.6324, 23.6766, 27.5835, 33.6399, 41.3888, 51.6642, 68.6986, 122.894, 231.383", \
            "22.5586, 26.1582, 29.31, 33.2868, 39.3899, 47.1572, 57.4285, 74.4412, 128.674, 237.432", \
            "31.0202, 35.992, 39.9505, 44.5643, 51.1731, 59.2223, 69.5838, 86.4355, 140.149, 248.966", \
            "36.4494, 42.569, 47.3783, 52.8572, 60.3707, 69.0846, 79.8751, 96.9082, 150.478, 258.808", \
            "42.1418, 49.3673, 55.0804, 61.6162, 70.4222, 80.259, 91.9739, 109.788, 163.979, 271.354", \
            "48.6672, 56.9604, 63.5743, 71.2344, 81.5663, 92.969, 106.242, 125.758, 181.907, 288.173", \
            "58.1145, 67.8605, 75.6253, 84.7188, 97.1375, 110.94, 126.885, 149.656, 210.316, 316.546"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "25.1552, 35.7347, 45.0301, 56.9366, 75.3576, 98.9495, 130.374, 182.833, 351.767, 691.843", \
            "25.0483, 35.6123, 44.9283, 56.8822, 75.4034, 99.141, 130.75, 183.454, 352.647, 692.087", \
            "25.4738, 35.9324, 45.1565, 57.0126, 75.4562, 99.1967, 130.906, 183.844, 353.375, 691.939", \
            "28.5739, 38.4189, 47.1295, 58.4492, 76.3021, 99.5839, 130.994, 183.822, 353.82, 693.752", \
            "37.5358, 46.6371, 54.5179, 64.8693, 81.4929, 103.563, 133.778, 185.27, 353.646, 694.4", \
            "45.371, 54.4883, 62.1895, 72.1981, 88.2124, 109.508, 138.772, 188.918, 354.561, 693.308", \
            "54.5294, 64.1703, 72.1959, 82.3385, 98.1793, 118.96, 147.355, 196.003, 357.868, 692.712", \
            "65.5487, 76.138, 84.9695, 95.7752, 112.01, 132.659, 160.392, 207.572, 365.043, 694.486", \
            "82.4018, 94.4369, 104.562, 116.599, 133.885, 154.904, 182.314, 228.224, 380.881, 702.745"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "20.1024, 27.0754, 33.2419, 41.1818, 53.4927, 69.2373, 90.1567, 125.018, 237.208, 463.095", \
            "20.1843, 27.0151, 33.1211, 41.0221, 53.307, 69.051, 90.0063, 124.971, 237.387, 462.719", \
            "21.2697, 27.8004, 33.6956, 41.3855, 53.437, 68.9995, 89.8506, 124.839, 237.627, 462.778", \
            "25.5392, 31.5199, 36.8621, 43.948, 55.2977, 70.2545, 90.6107, 125.205, 238.016, 464.034", \
            "36.0022, 41.7492, 46.4589, 52.7693, 63.0608, 76.8294, 95.8446, 128.721, 238.801, 463.97", \
            "44.2965, 50.5384, 55.3931, 61.6872, 71.6534, 84.7148, 102.682, 134.006, 240.744, 462.654", \
            "53.7804, 60.8161, 66.2853, 73.0719, 83.2181, 95.9043, 113.016, 142.846, 245.652, 462.537", \
            "65.5965, 73.4352, 79.8004, 87.4853, 98.3243, 111.133, 127.848, 156.54, 255.278, 465.915", \
            "84.6033, 93.5041, 101.083, 110.084, 122.217, 135.816, 152.786, 180.878, 275.439, 477.885"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "16.8575, 21.9223, 26.3167, 31.8895, 40.4507, 51.3465, 68.1852, 89.7806, 166.658, 321.501", \
            "17.8431, 22.8645, 27.2664, 32.8714, 41.5047, 52.5088, 69.5101, 91.2743, 168.474, 323.726", \
            "19.9767, 24.9656, 29.3861, 35.0014, 43.6496, 54.6838, 71.7207, 93.494, 170.722, 327.03", \
            "22.0044, 27.0358, 31.4616, 37.0615, 45.6718, 56.6527, 73.6032, 95.2779, 172.403, 329.355", \
            "24.5294, 29.8165, 34.3128, 39.9245, 48.4932, 59.3867, 76.187, 97.6915, 174.551, 331.769", \
            "28.8661, 35.0022, 39.846, 45.6577, 54.3113, 65.1524, 81.754, 102.972, 179.183, 335.889", \
            "31.6382, 38.4404, 43.649, 49.7609, 58.6688, 69.645, 86.2662, 107.384, 183.185, 339.143", \
            "36.109, 44.0807, 50.0731, 56.9636, 66.7116, 78.339, 95.414, 116.64, 192.01, 346.45", \
            "40.5636, 49.7642, 56.716, 64.6959, 75.8221, 88.7148, 106.898, 128.704, 204.246, 357.267", \
            "45.2818, 55.779, 63.8298, 73.1532, 86.1393, 100.924, 120.99, 144.049, 220.854, 373.054", \
            "51.6677, 63.8236, 73.3251, 84.4625, 100.049, 117.652, 140.904, 166.544, 247.065, 399.95"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.4728, 15.1166, 18.2475, 22.2037, 28.2646, 35.9571, 47.8112, 62.9669, 116.701, 225.033", \
            "12.7749, 16.3605, 19.4431, 23.3769, 29.4639, 37.2368, 49.2332, 64.5492, 118.657, 227.417", \
            "15.3628, 19.0236, 22.1024, 26.0139, 32.0966, 39.8966, 51.9401, 67.2833, 121.329, 230.266", \
            "17.6436, 21.5241, 24.6692, 28.5933, 34.6526, 42.4056, 54.3761, 69.642, 123.598, 232.773", \
            "20.3358, 24.6272, 27.96, 31.9807, 38.0575, 45.7586, 57.6174, 72.76, 126.591, 235.92", \
            "24.7119, 29.9233, 33.8313, 38.3005, 44.6877, 52.4783, 64.2518, 79.2209, 132.767, 241.836", \
            "27.4625, 33.3424, 37.748, 42.6863, 49.5045, 57.5443, 69.4212, 84.3705, 137.736, 246.331", \
            "32.029, 39.0437, 44.3653, 50.2724, 58.1531, 67.0031, 79.487, 94.719, 148.006, 255.587", \
            "36.8618, 45.0214, 51.2745, 58.2514, 67.5101, 77.7017, 91.539, 107.675, 161.541, 268.283", \
            "42.2555, 51.6219, 58.8093, 66.906, 77.7942, 89.8839, 105.994, 123.9, 179.584, 286.24", \
            "49.6601, 60.689, 69.117, 78.7392, 91.9724, 106.971, 126.864, 148.086, 208.41, 316.991"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "24.9635, 35.6262, 44.9304, 56.8593, 75.3605, 99.0922, 135.968, 183.416, 352.804, 691.052", \
            "25.0819, 35.6072, 44.8709, 56.8069, 75.3852, 99.2561, 136.351, 184.015, 353.507, 691.557", \
            "25.771, 35.8706, 45.0222, 56.9055, 75.4571, 99.336, 136.504, 184.308, 354.267, 693.638", \
            "27.407, 37.0158, 45.8606, 57.4624, 75.7056, 99.3084, 136.195, 183.798, 353.711, 694.333", \
            "30.2192, 39.2413, 47.6043, 58.7481, 76.484, 99.6227, 136.009, 183.193, 352.594, 694.063", \
            "36.4079, 44.8516, 52.5108, 62.8858, 79.6845, 101.91, 137.25, 183.471, 351.208, 692.492", \
            "41.0494, 49.5202, 56.9486, 66.9686, 83.2356, 104.867, 139.454, 184.928, 351.172, 691.358", \
            "49.3674, 58.5165, 66.0693, 75.9419, 91.6796, 112.469, 145.777, 189.86, 353.002, 689.818", \
            "58.5326, 68.9588, 77.2619, 87.6489, 103.484, 123.744, 155.823, 198.386, 357.741, 689.373", \
            "69.132, 81.3057, 90.9162, 102.505, 119.193, 139.381, 170.447, 211.523, 366.699, 691.507", \
            "84.7927, 99.6342, 111.333, 124.995, 143.546, 164.428, 195.016, 234.81, 385.301, 700.69"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "17.0747, 24.0837, 30.2854, 38.2598, 50.6003, 66.3626, 90.7774, 122.165, 234.438, 459.26", \
            "17.1391, 24.066, 30.221, 38.1632, 50.5093, 66.3408, 90.9197, 122.516, 235.064, 459.738", \
            "18.191, 24.7121, 30.657, 38.3954, 50.5254, 66.21, 90.7323, 122.387, 235.188, 460.28", \
            "19.9969, 26.0767, 31.7214, 39.1709, 50.9881, 66.4014, 90.6515, 122.109, 234.862, 460.996", \
            "22.8345, 28.4753, 33.7637, 40.8559, 52.264, 67.282, 91.0629, 122.086, 234.251, 461.197", \
            "28.7888, 34.0864, 38.9577, 45.5485, 56.2716, 70.5304, 93.3079, 123.277, 233.319, 459.761", \
            "33.2289, 38.5984, 43.3607, 49.7351, 60.0738, 73.8445, 95.9259, 125.116, 233.296, 458.163", \
            "41.4188, 47.3317, 52.2095, 58.4974, 68.4598, 81.5911, 102.612, 130.51, 235.219, 455.851", \
            "50.8622, 57.6914, 63.0624, 69.7307, 79.8709, 92.7542, 112.948, 139.629, 240.659, 455.673", \
            "62.1743, 70.1929, 76.4298, 84.0304, 95.0838, 108.276, 127.997, 153.624, 251.026, 459.623", \
            "79.2161, 89.0497, 96.7608, 106.051, 118.986, 133.286, 153.123, 177.985, 271.804, 472.728"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.7191, 22.7285, 27.0516, 32.5234, 40.9739, 51.8123, 66.2595, 90.3716, 167.809, 322.68", \
            "18.6793, 23.7235, 28.0417, 33.5475, 42.1055, 53.1019, 67.7346, 92.0563, 169.418, 322.913", \
            "21.0068, 25.9404, 30.2094, 35.7224, 44.35, 55.4385, 70.1494, 94.5191, 171.929, 325.844", \
            "25.7427, 30.8109, 35.1217, 40.6607, 49.2717, 60.2775, 74.8486, 99.0444, 176.618, 331.776", \
            "33.8135, 40.2051, 45.088, 50.985, 59.7673, 70.7295, 85.1295, 109.094, 186.58, 341.582", \
            "38.9135, 46.5314, 52.1652, 58.7522, 68.2567, 79.7735, 94.5495, 118.73, 196.018, 349.811", \
            "43.8803, 52.7595, 59.3482, 66.9829, 77.7994, 90.5077, 106.241, 131.157, 208.563, 360.583", \
            "50.0361, 60.3361, 68.1634, 77.3014, 90.1855, 104.959, 122.543, 149.137, 227.665, 377.632", \
            "56.8501, 68.5303, 77.6278, 88.3507, 103.467, 120.593, 140.49, 169.483, 250.546, 399.643"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.6608, 15.2221, 18.2925, 22.187, 28.2053, 35.9158, 46.1577, 63.1408, 117.186, 225.591", \
            "12.7569, 16.3308, 19.4315, 23.3687, 29.4461, 37.2189, 47.5216, 64.5499, 118.363, 225.967", \
            "14.9102, 18.5852, 21.737, 25.7116, 31.8153, 39.5993, 49.8993, 66.8979, 120.637, 228.663", \
            "18.7852, 22.9353, 26.2941, 30.3873, 36.5133, 44.2308, 54.4328, 71.3466, 125.327, 234.276", \
            "24.6061, 29.9414, 34.0085, 38.728, 45.4127, 53.4546, 63.8231, 80.8664, 135.181, 243.744", \
            "28.4045, 34.6583, 39.3855, 44.7912, 52.2594, 60.9558, 71.8431, 89.3386, 143.991, 251.622", \
            "32.3817, 39.6025, 45.1043, 51.3842, 59.958, 69.6954, 81.5049, 99.8758, 155.281, 261.954", \
            "37.5165, 45.9178, 52.4357, 59.9306, 70.1422, 81.5438, 94.9504, 114.968, 172.168, 278.404", \
            "43.0952, 52.723, 60.3014, 69.0959, 81.1171, 94.4449, 109.812, 132.015, 192.168, 299.436"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "27.4242, 38.2448, 47.654, 59.625, 78.1097, 101.814, 133.459, 186.378, 356.489, 695.202", \
            "27.3926, 38.0606, 47.3963, 59.3546, 77.9261, 101.823, 133.748, 187.055, 357.334, 694.205", \
            "28.0434, 38.4583, 47.6686, 59.5211, 78.0011, 101.856, 133.799, 187.209, 357.774, 694.725", \
            "31.9715, 41.6338, 50.3082, 61.6064, 79.4209, 102.647, 134.021, 186.947, 357.755, 697.348", \
            "42.2643, 51.2498, 59.1515, 69.5021, 86.0012, 107.795, 137.636, 188.735, 357.032, 697.505", \
            "50.5553, 59.9192, 67.8292, 77.9872, 93.9847, 115.024, 143.855, 193.394, 358.102, 696.117", \
            "59.8831, 70.4568, 78.9689, 89.4566, 105.422, 125.999, 153.956, 201.876, 362.105, 695.272", \
            "72.4064, 85.3812, 95.3294, 106.873, 123.427, 143.881, 171.083, 217.285, 372.065, 697.309", \
            "86.6325, 102.483, 114.219, 127.207, 144.841, 165.653, 192.591, 237.715, 388.212, 705.273"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.0424, 24.1465, 30.3456, 38.2519, 50.4826, 66.1771, 87.1353, 122.21, 235.036, 459.754", \
            "17.1092, 24.1126, 30.254, 38.136, 50.4043, 66.195, 87.283, 122.512, 235.314, 459.203", \
            "17.8397, 24.573, 30.6034, 38.4069, 50.6293, 66.414, 87.5064, 122.718, 235.354, 459.05", \
            "21.2811, 27.3412, 32.9219, 40.2755, 51.998, 67.342, 88.0234, 122.823, 235.397, 460.325", \
            "30.2504, 35.7208, 40.6459, 47.2322, 57.9474, 72.215, 91.7222, 125.076, 235.672, 460.45", \
            "37.7056, 43.3056, 48.1569, 54.5706, 64.9364, 78.6681, 97.4067, 129.541, 237.409, 459.946", \
            "46.4176, 52.6244, 57.7526, 64.3086, 74.6297, 88.0305, 106.1, 136.992, 241.589, 460.307", \
            "58.7972, 66.2937, 72.1216, 79.1498, 89.6853, 102.883, 120.317, 149.91, 250.708, 463.543", \
            "73.8113, 82.9526, 89.6755, 97.3218, 108.19, 121.309, 138.318, 166.996, 264.78, 471.646"\
          );
        }
      }
    }
  }
}
