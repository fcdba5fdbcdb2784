/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p70v_25c) {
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
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (tt_0p70v_25c) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : tt_0p70v_25c;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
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
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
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
      capacitance : 0.531481;
      rise_capacitance : 0.531462;
      fall_capacitance : 0.531481;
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
            "17.8487, 21.1939, 27.4296, 39.5273, 63.2144, 109.876, 203.165", \
            "19.4302, 22.7367, 28.8541, 40.8057, 64.4039, 111.198, 205.298", \
            "22.5557, 25.8542, 31.9315, 43.8259, 67.3808, 114.147, 208.483", \
            "28.0883, 31.4928, 37.6209, 49.519, 73.0995, 119.867, 214.066", \
            "32.681, 36.1879, 42.368, 54.2678, 77.8632, 124.647, 218.692", \
            "36.6023, 40.1912, 46.4181, 58.3164, 81.9073, 128.698, 222.633", \
            "42.3937, 46.1043, 52.4196, 64.3276, 87.8879, 134.662, 228.468", \
            "48.5691, 52.4241, 58.8707, 70.8157, 94.3257, 141.057, 234.763", \
            "56.51, 60.5705, 67.2249, 79.2533, 102.703, 149.38, 243.027", \
            "64.9917, 69.2619, 76.1328, 88.2681, 111.696, 158.376, 252.08"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.1722, 22.3136, 27.8249, 38.1985, 58.2597, 97.4291, 175.792", \
            "20.7397, 23.8715, 29.3058, 39.5517, 59.5121, 98.7947, 177.955", \
            "23.916, 27.0047, 32.4026, 42.5957, 62.4871, 101.72, 181.122", \
            "29.9384, 33.123, 38.5757, 48.7732, 68.6494, 107.849, 187.154", \
            "35.0953, 38.4368, 43.9847, 54.1961, 74.0495, 113.241, 192.443", \
            "39.5106, 42.9925, 48.6431, 58.8779, 78.708, 117.899, 197.029", \
            "45.9978, 49.6769, 55.5119, 65.8202, 85.6259, 124.81, 203.836", \
            "52.869, 56.7479, 62.8189, 73.2595, 93.0637, 132.233, 211.142", \
            "61.7017, 65.8217, 72.225, 82.8897, 102.739, 141.913, 220.702", \
            "71.246, 75.5786, 82.3032, 93.2202, 113.187, 152.455, 231.24"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.0818, 17.0317, 29.5781, 54.9088, 106.073, 209.297, 415.449", \
            "11.2597, 17.1627, 29.6051, 54.9023, 106.065, 209.198, 415.275", \
            "11.3336, 17.1973, 29.6315, 54.9697, 106.095, 209.069, 415.018", \
            "11.6545, 17.4437, 29.786, 55.1105, 106.265, 209.278, 415.137", \
            "12.1735, 17.8865, 30.068, 55.2811, 106.442, 209.535, 415.299", \
            "12.7692, 18.4038, 30.4096, 55.4724, 106.588, 209.71, 415.39", \
            "13.8615, 19.3614, 31.0698, 55.8442, 106.795, 209.854, 415.429", \
            "15.2488, 20.5878, 31.9615, 56.3764, 107.039, 209.903, 415.374", \
            "17.2742, 22.3918, 33.355, 57.2876, 107.48, 209.952, 415.264", \
            "19.6274, 24.5012, 35.0847, 58.5395, 108.199, 210.165, 415.255"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1587, 14.8329, 24.5241, 44.1857, 83.8805, 164.242, 325.568", \
            "10.2955, 14.9705, 24.5718, 44.1758, 83.92, 164.388, 325.731", \
            "10.2552, 14.9164, 24.5352, 44.1788, 83.9349, 164.349, 325.504", \
            "10.5718, 15.181, 24.7157, 44.2877, 84.003, 164.426, 325.506", \
            "11.2007, 15.7734, 25.1624, 44.5579, 84.1492, 164.553, 325.654", \
            "11.9216, 16.4663, 25.7107, 44.9081, 84.3327, 164.659, 325.787", \
            "13.2047, 17.7058, 26.7281, 45.5947, 84.6984, 164.803, 325.931", \
            "14.7686, 19.2121, 28.0048, 46.5117, 85.2233, 164.98, 326.014", \
            "16.9588, 21.3038, 29.832, 47.9191, 86.126, 165.346, 326.104", \
            "19.4129, 23.6233, 31.9198, 49.6502, 87.3835, 166.012, 326.331"\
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
      capacitance : 0.615102;
      rise_capacitance : 0.615092;
      fall_capacitance : 0.615102;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.7289, 8.22985, 9.75324, 12.3943, 15.7466, 20.911, 27.5073, 37.721, 50.8063, 68.206, 97.169, 190.693", \
            "8.24131, 9.78487, 11.3089, 13.9274, 17.258, 22.4164, 29.0306, 39.2949, 52.4545, 69.9385, 98.9822, 192.514", \
            "11.1111, 12.8414, 14.4461, 17.1089, 20.439, 25.5734, 32.1617, 42.4088, 55.5766, 73.1127, 102.326, 196.518", \
            "15.6123, 17.9542, 20.0032, 23.1726, 26.8391, 32.162, 38.7767, 48.9568, 62.0401, 79.5292, 108.802, 203.264", \
            "18.9944, 21.9534, 24.5139, 28.364, 32.6103, 38.4465, 45.3738, 55.7201, 68.8199, 86.2456, 115.372, 209.012", \
            "21.75, 25.2534, 28.2807, 32.7956, 37.6783, 44.1777, 51.609, 62.3457, 75.6438, 93.1337, 122.17, 214.823", \
            "25.662, 29.9593, 33.6859, 39.2489, 45.2223, 52.9893, 61.5248, 73.2931, 87.2934, 105.211, 134.368, 225.661", \
            "29.6702, 34.782, 39.2545, 45.9831, 53.2468, 62.6414, 72.742, 86.1587, 101.452, 120.31, 150.038, 240.438", \
            "34.0544, 40.0396, 45.3393, 53.3982, 62.1935, 73.6258, 85.8125, 101.584, 118.864, 139.285, 170.178, 260.49", \
            "40.201, 47.3669, 53.7955, 63.7078, 74.6906, 89.125, 104.507, 124.045, 144.644, 167.823, 201.054, 292.852"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.02943, 7.28309, 8.54867, 10.7513, 13.5565, 17.8846, 23.4247, 32.0284, 43.0682, 57.7349, 82.1041, 160.856", \
            "7.49811, 8.8397, 10.1326, 12.3326, 15.1186, 19.426, 24.9541, 33.5629, 44.6343, 59.3522, 83.776, 162.434", \
            "10.1895, 11.8064, 13.2333, 15.506, 18.2801, 22.533, 28.0099, 36.5819, 47.6473, 62.4054, 86.9793, 166.089", \
            "14.111, 16.3428, 18.2417, 21.0802, 24.2708, 28.827, 34.442, 43.0431, 54.0621, 68.7665, 93.361, 172.59", \
            "17.0011, 19.7711, 22.1501, 25.6864, 29.5378, 34.7495, 40.8164, 49.6952, 60.7742, 75.4193, 99.8577, 178.331", \
            "19.3789, 22.621, 25.4309, 29.6211, 34.1411, 40.0942, 46.7544, 56.1026, 67.4193, 82.1486, 106.518, 184.16", \
            "22.8019, 26.7578, 30.2176, 35.3978, 40.9623, 48.1645, 55.9573, 66.4055, 78.502, 93.7371, 118.319, 194.938", \
            "26.3377, 31.0547, 35.2068, 41.4356, 48.1283, 56.7728, 66.0273, 78.1352, 91.6389, 107.968, 133.296, 209.457", \
            "30.1646, 35.7002, 40.6019, 47.9783, 55.9418, 66.3025, 77.4288, 91.8491, 107.487, 125.612, 152.371, 228.981", \
            "35.3283, 41.9243, 47.8042, 56.7309, 66.4917, 79.3773, 93.36, 111.443, 130.596, 151.835, 181.375, 260.288"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.9445, 11.9795, 15.1855, 20.8542, 28.1123, 39.3166, 53.6405, 75.876, 104.477, 142.661, 206.397, 410.595", \
            "9.4105, 12.2924, 15.3785, 20.9082, 28.0884, 39.288, 53.6817, 76.0607, 104.822, 143.126, 206.862, 410.811", \
            "11.4204, 13.9319, 16.6742, 21.7502, 28.5558, 39.4188, 53.594, 75.8783, 104.744, 143.335, 207.6, 413.173", \
            "16.2702, 18.7162, 21.2243, 25.7725, 31.8851, 41.812, 55.0692, 76.4126, 104.64, 142.942, 207.403, 415.2", \
            "20.5481, 23.3416, 25.9899, 30.492, 36.2933, 45.5934, 58.0785, 78.4201, 105.65, 143.009, 206.594, 414.035", \
            "24.1994, 27.4336, 30.3581, 35.0786, 40.8866, 49.9444, 61.9826, 81.5956, 107.943, 144.291, 206.647, 412.436", \
            "29.5582, 33.5615, 37.0767, 42.4946, 48.7769, 58.0437, 69.8885, 88.7826, 113.966, 148.765, 208.975, 410.947", \
            "35.3263, 40.2232, 44.5318, 51.0588, 58.3267, 68.4338, 80.6055, 99.1738, 123.366, 156.651, 214.594, 411.839", \
            "42.0886, 48.0258, 53.3216, 61.318, 70.0056, 81.4914, 94.4368, 113.037, 136.447, 168.357, 224.145, 416.327", \
            "52.4219, 59.8484, 66.5418, 76.6381, 87.3988, 100.983, 115.25, 134.296, 157.149, 187.816, 241.488, 427.817"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.9539, 9.32748, 11.8086, 16.1973, 21.8437, 30.5925, 41.779, 59.1181, 81.4137, 111.206, 160.97, 320.268", \
            "7.4819, 9.72256, 12.0814, 16.3099, 21.8447, 30.5373, 41.7328, 59.1352, 81.5132, 111.354, 161.037, 319.892", \
            "9.47691, 11.4552, 13.531, 17.3527, 22.5256, 30.8698, 41.8168, 59.0574, 81.4288, 111.417, 161.5, 322.148", \
            "13.7457, 15.8225, 17.8441, 21.386, 26.0538, 33.6067, 43.7265, 60.0765, 81.7668, 111.324, 161.387, 324.207", \
            "17.3505, 19.8073, 22.072, 25.7671, 30.3255, 37.4636, 46.989, 62.51, 83.3205, 111.983, 161.102, 323.033", \
            "20.4794, 23.3271, 25.8778, 29.871, 34.5622, 41.631, 50.879, 65.8599, 85.9614, 113.764, 161.741, 321.543", \
            "25.2487, 28.6968, 31.7309, 36.359, 41.5711, 49.0067, 58.2786, 72.8483, 92.1346, 118.762, 164.934, 320.454", \
            "30.6028, 34.6973, 38.3091, 43.7949, 49.8637, 58.16, 67.9302, 82.5278, 101.288, 126.922, 171.356, 322.018", \
            "37.0734, 41.901, 46.2038, 52.7592, 59.9694, 69.546, 80.2339, 95.2802, 113.829, 138.713, 181.617, 327.406", \
            "47.169, 53.0572, 58.3375, 66.4058, 75.2482, 86.7206, 98.8944, 114.939, 133.663, 158.058, 199.596, 340.211"\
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
      capacitance : 0.489072;
      rise_capacitance : 0.489072;
      fall_capacitance : 0.47636;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515264;
      rise_capacitance : 0.515264;
      fall_capacitance : 0.515168;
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
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.76203, 10.0393, 11.9986, 14.4909, 18.3584, 23.3211, 31.004, 40.8243, 53.8694, 75.6177, 146.138", \
            "9.31372, 11.5828, 13.5314, 16.0237, 19.8988, 24.8707, 32.5692, 42.4143, 55.4917, 77.2694, 147.676", \
            "12.3564, 14.7842, 16.7461, 19.2209, 23.0712, 28.0362, 35.7481, 45.6088, 58.6893, 80.4616, 150.856", \
            "17.3372, 20.4937, 22.7685, 25.4508, 29.4475, 34.4898, 42.2224, 52.0151, 64.9589, 86.5846, 156.957", \
            "21.1815, 25.1612, 27.9208, 31.0268, 35.4438, 40.8035, 48.7646, 58.6214, 71.5181, 93.044, 163.22", \
            "24.3426, 29.0676, 32.3303, 35.9296, 40.9043, 46.7466, 55.1367, 65.2413, 78.2523, 99.8065, 169.815", \
            "28.9408, 34.7301, 38.7926, 43.2553, 49.3083, 56.1831, 65.6179, 76.4686, 89.9706, 111.841, 181.861", \
            "33.8833, 40.7204, 45.6468, 51.1199, 58.5361, 66.8182, 77.8081, 89.9014, 104.339, 126.958, 197.607", \
            "40.4432, 48.5474, 54.5855, 61.4161, 70.7344, 81.0635, 94.45, 108.615, 124.766, 148.958, 221.535", \
            "47.8228, 57.2718, 64.5167, 72.8313, 84.2345, 96.8298, 112.963, 129.652, 148.063, 174.551, 250.443"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.21912, 9.44761, 11.3554, 13.7944, 17.6041, 22.5126, 30.1239, 39.8501, 52.7582, 74.2601, 143.967", \
            "8.36569, 10.5926, 12.5014, 14.9451, 18.7557, 23.6591, 31.2712, 41.0154, 53.951, 75.4707, 144.99", \
            "10.3882, 12.7849, 14.8043, 17.3197, 21.1541, 26.0374, 33.6122, 43.3328, 56.2655, 77.8097, 147.309", \
            "13.4115, 16.3487, 18.7289, 21.5391, 25.6019, 30.5929, 38.1925, 47.8748, 60.7525, 82.2701, 151.733", \
            "15.6517, 19.1716, 21.9506, 25.1295, 29.5659, 34.84, 42.6603, 52.4542, 65.3734, 86.8863, 156.103", \
            "17.4453, 21.5302, 24.7011, 28.2647, 33.1316, 38.7782, 46.9497, 56.9865, 70.0634, 91.6636, 160.682", \
            "19.9282, 24.9188, 28.7257, 32.9448, 38.5978, 44.9868, 53.9412, 64.5989, 78.1462, 100.1, 169.116", \
            "22.3531, 28.355, 32.8855, 37.8829, 44.5225, 51.9046, 61.9852, 73.6101, 87.9565, 110.616, 180.228", \
            "25.1157, 32.4266, 37.92, 43.9879, 52.0362, 60.8925, 72.7198, 85.9261, 101.667, 125.701, 197.077", \
            "27.6729, 36.334, 42.8514, 50.089, 59.7111, 70.2491, 84.1246, 99.2623, 116.805, 142.772, 217.116"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.87998, 14.5701, 18.7745, 24.1783, 32.5681, 43.3236, 60.0174, 81.4855, 110.165, 158.042, 310.864", \
            "10.1677, 14.6832, 18.8196, 24.1836, 32.5611, 43.3465, 60.1404, 81.7758, 110.671, 158.791, 311.587", \
            "11.8944, 15.9608, 19.7984, 24.8883, 32.994, 43.5818, 60.2313, 81.8148, 110.745, 159.036, 312.837", \
            "16.463, 20.3415, 23.8041, 28.3983, 35.8369, 45.7476, 61.5909, 82.391, 110.586, 158.296, 313.71", \
            "20.61, 24.9639, 28.5237, 33.0328, 40.1464, 49.5488, 64.6116, 84.5127, 111.722, 158.316, 313.16", \
            "24.1904, 29.2237, 33.1105, 37.7934, 44.883, 54.0313, 68.5532, 87.7364, 114.082, 159.541, 312.64", \
            "29.5672, 35.7821, 40.398, 45.6606, 53.1314, 62.2797, 76.3609, 94.7415, 119.968, 163.722, 312.857", \
            "35.4943, 42.9847, 48.5237, 54.6802, 62.9985, 72.6104, 86.7304, 104.675, 129.036, 171.173, 315.346", \
            "43.4812, 52.5393, 59.3182, 66.8071, 76.6065, 87.3231, 102.15, 120.152, 143.963, 184.593, 322.829", \
            "52.621, 63.313, 71.3928, 80.3201, 91.8429, 104.042, 120.135, 138.775, 162.628, 202.473, 336.023"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.41125, 12.8427, 16.7556, 21.7858, 29.6218, 39.6878, 55.3151, 75.4021, 102.224, 146.982, 289.999", \
            "8.65805, 12.9878, 16.8441, 21.8309, 29.6336, 39.6971, 55.382, 75.5987, 102.605, 147.57, 290.45", \
            "9.71451, 13.8521, 17.556, 22.3796, 29.9945, 39.9062, 55.4752, 75.6482, 102.667, 147.7, 290.856", \
            "12.4702, 16.5615, 20.0889, 24.6435, 31.8738, 41.3919, 56.4912, 76.1897, 102.73, 147.331, 291.317", \
            "15.2488, 19.532, 23.0897, 27.5815, 34.6225, 43.8548, 58.5065, 77.6615, 103.575, 147.455, 291.244", \
            "17.8966, 22.4323, 26.1129, 30.663, 37.6698, 46.7551, 61.0913, 79.8036, 105.161, 148.306, 291.197", \
            "22.2506, 27.224, 31.1813, 35.9599, 43.1195, 52.1852, 66.2552, 84.4586, 109.07, 151.069, 291.646", \
            "27.4479, 32.9372, 37.2633, 42.4175, 49.9568, 59.2422, 73.3093, 91.2109, 115.209, 156.059, 293.484", \
            "34.9154, 41.1622, 46.0524, 51.8202, 60.0624, 69.8902, 84.298, 102.159, 125.701, 165.414, 298.882", \
            "43.8672, 51.0689, 56.6596, 63.1771, 72.2984, 82.869, 97.8927, 116.021, 139.467, 178.534, 308.833"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.10677, 9.3437, 11.3393, 13.8745, 17.7715, 22.7521, 30.4643, 40.3032, 53.3202, 74.9558, 145.383", \
            "8.67517, 10.9001, 12.8515, 15.3573, 19.2495, 24.2491, 32.0053, 41.9112, 55.02, 76.7851, 147.455", \
            "11.4688, 14.0143, 16.01, 18.4932, 22.3331, 27.292, 35.0344, 44.9789, 58.1934, 80.1782, 151.212", \
            "15.7618, 19.2639, 21.7384, 24.5787, 28.6846, 33.7529, 41.4849, 51.3495, 64.4826, 86.4152, 157.007", \
            "18.6441, 22.9287, 25.9461, 29.3091, 33.9422, 39.3706, 47.3146, 57.2121, 70.2684, 92.0106, 161.726", \
            "21.7184, 26.8668, 30.552, 34.6208, 40.0524, 46.1186, 54.5639, 64.7071, 77.8281, 99.4609, 168.26", \
            "25.7036, 31.9495, 36.524, 41.587, 48.2391, 55.4127, 64.9271, 75.8159, 89.411, 111.293, 179.514", \
            "30.0148, 37.383, 42.8723, 48.9905, 57.0169, 65.5857, 76.6885, 88.9193, 103.573, 126.309, 194.938", \
            "35.7036, 44.4481, 51.0356, 58.4446, 68.2443, 78.7773, 92.3779, 106.97, 123.69, 148.341, 218.998", \
            "41.9792, 52.1627, 59.866, 68.6012, 80.2932, 93.0199, 109.543, 127.056, 146.513, 173.959, 248.352"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.03249, 9.18459, 11.1302, 13.6115, 17.4323, 22.325, 29.9241, 39.6487, 52.5367, 73.9589, 143.476", \
            "8.45637, 10.6144, 12.5119, 14.9514, 18.7485, 23.6455, 31.2784, 41.0596, 54.0211, 75.5418, 145.295", \
            "10.8232, 13.3948, 15.3881, 17.8358, 21.5938, 26.4517, 34.0703, 43.886, 56.9445, 78.6814, 148.912", \
            "14.2602, 17.8535, 20.392, 23.2718, 27.3793, 32.4038, 40.0373, 49.761, 62.7064, 84.3552, 154.158", \
            "16.4764, 20.8111, 23.8837, 27.304, 31.9897, 37.4315, 45.3214, 55.0882, 67.9424, 89.3678, 158.222", \
            "18.7668, 23.8832, 27.578, 31.6865, 37.1937, 43.3228, 51.7707, 61.8188, 74.7534, 96.07, 163.947", \
            "21.6125, 27.7239, 32.2329, 37.2802, 43.9842, 51.239, 60.8109, 71.6753, 85.162, 106.811, 174.125", \
            "24.5073, 31.6649, 37.0207, 43.0563, 51.0646, 59.6721, 70.8401, 83.1226, 97.7961, 120.471, 188.322", \
            "28.0233, 36.48, 42.8625, 50.106, 59.7668, 70.2178, 83.8112, 98.509, 115.415, 140.267, 210.44", \
            "31.5685, 41.3426, 48.7483, 57.2071, 68.5964, 81.0657, 97.4323, 115.035, 134.8, 162.708, 237.042"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.91874, 13.2184, 17.4024, 22.8273, 31.216, 41.9295, 58.5476, 79.9312, 108.511, 156.26, 309.489", \
            "9.36346, 13.4693, 17.5637, 22.935, 31.3249, 42.1156, 58.906, 80.494, 109.227, 156.927, 309.167", \
            "11.0427, 14.8151, 18.6061, 23.6693, 31.7377, 42.2866, 58.8917, 80.3978, 109.146, 157.023, 310.508", \
            "15.4927, 19.4039, 22.8457, 27.3142, 34.5022, 44.1527, 59.7787, 80.4925, 108.688, 156.44, 312.407", \
            "19.0854, 23.6096, 27.1295, 31.4098, 38.0991, 47.1087, 61.9374, 81.9094, 109.431, 156.554, 312.404", \
            "23.0366, 28.5, 32.3998, 36.7853, 43.2433, 51.7735, 65.8889, 85.0997, 111.806, 157.903, 311.954", \
            "28.1747, 34.9513, 39.6124, 44.5488, 51.285, 59.7138, 73.3509, 91.8069, 117.481, 161.963, 312", \
            "33.7944, 41.8368, 47.4199, 53.2915, 60.9937, 70.0188, 83.7843, 101.79, 126.498, 169.198, 314.177", \
            "41.4543, 50.9228, 57.7129, 65.0518, 74.6414, 85.2288, 99.9597, 117.89, 141.692, 182.429, 321.409", \
            "50.3345, 61.3099, 69.4086, 78.3928, 90.2118, 102.822, 119.107, 137.489, 160.89, 200.305, 334.59"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.77896, 12.8258, 16.7424, 21.8259, 29.6929, 39.7375, 55.3037, 75.3184, 102.063, 146.756, 290.233", \
            "9.32456, 13.1737, 16.9574, 21.9322, 29.734, 39.7982, 55.4799, 75.6521, 102.514, 147.151, 289.904", \
            "11.0868, 14.6987, 18.1658, 22.7893, 30.2102, 39.9868, 55.453, 75.5347, 102.419, 147.27, 291.404", \
            "15.0354, 18.9386, 22.21, 26.4012, 33.1142, 42.1215, 56.7024, 76.0141, 102.289, 146.819, 292.442", \
            "18.0255, 22.5056, 25.9921, 30.2001, 36.6669, 45.2371, 59.178, 77.8074, 103.374, 147.103, 291.741", \
            "21.3268, 26.56, 30.5045, 35.0086, 41.5265, 49.8741, 63.3263, 81.3171, 106.104, 148.744, 291.002", \
            "25.8207, 31.9922, 36.6339, 41.7679, 48.7889, 57.3151, 70.6082, 88.0997, 112.058, 153.271, 291.508", \
            "31.0761, 38.0856, 43.415, 49.3248, 57.2645, 66.4986, 80.2073, 97.6117, 120.995, 160.881, 294.731", \
            "38.6948, 46.6373, 52.7534, 59.677, 69.0529, 79.6491, 94.4938, 112.314, 135.417, 174.088, 303.218", \
            "47.9128, 56.8839, 63.8229, 71.802, 82.7153, 94.8743, 111.209, 129.857, 153.148, 191.25, 317.077"\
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
      capacitance : 1.09745;
      rise_capacitance : 1.09745;
      fall_capacitance : 1.06504;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.946906;
      rise_capacitance : 0.946906;
      fall_capacitance : 0.915231;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.586112;
      rise_capacitance : 0.586112;
      fall_capacitance : 0.586108;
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.8472, 16.974, 19.6207, 22.9554, 28.0789, 34.6115, 44.6846, 57.5225, 74.5467, 102.924, 195.4", \
            "14.8062, 17.9041, 20.5795, 23.9547, 29.1332, 35.732, 45.9155, 58.9094, 76.1452, 104.846, 198.04", \
            "17.2264, 20.3128, 22.9822, 26.3504, 31.5152, 38.0915, 48.241, 61.2046, 78.4261, 107.15, 200.505", \
            "22.2051, 25.74, 28.5814, 32.0345, 37.1922, 43.6631, 53.5964, 66.3, 83.254, 111.693, 204.43", \
            "26.3327, 30.4975, 33.6997, 37.4583, 42.8843, 49.505, 59.4873, 72.1435, 88.9892, 117.228, 209.008", \
            "29.7403, 34.5169, 38.1307, 42.2855, 48.1309, 55.0835, 65.3471, 78.1697, 95.085, 123.264, 214.104", \
            "34.5934, 40.3067, 44.624, 49.5121, 56.2217, 63.9666, 75.0451, 88.4938, 105.84, 134.198, 223.728", \
            "39.6377, 46.339, 51.4655, 57.2531, 65.109, 74.0037, 86.3862, 100.951, 119.176, 148.115, 236.679", \
            "46.1461, 54.0941, 60.3019, 67.3491, 76.8884, 87.5531, 102.044, 118.514, 138.353, 168.592, 257.028", \
            "53.364, 62.6596, 70.0585, 78.5254, 90.0002, 102.734, 119.734, 138.533, 160.446, 192.619, 282.501"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.0678, 13.4386, 15.4506, 17.9658, 21.8216, 26.7579, 34.4048, 44.1626, 57.0783, 78.5459, 148.599", \
            "12.2343, 14.5415, 16.5701, 19.1184, 23.0192, 28.0039, 35.7214, 45.5706, 58.6048, 80.2528, 150.682", \
            "14.8327, 17.1654, 19.2031, 21.7558, 25.649, 30.6076, 38.2779, 48.0816, 61.0898, 82.7518, 153.218", \
            "19.474, 22.3759, 24.6856, 27.4289, 31.4307, 36.3741, 43.9072, 53.5154, 66.326, 87.7931, 157.625", \
            "23.0865, 26.653, 29.3914, 32.5371, 36.9388, 42.1534, 49.8509, 59.496, 72.2657, 93.6001, 162.533", \
            "26.0414, 30.2098, 33.3832, 36.9771, 41.8882, 47.5337, 55.6207, 65.5162, 78.4201, 99.7575, 167.901", \
            "30.2858, 35.33, 39.1724, 43.4967, 49.3218, 55.8568, 64.9071, 75.5749, 89.041, 110.702, 177.974", \
            "34.736, 40.6545, 45.189, 50.31, 57.2159, 64.917, 75.3881, 87.3538, 101.909, 124.411, 191.451", \
            "40.4317, 47.3919, 52.7814, 58.9327, 67.3096, 76.6868, 89.3389, 103.457, 119.978, 144.257, 212.376", \
            "46.5676, 54.6112, 60.9179, 68.2002, 78.2197, 89.4969, 104.669, 121.351, 140.344, 167.147, 238.146"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "16.4442, 22.3399, 27.7297, 34.6926, 45.5144, 59.4166, 81.0702, 108.987, 146.312, 208.621, 407.495", \
            "16.456, 22.2581, 27.6556, 34.6561, 45.5504, 59.5465, 81.3439, 109.441, 146.962, 209.431, 407.884", \
            "17.1023, 22.5832, 27.7888, 34.6, 45.278, 59.0826, 80.6913, 108.652, 146.093, 208.563, 407.91", \
            "21.0279, 26.1795, 30.926, 37.1672, 47.0977, 60.1454, 80.849, 107.939, 144.593, 206.512, 408.296", \
            "25.257, 30.6306, 35.2633, 41.2362, 50.6996, 63.1704, 83.075, 109.312, 145.117, 206.285, 409.12", \
            "28.9778, 34.8188, 39.5782, 45.5317, 54.8041, 66.9403, 86.2944, 111.871, 146.94, 207.264, 409.459", \
            "34.4929, 41.3551, 46.6454, 52.9403, 62.3412, 74.3213, 93.1716, 117.973, 152.012, 210.805, 409.436", \
            "40.5299, 48.7486, 54.9396, 62.0064, 72.0424, 84.2904, 103.017, 127.287, 160.387, 217.413, 410.055", \
            "48.7605, 58.8544, 66.4466, 74.8623, 86.2194, 99.3083, 118.407, 142.448, 174.732, 229.802, 414.263", \
            "58.3532, 70.3304, 79.4085, 89.3404, 102.319, 116.623, 136.591, 160.912, 192.91, 246.695, 424.118"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.3541, 16.6495, 20.5193, 25.5411, 33.3954, 43.5255, 59.3276, 79.7114, 106.981, 152.57, 298.806", \
            "12.2536, 16.5012, 20.3889, 25.4413, 33.3453, 43.5425, 59.4539, 79.9784, 107.407, 153.132, 298.99", \
            "13.0519, 17.0658, 20.7838, 25.6595, 33.3634, 43.3846, 59.1142, 79.4912, 106.812, 152.493, 299.05", \
            "16.6446, 20.5954, 24.037, 28.491, 35.5585, 44.8636, 59.6667, 79.1004, 105.523, 150.471, 298.617", \
            "20.3489, 24.6485, 28.1259, 32.4622, 39.2057, 48.0304, 62.1095, 80.7325, 106.305, 150.376, 298.449", \
            "23.6412, 28.388, 32.0547, 36.4666, 43.1424, 51.749, 65.41, 83.4922, 108.416, 151.639, 298.281", \
            "28.6168, 34.1428, 38.2883, 43.072, 49.9975, 58.6292, 72.0535, 89.6465, 113.813, 155.728, 298.297", \
            "34.2214, 40.6561, 45.4882, 50.9341, 58.5181, 67.5861, 81.2139, 98.6639, 122.303, 162.89, 299.707", \
            "42.1782, 49.8509, 55.7106, 62.2541, 71.0825, 81.1522, 95.549, 113.251, 136.583, 175.811, 305.417", \
            "51.7888, 60.8559, 67.8794, 75.7069, 86.0614, 97.4499, 113.005, 131.332, 154.745, 193.156, 317.021"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "12.3142, 15.2551, 21.1305, 26.2533, 32.8467, 43.0807, 56.1749, 102.437, 194.981", \
            "13.4643, 16.4247, 22.3396, 27.4729, 34.0555, 44.2599, 57.3249, 103.601, 196.678", \
            "15.8373, 18.8808, 24.8212, 29.9343, 36.4711, 46.6057, 59.6142, 105.996, 200.018", \
            "19.9629, 23.4038, 29.6514, 34.8235, 41.3474, 51.4182, 64.3499, 110.594, 204.479", \
            "26.0428, 30.3896, 37.8582, 43.6464, 50.6437, 61.106, 74.2525, 120.341, 212.663", \
            "30.1251, 35.1167, 43.684, 50.1836, 57.8473, 68.985, 82.6162, 129.081, 220.596", \
            "34.4879, 40.1498, 49.9903, 57.4108, 66.0122, 78.1801, 92.6258, 140.084, 231.409", \
            "40.208, 46.7372, 58.2986, 67.0284, 77.0209, 90.7977, 106.625, 156.275, 248.516", \
            "46.5693, 54.1002, 67.583, 77.7681, 89.3195, 104.955, 122.49, 175.392, 269.912"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "9.92359, 12.1701, 16.6335, 20.5121, 25.5288, 33.3414, 43.3286, 78.396, 148.356", \
            "11.288, 13.5546, 18.0236, 21.8907, 26.8723, 34.6301, 44.5752, 79.6607, 149.947", \
            "13.7231, 16.0824, 20.551, 24.3835, 29.3054, 36.9811, 46.8666, 82.0491, 152.933", \
            "17.4606, 20.2613, 25.1147, 29.061, 34.0168, 41.662, 51.4836, 86.5529, 157.233", \
            "22.7745, 26.4519, 32.5358, 37.1482, 42.6371, 50.7274, 60.8022, 95.9079, 165.54", \
            "26.2865, 30.5747, 37.6973, 42.9917, 49.1232, 57.8766, 68.4562, 104.144, 173.46", \
            "29.9542, 34.9011, 43.2227, 49.3755, 56.3778, 66.1067, 77.5026, 114.399, 184.01", \
            "34.5676, 40.3946, 50.3606, 57.7414, 66.0428, 77.2987, 90.0581, 129.32, 200.296", \
            "39.3952, 46.2395, 58.0596, 66.8284, 76.6195, 89.6784, 104.129, 146.676, 220.16"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "16.2962, 22.3218, 34.7651, 45.5098, 59.2651, 80.7131, 108.468, 208.03, 407.195", \
            "16.3765, 22.3888, 34.7815, 45.5282, 59.3178, 80.8339, 108.653, 208.206, 407.689", \
            "17.1205, 22.9684, 35.128, 45.7481, 59.4057, 80.7393, 108.362, 207.772, 409.46", \
            "20.0571, 25.5998, 37.1051, 47.2845, 60.472, 81.1978, 108.207, 206.741, 410.62", \
            "26.528, 32.119, 43.0834, 52.7453, 65.3018, 85.1188, 111.086, 207.07, 409.447", \
            "31.5453, 37.5566, 48.7671, 58.3804, 70.7369, 90.1238, 115.477, 209.39, 408.578", \
            "37.2428, 43.9275, 55.9318, 65.7829, 78.1568, 97.2999, 122.16, 213.988, 409.009", \
            "45.15, 52.8425, 66.372, 76.8578, 89.5569, 108.719, 133.247, 222.951, 412.707", \
            "54.4983, 63.2978, 78.6076, 89.9671, 103.262, 122.786, 147.324, 235.669, 420.884"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "12.1259, 16.568, 25.5737, 33.3902, 43.4502, 59.1722, 79.5195, 152.502, 298.447", \
            "12.2042, 16.6211, 25.5732, 33.3957, 43.4761, 59.2182, 79.5671, 152.514, 299.262", \
            "13.0385, 17.3148, 26.0415, 33.7443, 43.6825, 59.2065, 79.312, 152.052, 301.092", \
            "15.5301, 19.7375, 28.069, 35.4034, 44.9008, 59.8323, 79.3286, 151.041, 301.556", \
            "20.9419, 25.4061, 33.6149, 40.6374, 49.6848, 63.9227, 82.5817, 151.935, 300.252", \
            "25.4584, 30.2385, 38.7174, 45.8012, 54.8143, 68.8541, 87.1128, 154.682, 299.819", \
            "30.8784, 36.0611, 45.1168, 52.4813, 61.6678, 75.7166, 93.7119, 159.511, 300.803", \
            "38.6832, 44.4426, 54.5634, 62.5142, 72.1347, 86.4255, 104.303, 168.375, 305.092", \
            "48.0534, 54.514, 65.9528, 74.6663, 84.8807, 99.5977, 117.576, 180.663, 313.686"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.1476, 14.1866, 16.8087, 20.1403, 25.2979, 31.9026, 42.1073, 55.1274, 72.4057, 101.209, 194.555", \
            "12.3224, 15.445, 18.1102, 21.4737, 26.6561, 33.2853, 43.545, 56.6638, 74.0912, 103.138, 197.25", \
            "15.0328, 18.1884, 20.8115, 24.111, 29.2096, 35.768, 45.9778, 59.0894, 76.5451, 105.663, 200.073", \
            "19.8233, 23.5486, 26.3836, 29.761, 34.8151, 41.262, 51.3354, 64.3513, 81.7711, 110.95, 205.449", \
            "23.4869, 27.9964, 31.3168, 35.0759, 40.4199, 47.0177, 57.1698, 70.2075, 87.6186, 116.745, 210.594", \
            "26.459, 31.6854, 35.5161, 39.7517, 45.5669, 52.5132, 62.9502, 76.1551, 93.6302, 122.67, 215.541", \
            "30.7093, 36.9583, 41.5824, 46.658, 53.4543, 61.261, 72.5221, 86.2975, 104.091, 133.115, 224.454", \
            "35.1613, 42.4383, 47.9174, 53.9807, 62.0639, 71.1398, 83.7627, 98.6019, 117.132, 146.527, 236.912", \
            "40.8857, 49.4341, 56.0174, 63.4183, 73.3505, 84.3867, 99.2926, 116.096, 136.202, 166.861, 257.73", \
            "47.1503, 57.0537, 64.8264, 73.6911, 85.6921, 98.999, 116.686, 136.058, 158.451, 191.359, 284.913"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.89642, 11.2368, 13.2197, 15.7251, 19.6108, 24.616, 32.3874, 42.307, 55.4304, 77.2228, 147.839", \
            "10.2008, 12.6055, 14.6311, 17.1665, 21.0649, 26.0719, 33.8634, 43.845, 57.0799, 79.0674, 150.269", \
            "12.9073, 15.439, 17.4831, 19.9902, 23.8064, 28.7101, 36.395, 46.3214, 59.5614, 81.634, 153.164", \
            "17.2915, 20.4931, 22.8696, 25.5858, 29.4932, 34.3709, 41.9499, 51.7625, 64.9343, 87.029, 158.529", \
            "20.5131, 24.4422, 27.3402, 30.5469, 34.9363, 40.1513, 47.9707, 57.8982, 71.1105, 93.1826, 164.081", \
            "23.1219, 27.6717, 31.06, 34.7871, 39.7771, 45.507, 53.7982, 64.031, 77.4065, 99.4877, 169.619", \
            "26.891, 32.3135, 36.4052, 40.9378, 46.9661, 53.7085, 63.0664, 74.1042, 88.0098, 110.313, 179.43", \
            "30.85, 37.1726, 41.9801, 47.3625, 54.5679, 62.576, 73.4262, 85.7453, 100.644, 123.64, 192.517", \
            "35.8299, 43.3272, 49.046, 55.5114, 64.2635, 74.0394, 87.1572, 101.622, 118.397, 143.083, 213.478", \
            "41.026, 49.8262, 56.5468, 64.1975, 74.6493, 86.405, 102.163, 119.285, 138.602, 165.972, 240.23"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "16.2236, 22.2497, 27.7471, 34.8135, 45.7427, 59.7223, 81.4329, 109.393, 146.765, 209.118, 407.636", \
            "16.3911, 22.2775, 27.7189, 34.7541, 45.6794, 59.6922, 81.4828, 109.532, 146.936, 209.116, 406.416", \
            "17.9282, 23.2863, 28.3902, 35.117, 45.7329, 59.521, 81.1604, 109.172, 146.616, 208.893, 406.863", \
            "22.6854, 27.5559, 32.1091, 38.2036, 48.0342, 61.0633, 81.8529, 109.134, 146.032, 208.149, 408.613", \
            "27.2747, 32.3049, 36.6825, 42.4621, 51.7845, 64.198, 84.1306, 110.491, 146.469, 207.694, 408.141", \
            "31.2093, 36.6865, 41.16, 46.9099, 56.0415, 68.1042, 87.4218, 113.01, 148.091, 208.186, 407.009", \
            "36.8931, 43.3695, 48.3507, 54.4659, 63.7923, 75.7474, 94.539, 119.23, 153.064, 211.281, 405.994", \
            "42.9583, 50.7358, 56.5782, 63.4831, 73.5391, 85.8811, 104.637, 128.784, 161.593, 217.966, 407.497", \
            "51.2539, 60.8005, 67.9333, 76.1246, 87.5343, 100.84, 120.13, 144.151, 176.223, 230.898, 414.389", \
            "61.2296, 72.6041, 81.0826, 90.6462, 103.568, 118.075, 138.303, 162.706, 194.65, 248.443, 427.256"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.9825, 16.4582, 20.4482, 25.5851, 33.5779, 43.8371, 59.7607, 80.2184, 107.517, 153.081, 299.014", \
            "12.1881, 16.5084, 20.4416, 25.5487, 33.5365, 43.8229, 59.8189, 80.3724, 107.75, 153.303, 298.946", \
            "13.9353, 17.7994, 21.407, 26.1979, 33.8501, 43.8709, 59.6457, 80.0772, 107.409, 152.993, 299.376", \
            "18.471, 22.1959, 25.4526, 29.7209, 36.6055, 45.8302, 60.7099, 80.3771, 107.12, 152.419, 300.24", \
            "22.4352, 26.5343, 29.8728, 34.039, 40.5595, 49.2518, 63.3834, 82.2728, 108.239, 152.709, 299.564", \
            "25.8002, 30.3524, 33.9216, 38.2122, 44.6981, 53.1703, 66.8544, 85.1668, 110.433, 153.91, 298.486", \
            "30.8698, 36.1732, 40.2242, 44.9476, 51.7929, 60.3642, 73.8171, 91.5689, 115.935, 157.831, 297.794", \
            "36.6411, 42.8282, 47.5093, 52.8956, 60.4814, 69.5911, 83.3142, 100.895, 124.629, 165.082, 300", \
            "44.9013, 52.3328, 57.9103, 64.2791, 73.0649, 83.2232, 97.8174, 115.729, 139.213, 178.518, 308.256", \
            "54.9855, 63.8224, 70.3876, 77.8263, 87.9375, 99.3333, 115.14, 133.822, 157.599, 196.543, 322.883"\
          );
        }
      }
    }
  }
}
