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
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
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
      capacitance : 0.523343;
      rise_capacitance : 0.523343;
      fall_capacitance : 0.522954;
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "18.3822, 23.2598, 28.1601, 33.0468, 42.7833, 52.4791, 71.8077, 91.1199, 168.505, 323.537", \
            "19.6159, 24.5307, 29.4158, 34.2989, 44.058, 53.7897, 73.1905, 92.5637, 170.121, 325.341", \
            "21.7288, 26.6912, 31.5679, 36.4374, 46.1925, 55.948, 75.4277, 94.8683, 172.448, 327.584", \
            "25.7032, 30.8605, 35.7955, 40.6508, 50.2943, 59.9422, 79.3209, 98.7384, 176.37, 331.932", \
            "31.788, 37.8149, 43.3223, 48.542, 58.5304, 68.2569, 87.5077, 106.726, 183.932, 339.147", \
            "36.0501, 43.095, 49.3876, 55.2021, 65.9844, 76.1538, 95.7784, 115.106, 192.122, 346.093", \
            "39.4089, 47.3716, 54.4396, 60.8856, 72.6088, 83.4043, 103.747, 123.437, 200.697, 353.603", \
            "44.8584, 54.3243, 62.7696, 70.4066, 84.0399, 96.2529, 118.458, 139.234, 217.884, 369.84", \
            "49.5381, 60.215, 69.8203, 78.5011, 93.8805, 107.466, 131.609, 153.618, 234.321, 386.536"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.2619, 16.6944, 20.1304, 23.5592, 30.4007, 37.2133, 50.7744, 64.3068, 118.524, 227.114", \
            "14.4737, 17.929, 21.3714, 24.8047, 31.6528, 38.4799, 52.0897, 65.6719, 120.008, 228.708", \
            "16.8184, 20.2649, 23.6869, 27.1074, 33.9623, 40.8267, 54.5285, 68.1728, 122.488, 231.181", \
            "21.134, 24.8957, 28.4405, 31.8829, 38.6777, 45.4698, 59.0999, 72.719, 127.031, 236.011", \
            "27.8865, 32.5732, 36.7684, 40.6528, 47.931, 54.9251, 68.6355, 82.2137, 136.373, 244.837", \
            "33.0556, 38.6854, 43.5992, 48.0737, 56.229, 63.7867, 78.0984, 91.9587, 146.265, 253.643", \
            "37.299, 43.8263, 49.4124, 54.4669, 63.582, 71.8452, 87.0456, 101.406, 156.253, 262.862", \
            "44.2005, 52.2795, 59.0715, 65.1989, 76.1796, 85.9301, 103.196, 118.832, 175.55, 281.936", \
            "49.91, 59.2806, 67.1292, 74.2122, 86.8718, 98.0104, 117.319, 134.309, 193.45, 300.857"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.5471, 38.164, 48.8859, 59.5687, 80.852, 102.091, 144.561, 187.078, 357.375, 696.53", \
            "27.5416, 38.1469, 48.8762, 59.567, 80.8594, 102.087, 144.499, 186.959, 357.216, 696.719", \
            "27.9944, 38.3472, 48.9335, 59.5255, 80.6819, 101.824, 144.155, 186.592, 356.884, 696.725", \
            "30.7557, 40.4397, 50.5735, 60.8364, 81.5409, 102.394, 144.394, 186.673, 356.868, 697.405", \
            "39.4123, 48.3417, 57.7317, 67.3598, 86.988, 106.932, 147.46, 188.595, 356.18, 696.297", \
            "48.2201, 57.3151, 66.5082, 75.8111, 94.6567, 113.785, 152.768, 192.541, 356.534, 694.927", \
            "56.2472, 66.0745, 75.5145, 84.7911, 103.243, 121.812, 159.591, 198.222, 358.927, 694.987", \
            "70.8695, 82.6748, 93.1838, 102.9, 121.329, 139.374, 175.705, 212.841, 368.838, 700.24", \
            "84.6419, 98.4618, 110.207, 120.597, 139.486, 157.468, 193.206, 229.614, 383.039, 710.896"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "20.0536, 27.122, 34.2138, 41.3028, 55.4636, 69.5805, 97.7374, 125.91, 239.075, 464.369", \
            "20.1377, 27.2177, 34.2565, 41.2869, 55.3811, 69.4707, 97.6223, 125.821, 239.098, 464.828", \
            "20.894, 27.6973, 34.5718, 41.473, 55.3784, 69.3615, 97.4487, 125.654, 238.954, 465.185", \
            "24.069, 30.3011, 36.8149, 43.4224, 56.8237, 70.4018, 97.9213, 125.774, 238.606, 465.331", \
            "32.7505, 38.5111, 44.4748, 50.5468, 62.9523, 75.6258, 101.594, 128.218, 238.308, 463.826", \
            "41.3779, 47.2819, 53.111, 58.942, 70.7553, 82.7749, 107.44, 132.888, 239.757, 462.846", \
            "49.3529, 55.6964, 61.6993, 67.5375, 79.1308, 90.7683, 114.52, 139.055, 243.115, 463.42", \
            "64.1477, 71.638, 78.3889, 84.6262, 96.3997, 107.778, 130.532, 153.907, 253.93, 469.02", \
            "78.2742, 86.999, 94.6607, 101.484, 113.77, 125.2, 147.552, 170.322, 267.929, 478.874"\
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
            "45.4136, 56.2118, 74.6593, 90.5387, 104.765, 130.034, 152.733, 194.473, 234.063, 387.388"\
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
            "40.8928, 45.5627, 49.8555, 58.3154, 67.1157, 85.7233, 105.168, 145.276, 186.233, 353.966, 695.677", \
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
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.7475, 22.6858, 27.6061, 32.4938, 42.2096, 51.888, 71.2307, 90.597, 168.183, 323.423", \
            "18.8086, 23.789, 28.7036, 33.5831, 43.3072, 53.0164, 72.4309, 91.8508, 169.516, 325.091", \
            "21.1734, 26.0969, 31.0176, 35.9208, 45.6911, 55.4293, 74.8475, 94.2249, 171.679, 327.34", \
            "23.6974, 28.6177, 33.5516, 38.4785, 48.2733, 58.001, 77.3528, 96.6594, 174.039, 330.058", \
            "26.1251, 31.1727, 36.1744, 41.147, 50.9762, 60.6891, 79.9588, 99.1834, 176.483, 332.791", \
            "30.3829, 35.9856, 41.3041, 46.4606, 56.4507, 66.1862, 85.349, 104.424, 181.421, 337.791", \
            "33.889, 40.2183, 46.0096, 51.4548, 61.7518, 71.6175, 90.817, 109.813, 186.403, 342.303", \
            "39.3969, 47.1246, 53.9928, 60.1922, 71.4486, 81.8679, 101.574, 120.689, 196.719, 351.218", \
            "43.743, 52.603, 60.5107, 67.5439, 80.0014, 91.2118, 111.818, 131.35, 207.467, 360.811", \
            "50.7691, 61.3845, 71.1063, 79.7353, 94.6823, 107.668, 130.53, 151.351, 229.096, 381.459", \
            "56.7528, 68.8399, 80.0902, 90.1065, 107.309, 121.99, 147.163, 169.453, 249.731, 402.361"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.665, 15.2338, 18.784, 22.2781, 29.1769, 36.0123, 49.5995, 63.1548, 117.416, 225.99", \
            "12.7735, 16.3862, 19.9646, 23.4845, 30.4266, 37.2976, 50.9356, 64.5175, 118.806, 227.624", \
            "14.9322, 18.5965, 22.2033, 25.7379, 32.7007, 39.5922, 53.2548, 66.829, 120.925, 229.666", \
            "16.9717, 20.8319, 24.5251, 28.0887, 35.0544, 41.9312, 55.5652, 69.123, 123.248, 232.221", \
            "18.8233, 22.953, 26.7825, 30.4106, 37.4229, 44.3054, 57.9225, 71.4656, 125.633, 234.775", \
            "22.0227, 26.7378, 30.9235, 34.7743, 42.0316, 49.0245, 62.7081, 76.2536, 130.399, 239.468", \
            "24.7187, 29.9958, 34.5854, 38.7343, 46.3813, 53.5939, 67.4761, 81.0841, 135.15, 243.805", \
            "29.1255, 35.4161, 40.8395, 45.6646, 54.2873, 62.1237, 76.6847, 90.6003, 144.728, 252.47", \
            "32.7032, 39.8912, 46.1207, 51.6323, 61.3039, 69.8682, 85.3214, 99.7276, 154.384, 261.653", \
            "38.4819, 47.2501, 54.9453, 61.7338, 73.4261, 83.4796, 100.934, 116.59, 173.321, 280.987", \
            "43.1981, 53.3811, 62.3634, 70.2767, 83.7893, 95.2416, 114.696, 131.704, 191.136, 300.272"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "27.5387, 38.1358, 48.8788, 59.5899, 80.8965, 102.118, 144.502, 186.933, 357.416, 697.974", \
            "27.4928, 38.0795, 48.8113, 59.5134, 80.8262, 102.07, 144.498, 186.935, 357.095, 697.584", \
            "28.2535, 38.443, 48.9486, 59.5169, 80.7172, 101.951, 144.458, 186.976, 356.971, 696.779", \
            "29.9716, 39.6323, 49.7643, 60.0754, 80.9646, 102.037, 144.41, 186.885, 356.823, 696.979", \
            "32.2561, 41.4952, 51.2494, 61.2687, 81.7537, 102.565, 144.625, 186.928, 356.687, 697.463", \
            "37.4199, 46.2619, 55.4389, 64.9417, 84.6216, 104.838, 146.064, 187.808, 356.617, 698.099", \
            "42.582, 51.5043, 60.3938, 69.55, 88.5971, 108.286, 148.672, 189.754, 356.969, 698.022", \
            "51.9158, 61.7409, 70.7315, 79.672, 98.0515, 117.039, 156.083, 195.906, 359.221, 697.212", \
            "59.9977, 71.0207, 80.6064, 89.7617, 108.079, 126.752, 164.909, 203.714, 363.276, 697.098", \
            "74.0019, 87.3038, 98.4813, 108.579, 127.622, 146.268, 183.493, 220.91, 374.662, 700.415", \
            "86.5766, 101.904, 114.607, 125.716, 145.744, 164.637, 201.479, 238.087, 388.118, 707.46"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.1372, 24.1004, 31.1748, 38.2518, 52.3461, 66.3795, 94.4098, 122.511, 235.675, 461.406", \
            "17.2879, 24.1858, 31.1779, 38.1956, 52.2393, 66.2714, 94.3473, 122.501, 235.723, 461.535", \
            "18.0785, 24.7341, 31.5602, 38.4664, 52.3814, 66.3468, 94.3566, 122.452, 235.187, 460.588", \
            "19.5791, 25.9092, 32.533, 39.2975, 53.0126, 66.8309, 94.621, 122.552, 234.94, 460.729", \
            "21.4935, 27.5625, 33.9918, 40.6013, 54.0686, 67.688, 95.1675, 122.869, 234.85, 461.037", \
            "25.7963, 31.5942, 37.7236, 44.0431, 56.9966, 70.186, 96.9763, 124.145, 235.005, 461.329", \
            "30.1597, 35.9211, 41.8898, 47.9963, 60.5237, 73.3386, 99.4986, 126.137, 235.613, 461.27", \
            "38.4353, 44.424, 50.3668, 56.2912, 68.3308, 80.652, 105.867, 131.597, 238.156, 461.184", \
            "46.1754, 52.5092, 58.6307, 64.5913, 76.505, 88.5908, 113.194, 138.219, 242.121, 461.957", \
            "60.7873, 67.8593, 74.533, 80.83, 92.971, 104.945, 128.846, 152.882, 252.654, 466.546", \
            "74.726, 82.5921, 89.8573, 96.5582, 109.079, 121.086, 144.585, 167.982, 264.989, 474.253"\
          );
        }
      }
    }
  }
}
