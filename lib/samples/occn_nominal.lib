/* occn_nominal: written by occornernoise from its own ngspice runs of the IHP SG13G2 kit netlists.
   Corner nominal: process section mos_tt, 1.2 V (1 x nominal), 25 C.
   Regenerate with: occornernoise --sample signoff/ci-sample.toml --corner nominal. Run: commit 1a8e88d, 2026-12-22 05:02 UTC. Simulator: ngspice-45 : Circuit level simulation program. This library holds the CI sample of signoff/ci-sample.toml. */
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
  lu_table_template (occn_delay_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  noise_lut_template (occn_noise_width) {
    variable_1 : input_noise_width;
    index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2");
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
        cell_rise (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.180298, 0.193308, 0.210175, 0.246194, 0.289518, 0.360768, 0.479585, 0.677429, 1.007791", \
            "0.213568, 0.226575, 0.243403, 0.279308, 0.322658, 0.393879, 0.512686, 0.710161, 1.040529", \
            "0.240412, 0.253432, 0.270265, 0.306277, 0.349482, 0.420476, 0.539456, 0.737144, 1.069167", \
            "0.280648, 0.293651, 0.310489, 0.346203, 0.389509, 0.460596, 0.579596, 0.777991, 1.109434", \
            "0.338207, 0.351176, 0.367955, 0.403768, 0.447045, 0.518085, 0.637482, 0.836262, 1.167321", \
            "0.419022, 0.431997, 0.448747, 0.484706, 0.528026, 0.59926, 0.718482, 0.916851, 1.24744", \
            "0.53049, 0.543704, 0.56053, 0.596449, 0.639733, 0.711045, 0.829967, 1.028219, 1.358471" \
          );
        }
        rise_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018567, 0.03079, 0.052289, 0.102593, 0.164591, 0.26751, 0.440041, 0.727796, 1.207403", \
            "0.018569, 0.030784, 0.052301, 0.102594, 0.1646, 0.267612, 0.44061, 0.727606, 1.207412", \
            "0.018573, 0.030781, 0.052254, 0.102575, 0.16475, 0.267677, 0.440595, 0.727614, 1.207406", \
            "0.018601, 0.030874, 0.052326, 0.102601, 0.164661, 0.267651, 0.440762, 0.727677, 1.207195", \
            "0.018608, 0.030909, 0.052313, 0.102612, 0.164586, 0.267606, 0.440512, 0.727888, 1.207109", \
            "0.018863, 0.031038, 0.052419, 0.102607, 0.164759, 0.267712, 0.440429, 0.727747, 1.207278", \
            "0.019714, 0.031558, 0.05275, 0.102677, 0.164752, 0.267819, 0.440395, 0.727685, 1.207079" \
          );
        }
        cell_fall (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159516, 0.171071, 0.18538, 0.214477, 0.249078, 0.306028, 0.400802, 0.558184, 0.821174", \
            "0.192994, 0.204553, 0.218831, 0.247883, 0.282484, 0.339491, 0.43392, 0.591255, 0.854738", \
            "0.219459, 0.231034, 0.245346, 0.274478, 0.308962, 0.365494, 0.460206, 0.618199, 0.884271", \
            "0.257957, 0.26951, 0.283796, 0.312709, 0.347299, 0.404257, 0.499248, 0.657525, 0.923716", \
            "0.31096, 0.322469, 0.336672, 0.365511, 0.400122, 0.457087, 0.552285, 0.712078, 0.977857", \
            "0.380606, 0.392113, 0.406331, 0.435365, 0.469909, 0.5266, 0.621581, 0.779462, 1.043487", \
            "0.470384, 0.481946, 0.496264, 0.525206, 0.559224, 0.616078, 0.71088, 0.868833, 1.1324" \
          );
        }
        fall_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014934, 0.025097, 0.041191, 0.078243, 0.124092, 0.20096, 0.32877, 0.542696, 0.898366", \
            "0.014926, 0.025087, 0.041149, 0.078232, 0.124036, 0.201075, 0.329801, 0.542609, 0.898428", \
            "0.014937, 0.025102, 0.041234, 0.078215, 0.124372, 0.20083, 0.329757, 0.542612, 0.898352", \
            "0.014942, 0.025138, 0.041248, 0.078315, 0.124121, 0.20101, 0.329525, 0.542386, 0.898377", \
            "0.014929, 0.025095, 0.041172, 0.078213, 0.12426, 0.200574, 0.329768, 0.542117, 0.898415", \
            "0.014946, 0.025126, 0.041171, 0.078214, 0.124186, 0.200623, 0.329184, 0.542175, 0.898304", \
            "0.01492, 0.025111, 0.04117, 0.078026, 0.12396, 0.200714, 0.329066, 0.542741, 0.898533" \
          );
        }
        noise_immunity_low (occn_noise_width) {
          index_1 ("0.06, 0.0655, 0.0887, 0.1088, 0.12, 0.1442, 0.1732, 0.25, 0.3536, 0.5, 1, 2");
          values ("1.2, 1.193555, 1.002846, 0.928523, 0.887109, 0.843064, 0.790283, 0.723633, 0.694253, 0.652734, 0.62168, 0.609961");
        }
        noise_immunity_high (occn_noise_width) {
          index_1 ("0.06, 0.1088, 0.12, 0.13, 0.1442, 0.1531, 0.1732, 0.1803, 0.25, 0.3536, 0.5, 1, 2");
          values ("1.2, 1.190625, 1.089258, 1.036018, 0.960417, 0.934534, 0.876081, 0.865996, 0.766992, 0.699042, 0.655664, 0.614648, 0.6");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK";
        cell_fall (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230855, 0.242315, 0.256618, 0.285523, 0.320099, 0.376612, 0.471829, 0.629244, 0.892477", \
            "0.264523, 0.275957, 0.290185, 0.319185, 0.353881, 0.410484, 0.504069, 0.66235, 0.924993", \
            "0.298082, 0.30952, 0.323767, 0.352715, 0.386824, 0.443517, 0.538424, 0.696343, 0.95919", \
            "0.359193, 0.370611, 0.384875, 0.41377, 0.448427, 0.505038, 0.599992, 0.757998, 1.02169", \
            "0.45151, 0.462885, 0.477093, 0.506072, 0.540598, 0.59756, 0.69219, 0.849988, 1.113182", \
            "0.578591, 0.59, 0.604342, 0.633391, 0.667967, 0.724743, 0.819563, 0.977171, 1.240275", \
            "0.747875, 0.759426, 0.77372, 0.802848, 0.837315, 0.894066, 0.989117, 1.146796, 1.409938" \
          );
        }
        fall_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014775, 0.024962, 0.041186, 0.078207, 0.12402, 0.201062, 0.329349, 0.542754, 0.898294", \
            "0.014771, 0.024959, 0.041095, 0.078227, 0.124126, 0.201004, 0.329636, 0.54224, 0.898266", \
            "0.014768, 0.024966, 0.041177, 0.078254, 0.123992, 0.200911, 0.329148, 0.542683, 0.898469", \
            "0.014782, 0.024958, 0.041174, 0.078206, 0.124245, 0.20051, 0.328722, 0.542747, 0.898524", \
            "0.014839, 0.025033, 0.041147, 0.07798, 0.123963, 0.200653, 0.329466, 0.542696, 0.898513", \
            "0.014991, 0.02515, 0.041234, 0.07819, 0.124051, 0.200776, 0.329086, 0.542216, 0.898533", \
            "0.015205, 0.025289, 0.041313, 0.078347, 0.124018, 0.200634, 0.32941, 0.542457, 0.898496" \
          );
        }
        noise_immunity_low (occn_noise_width) {
          index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.2, 1.2, 1.2, 1.2, 1.2");
        }
        noise_immunity_high (occn_noise_width) {
          index_1 ("0.06, 0.0906, 0.0988, 0.12, 0.1732, 0.25, 0.3536, 0.5, 1, 2");
          values ("1.2, 1.191211, 1.140876, 1.010742, 0.870486, 0.778711, 0.719728, 0.680273, 0.636914, 0.61875");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK";
        cell_fall (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.241198, 0.253362, 0.268025, 0.297268, 0.331983, 0.388209, 0.483314, 0.641273, 0.904069", \
            "0.274265, 0.28642, 0.301065, 0.330372, 0.364992, 0.421564, 0.514644, 0.672651, 0.935135", \
            "0.303114, 0.315271, 0.329889, 0.358975, 0.393207, 0.450702, 0.545614, 0.702659, 0.964825", \
            "0.346299, 0.358453, 0.37301, 0.401923, 0.436714, 0.493613, 0.588608, 0.749671, 1.013227", \
            "0.40752, 0.419678, 0.434216, 0.463404, 0.498153, 0.554705, 0.650654, 0.809311, 1.071796", \
            "0.492508, 0.504754, 0.519388, 0.548396, 0.583248, 0.640216, 0.735382, 0.89355, 1.156654", \
            "0.610463, 0.622769, 0.637461, 0.666426, 0.701331, 0.758047, 0.852955, 1.010832, 1.273866" \
          );
        }
        fall_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017413, 0.027024, 0.042627, 0.079047, 0.124833, 0.20111, 0.329913, 0.542765, 0.8985", \
            "0.017421, 0.027005, 0.042565, 0.079127, 0.124888, 0.201249, 0.329932, 0.542654, 0.898471", \
            "0.01744, 0.027024, 0.042606, 0.07895, 0.124876, 0.200836, 0.328789, 0.542539, 0.898383", \
            "0.01745, 0.027046, 0.04261, 0.079006, 0.124651, 0.201431, 0.32945, 0.542609, 0.898438", \
            "0.017506, 0.027058, 0.042491, 0.078896, 0.124652, 0.201244, 0.329065, 0.542845, 0.898409", \
            "0.017544, 0.027139, 0.042586, 0.078819, 0.124683, 0.200973, 0.329939, 0.542632, 0.898354", \
            "0.017649, 0.027169, 0.042711, 0.078879, 0.124419, 0.201199, 0.329809, 0.542854, 0.89826" \
          );
        }
        noise_immunity_low (occn_noise_width) {
          index_1 ("0.06, 0.12, 0.25, 0.5, 1, 2");
          values ("1.2, 1.2, 1.2, 1.2, 1.2, 1.2");
        }
        noise_immunity_high (occn_noise_width) {
          index_1 ("0.06, 0.0906, 0.0988, 0.12, 0.1732, 0.25, 0.3536, 0.5, 1, 2");
          values ("1.2, 1.191211, 1.140876, 1.010742, 0.870486, 0.778711, 0.719728, 0.680273, 0.636914, 0.61875");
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
        cell_rise (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122119, 0.141111, 0.163184, 0.203698, 0.248185, 0.319835, 0.439095, 0.636895, 0.967523", \
            "0.155604, 0.174597, 0.196636, 0.237121, 0.281565, 0.353361, 0.472489, 0.670024, 1.001121", \
            "0.182064, 0.201079, 0.223154, 0.263669, 0.308038, 0.379527, 0.498775, 0.696974, 1.030422", \
            "0.220537, 0.239547, 0.2616, 0.301909, 0.346357, 0.417878, 0.53749, 0.736308, 1.069526", \
            "0.273513, 0.292488, 0.314473, 0.354735, 0.399188, 0.47077, 0.590722, 0.790946, 1.123594", \
            "0.343208, 0.362114, 0.384091, 0.424541, 0.468935, 0.54066, 0.659886, 0.858175, 1.189305", \
            "0.433064, 0.451949, 0.473899, 0.514132, 0.557941, 0.629836, 0.748806, 0.947059, 1.278116" \
          );
        }
        rise_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024495, 0.04119, 0.063644, 0.110626, 0.169727, 0.270425, 0.442275, 0.729572, 1.208772", \
            "0.024452, 0.041168, 0.063619, 0.110637, 0.169817, 0.270542, 0.442364, 0.729477, 1.208818", \
            "0.024481, 0.04116, 0.063654, 0.110584, 0.169603, 0.270307, 0.44224, 0.72948, 1.208765", \
            "0.024516, 0.041199, 0.063682, 0.110611, 0.169731, 0.270487, 0.441829, 0.729259, 1.208686", \
            "0.024522, 0.041239, 0.063736, 0.110741, 0.169757, 0.270592, 0.442441, 0.729067, 1.208696", \
            "0.024403, 0.041189, 0.063705, 0.110723, 0.169883, 0.269932, 0.442551, 0.729126, 1.208572", \
            "0.024559, 0.041099, 0.063518, 0.110438, 0.169657, 0.269891, 0.442481, 0.729574, 1.208868" \
          );
        }
        cell_fall (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135779, 0.159053, 0.18425, 0.225051, 0.264666, 0.324231, 0.41987, 0.577397, 0.840625", \
            "0.16902, 0.192295, 0.217453, 0.258248, 0.297798, 0.357208, 0.45276, 0.61014, 0.873361", \
            "0.195879, 0.219126, 0.244304, 0.285153, 0.324617, 0.383862, 0.479572, 0.637174, 0.902089", \
            "0.236078, 0.259279, 0.284431, 0.325122, 0.364743, 0.424202, 0.519924, 0.678196, 0.94256", \
            "0.293592, 0.316709, 0.341785, 0.382531, 0.422175, 0.481679, 0.577532, 0.736275, 1.000211", \
            "0.373649, 0.397134, 0.422381, 0.463427, 0.503183, 0.562717, 0.65859, 0.816892, 1.080149", \
            "0.481854, 0.507373, 0.53376, 0.575586, 0.615565, 0.675351, 0.77126, 0.929259, 1.192251" \
          );
        }
        fall_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031268, 0.048214, 0.067658, 0.101547, 0.141646, 0.21203, 0.336199, 0.546624, 0.901883", \
            "0.031299, 0.048269, 0.067702, 0.10151, 0.141588, 0.211655, 0.335264, 0.546742, 0.901803", \
            "0.031303, 0.048298, 0.067718, 0.101564, 0.141644, 0.212011, 0.334969, 0.546739, 0.901869", \
            "0.03149, 0.048519, 0.067938, 0.10167, 0.141819, 0.212068, 0.335739, 0.546829, 0.901959", \
            "0.03191, 0.048805, 0.068178, 0.101696, 0.1419, 0.21196, 0.335011, 0.546863, 0.901952", \
            "0.033857, 0.050242, 0.069111, 0.10214, 0.142123, 0.212388, 0.33549, 0.546515, 0.901713", \
            "0.039697, 0.055237, 0.072933, 0.104394, 0.143258, 0.212668, 0.336592, 0.547007, 0.901971" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "CLK";
        cell_rise (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.193765, 0.212391, 0.233831, 0.273343, 0.317668, 0.388784, 0.508511, 0.70624, 1.036734", \
            "0.227432, 0.246027, 0.267406, 0.306982, 0.35141, 0.422721, 0.540839, 0.739639, 1.069342", \
            "0.260991, 0.279588, 0.300958, 0.340473, 0.384353, 0.456201, 0.57488, 0.77348, 1.103748", \
            "0.322079, 0.340657, 0.36204, 0.401497, 0.445919, 0.517687, 0.636643, 0.835188, 1.166317", \
            "0.414119, 0.432804, 0.454192, 0.493742, 0.537892, 0.609511, 0.728721, 0.926909, 1.257608", \
            "0.540624, 0.559681, 0.58134, 0.621059, 0.665193, 0.736888, 0.856116, 1.054122, 1.384537", \
            "0.708952, 0.728722, 0.750626, 0.790464, 0.83456, 0.906324, 1.025741, 1.223997, 1.554252" \
          );
        }
        rise_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024869, 0.040597, 0.062292, 0.109129, 0.168859, 0.270223, 0.442478, 0.729579, 1.208524", \
            "0.024873, 0.040614, 0.062316, 0.109072, 0.16878, 0.270144, 0.442544, 0.729052, 1.20856", \
            "0.024859, 0.040594, 0.062354, 0.109121, 0.168909, 0.270141, 0.441664, 0.72961, 1.208837", \
            "0.024972, 0.040706, 0.062323, 0.109335, 0.168561, 0.26988, 0.442235, 0.72958, 1.208833", \
            "0.025586, 0.041199, 0.062608, 0.109282, 0.168617, 0.269607, 0.441774, 0.729503, 1.208853", \
            "0.026912, 0.042186, 0.06344, 0.109632, 0.16889, 0.269923, 0.441862, 0.729174, 1.20879", \
            "0.028919, 0.043796, 0.064607, 0.110097, 0.169089, 0.270018, 0.441984, 0.729146, 1.208708" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        when : "!CLK";
        cell_rise (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.194201, 0.218916, 0.245473, 0.290328, 0.336908, 0.409306, 0.528793, 0.727413, 1.057695", \
            "0.22727, 0.251974, 0.278492, 0.323439, 0.369999, 0.442537, 0.560114, 0.75867, 1.088711", \
            "0.256117, 0.280818, 0.307315, 0.352158, 0.398149, 0.471614, 0.591011, 0.788743, 1.118424", \
            "0.299276, 0.323993, 0.350467, 0.395075, 0.441629, 0.51458, 0.633958, 0.835492, 1.166479", \
            "0.360423, 0.385184, 0.411641, 0.456518, 0.502912, 0.575277, 0.695999, 0.895376, 1.225685", \
            "0.445234, 0.470174, 0.496753, 0.541498, 0.588056, 0.660854, 0.780861, 0.979689, 1.310052", \
            "0.562802, 0.588004, 0.614705, 0.659434, 0.706014, 0.778498, 0.898157, 1.096789, 1.427193" \
          );
        }
        rise_transition (occn_delay_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0048, 0.0106, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035583, 0.053798, 0.076196, 0.120642, 0.177339, 0.275118, 0.445593, 0.732113, 1.211422", \
            "0.035586, 0.0538, 0.076123, 0.120732, 0.177278, 0.275148, 0.44536, 0.732296, 1.211418", \
            "0.035571, 0.053805, 0.076211, 0.120784, 0.177259, 0.275434, 0.445869, 0.73173, 1.211163", \
            "0.035691, 0.053854, 0.076249, 0.120853, 0.177158, 0.275369, 0.44558, 0.732277, 1.211406", \
            "0.035811, 0.054049, 0.076266, 0.120687, 0.177288, 0.275152, 0.445797, 0.732276, 1.211189", \
            "0.03627, 0.054448, 0.076582, 0.120821, 0.176959, 0.275464, 0.445439, 0.732216, 1.211042", \
            "0.037206, 0.055133, 0.077114, 0.121078, 0.177339, 0.27542, 0.44492, 0.732224, 1.210953" \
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
      rise_capacitance : 0.003741;
      fall_capacitance : 0.003749;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : sg13g2_dfrbp_1_D;
      capacitance : 0.001649;
      rise_capacitance : 0.001645;
      fall_capacitance : 0.001654;
      max_transition : 2.5074;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : sg13g2_dfrbp_1_RESET_B;
      capacitance : 0.004257;
      rise_capacitance : 0.004418;
      fall_capacitance : 0.004095;
      max_transition : 2.5074;
    }
  }
}
