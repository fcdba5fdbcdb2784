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
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.6, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.5624, 20.2497, 26.9046, 39.7587, 65.2931, 116.301, 218.437", \
            "17.5408, 21.2135, 27.8682, 40.7282, 66.3182, 117.44, 219.715", \
            "19.7148, 23.338, 29.9572, 42.8124, 68.3914, 119.426, 221.471", \
            "23.2382, 26.8545, 33.4029, 46.1927, 71.7279, 122.725, 224.581", \
            "27.864, 31.6059, 38.1475, 50.8709, 76.3732, 127.356, 229.125", \
            "30.9587, 34.8302, 41.4423, 54.1923, 79.7116, 130.702, 232.488", \
            "33.2837, 37.2609, 43.9707, 56.7951, 82.3575, 133.381, 235.213", \
            "36.679, 40.8164, 47.7346, 60.7532, 86.4344, 137.549, 239.451", \
            "39.1367, 43.3935, 50.5006, 63.714, 89.5271, 140.732, 242.641"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.9474, 21.3122, 26.9774, 37.3763, 57.709, 98.1933, 179.134", \
            "18.9136, 22.2776, 27.9739, 38.3837, 58.7517, 99.3019, 180.499", \
            "21.1682, 24.5145, 30.2112, 40.6118, 60.9656, 101.396, 182.505", \
            "25.4666, 28.8034, 34.4763, 44.8554, 65.1944, 105.641, 186.72", \
            "31.9265, 35.3864, 41.1928, 51.6996, 72.0911, 112.523, 193.446", \
            "36.9513, 40.5534, 46.5451, 57.2531, 77.7537, 118.137, 198.86", \
            "41.2726, 45.0099, 51.1924, 62.1139, 82.7477, 123.128, 203.705", \
            "48.6693, 52.6649, 59.2038, 70.516, 91.4297, 131.929, 212.403", \
            "54.9878, 59.2219, 66.0616, 77.6954, 98.8808, 139.601, 220.164"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.4969, 19.378, 33.5929, 62.3876, 120.96, 238.68, 474.307", \
            "12.4351, 19.2313, 33.4578, 62.3414, 121.009, 238.894, 474.652", \
            "12.6584, 19.3687, 33.5135, 62.3635, 120.986, 238.834, 474.477", \
            "13.7483, 20.2299, 33.9816, 62.5786, 121.052, 238.696, 474.263", \
            "15.8649, 22.1422, 35.3773, 63.4736, 121.524, 238.806, 474.495", \
            "17.7437, 23.9339, 36.903, 64.5917, 122.193, 239.103, 474.78", \
            "19.5166, 25.6289, 38.421, 65.7806, 122.977, 239.513, 475.011", \
            "22.8645, 28.7996, 41.3336, 68.2015, 124.748, 240.606, 475.51", \
            "25.9898, 31.7311, 44.0627, 70.5856, 126.659, 241.975, 476.218"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.5516, 16.6096, 26.821, 47.6463, 90.3155, 176.757, 350.404", \
            "11.5394, 16.5057, 26.7427, 47.6097, 90.3394, 176.824, 350.324", \
            "11.6726, 16.5701, 26.8236, 47.6401, 90.301, 176.774, 350.282", \
            "12.8922, 17.5809, 27.4523, 47.995, 90.4324, 176.709, 350.251", \
            "15.4134, 19.9043, 29.1742, 49.2227, 91.1643, 176.992, 350.487", \
            "17.4865, 21.9402, 30.9445, 50.6011, 92.0619, 177.422, 350.75", \
            "19.3404, 23.7903, 32.6653, 52.0076, 93.0454, 177.935, 350.954", \
            "22.7431, 27.1573, 35.8935, 54.7795, 95.1555, 179.204, 351.402", \
            "25.8895, 30.2141, 38.846, 57.4296, 97.3405, 180.735, 352.094"\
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "6.60014, 9.87697, 13.1019, 16.2999, 22.674, 29.0305, 41.7226, 54.421, 79.8064, 105.153, 155.874, 206.843", \
            "7.67737, 10.9515, 14.1085, 17.264, 23.6281, 30.0238, 42.8075, 55.5534, 80.9412, 106.255, 156.933, 207.914", \
            "9.63237, 13.1847, 16.367, 19.467, 25.718, 32.067, 44.8502, 57.5975, 82.9422, 108.227, 158.984, 210.127", \
            "12.467, 16.8834, 20.6214, 24.0195, 30.4283, 36.7052, 49.2504, 61.8263, 87.0504, 112.4, 163.428, 214.741", \
            "14.6811, 19.7866, 24.1421, 28.0203, 34.9796, 41.4535, 53.9679, 66.3867, 91.3859, 116.654, 167.647, 218.825", \
            "16.582, 22.2246, 27.0973, 31.4318, 39.0531, 45.9057, 58.7061, 71.155, 96.0426, 121.185, 171.938, 222.794", \
            "19.8689, 26.3743, 32.0272, 37.0902, 45.9509, 53.735, 67.6818, 80.6774, 105.856, 130.883, 181.048, 231.123", \
            "22.73, 29.9915, 36.2326, 41.8411, 51.7242, 60.414, 75.7378, 89.6012, 115.573, 140.76, 190.574, 240.046", \
            "25.2749, 33.2565, 39.9972, 46.0515, 56.793, 66.2896, 82.9529, 97.7676, 124.79, 150.37, 200.19, 249.331", \
            "27.5633, 36.2375, 43.4349, 49.8835, 61.3784, 71.5915, 89.4923, 105.246, 133.424, 159.552, 209.683, 258.73", \
            "31.5676, 41.5195, 49.566, 56.7313, 69.5523, 81.0052, 101.081, 118.567, 149.079, 176.531, 227.842, 277.181"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "5.6141, 8.22991, 10.79, 13.3081, 18.3191, 23.3371, 33.409, 43.492, 63.6017, 83.6695, 123.885, 164.344", \
            "6.67192, 9.32746, 11.8356, 14.3161, 19.3174, 24.3697, 34.5116, 44.6275, 64.752, 84.7977, 124.904, 165.241", \
            "8.26573, 11.3819, 14.0578, 16.5485, 21.4822, 26.5001, 36.6216, 46.7134, 66.8022, 86.8724, 127.141, 167.611", \
            "9.96803, 14.1452, 17.5539, 20.5099, 25.8656, 30.9879, 41.0508, 51.0268, 71.0025, 91.1307, 131.634, 172.124", \
            "10.9985, 15.9492, 20.0425, 23.5811, 29.7398, 35.2963, 45.6516, 55.6236, 75.4516, 95.4763, 135.802, 175.949", \
            "11.7661, 17.3063, 21.9413, 25.974, 32.946, 39.0664, 50.0135, 60.2032, 80.0905, 100.036, 140.053, 179.729", \
            "12.8301, 19.2665, 24.7202, 29.5209, 37.879, 45.1335, 57.6445, 68.7426, 89.4328, 109.543, 149.119, 187.95", \
            "13.3852, 20.5758, 26.6963, 32.1064, 41.5666, 49.8001, 63.9027, 76.1576, 98.2182, 118.907, 158.535, 196.925", \
            "13.5701, 21.4611, 28.174, 34.1027, 44.474, 53.5317, 69.0816, 82.514, 106.186, 127.742, 167.934, 206.302", \
            "13.5379, 22.0652, 29.3038, 35.6844, 46.8396, 56.6084, 73.455, 88.0103, 113.355, 135.941, 177.093, 215.781", \
            "13.2286, 22.7925, 30.8913, 38.0177, 50.4866, 61.455, 80.5405, 97.1151, 125.673, 150.475, 194.205, 234.188"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "10.1415, 17.3615, 24.7098, 32.0381, 46.6412, 61.2245, 90.4203, 119.635, 177.987, 236.327, 353.213, 470.239", \
            "11.0794, 17.7429, 24.8444, 32.0743, 46.6205, 61.1905, 90.411, 119.713, 178.304, 236.742, 353.31, 469.813", \
            "13.7509, 19.8148, 26.4715, 33.3846, 47.4981, 61.7552, 90.5455, 119.611, 178.054, 236.502, 353.114, 469.632", \
            "19.3055, 25.4408, 31.5361, 37.7914, 50.8464, 64.3521, 92.142, 120.606, 178.488, 236.763, 353.528, 470.601", \
            "24.1576, 30.8772, 36.991, 43.0157, 55.4506, 68.3522, 95.167, 122.915, 179.807, 237.447, 353.675, 470.838", \
            "28.5706, 35.866, 42.2967, 48.4237, 60.6603, 73.1689, 99.1698, 126.2, 181.908, 238.661, 353.879, 470.669", \
            "36.941, 45.1315, 52.331, 58.9777, 71.4833, 83.7288, 108.743, 134.653, 188.222, 243.201, 356, 471.305", \
            "45.0464, 53.9227, 61.7455, 68.92, 82.0503, 94.4915, 119.259, 144.544, 196.571, 250.087, 360.541, 473.985", \
            "52.8677, 62.3762, 70.6857, 78.3124, 92.1865, 105.081, 130.091, 155.114, 206.085, 258.429, 366.753, 478.287", \
            "60.3883, 70.5339, 79.2708, 87.3017, 101.956, 115.426, 140.946, 165.926, 216.169, 267.565, 373.99, 483.687", \
            "74.7376, 86.1271, 95.7133, 104.527, 120.723, 135.414, 162.2, 187.391, 236.764, 286.761, 390.052, 496.452"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "7.49948, 12.7496, 18.1072, 23.4755, 34.1984, 44.8958, 66.2849, 87.6972, 130.473, 173.204, 258.821, 344.761", \
            "8.49587, 13.2568, 18.3715, 23.6292, 34.2388, 44.8695, 66.2279, 87.6971, 130.67, 173.499, 258.889, 344.381", \
            "11.2501, 15.6212, 20.2597, 25.154, 35.2629, 45.5435, 66.4555, 87.678, 130.453, 173.281, 258.87, 344.559", \
            "16.7136, 21.4183, 25.7813, 30.2016, 39.3592, 48.8502, 68.6133, 89.0624, 130.941, 173.431, 259.165, 345.353", \
            "21.6615, 26.8562, 31.4238, 35.8265, 44.6221, 53.617, 72.4082, 92.0409, 132.717, 174.426, 259.39, 345.346", \
            "26.2694, 31.9006, 36.8141, 41.4059, 50.1976, 58.9482, 77.0829, 96.0633, 135.59, 176.369, 260.078, 345.297", \
            "35.0035, 41.3802, 46.9988, 52.0881, 61.27, 69.9769, 87.5778, 105.81, 143.614, 182.689, 263.621, 346.812", \
            "43.3583, 50.4005, 56.6034, 62.1469, 71.9112, 80.9183, 98.6587, 116.658, 153.407, 191.149, 269.569, 350.696", \
            "51.3524, 59.0765, 65.7758, 71.7201, 82.1574, 91.6544, 109.899, 127.946, 164.05, 200.77, 277.095, 356.376", \
            "59.0234, 67.4618, 74.6239, 80.9466, 92.1069, 102.187, 121.108, 139.337, 175.036, 210.968, 285.582, 363.268", \
            "73.7702, 83.5719, 91.6604, 98.7568, 111.406, 122.706, 143.079, 161.792, 197.066, 231.908, 303.988, 379.124"\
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.6, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.57381, 10.0131, 14.8291, 19.6143, 24.3896, 29.1538, 33.9093, 43.41, 62.4277, 81.4639, 157.597", \
            "8.70748, 11.0375, 15.837, 20.6274, 25.4041, 30.1744, 34.9427, 44.4772, 63.5292, 82.5479, 158.654", \
            "10.9072, 13.3861, 18.1935, 22.9064, 27.6075, 32.3282, 37.0709, 46.5916, 65.6398, 84.6554, 161.018", \
            "14.4343, 17.5176, 22.9099, 27.7196, 32.3711, 37.0096, 41.6644, 51.0227, 69.8606, 88.8047, 165.41", \
            "19.9245, 23.7525, 30.4613, 36.2641, 41.57, 46.6012, 51.4656, 60.9188, 79.4559, 98.0157, 173.334", \
            "24.6746, 29.0349, 36.6622, 43.3484, 49.4059, 55.0312, 60.3498, 70.3983, 89.4266, 108.063, 182.343", \
            "29.0765, 33.9181, 42.2603, 49.6041, 56.2621, 62.4156, 68.1921, 78.9757, 98.9478, 118.061, 192.121", \
            "37.1218, 42.8182, 52.3437, 60.7084, 68.3186, 75.3576, 81.9582, 94.2207, 116.481, 137.048, 212.271", \
            "44.4108, 50.8363, 61.4335, 70.7161, 79.1742, 87.0081, 94.3587, 107.994, 132.459, 154.541, 231.804"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.6, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.38389, 8.5464, 12.815, 17.0812, 21.3356, 25.5741, 29.8008, 38.2399, 55.1314, 72.0337, 139.506", \
            "6.83818, 9.07317, 13.3425, 17.578, 21.8207, 26.0637, 30.304, 38.776, 55.6935, 72.5772, 140.111", \
            "7.50508, 10.0028, 14.4719, 18.7043, 22.8901, 27.0848, 31.2974, 39.7574, 56.7009, 73.6182, 141.363", \
            "8.05268, 11.0384, 16.2375, 20.8576, 25.1996, 29.4253, 33.6113, 41.9752, 58.787, 75.6635, 143.444", \
            "7.93883, 11.7028, 18.0646, 23.6253, 28.6513, 33.3487, 37.8493, 46.5369, 63.429, 80.155, 147.007", \
            "7.04299, 11.5542, 18.8784, 25.2162, 30.8984, 36.1444, 41.0949, 50.4414, 68.0307, 85.0208, 151.511", \
            "5.63979, 10.8174, 18.9874, 25.9987, 32.2862, 38.0675, 43.485, 53.5911, 72.1965, 89.767, 156.758", \
            "2.24212, 8.40969, 17.9261, 26.0648, 33.4128, 40.1613, 46.4486, 58.0448, 78.8754, 97.9576, 167.44", \
            "-1.13838, 5.67079, 16.1875, 25.1813, 33.3279, 40.8199, 47.7969, 60.627, 83.441, 104.006, 176.56"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.6, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.6821, 17.1433, 28.0717, 39.06, 50.0341, 60.986, 71.9231, 93.7789, 137.499, 181.253, 356.347", \
            "12.3881, 17.6184, 28.2687, 39.1166, 50.0348, 60.9779, 71.9307, 93.8466, 137.671, 181.445, 356.419", \
            "14.9742, 19.6709, 29.6635, 40.0667, 50.6607, 61.3593, 72.1244, 93.7917, 137.436, 181.222, 356.896", \
            "20.8606, 25.1198, 34.2145, 43.8943, 53.8529, 64.0052, 74.3187, 95.3224, 138.201, 181.56, 357.218", \
            "31.2015, 36.112, 45.4245, 54.4775, 63.5459, 72.8224, 82.3292, 101.933, 142.68, 184.554, 357.671", \
            "40.6427, 46.3443, 56.5573, 65.8541, 74.7661, 83.6726, 92.7055, 111.272, 150.115, 190.484, 359.813", \
            "49.7885, 56.083, 67.1267, 77.0083, 86.2007, 95.1297, 104.019, 122.052, 159.547, 198.606, 363.89", \
            "67.5607, 74.5695, 86.8254, 97.9893, 108.181, 117.719, 126.884, 144.804, 180.85, 218.039, 376.595", \
            "84.7836, 92.134, 105.223, 117.504, 128.709, 139.008, 148.678, 167.008, 202.607, 238.77, 392.66"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.6, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.93965, 13.6355, 23.0885, 32.6075, 42.1161, 51.6061, 61.0855, 80.0396, 117.989, 155.959, 307.415", \
            "9.63116, 14.0974, 23.3014, 32.6884, 42.1169, 51.5591, 61.0129, 79.953, 117.909, 155.866, 307.494", \
            "11.8757, 15.9195, 24.5494, 33.5686, 42.7717, 52.0616, 61.4008, 80.1785, 117.969, 155.877, 308.096", \
            "16.8047, 20.6357, 28.6497, 36.9622, 45.5825, 54.4201, 63.4059, 81.6555, 118.719, 156.144, 308.203", \
            "26.3565, 30.3062, 38.3159, 46.2883, 54.3168, 62.5022, 70.8526, 87.9505, 123.178, 159.278, 308.943", \
            "35.5542, 39.8452, 48.0263, 56.0401, 63.9347, 71.872, 79.9074, 96.2979, 130.138, 165.037, 311.239", \
            "44.4756, 49.139, 57.5307, 65.7244, 73.6993, 81.608, 89.531, 105.548, 138.411, 172.288, 314.992", \
            "61.605, 66.8913, 75.8532, 84.6015, 93.0181, 101.184, 109.189, 124.989, 156.658, 189.044, 326.185", \
            "78.2371, 83.9086, 93.5072, 102.884, 111.822, 120.352, 128.566, 144.435, 175.507, 206.986, 340.352"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.91547, 9.4313, 11.9188, 14.3625, 19.1861, 23.974, 33.5172, 43.0489, 62.1268, 81.1935, 119.204, 157.168", \
            "7.98443, 10.5203, 12.9299, 15.3342, 20.1483, 24.9354, 34.4629, 43.9858, 63.0624, 82.1429, 120.235, 158.315", \
            "9.9557, 12.7573, 15.2098, 17.5862, 22.3006, 27.0244, 36.5272, 46.06, 65.1297, 84.183, 122.28, 160.426", \
            "12.8081, 16.2512, 19.2372, 21.9659, 26.9781, 31.7445, 41.1406, 50.543, 69.4475, 88.45, 126.612, 164.836", \
            "15.117, 19.0689, 22.548, 25.7008, 31.2895, 36.357, 45.9489, 55.3359, 74.0677, 92.931, 131.002, 169.156", \
            "17.1165, 21.5001, 25.3626, 28.8673, 35.0372, 40.5233, 50.6012, 60.1888, 78.9171, 97.6153, 135.402, 173.313", \
            "20.6079, 25.7251, 30.1788, 34.2229, 41.3833, 47.7309, 59.1143, 69.5008, 88.7561, 107.312, 144.456, 181.716", \
            "23.7259, 29.4559, 34.3882, 38.8559, 46.792, 53.8606, 66.5221, 77.8959, 98.2094, 117.043, 153.956, 190.725", \
            "26.6048, 32.8618, 38.2109, 43.0409, 51.6076, 59.2548, 73.022, 85.3814, 107.048, 126.537, 163.741, 200.309", \
            "29.2978, 36.0201, 41.7431, 46.8962, 56.0075, 64.1434, 78.8722, 92.1582, 115.289, 135.668, 173.56, 210.195", \
            "34.2213, 41.77, 48.1533, 53.8784, 63.9592, 72.9616, 89.3795, 104.328, 130.324, 152.716, 192.64, 229.977"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.26973, 8.47377, 10.6353, 12.781, 17.031, 21.2583, 29.7187, 38.1897, 55.1293, 72.0311, 105.747, 139.52", \
            "7.19028, 9.44571, 11.5779, 13.6992, 17.9286, 22.1424, 30.5733, 39.0216, 55.9388, 72.8458, 106.612, 140.436", \
            "8.4951, 11.1944, 13.5028, 15.663, 19.8552, 24.0354, 32.4502, 40.887, 57.7662, 74.6599, 108.489, 142.384", \
            "9.91501, 13.3681, 16.3238, 18.9545, 23.6775, 28.082, 36.5719, 44.9085, 61.5705, 78.3852, 112.273, 146.167", \
            "10.7572, 14.743, 18.2202, 21.3355, 26.8163, 31.7115, 40.6828, 49.1694, 65.8195, 82.5476, 116.261, 149.891", \
            "11.2973, 15.735, 19.6018, 23.1007, 29.2783, 34.723, 44.4082, 53.2716, 70.1729, 86.879, 120.345, 153.625", \
            "11.8408, 17.0416, 21.5018, 25.574, 32.86, 39.2926, 50.5237, 60.4339, 78.3725, 95.3414, 128.55, 161.285", \
            "11.9277, 17.7349, 22.6908, 27.2164, 35.3414, 42.5489, 55.1593, 66.1936, 85.5842, 103.236, 136.778, 169.382", \
            "11.725, 18.0292, 23.4338, 28.3545, 37.1609, 44.9855, 58.7651, 70.8664, 91.8849, 110.528, 144.95, 177.826", \
            "11.3495, 18.0823, 23.8944, 29.1665, 38.5566, 46.9004, 61.6892, 74.7696, 97.4397, 117.238, 152.918, 186.373", \
            "10.3888, 17.8529, 24.3547, 30.2173, 40.5926, 49.8157, 66.3217, 81.11, 106.87, 129.075, 167.818, 202.999"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.62135, 15.0664, 20.5865, 26.0684, 36.9773, 47.8774, 69.7169, 91.611, 135.469, 179.285, 266.707, 354.051", \
            "10.2971, 15.3388, 20.6737, 26.0634, 36.9048, 47.787, 69.6182, 91.5152, 135.377, 179.191, 266.616, 354.007", \
            "13.0544, 17.5105, 22.3506, 27.3949, 37.825, 48.4569, 69.9751, 91.7019, 135.425, 179.209, 266.711, 354.334", \
            "18.7288, 23.2942, 27.6358, 32.0812, 41.5119, 51.4284, 72.0038, 93.1265, 136.103, 179.478, 266.84, 354.884", \
            "23.54, 28.7411, 33.2429, 37.5678, 46.5031, 55.8985, 75.5708, 95.9158, 137.649, 180.185, 266.756, 354.647", \
            "28.0652, 33.8244, 38.692, 43.1795, 52.0821, 61.2257, 80.192, 99.7903, 140.249, 181.88, 267.397, 354.745", \
            "36.8479, 43.3323, 48.8935, 53.9321, 63.4208, 72.6083, 90.8465, 109.38, 147.839, 187.906, 271.208, 356.951", \
            "45.4375, 52.3465, 58.3987, 63.9585, 74.2621, 83.848, 102.053, 120.081, 157.272, 196.138, 277.405, 361.415", \
            "53.8959, 61.0957, 67.5011, 73.4942, 84.5917, 94.697, 113.258, 131.153, 167.572, 205.509, 285.02, 367.426", \
            "62.2711, 69.6839, 76.3681, 82.7281, 94.5523, 105.202, 124.307, 142.279, 178.245, 215.466, 293.502, 374.486", \
            "78.8532, 86.564, 93.7161, 100.698, 113.788, 125.465, 145.8, 164.199, 199.823, 236.102, 311.901, 390.544"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.89954, 13.6457, 18.3839, 23.1144, 32.5827, 42.0581, 61.0275, 80.0247, 118.042, 155.991, 231.709, 307.505", \
            "9.86561, 14.1931, 18.7094, 23.2926, 32.585, 41.9666, 60.8554, 79.8401, 117.899, 155.903, 231.684, 307.464", \
            "12.8378, 16.6505, 20.7733, 25.047, 33.8632, 42.8929, 61.334, 80.0768, 117.929, 155.891, 231.764, 307.741", \
            "18.368, 22.3834, 26.3433, 30.3222, 38.4313, 46.7924, 64.1575, 82.1042, 118.898, 156.268, 231.815, 308.06", \
            "23.0517, 27.6542, 31.8478, 35.8641, 43.7752, 51.8053, 68.4242, 85.6241, 121.121, 157.548, 232.067, 307.907", \
            "27.5835, 32.6481, 37.1028, 41.271, 49.2952, 57.2587, 73.4564, 90.0919, 124.475, 159.998, 233.305, 308.365", \
            "36.5226, 42.1752, 47.0642, 51.6101, 60.1995, 68.4099, 84.4067, 100.421, 133.304, 167.407, 238.347, 311.458", \
            "45.1983, 51.2698, 56.5246, 61.4375, 70.6672, 79.2865, 95.5308, 111.389, 143.532, 176.704, 245.699, 316.933", \
            "53.6307, 60.0771, 65.676, 70.9278, 80.7497, 89.7881, 106.464, 122.43, 154.316, 186.919, 254.439, 324.093", \
            "61.9192, 68.7021, 74.6297, 80.1935, 90.549, 99.9862, 117.164, 133.372, 165.276, 197.549, 263.978, 332.365", \
            "78.3414, 85.6524, 92.1766, 98.3, 109.602, 119.777, 137.986, 154.798, 187.075, 219.085, 284.163, 350.791"\
          );
        }
      }
    }
  }
}
