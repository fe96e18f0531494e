/* swpecl Liberty: made by `make char` (python -m swpecl.char); do not edit */
library (swpecl_typ_1p20V_25C) {
  comment : "swpecl, ngspice 45 on the extracted netlists (build/pex), mos_tt, 25 C; input: linear ramp, 20-80 % = index_1; delay 50 % to 50 %; internal energy: mean of supply and ground charge times VDD, less 1/2 C V^2; input capacitance: input charge during the 0-100 % ramp / VDD";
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
      capacitance : 0.00418852;
      rise_capacitance : 0.00422493;
      fall_capacitance : 0.00415211;
      rise_capacitance_range (0.00368443, 0.00475663);
      fall_capacitance_range (0.00364357, 0.00475612);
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
            "0.0215888, 0.0882762, 0.133753, 0.208805, 0.334363, 0.543555, 0.892162", \
            "0.0440848, 0.121517, 0.167157, 0.242387, 0.368101, 0.577408, 0.926095", \
            "0.0559174, 0.155144, 0.200735, 0.275965, 0.401724, 0.611087, 0.959822", \
            "0.0711952, 0.214171, 0.268385, 0.343778, 0.469487, 0.678847, 1.02761", \
            "0.0899065, 0.295523, 0.375801, 0.475694, 0.605823, 0.815077, 1.16373", \
            "0.111174, 0.401044, 0.519658, 0.668646, 0.855318, 1.08786, 1.43648", \
            "0.132395, 0.532846, 0.703327, 0.922521, 1.20141, 1.5485, 1.97823" \
          );
        }
        rise_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132889, 0.107719, 0.173498, 0.282284, 0.464437, 0.768025, 1.27401", \
            "0.0306459, 0.10822, 0.173508, 0.282284, 0.464433, 0.768023, 1.274", \
            "0.0439029, 0.117761, 0.175894, 0.282284, 0.464434, 0.768023, 1.274", \
            "0.0645332, 0.153441, 0.199795, 0.291365, 0.464521, 0.768023, 1.274", \
            "0.0969299, 0.227232, 0.27673, 0.348848, 0.493437, 0.771458, 1.274", \
            "0.149367, 0.340567, 0.413681, 0.504786, 0.625509, 0.850972, 1.29422", \
            "0.238232, 0.511507, 0.621677, 0.758582, 0.929045, 1.14464, 1.49418" \
          );
        }
        cell_fall (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192911, 0.0695871, 0.103859, 0.16044, 0.255115, 0.412865, 0.675755", \
            "0.041647, 0.104682, 0.139079, 0.195779, 0.290548, 0.448364, 0.711298", \
            "0.0541116, 0.139791, 0.174355, 0.231041, 0.325824, 0.483663, 0.746618", \
            "0.070891, 0.196474, 0.243001, 0.30222, 0.396885, 0.554669, 0.817604", \
            "0.0925948, 0.276774, 0.346589, 0.432675, 0.540001, 0.697447, 0.960153", \
            "0.119621, 0.385153, 0.49004, 0.620233, 0.781733, 0.980644, 1.24601", \
            "0.152028, 0.526873, 0.68108, 0.876201, 1.12111, 1.42256, 1.79227" \
          );
        }
        fall_transition (delay_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00941715, 0.0757542, 0.122056, 0.198632, 0.326852, 0.540552, 0.896718", \
            "0.0254108, 0.0773141, 0.122068, 0.19864, 0.32685, 0.54055, 0.896717", \
            "0.0378826, 0.0890638, 0.126974, 0.198812, 0.326849, 0.540551, 0.896717", \
            "0.0580034, 0.126403, 0.155063, 0.213523, 0.329034, 0.54055, 0.896716", \
            "0.0902634, 0.193569, 0.230833, 0.27879, 0.36857, 0.551608, 0.896717", \
            "0.142998, 0.300202, 0.356701, 0.425831, 0.513496, 0.650292, 0.937179", \
            "0.232586, 0.466932, 0.554679, 0.661275, 0.791558, 0.952966, 1.17181" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00190814, 0.00233931, 0.00238061, 0.00240789, 0.00242463, 0.00243645, 0.00244341", \
            "0.00184634, 0.00209495, 0.00218832, 0.00226934, 0.00233194, 0.00237598, 0.00240481", \
            "0.00201819, 0.00203918, 0.00211256, 0.00219572, 0.00227257, 0.00233338, 0.00237674", \
            "0.00248311, 0.00213946, 0.00213526, 0.00216786, 0.00222555, 0.00228788, 0.00234096", \
            "0.00358722, 0.00266118, 0.00250079, 0.00238724, 0.00233017, 0.00232363, 0.00234508", \
            "0.00603486, 0.00417929, 0.00374105, 0.00333545, 0.00299356, 0.00274491, 0.0025919", \
            "0.0112301, 0.00797695, 0.00705209, 0.00611288, 0.00520303, 0.00439186, 0.00373541" \
          );
        }
        fall_power (energy_7x7_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00190235, 0.00232213, 0.00235468, 0.00237542, 0.00238869, 0.00239696, 0.00240193", \
            "0.00175132, 0.00210041, 0.00219213, 0.00226407, 0.00231616, 0.00235074, 0.0023726", \
            "0.00189992, 0.0020249, 0.00211482, 0.00219987, 0.00226918, 0.00231934, 0.00235301", \
            "0.00234367, 0.00207775, 0.00210649, 0.00216317, 0.00222835, 0.00228578, 0.00232911", \
            "0.0034316, 0.00253447, 0.00240686, 0.00233311, 0.00231058, 0.00232099, 0.00234271", \
            "0.00586745, 0.00397747, 0.003556, 0.00318581, 0.0028936, 0.0026942, 0.00257284", \
            "0.0110552, 0.00769917, 0.00675388, 0.00582031, 0.00494841, 0.00420211, 0.00361916" \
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
      capacitance : 0.00749057;
      rise_capacitance : 0.00756316;
      fall_capacitance : 0.00741798;
      rise_capacitance_range (0.00649017, 0.0086085);
      fall_capacitance_range (0.00640857, 0.00860775);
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
            "0.019871, 0.0866912, 0.13217, 0.207223, 0.332781, 0.541973, 0.890581", \
            "0.040336, 0.119937, 0.165577, 0.240811, 0.366522, 0.575829, 0.924515", \
            "0.05073, 0.153568, 0.19916, 0.274392, 0.400146, 0.609507, 0.958242", \
            "0.0640622, 0.212004, 0.266737, 0.342208, 0.467914, 0.677271, 1.02603", \
            "0.0801766, 0.292334, 0.373387, 0.473873, 0.604256, 0.813507, 1.16216", \
            "0.0980396, 0.396402, 0.51609, 0.665952, 0.853301, 1.0863, 1.43491", \
            "0.114914, 0.526278, 0.698163, 0.91854, 1.19841, 1.54625, 1.97656" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0111894, 0.105516, 0.17129, 0.280076, 0.462229, 0.765817, 1.2718", \
            "0.0284327, 0.106111, 0.171297, 0.280082, 0.462226, 0.765815, 1.2718", \
            "0.0407091, 0.115957, 0.173852, 0.280082, 0.462226, 0.765815, 1.2718", \
            "0.0599055, 0.152086, 0.198113, 0.289403, 0.462336, 0.765815, 1.2718", \
            "0.0903514, 0.225334, 0.27526, 0.347287, 0.491561, 0.769338, 1.2718", \
            "0.14023, 0.337707, 0.411552, 0.503175, 0.62407, 0.849204, 1.29218", \
            "0.226025, 0.507243, 0.618443, 0.756184, 0.927259, 1.14326, 1.49252" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0179459, 0.0683785, 0.102652, 0.159235, 0.25391, 0.41166, 0.674549", \
            "0.0383585, 0.103473, 0.137874, 0.194576, 0.289344, 0.447159, 0.710093", \
            "0.0494674, 0.138495, 0.173155, 0.229838, 0.324622, 0.48246, 0.745413", \
            "0.0643438, 0.194587, 0.241578, 0.301023, 0.395685, 0.553467, 0.8164", \
            "0.083447, 0.273958, 0.344478, 0.431098, 0.538809, 0.69625, 0.958952", \
            "0.107033, 0.380977, 0.486872, 0.617866, 0.779978, 0.979336, 1.24482", \
            "0.135014, 0.520822, 0.6764, 0.872647, 1.11846, 1.4206, 1.79082" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0080924, 0.0742051, 0.120504, 0.19708, 0.3253, 0.538999, 0.895165", \
            "0.0237249, 0.0759079, 0.120515, 0.197089, 0.325302, 0.538997, 0.895164", \
            "0.0354214, 0.0879479, 0.125628, 0.197289, 0.325301, 0.538998, 0.895164", \
            "0.0542616, 0.125432, 0.154049, 0.212247, 0.327569, 0.538998, 0.895164", \
            "0.0846902, 0.192156, 0.229765, 0.277894, 0.367385, 0.550199, 0.895164", \
            "0.134905, 0.298013, 0.355105, 0.424649, 0.512594, 0.649204, 0.93584", \
            "0.221336, 0.463543, 0.552181, 0.659461, 0.790235, 0.951971, 1.17083" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00303013, 0.00396873, 0.00405285, 0.00410787, 0.00414179, 0.00416506, 0.00417837", \
            "0.00299509, 0.00348139, 0.00366986, 0.00383236, 0.00395713, 0.00404512, 0.00410265", \
            "0.00337433, 0.00337523, 0.00352132, 0.0036872, 0.00384017, 0.00396157, 0.00404732", \
            "0.00435425, 0.00358555, 0.00357278, 0.00363506, 0.00374812, 0.00387149, 0.00397711", \
            "0.0066359, 0.00464425, 0.00431385, 0.00408054, 0.00396263, 0.00394638, 0.00398642", \
            "0.0116263, 0.00770498, 0.00681115, 0.00598825, 0.00529726, 0.00479453, 0.00448375", \
            "0.0221273, 0.0153415, 0.0134616, 0.0115628, 0.00972817, 0.00809637, 0.00677733" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00286324, 0.00380192, 0.0038679, 0.00391044, 0.00393683, 0.00395342, 0.00396395", \
            "0.00266008, 0.00335785, 0.00354373, 0.00368884, 0.00379246, 0.00386118, 0.00390544", \
            "0.00299844, 0.00321048, 0.00339121, 0.00356174, 0.00369956, 0.00379991, 0.00386708", \
            "0.00394206, 0.00332581, 0.0033796, 0.00349133, 0.00362025, 0.00373413, 0.0038204", \
            "0.00619651, 0.00425586, 0.00399103, 0.00383733, 0.00378862, 0.00380649, 0.00384849", \
            "0.0111672, 0.0071686, 0.00630726, 0.00555473, 0.00496313, 0.0045583, 0.00431215", \
            "0.0216565, 0.0146576, 0.0127341, 0.0108443, 0.00908514, 0.0075829, 0.0064114" \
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
      capacitance : 0.0141087;
      rise_capacitance : 0.014254;
      fall_capacitance : 0.0139635;
      rise_capacitance_range (0.0121129, 0.0163402);
      fall_capacitance_range (0.0119498, 0.0163388);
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
            "0.0198346, 0.0866549, 0.132134, 0.207186, 0.332744, 0.541936, 0.890544", \
            "0.0402554, 0.119901, 0.165541, 0.240775, 0.366486, 0.575792, 0.924478", \
            "0.0506233, 0.153533, 0.199125, 0.274356, 0.400109, 0.60947, 0.958203", \
            "0.0639169, 0.211958, 0.266701, 0.342174, 0.467877, 0.677234, 1.02599", \
            "0.079982, 0.292268, 0.373335, 0.473832, 0.60422, 0.813471, 1.16212", \
            "0.0977794, 0.396308, 0.516017, 0.665894, 0.853257, 1.08626, 1.43488", \
            "0.114571, 0.526149, 0.69806, 0.918459, 1.19834, 1.54621, 1.97652" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0111571, 0.105475, 0.171249, 0.280035, 0.462189, 0.765777, 1.27176", \
            "0.0283871, 0.106073, 0.171256, 0.280041, 0.462185, 0.765774, 1.27175", \
            "0.040648, 0.115927, 0.173815, 0.280041, 0.462185, 0.765775, 1.27175", \
            "0.0598188, 0.152063, 0.198084, 0.289368, 0.462296, 0.765775, 1.27175", \
            "0.0902252, 0.225301, 0.275235, 0.347261, 0.491528, 0.769299, 1.27175", \
            "0.140056, 0.337655, 0.411514, 0.503147, 0.624045, 0.849173, 1.29214", \
            "0.225793, 0.507164, 0.618384, 0.75614, 0.927228, 1.14323, 1.49249" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0179174, 0.0683506, 0.102624, 0.159206, 0.253882, 0.411631, 0.674521", \
            "0.0382881, 0.103446, 0.137846, 0.194548, 0.289316, 0.447131, 0.710064", \
            "0.0493716, 0.138467, 0.173128, 0.229811, 0.324594, 0.482432, 0.745385", \
            "0.0642106, 0.194548, 0.241547, 0.300996, 0.395658, 0.553439, 0.816371", \
            "0.0832661, 0.273901, 0.344433, 0.431063, 0.538781, 0.696222, 0.958923", \
            "0.106786, 0.380894, 0.486809, 0.617817, 0.77994, 0.979306, 1.24479", \
            "0.134682, 0.520704, 0.676308, 0.872576, 1.11841, 1.42056, 1.79079" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00806832, 0.0741763, 0.120475, 0.197051, 0.325271, 0.538971, 0.895136", \
            "0.0236871, 0.0758826, 0.120486, 0.19706, 0.325274, 0.538968, 0.895136", \
            "0.0353722, 0.0879293, 0.125605, 0.197262, 0.325273, 0.538969, 0.895135", \
            "0.0541863, 0.125416, 0.154032, 0.212225, 0.327543, 0.538969, 0.895135", \
            "0.0845817, 0.192132, 0.229748, 0.277881, 0.367366, 0.550174, 0.895136", \
            "0.134748, 0.297973, 0.355076, 0.424629, 0.512579, 0.649185, 0.935816", \
            "0.221118, 0.463481, 0.552136, 0.65943, 0.790212, 0.951955, 1.17081" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00601607, 0.00789328, 0.0080613, 0.00817187, 0.00823941, 0.00828557, 0.00831337", \
            "0.00595006, 0.00692045, 0.00729646, 0.00762123, 0.00787061, 0.00804587, 0.00816324", \
            "0.00671012, 0.00670874, 0.00699974, 0.00733123, 0.00763684, 0.00787951, 0.00805259", \
            "0.00867193, 0.00713014, 0.00710371, 0.00722851, 0.00745318, 0.00769962, 0.00790884", \
            "0.0132381, 0.00924838, 0.00858748, 0.00812056, 0.00788383, 0.00785042, 0.00793015", \
            "0.0232228, 0.0153712, 0.0135832, 0.0119371, 0.0105542, 0.00954777, 0.00892528", \
            "0.0442289, 0.0306462, 0.0268854, 0.0230861, 0.0194158, 0.0161519, 0.0135106" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00570469, 0.00758312, 0.00771539, 0.00779983, 0.00785319, 0.00788574, 0.00790619", \
            "0.00530305, 0.00669605, 0.00706807, 0.00735752, 0.00756393, 0.00770197, 0.00779165", \
            "0.00598143, 0.00640219, 0.00676267, 0.00710351, 0.00738006, 0.00757891, 0.00771373", \
            "0.00787099, 0.00663396, 0.00674121, 0.00696374, 0.00722059, 0.00744761, 0.00762299", \
            "0.0123829, 0.00849577, 0.00796525, 0.00765748, 0.00755963, 0.00759391, 0.00768065", \
            "0.0223283, 0.014322, 0.0125988, 0.0110929, 0.0099081, 0.00909868, 0.00860594", \
            "0.0433112, 0.0293017, 0.0254533, 0.0216732, 0.0181538, 0.0151483, 0.0128049" \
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
      capacitance : 0.00456972;
      rise_capacitance : 0.00459538;
      fall_capacitance : 0.00454406;
      rise_capacitance_range (0.00376512, 0.00478016);
      fall_capacitance_range (0.00369772, 0.00477981);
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
            "0.0562527, 0.126251, 0.171859, 0.246982, 0.372577, 0.581787, 0.930404", \
            "0.0903767, 0.160058, 0.205777, 0.281014, 0.406699, 0.615968, 0.964623", \
            "0.117512, 0.18835, 0.234012, 0.309253, 0.434964, 0.644264, 0.992942", \
            "0.156127, 0.230546, 0.276187, 0.351224, 0.476806, 0.686049, 1.0347", \
            "0.208098, 0.290268, 0.335572, 0.410488, 0.536026, 0.744948, 1.0934", \
            "0.27605, 0.3731, 0.418531, 0.492901, 0.617895, 0.826689, 1.17494", \
            "0.363979, 0.485288, 0.534227, 0.609066, 0.733911, 0.942365, 1.29016" \
          );
        }
        rise_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0170462, 0.108558, 0.174205, 0.282944, 0.465071, 0.768644, 1.27461", \
            "0.0179307, 0.108579, 0.174211, 0.282948, 0.465074, 0.768645, 1.27462", \
            "0.022022, 0.108872, 0.174245, 0.282949, 0.465074, 0.768646, 1.27462", \
            "0.029286, 0.110753, 0.17518, 0.28336, 0.465119, 0.768645, 1.27462", \
            "0.0406612, 0.115232, 0.177632, 0.284862, 0.466125, 0.76912, 1.27462", \
            "0.0574734, 0.126956, 0.184196, 0.288065, 0.468159, 0.770609, 1.27565", \
            "0.0829683, 0.154282, 0.203444, 0.299225, 0.47426, 0.774486, 1.2782" \
          );
        }
        cell_fall (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0656903, 0.124723, 0.159535, 0.21641, 0.311259, 0.469113, 0.732066", \
            "0.0985258, 0.157488, 0.192379, 0.249318, 0.344216, 0.502103, 0.765076", \
            "0.126325, 0.186869, 0.221766, 0.278715, 0.373628, 0.531529, 0.794513", \
            "0.165125, 0.23049, 0.265797, 0.322772, 0.417486, 0.575271, 0.838189", \
            "0.215905, 0.289639, 0.325352, 0.382452, 0.477435, 0.63515, 0.897706", \
            "0.280001, 0.367817, 0.405157, 0.462518, 0.557052, 0.714596, 0.977434", \
            "0.358998, 0.46836, 0.510735, 0.570851, 0.666188, 0.823708, 1.08599" \
          );
        }
        fall_transition (delay_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0180285, 0.0815523, 0.12697, 0.203049, 0.331088, 0.544731, 0.900867", \
            "0.0184457, 0.0816163, 0.126993, 0.203056, 0.331092, 0.544733, 0.900869", \
            "0.0222697, 0.0822727, 0.127215, 0.203103, 0.331095, 0.544733, 0.900868", \
            "0.0295012, 0.0862158, 0.129676, 0.204292, 0.33144, 0.54474, 0.900868", \
            "0.0409712, 0.093437, 0.134669, 0.207689, 0.333697, 0.546076, 0.901276", \
            "0.0579663, 0.108192, 0.145165, 0.213946, 0.337378, 0.548952, 0.903469", \
            "0.0836387, 0.136951, 0.169146, 0.230995, 0.347923, 0.554988, 0.907576" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0111537, 0.01217, 0.0122606, 0.0123133, 0.012343, 0.012359, 0.0123687", \
            "0.0107618, 0.0115964, 0.0117558, 0.0118746, 0.0119547, 0.0120041, 0.0120341", \
            "0.0107911, 0.0114762, 0.0116525, 0.0118011, 0.0119119, 0.0119873, 0.0120352", \
            "0.0111529, 0.0116057, 0.0117795, 0.0119452, 0.0120855, 0.0121909, 0.0122629", \
            "0.0122499, 0.0123393, 0.012484, 0.0126438, 0.0127986, 0.0129296, 0.013029", \
            "0.0149157, 0.014403, 0.0144845, 0.0146061, 0.0147482, 0.0148896, 0.0150107", \
            "0.0208639, 0.0192932, 0.019262, 0.0192992, 0.0193892, 0.0195081, 0.019631" \
          );
        }
        fall_power (energy_7x7_x2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0108585, 0.0119166, 0.0120079, 0.0120644, 0.0120986, 0.0121206, 0.0121338", \
            "0.0105273, 0.0114653, 0.0116147, 0.0117193, 0.0117888, 0.0118324, 0.01186", \
            "0.0105901, 0.0113852, 0.0115621, 0.0116988, 0.0117953, 0.0118588, 0.0118997", \
            "0.0110021, 0.0115461, 0.0117362, 0.0119002, 0.0120276, 0.0121166, 0.0121755", \
            "0.0121816, 0.0122949, 0.0124683, 0.012642, 0.0127933, 0.012909, 0.0129904", \
            "0.0149529, 0.0143522, 0.014469, 0.0146191, 0.0147741, 0.0149096, 0.0150141", \
            "0.0209779, 0.0192119, 0.0192149, 0.0192915, 0.0194117, 0.0195427, 0.0196605" \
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
      capacitance : 0.00829159;
      rise_capacitance : 0.00834067;
      fall_capacitance : 0.00824251;
      rise_capacitance_range (0.00668323, 0.0086895);
      fall_capacitance_range (0.00654261, 0.00868875);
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
            "0.0537362, 0.123395, 0.168986, 0.244095, 0.36968, 0.578884, 0.927497", \
            "0.0875748, 0.156908, 0.202617, 0.277846, 0.403524, 0.61279, 0.961441", \
            "0.113687, 0.184134, 0.229773, 0.304997, 0.430696, 0.639988, 0.98866", \
            "0.150765, 0.224449, 0.270058, 0.345088, 0.470643, 0.679867, 1.02851", \
            "0.20059, 0.28148, 0.326702, 0.401576, 0.527078, 0.735985, 1.08441", \
            "0.265761, 0.360831, 0.406009, 0.4803, 0.605245, 0.813995, 1.16222", \
            "0.350239, 0.468819, 0.517135, 0.591736, 0.71657, 0.925014, 1.27276" \
          );
        }
        rise_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.016577, 0.108471, 0.174148, 0.282893, 0.465022, 0.768595, 1.27457", \
            "0.0177461, 0.108493, 0.174155, 0.282895, 0.465024, 0.768597, 1.27457", \
            "0.0218504, 0.10882, 0.174194, 0.282898, 0.465024, 0.768597, 1.27457", \
            "0.0291443, 0.11066, 0.175167, 0.283358, 0.465102, 0.768597, 1.27457", \
            "0.0406372, 0.114921, 0.177526, 0.284886, 0.466139, 0.769109, 1.27458", \
            "0.0577151, 0.126302, 0.183864, 0.288039, 0.468228, 0.770644, 1.27565", \
            "0.0837658, 0.153307, 0.202731, 0.299072, 0.474531, 0.774749, 1.2783" \
          );
        }
        cell_fall (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0625408, 0.120664, 0.1554, 0.212242, 0.307074, 0.464918, 0.727865", \
            "0.0952507, 0.153331, 0.188151, 0.245062, 0.339944, 0.497822, 0.76079", \
            "0.122025, 0.181818, 0.216625, 0.273531, 0.36842, 0.526307, 0.789283", \
            "0.159177, 0.223415, 0.258593, 0.315561, 0.410223, 0.567973, 0.83087", \
            "0.207723, 0.279797, 0.315234, 0.372204, 0.467126, 0.624842, 0.887351", \
            "0.269018, 0.354564, 0.391388, 0.448455, 0.542879, 0.70036, 0.963149", \
            "0.344586, 0.451027, 0.492592, 0.552121, 0.647275, 0.804791, 1.06704" \
          );
        }
        fall_transition (delay_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0174667, 0.0811804, 0.126757, 0.20295, 0.331034, 0.544685, 0.900823", \
            "0.0180502, 0.0812484, 0.126781, 0.202956, 0.331039, 0.544687, 0.900825", \
            "0.0220896, 0.0820231, 0.127024, 0.202999, 0.331042, 0.544687, 0.900825", \
            "0.0294165, 0.0858518, 0.12952, 0.204264, 0.33146, 0.544694, 0.900825", \
            "0.0410012, 0.0928, 0.134244, 0.207524, 0.333731, 0.546122, 0.901294", \
            "0.0582678, 0.107234, 0.14438, 0.213544, 0.337317, 0.549015, 0.903529", \
            "0.0844599, 0.135856, 0.168032, 0.230338, 0.347899, 0.555298, 0.907818" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0211642, 0.0232004, 0.0233668, 0.0234594, 0.0235098, 0.0235373, 0.0235553", \
            "0.0203535, 0.0220381, 0.0223524, 0.0225849, 0.0227398, 0.0228355, 0.0228918", \
            "0.0204288, 0.0218216, 0.022172, 0.0224639, 0.022682, 0.0228284, 0.0229228", \
            "0.0211799, 0.0221145, 0.0224627, 0.0227915, 0.0230685, 0.0232741, 0.0234159", \
            "0.0234172, 0.0236285, 0.0239225, 0.0242439, 0.0245515, 0.0248105, 0.0250034", \
            "0.0288285, 0.0278224, 0.0279956, 0.0282463, 0.0285339, 0.0288164, 0.0290569", \
            "0.0408577, 0.0376868, 0.0376416, 0.0377314, 0.0379215, 0.0381643, 0.0384156" \
          );
        }
        fall_power (energy_7x7_x4) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0207118, 0.0228246, 0.022992, 0.0230949, 0.0231557, 0.0231948, 0.0232198", \
            "0.0200317, 0.021922, 0.0222137, 0.0224175, 0.0225526, 0.0226371, 0.0226895", \
            "0.0201742, 0.0217874, 0.0221367, 0.0224043, 0.0225918, 0.0227158, 0.0227916", \
            "0.021019, 0.02214, 0.0225179, 0.0228414, 0.0230906, 0.0232646, 0.0233778", \
            "0.023417, 0.0236777, 0.0240281, 0.0243751, 0.0246735, 0.0249015, 0.0250583", \
            "0.0290327, 0.0278502, 0.0280951, 0.0284017, 0.0287122, 0.028981, 0.0291861", \
            "0.0412048, 0.0376457, 0.037671, 0.037839, 0.0380889, 0.0383546, 0.0385921" \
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
    cell_leakage_power : 176.886;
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
