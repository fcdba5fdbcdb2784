/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_ff_0p77v_0c) {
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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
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
      capacitance : 0.59231;
      rise_capacitance : 0.59231;
      fall_capacitance : 0.592276;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.0976, 13.1729, 16.7801, 23.6362, 37.1715, 64.004, 117.97", \
            "12.146, 14.2392, 17.8201, 24.6716, 38.216, 65.0644, 119.083", \
            "14.0475, 16.1522, 19.6962, 26.5403, 40.1343, 67.0336, 120.999", \
            "16.7856, 18.8714, 22.4377, 29.2848, 42.8828, 69.8, 123.725", \
            "20.1818, 22.2787, 25.96, 32.8673, 46.4072, 73.2572, 127.165", \
            "23.8896, 26.1645, 30.053, 37.0388, 50.5117, 77.39, 131.35", \
            "25.8237, 28.2289, 32.2596, 39.3032, 52.7937, 79.7721, 133.792", \
            "27.594, 30.1021, 34.2677, 41.4003, 54.9793, 82.0984, 136.176"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.4044, 13.4304, 16.8216, 23.0728, 35.2744, 59.3999, 108.106", \
            "12.5707, 14.6067, 17.9866, 24.2388, 36.4598, 60.6252, 109.424", \
            "14.9223, 16.9694, 20.3175, 26.5577, 38.8153, 63.0165, 111.762", \
            "18.6375, 20.7144, 24.1325, 30.4113, 42.6626, 66.8662, 115.595", \
            "24.0333, 26.1803, 29.8048, 36.2141, 48.4466, 72.6044, 121.265", \
            "32.1434, 34.4903, 38.3981, 44.938, 57.1542, 81.3115, 129.801", \
            "37.9517, 40.4343, 44.5138, 51.1581, 63.4384, 87.7126, 136.212", \
            "44.4087, 47.0233, 51.2766, 58.0815, 70.5363, 95.0653, 143.753"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.91503, 10.5905, 17.9871, 33.1817, 64.0223, 126.081, 250.972", \
            "6.91585, 10.6146, 17.9687, 33.1854, 64.01, 126.094, 250.838", \
            "7.1759, 10.8523, 18.1239, 33.333, 64.0708, 126.12, 250.695", \
            "7.77757, 11.4026, 18.5346, 33.6138, 64.2235, 126.199, 250.742", \
            "8.87871, 12.4335, 19.3662, 34.1227, 64.4537, 126.239, 250.833", \
            "10.8701, 14.3388, 21.0369, 35.2694, 65.079, 126.444, 250.905", \
            "12.4579, 15.8638, 22.4409, 36.3809, 65.8603, 126.898, 251.121", \
            "14.3342, 17.6562, 24.1252, 37.8273, 67.0161, 127.724, 251.642"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.46933, 9.61974, 15.8188, 28.5498, 54.5591, 107.037, 213.125", \
            "6.45517, 9.62248, 15.8124, 28.5708, 54.5744, 107.076, 213.002", \
            "6.7656, 9.86765, 15.9813, 28.688, 54.5938, 107.111, 212.791", \
            "7.51892, 10.552, 16.5514, 29.0932, 54.8088, 107.205, 212.733", \
            "8.7808, 11.7677, 17.6225, 29.8846, 55.2598, 107.32, 212.826", \
            "10.8635, 13.7716, 19.4454, 31.2545, 56.0928, 107.671, 213.028", \
            "12.4992, 15.3333, 20.9338, 32.5238, 57.0359, 108.217, 213.221", \
            "14.4513, 17.2008, 22.749, 34.1977, 58.4417, 109.195, 213.687"\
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
      capacitance : 0.706353;
      rise_capacitance : 0.706344;
      fall_capacitance : 0.706353;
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
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.24083, 5.9826, 7.50779, 9.43161, 12.7904, 16.1241, 21.9627, 29.4868, 39.4962, 56.0868, 75.9777, 109.471", \
            "5.35255, 7.28538, 8.82104, 10.7129, 14.0269, 17.343, 23.1691, 30.6822, 40.6944, 57.3277, 77.2812, 110.849", \
            "6.94918, 9.32111, 11.0518, 13.0723, 16.4702, 19.7987, 25.5996, 33.0678, 43.0418, 59.6835, 79.7099, 113.363", \
            "9.29304, 12.3728, 14.6155, 17.1502, 21.1232, 24.7374, 30.7034, 38.1722, 48.1052, 64.7448, 84.8037, 118.333", \
            "11.179, 14.7723, 17.427, 20.4475, 25.1129, 29.2026, 35.6322, 43.3398, 53.3701, 70.0108, 89.9654, 123.149", \
            "12.8204, 16.8288, 19.8032, 23.2155, 28.5044, 33.0885, 40.0969, 48.2008, 58.4704, 75.2248, 95.1281, 128.039", \
            "15.354, 19.9669, 23.3718, 27.2982, 33.4506, 38.791, 46.8173, 55.7799, 66.72, 84.0004, 104.094, 136.9", \
            "18.2368, 23.4827, 27.3156, 31.7297, 38.7036, 44.8117, 54.0032, 64.1358, 76.1787, 94.5576, 115.316, 148.552", \
            "21.6654, 27.5974, 31.9036, 36.8497, 44.6852, 51.6092, 62.1341, 73.7595, 87.3762, 107.536, 129.573, 163.968", \
            "26.6597, 33.563, 38.5683, 44.3043, 53.3718, 61.44, 73.8735, 87.7342, 103.85, 127.082, 151.594, 188.582"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "3.91494, 5.48374, 6.85331, 8.57898, 11.5926, 14.5836, 19.8296, 26.6126, 35.6549, 50.6339, 68.5545, 98.6812", \
            "4.7798, 6.5814, 7.98518, 9.69798, 12.6907, 15.6804, 20.9229, 27.6813, 36.6962, 51.6769, 69.6346, 99.8297", \
            "5.8056, 8.14578, 9.81014, 11.7137, 14.8627, 17.9033, 23.1411, 29.8427, 38.7925, 53.7613, 71.8016, 102.115", \
            "6.93679, 10.0463, 12.2825, 14.791, 18.677, 22.1366, 27.6981, 34.5089, 43.4731, 58.4548, 76.5136, 106.637", \
            "7.62947, 11.2651, 13.9142, 16.9255, 21.578, 25.6118, 31.8071, 39.0196, 48.2002, 63.2522, 81.2025, 110.899", \
            "8.10075, 12.1625, 15.119, 18.5113, 23.8029, 28.3784, 35.2636, 43.0089, 52.5663, 67.8625, 85.8188, 115.24", \
            "8.55585, 13.2523, 16.6405, 20.5326, 26.6764, 32.0294, 40.0269, 48.7978, 59.2522, 75.3685, 93.7313, 123.226", \
            "8.67644, 14.0447, 17.9127, 22.3187, 29.2836, 35.4, 44.595, 54.6494, 66.42, 84.0013, 103.393, 133.733", \
            "8.4373, 14.5102, 18.9456, 23.9565, 31.8103, 38.7257, 49.231, 60.8193, 74.3223, 94.0595, 115.195, 147.322", \
            "7.84284, 14.812, 20.0216, 25.8857, 34.966, 42.9566, 55.2457, 69.0026, 85.0867, 108.284, 132.493, 168.143"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.69183, 9.30085, 12.5953, 16.8722, 24.5197, 32.1847, 45.6091, 62.8782, 85.9, 124.216, 170.09, 246.366", \
            "6.72767, 10.1429, 13.2394, 17.3065, 24.6964, 32.208, 45.5046, 62.7312, 85.7696, 124.134, 170.03, 246.393", \
            "8.87291, 12.2849, 15.1893, 18.9879, 25.9718, 33.1754, 46.0938, 63.0126, 85.8101, 123.989, 169.879, 246.669", \
            "12.431, 16.4629, 19.5183, 23.258, 29.8674, 36.6182, 48.8037, 64.9472, 86.9505, 124.286, 169.795, 246.98", \
            "15.3888, 20.0839, 23.4719, 27.4085, 34.0646, 40.6935, 52.5175, 68.1191, 89.4316, 125.866, 170.729, 247.534", \
            "18.0668, 23.3077, 27.0299, 31.2293, 38.1276, 44.8399, 56.5932, 71.9083, 92.73, 128.376, 172.5, 248.479", \
            "22.4164, 28.3734, 32.6225, 37.3103, 44.8062, 51.8842, 63.8839, 79.085, 99.4214, 134.031, 176.947, 251.184", \
            "27.6978, 34.2753, 39.0983, 44.3933, 52.7307, 60.4095, 73.012, 88.4495, 108.62, 142.468, 184.223, 256.427", \
            "34.5246, 41.6452, 47.1087, 53.1552, 62.5691, 71.0458, 84.5608, 100.582, 120.956, 154.458, 195.31, 265.529", \
            "45.7919, 53.5759, 59.9226, 67.0701, 78.0595, 87.7005, 102.623, 119.725, 140.801, 174.506, 214.799, 283.102"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.86739, 7.88937, 10.6321, 14.1944, 20.5893, 27.0231, 38.319, 52.863, 72.2431, 104.474, 143.068, 207.353", \
            "5.98632, 8.89105, 11.4678, 14.8191, 20.9209, 27.1698, 38.303, 52.7709, 72.1256, 104.362, 142.995, 207.515", \
            "8.08671, 11.1206, 13.6096, 16.7551, 22.4652, 28.3837, 39.0905, 53.1961, 72.2503, 104.234, 142.814, 207.687", \
            "11.4857, 15.1163, 17.8734, 21.1285, 26.6722, 32.2374, 42.2587, 55.5759, 73.8087, 104.904, 142.99, 207.851", \
            "14.5075, 18.6583, 21.7306, 25.2581, 31.035, 36.6181, 46.3991, 59.2223, 76.7875, 106.986, 144.34, 208.468", \
            "17.3382, 21.9208, 25.2682, 29.0606, 35.1787, 40.9527, 50.7845, 63.394, 80.5189, 109.973, 146.572, 209.683", \
            "21.9939, 27.2089, 30.9789, 35.1839, 41.9094, 48.128, 58.3433, 70.9687, 87.7408, 116.326, 151.815, 213.13", \
            "27.6217, 33.4738, 37.7257, 42.4092, 49.8506, 56.6436, 67.5163, 80.5174, 97.3329, 125.454, 160.013, 219.469", \
            "34.782, 41.2535, 46.0796, 51.3769, 59.6917, 67.1775, 78.948, 92.6801, 109.978, 138.167, 172.164, 230.003", \
            "46.3772, 53.6255, 59.2859, 65.5437, 75.1787, 83.6748, 96.8214, 111.841, 130.237, 159.22, 193.182, 249.787"\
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
      capacitance : 0.566249;
      rise_capacitance : 0.566249;
      fall_capacitance : 0.557552;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591925;
      rise_capacitance : 0.5919;
      fall_capacitance : 0.591925;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.02098, 6.33748, 8.96039, 13.9652, 18.9611, 23.9779, 31.4983, 43.9693, 58.885, 83.9028", \
            "6.2289, 7.5772, 10.1438, 15.1193, 20.1202, 25.1443, 32.6853, 45.2292, 60.29, 85.6455", \
            "8.14619, 9.76199, 12.5491, 17.6804, 22.6886, 27.6604, 35.0992, 47.5099, 62.5017, 87.8788", \
            "11.0843, 13.1944, 16.7203, 22.6585, 27.9098, 32.8844, 40.2052, 52.4385, 67.3307, 92.6103", \
            "13.5178, 15.945, 20.0608, 26.8948, 32.6328, 37.8416, 45.3103, 57.6311, 72.5642, 97.7857", \
            "15.7076, 18.3763, 22.9378, 30.5296, 36.8054, 42.3711, 50.1709, 62.7819, 77.8681, 103.103", \
            "19.2043, 22.2281, 27.3908, 35.9965, 43.1451, 49.4159, 57.9867, 71.3765, 86.9377, 112.432", \
            "23.3308, 26.7472, 32.522, 42.1191, 50.2204, 57.3475, 66.9537, 81.5146, 97.9107, 124.118", \
            "29.2787, 33.2102, 39.7841, 50.6812, 60.0292, 68.3031, 79.3678, 95.7308, 113.592, 141.353", \
            "36.383, 40.8888, 48.4032, 60.8625, 71.6152, 81.1534, 93.8523, 112.353, 132.11, 162.102"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.40163, 5.73718, 8.30849, 13.2918, 18.311, 23.3491, 30.8821, 43.3463, 58.2638, 83.3864", \
            "4.77384, 6.28257, 8.9136, 13.8769, 18.8799, 23.9128, 31.4556, 43.9743, 59.004, 84.3905", \
            "5.2254, 6.95449, 9.81861, 15.0252, 20.1165, 25.166, 32.6854, 45.1512, 60.1504, 85.5334", \
            "5.54346, 7.69418, 11.1488, 17.0469, 22.4408, 27.6081, 35.166, 47.5917, 62.5065, 87.6564", \
            "5.50582, 8.0546, 12.0513, 18.6318, 24.4206, 29.8225, 37.5751, 50.1298, 65.0489, 90.0037", \
            "5.30073, 8.19123, 12.6542, 19.8603, 26.0703, 31.7658, 39.8097, 52.6217, 67.6467, 92.5317", \
            "4.64862, 8.01356, 13.1667, 21.3531, 28.2936, 34.5521, 43.216, 56.6712, 72.089, 97.168", \
            "3.38454, 7.20808, 13.1102, 22.4085, 30.2276, 37.2069, 46.7223, 61.1625, 77.3173, 103.058", \
            "0.92551, 5.29526, 12.191, 22.9765, 31.9817, 39.9653, 50.7196, 66.7055, 84.1623, 111.325", \
            "-2.33817, 2.59712, 10.562, 22.9029, 33.115, 42.1294, 54.1982, 71.9323, 90.9921, 120.094"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.65219, 9.45791, 15.0623, 26.4227, 37.8787, 49.3424, 66.5224, 95.1335, 129.48, 186.802", \
            "7.49929, 10.1708, 15.4858, 26.577, 37.9517, 49.3934, 66.5835, 95.2651, 129.754, 187.464", \
            "9.7142, 12.2745, 17.2081, 27.6796, 38.6507, 49.8114, 66.7106, 95.1086, 129.458, 187.249", \
            "13.4115, 16.3411, 21.4665, 31.4314, 41.7634, 52.3799, 68.6458, 96.3286, 130.157, 187.489", \
            "16.6378, 19.9714, 25.6129, 35.6719, 45.7102, 55.9718, 71.7312, 98.697, 131.827, 188.189", \
            "19.6327, 23.2867, 29.4379, 39.8521, 49.8458, 59.9327, 75.353, 101.71, 134.119, 189.334", \
            "24.5164, 28.5966, 35.5043, 46.7905, 57.0813, 67.1848, 82.3618, 107.984, 139.312, 192.621", \
            "30.4142, 34.9138, 42.5974, 55.1244, 66.1526, 76.6275, 91.9209, 117.102, 147.46, 198.847", \
            "39.1923, 44.2266, 52.9043, 67.2826, 79.6762, 91.025, 106.94, 132.098, 161.669, 211.175", \
            "50.1756, 55.8056, 65.6337, 82.1586, 96.2228, 108.728, 125.633, 151.291, 180.619, 229.009"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.77177, 8.56594, 14.1216, 25.2971, 36.5866, 47.8964, 64.8384, 93.0145, 126.818, 183.365", \
            "6.60434, 9.20125, 14.4963, 25.5128, 36.7422, 48.0164, 64.9313, 93.099, 126.907, 183.487", \
            "8.26172, 10.7759, 15.7908, 26.3892, 37.3256, 48.3855, 65.0875, 93.0802, 126.83, 183.496", \
            "11.3474, 14.0536, 19.0973, 29.2692, 39.7078, 50.3242, 66.515, 93.985, 127.432, 183.979", \
            "14.3676, 17.2509, 22.4652, 32.5956, 42.7958, 53.1082, 68.8616, 95.7606, 128.752, 184.828", \
            "17.2928, 20.339, 25.7316, 35.9181, 46.0155, 56.1561, 71.6107, 98.0274, 130.535, 185.96", \
            "22.1387, 25.4645, 31.1986, 41.5788, 51.6698, 61.7182, 76.9069, 102.712, 134.435, 188.612", \
            "27.9774, 31.6196, 37.8259, 48.6693, 58.9767, 69.1014, 84.2005, 109.521, 140.439, 193.186", \
            "36.6161, 40.6212, 47.5647, 59.4716, 70.3997, 80.8402, 96.0477, 121.008, 151.12, 202.308", \
            "47.5266, 51.8501, 59.7136, 73.1588, 85.0371, 96.0014, 111.53, 136.428, 166.078, 216.21"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.47268, 5.84887, 8.47127, 11.0316, 13.5697, 17.9789, 23.6157, 31.1021, 43.557, 58.5528, 83.8501", \
            "5.49366, 6.95728, 9.65407, 12.2295, 14.7596, 19.1493, 24.7805, 32.2878, 44.8033, 59.872, 85.2402", \
            "7.10914, 8.92671, 12.0143, 14.717, 17.2704, 21.65, 27.2787, 34.811, 47.3895, 62.5142, 87.8509", \
            "9.4699, 11.841, 15.7461, 18.991, 21.8921, 26.5972, 32.3703, 39.9032, 52.3593, 67.3142, 92.2959", \
            "11.418, 14.1625, 18.7033, 22.5091, 25.8571, 31.0875, 37.2115, 44.9277, 57.4101, 72.2516, 96.9345", \
            "13.141, 16.1946, 21.2486, 25.5341, 29.2983, 35.0805, 41.6577, 49.7172, 62.448, 77.3518, 101.931", \
            "16.1754, 19.7628, 25.6409, 30.6806, 35.1312, 41.9175, 49.471, 58.4446, 72.0889, 87.538, 112.448", \
            "18.8701, 22.9216, 29.4779, 35.1074, 40.1023, 47.7402, 56.2235, 66.1874, 80.9914, 97.3071, 123.012", \
            "23.6402, 28.4758, 36.1769, 42.772, 48.6536, 57.7176, 67.8409, 79.6795, 96.9087, 115.269, 143.136", \
            "27.8397, 33.3389, 42.0462, 49.4859, 56.138, 66.4428, 78.0049, 91.523, 111.026, 131.433, 161.637"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.39366, 5.73002, 8.29595, 10.8298, 13.355, 17.7544, 23.3894, 30.8807, 43.3434, 58.335, 83.5846", \
            "5.13115, 6.64502, 9.33696, 11.8827, 14.389, 18.7603, 24.3975, 31.9239, 44.4533, 59.5133, 84.8367", \
            "6.0847, 8.04078, 11.2771, 14.0316, 16.5943, 20.9666, 26.5858, 34.1049, 46.653, 61.7436, 87.0418", \
            "7.0895, 9.66145, 13.8767, 17.3093, 20.3305, 25.1668, 31.0188, 38.569, 50.9822, 65.8865, 90.8281", \
            "7.67587, 10.6651, 15.5582, 19.598, 23.1304, 28.6179, 34.9597, 42.8181, 55.368, 70.22, 94.9011", \
            "8.0506, 11.3786, 16.7846, 21.3248, 25.3127, 31.4451, 38.365, 46.703, 59.6459, 74.6494, 99.2976", \
            "8.36467, 12.2679, 18.4708, 23.7981, 28.5286, 35.7918, 43.8701, 53.3505, 67.4955, 83.2634, 108.471", \
            "8.27307, 12.687, 19.5542, 25.5003, 30.814, 39.0044, 48.1225, 58.7546, 74.3145, 91.1946, 117.502", \
            "7.47431, 12.7859, 20.8271, 27.7558, 33.9724, 43.6195, 54.4476, 67.1177, 85.4695, 104.843, 133.953", \
            "6.44904, 12.4963, 21.5691, 29.2885, 36.2117, 47.0028, 59.2016, 73.5606, 94.3691, 116.117, 148.129"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.30913, 8.14372, 13.8174, 19.516, 25.2398, 35.2659, 48.1258, 65.2313, 93.7591, 128.124, 185.673", \
            "6.31696, 8.88358, 14.1791, 19.6897, 25.3032, 35.2343, 48.0761, 65.2467, 93.9222, 128.4, 186.059", \
            "8.53969, 11.0118, 15.8694, 21.0635, 26.435, 36.0483, 48.6152, 65.5749, 94.1321, 128.65, 186.508", \
            "11.9062, 15.0739, 20.2173, 25.173, 30.2006, 39.2019, 51.0666, 67.2714, 94.9714, 128.927, 186.403", \
            "14.7153, 18.5108, 24.3409, 29.4983, 34.5163, 43.2827, 54.7016, 70.2866, 97.0894, 130.218, 186.688", \
            "17.4117, 21.6427, 28.0882, 33.5822, 38.7579, 47.548, 58.7681, 73.9572, 100.07, 132.449, 187.83", \
            "22.684, 27.4502, 34.7602, 40.9455, 46.597, 55.807, 67.1021, 82.0206, 107.37, 138.707, 192.274", \
            "27.7605, 32.8712, 40.7616, 47.5777, 53.759, 63.6006, 75.3051, 90.3655, 115.488, 146.242, 198.514", \
            "37.2573, 42.9416, 51.8361, 59.8103, 67.0438, 78.3009, 91.1578, 106.987, 132.365, 162.648, 213.318", \
            "46.1006, 52.3721, 62.3918, 71.4632, 79.6718, 92.2795, 106.318, 123.061, 149.022, 179.247, 229.031"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.81385, 8.59602, 14.1206, 19.7016, 25.3333, 35.2289, 47.9379, 64.8282, 92.9352, 126.738, 183.387", \
            "7.03447, 9.5175, 14.6725, 20.0283, 25.5023, 35.24, 47.8918, 64.8338, 93.1023, 127.055, 183.867", \
            "9.39219, 11.8013, 16.6807, 21.7526, 26.958, 36.2961, 48.5657, 65.1813, 93.215, 127.155, 184.156", \
            "12.397, 15.5492, 21.0287, 26.1252, 31.176, 40.0855, 51.7059, 67.4849, 94.4182, 127.512, 183.74", \
            "15.0988, 18.7773, 24.9241, 30.3824, 35.6106, 44.538, 55.8858, 71.1288, 97.1495, 129.3, 184.258", \
            "17.8636, 21.8791, 28.483, 34.3083, 39.7974, 48.9357, 60.258, 75.253, 100.714, 132.153, 185.947", \
            "23.3916, 27.8603, 35.0298, 41.4293, 47.4026, 57.0933, 68.7177, 83.7356, 108.81, 139.471, 191.635", \
            "28.6973, 33.5349, 41.1481, 48.0156, 54.4029, 64.6479, 76.7418, 92.0916, 117.278, 147.681, 198.939", \
            "38.5272, 44.0843, 52.6865, 60.4535, 67.6094, 78.9282, 92.0345, 108.272, 134.181, 164.726, 215.281", \
            "47.6428, 53.9193, 63.6777, 72.3579, 80.2563, 92.599, 106.68, 123.819, 150.601, 181.584, 232.062"\
          );
        }
      }
    }
  }
}
