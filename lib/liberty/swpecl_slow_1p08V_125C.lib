/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_slow_1p08V_125C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_ss, 125 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge of the edge / VDD";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 2.5074;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VPB, 1.08);
  voltage_map (VNB, 0);
  voltage_map (VDDAO, 1.08);
  voltage_map (VDDH, 3);
  default_operating_conditions : "slow_1p08V_125C";
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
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
    cell_leakage_power : 289.273;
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
      value : 132.594;
      when : "!A&Y";
    }
    leakage_power () {
      value : 445.953;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00456866;
      rise_capacitance : 0.00457065;
      fall_capacitance : 0.00456666;
      rise_capacitance_range (0.00456156, 0.00460124);
      fall_capacitance_range (0.00453134, 0.00458623);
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
            "0.0300288, 0.134008, 0.20513, 0.322606, 0.5192, 0.846798, 1.39275", \
            "0.0597786, 0.16859, 0.240017, 0.357684, 0.554423, 0.882136, 1.42816", \
            "0.0781978, 0.203876, 0.27514, 0.392927, 0.589785, 0.917554, 1.46364", \
            "0.103271, 0.275007, 0.34633, 0.464049, 0.660963, 0.988822, 1.53497", \
            "0.134592, 0.391728, 0.485894, 0.607156, 0.803901, 1.13173, 1.67788", \
            "0.171153, 0.55188, 0.695679, 0.871841, 1.0904, 1.418, 1.96388", \
            "0.211252, 0.759799, 0.977939, 1.24781, 1.58078, 1.98764, 2.5373" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020799, 0.166721, 0.268353, 0.43644, 0.71788, 1.18697, 1.96878", \
            "0.037742, 0.166904, 0.268464, 0.436498, 0.717939, 1.18699, 1.96881", \
            "0.0544074, 0.169072, 0.268672, 0.436588, 0.717937, 1.18702, 1.96881", \
            "0.0809946, 0.191167, 0.276648, 0.436634, 0.717959, 1.18701, 1.96882", \
            "0.122838, 0.267736, 0.332007, 0.463918, 0.72107, 1.18698, 1.96883", \
            "0.187961, 0.410089, 0.489856, 0.59466, 0.798397, 1.20631, 1.9688", \
            "0.294555, 0.633338, 0.755671, 0.904603, 1.09308, 1.40397, 2.04511" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268865, 0.110572, 0.167842, 0.262449, 0.420792, 0.684653, 1.1244", \
            "0.0562512, 0.146312, 0.203733, 0.298475, 0.456931, 0.720865, 1.16065", \
            "0.074297, 0.182502, 0.239914, 0.334673, 0.493185, 0.75716, 1.19698", \
            "0.100524, 0.254388, 0.313086, 0.40773, 0.566198, 0.830197, 1.27003", \
            "0.134662, 0.366662, 0.450926, 0.554907, 0.712948, 0.976698, 1.41642", \
            "0.177421, 0.52478, 0.654014, 0.81181, 1.00627, 1.27063, 1.70962", \
            "0.229453, 0.737746, 0.935334, 1.17842, 1.47707, 1.84083, 2.29878" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156153, 0.125837, 0.202631, 0.329644, 0.542312, 0.896769, 1.48754", \
            "0.0317282, 0.126116, 0.202698, 0.329741, 0.542376, 0.896833, 1.48757", \
            "0.0486045, 0.130071, 0.202972, 0.329745, 0.542455, 0.896861, 1.48759", \
            "0.0728035, 0.15555, 0.215307, 0.331015, 0.542423, 0.896861, 1.48759", \
            "0.114205, 0.232688, 0.277659, 0.367348, 0.551006, 0.896811, 1.48756", \
            "0.179347, 0.366025, 0.43016, 0.510459, 0.644574, 0.931942, 1.48815", \
            "0.286677, 0.580369, 0.680915, 0.801438, 0.950937, 1.15941, 1.6018" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00163792, 0.00191238, 0.00193268, 0.00194448, 0.0019508, 0.00195778, 0.00196111", \
            "0.00147696, 0.00174677, 0.00180918, 0.00185594, 0.00188927, 0.00191181, 0.00192605", \
            "0.00153721, 0.00166995, 0.00174208, 0.00180513, 0.00185425, 0.00188895, 0.00191205", \
            "0.00163609, 0.00162762, 0.00168474, 0.00174893, 0.00181, 0.00185962, 0.00189551", \
            "0.00199607, 0.0017224, 0.00171022, 0.00173167, 0.00177402, 0.00182345, 0.00186746", \
            "0.00288495, 0.00214063, 0.00201325, 0.00191661, 0.00186607, 0.00185609, 0.00187164", \
            "0.00489067, 0.00335488, 0.00300589, 0.00268385, 0.00240978, 0.0022052, 0.00207676" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00164956, 0.00190652, 0.00192279, 0.00193335, 0.00194021, 0.00194554, 0.00194978", \
            "0.00146856, 0.00174996, 0.0018077, 0.00184925, 0.00187789, 0.00189715, 0.00191023", \
            "0.00150871, 0.00167734, 0.00175093, 0.00180994, 0.0018532, 0.00188331, 0.0019033", \
            "0.0015948, 0.00162318, 0.00169581, 0.0017638, 0.00182136, 0.0018653, 0.00189596", \
            "0.00197272, 0.00172355, 0.00171205, 0.00174899, 0.00179638, 0.00184281, 0.00188078", \
            "0.00289319, 0.0021532, 0.00202958, 0.00193813, 0.00189778, 0.00189216, 0.00190411", \
            "0.0049433, 0.00345281, 0.00309075, 0.00275733, 0.00247839, 0.00227364, 0.00214326" \
          );
        }
      }
    }
  }
  cell (INV_X2) {
    area : 12.096;
    cell_leakage_power : 578.411;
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
      value : 264.932;
      when : "!A&Y";
    }
    leakage_power () {
      value : 891.89;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00823316;
      rise_capacitance : 0.00823632;
      fall_capacitance : 0.00823;
      rise_capacitance_range (0.00821806, 0.00830606);
      fall_capacitance_range (0.00816686, 0.00826489);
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
            "0.0270889, 0.131347, 0.202473, 0.31995, 0.516546, 0.844142, 1.3901", \
            "0.055248, 0.165973, 0.23735, 0.355037, 0.551779, 0.879478, 1.4255", \
            "0.071455, 0.201208, 0.272522, 0.390295, 0.587139, 0.914893, 1.46098", \
            "0.0934145, 0.272251, 0.343672, 0.461426, 0.658325, 0.986165, 1.53232", \
            "0.120179, 0.387628, 0.48286, 0.604497, 0.801276, 1.12908, 1.67524", \
            "0.151234, 0.545691, 0.691042, 0.868419, 1.08776, 1.41537, 1.96124", \
            "0.184173, 0.75051, 0.970921, 1.24262, 1.57694, 1.98482, 2.53468" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0172402, 0.163062, 0.264692, 0.432778, 0.714227, 1.1833, 1.96511", \
            "0.0351748, 0.163388, 0.264897, 0.432871, 0.714256, 1.18334, 1.96514", \
            "0.0513682, 0.165426, 0.265019, 0.43282, 0.7143, 1.18338, 1.96513", \
            "0.0758659, 0.188009, 0.2734, 0.432932, 0.714271, 1.18338, 1.96514", \
            "0.11368, 0.265492, 0.329642, 0.460833, 0.717515, 1.18336, 1.96516", \
            "0.175361, 0.406784, 0.487322, 0.592447, 0.79552, 1.2029, 1.96516", \
            "0.276773, 0.628132, 0.751938, 0.901882, 1.09092, 1.40128, 2.04189" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0244634, 0.108408, 0.165678, 0.260287, 0.41863, 0.682491, 1.12223", \
            "0.0514243, 0.144149, 0.20155, 0.296319, 0.454775, 0.718701, 1.15849", \
            "0.0684395, 0.180327, 0.237737, 0.332529, 0.491033, 0.754994, 1.19481", \
            "0.0913726, 0.251865, 0.310932, 0.405562, 0.564037, 0.828035, 1.26787", \
            "0.121236, 0.362993, 0.448162, 0.552767, 0.710799, 0.974546, 1.41427", \
            "0.158573, 0.519222, 0.649815, 0.808717, 1.004, 1.26848, 1.70747", \
            "0.203469, 0.729233, 0.928949, 1.17368, 1.4736, 1.83828, 2.29665" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0129296, 0.123067, 0.199867, 0.326882, 0.539553, 0.894004, 1.48477", \
            "0.0314924, 0.123492, 0.200064, 0.326949, 0.539594, 0.894059, 1.48481", \
            "0.045036, 0.127863, 0.20029, 0.327072, 0.539698, 0.894082, 1.48482", \
            "0.0688033, 0.154006, 0.213161, 0.328381, 0.539694, 0.894099, 1.48483", \
            "0.10667, 0.230994, 0.276024, 0.365192, 0.548444, 0.894085, 1.48481", \
            "0.168091, 0.363527, 0.428243, 0.508977, 0.642723, 0.929549, 1.48542", \
            "0.270136, 0.576268, 0.677988, 0.799258, 0.949321, 1.15766, 1.59953" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00257988, 0.00320815, 0.0032496, 0.00327355, 0.00328622, 0.00330024, 0.00330697", \
            "0.00234681, 0.00287579, 0.00300262, 0.00309718, 0.00316422, 0.00320868, 0.00323653", \
            "0.00244401, 0.00272364, 0.00286927, 0.00299611, 0.00309379, 0.00316318, 0.00320911", \
            "0.00267321, 0.00264323, 0.00275704, 0.00288543, 0.00300705, 0.00310546, 0.00317642", \
            "0.00346278, 0.00284244, 0.00281336, 0.00285402, 0.00293762, 0.00303496, 0.00312231", \
            "0.00530811, 0.00369047, 0.00342809, 0.00322934, 0.0031248, 0.00310267, 0.00313234", \
            "0.00941308, 0.00614047, 0.00542751, 0.00477384, 0.00421821, 0.00380577, 0.00354578" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00247731, 0.00308124, 0.00311462, 0.00313608, 0.00315024, 0.00316046, 0.00316902", \
            "0.00223401, 0.00276639, 0.00288421, 0.0029682, 0.00302564, 0.00306357, 0.00308964", \
            "0.00221417, 0.00262137, 0.00277108, 0.00288979, 0.00297646, 0.00303604, 0.00307698", \
            "0.00243951, 0.00251546, 0.00266257, 0.00279892, 0.00291371, 0.00300086, 0.00306251", \
            "0.00329868, 0.0027275, 0.00269998, 0.00277205, 0.00286578, 0.00295705, 0.00303257", \
            "0.00519945, 0.00360067, 0.00334466, 0.00315661, 0.00307209, 0.00305861, 0.00308059", \
            "0.00938112, 0.00622298, 0.00548302, 0.00480538, 0.00424109, 0.00382601, 0.00356204" \
          );
        }
      }
    }
  }
  cell (INV_X4) {
    area : 19.3536;
    cell_leakage_power : 1156.82;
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
      value : 529.863;
      when : "!A&Y";
    }
    leakage_power () {
      value : 1783.77;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0155899;
      rise_capacitance : 0.0155957;
      fall_capacitance : 0.0155841;
      rise_capacitance_range (0.0155591, 0.0157368);
      fall_capacitance_range (0.0154656, 0.01565);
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
            "0.0270286, 0.131289, 0.202415, 0.319892, 0.516488, 0.844084, 1.39004", \
            "0.0551549, 0.165918, 0.237292, 0.35498, 0.551722, 0.87942, 1.42544", \
            "0.0713256, 0.201153, 0.272467, 0.390238, 0.587082, 0.914836, 1.46093", \
            "0.0932067, 0.272194, 0.343617, 0.461371, 0.658269, 0.986108, 1.53227", \
            "0.119915, 0.387547, 0.482798, 0.604442, 0.801221, 1.12902, 1.67518", \
            "0.150857, 0.545573, 0.690951, 0.86835, 1.0877, 1.41532, 1.96119", \
            "0.183678, 0.750338, 0.970789, 1.24252, 1.57686, 1.98476, 2.53462" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0171752, 0.163, 0.264628, 0.432715, 0.714164, 1.18324, 1.96505", \
            "0.0351112, 0.163326, 0.264834, 0.43281, 0.714194, 1.18328, 1.96508", \
            "0.051342, 0.165373, 0.264955, 0.432754, 0.714239, 1.18332, 1.96507", \
            "0.0757932, 0.187954, 0.273344, 0.432869, 0.71421, 1.18331, 1.96507", \
            "0.113559, 0.265454, 0.329604, 0.460781, 0.717454, 1.1833, 1.96509", \
            "0.175139, 0.406728, 0.487283, 0.592412, 0.795474, 1.20285, 1.9651", \
            "0.276429, 0.628046, 0.751878, 0.901838, 1.09089, 1.40124, 2.04184" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0244145, 0.108361, 0.165631, 0.26024, 0.418583, 0.682444, 1.12219", \
            "0.0513335, 0.144103, 0.201503, 0.296273, 0.454729, 0.718654, 1.15844", \
            "0.0683273, 0.180282, 0.23769, 0.332483, 0.490987, 0.754948, 1.19477", \
            "0.0911868, 0.251813, 0.310887, 0.405517, 0.563991, 0.827989, 1.26783", \
            "0.120993, 0.362922, 0.448106, 0.552722, 0.710754, 0.974501, 1.41422", \
            "0.158235, 0.519118, 0.649734, 0.808655, 1.00395, 1.26844, 1.70742", \
            "0.202998, 0.729077, 0.928831, 1.17359, 1.47353, 1.83823, 2.29661" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0128864, 0.12302, 0.19982, 0.326835, 0.539506, 0.893957, 1.48472", \
            "0.0314848, 0.123446, 0.200019, 0.326903, 0.539548, 0.894011, 1.48476", \
            "0.0449679, 0.127827, 0.200244, 0.327026, 0.539651, 0.894034, 1.48477", \
            "0.0687258, 0.153983, 0.213126, 0.32834, 0.539647, 0.894052, 1.48478", \
            "0.106532, 0.230967, 0.275998, 0.365157, 0.548403, 0.894038, 1.48477", \
            "0.167877, 0.363486, 0.428212, 0.508957, 0.642695, 0.929509, 1.48538", \
            "0.269832, 0.576197, 0.677939, 0.799223, 0.949297, 1.15764, 1.59949" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00512311, 0.0063803, 0.0064635, 0.00651114, 0.00653702, 0.00656449, 0.00657793", \
            "0.00466111, 0.00571673, 0.0059698, 0.00615859, 0.00629258, 0.00638144, 0.00643711", \
            "0.00485383, 0.0054131, 0.00570345, 0.00595663, 0.00615226, 0.00629053, 0.00638056", \
            "0.00531394, 0.00525267, 0.00547985, 0.00573573, 0.00597911, 0.00617523, 0.00631919", \
            "0.00689565, 0.00565177, 0.0055935, 0.00567396, 0.00584036, 0.006035, 0.0062088", \
            "0.0105892, 0.00734852, 0.00682364, 0.00642612, 0.00621573, 0.00617075, 0.00622714", \
            "0.0188027, 0.0122495, 0.0108228, 0.00951449, 0.00840407, 0.00757833, 0.00705977" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00493626, 0.00614582, 0.00621223, 0.00625481, 0.00628307, 0.00630353, 0.00632281", \
            "0.00445574, 0.00551651, 0.00575194, 0.00591973, 0.006034, 0.00610982, 0.00616302", \
            "0.0044114, 0.00522716, 0.00552598, 0.00576359, 0.00593682, 0.00605591, 0.00613449", \
            "0.00486475, 0.00501581, 0.00530992, 0.00558155, 0.0058115, 0.00598459, 0.00610562", \
            "0.00658588, 0.00544088, 0.00538535, 0.0055287, 0.00571536, 0.00589824, 0.00604697", \
            "0.01039, 0.00718798, 0.00667547, 0.00629931, 0.00612998, 0.00610112, 0.00614756", \
            "0.0187568, 0.0124337, 0.0109531, 0.00959728, 0.00846788, 0.00763687, 0.00711189" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 21.7728;
    cell_leakage_power : 872.272;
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
      value : 1033.66;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 710.887;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00459041;
      rise_capacitance : 0.00459152;
      fall_capacitance : 0.0045893;
      rise_capacitance_range (0.0045751, 0.00460156);
      fall_capacitance_range (0.00454988, 0.00460744);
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
            "0.0864129, 0.195675, 0.26705, 0.384669, 0.581346, 0.908988, 1.45497", \
            "0.122301, 0.230847, 0.302323, 0.420025, 0.61675, 0.944426, 1.49042", \
            "0.156439, 0.265354, 0.336776, 0.45454, 0.651369, 0.979097, 1.52513", \
            "0.211153, 0.323232, 0.394627, 0.51232, 0.709116, 1.03688, 1.58292", \
            "0.287673, 0.40797, 0.479118, 0.596587, 0.792988, 1.12052, 1.66647", \
            "0.389202, 0.527092, 0.597798, 0.714747, 0.910957, 1.23801, 1.78338", \
            "0.520101, 0.6906, 0.763089, 0.879232, 1.07447, 1.40087, 1.94589" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0266964, 0.168072, 0.269519, 0.43754, 0.718953, 1.18801, 1.96981", \
            "0.0281273, 0.168287, 0.269685, 0.437571, 0.718983, 1.18803, 1.96984", \
            "0.0316012, 0.168508, 0.269767, 0.43771, 0.719028, 1.18806, 1.96985", \
            "0.0406215, 0.169433, 0.269862, 0.437691, 0.719063, 1.18807, 1.96985", \
            "0.0537345, 0.174015, 0.272292, 0.438695, 0.719419, 1.18809, 1.96983", \
            "0.0770965, 0.185155, 0.278452, 0.442356, 0.721707, 1.18942, 1.97022", \
            "0.110098, 0.21348, 0.295919, 0.451388, 0.726841, 1.19318, 1.97258" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0988889, 0.194998, 0.252962, 0.347967, 0.50655, 0.770556, 1.21039", \
            "0.133161, 0.229115, 0.287125, 0.38216, 0.540764, 0.804797, 1.24463", \
            "0.167335, 0.263584, 0.321623, 0.416689, 0.575344, 0.839414, 1.27927", \
            "0.223502, 0.323554, 0.381583, 0.47666, 0.635308, 0.899366, 1.33923", \
            "0.300513, 0.409865, 0.468464, 0.563729, 0.721905, 0.985651, 1.42534", \
            "0.399697, 0.526139, 0.585631, 0.680659, 0.83906, 1.10297, 1.5418", \
            "0.522395, 0.677894, 0.741154, 0.837004, 0.994694, 1.2577, 1.69676" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0284133, 0.133796, 0.209482, 0.335951, 0.548448, 0.902841, 1.49357", \
            "0.030476, 0.134065, 0.209686, 0.336087, 0.548537, 0.902876, 1.49359", \
            "0.0329336, 0.134097, 0.209594, 0.336099, 0.548525, 0.90292, 1.49362", \
            "0.0414446, 0.136278, 0.210439, 0.336242, 0.5486, 0.902914, 1.49361", \
            "0.0546041, 0.143929, 0.215331, 0.338715, 0.549585, 0.902972, 1.49363", \
            "0.0758268, 0.159112, 0.225332, 0.345243, 0.553963, 0.905827, 1.49485", \
            "0.110226, 0.190264, 0.248344, 0.359324, 0.561838, 0.911474, 1.49918" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00888936, 0.00965892, 0.00971983, 0.00975462, 0.00977517, 0.00978703, 0.00979633", \
            "0.00863983, 0.00929067, 0.00938908, 0.00945533, 0.00949664, 0.00952147, 0.00953731", \
            "0.00829345, 0.00903961, 0.00916244, 0.00925679, 0.00932134, 0.00936294, 0.00938982", \
            "0.00860161, 0.00904989, 0.00918603, 0.00930262, 0.00939258, 0.00945613, 0.00949855", \
            "0.00888315, 0.0091934, 0.00931541, 0.00944394, 0.00955541, 0.00964239, 0.0097056", \
            "0.00979122, 0.00985276, 0.00995891, 0.0100782, 0.0101965, 0.0103019, 0.010386", \
            "0.0120597, 0.0116433, 0.011699, 0.0117866, 0.0118943, 0.0120041, 0.0121026" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00867282, 0.00948238, 0.00954763, 0.0095862, 0.00960864, 0.00962812, 0.00964111", \
            "0.00839156, 0.00920673, 0.00929911, 0.00935983, 0.00939881, 0.00942421, 0.00944244", \
            "0.00814224, 0.00900401, 0.00912496, 0.00921208, 0.00926995, 0.00930941, 0.00933578", \
            "0.00836198, 0.00891887, 0.00905827, 0.00916892, 0.00925019, 0.0093062, 0.00934416", \
            "0.00866652, 0.00909304, 0.00921159, 0.00934986, 0.00945663, 0.00953534, 0.00959064", \
            "0.00964472, 0.00968301, 0.00980937, 0.00994833, 0.010065, 0.0101658, 0.0102407", \
            "0.0118766, 0.0113754, 0.0114496, 0.0115567, 0.0116766, 0.011789, 0.011881" \
          );
        }
      }
    }
  }
  cell (BUF_X4) {
    area : 29.0304;
    cell_leakage_power : 1744.41;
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
      value : 2067.06;
      when : "!A&!Y";
    }
    leakage_power () {
      value : 1421.76;
      when : "A&Y";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.008309;
      rise_capacitance : 0.00831073;
      fall_capacitance : 0.00830727;
      rise_capacitance_range (0.00828394, 0.00832587);
      fall_capacitance_range (0.00823269, 0.00834046);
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
            "0.0819004, 0.190601, 0.261946, 0.379543, 0.576207, 0.903838, 1.44981", \
            "0.117497, 0.225712, 0.2971, 0.414817, 0.611546, 0.939207, 1.4852", \
            "0.151474, 0.259733, 0.331196, 0.448965, 0.64576, 0.973462, 1.5195", \
            "0.204029, 0.315269, 0.386456, 0.504118, 0.700928, 1.02867, 1.57472", \
            "0.277375, 0.395807, 0.467025, 0.584399, 0.780759, 1.10826, 1.65418", \
            "0.37409, 0.509358, 0.579868, 0.696671, 0.892808, 1.21982, 1.76512", \
            "0.498944, 0.665579, 0.737368, 0.85329, 1.04839, 1.3747, 1.9196" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0259189, 0.16794, 0.269429, 0.437459, 0.718876, 1.18794, 1.96973", \
            "0.0279426, 0.168241, 0.269617, 0.437568, 0.718935, 1.18798, 1.96974", \
            "0.0325216, 0.16806, 0.269753, 0.437537, 0.71894, 1.18801, 1.96974", \
            "0.0413487, 0.169306, 0.269917, 0.437634, 0.71895, 1.18798, 1.96977", \
            "0.054903, 0.173541, 0.272245, 0.43889, 0.71941, 1.18798, 1.96977", \
            "0.0769437, 0.184699, 0.278129, 0.442435, 0.721776, 1.18944, 1.97018", \
            "0.110992, 0.212405, 0.295223, 0.45133, 0.727071, 1.19335, 1.97265" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0935498, 0.18826, 0.246131, 0.341094, 0.499652, 0.763642, 1.20346", \
            "0.127987, 0.222402, 0.280297, 0.375316, 0.533912, 0.797914, 1.23775", \
            "0.161862, 0.256486, 0.314456, 0.409555, 0.56819, 0.832223, 1.27208", \
            "0.215815, 0.314393, 0.372253, 0.467209, 0.625815, 0.889864, 1.32972", \
            "0.288851, 0.396303, 0.454675, 0.549953, 0.708054, 0.971729, 1.41137", \
            "0.383281, 0.506726, 0.565697, 0.66048, 0.818767, 1.08266, 1.5214", \
            "0.500093, 0.651122, 0.713387, 0.808653, 0.966124, 1.22902, 1.66797" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0274686, 0.133286, 0.209213, 0.335824, 0.548368, 0.902768, 1.4935", \
            "0.030427, 0.133578, 0.209286, 0.335895, 0.548423, 0.902825, 1.49353", \
            "0.0305857, 0.133878, 0.209551, 0.335985, 0.548517, 0.902852, 1.49355", \
            "0.0383643, 0.13576, 0.210014, 0.3361, 0.548432, 0.902841, 1.49355", \
            "0.0534082, 0.143398, 0.215211, 0.338828, 0.549597, 0.902892, 1.49353", \
            "0.0762618, 0.158075, 0.224666, 0.345023, 0.554098, 0.905949, 1.4949", \
            "0.110942, 0.188519, 0.24704, 0.358613, 0.561858, 0.91165, 1.49933" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0168175, 0.0183548, 0.0184628, 0.0185223, 0.0185553, 0.0185751, 0.0185911", \
            "0.0162559, 0.0175518, 0.0177428, 0.0178707, 0.0179483, 0.0179955, 0.0180243", \
            "0.0156188, 0.0170633, 0.017305, 0.0174888, 0.0176141, 0.0176947, 0.0177457", \
            "0.0162952, 0.0171398, 0.0174099, 0.0176396, 0.0178159, 0.017939, 0.0180217", \
            "0.0167912, 0.0174507, 0.0176923, 0.0179464, 0.0181663, 0.0183368, 0.0184589", \
            "0.0186489, 0.0188101, 0.0190262, 0.0192661, 0.019501, 0.01971, 0.0198772", \
            "0.0232781, 0.0224444, 0.0225647, 0.0227464, 0.0229644, 0.0231839, 0.0233796" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0165042, 0.0181141, 0.0182313, 0.0182988, 0.0183386, 0.0183732, 0.0183958", \
            "0.0160214, 0.0175488, 0.0177283, 0.0178361, 0.0179218, 0.0179666, 0.0180018", \
            "0.0153625, 0.0171046, 0.0173414, 0.0175106, 0.0176239, 0.0176999, 0.0177525", \
            "0.0159148, 0.0170275, 0.0173046, 0.017522, 0.0176814, 0.0177904, 0.0178631", \
            "0.0166369, 0.0173759, 0.0176092, 0.0178815, 0.0180921, 0.0182458, 0.0183546", \
            "0.0185345, 0.018588, 0.0188456, 0.0191228, 0.0193552, 0.0195538, 0.0196988", \
            "0.0230267, 0.0220289, 0.0221867, 0.0224073, 0.0226493, 0.0228732, 0.0230555" \
          );
        }
      }
    }
  }
  cell (TIEHI) {
    area : 14.5152;
    cell_leakage_power : 10.0144;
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
    cell_leakage_power : 10.0144;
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
    cell_leakage_power : 40.0578;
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
