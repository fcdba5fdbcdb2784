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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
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
            "53.0047, 63.3541, 83.4072, 122.246, 199.845, 355.807, 669.529", \
            "54.5735, 65.1472, 85.3441, 124.339, 202.059, 357.663, 670.062", \
            "58.9778, 69.6136, 89.8177, 128.96, 206.553, 361.317, 672.792", \
            "68.3721, 78.798, 98.9664, 138.436, 216.214, 370.582, 681.838", \
            "87.2011, 97.6822, 118.233, 158.464, 237.184, 392.291, 703.682", \
            "124.34, 135.006, 155.785, 196.751, 276.53, 433.07, 745.942", \
            "194.725, 205.004, 224.28, 264.269, 343.972, 501.917, 818.005"\
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "62.709, 70.6279, 85.3979, 113.352, 168.338, 278.121, 500.571", \
            "64.1678, 72.5018, 87.4589, 115.506, 170.647, 280.091, 500.534", \
            "68.4869, 76.9573, 91.932, 120.109, 175.422, 284.651, 503.931", \
            "77.8085, 86.0443, 100.893, 129.242, 184.74, 293.968, 513.027", \
            "96.3792, 104.692, 119.809, 148.729, 204.86, 314.671, 534.199", \
            "133.463, 141.946, 157.415, 187.32, 244.582, 355.64, 576.175", \
            "206.929, 215.131, 228.987, 257.891, 315.224, 427.758, 650.644"\
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "30.9529, 49.233, 85.9734, 159.035, 306.264, 602.912, 1197.45", \
            "30.4365, 48.7948, 85.5672, 158.859, 306.635, 602.809, 1194.31", \
            "30.3879, 48.8241, 85.3475, 158.618, 306.636, 602.481, 1194.51", \
            "30.5373, 48.9333, 85.043, 158.209, 306.263, 601.537, 1195.52", \
            "30.3877, 48.7565, 84.7054, 158.124, 306.445, 601.6, 1197.32", \
            "30.3642, 48.6005, 84.6443, 158.56, 307.014, 602.662, 1200.88", \
            "32.2551, 50.2432, 86.2153, 159.827, 307.401, 603.027, 1203.76"\
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.1138, 40.5663, 65.3178, 114.19, 213.093, 413.875, 817.676", \
            "27.5379, 39.9815, 64.7019, 113.689, 212.958, 413.349, 814.216", \
            "27.5178, 39.9947, 64.5345, 113.531, 213.06, 413.51, 814.406", \
            "27.7382, 40.1448, 64.3458, 113.214, 212.783, 413.178, 815.59", \
            "27.6237, 40.0005, 64.0399, 112.9, 212.501, 412.913, 817.191", \
            "27.3916, 39.6987, 63.9242, 113.112, 212.757, 413.331, 819.541", \
            "29.1785, 41.3608, 65.8424, 115.196, 214.453, 414.6, 821.469"\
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
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.0991, 29.8664, 38.4298, 49.484, 88.7883, 166.432, 320.62, 635.09", \
            "21.7816, 31.6113, 40.1891, 51.2853, 90.764, 168.412, 321.755, 633.294", \
            "26.0719, 36.1113, 44.7484, 55.7943, 95.0101, 172.716, 326.346, 636.518", \
            "35.2813, 45.3355, 53.9483, 64.8941, 103.732, 181.441, 336.42, 647.466", \
            "54.3099, 64.2857, 72.8368, 83.8316, 122.722, 200.34, 356.622, 668.984", \
            "70.3527, 80.705, 89.3859, 100.503, 139.469, 217.108, 373.451, 686.063", \
            "89.9681, 101.438, 110.565, 121.937, 160.976, 238.627, 394.414, 707.283", \
            "114.393, 128.241, 138.375, 150.295, 189.625, 267.238, 422.119, 735.643", \
            "151.465, 170.48, 182.842, 196.082, 236.536, 314.31, 468.709, 784.347"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.8712, 21.8466, 27.9541, 35.8792, 63.8961, 118.831, 227.786, 449.406", \
            "16.8833, 23.8575, 29.9273, 37.828, 65.8844, 121.088, 230.231, 449.002", \
            "21.2942, 28.4211, 34.4616, 42.2434, 70.1097, 125.688, 235.251, 451.892", \
            "30.6149, 37.8466, 43.7746, 51.3717, 78.8984, 134.552, 244.757, 462.303", \
            "49.2528, 56.9753, 62.9712, 70.5658, 97.7954, 153.195, 264.134, 483.612", \
            "64.6352, 73.252, 79.6311, 87.4526, 114.525, 169.819, 280.82, 501.019", \
            "83.1765, 93.2957, 100.501, 108.908, 136.148, 191.334, 301.878, 522.995", \
            "106.229, 118.646, 127.241, 136.751, 164.891, 219.899, 329.505, 552.116", \
            "141.638, 158.219, 169.264, 180.856, 211.421, 266.309, 374.827, 600.368"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "26.076, 44.3736, 60.4492, 81.2614, 155.913, 304.281, 597.464, 1195.81", \
            "25.3611, 43.8453, 59.8427, 80.585, 155.359, 303.678, 595.235, 1188.12", \
            "25.2144, 43.7499, 59.5995, 80.1177, 154.466, 303.237, 595.843, 1183.63", \
            "25.374, 43.6348, 59.4266, 79.8793, 153.961, 302.589, 597.974, 1186.54", \
            "28.0482, 44.8467, 60.2287, 80.5981, 154.388, 300.54, 597.19, 1190.44", \
            "32.2824, 47.7648, 62.2987, 81.9346, 154.385, 298.472, 594.914, 1191.19", \
            "39.0325, 53.4537, 66.7522, 85.0844, 155.1, 297.159, 592.922, 1191.68", \
            "48.818, 62.6822, 74.5826, 91.3059, 158.047, 298.031, 592.602, 1192.18", \
            "64.9204, 78.9356, 89.43, 104.341, 166.928, 304.369, 596.866, 1194.48"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "17.5603, 30.2885, 41.2601, 55.4166, 106.102, 206.584, 405.374, 810.114", \
            "17.1417, 29.856, 40.6797, 54.693, 105.286, 206.296, 405.436, 806.047", \
            "16.8344, 29.6238, 40.3776, 54.2125, 104.345, 205.649, 405.26, 801.223", \
            "17.2872, 29.7294, 40.3708, 54.0936, 103.967, 204.945, 405.315, 802.265", \
            "21.002, 32.1262, 42.2434, 55.6396, 104.715, 203.666, 404.509, 806.311", \
            "25.5832, 35.7666, 45.2258, 57.9935, 105.543, 202.361, 402.42, 806.613", \
            "32.086, 41.7113, 50.3877, 62.2331, 107.626, 202.095, 400.312, 805.944", \
            "40.9138, 50.6346, 58.601, 69.3908, 112.205, 204.293, 399.807, 805.444", \
            "55.14, 65.9015, 73.3691, 83.0497, 122.813, 212.275, 404.312, 807.833"\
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
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.5463, 29.1758, 44.465, 73.8804, 132.45, 249.822, 485.969", \
            "23.7444, 31.165, 46.1657, 75.4004, 134.101, 252.095, 487.108", \
            "28.5145, 35.7808, 50.7028, 79.9253, 138.851, 257.637, 492.271", \
            "37.7479, 44.6653, 59.6704, 89.0451, 148.245, 267.129, 500.05", \
            "47.1341, 53.8602, 68.7868, 98.2152, 157.48, 276.08, 507.981", \
            "56.5031, 63.2574, 78.0777, 107.526, 166.826, 285.239, 516.882", \
            "72.5192, 79.7322, 94.5671, 124.084, 183.468, 301.771, 533.731", \
            "92.1989, 100.426, 115.765, 145.539, 205.072, 323.413, 556.194", \
            "120.867, 130.993, 147.841, 178.427, 238.377, 357.043, 591.479", \
            "154.881, 167.525, 186.827, 219.034, 279.901, 399.489, 636.631"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.6895, 26.9995, 41.5945, 70.0924, 126.609, 239.042, 464.703", \
            "22.0646, 29.2037, 43.583, 71.6339, 127.753, 240.66, 467.021", \
            "26.7641, 33.8132, 48.1481, 75.9855, 131.853, 244.924, 471.392", \
            "35.5096, 42.3835, 56.662, 84.6015, 140.81, 253.773, 478.352", \
            "44.0764, 50.9601, 65.0916, 93.0685, 149.596, 262.605, 486.143", \
            "52.4596, 59.5223, 73.5472, 101.552, 158.318, 271.475, 494.752", \
            "66.6104, 74.202, 88.3023, 116.503, 173.578, 286.987, 510.48", \
            "83.9327, 92.3686, 107.03, 135.763, 193.138, 306.729, 530.752", \
            "109.302, 119.246, 135.336, 165.194, 223.026, 336.843, 561.897", \
            "139.608, 151.713, 169.955, 201.431, 260.008, 374.42, 601.271"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.3785, 40.5108, 68.6538, 124.095, 235.831, 460.748, 910.717", \
            "26.2568, 40.1092, 67.9008, 123.16, 234.796, 459.289, 906.361", \
            "26.321, 40.1032, 67.7224, 122.884, 234.508, 459.678, 907.739", \
            "26.2614, 39.8258, 67.4882, 122.952, 234.497, 458.161, 904.159", \
            "27.0025, 40.1237, 67.6324, 123.271, 234.519, 456.449, 900.855", \
            "28.4777, 41.0528, 68.0561, 123.306, 233.88, 455.133, 900.689", \
            "32.1547, 43.8408, 69.5181, 123.074, 231.819, 453.024, 903.138", \
            "38.0184, 49.052, 73.0504, 123.908, 229.966, 450.815, 905.48", \
            "48.3613, 59.3182, 81.6225, 129.051, 231.485, 450.221, 906.522", \
            "62.3303, 73.9788, 95.4332, 140.396, 239.729, 454.93, 908.201"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.166, 34.9469, 60.2385, 110.421, 211.447, 412.456, 813.331", \
            "22.1995, 34.7159, 59.6952, 109.301, 209.552, 410.644, 812.69", \
            "22.2143, 34.6581, 59.5675, 108.855, 208.243, 408.843, 811.81", \
            "22.1621, 34.3926, 59.4126, 109.123, 208.656, 408.084, 808.001", \
            "22.7134, 34.6083, 59.4772, 109.353, 209.065, 408.185, 806.425", \
            "23.7687, 35.3197, 59.7976, 109.369, 208.821, 408.156, 806.742", \
            "26.2397, 37.371, 61.0272, 109.437, 207.758, 407.504, 808.224", \
            "29.9449, 40.9908, 63.8275, 110.518, 207.041, 406.474, 809.124", \
            "36.2791, 47.7696, 70.0771, 114.717, 208.84, 406.528, 809.421", \
            "44.8979, 57.2091, 79.627, 123.043, 215.231, 410.371, 811.493"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.6359, 23.4744, 28.1551, 42.9787, 72.952, 132.963, 252.068, 490.057", \
            "22.8803, 25.7523, 30.5729, 45.6227, 75.3433, 134.539, 252.168, 488.477", \
            "27.2868, 30.0902, 34.8913, 50.0351, 79.6027, 137.925, 253.823, 488.156", \
            "36.4501, 39.1282, 43.7178, 58.5815, 88.2074, 146.528, 262.962, 499.407", \
            "55.0622, 57.8301, 62.2693, 76.6402, 106.11, 164.431, 281.42, 519.555", \
            "73.0539, 76.1852, 80.8937, 95.6689, 125.282, 182.978, 298.7, 534.849", \
            "90.0526, 93.7741, 99.1412, 114.874, 144.779, 201.845, 316.56, 551.266", \
            "121.886, 127.223, 134.434, 152.473, 183.089, 239.728, 354.53, 589.97", \
            "151.532, 158.693, 167.88, 188.293, 219.924, 277.307, 394.156, 633.299"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0031, 22.6892, 27.1349, 41.2836, 69.888, 127.107, 241.534, 471.489", \
            "22.1077, 24.8434, 29.445, 43.8617, 72.273, 128.808, 241.724, 469.319", \
            "26.2962, 28.9488, 33.4871, 47.9187, 76.25, 132.222, 243.762, 469.581", \
            "34.9363, 37.4672, 41.7791, 55.9596, 84.4303, 140.504, 252.509, 479.894", \
            "52.189, 54.963, 59.2714, 73.0631, 101.231, 157.283, 269.858, 498.207", \
            "68.5299, 71.8251, 76.5435, 90.8702, 119.177, 174.6, 286.1, 512.423", \
            "83.7813, 87.7611, 93.2114, 108.639, 137.443, 192.256, 302.829, 527.664", \
            "112.168, 117.755, 125.016, 143.091, 173.316, 227.852, 338.54, 564.015", \
            "138.492, 145.771, 154.887, 175.696, 207.711, 263.289, 376.051, 605.143"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.3324, 29.5852, 38.2869, 66.0128, 122.465, 237.227, 467.057, 925.131", \
            "24.5004, 29.814, 38.7001, 66.7407, 122.716, 235.192, 459.88, 912.739", \
            "24.2438, 29.5278, 38.4056, 66.4958, 122.185, 232.992, 453.384, 900.978", \
            "24.2775, 29.3805, 37.9961, 65.7019, 121.468, 232.714, 453.549, 902.426", \
            "26.5102, 31.1277, 39.2235, 65.8504, 120.533, 231.121, 452.412, 904.487", \
            "30.9404, 35.0003, 42.5081, 68.138, 121.16, 229.129, 447.986, 899.194", \
            "36.7044, 40.362, 47.3458, 71.915, 123.045, 228.233, 444.518, 894.59", \
            "49.102, 52.4392, 58.7698, 81.4898, 129.544, 230.745, 443.61, 892.761", \
            "60.8322, 64.2045, 70.3198, 91.9539, 138.343, 237.612, 449.049, 898.319"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.495, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.312, 27.0732, 34.9141, 59.7583, 110.08, 212.067, 417.097, 827.604", \
            "22.4708, 27.2845, 35.2888, 60.4609, 110.478, 210.737, 411.649, 816.99", \
            "22.2137, 27.0045, 34.9992, 60.2077, 110.076, 209.455, 407.754, 809.029", \
            "22.3699, 26.9825, 34.7305, 59.5675, 109.522, 209.616, 408.928, 811.098", \
            "25.3551, 29.4467, 36.5399, 60.1897, 108.812, 207.732, 407.029, 811.945", \
            "30.0022, 33.6416, 40.2121, 63.0045, 109.961, 205.862, 402.194, 806.994", \
            "35.2583, 38.7046, 45.0578, 67.194, 112.487, 205.448, 398.794, 803.016", \
            "46.2201, 49.763, 56.1194, 77.2787, 120.022, 209.062, 398.697, 802.688", \
            "56.92, 60.7861, 67.3408, 87.9735, 129.407, 216.798, 405.191, 809.94"\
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.1346, 54.2321, 76.329, 119.801, 205.301, 375.261, 722.058", \
            "44.9159, 56.02, 77.9375, 120.953, 205.879, 374.857, 718.155", \
            "48.6422, 59.9185, 81.9493, 124.986, 210.33, 380.358, 723.9", \
            "56.2839, 67.7839, 89.9925, 133.384, 219.214, 388.7, 730.732", \
            "72.3294, 83.7848, 105.897, 149.907, 236.601, 406.184, 746.82", \
            "87.0698, 98.3971, 120.368, 164.501, 251.344, 421.797, 762.779", \
            "106.125, 117.784, 139.797, 183.71, 270.098, 441.153, 782.441", \
            "130.797, 143.585, 166.074, 209.699, 295.266, 466.527, 807.855", \
            "168.915, 184.248, 208.353, 252.359, 337.441, 509.019, 850.448"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "29.4304, 36.7089, 51.6179, 80.7055, 137.084, 248.791, 478.886", \
            "31.4175, 38.662, 53.4613, 82.2143, 138.313, 249.782, 478.349", \
            "35.4944, 42.7514, 57.5655, 86.2932, 142.849, 255.578, 485.272", \
            "43.7869, 51.1808, 66.0615, 95.0635, 151.937, 263.999, 492.671", \
            "60.8765, 68.435, 83.145, 112.453, 169.494, 280.996, 508.473", \
            "76.0254, 83.6441, 98.1532, 127.441, 184.402, 296.616, 524.357", \
            "94.8335, 102.96, 117.731, 146.971, 203.67, 316.64, 544.422", \
            "118.5, 128.047, 143.95, 173.445, 229.79, 343.112, 570.323", \
            "154.909, 167.548, 186.333, 217.283, 273.509, 386.631, 612.563"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.7191, 63.1531, 101.731, 179.063, 334.018, 644.703, 1273.76", \
            "44.1864, 63.2819, 101.346, 177.409, 329.315, 633.758, 1249.95", \
            "44.1318, 63.2869, 101.466, 177.674, 330.46, 637.885, 1257.25", \
            "43.8339, 63.306, 101.699, 178.424, 332.236, 639.879, 1258.64", \
            "43.7939, 62.9939, 100.9, 177.832, 332.576, 638.491, 1251.95", \
            "45.2562, 63.8106, 100.924, 177.22, 331.611, 638.499, 1255.78", \
            "48.894, 66.6866, 102.884, 177.733, 330.186, 637.843, 1261.39", \
            "55.3096, 72.6499, 108.027, 180.548, 329.454, 636.165, 1263.42", \
            "67.1704, 84.8328, 119.58, 188.764, 332.348, 634.604, 1257.86"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.583, 41.1427, 66.4835, 117.234, 218.187, 420.031, 831.058", \
            "28.7765, 41.1811, 66.2549, 116.219, 215.535, 414.107, 817.371", \
            "28.5548, 40.917, 65.9649, 116.062, 216.502, 417.764, 822.491", \
            "28.2291, 40.7605, 65.7008, 115.985, 217.446, 418.786, 821.719", \
            "28.9541, 41.3409, 65.4718, 115.115, 216.449, 416.571, 817.203", \
            "31.3012, 43.1837, 66.3788, 115.079, 215.047, 415.702, 820.461", \
            "35.7312, 47.2878, 69.5881, 116.81, 214.21, 414.715, 824.031", \
            "42.453, 54.2094, 75.9864, 121.332, 215.361, 414.04, 824.247", \
            "53.6156, 66.285, 88.1032, 131.401, 221.593, 415.671, 819.03"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "37.2137, 47.8908, 69.6409, 112.382, 197.76, 369.884, 720.92", \
            "39.517, 50.1455, 71.7217, 114.408, 199.62, 370.249, 717.285", \
            "43.9997, 54.7401, 76.4055, 119.097, 204.151, 374.167, 719.426", \
            "52.7638, 63.6041, 85.4484, 128.025, 212.997, 383.112, 727.991", \
            "70.0542, 80.8013, 102.605, 145.341, 230.567, 400.846, 745.913", \
            "103.568, 114.68, 136.537, 179.842, 265.258, 435.686, 781.219", \
            "164.531, 179.053, 203.142, 248.343, 335.451, 509.501, 860.812"\
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "26.4505, 33.4115, 47.8524, 76.0513, 132.515, 246.915, 479.806", \
            "28.7682, 35.6888, 49.9116, 78.0428, 134.452, 248.249, 479.815", \
            "33.4962, 40.503, 54.7539, 82.9924, 139.401, 252.45, 481.79", \
            "42.6386, 49.7534, 64.1463, 92.414, 148.881, 261.626, 488.995", \
            "60.3652, 67.5943, 82.0234, 110.276, 166.805, 279.54, 506.177", \
            "93.8244, 101.857, 116.668, 145.043, 201.513, 314.36, 541.339", \
            "154.209, 165.261, 181.813, 211.496, 269.038, 384.248, 615.647"\
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.8813, 63.0098, 101.664, 178.367, 332.157, 642.658, 1275.35", \
            "43.8985, 62.8749, 101.368, 178.026, 331.026, 638.479, 1265.78", \
            "43.9259, 62.7593, 101.015, 177.729, 330.73, 637.367, 1262.48", \
            "43.8946, 62.5875, 100.892, 177.928, 331.185, 636.956, 1259.35", \
            "44.5768, 62.8628, 100.79, 177.799, 331.565, 637.001, 1258.87", \
            "48.9567, 66.3978, 102.747, 177.897, 330.446, 635.957, 1261.14", \
            "61.9244, 79.4089, 115.403, 188.453, 337.749, 642.107, 1269.8"\
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "28.6543, 41.091, 66.2583, 115.954, 215.821, 418.867, 832.695", \
            "28.6428, 41.0664, 65.9994, 115.498, 214.932, 416.923, 830.33", \
            "28.5966, 41.0286, 65.8335, 115.4, 214.783, 415.597, 826.059", \
            "28.5825, 40.9104, 65.8169, 115.69, 215.372, 415.093, 821.202", \
            "29.6855, 41.6834, 66.284, 115.89, 215.546, 415.396, 822.046", \
            "34.5556, 46.0147, 69.5299, 117.602, 214.797, 413.633, 823.462", \
            "47.6478, 59.789, 83.6701, 130.567, 224.21, 419.453, 827.161"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "36.0627, 40.9116, 47.0826, 68.367, 110.711, 196.975, 369.37, 709.895", \
            "36.9539, 41.9807, 48.3436, 69.9801, 112.677, 199.065, 371.4, 712.671", \
            "40.8734, 45.8493, 52.2037, 74.0367, 116.899, 202.468, 373.672, 715.509", \
            "48.7741, 53.5267, 59.834, 81.8498, 124.961, 210.932, 383.294, 727.156", \
            "56.9173, 61.5435, 67.8572, 89.9523, 133.004, 219.521, 393.255, 737.8", \
            "65.3195, 69.8943, 76.2283, 98.3298, 141.157, 227.866, 402.243, 746.45", \
            "80.2417, 84.8662, 91.2776, 113.373, 155.73, 242.252, 416.654, 759.533", \
            "99.2879, 104.197, 110.798, 133.035, 174.945, 260.906, 434.633, 776.08", \
            "119.691, 125.139, 132.097, 154.812, 196.632, 282.088, 455.169, 796.015", \
            "160.783, 167.864, 176.073, 200.871, 243.939, 329.67, 503.157, 845.768"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "24.6156, 27.9024, 32.049, 46.2046, 74.1493, 131.172, 245.05, 471.458", \
            "26.1196, 29.5326, 33.8167, 48.2596, 76.5903, 133.805, 247.56, 473.989", \
            "30.3665, 33.6965, 37.9212, 52.425, 80.9352, 137.535, 250.228, 476.903", \
            "38.7477, 41.8915, 46.061, 60.5615, 89.0865, 145.723, 258.755, 486.544", \
            "47.3486, 50.4363, 54.6267, 69.1449, 97.5672, 154.501, 268.307, 496.342", \
            "56.084, 59.2, 63.4283, 77.9535, 106.227, 163.31, 277.506, 505.027", \
            "71.16, 74.4815, 78.8559, 93.4895, 121.53, 178.583, 292.806, 518.991", \
            "89.7037, 93.5002, 98.2363, 113.339, 141.294, 198.108, 312.026, 537.201", \
            "109.062, 113.545, 118.876, 134.953, 163.221, 219.862, 333.651, 558.931", \
            "147.764, 153.985, 160.957, 180.185, 210.446, 267.796, 382.761, 611.156"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "43.7895, 52.2861, 63.1451, 101.365, 178.096, 333.798, 645.71, 1261.2", \
            "43.009, 51.5988, 62.5316, 100.846, 177.694, 333.218, 645.307, 1264.54", \
            "43.1892, 51.7895, 62.6691, 100.849, 177.525, 331.571, 640.869, 1258.24", \
            "43.0666, 51.3853, 62.0955, 100.134, 177.166, 332.723, 642.891, 1258.27", \
            "43.3814, 51.3381, 61.8314, 99.4989, 176.194, 333.073, 646.524, 1265.38", \
            "44.4513, 52.0502, 62.2938, 99.4776, 175.483, 332.594, 648.6, 1272.21", \
            "47.6985, 54.7269, 64.507, 100.778, 175.363, 331.316, 649.079, 1279.03", \
            "53.5107, 59.9533, 69.1401, 104.202, 176.986, 330.237, 646.523, 1279.32", \
            "61.061, 67.0654, 75.6904, 109.543, 180.594, 330.54, 642.824, 1274.16", \
            "78.6864, 84.4021, 92.3832, 124.412, 192.797, 336.899, 639.507, 1261.35"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 210, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "30.4252, 35.9768, 43.0686, 67.8511, 117.332, 218.492, 421.746, 824.107", \
            "29.7913, 35.4733, 42.6763, 67.6718, 117.466, 218.523, 421.461, 826.327", \
            "29.782, 35.4403, 42.5812, 67.5258, 117.555, 217.689, 417.977, 821.252", \
            "29.7101, 34.9886, 41.9246, 66.5461, 116.345, 216.988, 417.157, 818.237", \
            "30.5258, 35.4173, 42.1166, 66.1727, 114.979, 215.893, 418.431, 822.017", \
            "32.1826, 36.7569, 43.2148, 66.6822, 114.424, 214.967, 419.333, 826.213", \
            "36.2071, 40.4006, 46.5109, 69.109, 115.21, 214.167, 419.343, 830.078", \
            "42.4286, 46.375, 52.1528, 73.8569, 118.265, 214.524, 417.761, 829.768", \
            "49.8127, 53.6719, 59.2025, 80.1544, 123.177, 216.512, 416.102, 826.786", \
            "65.9407, 69.9611, 75.3126, 95.3125, 136.611, 225.444, 417.63, 822.165"\
          );
        }
      }
    }
  }
}
