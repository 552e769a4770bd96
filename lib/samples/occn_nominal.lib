/* occn_nominal: written by occornernoise from its own ngspice runs of the IHP SG13G2 kit netlists.
   Corner nominal: process section mos_tt, 1.2 V (1 x nominal), 25 C.
   Regenerate with: occornernoise --corner nominal. Run: commit fb6e992, 2026-12-21 03:46 UTC. Simulator: ngspice-45 : Circuit level simulation program. */
library (occn_nominal) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : nominal;
  input_voltage (sg13g2_dfrbp_1_CLK) {
    vil : 0.529465;
    vih : 0.67768;
    vimin : 0;
    vimax : 1.2;
  }
  input_voltage (sg13g2_dfrbp_1_D) {
    vil : 0.514696;
    vih : 0.658536;
    vimin : 0;
    vimax : 1.2;
  }
  input_voltage (sg13g2_dfrbp_1_RESET_B) {
    vil : 0.524754;
    vih : 0.695347;
    vimin : 0;
    vimax : 1.2;
  }
  lu_table_template (occn_delay_7x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181141, 0.191061, 0.199494, 0.215445, 0.246984, 0.289957, 0.36106, 0.480001, 0.678153, 1.008371", \
            "0.214452, 0.224413, 0.232913, 0.24902, 0.280463, 0.32348, 0.394549, 0.513471, 0.711619, 1.041863", \
            "0.2412, 0.251168, 0.259682, 0.275874, 0.307664, 0.351456, 0.422602, 0.541516, 0.739642, 1.069878", \
            "0.281215, 0.291175, 0.29968, 0.315765, 0.347118, 0.3905, 0.461563, 0.58051, 0.778653, 1.108888", \
            "0.338411, 0.348386, 0.356905, 0.373066, 0.404669, 0.448456, 0.519513, 0.638468, 0.836643, 1.166883", \
            "0.418765, 0.428765, 0.437273, 0.453409, 0.485054, 0.52877, 0.59982, 0.718764, 0.916945, 1.247215", \
            "0.529716, 0.539865, 0.548391, 0.564463, 0.59607, 0.639484, 0.710713, 0.829661, 1.027844, 1.358078" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018641, 0.027519, 0.037301, 0.0586, 0.102754, 0.164649, 0.267631, 0.439946, 0.727554, 1.206846", \
            "0.018664, 0.027466, 0.037336, 0.05866, 0.102815, 0.164972, 0.267494, 0.439945, 0.727504, 1.206804", \
            "0.018673, 0.027587, 0.037301, 0.058684, 0.102765, 0.164949, 0.267371, 0.439886, 0.727448, 1.206838", \
            "0.018642, 0.027578, 0.03735, 0.058712, 0.102595, 0.164577, 0.267644, 0.439963, 0.727544, 1.206838", \
            "0.018721, 0.027629, 0.037515, 0.058716, 0.10279, 0.164657, 0.267608, 0.439947, 0.727565, 1.207046", \
            "0.018907, 0.027603, 0.037598, 0.05875, 0.10253, 0.164953, 0.267551, 0.439963, 0.727561, 1.207024", \
            "0.019683, 0.028306, 0.037832, 0.058858, 0.102786, 0.164927, 0.267525, 0.439854, 0.727526, 1.20687" \
          );
        }
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160261, 0.169103, 0.17648, 0.189855, 0.215511, 0.250166, 0.306747, 0.401461, 0.559187, 0.822079", \
            "0.193777, 0.202664, 0.210108, 0.223657, 0.249291, 0.283802, 0.340422, 0.435082, 0.592789, 0.855697", \
            "0.220218, 0.229122, 0.236582, 0.250226, 0.276167, 0.311746, 0.368396, 0.463076, 0.620778, 0.88368", \
            "0.258674, 0.267568, 0.27501, 0.288602, 0.314489, 0.349837, 0.406419, 0.50112, 0.658845, 0.92174", \
            "0.311586, 0.320476, 0.327923, 0.341498, 0.367292, 0.402572, 0.459156, 0.553845, 0.711574, 0.974472", \
            "0.381084, 0.389967, 0.397401, 0.410952, 0.436679, 0.471868, 0.528498, 0.623165, 0.780887, 1.043773", \
            "0.470616, 0.479492, 0.48692, 0.500452, 0.526181, 0.561084, 0.617758, 0.712475, 0.870227, 1.133112" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015078, 0.022526, 0.03017, 0.045846, 0.078388, 0.12435, 0.200476, 0.328339, 0.541847, 0.897795", \
            "0.015055, 0.022539, 0.030153, 0.045979, 0.078204, 0.124019, 0.200236, 0.328325, 0.541783, 0.897787", \
            "0.015083, 0.022501, 0.030176, 0.046028, 0.078356, 0.124286, 0.200326, 0.328395, 0.541783, 0.897783", \
            "0.015065, 0.022563, 0.03027, 0.04599, 0.078497, 0.124414, 0.200473, 0.328325, 0.541909, 0.897994", \
            "0.015076, 0.022622, 0.030171, 0.045981, 0.078524, 0.124294, 0.200365, 0.328389, 0.541806, 0.897767", \
            "0.015025, 0.022615, 0.030122, 0.045979, 0.078479, 0.124131, 0.200195, 0.328352, 0.54184, 0.897955", \
            "0.015051, 0.022536, 0.030214, 0.045994, 0.078502, 0.12438, 0.200451, 0.328398, 0.541936, 0.897792" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK";
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228885, 0.237664, 0.244996, 0.258323, 0.283586, 0.317856, 0.374555, 0.469318, 0.627139, 0.890161", \
            "0.262664, 0.271494, 0.278899, 0.292425, 0.318008, 0.352953, 0.409648, 0.504485, 0.662316, 0.925325", \
            "0.29626, 0.305087, 0.312505, 0.326029, 0.351746, 0.386854, 0.443543, 0.538297, 0.696123, 0.959142", \
            "0.35707, 0.365903, 0.373325, 0.386864, 0.412548, 0.4476, 0.504276, 0.599123, 0.756968, 1.019996", \
            "0.448461, 0.457298, 0.464713, 0.478265, 0.503954, 0.538912, 0.595745, 0.690571, 0.848492, 1.111581", \
            "0.574163, 0.583006, 0.590431, 0.603922, 0.629592, 0.664638, 0.721356, 0.8162, 0.974193, 1.237353", \
            "0.741633, 0.750495, 0.757916, 0.77143, 0.796995, 0.831936, 0.888675, 0.983517, 1.141511, 1.404716" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014843, 0.022445, 0.030025, 0.045884, 0.07822, 0.123876, 0.200228, 0.328292, 0.541792, 0.89779", \
            "0.014868, 0.022446, 0.030007, 0.045786, 0.078067, 0.124296, 0.200427, 0.328365, 0.541855, 0.897791", \
            "0.014798, 0.022444, 0.029987, 0.045745, 0.078267, 0.123913, 0.200249, 0.328276, 0.541806, 0.897815", \
            "0.014895, 0.022361, 0.030024, 0.045904, 0.078285, 0.124289, 0.200431, 0.328354, 0.541857, 0.897789", \
            "0.014955, 0.022477, 0.030052, 0.04592, 0.078169, 0.124008, 0.200169, 0.328367, 0.54185, 0.898009", \
            "0.015011, 0.022507, 0.030246, 0.045762, 0.078443, 0.124204, 0.200402, 0.328261, 0.541944, 0.898031", \
            "0.015225, 0.022738, 0.030277, 0.045954, 0.078451, 0.123996, 0.200281, 0.32827, 0.541877, 0.898015" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK";
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239268, 0.248616, 0.256203, 0.269746, 0.295348, 0.329604, 0.386252, 0.480924, 0.63868, 0.901575", \
            "0.272405, 0.281818, 0.289488, 0.303221, 0.328964, 0.363807, 0.420496, 0.515162, 0.672859, 0.935761", \
            "0.301103, 0.310508, 0.318184, 0.331954, 0.357754, 0.392888, 0.449618, 0.544312, 0.702032, 0.96491", \
            "0.34389, 0.353291, 0.360959, 0.374704, 0.400528, 0.435713, 0.492391, 0.58705, 0.744788, 1.007689", \
            "0.404484, 0.413883, 0.42155, 0.435297, 0.461075, 0.495991, 0.55274, 0.647437, 0.805173, 1.068052", \
            "0.488629, 0.49804, 0.505703, 0.519448, 0.545192, 0.580142, 0.636813, 0.731549, 0.889296, 1.152179", \
            "0.605441, 0.61487, 0.622539, 0.636251, 0.662025, 0.696933, 0.753655, 0.848344, 1.006081, 1.26897" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017519, 0.024601, 0.031791, 0.047072, 0.078992, 0.124916, 0.200774, 0.328414, 0.54184, 0.897795", \
            "0.017527, 0.024584, 0.031777, 0.047095, 0.079167, 0.12458, 0.200523, 0.328446, 0.541767, 0.89779", \
            "0.017508, 0.024555, 0.03191, 0.04727, 0.079169, 0.124852, 0.200673, 0.328526, 0.541912, 0.897966", \
            "0.017534, 0.024623, 0.031872, 0.04708, 0.079103, 0.124603, 0.200617, 0.328382, 0.541934, 0.898045", \
            "0.017523, 0.024656, 0.031898, 0.047268, 0.079299, 0.12439, 0.200569, 0.328417, 0.541924, 0.898023", \
            "0.017581, 0.024644, 0.032032, 0.047311, 0.079299, 0.124942, 0.200778, 0.328495, 0.541913, 0.897981", \
            "0.01766, 0.024689, 0.032029, 0.047187, 0.079436, 0.124815, 0.20062, 0.328513, 0.541901, 0.897818" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122657, 0.1373, 0.149231, 0.16938, 0.204681, 0.248879, 0.320354, 0.439482, 0.637725, 0.968079", \
            "0.156181, 0.170868, 0.182866, 0.203159, 0.238406, 0.282554, 0.353958, 0.47308, 0.671319, 1.001715", \
            "0.182621, 0.197322, 0.209338, 0.229698, 0.265344, 0.310548, 0.382018, 0.501133, 0.699367, 1.029754", \
            "0.221061, 0.235766, 0.247777, 0.268113, 0.303529, 0.348561, 0.420019, 0.539154, 0.737431, 1.067789", \
            "0.273961, 0.28866, 0.300669, 0.320967, 0.356381, 0.401237, 0.472653, 0.591807, 0.790055, 1.120436", \
            "0.343525, 0.358151, 0.370125, 0.390403, 0.425755, 0.470578, 0.541998, 0.661124, 0.859402, 1.189794", \
            "0.433163, 0.447708, 0.459602, 0.479749, 0.514947, 0.559563, 0.631099, 0.750211, 0.948528, 1.278877" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024743, 0.037468, 0.048746, 0.069928, 0.111129, 0.169776, 0.270017, 0.441513, 0.728973, 1.208306", \
            "0.024726, 0.037462, 0.048738, 0.070011, 0.111136, 0.169983, 0.269938, 0.441497, 0.728907, 1.208271", \
            "0.024735, 0.037446, 0.048697, 0.070037, 0.11112, 0.169915, 0.269838, 0.441429, 0.728878, 1.208318", \
            "0.024739, 0.03748, 0.048734, 0.070019, 0.11072, 0.169608, 0.270057, 0.441525, 0.729008, 1.208475", \
            "0.024731, 0.03751, 0.04877, 0.070065, 0.111022, 0.169706, 0.269842, 0.441375, 0.728917, 1.208416", \
            "0.024599, 0.037388, 0.048713, 0.070034, 0.111128, 0.170042, 0.269942, 0.441485, 0.728967, 1.208421", \
            "0.024697, 0.037302, 0.048419, 0.069812, 0.110675, 0.169885, 0.269979, 0.441417, 0.728992, 1.208335" \
          );
        }
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.136512, 0.154468, 0.168498, 0.190839, 0.225676, 0.264703, 0.32401, 0.419685, 0.577703, 0.840717", \
            "0.16979, 0.187798, 0.201889, 0.224372, 0.259203, 0.298383, 0.357719, 0.453352, 0.611375, 0.874405", \
            "0.196561, 0.214538, 0.228639, 0.251185, 0.286336, 0.32642, 0.385775, 0.481432, 0.639441, 0.902479", \
            "0.236557, 0.254505, 0.268595, 0.291116, 0.326269, 0.366275, 0.42561, 0.521304, 0.679337, 0.942372", \
            "0.293739, 0.311634, 0.325675, 0.348187, 0.383322, 0.423296, 0.482703, 0.578408, 0.736492, 0.999526", \
            "0.373377, 0.391572, 0.405722, 0.42834, 0.463585, 0.50356, 0.563019, 0.658739, 0.816837, 1.079901", \
            "0.481089, 0.500895, 0.515849, 0.539242, 0.57504, 0.615157, 0.674782, 0.770619, 0.92875, 1.191826" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031451, 0.044563, 0.055043, 0.072501, 0.101759, 0.142351, 0.211478, 0.334626, 0.545992, 0.901248", \
            "0.031506, 0.044604, 0.055095, 0.072551, 0.101797, 0.141778, 0.211393, 0.334671, 0.545921, 0.901232", \
            "0.031498, 0.044641, 0.055129, 0.072465, 0.101818, 0.141933, 0.21149, 0.334731, 0.545912, 0.901198", \
            "0.031632, 0.044741, 0.055325, 0.072698, 0.101798, 0.142266, 0.211462, 0.334593, 0.545979, 0.901256", \
            "0.032009, 0.045077, 0.055545, 0.072917, 0.101974, 0.14201, 0.211688, 0.334729, 0.546044, 0.901494", \
            "0.033896, 0.046587, 0.056755, 0.073812, 0.10263, 0.142445, 0.211649, 0.334724, 0.546051, 0.9015", \
            "0.039646, 0.051786, 0.061332, 0.077245, 0.104763, 0.143982, 0.212515, 0.335158, 0.546174, 0.901316" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK";
        cell_rise (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.191792, 0.20609, 0.21761, 0.237043, 0.271264, 0.314875, 0.386296, 0.505529, 0.703891, 1.034378", \
            "0.225567, 0.239919, 0.251516, 0.271141, 0.305636, 0.349997, 0.42162, 0.540828, 0.739154, 1.069598", \
            "0.259158, 0.27351, 0.285114, 0.30477, 0.339323, 0.383829, 0.455237, 0.574488, 0.772858, 1.103334", \
            "0.319945, 0.334302, 0.345904, 0.365544, 0.400093, 0.444565, 0.516217, 0.635462, 0.833825, 1.164298", \
            "0.411065, 0.425552, 0.437199, 0.456864, 0.491428, 0.535799, 0.607436, 0.726746, 0.925249, 1.255823", \
            "0.536191, 0.550963, 0.562738, 0.582504, 0.617051, 0.661417, 0.732978, 0.852312, 1.050827, 1.381483", \
            "0.702695, 0.717975, 0.729966, 0.749891, 0.784486, 0.828797, 0.900235, 1.019619, 1.218238, 1.548946" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024816, 0.036822, 0.047505, 0.068236, 0.109551, 0.168848, 0.269621, 0.441455, 0.728926, 1.208254", \
            "0.024866, 0.036828, 0.047555, 0.068241, 0.109468, 0.168875, 0.269615, 0.441385, 0.728935, 1.208317", \
            "0.024808, 0.036848, 0.047583, 0.068274, 0.10915, 0.16883, 0.269627, 0.441454, 0.728933, 1.208311", \
            "0.024994, 0.036949, 0.047664, 0.068289, 0.109141, 0.168865, 0.269624, 0.441391, 0.728932, 1.208298", \
            "0.025623, 0.037506, 0.048083, 0.068632, 0.109576, 0.168969, 0.269554, 0.441432, 0.728951, 1.208466", \
            "0.026846, 0.038584, 0.04894, 0.069255, 0.110035, 0.168944, 0.269651, 0.441271, 0.728917, 1.208449", \
            "0.02886, 0.04023, 0.050384, 0.070326, 0.110669, 0.169337, 0.269734, 0.441412, 0.728891, 1.208294" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK";
        cell_rise (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192261, 0.211341, 0.226101, 0.249714, 0.28839, 0.334243, 0.406578, 0.525973, 0.724437, 1.054954", \
            "0.225404, 0.244538, 0.259384, 0.283194, 0.321947, 0.368304, 0.440774, 0.560219, 0.758613, 1.089075", \
            "0.254099, 0.273229, 0.288066, 0.311893, 0.35078, 0.397523, 0.469959, 0.589421, 0.787879, 1.11833", \
            "0.296861, 0.316007, 0.330845, 0.354647, 0.393492, 0.440158, 0.51261, 0.63207, 0.83054, 1.161004", \
            "0.357387, 0.376561, 0.391406, 0.415196, 0.454, 0.500622, 0.573029, 0.692502, 0.890986, 1.221431", \
            "0.441348, 0.460598, 0.475477, 0.499294, 0.538092, 0.584706, 0.657045, 0.776529, 0.974998, 1.305463", \
            "0.55776, 0.577212, 0.592153, 0.616017, 0.654795, 0.701291, 0.773775, 0.893257, 1.091754, 1.422201" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035544, 0.049679, 0.061214, 0.08202, 0.12078, 0.177541, 0.274931, 0.444773, 0.731551, 1.210804", \
            "0.035542, 0.049694, 0.061213, 0.082025, 0.120976, 0.177456, 0.275079, 0.444773, 0.731585, 1.21085", \
            "0.035554, 0.049723, 0.061203, 0.081885, 0.120948, 0.177162, 0.275121, 0.444841, 0.731685, 1.210956", \
            "0.035619, 0.049778, 0.06127, 0.082061, 0.120925, 0.177593, 0.275003, 0.444725, 0.731658, 1.211064", \
            "0.035796, 0.049897, 0.061396, 0.08213, 0.12112, 0.177497, 0.274953, 0.444718, 0.731669, 1.211049", \
            "0.036227, 0.0503, 0.061756, 0.082268, 0.121295, 0.17758, 0.274959, 0.444746, 0.731576, 1.210956", \
            "0.037232, 0.051111, 0.062369, 0.082888, 0.121688, 0.177467, 0.275192, 0.44477, 0.73159, 1.210708" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : sg13g2_dfrbp_1_CLK;
      capacitance : 0.003745;
      rise_capacitance : 0.00374;
      fall_capacitance : 0.003749;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : sg13g2_dfrbp_1_D;
      capacitance : 0.001648;
      rise_capacitance : 0.001643;
      fall_capacitance : 0.001654;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : sg13g2_dfrbp_1_RESET_B;
      capacitance : 0.004256;
      rise_capacitance : 0.004418;
      fall_capacitance : 0.004093;
      max_transition : 2.5074;
    }
  }
}
