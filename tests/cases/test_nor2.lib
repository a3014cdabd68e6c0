/* Test library written for meltcalc's verify tests.
   ONE nor2-like cell, Y = !(A|B).
   Timing groups carry no `when`. Every number is invented (round, clearly fake): entry [i][j]
   of a table is base + 0.2*i + 0.1*j, bases differ per group and table (+0.01 each).
   Not a real process. */
library (test_nor2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  default_max_transition : 5.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions (fake_tt) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.80;
  }
  default_operating_conditions : fake_tt;
  lu_table_template (tmpl_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.5");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (test_nor2) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.12, 0.22, 0.32", \
                  "0.32, 0.42, 0.52", \
                  "0.52, 0.62, 0.72");
        }
        rise_transition (tmpl_3x3) {
          values ("0.13, 0.23, 0.33", \
                  "0.33, 0.43, 0.53", \
                  "0.53, 0.63, 0.73");
        }
        cell_fall (tmpl_3x3) {
          values ("0.14, 0.24, 0.34", \
                  "0.34, 0.44, 0.54", \
                  "0.54, 0.64, 0.74");
        }
        fall_transition (tmpl_3x3) {
          values ("0.15, 0.25, 0.35", \
                  "0.35, 0.45, 0.55", \
                  "0.55, 0.65, 0.75");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tmpl_3x3) {
          values ("0.16, 0.26, 0.36", \
                  "0.36, 0.46, 0.56", \
                  "0.56, 0.66, 0.76");
        }
        rise_transition (tmpl_3x3) {
          values ("0.17, 0.27, 0.37", \
                  "0.37, 0.47, 0.57", \
                  "0.57, 0.67, 0.77");
        }
        cell_fall (tmpl_3x3) {
          values ("0.18, 0.28, 0.38", \
                  "0.38, 0.48, 0.58", \
                  "0.58, 0.68, 0.78");
        }
        fall_transition (tmpl_3x3) {
          values ("0.19, 0.29, 0.39", \
                  "0.39, 0.49, 0.59", \
                  "0.59, 0.69, 0.79");
        }
      }
    }
  }
}
