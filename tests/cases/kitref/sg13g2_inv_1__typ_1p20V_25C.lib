/*
 * sg13g2_inv_1__typ_1p20V_25C: malift-format Liberty of the kit's figures, written by
 * tests/test_kitref.py from tests/fixtures/kitref/sg13g2_inv_1.lib.
 */
library (sg13g2_inv_1__typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 63.0032;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 43.5374;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 82.469;
    }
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
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
      fall_capacitance : 0.00281571;
      rise_capacitance_range (0.00257641, 0.00326597);
      fall_capacitance_range (0.00257013, 0.00324525);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0205647, 0.0848969, 0.128137, 0.199515, 0.318905, 0.518173, 0.849492", \
          "0.0398334, 0.127379, 0.172342, 0.243951, 0.363448, 0.563548, 0.894211", \
          "0.0494593, 0.16103, 0.211237, 0.285953, 0.405855, 0.604919, 0.93662", \
          "0.06145, 0.213087, 0.276414, 0.363301, 0.491278, 0.693125, 1.02497", \
          "0.0755205, 0.288689, 0.374069, 0.487653, 0.64212, 0.86334, 1.20383", \
          "0.0904964, 0.386189, 0.508826, 0.663145, 0.869187, 1.1435, 1.52963", \
          "0.103076, 0.507299, 0.680755, 0.904929, 1.19043, 1.56201, 2.05537" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0126307, 0.100854, 0.163465, 0.267101, 0.44044, 0.729681, 1.21162", \
          "0.0294124, 0.110169, 0.168005, 0.268377, 0.44053, 0.730647, 1.21163", \
          "0.0403832, 0.128637, 0.18274, 0.276993, 0.443535, 0.733586, 1.21164", \
          "0.0585181, 0.1676, 0.221528, 0.310425, 0.465559, 0.739269, 1.21311", \
          "0.0869432, 0.235708, 0.29811, 0.389208, 0.537851, 0.791143, 1.23917", \
          "0.133685, 0.345868, 0.423899, 0.533757, 0.692914, 0.942666, 1.35673", \
          "0.212562, 0.512127, 0.629664, 0.77292, 0.968291, 1.24551, 1.66746" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0198838, 0.0721482, 0.106608, 0.163526, 0.258838, 0.417664, 0.68239", \
          "0.0396842, 0.11785, 0.155482, 0.21366, 0.309006, 0.467732, 0.732414", \
          "0.0504068, 0.151895, 0.196172, 0.259858, 0.357974, 0.517016, 0.781368", \
          "0.0639681, 0.20284, 0.259958, 0.33725, 0.447722, 0.613551, 0.87889", \
          "0.0825663, 0.278092, 0.355484, 0.457674, 0.59548, 0.788178, 1.07181", \
          "0.10692, 0.382434, 0.493138, 0.633677, 0.820791, 1.06594, 1.40599", \
          "0.138582, 0.518518, 0.678865, 0.883179, 1.1421, 1.4823, 1.92415" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.0103667, 0.0750913, 0.121834, 0.198897, 0.328196, 0.54397, 0.902738", \
          "0.0251025, 0.0889091, 0.130571, 0.202911, 0.329086, 0.543971, 0.902739", \
          "0.035907, 0.108866, 0.149668, 0.217648, 0.337198, 0.54592, 0.90285", \
          "0.0529507, 0.145053, 0.189243, 0.257574, 0.369556, 0.564976, 0.908703", \
          "0.0807046, 0.207079, 0.258767, 0.334706, 0.450542, 0.636544, 0.955698", \
          "0.125988, 0.310089, 0.37616, 0.469372, 0.600289, 0.799383, 1.10896", \
          "0.202164, 0.471297, 0.570687, 0.689485, 0.858306, 1.08551, 1.43025" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00151837, 0.00195253, 0.00194656, 0.00190313, 0.00178648, 0.00162798, 0.0016214", \
          "0.00151792, 0.00171085, 0.00178751, 0.00174981, 0.00170063, 0.00167752, 0.00150417", \
          "0.0017014, 0.00165515, 0.00170146, 0.00172013, 0.00175302, 0.00186689, 0.00148071", \
          "0.00220016, 0.00181054, 0.00172741, 0.00168889, 0.0018937, 0.00160448, 0.00141306", \
          "0.00329496, 0.00229348, 0.00214365, 0.00197951, 0.00176246, 0.00182467, 0.00147309", \
          "0.00579099, 0.00386327, 0.00337089, 0.00291656, 0.00259616, 0.00192501, 0.00184749", \
          "0.010947, 0.0075789, 0.00660752, 0.00577824, 0.00473181, 0.00388307, 0.00297948" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.00154942, 0.00200401, 0.0019843, 0.00193211, 0.00184551, 0.001701, 0.0013452", \
          "0.0014285, 0.00175268, 0.00180984, 0.00184449, 0.00177791, 0.00158828, 0.00132229", \
          "0.00159086, 0.00171572, 0.00170616, 0.00173971, 0.00184074, 0.00176697, 0.00129133", \
          "0.00204094, 0.00176192, 0.00179063, 0.00172062, 0.00165455, 0.00189768, 0.00128374", \
          "0.00310366, 0.00216138, 0.00205005, 0.00198841, 0.00192388, 0.0015126, 0.00179625", \
          "0.00550492, 0.00356817, 0.00313194, 0.00277479, 0.00253589, 0.00226722, 0.00181173", \
          "0.0106063, 0.0071965, 0.0062497, 0.00532712, 0.0044091, 0.0036612, 0.00298854" \
          );
        }
      }
    }
  }
}
