/* occn_nominal: written by occornernoise from its own ngspice runs of the IHP SG13G2 kit netlists.
   Corner nominal: process section mos_tt, 1.2 V (1 x nominal), 25 C.
   Regenerate with: occornernoise --corner nominal. Simulator: ngspice-45 : Circuit level simulation program. */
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
            "0.181132, 0.191051, 0.199495, 0.215342, 0.246728, 0.289957, 0.36106, 0.480001, 0.678153, 1.008371", \
            "0.214453, 0.224453, 0.232961, 0.249068, 0.280549, 0.32348, 0.394549, 0.513471, 0.711619, 1.041863", \
            "0.241212, 0.251216, 0.259796, 0.276108, 0.308332, 0.351456, 0.422602, 0.541516, 0.739642, 1.069878", \
            "0.281215, 0.291214, 0.299713, 0.315835, 0.347305, 0.3905, 0.461563, 0.58051, 0.778653, 1.108888", \
            "0.338428, 0.348447, 0.357011, 0.373266, 0.405071, 0.448456, 0.519513, 0.638468, 0.836643, 1.166883", \
            "0.41877, 0.428818, 0.437376, 0.453507, 0.485502, 0.52877, 0.59982, 0.718764, 0.916945, 1.247215", \
            "0.52972, 0.539908, 0.548456, 0.564634, 0.596417, 0.639484, 0.710713, 0.829661, 1.027844, 1.358078" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018703, 0.027608, 0.037635, 0.058757, 0.103162, 0.164649, 0.267631, 0.439946, 0.727554, 1.206846", \
            "0.018786, 0.02763, 0.037531, 0.058867, 0.102962, 0.164972, 0.267494, 0.439945, 0.727504, 1.206804", \
            "0.018771, 0.027752, 0.037693, 0.058886, 0.102971, 0.164949, 0.267371, 0.439886, 0.727448, 1.206838", \
            "0.018828, 0.027688, 0.037498, 0.058901, 0.103036, 0.164577, 0.267644, 0.439963, 0.727544, 1.206838", \
            "0.018761, 0.027659, 0.037691, 0.058903, 0.102797, 0.164657, 0.267608, 0.439947, 0.727565, 1.207046", \
            "0.018977, 0.027839, 0.037698, 0.058748, 0.102711, 0.164953, 0.267551, 0.439963, 0.727561, 1.207024", \
            "0.019822, 0.028389, 0.038193, 0.059216, 0.102994, 0.164927, 0.267525, 0.439854, 0.727526, 1.20687" \
          );
        }
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160262, 0.169106, 0.176504, 0.189935, 0.215596, 0.250166, 0.306747, 0.401461, 0.559187, 0.822079", \
            "0.193796, 0.202724, 0.210207, 0.223828, 0.249408, 0.283802, 0.340422, 0.435082, 0.592789, 0.855697", \
            "0.220255, 0.229192, 0.236738, 0.250564, 0.277054, 0.311746, 0.368396, 0.463076, 0.620778, 0.88368", \
            "0.258695, 0.267628, 0.275121, 0.288812, 0.315052, 0.349837, 0.406419, 0.50112, 0.658845, 0.92174", \
            "0.311613, 0.32053, 0.32804, 0.341737, 0.367825, 0.402572, 0.459156, 0.553845, 0.711574, 0.974472", \
            "0.381094, 0.390014, 0.397502, 0.411123, 0.437172, 0.471868, 0.528498, 0.623165, 0.780887, 1.043773", \
            "0.470631, 0.479538, 0.487011, 0.500671, 0.526581, 0.561084, 0.617758, 0.712475, 0.870227, 1.133112" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015157, 0.022724, 0.030472, 0.046119, 0.078712, 0.12435, 0.200476, 0.328339, 0.541847, 0.897795", \
            "0.015141, 0.02272, 0.030313, 0.04602, 0.078516, 0.124019, 0.200236, 0.328325, 0.541783, 0.897787", \
            "0.01518, 0.022695, 0.030464, 0.046312, 0.078466, 0.124286, 0.200326, 0.328395, 0.541783, 0.897783", \
            "0.015143, 0.022675, 0.030324, 0.046122, 0.078362, 0.124414, 0.200473, 0.328325, 0.541909, 0.897994", \
            "0.015178, 0.022647, 0.030467, 0.046191, 0.078695, 0.124294, 0.200365, 0.328389, 0.541806, 0.897767", \
            "0.015135, 0.022691, 0.030355, 0.046168, 0.078756, 0.124131, 0.200195, 0.328352, 0.54184, 0.897955", \
            "0.015107, 0.022721, 0.030359, 0.046292, 0.078417, 0.12438, 0.200451, 0.328398, 0.541936, 0.897792" \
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
            "0.228865, 0.237639, 0.244928, 0.258163, 0.283454, 0.317856, 0.374555, 0.469318, 0.627139, 0.890161", \
            "0.262683, 0.27154, 0.278986, 0.292572, 0.318411, 0.352953, 0.409648, 0.504485, 0.662316, 0.925325", \
            "0.296272, 0.305141, 0.312603, 0.326236, 0.352106, 0.386854, 0.443543, 0.538297, 0.696123, 0.959142", \
            "0.357091, 0.365957, 0.37342, 0.386998, 0.412907, 0.4476, 0.504276, 0.599123, 0.756968, 1.019996", \
            "0.448481, 0.457352, 0.464795, 0.478443, 0.504392, 0.538912, 0.595745, 0.690571, 0.848492, 1.111581", \
            "0.574181, 0.583049, 0.590485, 0.604073, 0.629913, 0.664638, 0.721356, 0.8162, 0.974193, 1.237353", \
            "0.741636, 0.750524, 0.757989, 0.771569, 0.797248, 0.831936, 0.888675, 0.983517, 1.141511, 1.404716" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01495, 0.022561, 0.03019, 0.045973, 0.078678, 0.123876, 0.200228, 0.328292, 0.541792, 0.89779", \
            "0.014965, 0.022569, 0.030268, 0.046117, 0.078507, 0.124296, 0.200427, 0.328365, 0.541855, 0.897791", \
            "0.01492, 0.022586, 0.030297, 0.046167, 0.078531, 0.123913, 0.200249, 0.328276, 0.541806, 0.897815", \
            "0.014945, 0.022535, 0.030314, 0.045983, 0.078641, 0.124289, 0.200431, 0.328354, 0.541857, 0.897789", \
            "0.015021, 0.022584, 0.03018, 0.046194, 0.078053, 0.124008, 0.200169, 0.328367, 0.54185, 0.898009", \
            "0.015174, 0.022706, 0.030337, 0.046073, 0.078452, 0.124204, 0.200402, 0.328261, 0.541944, 0.898031", \
            "0.015329, 0.022858, 0.030582, 0.046346, 0.078622, 0.123996, 0.200281, 0.32827, 0.541877, 0.898015" \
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
            "0.239232, 0.248578, 0.256144, 0.269629, 0.295021, 0.329604, 0.386252, 0.480924, 0.63868, 0.901575", \
            "0.272423, 0.281855, 0.289565, 0.303367, 0.329063, 0.363807, 0.420496, 0.515162, 0.672859, 0.935761", \
            "0.301102, 0.310543, 0.318256, 0.332109, 0.358243, 0.392888, 0.449618, 0.544312, 0.702032, 0.96491", \
            "0.343893, 0.353317, 0.361023, 0.374857, 0.400979, 0.435713, 0.492391, 0.58705, 0.744788, 1.007689", \
            "0.404497, 0.413909, 0.421609, 0.435461, 0.461339, 0.495991, 0.55274, 0.647437, 0.805173, 1.068052", \
            "0.488628, 0.498053, 0.505759, 0.519559, 0.545432, 0.580142, 0.636813, 0.731549, 0.889296, 1.152179", \
            "0.605459, 0.614882, 0.622596, 0.636365, 0.662277, 0.696933, 0.753655, 0.848344, 1.006081, 1.26897" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017556, 0.024751, 0.032094, 0.047508, 0.079591, 0.124916, 0.200774, 0.328414, 0.54184, 0.897795", \
            "0.017625, 0.024814, 0.03219, 0.047514, 0.079675, 0.12458, 0.200523, 0.328446, 0.541767, 0.89779", \
            "0.017594, 0.024741, 0.032206, 0.047488, 0.079707, 0.124852, 0.200673, 0.328526, 0.541912, 0.897966", \
            "0.017603, 0.024662, 0.032047, 0.047455, 0.079654, 0.124603, 0.200617, 0.328382, 0.541934, 0.898045", \
            "0.017648, 0.02478, 0.032038, 0.047584, 0.079585, 0.12439, 0.200569, 0.328417, 0.541924, 0.898023", \
            "0.017654, 0.024713, 0.032256, 0.047517, 0.079617, 0.124942, 0.200778, 0.328495, 0.541913, 0.897981", \
            "0.017775, 0.024795, 0.032205, 0.047616, 0.079741, 0.124815, 0.20062, 0.328513, 0.541901, 0.897818" \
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
            "0.122647, 0.137276, 0.149188, 0.169338, 0.204488, 0.248879, 0.320354, 0.439482, 0.637725, 0.968079", \
            "0.1562, 0.170901, 0.182918, 0.203237, 0.238372, 0.282554, 0.353958, 0.47308, 0.671319, 1.001715", \
            "0.182643, 0.197377, 0.209433, 0.229983, 0.266025, 0.310548, 0.382018, 0.501133, 0.699367, 1.029754", \
            "0.221083, 0.235806, 0.247845, 0.268281, 0.303954, 0.348561, 0.420019, 0.539154, 0.737431, 1.067789", \
            "0.273978, 0.288693, 0.300721, 0.321133, 0.356791, 0.401237, 0.472653, 0.591807, 0.790055, 1.120436", \
            "0.343538, 0.358178, 0.370169, 0.390523, 0.4261, 0.470578, 0.541998, 0.661124, 0.859402, 1.189794", \
            "0.433175, 0.447735, 0.459645, 0.479884, 0.515207, 0.559563, 0.631099, 0.750211, 0.948528, 1.278877" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024803, 0.037629, 0.048702, 0.070225, 0.111146, 0.169776, 0.270017, 0.441513, 0.728973, 1.208306", \
            "0.024774, 0.03761, 0.048924, 0.070277, 0.11163, 0.169983, 0.269938, 0.441497, 0.728907, 1.208271", \
            "0.024775, 0.037508, 0.048776, 0.070212, 0.11157, 0.169915, 0.269838, 0.441429, 0.728878, 1.208318", \
            "0.024788, 0.037559, 0.048696, 0.070291, 0.111585, 0.169608, 0.270057, 0.441525, 0.729008, 1.208475", \
            "0.02479, 0.037607, 0.048829, 0.070204, 0.111718, 0.169706, 0.269842, 0.441375, 0.728917, 1.208416", \
            "0.02465, 0.037549, 0.048883, 0.070261, 0.111609, 0.170042, 0.269942, 0.441485, 0.728967, 1.208421", \
            "0.024715, 0.037346, 0.048623, 0.07001, 0.111468, 0.169885, 0.269979, 0.441417, 0.728992, 1.208335" \
          );
        }
        cell_fall (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13649, 0.15441, 0.168414, 0.190655, 0.225332, 0.264703, 0.32401, 0.419685, 0.577703, 0.840717", \
            "0.169791, 0.187795, 0.201874, 0.224323, 0.258913, 0.298383, 0.357719, 0.453352, 0.611375, 0.874405", \
            "0.196574, 0.214562, 0.228663, 0.251265, 0.286687, 0.32642, 0.385775, 0.481432, 0.639441, 0.902479", \
            "0.236562, 0.254517, 0.268595, 0.291192, 0.326482, 0.366275, 0.42561, 0.521304, 0.679337, 0.942372", \
            "0.293747, 0.311652, 0.325701, 0.348243, 0.383472, 0.423296, 0.482703, 0.578408, 0.736492, 0.999526", \
            "0.373377, 0.39158, 0.405741, 0.428361, 0.463672, 0.50356, 0.563019, 0.658739, 0.816837, 1.079901", \
            "0.481084, 0.500887, 0.515836, 0.539247, 0.575071, 0.615157, 0.674782, 0.770619, 0.92875, 1.191826" \
          );
        }
        fall_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315, 0.044658, 0.055072, 0.072539, 0.102248, 0.142351, 0.211478, 0.334626, 0.545992, 0.901248", \
            "0.031546, 0.044703, 0.055259, 0.07255, 0.102104, 0.141778, 0.211393, 0.334671, 0.545921, 0.901232", \
            "0.031529, 0.044679, 0.055144, 0.07279, 0.102115, 0.141933, 0.21149, 0.334731, 0.545912, 0.901198", \
            "0.031688, 0.044815, 0.055418, 0.072949, 0.10195, 0.142266, 0.211462, 0.334593, 0.545979, 0.901256", \
            "0.032062, 0.045177, 0.055555, 0.073204, 0.102747, 0.14201, 0.211688, 0.334729, 0.546044, 0.901494", \
            "0.033924, 0.046685, 0.056929, 0.073811, 0.103252, 0.142445, 0.211649, 0.334724, 0.546051, 0.9015", \
            "0.039661, 0.051818, 0.061422, 0.077367, 0.105284, 0.143982, 0.212515, 0.335158, 0.546174, 0.901316" \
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
            "0.191764, 0.206037, 0.217508, 0.236839, 0.270919, 0.314875, 0.386296, 0.505529, 0.703891, 1.034378", \
            "0.225579, 0.239937, 0.251537, 0.271241, 0.305837, 0.349997, 0.42162, 0.540828, 0.739154, 1.069598", \
            "0.259163, 0.273535, 0.285152, 0.304893, 0.339557, 0.383829, 0.455237, 0.574488, 0.772858, 1.103334", \
            "0.319958, 0.33433, 0.345937, 0.365628, 0.400375, 0.444565, 0.516217, 0.635462, 0.833825, 1.164298", \
            "0.41108, 0.425577, 0.437234, 0.45699, 0.491678, 0.535799, 0.607436, 0.726746, 0.925249, 1.255823", \
            "0.536184, 0.550975, 0.562761, 0.582552, 0.617168, 0.661417, 0.732978, 0.852312, 1.050827, 1.381483", \
            "0.702696, 0.717973, 0.729966, 0.749964, 0.784559, 0.828797, 0.900235, 1.019619, 1.218238, 1.548946" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024873, 0.036988, 0.04774, 0.06842, 0.109847, 0.168848, 0.269621, 0.441455, 0.728926, 1.208254", \
            "0.024925, 0.036987, 0.047649, 0.068537, 0.109502, 0.168875, 0.269615, 0.441385, 0.728935, 1.208317", \
            "0.024927, 0.036974, 0.047614, 0.068566, 0.110034, 0.16883, 0.269627, 0.441454, 0.728933, 1.208311", \
            "0.025041, 0.03712, 0.047649, 0.068491, 0.109986, 0.168865, 0.269624, 0.441391, 0.728932, 1.208298", \
            "0.025654, 0.037653, 0.048312, 0.068939, 0.10981, 0.168969, 0.269554, 0.441432, 0.728951, 1.208466", \
            "0.02697, 0.038671, 0.04922, 0.069544, 0.110247, 0.168944, 0.269651, 0.441271, 0.728917, 1.208449", \
            "0.028949, 0.040374, 0.050398, 0.070573, 0.110642, 0.169337, 0.269734, 0.441412, 0.728891, 1.208294" \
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
            "0.192238, 0.21129, 0.225991, 0.249535, 0.287944, 0.334243, 0.406578, 0.525973, 0.724437, 1.054954", \
            "0.225419, 0.244567, 0.259406, 0.283244, 0.321932, 0.368304, 0.440774, 0.560219, 0.758613, 1.089075", \
            "0.254106, 0.273253, 0.288095, 0.311989, 0.351052, 0.397523, 0.469959, 0.589421, 0.787879, 1.11833", \
            "0.296869, 0.316013, 0.330852, 0.354719, 0.393718, 0.440158, 0.51261, 0.63207, 0.83054, 1.161004", \
            "0.357392, 0.376562, 0.391408, 0.415265, 0.454212, 0.500622, 0.573029, 0.692502, 0.890986, 1.221431", \
            "0.441346, 0.460604, 0.475482, 0.499354, 0.538275, 0.584706, 0.657045, 0.776529, 0.974998, 1.305463", \
            "0.55776, 0.577213, 0.59218, 0.61606, 0.654938, 0.701291, 0.773775, 0.893257, 1.091754, 1.422201" \
          );
        }
        rise_transition (occn_delay_7x10) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035601, 0.049778, 0.061383, 0.082077, 0.121304, 0.177541, 0.274931, 0.444773, 0.731551, 1.210804", \
            "0.035585, 0.049774, 0.061254, 0.082118, 0.121486, 0.177456, 0.275079, 0.444773, 0.731585, 1.21085", \
            "0.035626, 0.04978, 0.061279, 0.082165, 0.121578, 0.177162, 0.275121, 0.444841, 0.731685, 1.210956", \
            "0.035686, 0.04983, 0.061353, 0.082203, 0.121605, 0.177593, 0.275003, 0.444725, 0.731658, 1.211064", \
            "0.035807, 0.050012, 0.061499, 0.08237, 0.121323, 0.177497, 0.274953, 0.444718, 0.731669, 1.211049", \
            "0.036256, 0.050359, 0.061775, 0.082462, 0.12149, 0.17758, 0.274959, 0.444746, 0.731576, 1.210956", \
            "0.037248, 0.051102, 0.062536, 0.082992, 0.122089, 0.177467, 0.275192, 0.44477, 0.73159, 1.210708" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003744;
      rise_capacitance : 0.00374;
      fall_capacitance : 0.003749;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001648;
      rise_capacitance : 0.001643;
      fall_capacitance : 0.001654;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.004255;
      rise_capacitance : 0.004418;
      fall_capacitance : 0.004093;
      max_transition : 2.5074;
    }
  }
}
