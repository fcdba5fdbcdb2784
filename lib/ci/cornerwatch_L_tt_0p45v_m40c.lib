/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_m40c) {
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
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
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
      capacitance : 0.502601;
      rise_capacitance : 0.502601;
      fall_capacitance : 0.502599;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.1867, 33.7322, 44.37, 64.8277, 105.118, 185.962, 348.975", \
            "29.959, 35.5818, 46.2131, 66.7009, 107.286, 188.384, 350.448", \
            "33.8129, 39.3959, 50.0625, 70.6263, 111.366, 192.445, 354.446", \
            "41.6794, 47.1768, 58.0047, 78.5991, 119.227, 200.175, 362.646", \
            "56.8922, 62.2642, 73.0291, 93.5858, 134.145, 215.208, 378.121", \
            "70.4941, 75.9086, 86.5312, 107.076, 147.746, 229.022, 392.108", \
            "82.6466, 88.2199, 98.774, 119.33, 160.126, 241.475, 404.456", \
            "103.769, 109.811, 120.41, 140.973, 181.853, 263.132, 425.762", \
            "121.907, 128.463, 139.212, 159.724, 200.507, 281.683, 444.136"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "32.2117, 36.6034, 44.676, 59.5238, 88.3289, 145.941, 262.076", \
            "33.8813, 38.4986, 46.6608, 61.5075, 90.4256, 148.127, 264.023", \
            "37.7615, 42.3497, 50.5343, 65.4279, 94.4049, 151.947, 267.609", \
            "45.9759, 50.4436, 58.783, 73.7346, 102.568, 159.898, 275.437", \
            "62.7208, 67.0664, 75.2958, 90.215, 119.023, 176.536, 292.142", \
            "78.382, 82.8124, 90.8499, 105.76, 134.717, 192.473, 308.092", \
            "92.6865, 97.3432, 105.307, 120.281, 149.393, 207.214, 322.712", \
            "117.971, 123.271, 131.379, 146.526, 175.73, 233.448, 348.763", \
            "139.984, 145.993, 154.423, 169.665, 198.749, 256.354, 371.742"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.9756, 26.9899, 47.4669, 88.4989, 170.462, 335.076, 667.223", \
            "16.8994, 26.9896, 47.3209, 88.2416, 170.499, 335.497, 665.864", \
            "16.8726, 27.0725, 47.2552, 88.0521, 170.273, 335.483, 665.655", \
            "16.9197, 27.1431, 47.2499, 88.1389, 170.14, 335.203, 666.197", \
            "17.3677, 27.4499, 47.4209, 88.3406, 170.202, 335.143, 667.117", \
            "18.2229, 28.0757, 47.8558, 88.5813, 170.353, 335.288, 667.615", \
            "19.2481, 28.8686, 48.4435, 88.8964, 170.545, 335.436, 667.741", \
            "21.3863, 30.6101, 49.7899, 89.6886, 170.992, 335.733, 667.713", \
            "23.4278, 32.3482, 51.1859, 90.6203, 171.561, 336.117, 667.802"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.0156, 21.761, 35.4409, 62.9262, 118.003, 229.179, 454.073", \
            "14.9107, 21.7565, 35.303, 62.7012, 117.942, 229.404, 453.627", \
            "14.889, 21.8174, 35.2359, 62.6804, 117.925, 229.227, 452.659", \
            "14.9604, 21.9091, 35.1819, 62.7311, 117.904, 229.056, 452.202", \
            "15.272, 22.2129, 35.2294, 62.5968, 117.778, 229.235, 453.168", \
            "16.2051, 22.9606, 35.738, 62.8103, 117.855, 229.403, 453.677", \
            "17.4511, 23.9838, 36.5683, 63.3212, 118.119, 229.539, 453.728", \
            "20.108, 26.26, 38.5461, 64.7301, 118.942, 229.944, 453.7", \
            "22.595, 28.4806, 40.5439, 66.3153, 120.041, 230.64, 454.029"\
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
      capacitance : 0.57181;
      rise_capacitance : 0.57181;
      fall_capacitance : 0.571356;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "10.9866, 13.5256, 16.1081, 21.3164, 26.51, 36.8109, 47.0651, 67.5432, 87.9529, 168.764, 331.915", \
            "13.001, 15.5658, 18.1323, 23.2559, 28.376, 38.5993, 48.7857, 69.072, 89.2534, 169.427, 332.352", \
            "17.2429, 19.8036, 22.3189, 27.3795, 32.5129, 42.8151, 53.0392, 73.2888, 93.4549, 174.466, 337.818", \
            "25.1817, 27.8242, 30.3546, 35.4339, 40.5956, 50.9108, 61.1062, 81.3882, 101.75, 183.818, 347.06", \
            "32.4523, 35.504, 38.298, 43.6529, 48.9019, 59.1714, 69.2691, 89.5214, 110.016, 192.467, 355.034", \
            "39.0903, 42.7565, 45.9854, 51.8277, 57.2527, 67.5179, 77.5263, 97.7226, 118.276, 200.702, 362.446", \
            "50.9848, 56.0235, 60.2572, 67.3258, 73.3288, 83.9492, 94.0097, 114.239, 134.834, 216.711, 377.155", \
            "61.5669, 67.9251, 73.1274, 81.498, 88.2981, 99.797, 110.304, 130.917, 151.575, 232.824, 392.766", \
            "79.8292, 88.5782, 95.5631, 106.574, 115.327, 129.56, 141.78, 163.989, 185.001, 265.87, 426.731", \
            "95.1889, 106.085, 114.743, 128.387, 139.243, 156.639, 170.957, 195.304, 217.13, 299.205, 462.529"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.48675, 10.2627, 12.0784, 15.7284, 19.3655, 26.6363, 33.9406, 48.565, 63.1041, 120.519, 236.369", \
            "10.3308, 12.1635, 14.0065, 17.6746, 21.3108, 28.5338, 35.7496, 50.1801, 64.5435, 121.576, 237.865", \
            "14.3075, 16.227, 18.06, 21.6721, 25.2947, 32.5472, 39.775, 54.1788, 68.5597, 126.17, 242.533", \
            "21.6127, 23.9124, 25.9358, 29.7265, 33.3923, 40.5539, 47.6498, 61.9528, 76.4271, 134.716, 250.522", \
            "27.796, 30.6788, 33.1164, 37.3895, 41.2599, 48.4944, 55.5563, 69.8711, 84.4454, 142.993, 258.375", \
            "33.189, 36.7188, 39.6604, 44.5635, 48.7647, 56.2888, 63.4697, 77.914, 92.5636, 151, 265.72", \
            "42.7314, 47.5079, 51.4317, 57.6832, 62.7521, 71.3177, 79.0645, 93.9796, 108.714, 166.52, 280.017", \
            "51.2325, 57.144, 61.9459, 69.5186, 75.5843, 85.5515, 94.1391, 109.764, 124.63, 181.977, 295.05", \
            "65.7542, 73.7104, 80.1114, 90.2651, 98.4608, 111.678, 122.379, 140.051, 155.618, 213.43, 327.731", \
            "77.6062, 87.4042, 95.317, 108.009, 118.341, 134.894, 147.894, 168.156, 184.988, 244.981, 362.041"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "14.0531, 19.1638, 24.3404, 34.7948, 45.2451, 66.0111, 86.6988, 128.053, 169.369, 334.145, 666.744", \
            "14.0525, 19.2232, 24.3969, 34.7195, 45.0115, 65.5597, 86.081, 127.051, 167.935, 331.351, 663.152", \
            "14.5498, 19.5818, 24.6358, 34.7836, 44.9955, 65.5191, 86.0312, 126.902, 167.744, 332.615, 665.496", \
            "17.12, 21.5957, 26.1444, 35.6012, 45.4549, 65.6862, 86.0707, 126.833, 167.736, 333.593, 667.13", \
            "20.7342, 24.884, 29.0582, 37.8269, 47.1359, 66.5968, 86.4775, 126.723, 167.472, 333.158, 666.071", \
            "24.7678, 28.8298, 32.8014, 41.0602, 49.8504, 68.4096, 87.6014, 126.981, 167.284, 332.062, 664.139", \
            "33.129, 37.3902, 41.2519, 48.9273, 56.9615, 73.9889, 91.8488, 129.275, 168.294, 330.054, 660.117", \
            "41.2194, 45.8895, 49.8328, 57.2859, 64.8891, 80.918, 97.8386, 133.729, 171.529, 329.891, 657.408", \
            "55.7464, 61.4297, 65.7792, 73.3135, 80.6116, 95.7418, 111.759, 145.993, 182.158, 335.149, 657.203", \
            "68.1492, 74.8652, 79.7536, 87.7093, 95.0909, 110.099, 125.887, 159.51, 194.913, 344.91, 662.426"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "9.57407, 12.9648, 16.4476, 23.5114, 30.5689, 44.5683, 58.5119, 86.4215, 114.34, 225.542, 449.087", \
            "9.57462, 12.9409, 16.4023, 23.4074, 30.4184, 44.3555, 58.2155, 85.8718, 113.482, 223.777, 447.9", \
            "10.4047, 13.5467, 16.8313, 23.5674, 30.432, 44.2788, 58.1232, 85.77, 113.447, 224.689, 448.188", \
            "13.6313, 16.2253, 19.0529, 25.1321, 31.5912, 44.9572, 58.4773, 85.7827, 113.469, 225.666, 447.915", \
            "17.4462, 19.9174, 22.5529, 28.1923, 34.2211, 46.8457, 59.7858, 86.3718, 113.738, 225.734, 447.811", \
            "21.1814, 23.8274, 26.5035, 31.981, 37.671, 49.5306, 61.8301, 87.5561, 114.417, 225.4, 447.039", \
            "28.2254, 31.4273, 34.4189, 40.0063, 45.3559, 56.1043, 67.3326, 91.4316, 117.125, 224.971, 444.835", \
            "34.869, 38.5806, 41.9005, 47.8124, 53.1497, 63.4175, 74.027, 96.9666, 121.59, 226.019, 443.481", \
            "47.021, 51.6791, 55.6272, 62.3697, 68.1363, 78.5848, 88.9504, 110.774, 133.807, 232.742, 445.279", \
            "57.78, 63.393, 67.9968, 75.6284, 82.0214, 93.241, 103.916, 125.464, 147.665, 243.419, 452.043"\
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
      capacitance : 0.453821;
      rise_capacitance : 0.453821;
      fall_capacitance : 0.437219;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.480063;
      rise_capacitance : 0.479988;
      fall_capacitance : 0.480063;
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
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.4655, 14.4001, 16.3537, 20.2479, 24.1397, 31.915, 39.6354, 69.8379, 99.6302, 129.608, 252.754", \
            "14.3161, 16.291, 18.2903, 22.2294, 26.1183, 33.849, 41.5553, 72.1046, 102.386, 132.669, 254.981", \
            "18.3635, 20.3566, 22.3885, 26.3246, 30.1513, 37.7597, 45.4243, 76.1714, 106.657, 137, 258.248", \
            "26.4255, 28.5353, 30.6258, 34.5153, 38.2316, 45.7207, 53.3778, 84.1464, 114.581, 144.869, 265.595", \
            "34.1355, 36.4873, 38.718, 42.7286, 46.4795, 53.9954, 61.6631, 92.2301, 122.505, 152.778, 273.565", \
            "41.3174, 44.008, 46.474, 50.7917, 54.7303, 62.4571, 70.2004, 100.519, 130.629, 160.92, 281.878", \
            "54.1299, 57.6402, 60.7474, 66.0332, 70.669, 79.253, 87.3362, 117.382, 147.28, 177.662, 298.954", \
            "65.3615, 69.7201, 73.5225, 79.952, 85.4846, 95.2283, 103.859, 134.174, 164.076, 194.601, 316.158", \
            "84.9391, 90.8763, 95.9881, 104.694, 112.11, 124.444, 134.537, 166.768, 197.283, 228.242, 350.396", \
            "102.166, 109.572, 115.909, 126.741, 135.921, 150.81, 162.549, 197.756, 229.444, 261.019, 384.074"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.7432, 12.4437, 14.1914, 17.687, 21.1777, 28.1499, 35.0808, 62.3247, 89.3344, 116.51, 227.571", \
            "12.5518, 14.2243, 15.9682, 19.4678, 22.9622, 29.9418, 36.9007, 64.4714, 91.835, 119.185, 229.36", \
            "15.919, 17.5638, 19.3177, 22.8299, 26.3152, 33.2648, 40.2162, 67.9022, 95.3835, 122.772, 232.351", \
            "22.1178, 23.89, 25.7815, 29.4357, 32.9472, 39.8531, 46.7408, 74.2584, 101.698, 129.088, 238.591", \
            "27.8571, 29.8226, 31.9016, 35.8329, 39.5018, 46.5204, 53.4028, 80.7363, 108.052, 135.372, 244.649", \
            "33.0879, 35.274, 37.5617, 41.8422, 45.7551, 53.0341, 60.0124, 87.3267, 114.574, 141.847, 250.886", \
            "42.2061, 44.9305, 47.6989, 52.7891, 57.3111, 65.3561, 72.743, 100.52, 127.847, 155.162, 263.951", \
            "50.0571, 53.4275, 56.7351, 62.693, 67.8725, 76.8157, 84.7757, 113.503, 141.118, 168.589, 277.335", \
            "63.4748, 68.2493, 72.6779, 80.3997, 86.9155, 97.7794, 107.086, 138.441, 167.006, 194.954, 303.993", \
            "74.7395, 80.9271, 86.4746, 95.9515, 103.812, 116.66, 127.384, 161.72, 191.525, 220.098, 329.908"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.3729, 19.2487, 23.1871, 31.0591, 38.8773, 54.4067, 69.8621, 131.138, 192.075, 253.393, 503.199", \
            "15.1792, 19.115, 23.0856, 30.9562, 38.7389, 54.1871, 69.6031, 131.296, 192.981, 254.823, 503.67", \
            "15.6533, 19.4896, 23.372, 31.0704, 38.6994, 53.9404, 69.2847, 131.301, 193.292, 255.026, 500.496", \
            "18.0013, 21.469, 25.0186, 32.1114, 39.2607, 53.9388, 69.0484, 130.929, 192.833, 254.26, 497.825", \
            "21.4328, 24.6365, 27.9087, 34.4473, 41.1166, 55.1303, 69.8446, 130.855, 192.319, 253.674, 498.667", \
            "25.2657, 28.3403, 31.4346, 37.568, 43.8566, 57.2943, 71.609, 131.403, 192.062, 253.208, 499.959", \
            "33.0982, 36.2154, 39.1924, 44.9086, 50.7322, 63.3242, 76.8756, 133.826, 192.421, 252.601, 500.511", \
            "40.6938, 44.117, 47.1903, 52.8476, 58.4739, 70.506, 83.3882, 137.582, 194.131, 253.041, 499.562", \
            "54.9176, 59.3541, 62.9757, 69.1334, 74.8403, 86.3695, 98.3378, 148.53, 202.097, 258.839, 500.597", \
            "67.9176, 73.5959, 78.0113, 85.1002, 91.2355, 102.82, 114.369, 162.478, 214.518, 269.957, 507.618"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.9639, 15.2556, 18.6007, 25.3078, 31.9706, 45.1893, 58.3336, 110.432, 162.273, 214.407, 425.988", \
            "11.9396, 15.2472, 18.5813, 25.2297, 31.8323, 44.9606, 58.0681, 110.524, 162.964, 215.488, 426.185", \
            "12.4338, 15.6916, 18.9456, 25.4352, 31.9094, 44.878, 57.9307, 110.519, 163.022, 215.373, 423.986", \
            "14.0735, 17.2734, 20.3673, 26.4831, 32.6486, 45.2656, 58.1622, 110.421, 162.631, 214.699, 422.482", \
            "16.062, 19.3233, 22.3654, 28.2404, 34.1528, 46.3997, 59.0581, 110.613, 162.389, 214.367, 423.069", \
            "18.2566, 21.6261, 24.6793, 30.4398, 36.1961, 48.172, 60.6127, 111.324, 162.525, 214.369, 424.133", \
            "22.9714, 26.5891, 29.7495, 35.5277, 41.2024, 52.9084, 64.9836, 113.88, 163.742, 215.026, 425.511", \
            "27.7967, 31.6743, 35.0027, 40.987, 46.7571, 58.4128, 70.2154, 117.442, 165.997, 216.499, 426.015", \
            "37.1778, 41.6141, 45.3717, 52.0071, 58.184, 70.0513, 81.5571, 126.453, 173.054, 222.071, 427.92", \
            "46.03, 51.06, 55.2931, 62.6603, 69.3126, 81.5522, 92.9941, 136.758, 182.286, 230.265, 432.576"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.487, 13.5644, 15.5678, 19.4774, 23.3326, 30.9687, 38.5636, 68.7817, 98.8466, 128.939, 251.326", \
            "13.3347, 15.3904, 17.3959, 21.3238, 25.2073, 32.9007, 40.5277, 70.7136, 100.7, 130.704, 252.367", \
            "17.3073, 19.3026, 21.2804, 25.1878, 29.0846, 36.8677, 44.6202, 75.1849, 105.301, 135.358, 256.96", \
            "21.3186, 23.3149, 25.2689, 29.1264, 33.0036, 40.8202, 48.658, 79.5255, 109.732, 139.824, 261.581", \
            "25.2367, 27.3443, 29.3456, 33.2154, 37.084, 44.9078, 52.7755, 83.7117, 113.916, 144.018, 265.841", \
            "32.5877, 35.1252, 37.3874, 41.4702, 45.3903, 53.219, 61.0697, 91.8512, 122.005, 152.153, 273.84", \
            "39.2722, 42.3395, 44.9788, 49.4595, 53.5386, 61.4538, 69.2989, 99.9344, 130.1, 160.327, 281.717", \
            "51.0271, 55.1238, 58.6213, 64.2454, 68.9614, 77.4581, 85.5015, 116.24, 146.569, 176.976, 297.93", \
            "61.2876, 66.2877, 70.6393, 77.6285, 83.2566, 92.7696, 101.29, 132.596, 163.168, 193.749, 314.69", \
            "79.1827, 85.814, 91.7487, 101.487, 109.159, 121.26, 131.223, 164.589, 195.846, 226.838, 348.61", \
            "94.8896, 103.079, 110.459, 122.713, 132.362, 147.182, 158.834, 195.002, 227.262, 258.868, 382.316"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.4968, 12.2269, 13.9827, 17.4858, 20.9558, 27.8461, 34.7294, 62.1194, 89.4098, 116.722, 226.831", \
            "12.1971, 13.939, 15.7135, 19.2289, 22.6861, 29.5219, 36.3383, 63.5778, 90.8166, 118.096, 227.933", \
            "15.7007, 17.456, 19.2431, 22.7908, 26.2863, 33.1903, 40.0812, 67.6336, 94.9805, 122.234, 231.638", \
            "19.1052, 20.9421, 22.7675, 26.3501, 29.875, 36.84, 43.8027, 71.5789, 98.9639, 126.198, 235.582", \
            "22.3321, 24.3346, 26.2655, 29.9648, 33.5601, 40.6112, 47.6169, 75.3744, 102.687, 129.901, 239.394", \
            "28.1914, 30.6464, 32.9094, 37.0163, 40.8494, 48.137, 55.2092, 82.7319, 109.858, 137.061, 246.649", \
            "33.3516, 36.2877, 38.9471, 43.5866, 47.7371, 55.3468, 62.5357, 89.9852, 117.032, 144.258, 253.695", \
            "42.1375, 45.9473, 49.4333, 55.3299, 60.2916, 68.8178, 76.4678, 104.459, 131.652, 158.987, 267.973", \
            "49.5647, 54.1474, 58.4368, 65.6806, 71.5856, 81.2888, 89.6362, 118.799, 146.398, 173.917, 282.681", \
            "61.9751, 68.0186, 73.7876, 83.5971, 91.4269, 103.764, 113.845, 146.321, 175.2, 203.337, 312.504", \
            "72.2055, 79.6564, 86.7485, 98.8376, 108.471, 123.455, 135.399, 171.775, 202.348, 231.417, 342.1"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.5047, 17.3942, 21.2996, 29.0946, 36.8543, 52.2819, 67.6458, 128.934, 190.278, 251.858, 500.56", \
            "13.4535, 17.3375, 21.2552, 29.0656, 36.8412, 52.3119, 67.6994, 128.847, 189.864, 251.087, 498.805", \
            "13.8497, 17.4789, 21.263, 28.9503, 36.6894, 52.1896, 67.6566, 129.141, 190.385, 251.725, 499.069", \
            "14.7764, 18.0697, 21.6412, 29.0712, 36.6454, 51.921, 67.2638, 128.838, 190.506, 252.262, 500.217", \
            "16.1966, 19.2295, 22.6175, 29.7617, 37.0879, 51.9566, 67.0196, 128.26, 190.118, 252.168, 500.79", \
            "19.8879, 22.6012, 25.7144, 32.3149, 39.0939, 53.0277, 67.426, 127.4, 189.014, 251.171, 500.329", \
            "24.0296, 26.6191, 29.5797, 35.7858, 42.1185, 55.2667, 69.0806, 127.594, 188.545, 250.382, 498.887", \
            "32.4148, 35.1318, 38.0867, 44.0125, 49.9055, 62.1214, 75.052, 130.78, 190.002, 250.65, 496.184", \
            "40.396, 43.5008, 46.6741, 52.7444, 58.5763, 70.3923, 82.7441, 136.17, 193.593, 252.832, 495.078", \
            "54.7611, 58.8909, 62.7376, 69.5621, 75.6962, 87.4326, 99.2498, 149.62, 204.093, 260.852, 497.309", \
            "67.2049, 72.3948, 76.9844, 84.7436, 91.3888, 103.496, 115.244, 164.086, 216.72, 271.838, 503.978"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.9675, 15.2667, 18.549, 25.1485, 31.7568, 44.9172, 58.0299, 110.248, 162.503, 214.922, 425.624", \
            "12.0108, 15.2817, 18.5445, 25.0975, 31.654, 44.7298, 57.772, 109.828, 161.944, 214.218, 424.674", \
            "12.7576, 15.7815, 18.8548, 25.1971, 31.677, 44.746, 57.8466, 110.233, 162.526, 214.792, 424.339", \
            "14.0727, 16.8555, 19.6775, 25.6469, 31.9185, 44.8077, 57.8586, 110.332, 162.786, 215.189, 424.722", \
            "15.6898, 18.3644, 21.0268, 26.672, 32.6914, 45.2661, 58.1382, 110.272, 162.653, 215.124, 425.042", \
            "19.2347, 21.9319, 24.4978, 29.7378, 35.3, 47.141, 59.5028, 110.324, 162.099, 214.425, 424.935", \
            "22.8287, 25.6639, 28.2915, 33.3942, 38.6579, 49.8886, 61.7529, 111.091, 162.029, 213.949, 424.141", \
            "29.7598, 32.8974, 35.8039, 41.1226, 46.2745, 56.917, 68.0533, 114.774, 163.973, 214.737, 422.486", \
            "36.317, 39.7151, 42.9299, 48.7546, 54.1632, 64.7878, 75.5406, 120.318, 167.949, 217.46, 422.065", \
            "48.4525, 52.3829, 56.1929, 63.1575, 69.366, 80.6126, 91.2244, 133.755, 179.045, 226.455, 425.171", \
            "59.426, 63.982, 68.3883, 76.4184, 83.4219, 95.5031, 106.336, 147.995, 191.914, 237.969, 432.393"\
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
      capacitance : 0.457193;
      rise_capacitance : 0.457193;
      fall_capacitance : 0.447464;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49063;
      rise_capacitance : 0.49063;
      fall_capacitance : 0.490242;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531719;
      rise_capacitance : 0.531719;
      fall_capacitance : 0.530731;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498055;
      rise_capacitance : 0.498055;
      fall_capacitance : 0.487636;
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
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9399, 22.6639, 25.3856, 36.2578, 57.9825, 100.949, 186.424, 358.831", \
            "21.8836, 24.6461, 27.3794, 38.2054, 59.901, 103.024, 188.809, 361.154", \
            "25.6203, 28.3603, 31.0893, 41.9402, 63.6106, 106.724, 192.579, 364.597", \
            "32.75, 35.4299, 38.1222, 48.9888, 70.601, 113.777, 200.105, 372.269", \
            "46.0392, 49.0236, 51.8565, 62.8771, 84.4484, 127.584, 213.937, 385.881", \
            "58.0089, 61.5706, 64.7505, 76.4577, 98.5259, 141.77, 227.973, 399.762", \
            "68.8655, 73.0742, 76.6823, 89.4042, 112.331, 155.923, 242.217, 414.121", \
            "88.0081, 93.5343, 98.0887, 113.246, 138.34, 183.166, 270.379, 443.315", \
            "104.712, 111.51, 117.034, 134.733, 162.158, 208.67, 297.458, 472.139"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2553, 15.0017, 16.7228, 23.6597, 37.6817, 65.331, 119.824, 229.183", \
            "14.9973, 16.7994, 18.5444, 25.4457, 39.3517, 66.9375, 121.428, 231.327", \
            "18.2523, 20.0756, 21.8504, 28.7886, 42.6455, 70.2353, 124.813, 234.965", \
            "24.7072, 26.579, 28.4169, 35.4004, 49.0723, 76.6895, 131.724, 241.89", \
            "36.4172, 38.6305, 40.692, 48.2047, 62.1184, 89.9129, 145.004, 254.421", \
            "46.3297, 49.0798, 51.5109, 60.0673, 75.0794, 103.525, 158.721, 267.81", \
            "55.0349, 58.4056, 61.28, 71.0935, 87.5234, 116.862, 172.381, 281.507", \
            "70.0296, 74.7185, 78.566, 91.0444, 110.403, 141.791, 198.488, 308.497", \
            "82.7954, 88.7735, 93.6011, 108.672, 130.755, 164.313, 222.648, 334.228"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3304, 30.549, 35.7816, 56.5969, 98.23, 181.265, 346.568, 680.171", \
            "25.3187, 30.5774, 35.8186, 56.6132, 98.3487, 181.811, 347.527, 681.394", \
            "25.3857, 30.6892, 35.9422, 56.6349, 98.0211, 181.336, 347.573, 680.041", \
            "26.228, 31.4132, 36.5934, 57.2337, 98.3575, 181.466, 349.035, 680.863", \
            "30.1422, 34.8026, 39.5569, 59.1992, 99.2326, 180.813, 347.682, 680.893", \
            "35.4711, 39.9189, 44.4149, 63.21, 101.951, 181.485, 346.463, 680.528", \
            "41.0977, 45.6322, 50.0817, 68.4695, 106.365, 184.282, 347.097, 680.302", \
            "52.1343, 57.2911, 62.0161, 80.4886, 117.883, 194.239, 353.814, 683.682", \
            "62.6068, 68.5997, 73.8303, 93.0885, 130.917, 207.243, 365.442, 692.663"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4985, 20.7704, 24.0368, 37.1344, 63.5907, 116.353, 220.91, 430.554", \
            "17.5708, 20.8488, 24.0914, 37.1316, 63.5732, 116.301, 220.794, 432.1", \
            "17.8316, 21.1017, 24.3046, 37.2205, 63.4131, 115.817, 220.398, 431.532", \
            "19.5044, 22.5977, 25.6341, 38.2071, 63.9327, 116.064, 221.782, 431.688", \
            "24.5351, 27.3336, 30.1016, 41.8887, 66.1868, 116.472, 221.54, 431.359", \
            "30.1683, 32.9802, 35.6734, 47.0149, 70.1924, 118.595, 221.894, 431.738", \
            "35.7113, 38.7364, 41.5132, 52.8116, 75.3698, 122.32, 223.55, 432.096", \
            "46.1924, 49.9174, 53.1195, 65.0314, 87.2425, 132.471, 230.258, 434.907", \
            "56.032, 60.5683, 64.3326, 77.2761, 99.7658, 144.343, 240.059, 441.379"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "19.4563, 25.1454, 36.0442, 46.8516, 57.6462, 100.793, 186.746, 272.846, 359.965", \
            "21.2816, 26.9475, 37.7407, 48.53, 59.352, 102.648, 188.517, 274.205, 360.735", \
            "24.8329, 30.431, 41.2375, 52.1224, 63.0395, 106.608, 192.761, 278.49, 364.805", \
            "31.6745, 37.1482, 47.9319, 58.9875, 70.0521, 113.74, 199.882, 285.783, 372.216", \
            "38.3356, 43.9808, 54.9243, 66.0787, 77.1679, 120.637, 206.605, 292.778, 379.506", \
            "44.7516, 50.7433, 61.9882, 73.2336, 84.3108, 127.545, 213.445, 299.866, 386.789", \
            "56.6481, 63.5879, 75.734, 87.2782, 98.3926, 141.447, 227.476, 314.153, 401.092", \
            "67.3018, 75.3489, 88.6783, 100.726, 112.027, 155.308, 241.671, 328.367, 415.06", \
            "76.8839, 86.1059, 100.794, 113.509, 125.128, 168.943, 255.772, 342.434, 428.846", \
            "85.5777, 96.0048, 112.144, 125.632, 137.669, 182.236, 269.636, 356.313, 442.508", \
            "100.897, 113.75, 132.866, 148.049, 161.102, 207.608, 296.409, 383.374, 469.425"\
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "13.3451, 16.9265, 23.9191, 30.8577, 37.7758, 65.298, 119.769, 174.47, 229.953", \
            "15.034, 18.5869, 25.573, 32.5088, 39.4227, 66.904, 121.263, 175.758, 230.945", \
            "18.6394, 22.2125, 29.1462, 36.0678, 42.9852, 70.5415, 125.205, 179.796, 234.735", \
            "25.7388, 29.5253, 36.4457, 43.3792, 50.311, 77.8165, 132.695, 187.545, 242.411", \
            "32.3156, 36.5321, 43.796, 50.9014, 57.8864, 85.1842, 139.936, 195.038, 250.015", \
            "38.3428, 43.0944, 50.9366, 58.3292, 65.4197, 92.5957, 147.222, 202.444, 257.427", \
            "48.9434, 54.9536, 64.3034, 72.4903, 79.9661, 107.446, 162.223, 217.565, 272.383", \
            "58.0005, 65.3685, 76.4128, 85.5939, 93.6631, 122.134, 177.523, 232.946, 287.544", \
            "65.9122, 74.636, 87.4117, 97.6946, 106.492, 136.404, 192.65, 248.13, 302.524", \
            "72.9555, 82.993, 97.4779, 108.903, 118.499, 150.092, 207.323, 262.884, 317.126", \
            "85.1618, 97.6422, 115.396, 129.082, 140.334, 175.563, 234.991, 290.918, 345.085"\
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "23.4804, 34.22, 55.1824, 75.9478, 96.721, 180.008, 346.306, 512.884, 680.979", \
            "23.4535, 33.9632, 54.6369, 75.2531, 95.9245, 178.878, 344.467, 510.465, 678.123", \
            "23.558, 33.8864, 54.7885, 75.6536, 96.4866, 179.683, 345.382, 511.466, 679.263", \
            "24.2822, 34.2248, 55.086, 76.0943, 97.07, 180.524, 346.018, 511.842, 679.975", \
            "26.0695, 35.6871, 56.0886, 76.7064, 97.3895, 180.306, 345.686, 511.962, 681.176", \
            "28.485, 37.8077, 57.6545, 77.7425, 97.9917, 180.007, 345.137, 511.96, 682.238", \
            "34.1369, 43.005, 61.9639, 81.1933, 100.666, 180.639, 344.274, 511.218, 682.51", \
            "40.0892, 48.7565, 67.3244, 86.1137, 105.086, 183.196, 344.47, 510.425, 681.479", \
            "45.9474, 54.6609, 73.2572, 91.9224, 110.623, 187.233, 346.05, 510.605, 680.813", \
            "51.5728, 60.5333, 79.4383, 98.1782, 116.765, 192.272, 348.932, 512.055, 681.201", \
            "62.0123, 71.8859, 91.8455, 111.043, 129.696, 204.003, 357.59, 518.296, 685.341"\
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "17.5412, 24.2779, 37.5508, 50.733, 63.8563, 116.265, 221.025, 326.039, 431.924", \
            "17.693, 24.1753, 37.1671, 50.2518, 63.345, 115.718, 220.105, 324.606, 430.07", \
            "18.1446, 24.302, 37.1367, 50.2555, 63.4297, 116.113, 220.777, 325.322, 430.742", \
            "20.6171, 26.1024, 38.1803, 51.1447, 64.3032, 116.751, 220.984, 325.647, 431.625", \
            "24.2185, 29.3892, 40.8308, 53.367, 66.1577, 117.3, 220.434, 325.501, 432.503", \
            "28.1488, 33.2416, 44.2858, 56.3356, 68.6333, 118.188, 220.012, 325.203, 432.854", \
            "35.9311, 41.2068, 52.02, 63.33, 74.7431, 121.412, 220.474, 324.891, 432.474", \
            "43.1778, 48.8369, 59.9381, 70.9331, 81.7747, 126.285, 222.748, 325.605, 432.015", \
            "49.8641, 56.0078, 67.7033, 78.7008, 89.2356, 132.234, 226.466, 327.547, 432.371", \
            "56.0623, 62.7676, 75.2201, 86.4142, 96.8281, 138.819, 231.235, 330.62, 433.813", \
            "67.3017, 75.3069, 89.4358, 101.298, 111.811, 152.846, 242.744, 339.372, 439.717"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "19.1273, 24.6016, 30.295, 35.91, 46.856, 57.5903, 78.9048, 100.271, 143.267, 186.47, 360.184", \
            "20.8246, 26.3789, 32.0423, 37.6169, 48.4972, 59.1844, 80.4781, 101.89, 144.926, 187.971, 359.931", \
            "24.2239, 29.5973, 35.2358, 40.8382, 51.8284, 62.6434, 84.1833, 105.795, 149.061, 192.184, 363.899", \
            "31.3519, 36.5254, 42.1532, 47.7647, 58.7983, 69.6934, 91.3981, 113.095, 156.415, 199.586, 371.624", \
            "38.4317, 43.8471, 49.5758, 55.1954, 66.1798, 77.0604, 98.7982, 120.497, 163.703, 206.732, 378.462", \
            "45.0518, 50.9658, 56.8896, 62.577, 73.6051, 84.5357, 106.371, 128.095, 171.203, 214.093, 385.41", \
            "56.9362, 64.235, 70.7775, 76.8093, 88.2643, 99.5006, 121.699, 143.533, 186.564, 229.316, 400.158", \
            "67.4848, 76.3452, 83.7153, 90.3085, 102.524, 114.248, 136.949, 158.945, 201.999, 244.733, 415.544", \
            "85.9342, 97.8826, 107.181, 115.215, 129.426, 142.394, 166.354, 188.811, 232.127, 274.996, 446.309", \
            "101.873, 116.745, 128.055, 137.649, 154.048, 168.388, 193.794, 216.897, 260.793, 304.01, 476.308"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.6741, 15.1892, 18.7401, 22.253, 29.2092, 36.1145, 49.8583, 63.5633, 90.9079, 118.228, 228.551", \
            "13.4905, 17.0004, 20.5343, 24.0336, 30.947, 37.8075, 51.527, 65.2798, 92.7082, 119.988, 229.608", \
            "16.9655, 20.3977, 23.9115, 27.4207, 34.3931, 41.3223, 55.1636, 68.9989, 96.4958, 123.814, 233.53", \
            "23.6368, 27.4074, 31.0795, 34.624, 41.5683, 48.451, 62.2398, 76.0647, 103.636, 131.118, 241.161", \
            "29.7213, 34.2253, 38.3323, 42.0801, 49.1132, 55.9281, 69.5349, 83.2677, 110.83, 138.339, 247.914", \
            "35.0796, 40.4451, 45.1316, 49.2279, 56.5819, 63.4931, 77.0984, 90.7952, 118.328, 145.803, 254.729", \
            "44.2082, 51.3551, 57.2871, 62.2493, 70.6716, 78.1921, 92.3941, 106.312, 133.951, 161.401, 269.356", \
            "52.0951, 60.8831, 67.9666, 73.8126, 83.5297, 91.9569, 107.246, 121.674, 149.656, 177.179, 284.728", \
            "65.7428, 77.2579, 86.3129, 93.8111, 106.214, 116.703, 134.67, 150.488, 179.568, 207.436, 315.11", \
            "77.2581, 91.0946, 101.882, 110.898, 125.864, 138.376, 159.076, 176.444, 206.955, 235.41, 343.963"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "23.4958, 33.7847, 44.4156, 54.9975, 75.9068, 96.6277, 137.939, 179.316, 262.462, 346.075, 682.108", \
            "23.5586, 33.8892, 44.4411, 54.9301, 75.7013, 96.3448, 137.631, 179.062, 262.224, 345.511, 678.012", \
            "23.7132, 33.9123, 44.4245, 54.9033, 75.6796, 96.3565, 137.781, 179.396, 262.849, 346.168, 676.881", \
            "25.036, 34.5531, 44.7112, 54.9911, 75.6024, 96.299, 137.952, 179.778, 263.445, 346.794, 677.675", \
            "27.6268, 36.6208, 46.2814, 56.1515, 76.206, 96.6455, 138.238, 180.127, 263.717, 346.858, 678.371", \
            "31.0264, 39.7878, 48.9784, 58.3791, 77.7003, 97.6706, 138.759, 180.345, 263.438, 346.223, 678.451", \
            "38.7844, 47.6287, 56.2045, 64.8712, 82.8732, 101.76, 141.097, 181.291, 262.439, 344.197, 677.555", \
            "46.6247, 55.9108, 64.2817, 72.574, 89.7185, 107.716, 145.306, 183.937, 262.804, 343.318, 676.748", \
            "61.1126, 71.6601, 80.2514, 88.3931, 104.763, 121.715, 156.956, 193.28, 268.448, 346.567, 676.83", \
            "73.9058, 85.7899, 94.9122, 103.251, 119.529, 136.079, 170.166, 205.235, 278.178, 354.533, 679.96"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.7135, 22.2189, 28.9096, 35.5965, 48.8495, 61.9707, 88.0532, 114.129, 166.481, 219.084, 430.641", \
            "15.9207, 22.3212, 28.9065, 35.5307, 48.7058, 61.7788, 87.8588, 114.004, 166.412, 218.809, 428.463", \
            "16.4514, 22.4001, 28.8252, 35.3872, 48.5185, 61.5933, 87.7584, 114.027, 166.6, 218.985, 427.745", \
            "19.1882, 24.3816, 30.3643, 36.5976, 49.2559, 62.039, 87.8978, 113.99, 166.382, 218.768, 428.412", \
            "22.8023, 27.7072, 33.315, 39.1682, 51.1828, 63.5159, 88.8105, 114.51, 166.31, 218.352, 428.417", \
            "26.5431, 31.4717, 36.82, 42.3499, 53.7939, 65.704, 90.3886, 115.601, 166.628, 218.182, 428.106", \
            "33.896, 39.3107, 44.4614, 49.6154, 60.3046, 71.5583, 95.0847, 119.259, 168.646, 219.127, 427.677", \
            "40.9844, 47.0657, 52.3144, 57.3906, 67.7498, 78.5793, 101.164, 124.409, 172.265, 221.651, 427.944", \
            "54.3716, 61.8061, 67.6297, 72.9775, 83.3306, 93.7584, 115.097, 136.955, 182.341, 229.745, 430.568", \
            "66.7241, 75.4669, 82.0192, 87.8257, 98.5291, 108.871, 129.526, 150.513, 194.237, 240.159, 435.985"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0811, 25.4972, 36.395, 47.3273, 58.1578, 101.245, 187.576, 359.934", \
            "21.7352, 27.1771, 38.1496, 49.1501, 60.0771, 103.349, 189.652, 362.684", \
            "25.297, 30.6895, 41.6574, 52.6942, 63.6649, 106.828, 192.456, 365.513", \
            "32.5945, 37.8469, 48.8378, 59.9432, 70.9781, 114.282, 199.731, 372.448", \
            "39.9193, 45.3323, 56.4153, 67.566, 78.6243, 121.985, 207.655, 380.345", \
            "46.9333, 52.7554, 64.0497, 75.2847, 86.3674, 129.663, 215.476, 388.06", \
            "59.6103, 66.6604, 78.908, 90.588, 101.857, 145.085, 230.934, 402.828", \
            "70.7434, 79.1046, 92.811, 105.347, 117.043, 160.541, 246.394, 417.501", \
            "90.0643, 100.685, 117.874, 132.801, 145.789, 190.706, 277.104, 447.722", \
            "106.99, 119.6, 140.273, 157.66, 172.108, 219.238, 307.01, 478.633"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.8398, 15.2859, 22.2459, 29.1812, 36.1021, 63.82, 119.014, 228.691", \
            "13.5169, 17.0634, 24.0243, 30.9944, 37.9603, 65.716, 120.839, 230.852", \
            "16.7414, 20.3271, 27.2875, 34.2758, 41.2675, 68.9822, 123.746, 233.638", \
            "22.9382, 26.6484, 33.7138, 40.7326, 47.7349, 75.4755, 130.231, 239.918", \
            "28.5395, 32.6601, 40.1237, 47.2852, 54.3338, 82.0943, 136.984, 246.645", \
            "33.6408, 38.2983, 46.3232, 53.7316, 60.8853, 88.6969, 143.62, 253.188", \
            "42.6808, 48.5128, 57.8875, 66.0528, 73.6259, 101.894, 156.78, 265.923", \
            "50.6494, 57.6142, 68.4504, 77.6064, 85.8101, 115.028, 170.037, 278.715", \
            "64.6985, 73.6678, 87.3945, 98.762, 108.483, 140.457, 196.409, 304.61", \
            "77.0342, 87.8466, 104.286, 117.769, 129.023, 164.136, 221.662, 330.143"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.4562, 35.8374, 56.7722, 77.7623, 98.6739, 182.137, 349.599, 683.749", \
            "25.4037, 35.7711, 56.7206, 77.7006, 98.6446, 182.285, 349.906, 685.404", \
            "25.3731, 35.7215, 56.6102, 77.6185, 98.639, 182.353, 348.821, 682.974", \
            "26.7652, 36.746, 56.9024, 77.5069, 98.3279, 181.843, 347.379, 680.51", \
            "29.8024, 39.2691, 58.29, 78.15, 98.4868, 181.338, 347.248, 681.851", \
            "33.3584, 42.4464, 60.4934, 79.6531, 99.4889, 181.434, 347.636, 683.903", \
            "40.7633, 49.6935, 66.6285, 84.7201, 103.656, 183.335, 348.605, 686.081", \
            "48.1412, 57.4118, 73.9607, 91.3375, 109.528, 186.738, 349.672, 686.051", \
            "62.1882, 72.7362, 89.5074, 106.088, 123.197, 196.065, 353.718, 685.869", \
            "75.0027, 87.0675, 104.625, 120.912, 137.392, 207.399, 361.144, 689.18"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.7721, 22.2266, 35.4987, 48.7461, 61.8882, 114.389, 219.953, 430.215", \
            "15.8795, 22.3002, 35.486, 48.7357, 61.9356, 114.57, 220.068, 431.081", \
            "16.2109, 22.4576, 35.4604, 48.6778, 61.8885, 114.478, 219.389, 429.876", \
            "17.9329, 23.8405, 36.4004, 49.3848, 62.4307, 114.604, 218.817, 428.452", \
            "20.3786, 26.0982, 38.1276, 50.7558, 63.5371, 115.075, 218.998, 428.852", \
            "23.102, 28.7083, 40.2743, 52.5675, 65.0763, 115.838, 219.441, 429.782", \
            "28.8087, 34.4335, 45.4767, 57.2732, 69.2985, 118.41, 220.771, 431.131", \
            "34.4961, 40.3752, 51.3148, 62.8411, 74.5113, 122.149, 222.742, 431.74", \
            "45.1869, 51.9634, 63.3852, 74.7993, 86.0688, 131.525, 228.572, 433.334", \
            "54.841, 62.75, 75.0672, 86.6364, 97.7507, 141.887, 236.252, 436.849"\
          );
        }
      }
    }
  }
}
