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
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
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
      fall_capacitance : 0.488855;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.523329;
      rise_capacitance : 0.523329;
      fall_capacitance : 0.522957;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555319;
      rise_capacitance : 0.555319;
      fall_capacitance : 0.554345;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521213;
      rise_capacitance : 0.521213;
      fall_capacitance : 0.519989;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B2) + (!A1 * !B1) + (!A2 * !B2) + (!A2 * !B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "18.3877, 23.2719, 33.0212, 42.7255, 52.411, 71.7562, 91.1037, 168.616, 323.62", \
            "19.6082, 24.5481, 34.308, 44.0406, 53.7618, 73.1686, 92.5541, 170.132, 325.226", \
            "21.7253, 26.6375, 36.362, 46.1463, 55.9315, 75.4323, 94.857, 172.346, 327.093", \
            "25.7118, 30.767, 40.4797, 50.2226, 59.9761, 79.4568, 98.8983, 176.487, 331.055", \
            "31.8171, 37.8158, 48.4216, 58.4303, 68.2131, 87.5475, 106.828, 184.138, 338.225", \
            "36.0561, 43.1092, 55.1317, 65.9133, 76.1002, 95.7063, 114.986, 191.933, 345.36", \
            "39.3979, 47.3753, 60.8563, 72.6039, 83.4096, 103.647, 123.163, 200.09, 353.128", \
            "44.8497, 54.3388, 70.4745, 84.2061, 96.4561, 118.502, 138.975, 216.896, 370.164", \
            "49.5372, 60.2742, 78.6905, 94.2382, 107.907, 131.927, 153.62, 233.479, 388.012"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.2546, 16.7025, 23.5411, 30.3463, 37.1371, 50.6716, 64.1835, 118.378, 227.179", \
            "14.4764, 17.9497, 24.8264, 31.6613, 38.4827, 52.0892, 65.6685, 119.976, 228.732", \
            "16.8282, 20.268, 27.1008, 33.9481, 40.8079, 54.506, 68.147, 122.401, 230.861", \
            "21.1282, 24.8587, 31.7774, 38.5878, 45.4227, 59.1294, 72.8042, 127.155, 235.447", \
            "27.8937, 32.6681, 40.5994, 47.8492, 54.8916, 68.7035, 82.3276, 136.348, 243.711", \
            "33.0802, 38.7975, 48.0278, 56.1451, 63.7396, 78.0835, 91.8585, 145.595, 252.09", \
            "37.3479, 43.8918, 54.4063, 63.5102, 71.8094, 86.9787, 101.144, 155.149, 261.302", \
            "44.3164, 52.2944, 65.1607, 76.1966, 85.9943, 103.171, 118.53, 174.373, 281.291", \
            "50.0784, 59.3115, 74.2538, 87.0195, 98.223, 117.451, 134.188, 192.749, 301.718"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.537, 38.2109, 59.4983, 80.7537, 101.993, 144.459, 186.962, 357.324, 696.666", \
            "27.5603, 38.1705, 59.4708, 80.7466, 101.995, 144.471, 186.988, 357.453, 696.95", \
            "28.0533, 38.4338, 59.5813, 80.7372, 101.897, 144.288, 186.785, 357.23, 696.57", \
            "30.7661, 40.581, 61.0006, 81.6748, 102.492, 144.442, 186.683, 356.672, 696.251", \
            "39.386, 48.6152, 67.6797, 87.2178, 107.079, 147.529, 188.689, 356.713, 697.07", \
            "48.1857, 57.5728, 76.1382, 94.9249, 114.019, 153.094, 193.145, 358.596, 697.564", \
            "56.1648, 66.2077, 85.024, 103.468, 122.05, 160.038, 199.098, 361.715, 697.87", \
            "70.6616, 82.5301, 102.893, 121.365, 139.441, 175.984, 213.537, 371.081, 700.705", \
            "84.4098, 98.156, 120.398, 139.297, 157.247, 193.028, 229.653, 383.624, 707.494"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.0678, 27.1298, 41.2859, 55.4327, 69.5254, 97.6142, 125.709, 238.725, 464.483", \
            "20.1202, 27.1038, 41.2135, 55.3507, 69.4547, 97.6314, 125.859, 239.232, 465.081", \
            "20.8723, 27.6177, 41.5057, 55.4986, 69.519, 97.6424, 125.875, 239.124, 464.516", \
            "24.0648, 30.3218, 43.4235, 56.8511, 70.4514, 97.9962, 125.874, 238.593, 463.849", \
            "32.7374, 38.5478, 50.5132, 62.8468, 75.4712, 101.437, 128.188, 238.887, 463.678", \
            "41.363, 47.2692, 58.9013, 70.6434, 82.6053, 107.291, 132.966, 240.985, 463.722", \
            "49.3602, 55.6723, 67.5226, 79.0708, 90.6652, 114.461, 139.257, 244.516, 464.42", \
            "64.2088, 71.6267, 84.7152, 96.5114, 107.883, 130.703, 154.297, 254.871, 469.156", \
            "78.4246, 87.0234, 101.694, 114.054, 125.49, 147.867, 170.737, 268.093, 478"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "17.8423, 22.7832, 32.646, 42.4221, 52.1472, 71.5366, 90.8947, 129.577, 168.26, 323.178", \
            "18.9053, 23.8664, 33.8146, 43.6231, 53.3753, 72.8099, 92.2056, 130.955, 169.683, 324.739", \
            "20.9262, 25.8706, 35.8417, 45.6587, 55.4247, 74.9011, 94.3442, 133.182, 171.974, 327.147", \
            "24.6841, 29.868, 39.6987, 49.434, 59.1911, 78.6749, 98.119, 136.998, 175.922, 331.982", \
            "27.6774, 33.4005, 43.5747, 53.4528, 63.2719, 82.7154, 102.028, 140.667, 179.497, 335.933", \
            "30.0659, 36.372, 47.2084, 57.4201, 67.3935, 86.8766, 106.086, 144.477, 183.143, 339.505", \
            "33.8069, 41.1345, 53.4821, 64.6062, 75.1094, 95.0523, 114.354, 152.607, 191.055, 346.696", \
            "36.7983, 44.9503, 58.7088, 70.8285, 82.0292, 102.833, 122.584, 161.17, 199.61, 354.378", \
            "41.5743, 51.1092, 67.349, 81.4193, 94.1587, 117.176, 138.334, 178.331, 217.184, 370.733", \
            "45.4136, 56.2118, 74.6594, 90.5387, 104.765, 130.034, 152.733, 194.473, 234.063, 387.388"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.3188, 16.7852, 23.6399, 30.4651, 37.2894, 50.8839, 64.4014, 91.3424, 118.308, 226.766", \
            "14.5485, 18.0569, 24.9779, 31.8318, 38.6724, 52.2935, 65.842, 92.839, 119.837, 228.713", \
            "17.296, 20.7965, 27.7385, 34.639, 41.5079, 55.1687, 68.7678, 95.8683, 122.916, 231.556", \
            "22.796, 26.6306, 33.5266, 40.3811, 47.2263, 60.8335, 74.395, 101.532, 128.724, 237.804", \
            "27.4029, 31.8442, 39.2268, 46.2911, 53.2145, 66.7819, 80.2186, 107.137, 134.233, 243.362", \
            "31.1958, 36.2721, 44.4719, 51.9738, 59.1143, 72.8048, 86.2012, 112.933, 139.862, 248.655", \
            "37.3181, 43.5265, 53.4931, 62.1299, 69.9911, 84.4592, 98.1791, 124.989, 151.729, 259.54", \
            "42.3629, 49.5031, 61.0447, 70.8804, 79.6581, 95.3872, 109.85, 137.27, 164.073, 271.018", \
            "50.7418, 59.4108, 73.6374, 85.81, 96.5787, 115.347, 131.811, 161.207, 188.596, 294.565", \
            "57.6949, 67.742, 84.3943, 98.7592, 111.447, 133.219, 151.733, 183.354, 211.636, 317.529"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "25.0734, 35.7381, 57.0348, 78.2672, 99.4746, 141.83, 184.132, 268.724, 353.411, 692.589", \
            "24.9879, 35.6762, 56.9892, 78.2203, 99.4427, 141.882, 184.309, 269.146, 353.996, 693.422", \
            "25.4159, 35.8231, 56.9196, 78.0578, 99.2539, 141.721, 184.227, 269.237, 354.165, 693.064", \
            "28.5067, 38.0178, 58.3307, 79.0278, 99.911, 142.021, 184.377, 269.317, 354.254, 693.358", \
            "32.8662, 41.8364, 61.338, 81.4198, 101.798, 143.179, 185.067, 269.481, 354.176, 693.706", \
            "37.4294, 46.2071, 65.111, 84.6613, 104.55, 145.08, 186.297, 269.824, 354.056, 693.688", \
            "46.0487, 55.059, 73.6324, 92.6181, 111.775, 150.676, 190.409, 271.778, 354.735, 693.253", \
            "53.8734, 63.5314, 82.549, 101.479, 120.207, 157.788, 196.198, 275.532, 357.149, 693.385", \
            "68.2617, 79.483, 100.09, 119.516, 137.924, 173.83, 210.429, 286.804, 366.212, 696.834", \
            "81.958, 94.6047, 116.723, 136.716, 155.129, 190.351, 226.056, 300.724, 378.61, 703.952"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "20.1474, 27.1643, 41.315, 55.4475, 69.5503, 97.6811, 125.752, 181.876, 238.086, 463.112", \
            "20.1823, 27.1122, 41.2371, 55.3882, 69.5093, 97.6947, 125.847, 182.139, 238.46, 463.889", \
            "21.3472, 27.9044, 41.5039, 55.3647, 69.3426, 97.4717, 125.713, 182.248, 238.683, 463.625", \
            "25.7966, 31.6042, 44.0132, 57.0581, 70.475, 97.9434, 125.861, 182.201, 238.705, 464.786", \
            "30.998, 36.4672, 48.0402, 60.4032, 73.2605, 99.8312, 127.047, 182.438, 238.474, 465.203", \
            "36.1134, 41.5395, 52.6469, 64.5662, 76.9954, 102.72, 129.147, 183.289, 238.539, 464.831", \
            "45.472, 51.2954, 62.4094, 74.0771, 86.0421, 110.458, 135.448, 187.084, 240.519, 463.844", \
            "53.8885, 60.4233, 72.2699, 84.2216, 96.0931, 119.693, 143.596, 193.17, 244.946, 464.248", \
            "69.291, 77.4804, 91.473, 104.59, 116.795, 139.725, 162.35, 209.209, 258.535, 470.024", \
            "83.7033, 93.579, 109.802, 124.155, 136.889, 159.824, 181.923, 227.356, 275.156, 480.371"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "16.9587, 19.4242, 21.9254, 26.9237, 31.8837, 41.6958, 51.4123, 70.7263, 90.0148, 167.489, 322.922", \
            "17.7315, 20.2833, 22.8536, 27.9127, 32.8801, 42.6871, 52.4298, 71.8519, 91.2407, 168.82, 324.323", \
            "19.8094, 22.4009, 24.9952, 30.0575, 35.013, 44.8296, 54.6242, 74.1834, 93.675, 171.214, 326.335", \
            "22.1624, 24.8012, 27.3972, 32.4288, 37.3439, 47.0919, 56.8432, 76.3612, 95.8412, 173.381, 328.624", \
            "24.4347, 27.1968, 29.8576, 34.941, 39.8559, 49.5485, 59.2303, 78.6178, 97.9951, 175.42, 330.994", \
            "28.3954, 31.5379, 34.4747, 39.8983, 44.9745, 54.7339, 64.3425, 83.4717, 102.59, 179.598, 335.814", \
            "31.6153, 35.1752, 38.4579, 44.3895, 49.7917, 59.8762, 69.5737, 88.6209, 107.574, 184.18, 340.711", \
            "36.5393, 40.8348, 44.7853, 51.8407, 58.1022, 69.3074, 79.6087, 99.107, 118.096, 194.288, 350.615", \
            "40.2992, 45.1939, 49.7225, 57.8253, 64.9686, 77.5067, 88.7045, 109.193, 128.607, 204.987, 360.683", \
            "46.2832, 52.1508, 57.6296, 67.4699, 76.1523, 91.252, 104.419, 127.515, 148.405, 226.567, 381.422", \
            "51.4093, 58.0854, 64.3416, 75.5995, 85.5575, 102.874, 117.871, 143.655, 166.299, 247.342, 402.609"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.5192, 13.2671, 15.0596, 18.6109, 22.1029, 28.9966, 35.8321, 49.4126, 62.9325, 116.942, 225.235", \
            "12.6936, 14.5077, 16.3493, 19.9666, 23.4978, 30.4341, 37.2981, 50.9217, 64.4697, 118.642, 227.426", \
            "15.3505, 17.1968, 19.018, 22.5873, 26.1066, 33.0653, 39.9757, 53.7161, 67.3687, 121.721, 230.178", \
            "18.0022, 19.977, 21.8502, 25.4374, 28.9365, 35.8332, 42.6966, 56.4061, 70.0755, 124.475, 232.629", \
            "20.3914, 22.5621, 24.5674, 28.3038, 31.8524, 38.7345, 45.5514, 59.1805, 72.8015, 127.15, 235.202", \
            "24.3403, 26.9436, 29.3102, 33.574, 37.4261, 44.546, 51.4041, 64.9677, 78.4939, 132.653, 240.751", \
            "27.4848, 30.4941, 33.2471, 38.1517, 42.4499, 50.069, 57.1504, 70.858, 84.3968, 138.414, 246.574", \
            "32.4912, 36.1939, 39.6336, 45.7428, 50.9819, 59.9013, 67.7866, 82.3293, 96.2045, 150.263, 258.384", \
            "36.6217, 40.9021, 44.8846, 51.9513, 58.0137, 68.28, 77.1783, 92.9963, 107.512, 162.091, 270.181", \
            "43.5068, 48.7505, 53.5716, 62.0857, 69.4741, 82.1863, 93.187, 112.018, 128.284, 185.082, 293.76", \
            "49.2472, 55.3181, 60.8416, 70.572, 79.0913, 93.9573, 106.904, 128.746, 146.972, 206.991, 317.264"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "25.1793, 30.4535, 35.7437, 46.3313, 56.9251, 78.1027, 99.2547, 141.525, 183.815, 353.579, 693.653", \
            "25.1124, 30.3141, 35.596, 46.2326, 56.8924, 78.1969, 99.4635, 141.903, 184.264, 353.728, 693.946", \
            "25.7073, 30.6732, 35.8319, 46.3423, 56.9102, 78.1001, 99.3446, 141.889, 184.416, 354.381, 695.2", \
            "27.4146, 32.1666, 37.1321, 47.3059, 57.6079, 78.4595, 99.5377, 141.987, 184.542, 354.823, 696.054", \
            "29.784, 34.3658, 39.1092, 48.8629, 58.8475, 79.2853, 100.113, 142.279, 184.688, 354.862, 696.295", \
            "35.3143, 39.7995, 44.2111, 53.1927, 62.525, 82.0151, 102.17, 143.385, 185.159, 354.398, 696.181", \
            "40.8929, 45.5627, 49.8555, 58.3154, 67.1157, 85.7233, 105.168, 145.276, 186.233, 353.966, 695.677", \
            "50.5638, 55.9118, 60.4422, 68.7613, 77.151, 94.7815, 113.239, 151.528, 190.935, 354.942, 694.338", \
            "58.3367, 64.4134, 69.5306, 78.5959, 87.2958, 104.908, 122.989, 160.201, 198.458, 358.795, 693.793", \
            "71.3812, 78.958, 85.5632, 96.9322, 107.05, 125.919, 144.224, 180.718, 217.739, 372.544, 697.637", \
            "83.6558, 92.6619, 100.653, 114.23, 125.844, 146.349, 165.328, 202.015, 238.645, 390.381, 707.842"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.2269, 20.6159, 24.0911, 31.1183, 38.1615, 52.1986, 66.1783, 94.0986, 122.065, 234.531, 459.811", \
            "17.2862, 20.6254, 24.0982, 31.1534, 38.2216, 52.2951, 66.3125, 94.3111, 122.338, 234.943, 460.745", \
            "18.221, 21.3146, 24.6346, 31.4922, 38.4158, 52.3146, 66.2726, 94.3398, 122.54, 235.649, 461.173", \
            "20.1172, 22.971, 26.0751, 32.5802, 39.2347, 52.7612, 66.4868, 94.3189, 122.445, 235.594, 461.197", \
            "22.5238, 25.2203, 28.1355, 34.3023, 40.6944, 53.8219, 67.2441, 94.6368, 122.465, 235.115, 461.009", \
            "27.8792, 30.5562, 33.2891, 38.9939, 44.9451, 57.2951, 70.0543, 96.3572, 123.328, 234.214, 460.618", \
            "33.1887, 36.0948, 38.8589, 44.3705, 50.0206, 61.7329, 73.8994, 99.1645, 125.262, 234.111, 460.38", \
            "42.5584, 46.0078, 49.0979, 54.8341, 60.3826, 71.5354, 83.0029, 106.805, 131.505, 236.465, 460.343", \
            "50.4862, 54.3638, 57.8689, 64.2896, 70.2318, 81.6098, 92.9308, 115.999, 139.774, 241.444, 461.209", \
            "64.666, 69.5104, 73.9978, 82.0479, 89.1564, 101.836, 113.6, 136.355, 159.199, 256.187, 467.131", \
            "78.5149, 84.4652, 89.9602, 99.5661, 107.798, 121.88, 134.315, 157.344, 179.88, 274.22, 478.614"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.7673, 22.695, 27.6026, 32.4793, 42.1892, 51.8674, 71.1904, 90.5208, 168.12, 323.666", \
            "18.8146, 23.7677, 28.7144, 33.6325, 43.4113, 53.1414, 72.5361, 91.9057, 169.378, 324.47", \
            "21.1667, 26.1004, 31.0627, 35.9875, 45.7603, 55.4865, 74.8964, 94.2773, 171.524, 326.256", \
            "23.6564, 28.6061, 33.5513, 38.4398, 48.1259, 57.784, 77.1382, 96.5304, 173.956, 329.078", \
            "26.1023, 31.1503, 36.1055, 40.9722, 50.5822, 60.1657, 79.4333, 98.812, 176.461, 332.086", \
            "30.5498, 36.0062, 41.1249, 46.0603, 55.6787, 65.2055, 84.3572, 103.675, 181.438, 337.497", \
            "34.3163, 40.3401, 45.7821, 50.9331, 60.8119, 70.4644, 89.6812, 108.961, 186.454, 342.265", \
            "40.2285, 47.4735, 53.7742, 59.6105, 70.541, 80.8915, 100.756, 120.144, 196.874, 351.523", \
            "44.7323, 53.0899, 60.2817, 66.9068, 79.1871, 90.5324, 111.481, 131.239, 207.62, 361.266", \
            "48.4037, 57.731, 65.7501, 73.1455, 86.8067, 99.2228, 121.454, 141.772, 218.334, 371.449", \
            "51.562, 61.7496, 70.529, 78.6464, 93.619, 107.08, 130.648, 151.639, 228.815, 381.835", \
            "56.9875, 68.6947, 78.8617, 88.2833, 105.579, 120.915, 147.042, 169.513, 248.794, 402.571"\
          );
        }
        cell_fall (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.6725, 15.2219, 18.7443, 22.2287, 29.132, 35.9753, 49.5612, 63.0952, 117.279, 226.005", \
            "12.8079, 16.3989, 19.9629, 23.4872, 30.4449, 37.3185, 50.939, 64.4972, 118.679, 227.368", \
            "14.9397, 18.5819, 22.1803, 25.7253, 32.7082, 39.6038, 53.2694, 66.856, 120.898, 229.325", \
            "16.9547, 20.8024, 24.4808, 28.0391, 34.9987, 41.8731, 55.5365, 69.1463, 123.25, 231.676", \
            "18.7942, 22.9339, 26.7521, 30.3622, 37.3352, 44.1945, 57.8362, 71.4482, 125.649, 234.176", \
            "22.0062, 26.7623, 30.9576, 34.783, 41.9488, 48.8637, 62.5112, 76.1172, 130.425, 239.022", \
            "24.7579, 30.0653, 34.6699, 38.7962, 46.3284, 53.4235, 67.2085, 80.8551, 135.202, 243.656", \
            "29.3316, 35.5684, 40.9471, 45.74, 54.2511, 61.9573, 76.3733, 90.3036, 144.891, 252.896", \
            "33.0527, 40.1011, 46.1742, 51.6111, 61.1813, 69.6464, 84.9894, 99.4323, 154.668, 262.403", \
            "36.1831, 43.9893, 50.6994, 56.7314, 67.3284, 76.5859, 92.9943, 108.093, 164.329, 272.119", \
            "38.8787, 47.41, 54.7194, 61.303, 72.8685, 82.9057, 100.428, 116.253, 173.731, 281.898", \
            "43.346, 53.2462, 61.6778, 69.269, 82.6008, 94.103, 113.823, 131.161, 191.512, 301.198"\
          );
        }
        rise_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.5925, 38.2076, 48.8929, 59.5544, 80.8136, 102.029, 144.433, 186.863, 357.07, 697.452", \
            "27.6151, 38.2045, 48.8737, 59.5365, 80.8379, 102.114, 144.616, 187.079, 356.912, 696.674", \
            "28.2672, 38.4927, 48.9592, 59.4651, 80.5364, 101.671, 144.08, 186.584, 356.593, 695.858", \
            "29.8921, 39.6836, 49.8481, 60.1049, 80.7817, 101.64, 143.763, 186.206, 356.541, 696.283", \
            "32.1309, 41.5771, 51.431, 61.4161, 81.6502, 102.181, 143.909, 186.177, 356.554, 696.932", \
            "37.298, 46.3856, 55.7475, 65.2579, 84.6744, 104.56, 145.386, 187.086, 356.595, 697.561", \
            "42.5204, 51.6235, 60.7268, 69.9209, 88.7245, 108.08, 148.047, 189.062, 356.845, 697.322", \
            "52.0331, 61.8552, 71.0223, 80.0181, 98.2016, 116.892, 155.533, 195.24, 358.811, 696.424", \
            "60.2783, 71.2262, 80.9234, 90.1102, 108.246, 126.661, 164.455, 203.123, 362.796, 696.68", \
            "67.6089, 79.7706, 90.1997, 99.7892, 118.22, 136.601, 173.885, 211.772, 368.229, 698.378", \
            "74.324, 87.6749, 98.8952, 108.984, 127.892, 146.379, 183.377, 220.692, 374.595, 701.264", \
            "86.6178, 102.203, 114.955, 126.083, 146.113, 164.999, 201.827, 238.446, 388.836, 709.561"\
          );
        }
        fall_transition (delay_template_12x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.1462, 24.1167, 31.2016, 38.2624, 52.3109, 66.3148, 94.3103, 122.341, 234.962, 461.058", \
            "17.2199, 24.091, 31.1496, 38.2196, 52.3272, 66.4042, 94.5332, 122.656, 235.171, 460.84", \
            "18.1049, 24.7244, 31.5878, 38.5141, 52.436, 66.4081, 94.4631, 122.606, 235.231, 460.681", \
            "19.7083, 25.997, 32.5855, 39.2901, 52.8817, 66.626, 94.4169, 122.456, 235.195, 460.992", \
            "21.6937, 27.6843, 33.9954, 40.4684, 53.6999, 67.1811, 94.6329, 122.49, 235.145, 461.39", \
            "26.0634, 31.6866, 37.5592, 43.6358, 56.2215, 69.2086, 95.956, 123.335, 235.162, 461.694", \
            "30.4634, 35.9901, 41.6211, 47.4359, 59.5592, 72.1676, 98.296, 125.151, 235.557, 461.482", \
            "38.8146, 44.5934, 50.1627, 55.7859, 67.475, 79.6561, 104.872, 130.743, 237.781, 461.033", \
            "46.5751, 52.8396, 58.6319, 64.3221, 75.9822, 88.013, 112.64, 137.696, 241.572, 461.581", \
            "53.9009, 60.7025, 66.8217, 72.7006, 84.534, 96.5553, 120.793, 145.2, 246.403, 463.297", \
            "60.9213, 68.2575, 74.7324, 80.8517, 92.9476, 105.024, 128.994, 152.888, 251.92, 466.023", \
            "74.36, 82.7361, 89.9149, 96.5392, 109.204, 121.437, 145.063, 168.234, 264.175, 473.728"\
          );
        }
      }
    }
  }
}
