/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_fast_1p32V_m40C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_ff, -40 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge of the edge / VDD";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  voltage_map (VPB, 1.32);
  voltage_map (VNB, 0);
  voltage_map (VDDAO, 1.32);
  voltage_map (VDDH, 3.6);
  default_operating_conditions : "fast_1p32V_m40C";
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
    cell_leakage_power : 49.8638;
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
      value : 71.566;
      when : "!A&Y";
    }
    leakage_power () {
      value : 28.1616;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00495328;
      rise_capacitance : 0.00495368;
      fall_capacitance : 0.00495288;
      rise_capacitance_range (0.00483509, 0.00497095);
      fall_capacitance_range (0.00492298, 0.00496807);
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
            "0.0161576, 0.0584509, 0.0873362, 0.134976, 0.214654, 0.347382, 0.568554", \
            "0.0298218, 0.0897904, 0.118683, 0.166345, 0.246066, 0.378817, 0.600045", \
            "0.0367038, 0.118212, 0.150428, 0.198067, 0.277698, 0.410448, 0.631638", \
            "0.0458488, 0.157967, 0.203535, 0.261326, 0.341553, 0.474199, 0.695291", \
            "0.056681, 0.209454, 0.274481, 0.3578, 0.464102, 0.602264, 0.823149", \
            "0.0667004, 0.274281, 0.364658, 0.483077, 0.63711, 0.832608, 1.07925", \
            "0.073649, 0.352774, 0.476672, 0.640968, 0.858696, 1.14131, 1.50125" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00999876, 0.0690022, 0.111152, 0.180864, 0.297593, 0.492153, 0.816416", \
            "0.0299587, 0.0750972, 0.112686, 0.181136, 0.29778, 0.492263, 0.81644", \
            "0.0410864, 0.0925596, 0.123809, 0.185077, 0.297853, 0.492205, 0.816508", \
            "0.0541531, 0.130172, 0.160616, 0.210313, 0.308798, 0.492773, 0.816445", \
            "0.081143, 0.187873, 0.23183, 0.288191, 0.368695, 0.524279, 0.820956", \
            "0.126378, 0.275014, 0.338056, 0.419271, 0.523336, 0.659835, 0.905196", \
            "0.208039, 0.411794, 0.500085, 0.6153, 0.765677, 0.957555, 1.20246" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151368, 0.0488339, 0.0717278, 0.109495, 0.172672, 0.277923, 0.453313", \
            "0.0296264, 0.0819577, 0.104842, 0.142727, 0.205904, 0.311162, 0.486577", \
            "0.0370539, 0.109919, 0.137845, 0.176103, 0.239296, 0.344548, 0.519926", \
            "0.0483302, 0.149918, 0.190146, 0.240689, 0.306582, 0.411743, 0.587029", \
            "0.0627568, 0.204366, 0.262471, 0.336249, 0.429418, 0.546711, 0.721789", \
            "0.0806438, 0.276469, 0.359075, 0.465529, 0.602287, 0.774275, 0.989439", \
            "0.102349, 0.3697, 0.485589, 0.636842, 0.833966, 1.08607, 1.4037" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00790891, 0.0519289, 0.0836418, 0.136108, 0.223974, 0.370417, 0.614483", \
            "0.0255243, 0.0598849, 0.0864703, 0.136305, 0.224052, 0.370551, 0.614522", \
            "0.0380363, 0.077366, 0.0992558, 0.142276, 0.224893, 0.370583, 0.614619", \
            "0.0513703, 0.112376, 0.136155, 0.170857, 0.23962, 0.372914, 0.614596", \
            "0.0773517, 0.166429, 0.2015, 0.245686, 0.304259, 0.412063, 0.624946", \
            "0.124538, 0.252445, 0.303142, 0.367442, 0.449576, 0.555015, 0.722356", \
            "0.207213, 0.389862, 0.463698, 0.557464, 0.677363, 0.829119, 1.02169" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00223229, 0.00279744, 0.00287655, 0.00291846, 0.00294795, 0.00297172, 0.00298495", \
            "0.00267906, 0.00251762, 0.00260653, 0.00269231, 0.00276922, 0.00282877, 0.00286985", \
            "0.00346058, 0.00274955, 0.00270965, 0.00273628, 0.00277961, 0.00282826, 0.00286978", \
            "0.00510437, 0.00374844, 0.00339608, 0.00317491, 0.00305412, 0.00299355, 0.00297243", \
            "0.00872824, 0.00613812, 0.0054531, 0.00479636, 0.00420954, 0.00377376, 0.00347612", \
            "0.016331, 0.0120616, 0.0106951, 0.0092569, 0.00782341, 0.00650868, 0.00542352", \
            "0.0318378, 0.0254988, 0.0231053, 0.0203875, 0.0174478, 0.0144649, 0.0116435" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00213562, 0.00275056, 0.00281237, 0.00285366, 0.00288056, 0.00289687, 0.00290765", \
            "0.00219106, 0.00236686, 0.00252323, 0.00262077, 0.0026944, 0.00274702, 0.00278249", \
            "0.00319774, 0.00258145, 0.00253454, 0.00263265, 0.00269712, 0.00274877, 0.0027877", \
            "0.00473053, 0.00344812, 0.00313932, 0.00294762, 0.00290704, 0.00288656, 0.00288394", \
            "0.00829421, 0.0055237, 0.00488329, 0.00433186, 0.00383676, 0.00351256, 0.00329583", \
            "0.0158719, 0.011079, 0.00964765, 0.00823536, 0.00692557, 0.00579108, 0.00489869", \
            "0.0313372, 0.0241183, 0.0214496, 0.0185216, 0.0155344, 0.0127009, 0.0101779" \
          );
        }
      }
    }
  }
  cell (INV_X2) {
    area : 12.096;
    cell_leakage_power : 99.7274;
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
      value : 143.132;
      when : "!A&Y";
    }
    leakage_power () {
      value : 56.3231;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00900207;
      rise_capacitance : 0.00900282;
      fall_capacitance : 0.00900133;
      rise_capacitance_range (0.00871197, 0.00913917);
      fall_capacitance_range (0.00890068, 0.00905265);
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
            "0.0150889, 0.0574929, 0.0863877, 0.13403, 0.213706, 0.346435, 0.567606", \
            "0.0271951, 0.0888573, 0.117765, 0.165415, 0.245128, 0.37787, 0.599101", \
            "0.0332392, 0.117005, 0.149496, 0.197105, 0.276742, 0.409509, 0.630696", \
            "0.0412111, 0.156315, 0.202238, 0.260329, 0.340625, 0.473257, 0.694347", \
            "0.0500058, 0.207068, 0.272584, 0.35638, 0.463008, 0.601334, 0.822214", \
            "0.0584466, 0.270986, 0.362071, 0.481039, 0.635514, 0.831399, 1.07832", \
            "0.0627536, 0.348342, 0.47308, 0.638097, 0.856435, 1.13956, 1.49992" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00901779, 0.0676744, 0.109814, 0.179523, 0.296262, 0.490821, 0.815086", \
            "0.0284572, 0.0740962, 0.111579, 0.179746, 0.296427, 0.490935, 0.815125", \
            "0.0386498, 0.0913883, 0.122882, 0.183815, 0.296547, 0.490909, 0.815159", \
            "0.0520369, 0.129016, 0.159686, 0.209189, 0.307588, 0.491467, 0.815119", \
            "0.0773374, 0.186362, 0.230497, 0.28724, 0.367791, 0.523097, 0.819677", \
            "0.120642, 0.272855, 0.336362, 0.417908, 0.522321, 0.658942, 0.904099", \
            "0.200491, 0.408594, 0.497562, 0.613303, 0.764174, 0.956393, 1.20157" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0141244, 0.0480645, 0.0709672, 0.108736, 0.171911, 0.277162, 0.452553", \
            "0.0274668, 0.0811999, 0.104092, 0.141965, 0.205141, 0.310407, 0.485819", \
            "0.033763, 0.108892, 0.137025, 0.175326, 0.238532, 0.34379, 0.519165", \
            "0.043768, 0.148376, 0.188969, 0.239818, 0.305817, 0.410986, 0.586268", \
            "0.0569216, 0.202231, 0.260819, 0.334951, 0.428445, 0.545961, 0.721038", \
            "0.0723351, 0.273375, 0.356703, 0.463687, 0.600886, 0.773202, 0.988631", \
            "0.0914911, 0.365509, 0.482271, 0.634194, 0.831921, 1.08451, 1.40253" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00720756, 0.0509097, 0.0826338, 0.135102, 0.222963, 0.369412, 0.613488", \
            "0.0245801, 0.0591116, 0.0856902, 0.135225, 0.223061, 0.369555, 0.613537", \
            "0.0358807, 0.0768186, 0.0984765, 0.141458, 0.223911, 0.369605, 0.613604", \
            "0.0489582, 0.111321, 0.135626, 0.170241, 0.238768, 0.37197, 0.613574", \
            "0.0739935, 0.165313, 0.200597, 0.244893, 0.303537, 0.411252, 0.62404", \
            "0.118902, 0.250524, 0.301703, 0.366366, 0.44881, 0.554352, 0.721619", \
            "0.199817, 0.387272, 0.461717, 0.555909, 0.676157, 0.828207, 1.02101" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00359945, 0.00478154, 0.00494253, 0.00502718, 0.0050865, 0.00513386, 0.00515935", \
            "0.00446806, 0.00422875, 0.00440746, 0.00457853, 0.00473116, 0.00484914, 0.00493024", \
            "0.00638392, 0.00471497, 0.00461993, 0.00467065, 0.0047551, 0.00485043, 0.00493177", \
            "0.00954369, 0.00672988, 0.00601262, 0.0055572, 0.00530931, 0.00518554, 0.00514061", \
            "0.0169775, 0.0115408, 0.0101466, 0.00881768, 0.00763121, 0.00675211, 0.00615203", \
            "0.0322691, 0.0234402, 0.020669, 0.0177643, 0.0148775, 0.0122347, 0.0100558", \
            "0.0634015, 0.0503889, 0.0455487, 0.0400697, 0.0341567, 0.0281673, 0.0225087" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00325177, 0.00453888, 0.00466478, 0.00474864, 0.00480169, 0.00483557, 0.0048566", \
            "0.00352016, 0.00376785, 0.00409015, 0.00428535, 0.00443254, 0.0045374, 0.00460734", \
            "0.0057575, 0.00423672, 0.00411393, 0.00431193, 0.00443911, 0.00454165, 0.00461825", \
            "0.00865191, 0.00596253, 0.00535123, 0.00494964, 0.00486396, 0.00482071, 0.00481236", \
            "0.0159895, 0.0101602, 0.00885472, 0.00773524, 0.00673435, 0.00607912, 0.00564077", \
            "0.0312418, 0.0213374, 0.0184283, 0.0155708, 0.0129305, 0.0106474, 0.00885356", \
            "0.062334, 0.0475059, 0.0421035, 0.036195, 0.0301821, 0.0244891, 0.0194262" \
          );
        }
      }
    }
  }
  cell (INV_X4) {
    area : 19.3536;
    cell_leakage_power : 199.455;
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
      value : 286.264;
      when : "!A&Y";
    }
    leakage_power () {
      value : 112.646;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0171279;
      rise_capacitance : 0.0171289;
      fall_capacitance : 0.0171268;
      rise_capacitance_range (0.0165474, 0.0174055);
      fall_capacitance_range (0.0169201, 0.0172377);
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
            "0.0150615, 0.0574696, 0.0863644, 0.134006, 0.213683, 0.346411, 0.567583", \
            "0.0271407, 0.0888354, 0.117743, 0.165392, 0.245105, 0.377848, 0.599077", \
            "0.0331681, 0.116977, 0.149474, 0.197083, 0.276719, 0.409486, 0.630673", \
            "0.0411158, 0.156279, 0.202209, 0.260306, 0.340604, 0.473235, 0.694325", \
            "0.0498684, 0.207018, 0.272543, 0.356348, 0.462983, 0.601312, 0.822192", \
            "0.0582784, 0.270918, 0.362017, 0.480995, 0.635479, 0.831372, 1.07829", \
            "0.0625321, 0.348251, 0.473006, 0.638037, 0.856387, 1.13952, 1.49989" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00900861, 0.0676486, 0.109788, 0.179496, 0.296236, 0.490795, 0.81506", \
            "0.0284123, 0.0740774, 0.111558, 0.179718, 0.2964, 0.490909, 0.815099", \
            "0.0385803, 0.0913623, 0.122865, 0.18379, 0.296521, 0.490883, 0.815133", \
            "0.0519921, 0.128999, 0.159668, 0.209174, 0.307565, 0.491442, 0.815093", \
            "0.0772448, 0.186332, 0.230476, 0.287221, 0.367774, 0.523076, 0.819652", \
            "0.12053, 0.272813, 0.336328, 0.417882, 0.522302, 0.658925, 0.904078", \
            "0.200336, 0.40853, 0.497512, 0.613263, 0.764145, 0.956371, 1.20155" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0141012, 0.0480459, 0.0709486, 0.108718, 0.171892, 0.277143, 0.452534", \
            "0.027419, 0.0811819, 0.104074, 0.141947, 0.205122, 0.310389, 0.4858", \
            "0.0336968, 0.108868, 0.137005, 0.175308, 0.238514, 0.343772, 0.519147", \
            "0.0436757, 0.148343, 0.188943, 0.239798, 0.305799, 0.410968, 0.58625", \
            "0.0568024, 0.202187, 0.260783, 0.334923, 0.428423, 0.545943, 0.72102", \
            "0.0721611, 0.273311, 0.356652, 0.463648, 0.600855, 0.773178, 0.988612", \
            "0.0912705, 0.365424, 0.482203, 0.634139, 0.831878, 1.08448, 1.4025" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00720224, 0.0508892, 0.0826137, 0.135083, 0.222944, 0.369392, 0.613469", \
            "0.0245688, 0.0590971, 0.0856755, 0.135208, 0.223043, 0.369536, 0.613518", \
            "0.0358108, 0.0768084, 0.0984615, 0.141442, 0.223892, 0.369585, 0.613584", \
            "0.0489005, 0.111299, 0.135617, 0.17023, 0.238752, 0.371951, 0.613554", \
            "0.0739415, 0.165291, 0.20058, 0.244878, 0.303524, 0.411237, 0.624023", \
            "0.118767, 0.250485, 0.301674, 0.366345, 0.448796, 0.554339, 0.721606", \
            "0.199681, 0.38722, 0.461677, 0.555879, 0.676135, 0.82819, 1.021" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00714785, 0.00950999, 0.00983181, 0.0100005, 0.0101196, 0.0102137, 0.0102659", \
            "0.0088858, 0.00840724, 0.00876339, 0.00910454, 0.00940953, 0.00964526, 0.00980665", \
            "0.0127292, 0.00938112, 0.00919019, 0.00929058, 0.00945874, 0.00964811, 0.00981153", \
            "0.0190454, 0.0134114, 0.0119762, 0.0110644, 0.0105681, 0.0103188, 0.0102292", \
            "0.0339207, 0.023035, 0.0202463, 0.0175863, 0.0152129, 0.0134545, 0.0122536", \
            "0.0645062, 0.0468366, 0.0412925, 0.0354824, 0.029707, 0.0244197, 0.0200621", \
            "0.126775, 0.100737, 0.0910538, 0.0800943, 0.0682675, 0.0562848, 0.0449712" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0064803, 0.00905338, 0.00930521, 0.00947152, 0.00957823, 0.00964595, 0.00968654", \
            "0.00702718, 0.00751196, 0.00815663, 0.00854678, 0.00884094, 0.00904983, 0.0091883", \
            "0.0115077, 0.00845314, 0.00820536, 0.00860105, 0.0088551, 0.00905925, 0.00921423", \
            "0.0172903, 0.0119052, 0.0106821, 0.00987708, 0.00970466, 0.00961841, 0.00960011", \
            "0.0319745, 0.0203024, 0.0176905, 0.0154497, 0.013448, 0.0121351, 0.0112547", \
            "0.0624814, 0.0426596, 0.0368387, 0.0311236, 0.0258404, 0.0212743, 0.0176862", \
            "0.124672, 0.0949997, 0.084193, 0.0723735, 0.0603455, 0.0489582, 0.0388292" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 21.7728;
    cell_leakage_power : 274.731;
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
      value : 378.168;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 171.294;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00498051;
      rise_capacitance : 0.0049817;
      fall_capacitance : 0.00497932;
      rise_capacitance_range (0.00496505, 0.00502067);
      fall_capacitance_range (0.00493405, 0.00501954);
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
            "0.039837, 0.0850308, 0.114021, 0.161715, 0.241419, 0.374161, 0.595341", \
            "0.0687032, 0.115067, 0.143976, 0.191638, 0.271339, 0.404093, 0.62528", \
            "0.0887617, 0.136155, 0.16479, 0.212313, 0.291969, 0.424721, 0.645888", \
            "0.113512, 0.165694, 0.194187, 0.241851, 0.321392, 0.454007, 0.675098", \
            "0.148473, 0.207411, 0.236196, 0.283639, 0.363031, 0.495579, 0.716554", \
            "0.195418, 0.265171, 0.295801, 0.343677, 0.423279, 0.55572, 0.776567", \
            "0.256721, 0.342537, 0.378345, 0.429143, 0.510656, 0.645398, 0.867745" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0120328, 0.0699796, 0.111957, 0.181625, 0.298334, 0.492879, 0.817136", \
            "0.0182871, 0.070656, 0.112479, 0.181745, 0.298346, 0.492947, 0.817202", \
            "0.0262379, 0.0718358, 0.113189, 0.181921, 0.298609, 0.493045, 0.817166", \
            "0.0298299, 0.0757376, 0.114652, 0.182723, 0.299113, 0.493195, 0.817162", \
            "0.0372786, 0.0816232, 0.118354, 0.18476, 0.299959, 0.493923, 0.817651", \
            "0.0473766, 0.0940263, 0.12762, 0.190685, 0.303452, 0.496042, 0.818912", \
            "0.0674387, 0.119472, 0.149924, 0.20742, 0.31611, 0.505835, 0.825638" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0445949, 0.0840307, 0.10727, 0.145223, 0.208505, 0.313819, 0.489248", \
            "0.0731937, 0.113636, 0.136704, 0.174739, 0.238003, 0.343307, 0.518744", \
            "0.0920761, 0.135177, 0.158307, 0.196203, 0.259446, 0.364723, 0.540109", \
            "0.117254, 0.16377, 0.187412, 0.225438, 0.288721, 0.393852, 0.569102", \
            "0.148457, 0.202339, 0.226836, 0.264975, 0.328093, 0.433317, 0.60867", \
            "0.188984, 0.252679, 0.279616, 0.319078, 0.382792, 0.488079, 0.663236", \
            "0.237493, 0.315371, 0.347375, 0.391074, 0.457622, 0.565628, 0.743039" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0121939, 0.0555325, 0.0866183, 0.138719, 0.226451, 0.372852, 0.616903", \
            "0.017708, 0.0570564, 0.0870434, 0.138977, 0.226578, 0.372975, 0.61693", \
            "0.0238511, 0.0592984, 0.0891905, 0.13948, 0.226895, 0.372991, 0.617038", \
            "0.02906, 0.062741, 0.0913517, 0.141239, 0.227928, 0.373488, 0.617054", \
            "0.0372351, 0.0703281, 0.0962105, 0.144526, 0.229567, 0.374856, 0.61812", \
            "0.0480134, 0.0844703, 0.1081, 0.152672, 0.234815, 0.377798, 0.620194", \
            "0.0674547, 0.108813, 0.131232, 0.172153, 0.250369, 0.390264, 0.629103" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0137927, 0.015019, 0.0151525, 0.0152362, 0.0152851, 0.015315, 0.0153325", \
            "0.0140431, 0.0144571, 0.0146585, 0.0148183, 0.0149344, 0.0150114, 0.01506", \
            "0.0151957, 0.0150842, 0.0153533, 0.0155659, 0.0157241, 0.0158384, 0.0159146", \
            "0.0160619, 0.0161192, 0.0161827, 0.0162849, 0.0164587, 0.016595, 0.0166941", \
            "0.0201684, 0.019196, 0.0192434, 0.0193625, 0.0194971, 0.0196348, 0.0197579", \
            "0.0292278, 0.026463, 0.0263287, 0.0262943, 0.0263483, 0.0264525, 0.0265645", \
            "0.047416, 0.0423158, 0.0418355, 0.0415149, 0.0413464, 0.0413031, 0.0413408" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0134506, 0.0147217, 0.0148628, 0.0149398, 0.0149889, 0.0150278, 0.0150484", \
            "0.0133676, 0.0140966, 0.0142954, 0.0144466, 0.0145548, 0.0146279, 0.0146741", \
            "0.015143, 0.01476, 0.0151804, 0.0154005, 0.01555, 0.015652, 0.0157184", \
            "0.0159939, 0.0162222, 0.016422, 0.0164216, 0.0166369, 0.0167728, 0.0168637", \
            "0.0203319, 0.0193388, 0.019403, 0.0195898, 0.019764, 0.01988, 0.0199955", \
            "0.0294189, 0.0266075, 0.0265807, 0.0266067, 0.0267044, 0.026839, 0.0269531", \
            "0.0478877, 0.042424, 0.0420319, 0.0418009, 0.0417192, 0.041742, 0.0418151" \
          );
        }
      }
    }
  }
  cell (BUF_X4) {
    area : 29.0304;
    cell_leakage_power : 549.461;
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
      value : 756.335;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 342.587;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00908827;
      rise_capacitance : 0.00908932;
      fall_capacitance : 0.00908723;
      rise_capacitance_range (0.00904864, 0.00916424);
      fall_capacitance_range (0.00901561, 0.00917848);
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
            "0.0382835, 0.0832091, 0.112181, 0.159865, 0.239564, 0.372303, 0.59348", \
            "0.0665835, 0.112714, 0.141564, 0.189221, 0.268919, 0.401685, 0.622862", \
            "0.0854306, 0.132856, 0.161422, 0.209032, 0.288651, 0.421354, 0.64252", \
            "0.109168, 0.161142, 0.189729, 0.237172, 0.316824, 0.449371, 0.670458", \
            "0.143716, 0.201348, 0.230106, 0.277287, 0.356688, 0.489328, 0.710251", \
            "0.188546, 0.257104, 0.287531, 0.335191, 0.41485, 0.547366, 0.768188", \
            "0.248055, 0.332036, 0.367469, 0.417914, 0.499455, 0.634382, 0.856813" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0115844, 0.0699038, 0.111925, 0.18159, 0.298299, 0.492844, 0.817106", \
            "0.0180294, 0.0702861, 0.112371, 0.181802, 0.298391, 0.492872, 0.817165", \
            "0.0264957, 0.0722374, 0.113175, 0.181913, 0.298536, 0.493016, 0.817165", \
            "0.0290155, 0.0756557, 0.114146, 0.182746, 0.299004, 0.4932, 0.817182", \
            "0.0369504, 0.0812869, 0.117389, 0.184616, 0.300118, 0.493976, 0.817653", \
            "0.04834, 0.0941358, 0.127367, 0.190717, 0.303766, 0.496238, 0.818953", \
            "0.068191, 0.119555, 0.149117, 0.207279, 0.31619, 0.506229, 0.826068" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0427475, 0.0816112, 0.104807, 0.142737, 0.206007, 0.311316, 0.486742", \
            "0.0712925, 0.110866, 0.133934, 0.171849, 0.235105, 0.340435, 0.51586", \
            "0.0895375, 0.13142, 0.154495, 0.192359, 0.255504, 0.360803, 0.536171", \
            "0.112157, 0.158741, 0.182247, 0.220161, 0.283474, 0.38856, 0.56379", \
            "0.143308, 0.19573, 0.219994, 0.257941, 0.321073, 0.426307, 0.601623", \
            "0.182158, 0.244225, 0.270688, 0.309992, 0.373619, 0.478901, 0.654063", \
            "0.228471, 0.304681, 0.336081, 0.379323, 0.445757, 0.553856, 0.731404" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0119203, 0.0552885, 0.0864725, 0.138657, 0.226416, 0.372821, 0.616877", \
            "0.0184786, 0.0566683, 0.0871138, 0.138802, 0.226523, 0.372965, 0.616929", \
            "0.0252766, 0.058899, 0.0890138, 0.139634, 0.226837, 0.373048, 0.616977", \
            "0.0293102, 0.063443, 0.091236, 0.141245, 0.227849, 0.373578, 0.616975", \
            "0.0366274, 0.0700772, 0.0960689, 0.143968, 0.229702, 0.374983, 0.618034", \
            "0.0479078, 0.083588, 0.107168, 0.152295, 0.234863, 0.37811, 0.620186", \
            "0.0682481, 0.108238, 0.130396, 0.171859, 0.250426, 0.390815, 0.629574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0262277, 0.0286972, 0.0289492, 0.0291034, 0.0291931, 0.0292457, 0.0292766", \
            "0.0267868, 0.0277805, 0.0282018, 0.0285279, 0.028761, 0.0289146, 0.029012", \
            "0.0288628, 0.0289338, 0.0294458, 0.029863, 0.030181, 0.0304046, 0.0305555", \
            "0.0307339, 0.0308563, 0.0310383, 0.0312292, 0.0315717, 0.0318403, 0.0320309", \
            "0.0392267, 0.0372018, 0.0373122, 0.0375546, 0.0378298, 0.0381032, 0.0383494", \
            "0.0575269, 0.0519212, 0.0516631, 0.0516124, 0.0517318, 0.0519485, 0.0521752", \
            "0.0939971, 0.083712, 0.0827696, 0.082162, 0.0818546, 0.0817932, 0.0818776" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0256826, 0.028264, 0.0285299, 0.0286746, 0.0287663, 0.028837, 0.0288771", \
            "0.0259675, 0.0271683, 0.0275306, 0.0278155, 0.0280207, 0.0281572, 0.0282419", \
            "0.0289591, 0.0286253, 0.0293954, 0.0298622, 0.0301649, 0.0303692, 0.0305006", \
            "0.0308598, 0.0312015, 0.0317521, 0.0316998, 0.0321126, 0.0323767, 0.0325516", \
            "0.0397006, 0.0375559, 0.0378252, 0.0381703, 0.0385225, 0.0387508, 0.0389802", \
            "0.0581827, 0.0524177, 0.0522847, 0.0523606, 0.052546, 0.0528434, 0.0530482", \
            "0.0951767, 0.0839958, 0.0832467, 0.0828307, 0.0826953, 0.0827561, 0.0829154" \
          );
        }
      }
    }
  }
  cell (TIEHI) {
    area : 14.5152;
    cell_leakage_power : 185.972;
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
    cell_leakage_power : 185.972;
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
    cell_leakage_power : 743.889;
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
