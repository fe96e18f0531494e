/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_fast_1p32V_m40C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_ff, -40 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge during the 0-100 % ramp / VDD";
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
      capacitance : 0.00446634;
      rise_capacitance : 0.00449708;
      fall_capacitance : 0.0044356;
      rise_capacitance_range (0.00384397, 0.0049563);
      fall_capacitance_range (0.00380519, 0.00495603);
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
            "0.016169, 0.0584838, 0.087375, 0.135021, 0.2147, 0.347431, 0.568605", \
            "0.0304579, 0.0898898, 0.118797, 0.166508, 0.246267, 0.379071, 0.600301", \
            "0.0375046, 0.11843, 0.150452, 0.198115, 0.27783, 0.410619, 0.63185", \
            "0.0464269, 0.158074, 0.203673, 0.261377, 0.341563, 0.474233, 0.695367", \
            "0.0567223, 0.209612, 0.27454, 0.357842, 0.464154, 0.602268, 0.823185", \
            "0.0668937, 0.274354, 0.364749, 0.483141, 0.637125, 0.832636, 1.07924", \
            "0.073731, 0.352853, 0.476719, 0.640981, 0.858715, 1.14132, 1.50126" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00973241, 0.068983, 0.111134, 0.180853, 0.29759, 0.492152, 0.816421", \
            "0.0254258, 0.0740377, 0.112116, 0.180862, 0.297584, 0.492149, 0.81642", \
            "0.0356354, 0.09107, 0.122985, 0.184118, 0.297586, 0.492148, 0.816419", \
            "0.05209, 0.128986, 0.16001, 0.209963, 0.308189, 0.492415, 0.816419", \
            "0.079189, 0.186966, 0.231121, 0.28752, 0.368298, 0.524047, 0.820762", \
            "0.125201, 0.274612, 0.337603, 0.418785, 0.522976, 0.659618, 0.904997", \
            "0.20719, 0.411396, 0.4997, 0.614982, 0.765427, 0.957329, 1.20227" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015164, 0.0488713, 0.0717692, 0.109542, 0.17272, 0.277972, 0.453364", \
            "0.0301657, 0.0821001, 0.105038, 0.142872, 0.206112, 0.311413, 0.486841", \
            "0.0382304, 0.11022, 0.138128, 0.176219, 0.239426, 0.344714, 0.520137", \
            "0.0490976, 0.150226, 0.190381, 0.240833, 0.306616, 0.411791, 0.587128", \
            "0.0631701, 0.204606, 0.26265, 0.336297, 0.429523, 0.546732, 0.721822", \
            "0.0807616, 0.276532, 0.359138, 0.465638, 0.602358, 0.77432, 0.98948", \
            "0.10237, 0.369811, 0.485666, 0.636896, 0.834023, 1.08611, 1.40373" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0076782, 0.0518911, 0.0836175, 0.136095, 0.223964, 0.370411, 0.614491", \
            "0.0221988, 0.0581676, 0.0855288, 0.136108, 0.223961, 0.370408, 0.614489", \
            "0.0322341, 0.0760139, 0.0978449, 0.141389, 0.224137, 0.370409, 0.614488", \
            "0.0488097, 0.110791, 0.135192, 0.169873, 0.23898, 0.372437, 0.614489", \
            "0.0763369, 0.165638, 0.200603, 0.24501, 0.303768, 0.411637, 0.624816", \
            "0.123171, 0.251813, 0.302576, 0.367061, 0.44927, 0.554702, 0.722095", \
            "0.206544, 0.389618, 0.463405, 0.557154, 0.67718, 0.828924, 1.02149" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00225051, 0.00280948, 0.00288197, 0.00293192, 0.00296409, 0.00298539, 0.00299841", \
            "0.00267621, 0.00259421, 0.00267055, 0.00275754, 0.00283679, 0.00289776, 0.00294103", \
            "0.00341781, 0.00281358, 0.00277778, 0.00279107, 0.00283419, 0.00288481, 0.00292771", \
            "0.00510384, 0.00369078, 0.0034167, 0.00320968, 0.00308212, 0.00302165, 0.00300249", \
            "0.00874149, 0.00612988, 0.0054412, 0.00478583, 0.00421797, 0.00378517, 0.00348946", \
            "0.016322, 0.0120571, 0.0106908, 0.009252, 0.00781752, 0.00651079, 0.00542849", \
            "0.0318357, 0.0254965, 0.023103, 0.0203853, 0.0174456, 0.0144624, 0.0116422" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00216863, 0.00276477, 0.00282735, 0.00286917, 0.00289605, 0.002913, 0.00292348", \
            "0.00243777, 0.00251433, 0.00261394, 0.00270788, 0.00278348, 0.00283856, 0.00287597", \
            "0.00311838, 0.00264501, 0.00266062, 0.00271067, 0.0027711, 0.00282485, 0.00286536", \
            "0.00474198, 0.00335238, 0.00314581, 0.00301325, 0.00294774, 0.00292603, 0.00292336", \
            "0.00832309, 0.00551685, 0.004873, 0.0043071, 0.00385425, 0.00353, 0.0033144", \
            "0.0158569, 0.0110752, 0.00964338, 0.00823118, 0.00691741, 0.00579318, 0.00490701", \
            "0.0313369, 0.0241163, 0.0214474, 0.0185193, 0.0155328, 0.0126987, 0.0101751" \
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
      capacitance : 0.00804545;
      rise_capacitance : 0.0081069;
      fall_capacitance : 0.00798399;
      rise_capacitance_range (0.0068092, 0.00900788);
      fall_capacitance_range (0.00672989, 0.0090075);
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
            "0.0150985, 0.0575326, 0.0864265, 0.134073, 0.213752, 0.346482, 0.567657", \
            "0.0276895, 0.0889464, 0.117853, 0.165562, 0.245323, 0.378125, 0.599354", \
            "0.0338926, 0.11723, 0.14951, 0.197175, 0.276889, 0.409672, 0.630902", \
            "0.0416285, 0.156381, 0.202367, 0.260375, 0.340626, 0.47329, 0.694423", \
            "0.0503384, 0.207242, 0.272676, 0.356404, 0.463057, 0.601329, 0.822245", \
            "0.0584459, 0.271097, 0.362144, 0.48109, 0.635543, 0.831432, 1.0783", \
            "0.0627574, 0.348417, 0.473143, 0.638124, 0.856466, 1.13957, 1.49993" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00879217, 0.067648, 0.109801, 0.179517, 0.296255, 0.490816, 0.815086", \
            "0.0235643, 0.0729198, 0.110854, 0.179526, 0.296259, 0.490814, 0.815084", \
            "0.0331288, 0.0901673, 0.121907, 0.18289, 0.29626, 0.490813, 0.815084", \
            "0.0486717, 0.127867, 0.159148, 0.208938, 0.30701, 0.491098, 0.815083", \
            "0.0745365, 0.185359, 0.229883, 0.286564, 0.367334, 0.522909, 0.819483", \
            "0.118967, 0.272342, 0.335825, 0.417413, 0.52193, 0.65871, 0.903917", \
            "0.199304, 0.408235, 0.497197, 0.61302, 0.763914, 0.956179, 1.20138" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0141355, 0.0481082, 0.0710082, 0.108781, 0.171959, 0.277212, 0.452604", \
            "0.0276478, 0.0813406, 0.104281, 0.142114, 0.205354, 0.310655, 0.486082", \
            "0.034861, 0.109158, 0.137313, 0.175464, 0.23867, 0.343955, 0.519379", \
            "0.0445505, 0.148713, 0.189221, 0.239949, 0.305862, 0.411035, 0.58637", \
            "0.0570162, 0.202449, 0.260977, 0.335019, 0.428555, 0.545979, 0.721068", \
            "0.0725313, 0.273498, 0.356752, 0.463786, 0.600946, 0.773253, 0.988674", \
            "0.0915945, 0.365593, 0.482312, 0.634262, 0.831982, 1.08455, 1.40255" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00703416, 0.0508875, 0.0826164, 0.135091, 0.222959, 0.369407, 0.613486", \
            "0.0207086, 0.0573756, 0.0846275, 0.135101, 0.222965, 0.369405, 0.613484", \
            "0.030198, 0.075397, 0.0970954, 0.140509, 0.223166, 0.369405, 0.613485", \
            "0.0459111, 0.10992, 0.134515, 0.169177, 0.23815, 0.371479, 0.613485", \
            "0.0721874, 0.164388, 0.199645, 0.244275, 0.303131, 0.410842, 0.623892", \
            "0.117416, 0.249988, 0.301178, 0.365994, 0.448465, 0.554079, 0.721353", \
            "0.199016, 0.386977, 0.461377, 0.555601, 0.675996, 0.828032, 1.0208" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00363263, 0.00480578, 0.0049532, 0.0050538, 0.00511784, 0.00516137, 0.00518737", \
            "0.00461583, 0.0043849, 0.00453613, 0.00470871, 0.00486618, 0.00498827, 0.00507383", \
            "0.00615916, 0.00483684, 0.00475812, 0.00478095, 0.0048643, 0.00496331, 0.00504839", \
            "0.00961052, 0.00661268, 0.00605032, 0.00562704, 0.00536675, 0.00524162, 0.00519932", \
            "0.0169824, 0.0115248, 0.0101233, 0.00879586, 0.00764873, 0.00677549, 0.00617824", \
            "0.032254, 0.0234315, 0.0206612, 0.0177551, 0.014867, 0.0122387, 0.010065", \
            "0.0633987, 0.0503843, 0.045544, 0.0400651, 0.0341528, 0.0281632, 0.0225067" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00328948, 0.00456728, 0.00469471, 0.00477927, 0.00483319, 0.00486712, 0.00488873", \
            "0.00398053, 0.00407196, 0.00427153, 0.00445941, 0.00461119, 0.0047201, 0.00479341", \
            "0.00541627, 0.00434536, 0.00437138, 0.00446854, 0.00458756, 0.00469345, 0.00477334", \
            "0.0087611, 0.00578229, 0.00535576, 0.00508223, 0.00494607, 0.00489877, 0.00489175", \
            "0.016039, 0.0101493, 0.0088352, 0.00768572, 0.00676912, 0.00611388, 0.00567715", \
            "0.0312356, 0.0213288, 0.0184195, 0.015563, 0.0129139, 0.0106519, 0.00887003", \
            "0.062329, 0.0475017, 0.0420993, 0.0361907, 0.0301772, 0.0244838, 0.0194213" \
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
      capacitance : 0.015218;
      rise_capacitance : 0.015341;
      fall_capacitance : 0.0150949;
      rise_capacitance_range (0.0127509, 0.017139);
      fall_capacitance_range (0.0125906, 0.0171382);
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
            "0.0150707, 0.0575095, 0.0864035, 0.134049, 0.213728, 0.346459, 0.567633", \
            "0.0276292, 0.0889243, 0.11783, 0.16554, 0.2453, 0.378101, 0.59933", \
            "0.0338142, 0.117202, 0.149488, 0.197152, 0.276866, 0.409649, 0.630878", \
            "0.0415271, 0.156344, 0.202338, 0.260352, 0.340604, 0.473267, 0.694398", \
            "0.0502046, 0.207191, 0.272634, 0.356371, 0.463032, 0.601307, 0.822222", \
            "0.05827, 0.271029, 0.362089, 0.481045, 0.635508, 0.831404, 1.07828", \
            "0.0625317, 0.348327, 0.473069, 0.638065, 0.856418, 1.13953, 1.4999" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00877661, 0.0676217, 0.109776, 0.179491, 0.296228, 0.49079, 0.81506", \
            "0.023528, 0.0728981, 0.11083, 0.1795, 0.296233, 0.490788, 0.815058", \
            "0.0330753, 0.0901509, 0.121887, 0.182867, 0.296234, 0.490787, 0.815057", \
            "0.0486026, 0.127846, 0.159132, 0.208919, 0.306987, 0.491072, 0.815057", \
            "0.0744412, 0.185329, 0.22986, 0.286547, 0.367316, 0.522887, 0.819459", \
            "0.118841, 0.272298, 0.33579, 0.417386, 0.52191, 0.658693, 0.903897", \
            "0.199148, 0.408172, 0.497148, 0.612982, 0.763884, 0.956157, 1.20137" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0141118, 0.0480897, 0.0709898, 0.108762, 0.171941, 0.277193, 0.452585", \
            "0.0275934, 0.0813229, 0.104263, 0.142096, 0.205335, 0.310636, 0.486063", \
            "0.0347898, 0.109134, 0.137294, 0.175446, 0.238652, 0.343937, 0.51936", \
            "0.044455, 0.14868, 0.189195, 0.239929, 0.305844, 0.411016, 0.586351", \
            "0.0568874, 0.202403, 0.26094, 0.334991, 0.428532, 0.545961, 0.721049", \
            "0.0723609, 0.273436, 0.356702, 0.463747, 0.600915, 0.773229, 0.988655", \
            "0.0913739, 0.365508, 0.482244, 0.634207, 0.831939, 1.08452, 1.40252" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00702313, 0.050868, 0.0825968, 0.135071, 0.22294, 0.369387, 0.613467", \
            "0.0206746, 0.0573607, 0.08461, 0.135081, 0.222945, 0.369385, 0.613465", \
            "0.0301583, 0.0753854, 0.0970819, 0.140492, 0.223146, 0.369385, 0.613465", \
            "0.0458516, 0.109905, 0.134503, 0.169165, 0.238134, 0.37146, 0.613465", \
            "0.0721039, 0.164365, 0.199627, 0.244262, 0.303121, 0.410828, 0.623875", \
            "0.117297, 0.249953, 0.301151, 0.365974, 0.448451, 0.554068, 0.72134", \
            "0.198864, 0.386925, 0.461338, 0.555571, 0.675974, 0.828015, 1.02079" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0072136, 0.00955875, 0.00985386, 0.0100544, 0.0101821, 0.0102694, 0.0103207", \
            "0.0091857, 0.00871916, 0.00902076, 0.00936557, 0.00968023, 0.00992287, 0.0100952", \
            "0.0122747, 0.00962412, 0.00946594, 0.00951053, 0.00967673, 0.00987389, 0.0100404", \
            "0.019181, 0.0131775, 0.0120523, 0.0112046, 0.0106823, 0.0104323, 0.010348", \
            "0.0339286, 0.0230033, 0.0201996, 0.0175428, 0.0152487, 0.0135005, 0.0123036", \
            "0.0644767, 0.0468195, 0.0412762, 0.0354634, 0.0296853, 0.0244288, 0.0200777", \
            "0.12677, 0.100728, 0.0910444, 0.080085, 0.0682585, 0.0562805, 0.0449619" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00655428, 0.00911007, 0.00936496, 0.0095328, 0.00964124, 0.00970906, 0.00975093", \
            "0.00794318, 0.00812125, 0.00851951, 0.00889498, 0.00919762, 0.00941453, 0.0095631", \
            "0.0108177, 0.008669, 0.00872012, 0.00891409, 0.00915181, 0.00936198, 0.00952425", \
            "0.0175114, 0.0115445, 0.0106905, 0.0101423, 0.00987024, 0.00977394, 0.00975891", \
            "0.0320719, 0.0202812, 0.0176509, 0.015352, 0.013517, 0.0122053, 0.0113288", \
            "0.0624706, 0.0426425, 0.0368213, 0.0311068, 0.025808, 0.0212828, 0.0177151", \
            "0.124662, 0.094991, 0.0841843, 0.0723647, 0.0603369, 0.048948, 0.0388198" \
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
      capacitance : 0.0048204;
      rise_capacitance : 0.00483419;
      fall_capacitance : 0.0048066;
      rise_capacitance_range (0.00405085, 0.00497988);
      fall_capacitance_range (0.00397113, 0.00497973);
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
            "0.039821, 0.0850568, 0.114046, 0.161743, 0.241448, 0.374192, 0.595373", \
            "0.0689267, 0.114578, 0.143598, 0.191359, 0.271126, 0.403916, 0.625128", \
            "0.0877066, 0.135213, 0.164219, 0.211884, 0.291607, 0.424381, 0.645589", \
            "0.113749, 0.164816, 0.193711, 0.241383, 0.321056, 0.453695, 0.674828", \
            "0.148892, 0.206861, 0.235813, 0.283219, 0.362711, 0.495365, 0.716335", \
            "0.195479, 0.265005, 0.295488, 0.343335, 0.423022, 0.555539, 0.776417", \
            "0.256829, 0.342536, 0.378245, 0.428886, 0.510445, 0.645243, 0.867613" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0117426, 0.0699664, 0.111955, 0.181616, 0.298329, 0.492876, 0.817136", \
            "0.0145008, 0.0701477, 0.111987, 0.181621, 0.298333, 0.492877, 0.817138", \
            "0.0180326, 0.0711821, 0.112475, 0.181792, 0.298336, 0.492878, 0.817138", \
            "0.023609, 0.0734532, 0.113765, 0.182564, 0.298829, 0.493049, 0.817138", \
            "0.0321215, 0.0791071, 0.116922, 0.184183, 0.299904, 0.4938, 0.817602", \
            "0.0452468, 0.0924354, 0.126356, 0.189963, 0.303287, 0.495946, 0.818833", \
            "0.0660425, 0.118449, 0.148697, 0.206687, 0.315589, 0.505645, 0.825586" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0446158, 0.0840575, 0.107303, 0.145257, 0.208542, 0.313857, 0.489286", \
            "0.0732546, 0.113341, 0.136636, 0.174635, 0.237959, 0.343302, 0.518752", \
            "0.091817, 0.134355, 0.157852, 0.195781, 0.259036, 0.364342, 0.53977", \
            "0.116723, 0.163148, 0.186838, 0.224974, 0.288425, 0.393534, 0.568829", \
            "0.148954, 0.202024, 0.226396, 0.264574, 0.327782, 0.433083, 0.608455", \
            "0.189269, 0.252727, 0.279384, 0.318821, 0.382553, 0.487873, 0.663069", \
            "0.237592, 0.315527, 0.34739, 0.390927, 0.457461, 0.565482, 0.742924" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0120519, 0.0554933, 0.0865959, 0.138711, 0.226444, 0.372847, 0.616904", \
            "0.014416, 0.0558324, 0.0867195, 0.138738, 0.22645, 0.372851, 0.616906", \
            "0.0179825, 0.05779, 0.0878248, 0.139209, 0.226507, 0.372852, 0.616906", \
            "0.0236826, 0.0612555, 0.0902933, 0.140916, 0.227564, 0.373346, 0.616918", \
            "0.0322754, 0.0682436, 0.095069, 0.143694, 0.229365, 0.374724, 0.617981", \
            "0.0454476, 0.0822411, 0.106431, 0.151741, 0.234366, 0.377701, 0.620045", \
            "0.0661888, 0.107344, 0.129886, 0.171244, 0.249849, 0.390046, 0.628952" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0137863, 0.0150229, 0.0151572, 0.0152403, 0.0152901, 0.0153186, 0.0153361", \
            "0.0137184, 0.0144994, 0.0147167, 0.0148928, 0.0150211, 0.0151059, 0.0151602", \
            "0.0143572, 0.0147867, 0.0149989, 0.0151955, 0.0153554, 0.0154707, 0.015548", \
            "0.0160977, 0.0159539, 0.0161192, 0.0163053, 0.0164815, 0.0166256, 0.0167312", \
            "0.0201881, 0.0191007, 0.019162, 0.0192859, 0.0194405, 0.0195919, 0.01972", \
            "0.0290718, 0.0264166, 0.0262861, 0.026264, 0.0263262, 0.026435, 0.0265567", \
            "0.0474184, 0.0422832, 0.0418062, 0.041492, 0.041329, 0.0412907, 0.041331" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0134443, 0.0147288, 0.0148631, 0.014949, 0.0150015, 0.0150355, 0.0150567", \
            "0.0134674, 0.0143918, 0.0146106, 0.0147775, 0.0148961, 0.0149742, 0.0150239", \
            "0.0142394, 0.0147683, 0.0149966, 0.0151919, 0.0153405, 0.0154454, 0.0155137", \
            "0.0161573, 0.0160319, 0.0162319, 0.0164324, 0.0166061, 0.0167382, 0.0168306", \
            "0.0204627, 0.0192564, 0.0193703, 0.0195323, 0.0197038, 0.0198536, 0.0199693", \
            "0.0295177, 0.0265967, 0.0265336, 0.0265783, 0.0266884, 0.0268207, 0.0269437", \
            "0.0479309, 0.0424138, 0.0419976, 0.0417771, 0.0417049, 0.0417326, 0.0418087" \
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
      capacitance : 0.00878314;
      rise_capacitance : 0.00880898;
      fall_capacitance : 0.0087573;
      rise_capacitance_range (0.00727629, 0.00908894);
      fall_capacitance_range (0.0071088, 0.00908856);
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
            "0.0382797, 0.0832269, 0.112204, 0.159892, 0.239591, 0.372331, 0.593509", \
            "0.0667685, 0.112139, 0.141146, 0.188897, 0.268656, 0.401441, 0.62265", \
            "0.0848396, 0.131893, 0.160901, 0.208546, 0.288255, 0.421021, 0.642222", \
            "0.109916, 0.160273, 0.189123, 0.236775, 0.316446, 0.449067, 0.670188", \
            "0.143784, 0.200733, 0.229576, 0.276954, 0.356426, 0.48906, 0.710023", \
            "0.188776, 0.256912, 0.287118, 0.334906, 0.414619, 0.547145, 0.768005", \
            "0.248201, 0.332138, 0.367346, 0.417701, 0.499296, 0.63422, 0.856687" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0114156, 0.0698848, 0.11191, 0.181581, 0.298296, 0.492844, 0.817105", \
            "0.0143653, 0.0700783, 0.111939, 0.181587, 0.2983, 0.492847, 0.817107", \
            "0.0179248, 0.0710864, 0.112448, 0.181785, 0.298303, 0.492846, 0.817106", \
            "0.0235418, 0.0732346, 0.113683, 0.182556, 0.298826, 0.493038, 0.817106", \
            "0.0321615, 0.0787252, 0.116737, 0.184161, 0.299925, 0.493803, 0.81759", \
            "0.0455518, 0.0918484, 0.125994, 0.189935, 0.303451, 0.496073, 0.818873", \
            "0.0668009, 0.117799, 0.14807, 0.206475, 0.315894, 0.50616, 0.825955" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0427607, 0.0816404, 0.104837, 0.14277, 0.206044, 0.311353, 0.486779", \
            "0.0708562, 0.110481, 0.133718, 0.171694, 0.235005, 0.340342, 0.515786", \
            "0.0886561, 0.130562, 0.154016, 0.191914, 0.255144, 0.360434, 0.535853", \
            "0.112564, 0.158092, 0.181647, 0.219722, 0.283166, 0.388255, 0.56353", \
            "0.143514, 0.195412, 0.219543, 0.257601, 0.320765, 0.426038, 0.601408", \
            "0.182245, 0.24422, 0.270484, 0.309692, 0.373389, 0.478721, 0.653897", \
            "0.228647, 0.304777, 0.336088, 0.379175, 0.445577, 0.553705, 0.731273" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0116999, 0.0552502, 0.0864545, 0.138645, 0.226408, 0.372817, 0.616875", \
            "0.0143045, 0.0556403, 0.0865769, 0.138675, 0.226415, 0.372819, 0.616877", \
            "0.0179261, 0.0575795, 0.0877118, 0.139179, 0.22648, 0.372821, 0.616877", \
            "0.0236267, 0.0608661, 0.0900363, 0.140834, 0.227567, 0.373356, 0.616893", \
            "0.0323451, 0.0676754, 0.0946524, 0.143499, 0.229332, 0.374752, 0.617994", \
            "0.0457588, 0.0815643, 0.105827, 0.151447, 0.234402, 0.377853, 0.62013", \
            "0.0669213, 0.106717, 0.129134, 0.170772, 0.24992, 0.390543, 0.629461" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0262131, 0.0287066, 0.0289613, 0.0291156, 0.0292057, 0.0292579, 0.0292905", \
            "0.0261008, 0.0276933, 0.0281248, 0.0284724, 0.0287235, 0.0288891, 0.0289961", \
            "0.0274057, 0.0283098, 0.0287353, 0.029126, 0.0294416, 0.0296681, 0.0298214", \
            "0.0309454, 0.0307059, 0.031045, 0.0314192, 0.0317707, 0.0320554, 0.0322652", \
            "0.0392305, 0.0370822, 0.0372222, 0.03748, 0.0377952, 0.0380991, 0.0383533", \
            "0.0571547, 0.051807, 0.0515721, 0.0515504, 0.0516915, 0.0519177, 0.0521631", \
            "0.0940501, 0.0836319, 0.0827111, 0.0821174, 0.0818234, 0.0817688, 0.0818633" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0256877, 0.0282752, 0.0285285, 0.0286886, 0.0287866, 0.02885, 0.0288868", \
            "0.0257913, 0.0276483, 0.0280797, 0.0284085, 0.0286389, 0.0287909, 0.0288915", \
            "0.0273332, 0.0284383, 0.0288946, 0.0292802, 0.029573, 0.0297769, 0.0299113", \
            "0.0312188, 0.0310153, 0.0314218, 0.0318223, 0.0321674, 0.0324278, 0.0326076", \
            "0.0399139, 0.037527, 0.0377713, 0.0381036, 0.0384493, 0.0387479, 0.0389797", \
            "0.0581529, 0.0522793, 0.0521789, 0.0522884, 0.0525225, 0.0527928, 0.0530413", \
            "0.0951487, 0.0839897, 0.0831899, 0.082781, 0.0826639, 0.0827391, 0.0829005" \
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
    cell_leakage_power : 743.889;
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
