/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_typ_1p20V_25C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_tt, 25 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge of the edge / VDD";
  delay_model : "table_lookup";
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VPB, 1.2);
  voltage_map (VNB, 0);
  voltage_map (VDDAO, 1.2);
  voltage_map (VDDH, 3.3);
  default_operating_conditions : "typ_1p20V_25C";
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_7x7_x1) {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7_x1) {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_7x7_x2) {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_7x7_x2) {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (delay_7x7_x4) {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  power_lut_template (energy_7x7_x4) {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  cell (INV_X1) {
    area : 9.6768;
    cell_leakage_power : 45.5943;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    leakage_power () {
      value : 39.4201;
      when : "!A&Y";
    }
    leakage_power () {
      value : 51.7684;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00475528;
      rise_capacitance : 0.00475691;
      fall_capacitance : 0.00475365;
      rise_capacitance_range (0.00470993, 0.00481021);
      fall_capacitance_range (0.00472072, 0.0047929);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216066, 0.0882299, 0.133705, 0.208754, 0.334311, 0.543499, 0.892108", \
            "0.0435894, 0.121326, 0.166953, 0.242176, 0.367847, 0.577131, 0.925791", \
            "0.0552367, 0.155097, 0.200691, 0.275774, 0.401535, 0.610852, 0.959567", \
            "0.0707929, 0.214083, 0.26829, 0.343717, 0.469424, 0.678751, 1.02748", \
            "0.0896293, 0.29547, 0.375767, 0.475673, 0.605812, 0.81506, 1.16367", \
            "0.111019, 0.400972, 0.519611, 0.668577, 0.855293, 1.08788, 1.43647", \
            "0.132311, 0.532779, 0.703292, 0.922495, 1.20139, 1.54847, 1.97823" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133382, 0.107735, 0.17351, 0.282288, 0.464438, 0.768018, 1.274", \
            "0.0346033, 0.108636, 0.173606, 0.282489, 0.464519, 0.768097, 1.27404", \
            "0.0476566, 0.118843, 0.1765, 0.282454, 0.464604, 0.768108, 1.27407", \
            "0.0665361, 0.154315, 0.200579, 0.291619, 0.464861, 0.768123, 1.27407", \
            "0.0978855, 0.227816, 0.27742, 0.349231, 0.493717, 0.771695, 1.27407", \
            "0.150207, 0.341116, 0.414091, 0.505168, 0.625641, 0.85112, 1.29433", \
            "0.238741, 0.511724, 0.621977, 0.758842, 0.929219, 1.14476, 1.4943" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192787, 0.0695374, 0.103806, 0.160388, 0.255062, 0.41281, 0.6757", \
            "0.0414018, 0.104443, 0.138851, 0.195538, 0.290278, 0.448071, 0.710993", \
            "0.0531565, 0.139409, 0.174177, 0.230863, 0.325621, 0.483426, 0.746359", \
            "0.0703119, 0.196334, 0.242762, 0.302151, 0.396814, 0.554567, 0.817479", \
            "0.0923126, 0.276683, 0.346392, 0.432566, 0.539963, 0.697415, 0.960097", \
            "0.119533, 0.385009, 0.489914, 0.620165, 0.781667, 0.980601, 1.24599", \
            "0.151902, 0.526786, 0.68105, 0.876145, 1.12108, 1.42253, 1.79223" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00966009, 0.07578, 0.122075, 0.198641, 0.326859, 0.540547, 0.896714", \
            "0.0278357, 0.0785838, 0.12248, 0.198918, 0.327011, 0.540649, 0.896745", \
            "0.0423397, 0.0908935, 0.128284, 0.199515, 0.327121, 0.540667, 0.896757", \
            "0.0590248, 0.127687, 0.155988, 0.214092, 0.32959, 0.540685, 0.896774", \
            "0.0913568, 0.194372, 0.231488, 0.279249, 0.369009, 0.551902, 0.896802", \
            "0.14357, 0.300687, 0.357084, 0.426142, 0.513866, 0.650537, 0.937305", \
            "0.233093, 0.467184, 0.554897, 0.661521, 0.791733, 0.953151, 1.17196" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00190285, 0.00233323, 0.0023763, 0.00240111, 0.00241653, 0.00242926, 0.00243611", \
            "0.00194866, 0.00205957, 0.00215299, 0.00223257, 0.00229454, 0.00233793, 0.00236653", \
            "0.0019908, 0.00199895, 0.00207925, 0.00216334, 0.00223977, 0.00230007, 0.00234301", \
            "0.00249056, 0.00211898, 0.00211388, 0.00215073, 0.00220828, 0.00227045, 0.00232342", \
            "0.00359273, 0.00266758, 0.00250476, 0.00238048, 0.00232323, 0.00231568, 0.00233614", \
            "0.00603885, 0.00418121, 0.00374327, 0.00333926, 0.00299245, 0.00274163, 0.00258798", \
            "0.0112309, 0.00797802, 0.00705327, 0.00611399, 0.00520387, 0.0043917, 0.00373382" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00189728, 0.00231229, 0.00234433, 0.00236505, 0.00237842, 0.00238639, 0.00239198", \
            "0.00189901, 0.00204107, 0.00213636, 0.00220781, 0.00225875, 0.00229257, 0.00231495", \
            "0.00181151, 0.00193859, 0.00206596, 0.00215421, 0.00222305, 0.00227302, 0.00230595", \
            "0.00237714, 0.00206263, 0.00206117, 0.00213749, 0.0022044, 0.00226169, 0.00230492", \
            "0.00344143, 0.00253931, 0.0024237, 0.0023172, 0.00229915, 0.00230881, 0.00233044", \
            "0.00587395, 0.00397911, 0.00355771, 0.00319017, 0.00289095, 0.00268848, 0.00256708", \
            "0.0110552, 0.00770011, 0.00675476, 0.00582128, 0.00494933, 0.00420358, 0.00361699" \
          );
        }
      }
    }
  }
  cell (INV_X2) {
    area : 12.096;
    cell_leakage_power : 91.1885;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    leakage_power () {
      value : 78.8401;
      when : "!A&Y";
    }
    leakage_power () {
      value : 103.537;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00860634;
      rise_capacitance : 0.0086084;
      fall_capacitance : 0.00860427;
      rise_capacitance_range (0.00849175, 0.00867075);
      fall_capacitance_range (0.00850275, 0.00869992);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.6;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0198544, 0.0866492, 0.132121, 0.207174, 0.33273, 0.541919, 0.890526", \
            "0.0400978, 0.119756, 0.165397, 0.240598, 0.366263, 0.575548, 0.924215", \
            "0.050321, 0.153524, 0.199096, 0.274199, 0.399952, 0.60928, 0.957984", \
            "0.0635815, 0.211863, 0.266637, 0.342171, 0.467842, 0.67718, 1.0259", \
            "0.0799832, 0.292217, 0.373313, 0.473832, 0.604229, 0.813491, 1.1621", \
            "0.0980357, 0.396359, 0.516049, 0.665882, 0.853265, 1.08631, 1.43491", \
            "0.114847, 0.52622, 0.698132, 0.918514, 1.19838, 1.54623, 1.97655" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0112594, 0.105523, 0.171301, 0.280079, 0.462232, 0.765818, 1.27179", \
            "0.0318577, 0.106682, 0.171492, 0.280283, 0.462344, 0.765891, 1.27181", \
            "0.0441551, 0.116974, 0.174371, 0.280171, 0.462405, 0.76592, 1.27187", \
            "0.0622672, 0.152979, 0.198717, 0.28975, 0.462683, 0.765926, 1.27186", \
            "0.0921289, 0.226121, 0.275786, 0.347783, 0.491785, 0.769563, 1.27185", \
            "0.140744, 0.338214, 0.411901, 0.50359, 0.624295, 0.849327, 1.29227", \
            "0.226702, 0.5075, 0.61869, 0.756433, 0.927428, 1.14337, 1.49265" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0179247, 0.0683323, 0.102602, 0.159182, 0.253856, 0.411605, 0.674494", \
            "0.0376157, 0.103262, 0.137625, 0.194338, 0.289074, 0.446864, 0.709788", \
            "0.0489, 0.138086, 0.172996, 0.229672, 0.324419, 0.482221, 0.745155", \
            "0.0636635, 0.194428, 0.241357, 0.300965, 0.395617, 0.553366, 0.816277", \
            "0.0830611, 0.273822, 0.344286, 0.430968, 0.538773, 0.696221, 0.958899", \
            "0.106803, 0.380876, 0.486742, 0.617828, 0.779926, 0.979302, 1.2448", \
            "0.134929, 0.520796, 0.676339, 0.872579, 1.11843, 1.42059, 1.79078" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00831095, 0.0742294, 0.120517, 0.197091, 0.325306, 0.539002, 0.895161", \
            "0.0266709, 0.0772723, 0.120831, 0.197335, 0.325468, 0.539106, 0.895189", \
            "0.037437, 0.089615, 0.126829, 0.197934, 0.325559, 0.539079, 0.895203", \
            "0.056596, 0.126814, 0.154864, 0.212719, 0.328122, 0.539106, 0.895198", \
            "0.0860168, 0.192797, 0.230471, 0.278365, 0.367863, 0.550472, 0.895235", \
            "0.136048, 0.298544, 0.355402, 0.424921, 0.512929, 0.649477, 0.935962", \
            "0.221998, 0.46384, 0.552434, 0.659708, 0.790397, 0.95216, 1.17099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00301877, 0.00395636, 0.0040442, 0.00409463, 0.00412466, 0.00415147, 0.00416482", \
            "0.0032085, 0.00341033, 0.00359913, 0.00375871, 0.00388252, 0.00396971, 0.00402554", \
            "0.0032822, 0.00329311, 0.00345428, 0.00362224, 0.00377463, 0.00389446, 0.00397922", \
            "0.00441775, 0.00354684, 0.00352921, 0.00360042, 0.00371429, 0.00383671, 0.00394205", \
            "0.00666534, 0.00465645, 0.00432292, 0.00406716, 0.00394807, 0.00392994, 0.00396958", \
            "0.0116327, 0.00770865, 0.00681554, 0.00599567, 0.00529465, 0.00478807, 0.00447653", \
            "0.0221299, 0.0153436, 0.0134637, 0.0115647, 0.00972996, 0.00809664, 0.00677478" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00283668, 0.00378233, 0.00384799, 0.00388998, 0.00391639, 0.00393249, 0.00394322", \
            "0.00277162, 0.00323995, 0.00343204, 0.00357606, 0.00367819, 0.00374629, 0.00378968", \
            "0.00282769, 0.00302844, 0.00329275, 0.00346991, 0.00360781, 0.00370689, 0.0037731", \
            "0.00407782, 0.00330492, 0.0032865, 0.00343971, 0.00357205, 0.00368547, 0.00377088", \
            "0.00625309, 0.00426621, 0.00402396, 0.00380617, 0.00376536, 0.00378283, 0.00382399", \
            "0.0111599, 0.007172, 0.00631058, 0.00556325, 0.00495759, 0.00454707, 0.00430072", \
            "0.0216589, 0.0146595, 0.0127356, 0.0108464, 0.00908708, 0.00758648, 0.00640647" \
          );
        }
      }
    }
  }
  cell (INV_X4) {
    area : 19.3536;
    cell_leakage_power : 182.377;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    leakage_power () {
      value : 157.68;
      when : "!A&Y";
    }
    leakage_power () {
      value : 207.074;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0163363;
      rise_capacitance : 0.0163399;
      fall_capacitance : 0.0163327;
      rise_capacitance_range (0.016107, 0.0164657);
      fall_capacitance_range (0.0161336, 0.0165223);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
      max_capacitance : 1.2;
      min_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0198196, 0.0866126, 0.132084, 0.207137, 0.332693, 0.541882, 0.890489", \
            "0.0400244, 0.119722, 0.165362, 0.240562, 0.366227, 0.575511, 0.924178", \
            "0.0502215, 0.15349, 0.19906, 0.274164, 0.399916, 0.609243, 0.957948", \
            "0.0634404, 0.211816, 0.266601, 0.342136, 0.467806, 0.677144, 1.02586", \
            "0.0797977, 0.29215, 0.373261, 0.473792, 0.604194, 0.813455, 1.16207", \
            "0.0977847, 0.396265, 0.515975, 0.665826, 0.853221, 1.08627, 1.43487", \
            "0.114501, 0.526093, 0.698028, 0.918434, 1.19832, 1.54618, 1.97651" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0112353, 0.105483, 0.171261, 0.280038, 0.462191, 0.765778, 1.27175", \
            "0.0317811, 0.106646, 0.171454, 0.280241, 0.462304, 0.76585, 1.27177", \
            "0.0440611, 0.11695, 0.174332, 0.280133, 0.462364, 0.76588, 1.27183", \
            "0.0622097, 0.152955, 0.198683, 0.289718, 0.462642, 0.765886, 1.27182", \
            "0.0919815, 0.22609, 0.275756, 0.347758, 0.49175, 0.769524, 1.27181", \
            "0.140525, 0.338159, 0.411864, 0.503562, 0.624272, 0.849296, 1.29224", \
            "0.226471, 0.507421, 0.618629, 0.756389, 0.927397, 1.14334, 1.49262" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0178948, 0.0683045, 0.102575, 0.159154, 0.253828, 0.411577, 0.674466", \
            "0.0375356, 0.103236, 0.137597, 0.19431, 0.289046, 0.446836, 0.70976", \
            "0.0488146, 0.138056, 0.172969, 0.229645, 0.324391, 0.482193, 0.745127", \
            "0.063535, 0.194386, 0.241327, 0.300939, 0.39559, 0.553338, 0.816249", \
            "0.0828835, 0.273763, 0.344242, 0.430934, 0.538746, 0.696194, 0.958872", \
            "0.106557, 0.380795, 0.486679, 0.61778, 0.779889, 0.979273, 1.24477", \
            "0.134594, 0.52068, 0.676247, 0.872508, 1.11837, 1.42055, 1.79075" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00829201, 0.074201, 0.120489, 0.197063, 0.325277, 0.538973, 0.895132", \
            "0.0266453, 0.0772486, 0.1208, 0.197306, 0.32544, 0.539077, 0.89516", \
            "0.0373548, 0.0895914, 0.126802, 0.197904, 0.32553, 0.53905, 0.895175", \
            "0.0565626, 0.126799, 0.154844, 0.212694, 0.328095, 0.539077, 0.895168", \
            "0.0859054, 0.192774, 0.230454, 0.27835, 0.367843, 0.550446, 0.895206", \
            "0.13589, 0.298504, 0.355374, 0.4249, 0.512914, 0.649459, 0.935938", \
            "0.221774, 0.463778, 0.552389, 0.659675, 0.790374, 0.952144, 1.17097" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00599339, 0.00786886, 0.0080444, 0.00814478, 0.00820538, 0.0082583, 0.00828268", \
            "0.00637557, 0.00677798, 0.00715499, 0.00747395, 0.00772198, 0.00789504, 0.00800901", \
            "0.0065256, 0.00654468, 0.00686625, 0.0072013, 0.0075056, 0.00774471, 0.00791685", \
            "0.00880006, 0.00705332, 0.00701718, 0.00715943, 0.00738612, 0.00763067, 0.00783875", \
            "0.0132974, 0.00927314, 0.00860506, 0.008093, 0.00785448, 0.00781752, 0.00789867", \
            "0.023235, 0.0153787, 0.013592, 0.0119518, 0.0105482, 0.00953425, 0.00890841", \
            "0.0442341, 0.0306504, 0.0268894, 0.0230899, 0.0194206, 0.016153, 0.0135114" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00565038, 0.00754404, 0.00767494, 0.0077589, 0.00781169, 0.00784441, 0.00786232", \
            "0.0055172, 0.0064606, 0.00684464, 0.00713252, 0.00733606, 0.00747157, 0.0075589", \
            "0.00564139, 0.0060377, 0.0065664, 0.00692049, 0.0071955, 0.00739291, 0.00752344", \
            "0.00814349, 0.00659251, 0.00655436, 0.00685988, 0.00712428, 0.0073509, 0.00752274", \
            "0.0124961, 0.00851614, 0.00803047, 0.00759391, 0.00751193, 0.00754654, 0.00762801", \
            "0.0223129, 0.0143289, 0.0126054, 0.0111098, 0.0098975, 0.00907548, 0.00858305", \
            "0.0433159, 0.0293057, 0.0254573, 0.0216772, 0.0181581, 0.0151553, 0.0127937" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 21.7728;
    cell_leakage_power : 162.154;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    leakage_power () {
      value : 193.698;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 130.609;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00477961;
      rise_capacitance : 0.00478305;
      fall_capacitance : 0.00477616;
      rise_capacitance_range (0.00477292, 0.00479663);
      fall_capacitance_range (0.00473668, 0.00480501);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.6;
      min_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0562399, 0.126213, 0.171818, 0.24694, 0.372534, 0.581742, 0.93036", \
            "0.0900394, 0.159809, 0.205417, 0.280573, 0.406253, 0.615503, 0.964147", \
            "0.117389, 0.188914, 0.234353, 0.309601, 0.43522, 0.644533, 0.993175", \
            "0.15627, 0.23105, 0.276484, 0.351552, 0.477077, 0.686263, 1.03492", \
            "0.207719, 0.290715, 0.335828, 0.410758, 0.536207, 0.745115, 1.09357", \
            "0.276011, 0.373336, 0.418774, 0.49312, 0.618041, 0.826843, 1.17506", \
            "0.363931, 0.485304, 0.534398, 0.609268, 0.734061, 0.942468, 1.29026" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0171961, 0.108567, 0.174207, 0.28295, 0.465075, 0.768644, 1.27461", \
            "0.0201559, 0.10897, 0.174493, 0.282988, 0.465157, 0.768655, 1.27465", \
            "0.0273299, 0.109502, 0.174413, 0.283132, 0.465241, 0.768762, 1.27467", \
            "0.0332774, 0.111623, 0.175618, 0.28364, 0.465209, 0.768672, 1.27464", \
            "0.0446259, 0.116114, 0.177848, 0.285161, 0.466222, 0.769148, 1.27466", \
            "0.0600011, 0.128236, 0.184865, 0.288314, 0.468341, 0.770693, 1.27567", \
            "0.0837733, 0.155149, 0.204111, 0.299809, 0.4744, 0.774552, 1.27823" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0656531, 0.124683, 0.159491, 0.216366, 0.311214, 0.469068, 0.732021", \
            "0.0984138, 0.15752, 0.192338, 0.249186, 0.34408, 0.501962, 0.764916", \
            "0.126979, 0.187289, 0.222109, 0.278962, 0.373816, 0.53171, 0.794673", \
            "0.164763, 0.230872, 0.266151, 0.323013, 0.417727, 0.575485, 0.838381", \
            "0.216015, 0.289881, 0.325665, 0.382703, 0.477614, 0.635328, 0.897861", \
            "0.279978, 0.36784, 0.405357, 0.462722, 0.557186, 0.714725, 0.977543", \
            "0.35899, 0.468245, 0.510756, 0.57099, 0.66632, 0.823811, 1.08609" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0181733, 0.0815721, 0.126978, 0.203051, 0.331091, 0.544733, 0.900867", \
            "0.0217358, 0.081778, 0.12731, 0.20319, 0.331162, 0.544791, 0.900926", \
            "0.0281258, 0.083004, 0.127743, 0.203435, 0.331167, 0.544863, 0.900957", \
            "0.0346815, 0.0872596, 0.13057, 0.204731, 0.331653, 0.54489, 0.900948", \
            "0.0425746, 0.0947721, 0.135296, 0.208013, 0.333901, 0.546224, 0.901353", \
            "0.0603013, 0.109666, 0.146044, 0.214368, 0.337562, 0.549068, 0.903555", \
            "0.0846534, 0.138312, 0.170053, 0.231718, 0.34829, 0.555125, 0.907616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0111506, 0.0121618, 0.0122522, 0.0123044, 0.0123342, 0.0123506, 0.0123603", \
            "0.01039, 0.0113979, 0.0115596, 0.0116805, 0.0117608, 0.0118121, 0.0118438", \
            "0.0109242, 0.0114009, 0.011577, 0.0117222, 0.0118301, 0.0119033, 0.0119498", \
            "0.0110928, 0.0115964, 0.0117781, 0.0119499, 0.01209, 0.0121945, 0.0122661", \
            "0.0122222, 0.0123616, 0.0125087, 0.0126543, 0.0128055, 0.0129352, 0.0130333", \
            "0.0148987, 0.014418, 0.0144975, 0.0146183, 0.0147611, 0.0148981, 0.0150182", \
            "0.0208601, 0.0193048, 0.0192713, 0.0193061, 0.0193946, 0.0195121, 0.0196344" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0108562, 0.0119122, 0.0120056, 0.0120597, 0.0120913, 0.0121162, 0.0121296", \
            "0.0102441, 0.0114236, 0.0115803, 0.0116841, 0.0117581, 0.0118049, 0.0118321", \
            "0.0105407, 0.0111431, 0.011329, 0.0114626, 0.0115555, 0.011618, 0.0116577", \
            "0.0109225, 0.0114635, 0.0116981, 0.0118766, 0.0120028, 0.0120901, 0.0121478", \
            "0.0122174, 0.0122977, 0.012492, 0.0126575, 0.0127965, 0.0129144, 0.0129952", \
            "0.0150461, 0.0143543, 0.0144772, 0.0146257, 0.0147834, 0.0149125, 0.0150177", \
            "0.0209557, 0.0192153, 0.0192234, 0.0192976, 0.0194163, 0.0195464, 0.0196641" \
          );
        }
      }
    }
  }
  cell (BUF_X4) {
    area : 29.0304;
    cell_leakage_power : 324.306;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    leakage_power () {
      value : 387.395;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 261.218;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00869101;
      rise_capacitance : 0.00869741;
      fall_capacitance : 0.00868461;
      rise_capacitance_range (0.00866, 0.00873933);
      fall_capacitance_range (0.00861575, 0.00872642);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
      max_capacitance : 1.2;
      min_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0537227, 0.123359, 0.168944, 0.244054, 0.369638, 0.578841, 0.927454", \
            "0.0872914, 0.156619, 0.202205, 0.277432, 0.403085, 0.612327, 0.960961", \
            "0.114234, 0.184749, 0.230202, 0.305367, 0.430985, 0.64025, 0.988903", \
            "0.150357, 0.225033, 0.270437, 0.345358, 0.470916, 0.680097, 1.02872", \
            "0.200557, 0.281975, 0.327087, 0.40186, 0.527305, 0.736183, 1.08457", \
            "0.265577, 0.361124, 0.40634, 0.480514, 0.605442, 0.814142, 1.16234", \
            "0.3501, 0.46882, 0.517301, 0.591937, 0.71671, 0.92513, 1.27286" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0167387, 0.108483, 0.174151, 0.282899, 0.465026, 0.768595, 1.27457", \
            "0.0206497, 0.108637, 0.174371, 0.283039, 0.465055, 0.768647, 1.27461", \
            "0.0273875, 0.109684, 0.174582, 0.283165, 0.465097, 0.768675, 1.27459", \
            "0.0334085, 0.110971, 0.175553, 0.283494, 0.465278, 0.76868, 1.27463", \
            "0.0436018, 0.116533, 0.178244, 0.284929, 0.466311, 0.769212, 1.27465", \
            "0.0593856, 0.127712, 0.184842, 0.288374, 0.46838, 0.770755, 1.27571", \
            "0.085045, 0.154445, 0.203336, 0.29949, 0.474724, 0.774846, 1.27833" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.062506, 0.120624, 0.155358, 0.212197, 0.307029, 0.464873, 0.727819", \
            "0.0953183, 0.153234, 0.18804, 0.244921, 0.33978, 0.49764, 0.760594", \
            "0.121716, 0.182294, 0.216937, 0.273784, 0.368676, 0.526539, 0.789493", \
            "0.15932, 0.223873, 0.25893, 0.315864, 0.410474, 0.568189, 0.831075", \
            "0.207374, 0.280101, 0.315487, 0.372439, 0.467344, 0.625008, 0.887511", \
            "0.268801, 0.354637, 0.391586, 0.448672, 0.54305, 0.700497, 0.963276", \
            "0.344524, 0.450906, 0.492623, 0.552262, 0.647411, 0.804899, 1.06713" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0176058, 0.0812046, 0.126767, 0.202959, 0.331039, 0.544687, 0.900822", \
            "0.0189283, 0.081877, 0.127183, 0.203201, 0.331145, 0.54475, 0.900874", \
            "0.0282661, 0.0831284, 0.127678, 0.2034, 0.331255, 0.54484, 0.900907", \
            "0.0324037, 0.0872671, 0.130086, 0.204479, 0.331686, 0.544751, 0.900871", \
            "0.0443559, 0.0944195, 0.135307, 0.207946, 0.333923, 0.546203, 0.901371", \
            "0.0587612, 0.108585, 0.145425, 0.21418, 0.337619, 0.549093, 0.903617", \
            "0.0852566, 0.137034, 0.169041, 0.230973, 0.348264, 0.555447, 0.907852" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0211599, 0.0231867, 0.0233523, 0.0234453, 0.0234955, 0.023523, 0.0235363", \
            "0.0196728, 0.0215954, 0.0219138, 0.0221487, 0.0223048, 0.0224026, 0.0224605", \
            "0.0209598, 0.0218196, 0.0221681, 0.0224518, 0.0226622, 0.0228035, 0.0228938", \
            "0.0212499, 0.0221715, 0.0225284, 0.0228735, 0.023153, 0.0233592, 0.0235004", \
            "0.0233445, 0.023651, 0.0239465, 0.0242386, 0.0245369, 0.0247924, 0.0249822", \
            "0.0287764, 0.0278575, 0.0280242, 0.0282709, 0.0285575, 0.0288295, 0.029065", \
            "0.0408319, 0.0377082, 0.0376592, 0.0377445, 0.0379318, 0.0381732, 0.0384181" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0207097, 0.0228149, 0.022987, 0.0230848, 0.0231411, 0.0231854, 0.0232114", \
            "0.0194187, 0.0217447, 0.0220529, 0.0222564, 0.0224011, 0.0224919, 0.0225421", \
            "0.020127, 0.021324, 0.0216825, 0.0219414, 0.0221207, 0.0222407, 0.0223192", \
            "0.0208526, 0.0220452, 0.0224575, 0.022818, 0.0230663, 0.0232371, 0.023349", \
            "0.0233004, 0.0236843, 0.0240761, 0.0244056, 0.0246702, 0.0249024, 0.0250577", \
            "0.0291386, 0.0278623, 0.0281152, 0.0284178, 0.028727, 0.0289899, 0.0291896", \
            "0.0411576, 0.0376729, 0.0376891, 0.0378508, 0.0380987, 0.0383627, 0.0386004" \
          );
        }
      }
    }
  }
  cell (TIEHI) {
    area : 14.5152;
    cell_leakage_power : 44.2216;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pin (HI) {
      direction : "output";
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
    }
  }
  cell (TIELO) {
    area : 14.5152;
    cell_leakage_power : 44.2216;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
    pin (LO) {
      direction : "output";
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      power_down_function : "!VDD + VSS";
    }
  }
  cell (TAP) {
    area : 4.8384;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
    }
  }
  cell (DECAP) {
    area : 19.3536;
    cell_leakage_power : 176.886;
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
  }
  cell (FILL1) {
    area : 2.4192;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
  }
  cell (FILL2) {
    area : 4.8384;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
  }
  cell (FILL4) {
    area : 9.6768;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
  }
  cell (FILL8) {
    area : 19.3536;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : "primary_power";
      related_bias_pin : "VPB";
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
    }
    pg_pin (VPB) {
      voltage_name : "VPB";
      pg_type : "nwell";
      physical_connection : "device_layer";
    }
    pg_pin (VNB) {
      voltage_name : "VNB";
      pg_type : "pwell";
      physical_connection : "device_layer";
    }
  }
}
