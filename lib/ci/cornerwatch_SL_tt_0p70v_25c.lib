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
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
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
  lu_table_template (delay_template_9x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.5533, 14.9176, 19.3279, 27.9033, 44.9936, 78.9741, 147.107", \
            "13.4632, 15.9565, 20.3946, 28.9064, 45.9338, 79.9523, 148.242", \
            "15.1529, 17.6608, 22.1008, 30.6485, 47.7398, 81.7961, 150.165", \
            "17.727, 20.176, 24.5575, 33.102, 50.2482, 84.3187, 152.578", \
            "21.0883, 23.6139, 27.9637, 36.4144, 53.5029, 87.5145, 155.582", \
            "22.9384, 25.6047, 30.0277, 38.4431, 55.4741, 89.4498, 157.453", \
            "24.5161, 27.3355, 31.9035, 40.3461, 57.3567, 91.3382, 159.33", \
            "26.0413, 28.9893, 33.78, 42.3631, 59.4399, 93.5105, 161.567", \
            "27.2323, 30.2183, 35.2245, 44.0496, 61.2979, 95.5426, 163.734"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.028, 15.2913, 19.2837, 26.7726, 41.5704, 70.8555, 129.343", \
            "14.0899, 16.4474, 20.4632, 27.8853, 42.5678, 71.823, 130.521", \
            "16.2145, 18.5785, 22.5829, 30.0539, 44.8015, 74.0771, 132.958", \
            "19.8201, 22.2043, 26.2359, 33.7566, 48.5407, 77.7987, 136.589", \
            "25.3966, 27.8816, 32.0896, 39.72, 54.4557, 83.6229, 142.215", \
            "29.3658, 31.9452, 36.2981, 44.0451, 58.7997, 87.9459, 146.455", \
            "33.8123, 36.5183, 41.0254, 48.9131, 63.7582, 92.939, 151.4", \
            "39.8448, 42.7559, 47.4647, 55.5296, 70.556, 99.8924, 158.418", \
            "46.6002, 49.7635, 54.6975, 62.9436, 78.2017, 107.841, 166.652"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.71774, 13.0974, 22.43, 41.5173, 80.2349, 158.258, 314.957", \
            "8.75502, 13.1831, 22.437, 41.4869, 80.2821, 158.391, 314.885", \
            "9.01608, 13.4342, 22.5671, 41.5567, 80.3484, 158.472, 314.831", \
            "9.71146, 14.076, 23.0186, 41.8214, 80.4571, 158.458, 314.819", \
            "11.218, 15.4683, 24.1334, 42.5666, 80.85, 158.6, 314.953", \
            "12.5038, 16.661, 25.1582, 43.3306, 81.3158, 158.82, 315.114", \
            "14.0795, 18.1328, 26.4767, 44.385, 82.0222, 159.182, 315.325", \
            "16.3852, 20.2956, 28.4737, 46.084, 83.2816, 159.938, 315.754", \
            "19.1475, 22.8866, 30.9079, 48.2621, 85.0601, 161.208, 316.6"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.14256, 11.6893, 19.102, 34.3575, 65.5619, 128.577, 255.256", \
            "8.24281, 11.7862, 19.1378, 34.3388, 65.5085, 128.536, 255.186", \
            "8.57708, 12.0201, 19.255, 34.4369, 65.5712, 128.651, 255.245", \
            "9.45195, 12.8234, 19.8388, 34.8162, 65.7513, 128.66, 255.14", \
            "11.1724, 14.536, 21.3089, 35.8348, 66.3083, 128.834, 255.267", \
            "12.5341, 15.8788, 22.5449, 36.7753, 66.8815, 129.103, 255.5", \
            "14.1561, 17.4612, 24.0436, 38.0071, 67.7163, 129.525, 255.728", \
            "16.5158, 19.7366, 26.2331, 39.947, 69.21, 130.428, 256.108", \
            "19.3666, 22.4553, 28.8674, 42.4187, 71.3399, 131.985, 256.934"\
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
        cell_rise (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "4.81211, 7.06059, 8.94944, 11.347, 15.5794, 19.7999, 26.1439, 36.7515, 51.5956, 70.6528, 96.1138, 138.878", \
            "5.84086, 8.14155, 9.99623, 12.3725, 16.6131, 20.8499, 27.2075, 37.8154, 52.6335, 71.6236, 96.9538, 139.48", \
            "7.48555, 10.1584, 12.1591, 14.6095, 18.8657, 23.0781, 29.3843, 39.9123, 54.6671, 73.6412, 98.9868, 141.519", \
            "9.92434, 13.3442, 15.8422, 18.7209, 23.3625, 27.7125, 34.0344, 44.4334, 59.0102, 77.8997, 103.283, 145.869", \
            "13.644, 17.914, 21.1103, 24.8035, 30.6185, 35.8227, 42.9558, 53.8865, 68.4635, 87.0168, 111.874, 153.578", \
            "16.684, 21.5998, 25.2832, 29.5541, 36.3073, 42.3251, 50.429, 62.4279, 77.7342, 96.4902, 121.087, 162.024", \
            "19.3604, 24.8897, 28.9883, 33.7173, 41.2029, 47.8772, 56.8342, 69.9941, 86.4329, 105.915, 130.747, 171.406", \
            "23.5163, 30.0228, 34.7376, 40.1167, 48.6115, 56.2021, 66.4166, 81.4832, 100.14, 121.505, 147.542, 188.647", \
            "28.1877, 35.7487, 41.112, 47.1755, 56.7211, 65.2786, 76.8739, 94.1053, 115.415, 139.351, 167.501, 210.164"\
          );
        }
        cell_fall (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "4.32079, 6.25356, 7.86286, 9.91076, 13.5354, 17.1525, 22.5904, 31.6935, 44.4496, 60.8284, 82.7049, 119.491", \
            "5.11849, 7.25329, 8.87416, 10.9021, 14.5055, 18.1186, 23.5604, 32.6718, 45.4249, 61.769, 83.5586, 120.169", \
            "6.10737, 8.7479, 10.6224, 12.8339, 16.5664, 20.1988, 25.6016, 34.6239, 47.3097, 63.6603, 85.5232, 122.243", \
            "7.17183, 10.6241, 13.0755, 15.8579, 20.2287, 24.1856, 29.7607, 38.7372, 51.2499, 67.5094, 89.4256, 126.236", \
            "8.11512, 12.4933, 15.6779, 19.3192, 25.0161, 30.0607, 36.823, 46.8267, 59.7442, 75.8931, 97.3355, 133.18", \
            "8.38961, 13.4626, 17.15, 21.3728, 28.0316, 33.9632, 41.893, 53.3696, 67.5035, 84.2582, 105.708, 140.992", \
            "8.26426, 13.9515, 18.0639, 22.7618, 30.1839, 36.8029, 45.6693, 58.5358, 74.1691, 92.0552, 114.124, 149.571", \
            "7.43868, 14.0368, 18.8098, 24.2292, 32.7494, 40.3175, 50.4727, 65.3778, 83.5692, 103.888, 127.884, 164.808", \
            "5.94868, 13.4375, 18.9285, 25.1247, 34.7722, 43.3004, 54.7734, 71.775, 92.7248, 116.04, 142.957, 182.823"\
          );
        }
        rise_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "6.98117, 11.6701, 15.84, 21.2175, 30.8053, 40.4157, 54.8667, 79.0191, 112.902, 156.544, 214.863, 312.225", \
            "7.9602, 12.402, 16.4019, 21.6094, 31.015, 40.5397, 54.9478, 79.1006, 112.949, 156.404, 214.361, 311.258", \
            "10.409, 14.6236, 18.3031, 23.1496, 32.0925, 41.3042, 55.4015, 79.288, 113.028, 156.428, 214.194, 310.698", \
            "14.9216, 19.5011, 23.1046, 27.6811, 36.0174, 44.6177, 57.9159, 80.8492, 113.832, 156.782, 214.4, 311.219", \
            "22.608, 28.2263, 32.429, 37.3848, 45.7241, 53.8718, 66.1815, 87.464, 118.629, 160.051, 216.673, 313.177", \
            "29.678, 35.9999, 40.7997, 46.3229, 55.2567, 63.6148, 75.7848, 96.2986, 126.145, 166.077, 221.219, 315.996", \
            "36.5324, 43.3169, 48.5373, 54.5128, 64.0873, 72.8935, 85.408, 105.861, 134.986, 173.753, 227.456, 320.162", \
            "48.1938, 55.5207, 61.202, 67.7352, 78.3383, 88.1055, 101.72, 122.969, 151.791, 189.255, 240.917, 330.253", \
            "62.8287, 70.5545, 76.6488, 83.7853, 95.6585, 106.714, 121.932, 144.708, 173.967, 210.666, 260.54, 346.429"\
          );
        }
        fall_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "5.7122, 9.43156, 12.739, 17.039, 24.7509, 32.4942, 44.1338, 63.575, 90.8329, 125.911, 172.755, 251.042", \
            "6.82696, 10.3149, 13.4412, 17.5487, 25.0209, 32.6289, 44.1847, 63.6083, 90.8516, 125.819, 172.453, 250.513", \
            "9.38946, 12.8293, 15.6857, 19.4379, 26.4213, 33.6793, 44.8618, 63.9168, 90.9383, 125.798, 172.325, 250.288", \
            "13.963, 17.9881, 20.9067, 24.5106, 31.0048, 37.6874, 48.0674, 66.1104, 92.2287, 126.44, 172.615, 250.621", \
            "21.9158, 26.751, 30.274, 34.4263, 41.2702, 47.7793, 57.4876, 74.1886, 98.5718, 131.043, 175.74, 252.454", \
            "29.2862, 34.6746, 38.7222, 43.421, 50.9754, 57.9135, 67.8229, 84.1553, 107.437, 138.393, 181.409, 255.925", \
            "36.3679, 42.279, 46.7447, 51.8523, 60.0283, 67.496, 77.9361, 94.4871, 117.301, 147.269, 188.958, 261.379", \
            "48.2583, 55.0243, 60.0364, 65.6513, 74.6932, 83.0357, 94.5874, 112.175, 135.249, 164.629, 204.922, 274.435", \
            "63.0637, 70.5936, 76.1075, 82.2484, 92.2703, 101.641, 114.605, 133.888, 158.17, 187.847, 227.344, 294.274"\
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
            "5.64889, 7.25232, 10.4785, 13.6663, 16.8388, 23.1797, 29.5253, 39.0328, 54.8276, 70.6175, 105.732", \
            "6.72727, 8.35106, 11.5635, 14.739, 17.9134, 24.2744, 30.648, 40.2041, 56.0681, 71.894, 107.01", \
            "8.70975, 10.5378, 13.8509, 16.9953, 20.123, 26.4186, 32.7645, 42.3153, 58.2054, 74.0637, 109.222", \
            "11.7941, 14.0833, 18.0172, 21.4748, 24.748, 31.1075, 37.3864, 46.7708, 62.4552, 78.2467, 113.412", \
            "16.9138, 19.707, 24.5952, 28.8836, 32.8251, 40.071, 46.7919, 56.3491, 71.8054, 87.282, 121.834", \
            "21.4212, 24.6365, 30.1844, 35.0921, 39.6017, 47.8019, 55.2524, 65.5341, 81.475, 96.9849, 131.099", \
            "25.5782, 29.2057, 35.3186, 40.691, 45.6218, 54.5994, 62.7468, 73.8722, 90.6856, 106.59, 140.781", \
            "32.3676, 36.6231, 43.5867, 49.5901, 55.0891, 65.1818, 74.4224, 87.0155, 105.653, 122.667, 157.796", \
            "40.4412, 45.3689, 53.2738, 59.9742, 66.1238, 77.5209, 88.0454, 102.403, 123.371, 141.977, 178.893"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "4.75481, 6.2899, 9.32336, 12.3185, 15.3001, 21.2645, 27.2337, 36.1672, 50.9914, 65.8163, 98.8434", \
            "5.08714, 6.70375, 9.77004, 12.7698, 15.7537, 21.7234, 27.7023, 36.6631, 51.5413, 66.3973, 99.3858", \
            "5.4082, 7.31738, 10.6345, 13.7092, 16.701, 22.6278, 28.561, 37.486, 52.3656, 67.2471, 100.254", \
            "5.44684, 7.79058, 11.7128, 15.1723, 18.3964, 24.5282, 30.4993, 39.3771, 54.1626, 69.0002, 101.932", \
            "4.60771, 7.49372, 12.3903, 16.6691, 20.5409, 27.5685, 34.061, 43.304, 58.1832, 72.8898, 105.301", \
            "3.2159, 6.55726, 12.2131, 17.161, 21.5894, 29.4899, 36.639, 46.5614, 61.995, 76.8568, 109.104", \
            "1.46739, 5.2111, 11.4902, 16.9937, 21.8887, 30.5459, 38.3207, 48.9905, 65.243, 80.5607, 113.219", \
            "-2.16055, 2.17211, 9.39366, 15.7, 21.2826, 31.0888, 39.854, 51.7943, 69.672, 86.1324, 120.304", \
            "-7.13353, -2.19495, 6.11148, 13.2404, 19.5319, 30.5596, 40.3773, 53.7028, 73.509, 91.5015, 128.05"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "8.30243, 11.7257, 18.8097, 26.0229, 33.2598, 47.7032, 62.124, 83.7783, 119.963, 156.216, 236.078", \
            "9.20049, 12.4697, 19.2616, 26.291, 33.4232, 47.7973, 62.2362, 83.9564, 120.2, 156.423, 236.174", \
            "11.6458, 14.7997, 21.0636, 27.6615, 34.4713, 48.4104, 62.5709, 84.0235, 120.02, 156.153, 236.12", \
            "16.5536, 19.8757, 25.8389, 31.9489, 38.2876, 51.4238, 64.9417, 85.6458, 120.812, 156.508, 236.381", \
            "25.285, 29.1165, 35.8189, 42.0611, 48.1533, 60.3844, 72.9139, 92.29, 125.736, 160.161, 238.015", \
            "33.5228, 37.7477, 45.1008, 51.8107, 58.0994, 70.2076, 82.307, 100.881, 133.038, 166.323, 241.807", \
            "41.4306, 46.0069, 53.8573, 61.0352, 67.6665, 80.0739, 92.1448, 110.397, 141.771, 174.18, 247.501", \
            "54.7611, 59.9427, 68.6662, 76.5851, 83.8599, 97.1096, 109.534, 127.792, 158.505, 189.859, 260.178", \
            "71.5019, 77.3643, 87.2802, 96.1019, 104.154, 118.526, 131.578, 150.191, 180.639, 211.172, 278.774"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "6.77045, 10.0268, 16.6458, 23.3654, 30.1101, 43.5934, 57.0646, 77.2807, 111.037, 144.869, 219.539", \
            "7.59178, 10.7527, 17.1018, 23.6623, 30.3143, 43.7156, 57.1757, 77.419, 111.198, 144.968, 219.357", \
            "9.71997, 12.7259, 18.6029, 24.8193, 31.2344, 44.3199, 57.5703, 77.6202, 111.249, 144.968, 219.413", \
            "14.074, 17.0246, 22.6624, 28.4682, 34.4749, 46.8802, 59.6018, 79.0486, 112.018, 145.376, 219.662", \
            "22.4271, 25.4405, 31.2629, 36.9707, 42.7037, 54.3687, 66.316, 84.7052, 116.273, 148.614, 221.449", \
            "30.2998, 33.5888, 39.6913, 45.5813, 51.3521, 62.8016, 74.3669, 92.1086, 122.647, 154.079, 225.078", \
            "37.9389, 41.4867, 47.8972, 54.062, 59.9859, 71.467, 82.8939, 100.303, 130.161, 160.859, 230.091", \
            "51.1111, 54.8791, 61.8268, 68.5044, 74.7815, 86.5858, 98.0753, 115.317, 144.503, 174.267, 240.949", \
            "67.9835, 71.7297, 79.2671, 86.4812, 93.193, 105.581, 117.37, 134.715, 163.518, 192.511, 256.796"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.04764, 6.75489, 10.0773, 13.3084, 16.5187, 21.3243, 29.3077, 38.8426, 54.6529, 73.5793, 105.303", \
            "6.07188, 7.88263, 11.1864, 14.3923, 17.5714, 22.3342, 30.2774, 39.8009, 55.6456, 74.6787, 106.672", \
            "7.692, 9.74099, 13.3138, 16.6339, 19.8212, 24.5206, 32.353, 41.8223, 57.7088, 76.8852, 109.151", \
            "10.138, 12.7092, 17.0413, 20.8193, 24.2598, 29.1202, 36.9697, 46.3506, 62.091, 81.1365, 113.133", \
            "13.9571, 17.3093, 22.7674, 27.4548, 31.6569, 37.379, 46.0533, 55.8254, 71.5813, 90.2379, 121.23", \
            "16.79, 20.6892, 26.9015, 32.2161, 36.9883, 43.4405, 53.0074, 63.44, 79.7018, 98.4715, 129.188", \
            "20.0436, 24.5296, 31.5847, 37.564, 42.9287, 50.1703, 60.821, 72.2157, 89.4718, 108.832, 139.878", \
            "24.5302, 29.7547, 37.9548, 44.813, 50.9385, 59.214, 71.3884, 84.2964, 103.387, 124.152, 156.515", \
            "29.589, 35.5912, 45.0705, 52.9372, 59.9385, 69.4081, 83.367, 98.11, 119.6, 142.427, 177.03"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.73982, 6.29326, 9.32678, 12.3321, 15.3287, 19.8218, 27.3059, 36.2674, 51.1534, 68.988, 98.8568", \
            "5.48205, 7.28249, 10.393, 13.3582, 16.2956, 20.7133, 28.1319, 37.0789, 52.012, 69.9592, 100.06", \
            "6.29007, 8.4791, 12.1188, 15.3023, 18.2964, 22.6812, 29.9873, 38.8431, 53.7377, 71.7225, 101.878", \
            "7.12532, 9.90012, 14.4631, 18.284, 21.6939, 26.4301, 33.9461, 42.818, 57.5873, 75.3469, 104.976", \
            "7.77393, 11.4038, 17.0795, 21.926, 26.2767, 32.1626, 40.9257, 50.5624, 65.7194, 83.2999, 112.069", \
            "7.80566, 12.0321, 18.4451, 23.9622, 28.9534, 35.6958, 45.5837, 56.1488, 72.1812, 90.1994, 119.07", \
            "7.42626, 12.219, 19.4674, 25.7037, 31.3468, 38.9694, 50.1167, 61.8862, 79.3287, 98.3797, 128.155", \
            "6.34031, 11.6762, 20.0602, 27.2457, 33.7051, 42.4266, 55.2256, 68.731, 88.495, 109.57, 141.581", \
            "4.70295, 10.4487, 20.0209, 28.2033, 35.5167, 45.3976, 59.9774, 75.4349, 98.006, 121.781, 157.103"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.58788, 10.0902, 17.2545, 24.4853, 31.7141, 42.5396, 60.586, 82.2994, 118.6, 162.226, 234.884", \
            "7.54638, 10.7652, 17.566, 24.6226, 31.769, 42.5471, 60.574, 82.2665, 118.524, 162.153, 235.103", \
            "10.0662, 13.0575, 19.3047, 25.9395, 32.7919, 43.2776, 61.0243, 82.5377, 118.643, 162.242, 235.559", \
            "14.7301, 18.0443, 24.2171, 30.3511, 36.6332, 46.3435, 63.0869, 83.7615, 119.071, 162.363, 235.976", \
            "22.8124, 27.0502, 34.2265, 40.4684, 46.4252, 55.3388, 70.6426, 89.7999, 123.181, 164.842, 236.425", \
            "29.5249, 34.2519, 42.0703, 48.7625, 54.9634, 63.9271, 78.8708, 97.346, 129.482, 169.658, 238.826", \
            "37.8847, 42.8992, 51.3066, 58.7171, 65.4965, 74.9723, 90.1183, 108.316, 139.496, 178.219, 244.74", \
            "50.5374, 55.6165, 64.8479, 73.4504, 81.2506, 91.7876, 107.787, 126.183, 156.77, 194.13, 257.806", \
            "66.6993, 71.6467, 81.8921, 91.8599, 100.83, 112.657, 129.883, 148.86, 179.387, 215.922, 277.469"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.76845, 9.97738, 16.5855, 23.314, 30.0643, 40.2009, 57.1114, 77.4221, 111.298, 151.955, 219.725", \
            "8.00276, 10.9503, 17.1591, 23.6519, 30.2469, 40.2416, 57.0432, 77.3053, 111.18, 151.929, 220.093", \
            "10.6517, 13.6042, 19.3313, 25.4458, 31.7527, 41.4006, 57.7735, 77.6984, 111.249, 151.848, 220.226", \
            "14.9526, 18.449, 24.4109, 30.2754, 36.1959, 45.2399, 60.7228, 79.7968, 112.34, 152.208, 220.033", \
            "22.8391, 27.0842, 34.1101, 40.2886, 46.1538, 54.8237, 69.4389, 87.419, 118.286, 156.426, 221.768", \
            "29.6634, 34.2898, 41.8345, 48.3977, 54.5378, 63.4017, 77.9619, 95.593, 125.625, 162.619, 225.964", \
            "38.1836, 43.064, 51.105, 58.2298, 64.8488, 74.1911, 89.0814, 106.713, 136.281, 172.33, 233.764", \
            "51.0594, 55.9839, 64.7852, 72.9058, 80.3297, 90.5146, 106.184, 124.226, 153.788, 189.172, 248.803", \
            "67.5513, 72.3086, 82.0175, 91.317, 99.6903, 110.904, 127.621, 146.326, 176.285, 211.515, 270.068"\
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8816, 14.9768, 19.0005, 26.8641, 42.3853, 72.9905, 134.052", \
            "13.8441, 15.9083, 19.9101, 27.7467, 43.2152, 73.8698, 135.183", \
            "15.4985, 17.5412, 21.5534, 29.3894, 44.8297, 75.4504, 136.828", \
            "17.9286, 19.9389, 23.9274, 31.7322, 47.1428, 77.7023, 139.031", \
            "21.3588, 23.3051, 27.1609, 34.8482, 50.1774, 80.6974, 141.997", \
            "26.0359, 27.9677, 31.7468, 39.2516, 54.3392, 84.6955, 145.894", \
            "29.4922, 31.4943, 35.3428, 42.7606, 57.6245, 87.7551, 148.781", \
            "32.368, 34.4612, 38.4057, 45.7851, 60.4859, 90.4248, 151.271"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5407, 12.832, 15.0785, 19.0507, 26.5253, 41.1384, 70.2749", \
            "12.0642, 13.3596, 15.628, 19.6199, 27.0745, 41.6858, 70.9466", \
            "13.2197, 14.4925, 16.7676, 20.8068, 28.3141, 42.9333, 72.1752", \
            "15.2631, 16.5434, 18.8491, 22.9487, 30.5247, 45.1618, 74.2573", \
            "18.3159, 19.683, 22.1333, 26.3917, 34.1181, 48.8428, 77.8248", \
            "22.5578, 24.0976, 26.8216, 31.4186, 39.5197, 54.6107, 83.856", \
            "25.5077, 27.175, 30.1103, 35.0162, 43.5255, 59.1036, 88.8483", \
            "27.6946, 29.467, 32.5803, 37.7645, 46.663, 62.7291, 93.0295"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6544, 15.9133, 24.5714, 42.2211, 77.7864, 149.2, 291.743", \
            "11.701, 15.916, 24.581, 42.2578, 77.838, 149.284, 291.858", \
            "11.9434, 16.1139, 24.7461, 42.3267, 77.8251, 149.296, 292.038", \
            "12.4187, 16.5245, 25.0506, 42.5153, 78.0021, 149.362, 291.776", \
            "13.2924, 17.2096, 25.5288, 42.8826, 78.3726, 149.569, 291.467", \
            "14.9892, 18.5867, 26.5642, 43.5168, 78.6242, 149.815, 291.916", \
            "16.657, 20.1207, 27.849, 44.2885, 78.8009, 149.837, 292.277", \
            "18.3658, 21.7514, 29.2641, 45.2203, 79.1397, 149.853, 292.478"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.61678, 8.47549, 12.1908, 19.6182, 34.7065, 65.235, 127.134", \
            "6.71508, 8.54135, 12.2492, 19.6812, 34.7291, 65.2941, 127.342", \
            "7.06084, 8.84365, 12.5068, 19.8664, 34.8524, 65.3798, 127.375", \
            "7.82183, 9.54727, 13.1526, 20.3493, 35.1766, 65.5489, 127.355", \
            "9.33796, 11.0096, 14.49, 21.5136, 36.1041, 66.142, 127.533", \
            "12.0438, 13.7011, 17.0456, 24.0302, 38.408, 67.9847, 128.615", \
            "14.3864, 16.0925, 19.4154, 26.4649, 40.7965, 70.1455, 130.261", \
            "16.516, 18.2857, 21.6362, 28.7469, 43.0963, 72.3582, 132.173"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.52475, 9.54158, 13.4638, 21.1783, 28.8848, 36.5683, 48.0391, 67.0607, 128.048", \
            "8.09879, 10.1096, 14.0312, 21.7236, 29.3978, 37.0689, 48.5541, 67.6462, 129.026", \
            "9.32967, 11.3954, 15.3429, 22.9624, 30.5549, 38.17, 49.6056, 68.674, 130.273", \
            "11.5767, 13.825, 17.9938, 25.7559, 33.3175, 40.8528, 52.1572, 71.0463, 132.36", \
            "15.3853, 18.0032, 22.7469, 31.2334, 39.1407, 46.8083, 58.125, 76.8547, 137.319", \
            "18.6989, 21.6378, 26.9115, 36.1333, 44.5175, 52.4948, 64.08, 82.9746, 143.074", \
            "21.7016, 24.9212, 30.6585, 40.5513, 49.4287, 57.7774, 69.7471, 88.9822, 149.123", \
            "26.4421, 30.1011, 36.5396, 47.496, 57.2229, 66.2602, 79.0047, 99.0387, 159.89", \
            "31.8639, 36.0403, 43.2753, 55.4979, 66.2721, 76.1789, 89.9453, 111.138, 173.547"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "5.78014, 7.36341, 10.4358, 16.4472, 22.4501, 28.4496, 37.4211, 52.2974, 99.9077", \
            "6.2108, 7.81984, 10.9016, 16.8887, 22.851, 28.8273, 37.792, 52.6963, 100.566", \
            "6.90295, 8.63283, 11.8501, 17.8609, 23.784, 29.7255, 38.654, 53.5374, 101.539", \
            "7.72268, 9.7415, 13.3798, 19.7917, 25.8174, 31.7593, 40.6358, 55.4179, 103.088", \
            "8.26411, 10.7416, 15.1631, 22.7207, 29.4353, 35.759, 44.8928, 59.7282, 106.651", \
            "8.20477, 11.0232, 16.0426, 24.5925, 32.0507, 38.9123, 48.5796, 63.8776, 110.957", \
            "7.80087, 10.8954, 16.3851, 25.758, 33.8946, 41.3055, 51.5942, 67.5527, 115.419", \
            "6.49505, 10.0047, 16.1965, 26.7612, 35.9227, 44.2176, 55.5942, 72.868, 122.889", \
            "4.29806, 8.27472, 15.2717, 27.0855, 37.305, 46.54, 59.1465, 78.0673, 131.328"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.558, 16.9382, 25.8399, 43.6533, 61.4791, 79.3294, 106.141, 150.827, 293.516", \
            "13.1392, 17.3452, 26.0388, 43.7152, 61.5147, 79.3731, 106.201, 150.885, 293.618", \
            "14.9385, 18.8556, 27.1513, 44.36, 61.8813, 79.5603, 106.224, 150.812, 294.166", \
            "19.4806, 23.2562, 30.9734, 47.1538, 63.9407, 81.0603, 107.108, 151.113, 294.904", \
            "29.1408, 33.0301, 40.4323, 55.515, 71.1884, 87.2769, 111.987, 154.335, 295.995", \
            "38.6888, 42.5822, 50.0015, 64.7941, 79.9053, 95.3361, 119.059, 159.966, 298.312", \
            "48.0964, 51.9292, 59.4142, 74.2448, 89.1317, 104.182, 127.232, 167.018, 302.139", \
            "64.3344, 68.0654, 75.6898, 90.8747, 105.757, 120.512, 142.874, 181.318, 311.836", \
            "84.9932, 88.714, 96.5997, 112.334, 127.395, 142.041, 163.969, 201.4, 327.816"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.68364, 12.9466, 19.6361, 33.2066, 46.8279, 60.4428, 80.8506, 114.82, 223.336", \
            "10.493, 13.606, 20.0293, 33.3577, 46.8797, 60.4511, 80.8393, 114.83, 223.698", \
            "12.5419, 15.4932, 21.5403, 34.3206, 47.4937, 60.8311, 80.9928, 114.8, 223.927", \
            "17.1151, 19.9441, 25.5955, 37.4861, 49.973, 62.7832, 82.3419, 115.476, 224.182", \
            "26.7145, 29.5649, 35.0366, 46.0889, 57.6545, 69.6094, 88.0437, 119.707, 226.012", \
            "36.2231, 39.0871, 44.604, 55.4811, 66.648, 78.1303, 95.8313, 126.337, 229.596", \
            "45.5486, 48.3635, 53.981, 64.9809, 76.0473, 87.2928, 104.52, 134.137, 234.493", \
            "61.5952, 64.2881, 70.1282, 81.6029, 92.8003, 103.901, 120.633, 149.137, 245.292", \
            "82.0904, 84.699, 90.8603, 102.991, 114.47, 125.545, 141.918, 169.47, 261.645"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.188, 15.1393, 18.9061, 26.3732, 41.4705, 71.704, 132.771", \
            "13.8905, 15.851, 19.6577, 27.2078, 42.3617, 72.6808, 133.692", \
            "15.0879, 17.0008, 20.8428, 28.4909, 43.7045, 74.1083, 135.111", \
            "16.923, 18.7694, 22.5973, 30.2186, 45.3586, 75.7928, 136.927", \
            "19.2111, 21.0729, 24.8461, 32.362, 47.3811, 77.723, 138.94", \
            "21.3458, 23.322, 27.0849, 34.4923, 49.4006, 79.5091, 140.567", \
            "22.1732, 24.2003, 28.0217, 35.3798, 50.1797, 80.0772, 140.89", \
            "22.7153, 24.7549, 28.655, 35.9773, 50.6369, 80.2651, 140.69"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3357, 12.5203, 14.6618, 18.5668, 25.9837, 40.5095, 69.7131", \
            "12.3029, 13.4957, 15.6531, 19.6019, 27.0418, 41.5625, 70.7624", \
            "14.1331, 15.3935, 17.5788, 21.542, 29.0103, 43.5571, 72.7574", \
            "17.0628, 18.3846, 20.6245, 24.6195, 32.1153, 46.6932, 75.8679", \
            "21.7342, 23.1014, 25.4483, 29.5513, 37.1185, 51.7515, 80.8908", \
            "29.1035, 30.5759, 33.1133, 37.4442, 45.2455, 60.1086, 89.3919", \
            "34.448, 36.0431, 38.7273, 43.2434, 51.2688, 66.3753, 95.8862", \
            "40.407, 42.1718, 45.0329, 49.7632, 58.0443, 73.4604, 103.331"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9147, 17.2659, 26.0229, 43.7154, 79.2919, 150.551, 293.264", \
            "13.1563, 17.4495, 26.0572, 43.781, 79.4686, 150.829, 293.485", \
            "13.0898, 17.4339, 26.098, 43.8951, 79.4841, 150.705, 293.468", \
            "12.9153, 17.3286, 26.0422, 43.7658, 79.2643, 150.46, 293.63", \
            "13.3916, 17.6402, 26.0298, 43.4328, 79.0434, 150.617, 293.886", \
            "14.9419, 18.7779, 26.6653, 43.435, 78.5335, 150.35, 293.572", \
            "16.3774, 20.0246, 27.6511, 43.9056, 78.1773, 149.616, 293.063", \
            "18.2421, 21.7502, 29.1309, 44.8191, 78.1305, 148.844, 292.432"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.65983, 8.59053, 12.322, 19.7101, 34.8191, 65.3328, 127.41", \
            "6.79998, 8.67867, 12.3566, 19.7128, 34.767, 65.3003, 127.338", \
            "7.17069, 9.03919, 12.6567, 19.9564, 34.9682, 65.5006, 127.437", \
            "7.85854, 9.70003, 13.2292, 20.3835, 35.2647, 65.6872, 127.52", \
            "9.27968, 10.9416, 14.3201, 21.2908, 35.8636, 66.0361, 127.748", \
            "12.0009, 13.5041, 16.729, 23.4291, 37.5104, 67.2272, 128.476", \
            "14.1722, 15.7099, 18.8564, 25.3519, 39.1599, 68.5627, 129.337", \
            "16.739, 18.3514, 21.4436, 27.7343, 41.3262, 70.4497, 130.75"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.11679, 9.19612, 13.1914, 16.5935, 20.9465, 27.7164, 36.3825, 47.8452, 66.8174, 89.5895, 127.941", \
            "7.69533, 9.703, 13.6437, 17.0506, 21.4131, 28.1902, 36.8774, 48.3926, 67.463, 90.3131, 128.673", \
            "8.70694, 10.8587, 14.9172, 18.3431, 22.6808, 29.3866, 37.998, 49.4719, 68.5673, 91.4776, 129.853", \
            "10.4058, 12.9038, 17.3774, 20.9596, 25.3663, 32.0498, 40.5562, 51.8957, 70.8877, 93.8061, 132.183", \
            "11.8334, 14.5897, 19.4939, 23.3424, 27.9758, 34.8406, 43.4057, 54.7, 73.5668, 96.3644, 134.509", \
            "13.0583, 16.048, 21.3588, 25.4833, 30.3792, 37.5059, 46.2399, 57.6069, 76.4405, 99.1096, 136.948", \
            "14.844, 18.2353, 24.186, 28.7392, 34.0739, 41.7095, 50.88, 62.5774, 81.5898, 104.166, 141.568", \
            "16.7007, 20.5823, 27.2272, 32.2372, 38.0801, 46.3815, 56.219, 68.5275, 88.0582, 110.79, 147.992", \
            "19.0172, 23.5426, 31.0565, 36.6667, 43.2247, 52.5261, 63.431, 76.806, 97.434, 120.809, 158.334", \
            "21.3823, 26.5425, 34.9606, 41.2542, 48.6417, 59.1157, 71.3005, 86.0187, 108.194, 132.71, 171.254"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.06075, 7.63182, 10.701, 13.3364, 16.7088, 21.9559, 28.6912, 37.6252, 52.4362, 70.2288, 100.236", \
            "7.02889, 8.56887, 11.6003, 14.2296, 17.5923, 22.8233, 29.5561, 38.5137, 53.3817, 71.2218, 101.226", \
            "8.46036, 10.267, 13.5689, 16.2681, 19.6236, 24.7791, 31.419, 40.3095, 55.1641, 73.0285, 102.99", \
            "10.2838, 12.5988, 16.6494, 19.739, 23.3728, 28.6958, 35.3548, 44.1785, 58.9213, 76.6926, 106.423", \
            "11.5761, 14.215, 18.8566, 22.3847, 26.4681, 32.2707, 39.2702, 48.2787, 63.0537, 80.7142, 110.088", \
            "12.6239, 15.5042, 20.5979, 24.5024, 29.0212, 35.3662, 42.8386, 52.1995, 67.1808, 84.8128, 113.897", \
            "14.1047, 17.3212, 23.0196, 27.4477, 32.6079, 39.8284, 48.1758, 58.3213, 73.9595, 91.817, 120.774", \
            "15.5645, 19.1423, 25.4623, 30.4145, 36.2202, 44.3608, 53.724, 64.9245, 81.705, 100.301, 129.796", \
            "17.2377, 21.3052, 28.4424, 34.0359, 40.6117, 49.8606, 60.5257, 73.2379, 91.9896, 112.251, 143.49", \
            "18.8539, 23.4583, 31.4843, 37.7263, 45.0705, 55.4435, 67.4664, 81.8491, 103.011, 125.578, 159.551"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "10.9616, 15.361, 24.26, 32.0405, 42.0406, 57.6022, 77.6307, 104.361, 148.918, 202.372, 291.505", \
            "11.3726, 15.7543, 24.4888, 32.1938, 42.1718, 57.7686, 77.8758, 104.699, 149.335, 202.803, 291.941", \
            "13.2925, 17.2853, 25.4656, 32.9211, 42.7194, 58.1568, 78.1449, 104.878, 149.446, 202.911, 292.242", \
            "17.9453, 21.6746, 29.1734, 36.0753, 45.2762, 60.0097, 79.3838, 105.631, 149.882, 203.392, 293.255", \
            "22.4635, 26.2425, 33.6213, 40.2595, 49.047, 63.1461, 81.8356, 107.405, 150.944, 204.001, 293.576", \
            "26.8843, 30.7289, 38.1744, 44.7465, 53.3229, 66.981, 85.0975, 110.013, 152.752, 205.179, 294.064", \
            "34.5571, 38.4655, 46.1069, 52.7623, 61.2544, 74.5144, 91.945, 115.939, 157.386, 208.632, 295.941", \
            "44.3481, 48.3137, 56.151, 63.0004, 71.6004, 84.7365, 101.727, 124.97, 165.146, 214.995, 300.142", \
            "59.3976, 63.4494, 71.4673, 78.5791, 87.4315, 100.692, 117.514, 140.221, 179.17, 227.358, 309.607", \
            "78.5517, 82.6952, 90.8768, 98.2041, 107.316, 120.848, 137.775, 160.302, 198.466, 245.318, 324.968"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.58331, 12.891, 19.621, 25.5408, 33.1822, 45.0949, 60.406, 80.7895, 114.705, 155.394, 223.37", \
            "10.5939, 13.7191, 20.108, 25.8488, 33.3569, 45.1638, 60.4304, 80.8254, 114.796, 155.516, 223.462", \
            "13.2973, 16.1739, 22.0064, 27.4044, 34.5847, 46.0047, 60.9142, 81.009, 114.766, 155.471, 223.633", \
            "18.5246, 21.5655, 27.2559, 32.2826, 38.9124, 49.5371, 63.6131, 82.8768, 115.758, 155.951, 223.88", \
            "23.3432, 26.6048, 32.616, 37.6535, 44.088, 54.2605, 67.7385, 86.2964, 118.237, 157.58, 224.47", \
            "28.053, 31.4279, 37.7478, 42.9329, 49.3788, 59.3687, 72.4869, 90.5324, 121.691, 160.233, 225.947", \
            "36.2194, 39.7227, 46.4313, 51.9112, 58.5549, 68.5571, 81.4135, 98.9191, 129.086, 166.475, 230.294", \
            "46.5239, 50.2755, 57.3429, 63.124, 70.0849, 80.3638, 93.2723, 110.529, 139.945, 176.26, 238.088", \
            "62.0562, 66.301, 73.8622, 79.9881, 87.4117, 98.302, 111.694, 129.112, 158.097, 193.386, 252.99", \
            "81.4245, 86.2325, 94.4172, 100.916, 108.873, 120.598, 134.811, 152.811, 181.872, 216.507, 274.31"\
          );
        }
      }
    }
  }
}
