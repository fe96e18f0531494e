/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_slow_1p08V_125C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_ss, 125 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge during the 0-100 % ramp / VDD";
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
  lu_table_template (constraint_4x4) {
    variable_1 : "constrained_pin_transition";
    variable_2 : "related_pin_transition";
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_4) {
    variable_1 : "constrained_pin_transition";
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
      capacitance : 0.00392906;
      rise_capacitance : 0.00396049;
      fall_capacitance : 0.00389763;
      rise_capacitance_range (0.00352928, 0.00457026);
      fall_capacitance_range (0.00349309, 0.00456961);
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
            "0.0300507, 0.134059, 0.205186, 0.322661, 0.51926, 0.846857, 1.39281", \
            "0.0601802, 0.168857, 0.24026, 0.357969, 0.554742, 0.882457, 1.42849", \
            "0.0788447, 0.203938, 0.275374, 0.393173, 0.590045, 0.917843, 1.46393", \
            "0.103708, 0.275047, 0.346393, 0.464164, 0.661083, 0.988958, 1.53512", \
            "0.134711, 0.39184, 0.485989, 0.607167, 0.803959, 1.13178, 1.67795", \
            "0.171308, 0.55197, 0.695723, 0.871892, 1.09038, 1.41802, 1.96392", \
            "0.211349, 0.759822, 0.977974, 1.24785, 1.58079, 1.98766, 2.53731" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207847, 0.166709, 0.268345, 0.436434, 0.717886, 1.18697, 1.96878", \
            "0.035376, 0.166717, 0.26835, 0.436429, 0.717882, 1.18697, 1.96878", \
            "0.0520907, 0.168294, 0.268349, 0.43643, 0.717883, 1.18697, 1.96878", \
            "0.0793087, 0.190408, 0.276047, 0.436429, 0.717883, 1.18697, 1.96878", \
            "0.121507, 0.267009, 0.331573, 0.463537, 0.720826, 1.18697, 1.96878", \
            "0.187271, 0.409724, 0.489495, 0.594368, 0.798236, 1.20615, 1.96878", \
            "0.294241, 0.63307, 0.755514, 0.904431, 1.0929, 1.40388, 2.04502" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0269122, 0.110627, 0.167898, 0.262506, 0.42085, 0.684711, 1.12445", \
            "0.0565216, 0.146533, 0.204016, 0.298791, 0.457253, 0.721193, 1.16098", \
            "0.0751559, 0.182617, 0.240113, 0.334943, 0.493463, 0.75745, 1.19728", \
            "0.10097, 0.254523, 0.313126, 0.407834, 0.566332, 0.830335, 1.27018", \
            "0.134798, 0.366867, 0.451066, 0.55493, 0.712986, 0.976756, 1.41649", \
            "0.177443, 0.524905, 0.654096, 0.811892, 1.00634, 1.27064, 1.70965", \
            "0.229569, 0.737799, 0.935396, 1.17845, 1.47711, 1.84085, 2.2988" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155611, 0.125825, 0.202625, 0.329639, 0.542315, 0.896773, 1.48754", \
            "0.029874, 0.125838, 0.202633, 0.329636, 0.542313, 0.896772, 1.48754", \
            "0.0454483, 0.129156, 0.202631, 0.329637, 0.542313, 0.896772, 1.48754", \
            "0.0714064, 0.154892, 0.214739, 0.330838, 0.542313, 0.896772, 1.48754", \
            "0.11292, 0.232012, 0.27709, 0.366853, 0.550872, 0.896772, 1.48754", \
            "0.178802, 0.365716, 0.429823, 0.510177, 0.644484, 0.931768, 1.48803", \
            "0.286305, 0.580225, 0.680763, 0.801224, 0.950781, 1.15924, 1.60171" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00164024, 0.00191506, 0.00193471, 0.00194739, 0.00195491, 0.00196059, 0.001964", \
            "0.00146948, 0.00176525, 0.00182804, 0.00187558, 0.001909, 0.00193148, 0.00194577", \
            "0.00149249, 0.00168858, 0.00176027, 0.00182335, 0.00187226, 0.00190741, 0.00193061", \
            "0.00162381, 0.00163991, 0.00169448, 0.00175845, 0.00181959, 0.0018692, 0.00190508", \
            "0.001993, 0.00172162, 0.00171468, 0.00173605, 0.00177915, 0.00182874, 0.00187258", \
            "0.00288414, 0.00213957, 0.0020116, 0.00191819, 0.00186791, 0.00185817, 0.00187427", \
            "0.00489027, 0.00335434, 0.0030054, 0.00268331, 0.00240978, 0.00220607, 0.00207833" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00165256, 0.0019109, 0.00192718, 0.00193769, 0.00194496, 0.00194963, 0.00195395", \
            "0.00143379, 0.00177795, 0.00183595, 0.00187794, 0.00190705, 0.00192578, 0.0019394", \
            "0.00144577, 0.00170136, 0.00177446, 0.00183362, 0.00187722, 0.00190732, 0.00192785", \
            "0.00157905, 0.00164214, 0.00170849, 0.00177602, 0.00183362, 0.00187756, 0.00190822", \
            "0.00196599, 0.00171392, 0.00172104, 0.00175498, 0.00180273, 0.00184916, 0.00188713", \
            "0.00289159, 0.0021525, 0.00202685, 0.00194157, 0.00190098, 0.00189533, 0.00190725", \
            "0.00494322, 0.00345257, 0.00309036, 0.00275685, 0.0024778, 0.00227468, 0.00214482" \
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
      capacitance : 0.0069745;
      rise_capacitance : 0.00703618;
      fall_capacitance : 0.00691283;
      rise_capacitance_range (0.00618056, 0.00823583);
      fall_capacitance_range (0.00610693, 0.00823481);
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
            "0.0270999, 0.131398, 0.202529, 0.320006, 0.516604, 0.844201, 1.39016", \
            "0.055425, 0.166195, 0.237605, 0.355315, 0.552088, 0.879802, 1.42583", \
            "0.0719845, 0.201283, 0.272724, 0.39052, 0.58739, 0.915186, 1.46128", \
            "0.0936823, 0.272339, 0.343751, 0.461517, 0.658435, 0.986309, 1.53247", \
            "0.12039, 0.387769, 0.482947, 0.604531, 0.801319, 1.12913, 1.6753", \
            "0.151391, 0.545794, 0.691119, 0.868479, 1.08775, 1.41538, 1.96128", \
            "0.184229, 0.750576, 0.970979, 1.24265, 1.57696, 1.98483, 2.53468" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0171249, 0.163048, 0.264684, 0.432774, 0.714225, 1.18331, 1.96512", \
            "0.0327428, 0.163061, 0.26469, 0.432773, 0.714222, 1.18331, 1.96512", \
            "0.0484431, 0.164866, 0.264692, 0.432772, 0.714222, 1.18331, 1.96512", \
            "0.0737029, 0.18764, 0.272782, 0.432785, 0.714222, 1.18331, 1.96512", \
            "0.112855, 0.264754, 0.329049, 0.460458, 0.717311, 1.18331, 1.96512", \
            "0.174535, 0.406426, 0.487004, 0.592102, 0.795354, 1.20278, 1.96512", \
            "0.276341, 0.627891, 0.751752, 0.901651, 1.09077, 1.40121, 2.04181" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0244743, 0.108461, 0.165734, 0.260344, 0.418688, 0.682549, 1.12229", \
            "0.0522243, 0.144363, 0.201853, 0.29663, 0.455092, 0.719031, 1.15882", \
            "0.0689466, 0.180454, 0.237952, 0.332783, 0.491304, 0.75529, 1.19511", \
            "0.0918253, 0.252076, 0.310977, 0.405681, 0.564176, 0.828177, 1.26802", \
            "0.121512, 0.363185, 0.448323, 0.552792, 0.710839, 0.974603, 1.41434", \
            "0.158623, 0.51929, 0.649925, 0.808809, 1.00406, 1.2685, 1.7075", \
            "0.203518, 0.729312, 0.92902, 1.17374, 1.47365, 1.8383, 2.29666" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0127985, 0.123061, 0.199861, 0.326876, 0.539551, 0.89401, 1.48477", \
            "0.0277781, 0.123074, 0.19987, 0.326879, 0.539549, 0.894009, 1.48477", \
            "0.0424808, 0.126696, 0.199869, 0.326878, 0.539549, 0.894008, 1.48477", \
            "0.0667787, 0.153053, 0.212429, 0.328189, 0.53955, 0.894009, 1.48477", \
            "0.10556, 0.230278, 0.275495, 0.364725, 0.548336, 0.894009, 1.48477", \
            "0.16747, 0.363099, 0.427886, 0.508697, 0.642543, 0.929365, 1.4853", \
            "0.26969, 0.576023, 0.677761, 0.799046, 0.949149, 1.15751, 1.59946" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00258431, 0.00321315, 0.00325363, 0.00327912, 0.00329447, 0.00330602, 0.00331283", \
            "0.00230561, 0.00291283, 0.0030404, 0.00313639, 0.00320355, 0.00324796, 0.00327649", \
            "0.00237561, 0.00276114, 0.0029059, 0.00303274, 0.00313083, 0.00320055, 0.00324677", \
            "0.00266908, 0.00266836, 0.00277668, 0.00290413, 0.00302612, 0.00312456, 0.00319608", \
            "0.00345258, 0.00284008, 0.00282245, 0.00286266, 0.00294689, 0.00304497, 0.00313216", \
            "0.00530425, 0.00368849, 0.00342475, 0.00323271, 0.00312897, 0.0031068, 0.00313704", \
            "0.00941203, 0.00613954, 0.00542663, 0.00477259, 0.00421811, 0.00380747, 0.00354834" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00248335, 0.00308954, 0.00312316, 0.00314433, 0.00315894, 0.00316885, 0.00317749", \
            "0.00210536, 0.00282219, 0.0029406, 0.00302503, 0.00308319, 0.00312177, 0.00314791", \
            "0.00216088, 0.0026697, 0.00281802, 0.00293679, 0.00302425, 0.00308444, 0.00312543", \
            "0.00246244, 0.00255514, 0.00268808, 0.00282309, 0.00293862, 0.00302528, 0.00308696", \
            "0.00328169, 0.00270772, 0.00271828, 0.00278393, 0.00287782, 0.00296969, 0.00304525", \
            "0.00519556, 0.00359929, 0.00333935, 0.0031632, 0.00307828, 0.00306431, 0.00308687", \
            "0.00937959, 0.00622229, 0.0054823, 0.00480462, 0.00423986, 0.00382858, 0.00356513" \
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
      capacitance : 0.0130772;
      rise_capacitance : 0.0132006;
      fall_capacitance : 0.0129538;
      rise_capacitance_range (0.011494, 0.0155949);
      fall_capacitance_range (0.011345, 0.0155929);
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
            "0.0270405, 0.131341, 0.202471, 0.319948, 0.516546, 0.844143, 1.3901", \
            "0.0553285, 0.166138, 0.237548, 0.355258, 0.55203, 0.879745, 1.42577", \
            "0.0718467, 0.201228, 0.272668, 0.390464, 0.587333, 0.915128, 1.46121", \
            "0.0934879, 0.272283, 0.343696, 0.461461, 0.658377, 0.98625, 1.53241", \
            "0.120117, 0.387689, 0.482885, 0.604476, 0.801262, 1.12908, 1.67524", \
            "0.151019, 0.545675, 0.691028, 0.868409, 1.08769, 1.41532, 1.96122", \
            "0.183729, 0.750404, 0.970847, 1.24255, 1.57689, 1.98478, 2.53462" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0170627, 0.162985, 0.264621, 0.43271, 0.714162, 1.18325, 1.96506", \
            "0.0327027, 0.162998, 0.264627, 0.432711, 0.714159, 1.18325, 1.96505", \
            "0.04838, 0.164809, 0.264629, 0.43271, 0.714159, 1.18325, 1.96505", \
            "0.073602, 0.187596, 0.272727, 0.432724, 0.714159, 1.18325, 1.96505", \
            "0.112699, 0.264719, 0.32901, 0.460409, 0.717251, 1.18325, 1.96505", \
            "0.174304, 0.406372, 0.486965, 0.592067, 0.795307, 1.20272, 1.96505", \
            "0.276016, 0.627804, 0.751689, 0.901606, 1.09074, 1.40117, 2.04175" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0244259, 0.108414, 0.165688, 0.260297, 0.418641, 0.682502, 1.12224", \
            "0.0521371, 0.144318, 0.201807, 0.296583, 0.455045, 0.718984, 1.15878", \
            "0.0688252, 0.180409, 0.237907, 0.332737, 0.491257, 0.755243, 1.19507", \
            "0.0916494, 0.252026, 0.310933, 0.405636, 0.56413, 0.82813, 1.26798", \
            "0.121263, 0.363113, 0.448267, 0.552748, 0.710793, 0.974556, 1.41429", \
            "0.158273, 0.519184, 0.649845, 0.808748, 1.00402, 1.26846, 1.70745", \
            "0.20304, 0.729156, 0.928901, 1.17365, 1.47358, 1.83825, 2.29662" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0127492, 0.123014, 0.199814, 0.326828, 0.539504, 0.893962, 1.48473", \
            "0.0277439, 0.123027, 0.199822, 0.326831, 0.539501, 0.893961, 1.48473", \
            "0.0424278, 0.126655, 0.199821, 0.32683, 0.539501, 0.893961, 1.48473", \
            "0.0666947, 0.153025, 0.212392, 0.328145, 0.539502, 0.893961, 1.48472", \
            "0.105425, 0.230252, 0.275472, 0.364692, 0.548293, 0.893961, 1.48473", \
            "0.167261, 0.363058, 0.427856, 0.508675, 0.642512, 0.929326, 1.48525", \
            "0.269382, 0.575952, 0.677713, 0.799011, 0.949124, 1.15748, 1.59943" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00513192, 0.0063906, 0.00647132, 0.00652283, 0.0065533, 0.00657603, 0.00659074", \
            "0.00457764, 0.00579047, 0.00604559, 0.00623695, 0.00637126, 0.00646001, 0.0065192", \
            "0.00471862, 0.00548797, 0.00577683, 0.00603035, 0.00622641, 0.00636581, 0.00645648", \
            "0.00530677, 0.00530302, 0.00551934, 0.00577394, 0.00601777, 0.00621448, 0.00635633", \
            "0.0068755, 0.00564695, 0.00561159, 0.00569193, 0.00585967, 0.00605504, 0.00622762", \
            "0.0105815, 0.00734488, 0.00681695, 0.0064325, 0.00622362, 0.0061801, 0.0062376", \
            "0.0188005, 0.0122479, 0.0108213, 0.00951202, 0.00840335, 0.0075813, 0.00705951" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00494847, 0.00616209, 0.00622954, 0.0062724, 0.00630052, 0.00632033, 0.00633651", \
            "0.00419568, 0.00562805, 0.00586474, 0.00603386, 0.00614965, 0.00622623, 0.00627632", \
            "0.00430814, 0.00532395, 0.00562017, 0.00585813, 0.00603246, 0.00615221, 0.00623574", \
            "0.00491249, 0.0050952, 0.00536087, 0.00563036, 0.00586079, 0.00603451, 0.00615885", \
            "0.00655277, 0.0054017, 0.00542222, 0.00555353, 0.00574002, 0.00592358, 0.00607345", \
            "0.0103828, 0.00718513, 0.00666475, 0.00631207, 0.00614193, 0.00611362, 0.00615796", \
            "0.0187537, 0.0124321, 0.0109519, 0.00959522, 0.0084654, 0.00764254, 0.00711703" \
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
      capacitance : 0.00430802;
      rise_capacitance : 0.00433503;
      fall_capacitance : 0.00428102;
      rise_capacitance_range (0.00353346, 0.00459372);
      fall_capacitance_range (0.0034883, 0.00459326);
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
            "0.0864434, 0.19572, 0.267097, 0.384716, 0.581396, 0.909039, 1.45502", \
            "0.121758, 0.230736, 0.302239, 0.419966, 0.616719, 0.944406, 1.49041", \
            "0.156451, 0.265288, 0.336852, 0.454665, 0.651495, 0.979239, 1.52528", \
            "0.211348, 0.322964, 0.394342, 0.512093, 0.708931, 1.0367, 1.58277", \
            "0.287997, 0.407647, 0.478905, 0.596393, 0.792828, 1.12039, 1.66635", \
            "0.389438, 0.526839, 0.597655, 0.71461, 0.910832, 1.23791, 1.7833", \
            "0.520094, 0.690532, 0.76295, 0.87913, 1.07437, 1.4008, 1.94582" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0266206, 0.168064, 0.269514, 0.437536, 0.718952, 1.18802, 1.96981", \
            "0.0267946, 0.168072, 0.269519, 0.437538, 0.718953, 1.18802, 1.96981", \
            "0.0284204, 0.168096, 0.269521, 0.437539, 0.718954, 1.18802, 1.96981", \
            "0.0367804, 0.168918, 0.269686, 0.437542, 0.718954, 1.18802, 1.96981", \
            "0.0516681, 0.173186, 0.27198, 0.438666, 0.719339, 1.18802, 1.96981", \
            "0.0749632, 0.184226, 0.278021, 0.442165, 0.721616, 1.18935, 1.97019", \
            "0.109373, 0.212736, 0.295484, 0.451111, 0.726752, 1.19311, 1.97256" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0989333, 0.195046, 0.253013, 0.348016, 0.506599, 0.770606, 1.21043", \
            "0.133181, 0.229169, 0.287209, 0.382269, 0.540891, 0.804921, 1.24476", \
            "0.167496, 0.263554, 0.321671, 0.416803, 0.57548, 0.839548, 1.27941", \
            "0.223646, 0.323348, 0.3814, 0.47649, 0.635164, 0.899242, 1.33912", \
            "0.30065, 0.409642, 0.468263, 0.563599, 0.721783, 0.985541, 1.42524", \
            "0.399741, 0.52602, 0.585468, 0.680538, 0.838966, 1.10289, 1.54172", \
            "0.522411, 0.677889, 0.741064, 0.836905, 0.994607, 1.25764, 1.6967" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0283622, 0.133782, 0.209474, 0.335945, 0.548445, 0.902842, 1.49357", \
            "0.0284935, 0.133808, 0.209483, 0.335949, 0.548448, 0.902844, 1.49357", \
            "0.0293222, 0.133888, 0.209506, 0.335953, 0.548448, 0.902844, 1.49357", \
            "0.0373146, 0.135559, 0.210053, 0.336042, 0.548453, 0.902844, 1.49357", \
            "0.05193, 0.142989, 0.215015, 0.338581, 0.549471, 0.902884, 1.49357", \
            "0.0751639, 0.157975, 0.224885, 0.344961, 0.553844, 0.90574, 1.4948", \
            "0.109649, 0.189377, 0.247727, 0.358955, 0.561673, 0.91138, 1.49912" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00889129, 0.0096625, 0.0097235, 0.00975841, 0.00977836, 0.00979072, 0.00979998", \
            "0.00860361, 0.00929615, 0.0093955, 0.00946243, 0.00950322, 0.00952832, 0.00954428", \
            "0.00849356, 0.00912297, 0.00924457, 0.00933725, 0.00940132, 0.00944263, 0.00946874", \
            "0.00851932, 0.0090351, 0.00916879, 0.00928444, 0.00937502, 0.00943824, 0.00948049", \
            "0.00884292, 0.00918051, 0.00931031, 0.00943768, 0.00954931, 0.00963643, 0.00969969", \
            "0.00979116, 0.00984856, 0.0099543, 0.0100737, 0.0101946, 0.0103007, 0.0103849", \
            "0.0120605, 0.0116403, 0.0116967, 0.0117847, 0.011892, 0.0120025, 0.0121017" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00867387, 0.00948467, 0.00954882, 0.00958886, 0.00961287, 0.00963036, 0.00964279", \
            "0.0084095, 0.00917029, 0.00926134, 0.00932124, 0.00935998, 0.00938495, 0.00940258", \
            "0.0083111, 0.00902505, 0.0091427, 0.00922707, 0.00928452, 0.00932215, 0.0093478", \
            "0.00834822, 0.0089453, 0.00908517, 0.00919685, 0.00927908, 0.00933536, 0.00937361", \
            "0.00868045, 0.00906888, 0.00921502, 0.00934775, 0.00945483, 0.00953377, 0.00958906", \
            "0.00963209, 0.00967865, 0.00980556, 0.0099401, 0.0100643, 0.0101648, 0.0102397", \
            "0.0118801, 0.0113725, 0.0114471, 0.0115548, 0.011675, 0.0117873, 0.0118802" \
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
      capacitance : 0.00777647;
      rise_capacitance : 0.00782907;
      fall_capacitance : 0.00772387;
      rise_capacitance_range (0.00620231, 0.00831665);
      fall_capacitance_range (0.00611019, 0.00831568);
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
            "0.0819336, 0.190648, 0.261994, 0.379591, 0.576255, 0.903888, 1.44986", \
            "0.117192, 0.225602, 0.29709, 0.414805, 0.611548, 0.939229, 1.48523", \
            "0.151302, 0.259565, 0.331112, 0.44891, 0.645731, 0.973467, 1.5195", \
            "0.203993, 0.314894, 0.386214, 0.503926, 0.700738, 1.02849, 1.57455", \
            "0.277367, 0.395586, 0.466771, 0.584241, 0.780605, 1.10812, 1.65405", \
            "0.374224, 0.509102, 0.579693, 0.696542, 0.892682, 1.21971, 1.76503", \
            "0.498973, 0.665491, 0.737227, 0.853155, 1.04828, 1.37461, 1.91953" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0258298, 0.167929, 0.269425, 0.437456, 0.718874, 1.18794, 1.96974", \
            "0.0260389, 0.167939, 0.269428, 0.43746, 0.718876, 1.18794, 1.96974", \
            "0.0281163, 0.16796, 0.269432, 0.437459, 0.718876, 1.18794, 1.96974", \
            "0.0365695, 0.16886, 0.26967, 0.437462, 0.718875, 1.18794, 1.96974", \
            "0.0515881, 0.173012, 0.272, 0.438701, 0.719333, 1.18794, 1.96974", \
            "0.0751625, 0.183668, 0.277838, 0.442231, 0.72171, 1.18937, 1.97017", \
            "0.110147, 0.211572, 0.294796, 0.451049, 0.726993, 1.19328, 1.97262" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0935928, 0.188308, 0.246182, 0.341143, 0.499701, 0.763692, 1.20351", \
            "0.127816, 0.222419, 0.280375, 0.375398, 0.533999, 0.798016, 1.23785", \
            "0.16177, 0.256484, 0.314518, 0.409612, 0.568268, 0.832323, 1.27218", \
            "0.215619, 0.314108, 0.372024, 0.467041, 0.625671, 0.889723, 1.32959", \
            "0.28913, 0.396101, 0.454506, 0.549813, 0.707918, 0.971603, 1.41125", \
            "0.383419, 0.506594, 0.565527, 0.660355, 0.818668, 1.08257, 1.52131", \
            "0.500076, 0.651145, 0.713297, 0.80854, 0.966035, 1.22894, 1.66791" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0274139, 0.133274, 0.209206, 0.33582, 0.548365, 0.902768, 1.4935", \
            "0.0275497, 0.133297, 0.209211, 0.335824, 0.548367, 0.902769, 1.4935", \
            "0.0287704, 0.133382, 0.209236, 0.335827, 0.548367, 0.902769, 1.4935", \
            "0.0370843, 0.135256, 0.209899, 0.335917, 0.548371, 0.90277, 1.4935", \
            "0.0518738, 0.14244, 0.214834, 0.338593, 0.549533, 0.902832, 1.4935", \
            "0.0754002, 0.156925, 0.224213, 0.344752, 0.553979, 0.905861, 1.49485", \
            "0.110434, 0.187746, 0.246359, 0.358304, 0.561682, 0.911614, 1.4993" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0168205, 0.0183616, 0.0184697, 0.0185292, 0.0185617, 0.0185819, 0.018594", \
            "0.0162056, 0.0175957, 0.0177899, 0.0179182, 0.0179973, 0.018044, 0.0180724", \
            "0.0159925, 0.017262, 0.0175018, 0.0176834, 0.0178075, 0.0178866, 0.0179368", \
            "0.0160602, 0.0171076, 0.0173734, 0.0176018, 0.0177784, 0.0179017, 0.0179866", \
            "0.016731, 0.0174276, 0.017688, 0.0179405, 0.0181612, 0.0183327, 0.0184546", \
            "0.0186639, 0.0188021, 0.0190181, 0.0192588, 0.0194988, 0.0197083, 0.0198714", \
            "0.0232675, 0.0224382, 0.0225603, 0.0227425, 0.0229604, 0.0231814, 0.023379" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.016506, 0.0181184, 0.0182338, 0.0183041, 0.018347, 0.0183776, 0.0184013", \
            "0.0159489, 0.0174711, 0.0176468, 0.0177616, 0.0178351, 0.0178827, 0.0179151", \
            "0.0157546, 0.0171919, 0.0174222, 0.0175865, 0.0176976, 0.0177705, 0.0178189", \
            "0.0158398, 0.0170518, 0.0173283, 0.0175479, 0.0177082, 0.017817, 0.0178931", \
            "0.0165231, 0.0173247, 0.0176165, 0.0178787, 0.0180893, 0.0182432, 0.0183491", \
            "0.0184611, 0.01858, 0.0188382, 0.0191075, 0.0193535, 0.0195511, 0.0196977", \
            "0.0230241, 0.0220219, 0.0221816, 0.0224034, 0.0226458, 0.0228701, 0.023055" \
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
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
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
    dont_touch : true;
    dont_use : true;
    is_decap_cell : true;
    cell_leakage_power : 40.0578;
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
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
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
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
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
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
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
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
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
