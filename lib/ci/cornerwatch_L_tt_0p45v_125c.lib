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
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.6936, 31.2497, 41.3706, 60.7995, 99.0365, 175.288, 327.316", \
            "27.1662, 32.809, 42.9221, 62.2691, 100.555, 177.135, 329.555", \
            "30.3342, 35.9459, 46.0568, 65.4065, 103.707, 180.358, 333.048", \
            "36.6651, 42.2648, 52.3874, 71.7866, 110.102, 186.661, 339.391", \
            "47.5293, 53.3316, 63.6174, 82.9568, 121.144, 197.604, 350.11", \
            "56.1516, 62.1697, 72.6223, 91.9274, 130.042, 206.546, 358.84", \
            "63.3245, 69.5294, 80.1428, 99.4626, 137.566, 214.143, 366.264", \
            "75.1319, 81.6505, 92.5798, 112.016, 150.184, 226.897, 378.749", \
            "84.9464, 91.7306, 102.95, 122.557, 160.854, 237.692, 389.364"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.6345, 34.5884, 42.9547, 58.1429, 87.3479, 145.186, 260.616", \
            "30.99, 36.0135, 44.3589, 59.466, 88.6506, 146.568, 262.399", \
            "33.899, 38.8681, 47.263, 62.3919, 91.5658, 149.324, 265.26", \
            "39.9645, 44.8826, 53.3265, 68.5376, 97.6964, 155.339, 271.287", \
            "50.7505, 56.0553, 64.7052, 79.8235, 108.849, 166.494, 282.1", \
            "59.1973, 64.8542, 73.7059, 88.8089, 117.846, 175.616, 290.834", \
            "66.0119, 71.8729, 80.9166, 96.1307, 125.3, 183.254, 298.196", \
            "76.8853, 82.9203, 92.3364, 107.958, 137.546, 195.913, 310.577", \
            "85.7987, 91.9195, 101.672, 117.765, 147.832, 206.622, 321.24"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.2185, 28.319, 49.2659, 91.7479, 177.136, 348.623, 690.9", \
            "18.2803, 28.3721, 49.2681, 91.7142, 177.268, 349.248, 691.764", \
            "18.2707, 28.398, 49.3096, 91.6188, 177.174, 349.515, 692.127", \
            "18.518, 28.5769, 49.3845, 91.6569, 177.198, 349.658, 692.302", \
            "19.975, 29.7381, 50.0677, 92.0872, 177.36, 349.529, 692.282", \
            "21.9766, 31.406, 51.2078, 92.7719, 177.59, 349.353, 692.228", \
            "24.0812, 33.2032, 52.5149, 93.597, 177.937, 349.29, 692.234", \
            "28.0981, 36.7187, 55.221, 95.4561, 178.956, 349.576, 692.488", \
            "31.713, 39.9534, 57.8489, 97.4277, 180.282, 350.321, 693.069"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.6075, 23.8045, 38.2922, 67.3428, 126.069, 244.87, 483.095", \
            "16.6647, 23.8484, 38.2618, 67.2883, 126.151, 245.21, 483.78", \
            "16.6883, 23.858, 38.3136, 67.2782, 126.075, 245.101, 483.544", \
            "16.9522, 24.0266, 38.3394, 67.2765, 125.997, 245.2, 483.783", \
            "18.317, 25.3126, 39.1709, 67.755, 126.094, 245.184, 483.779", \
            "20.3944, 27.2493, 40.6732, 68.7587, 126.547, 245.189, 483.518", \
            "22.6672, 29.322, 42.3607, 70.0013, 127.264, 245.419, 483.494", \
            "27.0148, 33.2677, 45.7361, 72.7246, 129.166, 246.486, 484.131", \
            "30.8598, 36.7994, 48.9054, 75.4746, 131.389, 248.112, 485.392"\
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
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.0253, 12.4253, 14.8438, 19.6654, 24.4662, 34.0496, 43.6192, 62.7342, 81.8455, 120.001, 158, 309.916", \
            "11.3809, 13.7943, 16.2395, 21.1225, 25.9686, 35.5848, 45.1512, 64.2444, 83.3343, 121.483, 159.555, 311.946", \
            "14.2804, 16.7701, 19.2287, 24.0876, 28.9104, 38.5402, 48.1741, 67.4447, 86.6877, 125.029, 163.226, 315.737", \
            "19.4004, 22.3887, 25.0983, 30.1584, 35.0237, 44.6055, 54.1709, 73.3862, 92.6543, 131.098, 169.402, 322.268", \
            "23.1765, 26.9259, 30.1894, 35.9251, 41.1201, 50.9, 60.446, 79.5261, 98.6837, 136.974, 175.226, 328.278", \
            "26.0622, 30.593, 34.4931, 41.1006, 46.7998, 57.0372, 66.7304, 85.8411, 104.94, 143.092, 181.258, 334.068", \
            "28.4052, 33.6493, 38.1649, 45.6852, 51.9769, 62.8642, 72.8615, 92.1949, 111.331, 149.431, 187.513, 339.812", \
            "30.3955, 36.2676, 41.3465, 49.7565, 56.6781, 68.3415, 78.7634, 98.4848, 117.753, 155.888, 193.901, 345.619", \
            "33.714, 40.6159, 46.656, 56.6933, 64.878, 78.2773, 89.7723, 110.621, 130.374, 168.8, 206.774, 357.553", \
            "36.497, 44.2053, 51.0241, 62.4678, 71.8375, 87.0216, 99.7295, 121.985, 142.427, 181.395, 219.494, 369.862", \
            "38.9633, 47.3301, 54.7958, 67.4538, 77.8996, 94.8031, 108.752, 132.54, 153.798, 193.51, 231.901, 382.379", \
            "43.3401, 52.7608, 61.2668, 75.93, 88.2237, 108.239, 124.562, 151.475, 174.556, 216.184, 255.551, 407.434"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.21652, 10.0063, 11.8198, 15.4353, 19.0374, 26.271, 33.5398, 48.0676, 62.5389, 91.3436, 120.057, 235.209", \
            "9.74073, 11.5744, 13.409, 17.0601, 20.6919, 27.9403, 35.1873, 49.6587, 64.0853, 92.8677, 121.658, 237.515", \
            "12.8511, 14.8131, 16.6531, 20.2505, 23.8633, 31.146, 38.4389, 52.9762, 67.4541, 96.3315, 125.208, 241.019", \
            "17.9583, 20.5172, 22.7321, 26.7357, 30.5197, 37.8537, 45.0671, 59.4339, 73.831, 102.708, 131.634, 247.423", \
            "21.8041, 25.1012, 27.9161, 32.7131, 36.9131, 44.5488, 51.8051, 66.1203, 80.4717, 109.315, 138.259, 254.156", \
            "24.9233, 28.9056, 32.3144, 37.9713, 42.6985, 50.8745, 58.3728, 72.8859, 87.3055, 116.155, 145.056, 260.652", \
            "27.586, 32.171, 36.1149, 42.6034, 47.9064, 56.7899, 64.6858, 79.5906, 94.1662, 123.067, 151.896, 266.962", \
            "29.9275, 35.0428, 39.4639, 46.7344, 52.6307, 62.3256, 70.7247, 86.1571, 100.954, 129.955, 158.716, 273.243", \
            "33.9545, 39.9648, 45.204, 53.8903, 60.9574, 72.4079, 81.9843, 98.7291, 114.121, 143.488, 172.222, 286.032", \
            "37.3899, 44.145, 50.0754, 60.0099, 68.1762, 81.3912, 92.2289, 110.478, 126.622, 156.591, 185.492, 299.228", \
            "40.423, 47.8258, 54.3627, 65.4147, 74.5929, 89.4933, 101.589, 121.424, 138.431, 169.212, 198.473, 312.714", \
            "45.6744, 54.188, 61.7692, 74.7695, 85.7355, 103.691, 118.16, 141.18, 160.093, 192.974, 223.404, 339.886"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "14.8563, 20.1538, 25.4999, 36.202, 46.8945, 68.2987, 89.7267, 132.566, 175.365, 260.81, 346.071, 686.94", \
            "14.9541, 20.0766, 25.3601, 36.0575, 46.7915, 68.2542, 89.69, 132.493, 175.241, 260.66, 346.039, 687.408", \
            "16.735, 21.3946, 26.3506, 36.6429, 47.145, 68.3585, 89.6949, 132.559, 175.526, 261.432, 347.163, 687.96", \
            "22.2281, 26.2228, 30.5215, 39.7866, 49.5506, 69.7553, 90.4465, 132.684, 175.519, 261.583, 347.464, 688.449", \
            "27.8302, 31.7445, 35.759, 44.3499, 53.5005, 72.7067, 92.6073, 133.686, 175.764, 260.978, 346.543, 688.559", \
            "33.108, 37.3606, 41.4164, 49.7334, 58.4915, 76.9064, 96.0678, 135.852, 176.896, 260.773, 345.747, 688.199", \
            "38.0435, 42.8564, 47.1666, 55.5235, 64.0821, 81.9137, 100.438, 138.995, 178.977, 261.377, 345.565, 687.466", \
            "42.6464, 48.1214, 52.8176, 61.4409, 69.95, 87.3753, 105.375, 142.853, 181.861, 262.809, 346.091, 686.599", \
            "50.9466, 57.8166, 63.4692, 73.0323, 81.756, 98.789, 116.045, 151.857, 189.282, 267.65, 349.055, 685.396", \
            "58.2791, 66.4629, 73.1156, 83.8567, 93.0483, 110.098, 126.946, 161.656, 197.944, 274.276, 353.995, 685.655", \
            "64.9094, 74.263, 81.8522, 93.8039, 103.581, 120.912, 137.595, 171.629, 207.134, 281.936, 360.267, 687.496", \
            "76.7566, 88.0486, 97.2307, 111.392, 122.409, 140.712, 157.528, 191.056, 225.729, 298.633, 375.017, 694.887"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.3402, 13.9578, 17.6264, 25.0149, 32.438, 47.3319, 62.2313, 91.9823, 121.686, 180.936, 240.063, 476.67", \
            "10.4719, 13.9772, 17.6061, 24.9762, 32.4008, 47.2842, 62.1666, 91.9052, 121.592, 180.841, 240.09, 477.562", \
            "12.1162, 15.2684, 18.6247, 25.5946, 32.7577, 47.3336, 62.074, 91.8154, 121.681, 181.339, 240.833, 477.108", \
            "17.2166, 19.8538, 22.7148, 28.864, 35.3647, 48.9196, 62.9181, 91.7723, 121.298, 180.983, 240.644, 476.584", \
            "22.2375, 24.9506, 27.7239, 33.4832, 39.5043, 52.1418, 65.3657, 93.0915, 121.917, 180.933, 240.435, 477.28", \
            "26.7625, 29.9247, 32.9134, 38.6494, 44.4014, 56.3554, 68.9264, 95.5862, 123.617, 181.621, 240.662, 477.782", \
            "30.9859, 34.7074, 38.0409, 43.9819, 49.6343, 61.1268, 73.1808, 98.897, 126.128, 182.955, 241.306, 477.849", \
            "35.0259, 39.3002, 43.0148, 49.2918, 54.9706, 66.1895, 77.8537, 102.765, 129.24, 184.836, 242.359, 477.639", \
            "42.6702, 47.936, 52.3973, 59.5285, 65.5091, 76.6093, 87.8122, 111.51, 136.674, 189.925, 245.685, 477.353", \
            "49.8241, 55.9269, 61.0583, 69.1105, 75.5776, 86.9443, 98.0013, 120.924, 145.068, 196.332, 250.487, 478.201", \
            "56.5811, 63.4045, 69.1276, 78.0729, 85.0988, 96.95, 108.066, 130.538, 153.926, 203.624, 256.448, 480.471", \
            "69.1905, 77.2399, 83.9735, 94.5238, 102.675, 115.759, 127.315, 149.513, 172.007, 219.65, 270.594, 488.566"\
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
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.3888, 15.0168, 18.6268, 22.2052, 29.3515, 36.511, 50.8592, 65.2185, 122.48, 236.656", \
            "12.7068, 16.4508, 20.1369, 23.7551, 30.9499, 38.1507, 52.5873, 67.0418, 124.632, 239.087", \
            "15.8087, 19.5026, 23.127, 26.6926, 33.8178, 40.9893, 55.4275, 69.9082, 127.57, 241.953", \
            "21.3907, 25.5676, 29.3654, 32.9669, 40.0053, 47.0471, 61.2865, 75.6568, 133.266, 247.895", \
            "25.7642, 30.8903, 35.2421, 39.1597, 46.4583, 53.5342, 67.6436, 81.8457, 139.181, 254.043", \
            "29.323, 35.4061, 40.4312, 44.8095, 52.6251, 59.921, 74.1156, 88.2569, 145.396, 260.18", \
            "34.9821, 42.6456, 48.9737, 54.3683, 63.5442, 71.6268, 86.5602, 100.979, 158.301, 272.521", \
            "39.5383, 48.4182, 55.857, 62.1978, 72.81, 81.8855, 98.0328, 113.125, 171.309, 284.926", \
            "47.1286, 57.8888, 67.1167, 75.064, 88.3308, 99.4742, 118.534, 135.48, 196.484, 309.55", \
            "53.7759, 66.132, 76.838, 86.1361, 101.738, 114.808, 136.761, 155.672, 220.053, 333.64"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.3332, 13.7641, 17.1722, 20.5643, 27.3537, 34.1375, 47.6802, 61.2179, 115.387, 223.858", \
            "11.5671, 15.0614, 18.5114, 21.9321, 28.7607, 35.5769, 49.1918, 62.8119, 117.246, 225.813", \
            "13.92, 17.455, 20.8801, 24.2707, 31.0636, 37.8793, 51.5295, 65.1784, 119.58, 227.967", \
            "17.6105, 21.7032, 25.3951, 28.8987, 35.7264, 42.4996, 56.0489, 69.6177, 123.882, 232.57", \
            "20.3643, 25.1956, 29.3978, 33.228, 40.3783, 47.2562, 60.7898, 74.257, 128.262, 237.175", \
            "22.5649, 28.1195, 32.8753, 37.107, 44.744, 51.8647, 65.5681, 79.0438, 132.926, 241.818", \
            "25.9683, 32.8143, 38.588, 43.6174, 52.3774, 60.2089, 74.6858, 88.5211, 142.757, 251.337", \
            "28.5665, 36.5207, 43.1795, 48.9281, 58.7998, 67.4449, 82.9969, 97.4793, 152.652, 260.917", \
            "32.4957, 42.3021, 50.4786, 57.4815, 69.3669, 79.6046, 97.4929, 113.544, 171.373, 279.612", \
            "35.5156, 46.8619, 56.3183, 64.4022, 78.062, 89.7396, 109.826, 127.431, 188.226, 297.39"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "16.4954, 24.5094, 32.6102, 40.6496, 56.648, 72.6456, 104.713, 136.824, 265.196, 520.961", \
            "16.5846, 24.4909, 32.594, 40.652, 56.7171, 72.807, 105.085, 137.394, 266.201, 521.886", \
            "17.9613, 25.2463, 33.0176, 40.8818, 56.7213, 72.6725, 104.813, 137.109, 266.151, 521.559", \
            "22.999, 29.4463, 36.4605, 43.7052, 58.6037, 73.8626, 105.039, 136.729, 265.096, 521.4", \
            "28.7173, 34.8666, 41.4127, 48.2162, 62.3431, 76.9351, 106.986, 137.783, 264.532, 521.636", \
            "34.2001, 40.4179, 46.7751, 53.3507, 66.9945, 81.0952, 110.204, 140.175, 265.056, 521.842", \
            "43.7825, 50.8251, 57.4302, 64.0332, 77.3791, 90.9281, 118.684, 147.308, 268.368, 521.981", \
            "51.7955, 60.1271, 67.506, 74.5444, 88.1375, 101.482, 128.34, 155.926, 273.483, 522.507", \
            "65.2344, 76.5035, 85.9917, 94.3588, 109.075, 122.465, 148.293, 174.481, 286.73, 526.985", \
            "77.1225, 91.2889, 102.859, 112.566, 128.546, 142.242, 167.694, 193.151, 302.163, 535.926"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.0291, 20.0471, 27.0789, 34.1089, 48.1593, 62.1904, 90.2353, 118.276, 230.574, 455.12", \
            "13.0043, 20.0277, 27.0712, 34.0901, 48.1335, 62.1991, 90.3636, 118.532, 231.162, 455.865", \
            "13.8922, 20.6077, 27.4818, 34.3625, 48.2093, 62.171, 90.2735, 118.444, 230.956, 454.871", \
            "17.374, 23.6241, 30.0018, 36.4504, 49.6397, 63.142, 90.6642, 118.516, 230.769, 454.901", \
            "21.3645, 27.5881, 33.6157, 39.6871, 52.2503, 65.2625, 92.0299, 119.332, 230.818, 455.663", \
            "25.3386, 31.6834, 37.5459, 43.3993, 55.5433, 68.172, 94.2524, 120.983, 231.338, 456.194", \
            "32.9518, 39.6893, 45.6196, 51.4068, 63.2049, 75.3419, 100.318, 125.999, 233.614, 456.513", \
            "40.1714, 47.4318, 53.7145, 59.6947, 71.5067, 83.3747, 107.524, 132.33, 237.203, 456.809", \
            "53.9052, 62.3792, 69.6302, 76.2278, 88.4392, 100.079, 123.137, 146.699, 247.258, 460.265", \
            "67.1481, 76.8734, 85.0763, 92.2837, 104.975, 116.57, 139.032, 161.868, 259.694, 467.813"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.4394, 14.2016, 17.8939, 21.5399, 28.7592, 35.9403, 50.2769, 64.602, 121.832, 236.423", \
            "11.6876, 15.4262, 19.1826, 22.8912, 30.1874, 37.4023, 51.7751, 66.1484, 123.675, 238.552", \
            "14.6059, 18.4034, 22.1623, 25.8526, 33.1184, 40.3268, 54.7099, 69.0894, 126.549, 241.076", \
            "17.3219, 21.4126, 25.2741, 28.9747, 36.1942, 43.3639, 57.714, 72.0845, 129.528, 243.948", \
            "19.6749, 24.2188, 28.3246, 32.1254, 39.3734, 46.5091, 60.7798, 75.0963, 132.502, 246.966", \
            "23.4933, 29.1095, 33.9355, 38.1352, 45.6773, 52.8359, 66.9804, 81.1825, 138.491, 252.987", \
            "26.5258, 33.2012, 38.8099, 43.5218, 51.5722, 58.9098, 73.134, 87.3431, 144.651, 258.927", \
            "31.3252, 39.812, 46.8266, 52.561, 61.8986, 69.9754, 85.0209, 99.6608, 157.339, 270.806", \
            "35.1984, 45.1074, 53.2867, 59.9505, 70.692, 79.8002, 96.2284, 111.648, 170.099, 282.938", \
            "41.4912, 53.5967, 63.686, 72.0016, 85.5297, 96.9181, 116.633, 133.99, 194.871, 307.85", \
            "46.7769, 60.6477, 72.3549, 82.1445, 98.267, 111.824, 134.733, 154.095, 218.178, 332.758"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "10.0551, 13.519, 16.9907, 20.4249, 27.2312, 34.0221, 47.6111, 61.187, 115.282, 223.445", \
            "11.2294, 14.6911, 18.2096, 21.6941, 28.5539, 35.3481, 48.9132, 62.4886, 116.8, 225.492", \
            "13.8637, 17.4539, 20.9711, 24.439, 31.2924, 38.1176, 51.7704, 65.4142, 119.746, 227.961", \
            "16.2423, 20.2069, 23.8522, 27.3339, 34.1473, 40.9544, 54.6183, 68.2778, 122.612, 230.695", \
            "18.2823, 22.7315, 26.6453, 30.2427, 37.1087, 43.9006, 57.4947, 71.086, 125.352, 233.618", \
            "21.5568, 27.0226, 31.6693, 35.7108, 42.9636, 49.8274, 63.2912, 76.7109, 130.776, 239.373", \
            "24.1097, 30.5231, 35.9317, 40.5165, 48.367, 55.4608, 69.0117, 82.4004, 136.38, 244.889", \
            "28.0895, 36.1006, 42.832, 48.4341, 57.6392, 65.5298, 79.9416, 93.7596, 148.091, 255.76", \
            "31.2694, 40.5451, 48.3429, 54.8121, 65.3681, 74.2831, 90.109, 104.76, 160.008, 266.927", \
            "36.2421, 47.535, 57.0536, 65.0013, 78.0978, 89.175, 108.29, 125.027, 183.204, 290.184", \
            "40.1201, 53.054, 64.0198, 73.2677, 88.6809, 101.769, 124.028, 142.9, 204.851, 313.624"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "14.1654, 22.1393, 30.1951, 38.2285, 54.1983, 70.1227, 102.067, 134.16, 262.753, 519.032", \
            "14.232, 22.0506, 30.1265, 38.2105, 54.282, 70.2779, 102.282, 134.379, 263.081, 520.247", \
            "15.6808, 22.8386, 30.5236, 38.3837, 54.271, 70.2205, 102.186, 134.213, 262.422, 518.423", \
            "18.0491, 24.6434, 31.8404, 39.3499, 54.8027, 70.5028, 102.231, 134.183, 262.286, 517.751", \
            "20.8399, 27.109, 33.8683, 40.9965, 55.8836, 71.2028, 102.506, 134.277, 262.29, 517.799", \
            "26.6913, 32.8664, 39.0343, 45.496, 59.2397, 73.7257, 103.984, 135.175, 262.484, 518.151", \
            "32.2111, 38.7478, 44.7356, 50.793, 63.6856, 77.4812, 106.73, 137.201, 263.043, 517.952", \
            "41.6567, 49.5007, 56.0202, 62.0609, 74.3421, 87.3523, 114.999, 143.984, 265.652, 516.766", \
            "49.462, 58.8631, 66.5524, 73.2439, 85.9188, 98.7235, 125.28, 152.942, 270.251, 516.675", \
            "62.4539, 74.9386, 85.4722, 94.1361, 108.795, 122.029, 147.47, 173.233, 283.754, 522.196", \
            "73.8449, 89.1156, 102.282, 112.91, 129.815, 143.876, 169.112, 193.882, 300.337, 533.267"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.9733, 19.9903, 27.0618, 34.119, 48.1472, 62.1386, 90.1991, 118.352, 230.779, 454.783", \
            "13.1473, 19.9347, 26.9987, 34.0837, 48.1542, 62.154, 90.1789, 118.285, 230.837, 455.925", \
            "14.6744, 20.7343, 27.3765, 34.2365, 48.1322, 62.0909, 90.1115, 118.244, 230.958, 455.333", \
            "16.982, 22.5861, 28.7316, 35.2539, 48.7649, 62.4935, 90.234, 118.234, 230.921, 454.96", \
            "19.5271, 25.017, 30.7906, 36.9825, 50.0123, 63.3924, 90.648, 118.352, 230.73, 454.927", \
            "24.5414, 30.3701, 35.8081, 41.501, 53.597, 66.2377, 92.411, 119.363, 230.486, 454.825", \
            "29.1504, 35.6013, 41.1002, 46.5525, 57.9924, 70.0495, 95.2938, 121.511, 230.906, 454.329", \
            "37.3455, 45.0822, 51.2787, 56.8484, 67.873, 79.3137, 103.274, 128.256, 233.767, 453.287", \
            "44.7202, 53.5827, 60.7496, 66.8609, 78.2156, 89.5208, 112.711, 136.714, 238.599, 453.675", \
            "58.0917, 68.9747, 78.1899, 85.722, 98.4984, 110.133, 132.616, 155.287, 251.815, 459.714", \
            "70.4604, 83.2371, 94.3078, 103.205, 117.523, 129.728, 152.102, 174.087, 267.493, 470.599"\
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "18.3209, 23.2746, 28.1697, 33.0389, 42.7551, 52.4439, 71.7797, 91.1218, 168.583, 323.225", \
            "19.5974, 24.5321, 29.4086, 34.2665, 43.9824, 53.696, 73.1207, 92.5589, 170.267, 325.157", \
            "21.7869, 26.6461, 31.5109, 36.39, 46.1614, 55.9236, 75.4215, 94.892, 172.51, 327.392", \
            "25.7686, 30.7928, 35.7132, 40.5815, 50.2727, 59.969, 79.4044, 98.8363, 176.335, 331.267", \
            "31.771, 37.8341, 43.3775, 48.5698, 58.5097, 68.2903, 87.7924, 107.24, 184.665, 339.089", \
            "35.8449, 43.0522, 49.4411, 55.257, 66.0238, 76.2986, 96.316, 116.001, 193.601, 347.264", \
            "39.0604, 47.2407, 54.4326, 60.9239, 72.7087, 83.6561, 104.438, 124.511, 202.496, 355.412", \
            "44.431, 54.1657, 62.7514, 70.487, 84.2675, 96.6318, 119.164, 140.215, 219.452, 371.441", \
            "49.2125, 60.2105, 69.9665, 78.7568, 94.2686, 107.924, 132.168, 154.265, 235.178, 387.123"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.2504, 16.7014, 20.115, 23.5178, 30.3366, 37.158, 50.774, 64.3687, 118.659, 227.164", \
            "14.4673, 17.9494, 21.3712, 24.7839, 31.6134, 38.4366, 52.0519, 65.6414, 119.909, 228.688", \
            "16.8154, 20.2489, 23.663, 27.0968, 33.9783, 40.838, 54.4869, 68.0741, 122.232, 230.979", \
            "21.1549, 24.8536, 28.3662, 31.8068, 38.6318, 45.4509, 59.1004, 72.7233, 126.928, 235.32", \
            "27.793, 32.5884, 36.7833, 40.5893, 47.7468, 54.7574, 68.7008, 82.523, 136.855, 244.178", \
            "32.7602, 38.612, 43.5769, 47.9714, 55.9782, 63.5742, 78.2593, 92.5066, 147.312, 253.913", \
            "36.8577, 43.6514, 49.3214, 54.3297, 63.34, 71.6678, 87.2907, 102.084, 157.603, 263.791", \
            "43.6723, 52.091, 59.0146, 65.1623, 76.1175, 85.9194, 103.509, 119.503, 176.841, 283.015", \
            "49.4538, 59.2561, 67.2883, 74.4286, 87.0659, 98.1731, 117.583, 134.752, 194.184, 301.216"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.4667, 38.2196, 48.8844, 59.5052, 80.7046, 101.881, 144.227, 186.616, 356.386, 694.65", \
            "27.5428, 38.1858, 48.8322, 59.4557, 80.682, 101.909, 144.405, 186.959, 357.287, 696.745", \
            "28.068, 38.3514, 48.8702, 59.4314, 80.5708, 101.735, 144.172, 186.715, 356.971, 695.893", \
            "30.8051, 40.4762, 50.5892, 60.8541, 81.5441, 102.362, 144.331, 186.645, 356.994, 696.14", \
            "39.3715, 48.3946, 57.7093, 67.2828, 86.8249, 106.672, 147.05, 188.179, 356.517, 696.8", \
            "48.289, 57.2655, 66.2714, 75.5012, 94.3187, 113.422, 152.364, 192.207, 357.25, 696.519", \
            "56.3587, 65.7325, 74.8959, 84.1245, 102.665, 121.317, 159.202, 197.975, 359.619, 696.067", \
            "70.937, 81.6731, 91.7173, 101.411, 120.116, 138.427, 175.107, 212.469, 368.791, 698.481", \
            "84.6201, 96.9554, 108.048, 118.375, 137.621, 155.99, 192.265, 228.97, 382.196, 706.405"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.0153, 27.1078, 34.2058, 41.262, 55.3377, 69.4016, 97.532, 125.694, 238.42, 463.058", \
            "20.1462, 27.1137, 34.1397, 41.1708, 55.255, 69.3516, 97.5466, 125.736, 238.518, 464.435", \
            "20.9384, 27.5832, 34.434, 41.3521, 55.2697, 69.2393, 97.2623, 125.352, 238.005, 463.409", \
            "24.1742, 30.2817, 36.7562, 43.367, 56.7513, 70.2746, 97.7216, 125.616, 238.597, 462.871", \
            "32.7132, 38.3046, 44.2194, 50.3115, 62.6983, 75.2683, 101.092, 127.802, 238.837, 463.005", \
            "41.2999, 46.8649, 52.6049, 58.5072, 70.4045, 82.3694, 106.926, 132.477, 240.584, 463.894", \
            "49.2734, 55.1308, 61.0042, 66.9702, 78.7604, 90.3965, 114.066, 138.68, 243.778, 464.726", \
            "64.086, 70.985, 77.5617, 84.0063, 96.1248, 107.551, 130.179, 153.485, 253.609, 468.592", \
            "78.3198, 86.5465, 94.0293, 101.083, 113.765, 125.239, 147.358, 169.888, 266.732, 476.663"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.8434, 22.7787, 27.7159, 32.6287, 42.3825, 52.0798, 71.4168, 90.7397, 168.007, 323.109", \
            "18.838, 23.9384, 28.9087, 33.8198, 43.5735, 53.2939, 72.7044, 92.1009, 169.571, 324.775", \
            "20.7779, 25.9432, 30.8821, 35.7789, 45.5611, 55.3264, 74.7936, 94.2148, 171.768, 326.993", \
            "24.4981, 29.7937, 34.7271, 39.6428, 49.4723, 59.2537, 78.6894, 98.063, 175.713, 331.335", \
            "27.5175, 33.2006, 38.4163, 43.5332, 53.5643, 63.4061, 82.8301, 102.151, 179.667, 335.24", \
            "29.9593, 36.1214, 41.7532, 47.1765, 57.553, 67.5452, 87.0594, 106.382, 183.719, 338.912", \
            "33.7914, 40.9351, 47.4616, 53.592, 64.8959, 75.4108, 95.4129, 114.931, 192.185, 346.417", \
            "36.7898, 44.8496, 52.2076, 59.0387, 71.3856, 82.5951, 103.389, 123.306, 200.889, 354.364", \
            "41.4108, 51.0536, 59.8478, 67.9477, 82.3599, 95.1028, 117.876, 138.916, 217.948, 370.739", \
            "45.0487, 55.9978, 66.001, 75.1945, 91.4699, 105.681, 130.492, 152.799, 233.826, 386.755"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.3302, 16.7719, 20.175, 23.5875, 30.4308, 37.2741, 50.9238, 64.5142, 118.526, 227.052", \
            "14.5367, 18.0817, 21.5405, 24.9689, 31.8094, 38.6471, 52.2975, 65.9011, 120.038, 228.823", \
            "17.2209, 20.8464, 24.2974, 27.7092, 34.5367, 41.3693, 55.0031, 68.5962, 122.787, 231.291", \
            "22.7069, 26.5643, 30.0659, 33.5121, 40.3712, 47.1885, 60.7402, 74.2676, 128.571, 236.973", \
            "27.3217, 31.6975, 35.5849, 39.2983, 46.4207, 53.3056, 66.7998, 80.2255, 134.354, 242.505", \
            "31.1553, 36.1231, 40.5457, 44.6575, 52.2365, 59.3138, 72.8872, 86.285, 140.26, 247.966", \
            "37.3527, 43.4269, 48.9518, 53.958, 62.7486, 70.5224, 84.7388, 98.4108, 152.593, 259.396", \
            "42.3786, 49.4005, 55.8857, 61.7352, 71.846, 80.5506, 95.9029, 110.211, 165.199, 271.363", \
            "50.5076, 59.1132, 67.1267, 74.4063, 87.0258, 97.7494, 115.939, 132.003, 189.476, 295.146", \
            "57.2241, 67.176, 76.4292, 84.8983, 99.7156, 112.317, 133.311, 151.212, 211.562, 317.57"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "25.0219, 35.6771, 46.3587, 57.0159, 78.2806, 99.5057, 141.919, 184.323, 353.732, 693.074", \
            "25.078, 35.6663, 46.2928, 56.9013, 78.1029, 99.3187, 141.804, 184.306, 353.974, 693.474", \
            "25.5234, 35.9189, 46.4629, 57.0108, 78.1367, 99.3328, 141.881, 184.491, 354.369, 693.38", \
            "28.3212, 38.2599, 48.355, 58.5126, 79.0603, 99.8901, 142.09, 184.607, 354.574, 693.906", \
            "32.4465, 42.1984, 51.8866, 61.6072, 81.3885, 101.633, 143.064, 185.118, 354.346, 694.326", \
            "36.9609, 46.7139, 56.1085, 65.4637, 84.5408, 104.195, 144.75, 186.182, 354.047, 694.004", \
            "45.864, 55.9519, 65.0867, 74.012, 92.1313, 110.865, 149.829, 189.953, 354.398, 692.598", \
            "54.1465, 64.8009, 74.0415, 82.889, 100.608, 118.8, 156.585, 195.574, 356.645, 691.996", \
            "69.2489, 81.2701, 91.2763, 100.52, 118.357, 136.18, 172.64, 210.09, 365.909, 695.142", \
            "83.1078, 96.5653, 107.543, 117.417, 135.842, 153.752, 189.74, 226.409, 378.986, 703.019"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.1132, 27.1276, 34.1844, 41.264, 55.3981, 69.474, 97.5608, 125.653, 238.135, 463.622", \
            "20.1792, 27.0931, 34.099, 41.1393, 55.2421, 69.3431, 97.5394, 125.726, 238.28, 463.899", \
            "21.3051, 27.8382, 34.6001, 41.4625, 55.337, 69.3247, 97.4622, 125.671, 238.293, 463.497", \
            "25.5896, 31.4421, 37.5439, 43.87, 56.9652, 70.4299, 97.9475, 125.855, 238.598, 464.763", \
            "30.6604, 36.3372, 42.0498, 47.9572, 60.2977, 73.1507, 99.7608, 127.015, 238.508, 464.909", \
            "35.7557, 41.5347, 47.0964, 52.7525, 64.519, 76.8312, 102.544, 129.072, 238.635, 464.121", \
            "45.3099, 51.6308, 57.34, 62.9019, 74.1127, 85.7028, 109.973, 135.187, 240.742, 462.75", \
            "53.962, 60.9969, 67.1914, 73.0106, 84.2603, 95.558, 118.897, 143.089, 245.219, 463.201", \
            "69.544, 78.1365, 85.6277, 92.3747, 104.545, 115.977, 138.51, 161.41, 258.573, 469.093", \
            "83.9017, 94.0704, 102.869, 110.623, 124.012, 135.938, 158.393, 180.677, 274.764, 479.278"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.9001, 19.4084, 21.9412, 26.9479, 31.8931, 41.6988, 51.4475, 70.8729, 90.264, 129, 167.655, 321.786", \
            "17.8085, 20.3545, 22.907, 27.9152, 32.8448, 42.6343, 52.4075, 71.9465, 91.4493, 130.273, 168.862, 322.362", \
            "20.0458, 22.5479, 25.0504, 29.981, 34.8732, 44.6648, 54.4816, 74.1313, 93.7362, 132.73, 171.475, 325.367", \
            "22.3991, 24.9453, 27.4433, 32.3373, 37.194, 46.9317, 56.7029, 76.2773, 95.8389, 134.833, 173.647, 327.855", \
            "24.6235, 27.3326, 29.9156, 34.8774, 39.7454, 49.4435, 59.1431, 78.5696, 98.0225, 136.921, 175.745, 330.232", \
            "28.4719, 31.655, 34.5544, 39.8675, 44.9001, 54.6856, 64.3307, 83.5271, 102.749, 141.353, 180.098, 335.074", \
            "31.6307, 35.2855, 38.5397, 44.3215, 49.645, 59.7481, 69.5196, 88.7039, 107.781, 146.094, 184.691, 339.895", \
            "36.5912, 40.9743, 44.8394, 51.5984, 57.6844, 68.8795, 79.3246, 99.0736, 118.189, 156.192, 194.521, 349.545", \
            "40.4622, 45.3555, 49.7041, 57.3954, 64.3344, 76.9169, 88.34, 109.143, 128.64, 166.736, 204.958, 359.514", \
            "46.6034, 52.26, 57.4054, 66.801, 75.4214, 90.8939, 104.489, 127.94, 148.754, 187.871, 226.334, 380.379", \
            "51.7389, 58.0803, 63.9507, 74.8732, 84.9896, 103.06, 118.678, 144.825, 167.217, 207.918, 247.055, 401.554"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.495, 13.3115, 15.117, 18.6284, 22.0842, 28.9797, 35.8728, 49.608, 63.261, 90.3819, 117.345, 225.193", \
            "12.6603, 14.536, 16.3908, 19.9621, 23.4508, 30.3719, 37.2708, 51.0219, 64.7047, 91.8569, 118.8, 226.567", \
            "15.3208, 17.1573, 18.9933, 22.5551, 26.0482, 32.9728, 39.8648, 53.6014, 67.276, 94.4298, 121.415, 229.506", \
            "18.0197, 19.9189, 21.7842, 25.3723, 28.8654, 35.7521, 42.594, 56.2531, 69.8867, 97.0289, 124.058, 232.33", \
            "20.4243, 22.4926, 24.4774, 28.2126, 31.7735, 38.6756, 45.4725, 59.0313, 72.6005, 99.6986, 126.745, 235.098", \
            "24.3328, 26.8537, 29.2194, 33.4861, 37.3562, 44.5116, 51.3438, 64.8075, 78.2655, 105.231, 132.251, 240.655", \
            "27.4667, 30.4291, 33.1978, 38.0805, 42.3659, 49.9947, 57.0508, 70.6566, 84.1023, 110.964, 137.93, 246.314", \
            "32.5985, 36.2674, 39.6856, 45.6519, 50.7893, 59.6646, 67.5609, 82.0831, 95.8678, 122.81, 149.719, 257.921", \
            "36.8972, 41.0945, 44.9808, 51.8034, 57.7225, 67.9657, 76.9627, 92.9218, 107.414, 134.815, 161.797, 269.757", \
            "43.9802, 48.9963, 53.5964, 61.8193, 69.1394, 82.0575, 93.3948, 112.721, 129.137, 158.185, 185.696, 293.676", \
            "49.7481, 55.4858, 60.7297, 70.2161, 78.8013, 94.1426, 107.628, 130.204, 148.681, 179.847, 208.287, 317.235"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "25.0118, 30.2896, 35.6394, 46.3414, 57.0109, 78.2844, 99.5205, 141.961, 184.386, 269.207, 353.994, 691.727", \
            "25.0754, 30.347, 35.6927, 46.3588, 56.9745, 78.1609, 99.3685, 141.87, 184.386, 269.237, 353.823, 690.021", \
            "25.663, 30.6492, 35.8421, 46.368, 56.924, 78.0715, 99.3018, 141.974, 184.751, 270.187, 355.283, 692.155", \
            "27.3772, 32.0465, 36.9936, 47.1723, 57.4849, 78.3021, 99.3243, 141.783, 184.499, 270, 355.227, 692.615", \
            "29.8313, 34.2984, 39.0188, 48.7818, 58.7514, 79.06, 99.7321, 141.751, 184.217, 269.498, 354.684, 692.643", \
            "35.4866, 39.8391, 44.2503, 53.276, 62.5704, 81.8362, 101.75, 142.691, 184.409, 268.799, 353.631, 692.765", \
            "41.0475, 45.5095, 49.8001, 58.3778, 67.2115, 85.7121, 105.003, 144.888, 185.729, 268.878, 353.053, 692.609", \
            "50.6731, 55.6123, 60.0706, 68.6162, 77.252, 95.1808, 113.744, 151.945, 191.114, 271.597, 354.064, 691.858", \
            "58.6415, 64.1639, 69.0862, 78.3119, 87.3675, 105.553, 123.877, 160.965, 198.829, 277.05, 357.836, 691.853", \
            "72.1632, 78.8931, 84.9606, 96.1162, 106.55, 126.089, 144.594, 180.633, 216.957, 292.223, 370.401, 695.744", \
            "84.3928, 92.2635, 99.3974, 112.331, 124.046, 144.982, 163.954, 199.818, 235.507, 309.213, 385.681, 703.721"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "17.0925, 20.5971, 24.1176, 31.1579, 38.1921, 52.2484, 66.3089, 94.4694, 122.651, 178.993, 235.283, 459.671", \
            "17.0582, 20.5827, 24.1159, 31.153, 38.1773, 52.2293, 66.2994, 94.4895, 122.69, 178.983, 235.138, 459.105", \
            "18.1108, 21.3639, 24.6935, 31.4497, 38.2889, 52.1243, 66.0906, 94.2357, 122.496, 179.018, 235.403, 459.573", \
            "20.1728, 23.2048, 26.3119, 32.6758, 39.2045, 52.6108, 66.3033, 94.1264, 122.225, 178.655, 235.065, 459.322", \
            "22.6888, 25.6442, 28.6076, 34.6306, 40.847, 53.7775, 67.129, 94.4744, 122.252, 178.33, 234.618, 459.103", \
            "28.0267, 31.0701, 33.9231, 39.4862, 45.2082, 57.3196, 70.0277, 96.3415, 123.301, 178.285, 234.056, 459.032", \
            "33.1607, 36.4032, 39.2744, 44.6256, 50.0627, 61.652, 73.8874, 99.2925, 125.413, 179.114, 234.137, 458.941", \
            "42.406, 46.0386, 49.0955, 54.5342, 59.9311, 71.2725, 83.0554, 107.159, 131.844, 183.119, 236.489, 458.912", \
            "50.635, 54.5748, 57.8866, 63.8096, 69.6128, 81.3832, 93.146, 116.489, 140.118, 189.463, 241.331, 460.012", \
            "65.5246, 70.0261, 73.936, 81.219, 88.2805, 101.631, 113.895, 136.632, 159.01, 205.829, 255.408, 466.458", \
            "79.4542, 84.6024, 89.1813, 97.8607, 106.157, 121.087, 133.997, 156.709, 178.506, 223.895, 271.961, 476.977"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.7062, 22.6652, 27.5515, 32.4216, 42.1581, 51.8777, 71.2762, 90.6502, 167.943, 322.241", \
            "18.7994, 23.7587, 28.652, 33.5436, 43.3549, 53.171, 72.7627, 92.2817, 169.538, 322.731", \
            "21.1601, 26.095, 30.9779, 35.8659, 45.6718, 55.4736, 74.9961, 94.4123, 171.475, 325.445", \
            "23.59, 28.5407, 33.4701, 38.3779, 48.1745, 57.9434, 77.3909, 96.7535, 174.003, 329.308", \
            "25.993, 31.0399, 36.0578, 41.0114, 50.8199, 60.5626, 79.9467, 99.2685, 176.636, 332.75", \
            "33.9121, 40.2787, 46.0644, 51.4318, 61.5264, 71.2654, 90.4293, 109.522, 186.459, 342.534", \
            "39.369, 47.3589, 54.2652, 60.3707, 71.2624, 81.3343, 100.635, 119.651, 196.025, 350.687", \
            "43.5821, 52.8242, 60.7948, 67.7547, 79.8238, 90.5805, 110.516, 129.754, 205.998, 359.502", \
            "50.4494, 61.3937, 71.0967, 79.6914, 94.4353, 107.06, 129.163, 149.459, 226.674, 379.401", \
            "56.5136, 68.7223, 79.8197, 89.81, 107.014, 121.532, 146.107, 167.814, 247.155, 400.677"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.6557, 15.2121, 18.7112, 22.1933, 29.1169, 35.9876, 49.6372, 63.2286, 117.297, 225.388", \
            "12.7773, 16.3594, 19.8781, 23.379, 30.3461, 37.2718, 51.0284, 64.6888, 118.68, 226.175", \
            "14.9327, 18.5751, 22.1062, 25.6143, 32.5872, 39.52, 53.2862, 66.9372, 120.847, 228.481", \
            "16.9313, 20.7803, 24.3864, 27.9217, 34.8875, 41.7864, 55.4919, 69.1198, 123.212, 231.452", \
            "18.7413, 22.8962, 26.6491, 30.2539, 37.2533, 44.1321, 57.7822, 71.3876, 125.651, 234.321", \
            "24.6482, 30.0835, 34.6672, 38.8139, 46.3769, 53.4659, 67.201, 80.8052, 135.161, 243.679", \
            "29.0344, 35.5241, 40.9747, 45.8127, 54.3307, 61.9921, 76.3074, 90.1542, 144.427, 251.948", \
            "32.52, 39.8819, 46.1318, 51.6623, 61.2504, 69.6493, 84.8501, 99.1577, 153.699, 260.584", \
            "38.2985, 47.0317, 54.6179, 61.3785, 73.0163, 82.9675, 100.267, 115.839, 171.975, 279.049", \
            "43.3257, 53.1863, 61.8521, 69.6305, 83.0437, 94.4309, 113.827, 130.785, 189.335, 297.802"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.5448, 38.1896, 48.8297, 59.476, 80.7691, 102.053, 144.604, 187.152, 357.285, 695.609", \
            "27.5191, 38.1482, 48.7972, 59.4525, 80.7934, 102.158, 144.889, 187.564, 357.393, 694.19", \
            "28.1069, 38.4078, 48.8944, 59.4522, 80.675, 101.957, 144.541, 187.078, 356.77, 695.098", \
            "29.7053, 39.5307, 49.6678, 59.9898, 80.9278, 102.051, 144.476, 186.963, 357.134, 698.305", \
            "31.9812, 41.4077, 51.1554, 61.1834, 81.7308, 102.611, 144.761, 187.112, 357.38, 700.448", \
            "42.61, 51.4168, 60.165, 69.2979, 88.4016, 108.141, 148.504, 189.487, 356.774, 700.515", \
            "52.1049, 61.4081, 70.2003, 79.1688, 97.6381, 116.564, 155.201, 194.589, 357.399, 697.368", \
            "60.2456, 70.5711, 79.9899, 89.2545, 107.71, 126.215, 163.632, 201.765, 360.646, 695.865", \
            "74.2835, 87.109, 98.3566, 108.736, 128.047, 146.46, 182.698, 219.343, 372.844, 699.521", \
            "86.8923, 102.211, 115.3, 126.88, 147.386, 166.159, 202.191, 238.244, 388.91, 709.515"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 30, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.1438, 24.1229, 31.1424, 38.1885, 52.2785, 66.3327, 94.4022, 122.499, 235.209, 460.095", \
            "17.1777, 24.0873, 31.0928, 38.1446, 52.2866, 66.4278, 94.6968, 122.953, 235.591, 459.263", \
            "18.0289, 24.6664, 31.4924, 38.4235, 52.4066, 66.4515, 94.6103, 122.788, 235.262, 459.291", \
            "19.5417, 25.8403, 32.421, 39.1748, 52.9088, 66.7792, 94.696, 122.716, 235.132, 460.271", \
            "21.3978, 27.434, 33.7885, 40.3594, 53.8205, 67.4936, 95.1242, 122.945, 235.116, 460.972", \
            "30.022, 35.7182, 41.4556, 47.4307, 59.892, 72.7389, 98.9706, 125.673, 235.538, 461.213", \
            "38.5386, 44.461, 50.0988, 55.8853, 67.8172, 80.0128, 104.87, 130.369, 237.245, 460.332", \
            "46.4289, 52.7907, 58.6525, 64.5525, 76.3994, 88.2212, 112.056, 136.586, 240.673, 460.497", \
            "60.7139, 68.2797, 75.0116, 81.5354, 93.9209, 105.604, 128.37, 151.658, 251.482, 465.266", \
            "73.7577, 82.7491, 90.5296, 97.8008, 110.986, 122.872, 145.299, 167.958, 265.091, 474.21"\
          );
        }
      }
    }
  }
}
