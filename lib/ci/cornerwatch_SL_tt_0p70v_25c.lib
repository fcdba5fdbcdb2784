/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p70v_25c) {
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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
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
      capacitance : 0.562172;
      rise_capacitance : 0.562172;
      fall_capacitance : 0.562169;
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
            "12.4888, 14.8819, 19.331, 27.9446, 45.0157, 79.0216, 147.108", \
            "13.3878, 15.8755, 20.3337, 28.9099, 45.9677, 79.9905, 148.177", \
            "15.11, 17.6367, 22.0862, 30.6612, 47.766, 81.8021, 150.09", \
            "17.7132, 20.1792, 24.6116, 33.1771, 50.2879, 84.304, 152.545", \
            "21.0433, 23.503, 27.9427, 36.4751, 53.5448, 87.5002, 155.579", \
            "24.5054, 27.2321, 31.8533, 40.3999, 57.3816, 91.3309, 159.352", \
            "26.0657, 28.9563, 33.7731, 42.4589, 59.4784, 93.5122, 161.587", \
            "27.2579, 30.2303, 35.2527, 44.187, 61.3664, 95.5503, 163.711"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.9536, 15.2431, 19.2995, 26.822, 41.5656, 70.8483, 129.358", \
            "13.9793, 16.3458, 20.413, 27.9098, 42.6178, 71.858, 130.467", \
            "16.1049, 18.5312, 22.5802, 30.0841, 44.8437, 74.0855, 132.888", \
            "19.751, 22.2325, 26.3308, 33.8589, 48.5946, 77.7821, 136.555", \
            "25.3134, 27.8429, 32.0987, 39.772, 54.5071, 83.6254, 142.236", \
            "33.7909, 36.4681, 40.9783, 48.959, 63.784, 92.93, 151.445", \
            "39.9029, 42.7652, 47.4815, 55.7033, 70.6449, 99.8963, 158.446", \
            "46.7232, 49.8449, 54.8141, 63.2884, 78.4213, 107.889, 166.627"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.61364, 13.0742, 22.4099, 41.5352, 80.3573, 158.414, 314.94", \
            "8.54781, 13.1135, 22.4049, 41.5155, 80.356, 158.417, 314.879", \
            "8.81182, 13.4013, 22.5582, 41.5874, 80.4176, 158.444, 314.88", \
            "9.67018, 14.1182, 23.0534, 41.8567, 80.5242, 158.438, 315.028", \
            "11.2503, 15.4737, 24.1608, 42.5843, 80.8837, 158.592, 315.231", \
            "14.0507, 18.0836, 26.46, 44.3431, 82.0034, 159.146, 315.431", \
            "16.3056, 20.249, 28.4566, 46.0356, 83.2663, 159.9, 315.76", \
            "19.0257, 22.8618, 30.9244, 48.2538, 85.098, 161.23, 316.619"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.03351, 11.6824, 19.0919, 34.3522, 65.5508, 128.585, 255.253", \
            "7.99779, 11.7211, 19.1274, 34.3679, 65.5276, 128.53, 255.225", \
            "8.28612, 11.9722, 19.264, 34.4414, 65.5822, 128.682, 255.434", \
            "9.32819, 12.876, 19.9096, 34.8275, 65.7422, 128.683, 255.415", \
            "11.1212, 14.5191, 21.3421, 35.8476, 66.3225, 128.847, 255.41", \
            "14.1026, 17.3588, 24.0034, 37.9481, 67.7289, 129.552, 255.718", \
            "16.4701, 19.6678, 26.2183, 39.866, 69.2052, 130.446, 256.072", \
            "19.3242, 22.441, 28.9123, 42.3639, 71.3377, 132.018, 256.967"\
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
      capacitance : 0.661151;
      rise_capacitance : 0.661138;
      fall_capacitance : 0.661151;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.81163, 7.04625, 9.19811, 11.3241, 15.0226, 19.7719, 26.1249, 36.74, 49.4525, 70.577, 95.9637, 138.62", \
            "5.85417, 8.13092, 10.2381, 12.3451, 16.0568, 20.8418, 27.2264, 37.854, 50.5529, 71.6269, 96.9233, 139.408", \
            "7.49634, 10.144, 12.4101, 14.5793, 18.311, 23.0699, 29.3951, 39.929, 52.5699, 73.6494, 99.0061, 141.556", \
            "9.92293, 13.3258, 16.1662, 18.7224, 22.8187, 27.7279, 34.0347, 44.4101, 56.8911, 77.8877, 103.307, 145.917", \
            "11.8996, 15.794, 19.0815, 22.027, 26.6547, 32.019, 38.6628, 49.2118, 61.6508, 82.4781, 107.703, 149.947", \
            "13.6377, 17.9027, 21.5262, 24.7861, 29.9074, 35.7949, 42.9342, 53.8893, 66.4542, 87.2128, 112.227, 154.018", \
            "16.6751, 21.588, 25.7634, 29.5219, 35.4366, 42.2379, 50.3807, 62.4248, 75.635, 96.7155, 121.602, 162.748", \
            "19.3532, 24.8773, 29.5486, 33.729, 40.2658, 47.7754, 56.7785, 69.9818, 84.1245, 106, 131.172, 172.142", \
            "23.528, 30.0193, 35.4437, 40.2541, 47.6787, 56.1722, 66.4383, 81.583, 97.5651, 121.373, 147.66, 189.142", \
            "28.2364, 35.7767, 41.9796, 47.4482, 55.8536, 65.4674, 77.1651, 94.5655, 112.834, 139.331, 167.513, 210.501"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.32125, 6.22652, 8.05981, 9.88305, 13.0623, 17.1417, 22.5932, 31.7017, 42.6142, 60.7461, 82.5331, 119.192", \
            "5.14603, 7.23511, 9.08305, 10.8982, 14.0656, 18.1364, 23.5839, 32.6975, 43.6186, 61.7472, 83.4965, 120.051", \
            "6.15769, 8.76491, 10.8783, 12.8319, 16.1059, 20.2069, 25.6226, 34.6504, 45.5173, 63.6778, 85.5398, 122.242", \
            "7.19471, 10.6525, 13.418, 15.8593, 19.7029, 24.1886, 29.775, 38.7433, 49.4439, 67.4864, 89.4119, 126.213", \
            "7.76043, 11.7447, 14.9903, 17.8698, 22.361, 27.4697, 33.5878, 42.9415, 53.7234, 71.6527, 93.3632, 129.739", \
            "8.09257, 12.4778, 16.0918, 19.3154, 24.357, 30.0791, 36.8337, 46.8255, 57.9396, 75.9639, 97.5009, 133.404", \
            "8.34482, 13.4307, 17.6356, 21.3833, 27.262, 33.9668, 41.8729, 53.3248, 65.5291, 84.3494, 106.012, 141.465", \
            "8.22783, 13.9362, 18.6442, 22.8228, 29.3591, 36.817, 45.6542, 58.4866, 71.9657, 92.0655, 114.402, 150.105", \
            "7.43923, 14.0503, 19.5195, 24.3508, 31.8511, 40.3731, 50.5336, 65.459, 81.1129, 103.832, 128.041, 165.236", \
            "5.94843, 13.4265, 19.6951, 25.2132, 33.7342, 43.3932, 54.96, 72.1176, 90.2106, 116.212, 143.19, 183.171"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "6.98035, 11.7025, 16.468, 21.2388, 29.6123, 40.4127, 54.8564, 79, 108.016, 156.385, 214.419, 311.077", \
            "7.97827, 12.4214, 17.001, 21.6303, 29.841, 40.5371, 54.9326, 79.074, 108.091, 156.375, 214.252, 310.83", \
            "10.45, 14.6278, 18.8357, 23.1658, 30.996, 41.3484, 55.4274, 79.281, 108.183, 156.421, 214.194, 310.632", \
            "14.9085, 19.437, 23.5378, 27.6381, 34.9824, 44.6804, 57.9845, 80.9082, 109.129, 156.776, 214.304, 310.931", \
            "18.8748, 23.9775, 28.35, 32.5271, 39.745, 49.0587, 61.7604, 83.7911, 111.204, 157.982, 215.001, 311.416", \
            "22.5931, 28.1818, 32.906, 37.29, 44.6348, 53.8421, 66.1836, 87.5123, 114.176, 160.021, 216.324, 312.016", \
            "29.6792, 35.9352, 41.2955, 46.1689, 54.071, 63.5481, 75.7512, 96.3232, 121.878, 166.04, 220.717, 314.253", \
            "36.5506, 43.2284, 49.0471, 54.335, 62.8318, 72.8096, 85.3097, 105.781, 130.758, 173.704, 226.944, 318.282", \
            "48.2424, 55.4497, 61.8135, 67.6473, 77.06, 88.0144, 101.418, 122.495, 147.278, 189.013, 240.423, 328.631", \
            "62.8962, 70.5898, 77.5287, 83.964, 94.4378, 106.628, 121.32, 143.624, 168.815, 209.959, 259.935, 345.299"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.71187, 9.44586, 13.2206, 17.042, 23.7923, 32.506, 44.137, 63.5416, 86.8428, 125.684, 172.307, 250.064", \
            "6.84914, 10.328, 13.9062, 17.5547, 24.0776, 32.6272, 44.1705, 63.5585, 86.8818, 125.713, 172.288, 250.118", \
            "9.42364, 12.7927, 16.0608, 19.4113, 25.5184, 33.6793, 44.8635, 63.9093, 87.0616, 125.811, 172.341, 250.252", \
            "13.9435, 17.8834, 21.2283, 24.476, 30.2101, 37.7341, 48.1022, 66.1313, 88.4778, 126.43, 172.561, 250.522", \
            "18.0329, 22.4788, 26.1406, 29.566, 35.344, 42.6311, 52.5175, 69.7574, 91.307, 128.264, 173.668, 251.025", \
            "21.9092, 26.7055, 30.6752, 34.3357, 40.3619, 47.7266, 57.462, 74.2067, 95.081, 131.049, 175.584, 251.906", \
            "29.2894, 34.6176, 39.1379, 43.2573, 49.9201, 57.8179, 67.8113, 84.2195, 104.146, 138.436, 181.276, 255.226", \
            "36.3754, 42.1906, 47.1838, 51.6919, 58.898, 67.3409, 77.8383, 94.4646, 114.013, 147.274, 188.836, 260.7", \
            "48.3091, 54.9549, 60.6106, 65.6554, 73.5856, 82.7954, 94.2355, 111.879, 131.758, 164.477, 204.708, 273.858", \
            "63.1841, 70.6464, 76.9716, 82.5793, 91.3517, 101.531, 114.197, 133.486, 154.501, 187.576, 227.023, 293.91"\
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
      capacitance : 0.528273;
      rise_capacitance : 0.528273;
      fall_capacitance : 0.52375;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553858;
      rise_capacitance : 0.553858;
      fall_capacitance : 0.553771;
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
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "5.64955, 7.25318, 10.479, 13.6694, 16.8463, 23.1974, 29.5526, 39.0711, 54.8757, 70.6691, 105.78", \
            "6.72796, 8.35251, 11.5634, 14.7387, 17.9145, 24.2806, 30.6597, 40.2229, 56.0948, 71.9246, 107.041", \
            "8.71024, 10.5384, 13.8507, 16.9946, 20.1222, 26.4181, 32.7648, 42.3174, 58.2104, 74.0698, 109.226", \
            "11.7944, 14.0836, 18.0174, 21.4755, 24.749, 31.1083, 37.3869, 46.7711, 62.4558, 78.2471, 113.409", \
            "16.9138, 19.7075, 24.5952, 28.8839, 32.8257, 40.0717, 46.7923, 56.3492, 71.8058, 87.2827, 121.834", \
            "21.4214, 24.6372, 30.1845, 35.0922, 39.6019, 47.8023, 55.2525, 65.5338, 81.4749, 96.9852, 131.099", \
            "25.5783, 29.2062, 35.3186, 40.6909, 45.6219, 54.5998, 62.747, 73.8719, 90.6853, 106.59, 140.781", \
            "32.3674, 36.6232, 43.5865, 49.5898, 55.0891, 65.1825, 74.423, 87.0156, 105.653, 122.667, 157.796", \
            "40.4411, 45.3689, 53.2733, 59.9738, 66.1238, 77.5218, 88.0464, 102.403, 123.371, 141.976, 178.893"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "4.75497, 6.28999, 9.32237, 12.319, 15.3018, 21.2649, 27.2299, 36.1578, 50.9808, 65.8161, 98.9013", \
            "5.08685, 6.70569, 9.76925, 12.7692, 15.7552, 21.7285, 27.7084, 36.669, 51.5468, 66.405, 99.4156", \
            "5.40673, 7.31843, 10.634, 13.7076, 16.6994, 22.6265, 28.5605, 37.487, 52.3678, 67.2487, 100.259", \
            "5.44595, 7.79049, 11.7133, 15.1733, 18.3974, 24.5292, 30.5003, 39.3784, 54.1637, 69.0001, 101.932", \
            "4.60769, 7.49341, 12.3901, 16.6689, 20.5408, 27.5684, 34.061, 43.3043, 58.1834, 72.8894, 105.301", \
            "3.21585, 6.55716, 12.2132, 17.1611, 21.5894, 29.4898, 36.6387, 46.5613, 61.9953, 76.8569, 109.103", \
            "1.46738, 5.21114, 11.4905, 16.9939, 21.8888, 30.5461, 38.3209, 48.9907, 65.2434, 80.5611, 113.219", \
            "-2.1604, 2.17225, 9.39394, 15.6999, 21.2826, 31.0893, 39.8547, 51.7949, 69.6725, 86.1328, 120.304", \
            "-7.13344, -2.19492, 6.11142, 13.24, 19.5315, 30.5598, 40.3776, 53.7028, 73.5085, 91.5007, 128.049"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "8.30001, 11.7247, 18.811, 26.0265, 33.2642, 47.7067, 62.125, 83.7752, 119.957, 156.211, 236.088", \
            "9.20079, 12.4696, 19.2612, 26.2919, 33.4259, 47.8034, 62.2447, 83.9666, 120.21, 156.433, 236.186", \
            "11.6469, 14.8007, 21.0639, 27.6612, 34.4708, 48.411, 62.5739, 84.0296, 120.029, 156.163, 236.134", \
            "16.5538, 19.8759, 25.8397, 31.9499, 38.2887, 51.4251, 64.9436, 85.6481, 120.813, 156.507, 236.383", \
            "25.285, 29.116, 35.8183, 42.0608, 48.1531, 60.3841, 72.9138, 92.2902, 125.736, 160.159, 238.012", \
            "33.5228, 37.7471, 45.0996, 51.8093, 58.0977, 70.2059, 82.3059, 100.881, 133.039, 166.323, 241.806", \
            "41.4308, 46.0065, 53.8564, 61.0339, 67.6646, 80.0717, 92.1431, 110.397, 141.771, 174.18, 247.501", \
            "54.7619, 59.943, 68.6669, 76.5856, 83.8598, 97.108, 109.531, 127.79, 158.503, 189.857, 260.178", \
            "71.5023, 77.3644, 87.2824, 96.1053, 104.157, 118.526, 131.576, 150.187, 180.633, 211.166, 278.772"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "6.76703, 10.0248, 16.6477, 23.3688, 30.1111, 43.5881, 57.0554, 77.2683, 111.022, 144.853, 219.523", \
            "7.59153, 10.7511, 17.1013, 23.6636, 30.3153, 43.714, 57.1726, 77.416, 111.197, 144.971, 219.368", \
            "9.72071, 12.7255, 18.6022, 24.8192, 31.2338, 44.3172, 57.5659, 77.6146, 111.244, 144.964, 219.418", \
            "14.0745, 17.0245, 22.6624, 28.4685, 34.4755, 46.882, 59.6047, 79.052, 112.02, 145.376, 219.669", \
            "22.4269, 25.4404, 31.2629, 36.9708, 42.7037, 54.3691, 66.3173, 84.707, 116.273, 148.613, 221.45", \
            "30.2997, 33.5887, 39.6915, 45.5815, 51.352, 62.8012, 74.3668, 92.1088, 122.646, 154.078, 225.078", \
            "37.9391, 41.4866, 47.8973, 54.0621, 59.9858, 71.4666, 82.8936, 100.303, 130.161, 160.858, 230.092", \
            "51.1114, 54.8791, 61.827, 68.5044, 74.7813, 86.5858, 98.0755, 115.318, 144.504, 174.267, 240.95", \
            "67.9839, 71.7303, 79.268, 86.4818, 93.1933, 105.581, 117.371, 134.715, 163.518, 192.51, 256.795"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.04537, 6.75602, 10.0715, 13.3092, 16.5264, 21.3374, 29.3222, 38.8562, 54.6712, 73.6157, 105.389", \
            "6.0259, 7.84644, 11.1381, 14.3453, 17.5435, 22.3394, 30.3179, 39.8542, 55.685, 74.6847, 106.647", \
            "7.69318, 9.73273, 13.2747, 16.5638, 19.762, 24.5165, 32.4395, 41.9625, 57.8399, 76.9464, 109.137", \
            "10.1827, 12.7158, 17.0445, 20.7992, 24.2408, 29.1289, 37.0162, 46.4019, 62.1004, 81.0963, 113.128", \
            "14.0192, 17.2915, 22.7731, 27.4591, 31.6722, 37.4264, 46.1245, 55.871, 71.5503, 90.1672, 121.299", \
            "16.8607, 20.6347, 26.8813, 32.2029, 36.9929, 43.4914, 53.1073, 63.5311, 79.7249, 98.4633, 129.339", \
            "20.1107, 24.4423, 31.5394, 37.5396, 42.9292, 50.221, 60.9257, 72.3201, 89.5233, 108.869, 140.082", \
            "25.2221, 30.4009, 38.7407, 45.7417, 51.9915, 60.4353, 72.8409, 85.9525, 105.282, 126.284, 159.049", \
            "29.7727, 35.6735, 45.0424, 52.904, 59.9079, 69.3768, 83.3273, 98.0557, 119.532, 142.393, 177.155"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.74007, 6.29575, 9.32947, 12.3448, 15.3545, 19.8574, 27.3368, 36.2854, 51.1586, 68.9896, 98.8826", \
            "5.46726, 7.26867, 10.334, 13.2912, 16.2532, 20.714, 28.1747, 37.1331, 52.0391, 69.9323, 99.9933", \
            "6.31017, 8.47027, 12.0521, 15.1948, 18.1975, 22.6363, 30.0345, 38.9509, 53.854, 71.8004, 101.983", \
            "7.22753, 9.91803, 14.4733, 18.2765, 21.6791, 26.4154, 33.9265, 42.781, 57.5249, 75.3066, 105.179", \
            "7.88113, 11.3381, 17.0588, 21.9238, 26.2862, 32.1954, 40.9686, 50.5661, 65.6292, 83.1757, 112.184", \
            "7.90194, 11.9312, 18.3872, 23.9207, 28.9264, 35.7124, 45.66, 56.2265, 72.1798, 90.1456, 119.193", \
            "7.51518, 12.1645, 19.4395, 25.6881, 31.3384, 38.9902, 50.187, 61.9683, 79.363, 98.3847, 128.305", \
            "6.17006, 11.5611, 20.142, 27.482, 34.0439, 42.8844, 55.8611, 69.5706, 89.647, 111.061, 143.57", \
            "4.5845, 10.4114, 20.1117, 28.3584, 35.6727, 45.5021, 59.9814, 75.369, 97.929, 121.767, 157.2"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.58666, 10.0893, 17.2504, 24.4686, 31.6947, 42.5345, 60.6145, 82.3447, 118.631, 162.222, 234.831", \
            "7.58051, 10.7845, 17.568, 24.6166, 31.7626, 42.5544, 60.6111, 82.3158, 118.55, 162.119, 234.931", \
            "10.0638, 13.0737, 19.3018, 25.922, 32.7664, 43.2537, 61.0261, 82.5707, 118.666, 162.139, 235.105", \
            "14.6005, 18.019, 24.2786, 30.3887, 36.6259, 46.2894, 63.0278, 83.7526, 119.109, 162.293, 235.449", \
            "22.7089, 26.9338, 34.2228, 40.504, 46.4359, 55.3056, 70.6064, 89.832, 123.326, 164.985, 236.294", \
            "29.457, 34.1612, 42.0107, 48.786, 54.9988, 63.9432, 78.8898, 97.4271, 129.669, 169.859, 238.847", \
            "37.7566, 42.9316, 51.2417, 58.715, 65.5191, 74.9963, 90.1572, 108.404, 139.645, 178.341, 244.72", \
            "51.7895, 57.5467, 66.748, 75.4605, 83.4022, 94.1203, 110.306, 128.774, 159.267, 196.348, 259.593", \
            "65.555, 71.6215, 81.9147, 91.7778, 100.743, 112.632, 129.938, 148.897, 179.246, 215.543, 277.021"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.76833, 9.9771, 16.5762, 23.3023, 30.0607, 40.2188, 57.1546, 77.4607, 111.292, 151.899, 219.659", \
            "8.01203, 10.9327, 17.1447, 23.6284, 30.2191, 40.2306, 57.0758, 77.3535, 111.186, 151.858, 219.943", \
            "10.7206, 13.586, 19.3103, 25.4148, 31.7123, 41.3692, 57.7847, 77.7417, 111.279, 151.816, 220.109", \
            "15.1086, 18.4919, 24.4696, 30.3159, 36.2072, 45.2318, 60.726, 79.8192, 112.353, 152.172, 219.932", \
            "23.0852, 27.0738, 34.1121, 40.3169, 46.1621, 54.8148, 69.4655, 87.5041, 118.395, 156.472, 221.707", \
            "29.8474, 34.2351, 41.7605, 48.3925, 54.5377, 63.4024, 78.0182, 95.7277, 125.804, 162.745, 225.992", \
            "38.1983, 43.0598, 51.0172, 58.2101, 64.8448, 74.1975, 89.1428, 106.845, 136.449, 172.448, 233.807", \
            "52.3617, 57.8887, 66.7136, 74.9609, 82.4943, 92.8084, 108.626, 126.753, 156.301, 191.539, 250.94", \
            "66.3795, 72.3054, 82.1084, 91.3368, 99.6902, 110.914, 127.636, 146.288, 176.094, 211.151, 269.652"\
          );
        }
      }
    }
  }
  cell (XOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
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
      capacitance : 1.05631;
      rise_capacitance : 1.05631;
      fall_capacitance : 1.05424;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.877824;
      rise_capacitance : 0.864247;
      fall_capacitance : 0.877824;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8778, 14.9763, 19.0207, 26.9074, 42.4416, 73.0365, 134.089", \
            "13.8529, 15.9127, 19.9184, 27.7606, 43.2475, 73.9028, 135.215", \
            "15.5161, 17.5411, 21.5363, 29.3636, 44.8346, 75.4628, 136.828", \
            "17.9543, 19.9478, 23.9136, 31.6925, 47.1301, 77.712, 139.015", \
            "21.3697, 23.3209, 27.1683, 34.8193, 50.1416, 80.6912, 141.927", \
            "25.9382, 27.9522, 31.7654, 39.223, 54.2717, 84.677, 145.745", \
            "29.2862, 31.4383, 35.368, 42.7417, 57.5734, 87.788, 148.658", \
            "32.0971, 34.3741, 38.4367, 45.7869, 60.4784, 90.5344, 151.226"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5387, 12.8372, 15.0724, 19.0261, 26.4954, 41.1171, 70.2637", \
            "12.0626, 13.3725, 15.6386, 19.6193, 27.071, 41.6831, 70.9445", \
            "13.2139, 14.5002, 16.7878, 20.8321, 28.3305, 42.9339, 72.1658", \
            "15.2579, 16.5289, 18.8465, 22.9751, 30.5409, 45.1532, 74.2524", \
            "18.3208, 19.6806, 22.1327, 26.4088, 34.1268, 48.8335, 77.8508", \
            "22.5432, 24.13, 26.8723, 31.4596, 39.5532, 54.6228, 83.9253", \
            "25.4512, 27.192, 30.164, 35.0557, 43.5518, 59.0835, 88.8733", \
            "27.6074, 29.4488, 32.6032, 37.7707, 46.6423, 62.6337, 92.948"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.656, 15.9229, 24.5648, 42.1717, 77.7291, 149.171, 291.694", \
            "11.716, 15.9097, 24.5703, 42.2187, 77.8074, 149.293, 291.856", \
            "11.9681, 16.0959, 24.7373, 42.3078, 77.8314, 149.331, 292.049", \
            "12.4453, 16.5304, 25.0618, 42.5199, 78.0343, 149.385, 291.738", \
            "13.3298, 17.2401, 25.5207, 42.8638, 78.3969, 149.61, 291.519", \
            "15.1624, 18.664, 26.5364, 43.4649, 78.6398, 149.834, 292.134", \
            "16.9987, 20.2345, 27.8014, 44.2257, 78.8029, 149.701, 292.365", \
            "18.8071, 21.8637, 29.1717, 45.129, 79.102, 149.544, 292.31"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.61912, 8.47078, 12.1722, 19.6015, 34.7023, 65.2493, 127.108", \
            "6.7262, 8.54098, 12.2364, 19.6689, 34.7186, 65.2864, 127.305", \
            "7.07747, 8.84888, 12.5071, 19.8698, 34.8518, 65.3639, 127.325", \
            "7.82312, 9.53784, 13.1414, 20.3543, 35.1875, 65.5459, 127.31", \
            "9.34176, 11.0134, 14.4649, 21.5067, 36.1117, 66.149, 127.516", \
            "12.1499, 13.7695, 17.0319, 24.0282, 38.413, 67.9796, 128.635", \
            "14.5925, 16.1721, 19.3883, 26.4674, 40.8016, 70.1108, 130.276", \
            "16.783, 18.3456, 21.5765, 28.7397, 43.0941, 72.2899, 132.156"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.51409, 9.53891, 13.4637, 21.1831, 28.8901, 36.5707, 48.0384, 67.0641, 128.071", \
            "8.0936, 10.1278, 14.0652, 21.7366, 29.3968, 37.0622, 48.5459, 67.6421, 129.03", \
            "9.32404, 11.4008, 15.3594, 22.9666, 30.5561, 38.1721, 49.6093, 68.6779, 130.267", \
            "11.5761, 13.8231, 17.9784, 25.7347, 33.3087, 40.852, 52.1613, 71.052, 132.362", \
            "15.3905, 18.0178, 22.7533, 31.232, 39.1459, 46.8153, 58.1302, 76.8575, 137.315", \
            "18.6999, 21.6629, 26.939, 36.1409, 44.5229, 52.4978, 64.079, 82.9694, 143.044", \
            "21.6845, 24.9459, 30.6996, 40.5589, 49.4269, 57.7739, 69.7445, 88.9796, 149.08", \
            "26.3855, 30.1062, 36.5893, 47.5014, 57.2148, 66.2584, 79.0212, 99.0714, 159.867", \
            "31.7765, 36.0057, 43.3134, 55.5025, 66.2731, 76.2024, 90.0112, 111.245, 173.606"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "5.77684, 7.35438, 10.4299, 16.4575, 22.4681, 28.4651, 37.4291, 52.2983, 99.8949", \
            "6.20821, 7.8206, 10.9042, 16.8952, 22.8574, 28.8303, 37.7909, 52.6946, 100.551", \
            "6.90797, 8.6417, 11.8514, 17.8645, 23.7876, 29.726, 38.649, 53.5264, 101.5", \
            "7.72736, 9.74331, 13.3742, 19.7833, 25.8049, 31.7429, 40.6152, 55.3953, 103.054", \
            "8.26516, 10.7573, 15.2005, 22.7335, 29.4311, 35.7469, 44.8767, 59.7143, 106.622", \
            "8.1829, 11.0422, 16.0967, 24.605, 32.0475, 38.9077, 48.5797, 63.8835, 110.911", \
            "7.69676, 10.8719, 16.4271, 25.7551, 33.8801, 41.2967, 51.5991, 67.5652, 115.343", \
            "6.24573, 9.90985, 16.2239, 26.7463, 35.8993, 44.2046, 55.6015, 72.8831, 122.772", \
            "4.02609, 8.1829, 15.3298, 27.1061, 37.3181, 46.5632, 59.1902, 78.119, 131.234"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.55, 16.942, 25.8256, 43.5839, 61.3822, 79.2278, 106.05, 150.769, 293.488", \
            "13.1673, 17.3651, 26.0381, 43.6832, 61.4716, 79.3322, 106.173, 150.877, 293.594", \
            "14.977, 18.8746, 27.1515, 44.3537, 61.8739, 79.5579, 106.234, 150.844, 294.183", \
            "19.4964, 23.2541, 30.9573, 47.1478, 63.943, 81.0724, 107.137, 151.165, 294.912", \
            "29.1155, 33.019, 40.4031, 55.4886, 71.1755, 87.2773, 112.007, 154.378, 295.917", \
            "38.5651, 42.6099, 50.0295, 64.7742, 79.8689, 95.2961, 119.027, 159.95, 298.098", \
            "47.7604, 51.9734, 59.5235, 74.2446, 89.0761, 104.106, 127.162, 166.968, 301.842", \
            "63.4017, 67.991, 75.8901, 90.9123, 105.702, 120.437, 142.833, 181.343, 311.623", \
            "83.1688, 88.2641, 96.7656, 112.406, 127.402, 142.07, 164.098, 201.68, 327.989"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.68254, 12.9531, 19.6326, 33.1559, 46.7548, 60.3656, 80.7808, 114.775, 223.323", \
            "10.4859, 13.6061, 20.0262, 33.3375, 46.8524, 60.4229, 80.8145, 114.817, 223.675", \
            "12.5377, 15.497, 21.5366, 34.3111, 47.4833, 60.8237, 80.9954, 114.827, 223.941", \
            "17.126, 19.9509, 25.5793, 37.471, 49.9672, 62.7905, 82.3711, 115.533, 224.156", \
            "26.697, 29.5318, 34.9803, 46.0626, 57.6452, 69.6073, 88.0525, 119.734, 225.957", \
            "36.1691, 39.0915, 44.575, 55.4676, 66.6352, 78.1099, 95.8083, 126.325, 229.483", \
            "45.4056, 48.444, 54.0366, 64.9947, 76.0278, 87.255, 104.484, 134.12, 234.323", \
            "61.091, 64.3904, 70.3224, 81.6619, 92.7764, 103.867, 120.647, 149.226, 245.157", \
            "80.8905, 84.5187, 91.0382, 103.048, 114.457, 125.574, 142.086, 169.805, 261.736"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1603, 15.14, 18.9265, 26.3947, 41.5129, 71.8066, 132.896", \
            "13.8382, 15.8485, 19.6863, 27.2214, 42.3404, 72.648, 133.671", \
            "15.0411, 17.0044, 20.8577, 28.4811, 43.668, 74.0392, 135.101", \
            "16.8857, 18.7737, 22.5811, 30.1933, 45.3662, 75.754, 136.942", \
            "19.1664, 21.0706, 24.8303, 32.3466, 47.4073, 77.721, 138.974", \
            "21.3176, 23.3424, 27.0998, 34.4997, 49.3998, 79.5428, 140.691", \
            "22.1718, 24.2428, 28.041, 35.3794, 50.1402, 80.0985, 141.054", \
            "22.7328, 24.8076, 28.6579, 35.9461, 50.5466, 80.242, 140.838"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.266, 12.4957, 14.6784, 18.6101, 26.0581, 40.5997, 69.8316", \
            "12.2721, 13.5027, 15.6815, 19.6217, 27.0411, 41.5428, 70.7952", \
            "14.1166, 15.3867, 17.5992, 21.5727, 29.0078, 43.5385, 72.8554", \
            "17.0536, 18.3717, 20.6413, 24.6608, 32.1317, 46.7077, 76.0225", \
            "21.7199, 23.0795, 25.4315, 29.5474, 37.1263, 51.7972, 81.0807", \
            "29.1354, 30.6006, 33.1177, 37.446, 45.2611, 60.1439, 89.5424", \
            "34.5155, 36.1015, 38.7535, 43.2433, 51.2575, 66.3673, 96.0132", \
            "40.4857, 42.2358, 45.058, 49.7401, 57.9905, 73.4158, 103.483"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8765, 17.2517, 26.0485, 43.7406, 79.3187, 150.734, 293.428", \
            "13.2072, 17.4482, 26.1001, 43.8051, 79.4225, 150.846, 293.388", \
            "13.271, 17.4382, 26.1071, 43.8907, 79.4582, 150.766, 293.334", \
            "13.1814, 17.3612, 26.0383, 43.752, 79.2661, 150.566, 293.467", \
            "13.5564, 17.6424, 26.0192, 43.414, 79.0502, 150.527, 293.595", \
            "15.0305, 18.7904, 26.6903, 43.5031, 78.7746, 150.241, 293.684", \
            "16.4722, 20.0371, 27.6596, 43.9565, 78.4854, 149.539, 293.408", \
            "18.358, 21.7537, 29.0839, 44.7833, 78.3621, 148.673, 292.76"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.60095, 8.53257, 12.2878, 19.6941, 34.7834, 65.3242, 127.45", \
            "6.75387, 8.64869, 12.3486, 19.7342, 34.7604, 65.277, 127.309", \
            "7.13617, 9.01211, 12.6491, 19.9821, 34.9283, 65.4104, 127.394", \
            "7.85981, 9.673, 13.224, 20.4165, 35.2212, 65.6329, 127.568", \
            "9.32371, 10.9276, 14.2843, 21.2781, 35.8369, 66.047, 127.843", \
            "12.0511, 13.4556, 16.6555, 23.4171, 37.5738, 67.2514, 128.478", \
            "14.211, 15.6253, 18.7855, 25.3628, 39.2545, 68.5779, 129.342", \
            "16.7861, 18.2616, 21.3863, 27.7519, 41.4017, 70.4249, 130.78"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.06869, 9.13267, 13.1498, 16.5784, 20.941, 27.6988, 36.3506, 47.8141, 66.8126, 89.6256, 128.063", \
            "7.71025, 9.73267, 13.7068, 17.13, 21.4906, 28.2457, 36.9024, 48.3838, 67.4114, 90.2387, 128.652", \
            "8.72416, 10.8869, 14.9223, 18.3225, 22.6391, 29.3414, 37.9633, 49.4398, 68.5092, 91.3995, 129.882", \
            "10.403, 12.9162, 17.3443, 20.8958, 25.2791, 31.961, 40.4935, 51.8674, 70.8816, 93.8136, 132.336", \
            "11.8186, 14.5945, 19.4517, 23.2768, 27.8982, 34.774, 43.3752, 54.7058, 73.5754, 96.3574, 134.629", \
            "13.0385, 16.0461, 21.3021, 25.4015, 30.293, 37.4502, 46.2427, 57.6548, 76.4626, 99.0695, 137", \
            "14.848, 18.2415, 24.1188, 28.6398, 33.9706, 41.6529, 50.9112, 62.6721, 81.6365, 104.11, 141.589", \
            "16.7781, 20.6302, 27.1853, 32.163, 37.9963, 46.3394, 56.268, 68.6435, 88.1273, 110.771, 148.102", \
            "19.1955, 23.6603, 31.0804, 36.6725, 43.22, 52.5474, 63.5216, 76.9463, 97.5357, 120.871, 158.635", \
            "21.5805, 26.6869, 35.0249, 41.3181, 48.699, 59.1809, 71.4023, 86.1439, 108.285, 132.806, 171.699"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.02815, 7.5997, 10.6856, 13.3343, 16.7198, 21.9845, 28.7371, 37.6838, 52.5015, 70.3103, 100.443", \
            "7.02742, 8.60088, 11.6417, 14.2658, 17.6268, 22.8617, 29.593, 38.5323, 53.3588, 71.1874, 101.345", \
            "8.49231, 10.3285, 13.5601, 16.1973, 19.5216, 24.6866, 31.352, 40.2519, 55.095, 72.9919, 103.226", \
            "10.3095, 12.6353, 16.6228, 19.6495, 23.2443, 28.5704, 35.2543, 44.0868, 58.8165, 76.6214, 106.625", \
            "11.5788, 14.2193, 18.8358, 22.3262, 26.3834, 32.1937, 39.2171, 48.2147, 62.9139, 80.5437, 110.139", \
            "12.6117, 15.499, 20.5779, 24.4575, 28.9639, 35.3363, 42.8561, 52.2132, 67.0782, 84.6271, 113.911", \
            "14.0766, 17.3309, 23.0079, 27.4154, 32.5756, 39.8471, 48.2758, 58.4483, 73.9829, 91.7693, 120.984", \
            "15.52, 19.1719, 25.4661, 30.3983, 36.208, 44.4024, 53.8491, 65.0925, 81.8325, 100.451, 130.321", \
            "17.175, 21.3385, 28.4544, 34.0343, 40.6225, 49.9289, 60.6722, 73.4317, 92.1887, 112.529, 144.171", \
            "18.7794, 23.4667, 31.4691, 37.7085, 45.0818, 55.5311, 67.6433, 82.0781, 103.226, 125.797, 160.005"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "10.8738, 15.3056, 24.2823, 32.0786, 42.0802, 57.6456, 77.696, 104.469, 149.085, 202.547, 291.516", \
            "11.2541, 15.6694, 24.4705, 32.1767, 42.1344, 57.6985, 77.7857, 104.616, 149.298, 202.787, 291.782", \
            "13.1851, 17.2127, 25.4632, 32.9277, 42.7026, 58.0795, 77.9992, 104.684, 149.256, 202.773, 292.123", \
            "17.8714, 21.6323, 29.2413, 36.1994, 45.4234, 60.1244, 79.4118, 105.545, 149.663, 203.08, 292.843", \
            "22.3943, 26.2003, 33.6863, 40.3636, 49.1605, 63.2242, 81.849, 107.359, 150.862, 203.904, 293.421", \
            "26.8462, 30.699, 38.2295, 44.8166, 53.386, 67.0079, 85.0832, 109.985, 152.764, 205.234, 294.065", \
            "34.6024, 38.4474, 46.1246, 52.782, 61.2685, 74.5084, 91.9168, 115.908, 157.385, 208.628, 295.726", \
            "44.4653, 48.2483, 56.1004, 62.9718, 71.5861, 84.7141, 101.671, 124.874, 165.006, 214.749, 299.48", \
            "59.5336, 63.2862, 71.3613, 78.5313, 87.4135, 100.653, 117.41, 140.047, 178.942, 227.035, 308.827", \
            "78.6946, 82.5157, 90.8345, 98.25, 107.405, 120.922, 137.803, 160.32, 198.585, 245.535, 324.946"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.54373, 12.8416, 19.5984, 25.5377, 33.1768, 45.0631, 60.3534, 80.7433, 114.696, 155.401, 223.325", \
            "10.5373, 13.7064, 20.094, 25.8078, 33.2732, 45.045, 60.3213, 80.7602, 114.781, 155.512, 223.501", \
            "13.2052, 16.1493, 22.0008, 27.3711, 34.5, 45.8652, 60.7564, 80.8662, 114.669, 155.469, 223.974", \
            "18.3886, 21.4911, 27.2261, 32.2858, 38.9453, 49.5792, 63.6337, 82.8605, 115.695, 155.892, 224.101", \
            "23.2159, 26.5414, 32.5691, 37.6356, 44.1096, 54.303, 67.775, 86.3194, 118.237, 157.574, 224.662", \
            "27.9736, 31.4059, 37.7042, 42.9041, 49.3807, 59.3827, 72.5067, 90.5721, 121.743, 160.265, 226.085", \
            "36.2653, 39.7615, 46.3738, 51.8615, 58.5327, 68.5348, 81.4072, 98.9701, 129.174, 166.495, 230.244", \
            "46.7579, 50.3363, 57.2497, 63.058, 70.0537, 80.3144, 93.2236, 110.545, 140.008, 176.221, 237.86", \
            "62.5893, 66.3849, 73.758, 79.948, 87.4158, 98.2572, 111.602, 129.06, 158.112, 193.345, 252.805", \
            "82.3005, 86.3956, 94.3507, 100.94, 108.958, 120.637, 134.787, 152.815, 182.002, 216.725, 274.631"\
          );
        }
      }
    }
  }
}
