/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_ss_0p63v_100c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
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
      capacitance : 0.530156;
      rise_capacitance : 0.530156;
      fall_capacitance : 0.530151;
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.5776, 20.2049, 26.8517, 39.7619, 65.3178, 116.247, 218.657", \
            "17.6602, 21.2651, 27.8855, 40.7837, 66.3783, 117.373, 219.679", \
            "19.8371, 23.4016, 29.9762, 42.8563, 68.4403, 119.347, 221.42", \
            "23.2871, 26.8843, 33.4176, 46.2273, 71.7689, 122.667, 224.787", \
            "27.9052, 31.6095, 38.1616, 50.914, 76.4119, 127.351, 229.642", \
            "30.6943, 34.4792, 41.097, 53.8642, 79.3552, 130.321, 232.659", \
            "33.3771, 37.2555, 43.9953, 56.8278, 82.3416, 133.349, 235.677", \
            "36.4024, 40.4132, 47.3729, 60.3587, 85.9548, 137.036, 239.283", \
            "39.1783, 43.3394, 50.5676, 63.7817, 89.5276, 140.705, 242.814"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.9564, 21.2607, 26.9377, 37.4217, 57.7599, 98.0519, 179.772", \
            "18.9809, 22.2811, 27.9617, 38.4245, 58.7798, 99.0891, 180.473", \
            "21.3043, 24.5731, 30.2245, 40.6457, 61.0045, 101.311, 182.412", \
            "25.4768, 28.8133, 34.5087, 44.893, 65.2178, 105.578, 186.72", \
            "31.7888, 35.2584, 41.1786, 51.7137, 72.0648, 112.432, 193.623", \
            "36.224, 39.7908, 45.917, 56.6488, 77.0769, 117.419, 198.511", \
            "41.1785, 44.8735, 51.2332, 62.2073, 82.7655, 123.118, 204.069", \
            "47.8309, 51.7296, 58.3811, 69.6685, 90.4491, 130.92, 211.757", \
            "55.0976, 59.2546, 66.194, 77.7925, 98.8605, 139.593, 220.477"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.5143, 19.3514, 33.5019, 62.3846, 120.971, 238.883, 473.943", \
            "12.5146, 19.3025, 33.4582, 62.4133, 121.121, 239.139, 474.522", \
            "12.7521, 19.4558, 33.5388, 62.3943, 121.024, 238.865, 474.306", \
            "13.657, 20.191, 34.0391, 62.6169, 121.018, 238.629, 474.344", \
            "15.7044, 21.9811, 35.4007, 63.5194, 121.436, 238.763, 474.87", \
            "17.4161, 23.5539, 36.6862, 64.4766, 121.999, 239.037, 475.148", \
            "19.4812, 25.5087, 38.3601, 65.7985, 122.889, 239.525, 475.372", \
            "22.4488, 28.3755, 40.9176, 67.9283, 124.494, 240.533, 475.731", \
            "25.9256, 31.7689, 44.0482, 70.6618, 126.742, 242.136, 476.46"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.5602, 16.5638, 26.7544, 47.6314, 90.2823, 176.738, 350.566", \
            "11.5272, 16.5038, 26.7159, 47.6263, 90.3907, 176.881, 350.358", \
            "11.7655, 16.637, 26.8109, 47.6164, 90.3271, 176.825, 350.206", \
            "12.8026, 17.5209, 27.5005, 47.9899, 90.3511, 176.641, 350.24", \
            "15.1314, 19.6313, 29.2461, 49.2872, 91.0405, 176.923, 350.767", \
            "17.0128, 21.3961, 30.7683, 50.5083, 91.8432, 177.323, 351.018", \
            "19.2229, 23.5315, 32.6691, 52.0786, 92.9761, 177.912, 351.178", \
            "22.3303, 26.6028, 35.4859, 54.4858, 94.8673, 179.047, 351.504", \
            "25.9047, 30.1721, 38.8519, 57.4833, 97.4054, 180.849, 352.362"\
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
      capacitance : 0.613136;
      rise_capacitance : 0.613136;
      fall_capacitance : 0.612952;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.60358, 9.83371, 13.0781, 16.2942, 21.1012, 29.0889, 38.6349, 54.4824, 73.4689, 105.159, 207.173", \
            "7.71916, 10.9273, 14.1115, 17.2885, 22.0699, 30.0819, 39.7101, 55.6918, 74.7642, 106.44, 208.22", \
            "9.67797, 13.1639, 16.3798, 19.5016, 24.1774, 32.0738, 41.653, 57.6362, 76.7283, 108.402, 210.211", \
            "12.5388, 16.9165, 20.6243, 23.9938, 28.8049, 36.6722, 46.1405, 61.9776, 80.9542, 112.593, 214.864", \
            "14.7123, 19.7897, 24.0862, 27.9345, 33.2597, 41.5681, 51.1804, 66.9186, 85.6594, 116.96, 218.649", \
            "16.585, 22.1899, 26.9937, 31.3136, 37.2143, 46.1368, 56.0961, 71.9759, 90.6349, 121.655, 222.418", \
            "19.8799, 26.3283, 31.9087, 36.9703, 43.8453, 53.9895, 64.8934, 81.5986, 100.615, 131.574, 230.772", \
            "22.7705, 29.957, 36.1455, 41.7579, 49.3757, 60.5646, 72.4542, 90.2911, 110.071, 141.487, 239.89", \
            "27.1275, 35.4649, 42.5604, 48.9472, 57.5895, 70.2836, 83.7586, 103.679, 125.11, 157.903, 256.322", \
            "31.8276, 41.4475, 49.56, 56.8022, 66.5662, 80.9301, 96.2156, 118.623, 142.182, 177.051, 276.943"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "5.61086, 8.1737, 10.722, 13.2526, 17.0516, 23.3975, 31.006, 43.6304, 58.7186, 83.8561, 164.747", \
            "6.71398, 9.2992, 11.7907, 14.2834, 18.0552, 24.4037, 32.0476, 44.7304, 59.8482, 84.9467, 165.665", \
            "8.25857, 11.3175, 13.9938, 16.5221, 20.2561, 26.5246, 34.1176, 46.7751, 61.8869, 86.9768, 167.723", \
            "9.98488, 14.1149, 17.5286, 20.5165, 24.5996, 31.0174, 38.5825, 51.1147, 66.0955, 91.1617, 172.348", \
            "11.0448, 15.9381, 20.0201, 23.5877, 28.332, 35.378, 43.2275, 55.7843, 70.6094, 95.4277, 176.081", \
            "11.8079, 17.286, 21.8993, 25.9687, 31.3653, 39.1802, 47.5344, 60.4149, 75.3007, 99.9869, 179.845", \
            "12.869, 19.251, 24.669, 29.502, 35.9536, 45.2054, 54.7701, 68.8547, 84.458, 109.492, 188.256", \
            "13.4753, 20.5816, 26.65, 32.0738, 39.3337, 49.769, 60.5038, 76.0494, 92.8075, 118.795, 197.418", \
            "13.7594, 21.9246, 28.9747, 35.261, 43.6546, 55.7691, 68.3236, 86.4423, 105.516, 133.803, 213.808", \
            "13.4547, 22.7051, 30.771, 37.9561, 47.5467, 61.4742, 76.0755, 97.226, 119.178, 150.653, 234.079"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "10.1454, 17.3203, 24.6564, 31.9791, 42.9447, 61.2181, 83.177, 119.823, 163.788, 236.977, 470.217", \
            "11.0391, 17.8285, 24.9433, 32.1334, 42.9853, 61.1815, 83.1368, 119.84, 163.847, 236.997, 470.67", \
            "13.6343, 19.8813, 26.5139, 33.3444, 43.8158, 61.6162, 83.3051, 119.805, 163.703, 236.663, 470.094", \
            "19.0627, 25.3968, 31.6457, 37.9441, 47.6214, 64.359, 85.1769, 120.855, 164.324, 237.087, 471.335", \
            "23.923, 30.8211, 37.1856, 43.3031, 52.5043, 68.3948, 88.3464, 122.931, 165.506, 237.469, 471.817", \
            "28.4021, 35.8231, 42.4916, 48.682, 57.7325, 73.1234, 92.4097, 125.958, 167.515, 238.36, 471.732", \
            "36.9022, 45.0744, 52.4587, 59.1063, 68.3892, 83.525, 102.083, 134.129, 173.951, 242.534, 472.084", \
            "45.1198, 53.794, 61.8321, 69.0241, 78.822, 94.2704, 112.691, 143.958, 182.606, 249.329, 474.293", \
            "58.9042, 68.2871, 77.2635, 85.3186, 96.1569, 112.746, 131.704, 162.661, 200.171, 264.58, 482.191", \
            "75.6069, 85.8983, 95.8841, 104.899, 117.049, 135.33, 155.426, 186.818, 223.761, 286.387, 496.883"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.50829, 12.7261, 18.0736, 23.4232, 31.4652, 44.8904, 60.9972, 87.8214, 119.995, 173.643, 345.11", \
            "8.53383, 13.3237, 18.4523, 23.6716, 31.5794, 44.8683, 60.9231, 87.8075, 120.093, 173.765, 345.116", \
            "11.3533, 15.6723, 20.3636, 25.2289, 32.7161, 45.498, 61.1613, 87.7103, 119.829, 173.375, 344.954", \
            "16.8404, 21.4144, 25.8313, 30.244, 37.0275, 48.8312, 63.6411, 89.2383, 120.653, 173.662, 345.911", \
            "21.6988, 26.8448, 31.4709, 35.8466, 42.3668, 53.5897, 67.7231, 92.3313, 122.766, 174.597, 345.582", \
            "26.2389, 31.879, 36.8506, 41.4051, 47.9506, 58.9204, 72.6065, 96.4106, 125.933, 176.514, 345.354", \
            "34.9507, 41.3623, 47.0184, 52.073, 59.0064, 70.0479, 83.3936, 106.242, 134.442, 182.922, 346.834", \
            "43.3543, 50.3759, 56.631, 62.1748, 69.6287, 81.13, 94.604, 117.12, 144.536, 191.476, 350.744", \
            "57.3655, 65.2763, 72.4555, 78.7878, 87.201, 99.8367, 114.044, 136.727, 163.492, 208.66, 361.443", \
            "74.4216, 83.3153, 91.5453, 98.8038, 108.419, 122.602, 137.976, 161.357, 187.91, 231.832, 379.068"\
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
      capacitance : 0.487003;
      rise_capacitance : 0.487003;
      fall_capacitance : 0.484754;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512959;
      rise_capacitance : 0.512934;
      fall_capacitance : 0.512959;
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
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.62642, 10.0029, 14.8405, 19.6194, 24.389, 32.7282, 43.4365, 57.6916, 81.4075, 109.916, 157.913", \
            "8.71298, 11.021, 15.8298, 20.6141, 25.3937, 33.7557, 44.4914, 58.7696, 82.4914, 110.942, 158.719", \
            "10.8734, 13.3535, 18.147, 22.8669, 27.5937, 35.8964, 46.5865, 60.8279, 84.5452, 113.049, 160.859", \
            "14.3614, 17.4994, 22.8559, 27.6911, 32.3844, 40.5372, 51.0434, 65.1358, 88.7962, 117.357, 165.19", \
            "19.8189, 23.7453, 30.4433, 36.2183, 41.5081, 50.172, 60.8303, 74.8065, 98.1137, 126.229, 173.158", \
            "24.6294, 29.0475, 36.6581, 43.333, 49.3972, 59.0565, 70.4623, 84.8712, 108.215, 135.917, 181.784", \
            "29.0721, 33.934, 42.2291, 49.5863, 56.2944, 66.9146, 79.2184, 94.3505, 118.163, 145.823, 191.09", \
            "36.176, 41.8215, 51.1174, 59.3555, 66.9073, 78.9142, 92.7459, 109.4, 134.676, 163.019, 208.311", \
            "44.3576, 51.0222, 61.5063, 70.6717, 79.0919, 92.5788, 108.181, 126.809, 154.374, 184.305, 230.804"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.3838, 8.53217, 12.8217, 17.0636, 21.2993, 28.7043, 38.2142, 50.8722, 71.9239, 97.2329, 139.865", \
            "6.85017, 9.09154, 13.367, 17.5593, 21.7747, 29.196, 38.7522, 51.4572, 72.5293, 97.7765, 140.171", \
            "7.50792, 9.97149, 14.4439, 18.6754, 22.873, 30.24, 39.7437, 52.4183, 73.5017, 98.7835, 141.123", \
            "8.08478, 11.0388, 16.1908, 20.78, 25.1261, 32.5401, 42.0062, 54.646, 75.7491, 101.08, 143.362", \
            "7.98119, 11.7578, 18.1521, 23.6149, 28.5826, 36.6583, 46.5022, 59.2591, 80.2109, 105.192, 146.699", \
            "7.17002, 11.5308, 18.9578, 25.2408, 30.8798, 39.8509, 50.452, 63.7667, 85.0206, 109.884, 150.764", \
            "5.8797, 10.7213, 19.0512, 26.0602, 32.31, 42.1661, 53.6447, 67.7751, 89.77, 114.941, 155.727", \
            "2.96986, 8.54436, 18.2081, 26.2614, 33.399, 44.6116, 57.5798, 73.295, 97.0736, 123.429, 165.021", \
            "-1.02818, 5.34154, 16.3076, 25.3466, 33.3373, 45.9004, 60.4372, 77.9659, 104.083, 132.353, 175.844"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "11.7347, 17.1163, 28.0912, 39.0463, 49.9862, 69.1211, 93.7207, 126.528, 181.25, 247.031, 356.91", \
            "12.4322, 17.6423, 28.3268, 39.1223, 49.9745, 69.0593, 93.692, 126.581, 181.359, 247.014, 356.391", \
            "14.9642, 19.6735, 29.6248, 39.9846, 50.5448, 69.3033, 93.723, 126.532, 181.367, 247.107, 356.544", \
            "20.7267, 25.1188, 34.1479, 43.8099, 53.8145, 71.7928, 95.4351, 127.489, 181.577, 246.972, 356.687", \
            "31.0395, 36.0815, 45.1987, 54.2956, 63.5385, 80.1311, 102.166, 132.472, 184.503, 248.483, 357.306", \
            "40.5162, 46.2424, 56.2028, 65.458, 74.4797, 90.3289, 111.278, 140.249, 190.452, 252.741, 359.396", \
            "49.7151, 56.0679, 66.8523, 76.5432, 85.7094, 101.392, 121.787, 149.854, 198.546, 259.194, 363.427", \
            "65.3121, 72.6203, 84.5168, 95.1184, 104.934, 121.11, 141.353, 168.572, 215.381, 273.741, 374.312", \
            "84.3746, 92.6149, 105.576, 117.288, 128.079, 145.353, 166.063, 193.005, 238.544, 295.049, 392.279"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.95075, 13.6448, 23.0944, 32.5709, 42.0485, 58.6465, 80.0106, 108.496, 155.909, 212.828, 308.219", \
            "9.62055, 14.1195, 23.3438, 32.7102, 42.1226, 58.6635, 80.0111, 108.5, 155.872, 212.627, 307.592", \
            "11.8167, 15.9388, 24.593, 33.5956, 42.7621, 59.0134, 80.1345, 108.486, 155.851, 212.699, 307.784", \
            "16.7384, 20.7137, 28.6984, 37.0288, 45.6637, 61.2305, 81.7217, 109.483, 156.276, 212.836, 307.988", \
            "26.3461, 30.4579, 38.4012, 46.3528, 54.435, 68.9334, 88.1313, 114.434, 159.455, 214.736, 308.896", \
            "35.5366, 39.8532, 48.0831, 56.099, 64.0403, 78.0289, 96.4376, 121.721, 165.243, 219.047, 311.265", \
            "44.3694, 49.0109, 57.5914, 65.7724, 73.745, 87.5777, 105.591, 130.204, 172.502, 224.887, 315.019", \
            "59.2972, 64.549, 73.7899, 82.3758, 90.5879, 104.554, 122.362, 146.293, 187.042, 237.484, 324.584", \
            "78.1103, 83.8923, 93.884, 103.028, 111.653, 126.036, 143.92, 167.449, 207.034, 255.918, 340.387"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.88701, 9.44003, 14.3405, 19.1814, 24.0029, 31.2072, 43.1448, 57.3922, 81.0781, 109.542, 157.196", \
            "8.01898, 10.5426, 15.3466, 20.1528, 24.9667, 32.1709, 44.1095, 58.3672, 82.118, 110.728, 158.737", \
            "10.0092, 12.7029, 17.5166, 22.2904, 27.0846, 34.2832, 46.2411, 60.5167, 84.2513, 112.806, 160.72", \
            "12.8836, 16.2842, 21.8921, 26.9163, 31.7356, 38.8467, 50.626, 64.7578, 88.3915, 116.912, 164.697", \
            "15.1413, 19.1415, 25.6697, 31.211, 36.3115, 43.6071, 55.4057, 69.4269, 92.9068, 121.33, 168.873", \
            "17.1302, 21.5813, 28.8782, 34.9941, 40.5138, 48.2152, 60.3117, 74.3947, 97.783, 126.044, 173.188", \
            "20.6757, 25.7995, 34.2602, 41.4007, 47.794, 56.5027, 69.6138, 84.2295, 107.791, 135.822, 182.139", \
            "23.851, 29.533, 38.8854, 46.8311, 53.9584, 63.6009, 77.8469, 93.3009, 117.505, 145.656, 191.509", \
            "28.769, 35.3504, 45.9924, 55.0282, 63.1509, 74.1248, 90.2253, 107.385, 133.363, 162.455, 208.47", \
            "34.2136, 41.8853, 54.005, 64.2099, 73.3763, 85.7758, 104.005, 123.317, 151.869, 182.762, 230.045"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.26884, 8.4539, 12.7533, 17.0219, 21.2843, 27.6676, 38.2604, 50.9128, 71.9544, 97.2251, 139.503", \
            "7.21575, 9.45956, 13.6995, 17.9108, 22.1428, 28.5079, 39.1015, 51.7752, 72.8756, 98.2486, 140.788", \
            "8.52419, 11.148, 15.6195, 19.8622, 24.0854, 30.4229, 40.9783, 53.6248, 74.6996, 100.067, 142.654", \
            "9.90705, 13.3396, 18.8993, 23.6814, 28.1452, 34.5768, 45.0323, 57.4955, 78.374, 103.653, 146.106", \
            "10.7424, 14.766, 21.3052, 26.7688, 31.692, 38.5291, 49.2368, 61.7301, 82.5221, 107.655, 149.694", \
            "11.31, 15.7892, 23.0958, 29.1977, 34.6357, 42.0311, 53.261, 66.018, 86.8985, 111.905, 153.448", \
            "11.9175, 17.0945, 25.5862, 32.759, 39.1483, 47.7135, 60.2931, 73.9803, 95.4982, 120.541, 161.404", \
            "12.0456, 17.7705, 27.2304, 35.2621, 42.4329, 52.0319, 65.9818, 80.8158, 103.408, 128.948, 169.792", \
            "11.6319, 18.1325, 29.0209, 38.2511, 46.4975, 57.5672, 73.653, 90.5453, 115.509, 142.693, 184.74", \
            "10.6903, 17.9903, 30.3371, 40.7651, 50.0838, 62.6494, 81.0335, 100.346, 128.487, 158.329, 203.015"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.64768, 15.0539, 26.0953, 37.0308, 47.9142, 64.2422, 91.5542, 124.455, 179.376, 245.137, 353.853", \
            "10.3739, 15.5172, 26.1427, 36.9131, 47.7635, 64.1225, 91.5094, 124.468, 179.468, 245.394, 354.723", \
            "12.9038, 17.5875, 27.4374, 37.7732, 48.3849, 64.5497, 91.7942, 124.683, 179.576, 245.332, 354.533", \
            "18.6326, 23.2332, 32.2156, 41.6792, 51.5798, 66.9102, 93.17, 125.278, 179.385, 244.682, 353.934", \
            "23.6449, 28.6555, 37.6743, 46.7182, 56.0962, 70.6538, 95.8149, 126.939, 180.044, 244.835, 354.136", \
            "28.2462, 33.7269, 43.2449, 52.2496, 61.3446, 75.3325, 99.5426, 129.729, 181.778, 245.9, 354.833", \
            "37.1302, 43.3944, 54.1113, 63.5542, 72.5878, 86.0373, 108.983, 137.675, 187.713, 250.166, 357.376", \
            "45.8456, 52.6988, 64.3397, 74.4164, 83.7935, 97.3397, 119.81, 147.541, 195.897, 256.627, 361.605", \
            "60.5565, 68.2085, 80.9887, 92.1586, 102.491, 116.959, 139.716, 166.673, 212.966, 271.199, 372.479", \
            "78.4594, 86.952, 100.968, 113.393, 124.952, 140.841, 164.664, 191.56, 236.537, 292.676, 390.245"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.92604, 13.6209, 23.1551, 32.6255, 42.0779, 56.2577, 79.9225, 108.386, 155.917, 212.898, 307.272", \
            "9.90306, 14.2321, 23.3596, 32.6355, 42.0146, 56.182, 79.9071, 108.447, 156.059, 213.134, 307.905", \
            "12.7924, 16.6096, 25.0027, 33.7813, 42.8195, 56.6672, 80.1413, 108.574, 156.105, 213.112, 308.009", \
            "18.2985, 22.384, 30.4166, 38.4507, 46.7429, 59.6512, 81.9655, 109.452, 156.057, 212.587, 307.551", \
            "23.1481, 27.7813, 36.1552, 43.9894, 51.9068, 64.1852, 85.4934, 111.967, 157.39, 213.133, 307.589", \
            "27.7666, 32.8267, 41.6246, 49.5695, 57.4114, 69.3939, 90.0417, 115.714, 160.037, 214.87, 308.364", \
            "36.7382, 42.3704, 51.8976, 60.3605, 68.4503, 80.4056, 100.455, 125.093, 167.675, 220.74, 311.852", \
            "45.467, 51.5215, 61.6696, 70.6737, 79.1646, 91.4284, 111.436, 135.566, 176.978, 228.605, 317.452", \
            "60.2442, 66.9224, 78.1314, 87.9513, 97.1538, 110.195, 130.737, 154.692, 195.001, 244.903, 330.631", \
            "78.6743, 86.0404, 98.6105, 109.372, 119.405, 133.458, 154.988, 179.274, 219.099, 267.731, 350.715"\
          );
        }
      }
    }
  }
}
