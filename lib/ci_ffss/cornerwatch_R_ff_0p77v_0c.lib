/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_ff_0p77v_0c) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  operating_conditions (ff_0p77v_0c) {
    process : 1;
    voltage : 0.77;
    temperature : 0;
  }
  default_operating_conditions : ff_0p77v_0c;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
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
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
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
      capacitance : 0.573418;
      rise_capacitance : 0.573386;
      fall_capacitance : 0.573418;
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
            "13.0507, 15.4002, 19.5527, 27.484, 43.0992, 73.8571, 136.021", \
            "14.4667, 16.8507, 20.9666, 28.7906, 44.3186, 75.129, 137.478", \
            "17.1157, 19.5255, 23.6592, 31.5025, 47.0507, 77.9068, 140.237", \
            "21.3558, 23.8342, 28.0166, 35.8929, 51.4805, 82.3891, 144.582", \
            "24.6165, 27.1544, 31.3708, 39.2441, 54.8328, 85.7769, 147.892", \
            "27.2843, 29.8727, 34.1222, 41.9877, 57.5603, 88.5143, 150.577", \
            "31.0848, 33.751, 38.0656, 45.9312, 61.4706, 92.4058, 154.38", \
            "34.9972, 37.7512, 42.1581, 50.0505, 65.5641, 96.4585, 158.316", \
            "39.8664, 42.7312, 47.2782, 55.2471, 70.7636, 101.617, 163.322", \
            "44.9114, 47.8769, 52.5752, 60.6656, 76.2386, 107.103, 168.71"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5853, 15.8669, 19.7368, 26.9415, 40.9317, 68.366, 124.249", \
            "15.0592, 17.3681, 21.2146, 28.3272, 42.2279, 69.7145, 125.836", \
            "17.9442, 20.283, 24.1563, 31.2918, 45.2191, 72.7649, 128.859", \
            "22.8934, 25.3591, 29.2949, 36.4364, 50.3872, 77.9963, 133.904", \
            "26.8223, 29.3985, 33.4038, 40.5524, 54.5073, 82.1705, 137.98", \
            "30.1055, 32.7636, 36.8438, 44.0216, 57.9793, 85.6679, 141.405", \
            "34.9396, 37.6993, 41.9091, 49.1702, 63.1378, 90.8173, 146.414", \
            "40.1758, 43.0265, 47.3866, 54.772, 68.7616, 96.3921, 151.787", \
            "47.114, 50.0671, 54.6165, 62.1802, 76.222, 103.793, 158.932", \
            "54.7836, 57.8308, 62.555, 70.3008, 84.4386, 112.026, 167.019"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.72849, 11.8169, 20.2972, 37.3838, 71.8951, 141.751, 281.546", \
            "7.77648, 11.8084, 20.2294, 37.31, 71.8852, 141.738, 281.167", \
            "7.97365, 11.9412, 20.3133, 37.3978, 71.9773, 141.718, 280.86", \
            "8.54191, 12.4252, 20.6385, 37.5734, 72.0535, 141.735, 280.939", \
            "9.14377, 12.9642, 21.0143, 37.7545, 72.0993, 141.756, 281.127", \
            "9.727, 13.4955, 21.4017, 37.9544, 72.1585, 141.775, 281.267", \
            "10.683, 14.3762, 22.0754, 38.3405, 72.3087, 141.815, 281.402", \
            "11.8006, 15.4133, 22.9084, 38.8772, 72.575, 141.898, 281.463", \
            "13.3426, 16.8496, 24.1144, 39.7443, 73.0963, 142.11, 281.502", \
            "15.0675, 18.4592, 25.5179, 40.8535, 73.8686, 142.514, 281.612"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.15523, 10.6257, 17.6495, 31.8923, 60.7164, 118.968, 236.457", \
            "7.16309, 10.5942, 17.5825, 31.8059, 60.6652, 118.948, 236.166", \
            "7.30893, 10.6947, 17.67, 31.8903, 60.7248, 118.936, 235.897", \
            "7.9503, 11.2863, 18.1119, 32.1406, 60.8142, 118.965, 235.964", \
            "8.65645, 11.966, 18.6389, 32.4588, 60.9564, 119.024, 236.12", \
            "9.32356, 12.6167, 19.166, 32.8045, 61.1391, 119.1, 236.23", \
            "10.3792, 13.654, 20.0438, 33.4227, 61.5038, 119.25, 236.322", \
            "11.5727, 14.8294, 21.0798, 34.2042, 62.0095, 119.473, 236.347", \
            "13.1824, 16.4088, 22.5174, 35.3635, 62.8284, 119.881, 236.357", \
            "14.9625, 18.1413, 24.1324, 36.7519, 63.8973, 120.506, 236.464"\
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
      capacitance : 0.678057;
      rise_capacitance : 0.677984;
      fall_capacitance : 0.678057;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "4.93963, 6.92547, 8.88708, 10.8339, 14.2282, 18.5771, 24.3455, 33.8938, 45.3, 64.2925, 125.731", \
            "6.35659, 8.46366, 10.4463, 12.3892, 15.7532, 20.0544, 25.7779, 35.306, 46.7418, 65.8573, 127.897", \
            "8.59003, 11.1807, 13.3866, 15.4306, 18.8476, 23.139, 28.8288, 38.3345, 49.8013, 69.0355, 131.392", \
            "11.7061, 15.4404, 18.3786, 20.8806, 24.7247, 29.2241, 34.9689, 44.443, 55.8818, 75.1165, 137.107", \
            "14.044, 18.7069, 22.3483, 25.3827, 29.8613, 34.8259, 40.875, 50.5267, 62.0031, 81.1962, 142.651", \
            "15.9951, 21.3731, 25.6009, 29.1313, 34.2866, 39.8407, 46.3622, 56.3928, 68.0404, 87.2913, 148.411", \
            "18.8645, 25.1889, 30.2309, 34.5098, 40.8015, 47.4819, 55.0375, 66.0588, 78.2846, 97.9117, 158.998", \
            "21.9592, 29.2217, 35.0925, 40.17, 47.7643, 55.864, 64.867, 77.4616, 90.7518, 111.238, 173.071", \
            "26.0743, 34.5358, 41.4855, 47.5978, 56.9114, 66.9841, 78.1481, 93.3139, 108.536, 130.807, 194.903", \
            "30.7067, 40.4934, 48.6599, 55.9047, 67.0674, 79.2905, 92.8992, 111.161, 128.914, 153.794, 221.836"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "4.61174, 6.34701, 8.10045, 9.83792, 12.8558, 16.7214, 21.8686, 30.4345, 40.6981, 57.7657, 112.714", \
            "5.87133, 7.78798, 9.57333, 11.3177, 14.3285, 18.1688, 23.281, 31.8121, 42.0673, 59.1907, 114.61", \
            "7.74042, 10.199, 12.224, 14.087, 17.1871, 21.0532, 26.1462, 34.6247, 44.8435, 61.9821, 117.617", \
            "10.1151, 13.6797, 16.4573, 18.8244, 22.4533, 26.6461, 31.8997, 40.422, 50.6216, 67.7198, 122.924", \
            "11.7923, 16.2151, 19.6802, 22.5861, 26.8952, 31.6421, 37.3176, 46.1571, 56.4788, 73.5716, 128.172", \
            "13.1206, 18.2228, 22.2513, 25.6356, 30.6136, 35.9823, 42.2085, 51.5571, 62.1561, 79.3858, 133.644", \
            "14.9001, 20.9557, 25.7746, 29.8641, 35.9069, 42.3678, 49.6705, 60.1656, 71.526, 89.3314, 143.729", \
            "16.5753, 23.6139, 29.2502, 34.0847, 41.3074, 49.0668, 57.7615, 69.9116, 82.5329, 101.505, 157.13", \
            "18.5492, 26.7983, 33.4726, 39.2529, 47.9959, 57.4966, 68.1699, 82.8751, 97.6518, 118.897, 177.802", \
            "20.6644, 30.1116, 37.8695, 44.6364, 54.9665, 66.3214, 79.1788, 96.8698, 114.365, 138.767, 203.017"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.13595, 10.2584, 14.5466, 18.8743, 26.4636, 36.1973, 49.1256, 70.6073, 96.3665, 139.333, 276.778", \
            "7.25449, 11.0184, 15.0103, 19.1481, 26.5628, 36.2103, 49.1111, 70.6083, 96.3952, 139.386, 277.126", \
            "9.54017, 13.1199, 16.7381, 20.5394, 27.5066, 36.7735, 49.366, 70.6134, 96.3354, 139.516, 278.661", \
            "13.3481, 17.474, 21.1003, 24.6827, 31.0851, 39.6039, 51.3416, 71.5289, 96.446, 139.062, 278.806", \
            "16.3762, 21.2645, 25.3186, 29.0809, 35.4562, 43.6539, 54.8218, 74.0739, 98.0605, 139.569, 277.508", \
            "18.9706, 24.5811, 29.154, 33.247, 39.8887, 48.096, 59.0212, 77.6827, 100.946, 141.389, 276.785", \
            "22.9317, 29.6353, 35.0861, 39.839, 47.2238, 55.8643, 66.8684, 85.1375, 107.639, 146.644, 277.648", \
            "27.4318, 35.2984, 41.7312, 47.2961, 55.7495, 65.2442, 76.8008, 95.2247, 117.341, 155.164, 281.6", \
            "33.7725, 43.1318, 50.8352, 57.4969, 67.503, 78.4044, 91.0917, 110.287, 132.397, 169.264, 290.828", \
            "41.3467, 52.3087, 61.3665, 69.1991, 80.8896, 93.3842, 107.455, 127.799, 150.28, 186.722, 304.593"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "5.13783, 8.55302, 12.085, 15.6581, 21.9535, 30.0618, 40.8485, 58.7606, 80.2165, 115.984, 230.462", \
            "6.20463, 9.34995, 12.6161, 16.0044, 22.1058, 30.0846, 40.7865, 58.6439, 80.0814, 115.859, 230.818", \
            "8.32931, 11.4051, 14.3967, 17.5047, 23.1986, 30.8042, 41.184, 58.7553, 80.068, 115.891, 231.672", \
            "11.7528, 15.4799, 18.6781, 21.7249, 27.0269, 34.0055, 43.6288, 60.2427, 80.8071, 116.028, 231.74", \
            "14.5601, 18.9949, 22.6679, 25.9648, 31.3467, 38.1002, 47.2466, 63.0423, 82.7796, 117, 230.909", \
            "17.0519, 22.0734, 26.2037, 29.825, 35.513, 42.3457, 51.3344, 66.6505, 85.7644, 119.048, 230.662", \
            "20.9487, 26.7939, 31.5948, 35.7751, 42.1864, 49.5408, 58.7578, 73.883, 92.4038, 124.46, 232.26", \
            "25.4381, 32.1621, 37.6689, 42.4915, 49.8785, 58.156, 68.104, 83.6491, 101.998, 133.119, 237.08", \
            "31.8374, 39.7572, 46.2153, 51.9082, 60.6812, 70.4088, 81.704, 98.386, 117.034, 147.532, 247.592", \
            "39.5828, 48.8587, 56.4317, 63.106, 73.3982, 84.7327, 97.594, 115.768, 135.096, 165.515, 262.866"\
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
      capacitance : 0.540957;
      rise_capacitance : 0.540957;
      fall_capacitance : 0.529281;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.568089;
      rise_capacitance : 0.568058;
      fall_capacitance : 0.568089;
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.80227, 7.28949, 8.59972, 10.2632, 13.1648, 16.0378, 21.0651, 27.54, 36.1556, 50.4533, 67.6208, 96.5611", \
            "7.26739, 8.86205, 10.1771, 11.8161, 14.6713, 17.5142, 22.5182, 29.0003, 37.6726, 52.1345, 69.5418, 98.8681", \
            "9.79745, 11.6893, 13.1266, 14.836, 17.7144, 20.533, 25.4749, 31.8952, 40.5207, 54.9426, 72.2941, 101.404", \
            "13.5685, 16.1172, 18.0177, 20.1704, 23.53, 26.5986, 31.7209, 38.1666, 46.6831, 60.7972, 77.7066, 105.956", \
            "16.4404, 19.5341, 21.8796, 24.5147, 28.5125, 32.0162, 37.6037, 44.3407, 52.9833, 67.0406, 83.7374, 111.504", \
            "18.8596, 22.3894, 25.1056, 28.1637, 32.7742, 36.7446, 42.9012, 50.0824, 59.0458, 73.3212, 90.0681, 117.711", \
            "22.9644, 27.1794, 30.4795, 34.2176, 39.8755, 44.7181, 52.0654, 60.3328, 70.2637, 85.4895, 102.832, 130.866", \
            "26.5213, 31.2897, 35.0534, 39.3279, 45.8433, 51.4506, 59.9399, 69.3687, 80.4499, 96.9482, 115.213, 144.067", \
            "32.0618, 37.6301, 42.0578, 47.0947, 54.8486, 61.6071, 71.9138, 83.31, 96.4504, 115.357, 135.482, 166.164", \
            "38.4926, 44.9117, 50.0493, 55.9133, 65.0181, 73.0466, 85.3961, 99.0578, 114.64, 136.515, 159.049, 192.258"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.35358, 6.88611, 8.24113, 9.95446, 12.9355, 15.8896, 21.0729, 27.7676, 36.6906, 51.5026, 69.2638, 99.1312", \
            "6.25665, 7.90302, 9.28454, 10.9996, 13.9655, 16.905, 22.0711, 28.7587, 37.7008, 52.6041, 70.5307, 100.707", \
            "7.57966, 9.45666, 10.9475, 12.7529, 15.8109, 18.7951, 23.9852, 30.6652, 39.5808, 54.4354, 72.2944, 102.291", \
            "9.29057, 11.6945, 13.5261, 15.678, 19.1582, 22.3926, 27.7944, 34.5493, 43.4286, 58.1004, 75.6601, 105.035", \
            "10.4281, 13.3667, 15.5459, 18.0559, 22.0104, 25.5731, 31.3327, 38.3223, 47.3232, 61.996, 79.4294, 108.463", \
            "11.2439, 14.67, 17.1672, 20.0069, 24.4181, 28.3257, 34.5096, 41.8365, 51.0883, 65.9418, 83.4243, 112.37", \
            "12.2503, 16.4939, 19.5488, 22.9759, 28.2307, 32.8182, 39.9172, 48.0677, 58.0398, 73.5858, 91.4964, 120.728", \
            "12.7529, 17.6416, 21.1733, 25.1141, 31.1279, 36.3536, 44.3644, 53.4019, 64.2185, 80.6714, 99.2397, 129.086", \
            "13.0882, 18.8224, 23.0369, 27.7357, 34.8971, 41.1142, 50.5935, 61.132, 73.4561, 91.6333, 111.552, 142.803", \
            "13.2038, 19.7041, 24.5817, 30.0477, 38.404, 45.6745, 56.7524, 68.9847, 83.0872, 103.415, 125.121, 158.356"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.02008, 10.1814, 12.9892, 16.6096, 23.0682, 29.525, 40.7883, 55.2342, 74.5026, 106.687, 145.399, 210.083", \
            "7.83347, 10.7954, 13.441, 16.9148, 23.2401, 29.6535, 40.9263, 55.4267, 74.7671, 107.059, 145.954, 211.204", \
            "9.96795, 12.7292, 15.107, 18.2835, 24.2322, 30.3942, 41.3748, 55.6282, 74.7602, 106.939, 146.016, 212.109", \
            "13.7529, 16.877, 19.2663, 22.2688, 27.7366, 33.3967, 43.6037, 57.074, 75.4457, 106.843, 145.475, 211.436", \
            "16.8997, 20.5964, 23.289, 26.4532, 31.8692, 37.3044, 47.0334, 59.9258, 77.6431, 108.15, 145.881, 210.497", \
            "19.6639, 23.8769, 26.9293, 30.3844, 36.0046, 41.4429, 51.0044, 63.5911, 80.8709, 110.627, 147.424, 210.427", \
            "24.3976, 29.4307, 33.1965, 37.3593, 43.7512, 49.5828, 59.3977, 71.9433, 88.8679, 117.638, 152.92, 213.041", \
            "28.4575, 34.1231, 38.5449, 43.4366, 50.7689, 57.2174, 67.6719, 80.594, 97.5903, 125.899, 160.167, 218.144", \
            "34.7982, 41.3471, 46.7617, 52.816, 61.7728, 69.4034, 81.2583, 95.2207, 112.803, 140.995, 174.295, 229.865", \
            "42.4212, 49.9269, 56.3674, 63.6505, 74.4106, 83.4401, 97.0646, 112.455, 131.029, 159.648, 192.539, 246.515"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.28161, 9.41352, 12.1911, 15.7847, 22.1969, 28.6026, 39.7774, 54.1231, 73.2684, 105.217, 143.558, 207.509", \
            "6.8667, 9.93308, 12.5861, 16.049, 22.3289, 28.6829, 39.8461, 54.2103, 73.3672, 105.301, 143.652, 207.812", \
            "8.21538, 11.2291, 13.7323, 17.0139, 23.0521, 29.2408, 40.2126, 54.4154, 73.4318, 105.284, 143.768, 208.538", \
            "10.787, 13.924, 16.4348, 19.6308, 25.3989, 31.283, 41.7657, 55.4651, 73.9975, 105.389, 143.69, 208.616", \
            "13.2725, 16.5831, 19.2236, 22.4916, 28.2122, 33.9492, 44.121, 57.4392, 75.5365, 106.354, 144.124, 208.35", \
            "15.6762, 19.1503, 21.9388, 25.329, 31.1188, 36.8265, 46.8622, 59.9605, 77.7503, 108.059, 145.235, 208.512", \
            "20.1767, 23.9562, 27.0423, 30.7252, 36.8141, 42.6552, 52.7367, 65.7226, 83.2032, 112.782, 148.928, 210.383", \
            "24.3081, 28.3881, 31.767, 35.7615, 42.2343, 48.3225, 58.6549, 71.7606, 89.1786, 118.336, 153.739, 213.754", \
            "30.9179, 35.5396, 39.415, 43.9479, 51.1308, 57.7235, 68.6476, 82.1665, 99.7395, 128.593, 163.207, 221.521", \
            "38.7131, 44.0561, 48.5231, 53.6939, 61.7421, 68.9706, 80.6688, 94.7827, 112.717, 141.58, 175.754, 232.86"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.20561, 6.70663, 8.01249, 9.6912, 12.6568, 15.6015, 20.7213, 27.2508, 35.8827, 50.17, 67.3116, 96.1541", \
            "6.43671, 8.20155, 9.59149, 11.2861, 14.2092, 17.1056, 22.1711, 28.6757, 37.3201, 51.6928, 68.9836, 98.0824", \
            "8.69477, 10.8308, 12.377, 14.169, 17.1355, 20.0151, 25.0348, 31.516, 40.183, 54.6476, 72.0389, 101.146", \
            "11.9009, 14.7439, 16.7993, 19.1264, 22.7222, 25.9306, 31.1705, 37.6979, 46.3257, 60.6713, 77.8671, 106.476", \
            "14.281, 17.7397, 20.2799, 23.1575, 27.5075, 31.2176, 36.9469, 43.7386, 52.4553, 66.7132, 83.6852, 111.843", \
            "16.2822, 20.2635, 23.2049, 26.5394, 31.5612, 35.7851, 42.1234, 49.354, 58.3423, 72.7158, 89.6383, 117.6", \
            "19.2752, 24.011, 27.5169, 31.4864, 37.488, 42.5467, 50.0301, 58.2569, 68.0354, 83.0385, 100.26, 128.378", \
            "22.5626, 28.0831, 32.1768, 36.8021, 43.8418, 49.845, 58.7571, 68.4009, 79.4844, 95.7685, 113.831, 142.73", \
            "26.9885, 33.5052, 38.3618, 43.8457, 52.2472, 59.5044, 70.3956, 82.1638, 95.3988, 114.052, 133.886, 164.647", \
            "31.9881, 39.5783, 45.2677, 51.7064, 61.6176, 70.2443, 83.2959, 97.4501, 113.248, 134.986, 157.353, 190.96"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.23609, 6.75938, 8.07669, 9.78299, 12.8145, 15.8302, 21.079, 27.7861, 36.6728, 51.4141, 69.1304, 98.9751", \
            "6.33071, 8.13484, 9.53186, 11.2399, 14.2141, 17.183, 22.3951, 29.0967, 38.0037, 52.8114, 70.6259, 100.621", \
            "8.14018, 10.3818, 11.9854, 13.8225, 16.8562, 19.8085, 24.9681, 31.6372, 40.5586, 55.4562, 73.3799, 103.389", \
            "10.376, 13.3356, 15.5109, 17.965, 21.7367, 25.0818, 30.5149, 37.2561, 46.1495, 60.9339, 78.6694, 108.187", \
            "11.8625, 15.4048, 18.0603, 21.0837, 25.6734, 29.5867, 35.5986, 42.6714, 51.6906, 66.3842, 83.8574, 112.857", \
            "12.9826, 17.0365, 20.0774, 23.5456, 28.8215, 33.2898, 39.9923, 47.5833, 56.9316, 71.7667, 89.1759, 117.936", \
            "14.3826, 19.2193, 22.8185, 26.8968, 33.1355, 38.4661, 46.4082, 55.1195, 65.3809, 80.9572, 98.7176, 127.652", \
            "15.5574, 21.2284, 25.4408, 30.1675, 37.4138, 43.6821, 53.0962, 63.3289, 75.0473, 92.111, 110.872, 140.732", \
            "16.7741, 23.4384, 28.45, 34.0389, 42.5954, 50.0619, 61.4152, 73.8261, 87.8661, 107.624, 128.476, 160.544", \
            "18.0205, 25.6076, 31.4149, 37.912, 47.8623, 56.5777, 69.9434, 84.6882, 101.387, 124.545, 148.311, 183.7"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.92799, 9.0408, 11.821, 15.417, 21.8635, 28.3347, 39.6346, 54.1051, 73.3739, 105.541, 144.217, 208.655", \
            "6.62308, 9.43939, 12.0673, 15.5384, 21.8729, 28.3051, 39.6103, 54.1299, 73.461, 105.677, 144.373, 208.945", \
            "8.88101, 11.46, 13.8326, 17.0229, 22.9699, 29.1098, 40.0425, 54.2405, 73.314, 105.395, 144.249, 209.483", \
            "12.8406, 15.9751, 18.3834, 21.377, 26.7701, 32.3437, 42.4352, 55.8238, 74.1591, 105.544, 144.032, 209.085", \
            "15.8467, 19.8088, 22.5806, 25.7484, 31.0813, 36.4288, 46.0644, 58.9225, 76.6673, 107.233, 144.845, 208.493", \
            "18.3359, 23.0438, 26.2571, 29.7638, 35.3445, 40.7224, 50.2219, 62.8055, 80.1466, 109.997, 146.692, 208.725", \
            "22.0672, 27.7792, 31.7369, 35.9473, 42.2897, 48.0554, 57.797, 70.3312, 87.3356, 116.303, 151.672, 211.199", \
            "26.3331, 32.9107, 37.6703, 42.7607, 50.2531, 56.7748, 67.2731, 80.2018, 97.2229, 125.611, 159.828, 216.964", \
            "32.5471, 39.982, 45.7078, 51.9779, 61.1899, 68.9822, 80.9391, 94.8598, 112.367, 140.555, 173.794, 228.55", \
            "40.3028, 48.551, 55.233, 62.7318, 73.8293, 83.0899, 96.8326, 112.092, 130.452, 158.919, 191.647, 244.671"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.32394, 9.4235, 12.1757, 15.7338, 22.1246, 28.5505, 39.7758, 54.1384, 73.2378, 105.085, 143.369, 207.24", \
            "7.19867, 10.0272, 12.609, 16.0039, 22.2182, 28.5598, 39.7467, 54.1371, 73.2969, 105.217, 143.554, 207.575", \
            "9.39, 12.0869, 14.4937, 17.6708, 23.5245, 29.5478, 40.2878, 54.2761, 73.1171, 104.879, 143.397, 208.085", \
            "12.83, 16.1542, 18.7809, 21.9994, 27.5952, 33.2002, 43.1751, 56.329, 74.3461, 105.253, 143.231, 207.464", \
            "15.5005, 19.5373, 22.5453, 26.0303, 31.7593, 37.2868, 46.9531, 59.6508, 77.0916, 107.12, 144.109, 206.758", \
            "17.8467, 22.4688, 25.8388, 29.632, 35.6545, 41.2936, 50.9505, 63.4835, 80.6047, 109.978, 146.065, 207.092", \
            "21.5688, 26.9634, 30.8762, 35.193, 41.8489, 47.8869, 57.9171, 70.5935, 87.5877, 116.316, 151.258, 209.989", \
            "25.9867, 32.0836, 36.5679, 41.4955, 48.9988, 55.6773, 66.4916, 79.745, 97.0247, 125.534, 159.643, 216.398", \
            "32.4805, 39.3487, 44.5619, 50.3364, 59.0956, 66.7812, 78.925, 93.3041, 111.389, 140.2, 173.819, 228.857", \
            "40.5163, 48.1646, 54.1542, 60.8743, 71.0673, 79.9116, 93.598, 109.332, 128.509, 158.082, 191.717, 245.763"\
          );
        }
      }
    }
  }
}
