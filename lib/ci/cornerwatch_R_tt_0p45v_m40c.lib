/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p45v_m40c) {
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
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_11x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
      capacitance : 0.482528;
      rise_capacitance : 0.482528;
      fall_capacitance : 0.48216;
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
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "52.8925, 63.2572, 82.8953, 121.727, 199.469, 354.77, 668.259", \
            "54.9455, 65.4314, 85.1307, 124.206, 202.366, 358.013, 671.529", \
            "59.3858, 69.9558, 89.6946, 128.81, 206.727, 361.697, 674.056", \
            "68.5277, 79.1705, 99.006, 138.133, 215.774, 370.016, 680.963", \
            "87.5209, 98.284, 118.38, 158.027, 236.168, 390.111, 700.241", \
            "124.909, 135.745, 155.933, 196.541, 275.946, 429.709, 739.4", \
            "193.582, 204.067, 223.155, 263.662, 343.954, 498.249, 809.894"\
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.7207, 70.6472, 84.9709, 112.932, 168.517, 278.588, 500.234", \
            "64.683, 72.7788, 87.1205, 115.05, 170.629, 280.667, 501.761", \
            "68.9365, 77.2654, 91.7975, 119.763, 175.061, 284.531, 504.584", \
            "77.6157, 86.1562, 100.93, 128.983, 184.121, 293.305, 512.796", \
            "95.954, 104.579, 119.64, 148.205, 203.804, 312.963, 531.938", \
            "133.569, 142.154, 157.294, 186.759, 243.525, 352.54, 570.241", \
            "206.471, 214.645, 228.308, 257.24, 314.649, 423.936, 642.309"\
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.7676, 49.1537, 85.5685, 158.743, 307.119, 604.844, 1198.79", \
            "30.4932, 48.9651, 85.3902, 158.638, 307.15, 604.29, 1196.88", \
            "30.248, 48.8257, 85.298, 158.667, 307.082, 602.844, 1193.51", \
            "29.9194, 48.4654, 84.9605, 158.54, 306.93, 601.323, 1190.94", \
            "29.6471, 48.0068, 84.4173, 158.171, 306.719, 600.545, 1191.86", \
            "30.0664, 48.2178, 84.4189, 158.052, 306.576, 600.387, 1195.37", \
            "32.1225, 50.1471, 86.1045, 159.262, 307.224, 601.151, 1200.21"\
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "27.9491, 40.4421, 64.8935, 113.844, 214.062, 416.536, 819.236", \
            "27.6728, 40.1507, 64.4757, 113.312, 213.369, 415.013, 815.974", \
            "27.4939, 40.0513, 64.4295, 113.406, 213.342, 413.901, 813.38", \
            "27.1437, 39.6878, 64.1879, 113.449, 213.39, 413.225, 812.801", \
            "26.637, 39.049, 63.6155, 113.025, 212.918, 412.604, 814.385", \
            "26.8117, 39.134, 63.6721, 112.931, 212.547, 411.992, 815.869", \
            "29.125, 41.4743, 65.9837, 114.994, 214.153, 413.01, 817.607"\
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
      capacitance : 0.541648;
      rise_capacitance : 0.541648;
      fall_capacitance : 0.541184;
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
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.9481, 25.0453, 30.0234, 49.3428, 68.493, 87.7572, 165.688, 321.793, 631.286", \
            "21.5493, 26.8228, 31.9611, 51.4282, 70.4765, 89.6653, 167.71, 323.85, 628.905", \
            "25.9862, 31.3536, 36.6266, 56.396, 75.5452, 94.7664, 172.955, 329.773, 634.865", \
            "35.3227, 40.3837, 45.5238, 65.3952, 84.8526, 104.322, 182.867, 340.233, 648.02", \
            "44.9126, 49.761, 54.7386, 74.5781, 94.2988, 113.983, 192.625, 349.795, 658.872", \
            "54.3945, 59.2119, 64.1208, 84.0432, 104.011, 123.856, 202.37, 358.97, 668.433", \
            "72.6623, 77.8052, 82.8323, 103.307, 123.723, 143.728, 221.533, 376.919, 686.726", \
            "89.9665, 95.772, 101.154, 122.506, 143.308, 163.323, 240.193, 394.864, 705.519", \
            "122.147, 129.839, 136.303, 159.805, 181.276, 201.209, 276.628, 431.474, 745.372", \
            "151.728, 161.675, 169.453, 195.293, 217.421, 237.396, 312.447, 468.822, 787.038"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.8532, 18.3867, 21.8719, 35.7518, 49.6816, 63.5926, 118.875, 228.383, 448.346", \
            "16.7644, 20.432, 24.0052, 37.7898, 51.4803, 65.2563, 120.656, 230.25, 447.243", \
            "21.3031, 25.0017, 28.6338, 42.48, 56.1377, 69.912, 125.633, 235.811, 452.258", \
            "30.6883, 34.2318, 37.8067, 51.6954, 65.4714, 79.3543, 135.291, 245.854, 464.114", \
            "40.1156, 43.6156, 47.1498, 61.0955, 74.9872, 88.9268, 144.708, 255.257, 474.937", \
            "49.3067, 52.8917, 56.4505, 70.5726, 84.6241, 98.6266, 154.193, 264.556, 484.883", \
            "66.8255, 70.862, 74.6494, 89.4759, 103.953, 118.091, 173.199, 283.161, 503.945", \
            "83.2853, 88.0481, 92.2578, 108.12, 123.09, 137.351, 192.019, 301.838, 523.065", \
            "113.72, 120.441, 125.853, 144.286, 160.308, 174.832, 229, 339.375, 562.297", \
            "141.698, 150.696, 157.534, 178.815, 195.929, 210.826, 265.197, 376.838, 602.21"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9846, 35.5279, 44.8467, 81.4964, 118.135, 155.028, 303.8, 599.82, 1187.99", \
            "24.9772, 34.7125, 44.1581, 80.8478, 117.318, 154.081, 302.975, 599.062, 1179.04", \
            "24.8716, 34.8599, 44.4623, 81.2973, 117.694, 154.3, 302.643, 599.971, 1181.21", \
            "25.3108, 34.9866, 44.3286, 80.6159, 117.007, 153.795, 302.639, 601.264, 1186.84", \
            "26.6353, 35.9326, 44.9115, 80.2648, 116.46, 153.465, 303.836, 603.412, 1189.08", \
            "28.3723, 37.4306, 46.1628, 80.6423, 116.412, 153.357, 304.593, 604.505, 1189.21", \
            "32.8497, 41.689, 50.1298, 83.0594, 117.528, 153.613, 303.792, 603.187, 1188", \
            "38.5115, 47.2791, 55.474, 86.9174, 119.886, 154.693, 301.836, 600.002, 1187.33", \
            "51.7142, 60.567, 68.2908, 97.0251, 127.36, 159.833, 300.596, 595.841, 1188.9", \
            "65.4381, 74.6351, 82.0738, 108.82, 137.343, 168.245, 304.539, 597.213, 1193.82"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.4979, 23.9657, 30.3435, 55.5379, 80.6728, 105.864, 206.576, 406.144, 807.863", \
            "16.7964, 23.4524, 29.9507, 55.0563, 79.86, 104.825, 205.603, 405.154, 801.908", \
            "16.5998, 23.3865, 29.9862, 55.2081, 80.0019, 104.928, 205.746, 406.051, 801.546", \
            "17.3989, 23.7041, 29.9792, 54.6237, 79.3464, 104.351, 205.47, 406.824, 804.8", \
            "19.4105, 25.1791, 30.9997, 54.6578, 79.1002, 104.123, 205.796, 407.969, 807.77", \
            "21.7851, 27.1934, 32.6843, 55.5118, 79.5939, 104.473, 206.083, 408.37, 808.99", \
            "26.8919, 31.9945, 37.1543, 58.8681, 82.0761, 106.2, 205.612, 406.579, 808.205", \
            "32.3133, 37.4073, 42.4497, 63.4122, 85.6813, 108.784, 204.767, 403.634, 806.176", \
            "43.6483, 49.0846, 54.1076, 73.9765, 94.5983, 115.863, 205.673, 400.634, 804.054", \
            "55.0971, 61.0738, 66.1999, 85.3106, 104.749, 124.788, 210.832, 403.062, 806.146"\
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
      capacitance : 0.425234;
      rise_capacitance : 0.425234;
      fall_capacitance : 0.405038;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.454636;
      rise_capacitance : 0.454636;
      fall_capacitance : 0.454337;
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
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.4774, 25.1704, 28.9189, 43.6973, 58.2924, 72.8323, 130.933, 247.332, 481.208", \
            "23.7213, 27.3325, 31.0763, 46.0414, 60.7286, 75.2706, 133.37, 250.294, 484.883", \
            "28.6064, 32.0927, 35.8034, 50.8783, 65.6402, 80.2032, 138.341, 255.143, 488.479", \
            "38.0754, 41.3976, 45.0528, 60.0621, 74.858, 89.5546, 148.556, 265.963, 497.376", \
            "57.063, 60.3759, 63.961, 78.6495, 93.3235, 108.072, 167.85, 286.043, 516.912", \
            "75.4737, 79.1501, 82.891, 97.6984, 112.372, 127.124, 186.789, 304.527, 535.193", \
            "93.0253, 97.2989, 101.38, 116.697, 131.492, 146.262, 205.571, 322.577, 553.168", \
            "125.767, 131.583, 136.646, 153.637, 168.871, 183.724, 242.446, 358.693, 590.427", \
            "155.944, 163.467, 169.666, 188.726, 204.574, 219.61, 278.257, 394.983, 629.559"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6807, 23.1472, 26.6748, 40.7244, 54.6752, 68.606, 124.29, 235.848, 460.85", \
            "22.117, 25.5469, 29.069, 43.1385, 57.0625, 70.9602, 126.834, 239.371, 465.258", \
            "26.7854, 30.2048, 33.7549, 47.987, 62.0034, 75.9349, 131.889, 244.458, 469.475", \
            "35.5603, 38.9539, 42.5314, 56.8571, 70.9519, 84.9867, 141.421, 254.023, 477.194", \
            "52.4897, 55.9375, 59.538, 73.8332, 87.9219, 102.015, 158.873, 271.536, 493.565", \
            "68.7404, 72.4672, 76.2216, 90.7761, 104.999, 119.198, 176.177, 288.59, 510.337", \
            "84.3224, 88.46, 92.4628, 107.524, 122, 136.356, 193.413, 305.556, 527.253", \
            "113.631, 118.799, 123.454, 139.935, 155.071, 169.784, 227.076, 339.083, 561.273", \
            "140.714, 147.083, 152.508, 170.655, 186.525, 201.611, 259.333, 371.817, 595.346"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3922, 33.5163, 40.5427, 68.183, 95.6939, 123.225, 233.508, 455.172, 899.075", \
            "26.1837, 33.2851, 40.2874, 68.0517, 95.7395, 123.399, 234.096, 456.471, 900.138", \
            "26.3669, 33.4612, 40.4326, 68.1864, 95.977, 123.774, 234.906, 456.276, 894.845", \
            "26.8662, 33.6832, 40.4213, 67.6679, 95.5174, 123.689, 236.629, 458.717, 895.769", \
            "29.3651, 35.5083, 41.6116, 67.039, 93.9395, 121.635, 234.337, 458.509, 904.703", \
            "33.4567, 39.2662, 44.9412, 68.7255, 94.2582, 120.731, 230.053, 452.986, 904.965", \
            "38.4961, 44.271, 49.7057, 72.2106, 96.5523, 121.878, 227.671, 448.047, 901.902", \
            "49.8014, 56.0853, 61.4629, 82.3294, 105.02, 128.762, 229.531, 445.022, 897.822", \
            "61.5095, 68.6685, 74.3504, 94.5686, 116.339, 139.244, 237.356, 449.679, 900.072"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.22, 28.6343, 34.931, 59.6766, 84.3454, 109.079, 208.031, 406.262, 805.623", \
            "22.2012, 28.5672, 34.8128, 59.528, 84.207, 108.96, 208.315, 407.621, 807.32", \
            "22.1097, 28.5122, 34.7763, 59.6408, 84.4516, 109.285, 208.812, 407.689, 805.027", \
            "22.3849, 28.7325, 34.9003, 59.4776, 84.2993, 109.295, 209.469, 408.134, 804.396", \
            "24.4096, 30.4314, 36.1578, 59.3716, 83.5499, 108.255, 208.22, 407.537, 807.522", \
            "27.1267, 33.0229, 38.4912, 60.6691, 84.0937, 108.179, 206.574, 405.346, 807.415", \
            "30.2111, 36.2107, 41.6147, 63.1393, 85.9417, 109.433, 206.095, 403.617, 805.761", \
            "37.0156, 43.6108, 49.2324, 70.1953, 92.1727, 114.809, 208.768, 403.499, 803.273", \
            "44.1889, 51.5599, 57.6124, 78.6716, 100.245, 122.425, 214.777, 407.332, 804.255"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.8728, 24.47, 28.1694, 43.2331, 58.1072, 72.7133, 130.319, 247.917, 492.133", \
            "22.6218, 26.1905, 29.8864, 44.9302, 59.6886, 74.193, 131.791, 249.049, 489.86", \
            "27.257, 30.9641, 34.7861, 50.03, 64.844, 79.3902, 137.293, 254.617, 492.703", \
            "36.9134, 40.6258, 44.4069, 59.4225, 74.1593, 88.688, 146.66, 264.344, 501.81", \
            "55.4262, 59.2583, 63.0741, 77.9295, 92.5654, 107.047, 164.739, 281.994, 518.599", \
            "64.316, 68.312, 72.2582, 87.4055, 102.125, 116.591, 173.96, 290.709, 526.366", \
            "73.0043, 77.1997, 81.3116, 96.8899, 111.757, 126.227, 183.276, 299.554, 534.26", \
            "89.8518, 94.509, 99, 115.635, 130.936, 145.491, 202.098, 317.8, 551.095", \
            "121.679, 127.416, 132.727, 151.655, 168.118, 183.149, 239.965, 356.126, 588.979", \
            "151.251, 158.193, 164.363, 185.568, 203.326, 219.117, 277.43, 395.536, 630.185"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2533, 23.6169, 27.1382, 41.6468, 55.9768, 69.9961, 125.089, 238.062, 472.228", \
            "21.8656, 25.1863, 28.6997, 43.193, 57.4115, 71.337, 126.514, 239.177, 470.207", \
            "26.3157, 29.748, 33.3464, 47.9198, 62.1377, 76.0767, 131.58, 244.533, 474.19", \
            "35.4613, 38.9654, 42.5419, 56.8054, 70.8585, 84.7085, 140.136, 253.584, 483.841", \
            "52.7388, 56.5295, 60.2396, 74.4272, 88.3827, 102.195, 157.355, 270.191, 499.038", \
            "60.9423, 64.9604, 68.844, 83.3896, 97.4448, 111.248, 166.093, 278.409, 505.95", \
            "68.9047, 73.1743, 77.2629, 92.3191, 106.544, 120.349, 174.863, 286.743, 513.102", \
            "84.2136, 89.0271, 93.5672, 109.87, 124.586, 138.466, 192.47, 303.898, 528.603", \
            "112.809, 118.819, 124.316, 143.338, 159.363, 173.704, 227.735, 339.764, 563.725", \
            "139.162, 146.466, 152.942, 174.634, 192.099, 207.206, 262.581, 376.457, 601.791"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6627, 31.5989, 38.5237, 66.3337, 94.245, 122.054, 232.386, 457.367, 925.85", \
            "24.2022, 30.9551, 37.748, 65.2161, 92.7452, 120.235, 230.236, 453.414, 912.081", \
            "24.4545, 31.3203, 38.2404, 65.9205, 93.4476, 120.953, 231.467, 453.908, 904.841", \
            "25.3079, 32.0151, 38.8571, 66.5395, 94.1337, 121.682, 232.156, 454.012, 903.679", \
            "27.4251, 33.4592, 39.8397, 66.6418, 93.8238, 121.073, 230.689, 452.073, 904.25", \
            "29.1925, 34.9876, 41.1534, 67.2142, 93.8512, 120.712, 229.495, 450.494, 903.276", \
            "31.3859, 37.0078, 42.9802, 68.2287, 94.2242, 120.628, 228.467, 448.917, 901.707", \
            "36.5782, 41.9961, 47.6503, 71.357, 96.093, 121.603, 227.608, 446.675, 898.218", \
            "48.185, 53.5393, 58.8217, 80.4125, 103.413, 127.73, 231.227, 447.613, 894.699", \
            "59.9315, 65.4924, 70.6852, 91.3826, 113.682, 137.54, 239.957, 454.661, 897.459"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.6072, 28.7916, 35.024, 60.1595, 85.3124, 110.288, 209.026, 410.192, 827.048", \
            "22.1809, 28.1686, 34.3068, 59.307, 84.2249, 108.975, 207.567, 407.57, 817.387", \
            "22.4318, 28.4603, 34.7103, 59.9105, 84.8325, 109.611, 208.86, 409.206, 815.429", \
            "23.5723, 29.2924, 35.3544, 60.2455, 85.0013, 109.641, 208.677, 409.739, 818.219", \
            "26.4747, 31.5536, 37.1384, 61.0488, 85.2035, 109.285, 206.456, 406.158, 816.403", \
            "28.3098, 33.2236, 38.665, 62.0613, 85.77, 109.462, 205.433, 403.934, 813.738", \
            "30.4198, 35.2363, 40.5697, 63.4419, 86.6611, 109.942, 204.72, 402.016, 811.055", \
            "35.2263, 39.9717, 45.151, 67.047, 89.3268, 111.842, 204.51, 399.619, 806.678", \
            "45.8497, 50.7031, 55.7341, 76.2572, 97.2122, 118.697, 208.605, 400.536, 803.285", \
            "56.6438, 61.7638, 66.7996, 86.6943, 107.038, 128.072, 216.772, 406.895, 805.908"\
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
      capacitance : 0.945104;
      rise_capacitance : 0.945104;
      fall_capacitance : 0.893473;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.783375;
      rise_capacitance : 0.783375;
      fall_capacitance : 0.734273;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512982;
      rise_capacitance : 0.512982;
      fall_capacitance : 0.512693;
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
        cell_rise (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.4972, 54.0881, 76.0934, 118.775, 204.043, 376.103, 720.828", \
            "45.1845, 55.9062, 77.6454, 120.131, 205.613, 377.709, 721.208", \
            "48.9509, 59.8734, 81.9164, 124.798, 210.861, 383.371, 727.008", \
            "56.4764, 67.335, 90.1275, 133.769, 220.199, 392.438, 735.81", \
            "64.3454, 75.0461, 98.1591, 142.166, 228.484, 399.82, 742.007", \
            "72.5616, 83.1459, 106.378, 150.538, 236.542, 406.888, 747.891", \
            "80.9661, 91.5051, 114.802, 159.028, 244.638, 414.095, 754.25", \
            "89.4144, 99.9874, 123.362, 167.635, 252.844, 421.576, 761.288", \
            "106.119, 116.965, 140.619, 185.05, 269.598, 437.448, 777.344", \
            "137.925, 149.884, 174.604, 219.831, 304.114, 472.309, 815.268", \
            "167.368, 180.875, 207.131, 253.749, 339.169, 509.709, 857.401"\
          );
        }
        cell_fall (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.5127, 36.6826, 51.3854, 79.6295, 135.653, 248.874, 477.421", \
            "31.4216, 38.6826, 53.2882, 81.5925, 138.002, 251.56, 480.413", \
            "35.5692, 42.8404, 57.5431, 86.1113, 142.993, 257.189, 487.51", \
            "43.8885, 51.0334, 66.0665, 95.0076, 151.847, 265.706, 496.166", \
            "52.3481, 59.5115, 74.7548, 103.898, 160.437, 273.342, 502.564", \
            "60.9721, 68.2183, 83.5835, 112.84, 169.085, 281.129, 509.185", \
            "69.6146, 76.9832, 92.4472, 121.803, 177.806, 289.213, 516.555", \
            "78.1558, 85.6881, 101.275, 130.757, 186.573, 297.549, 524.585", \
            "94.7267, 102.705, 118.678, 148.545, 204.154, 314.727, 541.887", \
            "125.638, 134.883, 152.15, 183.278, 239.154, 350.138, 578.839", \
            "154.007, 164.835, 183.812, 216.588, 273.536, 385.983, 616.974"\
          );
        }
        rise_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.1102, 62.9445, 101.794, 178.262, 331.799, 643.556, 1267.9", \
            "44.1644, 62.7524, 101.085, 176.95, 329.895, 640.853, 1264.1", \
            "44.2568, 62.9604, 101.41, 177.368, 330.791, 642.452, 1266.56", \
            "44.1166, 63.1589, 102.156, 179.304, 334.125, 644.618, 1265.41", \
            "43.768, 62.6271, 101.392, 178.956, 334.298, 643.14, 1260.99", \
            "43.8646, 62.313, 100.409, 177.413, 332.283, 639.988, 1256.74", \
            "44.6209, 62.6412, 99.9463, 175.932, 329.779, 636.595, 1253.16", \
            "45.9477, 63.5997, 100.152, 175.04, 327.702, 633.708, 1250.4", \
            "49.7247, 66.8762, 102.247, 175.297, 325.857, 630.48, 1247.75", \
            "59.1798, 76.1048, 110.424, 181.749, 330.251, 633.635, 1252.35", \
            "69.2007, 86.5205, 120.962, 192.375, 341.045, 645.074, 1265.41"\
          );
        }
        fall_transition (delay_template_11x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.6053, 41.163, 66.5869, 116.187, 215.684, 418.509, 827.158", \
            "28.587, 40.9668, 66.0978, 115.473, 215.019, 417.806, 825.861", \
            "28.5541, 40.8645, 66.0769, 115.667, 215.995, 420.006, 829.422", \
            "28.4751, 40.6839, 66.2263, 116.597, 217.407, 420.247, 828.137", \
            "28.4816, 40.5335, 66.0242, 116.596, 216.964, 417.762, 824.218", \
            "28.9857, 40.8541, 66.0195, 116.143, 215.555, 414.743, 820.911", \
            "30.0723, 41.7598, 66.4758, 115.844, 214.094, 412.004, 818.412", \
            "31.6162, 43.1502, 67.4037, 115.963, 213.054, 409.87, 816.611", \
            "35.541, 46.8838, 70.3663, 117.571, 212.74, 407.756, 814.844", \
            "44.6538, 56.0531, 78.8236, 124.771, 218.126, 411.207, 817.807", \
            "53.9814, 65.8416, 88.7387, 134.801, 228.339, 421.45, 827.247"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "37.8566, 48.4972, 69.8002, 112.206, 197.209, 367.541, 709.399", \
            "39.6466, 50.3338, 71.7678, 114.265, 199.106, 369.432, 712.02", \
            "44.2705, 54.9315, 76.497, 119.111, 204.075, 374.676, 717.773", \
            "53.0797, 63.3916, 85.0313, 127.853, 212.929, 383.277, 725.157", \
            "70.2423, 80.2683, 101.978, 145.351, 230.735, 401.04, 744.354", \
            "87.276, 97.4777, 119.126, 162.655, 248.188, 418.769, 764.14", \
            "103.963, 114.704, 136.378, 179.844, 265.387, 436.24, 782.888", \
            "135.762, 148.336, 170.539, 213.755, 299.247, 470.599, 818.295", \
            "165.223, 180.144, 203.354, 246.541, 332.205, 504.288, 852.663"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.8713, 33.8818, 47.9365, 75.7382, 132.07, 245.483, 471.669", \
            "28.9238, 35.7813, 49.8153, 77.8757, 134.3, 247.76, 475.257", \
            "33.6755, 40.4895, 54.6319, 82.8363, 139.119, 252.275, 480.41", \
            "42.8937, 49.6057, 63.9379, 92.2566, 148.371, 261.275, 489.166", \
            "60.518, 67.2827, 81.8941, 110.67, 167.056, 280.305, 508.998", \
            "77.5218, 84.6467, 99.4515, 128.445, 185.099, 298.947, 528.621", \
            "93.9387, 101.663, 116.69, 145.724, 202.505, 316.864, 547.168", \
            "125.007, 134.405, 150.051, 178.992, 235.861, 350.976, 581.838", \
            "153.845, 165.258, 181.725, 210.632, 267.614, 383.37, 614.594"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "44.6725, 63.8009, 101.997, 178.359, 331.585, 638.352, 1255.67", \
            "44.017, 63.2555, 101.467, 177.82, 330.842, 637.789, 1255.91", \
            "43.8003, 63.2692, 101.437, 177.618, 330.711, 638.231, 1257.42", \
            "43.5206, 62.8356, 101.066, 177.506, 330.533, 636.476, 1253.21", \
            "44.4751, 62.7897, 100.549, 177.521, 331.339, 637.489, 1258.5", \
            "46.7962, 64.1749, 100.999, 177.285, 330.774, 637.541, 1264.01", \
            "49.8196, 66.557, 102.562, 177.81, 330.135, 636.592, 1266.45", \
            "56.7735, 72.9145, 107.94, 181.452, 331.092, 635.469, 1267.28", \
            "64.0802, 80.1582, 114.875, 187.41, 335.034, 637.131, 1267.9"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.0374, 41.7183, 66.4983, 115.777, 215.618, 416.321, 818.211", \
            "28.737, 41.3559, 66.0128, 115.483, 215.318, 416.092, 820.78", \
            "28.498, 41.1975, 65.8554, 115.232, 214.634, 415.184, 821.149", \
            "28.4285, 40.9796, 65.7792, 115.384, 214.648, 414.673, 819.788", \
            "29.8946, 41.7812, 66.0511, 115.81, 215.471, 415.596, 823.435", \
            "32.2193, 43.5949, 67.1219, 116.121, 215, 414.644, 825.186", \
            "35.0765, 46.2472, 69.2782, 117.337, 214.767, 413.251, 825.084", \
            "41.7295, 53.0817, 75.796, 122.319, 216.791, 412.405, 824.079", \
            "48.892, 60.7728, 83.6616, 129.303, 221.7, 414.944, 825.247"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "35.7661, 40.7626, 46.0992, 68.1647, 111.914, 198.26, 369.205, 709.952", \
            "37.0062, 42.5602, 48.2284, 70.4872, 113.876, 199.701, 371.024, 715.541", \
            "40.7919, 46.3517, 52.0245, 74.3147, 117.566, 202.58, 372.357, 716.532", \
            "49.1218, 54.4184, 59.9501, 82.2464, 125.715, 210.893, 380.043, 721.742", \
            "57.6227, 62.9269, 68.4822, 90.8313, 134.319, 220.026, 390.232, 732.026", \
            "65.9959, 71.4254, 77.0752, 99.5085, 142.942, 229.06, 400.283, 742.62", \
            "82.4981, 88.3598, 94.2782, 116.943, 160.249, 246.736, 418.884, 761.284", \
            "98.7618, 105.219, 111.453, 134.425, 177.668, 264.252, 436.58, 778.388", \
            "130.029, 137.981, 144.95, 168.805, 212.286, 299.272, 472.21, 813.971", \
            "158.936, 168.603, 176.453, 201.592, 245.89, 333.962, 508.682, 852.628"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.2968, 27.6234, 31.1732, 45.9891, 75.373, 132.8, 245.905, 471.684", \
            "26.0961, 29.7844, 33.5398, 48.4066, 77.4239, 134.114, 246.768, 474.548", \
            "30.3706, 34.0343, 37.7717, 52.6247, 81.5351, 137.693, 249.346, 476.946", \
            "39.0363, 42.5168, 46.1771, 61.0531, 90.0104, 146.384, 258.01, 483.742", \
            "47.7508, 51.3163, 55.0432, 69.9597, 98.7646, 155.425, 267.95, 493.79", \
            "56.3695, 60.1394, 63.979, 78.9306, 107.559, 164.452, 277.852, 504.225", \
            "73.1662, 77.5092, 81.6397, 96.7546, 125.166, 182.416, 296.849, 523.325", \
            "89.3477, 94.3908, 98.8796, 114.349, 142.748, 200.319, 315.225, 541.055", \
            "119.826, 126.485, 131.842, 148.522, 177.406, 235.793, 351.546, 576.644", \
            "147.881, 156.297, 162.647, 180.963, 210.875, 270.421, 387.576, 613.573"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.4286, 52.7285, 62.3033, 101.331, 179.441, 335.012, 644.432, 1260.22", \
            "43.0946, 52.733, 62.4954, 101.479, 179.089, 334.048, 644.604, 1267.64", \
            "43.2419, 52.8258, 62.4787, 100.984, 177.674, 330.899, 639.632, 1263.25", \
            "43.4917, 52.8049, 62.3362, 100.719, 177.221, 330.407, 637.359, 1254.45", \
            "43.9783, 52.9241, 62.3179, 100.647, 177.321, 331.526, 639.45, 1256.26", \
            "44.9588, 53.4753, 62.6732, 100.805, 177.517, 332.137, 641.078, 1261.1", \
            "48.495, 56.2941, 65.1163, 102.648, 178.83, 332.21, 640.834, 1268.05", \
            "53.562, 60.9014, 69.4041, 106.196, 181.357, 332.263, 638.626, 1270.69", \
            "65.5322, 72.4513, 80.4773, 115.83, 188.781, 335.007, 636.325, 1272.92", \
            "77.6039, 84.4764, 92.2867, 126.71, 198.022, 341.224, 639.168, 1277.56"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "30.0944, 36.0131, 42.1916, 67.6486, 118.752, 220.502, 422.087, 823.085", \
            "29.815, 36.0206, 42.3297, 67.6785, 118.319, 219.088, 420.287, 826.029", \
            "29.8927, 36.0771, 42.2979, 67.3169, 117.483, 217.278, 417.371, 824.009", \
            "30.1334, 36.1097, 42.2275, 66.9788, 116.722, 216.962, 417.045, 818.458", \
            "31.0864, 36.8497, 42.8744, 67.2876, 116.45, 217.24, 418.62, 819.112", \
            "32.6441, 38.1712, 44.0618, 68.0458, 116.533, 217.179, 419.499, 821.931", \
            "36.9454, 42.0869, 47.7292, 70.9215, 118.029, 216.774, 418.619, 825.791", \
            "42.2271, 47.1375, 52.5825, 75.1346, 121.009, 217.171, 416.797, 827.027", \
            "53.792, 58.5522, 63.7355, 85.3801, 129.455, 221.391, 416.267, 828.781", \
            "65.172, 70.0196, 75.1191, 96.2999, 139.363, 228.872, 420.648, 833.559"\
          );
        }
      }
    }
  }
}
